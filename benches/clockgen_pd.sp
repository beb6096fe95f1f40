* clock generator and DAC logic through power-down edges swept over the CLK period
.param vsupply={vdd}
vdd vdd 0 {vsupply}
vss vss 0 0

* As in the clockgen bench, the operating point at slow, 0 C needs gmin stepping first.
* The select pairs switch a few hundred ps apart when PD sets the forced flag, which
* reltol = 1e-3 resolved wrongly, so the sweep keeps the project's 1e-4.
.option noopiter

* CLK through 50 ohm, 2 ns edges. Cycle k starts as CLK rises at (k + 1/2) T.
vclk clk_src 0 pulse(0 {vsupply} 1.953u 2n 2n 1.951u 3.906u)
rclk clk_src clk 50

* RSTN rises in mid phi1 of cycle 1, so the DAC logic runs from the phi2 of cycle 3
vrst rstn_src 0 pwl(0 0 5.8595u 0 5.8615u {vsupply})
rrst rstn_src rstn 50

* PD through 50 ohm, 2 ns edges, written by the control section for each chunk
vpd pd_src 0 pwl(0 0 1u 0)
rpd pd_src pd 50

xclock clk pd p1 p1b p2 p2b p1e p1eb p2e p2eb strobe vdd vss zh_clockgen

* switch gate loads as in the clockgen bench
vmid mid 0 0.6
xg1 mid mid p1 p1b vdd vss zh_switch_l
xg2 mid mid p1 p1b vdd vss zh_switch_l
xg3 mid mid p1 p1b vdd vss zh_switch_l
xg4 mid mid p1 p1b vdd vss zh_switch_l
xg5 mid mid p1 p1b vdd vss zh_switch_s
xg6 mid mid p1 p1b vdd vss zh_switch_s
xg7 mid mid p1 p1b vdd vss zh_switch_s
xg8 mid mid p1 p1b vdd vss zh_switch_s
xg9 mid mid p1 p1b vdd vss zh_switch_s
xg10 mid mid p1 p1b vdd vss zh_switch_s
xg11 mid mid p1 p1b vdd vss zh_switch_s
xg12 mid mid p1 p1b vdd vss zh_switch_s
xg13 mid mid p2 p2b vdd vss zh_switch_l
xg14 mid mid p2 p2b vdd vss zh_switch_l
xg15 mid mid p2 p2b vdd vss zh_switch_l
xg16 mid mid p2 p2b vdd vss zh_switch_l
xg17 mid mid p2 p2b vdd vss zh_switch_s
xg18 mid mid p2 p2b vdd vss zh_switch_s
xg19 mid mid p2 p2b vdd vss zh_switch_s
xg20 mid mid p2 p2b vdd vss zh_switch_s
xg21 mid mid p2 p2b vdd vss zh_switch_s
xg22 mid mid p2 p2b vdd vss zh_switch_s
xg23 mid mid p2 p2b vdd vss zh_switch_s
xg24 mid mid p2 p2b vdd vss zh_switch_s
xg25 mid mid p1e p1eb vdd vss zh_switch_l
xg26 mid mid p1e p1eb vdd vss zh_switch_l
xg27 mid mid p1e p1eb vdd vss zh_switch_s
xg28 mid mid p1e p1eb vdd vss zh_switch_s
xg29 mid mid p1e p1eb vdd vss zh_switch_s
xg30 mid mid p1e p1eb vdd vss zh_switch_s
xg31 mid mid p2e p2eb vdd vss zh_switch_l
xg32 mid mid p2e p2eb vdd vss zh_switch_l
xg33 mid mid p2e p2eb vdd vss zh_switch_s
xg34 mid mid p2e p2eb vdd vss zh_switch_s
xg35 mid mid p2e p2eb vdd vss zh_switch_s
xg36 mid mid p2e p2eb vdd vss zh_switch_s

* The comparator decides +1 in every cycle. Only a +1 decision has a select
* that the forced flag moves, so it is the case in which a PD edge can overlap them.
vinp inp 0 0.65
vinn inn 0 0.55
xcmp inp inn strobe dp dn q qb vdd vss zh_comparator
* wire loads of the comparator outputs towards the DAC logic
xwdp dp vss cparasitic c=10f
xwdn dn vss cparasitic c=10f
xwq q vss cparasitic c=10f
xwqb qb vss cparasitic c=10f

xlogic clk rstn pd dp dn q qb p1 p2 s1p s1pb s1n s1nb s2p s2pb s2n s2nb rst rstb bs vdd vss zh_dac_logic

* DAC and reset gate loads as in the dac_logic bench
xd1 mid mid s1p s1pb vdd vss zh_switch_s
xd2 mid mid s1p s1pb vdd vss zh_switch_s
xd3 mid mid s1n s1nb vdd vss zh_switch_s
xd4 mid mid s1n s1nb vdd vss zh_switch_s
xd5 mid mid s2p s2pb vdd vss zh_switch_s
xd6 mid mid s2p s2pb vdd vss zh_switch_s
xd7 mid mid s2n s2nb vdd vss zh_switch_s
xd8 mid mid s2n s2nb vdd vss zh_switch_s
xd9 mid mid rst rstb vdd vss zh_switch_s
xd10 mid mid rst rstb vdd vss zh_switch_s
xd11 mid mid rst rstb vdd vss zh_switch_s
xd12 mid mid rst rstb vdd vss zh_switch_s
xbs bs_load bs vdd vss sg13g2_inv_1

* a phase counts as on while either of its pair is on
bon1 on1 0 v = max(v(p1), v(vdd) - v(p1b))
bon2 on2 0 v = max(v(p2), v(vdd) - v(p2b))

* above half supply only while both of a pair are
bphases phases 0 v = min(v(on1), v(on2))
bselect1 select1 0 v = min(v(s1p), v(s1n))
bselect2 select2 0 v = min(v(s2p), v(s2n))

* benches/clockgen_pd.py sets the chunk of trials of each run, and a smaller step
* limit where a run stopped by chance
.csparam chunk=0
.csparam maxstep=2e-7

.control
set num_threads=1
save v(vdd) v(pd) v(on1) v(on2) v(p1) v(p2) v(phases) v(select1) v(select2)

* For each CLK edge, rising then falling, PD is moved by 61 offsets from 0 to
* 30 ns in 0.5 ns steps and 9 more from 230 ns in 200 ns steps. An offset runs
* from the start of the CLK ramp to the start of the PD ramp. Trial j of a chunk
* raises PD in cycle 4 j + 4 and lowers it one period later at the same offset.
* The two cycles after that release the DAC logic again, so that every rising
* PD edge meets it running.
let period = 3.906u
let first = 1.953u
let fine = 61
let per_edge = 70
let per_chunk = 20
let designed = 2 * per_chunk
let windows = 2 * per_chunk
let supply = @vdd[dc]

let violations = 0
let overlap_edges = 0
let select_edges = 0
let short_edges = 0
let before_sweep = 0
let own_gap = 1
let sweep_gap = 1
let shortest = 1

* PD edges of this chunk
let edges = vector(windows)
let wave = vector(8 * per_chunk + 2) * 0
let j = 0
while j lt per_chunk
  let g = chunk * per_chunk + j
  let clk_edge = floor(g / per_edge)
  let m = g - clk_edge * per_edge
  let offset = (m lt fine) * m * 0.5n + (m ge fine) * ((m - fine) * 200n + 230n)
  let rise = first + (4 * j + 4 + clk_edge / 2) * period + offset
  let edges[2 * j] = rise
  let edges[2 * j + 1] = rise + period
  let wave[8 * j + 2] = rise
  let wave[8 * j + 4] = rise + 2n
  let wave[8 * j + 5] = supply
  let wave[8 * j + 6] = rise + period
  let wave[8 * j + 7] = supply
  let wave[8 * j + 8] = rise + period + 2n
  let j = j + 1
end
alter @vpd[pwl] = wave
let stop = first + (4 * per_chunk + 3.25) * period
tran 0.1n $&stop 0 $&maxstep
let half = v(vdd)[0] / 2
let last = length(v(pd)) - 1
let before_last = last - 1

* edges that happened
let above = v(pd) gt half
let later = above[1,$&last]
let earlier = above[0,$&before_last]
let swept = floor(mean(abs(later - earlier)) * last + 0.5)

* least gap in normal operation, cycles 1 to 3
let k = 2
while k le 4
  unlet t1off t2on t2off t1on
  meas tran t1off when v(on1) = half fall = $&k
  meas tran t2on when v(on2) = half rise = $&k
  meas tran t2off when v(on2) = half fall = $&k
  meas tran t1on when v(on1) = half rise = $&k
  let gap12 = t2on - t1off
  let gap21 = t1on - t2off
  let own_gap = (gap12 lt own_gap) * gap12 + (gap12 ge own_gap) * own_gap
  let own_gap = (gap21 lt own_gap) * gap21 + (gap21 ge own_gap) * own_gap
  let k = k + 1
end

* overlaps of the phases and of each select pair, by the edge they follow
let flags = vector(3 * windows) * 0
let kind = 0
foreach pair phases select1 select2
  let above = v($pair) gt half
  let later = above[1,$&last]
  let earlier = above[0,$&before_last]
  let starts = floor(mean(later gt earlier) * last + 0.5)
  let before_sweep = before_sweep + above[0]
  let k = 1
  while k le starts
    unlet t_on t_off
    meas tran t_on when v($pair) = half rise = $&k
    let window = floor(mean(edges le t_on) * windows + 0.5) - 1
    if window lt 0
      let before_sweep = before_sweep + 1
    else
      let flags[kind * windows + window] = 1
    end

    * an overlap of the phases stands as a negative gap
    if (kind eq 0) & (window ge 0)
      let ends = floor(mean(later lt earlier) * last + 0.5)
      let overlap = stop - t_on
      if k le ends
        meas tran t_off when v($pair) = half fall = $&k
        let overlap = t_off - t_on
      end
      let sweep_gap = (-overlap lt sweep_gap) * (-overlap) + (-overlap ge sweep_gap) * sweep_gap
    end
    let k = k + 1
  end
  let kind = kind + 1
end

* gaps after the PD edges where the phases do not overlap
set other = on2
foreach phase on1 on2
  let above = v($phase) gt half
  let later = above[1,$&last]
  let earlier = above[0,$&before_last]
  let starts = floor(mean(later gt earlier) * last + 0.5)
  let k = 1
  while k le starts
    unlet t_on t_other_off t_other_on
    meas tran t_on when v($phase) = half rise = $&k
    if t_on gt edges[0]
      meas tran t_other_off when v($other) = half fall = last to = $&t_on
      meas tran t_other_on when v($other) = half rise = last to = $&t_on
      if t_other_off gt t_other_on
        let gap = t_on - t_other_off
        let sweep_gap = (gap lt sweep_gap) * gap + (gap ge sweep_gap) * sweep_gap
      end
    end
    let k = k + 1
  end
  set other = on1
end

* P1 and P2 pulses, by the edge before their end
let short = vector(windows) * 0
foreach phase p1 p2
  let above = v($phase) gt half
  let later = above[1,$&last]
  let earlier = above[0,$&before_last]
  let starts = floor(mean(later gt earlier) * last + 0.5)
  let ends = floor(mean(later lt earlier) * last + 0.5)
  let high_first = above[0]
  let k = 1
  while k le starts
    let end_number = k + high_first
    if end_number le ends
      unlet t_up t_down
      meas tran t_up when v($phase) = half rise = $&k
      meas tran t_down when v($phase) = half fall = $&end_number
      let width = t_down - t_up
      let window = floor(mean(edges le t_down) * windows + 0.5) - 1
      if window ge 0
        let shortest = (width lt shortest) * width + (width ge shortest) * shortest
        if width lt own_gap
          let short[window] = 1
        end
      end
    end
    let k = k + 1
  end
end

* tally by edge
let w = 0
while w lt windows
  let overlapped = flags[w]
  let selected = (flags[windows + w] + flags[2 * windows + w]) gt 0
  let cut = short[w]
  let overlap_edges = overlap_edges + overlapped
  let select_edges = select_edges + selected
  let short_edges = short_edges + cut
  if (overlapped + selected + cut) gt 0
    let violations = violations + 1
    let g = chunk * per_chunk + floor(w / 2)
    let clk_edge = floor(g / per_edge)
    let m = g - clk_edge * per_edge
    let offset_ns = ((m lt fine) * m * 0.5n + (m ge fine) * ((m - fine) * 200n + 230n)) * 1e9
    let direction = w - 2 * floor(w / 2)
    echo "PD edge $&direction (0 rising, 1 falling) $&offset_ns ns after CLK edge $&clk_edge (0 rising, 1 falling): overlap $&overlapped, selects $&selected, short pulse $&cut"
  end
  let w = w + 1
end

let violations = violations + before_sweep
let own_gap_ns = own_gap * 1e9
let sweep_gap_ns = sweep_gap * 1e9
let shortest_ns = shortest * 1e9
echo "edges = $&swept"
echo "edges_designed = $&designed"
echo "overlap_edges = $&overlap_edges"
echo "select_edges = $&select_edges"
echo "short_edges = $&short_edges"
echo "before_sweep = $&before_sweep"
echo "gap_ns = $&own_gap_ns"
echo "sweep_gap_ns = $&sweep_gap_ns"
echo "shortest_pulse_ns = $&shortest_ns"
if swept lt designed
  echo "violations = failed"
else
  echo "violations = $&violations"
end
.endc
.end
