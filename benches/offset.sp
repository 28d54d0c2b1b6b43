* offset.sp   whole channel, input-referred offset of one mismatch sample
* ----------------------------------------------------------------------------
* Zero input is read over 2.5 ms to 3 ms, after settle has fallen, then a
* +0.5 mV step from 3 ms is read over 3.5 ms to 4 ms for the gain.

.include ../spice/luzpar.spice
.include stimulus.spice
.include trim_code.spice

* KLU cuts the transient's CPU time by about a quarter with the same gain
.option klu

.param mc_mm_switch  = 1
.param reset_release = 20u
.param code          = 8
.param step          = 0.5m

vin_p     src_p   0     pwl(0 {vdd/2} 3m {vdd/2} 3.01m {vdd/2 + step/2})
vin_m     src_m   0     pwl(0 {vdd/2} 3m {vdd/2} 3.01m {vdd/2 - step/2})
rsrc_p    src_p   in_p  100k
rsrc_m    src_m   in_m  100k

xdut in_p in_m out_p out_m clk rst_n trim0 trim1 trim2 trim3 ibias vdd 0 luzpar

.control
save v(out_p) v(out_m) v(xdut.settle)
tran 0.5u 4m 0 5u
set wr_singlescale
set wr_vecnames
wrdata offset.dat v(out_p) v(out_m) v(xdut.settle)
.endc
.end
