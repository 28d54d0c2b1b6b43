* ----------------------------------------------------------------------------
* luzpar.spice   Luzpar channel top level and capacitor network
* ----------------------------------------------------------------------------
* The MIM top plate (c0) faces the OTA gate, where parasitics cost gain, and
* the bottom plate faces the chopper or the OTA output. The kit's MIM model
* has no bottom-plate capacitance, so it is added as an estimated wire load.

* ----------------------------------------------------------------------------
* MIM units
* ----------------------------------------------------------------------------

* one unit, 5 um x 5 um, about 53 fF; Cin and Cf are built from it alone so
* that Cin/Cf stays exactly 100 over the capacitor corners
.subckt cap_unit top bottom
xc top bottom sky130_fd_pr__cap_mim_m3_1 w=5 l=5
.ends

.subckt cap_bank10 top bottom
x0 top bottom cap_unit
x1 top bottom cap_unit
x2 top bottom cap_unit
x3 top bottom cap_unit
x4 top bottom cap_unit
x5 top bottom cap_unit
x6 top bottom cap_unit
x7 top bottom cap_unit
x8 top bottom cap_unit
x9 top bottom cap_unit
.ends

* Cin half, 100 units, 5.3 pF
.subckt cap_bank100 top bottom
x0 top bottom cap_bank10
x1 top bottom cap_bank10
x2 top bottom cap_bank10
x3 top bottom cap_bank10
x4 top bottom cap_bank10
x5 top bottom cap_bank10
x6 top bottom cap_bank10
x7 top bottom cap_bank10
x8 top bottom cap_bank10
x9 top bottom cap_bank10
.ends

* ----------------------------------------------------------------------------
* Channel core, phases as ports
* ----------------------------------------------------------------------------

.subckt luzpar_core in_p in_m out_p out_m ch1 ch1_b ch2 ch2_b p2 p2_b p4 p4_b settle settle_b
+ trim0 trim1 trim2 trim3 ibias vdd vss

* input chopper
xchop    in_p in_m cp cm ch1 ch1_b ch2 ch2_b settle settle_b vdd vss chopper_in

* Cin, 10.6 pF a side, half on each gate
xcin_np  gn_p cp cap_bank100
xcin_pp  gp_p cp cap_bank100
xcin_nm  gn_m cm cap_bank100
xcin_pm  gp_m cm cap_bank100

* Cf, 106 fF a side, half on each gate
xcf_np   gn_p ota_m cap_unit
xcf_pp   gp_p ota_m cap_unit
xcf_nm   gn_m ota_p cap_unit
xcf_pm   gp_m ota_p cap_unit

* Cpf, 0.85 Cf a side, to the opposite chopper-side plate
xcpf_p   cp ota_p sky130_fd_pr__cap_mim_m3_1 w=6.55 l=6.55
xcpf_m   cm ota_m sky130_fd_pr__cap_mim_m3_1 w=6.55 l=6.55

* estimated wire loads: Cin bottom plates and routing on the chopper side,
* Cf and Cpf bottom plates and routing on the OTA outputs, gate routing
cw_cp    cp     vss 200f
cw_cm    cm     vss 200f
cw_otap  ota_p  vss 20f
cw_otam  ota_m  vss 20f
cw_gnp   gn_p   vss 5f
cw_gpp   gp_p   vss 5f
cw_gnm   gn_m   vss 5f
cw_gpm   gp_m   vss 5f

* amplifier, common-mode loop and bias
xota     gn_p gp_p gn_m gp_m ota_p ota_m vcmfb settle settle_b vbn vbp vbc vdd vss ota
xcmfb    ota_p ota_m vcm vcmfb settle settle_b vbn vbp vdd vss cmfb
xbias    ibias ib_sfin ib_sfout ib_lad vbn vbp vbc vdd vss bias

* varactor common mode
xladder  trim0 trim1 trim2 trim3 ib_lad vcm vdd vss trim_ladder
cw_vcm   vcm    vss 20f

* demodulator path
xsfin    ota_p ota_m sf_p sf_m ib_sfin vdd vss sf_in
cw_sfp   sf_p   vss 10f
cw_sfm   sf_m   vss 10f
xdemod   sf_p sf_m hold_p hold_m p2 p2_b p4 p4_b ch1_b ch2_b vdd vss demod_core
xsfout   hold_p hold_m out_p out_m ib_sfout vdd vss sf_out
cw_outp  out_p  vss 20f
cw_outm  out_m  vss 20f
.ends

* ----------------------------------------------------------------------------
* Channel
* ----------------------------------------------------------------------------

.subckt luzpar in_p in_m out_p out_m clk rst_n trim0 trim1 trim2 trim3 ibias vdd vss
xclock   clk rst_n trim0 trim1 trim2 trim3 ch1 ch1_b ch2 ch2_b p1 p1_b p2 p2_b p3 p3_b p4 p4_b
+ settle settle_b vdd vss clockgen
xcore    in_p in_m out_p out_m ch1 ch1_b ch2 ch2_b p2 p2_b p4 p4_b settle settle_b
+ trim0 trim1 trim2 trim3 ibias vdd vss luzpar_core
.ends
