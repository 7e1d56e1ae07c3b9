Noise figure estimate
=====================

ngspice has no periodic noise analysis, and its devices are silent in a transient, so the noise figure of the mixer is an estimate. The noise bench (``python3 -m datrix.noise``) holds the quad in one switching state and runs .noise at the RF frequency (5.1 GHz). With the quad held, the core is a linear amplifier from the RF source to the load nodes. A square-wave switch keeps white noise at its density while the wanted sideband falls by 2/pi, so the SSB estimate is the one-state noise figure plus 20 log10(pi/2) = 3.92 dB.

The one-state deck holds the bias block, the RF port with its 50 ohm terminations, the core (transconductor, bleed sources, quad and load) and the output common-mode loop that sets the bleed gates. The quad gates sit 0.2 V above and below the LO gate level of the bias block. The output is the differential voltage at the load nodes. The IF buffer is left out, because at 5 GHz its device noise reaches the load nodes through its gate capacitance, which the 100 MHz IF never sees. The two 50 ohm source resistors are held at 290 K at every corner, and the deck is run twice, with their noise on and off. The one-state noise figure is the total output noise over the share of the source resistors.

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

The tt row is from the first noise bench run at tt and the ss_hot row from a run of the same deck at ss_hot. Every corner of the sign-off run of 2026-12-25 printed a ratio of 1.

Results
-------

From the sign-off run of 2026-12-25 with the output common-mode loop, schematic transistors, estimate:

.. list-table::
   :header-rows: 1

   * - Corner
     - SSB noise figure (estimate)
   * - tt
     - 14.23 dB
   * - ss_hot
     - 15.84 dB
   * - ss_cold
     - 13.21 dB
   * - ff_cold
     - 13.53 dB

The limit is 16 dB at every corner. ss_hot is the worst corner, because the circuit and the terminations run at 85 C while the source stays at 290 K, and gm is lowest there.

Contributions at ss_hot
-----------------------

A one-off run of the one-state deck at ss_hot with per-device noise summaries (the .noise points-per-summary argument) gave these shares of the output noise power. It is not part of CI, and it was made before the output common-mode loop replaced the bleed replica leg; it has not been repeated since. The loop reaches both bleed gates in common, so by hand analysis its own noise is common mode.

.. list-table::
   :header-rows: 1

   * - Source
     - Share
   * - RF pair devices
     - 36%
   * - load resistors
     - 13%
   * - degeneration resistors
     - 12%
   * - bleed PMOS
     - 9%
   * - 50 ohm terminations
     - 8%
   * - quad devices
     - 8%
   * - bleed degeneration resistors
     - 6%
   * - source resistors (290 K)
     - 7%
   * - gate-bias resistors and the rest
     - 1%
