* startup.sp   power-up and reset of the whole channel
* ----------------------------------------------------------------------------
* The supply ramps from zero in 100 us and rst_n rises 1 ms later. The
* reference is the operating point of the same deck with the supply already
* up and rst_n low, which the deck writes before the transient.

.include ../spice/luzpar.spice
.include trim_code.spice

* KLU cuts the transient's CPU time by about a quarter with the same gain
.option klu

.param ramp          = 0
.param code          = 8
.param reset_release = 1.1m

vdd       vdd     0     pwl(0 {vdd*(1 - ramp)} 100u {vdd})
iibias    vdd     ibias 100n
vclk      clk_src 0     pulse(0 {vdd} 10u 1n 1n 31.249u 62.5u)
rclk      clk_src clk   1k
vrst      rst_src 0     pwl(0 0 {reset_release} 0 {reset_release + 5n} {vdd})
rrst      rst_src rst_n 1k
cload_p   out_p   0     2p
cload_m   out_m   0     2p

vin_p     src_p   0     {vdd/2}
vin_m     src_m   0     {vdd/2}
rsrc_p    src_p   in_p  100k
rsrc_m    src_m   in_m  100k

xdut in_p in_m out_p out_m clk rst_n trim0 trim1 trim2 trim3 ibias vdd 0 luzpar

.control
op
set wr_singlescale
set wr_vecnames
wrdata startup_op.dat v(rst_n) v(xdut.xcore.gn_p) v(xdut.xcore.gn_m) v(xdut.xcore.gp_p) v(xdut.xcore.gp_m) v(xdut.xcore.ota_p) v(xdut.xcore.ota_m) v(xdut.xcore.vcmfb) v(xdut.xcore.vbn) v(xdut.xcore.vbp) v(xdut.xcore.vbc) v(xdut.xcore.vcm)
alterparam ramp = 1
reset
save v(rst_n) v(xdut.xcore.gn_p) v(xdut.xcore.gn_m) v(xdut.xcore.gp_p) v(xdut.xcore.gp_m) v(xdut.xcore.ota_p) v(xdut.xcore.ota_m) v(xdut.xcore.vcmfb) v(xdut.xcore.vbn) v(xdut.xcore.vbp) v(xdut.xcore.vbc) v(xdut.xcore.vcm)
tran 0.5u 12m 0 5u
wrdata startup.dat v(rst_n) v(xdut.xcore.gn_p) v(xdut.xcore.gn_m) v(xdut.xcore.gp_p) v(xdut.xcore.gp_m) v(xdut.xcore.ota_p) v(xdut.xcore.ota_m) v(xdut.xcore.vcmfb) v(xdut.xcore.vbn) v(xdut.xcore.vbp) v(xdut.xcore.vbc) v(xdut.xcore.vcm)
.endc
.end
