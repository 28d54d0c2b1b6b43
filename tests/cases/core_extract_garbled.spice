* core_extract_garbled.spice   Extracted core with an unreadable capacitor
.subckt demod_core in_p in_m out_p out_m p2 p2_b p4 p4_b ch1_b ch2_b vdd vss
X2 ga1 vss sky130_fd_pr__cap_mim_m3_1 l=26 w=26
Cw1 ga1 ga2 two_femto
.ends
