v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {non-overlapping two-phase clock with early phases and strobe} -520 -440 0 0 0.3 0.3 {}
C {ipin.sym} -900 300 0 0 {name=p1 lab=CLK}
C {ipin.sym} -900 400 0 0 {name=p13 lab=PD}
C {opin.sym} 1360 -80 0 0 {name=p2 lab=P1}
C {opin.sym} 1360 20 0 0 {name=p3 lab=P1B}
C {opin.sym} 1360 520 0 0 {name=p4 lab=P2}
C {opin.sym} 1360 620 0 0 {name=p5 lab=P2B}
C {opin.sym} 1360 -280 0 0 {name=p6 lab=P1E}
C {opin.sym} 1360 -180 0 0 {name=p7 lab=P1EB}
C {opin.sym} 1360 320 0 0 {name=p8 lab=P2E}
C {opin.sym} 1360 420 0 0 {name=p9 lab=P2EB}
C {opin.sym} 1360 960 0 0 {name=p10 lab=STROBE}
C {iopin.sym} -520 -340 0 1 {name=p11 lab=VDD}
C {iopin.sym} -520 -300 0 1 {name=p12 lab=VSS}

T {clock gate} -900 60 0 0 0.2 0.2 {}
T {The latch opens only while CLK is low, so a PD edge passes or stops
whole CLK-high pulses and never a runt that would let the phases overlap.
With PD high the generator rests in phi2, or in phi1 until CLK falls.} -900 90 0 0 0.15 0.15 {}
N -900 300 -740 300 {lab=CLK}
C {sg13g2_stdcells/sg13g2_lgcp_1.sym} -650 310 0 0 {name=xg VDD=VDD VSS=VSS prefix=sg13g2_ }
N -560 300 -480 300 {lab=gclk}
C {lab_wire.sym} -520 300 0 0 {name=l34 lab=gclk}
N -900 400 -860 400 {lab=PD}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -820 400 0 0 {name=xpd VDD=VDD VSS=VSS prefix=sg13g2_ }
N -780 400 -760 400 {lab=enable}
N -760 320 -760 400 {lab=enable}
N -760 320 -740 320 {lab=enable}
C {lab_wire.sym} -760 360 0 0 {name=l35 lab=enable}
T {lgcp_1 and inv_1, the smallest of each;
the gate drives one inv_1} -740 440 0 0 0.15 0.15 {}

T {input buffer} -480 220 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -440 300 0 0 {name=x1 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {sg13g2_stdcells/sg13g2_inv_1.sym} -320 300 0 0 {name=x2 VDD=VDD VSS=VSS prefix=sg13g2_ }
T {inv_1, each drives one NAND,
ck also the strobe gate} -480 340 0 0 0.15 0.15 {}
N -400 300 -380 300 {lab=ckb}
N -380 300 -360 300 {lab=ckb}
N -380 300 -380 580 {lab=ckb}
N -380 580 -60 580 {lab=ckb}
C {lab_wire.sym} -300 580 0 0 {name=l1 lab=ckb}
N -280 300 -240 300 {lab=ck}
N -240 -20 -240 300 {lab=ck}
N -240 -20 -60 -20 {lab=ck}
C {lab_wire.sym} -120 -20 0 0 {name=l2 lab=ck}

T {phase 1} -60 -320 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 0 0 0 0 {name=xa1 VDD=VDD VSS=VSS prefix=sg13g2_ }
T {minimum gates inside,
only the drivers are sized} -40 50 0 0 0.15 0.15 {}
N 60 0 100 0 {lab=a1}
N 100 0 160 0 {lab=a1}
N 100 -100 100 0 {lab=a1}
N 100 -180 100 -100 {lab=a1}
N 100 -180 160 -180 {lab=a1}
N 100 -100 580 -100 {lab=a1}
C {lab_wire.sym} 340 -100 0 0 {name=l3 lab=a1}

C {sg13g2_stdcells/sg13g2_inv_1.sym} 200 -180 0 0 {name=xe1 VDD=VDD VSS=VSS prefix=sg13g2_ }
N 240 -180 1000 -180 {lab=ph1e}
N 1000 -180 1060 -180 {lab=ph1e}
N 1000 -280 1000 -180 {lab=ph1e}
N 1000 -280 1060 -280 {lab=ph1e}
C {lab_wire.sym} 600 -180 0 0 {name=l4 lab=ph1e}

C {sg13g2_stdcells/sg13g2_inv_1.sym} 200 0 0 0 {name=xs1 VDD=VDD VSS=VSS prefix=sg13g2_ }
N 240 0 300 0 {lab=s1}
N 300 0 400 0 {lab=s1}
N 300 0 300 30 {lab=s1}
C {lab_wire.sym} 360 0 0 0 {name=l5 lab=s1}
C {sg13g2_pr/cap_cmim.sym} 300 60 0 0 {name=Cd1 model=cap_cmim w=22u l=22u m=1 spiceprefix=X}
C {lab_pin.sym} 300 90 0 0 {name=l6 lab=VSS}
T {inv_1 into the cap sets the lead
Cd1 22u x 22u, about 0.73 pF,
early-phase lead about 2 ns at typ} 160 110 0 0 0.15 0.15 {}

C {sg13g2_stdcells/sg13g2_inv_1.sym} 440 0 0 0 {name=xd1 VDD=VDD VSS=VSS prefix=sg13g2_ }
N 480 0 520 0 {lab=d1b}
N 520 -60 520 0 {lab=d1b}
N 520 0 520 60 {lab=d1b}
N 520 -60 580 -60 {lab=d1b}
N 520 60 600 60 {lab=d1b}
C {lab_wire.sym} 560 60 0 0 {name=l7 lab=d1b}

C {sg13g2_stdcells/sg13g2_nand2_1.sym} 640 -80 0 0 {name=xp1 VDD=VDD VSS=VSS prefix=sg13g2_ }
T {rises with the early phase,
falls after the lead} 710 -60 0 0 0.15 0.15 {}
N 700 -80 1020 -80 {lab=ph1}
N 1020 -80 1060 -80 {lab=ph1}
N 1020 -80 1020 20 {lab=ph1}
N 1020 20 1060 20 {lab=ph1}
C {lab_wire.sym} 860 -80 0 0 {name=l8 lab=ph1}

C {sg13g2_stdcells/sg13g2_inv_1.sym} 640 60 0 0 {name=xt1 VDD=VDD VSS=VSS prefix=sg13g2_ }
N 680 60 740 60 {lab=t1}
N 740 60 740 90 {lab=t1}
N 740 60 840 60 {lab=t1}
C {lab_wire.sym} 800 60 0 0 {name=l9 lab=t1}
C {sg13g2_pr/cap_cmim.sym} 740 120 0 0 {name=Cg1 model=cap_cmim w=32u l=32u m=1 spiceprefix=X}
C {lab_pin.sym} 740 150 0 0 {name=l10 lab=VSS}
T {Cg1 32u x 32u, about 1.5 pF,
non-overlap about 4 ns at typ} 640 170 0 0 0.15 0.15 {}

C {sg13g2_stdcells/sg13g2_inv_1.sym} 880 60 0 0 {name=xr1 VDD=VDD VSS=VSS prefix=sg13g2_ }
N 920 60 940 60 {lab=r1}
N 940 60 940 220 {lab=r1}
N -140 220 940 220 {lab=r1}
N -140 220 -140 620 {lab=r1}
N -140 620 -60 620 {lab=r1}
C {lab_wire.sym} 400 220 0 0 {name=l11 lab=r1}

T {buf_4 and inv_4 drive about 0.3 pF of gates} 1000 -360 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_buf_4.sym} 1100 -80 0 0 {name=xo1 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {sg13g2_stdcells/sg13g2_inv_4.sym} 1100 20 0 0 {name=xob1 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {sg13g2_stdcells/sg13g2_buf_4.sym} 1100 -280 0 0 {name=xoe1 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {sg13g2_stdcells/sg13g2_inv_4.sym} 1100 -180 0 0 {name=xoeb1 VDD=VDD VSS=VSS prefix=sg13g2_ }

T {wire loads} 1240 -330 0 0 0.15 0.15 {}
N 1140 -80 1200 -80 {lab=P1}
N 1200 -80 1360 -80 {lab=P1}
C {sg13g2_pr/cap_cpara.sym} 1200 -50 0 0 {name=Cw10 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1200 -20 0 0 {name=l12 lab=VSS}
N 1140 20 1200 20 {lab=P1B}
N 1200 20 1360 20 {lab=P1B}
C {sg13g2_pr/cap_cpara.sym} 1200 50 0 0 {name=Cw11 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1200 80 0 0 {name=l13 lab=VSS}
N 1140 -280 1200 -280 {lab=P1E}
N 1200 -280 1360 -280 {lab=P1E}
C {sg13g2_pr/cap_cpara.sym} 1200 -250 0 0 {name=Cw12 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1200 -220 0 0 {name=l14 lab=VSS}
N 1140 -180 1200 -180 {lab=P1EB}
N 1200 -180 1360 -180 {lab=P1EB}
C {sg13g2_pr/cap_cpara.sym} 1200 -150 0 0 {name=Cw13 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1200 -120 0 0 {name=l15 lab=VSS}

T {phase 2} -60 280 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 0 600 0 0 {name=xa2 VDD=VDD VSS=VSS prefix=sg13g2_ }
T {minimum gates inside,
only the drivers are sized} -40 650 0 0 0.15 0.15 {}
N 60 600 100 600 {lab=a2}
N 100 600 160 600 {lab=a2}
N 100 500 100 600 {lab=a2}
N 100 420 100 500 {lab=a2}
N 100 420 160 420 {lab=a2}
N 100 500 580 500 {lab=a2}
C {lab_wire.sym} 340 500 0 0 {name=l16 lab=a2}

C {sg13g2_stdcells/sg13g2_inv_1.sym} 200 420 0 0 {name=xe2 VDD=VDD VSS=VSS prefix=sg13g2_ }
N 240 420 1000 420 {lab=ph2e}
N 1000 420 1060 420 {lab=ph2e}
N 1000 320 1000 420 {lab=ph2e}
N 1000 320 1060 320 {lab=ph2e}
C {lab_wire.sym} 600 420 0 0 {name=l17 lab=ph2e}

C {sg13g2_stdcells/sg13g2_inv_1.sym} 200 600 0 0 {name=xs2 VDD=VDD VSS=VSS prefix=sg13g2_ }
N 240 600 300 600 {lab=s2}
N 300 600 400 600 {lab=s2}
N 300 600 300 630 {lab=s2}
C {lab_wire.sym} 360 600 0 0 {name=l18 lab=s2}
C {sg13g2_pr/cap_cmim.sym} 300 660 0 0 {name=Cd2 model=cap_cmim w=22u l=22u m=1 spiceprefix=X}
C {lab_pin.sym} 300 690 0 0 {name=l19 lab=VSS}
T {inv_1 into the cap sets the lead
Cd2 22u x 22u, about 0.73 pF,
early-phase lead about 2 ns at typ} 160 710 0 0 0.15 0.15 {}

C {sg13g2_stdcells/sg13g2_inv_1.sym} 440 600 0 0 {name=xd2 VDD=VDD VSS=VSS prefix=sg13g2_ }
N 480 600 520 600 {lab=d2b}
N 520 540 520 600 {lab=d2b}
N 520 600 520 660 {lab=d2b}
N 520 540 580 540 {lab=d2b}
N 520 660 600 660 {lab=d2b}
C {lab_wire.sym} 560 660 0 0 {name=l20 lab=d2b}

C {sg13g2_stdcells/sg13g2_nand2_1.sym} 640 520 0 0 {name=xp2 VDD=VDD VSS=VSS prefix=sg13g2_ }
T {rises with the early phase,
falls after the lead} 710 540 0 0 0.15 0.15 {}
N 700 520 1020 520 {lab=ph2}
N 1020 520 1060 520 {lab=ph2}
N 1020 520 1020 620 {lab=ph2}
N 1020 620 1060 620 {lab=ph2}
C {lab_wire.sym} 860 520 0 0 {name=l21 lab=ph2}

C {sg13g2_stdcells/sg13g2_inv_1.sym} 640 660 0 0 {name=xt2 VDD=VDD VSS=VSS prefix=sg13g2_ }
N 680 660 740 660 {lab=t2}
N 740 660 740 690 {lab=t2}
N 740 660 840 660 {lab=t2}
C {lab_wire.sym} 800 660 0 0 {name=l22 lab=t2}
C {sg13g2_pr/cap_cmim.sym} 740 720 0 0 {name=Cg2 model=cap_cmim w=32u l=32u m=1 spiceprefix=X}
C {lab_pin.sym} 740 750 0 0 {name=l23 lab=VSS}
T {Cg2 32u x 32u, about 1.5 pF,
non-overlap about 4 ns at typ} 640 770 0 0 0.15 0.15 {}

C {sg13g2_stdcells/sg13g2_inv_1.sym} 880 660 0 0 {name=xr2 VDD=VDD VSS=VSS prefix=sg13g2_ }
N 920 660 940 660 {lab=r2}
N 940 660 940 800 {lab=r2}
N -180 800 940 800 {lab=r2}
N -180 20 -180 800 {lab=r2}
N -180 20 -60 20 {lab=r2}
C {lab_wire.sym} 400 800 0 0 {name=l24 lab=r2}

T {buf_4 and inv_4 drive about 0.3 pF of gates} 1000 260 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_buf_4.sym} 1100 520 0 0 {name=xo2 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {sg13g2_stdcells/sg13g2_inv_4.sym} 1100 620 0 0 {name=xob2 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {sg13g2_stdcells/sg13g2_buf_4.sym} 1100 320 0 0 {name=xoe2 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {sg13g2_stdcells/sg13g2_inv_4.sym} 1100 420 0 0 {name=xoeb2 VDD=VDD VSS=VSS prefix=sg13g2_ }

T {wire loads} 1240 270 0 0 0.15 0.15 {}
N 1140 520 1200 520 {lab=P2}
N 1200 520 1360 520 {lab=P2}
C {sg13g2_pr/cap_cpara.sym} 1200 550 0 0 {name=Cw20 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1200 580 0 0 {name=l25 lab=VSS}
N 1140 620 1200 620 {lab=P2B}
N 1200 620 1360 620 {lab=P2B}
C {sg13g2_pr/cap_cpara.sym} 1200 650 0 0 {name=Cw21 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1200 680 0 0 {name=l26 lab=VSS}
N 1140 320 1200 320 {lab=P2E}
N 1200 320 1360 320 {lab=P2E}
C {sg13g2_pr/cap_cpara.sym} 1200 350 0 0 {name=Cw22 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1200 380 0 0 {name=l27 lab=VSS}
N 1140 420 1200 420 {lab=P2EB}
N 1200 420 1360 420 {lab=P2EB}
C {sg13g2_pr/cap_cpara.sym} 1200 450 0 0 {name=Cw23 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1200 480 0 0 {name=l28 lab=VSS}

T {strobe} 760 840 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_a221oi_1.sym} 900 960 0 0 {name=xs VDD=VDD VSS=VSS prefix=sg13g2_ }
T {rises once P1 is low,
falls as P2 falls while CLK is high;
held low in power-down, so the comparator
rests in reset with its inputs at any level} 760 1070 0 0 0.15 0.15 {}
C {lab_pin.sym} 760 880 0 0 {name=l29 lab=d2b}
C {lab_pin.sym} 760 920 0 0 {name=l30 lab=ck}
C {lab_pin.sym} 760 960 0 0 {name=l60 lab=PD}
C {lab_pin.sym} 760 1000 0 0 {name=l61 lab=PD}
C {lab_pin.sym} 760 1040 0 0 {name=l31 lab=P1}
N 760 880 820 880 {lab=d2b}
N 760 920 820 920 {lab=ck}
N 760 960 820 960 {lab=PD}
N 760 1000 820 1000 {lab=PD}
N 760 1040 820 1040 {lab=P1}
N 980 960 1060 960 {lab=stb}
C {lab_wire.sym} 1020 960 0 0 {name=l32 lab=stb}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 1100 960 0 0 {name=xso VDD=VDD VSS=VSS prefix=sg13g2_ }
T {delay cell holds STROBE
about 0.3 ns behind P1} 1060 1040 0 0 0.15 0.15 {}
N 1140 960 1200 960 {lab=STROBE}
N 1200 960 1360 960 {lab=STROBE}
C {sg13g2_pr/cap_cpara.sym} 1200 990 0 0 {name=Cws model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1200 1020 0 0 {name=l33 lab=VSS}
