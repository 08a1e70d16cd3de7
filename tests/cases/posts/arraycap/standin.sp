* ideal array and unit

.subckt cdac10_array top b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 vss
c9 top b9 3.2768p
c8 top b8 1.6384p
c7 top b7 819.2f
c6 top b6 409.6f
c5 top b5 204.8f
c4 top b4 102.4f
c3 top b3 51.2f
c2 top b2 25.6f
c1 top b1 12.8f
c0 top b0 6.4f
cterm top vss 6.4f
cwire top vss 120f
* add bottom-plate wiring, which no column may show
cb9 b9 vss 50f
cb9b8 b9 b8 30f
.ends

.subckt cdac_unit top bot
c1 top bot 6.4f
.ends
