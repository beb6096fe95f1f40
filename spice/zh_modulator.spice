* zh_modulator: second-order switched-capacitor sigma-delta modulator

.subckt zh_modulator INP INN VREFP VREFN VCM CLK RSTN PD BS VDD VSS

xbias ib1 ib2 PD VDD VSS zh_bias
xclk CLK PD p1 p1b p2 p2b p1e p1eb p2e p2eb strobe VDD VSS zh_clockgen

xint1 INP INN y1p y1n VREFP VREFN VCM ib1 p1 p1b p1e p1eb p2 p2b
+ s1p s1pb s1n s1nb rst rstb VDD VSS zh_int1

xint2 y1p y1n y2p y2n VREFP VREFN VCM ib2 p1 p1b p1e p1eb p2 p2b p2e p2eb
+ s2p s2pb s2n s2nb rst rstb VDD VSS zh_int2

xcmp y2p y2n strobe dp dn q qb VDD VSS zh_comparator
* wire loads of DP to QB towards the DAC logic
xwdp dp VSS cparasitic c=10f
xwdn dn VSS cparasitic c=10f
xwq q VSS cparasitic c=10f
xwqb qb VSS cparasitic c=10f

xlogic CLK RSTN PD dp dn q qb p1 p2 s1p s1pb s1n s1nb s2p s2pb s2n s2nb
+ rst rstb BS VDD VSS zh_dac_logic

* wire loads of the integrator outputs across the core
xwy1p y1p VSS cparasitic c=50f
xwy1n y1n VSS cparasitic c=50f
xwy2p y2p VSS cparasitic c=30f
xwy2n y2n VSS cparasitic c=30f
.ends zh_modulator
