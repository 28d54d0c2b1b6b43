* cmreject.sp   OTA output common mode against input common mode
* ----------------------------------------------------------------------------

.include ../spice/luzpar.spice
.include trim_code.spice

.param code = 8

* ----------------------------------------------------------------------------
* Supply, bias and held phases
* ----------------------------------------------------------------------------

vdd        vdd       0      {vdd}
iibias     vdd       ibias  100n

vch1       ch1       0      {vdd}
vch1_b     ch1_b     0      0
vch2       ch2       0      0
vch2_b     ch2_b     0      {vdd}
vp2        p2        0      {vdd}
vp2_b      p2_b      0      0
vp4        p4        0      0
vp4_b      p4_b      0      {vdd}
vsettle    settle    0      0
vsettle_b  settle_b  0      {vdd}

* ----------------------------------------------------------------------------
* Input common mode, channel and load
* ----------------------------------------------------------------------------

* 50 mV of amplitude on both 100 kOhm sources, so every figure below reads
* directly in mV for 100 mVpp of input common mode.
vin        src       0      dc {vdd/2} ac 50m
rsrc_p     src       in_p   100k
rsrc_m     src       in_m   100k

xcore in_p in_m out_p out_m ch1 ch1_b ch2 ch2_b p2 p2_b p4 p4_b settle settle_b
+ trim0 trim1 trim2 trim3 ibias vdd 0 luzpar_core

cload_p    out_p     0      2p
cload_m    out_m     0      2p

* The slow cmfb path's node int starts inside its span (see the check
* after op).
.nodeset v(xcore.xcmfb.int)=0.45

.control
set num_threads=1
save v(xcore.ota_p) v(xcore.ota_m) v(xcore.gn_p) v(xcore.gn_m) v(xcore.vcm) v(xcore.vcmfb) v(xcore.xcmfb.avg) v(xcore.xcmfb.int)

op
let ota_cm_level = (v(xcore.ota_p) + v(xcore.ota_m)) / 2
let rep_err_mv = 1e3 * (v(xcore.xcmfb.avg) - v(xcore.vcm))
let int_v = v(xcore.xcmfb.int)
echo "ota_cm_v = $&ota_cm_level"
echo "rep_err_mv = $&rep_err_mv"

* When Newton fails, ngspice reports a short transient as the operating
* point, with the slow path's node int still near 0 V. Such a point fails
* the run.
if abs(rep_err_mv) > 20 or int_v < 0.15 or int_v > 0.8
  echo "ERROR: cmreject operating point off the slow path's span"
  quit 1
end

* ----------------------------------------------------------------------------
* Amplitudes at the mains frequencies
* ----------------------------------------------------------------------------
* A measure that finds no point leaves its old value behind, so each figure
* is checked against the frequency grid before it is printed.

ac lin 11 50 60
let ota_cm = 1e3 * mag((v(xcore.ota_p) + v(xcore.ota_m)) / 2)
let gate_cm = 1e3 * mag((v(xcore.gn_p) + v(xcore.gn_m)) / 2)
let avg_cm = 1e3 * mag(v(xcore.xcmfb.avg))
let vcmfb_cm = 1e3 * mag(v(xcore.vcmfb))
let vcm_cm = 1e3 * mag(v(xcore.vcm))
if length(frequency) <> 11
  echo "ERROR: cmreject expected 11 frequencies"
  quit 1
end
if abs(frequency[0] - 50) > 1e-6 or abs(frequency[10] - 60) > 1e-6
  echo "ERROR: cmreject frequency grid is not 50 Hz and 60 Hz"
  quit 1
end

let ota_cm_50 = ota_cm[0]
let ota_cm_60 = ota_cm[10]
let gate_cm_50 = gate_cm[0]
let avg_cm_50 = avg_cm[0]
let vcmfb_cm_50 = vcmfb_cm[0]
let vcm_cm_50 = vcm_cm[0]
let vcm_cm_60 = vcm_cm[10]
echo "ota_cm_mv_50hz = $&ota_cm_50"
echo "ota_cm_mv_60hz = $&ota_cm_60"
echo "gate_cm_mv_50hz = $&gate_cm_50"
echo "avg_cm_mv_50hz = $&avg_cm_50"
echo "vcmfb_cm_mv_50hz = $&vcmfb_cm_50"
echo "vcm_cm_mv_50hz = $&vcm_cm_50"
echo "vcm_cm_mv_60hz = $&vcm_cm_60"
.endc
.end
