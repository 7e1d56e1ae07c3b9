# Datrix

Datrix is a 5 GHz down-conversion mixer IP for the 5.0 to 5.15 GHz band of a heterodyne receiver, built from IHP SG13G2 sg13_lv devices on a 1.2 V supply. It is a double-balanced Gilbert cell: an NMOS transconductor pair with rppd degeneration on a replica-biased NMOS tail, PMOS bleed sources that carry about 64% of the pair current so that the quad and the rppd load run at a lower current, a switching quad, NMOS source-follower IF buffers, an output common-mode loop that sets the bleed so that the load drop is a fixed share of the supply, and one bias block fed by a 100 uA reference current. The LO sits 100 MHz below the RF, so the IF is 100 MHz across the band. Every row that a bias level sets holds with the reference current anywhere from 80 to 120 uA and the LO from -1 to +1 dBm per side, except power, which rises with iref and exceeds the 8 mW of the power row at 120 uA (the sensitivity figures under Results); that row is set at 100 uA. The quad gate level is taken from the supply over an rppd ratio rather than from iref, so neither the reference nor the LO level moves it. A pin `pd`, driven to vdd, powers the whole mixer down to a few uA.

```
 rf_p/rf_n --[port: 50R shunt, cmim]--> gm pair + rppd Rs --+-- quad --+-- rppd load --+--> if_buffer --> if_p/if_n
                                         NMOS tail mirror    |          |              |
                                               PMOS bleed sources <---- cmfb <---------+  (load common mode
 lo_p/lo_n --[port: 50R shunt, cmim divider]----------------> quad gates                   against 0.648 vdd)
 iref --> bias: replica legs for the tail and sink gates and the RF gate level,
          the LO gate level from the supply over rppd
 pd   --> a switch on every path from vdd to vss, the reference path opened, the LO gate level held
```

The core (transconductor, bleed sources, quad and load) is drawn by a klayout.db script with the kit's PCells and signed off in `signoff/core.toml`: zero DRC errors in the kit's decks, an LVS match, and capacitance-only extraction. Every row of `signoff/datrix.toml` simulates the whole mixer with that extracted core, while the IF buffer, bias block, ports and common-mode loop are simulated from their schematics with junction areas and estimated wire loads. Only the two model rows below come from the Verilog-A model (`model/datrix.va`), whose parameters the model bench fits on those same netlists at each corner.

The plan's bleed replica leg was replaced while building by the output common-mode loop (`spice/cmfb.spice`): with the replica, the quad current, a difference of two mirrored currents, rose by 14% at fast transistors, 85 C, 1.14 V and high-sheet resistors, and the gain there fell to 5.5 dB. The change, its attempts and its review are in `doc/design_notes.rst` and `doc/design_review.rst` (DR10).

## Results

All figures are from the CI run of 2026-12-26 on a clean clone (`signoff run signoff/datrix.toml`, verdict SIGNOFF PASS with every spec item met and 5 of 5 faults caught, and `signoff run signoff/core.toml`, verdict SIGNOFF PASS) unless a row names another run. The datasheet (`doc/datasheet.rst`) gives every row with its least, typical and greatest value, the input match, the compression and intercept from the model records, the sensitivity to the reference current and LO level, and the plots. "Extracted core" means the whole mixer with the core extracted from its layout (capacitance only) and the other blocks from their schematics; signoff's own table labels these rows "on the schematic" because of those other blocks. Corners: tt (1.2 V, 27 C), ss_hot (1.14 V, 85 C, low-sheet resistors), ss_cold (1.14 V, -20 C, high-sheet), ff_cold (1.26 V, -20 C, low-sheet) and ff_hot (1.14 V, 85 C, high-sheet).

| Row | Limit | Typical (tt) | Worst | Where | Netlist | Status |
|---|---|---|---|---|---|---|
| Conversion gain, 5.0, 5.1 and 5.15 GHz | at least 6 dB | 9.91 dB | 7.71 dB | ss_hot, 5.15 GHz | extracted core | met |
| Gain at -12 dBm against small signal (P1dB) | within 1 dB | 0.53 dB | 0.53 dB | tt | extracted core | met |
| SSB noise figure (estimate) | at most 16 dB | 13.86 dB | 15.49 dB | ss_hot | extracted core | met |
| IF offset sigma, 30 samples | at most 5 mV | 2.58 mV | 2.58 mV | tt | extracted core | met |
| IF offset sigma, 30 samples, binding netlist | at most 5 mV | 1.98 mV | 1.98 mV | tt | schematic (`signoff sim --schematic`, 2026-12-26) | met |
| LO-to-RF isolation, 10 samples | at least 40 dB | | 73.6 dB | tt, sample 5 | extracted core | met |
| Power | at most 8 mW | 7.79 mW | 7.79 mW | tt | extracted core | met |
| Common-mode loop phase margin | at least 45 deg | 73.8 deg | 65.8 deg | ff_cold | extracted core | met |
| Tail replica loop phase margin | at least 45 deg | 90.4 deg | 88.6 deg | ss_cold | extracted core | met |
| Start-up settle time | at most 2 us | 0.99 us | 1.02 us | ff_hot | extracted core | met |
| Model against transistors, 5.1 GHz | within 0.5 dB | 0.04 dB | 0.07 dB | ss_hot | model and extracted core | met |
| Model gain, 5.1 GHz (project row) | at least 6 dB | 9.95 dB | 7.80 dB | ss_hot | model | met |
| Quad gate peak (project row) | at most 1.32 V | 1.179 V | 1.199 V | ss_cold | extracted core | met |
| Quad gate peak at 1.26 V (project row) | at most 1.32 V | | 1.263 V | ss_cold, 1.26 V | extracted core | met |
| Quad gate peak, iref 120 uA, LO +1 dBm, 1.26 V (project row) | at most 1.32 V | | 1.295 V | ss_cold | extracted core | met |
| Load common mode against its reference (project row) | within 15 mV | 3.3 mV | 5.9 mV | ff_cold | extracted core | met |
| The same, iref 80 and 120 uA (project row) | within 15 mV | 4.8, 2.1 mV | 7.9 mV | ff_hot, 80 uA | extracted core | met |
| The same at the operating point, iref 80 uA, mean and 3 sigma of 30 samples (project row) | within 15 mV | 1.0 to 9.0 mV | 12.4 mV | ff_hot | extracted core | met |
| Common-mode loop gain and sign, iref 80 to 120 uA (project rows) | at least 20 dB, +1 | 47.3 dB | 39.2 dB | ff_hot, 120 uA | extracted core | met |
| Common-mode loop margin, iref 80 and 120 uA (project row) | at least 45 deg | 75.4, 72.5 deg | 64.6 deg | ff_cold, 120 uA | extracted core | met |
| Tail replica loop gain and sign, iref 80 to 120 uA (project rows) | at least 20 dB, +1 | 28.9 dB | 21.1 dB | ff_hot, 80 uA | extracted core | met |
| Tail replica loop margin, iref 80 and 120 uA (project row) | at least 45 deg | 91.7, 89.6 deg | 88.2 deg | ss_cold, 120 uA | extracted core | met |
| Start-up, iref 80 and 120 uA (project row) | at most 2 us | 0.99 us | 1.02 us | ff_hot, 120 uA | extracted core | met |
| IF common-mode drift in the window (project row) | within 1 mV | 0.04 mV | 0.56 mV | ss_hot | extracted core | met |
| Current from vdd with pd high, iref from a PMOS mirror on vdd, LO and RF on (project row) | at most 10 uA | 0.68 uA | 3.35 uA | ff_hot | extracted core | met |
| The same at 1.26 V (project row) | at most 10 uA | | 4.04 uA | ff_hot, 1.26 V | extracted core | met |
| Largest quad terminal-pair voltage with pd high, LO +1 dBm, 1.26 V (project row) | at most 1.32 V | 0.754 V | 0.980 V | ff_hot | extracted core | met |
| Wake-up from pd, load and IF common modes and supply settled (project row) | at most 2 us | 0.529 us | 0.626 us | ss_cold | extracted core | met |
| Wake-up with the LO and RF on (record) | at most 2 us | 0.538 us | | tt | extracted core (`make wakeup-lo`, 2026-12-26) | met |
| Quad gate peak from the pd edge on, iref 120 uA, LO +1 dBm, 1.26 V (record) | at most 1.32 V | | 1.310 V | sf_cold | extracted core (`make wakeup-lo`, 2026-12-26) | met |
| rppd noise ratio (project row) | 0.9 to 1.1 | 1.000 | 1.000 | every corner | | met |
| Least quad pair current at -12 dBm (stretch) | above 0 mA | 0.011 mA | 0.0007 mA | ss_cold | extracted core | met |
| Conversion gain, core alone in core.toml | at least 6 dB | 9.91 dB | 7.71 dB | ss_hot, 5.15 GHz | extracted core | met |
| Own LU.b and wide-metal counts (project rows) | 0 | | 0 | layout | drawn core | met |
| Wiring match of rfg, rfd, log and out pairs (project rows) | within 2% | | 0.89% | log pair | extracted core | met |

The specification binds the offset on schematic transistors. After the last circuit change a run of the offset bench with the core from its schematic (`signoff sim signoff/datrix.toml offset --schematic`, 30 samples, the same seeds, 2026-12-26) gave 1.98 mV, against 2.58 mV with the core extracted, where every finger draws its own mismatch. The same run before the power-down repairs gave 3.40 mV. The repairs added devices that draw mismatch, so the same seeds now give each device other values, and a sigma taken from 30 samples itself spreads by about 13%. The noise figure is an estimate from .noise with the quad held in one switching state, scaled by the square-wave switching factor (doc/noise.rst). Every row extracts the core with capacitance only. One RC extraction at ss_hot read a noise estimate of 15.77 dB and 7.54 dB of gain at 5.15 GHz, against 15.48 dB and 7.73 dB with capacitance only (one-off runs, design notes, "Wire resistance in the core").

The stretch rows, printed by every run and gating nothing, still miss their budgets: the least quad drain-source voltage at -12 dBm (0.110 V at ff_hot against 0.12 V), the least tail drain-source voltage (0.091 V at ss_hot against 0.12 V) and the RF drain capacitance (171 to 176 fF against 130 fF). Each was checked against the stack at 1.14 V with at least three recorded attempts (`doc/design_notes.rst`, Stretch budgets), and they stand out of reach in `signoff/pending` with their best figures.

Gain, noise and power are set at the bench's 100 uA and 0 dBm. Over 80 to 120 uA the gain at ss_hot and 5.1 GHz moves from 7.01 to 8.18 dB, the noise estimate at ss_hot from 15.87 to 15.22 dB and the power at tt from 6.71 to 8.84 mW; over -1 to +1 dBm of LO the gain at ss_hot moves from 7.43 to 7.94 dB (`make sensitivity` of 2026-12-25 with the circuit before the power-down repairs, core extracted, `doc/datasheet_sensitivity.rst`; not run again, since the repairs leave the running bias as it was and moved the gain at ss_hot by 0.01 dB). The highest power is 8.95 mW at ff_cold and 1.26 V (same run).

At the thirteen crossing corners of `crossings/datrix.toml` (`make crossings` of 2026-12-25 with the circuit before the power-down repairs, core extracted, every row of the conversion, headroom, noise, loop and start-up benches, the rows over the iref and LO ranges included), every row that is not a stretch row was met but one: the tail replica loop gain with iref at 80 uA at three fast, hot crossings (`doc/crossings.md`, listed in `signoff/pending`). With the final circuit only the loop and start-up benches were run at every crossing, and the gate-peak tolerance row at sf_cold with 16 mismatch samples (1.290 to 1.318 V against 1.32 V); the same three crossings miss the tail loop gain (18.88 to 19.48 dB against 20 dB) and every other row of those benches is met (design notes, "Crossings after the power-down repairs").

Every open item, with its reason, is in `signoff/pending`, which `make test` prints after the results table of each configuration.

## Layout

![Drawn core, generated by layout/core.py](doc/core_layout.png)

The core measures 53.5 um by 68.3 um (3653 um2) and carries 396 fF of extracted wiring capacitance (CELL.area_um2 and CELL.wiring_fF of `signoff run signoff/core.toml --only drc,lvs,pex` on 2026-12-25, which also gave zero DRC errors and an LVS match of 15 devices and 10 ports). The RF pair with its degeneration is interdigitated in two-finger units with a dummy at each end, and the tail sits below it. The quad above the pair is a cross-coupled group in which every device has its centroid on the centre line, with a dummy at each end of its row. The bleed PMOS pair sits in the middle column in two NWells, each holding one unit of each side as mirror images about its own tie. The ABBA order holds, and every unit lies at the same distance from its well edge. The load resistors sit at the top, ABBA across the bleed column with a dummy at each end of both halves. Every dummy is tied off (MOS dummies to vss, resistor dummies to vdd at both heads), and LVS drops it as a shorted device. The LO enters from the left on Metal2, the RF from the right on Metal3, and the IF leaves at the top on Metal3. The gate, LO and IF bus pairs swap tracks at the centre line, so each differential pair matches within 0.9% in wiring capacitance (rules bench of `signoff/core.toml`, same day, largest 0.89% on the LO pair). The RF gate tracks carry wide Metal3 straps, each pair gate is reached through seven contacts and three vias, and the lower IF track has a Metal3 strap, because in an RC extraction the wire resistance of the gates cost 0.36 dB of noise estimate and that of the IF nodes 0.07 dB. The sign-off rows extract capacitance only. One-off RC runs at ss_hot gave a noise estimate of 15.77 dB and a gain at 5.15 GHz 0.19 dB below the capacitance-only figure (`doc/design_notes.rst`, Wire resistance in the core). A tie ring and a tie row between the tail and the pair keep every N+ area within 20 um of a substrate tie. The picture is written by `make layout-png` and committed; the GDS is built by `make layout` in every run and never committed.

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.14 to 1.26 V, -20 to 85 C |
| rf_p, rf_n | input | RF, 5.0 to 5.15 GHz, 50 ohm termination per side on chip |
| lo_p, lo_n | input | LO, 0 dBm per side from 50 ohm, 100 MHz below the RF |
| if_p, if_n | output | IF, 100 MHz, drives 1 kohm and 1 pF per side to vss |
| iref | input | 100 uA reference current, sunk by the bias block; open while pd is high, so it needs a source with a compliance, such as a PMOS mirror from vdd |
| pd | input | power-down, CMOS input with no pull-down, must be driven: below 0.1 vdd to run, at vdd for off; at most 10 uA from vdd with pd at vdd and the LO still running. At 0.9 vdd the IF buffer headers conduct, and the current from vdd exceeds 10 uA at fast, hot corners |

## Use

```
make sim      # layout and model, then conversion at the typical corner, prints gain_db
make layout   # draws the core into build/gds/core.gds
make model    # compiles model/datrix.va with OpenVAF into build/model/datrix.osdi
make test     # layout, model, unit tests, then signoff run on every configuration in signoff/,
              # each followed by its results table, then the open items
```

Outside CI, `make crossings` runs the conversion, headroom, noise, cmfb_loop, bias_loop and startup benches at the crossing corners of `crossings/datrix.toml`, with every row of each bench (the rows over the iref and LO ranges too), and writes `doc/crossings.md`. `make sensitivity` runs gain, noise and power at 80, 100 and 120 uA and at -1, 0 and +1 dBm of LO, at tt and at the worst corner of each, into `doc/datasheet_sensitivity.rst`. `make noise-contributions` writes `doc/noise_contributions.md`, and `make layout-png` rewrites `doc/core_layout.png`. `make wakeup-lo` runs the wake-up from power-down with the LO and RF on at the typical corner, and the highest quad gate voltage from the pd edge on at ss_cold and sf_cold with iref at 120 uA, the LO 1 dB hot and vdd at 1.26 V (`records/datrix.toml`, about an hour a corner on one thread, three corners at once). `make mutants` applies the mutants listed in `scripts/mutants.py` to a copy of the project, runs the unit tests on each and lists the survivors (about 10 minutes on six cores). `make model-records` fits the model at every corner and runs it for the compression sweep, the two-tone intercept and the gain across the band, with transistor points beside it, into `doc/model_records.md`. `make datasheet` then writes the plots and generated tables of `doc/datasheet.rst` from the last sign-off runs and those records; it installs matplotlib from `requirements.txt` first.

`$PYTHON_EXE tests/rule_cases.py` writes the project's rule cases (`tests/cases/rules`) as GDS files into `build/rule_cases`, so that the kit's DRC deck can be run on them by hand. The cases that the deck does not flag are listed in `signoff/pending` (kit_drc_rule_cases).

The circuits are in `spice/` (one subcircuit a file; `datrix.spice` is the top level, with the inner subcircuit `datrix_open` that the loop benches and the noise deck open, and `core.spice` is the drawn cell), the layout script and the project's own layout checks in `layout/`, the ngspice benches in `benches/`, and the measurement code in the `datrix` Python package, with its tests in `tests/`.

## Tools

- `signoff`, the project's sign-off command, installed on the machine image. It runs every bench at every corner, the kit's DRC, LVS with Magic and netgen, and extraction, and judges each figure against the specification. Only a run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.
- ngspice 45 with the OSDI models of the kit.
- The IHP SG13G2 kit (ihp-sg13g2) under `$PDK_ROOT`, with its KLayout PCells (SG13_dev) for the layout script.
- OpenVAF (the image's `openvaf`, OpenVAF-reloaded) for the Verilog-A model, compiled with `--target_cpu generic`.
- Python 3.11 with numpy, pytest, matplotlib and the klayout module (installed by `.ci/run` from `requirements.txt`; matplotlib is used only by `make datasheet`, which installs it too), the image's `$PYTHON_EXE` with klayout for the layout script, and GNU make.

## CI

`.ci/run` installs what it needs and runs `make test`. It fails when a configuration ends SIGNOFF FAIL, ERROR or PARTIAL, and passes on SIGNOFF OPEN. Each sign-off run also applies the deliberate test bugs of `tests/faults/` to a copy of the project and checks that a row catches each on its figure: `lo_gate_tied` (the core takes the positive LO line on both LO inputs) must fail function_tt, `cmfb_inverted` (the common-mode loop's amplifier takes its inputs swapped) must fail cmfb_feedback_sign, `follower_length` (the IF followers are 5 um long instead of 0.5 um) must fail model_gain, so the model's fitted parameters are shown to follow the circuit, `follower_header_dropped` (one IF follower has no power-down header, its drain on vdd) must fail pd_current, `follower_header_slow` (the header gate resistor typed a hundred times too long) must fail wakeup, and `tie_row_dropped` (the layout script leaves out the tie row between the tail and the pair) must fail the own LU.b row. The last whole CI run (`.ci/run` on a clean clone of 91a2cee, a change to the documents alone, with `../shared` beside it and an empty HOME, 2026-12-26) took 28 min 19 s of wall-clock time and 130.0 CPU-minutes (7738 s user and 65 s system, from the shell's `time`) on 8 cores with the machine to itself, with both core.toml and datrix.toml ending SIGNOFF PASS, 5 of 5 circuit faults caught, 680 unit tests passing; the worst figure of each sign-off row in the results table reads as in the run before it (compared row by row with its printed tables; the typical figures were not compared). That run before it (on cac4523, 32 min 7 s and 131.6 CPU-minutes, with the three-corner `make wakeup-lo` run and then `make model-records` sharing the machine) is the one whose model bench time was read: 161 to 214 s a corner (211 s at tt), against its limit of 10 minutes a corner; the bench's time was not read from the last run. The whole run before the power-down repairs took 111.4 CPU-minutes; the repairs added the longer pd_current and wakeup runs, the 150 operating points of the mismatch row and one more fault.

## Documents

- `doc/design_review.rst`: faults found in the plan and in the first circuit, their fixes and the runs that cover them.
- `doc/design_notes.rst`: design failures met while building, closing and drawing, with cause and fix.
- `doc/noise.rst`: the noise estimate, what it leaves out, and the rppd noise check; `doc/noise_contributions.md` (generated).
- `doc/crossings.md`: results at the crossing corners (generated by `make crossings`).
- `doc/datasheet.rst`: the datasheet, with its plots in `doc/datasheet/` and its tables `doc/datasheet_table.rst` and `doc/datasheet_match.rst` (generated by `make datasheet`) and `doc/datasheet_sensitivity.rst` (generated by `make sensitivity`).
- `doc/model_records.md`: the model's compression, intercept and band records against transistor points (generated by `make model-records`).
