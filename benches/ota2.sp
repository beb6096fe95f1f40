* ota2: second op-amp loop gains in the second integrator, phi1 and phi2 held static

* Differential loop: Middlebrook double injection at the op-amp inputs, T = (Tv*Ti - 1)/(Tv + Ti + 2).
* CM loop: CMC driven through 1 F with the loop live and with VBP grounded, T = Y_live/Y_dead - 1.
* The SC CMFB and the floating summing nodes have no DC path, so resistive holds set the operating
* point (the CMFB charge law V(CMC) = Vocm - VCM + V(IB), and the Ci2 charge); they act only below 1 kHz.
* The comparator stays in reset (STROBE low) in both phases, so its inputs load OTA2 as in phi1.

.param vsupply={vdd}

vdd vdd 0 {vsupply}
vss vss 0 0
vhi hi 0 {vsupply}
vlo lo 0 0

.subckt int2_phase s1 s1b s2 s2b cm_drive q qb vdd vss hi lo
vdda vdda 0 {vsupply}

* bias from zh_bias on its own supply, so vdda carries the op-amp's current alone
vddb vddb 0 {vsupply}
xbias ib1 ib vss vddb vss zh_bias
xib1 ib1 ib1 vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* references, each through 50 ohm
vcm_src vcm_s 0 0.6
rcm vcm_s vcm 50
vrefp_src vrefp_s 0 0.8
rrefp vrefp_s vrefp 50
vrefn_src vrefn_s 0 0.4
rrefn vrefn_s vrefn 50

xota ainp ainn outp outn vcm ib s1 s1b s2 s2b vdda vss zh_ota

* loop break at the op-amp inputs
vinjp ainp jp dc 0 ac 1
vinjn ainn jn dc 0 ac 1 180
vretp jp sump 0
vretn jn sumn 0
iinjp 0 jp dc 0 ac 0
iinjn 0 jn dc 0 ac 0 180

* Ci2
xci2p sump outn cap_cmim w=36.47e-6 l=36.47e-6 m=1
xci2n sumn outp cap_cmim w=36.47e-6 l=36.47e-6 m=1

* Cs2, on the summing node in phi1; its far plate sits at VCM in both phases
xcs2gp sump cs2ap s1 s1b vdd vss zh_switch_s
xcs2gn sumn cs2an s1 s1b vdd vss zh_switch_s
xcs2p cs2ap cs2bp cap_cmim w=18.26e-6 l=18.26e-6 m=1
xcs2n cs2an cs2bn cap_cmim w=18.26e-6 l=18.26e-6 m=1
xcs2vp cs2bp vcm hi lo vdd vss zh_switch_s
xcs2vn cs2bn vcm hi lo vdd vss zh_switch_s
xcs2rp cs2ap vcm s2 s2b vdd vss zh_switch_s
xcs2rn cs2an vcm s2 s2b vdd vss zh_switch_s

* Cd2, on the summing node in phi1 with its far plate at the reference (d = +1)
xcd2gp sump cd2ap s1 s1b vdd vss zh_switch_s
xcd2gn sumn cd2an s1 s1b vdd vss zh_switch_s
xcd2p cd2ap cd2bp cap_cmim w=12.91e-6 l=12.91e-6 m=1
xcd2n cd2an cd2bn cap_cmim w=12.91e-6 l=12.91e-6 m=1
xcd2vp cd2bp vrefp s1 s1b vdd vss zh_switch_s
xcd2vn cd2bn vrefn s1 s1b vdd vss zh_switch_s
xcd2cp cd2bp vcm s2 s2b vdd vss zh_switch_s
xcd2cn cd2bn vcm s2 s2b vdd vss zh_switch_s
xcd2rp cd2ap vcm s2 s2b vdd vss zh_switch_s
xcd2rn cd2an vcm s2 s2b vdd vss zh_switch_s

* comparator input as the load
xcmp outp outn lo dp dn q qb vdd vss zh_comparator
* wire loads of DP to QB towards the DAC logic
xwdp dp vss cparasitic c=10f
xwdn dn vss cparasitic c=10f
xwq q vss cparasitic c=10f
xwqb qb vss cparasitic c=10f

* DC holds
rhp outp sumn 1e9
rhn outn sump 1e9
bhold hold 0 v = 0.5*(v(outp)+v(outn)) - v(vcm) + v(ib)
rholdf hold holdf 1
choldf holdf 0 1
rhold holdf xota.cmc 1e8

* CM loop probe
cdrive cm_drive xota.cmc 1
ckill xota.vbp vdda 1e-18
.ends

* phi1 and phi2
vcmt1 cmd1 0 dc 0 ac 0
vcmt2 cmd2 0 dc 0 ac 0
xph1 hi lo lo hi cmd1 q1 qb1 vdd vss hi lo int2_phase
xph2 lo hi hi lo cmd2 q2 qb2 vdd vss hi lo int2_phase

* start Newton near the balanced point; a failed operating point falls back to a transient one
.nodeset v(xph1.outp)=0.6 v(xph1.outn)=0.6 v(xph2.outp)=0.6 v(xph2.outn)=0.6
.nodeset v(xph1.sump)=0.6 v(xph1.sumn)=0.6 v(xph2.sump)=0.6 v(xph2.sumn)=0.6
.nodeset v(xph1.xota.xp)={vsupply-0.45} v(xph1.xota.xn)={vsupply-0.45} v(xph2.xota.xp)={vsupply-0.45}
+ v(xph2.xota.xn)={vsupply-0.45}

* the comparator's SR latch starts decided
.nodeset v(q1)=0 v(qb1)={vsupply} v(q2)=0 v(qb2)={vsupply}

.control
set num_threads=1
save xph1.ainp xph1.ainn xph1.jp xph1.jn xph1.outp xph1.outn
+ xph2.ainp xph2.ainn xph2.jp xph2.jn xph2.outp xph2.outn
+ v.xph1.vinjp#branch v.xph1.vinjn#branch v.xph1.vretp#branch v.xph1.vretn#branch
+ v.xph2.vinjp#branch v.xph2.vinjn#branch v.xph2.vretp#branch v.xph2.vretn#branch
+ vcmt1#branch vcmt2#branch v.xph1.vdda#branch v.xph1.vddb#branch

op
let idd_ua = -i(v.xph1.vdda)*1e6
let bias_idd_ua = -i(v.xph1.vddb)*1e6

* differential loop, voltage then current injection
ac dec 40 1 100Meg
alter @v.xph1.vinjp[acmag] = 0
alter @v.xph1.vinjn[acmag] = 0
alter @v.xph2.vinjp[acmag] = 0
alter @v.xph2.vinjn[acmag] = 0
alter @i.xph1.iinjp[acmag] = 1
alter @i.xph1.iinjn[acmag] = 1
alter @i.xph2.iinjp[acmag] = 1
alter @i.xph2.iinjn[acmag] = 1
ac dec 40 1 100Meg
alter @i.xph1.iinjp[acmag] = 0
alter @i.xph1.iinjn[acmag] = 0
alter @i.xph2.iinjp[acmag] = 0
alter @i.xph2.iinjn[acmag] = 0

* CM loop live, then dead
alter vcmt1 acmag = 1
alter vcmt2 acmag = 1
ac dec 40 1 100Meg
alter @c.xph1.ckill[capacitance] = 1
alter @c.xph2.ckill[capacitance] = 1
ac dec 40 1 100Meg

setplot ac1
let tv1 = -(v(xph1.jp)-v(xph1.jn))/(v(xph1.ainp)-v(xph1.ainn))
let tv2 = -(v(xph2.jp)-v(xph2.jn))/(v(xph2.ainp)-v(xph2.ainn))
let a1 = db((v(xph1.outp)-v(xph1.outn))/(v(xph1.ainp)-v(xph1.ainn)))
let a2 = db((v(xph2.outp)-v(xph2.outn))/(v(xph2.ainp)-v(xph2.ainn)))

setplot ac2
let ti1 = (i(v.xph1.vretp)-i(v.xph1.vretn))/(i(v.xph1.vinjn)-i(v.xph1.vinjp))
let ti2 = (i(v.xph2.vretp)-i(v.xph2.vretn))/(i(v.xph2.vinjn)-i(v.xph2.vinjp))
let t1 = (ac1.tv1*ti1 - 1)/(ac1.tv1 + ti1 + 2)
let t2 = (ac1.tv2*ti2 - 1)/(ac1.tv2 + ti2 + 2)
let t1db = db(t1)
let t2db = db(t2)
let t1pm = 180 + ph(t1)*180/pi
let t2pm = 180 + ph(t2)*180/pi
meas ac ugf1 when t1db=0 fall=last
meas ac ugf2 when t2db=0 fall=last
meas ac pm1 find t1pm at=ugf1
meas ac pm2 find t2pm at=ugf2

setplot ac3
let y1 = i(vcmt1)
let y2 = i(vcmt2)

setplot ac4
let c1 = ac3.y1/i(vcmt1) - 1
let c2 = ac3.y2/i(vcmt2) - 1
let c1db = db(c1)
let c2db = db(c2)
let c1pm = 180 + ph(c1)*180/pi
let c2pm = 180 + ph(c2)*180/pi
meas ac cmugf1 when c1db=0 fall=last
meas ac cmugf2 when c2db=0 fall=last
meas ac cmpm1 find c1pm at=cmugf1
meas ac cmpm2 find c2pm at=cmugf2

* a measure that found nothing leaves its vector undefined, so the lines below fail and void the run
setplot ac1
let gain_db = min(a1[0], a2[0])
let pm_deg = min(ac2.pm1, ac2.pm2)
let ugf_mhz = ac2.ugf1/1e6
if ac2.pm2 < ac2.pm1
  let ugf_mhz = ac2.ugf2/1e6
end
let cm_pm_deg = min(ac4.cmpm1, ac4.cmpm2)
let pm_phi1_deg = ac2.pm1
let pm_phi2_deg = ac2.pm2
let cm_pm_phi1_deg = ac4.cmpm1
let cm_pm_phi2_deg = ac4.cmpm2
let idd_ua = op1.idd_ua
let bias_idd_ua = op1.bias_idd_ua
echo "gain_db = $&gain_db"
echo "pm_deg = $&pm_deg"
echo "cm_pm_deg = $&cm_pm_deg"
echo "ugf_mhz = $&ugf_mhz"
echo "idd_ua = $&idd_ua"
echo "bias_idd_ua = $&bias_idd_ua"
echo "pm_phi1_deg = $&pm_phi1_deg"
echo "pm_phi2_deg = $&pm_phi2_deg"
echo "cm_pm_phi1_deg = $&cm_pm_phi1_deg"
echo "cm_pm_phi2_deg = $&cm_pm_phi2_deg"
.endc
.end
