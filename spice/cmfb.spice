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

* A fixed sink carries most of the replica current, so the pair moves the
* OTA tail by 20 % at most and the fast loop gain stays low. It is 0.9 of
* the 100 nA unit, so that the slow sink below never has to go negative.
xmfix   vcmfb  vbn    vss    vss    sky130_fd_pr__nfet_01v8     w=3.6 l=4 as=1.04 ad=1.04 ps=7.78 pd=7.78

* The replica runs at the OTA tail Vsd because the device below it copies
* the pMOS input density and gate, so the 1:16 mirror holds at short L.
xmtd    tsrc   vcmfb  vdd    vdd    sky130_fd_pr__pfet_01v8     w=7  l=0.5 as=2.03 ad=2.03 ps=14.58 pd=14.58
xmti    vcmfb  vbp    tsrc   vdd    sky130_fd_pr__pfet_01v8     w=10 l=2   as=2.9  ad=2.9  ps=20.58 pd=20.58

* ---------------------------------------------------------------------------
* Slow path
* ---------------------------------------------------------------------------

* An integrator beside the fast pair raises the loop gain below a few kHz,
* so the input common mode that Cin passes to the OTA gates stays off the
* track level. It senses the same avg and vcm, and its output int sets a
* small extra sink at vcmfb.

* 5 nA tail, ten bias units in series
xmst0   sts1   vbp    vdd    vdd    sky130_fd_pr__pfet_01v8     w=0.42 l=20 as=0.12 ad=0.12 ps=1.42 pd=1.42
xmst1   sts2   vbp    sts1   vdd    sky130_fd_pr__pfet_01v8     w=0.42 l=20 as=0.12 ad=0.12 ps=1.42 pd=1.42
xmst2   sts3   vbp    sts2   vdd    sky130_fd_pr__pfet_01v8     w=0.42 l=20 as=0.12 ad=0.12 ps=1.42 pd=1.42
xmst3   sts4   vbp    sts3   vdd    sky130_fd_pr__pfet_01v8     w=0.42 l=20 as=0.12 ad=0.12 ps=1.42 pd=1.42
xmst4   sts5   vbp    sts4   vdd    sky130_fd_pr__pfet_01v8     w=0.42 l=20 as=0.12 ad=0.12 ps=1.42 pd=1.42
xmst5   sts6   vbp    sts5   vdd    sky130_fd_pr__pfet_01v8     w=0.42 l=20 as=0.12 ad=0.12 ps=1.42 pd=1.42
xmst6   sts7   vbp    sts6   vdd    sky130_fd_pr__pfet_01v8     w=0.42 l=20 as=0.12 ad=0.12 ps=1.42 pd=1.42
xmst7   sts8   vbp    sts7   vdd    sky130_fd_pr__pfet_01v8     w=0.42 l=20 as=0.12 ad=0.12 ps=1.42 pd=1.42
xmst8   sts9   vbp    sts8   vdd    sky130_fd_pr__pfet_01v8     w=0.42 l=20 as=0.12 ad=0.12 ps=1.42 pd=1.42
xmst9   ssrc   vbp    sts9   vdd    sky130_fd_pr__pfet_01v8     w=0.42 l=20 as=0.12 ad=0.12 ps=1.42 pd=1.42

* Same device as the fast pair. Each side is split in two and one half
* is dumped to vss, which halves the gm into int and keeps the integrating
* capacitor near 4 pF. A 2.5 nA tail of twenty units in series did the
* same, but ngspice then found no operating point at ss_cold and code 15.
xmsa    int    avg    ssrc   vdd    sky130_fd_pr__pfet_01v8_lvt w=2 l=1 as=0.58 ad=0.58 ps=4.58  pd=4.58
xmsad   vss    avg    ssrc   vdd    sky130_fd_pr__pfet_01v8_lvt w=2 l=1 as=0.58 ad=0.58 ps=4.58  pd=4.58
xmsr    sdio   vcm    ssrc   vdd    sky130_fd_pr__pfet_01v8_lvt w=2 l=1 as=0.58 ad=0.58 ps=4.58  pd=4.58
xmsrd   vss    vcm    ssrc   vdd    sky130_fd_pr__pfet_01v8_lvt w=2 l=1 as=0.58 ad=0.58 ps=4.58  pd=4.58

* Mirror load, four times as wide as the fast fold's units, so int sits
* about 50 mV lower. At code 0 the pair's output device then keeps enough
* Vsd for its output resistance, which sets the integrator's DC gain.
xmld    sdio   sdio   vss    vss    sky130_fd_pr__nfet_01v8     w=4 l=4 as=1.16 ad=1.16 ps=8.58  pd=8.58
xmlo    int    sdio   vss    vss    sky130_fd_pr__nfet_01v8     w=4 l=4 as=1.16 ad=1.16 ps=8.58  pd=8.58

* About 4.1 pF, for a crossing with the fast path near 1.7 kHz at ff_hot,
* where the sink below runs at its lowest current. The sink current, and
* with it the crossing, rises towards ss_cold. Bottom plate on vss.
xcint   int    vss    sky130_fd_pr__cap_mim_m3_1 w=45 l=45

* Four load units. The sink must span the 10 nA taken from the fixed sink
* plus the corner and code spread of the replica current, about 13 nA to
* 21 nA at vcm = 0.6 V, which puts int 30 mV to 60 mV above the diode. int
* is left free during settle, because a clamp there holds the common mode
* 20 mV to 40 mV off its final level for the whole settle phase.
xmss0   vcmfb  int    vss    vss    sky130_fd_pr__nfet_01v8     w=4 l=4 as=1.16 ad=1.16 ps=8.58  pd=8.58
xmss1   vcmfb  int    vss    vss    sky130_fd_pr__nfet_01v8     w=4 l=4 as=1.16 ad=1.16 ps=8.58  pd=8.58
xmss2   vcmfb  int    vss    vss    sky130_fd_pr__nfet_01v8     w=4 l=4 as=1.16 ad=1.16 ps=8.58  pd=8.58
xmss3   vcmfb  int    vss    vss    sky130_fd_pr__nfet_01v8     w=4 l=4 as=1.16 ad=1.16 ps=8.58  pd=8.58

.ends cmfb
