* rejection.sp   whole channel, common-mode and supply rejection
* ----------------------------------------------------------------------------
* 100 mVpp at 50 Hz on both inputs, the electrode imbalance in series with
* in_p, and 10 mVpp at 100 Hz on the supply, all in one transient. A 1 mVpp
* differential tone at 250 Hz gives the gain that both are referred to. The
* output is fitted from 2.5 ms to 14.5 ms, 0.6 of a 50 Hz period.

.include ../spice/luzpar.spice
.include stimulus.spice
.include trim_code.spice

* KLU cuts the transient's CPU time by about a quarter with the same gain
.option klu

.param reset_release = 20u
.param code          = 8
.param common        = 50m
.param ripple        = 5m
.param test          = 0.5m

* The macro runs from its own rippled supply. The DC vdd node of the
* stimulus then feeds only the bias current source.
vsupply   supply  0     sin({vdd} {ripple} 100)

* 250 Hz lies clear of every sum and difference of 50 Hz and 100 Hz up to
* the second order. The read-out hold lowers the gain there by 0.06 dB
* against 50 Hz, which lowers both figures by as much.
vcm       cm      0     sin({vdd/2} {common} 50)
vtest_p   src_p   cm    sin(0 {test/2} 250)
vtest_m   src_m   cm    sin(0 {-test/2} 250)

* electrode imbalance, 51 kOhm in parallel with 47 nF
rimb      src_p   imb_p 51k
cimb      src_p   imb_p 47n
rsrc_p    imb_p   in_p  100k
rsrc_m    src_m   in_m  100k

xdut in_p in_m out_p out_m clk rst_n trim0 trim1 trim2 trim3 ibias supply 0 luzpar

.control
save v(cm) v(supply) v(src_p) v(src_m) v(out_p) v(out_m) v(xdut.settle)
tran 0.5u 14.5m 0 5u
rusage trantime
set wr_singlescale
set wr_vecnames
wrdata rejection.dat v(cm) v(supply) v(src_p) v(src_m) v(out_p) v(out_m) v(xdut.settle)
.endc
.end
