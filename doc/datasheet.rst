=============================
Luzpar ECG channel, datasheet
=============================

1 Description
=============

Luzpar is one ECG channel of a wearable biopotential sensor hub, a hard macro in SKY130. The input chopper moves the electrode signal to 4 kHz, where 10 pF input and 100 fF feedback MIM capacitors around a current-reuse telescopic OTA give 40 dB. Source followers (sf_in) drive a demodulator of four interlaced MOS varactors. Each varactor tracks the chopped signal with its channel grounded, then its source and drain are pulled to the supply, which empties the channel and raises the floating gate. This discrete-time parametric amplifier adds about 8 dB while it brings the signal back to baseband, as in "A Discrete-Time MOS Parametric Amplifier-Based Chopped Signal Demodulator" (Sections II and III). The varactors' track common mode comes from a resistor ladder on a varactor threshold replica, selected by a 4-bit code, which a production tester sets so that the channel gain is 48 dB. Output followers (sf_out) drive the 2 pF sampling load. A clock generator of 62 sky130_fd_sc_hd cells makes the chopper and demodulator phases from a 16 kHz clock.

::

    in_p ─100k─┐                                     vcm (trim_ladder, trim[3:0])
    in_m ─100k─┤                                            │
          ┌────┴─────┐  Cin 10p  ┌──────┐  ┌───────┐  ┌─────┴────┐  ┌────────┐
          │chopper_in├─┬────────►│ ota  ├─►│ sf_in ├─►│demod_core├─►│ sf_out ├─► out_p, out_m
          └──────────┘ │         │ +Cf  │  │  x2   │  │ 4 DTPA + │  │   x2   │   2 pF each
                       │ Cpf     │ cmfb │  └───────┘  │ switches │  └────────┘
                       └─────────┤      │             └─────▲────┘
                                 └──────┘                   │ ch1 ch2 p2 p4 (+ inverses)
    clk 16 kHz, rst_n, trim ─► clockgen (sky130_fd_sc_hd) ──┘     ibias ─► bias ─► all blocks

2 Pins
======

The pins of the luzpar subcircuit are listed in the following table.

============ ========= ===========================================================
Pin          Direction Function
============ ========= ===========================================================
in_p, in_m   input     Differential input, up to 2 mVpp from 0.5 Hz to 150 Hz, each
                       through the electrode's 100 kOhm
out_p, out_m output    Differential output into a 2 pF sampling load on each pin
clk          input     16 kHz clock, 1 ns edges through 1 kOhm in the testbenches
rst_n        input     Asynchronous reset, active low. It must be held low at
                       power-up until vdd and clk are stable: a channel powered
                       up without a reset can stay without gain for seconds
trim0-trim3  input     Gain-trim code, trim3 the most significant bit
ibias        input     Bias current of 100 nA, sunk by an nMOS diode to vss
vdd          supply    1.62 V to 1.98 V
vss          supply    Ground
============ ========= ===========================================================

3 Electrical characteristics
============================

3.1 Conditions
--------------

Every figure is given at the three corners of the following table. Each figure names the netlist that gave it: schematic (every analog block as its hand-written subcircuit), extracted (the demodulator core, the capacitor array and the input chopper extracted from their layouts with capacitance, the other analog blocks as schematics and the clock generator as kit cells) or model (luzpar/model.py with parameters from block runs at that corner).

======= ======= ====== =========== ============================
Corner  Process Supply Temperature Resistors and capacitors
======= ======= ====== =========== ============================
tt      tt      1.80 V 27 C        typical
ss_cold ss      1.62 V 0 C         high
ff_hot  ff      1.98 V 70 C        low
======= ======= ====== =========== ============================

The figures in sections 3.2 to 3.5 come from one sign-off run, ``.ci/run`` on a clean clone of commit "Run the loop deck from the levels of a run that starts in settle, since its op at ss_cold came from ngspice's fallback" (``signoff run`` on every configuration, SIGNOFF PASS on all four), unless the text says otherwise.

3.2 Channel
-----------

The specification's rows of the whole channel are given in the following table. The loop and cmloop benches hold no demodulator core, so their figures are schematic, and every other figure is extracted.

===================================== ================ ======== ======== ======== =========== ==============
Parameter                             Limit            tt       ss_cold  ff_hot   Bench       Status
===================================== ================ ======== ======== ======== =========== ==============
Gain at the mid code (dB)             46 to 50 at tt,  47.87    47.53    48.20    channel     met
                                      44 to 52
Trimmed gain, 100 Hz, 1 mVpp (dB)     47 to 49         47.87    47.89    48.57    trim        met
Trimmed code                                           8        9        9        trim
Demodulator gain above Cin/Cf (dB)    at least 6       7.87     7.53     8.20     channel     met
Demodulator gain, stretch (dB)        at least 8       7.87     7.53     8.20     channel     missed at tt
                                                                                              and ss_cold
Largest trim step (dB)                at most 1        0.59     0.79     0.62     codes       met
Trim range (dB)                       at least 6       6.81     6.65     6.69     codes       met
THD, 100 Hz, 2 mVpp (dB)              below -40                 -65.1    -69.5    trim        met
Input noise, 0.5 Hz to 150 Hz (uVrms) at most 5        2.13     2.08     2.25     noise       met
Input noise, stretch (uVrms)          at most 3        2.13     2.08     2.25     noise       met
Input impedance, 100 Hz (MOhm)        at least 30      61.3     56.3     65.1     zin         met
Supply current (uA)                   at most 5        3.52                       channel     met
Phase margin, differential loop (deg) at least 60      90.7     90.9     90.6     loop        met
Phase margin, common-mode loop (deg)  at least 45      62.9     67.5     59.4     cmloop      met
Settling after power-up (ms)          at most 10       0        0        0        startup     met
Model against transistors (dB)        at most 0.5      0.04     0.03     0.06     model       met
===================================== ================ ======== ======== ======== =========== ==============

The THD figure at tt of that sign-off run was not repeated by a second run of the trim bench's tone deck on the same netlists, which read several dB worse, so it is withdrawn; both runs meet the row.

The model row compares the trimmed gain of the model and of the transistors at the model's own code. The input-referred offset, untrimmed, is taken from the output averaged over whole chopping periods, and lies between -8.1 uV and +7.9 uV over the 10 fixed-seed mismatch samples at tt (offset bench, limit +-100 uV). The output also carries a square wave at the chopping frequency from the OTA's own offset, which a sampler must average over a whole chopping period or filter out. The noise is an estimate, because ngspice has no periodic noise analysis. The noise bench runs .noise with the chopper and switches held in one phase, and the project's folding model chops, folds (Eq. 9 of the reference, Section III-B) and integrates it. The source resistors are noiseless in that run, and their own noise over the band is 0.70 uVrms at tt.

The trim range is at least 6.65 dB with whole steps and a res_high_po ladder (design notes, trim range with whole steps and one resistor type). The noise, model and loop decks start their operating point from the node levels at the end of a run of the same circuit that begins in settle, as the channel does (design notes, noise and model decks without an operating point at ss_cold).

3.3 Clock generator
-------------------

The clock generator's rows come from Icarus and the stock OpenROAD flow, which no analog corner bears on, so they stand at tt alone. The flow times its own slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty corners with a 5% derate.

================================ =========== ========= ======== ==============
Parameter                        Limit       Figure    Bench    Status
================================ =========== ========= ======== ==============
Self-checking bench mismatches   0           0         logic    met
Unknown outputs after reset      0           0         logic    met
Worst setup slack (ns)           at least 0  18746.21  flow     met
Worst hold slack (ns)            at least 0  0.235     flow     met
Violations after routing         0           0         flow     met
================================ =========== ========= ======== ==============

3.4 Project rows
----------------

The project's own rows guard the blocks' margins. They are given in the following table.

============================================== ============== ======== ======== ======== ================ =========
Parameter                                      Limit          tt       ss_cold  ff_hot   Bench            Netlist
============================================== ============== ======== ======== ======== ================ =========
Cin/Cf (dB)                                    39.99 to 40.01 40.00    40.00    40.00    caps             schematic
Cin/Cf of the drawn array (dB)                 39.9 to 40.1   39.972   39.976   39.968   array            extracted
Chopper injection (fC)                         at most 0.2    0.0103   0.0111   0.0157   injection        extracted
Core gain (dB)                                 at least 6     8.10     7.81     8.41     core             extracted
sf_in bandwidth, mid code (kHz)                16 to 28       21.02    21.68    19.36    sfin_bw          extracted
Demodulator block THD, 45 mV (dB)              below -40      -52.3    -51.6    -52.1    demod            extracted
Chopper on-resistance (kOhm)                   at most 20     1.28     12.16    0.44     chopper          schematic
Smallest phase gap (ns)                        at least 5     31249    31249    31249    clockgen_phases  schematic
Code 0 after a fall from code 15 (dB)          at most 0.2    0.0003   0.001    0.0008   codes            extracted
Saturation margin (mV)                         at least 50    55.1     54.6     50.6     headroom         extracted
OTA differential DC, nominal, no mismatch (mV) at most 5      0.05     0.41     0.004    channel          extracted
Trim reading against 100 Hz gain (dB)          at most 0.1    0.013                      trim             extracted
Open-input loop gain                           at most 0.9    0.842    0.846    0.834    openinput        extracted
OTA output common mode at 200 Hz (mV)          at most 1      0.027    0.0005   0.059    trim             extracted
THD margin, 2 mVpp (dB)                        at most -43             -65.1    -69.5    trim             extracted
Common-mode rejection (dB)                     at least 80    97.2     97.0     97.5     rejection        extracted
Supply rejection (dB)                          at least 63    105.4    105.0    105.7    rejection        extracted
Fit window shift, rejection (dB)               at most 1      0.04     0.02     0.03     rejection        extracted
OTA output CM, 50 Hz, 100 mVpp (mV)            at most 0.8    0.32     0.37     0.39     rejection        extracted
Trim range margin (dB)                         at least 6.3   6.81     6.65     6.69     codes            extracted
Input impedance margin (MOhm)                  at least 45    61.3     56.3     65.1     zin              extracted
============================================== ============== ======== ======== ======== ================ =========

The rejection figures come from a common-mode pair and a ripple pair, each inverted in its second run, with no differential signal, and the gain from a separate DC step run at the same code. The saturation margin includes code 0 at 1.62 V. The THD margin row has no figure at tt, for the reason given under the table of section 3.2.

3.5 Model
---------

The model (luzpar/model.py) follows the signal through the chopper, the closed loop (Cin/Cf and the finite loop gain), sf_in's gain and settling, the varactor's boost by charge conservation on its floating gate with the gate parasitic sharing the boosted charge (Eq. 5 of the reference), the read-out by charge sharing onto the hold node and sf_out. Its noise estimate folds the one-phase .noise density (Eq. 9) and adds the read kT/C. Every parameter comes from block runs that the model bench makes at the same corner with the core, array and chopper extracted: the varactors' charge against gate level, tracking and boosted, the ladder and the track level at each code, the OTA's gain in its loop, sf_in's gain and bandwidth, sf_out's transfer, the hold-node capacitance and the capacitors.

The model's figures are given in the following table. The transistor gain is the model bench's own 100 Hz run at the model's code (extracted), and the rest are model figures from the model bench and ``make records``.

======================================== ======== ======== ========
Parameter                                tt       ss_cold  ff_hot
======================================== ======== ======== ========
Code chosen from the model's readings    8        10       7
Model gain at that code (dB)             47.88    47.88    47.82
Transistor gain at that code (dB)        47.94    48.07    47.93
Model gain at the mid code (dB)          47.88    47.13    48.37
Model trim range (dB)                    6.53     7.23     6.12
Model largest trim step (dB)             0.60     0.74     0.60
Model THD, varactors alone, 2 mVpp (dB)  -69.6    -65.5    -74.2
Model noise, estimate (uVrms)            1.89     1.86     1.97
======================================== ======== ======== ========

The model's THD holds the varactors' charge-curve distortion alone, with the track level held at the code's level. It leaves out the OTA output common mode that reaches the track level through sf_in, so it is not an estimate of the channel's THD.

4 Trim procedure
================

The gain is trimmed once, at 27 C and 1.8 V, by reading the channel gain at a few codes and keeping the code whose reading is nearest 48 dB. A reading sets the code, waits 0.75 ms with zero input while settle runs, then applies a differential DC step of +0.5 mV and -0.5 mV for 0.5 ms each. The gain is the difference of the output averaged over the last chopping period of each step, divided by the 1 mV input step.

The procedure reads codes 15, 8 and 0, predicts the code nearest the target by interpolation, reads that code and its two neighbours, walks further only when the target lies beyond them, and keeps the read code nearest the target. A missing or unusable reading stops it with no code. It is ``luzpar.trim.choose_code(read_gains)``, where ``read_gains(codes)`` sets each code in turn and returns the readings. From readings already taken, one ``code,gain_db`` line each, the same choice is made by the following command.

::

    python3 -m luzpar.trim readings.csv --target 48

The trim bench runs this procedure on the transistor channel. At tt the reading at the chosen code and the 100 Hz gain at 1 mVpp differ by 0.012 dB (trim bench).

5 Phase timing
==============

The clock generator divides the 16 kHz clock into a chopping period of four clk periods (250 us). The phases are given in the following table, with p1 starting the period.

=========== ============================== =============================================
Phase       High                           Function
=========== ============================== =============================================
p1, p3      one clk period each            no load in the channel
p2          second clk period              A1 and B1 track, A2 and B2 are read
p4          fourth clk period              A2 and B2 track, A1 and B1 are read
ch1         start of p2 to middle of p3    input chopper straight, boosts A2 and B2
ch2         start of p4 to middle of p1    input chopper crossed, boosts A1 and B1
settle      from reset for 32 clk periods, OTA gates and chopper plates held, output
            and 5 to 8 clk periods after   readings not valid
            each change of the trim code
=========== ============================== =============================================

Each chopper phase closes on a rising clk edge and opens on a falling one, so the smallest gap between phases that must not overlap is half a clk period, 31249 ns at every corner (clockgen_phases bench, schematic). p2 and p4 are gated by the driven chopper phase, so the chopper closes before its track phase starts. The trim pins pass a two-flop synchroniser.

6 Layout
========

The demodulator core is drawn by ``layout/demod_core.tcl`` in Magic from the PDK's device generators. Each varactor is four units of 68 um (L = 5 um). Pair A and pair B each form a 2 by 4 common-centroid array inside abutting guard rings tied to vss, with the MIM gate capacitors below each pair and the switches above. The core measures 188.9 um by 99.7 um (18,831 um2). Its own configuration gives zero DRC errors, an LVS match and a core gain of 8.29 dB at tt, 8.10 dB at ss_cold and 8.57 dB at ff_hot on the extracted core (core bench).

.. image:: demod_core_layout.png

The capacitor array is drawn by ``layout/cap_array.tcl``. Every Cin and Cf unit is one 5 um MIM cell on one pitch inside a ring of dummies, so each has the same neighbours, and the two halves of each Cin are interleaved in ABBA columns on either side of the central Cf column. It covers 36,976 um2, and its own configuration gives zero DRC errors, an LVS match and Cin/Cf of 39.972 dB at tt, 39.976 dB at ss_cold and 39.968 dB at ff_hot on the extracted array (array bench).

.. image:: cap_array_layout.png

The input chopper is drawn by ``layout/chopper_in.tcl``, with its outputs facing the array's chopper-side edge and the 40 um plate short split into eight devices. It measures 49.02 um by 17.92 um (878.44 um2), and its own configuration gives zero DRC errors, an LVS match and a differential injection of 0.0103 fC at tt, 0.0111 fC at ss_cold and 0.0157 fC at ff_hot into a balanced 10 pF load (injection bench, extracted).

.. image:: chopper_in_layout.png

7 Typical characteristics
=========================

The curves are made by ``make records`` and ``make plots`` from the model. The model's parameters come from block runs at each corner with the core, array and chopper extracted. The points on the gain curve are the transistor readings of the codes bench (extracted), taken from the sign-off run named in records/codes_signoff.csv. The model records and curves were made on this release's netlists. The transistor THD curve was made on the netlists before the cmfb's slow path, the res_high_po ladder and the hvt switches of the core, and was not made again for this release.

Gain against trim code, with the trimmed band of 47 dB to 49 dB shaded:

.. image:: gain_code.png

Boost gain against the track common mode, the mean of the four varactors:

.. image:: boost_cm.png

THD against input amplitude at the trimmed code: the model's varactors alone at each corner, and the whole transistor channel at tt and code 8 (``make thd-curve``, outside CI, core, array and chopper extracted, from records/thd_amplitude_transistors.csv). The transistor channel reads -66.3 dB at 0.5 mVpp, -71.7 dB at 1 mVpp, -76.2 dB at 2 mVpp, -63.9 dB at 3 mVpp and -60.1 dB at 4 mVpp. Below 2 mVpp its THD rises as the signal falls, so a floor that does not scale with the signal sets it there; that floor was not located:

.. image:: thd_amplitude.png

Input-referred noise density (estimate):

.. image:: noise_density.png

Gain against frequency at the trimmed code:

.. image:: gain_frequency.png

Gain modulation by the input common mode is given by the sidebands of a 1 mVpp differential tone at 100 Hz under 100 mVpp of 50 Hz common mode through the electrode imbalance (``make cm-modulation``, outside CI, tt, code 8, core, array and chopper extracted, from records/cm_modulation.csv, run on commit 93be14c with local changes to the design notes only). The tone is inverted in the second run of a pair, which keeps the tone and its products with the common mode and cancels the common mode's own path. The OTA's gates keep the common mode of the instant when settle falls, and the pseudo-resistors take them back to the bias over seconds, so the figure depends on that instant. One pair is released with the common mode at its mean, the state once the pseudo-resistors have settled, and one at its peak, the worst case for up to seconds after a reset or a code change.

============== =============================== ===============================
Sideband (Hz)  Released at the mean (dB)       Released at the peak (dB)
============== =============================== ===============================
50             -49.1                           -37.8
150            -49.5                           -38.0
============== =============================== ===============================

The OTA's gain bends with its gates' common mode about the level that the release set, and the slow path, which holds the track level within 0.4 mV, removed a track-level term of opposite sign that had cancelled most of it (design notes, gain modulation rose with the slow path).
