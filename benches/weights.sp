* cdac10 bit weights and major carries by charge sharing

.param vref = {vdd}
.param step = 110n
.param edge = 1n
.param start = 220n
.param carries = {start + 21 * step}

vdd vdd 0 {vdd}
vref vref 0 {vref}
xdut vin top sample sample_b d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 vref vdd 0 cdac10

* sample mid-scale for 200 ns with the code at zero
vin vin 0 {vref / 2}
vsample sample 0 pulse(0 {vdd} 0 0.1n 0.1n 200n 1)
vsample_b sample_b 0 pulse({vdd} 0 0 0.1n 0.1n 200n 1)

* Each input is the sum of two sources. The first switches its bit up and back down
* alone in steps 1 to 20 after the sample, D9 first. The second steps through codes
* c - 1 and c for every multiple c of 64 from step 21 on, one code a step.
vd9 d9 e9 pulse(0 {vdd} {start + 1 * step} {edge} {edge} {step - edge} 1)
vd8 d8 e8 pulse(0 {vdd} {start + 3 * step} {edge} {edge} {step - edge} 1)
vd7 d7 e7 pulse(0 {vdd} {start + 5 * step} {edge} {edge} {step - edge} 1)
vd6 d6 e6 pulse(0 {vdd} {start + 7 * step} {edge} {edge} {step - edge} 1)
vd5 d5 e5 pulse(0 {vdd} {start + 9 * step} {edge} {edge} {step - edge} 1)
vd4 d4 e4 pulse(0 {vdd} {start + 11 * step} {edge} {edge} {step - edge} 1)
vd3 d3 e3 pulse(0 {vdd} {start + 13 * step} {edge} {edge} {step - edge} 1)
vd2 d2 e2 pulse(0 {vdd} {start + 15 * step} {edge} {edge} {step - edge} 1)
vd1 d1 e1 pulse(0 {vdd} {start + 17 * step} {edge} {edge} {step - edge} 1)
vd0 d0 e0 pulse(0 {vdd} {start + 19 * step} {edge} {edge} {step - edge} 1)

* bits 0 to 5 are high in code c - 1 and low in c, and bits 6 to 9 count c / 64
ve9 e9 0 pulse(0 {vdd} {carries + 15 * step} {edge} {edge} {16 * step - edge} 1)
ve8 e8 0 pulse(0 {vdd} {carries + 7 * step} {edge} {edge} {8 * step - edge} {16 * step})
ve7 e7 0 pulse(0 {vdd} {carries + 3 * step} {edge} {edge} {4 * step - edge} {8 * step})
ve6 e6 0 pulse(0 {vdd} {carries + 1 * step} {edge} {edge} {2 * step - edge} {4 * step})
ve5 e5 0 pulse(0 {vdd} {carries} {edge} {edge} {step - edge} {2 * step})
ve4 e4 0 pulse(0 {vdd} {carries} {edge} {edge} {step - edge} {2 * step})
ve3 e3 0 pulse(0 {vdd} {carries} {edge} {edge} {step - edge} {2 * step})
ve2 e2 0 pulse(0 {vdd} {carries} {edge} {edge} {step - edge} {2 * step})
ve1 e1 0 pulse(0 {vdd} {carries} {edge} {edge} {step - edge} {2 * step})
ve0 e0 0 pulse(0 {vdd} {carries} {edge} {edge} {step - edge} {2 * step})

* hold the reads within about 1 uV, a thousandth of an LSB
.option reltol = 1e-4 vntol = 1e-9 abstol = 1e-14

.control

* keep only the two nets that are read, which saves memory on a large array
save top vref
tran 1n 5.83u 0 20n

* read the top plate 105 ns after every edge on a 1 ns grid, from the end of the sample
linearize v(top) v(vref)
let reads = vector(51)
let index = 0
dowhile index < 51
  let reads[index] = v(top)[220 + index * 110 + 105]
  let index = index + 1
end
let reference = v(vref)[325]

* write the reads against their step number
set grid = $curplot
setplot new
let step = vector(51)
let top_v = {$grid}.reads
let vref_v = 0 * step + {$grid}.reference
set wr_singlescale
set wr_vecnames
wrdata weights.txt top_v vref_v
.endc
.end
