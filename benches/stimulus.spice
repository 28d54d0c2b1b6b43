* ----------------------------------------------------------------------------
* stimulus.spice   Supply, clock, reset and bias of the channel testbenches
* ----------------------------------------------------------------------------
* Needs .param reset_release (time rst_n rises). Drives the nets vdd, clk,
* rst_n and ibias, and loads out_p and out_m with the next stage's 2 pF.

vdd       vdd     0     {vdd}
iibias    vdd     ibias 100n

* clock, 16 kHz, through the pad driver's resistance. With 5 ns edges
* ngspice stepped across the clock buffer's edge in one 0.8 ns step at
* ss_cold and the flip-flops took wrong states, so the edges are 1 ns.
vclk      clk_src 0     pulse(0 {vdd} 10u 1n 1n 31.249u 62.5u)
rclk      clk_src clk   1k

* reset
vrst      rst_src 0     pwl(0 0 {reset_release} 0 {reset_release + 5n} {vdd})
rrst      rst_src rst_n 1k

* sampling load
cload_p   out_p   0     2p
cload_m   out_m   0     2p
