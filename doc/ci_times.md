# CI step times

`.ci/run` prints the time of each step. The times below come from `bash .ci/run`
on a fresh clone with an empty `HOME`, once on all 8 cores of the machine and once
held to 2 cores by `taskset -c 0,1`, on the commit that added the CI step mapping.
They are set beside the plan's budget for the finished block.

| Step | Plan, 8 cores | Plan, 2 cores | Now, 8 cores | Now, 2 cores | What runs now |
|---|---|---|---|---|---|
| installs | 3 min | 3 min | 28 s | 28 s | the virtual environment and the Python packages |
| build | 2 min | 3 min | 2 s | 2 s | Magic and xschem for three cells |
| tests | 3 min | 6 min | 1 s | 0 s | 167 pytest tests; the short fit is not built |
| signoff: drc, lvs, pex | 1 min | 2 min | 6 s | | three cells |
| signoff: spec rows | 4 min | 12 min | 5 s | | the own cell rows, about 12 runs |
| signoff: faults | 15 min | 20 min | 4 s | | `vdd_gate_drive`, one rebuild and one run |
| signoff, whole | | | 10 s | 16 s | |
| total | 28 min | 46 min | 41 s | 46 s | |

The installs step is dominated by pip. The array, the weights Monte Carlo and the
plan's faults are not built, so the spec and fault steps are far below their
budget and will grow with them.
