v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -130 -200 130 200 {fill=false}
B 5 -152.5 -162.5 -147.5 -157.5 {name=VDD dir=inout}
L 4 -150 -160 -130 -160 {}
T {VDD} -120 -168 0 0 0.2 0.2 {}
B 5 -152.5 -122.5 -147.5 -117.5 {name=VSS dir=inout}
L 4 -150 -120 -130 -120 {}
T {VSS} -120 -128 0 0 0.2 0.2 {}
B 5 -152.5 -82.5 -147.5 -77.5 {name=SIG dir=inout}
L 4 -150 -80 -130 -80 {}
T {SIG} -120 -88 0 0 0.2 0.2 {}
B 5 -152.5 -42.5 -147.5 -37.5 {name=TAP dir=inout}
L 4 -150 -40 -130 -40 {}
T {TAP} -120 -48 0 0 0.2 0.2 {}
B 5 -152.5 -2.5 -147.5 2.5 {name=OUT dir=inout}
L 4 -150 0 -130 0 {}
T {OUT} -120 -8 0 0 0.2 0.2 {}
B 5 147.5 -82.5 152.5 -77.5 {name=IP dir=inout}
L 4 150 -80 130 -80 {}
T {IP} 120 -88 0 1 0.2 0.2 {}
B 5 147.5 77.5 152.5 82.5 {name=IM dir=inout}
L 4 150 80 130 80 {}
T {IM} 120 72 0 1 0.2 0.2 {}
B 5 -152.5 37.5 -147.5 42.5 {name=PH1 dir=inout}
L 4 -150 40 -130 40 {}
T {PH1} -120 32 0 0 0.2 0.2 {}
B 5 -152.5 77.5 -147.5 82.5 {name=PH2 dir=inout}
L 4 -150 80 -130 80 {}
T {PH2} -120 72 0 0 0.2 0.2 {}
B 5 -152.5 117.5 -147.5 122.5 {name=NORMAL dir=inout}
L 4 -150 120 -130 120 {}
T {NORMAL} -120 112 0 0 0.2 0.2 {}
B 5 -152.5 157.5 -147.5 162.5 {name=NORMAL_B dir=inout}
L 4 -150 160 -130 160 {}
T {NORMAL_B} -120 152 0 0 0.2 0.2 {}
T {@symname} -130 -250 0 0 0.3 0.3 {}
T {@name} -130 -225 0 0 0.25 0.25 {}
