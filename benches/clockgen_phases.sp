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
tran 0.1u 3m 0 1u

let half   = v(vdd)[0] / 2
let period = 62.5u
let cycles = 10
let faults = 0

* ---------------------------------------------------------------------------
* Gaps between phases that must not overlap
* ---------------------------------------------------------------------------

* Each gap runs from the end of one phase to the start of the other, over
* the first ten chopping periods. An edge is over when the rail and its
* inverse have both crossed, and begins when the first of them crosses, so
* skew inside a pair counts against the gap. Edge k of the end phase is
* paired with edge k + shift of the start phase, because ch1 is closed from
* reset and p2 first rises before p4. Every gap starts at a falling rail.
set end_rail      = ( ch1    ch2    p2     p4     p2     p4     ch2    p2     ch1    p4     )
set end_inverse   = ( ch1_b  ch2_b  p2_b   p4_b   p2_b   p4_b   ch2_b  p2_b   ch1_b  p4_b   )
set start_rail    = ( ch2    ch1    p4     p2     ch1    ch2    p2     ch2    p4     ch1    )
set start_inverse = ( ch2_b  ch1_b  p4_b   p2_b   ch1_b  ch2_b  p2_b   ch2_b  p4_b   ch1_b  )
set start_edge    = ( rise   rise   rise   rise   fall   fall   rise   rise   rise   rise   )
set inverse_edge  = ( fall   fall   fall   fall   rise   rise   fall   fall   fall   fall   )
set start_shift   = ( 0      0      0      1      0      0      1      0      0      0      )
let pairs = 10

let gaps = vector(pairs) * 0 + 1e6
let pair = 0
while pair < pairs
  let i = pair + 1
  set ea_node = $end_rail[$&i]
  set eb_node = $end_inverse[$&i]
  set sa_node = $start_rail[$&i]
  set sb_node = $start_inverse[$&i]
  set sa_edge = $start_edge[$&i]
  set sb_edge = $inverse_edge[$&i]
  set shift   = $start_shift[$&i]
  let k = 1
  while k <= cycles
    let n = k + $shift
    let ea = -1
    let eb = -1
    let sa = -1
    let sb = -1
    meas tran ea when v($ea_node)=$&half fall=$&k
    meas tran eb when v($eb_node)=$&half rise=$&k
    meas tran sa when v($sa_node)=$&half $sa_edge=$&n
    meas tran sb when v($sb_node)=$&half $sb_edge=$&n
    let gap = ((sa + sb - mag(sa - sb)) - (ea + eb + mag(ea - eb))) * 0.5e9
    if ea < 0 or eb < 0 or sa < 0 or sb < 0 or gap > 2 * period * 1e9
      let faults = faults + 1
    end
    if gap < gaps[pair]
      let gaps[pair] = gap
    end
    let k = k + 1
  end
  let pair = pair + 1
end

let gap_ch1_ch2_ns = gaps[0]
let gap_ch2_ch1_ns = gaps[1]
let gap_p2_p4_ns   = gaps[2]
let gap_p4_p2_ns   = gaps[3]
let gap_p2_ch1_ns  = gaps[4]
let gap_p4_ch2_ns  = gaps[5]
let gap_ch2_p2_ns  = gaps[6]
let gap_p2_ch2_ns  = gaps[7]
let gap_ch1_p4_ns  = gaps[8]
let gap_p4_ch1_ns  = gaps[9]

* ---------------------------------------------------------------------------
* Chopper phase closed through its track phase
* ---------------------------------------------------------------------------

* p2 and p4 start on the clock edge that closes ch1 and ch2, a fraction of a
* ns apart, which is finer than the step across the edge. So the levels are
* compared at the solved points rather than at interpolated crossings: the
* lowest level of the chopper pair while either rail of its track pair is
* asserted must stay above half the supply.
let vdd_level = v(vdd)[0]
let track_p2 = (v(p2) gt half) or (v(p2_b) lt half)
let track_p4 = (v(p4) gt half) or (v(p4_b) lt half)
let closed_ch1 = (v(ch1) + vdd_level - v(ch1_b) - mag(v(ch1) - vdd_level + v(ch1_b))) * 0.5
let closed_ch2 = (v(ch2) + vdd_level - v(ch2_b) - mag(v(ch2) - vdd_level + v(ch2_b))) * 0.5
let ch1_in_p2_v = vecmin(closed_ch1 + (1 - track_p2) * 10)
let ch2_in_p4_v = vecmin(closed_ch2 + (1 - track_p4) * 10)
if ch1_in_p2_v <= half or ch1_in_p2_v > vdd_level
  let faults = faults + 1
end
if ch2_in_p4_v <= half or ch2_in_p4_v > vdd_level
  let faults = faults + 1
end

* ---------------------------------------------------------------------------
* Settle after reset release and after the code change
* ---------------------------------------------------------------------------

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
  let faults = faults + 1
end
let settle_reset_periods = (settle_end - release) / period
let settle_trim_periods = (settle_end2 - settle_start) / period
let settle_trim_delay_periods = (settle_start - trim_edge) / period

* ---------------------------------------------------------------------------
* Supply current and result
* ---------------------------------------------------------------------------

let idd = -1
meas tran idd avg i(vdd) from=1m to=2m
let clockgen_idd_ua = -idd * 1e6

* A missing edge, a pairing off by a cycle or a track phase outside its
* chopper phase sets the gap figure below zero, so the nonoverlap row fails
* rather than read a stale measure.
let nonoverlap_ns = vecmin(gaps)
if faults > 0
  let nonoverlap_ns = -1
end
let clockgen_faults = faults

print gap_ch1_ch2_ns gap_ch2_ch1_ns gap_p2_p4_ns gap_p4_p2_ns gap_p2_ch1_ns
print gap_p4_ch2_ns gap_ch2_p2_ns gap_p2_ch2_ns gap_ch1_p4_ns gap_p4_ch1_ns
print ch1_in_p2_v ch2_in_p4_v
print nonoverlap_ns settle_reset_periods settle_trim_periods settle_trim_delay_periods
print clockgen_idd_ua clockgen_faults
rusage totiter traniter trantime
.endc

.end
