* openinput.sp   Whole channel with open inputs, positive-feedback loop gain
* ----------------------------------------------------------------------------
* The 1 GOhm source resistors stand for electrodes that have come off. The
* last 2 ms, well after settle has fallen, must stay bounded.

.include ../spice/luzpar.spice
.include stimulus.spice
.include trim_code.spice

* KLU cuts the transient's CPU time by about a quarter with the same gain
.option klu

.param reset_release = 20u
.param code          = 8

* ----------------------------------------------------------------------------
* Open input
* ----------------------------------------------------------------------------

vin       src       0         {vdd/2}
rsrc_p    src       in_p      1g
rsrc_m    src       in_m      1g

xdut in_p in_m out_p out_m clk rst_n trim0 trim1 trim2 trim3 ibias vdd 0 luzpar

* ----------------------------------------------------------------------------
* Plate kick
* ----------------------------------------------------------------------------
* A 1 V pulse on 1 fF puts 1 fC on each chopper-side plate, of opposite sign,
* and takes it back 25 us later. Both edges fall between the clk rising edges
* at 3010 us and 3072.5 us, so no chopper edge lands inside the window. The
* falling edge leaves no net charge for the boundedness window.

vkick_p   kick_src_p 0        pwl(0 0 3015u 0 3015.01u 1 3040u 1 3040.01u 0)
vkick_m   kick_src_m 0        pwl(0 0 3015u 0 3015.01u -1 3040u -1 3040.01u 0)
rkick_p   kick_src_p kick_p   1k
rkick_m   kick_src_m kick_m   1k
ckick_p   kick_p     xdut.xcore.cp  1f
ckick_m   kick_m     xdut.xcore.cm  1f

* Cpf of the kit's model, read from a copy with its plates shorted, because an
* extracted cap_array holds no instance by that name
xcpf_ref  0          0        sky130_fd_pr__cap_mim_m3_1 w=6.55 l=7.4

.control
save v(vdd) v(xdut.settle) v(out_p) v(out_m) v(xdut.xcore.ota_p) v(xdut.xcore.ota_m) v(xdut.xcore.cp) v(xdut.xcore.cm)
tran 0.5u 6m 0 5u

* settle release
* Both windows assume the OTA is out of settle. If settle never falls, this
* measure fails and the run reports an error instead of a quiet plate.
let settle_level = v(xdut.settle) / v(vdd)
meas tran settle_fall when settle_level=0.5 fall=1
let settle_fall_ms = 1e3 * settle_fall
print settle_fall_ms

* ----------------------------------------------------------------------------
* Boundedness, last 2 ms
* ----------------------------------------------------------------------------

let ota_p = v(xdut.xcore.ota_p)
let ota_m = v(xdut.xcore.ota_m)
let out_spread = abs(v(out_p) - v(out_m))
let ota_lower  = (ota_p + ota_m - abs(ota_p - ota_m)) / 2
let ota_upper  = (ota_p + ota_m + abs(ota_p - ota_m)) / 2
meas tran out_spread_max max out_spread from=4m to=6m
meas tran ota_lower_min  min ota_lower  from=4m to=6m
meas tran ota_upper_max  max ota_upper  from=4m to=6m

let openinput_out_max_mv = 1e3 * out_spread_max
let openinput_ota_min_v  = ota_lower_min
let openinput_ota_max_v  = ota_upper_max
print openinput_out_max_mv openinput_ota_min_v openinput_ota_max_v

* ----------------------------------------------------------------------------
* Positive-feedback loop gain
* ----------------------------------------------------------------------------
* The plate and OTA steps are taken 2 us before and 23 us after each kick
* edge. Averaging the rising and the falling step cancels the slow drift of
* the plates through the 1 GOhm resistors.
*
* The kick charge sees the plate's effective capacitance, which is its total
* capacitance less Cpf times the OTA gain from plate to output. The loop gain
* is the returned part over the total, Cpf A / (Ceff + Cpf A). It reaches one
* when Ceff reaches zero, and beyond that the plates run away.

let plate_diff = v(xdut.xcore.cp) - v(xdut.xcore.cm)
let ota_diff   = ota_p - ota_m
meas tran plate_before_up   find plate_diff at=3013u
meas tran plate_after_up    find plate_diff at=3038u
meas tran plate_after_down  find plate_diff at=3063u
meas tran ota_before_up     find ota_diff   at=3013u
meas tran ota_after_up      find ota_diff   at=3038u
meas tran ota_after_down    find ota_diff   at=3063u

let plate_step  = (2 * plate_after_up - plate_before_up - plate_after_down) / 2
let ota_step    = (2 * ota_after_up - ota_before_up - ota_after_down) / 2
let kick_charge = 1f * (1 - plate_step / 2)
let plate_ceff  = kick_charge / (plate_step / 2)
let cpf = @c.xcpf_ref.c1[capacitance]

let pfl_plate_step_mv = 1e3 * plate_step
let pfl_ceff_pf       = 1e12 * plate_ceff
let pfl_ota_gain      = ota_step / plate_step
let pfl_loop_gain     = cpf * pfl_ota_gain / (plate_ceff + cpf * pfl_ota_gain)
print pfl_plate_step_mv pfl_ceff_pf pfl_ota_gain pfl_loop_gain
.endc
.end
