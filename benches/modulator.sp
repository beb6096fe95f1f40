* modulator: whole ZAP-HUSH modulator on transistors, DC input vin (+0.2 V differential)

.include $ROOT/spice/zh_int1.spice
.include $ROOT/spice/zh_int2.spice
.include $ROOT/spice/zh_modulator.spice

.param vsupply={vdd}
.param vin=0.2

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

* 256 kHz clock from 20 us; RSTN low for 34 cycles, released midway through a low half
vclk clk_src 0 pulse(0 {vsupply} 20u 2n 2n 1.95112u 3.90625u)
rclk clk_src clk 50
vrstn rstn_src 0 pwl(0 0 155.74u 0 155.742u {vsupply})
rrstn rstn_src rstn 50

* power-down held off
xmod inp inn vrefp vrefn vcm clk rstn vss bs vdd vss zh_modulator

* BS drives a logic input
xload bs_load bs vdd vss sg13g2_inv_1

* benches/modulator.py runs this deck in restartable chunks of 32 cycles, with
* Gear, reltol = 1e-4 and a 40 ns step limit, and reads the counted window from it
.end
