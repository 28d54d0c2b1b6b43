# Luzpar ECG channel

Luzpar is one ECG channel of a wearable biopotential sensor hub, built as a hard macro in SKY130. It is a capacitively coupled chopper amplifier: the input chopper moves the electrode signal to 4 kHz, 10 pF input and 100 fF feedback MIM capacitors around a current-reuse telescopic OTA give 40 dB, and a demodulator of four interlaced MOS varactors brings the signal back to baseband while adding gain. Each varactor tracks the chopped signal at a set common mode with its channel grounded, then its source and drain are pulled to the supply, which empties the channel and raises the floating gate (a discrete-time parametric amplifier). The track common mode comes from a resistor ladder on a varactor threshold replica, selected by a 4-bit code, which a production tester sets so that the channel gain is 48 dB. A clock generator in SystemVerilog, synthesised to sky130_fd_sc_hd cells, makes the chopping and demodulator phases from a 16 kHz clock.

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

The table gives every row of the locked specification and the project's own rows at each corner that the row names. Every figure comes from one CI run (`.ci/run`, which runs `signoff run` on each configuration) on a clean clone of commit "List the rejection rows as pending with their measurement bound, close the trim range, and record the crossings on the current netlists", with the demodulator core, the capacitor array and the input chopper extracted from their layouts (capacitance only), every other analog block as its schematic and the clock generator as kit cells. It took 58 minutes 18 seconds on the eight cores. It ended with SIGNOFF PASS for the core, the array and the chopper, and SIGNOFF OPEN for the channel, whose only failing items are the project's own rows cmrr and psrr, listed in `signoff/pending` with their reasons. Every row of the specification is met.

| Row | Limit | tt | ss_cold | ff_hot | Bench | Status |
|---|---|---|---|---|---|---|
| function_tt | 46 to 50 dB | 47.95 | | | channel | met |
| function | 44 to 52 dB | 47.95 | 47.36 | 48.49 | channel | met |
| trimmed_gain | 47 to 49 dB | 47.95 | 47.36 | 48.49 | trim (code 8 at every corner) | met |
| demod_gain | at least 6 dB | 7.95 | 7.36 | 8.49 | channel | met |
| demod_gain_stretch | at least 8 dB | 7.95 | 7.36 | 8.49 | channel | stretch, met at ff_hot only |
| trim_step | at most 1 dB | 0.60 | 0.86 | 0.60 | codes | met |
| trim_range | at least 6 dB | 6.55 | 7.11 | 6.03 | codes | met |
| thd | below -40 dB | -75.8 | -71.1 | -67.3 | trim | met |
| noise (estimate) | at most 5 uVrms | 2.12 | 2.08 | 2.24 | noise (.noise with the extracted cells, and folding) | met |
| noise_stretch (estimate) | at most 3 uVrms | 2.12 | 2.08 | 2.24 | noise | stretch, met |
| offset | within +-100 uV | -17.6 to +6.0 (10 of 10 samples) | | | offset | met |
| zin | at least 30 MOhm | 39.1 | 35.4 | 42.5 | zin | met |
| supply_current | at most 5 uA | 3.52 | | | channel | met |
| loop_pm | at least 60 deg | 93.9 | 94.8 | 93.5 | loop | met |
| cmloop_pm | at least 45 deg | 64.6 | 73.8 | 59.0 | cmloop | met |
| startup | at most 10 ms | 0 | 0 | 0 | startup | met |
| model_agreement | at most 0.5 dB | 0.06 | 0.19 | 0.11 | model | met |
| logic_bench | 0 | 0 | | | logic | met |
| logic_reset | 0 | 0 | | | logic | met |
| setup_slack | at least 0 ns | 18746.21 | | | flow (slow and fast Liberty) | met |
| hold_slack | at least 0 ns | 0.235 | | | flow (slow and fast Liberty) | met |
| route_violations | 0 | 0 | | | flow | met |
| cin_over_cf (own) | 39.99 to 40.01 dB | 40.00 | 40.00 | 40.00 | caps | met |
| sfin_bandwidth (own) | 16 to 28 kHz | 20.68 | 21.24 | 19.11 | sfin_bw | met |
| demod_thd (own) | below -40 dB | -52.4 | -51.7 | -53.2 | demod | met |
| chopper_ron (own) | at most 20 kOhm | 1.28 | 12.16 | 0.44 | chopper | met |
| nonoverlap (own) | at least 5 ns | 31249 | 31249 | 31249 | clockgen_phases | met |
| code_fall (own) | at most 0.2 dB | 0.001 | 0.001 | 0.002 | codes | met |
| headroom (own) | at least 50 mV | 67.1 | 58.9 | 54.6 | headroom (codes 0, 8, 15, and code 0 at 1.62 V) | met |
| ota_dc (own) | at most 5 mV | 0.05 | 0.42 | 0.004 | channel | met |
| trim_reading_gap (own) | at most 0.1 dB | 0.012 | | | trim | met (tt only) |
| open_input_loop_gain (own) | at most 0.9 | 0.74 | | | openinput | met (tt only) |
| ota_cm_2f (own) | at most 1 mV | 0.027 | 0.0008 | 0.059 | trim | met |
| thd_margin (own) | at most -43 dB | -75.8 | -71.1 | -67.3 | trim | met |
| cmrr (own) | at least 80 dB | 72.3 | 71.4 | 72.6 | rejection | pending |
| psrr (own) | at least 63 dB | 56.3 | 54.5 | 57.9 | rejection | pending |
| array_ratio (cap_array) | 39.9 to 40.1 dB | 39.972 | 39.976 | 39.968 | array | met |
| chopper_injection (chopper_in) | at most 0.2 fC | 0.0103 | 0.0111 | 0.0157 | injection | met |
| core_gain (demod_core) | at least 6 dB | 8.29 | 8.10 | 8.57 | core | met |

The trim procedure chose code 8 at every corner, at 27 C and 1.8 V on the corner's process, and the part then kept that code at the corner's own temperature and supply. At tt its reading (DC steps) and the 100 Hz gain at 1 mVpp differ by 0.012 dB. The model chose its own code from its own readings at each corner's temperature and supply, and the model bench measured the transistors at that code. Every one of the 10 fixed-seed offset samples gave a figure at chgtol 1e-16.

The planted faults were caught in that run: the read switch on the wrong hold node (LVS) and the exchanged track phases (core_gain) in the core's configuration, the two faults of the array and the two of the chopper in theirs (see Input network layout), and a varactor unit dropped from A1 (demod_thd) and ch1 open during reset (logic_bench) in the channel's.

The trim range is met at every corner with the ladder of the fourth attempt (design notes, trim range short at ff_hot), whose span above the threshold replica grows with temperature. At ff_hot it has 0.03 dB of margin, and the top code there sits within 0.02 dB of code 14. THD at 2 mVpp fell from about -41 dB to between -67 dB and -76 dB when the common-mode sense of cmfb was made linear (design notes, common-mode sense squared the signal). zin fell to 39.1 MOhm at tt, from 54.7 MOhm in the previous CI run, and the open-input loop gain fell from 0.81 to 0.74, so the positive-feedback loop lost gain; the array and chopper extraction, the cmfb's new sense and the new ladder all came in between, and which of them took it was not isolated (design notes, zin lower after this round). zin is still above its 30 MOhm limit. The rejection rows are short of their limits, and their reasons are in `signoff/pending` and the design notes (rejection figures bounded by the fit).

The noise figure is an estimate: ngspice has no periodic noise analysis, so the bench runs .noise on the channel core (core, array and chopper extracted, the other blocks as schematics) with the chopper and switches held in one phase, and the project's folding model moves, folds and integrates it (noise bench). The source resistors are noiseless in that run, and their own noise over the band is 0.70 uVrms at tt (noise bench).

Every block bench was also run at the crossings of the specification's ranges (ss at 0 C with 1.98 V, ff at 70 C with 1.62 V, ss with low resistors and capacitors, ff with high ones) by `make crossings`, which writes `crossings/record.md`. On the netlists of this release every row fed by those benches was met there, the smallest margins being 54.6 mV of headroom and 63.5 degrees of common-mode phase margin at ff with 1.62 V.

The whole channel's THD against amplitude at tt and code 8 is made by `make thd-curve` outside CI (core, array and chopper extracted): -66.3 dB at 0.5 mVpp, -71.7 dB at 1 mVpp, -76.2 dB at 2 mVpp, -63.9 dB at 3 mVpp and -60.1 dB at 4 mVpp, with the OTA output common mode at 200 Hz between 0.029 mV and 0.042 mV.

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
| Core, array and chopper extracted | tt | 53.2 | 10 runs | codes bench alone, outside the sign-off |
| Core, array and chopper extracted | ss_cold | 53.8 | 10 runs | codes bench alone, outside the sign-off |
| Core, array and chopper extracted | ff_hot | 45.5 | 10 runs | codes bench alone, outside the sign-off |
| Core, array and chopper extracted | tt | 53.2 | 10 runs | rejection bench alone, outside the sign-off |

The figures move with the load on the machine by up to half, so only rows taken side by side compare. KLU cut the channel's time by a quarter with the gain unchanged to 0.001 dB. A 5 us largest step cut a further 10% (gain within 0.001 dB, side by side with 1 us). The clock generator's own bench costs 62 s to 74 s for each ms, so it is still most of the channel's cost, and the channel stays about seven times over the plan. The CI run named under Results, with the input network extracted and the rejection bench added, took 58 minutes 18 seconds on eight cores, within the 75 minutes allowed, while the channel's CPU budget of 12 s for each ms remains open.

## Demodulator core layout

The demodulator core is drawn by the Magic script `layout/demod_core.tcl` from the PDK's device generators, and `make layout` writes `build/layout/demod_core.gds`.

![Demodulator core layout](doc/demod_core_layout.png)

Each varactor is four units of 68 um (four fingers of 17 um, L = 5 um). Pair A (A1, A2) and pair B (B1, B2) each form a 2 by 4 common-centroid array, and the units' guard rings abut, so every unit is ringed by substrate ties that are tied to vss at both outer sides and between the pairs. The MIM gate capacitors (26 um by 26 um) are placed below their pair, with their bottom plates tied to the ring and their top plates taken to the gate tracks in metal4. The track and read transmission gates and the source and drain drivers of each pair sit above it, on either side of a routing channel. Each pair has its own gate and boost tracks, and supply tracks shield them from the hold and input tracks. The ports are labelled on metal2 at the left edge in the order of the subcircuit.

The core has its own configuration of kind analog, `signoff/demod_core.toml`. Its testbench `benches/core.sp` drives the extracted core alone with a chopped 10 mV differential signal through 817 kOhm per side, the output resistance of sf_in at the mid code. The common mode is the code 8 tap of the trim ladder, simulated in the deck at each corner, and sf_out with its 2 pF loads is the hold-node load. The gain is read from the hold nodes over whole chopping periods, with the input sign reversed in a second run to remove the offset. The configuration also plants two faults, a read switch wired to the wrong hold node in the layout script (caught by LVS) and the track phases of X1 and X2 exchanged in the schematic and the layout (caught by core_gain).

The core's figures are given in the following table (core bench, extracted, in the CI run named under Results, with the ladder of the fourth trim range attempt).

| Figure | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|
| core_gain, extracted (dB) | 8.29 | 8.10 | 8.57 | at least 6 |
| Hold-node offset, extracted (mV) | -0.82 | -0.74 | -0.90 | |
| Code 8 common mode (V) | 0.503 | 0.540 | 0.459 | |

The layout is 188.9 um by 99.7 um (18,831 um2), with 1,247 fF of extracted wiring capacitance. `signoff run signoff/demod_core.toml` gives SIGNOFF PASS, with zero DRC errors in the KLayout deck and in Magic, LVS matched and both faults caught.

The channel configuration simulates the extracted core. The following table compares it with the schematic core at tt (channel and demod benches, other blocks as schematics). These runs were made on the netlists before the array and chopper were drawn, the cmfb's linear sense and the fourth ladder, and were not made again.

| Figure | Extracted core | Schematic core |
|---|---|---|
| Channel gain_db (dB) | 48.02 | 48.44 |
| Channel demod_gain_db (dB) | 8.02 | 8.44 |
| Channel idd_ua (uA) | 3.458 | 3.453 |
| Channel out_offset_mv (mV) | -0.071 | -0.138 |
| Demod bench gain at codes 0, 8, 15 (dB) | 3.46, 7.85, 10.25 | 3.58, 8.31, 10.77 |

The channel bench took 1,449 s of transient analysis with the extracted core and 1,262 s with the schematic core, side by side while about eight runs shared the eight cores.

## Input network layout

The capacitor array (Cin, Cf and Cpf) and the input chopper are drawn by the Magic scripts `layout/cap_array.tcl` and `layout/chopper_in.tcl` from the kit's MIM and transistor generators, and `make layout` writes them to `build/layout/`.

![Capacitor array layout](doc/cap_array_layout.png)

Every unit of the array is one 5 um MIM cell on one pitch, dummies included, in a ring of dummies, so every Cin and Cf unit has the same neighbours. The two halves of each Cin (to the nMOS and the pMOS gate) are interleaved in ABBA columns on each side of the central Cf column, and the top plates run to the gate nodes away from the OTA outputs. The array covers 36,976 um2.

![Input chopper layout](doc/chopper_in_layout.png)

The chopper's four switches and the 40 um plate short, split into eight devices, sit in one row whose outputs face the array's chopper-side edge. It covers 878.44 um2 (49.02 um by 17.92 um).

Each has its own configuration of kind analog. `signoff run signoff/cap_array.toml` gives SIGNOFF PASS with zero DRC errors, LVS matched, Cin/Cf of 39.972 dB at tt, 39.976 dB at ss_cold and 39.968 dB at ff_hot on the extracted array (array bench, limit 39.9 dB to 40.1 dB), and both planted faults caught: a Cf top plate joined to the wrong gate in the layout (LVS) and a fill unit wired into Cf in schematic and layout alike (array_ratio). `signoff run signoff/chopper_in.toml` gives SIGNOFF PASS with zero DRC errors, LVS matched, a differential injection into a balanced 10 pF load of 0.0103 fC at tt, 0.0111 fC at ss_cold and 0.0157 fC at ff_hot (injection bench, limit 0.2 fC), and both planted faults caught: the plate short's pMOS half on the wrong phase in the layout (LVS) and one switch's pMOS half drawn at half width in schematic and layout alike (chopper_injection). The channel configuration simulates both layouts extracted, with the core.

## Use

The project needs the sign-off command `signoff`, which is installed on the design machines with ngspice, Yosys, Magic, Icarus Verilog, OpenROAD with its flow scripts under `$FLOW_HOME`, and the SKY130 PDK under `$PDK_ROOT`. `make plots` also installs matplotlib into the project's Python environment. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the list in `signoff/pending`, with its reason.

Two commands do all the set-up. The first builds the clock generator netlist, the layouts of the demodulator core, the capacitor array and the input chopper, and a Python environment, then simulates the whole channel at the typical corner and prints its gain. The second runs the tests that CI runs: the Python tests, then `signoff run` on each configuration in `signoff/`.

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
| `make thd-curve` | Whole-channel THD at tt and the trimmed code from 0.5 mVpp to 4 mVpp, written to `records/thd_amplitude_transistors.csv` |
| `make plots` | Datasheet curves in `doc/` from `records/`, with `SIGNOFF_RUN` and `RUN_NAME` naming a sign-off run for the transistor points |

## Layout of the repository

| Folder | Contents |
|---|---|
| spice | One hand-written subcircuit for each block, the capacitor network included, and the top netlist luzpar.spice |
| rtl | Clock generator in SystemVerilog |
| layout | Magic scripts of the demodulator core, capacitor array and input chopper layouts |
| flow | Constraints and hooks of the clock generator's OpenROAD flow |
| scripts | Synthesis script, the generator of the clock generator's SPICE netlist, the model records and the picture scripts |
| benches | ngspice testbenches, and the clock generator's Icarus testbench, reset test and phase model |
| luzpar | Model and its block runs, measurement code, trim procedure, noise folding, and the command benches (Python) |
| signoff | Sign-off configurations of the channel and of each drawn block, the locked limits and the pending list |
| tests | Python tests, with their inputs in tests/cases, and the planted faults in tests/faults |
| doc | Datasheet, design review record, design notes and the pictures |
| records | Model records at each corner, written by `make records`, and the transistor THD curve, written by `make thd-curve` |
| crossings | Corners at the crossings of the specified ranges and the record of their last run |
