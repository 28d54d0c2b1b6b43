* ----------------------------------------------------------------------------
* sf_in.spice   Input source followers driving the DTPA track switches
* ----------------------------------------------------------------------------

.subckt sf_in in_p in_m out_p out_m ib dsl_en vdd vss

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

* ----------------------------------------------------------------------------
* Pull-down booster, on while dsl_en is high
* ----------------------------------------------------------------------------
* With the servo on and an electrode offset, the OTA output jumps at every
* chopper edge while the electrode's charge arrives through the source, and
* the 50 nA sink alone brings the tracking varactor (about 11 pF) down at
* 4.6 mV/us. A replica of each follower senses when its current collapses,
* and a pull-down of about 1 uA then runs until the follower conducts again.
* The undershoot that the booster's delay leaves is harmless, because the
* follower pulls up hard.

xinvn dsl_b dsl_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xinvp dsl_b dsl_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xtop  vsw   dsl_b  vdd vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58

* pull-up reference, about 10 nA from ib
xdref pref  ib     vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 as=0.12 ad=0.12 ps=1.42 pd=1.42
xpref pref  pref   vsw vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 as=0.12 ad=0.12 ps=1.42 pd=1.42

* p side: replica at a fifth of the follower's current, mirrored twice onto
* the pull-down's gate, which a 3x sink holds low against the reference
xfrp  dp_p  in_p   out_p out_p sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
xdp_p dp_p  dp_p   vsw vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 as=0.12 ad=0.12 ps=1.42 pd=1.42
xmp_p ny_p  dp_p   vsw vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 as=0.12 ad=0.12 ps=1.42 pd=1.42
xdn_p ny_p  ny_p   vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 as=0.12 ad=0.12 ps=1.42 pd=1.42
xmn_p y_p   ny_p   vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=4 as=0.37 ad=0.37 ps=2.84 pd=2.84
xpy_p y_p   pref   vsw vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 as=0.12 ad=0.12 ps=1.42 pd=1.42
xpd_p out_p y_p    en_p vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 as=0.12 ad=0.12 ps=1.42 pd=1.42
xen_p en_p  dsl_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42

* m side
xfrm  dp_m  in_m   out_m out_m sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
xdp_m dp_m  dp_m   vsw vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 as=0.12 ad=0.12 ps=1.42 pd=1.42
xmp_m ny_m  dp_m   vsw vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 as=0.12 ad=0.12 ps=1.42 pd=1.42
xdn_m ny_m  ny_m   vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 as=0.12 ad=0.12 ps=1.42 pd=1.42
xmn_m y_m   ny_m   vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=4 as=0.37 ad=0.37 ps=2.84 pd=2.84
xpy_m y_m   pref   vsw vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 as=0.12 ad=0.12 ps=1.42 pd=1.42
xpd_m out_m y_m    en_m vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 as=0.12 ad=0.12 ps=1.42 pd=1.42
xen_m en_m  dsl_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42

.ends sf_in
