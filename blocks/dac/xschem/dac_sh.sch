v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {dac_sh: the SAR's DAC and input sample-and-hold with the calibration tie (slope-pair).} -900 -980 0 0 0.4 0.4 {}
T {vdac = VDD - g VDD sum d_i 2^i / 256, vhold = VDD - g vin, one g = C_total / (C_total + C_p) for both (identical arrays, reset devices,} -900 -945 0 0 0.3 0.3 {}
T {tie and comparator inputs): the comparator decides vin >= VDD sum d_i 2^i / 256 whatever C_p. vdac -> comparator inp, vhold -> inn.} -900 -920 0 0 0.3 0.3 {}
T {rst = 1: both top plates at VDD (one inverter drives both reset gates: both release on the same edge).} -900 -895 0 0 0.3 0.3 {}
T {cal = 1: vdac tied to vhold by MC (nfet_01v8_lvt 2/0.5: conducts at the calibration level, 0.58 VDD, at ss_cold, where standard} -900 -870 0 0 0.3 0.3 {}
T {devices do not; off, gate 0 and both nodes above 0.15 VDD, it leaks under 1 pA at ff_hot). One nFET: an lvt pFET leaks nA off at ff_hot.} -900 -845 0 0 0.3 0.3 {}
C {ipin.sym} -900 -740 0 0 {name=p0 lab=vin}
C {ipin.sym} -900 -700 0 0 {name=p1 lab=d0}
C {ipin.sym} -900 -660 0 0 {name=p2 lab=d1}
C {ipin.sym} -900 -620 0 0 {name=p3 lab=d2}
C {ipin.sym} -900 -580 0 0 {name=p4 lab=d3}
C {ipin.sym} -900 -540 0 0 {name=p5 lab=d4}
C {ipin.sym} -900 -500 0 0 {name=p6 lab=d5}
C {ipin.sym} -900 -460 0 0 {name=p7 lab=d6}
C {ipin.sym} -900 -420 0 0 {name=p8 lab=d7}
C {ipin.sym} -900 -380 0 0 {name=p9 lab=rst}
C {ipin.sym} -900 -340 0 0 {name=p10 lab=trk}
C {ipin.sym} -900 -300 0 0 {name=p11 lab=hold}
C {ipin.sym} -900 -260 0 0 {name=p12 lab=cal}
C {opin.sym} -900 -220 0 0 {name=p13 lab=vdac}
C {opin.sym} -900 -180 0 0 {name=p14 lab=vhold}
C {iopin.sym} -900 -140 0 0 {name=p15 lab=VDD}
C {iopin.sym} -900 -100 0 0 {name=p16 lab=VSS}
C {sp_inv.sym} -300 -600 0 0 {name=XIrst}
N -400 -600 -430 -600 {lab=rst}
C {lab_pin.sym} -430 -600 0 0 {name=l1 sig_type=std_logic lab=rst}
N -200 -600 -170 -600 {lab=rstb}
C {lab_pin.sym} -170 -600 0 1 {name=l2 sig_type=std_logic lab=rstb}
N -300 -660 -300 -690 {lab=VDD}
C {lab_pin.sym} -300 -690 3 1 {name=l3 sig_type=std_logic lab=VDD}
N -300 -540 -300 -510 {lab=VSS}
C {lab_pin.sym} -300 -510 3 0 {name=l4 sig_type=std_logic lab=VSS}
C {dac8.sym} -200 0 0 0 {name=XDAC}
N -300 -160 -300 -190 {lab=d0}
C {lab_pin.sym} -300 -190 3 1 {name=l5 sig_type=std_logic lab=d0}
N -300 -120 -300 -150 {lab=d1}
C {lab_pin.sym} -300 -150 3 1 {name=l6 sig_type=std_logic lab=d1}
N -300 -80 -330 -80 {lab=d2}
C {lab_pin.sym} -330 -80 0 0 {name=l7 sig_type=std_logic lab=d2}
N -300 -40 -330 -40 {lab=d3}
C {lab_pin.sym} -330 -40 0 0 {name=l8 sig_type=std_logic lab=d3}
N -300 0 -330 0 {lab=d4}
C {lab_pin.sym} -330 0 0 0 {name=l9 sig_type=std_logic lab=d4}
N -300 40 -330 40 {lab=d5}
C {lab_pin.sym} -330 40 0 0 {name=l10 sig_type=std_logic lab=d5}
N -300 80 -330 80 {lab=d6}
C {lab_pin.sym} -330 80 0 0 {name=l11 sig_type=std_logic lab=d6}
N -300 120 -300 150 {lab=d7}
C {lab_pin.sym} -300 150 3 0 {name=l12 sig_type=std_logic lab=d7}
N -300 160 -300 190 {lab=rstb}
C {lab_pin.sym} -300 190 3 0 {name=l13 sig_type=std_logic lab=rstb}
N -100 -160 -100 -190 {lab=vdac}
C {lab_pin.sym} -100 -190 3 1 {name=l14 sig_type=std_logic lab=vdac}
N -200 -220 -200 -250 {lab=VDD}
C {lab_pin.sym} -200 -250 3 1 {name=l15 sig_type=std_logic lab=VDD}
N -200 220 -200 250 {lab=VSS}
C {lab_pin.sym} -200 250 3 0 {name=l16 sig_type=std_logic lab=VSS}
C {sample_hold.sym} 400 0 0 0 {name=XSH}
N 300 -60 270 -60 {lab=vin}
C {lab_pin.sym} 270 -60 0 0 {name=l17 sig_type=std_logic lab=vin}
N 300 -20 270 -20 {lab=trk}
C {lab_pin.sym} 270 -20 0 0 {name=l18 sig_type=std_logic lab=trk}
N 300 20 270 20 {lab=hold}
C {lab_pin.sym} 270 20 0 0 {name=l19 sig_type=std_logic lab=hold}
N 300 60 270 60 {lab=rstb}
C {lab_pin.sym} 270 60 0 0 {name=l20 sig_type=std_logic lab=rstb}
N 500 -60 530 -60 {lab=vhold}
C {lab_pin.sym} 530 -60 0 1 {name=l21 sig_type=std_logic lab=vhold}
N 400 -120 400 -150 {lab=VDD}
C {lab_pin.sym} 400 -150 3 1 {name=l22 sig_type=std_logic lab=VDD}
N 400 120 400 150 {lab=VSS}
C {lab_pin.sym} 400 150 3 0 {name=l23 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 -300 0 0 {name=MC
W=2
L=0.5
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
N 820 -330 820 -360 {lab=vdac}
C {lab_pin.sym} 820 -360 3 1 {name=l24 sig_type=std_logic lab=vdac}
N 780 -300 750 -300 {lab=cal}
C {lab_pin.sym} 750 -300 0 0 {name=l25 sig_type=std_logic lab=cal}
N 820 -270 820 -240 {lab=vhold}
C {lab_pin.sym} 820 -240 3 0 {name=l26 sig_type=std_logic lab=vhold}
N 820 -300 850 -300 {lab=VSS}
C {lab_pin.sym} 850 -300 0 1 {name=l27 sig_type=std_logic lab=VSS}
T {CDUM: the layout's ring of 100 dummy units round both arrays, both plates on VSS (listed so that LVS sees them)} 560 -840 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 -700 0 0 {name=CDUM[99:0] model=cap_mim_m3_1 W=1.25 L=1.25 MF=1 spiceprefix=X}
N 700 -730 700 -760 {lab=VSS}
C {lab_pin.sym} 700 -760 3 1 {name=ldum1 sig_type=std_logic lab=VSS}
N 700 -670 700 -640 {lab=VSS}
C {lab_pin.sym} 700 -640 3 0 {name=ldum2 sig_type=std_logic lab=VSS}
