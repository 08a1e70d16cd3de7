# CI step times

`.ci/run` prints the time of each step. The times below come from `bash .ci/run`
on a fresh clone with an empty `HOME`, on all 8 cores of the machine (commit
4fc881b) and held to 2 cores by `taskset -c 0,1` (commit 47dcf28, which changed
only the pending list and the guides). Both ended in SIGNOFF OPEN with rc 0. They
are set beside the plan's budget for the finished block.

| Step | Plan, 8 cores | Plan, 2 cores | Now, 8 cores | Now, 2 cores | What runs now |
|---|---|---|---|---|---|
| installs | 3 min | 3 min | 28 s | 30 s | the virtual environment and the Python packages |
| build | 2 min | 3 min | 29 s | 36 s | `plumb size` (its driver transients and switch runs), Magic and xschem for fourteen cells with the sampler and the block, then `make check-layout` |
| tests and the short fit | 3 min | 6 min | 83 s + 8 s | 124 s + 17 s | 590 pytest tests, some of which run Magic, ngspice or `signoff sim`, then `make fit-short` |
| signoff: drc, lvs, pex | 1 min | 2 min | 9 s | 21 s | fourteen cells, the checks in parallel |
| signoff: spec rows | 4 min | 12 min | 207 s | 626 s | 160 `weights` samples, the `track`, `droop`, `settle`, `energy` and `stress` benches (four stress runs of about 95 s each with 10 ps steps) and the own rows |
| signoff: faults | 15 min | 20 min | 684 s | 670 s | `msb_short` (a rebuild and 120 `weights` runs with one job), `eighth_switch` (a rebuild and one `settle` run), `vdd_gate_drive`, `drop_sqrt` and `no_dummy_ring`, and `fit_drop_sqrt`; `drop_sqrt_mc` runs only with `--release` |
| signoff, whole | | | 892 s | 1296 s | |
| `make agree` | | | 3 s | 2 s | the 40 tt weight files of the run |
| total | 28 min | 46 min | 1043 s | 1505 s | |

signoff runs a fault's rows with one job, so the 120 samples of `msb_short` take
about 10 minutes on any number of cores, and they set the time of the fault
step. The one `--release` run, which also ran `drop_sqrt_mc`, took 1,371 s on 2
cores on commit 5bab22e, and its build of the patched block failed (see
`signoff/pending`). The fit record is committed, so the build does not run the
full fit (about 30 s on 8 cores).
