* The cells of bench drive
* cdac_drv_d9, extracted by Magic
.subckt cdac_drv_d9 D BOT VDD VREF VSS
X0 dn D VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.1134 pd=1.38 as=0.1134 ps=1.38 w=0.42 l=0.15
X1 a b VREF VREF sky130_fd_pr__pfet_01v8_lvt ad=0.2268 pd=2.22 as=0.2268 ps=2.22 w=0.84 l=0.35
X2 a D VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.27 pd=2.54 as=0.27 ps=2.54 w=1 l=0.15
X3 VREF a BOT VREF sky130_fd_pr__pfet_01v8_lvt ad=0.56 pd=4.28 as=0.56 ps=4.28 w=4 l=0.35
X4 BOT a VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.42 pd=3.28 as=0.81 ps=6.54 w=3 l=0.15
X5 VSS a BOT VSS sky130_fd_pr__nfet_01v8_lvt ad=0.81 pd=6.54 as=0.42 ps=3.28 w=3 l=0.15
X6 dn D VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=0.1134 pd=1.38 as=0.1134 ps=1.38 w=0.42 l=0.35
X7 VREF a BOT VREF sky130_fd_pr__pfet_01v8_lvt ad=0.56 pd=4.28 as=0.56 ps=4.28 w=4 l=0.35
X8 BOT a VREF VREF sky130_fd_pr__pfet_01v8_lvt ad=0.56 pd=4.28 as=0.56 ps=4.28 w=4 l=0.35
X9 b a VREF VREF sky130_fd_pr__pfet_01v8_lvt ad=0.2268 pd=2.22 as=0.2268 ps=2.22 w=0.84 l=0.35
X10 b dn VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.27 pd=2.54 as=0.27 ps=2.54 w=1 l=0.15
X11 BOT a VREF VREF sky130_fd_pr__pfet_01v8_lvt ad=0.56 pd=4.28 as=1.08 ps=8.54 w=4 l=0.35
X12 VREF a BOT VREF sky130_fd_pr__pfet_01v8_lvt ad=1.08 pd=8.54 as=0.56 ps=4.28 w=4 l=0.35
Cw0 BOT VREF 2.86552e-15
Cw1 BOT VSS 2.15578e-15
Cw2 BOT a 1.08662e-15
.ends cdac_drv_d9

* cdac_drv_d0, extracted by Magic
.subckt cdac_drv_d0 D BOT VDD VREF VSS
X0 b a VREF VREF sky130_fd_pr__pfet_01v8_lvt ad=0.2268 pd=2.22 as=0.2268 ps=2.22 w=0.84 l=0.35
X1 dn D VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.1134 pd=1.38 as=0.1134 ps=1.38 w=0.42 l=0.15
X2 a D VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.27 pd=2.54 as=0.27 ps=2.54 w=1 l=0.15
X3 a b VREF VREF sky130_fd_pr__pfet_01v8_lvt ad=0.2268 pd=2.22 as=0.2268 ps=2.22 w=0.84 l=0.35
X4 BOT a VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.1134 pd=1.38 as=0.1134 ps=1.38 w=0.42 l=0.15
X5 dn D VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=0.1134 pd=1.38 as=0.1134 ps=1.38 w=0.42 l=0.35
X6 VREF a BOT VREF sky130_fd_pr__pfet_01v8_lvt ad=0.1134 pd=1.38 as=0.1134 ps=1.38 w=0.42 l=0.35
X7 b dn VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.27 pd=2.54 as=0.27 ps=2.54 w=1 l=0.15
Cw0 BOT VREF 1.2642e-16
Cw1 BOT VSS 6.6446e-16
.ends cdac_drv_d0
