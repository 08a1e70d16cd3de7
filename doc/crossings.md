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
| msb_settle | ss_cold | 9.687 ns | at most 20 ns | met |
| msb_settle | ff_hot_low | 5.599 ns | at most 20 ns | met |
| msb_settle | ss_low_passives | 7.468 ns | at most 20 ns | met |
| msb_settle | ff_high_passives | 4.413 ns | at most 20 ns | met |
| track | ss_cold | 36.66 LSB | at most 0.5 LSB | missed |
| track | ff_hot_low | 0.5445 LSB | at most 0.5 LSB | missed |
| track | ss_low_passives | 0.6057 LSB | at most 0.5 LSB | missed |
| track | ff_high_passives | 0.3689 LSB | at most 0.5 LSB | met |
| droop | ss_cold | 0.093 LSB | at most 0.25 LSB | met |
| droop | ff_hot_low | 0.01606 LSB | at most 0.25 LSB | met |
| droop | ss_low_passives | 0.01548 LSB | at most 0.25 LSB | met |
| droop | ff_high_passives | 0.00737 LSB | at most 0.25 LSB | met |
| stress_worst | ss_cold vdd=1.32 | 1.615 V | at most 1.8 V | met |
| stress_worst | ff_hot_low vdd=1.32 | 1.498 V | at most 1.8 V | met |
| stress_worst | ss_low_passives vdd=1.32 | 1.508 V | at most 1.8 V | met |
| stress_worst | ff_high_passives vdd=1.32 | 1.584 V | at most 1.8 V | met |
| dnl_low | ff_hot, worst of 40 samples | -0.2353 LSB | at least -0.5 LSB | met |
| dnl_high | ff_hot, worst of 40 samples | 0.168 LSB | at most 0.5 LSB | met |

The crossings that miss stand in `signoff/pending`: track at ss_cold, track at ff_hot_low, track at ss_low_passives.
