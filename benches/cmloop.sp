* cmloop.sp   Common-mode loop gain through cmfb and replicas

* ---------------------------------------------------------------------------
* Supplies and bias
* ---------------------------------------------------------------------------

vdd     vdd      0      {vdd}
vota    vdd_ota  vdd    0
vvcm    vcm      0      0.6
vset    settle   0      0
vsetb   settle_b 0      {vdd}
iib     0        ibias  100n
vlad    ib_lad   0      0.9
vsfo    ib_sfout 0      0.9

xbias   ibias ib_sfin ib_sfout ib_lad vbn vbp vbc vdd 0 bias
xota    gn_p gp_p gn_m gp_m o_p o_m vcmfb settle settle_b vbn vbp vbc vdd_ota 0 ota
xcmfb   o_p o_m vcm vcmfb_c settle settle_b vbn vbp vdd 0 cmfb
xsfin   o_p o_m sf_p sf_m ib_sfin vdd 0 sf_in

* ---------------------------------------------------------------------------
* Input side, chopper in one phase
* ---------------------------------------------------------------------------

* 100 kOhm sources, chopper closed in ch1, and the capacitor network
vinc    inc      0      {vdd/2}
vch1    ch1      0      {vdd}
vch1b   ch1_b    0      0
vch2    ch2      0      0
vch2b   ch2_b    0      {vdd}
rsp     inc      in_p   100k
rsm     inc      in_m   100k

xchop   in_p in_m cp cm ch1 ch1_b ch2 ch2_b settle settle_b vdd 0 chopper_in
xcaps   cp cm gn_p gp_p gn_m gp_m o_p o_m 0 cap_array

* ---------------------------------------------------------------------------
* Loop break
* ---------------------------------------------------------------------------

* Series voltage and shunt current injection at the cmfb output, combined
* afterwards as the general feedback theorem gives.
vic     vcmfb    vcmfb_c dc 0 ac 1
iic     0        vcmfb_c dc 0 ac 0

* varactor tracking on sf_in
xvarp   0 sf_p 0 0 sky130_fd_pr__nfet_01v8 w=300 l=5 as=87 ad=87 ps=600.58 pd=600.58
xvarm   0 sf_m 0 0 sky130_fd_pr__nfet_01v8 w=300 l=5 as=87 ad=87 ps=600.58 pd=600.58

* Newton alone found no operating point at ss_cold and fell back to a
* short transient that leaves int near 0 V. The nodeset starts int inside
* its span, and the check after op fails any point off it.
.nodeset v(xcmfb.int)=0.45

.control
save v(vcmfb) v(vcmfb_c) vic#branch v(sf_p) v(sf_m) v(o_p) v(o_m) v(xcmfb.avg) v(xcmfb.int)
op
let sf_in_cm_err_mv = 1e3*((v(sf_p)+v(sf_m))/2 - 0.6)
print sf_in_cm_err_mv

* slow path operating point
* When Newton fails, ngspice reports a short transient as the operating
* point, with int still near 0 V. The replica average must sit on vcm and
* int inside its span, or the run fails.
let rep_err_mv = 1e3 * (v(xcmfb.avg) - 0.6)
let int_v = v(xcmfb.int)
print rep_err_mv int_v
if abs(rep_err_mv) > 20 or int_v < 0.15 or int_v > 0.8
  echo "ERROR: cmloop operating point off the slow path's span"
  quit 1
end

* voltage injection
ac dec 20 10 1g
let vx1 = v(vcmfb_c)
let vy1 = v(vcmfb)

* cmfb transfer from the output common mode to vcmfb. The fast path alone
* is flat from a few kHz to about 100 kHz, so the slow path crosses it where
* the phase first rises through -45 degrees.
let cmfb_gain = v(vcmfb_c) / ((v(o_p) + v(o_m)) / 2)
let cmfb_phase = 180 * ph(cmfb_gain) / pi
meas ac slow_cross when cmfb_phase=-45 rise=1
let slow_cross_khz = slow_cross / 1e3
print slow_cross_khz

* current injection
alter vic acmag=0
alter iic acmag=1
ac dec 20 10 1g
let ix2 = vic#branch

let tv = -ac1.vx1/ac1.vy1
let ti = (1+ix2)/(-ix2)
let tloop = (tv*ti-1)/(tv+ti+2)
let tdb = db(tloop)
let tph = 180*ph(tloop)/pi
meas ac ugf when tdb=0 fall=1
meas ac phase_at_ugf find tph at=ugf
let phase_margin_deg = 180 + phase_at_ugf
let cm_ugf_khz = ugf/1e3
let cm_dc_gain_db = tdb[0]
print phase_margin_deg cm_ugf_khz cm_dc_gain_db
.endc
.end
