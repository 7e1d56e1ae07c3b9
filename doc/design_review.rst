Design review
=============

The plan was reviewed against the specification before design work began, by reading and hand calculation only. Each fault below was shown with a failing case and changed the plan. The output common-mode loop, added while building, changed the architecture and was reviewed the same way, against the specification, the architecture and the change alone, with small ngspice runs of the review's own; DR10 is its finding. The last column names the test or run of this project that covers it, and what that run showed on the first-cut schematic.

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
     - Compression bench at tt, which also prints the least quad current. Sign-off run of 2026-12-25 with the common-mode loop: 0.45 dB, least quad current 0.029 mA (above zero). The headroom bench at -12 dBm prints the least quad current at every corner: 0.0009 mA at ss_cold, where the quad carries 0.66 mA per pair, below the 0.8 mA of the fix.
   * - DR2
     - With the LO on, the RF drains follow the LO peaks. At ss_cold the quad gates peaked past 1.32 V with 0.33 V of LO, and the conducting quad device was left about 20 mV.
     - serious
     - LO port drives the quad through a cmim divider, gate levels from replicas, headroom closed with the LO on.
     - Headroom bench at every corner, project row quad_gate_peak at most 1.32 V: worst 1.245 V at ss_cold in the sign-off run of 2026-12-25, and 1.309 V at the crossing ss_cold_highsupply (doc/crossings.md) after the LO gate level was lowered (doc/design_notes.rst). The least quad drain-source voltage (stretch row) is 0.107 V at ss_cold and misses its 0.12 V budget.
   * - DR3
     - gm falls 10 to 20% at 85 C. With slow transistors, low-sheet rppd, 85 C and 1.14 V the gain fell by up to 3.2 dB, and the first corners never paired those.
     - serious
     - ss_hot pairs slow transistors with low-sheet resistors, and the crossings are run once outside CI.
     - Conversion bench at ss_hot in CI: 6.98 dB worst (5.15 GHz) in the sign-off run of 2026-12-25. The crossings run (doc/crossings.md) covers the other pairings: at least 7.12 dB at every crossing, after the miss at fast, hot, low-supply, high-sheet was mended (doc/design_notes.rst).
   * - DR4
     - A tail at 0.12 V drain-source mirrored from a diode reference lost 21% of its current at 85 C, and the quad current, the difference of tail and bleed, fell from 0.40 to 0.09 mA.
     - serious
     - Tail and sink references are replica legs at the drain voltage of the device they mirror. The bleed replica leg was replaced while building by an output common-mode loop that sets the bleed, so the tail error no longer reaches the load drop (doc/design_notes.rst).
     - Headroom bench prints the quad DC current per side at every corner: 0.66 mA (ss_cold) to 0.86 mA (ff_cold) in the sign-off run of 2026-12-25, with the load drop held by the loop.
   * - DR5
     - The plan's noise shares scaled to ss_hot gave 16.25 dB SSB, over the 16 dB limit.
     - serious
     - gm_eff raised, bleed degenerated, source resistors held at 290 K in the noise run.
     - Noise bench at every corner: 15.84 dB at ss_hot in the sign-off run of 2026-12-25, and at most 15.76 dB at the crossings. It needed the degeneration lowered to 12.5 ohm (doc/design_notes.rst).
   * - DR6
     - Quad threshold mismatch charges the RF drain capacitance unequally each LO cycle, which alone gave 5.6 mV of offset sigma for a quad sized for the plan's share.
     - serious
     - Quad at least 25 um wide, RF drain at most 130 fF, followers at least 20 um2.
     - Offset bench, 30 samples: sigma 2.86 mV in the sign-off run of 2026-12-25. A one-off run of the same bench at tt, 30 samples, with the MOS and rppd mismatch of every block but the quad switched off (mm_ok=0 on a copy of the netlists; the cmim capacitors kept theirs), gave 2.38 mV: the quad's share, within its 3 mV budget. The quad is 32 um wide. The RF drain is 157 fF (drain_cap bench, stretch row), above its budget.
   * - DR7
     - A model fitted on separate block runs reads 1.9 to 2.9 dB above the transistors, because the share of RF current reaching the quad arises only where pair, bleed and quad meet at 5 GHz.
     - serious
     - Model transconductance fitted on the joined core at the RF frequency, with an RF roll-off.
     - Open: no model exists yet.
   * - DR8
     - Common-mode ripple at 2 f_LO on the quad sources reaches the RF source 35 to 41 dB below the LO, so a total-power isolation figure would fail.
     - moderate
     - Isolation is the power at f_LO only, with the 2 f_LO power printed beside it.
     - Isolation bench, 10 samples at tt: at least 77.4 dB at f_LO in the sign-off run of 2026-12-25. The 2 f_LO power, printed beside it, sits 40.3 to 40.6 dB below the LO available power, as the review predicted.
   * - DR9
     - The CI estimate left out the planted faults, which rerun their row at every corner and sample.
     - moderate
     - Circuit faults aim at single-run rows and the fault phase is in the CI budget.
     - The crossed-LO fault aims at function_tt (one run). The fault for the common-mode loop, added with it, aims at cmfb_phase_margin, four runs of a short ac bench. One whole CI run is timed in the README.
   * - DR10
     - Review of the output common-mode loop added while building. At slow transistors, 85 C, 1.14 V and high-sheet rppd the bleed gates must sit near 0.05 V; the amplifier's NMOS output device is then in triode, the loop gain falls to 0.9 dB and the output common mode sits 65 mV low, and with the tail 4% high the loop holds nothing. Shown by the review's own operating-point and ac runs on a simplified core (schematic). The same review found the sense-resistor cost stated as 0.06 dB where it is 0.12 dB.
     - serious
     - An NMOS follower between the amplifier output and the bleed gates keeps the amplifier's output near 0.4 to 0.8 V, with the dominant-pole capacitor at the amplifier output. The comment was corrected.
     - cmfb_loop bench at every corner in CI, project row cmfb_phase_margin at least 45 degrees: 62.4 to 80.3 degrees and 23.0 to 30.0 dB of loop gain in the sign-off run of 2026-12-25, and at least 62.3 degrees at every crossing. At slow, 85 C, 1.14 V and high-sheet the bleed gates sit at 0.03 V in a one-off operating-point run, so the loop's range there is small (doc/design_notes.rst). Start-up from a supply ramp was worked in the review's own transient runs (no latch-up, settled within 50 ns); no start-up bench is in CI yet (signoff/pending).
