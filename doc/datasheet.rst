Datrix 5 GHz down-conversion mixer
==================================

Datrix is a double-balanced Gilbert-cell mixer that converts the 5.0 to 5.15 GHz band of a heterodyne receiver to a 100 MHz IF. It is built from IHP SG13G2 sg13_lv MOS devices, rppd resistors and cmim capacitors on a 1.2 V supply and needs no logic to run. The LO sits 100 MHz below the RF.

The RF enters through an on-chip 50 ohm termination and a cmim coupling capacitor on each side. An NMOS transconductor pair with 5 ohm rppd source degeneration converts it to current on a replica-biased NMOS tail. PMOS bleed sources carry about 64% of the pair current (design value at tt), so the switching quad and the 560 ohm rppd load run at a lower current. An output common-mode loop sets the bleed so that the load drop is 0.352 of the supply. The LO reaches the quad gates through a cmim divider. NMOS source followers drive the IF outputs, and one bias block fed by a 100 uA reference sets every current and gate level.

::

    rf_p/rf_n --[port: 50R shunt, cmim]--> gm pair + rppd Rs --+-- quad --+-- rppd load --+--> if_buffer --> if_p/if_n
                                            NMOS tail mirror    |          |              |
                                                  PMOS bleed sources <---- cmfb <---------+  (load common mode
    lo_p/lo_n --[port: 50R shunt, cmim divider]----------------> quad gates                   against 0.648 vdd)
    iref --> bias: replica legs for the tail and sink gates and the RF and LO gate levels

Ports
-----

The top level is the subcircuit ``datrix`` in ``spice/datrix.spice``, with its pins in the order given below.

.. list-table::
   :header-rows: 1
   :widths: 12 10 60

   * - Pin
     - Direction
     - Levels
   * - vdd
     - supply
     - 1.14 to 1.26 V
   * - vss
     - ground
     - 0 V
   * - rf_p, rf_n
     - input
     - RF, 5.0 to 5.15 GHz, differential. Each pin is terminated to vss by a 50 ohm rppd on chip, so it sits at 0 V DC. The gates are coupled through a cmim and biased inside.
   * - lo_p, lo_n
     - input
     - LO, 4.9 to 5.05 GHz, differential, 0 dBm per side from 50 ohm. Each pin is terminated to vss by a 50 ohm rppd on chip and sits at 0 V DC.
   * - if_p, if_n
     - output
     - IF, 100 MHz, from source followers, DC-coupled. The common mode is 0.42 V at tt, 0.33 V at ss_cold and 0.47 V at ff_cold (mean of the conversion bench's IF common mode at 5.1 GHz with the LO on, CI run of 2026-12-25, core extracted).
   * - iref
     - input
     - 100 uA reference current, sunk by a diode-connected NMOS. The pin sits at 0.40 V at tt (operating point in the model bench, CI run of 2026-12-26, core extracted).
   * - pd
     - input
     - Power-down, CMOS input, high for off. It has no pull-down or pull-up and must be driven: below 0.1 vdd to run and at vdd to power down (the rows are simulated with pd at vss and at vdd). At 0.9 vdd the IF buffer headers conduct, and the current from vdd exceeds 10 uA at fast, hot corners. It draws no DC current. While it is high the IF outputs are pulled to vss by their loads, and the reference path is open, so the iref pin rises to the compliance of the reference and draws nothing.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 25 60

   * - Condition
     - Range
   * - Supply
     - 1.14 to 1.26 V, 1.2 V typical
   * - Temperature
     - -20 to 85 C
   * - RF source
     - 50 ohm per side, differential
   * - LO source
     - 0 dBm available per side from 50 ohm (0.632 V peak open circuit), differential, 100 MHz below the RF; -1 to +1 dBm per side is allowed
   * - IF load
     - 1 kohm and 1 pF per side to vss
   * - Reference
     - 100 uA into iref; 80 to 120 uA is allowed, but power exceeds the 8 mW of the power row at 120 uA (Reference current and LO drive)
   * - pd
     - driven, below 0.1 vdd to run, at vdd to power down; at 0.9 vdd the current from vdd exceeds 10 uA at fast, hot corners (pd pin)
   * - Reference in power-down
     - iref must come from a source with a compliance, such as a PMOS mirror from vdd: with pd high the pin is open

The rows are judged at the corners below, except those that the specification sets at tt alone. The resistor and capacitor corners are the PDK's own, where bcs gives the low rppd sheet resistance and wcs the high one.

.. list-table::
   :header-rows: 1

   * - Corner
     - MOS
     - Supply
     - Temperature
     - rppd
     - cmim
   * - tt
     - tt
     - 1.2 V
     - 27 C
     - PDK default
     - PDK default
   * - ss_hot
     - ss
     - 1.14 V
     - 85 C
     - bcs
     - wcs
   * - ss_cold
     - ss
     - 1.14 V
     - -20 C
     - wcs
     - wcs
   * - ff_cold
     - ff
     - 1.26 V
     - -20 C
     - bcs
     - bcs
   * - ff_hot
     - ff
     - 1.14 V
     - 85 C
     - wcs
     - wcs

Testbench
---------

Every bench drives the whole top level from real sources and loads it with the next stage. The RF is a pair of sines in antiphase, each behind 50 ohm, and the input power is the available power of both sides together. Small-signal figures are taken at -30 dBm. The LO is a pair of 0.632 V peak sines in antiphase, each behind 50 ohm. Each IF pin is loaded by 1 kohm and 1 pF to vss. The supply is an ideal source, and iref is fed by its own 100 uA source, so the reference is not counted in the power. The power-down and wake-up benches feed iref through a PMOS mirror on vdd instead, as a chip does, and count its output device in the current from vdd. The transient settles for 30 ns, which covers the common-mode loop, and is measured over the following 20 ns.

Conversion gain is the differential IF voltage at the follower outputs over the differential RF voltage at the transconductor gates, both at their own frequency. It is referred to the gates, behind the RF port's coupling capacitors, and not to the rf_p and rf_n pins. At tt the port passes 0.91 of the pin voltage to the gates at 5.1 GHz (kin_rf of the model card below, from the model bench in the CI run of 2026-12-25, core extracted).

Results
-------

The tables below are generated by ``make datasheet`` from the last sign-off runs and the model records. In the source column, "extracted core" means the whole mixer with the core extracted from its layout and the other blocks simulated from their schematics with estimated wire loads. Specification rows bind, project rows are the design's own checks, and stretch rows are printed in every run and gate nothing.

.. include:: datasheet_table.rst

Figures in the text that name the CI run of 2026-12-25 come from the circuit before the power-down repairs (design notes, from "Power-down with the LO running" on). Between that run and the CI run of 2026-12-26 the worst gain moved from 7.70 to 7.71 dB, the worst noise estimate from 15.48 to 15.49 dB, the offset sigma from 2.54 to 2.58 mV and the power at tt not at all (7.79 mW).

Three stretch budgets of the plan are missed: the least quad drain-source voltage at -12 dBm, the least tail drain-source voltage and the capacitance at each RF drain. The tail current is held by its replica leg rather than by saturation. Each budget was checked against the stack at 1.14 V with at least three recorded attempts, and none can be met at 1.14 V without breaking a binding row or the settling of the common-mode loop (design notes, "Stretch budgets"). The least quad pair current at -12 dBm stays above zero at every corner (0.0007 mA at ss_cold, CI run of 2026-12-26), so no pair cuts off at the RF peaks.

Conversion gain over the band
-----------------------------

.. figure:: datasheet/gain_vs_frequency.png

   Conversion gain over RF frequency at every corner with the band shaded, from the Verilog-A model (lines) and the transistors with the core extracted (points), written by ``make model-records``.

The gain falls by less than 0.1 dB across the band at every corner (gain row, CI run of 2026-12-26, core extracted). The worst corner is ss_hot, which pairs slow transistors at 85 C and 1.14 V with low-sheet resistors.

Input match
-----------

Each RF and LO pin sees its 50 ohm rppd termination to vss in parallel with the path through its coupling capacitor to the gate and the gate bias resistor. The table gives the reflection of one side in a differential drive, referred to 50 ohm. The LO port is measured small-signal with the quad held at its crossing, so it does not show how the input changes over a large LO cycle.

.. include:: datasheet_match.rst

Compression and intercept
-------------------------

The input P1dB row holds the gain at -12 dBm within 1 dB of the small-signal gain at tt, and the transistors compress by 0.53 dB there (CI run of 2026-12-26, core extracted). The compression curves and the two-tone third-order intercept are recorded by ``make model-records`` (``scripts/model_records.py``), which runs the model at every corner against transistor points and writes the figures to ``doc/model_records.md``.

.. list-table:: Input P1dB and IIP3 (make model-records of 2026-12-26 on the final circuit; model with its card fitted at each corner, transistors with the core extracted)
   :header-rows: 1

   * - Corner
     - Input P1dB, model
     - Input P1dB, transistors
     - IIP3 per tone, model
     - IIP3 per tone, transistors
   * - tt
     - \-9.1 dBm
     - \-9.4 dBm
     - 0.1 dBm
     - \-0.7 dBm
   * - ss_hot
     - \-7.7 dBm
     - \-8.9 dBm
     - 1.4 dBm
     -
   * - ss_cold
     - \-10.6 dBm
     -
     - \-1.4 dBm
     -
   * - ff_cold
     - \-8.4 dBm
     -
     - 0.8 dBm
     -
   * - ff_hot
     - \-10.4 dBm
     -
     - \-1.3 dBm
     -

The transistor P1dB is interpolated between transistor points 3 to 6 dB apart, so it is coarser than the model's, and at ss_hot the model's curve stays within 0.22 dB of the transistor points at -12 and -6 dBm. The input power is the available power of both RF sides together, and for the intercept the power of each tone. The lowest P1dB, at ss_cold and ff_hot, comes from the model alone.

.. figure:: datasheet/gain_vs_power.png

   Conversion gain over available RF power at every corner, from the Verilog-A model (lines) and the transistors with the core extracted (points, at the corners where they were run), written by ``make model-records``. Each dotted line lies 1 dB below the model's small-signal gain at its corner.

Noise figure
------------

The noise figure is an estimate, because ngspice has no periodic noise analysis. The noise bench holds the quad in one switching state, runs .noise at 5.1 GHz with the source resistors at 290 K, and adds 3.92 dB for square-wave switching. It leaves out the quad's own noise near the LO crossings and the noise of the LO path. The method and its limits are given in the note "Noise figure estimate".

.. figure:: datasheet/noise_by_corner.png

   SSB noise figure estimate at every corner against the 16 dB limit, sign-off run of signoff/datrix.toml, core extracted.

The worst estimate is 15.49 dB at ss_hot (CI run of 2026-12-26, core extracted), where the circuit runs at 85 C while the source stays at 290 K.

IF offset
---------

The offset is the differential IF DC voltage with the LO on and no RF, untrimmed. It is run at tt with 30 mismatch samples of fixed seeds.

.. figure:: datasheet/offset_histogram.png

   IF offset of the 30 mismatch samples at tt, sign-off run of signoff/datrix.toml, core extracted.

The sigma is 2.58 mV with the core extracted (CI run of 2026-12-26), against the 5 mV limit. The specification binds it on schematic transistors, and a run of the offset bench with the core from its schematic after the last circuit change (``signoff sim signoff/datrix.toml offset --schematic``, 30 samples, same seeds, 2026-12-26) gave 1.98 mV, against 3.40 mV in the same run before the power-down repairs, which added devices that draw mismatch.

Reference current and LO drive
------------------------------

The rows hold with the reference current anywhere from 80 to 120 uA and the LO from -1 to +1 dBm per side, except power, which rises with iref and exceeds the 8 mW of the power row at 120 uA (8.84 mW at tt in the table below, ``make sensitivity`` of 2026-12-25 with the circuit before the power-down repairs, core extracted); that row is set at 100 uA. The quad gate level is taken from the supply less a PMOS source-gate voltage over a ratio of rppd, so neither iref nor the sheet resistance moves it, and it rises 0.53 V per volt of supply. The common-mode loop has the range to absorb a tail current 20% off. Project rows hold the quad gate peak at ss_cold, 1.26 V, iref 120 uA and +1 dBm (1.295 V against 1.32 V), and the load common-mode error, both loops' gain and margin and the start-up at every corner with iref at 80 and 120 uA (results table, CI run of 2026-12-26). At slow NMOS, fast PMOS and -20 C the same gate peak reads 1.290 to 1.318 V over 16 mismatch samples, and 1.310 V during wake-up with the LO running (design notes, "Gate peak at sf_cold and during wake-up"). The tail replica loop gain with iref at 80 uA reads 18.9 to 19.5 dB at three fast, hot crossings of the ranges, below its own 20 dB row (``signoff sim`` of the crossings, listed in signoff/pending).

Gain, noise and power scale with the bias current, so the specification's rows are set at 100 uA and 0 dBm. The table gives them over the ranges at tt and at the worst corner of each.

.. include:: datasheet_sensitivity.rst

The noise estimate holds the quad in one state, so it does not depend on the LO level and was not run over it.

Power-down
----------

Taking pd to vdd opens every path from vdd to vss: a switch opens the reference path at the source of the reference diode and its mirror, the mirror gates go to their off rails, the bleed gates go to vdd, NMOS switches open the loop's pull-down, its reference divider and the LO leg, and a PMOS header opens each follower drain. The RF and LO terminations stay in place, and the IF outputs are pulled to vss by their loads. The LO may keep running: a trickle of about 0.4 uA holds the quad gate level at 0.55 to 0.97 V, so no pair of quad terminals sees more than 1.32 V with the LO at +1 dBm and vdd at 1.26 V. With pd high, the IF loads attached, the LO and RF on and iref fed from a PMOS mirror on vdd, the current drawn from vdd by the mixer and that mirror's output device is given in the results table against the 10 uA project row. After pd falls, wake-up ends when the load and IF common modes are within 5 mV and the supply current within 3% of their final values; the figures with the LO and RF at rest are in the results table, and those with them on in the design notes (``make wakeup-lo``).

Layout
------

.. figure:: core_layout.png

   The drawn core, written by ``make layout-png`` from the layout script ``layout/core.py``.

Only the core is drawn: the transconductor with its degeneration and tail, the bleed sources, the quad and the load. The IF buffer, bias block, RF and LO ports and the common-mode loop exist as schematics only and must be drawn by the integrator. The core measures 53.5 um by 68.3 um (3653 um2) and carries 396 fF of extracted wiring capacitance (``signoff run signoff/core.toml --only drc,lvs,pex`` of 2026-12-25). In the same run it has no DRC error in the PDK's decks, and LVS matches 15 devices and 10 ports.

The RF pair is interdigitated in two-finger units with a dummy at each end, and the tail sits below it. The quad is a cross-coupled group with a dummy at each end of its row. The bleed pair and its degeneration sit in the middle column in two NWells, each holding one unit of each side at the same distance from its well edge, and the load resistors are ABBA with a dummy at each end of both halves. Each pair gate has seven contacts and three vias, and the RF gate tracks carry Metal3 straps, so the gate wiring adds little resistance in series with the input. The gate, LO and IF bus pairs cross at the centre line, so each differential pair matches within 0.9% in wiring capacitance (CI run of 2026-12-25). A tie ring and a tie row keep every N+ area within 20 um of a substrate tie.

.. list-table::
   :header-rows: 1
   :widths: 18 12 50

   * - Core pin
     - Layer
     - Place and use
   * - log_p, log_n
     - Metal2
     - left edge, LO to the quad gates
   * - rfg_p, rfg_n
     - Metal3
     - right edge, RF to the transconductor gates
   * - vtail
     - Metal2
     - left edge, tail gate from the bias block
   * - vbleed
     - Metal3
     - bottom, bleed gates from the common-mode loop
   * - out_p, out_n
     - Metal3
     - top, load nodes to the IF buffer and the common-mode loop
   * - vdd
     - Metal1
     - top rail
   * - vss
     - Metal1
     - bottom tie

Verilog-A model
---------------

``model/datrix.va`` holds the module ``datrix_va`` with the pins of the top level in the same order. It is compiled with OpenVAF by ``make model`` into ``build/model/datrix.osdi``, which ngspice loads as an OSDI device. The model contains:

- a shunt resistance and capacitance per side at each input port, and the ratio of gate to pin voltage
- a tanh-compressive transconductance with a single-pole roll-off at the RF drains
- a smooth square-wave switching function of the LO voltage at the quad gates, with a load shunt while a pair crosses
- a load resistance and capacitance per side
- followers with gain, output resistance, output common mode and an offset referred to their inputs
- a fixed supply current and a resistive iref pin
- a power-down pin that takes the supply current, the transconductance and the follower outputs smoothly to zero above vdd/2

It has no noise, no LO feedthrough to the RF pins and no dependence on supply or temperature within one card. Its parameters are fitted at each corner by the model bench (``python3 -m datrix.model``) on the netlist of the run, so a card stands for one corner.

.. list-table::
   :header-rows: 1
   :widths: 10 50 12 14

   * - Parameter
     - Meaning
     - Default
     - Fitted at tt
   * - rin_rf, cin_rf
     - RF port shunt per side, from its admittance at 5.1 GHz with the quad at its crossing
     - 50 ohm, 0
     - 46.4 ohm, 181 fF
   * - kin_rf
     - transconductor gate over RF pin voltage
     - 1
     - 0.908
   * - rin_lo, cin_lo
     - LO port shunt per side, from its admittance at 5.0 GHz with the quad at its crossing
     - 50 ohm, 0
     - 48.4 ohm, 97 fF
   * - kin_lo
     - quad gate over LO pin voltage
     - 1
     - 0.781
   * - gm
     - quad current over gate voltage at the IF, quad held in one state
     - 12 mS
     - 14.9 mS
   * - vlin
     - linear range of the tanh, from the core's compression at its load nodes between -30 and -12 dBm with the LO on
     - 0.2 V
     - 0.188 V
   * - fpole
     - pole of the RF roll-off, from gm at the IF and at 5.1 GHz
     - 20 GHz
     - 11.0 GHz
   * - vsw, sharp
     - width and sharpness of the switching, fitted to a sweep of the quad gate voltage
     - 0.25 V, 4
     - 0.243 V, 5.85
   * - gcross
     - differential load shunt while a quad pair crosses
     - 0
     - 0.57 mS
   * - rload, cload
     - load per side at the IF, quad held
     - 560 ohm, 0
     - 520 ohm, 502 fF
   * - av, rout
     - follower gain and output resistance, from runs into 1 kohm and 2 kohm
     - 0.8, 60 ohm
     - 0.859, 52.2 ohm
   * - vocm
     - follower output common mode, open circuit
     - 0.45 V
     - 0.441 V
   * - vos
     - offset referred to the follower inputs, from the transistor conversion run
     - 0
     - -0.022 mV
   * - idd
     - supply current, LO off
     - 6.3 mA
     - 6.39 mA
   * - riref
     - iref pin voltage over 100 uA
     - 5 kohm
     - 4.03 kohm
   * - riref_off
     - iref pin resistance with pd high, where the circuit opens the reference path (not fitted)
     - 1 Gohm
     -
   * - vpd_width
     - width of the power-down threshold about vdd/2 (not fitted)
     - 20 mV
     -

The fitted column is from the model bench at tt in the CI run of 2026-12-26 (core extracted), whose card ``build/signoff/datrix/spec/model/tt/model.lib`` is written by every run. A card is used as below.

::

    .model datrix_fit datrix_va rin_rf=46.398 cin_rf=1.8129e-13 ...
    nmix vdd vss rf_p rf_n lo_p lo_n if_p if_n iref pd datrix_fit

The fitted vos is the offset of the nominal circuit, which has no mismatch and reads a few tens of microvolts. To study a mismatched part, set vos to the wanted IF output offset divided by the follower gain into the 1 kohm load (0.81 at tt from av and rout above), so the 2.54 mV sigma of the offset row corresponds to a vos of 3.1 mV.

The row model_agreement holds the model's conversion gain at 5.1 GHz within 0.5 dB of the transistors at the same corner, and the row model_gain holds the model's own gain to the 6 dB gain limit. Both are in the results table. At tt the model reads 9.95 dB against 9.91 dB for the transistors and compresses by 0.53 dB at -12 dBm, as the transistors do in the p1db row (CI run of 2026-12-26). The whole compression of the core is put into the transconductance, so the model's compression is right where it was fitted, and the records show it within 0.26 dB of the transistor points up to -6 dBm at tt (``make model-records`` of 2026-12-26).

Changes from the published architecture
---------------------------------------

Datrix follows the current-bleeding Gilbert cell of the diploma thesis "Design, optimisation and simulation of a down-conversion Gilbert cell CMOS mixer" (in Greek), carried to sg13_lv MOS on a single 1.2 V supply. Four parts differ.

rppd degeneration instead of coils
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The published design degenerates the RF pair with source coils for linearity (section B.1.5) and tunes out the RF drain capacitance with a coil between the drains (section B.1.4), noting that coils enlarge the chip. Datrix degenerates the pair with rppd resistors, as the specification asks, now 5 ohm per side, and has no coil at the drains. Unlike a coil, a resistor drops DC voltage and adds thermal noise, as section B.1.5 notes. The degeneration gives 5% of the one-state output noise at ss_hot (``make noise-contributions``, core extracted). The degeneration was lowered in steps from 27 ohm to 5 ohm to recover gain and noise margin at ss_hot, while compression at tt stayed within its row (design notes, "Gain and noise at ss_hot" and "Gain and noise margin before drawing"). Without the drain coil, the RF current lost into the drain capacitance at 5 GHz is part of the gain. That capacitance reads 171 to 176 fF on the extracted core against a 130 fF budget (stretch row rf_drain_cap, CI run of 2026-12-25).

Bleed ratio for 1.2 V headroom
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The published design halves the current of the switching stage with PMOS bleed sources (section B.1.3) and biases its LO stage from a separate 1.32 V (appendix). Datrix has one supply that may fall to 1.14 V, and the tail, degeneration, RF pair, quad and load must fit under it with the LO on. The bleed therefore carries about 64% of the 2.0 mA pair current per side, which leaves about 0.75 mA per side in the quad and the load and a 0.42 V load drop at 1.2 V (design values). The bleed is bounded from above by linearity: the quad's DC current must stay at least 1/0.75 times the peak RF current that reaches it at -12 dBm, or a pair cuts off near the RF peaks (design review, DR1). The headroom that is left is small. The least quad drain-source voltage at -12 dBm is 0.113 V at ff_hot and the least tail drain-source voltage 0.092 V at ss_hot, both below their 0.12 V stretch budgets (CI run of 2026-12-25, core extracted).

Output common-mode loop
~~~~~~~~~~~~~~~~~~~~~~~

The quad current is the difference of the tail half-current and the bleed current, so small errors of the two mirrors grow in it. With the bleed set by a replica leg, fast transistors at 85 C, 1.14 V and high-sheet resistors raised the quad current by 14%, and the gain there fell to 5.5 dB (design notes, "Gain at fast transistors, 85 C, 1.14 V and high-sheet resistors"). The bleed is now set by an output common-mode loop. Two 40 kohm rppd resistors sense the common mode of the load nodes, a one-stage amplifier compares it with 0.648 of the supply from an rppd divider, and an NMOS follower drives the bleed gates. The load drop is then 0.352 of the supply at every corner and sheet resistance, since the divider and the load are both rppd. The sense resistors cost 0.12 dB of gain (conversion bench on the schematic, design notes, "Gain at fast transistors, 85 C, 1.14 V and high-sheet resistors"). With the bleed PMOS shortened to 0.13 um, a wider follower and wider amplifier loads the loop also keeps its range with the reference current 20% off (design notes, "Gate level and loop range over the reference current and LO drive"). Every amplifier device has four times the area of the first cut, which halves its offset, and a 2.6 kohm rppd in series with the 2.9 pF dominant-pole capacitor adds a zero near 21 MHz that wins back the phase the larger devices cost (design notes, "Offset of the common-mode loop's amplifier"). In the CI run of 2026-12-26 the loop had 44.3 to 49.2 dB of low-frequency gain and 65.8 to 88.2 degrees of phase margin at 100 uA, at least 39.2 dB and 64.6 degrees with iref at 80 and 120 uA, and it held the load common mode within 5.9 mV of its reference at 100 uA, 7.9 mV over the range, and 12.4 mV at three sigma over 30 mismatch samples with iref at 80 uA (core extracted). The loop was reviewed as a change of architecture (design review, DR10).

LO divider at the quad gates
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The published design biases its LO stage from a separate 1.32 V, and lowering that bias to 1.2 V cost it about 1 dB of gain (appendix). In Datrix the quad gates sit at the RF drain level plus one gate-source voltage, and the RF drains follow the LO peaks. With 0.33 V of LO at the gates the gate peak passed 1.32 V at ss_cold (design review, DR2). The LO port therefore couples through a 17 um cmim per side (36 um at the RF port) that divides against the quad gate capacitance, and the LO gate level comes from a quad replica in the bias block, fed by a current of the supply less a PMOS source-gate voltage over rppd so that it follows neither iref nor the sheet resistance. At tt 0.78 of the LO pin voltage reaches the quad gates (kin_lo of the model card). The highest quad gate voltage at -12 dBm is 1.199 V at ss_cold, 1.263 V at ss_cold with a 1.26 V supply, and 1.295 V there with iref at 120 uA and the LO at +1 dBm, against the 1.32 V limit of the rating plus 10% (CI run of 2026-12-26, core extracted, design review DR2, DR15, DR19 and DR41).
