v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {constant-gm bias with start-up, 0.5 uA unit} -900 -700 0 0 0.4 0.4 {}
N -900 -480 1700 -480 {lab=VDD}
N -900 200 1700 200 {lab=VSS}
C {opin.sym} 1340 -300 0 0 {name=p1 lab=IB1}
C {opin.sym} 1700 -300 0 0 {name=p2 lab=IB2}
C {iopin.sym} -900 -480 0 1 {name=p3 lab=VDD}
C {iopin.sym} -900 200 0 1 {name=p4 lab=VSS}
T {core PMOS mirror, 2u/4u unit at 0.5 uA,
L=4u for matching and output resistance} -60 -600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -400 0 1 {name=MP1
l=4u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u
}
N -20 -480 -20 -430 {lab=VDD}
N -20 -430 -20 -400 {lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -400 0 0 {name=MP2
l=4u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u
}
N 220 -480 220 -430 {lab=VDD}
N 220 -430 220 -400 {lab=VDD}
N 20 -400 160 -400 {lab=PGATE}
N 160 -400 180 -400 {lab=PGATE}
N 160 -400 160 -340 {lab=PGATE}
N 160 -340 220 -340 {lab=PGATE}
N 220 -370 220 -340 {lab=PGATE}
N 220 -340 220 -310 {lab=PGATE}
N 220 -310 220 -180 {lab=PGATE}
C {lab_wire.sym} 300 -340 0 0 {name=l1 lab=PGATE}
N 220 -340 560 -340 {lab=PGATE}
N 560 -340 700 -340 {lab=PGATE}
N 700 -340 780 -340 {lab=PGATE}
N 780 -340 920 -340 {lab=PGATE}
N 920 -340 1060 -340 {lab=PGATE}
N 1060 -340 1200 -340 {lab=PGATE}
N 1200 -340 1420 -340 {lab=PGATE}
N 1420 -340 1560 -340 {lab=PGATE}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -100 0 1 {name=MN1
l=2u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u
}
N -20 -100 -20 -70 {lab=VSS}
N -20 -70 -20 200 {lab=VSS}
N -20 -370 -20 -160 {lab=NGATE}
N -20 -160 -20 -130 {lab=NGATE}
N -20 -160 40 -160 {lab=NGATE}
N 40 -160 40 -100 {lab=NGATE}
N 20 -100 40 -100 {lab=NGATE}
N 40 -100 40 -40 {lab=NGATE}
N 40 -40 180 -40 {lab=NGATE}
N 180 -40 320 -40 {lab=NGATE}
N 320 -40 460 -40 {lab=NGATE}
N 460 -40 600 -40 {lab=NGATE}
N 40 -40 40 130 {lab=NGATE}
C {lab_wire.sym} -60 -160 0 0 {name=l2 lab=NGATE}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -100 0 0 {name=MN2A
l=2u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u
}
C {lab_pin.sym} 220 -100 0 1 {name=l3 lab=VSS}
N 180 -100 180 -40 {lab=NGATE}
N 220 -180 220 -130 {lab=PGATE}
N 220 -70 220 0 {lab=RTOP}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 -100 0 0 {name=MN2B
l=2u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u
}
C {lab_pin.sym} 360 -100 0 1 {name=l4 lab=VSS}
N 320 -100 320 -40 {lab=NGATE}
N 360 -180 360 -130 {lab=PGATE}
N 360 -70 360 0 {lab=RTOP}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 -100 0 0 {name=MN2C
l=2u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u
}
C {lab_pin.sym} 500 -100 0 1 {name=l5 lab=VSS}
N 460 -100 460 -40 {lab=NGATE}
N 500 -180 500 -130 {lab=PGATE}
N 500 -70 500 0 {lab=RTOP}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 -100 0 0 {name=MN2D
l=2u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u
}
C {lab_pin.sym} 640 -100 0 1 {name=l6 lab=VSS}
N 600 -100 600 -40 {lab=NGATE}
N 640 -180 640 -130 {lab=PGATE}
N 640 -70 640 0 {lab=RTOP}
N 220 -180 360 -180 {lab=PGATE}
N 360 -180 500 -180 {lab=PGATE}
N 500 -180 640 -180 {lab=PGATE}
N 220 0 360 0 {lab=RTOP}
N 360 0 500 0 {lab=RTOP}
N 500 0 640 0 {lab=RTOP}
N 640 0 760 0 {lab=RTOP}
C {lab_wire.sym} 700 0 0 0 {name=l7 lab=RTOP}
C {sg13g2_pr/rppd.sym} 760 60 0 0 {name=R1
w=0.5e-6
l=220e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
N 760 0 760 30 {lab=RTOP}
N 760 90 760 200 {lab=VSS}
T {NMOS pair 4u/2u in weak inversion,
K=4 gives about 55 mV over R1} 180 30 0 0 0.2 0.2 {}
T {rppd 0.5u x 220u, about 113 kohm
for 0.5 uA} 780 110 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 700 -410 0 0 {name=C1
model=cap_cmim
w=26e-6
l=26e-6
m=1
spiceprefix=X}
N 700 -480 700 -440 {lab=VDD}
N 700 -380 700 -340 {lab=PGATE}
T {1 pF holds PGATE to VDD
against supply noise} 560 -600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -400 0 0 {name=MO1A
l=4u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u
}
N 820 -480 820 -430 {lab=VDD}
N 820 -430 820 -400 {lab=VDD}
N 780 -400 780 -340 {lab=PGATE}
N 820 -370 820 -300 {lab=IB1}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 -400 0 0 {name=MO1B
l=4u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u
}
N 960 -480 960 -430 {lab=VDD}
N 960 -430 960 -400 {lab=VDD}
N 920 -400 920 -340 {lab=PGATE}
N 960 -370 960 -300 {lab=IB1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 -400 0 0 {name=MO1C
l=4u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u
}
N 1100 -480 1100 -430 {lab=VDD}
N 1100 -430 1100 -400 {lab=VDD}
N 1060 -400 1060 -340 {lab=PGATE}
N 1100 -370 1100 -300 {lab=IB1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1220 -400 0 0 {name=MO1D
l=4u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u
}
N 1240 -480 1240 -430 {lab=VDD}
N 1240 -430 1240 -400 {lab=VDD}
N 1200 -400 1200 -340 {lab=PGATE}
N 1240 -370 1240 -300 {lab=IB1}
N 820 -300 960 -300 {lab=IB1}
N 960 -300 1100 -300 {lab=IB1}
N 1100 -300 1240 -300 {lab=IB1}
N 1240 -300 1280 -300 {lab=IB1}
N 1280 -300 1340 -300 {lab=IB1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 -400 0 0 {name=MO2A
l=4u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u
}
N 1460 -480 1460 -430 {lab=VDD}
N 1460 -430 1460 -400 {lab=VDD}
N 1420 -400 1420 -340 {lab=PGATE}
N 1460 -370 1460 -300 {lab=IB2}
C {sg13g2_pr/sg13_lv_pmos.sym} 1580 -400 0 0 {name=MO2B
l=4u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u
}
N 1600 -480 1600 -430 {lab=VDD}
N 1600 -430 1600 -400 {lab=VDD}
N 1560 -400 1560 -340 {lab=PGATE}
N 1600 -370 1600 -300 {lab=IB2}
N 1460 -300 1600 -300 {lab=IB2}
N 1600 -300 1640 -300 {lab=IB2}
N 1640 -300 1700 -300 {lab=IB2}
T {IB1 four units, IB2 two, in saturation
above 0.15 V of VSD} 900 -600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -800 -400 0 0 {name=MPU1
l=60u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u
}
C {lab_pin.sym} -780 -400 0 1 {name=l8 lab=VDD}
N -780 -480 -780 -430 {lab=VDD}
N -780 -370 -780 -330 {lab=BLEED1}
C {lab_wire.sym} -780 -345 0 0 {name=l9 lab=BLEED1}
C {sg13g2_pr/sg13_lv_pmos.sym} -800 -300 0 0 {name=MPU2
l=60u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u
}
C {lab_pin.sym} -780 -300 0 1 {name=l10 lab=VDD}
N -780 -270 -780 -230 {lab=BLEED2}
C {lab_wire.sym} -780 -245 0 0 {name=l11 lab=BLEED2}
C {sg13g2_pr/sg13_lv_pmos.sym} -800 -200 0 0 {name=MPU3
l=60u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u
}
C {lab_pin.sym} -780 -200 0 1 {name=l12 lab=VDD}
N -780 -170 -780 -130 {lab=BLEED3}
C {lab_wire.sym} -780 -145 0 0 {name=l13 lab=BLEED3}
C {sg13g2_pr/sg13_lv_pmos.sym} -800 -100 0 0 {name=MPU4
l=60u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u
}
C {lab_pin.sym} -780 -100 0 1 {name=l14 lab=VDD}
N -820 -400 -840 -400 {lab=PD}
N -820 -300 -840 -300 {lab=PD}
N -820 -200 -840 -200 {lab=PD}
N -820 -100 -840 -100 {lab=PD}
N -840 -400 -840 -300 {lab=PD}
N -840 -300 -840 -200 {lab=PD}
N -840 -200 -840 -100 {lab=PD}
N -840 -100 -840 -40 {lab=PD}
N -900 -40 -840 -40 {lab=PD}
C {ipin.sym} -900 -40 0 0 {name=p5 lab=PD}
T {bleed, 240u of 0.15u PMOS
in series, 12 to 37 nA, off with PD} -700 -330 0 0 0.2 0.2 {}
N -780 -70 -780 0 {lab=SENSE}
N -780 0 -780 30 {lab=SENSE}
N -780 0 -540 0 {lab=SENSE}
N -540 0 -400 0 {lab=SENSE}
N -400 0 -260 0 {lab=SENSE}
N -260 0 -260 -250 {lab=SENSE}
N -260 -250 -220 -250 {lab=SENSE}
C {lab_wire.sym} -560 0 0 0 {name=l15 lab=SENSE}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 60 0 0 {name=MNS
l=2u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u
}
N -780 60 -780 90 {lab=VSS}
N -780 90 -780 200 {lab=VSS}
N -820 60 -820 130 {lab=NGATE}
N -820 130 -100 130 {lab=NGATE}
N -100 130 40 130 {lab=NGATE}
T {sensor, a copy of the core unit,
sinks 0.5 uA against the bleed} -700 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -560 60 0 0 {name=MNSD
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u
}
C {lab_pin.sym} -580 60 0 0 {name=l20 lab=PD}
N -540 0 -540 30 {lab=SENSE}
N -540 60 -540 90 {lab=VSS}
N -540 90 -540 200 {lab=VSS}
T {SENSE pull-down, minimum
size, holds only leakage} -660 95 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -250 0 0 {name=MSU
l=1u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u
}
C {lab_pin.sym} -180 -250 0 1 {name=l16 lab=VSS}
N -180 -280 -180 -310 {lab=PGATE}
N -180 -310 220 -310 {lab=PGATE}
N -180 -220 -180 -160 {lab=NGATE}
N -180 -160 -20 -160 {lab=NGATE}
T {injector 0.3u/1u, PGATE into NGATE,
only has to lift the core above the bleed} -460 -350 0 0 0.2 0.2 {}
T {The sensor compares currents, not the NGATE voltage, because NGATE falls to 0.15 V when fast and hot.
Once running, MSU sees about -0.2 V of VGS and leaks only picoamperes.} -900 240 0 0 0.2 0.2 {}
T {MNSD is needed although the bleed is off in power-down. When PD rises, the bleed gates push their channel
charge into SENSE (0.5 to 1.3 V), and without MNSD the injector fights the power-down switches until SENSE
leaks away, about 140 us at slow.} -900 320 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 560 -280 0 0 {name=CW1 model=cparasitic C=20f spiceprefix=X}
N 560 -340 560 -310 {lab=PGATE}
C {lab_pin.sym} 560 -250 0 1 {name=l17 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} -100 160 0 0 {name=CW2 model=cparasitic C=10f spiceprefix=X}
N -100 190 -100 200 {lab=VSS}
C {sg13g2_pr/cap_cpara.sym} -400 60 0 0 {name=CW3 model=cparasitic C=5f spiceprefix=X}
N -400 0 -400 30 {lab=SENSE}
N -400 90 -400 200 {lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1280 -240 0 0 {name=CW4 model=cparasitic C=30f spiceprefix=X}
N 1280 -300 1280 -270 {lab=IB1}
C {lab_pin.sym} 1280 -210 0 1 {name=l18 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1640 -240 0 0 {name=CW5 model=cparasitic C=30f spiceprefix=X}
N 1640 -300 1640 -270 {lab=IB2}
C {lab_pin.sym} 1640 -210 0 1 {name=l19 lab=VSS}
T {wire loads are estimates, IB lines run to both op-amps} 1240 -160 0 0 0.2 0.2 {}
T {power-down switches} 820 -160 0 0 0.2 0.2 {}
T {inverter MPDP, MPDN minimum size, drives one gate} 820 -130 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -40 0 0 {name=MPDP
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u
}
C {lab_pin.sym} 920 -70 0 1 {name=l21 lab=VDD}
N 920 -70 920 -40 {lab=VDD}
N 920 -10 920 20 {lab=PDB}
N 920 20 920 50 {lab=PDB}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 80 0 0 {name=MPDN
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u
}
N 920 80 920 110 {lab=VSS}
N 920 110 920 200 {lab=VSS}
N 860 -40 880 -40 {lab=PD}
N 860 80 880 80 {lab=PD}
N 860 -40 860 20 {lab=PD}
N 860 20 860 80 {lab=PD}
N 820 20 860 20 {lab=PD}
C {lab_pin.sym} 820 20 0 0 {name=l22 lab=PD}
N 920 20 1080 20 {lab=PDB}
C {lab_wire.sym} 1000 20 0 0 {name=l27 lab=PDB}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 20 0 0 {name=MPGU
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u
}
C {lab_pin.sym} 1120 -10 0 1 {name=l23 lab=VDD}
N 1120 -10 1120 20 {lab=VDD}
N 1120 50 1120 80 {lab=PGATE}
C {lab_pin.sym} 1120 80 0 1 {name=l24 lab=PGATE}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 80 0 0 {name=MNGD
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u
}
C {lab_pin.sym} 1380 80 0 0 {name=l25 lab=PD}
N 1420 20 1420 50 {lab=NGATE}
C {lab_pin.sym} 1420 20 0 1 {name=l26 lab=NGATE}
N 1420 80 1420 110 {lab=VSS}
N 1420 110 1420 200 {lab=VSS}
T {PGATE pull-up and NGATE pull-down, minimum size: on, they hold only leakage,
off, they leak at most 0.2 nA (fast, 70 C) out of the 0.5 uA core} 1160 -110 0 0 0.15 0.15 {}
