* driver output resistance, 50 mV from each rail

vdd vdd 0 {vdd}
vref vref 0 {vdd}
vhi hi 0 {vdd}

* pull-down with D low, pull-up with D high
xdn9 0 bdn9 vdd vref 0 cdac_drv_d9
xup9 hi bup9 vdd vref 0 cdac_drv_d9
vdn9 bdn9 0 0.05
vup9 bup9 0 {vdd - 0.05}
xdn8 0 bdn8 vdd vref 0 cdac_drv_d8
xup8 hi bup8 vdd vref 0 cdac_drv_d8
vdn8 bdn8 0 0.05
vup8 bup8 0 {vdd - 0.05}
xdn7 0 bdn7 vdd vref 0 cdac_drv_d7
xup7 hi bup7 vdd vref 0 cdac_drv_d7
vdn7 bdn7 0 0.05
vup7 bup7 0 {vdd - 0.05}
xdn6 0 bdn6 vdd vref 0 cdac_drv_d6
xup6 hi bup6 vdd vref 0 cdac_drv_d6
vdn6 bdn6 0 0.05
vup6 bup6 0 {vdd - 0.05}
xdn5 0 bdn5 vdd vref 0 cdac_drv_d5
xup5 hi bup5 vdd vref 0 cdac_drv_d5
vdn5 bdn5 0 0.05
vup5 bup5 0 {vdd - 0.05}
xdn4 0 bdn4 vdd vref 0 cdac_drv_d4
xup4 hi bup4 vdd vref 0 cdac_drv_d4
vdn4 bdn4 0 0.05
vup4 bup4 0 {vdd - 0.05}
xdn3 0 bdn3 vdd vref 0 cdac_drv_d3
xup3 hi bup3 vdd vref 0 cdac_drv_d3
vdn3 bdn3 0 0.05
vup3 bup3 0 {vdd - 0.05}
xdn2 0 bdn2 vdd vref 0 cdac_drv_d2
xup2 hi bup2 vdd vref 0 cdac_drv_d2
vdn2 bdn2 0 0.05
vup2 bup2 0 {vdd - 0.05}
xdn1 0 bdn1 vdd vref 0 cdac_drv_d1
xup1 hi bup1 vdd vref 0 cdac_drv_d1
vdn1 bdn1 0 0.05
vup1 bup1 0 {vdd - 0.05}
xdn0 0 bdn0 vdd vref 0 cdac_drv_d0
xup0 hi bup0 vdd vref 0 cdac_drv_d0
vdn0 bdn0 0 0.05
vup0 bup0 0 {vdd - 0.05}

.control
op
set wr_singlescale
set wr_vecnames
wrdata drive.txt i(vdn9) i(vup9) i(vdn8) i(vup8) i(vdn7) i(vup7) i(vdn6) i(vup6) i(vdn5) i(vup5) i(vdn4) i(vup4) i(vdn3) i(vup3) i(vdn2) i(vup2) i(vdn1) i(vup1) i(vdn0) i(vup0)
.endc
.end
