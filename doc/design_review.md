# Design review

The plan of Plumb was reviewed twice. This table names each finding of the first
review (R1 to R12) with the test or run that covers it now, or with the row of
`signoff/pending` that holds it until its part is built. A pending row is printed
by every CI run and blocks every release.

## First review

| ID | Finding | Covered by |
|---|---|---|
| R1 | A transmission gate cannot hold the top plate, so the sampler must be a bootstrapped nfet_01v8_lvt with no pfet on TOP, and its device voltages must be printed by an own bench. | Not built. Pending rows `plumb:sampler`, `plumb:sampler:device_voltages`, `cdac10:spec:track` and `cdac10:spec:droop`. |
| R2 | Nothing checked that the block samples at all. | Not built. The locked row `track` is run by every `signoff run` and fails, and it stands as `cdac10:spec:track`. |
| R3 | The droop bench tested the wrong inputs over the wrong time. | Not built. Pending row `cdac10:spec:droop`, whose bench must use 0, VREF/2 and VREF of the corner, the magnitude of the change over 800 ns, from the settled code. |
| R4 | The drop_sqrt fault could not be caught once the array is rebuilt. | Partly. The driver generator draws every device in fingers of at most 50 um and refuses a wider finger (`tests/test_driver_tcl.py`). The faults stand as `plumb:fault:drop_sqrt` and `plumb:fault:drop_sqrt_mc`. |
| R5 | CI did not fit 60 minutes on 2 cores. | `.ci/run` prints the time of each step; `doc/ci_times.md` sets them beside the plan's table. |
| R6 | The centroid check failed the plan's own placement. | Not built. Pending rows `plumb:array` and `plumb:check_layout`. |
| R7 | The documents comparison would flag the worked example that it must reproduce. | Not built. Pending row `plumb:documents`. |
| R8 | Budgets were taken at nominal passives, not at the judged corners. | The D9 driver rows `msb_pull_down` and `msb_pull_up` are judged at ss, 1.08 V and 85 C against 1.39 kOhm, and `msb_driver_settle` loads the driver with the kit's MIM model, so the load is 8.09 fF a unit at ss with cap high. `plumb size` itself stands as `plumb:bound`. |
| R9 | The fit could not notice a lost seed. | Not built. Pending row `plumb:fit`. |
| R10 | The area figure was below what the capm rules allow. | Not built. The stretch row stands as `plumb:stretch:area`, because signoff only notes a stretch row of a block with no layout. The area of each drawn cell is printed by every run (`cdac_drv_d9.area_um2`). |
| R11 | Leakage during a weight measurement biases the mid step. | Not built. Pending rows `cdac10:spec:mid_sigma` and the other weights rows. |
| R12 | A slow driver would be clipped, not measured. | The own bench `drvsettle` gives each edge of the D9 driver a 200 ns window, four times the 45 to 55 ns of an eighth-size switch. The locked settle bench stands as `cdac10:spec:msb_settle` and `plumb:fault:eighth_switch`. |

## Second review

The second review read the plan and the specification and simulated nothing. Each
of its four cases was checked by the shortest simulation that shows it. Cases 1, 3
and 4 concern the sampler, which is not built, so they were run by
`benches/probes/run.sh` on a stand-in: a sky130_fd_pr__nfet_01v8_lvt switch with an
ideal bootstrap battery and an ideal array capacitor. Case 2 was run on the
extracted drivers by `signoff run`.

| Case | Finding | Verdict | What the run showed | Covered by |
|---|---|---|---|---|
| 1 | A bootstrapped switch sees more than 1.8 V from gate to TOP on a full-scale input step, because the gate jumps to VIN + VDD before TOP follows. | Holds | Peak gate-to-TOP of 2.34 V for a 20 um switch and 2.62 V for a 1 um switch at ff, -40 C and 1.32 V; 2.23 V and 2.39 V at tt and 1.2 V. The stand-in also shows 2.64 V from the boosted gate to the body for the whole tracking phase. | Not built. Pending row `plumb:sampler:gate_stress`. |
| 2 | With VREF above VDD, an output pfet gated from the VDD domain does not turn off. | Held, fixed | Each driver now has a level shifter into the VREF domain. Gating the output stage from VDD instead (the fault `vdd_gate_drive`) moves the code-low bottom plate of D9 by 10.1 LSB at ff, 85 C, VDD 1.08 V and VREF 1.32 V. | Own rows `split_vref_high`, `split_vref_low`, `msb_driver_settle_vref_high` and `msb_driver_settle_vref_low`; fault `vdd_gate_drive`. Runs of the array at split supplies stand as `plumb:split_supply:array`. |
| 3 | No bench measures the error made when the sampling switch opens. | Holds | With a 20 um switch at tt and 1.2 V, TOP holds 1.65, 1.99 and 2.33 LSB below VIN at VIN = 0, 0.6 and 1.2 V, read 5 ns after a 0.2 ns gate fall. About 0.6 to 1.4 LSB of it comes after the channel cuts off. | Not built. Pending row `plumb:sampler:turn_off`. |
| 4 | The upper nfet of a two-transistor bootstrap pull-down sees more than 1.8 V from drain to source when SAMPLE falls. | Holds in part | The upper nfet peaks at 2.26 to 2.41 V at ff, -40 C and 1.32 V, and at 2.14 to 2.25 V at tt, above 1.8 V for 120 to 190 ps on every release. That is less than the 2.6 V that the review estimated. It also sits at 1.4 to 1.6 V during the whole tracking phase. | Not built. Pending row `plumb:sampler:device_voltages`. |
