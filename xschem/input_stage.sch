v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {input_stage} 0 -260 0 0 0.4 0.4 {}
T {written by xschem/draw_amplifier_cells.py, change the script and run it again} 0 -320 0 0 0.3 0.3 {}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 -180 0 0 {name=p2 lab=VSS}
C {iopin.sym} -300 -160 0 0 {name=p3 lab=IP}
C {iopin.sym} -300 -140 0 0 {name=p4 lab=IM}
C {iopin.sym} -300 -120 0 0 {name=p5 lab=TL}
C {iopin.sym} -300 -100 0 0 {name=p6 lab=TR}
C {iopin.sym} -300 -80 0 0 {name=p7 lab=BL}
C {iopin.sym} -300 -60 0 0 {name=p8 lab=BR}
C {iopin.sym} -300 -40 0 0 {name=p9 lab=VBN}
C {iopin.sym} -300 -20 0 0 {name=p10 lab=VBP}
C {iopin.sym} -300 0 0 0 {name=p11 lab=VBPC}
C {iopin.sym} -300 20 0 0 {name=p12 lab=VBNC}
C {iopin.sym} -300 40 0 0 {name=p13 lab=ITN}
C {iopin.sym} -300 60 0 0 {name=p14 lab=ITP}
C {iopin.sym} -300 80 0 0 {name=p15 lab=P_ENABLE}
C {iopin.sym} -300 100 0 0 {name=p16 lab=P_DISABLE}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M1 l=6u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l_M1_d lab=TR}
C {lab_pin.sym} -20 0 0 0 {name=l_M1_g lab=IP}
C {lab_pin.sym} 20 30 0 1 {name=l_M1_s lab=SN}
C {lab_pin.sym} 20 0 0 1 {name=l_M1_b lab=VSS}
T {n pair, 0.2 V overdrive at 5 uA} -60 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 0 0 0 {name=M2 l=6u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 340 -30 0 1 {name=l_M2_d lab=TL}
C {lab_pin.sym} 300 0 0 0 {name=l_M2_g lab=IM}
C {lab_pin.sym} 340 30 0 1 {name=l_M2_s lab=SN}
C {lab_pin.sym} 340 0 0 1 {name=l_M2_b lab=VSS}
T {n pair, 120 um2 for 0.9 mV offset} 260 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 0 0 0 {name=M3 l=3u w=34u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 660 30 0 1 {name=l_M3_d lab=BR}
C {lab_pin.sym} 620 0 0 0 {name=l_M3_g lab=IP}
C {lab_pin.sym} 660 -30 0 1 {name=l_M3_s lab=SP}
C {lab_pin.sym} 660 0 0 1 {name=l_M3_b lab=WP}
T {p pair, beta near the n pair's} 580 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 0 0 0 {name=M4 l=3u w=34u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 980 30 0 1 {name=l_M4_d lab=BL}
C {lab_pin.sym} 940 0 0 0 {name=l_M4_g lab=IM}
C {lab_pin.sym} 980 -30 0 1 {name=l_M4_s lab=SP}
C {lab_pin.sym} 980 0 0 1 {name=l_M4_b lab=WP}
T {p pair, well on its source, no body effect over the common mode} 900 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 0 0 0 {name=M5 l=6u w=18u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 1 {name=l_M5_d lab=SN}
C {lab_pin.sym} 1260 0 0 0 {name=l_M5_g lab=VBN}
C {lab_pin.sym} 1300 30 0 1 {name=l_M5_s lab=VSS}
C {lab_pin.sym} 1300 0 0 1 {name=l_M5_b lab=VSS}
T {n tail, 0.24 V Vdsat at 10 uA spreads the hand-over} 1220 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 0 0 0 {name=M6 l=6u w=18u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l_M6_d lab=SN}
C {lab_pin.sym} 1580 0 0 0 {name=l_M6_g lab=A}
C {lab_pin.sym} 1620 30 0 1 {name=l_M6_s lab=VSS}
C {lab_pin.sym} 1620 0 0 1 {name=l_M6_b lab=VSS}
T {3:1 unit, 108 um2 for 1 % match} 1540 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 260 0 0 {name=M7 l=6u w=18u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l_M7_d lab=SN}
C {lab_pin.sym} -20 260 0 0 {name=l_M7_g lab=A}
C {lab_pin.sym} 20 290 0 1 {name=l_M7_s lab=VSS}
C {lab_pin.sym} 20 260 0 1 {name=l_M7_b lab=VSS}
T {3:1 unit} -60 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 260 0 0 {name=M8 l=6u w=18u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 340 230 0 1 {name=l_M8_d lab=SN}
C {lab_pin.sym} 300 260 0 0 {name=l_M8_g lab=A}
C {lab_pin.sym} 340 290 0 1 {name=l_M8_s lab=VSS}
C {lab_pin.sym} 340 260 0 1 {name=l_M8_b lab=VSS}
T {3:1 unit} 260 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 260 0 0 {name=M9 l=4u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 660 290 0 1 {name=l_M9_d lab=SP}
C {lab_pin.sym} 620 260 0 0 {name=l_M9_g lab=VBP}
C {lab_pin.sym} 660 230 0 1 {name=l_M9_s lab=VDD}
C {lab_pin.sym} 660 260 0 1 {name=l_M9_b lab=VDD}
T {p tail, 0.21 V Vdsat at 10 uA spreads the hand-over} 580 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 260 0 0 {name=M10 l=4u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 980 290 0 1 {name=l_M10_d lab=SP}
C {lab_pin.sym} 940 260 0 0 {name=l_M10_g lab=B}
C {lab_pin.sym} 980 230 0 1 {name=l_M10_s lab=VDD}
C {lab_pin.sym} 980 260 0 1 {name=l_M10_b lab=VDD}
T {3:1 unit} 900 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 260 0 0 {name=M11 l=4u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 290 0 1 {name=l_M11_d lab=SP}
C {lab_pin.sym} 1260 260 0 0 {name=l_M11_g lab=B}
C {lab_pin.sym} 1300 230 0 1 {name=l_M11_s lab=VDD}
C {lab_pin.sym} 1300 260 0 1 {name=l_M11_b lab=VDD}
T {3:1 unit} 1220 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 260 0 0 {name=M12 l=4u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 290 0 1 {name=l_M12_d lab=SP}
C {lab_pin.sym} 1580 260 0 0 {name=l_M12_g lab=B}
C {lab_pin.sym} 1620 230 0 1 {name=l_M12_s lab=VDD}
C {lab_pin.sym} 1620 260 0 1 {name=l_M12_b lab=VDD}
T {3:1 unit} 1540 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 520 0 0 {name=M13 l=6u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 490 0 1 {name=l_M13_d lab=NREP}
C {lab_pin.sym} -20 520 0 0 {name=l_M13_g lab=IP}
C {lab_pin.sym} 20 550 0 1 {name=l_M13_s lab=SNR}
C {lab_pin.sym} 20 520 0 1 {name=l_M13_b lab=VSS}
T {n replica, copy of M1} -60 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 520 0 0 {name=M14 l=6u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 340 490 0 1 {name=l_M14_d lab=NREP}
C {lab_pin.sym} 300 520 0 0 {name=l_M14_g lab=IM}
C {lab_pin.sym} 340 550 0 1 {name=l_M14_s lab=SNR}
C {lab_pin.sym} 340 520 0 1 {name=l_M14_b lab=VSS}
T {n replica, copy of M2} 260 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 520 0 0 {name=M15 l=6u w=18u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 660 490 0 1 {name=l_M15_d lab=SNR}
C {lab_pin.sym} 620 520 0 0 {name=l_M15_g lab=VBN}
C {lab_pin.sym} 660 550 0 1 {name=l_M15_s lab=VSS}
C {lab_pin.sym} 660 520 0 1 {name=l_M15_b lab=VSS}
T {replica tail, exact copy of M5} 580 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 520 0 0 {name=M16 l=3u w=34u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 980 550 0 1 {name=l_M16_d lab=PREP}
C {lab_pin.sym} 940 520 0 0 {name=l_M16_g lab=IP}
C {lab_pin.sym} 980 490 0 1 {name=l_M16_s lab=SPR}
C {lab_pin.sym} 980 520 0 1 {name=l_M16_b lab=WP}
T {p replica, copy of M3, shares the pair's well} 900 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 520 0 0 {name=M17 l=3u w=34u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 550 0 1 {name=l_M17_d lab=PREP}
C {lab_pin.sym} 1260 520 0 0 {name=l_M17_g lab=IM}
C {lab_pin.sym} 1300 490 0 1 {name=l_M17_s lab=SPR}
C {lab_pin.sym} 1300 520 0 1 {name=l_M17_b lab=WP}
T {p replica, copy of M4} 1220 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 520 0 0 {name=M18 l=4u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 550 0 1 {name=l_M18_d lab=SPR}
C {lab_pin.sym} 1580 520 0 0 {name=l_M18_g lab=VBP}
C {lab_pin.sym} 1620 490 0 1 {name=l_M18_s lab=VDD}
C {lab_pin.sym} 1620 520 0 1 {name=l_M18_b lab=VDD}
T {replica tail, exact copy of M9} 1540 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 780 0 0 {name=M19 l=3u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 810 0 1 {name=l_M19_d lab=XN}
C {lab_pin.sym} -20 780 0 0 {name=l_M19_g lab=NREP}
C {lab_pin.sym} 20 750 0 1 {name=l_M19_s lab=VDD}
C {lab_pin.sym} 20 780 0 1 {name=l_M19_b lab=VDD}
T {IBn* diode, 60 um2} -60 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 780 0 0 {name=M20 l=1u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 340 810 0 1 {name=l_M20_d lab=NREP}
C {lab_pin.sym} 300 780 0 0 {name=l_M20_g lab=VBPC}
C {lab_pin.sym} 340 750 0 1 {name=l_M20_s lab=XN}
C {lab_pin.sym} 340 780 0 1 {name=l_M20_b lab=VDD}
T {diode cascode, matches copy Vds} 260 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 780 0 0 {name=M21 l=3u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 660 810 0 1 {name=l_M21_d lab=XNA}
C {lab_pin.sym} 620 780 0 0 {name=l_M21_g lab=NREP}
C {lab_pin.sym} 660 750 0 1 {name=l_M21_s lab=VDD}
C {lab_pin.sym} 660 780 0 1 {name=l_M21_b lab=VDD}
T {IBn* copy into A} 580 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 780 0 0 {name=M22 l=1u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 980 810 0 1 {name=l_M22_d lab=A}
C {lab_pin.sym} 940 780 0 0 {name=l_M22_g lab=VBPC}
C {lab_pin.sym} 980 750 0 1 {name=l_M22_s lab=XNA}
C {lab_pin.sym} 980 780 0 1 {name=l_M22_b lab=VDD}
T {cascode, A swings to VSS} 900 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 780 0 0 {name=M23 l=3u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 810 0 1 {name=l_M23_d lab=XNB}
C {lab_pin.sym} 1260 780 0 0 {name=l_M23_g lab=NREP}
C {lab_pin.sym} 1300 750 0 1 {name=l_M23_s lab=VDD}
C {lab_pin.sym} 1300 780 0 1 {name=l_M23_b lab=VDD}
T {IBn* copy into B} 1220 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 780 0 0 {name=M24 l=1u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 810 0 1 {name=l_M24_d lab=B}
C {lab_pin.sym} 1580 780 0 0 {name=l_M24_g lab=VBPC}
C {lab_pin.sym} 1620 750 0 1 {name=l_M24_s lab=XNB}
C {lab_pin.sym} 1620 780 0 1 {name=l_M24_b lab=VDD}
T {cascode, B swings to VDD} 1540 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1040 0 0 {name=M25 l=3u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1010 0 1 {name=l_M25_d lab=XP}
C {lab_pin.sym} -20 1040 0 0 {name=l_M25_g lab=PREP}
C {lab_pin.sym} 20 1070 0 1 {name=l_M25_s lab=VSS}
C {lab_pin.sym} 20 1040 0 1 {name=l_M25_b lab=VSS}
T {IBp* diode, 24 um2} -60 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 1040 0 0 {name=M26 l=1u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 340 1010 0 1 {name=l_M26_d lab=PREP}
C {lab_pin.sym} 300 1040 0 0 {name=l_M26_g lab=VBNC}
C {lab_pin.sym} 340 1070 0 1 {name=l_M26_s lab=XP}
C {lab_pin.sym} 340 1040 0 1 {name=l_M26_b lab=VSS}
T {diode cascode, matches copy Vds} 260 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 1040 0 0 {name=M27 l=3u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 660 1010 0 1 {name=l_M27_d lab=XPA}
C {lab_pin.sym} 620 1040 0 0 {name=l_M27_g lab=PREP}
C {lab_pin.sym} 660 1070 0 1 {name=l_M27_s lab=VSS}
C {lab_pin.sym} 660 1040 0 1 {name=l_M27_b lab=VSS}
T {IBp* copy out of A} 580 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 1040 0 0 {name=M28 l=1u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1010 0 1 {name=l_M28_d lab=A}
C {lab_pin.sym} 940 1040 0 0 {name=l_M28_g lab=VBNC}
C {lab_pin.sym} 980 1070 0 1 {name=l_M28_s lab=XPA}
C {lab_pin.sym} 980 1040 0 1 {name=l_M28_b lab=VSS}
T {cascode} 900 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 1040 0 0 {name=M29 l=3u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 1010 0 1 {name=l_M29_d lab=XPB}
C {lab_pin.sym} 1260 1040 0 0 {name=l_M29_g lab=PREP}
C {lab_pin.sym} 1300 1070 0 1 {name=l_M29_s lab=VSS}
C {lab_pin.sym} 1300 1040 0 1 {name=l_M29_b lab=VSS}
T {IBp* copy out of B} 1220 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 1040 0 0 {name=M30 l=1u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1010 0 1 {name=l_M30_d lab=B}
C {lab_pin.sym} 1580 1040 0 0 {name=l_M30_g lab=VBNC}
C {lab_pin.sym} 1620 1070 0 1 {name=l_M30_s lab=XPB}
C {lab_pin.sym} 1620 1040 0 1 {name=l_M30_b lab=VSS}
T {cascode} 1540 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1300 0 0 {name=M31 l=6u w=18u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1270 0 1 {name=l_M31_d lab=A}
C {lab_pin.sym} -20 1300 0 0 {name=l_M31_g lab=A}
C {lab_pin.sym} 20 1330 0 1 {name=l_M31_s lab=VSS}
C {lab_pin.sym} 20 1300 0 1 {name=l_M31_b lab=VSS}
T {node A diode, one unit so 3 units give 3x} -60 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 1300 0 0 {name=M32 l=4u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 340 1330 0 1 {name=l_M32_d lab=B}
C {lab_pin.sym} 300 1300 0 0 {name=l_M32_g lab=B}
C {lab_pin.sym} 340 1270 0 1 {name=l_M32_s lab=VDD}
C {lab_pin.sym} 340 1300 0 1 {name=l_M32_b lab=VDD}
T {node B diode, one unit so 3 units give 3x} 260 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 1300 0 0 {name=M33 l=6u w=18u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 660 1270 0 1 {name=l_M33_d lab=ITN}
C {lab_pin.sym} 620 1300 0 0 {name=l_M33_g lab=VBN}
C {lab_pin.sym} 660 1330 0 1 {name=l_M33_s lab=VSS}
C {lab_pin.sym} 660 1300 0 1 {name=l_M33_b lab=VSS}
T {test copy of M5} 580 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 1300 0 0 {name=M34 l=6u w=18u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1270 0 1 {name=l_M34_d lab=ITN}
C {lab_pin.sym} 940 1300 0 0 {name=l_M34_g lab=A}
C {lab_pin.sym} 980 1330 0 1 {name=l_M34_s lab=VSS}
C {lab_pin.sym} 980 1300 0 1 {name=l_M34_b lab=VSS}
T {test copy of a 3:1 unit} 900 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 1300 0 0 {name=M35 l=6u w=18u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 1270 0 1 {name=l_M35_d lab=ITN}
C {lab_pin.sym} 1260 1300 0 0 {name=l_M35_g lab=A}
C {lab_pin.sym} 1300 1330 0 1 {name=l_M35_s lab=VSS}
C {lab_pin.sym} 1300 1300 0 1 {name=l_M35_b lab=VSS}
T {test copy of a 3:1 unit} 1220 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 1300 0 0 {name=M36 l=6u w=18u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1270 0 1 {name=l_M36_d lab=ITN}
C {lab_pin.sym} 1580 1300 0 0 {name=l_M36_g lab=A}
C {lab_pin.sym} 1620 1330 0 1 {name=l_M36_s lab=VSS}
C {lab_pin.sym} 1620 1300 0 1 {name=l_M36_b lab=VSS}
T {test copy of a 3:1 unit} 1540 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1560 0 0 {name=M37 l=4u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1590 0 1 {name=l_M37_d lab=ITP}
C {lab_pin.sym} -20 1560 0 0 {name=l_M37_g lab=VBP}
C {lab_pin.sym} 20 1530 0 1 {name=l_M37_s lab=VDD}
C {lab_pin.sym} 20 1560 0 1 {name=l_M37_b lab=VDD}
T {test copy of M9} -60 1610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 1560 0 0 {name=M38 l=4u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 340 1590 0 1 {name=l_M38_d lab=ITP}
C {lab_pin.sym} 300 1560 0 0 {name=l_M38_g lab=B}
C {lab_pin.sym} 340 1530 0 1 {name=l_M38_s lab=VDD}
C {lab_pin.sym} 340 1560 0 1 {name=l_M38_b lab=VDD}
T {test copy of a 3:1 unit} 260 1610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 1560 0 0 {name=M39 l=4u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 660 1590 0 1 {name=l_M39_d lab=ITP}
C {lab_pin.sym} 620 1560 0 0 {name=l_M39_g lab=B}
C {lab_pin.sym} 660 1530 0 1 {name=l_M39_s lab=VDD}
C {lab_pin.sym} 660 1560 0 1 {name=l_M39_b lab=VDD}
T {test copy of a 3:1 unit} 580 1610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 1560 0 0 {name=M40 l=4u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 980 1590 0 1 {name=l_M40_d lab=ITP}
C {lab_pin.sym} 940 1560 0 0 {name=l_M40_g lab=B}
C {lab_pin.sym} 980 1530 0 1 {name=l_M40_s lab=VDD}
C {lab_pin.sym} 980 1560 0 1 {name=l_M40_b lab=VDD}
T {test copy of a 3:1 unit} 900 1610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 1560 0 0 {name=M41 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 1590 0 1 {name=l_M41_d lab=WP}
C {lab_pin.sym} 1260 1560 0 0 {name=l_M41_g lab=P_DISABLE}
C {lab_pin.sym} 1300 1530 0 1 {name=l_M41_s lab=SP}
C {lab_pin.sym} 1300 1560 0 1 {name=l_M41_b lab=WP}
T {ties the well to the source while the p tail runs} 1220 1610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 1560 0 0 {name=M42 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1590 0 1 {name=l_M42_d lab=WP}
C {lab_pin.sym} 1580 1560 0 0 {name=l_M42_g lab=P_ENABLE}
C {lab_pin.sym} 1620 1530 0 1 {name=l_M42_s lab=VDD}
C {lab_pin.sym} 1620 1560 0 1 {name=l_M42_b lab=VDD}
T {holds the idle pair's well at VDD, the source floats off} 1540 1610 0 0 0.2 0.2 {}
T {estimated wire loads} 0 1820 0 0 0.3 0.3 {}
C {capa.sym} 0 1880 0 0 {name=CW1 m=1 value=30f lvs_ignore=open}
C {lab_pin.sym} 0 1850 0 1 {name=l_cw1_p lab=SN}
C {lab_pin.sym} 0 1910 0 1 {name=l_cw1_m lab=VSS}
C {capa.sym} 120 1880 0 0 {name=CW2 m=1 value=40f lvs_ignore=open}
C {lab_pin.sym} 120 1850 0 1 {name=l_cw2_p lab=SP}
C {lab_pin.sym} 120 1910 0 1 {name=l_cw2_m lab=VSS}
C {capa.sym} 240 1880 0 0 {name=CW3 m=1 value=20f lvs_ignore=open}
C {lab_pin.sym} 240 1850 0 1 {name=l_cw3_p lab=SNR}
C {lab_pin.sym} 240 1910 0 1 {name=l_cw3_m lab=VSS}
C {capa.sym} 360 1880 0 0 {name=CW4 m=1 value=20f lvs_ignore=open}
C {lab_pin.sym} 360 1850 0 1 {name=l_cw4_p lab=SPR}
C {lab_pin.sym} 360 1910 0 1 {name=l_cw4_m lab=VSS}
C {capa.sym} 480 1880 0 0 {name=CW5 m=1 value=20f lvs_ignore=open}
C {lab_pin.sym} 480 1850 0 1 {name=l_cw5_p lab=NREP}
C {lab_pin.sym} 480 1910 0 1 {name=l_cw5_m lab=VSS}
C {capa.sym} 600 1880 0 0 {name=CW6 m=1 value=20f lvs_ignore=open}
C {lab_pin.sym} 600 1850 0 1 {name=l_cw6_p lab=PREP}
C {lab_pin.sym} 600 1910 0 1 {name=l_cw6_m lab=VSS}
C {capa.sym} 720 1880 0 0 {name=CW7 m=1 value=40f lvs_ignore=open}
C {lab_pin.sym} 720 1850 0 1 {name=l_cw7_p lab=A}
C {lab_pin.sym} 720 1910 0 1 {name=l_cw7_m lab=VSS}
C {capa.sym} 840 1880 0 0 {name=CW8 m=1 value=40f lvs_ignore=open}
C {lab_pin.sym} 840 1850 0 1 {name=l_cw8_p lab=B}
C {lab_pin.sym} 840 1910 0 1 {name=l_cw8_m lab=VSS}
C {capa.sym} 960 1880 0 0 {name=CW9 m=1 value=20f lvs_ignore=open}
C {lab_pin.sym} 960 1850 0 1 {name=l_cw9_p lab=TL}
C {lab_pin.sym} 960 1910 0 1 {name=l_cw9_m lab=VSS}
C {capa.sym} 1080 1880 0 0 {name=CW10 m=1 value=20f lvs_ignore=open}
C {lab_pin.sym} 1080 1850 0 1 {name=l_cw10_p lab=TR}
C {lab_pin.sym} 1080 1910 0 1 {name=l_cw10_m lab=VSS}
C {capa.sym} 1200 1880 0 0 {name=CW11 m=1 value=20f lvs_ignore=open}
C {lab_pin.sym} 1200 1850 0 1 {name=l_cw11_p lab=BL}
C {lab_pin.sym} 1200 1910 0 1 {name=l_cw11_m lab=VSS}
C {capa.sym} 1320 1880 0 0 {name=CW12 m=1 value=20f lvs_ignore=open}
C {lab_pin.sym} 1320 1850 0 1 {name=l_cw12_p lab=BR}
C {lab_pin.sym} 1320 1910 0 1 {name=l_cw12_m lab=VSS}
C {capa.sym} 1440 1880 0 0 {name=CW13 m=1 value=30f lvs_ignore=open}
C {lab_pin.sym} 1440 1850 0 1 {name=l_cw13_p lab=ITN}
C {lab_pin.sym} 1440 1910 0 1 {name=l_cw13_m lab=VSS}
C {capa.sym} 1560 1880 0 0 {name=CW14 m=1 value=30f lvs_ignore=open}
C {lab_pin.sym} 1560 1850 0 1 {name=l_cw14_p lab=ITP}
C {lab_pin.sym} 1560 1910 0 1 {name=l_cw14_m lab=VSS}
