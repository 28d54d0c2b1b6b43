* zin.sp   input impedance at 100 Hz with the positive-feedback loop
* ----------------------------------------------------------------------------
* The differential impedance is the 100 Hz pin voltage over the 100 Hz current
* in the source resistors, over one signal period from 2.5 ms.

.include ../spice/luzpar.spice
.include stimulus.spice
.include trim_code.spice

* KLU cuts the transient's CPU time by about a quarter with the same gain
.option klu

.param reset_release = 20u
.param code          = 8
.param amplitude     = 1m

vin_p     src_p   0     sin({vdd/2} {amplitude/2} 100)
vin_m     src_m   0     sin({vdd/2} {-amplitude/2} 100)
rsrc_p    src_p   in_p  100k
rsrc_m    src_m   in_m  100k

xdut in_p in_m out_p out_m clk rst_n trim0 trim1 trim2 trim3 ibias vdd 0 luzpar

.control
save v(src_p) v(in_p) v(in_m) v(xdut.settle)
tran 0.5u 12.5m 0 5u
set wr_singlescale
set wr_vecnames
wrdata zin.dat v(src_p) v(in_p) v(in_m) v(xdut.settle)
.endc
.end
