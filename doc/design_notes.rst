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

1.2 Demodulator path
--------------------

**Varactor terminals swapped.** The first varactors had gate and drain exchanged (the kit's order is d g s b), so the gain read about -23 dB and the boosted level sat at 1.4 V for every vcm. The varactor is now connected as source, gate, source, vss.

**sf_in bandwidth twice too wide.** With 240 um varactors sf_in reached 41.5 kHz at the mid common mode. Each varactor is now 500 um wide (four units of 125 um), which gives 20.1 kHz (sfin_bw bench, schematic, tt).

**No tap could reach the low common modes.** In the kit's models the useful track common mode is about 0.26 V to 0.54 V at tt, below the Vgs of any diode at 200 nA (0.38 V to 0.53 V). The ladder now hangs across the diode, so every tap is a fixed fraction of the diode's Vgs and follows the varactor threshold, while resistor ratios set the fractions.

**No room for an nfet_01v8 output follower.** At code 0 and ss_cold the hold node sits near 0.43 V while an nfet_01v8 needs about 0.47 V of Vgs. sf_out uses a wide nfet_01v8_lvt follower above a deep weak-inversion sink.
