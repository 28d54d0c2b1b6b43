* ----------------------------------------------------------------------------
* sf_out.spice   Output source followers for the 2 pF load
* ----------------------------------------------------------------------------

.subckt sf_out in_p in_m out_p out_m ib vdd vss

* ----------------------------------------------------------------------------
* Followers
* ----------------------------------------------------------------------------
* Low-threshold and wide, in isolated p-wells with body at source. At the
* lowest code the hold node sits near 0.43 V at ss_cold, and a regular
* nfet_01v8 would leave no room for the current sink below it.

xfp vdd in_p out_p out_p sky130_fd_pr__nfet_01v8_lvt w=80 l=0.5 as=23.2 ad=23.2 ps=160.58 pd=160.58
xfm vdd in_m out_m out_m sky130_fd_pr__nfet_01v8_lvt w=80 l=0.5 as=23.2 ad=23.2 ps=160.58 pd=160.58

* ----------------------------------------------------------------------------
* Bias mirror
* ----------------------------------------------------------------------------
* 1:4 from the 50 nA into ib. Deep weak inversion so that the sinks stay
* saturated down to about 70 mV.

xdi ib    ib vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58

xsp1 out_p ib vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
xsp2 out_p ib vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
xsp3 out_p ib vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
xsp4 out_p ib vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58

xsm1 out_m ib vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
xsm2 out_m ib vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
xsm3 out_m ib vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
xsm4 out_m ib vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58

.ends sf_out
