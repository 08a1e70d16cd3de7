* sampler gate to top plate stress

* fill in kit path, corner, temperature, supply and array at run time
.lib @PDK_ROOT@/sky130A/libs.tech/combined/sky130.lib.spice @CORNER@
.temp @TEMP@
.param vdd=@VDD@ ctop=@CTOP@
.options reltol=1e-5 vntol=1e-9 abstol=1e-15

* drive full-scale input, VREF = VDD
vinput input 0 {vdd}

* raise sampling control at 1 ns with a 0.2 ns edge
vtrack track 0 pulse(0 1 1n 0.2n 0.2n 300n 600n)

* boost gate with an ideal battery on the input
bgate gate 0 v = v(track) * (v(input) + vdd)

* size one switch at 20 um
xwide input gate top_wide 0 sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15
cwide top_wide 0 {ctop}

* size another at 1 um, near the narrowest that tracks at ss
xnarrow input gate top_narrow 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
cnarrow top_narrow 0 {ctop}

* start both top plates from a zero sample
.ic v(top_wide)=0 v(top_narrow)=0

.control
set num_threads=1
tran 0.01n 201n

* label figures
let lsb = @VDD@ / 1024
let stress_wide = v(gate) - v(top_wide)
let stress_narrow = v(gate) - v(top_narrow)
let gap_wide = v(input) - v(top_wide)
let gap_narrow = v(input) - v(top_narrow)
let error_wide = gap_wide / lsb
let error_narrow = gap_narrow / lsb

* measure peak stress and gate to body
meas tran peak_wide max stress_wide
meas tran peak_narrow max stress_narrow
meas tran peak_gate_body max v(gate)

* measure time above 1.8 V and 1.95 V
meas tran up18_wide when stress_wide = 1.8 rise = 1
meas tran down18_wide when stress_wide = 1.8 fall = 1
meas tran up18_narrow when stress_narrow = 1.8 rise = 1
meas tran down18_narrow when stress_narrow = 1.8 fall = 1
meas tran up195_wide when stress_wide = 1.95 rise = 1
meas tran down195_wide when stress_wide = 1.95 fall = 1
meas tran up195_narrow when stress_narrow = 1.95 rise = 1
meas tran down195_narrow when stress_narrow = 1.95 fall = 1

* measure tracking time constant from the final settling, 10 mV to 1 mV
meas tran late10_wide when gap_wide = 0.01 fall = 1
meas tran late1_wide when gap_wide = 0.001 fall = 1
meas tran late10_narrow when gap_narrow = 0.01 fall = 1
meas tran late1_narrow when gap_narrow = 0.001 fall = 1

* measure tracking error at the end of the 200 ns phase
meas tran error_lsb_wide find error_wide at = 201n
meas tran error_lsb_narrow find error_narrow at = 201n

* convert to ns and time constants
let tau_ns_wide = (late1_wide - late10_wide) / ln(10) * 1e9
let tau_ns_narrow = (late1_narrow - late10_narrow) / ln(10) * 1e9
let above18_ns_wide = (down18_wide - up18_wide) * 1e9
let above18_ns_narrow = (down18_narrow - up18_narrow) * 1e9
let above195_ns_wide = (down195_wide - up195_wide) * 1e9
let above195_ns_narrow = (down195_narrow - up195_narrow) * 1e9
let above18_tau_wide = above18_ns_wide / tau_ns_wide
let above18_tau_narrow = above18_ns_narrow / tau_ns_narrow
let above195_tau_wide = above195_ns_wide / tau_ns_wide
let above195_tau_narrow = above195_ns_narrow / tau_ns_narrow

* print figures
print peak_wide above18_ns_wide above18_tau_wide above195_ns_wide above195_tau_wide tau_ns_wide error_lsb_wide > case1_gate_stress.txt
print peak_narrow above18_ns_narrow above18_tau_narrow above195_ns_narrow above195_tau_narrow tau_ns_narrow error_lsb_narrow >> case1_gate_stress.txt
print peak_gate_body >> case1_gate_stress.txt
.endc
.end
