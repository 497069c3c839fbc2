v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {nand} 200 -360 0 0 0.3 0.3 {}
T {inverter} 1100 -360 0 0 0.3 0.3 {}
T {2 um sets the rise, which
the series nMOS match} 310 -205 0 0 0.2 0.2 {}
T {2 um sets the rise, which
the series nMOS match} 730 -205 0 0 0.2 0.2 {}
T {4 um in series, the fall
matches the 2 um rise} 850 -25 0 0 0.2 0.2 {}
T {4 um in series, the fall
matches the 2 um rise} 850 95 0 0 0.2 0.2 {}
T {8 um, twice n for the
lower hole mobility} 1250 -205 0 0 0.2 0.2 {}
T {4 um drives the 24 um
n gate of the switch} 1250 95 0 0 0.2 0.2 {}
N 0 -260 220 -260 {}
N 220 -260 240 -260 {}
N 240 -260 640 -260 {}
N 640 -260 660 -260 {}
N 660 -260 1160 -260 {}
N 1160 -260 1180 -260 {}
N 0 260 760 260 {}
N 760 260 780 260 {}
N 780 260 1160 260 {}
N 1160 260 1180 260 {}
N 220 -210 220 -260 {}
N 220 -180 240 -180 {}
N 240 -180 240 -260 {}
N 640 -210 640 -260 {}
N 640 -180 660 -180 {}
N 660 -180 660 -260 {}
N 220 -150 220 -100 {}
N 640 -150 640 -100 {}
N 220 -100 640 -100 {}
N 640 -100 760 -100 {}
N 760 -100 1000 -100 {}
N 1000 -100 1100 -100 {}
N 1000 -100 1000 -160 {}
N 760 -30 760 -100 {}
N 760 30 760 90 {}
N 760 150 760 260 {}
N 760 0 780 0 {}
N 780 0 780 120 {}
N 760 120 780 120 {}
N 780 120 780 260 {}
N 0 -180 120 -180 {}
N 120 -180 180 -180 {}
N 120 -180 120 0 {}
N 120 0 720 0 {}
N 0 120 540 120 {}
N 540 120 720 120 {}
N 540 120 540 -180 {}
N 540 -180 600 -180 {}
N 1100 -180 1120 -180 {}
N 1100 -180 1100 -100 {}
N 1100 -100 1100 120 {}
N 1100 120 1120 120 {}
N 1160 -210 1160 -260 {}
N 1160 -180 1180 -180 {}
N 1180 -180 1180 -260 {}
N 1160 150 1160 260 {}
N 1160 120 1180 120 {}
N 1180 120 1180 260 {}
N 1160 -150 1160 -20 {}
N 1160 -20 1160 90 {}
N 1160 -20 1340 -20 {}
C {devices/iopin.sym} 0 -260 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} 0 260 0 1 {name=p2 lab=VSS}
C {devices/iopin.sym} 0 -180 0 1 {name=p3 lab=A}
C {devices/iopin.sym} 0 120 0 1 {name=p4 lab=B}
C {devices/iopin.sym} 1340 -20 0 0 {name=p5 lab=Y}
C {devices/iopin.sym} 1000 -160 0 0 {name=p6 lab=Y_B}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -180 0 0 {name=MP1 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 -180 0 0 {name=MP2 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 740 0 0 0 {name=MN1 l=0.6u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 740 120 0 0 {name=MN2 l=0.6u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_wire.sym} 760 60 0 1 {name=l1 lab=mid}
C {sg13g2_pr/sg13_hv_pmos.sym} 1140 -180 0 0 {name=MP3 l=0.5u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1140 120 0 0 {name=MN3 l=0.6u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
