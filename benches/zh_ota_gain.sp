* zh_ota_gain: open-loop DC differential gain of the first op-amp, alone

* The outputs are held at mid-supply by two loops that act only far below 1 Hz. Each closes
* through 1e12 H, which is a short for the operating point and an open circuit in the AC run.
* The differential loop trims the input difference, and the common-mode loop drives CMC with
* the SC CMFB's own law, V(CMC) = Vocm - Vref + V(IB), taking mid-supply as Vref.
* The CMFB switches are held in phi1, so CSP and CSN sit between VCM and IB.

.include $ROOT/build/xschem/zh_bias.spice

.param vsupply={vdd}

vdd vdd 0 {vsupply}
vss vss 0 0

* bias from zh_bias on its own supply, IB1 to the op-amp and IB2 into a mirror diode
vddb vddb 0 {vsupply}
xbias ib ib2 vss vddb vss zh_bias
xib2 ib2 ib2 vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* phi1 held
vp1 p1 0 {vsupply}
vp1b p1b 0 0
vp2 p2 0 0
vp2b p2b 0 {vsupply}

* common-mode reference through its source resistance
vcm_src vcm_s 0 0.6
rcm vcm_s vcm 50

* inputs at 0.6 V common mode, 1 V differential AC, and the differential hold
vinp_src inp_s 0 dc 0.6 ac 0.5
vinn_src inn_s 0 dc 0.6 ac 0.5 180
einp inp inp_s dhold 0 -0.5
einn inn inn_s dhold 0 0.5
edif dif 0 outp outn 1
ldif dif dhold 1e12
rdif dhold 0 1k

xdut inp inn outp outn vcm ib p1 p1b p2 p2b vdd vss zh_ota

* common-mode hold on CMC
bcm cmset 0 v = 0.5*(v(outp)+v(outn)) - {vsupply/2} + v(ib)
lcm cmset cmhold 1e12
rcmhold cmhold xdut.cmc 1e9

.nodeset v(outp)={vsupply/2} v(outn)={vsupply/2}
.nodeset v(xdut.xp)={vsupply-0.45} v(xdut.xn)={vsupply-0.45}

.control
set num_threads=1
save outp outn ib vdd

op
let out_cm_v = 0.5*(v(outp)+v(outn))
let out_diff_mv = (v(outp)-v(outn))*1e3
let ib_v = v(ib)
let mid_v = 0.5*v(vdd)

ac lin 1 0.1 0.1
let gain_db = db(v(outp)-v(outn))

* a stray operating point voids the run
if abs(op1.out_cm_v - op1.mid_v) > 0.02
  echo "outputs not at mid-supply"
  quit 1
end
if abs(op1.out_diff_mv) > 1
  echo "differential hold did not settle"
  quit 1
end

let out_cm_v = op1.out_cm_v
let ib_v = op1.ib_v
echo "gain_db = $&gain_db"
echo "out_cm_v = $&out_cm_v"
echo "ib_v = $&ib_v"
quit 0
.endc

.end
