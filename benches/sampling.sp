* sampling: Cs1 settling after a full-scale step through 10 kohm per side

.include $ROOT/spice/zh_int1.spice

* The input flips between +0.4 V and -0.4 V differential each cycle and the DAC
* follows it, so every phi1 charges Cs1 across the full 0.8 V while y1 stays put.
* A second run with a 40 us phi1 gives the settled charge for comparison.

.param vsupply={vdd}
.csparam vhalf={vdd/2}
.param high=1.95112u
.param low=1.95513u
.param period={high + low}

vdd vdd 0 pwl(0 0 5u {vsupply})
vss vss 0 0
vrp refp_src 0 0.8
vrn refn_src 0 0.4
vcm cm_src 0 0.6
rrp refp_src vrefp 50
rrn refn_src vrefn 50
rcm cm_src vcm 50

* full-scale input, changing in the middle of phi2
vinp inp_src 0 pulse(0.8 0.4 {20u + high + low/2} 2n 2n {period - 2n} {2 * period})
vinn inn_src 0 pulse(0.4 0.8 {20u + high + low/2} 2n 2n {period - 2n} {2 * period})
rinp inp_src inp 10k
rinn inn_src inn 10k

vclk clk_src 0 pulse(0 {vsupply} 20u 2n 2n {high - 2n} {period})
rclk clk_src clk 50
xclk clk vss p1 p1b p2 p2b p1e p1eb p2e p2eb strobe vdd vss zh_clockgen

* DAC selects follow the input: d = +1 after a positive input, -1 after a negative one.
* Each complement is taken from its true select, so that the two can't disagree.
vs1p s1p_src 0 pulse(0 {vsupply} {20u + high + 20n} 2n 2n {low - 60n} {2 * period})
bs1pb s1pb_src 0 v = v(vdd) - v(s1p_src)
vs1n s1n_src 0 pulse(0 {vsupply} {20u + period + high + 20n} 2n 2n {low - 60n} {2 * period})
bs1nb s1nb_src 0 v = v(vdd) - v(s1n_src)
rs1p s1p_src s1p 50
rs1pb s1pb_src s1pb 50
rs1n s1n_src s1n 50
rs1nb s1nb_src s1nb 50
vrst rst 0 0
vrstb rstb 0 {vsupply}

xbias ib1 ib2 vss vdd vss zh_bias
xib2 ib2 ib2 vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

xint1 inp inn y1p y1n vrefp vrefn vcm ib1 p1 p1b p1e p1eb p2 p2b
+ s1p s1pb s1n s1nb rst rstb vdd vss zh_int1

* int2 sampling capacitors load y1 in phi2
xcsp y1p tp cap_cmim w=18.2u l=18.2u
xcsn y1n tn cap_cmim w=18.2u l=18.2u
xtp tp vcm p2 p2b vdd vss zh_switch_s
xtn tn vcm p2 p2b vdd vss zh_switch_s

.control
set num_threads=1
option reltol=1e-6
save v(xint1.bp) v(xint1.bn) v(xint1.vgn) v(xint1.vgp) v(p1e)

* the sampled charge is fixed when the early phase opens the feedback gate
tran 1n 64u 0 10n
let cs = v(xint1.bp,xint1.bn) - v(xint1.vgn,xint1.vgp)
meas tran t_first when v(p1e)=$&vhalf fall=10
meas tran t_second when v(p1e)=$&vhalf fall=11
meas tran cs_first find cs at=$&t_first
meas tran cs_second find cs at=$&t_second

alterparam high=40u
reset
tran 1n 560u 0 50n
let cs = v(xint1.bp,xint1.bn) - v(xint1.vgn,xint1.vgp)
meas tran t_first_ref when v(p1e)=$&vhalf fall=10
meas tran t_second_ref when v(p1e)=$&vhalf fall=11
meas tran cs_first_ref find cs at=$&t_first_ref
meas tran cs_second_ref find cs at=$&t_second_ref

let error_first = abs(tran1.cs_first - cs_first_ref) / 0.8 * 1e6
let error_second = abs(tran1.cs_second - cs_second_ref) / 0.8 * 1e6
let settle_error_ppm = max(error_first, error_second)
echo "settle_error_ppm = $&settle_error_ppm"
let sampled_first_v = tran1.cs_first
let sampled_second_v = tran1.cs_second
echo "sampled_first_v = $&sampled_first_v"
echo "sampled_second_v = $&sampled_second_v"
.endc
.end
