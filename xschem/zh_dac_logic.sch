v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {reset synchroniser, forced-decision flag and DAC selects} -400 -400 0 0 0.3 0.3 {}
C {ipin.sym} -400 -380 0 0 {name=p1 lab=CLK}
C {ipin.sym} -400 -360 0 0 {name=p2 lab=RSTN}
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
T {reset synchroniser} 0 -120 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 0 0 0 0 {name=xf1 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -90 -20 0 0 {name=l1 lab=CLK}
C {lab_pin.sym} -90 0 0 0 {name=l2 lab=VDD}
C {lab_pin.sym} -90 20 0 0 {name=l3 lab=RSTN}
C {lab_pin.sym} 90 -20 0 1 {name=l4 lab=stage1}
C {lab_pin.sym} 90 0 0 1 {name=l5 lab=stage1_n}
T {smallest flops, light loads} -40 -60 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 300 0 0 0 {name=xf2 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 210 -20 0 0 {name=l6 lab=CLK}
C {lab_pin.sym} 210 0 0 0 {name=l7 lab=stage1}
C {lab_pin.sym} 210 20 0 0 {name=l8 lab=RSTN}
C {lab_pin.sym} 390 -20 0 1 {name=l9 lab=released}
C {lab_pin.sym} 390 0 0 1 {name=l10 lab=held}
C {sg13g2_stdcells/sg13g2_buf_4.sym} 600 -40 0 0 {name=xrst VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 560 -40 0 0 {name=l11 lab=held}
C {lab_pin.sym} 640 -40 0 1 {name=l12 lab=RST}
T {buf_4 for the integrator reset gates} 560 -100 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_buf_4.sym} 600 40 0 0 {name=xrstb VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 560 40 0 0 {name=l13 lab=released}
C {lab_pin.sym} 640 40 0 1 {name=l14 lab=RSTB}
T {forced-decision flag} 0 180 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 300 0 0 {name=xck VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -40 300 0 0 {name=l15 lab=P1}
C {lab_pin.sym} 40 300 0 1 {name=l16 lab=p1_n}
T {inv_1, light load on P1} -40 240 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 300 300 0 0 {name=xf3 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 210 280 0 0 {name=l17 lab=p1_n}
C {lab_pin.sym} 210 300 0 0 {name=l18 lab=released}
C {lab_pin.sym} 210 320 0 0 {name=l19 lab=RSTN}
C {lab_pin.sym} 390 280 0 1 {name=l20 lab=unforced}
C {lab_pin.sym} 390 300 0 1 {name=l21 lab=forced}
T {set by RSTN, loaded on the falling edge of P1} 260 240 0 0 0.15 0.15 {}
T {Clocked by P1 falling rather than CLK falling, so the flag never moves while P1 is high and S2P or S2N cannot switch at the end of phi1.} 0 380 0 0 0.15 0.15 {}
T {int1 DAC select} 0 480 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand3_1.sym} 100 600 0 0 {name=xs1p VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 40 560 0 0 {name=l22 lab=DP}
C {lab_pin.sym} 40 600 0 0 {name=l23 lab=P2}
C {lab_pin.sym} 40 640 0 0 {name=l24 lab=unforced}
C {lab_pin.sym} 160 600 0 1 {name=l25 lab=sel1p}
T {minimum gates, each drives one driver pair} 60 540 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_o21ai_1.sym} 100 760 0 0 {name=xs1n VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 20 720 0 0 {name=l26 lab=DN}
C {lab_pin.sym} 20 760 0 0 {name=l27 lab=forced}
C {lab_pin.sym} 20 800 0 0 {name=l28 lab=P2}
C {lab_pin.sym} 180 760 0 1 {name=l29 lab=sel1n}
T {int2 DAC select} 0 880 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand3_1.sym} 100 1000 0 0 {name=xs2p VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 40 960 0 0 {name=l30 lab=Q}
C {lab_pin.sym} 40 1000 0 0 {name=l31 lab=P1}
C {lab_pin.sym} 40 1040 0 0 {name=l32 lab=unforced}
C {lab_pin.sym} 160 1000 0 1 {name=l33 lab=sel2p}
C {sg13g2_stdcells/sg13g2_o21ai_1.sym} 100 1160 0 0 {name=xs2n VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 20 1120 0 0 {name=l34 lab=QB}
C {lab_pin.sym} 20 1160 0 0 {name=l35 lab=forced}
C {lab_pin.sym} 20 1200 0 0 {name=l36 lab=P1}
C {lab_pin.sym} 180 1160 0 1 {name=l37 lab=sel2n}
T {select drivers} 400 480 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 400 570 0 0 {name=xd0 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 360 570 0 0 {name=l38 lab=sel1p}
C {lab_pin.sym} 440 570 0 1 {name=l39 lab=S1P}
T {inv_2 and buf_2 drive two DAC gates} 360 510 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_buf_2.sym} 400 630 0 0 {name=xd1 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 360 630 0 0 {name=l40 lab=sel1p}
C {lab_pin.sym} 440 630 0 1 {name=l41 lab=S1PB}
C {sg13g2_pr/cap_cpara.sym} 600 600 0 0 {name=Cw0 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 600 570 0 1 {name=l42 lab=S1P}
C {lab_pin.sym} 600 630 0 1 {name=l43 lab=VSS}
T {wire loads} 630 555 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 680 600 0 0 {name=Cw1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 680 570 0 1 {name=l44 lab=S1PB}
C {lab_pin.sym} 680 630 0 1 {name=l45 lab=VSS}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 400 730 0 0 {name=xd2 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 360 730 0 0 {name=l46 lab=sel1n}
C {lab_pin.sym} 440 730 0 1 {name=l47 lab=S1N}
C {sg13g2_stdcells/sg13g2_buf_2.sym} 400 790 0 0 {name=xd3 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 360 790 0 0 {name=l48 lab=sel1n}
C {lab_pin.sym} 440 790 0 1 {name=l49 lab=S1NB}
C {sg13g2_pr/cap_cpara.sym} 600 760 0 0 {name=Cw2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 600 730 0 1 {name=l50 lab=S1N}
C {lab_pin.sym} 600 790 0 1 {name=l51 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 680 760 0 0 {name=Cw3 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 680 730 0 1 {name=l52 lab=S1NB}
C {lab_pin.sym} 680 790 0 1 {name=l53 lab=VSS}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 400 930 0 0 {name=xd4 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 360 930 0 0 {name=l54 lab=sel2p}
C {lab_pin.sym} 440 930 0 1 {name=l55 lab=S2P}
C {sg13g2_stdcells/sg13g2_buf_2.sym} 400 990 0 0 {name=xd5 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 360 990 0 0 {name=l56 lab=sel2p}
C {lab_pin.sym} 440 990 0 1 {name=l57 lab=S2PB}
C {sg13g2_pr/cap_cpara.sym} 600 960 0 0 {name=Cw4 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 600 930 0 1 {name=l58 lab=S2P}
C {lab_pin.sym} 600 990 0 1 {name=l59 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 680 960 0 0 {name=Cw5 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 680 930 0 1 {name=l60 lab=S2PB}
C {lab_pin.sym} 680 990 0 1 {name=l61 lab=VSS}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 400 1090 0 0 {name=xd6 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 360 1090 0 0 {name=l62 lab=sel2n}
C {lab_pin.sym} 440 1090 0 1 {name=l63 lab=S2N}
C {sg13g2_stdcells/sg13g2_buf_2.sym} 400 1150 0 0 {name=xd7 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 360 1150 0 0 {name=l64 lab=sel2n}
C {lab_pin.sym} 440 1150 0 1 {name=l65 lab=S2NB}
C {sg13g2_pr/cap_cpara.sym} 600 1120 0 0 {name=Cw6 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 600 1090 0 1 {name=l66 lab=S2N}
C {lab_pin.sym} 600 1150 0 1 {name=l67 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 680 1120 0 0 {name=Cw7 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 680 1090 0 1 {name=l68 lab=S2NB}
C {lab_pin.sym} 680 1150 0 1 {name=l69 lab=VSS}
T {bitstream} 0 1300 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 100 1400 0 0 {name=xb VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 40 1380 0 0 {name=l70 lab=Q}
C {lab_pin.sym} 40 1420 0 0 {name=l71 lab=unforced}
C {lab_pin.sym} 160 1400 0 1 {name=l72 lab=bit_n}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 300 1400 0 0 {name=xbo VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 260 1400 0 0 {name=l73 lab=bit_n}
C {lab_pin.sym} 340 1400 0 1 {name=l74 lab=BS}
T {inv_2 for the route to the decimator} 260 1340 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 450 1400 0 0 {name=Cw8 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 450 1370 0 1 {name=l75 lab=BS}
C {lab_pin.sym} 450 1430 0 1 {name=l76 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 600 1400 0 0 {name=Cw9 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 600 1370 0 1 {name=l77 lab=RST}
C {lab_pin.sym} 600 1430 0 1 {name=l78 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 700 1400 0 0 {name=Cw10 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 700 1370 0 1 {name=l79 lab=RSTB}
C {lab_pin.sym} 700 1430 0 1 {name=l80 lab=VSS}
