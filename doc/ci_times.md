# CI step times

`.ci/run` prints the time of each step. The times below come from `bash .ci/run`
on a fresh clone with an empty `HOME`, once on all 8 cores of the machine and once
held to 2 cores by `taskset -c 0,1`, on the commit that moved the design review
table to `doc/design_review.rst`. The 2-core run shared the machine with a run of
`plumb fit` during its signoff step, so its signoff time is an upper figure.
They are set beside the plan's budget for the finished block.

| Step | Plan, 8 cores | Plan, 2 cores | Now, 8 cores | Now, 2 cores | What runs now |
|---|---|---|---|---|---|
| installs | 3 min | 3 min | 35 s | 40 s | the virtual environment and the Python packages |
| build | 2 min | 3 min | 35 s | 42 s | `plumb size` (six ngspice runs), then Magic and xschem for eleven cells |
| tests | 3 min | 6 min | 8 s | 7 s | 270 pytest tests, some of which run Magic or ngspice; the short fit is not built |
| signoff: drc, lvs, pex | 1 min | 2 min | 7 s | 9 s | eleven cells, the checks in parallel |
| signoff: spec rows | 4 min | 12 min | 5 s | 17 s | the own cell rows, about 15 runs |
| signoff: faults | 15 min | 20 min | 41 s | 44 s | `vdd_gate_drive` and `drop_sqrt`, each a rebuild and its check |
| signoff, whole | | | 48 s | 62 s | |
| total | 28 min | 46 min | 126 s | 151 s | |

The installs step is dominated by pip, and the build step by the sizing runs of
`plumb size`. The array, the weights Monte Carlo and most of the plan's faults
are not built, so the spec and fault steps are far below their budget and will
grow with them.
