* sar_comparator input-referred noise from .noise, t_int and the S-curve of a trrandom source

.param vref = {vdd}
.param lsb = {vref / 1024}
.param units = 0
.param clklow = 0
.param rhold = 1e12
.param vmid = 0
.param na = 0
.param nt = 1n
.param td = 1
vdd vdd 0 {vdd}
vinn inn 0 {vref / 2}
vin in 0 dc {vref / 2 + units / 128 * lsb} ac 1

* The source waits 1 s until the S-curve sets its delay. With no delay its steps stopped the
* transients at the clock edge (timestep too small), even with a sigma of zero.
vnoise inp in trrandom(2 {nt} {td} {na} 0)

* reset through the 200 ns sample, then bit cycles with CLK high from 20 ns to 60 ns; CLK stays
* high for the noise analysis, where clklow is VDD
vclk clk 0 pulse({clklow} {vdd} 220n 0.1n 0.1n 40n 80n)
xdut inp inn clk outp outn vdd 0 sar_comparator

* For .noise the pair's drains are held halfway through their integration and the latch's nodes at
* VDD, each by a voltage source behind a noiseless resistor of 1 mOhm; in the transients the
* resistors are 1 TOhm. Each drain's source current is read as a voltage across 1 kOhm.
rhp xdut.dp hp {rhold} noisy=0
rhn xdut.dn hn {rhold} noisy=0
vhp hp 0 {vmid}
vhn hn 0 {vmid}
rlp xdut.latp lp {rhold} noisy=0
rln xdut.latn ln {rhold} noisy=0
vlp lp 0 {vdd}
vln ln 0 {vdd}
hsp senp 0 vhp 1k
hsn senn 0 vhn 1k

* a latch nfet of the cell's size, read for its threshold with its source at VDD / 2
xvth thd thg ths 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.25
vths ths 0 {vdd / 2}
vthd thd 0 {vdd / 2 + 0.4}
vthg thg 0 {vdd / 2 + 0.4}

* The trip point of the extracted cell moved by up to 1.5 LSB with a 1 ns step limit at the default
* trtol; trtol = 1 with 0.5 ns holds it within 0.02 LSB of runs at 0.1 ns in half their time.
.option trtol = 1

.control
echo "noise" > noise.txt
op
let vdd_v = v(vdd)
let vth = @m.xvth.msky130_fd_pr__nfet_01v8_lvt[vth]
echo "vdd $&vdd_v" >> noise.txt
set vdd_v = "$&vdd_v"
set vth = "$&vth"
let level = vdd_v - vth
set level = "$&level"
let half = vdd_v / 2
set half = "$&half"
destroy all

* t_int: from the clock edge to the fall of the drains' mean by the latch nfet's threshold, INP = INN;
* the drains are held for .noise halfway through that fall
tran 0.01n 260n
let drains = (v(xdut.dp) + v(xdut.dn)) / 2
meas tran t_int trig v(clk) val=$half rise=1 targ drains val=$level fall=1
let v_mid = $vdd_v - $vth / 2
echo "integration $vth $&t_int $&v_mid" >> noise.txt
set t_int = "$&t_int"
set v_mid = "$&v_mid"
destroy all

* .noise with CLK high and the drains held at v_mid; the density is read at 10, 100 and 1,000 MHz
alterparam clklow = $vdd_v
alterparam rhold = 1e-3
alterparam vmid = $v_mid
reset
op
echo "held $&i(vhp) $&i(vhn) $&i(vlp) $&i(vln)" >> noise.txt
noise v(senp, senn) vin dec 1 1e7 1e9
setplot noise1
let in_0 = inoise_spectrum[0]
let in_1 = inoise_spectrum[1]
let in_2 = inoise_spectrum[2]
let out_0 = onoise_spectrum[0]
let out_1 = onoise_spectrum[1]
let out_2 = onoise_spectrum[2]
echo "density 1e7 $&in_0 $&out_0" >> noise.txt
echo "density 1e8 $&in_1 $&out_1" >> noise.txt
echo "density 1e9 $&in_2 $&out_2" >> noise.txt
let s_in = in_1 * in_1
let nt = $t_int / 20
let na = sqrt(s_in / (2 * nt))
let sigma = sqrt(s_in / (2 * $t_int))
echo "source $&na $&nt" >> noise.txt
set na = "$&na"
set nt = "$&nt"
let spacing = floor(sigma / 2 / ($vdd_v / 1024) * 128 + 0.5)
set spacing = "$&spacing"
setplot const
destroy all
alterparam clklow = 0
alterparam rhold = 1e12
alterparam vmid = 0

* The trip point by bisection to 1/128 LSB with no source, as in the offset bench. Each run also
* times the split of the latch nodes to 0.8 VDD, and the slowest sets where the S-curve's runs stop.
let t_slow = 0
set t_slow = "$&t_slow"
let split_level = 0.8 * $vdd_v
set split_level = "$&split_level"
set low = -4096
set high = 4096
foreach units $low $high
  alterparam units = $units
  reset
  tran 0.5n 280n
  meas tran outp_v find v(outp) at=275n
  meas tran outn_v find v(outn) at=275n
  echo "end $units $&outp_v $&outn_v" >> noise.txt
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
  let split = abs(v(xdut.latp) - v(xdut.latn))
  meas tran t_dec trig v(clk) val=$half rise=1 targ split val=$split_level rise=1
  echo "step $units $&outp_v $&outn_v" >> noise.txt
  echo "timed $units $&t_dec" >> noise.txt
  if t_dec > $t_slow
    set t_slow = "$&t_dec"
  end
  if outp_v > outn_v
    set high = $units
  else
    set low = $units
  end
  destroy all
end

* The S-curve: 100 decisions at each of nine inputs half the hand sigma apart about the trip point,
* with the source on from 0.55 ns before the clock edge. Each run reads the outputs at twice the
* slowest split of the bisection and 3 ns more after the edge; a new tran draws new values.
let stop = 220.05e-9 + 2 * $t_slow + 3e-9
let read = stop - 0.5e-9
echo "window $t_slow $&stop $&read" >> noise.txt
set stop = "$&stop"
set read = "$&read"
alterparam na = $na
alterparam nt = $nt
alterparam td = 219.5n
echo "spacing $spacing" >> noise.txt
foreach k -4 -3 -2 -1 0 1 2 3 4
  let input = $low + 0.5 + $k * $spacing
  set input = "$&input"
  alterparam units = $input
  reset
  repeat 100
    tran 0.5n $stop
    meas tran outp_v find v(outp) at=$read
    meas tran outn_v find v(outn) at=$read
    echo "decision $input $&outp_v $&outn_v" >> noise.txt
    destroy all
  end
end
echo "done" >> noise.txt
.endc
.end
