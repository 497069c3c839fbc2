v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -130 -100 130 100 {fill=false}
B 5 -152.5 -82.5 -147.5 -77.5 {name=VDD dir=inout}
L 4 -150 -80 -130 -80 {}
T {VDD} -120 -88 0 0 0.2 0.2 {}
B 5 -152.5 -42.5 -147.5 -37.5 {name=VSS dir=inout}
L 4 -150 -40 -130 -40 {}
T {VSS} -120 -48 0 0 0.2 0.2 {}
B 5 -152.5 37.5 -147.5 42.5 {name=CHOP dir=inout}
L 4 -150 40 -130 40 {}
T {CHOP} -120 32 0 0 0.2 0.2 {}
B 5 -152.5 77.5 -147.5 82.5 {name=CLK dir=inout}
L 4 -150 80 -130 80 {}
T {CLK} -120 72 0 0 0.2 0.2 {}
B 5 147.5 -82.5 152.5 -77.5 {name=PH1 dir=inout}
L 4 150 -80 130 -80 {}
T {PH1} 120 -88 0 1 0.2 0.2 {}
B 5 147.5 -42.5 152.5 -37.5 {name=PH1B dir=inout}
L 4 150 -40 130 -40 {}
T {PH1B} 120 -48 0 1 0.2 0.2 {}
B 5 147.5 37.5 152.5 42.5 {name=PH2 dir=inout}
L 4 150 40 130 40 {}
T {PH2} 120 32 0 1 0.2 0.2 {}
L 4 150 80 130 80 {}
T {@symname} -130 -150 0 0 0.3 0.3 {}
T {@name} -130 -125 0 0 0.25 0.25 {}
