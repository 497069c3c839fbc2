v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {class-AB control} -60 -680 0 0 0.3 0.3 {}
T {output devices} 660 -680 0 0 0.3 0.3 {}
T {Miller capacitors} 1000 -680 0 0 0.3 0.3 {}
T {wire loads} 860 60 0 0 0.3 0.3 {}
T {class-AB p device, 26 uA of
the branch at the density
of its 10 uA bias diode} 110 -360 0 0 0.2 0.2 {}
T {class-AB n device, 24 uA of
the branch at the density
of its 10 uA bias diode} 470 -360 0 0 0.2 0.2 {}
T {240 uA idle, gate swings
to VSS so 0.5 um} 820 -460 0 0 0.2 0.2 {}
T {240 uA idle, gate swings
to VDD so 0.6 um} 820 -160 0 0 0.2 0.2 {}
T {Miller, 1.3 pF into the top cascode;
the last 7 % pays for the bottom
cascode's length at fast_cold} 1060 -490 0 0 0.2 0.2 {}
T {Miller, 1.3 pF into
the bottom cascode} 1060 -150 0 0 0.2 0.2 {}
N 740 -640 760 -640 {}
N 740 0 760 0 {}
N 380 -400 700 -400 {}
N 380 -200 700 -200 {}
N -300 -300 -20 -300 {}
N 20 -400 20 -330 {}
N 20 -270 20 -200 {}
N 20 -300 60 -300 {}
N 320 -300 340 -300 {}
N 380 -400 380 -330 {}
N 380 -270 380 -200 {}
N 380 -300 420 -300 {}
N 740 -640 740 -430 {}
N 740 -400 760 -400 {}
N 760 -640 760 -400 {}
N 740 -300 740 -230 {}
N 1040 -300 1400 -300 {}
N 740 -170 740 0 {}
N 740 -200 760 -200 {}
N 760 -200 760 0 {}
N 1040 -330 1040 -300 {}
N 1040 -300 1040 -270 {}
N 1040 -420 1040 -390 {}
N 1040 -210 1040 -180 {}
N 900 140 900 170 {}
N 1020 140 1020 170 {}
N 1140 140 1140 170 {}
N 900 230 900 260 {}
N 1020 230 1020 260 {}
N 1140 230 1140 260 {}
N 1020 260 1140 260 {}
N -300 -400 20 -400 {}
N -300 -200 20 -200 {}
N 20 -400 380 -400 {}
N 20 -200 380 -200 {}
N -300 -640 740 -640 {}
N 740 -370 740 -300 {}
N -300 0 740 0 {}
N 740 -300 1040 -300 {}
N 860 260 900 260 {}
N 900 260 1020 260 {}
C {devices/iopin.sym} -300 -640 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} -300 0 0 1 {name=p2 lab=VSS}
C {devices/iopin.sym} -300 -400 0 1 {name=p3 lab=GP}
C {devices/iopin.sym} -300 -200 0 1 {name=p4 lab=GN}
C {devices/iopin.sym} -300 -120 0 1 {name=p5 lab=TR}
C {devices/iopin.sym} -300 -80 0 1 {name=p6 lab=BR}
C {devices/iopin.sym} 1400 -300 0 0 {name=p7 lab=OUT}
C {devices/iopin.sym} -300 -300 0 1 {name=p8 lab=VABP}
C {devices/iopin.sym} -300 -500 0 1 {name=p9 lab=VABN}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -300 0 0 {name=M1 l=1u w=26u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 60 -300 0 1 {name=l1 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 -300 0 0 {name=M2 l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -300 0 0 {name=l2 lab=VABN}
C {devices/lab_pin.sym} 420 -300 0 1 {name=l3 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 -400 0 0 {name=M3 l=0.5u w=200u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 -200 0 0 {name=M4 l=0.6u w=60u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1040 -360 2 0 {name=C1 model=cap_cmim w=29u l=29u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1040 -420 0 1 {name=l4 lab=TR}
C {sg13g2_pr/cap_cmim.sym} 1040 -240 0 1 {name=C2 model=cap_cmim w=29u l=29u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1040 -180 0 1 {name=l5 lab=BR}
C {devices/capa.sym} 900 200 0 0 {name=CW1 m=1 value=20f lvs_ignore=open}
C {devices/capa.sym} 1020 200 0 0 {name=CW2 m=1 value=20f lvs_ignore=open}
C {devices/capa.sym} 1140 200 0 0 {name=CW3 m=1 value=50f lvs_ignore=open}
C {devices/lab_pin.sym} 900 140 0 1 {name=l6 lab=GP}
C {devices/lab_pin.sym} 1020 140 0 1 {name=l7 lab=GN}
C {devices/lab_pin.sym} 1140 140 0 1 {name=l8 lab=OUT}
C {devices/lab_pin.sym} 860 260 0 0 {name=l9 lab=VSS}
