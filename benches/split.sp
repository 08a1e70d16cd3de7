* code low with VREF and VDD apart

.param vref = 1.32
vdd vdd 0 {vdd}
vref vref 0 {vref}
vsame same 0 {vref}

* the same drivers with VDD equal to VREF, for reference
xs9 0 bs9 vdd vref 0 cdac_drv_d9
xs0 0 bs0 vdd vref 0 cdac_drv_d0
xe9 0 be9 same vref 0 cdac_drv_d9
xe0 0 be0 same vref 0 cdac_drv_d0

.control
op
set wr_singlescale
set wr_vecnames
wrdata split.txt v(bs9) v(bs0) v(be9) v(be0) i(vref) v(vref)
.endc
.end
