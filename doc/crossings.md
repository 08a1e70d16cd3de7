<!-- Written by python3 -m plumb.crossings (make crossings); run it again rather than editing this file -->

# Crossings

The locked corners move process, passives, temperature and supply together. The runs below
cover the crossings that they leave out, on the extracted blocks. `make crossings` starts them
outside CI, once per release, and writes this file. To write it again from earlier runs without
simulating, give the values.csv of each run to `--values` (cdac10) and `--comparator-values`
(sar_comparator).

| Corner | Process | VDD | Temperature | Passives |
|---|---|---|---|---|
| ss_cold | ss | 1.08 V | -40 C | high |
| ff_hot_low | ff | 1.08 V | 85 C | low |
| ss_low_passives | ss | 1.08 V | 85 C | low |
| ff_high_passives | ff | 1.32 V | -40 C | high |
| ff_hot | ff | 1.32 V | 85 C | low |

## cdac10

The block is run at the four crossings, and the weights get one Monte Carlo at ff, 85 C and
1.32 V, where the split bench puts the code-low plate of D9 highest.
Every figure in this table comes from one run of `signoff sim signoff/crossings.toml settle track droop stress weights`.

| Row | Corner | Figure | Limit | Verdict |
|---|---|---|---|---|
| msb_settle | ss_cold | 9.438 ns | at most 20 ns | met |
| msb_settle | ff_hot_low | 5.599 ns | at most 20 ns | met |
| msb_settle | ss_low_passives | 7.469 ns | at most 20 ns | met |
| msb_settle | ff_high_passives | 4.413 ns | at most 20 ns | met |
| track | ss_cold | 0.1864 LSB | at most 0.5 LSB | met |
| track | ff_hot_low | 0.2954 LSB | at most 0.5 LSB | met |
| track | ss_low_passives | 0.2822 LSB | at most 0.5 LSB | met |
| track | ff_high_passives | 0.1993 LSB | at most 0.5 LSB | met |
| droop | ss_cold | 0.05161 LSB | at most 0.25 LSB | met |
| droop | ff_hot_low | 0.02444 LSB | at most 0.25 LSB | met |
| droop | ss_low_passives | 0.01672 LSB | at most 0.25 LSB | met |
| droop | ff_high_passives | 0.008121 LSB | at most 0.25 LSB | met |
| stress_worst | ss_cold vdd=1.32 | 1.603 V | at most 1.8 V | met |
| stress_worst | ff_hot_low vdd=1.32 | 1.502 V | at most 1.8 V | met |
| stress_worst | ss_low_passives vdd=1.32 | 1.532 V | at most 1.8 V | met |
| stress_worst | ff_high_passives vdd=1.32 | 1.59 V | at most 1.8 V | met |
| dnl_low | ff_hot, worst of 40 samples | -0.2051 LSB | at least -0.5 LSB | met |
| dnl_high | ff_hot, worst of 40 samples | 0.09083 LSB | at most 0.5 LSB | met |

## sar_comparator

The offset gets a Monte Carlo of 40 samples at ff, 85 C and 1.08 V, and offset_3sigma is the
mean minus and plus three sigma of those samples as signoff computes them. The decision time and
the wrong decisions are run at the four crossings. The cell holds no kit resistor or capacitor,
so a crossing that differs from a locked corner only in its passives repeats that corner's figures.
Every figure in this table comes from one run of `signoff sim signoff/crossings_comparator.toml offset decision`.

| Row | Corner | Figure | Limit | Verdict |
|---|---|---|---|---|
| offset_low | ff_hot_low, worst of 40 samples | -2.512 LSB | at least -5 LSB | met |
| offset_high | ff_hot_low, worst of 40 samples | 2.496 LSB | at most 5 LSB | met |
| offset_3sigma | ff_hot_low, 3sigma of 40 samples | -4.103 to 3.903 LSB | at least -5, at most 5 LSB | met |
| decide | ss_cold | 16.71 ns | at most 20 ns | met |
| decide | ff_hot_low | 2.783 ns | at most 20 ns | met |
| decide | ss_low_passives | 4.49 ns | at most 20 ns | met |
| decide | ff_high_passives | 1.458 ns | at most 20 ns | met |
| wrong_decisions | ss_cold | 0 decisions | at most 0 decisions | met |
| wrong_decisions | ff_hot_low | 0 decisions | at most 0 decisions | met |
| wrong_decisions | ss_low_passives | 0 decisions | at most 0 decisions | met |
| wrong_decisions | ff_high_passives | 0 decisions | at most 0 decisions | met |

Every crossing meets its limit.
