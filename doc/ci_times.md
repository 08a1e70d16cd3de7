# CI step times

`.ci/run` prints the time of each step. The times below come from `bash .ci/run`
on fresh clones with an empty `HOME`, on all 8 cores of the machine (commit
82fa7a0) and held to 2 cores by `taskset -c 0,1` (commit b10b8b4, which changed
only a check of the noise post, a test and a comment). Both ended with rc 0 and
with cdac10 and sar_comparator in SIGNOFF PASS. The times are set beside the
plan's budget for release 0.3. The plan's lines for the front end and for the
8-bit and low-area arrays have nothing to run yet.

| Step | Plan, 8 cores | Plan, 2 cores | Now, 8 cores | Now, 2 cores | What runs now |
|---|---|---|---|---|---|
| installs | 3 min | 3 min | 30 s | 23 s | the virtual environment and the Python packages |
| build | 2 min | 3 min | 104 s | 95 s | `plumb size` and `plumb size --comparator` (its trip point, gate charge, kickback and noise decks), Magic and xschem for fifteen cells, then `make check-layout` |
| tests and the short fit | 3 min | 6 min | 447 s + 7 s | 462 s + 11 s | 1006 pytest tests (1007 on b10b8b4), some of which run Magic, ngspice, `plumb size` or `signoff sim`, then `make fit-short`; the two S-curves of the doubled noise source take about 225 s |
| cdac10: drc, lvs, pex | 1 min | 2 min | 11 s | 25 s | fourteen cells |
| cdac10: spec rows | 4 min | 12 min | 179 s | 518 s | 160 `weights` samples, the `track`, `droop`, `settle`, `energy` and `stress` benches and the own rows |
| cdac10: faults | 15 min | 20 min | 597 s | 609 s | `msb_short` (a rebuild and 120 `weights` runs), `eighth_switch`, `vdd_gate_drive`, `drop_sqrt`, `no_dummy_ring` and `fit_drop_sqrt`; `drop_sqrt_mc` runs only with `--release` |
| sar_comparator: drc, lvs, pex | | | 5 s | 6 s | one cell |
| sar_comparator: spec rows | 9 min, with its faults | 13 min, with its faults | 534 s | 961 s | 120 `offset` runs, 4 `decision` runs, 3 `kickback` runs and 3 `noise` runs |
| sar_comparator: faults | | | 122 s | 263 s | `pair_quarter`, a rebuild and 120 `offset` runs with and without the patch |
| front end | 2 min | 3 min | | | not built |
| 8-bit and low-area arrays | 2 min | 4 min | | | not built |
| signoff, whole | | | 1433 s | 2352 s | both configurations, one after the other |
| `make agree` and `make budget` | | | 3 s | 3 s | the 40 tt weight files and the 40 tt offsets of the run, then the two reports |
| total | 41 min | 66 min | 2024 s | 2946 s | |

The `noise` bench is now the longest run of the comparator. On 8 cores its runs
took 369 s at tt, 293 s at ss and 484 s at ff, most of it in the 900 decisions
of the S-curve, because each decision steps through the trrandom source every
t_int / 20 (16 to 62 ps) from 0.55 ns before the clock edge to the end of the
run. Its three runs add about 19 core-minutes, which is why the comparator's
spec rows grew from 56 s to 534 s on 8 cores and from 230 s to 961 s on 2.

An `offset` run took about 3.6 s of one core in the 2-core run of commit e2da50a
(127 runs in 230 s): the kit's models, 15 transients of 280 ns for the bisection
and the post script. The plan counted 4 s for the models alone. The benches run
with trtol = 1 and a step limit of 0.5 ns, which took less than half the time of
a 0.1 ns limit and found the same trip point within 0.02 LSB. A 1 ns limit at the
default trtol would have been faster still, but it moved the trip point of the
extracted cell by up to 1.5 LSB.

The 2-core run took 2,946 s, 49 minutes, inside the 60 minutes, and the 8-core
run 2,024 s.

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
