v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {input chopper} 0 -100 0 0 0.3 0.3 {}
T {feedback select} 0 420 0 0 0.3 0.3 {}
T {gate drivers} 0 1360 0 0 0.3 0.3 {}
T {24 um as the select it replaces,
each kOhm costs 9 deg of buffer
margin at fast_cold} 530 35 0 0 0.2 0.2 {}
T {48 um, twice n for the
lower hole mobility} 1010 35 0 0 0.2 0.2 {}
T {24 um as the select it replaces,
each kOhm costs 9 deg of buffer
margin at fast_cold} 530 555 0 0 0.2 0.2 {}
T {48 um, twice n for the
lower hole mobility} 1010 555 0 0 0.2 0.2 {}
T {three gates on each input
load IP and IM alike} 1440 560 0 0 0.2 0.2 {}
T {one driver per gate, with B at VDD on the input gates,
gives every edge the same delay and matches the charge
left on IP and IM} 360 1345 0 0 0.2 0.2 {}
N 0 0 200 0 {}
N 200 0 420 0 {}
N 420 0 920 0 {}
N 200 0 200 200 {}
N 200 200 420 200 {}
N 420 200 920 200 {}
N 420 0 420 30 {}
N 920 0 920 30 {}
N 420 90 420 120 {}
N 920 90 920 120 {}
N 420 120 920 120 {}
N 380 60 360 60 {}
N 880 60 860 60 {}
N 420 60 460 60 {}
N 920 60 960 60 {}
N 420 200 420 230 {}
N 920 200 920 230 {}
N 420 290 420 320 {}
N 920 290 920 320 {}
N 420 320 920 320 {}
N 380 260 360 260 {}
N 880 260 860 260 {}
N 420 260 460 260 {}
N 920 260 960 260 {}
N 0 520 200 520 {}
N 200 520 420 520 {}
N 420 520 920 520 {}
N 200 520 200 720 {}
N 200 720 420 720 {}
N 420 720 920 720 {}
N 420 520 420 550 {}
N 920 520 920 550 {}
N 420 610 420 640 {}
N 920 610 920 640 {}
N 420 640 920 640 {}
N 380 580 360 580 {}
N 880 580 860 580 {}
N 420 580 460 580 {}
N 920 580 960 580 {}
N 420 720 420 750 {}
N 920 720 920 750 {}
N 420 810 420 840 {}
N 920 810 920 840 {}
N 420 840 920 840 {}
N 380 780 360 780 {}
N 880 780 860 780 {}
N 420 780 460 780 {}
N 920 780 960 780 {}
N 0 960 200 960 {}
N 200 960 420 960 {}
N 420 960 920 960 {}
N 200 960 200 1160 {}
N 200 1160 420 1160 {}
N 420 1160 920 1160 {}
N 420 960 420 990 {}
N 920 960 920 990 {}
N 420 1050 420 1080 {}
N 920 1050 920 1080 {}
N 420 1080 920 1080 {}
N 380 1020 360 1020 {}
N 880 1020 860 1020 {}
N 420 1020 460 1020 {}
N 920 1020 960 1020 {}
N 420 1160 420 1190 {}
N 920 1160 920 1190 {}
N 420 1250 420 1280 {}
N 920 1250 920 1280 {}
N 420 1280 920 1280 {}
N 380 1220 360 1220 {}
N 880 1220 860 1220 {}
N 420 1220 460 1220 {}
N 920 1220 960 1220 {}
N 920 120 1300 120 {}
N 1300 120 1600 120 {}
N 1300 120 1300 640 {}
N 920 640 1300 640 {}
N 1300 640 1300 1080 {}
N 920 1080 1300 1080 {}
N 920 320 1400 320 {}
N 1400 320 1400 840 {}
N 920 840 1400 840 {}
N 1400 840 1400 1280 {}
N 920 1280 1400 1280 {}
N 1400 1280 1600 1280 {}
N 0 1440 500 1440 {}
N 500 1440 1180 1440 {}
N 1180 1440 1860 1440 {}
N 0 1480 160 1480 {}
N 160 1480 840 1480 {}
N 840 1480 1520 1480 {}
N 0 1720 180 1720 {}
N 180 1720 520 1720 {}
N 0 1760 860 1760 {}
N 860 1760 1200 1760 {}
N 0 1800 1540 1800 {}
N 1540 1800 1880 1800 {}
N 200 1580 160 1580 {}
N 160 1580 160 1480 {}
N 200 1620 180 1620 {}
N 180 1620 180 1720 {}
N 400 1580 420 1580 {}
N 400 1620 420 1620 {}
N 540 1580 500 1580 {}
N 500 1580 500 1440 {}
N 540 1620 520 1620 {}
N 520 1620 520 1720 {}
N 740 1580 760 1580 {}
N 740 1620 760 1620 {}
N 880 1580 840 1580 {}
N 840 1580 840 1480 {}
N 880 1620 860 1620 {}
N 860 1620 860 1760 {}
N 1080 1580 1100 1580 {}
N 1080 1620 1100 1620 {}
N 1220 1580 1180 1580 {}
N 1180 1580 1180 1440 {}
N 1220 1620 1200 1620 {}
N 1200 1620 1200 1760 {}
N 1420 1580 1440 1580 {}
N 1420 1620 1440 1620 {}
N 1560 1580 1520 1580 {}
N 1520 1580 1520 1480 {}
N 1560 1620 1540 1620 {}
N 1540 1620 1540 1800 {}
N 1760 1580 1780 1580 {}
N 1760 1620 1780 1620 {}
N 1900 1580 1860 1580 {}
N 1860 1580 1860 1440 {}
N 1900 1620 1880 1620 {}
N 1880 1620 1880 1800 {}
N 2100 1580 2120 1580 {}
N 2100 1620 2120 1620 {}
C {devices/iopin.sym} 0 -240 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} 0 -200 0 1 {name=p2 lab=VSS}
C {devices/iopin.sym} 0 0 0 1 {name=p3 lab=SIG}
C {devices/iopin.sym} 0 520 0 1 {name=p4 lab=TAP}
C {devices/iopin.sym} 0 960 0 1 {name=p5 lab=OUT}
C {devices/iopin.sym} 1600 120 0 0 {name=p6 lab=IP}
C {devices/iopin.sym} 1600 1280 0 0 {name=p7 lab=IM}
C {devices/iopin.sym} 0 1480 0 1 {name=p8 lab=PH1}
C {devices/iopin.sym} 0 1440 0 1 {name=p9 lab=PH2}
C {devices/iopin.sym} 0 1760 0 1 {name=p10 lab=NORMAL}
C {devices/iopin.sym} 0 1800 0 1 {name=p11 lab=NORMAL_B}
C {devices/lab_pin.sym} 0 1720 0 0 {name=l27 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 60 0 0 {name=M1 l=0.6u w=24u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 60 2 1 {name=M2 l=0.5u w=48u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 360 60 0 0 {name=l1 lab=s1}
C {devices/lab_pin.sym} 860 60 0 0 {name=l2 lab=s1_b}
C {devices/lab_pin.sym} 460 60 0 1 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 960 60 0 1 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 260 0 0 {name=M3 l=0.6u w=24u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 260 2 1 {name=M4 l=0.5u w=48u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 360 260 0 0 {name=l5 lab=s2}
C {devices/lab_pin.sym} 860 260 0 0 {name=l6 lab=s2_b}
C {devices/lab_pin.sym} 460 260 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 960 260 0 1 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 580 0 0 {name=M7 l=0.6u w=24u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 580 2 1 {name=M8 l=0.5u w=48u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 360 580 0 0 {name=l9 lab=s4}
C {devices/lab_pin.sym} 860 580 0 0 {name=l10 lab=s4_b}
C {devices/lab_pin.sym} 460 580 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 960 580 0 1 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 780 0 0 {name=M5 l=0.6u w=24u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 780 2 1 {name=M6 l=0.5u w=48u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 360 780 0 0 {name=l13 lab=s3}
C {devices/lab_pin.sym} 860 780 0 0 {name=l14 lab=s3_b}
C {devices/lab_pin.sym} 460 780 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 960 780 0 1 {name=l16 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1020 0 0 {name=M11 l=0.6u w=24u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 1020 2 1 {name=M12 l=0.5u w=48u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 360 1020 0 0 {name=l17 lab=s6}
C {devices/lab_pin.sym} 860 1020 0 0 {name=l18 lab=s6_b}
C {devices/lab_pin.sym} 460 1020 0 1 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 960 1020 0 1 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1220 0 0 {name=M9 l=0.6u w=24u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 1220 2 1 {name=M10 l=0.5u w=48u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 360 1220 0 0 {name=l21 lab=s5}
C {devices/lab_pin.sym} 860 1220 0 0 {name=l22 lab=s5_b}
C {devices/lab_pin.sym} 460 1220 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 960 1220 0 1 {name=l24 lab=VDD}
C {gate_driver.sym} 300 1600 0 0 {name=xd1}
C {devices/lab_pin.sym} 300 1520 0 1 {name=l25 lab=VDD}
C {devices/lab_pin.sym} 300 1680 0 1 {name=l26 lab=VSS}
C {devices/lab_pin.sym} 420 1580 0 1 {name=l28 lab=s1}
C {devices/lab_pin.sym} 420 1620 0 1 {name=l29 lab=s1_b}
C {gate_driver.sym} 640 1600 0 0 {name=xd2}
C {devices/lab_pin.sym} 640 1520 0 1 {name=l30 lab=VDD}
C {devices/lab_pin.sym} 640 1680 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 760 1580 0 1 {name=l33 lab=s2}
C {devices/lab_pin.sym} 760 1620 0 1 {name=l34 lab=s2_b}
C {gate_driver.sym} 980 1600 0 0 {name=xd3}
C {devices/lab_pin.sym} 980 1520 0 1 {name=l35 lab=VDD}
C {devices/lab_pin.sym} 980 1680 0 1 {name=l36 lab=VSS}
C {devices/lab_pin.sym} 1100 1580 0 1 {name=l37 lab=s3}
C {devices/lab_pin.sym} 1100 1620 0 1 {name=l38 lab=s3_b}
C {gate_driver.sym} 1320 1600 0 0 {name=xd4}
C {devices/lab_pin.sym} 1320 1520 0 1 {name=l39 lab=VDD}
C {devices/lab_pin.sym} 1320 1680 0 1 {name=l40 lab=VSS}
C {devices/lab_pin.sym} 1440 1580 0 1 {name=l41 lab=s4}
C {devices/lab_pin.sym} 1440 1620 0 1 {name=l42 lab=s4_b}
C {gate_driver.sym} 1660 1600 0 0 {name=xd5}
C {devices/lab_pin.sym} 1660 1520 0 1 {name=l43 lab=VDD}
C {devices/lab_pin.sym} 1660 1680 0 1 {name=l44 lab=VSS}
C {devices/lab_pin.sym} 1780 1580 0 1 {name=l45 lab=s5}
C {devices/lab_pin.sym} 1780 1620 0 1 {name=l46 lab=s5_b}
C {gate_driver.sym} 2000 1600 0 0 {name=xd6}
C {devices/lab_pin.sym} 2000 1520 0 1 {name=l47 lab=VDD}
C {devices/lab_pin.sym} 2000 1680 0 1 {name=l48 lab=VSS}
C {devices/lab_pin.sym} 2120 1580 0 1 {name=l49 lab=s6}
C {devices/lab_pin.sym} 2120 1620 0 1 {name=l50 lab=s6_b}
