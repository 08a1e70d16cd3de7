# CI step times

`.ci/run` prints the time of each step. The times below come from `bash .ci/run`
on fresh clones of commit e2da50a with an empty `HOME`, once on all 8 cores of
the machine and once held to 2 cores by `taskset -c 0,1`. Both ended with rc 0:
cdac10 in SIGNOFF PASS, and sar_comparator in SIGNOFF OPEN with only its
pending noise row open. The times are set beside the plan's budget for release
0.3. The plan's lines for the front end and for the 8-bit and low-area arrays
have nothing to run yet.

| Step | Plan, 8 cores | Plan, 2 cores | Now, 8 cores | Now, 2 cores | What runs now |
|---|---|---|---|---|---|
| installs | 3 min | 3 min | 23 s | 24 s | the virtual environment and the Python packages |
| build | 2 min | 3 min | 90 s | 95 s | `plumb size` and `plumb size --comparator` (its trip point, gate charge and kickback decks), Magic and xschem for fifteen cells, then `make check-layout` |
| tests and the short fit | 3 min | 6 min | 188 s + 8 s | 242 s + 12 s | 929 pytest tests, some of which run Magic, ngspice, `plumb size` or `signoff sim`, then `make fit-short` |
| cdac10: drc, lvs, pex | 1 min | 2 min | 11 s | 35 s | fourteen cells |
| cdac10: spec rows | 4 min | 12 min | 190 s | 557 s | 160 `weights` samples, the `track`, `droop`, `settle`, `energy` and `stress` benches and the own rows |
| cdac10: faults | 15 min | 20 min | 579 s | 639 s | `msb_short` (a rebuild and 120 `weights` runs), `eighth_switch`, `vdd_gate_drive`, `drop_sqrt`, `no_dummy_ring` and `fit_drop_sqrt`; `drop_sqrt_mc` runs only with `--release` |
| sar_comparator: drc, lvs, pex, rows and pair_quarter | 9 min | 13 min | 177 s | 514 s | 120 `offset` runs, 4 `decision` runs and 3 `kickback` runs (56 s and 230 s), then `pair_quarter`, a rebuild and 120 `offset` runs with and without the patch (116 s and 278 s) |
| front end | 2 min | 3 min | | | not built |
| 8-bit and low-area arrays | 2 min | 4 min | | | not built |
| signoff, whole | | | 942 s | 1705 s | both configurations, one after the other |
| `make agree` | | | 3 s | 3 s | the 40 tt weight files and the 40 tt offsets of the run |
| total | 41 min | 66 min | 1254 s | 2081 s | |

An `offset` run took about 3.6 s of one core in the 2-core run (127 runs in
230 s): the kit's models, 15 transients of 280 ns for the bisection and the post
script. The plan counted 4 s for the models alone. The benches run with
trtol = 1 and a step limit of 0.5 ns, which took less than half the time of a
0.1 ns limit and found the same trip point within 0.02 LSB. A 1 ns limit at the default trtol would have been faster still, but it
moved the trip point of the extracted cell by up to 1.5 LSB.

The 2-core run took 2,081 s, 35 minutes, inside the 60 minutes, and the 8-core
run 1,254 s.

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
