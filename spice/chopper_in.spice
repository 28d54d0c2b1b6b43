* ---------------------------------------------------------------------------
* chopper_in.spice   Transmission-gate input chopper
* ---------------------------------------------------------------------------

.subckt chopper_in in_p in_m out_p out_m ch1 ch1_b ch2 ch2_b settle settle_b vdd vss

* ch1 path, straight
* Width 6 keeps Ron below 20 kOhm at ss_cold, where each device has only
* about 0.81 V of gate drive. Equal n and p widths cancel the overlap
* feedthrough of the complementary gate edges.
xn1 in_p ch1   out_p vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 as=1.74 ad=1.74 ps=12.58 pd=12.58
xp1 in_p ch1_b out_p vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 as=1.74 ad=1.74 ps=12.58 pd=12.58
xn2 in_m ch1   out_m vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 as=1.74 ad=1.74 ps=12.58 pd=12.58
xp2 in_m ch1_b out_m vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 as=1.74 ad=1.74 ps=12.58 pd=12.58

* ch2 path, crossed
xn3 in_p ch2   out_m vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 as=1.74 ad=1.74 ps=12.58 pd=12.58
xp3 in_p ch2_b out_m vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 as=1.74 ad=1.74 ps=12.58 pd=12.58
xn4 in_m ch2   out_p vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 as=1.74 ad=1.74 ps=12.58 pd=12.58
xp4 in_m ch2_b out_p vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 as=1.74 ad=1.74 ps=12.58 pd=12.58

* Plate short while settle is high
* The OTA gates keep the charge that they hold when settle falls. With the
* plates joined, that charge holds no sample of the input, so the OTA output
* starts with no differential DC, which would otherwise decay only through
* the pseudo-resistors over seconds. The chopper still drives the plates
* through the source resistance, so Ron must be far below 200 kOhm: 40 um
* gives about 6 kOhm at ss_cold, where 1 um left 55% of the input stored.
xsn out_p settle   out_m vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 as=11.6 ad=11.6 ps=80.58 pd=80.58
xsp out_p settle_b out_m vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 as=11.6 ad=11.6 ps=80.58 pd=80.58

.ends chopper_in
