* sar_frontend conversion at transistor level, with the SAR register in XSPICE

.param vref = {vdd}
.param vcm = {vref / 2}
.param lsb = {vref / 1024}
.param units = 0
.param vin_v = {vcm + units / 128 * lsb}
.param register = 0
.param clocked = 1
vdd vdd 0 {vdd}
vref vref 0 {vref}
vvcm vcm 0 {vcm}
vin vin 0 {vin_v}
xdut vin sample sample_b d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 vref vcm clk outp outn vdd 0 sar_frontend

* sample for 200 ns, then ten bit cycles of 80 ns with CLK high from 20 ns to 60 ns and a register
* step at 65 ns, while OUTP is held by the comparator's latch
vsample sample 0 pulse(0 {vdd} 0 0.1n 0.1n 200n 1)
vsample_b sample_b 0 pulse({vdd} 0 0 0.1n 0.1n 200n 1)
vclk clk 0 pulse(0 {vdd * clocked} 220n 0.1n 0.1n 40n 80n 10)
vstep step 0 pulse(0 {vdd} 265n 0.1n 0.1n 10n 80n 10)

* SAR register, one slice a bit. The token marks the bit on trial and moves down a place at every
* step. The bit on trial keeps the complement of the decision, the next one down is set, and the
* others hold.
.subckt sar_slice step decision above token bit set reset
atoken above step set reset token null token_flop
akeep [token ~decision] keep keep_gate
ahold [bit ~token ~above] hold hold_gate
anext [keep above hold] next next_gate
abit next step set reset bit null bit_flop
.ends
.model token_flop d_dff
.model bit_flop d_dff
.model keep_gate d_and
.model hold_gate d_and
.model next_gate d_or

* the MSB's token and bit are set through the sample, every other one cleared
abridge [sample step outp 0] [sample_d step_d decision_d zero_d] bridge_in
.model bridge_in adc_bridge(in_low = {vdd / 2} in_high = {vdd / 2})
x9 step_d decision_d zero_d t9 c9 sample_d zero_d sar_slice
x8 step_d decision_d t9 t8 c8 zero_d sample_d sar_slice
x7 step_d decision_d t8 t7 c7 zero_d sample_d sar_slice
x6 step_d decision_d t7 t6 c6 zero_d sample_d sar_slice
x5 step_d decision_d t6 t5 c5 zero_d sample_d sar_slice
x4 step_d decision_d t5 t4 c4 zero_d sample_d sar_slice
x3 step_d decision_d t4 t3 c3 zero_d sample_d sar_slice
x2 step_d decision_d t3 t2 c2 zero_d sample_d sar_slice
x1 step_d decision_d t2 t1 c1 zero_d sample_d sar_slice
x0 step_d decision_d t1 t0 c0 zero_d sample_d sar_slice
afinish [t9 t8 t7 t6 t5 t4 t3 t2 t1 t0] finished_d finish_gate
.model finish_gate d_nor
abits [c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 finished_d] [r9 r8 r7 r6 r5 r4 r3 r2 r1 r0 finished] bridge_out
.model bridge_out dac_bridge(out_low = 0 out_high = {vdd} t_rise = 0.5n t_fall = 0.5n)

* The weights pattern holds the mid-scale code through the sample and the first decision, then
* moves D9 down and back and every other bit up and back, one edge every 110 ns from 300 ns.
vw9 w9 0 pwl(0 {vdd} 300n {vdd} 301n 0 410n 0 411n {vdd})
vw8 w8 0 pulse(0 {vdd} 520n 1n 1n 109n 1)
vw7 w7 0 pulse(0 {vdd} 740n 1n 1n 109n 1)
vw6 w6 0 pulse(0 {vdd} 960n 1n 1n 109n 1)
vw5 w5 0 pulse(0 {vdd} 1180n 1n 1n 109n 1)
vw4 w4 0 pulse(0 {vdd} 1400n 1n 1n 109n 1)
vw3 w3 0 pulse(0 {vdd} 1620n 1n 1n 109n 1)
vw2 w2 0 pulse(0 {vdd} 1840n 1n 1n 109n 1)
vw1 w1 0 pulse(0 {vdd} 2060n 1n 1n 109n 1)
vw0 w0 0 pulse(0 {vdd} 2280n 1n 1n 109n 1)

* Each input of the front end follows the register or the pattern. ngspice writes a parameter's
* value into a B source's expression as text, so 1 - {register} keeps its parentheses.
bd9 d9 0 v = {register} * v(r9) + (1 - {register}) * v(w9)
bd8 d8 0 v = {register} * v(r8) + (1 - {register}) * v(w8)
bd7 d7 0 v = {register} * v(r7) + (1 - {register}) * v(w7)
bd6 d6 0 v = {register} * v(r6) + (1 - {register}) * v(w6)
bd5 d5 0 v = {register} * v(r5) + (1 - {register}) * v(w5)
bd4 d4 0 v = {register} * v(r4) + (1 - {register}) * v(w4)
bd3 d3 0 v = {register} * v(r3) + (1 - {register}) * v(w3)
bd2 d2 0 v = {register} * v(r2) + (1 - {register}) * v(w2)
bd1 d1 0 v = {register} * v(r1) + (1 - {register}) * v(w1)
bd0 d0 0 v = {register} * v(r0) + (1 - {register}) * v(w0)

* the comparator benches' time step control, which holds the trip point within 0.02 LSB
.option trtol = 1

.control
echo "conversion" > conversion.txt
op
let vdd_v = v(vdd)
let vcm_v = v(vcm)
echo "vdd $&vdd_v" >> conversion.txt
echo "vcm $&vcm_v" >> conversion.txt
set vdd_v = "$&vdd_v"
set vcm_v = "$&vcm_v"
destroy all

* weights by charge sharing with the comparator held in reset, read 105 ns after every edge
alterparam clocked = 0
reset
save xdut.top outp outn d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 finished
tran 0.5n 2500n 0 1n
let reads = vector(21)
let index = 0
dowhile index < 21
  let at = 295e-9 + index * 110e-9
  set at = "$&at"
  meas tran top_read find v(xdut.top) at=$at
  let reads[index] = top_read
  let index = index + 1
end
let weight = vector(10)
let weight[9] = (reads[0] + reads[2] - 2 * reads[1]) / 2
let bit = 8
dowhile bit >= 0
  let up = 2 * (9 - bit) + 1
  let weight[bit] = (2 * reads[up] - reads[up - 1] - reads[up + 1]) / 2
  let bit = bit - 1
end
foreach bit 9 8 7 6 5 4 3 2 1 0
  let value = weight[$bit]
  set w_$bit = "$&value"
  echo "weight $bit $&value" >> conversion.txt
end
destroy all
alterparam clocked = 1

* trip point of the first decision after a sample, by bisection to 1/128 LSB
set low = -4096
set high = 4096
foreach units $low $high
  alterparam units = $units
  reset
  tran 0.5n 280n
  meas tran outp_v find v(outp) at=275n
  meas tran outn_v find v(outn) at=275n
  echo "end $units $&outp_v $&outn_v" >> conversion.txt
  destroy all
end
repeat 13
  let middle = floor(($low + $high) / 2)
  set units = "$&middle"
  alterparam units = $units
  reset
  tran 0.5n 280n
  meas tran outp_v find v(outp) at=275n
  meas tran outn_v find v(outn) at=275n
  echo "step $units $&outp_v $&outn_v" >> conversion.txt
  if outp_v > outn_v
    set high = $units
  else
    set low = $units
  end
  destroy all
end
let trip = $vcm_v + ($low + 0.5) / 128 * $vdd_v / 1024

* The inputs sit half a mean LSB either side of the levels of chosen codes on the weights above,
* so that each lands mid-way between two transitions: both ends, both sides of the carries at
* 128, 256, 512, 768 and 896, and codes 1, 341, 682 and 1022.
let half = ($w_9 + $w_8 + $w_7 + $w_6 + $w_5 + $w_4 + $w_3 + $w_2 + $w_1 + $w_0) / 1023 / 2
set half = "$&half"
let target = vector(16)
let target[0] = $half
let target[1] = $w_0 + $half
let target[2] = $w_7 - $half
let target[3] = $w_7 + $half
let target[4] = $w_8 - $half
let target[5] = $w_8 + $half
let target[6] = $w_8 + $w_6 + $w_4 + $w_2 + $w_0 + $half
let target[7] = $w_9 - $half
let target[8] = $w_9 + $half
let target[9] = $w_9 + $w_7 + $w_5 + $w_3 + $w_1 + $half
let target[10] = $w_9 + $w_8 - $half
let target[11] = $w_9 + $w_8 + $half
let target[12] = $w_9 + $w_8 + $w_7 - $half
let target[13] = $w_9 + $w_8 + $w_7 + $half
let target[14] = $w_9 + $w_8 + $w_7 + $w_6 + $w_5 + $w_4 + $w_3 + $w_2 + $w_1 + $half
let target[15] = $w_9 + $w_8 + $w_7 + $w_6 + $w_5 + $w_4 + $w_3 + $w_2 + $w_1 + $w_0 + $half

* convert each input with the register, from a fresh operating point
alterparam register = 1
let index = 0
dowhile index < 16
  let volts = trip + $w_9 - target[index]
  set volts = "$&volts"
  alterparam vin_v = $volts
  reset
  tran 0.5n 1000n
  set line = "input $&index $volts"
  foreach bit 9 8 7 6 5 4 3 2 1 0
    meas tran bit_level find v(d$bit) at=995n
    set line = "$line $&bit_level"
  end
  meas tran finished_level find v(finished) at=995n
  set line = "$line $&finished_level"
  echo "$line" >> conversion.txt

  * keep the top plate and the code through the conversion at mid-scale
  if index eq 8
    linearize v(xdut.top) d9 d8 d7 d6 d5 d4 d3 d2 d1 d0
    set wr_singlescale
    set wr_vecnames
    wrdata trace.txt v(xdut.top) d9 d8 d7 d6 d5 d4 d3 d2 d1 d0
  end
  destroy all
  let index = index + 1
end
echo "done" >> conversion.txt
.endc
.end
