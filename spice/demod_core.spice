* ----------------------------------------------------------------------------
* demod_core.spice   Four DTPA varactors with track, boost and read switches
* ----------------------------------------------------------------------------

.subckt demod_core in_p in_m out_p out_m p2 p2_b p4 p4_b ch1_b ch2_b vdd vss

* ----------------------------------------------------------------------------
* Varactors
* ----------------------------------------------------------------------------
* Four equal units each, placed as one common centroid for pair A and one
* for pair B. L = 5 keeps overlap small against the boosted capacitance.
* 272 um a varactor sets sf_in's bandwidth near 21 kHz at the mid code.

* A1: tracks in_p in p2, boosted while ch2 is high, read to out_p in p4
xva1a sa1 ga1 sa1 vss sky130_fd_pr__nfet_01v8 w=68 l=5 as=19.72 ad=19.72 ps=136.58 pd=136.58
xva1b sa1 ga1 sa1 vss sky130_fd_pr__nfet_01v8 w=68 l=5 as=19.72 ad=19.72 ps=136.58 pd=136.58
xva1c sa1 ga1 sa1 vss sky130_fd_pr__nfet_01v8 w=68 l=5 as=19.72 ad=19.72 ps=136.58 pd=136.58
xva1d sa1 ga1 sa1 vss sky130_fd_pr__nfet_01v8 w=68 l=5 as=19.72 ad=19.72 ps=136.58 pd=136.58

* A2: tracks in_m in p4, boosted while ch1 is high, read to out_p in p2
xva2a sa2 ga2 sa2 vss sky130_fd_pr__nfet_01v8 w=68 l=5 as=19.72 ad=19.72 ps=136.58 pd=136.58
xva2b sa2 ga2 sa2 vss sky130_fd_pr__nfet_01v8 w=68 l=5 as=19.72 ad=19.72 ps=136.58 pd=136.58
xva2c sa2 ga2 sa2 vss sky130_fd_pr__nfet_01v8 w=68 l=5 as=19.72 ad=19.72 ps=136.58 pd=136.58
xva2d sa2 ga2 sa2 vss sky130_fd_pr__nfet_01v8 w=68 l=5 as=19.72 ad=19.72 ps=136.58 pd=136.58

* B1: tracks in_m in p2, boosted while ch2 is high, read to out_m in p4
xvb1a sb1 gb1 sb1 vss sky130_fd_pr__nfet_01v8 w=68 l=5 as=19.72 ad=19.72 ps=136.58 pd=136.58
xvb1b sb1 gb1 sb1 vss sky130_fd_pr__nfet_01v8 w=68 l=5 as=19.72 ad=19.72 ps=136.58 pd=136.58
xvb1c sb1 gb1 sb1 vss sky130_fd_pr__nfet_01v8 w=68 l=5 as=19.72 ad=19.72 ps=136.58 pd=136.58
xvb1d sb1 gb1 sb1 vss sky130_fd_pr__nfet_01v8 w=68 l=5 as=19.72 ad=19.72 ps=136.58 pd=136.58

* B2: tracks in_p in p4, boosted while ch1 is high, read to out_m in p2
xvb2a sb2 gb2 sb2 vss sky130_fd_pr__nfet_01v8 w=68 l=5 as=19.72 ad=19.72 ps=136.58 pd=136.58
xvb2b sb2 gb2 sb2 vss sky130_fd_pr__nfet_01v8 w=68 l=5 as=19.72 ad=19.72 ps=136.58 pd=136.58
xvb2c sb2 gb2 sb2 vss sky130_fd_pr__nfet_01v8 w=68 l=5 as=19.72 ad=19.72 ps=136.58 pd=136.58
xvb2d sb2 gb2 sb2 vss sky130_fd_pr__nfet_01v8 w=68 l=5 as=19.72 ad=19.72 ps=136.58 pd=136.58

* ----------------------------------------------------------------------------
* Gate capacitors
* ----------------------------------------------------------------------------
* One MIM capacitor on each floating gate, about 12% of the varactor's Cox.
* It holds the boost near 11 dB at the top of the curve, so the code that
* gives 48 dB sits where the gain curve is flat rather than on the steep
* weak-inversion part, and it dilutes the varactor's nonlinearity.

xca1 ga1 vss sky130_fd_pr__cap_mim_m3_1 w=26 l=26
xca2 ga2 vss sky130_fd_pr__cap_mim_m3_1 w=26 l=26
xcb1 gb1 vss sky130_fd_pr__cap_mim_m3_1 w=26 l=26
xcb2 gb2 vss sky130_fd_pr__cap_mim_m3_1 w=26 l=26

* ----------------------------------------------------------------------------
* Source and drain drivers
* ----------------------------------------------------------------------------
* Each pair is an inverter on the boost clock's complement. Pull-up wide
* enough to empty the channel within a few microseconds.

xua1 sa1 ch2_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xda1 sa1 ch2_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xua2 sa2 ch1_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xda2 sa2 ch1_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xub1 sb1 ch2_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xdb1 sb1 ch2_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xub2 sb2 ch1_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xdb2 sb2 ch1_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58

* ----------------------------------------------------------------------------
* Track switches
* ----------------------------------------------------------------------------
* Minimum transmission gates, because their junctions and overlap load the
* floating gate. sf_in's 1/gm dominates the track resistance anyway.
* Every pMOS of the track and read switches is hvt. Off with its gate at
* vdd, a standard pMOS leaks in weak inversion once a boosted gate or a hold
* node nears vdd, and at ff_hot and the top code that drained about 0.5 nA
* from each and cost 1.57 dB.

xtna1 in_p p2   ga1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xtpa1 in_p p2_b ga1 vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xtna2 in_m p4   ga2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xtpa2 in_m p4_b ga2 vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xtnb1 in_m p2   gb1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xtpb1 in_m p2_b gb1 vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xtnb2 in_p p4   gb2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xtpb2 in_p p4_b gb2 vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* ----------------------------------------------------------------------------
* Read switches
* ----------------------------------------------------------------------------
* Transmission gates, because a lone pMOS is below threshold at the boosted
* gate level. Minimum size for the same reason as the track switches.

xrna1 ga1 p4   out_p vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xrpa1 ga1 p4_b out_p vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xrna2 ga2 p2   out_p vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xrpa2 ga2 p2_b out_p vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xrnb1 gb1 p4   out_m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xrpb1 gb1 p4_b out_m vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xrnb2 gb2 p2   out_m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xrpb2 gb2 p2_b out_m vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

.ends demod_core
