# Cells of cdac10

The 10-bit CDAC is built from three kinds of cell: the unit capacitor, one
bottom-plate driver for each bit, and the sampler. The unit capacitor and the
drivers of D9 and D0 are drawn. The other drivers, the array, the sampler and the
cdac10 layout are not built yet and stand in `signoff/pending`.

Every cell is written by Plumb from a few numbers, built from source by `make
cells`, and judged after extraction by `signoff run signoff/cdac10.toml`. The
figures below are the ones that this run printed in
`build/signoff/cdac10/spec/table.md` on the commit that added them; run it again
to see the figures of your checkout.

## Unit capacitor

`cdac_unit` is one sky130_fd_pr__cap_mim_m3_1 of a square capm plate. The top
plate (c0, capm with its via3 field and met4) is TOP, and the met3 bottom plate is
BOT, so that in the array the bottom plates shield TOP from the substrate.

| Port | Layer | Description |
|---|---|---|
| TOP | met4 | top plate, to the comparator |
| BOT | met3 | bottom plate, to its bit's driver |

The side is 1.66 um, the plan's value for 10 bits at a margin of 2. `plumb unit
--side` refuses a side under the capm minimum of 1.0 um or off the 0.005 um grid.
The kit adds 0.15 um to each side of the drawn plate, so the hand figure is
2 fF/um² x 1.81 um x 1.81 um = 6.55 fF. The extracted cell gives 6.85 fF at tt
(row `unit_cap`), of which about 0.3 fF is fringe from the met3 margin to met4.
The array will see this fringe on every unit alike, so it scales the weights and
does not enter the DNL.

## Bottom-plate driver

A driver takes its code bit D from the SAR logic in the VDD domain and drives the
bottom plates of its bit to VREF when D is 1 and to VSS when D is 0.

| Port | Direction | Description |
|---|---|---|
| D | input | code bit, VDD domain |
| BOT | output | bottom plates of the bit |
| VDD | supply | logic supply, 1.08 V to 1.32 V |
| VREF | supply | reference, 1.08 V to 1.32 V |
| VSS | supply | ground and substrate |

The input inverter runs from VDD, and a cross-coupled level shifter takes D into
the VREF domain, so the gates of the output stage swing from VSS to VREF whatever
the two supplies are. Without the shifter, VREF 1.32 V with VDD 1.08 V leaves
0.24 V of drive on the output pfet when the bit is low. The pfet then fights the
nfet, and the code-low bottom plate moves by many LSB. The own rows
`split_vref_high` and `split_vref_low` hold the code-low level within 0.05 LSB of
its level with equal supplies, at ff and 85 C. The fault `vdd_gate_drive` gates
the output stage from VDD, and the signoff run then measures a shift of 10.1 LSB
at VDD 1.08 V and VREF 1.32 V.

All devices are nfet_01v8_lvt of L 0.15 um and pfet_01v8_lvt of L 0.35 um. The
VDD and VREF wells are separate, 1.27 um apart. The level shifter has 1.0 um
nfets and 0.84 um pfets in every driver. The output stage is drawn in fingers of
at most 4 um, and the generator refuses a finger limit over 50 um.

| Cell | Output nfet | Output pfet | Area |
|---|---|---|---|
| cdac_drv_d9 | 6 um, 2 fingers | 20 um, 5 fingers | 171 um² |
| cdac_drv_d0 | 0.42 um | 0.42 um | 87 um² |

The D9 driver is sized for the settling budget at ss, 1.08 V and 85 C with cap
high. The MSB half of the array (4.14 pF) in series with the rest (4.14 pF) loads
it with 2.07 pF, and 0.5 LSB of a 512 LSB step takes 6.9 time constants, so the
driver path must stay under 1.39 kOhm. The driver was sized for half of the 20 ns
budget.

| Row | Figure at ss | Limit |
|---|---|---|
| `msb_pull_down` | 350 Ohm | 1390 Ohm |
| `msb_pull_up` | 529 Ohm | 1390 Ohm |
| `msb_driver_settle` | 10.2 ns | 20 ns |
| `msb_driver_settle_vref_high` (VDD 1.08 V, VREF 1.32 V) | 7.6 ns | 20 ns |
| `msb_driver_settle_vref_low` (VDD 1.32 V, VREF 1.08 V) | 10.0 ns | 20 ns |

The resistances are measured 50 mV from each rail. Each is compared with a hand
figure, 50 mV divided by the drain current of one output finger alone at the same
bias times the number of fingers that the extraction finds. The four `hand_`
rows hold the ratio between 0.9 and 1.1, which catches a wrong finger count, a
factor of 2 or a pull-up and pull-down taken for each other.

The settling bench `drvsettle` switches the D9 driver up and then down into the
kit's MIM model of the two array halves, so the load follows the corner, and
gives each edge a 200 ns window.

Note that at ff and 85 C the off pfet of the output stage leaks, so a code-low
bottom plate of D9 sits 0.67 mV (0.52 LSB at 1.32 V, the figure `low_lsb_d9` of
the split bench) above VSS, and D9 and D0 together draw 4.6 uA from VREF (the
figure `vref_pair_ua`). D0
shows nearly the same offset (0.74 mV), because its pfet and nfet scale together,
so the array sees a gain error rather than a DNL error.
The weights bench at ff runs at -40 C, so this effect will appear only in the
crossings study.

## Area

The stretch row asks for 15,000 um² for the whole block, which leaves about
1,300 um² for the drivers and the sampler. With 171 um² for D9 and 87 um² for D0,
ten drivers of the present form take about 1,000 um². Most of a small driver is
the routing channel and the spacing of the two wells, not its devices.
