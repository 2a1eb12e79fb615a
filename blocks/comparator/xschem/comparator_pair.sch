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
N -300 250 -270 250 {lab=clkpb}
C {lab_pin.sym} -270 250 0 1 {name=l47 sig_type=std_logic lab=clkpb}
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
C {sp_nand2.sym} 1000 -250 0 0 {name=XNoutp}
N 900 -290 870 -290 {lab=on_p}
C {lab_pin.sym} 870 -290 0 0 {name=l102 sig_type=std_logic lab=on_p}
N 900 -210 870 -210 {lab=op_nb}
C {lab_pin.sym} 870 -210 0 0 {name=l104 sig_type=std_logic lab=op_nb}
N 1100 -250 1130 -250 {lab=outp}
C {lab_pin.sym} 1130 -250 0 1 {name=l106 sig_type=std_logic lab=outp}
N 1000 -330 1000 -360 {lab=VDD}
C {lab_pin.sym} 1000 -360 0 0 {name=l108 sig_type=std_logic lab=VDD}
N 1000 -170 1000 -140 {lab=VSS}
C {lab_pin.sym} 1000 -140 0 0 {name=l110 sig_type=std_logic lab=VSS}
C {sp_nand2.sym} 1000 50 0 0 {name=XNoutn}
N 900 10 870 10 {lab=on_n}
C {lab_pin.sym} 870 10 0 0 {name=l113 sig_type=std_logic lab=on_n}
N 900 90 870 90 {lab=op_pb}
C {lab_pin.sym} 870 90 0 0 {name=l115 sig_type=std_logic lab=op_pb}
N 1100 50 1130 50 {lab=outn}
C {lab_pin.sym} 1130 50 0 1 {name=l117 sig_type=std_logic lab=outn}
N 1000 -30 1000 -60 {lab=VDD}
C {lab_pin.sym} 1000 -60 0 0 {name=l119 sig_type=std_logic lab=VDD}
N 1000 130 1000 160 {lab=VSS}
C {lab_pin.sym} 1000 160 0 0 {name=l121 sig_type=std_logic lab=VSS}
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
