* ----------------------------------------------------------------------------
* servo.spice   DC servo integrator, fast-settle and output chopper
* ----------------------------------------------------------------------------

.subckt servo out_p out_m hp_p hp_m ch1 ch1_b ch2 ch2_b settle settle_b dsl_en ib vdd vss
+ params: cint_scale=1

* ----------------------------------------------------------------------------
* Mode and bias
* ----------------------------------------------------------------------------

* mode inverse
xmen_n      en_b       dsl_en     vss        vss        sky130_fd_pr__nfet_01v8       w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
xmen_p      en_b       dsl_en     vdd        vdd        sky130_fd_pr__pfet_01v8       w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42

* ib diode, cut when dsl_en is low, so the bias mirror stops too
xmib        ib         dsl_en     vbn        vss        sky130_fd_pr__nfet_01v8       w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmd0        vbn        vbn        vss        vss        sky130_fd_pr__nfet_01v8       w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmbnoff     vbn        en_b       vss        vss        sky130_fd_pr__nfet_01v8       w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42

* driver pull-up line, about 12 nA
xmbp_n      vbp        vbn        vss        vss        sky130_fd_pr__nfet_01v8       w=1 l=10 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmbp        vbp        vbp        vdd        vdd        sky130_fd_pr__pfet_01v8       w=7 l=5 as=2.03 ad=2.03 ps=14.58 pd=14.58
xmbpoff     vbp        dsl_en     vdd        vdd        sky130_fd_pr__pfet_01v8       w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42

* small-current line, about 2 nA
* L=18 rather than 20 for every narrow device: the W=0.42 L=20 nfet gives no
* operating point at ss_cold in ngspice 45.
xmbs_n0     vbs        vbn        vbs_s      vss        sky130_fd_pr__nfet_01v8       w=0.42 l=18 as=0.12 ad=0.12 ps=1.42 pd=1.42
xmbs_n1     vbs_s      vbn        vss        vss        sky130_fd_pr__nfet_01v8       w=0.42 l=18 as=0.12 ad=0.12 ps=1.42 pd=1.42
xmbs        vbs        vbs        vdd        vdd        sky130_fd_pr__pfet_01v8       w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmbsoff     vbs        dsl_en     vdd        vdd        sky130_fd_pr__pfet_01v8       w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42

* ----------------------------------------------------------------------------
* Transconductor
* ----------------------------------------------------------------------------
* pMOS pair on a 0.17 nA tail. settle opens the tail and the load feed, so
* no input reaches the divider while the integrator holds.
xmtsw       tail_on    settle     vdd        vdd        sky130_fd_pr__pfet_01v8       w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
xmt0        tail       vbs        tail_s     vdd        sky130_fd_pr__pfet_01v8       w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmt1        tail_s     vbs        tail_on    vdd        sky130_fd_pr__pfet_01v8       w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmip_p      sum_m      out_p      tail       tail       sky130_fd_pr__pfet_01v8       w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmip_m      sum_p      out_m      tail       tail       sky130_fd_pr__pfet_01v8       w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58

* loads at 0.45 of the tail per side
* The 10 % shortfall pushes the integrator common mode down onto its floor,
* which holds it against leakage at ff_hot.
xmlsw       load_on    settle     vdd        vdd        sky130_fd_pr__pfet_01v8       w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
xml0        load       vbs        load_s     vdd        sky130_fd_pr__pfet_01v8       w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
xml1        load_s     vbs        load_on    vdd        sky130_fd_pr__pfet_01v8       w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmld        load       load       vss        vss        sky130_fd_pr__nfet_01v8       w=2.2 l=4 as=0.64 ad=0.64 ps=4.98 pd=4.98
xmlo_p      sum_p      load       vss        vss        sky130_fd_pr__nfet_01v8       w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmlo_m      sum_m      load       vss        vss        sky130_fd_pr__nfet_01v8       w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58

* ----------------------------------------------------------------------------
* Divider references
* ----------------------------------------------------------------------------
* vref copies the drivers' input level: it carries N1's current density,
* counting the diodes that stand on it.
xmref_p     vref       vbs        vdd        vdd        sky130_fd_pr__pfet_01v8       w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmref       vref       vref       vss        vss        sky130_fd_pr__nfet_01v8       w=6 l=5 as=1.74 ad=1.74 ps=12.58 pd=12.58
xmrefoff    vref       en_b       vss        vss        sky130_fd_pr__nfet_01v8       w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42

* sink gate
xmsk_p      vg_sink    vbs        vdd        vdd        sky130_fd_pr__pfet_01v8       w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmsk        vg_sink    vg_sink    vref       vref       sky130_fd_pr__nfet_01v8       w=20 l=2 as=5.8 ad=5.8 ps=40.58 pd=40.58
xcsk        vg_sink    vss                              sky130_fd_pr__cap_mim_m3_1    w=20 l=20

* slow output gate
* The output devices sit 6.4 times lower in current density than the sinks,
* which with their geometry sets the division, about 1:3500, and so f_int.
xmsl_p0     vg_slow    vbs        slow_s1    vdd        sky130_fd_pr__pfet_01v8       w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmsl_p1     slow_s1    vbs        slow_s2    vdd        sky130_fd_pr__pfet_01v8       w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmsl_p2     slow_s2    vbs        slow_s3    vdd        sky130_fd_pr__pfet_01v8       w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmsl_p3     slow_s3    vbs        vdd        vdd        sky130_fd_pr__pfet_01v8       w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmsl        vg_slow    vg_slow    vref       vref       sky130_fd_pr__nfet_01v8       w=40 l=2 as=11.6 ad=11.6 ps=80.58 pd=80.58
xcsl        vg_slow    vss                              sky130_fd_pr__cap_mim_m3_1    w=20 l=20

* fast output gate
xmfs_p0     vg_fast    vbs        fast_s     vdd        sky130_fd_pr__pfet_01v8       w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmfs_p1     fast_s     vbs        vdd        vdd        sky130_fd_pr__pfet_01v8       w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmfs        vg_fast    vg_fast    vref       vref       sky130_fd_pr__nfet_01v8       w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
xcfs        vg_fast    vss                              sky130_fd_pr__cap_mim_m3_1    w=20 l=20

* gap output gate
xmgp_p      vg_gap     vbs        vdd        vdd        sky130_fd_pr__pfet_01v8       w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmgp        vg_gap     vg_gap     vref       vref       sky130_fd_pr__nfet_01v8       w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xcgp        vg_gap     vss                              sky130_fd_pr__cap_mim_m3_1    w=20 l=20
xmgpon      vg_gap     dsl_en     gap_hi     vss        sky130_fd_pr__nfet_01v8       w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
xmgpoff     gap_hi     dsl_en     vdd        vdd        sky130_fd_pr__pfet_01v8       w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42

* ----------------------------------------------------------------------------
* Divider gates
* ----------------------------------------------------------------------------
* slow or fast
xmsel_s     vg_slow    sel_slow   g_div      vss        sky130_fd_pr__nfet_01v8       w=0.42 l=4 as=0.12 ad=0.12 ps=1.42 pd=1.42
xmsel_f     vg_fast    fast       g_div      vss        sky130_fd_pr__nfet_01v8       w=0.42 l=4 as=0.12 ad=0.12 ps=1.42 pd=1.42
xmseloff    g_div      dsl_en     vdd        vdd        sky130_fd_pr__pfet_01v8       w=0.42 l=4 as=0.12 ad=0.12 ps=1.42 pd=1.42

* gap: both chopper phases open
xmgap_p1    gap_s      ch1        vdd        vdd        sky130_fd_pr__pfet_01v8       w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xmgap_p2    gap        ch2        gap_s      vdd        sky130_fd_pr__pfet_01v8       w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xmgap_n1    gap        ch1        vss        vss        sky130_fd_pr__nfet_01v8       w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xmgap_n2    gap        ch2        vss        vss        sky130_fd_pr__nfet_01v8       w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42

* output switch gate, on in the gap only
* Each chopper edge kicks vg_p and vg_m by up to 0.4 V below the divider,
* which would turn a biased output device fully on. Its gate is therefore
* grounded outside the gap, while the drivers settle, and the charge that
* reaches mid_p and mid_m meanwhile passes on at the next gap.
xmgon       gap_hi     gap        g_gap      vss        sky130_fd_pr__nfet_01v8       w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xmgoff1     g_gap      ch1        vss        vss        sky130_fd_pr__nfet_01v8       w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xmgoff2     g_gap      ch2        vss        vss        sky130_fd_pr__nfet_01v8       w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42

* ----------------------------------------------------------------------------
* Current dividers
* ----------------------------------------------------------------------------
* Every device that touches sum, mid or vg sits in an isolated p-well at
* vref, so that its junctions carry no bias. At ff_hot a grounded junction
* there leaks about 0.4 pA/um2, against femtoamperes of signal.

* p side
xmsk_sp     sum_p      vg_sink    vref       vref       sky130_fd_pr__nfet_01v8       w=20 l=2 as=5.8 ad=5.8 ps=40.58 pd=40.58
xmdo_p0     sum_p      g_div      a_p1       vref       sky130_fd_pr__nfet_01v8       w=0.42 l=18 as=0.12 ad=0.12 ps=1.42 pd=1.42
xmdo_p1     a_p1       g_div      a_p2       vref       sky130_fd_pr__nfet_01v8       w=0.42 l=18 as=0.12 ad=0.12 ps=1.42 pd=1.42
xmdo_p2     a_p2       g_div      a_p3       vref       sky130_fd_pr__nfet_01v8       w=0.42 l=18 as=0.12 ad=0.12 ps=1.42 pd=1.42
xmdo_p3     a_p3       g_div      mid_p      vref       sky130_fd_pr__nfet_01v8       w=0.42 l=18 as=0.12 ad=0.12 ps=1.42 pd=1.42
xmdg_p      mid_p      g_gap      vg_p       vref       sky130_fd_pr__nfet_01v8       w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58

* m side
xmsk_sm     sum_m      vg_sink    vref       vref       sky130_fd_pr__nfet_01v8       w=20 l=2 as=5.8 ad=5.8 ps=40.58 pd=40.58
xmdo_m0     sum_m      g_div      a_m1       vref       sky130_fd_pr__nfet_01v8       w=0.42 l=18 as=0.12 ad=0.12 ps=1.42 pd=1.42
xmdo_m1     a_m1       g_div      a_m2       vref       sky130_fd_pr__nfet_01v8       w=0.42 l=18 as=0.12 ad=0.12 ps=1.42 pd=1.42
xmdo_m2     a_m2       g_div      a_m3       vref       sky130_fd_pr__nfet_01v8       w=0.42 l=18 as=0.12 ad=0.12 ps=1.42 pd=1.42
xmdo_m3     a_m3       g_div      mid_m      vref       sky130_fd_pr__nfet_01v8       w=0.42 l=18 as=0.12 ad=0.12 ps=1.42 pd=1.42
xmdg_m      mid_m      g_gap      vg_m       vref       sky130_fd_pr__nfet_01v8       w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58

* reset to vss when off
xmsumoff_p  sum_p      en_b       vss        vss        sky130_fd_pr__nfet_01v8       w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
xmsumoff_m  sum_m      en_b       vss        vss        sky130_fd_pr__nfet_01v8       w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42

* ----------------------------------------------------------------------------
* Integrating drivers
* ----------------------------------------------------------------------------
* Each driver is an inverter in Miller feedback around its own capacitor.
* N1 takes vg directly and P_q through a floating-gate coupling, so both
* pull hard on a kick and both add gm at rest. Their areas set the drivers'
* flicker noise, about 3.4 uVrms at hp in 0.5 Hz to 150 Hz.
* gq holds its charge between settle phases, which refresh it to vbp. When
* off, gq is parked at vss and the source switch cuts P_q, so a later
* refresh charges gq upward, where the vbp diode is strong.

* p side
xmn1_p      int_p      vg_p       vss        vss        sky130_fd_pr__nfet_01v8       w=100 l=5 as=29 ad=29 ps=200.58 pd=200.58
xmpq_p      int_p      gq_p       sq_p       vdd        sky130_fd_pr__pfet_01v8       w=50 l=5 as=14.5 ad=14.5 ps=100.58 pd=100.58
xmpqsw_p    sq_p       en_b       vdd        vdd        sky130_fd_pr__pfet_01v8       w=10 l=1 as=2.9 ad=2.9 ps=20.58 pd=20.58
xcq_p       vg_p       gq_p                             sky130_fd_pr__cap_mim_m3_1    w=40 l=40
xmrf1_p     gq_p       settle     rq_p       rq_p       sky130_fd_pr__nfet_01v8       w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
xmrf2_p     gq_p       en_b       rq_p       rq_p       sky130_fd_pr__nfet_01v8       w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
xmrf3_p     vbp        dsl_en     rq_p       rq_p       sky130_fd_pr__nfet_01v8       w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
xmrf4_p     rq_p       en_b       vss        vss        sky130_fd_pr__nfet_01v8       w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
xcint_p     vg_p       int_p                            sky130_fd_pr__cap_mim_m3_1    w={100*sqrt(cint_scale)} l={100*sqrt(cint_scale)}
xmintoff_p  int_p      en_b       vss        vss        sky130_fd_pr__nfet_01v8       w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58

* m side
xmn1_m      int_m      vg_m       vss        vss        sky130_fd_pr__nfet_01v8       w=100 l=5 as=29 ad=29 ps=200.58 pd=200.58
xmpq_m      int_m      gq_m       sq_m       vdd        sky130_fd_pr__pfet_01v8       w=50 l=5 as=14.5 ad=14.5 ps=100.58 pd=100.58
xmpqsw_m    sq_m       en_b       vdd        vdd        sky130_fd_pr__pfet_01v8       w=10 l=1 as=2.9 ad=2.9 ps=20.58 pd=20.58
xcq_m       vg_m       gq_m                             sky130_fd_pr__cap_mim_m3_1    w=40 l=40
xmrf1_m     gq_m       settle     rq_m       rq_m       sky130_fd_pr__nfet_01v8       w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
xmrf2_m     gq_m       en_b       rq_m       rq_m       sky130_fd_pr__nfet_01v8       w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
xmrf3_m     vbp        dsl_en     rq_m       rq_m       sky130_fd_pr__nfet_01v8       w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
xmrf4_m     rq_m       en_b       vss        vss        sky130_fd_pr__nfet_01v8       w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
xcint_m     vg_m       int_m                            sky130_fd_pr__cap_mim_m3_1    w={100*sqrt(cint_scale)} l={100*sqrt(cint_scale)}
xmintoff_m  int_m      en_b       vss        vss        sky130_fd_pr__nfet_01v8       w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58

* ----------------------------------------------------------------------------
* Output chopper
* ----------------------------------------------------------------------------
* series switches, open in settle
xmse_np     int_p      settle_b   ch_p       vss        sky130_fd_pr__nfet_01v8       w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmse_pp     int_p      settle     ch_p       vdd        sky130_fd_pr__pfet_01v8       w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmse_nm     int_m      settle_b   ch_m       vss        sky130_fd_pr__nfet_01v8       w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmse_pm     int_m      settle     ch_m       vdd        sky130_fd_pr__pfet_01v8       w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58

* ch1 straight
xmc_n1      ch_p       ch1        hp_p       vss        sky130_fd_pr__nfet_01v8       w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmc_p1      ch_p       ch1_b      hp_p       vdd        sky130_fd_pr__pfet_01v8       w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmc_n2      ch_m       ch1        hp_m       vss        sky130_fd_pr__nfet_01v8       w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmc_p2      ch_m       ch1_b      hp_m       vdd        sky130_fd_pr__pfet_01v8       w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58

* ch2 crossed
xmc_n3      ch_p       ch2        hp_m       vss        sky130_fd_pr__nfet_01v8       w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmc_p3      ch_p       ch2_b      hp_m       vdd        sky130_fd_pr__pfet_01v8       w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmc_n4      ch_m       ch2        hp_p       vss        sky130_fd_pr__nfet_01v8       w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmc_p4      ch_m       ch2_b      hp_p       vdd        sky130_fd_pr__pfet_01v8       w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58

* hp join in settle, as the input chopper joins its plates
xmjoin_n    hp_p       settle     hp_m       vss        sky130_fd_pr__nfet_01v8       w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmjoin_p    hp_p       settle_b   hp_m       vdd        sky130_fd_pr__pfet_01v8       w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58

* ----------------------------------------------------------------------------
* Fast-settle detector
* ----------------------------------------------------------------------------
* followers, body on source
xmsf_p      vss        out_p      sf_p       sf_p       sky130_fd_pr__pfet_01v8_lvt   w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmsfb_p     sf_p       vbs        vdd        vdd        sky130_fd_pr__pfet_01v8       w=8 l=4 as=2.32 ad=2.32 ps=16.58 pd=16.58
xmsf_m      vss        out_m      sf_m       sf_m       sky130_fd_pr__pfet_01v8_lvt   w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmsfb_m     sf_m       vbs        vdd        vdd        sky130_fd_pr__pfet_01v8       w=8 l=4 as=2.32 ad=2.32 ps=16.58 pd=16.58

* threshold devices
* det falls when |out_p - out_m| exceeds one nMOS Vgs at 1.7 nA, about
* 0.42 V at tt. fast then drops the reference to 0.15 nA, for release
* near 0.28 V.
xmth_p      det        sf_p       sf_m       sf_m       sky130_fd_pr__nfet_01v8       w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmth_m      det        sf_m       sf_p       sf_p       sky130_fd_pr__nfet_01v8       w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmdlo0      det        vbs        det_lo     vdd        sky130_fd_pr__pfet_01v8       w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmdlo1      det_lo     vbs        vdd        vdd        sky130_fd_pr__pfet_01v8       w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmdhi       det_hi     vbs        vdd        vdd        sky130_fd_pr__pfet_01v8       w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmdhisw     det        fast       det_hi     vdd        sky130_fd_pr__pfet_01v8       w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42

* held released while off or in settle
xmdoff      det        dsl_en     vdd        vdd        sky130_fd_pr__pfet_01v8       w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
xmdset      det        settle_b   vdd        vdd        sky130_fd_pr__pfet_01v8       w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42

* fast, high when det is low
* A pMOS against a 3 nA sink, because det only falls to sf_m, which at
* ss_cold sits above an inverter's threshold.
xmfa_p      fast       det        vdd        vdd        sky130_fd_pr__pfet_01v8       w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
xmfa_n      fast       vbn        vss        vss        sky130_fd_pr__nfet_01v8       w=0.42 l=18 as=0.12 ad=0.12 ps=1.42 pd=1.42
xmfaoff     fast       en_b       vss        vss        sky130_fd_pr__nfet_01v8       w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42

* slow select, low when fast or off
xmss_n1     sel_slow   fast       vss        vss        sky130_fd_pr__nfet_01v8       w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
xmss_n2     sel_slow   en_b       vss        vss        sky130_fd_pr__nfet_01v8       w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
xmss_p1     sel_s      fast       vdd        vdd        sky130_fd_pr__pfet_01v8       w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
xmss_p2     sel_slow   en_b       sel_s      vdd        sky130_fd_pr__pfet_01v8       w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42

* ----------------------------------------------------------------------------
* Common-mode floor
* ----------------------------------------------------------------------------
* When either output falls below floor_ref (about 0.27 V at tt), the pair
* steers current into floor_out, which pulls both sum nodes down and
* raises both outputs.
xmfl_t      floor_tail vbs        vdd        vdd        sky130_fd_pr__pfet_01v8       w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmfl_p      floor_out  int_p      floor_tail floor_tail sky130_fd_pr__pfet_01v8       w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmfl_m      floor_out  int_m      floor_tail floor_tail sky130_fd_pr__pfet_01v8       w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmfl_r      vss        floor_ref  floor_tail floor_tail sky130_fd_pr__pfet_01v8       w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmfl_d      floor_out  floor_out  vss        vss        sky130_fd_pr__nfet_01v8       w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmfl_op     sum_p      floor_out  vss        vss        sky130_fd_pr__nfet_01v8       w=0.42 l=4 as=0.12 ad=0.12 ps=1.42 pd=1.42
xmfl_om     sum_m      floor_out  vss        vss        sky130_fd_pr__nfet_01v8       w=0.42 l=4 as=0.12 ad=0.12 ps=1.42 pd=1.42
xmflref_p   floor_ref  vbs        vdd        vdd        sky130_fd_pr__pfet_01v8       w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmflref     floor_ref  floor_ref  vss        vss        sky130_fd_pr__nfet_01v8       w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58

.ends servo
