* array: Cin/Cf of the drawn capacitor array on an ideal virtual ground

* ----------------------------------------------------------------------------
* Drive
* ----------------------------------------------------------------------------
* Each gate node sits on a 0 V source, so only the capacitance between the
* driven nodes and the gates is read, as the OTA's virtual ground would see
* it. Copy xin drives both chopper-side plates, xf both OTA outputs, and
* xplate the p side's plate alone, whose other load is its parasitic.

vdrive  drive 0 dc 0 ac 1

vin_np  in_np 0 dc 0
vin_pp  in_pp 0 dc 0
vin_nm  in_nm 0 dc 0
vin_pm  in_pm 0 dc 0
xin drive drive in_np in_pp in_nm in_pm 0 0 0 cap_array

vf_np   f_np  0 dc 0
vf_pp   f_pp  0 dc 0
vf_nm   f_nm  0 dc 0
vf_pm   f_pm  0 dc 0
xf 0 0 f_np f_pp f_nm f_pm drive drive 0 cap_array

vplate  drive plate dc 0
vpl_out pl_out 0 dc 0
xplate plate 0 0 0 0 0 pl_out 0 0 cap_array

* ----------------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------------

.control
ac lin 1 100 100
let w = 2 * pi * 100
let cin_p = mag(i(vin_np) + i(vin_pp)) / w
let cin_m = mag(i(vin_nm) + i(vin_pm)) / w
let cf_p  = mag(i(vf_np) + i(vf_pp)) / w
let cf_m  = mag(i(vf_nm) + i(vf_pm)) / w
let cpf   = mag(i(vpl_out)) / w
let plate = mag(i(vplate)) / w - cin_p - cpf

let cin_cf_db_p = 20 * log10(cin_p / cf_p)
let cin_cf_db_m = 20 * log10(cin_m / cf_m)
let cin_pf_p    = cin_p * 1e12
let cin_pf_m    = cin_m * 1e12
let cf_ff_p     = cf_p * 1e15
let cf_ff_m     = cf_m * 1e15
let cpf_ff      = cpf * 1e15
let plate_ff    = plate * 1e15

* the side farther from 40 dB
let away_p    = abs(cin_cf_db_p - 40)
let away_m    = abs(cin_cf_db_m - 40)
let cin_cf_db = cin_cf_db_p * (away_p ge away_m) + cin_cf_db_m * (away_p lt away_m)

print cin_pf_p cin_pf_m cf_ff_p cf_ff_m cpf_ff plate_ff cin_cf_db_p cin_cf_db_m cin_cf_db
.endc
.end
