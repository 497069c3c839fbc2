v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pull-downs} -20 720 0 0 0.3 0.3 {}
T {input buffers} 760 -180 0 0 0.3 0.3 {}
T {decode} 1660 -180 0 0 0.3 0.3 {}
T {tail disable} 2860 380 0 0 0.3 0.3 {}
T {test pin} 2860 940 0 0 0.3 0.3 {}
T {wire loads} 760 1420 0 0 0.3 0.3 {}
T {eight 0.3 um by 10 um in series limit
the pin current to about 2 uA} 0 1660 0 0 0.2 0.2 {}
T {2 um puts the trip
point near mid-rail} 910 -25 0 0 0.2 0.2 {}
T {1 um, length set by
the full-rail gate} 910 95 0 0 0.2 0.2 {}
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
T {series pair, 4 um matches
the inverter drive} 1810 -25 0 0 0.2 0.2 {}
T {series pair, 4 um matches
the inverter drive} 1810 95 0 0 0.2 0.2 {}
T {parallel leg, same
as the inverter} 1810 215 0 0 0.2 0.2 {}
T {parallel leg, same
as the inverter} 2130 215 0 0 0.2 0.2 {}
T {2 um puts the trip
point near mid-rail} 2410 95 0 0 0.2 0.2 {}
T {1 um, length set by
the full-rail gate} 2410 215 0 0 0.2 0.2 {}
T {parallel leg, same
as the inverter} 1810 495 0 0 0.2 0.2 {}
T {parallel leg, same
as the inverter} 2130 495 0 0 0.2 0.2 {}
T {series pair, 2 um matches
the inverter drive} 1810 615 0 0 0.2 0.2 {}
T {series pair, 2 um matches
the inverter drive} 1810 735 0 0 0.2 0.2 {}
T {2 um puts the trip
point near mid-rail} 2410 495 0 0 0.2 0.2 {}
T {1 um, length set by
the full-rail gate} 2410 615 0 0 0.2 0.2 {}
T {parallel leg, same
as the inverter} 1810 1015 0 0 0.2 0.2 {}
T {parallel leg, same
as the inverter} 2130 1015 0 0 0.2 0.2 {}
T {series pair, 2 um matches
the inverter drive} 1810 1135 0 0 0.2 0.2 {}
T {series pair, 2 um matches
the inverter drive} 1810 1255 0 0 0.2 0.2 {}
T {2 um puts the trip
point near mid-rail} 2410 1015 0 0 0.2 0.2 {}
T {1 um, length set by
the full-rail gate} 2410 1135 0 0 0.2 0.2 {}
T {2 um, the tail gate line
is capacitive only} 3010 505 0 0 0.2 0.2 {}
T {2 um, the tail gate line
is capacitive only} 3410 505 0 0 0.2 0.2 {}
T {holds the idle gate line
at VSS, no dc load} 3810 505 0 0 0.2 0.2 {}
T {2 um, the tail gate line
is capacitive only} 3010 745 0 0 0.2 0.2 {}
T {2 um, the tail gate line
is capacitive only} 3410 745 0 0 0.2 0.2 {}
T {holds the idle gate line
at VDD, no dc load} 3810 745 0 0 0.2 0.2 {}
T {16 um keeps the 40 uA
drop near 20 mV} 3010 1105 0 0 0.2 0.2 {}
T {32 um, twice n for the
lower hole mobility} 3410 1105 0 0 0.2 0.2 {}
T {holds the unselected p copy at VDD,
wide so gate charge moves it under 20 mV} 3810 1015 0 0 0.2 0.2 {}
T {16 um keeps the 40 uA
drop near 20 mV} 3010 1245 0 0 0.2 0.2 {}
T {32 um, twice n for the
lower hole mobility} 3410 1245 0 0 0.2 0.2 {}
T {holds the unselected n copy at VSS,
wide so gate charge moves it under 10 mV} 3810 1345 0 0 0.2 0.2 {}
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
N 820 -60 820 -30 {}
N 820 -60 840 -60 {}
N 820 0 840 0 {}
N 840 -60 840 0 {}
N 820 60 820 90 {}
N 820 150 820 180 {}
N 820 180 840 180 {}
N 820 120 840 120 {}
N 840 120 840 180 {}
N 760 0 780 0 {}
N 760 60 760 120 {}
N 760 120 780 120 {}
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
N 1720 -60 1720 -30 {}
N 1720 -60 1740 -60 {}
N 1720 0 1740 0 {}
N 1740 -60 1740 0 {}
N 1720 120 1740 120 {}
N 1740 0 1740 120 {}
N 1720 60 1720 90 {}
N 1680 60 1720 60 {}
N 1720 180 1720 210 {}
N 2040 180 2260 180 {}
N 2040 180 2040 210 {}
N 1720 270 1720 300 {}
N 2040 270 2040 300 {}
N 2040 300 2060 300 {}
N 1720 240 1740 240 {}
N 1740 240 1740 300 {}
N 2040 240 2060 240 {}
N 2060 240 2060 300 {}
N 1660 0 1680 0 {}
N 1660 120 1680 120 {}
N 1660 240 1680 240 {}
N 1980 240 2000 240 {}
N 2320 60 2320 90 {}
N 2320 60 2340 60 {}
N 2320 120 2340 120 {}
N 2340 60 2340 120 {}
N 2320 180 2320 210 {}
N 2320 270 2320 300 {}
N 2320 300 2340 300 {}
N 2320 240 2340 240 {}
N 2340 240 2340 300 {}
N 2260 120 2280 120 {}
N 2260 180 2260 240 {}
N 2260 240 2280 240 {}
N 2320 180 2400 180 {}
N 1720 460 1720 490 {}
N 2040 460 2040 490 {}
N 2040 460 2060 460 {}
N 1720 520 1740 520 {}
N 1740 460 1740 520 {}
N 2040 520 2060 520 {}
N 2060 460 2060 520 {}
N 1720 580 1720 610 {}
N 2040 580 2260 580 {}
N 2040 550 2040 580 {}
N 1720 700 1720 730 {}
N 1680 700 1720 700 {}
N 1720 790 1720 820 {}
N 1720 820 1740 820 {}
N 1720 640 1740 640 {}
N 1740 760 1740 820 {}
N 1720 760 1740 760 {}
N 1660 520 1680 520 {}
N 1980 520 2000 520 {}
N 1660 640 1680 640 {}
N 1660 760 1680 760 {}
N 2320 460 2320 490 {}
N 2320 460 2340 460 {}
N 2320 520 2340 520 {}
N 2340 460 2340 520 {}
N 2320 580 2320 610 {}
N 2320 670 2320 700 {}
N 2320 700 2340 700 {}
N 2320 640 2340 640 {}
N 2340 640 2340 700 {}
N 2260 520 2280 520 {}
N 2260 580 2260 640 {}
N 2260 640 2280 640 {}
N 2320 580 2400 580 {}
N 1720 980 1720 1010 {}
N 2040 980 2040 1010 {}
N 2040 980 2060 980 {}
N 1720 1040 1740 1040 {}
N 1740 980 1740 1040 {}
N 2040 1040 2060 1040 {}
N 2060 980 2060 1040 {}
N 1720 1100 1720 1130 {}
N 2040 1100 2260 1100 {}
N 2040 1070 2040 1100 {}
N 1720 1220 1720 1250 {}
N 1680 1220 1720 1220 {}
N 1720 1310 1720 1340 {}
N 1720 1340 1740 1340 {}
N 1720 1160 1740 1160 {}
N 1740 1280 1740 1340 {}
N 1720 1280 1740 1280 {}
N 1660 1040 1680 1040 {}
N 1980 1040 2000 1040 {}
N 1660 1160 1680 1160 {}
N 1660 1280 1680 1280 {}
N 2320 980 2320 1010 {}
N 2320 980 2340 980 {}
N 2320 1040 2340 1040 {}
N 2340 980 2340 1040 {}
N 2320 1100 2320 1130 {}
N 2320 1190 2320 1220 {}
N 2320 1220 2340 1220 {}
N 2320 1160 2340 1160 {}
N 2340 1160 2340 1220 {}
N 2260 1040 2280 1040 {}
N 2260 1100 2260 1160 {}
N 2260 1160 2280 1160 {}
N 2320 1100 2400 1100 {}
N 2920 460 2920 500 {}
N 3320 460 3320 500 {}
N 3720 460 3720 500 {}
N 2920 460 3320 460 {}
N 3320 460 3720 460 {}
N 3720 460 4300 460 {}
N 2920 560 2920 590 {}
N 3320 560 3320 590 {}
N 2920 590 3320 590 {}
N 3720 560 3720 600 {}
N 2860 530 2880 530 {}
N 3260 530 3280 530 {}
N 3660 530 3680 530 {}
N 2920 530 2960 530 {}
N 3320 530 3360 530 {}
N 3720 530 3760 530 {}
N 2920 700 2920 740 {}
N 3320 700 3320 740 {}
N 2920 700 3320 700 {}
N 3720 700 3720 740 {}
N 2920 800 2920 830 {}
N 3320 800 3320 830 {}
N 3720 800 3720 830 {}
N 2920 830 3320 830 {}
N 3320 830 3720 830 {}
N 3720 830 4300 830 {}
N 2860 770 2880 770 {}
N 3260 770 3280 770 {}
N 3660 770 3680 770 {}
N 2920 770 2960 770 {}
N 3320 770 3360 770 {}
N 3720 770 3760 770 {}
N 2920 1070 2920 1100 {}
N 3320 1070 3320 1100 {}
N 2920 1070 3320 1070 {}
N 3320 1070 3720 1070 {}
N 3720 980 3720 1010 {}
N 2920 1300 2920 1330 {}
N 3320 1300 3320 1330 {}
N 2920 1330 3320 1330 {}
N 3320 1330 3720 1330 {}
N 3720 1390 3720 1420 {}
N 2920 1200 2920 1240 {}
N 3320 1200 3320 1240 {}
N 2920 1200 3320 1200 {}
N 3320 1200 4300 1200 {}
N 2860 1130 2880 1130 {}
N 3260 1130 3280 1130 {}
N 3660 1040 3680 1040 {}
N 2860 1270 2880 1270 {}
N 3260 1270 3280 1270 {}
N 3660 1360 3680 1360 {}
N 2920 1130 2960 1130 {}
N 3320 1130 3360 1130 {}
N 3720 1040 3760 1040 {}
N 2920 1270 2960 1270 {}
N 3320 1270 3360 1270 {}
N 3720 1360 3760 1360 {}
N 800 1500 800 1530 {}
N 800 1590 800 1620 {}
N 920 1500 920 1530 {}
N 920 1590 920 1620 {}
N 1040 1500 1040 1530 {}
N 1040 1590 1040 1620 {}
N 1160 1500 1160 1530 {}
N 1160 1590 1160 1620 {}
N 1280 1500 1280 1530 {}
N 1280 1590 1280 1620 {}
N 1400 1500 1400 1530 {}
N 1400 1590 1400 1620 {}
N 1520 1500 1520 1530 {}
N 1520 1590 1520 1620 {}
N 1640 1500 1640 1530 {}
N 1640 1590 1640 1620 {}
N 1760 1500 1760 1530 {}
N 1760 1590 1760 1620 {}
N 1880 1500 1880 1530 {}
N 1880 1590 1880 1620 {}
N 1760 1620 1880 1620 {}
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
N 780 -60 820 -60 {}
N 780 180 820 180 {}
N 820 30 820 60 {}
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
N 1680 -60 1720 -60 {}
N 1720 30 1720 60 {}
N 1720 150 1720 180 {}
N 2260 120 2260 180 {}
N 1720 180 2040 180 {}
N 1680 300 1720 300 {}
N 1740 300 2040 300 {}
N 1720 300 1740 300 {}
N 2280 60 2320 60 {}
N 2280 300 2320 300 {}
N 2320 150 2320 180 {}
N 1680 460 1720 460 {}
N 1740 460 2040 460 {}
N 1720 460 1740 460 {}
N 1720 550 1720 580 {}
N 2260 520 2260 580 {}
N 1720 580 2040 580 {}
N 1720 670 1720 700 {}
N 1680 820 1720 820 {}
N 1740 640 1740 760 {}
N 2280 460 2320 460 {}
N 2280 700 2320 700 {}
N 2320 550 2320 580 {}
N 1680 980 1720 980 {}
N 1740 980 2040 980 {}
N 1720 980 1740 980 {}
N 1720 1070 1720 1100 {}
N 2260 1040 2260 1100 {}
N 1720 1100 2040 1100 {}
N 1720 1190 1720 1220 {}
N 1680 1340 1720 1340 {}
N 1740 1160 1740 1280 {}
N 2280 980 2320 980 {}
N 2280 1220 2320 1220 {}
N 2320 1070 2320 1100 {}
N 2700 590 2920 590 {}
N 2700 700 2920 700 {}
N 2700 1070 2920 1070 {}
N 2700 1330 2920 1330 {}
N 2920 1160 2920 1200 {}
N 3320 1160 3320 1200 {}
N 760 1620 800 1620 {}
N 800 1620 920 1620 {}
N 920 1620 1040 1620 {}
N 1040 1620 1160 1620 {}
N 1160 1620 1280 1620 {}
N 1280 1620 1400 1620 {}
N 1400 1620 1520 1620 {}
N 1520 1620 1640 1620 {}
N 1640 1620 1760 1620 {}
C {devices/iopin.sym} -400 -100 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -60 0 1 {name=p2 lab=VSS}
C {devices/iopin.sym} -400 60 0 1 {name=p3 lab=TM1}
C {devices/iopin.sym} -400 580 0 1 {name=p4 lab=TM0}
C {devices/iopin.sym} 2700 590 0 1 {name=p8 lab=VBN_IN}
C {devices/iopin.sym} 2700 700 0 1 {name=p9 lab=VBP_IN}
C {devices/iopin.sym} 4300 460 0 0 {name=p10 lab=VBN_TAIL}
C {devices/iopin.sym} 4300 830 0 0 {name=p11 lab=VBP_TAIL}
C {devices/iopin.sym} 2700 1330 0 1 {name=p12 lab=ITN}
C {devices/iopin.sym} 2700 1070 0 1 {name=p13 lab=ITP}
C {devices/iopin.sym} 4300 1200 0 0 {name=p14 lab=ATEST}
C {devices/iopin.sym} 4300 1500 0 0 {name=p15 lab=P_ENABLE}
C {devices/iopin.sym} 4300 1540 0 0 {name=p16 lab=P_DISABLE}
C {devices/lab_pin.sym} 120 800 0 1 {name=l1 lab=TM1}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 860 0 0 {name=M1 l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 120 910 0 0 {name=l2 lab=tm1_pull1}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 960 0 0 {name=M2 l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 120 1010 0 0 {name=l3 lab=tm1_pull2}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 1060 0 0 {name=M3 l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 120 1110 0 0 {name=l4 lab=tm1_pull3}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 1160 0 0 {name=M4 l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 120 1210 0 0 {name=l5 lab=tm1_pull4}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 1260 0 0 {name=M5 l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 120 1310 0 0 {name=l6 lab=tm1_pull5}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 1360 0 0 {name=M6 l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 120 1410 0 0 {name=l7 lab=tm1_pull6}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 1460 0 0 {name=M7 l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 120 1510 0 0 {name=l8 lab=tm1_pull7}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 1560 0 0 {name=M8 l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 0 800 0 0 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 80 1620 0 0 {name=l10 lab=VSS}
C {devices/lab_pin.sym} 520 800 0 1 {name=l11 lab=TM0}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 860 0 0 {name=M9 l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 910 0 0 {name=l12 lab=tm0_pull1}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 960 0 0 {name=M10 l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 1010 0 0 {name=l13 lab=tm0_pull2}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 1060 0 0 {name=M11 l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 1110 0 0 {name=l14 lab=tm0_pull3}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 1160 0 0 {name=M12 l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 1210 0 0 {name=l15 lab=tm0_pull4}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 1260 0 0 {name=M13 l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 1310 0 0 {name=l16 lab=tm0_pull5}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 1360 0 0 {name=M14 l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 1410 0 0 {name=l17 lab=tm0_pull6}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 1460 0 0 {name=M15 l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 1510 0 0 {name=l18 lab=tm0_pull7}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 1560 0 0 {name=M16 l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 400 800 0 0 {name=l19 lab=VDD}
C {devices/lab_pin.sym} 480 1620 0 0 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 0 0 0 {name=M17 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 120 0 0 {name=M18 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 780 -60 0 0 {name=l21 lab=VDD}
C {devices/lab_pin.sym} 780 180 0 0 {name=l22 lab=VSS}
C {devices/lab_wire.sym} 990 60 0 0 {name=l23 lab=tm1_b}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=M19 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 120 0 0 {name=M20 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1180 -60 0 0 {name=l24 lab=VDD}
C {devices/lab_pin.sym} 1180 180 0 0 {name=l25 lab=VSS}
C {devices/lab_pin.sym} 1300 60 0 1 {name=l26 lab=tm1_buf}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 520 0 0 {name=M21 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 640 0 0 {name=M22 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 780 460 0 0 {name=l27 lab=VDD}
C {devices/lab_pin.sym} 780 700 0 0 {name=l28 lab=VSS}
C {devices/lab_wire.sym} 990 580 0 0 {name=l29 lab=tm0_b}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 520 0 0 {name=M23 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 640 0 0 {name=M24 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1180 460 0 0 {name=l30 lab=VDD}
C {devices/lab_pin.sym} 1180 700 0 0 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 1300 580 0 1 {name=l32 lab=tm0_buf}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 0 0 0 {name=M25 l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 120 0 0 {name=M26 l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 240 0 0 {name=M27 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2020 240 0 0 {name=M28 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1680 -60 0 0 {name=l33 lab=VDD}
C {devices/lab_pin.sym} 1680 60 0 0 {name=l34 lab=normal_mid}
C {devices/lab_wire.sym} 2150 180 0 0 {name=l35 lab=NORMAL}
C {devices/lab_pin.sym} 1680 300 0 0 {name=l36 lab=VSS}
C {devices/lab_pin.sym} 1660 0 0 0 {name=l37 lab=tm1_buf}
C {devices/lab_pin.sym} 1660 120 0 0 {name=l38 lab=tm0_buf}
C {devices/lab_pin.sym} 1660 240 0 0 {name=l39 lab=tm1_buf}
C {devices/lab_pin.sym} 1980 240 0 0 {name=l40 lab=tm0_buf}
C {sg13g2_pr/sg13_hv_pmos.sym} 2300 120 0 0 {name=M29 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 240 0 0 {name=M30 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2280 60 0 0 {name=l41 lab=VDD}
C {devices/lab_pin.sym} 2280 300 0 0 {name=l42 lab=VSS}
C {devices/lab_pin.sym} 2400 180 0 1 {name=l43 lab=NORMAL_B}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 520 0 0 {name=M31 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2020 520 0 0 {name=M32 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 640 0 0 {name=M33 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 760 0 0 {name=M34 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1680 460 0 0 {name=l44 lab=VDD}
C {devices/lab_wire.sym} 2150 580 0 0 {name=l45 lab=P_ENABLE}
C {devices/lab_pin.sym} 1680 700 0 0 {name=l46 lab=p_enable_mid}
C {devices/lab_pin.sym} 1680 820 0 0 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 1660 520 0 0 {name=l48 lab=tm1_b}
C {devices/lab_pin.sym} 1980 520 0 0 {name=l49 lab=tm0_buf}
C {devices/lab_pin.sym} 1660 640 0 0 {name=l50 lab=tm1_b}
C {devices/lab_pin.sym} 1660 760 0 0 {name=l51 lab=tm0_buf}
C {sg13g2_pr/sg13_hv_pmos.sym} 2300 520 0 0 {name=M35 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 640 0 0 {name=M36 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2280 460 0 0 {name=l52 lab=VDD}
C {devices/lab_pin.sym} 2280 700 0 0 {name=l53 lab=VSS}
C {devices/lab_pin.sym} 2400 580 0 1 {name=l54 lab=P_DISABLE}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 1040 0 0 {name=M37 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2020 1040 0 0 {name=M38 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 1160 0 0 {name=M39 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 1280 0 0 {name=M40 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1680 980 0 0 {name=l55 lab=VDD}
C {devices/lab_wire.sym} 2150 1100 0 0 {name=l56 lab=n_enable}
C {devices/lab_pin.sym} 1680 1220 0 0 {name=l57 lab=n_enable_mid}
C {devices/lab_pin.sym} 1680 1340 0 0 {name=l58 lab=VSS}
C {devices/lab_pin.sym} 1660 1040 0 0 {name=l59 lab=tm1_buf}
C {devices/lab_pin.sym} 1980 1040 0 0 {name=l60 lab=tm0_b}
C {devices/lab_pin.sym} 1660 1160 0 0 {name=l61 lab=tm1_buf}
C {devices/lab_pin.sym} 1660 1280 0 0 {name=l62 lab=tm0_b}
C {sg13g2_pr/sg13_hv_pmos.sym} 2300 1040 0 0 {name=M41 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 1160 0 0 {name=M42 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2280 980 0 0 {name=l63 lab=VDD}
C {devices/lab_pin.sym} 2280 1220 0 0 {name=l64 lab=VSS}
C {devices/lab_pin.sym} 2400 1100 0 1 {name=l65 lab=n_disable}
C {devices/lab_pin.sym} 2960 30 0 1 {name=l70 lab=VSS}
C {devices/lab_pin.sym} 2960 170 0 1 {name=l71 lab=VSS}
C {devices/lab_pin.sym} 3360 30 0 1 {name=l72 lab=VDD}
C {devices/lab_pin.sym} 3360 170 0 1 {name=l73 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2900 530 0 0 {name=M47 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3300 530 2 1 {name=M48 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3700 530 0 0 {name=M49 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3720 600 0 1 {name=l74 lab=VSS}
C {devices/lab_pin.sym} 2860 530 0 0 {name=l75 lab=n_enable}
C {devices/lab_pin.sym} 3260 530 0 0 {name=l76 lab=n_disable}
C {devices/lab_pin.sym} 3660 530 0 0 {name=l77 lab=n_disable}
C {devices/lab_pin.sym} 2960 530 0 1 {name=l78 lab=VSS}
C {devices/lab_pin.sym} 3360 530 0 1 {name=l79 lab=VDD}
C {devices/lab_pin.sym} 3760 530 0 1 {name=l80 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2900 770 2 1 {name=M50 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3300 770 0 0 {name=M51 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3700 770 0 0 {name=M52 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3720 700 0 1 {name=l81 lab=VDD}
C {devices/lab_pin.sym} 2860 770 0 0 {name=l82 lab=P_ENABLE}
C {devices/lab_pin.sym} 3260 770 0 0 {name=l83 lab=P_DISABLE}
C {devices/lab_pin.sym} 3660 770 0 0 {name=l84 lab=P_ENABLE}
C {devices/lab_pin.sym} 2960 770 0 1 {name=l85 lab=VSS}
C {devices/lab_pin.sym} 3360 770 0 1 {name=l86 lab=VDD}
C {devices/lab_pin.sym} 3760 770 0 1 {name=l87 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2900 1130 2 1 {name=M55 l=0.6u w=16u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3300 1130 0 0 {name=M56 l=0.5u w=32u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3700 1040 0 0 {name=M58 l=0.5u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3720 980 0 1 {name=l88 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2900 1270 0 0 {name=M53 l=0.6u w=16u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3300 1270 2 1 {name=M54 l=0.5u w=32u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3700 1360 0 0 {name=M57 l=0.6u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3720 1420 0 1 {name=l89 lab=VSS}
C {devices/lab_pin.sym} 2860 1130 0 0 {name=l90 lab=n_disable}
C {devices/lab_pin.sym} 3260 1130 0 0 {name=l91 lab=n_enable}
C {devices/lab_pin.sym} 3660 1040 0 0 {name=l92 lab=n_disable}
C {devices/lab_pin.sym} 2860 1270 0 0 {name=l93 lab=tm0_buf}
C {devices/lab_pin.sym} 3260 1270 0 0 {name=l94 lab=tm0_b}
C {devices/lab_pin.sym} 3660 1360 0 0 {name=l95 lab=tm0_b}
C {devices/lab_pin.sym} 2960 1130 0 1 {name=l96 lab=VSS}
C {devices/lab_pin.sym} 3360 1130 0 1 {name=l97 lab=VDD}
C {devices/lab_pin.sym} 3760 1040 0 1 {name=l98 lab=VDD}
C {devices/lab_pin.sym} 2960 1270 0 1 {name=l99 lab=VSS}
C {devices/lab_pin.sym} 3360 1270 0 1 {name=l100 lab=VDD}
C {devices/lab_pin.sym} 3760 1360 0 1 {name=l101 lab=VSS}
C {devices/capa.sym} 800 1560 0 0 {name=C1 m=1 value=5f lvs_ignore=open}
C {devices/lab_pin.sym} 800 1500 0 1 {name=l102 lab=tm1_b}
C {devices/capa.sym} 920 1560 0 0 {name=C2 m=1 value=10f lvs_ignore=open}
C {devices/lab_pin.sym} 920 1500 0 1 {name=l103 lab=tm1_buf}
C {devices/capa.sym} 1040 1560 0 0 {name=C3 m=1 value=15f lvs_ignore=open}
C {devices/lab_pin.sym} 1040 1500 0 1 {name=l104 lab=tm0_b}
C {devices/capa.sym} 1160 1560 0 0 {name=C4 m=1 value=15f lvs_ignore=open}
C {devices/lab_pin.sym} 1160 1500 0 1 {name=l105 lab=tm0_buf}
C {devices/capa.sym} 1280 1560 0 0 {name=C5 m=1 value=10f lvs_ignore=open}
C {devices/lab_pin.sym} 1280 1500 0 1 {name=l106 lab=NORMAL}
C {devices/capa.sym} 1400 1560 0 0 {name=C6 m=1 value=10f lvs_ignore=open}
C {devices/lab_pin.sym} 1400 1500 0 1 {name=l107 lab=NORMAL_B}
C {devices/capa.sym} 1520 1560 0 0 {name=C7 m=1 value=10f lvs_ignore=open}
C {devices/lab_pin.sym} 1520 1500 0 1 {name=l108 lab=P_ENABLE}
C {devices/capa.sym} 1640 1560 0 0 {name=C8 m=1 value=10f lvs_ignore=open}
C {devices/lab_pin.sym} 1640 1500 0 1 {name=l109 lab=P_DISABLE}
C {devices/capa.sym} 1760 1560 0 0 {name=C9 m=1 value=15f lvs_ignore=open}
C {devices/lab_pin.sym} 1760 1500 0 1 {name=l110 lab=n_enable}
C {devices/capa.sym} 1880 1560 0 0 {name=C10 m=1 value=15f lvs_ignore=open}
C {devices/lab_pin.sym} 1880 1500 0 1 {name=l111 lab=n_disable}
C {devices/lab_pin.sym} 760 1620 0 0 {name=l112 lab=VSS}
C {devices/iopin.sym} 4300 100 0 0 {name=p17 lab=NORMAL}
C {devices/iopin.sym} 4300 140 0 0 {name=p18 lab=NORMAL_B}
T {mode lines to chopper_in, whose gates
select TAP or OUT as feedback} 3700 40 0 0 0.2 0.2 {}
