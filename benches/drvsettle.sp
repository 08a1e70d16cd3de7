* MSB driver alone into the MSB half of the array

.include $ROOT/build/records/cdac10.spice
.param vref = {vdd}
vdd vdd 0 {vdd}
vref vref 0 {vref}
vd d 0 pulse(0 {vdd} 10n 0.1n 0.1n 200n 400n)
xdut d bot vdd vref 0 cdac_drv_d9

* MSB half and the rest of the array in the kit's MIM model at the record's unit, so the load follows the corner
xmsb top bot sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side} m=512
xrest top 0 sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side} m=512

* keep the floating top plate at a defined DC level
rtop top 0 1e12

.control
tran 0.01n 400n
meas tran t_up when v(bot) = {vref * (1 - 0.5 / 1024)} rise = 1
meas tran t_down when v(bot) = {vref * 0.5 / 1024} fall = 1
let up_ns = (t_up - 10n) * 1e9
let down_ns = (t_down - 210n) * 1e9
print up_ns down_ns > drvsettle.txt
.endc
.end
