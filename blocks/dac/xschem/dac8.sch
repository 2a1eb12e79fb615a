v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {dac8: 8-bit binary MIM charge-redistribution DAC (slope-pair). 256 units of sky130_fd_pr__cap_mim_m3_1 W = L = 1.25 um:} -900 -980 0 0 0.4 0.4 {}
T {bit i = 2^i units (vector instances C<i>[2^i-1:0], one mismatch draw each) and one dummy unit CD whose bottom plate stays at VDD.} -900 -945 0 0 0.3 0.3 {}
T {Top plates (c0, capm) on `top`; the bottom plates (c1, met3) of bit i on bb<i>, driven by an inverter: d<i> = 1 puts them at VSS.} -900 -920 0 0 0.3 0.3 {}
T {Reset: rstb = 0 holds top at VDD (MR, pfet_01v8 2/0.35: under 1 pA off at ff_hot, 0.19 nA at 0.42/0.2; W 2 settles the top in ns).} -900 -895 0 0 0.3 0.3 {}
T {Released: top = VDD - VDD sum d_i 2^i C_u / (C_total + C_p).} -900 -870 0 0 0.3 0.3 {}
T {Drivers: bits 0..4 one sp_inv each; bits 5, 6, 7 one, two and four sp_drv in parallel (XI5, XI6[1:0], XI7[3:0]; P 2.35/0.2, N 0.5/0.15,} -900 240 0 0 0.3 0.3 {}
T {about 2.0 kOhm up and down at tt). Why (issue 15, comparator kickback): the comparator's clock pulls a common-mode charge from both} -900 265 0 0 0.3 0.3 {}
T {floating top plates; equal capacitance is not enough, both top plates need equal, balanced source impedance. Each looks like C_total} -900 290 0 0 0.3 0.3 {}
T {in series with R_eff = sum_i R_i (C_i / C_total)^2: bits 5..7 at R_i C_i = 0.25 ns and the same at 0 and at 1 give R_eff ~ 220 Ohm,} -900 315 0 0 0.3 0.3 {}
T {matched by sample_hold's MH (nfet 4.5/0.15, nine 0.5 um fingers). blocks/dac/README.md, section Kickback.} -900 340 0 0 0.3 0.3 {}
C {ipin.sym} -900 -760 0 0 {name=p0 lab=d0}
C {ipin.sym} -900 -720 0 0 {name=p1 lab=d1}
C {ipin.sym} -900 -680 0 0 {name=p2 lab=d2}
C {ipin.sym} -900 -640 0 0 {name=p3 lab=d3}
C {ipin.sym} -900 -600 0 0 {name=p4 lab=d4}
C {ipin.sym} -900 -560 0 0 {name=p5 lab=d5}
C {ipin.sym} -900 -520 0 0 {name=p6 lab=d6}
C {ipin.sym} -900 -480 0 0 {name=p7 lab=d7}
C {ipin.sym} -900 -440 0 0 {name=p8 lab=rstb}
C {iopin.sym} -900 -400 0 0 {name=p9 lab=top}
C {iopin.sym} -900 -360 0 0 {name=p10 lab=VDD}
C {iopin.sym} -900 -320 0 0 {name=p11 lab=VSS}
C {sp_inv.sym} -300 -600 0 0 {name=XI0}
N -400 -600 -430 -600 {lab=d0}
C {lab_pin.sym} -430 -600 0 0 {name=l1 sig_type=std_logic lab=d0}
N -200 -600 -170 -600 {lab=bb0}
C {lab_pin.sym} -170 -600 0 1 {name=l2 sig_type=std_logic lab=bb0}
N -300 -660 -300 -690 {lab=VDD}
C {lab_pin.sym} -300 -690 3 1 {name=l3 sig_type=std_logic lab=VDD}
N -300 -540 -300 -510 {lab=VSS}
C {lab_pin.sym} -300 -510 3 0 {name=l4 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} -300 -400 0 0 {name=C0 model=cap_mim_m3_1 W=1.25 L=1.25 MF=1 spiceprefix=X}
N -300 -430 -300 -460 {lab=top}
C {lab_pin.sym} -300 -460 3 1 {name=l5 sig_type=std_logic lab=top}
N -300 -370 -300 -340 {lab=bb0}
C {lab_pin.sym} -300 -340 3 0 {name=l6 sig_type=std_logic lab=bb0}
C {sp_inv.sym} 0 -600 0 0 {name=XI1}
N -100 -600 -130 -600 {lab=d1}
C {lab_pin.sym} -130 -600 0 0 {name=l7 sig_type=std_logic lab=d1}
N 100 -600 130 -600 {lab=bb1}
C {lab_pin.sym} 130 -600 0 1 {name=l8 sig_type=std_logic lab=bb1}
N 0 -660 0 -690 {lab=VDD}
C {lab_pin.sym} 0 -690 3 1 {name=l9 sig_type=std_logic lab=VDD}
N 0 -540 0 -510 {lab=VSS}
C {lab_pin.sym} 0 -510 3 0 {name=l10 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -400 0 0 {name=C1[1:0] model=cap_mim_m3_1 W=1.25 L=1.25 MF=1 spiceprefix=X}
N 0 -430 0 -460 {lab=top}
C {lab_pin.sym} 0 -460 3 1 {name=l11 sig_type=std_logic lab=top}
N 0 -370 0 -340 {lab=bb1}
C {lab_pin.sym} 0 -340 3 0 {name=l12 sig_type=std_logic lab=bb1}
C {sp_inv.sym} 300 -600 0 0 {name=XI2}
N 200 -600 170 -600 {lab=d2}
C {lab_pin.sym} 170 -600 0 0 {name=l13 sig_type=std_logic lab=d2}
N 400 -600 430 -600 {lab=bb2}
C {lab_pin.sym} 430 -600 0 1 {name=l14 sig_type=std_logic lab=bb2}
N 300 -660 300 -690 {lab=VDD}
C {lab_pin.sym} 300 -690 3 1 {name=l15 sig_type=std_logic lab=VDD}
N 300 -540 300 -510 {lab=VSS}
C {lab_pin.sym} 300 -510 3 0 {name=l16 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -400 0 0 {name=C2[3:0] model=cap_mim_m3_1 W=1.25 L=1.25 MF=1 spiceprefix=X}
N 300 -430 300 -460 {lab=top}
C {lab_pin.sym} 300 -460 3 1 {name=l17 sig_type=std_logic lab=top}
N 300 -370 300 -340 {lab=bb2}
C {lab_pin.sym} 300 -340 3 0 {name=l18 sig_type=std_logic lab=bb2}
C {sp_inv.sym} 600 -600 0 0 {name=XI3}
N 500 -600 470 -600 {lab=d3}
C {lab_pin.sym} 470 -600 0 0 {name=l19 sig_type=std_logic lab=d3}
N 700 -600 730 -600 {lab=bb3}
C {lab_pin.sym} 730 -600 0 1 {name=l20 sig_type=std_logic lab=bb3}
N 600 -660 600 -690 {lab=VDD}
C {lab_pin.sym} 600 -690 3 1 {name=l21 sig_type=std_logic lab=VDD}
N 600 -540 600 -510 {lab=VSS}
C {lab_pin.sym} 600 -510 3 0 {name=l22 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -400 0 0 {name=C3[7:0] model=cap_mim_m3_1 W=1.25 L=1.25 MF=1 spiceprefix=X}
N 600 -430 600 -460 {lab=top}
C {lab_pin.sym} 600 -460 3 1 {name=l23 sig_type=std_logic lab=top}
N 600 -370 600 -340 {lab=bb3}
C {lab_pin.sym} 600 -340 3 0 {name=l24 sig_type=std_logic lab=bb3}
C {sp_inv.sym} -300 -100 0 0 {name=XI4}
N -400 -100 -430 -100 {lab=d4}
C {lab_pin.sym} -430 -100 0 0 {name=l25 sig_type=std_logic lab=d4}
N -200 -100 -170 -100 {lab=bb4}
C {lab_pin.sym} -170 -100 0 1 {name=l26 sig_type=std_logic lab=bb4}
N -300 -160 -300 -190 {lab=VDD}
C {lab_pin.sym} -300 -190 3 1 {name=l27 sig_type=std_logic lab=VDD}
N -300 -40 -300 -10 {lab=VSS}
C {lab_pin.sym} -300 -10 3 0 {name=l28 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} -300 100 0 0 {name=C4[15:0] model=cap_mim_m3_1 W=1.25 L=1.25 MF=1 spiceprefix=X}
N -300 70 -300 40 {lab=top}
C {lab_pin.sym} -300 40 3 1 {name=l29 sig_type=std_logic lab=top}
N -300 130 -300 160 {lab=bb4}
C {lab_pin.sym} -300 160 3 0 {name=l30 sig_type=std_logic lab=bb4}
C {sp_drv.sym} 0 -100 0 0 {name=XI5}
N -100 -100 -130 -100 {lab=d5}
C {lab_pin.sym} -130 -100 0 0 {name=l31 sig_type=std_logic lab=d5}
N 100 -100 130 -100 {lab=bb5}
C {lab_pin.sym} 130 -100 0 1 {name=l32 sig_type=std_logic lab=bb5}
N 0 -160 0 -190 {lab=VDD}
C {lab_pin.sym} 0 -190 3 1 {name=l33 sig_type=std_logic lab=VDD}
N 0 -40 0 -10 {lab=VSS}
C {lab_pin.sym} 0 -10 3 0 {name=l34 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 100 0 0 {name=C5[31:0] model=cap_mim_m3_1 W=1.25 L=1.25 MF=1 spiceprefix=X}
N 0 70 0 40 {lab=top}
C {lab_pin.sym} 0 40 3 1 {name=l35 sig_type=std_logic lab=top}
N 0 130 0 160 {lab=bb5}
C {lab_pin.sym} 0 160 3 0 {name=l36 sig_type=std_logic lab=bb5}
C {sp_drv.sym} 300 -100 0 0 {name=XI6[1:0]}
N 200 -100 170 -100 {lab=d6}
C {lab_pin.sym} 170 -100 0 0 {name=l37 sig_type=std_logic lab=d6}
N 400 -100 430 -100 {lab=bb6}
C {lab_pin.sym} 430 -100 0 1 {name=l38 sig_type=std_logic lab=bb6}
N 300 -160 300 -190 {lab=VDD}
C {lab_pin.sym} 300 -190 3 1 {name=l39 sig_type=std_logic lab=VDD}
N 300 -40 300 -10 {lab=VSS}
C {lab_pin.sym} 300 -10 3 0 {name=l40 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 100 0 0 {name=C6[63:0] model=cap_mim_m3_1 W=1.25 L=1.25 MF=1 spiceprefix=X}
N 300 70 300 40 {lab=top}
C {lab_pin.sym} 300 40 3 1 {name=l41 sig_type=std_logic lab=top}
N 300 130 300 160 {lab=bb6}
C {lab_pin.sym} 300 160 3 0 {name=l42 sig_type=std_logic lab=bb6}
C {sp_drv.sym} 600 -100 0 0 {name=XI7[3:0]}
N 500 -100 470 -100 {lab=d7}
C {lab_pin.sym} 470 -100 0 0 {name=l43 sig_type=std_logic lab=d7}
N 700 -100 730 -100 {lab=bb7}
C {lab_pin.sym} 730 -100 0 1 {name=l44 sig_type=std_logic lab=bb7}
N 600 -160 600 -190 {lab=VDD}
C {lab_pin.sym} 600 -190 3 1 {name=l45 sig_type=std_logic lab=VDD}
N 600 -40 600 -10 {lab=VSS}
C {lab_pin.sym} 600 -10 3 0 {name=l46 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 100 0 0 {name=C7[127:0] model=cap_mim_m3_1 W=1.25 L=1.25 MF=1 spiceprefix=X}
N 600 70 600 40 {lab=top}
C {lab_pin.sym} 600 40 3 1 {name=l47 sig_type=std_logic lab=top}
N 600 130 600 160 {lab=bb7}
C {lab_pin.sym} 600 160 3 0 {name=l48 sig_type=std_logic lab=bb7}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 -400 0 0 {name=CD model=cap_mim_m3_1 W=1.25 L=1.25 MF=1 spiceprefix=X}
N 900 -430 900 -460 {lab=top}
C {lab_pin.sym} 900 -460 3 1 {name=l49 sig_type=std_logic lab=top}
N 900 -370 900 -340 {lab=VDD}
C {lab_pin.sym} 900 -340 3 0 {name=l50 sig_type=std_logic lab=VDD}
T {dummy unit: bottom at VDD (a bit that is never set)} 800 -480 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 100 0 0 {name=MR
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
N 920 130 920 160 {lab=top}
C {lab_pin.sym} 920 160 3 0 {name=l51 sig_type=std_logic lab=top}
N 880 100 850 100 {lab=rstb}
C {lab_pin.sym} 850 100 0 0 {name=l52 sig_type=std_logic lab=rstb}
N 920 70 920 40 {lab=VDD}
C {lab_pin.sym} 920 40 3 1 {name=l53 sig_type=std_logic lab=VDD}
N 920 100 950 100 {lab=VDD}
C {lab_pin.sym} 950 100 0 1 {name=l54 sig_type=std_logic lab=VDD}
