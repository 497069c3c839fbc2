v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -120 -180 120 220 {fill=false}
B 5 -142.5 -102.5 -137.5 -97.5 {name=VDD dir=inout}
L 4 -140 -100 -120 -100 {}
T {VDD} -110 -108 0 0 0.2 0.2 {}
B 5 -142.5 -62.5 -137.5 -57.5 {name=VSS dir=inout}
L 4 -140 -60 -120 -60 {}
T {VSS} -110 -68 0 0 0.2 0.2 {}
B 5 -142.5 -142.5 -137.5 -137.5 {name=IBIAS dir=inout}
L 4 -140 -140 -120 -140 {}
T {IBIAS} -110 -148 0 0 0.2 0.2 {}
B 5 137.5 -142.5 142.5 -137.5 {name=VBN dir=inout}
L 4 140 -140 120 -140 {}
T {VBN} 110 -148 0 1 0.2 0.2 {}
B 5 137.5 -102.5 142.5 -97.5 {name=VBP dir=inout}
L 4 140 -100 120 -100 {}
T {VBP} 110 -108 0 1 0.2 0.2 {}
B 5 137.5 -62.5 142.5 -57.5 {name=VBP1 dir=inout}
L 4 140 -60 120 -60 {}
T {VBP1} 110 -68 0 1 0.2 0.2 {}
B 5 137.5 -22.5 142.5 -17.5 {name=VBPC dir=inout}
L 4 140 -20 120 -20 {}
T {VBPC} 110 -28 0 1 0.2 0.2 {}
B 5 137.5 17.5 142.5 22.5 {name=VBNC dir=inout}
L 4 140 20 120 20 {}
T {VBNC} 110 12 0 1 0.2 0.2 {}
B 5 137.5 57.5 142.5 62.5 {name=VBNCI dir=inout}
L 4 140 60 120 60 {}
T {VBNCI} 110 52 0 1 0.2 0.2 {}
B 5 137.5 97.5 142.5 102.5 {name=VABP dir=inout}
L 4 140 100 120 100 {}
T {VABP} 110 92 0 1 0.2 0.2 {}
B 5 137.5 137.5 142.5 142.5 {name=VABN dir=inout}
L 4 140 140 120 140 {}
T {VABN} 110 132 0 1 0.2 0.2 {}
B 5 137.5 177.5 142.5 182.5 {name=VBPCI dir=inout}
L 4 140 180 120 180 {}
T {VBPCI} 110 172 0 1 0.2 0.2 {}
T {@symname} -120 -230 0 0 0.3 0.3 {}
T {@name} -120 -205 0 0 0.25 0.25 {}
