v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -120 80 120 {}
B 5 -102.5 -102.5 -97.5 -97.5 {name=CLK dir=in}
B 5 -102.5 -82.5 -97.5 -77.5 {name=PD dir=in}
B 5 97.5 -102.5 102.5 -97.5 {name=P1 dir=out}
B 5 97.5 -82.5 102.5 -77.5 {name=P1B dir=out}
B 5 97.5 -62.5 102.5 -57.5 {name=P2 dir=out}
B 5 97.5 -42.5 102.5 -37.5 {name=P2B dir=out}
B 5 97.5 -22.5 102.5 -17.5 {name=P1E dir=out}
B 5 97.5 -2.5 102.5 2.5 {name=P1EB dir=out}
B 5 97.5 17.5 102.5 22.5 {name=P2E dir=out}
B 5 97.5 37.5 102.5 42.5 {name=P2EB dir=out}
B 5 97.5 57.5 102.5 62.5 {name=STROBE dir=out}
B 5 97.5 77.5 102.5 82.5 {name=VDD dir=inout}
B 5 97.5 97.5 102.5 102.5 {name=VSS dir=inout}
L 4 -100 -100 -80 -100 {}
T {CLK} -75 -106 0 0 0.2 0.2 {}
L 4 -100 -80 -80 -80 {}
T {PD} -75 -86 0 0 0.2 0.2 {}
L 4 80 -100 100 -100 {}
T {P1} 75 -106 0 1 0.2 0.2 {}
L 4 80 -80 100 -80 {}
T {P1B} 75 -86 0 1 0.2 0.2 {}
L 4 80 -60 100 -60 {}
T {P2} 75 -66 0 1 0.2 0.2 {}
L 4 80 -40 100 -40 {}
T {P2B} 75 -46 0 1 0.2 0.2 {}
L 4 80 -20 100 -20 {}
T {P1E} 75 -26 0 1 0.2 0.2 {}
L 4 80 0 100 0 {}
T {P1EB} 75 -6 0 1 0.2 0.2 {}
L 4 80 20 100 20 {}
T {P2E} 75 14 0 1 0.2 0.2 {}
L 4 80 40 100 40 {}
T {P2EB} 75 34 0 1 0.2 0.2 {}
L 4 80 60 100 60 {}
T {STROBE} 75 54 0 1 0.2 0.2 {}
L 4 80 80 100 80 {}
T {VDD} 75 74 0 1 0.2 0.2 {}
L 4 80 100 100 100 {}
T {VSS} 75 94 0 1 0.2 0.2 {}
T {@symname} -80 -140 0 0 0.2 0.2 {}
T {@name} -80 125 0 0 0.2 0.2 {}
