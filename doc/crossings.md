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
| msb_settle | ss_cold | 9.485 ns | at most 20 ns | met |
| msb_settle | ff_hot_low | 5.599 ns | at most 20 ns | met |
| msb_settle | ss_low_passives | 7.469 ns | at most 20 ns | met |
| msb_settle | ff_high_passives | 4.413 ns | at most 20 ns | met |
| track | ss_cold | 15.51 LSB | at most 0.5 LSB | missed |
| track | ff_hot_low | 0.2895 LSB | at most 0.5 LSB | met |
| track | ss_low_passives | 0.2912 LSB | at most 0.5 LSB | met |
| track | ff_high_passives | 0.1957 LSB | at most 0.5 LSB | met |
| droop | ss_cold | 0.07724 LSB | at most 0.25 LSB | met |
| droop | ff_hot_low | 0.01607 LSB | at most 0.25 LSB | met |
| droop | ss_low_passives | 0.01645 LSB | at most 0.25 LSB | met |
| droop | ff_high_passives | 0.007313 LSB | at most 0.25 LSB | met |
| stress_worst | ss_cold vdd=1.32 | 1.786 V | at most 1.8 V | met |
| stress_worst | ff_hot_low vdd=1.32 | 1.55 V | at most 1.8 V | met |
| stress_worst | ss_low_passives vdd=1.32 | 1.581 V | at most 1.8 V | met |
| stress_worst | ff_high_passives vdd=1.32 | 1.785 V | at most 1.8 V | met |
| dnl_low | ff_hot, worst of 40 samples | -0.2627 LSB | at least -0.5 LSB | met |
| dnl_high | ff_hot, worst of 40 samples | 0.1963 LSB | at most 0.5 LSB | met |

The crossings that miss stand in `signoff/pending`: track at ss_cold.
