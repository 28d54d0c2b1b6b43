* ---------------------------------------------------------------------------
* bias.spice   Bias lines and sourced currents from ibias
* ---------------------------------------------------------------------------

.subckt bias ibias ib_sfin ib_sfout ib_lad vbn vbp vbc vdd vss

* ---------------------------------------------------------------------------
* Input diode and sinks
* ---------------------------------------------------------------------------

* nMOS unit w=4 l=4 at 100 nA, shared with the OTA and cmfb tails
xmd     ibias  ibias  vss    vss  sky130_fd_pr__nfet_01v8 w=4    l=4  as=1.16 ad=1.16 ps=8.58 pd=8.58

* two units in series for 50 nA
xmsp0   vbp    ibias  nsp    vss  sky130_fd_pr__nfet_01v8 w=4    l=4  as=1.16 ad=1.16 ps=8.58 pd=8.58
xmsp1   nsp    ibias  vss    vss  sky130_fd_pr__nfet_01v8 w=4    l=4  as=1.16 ad=1.16 ps=8.58 pd=8.58
xmsc0   vbc    ibias  nsc    vss  sky130_fd_pr__nfet_01v8 w=4    l=4  as=1.16 ad=1.16 ps=8.58 pd=8.58
xmsc1   nsc    ibias  vss    vss  sky130_fd_pr__nfet_01v8 w=4    l=4  as=1.16 ad=1.16 ps=8.58 pd=8.58

* ---------------------------------------------------------------------------
* pMOS gate line
* ---------------------------------------------------------------------------

* Narrow long diode at 50 nA sits above the OTA input Vsg by the Vsd of
* the OTA tail. L = 20, the longest model bin, leaves the tail near 59 mV
* above Vdsat at ss_cold. Same unit for every pMOS mirror.
xmbp    vbp    vbp    vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=20 as=0.12 ad=0.12 ps=1.42 pd=1.42

* ---------------------------------------------------------------------------
* pMOS cascode line
* ---------------------------------------------------------------------------

* Two devices in series act as one L=37 diode, about 0.27 V above the
* input Vsg, for 0.13 V on the tail and on the input. L=40 left the OTA's
* pMOS cascode 41 mV at ss_cold and code 15 once the cmfb's slow path put
* the output common mode on vcm, so the input gives up about 10 mV to it.
xmbc0   nbc    vbc    vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=20 as=0.12 ad=0.12 ps=1.42 pd=1.42
xmbc1   vbc    vbc    nbc    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=17 as=0.12 ad=0.12 ps=1.42 pd=1.42

* ---------------------------------------------------------------------------
* nMOS tail line
* ---------------------------------------------------------------------------

* 50 nA into two units in series matches one unit at 100 nA
xmpn    vbn    vbp    vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=20 as=0.12 ad=0.12 ps=1.42 pd=1.42
xmdn0   vbn    vbn    ndn    vss  sky130_fd_pr__nfet_01v8 w=4    l=4  as=1.16 ad=1.16 ps=8.58 pd=8.58
xmdn1   ndn    vbn    vss    vss  sky130_fd_pr__nfet_01v8 w=4    l=4  as=1.16 ad=1.16 ps=8.58 pd=8.58

* ---------------------------------------------------------------------------
* Sourced outputs
* ---------------------------------------------------------------------------

xmo1    ib_sfin  vbp  vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=20 as=0.12 ad=0.12 ps=1.42 pd=1.42
xmo2    ib_sfout vbp  vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=20 as=0.12 ad=0.12 ps=1.42 pd=1.42
xmo3    ib_lad   vbp  vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=20 as=0.12 ad=0.12 ps=1.42 pd=1.42
xmo4    ib_lad   vbp  vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=20 as=0.12 ad=0.12 ps=1.42 pd=1.42
xmo5    ib_lad   vbp  vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=20 as=0.12 ad=0.12 ps=1.42 pd=1.42
xmo6    ib_lad   vbp  vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=20 as=0.12 ad=0.12 ps=1.42 pd=1.42

.ends bias
