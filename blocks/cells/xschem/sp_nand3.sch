v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {sp_nand3: static NAND3. pFETs L = 0.2 (off-state leakage at ff/85 C, as sp_nand2); nFET stack W = 1.26 (three in series).} -300 -300 0 0 0.3 0.3 {}
C {ipin.sym} -300 -200 0 0 {name=p0 lab=A}
C {ipin.sym} -300 -160 0 0 {name=p1 lab=B}
C {ipin.sym} -300 -120 0 0 {name=p2 lab=C}
C {opin.sym} -300 -80 0 0 {name=p3 lab=Y}
C {iopin.sym} -300 -40 0 0 {name=p4 lab=VDD}
C {iopin.sym} -300 0 0 0 {name=p5 lab=VSS}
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
C {lab_pin.sym} 20 -220 3 1 {name=l1 sig_type=std_logic lab=VDD}
N 20 -130 20 -100 {lab=Y}
C {lab_pin.sym} 20 -100 3 0 {name=l2 sig_type=std_logic lab=Y}
N -20 -160 -60 -160 {lab=A}
C {lab_pin.sym} -60 -160 0 0 {name=l3 sig_type=std_logic lab=A}
N 20 -160 60 -160 {lab=VDD}
C {lab_pin.sym} 60 -160 0 1 {name=l4 sig_type=std_logic lab=VDD}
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
C {lab_pin.sym} 220 -220 3 1 {name=l5 sig_type=std_logic lab=VDD}
N 220 -130 220 -100 {lab=Y}
C {lab_pin.sym} 220 -100 3 0 {name=l6 sig_type=std_logic lab=Y}
N 180 -160 140 -160 {lab=B}
C {lab_pin.sym} 140 -160 0 0 {name=l7 sig_type=std_logic lab=B}
N 220 -160 260 -160 {lab=VDD}
C {lab_pin.sym} 260 -160 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 400 -160 0 0 {name=MPC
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
N 420 -190 420 -220 {lab=VDD}
C {lab_pin.sym} 420 -220 3 1 {name=l9 sig_type=std_logic lab=VDD}
N 420 -130 420 -100 {lab=Y}
C {lab_pin.sym} 420 -100 3 0 {name=l10 sig_type=std_logic lab=Y}
N 380 -160 340 -160 {lab=C}
C {lab_pin.sym} 340 -160 0 0 {name=l11 sig_type=std_logic lab=C}
N 420 -160 460 -160 {lab=VDD}
C {lab_pin.sym} 460 -160 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=MNA
W=1.26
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
N 20 70 20 40 {lab=Y}
C {lab_pin.sym} 20 40 3 1 {name=l13 sig_type=std_logic lab=Y}
N 20 130 20 160 {lab=na1}
C {lab_pin.sym} 20 160 3 0 {name=l14 sig_type=std_logic lab=na1}
N -20 100 -60 100 {lab=A}
C {lab_pin.sym} -60 100 0 0 {name=l15 sig_type=std_logic lab=A}
N 20 100 60 100 {lab=VSS}
C {lab_pin.sym} 60 100 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=MNB
W=1.26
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
N 220 70 220 40 {lab=na1}
C {lab_pin.sym} 220 40 3 1 {name=l17 sig_type=std_logic lab=na1}
N 220 130 220 160 {lab=na2}
C {lab_pin.sym} 220 160 3 0 {name=l18 sig_type=std_logic lab=na2}
N 180 100 140 100 {lab=B}
C {lab_pin.sym} 140 100 0 0 {name=l19 sig_type=std_logic lab=B}
N 220 100 260 100 {lab=VSS}
C {lab_pin.sym} 260 100 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 100 0 0 {name=MNC
W=1.26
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
N 420 70 420 40 {lab=na2}
C {lab_pin.sym} 420 40 3 1 {name=l21 sig_type=std_logic lab=na2}
N 420 130 420 160 {lab=VSS}
C {lab_pin.sym} 420 160 3 0 {name=l22 sig_type=std_logic lab=VSS}
N 380 100 340 100 {lab=C}
C {lab_pin.sym} 340 100 0 0 {name=l23 sig_type=std_logic lab=C}
N 420 100 460 100 {lab=VSS}
C {lab_pin.sym} 460 100 0 1 {name=l24 sig_type=std_logic lab=VSS}
