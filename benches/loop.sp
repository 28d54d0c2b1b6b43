* loop.sp   OTA differential loop gain in its capacitor network
*
* Run by luzpar/bench_loop.py, which first runs this circuit with settle
* high for its first 200 us and gives the op below the node levels at the
* end of that run, since the cmfb's slow path leaves a node of very high DC
* gain where Newton from the default start fails at ss_cold.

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
