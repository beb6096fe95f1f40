v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {StrongARM comparator with SR latch} -600 -320 0 0 0.4 0.4 {}
C {ipin.sym} -560 200 0 0 {name=p1 lab=INP}
C {ipin.sym} 560 200 0 1 {name=p2 lab=INN}
C {ipin.sym} -200 330 0 0 {name=p3 lab=STROBE}
C {opin.sym} 1300 -200 0 0 {name=p4 lab=DP}
C {opin.sym} 1300 240 0 0 {name=p5 lab=DN}
C {opin.sym} 1300 -60 0 0 {name=p6 lab=Q}
C {opin.sym} 1300 100 0 0 {name=p7 lab=QB}
C {iopin.sym} -600 -180 0 1 {name=p8 lab=VDD}
C {iopin.sym} -600 420 0 1 {name=p9 lab=VSS}
N -600 -180 600 -180 {lab=VDD}
N -600 420 600 420 {lab=VSS}

C {sg13g2_pr/sg13_lv_nmos.sym} -20 330 0 0 {name=MT
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u
}
N -200 330 -40 330 {lab=STROBE}
N 0 330 0 360 {lab=VSS}
N 0 360 0 420 {lab=VSS}
N -200 230 -200 260 {lab=tail}
N 200 230 200 260 {lab=tail}
N -200 260 0 260 {lab=tail}
N 0 260 200 260 {lab=tail}
N 0 260 0 300 {lab=tail}
C {lab_wire.sym} -60 260 0 0 {name=l1 lab=tail}

C {sg13g2_pr/sg13_lv_nmos.sym} -220 200 0 0 {name=M1
l=0.26u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u
}
C {lab_pin.sym} -200 200 0 1 {name=l2 lab=VSS}
N -560 200 -240 200 {lab=INP}
C {sg13g2_pr/sg13_lv_nmos.sym} -180 60 0 1 {name=M3
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u
}
C {lab_pin.sym} -200 60 0 0 {name=l3 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -180 -100 0 1 {name=M5
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u
}
N -200 -180 -200 -130 {lab=VDD}
N -200 -130 -200 -100 {lab=VDD}
N -200 -70 -200 -20 {lab=outl}
N -200 -20 -200 0 {lab=outl}
N -200 0 -200 30 {lab=outl}
N -200 90 -200 130 {lab=xl}
N -200 130 -200 170 {lab=xl}

C {sg13g2_pr/sg13_lv_nmos.sym} 220 200 0 1 {name=M2
l=0.26u
w=2.005u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.6817p ad=0.6817p ps=4.69u pd=4.69u
}
C {lab_pin.sym} 200 200 0 0 {name=l4 lab=VSS}
N 240 200 560 200 {lab=INN}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 60 0 0 {name=M4
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u
}
C {lab_pin.sym} 200 60 0 1 {name=l5 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 -100 0 0 {name=M6
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u
}
N 200 -180 200 -130 {lab=VDD}
N 200 -130 200 -100 {lab=VDD}
N 200 -70 200 -40 {lab=outr}
N 200 -40 200 -20 {lab=outr}
N 200 -20 200 30 {lab=outr}
N 200 90 200 130 {lab=xr}
N 200 130 200 170 {lab=xr}

N -160 -100 -140 -100 {lab=outr}
N -160 60 -140 60 {lab=outr}
N -140 -100 -140 -40 {lab=outr}
N -140 -40 -140 60 {lab=outr}
N -140 -40 200 -40 {lab=outr}
N 160 -100 140 -100 {lab=outl}
N 160 60 140 60 {lab=outl}
N 140 -100 140 0 {lab=outl}
N 140 0 140 60 {lab=outl}
N -200 0 140 0 {lab=outl}
C {lab_wire.sym} -240 -20 0 0 {name=l6 lab=outl}
C {lab_wire.sym} 300 -20 0 0 {name=l7 lab=outr}

C {sg13g2_pr/sg13_lv_pmos.sym} -380 -100 0 0 {name=M7
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u
}
N -360 -180 -360 -130 {lab=VDD}
N -360 -130 -360 -100 {lab=VDD}
N -360 -70 -360 -20 {lab=outl}
N -360 -20 -280 -20 {lab=outl}
N -280 -20 -200 -20 {lab=outl}
C {lab_pin.sym} -400 -100 0 0 {name=l8 lab=STROBE}
C {sg13g2_pr/sg13_lv_pmos.sym} -560 -100 0 0 {name=M9
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u
}
N -540 -180 -540 -130 {lab=VDD}
N -540 -130 -540 -100 {lab=VDD}
N -540 -70 -540 130 {lab=xl}
N -540 130 -200 130 {lab=xl}
C {lab_wire.sym} -300 130 0 0 {name=l9 lab=xl}
C {lab_pin.sym} -580 -100 0 0 {name=l10 lab=STROBE}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 -100 0 1 {name=M8
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u
}
N 360 -180 360 -130 {lab=VDD}
N 360 -130 360 -100 {lab=VDD}
N 360 -70 360 -20 {lab=outr}
N 200 -20 280 -20 {lab=outr}
N 280 -20 360 -20 {lab=outr}
C {lab_pin.sym} 400 -100 0 1 {name=l11 lab=STROBE}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -100 0 1 {name=M10
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u
}
N 540 -180 540 -130 {lab=VDD}
N 540 -130 540 -100 {lab=VDD}
N 540 -70 540 130 {lab=xr}
N 200 130 540 130 {lab=xr}
C {lab_wire.sym} 360 130 0 0 {name=l12 lab=xr}
C {lab_pin.sym} 580 -100 0 1 {name=l13 lab=STROBE}


C {sg13g2_stdcells/sg13g2_nor2_1.sym} 760 -60 0 0 {name=x1 VDD=VDD VSS=VSS prefix=sg13g2_ }
N 700 -80 680 -80 {lab=outl}
N 680 -80 680 -60 {lab=outl}
N 680 -60 680 -40 {lab=outl}
N 680 -40 700 -40 {lab=outl}
N 660 -60 680 -60 {lab=outl}
C {lab_pin.sym} 660 -60 0 0 {name=l16 lab=outl}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 760 100 0 0 {name=x2 VDD=VDD VSS=VSS prefix=sg13g2_ }
N 700 80 680 80 {lab=outr}
N 680 80 680 100 {lab=outr}
N 680 100 680 120 {lab=outr}
N 680 120 700 120 {lab=outr}
N 660 100 680 100 {lab=outr}
C {lab_pin.sym} 660 100 0 0 {name=l17 lab=outr}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 1000 -60 0 0 {name=x3 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 1000 100 0 0 {name=x4 VDD=VDD VSS=VSS prefix=sg13g2_ }
N 820 -60 860 -60 {lab=DP}
N 860 -200 860 -60 {lab=DP}
N 860 -60 860 80 {lab=DP}
N 860 80 940 80 {lab=DP}
N 860 -200 1300 -200 {lab=DP}
N 820 100 900 100 {lab=DN}
N 900 -80 900 100 {lab=DN}
N 900 100 900 240 {lab=DN}
N 900 -80 940 -80 {lab=DN}
N 900 240 1300 240 {lab=DN}
N 1060 -60 1100 -60 {lab=Q}
N 1100 -60 1300 -60 {lab=Q}
N 1100 -60 1100 160 {lab=Q}
N 1100 160 920 160 {lab=Q}
N 920 160 920 120 {lab=Q}
N 920 120 940 120 {lab=Q}
N 1060 100 1080 100 {lab=QB}
N 1080 100 1080 0 {lab=QB}
N 1080 0 920 0 {lab=QB}
N 920 0 920 -40 {lab=QB}
N 920 -40 940 -40 {lab=QB}
N 1080 100 1300 100 {lab=QB}

T {MT tail switch, short for speed
M1, M2 L=0.26u for matching, small W keeps kickback low
M2 0.25 percent wider breaks the tie at 0 V, offset under 0.5 mV
M3, M4 1u, regeneration only, small load on the latch nodes
M5, M6 strong PMOS pair limits the common-mode dip
M7 to M10 1u reset devices, all four nodes back at VDD within a few ns} -600 470 0 0 0.2 0.2 {}
T {x1, x2 NOR as inverter, low threshold against the common-mode dip
x3, x4 fed from DP and DN, so the state never loads the latch nodes
Wire loads come from the layout; those of DP to QB towards the DAC logic are in the level above} 640 330 0 0 0.2 0.2 {}
