v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -130 -220 130 220 {fill=false}
B 5 -152.5 -182.5 -147.5 -177.5 {name=VDD dir=inout}
L 4 -150 -180 -130 -180 {}
T {VDD} -120 -188 0 0 0.2 0.2 {}
B 5 -152.5 -142.5 -147.5 -137.5 {name=VSS dir=inout}
L 4 -150 -140 -130 -140 {}
T {VSS} -120 -148 0 0 0.2 0.2 {}
B 5 -152.5 -102.5 -147.5 -97.5 {name=TM1 dir=inout}
L 4 -150 -100 -130 -100 {}
T {TM1} -120 -108 0 0 0.2 0.2 {}
B 5 -152.5 -62.5 -147.5 -57.5 {name=TM0 dir=inout}
L 4 -150 -60 -130 -60 {}
T {TM0} -120 -68 0 0 0.2 0.2 {}
B 5 -152.5 57.5 -147.5 62.5 {name=VBN_IN dir=inout}
L 4 -150 60 -130 60 {}
T {VBN_IN} -120 52 0 0 0.2 0.2 {}
B 5 -152.5 97.5 -147.5 102.5 {name=VBP_IN dir=inout}
L 4 -150 100 -130 100 {}
T {VBP_IN} -120 92 0 0 0.2 0.2 {}
B 5 147.5 -142.5 152.5 -137.5 {name=VBN_TAIL dir=inout}
L 4 150 -140 130 -140 {}
T {VBN_TAIL} 120 -148 0 1 0.2 0.2 {}
B 5 147.5 -102.5 152.5 -97.5 {name=VBP_TAIL dir=inout}
L 4 150 -100 130 -100 {}
T {VBP_TAIL} 120 -108 0 1 0.2 0.2 {}
B 5 -152.5 137.5 -147.5 142.5 {name=ITN dir=inout}
L 4 -150 140 -130 140 {}
T {ITN} -120 132 0 0 0.2 0.2 {}
B 5 -152.5 177.5 -147.5 182.5 {name=ITP dir=inout}
L 4 -150 180 -130 180 {}
T {ITP} -120 172 0 0 0.2 0.2 {}
B 5 147.5 -62.5 152.5 -57.5 {name=ATEST dir=inout}
L 4 150 -60 130 -60 {}
T {ATEST} 120 -68 0 1 0.2 0.2 {}
B 5 147.5 -22.5 152.5 -17.5 {name=P_ENABLE dir=inout}
L 4 150 -20 130 -20 {}
T {P_ENABLE} 120 -28 0 1 0.2 0.2 {}
B 5 147.5 17.5 152.5 22.5 {name=P_DISABLE dir=inout}
L 4 150 20 130 20 {}
T {P_DISABLE} 120 12 0 1 0.2 0.2 {}
B 5 147.5 97.5 152.5 102.5 {name=NORMAL dir=inout}
L 4 150 100 130 100 {}
T {NORMAL} 120 92 0 1 0.2 0.2 {}
B 5 147.5 137.5 152.5 142.5 {name=NORMAL_B dir=inout}
L 4 150 140 130 140 {}
T {NORMAL_B} 120 132 0 1 0.2 0.2 {}
T {@symname} -130 -270 0 0 0.3 0.3 {}
T {@name} -130 -245 0 0 0.25 0.25 {}
