* cdac10 sampler device voltages over both sample edges

.param vref = {vdd}
.param cycle = 300n
vdd vdd 0 {vdd}
vref vref 0 {vref}
xdut vin top sample sample_b d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 vref vdd 0 cdac10

* hold the mid-scale code
vd9 d9 0 {vdd}
vd8 d8 0 0
vd7 d7 0 0
vd6 d6 0 0
vd5 d5 0 0
vd4 d4 0 0
vd3 d3 0 0
vd2 d2 0 0
vd1 d1 0 0
vd0 d0 0 0

* sample for 200 ns in every cycle, with 10 ps edges
vsample sample 0 pulse(0 {vdd} 0 10p 10p 200n {cycle})
vsample_b sample_b 0 pulse({vdd} 0 0 10p 10p 200n {cycle})

* 0, then VREF after 0, VREF held, and 0 after VREF, each input stepped in 10 ps
vin vin 0 pwl(0 0 280n 0 280.01n {vref} 880n {vref} 880.01n 0)

.control
tran 10p 1.2u 0 10p
set wr_singlescale
set wr_vecnames
wrdata stress_cases.txt v(vin) v(top) v(sample) v(sample_b) v(vref) v(xdut.xs.cap_bottom) v(xdut.xs.cap_top)
+ v(xdut.xs.delay) v(xdut.xs.gate) v(xdut.xs.hold) v(xdut.xs.keep) v(xdut.xs.keep_b) v(xdut.xs.keep_series)
+ v(xdut.xs.pass) v(xdut.xs.release) v(xdut.xs.timer) v(xdut.xs.track)
.endc
.end
