# CI step times

`.ci/run` prints the time of each step. The times below come from `bash .ci/run`
on two fresh clones of commit 283e11e, with an empty `HOME`, run at the same time
on separate cores of the machine: one held to 6 cores by `taskset -c 0-5`, the
other to 2 cores by `taskset -c 6,7`. Both ended with rc 0, 1085 tests passed,
and cdac10, sar_comparator and sar_frontend in SIGNOFF PASS. The times are set
beside the plan's budget for release 0.3, whose 8-core column the 6-core run
stands in for. The plan's line for the 8-bit and low-area arrays has nothing to
run yet.

| Step | Plan, 8 cores | Plan, 2 cores | Now, 6 cores | Now, 2 cores | What runs now |
|---|---|---|---|---|---|
| installs | 3 min | 3 min | 28 s | 27 s | the virtual environment and the Python packages |
| build | 2 min | 3 min | 125 s | 126 s | `plumb size` and `plumb size --comparator`, Magic and xschem for the seventeen cells, then `make check-layout` on the array, the block and the front end |
| tests and the short fit | 3 min | 6 min | 645 s + 8 s | 705 s + 14 s | 1085 pytest tests, some of which run Magic, ngspice, `plumb size` or `signoff sim`, then `make fit-short`; the two S-curves of the doubled noise source take about 350 s |
| cdac10: drc, lvs, pex | 1 min | 2 min | 10 s | 14 s | fourteen cells |
| cdac10: spec rows | 4 min | 12 min | 263 s | 616 s | 160 `weights` samples, the `track`, `droop`, `settle`, `energy` and `stress` benches and the own rows |
| cdac10: faults | 15 min | 20 min | 668 s | 702 s | `msb_short` (a rebuild and 120 `weights` runs), `eighth_switch`, `vdd_gate_drive`, `drop_sqrt`, `no_dummy_ring` and `fit_drop_sqrt`; `drop_sqrt_mc` runs only with `--release` |
| sar_comparator: drc, lvs, pex | | | 4 s | 4 s | one cell |
| sar_comparator: spec rows | 9 min, with its faults | 13 min, with its faults | 558 s | 1016 s | 120 `offset` runs, 4 `decision` runs, 3 `kickback` runs and 3 `noise` runs |
| sar_comparator: faults | | | 160 s | 275 s | `pair_quarter`, a rebuild and 120 `offset` runs with and without the patch |
| front end: drc, lvs, pex | 2 min, with its rows | 3 min, with its rows | 6 s | 8 s | `sar_frontend` whole, 1463 devices |
| front end: spec rows | | | 127 s | 244 s | 4 `conversion` runs, at tt, ss, ff and ss at -40 C |
| 8-bit and low-area arrays | 2 min | 4 min | | | not built |
| signoff, whole | | | 1778 s | 2854 s | the three configurations, one after the other |
| `make agree` and `make budget` | | | 3 s | 3 s | the 40 tt weight files and the 40 tt offsets of the run, then the two reports |
| total | 41 min | 66 min | 2587 s | 3729 s | |

A `conversion` run takes about 2 minutes of one core: the weights by charge
sharing over 2.5 us, 15 transients of 280 ns for the offset, and 16 conversions
of 1 us, each from a fresh operating point. The front end's four runs fit the
plan's line on 6 cores and take 4 minutes on 2.

The 2-core run took 3,729 s, 62 minutes, two minutes past the 60 minutes, and
the 6-core run 2,587 s, 43 minutes. The two runs shared the machine's memory and
caches, so each is likely slower than it would be alone. Against the last
recorded runs (commit 82fa7a0 on 8 cores, 2,024 s, and b10b8b4 on 2 cores,
2,946 s) the tests grew by 200 to 240 s, most of it the doubled noise source,
which now runs the bench's 100 decisions an input (design review, Y3), and the
front end added 133 s on 6 cores and 252 s on 2. On 2 cores the comparator's
`noise` bench and the tests remain the longest steps beside the faults of cdac10.

The `noise` bench is the longest run of the comparator. In the 8-core run of
commit 82fa7a0 its runs took 369 s at tt, 293 s at ss and 484 s at ff, most of
it in the 900 decisions of the S-curve, because each decision steps through the
trrandom source every t_int / 20 (16 to 62 ps) from 0.55 ns before the clock edge
to the end of the run.

An `offset` run took about 3.6 s of one core in the 2-core run of commit e2da50a
(127 runs in 230 s): the kit's models, 15 transients of 280 ns for the bisection
and the post script. The plan counted 4 s for the models alone. The benches run
with trtol = 1 and a step limit of 0.5 ns, which took less than half the time of
a 0.1 ns limit and found the same trip point within 0.02 LSB. A 1 ns limit at the
default trtol would have been faster still, but it moved the trip point of the
extracted cell by up to 1.5 LSB.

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
