* capacitor array weights at 1 MHz

xdut top b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 vss cdac10_array
vtop top 0 dc 0
vb9 b9 0 dc 0 ac 0
vb8 b8 0 dc 0 ac 0
vb7 b7 0 dc 0 ac 0
vb6 b6 0 dc 0 ac 0
vb5 b5 0 dc 0 ac 0
vb4 b4 0 dc 0 ac 0
vb3 b3 0 dc 0 ac 0
vb2 b2 0 dc 0 ac 0
vb1 b1 0 dc 0 ac 0
vb0 b0 0 dc 0 ac 0
vvss vss 0 dc 0 ac 0

* drive a lone unit in every run
xunit utop ubot cdac_unit
vutop utop 0 dc 0
vubot ubot 0 dc 0 ac 1

.control
* gather the columns in a plot of their own
* A new plot takes its first vector as the scale, so frequency is set ahead of the currents.
setplot new
set table = $curplot

* drive one net at a time, the rest at AC ground
foreach net b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 vss
  alter v$net acmag = 1
  ac lin 1 1meg 1meg
  set run = $curplot
  setplot $table
  let frequency = {$run}.frequency
  let i_$net = imag({$run}.i(vtop))
  alter v$net acmag = 0
end
let i_unit = imag({$run}.i(vutop))

* write one column per driven net
set wr_singlescale
set wr_vecnames
wrdata arraycap.txt i_b9 i_b8 i_b7 i_b6 i_b5 i_b4 i_b3 i_b2 i_b1 i_b0 i_vss i_unit
.endc
.end
