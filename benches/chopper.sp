* chopper.sp   Input chopper on-resistance and charge injection

* ---------------------------------------------------------------------------
* Supply, phases and input
* ---------------------------------------------------------------------------

vdd     vdd     0  {vdd}
vss     vss     0  0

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

xdut in_p in_m out_p out_m ch1 ch1_b ch2 ch2_b vss vdd vdd vss chopper_in

* Cin as two 5 pF MIM halves per side, to OTA gates held at a fixed bias
xcin_pn out_p gate_p sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcin_pp out_p gate_p sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcin_mn out_m gate_m sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcin_mp out_m gate_m sky130_fd_pr__cap_mim_m3_1 w=50 l=50
vgate_p gate_p  0  0.9
vgate_m gate_m  0  0.9

* ---------------------------------------------------------------------------
* On-resistance copy, 1 mV across each switch
* ---------------------------------------------------------------------------

xron rin rin rout_p rout_m ron_ch1 ron_ch1b ron_ch2 ron_ch2b vss vdd vdd vss chopper_in

vron_in  rin      0  {vdd/2}
eron     rout     0  rin 0 1
vprobe_p rout     rout_p  1m
vprobe_m rout     rout_m  1m
vron1    ron_ch1  0  {vdd}
vron1b   ron_ch1b 0  0
vron2    ron_ch2  0  0
vron2b   ron_ch2b 0  {vdd}

* ---------------------------------------------------------------------------
* Measurements
* ---------------------------------------------------------------------------

.control
op
* Values kept as variables, because each analysis makes a new plot
let supply = v(vdd)
let vcm    = supply / 2
let lo     = vcm - 0.3
let hi     = vcm + 0.3
set supply = "$&supply"
set vcm    = "$&vcm"
set lo     = "$&lo"
set hi     = "$&hi"

* ch1 closed, then ch2 closed
dc vron_in $lo $hi 1m
let ron_ch1_p = 1m / mag(vprobe_p#branch)
let ron_ch1_m = 1m / mag(vprobe_m#branch)
let sweep_ch1 = v(rin)

alter vron1  dc=0
alter vron1b dc=$supply
alter vron2  dc=$supply
alter vron2b dc=0
dc vron_in $lo $hi 1m
let ron_ch2_p = 1m / mag(vprobe_p#branch)
let ron_ch2_m = 1m / mag(vprobe_m#branch)

* Worst path, over vdd/2 +-10 mV and over +-0.3 V of electrode offset
let ron_ch1_p = dc1.ron_ch1_p
let ron_ch1_m = dc1.ron_ch1_m
let ron_all = ron_ch1_p
let ron_all = ron_all * (ron_all ge ron_ch1_m) + ron_ch1_m * (ron_all lt ron_ch1_m)
let ron_all = ron_all * (ron_all ge ron_ch2_p) + ron_ch2_p * (ron_all lt ron_ch2_p)
let ron_all = ron_all * (ron_all ge ron_ch2_m) + ron_ch2_m * (ron_all lt ron_ch2_m)
let narrow  = mag(dc1.sweep_ch1 - $vcm) le 10.5m
let chopper_ron_kohm      = vecmax(ron_all * narrow) / 1e3
let chopper_ron_wide_kohm = vecmax(ron_all) / 1e3
print chopper_ron_kohm chopper_ron_wide_kohm

* Charge into Cin over 50 ns from each chopper edge
tran 1n 30u 0 0.2u
let q_p1 = -1
let q_m1 = -1
let q_p2 = -1
let q_m2 = -1
meas tran q_p1 integ i(vgate_p) from=10u    to=10.06u
meas tran q_m1 integ i(vgate_m) from=10u    to=10.06u
meas tran q_p2 integ i(vgate_p) from=20u    to=20.06u
meas tran q_m2 integ i(vgate_m) from=20u    to=20.06u
let missing = (q_p1 eq -1) + (q_m1 eq -1) + (q_p2 eq -1) + (q_m2 eq -1)
let q_side_1 = mag(q_p1)
let q_side_2 = mag(q_m1)
let q_side_3 = mag(q_p2)
let q_side_4 = mag(q_m2)
let q_diff_1 = mag(q_p1 - q_m1)
let q_diff_2 = mag(q_p2 - q_m2)
compose q_side values $&q_side_1 $&q_side_2 $&q_side_3 $&q_side_4
compose q_diff values $&q_diff_1 $&q_diff_2
let chopper_injection_fc      = vecmax(q_side) * 1e15
let chopper_injection_diff_fc = vecmax(q_diff) * 1e15
let chopper_missing_measures  = missing

print chopper_injection_fc chopper_injection_diff_fc chopper_missing_measures
.endc

.end
