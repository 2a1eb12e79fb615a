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
L 4 -100 -140 100 -140 {}
L 4 -100 140 100 140 {}
L 4 -100 -140 -100 140 {}
L 4 100 -140 100 140 {}
B 5 -2.5 -162.5 2.5 -157.5 {name=VDD dir=inout}
L 4 0.0 -160 0.0 -140 {}
T {VDD} 5.0 -136 0 0 0.2 0.2 {}
B 5 -2.5 157.5 2.5 162.5 {name=VSS dir=inout}
L 4 0.0 140 0.0 160 {}
T {VSS} 5.0 124 0 0 0.2 0.2 {}
B 5 -122.5 -122.5 -117.5 -117.5 {name=vin dir=in}
L 4 -120 -120 -100 -120 {}
T {vin} -95 -126 0 0 0.2 0.2 {}
B 5 -122.5 -102.5 -117.5 -97.5 {name=clk dir=in}
L 4 -120 -100 -100 -100 {}
T {clk} -95 -106 0 0 0.2 0.2 {}
B 5 -122.5 -82.5 -117.5 -77.5 {name=rst_n dir=in}
L 4 -120 -80 -100 -80 {}
T {rst_n} -95 -86 0 0 0.2 0.2 {}
B 5 -122.5 -62.5 -117.5 -57.5 {name=start dir=in}
L 4 -120 -60 -100 -60 {}
T {start} -95 -66 0 0 0.2 0.2 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=kind dir=in}
L 4 -120 -40 -100 -40 {}
T {kind} -95 -46 0 0 0.2 0.2 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=skip_en dir=in}
L 4 -120 -20 -100 -20 {}
T {skip_en} -95 -26 0 0 0.2 0.2 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=cal_req dir=in}
L 4 -120 0 -100 0 {}
T {cal_req} -95 -6 0 0 0.2 0.2 {}
B 5 117.5 -122.5 122.5 -117.5 {name=code7 dir=out}
L 4 100 -120 120 -120 {}
T {code7} 95 -126 0 1 0.2 0.2 {}
B 5 117.5 -102.5 122.5 -97.5 {name=code6 dir=out}
L 4 100 -100 120 -100 {}
T {code6} 95 -106 0 1 0.2 0.2 {}
B 5 117.5 -82.5 122.5 -77.5 {name=code5 dir=out}
L 4 100 -80 120 -80 {}
T {code5} 95 -86 0 1 0.2 0.2 {}
B 5 117.5 -62.5 122.5 -57.5 {name=code4 dir=out}
L 4 100 -60 120 -60 {}
T {code4} 95 -66 0 1 0.2 0.2 {}
B 5 117.5 -42.5 122.5 -37.5 {name=code3 dir=out}
L 4 100 -40 120 -40 {}
T {code3} 95 -46 0 1 0.2 0.2 {}
B 5 117.5 -22.5 122.5 -17.5 {name=code2 dir=out}
L 4 100 -20 120 -20 {}
T {code2} 95 -26 0 1 0.2 0.2 {}
B 5 117.5 -2.5 122.5 2.5 {name=code1 dir=out}
L 4 100 0 120 0 {}
T {code1} 95 -6 0 1 0.2 0.2 {}
B 5 117.5 17.5 122.5 22.5 {name=code0 dir=out}
L 4 100 20 120 20 {}
T {code0} 95 14 0 1 0.2 0.2 {}
B 5 117.5 37.5 122.5 42.5 {name=valid dir=out}
L 4 100 40 120 40 {}
T {valid} 95 34 0 1 0.2 0.2 {}
B 5 117.5 57.5 122.5 62.5 {name=busy dir=out}
L 4 100 60 120 60 {}
T {busy} 95 54 0 1 0.2 0.2 {}
B 5 117.5 77.5 122.5 82.5 {name=cal_busy dir=out}
L 4 100 80 120 80 {}
T {cal_busy} 95 74 0 1 0.2 0.2 {}
B 5 117.5 97.5 122.5 102.5 {name=clk_req dir=out}
L 4 100 100 120 100 {}
T {clk_req} 95 94 0 1 0.2 0.2 {}
T {@symname} -95 -185 0 0 0.3 0.3 {}
T {@name} 95 -185 0 1 0.3 0.3 {}
