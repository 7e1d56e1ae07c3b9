Design review
=============

The plan was reviewed against the specification before design work began, by reading and hand calculation only. Each fault below was shown with a failing case and changed the plan. The output common-mode loop, added while building, changed the architecture and was reviewed the same way, against the specification, the architecture and the change alone, with small ngspice runs of the review's own; DR10 is its finding. The first whole circuit was reviewed again against its netlists, benches and sign-off run, with benches of the review's own; DR11 to DR18 are its findings. The mixer with its core drawn and extracted was reviewed once more, with single-corner runs and a mutation run of the measurement tests of the review's own; DR19 to DR26 are its findings. The plan's sections on the reference range, power-down and the I/Q pair were reviewed by reading and hand calculation; DR28 is the finding that this circuit covers, and DR27 and DR29 to DR31 belong to the I/Q pair, which is not built yet. The mixer with the reference range and power-down was reviewed again with single-corner runs and a mutation run of the measurement code of the review's own; DR37 to DR43 are its findings. The last column names the test or run of this project that covers each row, and what it showed with the core drawn and extracted.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - At -12 dBm the RF current reaching a quad pair exceeded its 0.4 mA bias, so the quad cut off for part of each RF cycle and the gain and P1dB rows could not be met together.
     - serious
     - Quad DC current at least 1/0.75 of the peak RF current that reaches it (0.8 mA of 2.0 mA), load drop 0.45 V.
     - Compression bench at tt, row p1db: 0.56 dB in the sign-off run of 2026-12-25 before the reference-range rework, core extracted. The quad_current bench reads the channel current of every quad finger of the extracted core at -12 dBm (stretch row quad_current, above zero): in the same run a pair carries 0.64 to 0.88 mA at DC over the five corners and at least 0.0004 mA at the RF peaks (ss_cold), so the quad carries less than the 0.8 mA of the fix at slow and hot corners and a pair comes close to cutting off at ss_cold. The compression row still holds with 0.44 dB to spare.
   * - DR2
     - With the LO on, the RF drains follow the LO peaks. At ss_cold the quad gates peaked past 1.32 V with 0.33 V of LO, and the conducting quad device was left about 20 mV.
     - serious
     - LO port drives the quad through a cmim divider, gate levels from replicas, headroom closed with the LO on.
     - Headroom bench at every corner, project row quad_gate_peak at most 1.32 V: worst 1.238 V at ss_cold in the sign-off run of 2026-12-25 before the reference-range rework, and 1.303 V at ss_cold with the supply at 1.26 V (project row quad_gate_peak_high_supply, DR15). The least quad drain-source voltage (stretch row) is 0.073 V at ff_hot and misses its 0.12 V budget (signoff/pending).
   * - DR3
     - gm falls 10 to 20% at 85 C. With slow transistors, low-sheet rppd, 85 C and 1.14 V the gain fell by up to 3.2 dB, and the first corners never paired those.
     - serious
     - ss_hot pairs slow transistors with low-sheet resistors, and the crossings are run once outside CI.
     - Conversion bench at ss_hot in CI: 7.78 dB worst (5.15 GHz) in the sign-off run of 2026-12-25 before the reference-range rework, core extracted. The crossings run with the core drawn (doc/crossings.md) covers the other pairings: at least 7.92 dB at every crossing (sf_hot_lowsupply, 5.15 GHz).
   * - DR4
     - A tail at 0.12 V drain-source mirrored from a diode reference lost 21% of its current at 85 C, and the quad current, the difference of tail and bleed, fell from 0.40 to 0.09 mA.
     - serious
     - Tail and sink references are replica legs at the drain voltage of the device they mirror. The bleed replica leg was replaced while building by an output common-mode loop that sets the bleed, so the tail error no longer reaches the load drop (doc/design_notes.rst).
     - Bias-loop and start-up benches at every corner: the tail replica loop keeps 88 degrees and 22.1 dB of loop gain at worst, and start-up settles with a supply current at rest of 5.7 to 6.9 mA. The tail current itself cannot be probed on the extracted core; the load drop is held by the common-mode loop within 4.4 mV of its reference (row load_cm_error) in the sign-off run of 2026-12-25 before the reference-range rework.
   * - DR5
     - The plan's noise shares scaled to ss_hot gave 16.25 dB SSB, over the 16 dB limit.
     - serious
     - gm_eff raised, bleed degenerated, source resistors held at 290 K in the noise run.
     - Noise bench at every corner: 15.44 dB at ss_hot in the sign-off run of 2026-12-25 before the reference-range rework, core extracted, and at most 15.35 dB at the crossings. It needed the degeneration lowered to 5 ohm (doc/design_notes.rst).
   * - DR6
     - Quad threshold mismatch charges the RF drain capacitance unequally each LO cycle, which alone gave 5.6 mV of offset sigma for a quad sized for the plan's share.
     - serious
     - Quad at least 25 um wide, RF drain at most 130 fF, followers at least 20 um2.
     - Offset bench, 30 samples: sigma 2.84 mV in the sign-off run of 2026-12-25 before the reference-range rework. A one-off run of the same bench at tt on the first circuit, 30 samples, with the MOS and rppd mismatch of every block but the quad switched off, gave 2.38 mV: the quad's share, within its 3 mV budget. The quad is 32 um wide. The RF drain is 172 to 175 fF on the extracted core (drain_cap bench, stretch row), above its budget (signoff/pending).
   * - DR7
     - A model fitted on separate block runs reads 1.9 to 2.9 dB above the transistors, because the share of RF current reaching the quad arises only where pair, bleed and quad meet at 5 GHz.
     - serious
     - Model transconductance fitted on the joined core at the RF frequency, with an RF roll-off.
     - Model bench at every corner, row model_agreement: the model reads 0.09 to 0.27 dB above the transistors at 5.1 GHz (sign-off run of 2026-12-25 before the reference-range rework, core extracted). A first fit that took the load from the held state read 0.44 dB high at tt (doc/design_notes.rst).
   * - DR8
     - Common-mode ripple at 2 f_LO on the quad sources reaches the RF source 35 to 41 dB below the LO, so a total-power isolation figure would fail.
     - moderate
     - Isolation is the power at f_LO only, with the 2 f_LO power printed beside it.
     - Isolation bench, 10 samples at tt: at least 72.8 dB at f_LO in the sign-off run of 2026-12-25 before the reference-range rework, core extracted. The 2 f_LO power is printed beside it.
   * - DR9
     - The CI estimate left out the planted faults, which rerun their row at every corner and sample.
     - moderate
     - Circuit faults aim at single-run rows and the fault phase is in the CI budget.
     - Circuit faults aim at single-run rows: lo_gate_tied (the core takes the positive LO line on both LO inputs, in the top level, since the drawn core's own schematic only feeds LVS) at function_tt, one run, and cmfb_inverted at cmfb_feedback_sign, five runs of a short ac bench. The layout fault tie_row_dropped aims at the own LU.b row, one run. The README records the time of one whole CI run.
   * - DR10
     - Review of the output common-mode loop added while building. At slow transistors, 85 C, 1.14 V and high-sheet rppd the bleed gates must sit near 0.05 V; the amplifier's NMOS output device is then in triode, the loop gain falls to 0.9 dB and the output common mode sits 65 mV low, and with the tail 4% high the loop holds nothing. Shown by the review's own operating-point and ac runs on a simplified core (schematic). The same review found the sense-resistor cost stated as 0.06 dB where it is 0.12 dB.
     - serious
     - An NMOS follower between the amplifier output and the bleed gates keeps the amplifier's output near 0.4 to 0.8 V, with the dominant-pole capacitor at the amplifier output. The comment was corrected.
     - cmfb_loop bench at every corner in CI, locked row cmfb_stability at least 45 degrees: 55.8 to 74.6 degrees, and 34.1 to 41.9 dB of loop gain, in the sign-off run of 2026-12-25 before the reference-range rework; at least 54.9 degrees at every crossing. The loop's range at slow corners was restored later (DR14). The start-up bench ramps supply and reference from zero at every corner (row startup).
   * - DR11
     - The gain row kept 0.98 dB at ss_hot, 5.15 GHz, on the schematic, and each fF on an RF drain costs about 0.014 dB there, before any layout wiring.
     - serious
     - Margin recovered before drawing: degeneration 12.5 to 5 ohm, the core's estimated wire loads dropped, RF drain nets drawn shortest with the quad sources on the pair drain lines (doc/design_notes.rst).
     - Rows gain (datrix.toml) and core_gain (core.toml) at every corner and frequency on the extracted core: 7.78 dB worst at ss_hot, 5.15 GHz, in the sign-off run of 2026-12-25 before the reference-range rework (8.22 dB with the core from its schematic). The drain_cap bench on the extracted core reads 172 to 175 fF (stretch row, signoff/pending).
   * - DR12
     - The noise estimate kept 0.16 dB at ss_hot, the layout capacitance lowers the RF current that reaches the quad, and the table of contributions predated the common-mode loop.
     - serious
     - Margin recovered with the lower degeneration; the contribution run repeated with the loop in place and the core extracted.
     - Row nf at every corner on the extracted core: 15.44 dB worst at ss_hot in the sign-off run of 2026-12-25 before the reference-range rework. The contributions are recorded by ``make noise-contributions`` in doc/noise_contributions.md (doc/noise.rst).
   * - DR13
     - The crossed-loop fault was caught only because the loop latched and a measure failed, and the loop was opened with the bleed-gate load on one side only.
     - serious
     - The cmfb_loop bench opens the loop at the tie by double injection (voltage and current), so both sides stay loaded, and prints the low-frequency loop gain and the sign of the feedback; the formula is checked on a loop of known gain in pytest.
     - Project rows cmfb_loop_gain (at least 20 dB) and cmfb_feedback_sign (+1) at every corner: 34.1 dB and +1 at worst in the sign-off run of 2026-12-25 before the reference-range rework. The fault cmfb_inverted reads -1 and fails cmfb_feedback_sign on its figure.
   * - DR14
     - The loop sat near the end of its range at slow corners (bleed gates at 24 mV at ss_cold), and nothing in CI showed that it still held the load drop.
     - serious
     - Bleed degeneration 150 to 100 ohm for range, and a cascoded sink mirror in the loop's amplifier after the new row showed 15 mV of error at ff_cold (doc/design_notes.rst).
     - Project row load_cm_error (within 15 mV) at every corner: 0.9 to 4.4 mV in the sign-off run of 2026-12-25 before the reference-range rework, and within 8.5 mV at the crossings. The bleed gates sit at 0.11 V at ss_cold (conversion bench, bleed_gate_v). The IF buffer sinks stay saturated at ss_cold (0.33 V against 0.15 V, one-off operating-point run).
   * - DR15
     - Crossings that failed were mended but neither kept as rows nor listed, and stretch misses seen only at the crossings were not on the pending list.
     - serious
     - The lock's fifth corner ff_hot, a project row on the quad gate peak at ss_cold and 1.26 V, and the crossings' stretch misses listed in signoff/pending.
     - Every row at ff_hot in the sign-off run of 2026-12-25 before the reference-range rework; quad_gate_peak_high_supply 1.303 V against 1.32 V. The crossings run with the core drawn meets every row that is not a stretch row (doc/crossings.md).
   * - DR16
     - The 10 ns settle was about one time constant of the common-mode loop at ss_hot, so the IF common mode drifted by up to 10 mV in the window.
     - moderate
     - Settling lengthened to 30 ns before the 20 ns window, and the drift printed by the conversion bench.
     - Project row if_cm_drift (within 1 mV) at every corner: -0.55 to 0.25 mV in the sign-off run of 2026-12-25 before the reference-range rework.
   * - DR17
     - The rppd noise check was bounded by nothing, and no test pinned the source temperature, the sign of the switching factor or the polarity of the quad hold.
     - moderate
     - A row on the rppd noise ratio and tests that pin the three constants.
     - Project row rppd_noise (0.9 to 1.1) at every corner: 1.000 in the sign-off run of 2026-12-25 before the reference-range rework; pytest (tests/test_noise.py).
   * - DR18
     - The top-level netlist was typed three times, and the noise deck's copy lacked the wire loads of the top level.
     - moderate
     - One source: ``datrix_open`` in spice/datrix.spice holds every block but the IF buffer with the loop nodes brought out, ``datrix`` wraps it and ties the loops, and the loop benches and the noise deck instantiate it.
     - The noise, cmfb_loop and bias_loop benches simulate the top level's own nets and wire loads; pytest checks that the noise deck ties both loops.
   * - DR19
     - The quad gate level was 50 uA of iref through 7.5 kohm of rppd plus a gate-source voltage. At ss_cold and 1.26 V the gate peak read 1.339 V with iref at 120 uA and 1.336 V with the LO 1 dB hot, past 1.32 V.
     - serious
     - The LO gate leg takes its current from the supply less a PMOS source-gate voltage over an rppd, mirrored into a narrow quad replica, so the level has no iref term and rises 0.53 V per volt of supply at ss_cold as before. The LO coupling cmim is 17 um instead of 20 um. The datasheet states the iref and LO ranges (doc/design_notes.rst, "Gate level and loop range over the reference current and LO drive").
     - Project row quad_gate_peak_tolerance at ss_cold, 1.26 V, iref 120 uA and +1 dBm: 1.293 V in the CI run of 2026-12-25 (1.373 V with the old leg, one-off run). The crossings run repeats it at every crossing (doc/crossings.md).
   * - DR20
     - The tail follows iref while the common-mode loop pins the quad current, so the bleed absorbs the whole tail error. At slow, 85 C, 1.14 V, high-sheet rppd with iref at 120 uA the loop ran out of range and the load common mode missed its reference by 41.6 mV.
     - serious
     - Bleed PMOS 0.13 um long instead of 0.2 um for range; in the loop a 3 kohm pull-down, a 2.9 pF dominant pole, a 40 um follower and 8 um PMOS loads for gain and margin at both ends of iref.
     - Project rows load_cm_error_iref (-0.004 to 9.3 mV), cmfb_loop_gain_iref (at least 37.2 dB), cmfb_stability_iref (at least 56.4 degrees), bias_loop_gain_iref (at least 21.1 dB), bias_stability_iref (at least 88.1 degrees) and startup_iref (at most 1.02 us) at every corner with iref at 80 and 120 uA, CI run of 2026-12-25. At the crossings every row is met but the tail loop gain with iref at 80 uA at three fast, hot crossings (18.9 to 19.5 dB, signoff/pending).
   * - DR21
     - Power, gain and noise scale with the bias current: at 120 uA the supply current rose about 1.05 mA, and at 80 uA the noise estimate at ss_hot was 15.93 dB.
     - moderate
     - The rows stay at 100 uA, and the datasheet gives gain, noise and power over 80 to 120 uA and -1 to +1 dBm.
     - ``make sensitivity`` of 2026-12-25 (doc/datasheet_sensitivity.rst, core extracted): power 8.84 mW at tt and 120 uA, noise estimate 15.87 dB at ss_hot and 80 uA, gain 7.01 dB at ss_hot and 80 uA.
   * - DR22
     - The specification binds the offset on schematic transistors, and the schematic figure in the documents predated the last change of the RF gate level.
     - moderate
     - A 30-sample ``--schematic`` run of the offset bench after the last circuit change, beside the extracted figure.
     - ``signoff sim signoff/datrix.toml offset --schematic`` of 2026-12-26 after the power-down repairs: 1.98 mV sigma, against 2.58 mV with the core extracted in the CI run of 2026-12-26 (3.40 mV and 2.54 mV before the repairs).
   * - DR23
     - The quad row had no dummies, the bleed's units sat at unequal distance from the NWell edge, the load was ABAB, and extraction was capacitance only.
     - moderate
     - Dummies at the quad row ends, the bleed in two NWells with each unit 0.5 um from its edge, the load ABBA with dummies. One RC extraction at ss_hot showed the gate contacts and vias of the RF pair, not the tail bus, as the cost; the pair gates now have seven contacts and three vias a unit and Metal3 straps.
     - DRC and LVS in core.toml (SIGNOFF PASS in the CI run of 2026-12-25). RC against capacitance-only extraction at ss_hot: noise estimate 15.77 against 15.48 dB and gain 7.54 against 7.73 dB (16.08 dB and 7.40 dB before the gate wiring was changed), one-off runs recorded in doc/design_notes.rst. The tail bus costs 0.02 dB and was not widened.
   * - DR24
     - 14 of 55 mutants of the measurement code passed every test.
     - moderate
     - Tests with known answers on both sides of each limit and in both orders, result files deleted before every run and stale ones refused, constants read from the stimulus files.
     - pytest: 48 hand-made mutants of those kinds each fail a test.
   * - DR25
     - The kit's DRC deck, as signoff runs it, does not flag some of the project's own rule cases, and only code comments said so.
     - moderate
     - A 'tool:' row in signoff/pending that names the cases, with the project's own rule rows standing in.
     - signoff/pending, kit_drc_rule_cases; core.toml rows lu_b, metal1_wide_space, metal2_5_wide_space and topmetal2_wide_space.
   * - DR26
     - On a fresh clone ``make sim`` stopped for want of the GDS and the model, several figures named no run, and the layout picture's labels overlapped.
     - moderate
     - ``make sim`` builds the layout and the model, every figure names its run, and the picture has a white background, a layer key and labels outside the cell.
     - A fresh clone's ``make sim`` (10.04 dB at tt before this circuit change). The datasheet adds the 2 f_LO power, the gain from the pins, the highest power, the ranges and the power-down figures.
   * - DR28
     - With pd high and no switches the loads pull the follower gates to vdd and the followers drive the IF loads, the bleed gates at vdd draw through the pull-down, and the reference divider draws 20 uA: about 1.7 mA against 10 uA.
     - serious
     - A switch on every path from vdd to vss: iref diverted and the mirror gates pulled to their off rails, a PMOS header in each follower drain, NMOS switches under the loop's pull-down, its reference divider and the LO leg.
     - Project rows pd_current (at most 3.04 uA, at ff_hot), pd_current_high_supply (3.60 uA) and wakeup (at most 0.171 us, at ss_hot), CI run of 2026-12-25. The fault follower_header_dropped fails pd_current on its figure. With the LO and RF on the wake-up takes 0.147 us at tt (``make wakeup-lo``, one run).
   * - DR37
     - With pd high and the LO still driven, the quad replica let the LO gate level fall to 0.08 to 0.19 V while the quad drains sat at vdd: the quad drain-to-gate voltage reached 1.340 V at tt and up to 1.386 V with the LO at +1 dBm.
     - serious
     - With pd high the replica's foot switch opens a second diode under it, and a 0.4 uA PMOS trickle from vdd holds the LO gate level at 0.55 to 0.97 V over the corners; the trickle counts in the pd current.
     - Project row quad_pd_peak (largest drain-gate, gate-source or drain-source voltage of a quad device with pd high, LO at +1 dBm, vdd 1.26 V, every corner): 0.585 to 0.980 V in the CI run of 2026-12-26, core extracted; pd_current with the trickle at most 3.35 uA.
   * - DR38
     - The wake-up row watched only the load common mode, so a follower header a hundred times too slow still read 0.13 to 0.17 us.
     - serious
     - Wake-up ends when the load and IF common modes stay within 5 mV and the supply within 3% of their final values, over a 20 us run, and the final state must match the same deck's run with pd held low.
     - Row wakeup: 0.446 to 0.626 us in the CI run of 2026-12-26, with the slower tail of DR41's fix. The planted fault follower_header_slow (header gate resistor a hundred times too long) fails the row on its figure in that run (1.67 to 3.22 us in a ``signoff sim`` run on a patched copy).
   * - DR39
     - pd shorted the iref pin to vss, so a chip's reference, a PMOS mirror from vdd, kept sourcing 102 to 105 uA.
     - serious
     - A series switch at the shared source of the reference diode and its mirror opens with pd; the pd benches feed iref through a PMOS mirror from vdd and count its output device.
     - Rows pd_current (at most 3.35 uA) and pd_current_high_supply (4.04 uA at ff_hot, 1.26 V) with the mirror, CI run of 2026-12-26. One conversion run at tt with the mirror in normal operation: 9.923 dB against 9.910 dB from the ideal source (design notes).
   * - DR40
     - The loop amplifier's offset sigma of about 4.1 mV took 2 of 30 samples past the 15 mV load common-mode row at ff_hot with iref at 80 uA; the row judged the nominal netlist only.
     - moderate
     - Every amplifier device at four times its area, with a series resistor in the dominant pole to win back the phase margin the larger devices cost.
     - Project row load_cm_error_mismatch (op bench, 30 samples, mean and three sigma, iref 80 uA, every corner): at most 12.37 mV (ff_hot) in the CI run of 2026-12-26, core extracted; cmfb_stability_iref at least 64.6 degrees and cmfb_loop_gain_iref at least 39.2 dB in the same run.
   * - DR41
     - The gate-peak tolerance row ran at ss_cold, while the worst crossing is sf_cold (up to 1.3125 V over 16 samples), and the overshoot of the LO gate level at wake-up was never run.
     - moderate
     - The tolerance row at sf_cold with 16 samples in the crossings run, and the gate peak from the pd edge on with the LO at +1 dBm, iref at 120 uA and vdd at 1.26 V as a recorded make target.
     - Crossings row quad_gate_peak_tolerance_samples at sf_cold_lowsupply: 1.290 to 1.318 V over 16 samples (``signoff sim`` of 2026-12-25). Record row wakeup_gate_peak: 1.301 V at ss_cold and 1.310 V at sf_cold (``make wakeup-lo`` of 2026-12-26), 1.326 V at sf_cold before the tail gates were slowed (design notes, "Gate peak at sf_cold and during wake-up").
   * - DR42
     - 35 of 76 mutants of the measurement code passed every test, and the datasheet script judged rows against their limits again.
     - serious
     - Result files deleted before each run and stale ones refused, constants read from one place, simulator failures read as errors whatever the exit status, scripts that stop on a failed signoff run, tests with known answers on both sides of each limit; the datasheet takes each row's status from signoff's report alone.
     - pytest (673 tests in the CI run of 2026-12-26); ``make mutants`` of 2026-12-26: 105 of 107 mutants caught, the two survivors listed in the design notes ("Mutants of the measurement code").
   * - DR43
     - The model bench timed out at tt in a clean-clone run on a loaded machine.
     - minor
     - None: the 10 minute limit is several times the bench's time in CI, which has its machine to itself.
     - The README records the model bench's time a corner from the CI run of 2026-12-26: 161 to 214 s, with a three-core record run sharing the machine.
