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
B 5 -2.5 -122.5 2.5 -117.5 {name=VDD dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=VSS dir=inout}
B 5 -102.5 -62.5 -97.5 -57.5 {name=vin dir=in}
L 4 -100 -60 -80 -60 {}
T {vin} -75 -66 0 0 0.2 0.2 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=trk dir=in}
L 4 -100 -20 -80 -20 {}
T {trk} -75 -26 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=hold dir=in}
L 4 -100 20 -80 20 {}
T {hold} -75 14 0 0 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=rstb dir=in}
L 4 -100 60 -80 60 {}
T {rstb} -75 54 0 0 0.2 0.2 {}
B 5 97.5 -62.5 102.5 -57.5 {name=top dir=inout}
L 4 100 -60 80 -60 {}
T {top} 75 -66 0 1 0.2 0.2 {}
L 4 0 -120 0 -100 {}
T {VDD} 5 -96 0 0 0.2 0.2 {}
L 4 0 100 0 120 {}
T {VSS} 5 60 0 0 0.2 0.2 {}
T {@symname} -75 -120 0 0 0.25 0.25 {}
T {@name} 75 -120 0 1 0.25 0.25 {}
