* servo_block: servo integrator, fast-settle and output chopper at block level

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------
* Each copy has its own supply, so that its current can be read alone. ib
* comes from a pMOS mirror on that supply, as from the bias block, so a copy
* that stops sinking it also stops drawing it. The mirror's reference branch
* has a supply of its own.

vdda   vdda   0      {vdd}
vddb   vddb   0      {vdd}
vddr   vddr   0      {vdd}
iref   pref   0      50n
xmr    pref   pref   vddr   vddr   sky130_fd_pr__pfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmra   iba    pref   vdda   vdda   sky130_fd_pr__pfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmrb   ibb    pref   vddb   vddb   sky130_fd_pr__pfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
vlo    lo     0      0
vhi    hi     0      {vdd}

* ----------------------------------------------------------------------------
* Copy a: slopes, thresholds and currents
* ----------------------------------------------------------------------------
* The copy starts in settle, is reset for 200 us, is released at 0.7 ms and
* is switched off again at 21.4 ms for the idle current. The input common
* mode follows the supply as the channel's does at codes 8 and 9.

vena   ena    0      pwl(0 {vdd} 10u {vdd} 11u 0 210u 0 211u {vdd} 21.4m {vdd} 21.401m 0)
vsta   sta    0      pwl(0 {vdd} 0.7m {vdd} 0.701m 0)
vstba  stba   0      pwl(0 0 0.7m 0 0.701m {vdd})
vc1a   c1a    0      pulse(0 {vdd} 62.5u  100n 100n 93.65u 250u)
vc1ba  c1ba   0      pulse({vdd} 0 62.5u  100n 100n 93.65u 250u)
vc2a   c2a    0      pulse(0 {vdd} 187.5u 100n 100n 93.65u 250u)
vc2ba  c2ba   0      pulse({vdd} 0 187.5u 100n 100n 93.65u 250u)

* +-20 mV, then a ramp through the fast-settle thresholds with a hold at 0.5 V
vdifa  da     0      pwl(0 0 1m 0 1.01m 20m 8m 20m 8.01m -20m 15m -20m 15.01m 0
+                    17m 0.6 17.2m 0.5 19.2m 0.5 21.2m 0)
vcma   cma    0      {0.59+0.5*(vdd-1.8)}
bopa   opa    0      v=v(cma)+v(da)/2
boma   oma    0      v=v(cma)-v(da)/2
chpa   hpa    0      2.54p
chma   hma    0      2.54p
xa     opa oma hpa hma c1a c1ba c2a c2ba sta stba ena iba vdda 0 servo

* ----------------------------------------------------------------------------
* Copy b: range and settling
* ----------------------------------------------------------------------------
* The preset stands in for seconds of fast-settle ramp, and the input sits
* at its limit in the sense that drives the difference further out. The
* chopper stops after six periods.

vstb   stb    0      pwl(0 {vdd} 20u {vdd} 21u 0)
vstbb  stbb   0      pwl(0 0 20u 0 21u {vdd})
vc1b   c1b    0      pulse(0 {vdd} 62.5u  100n 100n 93.65u 250u 6)
vc1bb  c1bb   0      pulse({vdd} 0 62.5u  100n 100n 93.65u 250u 6)
vc2b   c2b    0      pulse(0 {vdd} 187.5u 100n 100n 93.65u 250u 6)
vc2bb  c2bb   0      pulse({vdd} 0 187.5u 100n 100n 93.65u 250u 6)
vopb   opb    0      {0.34+0.5*(vdd-1.8)}
vomb   omb    0      {0.84+0.5*(vdd-1.8)}
chpb   hpb    0      2.54p
chmb   hmb    0      2.54p
xb     opb omb hpb hmb c1b c1bb c2b c2bb stb stbb hi ibb vddb 0 servo
.ic v(xb.int_p)=1.6 v(xb.int_m)=0.3

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------
* The integrator's input carries femtoamperes, so the current tolerance is
* set far below its default.

.option abstol=1e-16

.control
set num_threads=1
tran 0.5u 22m 0 5u

* f_int and offset from the difference slope at +-20 mV
meas tran dp1 find v(xa.int_p) at=4m
meas tran dm1 find v(xa.int_m) at=4m
meas tran dp2 find v(xa.int_p) at=8m
meas tran dm2 find v(xa.int_m) at=8m
meas tran dp3 find v(xa.int_p) at=11m
meas tran dm3 find v(xa.int_m) at=11m
meas tran dp4 find v(xa.int_p) at=15m
meas tran dm4 find v(xa.int_m) at=15m
let slope_pos = ((dp2-dm2)-(dp1-dm1))/4m
let slope_neg = ((dp4-dm4)-(dp3-dm3))/4m
let gain = (slope_neg-slope_pos)/40m
let servo_fint_mhz = 1e3*gain/(2*pi)
let servo_offset_mv = 1e3*(slope_pos+slope_neg)/2/gain

* fast-settle slope at 0.5 V, against the small-signal f_int
meas tran dp5 find v(xa.int_p) at=17.5m
meas tran dm5 find v(xa.int_m) at=17.5m
meas tran dp6 find v(xa.int_p) at=19m
meas tran dm6 find v(xa.int_m) at=19m
let slope_fast = -((dp6-dm6)-(dp5-dm5))/1.5m
let servo_fint_fast_mhz = 1e3*slope_fast/(2*pi*0.5)
let servo_fint_ratio = servo_fint_fast_mhz/servo_fint_mhz

* fast-settle thresholds on the ramp
meas tran t_on  when v(xa.fast)=0.9 rise=1
meas tran t_off when v(xa.fast)=0.9 fall=1
meas tran servo_fast_on_v  find v(da) at=t_on
meas tran servo_fast_off_v find v(da) at=t_off

* range and settling of copy b, ch1 closing at 1.3125 ms
meas tran hp_ch1 find v(hpb) at=1.40m
meas tran hm_ch1 find v(hmb) at=1.40m
meas tran hp_ch2 find v(hpb) at=1.275m
meas tran hm_ch2 find v(hmb) at=1.275m
let servo_range_v = ((hp_ch1-hm_ch1)-(hp_ch2-hm_ch2))/2
meas tran t_hp when v(hpb)=hp_ch1-1m rise=last from=1.3125m to=1.40m
meas tran t_hm when v(hmb)=hm_ch1+1m fall=last from=1.3125m to=1.40m
let t_last = (t_hp gt t_hm)*t_hp + (t_hp le t_hm)*t_hm
let servo_settle_us = (t_last-1.3125m)*1e6

* currents
meas tran i_on  avg i(vdda) from=12m to=15m
meas tran i_off avg i(vdda) from=21.7m to=22m
let servo_idd_ua = -i_on*1e6
let servo_idd_off_ua = -i_off*1e6

print servo_fint_mhz servo_fint_fast_mhz servo_fint_ratio servo_offset_mv
print servo_range_v servo_settle_us servo_idd_ua servo_idd_off_ua
.endc

.end
