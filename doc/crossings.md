<!-- Written by python3 -m plumb.crossings (make crossings); run it again rather than editing this file -->

# Crossings

The locked corners move process, passives, temperature and supply together. The runs below
cover the crossings that they leave out, on the extracted block, and one Monte Carlo of the
weights at ff, 85 C and 1.32 V, where the split bench puts the code-low plate of D9 highest.
Every figure comes from one run of `signoff sim signoff/crossings.toml settle track droop stress weights`, which `make crossings` starts.

| Corner | Process | VDD | Temperature | Passives |
|---|---|---|---|---|
| ss_cold | ss | 1.08 V | -40 C | high |
| ff_hot_low | ff | 1.08 V | 85 C | low |
| ss_low_passives | ss | 1.08 V | 85 C | low |
| ff_high_passives | ff | 1.32 V | -40 C | high |
| ff_hot | ff | 1.32 V | 85 C | low |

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

Every crossing meets its limit.
