* caps.sp   Cin/Cf and the positive-feedback loop gain from the MIM model
* ----------------------------------------------------------------------------
* Each capacitor is driven by 1 V at 100 Hz from a node of its own, and its
* capacitance is taken from the current. The plate parasitic is the chopper
* plate's estimated wire load.

* ----------------------------------------------------------------------------
* MIM units
* ----------------------------------------------------------------------------
* Local copies of the cap_array units, because the configuration may hand the
* deck an extracted cap_array, which holds no unit subcircuit.

.subckt caps_unit top bottom
xc top bottom sky130_fd_pr__cap_mim_m3_1 w=5 l=5
.ends

.subckt caps_bank10 top bottom
x0 top bottom caps_unit
x1 top bottom caps_unit
x2 top bottom caps_unit
x3 top bottom caps_unit
x4 top bottom caps_unit
x5 top bottom caps_unit
x6 top bottom caps_unit
x7 top bottom caps_unit
x8 top bottom caps_unit
x9 top bottom caps_unit
.ends

.subckt caps_bank100 top bottom
x0 top bottom caps_bank10
x1 top bottom caps_bank10
x2 top bottom caps_bank10
x3 top bottom caps_bank10
x4 top bottom caps_bank10
x5 top bottom caps_bank10
x6 top bottom caps_bank10
x7 top bottom caps_bank10
x8 top bottom caps_bank10
x9 top bottom caps_bank10
.ends

.param plate = 200f

vdrive    drive   0     dc 0 ac 1
vcin      drive   n_cin dc 0
vcf       drive   n_cf  dc 0
vcpf      drive   n_cpf dc 0
xcin      n_cin   0     caps_bank100
xcin2     n_cin   0     caps_bank100
xcf       n_cf    0     caps_unit
xcf2      n_cf    0     caps_unit
xcpf      n_cpf   0     sky130_fd_pr__cap_mim_m3_1 w=6.55 l=7.4

.control
ac lin 1 100 100
let cin  = mag(i(vcin)) / (2*pi*100)
let cf   = mag(i(vcf)) / (2*pi*100)
let cpf  = mag(i(vcpf)) / (2*pi*100)
let cin_pf = cin * 1e12
let cf_ff  = cf * 1e15
let cpf_ff = cpf * 1e15
let cin_cf_db = 20 * log10(cin / cf)
let pfl_loop_gain = cpf * cin / (cf * (cin + 200e-15 + cpf))
print cin_pf cf_ff cpf_ff cin_cf_db pfl_loop_gain
.endc
.end
