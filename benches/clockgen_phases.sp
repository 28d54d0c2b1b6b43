* clockgen_phases.sp   Clock generator phase gaps, settle and supply current

* ---------------------------------------------------------------------------
* Supply and inputs
* ---------------------------------------------------------------------------

vdd     vdd       0  {vdd}
vss     vss       0  0

* clk rises at 31.25 us and every 62.5 us after, so the first edge after
* reset release is 11.25 us later
vclk    clk_src   0  pulse(0 {vdd} 31.25u 1n 1n 31.249u 62.5u)
rclk    clk_src   clk  1k

vrst    rst_src   0  pwl(0 0 20u 0 20.005u {vdd})
rrst    rst_src   rst_n  1k

* Mid code 8, then code 9 at 2.3 ms
vtrim0  trim0_src 0  pwl(0 0 2.3m 0 2.300005m {vdd})
vtrim1  trim1_src 0  0
vtrim2  trim2_src 0  0
vtrim3  trim3_src 0  {vdd}
rtrim0  trim0_src trim0  1k
rtrim1  trim1_src trim1  1k
rtrim2  trim2_src trim2  1k
rtrim3  trim3_src trim3  1k

* ---------------------------------------------------------------------------
* Clock generator and switch-gate loads
* ---------------------------------------------------------------------------

xdut clk rst_n trim0 trim1 trim2 trim3 ch1 ch1_b ch2 ch2_b p1 p1_b p2 p2_b
+    p3 p3_b p4 p4_b settle settle_b vdd vss clockgen

cch1    ch1       0  0.2p
cch1b   ch1_b     0  0.2p
cch2    ch2       0  0.2p
cch2b   ch2_b     0  0.2p
cp1     p1        0  0.2p
cp1b    p1_b      0  0.2p
cp2     p2        0  0.2p
cp2b    p2_b      0  0.2p
cp3     p3        0  0.2p
cp3b    p3_b      0  0.2p
cp4     p4        0  0.2p
cp4b    p4_b      0  0.2p
cset    settle    0  0.2p
csetb   settle_b  0  0.2p

* ---------------------------------------------------------------------------
* Measurements
* ---------------------------------------------------------------------------

.control
save vdd clk rst_n trim0 ch1 ch1_b ch2 ch2_b p1 p1_b p2 p2_b p3 p3_b p4 p4_b settle settle_b i(vdd)
* The gaps are a few ns between edges of a 24-stage delay line. At the
* default reltol of 1e-3 the step across the line shifted the ss_cold gap
* by over 1 ns (4.9 ns against 6.0 ns at 1e-4, and 6.0 ns with chgtol
* 1e-16 alone), so this bench runs at 1e-4.
option reltol=1e-4
tran 0.1u 3m 0 1u

let half   = v(vdd)[0] / 2
let period = 62.5u
let cycles = 10
let missing = 0

* Gap of each edge pair, over the first ten clock cycles. The pair ends
* when the ending phase and its inverse have both crossed, and the next
* starts when the first of the starting pair crosses, so skew inside a
* pair counts against the gap.
*                 p2 to ch1  ch1 to ch2  p4 to ch2  ch2 to ch1
set end_rail      = ( p2     ch1      p4     ch2    )
set end_inverse   = ( p2_b   ch1_b    p4_b   ch2_b  )
set start_rail    = ( ch1    ch2      ch2    ch1    )
set start_inverse = ( ch1_b  ch2_b    ch2_b  ch1_b  )
set start_edge    = ( fall   rise     fall   rise   )
set inverse_edge  = ( rise   fall     rise   fall   )

let gaps = vector(4) * 0 + 1e6
let pair = 0
while pair < 4
  let i = pair + 1
  set ea_node = $end_rail[$&i]
  set eb_node = $end_inverse[$&i]
  set sa_node = $start_rail[$&i]
  set sb_node = $start_inverse[$&i]
  set sa_edge = $start_edge[$&i]
  set sb_edge = $inverse_edge[$&i]
  let k = 1
  while k <= cycles
    let ea = -1
    let eb = -1
    let sa = -1
    let sb = -1
    meas tran ea when v($ea_node)=$&half fall=$&k
    meas tran eb when v($eb_node)=$&half rise=$&k
    meas tran sa when v($sa_node)=$&half $sa_edge=$&k
    meas tran sb when v($sb_node)=$&half $sb_edge=$&k
    if ea < 0 or eb < 0 or sa < 0 or sb < 0
      let missing = missing + 1
    end
    let gap = ((sa + sb - mag(sa - sb)) - (ea + eb + mag(ea - eb))) * 0.5e9
    if gap < gaps[pair]
      let gaps[pair] = gap
    end
    let k = k + 1
  end
  let pair = pair + 1
end

let gap_p2_ch1_ns  = gaps[0]
let gap_ch1_ch2_ns = gaps[1]
let gap_p4_ch2_ns  = gaps[2]
let gap_ch2_ch1_ns = gaps[3]
let nonoverlap_ns = vecmin(gaps)

* Settle after reset release and after the code change
let release = -1
let trim_edge = -1
let settle_end = -1
let settle_start = -1
let settle_end2 = -1
meas tran release when v(rst_n)=$&half rise=1
meas tran trim_edge when v(trim0)=$&half rise=1
meas tran settle_end when v(settle)=$&half fall=1
meas tran settle_start when v(settle)=$&half rise=1
meas tran settle_end2 when v(settle)=$&half fall=2
if release < 0 or trim_edge < 0 or settle_end < 0 or settle_start < 0 or settle_end2 < 0
  let missing = missing + 1
end
let settle_reset_periods = (settle_end - release) / period
let settle_trim_periods = (settle_end2 - settle_start) / period
let settle_trim_delay_periods = (settle_start - trim_edge) / period

* Supply current over four whole chopping periods
let idd = -1
meas tran idd avg i(vdd) from=1m to=2m
let clockgen_idd_ua = -idd * 1e6

let clockgen_missing_edges = missing
print gap_p2_ch1_ns gap_ch1_ch2_ns gap_p4_ch2_ns gap_ch2_ch1_ns
print nonoverlap_ns settle_reset_periods settle_trim_periods settle_trim_delay_periods
print clockgen_idd_ua clockgen_missing_edges
rusage totiter traniter trantime
.endc

.end
