v {xschem version=3.4.5 file_version=1.2
* cdac10: written by plumb.schematic, edit the generator and not this file
}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=VIN}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=TOP}
C {ipin.sym} -400 -320 0 0 {name=p3 lab=SAMPLE}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=SAMPLE_B}
C {ipin.sym} -400 -240 0 0 {name=p5 lab=D9}
C {ipin.sym} -400 -200 0 0 {name=p6 lab=D8}
C {ipin.sym} -400 -160 0 0 {name=p7 lab=D7}
C {ipin.sym} -400 -120 0 0 {name=p8 lab=D6}
C {ipin.sym} -400 -80 0 0 {name=p9 lab=D5}
C {ipin.sym} -400 -40 0 0 {name=p10 lab=D4}
C {ipin.sym} -400 0 0 0 {name=p11 lab=D3}
C {ipin.sym} -400 40 0 0 {name=p12 lab=D2}
C {ipin.sym} -400 80 0 0 {name=p13 lab=D1}
C {ipin.sym} -400 120 0 0 {name=p14 lab=D0}
C {iopin.sym} -400 160 0 0 {name=p15 lab=VREF}
C {iopin.sym} -400 200 0 0 {name=p16 lab=VDD}
C {iopin.sym} -400 240 0 0 {name=p17 lab=VSS}
C {cdac10_array.sym} 0 0 0 0 {name=xarray}
C {lab_pin.sym} -80 0 0 0 {name=l_-80_0 lab=TOP}
C {lab_pin.sym} -80 20 0 0 {name=l_-80_20 lab=B9}
C {lab_pin.sym} -80 40 0 0 {name=l_-80_40 lab=B8}
C {lab_pin.sym} -80 60 0 0 {name=l_-80_60 lab=B7}
C {lab_pin.sym} -80 80 0 0 {name=l_-80_80 lab=B6}
C {lab_pin.sym} -80 100 0 0 {name=l_-80_100 lab=B5}
C {lab_pin.sym} -80 120 0 0 {name=l_-80_120 lab=B4}
C {lab_pin.sym} -80 140 0 0 {name=l_-80_140 lab=B3}
C {lab_pin.sym} -80 160 0 0 {name=l_-80_160 lab=B2}
C {lab_pin.sym} -80 180 0 0 {name=l_-80_180 lab=B1}
C {lab_pin.sym} -80 200 0 0 {name=l_-80_200 lab=B0}
C {lab_pin.sym} -80 220 0 0 {name=l_-80_220 lab=VSS}
C {cdac_sampler.sym} 0 -400 0 0 {name=xs}
C {lab_pin.sym} -80 -400 0 0 {name=l_-80_-400 lab=VIN}
C {lab_pin.sym} -80 -380 0 0 {name=l_-80_-380 lab=TOP}
C {lab_pin.sym} -80 -360 0 0 {name=l_-80_-360 lab=SAMPLE}
C {lab_pin.sym} -80 -340 0 0 {name=l_-80_-340 lab=SAMPLE_B}
C {lab_pin.sym} -80 -320 0 0 {name=l_-80_-320 lab=VREF}
C {lab_pin.sym} -80 -300 0 0 {name=l_-80_-300 lab=VSS}
C {cdac_drv_d9.sym} 300 0 0 0 {name=xd9}
C {lab_pin.sym} 220 0 0 0 {name=l_220_0 lab=D9}
C {lab_pin.sym} 220 20 0 0 {name=l_220_20 lab=B9}
C {lab_pin.sym} 220 40 0 0 {name=l_220_40 lab=VDD}
C {lab_pin.sym} 220 60 0 0 {name=l_220_60 lab=VREF}
C {lab_pin.sym} 220 80 0 0 {name=l_220_80 lab=VSS}
C {cdac_drv_d8.sym} 500 0 0 0 {name=xd8}
C {lab_pin.sym} 420 0 0 0 {name=l_420_0 lab=D8}
C {lab_pin.sym} 420 20 0 0 {name=l_420_20 lab=B8}
C {lab_pin.sym} 420 40 0 0 {name=l_420_40 lab=VDD}
C {lab_pin.sym} 420 60 0 0 {name=l_420_60 lab=VREF}
C {lab_pin.sym} 420 80 0 0 {name=l_420_80 lab=VSS}
C {cdac_drv_d7.sym} 700 0 0 0 {name=xd7}
C {lab_pin.sym} 620 0 0 0 {name=l_620_0 lab=D7}
C {lab_pin.sym} 620 20 0 0 {name=l_620_20 lab=B7}
C {lab_pin.sym} 620 40 0 0 {name=l_620_40 lab=VDD}
C {lab_pin.sym} 620 60 0 0 {name=l_620_60 lab=VREF}
C {lab_pin.sym} 620 80 0 0 {name=l_620_80 lab=VSS}
C {cdac_drv_d6.sym} 900 0 0 0 {name=xd6}
C {lab_pin.sym} 820 0 0 0 {name=l_820_0 lab=D6}
C {lab_pin.sym} 820 20 0 0 {name=l_820_20 lab=B6}
C {lab_pin.sym} 820 40 0 0 {name=l_820_40 lab=VDD}
C {lab_pin.sym} 820 60 0 0 {name=l_820_60 lab=VREF}
C {lab_pin.sym} 820 80 0 0 {name=l_820_80 lab=VSS}
C {cdac_drv_d5.sym} 1100 0 0 0 {name=xd5}
C {lab_pin.sym} 1020 0 0 0 {name=l_1020_0 lab=D5}
C {lab_pin.sym} 1020 20 0 0 {name=l_1020_20 lab=B5}
C {lab_pin.sym} 1020 40 0 0 {name=l_1020_40 lab=VDD}
C {lab_pin.sym} 1020 60 0 0 {name=l_1020_60 lab=VREF}
C {lab_pin.sym} 1020 80 0 0 {name=l_1020_80 lab=VSS}
C {cdac_drv_d4.sym} 1300 0 0 0 {name=xd4}
C {lab_pin.sym} 1220 0 0 0 {name=l_1220_0 lab=D4}
C {lab_pin.sym} 1220 20 0 0 {name=l_1220_20 lab=B4}
C {lab_pin.sym} 1220 40 0 0 {name=l_1220_40 lab=VDD}
C {lab_pin.sym} 1220 60 0 0 {name=l_1220_60 lab=VREF}
C {lab_pin.sym} 1220 80 0 0 {name=l_1220_80 lab=VSS}
C {cdac_drv_d3.sym} 1500 0 0 0 {name=xd3}
C {lab_pin.sym} 1420 0 0 0 {name=l_1420_0 lab=D3}
C {lab_pin.sym} 1420 20 0 0 {name=l_1420_20 lab=B3}
C {lab_pin.sym} 1420 40 0 0 {name=l_1420_40 lab=VDD}
C {lab_pin.sym} 1420 60 0 0 {name=l_1420_60 lab=VREF}
C {lab_pin.sym} 1420 80 0 0 {name=l_1420_80 lab=VSS}
C {cdac_drv_d2.sym} 1700 0 0 0 {name=xd2}
C {lab_pin.sym} 1620 0 0 0 {name=l_1620_0 lab=D2}
C {lab_pin.sym} 1620 20 0 0 {name=l_1620_20 lab=B2}
C {lab_pin.sym} 1620 40 0 0 {name=l_1620_40 lab=VDD}
C {lab_pin.sym} 1620 60 0 0 {name=l_1620_60 lab=VREF}
C {lab_pin.sym} 1620 80 0 0 {name=l_1620_80 lab=VSS}
C {cdac_drv_d1.sym} 1900 0 0 0 {name=xd1}
C {lab_pin.sym} 1820 0 0 0 {name=l_1820_0 lab=D1}
C {lab_pin.sym} 1820 20 0 0 {name=l_1820_20 lab=B1}
C {lab_pin.sym} 1820 40 0 0 {name=l_1820_40 lab=VDD}
C {lab_pin.sym} 1820 60 0 0 {name=l_1820_60 lab=VREF}
C {lab_pin.sym} 1820 80 0 0 {name=l_1820_80 lab=VSS}
C {cdac_drv_d0.sym} 2100 0 0 0 {name=xd0}
C {lab_pin.sym} 2020 0 0 0 {name=l_2020_0 lab=D0}
C {lab_pin.sym} 2020 20 0 0 {name=l_2020_20 lab=B0}
C {lab_pin.sym} 2020 40 0 0 {name=l_2020_40 lab=VDD}
C {lab_pin.sym} 2020 60 0 0 {name=l_2020_60 lab=VREF}
C {lab_pin.sym} 2020 80 0 0 {name=l_2020_80 lab=VSS}
