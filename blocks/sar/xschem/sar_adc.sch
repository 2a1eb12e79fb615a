v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {sar_adc: the converter's top cell (slope-pair, issue 15): the comparator pair, the DAC with its sample-and-hold, and the SAR logic.} -1200 -1150 0 0 0.3 0.3 {}
T {vdac -> the pair's inp, vhold -> inn: outp = vdac - vhold above the half's offset = the input at or above the trial level (blocks/dac/README.md).} -1200 -1122 0 0 0.3 0.3 {}
T {The logic (blocks/sar_logic) is a symbol: its simulation view is the RTL under ngspice's d_cosim (the bench defines it), its LVS view the routed netlist.} -1200 -1094 0 0 0.3 0.3 {}
T {The step clock comes in on clk (an oscillator of the project's own is a later deliverable). Every net the logic drives is one of its flops' outputs.} -1200 -1066 0 0 0.3 0.3 {}
C {ipin.sym} -1200 -980 0 0 {name=p0 lab=vin}
C {ipin.sym} -1200 -950 0 0 {name=p1 lab=clk}
C {ipin.sym} -1200 -920 0 0 {name=p2 lab=rst_n}
C {ipin.sym} -1200 -890 0 0 {name=p3 lab=start}
C {ipin.sym} -1200 -860 0 0 {name=p4 lab=kind}
C {ipin.sym} -1200 -830 0 0 {name=p5 lab=skip_en}
C {ipin.sym} -1200 -800 0 0 {name=p6 lab=cal_req}
C {opin.sym} -1200 -770 0 0 {name=p7 lab=code7}
C {opin.sym} -1200 -740 0 0 {name=p8 lab=code6}
C {opin.sym} -1200 -710 0 0 {name=p9 lab=code5}
C {opin.sym} -1200 -680 0 0 {name=p10 lab=code4}
C {opin.sym} -1200 -650 0 0 {name=p11 lab=code3}
C {opin.sym} -1200 -620 0 0 {name=p12 lab=code2}
C {opin.sym} -1200 -590 0 0 {name=p13 lab=code1}
C {opin.sym} -1200 -560 0 0 {name=p14 lab=code0}
C {opin.sym} -1200 -530 0 0 {name=p15 lab=valid}
C {opin.sym} -1200 -500 0 0 {name=p16 lab=busy}
C {opin.sym} -1200 -470 0 0 {name=p17 lab=cal_busy}
C {opin.sym} -1200 -440 0 0 {name=p18 lab=clk_req}
C {iopin.sym} -1200 -410 0 0 {name=p19 lab=VDD}
C {iopin.sym} -1200 -380 0 0 {name=p20 lab=VSS}
C {sar_logic.sym} -500 -200 0 0 {name=XLOGIC}
N -500.0 -620.0 -500.0 -650.0 {lab=VDD}
C {lab_pin.sym} -500.0 -650.0 3 1 {name=l1 sig_type=std_logic lab=VDD}
N -500.0 220.0 -500.0 250.0 {lab=VSS}
C {lab_pin.sym} -500.0 250.0 3 0 {name=l2 sig_type=std_logic lab=VSS}
N -620.0 -580.0 -650.0 -580.0 {lab=clk}
C {lab_pin.sym} -650.0 -580.0 0 0 {name=l3 sig_type=std_logic lab=clk}
N -620.0 -560.0 -650.0 -560.0 {lab=rst_n}
C {lab_pin.sym} -650.0 -560.0 0 0 {name=l4 sig_type=std_logic lab=rst_n}
N -620.0 -540.0 -650.0 -540.0 {lab=start}
C {lab_pin.sym} -650.0 -540.0 0 0 {name=l5 sig_type=std_logic lab=start}
N -620.0 -520.0 -650.0 -520.0 {lab=kind}
C {lab_pin.sym} -650.0 -520.0 0 0 {name=l6 sig_type=std_logic lab=kind}
N -620.0 -500.0 -650.0 -500.0 {lab=skip_en}
C {lab_pin.sym} -650.0 -500.0 0 0 {name=l7 sig_type=std_logic lab=skip_en}
N -620.0 -480.0 -650.0 -480.0 {lab=cal_req}
C {lab_pin.sym} -650.0 -480.0 0 0 {name=l8 sig_type=std_logic lab=cal_req}
N -620.0 -460.0 -650.0 -460.0 {lab=outp}
C {lab_pin.sym} -650.0 -460.0 0 0 {name=l9 sig_type=std_logic lab=outp}
N -620.0 -440.0 -650.0 -440.0 {lab=outn}
C {lab_pin.sym} -650.0 -440.0 0 0 {name=l10 sig_type=std_logic lab=outn}
N -620.0 -420.0 -650.0 -420.0 {lab=done}
C {lab_pin.sym} -650.0 -420.0 0 0 {name=l11 sig_type=std_logic lab=done}
N -380.0 -580.0 -350.0 -580.0 {lab=cmp_clk}
C {lab_pin.sym} -350.0 -580.0 0 1 {name=l12 sig_type=std_logic lab=cmp_clk}
N -380.0 -560.0 -350.0 -560.0 {lab=sel}
C {lab_pin.sym} -350.0 -560.0 0 1 {name=l13 sig_type=std_logic lab=sel}
N -380.0 -540.0 -350.0 -540.0 {lab=dac_d7}
C {lab_pin.sym} -350.0 -540.0 0 1 {name=l14 sig_type=std_logic lab=dac_d7}
N -380.0 -520.0 -350.0 -520.0 {lab=dac_d6}
C {lab_pin.sym} -350.0 -520.0 0 1 {name=l15 sig_type=std_logic lab=dac_d6}
N -380.0 -500.0 -350.0 -500.0 {lab=dac_d5}
C {lab_pin.sym} -350.0 -500.0 0 1 {name=l16 sig_type=std_logic lab=dac_d5}
N -380.0 -480.0 -350.0 -480.0 {lab=dac_d4}
C {lab_pin.sym} -350.0 -480.0 0 1 {name=l17 sig_type=std_logic lab=dac_d4}
N -380.0 -460.0 -350.0 -460.0 {lab=dac_d3}
C {lab_pin.sym} -350.0 -460.0 0 1 {name=l18 sig_type=std_logic lab=dac_d3}
N -380.0 -440.0 -350.0 -440.0 {lab=dac_d2}
C {lab_pin.sym} -350.0 -440.0 0 1 {name=l19 sig_type=std_logic lab=dac_d2}
N -380.0 -420.0 -350.0 -420.0 {lab=dac_d1}
C {lab_pin.sym} -350.0 -420.0 0 1 {name=l20 sig_type=std_logic lab=dac_d1}
N -380.0 -400.0 -350.0 -400.0 {lab=dac_d0}
C {lab_pin.sym} -350.0 -400.0 0 1 {name=l21 sig_type=std_logic lab=dac_d0}
N -380.0 -380.0 -350.0 -380.0 {lab=dac_rst}
C {lab_pin.sym} -350.0 -380.0 0 1 {name=l22 sig_type=std_logic lab=dac_rst}
N -380.0 -360.0 -350.0 -360.0 {lab=dac_trk}
C {lab_pin.sym} -350.0 -360.0 0 1 {name=l23 sig_type=std_logic lab=dac_trk}
N -380.0 -340.0 -350.0 -340.0 {lab=dac_hold}
C {lab_pin.sym} -350.0 -340.0 0 1 {name=l24 sig_type=std_logic lab=dac_hold}
N -380.0 -320.0 -350.0 -320.0 {lab=dac_cal}
C {lab_pin.sym} -350.0 -320.0 0 1 {name=l25 sig_type=std_logic lab=dac_cal}
N -380.0 -300.0 -350.0 -300.0 {lab=trim_n5}
C {lab_pin.sym} -350.0 -300.0 0 1 {name=l26 sig_type=std_logic lab=trim_n5}
N -380.0 -280.0 -350.0 -280.0 {lab=trim_n4}
C {lab_pin.sym} -350.0 -280.0 0 1 {name=l27 sig_type=std_logic lab=trim_n4}
N -380.0 -260.0 -350.0 -260.0 {lab=trim_n3}
C {lab_pin.sym} -350.0 -260.0 0 1 {name=l28 sig_type=std_logic lab=trim_n3}
N -380.0 -240.0 -350.0 -240.0 {lab=trim_n2}
C {lab_pin.sym} -350.0 -240.0 0 1 {name=l29 sig_type=std_logic lab=trim_n2}
N -380.0 -220.0 -350.0 -220.0 {lab=trim_n1}
C {lab_pin.sym} -350.0 -220.0 0 1 {name=l30 sig_type=std_logic lab=trim_n1}
N -380.0 -200.0 -350.0 -200.0 {lab=trim_n0}
C {lab_pin.sym} -350.0 -200.0 0 1 {name=l31 sig_type=std_logic lab=trim_n0}
N -380.0 -180.0 -350.0 -180.0 {lab=trim_p5}
C {lab_pin.sym} -350.0 -180.0 0 1 {name=l32 sig_type=std_logic lab=trim_p5}
N -380.0 -160.0 -350.0 -160.0 {lab=trim_p4}
C {lab_pin.sym} -350.0 -160.0 0 1 {name=l33 sig_type=std_logic lab=trim_p4}
N -380.0 -140.0 -350.0 -140.0 {lab=trim_p3}
C {lab_pin.sym} -350.0 -140.0 0 1 {name=l34 sig_type=std_logic lab=trim_p3}
N -380.0 -120.0 -350.0 -120.0 {lab=trim_p2}
C {lab_pin.sym} -350.0 -120.0 0 1 {name=l35 sig_type=std_logic lab=trim_p2}
N -380.0 -100.0 -350.0 -100.0 {lab=trim_p1}
C {lab_pin.sym} -350.0 -100.0 0 1 {name=l36 sig_type=std_logic lab=trim_p1}
N -380.0 -80.0 -350.0 -80.0 {lab=trim_p0}
C {lab_pin.sym} -350.0 -80.0 0 1 {name=l37 sig_type=std_logic lab=trim_p0}
N -380.0 -60.0 -350.0 -60.0 {lab=code7}
C {lab_pin.sym} -350.0 -60.0 0 1 {name=l38 sig_type=std_logic lab=code7}
N -380.0 -40.0 -350.0 -40.0 {lab=code6}
C {lab_pin.sym} -350.0 -40.0 0 1 {name=l39 sig_type=std_logic lab=code6}
N -380.0 -20.0 -350.0 -20.0 {lab=code5}
C {lab_pin.sym} -350.0 -20.0 0 1 {name=l40 sig_type=std_logic lab=code5}
N -380.0 0.0 -350.0 0.0 {lab=code4}
C {lab_pin.sym} -350.0 0.0 0 1 {name=l41 sig_type=std_logic lab=code4}
N -380.0 20.0 -350.0 20.0 {lab=code3}
C {lab_pin.sym} -350.0 20.0 0 1 {name=l42 sig_type=std_logic lab=code3}
N -380.0 40.0 -350.0 40.0 {lab=code2}
C {lab_pin.sym} -350.0 40.0 0 1 {name=l43 sig_type=std_logic lab=code2}
N -380.0 60.0 -350.0 60.0 {lab=code1}
C {lab_pin.sym} -350.0 60.0 0 1 {name=l44 sig_type=std_logic lab=code1}
N -380.0 80.0 -350.0 80.0 {lab=code0}
C {lab_pin.sym} -350.0 80.0 0 1 {name=l45 sig_type=std_logic lab=code0}
N -380.0 100.0 -350.0 100.0 {lab=valid}
C {lab_pin.sym} -350.0 100.0 0 1 {name=l46 sig_type=std_logic lab=valid}
N -380.0 120.0 -350.0 120.0 {lab=busy}
C {lab_pin.sym} -350.0 120.0 0 1 {name=l47 sig_type=std_logic lab=busy}
N -380.0 140.0 -350.0 140.0 {lab=cal_busy}
C {lab_pin.sym} -350.0 140.0 0 1 {name=l48 sig_type=std_logic lab=cal_busy}
N -380.0 160.0 -350.0 160.0 {lab=clk_req}
C {lab_pin.sym} -350.0 160.0 0 1 {name=l49 sig_type=std_logic lab=clk_req}
C {comparator_pair.sym} 400 -600 0 0 {name=XCMP}
N 400.0 -720.0 400.0 -750.0 {lab=VDD}
C {lab_pin.sym} 400.0 -750.0 3 1 {name=l50 sig_type=std_logic lab=VDD}
N 400.0 -480.0 400.0 -450.0 {lab=VSS}
C {lab_pin.sym} 400.0 -450.0 3 0 {name=l51 sig_type=std_logic lab=VSS}
N 260.0 -680.0 230.0 -680.0 {lab=vdac}
C {lab_pin.sym} 230.0 -680.0 0 0 {name=l52 sig_type=std_logic lab=vdac}
N 260.0 -627.0 230.0 -627.0 {lab=vhold}
C {lab_pin.sym} 230.0 -627.0 0 0 {name=l53 sig_type=std_logic lab=vhold}
N 260.0 -574.0 230.0 -574.0 {lab=cmp_clk}
C {lab_pin.sym} 230.0 -574.0 0 0 {name=l54 sig_type=std_logic lab=cmp_clk}
N 260.0 -520.0 230.0 -520.0 {lab=sel}
C {lab_pin.sym} 230.0 -520.0 0 0 {name=l55 sig_type=std_logic lab=sel}
N 540.0 -680.0 570.0 -680.0 {lab=outp}
C {lab_pin.sym} 570.0 -680.0 0 1 {name=l56 sig_type=std_logic lab=outp}
N 540.0 -600.0 570.0 -600.0 {lab=outn}
C {lab_pin.sym} 570.0 -600.0 0 1 {name=l57 sig_type=std_logic lab=outn}
N 540.0 -520.0 570.0 -520.0 {lab=done}
C {lab_pin.sym} 570.0 -520.0 0 1 {name=l58 sig_type=std_logic lab=done}
N 290.0 -480.0 290.0 -450.0 {lab=trim_n0}
C {lab_pin.sym} 290.0 -450.0 3 0 {name=l59 sig_type=std_logic lab=trim_n0}
N 305.0 -480.0 305.0 -450.0 {lab=trim_n1}
C {lab_pin.sym} 305.0 -450.0 3 0 {name=l60 sig_type=std_logic lab=trim_n1}
N 320.0 -480.0 320.0 -450.0 {lab=trim_n2}
C {lab_pin.sym} 320.0 -450.0 3 0 {name=l61 sig_type=std_logic lab=trim_n2}
N 335.0 -480.0 335.0 -450.0 {lab=trim_n3}
C {lab_pin.sym} 335.0 -450.0 3 0 {name=l62 sig_type=std_logic lab=trim_n3}
N 350.0 -480.0 350.0 -450.0 {lab=trim_n4}
C {lab_pin.sym} 350.0 -450.0 3 0 {name=l63 sig_type=std_logic lab=trim_n4}
N 365.0 -480.0 365.0 -450.0 {lab=trim_n5}
C {lab_pin.sym} 365.0 -450.0 3 0 {name=l64 sig_type=std_logic lab=trim_n5}
N 435.0 -480.0 435.0 -450.0 {lab=trim_p0}
C {lab_pin.sym} 435.0 -450.0 3 0 {name=l65 sig_type=std_logic lab=trim_p0}
N 450.0 -480.0 450.0 -450.0 {lab=trim_p1}
C {lab_pin.sym} 450.0 -450.0 3 0 {name=l66 sig_type=std_logic lab=trim_p1}
N 465.0 -480.0 465.0 -450.0 {lab=trim_p2}
C {lab_pin.sym} 465.0 -450.0 3 0 {name=l67 sig_type=std_logic lab=trim_p2}
N 480.0 -480.0 480.0 -450.0 {lab=trim_p3}
C {lab_pin.sym} 480.0 -450.0 3 0 {name=l68 sig_type=std_logic lab=trim_p3}
N 495.0 -480.0 495.0 -450.0 {lab=trim_p4}
C {lab_pin.sym} 495.0 -450.0 3 0 {name=l69 sig_type=std_logic lab=trim_p4}
N 510.0 -480.0 510.0 -450.0 {lab=trim_p5}
C {lab_pin.sym} 510.0 -450.0 3 0 {name=l70 sig_type=std_logic lab=trim_p5}
C {dac_sh.sym} 400 200 0 0 {name=XDAC}
N 400.0 -100.0 400.0 -130.0 {lab=VDD}
C {lab_pin.sym} 400.0 -130.0 3 1 {name=l71 sig_type=std_logic lab=VDD}
N 400.0 500.0 400.0 530.0 {lab=VSS}
C {lab_pin.sym} 400.0 530.0 3 0 {name=l72 sig_type=std_logic lab=VSS}
N 300.0 -40.0 270.0 -40.0 {lab=vin}
C {lab_pin.sym} 270.0 -40.0 0 0 {name=l73 sig_type=std_logic lab=vin}
N 300.0 0.0 270.0 0.0 {lab=dac_d0}
C {lab_pin.sym} 270.0 0.0 0 0 {name=l74 sig_type=std_logic lab=dac_d0}
N 300.0 40.0 270.0 40.0 {lab=dac_d1}
C {lab_pin.sym} 270.0 40.0 0 0 {name=l75 sig_type=std_logic lab=dac_d1}
N 300.0 80.0 270.0 80.0 {lab=dac_d2}
C {lab_pin.sym} 270.0 80.0 0 0 {name=l76 sig_type=std_logic lab=dac_d2}
N 300.0 120.0 270.0 120.0 {lab=dac_d3}
C {lab_pin.sym} 270.0 120.0 0 0 {name=l77 sig_type=std_logic lab=dac_d3}
N 300.0 160.0 270.0 160.0 {lab=dac_d4}
C {lab_pin.sym} 270.0 160.0 0 0 {name=l78 sig_type=std_logic lab=dac_d4}
N 300.0 200.0 270.0 200.0 {lab=dac_d5}
C {lab_pin.sym} 270.0 200.0 0 0 {name=l79 sig_type=std_logic lab=dac_d5}
N 300.0 240.0 270.0 240.0 {lab=dac_d6}
C {lab_pin.sym} 270.0 240.0 0 0 {name=l80 sig_type=std_logic lab=dac_d6}
N 300.0 280.0 270.0 280.0 {lab=dac_d7}
C {lab_pin.sym} 270.0 280.0 0 0 {name=l81 sig_type=std_logic lab=dac_d7}
N 300.0 320.0 270.0 320.0 {lab=dac_rst}
C {lab_pin.sym} 270.0 320.0 0 0 {name=l82 sig_type=std_logic lab=dac_rst}
N 300.0 360.0 270.0 360.0 {lab=dac_trk}
C {lab_pin.sym} 270.0 360.0 0 0 {name=l83 sig_type=std_logic lab=dac_trk}
N 300.0 400.0 270.0 400.0 {lab=dac_hold}
C {lab_pin.sym} 270.0 400.0 0 0 {name=l84 sig_type=std_logic lab=dac_hold}
N 300.0 440.0 270.0 440.0 {lab=dac_cal}
C {lab_pin.sym} 270.0 440.0 0 0 {name=l85 sig_type=std_logic lab=dac_cal}
N 500.0 -40.0 530.0 -40.0 {lab=vdac}
C {lab_pin.sym} 530.0 -40.0 0 1 {name=l86 sig_type=std_logic lab=vdac}
N 500.0 0.0 530.0 0.0 {lab=vhold}
C {lab_pin.sym} 530.0 0.0 0 1 {name=l87 sig_type=std_logic lab=vhold}
