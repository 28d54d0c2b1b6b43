* ----------------------------------------------------------------------------
* sf_in.spice   Input source followers driving the DTPA track switches
* ----------------------------------------------------------------------------

.subckt sf_in in_p in_m out_p out_m ib vdd vss

* ----------------------------------------------------------------------------
* Followers
* ----------------------------------------------------------------------------
* Body tied to source in an isolated p-well. Plain nfet_01v8 rather than
* lvt, because the extra 0.17 V of Vgs lifts the OTA output common mode to
* vcm + 0.48 V and leaves the OTA's nMOS tail room at code 0. The cmfb
* replicas are the same device at the same current, so change neither alone.

xfp vdd in_p out_p out_p sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xfm vdd in_m out_m out_m sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58

* ----------------------------------------------------------------------------
* Bias mirror
* ----------------------------------------------------------------------------
* 1:1 from the 50 nA into ib. Long channel for output resistance and
* matching, and wide enough to keep Vdsat near 0.1 V at the lowest code.

xdi ib  ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
xsp out_p ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
xsm out_m ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58

.ends sf_in
