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
B 5 -112.5 117.5 -107.5 122.5 {name=tn0 dir=in}
L 4 -110 100 -110 120 {}
T {tn0} -114 96 3 0 0.12 0.12 {}
B 5 -97.5 117.5 -92.5 122.5 {name=tn1 dir=in}
L 4 -95 100 -95 120 {}
T {tn1} -99 96 3 0 0.12 0.12 {}
B 5 -82.5 117.5 -77.5 122.5 {name=tn2 dir=in}
L 4 -80 100 -80 120 {}
T {tn2} -84 96 3 0 0.12 0.12 {}
B 5 -67.5 117.5 -62.5 122.5 {name=tn3 dir=in}
L 4 -65 100 -65 120 {}
T {tn3} -69 96 3 0 0.12 0.12 {}
B 5 -52.5 117.5 -47.5 122.5 {name=tn4 dir=in}
L 4 -50 100 -50 120 {}
T {tn4} -54 96 3 0 0.12 0.12 {}
B 5 -37.5 117.5 -32.5 122.5 {name=tn5 dir=in}
L 4 -35 100 -35 120 {}
T {tn5} -39 96 3 0 0.12 0.12 {}
B 5 32.5 117.5 37.5 122.5 {name=tp0 dir=in}
L 4 35 100 35 120 {}
T {tp0} 31 96 3 0 0.12 0.12 {}
B 5 47.5 117.5 52.5 122.5 {name=tp1 dir=in}
L 4 50 100 50 120 {}
T {tp1} 46 96 3 0 0.12 0.12 {}
B 5 62.5 117.5 67.5 122.5 {name=tp2 dir=in}
L 4 65 100 65 120 {}
T {tp2} 61 96 3 0 0.12 0.12 {}
B 5 77.5 117.5 82.5 122.5 {name=tp3 dir=in}
L 4 80 100 80 120 {}
T {tp3} 76 96 3 0 0.12 0.12 {}
B 5 92.5 117.5 97.5 122.5 {name=tp4 dir=in}
L 4 95 100 95 120 {}
T {tp4} 91 96 3 0 0.12 0.12 {}
B 5 107.5 117.5 112.5 122.5 {name=tp5 dir=in}
L 4 110 100 110 120 {}
T {tp5} 106 96 3 0 0.12 0.12 {}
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
