====================
Luzpar design notes
====================

1 Design failures
=================

Each failure met while building the channel is kept here with its cause and its fix. Figures name the run that made them.

1.1 OTA group
-------------

**CMFB stuck at one rail.** The output common mode sat at 0.54 V whatever vcm was. The tail mirror ratio came out 6.3 instead of 10, because a W = 2.5 um diode and a W = 25 um tail fall in different width bins of the kit's models, whose current per micrometre differs by up to 55%. Every ratioed mirror is now built from repeated identical units (nMOS unit w = 4 l = 4, pMOS tail 16 copies of the w = 7 l = 0.5 replica, bias units w = 0.42 l = 15).

**pMOS tail mirror error.** A plain diode runs at a Vsd near 1 V while the tail runs near 0.13 V. The cmfb diode is now a tail replica stacked under a copy of the input device at the same current density, so it sits at the tail's own Vsd and the 1:16 mirror holds at short L.

**Common-mode loop margin of 47.5 degrees.** The crossover was 1.06 MHz with about 36 uS of tail gm. A fixed sink now carries most of the replica current, so the pair moves the tail by about 20% at most, and a 0.39 pF MIM load on each OTA output brings the crossover to 0.5 MHz. The differential loop crossover fell from 190 kHz to 82 kHz, a settling time constant near 2 us against the 62.5 us phase (loop and cmloop benches, schematic, tt).

**OTA DC gain read as 37 dB.** Below about 100 Hz the output-to-gate pseudo-resistor ties gn to the output, so out/gn is not the OTA gain there. The DC gain is taken on an open-loop copy with ideal gate drive in the ota_op bench.

**Kit limits.** L = 40 um has no model bin, so long devices are two L = 20 um devices in series. nfet_01v8_lvt at l = 0.5 um stops the ss corner (Pclm below zero), so lvt devices use l = 1 um or more, except the settle switches at l = 0.35 um.

**cmfb error pair out of room at the low codes.** The first error pair was an nfet_01v8_lvt pair with its gates at vcm and at the replica outputs, 0.24 V to 0.42 V at codes 0 and 8. Its common source then sat within 25 mV of ground, the two-unit tail left saturation, and at code 0 the tail carried about 2 nA, so the common-mode loop was lost and the OTA output sat at 0.58 V (headroom bench, schematic, tt). The pair is now a pfet_01v8_lvt pair with a 50 nA tail from vdd. Its replica side is folded onto vcmfb through an nMOS mirror, which keeps the loop's sign. A plain pfet_01v8 pair left its tail 80 mV out of saturation at ss_cold and code 15, hence the lvt devices. The smallest margin in cmfb is now above 42 mV at every corner and code, and the common-mode loop keeps 63.6 degrees at tt and 73.8 degrees at ss_cold (cmloop bench, schematic, with the 2:3 fold below). With a 1:1 fold the pair sat 2:1 out of balance, because the fixed sink and the 1:16 tail mirror leave about 18 nA for it to supply, and the sensed common mode was 26 mV above vcm at tt. The channel's mid-code gain rose to 50.2 dB, outside 46 dB to 50 dB (channel bench, schematic, tt). The fold is now 2:3, which gives -2 mV at tt, -31 mV at ss_cold and +15 mV at ff_hot in the operating point with the phases held, and the trim absorbs what is left.

**Common-mode sense squared the signal.** At ss_cold, code 9 and 2 mVpp at 100 Hz, the channel's THD was -41.1 dB. In a run outside the sign-off with inner nodes saved, the OTA and sf_in outputs, sampled differentially in the track phase and demodulated, read -70.8 dB, while the hold nodes read H3 at -41.0 dB. The OTA output common mode carried 10.3 mV at 200 Hz, which sf_in passed to the varactors' track level, and the boost gain's slope of about 20 dB/V against that level modulated the gain at twice the signal frequency. The source was the cmfb error pair. Its pMOS devices ran in weak inversion on one small tail, each fed by one replica output, so the pair summed the two sides through an exponential and the loop servoed a cosh of the chopped swing, not its mean. The replica outputs are now averaged on two matched 8 um by 8 um MIM capacitors, with back-to-back pseudo-resistors as the DC path and a switch that sets the average while settle is high, and both devices of the sensing half take the average. With a 4 kHz chopped swing of 100 mV a side, the OTA output common mode moved by 62.5 mV with the first pair and moves by 0.025 mV now at tt, and by 62.7 mV and 0.010 mV at ss_cold (cmsense bench, schematic, the first pair in a copy run outside the sign-off). The trim bench then reads a THD at 2 mVpp of -74.8 dB at tt, -71.2 dB at ss_cold and -67.6 dB at ff_hot at the chosen code 8, against -41.8 dB, -41.1 dB and -42.1 dB before, and the OTA output common mode at 200 Hz is 0.027 mV, 0.0008 mV and 0.059 mV, against 10.3 mV at ss_cold before (trim bench, core, array and chopper extracted, with the ladder of the fourth trim range attempt, runs outside the sign-off). The signoff command took figures below 0.1 mV for a missing unit prefix, so the trim bench lists ota_cm_2f_mv as printed in mV.

**Differential DC at the OTA outputs after settle.** At ff_hot, code 6 and 2 mVpp, ota_p averaged 0.791 V and ota_m 0.762 V over a whole 100 Hz period with no mismatch, so varactors A1 and A2 tracked about 15 mV apart and the even harmonics no longer cancelled. When settle falls, the OTA gates keep the charge that they hold at that instant, and the chopper-side Cin plates then hold the input of that instant. The stored charge acts as a fixed input to the OTA, so its outputs carry the input at release times the Cin/Cf gain as DC, which decays only through the pseudo-resistors (about 0.2 s at ff_hot, seconds at tt). A transmission gate in chopper_in now joins the two plates while settle is high, so the gates store the input common mode alone. In a copy of the core with ideal phases (ff_hot, code 6, 2 mVpp, settle released at 0.3 ms, run outside the sign-off, schematic) the differential DC over a 100 Hz period fell from 3.4 mV to 0.06 mV, and the channel bench reads 0.06 mV at ff_hot and the mid code (schematic). The first plate short was 1 um wide. At ss_cold its Ron of up to 250 kOhm stood against the 100 kOhm source resistors, through which the chopper still drives the plates during settle, so about half of the input stayed stored and the sign-off run read 18.3 mV at ss_cold (2.3 mV at tt, 0.18 mV at ff_hot, channel bench, extracted core). At 40 um it is about 6 kOhm, and a copy of the core with ideal phases at ss_cold (run outside the sign-off, schematic) moved the differential DC after release by 17 mV towards zero against the 1 um short.

**OTA pMOS tail out of room at ss_cold.** The headroom bench read 41.1 mV at ss_cold and code 15, and 43.2 mV already at code 0, on the OTA's pMOS tail, whose Vsd is the Vsg of the pMOS bias diode less the Vsg of the input pair. Capping the top tap could not help. The pMOS bias units (diode, sourced outputs and the cmfb tail) now use L = 20 um instead of 15 um, which raises the diode's Vsg. The headroom bench then reads 58.7 mV at ss_cold, 67.1 mV at tt and 63.2 mV at ff_hot, and the loop, cmloop and sfin_bw benches stay met (91.5 degrees, 57.1 degrees and 20.6 kHz at ff_hot, schematic).

1.2 Demodulator path
--------------------

**Varactor terminals swapped.** The first varactors had gate and drain exchanged (the kit's order is d g s b), so the gain read about -23 dB and the boosted level sat at 1.4 V for every vcm. The varactor is now connected as source, gate, source, vss.

**sf_in bandwidth twice too wide.** With 240 um varactors sf_in reached 41.5 kHz at the mid common mode. The varactors were widened to 500 um, and later set to 416 um (four units of 104 um) when sf_in changed device, which gives 21.1 kHz (sfin_bw bench, schematic, tt).

**No tap could reach the low common modes.** In the kit's models the useful track common mode is about 0.26 V to 0.54 V at tt, below the Vgs of any diode at 200 nA (0.38 V to 0.53 V). The ladder now hangs across the diode, so every tap is a fixed fraction of the diode's Vgs and follows the varactor threshold, while resistor ratios set the fractions.

**No room for an nfet_01v8 output follower.** At code 0 and ss_cold the hold node sits near 0.43 V while an nfet_01v8 needs about 0.47 V of Vgs. sf_out uses a wide nfet_01v8_lvt follower above a deep weak-inversion sink.

**OTA nMOS tail out of room at the low codes.** With the varactor common mode as low as 0.26 V at code 0 (0.235 V at ff_hot), an nfet_01v8_lvt follower put the OTA output common mode near 0.59 V, while the OTA's nMOS input needs 0.57 V of Vgs above its tail. sf_in and the cmfb replicas now use an nfet_01v8 of w = 2 um, l = 1 um, whose Vgs is 0.48 V at tt, 0.52 V at ss_cold and 0.42 V at ff_hot at 50 nA (operating point, schematic). The lower gm of this device cut the sf_in bandwidth to 17.5 kHz, so the varactors were narrowed from 500 um to 416 um. A first try with two parallel 1 um fingers stalled the demod bench's transient, and the single 2 um device does not.

**Trimmed code in the varactor's weak-inversion region.** In the first cut the code that gave 48 dB tracked at 0.326 V at ff_hot, where the track charge is exponential in the gate voltage, and THD at 2 mVpp read -27.0 dB at ff_hot and -39.5 dB at tt (trim bench, schematic). The same steep curve let a fixed code drift to 49.24 dB from 27 C to 70 C. Without a gate capacitor the boost keeps rising with the common mode up to about 14.7 dB, so the code for 48 dB could only sit low on the curve. Each floating gate now carries a 26 um x 26 um MIM capacitor (1.35 pF, about 12% of the varactor's Cox). This holds the boost near 10.7 dB at the top code, puts the code for 48 dB near code 8 in moderate inversion (0.49 V at tt), and dilutes the varactor's nonlinearity, in the way that the gate parasitic Cgp lowers the gain in Eq. (5) of "A Discrete-Time MOS Parametric Amplifier-Based Chopped Signal Demodulator" (section II). The block THD at 45 mV a side and code 8 is now -60 dB at tt, -65 dB at ss_cold and -69 dB at ff_hot (demod bench, schematic). The varactors were narrowed from 416 um to 272 um, because the tracking capacitance is larger in moderate inversion, and sf_in's bandwidth at the mid code is 21.6 kHz at tt, 21.8 kHz at ss_cold and 20.6 kHz at ff_hot (sfin_bw bench, schematic).

**Boosted gate clamped near 2 V.** With no gate capacitor the boost collapsed to below 0 dB once the tracked level passed about 0.65 V, and the boosted gate stopped near 1.95 V to 2.0 V at every corner (core alone, stepped DC levels, schematic, outside the sign-off). The track switch's pMOS has its gate at vdd, so a floating gate above vdd turns it on, and the gate drains back to the sf_in output within tens of microseconds. The gate capacitor keeps the boosted level below about 1.6 V at the top code, which leaves the THD at code 15 at -66 dB at tt and -55 dB at ff_hot, and -44 dB at ss_cold, where vdd is 1.62 V (demod bench, schematic).

**Floating gates at 0.9 V in the block bench.** The first run of the new demod bench read a gain of -46 dB at code 0. With every switch open in the operating point the floating gates settled near 0.9 V, and at the first track phase sf_in, which sinks only 50 nA, needed about 100 us to pull each gate down to the common mode. The bench now closes every track and read switch for the first microsecond, so the operating point puts each gate and hold node at its track level. In the channel the gates stay near their track level from one chopping period to the next, and the codes and trim benches give 1 ms after each code change.

**Lower codes follow the threshold only in part.** With the replica diode at tap 5 and every lower tap a fixed fraction of its Vgs, code 0 sat 1.08 dB below code 1 at ss_cold, while the other steps were 0.7 dB (demod bench, schematic). The lower taps moved by +34 mV from tt to ss_cold against the +57 mV the varactor needs, and at code 0 the hold node fell low enough to take sf_out's sink out of saturation (0.8 dB lost between the boost and the block gain). The replica now sits at tap 3 (w = 116 um, about 60 nA) and code 0 was raised to 3.6 dB at tt, which gives a largest step of 0.76 dB at ss_cold, 0.60 dB at tt and 0.53 dB at ff_hot (demod bench, schematic).

**Trim range short at ff_hot.** The codes bench gives 5.96 dB at ff_hot against 6 dB, with 6.79 dB at tt and 7.74 dB at ss_cold (codes bench, schematic, new core). The channel spans about 0.3 dB to 0.5 dB less than the demod block bench (7.10 dB, 7.51 dB and 6.43 dB). The attempts so far are listed in the following table.

.. list-table::
   :header-rows: 1

   * - Change
     - Range at ff_hot
   * - First cut, every tap a fraction of one diode's Vgs, weak-inversion operating point
     - 5.89 dB (codes bench, schematic)
   * - MIM gate capacitors, replica diode at tap 3 and a long top diode, taps 0.57 dB and 0.36 dB apart at tt
     - 5.96 dB (codes bench, schematic), 6.43 dB (demod bench, schematic)
   * - Replica moved to tap 1 at 20 nA, so that the lowest codes follow the threshold fully
     - no gain: code 0 stays at 0.234 V at ff_hot (ladder operating point, outside the sign-off), because a replica this deep in weak inversion falls less with temperature than the varactor's threshold
   * - Span above the replica from a current that grows with temperature: four replica units against the replica set a Vgs difference on a res_xhigh_po resistor, and a pMOS mirror feeds that current into the top of a res_xhigh_po upper string, so the resistor corner cancels; code 0 unchanged
     - 6.03 dB, met, with 6.55 dB at tt and 7.11 dB at ss_cold (codes bench, core, array and chopper extracted, CI run, with the top step of the next note); 6.73 dB at tt and 7.08 dB at ss_cold with a whole top step

With the drawn core alone, the CI run before the fourth attempt read 5.75 dB at ff_hot, 6.52 dB at tt and 7.05 dB at ss_cold (codes bench, extracted core). With the fourth attempt the range grows at ff_hot and shrinks at ss_cold, where it had most room. The span current adds about 80 nA to the ladder's 200 nA (ladder operating point with the phases held, outside the sign-off).

**Top code fell at ff_hot with the wider span.** With the fourth attempt's ladder and a whole code step at the top, code 15 read 48.90 dB at ff_hot against 50.48 dB at code 14, a step of 1.57 dB against the 1 dB limit (codes bench, core, array and chopper extracted). The demod block bench with the same ladder and a chopped step of 25 mV a side, about the OTA's swing in the codes bench, showed no fall (10.75 dB at code 15 against 10.47 dB at code 14, demod bench, ff_hot, outside the sign-off), so the limit lies in the channel around the core and was not located. A deck of codes 14 and 15 alone at ff_hot (outside the sign-off) read code 15 at 48.24 dB with a whole top step, 50.04 dB with a half step, 50.35 dB with a quarter step and 50.38 dB with an eighth, against 50.39 dB to 50.41 dB at code 14. The top step is now a quarter of a code step. Code 15 then reads 50.46 dB at ff_hot against 50.48 dB at code 14, and 50.05 dB against 49.96 dB at tt (codes bench, CI run), so the range at ff_hot is set by code 14.

1.3 Chopper and clock generator
-------------------------------

**Chopper Ron of 180 kOhm at ss_cold.** With W = 0.84 um both devices sit near threshold at 0.81 V of drive. Both are now 6 um wide, which gives 12.2 kOhm (chopper bench, schematic, ss_cold).

**Isolation cells in the mapped netlist.** Yosys mapped gates to lpflow isolation cells, which need a switched supply. abc is run with the lpflow cells excluded.

**settle never fell in the transistor netlist.** The settle count wrapped from 7 to 0 instead of reaching 8, while the RTL and the mapped Verilog counted correctly. The pad clock's 5 ns edges let the phase flops change the count flops' D inside their hold window. Every flop is now clocked from a kit clock buffer on the clk pin.

**Clock generator took wrong states at ss_cold.** At ss_cold the phase counter skipped states and settle fell after 0.3 ms, so the channel showed no gain (channel bench, schematic, ss_cold, -108 dB). With the pad clock's 5 ns edges ngspice crossed the clock buffer's output edge in one 0.8 ns step, and in that step the flip-flops' master and slave latches both passed data, so a flop took its neighbour's new value or its own inverse. Tighter charge tolerance, Gear integration and a smaller truncation-error factor each moved the failure but did not remove it. The benches now drive clk with 1 ns edges through the same 1 kOhm, which is still a slow edge for a pad, and every flop-to-flop path in the RTL goes through one delay cell for hold margin. The counter then runs correctly at tt, ss_cold and ff_hot (clock generator alone, 0.9 ms, schematic).

**Clock generator cost in simulation.** Three 20-stage delay lines (125 cells) cost about 112 s of CPU for each simulated ms on their own. A first fix changed the p phases on the clock edge itself and kept one delay line of two 24-stage halves for the chopper edges, in a netlist of 103 cells. That line still more than doubled the clock generator's cost (clock generator alone, 1 ms, tt, schematic, side by side on one loaded machine: 537 s of CPU with the line, 230 s with it shorted). Its gaps of a few ns also needed reltol 1e-4 to be read, because at the default tolerance the step crossed the line too coarsely and the bench read 4.9 ns at ss_cold against 6.0 ns at 1e-4.

**Chopper phases on the falling clock edge.** The delay line is removed. The chopper phases now close on the rising clk edge and open on the falling one, so ch1 is high from the start of p2 to the middle of p3, ch2 from the start of p4 to the middle of p1, and every gap between phases that must not overlap is half a clk period. One falling-edge flop (dfrtn_1) retimes phase1, and each chopper phase is the AND of a rising-edge flop and that flop, whose inputs never change together. p2 and p4 start on the same edge as their chopper phase, so each is gated by the driven chopper phase to close the chopper first. The netlist is 72 kit cells, the 10 hold cells included. The clock generator bench reads 31249 ns as the smallest gap at tt, ss_cold and ff_hot (clockgen_phases bench, schematic). settle falls 32 clk periods after reset and rises for 6 clk periods after a code change. The channel gain at the mid code is 49.41 dB at tt against 49.40 dB with the delay line, so the new phases leave it unchanged (channel bench, schematic).

**Track phase read as starting before its chopper phase.** The clock generator bench first took the time by which ch1 precedes p2 (and ch2 precedes p4) from interpolated crossing times. At the default reltol it read p2 and p4 starting 0.12 ns to 0.29 ns before their chopper phases at tt and ff_hot, and at reltol 1e-4 it read a steady 0.61 ns at tt but still -0.57 ns at ss_cold and -0.24 ns at ff_hot, varying from cycle to cycle. Both edges come from one clock edge, a fraction of a ns apart, and the step across that edge is coarser than that, so interpolation between steps put the crossings in either order. The bench now compares levels at the solved points instead: the lowest level of the chopper pair while either rail of its track pair is asserted. It reads 1.45 V for ch1 in p2 and 1.04 V for ch2 in p4 at tt, 1.37 V and 1.36 V at ss_cold, 1.54 V and 1.53 V at ff_hot (clockgen_phases bench, schematic, default reltol). The p2 and p4 gates take the driven chopper phase as an input, so the order does not rest on the step.

**Flop faults in mismatch samples.** In offset samples 3, 5 and 7 settle never fell, so the measurement code stopped them. Saving the clock generator's state in sample 3 (a copy of the offset deck with more nodes saved, run outside the sign-off, tt, schematic) showed flops losing their state at a clock edge with no cause in the logic: trim_sync and the count fell to 0 together while rst_n stayed at 1.8 V. A copy of the clockgen_phases deck with mismatch on, run outside the sign-off for 2.5 ms at tt over ten samples, showed the same kind of fault in two of them (a Johnson state skipped or repeated). The default charge tolerance of 1e-14 C is above the charge on a kit cell's internal node (about 1 fF, 2e-15 C at 1.8 V), so the truncation-error control does not limit the step across a cell's edge, and a latch can be solved into the wrong state. The failing clock-generator-only sample runs clean at chgtol 1e-15 and at 1e-16, at 2.4 and 3.4 times the CPU time. Gear integration let settle fall in offset samples 3, 5 and 7 but still left count faults in sample 3. A variant of the logic in which every register is read through a copy taken on the opposite clock edge still showed count faults in two of twelve clock-generator-only samples, so that change was not kept. The fault is numerical. Every run of the channel configuration now sets chgtol 1e-16, and all 10 offset samples give a figure, from -7.5 uV to +3.2 uV with a sigma of 3.8 uV (offset bench, schematic, tt). Samples 3, 5 and 7 read -6.4 uV, -4.1 uV and -2.2 uV.

**Hold cells removed.** The single hold cells on flop-to-flop paths cured a skipped counter state at ss_cold in the first cut, where the chopper phases came from a delay line. A copy of the new clock generator without them ran clean over 10 mismatch samples of 2.5 ms at ss_cold and 10 at ff_hot, at chgtol 1e-16 (clock generator alone, run outside the sign-off: no skipped state, settle at 32.18 clk periods, gaps of 31249 ns). They also drew about 0.7 uA at ss_cold, against 0.02 uA for the rest of the clock generator. They are removed, and the netlist is 59 kit cells. The clock generator bench reads 31249 ns as the smallest gap, no fault, and 0.020 uA at ss_cold (clockgen_phases bench, schematic, tt, ss_cold and ff_hot).

**Whole-channel cost over the plan.** At chgtol 1e-16 the channel bench costs 82.5 s of CPU for each simulated ms at tt and 87.6 s at ss_cold with the Sparse solver, against 12 s planned (channel bench, schematic, one thread each on a shared machine). The clock generator is most of it, because its bench alone costs 62 s to 74 s for each ms at the same tolerance. KLU brings the channel to 59.3 s at tt and 68.8 s at ss_cold with the gain unchanged to 0.001 dB, and every whole-channel transient now uses it. Device bypass gave a further 12% at tt but moved the gain by 0.059 dB, so it is not used. A largest step of 5 us instead of 1 us left the gain within 0.001 dB at tt (47.753 dB against 47.754 dB, channel bench, extracted core, two runs side by side) with 24% fewer time points and 10% less CPU, so every whole-channel transient uses it. The channel, zin and trim tones are now measured from 2.5 ms, the trim bench runs its 1 mVpp and 2 mVpp periods in one transient, and the trim procedure reads its predicted code with both neighbours in one run. The budget is still missed: inside the sign-off run, with the extracted core and eight runs on eight cores, the channel costs 87.6 s for each ms at tt and 90.8 s at ss_cold (channel bench), about seven times the plan.

**settle one period short after a second code change.** The synchronised trim code could change on the edge that ends p4 while the settle count stood at 6, which happens at the start of the eighth chopping period after reset and when a second change lands on the edge that ends the period of a first one. The count then moved on to 7 on that edge, so settle fell after the rest of that period alone (4 clk periods) and not after one more. The logic bench met it three times, twice at the start of the eighth period and once after a second change, with 48 mismatches on settle and settle_b in the RTL and 48 in the netlist (logic bench, tt, before the fix). A change now sets the count to 6 when it is 6 or above, so settle rises for 5 to 8 clk periods after every change that lands after start-up, and the bench reads no mismatch (logic bench, tt). The netlist grew from 59 to 62 kit cells.

**Kit cells removed by the flow.** In the first run of the stock OpenROAD flow, global placement removed six buffers (flow log, run by hand). These were the clock buffer and the five true output buffers that the RTL instantiates with keep, and port buffering put clkdlybuf4s15_1 cells in their place, so the layout no longer held the netlist that the channel simulates. The flow now marks the RTL's kit cells dont_touch.

**Kit cells left without supply.** Marked dont_touch before the floorplan, the kept cells were skipped by the power grid's global_connect (ODB-0383), and all 44 of their VPWR, VGND, VPB and VNB pins stayed open in the floorplan database, while detailed routing reported no violation. They are now marked once the power grid is built, and every supply pin of the final layout is connected. The flow then gives a worst setup slack of 18746.16 ns (slow corner, p4 output), a worst hold slack of 0.234 ns (fast corner, trim synchroniser's second stage) and no violation after detailed routing (flow bench, signoff sim at tt).

**Input impedance fell with the clock scheme.** zin at tt read 77.0 MOhm at commit "Measure the phase gaps at reltol 1e-4, state the caps deck's lack of supply, list the offset samples lost to flop faults of the simulation" and 54.7 MOhm at commit "Drop unused names from the model code and name the final CI run" (zin bench, schematic, both run again in copies of those commits). Copies of the later commit with one change reverted at a time read as in the following table (zin bench, schematic, tt, runs outside the sign-off).

.. list-table::
   :header-rows: 1

   * - Copy of the later commit
     - zin at tt
   * - As committed
     - 54.7 MOhm
   * - Plate short removed
     - 55.5 MOhm
   * - pMOS bias units back at L = 15 um
     - 54.7 MOhm
   * - Clock generator's RTL of the earlier commit (delay line, phases on the rising edge)
     - 67.0 MOhm
   * - Default charge tolerance instead of chgtol 1e-16
     - 54.5 MOhm
   * - Largest step of 1 us instead of 5 us
     - 54.3 MOhm

The clock scheme accounts for 12.3 MOhm of the 22.3 MOhm fall and the plate short for 0.8 MOhm, while the bias change, the tolerance and the step account for none. The other 9 MOhm came with the other changes between the two commits, chiefly the resized varactors with their gate capacitors and the new ladder, which were not reverted one at a time. zin stays above its 30 MOhm limit at every corner.

**Channel cost with the input network extracted.** With the core, the array and the chopper extracted and ten runs on the eight cores, the codes bench costs 53.2 s of CPU for each simulated ms at tt, 53.8 s at ss_cold and 45.5 s at ff_hot, and the rejection bench 53.2 s at tt (codes and rejection benches, runs outside the sign-off, CPU time sampled every 30 s). They were taken under another load than the 87.6 s at tt of the last sign-off run with the core alone extracted, so the two do not compare. The rejection bench adds three runs of 14.5 ms to CI.

1.4 Measurement code
--------------------

**Trim tones at twice their amplitude.** The trim bench passed the 1 mVpp and 2 mVpp tones as peak amplitudes to a deck that halves them per side, so it drove 2 mVpp and 4 mVpp. At 4 mVpp the OTA outputs swing 100 mV a side, beyond the nMOS tail's margin, and the THD read -21.7 dB at tt. The deck now takes the differential peak, 0.5 mV for 1 mVpp.

**Start-up reference unread.** The operating point that the start-up bench writes has one row, and its scale column holds a node voltage, while the record reader asked for two rows and the bench treated every column but time as a node. The reader takes a least row count, and the start-up figure skips the scale column.

**zin runs past their limit.** The zin deck ran at reltol 1e-4 to keep the small 100 Hz current in the source resistors clear of the chopper's charge spikes. On a machine loaded with eight runs it needed more than 40 minutes of CPU for 13 ms and stopped at its 50 minute limit with no figure. It now runs at the default tolerance with a 70 minute limit, and gives 77.0 MOhm at tt, 72.1 MOhm at ss_cold and 101.2 MOhm at ff_hot (zin bench, schematic).

**Tone started before settle falls.** A shortened tone run (200 Hz, 2 mVpp, code 8, outside the sign-off, schematic, tt) put a baseline of about -140 mV on the differential output, because the pseudo-resistors were released at 2.3 ms while the input sat at +0.3 mV. The AC-coupled OTA then swings about that level for seconds, so its outputs reach about 150 mV a side. THD read from 4 ms of that run is about -21 dB at tt, -20 dB at ss_cold (code 9) and -23 dB at ff_hot, and cannot be told apart from the OTA's swing about that baseline and from the short window, so it is not taken as a figure of the design. The trim bench's 100 Hz tones also start at 0 s and are released near the peak of the sine, so they carry a baseline near the full input amplitude, and their THD may include the same OTA swing. The chopper plates are now joined while settle is high (OTA group, note on the differential DC after settle), so the OTA gates store no sample of the input and this baseline is gone.

**Rejection figures bounded by the fit.** The rejection bench read cmrr 72.3 dB at tt, 71.4 dB at ss_cold and 72.6 dB at ff_hot, and psrr 56.3 dB, 54.5 dB and 57.7 dB, against 80 dB and 63 dB (rejection bench, core, array and chopper extracted, runs outside the sign-off). Three copies of the bench at tt, run outside the sign-off, show that the cmrr figure is not yet the channel's. With no common-mode tone the output still carries 3.76 mV in the fitted 50 Hz term, against 3.02 mV with the tone. With no electrode imbalance the bench reads 70.6 dB with the input network extracted and 70.4 dB on the schematic, so neither the imbalance nor the drawn array's asymmetry sets it. The fit over 0.6 of a 50 Hz period, with an offset term, cannot tell a slow drift of the output and the other tones from the 50 Hz term. Adding a linear or quadratic drift term to the fit made the 50 Hz term larger, not smaller, on the same records. With no common-mode tone psrr reads 59.8 dB at tt, because the second harmonic of the 50 Hz common mode falls on the 100 Hz ripple. Both rows stay open. The next step is a pair of runs with the common mode and the ripple in opposite phases, whose difference keeps the odd-order response to both and cancels the drift and the even-order products, at twice the bench's cost.

**Run name broke the plot target.** `make plots` passed RUN_NAME to the picture script inside double quotes, so a run name that quoted a commit title in double quotes split into several arguments and the script stopped (make plots, this release's CI run as SIGNOFF_RUN). The Makefile now hands the name to the shell single-quoted, with any single quote inside escaped, and the same target wrote the same pictures.

1.5 Demodulator core layout
---------------------------

The core is drawn by layout/demod_core.tcl and signed off by its own configuration (signoff/demod_core.toml). The failures below were met on the way.

**Pull-down gate shorted to its source and drain.** The first extraction reported ch1_b and ch2_b shorted to vss (signoff extract, first layout), so every boost node and both boost clocks sat on the substrate net. The script computed the pull-down's gate contact from its width with Tcl integer division, and 1/2 gave 0, so the gate wire started inside the source and drain pads. Every half width is now taken with a floating-point divisor.

**Ideal capacitors in the schematic.** LVS refused the schematic because the estimated hold-node loads cwhp and cwhm can't be drawn (signoff run of signoff/demod_core.toml, drc and lvs only). They were removed, because extraction now covers the hold-node wiring.

**Hold-node offset from the routing channel.** The first layout ran the gate and boost tracks of both pairs across the whole core, and gb2 lay beside sa1. The core bench gave 8.74 dB and a hold-node offset of 4.59 mV on the extracted core against 9.17 dB and 0 mV on the schematic (core bench, tt, 416 um varactors). Each pair now has its own gate and boost tracks, the boost tracks sit beyond the supply track, and a supply shield separates the gate tracks from the hold and input tracks. The same core then gave 8.82 dB and -0.82 mV (core bench, extracted, tt).

**Metal3 area at the capacitor vias.** The stacked via3 and via2 that join each MIM top plate to its gate track left a lone 0.4 um square of metal3, and Magic reported 12 met3.6 errors (layout script, first run with the gate capacitors). The metal3 pad of that stack is now 0.5 um square.

**Core gain below 6 dB after the resizing.** With 68 um units and the MIM gate capacitors, the core gave 6.03 dB at tt, 5.53 dB at ss_cold and 6.63 dB at ff_hot (core bench, extracted), because the single-replica ladder still in the project set code 8 to 0.384 V at tt, low on the gain curve of the resized varactors. The two-replica ladder that belongs with the resizing gives 0.492 V at tt, and the core then gives 8.11 dB at tt, 8.13 dB at ss_cold and 8.04 dB at ff_hot (core bench, extracted).

**Core bench figures lost.** The first core bench read the first run's measures after the second transient, when ngspice had already made a new plot, so no figure was printed. The values are now kept in variables. Under the planted circuit fault the differential gain came out negative, and the logarithm voided the run, which a fault check does not count as a catch. An inverted or lost output is now printed as the figure's floor of -60 dB, with the linear gain beside it.

1.6 Model
---------

**Charge curve kinked at ss_cold.** The first block run read each varactor's charge against the level of the ramp source. Near mid-supply at ss_cold both devices of the minimum track switch are barely on, so the gate lagged the ramp by a varying amount, and the tracking capacitance read 8.8 pF, 7.1 pF and then 12.5 pF over 0.1 V (model bench block runs, ss_cold, extracted core). The model's gain at ss_cold then stood still from code 5 to code 6 and jumped 1.32 dB to code 7. The charge is now taken against the gate's own level, and the largest model step at ss_cold is 0.77 dB.

**Top codes clipped by the follower record.** sf_out's DC transfer was swept only up to vdd, and at ss_cold the boosted level of code 15 is 1.61 V, so the model's interpolation held the output flat beyond the sweep and gave 45.0 dB at code 15 against 49.4 dB on the transistors (codes bench). The sweep now runs to 0.4 V above vdd, and every sampled curve is joined by a monotonic cubic and extended linearly past its ends.

**Kinks read as distortion.** Linear interpolation of the charge curves put kinks every 17 mV, which the model read as harmonics. Its THD jumped from code to code between -86 dB and -22 dB (model, tt). A monotonic cubic (PCHIP) now joins the samples.

**Track level taken from the ladder.** The model first tracked the varactors at the ladder's vcm. cmfb sets sf_in's output common mode through replica followers, which sit up to about 30 mV from vcm at the corners, and the model read 0.35 dB high at ss_cold and 0.3 dB low at ff_hot at the mid code against the codes bench. The model now takes the track level of each code from sf_in's outputs in the held-phase operating point of the channel core. The model's trim range is then 6.54 dB at tt, 7.58 dB at ss_cold and 5.76 dB at ff_hot (model records), against 6.51 dB, 7.02 dB and 5.74 dB from the codes bench (extracted core, CI run of commit "Add the model records and the datasheet curves, and close the model items"). The model reads 0.1 dB to 0.3 dB below the transistors at the mid code, and the model bench's agreement is 0.09 dB at tt, 0.24 dB at ss_cold and 0.14 dB at ff_hot.

**Model bench last in the sign-off queue.** The sign-off run starts benches in the order of their rows, so the model bench's three whole-channel transients started 33 to 39 minutes into the run and ended it. With one 100 Hz period read from 2.5 ms (12.5 ms of transient, about 20 minutes each) the whole CI run took 51 minutes 49 seconds (CI run of commit "Add the model records and the datasheet curves, and close the model items"), close to the 60 minutes allowed. The bench now fits the tone's offset, sine and cosine over 6 ms, 0.6 of a period, which reads within 0.004 dB of the whole-period DFT on that run's records at every corner, and its transient is 8.5 ms. The next CI run took 54 minutes 52 seconds (CI run of commit "Add the datasheet, give the figures of the CI run with the model, logic and flow, and close the datasheet item"), because its codes and trim benches ran 35 to 41 minutes against 28 to 33 on the same netlists, with 411 minutes of CPU in all against 364. The model bench still ends the run, so the margin to 60 minutes rests on the machine's speed.


1.7 Input network layout
------------------------

The capacitor array (Cin, Cf and Cpf) and the input chopper are drawn by layout/cap_array.tcl and layout/chopper_in.tcl. Each is signed off by its own configuration (signoff/cap_array.toml and signoff/chopper_in.toml), with DRC, LVS, one row and two planted faults. The array covers 36976 um2 and the chopper 878.44 um2 (sign-off run of each configuration). The array's ratio stays near 40 dB after extraction because every Cin and Cf unit has the same neighbours. The side plates and wiring add about 6% to both Cin and Cf. The following table compares the figures at tt (array bench).

.. list-table::
   :header-rows: 1

   * - Figure at tt
     - Schematic
     - Extracted
   * - Cin
     - 10.609 pF
     - 11.237 pF
   * - Cf
     - 106.09 fF
     - 112.73 fF
   * - Cpf
     - 89.78 fF
     - 94.24 fF
   * - Chopper-side plate parasitic
     - 0
     - 225 fF
   * - Cin/Cf
     - 40.00 dB
     - 39.972 dB

The extracted ratio is 39.976 dB at ss_cold and 39.968 dB at ff_hot (array bench). The 225 fF on the chopper-side plates lies outside the ratio. It loads the input through the chopper, so it bears on zin and on the positive-feedback loop, which the channel runs take with the array extracted.

**Chopper injection read at the default charge tolerance.** At chgtol 1e-14 the injection bench read 0.158 fC at tt and 0.387 fC at ff_hot on the extracted chopper, and the sign flipped at ff_hot (injection bench, run outside the sign-off). The charge to be measured is below the tolerance, so the step control does not follow it across a clock edge. At chgtol 1e-16, as in every run of the channel configuration, the same bench reads 0.010 fC at tt and 0.016 fC at ff_hot. The chopper's configuration now sets chgtol 1e-16, and its row's limit is 0.2 fC, more than ten times the figure. The sign-off run reads 0.0103 fC at tt, 0.0111 fC at ss_cold and 0.0157 fC at ff_hot (injection bench, extracted).

**zin lower after this round.** The CI run with the array and chopper extracted reads zin at 39.1 MOhm at tt, 35.4 MOhm at ss_cold and 42.5 MOhm at ff_hot (zin bench), against 54.7 MOhm, 47.4 MOhm and 61.5 MOhm in the previous CI run with the core alone extracted, and the open-input loop gain fell from 0.81 to 0.74 (openinput bench, tt). The positive-feedback loop, which raises zin by about 1/(1 - loop gain), lost gain. Between the two runs the array and chopper were drawn and extracted (225 fF on the chopper-side plates that the schematic did not hold), the cmfb's sense was changed and the ladder was changed, and which of them took the loop gain was not isolated. zin keeps 5.4 MOhm of margin at ss_cold.
