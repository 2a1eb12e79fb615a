v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -700 -400 0 0 {name=p0 lab=inp}
C {ipin.sym} -700 -360 0 0 {name=p1 lab=inn}
C {ipin.sym} -700 -320 0 0 {name=p2 lab=clkn}
C {opin.sym} -700 -260 0 0 {name=p3 lab=on_p}
C {opin.sym} -700 -220 0 0 {name=p4 lab=on_n}
C {iopin.sym} -700 -160 0 0 {name=p5 lab=VDD}
C {iopin.sym} -700 -120 0 0 {name=p6 lab=VSS}
T {comparator_n: nFET-input StrongARM half. clkn low = reset (on_p, on_n, dn_p, dn_n precharged to VDD, tail off).} -720 -560 0 0 0.4 0.4 {}
T {clkn high: on_p falls when inp > inn. Inputs are two parallel units a side (ABBA common centroid) + 2 dummies at VSS.} -720 -530 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MN1A
W=5
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 20 270 20 240 {lab=dn_p}
C {lab_pin.sym} 20 240 3 1 {name=l11 sig_type=std_logic lab=dn_p}
N 20 330 20 360 {lab=ntail}
C {lab_pin.sym} 20 360 3 0 {name=l13 sig_type=std_logic lab=ntail}
N -20 300 -60 300 {lab=inp}
C {lab_pin.sym} -60 300 0 0 {name=l15 sig_type=std_logic lab=inp}
N 20 300 60 300 {lab=VSS}
C {lab_pin.sym} 60 300 0 1 {name=l17 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 300 0 0 {name=MN1B
W=5
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 220 270 220 240 {lab=dn_p}
C {lab_pin.sym} 220 240 3 1 {name=l20 sig_type=std_logic lab=dn_p}
N 220 330 220 360 {lab=ntail}
C {lab_pin.sym} 220 360 3 0 {name=l22 sig_type=std_logic lab=ntail}
N 180 300 140 300 {lab=inp}
C {lab_pin.sym} 140 300 0 0 {name=l24 sig_type=std_logic lab=inp}
N 220 300 260 300 {lab=VSS}
C {lab_pin.sym} 260 300 0 1 {name=l26 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=MN2B
W=5
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 420 270 420 240 {lab=dn_n}
C {lab_pin.sym} 420 240 3 1 {name=l29 sig_type=std_logic lab=dn_n}
N 420 330 420 360 {lab=ntail}
C {lab_pin.sym} 420 360 3 0 {name=l31 sig_type=std_logic lab=ntail}
N 380 300 340 300 {lab=inn}
C {lab_pin.sym} 340 300 0 0 {name=l33 sig_type=std_logic lab=inn}
N 420 300 460 300 {lab=VSS}
C {lab_pin.sym} 460 300 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 300 0 0 {name=MN2A
W=5
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 620 270 620 240 {lab=dn_n}
C {lab_pin.sym} 620 240 3 1 {name=l38 sig_type=std_logic lab=dn_n}
N 620 330 620 360 {lab=ntail}
C {lab_pin.sym} 620 360 3 0 {name=l40 sig_type=std_logic lab=ntail}
N 580 300 540 300 {lab=inn}
C {lab_pin.sym} 540 300 0 0 {name=l42 sig_type=std_logic lab=inn}
N 620 300 660 300 {lab=VSS}
C {lab_pin.sym} 660 300 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -200 300 0 0 {name=MND1
W=5
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N -180 270 -180 240 {lab=VSS}
C {lab_pin.sym} -180 240 3 1 {name=l47 sig_type=std_logic lab=VSS}
N -180 330 -180 360 {lab=VSS}
C {lab_pin.sym} -180 360 3 0 {name=l49 sig_type=std_logic lab=VSS}
N -220 300 -260 300 {lab=VSS}
C {lab_pin.sym} -260 300 0 0 {name=l51 sig_type=std_logic lab=VSS}
N -180 300 -140 300 {lab=VSS}
C {lab_pin.sym} -140 300 0 1 {name=l53 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 300 0 0 {name=MND2
W=5
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 820 270 820 240 {lab=VSS}
C {lab_pin.sym} 820 240 3 1 {name=l56 sig_type=std_logic lab=VSS}
N 820 330 820 360 {lab=VSS}
C {lab_pin.sym} 820 360 3 0 {name=l58 sig_type=std_logic lab=VSS}
N 780 300 740 300 {lab=VSS}
C {lab_pin.sym} 740 300 0 0 {name=l60 sig_type=std_logic lab=VSS}
N 820 300 860 300 {lab=VSS}
C {lab_pin.sym} 860 300 0 1 {name=l62 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 500 0 0 {name=MNtail
W=0.42
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 320 470 320 440 {lab=ntail}
C {lab_pin.sym} 320 440 3 1 {name=l65 sig_type=std_logic lab=ntail}
N 320 530 320 560 {lab=VSS}
C {lab_pin.sym} 320 560 3 0 {name=l67 sig_type=std_logic lab=VSS}
N 280 500 240 500 {lab=clkn}
C {lab_pin.sym} 240 500 0 0 {name=l69 sig_type=std_logic lab=clkn}
N 320 500 360 500 {lab=VSS}
C {lab_pin.sym} 360 500 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 100 100 0 0 {name=MN3
W=2
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 120 70 120 40 {lab=on_p}
C {lab_pin.sym} 120 40 3 1 {name=l74 sig_type=std_logic lab=on_p}
N 120 130 120 160 {lab=dn_p}
C {lab_pin.sym} 120 160 3 0 {name=l76 sig_type=std_logic lab=dn_p}
N 80 100 40 100 {lab=on_n}
C {lab_pin.sym} 40 100 0 0 {name=l78 sig_type=std_logic lab=on_n}
N 120 100 160 100 {lab=VSS}
C {lab_pin.sym} 160 100 0 1 {name=l80 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 100 0 0 {name=MN4
W=2
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 520 70 520 40 {lab=on_n}
C {lab_pin.sym} 520 40 3 1 {name=l83 sig_type=std_logic lab=on_n}
N 520 130 520 160 {lab=dn_n}
C {lab_pin.sym} 520 160 3 0 {name=l85 sig_type=std_logic lab=dn_n}
N 480 100 440 100 {lab=on_p}
C {lab_pin.sym} 440 100 0 0 {name=l87 sig_type=std_logic lab=on_p}
N 520 100 560 100 {lab=VSS}
C {lab_pin.sym} 560 100 0 1 {name=l89 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 100 -100 0 0 {name=MN5
W=1
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 120 -130 120 -160 {lab=VDD}
C {lab_pin.sym} 120 -160 3 1 {name=l92 sig_type=std_logic lab=VDD}
N 120 -70 120 -40 {lab=on_p}
C {lab_pin.sym} 120 -40 3 0 {name=l94 sig_type=std_logic lab=on_p}
N 80 -100 40 -100 {lab=on_n}
C {lab_pin.sym} 40 -100 0 0 {name=l96 sig_type=std_logic lab=on_n}
N 120 -100 160 -100 {lab=VDD}
C {lab_pin.sym} 160 -100 0 1 {name=l98 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 500 -100 0 0 {name=MN6
W=1
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 520 -130 520 -160 {lab=VDD}
C {lab_pin.sym} 520 -160 3 1 {name=l101 sig_type=std_logic lab=VDD}
N 520 -70 520 -40 {lab=on_n}
C {lab_pin.sym} 520 -40 3 0 {name=l103 sig_type=std_logic lab=on_n}
N 480 -100 440 -100 {lab=on_p}
C {lab_pin.sym} 440 -100 0 0 {name=l105 sig_type=std_logic lab=on_p}
N 520 -100 560 -100 {lab=VDD}
C {lab_pin.sym} 560 -100 0 1 {name=l107 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} -100 -100 0 0 {name=MN7
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N -80 -130 -80 -160 {lab=VDD}
C {lab_pin.sym} -80 -160 3 1 {name=l110 sig_type=std_logic lab=VDD}
N -80 -70 -80 -40 {lab=on_p}
C {lab_pin.sym} -80 -40 3 0 {name=l112 sig_type=std_logic lab=on_p}
N -120 -100 -160 -100 {lab=clkn}
C {lab_pin.sym} -160 -100 0 0 {name=l114 sig_type=std_logic lab=clkn}
N -80 -100 -40 -100 {lab=VDD}
C {lab_pin.sym} -40 -100 0 1 {name=l116 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 700 -100 0 0 {name=MN8
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 720 -130 720 -160 {lab=VDD}
C {lab_pin.sym} 720 -160 3 1 {name=l119 sig_type=std_logic lab=VDD}
N 720 -70 720 -40 {lab=on_n}
C {lab_pin.sym} 720 -40 3 0 {name=l121 sig_type=std_logic lab=on_n}
N 680 -100 640 -100 {lab=clkn}
C {lab_pin.sym} 640 -100 0 0 {name=l123 sig_type=std_logic lab=clkn}
N 720 -100 760 -100 {lab=VDD}
C {lab_pin.sym} 760 -100 0 1 {name=l125 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} -300 100 0 0 {name=MN9
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N -280 70 -280 40 {lab=VDD}
C {lab_pin.sym} -280 40 3 1 {name=l128 sig_type=std_logic lab=VDD}
N -280 130 -280 160 {lab=dn_p}
C {lab_pin.sym} -280 160 3 0 {name=l130 sig_type=std_logic lab=dn_p}
N -320 100 -360 100 {lab=clkn}
C {lab_pin.sym} -360 100 0 0 {name=l132 sig_type=std_logic lab=clkn}
N -280 100 -240 100 {lab=VDD}
C {lab_pin.sym} -240 100 0 1 {name=l134 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 900 100 0 0 {name=MN10
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 920 70 920 40 {lab=VDD}
C {lab_pin.sym} 920 40 3 1 {name=l137 sig_type=std_logic lab=VDD}
N 920 130 920 160 {lab=dn_n}
C {lab_pin.sym} 920 160 3 0 {name=l139 sig_type=std_logic lab=dn_n}
N 880 100 840 100 {lab=clkn}
C {lab_pin.sym} 840 100 0 0 {name=l141 sig_type=std_logic lab=clkn}
N 920 100 960 100 {lab=VDD}
C {lab_pin.sym} 960 100 0 1 {name=l143 sig_type=std_logic lab=VDD}
C {ipin.sym} -700 -80 0 0 {name=pt0 lab=t0}
C {ipin.sym} -700 -40 0 0 {name=pt1 lab=t1}
C {ipin.sym} -700 0 0 0 {name=pt2 lab=t2}
C {ipin.sym} -700 40 0 0 {name=pt3 lab=t3}
C {ipin.sym} -700 80 0 0 {name=pt4 lab=t4}
C {ipin.sym} -700 120 0 0 {name=pt5 lab=t5}
T {6-bit trim (README: trim and calibration): MOS capacitors on dn_p / dn_n} 1100 0 0 0 0.3 0.3 {}
C {trim_n.sym} 1300 200 0 0 {name=XT}
C {lab_pin.sym} 1200 125 0 0 {name=lt1 sig_type=std_logic lab=t0}
C {lab_pin.sym} 1200 155 0 0 {name=lt2 sig_type=std_logic lab=t1}
C {lab_pin.sym} 1200 185 0 0 {name=lt3 sig_type=std_logic lab=t2}
C {lab_pin.sym} 1200 215 0 0 {name=lt4 sig_type=std_logic lab=t3}
C {lab_pin.sym} 1200 245 0 0 {name=lt5 sig_type=std_logic lab=t4}
C {lab_pin.sym} 1200 275 0 0 {name=lt6 sig_type=std_logic lab=t5}
C {lab_pin.sym} 1400 160 0 1 {name=lt7 sig_type=std_logic lab=dn_p}
C {lab_pin.sym} 1400 240 0 1 {name=lt8 sig_type=std_logic lab=dn_n}
C {lab_pin.sym} 1300 80 3 1 {name=lt9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1300 320 3 0 {name=lt10 sig_type=std_logic lab=VSS}
