* core_extract.spice   Cut-down extracted core for the block-run reader
.subckt demod_core in_p in_m out_p out_m p2 p2_b p4 p4_b ch1_b ch2_b vdd vss
X1 sa1 ga1 sa1 vss sky130_fd_pr__nfet_01v8 ad=4.93 pd=34.58 as=98.89 ps=694.17999 w=17 l=5
X2 ga1 vss sky130_fd_pr__cap_mim_m3_1 l=26 w=26
X3 gb2 vss sky130_fd_pr__cap_mim_m3_1
+ l=20 w=10
Cw1 ga1 ga2 2f
Cw2 ch2_b ga1 0.5f
Cw3 gb1 out_m 1.5e-15
Cw4 out_p vss 40f
Cw5 out_p ga2 10f
.ends
