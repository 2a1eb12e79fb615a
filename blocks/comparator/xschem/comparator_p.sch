v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -700 -400 0 0 {name=p0 lab=inp}
C {ipin.sym} -700 -360 0 0 {name=p1 lab=inn}
C {ipin.sym} -700 -320 0 0 {name=p2 lab=clkpb}
C {opin.sym} -700 -260 0 0 {name=p3 lab=op_p}
C {opin.sym} -700 -220 0 0 {name=p4 lab=op_n}
C {iopin.sym} -700 -160 0 0 {name=p5 lab=VDD}
C {iopin.sym} -700 -120 0 0 {name=p6 lab=VSS}
T {comparator_p: pFET-input StrongARM half. clkpb high = reset (op_p, op_n, dp_p, dp_n discharged to VSS, tail off).} -720 -560 0 0 0.4 0.4 {}
T {clkpt: the tail's own gate, low from the clock edge until the decision (comparator_pair turns the tail off once done rises). clkpb low: op_n rises when inp > inn. Inputs are two parallel units a side (ABBA common centroid) + 2 dummies at VDD.} -720 -530 0 0 0.4 0.4 {}
T {Input units, dummies and latch MP3/MP4 are pfet_01v8_lvt: with pfet_01v8 (|Vth| ~1.17 V at ss/-40C) the half cannot decide near VDD/2 at 1.62 V (README).} -720 -500 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -100 0 0 {name=MP1A
W=28
L=1
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 20 -130 20 -160 {lab=ptail}
C {lab_pin.sym} 20 -160 3 1 {name=l12 sig_type=std_logic lab=ptail}
N 20 -70 20 -40 {lab=dp_p}
C {lab_pin.sym} 20 -40 3 0 {name=l14 sig_type=std_logic lab=dp_p}
N -20 -100 -60 -100 {lab=inp}
C {lab_pin.sym} -60 -100 0 0 {name=l16 sig_type=std_logic lab=inp}
N 20 -100 60 -100 {lab=VDD}
C {lab_pin.sym} 60 -100 0 1 {name=l18 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -100 0 0 {name=MP1B
W=28
L=1
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 220 -130 220 -160 {lab=ptail}
C {lab_pin.sym} 220 -160 3 1 {name=l21 sig_type=std_logic lab=ptail}
N 220 -70 220 -40 {lab=dp_p}
C {lab_pin.sym} 220 -40 3 0 {name=l23 sig_type=std_logic lab=dp_p}
N 180 -100 140 -100 {lab=inp}
C {lab_pin.sym} 140 -100 0 0 {name=l25 sig_type=std_logic lab=inp}
N 220 -100 260 -100 {lab=VDD}
C {lab_pin.sym} 260 -100 0 1 {name=l27 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -100 0 0 {name=MP2B
W=28
L=1
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 420 -130 420 -160 {lab=ptail}
C {lab_pin.sym} 420 -160 3 1 {name=l30 sig_type=std_logic lab=ptail}
N 420 -70 420 -40 {lab=dp_n}
C {lab_pin.sym} 420 -40 3 0 {name=l32 sig_type=std_logic lab=dp_n}
N 380 -100 340 -100 {lab=inn}
C {lab_pin.sym} 340 -100 0 0 {name=l34 sig_type=std_logic lab=inn}
N 420 -100 460 -100 {lab=VDD}
C {lab_pin.sym} 460 -100 0 1 {name=l36 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -100 0 0 {name=MP2A
W=28
L=1
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 620 -130 620 -160 {lab=ptail}
C {lab_pin.sym} 620 -160 3 1 {name=l39 sig_type=std_logic lab=ptail}
N 620 -70 620 -40 {lab=dp_n}
C {lab_pin.sym} 620 -40 3 0 {name=l41 sig_type=std_logic lab=dp_n}
N 580 -100 540 -100 {lab=inn}
C {lab_pin.sym} 540 -100 0 0 {name=l43 sig_type=std_logic lab=inn}
N 620 -100 660 -100 {lab=VDD}
C {lab_pin.sym} 660 -100 0 1 {name=l45 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -200 -100 0 0 {name=MPD1
W=28
L=1
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N -180 -130 -180 -160 {lab=VDD}
C {lab_pin.sym} -180 -160 3 1 {name=l48 sig_type=std_logic lab=VDD}
N -180 -70 -180 -40 {lab=VDD}
C {lab_pin.sym} -180 -40 3 0 {name=l50 sig_type=std_logic lab=VDD}
N -220 -100 -260 -100 {lab=VDD}
C {lab_pin.sym} -260 -100 0 0 {name=l52 sig_type=std_logic lab=VDD}
N -180 -100 -140 -100 {lab=VDD}
C {lab_pin.sym} -140 -100 0 1 {name=l54 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -100 0 0 {name=MPD2
W=28
L=1
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 820 -130 820 -160 {lab=VDD}
C {lab_pin.sym} 820 -160 3 1 {name=l57 sig_type=std_logic lab=VDD}
N 820 -70 820 -40 {lab=VDD}
C {lab_pin.sym} 820 -40 3 0 {name=l59 sig_type=std_logic lab=VDD}
N 780 -100 740 -100 {lab=VDD}
C {lab_pin.sym} 740 -100 0 0 {name=l61 sig_type=std_logic lab=VDD}
N 820 -100 860 -100 {lab=VDD}
C {lab_pin.sym} 860 -100 0 1 {name=l63 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 300 -300 0 0 {name=MPtail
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
model=pfet_01v8
spiceprefix=X
}
N 320 -330 320 -360 {lab=VDD}
C {lab_pin.sym} 320 -360 3 1 {name=l66 sig_type=std_logic lab=VDD}
N 320 -270 320 -240 {lab=ptail}
C {lab_pin.sym} 320 -240 3 0 {name=l68 sig_type=std_logic lab=ptail}
N 280 -300 240 -300 {lab=clkpt}
C {lab_pin.sym} 240 -300 0 0 {name=l70 sig_type=std_logic lab=clkpt}
N 320 -300 360 -300 {lab=VDD}
C {lab_pin.sym} 360 -300 0 1 {name=l72 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 100 0 0 {name=MP3
W=4
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 120 70 120 40 {lab=dp_p}
C {lab_pin.sym} 120 40 3 1 {name=l75 sig_type=std_logic lab=dp_p}
N 120 130 120 160 {lab=op_p}
C {lab_pin.sym} 120 160 3 0 {name=l77 sig_type=std_logic lab=op_p}
N 80 100 40 100 {lab=op_n}
C {lab_pin.sym} 40 100 0 0 {name=l79 sig_type=std_logic lab=op_n}
N 120 100 160 100 {lab=VDD}
C {lab_pin.sym} 160 100 0 1 {name=l81 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 100 0 0 {name=MP4
W=4
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 520 70 520 40 {lab=dp_n}
C {lab_pin.sym} 520 40 3 1 {name=l84 sig_type=std_logic lab=dp_n}
N 520 130 520 160 {lab=op_n}
C {lab_pin.sym} 520 160 3 0 {name=l86 sig_type=std_logic lab=op_n}
N 480 100 440 100 {lab=op_p}
C {lab_pin.sym} 440 100 0 0 {name=l88 sig_type=std_logic lab=op_p}
N 520 100 560 100 {lab=VDD}
C {lab_pin.sym} 560 100 0 1 {name=l90 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 100 300 0 0 {name=MP5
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
model=nfet_01v8
spiceprefix=X
}
N 120 270 120 240 {lab=op_p}
C {lab_pin.sym} 120 240 3 1 {name=l93 sig_type=std_logic lab=op_p}
N 120 330 120 360 {lab=VSS}
C {lab_pin.sym} 120 360 3 0 {name=l95 sig_type=std_logic lab=VSS}
N 80 300 40 300 {lab=op_n}
C {lab_pin.sym} 40 300 0 0 {name=l97 sig_type=std_logic lab=op_n}
N 120 300 160 300 {lab=VSS}
C {lab_pin.sym} 160 300 0 1 {name=l99 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 300 0 0 {name=MP6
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
model=nfet_01v8
spiceprefix=X
}
N 520 270 520 240 {lab=op_n}
C {lab_pin.sym} 520 240 3 1 {name=l102 sig_type=std_logic lab=op_n}
N 520 330 520 360 {lab=VSS}
C {lab_pin.sym} 520 360 3 0 {name=l104 sig_type=std_logic lab=VSS}
N 480 300 440 300 {lab=op_p}
C {lab_pin.sym} 440 300 0 0 {name=l106 sig_type=std_logic lab=op_p}
N 520 300 560 300 {lab=VSS}
C {lab_pin.sym} 560 300 0 1 {name=l108 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -100 300 0 0 {name=MP7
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
model=nfet_01v8
spiceprefix=X
}
N -80 270 -80 240 {lab=op_p}
C {lab_pin.sym} -80 240 3 1 {name=l111 sig_type=std_logic lab=op_p}
N -80 330 -80 360 {lab=VSS}
C {lab_pin.sym} -80 360 3 0 {name=l113 sig_type=std_logic lab=VSS}
N -120 300 -160 300 {lab=clkpb}
C {lab_pin.sym} -160 300 0 0 {name=l115 sig_type=std_logic lab=clkpb}
N -80 300 -40 300 {lab=VSS}
C {lab_pin.sym} -40 300 0 1 {name=l117 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 700 300 0 0 {name=MP8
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
model=nfet_01v8
spiceprefix=X
}
N 720 270 720 240 {lab=op_n}
C {lab_pin.sym} 720 240 3 1 {name=l120 sig_type=std_logic lab=op_n}
N 720 330 720 360 {lab=VSS}
C {lab_pin.sym} 720 360 3 0 {name=l122 sig_type=std_logic lab=VSS}
N 680 300 640 300 {lab=clkpb}
C {lab_pin.sym} 640 300 0 0 {name=l124 sig_type=std_logic lab=clkpb}
N 720 300 760 300 {lab=VSS}
C {lab_pin.sym} 760 300 0 1 {name=l126 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -300 100 0 0 {name=MP9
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
model=nfet_01v8
spiceprefix=X
}
N -280 70 -280 40 {lab=dp_p}
C {lab_pin.sym} -280 40 3 1 {name=l129 sig_type=std_logic lab=dp_p}
N -280 130 -280 160 {lab=VSS}
C {lab_pin.sym} -280 160 3 0 {name=l131 sig_type=std_logic lab=VSS}
N -320 100 -360 100 {lab=clkpb}
C {lab_pin.sym} -360 100 0 0 {name=l133 sig_type=std_logic lab=clkpb}
N -280 100 -240 100 {lab=VSS}
C {lab_pin.sym} -240 100 0 1 {name=l135 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 100 0 0 {name=MP10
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
model=nfet_01v8
spiceprefix=X
}
N 920 70 920 40 {lab=dp_n}
C {lab_pin.sym} 920 40 3 1 {name=l138 sig_type=std_logic lab=dp_n}
N 920 130 920 160 {lab=VSS}
C {lab_pin.sym} 920 160 3 0 {name=l140 sig_type=std_logic lab=VSS}
N 880 100 840 100 {lab=clkpb}
C {lab_pin.sym} 840 100 0 0 {name=l142 sig_type=std_logic lab=clkpb}
N 920 100 960 100 {lab=VSS}
C {lab_pin.sym} 960 100 0 1 {name=l144 sig_type=std_logic lab=VSS}
C {ipin.sym} -700 -80 0 0 {name=pt0 lab=t0}
C {ipin.sym} -700 -40 0 0 {name=pt1 lab=t1}
C {ipin.sym} -700 0 0 0 {name=pt2 lab=t2}
C {ipin.sym} -700 40 0 0 {name=pt3 lab=t3}
C {ipin.sym} -700 80 0 0 {name=pt4 lab=t4}
C {ipin.sym} -700 120 0 0 {name=pt5 lab=t5}
T {6-bit trim (README: trim and calibration): MOS capacitors on dp_p / dp_n} 1100 0 0 0 0.3 0.3 {}
C {trim_p.sym} 1300 200 0 0 {name=XT}
C {lab_pin.sym} 1200 125 0 0 {name=lt1 sig_type=std_logic lab=t0}
C {lab_pin.sym} 1200 155 0 0 {name=lt2 sig_type=std_logic lab=t1}
C {lab_pin.sym} 1200 185 0 0 {name=lt3 sig_type=std_logic lab=t2}
C {lab_pin.sym} 1200 215 0 0 {name=lt4 sig_type=std_logic lab=t3}
C {lab_pin.sym} 1200 245 0 0 {name=lt5 sig_type=std_logic lab=t4}
C {lab_pin.sym} 1200 275 0 0 {name=lt6 sig_type=std_logic lab=t5}
C {lab_pin.sym} 1400 160 0 1 {name=lt7 sig_type=std_logic lab=dp_p}
C {lab_pin.sym} 1400 240 0 1 {name=lt8 sig_type=std_logic lab=dp_n}
C {lab_pin.sym} 1300 80 3 1 {name=lt9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1300 320 3 0 {name=lt10 sig_type=std_logic lab=VSS}
C {ipin.sym} -700 180 0 0 {name=pclkpt lab=clkpt}
