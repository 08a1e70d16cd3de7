# Plumb 0.1

Release 0.1 gives you the unit capacitor of a binary CDAC from the monotonicity
bound, on a mismatch coefficient fitted to the sky130A models, and the
bottom-plate drivers sized at the corners where the specification judges them.
Three commands do it: `plumb fit`, `plumb size` and `plumb documents`. Run them
as `.venv/bin/python -m plumb` after `make venv`, with `PDK_ROOT` set.

## Fitting the mismatch coefficient

    .venv/bin/python -m plumb fit

The default fit runs 8 samples, seeds 1 to 8, of the `tt_mm` section of the
combined sky130 library, plus a repeat of seed 1. Each sample is one ngspice run
of 100 pairs of sky130_fd_pr__cap_mim_m3_1 at drawn sides of 1, 2, 4 and 8 um.
It takes about 30 s on 8 cores. You get `records/mim_fit.toml` and a plot of the
points and the line beside it, `records/mim_fit.png`.

The committed record comes from this default fit:

| Side | A_eff | Pairs | sigma(dC/C) | Line | Residual |
|---|---|---|---|---|---|
| 1 um | 1.32 um² | 800 | 0.5725 % | 0.5718 % | +0.1 % |
| 2 um | 4.62 um² | 800 | 0.3057 % | 0.3059 % | -0.0 % |
| 4 um | 17.2 um² | 800 | 0.1578 % | 0.1585 % | -0.4 % |
| 8 um | 66.4 um² | 800 | 0.0777 % | 0.0807 % | -3.7 % |

The pair coefficient is 0.6576 %um, with a 95% bootstrap interval of 0.6302 to
0.6832 %um. The model states 0.47 %um for one device (`sw_mm_cmim`), which is
0.6647 %um for a pair, so the fit is 0.989 times the stated term. A_eff adds the
kit's edge bias of 0.15 um to each drawn side, as the model does.

The fit refuses to write a record when the pairs show no mismatch, when a seed
does not repeat or two seeds draw alike, when a residual passes 20%, or when the
coefficient is more than 10% from the stated term. `--table pairs.csv` also
writes the pairs, and `--from-table pairs.csv` fits them again without ngspice.
CI runs a short fit of 3 samples and 50 pairs (`make fit-short`) and holds it to
the same comparison. In the run that made `tests/cases/fit/pairs.csv` it gave
0.6591 %um, 0.992 times the stated term.

## Sizing the unit and the drivers

    .venv/bin/python -m plumb size

The default configuration is sky130A, 10 bit, a margin of 2, a DNL target of
0.5 LSB and k = 3. The coefficient is taken from `records/mim_fit.toml`, or from
the stated term when there is no fit record, and the record says which. You get
`records/cdac10.toml` (or the path of `-o`) and a `.param` view of it for
testbenches. `make` writes the same record to `build/records/` and builds every
cell from it.

On the fitted coefficient the default run gives:

| Figure | Value |
|---|---|
| pair sigma at the unit | 0.3685 % |
| effective area | 3.185 um² |
| drawn side | 1.635 um (asked 1.6347 um) |
| Cu at tt | 6.372 fF (2 fF/um²) |
| Cu at ss with cap high, the settling corner | 7.882 fF |
| predicted sigma of the mid-code step | 0.0833 LSB |
| D9 driver | 2.935 um nfet and 14.94 um pfet for 715 Ohm, half of its 1430 Ohm limit |
| sampler budgets | switch under 2600 Ohm, 2.10 nA into TOP, 1.37 fC at turn-off |

On the stated term the same command gives a 1.655 um side and 6.52 fF, so the fit
saves about 2% of the array's capacitance. Every input is an option (`--bits`,
`--margin`, `--dnl`, `--k`, `--coefficient`, `--density`, `--dw`, `--fit`), so
you can size other resolutions and margins. The extracted cells and their
figures are in `doc/cells.md`.

## Checking the bound against the documents

    .venv/bin/python -m plumb documents

This prints the table of "SAR ADC capacitor DAC: how monotonicity bounds the
minimum unit capacitor" (section 3.2) at 8, 10, 12 and 14 bits with the
documents' inputs (1 %um, 2 fF/um², k = 3, DNL 0.5 LSB, margin 1). At 12 bits it
gives 0.368 %, 7.37 um² and 14.7 fF against the documents' 0.37 %, 7.3 um² and
14.6 fF. The 8-bit and 10-bit rows differ by more than 10% and are flagged, and
they are printed for reference only. The root-sum-square of the 8-bit error
budget of "An 8-bit SAR ADC from specification to layout" (section 3.1) is
0.51 LSB, where the document states 0.55 LSB.

## What stays open

`signoff run signoff/cdac10.toml` ends in `SIGNOFF OPEN`. The unit, the ten
drivers and the capacitor array of release 0.2 pass drc, lvs, pex and their own
rows, but the sampler, the benches of the specification rows and the cdac10
layout are not built, and each stands in `signoff/pending` with its reason. Note in particular that the D9
driver settles in 15.1 ns at ss where the sizer aims at 10 ns
(`plumb:drivers:settle_half`). No release is cut while the list holds a row.
