# Cells of cdac10

The 10-bit CDAC is built from three kinds of cell: the unit capacitor, one
bottom-plate driver for each bit, and the sampler. The unit capacitor and all ten
drivers are drawn. The array, the sampler and the cdac10 layout are not built yet
and stand in `signoff/pending`.

Every cell is written by Plumb at the sizes of the sizing record that `plumb size`
writes, built from source by `make cells`, and judged after extraction by
`signoff run signoff/cdac10.toml`. The figures below are the ones that this run
printed in `build/signoff/cdac10/spec/table.md` on the commit that last changed
this guide. Run it again to see the figures of your checkout.

## Unit capacitor

`cdac_unit` is one sky130_fd_pr__cap_mim_m3_1 of a square capm plate. The top
plate (c0, capm with its via3 field and met4) is TOP, and the met3 bottom plate is
BOT, so that in the array the bottom plates shield TOP from the substrate.

| Port | Layer | Description |
|---|---|---|
| TOP | met4 | top plate, to the comparator |
| BOT | met3 | bottom plate, to its bit's driver |

The side comes from the sizing record. For 10 bits at a margin of 2 and the
fitted pair coefficient of 0.6576 %um (`records/mim_fit.toml`, the default
`plumb fit`), the bound asks for an effective area of 3.185 um², so a side of
1.635 um on the 0.005 um grid. The plan took the model's stated 0.665 %um and
rounded to 1.66 um and 6.55 fF. `plumb unit` refuses a side under the capm
minimum of 1.0 um or off the grid. The kit adds 0.15 um to each side of the drawn
plate, so the hand figure is 2 fF/um² x 1.785 um x 1.785 um = 6.37 fF. The
extracted cell gives 6.66 fF at tt (row `unit_cap`), of which about 0.3 fF is
fringe from the met3 margin to met4.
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
the VREF domain. A buffer inverter in the VREF domain then drives the gates of the
output stage, so the gates swing from VSS to VREF whatever the two supplies are,
and the latch of the shifter carries no output gate. The buffer is a quarter of
the output stage, rounded up to a drawable width. Without the shifter, VREF
1.32 V with VDD 1.08 V leaves 0.24 V of drive on the output pfet when the bit is
low. The pfet then fights the nfet, and the code-low bottom plate moves by many
LSB. The own rows `split_vref_high` and `split_vref_low` hold the code-low level
within 0.05 LSB of its level with equal supplies, at ff and 85 C. The fault
`vdd_gate_drive` gates the output stage from VDD, and the signoff run then
measures a shift of 15.8 LSB at VDD 1.08 V and VREF 1.32 V.

All devices are nfet_01v8_lvt of L 0.15 um and pfet_01v8_lvt of L 0.35 um. The
VDD and VREF wells are separate, 1.27 um apart. The level shifter has 1.0 um
nfets and 0.84 um pfets in every driver. The output stage and the buffer are
drawn in equal fingers of at most 4 um, and the generator refuses a finger limit
over 50 um.

Each driver is sized for its bit's settling budget at ss, 1.08 V and 85 C with
cap high, where the drawn unit is 7.88 fF in the kit's model. The bit's plates
in series with the rest of the array load it, and a step of 2^k LSB must settle
to 0.5 LSB within the 20 ns bit budget. That sets a limit on the resistance of
each device, and `plumb size` aims at half of it, from an R.W that ngspice
measures for each finger width at the same corner with the gate at VREF. Widths
run down to the minimum device, so D4 to D0 are far below their limits.

| Cell | Output nfet | Output pfet | Limit | Pull-down | Pull-up | Area |
|---|---|---|---|---|---|---|
| cdac_drv_d9 | 2.935 um | 14.94 um, 4 fingers | 1430 Ohm | 715 Ohm | 714 Ohm | 191 um² |
| cdac_drv_d8 | 2.04 um | 10.2 um, 3 fingers | 2119 Ohm | 1058 Ohm | 1058 Ohm | 166 um² |
| cdac_drv_d7 | 1.14 um | 5.38 um, 2 fingers | 4086 Ohm | 2045 Ohm | 2041 Ohm | 138 um² |
| cdac_drv_d6 | 0.61 um | 2.525 um | 8716 Ohm | 4319 Ohm | 4355 Ohm | 130 um² |
| cdac_drv_d5 | 0.42 um | 1.155 um | 19.7 kOhm | 7075 Ohm | 9810 Ohm | 114 um² |
| cdac_drv_d4 | 0.42 um | 0.51 um | 46.5 kOhm | 7072 Ohm | 23.2 kOhm | 110 um² |
| cdac_drv_d3 to d0 | 0.42 um | 0.42 um | 115 kOhm and up | 7072 Ohm | 29.6 kOhm | 110 um² |

The resistances are extracted and measured 50 mV from each rail at ss by the
bench `drive`. Two rows compare each of the twenty with the resistance that the
sizer predicts from its R.W and the record's width, which shares no input with
the figure: `sizer_low` and `sizer_high` hold the ratio between 0.8 and 1.25, and
the run gives 1.000 to 1.001. A driver drawn at half the record's width gives
2.13 and fails (the committed cases under `tests/cases/posts/drive_d9_half*`).
The row `driver_budget` holds every device under its limit, and the run gives at
most 0.50 of it. The D9 rows `msb_pull_down` and `msb_pull_up` hold the locked
1390 Ohm of the plan.

| Row | Figure | Limit |
|---|---|---|
| `msb_driver_settle`, at tt, ss and ff | 7.8 ns, 15.1 ns, 4.3 ns | 20 ns |
| `msb_driver_settle_vref_high` (ss, VDD 1.08 V, VREF 1.32 V) | 10.8 ns | 20 ns |
| `msb_driver_settle_vref_low` (ss, VDD 1.32 V, VREF 1.08 V) | 14.7 ns | 20 ns |

The settling bench `drvsettle` switches the D9 driver up and then down into the
kit's MIM model of the two array halves at the record's side, so the load follows
the corner, and gives each edge a 200 ns window. By the sizer's arithmetic the
output stage settles in 10 ns (6.9 time constants of 715 Ohm on 2.02 pF). The
other 5 ns at ss are, by estimate, the delay of the level shifter and the buffer and the start
of the output stage from a full-swing step, where its resistance is higher than
50 mV from the rail. Runs of `signoff sim signoff/cdac10.toml drvsettle --corner ss`
with a buffer of a half, a quarter and an eighth of the output stage gave
14.99 ns, 15.09 ns and 15.4 ns, and without the buffer 16.45 ns, at the earlier
1.655 um unit and its wider drivers. The quarter was
kept for its smaller load on the shifter. The 10 ns aim is not met, and it stands
in `signoff/pending` as `plumb:drivers:settle_half`.

Note that at ff and 85 C the off pfet of the output stage leaks, so a code-low
bottom plate of D9 sits 1.10 mV (0.85 LSB at 1.32 V, the figure `low_lsb_d9` of
the split bench) above VSS, and D9 and D0 together draw 3.8 uA from VREF (the
figure `vref_pair_ua`). D0 sits at 0.74 mV. The difference of 0.35 mV moves the
weight of D9 against the rest, by arithmetic about 0.14 LSB on the mid-code step
if D1 to D8 sit as D0 does. The weights bench at ff runs at -40 C, where the
leakage is small, so this effect will appear only in the crossings study, which
stands in `signoff/pending`.

## Area

The stretch row asks for 15,000 um² for the whole block, which leaves about
1,300 um² beside the 36 x 36 field for the drivers and the sampler. The ten
drivers take 1,288 um² as drawn, so the sampler does not fit beside them yet.
Most of a small driver is the routing channel and the spacing of the two wells,
not its devices, so a driver bank that shares its wells is the first place to
gain area.
