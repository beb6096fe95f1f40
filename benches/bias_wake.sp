* zh_bias wake-up from power-down
.param vsupply={vdd}
.csparam vsupply={vdd}

* supply ramp and PD, set for each case below
.param tramp=10u pdhigh=0 tpdrise=40u tpdfall=140u
vramp supply 0 pwl(0 0 {tramp} {vsupply})
rsupply supply vdd 10
vpd pd 0 pwl(0 {pdhigh*vsupply} {tpdrise} {pdhigh*vsupply} {tpdrise+2n} {vsupply} {tpdfall} {vsupply} {tpdfall+2n} 0)
vss vss 0 0

xdut ib1 ib2 pd vdd vss zh_bias

* op-amp bias inputs, as in zh_ota
vib1 ib1 load1 0
vib2 ib2 load2 0
xload1 load1 load1 vss vss sg13_lv_nmos w=2u l=2u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xload2 load2 load2 vss vss sg13_lv_nmos w=2u l=2u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

.control
set num_threads=1

* First the bias runs and then enters power-down for 100 us. In the second
* case PD is high from the start, while VDD ramps over 1 ms. Each case prints
* its own figures, and each is judged.
foreach case 1 2
  if $case eq 1
    alterparam tramp = 10u
    alterparam pdhigh = 0
    alterparam tpdfall = 140u
    set tfall = 140e-6
    set tend = 300e-6
  else
    alterparam tramp = 1m
    alterparam pdhigh = 1
    alterparam tpdfall = 1.1m
    set tfall = 1.1e-3
    set tend = 1.26e-3
  end
  reset
  save v(pd) i(vib1) i(vramp)
  tran 10n $tend 0 50n
  let tfall = $tfall
  let tend = $tend

  * power-down, the last 40 us before PD falls, in two halves
  let pd_start = tfall - 40e-6
  let pd_middle = tfall - 20e-6
  meas tran pd_early avg i(vramp) from = $&pd_start to = $&pd_middle
  meas tran pd_late avg i(vramp) from = $&pd_middle to = $&tfall
  meas tran ib1_pd avg i(vib1) from = $&pd_middle to = $&tfall
  let pd_idd_na = -1e9*pd_late
  let ib1_pd_na = 1e9*ib1_pd
  let pd_settled = abs(pd_late - pd_early) le (0.1*abs(pd_late) + 0.1e-9)

  * wake-up, from PD through half supply to the last point outside 1% of the
  * final IB1, interpolated into the band
  let ib1 = i(vib1)
  let last = length(ib1) - 1
  let final = ib1[last]
  let error = abs(ib1/final - 1)
  let high = v(pd) gt 0.5*vsupply
  let index = vector(length(ib1))
  let before = vecmax(index*high)
  let pd_cross = time[before] + (time[before+1] - time[before])*(v(pd)[before] - 0.5*vsupply)/(v(pd)[before] - v(pd)[before+1])
  let outside = (error gt 0.01)*(index gt before)
  let out = vecmax(index*outside)
  let next = out + (out lt last)
  let step = error[out] - error[next] + (error[out] eq error[next])
  let enter = time[out] + (time[next] - time[out])*(error[out] - 0.01)/step

  * The last 40 us of the run must agree within 0.1%, the band must be
  * entered before them, and the final IB1 must be well above its level in
  * power-down.
  let late_start = tend - 40e-6
  let late_middle = tend - 20e-6
  meas tran ib1_early avg i(vib1) from = $&late_start to = $&late_middle
  meas tran ib1_late avg i(vib1) from = $&late_middle to = $&tend
  let ib1_settled = abs(ib1_late - ib1_early) le 1e-3*abs(ib1_late)
  let band_entered = (out gt before)*(enter lt late_start)
  let running = final gt 100*abs(ib1_pd)
  let wake_us = 1e6*(enter - pd_cross)
  let ib1_ua = 1e6*final

  echo "case $case: PD settled: $&pd_settled, IB1 settled: $&ib1_settled, band entered: $&band_entered, running: $&running"
  if pd_settled
    echo "pd_idd_na = $&pd_idd_na"
  else
    echo "pd_idd_na = failed"
  end
  echo "ib1_pd_na = $&ib1_pd_na"
  echo "ib1_ua = $&ib1_ua"
  if ib1_settled*band_entered*running
    echo "wake_us = $&wake_us"
  else
    echo "wake_us = failed"
  end
  destroy $curplot
end
.endc
.end
