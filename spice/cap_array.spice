* ----------------------------------------------------------------------------
* cap_array.spice   Input, feedback and positive-feedback MIM capacitors
* ----------------------------------------------------------------------------
* The MIM top plate (c0) faces the OTA gate, where parasitics cost gain, and
* the bottom plate faces the chopper or the OTA output. The layout's dummy
* units have both plates on one net, so LVS drops them and they are left out.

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
* Capacitor network
* ----------------------------------------------------------------------------

.subckt cap_array cp cm gn_p gp_p gn_m gp_m ota_p ota_m vss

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

* Cpf, about 0.95 Cf a side, to the opposite chopper-side plate. Sized on the
* extracted array, whose 225 fF on each chopper-side plate lowers the
* open-input loop gain, for a loop gain near 0.85 at tt (design review R28)
xcpf_p   cp ota_p sky130_fd_pr__cap_mim_m3_1 w=6.55 l=7.4
xcpf_m   cm ota_m sky130_fd_pr__cap_mim_m3_1 w=6.55 l=7.4

.ends cap_array
