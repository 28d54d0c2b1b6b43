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

RESULTS_TABLE

The noise figure is an estimate: ngspice has no periodic noise analysis, so the bench runs .noise on the schematic with the chopper and switches held in one phase, and the project's folding model moves, folds and integrates it (noise bench). The source resistors are noiseless in that run, and their own noise over the band is CHANNEL_SOURCE_NOISE.

CPU_TIME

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
