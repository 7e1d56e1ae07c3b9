Noise figure estimate
=====================

ngspice has no periodic noise analysis, and its devices are silent in a transient, so the noise figure of the mixer is an estimate. The noise bench (``python3 -m datrix.noise``) holds the quad in one switching state and runs .noise at the RF frequency (5.1 GHz). With the quad held, the core is a linear amplifier from the RF source to the load nodes. A square-wave switch keeps white noise at its density while the wanted sideband falls by 2/pi, so the SSB estimate is the one-state noise figure plus 20 log10(pi/2) = 3.92 dB.

The one-state deck instantiates the open top level of ``spice/datrix.spice`` (``datrix_open``, with both loops tied as in ``datrix``), so it holds the same bias block, RF and LO ports, core, output common-mode loop and wire loads as every other bench. In the sign-off configuration the core in it is the extracted layout. The quad gates are held by ideal sources 0.2 V above and below the LO gate level of the bias block, log_p above log_n. The output is the differential voltage at the load nodes. The IF buffer is left out, because at 5 GHz its device noise reaches the load nodes through its gate capacitance, which the 100 MHz IF never sees. The two 50 ohm source resistors are held at 290 K at every corner, and the deck is run twice, with their noise on and off. The one-state noise figure is the total output noise over the share of the source resistors. Tests pin the 290 K source temperature, the sign of the 3.92 dB switching factor and the polarity of the hold.

The ideal sources on the quad gates leave three things out, so the figure is labelled an estimate. The quad's own noise while both devices of a pair conduct, near each LO zero crossing, is not seen, because a held pair acts as a cascode. The noise of the LO port and of the LO source, which would move the switching instants, is shorted by the sources. The modulation of the pair's and bleed sources' noise by the LO-driven RF drain voltage is not seen either.

rppd thermal noise check
------------------------

Each run of the noise bench first checks that an rppd resistor makes thermal noise in .noise. A 1 um by 3.6 um rppd is fed by an AC current source, its resistance is read from the AC response at 1 MHz, and its .noise density is compared with 4kTR at the corner temperature. The bench prints the ratio as ``rppd_noise_ratio``.

.. list-table::
   :header-rows: 1

   * - Corner
     - Resistance
     - Density
     - Ratio to 4kTR
   * - tt (27 C)
     - 995 ohm
     - 4.06 nV/sqrt(Hz)
     - 1.000
   * - ss_hot (85 C, low-sheet)
     - 908 ohm
     - 4.24 nV/sqrt(Hz)
     - 1.000

The tt row is from the first noise bench run at tt and the ss_hot row from a run of the same deck at ss_hot. The project row rppd_noise holds the ratio between 0.9 and 1.1 at every corner, so a silent resistor model fails the run; every corner of the final sign-off run of 2026-12-25 printed 1.

Results
-------

From the final sign-off run of 2026-12-25 (``signoff run signoff/datrix.toml``), core extracted and the other blocks from their schematics, estimate:

.. list-table::
   :header-rows: 1

   * - Corner
     - SSB noise figure (estimate)
   * - tt
     - 13.77 dB
   * - ss_hot
     - 15.45 dB
   * - ss_cold
     - 12.72 dB
   * - ff_cold
     - 13.07 dB
   * - ff_hot
     - 14.46 dB

The limit is 16 dB at every corner. ss_hot is the worst corner, because the circuit and the terminations run at 85 C while the source stays at 290 K, and gm is lowest there. A one-off run of the noise bench at ss_hot with the core from its schematic (``signoff sim --schematic``) reads 15.21 dB, so the drawn core costs about 0.25 dB, most of it through the 26 fF of wiring on each RF drain. At the thirteen crossings the estimate is at most 15.35 dB (sf_hot_lowsupply, doc/crossings.md).

Contributions at ss_hot
-----------------------

``make noise-contributions`` (scripts/noise_contributions.py, outside CI) reruns the one-state deck of the noise bench at ss_hot with per-device noise summaries and writes the share of each device group in the output noise power to doc/noise_contributions.md. In the run recorded there, with the core extracted and the common-mode loop in place, the RF pair devices give 41%, the load resistors 13%, the bleed PMOS 11%, the quad devices 9%, the RF terminations 9%, the source resistors 7%, the degeneration 5% and the bleed degeneration 5%. The common-mode loop gives 0.2%, since it reaches both bleed gates in common and its noise is mostly common mode.
