Design notes
============

Each entry is a failure met while building the first-cut circuit, with its cause and its fix. All figures are from schematic runs. Where a run was a one-off ngspice run outside the benches of the project, it says so.

First conversion at 1.4 dB
--------------------------

The first assembly of the blocks converted at only 1.4 dB at tt. The quad carried too much current for its LO swing, the bleed sources delivered 0.98 mA instead of 1.2 mA, and only 0.15 V of LO reached the quad gates. The bleed shortfall came from the NMOS mirror that feeds the bleed replica, which sits at 0.15 V drain-source and is in triode there. That mirror (xmn2 in the bias block) was widened for its real operating point, so each bleed source now carries 1.3 mA and each quad pair about 0.8 mA. The LO port was resized so that 0.27 V peak per side reaches the quad gates at tt, and the gate peak stays below 1.32 V at every corner (headroom bench).

Tail current off by 9%
----------------------

The tail first ran at 4.35 mA instead of 4.0 mA, because its replica had a finger geometry different from the tail's own fingers. The replica is now one 20 um finger at the tail's length (the tail is 32 such fingers), fed from a 125 uA leg. An operating-point run at tt gives 4.14 mA.

Load of 700 ohm
---------------

Raising the load from 560 to 700 ohm lowered the gain at tt to 5.4 dB, because the larger drop put the quad into triode at the LO peaks. The load stays at 560 ohm. The least quad drain-source voltage is printed as a stretch row in CI; at ss_cold it was 0.050 V against the 0.12 V budget in the sign-off runs before the common-mode loop, and it is 0.107 V in the sign-off run of 2026-12-25 with the loop, so there is still no room for a larger load.

RF drain capacitance
--------------------

In the sign-off run of 2026-12-25 the drain_cap bench reads 157 fF at each RF drain at tt (161 fF at ss_cold) with the quad at its LO crossing, against the 130 fF budget. The overlap and junction capacitance of the pair, the bleed PMOS and the quad sets most of it. In a one-off transient run at tt, the quad current at the IF was 0.45 of the pair's RF current, against 2/pi (0.64) for ideal switching. The budget is still missed. The gain lost here was recovered by the lower degeneration below, and the capacitance is to be measured again on the extracted core.

Gain and noise at ss_hot
------------------------

With 27 ohm of degeneration the sign-off runs gave 5.5 dB of gain and a 16.9 dB noise estimate at ss_hot, so both rows failed there. One-off conversion runs with the corner settings split showed that 85 C cost 1.0 dB, the 1.14 V supply 0.5 dB and the low-sheet resistors 0.3 dB. A .noise run with per-device summaries showed the degeneration resistors as 13% of the output noise. The degeneration was lowered in three steps, each run at ss_hot (gain, noise) and at tt (compression), before the buffer change below:

.. list-table::
   :header-rows: 1

   * - Rs
     - Gain at ss_hot, 5.1 GHz
     - NF estimate at ss_hot
     - Compression at tt, -12 dBm
   * - 27 ohm (first cut)
     - 5.52 dB
     - 16.94 dB
     - 0.38 dB
   * - 18 ohm
     - 6.54 dB
     - 16.22 dB
     - 0.48 dB
   * - 14 ohm
     - 7.04 dB
     - 15.87 dB
     - 0.54 dB
   * - 12.5 ohm (kept)
     - 7.25 dB
     - 15.73 dB
     - 0.57 dB

The cost is linearity at the RF peaks: the least quad current at -12 dBm falls from 0.025 to 0.009 mA at ss_cold. The replica resistors of the RF gate level and of the tail gate (xrr1 and xrc) must scale with Rs. The first 18 ohm trial left xrc unchanged, and the quad current rose by 10% at ss_cold.

Power above budget
------------------

The first sign-off run read 7.81 mW at tt against a 7.2 mW budget and the 8 mW limit. The IF buffer sinks ran at 0.54 mA instead of 0.45 mA, at a higher drain voltage than their diode reference. The sinks were cut to 108 um, for 0.41 mA each and 0.83 mA in each follower. Power was then 7.51 mW and the gain fell by 0.03 dB; with the common-mode loop it is 7.67 mW (sign-off run of 2026-12-25). In an operating-point run at ss_cold the follower outputs sat at 0.26 V, above the 0.2 V the sinks need.

Quad drain-source voltage read from the off device
--------------------------------------------------

The headroom bench first read 18 mV as the least quad drain-source voltage. It took the least over the whole window, including the half cycles where a device is off and carries no current. Each quad device is now counted only while its gate is above its partner's.

Noise with the IF buffer in the deck
------------------------------------

The first one-state noise deck held the IF buffer and read 16.5 dB at tt. At 5 GHz the followers' noise reached the load nodes through their gate capacitance, which the 100 MHz IF never sees. The buffer is left out of the noise deck, since the estimate is defined on the transconductor, bleed sources and load.

Gain at fast transistors, 85 C, 1.14 V and high-sheet resistors
----------------------------------------------------------------

The first crossings run (``make crossings``) gave 5.55 dB at 5.1 GHz and 5.51 dB at 5.15 GHz at ff_hot_lowsupply_highres, against 6 dB. One-off operating-point runs showed the cause. The quad current is the difference of the tail half-current and the bleed current, so small mirror errors grow in it: there the tail ran 4% high and the bleed 2% low, and the quad current per pair rose from 0.755 mA (tt) to 0.862 mA. With the load 11% above typical, the load drop grew from 0.42 V to 0.53 V, the output common mode fell to 0.61 V, and the quad was left 0.21 V drain-source at DC. Three attempts were made, each run with the conversion bench at that crossing:

1. The LO gate-level resistor xrq cut from 34.3 um to 30 um, so the RF drains sit 22 mV lower: 6.21 dB at 5.1 GHz and 6.18 dB at 5.15 GHz. It takes the same 22 mV from the RF pair at every corner.
2. The bleed replica mirror widened from 16.5 um to 18.5 um, for more bleed: 6.16 dB and 6.13 dB.
3. Both together, checked by operating-point runs at seven corners: the quad current per pair spread from 0.61 to 0.79 mA and fell to 0.66 mA at tt, below the 0.79 mA that the linearity rule of DR1 asks for. Trimming the replicas moves the spread but cannot hold the load drop.

The fix is an output common-mode loop (``spice/cmfb.spice``), and the bleed replica leg is gone. Two 40 kohm rppd resistors sense the common mode of the load nodes, a one-stage amplifier compares it with 0.648 of the supply from an rppd divider, and its output sets the bleed gates, so the load drop is 0.352 of the supply (0.42 V at 1.2 V) at every corner and sheet resistance. In its first form the amplifier drove the bleed gates directly; the crossing then read 7.13 dB at 5.15 GHz. With the loop in its final form (below) and the lower LO gate level, the crossings run of 2026-12-25 reads 7.98 dB there. The sense resistors cost 0.12 dB of gain.

Common-mode loop out of range at slow corners
---------------------------------------------

The review of the loop (DR10 in doc/design_review.rst) showed that at slow transistors, 85 C, 1.14 V and high-sheet resistors the bleed gates must sit at 0.03 to 0.06 V. There the amplifier's output device is in triode, and the loop gain fell to 0.9 dB (4.4 dB at ff_hot_lowsupply_highres in a one-off loop run). An NMOS follower with a 5 kohm rppd pull-down now sits between the amplifier output and the bleed gates, so the amplifier output stays near 0.4 to 0.8 V. The dominant-pole cmim (32 um square, about 1.5 pF) moved to the amplifier output, and a 14 um square cmim (about 0.3 pF) from the bleed gates to the supply holds them at 5 GHz. One-off loop runs at nine corners gave a low-frequency loop gain of 18.6 to 30.0 dB and a phase margin of at least 62 degrees, and operating-point runs held the output common mode within 13 mV of its reference at seven corners. The cmfb_loop bench now prints the phase margin at every corner in CI, as a project row of at least 45 degrees. At slow, 85 C, 1.14 V and high-sheet resistors the bleed gates sit at 0.03 V, so by hand estimate about 0.1 mA per side of further bleed is left there before the loop runs out of range.

Quad gate peak at slow transistors, -20 C and 1.26 V
----------------------------------------------------

The crossings run with the loop in place read a quad gate peak of 1.348 V at ss_cold_highsupply, over the project's 1.32 V row. The LO gate level is the quad replica over the rppd xrq, fed from a PMOS mirror leg. At 1.14 V that leg is in triode at slow, cold corners (0.15 V source-drain, 37 uA instead of 50 uA), which is why the sign-off corner ss_cold reads lower; at 1.26 V it carries its full current and the gate level rises by 0.08 V. Attempts, each run with the headroom bench at that crossing:

.. list-table::
   :header-rows: 1

   * - Change
     - Quad gate peak
     - Gain at ss_hot, 5.15 GHz
   * - none
     - 1.348 V
     - not run
   * - LO coupling cmim 20 um to 17 um, with the loop in its first form
     - 1.335 V
     - 6.96 dB
   * - LO coupling cmim 20 um to 16 um
     - 1.329 V
     - 6.97 dB
   * - xrq 34.3 um to 31.8 um
     - 1.332 V
     - 7.06 dB
   * - xrq 34.3 um to 29 um (kept)
     - 1.309 V
     - 6.97 dB

The RF drains now sit about 0.05 V lower, which the regulated load drop leaves to the quad, and the RF pair keeps at least 0.15 V drain-source at -12 dBm at the sign-off corners.

Crossings read as failed runs
-----------------------------

The first crossings run listed the headroom bench at ss_cold_highsupply and the conversion bench at ff_hot_lowsupply_highres as runs that did not run. ``signoff sim`` exits non-zero when a row is missed, and scripts/crossings.py took any non-zero exit as a failed run, so a quad gate peak of 1.348 V over the 1.32 V row stayed hidden. The script now deletes the bench's table before each run and reads the rows from the table the run writes; only a run that leaves no table is a failed run, and a missed row makes ``make crossings`` exit non-zero.

Stretch rows still missed
-------------------------

In the sign-off run of 2026-12-25 with the common-mode loop, the tail runs at 0.092 to 0.114 V drain-source against its 0.12 V budget at every corner, and its current is held by the replica leg rather than by saturation. The least quad drain-source voltage at -12 dBm is 0.107 V at ss_cold. Both are printed in every sign-off run and gate nothing.

Gain and noise margin before drawing
------------------------------------

The first circuit kept 0.98 dB of gain margin (6.98 dB at ss_hot, 5.15 GHz) and 0.16 dB of noise margin (15.84 dB at ss_hot) on the schematic, and the drawn core adds capacitance at the RF drains, which costs about 0.014 dB of gain per fF at ss_hot. The aim was 1.5 dB of gain margin and 0.5 dB of noise margin at the worst corner without giving up another row. The estimated wire loads inside the core were dropped first, since the extracted core now stands in for them, which alone gave 7.16 dB and 15.74 dB. Each attempt was run on a scratch copy of the netlists with `signoff sim` (conversion at ss_hot and 5.15 GHz, noise at ss_hot, compression at tt), schematic transistors:

.. list-table::
   :header-rows: 1

   * - Change
     - Gain at ss_hot, 5.15 GHz
     - NF estimate at ss_hot
     - Compression at tt, -12 dBm
   * - none (core wire loads dropped)
     - 7.16 dB
     - 15.74 dB
     - 0.46 dB
   * - Rs 12.5 to 8.3 ohm
     - 7.73 dB
     - 15.36 dB
     - 0.53 dB
   * - Rs 8.3 ohm, quad 32 um to 24 um
     - 7.48 dB
     - 15.44 dB
     - 0.53 dB
   * - Rs 8.3 ohm, load 560 to 620 ohm
     - 8.43 dB
     - 15.33 dB
     - 0.62 dB
   * - Rs 8.3 ohm, bleed degeneration 150 to 100 ohm
     - 7.76 dB
     - 15.46 dB
     - 0.53 dB
   * - Rs 5 ohm
     - 8.21 dB
     - 15.03 dB
     - 0.60 dB
   * - Rs 5 ohm, quad 32 um to 40 um
     - 8.31 dB
     - 15.00 dB
     - 0.60 dB
   * - Rs 5 ohm, bleed degeneration 100 ohm (kept)
     - 8.24 dB
     - 15.14 dB
     - 0.59 dB

The narrower quad switches more slowly and lost gain although it took 10 fF off each RF drain. The larger load and the wider quad were not kept, because the least quad drain-source voltage at -12 dBm already misses its budget and the load drop is fixed by the common-mode loop. The bleed degeneration was lowered for range (below), at a cost of 0.1 dB of noise. With the kept circuit the RF drain reads 146 fF at ss_hot (drain_cap bench), power 7.70 mW and offset sigma 2.81 mV over 30 samples at tt, all on the schematic. The replica resistors of the bias block scale with Rs (xrr1 at 40 Rs, xrc at 16 Rs), so they were resized with it and checked against the kit's rppd model in a one-off operating-point run at tt (5.02, 198.5 and 80.0 ohm).

Common-mode loop range at slow corners
--------------------------------------

With the LO on the bleed gates sat at 24 mV at ss_cold, so the loop was near the bottom of its follower's range and had about 0.1 mA per side of bleed left. Lowering the bleed degeneration from 150 to 100 ohm takes 65 mV less drop at 1.3 mA, and the bleed gates now sit at 0.10 V at ss_cold and 0.13 V at ff_hot with the LO on at -12 dBm (headroom bench with the bleed-gate mean added, scratch copy, schematic). In a one-off operating-point run at ss_cold the IF buffer sinks sit at 0.33 V drain-source against a saturation voltage of 0.15 V and carry 0.37 mA each, so they stay saturated where the follower outputs are lowest.

Load common mode off its reference at ff_cold
---------------------------------------------

The new row on the load common-mode error (conversion bench, LO on) read 15.1 mV at ff_cold against its 15 mV bound, with 31.8 dB of loop gain. A one-off operating-point run at ff_cold showed the cause: the amplifier's output sits near 0.75 V to drive the follower, while the diode of its NMOS sink mirror sits at 0.31 V, so the sink device carried 26% more than its diode and the input pair had to stand 15.7 mV apart to balance it. Attempts, each run with the conversion and cmfb_loop benches on a scratch copy (schematic blocks, core not yet extracted):

.. list-table::
   :header-rows: 1

   * - Change
     - Error at ff_cold
     - Error at ss_cold
     - Phase margin at ff_cold
   * - none
     - 15.1 mV
     - 3.5 mV
     - 56.6 degrees
   * - mirror devices twice as long
     - 12.9 mV
     - 4.2 mV
     - 41.3 degrees
   * - cascode on the sink output only, gate at d2
     - 2.5 mV
     - -24.4 mV
     - 56.2 degrees
   * - cascodes on both sides of the sink mirror, gates at d2
     - 4.3 mV
     - 1.1 mV
     - 47.8 degrees
   * - the same, cascodes 4 um by 0.5 um
     - 3.6 mV
     - -89.5 mV
     - 54.3 degrees
   * - the same, cascodes 5 um by 1 um
     - 3.7 mV
     - -4.6 mV
     - 52.4 degrees
   * - cascodes 10 um by 1 um, dominant-pole cmim 32 um to 38 um (kept)
     - 4.4 mV
     - 0.9 mV
     - 55.7 degrees

A cascode on the output alone starves the sink at 1.14 V, where d2 falls to about 0.54 V. With a cascode on the diode side as well both sink devices see the same drain voltage, triode or not, so the mirror holds at every corner. Short cascodes have too high a threshold at slow, cold corners. The larger dominant-pole capacitor buys back the phase margin that the cascode's extra node takes, and the IF common-mode drift across the window stays within 0.6 mV at every corner.

Drawing the core
----------------

These failures were met while drawing the core with ``layout/core.py``, each found by the kit's DRC decks or by signoff's LVS and mended in the script:

- Turned rppd pieces side by side left their pSD and EXTBlock layers 0.1 um apart (pSD.b, EXTB.b). One pSD box and one EXTBlock box now cover each half of the row.
- A short rppd beside a long one (bleed degeneration beside the load) let the long body's salicide block reach the short one's head contacts (Sal.d, Sal.e), and at a 0.3 um gap also gave EXTB.b and Sal.b. Their bodies are now 0.9 um apart.
- A tie ring of four ptap1 bars with 0.3 um gaps at the corners gave pSD.b. A pSD box now covers each bar and the ends of the tie row.
- A via landing alone on a gate contact at the tail's gate ends gave M1.d (least area). The pads are 0.4 um.
- Bus ends short of the outer drain stripes left via pads sticking out (M2.b, M2.d). The buses run half a pitch past the outer units.
- A degeneration piece under each pair unit with no shared source bus left each unit on its own source net, so LVS saw 22 rppd and 21 nmos. The s_p and s_n buses and the bleed source lines join them.

The second drawing added the matching that the review asked for (DR23) and met no DRC or LVS failure. The quad row has a dummy at each end with gate, source and drain on vss, joined to the pair dummy below it. The load is ABBA across the bleed column with a dummy at each end of both halves, each dummy with both heads on vdd. Signoff's LVS drops both kinds as shorted devices and matches 15 devices and 10 ports, while the extracted netlist keeps them. The bleed units sit in two NWells, each holding one p and one n unit as mirror images about its own tie, so every unit has its well edge 0.5 um to one side and its tie to the other. The wells are 1.8 um apart, the NWell space for different nets, so the deck does not depend on the metal that joins them. The core grew to 53.5 um by 67.1 um (3589 um2) and its wiring capacitance to 369 fF (``signoff run signoff/core.toml --only drc,lvs,pex`` of 2026-12-25), most of the increase on vdd (18 to 34 fF) and vss (175 to 200 fF). The differential pairs still match within 0.9% (rules bench of ``signoff/core.toml``, same day).

Figures that the extracted core hides
-------------------------------------

The first sign-off run with the core extracted failed the headroom, compression and start-up benches, because they probed the pair sources and the tail by their schematic names (xgm.s_p) and the quad and tail currents by device. The extracted netlist is flat, so its inner nets are named xgm_s_p and its devices are single fingers under new names. The voltage probes now use the flat names. The per-pair quad current could not be probed by device name, so the headroom and compression benches no longer print it. The quad_current bench now finds the quad fingers in the extracted netlist by their gate and drain nets and sums their channel currents (the terminal current would carry the gate capacitances' LO current as well, which read 0.03 mA below zero at ss_cold). With the channel current it reads 0.0004 mA at ss_cold and a DC current of 0.64 to 0.88 mA per pair over the five corners (final sign-off run of 2026-12-25, core extracted). A one-off run of the headroom bench with ``signoff sim --schematic`` at the five corners gave a quad DC current of 0.64 mA (ff_hot) to 0.88 mA (ff_cold) per pair and a least pair current at -12 dBm of 0.0002 mA at ss_cold, so a pair comes close to cutting off at the RF peaks there. The compression bench with ``--schematic`` at tt gave a least pair current of 0.019 mA. The start-up bench takes the supply current at rest in place of the tail current for its wrong-state check.

Headroom bench on the schematic core
------------------------------------

With the flat names in place, ``signoff sim signoff/datrix.toml headroom --schematic`` stopped with 'no such vector', because the schematic core keeps the transconductor as its own subcircuit (xgm.s_p). signoff gives a schematic probe its flat form only where the deck itself instantiates the extracted cell, and the headroom deck reaches the core through the top level. The deck now saves both forms, and its control block takes the hierarchical names when the run holds them and the flat names otherwise. Runs of ``signoff sim signoff/datrix.toml headroom --corner tt -j 1`` with and without ``--schematic`` on 2026-12-25 gave the figures below. The 1.26 V points come from the high-supply gate-peak row, which the tt corner option also selects.

.. list-table::
   :header-rows: 1

   * - Figure at tt
     - Extracted core
     - Schematic core
     - Extracted core, 1.26 V
     - Schematic core, 1.26 V
   * - Quad gate peak
     - 1.194 V
     - 1.203 V
     - 1.215 V
     - 1.225 V
   * - Least quad drain-source voltage
     - 0.144 V
     - 0.134 V
     - 0.160 V
     - 0.149 V
   * - Least pair drain-source voltage
     - 0.202 V
     - 0.198 V
     - 0.213 V
     - 0.210 V
   * - Least tail drain-source voltage
     - 0.110 V
     - 0.111 V
     - 0.114 V
     - 0.114 V

Gain and noise after drawing
----------------------------

With the core drawn and extracted the worst gain is 7.75 dB (ss_hot, 5.15 GHz) and the worst noise estimate 15.45 dB (ss_hot), against 8.22 dB and 15.21 dB for the same benches with the core from its schematic (one-off ``signoff sim --schematic`` runs). The drawn core adds 26 fF of wiring to each RF drain (175 fF at ss_cold against 150 fF), which costs 0.47 dB of gain there, about 0.019 dB per fF, somewhat more than the 0.014 dB per fF first estimated. About 19 fF of it is Metal1 coupling between the stripes inside the kit's MOS PCells, to the pair sources, quad drains and bleed sources, which the wiring cannot remove. The gain keeps 1.75 dB and the noise estimate 0.55 dB of margin, from the final sign-off run of 2026-12-25.

The first drawing matched the LO gate pair to 11% and the RF gate pair to 5.3% in wiring capacitance, because the bus nearer the devices took the shorter stubs. The gate, LO and IF bus pairs now swap tracks at the centre line of the core, and the right half of the quad takes the partner device at each mirror position, so each pair is within 0.8% (wiring figures of ``layout/wiring.py``, held to 2% by project rows in ``signoff/core.toml``).

With the bleed PMOS at 0.13 um and the second drawing, the extracted core gives 7.72 dB of gain at ss_hot and 5.15 GHz, a noise estimate of 15.54 dB at ss_hot and 174.96 fF at each RF drain at ss_cold (one-off ``signoff sim`` runs of the conversion, noise and drain_cap benches of ``signoff/datrix.toml``, 2026-12-25). The first drawing with the same schematics gave 7.73 dB in the conversion run on a scratch copy, so the dummies and the split bleed well cost 0.01 dB. The final sign-off run, with the 0.2 um bleed, gave 7.78 dB.

Wire resistance in the core
---------------------------

Every sign-off row extracts the core with capacitance only. An RC extraction of the second drawing lost gain and missed the 16 dB noise limit, which the capacitance-only rows cannot show. The drawing was changed until the RC noise estimate at ss_hot was back below 15.8 dB, without a loss in the capacitance-only figures.

All runs were one-off runs of 2026-12-25 at ss_hot, with the core extracted and the other blocks from their schematics. RC runs used a scratch copy of the project with ``parasitics = "rc"`` for the core in ``signoff/datrix.toml`` (not committed), and capacitance-only runs a second scratch copy. Noise estimates come from ``signoff sim signoff/datrix.toml noise --corner ss_hot``. Gains at 5.15 GHz come from ``signoff sim signoff/datrix.toml conversion --corner ss_hot --at frf=5.15e9`` for the first RC row, and otherwise from the conversion deck of that run folder, run by hand in ngspice with the core netlist of the matching noise run put in place of the extracted core. The first RC row and the table of the earlier drawing agree within 0.01 dB (7.40 against 7.39 dB).

Attribution
~~~~~~~~~~~

The two noise decks of the RC noise run of the second drawing (16.08 dB) were run again by hand with the wire resistors of one group of nets set to 1 mohm. Setting every wire resistor to 1 mohm gave 15.53 dB, the capacitance-only figure, so the whole loss is in the wire resistors.

.. list-table::
   :header-rows: 1

   * - Wire resistors set to 1 mohm
     - Noise estimate
   * - none
     - 16.08 dB
   * - RF gates (rfg_p, rfg_n)
     - 15.72 dB
   * - tail node of the degeneration (xgm_tail)
     - 16.00 dB
   * - pair sources (xgm_s_p, xgm_s_n)
     - 16.02 dB
   * - IF nodes (out_p, out_n)
     - 16.01 dB
   * - RF drains, vss, LO gates
     - 16.06 to 16.07 dB
   * - bleed sources, vdd, vtail, vbleed
     - 16.08 to 16.09 dB

The gate wiring was the main cause. The extraction puts 15 ohm on each poly contact and 9 ohm on each via, and every pair unit reached its gate track through one contact and one Via1. The single Via2 cuts at both ends of the RF gate crossover added about 25 ohm for the left-hand units of rfg_p. A nodal analysis of the extracted gate network, with every unit drawing the same current, gave 12.1 ohm in series with the rfg_p gates and 7.7 ohm with the rfg_n gates. Because the 50 ohm termination halves the source voltage at the gate, each ohm in series with the gates costs about 0.04 dB of noise estimate. The source wiring of the pair added about 4.6 ohm per unit to each 40 ohm degeneration piece, and the tail side about 0.6 ohm between the two halves. Most of it is the 5 um Metal1 source stripe inside the active, where the extraction places the device terminal at the far end.

Attempts
~~~~~~~~

Each attempt adds to the one before unless it says otherwise. Dashes mark figures that were not run.

.. list-table::
   :header-rows: 1

   * - Drawing
     - Noise, RC
     - Noise, C only
     - Gain, RC
     - Gain, C only
   * - second drawing
     - 16.08 dB
     - 15.47 dB
     - 7.40 dB
     - 7.73 dB
   * - three gate contacts a unit, 0.34 um Metal3 straps on the gate tracks with a Via2 at each unit
     - 15.98 dB
     - --
     - --
     - --
   * - straps widened over the source tracks, up to 0.2 um below the pair
     - 15.96 dB
     - --
     - --
     - --
   * - Via2 every 0.41 um along the straps, straps and RF gate pins out to the cell edge in Metal3
     - 15.91 dB
     - --
     - --
     - --
   * - pair source stripes widened to 0.45 um below the active, degeneration head metal widened by 0.11 um
     - 15.89 dB
     - 15.55 dB
     - --
     - --
   * - 0.6 um more space between the two gate tracks, source stripes back to 0.16 um
     - 15.84 dB
     - 15.48 dB
     - 7.49 dB
     - 7.73 dB
   * - five gate contacts and two Via1 cuts a unit
     - 15.81 dB
     - --
     - --
     - --
   * - Metal2 straps with Via1 rows on the degeneration heads
     - 15.81 dB
     - --
     - --
     - --
   * - without the head straps, 1.2 um between the gate tracks, seven gate contacts and three Via1 cuts a unit, two cuts at each end of the IF and LO crossovers
     - 15.80 dB
     - --
     - --
     - --
   * - Metal3 strap with a Via2 row on the lower IF track
     - 15.77 dB
     - 15.48 dB
     - --
     - 7.73 dB
   * - Metal4 strap on the upper IF track, widened by 0.6 um
     - 15.78 dB
     - --
     - --
     - --
   * - without the Metal4 strap, LO crossover back to one cut at each end (kept)
     - 15.77 dB
     - 15.48 dB
     - 7.54 dB
     - 7.73 dB

The wide gate straps first raised the capacitance-only noise estimate from 15.47 to 15.55 dB. The extracted coupling between rfg_p and rfg_n had grown from 7.9 to 15.0 fF, because the two straps faced each other across 0.3 um over the whole row. Without the straps the same drawing read 15.48 dB with capacitance only and 16.02 dB with RC, and with 0.34 um straps 15.54 and 15.94 dB. Moving the tracks apart removed the loss, and a further 0.6 um of space gained less than 0.01 dB. Three single changes were checked against the fourth attempt. With one gate contact the RC estimate read 15.93 dB, so the extra contacts were kept. Without the wider source stripes it read 15.90 dB against 15.89 dB, for 10 fF more on each source, so they were dropped. Without the wider head metal it read 15.90 dB, so that was kept. The head straps saved 0.002 dB for 17 fF of wiring, and the Metal4 strap cost 0.014 dB through the capacitance it added to the IF nodes, so both were dropped. The second cut at the LO crossover raised the LO wiring mismatch from 0.89% to 1.50% for a noise change below 0.01 dB, so the LO crossover keeps one cut.

The kept drawing reads 15.77 dB with RC and 15.48 dB with capacitance only, and loses 0.19 dB of gain to the wire resistance against 0.33 dB before. Its RF drain capacitance at ss_cold is 175.58 fF, against 175.45 fF for the second drawing (``signoff sim signoff/datrix.toml drain_cap --corner ss_cold``, capacitance only). The rest of the RC loss is spread over the pair sources, the tail side of the degeneration and the IF wiring, each worth 0.06 to 0.08 dB in the attribution runs. The degeneration rppd was not shortened to make up for its wiring, so the schematic value of 5 ohm still holds without wires.

Model gain 0.44 dB above the transistors
----------------------------------------

The first model used a tanh switching function fitted by least squares to the held-quad sweep, and took the load from the held state. At tt it read 10.46 dB against 10.02 dB on the transistors (model bench run outside signoff on the header and netlist of the final sign-off run, core extracted). Two one-off runs at tt located the error:

- A copy of the conversion deck that saved the quad gates gave an LO amplitude of 0.519 V differential at the gates, against 0.515 V from the small-signal divider of the ports fit, so the LO drive was not the cause.
- An AC run with the quad held at a series of gate differences gave a load conductance at the IF of 1.92 mS per side in the held state and 2.50 mS at the crossing, where the two devices of a quad pair join the load nodes through their common source. Averaged over the LO cycle this costs 0.52 dB of gain that a held-state load leaves out.

The sweep also showed that the switching is close to linear up to 0.2 V of gate difference and then turns sharply, so a tanh fitted to its shape gives a fundamental 0.27 dB below that of the measured curve at 0.52 V of LO. The switching function is now x / (1 + abs(x)^n)^(1/n) with its width and sharpness fitted together (0.244 V and 5.95 at tt), and the load carries a differential shunt of gcross (1 - s^2), fitted from the load conductance at the crossing. The model then reads 0.13 dB above the transistors at tt, 0.09 dB at ss_hot, 0.20 dB at ss_cold, 0.11 dB at ff_cold and 0.27 dB at ff_hot (the same runs outside signoff, and ``signoff sim`` of the model bench at tt).

Model compression below the transistors
---------------------------------------

The model's linear range was first fitted on the held quad with the load nodes at AC ground, where the transconductor alone compresses by 0.38 dB between -30 and -12 dBm at tt. The model then compressed by 0.37 dB at -12 dBm against 0.56 dB in the compression bench, and the first model records put its input P1dB 2.1 dB and its IIP3 2.5 dB above the transistors at tt (``make model-records``, core extracted). One-off runs at tt located the rest of the compression:

- With the LO on and the load nodes at AC ground, the IF current compressed by 0.38, 0.76 and 1.50 dB at -12, -9 and -6 dBm, so the switching adds next to nothing.
- With the LO on, no RF, and an IF current driven into the load nodes, the load compressed by 0.09 dB at 0.32 V and 0.31 dB at 0.50 V of differential swing, and the followers by less than 0.02 dB.

Neither part alone accounts for the transistors' 0.57, 1.14 and 2.18 dB, because the quad runs out of drain-source voltage only where a large RF current, an LO peak and an IF trough meet. The linear range is now fitted to the core's own compression at its load nodes between -30 and -12 dBm with the LO on, in a second run of the conversion deck in the model bench, and the whole of it is put into the transconductance. At tt the model then compresses by 0.56 dB at -12 dBm and reads 0.13 to 0.32 dB above the transistor points from -30 to -6 dBm (model bench and model runs outside signoff on the header and netlist of the sign-off run).

Stretch budgets
---------------

The stretch rows gate nothing and are printed by every sign-off run. Each missed budget was checked against the stack at 1.14 V, and at least three circuit changes were tried for it on a scratch copy of the netlists. Each attempt was run with ``signoff sim --schematic`` (core from its schematic) against the unchanged circuit run the same way; for those runs the headroom bench probed the pair sources and the tail by their hierarchical names (xgm.s_p), which exist only on the schematic. Attempts that leave the core unchanged were also run with ``signoff sim`` on the extracted core, and their figures are marked extracted. Elsewhere the gain with the core extracted is taken as the schematic gain less 0.475 dB, the difference of the unchanged circuit at ss_hot and 5.15 GHz (8.224 dB against 7.749 dB); attempts run both ways agree with that within 0.01 dB. Gain is at ss_hot and 5.15 GHz, the noise estimate at ss_hot and compression at tt and -12 dBm.

Headroom at 1.14 V
~~~~~~~~~~~~~~~~~~

The common-mode loop holds the load drop at 0.352 of the supply. The RF drains sit one quad gate-source voltage below the LO gate level, and the pair sources one pair gate-source voltage below the RF gate level. Both gate levels are a mirrored current of about 50 uA through an rppd resistor (xrq and xrr2), so they follow the sheet resistance while the load drop does not. The DC levels below are from one-off operating-point runs with the LO and RF at rest and the least values from the headroom bench at -12 dBm, both with the core from its schematic and before the change of xrr2 below.

.. list-table::
   :header-rows: 1

   * - Element at 1.14 V
     - Plan's budget
     - ss_cold
     - ss_hot
     - ff_hot
     - ss_cold_lowres
   * - Load drop
     - 0.49 V
     - 0.399 V
     - 0.397 V
     - 0.397 V
     - 0.397 V
   * - Quad drain-source, DC and least
     - 0.15 V
     - 0.423, 0.091 V
     - 0.459, 0.204 V
     - 0.349, 0.057 V
     - 0.469, 0.184 V
   * - RF drain rise with the LO on
     - 0.10 V
     - 0.276 V
     - 0.222 V
     - 0.254 V
     - 0.233 V
   * - IF swing at the load
     - none
     - 0.225 V
     - 0.163 V
     - 0.185 V
     - 0.189 V
   * - Pair drain-source, DC and least
     - 0.15 V
     - 0.197, 0.163 V
     - 0.185, 0.159 V
     - 0.257, 0.221 V
     - 0.175, 0.145 V
   * - Degeneration drop
     - 0.09 V
     - 0.010 V
     - 0.008 V
     - 0.011 V
     - 0.009 V
   * - Tail drain-source, DC and least
     - 0.12 V
     - 0.111, 0.116 V
     - 0.091, 0.095 V
     - 0.126, 0.131 V
     - 0.090, 0.094 V
   * - Supply that meets all three budgets
     - 1.14 V
     - 1.160 V
     - 1.072 V
     - 1.121 V
     - 1.107 V

The last row is the load drop plus, for the quad, the pair and the tail, each budget and what the element loses at -12 dBm, plus the degeneration drop. The RF drains rise with the LO by 2.2 to 2.8 times the plan's figure, which takes what the smaller load drop gave back. Only ss_cold needs more than 1.14 V, by 20 mV on the schematic and 8 mV with the core extracted. At the other corners the slack exists but sits in the wrong element. With the load drop fixed, the LO gate level trades the quad against the pair and the RF gate level trades the pair against the tail, each nearly one for one. The LO gate level can hardly rise, because the quad gate peak at ss_cold and 1.26 V is 1.303 V with the core extracted and each um of xrq moves it by about 10 mV. Only a smaller load drop share frees headroom for all three, and it slows the common-mode loop, which must settle in the 30 ns before the window. At a share of 0.30 (xrr1 64.76 um) the IF common-mode drift at the crossing fs_hot_lowsupply reads 2.09 mV against its 1 mV bound (0.42 mV for the kept circuit), at 0.33 it reads 1.10 mV, and at 0.27 (with xrr2 11.9 um) it fails at ss_hot and ff_hot as well (1.51 and 1.36 mV).

Least quad drain-source voltage
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Change
     - Quad at ff_hot, ss_cold
     - Pair at ss_hot, ss_cold_lowres
     - Gain
     - NF estimate
     - Compression
   * - none
     - 0.057, 0.091 V (0.074, 0.099 V extracted)
     - 0.159, 0.145 V
     - 8.22 dB (7.75 dB extracted)
     - 15.21 dB (15.45 dB extracted)
     - 0.60 dB (0.56 dB extracted)
   * - load drop share 0.30
     - 0.086, 0.113 V
     - 0.171, 0.156 V
     - 8.30 dB
     - 15.25 dB
     - 0.61 dB
   * - xrq 29 um to 24 um
     - 0.098, 0.112 V
     - 0.133, 0.121 V
     - 7.96 dB
     - 15.35 dB
     - 0.55 dB
   * - share 0.30, xrq 26 um, extracted
     - 0.117, 0.140 V
     - 0.159, 0.144 V
     - 7.70 dB
     - 15.57 dB
     - 0.56 dB
   * - share 0.30, xrq 25 um, extracted
     - 0.125, 0.146 V
     - 0.153, 0.138 V
     - 7.65 dB
     - 15.60 dB
     - 0.56 dB

The last attempt meets the row at the five sign-off corners, but its IF common-mode drift at fs_hot_lowsupply reads 2.29 mV, its pair at ss_cold_lowres falls to 0.138 V, and the quad still reads 0.107 V at fs_cold_lowsupply (schematic). The row is out of reach until the common-mode loop settles faster at a smaller load drop share.

Least tail drain-source voltage
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The tail's own size does not set this figure. The tail node sits a pair gate-source voltage and the degeneration drop below the RF gate level, and the replica loop holds the tail current at any drain voltage, so a wider or shorter tail only lowers its saturation voltage. Each attempt therefore raises the RF gate level:

.. list-table::
   :header-rows: 1

   * - Change
     - Tail at ss_hot, ss_cold_lowres
     - Pair at ss_hot, ss_cold
     - Quad gate peak at ss_cold, 1.26 V
     - Gain
     - NF estimate
     - Compression
   * - none
     - 0.095, 0.094 V
     - 0.159, 0.163 V
     - 1.312 V (1.303 V extracted)
     - 8.22 dB
     - 15.21 dB
     - 0.60 dB
   * - xrr2 8.96 um to 11.2 um
     - 0.114, 0.113 V
     - 0.143, 0.143 V
     - 1.312 V
     - 8.06 dB
     - 15.27 dB
     - 0.61 dB
   * - xrr2 12.5 um, xrq 31.5 um
     - 0.126, 0.126 V
     - 0.144, 0.141 V
     - 1.332 V
     - 8.05 dB
     - 15.26 dB
     - 0.65 dB
   * - share 0.30, xrr2 12.2 um, xrq 30 um, extracted
     - 0.125, 0.124 V
     - 0.155, 0.154 V
     - 1.312 V
     - 7.64 dB
     - 15.57 dB
     - 0.60 dB

The last attempt meets the row at every sign-off corner, but it leaves 8 mV on the quad gate peak at 1.26 V (the schematic exceeds 1.32 V by 1 mV), lowers the pair at ss_cold_lowres to 0.139 V, and reads 1.70 mV of IF common-mode drift at fs_hot_lowsupply. Without the smaller share the pair misses at the sign-off corners and the gate peak exceeds 1.32 V. The row is out of reach for the same reason as the quad's.

Least pair drain-source voltage at ss_cold_lowres
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Against ss_cold, the low-sheet resistors lower the RF drains by 44 mV and the pair sources by only 22 mV.

.. list-table::
   :header-rows: 1

   * - Change
     - Pair at ss_cold_lowres
     - Tail at ss_hot
     - Quad gate peak at ss_cold, 1.26 V
     - Gain
     - Drift at fs_hot_lowsupply
   * - none
     - 0.145 V (0.148 V extracted)
     - 0.095 V
     - 1.312 V (1.303 V extracted)
     - 8.22 dB (7.75 dB extracted)
     - 0.42 mV
   * - xrr2 8.96 um to 8.5 um (kept)
     - 0.149 V (0.151 V extracted)
     - 0.091 V extracted
     - 1.303 V extracted
     - 7.78 dB extracted
     - 0.44 mV
   * - load drop share 0.33
     - 0.149 V (0.152 V extracted)
     - 0.095 V extracted
     - 1.312 V
     - 7.79 dB extracted
     - 1.10 mV
   * - xrq 29 um to 30 um
     - 0.150 V (0.152 V extracted)
     - 0.095 V
     - 1.320 V (1.311 V extracted)
     - 7.78 dB extracted
     - 0.41 mV

The lower RF gate level meets the row with every sign-off row and the crossings' loop rows held, at a cost of 4 mV of tail drain-source voltage at every corner on a row that is out of reach anyway. It is kept (xrr2 in the bias block). After the change a run of ``signoff sim crossings/datrix.toml headroom --corner ss_cold_lowres`` with the core extracted read 0.151 V for the pair and 0.090 V for the tail there; ``doc/crossings.md`` holds the figures from before the change. The higher LO gate level halves the gate-peak margin, and the smaller share fails the drift at the crossing.

RF drain capacitance
~~~~~~~~~~~~~~~~~~~~

With an even finger count the kit's model gives each device a drain area of 0.19 um times its width whatever the number of fingers, so on the schematic only widths and lengths move the node. Attempts, drain_cap bench at ss_cold:

.. list-table::
   :header-rows: 1

   * - Change
     - RF drain
     - Gain
     - NF estimate
     - Compression
   * - none
     - 150.1 fF (175.2 fF extracted)
     - 8.22 dB
     - 15.21 dB
     - 0.60 dB
   * - bleed PMOS 40 um by 0.2 um to 26 um by 0.13 um, two fingers
     - 142.0 fF
     - 8.25 dB
     - 15.20 dB
     - 0.58 dB
   * - the same, and pair 80 um to 64 um with its replicas
     - 128.5 fF
     - 7.59 dB
     - 15.60 dB
     - 0.52 dB
   * - the same, and quad 32 um to 25 um with its replica
     - 116.9 fF
     - 7.33 dB
     - 15.69 dB
     - 0.52 dB

The shorter bleed PMOS takes 8 fF off at no cost; it changes the drawn core and is left for its next drawing. Beyond it, each fF taken from the pair costs 0.049 dB of gain and 0.029 dB of noise at ss_hot, and each fF from the quad 0.023 dB and 0.008 dB, against the 0.019 dB of gain that a fF of drain capacitance costs. With the drawn wiring the last attempt would read about 137 to 142 fF with 0.85 dB of gain margin and 0.06 dB of noise margin, and its quad gate peak at 1.26 V reads 1.332 V. The quad is at its 25 um floor (design review, DR6). The budget is out of reach while the noise row holds.

Gate level and loop range over the reference current and LO drive
------------------------------------------------------------------

The quad gate level was a mirrored share of iref (50 uA) through the replica xmq and the rppd xrq, so it moved with iref. With iref at 120 uA and the LO at +1 dBm the headroom bench read a quad gate peak of 1.373 V at ss_cold and 1.26 V (``signoff sim`` with ``--at vdd=1.26 --at iref_dc=120e-6 --at lo_dbm=1``, core extracted), against 1.303 V at 100 uA and 0 dBm. The leg current now comes from the supply less a PMOS source-gate voltage over an rppd (xmpl, xrl), mirrored 1:1 into the replica. It carries no iref term, the ratio of two rppd sets its drop, and the higher PMOS threshold at slow, cold corners lowers the level where the gate peak is highest. The old leg rose 0.53 V per volt of supply at ss_cold and 0.39 V per volt at tt, and the new one must not rise faster. The narrower the replica, the more of the level is a gate-source voltage and the less follows the supply. Attempts, from one-off operating-point runs of the LO leg alone (the level at tt was set back to 0.932 V by xrq):

.. list-table::
   :header-rows: 1

   * - LO leg
     - Level at tt
     - Supply slope at tt, ss_cold
     - Level at ss_cold, 1.26 V
   * - iref mirror, replica 4 um (before)
     - 0.932 V
     - 0.39, 0.53 V/V
     - 1.026 V (1.063 V at 120 uA)
   * - supply over rppd, PMOS 10 um by 1 um, replica 4 um
     - 0.831 V
     - 0.68, 0.57 V/V
     - 0.913 V
   * - the same with PMOS 40 um by 2 um, replica 2 um, xrq 27 um
     - 0.931 V
     - 0.61, 0.61 V/V
     - 1.005 V
   * - PMOS 40 um by 2 um, replica 1 um, xrq 19.6 um (kept)
     - 0.932 V
     - 0.53, 0.53 V/V
     - 1.001 V

A +1 dBm LO still adds about 30 mV at the gates whatever sets their level. The LO coupling cmim was lowered from 20 um to 17 um, which takes the gate swing down by about a tenth. The headroom bench at ss_cold, 1.26 V, iref 120 uA and +1 dBm then read 1.312 V with the new leg alone and 1.296 V with the smaller coupling as well (core extracted). The smaller coupling costs 0.08 dB of gain at ss_hot and 5.15 GHz (8.28 against 8.36 dB, ``--schematic``). The replica is 1 um by 0.13 um, so its own threshold mismatch moves the gate level of a part, which the corners do not show. Over 16 mismatch samples at slow NMOS, fast PMOS and -20 C the gate peak spreads with 6.8 mV sigma ("Gate peak at sf_cold and during wake-up" below).

The tail follows iref while the common-mode loop pins the quad current, so the bleed takes up the whole tail error. At slow transistors, 85 C, 1.14 V and high-sheet rppd (the crossing ss_hot_highres) with iref at 120 uA the bleed must carry about 1.75 mA a side. Attempts, each run with the conversion bench at that crossing and 5.1 GHz with ``--schematic``, and for gain (ss_hot, 5.15 GHz), noise (ss_hot) and loop margin (ff_cold) at 100 uA:

.. list-table::
   :header-rows: 1

   * - Bleed
     - Load common-mode error, bleed gates
     - Gain
     - NF estimate
     - Loop margin at ff_cold
   * - 40 um by 0.2 um, 100 ohm (before, new LO leg)
     - -31.9 mV, 4 mV
     - 8.36 dB
     - 15.13 dB
     - 55.6 degrees
   * - 28 um by 0.13 um, 100 ohm
     - -12.8 mV, 13 mV
     - not run
     - not run
     - not run
   * - 40 um by 0.2 um, 60 ohm
     - -0.7 mV, 64 mV
     - 8.37 dB
     - 15.23 dB
     - 52.1 degrees
   * - 40 um by 0.13 um, 100 ohm (kept)
     - +0.7 mV, 92 mV
     - 8.31 dB
     - 15.22 dB
     - 53.1 degrees

The shorter bleed keeps the most range for the least noise. With it the loop margin read 45.9 degrees at ss_cold with iref at 120 uA (cmfb_loop bench, ``--schematic``). There the bleed gates sit low, so the follower between the loop amplifier and the bleed gates carries little current through its 5 kohm pull-down and its pole moves in. A 3 kohm pull-down gave 49.6 degrees, and with the dominant-pole cmim raised from 38 um to 44 um (2.9 pF) 57.3 degrees, with at least 24 dB of loop gain and 57 degrees at the other corners and both ends of iref. The IF common-mode drift at ss_hot stayed at 0.12 mV.

The first crossings run with these changes (``make crossings``, core extracted) missed the loop rows with iref at 80 uA at fast, hot crossings. There the bleed must carry little current, so the bleed gates sit near 0.56 V, the loop amplifier's output near 0.85 V at 1.14 V, and its PMOS output device leaves saturation. The common-mode loop gain read 12.9 dB at sf_hot_lowsupply and 15.7 dB at ff_hot_highsupply, and the load common mode missed its reference by 16.7 and 22.9 mV. Attempts, each run with the cmfb_loop bench at those crossings and iref at 80 uA (one-off ``signoff sim`` runs on scratch copies, core extracted):

.. list-table::
   :header-rows: 1

   * - Loop amplifier and follower
     - Loop gain at sf_hot_lowsupply, ff_hot_highsupply
     - Least phase margin, locked corners, both iref ends
   * - follower 10 um by 0.5 um, loads 4 um (before)
     - 12.9, 15.7 dB
     - 57.3 degrees (ss_cold, 120 uA)
   * - follower 20 um by 2 um
     - 6.7, 7.3 dB
     - not run
   * - follower 40 um by 4 um
     - 8.4, 8.4 dB
     - not run
   * - follower 40 um by 0.5 um
     - 31.2, 33.5 dB
     - 54.9 degrees (ss_cold, 120 uA)
   * - follower 40 um by 0.5 um, loads 8 um (kept)
     - 34.4, 36.5 dB
     - 56.4 degrees (ff_cold, 120 uA)

The longer followers have the higher gate-source voltage at 120 uA and make it worse. The wide follower lowers the amplifier's output by its overdrive, and the wider loads lower their own saturation voltage. With the kept circuit the conversion bench read a load common-mode error of 14.4 mV at ff_hot_highsupply and 7.6 mV at sf_hot_lowsupply with iref at 80 uA, and 7.70 dB of gain at ss_hot and 5.15 GHz (7.73 dB before).

The tail replica loop gain also fell below its 20 dB row with iref at 80 uA at the fast, hot crossings (18.9 dB at ff_hot_lowsupply, 19.4 dB at ff_hot_highsupply and 19.5 dB at fs_hot_lowsupply, phase margin above 94 degrees). The tail replica sits at the tail's own drain voltage, about 0.09 V there, so it is barely saturated. A replica cascode twice as wide (xmc 10 um) gave at least 27.6 dB at every one of those crossings, but it lifts the replica's drain above the tail's, so the tail carries less than its share: power at tt fell from 7.79 to 7.39 mW and the gain at ss_hot and 5.15 GHz from 7.70 to 7.17 dB. A longer mirror leg feeding the replica (xmp2 50 um by 2 um) gave 18.7 to 19.3 dB, and a longer cascode (5 um by 0.5 um) 15.3 to 18.3 dB. None was kept, and the miss at those crossings is listed in signoff/pending (bias_loop_gain_low_iref).

The start-up bench's check for a wrong state compared the supply current at rest with a fixed 6.3 mA, so a part with iref at 120 uA, which draws 8.0 mA at ff_cold, read as a wrong state. The expected current now scales with the reference current of the run.

Power-down
----------

Taking the pin ``pd`` high (1.2 V CMOS level) opens every path from vdd to vss. One inverter in ``datrix_open`` (NMOS 1 um, PMOS 2 um) makes its complement ``pdb`` for the switches that conduct while the mixer runs. The RF and LO terminations are passive and stay as they are. Every switch is an sg13_lv device 0.13 um long:

.. list-table::
   :header-rows: 1

   * - Path
     - Switch
     - Width
     - Sized for
   * - bias mirrors and replica legs
     - NMOS at the shared source of the reference diode and its mirror (bias ``xon_ref``, conducting while pd is low), PMOS from the PMOS master pref to vdd (``xoff_pref``)
     - 10 um, 1 um
     - the iref pin sits 15 mV higher at tt while running (0.403 V against 0.388 V, model bench's pin voltage in the CI runs of 2026-12-26 and 2026-12-25); with pd high the reference path is open, so a reference fed from vdd rises to its compliance and draws nothing (see "A chip's reference in power-down"); pref is only held against leakage
   * - tail, sinks and the loop's tail, RF gate level
     - NMOS from vtail, vsink and vrf to vss (``xoff_tail``, ``xoff_sink``, ``xoff_rf``)
     - 1 um each
     - holding the gates against leakage; the loop's tail takes its gate from vsink
   * - bleed sources
     - PMOS from the bleed gates to vdd (cmfb ``xoff_bleed``)
     - 2 um
     - holding the gates against leakage
   * - 3 kohm bleed-gate pull-down
     - NMOS in series at its foot (cmfb ``xon_pull``)
     - 10 um
     - about 70 ohm in series with 3 kohm
   * - loop reference divider
     - NMOS at its foot (cmfb ``xon_ref``)
     - 4 um
     - a reference about 1 mV higher
   * - IF followers into the IF loads
     - PMOS header in each follower drain (if_buffer ``xhead_p``, ``xhead_n``), gates from pd through 20 kohm and a 22 um square cmim
     - 160 um
     - 11 mV drop at ss_cold (operating point), where each follower keeps 0.80 V drain-source against a saturation voltage of 0.11 V

With pd low the switches move the figures by little. Runs of ``signoff sim`` before and after the change (core extracted, other blocks from their schematics):

.. list-table::
   :header-rows: 1

   * - Figure
     - Before
     - With the switches
   * - power at tt
     - 7.6733 mW
     - 7.6745 mW
   * - gain at tt, 5.0, 5.1 and 5.15 GHz
     - 10.078, 10.044, 10.026 dB
     - 10.074, 10.040, 10.022 dB
   * - gain at ss_hot, 5.15 GHz
     - 7.778 dB
     - 7.773 dB
   * - load common-mode error at tt and at ss_hot, 5.15 GHz
     - 1.89 and 3.50 mV
     - 1.88 and 3.47 mV

The start-up bench at tt reads 0.997 us, and the loop, noise and model benches at tt read as in the sign-off run of 2026-12-25 (common-mode loop 65.4 degrees and 41.9 dB, tail replica loop 89.4 degrees, noise estimate 13.76 dB, model against transistors 0.14 dB).

The figures in the rest of this section are those of the first power-down circuit, before the changes of the sections that follow it. The pd_current bench then held pd high from the operating point on, with the IF loads attached, iref from an ideal source and the LO and RF of the conversion bench, and took the mean supply current over ten LO periods from 2 ns. The wakeup bench then read the time until the load common mode alone, averaged over 10 ns, stayed within 5 mV of its final value. Figures from ``signoff sim signoff/datrix.toml pd_current -j 2`` and ``signoff sim signoff/datrix.toml wakeup`` (core extracted, other blocks from their schematics):

.. list-table::
   :header-rows: 1

   * - Corner
     - pd_current
     - wakeup
   * - tt
     - 0.339 uA
     - 0.144 us
   * - ss_hot
     - 0.208 uA
     - 0.177 us
   * - ss_cold
     - 0.016 uA
     - 0.163 us
   * - ff_cold
     - 0.632 uA
     - 0.121 us
   * - ff_hot
     - 4.66 uA
     - 0.155 us
   * - ff_hot at 1.26 V
     - 5.24 uA
     -

Most of the current at ff_hot flows through the quad, whose gates the LO still swings to about 0.3 V. One run at ff_hot and 1.26 V with the LO at +1 dBm and iref at 120 uA read 5.95 uA, and wakeup runs at the four outer corners with iref at 80 and 120 uA read 0.114 to 0.233 us (``signoff sim`` with ``--at``, core extracted). One pd_current run takes 5.3 s and one wakeup run 2.0 s of ngspice CPU time at tt on one thread. The planted fault ``follower_header_dropped`` (one follower without its header) read 790 uA at tt in a run of ``signoff sim signoff/datrix.toml pd_current --corner tt`` on a patched scratch copy. The crossings of ``crossings/datrix.toml`` were not run with the power-down benches.

``make wakeup-lo`` ran the wake-up with the LO and RF on (``benches/wakeup_lo.sp``, then 1.5 us at LO time steps) at tt. Its one run on that circuit read 0.147 us, with the load common mode settling 1.9 mV from its reference and the supply at 6.40 mA, and took 29 min of CPU time (``signoff sim records/datrix.toml wakeup_lo --corner tt``, core extracted).

The Verilog-A model has the pd pin too. Its bias currents scale by 0.5 (1 - tanh((V(pd) - vdd/2) / 20 mV)), so its supply current is exactly the fitted idd with pd low and below 1 uA with pd high (unit test of the compiled model at 1.14 and 1.26 V).

Load nodes kicked above the supply at wake-up
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the header gates driven from pd directly, a 1 ns falling edge took the load nodes to 2.0 V for about a nanosecond at tt (one-off run of the wakeup deck at 10 ps steps). The loads hold the follower gates at vdd while the mixer is off, and when the headers switch on the follower sources rise by 1.1 V within a nanosecond. The followers' gate-source capacitance, about 1.3 pF each, then drives the 560 ohm load nodes up, and the quad saw 1.93 V from drain to gate, past its rating. The header gates now follow pd through 20 kohm and a 22 um square cmim, about 30 ns with the gates' own capacitance, so the follower sources rise over about 10 ns. In the same one-off run, with both edges of pd, the load nodes peak at 1.29 V at tt and 1.38 V at ff_cold, and the quad sees at most 1.18 V from drain to gate or source. The wake-up time did not move (0.144 us at tt).

Gain cost of the follower headers
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Headers of 80 um lowered the gain at ss_hot and 5.15 GHz by 0.015 dB (``signoff sim`` of the conversion bench). A one-off run with 800 um headers gave the gain back in full, while wider switches at the feet of the pull-down and the reference divider moved it by 0.003 dB, so the headers' 30 ohm or so in the follower drains set the loss. At 160 um the loss is 0.005 dB, and the off-state current at ff_hot and 1.26 V rises by about 0.5 uA.

Leakage with the LO on
~~~~~~~~~~~~~~~~~~~~~~

The first pd_current run read 5.67 uA at ff_hot and 1.26 V, against 3.08 uA from an operating point there with the LO off. Splitting the supply by block in a one-off run showed 4.0 uA in the core: the LO swings the quad gates to 0.30 V, and the quad conducts into RF drains that the pair holds low, since the RF gate level floated at 36 mV. Pulling vrf to vss (``xoff_rf``) lowered the run to 4.75 uA, while pulling the LO gate level to vss as well took only 0.14 uA more, so the LO gate level is left to its own leg.

Fault patch out of step with the loop
-------------------------------------

The first whole CI run after the loop's PMOS loads were widened ended SIGNOFF FAIL on the faults check, because the planted fault cmfb_inverted no longer applied: its context still held the 4 um loads. Every spec row was met in that run. The patch context was renewed without changing what it plants, and a unit test (tests/test_faults.py) now applies every fault patch with ``patch --dry-run`` to the product, so a drifted patch fails in seconds rather than at the end of a sign-off run. The next CI run caught all four faults of datrix.toml.

Power-down with the LO running
------------------------------

With pd high the LO gate-level leg was off, and the quad replica diode let the LO gate level fall to 0.08 to 0.19 V while the unloaded quad drains sat at vdd. An integrator keeps the synthesizer running while the mixer sleeps, so the LO still swung the quad gates by about 0.3 V around that level, and the quad drain-to-gate voltage reached 1.340 V at tt and up to 1.386 V with the LO at +1 dBm (design review, DR37), past the 1.32 V of the rating plus 10%. Holding the drains low would need a switch across each 560 ohm load, so the gate level is held instead. The foot of the quad replica's rppd (xrq) now runs through an NMOS switch (``xon_q``, 10 um) to vss, and a second diode-connected NMOS (``xhold``, 1 um by 0.13 um) sits across that switch. While running, the switch shorts the diode and adds about 2 mV to the LO gate level (headroom bench, quad_gate_peak_tolerance 1.295 V against 1.293 V before). With pd high the switch opens, and a PMOS trickle from vdd (``xtrickle``, 0.15 um by 20 um, gate on pdb) feeds about 0.4 uA through the replica and the diode in series, so the level sits at two sub-threshold gate-source voltages.

A first trickle of 0.15 um by 10 um held the level at 0.83 V at tt and 1.26 V and drew 0.85 uA. The kept 20 um trickle reads as below (``signoff sim signoff/datrix.toml pd_current -j 4`` of 2026-12-25, iref from a PMOS mirror on vdd, core extracted). The new pd_current bench also prints the largest drain-gate, gate-source or drain-source voltage of a quad device over its window, which the new project row quad_pd_peak holds to 1.32 V at every corner with the LO at +1 dBm and vdd at 1.26 V.

.. list-table::
   :header-rows: 1

   * - Corner
     - LO gate level with pd high
     - Largest quad terminal pair, +1 dBm, 1.26 V
     - Supply current with pd high
   * - tt
     - 0.773 V
     - 0.754 V
     - 0.682 uA
   * - ss_hot
     - 0.769 V
     - 0.735 V
     - 0.475 uA
   * - ss_cold
     - 0.942 V
     - 0.585 V
     - 0.168 uA
   * - ff_cold
     - 0.760 V
     - 0.761 V
     - 1.067 uA
   * - ff_hot
     - 0.553 V
     - 0.980 V
     - 3.345 uA
   * - ff_hot at 1.26 V
     - 0.574 V
     - 
     - 4.042 uA

The level is highest at ss_cold, where the gate peaks at about 1.27 V from the bulk, still below 1.32 V. The held level is a high-impedance node under the running LO, so one run at ff_hot, 1.26 V and +1 dBm moved the window from 10 ns to 150 ns: the level read 0.576 V against 0.575 V, and the largest terminal pair 0.979 V against 0.980 V (``--at tstart=150e-9``, one run of 2.9 min).

A chip's reference in power-down
--------------------------------

pd shorted the iref pin to vss through an NMOS. That stops an ideal current source from driving the pin anywhere, but a chip's reference is a PMOS mirror from vdd, which then keeps sourcing its full current into the switch: 102 to 105 uA against the 10 uA row (design review, DR39), which the pd_current bench did not see because it fed iref from an ideal source and counted the supply pin alone. The short is gone. The reference diode and its mirror now share one source node, which an NMOS switch (``xon_ref``, 10 um) ties to vss while pd is low. Both sources sit on the same node, so the mirror ratio does not move, and the iref pin sits 15 mV higher at tt (0.403 V against 0.388 V). With pd high the path is open, and the pin rises to the reference's compliance with nothing flowing. The pd_current and wakeup benches feed iref through a PMOS mirror from vdd (``benches/reference.inc``), whose input leg runs from its own supply, so that the current counted from vdd is the mixer's and the mirror output device's. With pd high the figures are those of the table above. Note that an ideal current source into iref with pd high has nowhere to go, so a testbench of the IP must feed the pin from a source with a compliance, as a chip does.

With pd low the mirror feeds iref as the ideal source does. One run at tt and 5.1 GHz with the mirror (``signoff sim records/datrix.toml conversion_mirror --corner tt``, core extracted) read 9.923 dB of gain with the iref pin at 0.403 V, against 9.910 dB from the ideal source (``signoff sim signoff/datrix.toml conversion --corner tt --at frf=5.1e9``), 0.014 dB apart. The mirror's output sits at a lower drain voltage than its input, so it delivers slightly more current.

Wake-up that watched only the load
----------------------------------

The wakeup bench read the time until the load common mode settled. With the follower headers' gate RC made 100 times slower it still read 0.13 to 0.17 us, and with the headers never turned on it still passed at tt and ff (design review, DR38), since the load settles whatever the followers do. Wake-up now ends when the load common mode and the IF outputs' common mode both stay within 5 mV of their final values and the supply current within 3% of its final value. The run is 20 us long, so that a start ten times slower than the 2 us row is still measured rather than cut off. The same deck then runs again with pd held low from its running operating point (1 us), and a wake-up whose final load or IF common mode lies more than 5 mV, or whose supply lies more than 3%, from that run fails, as does a run that never settles or still moves over its last 0.5 us.

The planted fault ``follower_header_slow`` types the header gate resistor 7.69m long in place of 76.9u, a hundred times the resistance. Every steady state stays as it was. In a run of ``signoff sim signoff/datrix.toml wakeup`` with the patch applied the wake-up read 2.22 us at tt, 2.40 us at ss_hot, 3.22 us at ss_cold, 1.67 us at ff_cold and 2.15 us at ff_hot, so the row fails on its figure at four corners. The mended circuit reads 0.121 to 0.177 us (same command, 2026-12-25, iref from the PMOS mirror), and one 20 us run takes about 6 s of CPU time at tt.

Offset of the common-mode loop's amplifier
------------------------------------------

The loop amplifier's input offset sigma was about 4.1 mV, and at ff_hot with iref at 80 uA two of 30 samples put the load common mode more than 15 mV from its reference (design review, DR40), while the row judged the nominal netlist alone. The new operating-point bench (``benches/op.sp``, LO and RF at rest) prints the load common-mode error, and the new row load_cm_error_mismatch holds its mean and three sigma over 30 samples within 15 mV at every corner with iref at 80 uA. The first-cut amplifier read 3.19 mV sigma at tt and a mean of 6.98 mV, 16.55 mV at three sigma. Every amplifier device was given four times its area at the same W/L (pair 20 um by 1 um, PMOS loads 16 um by 1 um, cascoded mirror 20 um by 2 um), which halved the sigma and, through the longer loads, raised the loop gain by about 5 dB. The larger devices moved the mirror poles in, and the phase margin collapsed. Attempts, each run with the op bench over 30 samples at every corner and the cmfb_loop bench at every corner and both iref ends (``signoff sim``, core extracted), and where noted the conversion bench at 5.1 GHz at every corner:

.. list-table::
   :header-rows: 1

   * - Amplifier
     - Worst three sigma, load common mode
     - Least phase margin
     - Note
   * - first cut
     - 16.55 mV (tt only)
     - 56.4 degrees
     -
   * - pair alone four times
     - 16.98 mV (ff_hot)
     - 43.0 degrees
     - the pair's gate capacitance divides the sense node against its 54 fF bypass
   * - every device four times, same W/L
     - 13.79 mV (ff_hot)
     - 21.8 degrees
     -
   * - pair four times, loads and mirror four times as wide at the same length, sense bypass 12 um
     - 30.74 mV (ff_hot)
     - 38.5 degrees
     - the wide loads lose gain, 18.4 mV of systematic error at ff_hot
   * - every device four times, sense bypass 12 um, dominant pole 8.7 pF
     - 13.79 mV (ff_hot)
     - 56.5 degrees
     - IF common-mode drift 3.33 mV at ff_hot against 1 mV, gain 7.63 dB at ss_hot: too slow for the 30 ns settle
   * - every device four times, 2.6 kohm in series with the 2.9 pF dominant pole (kept)
     - 13.80 mV (ff_hot)
     - 61.6 degrees
     - IF drift at most 0.38 mV, gain 7.71 dB at ss_hot, 5.1 GHz

The series rppd (``xrz``, 1 um by 10 um) puts a zero near 21 MHz, ahead of the mirror poles. The loop now crosses unity at 46 MHz at ff_cold with iref at 120 uA, faster than before, with at least 44.3 dB of gain at 100 uA. Over 30 samples the offset sigma reads 1.74 to 1.81 mV at the five corners.

Mutants of the measurement code
-------------------------------

A mutation run of the measurement code found 35 of 76 mutants passing every test (design review, DR42): result files not deleted before a run, the noise and model benches ignoring the row's iref and RF frequency, fitted model parameters that no test asserted, a gain error compared without its absolute value, a tolerance moved from 30 to 50 mV, a 'Timestep too small' with exit status 0 read as a result, scripts that ignored a failed ``signoff sim``, a ripple test sampled on the zeros of its ripple, and comparisons of order-one figures with an absolute tolerance of 1e-12. ``pytest.approx`` also adds an absolute tolerance of 1e-12 of its own, so capacitances near 1e-13 F and noise densities near 1e-17 passed at any value; those comparisons now set ``abs=0``. The mended code reads every failure line of an ngspice log as an error whatever the exit status, takes frf and iref_dc from the row in the model bench's decks, and asserts all 20 fitted parameters of a known core at two rows. ``scripts/crossings.py`` and ``scripts/sensitivity.py`` stop on a failed run and leave their documents as they were, and ``scripts/datasheet.py`` takes each row's status from signoff's report alone.

``make mutants`` (``scripts/mutants.py``) applies a fixed list of single-line mutants of ``datrix/`` and ``scripts/`` to a copy of the project and runs pytest on each. Survivors stay in the list. The wake-up's own bounds survived the first run of the new power-down mutants (the supply band, the load common-mode tolerance and the off share), because the tests took them from the code; each now also has a test with a known answer. The last run, on the final code and tests (107 mutants, 10.2 min on six cores, 2026-12-26), caught 105. Two survive: the window-edge slack of the tone measurement moved from 1e-9 to 1e-6 of the window, and the repeat tolerance of the model records moved from 0.01 to 0.1 dB. No test input lands between those values, and none was added.

Gate peak at sf_cold and during wake-up
---------------------------------------

The gate-peak tolerance row (iref 120 uA, LO +1 dBm, 1.26 V) runs at ss_cold, while the worst crossing is slow NMOS against fast PMOS at -20 C (design review, DR41). The crossings configuration now holds that row at sf_cold_lowsupply with 16 mismatch samples, each of which must hold. In ``signoff sim crossings/datrix.toml headroom --corner sf_cold_lowsupply`` of 2026-12-25 (core extracted) the nominal run read 1.304 V and the samples 1.290 to 1.318 V, 6.8 mV sigma, so the row is met with 2.4 mV to spare.

The new make target ``wakeup-lo`` measures the highest quad gate voltage from the pd edge on with the LO and RF running, at ss_cold and sf_cold with iref at 120 uA, the LO 1 dB hot and vdd at 1.26 V (record row wakeup_gate_peak). Its first run read 1.3264 V at sf_cold and 1.3187 V at ss_cold, against 1.304 and 1.295 V once settled: the tail came up about 0.1 us after pd fell, before the common-mode loop's amplifier had slewed its 2.9 pF output down to turn the bleed on, so the whole tail current ran through the quad and the load common mode fell to 0.25 V. When the bleed caught up the load nodes rose by 0.5 V within 10 ns, and the quad's gate-drain capacitance carried the LO gate level 22 mV past its final value. Attempts, each a wake-up run of 0.35 us at sf_cold on a scratch copy (``signoff sim records/datrix.toml wakeup_lo --corner sf_cold``, core extracted):

.. list-table::
   :header-rows: 1

   * - Change
     - Gate peak at wake-up, sf_cold
     - Cost
   * - none
     - 1.3264 V
     -
   * - LO gate level 12 mV lower (xrq 18.6 um)
     - 1.3141 V
     - least pair drain-source voltage at ss_cold 0.147 V against its 0.15 V stretch budget (0.153 V before)
   * - core tail gates through 40 kohm and 1.2 pF (kept)
     - 1.3098 V
     - wake-up with the LO at rest 0.45 to 0.63 us instead of 0.12 to 0.18 us

With the kept change the load common mode still dips, but more slowly, and its recovery is gentler. The tail replica loop sees the same replica and decoupling as before, and its rows moved by less than 0.1 dB and 0.5 degrees (bias_loop bench at every corner and both iref ends). Gain at ss_hot and 5.15 GHz read 7.71 dB and the noise estimate at ss_hot 15.49 dB (``signoff sim`` of the conversion and noise benches), as before. The planted fault follower_header_slow still fails the wakeup row at four corners (1.67 to 3.22 us). A first 1 us run of the wake-up with the LO on failed its own flatness check, since the load common mode still moved by 1.5 to 1.7 mV over the last 0.5 us behind the slower tail, so the run is now 2 us long. ``make wakeup-lo`` on the final circuit (2026-12-26, core extracted, 58 min with the three corners at once) read:

.. list-table::
   :header-rows: 1

   * - Corner
     - Wake-up with the LO and RF on
     - Highest quad gate voltage from the pd edge on
   * - tt, 1.2 V, 100 uA, 0 dBm
     - 0.538 us
     - 1.185 V
   * - ss_cold, 1.26 V, 120 uA, +1 dBm
     - 0.552 us
     - 1.301 V
   * - sf_cold, 1.26 V, 120 uA, +1 dBm
     - 0.535 us
     - 1.310 V

In each run the final IF common mode lies within 0.04 mV of the run with pd held low, and the load common mode and supply current within their bands.

Crossings after the power-down repairs
--------------------------------------

The first ``make crossings`` run after these changes drew the 16 gate-peak samples at every crossing rather than at sf_cold alone, because ``signoff sim --corner`` runs every row of a bench at the corner it is given. It took 17 minutes for the first crossing and was stopped. The sample row now has a bench of its own (gate_peak, the headroom deck), which ``scripts/crossings.py`` runs at sf_cold_lowsupply alone. ``make crossings`` was not run again in whole, so ``doc/crossings.md`` still holds the crossings of the circuit before the repairs. With the final circuit the loop and start-up benches were run at every corner of ``crossings/datrix.toml`` (``signoff sim crossings/datrix.toml cmfb_loop``, ``bias_loop`` and ``startup``, 2026-12-26, core extracted): every row is met but the known tail loop gain with iref at 80 uA at three fast, hot crossings (18.88 to 19.48 dB, signoff/pending), the common-mode loop's least margin is 51.5 degrees (ss_cold_highsupply, iref 120 uA) and its least gain 38.1 dB, and start-up takes at most 1.03 us. The conversion, noise, power-down and wake-up benches were not run at the crossings, and the headroom bench only at sf_cold (the section above).

Model records after the split of the bench drive
------------------------------------------------

The power-down benches feed iref from a PMOS mirror, so the bench sources moved from ``benches/drive.inc`` into ``benches/sources.inc``, which drive.inc includes after its supply and ideal reference. The first ``make model-records`` after the split failed every two-tone model run, because ``scripts/model_records.py`` looked for the RF source lines in drive.inc itself. It now inlines sources.inc into the two-tone drive, and a unit test checks the result. CI does not run the model records, so only that make target showed the break.
