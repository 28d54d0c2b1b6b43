* ota_op.sp   OTA operating point, headroom and open-loop gain

* ---------------------------------------------------------------------------
* Supplies and bias
* ---------------------------------------------------------------------------

vdd     vdd      0      {vdd}
vota    vdd_ota  vdd    0
vcmf    vdd_cmfb vdd    0
vvcm    vcm      0      0.45
vset    settle   0      0
vsetb   settle_b 0      {vdd}
iib     0        ibias  100n
vlad    ib_lad   0      0.9
vsfo    ib_sfout 0      0.9

xbias   ibias ib_sfin ib_sfout ib_lad vbn vbp vbc vdd 0 bias

* ---------------------------------------------------------------------------
* Closed-loop copy for the operating point
* ---------------------------------------------------------------------------

xota    gn_p gp_p gn_m gp_m o_p o_m vcmfb settle settle_b vbn vbp vbc vdd_ota 0 ota
xcmfb   o_p o_m vcm vcmfb settle settle_b vbn vbp vdd_cmfb 0 cmfb
xsfin   o_p o_m sf_p sf_m ib_sfin vdd 0 sf_in
cgnp    gn_p     0      5p
cgpp    gp_p     0      5p
cgnm    gn_m     0      5p
cgpm    gp_m     0      5p

* ---------------------------------------------------------------------------
* Open-loop copy for the gain
* ---------------------------------------------------------------------------

* Symmetry holds the differential output at zero, so the gates can be
* driven from ideal sources without a DC servo.
vgn     gn_c     0      0.9
vgp     gp_c     vbp    0
egnp    gnd_p    gn_c   ind 0 0.5
egnm    gnd_m    gn_c   ind 0 -0.5
egpp    gpd_p    gp_c   ind 0 0.5
egpm    gpd_m    gp_c   ind 0 -0.5
vind    ind      0      dc 0 ac 1
xotb    gnd_p gpd_p gnd_m gpd_m ob_p ob_m vcmfb_b settle settle_b vbn vbp vbc vdd 0 ota
xcmfbb  ob_p ob_m vcm vcmfb_b settle settle_b vbn vbp vdd 0 cmfb
cwbp    ob_p     0      20f
cwbm    ob_m     0      20f

.control
save all
foreach tag 45 80
  alter vvcm dc = 0.$tag
  op
  let m1 = abs(@m.xota.xmtp0.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xota.xmtp0.msky130_fd_pr__pfet_01v8[vdsat])
  let m2 = abs(@m.xota.xmip_p.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xota.xmip_p.msky130_fd_pr__pfet_01v8[vdsat])
  let m3 = abs(@m.xota.xmcp_m.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xota.xmcp_m.msky130_fd_pr__pfet_01v8[vdsat])
  let m4 = @m.xota.xmcn_m.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xota.xmcn_m.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  let m5 = @m.xota.xmin_p.msky130_fd_pr__nfet_01v8[vds] - @m.xota.xmin_p.msky130_fd_pr__nfet_01v8[vdsat]
  let m6 = @m.xota.xmtn0.msky130_fd_pr__nfet_01v8[vds] - @m.xota.xmtn0.msky130_fd_pr__nfet_01v8[vdsat]
  compose mlist values $&m1 $&m2 $&m3 $&m4 $&m5 $&m6
  let margin = vecmin(mlist)
  let ota_idd_ua_vcm$tag = -i(vota)*1e6
  let cmfb_idd_ua_vcm$tag = -i(vcmf)*1e6
  let out_cm_vcm$tag = (v(o_p)+v(o_m))/2
  let vgs_n_vcm$tag = @m.xota.xmin_p.msky130_fd_pr__nfet_01v8[vgs]
  let gm_sum_us_vcm$tag = 1e6*(@m.xota.xmin_p.msky130_fd_pr__nfet_01v8[gm] + @m.xota.xmip_p.msky130_fd_pr__pfet_01v8[gm])
  let vds_margin_mv_vcm$tag = 1e3*margin
  print ota_idd_ua_vcm$tag cmfb_idd_ua_vcm$tag out_cm_vcm$tag vgs_n_vcm$tag gm_sum_us_vcm$tag vds_margin_mv_vcm$tag
end

* open-loop gain at vcm = 0.6 V
alter vvcm dc = 0.6
ac dec 10 0.1 1g
let adb = db(v(ob_p)-v(ob_m))
meas ac ota_dc_gain_db find adb at=1
meas ac gbw when adb=0 fall=1
let ota_gbw_mhz = gbw/1e6
print ota_gbw_mhz
.endc
.end
