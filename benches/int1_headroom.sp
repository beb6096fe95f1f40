* int1_headroom: integrator outputs through the phase transitions at y1 = +-0.4 V

.include $ROOT/spice/zh_int1.spice
.include $ROOT/spice/zh_int2.spice

.param vsupply={vdd}
.param period=3.90625u
.param start=20u
.csparam side={side}
.csparam start={start}

* The operating point is taken with the supply at 0 V, because with the supply up
* Newton found none at slow. The bias then starts up on its own and the clocks
* begin once it has settled.
vdd vdd 0 pwl(0 0 2u {vsupply})
vss vss 0 0

* CLK with 2 ns edges; RSTN is released before the first rising edge, so the
* synchroniser lets go of the integrators at the second one
vclk clk_src 0 pulse(0 {vsupply} {start} 2n 2n {period/2 - 2n} {period})
vrstn rstn_src 0 pwl(0 0 {start - 0.1u} 0 {start - 0.1u + 2n} {vsupply})

* One integrator pair with its own bias, clocks, comparator and DAC logic. After
* reset, int1 samples a full-scale input and the comparator, pushed by its bench
* offset, picks the reference that doubles the step, so y1 lands on +-0.4 V at
* the end of phi2. The next decision must give a zero step.
.subckt headroom_case clk_src rstn_src y1p y1n y2p y2n vdd vss vin=0.4 offset=-0.25
rclk clk_src clk 50
rrstn rstn_src rstn 50

* references and input, each through its source resistance
vrp refp_src 0 0.8
vrn refn_src 0 0.4
vcm cm_src 0 0.6
rrp refp_src vrefp 50
rrn refn_src vrefn 50
rcm cm_src vcm 50
vinp inp_src 0 {0.6 + vin/2}
vinn inn_src 0 {0.6 - vin/2}
rinp inp_src inp 10k
rinn inn_src inn 10k

xbias ib1 ib2 vss vdd vss zh_bias
xclk clk vss p1 p1b p2 p2b p1e p1eb p2e p2eb strobe vdd vss zh_clockgen

xint1 inp inn y1p y1n vrefp vrefn vcm ib1 p1 p1b p1e p1eb p2 p2b
+ s1p s1pb s1n s1nb rst rstb vdd vss zh_int1
xint2 y1p y1n y2p y2n vrefp vrefn vcm ib2 p1 p1b p1e p1eb p2 p2b p2e p2eb
+ s2p s2pb s2n s2nb rst rstb vdd vss zh_int2

* comparator on y2 with the bench offset in series
vofp cmpp y2p {offset/2}
vofn cmpn y2n {-offset/2}
xcmp cmpp cmpn strobe dp dn q qb vdd vss zh_comparator
* wire loads of DP to QB towards the DAC logic
xwdp dp vss cparasitic c=10f
xwdn dn vss cparasitic c=10f
xwq q vss cparasitic c=10f
xwqb qb vss cparasitic c=10f

xlogic clk rstn vss dp dn q qb p1 p2 s1p s1pb s1n s1nb s2p s2pb s2n s2nb
+ rst rstb bs vdd vss zh_dac_logic
xload bs_load bs vdd vss sg13g2_inv_1

* The SC CMFB leaves CMC without a DC path. Until the clocks start, each CMC is
* held to its charge law V(CMC) = Vocm - VCM + V(IB), so the run starts with
* the CMFB settled instead of after some 30 cycles.
bhold1 0 xint1.xota.cmc i = time > {start} ? 0 : 1u * (0.5 * (v(y1p) + v(y1n)) - v(vcm) + v(ib1) - v(xint1.xota.cmc))
bhold2 0 xint2.xota.cmc i = time > {start} ? 0 : 1u * (0.5 * (v(y2p) + v(y2n)) - v(vcm) + v(ib2) - v(xint2.xota.cmc))

* integrator output wire loads, as in the modulator
xwy1p y1p vss cparasitic c=50f
xwy1n y1n vss cparasitic c=50f
xwy2p y2p vss cparasitic c=30f
xwy2n y2n vss cparasitic c=30f
.ends

* side = 1 gives +0.4 V by d = -1 on +0.4 V in, side = -1 gives -0.4 V by d = +1
* on -0.4 V in; the row runs both. Each offset lies between the ideal y2 at the
* first decision (+50 mV) and at the second (+200 mV, or -100 mV at side = -1), so
* it must scale with c2 and b2.
xcase clk_src rstn_src y1p y1n y2p y2n vdd vss headroom_case
+ vin={0.4 * side} offset={side > 0 ? -0.125 : 0.075}

.control
set num_threads=1
let period = 3.90625e-6
let t_release = start + period
let t_stop = t_release + 1.5 * period + 0.5e-6
save v(vdd) v(y1p) v(y1n) v(y2p) v(y2n) v(xcase.bs)
tran 1n $&t_stop 0 10n

let reached = time[length(time) - 1]
if reached lt t_stop - 1e-9
  echo "run stopped at $&reached s"
  quit 1
end

* y1 at the end of the first phi2 shows that the decision went as planned
let y1 = v(y1p) - v(y1n)
let t_first = t_release + period - 10e-9
unlet y1_first
meas tran y1_first find y1 at=$&t_first
let y1_target = 0.4 * side
if abs(y1_first - y1_target) gt 0.05
  echo "y1 missed its target: $&y1_first V"
  quit 1
end

* the second decision must be d = side, the one that gives the zero step
unlet bs_second
meas tran bs_second find v(xcase.bs) at=$&t_stop
let d_second = 2 * (bs_second gt 0.5 * v(vdd)[length(time) - 1]) - 1
if d_second ne side
  echo "second decision was $&d_second instead of $&side"
  quit 1
end

* margins from the end of reset
let y1_room = min(v(vdd) - max(v(y1p), v(y1n)), min(v(y1p), v(y1n)))
let y2_room = min(v(vdd) - max(v(y2p), v(y2n)), min(v(y2p), v(y2n)))
unlet peak_margin_v
unlet y2_margin_v
meas tran peak_margin_v min y1_room from=$&t_release to=$&t_stop
meas tran y2_margin_v min y2_room from=$&t_release to=$&t_stop
echo "peak_margin_v = $&peak_margin_v"
echo "y2_margin_v = $&y2_margin_v"
echo "y1_v = $&y1_first"
.endc
.end
