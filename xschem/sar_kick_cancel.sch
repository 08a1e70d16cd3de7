v {xschem version=3.4.5 file_version=1.2
* sar_kick_cancel: written by plumb.schematic, edit the generator and not this file
}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MKICK1 L=0.35 W=6.79 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l_20_-30 lab=TOP}
C {lab_pin.sym} -20 0 0 0 {name=l_-20_0 lab=CLK}
C {lab_pin.sym} 20 30 0 1 {name=l_20_30 lab=TOP}
C {lab_pin.sym} 20 0 0 1 {name=l_20_0 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 0 0 0 {name=MKICK2 L=0.35 W=6.79 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l_320_-30 lab=TOP}
C {lab_pin.sym} 280 0 0 0 {name=l_280_0 lab=CLK}
C {lab_pin.sym} 320 30 0 1 {name=l_320_30 lab=TOP}
C {lab_pin.sym} 320 0 0 1 {name=l_320_0 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 0 0 0 {name=MKICK3 L=0.35 W=6.79 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l_620_-30 lab=TOP}
C {lab_pin.sym} 580 0 0 0 {name=l_580_0 lab=CLK}
C {lab_pin.sym} 620 30 0 1 {name=l_620_30 lab=TOP}
C {lab_pin.sym} 620 0 0 1 {name=l_620_0 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 0 0 0 {name=MKICK4 L=0.35 W=6.79 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l_920_-30 lab=TOP}
C {lab_pin.sym} 880 0 0 0 {name=l_880_0 lab=CLK}
C {lab_pin.sym} 920 30 0 1 {name=l_920_30 lab=TOP}
C {lab_pin.sym} 920 0 0 1 {name=l_920_0 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 0 0 0 {name=MKICK5 L=0.35 W=6.79 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l_1220_-30 lab=TOP}
C {lab_pin.sym} 1180 0 0 0 {name=l_1180_0 lab=CLK}
C {lab_pin.sym} 1220 30 0 1 {name=l_1220_30 lab=TOP}
C {lab_pin.sym} 1220 0 0 1 {name=l_1220_0 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 0 0 0 {name=MKICK6 L=0.35 W=6.79 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l_1520_-30 lab=TOP}
C {lab_pin.sym} 1480 0 0 0 {name=l_1480_0 lab=CLK}
C {lab_pin.sym} 1520 30 0 1 {name=l_1520_30 lab=TOP}
C {lab_pin.sym} 1520 0 0 1 {name=l_1520_0 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 400 0 0 {name=MKICK7 L=0.35 W=6.79 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l_20_370 lab=TOP}
C {lab_pin.sym} -20 400 0 0 {name=l_-20_400 lab=CLK}
C {lab_pin.sym} 20 430 0 1 {name=l_20_430 lab=TOP}
C {lab_pin.sym} 20 400 0 1 {name=l_20_400 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 400 0 0 {name=MKICK8 L=0.35 W=6.79 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 370 0 1 {name=l_320_370 lab=TOP}
C {lab_pin.sym} 280 400 0 0 {name=l_280_400 lab=CLK}
C {lab_pin.sym} 320 430 0 1 {name=l_320_430 lab=TOP}
C {lab_pin.sym} 320 400 0 1 {name=l_320_400 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 400 0 0 {name=MKICK9 L=0.35 W=6.79 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 370 0 1 {name=l_620_370 lab=TOP}
C {lab_pin.sym} 580 400 0 0 {name=l_580_400 lab=CLK}
C {lab_pin.sym} 620 430 0 1 {name=l_620_430 lab=TOP}
C {lab_pin.sym} 620 400 0 1 {name=l_620_400 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 400 0 0 {name=MKICK10 L=0.35 W=6.79 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 370 0 1 {name=l_920_370 lab=TOP}
C {lab_pin.sym} 880 400 0 0 {name=l_880_400 lab=CLK}
C {lab_pin.sym} 920 430 0 1 {name=l_920_430 lab=TOP}
C {lab_pin.sym} 920 400 0 1 {name=l_920_400 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 400 0 0 {name=MKICK11 L=0.35 W=6.79 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 370 0 1 {name=l_1220_370 lab=TOP}
C {lab_pin.sym} 1180 400 0 0 {name=l_1180_400 lab=CLK}
C {lab_pin.sym} 1220 430 0 1 {name=l_1220_430 lab=TOP}
C {lab_pin.sym} 1220 400 0 1 {name=l_1220_400 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 400 0 0 {name=MKICK12 L=0.35 W=6.79 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 370 0 1 {name=l_1520_370 lab=TOP}
C {lab_pin.sym} 1480 400 0 0 {name=l_1480_400 lab=CLK}
C {lab_pin.sym} 1520 430 0 1 {name=l_1520_430 lab=TOP}
C {lab_pin.sym} 1520 400 0 1 {name=l_1520_400 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 800 0 0 {name=MLIN1 L=0.35 W=7.41 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 830 0 1 {name=l_20_830 lab=TOP}
C {lab_pin.sym} -20 800 0 0 {name=l_-20_800 lab=VDD}
C {lab_pin.sym} 20 770 0 1 {name=l_20_770 lab=TOP}
C {lab_pin.sym} 20 800 0 1 {name=l_20_800 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 800 0 0 {name=MLIN2 L=0.35 W=7.41 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 830 0 1 {name=l_320_830 lab=TOP}
C {lab_pin.sym} 280 800 0 0 {name=l_280_800 lab=VDD}
C {lab_pin.sym} 320 770 0 1 {name=l_320_770 lab=TOP}
C {lab_pin.sym} 320 800 0 1 {name=l_320_800 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 800 0 0 {name=MLIN3 L=0.35 W=7.41 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 830 0 1 {name=l_620_830 lab=TOP}
C {lab_pin.sym} 580 800 0 0 {name=l_580_800 lab=VDD}
C {lab_pin.sym} 620 770 0 1 {name=l_620_770 lab=TOP}
C {lab_pin.sym} 620 800 0 1 {name=l_620_800 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 800 0 0 {name=MLIN4 L=0.35 W=7.41 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 830 0 1 {name=l_920_830 lab=TOP}
C {lab_pin.sym} 880 800 0 0 {name=l_880_800 lab=VDD}
C {lab_pin.sym} 920 770 0 1 {name=l_920_770 lab=TOP}
C {lab_pin.sym} 920 800 0 1 {name=l_920_800 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 800 0 0 {name=MLIN5 L=0.35 W=7.41 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 830 0 1 {name=l_1220_830 lab=TOP}
C {lab_pin.sym} 1180 800 0 0 {name=l_1180_800 lab=VDD}
C {lab_pin.sym} 1220 770 0 1 {name=l_1220_770 lab=TOP}
C {lab_pin.sym} 1220 800 0 1 {name=l_1220_800 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 800 0 0 {name=MLIN6 L=0.35 W=7.41 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 830 0 1 {name=l_1520_830 lab=TOP}
C {lab_pin.sym} 1480 800 0 0 {name=l_1480_800 lab=VDD}
C {lab_pin.sym} 1520 770 0 1 {name=l_1520_770 lab=TOP}
C {lab_pin.sym} 1520 800 0 1 {name=l_1520_800 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1200 0 0 {name=MLIN7 L=0.35 W=7.41 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1230 0 1 {name=l_20_1230 lab=TOP}
C {lab_pin.sym} -20 1200 0 0 {name=l_-20_1200 lab=VDD}
C {lab_pin.sym} 20 1170 0 1 {name=l_20_1170 lab=TOP}
C {lab_pin.sym} 20 1200 0 1 {name=l_20_1200 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 1200 0 0 {name=MLIN8 L=0.35 W=7.41 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 1230 0 1 {name=l_320_1230 lab=TOP}
C {lab_pin.sym} 280 1200 0 0 {name=l_280_1200 lab=VDD}
C {lab_pin.sym} 320 1170 0 1 {name=l_320_1170 lab=TOP}
C {lab_pin.sym} 320 1200 0 1 {name=l_320_1200 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 1200 0 0 {name=MLIN9 L=0.35 W=7.41 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 1230 0 1 {name=l_620_1230 lab=TOP}
C {lab_pin.sym} 580 1200 0 0 {name=l_580_1200 lab=VDD}
C {lab_pin.sym} 620 1170 0 1 {name=l_620_1170 lab=TOP}
C {lab_pin.sym} 620 1200 0 1 {name=l_620_1200 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 1200 0 0 {name=MLIN10 L=0.35 W=7.41 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 1230 0 1 {name=l_920_1230 lab=TOP}
C {lab_pin.sym} 880 1200 0 0 {name=l_880_1200 lab=VDD}
C {lab_pin.sym} 920 1170 0 1 {name=l_920_1170 lab=TOP}
C {lab_pin.sym} 920 1200 0 1 {name=l_920_1200 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 1200 0 0 {name=MLIN11 L=0.35 W=7.41 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 1230 0 1 {name=l_1220_1230 lab=TOP}
C {lab_pin.sym} 1180 1200 0 0 {name=l_1180_1200 lab=VDD}
C {lab_pin.sym} 1220 1170 0 1 {name=l_1220_1170 lab=TOP}
C {lab_pin.sym} 1220 1200 0 1 {name=l_1220_1200 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 1200 0 0 {name=MLIN12 L=0.35 W=7.41 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 1230 0 1 {name=l_1520_1230 lab=TOP}
C {lab_pin.sym} 1480 1200 0 0 {name=l_1480_1200 lab=VDD}
C {lab_pin.sym} 1520 1170 0 1 {name=l_1520_1170 lab=TOP}
C {lab_pin.sym} 1520 1200 0 1 {name=l_1520_1200 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1600 0 0 {name=MLIN13 L=0.35 W=7.41 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1630 0 1 {name=l_20_1630 lab=TOP}
C {lab_pin.sym} -20 1600 0 0 {name=l_-20_1600 lab=VDD}
C {lab_pin.sym} 20 1570 0 1 {name=l_20_1570 lab=TOP}
C {lab_pin.sym} 20 1600 0 1 {name=l_20_1600 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 1600 0 0 {name=MLIN14 L=0.35 W=7.41 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 1630 0 1 {name=l_320_1630 lab=TOP}
C {lab_pin.sym} 280 1600 0 0 {name=l_280_1600 lab=VDD}
C {lab_pin.sym} 320 1570 0 1 {name=l_320_1570 lab=TOP}
C {lab_pin.sym} 320 1600 0 1 {name=l_320_1600 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 1600 0 0 {name=MLIN15 L=0.35 W=7.41 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 1630 0 1 {name=l_620_1630 lab=TOP}
C {lab_pin.sym} 580 1600 0 0 {name=l_580_1600 lab=VDD}
C {lab_pin.sym} 620 1570 0 1 {name=l_620_1570 lab=TOP}
C {lab_pin.sym} 620 1600 0 1 {name=l_620_1600 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 1600 0 0 {name=MLIN16 L=0.35 W=7.41 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 1630 0 1 {name=l_920_1630 lab=TOP}
C {lab_pin.sym} 880 1600 0 0 {name=l_880_1600 lab=VDD}
C {lab_pin.sym} 920 1570 0 1 {name=l_920_1570 lab=TOP}
C {lab_pin.sym} 920 1600 0 1 {name=l_920_1600 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 1600 0 0 {name=MLIN17 L=0.35 W=7.41 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 1630 0 1 {name=l_1220_1630 lab=TOP}
C {lab_pin.sym} 1180 1600 0 0 {name=l_1180_1600 lab=VDD}
C {lab_pin.sym} 1220 1570 0 1 {name=l_1220_1570 lab=TOP}
C {lab_pin.sym} 1220 1600 0 1 {name=l_1220_1600 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 1600 0 0 {name=MLIN18 L=0.35 W=7.41 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 1630 0 1 {name=l_1520_1630 lab=TOP}
C {lab_pin.sym} 1480 1600 0 0 {name=l_1480_1600 lab=VDD}
C {lab_pin.sym} 1520 1570 0 1 {name=l_1520_1570 lab=TOP}
C {lab_pin.sym} 1520 1600 0 1 {name=l_1520_1600 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 2000 0 0 {name=MLIN19 L=0.35 W=7.41 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 2030 0 1 {name=l_20_2030 lab=TOP}
C {lab_pin.sym} -20 2000 0 0 {name=l_-20_2000 lab=VDD}
C {lab_pin.sym} 20 1970 0 1 {name=l_20_1970 lab=TOP}
C {lab_pin.sym} 20 2000 0 1 {name=l_20_2000 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 2000 0 0 {name=MLIN20 L=0.35 W=7.41 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 2030 0 1 {name=l_320_2030 lab=TOP}
C {lab_pin.sym} 280 2000 0 0 {name=l_280_2000 lab=VDD}
C {lab_pin.sym} 320 1970 0 1 {name=l_320_1970 lab=TOP}
C {lab_pin.sym} 320 2000 0 1 {name=l_320_2000 lab=VDD}
C {iopin.sym} -200 -200 0 0 {name=p1 lab=TOP}
C {ipin.sym} -200 -140 0 0 {name=p2 lab=CLK}
C {iopin.sym} -200 -80 0 0 {name=p3 lab=VDD}
C {iopin.sym} -200 -20 0 0 {name=p4 lab=VSS}
