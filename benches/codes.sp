* codes.sp   whole channel, DC gain at each trim code
* ----------------------------------------------------------------------------
* The code counts up from 0 every 1.75 ms from 2 ms, then falls from 15 to 0
* at 30 ms. In each slot the input is zero for 0.75 ms (settle restarts for
* about 0.5 ms on the code change), then +0.5 mV and -0.5 mV for two chopping
* periods each.

.include ../spice/luzpar.spice
.include stimulus.spice

* KLU cuts the transient's CPU time by about a quarter with the same gain
.option klu

.param reset_release = 20u
.param step          = 0.5m
.param slot          = 1.75m
.param first         = 2m
.param zero          = 0.75m
.param hold          = 0.5m

* trim code as a binary count, one code a slot
vtrim0    trim0_src 0  pulse(0 {vdd} {first + 1*slot} 1u 1u {1*slot - 1u} {2*slot})
vtrim1    trim1_src 0  pulse(0 {vdd} {first + 2*slot} 1u 1u {2*slot - 1u} {4*slot})
vtrim2    trim2_src 0  pulse(0 {vdd} {first + 4*slot} 1u 1u {4*slot - 1u} {8*slot})
vtrim3    trim3_src 0  pulse(0 {vdd} {first + 8*slot} 1u 1u {8*slot - 1u} {16*slot})
rtrim0    trim0_src trim0  1k
rtrim1    trim1_src trim1  1k
rtrim2    trim2_src trim2  1k
rtrim3    trim3_src trim3  1k

* input steps at vdd/2, +step then -step after the zero part of each slot
vcm_p     cm_p    0      {vdd/2}
vcm_m     cm_m    0      {vdd/2}
vplus_p   mid_p   cm_p   pulse(0 {step/2}  {first + zero}        10u 10u {hold - 10u} {slot})
vminus_p  src_p   mid_p  pulse(0 {-step/2} {first + zero + hold} 10u 10u {hold - 10u} {slot})
vplus_m   mid_m   cm_m   pulse(0 {-step/2} {first + zero}        10u 10u {hold - 10u} {slot})
vminus_m  src_m   mid_m  pulse(0 {step/2}  {first + zero + hold} 10u 10u {hold - 10u} {slot})
rsrc_p    src_p   in_p   100k
rsrc_m    src_m   in_m   100k

xdut in_p in_m out_p out_m clk rst_n trim0 trim1 trim2 trim3 ibias vdd 0 luzpar

.control
save v(out_p) v(out_m) v(xdut.settle)
tran 0.5u 31.75m 0 5u
set wr_singlescale
set wr_vecnames
wrdata codes.dat v(out_p) v(out_m) v(xdut.settle)
.endc
.end
