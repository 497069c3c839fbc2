v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -120 -220 120 220 {fill=false}
B 5 -142.5 137.5 -137.5 142.5 {name=VDD dir=inout}
L 4 -140 140 -120 140 {}
T {VDD} -110 132 0 0 0.2 0.2 {}
B 5 -142.5 177.5 -137.5 182.5 {name=VSS dir=inout}
L 4 -140 180 -120 180 {}
T {VSS} -110 172 0 0 0.2 0.2 {}
B 5 -142.5 -182.5 -137.5 -177.5 {name=IP dir=inout}
L 4 -140 -180 -120 -180 {}
T {IP} -110 -188 0 0 0.2 0.2 {}
B 5 -142.5 -142.5 -137.5 -137.5 {name=IM dir=inout}
L 4 -140 -140 -120 -140 {}
T {IM} -110 -148 0 0 0.2 0.2 {}
B 5 137.5 -182.5 142.5 -177.5 {name=TL dir=inout}
L 4 140 -180 120 -180 {}
T {TL} 110 -188 0 1 0.2 0.2 {}
B 5 137.5 -142.5 142.5 -137.5 {name=TR dir=inout}
L 4 140 -140 120 -140 {}
T {TR} 110 -148 0 1 0.2 0.2 {}
B 5 137.5 -102.5 142.5 -97.5 {name=BL dir=inout}
L 4 140 -100 120 -100 {}
T {BL} 110 -108 0 1 0.2 0.2 {}
B 5 137.5 -62.5 142.5 -57.5 {name=BR dir=inout}
L 4 140 -60 120 -60 {}
T {BR} 110 -68 0 1 0.2 0.2 {}
B 5 -142.5 -102.5 -137.5 -97.5 {name=VBN dir=inout}
L 4 -140 -100 -120 -100 {}
T {VBN} -110 -108 0 0 0.2 0.2 {}
B 5 -142.5 -62.5 -137.5 -57.5 {name=VBP dir=inout}
L 4 -140 -60 -120 -60 {}
T {VBP} -110 -68 0 0 0.2 0.2 {}
B 5 -142.5 -22.5 -137.5 -17.5 {name=VBPC dir=inout}
L 4 -140 -20 -120 -20 {}
T {VBPC} -110 -28 0 0 0.2 0.2 {}
B 5 -142.5 17.5 -137.5 22.5 {name=VBNC dir=inout}
L 4 -140 20 -120 20 {}
T {VBNC} -110 12 0 0 0.2 0.2 {}
B 5 137.5 -22.5 142.5 -17.5 {name=ITN dir=inout}
L 4 140 -20 120 -20 {}
T {ITN} 110 -28 0 1 0.2 0.2 {}
B 5 137.5 17.5 142.5 22.5 {name=ITP dir=inout}
L 4 140 20 120 20 {}
T {ITP} 110 12 0 1 0.2 0.2 {}
B 5 -142.5 57.5 -137.5 62.5 {name=P_ENABLE dir=inout}
L 4 -140 60 -120 60 {}
T {P_ENABLE} -110 52 0 0 0.2 0.2 {}
B 5 -142.5 97.5 -137.5 102.5 {name=P_DISABLE dir=inout}
L 4 -140 100 -120 100 {}
T {P_DISABLE} -110 92 0 0 0.2 0.2 {}
T {@symname} -120 -270 0 0 0.3 0.3 {}
T {@name} -120 -245 0 0 0.25 0.25 {}
