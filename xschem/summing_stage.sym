v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -120 -240 120 240 {fill=false}
B 5 -142.5 157.5 -137.5 162.5 {name=VDD dir=inout}
L 4 -140 160 -120 160 {}
T {VDD} -110 152 0 0 0.2 0.2 {}
B 5 -142.5 197.5 -137.5 202.5 {name=VSS dir=inout}
L 4 -140 200 -120 200 {}
T {VSS} -110 192 0 0 0.2 0.2 {}
B 5 -142.5 -202.5 -137.5 -197.5 {name=TL dir=inout}
L 4 -140 -200 -120 -200 {}
T {TL} -110 -208 0 0 0.2 0.2 {}
B 5 -142.5 -162.5 -137.5 -157.5 {name=TR dir=inout}
L 4 -140 -160 -120 -160 {}
T {TR} -110 -168 0 0 0.2 0.2 {}
B 5 -142.5 -122.5 -137.5 -117.5 {name=BL dir=inout}
L 4 -140 -120 -120 -120 {}
T {BL} -110 -128 0 0 0.2 0.2 {}
B 5 -142.5 -82.5 -137.5 -77.5 {name=BR dir=inout}
L 4 -140 -80 -120 -80 {}
T {BR} -110 -88 0 0 0.2 0.2 {}
B 5 -142.5 -42.5 -137.5 -37.5 {name=VBP1 dir=inout}
L 4 -140 -40 -120 -40 {}
T {VBP1} -110 -48 0 0 0.2 0.2 {}
B 5 -142.5 -2.5 -137.5 2.5 {name=VBPC dir=inout}
L 4 -140 0 -120 0 {}
T {VBPC} -110 -8 0 0 0.2 0.2 {}
B 5 -142.5 37.5 -137.5 42.5 {name=VBNC dir=inout}
L 4 -140 40 -120 40 {}
T {VBNC} -110 32 0 0 0.2 0.2 {}
B 5 -142.5 77.5 -137.5 82.5 {name=VABP dir=inout}
L 4 -140 80 -120 80 {}
T {VABP} -110 72 0 0 0.2 0.2 {}
B 5 -142.5 117.5 -137.5 122.5 {name=VABN dir=inout}
L 4 -140 120 -120 120 {}
T {VABN} -110 112 0 0 0.2 0.2 {}
B 5 137.5 -202.5 142.5 -197.5 {name=GP dir=inout}
L 4 140 -200 120 -200 {}
T {GP} 110 -208 0 1 0.2 0.2 {}
B 5 137.5 -162.5 142.5 -157.5 {name=GN dir=inout}
L 4 140 -160 120 -160 {}
T {GN} 110 -168 0 1 0.2 0.2 {}
B 5 137.5 -122.5 142.5 -117.5 {name=CTR dir=inout}
L 4 140 -120 120 -120 {}
T {CTR} 110 -128 0 1 0.2 0.2 {}
B 5 137.5 -82.5 142.5 -77.5 {name=CBR dir=inout}
L 4 140 -80 120 -80 {}
T {CBR} 110 -88 0 1 0.2 0.2 {}
B 5 137.5 -42.5 142.5 -37.5 {name=PH1 dir=inout}
L 4 140 -40 120 -40 {}
T {PH1} 110 -48 0 1 0.2 0.2 {}
B 5 137.5 -2.5 142.5 2.5 {name=PH1B dir=inout}
L 4 140 0 120 0 {}
T {PH1B} 110 -8 0 1 0.2 0.2 {}
T {@symname} -120 -290 0 0 0.3 0.3 {}
T {@name} -120 -265 0 0 0.25 0.25 {}
