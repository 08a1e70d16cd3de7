# Cells of cdac10

The 10-bit CDAC is built from the unit capacitor, the capacitor array, one
bottom-plate driver for each bit, and the sampler, and the block `cdac10` joins
them. Every cell is drawn, and every row of the specification is met. The stretch
rows for area and energy are missed and stand in `signoff/pending`.

Every cell is written by Plumb at the sizes of the sizing record that `plumb size`
writes, built from source by `make cells`, and judged after extraction by
`signoff run signoff/cdac10.toml`. Unless a figure names another run, it comes from
`bash .ci/run` on a clean clone of commit 25ae776, as printed in
`build/signoff/cdac10/spec/table.md`. Run it again to see the figures of your checkout.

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

## Capacitor array

`cdac10_array` holds the 1024 units of the 10-bit DAC in a 32 x 32 core: 512 for
D9 down to 1 for D0, and one terminating unit whose bottom plate is tied to VSS.
Two complete rings of dummy units surround the core, so the lattice is 36 x 36 and
holds 272 dummies with both plates on VSS. `plumb array` writes it from the
sizing record, which gives the unit side and the resolution, and `plumb
array-sch` writes its schematic with one instance for every unit and dummy.

| Port | Layer | Description |
|---|---|---|
| TOP | met4 | top plates of all 1024 core units, at the top edge |
| B9 to B0 | met2 | bottom plates of each bit, on buses along the bottom edge |
| VSS | met2 | terminating unit, dummies, the routing shield and the substrate tap |

![Placement of cdac10_array](cdac10_array.png)

The picture is drawn from the built GDS by `make picture`. D9 is dark blue,
then B8 to B0 in lighter blues, greens, yellows, oranges and purple, the
terminating unit red and the dummies grey. Every bit of two or more units is made
of pairs that are point-symmetric about the core centre, so its centroid is
exactly at the centre. D9 fills every other column pair, D8 down to D6 fill whole
column pairs, D5 to D3 share one column pair with four D8 pairs, and the central
column pair holds D0, D1, D2 and the rest of D8. D0 and the terminating unit are
one diagonal of the four centre units and D1 the other. The same code places a
16 x 16 core for 8 bits. It refuses an odd resolution, and any above 10 bits,
where a column would need more than four tracks.

The unit pitch is 3.115 um by 3.405 um at the 1.635 um side. In x it is the
capm side plus the 0.14 um plate margin and the 1.34 um that capm must keep from
another plate (capm.11). In y the plate also carries a tab below the capm for a
via2 (a via3 on a dummy). The 36 x 36 field is 13,746 um², against 12,575 um² at
the least pitch that separate plates allow, and the drawn cell with its buses
is 14,752 um². Each bus is 0.36 um wide, enough for the via2 of its driver's lead.

Each bottom plate drops from its tab through via2 and via1 to a met1 track. A
column holds one track for each of its nets, at most four, and the tracks run
under the plates to one met2 bus per net below the rings, where the driver bank
sits in `cdac10`. In every gap between rows a met2 band on VSS covers the tracks, with an
opening around each via landing. A first layout without the bands extracted
enough coupling from TOP to the long tracks of the small bits to put the
mid-code step 0.32 LSB low, by arithmetic on its extracted capacitances.
TOP joins the core top plates with a met4 strap along each row and a met4 spine
in every gap between columns, and it leaves through the upper rings in the middle
gap. TOP metal lies over no met3 other than the plate margins of its own units.
The dummy top plates are tied to their bottom plates through a via3 on the tab and
joined into a met4 mesh on VSS, which never crosses TOP.

The own bench `arraycap` measures, at tt on the extracted array, the
capacitance from each bottom-plate net to TOP with 1 V at 1 MHz on one net at a
time. The post turns them into the nominal DNL at the 15 major carries (the
multiples of 64).

| Net | Capacitance to TOP | Per unit |
|---|---|---|
| B9 | 3478.3 fF | 6.794 fF |
| B8 | 1739.4 fF | 6.795 fF |
| B7 | 869.6 fF | 6.794 fF |
| B6 | 434.8 fF | 6.794 fF |
| B5 | 217.3 fF | 6.792 fF |
| B4 | 108.6 fF | 6.789 fF |
| B3 | 54.45 fF | 6.806 fF |
| B2 | 27.20 fF | 6.799 fF |
| B1 | 13.58 fF | 6.790 fF |
| B0 | 6.837 fF | 6.837 fF |
| VSS | 227.9 fF | terminating unit, TOP wiring and dummies |

| Row | Figure | Limit |
|---|---|---|
| `array_dnl_low` | -0.050 LSB at code 512 | -0.1 LSB |
| `array_dnl_high` | 0.017 LSB at codes 256 and 768 | 0.1 LSB |
| `array_d9_ratio` | 1.019 | 0.95 to 1.05 |

The row `array_d9_ratio` holds D9 against 512 extracted unit cells (6.665 fF
each). The unit in the array gains about 0.13 fF over the lone cell from the TOP
straps and spines, so the ratio is above 1. `make check-layout` reads the built
GDS with KLayout and checks the two dummy rings, the centroids of every bit to
one database unit, and that no TOP metal lies over foreign met3. The fault
`no_dummy_ring` leaves out the outer ring, and the check then fails.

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
in series with the rest of the array load it, with 1.3 fF of bottom-plate wiring
for each of its units (0.68 pF on D9 in the extracted block). A step of 2^k LSB
must settle to 0.5 LSB within the 20 ns bit budget, which sets a limit on the
resistance of each device. `plumb size` first takes the narrowest devices that
meet half of it, from an R.W that ngspice measures for each finger width at the
same corner with the gate at VREF. Widths run down to the minimum device.

The output stage starts a full-swing step in saturation, where it carries less
than its resistance 50 mV from the rail suggests. Drivers sized by resistance
alone settled in 15.1 ns into the kit's model of the array and in 19.9 ns in
the block (first attempt). The sizer therefore runs each driver into its plates
and wiring at the same corner and widens it in proportion to its lateness until
it settles in 8.5 ns, 1.5 ns ahead of the 10 ns aim. The block settled 1.4 ns
later than this transient when it aimed at 10 ns (11.15 ns against 9.72 ns,
second attempt), from the layout of the driver's front end and the wiring on
TOP. With the allowance the block settles in 9.56 ns (third attempt). The
record keeps each driver's settling time and its delay to the output gate.

| Cell | Output nfet | Output pfet | Limit | Pull-down | Pull-up | Area |
|---|---|---|---|---|---|---|
| cdac_drv_d9 | 6.54 um, 2 fingers | 34.155 um, 9 fingers | 1075 Ohm | 317 Ohm | 312 Ohm | 260 um² |
| cdac_drv_d8 | 4.28 um, 2 fingers | 21.99 um, 6 fingers | 1737 Ohm | 502 Ohm | 486 Ohm | 204 um² |
| cdac_drv_d7 | 2.27 um | 10.89 um, 3 fingers | 3438 Ohm | 942 Ohm | 983 Ohm | 172 um² |
| cdac_drv_d6 | 1.245 um | 5.33 um, 2 fingers | 7412 Ohm | 1843 Ohm | 2061 Ohm | 139 um² |
| cdac_drv_d5 | 0.675 um | 2.145 um | 16.8 kOhm | 3806 Ohm | 5147 Ohm | 125 um² |
| cdac_drv_d4 | 0.69 um | 0.94 um | 39.8 kOhm | 3703 Ohm | 12.1 kOhm | 111 um² |
| cdac_drv_d3 | 0.45 um | 0.45 um | 98.9 kOhm | 6429 Ohm | 27.1 kOhm | 110 um² |
| cdac_drv_d2 to d0 | 0.42 um | 0.42 um | 263 kOhm and up | 7072 Ohm | 29.6 kOhm | 110 um² |

The resistances are extracted and measured 50 mV from each rail at ss by the
bench `drive`. Two rows compare each of the twenty with the resistance that the
sizer predicts from its R.W and the record's width, which shares no input with
the figure: `sizer_low` and `sizer_high` hold the ratio between 0.8 and 1.25, and
the run gives 1.000 to 1.001. A driver drawn at half the record's width gives
2.13 and fails (the committed cases under `tests/cases/posts/drive_d9_half*`).
The row `driver_budget` holds every device under its limit, and the run gives at
most 0.31 of it. The D9 rows `msb_pull_down` and `msb_pull_up` hold the locked
1390 Ohm of the plan.

| Row | Figure | Limit |
|---|---|---|
| `msb_settle` (the block, ss) | 9.56 ns | 20 ns |
| `msb_settle_vref_high` (the block, ss, VDD 1.08 V, VREF 1.32 V) | 7.03 ns | 20 ns |
| `msb_settle_vref_low` (the block, ss, VDD 1.32 V, VREF 1.08 V) | 9.50 ns | 20 ns |
| `msb_driver_settle` (D9 alone, tt, ss and ff) | 2.46 ns to 7.62 ns, 7.62 ns at ss | 20 ns |
| `msb_driver_settle_vref_high` (D9 alone, ss, VDD 1.08 V, VREF 1.32 V) | 5.70 ns | 20 ns |
| `msb_driver_settle_vref_low` (D9 alone, ss, VDD 1.32 V, VREF 1.08 V) | 7.27 ns | 20 ns |

The `settle` bench switches D9 up and then down alone on the extracted block with
TOP floating, and times each edge from the 50% point of the input until TOP stays
within 0.5 LSB of its final value. The `drvsettle` bench drives the kit's MIM
model of the two array halves without the wiring. The fault `eighth_switch` draws
the D9 output devices at one eighth of their width and moves `msb_settle` to
78.1 ns.

The hand figure of `plumb/settling.py` takes each edge in three parts. The gate
delay is read from the block's own run. The output device then carries its
saturation current, from an operating point of the drawn fingers at ss, into the
extracted load until its drain reaches the knee, where that current meets the
triode line (V = I.R). The tail is R.C from the knee to 0.5 LSB at TOP, with R
from the `drive` bench and the 0.5 LSB carried back to the bottom plate through
the share of the step that reaches TOP (0.487). The load is the D9 plates in
series with the rest of TOP (4,251 fF and 4,478 fF) plus 680 fF of wiring to
other nets, 2.860 pF, all read from the extracted netlist.

| Edge | Gate delay | Saturation current | Knee | Slew | Tail | By hand | Bench |
|---|---|---|---|---|---|---|---|
| up (pfet) | 1.44 ns | 1.370 mA | 0.427 V | 1.36 ns | 5.33 ns | 8.13 ns | 9.56 ns |
| down (nfet) | 1.15 ns | 0.909 mA | 0.288 V | 2.49 ns | 5.06 ns | 8.71 ns | 9.56 ns |

Each edge meets its bench figure within 20% (`tests/test_settle_bench.py`), and
`msb_ns` is 1.10 times the slower hand edge. The bench reaches the knee within
0.3 ns of the hand figure on both edges, and the rest of the difference is in
the tail. There the block settles with a time constant of about 1.4 ns against
R.C of 0.9 ns, because the drivers of the other bits also have about 1 ns of R.C
and do not hold TOP still. The earlier figure of gate delay plus 6.93 R.C gave
7.0 ns, 27% short, because it left out the saturation at the start of the step.

Note that at ff and 85 C the off pfet of the output stage leaks, so a code-low
bottom plate of D9 sits 1.10 mV (0.85 LSB at 1.32 V, the figure `low_lsb_d9` of
the split bench) above VSS, and D9 and D0 together draw 3.8 uA from VREF (the
figure `vref_pair_ua`). D0 sits at 0.74 mV. The difference of 0.35 mV moves the
weight of D9 against the rest, by arithmetic about 0.14 LSB on the mid-code step
if D1 to D8 sit as D0 does. The weights bench at ff runs at -40 C, where the
leakage is small. `make crossings` runs 40 weights samples at ff, 85 C and
1.32 V, and they give a DNL from -0.205 to 0.091 LSB (`doc/crossings.md`).

## Block

`cdac10` places the array and the ten drivers. The drivers stand in a row under
the array's bottom-plate buses, D9 on the left, with their VSS rails in line.
Each driver's output runs up over its pfets on met3 and lands on its own bus
through via2, and each input runs down over its nfets on met3 to the bottom edge.
The D9 lead is 1.2 um wide and the others 0.4 um.

| Port | Layer | Description |
|---|---|---|
| VIN | met3 | analog input, on the sampler's input track, from a low-impedance source with a capacitor at the pin |
| TOP | met4 | top plate, at the array's exit in the middle of the top edge |
| SAMPLE, SAMPLE_B | met3 | sampling control in the VDD domain, SAMPLE high tracks, on the sampler's tracks |
| D9 to D0 | met3 | code bits in the VDD domain, at the bottom edge |
| VREF | met2 | reference, a 2 um strap under the array |
| VDD | met2 | supply of the input inverters, a 1 um strap under the VREF strap |
| VSS | met2 | ground, a 2 um strap under the drivers, joined to the array's VSS strap by a 1.2 um strap at the left edge |

The VREF and VSS straps carry the MSB driver's peak current, about
VREF / 500 Ohm (2.6 mA) at ff. Each driver's VDD and VREF rails reach their straps
through met1 stubs 1 um wide. Neighbouring drivers stand 0.87 um apart, which
keeps the VREF well of one 1.27 um from the VDD well of the next. Two drivers at the
right end lie past the end of the array, so their buses are carried on to their
leads. The sampler sits above the array over the TOP exit, and a met4 rise joins
the exit to the sampler's TOP track. Its VSS rail is fed by the VSS side strap
carried up the left edge, and its VREF rail by a met4 rise from the left end of
the VREF strap.

The block passes the kit's DRC, LVS and pex "c" in the full run, and `make
check-layout` passes on the array inside it. The extracted block has 224.1 fF
of wiring from TOP to VSS beside the terminating unit. In the `weights` runs TOP
moves over 989.9 LSB of VREF/1024 from code 0 to code 1023 at tt, 995.7 at ss and
982.6 at ff (the means of 40 samples), so the converter reaches VREF/2 for an
input within VREF/2 plus or minus 0.480 VREF at every corner.

The rows of the `weights` bench hold 40 samples at each corner. The figures
below are the extremes over the samples of the full run with the sampler, and
the mid step is the DNL of the carry into 512.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| DNL, least and greatest | -0.161 / 0.102 LSB | -0.159 / 0.094 LSB | -0.158 / 0.114 LSB | -0.5 to 0.5 LSB |
| INL, least and greatest | -0.118 / 0.107 LSB | -0.114 / 0.104 LSB | -0.129 / 0.117 LSB | -1 to 1 LSB |
| carry steps of wrong sign | 0 | 0 | 0 | 0 |
| least carry step | 0.832 LSB | 0.834 LSB | 0.820 LSB | |
| mid step, mean and sigma | -0.053, 0.060 LSB | -0.043, 0.057 LSB | -0.065, 0.062 LSB | sigma 0.0556 to 0.125 LSB at tt |
| span | 989.9 | 995.7 | 982.6 | |

Without mismatch at tt the mid step is -0.048 LSB by charge sharing and -0.050
LSB from the AC capacitances of the array (`tests/test_weights_bench.py`). The
seeds draw each device's mismatch in netlist order, so a change of the drivers'
fingers moves the draws of the array. The mid-step sigma at tt was 0.079 LSB
before the drivers were widened, 0.066 LSB after, 0.075 LSB with the sampler of
release 0.2, and 0.060 LSB with the third switch finger. Each lies within the
band around the predicted 0.078 LSB, the last 7% above its lower edge, about two
standard errors of a 40-sample sigma below the prediction. `plumb agree` prints
every carry of the run, with ratios from 0.76 to 1.15 in this run. One
sample takes 3.3 s of one ngspice thread and 0.15 s of post script.

## Sampler

`cdac_sampler` is a bootstrapped nfet_01v8_lvt switch from VIN to TOP, and no
pfet touches TOP. SAMPLE and SAMPLE_B drive a level shifter into the VREF domain.
While SAMPLE is high the switch gate first sits at VREF, because the bootstrap's
bottom plate is held at VSS and a low-threshold pfet joins the gate to the
bootstrap's top plate. A timer, a long nfet discharging a 3 um MIM capacitor,
releases the plate after about 20 ns at ss, and a 0.85 um nfet then charges the
plate from VIN, so that the gate ramps to about VIN + VREF while TOP follows it.
The bootstrap is four 10 um plates. When SAMPLE falls, the plate drops to VSS
and carries the gate down to VREF. Only once the plate is low does one nfet, in
its own p-well over deep n-well with its body on the plate, take the gate to
VSS. So no device sees more than VREF plus a margin across any pair of
terminals. A dummy nfet of half the switch width, with its drain and source on
TOP, turns on as the gate is taken to VSS.

| Port | Layer | Description |
|---|---|---|
| VIN | met3 | analog input |
| TOP | met3 | top plate, the lowest track of the channel |
| SAMPLE, SAMPLE_B | met3 | sampling control, VDD domain |
| VREF | met1 | reference and the rail of the bootstrap's logic |
| VSS | met1 | ground and substrate |

`plumb size` measures R.W of a 0.75 um finger at ss and 1.08 V, at 85 C and -40 C,
with the gate at VIN + 0.915 VREF over the input range, the off current per um at
ff, 85 C and 1.32 V, and the turn-off charge per um at ff, cap low and VREF
1.08 V on a 5 pF load. The charge deck turns off two fingers and then turns on
their half-width dummy, as the cell does. The sizer prints the window that the
three budgets leave and draws the switch in the fewest fingers that meet the
resistance with 15% to spare.

The boost of 0.915 VREF is measured on the extracted block. The `track` bench
reads the switch gate as SAMPLE falls and prints the least of (gate - VIN) / VREF
over its cases as `boost_share`. The own rows `boost_share` and
`boost_share_cold` hold it at ss, at 85 C and -40 C, to at least the value that
the sizer assumes, so a layout that loses boost fails them. The cell before
layout reached 0.985. The extracted block gives 0.933 at ss and 85 C and 0.917
at ss and -40 C, because the plates' wiring and the gates and junctions on the
gate node share the bootstrap's charge.

| Budget | Limit | Per um | Width |
|---|---|---|---|
| on-resistance | 2600 Ohm | 4989 Ohm um | at least 1.92 um |
| leakage into TOP | 2.10 nA | 0.186 nA/um | at most 11.25 um |
| turn-off charge with the dummy | 1.37 fC | 0.470 fC/um | at most 2.92 um |

The switch is drawn as 3 x 0.75 um, 2217 Ohm by the sizer. Without the dummy in
the charge deck the switch injects 0.740 fC/um, the most width is 1.85 um, and
the window is empty at the measured boost. Its gate pads stand 3.5 um off its
TOP stubs, because the first layout put them side by side over a rise of several
um and coupled 1.6 fF from the gate to TOP. The cell passes the kit's DRC, LVS
and pex "c" alone and inside the block, and measures 2,166 um².

The `track` bench reads TOP as SAMPLE falls and again 50 ns later, once the gate
is low. It prints the largest magnitude of the whole error (`error_lsb`), of the
part left as SAMPLE falls (`tracking_lsb`) and of the step from there to the
second read (`turn_off_lsb`), and each of them signed for every case.

| Row | tt | ss | ff | ss at -40 C | Limit |
|---|---|---|---|---|---|
| `track`, `track_cold` | 0.237 LSB | 0.209 LSB | 0.286 LSB | 0.186 LSB | 0.5 LSB |
| part left as SAMPLE falls | 0.0000 LSB | 0.016 LSB | 0.0000 LSB | 0.009 LSB | |
| turn-off step | -0.237 LSB | -0.193 LSB | -0.286 LSB | -0.178 LSB | |
| `track_vref_high` (VDD 1.08 V, VREF 1.32 V) | 0.240 LSB | 0.200 LSB | 0.286 LSB | | 0.5 LSB |
| `track_vref_low` (VDD 1.32 V, VREF 1.08 V) | 0.234 LSB | 0.209 LSB | 0.277 LSB | | 0.5 LSB |
| `boost_share`, `boost_share_cold` | | 0.933 | | 0.917 | at least 0.915 |
| `stress_worst` at 1.32 V | 1.540 V | 1.536 V | 1.553 V | | 1.8 V |
| `stress_worst_cold`, ss at -40 C and 1.32 V | | | | 1.603 V | 1.8 V |

The `track` bench drives VIN from an ideal source, and the figures above are
taken with it. VIN must be driven from a low-impedance source with a capacitor
at the pin. A resistance in series with VIN leaves more of the switch's channel
charge on TOP at turn-off and adds to the turn-off step, while a capacitor at
the pin holds VIN's side of the switch still as it turns off.

The turn-off step holds every row. It is largest at VIN = VREF, where the gate
falls from about 2 VREF to VREF as the plate drops and the switch turns off
quickly. The part left as SAMPLE falls is under 0.02 LSB at every corner, so a
wider switch would buy nothing there and add turn-off charge.

### Attempts at ss, -40 C and 1.08 V

The crossings of release 0.2 measured 15.5 LSB of tracking error at ss, -40 C and
1.08 V, which is now the locked row `track_cold`. There the pfet that joins the
gate to the bootstrap's top plate was a regular-threshold device with its
threshold close to VREF. The gate stayed near VSS for the first 20 ns and
reached VIN + VREF only about 110 ns into the phase, so TOP was still falling
when SAMPLE fell (19.0 LSB high in the case of VREF/2 after VREF). The first
four attempts edited the sampler's devices in the extracted netlist of the
block and ran the `track` deck (without `signoff`). The last was drawn, built
and extracted. Figures are `error_lsb` in LSB.

| Attempt | tt | ss | ff | ss at -40 C | Worst stress, ss at -40 C |
|---|---|---|---|---|---|
| release 0.2, 2 x 0.75 um switch | 0.232 | 0.482 | 0.287 | 15.47 | 1.786 V |
| 1. low-threshold joining pfet, 0.84 um | 0.232 | 0.476 | | 0.314 | |
| 2. the same at 2 um | 0.231 | 0.492 | 0.286 | 0.324 | |
| 3. attempt 2 with a third finger, 0.75 um dummy | 0.298 | 0.253 | 0.371 | 0.231 | |
| 4. attempt 1 with a third finger, 1.125 um dummy | 0.272 | 0.231 | 0.337 | 0.210 | 1.611 V |
| 5. attempt 4 drawn, built and extracted (kept) | 0.237 | 0.209 | 0.286 | 0.186 | 1.603 V |

Attempt 1 cured the cold corner, and the gate now reaches 0.9 VREF 9.4 ns after
SAMPLE rises at -40 C (6.8 ns at 85 C). The wider pfet of attempt 2 added
capacitance to the gate node and cost boost. At ss and 85 C two fingers still
left 0.33 LSB when SAMPLE fell, which a third finger removes. The wider switch
also needs less overdrive to follow the ramp, so the worst device voltage at
ss, -40 C and 1.32 V fell from 1.786 V to 1.603 V.

### The dummy switch

The dummy's gate is the sampler's `keep_b`, which rises once the bootstrap's
plate is low. At tt with VIN = VREF/2, SAMPLE falls at 1100.15 ns, `keep_b`
passes 0.9 V at 1103.7 ns, and the switch gate, held at VREF by the dropped
plate until then, falls through 0.1 V at 1105.4 ns. So the dummy turns on about
1 ns before the last fall of the switch gate, while the switch still conducts
weakly, and part of its channel charge comes from VIN. Its gate swings only to
VREF, so near VIN = VREF it forms almost no channel and takes back only its
overlap charge. The dummy is kept at half the switch width. Removed from the
extracted netlist of attempt 5, the turn-off step grows in every case.

| Turn-off step | With the dummy, ff | Without, ff | With, ss at -40 C | Without, ss at -40 C |
|---|---|---|---|---|
| VIN = 0 after VREF | -0.109 LSB | -0.250 LSB | -0.090 LSB | -0.143 LSB |
| VIN = VREF after 0 | -0.286 LSB | -0.384 LSB | -0.178 LSB | -0.239 LSB |
| VIN = VREF/2 | -0.179 LSB | -0.295 LSB | -0.112 LSB | -0.180 LSB |
| `error_lsb` at tt and ss | 0.237 and 0.209 LSB | 0.314 and 0.270 LSB | | |

The dummy takes back 56% of the turn-off step at VIN = 0 and 25% at VIN = VREF
at ff. The release 0.2 review saw no change at ss, because the row there was
set by the tracking error, which the dummy does not touch.

The droop row holds with margin. By hand, the off current of the three fingers
at ff and 85 C, 0.201 nA, gives 0.0229 LSB over 800 ns on 5.44 pF, against
0.0239 LSB in the bench (`tests/test_droop_bench.py`). The sampler adds about
8 fF to TOP, which moved the nominal mid step from -0.0477 to -0.0495 LSB and the
span from 991.48 to 990.29 LSB at tt in the run that added it.

## Area

The stretch row asks for 15,000 um² for the whole block. The block measures
26,419 um² with the sampler, and the array alone 14,752 um² with its buses. The
cells alone add up to 18,369 um² (the array, 1,451 um² of drivers and the 2,166
um² sampler), and even at the least pitch that separate plates allow the array
would keep about 13,600 um² with its buses, so the figure cannot be met with
separate bottom plates at this unit. One attempt moved the drivers from 1 um to
the least 0.87 um apart that keeps their wells 1.27 um apart, which took the
block from 26,635 um² to 26,419 um². The
ten drivers take 1,451 um² as drawn, but in one row they are about 135 um long,
longer than the array, and they add 20 um of height with the straps. The y pitch
carries the 0.43 um tab under every plate. A tab beside the plate would need the
same room in x, so the tab is the price of separate bottom plates. Most of a small
driver is the routing channel and the spacing of the two wells, not its devices,
so a driver bank that shares its wells is the first place to gain area.

# Comparator

`sar_comparator` is a StrongARM latch that compares TOP with VCM at VREF/2, and
an SR latch of NAND gates holds its decision while CLK is low. `plumb size
--comparator` sizes its input pair and writes `records/sar_comparator.toml`,
`plumb comparator` writes its Magic Tcl and `plumb comparator-sch` its xschem
schematic, both from that record. `signoff run signoff/sar_comparator.toml`
judges it after extraction. Unless a figure names another run, it comes from
`bash .ci/run` on a clean clone of commit e2da50a, which added the comparator, as
printed in `build/signoff/sar_comparator/spec/table.md`, and the per-sample
figures in the run folders under `build/signoff/sar_comparator/spec/`.

| Port | Layer | Description |
|---|---|---|
| INP | met3 | input, from TOP, at the left edge |
| INN | met3 | input, from VCM, at the right edge |
| CLK | met3 | high evaluates, low resets, across the cell |
| OUTP, OUTN | met3 | the decision, held while CLK is low, across the cell; OUTP is high when INP is above INN |
| VDD | met1 | rail along the top edge, over the pfets |
| VSS | met1 | rail between the latch and the input pair's guard ring |

![sar_comparator as drawn](sar_comparator.png)

## Devices

Every device is an lvt device of the kit. In reset five pfets pull both latch
outputs, both drains of the input pair and its common source to VDD, so every
terminal of the pair but its gate sits at VDD and the pair keeps no channel
charge from one decision to the next.

| Devices | Role | Fingers x W | L |
|---|---|---|---|
| MINP, MINN | input pair, from the record | 12 x 7.41 um | 0.35 um |
| MTAIL | clocked tail | 2 x 4 um | 0.18 um |
| MLNP, MLNN | latch nfets, sources on the pair's drains | 4 x 4 um | 0.25 um |
| MLPP, MLPN | latch pfets | 4 x 4 um | 0.35 um |
| MRLP, MRLN, MRDP, MRDN, MRT | reset pfets | 1 um | 0.35 um |
| MSPA to MRNB | two NAND2 gates of the SR latch | 1 um | 0.35 um (p), 0.15 um (n) |

The pair is drawn common-centroid in two rows of units, each unit two fingers
around its own drain (A B B A A B over B A A B B A), with a dummy finger at both
ends of both rows, inside a p+ guard ring tied to VSS. LVS drops only dummies
whose terminals are all one net, and a dummy that shares its inner diffusion with
TAIL is not one, so the schematic carries the dummies as `MDUM`. The latch, the
reset devices and the NAND gates are placed in mirror image about the cell's
centre line, and the clock runs on two tracks, one each side of LATP and LATN,
so that both latch nodes see the same clock coupling. The cell measures 1,267
um², within the 1,500 um² stretch figure.

The NAND gates take LATP and LATN on their nfets at VSS. A latch node on the
upper nfet of the stack sees a channel under its gate only while its output is
low, which gave 0.9 LSB of hysteresis at tt in the first schematic. The tail is
drawn at 0.18 um because the ff models refuse 2 um fingers of 0.15 um (a
negative pclm in their bin).

## Sizing against the budget

The offset budget of the default configuration is 5 LSB at three sigma. The
sizer works at ss, 85 C and 1.08 V, where the LSB is smallest (1.055 mV), and
aims the mean plus three sigma at 0.8 of the budget, 4 LSB, which leaves room
for the 40-sample error of the estimate. The predicted sigma is the pair's
A_VT / sqrt(W L) and the latch pairs' mismatch referred to the input by their
sensitivity s, which a deck measures by putting 1 mV in series with one gate
of each pair and finding the shift of the trip point.

| Term | A_VT | Area a device | s | Sigma at ss |
|---|---|---|---|---|
| input pair | 7.59 mV.um | 31.12 um² | 1 | 1.361 mV |
| latch nfets | 7.59 mV.um | 4 um² | 0.073 | 0.277 mV |
| latch pfets | 12.61 mV.um | 5.6 um² | 0.030 | 0.161 mV |
| total | | | | 1.399 mV, 1.326 LSB |

A_VT comes from `plumb fit --device`, which fits sigma(delta Vgs) of
diode-connected pairs at 1 uA per square against 1/sqrt(W L) at four areas
(`records/nfet_lvt_fit.toml` and `records/pfet_lvt_fit.toml`). The nfet's
7.59 mV.um is below the plan's probe of 9.2 mV.um. A resistively loaded pair of
16/1 um in its own Monte Carlo gives 1.04 times A_VT / sqrt(W L)
(`tests/test_devfit.py`).

The floor is the least gate area that meets the aim, 31.12 um² a device. The
cap comes from the gate charge of a reset pair device, measured by a slow ramp
of its gate over 0 to VREF at tt, ss and ff. The charge off its least-squares
line may use 0.4 LSB of the array's charge at that corner, where the array is
1024 kit MIM units and 353 fF of TOP wiring. The cap is 34.28 um², set at ff,
where the array is smallest (5.56 pF) and the charge off the line largest. A
budget under 4.66 LSB would leave no window, and `plumb size` then says so and
prints that budget.

The sensitivities carry the jitter of the trip point, about 20 uV from one
time step to another, so s of the latch nfets read from 0.031 to 0.089 at
neighbouring pair widths. The pair's term is four fifths of the variance, so
the prediction moves by about 1% with that jitter.

## Figures

| Row | tt | ss | ff | ss at -40 C | Limit |
|---|---|---|---|---|---|
| offset, 40 samples, least to greatest (LSB) | -2.36 to 2.28 | -2.63 to 2.61 | -2.15 to 2.06 | | -5 to 5 |
| offset, mean and sigma (LSB) | -0.08, 1.20 | -0.08, 1.35 | -0.07, 1.09 | | |
| offset, mean minus and plus three sigma (LSB) | -3.69, 3.54 | -4.14, 3.98 | -3.34, 3.21 | | -5 to 5 |
| decide (ns) | 2.61 | 4.49 | 1.46 | 16.71 | 20 |
| wrong decisions | 0 | 0 | 0 | | 0 |
| kickback (LSB) | 4.7e-5 | 4.2e-5 | 8e-6 | | 0.1 |
| noise (LSB rms), from the run on 82fa7a0 | 0.105 | 0.120 | 0.079 | | 0.3 |
| energy (fJ) | 781 | 630 | 907 | 564 | 300 at tt, stretch |

The trip points of the decision bench, after a decision of either sign, lie
within 0.03 LSB of zero at every corner, and the hysteresis between them is at
most 0.016 LSB.
`plumb agree --comparator` puts the measured sigma of the 40 tt samples at 1.009
times the predicted one (1.204 LSB against 1.193 LSB, 90% interval 1.018 to
1.483 LSB). The decision time at tt is 1.79 times the hand figure t_int + tau
ln(VDD / (A x 0.01 LSB)) of the extracted cell (`tests/test_comparator_hand.py`),
which leaves out the fall of the latch's common mode and the NAND gates.

The trip point of the extracted cell moves by up to 1.5 LSB from one run to
another when the time step is limited to 1 ns at ngspice's default trtol. The
offset and decision benches therefore run with trtol = 1 and 0.5 ns, which held
the trip point within 0.02 LSB of runs at 0.1 ns in less than half their time.

The pair draws 93 fC from an ideal INP at tt during the high phase. In the front
end the kickback canceller returns it on TOP (see Front end).

## Noise

ngspice has no device noise in a transient, so the `noise` bench takes the
noise of the integration phase from `.noise` and brings it to the decisions as a
source at INP. A transient with INP at INN gives t_int, from the 50% point of
the clock edge until the mean of DP and DN has fallen by the threshold of a
latch nfet (read from a 4/0.25 um nfet with its source at VDD/2). For `.noise`,
CLK is held high, DP and DN are held at VDD minus half that threshold and LATP
and LATN at VDD, each by a voltage source behind a noiseless 1 mOhm resistor.
The currents of the two drain sources, read as voltages across 1 kOhm, give the
differential output, and the input source is INP. The input-referred density
S_in is read at 100 MHz, where it is white (it moves by less than 0.1% from 10
MHz), and gm1 is the ratio of the output density to the input density.

The integration averages the white noise over t_int, so the hand sigma is
sqrt(S_in / (2 t_int)). The bench sizes a trrandom source with steps of t_int /
20 and a sigma of sqrt(S_in / (2 t_int / 20)), which has the same white density
at low frequency. The source starts 0.55 ns before the clock edge. After the
trip point is found by bisection without the source, the bench runs 100
decisions at each of nine inputs, spaced half the hand sigma apart about the
trip point, and each run stops at twice the slowest latch split of the bisection
plus 3 ns. A normal distribution is fitted to the shares of high decisions by
maximum likelihood (`plumb/scurve.py`), and its sigma is `noise_lsb`. Each
decision starts from a fresh operating point, so no decision carries the
history of the one before.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| t_int (ns) | 0.603 | 1.243 | 0.324 | |
| S_in (nV/sqrt(Hz)) | 4.378 | 7.091 | 2.636 | |
| gm1 (mS) | 2.537 | 1.107 | 5.251 | |
| hand sigma (LSB) | 0.1076 | 0.1349 | 0.0803 | |
| `noise_lsb` (LSB) | 0.105 | 0.120 | 0.079 | 0.3 |
| standard error of the fit (LSB) | 0.006 | 0.007 | 0.004 | |
| `noise_hand`, S_in against the hand density | 1.005 | 0.964 | 0.970 | 0.667 to 1.5 |
| `noise_fit`, `noise_lsb` against the hand sigma | 0.977 | 0.892 | 0.985 | 0.7 to 1.3 |

The figures come from the signoff run of `bash .ci/run` on a clean clone of
commit 82fa7a0, and `signoff sim signoff/sar_comparator.toml noise` on the change
that added the bench printed the same. The fit sits 2% to 11%
under the hand sigma, which treats the integration as a plain average over
t_int.

The hand density is 2 x 4kT gamma / gm1 plus the shot noise of the two latch
nfets, which carry about 1.2 nA each at the held point and add nothing visible.
Gamma is 1.46, the thermal noise factor that the kit's model gives one pair
finger of 7.41/0.35 um at its bias in a one-device `.noise` at tt, where gm/I
is 19.4 /V. `tests/test_comparator_noise.py` holds it within 5%, and that test,
run with `pytest -s` on commit 912b80c, printed a gamma of 1.496 there, 1.50
times the shot noise 2qI of the finger's current. The long-channel 2/3 would put the hand
figure 2.2 times under the bench. A density read a factor of 2 wrong, on both
the output and the input, leaves the window of `noise_hand`
(`tests/test_comparator_noise.py`).

The latch's own noise during regeneration is in neither figure. The centre of
the fitted S-curve lies within 0.07 LSB of the bisection's trip point (at ss).

`plumb size --comparator` runs the first two steps on the schematic and writes
the equivalent source into the `[noise]` table of `records/sar_comparator.toml`.
The schematic integrates faster than the extracted cell, so its source is the
larger one.

| Corner | t_int | S_in | Hand sigma | Source in series with INP |
|---|---|---|---|---|
| tt | 0.431 ns | 4.380 nV/sqrt(Hz) | 0.127 LSB | trnoise(666.9u 21.57p 0 0) |
| ss | 0.842 ns | 7.067 nV/sqrt(Hz) | 0.163 LSB | trnoise(770u 42.12p 0 0) |
| ff | 0.242 ns | 2.645 nV/sqrt(Hz) | 0.093 LSB | trnoise(537.4u 12.11p 0 0) |

`make trnoise-check` runs the bench at tt on the extracted cell with the
record's tt source in place of the bench's own, three times as trrandom (seeds 1
to 3) and three times as trnoise(666.9u 21.57p 0 0), with the same inputs and
counts. Because trnoise has no delay, both kinds run their decisions with the
clock edge 20 ns after the start rather than 220 ns. One run of `python -m
plumb.trnoise_check` on commit 7a2975a gave these sigmas.

| Source | Runs | Mean |
|---|---|---|
| trrandom | 0.1003, 0.0991, 0.0962 LSB | 0.0985 LSB |
| trnoise | 0.1034, 0.1018, 0.0988 LSB | 0.1013 LSB |

The two means differ by 3%, within the standard error of about 0.0055 LSB of
each fit. The record's source has the density of the bench's own source (it is
sized from the schematic, whose S_in is within 0.1% of the extracted cell's),
and both give about 0.10 LSB on the extracted cell. The hand sigma of 0.127 LSB
in the record uses the schematic's shorter t_int.


# Front end

`sar_frontend` places `cdac10` at its origin and `sar_comparator` 1.5 um to the
right of the array, with the comparator's INP track at the height of the array's
TOP exit. One met4 strip, 400 nm wide and 58.5 um long, runs from the block's
TOP rise, 300 nm above the array's top edge and under the sampler, to a via3 on
INP. It crosses no bottom plate and no other shape of the block. The kickback
canceller `sar_kick_cancel` stands in the column between the sampler and the
comparator, just above the strip. VDD and VSS of the block's straps are extended
past the driver row and run up in met2 columns beside the comparator to its
rails, so the front end has one supply and one ground. `plumb frontend` writes
its Magic Tcl (and the canceller's, through `plumb kick`), `plumb frontend-sch`
its xschem schematic, and `signoff run signoff/sar_frontend.toml` judges it.

| Port | Description |
|---|---|
| VIN | analog input over the range of the Input range table below (0.041 to 0.959 VREF at tt), driven as in `cdac10` |
| SAMPLE, SAMPLE_B, D9 to D0 | as in `cdac10` |
| VREF | reference, equal to VDD |
| VCM | VREF/2 to the comparator's INN, from a stiff source at the comparator, as VREF must be |
| CLK, OUTP, OUTN | as in `sar_comparator`, with CLK rising in under 0.3 ns |
| VDD | supply, equal to VREF. With the two apart, the offset and conversion rows fail |
| VSS | ground |

The net that joins TOP to INP is labelled `TOP` in the top cell, so a testbench
can read it as `xdut.top`.

The input pair draws charge from INN at every rising CLK edge, as it does from
TOP, and the sizing run measured 93 fC from an ideal INP at tt (83.5 fC at ss and
103.0 fC at ff, the `[kickback]` table of `records/sar_comparator.toml`). The
canceller below acts on TOP alone, so VCM's source must take that charge without
moving during a decision. The front end's figures are taken with an ideal VCM
source, and with VIN from an ideal source.

The sampler's bootstrap capacitor is charged only while SAMPLE is low. If SAMPLE
is high through the supply ramp, or low only briefly after it, the first sample
after power-up has no boost on the switch gate, and the first conversion is
wrong and must be discarded. Every bench that holds the sampler starts its
transient from an operating point with SAMPLE low, where the bootstrap is
already charged, so no bench runs the first conversion after power-up or
measures how long SAMPLE must first be low.

## Kickback canceller

When CLK rises, the channels of the comparator's input pair form and draw charge
from both gates. VCM's source takes up INN's share, but TOP floats, so TOP falls
before the latch decides. Without a canceller the front end's offset was +13.03,
+10.47, +15.74 and +6.57 LSB at tt, ss, ff and ss at -40 C, 6.6 to 15.7 times
outside its rows. These offsets follow the charge that the sizing run measured
at the clock edge from an ideal INP (11.55, 9.40 and 14.38 LSB of the array's
charge at tt, ss and ff) within 9% to 13% (`tests/test_conversion.py`). The
comparator's own kickback row does not see it, because it reads INP at the start
of each decision, after the reset has returned the charge.

The canceller returns the same charge at the same edge. It holds a copy of one
side of the input pair, nfet_01v8_lvt at the pair's length and finger count,
with its gates on CLK and its source and drain on TOP. When CLK rises its
channel forms from TOP, which raises TOP by about what the pair takes. Its
channel forms between CLK at VDD and TOP near VREF/2, while the pair's forms
between its gates near VREF/2 and its tail at VSS, so the two overdrives are
equal only while VDD equals VREF. The canceller then tracks the pair over
process and temperature, because it is the same device at the same overdrive.
Its fingers are 0.916 of the pair's (6.79 um), because the drawn cell adds about
5.6 fF of coupling from CLK to TOP, worth about 0.8 LSB more.

The canceller's n+ junctions on TOP bend the transfer. With the pair's gate,
TOP's charge against voltage leaves its line by about 1 LSB over the input
range, and conversions in the upper half of the range came out 2 codes high. A
linearizer of 20 pfet_01v8_lvt fingers of 7.41 um at L 0.35 um, with source and
drain on TOP and gate and body on VDD, is always off, and its p+ junctions and
overlap have the opposite slope. It brings the conversion error back within the
row. Both devices are drawn in one cell of 5.8 x 54.0 um, the canceller in a
p-tap ring at the bottom and the linearizer in an n-well above it.

The front end's figures hold with VDD equal to VREF, and with the two apart its
offset and conversion rows fail. The conversion bench ties VREF to VDD, so the
front end's rows never run that case. When VDD is below VREF, TOP can also rise
above VDD near the top of the input range, where it forward-biases the
linearizer's p+ junctions into their n-well on VDD.

| Port | Description |
|---|---|
| TOP | the canceller's and the linearizer's sources and drains |
| CLK | the canceller's gates |
| VDD | the linearizer's gates and n-well |
| VSS | the canceller's p-tap ring |

Magic counts the diffusion of a device whose source and drain are one net about
1.5 times (40.7 um² for the canceller's 26.4 um² drawn, 73.8 um² for the
linearizer's 49.2 um²), so the simulated junctions are larger than drawn. The
widths above were chosen on the extracted netlist, as signoff simulates it.

| Attempt | tt | ss | ff | ss at -40 C | Conversion error |
|---|---|---|---|---|---|
| none, drawn | +13.03 | +10.47 | +15.74 | +6.57 | 1 |
| INN held on a sampled 5 pF | +1.17 | -1.30 | +4.23 | | |
| 80 fF from CLK to TOP | -0.14 | -2.11 | +1.64 | | |
| INN on a second `cdac10` at mid-scale sampling VCM | -0.02 | -0.02 | -0.05 | | |
| canceller, 12 x 7.41 um, ideal wiring | +0.58 | -0.05 | +0.39 | -0.30 | |
| canceller, 12 x 7.41 um, drawn | -0.50 | -0.39 | -0.83 | -0.86 | 2 |
| canceller, 12 x 6.79 um, and a linearizer of 214 um, netlist edit | +0.41 | +0.43 | +0.28 | -0.31 | 0 |
| canceller, 12 x 6.79 um, and a linearizer of 148 um, drawn | +0.46 | +0.37 | +0.32 | -0.25 | 1 |

The offsets are in LSB, and the conversion error is the largest over the four
corners. The rows marked drawn are `signoff run signoff/sar_frontend.toml` on
the drawn front end at that step, the last one the run named under Figures. The
rows in between are bisections of the first decision to 1/32 LSB on a front end
composed of the extracted `cdac10` and `sar_comparator`, with the elements of
the attempt added as ideal parts (ideal switch, capacitors and devices without
junctions). The netlist edit ran the whole bench on the extracted front end with
the canceller's widths and the linearizer written into its netlist. A second
array on INN also cancels the kickback, but it doubles the area, and its offset
moved from -0.42 to +0.77 LSB with the main array's code.

The canceller responds to the whole CLK edge while the tail switch turns on in
its lower third, so the edge must be fast. With the edge at 0.5 ns in place of
0.1 ns the offset at ff moved to -1.02 LSB. The clock that drives the front end
must rise in under 0.3 ns at the comparator.

## Conversion bench

The `conversion` bench runs the extracted front end on the converter's timing,
200 ns of sampling and ten bit cycles of 80 ns with CLK high from 20 ns to 60 ns.
A SAR register of XSPICE flip-flops and gates, which lives in the bench alone,
steps at 65 ns of every cycle, while the comparator's SR latch holds OUTP. The
bit on trial keeps the complement of OUTP, and the next bit down is set. The
input is sampled with the mid-scale code, so the loop looks for the code that
brings TOP back to the trip point.

Each run measures three things in this order, each transient from a fresh
operating point.

1. The bit weights by charge sharing, on the front end itself with CLK held low.
   After a sample of VCM, D9 steps down and back and every other bit up and
   back, one edge every 110 ns, and TOP is read 105 ns after every edge. Each
   weight is the mean of its two steps. The weights include the comparator's
   gate and the canceller, because a separate `cdac10` would leave out what they
   add to TOP and shift the codes near the ends of the range by several codes.
2. The offset, the trip point of the first decision after a sample, found by
   bisection of VIN to 1/128 LSB from +-32 LSB about VCM, as the comparator's
   offset bench does. `offset_lsb` is the trip point less VCM.
3. A fixed list of 16 inputs, each half a mean LSB off the level of a chosen
   code on the weights of step 1, so that every input lies mid-way between two
   transitions. The list takes both ends of the range (codes 0 and 1023), both
   sides of the carries at 128, 256, 512, 768 and 896, and codes 1, 341, 682 and
   1022.

The post replays the bisection, converts each input with Plumb's SAR loop on the
weights and the trip point of the same run, and prints the largest difference
from the converted codes as `code_error`, with `offset_lsb` and the span of the
weights (`span_lsb`). It writes each input's codes to
`build/conversion/CORNER_TEMPC.csv` and the trace of the conversion at mid-scale
to `build/conversion/CORNER_TEMPC-trace.txt`. `plumb conversion --corner tt`
plots TOP and the code through that conversion. A run takes about 2 minutes of
one core.

![TOP and the code through the conversion of input 8 at tt, from plumb conversion](sar_frontend_conversion.png)

The picture is the tt run named under Figures. Each transient starts from an
operating point with the sampler off, and as the sampler's bootstrap first
charges, TOP rises to 1.245 V, above VDD from 6 ns to 15.5 ns, before it follows
VIN. The first decision is taken with the
mid-scale code, and TOP then closes on the trip point bit by bit.

## Input range

With the mid-scale code on the bottom plates during the sample, code c is
reached where

    VIN = VTRIP + W9 - (sum of the weights of the bits set in c)

with VTRIP = VCM + offset. The front end converts from code 0, for VIN above
VTRIP + W9 - W0, down to code 1023, for VIN below VTRIP + W9 less the sum of
all weights. The range below comes from the weights and offsets of the run named
under Figures.

| Corner | Span | W9 | Offset | VIN range |
|---|---|---|---|---|
| tt, 1.2 V | 940.6 LSB | 470.6 LSB | +0.46 LSB | 0.050 V to 1.151 V (0.041 to 0.959 VREF) |
| ss, 1.08 V, 85 C | 952.0 LSB | 476.2 LSB | +0.37 LSB | 0.039 V to 1.042 V (0.036 to 0.965 VREF) |
| ff, 1.32 V, -40 C | 926.9 LSB | 463.7 LSB | +0.32 LSB | 0.063 V to 1.257 V (0.048 to 0.952 VREF) |
| ss, 1.08 V, -40 C | 953.0 LSB | 476.8 LSB | -0.25 LSB | 0.037 V to 1.042 V (0.035 to 0.964 VREF) |

The span is 5.0% under the block's own (989.9 LSB at tt), because the
comparator's gate, the canceller and the linearizer add about 0.37 pF to TOP.

## Figures

From `signoff run signoff/sar_frontend.toml` on the commit that added the front
end, which ends in `SIGNOFF PASS`. The front end measures 32,083 um².

| Row | tt | ss | ff | ss at -40 C | Limit |
|---|---|---|---|---|---|
| `offset_systematic_low`, `_high` | +0.46 LSB | +0.37 LSB | +0.32 LSB | | -1 to 1 LSB |
| `offset_systematic_cold` | | | | -0.25 LSB | -1 to 1 LSB |
| `conversion_error`, `conversion_cold` | 0 codes | 1 code | 0 codes | 0 codes | at most 1 code |

drc, lvs and pex pass. At ss the inputs on both sides of the carries at 128 and
256, and the one at code 1022, convert one code high.
