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
B 5 -77.5 97.5 -72.5 102.5 {name=t0 dir=in}
L 4 -75 80 -75 100 {}
T {t0} -72 58 0 0 0.15 0.15 {}
B 5 -57.5 97.5 -52.5 102.5 {name=t1 dir=in}
L 4 -55 80 -55 100 {}
T {t1} -52 58 0 0 0.15 0.15 {}
B 5 -37.5 97.5 -32.5 102.5 {name=t2 dir=in}
L 4 -35 80 -35 100 {}
T {t2} -32 58 0 0 0.15 0.15 {}
B 5 32.5 97.5 37.5 102.5 {name=t3 dir=in}
L 4 35 80 35 100 {}
T {t3} 38 58 0 0 0.15 0.15 {}
B 5 52.5 97.5 57.5 102.5 {name=t4 dir=in}
L 4 55 80 55 100 {}
T {t4} 58 58 0 0 0.15 0.15 {}
B 5 72.5 97.5 77.5 102.5 {name=t5 dir=in}
B 5 -102.5 27.5 -97.5 32.5 {name=clkpt dir=in}
L 4 -100 30 -80 30 {}
T {clkpt} -75 24 0 0 0.2 0.2 {}
L 4 75 80 75 100 {}
T {t5} 78 58 0 0 0.15 0.15 {}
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
