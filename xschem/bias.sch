v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {reference} -40 -760 0 0 0.3 0.3 {}
T {n sink copies, VBP and the p diodes} 320 -760 0 0 0.3 0.3 {}
T {p source copies, n diodes} 1760 -760 0 0 0.3 0.3 {}
T {wire loads} 1760 50 0 0 0.3 0.3 {}
T {tail unit as diode,
VBN for 10 uA} 100 -105 0 0 0.2 0.2 {}
T {wide cascode diode on M1,
the sinks' cascode bias} 100 -225 0 0 0.2 0.2 {}
T {unit copy,
10 uA for VBP} 460 -105 0 0 0.2 0.2 {}
T {same as M2,
so M3 sees M1's Vds} 460 -225 0 0 0.2 0.2 {}
T {p tail unit as diode} 460 -605 0 0 0.2 0.2 {}
T {unit copy,
10 uA for VBP1} 820 -105 0 0 0.2 0.2 {}
T {cascode like M4} 820 -225 0 0 0.2 0.2 {}
T {6.7 kOhm, 5.6 times a top source's,
same 0.07 V drop} 820 -605 0 0 0.2 0.2 {}
T {a top source over 5.6,
56 uA there} 820 -525 0 0 0.2 0.2 {}
T {unit copy,
10 uA for VBPC} 1180 -105 0 0 0.2 0.2 {}
T {cascode like M4} 1180 -225 0 0 0.2 0.2 {}
T {moderate diode on 21 kOhm,
the drop flat over temperature,
so top sources and cascodes
both keep 50 mV} 1180 -605 0 0 0.2 0.2 {}
T {p unit copy, 10 uA into
the summing stage's VBNC diode} 2620 -605 0 0 0.2 0.2 {}
T {unit copy,
10 uA for VABP} 1540 -105 0 0 0.2 0.2 {}
T {cascode like M4} 1540 -225 0 0 0.2 0.2 {}
T {class-AB p device
at 10 uA} 1540 -485 0 0 0.2 0.2 {}
T {output pMOS over 24,
sets its idle current} 1540 -605 0 0 0.2 0.2 {}
T {p unit copy,
10 uA for VABN} 2260 -605 0 0 0.2 0.2 {}
T {class-AB n device
at 10 uA} 2260 -225 0 0 0.2 0.2 {}
T {output nMOS over 24,
sets its idle current} 2260 -105 0 0 0.2 0.2 {}
T {p unit copy,
10 uA for VBNCI} 1900 -605 0 0 0.2 0.2 {}
T {weak diode, copy cascodes
clear of node A at 0.7 V} 1900 -105 0 0 0.2 0.2 {}
N -40 -260 20 -260 {}
N 20 -260 20 -230 {}
N -40 -260 -40 -200 {}
N -40 -200 -20 -200 {}
N 20 -140 20 -110 {}
N -40 -140 20 -140 {}
N -40 -140 -40 -80 {}
N -40 -80 -20 -80 {}
N 20 -50 20 0 {}
N 20 -200 40 -200 {}
N 40 -80 40 0 {}
N 20 -80 40 -80 {}
N 380 -640 380 -610 {}
N 380 -580 400 -580 {}
N 400 -640 400 -580 {}
N 380 -380 380 -230 {}
N 320 -520 380 -520 {}
N 320 -580 320 -520 {}
N 320 -580 340 -580 {}
N 380 -380 420 -380 {}
N 320 -200 340 -200 {}
N 380 -140 380 -110 {}
N 340 -140 380 -140 {}
N 320 -80 340 -80 {}
N 380 -50 380 0 {}
N 380 -200 400 -200 {}
N 400 -80 400 0 {}
N 380 -80 400 -80 {}
N 740 -640 740 -610 {}
N 740 -550 740 -530 {}
N 740 -500 760 -500 {}
N 760 -640 760 -500 {}
N 680 -500 700 -500 {}
N 680 -500 680 -440 {}
N 680 -440 740 -440 {}
N 740 -470 740 -440 {}
N 740 -440 740 -380 {}
N 740 -380 740 -230 {}
N 740 -380 780 -380 {}
N 680 -200 700 -200 {}
N 740 -140 740 -110 {}
N 700 -140 740 -140 {}
N 680 -80 700 -80 {}
N 740 -50 740 0 {}
N 740 -200 760 -200 {}
N 760 -80 760 0 {}
N 740 -80 760 -80 {}
N 1100 -640 1100 -610 {}
N 1100 -380 1100 -230 {}
N 1100 -380 1140 -380 {}
N 1040 -200 1060 -200 {}
N 1100 -140 1100 -110 {}
N 1060 -140 1100 -140 {}
N 1040 -80 1060 -80 {}
N 1100 -50 1100 0 {}
N 1100 -200 1120 -200 {}
N 1120 -80 1120 0 {}
N 1100 -80 1120 -80 {}
N 1460 -640 1460 -610 {}
N 1460 -520 1460 -490 {}
N 1400 -520 1460 -520 {}
N 1400 -580 1400 -520 {}
N 1400 -580 1420 -580 {}
N 1460 -320 1460 -230 {}
N 1400 -400 1460 -400 {}
N 1400 -460 1400 -400 {}
N 1400 -460 1420 -460 {}
N 1460 -320 1500 -320 {}
N 1460 -460 1480 -460 {}
N 1480 -580 1480 -460 {}
N 1460 -580 1480 -580 {}
N 1400 -200 1420 -200 {}
N 1460 -140 1460 -110 {}
N 1420 -140 1460 -140 {}
N 1400 -80 1420 -80 {}
N 1460 -50 1460 0 {}
N 1460 -200 1480 -200 {}
N 1480 -80 1480 0 {}
N 1460 -80 1480 -80 {}
N 1760 -580 1780 -580 {}
N 1820 -640 1820 -610 {}
N 1820 -580 1840 -580 {}
N 1840 -640 1840 -580 {}
N 1820 -140 1820 -110 {}
N 1760 -140 1820 -140 {}
N 1760 -140 1760 -80 {}
N 1760 -80 1780 -80 {}
N 1820 -380 1860 -380 {}
N 1820 -50 1820 0 {}
N 1820 -80 1840 -80 {}
N 1840 -80 1840 0 {}
N 2120 -580 2140 -580 {}
N 2180 -640 2180 -610 {}
N 2180 -580 2200 -580 {}
N 2200 -640 2200 -580 {}
N 2180 -260 2180 -230 {}
N 2120 -260 2180 -260 {}
N 2120 -260 2120 -200 {}
N 2120 -200 2140 -200 {}
N 2180 -380 2220 -380 {}
N 2180 -140 2180 -110 {}
N 2120 -140 2180 -140 {}
N 2120 -140 2120 -80 {}
N 2120 -80 2140 -80 {}
N 2180 -50 2180 0 {}
N 2180 -200 2200 -200 {}
N 2200 -80 2200 0 {}
N 2180 -80 2200 -80 {}
N 2480 -580 2500 -580 {}
N 2540 -640 2540 -610 {}
N 2540 -580 2560 -580 {}
N 2560 -640 2560 -580 {}
N 2540 -380 2580 -380 {}
N 1800 80 1800 110 {}
N 1920 80 1920 110 {}
N 2040 80 2040 110 {}
N 2160 80 2160 110 {}
N 2280 80 2280 110 {}
N 2400 80 2400 110 {}
N 2520 80 2520 110 {}
N 2640 80 2640 110 {}
N 1800 170 1800 200 {}
N 1920 170 1920 200 {}
N 2040 170 2040 200 {}
N 2160 170 2160 200 {}
N 2280 170 2280 200 {}
N 2400 170 2400 200 {}
N 2520 170 2520 200 {}
N 2640 170 2640 200 {}
N 2520 200 2640 200 {}
N -200 -260 -40 -260 {}
N 20 -170 20 -140 {}
N -200 0 20 0 {}
N 20 0 40 0 {}
N 40 -200 40 -80 {}
N -200 -640 380 -640 {}
N 380 -640 400 -640 {}
N 380 -550 380 -520 {}
N 380 -520 380 -380 {}
N 380 -170 380 -140 {}
N 40 0 380 0 {}
N 380 0 400 0 {}
N 400 -200 400 -80 {}
N 400 -640 740 -640 {}
N 740 -640 760 -640 {}
N 740 -170 740 -140 {}
N 400 0 740 0 {}
N 740 0 760 0 {}
N 760 -200 760 -80 {}
N 760 -640 1100 -640 {}
N 1100 -640 1120 -640 {}
N 1100 -170 1100 -140 {}
N 760 0 1100 0 {}
N 1100 0 1120 0 {}
N 1120 -200 1120 -80 {}
N 1120 -640 1460 -640 {}
N 1460 -550 1460 -520 {}
N 1460 -430 1460 -400 {}
N 1460 -400 1460 -320 {}
N 1460 -640 1480 -640 {}
N 1480 -640 1480 -580 {}
N 1460 -170 1460 -140 {}
N 1120 0 1460 0 {}
N 1460 0 1480 0 {}
N 1480 -200 1480 -80 {}
N 1480 -640 1820 -640 {}
N 1820 -640 1840 -640 {}
N 1820 -380 1820 -140 {}
N 1820 -550 1820 -380 {}
N 1480 0 1820 0 {}
N 1820 0 1840 0 {}
N 1840 -640 2180 -640 {}
N 2180 -640 2200 -640 {}
N 2180 -380 2180 -260 {}
N 2180 -550 2180 -380 {}
N 2180 -170 2180 -140 {}
N 1840 0 2180 0 {}
N 2180 0 2200 0 {}
N 2200 -200 2200 -80 {}
N 2200 -640 2540 -640 {}
N 2540 -640 2560 -640 {}
N 2540 -550 2540 -380 {}
N 2200 0 2540 0 {}
N 1760 200 1800 200 {}
N 1800 200 1920 200 {}
N 1920 200 2040 200 {}
N 2040 200 2160 200 {}
N 2160 200 2280 200 {}
N 2280 200 2400 200 {}
N 2400 200 2520 200 {}
C {devices/iopin.sym} -200 -640 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} -200 0 0 1 {name=p2 lab=VSS}
C {devices/iopin.sym} -200 -260 0 1 {name=p3 lab=IBIAS}
C {devices/iopin.sym} 3300 -560 0 0 {name=p4 lab=VBN}
C {devices/iopin.sym} 3300 -520 0 0 {name=p5 lab=VBP}
C {devices/iopin.sym} 3300 -480 0 0 {name=p6 lab=VBP1}
C {devices/iopin.sym} 3300 -440 0 0 {name=p7 lab=VBPC}
C {devices/iopin.sym} 3300 -400 0 0 {name=p8 lab=VBNC}
C {devices/iopin.sym} 3300 -360 0 0 {name=p9 lab=VBNCI}
C {devices/iopin.sym} 3300 -320 0 0 {name=p10 lab=VABP}
C {devices/iopin.sym} 3300 -280 0 0 {name=p11 lab=VABN}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -80 0 0 {name=M1 l=6u w=18u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -200 0 0 {name=M2 l=1u w=36u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -40 -140 0 0 {name=l1 lab=VBN}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 -80 0 0 {name=M3 l=6u w=18u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 -200 0 0 {name=M4 l=1u w=36u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 -580 0 0 {name=M5 l=4u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -380 0 1 {name=l2 lab=VBP}
C {devices/lab_pin.sym} 320 -200 0 0 {name=l3 lab=IBIAS}
C {devices/lab_pin.sym} 340 -140 0 0 {name=l4 lab=Y1}
C {devices/lab_pin.sym} 320 -80 0 0 {name=l5 lab=VBN}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 -80 0 0 {name=M6 l=6u w=18u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 -200 0 0 {name=M7 l=1u w=36u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 -500 0 0 {name=M8 l=8u w=160u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 740 -580 0 0 {name=R2 w=4.8u l=123u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 740 -540 0 1 {name=l_yt lab=YT}
C {devices/lab_pin.sym} 780 -380 0 1 {name=l6 lab=VBP1}
C {devices/lab_pin.sym} 680 -200 0 0 {name=l7 lab=IBIAS}
C {devices/lab_pin.sym} 700 -140 0 0 {name=l8 lab=Y2}
C {devices/lab_pin.sym} 680 -80 0 0 {name=l9 lab=VBN}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 -80 0 0 {name=M9 l=6u w=18u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 -200 0 0 {name=M10 l=1u w=36u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 -480 0 0 {name=M11 l=4u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1140 -380 0 1 {name=l10 lab=VBPC}
C {devices/lab_pin.sym} 1040 -200 0 0 {name=l11 lab=IBIAS}
C {devices/lab_pin.sym} 1060 -140 0 0 {name=l12 lab=Y3}
C {devices/lab_pin.sym} 1040 -80 0 0 {name=l13 lab=VBN}
C {sg13g2_pr/sg13_hv_pmos.sym} 2520 -580 0 0 {name=M12 l=4u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2480 -580 0 0 {name=l14 lab=VBP}
C {devices/lab_pin.sym} 2580 -380 0 1 {name=l15 lab=VBNC}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 -80 0 0 {name=M14 l=6u w=18u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 -200 0 0 {name=M15 l=1u w=36u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 -460 0 0 {name=M16 l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 -580 0 0 {name=M17 l=0.5u w=8.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1400 -520 0 0 {name=l18 lab=X1}
C {devices/lab_pin.sym} 1500 -320 0 1 {name=l19 lab=VABP}
C {devices/lab_pin.sym} 1400 -200 0 0 {name=l20 lab=IBIAS}
C {devices/lab_pin.sym} 1420 -140 0 0 {name=l21 lab=Y5}
C {devices/lab_pin.sym} 1400 -80 0 0 {name=l22 lab=VBN}
C {sg13g2_pr/sg13_hv_pmos.sym} 2160 -580 0 0 {name=M18 l=4u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 -580 0 0 {name=l23 lab=VBP}
C {sg13g2_pr/sg13_hv_nmos.sym} 2160 -200 0 0 {name=M19 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2160 -80 0 0 {name=M20 l=0.6u w=2.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2220 -380 0 1 {name=l24 lab=VABN}
C {devices/lab_pin.sym} 2120 -140 0 0 {name=l25 lab=X2}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 -580 0 0 {name=M21 l=4u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1760 -580 0 0 {name=l26 lab=VBP}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 -80 0 0 {name=M22 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1860 -380 0 1 {name=l27 lab=VBNCI}
C {devices/capa.sym} 1800 140 0 0 {name=CW1 m=1 value=50f lvs_ignore=open}
C {devices/capa.sym} 1920 140 0 0 {name=CW2 m=1 value=50f lvs_ignore=open}
C {devices/capa.sym} 2040 140 0 0 {name=CW3 m=1 value=20f lvs_ignore=open}
C {devices/capa.sym} 2160 140 0 0 {name=CW4 m=1 value=30f lvs_ignore=open}
C {devices/capa.sym} 2280 140 0 0 {name=CW5 m=1 value=30f lvs_ignore=open}
C {devices/capa.sym} 2400 140 0 0 {name=CW6 m=1 value=20f lvs_ignore=open}
C {devices/capa.sym} 2520 140 0 0 {name=CW7 m=1 value=20f lvs_ignore=open}
C {devices/capa.sym} 2640 140 0 0 {name=CW8 m=1 value=20f lvs_ignore=open}
C {devices/lab_pin.sym} 1800 80 0 1 {name=l28 lab=VBN}
C {devices/lab_pin.sym} 1920 80 0 1 {name=l29 lab=VBP}
C {devices/lab_pin.sym} 2040 80 0 1 {name=l30 lab=VBP1}
C {devices/lab_pin.sym} 2160 80 0 1 {name=l31 lab=VBPC}
C {devices/lab_pin.sym} 2280 80 0 1 {name=l32 lab=VBNC}
C {devices/lab_pin.sym} 2400 80 0 1 {name=l33 lab=VBNCI}
C {devices/lab_pin.sym} 2520 80 0 1 {name=l34 lab=VABP}
C {devices/lab_pin.sym} 2640 80 0 1 {name=l35 lab=VABN}
C {devices/lab_pin.sym} 1760 200 0 0 {name=l36 lab=VSS}
N 1100 -550 1100 -510 {}
N 1100 -450 1100 -380 {}
N 1040 -480 1060 -480 {}
N 1040 -480 1040 -420 {}
N 1040 -420 1100 -420 {}
N 1100 -480 1120 -480 {}
N 1120 -640 1120 -480 {}
N 2560 -640 2900 -640 {}
N 2540 0 2900 0 {}
N 2900 -640 2900 -610 {}
N 2900 -580 2920 -580 {}
N 2920 -640 2920 -580 {}
N 2900 -380 2900 -230 {}
N 2840 -520 2900 -520 {}
N 2840 -580 2840 -520 {}
N 2840 -580 2860 -580 {}
N 2900 -380 2940 -380 {}
N 2840 -200 2860 -200 {}
N 2900 -140 2900 -110 {}
N 2860 -140 2900 -140 {}
N 2840 -80 2860 -80 {}
N 2900 -50 2900 0 {}
N 2900 -200 2920 -200 {}
N 2920 -80 2920 0 {}
N 2900 -80 2920 -80 {}
N 2900 -640 2920 -640 {}
N 2900 -550 2900 -520 {}
N 2900 -520 2900 -380 {}
N 2900 -170 2900 -140 {}
N 2900 0 2920 0 {}
N 2920 -200 2920 -80 {}
N 2760 80 2760 110 {}
N 2760 170 2760 200 {}
N 2640 200 2760 200 {}
T {unit copy,
10 uA for VBPCI} 2980 -105 0 0 0.2 0.2 {}
T {cascode like M4} 2980 -225 0 0 0.2 0.2 {}
T {weak diode for the input stage's
copy cascodes, keeps the IBn* diode
0.2 V into saturation} 2980 -605 0 0 0.2 0.2 {}
T {21 kOhm, 0.21 V} 1180 -585 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1100 -580 0 0 {name=R9 w=1u l=82u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1100 -530 0 1 {name=l_yc lab=YC}
C {sg13g2_pr/sg13_hv_nmos.sym} 2880 -80 0 0 {name=M23 l=6u w=18u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2880 -200 0 0 {name=M24 l=1u w=36u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2880 -580 0 0 {name=M25 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2940 -380 0 1 {name=l40 lab=VBPCI}
C {devices/lab_pin.sym} 2840 -200 0 0 {name=l41 lab=IBIAS}
C {devices/lab_pin.sym} 2860 -140 0 0 {name=l42 lab=Y6}
C {devices/lab_pin.sym} 2840 -80 0 0 {name=l43 lab=VBN}
C {devices/iopin.sym} 3300 -240 0 0 {name=p12 lab=VBPCI}
C {devices/capa.sym} 2760 140 0 0 {name=CW9 m=1 value=20f lvs_ignore=open}
C {devices/lab_pin.sym} 2760 80 0 1 {name=l44 lab=VBPCI}
