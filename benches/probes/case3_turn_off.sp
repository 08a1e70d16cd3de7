* sampler turn-off pedestal

* fill in kit path, corner, temperature, supply and array at run time
.lib @PDK_ROOT@/sky130A/libs.tech/combined/sky130.lib.spice @CORNER@
.temp @TEMP@
.param vdd=@VDD@ ctop=@CTOP@
.options reltol=1e-5 vntol=1e-9 abstol=1e-15

* hold three inputs, zero, mid-scale and full scale
vzero input_zero 0 0
vmiddle input_middle 0 {vdd / 2}
vfull input_full 0 {vdd}

* track from 1 ns, fall at 200 ns with a 0.2 ns edge
vtrack track 0 pulse(0 1 1n 0.2n 0.2n 199n 600n)

* boost each gate with an ideal battery on its input
bzero gate_zero 0 v = v(track) * (v(input_zero) + vdd)
bmiddle gate_middle 0 v = v(track) * (v(input_middle) + vdd)
bfull gate_full 0 v = v(track) * (v(input_full) + vdd)

* build one 20 um switch and array per input
xzero input_zero gate_zero top_zero 0 sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15
xmiddle input_middle gate_middle top_middle 0 sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15
xfull input_full gate_full top_full 0 sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15
czero top_zero 0 {ctop}
cmiddle top_middle 0 {ctop}
cfull top_full 0 {ctop}

.control
set num_threads=1
save all @m.xzero.msky130_fd_pr__nfet_01v8_lvt[vth] @m.xmiddle.msky130_fd_pr__nfet_01v8_lvt[vth] @m.xfull.msky130_fd_pr__nfet_01v8_lvt[vth]
tran 0.005n 210n 150n

* label errors in LSB
let lsb = @VDD@ / 1024
let error_zero = (v(top_zero) - v(input_zero)) / lsb
let error_middle = (v(top_middle) - v(input_middle)) / lsb
let error_full = (v(top_full) - v(input_full)) / lsb

* measure tracking error just before the falling edge
meas tran before_zero find error_zero at = 199.9n
meas tran before_middle find error_middle at = 199.9n
meas tran before_full find error_full at = 199.9n

* measure held error 5 ns after the edge and again at 10 ns
meas tran held_zero find error_zero at = 205n
meas tran held_middle find error_middle at = 205n
meas tran held_full find error_full at = 205n
meas tran late_zero find error_zero at = 210n
meas tran late_middle find error_middle at = 210n
meas tran late_full find error_full at = 210n

* measure threshold while tracking
meas tran vth_zero find @m.xzero.msky130_fd_pr__nfet_01v8_lvt[vth] at = 199.9n
meas tran vth_middle find @m.xmiddle.msky130_fd_pr__nfet_01v8_lvt[vth] at = 199.9n
meas tran vth_full find @m.xfull.msky130_fd_pr__nfet_01v8_lvt[vth] at = 199.9n

* find where the gate passes input plus threshold
let gate_cut_zero = 0 + vth_zero
let gate_cut_middle = @VDD@ / 2 + vth_middle
let gate_cut_full = @VDD@ + vth_full
meas tran when_zero when v(gate_zero) = $&gate_cut_zero fall = 1
meas tran when_middle when v(gate_middle) = $&gate_cut_middle fall = 1
meas tran when_full when v(gate_full) = $&gate_cut_full fall = 1

* split the held error at that point; the rest is roughly overlap charge
meas tran cut_error_zero find error_zero at = $&when_zero
meas tran cut_error_middle find error_middle at = $&when_middle
meas tran cut_error_full find error_full at = $&when_full
let after_cut_zero = held_zero - cut_error_zero
let after_cut_middle = held_middle - cut_error_middle
let after_cut_full = held_full - cut_error_full

* print figures
print before_zero held_zero late_zero gate_cut_zero after_cut_zero > case3_turn_off.txt
print before_middle held_middle late_middle gate_cut_middle after_cut_middle >> case3_turn_off.txt
print before_full held_full late_full gate_cut_full after_cut_full >> case3_turn_off.txt
.endc
.end
