* comparator input offset by a servo on its own decisions
.param vsupply={vdd}
.param period=3.906u
.param coarse=16
.param plant=0
vdd vdd 0 {vsupply}
vss vss 0 0

* After each decision the differential input steps against it, by 2 mV for the
* first 16 strobes (a reach of +-32 mV) and by 0.25 mV after that, so it settles
* into toggling across the offset. The step integrates over one strobe period,
* so the first level after a change of rate mixes both and is left out.
* The step changes by a ramp in a source of its own, which the simulator steps
* onto: as a jump inside the B source it stopped two mismatch samples at slow.
vstep step 0 pwl(0 0 {0.75 * period} 0 {0.75 * period + 20n} 2e-3
+ {(coarse + 0.75) * period} 2e-3 {(coarse + 0.75) * period + 20n} 0.25e-3)
cacc acc 0 1
racc acc 0 1e12
bacc 0 acc i = v(step) / {period} * (1 - 2 * v(q) / {vsupply})

* inputs at 0.6 V common mode through 5 kohm as in the comparator bench; plant
* adds a known offset in series with INP for a check of the measure
bp sp 0 v = 0.6 + v(acc) / 2 + {plant}
bn sn 0 v = 0.6 - v(acc) / 2
rp sp inp 5k
rn sn inn 5k
cp inp 0 100f
cn inn 0 100f
bvd vd 0 v = v(inp) - v(inn) - {plant}

vstb stb_src 0 pulse(0 {vsupply} {period / 2} 2n 2n {period / 2 - 4n} {period})
rstb stb_src strobe 50

xdut inp inn strobe dp dn q qb vdd vss zh_comparator
* wire loads of DP to QB towards the DAC logic
xwdp dp vss cparasitic c=10f
xwdn dn vss cparasitic c=10f
xwq q vss cparasitic c=10f
xwqb qb vss cparasitic c=10f

.control
set num_threads=1
save v(vdd) v(dp) v(dn) v(vd)
* coarse as in the parameters above
let cycles = 36
let coarse = 16
let period = 3.906e-06
let t_stop = (cycles + 0.5) * period
tran 0.2n $&t_stop 0 1n
let supply = v(vdd)[0]

* Each sign change in the fine steps brackets the offset; the figure is the mean
* of their midpoints. A sample whose decisions never change sign there prints no
* number, so its run fails.
let invalid = 0
let flips = 0
let total = 0
let before = 0
let level_before = 0
let k = 0
while k lt cycles
  let t_strobe = (k + 0.5) * period - 5n
  let t_end = (k + 1) * period - 20n
  unlet vd_at dp_at dn_at
  meas tran vd_at find v(vd) at = $&t_strobe
  meas tran dp_at find v(dp) at = $&t_end
  meas tran dn_at find v(dn) at = $&t_end
  if abs(dp_at - dn_at) lt 0.8 * supply
    let invalid = invalid + 1
  end
  let side = 1
  if dp_at lt dn_at
    let side = -1
  end
  if k gt coarse + 1
    if side ne before
      let flips = flips + 1
      let total = total + (vd_at + level_before) / 2
    end
  end
  let before = side
  let level_before = vd_at
  let k = k + 1
end
echo "invalid_decisions = $&invalid"
echo "flips = $&flips"
if flips gt 0
  let offset_mv = total / flips * 1000
  if invalid eq 0
    echo "offset_mv = $&offset_mv"
  else
    echo "offset_mv = none (a decision was not full swing)"
  end
else
  echo "offset_mv = none (the decisions never changed sign in the fine steps)"
end
.endc
.end
