* sar_comparator decision time within 0.01 LSB of the trip point, wrong decisions and energy

.param vref = {vdd}
.param lsb = {vref / 1024}
.param pre = -4
.param units = 0
.param mode = 0
vdd vdd 0 {vdd}
vinn inn 0 {vref / 2}
xdut inp inn clk outp outn vdd 0 sar_comparator

* 200 ns of sample, then bit cycles of 80 ns with CLK high from 20 ns to 60 ns and the input
* stepped at the start of each cycle
vclk clk 0 pulse(0 {vdd} 220n 0.1n 0.1n 40n 80n)

* timing: pre LSB through the first cycle, then units / 128 LSB in the second
vtime time 0 pwl(0 {pre * lsb} 280n {pre * lsb} 281n {units / 128 * lsb})
rtime time 0 1meg

* the fixed list, each 0.5 LSB input directly after 0.49 VREF of the other sign
vlist list 0 pwl(0 {0.49 * vref} 280n {0.49 * vref} 281n {-0.5 * lsb}
+ 360n {-0.5 * lsb} 361n {-0.49 * vref} 440n {-0.49 * vref} 441n {0.5 * lsb}
+ 520n {0.5 * lsb} 521n {4 * lsb} 600n {4 * lsb} 601n {-4 * lsb}
+ 680n {-4 * lsb} 681n {64 * lsb} 760n {64 * lsb} 761n {-64 * lsb})
rlist list 0 1meg
binp inp 0 v = {vref / 2} + (1 - {mode}) * v(time) + {mode} * v(list)

* The trip point of the extracted cell moved by up to 1.5 LSB with a 1 ns step limit at the default
* trtol; trtol = 1 with 0.5 ns holds it within 0.02 LSB of runs at 0.1 ns in half their time.
.option trtol = 1

.control
echo "decision" > decision.txt
op
let vdd_v = v(vdd)
echo "vdd $&vdd_v" >> decision.txt
destroy all

* Find the trip point of the second cycle after a first of each sign, then time the end of the
* bracket on the other side of it again, within 1/128 LSB of the trip point. The run repeats the
* bisection's own, because the trip point moves by a few hundredths of an LSB with the time step.
foreach pre -4 4
  set low = -4096
  set high = 4096
  alterparam pre = $pre
  foreach units $low $high
    alterparam units = $units
    reset
    tran 0.5n 360n
    meas tran outp_v find v(outp) at=355n
    meas tran outn_v find v(outn) at=355n
    echo "end $pre $units $&outp_v $&outn_v" >> decision.txt
    destroy all
  end
  repeat 13
    let middle = floor(($low + $high) / 2)
    set units = "$&middle"
    alterparam units = $units
    reset
    tran 0.5n 360n
    meas tran outp_v find v(outp) at=355n
    meas tran outn_v find v(outn) at=355n
    echo "step $pre $units $&outp_v $&outn_v" >> decision.txt
    if outp_v > outn_v
      set high = $units
    else
      set low = $units
    end
    destroy all
  end

  * time the output that rises, from the clock edge of the second cycle
  if $pre < 0
    set units = $high
  else
    set units = $low
  end
  alterparam units = $units
  reset
  tran 0.5n 360n
  let half = v(vdd)[0] / 2
  let full = v(vdd)[0] * 0.9
  set half = "$&half"
  set full = "$&full"
  if $pre < 0
    meas tran decide trig v(clk) val=$half rise=1 td=290n targ v(outp) val=$full rise=1 td=290n
  else
    meas tran decide trig v(clk) val=$half rise=1 td=290n targ v(outn) val=$full rise=1 td=290n
  end
  meas tran charge integ i(vdd) from=280n to=360n
  meas tran outp_v find v(outp) at=355n
  meas tran outn_v find v(outn) at=355n
  echo "time $pre $units $&decide $&charge $&outp_v $&outn_v" >> decision.txt
  destroy all
end

* decide the fixed list in one run
alterparam mode = 1
reset
tran 0.5n 840n
foreach cycle 0 1 2 3 4 5 6 7
  let at = 275e-9 + $cycle * 80e-9
  set at = "$&at"
  meas tran input_v find v(list) at=$at
  meas tran outp_v find v(outp) at=$at
  meas tran outn_v find v(outn) at=$at
  echo "list $cycle $&input_v $&outp_v $&outn_v" >> decision.txt
end
echo "done" >> decision.txt
.endc
.end
