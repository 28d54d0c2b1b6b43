* core: extracted demodulator core alone, chopped input to hold nodes

* ----------------------------------------------------------------------------
* Settings
* ----------------------------------------------------------------------------
* rsf is sf_in's output resistance, 1/(gm + gds) of its follower at 50 nA
* with its output at the mid code's vcm of 0.492 V (operating point of
* spice/sf_in.spice, tt, gm = 1.218 uS, gds = 6.7 nS).

.param edge = 5n
.param vsig = 5m
.param rsf  = 817k

* ----------------------------------------------------------------------------
* Supply, bias and mid code
* ----------------------------------------------------------------------------

vdd   vdd 0 {vdd}
iout  vdd ibo 50n
ilad  vdd ibl 200n

vt3 t3s 0 {vdd}
rt0 0   trim0 10k
rt1 0   trim1 10k
rt2 0   trim2 10k
rt3 t3s trim3 10k

xlad trim0 trim1 trim2 trim3 ibl vcm vdd 0 trim_ladder

* ----------------------------------------------------------------------------
* Phases
* ----------------------------------------------------------------------------
* 16 kHz clock, 250 us chopping period with p1 to p4 in turn. ch1 is high
* from the start of p2 to the middle of p3, ch2 from the start of p4 to the
* middle of p1.

vp2  p2s  0 pulse(0 {vdd} 62.5u   {edge} {edge} {62.5u-edge}  250u)
vp4  p4s  0 pulse(0 {vdd} 187.5u  {edge} {edge} {62.5u-edge}  250u)
vp2b p2bs 0 pulse({vdd} 0 62.5u   {edge} {edge} {62.5u-edge}  250u)
vp4b p4bs 0 pulse({vdd} 0 187.5u  {edge} {edge} {62.5u-edge}  250u)
vc1b c1bs 0 pulse({vdd} 0 62.5u   {edge} {edge} {93.75u-edge} 250u)
vc2b c2bs 0 pulse({vdd} 0 187.5u  {edge} {edge} {93.75u-edge} 250u)

rp2  p2s  p2    1k
rp4  p4s  p4    1k
rp2b p2bs p2_b  1k
rp4b p4bs p4_b  1k
rc1b c1bs ch1_b 1k
rc2b c2bs ch2_b 1k

* ----------------------------------------------------------------------------
* Chopped sf_in output
* ----------------------------------------------------------------------------
* The signal changes sign in the middle of p1 and p3, where no varactor
* tracks. Its common mode is the ladder's code 8 tap, as cmfb sets it.

ecm  cm  0 vcm 0 1
vsp  ips cm pulse({-vsig} {vsig} 31.25u {edge} {edge} {125u-edge} 250u)
vsm  ims cm pulse({vsig} {-vsig} 31.25u {edge} {edge} {125u-edge} 250u)
rsp  ips ip {rsf}
rsm  ims im {rsf}

* ----------------------------------------------------------------------------
* Core and its load
* ----------------------------------------------------------------------------

xcore ip im hp hm p2 p2_b p4 p4_b ch1_b ch2_b vdd 0 demod_core
xsfo  hp hm out_p out_m ibo vdd 0 sf_out

cop out_p 0 2p
com out_m 0 2p

* ----------------------------------------------------------------------------
* Runs
* ----------------------------------------------------------------------------
* One run for each sign of the input, read over the last two of five
* chopping periods. The difference of the two removes the core's offset.

.control
save vcm hp hm
tran 0.2u 1.25m 0 0.5u
let vdif = v(hp) - v(hm)
let vhcm = (v(hp) + v(hm))/2
meas tran difpos avg vdif from=750u to=1.25m
meas tran hcm    avg vhcm from=750u to=1.25m
meas tran vref   avg v(vcm) from=750u to=1.25m
set difpos = $&difpos
set hcm = $&hcm
set vref = $&vref

alterparam vsig = -5m
reset
tran 0.2u 1.25m 0 0.5u
let vdif = v(hp) - v(hm)
meas tran difneg avg vdif from=750u to=1.25m

* An inverted or lost output is read as the figure's floor of -60 dB
let gain = ($difpos - difneg)/20m
let gdb = -60
if gain > 1m
  let gdb = 20*log10(gain)
end
let offs = 1e3*($difpos + difneg)/2
echo "dtpa_gain_db = $&gdb"
echo "dtpa_gain = $&gain"
echo "vcm = $vref"
echo "hold_cm = $hcm"
echo "hold_offset_mv = $&offs"
.endc

.end
