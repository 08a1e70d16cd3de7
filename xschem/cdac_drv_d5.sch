v {xschem version=3.4.5 file_version=1.2
* cdac_drv_d5: written by plumb.schematic, edit the generator and not this file
}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -200 0 0 {name=MPI L=0.35 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -170 0 1 {name=l_20_-170 lab=DN}
C {lab_pin.sym} -20 -200 0 0 {name=l_-20_-200 lab=D}
C {lab_pin.sym} 20 -230 0 1 {name=l_20_-230 lab=VDD}
C {lab_pin.sym} 20 -200 0 1 {name=l_20_-200 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 200 0 0 {name=MNI L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l_20_170 lab=DN}
C {lab_pin.sym} -20 200 0 0 {name=l_-20_200 lab=D}
C {lab_pin.sym} 20 230 0 1 {name=l_20_230 lab=VSS}
C {lab_pin.sym} 20 200 0 1 {name=l_20_200 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -200 0 0 {name=MP1 L=0.35 W=0.84 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 -170 0 1 {name=l_320_-170 lab=A}
C {lab_pin.sym} 280 -200 0 0 {name=l_280_-200 lab=B}
C {lab_pin.sym} 320 -230 0 1 {name=l_320_-230 lab=VREF}
C {lab_pin.sym} 320 -200 0 1 {name=l_320_-200 lab=VREF}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 200 0 0 {name=MN1 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 170 0 1 {name=l_320_170 lab=A}
C {lab_pin.sym} 280 200 0 0 {name=l_280_200 lab=D}
C {lab_pin.sym} 320 230 0 1 {name=l_320_230 lab=VSS}
C {lab_pin.sym} 320 200 0 1 {name=l_320_200 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -200 0 0 {name=MP2 L=0.35 W=0.84 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -170 0 1 {name=l_620_-170 lab=B}
C {lab_pin.sym} 580 -200 0 0 {name=l_580_-200 lab=A}
C {lab_pin.sym} 620 -230 0 1 {name=l_620_-230 lab=VREF}
C {lab_pin.sym} 620 -200 0 1 {name=l_620_-200 lab=VREF}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 200 0 0 {name=MN2 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=l_620_170 lab=B}
C {lab_pin.sym} 580 200 0 0 {name=l_580_200 lab=DN}
C {lab_pin.sym} 620 230 0 1 {name=l_620_230 lab=VSS}
C {lab_pin.sym} 620 200 0 1 {name=l_620_200 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -200 0 0 {name=MPB L=0.35 W=0.54 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 -170 0 1 {name=l_920_-170 lab=G}
C {lab_pin.sym} 880 -200 0 0 {name=l_880_-200 lab=B}
C {lab_pin.sym} 920 -230 0 1 {name=l_920_-230 lab=VREF}
C {lab_pin.sym} 920 -200 0 1 {name=l_920_-200 lab=VREF}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 200 0 0 {name=MNB L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 170 0 1 {name=l_920_170 lab=G}
C {lab_pin.sym} 880 200 0 0 {name=l_880_200 lab=B}
C {lab_pin.sym} 920 230 0 1 {name=l_920_230 lab=VSS}
C {lab_pin.sym} 920 200 0 1 {name=l_920_200 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -200 0 0 {name=MPO L=0.35 W=2.145 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 -170 0 1 {name=l_1220_-170 lab=BOT}
C {lab_pin.sym} 1180 -200 0 0 {name=l_1180_-200 lab=G}
C {lab_pin.sym} 1220 -230 0 1 {name=l_1220_-230 lab=VREF}
C {lab_pin.sym} 1220 -200 0 1 {name=l_1220_-200 lab=VREF}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 200 0 0 {name=MNO L=0.15 W=0.675 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 170 0 1 {name=l_1220_170 lab=BOT}
C {lab_pin.sym} 1180 200 0 0 {name=l_1180_200 lab=G}
C {lab_pin.sym} 1220 230 0 1 {name=l_1220_230 lab=VSS}
C {lab_pin.sym} 1220 200 0 1 {name=l_1220_200 lab=VSS}
C {ipin.sym} -200 -200 0 0 {name=p1 lab=D}
C {opin.sym} -200 -140 0 0 {name=p2 lab=BOT}
C {iopin.sym} -200 -80 0 0 {name=p3 lab=VDD}
C {iopin.sym} -200 -20 0 0 {name=p4 lab=VREF}
C {iopin.sym} -200 40 0 0 {name=p5 lab=VSS}
