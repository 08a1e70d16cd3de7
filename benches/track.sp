* cdac10 tracking error after full-range steps

.param vref = {vdd}
.param cycle = 300n
vdd vdd 0 {vdd}
vref vref 0 {vref}
xdut vin top sample sample_b d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 vref vdd 0 cdac10

* hold the mid-scale code while sampling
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

* sample for 200 ns in every 300 ns cycle
vsample sample 0 pulse(0 {vdd} 0 0.1n 0.1n 200n {cycle})
vsample_b sample_b 0 pulse({vdd} 0 0 0.1n 0.1n 200n {cycle})

* VREF, then 0, VREF, VREF/2 after VREF, 0, and VREF/2 after 0, each settled before its sample
vin vin 0 pwl(0 {vref} 280n {vref} 281n 0 580n 0 581n {vref} 880n {vref} 881n {vref / 2}
+ 1180n {vref / 2} 1181n 0 1480n 0 1481n {vref / 2})

.control
tran 0.5n 1.8u 0 0.5n

* read TOP and the switch gate as SAMPLE falls, TOP 50 ns later, and VIN at the falling edge, on a 0.5 ns grid
linearize v(top) v(vin) v(vref) v(xdut.xs.gate)
let top_v = vector(4)
let before_v = vector(4)
let vin_v = vector(4)
let gate_v = vector(4)
let top_v[0] = v(top)[1 * 600 + 500]
let before_v[0] = v(top)[1 * 600 + 400]
let vin_v[0] = v(vin)[1 * 600 + 400]
let gate_v[0] = v(xdut.xs.gate)[1 * 600 + 400]
let top_v[1] = v(top)[2 * 600 + 500]
let before_v[1] = v(top)[2 * 600 + 400]
let vin_v[1] = v(vin)[2 * 600 + 400]
let gate_v[1] = v(xdut.xs.gate)[2 * 600 + 400]
let top_v[2] = v(top)[3 * 600 + 500]
let before_v[2] = v(top)[3 * 600 + 400]
let vin_v[2] = v(vin)[3 * 600 + 400]
let gate_v[2] = v(xdut.xs.gate)[3 * 600 + 400]
let top_v[3] = v(top)[5 * 600 + 500]
let before_v[3] = v(top)[5 * 600 + 400]
let vin_v[3] = v(vin)[5 * 600 + 400]
let gate_v[3] = v(xdut.xs.gate)[5 * 600 + 400]
let reference = v(vref)[10]
set grid = $curplot
setplot new
let case = vector(4)
let top_read = {$grid}.top_v
let top_before = {$grid}.before_v
let vin_edge = {$grid}.vin_v
let gate_edge = {$grid}.gate_v
let vref_v = 0 * case + {$grid}.reference
set wr_singlescale
set wr_vecnames
wrdata track.txt top_read top_before vin_edge gate_edge vref_v
.endc
.end
