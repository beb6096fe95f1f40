v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -70 80 70 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=INP dir=in}
B 5 -102.5 -32.5 -97.5 -27.5 {name=INN dir=in}
B 5 -102.5 -12.5 -97.5 -7.5 {name=STROBE dir=in}
B 5 97.5 -52.5 102.5 -47.5 {name=DP dir=out}
B 5 97.5 -32.5 102.5 -27.5 {name=DN dir=out}
B 5 97.5 -12.5 102.5 -7.5 {name=Q dir=out}
B 5 97.5 7.5 102.5 12.5 {name=QB dir=out}
B 5 97.5 27.5 102.5 32.5 {name=VDD dir=inout}
B 5 97.5 47.5 102.5 52.5 {name=VSS dir=inout}
L 4 -100 -50 -80 -50 {}
T {INP} -75 -56 0 0 0.2 0.2 {}
L 4 -100 -30 -80 -30 {}
T {INN} -75 -36 0 0 0.2 0.2 {}
L 4 -100 -10 -80 -10 {}
T {STROBE} -75 -16 0 0 0.2 0.2 {}
L 4 80 -50 100 -50 {}
T {DP} 75 -56 0 1 0.2 0.2 {}
L 4 80 -30 100 -30 {}
T {DN} 75 -36 0 1 0.2 0.2 {}
L 4 80 -10 100 -10 {}
T {Q} 75 -16 0 1 0.2 0.2 {}
L 4 80 10 100 10 {}
T {QB} 75 4 0 1 0.2 0.2 {}
L 4 80 30 100 30 {}
T {VDD} 75 24 0 1 0.2 0.2 {}
L 4 80 50 100 50 {}
T {VSS} 75 44 0 1 0.2 0.2 {}
T {@symname} -80 -90 0 0 0.2 0.2 {}
T {@name} -80 75 0 0 0.2 0.2 {}
