* cmloop.sp   Common-mode loop gain through cmfb and replicas

* ---------------------------------------------------------------------------
* Capacitor banks
* ---------------------------------------------------------------------------

.subckt cml_unit top bottom
xc top bottom sky130_fd_pr__cap_mim_m3_1 w=5 l=5
.ends

.subckt cml_bank10 top bottom
x0 top bottom cml_unit
x1 top bottom cml_unit
x2 top bottom cml_unit
x3 top bottom cml_unit
x4 top bottom cml_unit
x5 top bottom cml_unit
x6 top bottom cml_unit
x7 top bottom cml_unit
x8 top bottom cml_unit
x9 top bottom cml_unit
.ends

.subckt cml_bank100 top bottom
x0 top bottom cml_bank10
x1 top bottom cml_bank10
x2 top bottom cml_bank10
x3 top bottom cml_bank10
x4 top bottom cml_bank10
x5 top bottom cml_bank10
x6 top bottom cml_bank10
x7 top bottom cml_bank10
x8 top bottom cml_bank10
x9 top bottom cml_bank10
.ends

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

* 100 kOhm source plus about 10 kOhm of chopper on-resistance
vinc    inc      0      {vdd/2}
rsp     inc      cp     110k
rsm     inc      cm     110k
cxp     cp       0      250f
cxm     cm       0      250f

xcinnp  gn_p cp cml_bank100
xcinpp  gp_p cp cml_bank100
xcinnm  gn_m cm cml_bank100
xcinpm  gp_m cm cml_bank100

* ---------------------------------------------------------------------------
* Feedback and positive feedback
* ---------------------------------------------------------------------------

xcfnp   gn_p o_m cml_unit
xcfpp   gp_p o_m cml_unit
xcfnm   gn_m o_p cml_unit
xcfpm   gp_m o_p cml_unit
xcpfp   cp o_p sky130_fd_pr__cap_mim_m3_1 w=6.55 l=6.55
xcpfm   cm o_m sky130_fd_pr__cap_mim_m3_1 w=6.55 l=6.55

cwop    o_p      0      20f
cwom    o_m      0      20f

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

.control
save v(vcmfb) v(vcmfb_c) vic#branch v(sf_p) v(sf_m) v(o_p) v(o_m)
op
let sf_in_cm_err_mv = 1e3*((v(sf_p)+v(sf_m))/2 - 0.6)
print sf_in_cm_err_mv

* voltage injection
ac dec 20 10 1g
let vx1 = v(vcmfb_c)
let vy1 = v(vcmfb)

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
