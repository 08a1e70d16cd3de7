* cdac10 MSB settling with the top plate floating

.param vref = {vdd}
vdd vdd 0 {vdd}
vref vref 0 {vref}
xdut vin top sample sample_b d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 vref vdd 0 cdac10

* sample mid-scale for 200 ns with the code at zero
vin vin 0 {vref / 2}
vsample sample 0 pulse(0 {vdd} 0 0.1n 0.1n 200n 1)
vsample_b sample_b 0 pulse({vdd} 0 0 0.1n 0.1n 200n 1)

* switch D9 up at 210 ns and back down at 410 ns, with every other bit low
vd9 d9 0 pulse(0 {vdd} 210n 0.1n 0.1n 199.9n 1)
vd8 d8 0 0
vd7 d7 0 0
vd6 d6 0 0
vd5 d5 0 0
vd4 d4 0 0
vd3 d3 0 0
vd2 d2 0 0
vd1 d1 0 0
vd0 d0 0 0

.control
tran 0.01n 600n 0 0.05n
set wr_singlescale
set wr_vecnames
wrdata settle.txt v(top) v(d9) v(vref)
.endc
.end
