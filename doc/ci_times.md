# CI step times

`.ci/run` prints the time of each step. The times below come from `bash .ci/run`
on a fresh clone with an empty `HOME`, once on all 8 cores of the machine and once
held to 2 cores by `taskset -c 0,1`, on the commit that assembled the block
`cdac10` and added the `weights` bench. They are set beside the plan's budget for
the finished block.

| Step | Plan, 8 cores | Plan, 2 cores | Now, 8 cores | Now, 2 cores | What runs now |
|---|---|---|---|---|---|
| installs | 3 min | 3 min | 25 s | 23 s | the virtual environment and the Python packages |
| build | 2 min | 3 min | 28 s | 23 s | `plumb size` (ngspice runs), Magic and xschem for thirteen cells with the block, then `make check-layout` on the array alone and inside the block |
| tests and the short fit | 3 min | 6 min | 35 s + 8 s | 37 s + 12 s | 483 pytest tests, some of which run Magic, ngspice or `signoff sim`, then `make fit-short` |
| signoff: drc, lvs, pex | 1 min | 2 min | 8 s | 10 s | thirteen cells with the block, the checks in parallel |
| signoff: spec rows | 4 min | 12 min | 60 s | 242 s | 160 `weights` samples (40 at each corner for the DNL, INL and carry rows, 40 at tt for `mid_sigma`) and the own rows, about 176 runs |
| signoff: faults | 15 min | 20 min | 450 s | 461 s | `msb_short` (a rebuild and 120 `weights` runs), `vdd_gate_drive`, `drop_sqrt` and `no_dummy_ring` (rebuilds and their checks), and `fit_drop_sqrt` |
| signoff, whole | | | 511 s | 704 s | |
| total | 28 min | 46 min | 607 s | 799 s | |

One `weights` sample takes 3.3 s of one ngspice thread and 0.15 s of post script
on this machine, against the plan's 8 s. signoff runs the samples of a row side by
side on every core, but it runs a fault's rows with one job, so the 120 samples
of `msb_short` take about 447 s on any number of cores, and they set the time of
the fault step. The fit record is committed, so the build does not run the full
fit (about 30 s on 8 cores).
