# Plumb

Plumb sizes the unit capacitor of a binary-weighted SAR capacitor DAC from the
monotonicity bound, fitted to the process kit's own mismatch models, and then
proves the number on real blocks in SKY130 at 1.2 V. The first block is `cdac10`,
a 10-bit single-ended top-plate DAC for a 1 MS/s SAR ADC. The second is
`sar_comparator`, a StrongARM comparator whose input pair Plumb sizes between the
converter's offset budget and the charge that its gate may add to the top plate.
The third is `sar_frontend`, the two joined on the top plate, which converts at
transistor level.
The cells are drawn as xschem schematics and as Magic Tcl that Plumb writes,
built from source, and judged after extraction over corners.

Only a `signoff run` whose last line is `SIGNOFF PASS` is signed off. A run with
a failure listed in `signoff/pending` ends in `SIGNOFF OPEN`. The pending list
also holds every figure, cell, fault and deliverable of the plan that is not met
or not built yet, with its reason, and no release is cut while it holds a row.

## Getting started

You need a Linux machine with the tools below on `PATH` and `PDK_ROOT` set to the
folder that holds the sky130A kit. Two commands do all set-up:

    make           # sizes the default configuration, builds the cells and signs off every block
    make test      # sizes, builds the cells and runs the tests

Both create a Python virtual environment in `.venv` on first use. The default
configuration is sky130A, 10 bit and a margin of 2. `make` first runs `plumb fit`
if `records/mim_fit.toml` is missing, then `plumb size`, which writes
`build/records/cdac10.toml`, and every cell takes its sizes from that record. The committed `records/cdac10.toml` must equal it, so a change of the
bound or the sizer shows up in `signoff run` as a rebuilt file that differs. CI runs
`bash .ci/run`, which does the same from a fresh clone with an empty `HOME`,
prints the time of each step and then prints `signoff/pending`.

## Mismatch fit

`plumb fit` measures the mismatch of cap_mim_m3_1 pairs on the kit's own
statistical models and fits the Pelgrom coefficient that `plumb size` uses.

    .venv/bin/python -m plumb fit                       # the default fit, about 30 s on 8 cores
    .venv/bin/python -m plumb fit --samples 3 --pairs 50 -o build/fit/short.toml

Each sample is one ngspice run of the `tt_mm` section of the combined sky130
library, with its own seed set by `.option seed=N`. A deck holds 100 pairs at
sides of 1, 2, 4 and 8 um by default, and every capacitor is read by its 1 MHz
current through its own sense source. The runs share the usable cores, one
ngspice thread each, and the first seed runs twice. The fit is a line of the
pair sigma against 1/sqrt(A_eff) through the origin, with a bootstrap interval
from a fixed seed. The command prints the residual at each area and writes the
record, a PNG of the points and the line and, with `--table`, the pairs as CSV.
`--from-table` fits such a CSV again without running ngspice.

The fit stops without a record when the pairs show no mismatch at all (the
plain `tt` section), when a seed does not repeat or two seeds draw alike, when
a residual passes 20%, when the coefficient is more than 10% from the model's
stated term of 0.665 %um for a pair, and when a run fails, passes the time that
its count of capacitors allows, or leaves a raw file that cannot be read.

## Sizing

`plumb size` gives the smallest unit capacitor that keeps a binary CDAC
monotonic. It holds k = 3 sigma of the step at the half-array flip, where
2^N - 1 units change side, within the DNL target divided by the margin. The
pair coefficient is the fitted one of `records/mim_fit.toml`, or the model's
stated term when there is no fit record. The drawn side is rounded up to the 0.005 um grid and never
falls under the capm minimum of 1.0 um.

    .venv/bin/python -m plumb size                      # the default configuration
    .venv/bin/python -m plumb size --bits 12 --margin 1 -o build/records/n12.toml

Every input of the bound is an option (`--bits`, `--margin`, `--dnl`, `--k`,
`--coefficient`, `--density`, `--dw`), and `--fit` names another fit record. The command prints the unit, the
predicted step sigma at every major carry, the unit at each budget corner and a
table of the bottom-plate drivers as each is known, then the sampler budgets and
the sampling switch. It writes the record and a `.param` view of it for
testbenches. Each driver is sized for half of its bit's 20 ns settling limit at
ss, 1.08 V and 85 C with cap high. The
sizer first takes the narrowest devices whose R.W, measured by ngspice at that
corner, meets half the limit. It then runs each driver into its plates in a
transient and widens it until it settles 1.5 ns ahead of 10 ns, which the
extracted block needs for its layout. The table gives each width as asked and
as drawn, because a width is rounded up until equal fingers of at most 4 um
fall on the grid, and the settling time and gate delay of each driver's run. The
sampling switch is sized from its R.W at the tracking corner, with the gate at
VIN plus the boost that the `track` bench measures on the extracted block, against
the three sampler budgets, and the command prints the width window that they
leave.

The sampling phase is 200 ns by default, so that with the 800 ns conversion the
converter runs at 1 MS/s. The bootstrapped gate takes the first 40 ns of the
phase to rise, and the switch tracks for the rest. The on-resistance sets the
least width of the switch, and a longer phase (`--sample-ns`) lowers it. The
leakage and turn-off charge budgets set the most width, which the phase does not
change. Large arrays leave no window at 200 ns, for example at 12 bits. In that
case the command prints both limits and the sampling phase that just opens the
window, with the sample rate that follows. It writes the record with
`sized = false` in its `[switch]` table and exits with status 3, where a
complete sizing exits with 0. The unit and driver generators take such a
record, but the sampler and block generators refuse it.

    .venv/bin/python -m plumb size --bits 12                    # prints the phase that opens the window
    .venv/bin/python -m plumb size --bits 12 --sample-ns 500    # a longer sampling phase

`plumb documents` holds the bound against the reference documents. It prints
the table of "SAR ADC capacitor DAC: how monotonicity bounds the minimum unit
capacitor" (section 3.2) at 8 to 14 bits with the documents' inputs, flags a
difference of more than 10%, and recomputes the error budget of "An 8-bit SAR
ADC from specification to layout" (section 3.1). The documents are kept as
copied, in Chinese, in `plumb/references/`.

`plumb budget` sets the measured terms of the last signoff run beside that error
budget. It takes the comparator's `offset_3sigma` and `noise` from
`build/signoff/sar_comparator/report.json`, and the block's `mid_sigma` and
`track` from `build/signoff/cdac10/report.json`, each with the corner and
samples that its row gives. The offset is a static shift, so it is printed as
a magnitude and kept out of the root-sum-square of the other three terms. That
sum is compared with the document's stated total of 0.55 LSB. Note that Plumb's
terms are in LSB of VREF/1024, while the document's LSB is VREF/256 of its
8-bit converter, and the figures are compared without rescaling. The command
exits with status 0 on either side of the total, because the comparison is
printed for reference. A missing or unreadable report, a missing or non-numeric
figure, or a row without its text stops it with status 2. You can name other
reports with `--comparator-report` and `--array-report`. CI runs it as `make
budget` after the signoff run.

    .venv/bin/python -m plumb budget

## Weights and the SAR loop

The `weights` bench measures the block as the specification asks. It runs one
transient on the extracted `cdac10` for every Monte Carlo sample. TOP starts at
VREF/2 by an initial condition, each bit is switched up and back down alone,
and the 15 major carries (code c - 1 to c for every multiple of 64) are then
applied through the drivers. Every read is taken 105 ns after its edge. A bit
weight is the mean of its step up and its step down, so a slow drift of TOP
cancels. The post script turns the weights into DNL and INL through the
behavioural SAR loop, judges each carry step at transistor level, and writes the
sample's weights to `build/weights/CORNER-seedSEED.csv`. `make signoff` clears
that folder before the run.

    .venv/bin/python -m plumb sar build/weights/tt-seed1.csv      # DNL and INL extremes, and a PNG beside the file

`plumb sar` converts a ramp of 64 points per LSB over full scale with a SAR loop
over the weights, refines every code transition by bisection to 0.001 LSB, and
gives DNL and INL with the endpoint fit. A code that the loop never gives is
a missing code, with a DNL of -1 LSB.

## Sampling

The `track`, `droop` and `stress` benches run the extracted block with its
sampler. `track` samples 0, VREF and VREF/2, each after the other end of the
range, and prints the largest magnitude of TOP against VIN once the gate is low.
It also prints the part of that error left as SAMPLE falls (`tracking_lsb`), the
step from there to the read (`turn_off_lsb`), and the least boost of the switch
gate above VIN as a share of VREF (`boost_share`), which the own rows
`boost_share` and `boost_share_cold` hold to the boost that `plumb size`
assumes. `droop` applies the converged code after each sample and prints the largest TOP
change over the 800 ns conversion. `stress` prints the largest device voltage of
the sampler over both SAMPLE edges with 10 ps steps. The `weights` and `settle`
benches start from a real 200 ns sample of VREF/2. Every bench drives VIN from
an ideal source, so a design that uses the block must drive VIN from a
low-impedance source with a capacitor at the pin.

## Energy and crossings

The `energy` bench runs one conversion and the return to mid-scale for inputs of
VREF/4, VREF/2 and 3 VREF/4, each with the code sequence of an ideal SAR, and
prints the mean energy drawn from VREF. `plumb energy-deck` types the bench out
from the codes, so edit `plumb/energy.py` and not the deck.

`make crossings` runs the settle, track, droop and stress benches at the four
crossings that the locked corners leave out (ss at -40 C, ff at 85 C and 1.08 V,
ss transistors with low passives, ff transistors with high passives) and 40
weights samples at ff, 85 C and 1.32 V, from `signoff/crossings.toml`. It then
runs the comparator's `offset` bench at 40 samples at ff, 85 C and 1.08 V and its
`decision` bench at the four crossings, from `signoff/crossings_comparator.toml`.
It writes `doc/crossings.md` with every figure and the command that made it. It
is not part of CI.

## Settling and agreement

The `settle` bench switches D9 up and back down alone on the extracted block at
ss and 1.08 V, with TOP floating from VREF/2 and a 200 ns window for each edge.
`msb_ns` is the time from the 50% point of the input edge until TOP stays within
0.5 LSB of its final value, for the slower edge.

`make signoff` runs `signoff run` on `signoff/cdac10.toml` and then on
`signoff/sar_comparator.toml`, and fails when either fails.

`make agree` runs `plumb agree` after the signoff run. It reads the 40 tt weight
files of that run and prints, for every major carry and for the INL at mid-scale,
the predicted step sigma beside the measured one, their ratio and a 90% interval
of the measured sigma. Each prediction is scaled by the share of the extracted
unit that carries the kit's mismatch (the record's Cu over the unit that the AC
bench `arraycap` extracts). The command writes `build/agree/agree.png` and fails
when a ratio leaves 1/1.5 to 1.5. `make agree` then runs `plumb agree
--comparator`, which reads the 40 tt samples of the `offset` bench and holds their
sigma to the one that `plumb size --comparator` predicts, within the same band.

## Comparator

`plumb fit --device nfet_01v8_lvt` (and `pfet_01v8_lvt`) fits A_VT of
diode-connected pairs at 1 uA per square at four gate areas, as the MIM fit does,
and writes `records/nfet_lvt_fit.toml` and `records/pfet_lvt_fit.toml`.
`plumb size --comparator` sizes the input pair at ss, 1.08 V and 85 C for an
offset budget in LSB at three sigma (`--offset-budget`, 5 by default). It takes
the least gate area whose predicted mean plus three sigma is 0.8 of the budget,
and refuses an area over the cap that the charge of the reset gate off its line
sets at tt, ss and ff. Where that window is empty it says so, prints the least
budget that opens it, writes no record and exits with status 3.

    .venv/bin/python -m plumb size --comparator -o build/records/sar_comparator.toml
    .venv/bin/python -m plumb size --comparator --offset-budget 4 -o build/records/c4.toml

ngspice has no device noise in a transient, so the `noise` bench finds the
comparator's noise in three steps. A transient of one decision gives t_int, from
the clock edge until the mean of the pair's drains has fallen by the threshold of
a latch nfet. A `.noise` analysis with CLK high, the drains held halfway through
that fall and the latch nodes held at VDD (each through a noiseless source) gives
the input-referred white density S_in at 100 MHz. The bench then sizes a
trrandom source at INP with steps of t_int / 20 and sigma sqrt(S_in / (2 step)),
runs 100 decisions at each of nine inputs half the hand sigma sqrt(S_in / (2
t_int)) apart about the trip point, and fits a normal distribution to the shares
of high decisions. The fitted sigma is `noise_lsb`. The own row `noise_hand`
holds S_in within a factor of 1.5 of 2 x 4kT gamma / gm1, with gm1 from the
same analysis and gamma 1.46, the thermal noise factor that the kit's model
gives one pair finger at its bias. The row `noise_fit` holds `noise_lsb` within
30% of the hand sigma. The latch's own noise during regeneration is in neither
figure.

`plumb size --comparator` also runs the first two steps on the schematic at tt,
ss and ff, and writes the equivalent source, trnoise(NA NT 0 0) in series with
INP, into the `[noise]` table of the record, so that a transient bench of a
whole converter can carry the comparator's noise. `make trnoise-check` runs the
bench at tt on the extracted cell with the record's tt source, three times as
trrandom and three times as trnoise, and prints the fitted sigmas. It is not
part of CI.

## Front end

`sar_frontend` places `cdac10` and `sar_comparator` side by side and joins TOP
to INP by a met4 strip that crosses no bottom plate. `plumb frontend` writes its
Magic Tcl and `plumb frontend-sch` its schematic. Its `conversion` bench drives
D9 to D0 from OUTP through a SAR register of XSPICE gates that lives in the bench
alone. In one run it measures the weights of the front end by charge sharing,
the converter's offset as the trip point of the first decision after a sample,
and the codes of 16 fixed inputs, which the post compares with Plumb's SAR loop
on those weights and that offset. `plumb conversion` plots TOP and the code
through one conversion of the last signoff run.

    .venv/bin/python -m plumb conversion --corner tt -o build/conversion/tt.png

When CLK rises, the input pair draws charge from the floating TOP, which gave
the front end an offset of +6.6 to +15.7 LSB. The cell `sar_kick_cancel` returns
that charge at the same edge.

The front end's figures hold only under the conditions of its benches, which a
design that reuses it must meet:

- VDD equal to VREF. With the two apart, the offset and conversion rows fail.
- VCM from a stiff source at the comparator, as VREF must be, and VIN from a
  low-impedance source with a capacitor at the pin. The benches drive both from
  ideal sources.
- CLK rising in under 0.3 ns at the comparator.
- VIN within the input range in `doc/cells.md`, 0.041 to 0.959 VREF at tt.

The sampler's bootstrap capacitor is charged only while SAMPLE is low. If SAMPLE
is high through the supply ramp, or low only briefly after it, the first
conversion after power-up is wrong and must be discarded. See `doc/cells.md` for
the canceller, the input range and the figures.

## Tools

| Tool | Used for |
|---|---|
| `signoff` | sign-off: DRC, LVS, extraction, the specification rows and the faults |
| ngspice 45 | every simulation, through the benches in `benches/` |
| Magic 8.3 | drawing the layouts from the Tcl that Plumb writes, and its DRC |
| xschem 3.4 | the schematics in `xschem/` and the SPICE netlists made from them |
| netgen, KLayout | called by `signoff` for LVS and DRC |
| Python 3.11 | the `plumb` package, with numpy, scipy, pandas, spicelib, matplotlib, klayout (for the own layout checks) and pytest |
| sky130A | the combined ngspice models, the Magic technology and the xschem symbols |

All Python packages come from PyPI. No package was refused or replaced.

## Cells

| Cell | Contents | Built by |
|---|---|---|
| `cdac_unit` | one cap_mim_m3_1 unit, TOP on capm and met4, BOT on met3, at the record's side (1.635 um) | `plumb unit`, `plumb unit-sch` |
| `cdac10_array` | 32 x 32 common-centroid core of units with two dummy rings, bottom-plate buses and TOP mesh | `plumb array`, `plumb array-sch` |
| `cdac_drv_d9` to `cdac_drv_d0` | bottom-plate drivers: level shifter into the VREF domain, buffer and output stage at the record's widths | `plumb driver` |
| `cdac_sampler` | bootstrapped nfet_01v8_lvt switch from VIN to TOP, with its timer, ramp and a gate discharge in its own p-well | `plumb sampler`, `plumb sampler-sch` |
| `cdac10` | the block: the array, the ten drivers in a row under its bottom-plate buses and the sampler over its TOP exit | `plumb cdac10`, `plumb cdac10-sch` |
| `sar_comparator` | StrongARM latch with a common-centroid nfet_01v8_lvt input pair in a guard ring, pfet resets on five nodes and an SR latch of NAND gates | `plumb comparator`, `plumb comparator-sch` |
| `sar_frontend` | `cdac10` beside `sar_comparator`, TOP joined to INP on met4, with the kickback canceller on TOP | `plumb frontend`, `plumb frontend-sch` |
| `sar_kick_cancel` | the kickback canceller, a copy of one side of the comparator's input pair with gates on CLK and source and drain on TOP, and a pfet linearizer that is always off | `plumb kick`, `plumb kick-sch` |

`plumb cdac10-sch` also writes the xschem symbols of the array and the drivers
beside the block's schematic. `make check-layout` reads the built array with
KLayout, alone, inside `cdac10` and inside `sar_frontend`, and checks its two dummy rings, the centroid
of every bit and that no TOP metal lies over a foreign bottom plate. See `doc/cells.md` for the ports, the sizes and the measured figures of each
cell, and `doc/design_review.rst` for the findings of the design review, their
severity and the test or run that covers each.

## Layout of the repository

| Path | Contents |
|---|---|
| `plumb/` | the Python package: the bound, the sizer, generators, bench post scripts and the command line |
| `plumb/references/` | the reference documents, copied unchanged, with their index |
| `records/` | the fit records and their plots, written by `plumb fit`, and the sizing records of the default configuration, written by `plumb size` and `plumb size --comparator` |
| `plumb/layout/` | Magic Tcl writers of the cells, the KLayout checks and the placement picture |
| `xschem/` | schematics and symbols, written by `plumb unit-sch`, `plumb array-sch`, `plumb driver-sch`, `plumb cdac10-sch`, `plumb comparator-sch`, `plumb frontend-sch` and `plumb kick-sch` |
| `benches/` | ngspice decks of the specification's and the own rows; `benches/probes/` holds review probes |
| `signoff/` | `cdac10.toml`, `sar_comparator.toml` and `sar_frontend.toml`, the crossings configurations `crossings.toml` and `crossings_comparator.toml`, the locked limits files and `pending` |
| `doc/` | release notes, cell guide, design review table and CI step times |
| `tests/` | pytest tests, `cases/` (own inputs), `fixtures/` (files taken from signoff runs) and `faults/` (deliberate test bugs) |
