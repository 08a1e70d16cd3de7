* boosted gate pull-down stress

* fill in kit path, corner, temperature, supply and array at run time
.lib @PDK_ROOT@/sky130A/libs.tech/combined/sky130.lib.spice @CORNER@
.temp @TEMP@
.param vdd=@VDD@ ctop=@CTOP@
.options reltol=1e-5 vntol=1e-9 abstol=1e-15

* supply the cascode gate and full-scale input
vsupply supply 0 {vdd}
vinput input 0 {vdd}

* raise the pull-down control at 1 ns with a 0.2 ns edge
vrelease release 0 pulse(0 {vdd} 1n 0.2n 0.2n 20n 40n)

* load each gate line with a 20 um switch, its array and 50 fF of wiring
xswitch_equal input line_equal top_equal 0 sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15
ctop_equal top_equal 0 {ctop}
cline_equal line_equal 0 50f
xswitch_strong input line_strong top_strong 0 sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15
ctop_strong top_strong 0 {ctop}
cline_strong line_strong 0 50f

* stack 2 um over 2 um on one line
xupper_equal line_equal supply middle_equal 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlower_equal middle_equal release 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* stack 2 um over 8 um on the other; a stronger bottom device widens the stress
xupper_strong line_strong supply middle_strong 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlower_strong middle_strong release 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* start from the end of tracking, lines boosted and top plates at the input
.ic v(line_equal)={2 * vdd} v(line_strong)={2 * vdd} v(top_equal)={vdd} v(top_strong)={vdd}

.control
set num_threads=1
tran 0.002n 6n

* label terminal voltages
let upper_vds_equal = v(line_equal) - v(middle_equal)
let upper_vds_strong = v(line_strong) - v(middle_strong)
let upper_vgd_equal = v(line_equal) - v(supply)
let upper_vgd_strong = v(line_strong) - v(supply)
let lower_vgd_equal = abs(v(release) - v(middle_equal))
let lower_vgd_strong = abs(v(release) - v(middle_strong))

* measure stress while the line still holds its boost
meas tran rest_vds_equal find upper_vds_equal at = 0.9n
meas tran rest_vds_strong find upper_vds_strong at = 0.9n

* measure peaks over the release
meas tran peak_upper_vds_equal max upper_vds_equal
meas tran peak_upper_vds_strong max upper_vds_strong
meas tran peak_lower_vds_equal max v(middle_equal)
meas tran peak_lower_vds_strong max v(middle_strong)
meas tran peak_upper_vgd_equal max upper_vgd_equal
meas tran peak_upper_vgd_strong max upper_vgd_strong
meas tran peak_lower_vgd_equal max lower_vgd_equal
meas tran peak_lower_vgd_strong max lower_vgd_strong

* measure time the upper device spends above 1.8 V after the release edge
meas tran over_equal when upper_vds_equal = 1.8 rise = 1 from = 1n
meas tran under_equal when upper_vds_equal = 1.8 fall = 1 from = 1n
meas tran over_strong when upper_vds_strong = 1.8 rise = 1 from = 1n
meas tran under_strong when upper_vds_strong = 1.8 fall = 1 from = 1n
let above18_ps_equal = (under_equal - over_equal) * 1e12
let above18_ps_strong = (under_strong - over_strong) * 1e12

* measure line fall to 10 % from the release edge
let line_low = 0.2 * @VDD@
meas tran low_equal when v(line_equal) = $&line_low fall = 1
meas tran low_strong when v(line_strong) = $&line_low fall = 1
let fall_ps_equal = (low_equal - 1n) * 1e12
let fall_ps_strong = (low_strong - 1n) * 1e12

* print figures
print rest_vds_equal peak_upper_vds_equal above18_ps_equal peak_lower_vds_equal peak_upper_vgd_equal peak_lower_vgd_equal fall_ps_equal > case4_pulldown_vds.txt
print rest_vds_strong peak_upper_vds_strong above18_ps_strong peak_lower_vds_strong peak_upper_vgd_strong peak_lower_vgd_strong fall_ps_strong >> case4_pulldown_vds.txt
.endc
.end
