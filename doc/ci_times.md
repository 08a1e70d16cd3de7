# CI step times

`.ci/run` prints the time of each step. The times below come from `bash .ci/run`
on a fresh clone with an empty `HOME`, once on all 8 cores of the machine and once
held to 2 cores by `taskset -c 0,1`, on the commit that sized the unit on the
fitted coefficient. They are set beside the plan's budget for the finished block.

| Step | Plan, 8 cores | Plan, 2 cores | Now, 8 cores | Now, 2 cores | What runs now |
|---|---|---|---|---|---|
| installs | 3 min | 3 min | 33 s | 26 s | the virtual environment and the Python packages |
| build | 2 min | 3 min | 23 s | 21 s | `plumb size` (six ngspice runs), then Magic and xschem for eleven cells |
| tests and the short fit | 3 min | 6 min | 33 s + 8 s | 30 s + 11 s | 317 pytest tests, some of which run Magic or ngspice, then `make fit-short` (3 samples and a repeat, 50 pairs at four sides) |
| signoff: drc, lvs, pex | 1 min | 2 min | 4 s | 6 s | eleven cells, the checks in parallel |
| signoff: spec rows | 4 min | 12 min | 4 s | 13 s | the own cell rows, about 15 runs |
| signoff: faults | 15 min | 20 min | 24 s | 25 s | `vdd_gate_drive` and `drop_sqrt`, each a rebuild and its check, and `fit_drop_sqrt`, a refit of the committed pairs |
| signoff, whole | | | 29 s | 38 s | |
| total | 28 min | 46 min | 126 s | 126 s | |

The installs step is dominated by pip, and the build step by the sizing runs of
`plumb size`. The fit record is committed, so the build does not run the full fit
(about 30 s on 8 cores). The array, the weights Monte Carlo and most of the plan's
faults are not built, so the spec and fault steps are far below their budget and
will grow with them.
