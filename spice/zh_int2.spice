* zh_int2: second integrator, delaying, OTA2 at half current

.subckt zh_int2 INP INN OUTP OUTN VREFP VREFN VCM IB P1 P1B P1E P1EB P2 P2B P2E P2EB
+ S2P S2PB S2N S2NB RST RSTB VDD VSS

xota vgp vgn OUTP OUTN VCM IB P1 P1B P2 P2B VDD VSS zh_ota

* 0.25 pF unit: Ci2 eight, Cs2 two, Cd2 one (c2 = 0.25, b2 = 0.125)
* The large Ci2 keeps y2 small, because with c2 = 0.5 an output came within 47 mV of VDD
* near full scale at slow. Only the sign of y2 is used, so the ideal bitstream is the same.
xcip1 vgn OUTP cap_cmim w=12.86u l=12.86u
xcip2 vgn OUTP cap_cmim w=12.86u l=12.86u
xcip3 vgn OUTP cap_cmim w=12.86u l=12.86u
xcip4 vgn OUTP cap_cmim w=12.86u l=12.86u
xcip5 vgn OUTP cap_cmim w=12.86u l=12.86u
xcip6 vgn OUTP cap_cmim w=12.86u l=12.86u
xcip7 vgn OUTP cap_cmim w=12.86u l=12.86u
xcip8 vgn OUTP cap_cmim w=12.86u l=12.86u
xcin1 vgp OUTN cap_cmim w=12.86u l=12.86u
xcin2 vgp OUTN cap_cmim w=12.86u l=12.86u
xcin3 vgp OUTN cap_cmim w=12.86u l=12.86u
xcin4 vgp OUTN cap_cmim w=12.86u l=12.86u
xcin5 vgp OUTN cap_cmim w=12.86u l=12.86u
xcin6 vgp OUTN cap_cmim w=12.86u l=12.86u
xcin7 vgp OUTN cap_cmim w=12.86u l=12.86u
xcin8 vgp OUTN cap_cmim w=12.86u l=12.86u
xcsp1 tp sp cap_cmim w=12.86u l=12.86u
xcsp2 tp sp cap_cmim w=12.86u l=12.86u
xcsn1 tn sn cap_cmim w=12.86u l=12.86u
xcsn2 tn sn cap_cmim w=12.86u l=12.86u
xcdp tp dp cap_cmim w=12.86u l=12.86u
xcdn tn dn cap_cmim w=12.86u l=12.86u

* top plates: VCM in phi2, op-amp inputs in phi1, both on early phases
xtcp tp VCM P2E P2EB VDD VSS zh_switch_s
xtcn tn VCM P2E P2EB VDD VSS zh_switch_s
xtgp tp vgn P1E P1EB VDD VSS zh_switch_s
xtgn tn vgp P1E P1EB VDD VSS zh_switch_s

* Cs2 plates: y1 in phi2, VCM in phi1
xsyp sp INP P2 P2B VDD VSS zh_switch_s
xsyn sn INN P2 P2B VDD VSS zh_switch_s
xscp sp VCM P1 P1B VDD VSS zh_switch_s
xscn sn VCM P1 P1B VDD VSS zh_switch_s

* Cd2 plates: VCM in phi2, reference by the held decision in phi1
xdcp dp VCM P2 P2B VDD VSS zh_switch_s
xdcn dn VCM P2 P2B VDD VSS zh_switch_s
xdpp dp VREFP S2P S2PB VDD VSS zh_switch_s
xdpn dp VREFN S2N S2NB VDD VSS zh_switch_s
xdnn dn VREFN S2P S2PB VDD VSS zh_switch_s
xdnp dn VREFP S2N S2NB VDD VSS zh_switch_s

* reset clears Ci2
xrp vgn OUTP RST RSTB VDD VSS zh_switch_s
xrn vgp OUTN RST RSTB VDD VSS zh_switch_s

* wire loads
xwgp vgp VSS cparasitic c=20f
xwgn vgn VSS cparasitic c=20f
xwtp tp VSS cparasitic c=10f
xwtn tn VSS cparasitic c=10f
xwsp sp VSS cparasitic c=10f
xwsn sn VSS cparasitic c=10f
xwdp dp VSS cparasitic c=10f
xwdn dn VSS cparasitic c=10f
.ends zh_int2
