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
     - See section 3.
   * - R2
     - A plain CMFB closes its loop through the varactor-loaded sf_in pole and has about 2 degrees of margin at ff_hot.
     - Blocks cmloop_pm
     - cmfb senses the OTA outputs through replica followers that carry no varactor.
     - cmloop bench at every corner
     - See section 3.
   * - R3
     - A lone pMOS read switch cannot pass the boosted gate near 0.7 V at ss_cold.
     - Blocks function and trim rows
     - Track and read switches are transmission gates.
     - channel and codes benches, demod block bench at codes 0 and 15
     - See section 3.
   * - R4
     - At ss_cold and the top codes the OTA output sits at 1.2 V to 1.3 V and the pMOS side runs out of headroom.
     - Risks trim and THD rows
     - sf_in uses nfet_01v8_lvt for a low Vgs, the track switch is a transmission gate, and the top tap is capped.
     - codes bench at every corner, headroom run
     - See section 3.
   * - R5
     - Sixteen codes in one run at 12 ms each exceed the 30 minute limit of one run.
     - Risks trim rows by a time-out
     - Each code gets 2 ms, and every bench's length is planned.
     - CPU time of the channel bench at tt, CI time on a clean clone
     - See section 3.
   * - R6
     - The default GMIN of 1e-12 S moves the pseudo-resistor nodes by about 200 mV and slows their settling to seconds.
     - Risks startup and gain rows
     - gmin = 1e-15 in every simulation, set once in the sign-off configuration.
     - startup bench at every corner
     - See section 3.
   * - R7
     - The nMOS input and cascode share Vgs_n, which is 0.25 V to 0.30 V at ff_hot in weak inversion.
     - Risks OTA gain
     - The nMOS pair runs in moderate inversion, Vgs_n of at least 0.35 V at ff_hot.
     - headroom run, loop bench DC gain at ff_hot
     - See section 3.
   * - R8
     - res_high_po and the gain curve both grow at ss_cold, so a 0.7 dB step at tt becomes 0.86 dB.
     - Risks trim_step
     - Largest step at tt planned at 0.6 dB, ladder on a varactor-threshold replica.
     - codes bench at every corner
     - See section 3.
   * - R9
     - Track capacitance and follower gm spread by 2.3 over codes and temperature, against a window of 1.75.
     - Costs noise margin
     - The window is held at the mid code, and the noise estimate takes the worst of codes 0, 8 and 15.
     - sfin_bw bench at every corner, noise bench
     - See section 3.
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
     - See section 3.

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
     - See section 3.
   * - S2
     - With 1 ms allowed to settle, the offset bench would read its zero while settle still shorts the OTA, which hides the chopper's offset.
     - Every measuring window starts after settle has fallen, and the measurement code fails when settle is high inside its window.
     - offset, channel, codes, trim and zin benches
     - See section 3.
   * - S3
     - Choosing a new code at each corner's temperature and supply removes all drift, so a code fixed at test is never checked over 0 C to 70 C and 1.62 V to 1.98 V.
     - The trim bench chooses the code at 27 C and 1.8 V on the corner's process, then measures the part with that code at the corner's own temperature and supply.
     - trim bench at every corner
     - See section 3.
