v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {top sources} 480 -1040 0 0 0.3 0.3 {}
T {floating source} -120 -660 0 0 0.3 0.3 {}
T {bottom mirror} 520 -190 0 0 0.3 0.3 {}
T {the output stage's class-AB pair
sits between GP and GN} 860 -550 0 0 0.2 0.2 {}
T {wire loads} 1000 60 0 0 0.3 0.3 {}
T {top source, 56 uA, 28 uA left at 4IB,
7200 um2, 0.3 mV of offset} 240 -845 0 1 0.2 0.2 {}
T {1.2 kOhm, 0.07 V, cuts the source's
offset share and leaves M3 its headroom} 240 -925 0 1 0.2 0.2 {}
T {top source, same W/L,
0.14 to 0.17 V vgt} 960 -845 0 0 0.2 0.2 {}
T {1.2 kOhm degeneration,
matched to R3} 960 -925 0 0 0.2 0.2 {}
T {wide top cascode, weak to moderate
inversion, low Vdsat} 240 -725 0 1 0.2 0.2 {}
T {top cascode, drives
the output pMOS gate} 960 -725 0 0 0.2 0.2 {}
T {twice the class-AB p device,
carries what M6 leaves,
LT stays below TL} 500 -610 0 0 0.2 0.2 {}
T {4 um long, up to 14 uA at the
n rail, off at the p rail, where
M5 carries the whole branch} -100 -610 0 1 0.2 0.2 {}
T {wide bottom cascode,
weak inversion at 27 to 56 uA} 240 -385 0 1 0.2 0.2 {}
T {bottom cascode, drives
the output nMOS gate} 960 -385 0 0 0.2 0.2 {}
T {bottom mirror, 27 to 84 uA,
630 um2, twice the old area} 240 -245 0 1 0.2 0.2 {}
T {same W/L, 2.24 um long, not longer,
so LB's gate load keeps the buffer margin} 960 -245 0 0 0.2 0.2 {}
T {2.5 kOhm degeneration, cuts the
mirror's offset share, 0.21 V at 84 uA} 240 -105 0 1 0.2 0.2 {}
T {2.5 kOhm degeneration, 2500 um2
so its own mismatch stays small} 960 -105 0 0 0.2 0.2 {}
T {5 pF bypasses, the mirror
keeps its phase near the crossing} 540 20 0 0 0.2 0.2 {}
N 820 -960 840 -960 {}
N 380 0 560 0 {}
N 560 0 660 0 {}
N 660 0 820 0 {}
N 380 -960 380 -935 {}
N 380 -875 380 -850 {}
N 360 -820 380 -820 {}
N 360 -960 360 -820 {}
N 420 -820 780 -820 {}
N 820 -960 820 -935 {}
N 820 -875 820 -850 {}
N 820 -820 840 -820 {}
N 840 -960 840 -820 {}
N 380 -760 380 -730 {}
N -700 -760 380 -760 {}
N 820 -760 820 -730 {}
N 820 -760 900 -760 {}
N 300 -700 380 -700 {}
N 420 -700 780 -700 {}
N 820 -700 900 -700 {}
N 380 -670 380 -620 {}
N 20 -620 380 -620 {}
N 20 -620 20 -590 {}
N 380 -620 380 -590 {}
N 20 -530 20 -500 {}
N 380 -530 380 -500 {}
N 20 -500 380 -500 {}
N 380 -500 380 -390 {}
N -60 -560 -20 -560 {}
N 20 -560 100 -560 {}
N 300 -560 380 -560 {}
N 420 -560 460 -560 {}
N 820 -670 820 -600 {}
N 820 -600 1200 -600 {}
N 820 -460 820 -390 {}
N 820 -460 1200 -460 {}
N 300 -360 380 -360 {}
N 420 -360 780 -360 {}
N 820 -360 900 -360 {}
N 380 -290 380 -250 {}
N -700 -290 380 -290 {}
N 820 -290 820 -250 {}
N 820 -290 900 -290 {}
N 300 -220 380 -220 {}
N 420 -220 780 -220 {}
N 820 -220 900 -220 {}
N 380 -150 380 -110 {}
N 340 -150 380 -150 {}
N 820 -150 820 -110 {}
N 820 -150 860 -150 {}
N 380 -50 380 0 {}
N 820 -50 820 0 {}
N 1040 140 1040 170 {}
N 1160 140 1160 170 {}
N 1280 140 1280 170 {}
N 1400 140 1400 170 {}
N 1040 230 1040 260 {}
N 1160 230 1160 260 {}
N 1280 230 1280 260 {}
N 1400 230 1400 260 {}
N 1280 260 1400 260 {}
N 360 -960 380 -960 {}
N -700 -960 360 -960 {}
N 380 -960 820 -960 {}
N 380 -790 380 -760 {}
N 820 -790 820 -760 {}
N 380 -330 380 -290 {}
N 820 -330 820 -290 {}
N 380 -190 380 -150 {}
N 820 -190 820 -150 {}
N -700 0 380 0 {}
N 1000 260 1040 260 {}
N 1040 260 1160 260 {}
N 1160 260 1280 260 {}
C {devices/iopin.sym} -700 -960 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} -700 0 0 1 {name=p2 lab=VSS}
C {devices/iopin.sym} -700 -760 0 1 {name=p3 lab=TL}
C {devices/iopin.sym} -700 -680 0 1 {name=p4 lab=TR}
C {devices/iopin.sym} -700 -290 0 1 {name=p5 lab=BL}
C {devices/iopin.sym} -700 -640 0 1 {name=p6 lab=BR}
C {devices/iopin.sym} -700 -600 0 1 {name=p7 lab=VBP1}
C {devices/iopin.sym} -700 -560 0 1 {name=p8 lab=VBPC}
C {devices/iopin.sym} -700 -520 0 1 {name=p9 lab=VBNC}
C {devices/iopin.sym} -700 -480 0 1 {name=p10 lab=VABP}
C {devices/iopin.sym} -700 -440 0 1 {name=p11 lab=VABN}
C {devices/iopin.sym} 1200 -600 0 0 {name=p12 lab=GP}
C {devices/iopin.sym} 1200 -460 0 0 {name=p13 lab=GN}
C {sg13g2_pr/rppd.sym} 380 -905 0 1 {name=R3 w=26.88u l=123u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 820 -905 0 0 {name=R4 w=26.88u l=123u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 380 -865 0 0 {name=l_tsl lab=TSL}
C {devices/lab_pin.sym} 820 -865 0 1 {name=l_tsr lab=TSR}
C {sg13g2_pr/cap_cmim.sym} 560 -80 0 0 {name=C1 model=cap_cmim w=58u l=58u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 660 -80 0 0 {name=C2 model=cap_cmim w=58u l=58u m=1 spiceprefix=X}
N 380 -150 560 -150 {}
N 560 -150 560 -110 {}
N 560 -50 560 0 {}
N 660 -150 820 -150 {}
N 660 -150 660 -110 {}
N 660 -50 660 0 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -820 0 1 {name=M1 l=8u w=896u ng=64 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -820 0 0 {name=M2 l=8u w=896u ng=64 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_wire.sym} 600 -820 0 0 {name=l1 lab=VBP1}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -700 0 1 {name=M3 l=0.8u w=160u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -700 0 0 {name=M4 l=0.8u w=160u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_wire.sym} 600 -700 0 0 {name=l2 lab=VBPC}
C {devices/lab_pin.sym} 300 -700 0 0 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 900 -700 0 1 {name=l4 lab=VDD}
C {devices/lab_pin.sym} 900 -760 0 1 {name=l5 lab=TR}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -560 0 1 {name=M5 l=1u w=34u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 460 -560 0 1 {name=l6 lab=VABP}
C {devices/lab_pin.sym} 300 -560 0 0 {name=l7 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -560 0 0 {name=M6 l=4u w=7u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -60 -560 0 0 {name=l8 lab=VABN}
C {devices/lab_pin.sym} 100 -560 0 1 {name=l9 lab=VSS}
C {devices/lab_pin.sym} 200 -620 0 1 {name=l10 lab=LT}
C {devices/lab_pin.sym} 200 -500 0 1 {name=l11 lab=LB}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -360 0 1 {name=M7 l=0.6u w=120u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -360 0 0 {name=M8 l=0.6u w=120u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_wire.sym} 600 -360 0 0 {name=l12 lab=VBNC}
C {devices/lab_pin.sym} 300 -360 0 0 {name=l13 lab=VSS}
C {devices/lab_pin.sym} 900 -360 0 1 {name=l14 lab=VSS}
C {devices/lab_pin.sym} 900 -290 0 1 {name=l15 lab=BR}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -220 0 1 {name=M9 l=2.24u w=280u ng=20 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -220 0 0 {name=M10 l=2.24u w=280u ng=20 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_wire.sym} 600 -220 0 0 {name=l16 lab=LB}
C {devices/lab_pin.sym} 300 -220 0 0 {name=l17 lab=VSS}
C {devices/lab_pin.sym} 900 -220 0 1 {name=l18 lab=VSS}
C {devices/lab_pin.sym} 340 -150 0 0 {name=l19 lab=SL}
C {devices/lab_pin.sym} 860 -150 0 1 {name=l20 lab=SR}
C {sg13g2_pr/rppd.sym} 380 -80 0 1 {name=R1 w=16u l=154u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 820 -80 0 0 {name=R2 w=16u l=154u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/capa.sym} 1040 200 0 0 {name=CW1 m=1 value=20f lvs_ignore=open}
C {devices/capa.sym} 1160 200 0 0 {name=CW2 m=1 value=30f lvs_ignore=open}
C {devices/capa.sym} 1280 200 0 0 {name=CW3 m=1 value=30f lvs_ignore=open}
C {devices/capa.sym} 1400 200 0 0 {name=CW4 m=1 value=30f lvs_ignore=open}
C {devices/lab_pin.sym} 1040 140 0 1 {name=l21 lab=LT}
C {devices/lab_pin.sym} 1160 140 0 1 {name=l22 lab=LB}
C {devices/lab_pin.sym} 1280 140 0 1 {name=l23 lab=GP}
C {devices/lab_pin.sym} 1400 140 0 1 {name=l24 lab=GN}
C {devices/lab_pin.sym} 1000 260 0 0 {name=l25 lab=VSS}
T {cascode bias} -700 -200 0 0 0.3 0.3 {}
T {diode at 10 uA, 1.4 to 2.9 times M7's
density, its source rides on SL and SR, so the
mirror keeps its Vds as its current moves} -330 -250 0 0 0.2 0.2 {}
T {50 kOhm each, 5 uA
into each mirror source} -660 -40 0 0 0.2 0.2 {}
N -460 -230 -460 -260 {}
N -520 -260 -460 -260 {}
N -520 -260 -520 -200 {}
N -520 -200 -500 -200 {}
N -460 -200 -370 -200 {}
N -460 -170 -460 -130 {}
N -460 -130 -340 -130 {}
N -340 -130 -200 -130 {}
N -340 -70 -340 -50 {}
N -200 -70 -200 -50 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -480 -200 0 0 {name=M11 l=0.6u w=15u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -520 -260 0 0 {name=l26 lab=VBNC}
C {devices/lab_pin.sym} -370 -200 0 1 {name=l28 lab=VSS}
C {devices/lab_wire.sym} -400 -130 0 0 {name=l29 lab=YB}
C {sg13g2_pr/rppd.sym} -340 -100 0 0 {name=R5 w=1u l=190u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} -200 -100 0 0 {name=R6 w=1u l=190u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -340 -50 0 0 {name=l31 lab=SL}
C {devices/lab_pin.sym} -200 -50 0 1 {name=l33 lab=SR}
