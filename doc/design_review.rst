Design review
=============

The plan of Plumb was read in three rounds before the first cells were drawn.
The first round (R1 to R12) looked for failures of ordinary operation, of limits
and of budgets. The second (S1 to S4) read four cases of the sampler and the
split supplies, and the third (T1 to T4) read the revised sampler. A fourth
round (U1 to U5, and three smaller findings listed as U6 to U8) read the block,
the weights and the plans for the sampler, the agreement and the crossings
before the block was assembled. The fifth (V1 to V5) and sixth (W1 to W3) rounds
read the comparator, the front end, the views and the records of release 0.3
before any of them was drawn. The review of release 0.2 (X1 to X6) ran the
finished block and found the repairs that come before release 0.3, Y1 to Y3 were
found while the front end was built, and Y4 in its documents afterwards. This
table gives each finding with the case that fails, its severity, what was done
about it, and the test or run that covers it now. Where the part is not built
yet, the covering entry is the row of ``signoff/pending`` that holds it. Every
CI run prints that list, and no release is cut while it holds a row.

Severity is high where the block would miss its specification or where sign-off
could not notice a fault, medium where a figure would be measured wrongly, and
low where only a stretch figure or a report is affected.

The figures below name the run that made them. "The full run" is ``bash
.ci/run`` on a clean clone of commit 25ae776, which ends in ``signoff run
signoff/cdac10.toml``, and "the sizing run" is ``plumb size`` with no arguments,
which wrote ``records/cdac10.toml``. For V1 to V3 and W3, "the sizing run" is
``plumb size --comparator``, which wrote ``records/sar_comparator.toml``, and
"the comparator run" is ``signoff run signoff/sar_comparator.toml`` in ``bash
.ci/run`` on a clean clone of commit e2da50a, which added the comparator. For V5,
"the noise run" is the same signoff run in ``bash .ci/run`` on a clean clone of
commit 82fa7a0, which followed the noise bench. For Y1 and Y2, "the front-end
run" is ``signoff run signoff/sar_frontend.toml`` on the commit that added the
front end, and ``doc/cells.md`` (kickback canceller) gives the runs of every
attempt.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R1
     - A transmission gate on TOP cannot hold the top plate. At ff, 85 C and
       VIN = VREF an off pfet_01v8_lvt of L 0.35 um leaks about 190 nA per um,
       against 2.2 nA for the whole node.
     - High
     - The sampler ``cdac_sampler`` is a bootstrapped nfet_01v8_lvt of 3 x
       0.75 um with a half-width dummy, and no pfet touches TOP. The off switch
       leaks 0.201 nA at ff and 85 C.
     - Locked row ``droop`` (at most 0.024 LSB at 85 C in the full run);
       ``tests/test_droop_bench.py`` (0.0229 LSB by hand against 0.0239 LSB).
   * - R2
     - Nothing checked that the block samples at all. A switch shrunk until
       droop passes leaves 75% of a step on TOP after 200 ns at ss and -40 C.
     - High
     - The ``track`` bench samples 0, VREF and VREF/2, each after the other end
       of the range, on the extracted block, and reads TOP 50 ns after SAMPLE
       falls against VIN at the falling edge. The row holds at 0.237, 0.209
       and 0.286 LSB at tt, ss and ff, and the locked row ``track_cold`` at
       0.186 LSB at ss, -40 C and 1.08 V, after the attempts that
       ``doc/cells.md`` lists (see X1).
     - Locked rows ``track`` and ``track_cold``; ``tests/test_track_bench.py``
       (the settling tail at ss against the switch's resistance and the
       block's capacitance).
   * - R3
     - The droop bench tested the wrong inputs over the wrong time (1.1 VREF,
       0.1 VREF, a signed droop, a 1 us hold, the sample-to-hold step).
     - Medium
     - The ``droop`` bench samples 0, VREF/2 and VREF of the corner, applies the
       converged code (1023, 512 and 0), moves VIN to the other end of the range
       and takes the magnitude of the TOP change over 800 ns from 60 ns after the
       code.
     - Locked row ``droop`` at 85 C; ``tests/test_posts.py::test_droop_takes_the_largest_magnitude``.
   * - R4
     - The fault drop_sqrt could not be caught once the array is rebuilt. The
       patched bound grows Cu about 1000 times, and the drivers follow past the
       model's width bins, so every run is void.
     - High
     - ``make`` runs ``plumb size`` before it builds anything, and the
       committed ``records/cdac10.toml`` and ``.spice`` are held by
       ``[[rebuilt]]`` to the copies that this run writes. The fault
       ``drop_sqrt`` patches the lost square root into the bound, and the
       rebuilt record then differs. Driver devices are drawn in fingers of at
       most 4 um while a device takes at most 16 of them, and past that in
       fingers twice as wide, up to 50 um. The generator refuses a finger
       limit over 50 um. The weights-bench catch ``drop_sqrt_mc`` rebuilds
       the block from the patched bound and runs only with ``--release``.
       Row X5 gives what its runs saw.
     - Fault ``drop_sqrt`` (passes in the full run);
       ``tests/test_bound.py::test_two_more_bits_give_four_times_the_area``;
       fault ``drop_sqrt_mc`` with ``--release``, pending as
       ``plumb:fault:drop_sqrt_mc``.
   * - R5
     - CI did not fit 60 minutes on 2 cores (286 runs of 15 s each take 36
       minutes before DRC, extraction, rebuilds and tests).
     - Medium
     - ``.ci/run`` prints the time of each step, and the runs are counted, not
       timed.
     - ``doc/ci_times.md``.
   * - R6
     - The centroid check failed the plan's own placement. In a 32 x 32 core
       D0 and the terminating unit sit 0.71 pitch from the centre.
     - High
     - ``plumb array`` builds every group of two or more units from
       point-symmetric pairs, so each centroid is exactly at the core centre.
       D0 and the terminating unit are one diagonal of the four centre units
       and D1 the other. ``make check-layout`` reads the built GDS and holds
       every centroid to one database unit.
     - ``tests/test_array.py::test_every_group_centres_on_the_core``;
       ``tests/test_check_layout.py`` (a centroid one database unit off);
       ``make check-layout`` in ``.ci/run``.
   * - R7
     - The documents comparison would flag the worked example that it must
       reproduce. At 12 bits s_u is 0.260%, 30% off the documents' 0.37%,
       which is the pair sigma.
     - Medium
     - ``plumb documents`` compares the pair sigma, sqrt(2) s_u, and names the
       column so. At 12 bits it prints 0.368%, 7.37 um² and 14.7 fF against
       0.37%, 7.3 um² and 14.6 fF. The 8-bit and 10-bit rows differ by more
       than 10% and are flagged, and they are printed for reference only. The
       8-bit error budget adds to 0.51 LSB in root-sum-square, where the
       document states 0.55 LSB.
     - ``tests/test_documents.py``;
       ``tests/test_bound.py::test_twelve_bit_worked_example``.
   * - R8
     - Budgets were taken at nominal passives, not at the judged corners. At ss
       with cap high Cu is 8.09 fF, so settling needs under 1.39 kOhm, not 1.8.
     - High
     - ``plumb size`` measures the drawn unit in the kit's MIM model at each
       budget corner and sets every budget there. The sizing run on the fitted
       coefficient gives Cu of 6.372 fF at tt, 7.882 fF at ss with cap high
       and 5.084 fF at ff with cap low (1.635 um side). The D9 limit is then
       1075 Ohm on 2.683 pF with its wiring, and the driver is widened until it
       settles in 8.5 ns in its own transient. The sampler budgets are a switch
       under 2600 Ohm, 2.10 nA into TOP and 1.37 fC at turn-off. In the full
       run the D9 driver measures 317 Ohm down and 312 Ohm up at ss, and no
       driver passes 0.31 of its own limit (``driver_budget``).
     - ``tests/test_sizing.py`` (each budget and each corner's unit against a
       hand value); own rows ``msb_pull_down``, ``msb_pull_up``,
       ``driver_budget``, ``sizer_low`` and ``sizer_high``.
   * - R9
     - The fit could not notice a lost seed, because ngspice draws anew in
       each process without one.
     - Medium
     - Every deck of ``plumb fit`` sets ``.option seed=N``. The fit runs the
       first seed twice and stops unless its pairs repeat exactly, and it stops
       when any two seeds give equal pairs. The default fit (8 samples, 100
       pairs at sides of 1, 2, 4 and 8 um) gives 0.6576 %um for a pair, with
       a 95% interval of 0.6302 to 0.6832 %um, 0.989 times the stated term.
     - ``tests/test_fit.py::test_seed_that_does_not_repeat_fails`` and
       ``test_two_seeds_with_equal_draws_fail``;
       ``test_plain_tt_section_has_no_mismatch``; the default fit,
       ``records/mim_fit.toml``; the short fit of ``.ci/run``.
   * - R10
     - The area figure was below what the capm rules allow (about 13,700 um²
       for the 36 x 36 field against a 14,000 um² block).
     - Low
     - The stretch row is 15,000 um². ``plumb array`` prints the field area
       beside the least that separate plates allow. At the 1.635 um unit the
       36 x 36 field is 13,746 um² at a pitch of 3.115 um by 3.405 um, against
       12,575 um² at 3.115 um both ways, and the drawn ``cdac10_array`` with its
       buses is 14,752 um² in the full run. The block ``cdac10`` with the
       drivers in one row under the array and the sampler above it measures
       26,419 um² in the full run.
     - ``tests/test_array.py::test_pitch_follows_the_capm_rules``; stretch row
       ``area``, printed as missed in every run; pending ``plumb:stretch:area``.
   * - R11
     - Leakage during a weight measurement biases the mid step by about
       -0.16 LSB in an 80 ns window.
     - Medium
     - The ``weights`` bench switches each bit up and then back down alone
       and takes the mean of the two steps, so a drift of TOP cancels. Every
       read is taken 105 ns after its edge. Without mismatch at tt TOP comes
       back to within 1.6 uV (0.0014 LSB) of its start after D9 is switched
       up and down, and the mid step equals that of the AC bench within
       0.002 LSB.
     - ``tests/test_posts.py::test_weights_drift_cancels_in_the_bits``;
       ``tests/test_weights_bench.py``; locked rows ``dnl_low``, ``dnl_high``,
       ``inl_low``, ``inl_high``, ``carry_sign`` and ``mid_sigma`` (mid-step
       sigma 0.060 LSB at tt in the full run).
   * - R12
     - A slow driver would be clipped, not measured (45 to 55 ns under the
       fault eighth_switch).
     - Medium
     - The ``settle`` bench runs the extracted block for 400 ns and gives each
       edge of D9 a 200 ns window, and its post refuses an edge that is still
       moving in the last tenth of its window. The own bench ``drvsettle`` does
       the same for the D9 driver alone.
     - Locked row ``msb_settle`` (9.56 ns at ss in the full run); own rows
       ``msb_settle_vref_high`` and ``_low`` and ``msb_driver_settle``; fault
       ``eighth_switch`` (78.1 ns).
   * - S1
     - The bootstrapped switch sees up to 2.64 V from gate to TOP at 1.32 V on
       a full-scale step, because the gate jumps to VIN + VDD while TOP lags.
     - High
     - The gate is driven to VREF until a timer of a long nfet into a MIM
       releases the bootstrap's bottom plate (about 20 ns at ss), and the boost
       then ramps in from a bootstrap charged to VREF. The ``stress`` bench judges every device with 10 ps steps.
     - Own rows ``stress_worst`` (at most 1.553 V at 1.32 V in the full run)
       and ``stress_worst_cold`` (1.603 V at ss, -40 C and 1.32 V, the switch's
       Vgs at the start of the boost); ``tests/test_stress.py``.
   * - S2
     - With VREF above VDD the output pfets do not turn off (VREF 1.32 V, VDD
       1.08 V leaves 0.24 V of gate drive on the MSB pfet).
     - High
     - Every driver has a level shifter into the VREF domain and a buffer
       from it to the output stage. Gating the output stage from VDD (fault
       ``vdd_gate_drive``) moves the code-low plate of D9 by 15.8 LSB at ff,
       85 C, VDD 1.08 V and VREF 1.32 V in the full run.
     - Own rows ``split_vref_high`` and ``split_vref_low`` (under 3e-8 LSB in
       the full run), ``msb_driver_settle_vref_high`` and ``_low``; fault
       ``vdd_gate_drive``; pending ``plumb:split_supply:array``.
   * - S3
     - No bench measures the turn-off error. A 20 um stand-in held 1.65 to
       2.33 LSB low at tt, while the track row read TOP before the switch
       opened.
     - High
     - The track bench reads TOP as SAMPLE falls and 50 ns later, against VIN
       at the falling edge, and prints the turn-off step apart. ``plumb size``
       holds the switch and its half-width dummy to the 1.37 fC turn-off budget
       (0.470 fC per um, at most 2.92 um). The first layout coupled 1.6 fF from
       the switch gate's wiring to TOP and left TOP 0.44 LSB low at tt. With the
       gate pads 3.5 um off the TOP stubs and three fingers, the turn-off step
       at VIN = VREF is -0.237 LSB at tt and -0.286 LSB at ff.
     - Locked row ``track``; the figures ``turn_off_lsb`` and ``turn_off_*``;
       ``tests/test_posts.py::test_track_splits_the_error_at_the_falling_edge``.
   * - S4
     - The device-voltage check left out drain-to-source voltage. The upper
       nfet of a two-device gate pull-down reached 2.14 to 2.41 V for 120 to
       190 ps in a probe.
     - Medium
     - The stress bench judges |Vgs|, |Vgd|, |Vds| and both junctions of every
       sampler device at all times. The gate is discharged through one nfet in
       its own p-well on the bootstrap's bottom plate, after the plate has
       carried the gate down to VREF, so no two-device pull-down is needed.
     - Own rows ``stress_worst`` and ``stress_worst_cold``;
       ``tests/test_stress.py::test_drain_junction``.
   * - T1
     - A boost of 0.86 VDD leaves 5 mV for a preset of TOP to VCM, which a
       weak preset nfet cannot reach in 20 ns.
     - High
     - No preset. The gate ramp of S1 lets TOP follow the gate. Step cases
       start from the other end of the range, and ss at -40 C and 1.32 V is
       added to the stress runs.
     - Own rows ``stress_worst`` and ``stress_worst_cold``.
   * - T2
     - A rule on the gate-to-body voltage while the device has no channel
       fails a sound switch (1.92 V to 1.80 V for 12 to 24 ps at turn-off).
     - Medium
     - Vgs, Vgd and Vds are judged at all times, and Vgb only in
       accumulation.
     - ``tests/test_stress.py::test_gate_to_body_only_in_accumulation``.
   * - T3
     - A preset to VCM loads the comparator's reference with the previous
       sample (about 37 mV on a 10 kOhm source with 100 pF).
     - Medium
     - None needed. The plan has no preset and no VCM port on the CDAC, so
       the case cannot arise.
     - No longer applies.
   * - T4
     - The sampler budgets assumed VREF = VDD. VDD 1.08 V with VREF 1.32 V
       leaves 0.54 LSB of tracking error, and VREF 1.08 V shrinks the turn-off
       budget.
     - High
     - The bootstrap runs from VREF. ``plumb size`` sets the turn-off budget at
       VREF 1.08 V (1.37 fC in the sizing run). The track bench runs at both
       split pairs as own rows, which hold at 0.286 and 0.277 LSB.
     - ``tests/test_sizing.py::test_sampler_budgets``; own rows
       ``track_vref_high`` and ``track_vref_low``.
   * - U1
     - ``plumb agree`` had nothing to read, because signoff keeps only the rows
       and one sigma for ``mid_sigma``.
     - High
     - The ``weights`` post writes each sample's weights to
       ``build/weights/CORNER-seedSEED.csv``, and ``make signoff`` clears the
       folder first. ``plumb agree`` reads exactly the 40 tt files of the run.
     - ``tests/test_agree.py`` (39 and 41 files, a file of another corner, a
       garbled file); the ``agree`` step of ``.ci/run``.
   * - U2
     - The mid-scale INL prediction was sqrt(2) too high, and the prediction
       ignored the parasitic part of the extracted unit, so the ratio would fail
       about half the runs.
     - High
     - ``plumb agree`` predicts the mid-scale INL as
       sqrt(2^(N-1) (2^(N-1) - 1) / (2^N - 1)) s_u (16.0 s_u at 10 bits), and
       scales every prediction by the record's Cu over the extracted unit of the
       AC bench (6.37 of 6.79 fF, a share of 0.938).
     - ``tests/test_agree.py::test_inl_formula_matches_a_monte_carlo_of_unit_errors``;
       the ``agree`` step of ``.ci/run``.
   * - U3
     - ``eighth_switch`` could not build, because an eighth of the 2.935 um
       output nfet is under the 0.42 um minimum.
     - Medium
     - The patch draws both output devices at one eighth of the record's width,
       never under 0.42 um. The driver cell, its schematic and the block take
       the widths from one function, so the block still passes LVS.
     - Fault ``eighth_switch`` (``msb_settle`` 78.1 ns at ss in the run that
       added it).
   * - U4
     - A signed track error breaks the lone maximum of the track row.
     - Medium
     - The track post prints the largest magnitude of the errors of its four
       cases as ``error_lsb``, and each signed error under ``as_printed``.
     - ``tests/test_posts.py::test_track_takes_the_largest_magnitude`` (both
       signs, and cases just under and just over 0.5 LSB).
   * - U5
     - The input range of 0 to VREF is not reachable, because 228 fF from TOP
       to VSS shrinks the span of TOP.
     - Medium
     - The ``weights`` post prints ``span_lsb``. With the sampler it is 990.3
       at tt, 996.0 at ss and 983.0 at ff in the full run, so the input must stay
       within VREF/2 plus or minus 0.480 VREF. ``doc/cells.md`` and the release
       notes give the range.
     - ``tests/test_weights_bench.py::test_span_equals_the_bit_capacitance_over_the_total``.
   * - U6
     - The sampler's junction on TOP makes the floating-TOP weights move with the
       TOP voltage, so the equality with the AC bench holds only without it.
     - Low
     - The sampler moved the nominal mid step from -0.0477 to -0.0495 LSB and the
       span from 991.48 to 990.29, and the test allows those shifts beside its
       0.005 LSB and 0.5.
     - ``tests/test_weights_bench.py::test_charge_sharing_mid_step_equals_the_ac_bench``.
   * - U7
     - The crossings run no weights, although the code-low offset of D9 at ff
       and 85 C needs them.
     - Medium
     - ``make crossings`` runs 40 weights samples at ff, 85 C and 1.32 V beside
       the settle, track, droop and stress benches at the four crossings.
     - ``doc/crossings.md``; ``tests/test_crossings.py``.
   * - U8
     - ``plumb size`` with other options overwrote the committed default record,
       so a user trying another resolution broke the rebuilt check.
     - Low
     - Without ``-o``, only the default configuration writes
       ``records/cdac10.toml``. Any other writes a record under
       ``build/records/`` named for its options, such as
       ``build/records/cdac12-margin1.toml``.
     - ``tests/test_sizing.py::test_only_the_default_configuration_writes_the_committed_record``.
   * - V1
     - The offset-sized input pair on TOP bends the sampled charge. A 250 um²
       pair adds 330 to 520 fF that moves with TOP, and the sampled charge is
       nonlinear by 1.8 to 2.7 LSB.
     - High
     - ``plumb size --comparator`` caps the pair's gate area where the reset
       gate charge leaves its least-squares line by 0.4 LSB of the corner's
       charge. The cap is 34.3 um² a device, set at ff, where the array is
       smallest (47.5 um² at tt). The sizing run put the pair at the floor of
       31.1 um², whose charge is 0.36 LSB off its line at ff. The pair's
       common-source node is reset to VDD with its drains. The front end is
       judged by its conversion, not by a weights run (Y2 gives the front
       end's own bend).
     - ``tests/test_comparator_size.py`` (the window refuses a budget just
       under the one that opens it, and the ramp's charge against the gate
       capacitance of ``.op``), and rows ``conversion_error`` and
       ``conversion_cold``.
   * - V2
     - Kickback onto the floating TOP gives the converter an offset that no row
       measured (+25.3 LSB at tt with a bare 250 um² pair).
     - High
     - The common-source node is reset, and the pair is sized at the floor.
       The kickback row holds the change of a floating INP between the starts
       of decisions, 4.7e-5 LSB at worst in the comparator run. The sizing
       run still measured 93 fC (11.6 LSB of charge) drawn from INP at tt
       during the high phase, which the front end's offset_systematic rows
       judge. That charge gave the front end an offset of +6.6 to +15.7 LSB,
       and Y1 gives the fix.
     - Row ``kickback``, and rows ``offset_systematic_low``, ``_high`` and
       ``_cold``.
   * - V3
     - The offset aim was set in mV at 1.2 V while the rows are judged in each
       corner's LSB, so a design at the aim fails offset_3sigma about one time
       in ten at ss.
     - Medium
     - The sizer works at ss and aims the mean plus three sigma at 0.8 of the
       budget there (3.99 LSB in the sizing run). The comparator run measured
       -4.14 to 3.98 LSB at ss, and ``plumb agree --comparator`` put the tt
       sigma at 1.009 times the prediction.
     - Row ``offset_3sigma`` and ``make agree`` in CI.
   * - V4
     - The Verilog-A models could not be built as planned, because OpenVAF here
       refuses $fopen and $rdist_normal, ignores @(cross), drops the delay of
       transition() and crashes ngspice in absdelay().
     - Medium
     - The plan writes continuous-time modules whose values Plumb gives as
       instance parameters. Not built yet.
     - Pending ``plumb:verilog_a``.
   * - V5
     - The noise check was circular, because the hand sigma and the trrandom
       amplitude both come from S_in.
     - Medium
     - The noise bench holds S_in within a factor of 1.5 of 2 x 4kT gamma /
       gm1 with the latch nfets' shot noise, gm1 from the same analysis and
       gamma 1.46 from a one-device ``.noise`` of the pair's nfet at its bias.
       The long-channel 2/3 puts the hand figure 2.2 times low, because the
       kit's model gives the pair's finger 1.50 times 2qI at its bias.
       The noise run measured 0.96 to 1.00 of the hand density and a fitted
       sigma of 0.89 to 0.98 of the hand sigma, and ``noise`` at 0.120 LSB
       at ss.
     - Own rows ``noise_hand`` and ``noise_fit``, locked row ``noise``, and
       ``tests/test_comparator_noise.py``
       (``test_density_read_a_factor_of_two_wrong_leaves_the_hand_window``,
       ``test_gamma_is_the_kits_at_the_pairs_bias``,
       ``test_fit_recovers_a_planted_sigma``,
       ``test_a_source_twice_as_large_doubles_the_noise``).
   * - W1
     - Join and hold switches have no gate drive at VCM (23.9 MOhm at 0.54 V at
       ss, -40 C and 1.08 V).
     - High
     - None needed. The comparator has no join or hold switch.
     - No longer applies.
   * - W2
     - Diode loads give a preamplifier too little gain and pull the latch's
       common mode down.
     - High
     - None needed. The comparator has no preamplifier.
     - No longer applies.
   * - W3
     - A preamplifier recovers far too slowly after a large input (237 ns
       against a 20 ns window).
     - High
     - The comparator has no preamplifier, and its decision bench places each
       0.5 LSB input directly after a 0.49 VREF input of the other sign. The
       comparator run counted no wrong decision at tt, ss or ff.
     - Row ``wrong_decisions``.
   * - X1
     - The crossings of release 0.2 measured 15.5 LSB of tracking error at ss,
       -40 C and 1.08 V, and the row ``track`` stood at 0.48 LSB at ss. The pfet
       that joins the switch gate to the bootstrap was a regular-threshold
       device, and at -40 C the gate reached VIN + VREF only about 110 ns into
       the phase.
     - High
     - The joining pfet is a pfet_01v8_lvt, and the switch has a third finger.
       ``track_cold`` is met at 0.186 LSB and ``track`` at ss at 0.209 LSB, and
       the worst device voltage at ss, -40 C and 1.32 V fell from 1.786 V to
       1.603 V. ``doc/cells.md`` records the five attempts.
     - Locked row ``track_cold``; locked row ``track``; own row
       ``stress_worst_cold``; ``doc/crossings.md``.
   * - X2
     - The sizer assumed a boost of 0.985 VREF from the cell before layout,
       where the extracted block reaches about 0.93, so it sized the switch on
       an on-resistance that the block does not have.
     - Medium
     - The ``track`` bench prints the least boost of its cases as
       ``boost_share``, and ``plumb size`` takes 0.915, under the 0.917 that the
       extracted block gives at ss and -40 C. The window follows (at least
       1.92 um) and the switch is drawn in three fingers.
     - Own rows ``boost_share`` and ``boost_share_cold``;
       ``tests/test_posts.py::test_track_boost_against_the_sizer_row`` and
       ``test_track_takes_the_least_boost``.
   * - X3
     - Leaving the half-width dummy out moved ``track`` at ss only from 0.480
       to 0.485 LSB, so it seemed to take back nothing while it adds
       capacitance and leakage on TOP.
     - Low
     - The row at ss was set by the tracking error, which no dummy can touch.
       The track post now prints the turn-off step of each case apart, and the
       dummy, now half of three fingers, takes back 56% of the step at VIN = 0
       and 25% at VIN = VREF at ff. It is kept, and the sizer's charge deck
       includes it.
     - The figures ``turn_off_*`` of the ``track`` bench; ``doc/cells.md``
       (the dummy switch).
   * - X4
     - ``plumb size --bits 12`` stopped with "the switch budgets leave no width"
       and printed nothing else, so the bound was lost for every
       configuration whose sampler cannot be sized.
     - Medium
     - The command prints the bound, the carries and the drivers first, then
       both limits of the switch and the sampling phase that opens the window
       (``--sample-ns``), writes the record with the sampler unsized, and exits
       with status 3. At 12 bits the window opens at 492.7 ns (773.6 kS/s).
     - ``tests/test_sizing.py::test_twelve_bits_print_the_bound_and_write_a_partial_record``,
       ``test_fourteen_bits_at_margin_one_print_the_bound_and_write_a_partial_record``,
       ``test_documents_margin_two_example``,
       ``test_phase_just_over_the_opening_sizes_the_switch`` and
       ``test_phase_just_under_the_opening_leaves_it_unsized``.
   * - X5
     - The fault ``drop_sqrt_mc`` had not run since its build failed on widths
       kept to 6 digits.
     - High
     - The record keeps widths to 9 digits, and the generators now draw the
       patched block. Past 16 fingers a driver's fingers double up to 50 um,
       taps stand between finger groups, a buffer of more than 16 um of gate is
       tapered, large plates keep the wide-metal spacing, and the dummy switch
       is drawn in fingers within reach of its tap. The settle deck reads each
       edge from its own input edge, because a dip of BOT before the edge had
       been read as settling. Under the patch the block builds in 3 minutes
       (units of 56.9 um on a side, a D9 of 5,700 um nfet and 28,400 um pfet)
       and passes LVS and extraction (its DRC run was stopped unfinished after
       about 40 minutes), and the sizer finds D9 to D7 settled in 8.4 ns. The
       ``--release`` run stopped the fault at the time-out of signoff, as
       ``doc/ci_times.md`` gives. The fault's own command with 5 jobs gave
       ``mid_sigma`` 0.00264 LSB, far below 0.0556, against 0.00261 LSB that
       Plumb predicts for the patched unit.
     - Fault ``drop_sqrt_mc`` with ``--release``, pending as
       ``plumb:fault:drop_sqrt_mc``; the 5-job run in ``doc/ci_times.md``;
       ``tests/test_wide_block.py``;
       ``tests/test_sizing.py::test_fourteen_bits_at_margin_one_print_the_bound_and_write_a_partial_record``.
   * - X6
     - The settle hand figure (gate delay plus 6.93 R.C) missed ``msb_ns`` by
       27%, because the output stage starts the step in saturation.
     - Low
     - The hand figure takes the gate delay, a slew at the saturation current
       of the drawn fingers down to the knee, and the R.C tail from there. It
       gives 8.13 ns up and 8.71 ns down against 9.56 ns in the bench.
     - ``tests/test_settle_bench.py::test_msb_settling_against_gate_slew_and_tail``
       and ``test_each_edge_against_its_own_hand_figure``.
   * - Y1
     - The front end's offset was +13.03, +10.47, +15.74 and +6.57 LSB at tt,
       ss, ff and ss at -40 C, against -1 to 1 LSB. When CLK rises, the input
       pair's channels draw charge from the floating TOP while VCM's source
       takes up INN's share, and at sub-ns times TOP's capacitance sits in
       series with the bottom plates, so a capacitor on INN cancels only part
       of it.
     - High
     - The cell ``sar_kick_cancel`` holds a copy of one side of the pair with
       its gates on CLK and its source and drain on TOP, whose channel returns
       the charge at the same edge and tracks the pair over the corners. Its
       fingers are trimmed to 0.916 of the pair's for the cell's own CLK-to-TOP
       coupling. The front-end run measured +0.46, +0.37, +0.32 and -0.25 LSB.
       The canceller needs a CLK edge under 0.3 ns (a 0.5 ns edge gave -1.02
       LSB at ff), which the datasheet must state.
     - Rows ``offset_systematic_low``, ``_high`` and ``_cold``;
       ``tests/test_conversion.py::test_offset_follows_the_edge_charge_of_the_sizing_run``
       (the offset without the canceller against the sizer's edge charge);
       ``tests/test_kick_layout.py``; pending ``plumb:datasheet``.
   * - Y2
     - With the canceller alone, conversions in the upper half of the range came
       out 2 codes high at every corner, because its n+ junctions on TOP bend
       the charge against voltage (about 1 LSB off the line with the pair's
       gate).
     - High
     - A linearizer of 20 pfet fingers with source and drain on TOP and gate
       and body on VDD, always off, whose junctions and overlap have the
       opposite slope. The front-end run measured a conversion error of 0, 1,
       0 and 0 codes. The span falls to 940.6 LSB at tt, 5.0% under the
       block's own.
     - Rows ``conversion_error`` and ``conversion_cold``;
       ``tests/test_kick_layout.py``.
   * - Y3
     - The test that doubles the noise source failed in the CI run that landed
       issue 19, at a ratio of 2.445 against a window of 1.6 to 2.4. Each fit
       of 60 decisions an input has a standard error of about 7%, so a
       window of 20% was about two standard errors of the ratio.
     - Medium
     - The test runs the bench's own 100 decisions an input and judges the
       ratio within three of its standard errors, with that error held under
       0.25, so that a source left unscaled (ratio 1) or scaled as its square
       (ratio 4) still fails. A local run gave 2.064 +- 0.158. A source scaled
       by the square root of 2 would pass when the error is near its bound.
     - ``tests/test_comparator_noise.py::test_a_source_twice_as_large_doubles_the_noise``.
   * - Y4
     - The front end's documents gave the block's VIN range and omitted four
       failing conditions: VDD apart from VREF, soft VCM or VIN sources, and
       the first conversion after power-up.
     - High
     - Stated in ``doc/cells.md`` and the README.
     - No bench runs these cases.


Probe runs of the second round
------------------------------

The second round simulated nothing, so each case was checked by the shortest run
that shows it. Cases 1, 3 and 4 concern the sampler, which is not built, so they
were run by ``benches/probes/run.sh`` on a stand-in: a
sky130_fd_pr__nfet_01v8_lvt switch with an ideal bootstrap battery and an ideal
array capacitor. Case 2 was run on the extracted drivers by ``signoff run``.

.. list-table::
   :header-rows: 1
   :widths: 6 14 80

   * - Case
     - Verdict
     - What the run showed
   * - S1
     - Holds
     - Peak gate-to-TOP of 2.34 V for a 20 um switch and 2.62 V for a 1 um
       switch at ff, -40 C and 1.32 V, and 2.23 V and 2.39 V at tt and 1.2 V.
       The stand-in also shows 2.64 V from the boosted gate to the body for the
       whole tracking phase.
   * - S2
     - Held, fixed
     - With the output stage gated from VDD, the code-low bottom plate of D9
       moved by 10.1 LSB at ff, 85 C, VDD 1.08 V and VREF 1.32 V, in the run
       that added the level shifters.
   * - S3
     - Holds
     - With a 20 um switch at tt and 1.2 V, TOP holds 1.65, 1.99 and 2.33 LSB
       below VIN at VIN = 0, 0.6 and 1.2 V, read 5 ns after a 0.2 ns gate
       fall. About 0.6 to 1.4 LSB of it comes after the channel cuts off.
   * - S4
     - Holds in part
     - The upper nfet peaks at 2.26 to 2.41 V at ff, -40 C and 1.32 V, and at
       2.14 to 2.25 V at tt, above 1.8 V for 120 to 190 ps on every release.
       It also sits at 1.4 to 1.6 V during the whole tracking phase.
