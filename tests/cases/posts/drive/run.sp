* driver output resistance, 50 mV from each rail

.include cells.spice
.param vdd = 1.08

vdd vdd 0 {vdd}
vref vref 0 {vdd}
vhi hi 0 {vdd}

xdn9 0 bdn9 vdd vref 0 cdac_drv_d9
xup9 hi bup9 vdd vref 0 cdac_drv_d9
xdn0 0 bdn0 vdd vref 0 cdac_drv_d0
xup0 hi bup0 vdd vref 0 cdac_drv_d0
vdn9 bdn9 0 0.05
vup9 bup9 0 {vdd - 0.05}
vdn0 bdn0 0 0.05
vup0 bup0 0 {vdd - 0.05}

vln9 ln9 0 0.05
vlp9 lp9 0 {vdd - 0.05}
vln0 ln0 0 0.05
vlp0 lp0 0 {vdd - 0.05}
xlone_n9 ln9 vref 0 0 sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15
xlone_p9 lp9 0 vref vref sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
xlone_n0 ln0 vref 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
xlone_p0 lp0 0 vref vref sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35

.control
op
set wr_singlescale
set wr_vecnames
wrdata drive.txt i(vdn9) i(vup9) i(vdn0) i(vup0) i(vln9) i(vlp9) i(vln0) i(vlp0)
.endc
.end
