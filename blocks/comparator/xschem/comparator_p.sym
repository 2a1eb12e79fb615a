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
L 4 -80 -80 80 -80 {}
L 4 -80 80 80 80 {}
L 4 -80 -80 -80 80 {}
L 4 80 -80 80 80 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDD dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
B 5 -102.5 -62.5 -97.5 -57.5 {name=inp dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=inn dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=clkpb dir=in}
B 5 97.5 -62.5 102.5 -57.5 {name=op_p dir=out}
B 5 97.5 57.5 102.5 62.5 {name=op_n dir=out}
L 4 -100 -60 -80 -60 {}
T {inp} -75 -66 0 0 0.2 0.2 {}
L 4 -100 0 -80 0 {}
T {inn} -75 -6 0 0 0.2 0.2 {}
L 4 -100 60 -80 60 {}
T {clkpb} -75 54 0 0 0.2 0.2 {}
L 4 80 -60 100 -60 {}
T {op_p} 75 -66 0 1 0.2 0.2 {}
L 4 80 60 100 60 {}
T {op_n} 75 54 0 1 0.2 0.2 {}
L 4 0 -100 0 -80 {}
T {VDD} 5 -76 0 0 0.2 0.2 {}
L 4 0 80 0 100 {}
T {VSS} 5 64 0 0 0.2 0.2 {}
T {@symname} -75 -100 0 0 0.25 0.25 {}
T {@name} 75 -100 0 1 0.25 0.25 {}
