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

**Input common mode on the track level.** With 100 mVpp at 50 Hz on both inputs, Cin passed 47.3 mV of amplitude to the OTA gates, and the cmfb's flat loop gain (about 0.086 from the replicas to vcmfb) left 9.5 mV on the OTA output common mode at tt. sf_in carried it to the varactors' track level, where the boost gain's slope modulated the gain at the mains frequency (design review R30). The same flat gain left the replica average 41 mV apart between code 0 and code 15 at ff_hot, because the nMOS tail's Vds follows the code (design review R33). The cmfb now has a slow path beside the fast pair: a 5 nA pfet_01v8_lvt pair on the same avg and vcm, with half of each side dumped to vss, a mirror load and a 45 um by 45 um MIM capacitor on its output int, which drives four nMOS sink units at vcmfb. The fixed sink is 0.9 of the 100 nA unit, so the slow sink carries about 13 nA to 21 nA. The cmreject bench (held phases, AC from the input common mode, code 8, schematic) reads the following OTA output common mode for 100 mVpp, and the crossings and margins come from the cmloop bench (schematic).

.. list-table::
   :header-rows: 1

   * - Corner
     - 50 Hz (mV)
     - 60 Hz (mV)
     - Slow path crossing (kHz)
     - cmloop_pm (deg)
   * - tt
     - 0.282
     - 0.327
     - 2.28
     - 62.4
   * - ss_cold
     - 0.386
     - 0.451
     - 3.20
     - 67.1
   * - ff_hot
     - 0.366
     - 0.421
     - 1.69
     - 58.9

The crossing rises from ff_hot to ss_cold because the sink's gm follows its current, which the corner sets (12.7 nA at ff_hot and 21.3 nA at ss_cold in the operating point of the cmloop deck, run outside the sign-off). The capacitor is sized for 0.5 mV at 60 Hz at ff_hot with some margin, so ss_cold crosses above 2.4 kHz.

The first load and sink were w = 1 um units. Copies of the cmreject deck at code 0 then read 0.945 mV at 50 Hz at ff_hot, and a 36 um by 36 um capacitor still read 0.83 mV (schematic, runs outside the sign-off), so the integrator's DC gain set the figure there and not its crossing. At code 0 the pair's output device runs at a low Vsd, and its output conductance of 1.29 nS against 27 nS of gm left the integrator about 26 dB. The load and sink units are now w = 4 um, which puts int about 70 mV lower. The same copies then read the following at the end codes.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code 0, 50 Hz (mV)
     - Code 0, 60 Hz (mV)
     - Code 15, 50 Hz (mV)
     - Code 15, 60 Hz (mV)
   * - tt
     - 0.398
     - 0.456
     - 0.243
     - 0.283
   * - ss_cold
     - 0.455
     - 0.528
     - 0.357
     - 0.417
   * - ff_hot
     - 0.753
     - 0.844
     - 0.298
     - 0.343

The replica average less vcm is now about -1 mV at every code, and the headroom bench reads the following (schematic).

.. list-table::
   :header-rows: 1

   * - Corner
     - Code 0 (mV)
     - Code 8 (mV)
     - Code 15 (mV)
     - Code 0 at 1.62 V (mV)
     - Headroom (mV)
   * - tt
     - -0.94
     - -0.99
     - -1.05
     - -1.20
     - 55.2
   * - ss_cold
     - -1.20
     - -1.19
     - -1.21
     - -1.20
     - 53.1
   * - ff_hot
     - -0.65
     - -0.83
     - -0.95
     - -1.83
     - 50.7

The output common mode then sits on vcm at every code, about 30 mV higher at ss_cold code 15 than with the fast path alone, where the OTA's pMOS cascode then kept 41.3 mV (headroom deck with the former cascode line, run outside the sign-off). The pMOS cascode line's upper device is now L = 17 um instead of 20 um, which moves about 10 mV from the pMOS input to the cascode. The smallest margin is now the pMOS input at ff_hot and code 15. Every code moves against the ladder's fit by up to the former replica error. The channel bench reads 48.06 dB and 3.53 uA of supply current at tt (schematic), against 3.52 uA before.

**Top code adds nothing at ss_cold.** The codes bench reads 49.357 dB at code 14 and 49.355 dB at code 15 at ss_cold, where the model gives 49.48 dB and 49.76 dB, while the top step is 0.30 dB at tt and ff_hot (codes bench, CI run of commit "Run the loop deck from the levels of a run that starts in settle, since its op at ss_cold came from ngspice's fallback", records/codes_signoff.csv). The rows hold: the range is 6.65 dB against 6.3 dB, the largest step 0.79 dB, and the trim procedure picks code 9 there. The pMOS cascode has its least room at ss_cold and code 15 (54.6 mV, headroom bench), which may limit the OTA there, but the cause was not located.

**Gain modulation rose with the slow path.** With the slow path the sidebands of a 1 mVpp 100 Hz tone under 100 mVpp of 50 Hz common mode read -40.7 dB and -40.3 dB of the tone at tt and code 8, against -54.5 dB and -57.0 dB on the netlist before it (cm_modulation bench, core, array and chopper extracted, runs outside the sign-off). A copy of the same pair with the slow sink's gate held at its operating level read -54.0 dB and -52.5 dB, so the slow path alone made the difference. Inner nodes saved in both pairs show that the tone at the OTA outputs, demodulated by the chopping square wave, carries +2.0% of amplitude modulation for +50 mV of common mode in both, while the output carries +1.9% with the slow path and +0.4% without it. The OTA's own gain therefore moves with the common mode, and the track level, which moved 9.1 mV at 50 Hz without the slow path and 0.38 mV with it, took about -1.7% off that through the boost gain's slope. The slow path removed a term that had cancelled most of the OTA's.

The OTA's term depends on the common mode at the instant settle falls. The gates keep that level, and the pseudo-resistors take it back to the bias only over seconds, so during a 22 ms run the gates swing about a level that the release set. The modulation bench had released settle with the common mode 41 mV above its mean. Front-end copies with ideal clocks (chopper, array, OTA and cmfb, tt, code 8, outside the sign-off) read -4.0% for a release 41 mV below the mean, -0.25% for one 8 mV above and +1.95% for one 41 mV above, so the OTA's gain is curved against the gates' common mode about the release level. That fits a gate common mode that moves one input pair's source by up to 47 mV against the 55 mV of headroom at tt, but which device bends the gain was not isolated. The electrode imbalance and the demodulator's switching made no difference in those copies. The modulation bench now runs two pairs, one released at the common mode's mean and one at its peak, and reads -49.1 dB and -49.5 dB for the release at the mean and -37.8 dB and -38.0 dB at the peak (make cm-modulation on commit 93be14c, whose only local change was to these notes, tt, code 8, core, array and chopper extracted, records/cm_modulation.csv). The first is the figure once the pseudo-resistors have settled. The second holds for up to seconds after a reset or code change at the worst instant of the mains. More room on the OTA's input pairs would cut both, and it shares the supply with the cascodes (next note).

**pMOS input out of room at ff and 1.62 V.** The crossings record reads 48.4 mV of headroom at ff_hot_1v62 and code 15 on the OTA's pMOS input pair (50.7 mV at code 0 and 49.9 mV at code 8), against the project's 50 mV row, and 50.3 mV at ff_hot_rc_high and code 15 (make crossings, schematic, on this release's netlist). The record before the slow path read 54.6 mV to 57.2 mV at ff_hot_1v62. The input's Vsd is about the Vsg of the cascode line's diode less that of the pMOS gate line's diode, so it falls at ff and hot, while the cascode's margin falls at ss_cold and the high codes, where the output common mode now sits on vcm (54.6 mV at ss_cold and code 15). The shortened cascode diode above gave the cascode those 10 mV at ss_cold and took them from the input at ff, and a fixed offset between the two diodes cannot give both 55 mV. The sign-off corners keep the row (50.6 mV at ff_hot, headroom bench, CI run of commit "Run the loop deck from the levels of a run that starts in settle, since its op at ss_cold came from ngspice's fallback"), and the crossing stays short. The fix is a cascode line whose drop tracks the input's Vdsat, such as a diode stack with a replica of the input device, and it is not built.

**Common mode held off its level during settle.** The first slow path joined int to its diode while settle was high, so that the sink sat at its nominal 10 nA. The fast path alone then held the OTA output common mode 20 mV below its final level at tt and 42 mV below at ss_cold (operating point of the cmreject deck with settle high, run outside the sign-off). The start-up bench takes its reference from the operating point in reset, where settle is high, and after a code change the common mode would have moved again once settle fell. int is now left free during settle, and the slow path's time constant of about 0.1 ms fits inside the settle phase. The start-up bench reads 0 ms at tt and ff_hot (schematic), and 0 ms at ss_cold with the w = 1 um load units. In a copy of the start-up deck with the supply up, the code stepped from 8 to 15 inside the settle phase after reset and from 15 to 0 at 3 ms (tt, schematic, run outside the sign-off), the replica average is back within 1 mV of its final level 0.25 ms after each change, and the OTA output common mode is within 0.05 mV of its final level 0.75 ms after the change, when the codes bench starts its steps.

**No operating point with the slow path.** At ss_cold Newton found no operating point in the cmloop deck, and gmin and source stepping failed. ngspice then fell back to a short transient, which left int near 0 V, vcm at 85 mV and the bias collapsed, and reported it as the operating point. A first slow path with a 2.5 nA tail of twenty bias units in series failed in the same way in the headroom deck at ss_cold and code 15, with and without a nodeset, so the tail is ten units at 5 nA and each side of the pair dumps half its current. The cmloop, cmreject and headroom decks now start int at 0.45 V with a nodeset, which only guides Newton, and after every operating point they fail the run unless the replica average is within 20 mV of vcm and int lies between 0.15 V and 0.8 V.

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

**Trim range with whole steps and one resistor type.** The fifth ladder builds every resistor of the block in res_high_po (design review R26). Each segment of the span resistor and the upper string keeps its resistance at tt and 27 C, which makes it about 7.4 times longer (11.7 mm of 0.35 um poly in the upper string and 4.0 mm in the span resistor and its copy), so the ratios that cancel the resistor corner and temperature coefficient hold. The top step is a whole code step again, the core's pMOS switches are hvt (next note), and the ladder is fitted on the cmfb with its slow path, which holds the output common mode on vcm at every code and so moved every code (design review R33). The project's row trim_range_margin asks for 6.3 dB at every corner (design review R27). The attempts at it are listed in the following table (codes and headroom benches, core, array and chopper extracted, signoff sim runs outside CI).

.. list-table::
   :header-rows: 1

   * - Change
     - Range at ss_cold
     - Range at ff_hot
     - Headroom
   * - Every resistor res_high_po with the fitted lengths, whole top step, hvt switches, cmfb slow path
     - 6.73 dB, with code 15 at 48.64 dB against 49.43 dB at code 14
     - 6.74 dB
     - 26.1 mV at ss_cold and code 15 (pMOS cascode), missed
   * - Upper string at 0.92 of the fitted lengths
     - 6.65 dB
     - 6.70 dB
     - 54.6 mV at ss_cold, 55.1 mV at tt and 50.6 mV at ff_hot, met

With the slow path the output common mode sits on vcm, 1.30 V at ss_cold and code 15 with the fitted lengths, and the OTA's pMOS cascode keeps only 26.1 mV there against 253 mV at code 8, so code 15 fell 0.79 dB below code 14. The upper string is now 0.92 of its fitted lengths, which lowers code 15 to 0.746 V at ss_cold, 0.738 V at tt and 0.735 V at ff_hot. The slow path also lowered code 0 at ff_hot to 43.94 dB from 44.45 dB, so the range there no longer rests on the top code. With the second row code 15 reads 50.64 dB against 50.35 dB at code 14 at ff_hot and 49.35 dB against 49.36 dB at ss_cold, and the largest step is 0.62 dB at ff_hot and 0.79 dB at ss_cold (code 0 to code 1). The range at tt, trimmed_gain, thd and model_agreement were not run on this ladder. At ff_hot the headroom is 50.6 mV at code 15 and 50.7 mV at code 0 with 1.62 V, both on the OTA's pMOS input pair, so neither end of the span has room left there.

**Top code fell at ff_hot with the wider span.** With the fourth attempt's ladder and a whole code step at the top, code 15 read 48.90 dB at ff_hot against 50.48 dB at code 14, a step of 1.57 dB against the 1 dB limit (codes bench, core, array and chopper extracted). The demod block bench with the same ladder and a chopped step of 25 mV a side, about the OTA's swing in the codes bench, showed no fall (10.75 dB at code 15 against 10.47 dB at code 14, demod bench, ff_hot, outside the sign-off), and the top step was cut to a quarter of a code step until the cause was found. That ladder read code 15 at 50.46 dB against 50.48 dB at code 14 at ff_hot (codes bench, CI run).

The fall was located in copies of the codes deck at ff_hot that hold code 14 and then code 15, with the OTA outputs, the sf_in outputs, the cmfb replicas, the floating gates, the hold nodes and the switch currents saved (core, array and chopper extracted, fourth ladder, runs outside the sign-off). They read 50.48 dB and 48.90 dB with a whole top step and 50.48 dB and 50.46 dB with the quarter step, as the codes bench did. The path ahead of the core is not the limit, because the OTA outputs, the sf_in outputs and the replicas carry the same chopped swing at both codes (98.9 mV, 97.2 mV to 97.6 mV and 98.1 mV peak to peak, differential). The limit is the off pMOS half of the core's track and read switches, whose gate sits at vdd. At code 15 the boosted gate reaches 1.968 V, 12 mV below vdd. The track pMOS of that gate then leaks 450 pA to 730 pA to the sf_in output against 5 pA at code 14, and the gate falls by 25 mV during its read phase. Once the read ends, the read pMOS of the idle varactor leaks up to 0.9 nA from the hold node, which is still near 1.95 V, and the hold node falls by a further 40 mV before the other varactor is read. At code 14 the boosted gate and the hold node stay at 1.775 V. The differential step at the hold nodes fell from 343 mV at the start of a read to 227 mV before the next one, 265 mV on average against 331 mV at code 14, and the output ripple within a chopping period rose from 24 mV to 84 mV. The codes bench averages the output over whole chopping periods, so it counts the droop between reads in full, while the demod block bench reads the hold nodes at the end of each read phase. Why that bench showed no fall at all was not isolated. This is the leak of the earlier note on the boosted gate clamped near 2 V, met again at ff_hot, where the pMOS threshold is lowest and the gate capacitor no longer keeps the top code's boosted level well below vdd.

Every pMOS of the track and read switches is now pfet_01v8_hvt, in the schematic and the layout. With them the same copy reads 50.50 dB at code 14 and 50.74 dB at code 15 with a whole top step, with the output ripple at code 15 at 23 mV. A top step of one and a half code steps fell again, to 50.25 dB against 50.53 dB at code 14 (same copy, res_high_po ladder of the fifth attempt), with the boosted gate at 2.10 V. At ff_hot the top of the window is therefore where the boosted gate reaches about vdd.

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

**Channel cost with the input network extracted.** With the core, the array and the chopper extracted and ten runs on the eight cores, the codes bench costs 53.2 s of CPU for each simulated ms at tt, 53.8 s at ss_cold and 45.5 s at ff_hot, and the rejection bench 53.2 s at tt (codes and rejection benches, runs outside the sign-off, CPU time sampled every 30 s). They were taken under another load than the 87.6 s at tt of the last sign-off run with the core alone extracted, so the two do not compare. The rejection bench adds three runs of 14.5 ms to CI, and five runs (two of 14.5 ms and two of 12.5 ms) since its pair was split (psrr moved with the window).

**Channel cost part by part.** Copies of the channel transient were timed with one part made ideal in each, three at a time on the eight cores (`make cpu-parts`, 4 ms of the openinput deck at tt with 100 kOhm sources, 2 mVpp at 100 Hz and code 8, outside the sign-off). The ideal clock is a set of sources that replay the phases recorded in the base copy, and the ideal ladder holds vcm and the replica tap at their levels in the base copy. The following table gives ngspice's transient time of each copy.

.. list-table::
   :header-rows: 1

   * - Copy
     - CPU per simulated ms (s)
     - Against the base copy
   * - Base (drawn cells extracted, clockgen as kit cells, chgtol 1e-16)
     - 76.2
     - 1.00
   * - chgtol 1e-14
     - 33.4
     - 0.44
   * - Drawn cells as schematics
     - 70.6
     - 0.93
   * - Ladder ideal
     - 52.6
     - 0.69
   * - Clock ideal
     - 11.5
     - 0.15
   * - Clock ideal, chgtol 1e-14
     - 13.6
     - 0.18

The clock generator's kit cells take about 85% of the channel's CPU time, and chgtol 1e-16 is needed only for them. The extracted cells cost 7%. The ladder costs 31% on its own. Its ideal copy removes the replicas and the resistors together, so their shares were not separated. The plan keeps the clock generator as kit cells in every bench and chgtol 1e-16 in every run that holds them (architecture, section 6), so those two costs stay. The ladder's cost is the one that the product could give up. With every resistor res_high_po (demodulator path, trim range with whole steps and one resistor type), the same copy took 261.7 s for 4 ms against 331.5 s for the base copy run beside it, 21% less (two copies at once, outside the sign-off). The rejection bench's ripple pair and the openinput runs at ss_cold and ff_hot are paid from that cut.

1.4 Measurement code
--------------------

**Trim tones at twice their amplitude.** The trim bench passed the 1 mVpp and 2 mVpp tones as peak amplitudes to a deck that halves them per side, so it drove 2 mVpp and 4 mVpp. At 4 mVpp the OTA outputs swing 100 mV a side, beyond the nMOS tail's margin, and the THD read -21.7 dB at tt. The deck now takes the differential peak, 0.5 mV for 1 mVpp.

**Start-up reference unread.** The operating point that the start-up bench writes has one row, and its scale column holds a node voltage, while the record reader asked for two rows and the bench treated every column but time as a node. The reader takes a least row count, and the start-up figure skips the scale column.

**zin runs past their limit.** The zin deck ran at reltol 1e-4 to keep the small 100 Hz current in the source resistors clear of the chopper's charge spikes. On a machine loaded with eight runs it needed more than 40 minutes of CPU for 13 ms and stopped at its 50 minute limit with no figure. It now runs at the default tolerance with a 70 minute limit, and gives 77.0 MOhm at tt, 72.1 MOhm at ss_cold and 101.2 MOhm at ff_hot (zin bench, schematic).

**Tone started before settle falls.** A shortened tone run (200 Hz, 2 mVpp, code 8, outside the sign-off, schematic, tt) put a baseline of about -140 mV on the differential output, because the pseudo-resistors were released at 2.3 ms while the input sat at +0.3 mV. The AC-coupled OTA then swings about that level for seconds, so its outputs reach about 150 mV a side. THD read from 4 ms of that run is about -21 dB at tt, -20 dB at ss_cold (code 9) and -23 dB at ff_hot, and cannot be told apart from the OTA's swing about that baseline and from the short window, so it is not taken as a figure of the design. The trim bench's 100 Hz tones also start at 0 s and are released near the peak of the sine, so they carry a baseline near the full input amplitude, and their THD may include the same OTA swing. The chopper plates are now joined while settle is high (OTA group, note on the differential DC after settle), so the OTA gates store no sample of the input and this baseline is gone.

**Rejection figures bounded by the fit.** The rejection bench read cmrr 72.3 dB at tt, 71.4 dB at ss_cold and 72.6 dB at ff_hot, and psrr 56.3 dB, 54.5 dB and 57.7 dB, against 80 dB and 63 dB (rejection bench, core, array and chopper extracted, runs outside the sign-off). Three copies of the bench at tt, run outside the sign-off, show that the cmrr figure is not yet the channel's. With no common-mode tone the output still carries 3.76 mV in the fitted 50 Hz term, against 3.02 mV with the tone. With no electrode imbalance the bench reads 70.6 dB with the input network extracted and 70.4 dB on the schematic, so neither the imbalance nor the drawn array's asymmetry sets it. The fit over 0.6 of a 50 Hz period, with an offset term, cannot tell a slow drift of the output and the other tones from the 50 Hz term. Adding a linear or quadratic drift term to the fit made the 50 Hz term larger, not smaller, on the same records. With no common-mode tone psrr reads 59.8 dB at tt, because the second harmonic of the 50 Hz common mode falls on the 100 Hz ripple. Both rows stay open. The next step is a pair of runs with the common mode and the ripple in opposite phases, whose difference keeps the odd-order response to both and cancels the drift and the even-order products, at twice the bench's cost.

**Rejection pair read the imbalance network's settling.** The first inverted pair, with the common mode started at 127 degrees so that the imbalance network's steady-state voltage crossed zero at 0 s, read cmrr 86.7 dB and psrr 77.4 dB at tt, and 89.6 dB and 83.7 dB with the window from 4.5 ms, a shift of 6.2 dB (rejection bench, tt, core, array and chopper extracted, run outside the sign-off). While settle is high the OTA gates are held, so the inputs draw several times the common-mode current that they draw after release, and the half difference of the pair put -4.3 uV on the 51 kOhm || 47 nF network at the release (2.07 ms), against a steady-state amplitude of 0.7 uV. That voltage decays with the network's own 2.4 ms and reached the output as a differential transient of about 1 mV, which the fit over 0.6 of a 50 Hz period took partly into both tones. On the same records a fit with that exponential added read 97.1 dB and 109.4 dB. The bench now shorts the network with an ideal switch until 2.2 ms, after settle has fallen, and starts the common mode at 87.4 degrees, where the network's steady-state voltage crosses zero at 2.2 ms. The network's voltage then starts at zero and follows a sine of 0.7 uV. The pairs of design review R29 read within 1 dB of the first pair, so they are likely to hold the same transient. The figures of the bench as it now stands are given in the following table (rejection bench, core, array and chopper extracted, runs outside the sign-off).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Gain of the step run, code 8 (dB)
     - 47.94
     - 47.35
     - 48.49
   * - cmrr, window from 2.5 ms (dB)
     - 96.80
     - 96.21
     - 97.25
   * - cmrr, window from 4.5 ms (dB)
     - 96.72
     - 96.02
     - 97.05
   * - psrr, window from 2.5 ms (dB)
     - 104.92
     - 103.44
     - 105.42
   * - psrr, window from 4.5 ms (dB)
     - 104.13
     - 101.89
     - 103.23
   * - OTA output common mode at 50 Hz (mV)
     - 11.66
     - 18.19
     - 9.81

The step run's gain agrees with the codes bench's code 8 to within 0.002 dB at every corner (codes bench of the CI run named in the datasheet). cmrr is met by at least 16 dB and psrr by at least 38 dB at every corner, in either window.

**OTA output common mode follows the input common mode.** The rejection pair reads 11.66 mV at tt, 18.19 mV at ss_cold and 9.81 mV at ff_hot at 50 Hz on the mean of the OTA outputs, against the project's 0.8 mV (same runs). The cmfb's loop gain is low by design, so the OTA outputs follow the input common mode that Cin passes to the gates (design review R30). The figure moves by up to 14% when the window starts at 4.5 ms (15.60 mV at ss_cold), probably because the gates keep the common mode of the instant of release and the output common mode drifts after it. It read 10.34 mV at tt with the first pair's phase. The fix is the cmfb's slow path of high DC gain (architecture, section 8.3, and OTA group, input common mode on the track level), and the common-mode pair of the split bench reads it below the row at every corner run (psrr moved with the window, below). The gain ripple that it causes was read from a pair of runs in which a 1 mVpp tone at 100 Hz is inverted and 100 mVpp of 50 Hz common mode is kept, so that the half difference holds the tone and its products with the common mode but not the common mode's own path to the output. The sidebands at 50 Hz and 150 Hz are -54.5 dB and -57.0 dB of the tone at tt (cm_modulation bench of make cm-modulation, code 8, core, array and chopper extracted, in records/cm_modulation.csv). The -34 dB of design review R30 was taken at ff_hot and 60 Hz, which no run here repeats. Note that in a single run the lower sideband falls on the frequency of the common mode's own path to the output.

The three runs of the single-pair bench were started together. The bench took 13 min 11 s at tt, 15 min 48 s at ss_cold and 10 min 59 s at ff_hot, while other work shared the eight cores, and its runs' transients took the CPU times given in the following table (rusage in each run's log).

.. list-table::
   :header-rows: 1

   * - Run
     - tt
     - ss_cold
     - ff_hot
   * - Pair A, 14.5 ms (s)
     - 776
     - 935
     - 633
   * - Pair B, 14.5 ms (s)
     - 760
     - 926
     - 650
   * - Gain step, 3.75 ms (s)
     - 277
     - 292
     - 188

**psrr moved with the window.** The window-shift row was missed at ss_cold (1.55 dB) and ff_hot (2.19 dB) by the single pair, and every move was psrr's, while cmrr moved by 0.19 dB at most (same runs). With the cmfb's slow path in the netlist the single pair still moved by 1.22 dB at ss_cold (rejection bench with the single pair, run outside the sign-off). That pair carried the common mode and the ripple together, so the 6 uV to 8 uV that the channel passes to the output at 100 Hz stood beside about 180 uV of common-mode response at 50 Hz in the same half difference. Over 0.6 of a 50 Hz period the two tones are not orthogonal, and any departure of the 50 Hz response from a steady sine, such as the common mode's start after settle falls, leaks into the 100 Hz term. A refit of the ss_cold records with a drift polynomial of degree 1 to 3 made both terms much worse, and added terms at 150 Hz, 250 Hz, 500 Hz or 1 kHz did not settle the 100 Hz term. The fit's residual of about 4.5 uV rms lies mainly near 4 kHz and does not move it.

The bench now reads each stimulus from a pair of its own, with no other signal in either run. It starts five ngspice processes together, as listed in the following table.

.. list-table::
   :header-rows: 1

   * - Run
     - Stimulus
     - Length (ms)
     - Figures
   * - common_a, common_b
     - 100 mVpp at 50 Hz on both inputs through the electrode imbalance, inverted in common_b
     - 14.5
     - cmrr_db and ota_cm_50hz_mv, fitted at 50 Hz alone
   * - ripple_a, ripple_b
     - 10 mVpp at 100 Hz on the supply, inverted in ripple_b, inputs at vdd/2 through 100 kOhm each
     - 12.5
     - psrr_db, fitted at 100 Hz alone
   * - gain
     - Differential DC steps of +-0.5 mV at code 8
     - 3.75
     - rejection_gain_db

The ripple pair's window from 2.5 ms holds exactly one 100 Hz period. Both pairs are fitted again from 4.5 ms, and rejection_window_shift_db is the larger move of cmrr or psrr. The split bench reads the figures in the following table (rejection bench, code 8, core, array and chopper extracted, cmfb with its slow path, runs outside the sign-off in build/rej2_tt, build/rej2_ss and build/rej2_ff).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Gain of the step run (dB)
     - 48.05
     - 47.77
     - 48.36
   * - cmrr, window from 2.5 ms (dB)
     - 97.28
     - 96.97
     - 97.54
   * - cmrr, window from 4.5 ms (dB)
     - 97.22
     - 96.87
     - 97.56
   * - psrr, window from 2.5 ms (dB)
     - 105.61
     - 105.11
     - 105.97
   * - psrr, window from 4.5 ms (dB)
     - 105.61
     - 105.09
     - 105.98
   * - Window shift (dB)
     - 0.055
     - 0.095
     - 0.021
   * - Ripple at the output, 100 Hz (uV)
     - 6.61
     - 6.78
     - 6.57
   * - OTA output common mode at 50 Hz (mV)
     - 0.319
     - 0.363
     - 0.380

psrr now moves by 0.03 dB at most, and the window shift is cmrr's. The OTA output common mode reads 0.323 mV at tt, 0.374 mV at ss_cold and 0.380 mV at ff_hot from 4.5 ms (same records), within 3% of the window from 2.5 ms, against 14% before. The five runs were started together on the eight cores, which other runs shared. The bench took 12 min 59 s at tt, 18 min 1 s at ss_cold and 13 min 45 s at ff_hot, and its runs' transients took the CPU times in the following table (rusage in each run's log).

.. list-table::
   :header-rows: 1

   * - Run
     - tt
     - ss_cold
     - ff_hot
   * - common_a, 14.5 ms (s)
     - 763
     - 1061
     - 792
   * - common_b, 14.5 ms (s)
     - 758
     - 1058
     - 811
   * - ripple_a, 12.5 ms (s)
     - 618
     - 918
     - 733
   * - ripple_b, 12.5 ms (s)
     - 652
     - 945
     - 700
   * - gain, 3.75 ms (s)
     - 229
     - 335
     - 186

The ripple pair adds about 1,860 s of CPU at ss_cold to each sign-off run of the bench, and the bench's wall time stays that of its longest run as long as five cores are free. The bench keeps its 55 minute limit inside the signoff command's 60 minutes, twice the 21 minutes that a 14.5 ms run takes at the 87.6 s of CPU for each ms of the busiest sign-off run so far.

**Run name broke the plot target.** `make plots` passed RUN_NAME to the picture script inside double quotes, so a run name that quoted a commit title in double quotes split into several arguments and the script stopped (make plots, this release's CI run as SIGNOFF_RUN). The Makefile now hands the name to the shell single-quoted, with any single quote inside escaped, and the same target wrote the same pictures.

**Trim command took bad readings.** Fed files as a tester would type them (`python3 -m luzpar.trim FILE --target 48`), the trim command refused a header line code,gain_db with the message "expected 'code,gain_db', got 'code,gain_db'", dropped readings at codes -1 and 16 and still chose a code, let a second reading of code 8 replace the first, and took a gain typed as 479 for 47.9 dB, which ended with "no usable gain reading at code 14". The reader now accepts a header line and refuses a code outside 0 to 15, a code read twice and a gain outside 30 dB to 60 dB, each with the file's line number (tests of the trim command, one input file each in tests/cases).

**Amplitude bench at a fixed code.** The THD-against-amplitude bench ran at code 8 as a constant, while the datasheet gives the curve at the trimmed code. It now takes its code from the trim procedure's choice on the same part, and the curve script refuses runs that disagree on the code.

**Slow path crossing read at 24 MHz.** The cmloop deck read the slow path's crossing where the cmfb's phase last rose through -45 degrees, which fell at 24 MHz above the fast path's own poles, and it printed the figure after a second AC run had made a new plot, so the vector was lost and the row was not measured (cmloop bench, tt). The deck now takes the first rise through -45 degrees and prints the figure in the plot that made it.

**Mismatch run refused its own folder.** `make openinput-mismatch` wrote its commit stamp into the run folder before calling signoff, which refuses a folder holding files that it did not write, so a second run on a clean build stopped before simulating. The stamp now lies beside the run folder, in build/openinput_mismatch.commit.

**Noise and model decks without an operating point at ss_cold.** In the CI run of the first cut of this release (its commit did not land) the noise deck (held phases, code 8) and the model's block_loop deck found no operating point at ss_cold, where gmin and source stepping failed, so noise and model_agreement were not measured there. Both decks hold the cmfb with its slow path, and neither started int inside its span, as the cmloop, cmreject and headroom decks do. With int started at 0.45 V the noise deck then passed code 8 and failed at code 15, and the block_loop deck still failed (noise and model benches, ss_cold, runs outside the sign-off). The loop deck, which had met its row on ngspice's transient fallback, gives 90.64 degrees with the nodeset. Both rows stand in the pending list until the two decks are given an operating point that starts the slow path on its level. Nodesetting int alone cannot do it, because Newton from ngspice's default start still has to find every other node of the loop, and the held-phase decks never pass through the state from which the channel itself starts. The noise bench and the model's loop deck now first run the same circuit for 2 ms with settle high for the first 200 us and the phases held, as the channel starts after reset, and their .op, .ac and .noise start from the node levels at the end of that run (luzpar/simulate.py, settled_nodesets). int is then within 1 uV of its level, and Newton converges from there without gmin or source stepping. The model's ladder and track levels at each code are read at the end of such a run, with no operating point sought with settle low. Noise is then 2.08 uVrms at ss_cold (code 0, 1.84 at code 8, 1.57 at code 15) and 2.13 uVrms at tt, as before, and the model bench's agreement is 0.034 dB at ss_cold (noise and model benches, runs outside the sign-off). The CI run of commit "Run the loop deck from the levels of a run that starts in settle, since its op at ss_cold came from ngspice's fallback" gives the same: noise 2.13, 2.08 and 2.25 uVrms and model_agreement 0.04, 0.03 and 0.06 dB at tt, ss_cold and ff_hot.

**Loop deck on ngspice's fallback at ss_cold.** The CI run of commit "Record the gain modulation at both releases, and note its cause and the pMOS input's room at ff and 1.62 V" met loop_pm at ss_cold with 90.65 degrees, but the loop deck's op had come from ngspice's transient fallback, which left the OTA at 23.5 uA with its outputs at 0.34 V, so that figure described no real operating point (signoff noted the fallback). int started at 0.45 V had been enough in a single run before, not in that one. The loop bench is now a command, luzpar/bench_loop.py, which runs benches/loop.sp as written from the node levels at the end of a run of its circuit that starts in settle, as the noise and model decks do, and fails on any fallback. It reads 90.67 degrees at tt, 90.90 degrees at ss_cold with the OTA at 1.96 uA and its outputs at 1.124 V, and 90.57 degrees at ff_hot (loop bench, chopper and array extracted, runs outside the sign-off). The ota_op deck, which no row reads and CI does not run, still took the fallback at ss_cold and ss_cold_rc_low in the crossings record, so its figures there describe no real operating point.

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

The capacitor array (Cin, Cf and Cpf) and the input chopper are drawn by layout/cap_array.tcl and layout/chopper_in.tcl. Each is signed off by its own configuration (signoff/cap_array.toml and signoff/chopper_in.toml), with DRC, LVS, one row and two planted faults. The array covers 36976 um2 and the chopper 878.44 um2 (sign-off run of each configuration). The array's ratio stays near 40 dB after extraction because every Cin and Cf unit has the same neighbours. The side plates and wiring add about 6% to both Cin and Cf. The following table compares the figures at tt, with Cpf at its present 6.55 um by 7.4 um (caps bench for the schematic, array bench for the extracted array).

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
     - 101.17 fF
     - 106.18 fF
   * - Chopper-side plate parasitic
     - 0
     - 225 fF
   * - Cin/Cf
     - 40.00 dB
     - 39.972 dB

The extracted ratio is 39.976 dB at ss_cold and 39.968 dB at ff_hot (array bench). The 225 fF on the chopper-side plates lies outside the ratio. It loads the input through the chopper, so it bears on zin and on the positive-feedback loop, which the channel runs take with the array extracted.

**Chopper injection read at the default charge tolerance.** At chgtol 1e-14 the injection bench read 0.158 fC at tt and 0.387 fC at ff_hot on the extracted chopper, and the sign flipped at ff_hot (injection bench, run outside the sign-off). The charge to be measured is below the tolerance, so the step control does not follow it across a clock edge. At chgtol 1e-16, as in every run of the channel configuration, the same bench reads 0.010 fC at tt and 0.016 fC at ff_hot. The chopper's configuration now sets chgtol 1e-16, and its row's limit is 0.2 fC, more than ten times the figure. The sign-off run reads 0.0103 fC at tt, 0.0111 fC at ss_cold and 0.0157 fC at ff_hot (injection bench, extracted).

**zin lower after this round.** The CI run with the array and chopper extracted reads zin at 39.1 MOhm at tt, 35.4 MOhm at ss_cold and 42.5 MOhm at ff_hot (zin bench), against 54.7 MOhm, 47.4 MOhm and 61.5 MOhm in the previous CI run with the core alone extracted, and the open-input loop gain fell from 0.81 to 0.74 (openinput bench, tt). The positive-feedback loop, which raises zin by about 1/(1 - loop gain), lost gain. Between the two runs the array and chopper were drawn and extracted (225 fF on the chopper-side plates that the schematic did not hold), the cmfb's sense was changed and the ladder was changed, and which of them took the loop gain was not isolated. zin keeps 5.4 MOhm of margin at ss_cold.

**Cpf sized on the extracted array.** Cpf was drawn at 6.55 um square, sized on the schematic, where the chopper-side plates carried no parasitic. The 225 fF that the extracted array puts on each of them (array bench) shares the charge that Cpf returns, so the loop gain fell to 0.74. Cpf is now 6.55 um by 7.4 um, 101.17 fF on the schematic and 106.18 fF extracted (caps and array benches, tt), about 0.95 Cf. Its lower edge keeps 1.725 um from the link's via stack (capm.11), and the array keeps its outline. The open-input loop gain is 0.842 at tt, 0.846 at ss_cold and 0.834 at ff_hot, and zin is 61.7 MOhm, 56.3 MOhm and 65.3 MOhm (openinput and zin benches, core, array and chopper extracted, runs outside the sign-off on an earlier commit of this release that the history does not keep). Both stay within their rows at every corner, the loop gain below 0.9 and zin above 45 MOhm.

1.8 DC servo loop, first cut withdrawn
--------------------------------------

A first cut of the servo mode (a Gm-C integrator with a current divider of about 1:3500 into Miller drivers, C_hp of 24 units on each gate drawn into the array, a pull-down booster in sf_in, and dsl_en in the clock generator) was built and run through CI on a clean clone (commit "Add the DC servo loop under dsl_en: servo block, C_hp in the array, sf_in's pull-down booster, dsl_en in the clock generator, the loop's model, benches and rows", branch servo-first-cut). The run took about 75 minutes and ended with SIGNOFF FAIL for the channel's configuration, so the channel went back to the netlists before it. With dsl_en low the following rows failed:

- At ss_cold, trimmed_gain read 46.73 dB, trim_step 1.30 dB (code 0 to code 1), code_fall 0.32 dB, model_agreement 0.87 dB and rejection_window_shift 2.60 dB. The 100 Hz gain at code 8 (channel bench) was 46.73 dB against 47.50 dB from the DC steps of the codes bench at the same code, so something slower than the steps moved at ss_cold.
- startup read 10.9 ms at every corner, so some checked node never came within 5 mV of its operating point.
- The planted fault with C_hp on the wrong side was not caught, because servo_fhp did not go from pass to fail under it.

The run's own records, read after it, point to one cause for the first two. In settle the servo joined hp_p and hp_m with no DC path, so at the operating point, which every channel deck takes with settle high, C_hp's plates sat at whatever level Newton gave them, while with dsl_en low the transient then held them at vss. The gates' common mode moved with C_hp's share of their capacitance: at the end of the startup run at tt all four gates sat 143 mV to 147 mV below their operating point (startup bench records), and the pseudo-resistors take seconds to bring them back. At ss_cold, where the input pairs have the least room, that shift is taken to have cost the low codes and the 100 Hz gain, which was not confirmed by a run. The next cut holds hp at vss with dsl_en low in every phase, and gives the joined plates a DC path in settle. The fault was not caught because the servo_loop bench's figures are taken as printed, so a negative f_hp (-0.286 Hz under the fault at tt) met a row with a maximum alone. The row needs a minimum too. At tt, on the same run, the servo's own rows read f_hp 0.288 Hz, a gain shift of 0.093 dB with dsl_en high and 0.035 dB with 300 mV behind 1 MOhm, and a supply current of 3.83 uA, and the settling (3.18 s), the tone that the loop adds (-41.8 dB) and THD with the offset (-35.5 dB) missed their rows. Two findings of that round stand for the next cut. The whole electrode offset reaches the chopper, because the source's time constant with Cin (about 11 us behind 1 MOhm) settles within each 94 us chopper phase. And the integrator's input carries femtoamperes, so every deck with the servo on needs abstol of about 1e-16.
