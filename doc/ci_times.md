# CI step times

`.ci/run` prints the time of each step. The times below come from `bash .ci/run`
on a fresh clone with an empty `HOME`, once on all 8 cores of the machine and once
held to 2 cores by `taskset -c 0,1`, on the commit that added the array's
systematic-weight bench. They are set beside the plan's budget for the finished
block.

| Step | Plan, 8 cores | Plan, 2 cores | Now, 8 cores | Now, 2 cores | What runs now |
|---|---|---|---|---|---|
| installs | 3 min | 3 min | 30 s | 31 s | the virtual environment and the Python packages |
| build | 2 min | 3 min | 27 s | 26 s | `plumb size` (six ngspice runs), Magic and xschem for twelve cells with the 1296-unit array, then `make check-layout` |
| tests and the short fit | 3 min | 6 min | 31 s + 9 s | 32 s + 12 s | 408 pytest tests, some of which run Magic or ngspice, then `make fit-short` (3 samples and a repeat, 50 pairs at four sides) |
| signoff: drc, lvs, pex | 1 min | 2 min | 6 s | 8 s | twelve cells, the checks in parallel |
| signoff: spec rows | 4 min | 12 min | 5 s | 13 s | the own cell rows and the array's weights, about 16 runs |
| signoff: faults | 15 min | 20 min | 33 s | 29 s | `vdd_gate_drive`, `drop_sqrt` and `no_dummy_ring`, each a rebuild and its check, and `fit_drop_sqrt`, a refit of the committed pairs |
| signoff, whole | | | 40 s | 43 s | |
| total | 28 min | 46 min | 137 s | 144 s | |

The installs step is dominated by pip, and the build step by the sizing runs of
`plumb size` and the Magic DRC of the array. The fit record is committed, so the
build does not run the full fit (about 30 s on 8 cores). The weights Monte Carlo
and most of the plan's faults are not built, so the spec and fault steps are far
below their budget and will grow with them.
