* cdac10 top-plate droop over one conversion

.param vref = {vdd}
.param cycle = 1100n
vdd vdd 0 {vdd}
vref vref 0 {vref}
xdut vin top sample sample_b d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 vref vdd 0 cdac10

* sample for 200 ns in every cycle
vsample sample 0 pulse(0 {vdd} 0 0.1n 0.1n 200n {cycle})
vsample_b sample_b 0 pulse({vdd} 0 0 0.1n 0.1n 200n {cycle})

* sample 0, VREF/2 and VREF with the mid-scale code, then apply the converged code and move
* VIN to the other end of the range, where the off switch leaks most
vin vin 0 pwl(0 0 210n 0 211n {vref} 1080n {vref} 1081n {vref / 2} 1310n {vref / 2} 1311n 0
+ 2180n 0 2181n {vref} 2410n {vref} 2411n 0)

* code 512 while sampling; 1023 after 0, 512 after VREF/2 and 0 after VREF
vd9 d9 0 pwl(0 {vdd} 2410n {vdd} 2411n 0)
vd8 d8 0 pwl(0 0 210n 0 211n {vdd} 1090n {vdd} 1091n 0)
vd7 d7 0 pwl(0 0 210n 0 211n {vdd} 1090n {vdd} 1091n 0)
vd6 d6 0 pwl(0 0 210n 0 211n {vdd} 1090n {vdd} 1091n 0)
vd5 d5 0 pwl(0 0 210n 0 211n {vdd} 1090n {vdd} 1091n 0)
vd4 d4 0 pwl(0 0 210n 0 211n {vdd} 1090n {vdd} 1091n 0)
vd3 d3 0 pwl(0 0 210n 0 211n {vdd} 1090n {vdd} 1091n 0)
vd2 d2 0 pwl(0 0 210n 0 211n {vdd} 1090n {vdd} 1091n 0)
vd1 d1 0 pwl(0 0 210n 0 211n {vdd} 1090n {vdd} 1091n 0)
vd0 d0 0 pwl(0 0 210n 0 211n {vdd} 1090n {vdd} 1091n 0)

.control
tran 1n 3.3u 0 5n

* read TOP 60 ns after each code is applied and 800 ns later
linearize v(top) v(vref)
let settled = vector(3)
let ended = vector(3)
let settled[0] = v(top)[270]
let ended[0] = v(top)[1070]
let settled[1] = v(top)[1370]
let ended[1] = v(top)[2170]
let settled[2] = v(top)[2470]
let ended[2] = v(top)[3270]
let reference = v(vref)[10]
set grid = $curplot
setplot new
let case = vector(3)
let top_settled = {$grid}.settled
let top_ended = {$grid}.ended
let vref_v = 0 * case + {$grid}.reference
set wr_singlescale
set wr_vecnames
wrdata droop.txt top_settled top_ended vref_v
.endc
.end
