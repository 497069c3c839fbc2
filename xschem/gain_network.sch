v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {written by xschem/draw_gain_network.py, change the script and run it again} -700 -400 0 0 0.3 0.3 {}
T {every unit takes VSS as its body (body=VSS)} -700 -340 0 0 0.2 0.2 {}
C {devices/iopin.sym} -700 -200 0 1 {name=p1 lab=INP}
C {devices/iopin.sym} -700 -160 0 1 {name=p2 lab=INN}
C {devices/iopin.sym} -700 -120 0 1 {name=p3 lab=REF}
C {devices/iopin.sym} -700 -80 0 1 {name=p4 lab=OUT}
C {devices/iopin.sym} -700 -40 0 1 {name=p5 lab=TAP}
C {devices/iopin.sym} -700 0 0 1 {name=p6 lab=IP}
C {devices/iopin.sym} -700 40 0 1 {name=p7 lab=VSS}
T {inverting divider} -60 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1_1 w=4e-6 l=154e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
N 0 30 0 70 {}
C {sg13g2_pr/rppd.sym} 0 100 0 0 {name=R1_2 w=4e-6 l=154e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
N 0 130 0 170 {}
C {sg13g2_pr/rppd.sym} 0 200 0 0 {name=R2_1 w=4e-6 l=154e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
N 0 230 0 270 {}
C {sg13g2_pr/rppd.sym} 0 300 0 0 {name=R2_2 w=4e-6 l=154e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
N 0 330 0 370 {}
C {sg13g2_pr/rppd.sym} 0 400 0 0 {name=R2_3 w=4e-6 l=154e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
N 0 430 0 470 {}
C {sg13g2_pr/rppd.sym} 0 500 0 0 {name=R2_4 w=4e-6 l=154e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
N 0 530 0 570 {}
C {sg13g2_pr/rppd.sym} 0 600 0 0 {name=R2_5 w=4e-6 l=154e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
N 0 630 0 670 {}
C {sg13g2_pr/rppd.sym} 0 700 0 0 {name=R2_6 w=4e-6 l=154e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
N 0 730 0 770 {}
C {sg13g2_pr/rppd.sym} 0 800 0 0 {name=R2_7 w=4e-6 l=154e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
N 0 830 0 870 {}
C {sg13g2_pr/rppd.sym} 0 900 0 0 {name=R2_8 w=4e-6 l=154e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
N 0 930 0 970 {}
C {sg13g2_pr/rppd.sym} 0 1000 0 0 {name=R2_9 w=4e-6 l=154e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
N 0 1030 0 1080 {}
N 0 1080 700 1080 {}
N 700 1080 700 1030 {}
C {sg13g2_pr/rppd.sym} 700 1000 2 0 {name=R2_10 w=4e-6 l=154e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
N 700 970 700 930 {}
C {sg13g2_pr/rppd.sym} 700 900 2 0 {name=R2_11 w=4e-6 l=154e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
N 700 870 700 830 {}
C {sg13g2_pr/rppd.sym} 700 800 2 0 {name=R2_12 w=4e-6 l=154e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
N 700 770 700 730 {}
C {sg13g2_pr/rppd.sym} 700 700 2 0 {name=R2_13 w=4e-6 l=154e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
N 700 670 700 630 {}
C {sg13g2_pr/rppd.sym} 700 600 2 0 {name=R2_14 w=4e-6 l=154e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
N 700 570 700 530 {}
C {sg13g2_pr/rppd.sym} 700 500 2 0 {name=R2_15 w=4e-6 l=154e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
N 700 470 700 430 {}
C {sg13g2_pr/rppd.sym} 700 400 2 0 {name=R2_16 w=4e-6 l=154e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
N 700 370 700 330 {}
C {sg13g2_pr/rppd.sym} 700 300 2 0 {name=R2_17 w=4e-6 l=154e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
N 700 270 700 230 {}
C {sg13g2_pr/rppd.sym} 700 200 2 0 {name=R2_18 w=4e-6 l=154e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
N 700 170 700 130 {}
C {sg13g2_pr/rppd.sym} 700 100 2 0 {name=R2_19 w=4e-6 l=154e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
N 700 70 700 30 {}
C {sg13g2_pr/rppd.sym} 700 0 2 0 {name=R2_20 w=4e-6 l=154e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
N 0 -30 0 -80 {}
C {devices/lab_pin.sym} 0 -80 0 0 {name=l_INN lab=INN}
N 700 -30 700 -80 {}
C {devices/lab_pin.sym} 700 -80 0 1 {name=l_OUT lab=OUT}
C {devices/lab_pin.sym} 0 130 0 0 {name=l_TAP lab=TAP}
T {R1: same unit as R2,
so the ratio is set by count} -60 10 0 1 0.2 0.2 {}
T {R2: 4 um by 154 um, about
10 kOhm, wide for matching} -60 180 0 1 0.2 0.2 {}
T {reference divider} 1040 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 1100 0 0 0 {name=R3_1 w=4e-6 l=154e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
N 1100 30 1100 70 {}
C {sg13g2_pr/rppd.sym} 1100 100 0 0 {name=R3_2 w=4e-6 l=154e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
N 1100 130 1100 170 {}
C {sg13g2_pr/rppd.sym} 1100 200 0 0 {name=R4_1 w=4e-6 l=154e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
N 1100 230 1100 270 {}
C {sg13g2_pr/rppd.sym} 1100 300 0 0 {name=R4_2 w=4e-6 l=154e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
N 1100 330 1100 370 {}
C {sg13g2_pr/rppd.sym} 1100 400 0 0 {name=R4_3 w=4e-6 l=154e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
N 1100 430 1100 470 {}
C {sg13g2_pr/rppd.sym} 1100 500 0 0 {name=R4_4 w=4e-6 l=154e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
N 1100 530 1100 570 {}
C {sg13g2_pr/rppd.sym} 1100 600 0 0 {name=R4_5 w=4e-6 l=154e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
N 1100 630 1100 670 {}
C {sg13g2_pr/rppd.sym} 1100 700 0 0 {name=R4_6 w=4e-6 l=154e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
N 1100 730 1100 770 {}
C {sg13g2_pr/rppd.sym} 1100 800 0 0 {name=R4_7 w=4e-6 l=154e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
N 1100 830 1100 870 {}
C {sg13g2_pr/rppd.sym} 1100 900 0 0 {name=R4_8 w=4e-6 l=154e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
N 1100 930 1100 970 {}
C {sg13g2_pr/rppd.sym} 1100 1000 0 0 {name=R4_9 w=4e-6 l=154e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
N 1100 1030 1100 1080 {}
N 1100 1080 1800 1080 {}
N 1800 1080 1800 1030 {}
C {sg13g2_pr/rppd.sym} 1800 1000 2 0 {name=R4_10 w=4e-6 l=154e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
N 1800 970 1800 930 {}
C {sg13g2_pr/rppd.sym} 1800 900 2 0 {name=R4_11 w=4e-6 l=154e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
N 1800 870 1800 830 {}
C {sg13g2_pr/rppd.sym} 1800 800 2 0 {name=R4_12 w=4e-6 l=154e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
N 1800 770 1800 730 {}
C {sg13g2_pr/rppd.sym} 1800 700 2 0 {name=R4_13 w=4e-6 l=154e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
N 1800 670 1800 630 {}
C {sg13g2_pr/rppd.sym} 1800 600 2 0 {name=R4_14 w=4e-6 l=154e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
N 1800 570 1800 530 {}
C {sg13g2_pr/rppd.sym} 1800 500 2 0 {name=R4_15 w=4e-6 l=154e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
N 1800 470 1800 430 {}
C {sg13g2_pr/rppd.sym} 1800 400 2 0 {name=R4_16 w=4e-6 l=154e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
N 1800 370 1800 330 {}
C {sg13g2_pr/rppd.sym} 1800 300 2 0 {name=R4_17 w=4e-6 l=154e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
N 1800 270 1800 230 {}
C {sg13g2_pr/rppd.sym} 1800 200 2 0 {name=R4_18 w=4e-6 l=154e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
N 1800 170 1800 130 {}
C {sg13g2_pr/rppd.sym} 1800 100 2 0 {name=R4_19 w=4e-6 l=154e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
N 1800 70 1800 30 {}
C {sg13g2_pr/rppd.sym} 1800 0 2 0 {name=R4_20 w=4e-6 l=154e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
N 1100 -30 1100 -80 {}
C {devices/lab_pin.sym} 1100 -80 0 0 {name=l_INP lab=INP}
N 1800 -30 1800 -80 {}
C {devices/lab_pin.sym} 1800 -80 0 1 {name=l_REF lab=REF}
C {devices/lab_pin.sym} 1100 130 0 0 {name=l_IP lab=IP}
T {R3: same unit as R4,
so the ratio is set by count} 1040 10 0 1 0.2 0.2 {}
T {R4: 4 um by 154 um, about
10 kOhm, wide for matching} 1040 180 0 1 0.2 0.2 {}
