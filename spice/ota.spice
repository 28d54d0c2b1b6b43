* ---------------------------------------------------------------------------
* ota.spice   Current-reuse telescopic OTA with pseudo-resistor bias
* ---------------------------------------------------------------------------

.subckt ota gn_p gp_p gn_m gp_m out_p out_m vcmfb settle settle_b vbn vbp vbc vdd vss

* ---------------------------------------------------------------------------
* Shared tails
* ---------------------------------------------------------------------------

* 16 copies of the cmfb tail replica. Short L is fine because the
* replica runs at the same Vsd
xmtp0   ptail  vcmfb  vdd    vdd  sky130_fd_pr__pfet_01v8     w=7  l=0.5 as=2.03 ad=2.03 ps=14.58 pd=14.58
xmtp1   ptail  vcmfb  vdd    vdd  sky130_fd_pr__pfet_01v8     w=7  l=0.5 as=2.03 ad=2.03 ps=14.58 pd=14.58
xmtp2   ptail  vcmfb  vdd    vdd  sky130_fd_pr__pfet_01v8     w=7  l=0.5 as=2.03 ad=2.03 ps=14.58 pd=14.58
xmtp3   ptail  vcmfb  vdd    vdd  sky130_fd_pr__pfet_01v8     w=7  l=0.5 as=2.03 ad=2.03 ps=14.58 pd=14.58
xmtp4   ptail  vcmfb  vdd    vdd  sky130_fd_pr__pfet_01v8     w=7  l=0.5 as=2.03 ad=2.03 ps=14.58 pd=14.58
xmtp5   ptail  vcmfb  vdd    vdd  sky130_fd_pr__pfet_01v8     w=7  l=0.5 as=2.03 ad=2.03 ps=14.58 pd=14.58
xmtp6   ptail  vcmfb  vdd    vdd  sky130_fd_pr__pfet_01v8     w=7  l=0.5 as=2.03 ad=2.03 ps=14.58 pd=14.58
xmtp7   ptail  vcmfb  vdd    vdd  sky130_fd_pr__pfet_01v8     w=7  l=0.5 as=2.03 ad=2.03 ps=14.58 pd=14.58
xmtp8   ptail  vcmfb  vdd    vdd  sky130_fd_pr__pfet_01v8     w=7  l=0.5 as=2.03 ad=2.03 ps=14.58 pd=14.58
xmtp9   ptail  vcmfb  vdd    vdd  sky130_fd_pr__pfet_01v8     w=7  l=0.5 as=2.03 ad=2.03 ps=14.58 pd=14.58
xmtp10  ptail  vcmfb  vdd    vdd  sky130_fd_pr__pfet_01v8     w=7  l=0.5 as=2.03 ad=2.03 ps=14.58 pd=14.58
xmtp11  ptail  vcmfb  vdd    vdd  sky130_fd_pr__pfet_01v8     w=7  l=0.5 as=2.03 ad=2.03 ps=14.58 pd=14.58
xmtp12  ptail  vcmfb  vdd    vdd  sky130_fd_pr__pfet_01v8     w=7  l=0.5 as=2.03 ad=2.03 ps=14.58 pd=14.58
xmtp13  ptail  vcmfb  vdd    vdd  sky130_fd_pr__pfet_01v8     w=7  l=0.5 as=2.03 ad=2.03 ps=14.58 pd=14.58
xmtp14  ptail  vcmfb  vdd    vdd  sky130_fd_pr__pfet_01v8     w=7  l=0.5 as=2.03 ad=2.03 ps=14.58 pd=14.58
xmtp15  ptail  vcmfb  vdd    vdd  sky130_fd_pr__pfet_01v8     w=7  l=0.5 as=2.03 ad=2.03 ps=14.58 pd=14.58

* 20 units of the bias nMOS unit (w=4 l=4), 100 nA each
xmtn0   ntail  vbn    vss    vss  sky130_fd_pr__nfet_01v8     w=4  l=4   as=1.16 ad=1.16 ps=8.58 pd=8.58
xmtn1   ntail  vbn    vss    vss  sky130_fd_pr__nfet_01v8     w=4  l=4   as=1.16 ad=1.16 ps=8.58 pd=8.58
xmtn2   ntail  vbn    vss    vss  sky130_fd_pr__nfet_01v8     w=4  l=4   as=1.16 ad=1.16 ps=8.58 pd=8.58
xmtn3   ntail  vbn    vss    vss  sky130_fd_pr__nfet_01v8     w=4  l=4   as=1.16 ad=1.16 ps=8.58 pd=8.58
xmtn4   ntail  vbn    vss    vss  sky130_fd_pr__nfet_01v8     w=4  l=4   as=1.16 ad=1.16 ps=8.58 pd=8.58
xmtn5   ntail  vbn    vss    vss  sky130_fd_pr__nfet_01v8     w=4  l=4   as=1.16 ad=1.16 ps=8.58 pd=8.58
xmtn6   ntail  vbn    vss    vss  sky130_fd_pr__nfet_01v8     w=4  l=4   as=1.16 ad=1.16 ps=8.58 pd=8.58
xmtn7   ntail  vbn    vss    vss  sky130_fd_pr__nfet_01v8     w=4  l=4   as=1.16 ad=1.16 ps=8.58 pd=8.58
xmtn8   ntail  vbn    vss    vss  sky130_fd_pr__nfet_01v8     w=4  l=4   as=1.16 ad=1.16 ps=8.58 pd=8.58
xmtn9   ntail  vbn    vss    vss  sky130_fd_pr__nfet_01v8     w=4  l=4   as=1.16 ad=1.16 ps=8.58 pd=8.58
xmtn10  ntail  vbn    vss    vss  sky130_fd_pr__nfet_01v8     w=4  l=4   as=1.16 ad=1.16 ps=8.58 pd=8.58
xmtn11  ntail  vbn    vss    vss  sky130_fd_pr__nfet_01v8     w=4  l=4   as=1.16 ad=1.16 ps=8.58 pd=8.58
xmtn12  ntail  vbn    vss    vss  sky130_fd_pr__nfet_01v8     w=4  l=4   as=1.16 ad=1.16 ps=8.58 pd=8.58
xmtn13  ntail  vbn    vss    vss  sky130_fd_pr__nfet_01v8     w=4  l=4   as=1.16 ad=1.16 ps=8.58 pd=8.58
xmtn14  ntail  vbn    vss    vss  sky130_fd_pr__nfet_01v8     w=4  l=4   as=1.16 ad=1.16 ps=8.58 pd=8.58
xmtn15  ntail  vbn    vss    vss  sky130_fd_pr__nfet_01v8     w=4  l=4   as=1.16 ad=1.16 ps=8.58 pd=8.58
xmtn16  ntail  vbn    vss    vss  sky130_fd_pr__nfet_01v8     w=4  l=4   as=1.16 ad=1.16 ps=8.58 pd=8.58
xmtn17  ntail  vbn    vss    vss  sky130_fd_pr__nfet_01v8     w=4  l=4   as=1.16 ad=1.16 ps=8.58 pd=8.58
xmtn18  ntail  vbn    vss    vss  sky130_fd_pr__nfet_01v8     w=4  l=4   as=1.16 ad=1.16 ps=8.58 pd=8.58
xmtn19  ntail  vbn    vss    vss  sky130_fd_pr__nfet_01v8     w=4  l=4   as=1.16 ad=1.16 ps=8.58 pd=8.58

* ---------------------------------------------------------------------------
* Branch to out_m (side p gates)
* ---------------------------------------------------------------------------

* pMOS input at the weak-inversion limit of gm, large area for 1/f
xmip_p  pd_m   gp_p   ptail  vdd  sky130_fd_pr__pfet_01v8     w=80 l=2   as=23.2 ad=23.2 ps=160.58 pd=160.58
xmcp_m  out_m  vbc    pd_m   vdd  sky130_fd_pr__pfet_01v8     w=40 l=1   as=11.6 ad=11.6 ps=80.58  pd=80.58
* lvt cascode with its gate at the output level leaves the input
* Vgs_n - Vgs_lvt (about 0.15 V) of drain-source voltage
xmcn_m  out_m  vcn    nd_m   vss  sky130_fd_pr__nfet_01v8_lvt w=40 l=1   as=11.6 ad=11.6 ps=80.58  pd=80.58
* long L lifts Vgs_n above 0.5 V with body effect
xmin_p  nd_m   gn_p   ntail  vss  sky130_fd_pr__nfet_01v8     w=32 l=4   as=9.28 ad=9.28 ps=64.58  pd=64.58

* ---------------------------------------------------------------------------
* Branch to out_p (side m gates)
* ---------------------------------------------------------------------------

xmip_m  pd_p   gp_m   ptail  vdd  sky130_fd_pr__pfet_01v8     w=80 l=2   as=23.2 ad=23.2 ps=160.58 pd=160.58
xmcp_p  out_p  vbc    pd_p   vdd  sky130_fd_pr__pfet_01v8     w=40 l=1   as=11.6 ad=11.6 ps=80.58  pd=80.58
xmcn_p  out_p  vcn    nd_p   vss  sky130_fd_pr__nfet_01v8_lvt w=40 l=1   as=11.6 ad=11.6 ps=80.58  pd=80.58
xmin_m  nd_p   gn_m   ntail  vss  sky130_fd_pr__nfet_01v8     w=32 l=4   as=9.28 ad=9.28 ps=64.58  pd=64.58

* ---------------------------------------------------------------------------
* Pseudo-resistors
* ---------------------------------------------------------------------------

* Back-to-back nfet_01v8 in isolated p-wells, gate and body at the
* centre node. Small-signal range about 4e10 Ohm (ff_hot), 7e11 Ohm (tt)
* and 1e13 Ohm (ss_cold).

* output to nMOS gate
xrn_p1  out_m  rn_p   rn_p   rn_p sky130_fd_pr__nfet_01v8     w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
xrn_p2  gn_p   rn_p   rn_p   rn_p sky130_fd_pr__nfet_01v8     w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
xrn_m1  out_p  rn_m   rn_m   rn_m sky130_fd_pr__nfet_01v8     w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
xrn_m2  gn_m   rn_m   rn_m   rn_m sky130_fd_pr__nfet_01v8     w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42

* bias line to pMOS gate
xrp_p1  vbp    rp_p   rp_p   rp_p sky130_fd_pr__nfet_01v8     w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
xrp_p2  gp_p   rp_p   rp_p   rp_p sky130_fd_pr__nfet_01v8     w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
xrp_m1  vbp    rp_m   rp_m   rp_m sky130_fd_pr__nfet_01v8     w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
xrp_m2  gp_m   rp_m   rp_m   rp_m sky130_fd_pr__nfet_01v8     w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42

* output common mode to nMOS cascode gate
xrc_p1  out_p  rc_p   rc_p   rc_p sky130_fd_pr__nfet_01v8     w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
xrc_p2  vcn    rc_p   rc_p   rc_p sky130_fd_pr__nfet_01v8     w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
xrc_m1  out_m  rc_m   rc_m   rc_m sky130_fd_pr__nfet_01v8     w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
xrc_m2  vcn    rc_m   rc_m   rc_m sky130_fd_pr__nfet_01v8     w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42

* ---------------------------------------------------------------------------
* Settle switches
* ---------------------------------------------------------------------------

* lvt nMOS half because the gates sit near 1.2 V at ss_cold, where
* a plain nfet_01v8 and the pMOS half are both close to off
xsn_p1  out_m  settle   gn_p vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 as=0.12 ad=0.12 ps=1.42 pd=1.42
xsp_p1  out_m  settle_b gn_p vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xsn_m1  out_p  settle   gn_m vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 as=0.12 ad=0.12 ps=1.42 pd=1.42
xsp_m1  out_p  settle_b gn_m vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42

xsn_p2  vbp    settle   gp_p vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 as=0.12 ad=0.12 ps=1.42 pd=1.42
xsp_p2  vbp    settle_b gp_p vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xsn_m2  vbp    settle   gp_m vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 as=0.12 ad=0.12 ps=1.42 pd=1.42
xsp_m2  vbp    settle_b gp_m vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42

xsn_p3  out_p  settle   vcn  vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 as=0.12 ad=0.12 ps=1.42 pd=1.42
xsp_p3  out_p  settle_b vcn  vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xsn_m3  out_m  settle   vcn  vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 as=0.12 ad=0.12 ps=1.42 pd=1.42
xsp_m3  out_m  settle_b vcn  vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42

* ---------------------------------------------------------------------------
* Output load
* ---------------------------------------------------------------------------

* Slows the common-mode loop, whose tail gm is about 36 uS, to near
* 0.5 MHz. The differential loop keeps a settling time constant of a few us.
xclp    out_p  vss  sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xclm    out_m  vss  sky130_fd_pr__cap_mim_m3_1 w=14 l=14

.ends ota
