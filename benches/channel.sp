* channel.sp   whole channel, 100 Hz gain at the mid code
* ----------------------------------------------------------------------------
* One 100 Hz period is measured from 2.5 ms, after settle has fallen (2 ms after
* reset) and the output has recovered. Transistors from pin to pin, with the
* clock generator as kit cells.

.include ../spice/luzpar.spice
.include stimulus.spice
.include trim_code.spice

* KLU cuts the transient's CPU time by about a quarter with the same gain
.option klu

* The 5 us largest step (against 1 us) moved the gain by 0.001 dB at tt with
* a quarter fewer time points, so every whole-channel transient uses it.

.param reset_release = 20u
.param code          = 8
.param amplitude     = 0.5m

* input, 1 mVpp differential at vdd/2 through 100 kOhm per side
vin_p     src_p   0     sin({vdd/2} {amplitude/2} 100)
vin_m     src_m   0     sin({vdd/2} {-amplitude/2} 100)
rsrc_p    src_p   in_p  100k
rsrc_m    src_m   in_m  100k

xdut in_p in_m out_p out_m clk rst_n trim0 trim1 trim2 trim3 ibias vdd 0 luzpar

.control
save v(src_p) v(src_m) v(out_p) v(out_m) v(xdut.settle) vdd#branch v(xdut.xcore.ota_p) v(xdut.xcore.ota_m)
tran 0.5u 12.5m 0 5u
rusage trantime
set wr_singlescale
set wr_vecnames
wrdata channel.dat v(src_p) v(src_m) v(out_p) v(out_m) v(xdut.settle) vdd#branch v(xdut.xcore.ota_p) v(xdut.xcore.ota_m)
.endc
.end
