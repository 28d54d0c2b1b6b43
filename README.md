# Luzpar ECG channel

Luzpar is one ECG lead of a wearable biopotential sensor hub, built as a hard macro in SKY130. It is a capacitively coupled chopper amplifier: the input chopper moves the electrode signal to 4 kHz, 10 pF input and 100 fF feedback MIM capacitors around a current-reuse telescopic OTA give 40 dB, and a demodulator of four interlaced MOS varactors brings the signal back to baseband while adding gain. Each varactor tracks the chopped signal at a set common mode with its channel grounded, then its source and drain are pulled to the supply, which empties the channel and raises the floating gate (a discrete-time parametric amplifier). The track common mode comes from a res_high_po ladder selected by a 4-bit code, which a production tester sets so that the channel gain is 48 dB. A clock generator in SystemVerilog, synthesised to sky130_fd_sc_hd cells, makes the chopping and demodulator phases from a 16 kHz clock.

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

The table gives every row of the locked specification and the project's own rows, with the figure of the last full sign-off run at each corner it names. Every figure comes from the schematic with estimated wire loads, simulated in ngspice with the clock generator as kit cells, in a run made before the demodulator core was resized and drawn. The drawn core and its figures are given in the next section. A row marked pending is listed in `signoff/pending` with its reason.

The figures below come from one sign-off run of this design on a clean clone (`signoff run signoff/luzpar.toml`, commit "Note the zin time-out"), except the phase gaps, which come from the clock generator bench on the netlist whose chopper phases open on the falling clock edge, at chgtol 1e-16.

The demodulator core and trim ladder were then changed (MIM gate capacitors, 272 um varactors, a ladder on two threshold replicas). The rows trim_step, trim_range, code_fall, sfin_bandwidth, demod_thd and headroom come from single-bench runs of that netlist (`signoff sim ... --corner X`, schematic, commit "Move the trimmed code onto the flat part of the varactor curve"). Every other row still gives the first cut's figures, and the channel, trim and noise benches have not been re-run on the new core.

| Row | Limit | tt | ss_cold | ff_hot | Bench | Status |
|---|---|---|---|---|---|---|
| function_tt | 46 to 50 dB | 49.40 | | | channel | met |
| function | 44 to 52 dB | 49.40 | 48.44 | 49.98 | channel | met |
| trimmed_gain | 47 to 49 dB | | | | trim | pending, not re-run on the new core |
| demod_gain | at least 6 dB | 9.40 | 8.44 | 9.98 | channel | met |
| demod_gain_stretch | at least 8 dB | 9.40 | 8.44 | 9.98 | channel | stretch, met |
| trim_step | at most 1 dB | 0.57 | 0.95 | 0.50 | codes | met |
| trim_range | at least 6 dB | 6.79 | 7.74 | 5.96 | codes | pending |
| thd | below -40 dB | | | | trim | pending, not re-run on the new core |
| noise (estimate) | at most 5 uVrms | 2.04 | 2.23 | 2.14 | noise | met |
| noise_stretch (estimate) | at most 3 uVrms | 2.04 | 2.23 | 2.14 | noise | stretch, met |
| offset | within +-100 uV | -5.6 to +1.0 (7 of 10 samples) | | | offset | pending: 3 samples stopped by flop faults of the simulation |
| zin | at least 30 MOhm | 77.0 | 72.1 | 101.2 | zin | met |
| supply_current | at most 5 uA | 3.42 | | | channel | met |
| loop_pm | at least 60 deg | 92.1 | 92.8 | 91.5 | loop | met |
| cmloop_pm | at least 45 deg | 63.6 | 73.8 | 57.5 | cmloop | met |
| startup | at most 10 ms | 0 | 0 | 0 | startup | met |
| model_agreement | at most 0.5 dB | | | | model | pending, not built |
| logic_bench, logic_reset | 0 | | | | logic | pending, not built |
| setup_slack, hold_slack, route_violations | at least 0 ns, 0 | | | | flow | pending, not built |
| cin_over_cf (own) | 39.99 to 40.01 dB | 40.00 | 40.00 | 40.00 | caps | met |
| sfin_bandwidth (own) | 16 to 28 kHz | 21.62 | 21.76 | 20.58 | sfin_bw | met |
| demod_thd (own) | below -40 dB | -60.2 | -65.2 | -68.8 | demod | met |
| chopper_ron (own) | at most 20 kOhm | 1.28 | 12.16 | 0.44 | chopper | met |
| nonoverlap (own) | at least 5 ns | 31249 | 31249 | 31249 | clockgen_phases | met |
| code_fall (own) | at most 0.2 dB | 0.001 | 0.002 | 0.004 | codes | met |
| headroom (own) | at least 50 mV | 76.7 | 41.1 | 75.2 | headroom | pending |
| open_input_loop_gain (own) | at most 0.9 | 0.81 | | | openinput | met (tt only) |

In 3 of the 10 offset samples the clock generator, simulated as kit cells at ngspice's default charge tolerance, took wrong flop states, so settle never fell and the measurement code stopped those runs. The fault is numerical: a clock-generator-only sample that fails the same way runs clean at a tenfold tighter charge tolerance (design notes, section on flop faults). The row stays open until the whole channel can run at that tolerance.

The noise figure is an estimate: ngspice has no periodic noise analysis, so the bench runs .noise on the schematic with the chopper and switches held in one phase, and the project's folding model moves, folds and integrates it (noise bench). The source resistors are noiseless in that run, and their own noise over the band is 0.70 uVrms at tt (noise bench).

The channel bench at tt took 760 s of transient analysis for 13 ms of simulated time, 58 s for each simulated ms, in that sign-off run with eight runs sharing eight cores, on the netlist with the delay line and at the default charge tolerance. The netlist without the delay line, at chgtol 1e-16, was then timed outside the sign-off, one thread for each run, on a machine whose eight cores carried four to eight ngspice runs throughout (the other runs of this measurement, the clock generator bench and whole-channel runs of other work). The following table gives the channel bench's transient analysis time for 13 ms (schematic, mid code).

| Corner | Solver | CPU (s) | CPU per ms (s) | gain_db |
|---|---|---|---|---|
| tt | Sparse | 1073 | 82.5 | 49.407 |
| ss_cold | Sparse | 1138 | 87.6 | 48.423 |
| tt | KLU | 771 | 59.3 | 49.407 |
| ss_cold | KLU | 894 | 68.8 | 48.422 |
| tt | KLU, bypass=1 | 676 | 52.0 | 49.348 |

KLU moves the gain by less than 0.001 dB and settle falls at the same instant, so every whole-channel transient now uses it. Device bypass saves a further 12% but moves the gain by 0.059 dB and the output common mode by 13 mV, so it is not used. The noise bench keeps the Sparse solver, because KLU breaks .noise. The plan allows 12 s for each ms, so the channel is still about five times over it. The clock generator bench alone costs 62 s to 74 s for each simulated ms over the three corners at the same tolerance, so most of the channel's cost is still the clock generator as kit cells at chgtol 1e-16.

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

The project needs the sign-off command `signoff`, which is installed on the design machines with ngspice, Yosys and the SKY130 PDK under `$PDK_ROOT`. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the list in `signoff/pending`, with its reason.

Two commands do all the set-up. The first builds the clock generator netlist and a Python environment, then simulates the whole channel at the typical corner and prints its gain. The second runs the tests that CI runs: the Python tests, then `signoff run` on each configuration in `signoff/`.

```
make channel
make test
```

CI runs `.ci/run`, which calls `make test` in a fresh clone.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice | One hand-written subcircuit for each block, and the top netlist luzpar.spice with the capacitor network |
| rtl | Clock generator in SystemVerilog |
| layout | Magic script of the demodulator core layout |
| scripts | Synthesis script, the generator of the clock generator's SPICE netlist and the layout picture script |
| benches | ngspice testbenches |
| luzpar | Measurement code, trim procedure and noise folding (Python) |
| signoff | Sign-off configuration, the locked limits and the pending list |
| tests | Python tests, with their inputs in tests/cases |
| doc | Design review record, design notes and the layout picture |
