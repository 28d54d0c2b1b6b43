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

The table gives every row of the locked specification and the project's own rows, with the figure of the last full sign-off run at each corner it names. Every figure comes from the schematic with estimated wire loads (the demodulator core is not drawn yet), simulated in ngspice with the clock generator as kit cells. A row marked pending is listed in `signoff/pending` with its reason.

The figures below come from one sign-off run of this design on a clean clone (`signoff run signoff/luzpar.toml`, commit "Note the zin time-out"), except the phase gaps, which come from the clock generator bench at its tighter tolerance, on the same netlist. That bench was first run on its own, and the sign-off run of the next commit, on a clean clone, gave the same gaps (8.7 ns, 6.0 ns, 6.0 ns) and the same figures for every other row.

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
| nonoverlap (own) | at least 5 ns | 8.7 | 6.0 | 6.0 | clockgen_phases (reltol 1e-4) | met |
| code_fall (own) | at most 0.2 dB | 0.001 | 0.002 | 0.004 | codes | met |
| headroom (own) | at least 50 mV | 76.7 | 41.1 | 75.2 | headroom | pending |
| open_input_loop_gain (own) | at most 0.9 | 0.81 | | | openinput | met (tt only) |

In 3 of the 10 offset samples the clock generator, simulated as kit cells at ngspice's default charge tolerance, took wrong flop states, so settle never fell and the measurement code stopped those runs. The fault is numerical: a clock-generator-only sample that fails the same way runs clean at a tenfold tighter charge tolerance (design notes, section on flop faults). The row stays open until the whole channel can run at that tolerance.

The noise figure is an estimate: ngspice has no periodic noise analysis, so the bench runs .noise on the schematic with the chopper and switches held in one phase, and the project's folding model moves, folds and integrates it (noise bench). The source resistors are noiseless in that run, and their own noise over the band is 0.70 uVrms at tt (noise bench).

The channel bench at tt took 760 s of transient analysis for 13 ms of simulated time, 58 s for each simulated ms, in that sign-off run with eight runs sharing eight cores. The plan allows 12 s for each ms. Most of it is the clock generator as kit cells: its own bench alone costs about 46 s for each simulated ms in the same run. A whole sign-off run therefore takes about 55 minutes on eight cores, against the 30 minutes aimed at.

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
| scripts | Synthesis script and the generator of the clock generator's SPICE netlist |
| benches | ngspice testbenches |
| luzpar | Measurement code, trim procedure and noise folding (Python) |
| signoff | Sign-off configuration, the locked limits and the pending list |
| tests | Python tests, with their inputs in tests/cases |
| doc | Design review record and design notes |
