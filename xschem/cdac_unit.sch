v {xschem version=3.4.5 file_version=1.2
* cdac_unit: written by plumb.schematic, edit the generator and not this file
}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C1 model=cap_mim_m3_1 W=1.635 L=1.635 MF=1 spiceprefix=X}
C {iopin.sym} 0 -30 0 0 {name=p1 lab=TOP}
C {iopin.sym} 0 30 0 0 {name=p2 lab=BOT}
