===========================
Luzpar design review record
===========================

1 Findings on the plan
======================

The plan was reviewed before circuit work by reviewers who had no part in it. Each finding below was a failing case worked by hand through the plan, and the plan was fixed before the blocks were drawn up. The last column gives what the covering run shows in this release, with the run that made the figure.

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 22 18 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result now
   * - R1
     - Cpf from an OTA output straight to a pin returns charge of alternating sign, so Zin stays at 1/(2 fchop Cin), 12.5 MOhm.
     - Blocks zin
     - Cpf goes from each OTA output to the chopper-side plate of the opposite Cin, at about 0.85 Cf.
     - zin bench at every corner, caps bench (loop gain of the positive-feedback loop)
     - Met: open-input loop gain 0.81 at tt (openinput bench, schematic), and zin 77.0 MOhm at tt, 72.1 MOhm at ss_cold, 101.2 MOhm at ff_hot (zin bench, schematic).
   * - R2
     - A plain CMFB closes its loop through the varactor-loaded sf_in pole and has about 2 degrees of margin at ff_hot.
     - Blocks cmloop_pm
     - cmfb senses the OTA outputs through replica followers that carry no varactor.
     - cmloop bench at every corner
     - Met: 63.6 deg at tt, 73.8 at ss_cold, 57.5 at ff_hot (cmloop bench, schematic).
   * - R3
     - A lone pMOS read switch cannot pass the boosted gate near 0.7 V at ss_cold.
     - Blocks function and trim rows
     - Track and read switches are transmission gates.
     - channel and codes benches, demod block bench at codes 0 and 15
     - Met: the channel gains 49.4 dB, 48.4 dB and 50.0 dB at the mid code at tt, ss_cold and ff_hot, and every code reads (channel and codes benches, schematic).
   * - R4
     - At ss_cold and the top codes the OTA output sits at 1.2 V to 1.3 V and the pMOS side runs out of headroom.
     - Risks trim and THD rows
     - sf_in uses nfet_01v8_lvt for a low Vgs, the track switch is a transmission gate, and the top tap is capped.
     - codes bench at every corner, headroom run
     - Open: the smallest margin is 41.9 mV at ss_cold and code 15, in the OTA's pMOS tail, against the project's 50 mV (headroom bench, schematic). The varactor common mode came out lower than planned (0.26 V to 0.58 V), so sf_in is a plain nfet_01v8 rather than lvt.
   * - R5
     - Sixteen codes in one run at 12 ms each exceed the 30 minute limit of one run.
     - Risks trim rows by a time-out
     - Each code gets 2 ms, and every bench's length is planned.
     - CPU time of the channel bench at tt, CI time on a clean clone
     - Open: the channel costs 58 s of CPU for each simulated ms at tt with eight runs sharing eight cores, against 12 s, and a sign-off run takes about 55 minutes (channel bench, schematic).
   * - R6
     - The default GMIN of 1e-12 S moves the pseudo-resistor nodes by about 200 mV and slows their settling to seconds.
     - Risks startup and gain rows
     - gmin = 1e-15 in every simulation, set once in the sign-off configuration.
     - startup bench at every corner
     - Met: 0 ms at tt, ss_cold and ff_hot (startup bench, schematic).
   * - R7
     - The nMOS input and cascode share Vgs_n, which is 0.25 V to 0.30 V at ff_hot in weak inversion.
     - Risks OTA gain
     - The nMOS pair runs in moderate inversion, Vgs_n of at least 0.35 V at ff_hot.
     - headroom run, loop bench DC gain at ff_hot
     - Met: Vgs_n is 0.52 V or more, the OTA DC gain 86 dB at tt (ota_op bench), and the nMOS input keeps 75 mV or more at ff_hot (headroom bench, schematic).
   * - R8
     - res_high_po and the gain curve both grow at ss_cold, so a 0.7 dB step at tt becomes 0.86 dB.
     - Risks trim_step
     - Largest step at tt planned at 0.6 dB, ladder on a varactor-threshold replica.
     - codes bench at every corner
     - Met: largest step 0.61 dB at tt, 0.72 dB at ss_cold, 0.51 dB at ff_hot (codes bench, schematic). The span is 5.89 dB at ff_hot, below 6 dB, and stays open.
   * - R9
     - Track capacitance and follower gm spread by 2.3 over codes and temperature, against a window of 1.75.
     - Costs noise margin
     - The window is held at the mid code, and the noise estimate takes the worst of codes 0, 8 and 15.
     - sfin_bw bench at every corner, noise bench
     - Met at the mid code: 21.1 kHz at tt, 23.2 kHz at ss_cold, 18.2 kHz at ff_hot (sfin_bw bench, schematic).
   * - R10
     - The MIM model adds its dw to each side, so 5 pF and 50 fF squares give 39.71 dB to 40.30 dB.
     - Costs demod_gain margin
     - Cin and Cf are built from identical 5 um units.
     - caps bench at every corner
     - Met: 40.00 dB at tt, ss_cold and ff_hot (caps bench, schematic).
   * - R11
     - The read switch leaves kT/C on the sf_out gate, which the noise method missed.
     - Costs noise margin
     - The noise estimate adds the read kT/C.
     - noise bench, read term listed on its own
     - Listed on its own: 0.56 uVrms at tt, with the read kT/C referred by Cin/Cf alone (noise bench, estimate).

2 Findings of the second review
===============================

A second reading of the plan found three more cases. They were checked against the design as built.

.. list-table::
   :header-rows: 1
   :widths: 4 30 22 22 22

   * - Id
     - Failing case
     - Fix
     - Covered by
     - Result now
   * - S1
     - A code change moves the OTA output at once through cmfb, while the nMOS gates follow only through the pseudo-resistors. A falling code can then squeeze the nMOS input and cascode out of saturation for about a second.
     - The clock generator raises settle for 8 clk periods whenever the synchronised trim code changes, which re-biases the OTA gates.
     - codes bench (code 0 read again after the fall from 15, row code_fall), trim bench (reads 15, 8 and 0 in that order)
     - Met: code 0 reads within 0.004 dB after the fall from code 15 at every corner (codes bench, schematic).
   * - S2
     - With 1 ms allowed to settle, the offset bench would read its zero while settle still shorts the OTA, which hides the chopper's offset.
     - Every measuring window starts after settle has fallen, and the measurement code fails when settle is high inside its window.
     - offset, channel, codes, trim and zin benches
     - The check is in place in every bench. In 3 of the 10 offset samples it stopped the run, because the clock generator as kit cells took wrong flop states at the default charge tolerance and settle never fell; those samples give no value and the offset row stays open (offset bench, schematic).
   * - S3
     - Choosing a new code at each corner's temperature and supply removes all drift, so a code fixed at test is never checked over 0 C to 70 C and 1.62 V to 1.98 V.
     - The trim bench chooses the code at 27 C and 1.8 V on the corner's process, then measures the part with that code at the corner's own temperature and supply.
     - trim bench at every corner
     - Open: code 6 was chosen at every corner, and with it the 1 mVpp gain at the corners' own temperature and supply is 48.43 dB at tt, 47.24 dB at ss_cold and 49.24 dB at ff_hot, 0.24 dB above the limit (trim bench tone deck, schematic).

3 Findings on the first cut and the new clock scheme
====================================================

The first cut was read netlist by netlist, with runs outside the sign-off on its landed netlist, and the new clock scheme was reviewed against the specification and the plan by a reviewer who had no part in it. The findings and what the covering runs show are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 4 30 22 22 22

   * - Id
     - Failing case
     - Fix
     - Covered by
     - Result now
   * - R12
     - At ff_hot and code 6 the varactors track in weak inversion, and the hold nodes show H2 at -12.6 dB and H3 at -27 dB. Channel THD is -27.0 dB at ff_hot and -39.5 dB at tt.
     - A MIM capacitor on each floating gate holds the boost near 11 dB at the top of the curve, the varactors are 272 um, and the code that gives 48 dB sits on the flat upper part of the gain curve. The lower codes give the span.
     - trim bench (thd) at every corner, demod block bench (THD at 45 mV a side, gain against common mode at every code)
     - Met: THD -41.9 dB at tt, -41.5 dB at ss_cold and -42.5 dB at ff_hot at 2 mVpp (trim bench, extracted core, CI run). The block bench gives -52.3 dB, -51.7 dB and -52.2 dB at code 8 and 45 mV a side (demod bench, extracted core).
   * - R13
     - ota_p and ota_m differ by 29 mV on average over a 100 Hz period at ff_hot with no mismatch, so A1 and A2 track 15 mV apart and H2 does not cancel.
     - The cause is the charge that the OTA gates keep when settle falls, which holds a sample of the input. The chopper plates are now joined while settle is high.
     - channel bench, own row ota_dc (at most 5 mV)
     - The channel bench read 2.26 mV at tt, 18.3 mV at ss_cold and 0.18 mV at ff_hot with a 1 um plate short (extracted core). At ss_cold that short's Ron stood against the source resistors, so it is now 40 um, and the channel bench reads 0.04 mV at tt, 0.27 mV at ss_cold and 0.002 mV at ff_hot (extracted core, later sign-off run). Met.
   * - R14
     - A code chosen at 27 C and 1.8 V drifts by 1.2 dB to 49.24 dB at ff_hot.
     - The ladder stands on a varactor threshold replica, so vcm less the threshold holds over temperature and supply, and the operating point sits on the flatter part of the curve (R12).
     - trim bench at every corner, code chosen at 27 C and 1.8 V
     - Met: code 9 chosen at 27 C and 1.8 V gives 48.09 dB at tt, 47.76 dB at ss_cold and 48.34 dB at ff_hot (trim bench, extracted core, CI run), against 49.24 dB at ff_hot in the first cut.
   * - R15
     - The 48-cell delay line doubles the clock generator's cost, and flops take wrong states at the default charge tolerance, so 3 of 10 offset samples give no value.
     - The chopper phases open on the falling clock edge, so every gap is half a clk period with no delay line, and every run of the channel configuration sets chgtol 1e-16.
     - offset bench (10 samples), clockgen_phases bench at every corner, channel bench's CPU time
     - Met: all 10 offset samples give a figure, from -6.8 uV to +8.6 uV (offset bench, extracted core, tt, CI run). Every gap is 31249 ns at tt, ss_cold and ff_hot (clockgen_phases bench, schematic).
   * - R16
     - A re-settle of 32 clk periods after a code change would cover every reading of the codes and trim benches.
     - settle rises for 6 clk periods after a change of the synchronised code.
     - codes bench (code_fall), trim bench
     - Met: settle rises for 6 clk periods after a code change, and code 0 reads within 0.003 dB at tt and 0.002 dB at ss_cold after the fall from 15 (codes bench, extracted core).
   * - R17
     - The whole channel costs 58 s of CPU for each simulated ms against 12 s planned.
     - KLU, a 5 us largest step, no delay line and no hold cells, and shorter transients in the channel, zin and trim benches.
     - channel bench's CPU time, CI's time on a clean clone
     - Open: 87.6 s for each simulated ms at tt and 90.8 s at ss_cold inside the sign-off run with eight runs on eight cores (channel bench, extracted core), against 12 s, while the whole CI run took 49 minutes on a clean clone, within its 60 minutes.
   * - R18
     - Removing every delay cell would also remove the hold cells that cured a skipped counter state at ss_cold.
     - The hold cells were removed only after a copy without them ran clean over 10 mismatch samples of 2.5 ms at ss_cold and at ff_hot.
     - clockgen_phases bench at every corner, offset bench's 10 samples
     - Met: a copy without hold cells ran clean over 10 mismatch samples of 2.5 ms at ss_cold and 10 at ff_hot (clock generator alone, run outside the sign-off), and the netlist without them gives 31249 ns gaps and no fault at every corner (clockgen_phases bench, schematic).

4 Findings on the drawn core and the new sections of the plan
=============================================================

With every row of the specification met except the trim range at ff_hot, the landed netlists, benches, records and design notes were read again, and the plan's sections on the span, the input network, the rejection and the servo mode were worked by hand calculation. The findings and what the covering runs show are given in the following table. The servo mode (R21 to R23) is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 4 30 22 22 22

   * - Id
     - Failing case
     - Fix
     - Covered by
     - Result now
   * - R19
     - The range is 5.74 dB at ff_hot against 6 dB (codes bench, extracted core), because the ladder spans 0.463 V at ss_cold and 0.417 V at ff_hot, while the boost curve is 1.13 times flatter at ff_hot at equal gain.
     - The span above the threshold replica comes from a current set by the Vgs difference of two replicas on a resistor, which grows with temperature, and it flows in a resistor of the same kind, so the resistor corner cancels. Code 0 keeps its level at ff_hot.
     - codes bench at every corner (trim_range, trim_step, code_fall), headroom bench with code 0 at ff_hot and 1.62 V, trim bench, model bench
     - Met: the range is 6.55 dB at tt, 7.11 dB at ss_cold and 6.03 dB at ff_hot, with a largest step of 0.60 dB, 0.86 dB and 0.60 dB and code_fall within 0.002 dB (codes bench, core, array and chopper extracted, CI run). Headroom is 54.6 mV at its least, at ff_hot with code 0 (headroom bench), trimmed_gain 47.36 dB to 48.49 dB (trim bench) and model_agreement at most 0.19 dB (model bench). The top code at ff_hot met a limit in the channel that the block bench does not show, so the top step is a quarter of a code step (design notes).
   * - R20
     - At ss_cold, code 9 and 2 mVpp, the OTA output common mode carries 10.3 mV at 200 Hz, which the varactors' track level turns into H3 at -41 dB. The cmfb error pair in weak inversion sums the replica outputs through an exponential.
     - The replica outputs are averaged on two matched MIM capacitors with a pseudo-resistive DC path, and both devices of the sensing half take the average.
     - cmsense bench, trim bench (thd and the own row ota_cm_2f) at every corner, cmloop bench
     - Met: THD at 2 mVpp is -75.8 dB at tt, -71.1 dB at ss_cold and -67.3 dB at ff_hot against the own row's -43 dB, and the OTA output common mode at 200 Hz is 0.027 mV, 0.0008 mV and 0.059 mV against 1 mV (trim bench, CI run). The cmsense bench moves the OTA output common mode by 0.025 mV at tt and 0.010 mV at ss_cold with 100 mV a side, against 62.5 mV and 62.7 mV with the first pair (schematic), and cmloop_pm is 64.6 degrees at tt, 73.8 degrees at ss_cold and 59.0 degrees at ff_hot (cmloop bench, CI run).
   * - R21
     - The servo's charge at each chopper edge arrives faster than Cin's, so sf_in cannot pull the varactor down within a track phase above about 20 mV of offset.
     - A faster sf_in pull-down or a smaller jump (plan, section 8.4).
     - channel run with the integrator preset
     - Open: the servo mode is not built.
   * - R22
     - A switched-capacitor integrator on a 17 Hz clock aliases the signal band into tones of -43 dB to -52 dB.
     - Sampling at the chopping rate with a capacitive charge divider, or a continuous-time integrator (plan, section 8.4).
     - channel run with the servo on
     - Open: the servo mode is not built.
   * - R23
     - Recovery after lead-on is slew-limited and takes 23 s to 45 s for 300 mV.
     - A fast-settle state while the output is at its limit (plan, section 8.4).
     - integrator block bench, model
     - Open: the servo mode is not built.
   * - R24
     - Separate cmrr, psrr and servo runs would take CI to about 90 minutes.
     - One rejection bench holds both tones in one transient, each fitted over 0.6 of a 50 Hz period. The channel's CPU for each simulated ms was measured with the input network extracted before the bench was added to CI.
     - CI's time on a clean clone
     - Met for CI's time: the CI run on a clean clone, with the array and chopper extracted and the rejection bench, took 58 minutes 18 seconds, within 75 minutes. The channel costs 53.2 s of CPU for each simulated ms at tt with the input network extracted (codes bench, ten runs on eight cores, outside the sign-off), so R17's 12 s stays open.
   * - R25
     - zin fell from 77.0 MOhm to 54.7 MOhm at tt with no located cause, and the crossings record predated the 62-cell clock generator.
     - Each change was reverted in a copy, one at a time, and the crossings record was made again on the current netlists.
     - zin bench at tt in each copy, crossings record
     - Located in part: in copies of the later commit, the clock generator's earlier RTL gives 67.0 MOhm, the plate short removed 55.5 MOhm, and the bias change, the charge tolerance and the largest step none (zin bench, schematic, tt, runs outside the sign-off). The earlier commit itself gives 77.0 MOhm again. The last 9 MOhm came with the other changes between the two commits and was not isolated (design notes, input impedance fell with the clock scheme). The crossings record was made again on the current netlists, and every row that its benches feed is met there.

5 Findings on the common-mode path, the rejection bench and the ladder
======================================================================

With every row of the specification met and the input network drawn, the cmfb, the ladder, the capacitor array and the rejection bench were read again, pairs of rejection runs and a run with inner nodes saved were made outside the sign-off, and the plan's sections on the trim span, the rejection and the servo mode were worked by hand calculation. The findings and what the covering runs show are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 4 30 22 22 22

   * - Id
     - Failing case
     - Fix
     - Covered by
     - Result now
   * - R26
     - The ladder's span resistor and upper string are res_xhigh_po, which the block list does not name and whose model has no temperature coefficient.
     - Every resistor of the block res_high_po, with the same resistances at tt, so the resistor corner and temperature coefficient still cancel.
     - codes, trim and headroom benches at every corner
     - Met: every resistor of the ladder is res_high_po, the range is 6.81 dB at tt, 6.65 dB at ss_cold and 6.69 dB at ff_hot with a largest step of 0.79 dB, and headroom is 50.6 mV at its least, at ff_hot (codes and headroom benches, CI run of commit "Run the loop deck from the levels of a run that starts in settle, since its op at ss_cold came from ngspice's fallback"). trimmed_gain is 47.87 dB to 48.57 dB (trim bench). model_agreement is 0.04 dB, 0.03 dB and 0.06 dB at tt, ss_cold and ff_hot (model bench).
   * - R27
     - A quarter top step hides a limit at ff_hot, where code 15 with a whole step read 1.57 dB below code 14.
     - The fall was located at the core's off pMOS switches, which leak once a boosted gate nears vdd. They are hvt now, the top step is whole, and the range has a row of the project's own at 6.3 dB.
     - codes bench (trim_range_margin, trim_step, code_fall) at every corner
     - Met: code_fall is 0.001 dB at most and the top step is whole, with the range at least 6.65 dB against the 6.3 dB row (codes bench, CI run of commit "Run the loop deck from the levels of a run that starts in settle, since its op at ss_cold came from ngspice's fallback"). The fall came from the off pMOS switches' leak near vdd (design notes, top code fell at ff_hot).
   * - R28
     - The extracted input network took a third of zin's margin (35.4 MOhm at ss_cold) and the open-input loop gain fell to 0.74.
     - Cpf sized on the extracted array (6.55 um by 7.4 um, about 0.95 Cf), the openinput row at every corner and a zin row of the project's own at 45 MOhm.
     - openinput and zin benches at every corner, 10 mismatch samples of the openinput bench (`make openinput-mismatch`)
     - Met: the open-input loop gain is 0.842, 0.846 and 0.834 and zin 61.3, 56.3 and 65.1 MOhm at tt, ss_cold and ff_hot (openinput and zin benches, CI run of commit "Run the loop deck from the levels of a run that starts in settle, since its op at ss_cold came from ngspice's fallback"). The 10 mismatch samples at tt read 0.8408 to 0.8456 (`make openinput-mismatch`, commit "Give the figures of the CI run with the settled operating points, and keep the mismatch run's commit stamp beside its run folder").
   * - R29
     - The rejection bench measured its own reference tone, whose products with the common mode fall on and beside 50 Hz and 100 Hz.
     - Inverted pairs with no differential signal and a separate gain run, started together, with a row on the move of either figure when the window starts 2 ms later. The common mode and the ripple are in separate pairs, because the common-mode response, about 30 times the ripple's, leaked into the 100 Hz fit over a window of 0.6 of a 50 Hz period.
     - rejection bench at every corner, its measurement tests
     - Met: cmrr is 97.2, 97.0 and 97.5 dB and psrr 105.4, 105.0 and 105.7 dB, and the window moves either by 0.04 dB at most (rejection bench, CI run of commit "Run the loop deck from the levels of a run that starts in settle, since its op at ss_cold came from ngspice's fallback").
   * - R30
     - The input common mode moves the varactors' track level (9.5 mV on the OTA outputs for 100 mVpp at tt).
     - A slow cmfb path of high DC gain beside the fast one, and a row on the OTA output common mode at 50 Hz.
     - rejection bench (ota_cm_50hz), cmreject and cmloop benches, `make cm-modulation`
     - Met: the OTA output common mode at 50 Hz is 0.32, 0.37 and 0.39 mV for 100 mVpp on both inputs (rejection bench, CI run of commit "Run the loop deck from the levels of a run that starts in settle, since its op at ss_cold came from ngspice's fallback"). The sidebands of a 1 mVpp tone read -49.1 dB of the tone with settle released at the common mode's mean and -37.8 dB at its peak (`make cm-modulation`, tt, code 8), worse than the -54.5 dB before the slow path, because the slow path removed a track-level term that cancelled most of the OTA's own gain modulation (R36).
   * - R31
     - The added loop gain must be sized at ff_hot and 60 Hz.
     - The slow path is sized for 0.5 mV at 60 Hz at ff_hot and code 8, crossing the fast path between 1.7 kHz and 3.2 kHz.
     - cmreject and cmloop benches at every corner
     - Met at code 8: cmreject reads 0.421 mV at 60 Hz at ff_hot, and the slow path crosses at 2.28, 3.20 and 1.69 kHz, above the planned window at ss_cold, with cmloop_pm of 62.9, 67.5 and 59.4 degrees (cmreject and cmloop benches, schematic, and CI run). At code 0 and ff_hot cmreject reads 0.844 mV at 60 Hz (copy outside the sign-off).
   * - R32
     - Cascoded tails do not fit on the nMOS side at code 0 and ff_hot.
     - No cascoded tail. The slow path is the route.
     - headroom bench at codes 0, 8 and 15 and code 0 at 1.62 V
     - Met: headroom is 55.1, 54.6 and 50.6 mV at tt, ss_cold and ff_hot (headroom bench, CI run of commit "Run the loop deck from the levels of a run that starts in settle, since its op at ss_cold came from ngspice's fallback"), with no cascoded tail.
   * - R33
     - A high DC gain in the cmfb moves every code by up to the former replica error.
     - The cmfb change landed before the ladder was fitted, and the headroom bench prints the replica average less vcm at codes 0, 8 and 15.
     - headroom and codes benches
     - Met: the replica average less vcm is within -0.65 mV to -1.83 mV at codes 0, 8 and 15 and code 0 at 1.62 V at every corner (headroom bench, schematic), and the ladder was fitted after the slow path landed.
   * - R34
     - Three rejection runs for each corner threaten CI's 75 minutes.
     - The bench's runs are separate processes started together, the gain run is a 3.75 ms step, the channel's CPU was measured part by part, and the ladder's res_high_po resistors cut it by 21%.
     - CI's time on a clean clone, `make cpu-parts`
     - Met for CI's time: the CI run on a clean clone of commit "Run the loop deck from the levels of a run that starts in settle, since its op at ss_cold came from ngspice's fallback" took 61 minutes 0 seconds, within 75 minutes, with the rejection bench's five runs per corner and the openinput bench at every corner. The channel costs 76.2 s of CPU for each simulated ms in the base copy, 85% of it in the clock generator's kit cells (`make cpu-parts`), so the plan's 12 s stays open.
   * - R35
     - With the servo on, the positive feedback no longer raises the DC input impedance, so a preset for the full electrode offset saturates.
     - A preset for the offset that reaches the chopper (plan, section 8.4).
     - the servo's channel runs
     - Open: the servo mode is not built.
   * - R36
     - The sidebands of a tone under 100 mVpp of 50 Hz common mode rose from -54.5 dB to -40.7 dB with the slow path, with no cause known.
     - Located, not mended: the OTA's gain bends with its gates' common mode about the level held when settle fell, by +2.0% for +50 mV with a release 41 mV above the mean, with or without the slow path, and the track level's term of opposite sign (-1.7%) went with the slow path. The bench now releases one pair at the common mode's mean and one at its peak. More room on the OTA's input pairs would cut the term.
     - `make cm-modulation` (two releases), front-end copies with ideal clocks at three release levels (design notes)
     - Open: -49.1 dB released at the mean and -37.8 dB at the peak at tt and code 8 (`make cm-modulation`, records/cm_modulation.csv). No row of the specification or of the project bounds it.
   * - R37
     - The cascode line was shortened for the pMOS cascode at ss_cold and code 15, which takes room from the pMOS input at ff.
     - Not mended: a cascode line whose drop tracks the input's Vdsat, not built.
     - headroom bench at every corner, `make crossings`
     - Open at a crossing: 48.4 mV at ff_hot_1v62 and code 15 on the pMOS input, against the project's 50 mV (crossings record, schematic); the sign-off corners meet the row.
   * - R38
     - The datasheet gave a tt THD figure that a second trim-bench run did not repeat, no power-up reset, and no word of the output's chopping-frequency square wave.
     - Figure withdrawn; reset and square wave stated.
     - None; documents only.
     - Mended.
