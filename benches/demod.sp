* demod: sf_in, demod_core, sf_out and trim_ladder, gain curve and THD
* ----------------------------------------------------------------------------
* Each code runs from its own operating point. For the gain curve the input
* is a chopped DC step of +-5 mV a side, read after two read-outs. For THD at
* codes 0, 8 and 15 the chopped envelope is a sine of 45 mV a side, held for
* one track phase per sample, eight samples a period after one discarded first sample.
* The hold nodes are read at the end of each read phase, so the DFT of the
* eight differential readings gives the DTPA transfer curve's harmonics
* without any filter in the way.

* ----------------------------------------------------------------------------
* Settings
* ----------------------------------------------------------------------------

.param edge  = 5n
.param ramp  = 2u
.param vstep = 5m
.param amp   = 45m
.param gstep = 1
.param gsine = 0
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
* 16 kHz clock, 4 kHz chopping. p2 and p4 last one clock period. ch1 is high
* from the start of p2 to the middle of p3, ch2 from the start of p4 to the
* middle of p1, so read and boost start on the same edge.

vp2  p2x  0 pulse(0 {vdd} 62.5u  {edge} {edge} {62.5u-edge}  250u)
vp4  p4x  0 pulse(0 {vdd} 187.5u {edge} {edge} {62.5u-edge}  250u)
vp2b p2bx 0 pulse({vdd} 0 62.5u  {edge} {edge} {62.5u-edge}  250u)
vp4b p4bx 0 pulse({vdd} 0 187.5u {edge} {edge} {62.5u-edge}  250u)
vc1b c1bs 0 pulse({vdd} 0 62.5u  {edge} {edge} {93.75u-edge} 250u)
vc2b c2bs 0 pulse({vdd} 0 187.5u {edge} {edge} {93.75u-edge} 250u)

* Every track and read switch is closed for the first microsecond, so the
* operating point puts each floating gate and hold node at its track level.
* Left floating, the gates start near 0.9 V, and sf_in, which sinks only
* 50 nA, needs several track phases to pull them down.
vp2i  p2s  p2x  pwl(0 {vdd}  1u {vdd}  {1u+edge} 0)
vp4i  p4s  p4x  pwl(0 {vdd}  1u {vdd}  {1u+edge} 0)
vp2bi p2bs p2bx pwl(0 {-vdd} 1u {-vdd} {1u+edge} 0)
vp4bi p4bs p4bx pwl(0 {-vdd} 1u {-vdd} {1u+edge} 0)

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
* The signal changes sign as each track phase starts, as the chopper does.

esv  svo 0 vcm cmo 1e3
bcm  cmo 0 v = (v(fp)+v(fm))/2
rsv  svo svf 1G
csv  svf 0 1

* DC step, +vstep on side p in every track phase
vstp ips1 svf pulse({-gstep*vstep} {gstep*vstep} 62.5u {ramp} {ramp} {125u-ramp} 250u)
vstm ims1 svf pulse({gstep*vstep} {-gstep*vstep} 62.5u {ramp} {ramp} {125u-ramp} 250u)

* stepped sine, sample k held from 62.5 us + k 125 us, sample 0 is discarded
.param root = 0.70710678
.param s0 = {-gsine*amp*root}
.param s1 = 0
.param s2 = {gsine*amp*root}
.param s3 = {gsine*amp}
.param s4 = {gsine*amp*root}
.param s5 = 0
.param s6 = {-gsine*amp*root}
.param s7 = {-gsine*amp}
.param s8 = {-gsine*amp*root}
vsnp ips ips1 pwl(0 {s0} 187.5u {s0} {187.5u+ramp} {-s1} 312.5u {-s1} {312.5u+ramp} {s2}
+ 437.5u {s2} {437.5u+ramp} {-s3} 562.5u {-s3} {562.5u+ramp} {s4} 687.5u {s4} {687.5u+ramp} {-s5}
+ 812.5u {-s5} {812.5u+ramp} {s6} 937.5u {s6} {937.5u+ramp} {-s7} 1062.5u {-s7} {1062.5u+ramp} {s8})
vsnm ims ims1 pwl(0 {-s0} 187.5u {-s0} {187.5u+ramp} {s1} 312.5u {s1} {312.5u+ramp} {-s2}
+ 437.5u {-s2} {437.5u+ramp} {s3} 562.5u {s3} {562.5u+ramp} {-s4} 687.5u {-s4} {687.5u+ramp} {s5}
+ 812.5u {s5} {812.5u+ramp} {-s6} 937.5u {-s6} {937.5u+ramp} {s7} 1062.5u {s7} {1062.5u+ramp} {-s8})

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

.control
save vcm out_p out_m hp hm fp fm

* input step and sine amplitude, a side
let step = 5m
let swing = 45m
alterparam vstep = $&step
alterparam amp = $&swing

* gain curve over the 16 codes
let code = 0
while code < 16
  let bit0 = code - 2*floor(code/2)
  let bit1 = floor(code/2) - 2*floor(code/4)
  let bit2 = floor(code/4) - 2*floor(code/8)
  let bit3 = floor(code/8)
  alterparam c0 = $&bit0
  alterparam c1 = $&bit1
  alterparam c2 = $&bit2
  alterparam c3 = $&bit3
  reset
  tran 0.5u 375u 0 1u
  let vout = v(out_p) - v(out_m)
  let vhold = v(hp) - v(hm)
  let vtrack = v(fp) - v(fm)
  meas tran dout find vout at=374u
  meas tran dhold find vhold at=374u
  meas tran dtrack find vtrack at=124u
  meas tran vref find v(vcm) at=374u
  let gdb = 20*log10(dout/(2*step))
  let bdb = 20*log10(dhold/dtrack)
  echo "gain_db_c$&code = $&gdb"
  echo "boost_db_c$&code = $&bdb"
  echo "vcm_c$&code = $&vref"
  let code = code + 1
end

* THD at 45 mV a side, codes 0, 8 and 15
alterparam gstep = 0
alterparam gsine = 1
foreach code 0 8 15
  let bit0 = $code - 2*floor($code/2)
  let bit1 = floor($code/2) - 2*floor($code/4)
  let bit2 = floor($code/4) - 2*floor($code/8)
  let bit3 = floor($code/8)
  alterparam c0 = $&bit0
  alterparam c1 = $&bit1
  alterparam c2 = $&bit2
  alterparam c3 = $&bit3
  reset
  tran 0.5u 1250u 0 1u
  let vout = v(out_p) - v(out_m)

  let reading = vector(8)
  let k = 0
  while k < 8
    let when = 374u + 125u*k
    meas tran dk find vout at=$&when
    let reading[k] = dk
    let k = k + 1
  end

  let phase = 2*pi*vector(8)/8
  let h1 = 8*sqrt(mean(reading*cos(phase))^2 + mean(reading*sin(phase))^2)
  let h2 = 8*sqrt(mean(reading*cos(2*phase))^2 + mean(reading*sin(2*phase))^2)
  let h3 = 8*sqrt(mean(reading*cos(3*phase))^2 + mean(reading*sin(3*phase))^2)
  let h4 = 4*abs(mean(reading*cos(4*phase)))
  let thd = 20*log10(sqrt(h2^2 + h3^2 + h4^2)/h1)
  let g45 = 20*log10(h1/(8*swing))
  echo "thd_db_c$code = $&thd"
  echo "gain45_db_c$code = $&g45"
end
.endc

.end
