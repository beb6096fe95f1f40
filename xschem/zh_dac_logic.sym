v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -140 80 140 {}
B 5 -102.5 -122.5 -97.5 -117.5 {name=CLK dir=in}
B 5 -102.5 -102.5 -97.5 -97.5 {name=RSTN dir=in}
B 5 -102.5 -82.5 -97.5 -77.5 {name=PD dir=in}
B 5 -102.5 -62.5 -97.5 -57.5 {name=DP dir=in}
B 5 -102.5 -42.5 -97.5 -37.5 {name=DN dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=Q dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=QB dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=P1 dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=P2 dir=in}
B 5 97.5 -122.5 102.5 -117.5 {name=S1P dir=out}
B 5 97.5 -102.5 102.5 -97.5 {name=S1PB dir=out}
B 5 97.5 -82.5 102.5 -77.5 {name=S1N dir=out}
B 5 97.5 -62.5 102.5 -57.5 {name=S1NB dir=out}
B 5 97.5 -42.5 102.5 -37.5 {name=S2P dir=out}
B 5 97.5 -22.5 102.5 -17.5 {name=S2PB dir=out}
B 5 97.5 -2.5 102.5 2.5 {name=S2N dir=out}
B 5 97.5 17.5 102.5 22.5 {name=S2NB dir=out}
B 5 97.5 37.5 102.5 42.5 {name=RST dir=out}
B 5 97.5 57.5 102.5 62.5 {name=RSTB dir=out}
B 5 97.5 77.5 102.5 82.5 {name=BS dir=out}
B 5 97.5 97.5 102.5 102.5 {name=VDD dir=inout}
B 5 97.5 117.5 102.5 122.5 {name=VSS dir=inout}
L 4 -100 -120 -80 -120 {}
T {CLK} -75 -126 0 0 0.2 0.2 {}
L 4 -100 -100 -80 -100 {}
T {RSTN} -75 -106 0 0 0.2 0.2 {}
L 4 -100 -80 -80 -80 {}
T {PD} -75 -86 0 0 0.2 0.2 {}
L 4 -100 -60 -80 -60 {}
T {DP} -75 -66 0 0 0.2 0.2 {}
L 4 -100 -40 -80 -40 {}
T {DN} -75 -46 0 0 0.2 0.2 {}
L 4 -100 -20 -80 -20 {}
T {Q} -75 -26 0 0 0.2 0.2 {}
L 4 -100 0 -80 0 {}
T {QB} -75 -6 0 0 0.2 0.2 {}
L 4 -100 20 -80 20 {}
T {P1} -75 14 0 0 0.2 0.2 {}
L 4 -100 40 -80 40 {}
T {P2} -75 34 0 0 0.2 0.2 {}
L 4 80 -120 100 -120 {}
T {S1P} 75 -126 0 1 0.2 0.2 {}
L 4 80 -100 100 -100 {}
T {S1PB} 75 -106 0 1 0.2 0.2 {}
L 4 80 -80 100 -80 {}
T {S1N} 75 -86 0 1 0.2 0.2 {}
L 4 80 -60 100 -60 {}
T {S1NB} 75 -66 0 1 0.2 0.2 {}
L 4 80 -40 100 -40 {}
T {S2P} 75 -46 0 1 0.2 0.2 {}
L 4 80 -20 100 -20 {}
T {S2PB} 75 -26 0 1 0.2 0.2 {}
L 4 80 0 100 0 {}
T {S2N} 75 -6 0 1 0.2 0.2 {}
L 4 80 20 100 20 {}
T {S2NB} 75 14 0 1 0.2 0.2 {}
L 4 80 40 100 40 {}
T {RST} 75 34 0 1 0.2 0.2 {}
L 4 80 60 100 60 {}
T {RSTB} 75 54 0 1 0.2 0.2 {}
L 4 80 80 100 80 {}
T {BS} 75 74 0 1 0.2 0.2 {}
L 4 80 100 100 100 {}
T {VDD} 75 94 0 1 0.2 0.2 {}
L 4 80 120 100 120 {}
T {VSS} 75 114 0 1 0.2 0.2 {}
T {@symname} -80 -160 0 0 0.2 0.2 {}
T {@name} -80 145 0 0 0.2 0.2 {}
