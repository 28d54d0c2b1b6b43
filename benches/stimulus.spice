* ----------------------------------------------------------------------------
* stimulus.spice   Supply, clock, reset and bias of the channel testbenches
* ----------------------------------------------------------------------------
* Needs .param reset_release (time rst_n rises). Drives the nets vdd, clk,
* rst_n and ibias, and loads out_p and out_m with the next stage's 2 pF.

vdd       vdd     0     {vdd}
iibias    vdd     ibias 100n

* clock, 16 kHz, through the pad driver's resistance
vclk      clk_src 0     pulse(0 {vdd} 10u 5n 5n 31.245u 62.5u)
rclk      clk_src clk   1k

* reset
vrst      rst_src 0     pwl(0 0 {reset_release} 0 {reset_release + 5n} {vdd})
rrst      rst_src rst_n 1k

* sampling load
cload_p   out_p   0     2p
cload_m   out_m   0     2p
