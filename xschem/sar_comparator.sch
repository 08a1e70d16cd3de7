v {xschem version=3.4.5 file_version=1.2
* sar_comparator: written by plumb.schematic, edit the generator and not this file
}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MINP L=0.35 W=7.41 nf=1 mult=12 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l_20_-30 lab=DP}
C {lab_pin.sym} -20 0 0 0 {name=l_-20_0 lab=INP}
C {lab_pin.sym} 20 30 0 1 {name=l_20_30 lab=TAIL}
C {lab_pin.sym} 20 0 0 1 {name=l_20_0 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 0 0 0 {name=MINN L=0.35 W=7.41 nf=1 mult=12 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l_320_-30 lab=DN}
C {lab_pin.sym} 280 0 0 0 {name=l_280_0 lab=INN}
C {lab_pin.sym} 320 30 0 1 {name=l_320_30 lab=TAIL}
C {lab_pin.sym} 320 0 0 1 {name=l_320_0 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 0 0 0 {name=MTAIL L=0.18 W=4 nf=1 mult=2 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l_620_-30 lab=TAIL}
C {lab_pin.sym} 580 0 0 0 {name=l_580_0 lab=CLK}
C {lab_pin.sym} 620 30 0 1 {name=l_620_30 lab=VSS}
C {lab_pin.sym} 620 0 0 1 {name=l_620_0 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 0 0 0 {name=MLNP L=0.25 W=4 nf=1 mult=4 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l_920_-30 lab=LATP}
C {lab_pin.sym} 880 0 0 0 {name=l_880_0 lab=LATN}
C {lab_pin.sym} 920 30 0 1 {name=l_920_30 lab=DP}
C {lab_pin.sym} 920 0 0 1 {name=l_920_0 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 0 0 0 {name=MLNN L=0.25 W=4 nf=1 mult=4 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l_1220_-30 lab=LATN}
C {lab_pin.sym} 1180 0 0 0 {name=l_1180_0 lab=LATP}
C {lab_pin.sym} 1220 30 0 1 {name=l_1220_30 lab=DN}
C {lab_pin.sym} 1220 0 0 1 {name=l_1220_0 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 0 0 0 {name=MLPP L=0.35 W=4 nf=1 mult=4 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 30 0 1 {name=l_1520_30 lab=LATP}
C {lab_pin.sym} 1480 0 0 0 {name=l_1480_0 lab=LATN}
C {lab_pin.sym} 1520 -30 0 1 {name=l_1520_-30 lab=VDD}
C {lab_pin.sym} 1520 0 0 1 {name=l_1520_0 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 0 0 0 {name=MLPN L=0.35 W=4 nf=1 mult=4 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 30 0 1 {name=l_1820_30 lab=LATN}
C {lab_pin.sym} 1780 0 0 0 {name=l_1780_0 lab=LATP}
C {lab_pin.sym} 1820 -30 0 1 {name=l_1820_-30 lab=VDD}
C {lab_pin.sym} 1820 0 0 1 {name=l_1820_0 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 0 0 0 {name=MRLP L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 30 0 1 {name=l_2120_30 lab=LATP}
C {lab_pin.sym} 2080 0 0 0 {name=l_2080_0 lab=CLK}
C {lab_pin.sym} 2120 -30 0 1 {name=l_2120_-30 lab=VDD}
C {lab_pin.sym} 2120 0 0 1 {name=l_2120_0 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 0 0 0 {name=MRLN L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2420 30 0 1 {name=l_2420_30 lab=LATN}
C {lab_pin.sym} 2380 0 0 0 {name=l_2380_0 lab=CLK}
C {lab_pin.sym} 2420 -30 0 1 {name=l_2420_-30 lab=VDD}
C {lab_pin.sym} 2420 0 0 1 {name=l_2420_0 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2700 0 0 0 {name=MRDP L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2720 30 0 1 {name=l_2720_30 lab=DP}
C {lab_pin.sym} 2680 0 0 0 {name=l_2680_0 lab=CLK}
C {lab_pin.sym} 2720 -30 0 1 {name=l_2720_-30 lab=VDD}
C {lab_pin.sym} 2720 0 0 1 {name=l_2720_0 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 400 0 0 {name=MRDN L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 430 0 1 {name=l_20_430 lab=DN}
C {lab_pin.sym} -20 400 0 0 {name=l_-20_400 lab=CLK}
C {lab_pin.sym} 20 370 0 1 {name=l_20_370 lab=VDD}
C {lab_pin.sym} 20 400 0 1 {name=l_20_400 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 400 0 0 {name=MRT L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 430 0 1 {name=l_320_430 lab=TAIL}
C {lab_pin.sym} 280 400 0 0 {name=l_280_400 lab=CLK}
C {lab_pin.sym} 320 370 0 1 {name=l_320_370 lab=VDD}
C {lab_pin.sym} 320 400 0 1 {name=l_320_400 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 400 0 0 {name=MSPA L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 430 0 1 {name=l_620_430 lab=OUTP}
C {lab_pin.sym} 580 400 0 0 {name=l_580_400 lab=LATP}
C {lab_pin.sym} 620 370 0 1 {name=l_620_370 lab=VDD}
C {lab_pin.sym} 620 400 0 1 {name=l_620_400 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 400 0 0 {name=MSPB L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 430 0 1 {name=l_920_430 lab=OUTP}
C {lab_pin.sym} 880 400 0 0 {name=l_880_400 lab=OUTN}
C {lab_pin.sym} 920 370 0 1 {name=l_920_370 lab=VDD}
C {lab_pin.sym} 920 400 0 1 {name=l_920_400 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 400 0 0 {name=MSNA L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 370 0 1 {name=l_1220_370 lab=SP}
C {lab_pin.sym} 1180 400 0 0 {name=l_1180_400 lab=LATP}
C {lab_pin.sym} 1220 430 0 1 {name=l_1220_430 lab=VSS}
C {lab_pin.sym} 1220 400 0 1 {name=l_1220_400 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 400 0 0 {name=MSNB L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 370 0 1 {name=l_1520_370 lab=OUTP}
C {lab_pin.sym} 1480 400 0 0 {name=l_1480_400 lab=OUTN}
C {lab_pin.sym} 1520 430 0 1 {name=l_1520_430 lab=SP}
C {lab_pin.sym} 1520 400 0 1 {name=l_1520_400 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 400 0 0 {name=MRPA L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 430 0 1 {name=l_1820_430 lab=OUTN}
C {lab_pin.sym} 1780 400 0 0 {name=l_1780_400 lab=LATN}
C {lab_pin.sym} 1820 370 0 1 {name=l_1820_370 lab=VDD}
C {lab_pin.sym} 1820 400 0 1 {name=l_1820_400 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 400 0 0 {name=MRPB L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 430 0 1 {name=l_2120_430 lab=OUTN}
C {lab_pin.sym} 2080 400 0 0 {name=l_2080_400 lab=OUTP}
C {lab_pin.sym} 2120 370 0 1 {name=l_2120_370 lab=VDD}
C {lab_pin.sym} 2120 400 0 1 {name=l_2120_400 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 400 0 0 {name=MRNA L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2420 370 0 1 {name=l_2420_370 lab=SN}
C {lab_pin.sym} 2380 400 0 0 {name=l_2380_400 lab=LATN}
C {lab_pin.sym} 2420 430 0 1 {name=l_2420_430 lab=VSS}
C {lab_pin.sym} 2420 400 0 1 {name=l_2420_400 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2700 400 0 0 {name=MRNB L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2720 370 0 1 {name=l_2720_370 lab=OUTN}
C {lab_pin.sym} 2680 400 0 0 {name=l_2680_400 lab=OUTP}
C {lab_pin.sym} 2720 430 0 1 {name=l_2720_430 lab=SN}
C {lab_pin.sym} 2720 400 0 1 {name=l_2720_400 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 800 0 0 {name=MDUM L=0.35 W=7.41 nf=1 mult=4 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l_20_770 lab=TAIL}
C {lab_pin.sym} -20 800 0 0 {name=l_-20_800 lab=VSS}
C {lab_pin.sym} 20 830 0 1 {name=l_20_830 lab=VSS}
C {lab_pin.sym} 20 800 0 1 {name=l_20_800 lab=VSS}
C {ipin.sym} -200 -200 0 0 {name=p1 lab=INP}
C {ipin.sym} -200 -140 0 0 {name=p2 lab=INN}
C {ipin.sym} -200 -80 0 0 {name=p3 lab=CLK}
C {opin.sym} -200 -20 0 0 {name=p4 lab=OUTP}
C {opin.sym} -200 40 0 0 {name=p5 lab=OUTN}
C {iopin.sym} -200 100 0 0 {name=p6 lab=VDD}
C {iopin.sym} -200 160 0 0 {name=p7 lab=VSS}
