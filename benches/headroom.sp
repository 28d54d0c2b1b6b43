* headroom.sp   Saturation margins of the channel core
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
* Input, channel and load
* ----------------------------------------------------------------------------

vin        src       0      {vdd/2}
rsrc_p     src       in_p   100k
rsrc_m     src       in_m   100k

xcore in_p in_m out_p out_m ch1 ch1_b ch2 ch2_b p2 p2_b p4 p4_b settle settle_b
+ trim0 trim1 trim2 trim3 ibias vdd 0 luzpar_core

cload_p    out_p     0      2p
cload_m    out_m     0      2p

* With the slow cmfb path in place Newton can fail to find an operating
* point, and ngspice then falls back to a short transient that leaves int
* near 0 V. The nodeset starts int inside its span, and a check after each
* op fails any point off it.
.nodeset v(xcore.xcmfb.int)=0.45

.control

* ----------------------------------------------------------------------------
* Devices that must stay saturated
* ----------------------------------------------------------------------------
* Switches, pseudo-resistors, varactors, the varactor drivers and the ladder's
* transmission gates and code inverters are left out. In each series stack
* only the device at the output node is listed, because the others run in
* triode by design.

* OTA tails, inputs and cascodes
set pmos = ( xota.xmtp0 xota.xmtp1 xota.xmtp2 xota.xmtp3 xota.xmtp4 xota.xmtp5 xota.xmtp6 xota.xmtp7 )
set pmos = ( $pmos xota.xmtp8 xota.xmtp9 xota.xmtp10 xota.xmtp11 xota.xmtp12 xota.xmtp13 xota.xmtp14 xota.xmtp15 )
set pmos = ( $pmos xota.xmip_p xota.xmip_m xota.xmcp_p xota.xmcp_m )
set nmos = ( xota.xmtn0 xota.xmtn1 xota.xmtn2 xota.xmtn3 xota.xmtn4 xota.xmtn5 xota.xmtn6 xota.xmtn7 xota.xmtn8 xota.xmtn9 )
set nmos = ( $nmos xota.xmtn10 xota.xmtn11 xota.xmtn12 xota.xmtn13 xota.xmtn14 xota.xmtn15 xota.xmtn16 xota.xmtn17 )
set nmos = ( $nmos xota.xmtn18 xota.xmtn19 xota.xmin_p xota.xmin_m )
set lvt  = ( xota.xmcn_p xota.xmcn_m )

* cmfb replicas, pair, tails and mirrors
set nmos = ( $nmos xcmfb.xmfp xcmfb.xmfm xcmfb.xmsp0 xcmfb.xmsm0 xcmfb.xmnd0 xcmfb.xmnm0 xcmfb.xmfix )
set pmos = ( $pmos xcmfb.xmet xcmfb.xmtd xcmfb.xmti )
set plvt = ( xcmfb.xmep xcmfb.xmem xcmfb.xmrp xcmfb.xmrm )

* cmfb slow path
set nmos = ( $nmos xcmfb.xmld xcmfb.xmlo xcmfb.xmss0 )
set pmos = ( $pmos xcmfb.xmst9 )
set plvt = ( $plvt xcmfb.xmsa xcmfb.xmsr )

* bias diodes and mirrors
set nmos = ( $nmos xbias.xmd xbias.xmdn0 xbias.xmsp0 xbias.xmsc0 )
set pmos = ( $pmos xbias.xmbp xbias.xmbc1 xbias.xmpn xbias.xmo1 xbias.xmo2 xbias.xmo3 xbias.xmo4 xbias.xmo5 xbias.xmo6 )

* followers and sinks
set nmos = ( $nmos xsfin.xfp xsfin.xfm xsfin.xdi xsfin.xsp xsfin.xsm )
set lvt  = ( $lvt xsfout.xfp xsfout.xfm )
set nmos = ( $nmos xsfout.xdi xsfout.xsp1 xsfout.xsp2 xsfout.xsp3 xsfout.xsp4 )
set nmos = ( $nmos xsfout.xsm1 xsfout.xsm2 xsfout.xsm3 xsfout.xsm4 )

* ladder replica and span current, one unit of each parallel group
set nmos = ( $nmos xladder.xdm xladder.xm2_0 xladder.xm2b_0 )
set pmos = ( $pmos xladder.xpd xladder.xpo )

* kit device names
set devices = ( )
foreach stem $pmos
  set devices = ( $devices {$stem}.msky130_fd_pr__pfet_01v8 )
end
foreach stem $nmos
  set devices = ( $devices {$stem}.msky130_fd_pr__nfet_01v8 )
end
foreach stem $lvt
  set devices = ( $devices {$stem}.msky130_fd_pr__nfet_01v8_lvt )
end
foreach stem $plvt
  set devices = ( $devices {$stem}.msky130_fd_pr__pfet_01v8_lvt )
end

* ----------------------------------------------------------------------------
* Margins at codes 0, 8 and 15, and at code 0 on 1.62 V
* ----------------------------------------------------------------------------
* BSIM4 reports pMOS vds and vdsat with the sign of the device type, so the
* absolute values serve both types. Code 0 is run again at the lowest supply,
* where the nMOS tail has least room at the fast corner.

set codes  = ( 0 8 15 0 )
set labels = ( code0 code8 code15 code0_1v62 )
set tags   = ( c0 c8 c15 c0_1v62 )
set lowest = 1e6
foreach pass 1 2 3 4
  set trim = $codes[$pass]
  set label = $labels[$pass]
  set tag = $tags[$pass]
  alterparam code = $trim
  if $pass = 4
    alterparam vdd = 1.62
  end
  reset
  op

  let worst = 1e6
  set weakest = none
  foreach device $devices
    let margin = 1e3 * (abs(@m.xcore.{$device}[vds]) - abs(@m.xcore.{$device}[vdsat]))
    echo "$label  $device  $&margin mV"
    if margin < worst
      let worst = margin
      set weakest = $device
    end
  end

  let vcm_level = v(xcore.vcm)
  let ota_level = (v(xcore.ota_p) + v(xcore.ota_m)) / 2
  let replica_error = 1e3 * (v(xcore.xcmfb.avg) - v(xcore.vcm))
  echo "headroom_mv_$label = $&worst"
  echo "vcm_v_$label = $&vcm_level"
  echo "ota_cm_v_$label = $&ota_level"
  echo "rep_err_mv_$tag = $&replica_error"
  echo "weakest device at $label: $weakest"

  * When Newton fails, ngspice reports a short transient as the operating
  * point, with the slow cmfb path's node int still near 0 V. Such a point
  * fails the run.
  let int_level = v(xcore.xcmfb.int)
  if abs(replica_error) > 20 or int_level < 0.15 or int_level > 0.8
    echo "ERROR: headroom operating point at $label off the slow path's span"
    quit 1
  end

  if worst < $lowest
    set lowest = $&worst
    set lowest_code = $label
    set lowest_device = $weakest
  end
end

echo "headroom_mv = $lowest"
echo "worst at $lowest_code, weakest device $lowest_device"
.endc
.end
