* comparator decisions at 1 mV and 0 V
.param vsupply={vdd}
vdd vdd 0 {vsupply}
vss vss 0 0

* inputs, 0.6 V common mode through 5 kohm
vcm cm 0 0.6
vp sp cm pwl(0 0.5m 4.406u 0.5m 4.416u -0.5m 8.312u -0.5m 8.322u 0.5m 12.218u 0.5m 12.228u -0.5m 16.124u -0.5m 16.134u 0m 20.03u 0m 20.04u 0m 23.936u 0m 23.946u -0.5m 27.842u -0.5m 27.852u 0.5m 31.748u 0.5m 31.758u -0.5m 35.654u -0.5m 35.664u 0.5m)
vn sn cm pwl(0 -0.5m 4.406u -0.5m 4.416u 0.5m 8.312u 0.5m 8.322u -0.5m 12.218u -0.5m 12.228u 0.5m 16.124u 0.5m 16.134u 0m 20.03u 0m 20.04u 0m 23.936u 0m 23.946u 0.5m 27.842u 0.5m 27.852u -0.5m 31.748u -0.5m 31.758u 0.5m 35.654u 0.5m 35.664u -0.5m)
rp sp inp 5k
rn sn inn 5k
cp inp 0 100f
cn inn 0 100f

* strobe through 50 ohm, low for the first half cycle
vstb stb_src 0 pulse(0 {vsupply} 1.953u 2n 2n 1.949u 3.906u)
rstb stb_src strobe 50

xdut inp inn strobe dp dn q qb vdd vss zh_comparator
* wire loads of DP to QB towards the DAC logic
xwdp dp vss cparasitic c=10f
xwdn dn vss cparasitic c=10f
xwq q vss cparasitic c=10f
xwqb qb vss cparasitic c=10f

* next-stage loads
xl1 dpl dp vdd vss sg13g2_inv_1
xl2 dpl2 dp vdd vss sg13g2_inv_1
xl3 dnl dn vdd vss sg13g2_inv_1
xl4 dnl2 dn vdd vss sg13g2_inv_1
xl5 ql q vdd vss sg13g2_inv_1
xl6 qbl qb vdd vss sg13g2_inv_1

* winner and loser of each decision
bhi hi 0 v = max(v(dp), v(dn))
blo lo 0 v = min(v(dp), v(dn))

.control
set num_threads=1
save v(vdd) v(strobe) v(dp) v(dn) v(q) v(hi) v(lo)
tran 0.2n 41.0130u 0 1n
let half = v(vdd)[0] / 2
let expect = vector(10)
let expect[0] = 1
let expect[1] = -1
let expect[2] = 1
let expect[3] = -1
let expect[4] = 0
let expect[5] = 0
let expect[6] = -1
let expect[7] = 1
let expect[8] = -1
let expect[9] = 1
let errors = 0
let both_high = 0
let decide_ns = 0
let k = 0
while k lt 10
  let tend = (k + 1) * 3.906e-06 - 20n
  let tnext = (k + 1.5) * 3.906e-06 - 20n
  let tstb = (k + 0.5) * 3.906e-06 - 20n
  let nrise = k + 1
  unlet tup tdec dpend dnend qend lomax
  meas tran tup when v(strobe) = half rise = $&nrise
  meas tran tdec when v(hi) = half rise = 1 from = $&tstb
  meas tran dpend find v(dp) at = $&tend
  meas tran dnend find v(dn) at = $&tend
  meas tran qend find v(q) at = $&tnext
  meas tran lomax max v(lo) from = $&tstb to = $&tend
  let tdns = (tdec - tup) * 1e9
  if tdns gt decide_ns
    let decide_ns = tdns
  end
  if lomax gt half
    let both_high = both_high + 1
  end
  if abs(dpend - dnend) lt 0.8 * v(vdd)[0]
    let errors = errors + 1
  end
  if expect[k] gt 0
    if dpend lt half
      let errors = errors + 1
    end
    if qend lt half
      let errors = errors + 1
    end
  end
  if expect[k] lt 0
    if dnend lt half
      let errors = errors + 1
    end
    if qend gt half
      let errors = errors + 1
    end
  end
  let k = k + 1
end
echo "errors = $&errors"
echo "decide_ns = $&decide_ns"
echo "both_high = $&both_high"
.endc
.end
