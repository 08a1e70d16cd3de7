# Plumb 0.2

Release 0.2 gives you the block `cdac10`: the 1296-unit common-centroid array,
ten bottom-plate drivers and a bootstrapped sampling switch, drawn from the
sizing record, built from source and judged after extraction. Every row of the
specification is met at the locked corners, and `signoff run` ends in SIGNOFF
PASS. The release is still not cut, because `signoff/pending` holds the
project's own rows: the stretch figures, one crossing and the parts of later
releases, summarised at the end.

## Running it

You need the tools in the README on `PATH` and `PDK_ROOT` set. Then:

    make            # size, build every cell and run signoff run signoff/cdac10.toml
    make agree      # predicted against measured mismatch of the run just made
    make crossings  # the corners that the locked set leaves out, into doc/crossings.md

`make` runs `plumb size`, which writes `build/records/cdac10.toml`, and every cell
takes its sizes from that record. `make signoff` clears `build/weights/` first, and
the `weights` bench writes one file of weights for each Monte Carlo sample there.
`plumb sar FILE` gives the DNL and INL of one of them and a plot.

## The block

| Port | Direction | Description |
|---|---|---|
| VIN | input | analog input, within VREF/2 plus or minus 0.48 VREF |
| TOP | output | top plate, to the comparator |
| SAMPLE, SAMPLE_B | input | sampling control in the VDD domain, SAMPLE high tracks |
| D9 to D0 | input | code bits in the VDD domain, 1 drives the bit's plates to VREF |
| VREF | supply | reference, 1.08 V to 1.32 V |
| VDD | supply | supply of the drivers' input stages, 1.08 V to 1.32 V |
| VSS | supply | ground and substrate |

TOP moves by 990.3 LSB of VREF/1024 from code 0 to code 1023 at tt (996.0 at ss
and 983.0 at ff, the means of 40 samples), because TOP also carries about 233 fF
to VSS, so the input must
stay within VREF/2 plus or minus 0.48 VREF for the converter to reach VREF/2.
`doc/cells.md` describes each cell, its ports and its layout.

## Figures

The figures are those of `bash .ci/run` on a clean clone of commit 1527281,
which ended in SIGNOFF PASS. The corners are tt (1.2 V, 27 C), ss (1.08 V,
85 C, passives high) and ff (1.32 V, -40 C, passives low). The DNL, INL and carry
rows take 40 samples at each corner, and the table gives the worst sample.

| Row | Limit | tt | ss | ff |
|---|---|---|---|---|
| `dnl_low`, `dnl_high` | -0.5 to 0.5 LSB | -0.263 / 0.209 | -0.249 / 0.194 | -0.278 / 0.225 |
| `inl_low`, `inl_high` | -1 to 1 LSB | -0.169 / 0.161 | -0.158 / 0.149 | -0.184 / 0.173 |
| `carry_sign` | 0 steps | 0 | 0 | 0 |
| `mid_sigma` | 0.0556 to 0.125 LSB | 0.075 | | |
| `msb_settle` | at most 20 ns | | 9.56 ns | |
| `msb_settle_vref_high`, `_low` (own) | at most 20 ns | | 7.04 / 9.50 ns | |
| `track` | at most 0.5 LSB | 0.23 | 0.48 | 0.29 |
| `track_vref_high` (own, VDD 1.08 V, VREF 1.32 V) | at most 0.5 LSB | 0.24 | 0.19 | 0.29 |
| `track_vref_low` (own, VDD 1.32 V, VREF 1.08 V) | at most 0.5 LSB | 0.23 | 0.48 | 0.28 |
| `droop` at 85 C | at most 0.25 LSB | 0.008 | 0.017 | 0.016 |
| `stress_worst` (own, 1.32 V) | at most 1.8 V | 1.66 V | 1.69 V | 1.67 V |
| `stress_worst_cold` (own, ss, -40 C, 1.32 V) | at most 1.8 V | | 1.79 V | |
| `area` (stretch) | 15,000 um² | 26,419 um², missed | | |
| `energy` (stretch) | 4 pJ | 9.54 pJ, missed | | |
| `array_dnl_low`, `_high` (own, no mismatch) | -0.1 to 0.1 LSB | -0.050 / 0.017 | | |
| `unit_cap` (own) | 5.895 to 7.205 fF | 6.66 fF | | |
| `msb_pull_down`, `msb_pull_up` (own) | at most 1390 Ohm | | 317 / 312 Ohm | |
| `driver_budget` (own) | at most 1 | | 0.31 | |
| `msb_driver_settle` (own, D9 alone) | at most 20 ns | 4.25 ns | 7.62 ns | 2.46 ns |
| `split_vref_high`, `_low` (own, ff, 85 C) | at most 0.05 LSB | | | under 3e-8 |

`plumb agree` holds the measured sigma of every major carry and of the mid-scale
INL to the prediction of the bound, scaled by the share of the extracted unit
that carries the kit's mismatch (0.938). In the same run every ratio lies
between 0.90 and 1.05, inside the band of 1/1.5 to 1.5.

## Faults

Each fault is a patch that signoff applies to a copy of the project, and each
must fail what it guards.

| Fault | What it breaks | Caught by |
|---|---|---|
| `vdd_gate_drive` | the output stages gated from VDD | `split_vref_high`, 15.1 LSB |
| `drop_sqrt` | the bound without its square root | the rebuilt record |
| `fit_drop_sqrt` | the fit without its square root | `make check-fit`, "is not of Pelgrom form" |
| `no_dummy_ring` | the outer dummy ring left out | `make check-layout` |
| `msb_short` | one MSB unit given to the terminating units | `dnl_low`, -1 LSB |
| `eighth_switch` | the D9 output devices at one eighth of their width | `msb_settle`, 78.1 ns |
| `drop_sqrt_mc` | the bound without its square root, the block rebuilt | release only; its one run failed in the build |

## What stays open

The tracking rows hold with thin margins: 0.48 LSB at ss, where the switch is
still settling when SAMPLE falls, and 1.79 V of stress at ss and -40 C, where the
boost begins. The crossings run (`doc/crossings.md`) misses the track row at ss,
-40 C and 1.08 V, where the switch has not settled (15.5 LSB). The area and energy stretch rows miss,
and the first cannot be met with separate bottom plates at this unit. The
comparator, the LEF, the Verilog-A model, the datasheet, the further sizing
records and the later releases are not built. `signoff/pending` gives each item
with its reason, and no release is cut while it holds a row.
