v {xschem version=3.4.5 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 40 -60 {}
L 4 -80 60 40 60 {}
L 4 -80 -60 -80 60 {}
A 4 40 0 60 270 180 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=A dir=in}
L 4 -100 -40 -80 -40 {}
T {A} -75 -46 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=B dir=in}
L 4 -100 0 -80 0 {}
T {B} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=C dir=in}
L 4 -100 40 -80 40 {}
T {C} -75 34 0 0 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=Y dir=out}
L 4 100 0 100 0 {}
T {Y} 75 -6 0 1 0.2 0.2 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
L 4 0 -80 0 -60 {}
T {VDD} 5 -76 0 0 0.2 0.2 {}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
L 4 0 80 0 60 {}
T {VSS} 5 64 0 0 0.2 0.2 {}
T {@symname} -75 -80 0 0 0.25 0.25 {}
T {@name} 75 -80 0 1 0.25 0.25 {}
