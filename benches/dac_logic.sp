* DAC select logic through reset and a fixed decision pattern
.param vsupply={vdd}
vdd vdd 0 {vsupply}
vss vss 0 0

* At slow, 0 C the first plain Newton step of the operating point gives NaN in the
* PSP devices and the stepping that follows never recovers; start with gmin stepping.
.option noopiter

* CLK through 50 ohm, low for the first half cycle
vclk clk_src 0 pulse(0 {vsupply} 1.953u 2n 2n 1.951u 3.906u)
rclk clk_src clk 50

* RSTN low for two cycles, released in mid phi1 (the release sweep alters this source)
vrst rstn_src 0 pwl(0 0 6.8355u 0 6.8375u {vsupply})
rrst rstn_src rstn 50

xclock clk vss p1 p1b p2 p2b p1e p1eb p2e p2eb strobe vdd vss zh_clockgen

* comparator stand-in: DP or DN follows STROBE, and a NOR latch holds Q
vdec dec 0 pwl(0 1 6.8355u 1 6.8375u 1 10.7415u 1 10.7435u 1 14.6475u 1 14.6495u 1 18.5535u 1 18.5555u 0 22.4595u 0 22.4615u 0 26.3655u 0 26.3675u 1 30.2715u 1 30.2735u 0 34.1775u 0 34.1795u 1)
bdp dp_src 0 v = v(strobe) * v(dec)
bdn dn_src 0 v = v(strobe) * (1 - v(dec))
rdp dp_src dp 1k
rdn dn_src dn 1k
xlq q dn qb vdd vss sg13g2_nor2_1
xlqb qb dp q vdd vss sg13g2_nor2_1
.nodeset v(q)=0 v(qb)={vsupply}

xdut clk rstn vss dp dn q qb p1 p2 s1p s1pb s1n s1nb s2p s2pb s2n s2nb rst rstb bs vdd vss zh_dac_logic

* DAC gates of both integrators and the integrator reset gates
vmid mid 0 0.6
xg1 mid mid s1p s1pb vdd vss zh_switch_s
xg2 mid mid s1p s1pb vdd vss zh_switch_s
xg3 mid mid s1n s1nb vdd vss zh_switch_s
xg4 mid mid s1n s1nb vdd vss zh_switch_s
xg5 mid mid s2p s2pb vdd vss zh_switch_s
xg6 mid mid s2p s2pb vdd vss zh_switch_s
xg7 mid mid s2n s2nb vdd vss zh_switch_s
xg8 mid mid s2n s2nb vdd vss zh_switch_s
xg9 mid mid rst rstb vdd vss zh_switch_s
xg10 mid mid rst rstb vdd vss zh_switch_s
xg11 mid mid rst rstb vdd vss zh_switch_s
xg12 mid mid rst rstb vdd vss zh_switch_s
xbs bs_load bs vdd vss sg13g2_inv_1

* both DAC selects of one integrator on at once
bov1 ov1 0 v = min(v(s1p), v(s1n)) > v(vdd) / 2 ? 1 : 0
bov2 ov2 0 v = min(v(s2p), v(s2n)) > v(vdd) / 2 ? 1 : 0

.control
set num_threads=1
save v(vdd) v(s1p) v(s1n) v(s2p) v(s2n) v(bs) v(ov1) v(ov2) v(rst) v(clk) v(p1) v(p2)
tran 0.1n 38.279u 0 10n
let half = v(vdd)[0] / 2
meas tran ov1int integ v(ov1) from = 0 to = 38.279u
meas tran ov2int integ v(ov2) from = 0 to = 38.279u
let overlap_ns = ov1int * 1e9
let overlap2_ns = ov2int * 1e9

* decision k: S1 in the phi2 after CLK falls at (k + 1) T, S2 in the phi1 after it, BS in between
let expect = vector(9)
let expect[0] = 0
let expect[1] = 0
let expect[2] = 0
let expect[3] = 1
let expect[4] = 0
let expect[5] = 0
let expect[6] = 1
let expect[7] = 0
let expect[8] = 1
let forced_ok = 1
let pattern_errors = 0
let k = 0
while k lt 9
  unlet s1pv s1nv s2pv s2nv bsv
  let tphi2 = ((k + 1) + 0.25) * 3.906u
  let tbit = ((k + 1) + 0.5) * 3.906u
  let tphi1 = ((k + 1) + 0.75) * 3.906u
  meas tran s1pv find v(s1p) at = $&tphi2
  meas tran s1nv find v(s1n) at = $&tphi2
  meas tran s2pv find v(s2p) at = $&tphi1
  meas tran s2nv find v(s2n) at = $&tphi1
  meas tran bsv find v(bs) at = $&tbit
  let wrong = 0
  if expect[k] gt 0.5
    let wrong = (s1pv lt half) + (s1nv gt half) + (s2pv lt half) + (s2nv gt half) + (bsv lt half)
  else
    let wrong = (s1pv gt half) + (s1nv lt half) + (s2pv gt half) + (s2nv lt half) + (bsv gt half)
  end
  if k lt 3
    if wrong gt 0
      let forced_ok = 0
    end
  else
    let pattern_errors = pattern_errors + wrong
  end
  let k = k + 1
end
* the synchronised reset falls once and stays low
meas tran rst_fall when v(rst) = half fall = 1
let rst_from = rst_fall + 10n
meas tran rst_after max v(rst) from = $&rst_from to = 38.279u
let rst_fall_us = rst_fall * 1e6
let rst_after_v = rst_after
echo "overlap_ns = $&overlap_ns"
echo "rst_fall_us = $&rst_fall_us"
echo "rst_after_v = $&rst_after_v"
echo "overlap2_ns = $&overlap2_ns"
echo "forced_ok = $&forced_ok"
echo "pattern_errors = $&pattern_errors"

* release sweep over one CLK period, around the edges of the first cycle
let period = 3.906u
meas tran clk_rise when v(clk) = half rise = 1
meas tran clk_fall when v(clk) = half fall = 1
meas tran p1_rise when v(p1) = half rise = 1
meas tran p1_fall when v(p1) = half fall = 1
meas tran p2_fall when v(p2) = half fall = 1
meas tran p2_rise when v(p2) = half rise = 1
let points = vector(16)
let points[0] = clk_rise - 2n
let points[1] = clk_rise
let points[2] = clk_rise + 1n
let points[3] = clk_rise + 2n
let points[4] = p2_fall - 2n
let points[5] = p2_fall + 2n
let points[6] = p1_rise - 2n
let points[7] = p1_rise + 2n
let points[8] = 0.75 * period
let points[9] = clk_fall - 2n
let points[10] = clk_fall + 2n
let points[11] = p1_fall - 2n
let points[12] = p1_fall + 2n
let points[13] = p2_rise - 2n
let points[14] = p2_rise + 2n
let points[15] = 1.25 * period
* the points and the decision times hold only while P1 is the CLK-high phase
let edge_order = (clk_rise lt p2_fall) * (p2_fall lt p1_rise) * (p1_rise lt clk_fall) * (clk_fall lt p1_fall) * (p1_fall lt p2_rise) * (p2_rise lt 1.5 * period)
set edges_in_order = "$&edge_order"
set point_list = ( $&points )
let supply_v = v(vdd)[0]
set supply = "$&supply_v"
set clk_first = "$&clk_rise"
set release_errors = 0
set release_runs = 0
set latency_min = 1
set latency_max = 0
* alter needs no reset, so the kit's cell library is parsed only once
foreach point $point_list
  let start = $point - 1n
  let end = $point + 1n
  alter @vrst[pwl] = [ 0 0 $&start 0 $&end $supply ]
  tran 0.1n 14.85u 0 200n
  let half = v(vdd)[0] / 2
  let period = 3.906u
  let bad = 0

  * RST starts high, falls once, and stays low
  let above = v(rst) gt half
  let last = length(above) - 1
  let before_last = last - 1
  let later = above[1,$&last]
  let earlier = above[0,$&before_last]
  let crossings = floor(mean(abs(later - earlier)) * last + 0.5)
  let rst_start = above[0]
  let rst_fall = 0
  if (crossings eq 1) & (rst_start eq 1)
    meas tran rst_fall when v(rst) = half fall = 1
    let from = rst_fall + 10n
    meas tran rst_after max v(rst) from = $&from to = 14.85u
    let bad = bad + (rst_after gt 0.1)
  else
    let bad = bad + 1
  end

  * synchronous, and within two CLK periods of the release
  let latency = rst_fall - $point
  let since_edge = rst_fall - $clk_first
  let since_edge = since_edge - period * floor(since_edge / period)
  let bad = bad + (latency lt 0) + (latency gt 2 * period + 20n) + (since_edge gt 20n)
  let bad = bad + (rst_fall gt 3 * period)
  let low = $latency_min
  let high = $latency_max
  let low = (latency lt low) * latency + (latency ge low) * low
  let high = (latency gt high) * latency + (latency le high) * high
  set latency_min = "$&low"
  set latency_max = "$&high"

  meas tran ov1int integ v(ov1) from = 0 to = 14.85u
  meas tran ov2int integ v(ov2) from = 0 to = 14.85u
  let bad = bad + (ov1int gt 0) + (ov2int gt 0)

  * decisions 1 to 3 are +1 unless forced
  let k = 1
  while k le 3
    let tphi2 = (k + 0.25) * period
    let tbit = (k + 0.5) * period
    let tphi1 = (k + 0.75) * period
    meas tran s1pv find v(s1p) at = $&tphi2
    meas tran s1nv find v(s1n) at = $&tphi2
    meas tran s2pv find v(s2p) at = $&tphi1
    meas tran s2nv find v(s2n) at = $&tphi1
    meas tran bsv find v(bs) at = $&tbit
    if rst_fall gt k * period
      let bad = bad + (s1pv gt half) + (s1nv lt half) + (s2pv gt half) + (s2nv lt half) + (bsv gt half)
    else
      let bad = bad + (s1pv lt half) + (s1nv gt half) + (s2pv lt half) + (s2nv gt half) + (bsv lt half)
    end
    let k = k + 1
  end

  let rel_us = $point * 1e6
  let fall_us = rst_fall * 1e6
  echo "release at $&rel_us us: RST falls at $&fall_us us, $&bad errors"
  let errors = $release_errors + (bad gt 0)
  let runs = $release_runs + 1
  set release_errors = "$&errors"
  set release_runs = "$&runs"
  destroy $curplot
end
let missing = 16 - $release_runs + (1 - $edges_in_order)
let release_errors = $release_errors + missing
let latency_min_us = $latency_min * 1e6
let latency_max_us = $latency_max * 1e6
echo "release_latency_min_us = $&latency_min_us"
echo "release_latency_max_us = $&latency_max_us"
echo "release_errors = $&release_errors"
.endc
.end
