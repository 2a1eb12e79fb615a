v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {trim_p: 6-bit trim of the pFET comparator half, MOS capacitors switched symmetrically onto the integrating nodes x (+ side, dp_p) and y (- side).} -900 -700 0 0 0.4 0.4 {}
T {pfet caps: gate on the node, source/drain on a control line, body VDD; a cap is on (inverted) when its control is VDD.} -900 -670 0 0 0.3 0.3 {}
T {Bit i = 1 puts A_i on x and B_i on y; 0 the reverse. A cap on x lowers Vos, so a higher code lowers Vos.} -900 -645 0 0 0.3 0.3 {}
T {Bits 0, 1: A and B differ in L only (fractional steps); bits 2..5: 1, 2, 4, 8 units (W 0.63 a finger, L 0.15), no B; every finger W 0.63.} -900 -620 0 0 0.3 0.3 {}
C {ipin.sym} -900 -560 0 0 {name=p0 lab=t0}
C {ipin.sym} -900 -520 0 0 {name=p1 lab=t1}
C {ipin.sym} -900 -480 0 0 {name=p2 lab=t2}
C {ipin.sym} -900 -440 0 0 {name=p3 lab=t3}
C {ipin.sym} -900 -400 0 0 {name=p4 lab=t4}
C {ipin.sym} -900 -360 0 0 {name=p5 lab=t5}
C {iopin.sym} -900 -320 0 0 {name=p6 lab=x}
C {iopin.sym} -900 -280 0 0 {name=p7 lab=y}
C {iopin.sym} -900 -240 0 0 {name=p8 lab=VDD}
C {iopin.sym} -900 -200 0 0 {name=p9 lab=VSS}
C {sp_inv.sym} -500 -560 0 0 {name=XI0}
C {lab_pin.sym} -630 -560 0 0 {name=l1 sig_type=std_logic lab=t0}
N -630 -560 -600 -560 {lab=t0}
C {lab_pin.sym} -370 -560 0 1 {name=l2 sig_type=std_logic lab=tb0}
N -400 -560 -370 -560 {lab=tb0}
C {lab_pin.sym} -500 -650 0 0 {name=l3 sig_type=std_logic lab=VDD}
N -500 -650 -500 -620 {lab=VDD}
C {lab_pin.sym} -500 -470 0 0 {name=l4 sig_type=std_logic lab=VSS}
N -500 -500 -500 -470 {lab=VSS}
C {sp_inv.sym} -500 -310 0 0 {name=XI1}
C {lab_pin.sym} -630 -310 0 0 {name=l5 sig_type=std_logic lab=t1}
N -630 -310 -600 -310 {lab=t1}
C {lab_pin.sym} -370 -310 0 1 {name=l6 sig_type=std_logic lab=tb1}
N -400 -310 -370 -310 {lab=tb1}
C {lab_pin.sym} -500 -400 0 0 {name=l7 sig_type=std_logic lab=VDD}
N -500 -400 -500 -370 {lab=VDD}
C {lab_pin.sym} -500 -220 0 0 {name=l8 sig_type=std_logic lab=VSS}
N -500 -250 -500 -220 {lab=VSS}
C {sp_inv.sym} -500 -60 0 0 {name=XI2}
C {lab_pin.sym} -630 -60 0 0 {name=l9 sig_type=std_logic lab=t2}
N -630 -60 -600 -60 {lab=t2}
C {lab_pin.sym} -370 -60 0 1 {name=l10 sig_type=std_logic lab=tb2}
N -400 -60 -370 -60 {lab=tb2}
C {lab_pin.sym} -500 -150 0 0 {name=l11 sig_type=std_logic lab=VDD}
N -500 -150 -500 -120 {lab=VDD}
C {lab_pin.sym} -500 30 0 0 {name=l12 sig_type=std_logic lab=VSS}
N -500 0 -500 30 {lab=VSS}
C {sp_inv.sym} -500 190 0 0 {name=XI3}
C {lab_pin.sym} -630 190 0 0 {name=l13 sig_type=std_logic lab=t3}
N -630 190 -600 190 {lab=t3}
C {lab_pin.sym} -370 190 0 1 {name=l14 sig_type=std_logic lab=tb3}
N -400 190 -370 190 {lab=tb3}
C {lab_pin.sym} -500 100 0 0 {name=l15 sig_type=std_logic lab=VDD}
N -500 100 -500 130 {lab=VDD}
C {lab_pin.sym} -500 280 0 0 {name=l16 sig_type=std_logic lab=VSS}
N -500 250 -500 280 {lab=VSS}
C {sp_inv.sym} -500 440 0 0 {name=XI4}
C {lab_pin.sym} -630 440 0 0 {name=l17 sig_type=std_logic lab=t4}
N -630 440 -600 440 {lab=t4}
C {lab_pin.sym} -370 440 0 1 {name=l18 sig_type=std_logic lab=tb4}
N -400 440 -370 440 {lab=tb4}
C {lab_pin.sym} -500 350 0 0 {name=l19 sig_type=std_logic lab=VDD}
N -500 350 -500 380 {lab=VDD}
C {lab_pin.sym} -500 530 0 0 {name=l20 sig_type=std_logic lab=VSS}
N -500 500 -500 530 {lab=VSS}
C {sp_inv.sym} -500 690 0 0 {name=XI5}
C {lab_pin.sym} -630 690 0 0 {name=l21 sig_type=std_logic lab=t5}
N -630 690 -600 690 {lab=t5}
C {lab_pin.sym} -370 690 0 1 {name=l22 sig_type=std_logic lab=tb5}
N -400 690 -370 690 {lab=tb5}
C {lab_pin.sym} -500 600 0 0 {name=l23 sig_type=std_logic lab=VDD}
N -500 600 -500 630 {lab=VDD}
C {lab_pin.sym} -500 780 0 0 {name=l24 sig_type=std_logic lab=VSS}
N -500 750 -500 780 {lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 -560 0 0 {name=MA0X
W=0.63
L=0.185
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
N 20 -590 20 -620 {lab=t0}
C {lab_pin.sym} 20 -620 3 1 {name=l25 sig_type=std_logic lab=t0}
N 20 -530 20 -500 {lab=t0}
C {lab_pin.sym} 20 -500 3 0 {name=l26 sig_type=std_logic lab=t0}
N -20 -560 -60 -560 {lab=x}
C {lab_pin.sym} -60 -560 0 0 {name=l27 sig_type=std_logic lab=x}
N 20 -560 60 -560 {lab=VDD}
C {lab_pin.sym} 60 -560 0 1 {name=l28 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 250 -560 0 0 {name=MA0Y
W=0.63
L=0.185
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
N 270 -590 270 -620 {lab=tb0}
C {lab_pin.sym} 270 -620 3 1 {name=l29 sig_type=std_logic lab=tb0}
N 270 -530 270 -500 {lab=tb0}
C {lab_pin.sym} 270 -500 3 0 {name=l30 sig_type=std_logic lab=tb0}
N 230 -560 190 -560 {lab=y}
C {lab_pin.sym} 190 -560 0 0 {name=l31 sig_type=std_logic lab=y}
N 270 -560 310 -560 {lab=VDD}
C {lab_pin.sym} 310 -560 0 1 {name=l32 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 500 -560 0 0 {name=MB0Y
W=0.63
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
N 520 -590 520 -620 {lab=t0}
C {lab_pin.sym} 520 -620 3 1 {name=l33 sig_type=std_logic lab=t0}
N 520 -530 520 -500 {lab=t0}
C {lab_pin.sym} 520 -500 3 0 {name=l34 sig_type=std_logic lab=t0}
N 480 -560 440 -560 {lab=y}
C {lab_pin.sym} 440 -560 0 0 {name=l35 sig_type=std_logic lab=y}
N 520 -560 560 -560 {lab=VDD}
C {lab_pin.sym} 560 -560 0 1 {name=l36 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 750 -560 0 0 {name=MB0X
W=0.63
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
N 770 -590 770 -620 {lab=tb0}
C {lab_pin.sym} 770 -620 3 1 {name=l37 sig_type=std_logic lab=tb0}
N 770 -530 770 -500 {lab=tb0}
C {lab_pin.sym} 770 -500 3 0 {name=l38 sig_type=std_logic lab=tb0}
N 730 -560 690 -560 {lab=x}
C {lab_pin.sym} 690 -560 0 0 {name=l39 sig_type=std_logic lab=x}
N 770 -560 810 -560 {lab=VDD}
C {lab_pin.sym} 810 -560 0 1 {name=l40 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 -310 0 0 {name=MA1X
W=0.63
L=0.22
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
N 20 -340 20 -370 {lab=t1}
C {lab_pin.sym} 20 -370 3 1 {name=l41 sig_type=std_logic lab=t1}
N 20 -280 20 -250 {lab=t1}
C {lab_pin.sym} 20 -250 3 0 {name=l42 sig_type=std_logic lab=t1}
N -20 -310 -60 -310 {lab=x}
C {lab_pin.sym} -60 -310 0 0 {name=l43 sig_type=std_logic lab=x}
N 20 -310 60 -310 {lab=VDD}
C {lab_pin.sym} 60 -310 0 1 {name=l44 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 250 -310 0 0 {name=MA1Y
W=0.63
L=0.22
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
N 270 -340 270 -370 {lab=tb1}
C {lab_pin.sym} 270 -370 3 1 {name=l45 sig_type=std_logic lab=tb1}
N 270 -280 270 -250 {lab=tb1}
C {lab_pin.sym} 270 -250 3 0 {name=l46 sig_type=std_logic lab=tb1}
N 230 -310 190 -310 {lab=y}
C {lab_pin.sym} 190 -310 0 0 {name=l47 sig_type=std_logic lab=y}
N 270 -310 310 -310 {lab=VDD}
C {lab_pin.sym} 310 -310 0 1 {name=l48 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 500 -310 0 0 {name=MB1Y
W=0.63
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
N 520 -340 520 -370 {lab=t1}
C {lab_pin.sym} 520 -370 3 1 {name=l49 sig_type=std_logic lab=t1}
N 520 -280 520 -250 {lab=t1}
C {lab_pin.sym} 520 -250 3 0 {name=l50 sig_type=std_logic lab=t1}
N 480 -310 440 -310 {lab=y}
C {lab_pin.sym} 440 -310 0 0 {name=l51 sig_type=std_logic lab=y}
N 520 -310 560 -310 {lab=VDD}
C {lab_pin.sym} 560 -310 0 1 {name=l52 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 750 -310 0 0 {name=MB1X
W=0.63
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
N 770 -340 770 -370 {lab=tb1}
C {lab_pin.sym} 770 -370 3 1 {name=l53 sig_type=std_logic lab=tb1}
N 770 -280 770 -250 {lab=tb1}
C {lab_pin.sym} 770 -250 3 0 {name=l54 sig_type=std_logic lab=tb1}
N 730 -310 690 -310 {lab=x}
C {lab_pin.sym} 690 -310 0 0 {name=l55 sig_type=std_logic lab=x}
N 770 -310 810 -310 {lab=VDD}
C {lab_pin.sym} 810 -310 0 1 {name=l56 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 -60 0 0 {name=MA2X
W=0.63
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
N 20 -90 20 -120 {lab=t2}
C {lab_pin.sym} 20 -120 3 1 {name=l57 sig_type=std_logic lab=t2}
N 20 -30 20 0 {lab=t2}
C {lab_pin.sym} 20 0 3 0 {name=l58 sig_type=std_logic lab=t2}
N -20 -60 -60 -60 {lab=x}
C {lab_pin.sym} -60 -60 0 0 {name=l59 sig_type=std_logic lab=x}
N 20 -60 60 -60 {lab=VDD}
C {lab_pin.sym} 60 -60 0 1 {name=l60 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 250 -60 0 0 {name=MA2Y
W=0.63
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
N 270 -90 270 -120 {lab=tb2}
C {lab_pin.sym} 270 -120 3 1 {name=l61 sig_type=std_logic lab=tb2}
N 270 -30 270 0 {lab=tb2}
C {lab_pin.sym} 270 0 3 0 {name=l62 sig_type=std_logic lab=tb2}
N 230 -60 190 -60 {lab=y}
C {lab_pin.sym} 190 -60 0 0 {name=l63 sig_type=std_logic lab=y}
N 270 -60 310 -60 {lab=VDD}
C {lab_pin.sym} 310 -60 0 1 {name=l64 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 190 0 0 {name=MA3X
W=1.26
L=0.15
nf=2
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
N 20 160 20 130 {lab=t3}
C {lab_pin.sym} 20 130 3 1 {name=l65 sig_type=std_logic lab=t3}
N 20 220 20 250 {lab=t3}
C {lab_pin.sym} 20 250 3 0 {name=l66 sig_type=std_logic lab=t3}
N -20 190 -60 190 {lab=x}
C {lab_pin.sym} -60 190 0 0 {name=l67 sig_type=std_logic lab=x}
N 20 190 60 190 {lab=VDD}
C {lab_pin.sym} 60 190 0 1 {name=l68 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 250 190 0 0 {name=MA3Y
W=1.26
L=0.15
nf=2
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
N 270 160 270 130 {lab=tb3}
C {lab_pin.sym} 270 130 3 1 {name=l69 sig_type=std_logic lab=tb3}
N 270 220 270 250 {lab=tb3}
C {lab_pin.sym} 270 250 3 0 {name=l70 sig_type=std_logic lab=tb3}
N 230 190 190 190 {lab=y}
C {lab_pin.sym} 190 190 0 0 {name=l71 sig_type=std_logic lab=y}
N 270 190 310 190 {lab=VDD}
C {lab_pin.sym} 310 190 0 1 {name=l72 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 440 0 0 {name=MA4X
W=2.52
L=0.15
nf=4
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
N 20 410 20 380 {lab=t4}
C {lab_pin.sym} 20 380 3 1 {name=l73 sig_type=std_logic lab=t4}
N 20 470 20 500 {lab=t4}
C {lab_pin.sym} 20 500 3 0 {name=l74 sig_type=std_logic lab=t4}
N -20 440 -60 440 {lab=x}
C {lab_pin.sym} -60 440 0 0 {name=l75 sig_type=std_logic lab=x}
N 20 440 60 440 {lab=VDD}
C {lab_pin.sym} 60 440 0 1 {name=l76 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 250 440 0 0 {name=MA4Y
W=2.52
L=0.15
nf=4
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
N 270 410 270 380 {lab=tb4}
C {lab_pin.sym} 270 380 3 1 {name=l77 sig_type=std_logic lab=tb4}
N 270 470 270 500 {lab=tb4}
C {lab_pin.sym} 270 500 3 0 {name=l78 sig_type=std_logic lab=tb4}
N 230 440 190 440 {lab=y}
C {lab_pin.sym} 190 440 0 0 {name=l79 sig_type=std_logic lab=y}
N 270 440 310 440 {lab=VDD}
C {lab_pin.sym} 310 440 0 1 {name=l80 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 690 0 0 {name=MA5X
W=5.04
L=0.15
nf=8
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
N 20 660 20 630 {lab=t5}
C {lab_pin.sym} 20 630 3 1 {name=l81 sig_type=std_logic lab=t5}
N 20 720 20 750 {lab=t5}
C {lab_pin.sym} 20 750 3 0 {name=l82 sig_type=std_logic lab=t5}
N -20 690 -60 690 {lab=x}
C {lab_pin.sym} -60 690 0 0 {name=l83 sig_type=std_logic lab=x}
N 20 690 60 690 {lab=VDD}
C {lab_pin.sym} 60 690 0 1 {name=l84 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 250 690 0 0 {name=MA5Y
W=5.04
L=0.15
nf=8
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
N 270 660 270 630 {lab=tb5}
C {lab_pin.sym} 270 630 3 1 {name=l85 sig_type=std_logic lab=tb5}
N 270 720 270 750 {lab=tb5}
C {lab_pin.sym} 270 750 3 0 {name=l86 sig_type=std_logic lab=tb5}
N 230 690 190 690 {lab=y}
C {lab_pin.sym} 190 690 0 0 {name=l87 sig_type=std_logic lab=y}
N 270 690 310 690 {lab=VDD}
C {lab_pin.sym} 310 690 0 1 {name=l88 sig_type=std_logic lab=VDD}
