* unit capacitor at 1 MHz

xdut top bot cdac_unit
vtop top 0 dc 0 ac 1
vbot bot 0 dc 0

.control
ac lin 1 1meg 1meg
let i_bot_imag = imag(i(vbot))
set wr_singlescale
set wr_vecnames
wrdata unitcap.txt i_bot_imag
.endc
.end
