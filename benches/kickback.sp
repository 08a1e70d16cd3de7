* sar_comparator kickback onto a floating top plate, ten decisions after a sample

.param vref = {vdd}
.param lsb = {vref / 1024}
vdd vdd 0 {vdd}
vinn inn 0 {vref / 2}
xdut top inn clk outp outn vdd 0 sar_comparator

* The top plate is the CDAC's: 1024 units of the drawn 1.635 um side as kit MIM devices, so that
* the corner's capacitor model applies, and 353 fF of TOP wiring, the extracted array's 7,178 fF at
* tt less its 1024 units of 6.665 fF.
xctop top 0 sky130_fd_pr__cap_mim_m3_1 w=1.635 l=1.635 m=1024
cwire top 0 353f

* sample 0.5 LSB above VREF/2 for 200 ns through an ideal switch, then float
vin vin 0 {vref / 2 + 0.5 * lsb}
vsample sample 0 pwl(0 1 199n 1 200n 0)
ssample vin top sample 0 switch
.model switch sw vt = 0.5 vh = 0.1 ron = 10 roff = 1e15

* ten bit cycles of 80 ns with CLK high from 20 ns to 60 ns
vclk clk 0 pulse(0 {vdd} 220n 0.1n 0.1n 40n 80n 10)

.option reltol = 1e-5 vntol = 1e-9 abstol = 1e-15
.control
tran 0.05n 1020n
echo "kickback" > kickback.txt

* read the top plate in LSB above VREF/2 just before each clock edge, and after the tenth decision
let vdd_v = v(vdd)[0]
let above = (v(top) - vdd_v / 2) / (vdd_v / 1024)
echo "vdd $&vdd_v" >> kickback.txt
foreach start 0 1 2 3 4 5 6 7 8 9 10
  let at = 219.9e-9 + $start * 80e-9
  set at = "$&at"
  meas tran top_lsb find above at=$at
  meas tran outp_v find v(outp) at=$at
  meas tran outn_v find v(outn) at=$at
  echo "start $start $&top_lsb $&outp_v $&outn_v" >> kickback.txt
end
echo "done" >> kickback.txt
.endc
.end
