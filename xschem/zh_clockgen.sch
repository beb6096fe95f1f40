v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {non-overlapping two-phase clock with early phases and strobe} -400 -400 0 0 0.3 0.3 {}
C {ipin.sym} -400 -380 0 0 {name=p1 lab=CLK}
C {opin.sym} -400 -360 0 1 {name=p2 lab=P1}
C {opin.sym} -400 -340 0 1 {name=p3 lab=P1B}
C {opin.sym} -400 -320 0 1 {name=p4 lab=P2}
C {opin.sym} -400 -300 0 1 {name=p5 lab=P2B}
C {opin.sym} -400 -280 0 1 {name=p6 lab=P1E}
C {opin.sym} -400 -260 0 1 {name=p7 lab=P1EB}
C {opin.sym} -400 -240 0 1 {name=p8 lab=P2E}
C {opin.sym} -400 -220 0 1 {name=p9 lab=P2EB}
C {opin.sym} -400 -200 0 1 {name=p10 lab=STROBE}
C {iopin.sym} -400 -180 0 1 {name=p11 lab=VDD}
C {iopin.sym} -400 -160 0 1 {name=p12 lab=VSS}
T {input buffer} -200 -250 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -200 -150 0 0 {name=x1 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -240 -150 0 0 {name=l1 lab=CLK}
C {lab_pin.sym} -160 -150 0 1 {name=l2 lab=ckb}
T {inv_1, each drives one NAND and the strobe gate} -240 -210 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -200 -50 0 0 {name=x2 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -240 -50 0 0 {name=l3 lab=ckb}
C {lab_pin.sym} -160 -50 0 1 {name=l4 lab=ck}
T {phase 1} 0 -20 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 0 100 0 0 {name=xa1 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -60 80 0 0 {name=l5 lab=ck}
C {lab_pin.sym} -60 120 0 0 {name=l6 lab=r2}
C {lab_pin.sym} 60 100 0 1 {name=l7 lab=a1}
T {minimum gates inside, only the drivers are sized} -40 40 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 200 20 0 0 {name=xe1 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 160 20 0 0 {name=l8 lab=a1}
C {lab_pin.sym} 240 20 0 1 {name=l9 lab=ph1e}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 200 100 0 0 {name=xs1 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 160 100 0 0 {name=l10 lab=a1}
C {lab_pin.sym} 240 100 0 1 {name=l11 lab=s1}
T {inv_1 into the cap sets the lead} 160 40 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 300 160 0 0 {name=Cd1 model=cap_cmim w=22u l=22u m=1 spiceprefix=X}
C {lab_pin.sym} 300 130 0 1 {name=l12 lab=s1}
C {lab_pin.sym} 300 190 0 1 {name=l13 lab=VSS}
T {22u x 22u, about 0.73 pF, early-phase lead about 2 ns at typ} 330 115 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 400 100 0 0 {name=xd1 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 360 100 0 0 {name=l14 lab=s1}
C {lab_pin.sym} 440 100 0 1 {name=l15 lab=d1b}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 600 40 0 0 {name=xp1 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 540 20 0 0 {name=l16 lab=a1}
C {lab_pin.sym} 540 60 0 0 {name=l17 lab=d1b}
C {lab_pin.sym} 660 40 0 1 {name=l18 lab=ph1}
T {rises with the early phase, falls after the lead} 560 -20 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 600 160 0 0 {name=xt1 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 560 160 0 0 {name=l19 lab=d1b}
C {lab_pin.sym} 640 160 0 1 {name=l20 lab=t1}
C {sg13g2_pr/cap_cmim.sym} 700 220 0 0 {name=Cg1 model=cap_cmim w=32u l=32u m=1 spiceprefix=X}
C {lab_pin.sym} 700 190 0 1 {name=l21 lab=t1}
C {lab_pin.sym} 700 250 0 1 {name=l22 lab=VSS}
T {32u x 32u, about 1.5 pF, non-overlap about 4 ns at typ} 730 175 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 800 160 0 0 {name=xr1 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 760 160 0 0 {name=l23 lab=t1}
C {lab_pin.sym} 840 160 0 1 {name=l24 lab=r1}
C {sg13g2_stdcells/sg13g2_buf_4.sym} 1000 0 0 0 {name=xo1 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 960 0 0 0 {name=l25 lab=ph1}
C {lab_pin.sym} 1040 0 0 1 {name=l26 lab=P1}
T {buf_4 and inv_4 drive about 0.3 pF of gates} 960 -60 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 1000 60 0 0 {name=xob1 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 960 60 0 0 {name=l27 lab=ph1}
C {lab_pin.sym} 1040 60 0 1 {name=l28 lab=P1B}
C {sg13g2_stdcells/sg13g2_buf_4.sym} 1000 120 0 0 {name=xoe1 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 960 120 0 0 {name=l29 lab=ph1e}
C {lab_pin.sym} 1040 120 0 1 {name=l30 lab=P1E}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 1000 180 0 0 {name=xoeb1 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 960 180 0 0 {name=l31 lab=ph1e}
C {lab_pin.sym} 1040 180 0 1 {name=l32 lab=P1EB}
C {sg13g2_pr/cap_cpara.sym} 1200 100 0 0 {name=Cw10 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1200 70 0 1 {name=l33 lab=P1}
C {lab_pin.sym} 1200 130 0 1 {name=l34 lab=VSS}
T {wire loads} 1230 55 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1280 100 0 0 {name=Cw11 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1280 70 0 1 {name=l35 lab=P1B}
C {lab_pin.sym} 1280 130 0 1 {name=l36 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1360 100 0 0 {name=Cw12 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1360 70 0 1 {name=l37 lab=P1E}
C {lab_pin.sym} 1360 130 0 1 {name=l38 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1440 100 0 0 {name=Cw13 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1440 70 0 1 {name=l39 lab=P1EB}
C {lab_pin.sym} 1440 130 0 1 {name=l40 lab=VSS}
T {phase 2} 0 380 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 0 500 0 0 {name=xa2 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -60 480 0 0 {name=l41 lab=ckb}
C {lab_pin.sym} -60 520 0 0 {name=l42 lab=r1}
C {lab_pin.sym} 60 500 0 1 {name=l43 lab=a2}
T {minimum gates inside, only the drivers are sized} -40 440 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 200 420 0 0 {name=xe2 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 160 420 0 0 {name=l44 lab=a2}
C {lab_pin.sym} 240 420 0 1 {name=l45 lab=ph2e}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 200 500 0 0 {name=xs2 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 160 500 0 0 {name=l46 lab=a2}
C {lab_pin.sym} 240 500 0 1 {name=l47 lab=s2}
T {inv_1 into the cap sets the lead} 160 440 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 300 560 0 0 {name=Cd2 model=cap_cmim w=22u l=22u m=1 spiceprefix=X}
C {lab_pin.sym} 300 530 0 1 {name=l48 lab=s2}
C {lab_pin.sym} 300 590 0 1 {name=l49 lab=VSS}
T {22u x 22u, about 0.73 pF, early-phase lead about 2 ns at typ} 330 515 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 400 500 0 0 {name=xd2 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 360 500 0 0 {name=l50 lab=s2}
C {lab_pin.sym} 440 500 0 1 {name=l51 lab=d2b}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 600 440 0 0 {name=xp2 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 540 420 0 0 {name=l52 lab=a2}
C {lab_pin.sym} 540 460 0 0 {name=l53 lab=d2b}
C {lab_pin.sym} 660 440 0 1 {name=l54 lab=ph2}
T {rises with the early phase, falls after the lead} 560 380 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 600 560 0 0 {name=xt2 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 560 560 0 0 {name=l55 lab=d2b}
C {lab_pin.sym} 640 560 0 1 {name=l56 lab=t2}
C {sg13g2_pr/cap_cmim.sym} 700 620 0 0 {name=Cg2 model=cap_cmim w=32u l=32u m=1 spiceprefix=X}
C {lab_pin.sym} 700 590 0 1 {name=l57 lab=t2}
C {lab_pin.sym} 700 650 0 1 {name=l58 lab=VSS}
T {32u x 32u, about 1.5 pF, non-overlap about 4 ns at typ} 730 575 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 800 560 0 0 {name=xr2 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 760 560 0 0 {name=l59 lab=t2}
C {lab_pin.sym} 840 560 0 1 {name=l60 lab=r2}
C {sg13g2_stdcells/sg13g2_buf_4.sym} 1000 400 0 0 {name=xo2 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 960 400 0 0 {name=l61 lab=ph2}
C {lab_pin.sym} 1040 400 0 1 {name=l62 lab=P2}
T {buf_4 and inv_4 drive about 0.3 pF of gates} 960 340 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 1000 460 0 0 {name=xob2 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 960 460 0 0 {name=l63 lab=ph2}
C {lab_pin.sym} 1040 460 0 1 {name=l64 lab=P2B}
C {sg13g2_stdcells/sg13g2_buf_4.sym} 1000 520 0 0 {name=xoe2 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 960 520 0 0 {name=l65 lab=ph2e}
C {lab_pin.sym} 1040 520 0 1 {name=l66 lab=P2E}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 1000 580 0 0 {name=xoeb2 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 960 580 0 0 {name=l67 lab=ph2e}
C {lab_pin.sym} 1040 580 0 1 {name=l68 lab=P2EB}
C {sg13g2_pr/cap_cpara.sym} 1200 500 0 0 {name=Cw20 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1200 470 0 1 {name=l69 lab=P2}
C {lab_pin.sym} 1200 530 0 1 {name=l70 lab=VSS}
T {wire loads} 1230 455 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1280 500 0 0 {name=Cw21 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1280 470 0 1 {name=l71 lab=P2B}
C {lab_pin.sym} 1280 530 0 1 {name=l72 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1360 500 0 0 {name=Cw22 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1360 470 0 1 {name=l73 lab=P2E}
C {lab_pin.sym} 1360 530 0 1 {name=l74 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1440 500 0 0 {name=Cw23 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1440 470 0 1 {name=l75 lab=P2EB}
C {lab_pin.sym} 1440 530 0 1 {name=l76 lab=VSS}
T {strobe} 0 780 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_a21oi_1.sym} 0 900 0 0 {name=xs VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -80 860 0 0 {name=l77 lab=d2b}
C {lab_pin.sym} -80 900 0 0 {name=l78 lab=ck}
C {lab_pin.sym} -80 940 0 0 {name=l79 lab=P1}
C {lab_pin.sym} 80 900 0 1 {name=l80 lab=stb}
T {rises once P1 is low, falls as P2 falls while CLK is high} -40 840 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 200 900 0 0 {name=xso VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 160 900 0 0 {name=l81 lab=stb}
C {lab_pin.sym} 240 900 0 1 {name=l82 lab=STROBE}
T {delay cell holds STROBE about 0.3 ns behind P1} 160 840 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 300 960 0 0 {name=Cws model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 300 930 0 1 {name=l83 lab=STROBE}
C {lab_pin.sym} 300 990 0 1 {name=l84 lab=VSS}
