v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {top sources} 480 -1360 0 0 0.3 0.3 {}
T {floating source} -120 -660 0 0 0.3 0.3 {}
T {bottom mirror} 520 130 0 0 0.3 0.3 {}
T {the output stage's class-AB pair
sits between GP and GN} 860 -550 0 0 0.2 0.2 {}
T {wire loads} 1000 380 0 0 0.3 0.3 {}
T {top source, 56 uA, 28 uA left at 4IB,
7200 um2, 0.3 mV of offset} 240 -1165 0 1 0.2 0.2 {}
T {1.2 kOhm, 0.07 V, cuts the source's
offset share and leaves M3 its headroom} 240 -1245 0 1 0.2 0.2 {}
T {top source, same W/L,
0.14 to 0.17 V vgt} 960 -1165 0 0 0.2 0.2 {}
T {1.2 kOhm degeneration,
matched to R3} 960 -1245 0 0 0.2 0.2 {}
T {wide top cascode, weak to moderate
inversion, low Vdsat} 240 -725 0 1 0.2 0.2 {}
T {top cascode, drives
the output pMOS gate} 960 -725 0 0 0.2 0.2 {}
T {twice the class-AB p device, so
LT follows GP, a gap that is never
chopped; carries what M6 leaves,
LT stays below TL} 500 -610 0 0 0.2 0.2 {}
T {4 um long, up to 14 uA at the
n rail, off at the p rail, where
M5 carries the whole branch} -100 -610 0 1 0.2 0.2 {}
T {bottom cascode, 2.5 um long: it follows the
bottom demodulator, so the 0.2 V between LB and
GN that moves its source is never chopped} 240 -385 0 1 0.2 0.2 {}
T {bottom cascode, drives
the output nMOS gate} 960 -385 0 0 0.2 0.2 {}
T {bottom mirror, 27 to 84 uA,
630 um2, twice the old area} 240 75 0 1 0.2 0.2 {}
T {same W/L, 2.24 um long, not longer,
so LB's gate load keeps the buffer margin} 960 75 0 0 0.2 0.2 {}
T {2.5 kOhm degeneration, cuts the
mirror's offset share, 0.21 V at 84 uA} 240 215 0 1 0.2 0.2 {}
T {2.5 kOhm degeneration, 2500 um2
so its own mismatch stays small} 960 215 0 0 0.2 0.2 {}
T {5 pF bypasses, the mirror
keeps its phase near the crossing} 540 340 0 0 0.2 0.2 {}
N 820 -1280 840 -1280 {}
N 380 320 560 320 {}
N 560 320 660 320 {}
N 660 320 820 320 {}
N 380 -1280 380 -1255 {}
N 380 -1195 380 -1170 {}
N 360 -1140 380 -1140 {}
N 360 -1280 360 -1140 {}
N 420 -1140 780 -1140 {}
N 820 -1280 820 -1255 {}
N 820 -1195 820 -1170 {}
N 820 -1140 840 -1140 {}
N 840 -1280 840 -1140 {}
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
N 300 100 380 100 {}
N 420 100 780 100 {}
N 820 100 900 100 {}
N 380 170 380 210 {}
N 340 170 380 170 {}
N 820 170 820 210 {}
N 820 170 860 170 {}
N 380 270 380 320 {}
N 820 270 820 320 {}
N 1040 460 1040 490 {}
N 1160 460 1160 490 {}
N 1280 460 1280 490 {}
N 1400 460 1400 490 {}
N 1040 550 1040 580 {}
N 1160 550 1160 580 {}
N 1280 550 1280 580 {}
N 1400 550 1400 580 {}
N 1280 580 1400 580 {}
N 360 -1280 380 -1280 {}
N -700 -1280 360 -1280 {}
N 380 -1280 820 -1280 {}
N 380 130 380 170 {}
N 820 130 820 170 {}
N -700 320 380 320 {}
N 1000 580 1040 580 {}
N 1040 580 1160 580 {}
N 1160 580 1280 580 {}
C {devices/iopin.sym} -700 -1280 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} -700 320 0 1 {name=p2 lab=VSS}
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
C {sg13g2_pr/rppd.sym} 380 -1225 0 1 {name=R3 w=26.88u l=123u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 820 -1225 0 0 {name=R4 w=26.88u l=123u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 380 -1185 0 0 {name=l_tsl lab=TSL}
C {devices/lab_pin.sym} 820 -1185 0 1 {name=l_tsr lab=TSR}
C {sg13g2_pr/cap_cmim.sym} 560 240 0 0 {name=C1 model=cap_cmim w=58u l=58u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 660 240 0 0 {name=C2 model=cap_cmim w=58u l=58u m=1 spiceprefix=X}
N 380 170 560 170 {}
N 560 170 560 210 {}
N 560 270 560 320 {}
N 660 170 820 170 {}
N 660 170 660 210 {}
N 660 270 660 320 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -1140 0 1 {name=M1 l=8u w=896u ng=64 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -1140 0 0 {name=M2 l=8u w=896u ng=64 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_wire.sym} 600 -1140 0 0 {name=l1 lab=VBP1}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -700 0 1 {name=M3 l=0.8u w=160u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -700 0 0 {name=M4 l=0.8u w=160u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_wire.sym} 600 -700 0 0 {name=l2 lab=VBPC}
C {devices/lab_pin.sym} 300 -700 0 0 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 900 -700 0 1 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -560 0 1 {name=M5 l=1u w=52u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 460 -560 0 1 {name=l6 lab=VABP}
C {devices/lab_pin.sym} 300 -560 0 0 {name=l7 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -560 0 0 {name=M6 l=4u w=7u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -60 -560 0 0 {name=l8 lab=VABN}
C {devices/lab_pin.sym} 100 -560 0 1 {name=l9 lab=VSS}
C {devices/lab_pin.sym} 200 -620 0 1 {name=l10 lab=LT}
C {devices/lab_pin.sym} 200 -500 0 1 {name=l11 lab=LB}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -360 0 1 {name=M7 l=2.5u w=500u ng=25 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -360 0 0 {name=M8 l=2.5u w=500u ng=25 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_wire.sym} 600 -360 0 0 {name=l12 lab=VBNC}
C {devices/lab_pin.sym} 300 -360 0 0 {name=l13 lab=VSS}
C {devices/lab_pin.sym} 900 -360 0 1 {name=l14 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 100 0 1 {name=M9 l=2.24u w=280u ng=20 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 100 0 0 {name=M10 l=2.24u w=280u ng=20 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_wire.sym} 600 100 0 0 {name=l16 lab=LB}
C {devices/lab_pin.sym} 300 100 0 0 {name=l17 lab=VSS}
C {devices/lab_pin.sym} 900 100 0 1 {name=l18 lab=VSS}
C {devices/lab_pin.sym} 340 170 0 0 {name=l19 lab=SL}
C {devices/lab_pin.sym} 860 170 0 1 {name=l20 lab=SR}
C {sg13g2_pr/rppd.sym} 380 240 0 1 {name=R1 w=16u l=154u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 820 240 0 0 {name=R2 w=16u l=154u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/capa.sym} 1040 520 0 0 {name=CW1 m=1 value=20f lvs_ignore=open}
C {devices/capa.sym} 1160 520 0 0 {name=CW2 m=1 value=30f lvs_ignore=open}
C {devices/capa.sym} 1280 520 0 0 {name=CW3 m=1 value=30f lvs_ignore=open}
C {devices/capa.sym} 1400 520 0 0 {name=CW4 m=1 value=30f lvs_ignore=open}
C {devices/lab_pin.sym} 1040 460 0 1 {name=l21 lab=LT}
C {devices/lab_pin.sym} 1160 460 0 1 {name=l22 lab=LB}
C {devices/lab_pin.sym} 1280 460 0 1 {name=l23 lab=GP}
C {devices/lab_pin.sym} 1400 460 0 1 {name=l24 lab=GN}
C {devices/lab_pin.sym} 1000 580 0 0 {name=l25 lab=VSS}
T {cascode bias} -700 120 0 0 0.3 0.3 {}
T {diode at 10 uA, 1.3 to 2.7 times M7's
density, its source rides on SL and SR, so the
mirror keeps its Vds as its current moves} -330 70 0 0 0.2 0.2 {}
T {50 kOhm each, 5 uA
into each mirror source} -660 280 0 0 0.2 0.2 {}
N -460 90 -460 60 {}
N -520 60 -460 60 {}
N -520 60 -520 120 {}
N -520 120 -500 120 {}
N -460 120 -370 120 {}
N -460 150 -460 190 {}
N -460 190 -340 190 {}
N -340 190 -200 190 {}
N -340 250 -340 270 {}
N -200 250 -200 270 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -480 120 0 0 {name=M11 l=2.5u w=68.75u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -520 60 0 0 {name=l26 lab=VBNC}
C {devices/lab_pin.sym} -370 120 0 1 {name=l28 lab=VSS}
C {devices/lab_wire.sym} -400 190 0 0 {name=l29 lab=YB}
C {sg13g2_pr/rppd.sym} -340 220 0 0 {name=R5 w=1u l=190u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} -200 220 0 0 {name=R6 w=1u l=190u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -340 270 0 0 {name=l31 lab=SL}
C {devices/lab_pin.sym} -200 270 0 1 {name=l33 lab=SR}
T {top demodulator} 900 -1100 0 0 0.3 0.3 {}
T {32 um at the kit's shortest 0.4 um: the
drop of a 40/0.5 um switch, which keeps M1
saturated at fast_hot, with two thirds of
the gate charge that each edge disturbs} 900 -1050 0 0 0.2 0.2 {}
T {bottom demodulator} 900 -250 0 0 0.3 0.3 {}
T {15 um at the shortest 0.45 um, the same
drop as the top switches with the higher
electron mobility} 900 -200 0 0 0.2 0.2 {}
T {demodulator drive} -420 -1180 0 0 0.3 0.3 {}
T {weak inverters, edges of about 10 ns,
so the switch turning on and the switch
turning off on each node trade their
charge instead of kicking the node} -420 -880 0 0 0.2 0.2 {}
N 380 -1110 380 -1080 {}
N 380 -1080 380 -1030 {}
N 380 -1080 540 -1080 {}
N 540 -1080 540 -950 {}
N 380 -970 380 -790 {}
N 380 -790 380 -730 {}
N 680 -950 680 -1080 {}
N 680 -1080 820 -1080 {}
N 820 -1110 820 -1080 {}
N 820 -1080 820 -1030 {}
N 820 -970 820 -760 {}
N 820 -760 820 -730 {}
N 540 -890 540 -760 {}
N 540 -760 820 -760 {}
N 680 -890 680 -790 {}
N 680 -790 380 -790 {}
N 820 -760 1200 -760 {}
N 340 -1080 380 -1080 {}
N 820 -1080 860 -1080 {}
N 340 -1000 380 -1000 {}
N 420 -1000 440 -1000 {}
N 760 -1000 780 -1000 {}
N 820 -1000 860 -1000 {}
N 480 -920 500 -920 {}
N 540 -920 610 -920 {}
N 610 -920 680 -920 {}
N 720 -920 740 -920 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -1000 0 1 {name=M12 l=0.4u w=32u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -1000 0 0 {name=M13 l=0.4u w=32u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 -920 0 0 {name=M14 l=0.4u w=32u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -920 0 1 {name=M15 l=0.4u w=32u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 340 -1080 0 0 {name=l40 lab=TL}
C {devices/lab_pin.sym} 860 -1080 0 1 {name=l41 lab=TR}
C {devices/lab_pin.sym} 340 -1000 0 0 {name=l42 lab=VDD}
C {devices/lab_pin.sym} 440 -1000 0 1 {name=l43 lab=DB}
C {devices/lab_pin.sym} 760 -1000 0 0 {name=l44 lab=DB}
C {devices/lab_pin.sym} 860 -1000 0 1 {name=l45 lab=VDD}
C {devices/lab_pin.sym} 480 -920 0 0 {name=l46 lab=DA}
C {devices/lab_pin.sym} 610 -920 3 0 {name=l47 lab=VDD}
C {devices/lab_pin.sym} 740 -920 0 1 {name=l48 lab=DA}
C {devices/lab_wire.sym} 440 -790 0 0 {name=l49 lab=CTL}
C {devices/iopin.sym} 1200 -760 0 0 {name=p14 lab=CTR}
N 380 -330 380 -300 {}
N 380 -300 380 -200 {}
N 380 -300 680 -300 {}
N 680 -300 680 -130 {}
N 380 -140 380 -10 {}
N 380 -10 380 70 {}
N 540 -70 540 -10 {}
N 540 -10 380 -10 {}
N 820 -330 820 -270 {}
N 820 -270 820 -200 {}
N 540 -130 540 -270 {}
N 540 -270 820 -270 {}
N 820 -140 820 40 {}
N 820 40 820 70 {}
N 680 -70 680 40 {}
N 680 40 820 40 {}
N 820 -270 1200 -270 {}
N 340 -10 380 -10 {}
N 820 40 860 40 {}
N 340 -170 380 -170 {}
N 420 -170 440 -170 {}
N 760 -170 780 -170 {}
N 820 -170 860 -170 {}
N 480 -100 500 -100 {}
N 540 -100 610 -100 {}
N 610 -100 680 -100 {}
N 720 -100 740 -100 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -170 0 1 {name=M16 l=0.45u w=15u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -170 0 0 {name=M17 l=0.45u w=15u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 -100 0 0 {name=M18 l=0.45u w=15u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 -100 0 1 {name=M19 l=0.45u w=15u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 340 -10 0 0 {name=l50 lab=BL}
C {devices/lab_pin.sym} 860 40 0 1 {name=l51 lab=BR}
C {devices/lab_pin.sym} 340 -170 0 0 {name=l52 lab=VSS}
C {devices/lab_pin.sym} 440 -170 0 1 {name=l53 lab=DA}
C {devices/lab_pin.sym} 760 -170 0 0 {name=l54 lab=DA}
C {devices/lab_pin.sym} 860 -170 0 1 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 480 -100 0 0 {name=l56 lab=DB}
C {devices/lab_pin.sym} 610 -100 1 0 {name=l57 lab=VSS}
C {devices/lab_pin.sym} 740 -100 0 1 {name=l58 lab=DB}
C {devices/lab_wire.sym} 440 -300 0 0 {name=l59 lab=CBL}
C {devices/iopin.sym} 1200 -270 0 0 {name=p15 lab=CBR}
N -280 -1090 -280 -1110 {}
N -280 -1110 -240 -1110 {}
N -280 -1060 -240 -1060 {}
N -280 -1030 -280 -1010 {}
N -280 -1010 -280 -990 {}
N -280 -1010 -200 -1010 {}
N -280 -960 -240 -960 {}
N -280 -930 -280 -910 {}
N -280 -910 -240 -910 {}
N -320 -1060 -340 -1060 {}
N -340 -1060 -340 -1010 {}
N -340 -1010 -340 -960 {}
N -340 -960 -320 -960 {}
N -380 -1010 -340 -1010 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -300 -1060 0 0 {name=M20 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -300 -960 0 0 {name=M21 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -240 -1110 0 1 {name=l60 lab=VDD}
C {devices/lab_pin.sym} -240 -1060 0 1 {name=l61 lab=VDD}
C {devices/lab_pin.sym} -200 -1010 0 1 {name=l62 lab=DA}
C {devices/lab_pin.sym} -240 -960 0 1 {name=l63 lab=VSS}
C {devices/lab_pin.sym} -240 -910 0 1 {name=l64 lab=VSS}
C {devices/lab_pin.sym} -380 -1010 0 0 {name=l65 lab=PH1B}
N -20 -1090 -20 -1110 {}
N -20 -1110 20 -1110 {}
N -20 -1060 20 -1060 {}
N -20 -1030 -20 -1010 {}
N -20 -1010 -20 -990 {}
N -20 -1010 60 -1010 {}
N -20 -960 20 -960 {}
N -20 -930 -20 -910 {}
N -20 -910 20 -910 {}
N -60 -1060 -80 -1060 {}
N -80 -1060 -80 -1010 {}
N -80 -1010 -80 -960 {}
N -80 -960 -60 -960 {}
N -120 -1010 -80 -1010 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -40 -1060 0 0 {name=M22 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -40 -960 0 0 {name=M23 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -1110 0 1 {name=l66 lab=VDD}
C {devices/lab_pin.sym} 20 -1060 0 1 {name=l67 lab=VDD}
C {devices/lab_pin.sym} 60 -1010 0 1 {name=l68 lab=DB}
C {devices/lab_pin.sym} 20 -960 0 1 {name=l69 lab=VSS}
C {devices/lab_pin.sym} 20 -910 0 1 {name=l70 lab=VSS}
C {devices/lab_pin.sym} -120 -1010 0 0 {name=l71 lab=PH1}
T {2 um long pMOS and 4 um long nMOS,
rise and fall matched} -420 -1140 0 0 0.2 0.2 {}
C {devices/iopin.sym} -700 -400 0 1 {name=p16 lab=PH1}
C {devices/iopin.sym} -700 -360 0 1 {name=p17 lab=PH1B}
N 1520 460 1520 490 {}
N 1520 550 1520 580 {}
N 1400 580 1520 580 {}
C {devices/capa.sym} 1520 520 0 0 {name=CW5 m=1 value=20f lvs_ignore=open}
C {devices/lab_pin.sym} 1520 460 0 1 {name=l72 lab=CTL}
N 1640 460 1640 490 {}
N 1640 550 1640 580 {}
N 1520 580 1640 580 {}
C {devices/capa.sym} 1640 520 0 0 {name=CW6 m=1 value=20f lvs_ignore=open}
C {devices/lab_pin.sym} 1640 460 0 1 {name=l73 lab=CTR}
N 1760 460 1760 490 {}
N 1760 550 1760 580 {}
N 1640 580 1760 580 {}
C {devices/capa.sym} 1760 520 0 0 {name=CW7 m=1 value=20f lvs_ignore=open}
C {devices/lab_pin.sym} 1760 460 0 1 {name=l74 lab=CBL}
N 1880 460 1880 490 {}
N 1880 550 1880 580 {}
N 1760 580 1880 580 {}
C {devices/capa.sym} 1880 520 0 0 {name=CW8 m=1 value=20f lvs_ignore=open}
C {devices/lab_pin.sym} 1880 460 0 1 {name=l75 lab=CBR}
N 2000 460 2000 490 {}
N 2000 550 2000 580 {}
N 1880 580 2000 580 {}
C {devices/capa.sym} 2000 520 0 0 {name=CW9 m=1 value=30f lvs_ignore=open}
C {devices/lab_pin.sym} 2000 460 0 1 {name=l76 lab=DA}
N 2120 460 2120 490 {}
N 2120 550 2120 580 {}
N 2000 580 2120 580 {}
C {devices/capa.sym} 2120 520 0 0 {name=CW10 m=1 value=30f lvs_ignore=open}
C {devices/lab_pin.sym} 2120 460 0 1 {name=l77 lab=DB}
