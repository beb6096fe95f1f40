* noise: input-referred noise of the CDS integrator, an estimate from .noise

.include $ROOT/spice/zh_int1.spice

* ngspice has no periodic noise analysis, so each phase is held static and its
* noise, integrated over the whole band, is taken as the variance it leaves on
* Cs1 at the sampling instant. Both phases add, and the OSR keeps 1/128 of the
* sum in the 1 kHz band. Below fs/3 the CDS transfer 4 sin^2(pi f / 2 fs)
* weights the spectrum, which is where op-amp flicker noise lives.

.param vsupply={vdd}
.csparam vsupply={vdd}

vdd vdd 0 {vsupply}
vss vss 0 0
vrp refp_src 0 0.8
vrn refn_src 0 0.4
vcm cm_src 0 0.6
rrp refp_src vrefp 50
rrn refn_src vrefn 50
rcm cm_src vcm 50

* zero input through 10 kohm per side
vin in_src 0 0.6 ac 1
rinp in_src inp 10k
rinn in_src inn 10k

* true phase signals, set below for each phase
vp1 p1 0 0
vp1e p1e 0 0
vp2 p2 0 0
vs1p s1p 0 0
vs1n s1n 0 0
vrst rst 0 0

* Every complement is taken from its true signal, as the inverters of
* zh_clockgen and zh_dac_logic do, so that a phase can't hold a gate half on.
bp1b p1b 0 v = v(vdd) - v(p1)
bp1eb p1eb 0 v = v(vdd) - v(p1e)
bp2b p2b 0 v = v(vdd) - v(p2)
bs1pb s1pb 0 v = v(vdd) - v(s1p)
bs1nb s1nb 0 v = v(vdd) - v(s1n)
brstb rstb 0 v = v(vdd) - v(rst)

xbias ib1 ib2 vss vdd vss zh_bias
xib2 ib2 ib2 vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

xint1 inp inn y1p y1n vrefp vrefn vcm ib1 p1 p1b p1e p1eb p2 p2b
+ s1p s1pb s1n s1nb rst rstb vdd vss zh_int1

* int2 sampling capacitors on y1 in phi2
xcsp y1p tp cap_cmim w=18.2u l=18.2u
xcsn y1n tn cap_cmim w=18.2u l=18.2u
xtp tp vcm p2 p2b vdd vss zh_switch_s
xtn tn vcm p2 p2b vdd vss zh_switch_s

* DC holds for the charge-defined nodes, noiseless and acting only below a few
* tens of hertz. The CMFB control follows its charge law, V(CMC) = output
* common mode - VCM + V(IB), and Ci1 carries no charge at zero input.
bhold hold 0 v = 0.5 * (v(y1p) + v(y1n)) - v(vcm) + v(ib1)
rholdf hold holdf 1 noisy=0
choldf holdf 0 1
rhcm holdf xint1.xota.cmc 1e8 noisy=0
rhp xint1.vgn xint1.cip 1g noisy=0
rhn xint1.vgp xint1.cin 1g noisy=0
.nodeset v(y1p)=0.6 v(y1n)=0.6 v(xint1.vgn)=0.6 v(xint1.vgp)=0.6

* voltage across Cs1, differential
eprobe probe mid xint1.bp xint1.bn 1
esum mid 0 xint1.vgp xint1.vgn 1

.control
set num_threads=1

* phi1: unity feedback, Cs1 on the input, DAC selects low
alter vp1 dc = vsupply
alter vp1e dc = vsupply
alter vp2 dc = 0
alter vs1p dc = 0
alter vs1n dc = 0
alter vrst dc = 0
op
let phi1_y1_cm_v = (v(y1p) + v(y1n)) / 2
echo "phi1_y1_cm_v = $&phi1_y1_cm_v"
noise v(probe) vin dec 20 1 10g

* phi2: Ci1 on the output, Cs1 on VREFN (d = -1)
alter vp1 dc = 0
alter vp1e dc = 0
alter vp2 dc = vsupply
alter vs1p dc = 0
alter vs1n dc = vsupply
alter vrst dc = 0
op
let phi2_y1_v = v(y1p) - v(y1n)
echo "phi2_y1_v = $&phi2_y1_v"
noise v(probe) vin dec 20 1 10g

* sampled variance of each phase
setplot noise1
let fs = 256e3
let f = frequency
let n = length(f)
let weight = (f lt fs/3) * (4 * sin(pi * f / (2 * fs))^2) + (f ge fs/3)
let psd1 = noise1.onoise_spectrum^2 * weight
let psd2 = noise3.onoise_spectrum^2 * weight
let band1 = (f[1,n-1] - f[0,n-2]) * (psd1[1,n-1] + psd1[0,n-2]) / 2
let band2 = (f[1,n-1] - f[0,n-2]) * (psd2[1,n-1] + psd2[0,n-2]) / 2
let var1 = mean(band1) * (n - 1)
let var2 = mean(band2) * (n - 1)

let phi1_sample_uvrms = sqrt(var1) * 1e6
let phi2_sample_uvrms = sqrt(var2) * 1e6
let input_uvrms = sqrt((var1 + var2) / 128) * 1e6
echo "phi1_sample_uvrms = $&phi1_sample_uvrms"
echo "phi2_sample_uvrms = $&phi2_sample_uvrms"
echo "input_uvrms = $&input_uvrms"
.endc
.end
