# cdac_unit, unit side 1.660 um, written by plumb
drc off
snap internal
load cdac_unit -silent

box -0.140um -0.140um 1.800um 1.800um; paint metal3
box 0.000um 0.000um 1.660um 1.660um; paint mimcap
box 0.080um 0.080um 1.580um 1.580um; paint mimcc
box 0.000um 0.000um 1.660um 1.660um; paint metal4
box -0.140um -0.140um -0.040um -0.040um; paint metal3

box 0.000um 0.000um 1.660um 1.660um
label TOP FreeSans 0.1um 0 0 0 c metal4
port make 1
box -0.140um -0.140um -0.040um -0.040um
label BOT FreeSans 0.1um 0 0 0 c metal3
port make 2

save cdac_unit
