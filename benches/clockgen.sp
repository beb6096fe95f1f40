* clock generator gaps, early-phase lead and strobe timing
.param vsupply={vdd}
vdd vdd 0 {vsupply}
vss vss 0 0

* At slow, 0 C the first plain Newton step of the operating point gives NaN in the
* PSP devices and the stepping that follows never recovers; start with gmin stepping.
.option noopiter

* CLK through 50 ohm, 2 ns edges
vclk clk_src 0 pulse(0 {vsupply} 1.953u 2n 2n 1.951u 3.906u)
rclk clk_src clk 50

xdut clk vss p1 p1b p2 p2b p1e p1eb p2e p2eb strobe vdd vss zh_clockgen

* switch gate loads, the gates of each phase at 0.6 V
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

* comparator strobe load
xcmp cm cm strobe dp dn q qb vdd vss zh_comparator
* wire loads of DP to QB towards the DAC logic
xwdp dp vss cparasitic c=10f
xwdn dn vss cparasitic c=10f
xwq q vss cparasitic c=10f
xwqb qb vss cparasitic c=10f
vcm cm 0 0.6

* a phase counts as on while either of its pair is on
bon1 on1 0 v = max(v(p1), v(vdd) - v(p1b))
bon2 on2 0 v = max(v(p2), v(vdd) - v(p2b))
boff1 off1 0 v = min(v(p1), v(vdd) - v(p1b))
boff2 off2 0 v = min(v(p2), v(vdd) - v(p2b))
bon1e on1e 0 v = max(v(p1e), v(vdd) - v(p1eb))
bon2e on2e 0 v = max(v(p2e), v(vdd) - v(p2eb))

.control
set num_threads=1
save v(vdd) i(vdd) v(on1) v(on2) v(off1) v(off2) v(on1e) v(on2e) v(strobe)
tran 0.1n 13.7u 0 5n
let half = v(vdd)[0] / 2

* cycles 2 and 3; a failed measure leaves no vector, so the run fails
let gap12 = vector(2)
let gap21 = vector(2)
let lead1 = vector(2)
let lead2 = vector(2)
let strobe_gap = vector(4)
let k = 2
while k le 3
  unlet t1off t2on t2off t1on t1main t1early t2main t2early tsup tsdown
  meas tran t1off when v(on1) = half fall = $&k
  meas tran t2on when v(on2) = half rise = $&k
  meas tran t2off when v(on2) = half fall = $&k
  meas tran t1on when v(on1) = half rise = $&k
  meas tran t1main when v(off1) = half fall = $&k
  meas tran t1early when v(on1e) = half fall = $&k
  meas tran t2main when v(off2) = half fall = $&k
  meas tran t2early when v(on2e) = half fall = $&k
  meas tran tsup when v(strobe) = half rise = $&k
  meas tran tsdown when v(strobe) = half fall = $&k
  let i = k - 2
  let gap12[i] = (t2on - t1off) * 1e9
  let gap21[i] = (t1on - t2off) * 1e9
  let lead1[i] = (t1main - t1early) * 1e9
  let lead2[i] = (t2main - t2early) * 1e9
  let strobe_gap[2 * i] = (tsup - t1off) * 1e9
  let strobe_gap[2 * i + 1] = (t1on - tsdown) * 1e9
  let k = k + 1
end
meas tran iavg avg i(vdd) from = 3.906u to = 11.718u

let gap12_ns = vecmin(gap12)
let gap21_ns = vecmin(gap21)
let lead1_ns = vecmin(lead1)
let lead2_ns = vecmin(lead2)
let strobe_gap_ns = vecmin(strobe_gap)
let idd_ua = -iavg * 1e6
echo "gap12_ns = $&gap12_ns"
echo "gap21_ns = $&gap21_ns"
echo "lead1_ns = $&lead1_ns"
echo "lead2_ns = $&lead2_ns"
echo "strobe_gap_ns = $&strobe_gap_ns"
echo "idd_ua = $&idd_ua"
.endc
.end
