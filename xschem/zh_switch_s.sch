v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {signal transmission gate} -200 -220 0 0 0.3 0.3 {}
C {iopin.sym} -160 -80 0 1 {name=p1 lab=A}
C {iopin.sym} 480 80 0 0 {name=p2 lab=B}
C {ipin.sym} -160 0 0 0 {name=p3 lab=EN}
C {ipin.sym} 480 0 0 1 {name=p4 lab=ENB}
C {iopin.sym} -160 160 0 1 {name=p5 lab=VDD}
C {iopin.sym} -160 200 0 1 {name=p6 lab=VSS}

N -160 -80 20 -80 {lab=A}
N 20 -80 300 -80 {lab=A}
N 20 -80 20 -30 {lab=A}
N 300 -80 300 -30 {lab=A}
N 20 30 20 80 {lab=B}
N 20 80 300 80 {lab=B}
N 300 30 300 80 {lab=B}
N 300 80 480 80 {lab=B}
N -160 0 -20 0 {lab=EN}
N 340 0 480 0 {lab=ENB}

C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.02p ad=1.02p ps=6.68u pd=6.68u
}
C {lab_pin.sym} 20 0 0 1 {name=l1 lab=VSS}
T {3u, 13 kohm at worst (slow, 1.08 V, 0 C)
within the 20 kohm of the input, DAC and int2 gates} -160 110 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 320 0 0 1 {name=MP
l=0.13u
w=6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.04p ad=2.04p ps=12.68u pd=12.68u
}
C {lab_pin.sym} 300 0 0 0 {name=l2 lab=VDD}
T {6u, twice the NMOS
to balance the mid-supply dip} 360 110 0 0 0.2 0.2 {}
