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
L 4 -80 -200 80 -200 {}
L 4 -80 200 80 200 {}
L 4 -80 -200 -80 200 {}
L 4 80 -200 80 200 {}
B 5 -2.5 -222.5 2.5 -217.5 {name=VDD dir=inout}
B 5 -2.5 217.5 2.5 222.5 {name=VSS dir=inout}
B 5 -102.5 -162.5 -97.5 -157.5 {name=d0 dir=in}
L 4 -100 -160 -80 -160 {}
T {d0} -75 -166 0 0 0.2 0.2 {}
B 5 -102.5 -122.5 -97.5 -117.5 {name=d1 dir=in}
L 4 -100 -120 -80 -120 {}
T {d1} -75 -126 0 0 0.2 0.2 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=d2 dir=in}
L 4 -100 -80 -80 -80 {}
T {d2} -75 -86 0 0 0.2 0.2 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=d3 dir=in}
L 4 -100 -40 -80 -40 {}
T {d3} -75 -46 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=d4 dir=in}
L 4 -100 0 -80 0 {}
T {d4} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=d5 dir=in}
L 4 -100 40 -80 40 {}
T {d5} -75 34 0 0 0.2 0.2 {}
B 5 -102.5 77.5 -97.5 82.5 {name=d6 dir=in}
L 4 -100 80 -80 80 {}
T {d6} -75 74 0 0 0.2 0.2 {}
B 5 -102.5 117.5 -97.5 122.5 {name=d7 dir=in}
L 4 -100 120 -80 120 {}
T {d7} -75 114 0 0 0.2 0.2 {}
B 5 -102.5 157.5 -97.5 162.5 {name=rstb dir=in}
L 4 -100 160 -80 160 {}
T {rstb} -75 154 0 0 0.2 0.2 {}
B 5 97.5 -162.5 102.5 -157.5 {name=top dir=inout}
L 4 100 -160 80 -160 {}
T {top} 75 -166 0 1 0.2 0.2 {}
L 4 0 -220 0 -200 {}
T {VDD} 5 -196 0 0 0.2 0.2 {}
L 4 0 200 0 220 {}
T {VSS} 5 160 0 0 0.2 0.2 {}
T {@symname} -75 -220 0 0 0.25 0.25 {}
T {@name} 75 -220 0 1 0.25 0.25 {}
