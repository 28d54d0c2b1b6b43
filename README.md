# Luzpar ECG channel

Luzpar is one ECG channel of a wearable biopotential sensor hub, built as a hard macro in SKY130. It is a capacitively coupled chopper amplifier: the input chopper moves the electrode signal to 4 kHz, 10 pF input and 100 fF feedback MIM capacitors around a current-reuse telescopic OTA give 40 dB, and a demodulator of four interlaced MOS varactors brings the signal back to baseband while adding gain. Each varactor tracks the chopped signal at a set common mode with its channel grounded, then its source and drain are pulled to the supply, which empties the channel and raises the floating gate (a discrete-time parametric amplifier). The track common mode comes from a res_high_po ladder selected by a 4-bit code, which a production tester sets so that the channel gain is 48 dB. A clock generator in SystemVerilog, synthesised to sky130_fd_sc_hd cells, makes the chopping and demodulator phases from a 16 kHz clock.

The datasheet is [doc/datasheet.rst](doc/datasheet.rst). It gives the pins, the electrical characteristics at each corner, the trim procedure, the phase timing, the layout and the main curves.

```
 in_p ─100k─┐                                     vcm (trim_ladder, trim[3:0])
 in_m ─100k─┤                                            │
       ┌────┴─────┐  Cin 10p  ┌──────┐  ┌───────┐  ┌─────┴────┐  ┌────────┐
       │chopper_in├─┬────────►│ ota  ├─►│ sf_in ├─►│demod_core├─►│ sf_out ├─► out_p, out_m
       └──────────┘ │         │ +Cf  │  │  x2   │  │ 4 DTPA + │  │   x2   │   2 pF each
                    │ Cpf     │ cmfb │  └───────┘  │ switches │  └────────┘
                    └─────────┤      │             └─────▲────┘
                              └──────┘                   │ ch1 ch2 p2 p4 (+ inverses)
 clk 16 kHz, rst_n, trim ─► clockgen (sky130_fd_sc_hd) ──┘     ibias ─► bias ─► all blocks
```

## Results

The table gives every row of the locked specification and the project's own rows at each corner that the row names. Every figure comes from one CI run (`.ci/run`, which runs `signoff run` on both configurations) on a clean clone of commit "Drop unused names from the model code and name the final CI run", with the demodulator core extracted from its layout, every other analog block as its schematic and the clock generator as kit cells. It ended with SIGNOFF PASS for the core and SIGNOFF OPEN for the channel, whose only failing item is the trim range at ff_hot, listed in `signoff/pending`. The CI run of commit "Add the datasheet, give the figures of the CI run with the model, logic and flow, and close the datasheet item", which took 54 minutes 52 seconds, gave the same figures in every row. An earlier CI run of commit "Add the model records and the datasheet curves, and close the model items", whose model bench read a whole 100 Hz period, gave the same figures in every row but the model agreement.

| Row | Limit | tt | ss_cold | ff_hot | Bench | Status |
|---|---|---|---|---|---|---|
| function_tt | 46 to 50 dB | 47.75 | | | channel | met |
| function | 44 to 52 dB | 47.75 | 47.39 | 48.02 | channel | met |
| trimmed_gain | 47 to 49 dB | 48.09 | 47.75 | 48.34 | trim (code 9 at every corner) | met |
| demod_gain | at least 6 dB | 7.75 | 7.39 | 8.02 | channel | met |
| demod_gain_stretch | at least 8 dB | 7.75 | 7.39 | 8.02 | channel | stretch, met at ff_hot only |
| trim_step | at most 1 dB | 0.55 | 0.85 | 0.48 | codes | met |
| trim_range | at least 6 dB | 6.51 | 7.02 | 5.74 | codes | pending at ff_hot |
| thd | below -40 dB | -41.8 | -41.1 | -42.1 | trim | met |
| noise (estimate) | at most 5 uVrms | 2.12 | 2.08 | 2.24 | noise (.noise with the extracted core, and folding) | met |
| noise_stretch (estimate) | at most 3 uVrms | 2.12 | 2.08 | 2.24 | noise | stretch, met |
| offset | within +-100 uV | -12.2 to +12.5 (10 of 10 samples) | | | offset | met |
| zin | at least 30 MOhm | 54.7 | 47.4 | 61.5 | zin | met |
| supply_current | at most 5 uA | 3.44 | | | channel | met |
| loop_pm | at least 60 deg | 92.1 | 92.8 | 91.5 | loop | met |
| cmloop_pm | at least 45 deg | 63.2 | 72.8 | 57.1 | cmloop | met |
| startup | at most 10 ms | 0 | 0 | 0 | startup | met |
| model_agreement | at most 0.5 dB | 0.09 | 0.24 | 0.14 | model (codes 9, 10 and 8) | met |
| logic_bench | 0 | 0 | | | logic | met |
| logic_reset | 0 | 0 | | | logic | met |
| setup_slack | at least 0 ns | 18746.21 | | | flow (slow and fast Liberty) | met |
| hold_slack | at least 0 ns | 0.235 | | | flow (slow and fast Liberty) | met |
| route_violations | 0 | 0 | | | flow | met |
| cin_over_cf (own) | 39.99 to 40.01 dB | 40.00 | 40.00 | 40.00 | caps | met |
| sfin_bandwidth (own) | 16 to 28 kHz | 21.01 | 21.19 | 19.96 | sfin_bw | met |
| demod_thd (own) | below -40 dB | -52.3 | -51.7 | -52.2 | demod | met |
| chopper_ron (own) | at most 20 kOhm | 1.28 | 12.16 | 0.44 | chopper | met |
| nonoverlap (own) | at least 5 ns | 31249 | 31249 | 31249 | clockgen_phases | met |
| code_fall (own) | at most 0.2 dB | 0.001 | 0.001 | 0.005 | codes | met |
| headroom (own) | at least 50 mV | 67.1 | 58.7 | 63.2 | headroom | met |
| ota_dc (own) | at most 5 mV | 0.04 | 0.27 | 0.001 | channel | met |
| trim_reading_gap (own) | at most 0.1 dB | 0.005 | | | trim | met (tt only) |
| open_input_loop_gain (own) | at most 0.9 | 0.81 | | | openinput | met (tt only) |

The trim procedure chose code 9 at every corner, at 27 C and 1.8 V on the corner's process, and the part then kept that code at the corner's own temperature and supply. At tt its reading (DC steps) and the 100 Hz gain at 1 mVpp differ by 0.005 dB. The model chose its own code from its own readings at each corner's temperature and supply, and the model bench measured the transistors at that code. Every one of the 10 fixed-seed offset samples gave a figure at chgtol 1e-16. The offsets moved from the range -6.8 uV to +8.6 uV of the previous run when the clock generator grew from 59 to 62 cells, which changes the mismatch drawn for each sample.

The four planted faults were caught in that run: the read switch on the wrong hold node (LVS) and the exchanged track phases (core_gain) in the core's configuration, and a varactor unit dropped from A1 (demod_thd, -20.68 dB to -20.38 dB over the corners) and ch1 open during reset (logic_bench, 56 mismatches) in the channel's. The dropped unit also moves the model, whose A1 boost at code 8 falls from 8.15 dB to 7.44 dB, whose gain at code 8 falls from 47.65 dB to 47.51 dB and whose THD at 2 mVpp rises from -69.3 dB to -61.2 dB (model bench with the transient left out, patched copy, tt, extracted core, outside the sign-off).

The trim range at ff_hot (5.74 dB on the extracted core, 5.96 dB on the schematic core) is the only specification row of the channel still open. The three attempts are in the design notes, and the row is in `signoff/pending`. zin fell from 77.0 MOhm to 54.7 MOhm at tt against the first cut. The cause has not been isolated, because the plate short, the new clock scheme and the bias change all came in between. It is still above its 30 MOhm limit.

The noise figure is an estimate: ngspice has no periodic noise analysis, so the bench runs .noise on the channel core (extracted demodulator core, the other blocks as schematics) with the chopper and switches held in one phase, and the project's folding model moves, folds and integrates it (noise bench). The source resistors are noiseless in that run, and their own noise over the band is 0.70 uVrms at tt (noise bench).

Every block bench was also run at the crossings of the specification's ranges (ss at 0 C with 1.98 V, ff at 70 C with 1.62 V, ss with low resistors and capacitors, ff with high ones) by `make crossings`, which writes `crossings/record.md`. Every row fed by those benches was met there. That record predates the clock generator's 62-cell netlist.

### Simulation cost

The channel's transient CPU time is given in the following table, for the channel bench at the mid code with the clock generator as kit cells at chgtol 1e-16. The plan allows 12 s for each simulated ms.

| Netlist and settings | Corner | CPU per simulated ms (s) | Load on the 8 cores | Run |
|---|---|---|---|---|
| First cut, delay line, default chgtol, Sparse | tt | 58 | 8 runs (sign-off run) | first cut's sign-off run |
| No delay line, Sparse | tt | 82.5 | 4 to 8 runs | channel bench alone, schematic core |
| No delay line, Sparse | ss_cold | 87.6 | 4 to 8 runs | channel bench alone, schematic core |
| No delay line, KLU | tt | 59.3 | 5 to 8 runs | channel bench alone, schematic core |
| No delay line, KLU | ss_cold | 68.8 | 5 to 8 runs | channel bench alone, schematic core |
| No hold cells, KLU, 5 us largest step | tt | 84.6 | 5 runs | channel bench alone, extracted core |
| No hold cells, KLU, 5 us largest step | tt | 87.6 | 8 runs (sign-off run) | sign-off run of commit "Check for Magic in CI", extracted core |
| No hold cells, KLU, 5 us largest step | ss_cold | 90.8 | 8 runs (sign-off run) | same run |

The figures move with the load on the machine by up to half, so only rows taken side by side compare. KLU cut the channel's time by a quarter with the gain unchanged to 0.001 dB. A 5 us largest step cut a further 10% (gain within 0.001 dB, side by side with 1 us). The clock generator's own bench costs 62 s to 74 s for each ms, so it is still most of the channel's cost, and the channel stays about seven times over the plan. The CI run of commit "Add the datasheet, give the figures of the CI run with the model, logic and flow, and close the datasheet item" took 54 minutes 52 seconds on eight cores, within the 60 minutes allowed, while the channel's CPU budget of 12 s for each ms remains open.

## Demodulator core layout

The demodulator core is drawn by the Magic script `layout/demod_core.tcl` from the PDK's device generators, and `make layout` writes `build/layout/demod_core.gds`.

![Demodulator core layout](doc/demod_core_layout.png)

Each varactor is four units of 68 um (four fingers of 17 um, L = 5 um). Pair A (A1, A2) and pair B (B1, B2) each form a 2 by 4 common-centroid array, and the units' guard rings abut, so every unit is ringed by substrate ties that are tied to vss at both outer sides and between the pairs. The MIM gate capacitors (26 um by 26 um) are placed below their pair, with their bottom plates tied to the ring and their top plates taken to the gate tracks in metal4. The track and read transmission gates and the source and drain drivers of each pair sit above it, on either side of a routing channel. Each pair has its own gate and boost tracks, and supply tracks shield them from the hold and input tracks. The ports are labelled on metal2 at the left edge in the order of the subcircuit.

The core has its own configuration of kind analog, `signoff/demod_core.toml`. Its testbench `benches/core.sp` drives the extracted core alone with a chopped 10 mV differential signal through 817 kOhm per side, the output resistance of sf_in at the mid code. The common mode is the code 8 tap of the trim ladder, simulated in the deck at each corner, and sf_out with its 2 pF loads is the hold-node load. The gain is read from the hold nodes over whole chopping periods, with the input sign reversed in a second run to remove the offset. The configuration also plants two faults, a read switch wired to the wrong hold node in the layout script (caught by LVS) and the track phases of X1 and X2 exchanged in the schematic and the layout (caught by core_gain).

The core's figures are given in the following table (core bench).

| Figure | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|
| core_gain, extracted (dB) | 8.11 | 8.13 | 8.04 | at least 6 |
| core_gain, schematic (dB) | 8.56 | 8.54 | 8.47 | |
| Hold-node offset, extracted (mV) | -0.82 | -0.74 | -0.89 | |
| Code 8 common mode (V) | 0.492 | 0.541 | 0.425 | |

The layout is 188.9 um by 99.7 um (18,831 um2), with 1,247 fF of extracted wiring capacitance. `signoff run signoff/demod_core.toml` gives SIGNOFF PASS, with zero DRC errors in the KLayout deck and in Magic, LVS matched and both faults caught.

The channel configuration simulates the extracted core. The following table compares it with the schematic core at tt (channel and demod benches, other blocks as schematics).

| Figure | Extracted core | Schematic core |
|---|---|---|
| Channel gain_db (dB) | 48.02 | 48.44 |
| Channel demod_gain_db (dB) | 8.02 | 8.44 |
| Channel idd_ua (uA) | 3.458 | 3.453 |
| Channel out_offset_mv (mV) | -0.071 | -0.138 |
| Demod bench gain at codes 0, 8, 15 (dB) | 3.46, 7.85, 10.25 | 3.58, 8.31, 10.77 |

The channel bench took 1,449 s of transient analysis with the extracted core and 1,262 s with the schematic core, side by side while about eight runs shared the eight cores.

## Use

The project needs the sign-off command `signoff`, which is installed on the design machines with ngspice, Yosys, Magic, Icarus Verilog, OpenROAD with its flow scripts under `$FLOW_HOME`, and the SKY130 PDK under `$PDK_ROOT`. `make plots` also installs matplotlib into the project's Python environment. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the list in `signoff/pending`, with its reason.

Two commands do all the set-up. The first builds the clock generator netlist, the demodulator core's layout and a Python environment, then simulates the whole channel at the typical corner and prints its gain. The second runs the tests that CI runs: the Python tests, then `signoff run` on each configuration in `signoff/`.

```
make channel
make test
```

CI runs `.ci/run`, which calls `make test` in a fresh clone. The following targets are not part of CI.

| Target | What it does |
|---|---|
| `make logic` | Clock generator's Icarus testbench and reset test, on the RTL and the netlist |
| `make flow` | Stock OpenROAD flow of the clock generator, with its slack and routing violations |
| `make crossings` | Block testbenches at the crossings of the specified ranges, written to `crossings/record.md` |
| `make records` | Model records at each corner (gain against code, THD against amplitude, gain against frequency, noise density), written to `records/` with a summary of every miss |
| `make plots` | Datasheet curves in `doc/` from `records/`, with `SIGNOFF_RUN` and `RUN_NAME` naming a sign-off run for the transistor points |

## Layout of the repository

| Folder | Contents |
|---|---|
| spice | One hand-written subcircuit for each block, and the top netlist luzpar.spice with the capacitor network |
| rtl | Clock generator in SystemVerilog |
| layout | Magic script of the demodulator core layout |
| flow | Constraints and hooks of the clock generator's OpenROAD flow |
| scripts | Synthesis script, the generator of the clock generator's SPICE netlist, the model records and the picture scripts |
| benches | ngspice testbenches, and the clock generator's Icarus testbench, reset test and phase model |
| luzpar | Model and its block runs, measurement code, trim procedure, noise folding, and the command benches (Python) |
| signoff | Sign-off configuration, the locked limits and the pending list |
| tests | Python tests, with their inputs in tests/cases, and the planted faults in tests/faults |
| doc | Datasheet, design review record, design notes and the pictures |
| records | Model records at each corner, written by `make records` |
| crossings | Corners at the crossings of the specified ranges and the record of their last run |
