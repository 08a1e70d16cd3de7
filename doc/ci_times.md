# CI step times

`.ci/run` prints the time of each step. The times below come from `bash .ci/run`
on a fresh clone with an empty `HOME`, on all 8 cores of the machine (commit
25ae776) and held to 2 cores by `taskset -c 0,1` (commit 842ad6d, which changed
only the guides and the pending list). Both ended in SIGNOFF PASS with rc 0.
During the 8-core run a private build of the `drop_sqrt` patch ran Magic and
KLayout on two of the cores, so its signoff step is slower than on an idle
machine. The times are set beside the plan's budget for the finished block.

| Step | Plan, 8 cores | Plan, 2 cores | Now, 8 cores | Now, 2 cores | What runs now |
|---|---|---|---|---|---|
| installs | 3 min | 3 min | 34 s | 32 s | the virtual environment and the Python packages |
| build | 2 min | 3 min | 42 s | 41 s | `plumb size` (its driver transients and switch runs), Magic and xschem for fourteen cells with the sampler and the block, then `make check-layout` |
| tests and the short fit | 3 min | 6 min | 209 s + 8 s | 231 s + 14 s | 667 pytest tests, some of which run Magic, ngspice, `plumb size` or `signoff sim`, then `make fit-short` |
| signoff: drc, lvs, pex | 1 min | 2 min | 15 s | 14 s | fourteen cells, the checks in parallel |
| signoff: spec rows | 4 min | 12 min | 249 s | 676 s | 160 `weights` samples, the `track`, `droop`, `settle`, `energy` and `stress` benches (four stress runs of about 95 s each with 10 ps steps) and the own rows |
| signoff: faults | 15 min | 20 min | 789 s | 859 s | `msb_short` (a rebuild and 120 `weights` runs with one job), `eighth_switch` (a rebuild and one `settle` run), `vdd_gate_drive`, `drop_sqrt` and `no_dummy_ring`, and `fit_drop_sqrt`; `drop_sqrt_mc` runs only with `--release` |
| signoff, whole | | | 1040 s | 1535 s | |
| `make agree` | | | 2 s | 2 s | the 40 tt weight files of the run |
| total | 28 min | 46 min | 1335 s | 1855 s | |

The tests grew by about 100 s against release 0.2 (124 s on 2 cores). Most of it
is `tests/test_sizing.py`, which runs `plumb size` at 12 bits, at 14 bits with a
margin of 1, for the documents' margin-2 example and at two sampling phases
(15 s to 26 s each), and `tests/test_settle_bench.py`, which runs the settle
and drive benches and the settle deck again to time the gate. signoff runs a
fault's rows with one job, so the 120 samples of `msb_short` take 10 to 14
minutes on any number of cores, and they set the time of the fault step.

The 2-core run took 1,855 s, inside the 60 minutes.

## The release run

`signoff run signoff/cdac10.toml --release` ran on 2 cores (`taskset -c 6,7`,
commit 9d2a75f, an empty `HOME`) after a 66 s build. It passed drc, lvs, pex and
the 33 spec rows, caught the six faults of the full run, and ended in SIGNOFF
FAIL after 4,575 s, because `drop_sqrt_mc` reached the 60-minute time-out that
signoff gives a fault. Within that hour the patched block was built in 3
minutes and extracted in 19 minutes, and its `weights` samples at tt took 19 to
20 minutes and 3.1 GB each, so only 2 of the 40 samples of `mid_sigma` were
done. A third, started 80 s before the time-out, ran on to its end 18 minutes
later. With the one job that signoff gives a fault, the 40 samples need about
13 hours.

The fault's own command (`signoff run signoff/cdac10.toml --only =spec
--items=mid_sigma --seed 0`) was then run by hand on a copy with the patch
applied and built, with 5 jobs on 5 cores. It took 9,989 s, of which the
extraction took 19 minutes, and failed `mid_sigma` at 0.00264 LSB against the
lower edge of 0.0556 LSB. Its samples 1 to 3 gave the same `weights.txt`, byte
for byte, as the release run's. `signoff/pending` keeps the fault open until a
`--release` run ends with it caught.
