* demod: sf_in, demod_core, sf_out and trim_ladder at codes 0, 8 and 15

* ----------------------------------------------------------------------------
* Settings
* ----------------------------------------------------------------------------

.param gap  = 100n
.param edge = 5n
.param vsig = 5m
.param c0 = 0 c1 = 0 c2 = 0 c3 = 0

* ----------------------------------------------------------------------------
* Supply, bias and code
* ----------------------------------------------------------------------------

vdd   vdd 0 {vdd}
iin   vdd ibi 50n
iout  vdd ibo 50n
ilad  vdd ibl 200n

vt0 t0s 0 {c0*vdd}
vt1 t1s 0 {c1*vdd}
vt2 t2s 0 {c2*vdd}
vt3 t3s 0 {c3*vdd}
rt0 t0s trim0 10k
rt1 t1s trim1 10k
rt2 t2s trim2 10k
rt3 t3s trim3 10k

* ----------------------------------------------------------------------------
* Phases
* ----------------------------------------------------------------------------
* 16 kHz phases, 4 kHz chopping. Each closing edge trails the opening edge
* it must not overlap by one gap.

vp2  p2s  0 pulse(0 {vdd} {62.5u+gap}   {edge} {edge} {62.5u-gap-edge}  250u)
vp4  p4s  0 pulse(0 {vdd} {187.5u+gap}  {edge} {edge} {62.5u-gap-edge}  250u)
vp2b p2bs 0 pulse({vdd} 0 {62.5u+gap}   {edge} {edge} {62.5u-gap-edge}  250u)
vp4b p4bs 0 pulse({vdd} 0 {187.5u+gap}  {edge} {edge} {62.5u-gap-edge}  250u)
vc1b c1bs 0 pulse({vdd} 0 {2*gap}       {edge} {edge} {125u-gap-edge}   250u)
vc2b c2bs 0 pulse({vdd} 0 {125u+2*gap}  {edge} {edge} {125u-gap-edge}   250u)

rp2  p2s  p2    1k
rp4  p4s  p4    1k
rp2b p2bs p2_b  1k
rp4b p4bs p4_b  1k
rc1b c1bs ch1_b 1k
rc2b c2bs ch2_b 1k

* ----------------------------------------------------------------------------
* Chopped OTA output
* ----------------------------------------------------------------------------
* The input common mode is servoed so that sf_in's outputs sit at vcm, as
* cmfb would set it. The 1 F hold freezes the servo after the operating point.

esv  svo 0 vcm cmo 1e3
bcm  cmo 0 v = (v(fp)+v(fm))/2
rsv  svo svf 1G
csv  svf 0 1

vsp  ips svf pulse({-vsig} {vsig} {2*gap} {edge} {edge} {125u-gap-edge} 250u)
vsm  ims svf pulse({vsig} {-vsig} {2*gap} {edge} {edge} {125u-gap-edge} 250u)
rsp  ips ip 10k
rsm  ims im 10k

* ----------------------------------------------------------------------------
* Signal path
* ----------------------------------------------------------------------------

xsfi  ip im fp fm ibi vdd 0 sf_in
xcore fp fm hp hm p2 p2_b p4 p4_b ch1_b ch2_b vdd 0 demod_core
xsfo  hp hm out_p out_m ibo vdd 0 sf_out
xlad  trim0 trim1 trim2 trim3 ibl vcm vdd 0 trim_ladder

cop out_p 0 2p
com out_m 0 2p

* ----------------------------------------------------------------------------
* Runs
* ----------------------------------------------------------------------------
* Five chopping periods for each code, read over the last two. The input
* is +-5 mV a side, so 10 mV differential.

.control
save vcm out_p out_m hp hm fp fm
let codes = vector(3)
let codes[1] = 8
let codes[2] = 15
let k = 0
while k < 3
  if k = 1
    alterparam c3 = 1
    reset
  end
  if k = 2
    alterparam c0 = 1
    alterparam c1 = 1
    alterparam c2 = 1
    reset
  end
  tran 0.2u 1.25m 0 0.5u
  let vdif = v(out_p) - v(out_m)
  let vocm = (v(out_p) + v(out_m))/2
  let vhcm = (v(hp) + v(hm))/2
  meas tran dif   avg vdif from=750u to=1.25m
  meas tran ocm   avg vocm from=750u to=1.25m
  meas tran hcm   avg vhcm from=750u to=1.25m
  meas tran vref  avg v(vcm) from=750u to=1.25m
  meas tran rdend find vdif at=1124.9u
  meas tran rdmid find vdif at=1100u
  let code = codes[k]
  let gdb = 20*log10(dif/10m)
  let settle = 1e6*abs(rdend - rdmid)
  echo "demod_gain_db_c$&code = $&gdb"
  echo "vcm_c$&code = $&vref"
  echo "hold_cm_c$&code = $&hcm"
  echo "out_cm_c$&code = $&ocm"
  echo "readout_settle_uv_c$&code = $&settle"
  let k = k + 1
end
.endc

.end
