* ----------------------------------------------------------------------------
* luzpar.spice   Luzpar channel top level
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Channel core, phases as ports
* ----------------------------------------------------------------------------

.subckt luzpar_core in_p in_m out_p out_m ch1 ch1_b ch2 ch2_b p2 p2_b p4 p4_b settle settle_b
+ trim0 trim1 trim2 trim3 ibias vdd vss

* input chopper
xchop    in_p in_m cp cm ch1 ch1_b ch2 ch2_b settle settle_b vdd vss chopper_in

* Cin, Cf and Cpf of both sides
xcaps    cp cm gn_p gp_p gn_m gp_m ota_p ota_m vss cap_array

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
