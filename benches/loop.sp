* loop.sp   OTA differential loop gain in its capacitor network

* ---------------------------------------------------------------------------
* Capacitor banks
* ---------------------------------------------------------------------------

.subckt loop_unit top bottom
xc top bottom sky130_fd_pr__cap_mim_m3_1 w=5 l=5
.ends

.subckt loop_bank10 top bottom
x0 top bottom loop_unit
x1 top bottom loop_unit
x2 top bottom loop_unit
x3 top bottom loop_unit
x4 top bottom loop_unit
x5 top bottom loop_unit
x6 top bottom loop_unit
x7 top bottom loop_unit
x8 top bottom loop_unit
x9 top bottom loop_unit
.ends

.subckt loop_bank100 top bottom
x0 top bottom loop_bank10
x1 top bottom loop_bank10
x2 top bottom loop_bank10
x3 top bottom loop_bank10
x4 top bottom loop_bank10
x5 top bottom loop_bank10
x6 top bottom loop_bank10
x7 top bottom loop_bank10
x8 top bottom loop_bank10
x9 top bottom loop_bank10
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
xota    gn_p gp_p gn_m gp_m oa_p oa_m vcmfb settle settle_b vbn vbp vbc vdd_ota 0 ota
xcmfb   o_p o_m vcm vcmfb settle settle_b vbn vbp vdd 0 cmfb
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

xcinnp  gn_p cp loop_bank100
xcinpp  gp_p cp loop_bank100
xcinnm  gn_m cm loop_bank100
xcinpm  gp_m cm loop_bank100

* ---------------------------------------------------------------------------
* Feedback and positive feedback
* ---------------------------------------------------------------------------

xcfnp   gn_p o_m loop_unit
xcfpp   gp_p o_m loop_unit
xcfnm   gn_m o_p loop_unit
xcfpm   gp_m o_p loop_unit
xcpfp   cp o_p sky130_fd_pr__cap_mim_m3_1 w=6.55 l=6.55
xcpfm   cm o_m sky130_fd_pr__cap_mim_m3_1 w=6.55 l=6.55

cwop    o_p      0      20f
cwom    o_m      0      20f

* ---------------------------------------------------------------------------
* Loop break
* ---------------------------------------------------------------------------

* Series voltage and shunt current injection at both outputs in
* antiphase, combined afterwards as the general feedback theorem gives.
vip     o_p      oa_p   dc 0 ac 1
vim     o_m      oa_m   dc 0 ac 1 180
iip     0        oa_p   dc 0 ac 0
iim     0        oa_m   dc 0 ac 0 180

* varactor tracking on sf_in
xvarp   0 sf_p 0 0 sky130_fd_pr__nfet_01v8 w=300 l=5 as=87 ad=87 ps=600.58 pd=600.58
xvarm   0 sf_m 0 0 sky130_fd_pr__nfet_01v8 w=300 l=5 as=87 ad=87 ps=600.58 pd=600.58

.control
save v(oa_p) v(oa_m) v(o_p) vip#branch vota#branch
op
let ota_idd_ua = -i(vota)*1e6
let ota_out_cm = (v(oa_p)+v(oa_m))/2
print ota_idd_ua ota_out_cm

* voltage injection
ac dec 20 1 100meg
let vx1 = v(oa_p)
let vy1 = v(o_p)

* current injection
alter vip acmag=0
alter vim acmag=0
alter iip acmag=1
alter iim acmag=1
ac dec 20 1 100meg
let ix2 = vip#branch

let tv = -ac1.vx1/ac1.vy1
let ti = (1+ix2)/(-ix2)
let tloop = (tv*ti-1)/(tv+ti+2)
let tdb = db(tloop)
let tph = 180*ph(tloop)/pi
meas ac ugf when tdb=0 fall=1
meas ac phase_at_ugf find tph at=ugf
let phase_margin_deg = 180 + phase_at_ugf
let loop_ugf_khz = ugf/1e3
meas ac loop_gain_4k_db find tdb at=4e3
print phase_margin_deg loop_ugf_khz loop_gain_4k_db
.endc
.end
