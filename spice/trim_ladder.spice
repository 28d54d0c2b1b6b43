* ----------------------------------------------------------------------------
* trim_ladder.spice   Trim-selected DTPA track common mode
* ----------------------------------------------------------------------------

.subckt trim_ladder trim0 trim1 trim2 trim3 ib vcm vdd vss

* ----------------------------------------------------------------------------
* Threshold replica
* ----------------------------------------------------------------------------
* The ladder hangs across the diode instead of standing on it, because the
* useful common modes (0.26 V to 0.54 V at tt) reach below any diode Vgs at
* these currents. Every tap is then a fixed fraction of the replica's Vgs,
* so the taps follow the varactor threshold and ignore the resistor corner.
* The ladder takes about 150 nA of the 200 nA and the diode the rest.

xdr ib    ib    vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=5 as=0.464 ad=0.464 ps=3.78 pd=3.78

* ----------------------------------------------------------------------------
* Ladder
* ----------------------------------------------------------------------------
* Taps placed for about 0.5 dB of DTPA gain per code on the gain curve
* measured at tt. The base string carries no tap.

* base string
xrb0   vss    base1  vss sky130_fd_pr__res_high_po w=0.35 l=178.42
xrb1   base1  base2  vss sky130_fd_pr__res_high_po w=0.35 l=178.42
xrb2   base2  base3  vss sky130_fd_pr__res_high_po w=0.35 l=178.42
xrb3   base3  base4  vss sky130_fd_pr__res_high_po w=0.35 l=178.42
xrb4   base4  base5  vss sky130_fd_pr__res_high_po w=0.35 l=178.42
xrb5   base5  base6  vss sky130_fd_pr__res_high_po w=0.35 l=178.42
xrb6   base6  base7  vss sky130_fd_pr__res_high_po w=0.35 l=178.42
xrb7   base7  base8  vss sky130_fd_pr__res_high_po w=0.35 l=178.42
xrb8   base8  base9  vss sky130_fd_pr__res_high_po w=0.35 l=178.42
xrb9   base9  tap0   vss sky130_fd_pr__res_high_po w=0.35 l=178.42

* tap string
xrt1   tap0   tap1   vss sky130_fd_pr__res_high_po w=0.35 l=108.07
xrt2   tap1   tap2   vss sky130_fd_pr__res_high_po w=0.35 l=99.50
xrt3   tap2   tap3   vss sky130_fd_pr__res_high_po w=0.35 l=98.18
xrt4   tap3   tap4   vss sky130_fd_pr__res_high_po w=0.35 l=98.84
xrt5   tap4   tap5   vss sky130_fd_pr__res_high_po w=0.35 l=104.62
xrt6   tap5   tap6   vss sky130_fd_pr__res_high_po w=0.35 l=109.59
xrt7   tap6   tap7   vss sky130_fd_pr__res_high_po w=0.35 l=112.77
xrt8   tap7   tap8   vss sky130_fd_pr__res_high_po w=0.35 l=112.61
xrt9   tap8   tap9   vss sky130_fd_pr__res_high_po w=0.35 l=121.16
xrt10  tap9   tap10  vss sky130_fd_pr__res_high_po w=0.35 l=115.42
xrt11  tap10  tap11  vss sky130_fd_pr__res_high_po w=0.35 l=126.68
xrt12  tap11  tap12  vss sky130_fd_pr__res_high_po w=0.35 l=155.03
xrt13  tap12  tap13  vss sky130_fd_pr__res_high_po w=0.35 l=172.94
xrt14  tap13  tap14  vss sky130_fd_pr__res_high_po w=0.35 l=171.73
xrt15  tap14  ib     vss sky130_fd_pr__res_high_po w=0.35 l=181.67

* ----------------------------------------------------------------------------
* Code inverters
* ----------------------------------------------------------------------------

xip0 trim0_b trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xin0 trim0_b trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xip1 trim1_b trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xin1 trim1_b trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xip2 trim2_b trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xin2 trim2_b trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xip3 trim3_b trim3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xin3 trim3_b trim3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* ----------------------------------------------------------------------------
* Selection tree
* ----------------------------------------------------------------------------

* level 1, trim0
xna0    tap0   trim0_b one0   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xpa0    tap0   trim0   one0   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xna1    tap1   trim0   one0   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xpa1    tap1   trim0_b one0   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xna2    tap2   trim0_b one1   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xpa2    tap2   trim0   one1   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xna3    tap3   trim0   one1   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xpa3    tap3   trim0_b one1   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xna4    tap4   trim0_b one2   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xpa4    tap4   trim0   one2   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xna5    tap5   trim0   one2   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xpa5    tap5   trim0_b one2   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xna6    tap6   trim0_b one3   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xpa6    tap6   trim0   one3   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xna7    tap7   trim0   one3   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xpa7    tap7   trim0_b one3   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xna8    tap8   trim0_b one4   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xpa8    tap8   trim0   one4   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xna9    tap9   trim0   one4   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xpa9    tap9   trim0_b one4   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xna10   tap10  trim0_b one5   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xpa10   tap10  trim0   one5   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xna11   tap11  trim0   one5   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xpa11   tap11  trim0_b one5   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xna12   tap12  trim0_b one6   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xpa12   tap12  trim0   one6   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xna13   tap13  trim0   one6   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xpa13   tap13  trim0_b one6   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xna14   tap14  trim0_b one7   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xpa14   tap14  trim0   one7   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xna15   ib     trim0   one7   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xpa15   ib     trim0_b one7   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* level 2, trim1
xnb0    one0   trim1_b two0   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xpb0    one0   trim1   two0   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xnb1    one1   trim1   two0   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xpb1    one1   trim1_b two0   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xnb2    one2   trim1_b two1   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xpb2    one2   trim1   two1   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xnb3    one3   trim1   two1   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xpb3    one3   trim1_b two1   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xnb4    one4   trim1_b two2   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xpb4    one4   trim1   two2   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xnb5    one5   trim1   two2   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xpb5    one5   trim1_b two2   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xnb6    one6   trim1_b two3   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xpb6    one6   trim1   two3   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xnb7    one7   trim1   two3   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xpb7    one7   trim1_b two3   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* level 3, trim2
xnc0    two0   trim2_b three0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xpc0    two0   trim2   three0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xnc1    two1   trim2   three0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xpc1    two1   trim2_b three0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xnc2    two2   trim2_b three1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xpc2    two2   trim2   three1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xnc3    two3   trim2   three1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xpc3    two3   trim2_b three1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* level 4, trim3
xnd0    three0 trim3_b vcm    vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xpd0    three0 trim3   vcm    vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xnd1    three1 trim3   vcm    vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xpd1    three1 trim3_b vcm    vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

.ends trim_ladder
