v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -60 80 60 {fill=false}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
L 4 0 -80 0 -60 {}
T {VDD} -11 -56 0 0 0.2 0.2 {}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
L 4 0 60 0 80 {}
T {VSS} -11 42 0 0 0.2 0.2 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=A dir=inout}
L 4 -100 -20 -80 -20 {}
T {A} -74 -28 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=B dir=inout}
L 4 -100 20 -80 20 {}
T {B} -74 12 0 0 0.2 0.2 {}
B 5 97.5 -22.5 102.5 -17.5 {name=Y dir=inout}
L 4 100 -20 80 -20 {}
T {Y} 74 -28 0 1 0.2 0.2 {}
B 5 97.5 17.5 102.5 22.5 {name=Y_B dir=inout}
L 4 100 20 80 20 {}
T {Y_B} 74 12 0 1 0.2 0.2 {}
T {@symname} -36 -8 0 0 0.2 0.2 {}
T {@name} -74 -56 0 0 0.2 0.2 {}
