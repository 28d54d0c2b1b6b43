* ----------------------------------------------------------------------------
* trim_code.spice   Static trim code on the trim pins
* ----------------------------------------------------------------------------
* Needs .param code (0 to 15).

vtrim0    trim0_src 0  {vdd*(code - 2*floor(code/2))}
vtrim1    trim1_src 0  {vdd*(floor(code/2) - 2*floor(code/4))}
vtrim2    trim2_src 0  {vdd*(floor(code/4) - 2*floor(code/8))}
vtrim3    trim3_src 0  {vdd*(floor(code/8) - 2*floor(code/16))}
rtrim0    trim0_src trim0  1k
rtrim1    trim1_src trim1  1k
rtrim2    trim2_src trim2  1k
rtrim3    trim3_src trim3  1k
