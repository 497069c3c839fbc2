v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -900 -1000 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -900 -960 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -900 -920 0 0 {name=p3 lab=TM1}
C {devices/iopin.sym} -900 -880 0 0 {name=p4 lab=TM0}
C {devices/iopin.sym} -900 -840 0 0 {name=p5 lab=TAP}
C {devices/iopin.sym} -900 -800 0 0 {name=p6 lab=OUT}
C {devices/iopin.sym} -900 -760 0 0 {name=p7 lab=IM}
C {devices/iopin.sym} -900 -720 0 0 {name=p8 lab=VBN_IN}
C {devices/iopin.sym} -900 -680 0 0 {name=p9 lab=VBP_IN}
C {devices/iopin.sym} -900 -640 0 0 {name=p10 lab=VBN_TAIL}
C {devices/iopin.sym} -900 -600 0 0 {name=p11 lab=VBP_TAIL}
C {devices/iopin.sym} -900 -560 0 0 {name=p12 lab=ITN}
C {devices/iopin.sym} -900 -520 0 0 {name=p13 lab=ITP}
C {devices/iopin.sym} -900 -480 0 0 {name=p14 lab=ATEST}
C {devices/iopin.sym} -900 -440 0 0 {name=p15 lab=P_ENABLE}
C {devices/iopin.sym} -900 -400 0 0 {name=p16 lab=P_DISABLE}
T {TM1 pull-down} -60 -1100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -1000 0 0 {name=M1 l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -20 -1000 0 0 {name=l1 sig_type=std_logic lab=VDD}
N 20 -1030 20 -1050 {}
C {devices/lab_pin.sym} 20 -1050 0 1 {name=l2 sig_type=std_logic lab=TM1}
N 20 -970 20 -950 {}
C {devices/lab_pin.sym} 20 -950 0 1 {name=l3 sig_type=std_logic lab=tm1_pull1}
N 20 -1000 100 -1000 {}
C {devices/lab_pin.sym} 100 -1000 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {8 x 10 um in series limits the pin current to about 2 uA} 170 -1008 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -840 0 0 {name=M2 l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -20 -840 0 0 {name=l5 sig_type=std_logic lab=VDD}
N 20 -870 20 -890 {}
C {devices/lab_pin.sym} 20 -890 0 1 {name=l6 sig_type=std_logic lab=tm1_pull1}
N 20 -810 20 -790 {}
C {devices/lab_pin.sym} 20 -790 0 1 {name=l7 sig_type=std_logic lab=tm1_pull2}
N 20 -840 100 -840 {}
C {devices/lab_pin.sym} 100 -840 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {8 x 10 um in series limits the pin current to about 2 uA} 170 -848 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -680 0 0 {name=M3 l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -20 -680 0 0 {name=l9 sig_type=std_logic lab=VDD}
N 20 -710 20 -730 {}
C {devices/lab_pin.sym} 20 -730 0 1 {name=l10 sig_type=std_logic lab=tm1_pull2}
N 20 -650 20 -630 {}
C {devices/lab_pin.sym} 20 -630 0 1 {name=l11 sig_type=std_logic lab=tm1_pull3}
N 20 -680 100 -680 {}
C {devices/lab_pin.sym} 100 -680 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {8 x 10 um in series limits the pin current to about 2 uA} 170 -688 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -520 0 0 {name=M4 l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -20 -520 0 0 {name=l13 sig_type=std_logic lab=VDD}
N 20 -550 20 -570 {}
C {devices/lab_pin.sym} 20 -570 0 1 {name=l14 sig_type=std_logic lab=tm1_pull3}
N 20 -490 20 -470 {}
C {devices/lab_pin.sym} 20 -470 0 1 {name=l15 sig_type=std_logic lab=tm1_pull4}
N 20 -520 100 -520 {}
C {devices/lab_pin.sym} 100 -520 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {8 x 10 um in series limits the pin current to about 2 uA} 170 -528 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -360 0 0 {name=M5 l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -20 -360 0 0 {name=l17 sig_type=std_logic lab=VDD}
N 20 -390 20 -410 {}
C {devices/lab_pin.sym} 20 -410 0 1 {name=l18 sig_type=std_logic lab=tm1_pull4}
N 20 -330 20 -310 {}
C {devices/lab_pin.sym} 20 -310 0 1 {name=l19 sig_type=std_logic lab=tm1_pull5}
N 20 -360 100 -360 {}
C {devices/lab_pin.sym} 100 -360 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {8 x 10 um in series limits the pin current to about 2 uA} 170 -368 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -200 0 0 {name=M6 l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l21 sig_type=std_logic lab=VDD}
N 20 -230 20 -250 {}
C {devices/lab_pin.sym} 20 -250 0 1 {name=l22 sig_type=std_logic lab=tm1_pull5}
N 20 -170 20 -150 {}
C {devices/lab_pin.sym} 20 -150 0 1 {name=l23 sig_type=std_logic lab=tm1_pull6}
N 20 -200 100 -200 {}
C {devices/lab_pin.sym} 100 -200 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {8 x 10 um in series limits the pin current to about 2 uA} 170 -208 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -40 0 0 {name=M7 l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -20 -40 0 0 {name=l25 sig_type=std_logic lab=VDD}
N 20 -70 20 -90 {}
C {devices/lab_pin.sym} 20 -90 0 1 {name=l26 sig_type=std_logic lab=tm1_pull6}
N 20 -10 20 10 {}
C {devices/lab_pin.sym} 20 10 0 1 {name=l27 sig_type=std_logic lab=tm1_pull7}
N 20 -40 100 -40 {}
C {devices/lab_pin.sym} 100 -40 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {8 x 10 um in series limits the pin current to about 2 uA} 170 -48 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 120 0 0 {name=M8 l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -20 120 0 0 {name=l29 sig_type=std_logic lab=VDD}
N 20 90 20 70 {}
C {devices/lab_pin.sym} 20 70 0 1 {name=l30 sig_type=std_logic lab=tm1_pull7}
N 20 150 20 170 {}
C {devices/lab_pin.sym} 20 170 0 1 {name=l31 sig_type=std_logic lab=VSS}
N 20 120 100 120 {}
C {devices/lab_pin.sym} 100 120 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {8 x 10 um in series limits the pin current to about 2 uA} 170 112 0 0 0.2 0.2 {}
T {TM0 pull-down} 460 -1100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 -1000 0 0 {name=M9 l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 500 -1000 0 0 {name=l33 sig_type=std_logic lab=VDD}
N 540 -1030 540 -1050 {}
C {devices/lab_pin.sym} 540 -1050 0 1 {name=l34 sig_type=std_logic lab=TM0}
N 540 -970 540 -950 {}
C {devices/lab_pin.sym} 540 -950 0 1 {name=l35 sig_type=std_logic lab=tm0_pull1}
N 540 -1000 620 -1000 {}
C {devices/lab_pin.sym} 620 -1000 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {8 x 10 um in series limits the pin current to about 2 uA} 690 -1008 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 -840 0 0 {name=M10 l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 500 -840 0 0 {name=l37 sig_type=std_logic lab=VDD}
N 540 -870 540 -890 {}
C {devices/lab_pin.sym} 540 -890 0 1 {name=l38 sig_type=std_logic lab=tm0_pull1}
N 540 -810 540 -790 {}
C {devices/lab_pin.sym} 540 -790 0 1 {name=l39 sig_type=std_logic lab=tm0_pull2}
N 540 -840 620 -840 {}
C {devices/lab_pin.sym} 620 -840 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {8 x 10 um in series limits the pin current to about 2 uA} 690 -848 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 -680 0 0 {name=M11 l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 500 -680 0 0 {name=l41 sig_type=std_logic lab=VDD}
N 540 -710 540 -730 {}
C {devices/lab_pin.sym} 540 -730 0 1 {name=l42 sig_type=std_logic lab=tm0_pull2}
N 540 -650 540 -630 {}
C {devices/lab_pin.sym} 540 -630 0 1 {name=l43 sig_type=std_logic lab=tm0_pull3}
N 540 -680 620 -680 {}
C {devices/lab_pin.sym} 620 -680 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {8 x 10 um in series limits the pin current to about 2 uA} 690 -688 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 -520 0 0 {name=M12 l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 500 -520 0 0 {name=l45 sig_type=std_logic lab=VDD}
N 540 -550 540 -570 {}
C {devices/lab_pin.sym} 540 -570 0 1 {name=l46 sig_type=std_logic lab=tm0_pull3}
N 540 -490 540 -470 {}
C {devices/lab_pin.sym} 540 -470 0 1 {name=l47 sig_type=std_logic lab=tm0_pull4}
N 540 -520 620 -520 {}
C {devices/lab_pin.sym} 620 -520 0 1 {name=l48 sig_type=std_logic lab=VSS}
T {8 x 10 um in series limits the pin current to about 2 uA} 690 -528 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 -360 0 0 {name=M13 l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 500 -360 0 0 {name=l49 sig_type=std_logic lab=VDD}
N 540 -390 540 -410 {}
C {devices/lab_pin.sym} 540 -410 0 1 {name=l50 sig_type=std_logic lab=tm0_pull4}
N 540 -330 540 -310 {}
C {devices/lab_pin.sym} 540 -310 0 1 {name=l51 sig_type=std_logic lab=tm0_pull5}
N 540 -360 620 -360 {}
C {devices/lab_pin.sym} 620 -360 0 1 {name=l52 sig_type=std_logic lab=VSS}
T {8 x 10 um in series limits the pin current to about 2 uA} 690 -368 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 -200 0 0 {name=M14 l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 500 -200 0 0 {name=l53 sig_type=std_logic lab=VDD}
N 540 -230 540 -250 {}
C {devices/lab_pin.sym} 540 -250 0 1 {name=l54 sig_type=std_logic lab=tm0_pull5}
N 540 -170 540 -150 {}
C {devices/lab_pin.sym} 540 -150 0 1 {name=l55 sig_type=std_logic lab=tm0_pull6}
N 540 -200 620 -200 {}
C {devices/lab_pin.sym} 620 -200 0 1 {name=l56 sig_type=std_logic lab=VSS}
T {8 x 10 um in series limits the pin current to about 2 uA} 690 -208 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 -40 0 0 {name=M15 l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 500 -40 0 0 {name=l57 sig_type=std_logic lab=VDD}
N 540 -70 540 -90 {}
C {devices/lab_pin.sym} 540 -90 0 1 {name=l58 sig_type=std_logic lab=tm0_pull6}
N 540 -10 540 10 {}
C {devices/lab_pin.sym} 540 10 0 1 {name=l59 sig_type=std_logic lab=tm0_pull7}
N 540 -40 620 -40 {}
C {devices/lab_pin.sym} 620 -40 0 1 {name=l60 sig_type=std_logic lab=VSS}
T {8 x 10 um in series limits the pin current to about 2 uA} 690 -48 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 120 0 0 {name=M16 l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 500 120 0 0 {name=l61 sig_type=std_logic lab=VDD}
N 540 90 540 70 {}
C {devices/lab_pin.sym} 540 70 0 1 {name=l62 sig_type=std_logic lab=tm0_pull7}
N 540 150 540 170 {}
C {devices/lab_pin.sym} 540 170 0 1 {name=l63 sig_type=std_logic lab=VSS}
N 540 120 620 120 {}
C {devices/lab_pin.sym} 620 120 0 1 {name=l64 sig_type=std_logic lab=VSS}
T {8 x 10 um in series limits the pin current to about 2 uA} 690 112 0 0 0.2 0.2 {}
T {input buffers} 980 -1100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 -1000 0 0 {name=M17 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 -1000 0 0 {name=l65 sig_type=std_logic lab=TM1}
N 1060 -1030 1060 -1050 {}
C {devices/lab_pin.sym} 1060 -1050 0 1 {name=l66 sig_type=std_logic lab=VDD}
N 1060 -970 1060 -950 {}
C {devices/lab_pin.sym} 1060 -950 0 1 {name=l67 sig_type=std_logic lab=tm1_b}
N 1060 -1000 1140 -1000 {}
C {devices/lab_pin.sym} 1140 -1000 0 1 {name=l68 sig_type=std_logic lab=VDD}
T {2 um puts the trip point near mid-rail} 1210 -1008 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 -840 0 0 {name=M18 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 -840 0 0 {name=l69 sig_type=std_logic lab=TM1}
N 1060 -870 1060 -890 {}
C {devices/lab_pin.sym} 1060 -890 0 1 {name=l70 sig_type=std_logic lab=tm1_b}
N 1060 -810 1060 -790 {}
C {devices/lab_pin.sym} 1060 -790 0 1 {name=l71 sig_type=std_logic lab=VSS}
N 1060 -840 1140 -840 {}
C {devices/lab_pin.sym} 1140 -840 0 1 {name=l72 sig_type=std_logic lab=VSS}
T {1 um, length set by the full-rail gate} 1210 -848 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 -1000 0 0 {name=M19 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1540 -1000 0 0 {name=l73 sig_type=std_logic lab=tm1_b}
N 1580 -1030 1580 -1050 {}
C {devices/lab_pin.sym} 1580 -1050 0 1 {name=l74 sig_type=std_logic lab=VDD}
N 1580 -970 1580 -950 {}
C {devices/lab_pin.sym} 1580 -950 0 1 {name=l75 sig_type=std_logic lab=tm1_buf}
N 1580 -1000 1660 -1000 {}
C {devices/lab_pin.sym} 1660 -1000 0 1 {name=l76 sig_type=std_logic lab=VDD}
T {2 um puts the trip point near mid-rail} 1730 -1008 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 -840 0 0 {name=M20 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1540 -840 0 0 {name=l77 sig_type=std_logic lab=tm1_b}
N 1580 -870 1580 -890 {}
C {devices/lab_pin.sym} 1580 -890 0 1 {name=l78 sig_type=std_logic lab=tm1_buf}
N 1580 -810 1580 -790 {}
C {devices/lab_pin.sym} 1580 -790 0 1 {name=l79 sig_type=std_logic lab=VSS}
N 1580 -840 1660 -840 {}
C {devices/lab_pin.sym} 1660 -840 0 1 {name=l80 sig_type=std_logic lab=VSS}
T {1 um, length set by the full-rail gate} 1730 -848 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 -360 0 0 {name=M21 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 -360 0 0 {name=l81 sig_type=std_logic lab=TM0}
N 1060 -390 1060 -410 {}
C {devices/lab_pin.sym} 1060 -410 0 1 {name=l82 sig_type=std_logic lab=VDD}
N 1060 -330 1060 -310 {}
C {devices/lab_pin.sym} 1060 -310 0 1 {name=l83 sig_type=std_logic lab=tm0_b}
N 1060 -360 1140 -360 {}
C {devices/lab_pin.sym} 1140 -360 0 1 {name=l84 sig_type=std_logic lab=VDD}
T {2 um puts the trip point near mid-rail} 1210 -368 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 -200 0 0 {name=M22 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 -200 0 0 {name=l85 sig_type=std_logic lab=TM0}
N 1060 -230 1060 -250 {}
C {devices/lab_pin.sym} 1060 -250 0 1 {name=l86 sig_type=std_logic lab=tm0_b}
N 1060 -170 1060 -150 {}
C {devices/lab_pin.sym} 1060 -150 0 1 {name=l87 sig_type=std_logic lab=VSS}
N 1060 -200 1140 -200 {}
C {devices/lab_pin.sym} 1140 -200 0 1 {name=l88 sig_type=std_logic lab=VSS}
T {1 um, length set by the full-rail gate} 1210 -208 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 -360 0 0 {name=M23 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1540 -360 0 0 {name=l89 sig_type=std_logic lab=tm0_b}
N 1580 -390 1580 -410 {}
C {devices/lab_pin.sym} 1580 -410 0 1 {name=l90 sig_type=std_logic lab=VDD}
N 1580 -330 1580 -310 {}
C {devices/lab_pin.sym} 1580 -310 0 1 {name=l91 sig_type=std_logic lab=tm0_buf}
N 1580 -360 1660 -360 {}
C {devices/lab_pin.sym} 1660 -360 0 1 {name=l92 sig_type=std_logic lab=VDD}
T {2 um puts the trip point near mid-rail} 1730 -368 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 -200 0 0 {name=M24 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1540 -200 0 0 {name=l93 sig_type=std_logic lab=tm0_b}
N 1580 -230 1580 -250 {}
C {devices/lab_pin.sym} 1580 -250 0 1 {name=l94 sig_type=std_logic lab=tm0_buf}
N 1580 -170 1580 -150 {}
C {devices/lab_pin.sym} 1580 -150 0 1 {name=l95 sig_type=std_logic lab=VSS}
N 1580 -200 1660 -200 {}
C {devices/lab_pin.sym} 1660 -200 0 1 {name=l96 sig_type=std_logic lab=VSS}
T {1 um, length set by the full-rail gate} 1730 -208 0 0 0.2 0.2 {}
T {decode} 2020 -1100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2080 -1000 0 0 {name=M25 l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2060 -1000 0 0 {name=l97 sig_type=std_logic lab=tm1_buf}
N 2100 -1030 2100 -1050 {}
C {devices/lab_pin.sym} 2100 -1050 0 1 {name=l98 sig_type=std_logic lab=VDD}
N 2100 -970 2100 -950 {}
C {devices/lab_pin.sym} 2100 -950 0 1 {name=l99 sig_type=std_logic lab=normal_mid}
N 2100 -1000 2180 -1000 {}
C {devices/lab_pin.sym} 2180 -1000 0 1 {name=l100 sig_type=std_logic lab=VDD}
T {series pair, 4 um matches the inverter drive} 2250 -1008 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2080 -840 0 0 {name=M26 l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2060 -840 0 0 {name=l101 sig_type=std_logic lab=tm0_buf}
N 2100 -870 2100 -890 {}
C {devices/lab_pin.sym} 2100 -890 0 1 {name=l102 sig_type=std_logic lab=normal_mid}
N 2100 -810 2100 -790 {}
C {devices/lab_pin.sym} 2100 -790 0 1 {name=l103 sig_type=std_logic lab=normal}
N 2100 -840 2180 -840 {}
C {devices/lab_pin.sym} 2180 -840 0 1 {name=l104 sig_type=std_logic lab=VDD}
T {series pair, 4 um matches the inverter drive} 2250 -848 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2080 -680 0 0 {name=M27 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2060 -680 0 0 {name=l105 sig_type=std_logic lab=tm1_buf}
N 2100 -710 2100 -730 {}
C {devices/lab_pin.sym} 2100 -730 0 1 {name=l106 sig_type=std_logic lab=normal}
N 2100 -650 2100 -630 {}
C {devices/lab_pin.sym} 2100 -630 0 1 {name=l107 sig_type=std_logic lab=VSS}
N 2100 -680 2180 -680 {}
C {devices/lab_pin.sym} 2180 -680 0 1 {name=l108 sig_type=std_logic lab=VSS}
T {parallel leg, same as the inverter} 2250 -688 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2080 -520 0 0 {name=M28 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2060 -520 0 0 {name=l109 sig_type=std_logic lab=tm0_buf}
N 2100 -550 2100 -570 {}
C {devices/lab_pin.sym} 2100 -570 0 1 {name=l110 sig_type=std_logic lab=normal}
N 2100 -490 2100 -470 {}
C {devices/lab_pin.sym} 2100 -470 0 1 {name=l111 sig_type=std_logic lab=VSS}
N 2100 -520 2180 -520 {}
C {devices/lab_pin.sym} 2180 -520 0 1 {name=l112 sig_type=std_logic lab=VSS}
T {parallel leg, same as the inverter} 2250 -528 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 -1000 0 0 {name=M29 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2580 -1000 0 0 {name=l113 sig_type=std_logic lab=normal}
N 2620 -1030 2620 -1050 {}
C {devices/lab_pin.sym} 2620 -1050 0 1 {name=l114 sig_type=std_logic lab=VDD}
N 2620 -970 2620 -950 {}
C {devices/lab_pin.sym} 2620 -950 0 1 {name=l115 sig_type=std_logic lab=normal_b}
N 2620 -1000 2700 -1000 {}
C {devices/lab_pin.sym} 2700 -1000 0 1 {name=l116 sig_type=std_logic lab=VDD}
T {2 um puts the trip point near mid-rail} 2770 -1008 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 -840 0 0 {name=M30 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2580 -840 0 0 {name=l117 sig_type=std_logic lab=normal}
N 2620 -870 2620 -890 {}
C {devices/lab_pin.sym} 2620 -890 0 1 {name=l118 sig_type=std_logic lab=normal_b}
N 2620 -810 2620 -790 {}
C {devices/lab_pin.sym} 2620 -790 0 1 {name=l119 sig_type=std_logic lab=VSS}
N 2620 -840 2700 -840 {}
C {devices/lab_pin.sym} 2700 -840 0 1 {name=l120 sig_type=std_logic lab=VSS}
T {1 um, length set by the full-rail gate} 2770 -848 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2080 -200 0 0 {name=M31 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2060 -200 0 0 {name=l121 sig_type=std_logic lab=tm1_b}
N 2100 -230 2100 -250 {}
C {devices/lab_pin.sym} 2100 -250 0 1 {name=l122 sig_type=std_logic lab=VDD}
N 2100 -170 2100 -150 {}
C {devices/lab_pin.sym} 2100 -150 0 1 {name=l123 sig_type=std_logic lab=P_ENABLE}
N 2100 -200 2180 -200 {}
C {devices/lab_pin.sym} 2180 -200 0 1 {name=l124 sig_type=std_logic lab=VDD}
T {parallel leg, same as the inverter} 2250 -208 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2080 -40 0 0 {name=M32 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2060 -40 0 0 {name=l125 sig_type=std_logic lab=tm0_buf}
N 2100 -70 2100 -90 {}
C {devices/lab_pin.sym} 2100 -90 0 1 {name=l126 sig_type=std_logic lab=VDD}
N 2100 -10 2100 10 {}
C {devices/lab_pin.sym} 2100 10 0 1 {name=l127 sig_type=std_logic lab=P_ENABLE}
N 2100 -40 2180 -40 {}
C {devices/lab_pin.sym} 2180 -40 0 1 {name=l128 sig_type=std_logic lab=VDD}
T {parallel leg, same as the inverter} 2250 -48 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2080 120 0 0 {name=M33 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2060 120 0 0 {name=l129 sig_type=std_logic lab=tm1_b}
N 2100 90 2100 70 {}
C {devices/lab_pin.sym} 2100 70 0 1 {name=l130 sig_type=std_logic lab=P_ENABLE}
N 2100 150 2100 170 {}
C {devices/lab_pin.sym} 2100 170 0 1 {name=l131 sig_type=std_logic lab=p_enable_mid}
N 2100 120 2180 120 {}
C {devices/lab_pin.sym} 2180 120 0 1 {name=l132 sig_type=std_logic lab=VSS}
T {series pair, 2 um matches the inverter drive} 2250 112 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2080 280 0 0 {name=M34 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2060 280 0 0 {name=l133 sig_type=std_logic lab=tm0_buf}
N 2100 250 2100 230 {}
C {devices/lab_pin.sym} 2100 230 0 1 {name=l134 sig_type=std_logic lab=p_enable_mid}
N 2100 310 2100 330 {}
C {devices/lab_pin.sym} 2100 330 0 1 {name=l135 sig_type=std_logic lab=VSS}
N 2100 280 2180 280 {}
C {devices/lab_pin.sym} 2180 280 0 1 {name=l136 sig_type=std_logic lab=VSS}
T {series pair, 2 um matches the inverter drive} 2250 272 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 -200 0 0 {name=M35 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2580 -200 0 0 {name=l137 sig_type=std_logic lab=P_ENABLE}
N 2620 -230 2620 -250 {}
C {devices/lab_pin.sym} 2620 -250 0 1 {name=l138 sig_type=std_logic lab=VDD}
N 2620 -170 2620 -150 {}
C {devices/lab_pin.sym} 2620 -150 0 1 {name=l139 sig_type=std_logic lab=P_DISABLE}
N 2620 -200 2700 -200 {}
C {devices/lab_pin.sym} 2700 -200 0 1 {name=l140 sig_type=std_logic lab=VDD}
T {2 um puts the trip point near mid-rail} 2770 -208 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 -40 0 0 {name=M36 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2580 -40 0 0 {name=l141 sig_type=std_logic lab=P_ENABLE}
N 2620 -70 2620 -90 {}
C {devices/lab_pin.sym} 2620 -90 0 1 {name=l142 sig_type=std_logic lab=P_DISABLE}
N 2620 -10 2620 10 {}
C {devices/lab_pin.sym} 2620 10 0 1 {name=l143 sig_type=std_logic lab=VSS}
N 2620 -40 2700 -40 {}
C {devices/lab_pin.sym} 2700 -40 0 1 {name=l144 sig_type=std_logic lab=VSS}
T {1 um, length set by the full-rail gate} 2770 -48 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2080 600 0 0 {name=M37 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2060 600 0 0 {name=l145 sig_type=std_logic lab=tm1_buf}
N 2100 570 2100 550 {}
C {devices/lab_pin.sym} 2100 550 0 1 {name=l146 sig_type=std_logic lab=VDD}
N 2100 630 2100 650 {}
C {devices/lab_pin.sym} 2100 650 0 1 {name=l147 sig_type=std_logic lab=n_enable}
N 2100 600 2180 600 {}
C {devices/lab_pin.sym} 2180 600 0 1 {name=l148 sig_type=std_logic lab=VDD}
T {parallel leg, same as the inverter} 2250 592 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2080 760 0 0 {name=M38 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2060 760 0 0 {name=l149 sig_type=std_logic lab=tm0_b}
N 2100 730 2100 710 {}
C {devices/lab_pin.sym} 2100 710 0 1 {name=l150 sig_type=std_logic lab=VDD}
N 2100 790 2100 810 {}
C {devices/lab_pin.sym} 2100 810 0 1 {name=l151 sig_type=std_logic lab=n_enable}
N 2100 760 2180 760 {}
C {devices/lab_pin.sym} 2180 760 0 1 {name=l152 sig_type=std_logic lab=VDD}
T {parallel leg, same as the inverter} 2250 752 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2080 920 0 0 {name=M39 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2060 920 0 0 {name=l153 sig_type=std_logic lab=tm1_buf}
N 2100 890 2100 870 {}
C {devices/lab_pin.sym} 2100 870 0 1 {name=l154 sig_type=std_logic lab=n_enable}
N 2100 950 2100 970 {}
C {devices/lab_pin.sym} 2100 970 0 1 {name=l155 sig_type=std_logic lab=n_enable_mid}
N 2100 920 2180 920 {}
C {devices/lab_pin.sym} 2180 920 0 1 {name=l156 sig_type=std_logic lab=VSS}
T {series pair, 2 um matches the inverter drive} 2250 912 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2080 1080 0 0 {name=M40 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2060 1080 0 0 {name=l157 sig_type=std_logic lab=tm0_b}
N 2100 1050 2100 1030 {}
C {devices/lab_pin.sym} 2100 1030 0 1 {name=l158 sig_type=std_logic lab=n_enable_mid}
N 2100 1110 2100 1130 {}
C {devices/lab_pin.sym} 2100 1130 0 1 {name=l159 sig_type=std_logic lab=VSS}
N 2100 1080 2180 1080 {}
C {devices/lab_pin.sym} 2180 1080 0 1 {name=l160 sig_type=std_logic lab=VSS}
T {series pair, 2 um matches the inverter drive} 2250 1072 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 600 0 0 {name=M41 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2580 600 0 0 {name=l161 sig_type=std_logic lab=n_enable}
N 2620 570 2620 550 {}
C {devices/lab_pin.sym} 2620 550 0 1 {name=l162 sig_type=std_logic lab=VDD}
N 2620 630 2620 650 {}
C {devices/lab_pin.sym} 2620 650 0 1 {name=l163 sig_type=std_logic lab=n_disable}
N 2620 600 2700 600 {}
C {devices/lab_pin.sym} 2700 600 0 1 {name=l164 sig_type=std_logic lab=VDD}
T {2 um puts the trip point near mid-rail} 2770 592 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 760 0 0 {name=M42 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2580 760 0 0 {name=l165 sig_type=std_logic lab=n_enable}
N 2620 730 2620 710 {}
C {devices/lab_pin.sym} 2620 710 0 1 {name=l166 sig_type=std_logic lab=n_disable}
N 2620 790 2620 810 {}
C {devices/lab_pin.sym} 2620 810 0 1 {name=l167 sig_type=std_logic lab=VSS}
N 2620 760 2700 760 {}
C {devices/lab_pin.sym} 2700 760 0 1 {name=l168 sig_type=std_logic lab=VSS}
T {1 um, length set by the full-rail gate} 2770 752 0 0 0.2 0.2 {}
T {feedback select} 3160 -1100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3220 -1000 0 0 {name=M43 l=0.6u w=24u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3200 -1000 0 0 {name=l169 sig_type=std_logic lab=normal}
N 3240 -1030 3240 -1050 {}
C {devices/lab_pin.sym} 3240 -1050 0 1 {name=l170 sig_type=std_logic lab=IM}
N 3240 -970 3240 -950 {}
C {devices/lab_pin.sym} 3240 -950 0 1 {name=l171 sig_type=std_logic lab=TAP}
N 3240 -1000 3320 -1000 {}
C {devices/lab_pin.sym} 3320 -1000 0 1 {name=l172 sig_type=std_logic lab=VSS}
T {24 um, three times the first cut, whose 1.4 kOhm cost buffer margin} 3390 -1008 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3220 -840 0 0 {name=M44 l=0.5u w=48u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3200 -840 0 0 {name=l173 sig_type=std_logic lab=normal_b}
N 3240 -870 3240 -890 {}
C {devices/lab_pin.sym} 3240 -890 0 1 {name=l174 sig_type=std_logic lab=TAP}
N 3240 -810 3240 -790 {}
C {devices/lab_pin.sym} 3240 -790 0 1 {name=l175 sig_type=std_logic lab=IM}
N 3240 -840 3320 -840 {}
C {devices/lab_pin.sym} 3320 -840 0 1 {name=l176 sig_type=std_logic lab=VDD}
T {48 um, twice n for the lower hole mobility} 3390 -848 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3220 -680 0 0 {name=M45 l=0.6u w=24u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3200 -680 0 0 {name=l177 sig_type=std_logic lab=normal_b}
N 3240 -710 3240 -730 {}
C {devices/lab_pin.sym} 3240 -730 0 1 {name=l178 sig_type=std_logic lab=IM}
N 3240 -650 3240 -630 {}
C {devices/lab_pin.sym} 3240 -630 0 1 {name=l179 sig_type=std_logic lab=OUT}
N 3240 -680 3320 -680 {}
C {devices/lab_pin.sym} 3320 -680 0 1 {name=l180 sig_type=std_logic lab=VSS}
T {24 um, three times the first cut, whose 1.4 kOhm cost buffer margin} 3390 -688 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3220 -520 0 0 {name=M46 l=0.5u w=48u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3200 -520 0 0 {name=l181 sig_type=std_logic lab=normal}
N 3240 -550 3240 -570 {}
C {devices/lab_pin.sym} 3240 -570 0 1 {name=l182 sig_type=std_logic lab=OUT}
N 3240 -490 3240 -470 {}
C {devices/lab_pin.sym} 3240 -470 0 1 {name=l183 sig_type=std_logic lab=IM}
N 3240 -520 3320 -520 {}
C {devices/lab_pin.sym} 3320 -520 0 1 {name=l184 sig_type=std_logic lab=VDD}
T {48 um, twice n for the lower hole mobility} 3390 -528 0 0 0.2 0.2 {}
T {tail disable} 3160 -320 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3220 -200 0 0 {name=M47 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3200 -200 0 0 {name=l185 sig_type=std_logic lab=n_enable}
N 3240 -230 3240 -250 {}
C {devices/lab_pin.sym} 3240 -250 0 1 {name=l186 sig_type=std_logic lab=VBN_TAIL}
N 3240 -170 3240 -150 {}
C {devices/lab_pin.sym} 3240 -150 0 1 {name=l187 sig_type=std_logic lab=VBN_IN}
N 3240 -200 3320 -200 {}
C {devices/lab_pin.sym} 3320 -200 0 1 {name=l188 sig_type=std_logic lab=VSS}
T {2 um, the tail gate line is capacitive only} 3390 -208 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3220 -40 0 0 {name=M48 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3200 -40 0 0 {name=l189 sig_type=std_logic lab=n_disable}
N 3240 -70 3240 -90 {}
C {devices/lab_pin.sym} 3240 -90 0 1 {name=l190 sig_type=std_logic lab=VBN_IN}
N 3240 -10 3240 10 {}
C {devices/lab_pin.sym} 3240 10 0 1 {name=l191 sig_type=std_logic lab=VBN_TAIL}
N 3240 -40 3320 -40 {}
C {devices/lab_pin.sym} 3320 -40 0 1 {name=l192 sig_type=std_logic lab=VDD}
T {2 um, the tail gate line is capacitive only} 3390 -48 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3220 120 0 0 {name=M49 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3200 120 0 0 {name=l193 sig_type=std_logic lab=n_disable}
N 3240 90 3240 70 {}
C {devices/lab_pin.sym} 3240 70 0 1 {name=l194 sig_type=std_logic lab=VBN_TAIL}
N 3240 150 3240 170 {}
C {devices/lab_pin.sym} 3240 170 0 1 {name=l195 sig_type=std_logic lab=VSS}
N 3240 120 3320 120 {}
C {devices/lab_pin.sym} 3320 120 0 1 {name=l196 sig_type=std_logic lab=VSS}
T {holds the idle gate line at VSS, no dc load} 3390 112 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3220 280 0 0 {name=M50 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3200 280 0 0 {name=l197 sig_type=std_logic lab=P_ENABLE}
N 3240 250 3240 230 {}
C {devices/lab_pin.sym} 3240 230 0 1 {name=l198 sig_type=std_logic lab=VBP_TAIL}
N 3240 310 3240 330 {}
C {devices/lab_pin.sym} 3240 330 0 1 {name=l199 sig_type=std_logic lab=VBP_IN}
N 3240 280 3320 280 {}
C {devices/lab_pin.sym} 3320 280 0 1 {name=l200 sig_type=std_logic lab=VSS}
T {2 um, the tail gate line is capacitive only} 3390 272 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3220 440 0 0 {name=M51 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3200 440 0 0 {name=l201 sig_type=std_logic lab=P_DISABLE}
N 3240 410 3240 390 {}
C {devices/lab_pin.sym} 3240 390 0 1 {name=l202 sig_type=std_logic lab=VBP_IN}
N 3240 470 3240 490 {}
C {devices/lab_pin.sym} 3240 490 0 1 {name=l203 sig_type=std_logic lab=VBP_TAIL}
N 3240 440 3320 440 {}
C {devices/lab_pin.sym} 3320 440 0 1 {name=l204 sig_type=std_logic lab=VDD}
T {2 um, the tail gate line is capacitive only} 3390 432 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3220 600 0 0 {name=M52 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3200 600 0 0 {name=l205 sig_type=std_logic lab=P_ENABLE}
N 3240 570 3240 550 {}
C {devices/lab_pin.sym} 3240 550 0 1 {name=l206 sig_type=std_logic lab=VDD}
N 3240 630 3240 650 {}
C {devices/lab_pin.sym} 3240 650 0 1 {name=l207 sig_type=std_logic lab=VBP_TAIL}
N 3240 600 3320 600 {}
C {devices/lab_pin.sym} 3320 600 0 1 {name=l208 sig_type=std_logic lab=VDD}
T {holds the idle gate line at VDD, no dc load} 3390 592 0 0 0.2 0.2 {}
T {test pin} 3780 -1100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3840 -1000 0 0 {name=M53 l=0.6u w=16u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3820 -1000 0 0 {name=l209 sig_type=std_logic lab=tm0_buf}
N 3860 -1030 3860 -1050 {}
C {devices/lab_pin.sym} 3860 -1050 0 1 {name=l210 sig_type=std_logic lab=ATEST}
N 3860 -970 3860 -950 {}
C {devices/lab_pin.sym} 3860 -950 0 1 {name=l211 sig_type=std_logic lab=ITN}
N 3860 -1000 3940 -1000 {}
C {devices/lab_pin.sym} 3940 -1000 0 1 {name=l212 sig_type=std_logic lab=VSS}
T {16 um keeps the 40 uA drop near 20 mV} 4010 -1008 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3840 -840 0 0 {name=M54 l=0.5u w=32u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3820 -840 0 0 {name=l213 sig_type=std_logic lab=tm0_b}
N 3860 -870 3860 -890 {}
C {devices/lab_pin.sym} 3860 -890 0 1 {name=l214 sig_type=std_logic lab=ITN}
N 3860 -810 3860 -790 {}
C {devices/lab_pin.sym} 3860 -790 0 1 {name=l215 sig_type=std_logic lab=ATEST}
N 3860 -840 3940 -840 {}
C {devices/lab_pin.sym} 3940 -840 0 1 {name=l216 sig_type=std_logic lab=VDD}
T {32 um, twice n for the lower hole mobility} 4010 -848 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3840 -680 0 0 {name=M55 l=0.6u w=16u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3820 -680 0 0 {name=l217 sig_type=std_logic lab=n_disable}
N 3860 -710 3860 -730 {}
C {devices/lab_pin.sym} 3860 -730 0 1 {name=l218 sig_type=std_logic lab=ATEST}
N 3860 -650 3860 -630 {}
C {devices/lab_pin.sym} 3860 -630 0 1 {name=l219 sig_type=std_logic lab=ITP}
N 3860 -680 3940 -680 {}
C {devices/lab_pin.sym} 3940 -680 0 1 {name=l220 sig_type=std_logic lab=VSS}
T {16 um keeps the 40 uA drop near 20 mV} 4010 -688 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3840 -520 0 0 {name=M56 l=0.5u w=32u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3820 -520 0 0 {name=l221 sig_type=std_logic lab=n_enable}
N 3860 -550 3860 -570 {}
C {devices/lab_pin.sym} 3860 -570 0 1 {name=l222 sig_type=std_logic lab=ITP}
N 3860 -490 3860 -470 {}
C {devices/lab_pin.sym} 3860 -470 0 1 {name=l223 sig_type=std_logic lab=ATEST}
N 3860 -520 3940 -520 {}
C {devices/lab_pin.sym} 3940 -520 0 1 {name=l224 sig_type=std_logic lab=VDD}
T {32 um, twice n for the lower hole mobility} 4010 -528 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3840 -360 0 0 {name=M57 l=0.6u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3820 -360 0 0 {name=l225 sig_type=std_logic lab=tm0_b}
N 3860 -390 3860 -410 {}
C {devices/lab_pin.sym} 3860 -410 0 1 {name=l226 sig_type=std_logic lab=ITN}
N 3860 -330 3860 -310 {}
C {devices/lab_pin.sym} 3860 -310 0 1 {name=l227 sig_type=std_logic lab=VSS}
N 3860 -360 3940 -360 {}
C {devices/lab_pin.sym} 3940 -360 0 1 {name=l228 sig_type=std_logic lab=VSS}
T {holds the unselected n copy at VSS} 4010 -368 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3840 -200 0 0 {name=M58 l=0.5u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3820 -200 0 0 {name=l229 sig_type=std_logic lab=n_disable}
N 3860 -230 3860 -250 {}
C {devices/lab_pin.sym} 3860 -250 0 1 {name=l230 sig_type=std_logic lab=VDD}
N 3860 -170 3860 -150 {}
C {devices/lab_pin.sym} 3860 -150 0 1 {name=l231 sig_type=std_logic lab=ITP}
N 3860 -200 3940 -200 {}
C {devices/lab_pin.sym} 3940 -200 0 1 {name=l232 sig_type=std_logic lab=VDD}
T {holds the unselected p copy at VDD} 4010 -208 0 0 0.2 0.2 {}
T {wire loads} 3780 0 0 0 0.3 0.3 {}
C {devices/capa.sym} 3840 120 0 0 {name=C1 m=1 value=5f lvs_ignore=open}
N 3840 90 3840 70 {}
C {devices/lab_pin.sym} 3840 70 0 1 {name=l233 sig_type=std_logic lab=tm1_b}
N 3840 150 3840 170 {}
C {devices/lab_pin.sym} 3840 170 0 1 {name=l234 sig_type=std_logic lab=VSS}
T {decoder local} 3910 112 0 0 0.2 0.2 {}
C {devices/capa.sym} 4360 120 0 0 {name=C2 m=1 value=10f lvs_ignore=open}
N 4360 90 4360 70 {}
C {devices/lab_pin.sym} 4360 70 0 1 {name=l235 sig_type=std_logic lab=tm1_buf}
N 4360 150 4360 170 {}
C {devices/lab_pin.sym} 4360 170 0 1 {name=l236 sig_type=std_logic lab=VSS}
T {runs to both decode rows} 4430 112 0 0 0.2 0.2 {}
C {devices/capa.sym} 3840 320 0 0 {name=C3 m=1 value=15f lvs_ignore=open}
N 3840 290 3840 270 {}
C {devices/lab_pin.sym} 3840 270 0 1 {name=l237 sig_type=std_logic lab=tm0_b}
N 3840 350 3840 370 {}
C {devices/lab_pin.sym} 3840 370 0 1 {name=l238 sig_type=std_logic lab=VSS}
T {runs to decode and test-pin gates} 3910 312 0 0 0.2 0.2 {}
C {devices/capa.sym} 4360 320 0 0 {name=C4 m=1 value=15f lvs_ignore=open}
N 4360 290 4360 270 {}
C {devices/lab_pin.sym} 4360 270 0 1 {name=l239 sig_type=std_logic lab=tm0_buf}
N 4360 350 4360 370 {}
C {devices/lab_pin.sym} 4360 370 0 1 {name=l240 sig_type=std_logic lab=VSS}
T {runs to decode and test-pin gates} 4430 312 0 0 0.2 0.2 {}
C {devices/capa.sym} 3840 520 0 0 {name=C5 m=1 value=10f lvs_ignore=open}
N 3840 490 3840 470 {}
C {devices/lab_pin.sym} 3840 470 0 1 {name=l241 sig_type=std_logic lab=normal}
N 3840 550 3840 570 {}
C {devices/lab_pin.sym} 3840 570 0 1 {name=l242 sig_type=std_logic lab=VSS}
T {runs to the feedback gates} 3910 512 0 0 0.2 0.2 {}
C {devices/capa.sym} 4360 520 0 0 {name=C6 m=1 value=10f lvs_ignore=open}
N 4360 490 4360 470 {}
C {devices/lab_pin.sym} 4360 470 0 1 {name=l243 sig_type=std_logic lab=normal_b}
N 4360 550 4360 570 {}
C {devices/lab_pin.sym} 4360 570 0 1 {name=l244 sig_type=std_logic lab=VSS}
T {runs to the feedback gates} 4430 512 0 0 0.2 0.2 {}
C {devices/capa.sym} 3840 720 0 0 {name=C7 m=1 value=10f lvs_ignore=open}
N 3840 690 3840 670 {}
C {devices/lab_pin.sym} 3840 670 0 1 {name=l245 sig_type=std_logic lab=P_ENABLE}
N 3840 750 3840 770 {}
C {devices/lab_pin.sym} 3840 770 0 1 {name=l246 sig_type=std_logic lab=VSS}
T {runs to the p tail switches} 3910 712 0 0 0.2 0.2 {}
C {devices/capa.sym} 4360 720 0 0 {name=C8 m=1 value=10f lvs_ignore=open}
N 4360 690 4360 670 {}
C {devices/lab_pin.sym} 4360 670 0 1 {name=l247 sig_type=std_logic lab=P_DISABLE}
N 4360 750 4360 770 {}
C {devices/lab_pin.sym} 4360 770 0 1 {name=l248 sig_type=std_logic lab=VSS}
T {runs to the p tail switches} 4430 712 0 0 0.2 0.2 {}
C {devices/capa.sym} 3840 920 0 0 {name=C9 m=1 value=15f lvs_ignore=open}
N 3840 890 3840 870 {}
C {devices/lab_pin.sym} 3840 870 0 1 {name=l249 sig_type=std_logic lab=n_enable}
N 3840 950 3840 970 {}
C {devices/lab_pin.sym} 3840 970 0 1 {name=l250 sig_type=std_logic lab=VSS}
T {runs to the n tail and test-pin gates} 3910 912 0 0 0.2 0.2 {}
C {devices/capa.sym} 4360 920 0 0 {name=C10 m=1 value=15f lvs_ignore=open}
N 4360 890 4360 870 {}
C {devices/lab_pin.sym} 4360 870 0 1 {name=l251 sig_type=std_logic lab=n_disable}
N 4360 950 4360 970 {}
C {devices/lab_pin.sym} 4360 970 0 1 {name=l252 sig_type=std_logic lab=VSS}
T {runs to the n tail and test-pin gates} 4430 912 0 0 0.2 0.2 {}
T {written by xschem/draw_mux_network.py, change the script and run it again} -900 -1300 0 0 0.3 0.3 {}
