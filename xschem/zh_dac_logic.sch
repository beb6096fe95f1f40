v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {reset synchroniser, forced-decision flag and DAC selects} -400 -500 0 0 0.3 0.3 {}
C {ipin.sym} -400 -380 0 0 {name=p1 lab=CLK}
C {ipin.sym} -400 -360 0 0 {name=p2 lab=RSTN}
C {ipin.sym} -400 -400 0 0 {name=p22 lab=PD}
C {ipin.sym} -400 -340 0 0 {name=p3 lab=DP}
C {ipin.sym} -400 -320 0 0 {name=p4 lab=DN}
C {ipin.sym} -400 -300 0 0 {name=p5 lab=Q}
C {ipin.sym} -400 -280 0 0 {name=p6 lab=QB}
C {ipin.sym} -400 -260 0 0 {name=p7 lab=P1}
C {ipin.sym} -400 -240 0 0 {name=p8 lab=P2}
C {opin.sym} -400 -220 0 1 {name=p9 lab=S1P}
C {opin.sym} -400 -200 0 1 {name=p10 lab=S1PB}
C {opin.sym} -400 -180 0 1 {name=p11 lab=S1N}
C {opin.sym} -400 -160 0 1 {name=p12 lab=S1NB}
C {opin.sym} -400 -140 0 1 {name=p13 lab=S2P}
C {opin.sym} -400 -120 0 1 {name=p14 lab=S2PB}
C {opin.sym} -400 -100 0 1 {name=p15 lab=S2N}
C {opin.sym} -400 -80 0 1 {name=p16 lab=S2NB}
C {opin.sym} -400 -60 0 1 {name=p17 lab=RST}
C {opin.sym} -400 -40 0 1 {name=p18 lab=RSTB}
C {opin.sym} -400 -20 0 1 {name=p19 lab=BS}
C {iopin.sym} -400 0 0 1 {name=p20 lab=VDD}
C {iopin.sym} -400 20 0 1 {name=p21 lab=VSS}

T {local clocks} 0 -440 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 60 -340 0 0 {name=xckn VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 20 -340 0 0 {name=l1 lab=CLK}
N 100 -340 130 -340 {}
N 130 -340 160 -340 {}
C {lab_pin.sym} 130 -340 0 0 {name=l2 lab=ckn}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 200 -340 0 0 {name=xckp VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 240 -340 0 1 {name=l3 lab=ckp}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 460 -340 0 0 {name=xp1n VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 420 -340 0 0 {name=l4 lab=P1}
C {lab_pin.sym} 500 -340 0 1 {name=l5 lab=p1n}
T {both phases of CLK made here, shared by the two synchroniser stages} 20 -400 0 0 0.15 0.15 {}

T {reset and power-down} 700 -440 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2b_1.sym} 800 -340 0 0 {name=xrpd VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 740 -360 0 0 {name=l121 lab=PD}
C {lab_pin.sym} 740 -320 0 0 {name=l122 lab=RSTN}
C {lab_pin.sym} 860 -340 0 1 {name=l123 lab=rstn_pd}
T {PD acts as RSTN low. nor2b_1 is enough for three NAND inputs,
six keeper gates and the 0.3u precharge PMOS of stage 1.} 700 -290 0 0 0.15 0.15 {}

T {reset synchroniser, stage 1} 0 -200 0 0 0.2 0.2 {}
T {D is rstn_pd rather than VDD, passed by one PMOS. In reset or power-down the
precharge then cannot fight the keeper, which from VDD drew up to 13 uA with CLK low.} 140 -120 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=M1TP
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u
}
C {lab_pin.sym} 220 -30 0 1 {name=l6 lab=rstn_pd}
C {lab_pin.sym} 180 0 0 0 {name=l7 lab=ckp}
C {lab_pin.sym} 220 0 0 1 {name=l8 lab=VDD}
N 220 30 240 30 {}
N 240 30 300 30 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 360 50 0 0 {name=x1m VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 300 70 0 0 {name=l9 lab=rstn_pd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 160 0 1 {name=M1KP
l=2u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u
}
C {lab_pin.sym} 280 130 0 0 {name=l10 lab=VDD}
C {lab_pin.sym} 280 160 0 0 {name=l11 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 250 0 1 {name=M1KN
l=2u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u
}
C {lab_pin.sym} 280 280 0 0 {name=l12 lab=VSS}
C {lab_pin.sym} 280 250 0 0 {name=l13 lab=VSS}
N 280 190 280 205 {}
N 280 205 280 220 {}
N 280 205 240 205 {}
N 240 205 240 30 {}
N 320 160 320 250 {}
N 320 160 440 160 {}
N 440 160 440 50 {}
N 420 50 440 50 {}
N 440 50 500 50 {}
N 500 50 500 -60 {}
N 500 -60 600 -60 {}
N 600 -60 600 -30 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 0 0 0 {name=M1SN
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u
}
C {lab_pin.sym} 560 0 0 0 {name=l14 lab=ckp}
C {lab_pin.sym} 600 0 0 1 {name=l15 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 0 0 0 {name=M1SP
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u
}
C {lab_pin.sym} 760 0 0 0 {name=l16 lab=ckn}
C {lab_pin.sym} 800 0 0 1 {name=l17 lab=VDD}
N 600 -30 800 -30 {}
N 600 30 800 30 {}
N 800 30 850 30 {}
N 850 30 860 30 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 900 30 0 0 {name=x1o VDD=VDD VSS=VSS prefix=sg13g2_ }
N 940 30 960 30 {}
N 960 30 1040 30 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 160 0 1 {name=M1RAP
l=2u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u
}
C {lab_pin.sym} 880 130 0 0 {name=l18 lab=VDD}
C {lab_pin.sym} 880 160 0 0 {name=l19 lab=VDD}
C {lab_pin.sym} 920 160 0 1 {name=l20 lab=rstn_pd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 160 0 1 {name=M1RBP
l=2u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u
}
C {lab_pin.sym} 980 130 0 0 {name=l21 lab=VDD}
C {lab_pin.sym} 980 160 0 0 {name=l22 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 250 0 1 {name=M1RAN
l=2u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u
}
C {lab_pin.sym} 880 250 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 920 250 0 1 {name=l24 lab=rstn_pd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 340 0 1 {name=M1RBN
l=2u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u
}
C {lab_pin.sym} 880 370 0 0 {name=l25 lab=VSS}
C {lab_pin.sym} 880 340 0 0 {name=l26 lab=VSS}
N 880 190 880 205 {}
N 880 205 880 220 {}
N 980 190 980 205 {}
N 980 205 880 205 {}
N 880 280 880 310 {}
N 880 205 850 205 {}
N 850 205 850 30 {}
N 960 30 960 100 {}
N 960 100 1060 100 {}
N 1060 100 1060 160 {}
N 1060 160 1020 160 {}
N 1060 160 1060 400 {}
N 1060 400 960 400 {}
N 960 400 960 340 {}
N 960 340 920 340 {}
T {keepers 0.15u/2u, weak enough for the 0.3u pass gates to overwrite at slow} 260 440 0 0 0.15 0.15 {}
T {While the slave pass gate is off, rstn_pd clears the slave through its weak keeper.
That takes far longer than a gate delay, and far less than the reset.} 600 480 0 0 0.15 0.15 {}
N 1040 30 1100 30 {}
N 1100 30 1100 -80 {}
N 1100 -80 1220 -80 {}

T {reset synchroniser, stage 2} 1200 -200 0 0 0.2 0.2 {}
T {pass gates 0.3u/0.13u, minimum length} 1140 -120 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=M2TN
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u
}
C {lab_pin.sym} 1180 0 0 0 {name=l27 lab=ckn}
C {lab_pin.sym} 1220 0 0 1 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 0 0 0 {name=M2TP
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u
}
C {lab_pin.sym} 1380 0 0 0 {name=l29 lab=ckp}
C {lab_pin.sym} 1420 0 0 1 {name=l30 lab=VDD}
N 1220 -80 1220 -30 {}
N 1220 -30 1420 -30 {}
N 1220 30 1420 30 {}
N 1420 30 1440 30 {}
N 1440 30 1500 30 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 1560 50 0 0 {name=x2m VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1500 70 0 0 {name=l31 lab=rstn_pd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 160 0 1 {name=M2KP
l=2u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u
}
C {lab_pin.sym} 1480 130 0 0 {name=l32 lab=VDD}
C {lab_pin.sym} 1480 160 0 0 {name=l33 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 250 0 1 {name=M2KN
l=2u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u
}
C {lab_pin.sym} 1480 280 0 0 {name=l34 lab=VSS}
C {lab_pin.sym} 1480 250 0 0 {name=l35 lab=VSS}
N 1480 190 1480 205 {}
N 1480 205 1480 220 {}
N 1480 205 1440 205 {}
N 1440 205 1440 30 {}
N 1520 160 1520 250 {}
N 1520 160 1640 160 {}
N 1640 160 1640 50 {}
N 1620 50 1640 50 {}
N 1640 50 1700 50 {}
N 1700 50 1700 -60 {}
N 1700 -60 1800 -60 {}
N 1800 -60 1800 -30 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 0 0 0 {name=M2SN
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u
}
C {lab_pin.sym} 1760 0 0 0 {name=l36 lab=ckp}
C {lab_pin.sym} 1800 0 0 1 {name=l37 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1980 0 0 0 {name=M2SP
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u
}
C {lab_pin.sym} 1960 0 0 0 {name=l38 lab=ckn}
C {lab_pin.sym} 2000 0 0 1 {name=l39 lab=VDD}
N 1800 -30 2000 -30 {}
N 1800 30 2000 30 {}
N 2000 30 2050 30 {}
N 2050 30 2060 30 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 2100 30 0 0 {name=x2o VDD=VDD VSS=VSS prefix=sg13g2_ }
N 2140 30 2160 30 {}
N 2160 30 2240 30 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 160 0 1 {name=M2RAP
l=2u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u
}
C {lab_pin.sym} 2080 130 0 0 {name=l40 lab=VDD}
C {lab_pin.sym} 2080 160 0 0 {name=l41 lab=VDD}
C {lab_pin.sym} 2120 160 0 1 {name=l42 lab=rstn_pd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 160 0 1 {name=M2RBP
l=2u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u
}
C {lab_pin.sym} 2180 130 0 0 {name=l43 lab=VDD}
C {lab_pin.sym} 2180 160 0 0 {name=l44 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 250 0 1 {name=M2RAN
l=2u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u
}
C {lab_pin.sym} 2080 250 0 0 {name=l45 lab=VSS}
C {lab_pin.sym} 2120 250 0 1 {name=l46 lab=rstn_pd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 340 0 1 {name=M2RBN
l=2u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u
}
C {lab_pin.sym} 2080 370 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 2080 340 0 0 {name=l48 lab=VSS}
N 2080 190 2080 205 {}
N 2080 205 2080 220 {}
N 2180 190 2180 205 {}
N 2180 205 2080 205 {}
N 2080 280 2080 310 {}
N 2080 205 2050 205 {}
N 2050 205 2050 30 {}
N 2160 30 2160 100 {}
N 2160 100 2260 100 {}
N 2260 100 2260 160 {}
N 2260 160 2220 160 {}
N 2260 160 2260 400 {}
N 2260 400 2160 400 {}
N 2160 400 2160 340 {}
N 2160 340 2120 340 {}
N 2240 30 2300 30 {}
N 2300 30 2300 -80 {}
N 2300 -80 2420 -80 {}
C {lab_pin.sym} 2300 30 0 1 {name=l49 lab=released}

T {forced-decision flag} 2400 -200 0 0 0.2 0.2 {}
T {Loaded as P1 falls rather than CLK, so the flag never moves while P1 is high
and S2P or S2N cannot switch at the end of phi1.} 2340 -160 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 0 0 0 {name=M3TN
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u
}
C {lab_pin.sym} 2380 0 0 0 {name=l50 lab=P1}
C {lab_pin.sym} 2420 0 0 1 {name=l51 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 0 0 0 {name=M3TP
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u
}
C {lab_pin.sym} 2580 0 0 0 {name=l52 lab=p1n}
C {lab_pin.sym} 2620 0 0 1 {name=l53 lab=VDD}
N 2420 -80 2420 -30 {}
N 2420 -30 2620 -30 {}
N 2420 30 2620 30 {}
N 2620 30 2640 30 {}
N 2640 30 2700 30 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 2760 50 0 0 {name=x3m VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 2700 70 0 0 {name=l54 lab=rstn_pd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 160 0 1 {name=M3KP
l=2u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u
}
C {lab_pin.sym} 2680 130 0 0 {name=l55 lab=VDD}
C {lab_pin.sym} 2680 160 0 0 {name=l56 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 250 0 1 {name=M3KN
l=2u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u
}
C {lab_pin.sym} 2680 280 0 0 {name=l57 lab=VSS}
C {lab_pin.sym} 2680 250 0 0 {name=l58 lab=VSS}
N 2680 190 2680 205 {}
N 2680 205 2680 220 {}
N 2680 205 2640 205 {}
N 2640 205 2640 30 {}
N 2720 160 2720 250 {}
N 2720 160 2840 160 {}
N 2840 160 2840 50 {}
N 2820 50 2840 50 {}
N 2840 50 2900 50 {}
N 2900 50 2900 -60 {}
N 2900 -60 3000 -60 {}
N 3000 -60 3000 -30 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2980 0 0 0 {name=M3SN
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u
}
C {lab_pin.sym} 2960 0 0 0 {name=l59 lab=p1n}
C {lab_pin.sym} 3000 0 0 1 {name=l60 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3180 0 0 0 {name=M3SP
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u
}
C {lab_pin.sym} 3160 0 0 0 {name=l61 lab=P1}
C {lab_pin.sym} 3200 0 0 1 {name=l62 lab=VDD}
N 3000 -30 3200 -30 {}
N 3000 30 3200 30 {}
N 3200 30 3250 30 {}
N 3250 30 3260 30 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 3300 30 0 0 {name=x3o VDD=VDD VSS=VSS prefix=sg13g2_ }
N 3340 30 3360 30 {}
N 3360 30 3440 30 {}
C {lab_pin.sym} 3440 30 0 1 {name=l63 lab=unforced}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 160 0 1 {name=M3RAP
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u
}
T {M3RAP 0.3u/0.13u sets the flag at once when RSTN falls or PD rises, also in
mid phi1 while the slave pass gate is off. As a 0.15u/2u keeper it raised the
flag over a few ns, and S2N came on before S2P was off. It conducts only in
reset, when the pass gate drives the same level.} 3280 440 0 0 0.15 0.15 {}
C {lab_pin.sym} 3280 130 0 0 {name=l64 lab=VDD}
C {lab_pin.sym} 3280 160 0 0 {name=l65 lab=VDD}
C {lab_pin.sym} 3320 160 0 1 {name=l66 lab=rstn_pd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 160 0 1 {name=M3RBP
l=2u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u
}
C {lab_pin.sym} 3380 130 0 0 {name=l67 lab=VDD}
C {lab_pin.sym} 3380 160 0 0 {name=l68 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 250 0 1 {name=M3RAN
l=2u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u
}
C {lab_pin.sym} 3280 250 0 0 {name=l69 lab=VSS}
C {lab_pin.sym} 3320 250 0 1 {name=l70 lab=rstn_pd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 340 0 1 {name=M3RBN
l=2u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u
}
C {lab_pin.sym} 3280 370 0 0 {name=l71 lab=VSS}
C {lab_pin.sym} 3280 340 0 0 {name=l72 lab=VSS}
N 3280 190 3280 205 {}
N 3280 205 3280 220 {}
N 3380 190 3380 205 {}
N 3380 205 3280 205 {}
N 3280 280 3280 310 {}
N 3280 205 3250 205 {}
N 3250 205 3250 30 {}
C {lab_pin.sym} 3250 205 0 0 {name=l73 lab=forced}
N 3360 30 3360 100 {}
N 3360 100 3460 100 {}
N 3460 100 3460 160 {}
N 3460 160 3420 160 {}
N 3460 160 3460 400 {}
N 3460 400 3360 400 {}
N 3360 400 3360 340 {}
N 3360 340 3320 340 {}

T {integrator reset drivers} 0 560 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 100 640 0 0 {name=xrst VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 60 640 0 0 {name=l74 lab=released}
N 140 640 180 640 {}
N 180 640 220 640 {}
C {lab_pin.sym} 180 640 0 1 {name=l75 lab=RST}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 260 640 0 0 {name=xrstb VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 300 640 0 1 {name=l76 lab=RSTB}
T {inv_1, four small gates each} 60 590 0 0 0.15 0.15 {}

T {int1 DAC select} 0 760 0 0 0.2 0.2 {}
T {The gate drives the two PMOS gates itself, an inv_1 the NMOS gates.} 0 790 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_nand3_1.sym} 100 900 0 0 {name=xs1p VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 40 860 0 0 {name=l77 lab=DP}
C {lab_pin.sym} 40 900 0 0 {name=l78 lab=P2}
C {lab_pin.sym} 40 940 0 0 {name=l79 lab=unforced}
N 160 900 220 900 {}
N 220 900 260 900 {}
C {lab_pin.sym} 220 900 0 1 {name=l80 lab=S1PB}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 300 900 0 0 {name=xd1p VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 340 900 0 1 {name=l81 lab=S1P}
C {sg13g2_stdcells/sg13g2_o21ai_1.sym} 100 1060 0 0 {name=xs1n VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 20 1020 0 0 {name=l82 lab=DN}
C {lab_pin.sym} 20 1060 0 0 {name=l83 lab=forced_select}
C {lab_pin.sym} 20 1100 0 0 {name=l84 lab=P2}
N 180 1060 220 1060 {}
N 220 1060 260 1060 {}
C {lab_pin.sym} 220 1060 0 1 {name=l85 lab=S1NB}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 300 1060 0 0 {name=xd1n VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 340 1060 0 1 {name=l86 lab=S1N}

T {bitstream} 0 1200 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 100 1300 0 0 {name=xb VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 40 1280 0 0 {name=l87 lab=Q}
C {lab_pin.sym} 40 1320 0 0 {name=l88 lab=unforced}
N 160 1300 260 1300 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 300 1300 0 0 {name=xbo VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 340 1300 0 1 {name=l89 lab=BS}
T {inv_1 for one logic input and the route to the decimator} 60 1240 0 0 0.15 0.15 {}

T {int2 DAC select} 0 1400 0 0 0.2 0.2 {}
T {S2P takes Q and the flag itself rather than BS, so that it turns off as early as S1P.} 0 1430 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_nand3_1.sym} 100 1520 0 0 {name=xs2p VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 40 1480 0 0 {name=l90 lab=Q}
C {lab_pin.sym} 40 1520 0 0 {name=l124 lab=unforced}
C {lab_pin.sym} 40 1560 0 0 {name=l91 lab=P1}
N 160 1520 220 1520 {}
N 220 1520 260 1520 {}
C {lab_pin.sym} 220 1520 0 1 {name=l92 lab=S2PB}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 300 1520 0 0 {name=xd2p VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 340 1520 0 1 {name=l93 lab=S2P}
C {sg13g2_stdcells/sg13g2_o21ai_1.sym} 100 1680 0 0 {name=xs2n VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 20 1640 0 0 {name=l94 lab=QB}
C {lab_pin.sym} 20 1680 0 0 {name=l95 lab=forced_select}
C {lab_pin.sym} 20 1720 0 0 {name=l96 lab=P1}
N 180 1680 220 1680 {}
N 220 1680 260 1680 {}
C {lab_pin.sym} 220 1680 0 1 {name=l97 lab=S2NB}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 300 1680 0 0 {name=xd2n VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 340 1680 0 1 {name=l98 lab=S2N}

T {flag for the N-side selects} 600 1220 0 0 0.2 0.2 {}
T {S1N and S2N see the flag an inverter and the longest delay cell after S1P and
S2P, taken from the same inverter. When RSTN or PD sets the flag in mid phase, the
P-side select is then off before the N-side one turns on. The loaded S1PB rises
slowly, and with the shortest delay cell S1N still came on first.} 600 1240 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 660 1360 0 0 {name=xfs VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 620 1360 0 0 {name=l125 lab=unforced}
N 700 1360 760 1360 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 800 1360 0 0 {name=xfd VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 840 1360 0 1 {name=l126 lab=forced_select}

T {wire loads} 600 760 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 860 0 0 {name=Cw0 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 600 830 0 1 {name=l99 lab=S1P}
C {lab_pin.sym} 600 890 0 1 {name=l100 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 680 860 0 0 {name=Cw1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 680 830 0 1 {name=l101 lab=S1PB}
C {lab_pin.sym} 680 890 0 1 {name=l102 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 760 860 0 0 {name=Cw2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 760 830 0 1 {name=l103 lab=S1N}
C {lab_pin.sym} 760 890 0 1 {name=l104 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 840 860 0 0 {name=Cw3 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 840 830 0 1 {name=l105 lab=S1NB}
C {lab_pin.sym} 840 890 0 1 {name=l106 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 600 1000 0 0 {name=Cw4 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 600 970 0 1 {name=l107 lab=S2P}
C {lab_pin.sym} 600 1030 0 1 {name=l108 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 680 1000 0 0 {name=Cw5 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 680 970 0 1 {name=l109 lab=S2PB}
C {lab_pin.sym} 680 1030 0 1 {name=l110 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 760 1000 0 0 {name=Cw6 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 760 970 0 1 {name=l111 lab=S2N}
C {lab_pin.sym} 760 1030 0 1 {name=l112 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 840 1000 0 0 {name=Cw7 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 840 970 0 1 {name=l113 lab=S2NB}
C {lab_pin.sym} 840 1030 0 1 {name=l114 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 600 1140 0 0 {name=Cw8 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 600 1110 0 1 {name=l115 lab=BS}
C {lab_pin.sym} 600 1170 0 1 {name=l116 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 680 1140 0 0 {name=Cw9 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 680 1110 0 1 {name=l117 lab=RST}
C {lab_pin.sym} 680 1170 0 1 {name=l118 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 760 1140 0 0 {name=Cw10 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 760 1110 0 1 {name=l119 lab=RSTB}
C {lab_pin.sym} 760 1170 0 1 {name=l120 lab=VSS}
