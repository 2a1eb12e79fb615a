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
L 4 -80 -280 80 -280 {}
L 4 -80 280 80 280 {}
L 4 -80 -280 -80 280 {}
L 4 80 -280 80 280 {}
B 5 -2.5 -302.5 2.5 -297.5 {name=VDD dir=inout}
B 5 -2.5 297.5 2.5 302.5 {name=VSS dir=inout}
B 5 -102.5 -242.5 -97.5 -237.5 {name=vin dir=in}
L 4 -100 -240 -80 -240 {}
T {vin} -75 -246 0 0 0.2 0.2 {}
B 5 -102.5 -202.5 -97.5 -197.5 {name=d0 dir=in}
L 4 -100 -200 -80 -200 {}
T {d0} -75 -206 0 0 0.2 0.2 {}
B 5 -102.5 -162.5 -97.5 -157.5 {name=d1 dir=in}
L 4 -100 -160 -80 -160 {}
T {d1} -75 -166 0 0 0.2 0.2 {}
B 5 -102.5 -122.5 -97.5 -117.5 {name=d2 dir=in}
L 4 -100 -120 -80 -120 {}
T {d2} -75 -126 0 0 0.2 0.2 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=d3 dir=in}
L 4 -100 -80 -80 -80 {}
T {d3} -75 -86 0 0 0.2 0.2 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=d4 dir=in}
L 4 -100 -40 -80 -40 {}
T {d4} -75 -46 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=d5 dir=in}
L 4 -100 0 -80 0 {}
T {d5} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=d6 dir=in}
L 4 -100 40 -80 40 {}
T {d6} -75 34 0 0 0.2 0.2 {}
B 5 -102.5 77.5 -97.5 82.5 {name=d7 dir=in}
L 4 -100 80 -80 80 {}
T {d7} -75 74 0 0 0.2 0.2 {}
B 5 -102.5 117.5 -97.5 122.5 {name=rst dir=in}
L 4 -100 120 -80 120 {}
T {rst} -75 114 0 0 0.2 0.2 {}
B 5 -102.5 157.5 -97.5 162.5 {name=trk dir=in}
L 4 -100 160 -80 160 {}
T {trk} -75 154 0 0 0.2 0.2 {}
B 5 -102.5 197.5 -97.5 202.5 {name=hold dir=in}
L 4 -100 200 -80 200 {}
T {hold} -75 194 0 0 0.2 0.2 {}
B 5 -102.5 237.5 -97.5 242.5 {name=cal dir=in}
L 4 -100 240 -80 240 {}
T {cal} -75 234 0 0 0.2 0.2 {}
B 5 97.5 -242.5 102.5 -237.5 {name=vdac dir=out}
L 4 100 -240 80 -240 {}
T {vdac} 75 -246 0 1 0.2 0.2 {}
B 5 97.5 -202.5 102.5 -197.5 {name=vhold dir=out}
L 4 100 -200 80 -200 {}
T {vhold} 75 -206 0 1 0.2 0.2 {}
L 4 0 -300 0 -280 {}
T {VDD} 5 -276 0 0 0.2 0.2 {}
L 4 0 280 0 300 {}
T {VSS} 5 240 0 0 0.2 0.2 {}
T {@symname} -75 -300 0 0 0.25 0.25 {}
T {@name} 75 -300 0 1 0.25 0.25 {}
