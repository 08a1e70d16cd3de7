# Plumb

Plumb sizes the unit capacitor of a binary-weighted SAR capacitor DAC from the
monotonicity bound, fitted to the process kit's own mismatch models, and then
proves the number on real blocks in SKY130 at 1.2 V. The first block is `cdac10`,
a 10-bit single-ended top-plate DAC for a 1 MS/s SAR ADC. Its cells are drawn as
xschem schematics and as Magic Tcl that Plumb writes, built from source, and
judged after extraction over corners.

Only a `signoff run` whose last line is `SIGNOFF PASS` is signed off. Until then
the run ends in `SIGNOFF OPEN`, and every figure, cell, fault and deliverable that
is not met or not built yet stands in `signoff/pending` with its reason.

## Getting started

You need a Linux machine with the tools below on `PATH` and `PDK_ROOT` set to the
folder that holds the sky130A kit. Two commands do all set-up:

    make           # builds the cells and runs signoff on the default configuration
    make test      # builds the cells and runs the tests

Both create a Python virtual environment in `.venv` on first use. CI runs
`bash .ci/run`, which does the same from a fresh clone with an empty `HOME`,
prints the time of each step and then prints `signoff/pending`.

## Tools

| Tool | Used for |
|---|---|
| `signoff` | sign-off: DRC, LVS, extraction, the specification rows and the faults |
| ngspice 45 | every simulation, through the benches in `benches/` |
| Magic 8.3 | drawing the layouts from the Tcl that Plumb writes, and its DRC |
| xschem 3.4 | the schematics in `xschem/` and the SPICE netlists made from them |
| netgen, KLayout | called by `signoff` for LVS and DRC |
| Python 3.11 | the `plumb` package, with numpy, scipy, pandas, spicelib and pytest |
| sky130A | the combined ngspice models, the Magic technology and the xschem symbols |

All Python packages come from PyPI. No package was refused or replaced.

## Cells

| Cell | Contents | Built by |
|---|---|---|
| `cdac_unit` | one cap_mim_m3_1 unit, TOP on capm and met4, BOT on met3, side 1.66 um | `plumb unit` |
| `cdac_drv_d9` | MSB bottom-plate driver: level shifter and an output stage of 6 um nfet and 20 um pfet | `plumb driver` |
| `cdac_drv_d0` | D0 bottom-plate driver, output stage of minimum devices | `plumb driver` |

See `doc/cells.md` for the ports, the sizes and the measured figures of each
cell, and `doc/design_review.md` for the findings of the design review and where
each is covered.

## Layout of the repository

| Path | Contents |
|---|---|
| `plumb/` | the Python package: generators, bench post scripts and the command line |
| `plumb/layout/` | Magic Tcl writers of the cells |
| `xschem/` | schematics; the driver schematics are written by `plumb driver-sch` |
| `benches/` | ngspice decks of the own cell rows; `benches/probes/` holds review probes |
| `signoff/` | `cdac10.toml`, the locked `cdac10.limits.toml` and `pending` |
| `doc/` | cell guide, design review table and CI step times |
| `tests/` | pytest tests, `cases/` (own inputs) and `faults/` (deliberate test bugs) |
