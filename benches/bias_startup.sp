* zh_bias start-up from a VDD ramp
.param vsupply={vdd}
.csparam vsupply={vdd}

* supply ramp, 10 us and then 1 ms
.param tramp=10u
vramp supply 0 pwl(0 0 {tramp} {vsupply})
rsupply supply vdd 10
vss vss 0 0

xdut ib1 ib2 vss vdd vss zh_bias

* op-amp bias inputs, as in zh_ota
vib1 ib1 load1 0
vib2 ib2 load2 0
xload1 load1 load1 vss vss sg13_lv_nmos w=2u l=2u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xload2 load2 load2 vss vss sg13_lv_nmos w=2u l=2u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

.control
set num_threads=1

* every figure is printed once for each ramp, and each is judged
foreach ramp 10e-6 1e-3
alterparam tramp = $ramp
reset
save v(vdd) i(vib1) i(vib2) i(vramp) @n.xdut.xmsu.nsg13_lv_nmos[ids] @n.xdut.xmpu4.nsg13_lv_pmos[ids]
let tstop = $ramp + 90e-6
let tstep = $ramp / 1000
unlet t90
unlet tsettle
tran $&tstep $&tstop

* reference is the core unit, IB1 over its four units
let iref = i(vib1)/4
let last = length(iref) - 1
let ifinal = iref[last]
let error = abs(iref/ifinal - 1)

meas tran t90 when v(vdd)=0.9*vsupply rise=1
meas tran tsettle when error=0.05 cross=last

* already settled before VDD reaches 90% counts as zero
let delay = tsettle - t90
let settle_us = 1e6*(delay + abs(delay))/2

* Only the injector's current enters the core, so the release figure counts it
* alone. The sensor's bleed flows at all times and is printed apart.
let injector = @n.xdut.xmsu.nsg13_lv_nmos[ids]
let bleed = @n.xdut.xmpu4.nsg13_lv_pmos[ids]
let supply = -i(vramp)
let ib1 = i(vib1)
let ib2 = i(vib2)
let ibias_ua = 1e6*ifinal
let startup_share_pct = 100*abs(injector[last])/ifinal
let idd_ua = 1e6*supply[last]
let ib1_ua = 1e6*ib1[last]
let ib2_ua = 1e6*ib2[last]
let bleed_na = 1e9*abs(bleed[last])
wrdata startup_$ramp v(vdd) ib1

echo "settle_us = $&settle_us"
echo "ibias_ua = $&ibias_ua"
echo "startup_share_pct = $&startup_share_pct"
echo "idd_ua = $&idd_ua"
echo "ib1_ua = $&ib1_ua"
echo "ib2_ua = $&ib2_ua"
echo "bleed_na = $&bleed_na"
end
.endc
.end
