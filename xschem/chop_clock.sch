v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pull-downs} -20 720 0 0 0.3 0.3 {}
T {input buffers} 760 -180 0 0 0.3 0.3 {}
T {eight 0.3 um by 10 um in series limit the
pin current to 0.6 to 2.3 uA over the corners} 0 1660 0 0 0.2 0.2 {}
T {2 um puts the trip
point near mid-rail} 1310 -25 0 0 0.2 0.2 {}
T {1 um, length set by
the full-rail gate} 1310 95 0 0 0.2 0.2 {}
T {2 um puts the trip
point near mid-rail} 910 495 0 0 0.2 0.2 {}
T {1 um, length set by
the full-rail gate} 910 615 0 0 0.2 0.2 {}
T {2 um puts the trip
point near mid-rail} 1310 495 0 0 0.2 0.2 {}
T {1 um, length set by
the full-rail gate} 1310 615 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 -100 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -60 0 1 {name=p2 lab=VSS}
C {devices/iopin.sym} -400 60 0 1 {name=p3 lab=CHOP}
C {devices/iopin.sym} -400 580 0 1 {name=p4 lab=CLK}
N 120 800 120 830 {}
N 0 860 80 860 {}
N 120 860 140 860 {}
N 120 890 120 930 {}
N 0 960 80 960 {}
N 120 960 140 960 {}
N 120 990 120 1030 {}
N 0 1060 80 1060 {}
N 120 1060 140 1060 {}
N 120 1090 120 1130 {}
N 0 1160 80 1160 {}
N 120 1160 140 1160 {}
N 120 1190 120 1230 {}
N 0 1260 80 1260 {}
N 120 1260 140 1260 {}
N 120 1290 120 1330 {}
N 0 1360 80 1360 {}
N 120 1360 140 1360 {}
N 120 1390 120 1430 {}
N 0 1460 80 1460 {}
N 120 1460 140 1460 {}
N 120 1490 120 1530 {}
N 0 1560 80 1560 {}
N 120 1560 140 1560 {}
N 0 1460 0 1560 {}
N 140 1560 140 1620 {}
N 120 1590 120 1620 {}
N 120 1620 140 1620 {}
N 520 800 520 830 {}
N 400 860 480 860 {}
N 520 860 540 860 {}
N 520 890 520 930 {}
N 400 960 480 960 {}
N 520 960 540 960 {}
N 520 990 520 1030 {}
N 400 1060 480 1060 {}
N 520 1060 540 1060 {}
N 520 1090 520 1130 {}
N 400 1160 480 1160 {}
N 520 1160 540 1160 {}
N 520 1190 520 1230 {}
N 400 1260 480 1260 {}
N 520 1260 540 1260 {}
N 520 1290 520 1330 {}
N 400 1360 480 1360 {}
N 520 1360 540 1360 {}
N 520 1390 520 1430 {}
N 400 1460 480 1460 {}
N 520 1460 540 1460 {}
N 520 1490 520 1530 {}
N 400 1560 480 1560 {}
N 520 1560 540 1560 {}
N 400 1460 400 1560 {}
N 540 1560 540 1620 {}
N 520 1590 520 1620 {}
N 520 1620 540 1620 {}
N -400 60 760 60 {}
N 820 60 1160 60 {}
N 1220 -60 1220 -30 {}
N 1220 -60 1240 -60 {}
N 1220 0 1240 0 {}
N 1240 -60 1240 0 {}
N 1220 60 1220 90 {}
N 1220 150 1220 180 {}
N 1220 180 1240 180 {}
N 1220 120 1240 120 {}
N 1240 120 1240 180 {}
N 1160 0 1180 0 {}
N 1160 60 1160 120 {}
N 1160 120 1180 120 {}
N 1220 60 1300 60 {}
N -400 580 760 580 {}
N 820 460 820 490 {}
N 820 460 840 460 {}
N 820 520 840 520 {}
N 840 460 840 520 {}
N 820 580 820 610 {}
N 820 670 820 700 {}
N 820 700 840 700 {}
N 820 640 840 640 {}
N 840 640 840 700 {}
N 760 520 780 520 {}
N 760 580 760 640 {}
N 760 640 780 640 {}
N 820 580 1160 580 {}
N 1220 460 1220 490 {}
N 1220 460 1240 460 {}
N 1220 520 1240 520 {}
N 1240 460 1240 520 {}
N 1220 580 1220 610 {}
N 1220 670 1220 700 {}
N 1220 700 1240 700 {}
N 1220 640 1240 640 {}
N 1240 640 1240 700 {}
N 1160 520 1180 520 {}
N 1160 580 1160 640 {}
N 1160 640 1180 640 {}
N 1220 580 1300 580 {}
N 0 800 0 860 {}
N 0 860 0 960 {}
N 140 860 140 960 {}
N 0 960 0 1060 {}
N 140 960 140 1060 {}
N 0 1060 0 1160 {}
N 140 1060 140 1160 {}
N 0 1160 0 1260 {}
N 140 1160 140 1260 {}
N 0 1260 0 1360 {}
N 140 1260 140 1360 {}
N 0 1360 0 1460 {}
N 140 1360 140 1460 {}
N 140 1460 140 1560 {}
N 80 1620 120 1620 {}
N 400 800 400 860 {}
N 400 860 400 960 {}
N 540 860 540 960 {}
N 400 960 400 1060 {}
N 540 960 540 1060 {}
N 400 1060 400 1160 {}
N 540 1060 540 1160 {}
N 400 1160 400 1260 {}
N 540 1160 540 1260 {}
N 400 1260 400 1360 {}
N 540 1260 540 1360 {}
N 400 1360 400 1460 {}
N 540 1360 540 1460 {}
N 540 1460 540 1560 {}
N 480 1620 520 1620 {}
N 760 0 760 60 {}
N 1160 0 1160 60 {}
N 1180 -60 1220 -60 {}
N 1180 180 1220 180 {}
N 1220 30 1220 60 {}
N 760 520 760 580 {}
N 780 460 820 460 {}
N 780 700 820 700 {}
N 820 550 820 580 {}
N 1160 520 1160 580 {}
N 1180 460 1220 460 {}
N 1180 700 1220 700 {}
N 1220 550 1220 580 {}
C {devices/lab_pin.sym} 120 800 0 1 {name=l1 lab=CHOP}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 860 0 0 {name=M1 l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 120 910 0 0 {name=l2 lab=chop_pull1}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 960 0 0 {name=M2 l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 120 1010 0 0 {name=l3 lab=chop_pull2}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 1060 0 0 {name=M3 l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 120 1110 0 0 {name=l4 lab=chop_pull3}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 1160 0 0 {name=M4 l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 120 1210 0 0 {name=l5 lab=chop_pull4}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 1260 0 0 {name=M5 l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 120 1310 0 0 {name=l6 lab=chop_pull5}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 1360 0 0 {name=M6 l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 120 1410 0 0 {name=l7 lab=chop_pull6}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 1460 0 0 {name=M7 l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 120 1510 0 0 {name=l8 lab=chop_pull7}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 1560 0 0 {name=M8 l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 0 800 0 0 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 80 1620 0 0 {name=l10 lab=VSS}
C {devices/lab_pin.sym} 520 800 0 1 {name=l11 lab=CLK}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 860 0 0 {name=M9 l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 910 0 0 {name=l12 lab=clk_pull1}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 960 0 0 {name=M10 l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 1010 0 0 {name=l13 lab=clk_pull2}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 1060 0 0 {name=M11 l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 1110 0 0 {name=l14 lab=clk_pull3}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 1160 0 0 {name=M12 l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 1210 0 0 {name=l15 lab=clk_pull4}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 1260 0 0 {name=M13 l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 1310 0 0 {name=l16 lab=clk_pull5}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 1360 0 0 {name=M14 l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 1410 0 0 {name=l17 lab=clk_pull6}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 1460 0 0 {name=M15 l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 1510 0 0 {name=l18 lab=clk_pull7}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 1560 0 0 {name=M16 l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 400 800 0 0 {name=l19 lab=VDD}
C {devices/lab_pin.sym} 480 1620 0 0 {name=l20 lab=VSS}
C {devices/lab_wire.sym} 990 60 0 0 {name=l23 lab=chop_b}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=M19 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 120 0 0 {name=M20 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1180 -60 0 0 {name=l24 lab=VDD}
C {devices/lab_pin.sym} 1180 180 0 0 {name=l25 lab=VSS}
C {devices/lab_pin.sym} 1300 60 0 1 {name=l26 lab=chop_buf}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 520 0 0 {name=M21 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 640 0 0 {name=M22 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 780 460 0 0 {name=l27 lab=VDD}
C {devices/lab_pin.sym} 780 700 0 0 {name=l28 lab=VSS}
C {devices/lab_wire.sym} 990 580 0 0 {name=l29 lab=clk_b}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 520 0 0 {name=M23 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 640 0 0 {name=M24 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1180 460 0 0 {name=l30 lab=VDD}
C {devices/lab_pin.sym} 1180 700 0 0 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 1300 580 0 1 {name=l32 lab=clk_buf}

T {master, open while CLK is low} 1800 -180 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 0 0 0 {name=M25 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1820 -30 1820 -50 {}
C {devices/lab_pin.sym} 1820 -50 0 1 {name=l_3 lab=slave}
N 1820 30 1820 50 {}
C {devices/lab_pin.sym} 1820 50 0 1 {name=l_5 lab=master}
N 1780 0 1760 0 {}
C {devices/lab_pin.sym} 1760 0 0 0 {name=l_7 lab=clk_b}
N 1820 0 1840 0 {}
C {devices/lab_pin.sym} 1840 0 0 1 {name=l_9 lab=VSS}
T {1 um, passes the slave state
to the master with CLK low} 1910 -25 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 200 0 0 {name=M26 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1820 170 1820 150 {}
C {devices/lab_pin.sym} 1820 150 0 1 {name=l_13 lab=master}
N 1820 230 1820 250 {}
C {devices/lab_pin.sym} 1820 250 0 1 {name=l_15 lab=slave}
N 1780 200 1760 200 {}
C {devices/lab_pin.sym} 1760 200 0 0 {name=l_17 lab=clk_buf}
N 1820 200 1840 200 {}
C {devices/lab_pin.sym} 1840 200 0 1 {name=l_19 lab=VDD}
T {2 um, the p half of the gate} 1910 175 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 400 0 0 {name=M27 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1820 370 1820 350 {}
C {devices/lab_pin.sym} 1820 350 0 1 {name=l_23 lab=VDD}
N 1820 430 1820 450 {}
C {devices/lab_pin.sym} 1820 450 0 1 {name=l_25 lab=master_b}
N 1780 400 1760 400 {}
C {devices/lab_pin.sym} 1760 400 0 0 {name=l_27 lab=master}
N 1820 400 1840 400 {}
C {devices/lab_pin.sym} 1840 400 0 1 {name=l_29 lab=VDD}
T {2 um, NAND pull-ups in parallel} 1910 375 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 600 0 0 {name=M28 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1820 570 1820 550 {}
C {devices/lab_pin.sym} 1820 550 0 1 {name=l_33 lab=VDD}
N 1820 630 1820 650 {}
C {devices/lab_pin.sym} 1820 650 0 1 {name=l_35 lab=master_b}
N 1780 600 1760 600 {}
C {devices/lab_pin.sym} 1760 600 0 0 {name=l_37 lab=chop_buf}
N 1820 600 1840 600 {}
C {devices/lab_pin.sym} 1840 600 0 1 {name=l_39 lab=VDD}
T {2 um; CHOP low forces master_b
high, the straight phase} 1910 575 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 800 0 0 {name=M29 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1820 770 1820 750 {}
C {devices/lab_pin.sym} 1820 750 0 1 {name=l_43 lab=master_b}
N 1820 830 1820 850 {}
C {devices/lab_pin.sym} 1820 850 0 1 {name=l_45 lab=master_and}
N 1780 800 1760 800 {}
C {devices/lab_pin.sym} 1760 800 0 0 {name=l_47 lab=master}
N 1820 800 1840 800 {}
C {devices/lab_pin.sym} 1840 800 0 1 {name=l_49 lab=VSS}
T {2 um in series, as strong
as one 1 um n} 1910 775 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 1000 0 0 {name=M30 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1820 970 1820 950 {}
C {devices/lab_pin.sym} 1820 950 0 1 {name=l_53 lab=master_and}
N 1820 1030 1820 1050 {}
C {devices/lab_pin.sym} 1820 1050 0 1 {name=l_55 lab=VSS}
N 1780 1000 1760 1000 {}
C {devices/lab_pin.sym} 1760 1000 0 0 {name=l_57 lab=chop_buf}
N 1820 1000 1840 1000 {}
C {devices/lab_pin.sym} 1840 1000 0 1 {name=l_59 lab=VSS}
T {2 um in series} 1910 975 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 0 0 0 {name=M31 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2420 -30 2420 -50 {}
C {devices/lab_pin.sym} 2420 -50 0 1 {name=l_63 lab=VDD}
N 2420 30 2420 50 {}
C {devices/lab_pin.sym} 2420 50 0 1 {name=l_65 lab=master_keep_p}
N 2380 0 2360 0 {}
C {devices/lab_pin.sym} 2360 0 0 0 {name=l_67 lab=master_b}
N 2420 0 2440 0 {}
C {devices/lab_pin.sym} 2440 0 0 1 {name=l_69 lab=VDD}
T {1 um keeper, on only with CLK
high, so the gate never fights it} 2510 -25 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 200 0 0 {name=M32 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2420 170 2420 150 {}
C {devices/lab_pin.sym} 2420 150 0 1 {name=l_73 lab=master_keep_p}
N 2420 230 2420 250 {}
C {devices/lab_pin.sym} 2420 250 0 1 {name=l_75 lab=master}
N 2380 200 2360 200 {}
C {devices/lab_pin.sym} 2360 200 0 0 {name=l_77 lab=clk_b}
N 2420 200 2440 200 {}
C {devices/lab_pin.sym} 2440 200 0 1 {name=l_79 lab=VDD}
T {1 um, the keeper clock} 2510 175 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 400 0 0 {name=M33 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2420 370 2420 350 {}
C {devices/lab_pin.sym} 2420 350 0 1 {name=l_83 lab=master}
N 2420 430 2420 450 {}
C {devices/lab_pin.sym} 2420 450 0 1 {name=l_85 lab=master_keep_n}
N 2380 400 2360 400 {}
C {devices/lab_pin.sym} 2360 400 0 0 {name=l_87 lab=clk_buf}
N 2420 400 2440 400 {}
C {devices/lab_pin.sym} 2440 400 0 1 {name=l_89 lab=VSS}
T {0.5 um, the keeper clock} 2510 375 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 600 0 0 {name=M34 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2420 570 2420 550 {}
C {devices/lab_pin.sym} 2420 550 0 1 {name=l_93 lab=master_keep_n}
N 2420 630 2420 650 {}
C {devices/lab_pin.sym} 2420 650 0 1 {name=l_95 lab=VSS}
N 2380 600 2360 600 {}
C {devices/lab_pin.sym} 2360 600 0 0 {name=l_97 lab=master_b}
N 2420 600 2440 600 {}
C {devices/lab_pin.sym} 2440 600 0 1 {name=l_99 lab=VSS}
T {0.5 um keeper} 2510 575 0 0 0.2 0.2 {}
T {slave, open while CLK is high} 3200 -180 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3200 0 0 0 {name=M35 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 3220 -30 3220 -50 {}
C {devices/lab_pin.sym} 3220 -50 0 1 {name=l_104 lab=master_b}
N 3220 30 3220 50 {}
C {devices/lab_pin.sym} 3220 50 0 1 {name=l_106 lab=slave}
N 3180 0 3160 0 {}
C {devices/lab_pin.sym} 3160 0 0 0 {name=l_108 lab=clk_buf}
N 3220 0 3240 0 {}
C {devices/lab_pin.sym} 3240 0 0 1 {name=l_110 lab=VSS}
T {1 um, writes the inverted master
into the slave on the rising edge} 3310 -25 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3200 200 0 0 {name=M36 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 3220 170 3220 150 {}
C {devices/lab_pin.sym} 3220 150 0 1 {name=l_114 lab=slave}
N 3220 230 3220 250 {}
C {devices/lab_pin.sym} 3220 250 0 1 {name=l_116 lab=master_b}
N 3180 200 3160 200 {}
C {devices/lab_pin.sym} 3160 200 0 0 {name=l_118 lab=clk_b}
N 3220 200 3240 200 {}
C {devices/lab_pin.sym} 3240 200 0 1 {name=l_120 lab=VDD}
T {2 um, the p half of the gate} 3310 175 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3200 400 0 0 {name=M37 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 3220 370 3220 350 {}
C {devices/lab_pin.sym} 3220 350 0 1 {name=l_124 lab=VDD}
N 3220 430 3220 450 {}
C {devices/lab_pin.sym} 3220 450 0 1 {name=l_126 lab=state_or}
N 3180 400 3160 400 {}
C {devices/lab_pin.sym} 3160 400 0 0 {name=l_128 lab=slave}
N 3220 400 3240 400 {}
C {devices/lab_pin.sym} 3240 400 0 1 {name=l_130 lab=VDD}
T {2 um, NOR pull-ups in series} 3310 375 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3200 600 0 0 {name=M38 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 3220 570 3220 550 {}
C {devices/lab_pin.sym} 3220 550 0 1 {name=l_134 lab=state_or}
N 3220 630 3220 650 {}
C {devices/lab_pin.sym} 3220 650 0 1 {name=l_136 lab=state}
N 3180 600 3160 600 {}
C {devices/lab_pin.sym} 3160 600 0 0 {name=l_138 lab=chop_b}
N 3220 600 3240 600 {}
C {devices/lab_pin.sym} 3240 600 0 1 {name=l_140 lab=VDD}
T {2 um in series} 3310 575 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3200 800 0 0 {name=M39 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 3220 770 3220 750 {}
C {devices/lab_pin.sym} 3220 750 0 1 {name=l_144 lab=state}
N 3220 830 3220 850 {}
C {devices/lab_pin.sym} 3220 850 0 1 {name=l_146 lab=VSS}
N 3180 800 3160 800 {}
C {devices/lab_pin.sym} 3160 800 0 0 {name=l_148 lab=slave}
N 3220 800 3240 800 {}
C {devices/lab_pin.sym} 3240 800 0 1 {name=l_150 lab=VSS}
T {1 um; state is high in the
crossed phase} 3310 775 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3200 1000 0 0 {name=M40 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 3220 970 3220 950 {}
C {devices/lab_pin.sym} 3220 950 0 1 {name=l_154 lab=state}
N 3220 1030 3220 1050 {}
C {devices/lab_pin.sym} 3220 1050 0 1 {name=l_156 lab=VSS}
N 3180 1000 3160 1000 {}
C {devices/lab_pin.sym} 3160 1000 0 0 {name=l_158 lab=chop_b}
N 3220 1000 3240 1000 {}
C {devices/lab_pin.sym} 3240 1000 0 1 {name=l_160 lab=VSS}
T {1 um; CHOP low pulls state low
at once, CLK running or not} 3310 975 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3800 0 0 0 {name=M41 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 3820 -30 3820 -50 {}
C {devices/lab_pin.sym} 3820 -50 0 1 {name=l_164 lab=VDD}
N 3820 30 3820 50 {}
C {devices/lab_pin.sym} 3820 50 0 1 {name=l_166 lab=slave_keep_p}
N 3780 0 3760 0 {}
C {devices/lab_pin.sym} 3760 0 0 0 {name=l_168 lab=state}
N 3820 0 3840 0 {}
C {devices/lab_pin.sym} 3840 0 0 1 {name=l_170 lab=VDD}
T {2 um keeper, on only with CLK low,
so the gate never fights it} 3910 -25 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3800 200 0 0 {name=M42 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 3820 170 3820 150 {}
C {devices/lab_pin.sym} 3820 150 0 1 {name=l_174 lab=slave_keep_p}
N 3820 230 3820 250 {}
C {devices/lab_pin.sym} 3820 250 0 1 {name=l_176 lab=slave}
N 3780 200 3760 200 {}
C {devices/lab_pin.sym} 3760 200 0 0 {name=l_178 lab=clk_buf}
N 3820 200 3840 200 {}
C {devices/lab_pin.sym} 3840 200 0 1 {name=l_180 lab=VDD}
T {2 um, the keeper clock} 3910 175 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3800 400 0 0 {name=M43 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 3820 370 3820 350 {}
C {devices/lab_pin.sym} 3820 350 0 1 {name=l_184 lab=slave}
N 3820 430 3820 450 {}
C {devices/lab_pin.sym} 3820 450 0 1 {name=l_186 lab=slave_keep_n}
N 3780 400 3760 400 {}
C {devices/lab_pin.sym} 3760 400 0 0 {name=l_188 lab=clk_b}
N 3820 400 3840 400 {}
C {devices/lab_pin.sym} 3840 400 0 1 {name=l_190 lab=VSS}
T {0.5 um, the keeper clock} 3910 375 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3800 600 0 0 {name=M44 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 3820 570 3820 550 {}
C {devices/lab_pin.sym} 3820 550 0 1 {name=l_194 lab=slave_keep_n}
N 3820 630 3820 650 {}
C {devices/lab_pin.sym} 3820 650 0 1 {name=l_196 lab=VSS}
N 3780 600 3760 600 {}
C {devices/lab_pin.sym} 3760 600 0 0 {name=l_198 lab=state}
N 3820 600 3840 600 {}
C {devices/lab_pin.sym} 3840 600 0 1 {name=l_200 lab=VSS}
T {0.5 um keeper} 3910 575 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3800 800 0 0 {name=M45 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 3820 770 3820 750 {}
C {devices/lab_pin.sym} 3820 750 0 1 {name=l_204 lab=VDD}
N 3820 830 3820 850 {}
C {devices/lab_pin.sym} 3820 850 0 1 {name=l_206 lab=state_b}
N 3780 800 3760 800 {}
C {devices/lab_pin.sym} 3760 800 0 0 {name=l_208 lab=state}
N 3820 800 3840 800 {}
C {devices/lab_pin.sym} 3840 800 0 1 {name=l_210 lab=VDD}
T {2 um puts the trip
point near mid-rail} 3910 775 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3800 1000 0 0 {name=M46 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 3820 970 3820 950 {}
C {devices/lab_pin.sym} 3820 950 0 1 {name=l_214 lab=state_b}
N 3820 1030 3820 1050 {}
C {devices/lab_pin.sym} 3820 1050 0 1 {name=l_216 lab=VSS}
N 3780 1000 3760 1000 {}
C {devices/lab_pin.sym} 3760 1000 0 0 {name=l_218 lab=state}
N 3820 1000 3840 1000 {}
C {devices/lab_pin.sym} 3840 1000 0 1 {name=l_220 lab=VSS}
T {1 um, length set by
the full-rail gate} 3910 975 0 0 0.2 0.2 {}
T {non-overlap: each phase output holds the other low until it has fallen} 4600 -180 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4600 0 0 0 {name=M47 l=0.5u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
N 4620 -30 4620 -50 {}
C {devices/lab_pin.sym} 4620 -50 0 1 {name=l_225 lab=VDD}
N 4620 30 4620 50 {}
C {devices/lab_pin.sym} 4620 50 0 1 {name=l_227 lab=ph1_or}
N 4580 0 4560 0 {}
C {devices/lab_pin.sym} 4560 0 0 0 {name=l_229 lab=PH2}
N 4620 0 4640 0 {}
C {devices/lab_pin.sym} 4640 0 0 1 {name=l_231 lab=VDD}
T {16 um in series: PH1 rises in about
1 ns into the 130 fF of the phase net} 4710 -25 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4600 200 0 0 {name=M48 l=0.5u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
N 4620 170 4620 150 {}
C {devices/lab_pin.sym} 4620 150 0 1 {name=l_235 lab=ph1_or}
N 4620 230 4620 250 {}
C {devices/lab_pin.sym} 4620 250 0 1 {name=l_237 lab=PH1}
N 4580 200 4560 200 {}
C {devices/lab_pin.sym} 4560 200 0 0 {name=l_239 lab=state}
N 4620 200 4640 200 {}
C {devices/lab_pin.sym} 4640 200 0 1 {name=l_241 lab=VDD}
T {16 um in series} 4710 175 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4600 400 0 0 {name=M49 l=0.6u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 4620 370 4620 350 {}
C {devices/lab_pin.sym} 4620 350 0 1 {name=l_245 lab=PH1}
N 4620 430 4620 450 {}
C {devices/lab_pin.sym} 4620 450 0 1 {name=l_247 lab=VSS}
N 4580 400 4560 400 {}
C {devices/lab_pin.sym} 4560 400 0 0 {name=l_249 lab=state}
N 4620 400 4640 400 {}
C {devices/lab_pin.sym} 4640 400 0 1 {name=l_251 lab=VSS}
T {4 um, PH1 falls faster than PH2
rises, which opens the gap} 4710 375 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4600 600 0 0 {name=M50 l=0.6u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 4620 570 4620 550 {}
C {devices/lab_pin.sym} 4620 550 0 1 {name=l_255 lab=PH1}
N 4620 630 4620 650 {}
C {devices/lab_pin.sym} 4620 650 0 1 {name=l_257 lab=VSS}
N 4580 600 4560 600 {}
C {devices/lab_pin.sym} 4560 600 0 0 {name=l_259 lab=PH2}
N 4620 600 4640 600 {}
C {devices/lab_pin.sym} 4640 600 0 1 {name=l_261 lab=VSS}
T {4 um, holds PH1 low while PH2
is above its threshold} 4710 575 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5200 0 0 0 {name=M51 l=0.5u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
N 5220 -30 5220 -50 {}
C {devices/lab_pin.sym} 5220 -50 0 1 {name=l_265 lab=VDD}
N 5220 30 5220 50 {}
C {devices/lab_pin.sym} 5220 50 0 1 {name=l_267 lab=ph2_or}
N 5180 0 5160 0 {}
C {devices/lab_pin.sym} 5160 0 0 0 {name=l_269 lab=PH1}
N 5220 0 5240 0 {}
C {devices/lab_pin.sym} 5240 0 0 1 {name=l_271 lab=VDD}
T {16 um in series, as PH1} 5310 -25 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5200 200 0 0 {name=M52 l=0.5u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
N 5220 170 5220 150 {}
C {devices/lab_pin.sym} 5220 150 0 1 {name=l_275 lab=ph2_or}
N 5220 230 5220 250 {}
C {devices/lab_pin.sym} 5220 250 0 1 {name=l_277 lab=PH2}
N 5180 200 5160 200 {}
C {devices/lab_pin.sym} 5160 200 0 0 {name=l_279 lab=state_b}
N 5220 200 5240 200 {}
C {devices/lab_pin.sym} 5240 200 0 1 {name=l_281 lab=VDD}
T {16 um in series} 5310 175 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 5200 400 0 0 {name=M53 l=0.6u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 5220 370 5220 350 {}
C {devices/lab_pin.sym} 5220 350 0 1 {name=l_285 lab=PH2}
N 5220 430 5220 450 {}
C {devices/lab_pin.sym} 5220 450 0 1 {name=l_287 lab=VSS}
N 5180 400 5160 400 {}
C {devices/lab_pin.sym} 5160 400 0 0 {name=l_289 lab=state_b}
N 5220 400 5240 400 {}
C {devices/lab_pin.sym} 5240 400 0 1 {name=l_291 lab=VSS}
T {4 um, as PH1} 5310 375 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 5200 600 0 0 {name=M54 l=0.6u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 5220 570 5220 550 {}
C {devices/lab_pin.sym} 5220 550 0 1 {name=l_295 lab=PH2}
N 5220 630 5220 650 {}
C {devices/lab_pin.sym} 5220 650 0 1 {name=l_297 lab=VSS}
N 5180 600 5160 600 {}
C {devices/lab_pin.sym} 5160 600 0 0 {name=l_299 lab=PH1}
N 5220 600 5240 600 {}
C {devices/lab_pin.sym} 5240 600 0 1 {name=l_301 lab=VSS}
T {4 um, holds PH2 low while PH1
is above its threshold} 5310 575 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4600 900 0 0 {name=M55 l=0.5u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 4620 870 4620 850 {}
C {devices/lab_pin.sym} 4620 850 0 1 {name=l_305 lab=VDD}
N 4620 930 4620 950 {}
C {devices/lab_pin.sym} 4620 950 0 1 {name=l_307 lab=PH1B}
N 4580 900 4560 900 {}
C {devices/lab_pin.sym} 4560 900 0 0 {name=l_309 lab=PH1}
N 4620 900 4640 900 {}
C {devices/lab_pin.sym} 4640 900 0 1 {name=l_311 lab=VDD}
T {8 um, PH1B follows PH1 within
about 0.2 ns for the demodulators} 4710 875 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4600 1100 0 0 {name=M56 l=0.6u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 4620 1070 4620 1050 {}
C {devices/lab_pin.sym} 4620 1050 0 1 {name=l_315 lab=PH1B}
N 4620 1130 4620 1150 {}
C {devices/lab_pin.sym} 4620 1150 0 1 {name=l_317 lab=VSS}
N 4580 1100 4560 1100 {}
C {devices/lab_pin.sym} 4560 1100 0 0 {name=l_319 lab=PH1}
N 4620 1100 4640 1100 {}
C {devices/lab_pin.sym} 4640 1100 0 1 {name=l_321 lab=VSS}
T {4 um} 4710 1075 0 0 0.2 0.2 {}
C {devices/iopin.sym} 6000 0 0 0 {name=p5 lab=PH1}
N 5940 0 6000 0 {}
C {devices/lab_pin.sym} 5940 0 0 0 {name=l_325 lab=PH1}
C {devices/iopin.sym} 6000 80 0 0 {name=p6 lab=PH1B}
N 5940 80 6000 80 {}
C {devices/lab_pin.sym} 5940 80 0 0 {name=l_328 lab=PH1B}
C {devices/iopin.sym} 6000 160 0 0 {name=p7 lab=PH2}
N 5940 160 6000 160 {}
C {devices/lab_pin.sym} 5940 160 0 0 {name=l_331 lab=PH2}
T {wire loads} 1800 1300 0 0 0.3 0.3 {}
C {devices/capa.sym} 1800 1460 0 0 {name=C1 m=1 value=15f lvs_ignore=open}
N 1800 1430 1800 1410 {}
C {devices/lab_pin.sym} 1800 1410 0 1 {name=l_335 lab=clk_b}
N 1800 1490 1800 1510 {}
C {devices/lab_pin.sym} 1800 1510 0 1 {name=l_337 lab=VSS}
C {devices/capa.sym} 1960 1460 0 0 {name=C2 m=1 value=15f lvs_ignore=open}
N 1960 1430 1960 1410 {}
C {devices/lab_pin.sym} 1960 1410 0 1 {name=l_340 lab=clk_buf}
N 1960 1490 1960 1510 {}
C {devices/lab_pin.sym} 1960 1510 0 1 {name=l_342 lab=VSS}
C {devices/capa.sym} 2120 1460 0 0 {name=C3 m=1 value=5f lvs_ignore=open}
N 2120 1430 2120 1410 {}
C {devices/lab_pin.sym} 2120 1410 0 1 {name=l_345 lab=master_b}
N 2120 1490 2120 1510 {}
C {devices/lab_pin.sym} 2120 1510 0 1 {name=l_347 lab=VSS}
C {devices/capa.sym} 2280 1460 0 0 {name=C4 m=1 value=5f lvs_ignore=open}
N 2280 1430 2280 1410 {}
C {devices/lab_pin.sym} 2280 1410 0 1 {name=l_350 lab=slave}
N 2280 1490 2280 1510 {}
C {devices/lab_pin.sym} 2280 1510 0 1 {name=l_352 lab=VSS}
C {devices/capa.sym} 2440 1460 0 0 {name=C5 m=1 value=10f lvs_ignore=open}
N 2440 1430 2440 1410 {}
C {devices/lab_pin.sym} 2440 1410 0 1 {name=l_355 lab=state}
N 2440 1490 2440 1510 {}
C {devices/lab_pin.sym} 2440 1510 0 1 {name=l_357 lab=VSS}
C {devices/capa.sym} 2600 1460 0 0 {name=C6 m=1 value=10f lvs_ignore=open}
N 2600 1430 2600 1410 {}
C {devices/lab_pin.sym} 2600 1410 0 1 {name=l_360 lab=state_b}
N 2600 1490 2600 1510 {}
C {devices/lab_pin.sym} 2600 1510 0 1 {name=l_362 lab=VSS}
T {CHOP input, held low until the supply is up} 760 -1280 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -1100 0 0 {name=M17 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 820 -1130 820 -1150 {}
C {devices/lab_pin.sym} 820 -1150 0 1 {name=lr_3 lab=VDD}
N 820 -1070 820 -1050 {}
C {devices/lab_pin.sym} 820 -1050 0 1 {name=lr_5 lab=chop_b}
N 780 -1100 760 -1100 {}
C {devices/lab_pin.sym} 760 -1100 0 0 {name=lr_7 lab=CHOP}
N 820 -1100 840 -1100 {}
C {devices/lab_pin.sym} 840 -1100 0 1 {name=lr_9 lab=VDD}
T {2 um, NAND pull-ups in parallel} 910 -1125 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -900 0 0 {name=M57 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 820 -930 820 -950 {}
C {devices/lab_pin.sym} 820 -950 0 1 {name=lr_13 lab=VDD}
N 820 -870 820 -850 {}
C {devices/lab_pin.sym} 820 -850 0 1 {name=lr_15 lab=chop_b}
N 780 -900 760 -900 {}
C {devices/lab_pin.sym} 760 -900 0 0 {name=lr_17 lab=ready}
N 820 -900 840 -900 {}
C {devices/lab_pin.sym} 840 -900 0 1 {name=lr_19 lab=VDD}
T {2 um; ready low forces chop_b high,
the straight phase, at power-up} 910 -925 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -700 0 0 {name=M18 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 820 -730 820 -750 {}
C {devices/lab_pin.sym} 820 -750 0 1 {name=lr_23 lab=chop_b}
N 820 -670 820 -650 {}
C {devices/lab_pin.sym} 820 -650 0 1 {name=lr_25 lab=chop_and}
N 780 -700 760 -700 {}
C {devices/lab_pin.sym} 760 -700 0 0 {name=lr_27 lab=CHOP}
N 820 -700 840 -700 {}
C {devices/lab_pin.sym} 840 -700 0 1 {name=lr_29 lab=VSS}
T {2 um in series, as strong
as one 1 um n} 910 -725 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -500 0 0 {name=M58 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 820 -530 820 -550 {}
C {devices/lab_pin.sym} 820 -550 0 1 {name=lr_33 lab=chop_and}
N 820 -470 820 -450 {}
C {devices/lab_pin.sym} 820 -450 0 1 {name=lr_35 lab=VSS}
N 780 -500 760 -500 {}
C {devices/lab_pin.sym} 760 -500 0 0 {name=lr_37 lab=ready}
N 820 -500 840 -500 {}
C {devices/lab_pin.sym} 840 -500 0 1 {name=lr_39 lab=VSS}
T {2 um in series} 910 -525 0 0 0.2 0.2 {}
T {supply detector: ready rises once VDD exceeds about two pMOS thresholds} 4560 1320 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4600 1500 0 0 {name=M59 l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 4620 1470 4620 1450 {}
C {devices/lab_pin.sym} 4620 1450 0 1 {name=lr_44 lab=VDD}
N 4620 1530 4620 1550 {}
C {devices/lab_pin.sym} 4620 1550 0 1 {name=lr_46 lab=supply_sense}
N 4580 1500 4560 1500 {}
C {devices/lab_pin.sym} 4560 1500 0 0 {name=lr_48 lab=supply_sense}
N 4620 1500 4640 1500 {}
C {devices/lab_pin.sym} 4640 1500 0 1 {name=lr_50 lab=VDD}
T {4 um by 1 um diode: supply_sense sits
one threshold and a little below VDD} 4710 1475 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4600 1700 0 0 {name=M60 l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 4620 1670 4620 1650 {}
C {devices/lab_pin.sym} 4620 1650 0 1 {name=lr_54 lab=supply_sense}
N 4620 1730 4620 1750 {}
C {devices/lab_pin.sym} 4620 1750 0 1 {name=lr_56 lab=sense_pull1}
N 4580 1700 4560 1700 {}
C {devices/lab_pin.sym} 4560 1700 0 0 {name=lr_58 lab=VDD}
N 4620 1700 4640 1700 {}
C {devices/lab_pin.sym} 4640 1700 0 1 {name=lr_60 lab=VSS}
T {0.3 um by 10 um, eight in series
sink 0.6 to 2.3 uA} 4710 1675 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4600 1900 0 0 {name=M61 l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 4620 1870 4620 1850 {}
C {devices/lab_pin.sym} 4620 1850 0 1 {name=lr_64 lab=sense_pull1}
N 4620 1930 4620 1950 {}
C {devices/lab_pin.sym} 4620 1950 0 1 {name=lr_66 lab=sense_pull2}
N 4580 1900 4560 1900 {}
C {devices/lab_pin.sym} 4560 1900 0 0 {name=lr_68 lab=VDD}
N 4620 1900 4640 1900 {}
C {devices/lab_pin.sym} 4640 1900 0 1 {name=lr_70 lab=VSS}
T {in series} 4710 1875 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4600 2100 0 0 {name=M62 l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 4620 2070 4620 2050 {}
C {devices/lab_pin.sym} 4620 2050 0 1 {name=lr_74 lab=sense_pull2}
N 4620 2130 4620 2150 {}
C {devices/lab_pin.sym} 4620 2150 0 1 {name=lr_76 lab=sense_pull3}
N 4580 2100 4560 2100 {}
C {devices/lab_pin.sym} 4560 2100 0 0 {name=lr_78 lab=VDD}
N 4620 2100 4640 2100 {}
C {devices/lab_pin.sym} 4640 2100 0 1 {name=lr_80 lab=VSS}
T {in series} 4710 2075 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4600 2300 0 0 {name=M63 l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 4620 2270 4620 2250 {}
C {devices/lab_pin.sym} 4620 2250 0 1 {name=lr_84 lab=sense_pull3}
N 4620 2330 4620 2350 {}
C {devices/lab_pin.sym} 4620 2350 0 1 {name=lr_86 lab=sense_pull4}
N 4580 2300 4560 2300 {}
C {devices/lab_pin.sym} 4560 2300 0 0 {name=lr_88 lab=VDD}
N 4620 2300 4640 2300 {}
C {devices/lab_pin.sym} 4640 2300 0 1 {name=lr_90 lab=VSS}
T {in series} 4710 2275 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4600 2500 0 0 {name=M64 l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 4620 2470 4620 2450 {}
C {devices/lab_pin.sym} 4620 2450 0 1 {name=lr_94 lab=sense_pull4}
N 4620 2530 4620 2550 {}
C {devices/lab_pin.sym} 4620 2550 0 1 {name=lr_96 lab=sense_pull5}
N 4580 2500 4560 2500 {}
C {devices/lab_pin.sym} 4560 2500 0 0 {name=lr_98 lab=VDD}
N 4620 2500 4640 2500 {}
C {devices/lab_pin.sym} 4640 2500 0 1 {name=lr_100 lab=VSS}
T {in series} 4710 2475 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4600 2700 0 0 {name=M65 l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 4620 2670 4620 2650 {}
C {devices/lab_pin.sym} 4620 2650 0 1 {name=lr_104 lab=sense_pull5}
N 4620 2730 4620 2750 {}
C {devices/lab_pin.sym} 4620 2750 0 1 {name=lr_106 lab=sense_pull6}
N 4580 2700 4560 2700 {}
C {devices/lab_pin.sym} 4560 2700 0 0 {name=lr_108 lab=VDD}
N 4620 2700 4640 2700 {}
C {devices/lab_pin.sym} 4640 2700 0 1 {name=lr_110 lab=VSS}
T {in series} 4710 2675 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4600 2900 0 0 {name=M66 l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 4620 2870 4620 2850 {}
C {devices/lab_pin.sym} 4620 2850 0 1 {name=lr_114 lab=sense_pull6}
N 4620 2930 4620 2950 {}
C {devices/lab_pin.sym} 4620 2950 0 1 {name=lr_116 lab=sense_pull7}
N 4580 2900 4560 2900 {}
C {devices/lab_pin.sym} 4560 2900 0 0 {name=lr_118 lab=VDD}
N 4620 2900 4640 2900 {}
C {devices/lab_pin.sym} 4640 2900 0 1 {name=lr_120 lab=VSS}
T {in series} 4710 2875 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4600 3100 0 0 {name=M67 l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 4620 3070 4620 3050 {}
C {devices/lab_pin.sym} 4620 3050 0 1 {name=lr_124 lab=sense_pull7}
N 4620 3130 4620 3150 {}
C {devices/lab_pin.sym} 4620 3150 0 1 {name=lr_126 lab=VSS}
N 4580 3100 4560 3100 {}
C {devices/lab_pin.sym} 4560 3100 0 0 {name=lr_128 lab=VDD}
N 4620 3100 4640 3100 {}
C {devices/lab_pin.sym} 4640 3100 0 1 {name=lr_130 lab=VSS}
T {in series} 4710 3075 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5300 1500 0 0 {name=M68 l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 5320 1470 5320 1450 {}
C {devices/lab_pin.sym} 5320 1450 0 1 {name=lr_134 lab=VDD}
N 5320 1530 5320 1550 {}
C {devices/lab_pin.sym} 5320 1550 0 1 {name=lr_136 lab=ready_b}
N 5280 1500 5260 1500 {}
C {devices/lab_pin.sym} 5260 1500 0 0 {name=lr_138 lab=supply_sense}
N 5320 1500 5340 1500 {}
C {devices/lab_pin.sym} 5340 1500 0 1 {name=lr_140 lab=VDD}
T {0.5 um by 10 um: with its gate one
threshold below VDD it passes 6 to 27 nA} 5410 1475 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 5300 1700 0 0 {name=M69 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 5320 1670 5320 1650 {}
C {devices/lab_pin.sym} 5320 1650 0 1 {name=lr_144 lab=ready_b}
N 5320 1730 5320 1750 {}
C {devices/lab_pin.sym} 5320 1750 0 1 {name=lr_146 lab=VSS}
N 5280 1700 5260 1700 {}
C {devices/lab_pin.sym} 5260 1700 0 0 {name=lr_148 lab=supply_sense}
N 5320 1700 5340 1700 {}
C {devices/lab_pin.sym} 5340 1700 0 1 {name=lr_150 lab=VSS}
T {1 um: trips near VDD/2,
so ready rises near 2 |Vtp|} 5410 1675 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5300 1900 0 0 {name=M70 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 5320 1870 5320 1850 {}
C {devices/lab_pin.sym} 5320 1850 0 1 {name=lr_154 lab=VDD}
N 5320 1930 5320 1950 {}
C {devices/lab_pin.sym} 5320 1950 0 1 {name=lr_156 lab=ready}
N 5280 1900 5260 1900 {}
C {devices/lab_pin.sym} 5260 1900 0 0 {name=lr_158 lab=ready_b}
N 5320 1900 5340 1900 {}
C {devices/lab_pin.sym} 5340 1900 0 1 {name=lr_160 lab=VDD}
T {2 um puts the trip
point near mid-rail} 5410 1875 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 5300 2100 0 0 {name=M71 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 5320 2070 5320 2050 {}
C {devices/lab_pin.sym} 5320 2050 0 1 {name=lr_164 lab=ready}
N 5320 2130 5320 2150 {}
C {devices/lab_pin.sym} 5320 2150 0 1 {name=lr_166 lab=VSS}
N 5280 2100 5260 2100 {}
C {devices/lab_pin.sym} 5260 2100 0 0 {name=lr_168 lab=ready_b}
N 5320 2100 5340 2100 {}
C {devices/lab_pin.sym} 5340 2100 0 1 {name=lr_170 lab=VSS}
T {1 um, length set by
the full-rail gate} 5410 2075 0 0 0.2 0.2 {}
T {power-up hold: the plates keep supply_sense
and ready low and ready_b high while a fast
ramp couples the supply into the detector} 5600 2400 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 5700 2600 0 0 {name=C7 model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
N 5700 2570 5700 2550 {}
C {devices/lab_pin.sym} 5700 2550 0 1 {name=lr_c1 lab=supply_sense}
N 5700 2630 5700 2650 {}
C {devices/lab_pin.sym} 5700 2650 0 1 {name=lr_c2 lab=VSS}
T {8 um by 8 um, about 100 fF} 5730 2590 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 6000 2600 0 0 {name=C8 model=cap_cmim w=5.5u l=5.5u m=1 spiceprefix=X}
N 6000 2570 6000 2550 {}
C {devices/lab_pin.sym} 6000 2550 0 1 {name=lr_c3 lab=VDD}
N 6000 2630 6000 2650 {}
C {devices/lab_pin.sym} 6000 2650 0 1 {name=lr_c4 lab=ready_b}
T {5.5 um square, about 50 fF} 6030 2590 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 6300 2600 0 0 {name=C9 model=cap_cmim w=5.5u l=5.5u m=1 spiceprefix=X}
N 6300 2570 6300 2550 {}
C {devices/lab_pin.sym} 6300 2550 0 1 {name=lr_c5 lab=ready}
N 6300 2630 6300 2650 {}
C {devices/lab_pin.sym} 6300 2650 0 1 {name=lr_c6 lab=VSS}
T {5.5 um square, about 50 fF} 6330 2590 0 0 0.2 0.2 {}
