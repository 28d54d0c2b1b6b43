* ----------------------------------------------------------------------------
* trim_ladder.spice   Trim-selected DTPA track common mode
* ----------------------------------------------------------------------------

.subckt trim_ladder trim0 trim1 trim2 trim3 tap3 vcm vdd vss

* ----------------------------------------------------------------------------
* Threshold replica
* ----------------------------------------------------------------------------
* The 200 nA ladder current enters at tap3, where a diode-connected replica
* of the varactor (L = 5) sets the level that every code follows. About
* 140 nA of it runs down the lower string and 60 nA through the replica.
* Keep the replica and its copies nfet_01v8 with L of at least 5 um, or the
* tracking is lost.

xdm     tap3    tap3    vss  vss sky130_fd_pr__nfet_01v8 w=116 l=5 as=33.64 ad=33.64 ps=232.6 pd=232.6

* ----------------------------------------------------------------------------
* Span current
* ----------------------------------------------------------------------------
* xm2 is four replica units whose Vgs sits below the replica's by
* n kT/q ln(4 Irep/Ispan), which xr1 turns into a span current that grows
* with temperature. The upper string and xr1 are res_high_po like the rest of
* the ladder, so each tap sits a resistor ratio times that Vgs difference
* above tap3 and the resistor corner and temperature coefficient cancel.
* xm2b is a copy of xm2 that sinks the span current back out of tap3, so the
* replica keeps its own current.

xm2_0   pd      tap3    r1      vss sky130_fd_pr__nfet_01v8 w=116 l=5 as=33.64 ad=33.64 ps=232.6 pd=232.6
xm2_1   pd      tap3    r1      vss sky130_fd_pr__nfet_01v8 w=116 l=5 as=33.64 ad=33.64 ps=232.6 pd=232.6
xm2_2   pd      tap3    r1      vss sky130_fd_pr__nfet_01v8 w=116 l=5 as=33.64 ad=33.64 ps=232.6 pd=232.6
xm2_3   pd      tap3    r1      vss sky130_fd_pr__nfet_01v8 w=116 l=5 as=33.64 ad=33.64 ps=232.6 pd=232.6
xr1_0  r1      r1_1    vss sky130_fd_pr__res_high_po w=0.35 l=1009.20
xr1_1  r1_1    vss     vss sky130_fd_pr__res_high_po w=0.35 l=1009.20

xm2b_0  tap3    tap3    r1b     vss sky130_fd_pr__nfet_01v8 w=116 l=5 as=33.64 ad=33.64 ps=232.6 pd=232.6
xm2b_1  tap3    tap3    r1b     vss sky130_fd_pr__nfet_01v8 w=116 l=5 as=33.64 ad=33.64 ps=232.6 pd=232.6
xm2b_2  tap3    tap3    r1b     vss sky130_fd_pr__nfet_01v8 w=116 l=5 as=33.64 ad=33.64 ps=232.6 pd=232.6
xm2b_3  tap3    tap3    r1b     vss sky130_fd_pr__nfet_01v8 w=116 l=5 as=33.64 ad=33.64 ps=232.6 pd=232.6
xr1b_0  r1b     r1b_1   vss sky130_fd_pr__res_high_po w=0.35 l=1009.20
xr1b_1  r1b_1   vss     vss sky130_fd_pr__res_high_po w=0.35 l=1009.20

* mirror into the top of the upper string
xpd     pd      pd      vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 as=0.12 ad=0.12 ps=1.42 pd=1.42
xpo     top     pd      vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 as=0.12 ad=0.12 ps=1.42 pd=1.42

* ----------------------------------------------------------------------------
* Ladder
* ----------------------------------------------------------------------------
* Taps placed on the block gain curve measured at tt: 0.57 dB a code up to
* code 8 and 0.36 dB a code above, where the curve flattens. The codes below
* tap3 hang from it to ground as fixed fractions of the replica's Vgs. They
* set the low end of the span and are never the trimmed code.

* base, no tap
xrb0   vss    base1  vss sky130_fd_pr__res_high_po w=0.35 l=133.61
xrb1   base1  base2  vss sky130_fd_pr__res_high_po w=0.35 l=133.61
xrb2   base2  base3  vss sky130_fd_pr__res_high_po w=0.35 l=133.61
xrb3   base3  base4  vss sky130_fd_pr__res_high_po w=0.35 l=133.61
xrb4   base4  base5  vss sky130_fd_pr__res_high_po w=0.35 l=133.61
xrb5   base5  base6  vss sky130_fd_pr__res_high_po w=0.35 l=133.61
xrb6   base6  base7  vss sky130_fd_pr__res_high_po w=0.35 l=133.61
xrb7   base7  base8  vss sky130_fd_pr__res_high_po w=0.35 l=133.61
xrb8   base8  base9  vss sky130_fd_pr__res_high_po w=0.35 l=133.61
xrb9   base9  base10 vss sky130_fd_pr__res_high_po w=0.35 l=133.61
xrb10  base10 base11 vss sky130_fd_pr__res_high_po w=0.35 l=133.61
xrb11  base11 base12 vss sky130_fd_pr__res_high_po w=0.35 l=133.61
xrb12  base12 base13 vss sky130_fd_pr__res_high_po w=0.35 l=133.61
xrb13  base13 base14 vss sky130_fd_pr__res_high_po w=0.35 l=133.61
xrb14  base14 tap0   vss sky130_fd_pr__res_high_po w=0.35 l=133.61

* lower taps, about 140 nA
xrl0   tap0   low0_1 vss sky130_fd_pr__res_high_po w=0.35 l=84.42
xrl1   low0_1 tap1   vss sky130_fd_pr__res_high_po w=0.35 l=84.42
xrl2   tap1   low1_1 vss sky130_fd_pr__res_high_po w=0.35 l=86.13
xrl3   low1_1 tap2   vss sky130_fd_pr__res_high_po w=0.35 l=86.13
xrl4   tap2   low2_1 vss sky130_fd_pr__res_high_po w=0.35 l=85.48
xrl5   low2_1 tap3   vss sky130_fd_pr__res_high_po w=0.35 l=85.48

* upper taps, span current. The string is 0.92 of the fitted lengths, so
* that code 15 leaves the OTA's pMOS cascode in saturation at ss_cold once
* cmfb holds the output common mode on vcm.
xru0   tap3    tap4    vss sky130_fd_pr__res_high_po w=0.35 l=813.92
xru1   tap4    tap5    vss sky130_fd_pr__res_high_po w=0.35 l=863.16
xru2   tap5    tap6    vss sky130_fd_pr__res_high_po w=0.35 l=875.76
xru3   tap6    tap7    vss sky130_fd_pr__res_high_po w=0.35 l=927.04
xru4   tap7    up7_1   vss sky130_fd_pr__res_high_po w=0.35 l=508.02
xru5   up7_1   tap8    vss sky130_fd_pr__res_high_po w=0.35 l=508.02
xru6   tap8    tap9    vss sky130_fd_pr__res_high_po w=0.35 l=734.39
xru7   tap9    tap10   vss sky130_fd_pr__res_high_po w=0.35 l=786.21
xru8   tap10   tap11   vss sky130_fd_pr__res_high_po w=0.35 l=878.35
xru9   tap11   tap12   vss sky130_fd_pr__res_high_po w=0.35 l=976.62
xru10  tap12   up12_1  vss sky130_fd_pr__res_high_po w=0.35 l=546.30
xru11  up12_1  tap13   vss sky130_fd_pr__res_high_po w=0.35 l=546.30
xru12  tap13   up13_1  vss sky130_fd_pr__res_high_po w=0.35 l=646.60
xru13  up13_1  tap14   vss sky130_fd_pr__res_high_po w=0.35 l=646.60
xru14  tap14   up14_1  vss sky130_fd_pr__res_high_po w=0.35 l=702.25
xru15  up14_1  top     vss sky130_fd_pr__res_high_po w=0.35 l=702.25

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
xna15   top     trim0   one7   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xpa15   top     trim0_b one7   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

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
