v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {sample_hold: bottom-plate sampled hold array (slope-pair). 256 units of sky130_fd_pr__cap_mim_m3_1 W = L = 1.25 um (the DAC's units),} -900 -980 0 0 0.4 0.4 {}
T {top plates (c0) on `top`, bottom plates (c1) on hb. MR (pfet_01v8 2/0.35) is the DAC's reset device and sees the same gate edge.} -900 -945 0 0 0.3 0.3 {}
T {Track (trk = 1, hold = 0, rstb = 0): hb = vin through MTN/MTP, top at VDD. The sample is taken when rstb rises: the top's charge is fixed} -900 -920 0 0 0.3 0.3 {}
T {(bottom-plate sampling: MR's injection does not depend on vin and matches the DAC's). Then trk = 0, then hold = 1: hb to VSS through MH,} -900 -895 0 0 0.3 0.3 {}
T {and top = VDD - vin C_H / (C_H + C_p): the DAC's division. trk and hold are never both 1 (the SAR logic's non-overlap).} -900 -870 0 0 0.3 0.3 {}
T {MTN/MTP are lvt (standard devices leave a 29 MOhm dead band near 0.55 VDD at ss_cold) and weak on purpose (L 1): re-tracking a} -900 -845 0 0 0.3 0.3 {}
T {full-scale step with the top held lifts the top above VDD by about g dvin R(MR) / R(gate), 0.21-0.30 V measured.} -900 -820 0 0 0.3 0.3 {}
T {MH (nfet 4.5/0.15, nine 0.5 um fingers, the DAC drivers' sp_drv nFET finger, so it tracks them over process): about 220 Ohm at tt,} -900 140 0 0 0.3 0.3 {}
T {the DAC top plate's R_eff = sum_i R_i (C_i / C_total)^2: both top plates see the same source impedance, so the comparator's common kick} -900 165 0 0 0.3 0.3 {}
T {moves them alike (issue 15; blocks/dac/README.md, section Kickback).} -900 190 0 0 0.3 0.3 {}
C {ipin.sym} -900 -740 0 0 {name=p0 lab=vin}
C {ipin.sym} -900 -700 0 0 {name=p1 lab=trk}
C {ipin.sym} -900 -660 0 0 {name=p2 lab=hold}
C {ipin.sym} -900 -620 0 0 {name=p3 lab=rstb}
C {iopin.sym} -900 -580 0 0 {name=p4 lab=top}
C {iopin.sym} -900 -540 0 0 {name=p5 lab=VDD}
C {iopin.sym} -900 -500 0 0 {name=p6 lab=VSS}
C {sp_inv.sym} -300 -600 0 0 {name=XItrk}
N -400 -600 -430 -600 {lab=trk}
C {lab_pin.sym} -430 -600 0 0 {name=l1 sig_type=std_logic lab=trk}
N -200 -600 -170 -600 {lab=trkb}
C {lab_pin.sym} -170 -600 0 1 {name=l2 sig_type=std_logic lab=trkb}
N -300 -660 -300 -690 {lab=VDD}
C {lab_pin.sym} -300 -690 3 1 {name=l3 sig_type=std_logic lab=VDD}
N -300 -540 -300 -510 {lab=VSS}
C {lab_pin.sym} -300 -510 3 0 {name=l4 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -300 -300 0 0 {name=MTN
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
model=nfet_01v8_lvt
spiceprefix=X
}
N -280 -330 -280 -360 {lab=hb}
C {lab_pin.sym} -280 -360 3 1 {name=l5 sig_type=std_logic lab=hb}
N -320 -300 -350 -300 {lab=trk}
C {lab_pin.sym} -350 -300 0 0 {name=l6 sig_type=std_logic lab=trk}
N -280 -270 -280 -240 {lab=vin}
C {lab_pin.sym} -280 -240 3 0 {name=l7 sig_type=std_logic lab=vin}
N -280 -300 -250 -300 {lab=VSS}
C {lab_pin.sym} -250 -300 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -300 0 0 {name=MTP
W=0.84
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
N 20 -270 20 -240 {lab=hb}
C {lab_pin.sym} 20 -240 3 0 {name=l9 sig_type=std_logic lab=hb}
N -20 -300 -50 -300 {lab=trkb}
C {lab_pin.sym} -50 -300 0 0 {name=l10 sig_type=std_logic lab=trkb}
N 20 -330 20 -360 {lab=vin}
C {lab_pin.sym} 20 -360 3 1 {name=l11 sig_type=std_logic lab=vin}
N 20 -300 50 -300 {lab=VDD}
C {lab_pin.sym} 50 -300 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 300 -300 0 0 {name=MH
W=4.5
L=0.15
nf=9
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
N 320 -330 320 -360 {lab=hb}
C {lab_pin.sym} 320 -360 3 1 {name=l13 sig_type=std_logic lab=hb}
N 280 -300 250 -300 {lab=hold}
C {lab_pin.sym} 250 -300 0 0 {name=l14 sig_type=std_logic lab=hold}
N 320 -270 320 -240 {lab=VSS}
C {lab_pin.sym} 320 -240 3 0 {name=l15 sig_type=std_logic lab=VSS}
N 320 -300 350 -300 {lab=VSS}
C {lab_pin.sym} 350 -300 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} -300 0 0 0 {name=CH[255:0] model=cap_mim_m3_1 W=1.25 L=1.25 MF=1 spiceprefix=X}
N -300 -30 -300 -60 {lab=top}
C {lab_pin.sym} -300 -60 3 1 {name=l17 sig_type=std_logic lab=top}
N -300 30 -300 60 {lab=hb}
C {lab_pin.sym} -300 60 3 0 {name=l18 sig_type=std_logic lab=hb}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=MR
W=2
L=0.35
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
N 320 30 320 60 {lab=top}
C {lab_pin.sym} 320 60 3 0 {name=l19 sig_type=std_logic lab=top}
N 280 0 250 0 {lab=rstb}
C {lab_pin.sym} 250 0 0 0 {name=l20 sig_type=std_logic lab=rstb}
N 320 -30 320 -60 {lab=VDD}
C {lab_pin.sym} 320 -60 3 1 {name=l21 sig_type=std_logic lab=VDD}
N 320 0 350 0 {lab=VDD}
C {lab_pin.sym} 350 0 0 1 {name=l22 sig_type=std_logic lab=VDD}
