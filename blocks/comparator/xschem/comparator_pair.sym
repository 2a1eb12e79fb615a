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
L 4 -120 -100 120 -100 {}
L 4 -120 100 120 100 {}
L 4 -120 -100 -120 100 {}
L 4 120 -100 120 100 {}
B 5 -2.5 -122.5 2.5 -117.5 {name=VDD dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=VSS dir=inout}
B 5 -142.5 -82.5 -137.5 -77.5 {name=inp dir=in}
B 5 -142.5 -29.5 -137.5 -24.5 {name=inn dir=in}
B 5 -142.5 23.5 -137.5 28.5 {name=clk dir=in}
B 5 -142.5 77.5 -137.5 82.5 {name=sel dir=in}
B 5 137.5 -82.5 142.5 -77.5 {name=outp dir=out}
B 5 137.5 -2.5 142.5 2.5 {name=outn dir=out}
B 5 137.5 77.5 142.5 82.5 {name=done dir=out}
L 4 -140 -80 -120 -80 {}
T {inp} -115 -86 0 0 0.2 0.2 {}
L 4 -140 -27 -120 -27 {}
T {inn} -115 -33 0 0 0.2 0.2 {}
L 4 -140 26 -120 26 {}
T {clk} -115 20 0 0 0.2 0.2 {}
L 4 -140 80 -120 80 {}
T {sel} -115 74 0 0 0.2 0.2 {}
L 4 120 -80 140 -80 {}
T {outp} 115 -86 0 1 0.2 0.2 {}
L 4 120 0 140 0 {}
T {outn} 115 -6 0 1 0.2 0.2 {}
L 4 120 80 140 80 {}
T {done} 115 74 0 1 0.2 0.2 {}
L 4 0 -120 0 -100 {}
T {VDD} 5 -96 0 0 0.2 0.2 {}
L 4 0 100 0 120 {}
T {VSS} 5 84 0 0 0.2 0.2 {}
T {@symname} -115 -120 0 0 0.25 0.25 {}
T {@name} 115 -120 0 1 0.25 0.25 {}
