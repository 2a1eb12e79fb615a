v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 100 -400 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} 100 -370 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} 100 -340 0 0 {name=p3 lab=A}
C {devices/opin.sym} 100 -310 0 0 {name=p4 lab=Y}
C {sky130_fd_pr/nfet_01v8.sym} 400 -200 0 0 {name=M1
L=0.15
W=1
nf=1 mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 400 -320 0 0 {name=M2
L=0.15
W=2
nf=1 mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 380 -200 0 0 {name=l1 lab=A}
C {devices/lab_pin.sym} 420 -230 0 1 {name=l2 lab=Y}
C {devices/lab_pin.sym} 420 -170 0 1 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 420 -200 0 1 {name=l4 lab=VSS}
C {devices/lab_pin.sym} 380 -320 0 0 {name=l5 lab=A}
C {devices/lab_pin.sym} 420 -290 0 1 {name=l6 lab=Y}
C {devices/lab_pin.sym} 420 -350 0 1 {name=l7 lab=VDD}
C {devices/lab_pin.sym} 420 -320 0 1 {name=l8 lab=VDD}
