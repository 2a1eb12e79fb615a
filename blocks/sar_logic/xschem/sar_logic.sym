v {xschem version=3.4.5 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def="* sar_logic: defined outside this netlist - for simulation the cosim view of the RTL (slope_pair.benches.sar: d_cosim + Icarus), for LVS the routed netlist (slope_pair.digital.macro_signoff)"
}
V {}
S {}
E {}
L 4 -100 -400 100 -400 {}
L 4 -100 400 100 400 {}
L 4 -100 -400 -100 400 {}
L 4 100 -400 100 400 {}
B 5 -2.5 -422.5 2.5 -417.5 {name=VDD dir=inout}
L 4 0.0 -420 0.0 -400 {}
T {VDD} 5.0 -396 0 0 0.2 0.2 {}
B 5 -2.5 417.5 2.5 422.5 {name=VSS dir=inout}
L 4 0.0 400 0.0 420 {}
T {VSS} 5.0 384 0 0 0.2 0.2 {}
B 5 -122.5 -382.5 -117.5 -377.5 {name=clk dir=in}
L 4 -120 -380 -100 -380 {}
T {clk} -95 -386 0 0 0.2 0.2 {}
B 5 -122.5 -362.5 -117.5 -357.5 {name=rst_n dir=in}
L 4 -120 -360 -100 -360 {}
T {rst_n} -95 -366 0 0 0.2 0.2 {}
B 5 -122.5 -342.5 -117.5 -337.5 {name=start dir=in}
L 4 -120 -340 -100 -340 {}
T {start} -95 -346 0 0 0.2 0.2 {}
B 5 -122.5 -322.5 -117.5 -317.5 {name=kind dir=in}
L 4 -120 -320 -100 -320 {}
T {kind} -95 -326 0 0 0.2 0.2 {}
B 5 -122.5 -302.5 -117.5 -297.5 {name=skip_en dir=in}
L 4 -120 -300 -100 -300 {}
T {skip_en} -95 -306 0 0 0.2 0.2 {}
B 5 -122.5 -282.5 -117.5 -277.5 {name=cal_req dir=in}
L 4 -120 -280 -100 -280 {}
T {cal_req} -95 -286 0 0 0.2 0.2 {}
B 5 -122.5 -262.5 -117.5 -257.5 {name=cmp_outp dir=in}
L 4 -120 -260 -100 -260 {}
T {cmp_outp} -95 -266 0 0 0.2 0.2 {}
B 5 -122.5 -242.5 -117.5 -237.5 {name=cmp_outn dir=in}
L 4 -120 -240 -100 -240 {}
T {cmp_outn} -95 -246 0 0 0.2 0.2 {}
B 5 -122.5 -222.5 -117.5 -217.5 {name=cmp_done dir=in}
L 4 -120 -220 -100 -220 {}
T {cmp_done} -95 -226 0 0 0.2 0.2 {}
B 5 117.5 -382.5 122.5 -377.5 {name=cmp_clk dir=out}
L 4 100 -380 120 -380 {}
T {cmp_clk} 95 -386 0 1 0.2 0.2 {}
B 5 117.5 -362.5 122.5 -357.5 {name=sel dir=out}
L 4 100 -360 120 -360 {}
T {sel} 95 -366 0 1 0.2 0.2 {}
B 5 117.5 -342.5 122.5 -337.5 {name=dac_d7 dir=out}
L 4 100 -340 120 -340 {}
T {dac_d7} 95 -346 0 1 0.2 0.2 {}
B 5 117.5 -322.5 122.5 -317.5 {name=dac_d6 dir=out}
L 4 100 -320 120 -320 {}
T {dac_d6} 95 -326 0 1 0.2 0.2 {}
B 5 117.5 -302.5 122.5 -297.5 {name=dac_d5 dir=out}
L 4 100 -300 120 -300 {}
T {dac_d5} 95 -306 0 1 0.2 0.2 {}
B 5 117.5 -282.5 122.5 -277.5 {name=dac_d4 dir=out}
L 4 100 -280 120 -280 {}
T {dac_d4} 95 -286 0 1 0.2 0.2 {}
B 5 117.5 -262.5 122.5 -257.5 {name=dac_d3 dir=out}
L 4 100 -260 120 -260 {}
T {dac_d3} 95 -266 0 1 0.2 0.2 {}
B 5 117.5 -242.5 122.5 -237.5 {name=dac_d2 dir=out}
L 4 100 -240 120 -240 {}
T {dac_d2} 95 -246 0 1 0.2 0.2 {}
B 5 117.5 -222.5 122.5 -217.5 {name=dac_d1 dir=out}
L 4 100 -220 120 -220 {}
T {dac_d1} 95 -226 0 1 0.2 0.2 {}
B 5 117.5 -202.5 122.5 -197.5 {name=dac_d0 dir=out}
L 4 100 -200 120 -200 {}
T {dac_d0} 95 -206 0 1 0.2 0.2 {}
B 5 117.5 -182.5 122.5 -177.5 {name=dac_rst dir=out}
L 4 100 -180 120 -180 {}
T {dac_rst} 95 -186 0 1 0.2 0.2 {}
B 5 117.5 -162.5 122.5 -157.5 {name=dac_trk dir=out}
L 4 100 -160 120 -160 {}
T {dac_trk} 95 -166 0 1 0.2 0.2 {}
B 5 117.5 -142.5 122.5 -137.5 {name=dac_hold dir=out}
L 4 100 -140 120 -140 {}
T {dac_hold} 95 -146 0 1 0.2 0.2 {}
B 5 117.5 -122.5 122.5 -117.5 {name=dac_cal dir=out}
L 4 100 -120 120 -120 {}
T {dac_cal} 95 -126 0 1 0.2 0.2 {}
B 5 117.5 -102.5 122.5 -97.5 {name=trim_n5 dir=out}
L 4 100 -100 120 -100 {}
T {trim_n5} 95 -106 0 1 0.2 0.2 {}
B 5 117.5 -82.5 122.5 -77.5 {name=trim_n4 dir=out}
L 4 100 -80 120 -80 {}
T {trim_n4} 95 -86 0 1 0.2 0.2 {}
B 5 117.5 -62.5 122.5 -57.5 {name=trim_n3 dir=out}
L 4 100 -60 120 -60 {}
T {trim_n3} 95 -66 0 1 0.2 0.2 {}
B 5 117.5 -42.5 122.5 -37.5 {name=trim_n2 dir=out}
L 4 100 -40 120 -40 {}
T {trim_n2} 95 -46 0 1 0.2 0.2 {}
B 5 117.5 -22.5 122.5 -17.5 {name=trim_n1 dir=out}
L 4 100 -20 120 -20 {}
T {trim_n1} 95 -26 0 1 0.2 0.2 {}
B 5 117.5 -2.5 122.5 2.5 {name=trim_n0 dir=out}
L 4 100 0 120 0 {}
T {trim_n0} 95 -6 0 1 0.2 0.2 {}
B 5 117.5 17.5 122.5 22.5 {name=trim_p5 dir=out}
L 4 100 20 120 20 {}
T {trim_p5} 95 14 0 1 0.2 0.2 {}
B 5 117.5 37.5 122.5 42.5 {name=trim_p4 dir=out}
L 4 100 40 120 40 {}
T {trim_p4} 95 34 0 1 0.2 0.2 {}
B 5 117.5 57.5 122.5 62.5 {name=trim_p3 dir=out}
L 4 100 60 120 60 {}
T {trim_p3} 95 54 0 1 0.2 0.2 {}
B 5 117.5 77.5 122.5 82.5 {name=trim_p2 dir=out}
L 4 100 80 120 80 {}
T {trim_p2} 95 74 0 1 0.2 0.2 {}
B 5 117.5 97.5 122.5 102.5 {name=trim_p1 dir=out}
L 4 100 100 120 100 {}
T {trim_p1} 95 94 0 1 0.2 0.2 {}
B 5 117.5 117.5 122.5 122.5 {name=trim_p0 dir=out}
L 4 100 120 120 120 {}
T {trim_p0} 95 114 0 1 0.2 0.2 {}
B 5 117.5 137.5 122.5 142.5 {name=code7 dir=out}
L 4 100 140 120 140 {}
T {code7} 95 134 0 1 0.2 0.2 {}
B 5 117.5 157.5 122.5 162.5 {name=code6 dir=out}
L 4 100 160 120 160 {}
T {code6} 95 154 0 1 0.2 0.2 {}
B 5 117.5 177.5 122.5 182.5 {name=code5 dir=out}
L 4 100 180 120 180 {}
T {code5} 95 174 0 1 0.2 0.2 {}
B 5 117.5 197.5 122.5 202.5 {name=code4 dir=out}
L 4 100 200 120 200 {}
T {code4} 95 194 0 1 0.2 0.2 {}
B 5 117.5 217.5 122.5 222.5 {name=code3 dir=out}
L 4 100 220 120 220 {}
T {code3} 95 214 0 1 0.2 0.2 {}
B 5 117.5 237.5 122.5 242.5 {name=code2 dir=out}
L 4 100 240 120 240 {}
T {code2} 95 234 0 1 0.2 0.2 {}
B 5 117.5 257.5 122.5 262.5 {name=code1 dir=out}
L 4 100 260 120 260 {}
T {code1} 95 254 0 1 0.2 0.2 {}
B 5 117.5 277.5 122.5 282.5 {name=code0 dir=out}
L 4 100 280 120 280 {}
T {code0} 95 274 0 1 0.2 0.2 {}
B 5 117.5 297.5 122.5 302.5 {name=valid dir=out}
L 4 100 300 120 300 {}
T {valid} 95 294 0 1 0.2 0.2 {}
B 5 117.5 317.5 122.5 322.5 {name=busy dir=out}
L 4 100 320 120 320 {}
T {busy} 95 314 0 1 0.2 0.2 {}
B 5 117.5 337.5 122.5 342.5 {name=cal_busy dir=out}
L 4 100 340 120 340 {}
T {cal_busy} 95 334 0 1 0.2 0.2 {}
B 5 117.5 357.5 122.5 362.5 {name=clk_req dir=out}
L 4 100 360 120 360 {}
T {clk_req} 95 354 0 1 0.2 0.2 {}
T {@symname} -95 -445 0 0 0.3 0.3 {}
T {@name} 95 -445 0 1 0.3 0.3 {}
T {RTL ports in order, buses bit by bit MSB first (blocks/sar_logic/rtl/sar_logic.v)} -95 430 0 0 0.2 0.2 {}
