* pd: whole ZAP-HUSH modulator through power-down and back, DC input vin (-0.275 V differential)

.include $ROOT/spice/zh_int1.spice
.include $ROOT/spice/zh_int2.spice
.include $ROOT/spice/zh_modulator.spice

.param vsupply={vdd}
.param vin=-0.275
.param period=3.90625u
.param tclk=20u

* events, in cycles of CLK from tclk; each falls in a low half of CLK unless noted
.param release1=34.75
.param enter=51.75
* CLK stopped high from the middle of a high half, then stopped low, then running again
.param stophigh=62.2
.param stoplow=72.6
.param resume=83.75
.param leave=85.75
.param release2=119.75

* supply ramp and bench references
vdd vdd 0 pwl(0 0 10u {vsupply})
vss vss 0 0
vrp refp_src 0 0.8
vrn refn_src 0 0.4
vcm cm_src 0 0.6
rrp refp_src vrefp 50
rrn refn_src vrefn 50
rcm cm_src vcm 50
* decoupling at the pins, as on the board
crp vrefp 0 100p
crn vrefn 0 100p
ccm vcm 0 100p

* differential input at 0.6 V common mode, 10 kohm per side
vinp inp_src 0 {0.6 + vin / 2}
vinn inn_src 0 {0.6 - vin / 2}
rinp inp_src inp 10k
rinn inn_src inn 10k

* 256 kHz clock from tclk, gated off (run) and held high (hold) by 2 ns ramps that
* cross while the running clock is high, so the pin sees whole pulses only
vclk clk_free 0 pulse(0 1 {tclk} 2n 2n 1.95112u {period})
vrun run 0 pwl(0 1 {tclk + stophigh * period} 1 {tclk + stophigh * period + 2n} 0 {tclk + resume * period} 0 {tclk + resume * period + 2n} 1)
vhold hold 0 pwl(0 0 {tclk + stophigh * period} 0 {tclk + stophigh * period + 2n} 1 {tclk + stoplow * period} 1 {tclk + stoplow * period + 2n} 0)
bclk clk_src 0 v = {vsupply} * (v(clk_free) * v(run) + v(hold))
rclk clk_src clk 50

* RSTN low for 34 cycles, released midway through a low half; low again with PD and
* for 34 cycles after PD falls, as the SoC holds it
vrstn rstn_src 0 pwl(0 0 {tclk + release1 * period} 0 {tclk + release1 * period + 2n} {vsupply} {tclk + enter * period} {vsupply} {tclk + enter * period + 2n} 0 {tclk + release2 * period} 0 {tclk + release2 * period + 2n} {vsupply})
rrstn rstn_src rstn 50
vpd pd_src 0 pwl(0 0 {tclk + enter * period} 0 {tclk + enter * period + 2n} {vsupply} {tclk + leave * period} {vsupply} {tclk + leave * period + 2n} 0)
rpd pd_src pd 50

xmod inp inn vrefp vrefn vcm clk rstn pd bs vdd vss zh_modulator

* BS drives a logic input
xload bs_load bs vdd vss sg13g2_inv_1

* benches/pd.py runs this deck in restartable chunks and reads the supply current in
* power-down and the decisions after the second release from it
.end
