* cds_offset: input-referred offset of the CDS integrator at zero input

.include $ROOT/spice/zh_int1.spice
.include $ROOT/spice/zh_int2.spice

.param vsupply={vdd}
.param period=3.90625u
.param start=20u
.csparam vsupply={vdd}

* With the default abstol, 3 of 40 mismatch samples at typical stopped with
* 'timestep too small' about 1 ns into a falling CLK edge. At 1e-10 all three
* ran through, and the figure moved by under 0.1 uV on two samples that had run.
.option abstol=1e-10

* The operating point at full supply fails at slow, 0 C, so VDD ramps up from
* 0 V. CLK stays low until the bias has settled (about 15 us at slow).
vdd vdd 0 pwl(0 0 1u {vsupply})
vss vss 0 0
vrp refp_src 0 0.8
vrn refn_src 0 0.4
vcm cm_src 0 0.6
rrp refp_src vrefp 50
rrn refn_src vrefn 50
rcm cm_src vcm 50

* zero input through 10 kohm per side
vin in_src 0 0.6
rinp in_src inp 10k
rinn in_src inn 10k

* Cycle k starts when CLK rises at start + k period. RSTN rises a quarter cycle
* later, so the synchroniser releases the integrators at the start of cycle 2.
vclk clk_src 0 pulse(0 {vsupply} {start} 2n 2n {period/2 - 2n} {period})
vrstn rstn_src 0 pwl(0 0 {start + period/4} 0 {start + period/4 + 2n} {vsupply})
rclk clk_src clk 50
rrstn rstn_src rstn 50

xbias ib1 ib2 vss vdd vss zh_bias
xclk clk vss p1 p1b p2 p2b p1e p1eb p2e p2eb strobe vdd vss zh_clockgen

xint1 inp inn y1p y1n vrefp vrefn vcm ib1 p1 p1b p1e p1eb p2 p2b
+ s1p s1pb s1n s1nb rst rstb vdd vss zh_int1
xint2 y1p y1n y2p y2n vrefp vrefn vcm ib2 p1 p1b p1e p1eb p2 p2b p2e p2eb
+ s2p s2pb s2n s2nb rst rstb vdd vss zh_int2

* The comparator decides on a 100 mV bench pattern that changes in mid phi1,
* while it is in reset. From cycle 2 on the decisions run +1 -1 -1 +1, which
* sums to zero over any four cycles and keeps y1 within +-0.2 V. One mismatch
* sample at typical decided wrong on a 20 mV pattern.
vpatp patp 0 pulse(0.55 0.65 {start + 1.25 * period} 5n 5n {2 * period - 5n} {4 * period})
vpatn patn 0 pulse(0.65 0.55 {start + 1.25 * period} 5n 5n {2 * period - 5n} {4 * period})
xcmp patp patn strobe dp dn q qb vdd vss zh_comparator
* wire loads of DP to QB towards the DAC logic
xwdp dp vss cparasitic c=10f
xwdn dn vss cparasitic c=10f
xwq q vss cparasitic c=10f
xwqb qb vss cparasitic c=10f

xlogic clk rstn vss dp dn q qb p1 p2 s1p s1pb s1n s1nb s2p s2pb s2n s2nb
+ rst rstb bs vdd vss zh_dac_logic
xload bs_load bs vdd vss sg13g2_inv_1

* Until just before CLK starts, each CMC is held to its charge law
* V(CMC) = Vocm - VCM + V(IB), so the run starts with the CMFB settled instead
* of after some 30 cycles. The holds are off from then on.
bhold1 0 xint1.xota.cmc i = time > {start - 1u} ? 0 : 100u * (0.5 * (v(y1p) + v(y1n)) - v(vcm) + v(ib1) - v(xint1.xota.cmc))
bhold2 0 xint2.xota.cmc i = time > {start - 1u} ? 0 : 100u * (0.5 * (v(y2p) + v(y2n)) - v(vcm) + v(ib2) - v(xint2.xota.cmc))

* integrator output wire loads, as in the modulator
xwy1p y1p vss cparasitic c=50f
xwy1n y1n vss cparasitic c=50f
xwy2p y2p vss cparasitic c=30f
xwy2n y2n vss cparasitic c=30f

* benches/cds_offset.py runs this deck in restartable chunks and reads the
* decisions of cycles 2 to 6 and the y1 step over them
.end
