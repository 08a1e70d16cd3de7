* sar_comparator trip point by bisection, INN at VREF/2

.param vref = {vdd}
.param units = 0
.param vin_lsb = {units / 128}
vdd vdd 0 {vdd}
vinn inn 0 {vref / 2}
vinp inp 0 {vref / 2 + vin_lsb * vref / 1024}

* reset through the 200 ns sample, then the first bit cycle with CLK high from 20 ns to 60 ns
vclk clk 0 pulse(0 {vdd} 220n 0.1n 0.1n 40n 80n)
xdut inp inn clk outp outn vdd 0 sar_comparator

* The trip point of the extracted cell moved by up to 1.5 LSB with a 1 ns step limit at the default
* trtol; trtol = 1 with 0.5 ns holds it within 0.02 LSB of runs at 0.1 ns in half their time.
.option trtol = 1

.control
set low = -4096
set high = 4096
echo "offset" > offset.txt
op
let vdd_v = v(vdd)
echo "vdd $&vdd_v" >> offset.txt
destroy all

* decide at both ends of the span
foreach units $low $high
  alterparam units = $units
  reset
  tran 0.5n 280n
  meas tran outp_v find v(outp) at=275n
  meas tran outn_v find v(outn) at=275n
  echo "end $units $&outp_v $&outn_v" >> offset.txt
  destroy all
end

* halve the bracket to 1/128 LSB
repeat 13
  let middle = floor(($low + $high) / 2)
  set units = "$&middle"
  alterparam units = $units
  reset
  tran 0.5n 280n
  meas tran outp_v find v(outp) at=275n
  meas tran outn_v find v(outn) at=275n
  echo "step $units $&outp_v $&outn_v" >> offset.txt
  if outp_v > outn_v
    set high = $units
  else
    set low = $units
  end
  destroy all
end
echo "done" >> offset.txt
.endc
.end
