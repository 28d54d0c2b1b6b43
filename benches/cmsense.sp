* cmsense.sp   Common-mode shift under a chopped differential swing

* ---------------------------------------------------------------------------
* Capacitor banks
* ---------------------------------------------------------------------------

.subckt cms_unit top bottom
xc top bottom sky130_fd_pr__cap_mim_m3_1 w=5 l=5
.ends

.subckt cms_bank10 top bottom
x0 top bottom cms_unit
x1 top bottom cms_unit
x2 top bottom cms_unit
x3 top bottom cms_unit
x4 top bottom cms_unit
x5 top bottom cms_unit
x6 top bottom cms_unit
x7 top bottom cms_unit
x8 top bottom cms_unit
x9 top bottom cms_unit
.ends

.subckt cms_bank100 top bottom
x0 top bottom cms_bank10
x1 top bottom cms_bank10
x2 top bottom cms_bank10
x3 top bottom cms_bank10
x4 top bottom cms_bank10
x5 top bottom cms_bank10
x6 top bottom cms_bank10
x7 top bottom cms_bank10
x8 top bottom cms_bank10
x9 top bottom cms_bank10
.ends

* ---------------------------------------------------------------------------
* Supplies and bias
* ---------------------------------------------------------------------------

.param side    = 1m
.param release = 0

vdd     vdd      0      {vdd}
vvcm    vcm      0      0.6
vset    settle   0      pwl(0 {vdd*release} 0.1m {vdd*release} {0.1m + 5n} 0)
vsetb   settle_b 0      pwl(0 {vdd*(1 - release)} 0.1m {vdd*(1 - release)} {0.1m + 5n} {vdd})
iib     0        ibias  100n
vlad    ib_lad   0      0.9
vsfo    ib_sfout 0      0.9

xbias   ibias ib_sfin ib_sfout ib_lad vbn vbp vbc vdd 0 bias
xota    gn_p gp_p gn_m gp_m o_p o_m vcmfb settle settle_b vbn vbp vbc vdd 0 ota
xcmfb   o_p o_m vcm vcmfb settle settle_b vbn vbp vdd 0 cmfb
xsfin   o_p o_m sf_p sf_m ib_sfin vdd 0 sf_in

* ---------------------------------------------------------------------------
* Chopped input
* ---------------------------------------------------------------------------

* A 4 kHz square of +-side on each input from 0.5 ms, zero-mean about the
* operating point, so the outputs swing 100 side a side.
vinc    inc      0      {vdd/2}
vsqp    sqp      inc    pulse(0 {2*side} 0.5m 100n 100n 124.9u 250u)
vmidp   chp      sqp    pwl(0 0 0.5m 0 {0.5m + 100n} {-side})
vsqm    sqm      inc    pulse(0 {-2*side} 0.5m 100n 100n 124.9u 250u)
vmidm   chm      sqm    pwl(0 0 0.5m 0 {0.5m + 100n} {side})

* 100 kOhm source plus about 10 kOhm of chopper on-resistance
rsp     chp      cp     110k
rsm     chm      cm     110k
cxp     cp       0      250f
cxm     cm       0      250f

xcinnp  gn_p cp cms_bank100
xcinpp  gp_p cp cms_bank100
xcinnm  gn_m cm cms_bank100
xcinpm  gp_m cm cms_bank100

* ---------------------------------------------------------------------------
* Feedback, positive feedback and sf_in load
* ---------------------------------------------------------------------------

xcfnp   gn_p o_m cms_unit
xcfpp   gp_p o_m cms_unit
xcfnm   gn_m o_p cms_unit
xcfpm   gp_m o_p cms_unit
xcpfp   cp o_p sky130_fd_pr__cap_mim_m3_1 w=6.55 l=7.4
xcpfm   cm o_m sky130_fd_pr__cap_mim_m3_1 w=6.55 l=7.4

cwop    o_p      0      20f
cwom    o_m      0      20f

xvarp   0 sf_p 0 0 sky130_fd_pr__nfet_01v8 w=300 l=5 as=87 ad=87 ps=600.58 pd=600.58
xvarm   0 sf_m 0 0 sky130_fd_pr__nfet_01v8 w=300 l=5 as=87 ad=87 ps=600.58 pd=600.58

.control
set num_threads=1
save v(o_p) v(o_m) v(sf_p) v(sf_m) v(xcmfb.avg) v(xcmfb.rep_p) v(xcmfb.rep_m)

* ---------------------------------------------------------------------------
* Shift against the resting level, 50 mV and 100 mV a side
* ---------------------------------------------------------------------------
* The resting window ends before the swing, and the swinging one holds four
* whole chopping periods after 1.5 ms of settling. sf_in slews down at about
* 5 mV/us into its varactor, so its level is read where the varactors sample
* it, at the end of each half period.

foreach level 50 100
  if $level = 50
    alterparam side = 0.5m
  else
    alterparam side = 1m
  end
  reset
  tran 0.1u 3m 0 0.5u
  let ota_cm = (v(o_p) + v(o_m)) / 2
  let sfin_cm = (v(sf_p) + v(sf_m)) / 2
  let ota_diff = v(o_p) - v(o_m)
  meas tran rest_ota avg ota_cm from=0.25m to=0.5m
  meas tran swing_ota avg ota_cm from=2m to=3m
  meas tran rest_sfin avg sfin_cm from=0.25m to=0.5m
  meas tran late_sfin_a find sfin_cm at=2.8749m
  meas tran late_sfin_b find sfin_cm at=2.9999m
  meas tran diff_top max ota_diff from=2m to=3m
  let ota_cm_shift = 1e3 * (swing_ota - rest_ota)
  let sfin_cm_shift = 1e3 * ((late_sfin_a + late_sfin_b) / 2 - rest_sfin)
  let ota_side = 1e3 * diff_top / 2
  echo "ota_cm_shift_mv_side$level = $&ota_cm_shift"
  echo "sfin_cm_shift_mv_side$level = $&sfin_cm_shift"
  echo "ota_swing_mv_side$level = $&ota_side"
end

* ---------------------------------------------------------------------------
* Charge left on the average when settle falls
* ---------------------------------------------------------------------------

alterparam side = 0
alterparam release = 1
reset
tran 0.1u 0.5m 0 0.5u
let sense_error = v(xcmfb.avg) - (v(xcmfb.rep_p) + v(xcmfb.rep_m)) / 2
meas tran release_error avg sense_error from=0.25m to=0.5m
let avg_release_mv = 1e3 * release_error
echo "avg_release_mv = $&avg_release_mv"
.endc
.end
