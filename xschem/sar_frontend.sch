v {xschem version=3.4.5 file_version=1.2
* sar_frontend: written by plumb.schematic, edit the generator and not this file
}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=VIN}
C {ipin.sym} -400 -360 0 0 {name=p2 lab=SAMPLE}
C {ipin.sym} -400 -320 0 0 {name=p3 lab=SAMPLE_B}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=D9}
C {ipin.sym} -400 -240 0 0 {name=p5 lab=D8}
C {ipin.sym} -400 -200 0 0 {name=p6 lab=D7}
C {ipin.sym} -400 -160 0 0 {name=p7 lab=D6}
C {ipin.sym} -400 -120 0 0 {name=p8 lab=D5}
C {ipin.sym} -400 -80 0 0 {name=p9 lab=D4}
C {ipin.sym} -400 -40 0 0 {name=p10 lab=D3}
C {ipin.sym} -400 0 0 0 {name=p11 lab=D2}
C {ipin.sym} -400 40 0 0 {name=p12 lab=D1}
C {ipin.sym} -400 80 0 0 {name=p13 lab=D0}
C {iopin.sym} -400 120 0 0 {name=p14 lab=VREF}
C {ipin.sym} -400 160 0 0 {name=p15 lab=VCM}
C {ipin.sym} -400 200 0 0 {name=p16 lab=CLK}
C {opin.sym} -400 240 0 0 {name=p17 lab=OUTP}
C {opin.sym} -400 280 0 0 {name=p18 lab=OUTN}
C {iopin.sym} -400 320 0 0 {name=p19 lab=VDD}
C {iopin.sym} -400 360 0 0 {name=p20 lab=VSS}
C {cdac10.sym} 0 0 0 0 {name=xcdac}
C {lab_pin.sym} -80 0 0 0 {name=l_-80_0 lab=VIN}
C {lab_pin.sym} -80 20 0 0 {name=l_-80_20 lab=TOP}
C {lab_pin.sym} -80 40 0 0 {name=l_-80_40 lab=SAMPLE}
C {lab_pin.sym} -80 60 0 0 {name=l_-80_60 lab=SAMPLE_B}
C {lab_pin.sym} -80 80 0 0 {name=l_-80_80 lab=D9}
C {lab_pin.sym} -80 100 0 0 {name=l_-80_100 lab=D8}
C {lab_pin.sym} -80 120 0 0 {name=l_-80_120 lab=D7}
C {lab_pin.sym} -80 140 0 0 {name=l_-80_140 lab=D6}
C {lab_pin.sym} -80 160 0 0 {name=l_-80_160 lab=D5}
C {lab_pin.sym} -80 180 0 0 {name=l_-80_180 lab=D4}
C {lab_pin.sym} -80 200 0 0 {name=l_-80_200 lab=D3}
C {lab_pin.sym} -80 220 0 0 {name=l_-80_220 lab=D2}
C {lab_pin.sym} -80 240 0 0 {name=l_-80_240 lab=D1}
C {lab_pin.sym} -80 260 0 0 {name=l_-80_260 lab=D0}
C {lab_pin.sym} -80 280 0 0 {name=l_-80_280 lab=VREF}
C {lab_pin.sym} -80 300 0 0 {name=l_-80_300 lab=VDD}
C {lab_pin.sym} -80 320 0 0 {name=l_-80_320 lab=VSS}
C {sar_comparator.sym} 400 0 0 0 {name=xcomparator}
C {lab_pin.sym} 320 0 0 0 {name=l_320_0 lab=TOP}
C {lab_pin.sym} 320 20 0 0 {name=l_320_20 lab=VCM}
C {lab_pin.sym} 320 40 0 0 {name=l_320_40 lab=CLK}
C {lab_pin.sym} 320 60 0 0 {name=l_320_60 lab=OUTP}
C {lab_pin.sym} 320 80 0 0 {name=l_320_80 lab=OUTN}
C {lab_pin.sym} 320 100 0 0 {name=l_320_100 lab=VDD}
C {lab_pin.sym} 320 120 0 0 {name=l_320_120 lab=VSS}
C {sar_kick_cancel.sym} 800 0 0 0 {name=xkick}
C {lab_pin.sym} 720 0 0 0 {name=l_720_0 lab=TOP}
C {lab_pin.sym} 720 20 0 0 {name=l_720_20 lab=CLK}
C {lab_pin.sym} 720 40 0 0 {name=l_720_40 lab=VDD}
C {lab_pin.sym} 720 60 0 0 {name=l_720_60 lab=VSS}
