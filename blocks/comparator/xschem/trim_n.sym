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
L 4 -80 -100 80 -100 {}
L 4 -80 100 80 100 {}
L 4 -80 -100 -80 100 {}
L 4 80 -100 80 100 {}
B 5 -102.5 -77.5 -97.5 -72.5 {name=t0 dir=in}
L 4 -100 -75 -80 -75 {}
T {t0} -75 -81 0 0 0.2 0.2 {}
B 5 -102.5 -47.5 -97.5 -42.5 {name=t1 dir=in}
L 4 -100 -45 -80 -45 {}
T {t1} -75 -51 0 0 0.2 0.2 {}
B 5 -102.5 -17.5 -97.5 -12.5 {name=t2 dir=in}
L 4 -100 -15 -80 -15 {}
T {t2} -75 -21 0 0 0.2 0.2 {}
B 5 -102.5 12.5 -97.5 17.5 {name=t3 dir=in}
L 4 -100 15 -80 15 {}
T {t3} -75 9 0 0 0.2 0.2 {}
B 5 -102.5 42.5 -97.5 47.5 {name=t4 dir=in}
L 4 -100 45 -80 45 {}
T {t4} -75 39 0 0 0.2 0.2 {}
B 5 -102.5 72.5 -97.5 77.5 {name=t5 dir=in}
L 4 -100 75 -80 75 {}
T {t5} -75 69 0 0 0.2 0.2 {}
B 5 97.5 -42.5 102.5 -37.5 {name=x dir=inout}
L 4 80 -40 100 -40 {}
T {x} 75 -46 0 1 0.2 0.2 {}
B 5 97.5 37.5 102.5 42.5 {name=y dir=inout}
L 4 80 40 100 40 {}
T {y} 75 34 0 1 0.2 0.2 {}
B 5 -2.5 -122.5 2.5 -117.5 {name=VDD dir=inout}
L 4 0 -120 0 -100 {}
T {VDD} 5 -96 0 0 0.2 0.2 {}
B 5 -2.5 117.5 2.5 122.5 {name=VSS dir=inout}
L 4 0 100 0 120 {}
T {VSS} 5 84 0 0 0.2 0.2 {}
T {@symname} -75 -120 0 0 0.25 0.25 {}
T {@name} 75 -120 0 1 0.25 0.25 {}
