v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -200 0 0 {name=p0 lab=A}
C {opin.sym} -300 -160 0 0 {name=p1 lab=Y}
C {iopin.sym} -300 -120 0 0 {name=p2 lab=VDD}
C {iopin.sym} -300 -80 0 0 {name=p3 lab=VSS}
T {sp_drv: balanced bottom-plate driver, Y = NOT A (the project's own, from kit nfet/pfet), issue 15} -320 -300 0 0 0.4 0.4 {}
T {pFET L=0.2: pfet_01v8 at L=0.15 leaks ~50 nA/um off at ff/85C; L=0.2 ~0.1 nA/um} -320 -270 0 0 0.4 0.4 {}
T {Pull-up and pull-down equal, about 2.0 kOhm each at tt (P 2.35/0.2, N 0.5/0.15): a DAC bit looks the same at 0 and at 1.} -320 -240 0 0 0.3 0.3 {}
T {Kickback (issue 15): the DAC and hold top plates need equal source impedance, not only equal capacitance (blocks/dac/README.md).} -320 -215 0 0 0.3 0.3 {}
T {dac8 drives bits 5, 6, 7 with 1, 2, 4 of these in parallel (R_i C_i equal); sample_hold MH uses the same 0.5 um nFET finger.} -320 -190 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -120 0 0 {name=MP
W=2.35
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
N 20 -150 20 -180 {lab=VDD}
C {lab_pin.sym} 20 -180 3 1 {name=l8 sig_type=std_logic lab=VDD}
N 20 -90 20 -60 {lab=Y}
C {lab_pin.sym} 20 -60 3 0 {name=l10 sig_type=std_logic lab=Y}
N -20 -120 -60 -120 {lab=A}
C {lab_pin.sym} -60 -120 0 0 {name=l12 sig_type=std_logic lab=A}
N 20 -120 60 -120 {lab=VDD}
C {lab_pin.sym} 60 -120 0 1 {name=l14 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 120 0 0 {name=MN
W=0.5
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
N 20 90 20 60 {lab=Y}
C {lab_pin.sym} 20 60 3 1 {name=l17 sig_type=std_logic lab=Y}
N 20 150 20 180 {lab=VSS}
C {lab_pin.sym} 20 180 3 0 {name=l19 sig_type=std_logic lab=VSS}
N -20 120 -60 120 {lab=A}
C {lab_pin.sym} -60 120 0 0 {name=l21 sig_type=std_logic lab=A}
N 20 120 60 120 {lab=VSS}
C {lab_pin.sym} 60 120 0 1 {name=l23 sig_type=std_logic lab=VSS}
