v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -900 -400 0 0 {name=p0 lab=inp}
C {ipin.sym} -900 -360 0 0 {name=p1 lab=inn}
C {ipin.sym} -900 -320 0 0 {name=p2 lab=clk}
C {ipin.sym} -900 -280 0 0 {name=p3 lab=sel}
C {opin.sym} -900 -200 0 0 {name=p4 lab=outp}
C {opin.sym} -900 -160 0 0 {name=p5 lab=outn}
C {opin.sym} -900 -120 0 0 {name=p6 lab=done}
C {iopin.sym} -900 -60 0 0 {name=p7 lab=VDD}
C {iopin.sym} -900 -20 0 0 {name=p8 lab=VSS}
T {comparator_pair: rail-to-rail clocked comparator (nFET + pFET StrongARM halves), selected by sel.} -920 -620 0 0 0.4 0.4 {}
T {clk low = reset (outp = outn = done = 0). clk high: sel=1 -> nFET half decides, sel=0 -> pFET half; the other half stays in reset.} -920 -590 0 0 0.4 0.4 {}
T {outp = NAND(on_p, NOT op_n) = 1 when inp > inn; outn = NAND(on_n, NOT op_p); done = OR(outp, outn).} -920 -560 0 0 0.4 0.4 {}
C {sp_inv.sym} -400 -300 0 0 {name=XIselb}
N -500 -300 -530 -300 {lab=sel}
C {lab_pin.sym} -530 -300 0 0 {name=l14 sig_type=std_logic lab=sel}
N -300 -300 -270 -300 {lab=selb}
C {lab_pin.sym} -270 -300 0 1 {name=l16 sig_type=std_logic lab=selb}
N -400 -360 -400 -390 {lab=VDD}
C {lab_pin.sym} -400 -390 0 0 {name=l18 sig_type=std_logic lab=VDD}
N -400 -240 -400 -210 {lab=VSS}
C {lab_pin.sym} -400 -210 0 0 {name=l20 sig_type=std_logic lab=VSS}
C {sp_nand2.sym} -400 -50 0 0 {name=XNclkn}
N -500 -90 -530 -90 {lab=clk}
C {lab_pin.sym} -530 -90 0 0 {name=l23 sig_type=std_logic lab=clk}
N -500 -10 -530 -10 {lab=sel}
C {lab_pin.sym} -530 -10 0 0 {name=l25 sig_type=std_logic lab=sel}
N -300 -50 -270 -50 {lab=clknb}
C {lab_pin.sym} -270 -50 0 1 {name=l27 sig_type=std_logic lab=clknb}
N -400 -130 -400 -160 {lab=VDD}
C {lab_pin.sym} -400 -160 0 0 {name=l29 sig_type=std_logic lab=VDD}
N -400 30 -400 60 {lab=VSS}
C {lab_pin.sym} -400 60 0 0 {name=l31 sig_type=std_logic lab=VSS}
C {sp_inv.sym} -100 -50 0 0 {name=XIclkn}
N -200 -50 -230 -50 {lab=clknb}
C {lab_pin.sym} -230 -50 0 0 {name=l34 sig_type=std_logic lab=clknb}
N 0 -50 30 -50 {lab=clkn}
C {lab_pin.sym} 30 -50 0 1 {name=l36 sig_type=std_logic lab=clkn}
N -100 -110 -100 -140 {lab=VDD}
C {lab_pin.sym} -100 -140 0 0 {name=l38 sig_type=std_logic lab=VDD}
N -100 10 -100 40 {lab=VSS}
C {lab_pin.sym} -100 40 0 0 {name=l40 sig_type=std_logic lab=VSS}
C {sp_nand2.sym} -400 250 0 0 {name=XNclkp}
N -500 210 -530 210 {lab=clk}
C {lab_pin.sym} -530 210 0 0 {name=l43 sig_type=std_logic lab=clk}
N -500 290 -530 290 {lab=selb}
C {lab_pin.sym} -530 290 0 0 {name=l45 sig_type=std_logic lab=selb}
N -300 250 -270 250 {lab=pgate}
C {lab_pin.sym} -270 250 0 1 {name=l47 sig_type=std_logic lab=pgate}
N -400 170 -400 140 {lab=VDD}
C {lab_pin.sym} -400 140 0 0 {name=l49 sig_type=std_logic lab=VDD}
N -400 330 -400 360 {lab=VSS}
C {lab_pin.sym} -400 360 0 0 {name=l51 sig_type=std_logic lab=VSS}
C {comparator_n.sym} 300 -200 0 0 {name=Xn}
N 200 -260 170 -260 {lab=inp}
C {lab_pin.sym} 170 -260 0 0 {name=l54 sig_type=std_logic lab=inp}
N 200 -200 170 -200 {lab=inn}
C {lab_pin.sym} 170 -200 0 0 {name=l56 sig_type=std_logic lab=inn}
N 200 -140 170 -140 {lab=clkn}
C {lab_pin.sym} 170 -140 0 0 {name=l58 sig_type=std_logic lab=clkn}
N 400 -260 430 -260 {lab=on_p}
C {lab_pin.sym} 430 -260 0 1 {name=l60 sig_type=std_logic lab=on_p}
N 400 -140 430 -140 {lab=on_n}
C {lab_pin.sym} 430 -140 0 1 {name=l62 sig_type=std_logic lab=on_n}
N 300 -300 300 -330 {lab=VDD}
C {lab_pin.sym} 300 -330 0 0 {name=l64 sig_type=std_logic lab=VDD}
N 300 -100 300 -70 {lab=VSS}
C {lab_pin.sym} 300 -70 0 0 {name=l66 sig_type=std_logic lab=VSS}
C {comparator_p.sym} 300 250 0 0 {name=Xp}
N 200 190 170 190 {lab=inp}
C {lab_pin.sym} 170 190 0 0 {name=l69 sig_type=std_logic lab=inp}
N 200 250 170 250 {lab=inn}
C {lab_pin.sym} 170 250 0 0 {name=l71 sig_type=std_logic lab=inn}
N 200 310 170 310 {lab=clkpb}
C {lab_pin.sym} 170 310 0 0 {name=l73 sig_type=std_logic lab=clkpb}
N 400 190 430 190 {lab=op_p}
C {lab_pin.sym} 430 190 0 1 {name=l75 sig_type=std_logic lab=op_p}
N 400 310 430 310 {lab=op_n}
C {lab_pin.sym} 430 310 0 1 {name=l77 sig_type=std_logic lab=op_n}
N 300 150 300 120 {lab=VDD}
C {lab_pin.sym} 300 120 0 0 {name=l79 sig_type=std_logic lab=VDD}
N 300 350 300 380 {lab=VSS}
C {lab_pin.sym} 300 380 0 0 {name=l81 sig_type=std_logic lab=VSS}
C {sp_inv.sym} 700 150 0 0 {name=XIopn}
N 600 150 570 150 {lab=op_n}
C {lab_pin.sym} 570 150 0 0 {name=l84 sig_type=std_logic lab=op_n}
N 800 150 830 150 {lab=op_nb}
C {lab_pin.sym} 830 150 0 1 {name=l86 sig_type=std_logic lab=op_nb}
N 700 90 700 60 {lab=VDD}
C {lab_pin.sym} 700 60 0 0 {name=l88 sig_type=std_logic lab=VDD}
N 700 210 700 240 {lab=VSS}
C {lab_pin.sym} 700 240 0 0 {name=l90 sig_type=std_logic lab=VSS}
C {sp_inv.sym} 700 400 0 0 {name=XIopp}
N 600 400 570 400 {lab=op_p}
C {lab_pin.sym} 570 400 0 0 {name=l93 sig_type=std_logic lab=op_p}
N 800 400 830 400 {lab=op_pb}
C {lab_pin.sym} 830 400 0 1 {name=l95 sig_type=std_logic lab=op_pb}
N 700 340 700 310 {lab=VDD}
C {lab_pin.sym} 700 310 0 0 {name=l97 sig_type=std_logic lab=VDD}
N 700 460 700 490 {lab=VSS}
C {lab_pin.sym} 700 490 0 0 {name=l99 sig_type=std_logic lab=VSS}
C {sp_nor2.sym} 1300 -100 0 0 {name=XNdone}
N 1200 -140 1170 -140 {lab=outp}
C {lab_pin.sym} 1170 -140 0 0 {name=l124 sig_type=std_logic lab=outp}
N 1200 -60 1170 -60 {lab=outn}
C {lab_pin.sym} 1170 -60 0 0 {name=l126 sig_type=std_logic lab=outn}
N 1400 -100 1430 -100 {lab=doneb}
C {lab_pin.sym} 1430 -100 0 1 {name=l128 sig_type=std_logic lab=doneb}
N 1300 -180 1300 -210 {lab=VDD}
C {lab_pin.sym} 1300 -210 0 0 {name=l130 sig_type=std_logic lab=VDD}
N 1300 -20 1300 10 {lab=VSS}
C {lab_pin.sym} 1300 10 0 0 {name=l132 sig_type=std_logic lab=VSS}
C {sp_inv.sym} 1600 -100 0 0 {name=XIdone}
N 1500 -100 1470 -100 {lab=doneb}
C {lab_pin.sym} 1470 -100 0 0 {name=l135 sig_type=std_logic lab=doneb}
N 1700 -100 1730 -100 {lab=done}
C {lab_pin.sym} 1730 -100 0 1 {name=l137 sig_type=std_logic lab=done}
N 1600 -160 1600 -190 {lab=VDD}
C {lab_pin.sym} 1600 -190 0 0 {name=l139 sig_type=std_logic lab=VDD}
N 1600 -40 1600 -10 {lab=VSS}
C {lab_pin.sym} 1600 -10 0 0 {name=l141 sig_type=std_logic lab=VSS}
C {ipin.sym} -900 20 0 0 {name=ptn0 lab=tn0}
C {ipin.sym} -900 60 0 0 {name=ptn1 lab=tn1}
C {ipin.sym} -900 100 0 0 {name=ptn2 lab=tn2}
C {ipin.sym} -900 140 0 0 {name=ptn3 lab=tn3}
C {ipin.sym} -900 180 0 0 {name=ptn4 lab=tn4}
C {ipin.sym} -900 220 0 0 {name=ptn5 lab=tn5}
C {ipin.sym} -900 260 0 0 {name=ptp0 lab=tp0}
C {ipin.sym} -900 300 0 0 {name=ptp1 lab=tp1}
C {ipin.sym} -900 340 0 0 {name=ptp2 lab=tp2}
C {ipin.sym} -900 380 0 0 {name=ptp3 lab=tp3}
C {ipin.sym} -900 420 0 0 {name=ptp4 lab=tp4}
C {ipin.sym} -900 460 0 0 {name=ptp5 lab=tp5}
N 225 -100 225 -60 {lab=tn0}
C {lab_pin.sym} 225 -60 3 0 {name=ltr1 sig_type=std_logic lab=tn0}
N 245 -100 245 -60 {lab=tn1}
C {lab_pin.sym} 245 -60 3 0 {name=ltr2 sig_type=std_logic lab=tn1}
N 265 -100 265 -60 {lab=tn2}
C {lab_pin.sym} 265 -60 3 0 {name=ltr3 sig_type=std_logic lab=tn2}
N 335 -100 335 -60 {lab=tn3}
C {lab_pin.sym} 335 -60 3 0 {name=ltr4 sig_type=std_logic lab=tn3}
N 355 -100 355 -60 {lab=tn4}
C {lab_pin.sym} 355 -60 3 0 {name=ltr5 sig_type=std_logic lab=tn4}
N 375 -100 375 -60 {lab=tn5}
C {lab_pin.sym} 375 -60 3 0 {name=ltr6 sig_type=std_logic lab=tn5}
N 225 350 225 390 {lab=tp0}
C {lab_pin.sym} 225 390 3 0 {name=ltr7 sig_type=std_logic lab=tp0}
N 245 350 245 390 {lab=tp1}
C {lab_pin.sym} 245 390 3 0 {name=ltr8 sig_type=std_logic lab=tp1}
N 265 350 265 390 {lab=tp2}
C {lab_pin.sym} 265 390 3 0 {name=ltr9 sig_type=std_logic lab=tp2}
N 335 350 335 390 {lab=tp3}
C {lab_pin.sym} 335 390 3 0 {name=ltr10 sig_type=std_logic lab=tp3}
N 355 350 355 390 {lab=tp4}
C {lab_pin.sym} 355 390 3 0 {name=ltr11 sig_type=std_logic lab=tp4}
N 375 350 375 390 {lab=tp5}
C {lab_pin.sym} 375 390 3 0 {name=ltr12 sig_type=std_logic lab=tp5}
T {trim codes (README: trim and calibration): tn5..tn0 the nFET half, tp5..tp0 the pFET half; a higher code lowers that half's offset} -900 -460 0 0 0.3 0.3 {}
T {pFET half's tail: on from the clock edge until done (clkpt = NAND(pen, doneb)); off after the decision, so the tail stops recharging ptail and the input channels (README: energy)} -600 520 0 0 0.3 0.3 {}
C {sp_inv.sym} -400 650 0 0 {name=XIpen}
N -500 650 -530 650 {lab=pgate}
C {lab_pin.sym} -530 650 0 0 {name=lpt1 sig_type=std_logic lab=pgate}
N -300 650 -270 650 {lab=pen}
C {lab_pin.sym} -270 650 0 1 {name=lpt2 sig_type=std_logic lab=pen}
N -400 590 -400 560 {lab=VDD}
C {lab_pin.sym} -400 560 0 0 {name=lpt3 sig_type=std_logic lab=VDD}
N -400 710 -400 740 {lab=VSS}
C {lab_pin.sym} -400 740 0 0 {name=lpt4 sig_type=std_logic lab=VSS}
C {sp_nand2.sym} 0 650 0 0 {name=XNptail}
N -100 610 -130 610 {lab=pen}
C {lab_pin.sym} -130 610 0 0 {name=lpt5 sig_type=std_logic lab=pen}
N -100 690 -130 690 {lab=doneb}
C {lab_pin.sym} -130 690 0 0 {name=lpt6 sig_type=std_logic lab=doneb}
N 100 650 130 650 {lab=clkpt}
C {lab_pin.sym} 130 650 0 1 {name=lpt7 sig_type=std_logic lab=clkpt}
N 0 570 0 540 {lab=VDD}
C {lab_pin.sym} 0 540 0 0 {name=lpt8 sig_type=std_logic lab=VDD}
N 0 730 0 760 {lab=VSS}
C {lab_pin.sym} 0 760 0 0 {name=lpt9 sig_type=std_logic lab=VSS}
N 200 280 160 280 {lab=clkpt}
C {lab_pin.sym} 160 280 0 0 {name=lpt10 sig_type=std_logic lab=clkpt}
T {Output latch: outp = NAND3(on_p, op_nb, holdpb), holdpb = NAND(outp, clk): a decision of either half sets it, clk low clears it.} 800 -480 0 0 0.3 0.3 {}
T {It holds the decision while the pFET half resets early (clkpb = NAND(pen, doneb2)), so that half stops drawing current once it has decided.} 800 -455 0 0 0.3 0.3 {}
C {sp_nand3.sym} 1000 -250 0 0 {name=XNoutp}
N 900 -290 870 -290 {lab=on_p}
C {lab_pin.sym} 870 -290 0 0 {name=lo1 sig_type=std_logic lab=on_p}
N 900 -250 870 -250 {lab=op_nb}
C {lab_pin.sym} 870 -250 0 0 {name=lo2 sig_type=std_logic lab=op_nb}
N 900 -210 870 -210 {lab=holdpb}
C {lab_pin.sym} 870 -210 0 0 {name=lo3 sig_type=std_logic lab=holdpb}
N 1100 -250 1130 -250 {lab=outp}
C {lab_pin.sym} 1130 -250 0 1 {name=lo4 sig_type=std_logic lab=outp}
N 1000 -330 1000 -360 {lab=VDD}
C {lab_pin.sym} 1000 -360 0 0 {name=lo5 sig_type=std_logic lab=VDD}
N 1000 -170 1000 -140 {lab=VSS}
C {lab_pin.sym} 1000 -140 0 0 {name=lo6 sig_type=std_logic lab=VSS}
C {sp_nand2.sym} 1000 -1000 0 0 {name=XNholdp}
N 900 -1040 870 -1040 {lab=outp}
C {lab_pin.sym} 870 -1040 0 0 {name=lo7 sig_type=std_logic lab=outp}
N 900 -960 870 -960 {lab=clk}
C {lab_pin.sym} 870 -960 0 0 {name=lo8 sig_type=std_logic lab=clk}
N 1100 -1000 1130 -1000 {lab=holdpb}
C {lab_pin.sym} 1130 -1000 0 1 {name=lo9 sig_type=std_logic lab=holdpb}
N 1000 -1080 1000 -1110 {lab=VDD}
C {lab_pin.sym} 1000 -1110 0 0 {name=lo10 sig_type=std_logic lab=VDD}
N 1000 -920 1000 -890 {lab=VSS}
C {lab_pin.sym} 1000 -890 0 0 {name=lo11 sig_type=std_logic lab=VSS}
C {sp_nand3.sym} 1000 50 0 0 {name=XNoutn}
N 900 10 870 10 {lab=on_n}
C {lab_pin.sym} 870 10 0 0 {name=lo12 sig_type=std_logic lab=on_n}
N 900 50 870 50 {lab=op_pb}
C {lab_pin.sym} 870 50 0 0 {name=lo13 sig_type=std_logic lab=op_pb}
N 900 90 870 90 {lab=holdnb}
C {lab_pin.sym} 870 90 0 0 {name=lo14 sig_type=std_logic lab=holdnb}
N 1100 50 1130 50 {lab=outn}
C {lab_pin.sym} 1130 50 0 1 {name=lo15 sig_type=std_logic lab=outn}
N 1000 -30 1000 -60 {lab=VDD}
C {lab_pin.sym} 1000 -60 0 0 {name=lo16 sig_type=std_logic lab=VDD}
N 1000 130 1000 160 {lab=VSS}
C {lab_pin.sym} 1000 160 0 0 {name=lo17 sig_type=std_logic lab=VSS}
C {sp_nand2.sym} 1000 -750 0 0 {name=XNholdn}
N 900 -790 870 -790 {lab=outn}
C {lab_pin.sym} 870 -790 0 0 {name=lo18 sig_type=std_logic lab=outn}
N 900 -710 870 -710 {lab=clk}
C {lab_pin.sym} 870 -710 0 0 {name=lo19 sig_type=std_logic lab=clk}
N 1100 -750 1130 -750 {lab=holdnb}
C {lab_pin.sym} 1130 -750 0 1 {name=lo20 sig_type=std_logic lab=holdnb}
N 1000 -830 1000 -860 {lab=VDD}
C {lab_pin.sym} 1000 -860 0 0 {name=lo21 sig_type=std_logic lab=VDD}
N 1000 -670 1000 -640 {lab=VSS}
C {lab_pin.sym} 1000 -640 0 0 {name=lo22 sig_type=std_logic lab=VSS}
C {sp_inv.sym} 400 650 0 0 {name=XIdoneb2}
N 300 650 270 650 {lab=done}
C {lab_pin.sym} 270 650 0 0 {name=lo23 sig_type=std_logic lab=done}
N 500 650 530 650 {lab=doneb2}
C {lab_pin.sym} 530 650 0 1 {name=lo24 sig_type=std_logic lab=doneb2}
N 400 590 400 560 {lab=VDD}
C {lab_pin.sym} 400 560 0 0 {name=lo25 sig_type=std_logic lab=VDD}
N 400 710 400 740 {lab=VSS}
C {lab_pin.sym} 400 740 0 0 {name=lo26 sig_type=std_logic lab=VSS}
C {sp_nand2.sym} 800 650 0 0 {name=XNpreset}
N 700 610 670 610 {lab=pen}
C {lab_pin.sym} 670 610 0 0 {name=lo27 sig_type=std_logic lab=pen}
N 700 690 670 690 {lab=doneb2}
C {lab_pin.sym} 670 690 0 0 {name=lo28 sig_type=std_logic lab=doneb2}
N 900 650 930 650 {lab=clkpb}
C {lab_pin.sym} 930 650 0 1 {name=lo29 sig_type=std_logic lab=clkpb}
N 800 570 800 540 {lab=VDD}
C {lab_pin.sym} 800 540 0 0 {name=lo30 sig_type=std_logic lab=VDD}
N 800 730 800 760 {lab=VSS}
C {lab_pin.sym} 800 760 0 0 {name=lo31 sig_type=std_logic lab=VSS}
