v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {n replica, IBn* diode} -40 -880 0 0 0.3 0.3 {}
T {p replica, IBp* diode} 560 -880 0 0 0.3 0.3 {}
T {node A} 1260 -880 0 0 0.3 0.3 {}
T {node B} 1860 -880 0 0 0.3 0.3 {}
T {p tail, 1 + 3 units} 2560 -880 0 0 0.3 0.3 {}
T {p pair} 3000 -480 0 0 0.3 0.3 {}
T {n pair} 3000 -360 0 0 0.3 0.3 {}
T {n tail, 1 + 3 units} 2560 60 0 0 0.3 0.3 {}
T {well switch} 3760 -880 0 0 0.3 0.3 {}
T {test copies} 4360 -880 0 0 0.3 0.3 {}
T {n replica,
copy of M1} 110 -235 0 0 0.2 0.2 {}
T {n replica,
copy of M2} 410 -205 0 0 0.2 0.2 {}
T {replica tail,
exact copy of M5} 260 -85 0 0 0.2 0.2 {}
T {IBn* diode,
84 um2, 14 uA} 320 -765 0 0 0.2 0.2 {}
T {diode cascode,
matches copy Vds} 320 -645 0 0 0.2 0.2 {}
T {p replica, copy of M3,
shares the pair's well} 710 -645 0 0 0.2 0.2 {}
T {p replica,
copy of M4} 1010 -645 0 0 0.2 0.2 {}
T {replica tail,
exact copy of M9} 880 -765 0 0 0.2 0.2 {}
T {IBp* diode,
34 um2, 14 uA} 920 -85 0 0 0.2 0.2 {}
T {diode cascode,
matches copy Vds} 920 -205 0 0 0.2 0.2 {}
T {IBn* copy
into A} 1410 -765 0 0 0.2 0.2 {}
T {cascode,
A swings to VSS} 1410 -645 0 0 0.2 0.2 {}
T {cascode} 1410 -205 0 0 0.2 0.2 {}
T {IBp* copy
out of A} 1410 -85 0 0 0.2 0.2 {}
T {node A diode, one unit
so 3 units give 3x} 1710 -85 0 0 0.2 0.2 {}
T {IBn* copy
into B} 2010 -765 0 0 0.2 0.2 {}
T {cascode,
B swings to VDD} 2010 -645 0 0 0.2 0.2 {}
T {cascode} 2010 -205 0 0 0.2 0.2 {}
T {IBp* copy
out of B} 2010 -85 0 0 0.2 0.2 {}
T {node B diode, one unit
so 3 units give 3x} 2310 -765 0 0 0.2 0.2 {}
T {p tail, 14 uA unit,
1.4 x the IBIAS
reference's width} 2710 -770 0 0 0.2 0.2 {}
T {3:1 unit} 3010 -765 0 0 0.2 0.2 {}
T {3:1 unit} 3310 -765 0 0 0.2 0.2 {}
T {3:1 unit} 3610 -765 0 0 0.2 0.2 {}
T {p pair, 0.21 V vgt
at 7 uA, fast and cold} 2860 -645 0 0 0.2 0.2 {}
T {p pair, well on its
source, no body effect} 3460 -645 0 0 0.2 0.2 {}
T {ties the well to
the source while
the p tail runs} 3910 -650 0 0 0.2 0.2 {}
T {holds the idle pair's
well at VDD, the
source floats off} 4210 -770 0 0 0.2 0.2 {}
T {n tail, 14 uA unit,
1.4 x the IBIAS
reference's width} 2710 -90 0 0 0.2 0.2 {}
T {3:1 unit, 151 um2
for 1 % match} 3010 -85 0 0 0.2 0.2 {}
T {3:1 unit} 3310 -85 0 0 0.2 0.2 {}
T {3:1 unit} 3610 -85 0 0 0.2 0.2 {}
T {n pair, 0.3 V vgt
at 7 uA, rail GmT
equal to the p pair's} 2860 -205 0 0 0.2 0.2 {}
T {n pair, 120 um2
for offset} 3460 -205 0 0 0.2 0.2 {}
T {test copy
of M9} 4510 -765 0 0 0.2 0.2 {}
T {test copy of
a 3:1 unit} 4810 -765 0 0 0.2 0.2 {}
T {test copy of
a 3:1 unit} 5110 -765 0 0 0.2 0.2 {}
T {test copy of
a 3:1 unit} 5410 -765 0 0 0.2 0.2 {}
T {test copy
of M5} 4510 -85 0 0 0.2 0.2 {}
T {test copy of
a 3:1 unit} 4810 -85 0 0 0.2 0.2 {}
T {test copy of
a 3:1 unit} 5110 -85 0 0 0.2 0.2 {}
T {test copy of
a 3:1 unit} 5410 -85 0 0 0.2 0.2 {}
N 5320 -800 5340 -800 {}
N 5320 0 5340 0 {}
N 20 -240 20 -210 {}
N 320 -240 320 -210 {}
N 170 -240 320 -240 {}
N 20 -150 20 -120 {}
N 320 -150 320 -120 {}
N 170 -120 320 -120 {}
N 170 -120 170 -90 {}
N 170 -30 170 0 {}
N 170 -60 190 -60 {}
N 190 -60 190 0 {}
N -40 -180 -20 -180 {}
N 260 -180 280 -180 {}
N 110 -60 130 -60 {}
N 20 -180 60 -180 {}
N 320 -180 360 -180 {}
N 170 -400 170 -240 {}
N 170 -400 210 -400 {}
N 170 -800 170 -770 {}
N 150 -740 170 -740 {}
N 150 -800 150 -740 {}
N 170 -680 170 -650 {}
N 130 -680 170 -680 {}
N 110 -620 130 -620 {}
N 170 -620 210 -620 {}
N 170 -560 300 -560 {}
N 300 -740 300 -560 {}
N 210 -740 300 -740 {}
N 620 -680 620 -650 {}
N 920 -680 920 -650 {}
N 770 -680 920 -680 {}
N 770 -710 770 -680 {}
N 770 -800 770 -770 {}
N 770 -740 790 -740 {}
N 790 -800 790 -740 {}
N 620 -590 620 -560 {}
N 920 -590 920 -560 {}
N 770 -560 920 -560 {}
N 770 -240 770 -210 {}
N 770 -400 810 -400 {}
N 560 -620 580 -620 {}
N 860 -620 880 -620 {}
N 710 -740 730 -740 {}
N 620 -620 660 -620 {}
N 920 -620 960 -620 {}
N 770 -120 770 -90 {}
N 730 -120 770 -120 {}
N 770 -30 770 0 {}
N 750 -60 770 -60 {}
N 750 -60 750 0 {}
N 710 -180 730 -180 {}
N 770 -180 810 -180 {}
N 770 -240 900 -240 {}
N 900 -240 900 -60 {}
N 810 -60 900 -60 {}
N 1320 -800 1320 -770 {}
N 1320 -740 1340 -740 {}
N 1340 -800 1340 -740 {}
N 1320 -680 1320 -650 {}
N 1280 -680 1320 -680 {}
N 1260 -740 1280 -740 {}
N 1260 -620 1280 -620 {}
N 1320 -620 1360 -620 {}
N 1320 -240 1320 -210 {}
N 1320 -400 1360 -400 {}
N 1260 -180 1280 -180 {}
N 1320 -180 1360 -180 {}
N 1320 -120 1320 -90 {}
N 1280 -120 1320 -120 {}
N 1260 -60 1280 -60 {}
N 1320 -30 1320 0 {}
N 1320 -60 1340 -60 {}
N 1340 -60 1340 0 {}
N 1620 -120 1620 -90 {}
N 1320 -240 1620 -240 {}
N 1560 -120 1620 -120 {}
N 1560 -120 1560 -60 {}
N 1560 -60 1580 -60 {}
N 1620 -30 1620 0 {}
N 1620 -60 1640 -60 {}
N 1640 -60 1640 0 {}
N 1920 -800 1920 -770 {}
N 1920 -740 1940 -740 {}
N 1940 -800 1940 -740 {}
N 1920 -680 1920 -650 {}
N 1880 -680 1920 -680 {}
N 1860 -740 1880 -740 {}
N 1860 -620 1880 -620 {}
N 1920 -620 1960 -620 {}
N 1920 -400 1920 -210 {}
N 1920 -400 1960 -400 {}
N 1860 -180 1880 -180 {}
N 1920 -180 1960 -180 {}
N 1920 -120 1920 -90 {}
N 1880 -120 1920 -120 {}
N 1860 -60 1880 -60 {}
N 1920 -30 1920 0 {}
N 1920 -60 1940 -60 {}
N 1940 -60 1940 0 {}
N 2220 -800 2220 -770 {}
N 2220 -740 2240 -740 {}
N 2240 -800 2240 -740 {}
N 2220 -680 2220 -560 {}
N 1920 -560 2220 -560 {}
N 2160 -680 2220 -680 {}
N 2160 -740 2160 -680 {}
N 2160 -740 2180 -740 {}
N 2620 -800 2620 -770 {}
N 2620 -740 2640 -740 {}
N 2640 -800 2640 -740 {}
N 2620 -710 2620 -680 {}
N 2560 -740 2580 -740 {}
N 2920 -800 2920 -770 {}
N 2920 -740 2940 -740 {}
N 2940 -800 2940 -740 {}
N 2920 -710 2920 -680 {}
N 2860 -740 2880 -740 {}
N 3220 -800 3220 -770 {}
N 3220 -740 3240 -740 {}
N 3240 -800 3240 -740 {}
N 3220 -710 3220 -680 {}
N 3160 -740 3180 -740 {}
N 3520 -800 3520 -770 {}
N 3520 -740 3540 -740 {}
N 3540 -800 3540 -740 {}
N 3520 -710 3520 -680 {}
N 3460 -740 3480 -740 {}
N 3520 -680 3820 -680 {}
N 2770 -680 2770 -650 {}
N 3370 -680 3370 -650 {}
N 2710 -620 2730 -620 {}
N 3310 -620 3330 -620 {}
N 2770 -620 2810 -620 {}
N 3370 -620 3410 -620 {}
N 2770 -590 2770 -500 {}
N 2770 -500 5700 -500 {}
N 3370 -590 3370 -540 {}
N 3370 -540 5700 -540 {}
N 3820 -680 3820 -650 {}
N 3760 -620 3780 -620 {}
N 3820 -590 3820 -560 {}
N 3820 -620 3840 -620 {}
N 3840 -620 3840 -560 {}
N 3840 -560 4120 -560 {}
N 4120 -800 4120 -770 {}
N 4120 -740 4140 -740 {}
N 4140 -800 4140 -740 {}
N 4120 -710 4120 -560 {}
N 4060 -740 4080 -740 {}
N 2620 -120 2620 -90 {}
N 2620 -30 2620 0 {}
N 2620 -60 2640 -60 {}
N 2640 -60 2640 0 {}
N 2560 -60 2580 -60 {}
N 2920 -120 2920 -90 {}
N 2920 -30 2920 0 {}
N 2920 -60 2940 -60 {}
N 2940 -60 2940 0 {}
N 2860 -60 2880 -60 {}
N 3220 -120 3220 -90 {}
N 3220 -30 3220 0 {}
N 3220 -60 3240 -60 {}
N 3240 -60 3240 0 {}
N 3160 -60 3180 -60 {}
N 3520 -120 3520 -90 {}
N 3520 -30 3520 0 {}
N 3520 -60 3540 -60 {}
N 3540 -60 3540 0 {}
N 3460 -60 3480 -60 {}
N 3370 -120 3520 -120 {}
N 2770 -150 2770 -120 {}
N 3370 -150 3370 -120 {}
N 2710 -180 2730 -180 {}
N 3310 -180 3330 -180 {}
N 2770 -180 2810 -180 {}
N 3370 -180 3410 -180 {}
N 2770 -300 2770 -210 {}
N 2770 -300 5700 -300 {}
N 3370 -260 3370 -210 {}
N 3370 -260 5700 -260 {}
N 4420 -800 4420 -770 {}
N 4420 -740 4440 -740 {}
N 4440 -800 4440 -740 {}
N 4420 -710 4420 -680 {}
N 4360 -740 4380 -740 {}
N 4720 -800 4720 -770 {}
N 4720 -740 4740 -740 {}
N 4740 -800 4740 -740 {}
N 4720 -710 4720 -680 {}
N 4660 -740 4680 -740 {}
N 5020 -800 5020 -770 {}
N 5020 -740 5040 -740 {}
N 5040 -800 5040 -740 {}
N 5020 -710 5020 -680 {}
N 4960 -740 4980 -740 {}
N 5320 -800 5320 -770 {}
N 5320 -740 5340 -740 {}
N 5340 -800 5340 -740 {}
N 5320 -710 5320 -680 {}
N 5260 -740 5280 -740 {}
N 5320 -680 5700 -680 {}
N 4420 -120 4420 -90 {}
N 4420 -30 4420 0 {}
N 4420 -60 4440 -60 {}
N 4440 -60 4440 0 {}
N 4360 -60 4380 -60 {}
N 4720 -120 4720 -90 {}
N 4720 -30 4720 0 {}
N 4720 -60 4740 -60 {}
N 4740 -60 4740 0 {}
N 4660 -60 4680 -60 {}
N 5020 -120 5020 -90 {}
N 5020 -30 5020 0 {}
N 5020 -60 5040 -60 {}
N 5040 -60 5040 0 {}
N 4960 -60 4980 -60 {}
N 5320 -120 5320 -90 {}
N 5320 -30 5320 0 {}
N 5320 -60 5340 -60 {}
N 5340 -60 5340 0 {}
N 5260 -60 5280 -60 {}
N 5320 -120 5700 -120 {}
N 20 -120 170 -120 {}
N -400 0 170 0 {}
N 170 0 190 0 {}
N 20 -240 170 -240 {}
N 170 -560 170 -400 {}
N 150 -800 170 -800 {}
N -400 -800 150 -800 {}
N 170 -710 170 -680 {}
N 170 -590 170 -560 {}
N 620 -680 770 -680 {}
N 170 -800 770 -800 {}
N 770 -800 790 -800 {}
N 620 -560 770 -560 {}
N 770 -560 770 -400 {}
N 770 -150 770 -120 {}
N 750 0 770 0 {}
N 190 0 750 0 {}
N 770 -400 770 -240 {}
N 790 -800 1320 -800 {}
N 1320 -800 1340 -800 {}
N 1320 -710 1320 -680 {}
N 1320 -590 1320 -400 {}
N 1320 -150 1320 -120 {}
N 770 0 1320 0 {}
N 1320 0 1340 0 {}
N 1320 -400 1320 -240 {}
N 1620 -240 1620 -120 {}
N 1340 0 1620 0 {}
N 1620 0 1640 0 {}
N 1340 -800 1920 -800 {}
N 1920 -800 1940 -800 {}
N 1920 -710 1920 -680 {}
N 1920 -560 1920 -400 {}
N 1920 -150 1920 -120 {}
N 1640 0 1920 0 {}
N 1920 0 1940 0 {}
N 1940 -800 2220 -800 {}
N 2220 -800 2240 -800 {}
N 1920 -590 1920 -560 {}
N 2220 -710 2220 -680 {}
N 2240 -800 2620 -800 {}
N 2620 -800 2640 -800 {}
N 2640 -800 2920 -800 {}
N 2920 -800 2940 -800 {}
N 2770 -680 2920 -680 {}
N 2940 -800 3220 -800 {}
N 3220 -800 3240 -800 {}
N 2920 -680 3220 -680 {}
N 3240 -800 3520 -800 {}
N 3520 -800 3540 -800 {}
N 3370 -680 3520 -680 {}
N 2620 -680 2770 -680 {}
N 3220 -680 3370 -680 {}
N 3820 -560 3840 -560 {}
N 3540 -800 4120 -800 {}
N 4120 -800 4140 -800 {}
N 1940 0 2620 0 {}
N 2620 0 2640 0 {}
N 2770 -120 2920 -120 {}
N 2640 0 2920 0 {}
N 2920 0 2940 0 {}
N 2920 -120 3220 -120 {}
N 2940 0 3220 0 {}
N 3220 0 3240 0 {}
N 3240 0 3520 0 {}
N 3520 0 3540 0 {}
N 2620 -120 2770 -120 {}
N 3220 -120 3370 -120 {}
N 4140 -800 4420 -800 {}
N 4420 -800 4440 -800 {}
N 4440 -800 4720 -800 {}
N 4720 -800 4740 -800 {}
N 4420 -680 4720 -680 {}
N 4740 -800 5020 -800 {}
N 5020 -800 5040 -800 {}
N 4720 -680 5020 -680 {}
N 5040 -800 5320 -800 {}
N 5020 -680 5320 -680 {}
N 3540 0 4420 0 {}
N 4420 0 4440 0 {}
N 4420 -120 4720 -120 {}
N 4440 0 4720 0 {}
N 4720 0 4740 0 {}
N 4720 -120 5020 -120 {}
N 4740 0 5020 0 {}
N 5020 0 5040 0 {}
N 5020 -120 5320 -120 {}
N 5040 0 5320 0 {}
C {devices/iopin.sym} -400 -800 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 0 0 1 {name=p2 lab=VSS}
C {devices/iopin.sym} -400 -440 0 1 {name=p3 lab=IP}
C {devices/iopin.sym} -400 -400 0 1 {name=p4 lab=IM}
C {devices/iopin.sym} 5700 -260 0 0 {name=p5 lab=TL}
C {devices/iopin.sym} 5700 -300 0 0 {name=p6 lab=TR}
C {devices/iopin.sym} 5700 -540 0 0 {name=p7 lab=BL}
C {devices/iopin.sym} 5700 -500 0 0 {name=p8 lab=BR}
C {devices/iopin.sym} -400 -360 0 1 {name=p9 lab=VBN}
C {devices/iopin.sym} -400 -320 0 1 {name=p10 lab=VBP}
C {devices/iopin.sym} -400 -280 0 1 {name=p11 lab=VBPC}
C {devices/iopin.sym} -400 -240 0 1 {name=p12 lab=VBNC}
C {devices/iopin.sym} 5700 -120 0 0 {name=p13 lab=ITN}
C {devices/iopin.sym} 5700 -680 0 0 {name=p14 lab=ITP}
C {devices/iopin.sym} -400 -200 0 1 {name=p15 lab=P_ENABLE}
C {devices/iopin.sym} -400 -160 0 1 {name=p16 lab=P_DISABLE}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -180 0 0 {name=M13 l=8.3u w=14.5u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -180 0 0 {name=M14 l=8.3u w=14.5u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 150 -60 0 0 {name=M15 l=6u w=25.2u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -40 -180 0 0 {name=l1 lab=IP}
C {devices/lab_pin.sym} 260 -180 0 0 {name=l2 lab=IM}
C {devices/lab_pin.sym} 110 -60 0 0 {name=l3 lab=VBN}
C {devices/lab_pin.sym} 60 -180 0 1 {name=l4 lab=VSS}
C {devices/lab_pin.sym} 360 -180 0 1 {name=l5 lab=VSS}
C {devices/lab_pin.sym} 320 -120 0 1 {name=l6 lab=SNR}
C {devices/lab_pin.sym} 210 -400 0 1 {name=l7 lab=NREP}
C {sg13g2_pr/sg13_hv_pmos.sym} 190 -740 0 1 {name=M19 l=3u w=28u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 150 -620 0 0 {name=M20 l=1u w=28u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 130 -680 0 0 {name=l8 lab=XN}
C {devices/lab_pin.sym} 110 -620 0 0 {name=l9 lab=VBPC}
C {devices/lab_pin.sym} 210 -620 0 1 {name=l10 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -620 0 0 {name=M16 l=4u w=26u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -620 0 0 {name=M17 l=4u w=26u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 750 -740 0 0 {name=M18 l=4u w=56u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 560 -620 0 0 {name=l11 lab=IP}
C {devices/lab_pin.sym} 860 -620 0 0 {name=l12 lab=IM}
C {devices/lab_pin.sym} 710 -740 0 0 {name=l13 lab=VBP}
C {devices/lab_pin.sym} 660 -620 0 1 {name=l14 lab=WP}
C {devices/lab_pin.sym} 960 -620 0 1 {name=l15 lab=WP}
C {devices/lab_pin.sym} 920 -680 0 1 {name=l16 lab=SPR}
C {devices/lab_pin.sym} 810 -400 0 1 {name=l17 lab=PREP}
C {sg13g2_pr/sg13_hv_nmos.sym} 790 -60 0 1 {name=M25 l=3u w=11.2u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 750 -180 0 0 {name=M26 l=1u w=11.2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 730 -120 0 0 {name=l18 lab=XP}
C {devices/lab_pin.sym} 710 -180 0 0 {name=l19 lab=VBNC}
C {devices/lab_pin.sym} 810 -180 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 -740 0 0 {name=M21 l=3u w=28u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 -620 0 0 {name=M22 l=1u w=28u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 -180 0 0 {name=M28 l=1u w=11.2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 -60 0 0 {name=M27 l=3u w=11.2u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 -60 0 0 {name=M31 l=6u w=25.2u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1280 -680 0 0 {name=l21 lab=XNA}
C {devices/lab_pin.sym} 1260 -740 0 0 {name=l22 lab=NREP}
C {devices/lab_pin.sym} 1260 -620 0 0 {name=l23 lab=VBPC}
C {devices/lab_pin.sym} 1360 -620 0 1 {name=l24 lab=VDD}
C {devices/lab_pin.sym} 1360 -400 0 1 {name=l25 lab=A}
C {devices/lab_pin.sym} 1260 -180 0 0 {name=l26 lab=VBNC}
C {devices/lab_pin.sym} 1360 -180 0 1 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 1280 -120 0 0 {name=l28 lab=XPA}
C {devices/lab_pin.sym} 1260 -60 0 0 {name=l29 lab=PREP}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 -740 0 0 {name=M23 l=3u w=28u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 -620 0 0 {name=M24 l=1u w=28u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 -180 0 0 {name=M30 l=1u w=11.2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 -60 0 0 {name=M29 l=3u w=11.2u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 -740 0 0 {name=M32 l=4u w=56u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1880 -680 0 0 {name=l30 lab=XNB}
C {devices/lab_pin.sym} 1860 -740 0 0 {name=l31 lab=NREP}
C {devices/lab_pin.sym} 1860 -620 0 0 {name=l32 lab=VBPC}
C {devices/lab_pin.sym} 1960 -620 0 1 {name=l33 lab=VDD}
C {devices/lab_pin.sym} 1960 -400 0 1 {name=l34 lab=B}
C {devices/lab_pin.sym} 1860 -180 0 0 {name=l35 lab=VBNC}
C {devices/lab_pin.sym} 1960 -180 0 1 {name=l36 lab=VSS}
C {devices/lab_pin.sym} 1880 -120 0 0 {name=l37 lab=XPB}
C {devices/lab_pin.sym} 1860 -60 0 0 {name=l38 lab=PREP}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 -740 0 0 {name=M9 l=4u w=56u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2900 -740 0 0 {name=M10 l=4u w=56u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3200 -740 0 0 {name=M11 l=4u w=56u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3500 -740 0 0 {name=M12 l=4u w=56u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2560 -740 0 0 {name=l39 lab=VBP}
C {devices/lab_pin.sym} 2860 -740 0 0 {name=l40 lab=B}
C {devices/lab_pin.sym} 3160 -740 0 0 {name=l41 lab=B}
C {devices/lab_pin.sym} 3460 -740 0 0 {name=l42 lab=B}
C {devices/lab_wire.sym} 3670 -680 0 0 {name=l43 lab=SP}
C {sg13g2_pr/sg13_hv_pmos.sym} 2750 -620 0 0 {name=M3 l=4u w=26u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3350 -620 0 0 {name=M4 l=4u w=26u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2710 -620 0 0 {name=l44 lab=IP}
C {devices/lab_pin.sym} 3310 -620 0 0 {name=l45 lab=IM}
C {devices/lab_pin.sym} 2810 -620 0 1 {name=l46 lab=WP}
C {devices/lab_pin.sym} 3410 -620 0 1 {name=l47 lab=WP}
C {sg13g2_pr/sg13_hv_pmos.sym} 3800 -620 0 0 {name=M41 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3760 -620 0 0 {name=l48 lab=P_DISABLE}
C {sg13g2_pr/sg13_hv_pmos.sym} 4100 -740 0 0 {name=M42 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 4060 -740 0 0 {name=l49 lab=P_ENABLE}
C {devices/lab_wire.sym} 3970 -560 0 0 {name=l50 lab=WP}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 -60 0 0 {name=M5 l=6u w=25.2u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2900 -60 0 0 {name=M6 l=6u w=25.2u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3200 -60 0 0 {name=M7 l=6u w=25.2u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3500 -60 0 0 {name=M8 l=6u w=25.2u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2560 -60 0 0 {name=l51 lab=VBN}
C {devices/lab_pin.sym} 2860 -60 0 0 {name=l52 lab=A}
C {devices/lab_pin.sym} 3160 -60 0 0 {name=l53 lab=A}
C {devices/lab_pin.sym} 3460 -60 0 0 {name=l54 lab=A}
C {devices/lab_pin.sym} 3520 -120 0 1 {name=l55 lab=SN}
C {sg13g2_pr/sg13_hv_nmos.sym} 2750 -180 0 0 {name=M1 l=8.3u w=14.5u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3350 -180 0 0 {name=M2 l=8.3u w=14.5u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2710 -180 0 0 {name=l56 lab=IP}
C {devices/lab_pin.sym} 3310 -180 0 0 {name=l57 lab=IM}
C {devices/lab_pin.sym} 2810 -180 0 1 {name=l58 lab=VSS}
C {devices/lab_pin.sym} 3410 -180 0 1 {name=l59 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 4400 -740 0 0 {name=M37 l=4u w=56u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 4700 -740 0 0 {name=M38 l=4u w=56u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 5000 -740 0 0 {name=M39 l=4u w=56u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 5300 -740 0 0 {name=M40 l=4u w=56u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 4360 -740 0 0 {name=l60 lab=VBP}
C {devices/lab_pin.sym} 4660 -740 0 0 {name=l61 lab=B}
C {devices/lab_pin.sym} 4960 -740 0 0 {name=l62 lab=B}
C {devices/lab_pin.sym} 5260 -740 0 0 {name=l63 lab=B}
C {sg13g2_pr/sg13_hv_nmos.sym} 4400 -60 0 0 {name=M33 l=6u w=25.2u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 4700 -60 0 0 {name=M34 l=6u w=25.2u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 5000 -60 0 0 {name=M35 l=6u w=25.2u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 5300 -60 0 0 {name=M36 l=6u w=25.2u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4360 -60 0 0 {name=l64 lab=VBN}
C {devices/lab_pin.sym} 4660 -60 0 0 {name=l65 lab=A}
C {devices/lab_pin.sym} 4960 -60 0 0 {name=l66 lab=A}
C {devices/lab_pin.sym} 5260 -60 0 0 {name=l67 lab=A}
