# CI step times

`.ci/run` prints the time of each step. The times below come from `bash .ci/run`
on a fresh clone with an empty `HOME`, once on all 8 cores of the machine and once
held to 2 cores by `taskset -c 0,1`, on the commit that made the Magic build fail on a rejected command.
They are set beside the plan's budget for the finished block.

| Step | Plan, 8 cores | Plan, 2 cores | Now, 8 cores | Now, 2 cores | What runs now |
|---|---|---|---|---|---|
| installs | 3 min | 3 min | 30 s | 32 s | the virtual environment and the Python packages |
| build | 2 min | 3 min | 3 s | 3 s | Magic and xschem for three cells |
| tests | 3 min | 6 min | 5 s | 4 s | 171 pytest tests, four of which run Magic; the short fit is not built |
| signoff: drc, lvs, pex | 1 min | 2 min | 4 s | 4 s | three cells, the checks in parallel |
| signoff: spec rows | 4 min | 12 min | 4 s | 11 s | the own cell rows, about 12 runs |
| signoff: faults | 15 min | 20 min | 6 s | 6 s | `vdd_gate_drive`, one rebuild and one run |
| signoff, whole | | | 12 s | 18 s | |
| total | 28 min | 46 min | 50 s | 57 s | |

The installs step is dominated by pip. The array, the weights Monte Carlo and the
plan's faults are not built, so the spec and fault steps are far below their
budget and will grow with them.
