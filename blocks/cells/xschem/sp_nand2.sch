v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -200 0 0 {name=p0 lab=A}
C {ipin.sym} -300 -160 0 0 {name=p1 lab=B}
C {opin.sym} -300 -120 0 0 {name=p2 lab=Y}
C {iopin.sym} -300 -80 0 0 {name=p3 lab=VDD}
C {iopin.sym} -300 -40 0 0 {name=p4 lab=VSS}
T {sp_nand2: Y = NOT (A AND B); A drives the nFET next to Y} -320 -300 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -160 0 0 {name=MPA
W=0.84
L=0.2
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
N 20 -190 20 -220 {lab=VDD}
C {lab_pin.sym} 20 -220 3 1 {name=l8 sig_type=std_logic lab=VDD}
N 20 -130 20 -100 {lab=Y}
C {lab_pin.sym} 20 -100 3 0 {name=l10 sig_type=std_logic lab=Y}
N -20 -160 -60 -160 {lab=A}
C {lab_pin.sym} -60 -160 0 0 {name=l12 sig_type=std_logic lab=A}
N 20 -160 60 -160 {lab=VDD}
C {lab_pin.sym} 60 -160 0 1 {name=l14 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 -160 0 0 {name=MPB
W=0.84
L=0.2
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
N 220 -190 220 -220 {lab=VDD}
C {lab_pin.sym} 220 -220 3 1 {name=l17 sig_type=std_logic lab=VDD}
N 220 -130 220 -100 {lab=Y}
C {lab_pin.sym} 220 -100 3 0 {name=l19 sig_type=std_logic lab=Y}
N 180 -160 140 -160 {lab=B}
C {lab_pin.sym} 140 -160 0 0 {name=l21 sig_type=std_logic lab=B}
N 220 -160 260 -160 {lab=VDD}
C {lab_pin.sym} 260 -160 0 1 {name=l23 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 80 0 0 {name=MNA
W=0.84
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
N 20 50 20 20 {lab=Y}
C {lab_pin.sym} 20 20 3 1 {name=l26 sig_type=std_logic lab=Y}
N 20 110 20 140 {lab=nab}
C {lab_pin.sym} 20 140 3 0 {name=l28 sig_type=std_logic lab=nab}
N -20 80 -60 80 {lab=A}
C {lab_pin.sym} -60 80 0 0 {name=l30 sig_type=std_logic lab=A}
N 20 80 60 80 {lab=VSS}
C {lab_pin.sym} 60 80 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 280 0 0 {name=MNB
W=0.84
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
N 20 250 20 220 {lab=nab}
C {lab_pin.sym} 20 220 3 1 {name=l35 sig_type=std_logic lab=nab}
N 20 310 20 340 {lab=VSS}
C {lab_pin.sym} 20 340 3 0 {name=l37 sig_type=std_logic lab=VSS}
N -20 280 -60 280 {lab=B}
C {lab_pin.sym} -60 280 0 0 {name=l39 sig_type=std_logic lab=B}
N 20 280 60 280 {lab=VSS}
C {lab_pin.sym} 60 280 0 1 {name=l41 sig_type=std_logic lab=VSS}
