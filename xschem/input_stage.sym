v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -120 -200 120 200 {fill=false}
B 5 -142.5 117.5 -137.5 122.5 {name=VDD dir=inout}
L 4 -140 120 -120 120 {}
T {VDD} -110 112 0 0 0.2 0.2 {}
B 5 -142.5 157.5 -137.5 162.5 {name=VSS dir=inout}
L 4 -140 160 -120 160 {}
T {VSS} -110 152 0 0 0.2 0.2 {}
B 5 -142.5 -162.5 -137.5 -157.5 {name=IP dir=inout}
L 4 -140 -160 -120 -160 {}
T {IP} -110 -168 0 0 0.2 0.2 {}
B 5 -142.5 -122.5 -137.5 -117.5 {name=IM dir=inout}
L 4 -140 -120 -120 -120 {}
T {IM} -110 -128 0 0 0.2 0.2 {}
B 5 137.5 -162.5 142.5 -157.5 {name=TL dir=inout}
L 4 140 -160 120 -160 {}
T {TL} 110 -168 0 1 0.2 0.2 {}
B 5 137.5 -122.5 142.5 -117.5 {name=TR dir=inout}
L 4 140 -120 120 -120 {}
T {TR} 110 -128 0 1 0.2 0.2 {}
B 5 137.5 -82.5 142.5 -77.5 {name=BL dir=inout}
L 4 140 -80 120 -80 {}
T {BL} 110 -88 0 1 0.2 0.2 {}
B 5 137.5 -42.5 142.5 -37.5 {name=BR dir=inout}
L 4 140 -40 120 -40 {}
T {BR} 110 -48 0 1 0.2 0.2 {}
B 5 -142.5 -82.5 -137.5 -77.5 {name=VBN dir=inout}
L 4 -140 -80 -120 -80 {}
T {VBN} -110 -88 0 0 0.2 0.2 {}
B 5 -142.5 -42.5 -137.5 -37.5 {name=VBP dir=inout}
L 4 -140 -40 -120 -40 {}
T {VBP} -110 -48 0 0 0.2 0.2 {}
B 5 -142.5 -2.5 -137.5 2.5 {name=VBPC dir=inout}
L 4 -140 0 -120 0 {}
T {VBPC} -110 -8 0 0 0.2 0.2 {}
B 5 -142.5 37.5 -137.5 42.5 {name=VBNC dir=inout}
L 4 -140 40 -120 40 {}
T {VBNC} -110 32 0 0 0.2 0.2 {}
B 5 137.5 -2.5 142.5 2.5 {name=ITN dir=inout}
L 4 140 0 120 0 {}
T {ITN} 110 -8 0 1 0.2 0.2 {}
B 5 137.5 37.5 142.5 42.5 {name=ITP dir=inout}
L 4 140 40 120 40 {}
T {ITP} 110 32 0 1 0.2 0.2 {}
B 5 -142.5 77.5 -137.5 82.5 {name=P_ENABLE dir=inout}
L 4 -140 80 -120 80 {}
T {P_ENABLE} -110 72 0 0 0.2 0.2 {}
T {@symname} -120 -250 0 0 0.3 0.3 {}
T {@name} -120 -225 0 0 0.25 0.25 {}
