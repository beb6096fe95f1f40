v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {folded cascode op-amp with Miller output stage and SC CMFB} -1400 -780 0 0 0.4 0.4 {}
C {ipin.sym} -240 150 0 0 {name=p1 lab=INP}
C {ipin.sym} 240 150 0 1 {name=p2 lab=INN}
C {opin.sym} -800 -50 0 1 {name=p3 lab=OUTP}
C {opin.sym} 800 -50 0 0 {name=p4 lab=OUTN}
C {ipin.sym} 1800 -160 0 1 {name=p5 lab=VCM}
C {ipin.sym} -1400 0 0 0 {name=p6 lab=IB}
C {ipin.sym} 1900 -400 0 0 {name=p7 lab=P1}
C {ipin.sym} 1900 -300 0 0 {name=p8 lab=P1B}
C {ipin.sym} 1900 -200 0 0 {name=p9 lab=P2}
C {ipin.sym} 1900 -100 0 0 {name=p10 lab=P2B}
C {iopin.sym} -1400 -600 0 1 {name=p11 lab=VDD}
C {iopin.sym} -1400 400 0 1 {name=p12 lab=VSS}
N -1400 -600 800 -600 {lab=VDD}
N -1400 400 800 400 {lab=VSS}

C {sg13g2_pr/sg13_lv_nmos.sym} -1300 100 0 0 {name=MBIAS
l=2u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u
}
N -1280 100 -1280 130 {lab=VSS}
N -1280 130 -1280 400 {lab=VSS}
N -1280 70 -1280 40 {lab=IB}
N -1340 40 -1280 40 {lab=IB}
N -1340 40 -1340 100 {lab=IB}
N -1340 100 -1320 100 {lab=IB}
N -1280 40 -1280 0 {lab=IB}
N -1400 0 -1280 0 {lab=IB}
N -1280 40 -1140 40 {lab=IB}
N -1140 40 -1140 100 {lab=IB}
N -1140 100 -1120 100 {lab=IB}
C {sg13g2_pr/sg13_lv_nmos.sym} -1100 100 0 0 {name=MBCP
l=5u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u
}
N -1080 100 -1080 130 {lab=VSS}
N -1080 130 -1080 400 {lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -1100 -500 0 0 {name=MPCP
l=5u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u
}
N -1080 -600 -1080 -530 {lab=VDD}
N -1080 -530 -1080 -500 {lab=VDD}
N -1080 -470 -1080 -440 {lab=VCP}
N -1140 -440 -1080 -440 {lab=VCP}
N -1140 -440 -1140 -500 {lab=VCP}
N -1140 -500 -1120 -500 {lab=VCP}
N -1080 -440 -1080 -350 {lab=VCP}
N -1080 -350 -1080 70 {lab=VCP}
N -1080 -350 -1000 -350 {lab=VCP}
N -1000 -350 -1000 -500 {lab=VCP}
N -1000 -500 -920 -500 {lab=VCP}
C {lab_wire.sym} -1010 -350 0 0 {name=l1 lab=VCP}
C {sg13g2_pr/sg13_lv_pmos.sym} -900 -500 0 0 {name=MPCN
l=5u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u
}
N -880 -600 -880 -530 {lab=VDD}
N -880 -530 -880 -500 {lab=VDD}
N -880 -470 -880 40 {lab=VCN}
C {sg13g2_pr/sg13_lv_nmos.sym} -900 100 0 0 {name=MNCN
l=20u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u
}
N -880 100 -880 130 {lab=VSS}
N -880 130 -880 400 {lab=VSS}
N -880 70 -880 40 {lab=VCN}
N -940 40 -880 40 {lab=VCN}
N -940 40 -940 100 {lab=VCN}
N -940 100 -920 100 {lab=VCN}
C {lab_wire.sym} -890 40 0 0 {name=l2 lab=VCN}

C {sg13g2_pr/sg13_lv_nmos.sym} -100 150 0 0 {name=M1
l=1u
w=10u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4p ad=3.4p ps=20.68u pd=20.68u
}
C {lab_pin.sym} -80 150 0 1 {name=l3 lab=VSS}
N -240 150 -200 150 {lab=INP}
N -200 150 -120 150 {lab=INP}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 150 0 1 {name=M2
l=1u
w=10u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4p ad=3.4p ps=20.68u pd=20.68u
}
C {lab_pin.sym} 80 150 0 0 {name=l4 lab=VSS}
N 120 150 200 150 {lab=INN}
N 200 150 240 150 {lab=INN}
N -80 180 -80 210 {lab=TAIL}
N 80 180 80 210 {lab=TAIL}
N -80 210 20 210 {lab=TAIL}
N 20 210 80 210 {lab=TAIL}
N 20 210 20 250 {lab=TAIL}
C {lab_wire.sym} -20 210 0 0 {name=l5 lab=TAIL}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 280 0 0 {name=MTAIL
l=2u
w=3.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.224p ad=1.224p ps=7.88u pd=7.88u
}
N 20 280 20 310 {lab=VSS}
N 20 310 20 400 {lab=VSS}
C {lab_pin.sym} -20 280 0 0 {name=l6 lab=IB}
N -80 120 -80 -420 {lab=FP}
N 80 120 80 -420 {lab=FN}

C {sg13g2_pr/sg13_lv_pmos.sym} -300 -500 0 1 {name=MTOPP
l=2u
w=12u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.08p ad=4.08p ps=24.68u pd=24.68u
}
N -320 -600 -320 -530 {lab=VDD}
N -320 -530 -320 -500 {lab=VDD}
N -320 -470 -320 -420 {lab=FP}
N -320 -420 -320 -380 {lab=FP}
N -400 -420 -320 -420 {lab=FP}
N -320 -420 -80 -420 {lab=FP}
C {lab_wire.sym} -120 -420 0 0 {name=l7 lab=FP}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -350 0 1 {name=MPCASP
l=1u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u
}
C {lab_pin.sym} -320 -350 0 0 {name=l8 lab=VDD}
N -320 -320 -320 -250 {lab=XP}
N -320 -250 -320 -180 {lab=XP}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 -150 0 1 {name=MNCASP
l=1u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u
}
C {lab_pin.sym} -320 -150 0 0 {name=l9 lab=VSS}
N -320 -120 -320 70 {lab=SP}
C {lab_wire.sym} -320 -20 3 0 {name=l10 lab=SP}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 100 0 1 {name=MSINKP
l=2u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u
}
N -320 100 -320 130 {lab=VSS}
N -320 130 -320 400 {lab=VSS}

C {sg13g2_pr/sg13_lv_pmos.sym} 300 -500 0 0 {name=MTOPN
l=2u
w=12u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.08p ad=4.08p ps=24.68u pd=24.68u
}
N 320 -600 320 -530 {lab=VDD}
N 320 -530 320 -500 {lab=VDD}
N 320 -470 320 -420 {lab=FN}
N 320 -420 320 -380 {lab=FN}
N 320 -420 400 -420 {lab=FN}
N 80 -420 320 -420 {lab=FN}
C {lab_wire.sym} 160 -420 0 0 {name=l11 lab=FN}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -350 0 0 {name=MPCASN
l=1u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u
}
C {lab_pin.sym} 320 -350 0 1 {name=l12 lab=VDD}
N 320 -320 320 -250 {lab=XN}
N 320 -250 320 -180 {lab=XN}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -150 0 0 {name=MNCASN
l=1u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u
}
C {lab_pin.sym} 320 -150 0 1 {name=l13 lab=VSS}
N 320 -120 320 70 {lab=SN}
C {lab_wire.sym} 320 -20 3 0 {name=l14 lab=SN}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 100 0 0 {name=MSINKN
l=2u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u
}
N 320 100 320 130 {lab=VSS}
N 320 130 320 400 {lab=VSS}

C {sg13g2_pr/sg13_lv_pmos.sym} 0 -500 0 0 {name=MDCM
l=2u
w=3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.02p ad=1.02p ps=6.68u pd=6.68u
}
N 20 -600 20 -530 {lab=VDD}
N 20 -530 20 -500 {lab=VDD}
N -280 -500 -60 -500 {lab=VBP}
N -60 -500 -20 -500 {lab=VBP}
N -60 -500 -60 -440 {lab=VBP}
N -60 -440 20 -440 {lab=VBP}
N 20 -470 20 -440 {lab=VBP}
N 20 -440 260 -440 {lab=VBP}
N 260 -440 260 -500 {lab=VBP}
N 260 -500 280 -500 {lab=VBP}
N 20 -440 20 -280 {lab=VBP}
C {lab_wire.sym} 200 -440 0 0 {name=l15 lab=VBP}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -250 0 0 {name=MCM
l=2u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u
}
N 20 -250 20 -220 {lab=VSS}
N 20 -220 20 -200 {lab=VSS}
C {lab_pin.sym} 20 -200 0 1 {name=l16 lab=VSS}
C {lab_pin.sym} -20 -250 0 0 {name=l17 lab=CMC}
N -280 -350 280 -350 {lab=VCP}
C {lab_wire.sym} -180 -350 0 0 {name=l18 lab=VCP}
N -280 -150 280 -150 {lab=VCN}
C {lab_wire.sym} -180 -150 0 0 {name=l19 lab=VCN}
N -280 100 280 100 {lab=IB}
C {lab_wire.sym} -180 100 0 0 {name=l20 lab=IB}

C {sg13g2_pr/sg13_lv_pmos.sym} -660 -500 0 1 {name=MOUTP
l=0.5u
w=6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.04p ad=2.04p ps=12.68u pd=12.68u
}
N -680 -600 -680 -530 {lab=VDD}
N -680 -530 -680 -500 {lab=VDD}
N -640 -500 -600 -500 {lab=XP}
N -600 -500 -600 -250 {lab=XP}
N -600 -250 -520 -250 {lab=XP}
N -520 -250 -320 -250 {lab=XP}
C {lab_wire.sym} -380 -250 0 0 {name=l21 lab=XP}
N -680 -470 -680 -200 {lab=OUTP}
N -680 -200 -680 -50 {lab=OUTP}
N -680 -50 -680 70 {lab=OUTP}
N -800 -50 -680 -50 {lab=OUTP}
N -680 -50 -520 -50 {lab=OUTP}
C {sg13g2_pr/sg13_lv_nmos.sym} -660 100 0 1 {name=MLOADP
l=2u
w=4.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.564p ad=1.564p ps=9.88u pd=9.88u
}
N -680 100 -680 130 {lab=VSS}
N -680 130 -680 400 {lab=VSS}
N -640 100 -600 100 {lab=GLP}
N -600 100 -560 100 {lab=GLP}
N -600 100 -600 130 {lab=GLP}
C {lab_wire.sym} -620 100 0 1 {name=l22a lab=GLP}
C {sg13g2_pr/cap_cmim.sym} -560 70 0 1 {name=CABP
model=cap_cmim
w=25.8e-6
l=25.8e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} -560 40 0 1 {name=l22b lab=XP}
C {sg13g2_pr/rhigh.sym} -600 160 0 1 {name=RABP
w=0.5e-6
l=17e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} -600 190 0 1 {name=l22c lab=IB}
C {sg13g2_pr/rppd.sym} -520 -200 0 0 {name=RZP
w=0.5e-6
l=34e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
N -520 -250 -520 -230 {lab=XP}
N -520 -170 -520 -140 {lab=ZP}
C {lab_pin.sym} -520 -155 0 0 {name=l23 lab=ZP}
C {sg13g2_pr/cap_cmim.sym} -520 -110 0 0 {name=CCP
model=cap_cmim
w=44.7e-6
l=44.7e-6
m=1
spiceprefix=X
}
N -520 -80 -520 -50 {lab=OUTP}

C {sg13g2_pr/sg13_lv_pmos.sym} 700 -500 0 0 {name=MOUTN
l=0.5u
w=6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.04p ad=2.04p ps=12.68u pd=12.68u
}
N 720 -600 720 -530 {lab=VDD}
N 720 -530 720 -500 {lab=VDD}
N 680 -500 640 -500 {lab=XN}
N 640 -500 640 -250 {lab=XN}
N 540 -250 640 -250 {lab=XN}
N 320 -250 540 -250 {lab=XN}
C {lab_wire.sym} 420 -250 0 0 {name=l24 lab=XN}
N 720 -470 720 -200 {lab=OUTN}
N 720 -200 720 -50 {lab=OUTN}
N 720 -50 720 70 {lab=OUTN}
N 720 -50 800 -50 {lab=OUTN}
N 540 -50 720 -50 {lab=OUTN}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 100 0 0 {name=MLOADN
l=2u
w=4.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.564p ad=1.564p ps=9.88u pd=9.88u
}
N 720 100 720 130 {lab=VSS}
N 720 130 720 400 {lab=VSS}
N 680 100 640 100 {lab=GLN}
N 640 100 600 100 {lab=GLN}
N 640 100 640 130 {lab=GLN}
C {lab_wire.sym} 660 100 0 0 {name=l25a lab=GLN}
C {sg13g2_pr/cap_cmim.sym} 600 70 0 0 {name=CABN
model=cap_cmim
w=25.8e-6
l=25.8e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 600 40 0 0 {name=l25b lab=XN}
C {sg13g2_pr/rhigh.sym} 640 160 0 0 {name=RABN
w=0.5e-6
l=17e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 640 190 0 0 {name=l25c lab=IB}
C {sg13g2_pr/rppd.sym} 540 -200 0 1 {name=RZN
w=0.5e-6
l=34e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
N 540 -250 540 -230 {lab=XN}
N 540 -170 540 -140 {lab=ZN}
C {lab_pin.sym} 540 -155 0 1 {name=l26 lab=ZN}
C {sg13g2_pr/cap_cmim.sym} 540 -110 0 1 {name=CCN
model=cap_cmim
w=44.7e-6
l=44.7e-6
m=1
spiceprefix=X
}
N 540 -80 540 -50 {lab=OUTN}

C {sg13g2_pr/cap_cmim.sym} 1100 -400 0 0 {name=CNP
model=cap_cmim
w=12.9e-6
l=12.9e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 1100 -430 0 0 {name=l27 lab=OUTP}
C {sg13g2_pr/cap_cmim.sym} 1300 -400 0 0 {name=CNN
model=cap_cmim
w=12.9e-6
l=12.9e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 1300 -430 0 0 {name=l28 lab=OUTN}
N 1100 -370 1100 -340 {lab=CMC}
N 1100 -340 1200 -340 {lab=CMC}
N 1200 -340 1300 -340 {lab=CMC}
N 1300 -370 1300 -340 {lab=CMC}
N 1300 -340 1440 -340 {lab=CMC}
C {lab_wire.sym} 1160 -340 0 0 {name=l29 lab=CMC}
C {sg13g2_pr/cap_cmim.sym} 1200 -280 0 0 {name=CGND
model=cap_cmim
w=25.8e-6
l=25.8e-6
m=1
spiceprefix=X
}
N 1200 -340 1200 -310 {lab=CMC}
C {lab_pin.sym} 1200 -250 0 0 {name=l30 lab=VSS}

C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -100 0 0 {name=MSAP
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u
}
C {lab_pin.sym} 1120 -100 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 1080 -100 0 0 {name=l32 lab=P2}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -100 0 0 {name=MSAPB
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u
}
C {lab_pin.sym} 1320 -100 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 1280 -100 0 0 {name=l34 lab=P2B}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -100 0 0 {name=MRAP
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u
}
C {lab_pin.sym} 1520 -100 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 1480 -100 0 0 {name=l36 lab=P1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -100 0 0 {name=MRAPB
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u
}
C {lab_pin.sym} 1720 -100 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} 1680 -100 0 0 {name=l38 lab=P1B}
N 1120 -130 1120 -160 {lab=OUTP}
N 1120 -160 1320 -160 {lab=OUTP}
N 1320 -160 1320 -130 {lab=OUTP}
C {lab_wire.sym} 1260 -160 0 0 {name=l39 lab=OUTP}
N 1520 -130 1520 -160 {lab=VCM}
N 1520 -160 1720 -160 {lab=VCM}
N 1720 -160 1720 -130 {lab=VCM}
N 1720 -160 1800 -160 {lab=VCM}
N 1120 -70 1120 -40 {lab=SAP}
N 1320 -70 1320 -40 {lab=SAP}
N 1520 -70 1520 -40 {lab=SAP}
N 1720 -70 1720 -40 {lab=SAP}
N 1120 -40 1320 -40 {lab=SAP}
N 1320 -40 1400 -40 {lab=SAP}
N 1400 -40 1520 -40 {lab=SAP}
N 1520 -40 1720 -40 {lab=SAP}
C {lab_wire.sym} 1680 -40 0 0 {name=l40 lab=SAP}
C {sg13g2_pr/cap_cmim.sym} 1400 50 0 0 {name=CSP
model=cap_cmim
w=8.2e-6
l=8.2e-6
m=1
spiceprefix=X
}
N 1400 -40 1400 20 {lab=SAP}
N 1400 80 1400 260 {lab=SBP}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 200 0 0 {name=MSBP
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u
}
C {lab_pin.sym} 1120 200 0 1 {name=l41 lab=VSS}
C {lab_pin.sym} 1080 200 0 0 {name=l42 lab=P2}
N 1120 170 1120 140 {lab=CMC}
C {lab_pin.sym} 1120 140 0 1 {name=l43 lab=CMC}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 200 0 0 {name=MRBP
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u
}
C {lab_pin.sym} 1520 200 0 1 {name=l44 lab=VSS}
C {lab_pin.sym} 1480 200 0 0 {name=l45 lab=P1}
N 1520 170 1520 140 {lab=IB}
C {lab_pin.sym} 1520 140 0 1 {name=l46 lab=IB}
N 1120 230 1120 260 {lab=SBP}
N 1120 260 1400 260 {lab=SBP}
N 1400 260 1520 260 {lab=SBP}
N 1520 230 1520 260 {lab=SBP}
C {lab_wire.sym} 1300 260 0 0 {name=l47 lab=SBP}

C {sg13g2_pr/sg13_lv_nmos.sym} 1100 500 0 0 {name=MSAN
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u
}
C {lab_pin.sym} 1120 500 0 1 {name=l48 lab=VSS}
C {lab_pin.sym} 1080 500 0 0 {name=l49 lab=P2}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 500 0 0 {name=MSANB
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u
}
C {lab_pin.sym} 1320 500 0 1 {name=l50 lab=VDD}
C {lab_pin.sym} 1280 500 0 0 {name=l51 lab=P2B}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 500 0 0 {name=MRAN
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u
}
C {lab_pin.sym} 1520 500 0 1 {name=l52 lab=VSS}
C {lab_pin.sym} 1480 500 0 0 {name=l53 lab=P1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 500 0 0 {name=MRANB
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u
}
C {lab_pin.sym} 1720 500 0 1 {name=l54 lab=VDD}
C {lab_pin.sym} 1680 500 0 0 {name=l55 lab=P1B}
N 1120 470 1120 440 {lab=OUTN}
N 1120 440 1320 440 {lab=OUTN}
N 1320 440 1320 470 {lab=OUTN}
C {lab_wire.sym} 1260 440 0 0 {name=l56 lab=OUTN}
N 1520 470 1520 440 {lab=VCM}
N 1520 440 1720 440 {lab=VCM}
N 1720 440 1720 470 {lab=VCM}
C {lab_wire.sym} 1660 440 0 0 {name=l57 lab=VCM}
N 1120 530 1120 560 {lab=SAN}
N 1320 530 1320 560 {lab=SAN}
N 1520 530 1520 560 {lab=SAN}
N 1720 530 1720 560 {lab=SAN}
N 1120 560 1320 560 {lab=SAN}
N 1320 560 1400 560 {lab=SAN}
N 1400 560 1520 560 {lab=SAN}
N 1520 560 1720 560 {lab=SAN}
C {lab_wire.sym} 1680 560 0 0 {name=l58 lab=SAN}
C {sg13g2_pr/cap_cmim.sym} 1400 650 0 0 {name=CSN
model=cap_cmim
w=8.2e-6
l=8.2e-6
m=1
spiceprefix=X
}
N 1400 560 1400 620 {lab=SAN}
N 1400 680 1400 860 {lab=SBN}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 800 0 0 {name=MSBN
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u
}
C {lab_pin.sym} 1120 800 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 1080 800 0 0 {name=l60 lab=P2}
N 1120 770 1120 740 {lab=CMC}
C {lab_pin.sym} 1120 740 0 1 {name=l61 lab=CMC}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 800 0 0 {name=MRBN
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u
}
C {lab_pin.sym} 1520 800 0 1 {name=l62 lab=VSS}
C {lab_pin.sym} 1480 800 0 0 {name=l63 lab=P1}
N 1520 770 1520 740 {lab=IB}
C {lab_pin.sym} 1520 740 0 1 {name=l64 lab=IB}
N 1120 830 1120 860 {lab=SBN}
N 1120 860 1400 860 {lab=SBN}
N 1400 860 1520 860 {lab=SBN}
N 1520 830 1520 860 {lab=SBN}
C {lab_wire.sym} 1300 860 0 0 {name=l65 lab=SBN}

T {No estimated wire loads: the drawn layout is extracted for every bench.} -1400 -710 0 0 0.25 0.25 {}

T {MBIAS IB input diode, 2 uA from zh_bias (1 uA for OTA2)
MBCP 0.5 uA, 1u/5u holds the ratio at every corner where 0.5u/2u drifts 40%
MPCP, MPCN long diodes put the tops 0.18 to 0.2 V below VDD at every corner
MNCN long diode, sinks 0.23 to 0.31 V above VSS} -1400 460 0 0 0.2 0.2 {}
T {M1, M2 weak inversion, gm about 55 uS at 2 uA, L=1u, 27 fF each on the summing node
MTAIL 4 uA, 3.6u not 4u because its drain sits higher than the diode
MTOPP, MTOPN 4 uA, wide for a low saturation voltage
MDCM a quarter of the tops, MCM 1 uA when CMC = IB, half the diode
MPCASP, MPCASN 2 uA cascodes, L=1u for gain
MSINKP, MSINKN 2 uA, copies of the diode} -1400 580 0 0 0.2 0.2 {}
T {MOUTP, MOUTN 6 uA, gm about 85 uS, narrow enough that VDD - X holds both PMOS above the fold
MLOADP, MLOADN 6 uA at 0.6 V, 4.6u because the short-channel gds adds 30% at that drain voltage
CABP, CABN 1 pF, ten times the sink gate, so the sink follows fast steps of X (class AB)
RABP, RABN 50 kohm rhigh, 55 ns with CAB, so the sink is back at its bias before the sample;
150 kohm already costs 60 ppm of settling at slow
RZP, RZN 18 kohm, about 2/gm of the driver, so the zero sits in the left half plane
CCP, CCN 3 pF, set by the noise budget} -1400 740 0 0 0.2 0.2 {}
T {CNP, CNN 0.25 pF sense the output common mode
CGND 1 pF divides the CM loop gain to keep its crossover near 1 MHz
CSP, CSN 0.1 pF, refreshed to VCM - IB in P1
P2 gates put Cs across the outputs, minimum size, NMOS only at CMC (near 0.3 V)
P1 gates refresh Cs} 1000 920 0 0 0.2 0.2 {}
