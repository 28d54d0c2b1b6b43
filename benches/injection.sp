* injection: charge that the drawn chopper injects into a balanced Cin load

* ---------------------------------------------------------------------------
* Supply, phases and input
* ---------------------------------------------------------------------------

vdd     vdd     0  {vdd}

* ch1 opens at 10 us and ch2 closes 10 ns later, then back at 20 us
vch1    ch1_src   0  pwl(0 {vdd} 10u {vdd} 10.001u 0 20.01u 0 20.011u {vdd})
vch1b   ch1b_src  0  pwl(0 0 10u 0 10.001u {vdd} 20.01u {vdd} 20.011u 0)
vch2    ch2_src   0  pwl(0 0 10.01u 0 10.011u {vdd} 20u {vdd} 20.001u 0)
vch2b   ch2b_src  0  pwl(0 {vdd} 10.01u {vdd} 10.011u 0 20u 0 20.001u {vdd})
rch1    ch1_src   ch1    1k
rch1b   ch1b_src  ch1_b  1k
rch2    ch2_src   ch2    1k
rch2b   ch2b_src  ch2_b  1k

* Electrode sources at vdd/2
vin_p   src_p   0  {vdd/2}
vin_m   src_m   0  {vdd/2}
rsrc_p  src_p   in_p  100k
rsrc_m  src_m   in_m  100k

* ---------------------------------------------------------------------------
* Chopper and Cin load
* ---------------------------------------------------------------------------
* Cin as two 5 pF MIM halves a side, to gates held at a fixed bias whose
* currents give the charge. The settle short stays open.

xdut in_p in_m out_p out_m ch1 ch1_b ch2 ch2_b 0 vdd vdd 0 chopper_in

xcin_pn out_p gate_p sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcin_pp out_p gate_p sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcin_mn out_m gate_m sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcin_mp out_m gate_m sky130_fd_pr__cap_mim_m3_1 w=50 l=50
vgate_p gate_p  0  0.9
vgate_m gate_m  0  0.9

* ---------------------------------------------------------------------------
* Measurements
* ---------------------------------------------------------------------------
* Charge into each side over 60 ns from each chopper edge pair

.control
tran 1n 30u 0 0.2u
let q_p1 = -1
let q_m1 = -1
let q_p2 = -1
let q_m2 = -1
meas tran q_p1 integ i(vgate_p) from=10u to=10.06u
meas tran q_m1 integ i(vgate_m) from=10u to=10.06u
meas tran q_p2 integ i(vgate_p) from=20u to=20.06u
meas tran q_m2 integ i(vgate_m) from=20u to=20.06u
let injection_missing = (q_p1 eq -1) + (q_m1 eq -1) + (q_p2 eq -1) + (q_m2 eq -1)
let q_side_1 = mag(q_p1)
let q_side_2 = mag(q_m1)
let q_side_3 = mag(q_p2)
let q_side_4 = mag(q_m2)
let q_diff_1 = mag(q_p1 - q_m1)
let q_diff_2 = mag(q_p2 - q_m2)
compose q_side values $&q_side_1 $&q_side_2 $&q_side_3 $&q_side_4
compose q_diff values $&q_diff_1 $&q_diff_2
let injection_fc      = vecmax(q_side) * 1e15
let injection_diff_fc = vecmax(q_diff) * 1e15
print injection_fc injection_diff_fc injection_missing
.endc

.end
