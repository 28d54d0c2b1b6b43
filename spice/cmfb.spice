* ---------------------------------------------------------------------------
* cmfb.spice   OTA common-mode loop through sf_in replicas
* ---------------------------------------------------------------------------

.subckt cmfb out_p out_m vcm vcmfb settle settle_b vbn vbp vdd vss

* ---------------------------------------------------------------------------
* Replica followers
* ---------------------------------------------------------------------------

* sf_in's follower at sf_in's 50 nA, isolated p-well
xmfp    vdd    out_p  rep_p  rep_p  sky130_fd_pr__nfet_01v8     w=2 l=1 as=0.58 ad=0.58 ps=4.58  pd=4.58
xmfm    vdd    out_m  rep_m  rep_m  sky130_fd_pr__nfet_01v8     w=2 l=1 as=0.58 ad=0.58 ps=4.58  pd=4.58

* two bias units in series give half the 100 nA unit current
xmsp0   rep_p  vbn    sp1    vss    sky130_fd_pr__nfet_01v8     w=4 l=4 as=1.16 ad=1.16 ps=8.58  pd=8.58
xmsp1   sp1    vbn    vss    vss    sky130_fd_pr__nfet_01v8     w=4 l=4 as=1.16 ad=1.16 ps=8.58  pd=8.58
xmsm0   rep_m  vbn    sm1    vss    sky130_fd_pr__nfet_01v8     w=4 l=4 as=1.16 ad=1.16 ps=8.58  pd=8.58
xmsm1   sm1    vbn    vss    vss    sky130_fd_pr__nfet_01v8     w=4 l=4 as=1.16 ad=1.16 ps=8.58  pd=8.58

* ---------------------------------------------------------------------------
* Replica average
* ---------------------------------------------------------------------------

* The chopped swing (up to 100 mV a side) is averaged on two matched MIM
* capacitors (about 0.13 pF each) ahead of the pair. A weak-inversion pair
* fed by each replica would sum them through an exponential and servo a cosh
* of the swing. Bottom plates face the replicas, which drive them.
xcap    avg    rep_p  sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xcam    avg    rep_m  sky130_fd_pr__cap_mim_m3_1 w=8 l=8

* DC path, back-to-back in isolated p-wells as in the OTA. Both halves see
* equal and opposite swings, so their odd I-V leaves no net current.
xrap1   rep_p  ra_p   ra_p   ra_p   sky130_fd_pr__nfet_01v8     w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
xrap2   avg    ra_p   ra_p   ra_p   sky130_fd_pr__nfet_01v8     w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
xram1   rep_m  ra_m   ra_m   ra_m   sky130_fd_pr__nfet_01v8     w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
xram2   avg    ra_m   ra_m   ra_m   sky130_fd_pr__nfet_01v8     w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42

* The pseudo-resistors take seconds at ss_cold, so settle sets avg at
* power-up and after a code change. Each switch has its body on its replica
* (isolated p-well, own n-well), because a junction to a rail would leak
* through 1e13 Ohm at ss_cold and move avg by several mV. The junctions that
* face avg then conduct a little at ff_hot under the swing, about 1 mV of
* shift at 100 mV a side. Minimum-size gates keep the charge injected at
* release near 1.5 mV.
xsap_n  rep_p  settle   avg  rep_p  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xsap_p  rep_p  settle_b avg  rep_p  sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xsam_n  rep_m  settle   avg  rep_m  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xsam_p  rep_m  settle_b avg  rep_m  sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42

* ---------------------------------------------------------------------------
* Error pair
* ---------------------------------------------------------------------------

* lvt pMOS pair, because its gates sit at vcm and the replica average (0.24 V
* to 0.6 V), where an nMOS pair leaves its tail no room. Both sense devices
* take avg, so the operating point is that of the first pair.
xmet    csrc   vbp    vdd    vdd    sky130_fd_pr__pfet_01v8     w=0.42 l=20 as=0.12 ad=0.12 ps=1.42 pd=1.42
xmep    nrep   avg    csrc   vdd    sky130_fd_pr__pfet_01v8_lvt w=2 l=1 as=0.58 ad=0.58 ps=4.58  pd=4.58
xmem    nrep   avg    csrc   vdd    sky130_fd_pr__pfet_01v8_lvt w=2 l=1 as=0.58 ad=0.58 ps=4.58  pd=4.58
xmrp    vss    vcm    csrc   vdd    sky130_fd_pr__pfet_01v8_lvt w=2 l=1 as=0.58 ad=0.58 ps=4.58  pd=4.58
xmrm    vss    vcm    csrc   vdd    sky130_fd_pr__pfet_01v8_lvt w=2 l=1 as=0.58 ad=0.58 ps=4.58  pd=4.58

* Replica side folded onto vcmfb, so a high common mode draws less there.
* The fold is 2:3 because the fixed sink and the 1:16 tail mirror leave
* about 18 nA for the pair to supply, which a 1:1 fold met only with the
* pair 2:1 out of balance, 26 mV of common-mode error at tt.
xmnd0   nrep   nrep   vss    vss    sky130_fd_pr__nfet_01v8     w=1 l=4 as=0.29 ad=0.29 ps=2.58  pd=2.58
xmnd1   nrep   nrep   vss    vss    sky130_fd_pr__nfet_01v8     w=1 l=4 as=0.29 ad=0.29 ps=2.58  pd=2.58
xmnd2   nrep   nrep   vss    vss    sky130_fd_pr__nfet_01v8     w=1 l=4 as=0.29 ad=0.29 ps=2.58  pd=2.58
xmnm0   vcmfb  nrep   vss    vss    sky130_fd_pr__nfet_01v8     w=1 l=4 as=0.29 ad=0.29 ps=2.58  pd=2.58
xmnm1   vcmfb  nrep   vss    vss    sky130_fd_pr__nfet_01v8     w=1 l=4 as=0.29 ad=0.29 ps=2.58  pd=2.58

* ---------------------------------------------------------------------------
* Tail replica
* ---------------------------------------------------------------------------

* A fixed 100 nA sink carries most of the replica current, so the pair
* moves the OTA tail by 20 % at most and the loop gain stays low.
xmfix   vcmfb  vbn    vss    vss    sky130_fd_pr__nfet_01v8     w=4 l=4 as=1.16 ad=1.16 ps=8.58  pd=8.58

* The replica runs at the OTA tail Vsd because the device below it copies
* the pMOS input density and gate, so the 1:16 mirror holds at short L.
xmtd    tsrc   vcmfb  vdd    vdd    sky130_fd_pr__pfet_01v8     w=7  l=0.5 as=2.03 ad=2.03 ps=14.58 pd=14.58
xmti    vcmfb  vbp    tsrc   vdd    sky130_fd_pr__pfet_01v8     w=10 l=2   as=2.9  ad=2.9  ps=20.58 pd=20.58

.ends cmfb
