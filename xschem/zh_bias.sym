v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 40 -20 60 -20 {}
L 4 40 20 60 20 {}
L 4 0 -60 0 -40 {}
L 4 0 40 0 60 {}
L 4 -60 0 -40 0 {}
B 4 -40 -40 40 40 {}
B 5 57.5 -22.5 62.5 -17.5 {name=IB1 dir=out}
B 5 57.5 17.5 62.5 22.5 {name=IB2 dir=out}
B 5 -62.5 -2.5 -57.5 2.5 {name=PD dir=in}
B 5 -2.5 -62.5 2.5 -57.5 {name=VDD dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout}
T {IB1} 35 -25 0 1 0.2 0.2 {}
T {IB2} 35 15 0 1 0.2 0.2 {}
T {PD} -35 -5 0 0 0.2 0.2 {}
T {@symname} -40 -80 0 0 0.2 0.2 {}
T {@name} -40 65 0 0 0.2 0.2 {}
