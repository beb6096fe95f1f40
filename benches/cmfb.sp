* cmfb: SC common-mode feedback of OTA1 settling with real clocks

* OTA1 sits in unity feedback with Cs1 and the 10 kohm sources, as in phi1, while its own CMFB
* switches run from the clocks. The last cycle gives the output CM error and the residue of the
* CMFB charge law V(CMC) = Vocm - VCM + V(IB) that the ota1 and ota2 benches assume.

* At slow the operating point with the supply up fell back to a transient one. The deck
* takes it at 0 V, ramps the supplies, and holds CMC to the charge law until the clocks start.

.param vsupply={vdd}
.param period=3.906u
.param width=1.943u
.param start=3.906u

vdd vdd 0 pwl(0 0 2u {vsupply})
vss vss 0 0
vhi hi 0 pwl(0 0 2u {vsupply})
vlo lo 0 0

* clocks through 50 ohm
vp1 p1_s 0 pulse(0 {vsupply} {start + 5n} 2n 2n {width - 2n} {period})
bp1b p1b_s 0 v = v(vdd) - v(p1_s)
vp2 p2_s 0 pulse(0 {vsupply} {start + period/2 + 5n} 2n 2n {width - 2n} {period})
bp2b p2b_s 0 v = v(vdd) - v(p2_s)
rp1 p1_s p1 50
rp1b p1b_s p1b 50
rp2 p2_s p2 50
rp2b p2b_s p2b 50

vdda vdda 0 pwl(0 0 2u {vsupply})
* bias from zh_bias; IB2 goes into an OTA2-like input diode
xbias ib ib2 vss vdd vss zh_bias
xload2 ib2 ib2 vss vss sg13_lv_nmos w=2u l=2u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
vcm_src vcm_s 0 0.6
rcm vcm_s vcm 50
vin_src vin_s 0 0.6
rsrcp vin_s rinp 10k
rsrcn vin_s rinn 10k

xota inp inn outp outn vcm ib p1 p1b p2 p2b vdda vss zh_ota
xfbp outp inn hi lo vdd vss zh_switch_l
xfbn outn inp hi lo vdd vss zh_switch_l
xcs1p inp cs1p cap_cmim w=44.72e-6 l=44.72e-6 m=1
xcs1n inn cs1n cap_cmim w=44.72e-6 l=44.72e-6 m=1
xinp cs1p rinp hi lo vdd vss zh_switch_s
xinn cs1n rinn hi lo vdd vss zh_switch_s
bhold 0 xota.cmc i = time > {start} ? 0 : 1u * (0.5 * (v(outp) + v(outn)) - v(vcm) + v(ib) - v(xota.cmc))

.control
set num_threads=1
save outp outn xota.cmc ib vcm
tran 20n 121.09u
let ocm = (v(outp)+v(outn))/2 - v(vcm)
let law = v(xota.cmc) - v(ib) - ocm
meas tran cm_last avg ocm from=117.18u to=121.09u
meas tran law_last avg law from=117.18u to=121.09u
meas tran cm_before avg ocm from=97.65u to=101.56u
let cm_offset_mv = cm_last*1e3
let cm_drift_mv = (cm_last - cm_before)*1e3
let cmfb_law_mv = law_last*1e3
echo "cm_offset_mv = $&cm_offset_mv"
echo "cm_drift_mv = $&cm_drift_mv"
echo "cmfb_law_mv = $&cmfb_law_mv"
.endc
.end
