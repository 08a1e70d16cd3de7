v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C1 model=cap_mim_m3_1 W=1.66 L=1.66 MF=1 spiceprefix=X}
C {iopin.sym} 0 -30 0 0 {name=p1 lab=TOP}
C {iopin.sym} 0 30 0 0 {name=p2 lab=BOT}
