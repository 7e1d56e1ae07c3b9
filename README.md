# Datrix

Datrix is a 5 GHz down-conversion mixer IP for the 5.0 to 5.15 GHz band of a heterodyne receiver, built from IHP SG13G2 sg13_lv devices on a 1.2 V supply. It is a double-balanced Gilbert cell: an NMOS transconductor pair with rppd degeneration on a replica-biased NMOS tail, PMOS bleed sources that carry about 60% of the pair current so that the quad and the rppd load run at a lower current, a switching quad, NMOS source-follower IF buffers, an output common-mode loop that sets the bleed so that the load drop is a fixed share of the supply, and one bias block fed by a 100 uA reference current. The LO sits 100 MHz below the RF, so the IF is 100 MHz across the band.

```
 rf_p/rf_n --[port: 50R shunt, cmim]--> gm pair + rppd Rs --+-- quad --+-- rppd load --+--> if_buffer --> if_p/if_n
                                         NMOS tail mirror    |          |              |
                                               PMOS bleed sources <---- cmfb <---------+  (load common mode
 lo_p/lo_n --[port: 50R shunt, cmim divider]----------------> quad gates                   against 0.648 vdd)
 iref --> bias: replica legs for the tail and sink gates and the RF and LO gate levels
```

The circuit is first-cut transistors. The core is not drawn yet, so every figure below comes from the schematic (with junction areas and estimated wire loads), and none from an extracted layout or from a model.

The plan's bleed replica leg was replaced while building by the output common-mode loop (`spice/cmfb.spice`): with the replica, the quad current, a difference of two mirrored currents, rose by 14% at fast transistors, 85 C, 1.14 V and high-sheet resistors, and the gain there fell to 5.5 dB (first crossings run and one-off operating-point runs, schematic). The change, its attempts and its review are in `doc/design_notes.rst` and `doc/design_review.rst` (DR10).

## Results

All figures are from the sign-off run of 2026-12-25 (`signoff run signoff/datrix.toml`, verdict SIGNOFF OPEN), schematic transistors. Corners: tt (1.2 V, 27 C), ss_hot (1.14 V, 85 C, low-sheet resistors), ss_cold (1.14 V, -20 C, high-sheet resistors), ff_cold (1.26 V, -20 C, low-sheet resistors).

| Row | Limit | Worst figure | Where | Status |
|---|---|---|---|---|
| Conversion gain at tt, 5.1 GHz | at least 6 dB | 9.05 dB | tt | met, schematic |
| Conversion gain, 5.0, 5.1 and 5.15 GHz | at least 6 dB | 6.98 dB | ss_hot, 5.15 GHz | met, schematic |
| Gain at -12 dBm against small signal | within 1 dB | 0.45 dB | tt | met, schematic |
| SSB noise figure (estimate) | at most 16 dB | 15.84 dB | ss_hot | met, schematic |
| IF offset sigma, 30 samples | at most 5 mV | 2.86 mV | tt | met, schematic |
| LO-to-RF isolation, 10 samples | at least 40 dB | 77.4 dB | tt, sample 7 | met, schematic |
| Power | at most 8 mW | 7.67 mW | tt | met, schematic |
| Quad gate peak (project row) | at most 1.32 V | 1.245 V | ss_cold | met, schematic |
| Common-mode loop phase margin (project row) | at least 45 degrees | 62.4 degrees | ff_cold | met, schematic |
| Model against transistors | within 0.5 dB | none | | open, no model yet |

Gain, P1dB and isolation are bound on extracted transistors by the specification, so they stay open until the core is drawn. The stretch rows (headroom and the RF drain capacitance) are printed by every run and gate nothing; the least tail drain-source voltage (0.092 V at ss_hot against 0.12 V), the least quad drain-source voltage (0.107 V at ss_cold against 0.12 V) and the RF drain capacitance (157 to 161 fF against 130 fF) miss their budgets. The noise figure is an estimate from .noise with the quad held in one switching state, scaled by the square-wave switching factor (see doc/noise.rst).

At the thirteen crossing corners of `crossings/datrix.toml` (`make crossings`, run once outside CI on 2026-12-25, schematic), every row that is not a stretch row is met: gain at least 7.12 dB, noise estimate at most 15.76 dB, quad gate peak at most 1.309 V and loop phase margin at least 62.3 degrees (`doc/crossings.md`).

Every open item, with its reason, is in `signoff/pending`, which `make test` prints.

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.14 to 1.26 V, -20 to 85 C |
| rf_p, rf_n | input | RF, 5.0 to 5.15 GHz, 50 ohm termination per side on chip |
| lo_p, lo_n | input | LO, 0 dBm per side from 50 ohm, 100 MHz below the RF |
| if_p, if_n | output | IF, 100 MHz, drives 1 kohm and 1 pF per side to vss |
| iref | input | 100 uA reference current, sunk by the bias block |

## Use

```
make sim     # conversion at the typical corner, prints gain_db
make test    # unit tests, then signoff run on every configuration in signoff/, then the open items
```

`make crossings` runs the conversion, headroom, noise and cmfb_loop benches at the crossing corners of `crossings/datrix.toml` and writes `doc/crossings.md`. It is not part of CI.

The circuits are in `spice/` (one subcircuit a file; `datrix.spice` is the top level and `core.spice` is the cell that will be drawn), the ngspice benches in `benches/`, and the measurement code in the `datrix` Python package, with its tests in `tests/`.

## Tools

- `signoff`, the project's sign-off command, installed on the machine image. It runs every bench at every corner and judges each figure against the specification. Only a run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.
- ngspice 45 with the OSDI models of the kit.
- The IHP SG13G2 kit (ihp-sg13g2) under `$PDK_ROOT`.
- Python 3.11 with numpy and pytest (installed by `.ci/run` from `requirements.txt`), and GNU make.

## CI

`.ci/run` installs what it needs and runs `make test`. It fails when a configuration ends SIGNOFF FAIL, ERROR or PARTIAL, and passes on SIGNOFF OPEN. Each sign-off run also applies two deliberate test bugs from `tests/faults/` to a copy of the project and checks that a row catches each: `lo_crossed` (the second quad pair takes its LO gates crossed) must fail function_tt, and `cmfb_inverted` (the common-mode loop's amplifier takes its inputs swapped) must fail cmfb_phase_margin. One whole CI run (`.ci/run` on a clean clone with an empty HOME, 2026-12-25) took 1 min 29 s of wall-clock time on 8 cores.

## Documents

- `doc/design_review.rst`: faults found in the plan, their fixes and the runs that cover them.
- `doc/design_notes.rst`: design failures met while building, with cause and fix.
- `doc/noise.rst`: the noise estimate and the rppd noise check.
- `doc/crossings.md`: results at the crossing corners (generated by `make crossings`).
