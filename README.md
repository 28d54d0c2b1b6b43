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

The table gives every row of the locked specification and the project's own rows at each corner that the row names. Every figure comes from one CI run (`.ci/run`, which runs `signoff run` on each configuration) on a clean clone of commit "Run the loop deck from the levels of a run that starts in settle, since its op at ss_cold came from ngspice's fallback", with the demodulator core, the capacitor array and the input chopper extracted from their layouts (capacitance only), every other analog block as its schematic and the clock generator as kit cells. It took 61 minutes 0 seconds on the eight cores and ended with SIGNOFF PASS for all four configurations, with nothing in `signoff/pending`. The noise, model and loop decks start their operating point from the node levels at the end of a run of the same circuit that begins in settle, as the channel does, because the cmfb's slow path leaves a node of very high DC gain where Newton from ngspice's default start failed at ss_cold (design notes, noise and model decks without an operating point at ss_cold, and loop deck on ngspice's fallback at ss_cold).

| Row | Limit | tt | ss_cold | ff_hot | Bench | Status |
|---|---|---|---|---|---|---|
| function_tt | 46 to 50 dB | 47.87 | | | channel | met |
| function | 44 to 52 dB | 47.87 | 47.53 | 48.20 | channel | met |
| trimmed_gain | 47 to 49 dB | 47.87 | 47.89 | 48.57 | trim (code 8 at tt, 9 at ss_cold and ff_hot) | met |
| demod_gain | at least 6 dB | 7.87 | 7.53 | 8.20 | channel | met |
| demod_gain_stretch | at least 8 dB | 7.87 | 7.53 | 8.20 | channel | stretch, met at ff_hot only |
| trim_step | at most 1 dB | 0.59 | 0.79 | 0.62 | codes | met |
| trim_range | at least 6 dB | 6.81 | 6.65 | 6.69 | codes | met |
| thd | below -40 dB | withdrawn (datasheet, section 3.2) | -65.1 | -69.5 | trim | met |
| noise (estimate) | at most 5 uVrms | 2.13 | 2.08 | 2.25 | noise | met |
| noise_stretch (estimate) | at most 3 uVrms | 2.13 | 2.08 | 2.25 | noise | stretch, met |
| offset | within +-100 uV | -8.1 to +7.9 (10 of 10 samples, output averaged over whole chopping periods, datasheet, section 3.2) | | | offset | met |
| zin | at least 30 MOhm | 61.3 | 56.3 | 65.1 | zin | met |
| supply_current | at most 5 uA | 3.52 | | | channel | met |
| loop_pm | at least 60 deg | 90.7 | 90.9 | 90.6 | loop | met |
| cmloop_pm | at least 45 deg | 62.9 | 67.5 | 59.4 | cmloop | met |
| startup | at most 10 ms | 0 | 0 | 0 | startup | met |
| model_agreement | at most 0.5 dB | 0.04 | 0.03 | 0.06 | model | met |
| logic_bench | 0 | 0 | | | logic | met |
| logic_reset | 0 | 0 | | | logic | met |
| setup_slack | at least 0 ns | 18746.21 | | | flow (slow and fast Liberty) | met |
| hold_slack | at least 0 ns | 0.235 | | | flow (slow and fast Liberty) | met |
| route_violations | 0 | 0 | | | flow | met |
| cin_over_cf (own) | 39.99 to 40.01 dB | 40.00 | 40.00 | 40.00 | caps | met |
| sfin_bandwidth (own) | 16 to 28 kHz | 21.02 | 21.68 | 19.36 | sfin_bw | met |
| demod_thd (own) | below -40 dB | -52.3 | -51.6 | -52.1 | demod | met |
| chopper_ron (own) | at most 20 kOhm | 1.28 | 12.16 | 0.44 | chopper | met |
| nonoverlap (own) | at least 5 ns | 31249 | 31249 | 31249 | clockgen_phases | met |
| trim_range_margin (own) | at least 6.3 dB | 6.81 | 6.65 | 6.69 | codes | met |
| code_fall (own) | at most 0.2 dB | 0.0003 | 0.001 | 0.0008 | codes | met |
| headroom (own) | at least 50 mV | 55.1 | 54.6 | 50.6 | headroom (codes 0, 8, 15, and code 0 at 1.62 V) | met |
| open_input_loop_gain (own) | at most 0.9 | 0.842 | 0.846 | 0.834 | openinput | met |
| zin_margin (own) | at least 45 MOhm | 61.3 | 56.3 | 65.1 | zin | met |
| trim_reading_gap (own) | at most 0.1 dB | 0.013 | | | trim | met (tt only) |
| ota_dc (own), nominal, no mismatch | at most 5 mV | 0.05 | 0.41 | 0.004 | channel | met |
| cmrr (own) | at least 80 dB | 97.2 | 97.0 | 97.5 | rejection | met |
| psrr (own) | at least 63 dB | 105.4 | 105.0 | 105.7 | rejection | met |
| rejection_window_shift (own) | at most 1 dB | 0.04 | 0.02 | 0.03 | rejection | met |
| ota_cm_50hz (own) | at most 0.8 mV | 0.32 | 0.37 | 0.39 | rejection | met |
| ota_cm_2f (own) | at most 1 mV | 0.027 | 0.0005 | 0.059 | trim | met |
| thd_margin (own) | at most -43 dB | withdrawn (datasheet, section 3.2) | -65.1 | -69.5 | trim | met |
| array_ratio (cap_array) | 39.9 to 40.1 dB | 39.972 | 39.976 | 39.968 | array | met |
| chopper_injection (chopper_in) | at most 0.2 fC | 0.0103 | 0.0111 | 0.0157 | injection | met |
| core_gain (demod_core) | at least 6 dB | 8.10 | 7.81 | 8.41 | core | met |

The trim procedure chose code 8 at tt and code 9 at ss_cold and ff_hot, at 27 C and 1.8 V on the corner's process, and the part then kept that code at the corner's own temperature and supply. At tt its reading (DC steps) and the 100 Hz gain at 1 mVpp differ by 0.013 dB. The planted faults were caught in that run: the read switch on the wrong hold node (LVS) and the exchanged track phases (core_gain) in the core's configuration, the two faults of the array and the two of the chopper in theirs, and a varactor unit dropped from A1 (demod_thd) and ch1 open during reset (logic_bench) in the channel's.

The common-mode path has a slow integrator beside the cmfb's fast pair (design notes, input common mode on the track level), which holds the OTA output common mode within 0.39 mV for 100 mVpp of 50 Hz on both inputs, against 9.5 mV before. The rejection bench starts five runs together: a common-mode pair and a ripple pair, each inverted in its second run and with no differential signal, and a short gain run from a differential DC step. Every rejection figure moves by at most 0.04 dB when the fit window starts 2 ms later. The trim ladder is res_high_po throughout with a whole top step, and the core's track and read pMOS switches are hvt, because a standard pMOS leaked from a boosted gate near vdd and cost 1.57 dB at the top code at ff_hot (design notes, top code fell at ff_hot). Cpf was sized on the extracted array, and zin is at least 56.3 MOhm. A run of the openinput bench over 10 fixed-seed mismatch samples at tt (`make openinput-mismatch`, outside CI) gives loop gains from 0.8408 to 0.8456 (run on commit "Give the figures of the CI run with the settled operating points, and keep the mismatch run's commit stamp beside its run folder", records/openinput_mismatch.csv).

The noise figure is an estimate: ngspice has no periodic noise analysis, so the bench runs .noise on the channel core (core, array and chopper extracted, the other blocks as schematics) with the chopper and switches held in one phase, and the project's folding model moves, folds and integrates it (noise bench). The source resistors are noiseless in that run, and their own noise over the band is 0.70 uVrms at tt (noise bench).

The crossings record (`make crossings`) and the model records (`make records`) were made again on this release's netlists. The crossings record reads 48.4 mV of headroom at ff_hot_1v62 and code 15 on the OTA's pMOS input, 1.6 mV short of the project's 50 mV row at that crossing, which CI's corners do not cover (design notes, pMOS input out of room at ff and 1.62 V). The transistor THD curve (`make thd-curve`) was made on the netlists before the cmfb's slow path, the res_high_po ladder and the hvt switches, and was not made again for this release.

The gain modulation under 100 mVpp of 50 Hz common mode depends on the common mode's value when settle falls, because the OTA's gates keep that level for seconds and the OTA's gain bends about it. The sidebands of a 1 mVpp 100 Hz tone are -49.1 dB of the tone with settle released at the common mode's mean and -37.8 dB at its peak (`make cm-modulation`, tt, code 8, records/cm_modulation.csv), against -54.5 dB before the slow path, which removed a track-level term that had cancelled most of the OTA's (design notes, gain modulation rose with the slow path).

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

The figures move with the load on the machine by up to half, so only rows taken side by side compare. KLU cut the channel's time by a quarter with the gain unchanged to 0.001 dB. A 5 us largest step cut a further 10% (gain within 0.001 dB, side by side with 1 us). The clock generator's own bench costs 62 s to 74 s for each ms, so it is still most of the channel's cost, and the channel stays about seven times over the plan. Copies of the channel with one part made ideal in each (`make cpu-parts`, 4 ms at tt, three at once, outside the sign-off) took 76.2 s for each ms as drawn, 11.5 s with the clock generator replaced by sources of its recorded phases, 52.6 s with the ladder held at its levels and 70.6 s with the drawn cells as schematics (design notes, channel cost part by part). The clock generator must stay as kit cells in every bench, so the cut taken is the ladder's res_high_po resistors, 21% against the res_xhigh_po ladder side by side. The CI run named under Results, with the rejection bench's five runs per corner and the openinput bench at every corner, took 61 minutes 0 seconds on eight cores, within the 75 minutes allowed (the CI run of the commit before it took 52 minutes 44 seconds with the same benches, so the time moves with the machine by about a sixth), while the channel's CPU budget of 12 s for each ms remains open.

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
| `make openinput-mismatch` | Open-input loop gain over 10 fixed-seed mismatch samples at tt, written to `records/openinput_mismatch.csv` |
| `make cpu-parts` | Channel transient CPU time at tt with one part made ideal in each copy, written to `records/cpu_parts.csv` |
| `make cm-modulation` | Sidebands of a 1 mVpp 100 Hz tone under 100 mVpp of 50 Hz common mode at tt and code 8, with settle released at the common mode's mean and at its peak, written to `records/cm_modulation.csv` |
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
