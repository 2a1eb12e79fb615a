v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {comparator_pair: input capacitance bench (slope-pair; run by CACE and by slope_pair.benches.comparator_trim)} -1300 -900 0 0 0.4 0.4 {}
T {Nominal devices, trims at code 32. For each common mode (vcm_fractions x VDD) and each half (sel 1, 0):} -1300 -865 0 0 0.3 0.3 {}
T {(ii) first, a transient at the SAR clock (+vdecide in cycles 0, 1, -vdecide in cycle 2): in each phase of cycles 1, 2 inp} -1300 -837 0 0 0.3 0.3 {}
T {steps up by dstep at t_first and back at t_first + t_gap, inn at + 2 t_gap and + 3 t_gap; C = the charge drawn from the} -1300 -809 0 0 0.3 0.3 {}
T {input's source from t_before before to t_after after a step, less the same window of a run without steps, / dstep;} -1300 -781 0 0 0.3 0.3 {}
T {(i) AC at the operating point, C = Im(I) / (2 pi f V), one input driven, the other held: st 0 clock low (reset); st 1 clock} -1300 -753 0 0 0.3 0.3 {}
T {high, inp = inn (the balanced point: outputs held, latch nodes started at nodeset_mid x VDD); st 2 / 3 clock high, inp - inn} -1300 -725 0 0 0.3 0.3 {}
T {= +- vdecide, started from the decision the transient reached in that phase (outputs held low where it reached none);} -1300 -697 0 0 0.3 0.3 {}
T {(iii) from the balanced point, a common-mode step dstep_cm (gear), less a run without it: C_cm = Cpp + Cpn of (i).} -1300 -669 0 0 0.3 0.3 {}
T {Writes CACE\{filename\}_CACE\{N\}.data (largest C by AC, by the transient) and _ac, _tran, _cm (.data) in CACE\{simpath\}.} -1300 -641 0 0 0.3 0.3 {}
T {supplies, common mode and its step (amplitude set by the script)} -1300 -580 0 0 0.3 0.3 {}
C {vsource.sym} -1280 -450 0 0 {name=Vdd value="\{vdd\}" savecurrent=false}
C {lab_pin.sym} -1280 -480 0 0 {name=l_vdd_1280_480 sig_type=std_logic lab=vdd}
C {gnd.sym} -1280 -420 0 0 {name=gVddm lab=GND}
C {vsource.sym} -1160 -450 0 0 {name=Vss value="0" savecurrent=false}
C {lab_pin.sym} -1160 -480 0 0 {name=l_vss_1160_480 sig_type=std_logic lab=vss}
C {gnd.sym} -1160 -420 0 0 {name=gVssm lab=GND}
C {vsource.sym} -1040 -450 0 0 {name=Vcm value="0" savecurrent=false}
C {lab_pin.sym} -1040 -480 0 0 {name=l_cm0_1040_480 sig_type=std_logic lab=cm0}
C {gnd.sym} -1040 -420 0 0 {name=gVcmm lab=GND}
C {vsource.sym} -920 -450 0 0 {name=Vcms value="pulse(0 0 \{tph/5\} \{tstep\} \{tstep\} \{tph/5-tstep\} \{tph\})" savecurrent=false}
C {lab_pin.sym} -920 -480 0 0 {name=l_cm_920_480 sig_type=std_logic lab=cm}
C {lab_pin.sym} -920 -420 0 0 {name=l_cm0_920_420 sig_type=std_logic lab=cm0}
T {inp = cm + half the differential (set by the script) + the flip in cycle 2 + the steps (amplitude set by the script) + AC} -1300 -320 0 0 0.3 0.3 {}
C {vsource.sym} -1280 -180 0 0 {name=Vdp0 value="0" savecurrent=false}
C {lab_pin.sym} -1280 -210 0 0 {name=l_ip1_1280_210 sig_type=std_logic lab=ip1}
C {lab_pin.sym} -1280 -150 0 0 {name=l_cm_1280_150 sig_type=std_logic lab=cm}
C {vsource.sym} -1160 -180 0 0 {name=Vdp1 value="pwl(0 0 \{2*tper\} 0 \{2*tper+tedge\} \{-vdec\})" savecurrent=false}
C {lab_pin.sym} -1160 -210 0 0 {name=l_ip2_1160_210 sig_type=std_logic lab=ip2}
C {lab_pin.sym} -1160 -150 0 0 {name=l_ip1_1160_150 sig_type=std_logic lab=ip1}
C {vsource.sym} -1040 -180 0 0 {name=Vstp value="pulse(0 0 \{tfirst\} \{tstep\} \{tstep\} \{tgap-tstep\} \{tph\}) ac 0" savecurrent=false}
C {lab_pin.sym} -1040 -210 0 0 {name=l_inp_1040_210 sig_type=std_logic lab=inp}
C {lab_pin.sym} -1040 -150 0 0 {name=l_ip2_1040_150 sig_type=std_logic lab=ip2}
T {inn = cm - half the differential - the flip in cycle 2 + the steps (3/5 and 4/5 of each phase)} -1300 0 0 0 0.3 0.3 {}
C {vsource.sym} -1280 130 0 0 {name=Vdn0 value="0" savecurrent=false}
C {lab_pin.sym} -1280 100 0 0 {name=l_in1_1280_100 sig_type=std_logic lab=in1}
C {lab_pin.sym} -1280 160 0 0 {name=l_cm_1280_160 sig_type=std_logic lab=cm}
C {vsource.sym} -1160 130 0 0 {name=Vdn1 value="pwl(0 0 \{2*tper\} 0 \{2*tper+tedge\} \{vdec\})" savecurrent=false}
C {lab_pin.sym} -1160 100 0 0 {name=l_in2_1160_100 sig_type=std_logic lab=in2}
C {lab_pin.sym} -1160 160 0 0 {name=l_in1_1160_160 sig_type=std_logic lab=in1}
C {vsource.sym} -1040 130 0 0 {name=Vstn value="pulse(0 0 \{tfirst+2*tgap\} \{tstep\} \{tstep\} \{tgap-tstep\} \{tph\}) ac 0" savecurrent=false}
C {lab_pin.sym} -1040 100 0 0 {name=l_inn_1040_100 sig_type=std_logic lab=inn}
C {lab_pin.sym} -1040 160 0 0 {name=l_in2_1040_160 sig_type=std_logic lab=in2}
T {charge meters: a copy of each input's source current into cmeter (its voltage x cmeter = the charge the DUT drew;} -900 -320 0 0 0.3 0.3 {}
T {integrated by the simulator's own method at every step, so a step's first, backward-Euler time step counts right)} -900 -295 0 0 0.3 0.3 {}
C {cccs.sym} -760 -180 0 0 {name=Fmp vnam=Vstp value=1}
C {lab_pin.sym} -760 -210 0 0 {name=l_qmp_760_210 sig_type=std_logic lab=qmp}
C {gnd.sym} -760 -150 0 0 {name=gFmpm lab=GND}
C {capa.sym} -640 -180 0 0 {name=Cmp m=1 value=\{cmeter\}}
C {lab_pin.sym} -640 -210 0 0 {name=l_qmp_640_210 sig_type=std_logic lab=qmp}
C {gnd.sym} -640 -150 0 0 {name=gCmpm lab=GND}
C {res.sym} -520 -180 0 0 {name=Rmp value=1e12 m=1}
C {lab_pin.sym} -520 -210 0 0 {name=l_qmp_520_210 sig_type=std_logic lab=qmp}
C {gnd.sym} -520 -150 0 0 {name=gRmpm lab=GND}
C {cccs.sym} -760 130 0 0 {name=Fmn vnam=Vstn value=1}
C {lab_pin.sym} -760 100 0 0 {name=l_qmn_760_100 sig_type=std_logic lab=qmn}
C {gnd.sym} -760 160 0 0 {name=gFmnm lab=GND}
C {capa.sym} -640 130 0 0 {name=Cmn m=1 value=\{cmeter\}}
C {lab_pin.sym} -640 100 0 0 {name=l_qmn_640_100 sig_type=std_logic lab=qmn}
C {gnd.sym} -640 160 0 0 {name=gCmnm lab=GND}
C {res.sym} -520 130 0 0 {name=Rmn value=1e12 m=1}
C {lab_pin.sym} -520 100 0 0 {name=l_qmn_520_100 sig_type=std_logic lab=qmn}
C {gnd.sym} -520 160 0 0 {name=gRmnm lab=GND}
T {clock (low = reset; clk_hold = VDD holds it high for the AC) and half select (1 = nFET half)} -1300 260 0 0 0.3 0.3 {}
C {vsource.sym} -1280 400 0 0 {name=Vclk value="pulse(0 \{vdd\} \{tlow\} \{tedge\} \{tedge\} \{thigh-tedge\} \{tper\})" savecurrent=false}
C {lab_pin.sym} -1280 370 0 0 {name=l_ck0_1280_370 sig_type=std_logic lab=ck0}
C {gnd.sym} -1280 430 0 0 {name=gVclkm lab=GND}
C {vsource.sym} -1160 400 0 0 {name=Vclkh value="0" savecurrent=false}
C {lab_pin.sym} -1160 370 0 0 {name=l_clk_1160_370 sig_type=std_logic lab=clk}
C {lab_pin.sym} -1160 430 0 0 {name=l_ck0_1160_430 sig_type=std_logic lab=ck0}
C {vsource.sym} -1040 400 0 0 {name=Vsel value="0" savecurrent=false}
C {lab_pin.sym} -1040 370 0 0 {name=l_sel_1040_370 sig_type=std_logic lab=sel}
C {gnd.sym} -1040 430 0 0 {name=gVselm lab=GND}
T {trim codes: both halves at 32 (untrimmed)} -1300 560 0 0 0.3 0.3 {}
C {vsource.sym} -1280 700 0 0 {name=Vtn0 value="0" savecurrent=false}
C {lab_pin.sym} -1280 670 0 0 {name=l_tn0_1280_670 sig_type=std_logic lab=tn0}
C {gnd.sym} -1280 730 0 0 {name=gVtn0m lab=GND}
C {vsource.sym} -1160 700 0 0 {name=Vtn1 value="0" savecurrent=false}
C {lab_pin.sym} -1160 670 0 0 {name=l_tn1_1160_670 sig_type=std_logic lab=tn1}
C {gnd.sym} -1160 730 0 0 {name=gVtn1m lab=GND}
C {vsource.sym} -1040 700 0 0 {name=Vtn2 value="0" savecurrent=false}
C {lab_pin.sym} -1040 670 0 0 {name=l_tn2_1040_670 sig_type=std_logic lab=tn2}
C {gnd.sym} -1040 730 0 0 {name=gVtn2m lab=GND}
C {vsource.sym} -920 700 0 0 {name=Vtn3 value="0" savecurrent=false}
C {lab_pin.sym} -920 670 0 0 {name=l_tn3_920_670 sig_type=std_logic lab=tn3}
C {gnd.sym} -920 730 0 0 {name=gVtn3m lab=GND}
C {vsource.sym} -800 700 0 0 {name=Vtn4 value="0" savecurrent=false}
C {lab_pin.sym} -800 670 0 0 {name=l_tn4_800_670 sig_type=std_logic lab=tn4}
C {gnd.sym} -800 730 0 0 {name=gVtn4m lab=GND}
C {vsource.sym} -680 700 0 0 {name=Vtn5 value="\{vdd\}" savecurrent=false}
C {lab_pin.sym} -680 670 0 0 {name=l_tn5_680_670 sig_type=std_logic lab=tn5}
C {gnd.sym} -680 730 0 0 {name=gVtn5m lab=GND}
C {vsource.sym} -1280 880 0 0 {name=Vtp0 value="0" savecurrent=false}
C {lab_pin.sym} -1280 850 0 0 {name=l_tp0_1280_850 sig_type=std_logic lab=tp0}
C {gnd.sym} -1280 910 0 0 {name=gVtp0m lab=GND}
C {vsource.sym} -1160 880 0 0 {name=Vtp1 value="0" savecurrent=false}
C {lab_pin.sym} -1160 850 0 0 {name=l_tp1_1160_850 sig_type=std_logic lab=tp1}
C {gnd.sym} -1160 910 0 0 {name=gVtp1m lab=GND}
C {vsource.sym} -1040 880 0 0 {name=Vtp2 value="0" savecurrent=false}
C {lab_pin.sym} -1040 850 0 0 {name=l_tp2_1040_850 sig_type=std_logic lab=tp2}
C {gnd.sym} -1040 910 0 0 {name=gVtp2m lab=GND}
C {vsource.sym} -920 880 0 0 {name=Vtp3 value="0" savecurrent=false}
C {lab_pin.sym} -920 850 0 0 {name=l_tp3_920_850 sig_type=std_logic lab=tp3}
C {gnd.sym} -920 910 0 0 {name=gVtp3m lab=GND}
C {vsource.sym} -800 880 0 0 {name=Vtp4 value="0" savecurrent=false}
C {lab_pin.sym} -800 850 0 0 {name=l_tp4_800_850 sig_type=std_logic lab=tp4}
C {gnd.sym} -800 910 0 0 {name=gVtp4m lab=GND}
C {vsource.sym} -680 880 0 0 {name=Vtp5 value="\{vdd\}" savecurrent=false}
C {lab_pin.sym} -680 850 0 0 {name=l_tp5_680_850 sig_type=std_logic lab=tp5}
C {gnd.sym} -680 910 0 0 {name=gVtp5m lab=GND}
T {output loads (the SAR logic inputs)} 260 -440 0 0 0.3 0.3 {}
C {capa.sym} 300 -300 0 0 {name=Coutp m=1 value=CACE\{cload\}}
C {lab_pin.sym} 300 -330 0 0 {name=l_outp_300_330 sig_type=std_logic lab=outp}
C {gnd.sym} 300 -270 0 0 {name=gCoutp lab=GND}
C {capa.sym} 400 -300 0 0 {name=Coutn m=1 value=CACE\{cload\}}
C {lab_pin.sym} 400 -330 0 0 {name=l_outn_400_330 sig_type=std_logic lab=outn}
C {gnd.sym} 400 -270 0 0 {name=gCoutn lab=GND}
C {capa.sym} 500 -300 0 0 {name=Cdone m=1 value=CACE\{cload\}}
C {lab_pin.sym} 500 -330 0 0 {name=l_done_500_330 sig_type=std_logic lab=done}
C {gnd.sym} 500 -270 0 0 {name=gCdone lab=GND}
T {output holds: r_hold to ground while the clock is held high at the balanced point and in the phases the transient} 260 -200 0 0 0.3 0.3 {}
T {did not decide (the outputs are low in the state meant: a hold carries no current); 1e15 ohm otherwise} 260 -175 0 0 0.3 0.3 {}
C {res.sym} 300 -80 0 0 {name=Rholdp value=1e15 m=1}
C {lab_pin.sym} 300 -110 0 0 {name=l_outp_300_110 sig_type=std_logic lab=outp}
C {gnd.sym} 300 -50 0 0 {name=gRholdp lab=GND}
C {res.sym} 400 -80 0 0 {name=Rholdn value=1e15 m=1}
C {lab_pin.sym} 400 -110 0 0 {name=l_outn_400_110 sig_type=std_logic lab=outn}
C {gnd.sym} 400 -50 0 0 {name=gRholdn lab=GND}
C {comparator_pair.sym} 0 0 0 0 {name=x1}
C {lab_pin.sym} 0 -120 0 0 {name=l_vdd_0_120 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 120 0 0 {name=l_vss_0_120 sig_type=std_logic lab=vss}
C {lab_pin.sym} -140 -80 0 0 {name=l_inp_140_80 sig_type=std_logic lab=inp}
C {lab_pin.sym} -140 -27 0 0 {name=l_inn_140_27 sig_type=std_logic lab=inn}
C {lab_pin.sym} -140 26 0 0 {name=l_clk_140_26 sig_type=std_logic lab=clk}
C {lab_pin.sym} -140 80 0 0 {name=l_sel_140_80 sig_type=std_logic lab=sel}
C {lab_pin.sym} 140 -80 0 1 {name=l_outp_140_80 sig_type=std_logic lab=outp}
C {lab_pin.sym} 140 0 0 1 {name=l_outn_140_0 sig_type=std_logic lab=outn}
C {lab_pin.sym} 140 80 0 1 {name=l_done_140_80 sig_type=std_logic lab=done}
C {lab_pin.sym} -110 120 3 0 {name=l_tn0_110_120 sig_type=std_logic lab=tn0}
C {lab_pin.sym} -95 120 3 0 {name=l_tn1_95_120 sig_type=std_logic lab=tn1}
C {lab_pin.sym} -80 120 3 0 {name=l_tn2_80_120 sig_type=std_logic lab=tn2}
C {lab_pin.sym} -65 120 3 0 {name=l_tn3_65_120 sig_type=std_logic lab=tn3}
C {lab_pin.sym} -50 120 3 0 {name=l_tn4_50_120 sig_type=std_logic lab=tn4}
C {lab_pin.sym} -35 120 3 0 {name=l_tn5_35_120 sig_type=std_logic lab=tn5}
C {lab_pin.sym} 35 120 3 0 {name=l_tp0_35_120 sig_type=std_logic lab=tp0}
C {lab_pin.sym} 50 120 3 0 {name=l_tp1_50_120 sig_type=std_logic lab=tp1}
C {lab_pin.sym} 65 120 3 0 {name=l_tp2_65_120 sig_type=std_logic lab=tp2}
C {lab_pin.sym} 80 120 3 0 {name=l_tp3_80_120 sig_type=std_logic lab=tp3}
C {lab_pin.sym} 95 120 3 0 {name=l_tp4_95_120 sig_type=std_logic lab=tp4}
C {lab_pin.sym} 110 120 3 0 {name=l_tp5_110_120 sig_type=std_logic lab=tp5}
C {code_shown.sym} 700 -700 0 0 {name=MODELS only_toplevel=false value="** models, DUT, corner and numerics
.lib CACE\{PDK_ROOT\}/CACE\{PDK\}/libs.tech/combined/sky130.lib.spice CACE\{corner\}
.include CACE\{DUT_path\}
.temp CACE\{temperature\}
.option reltol=CACE\{reltol\}
.param vdd=CACE\{vdd\} tlow=CACE\{t_reset\} thigh=CACE\{t_eval\} tedge=100p tper=\{tlow+thigh\}
.param tph=CACE\{t_reset\} dstep=CACE\{dstep\} tstep=CACE\{t_step\} vdec=CACE\{vdecide\} cmeter=10f
.param tfirst=CACE\{t_first\} tgap=CACE\{t_gap\}
** nodesets, one set a pass of the control section (alterparam, reset): the outputs and the latch nodes of both halves
** (x1.on_p, x1.on_n: the nFET half's; x1.op_p, x1.op_n: the pFET half's; the layout keeps these names). With the clock
** high the operating point is not unique (either decision, the balanced point, an output latch set both ways): the
** nodeset picks the solution and the AC lines carry the latch nodes, so the state reached is checked. The netlist's
** values are the reset levels: outputs low, the nFET half's latch nodes high, the pFET half's low
.param ns_outp=0 ns_outn=0 ns_onp=\{vdd\} ns_onn=\{vdd\} ns_opp=0 ns_opn=0
.nodeset v(outp)=\{ns_outp\} v(outn)=\{ns_outn\} v(x1.on_p)=\{ns_onp\} v(x1.on_n)=\{ns_onn\} v(x1.op_p)=\{ns_opp\} v(x1.op_n)=\{ns_opn\}
.save v(outp) v(outn) v(done) v(qmp) v(qmn) i(vstp) i(vstn) v(x1.op_p) v(x1.op_n) v(x1.on_p) v(x1.on_n)
"}
C {code_shown.sym} 700 -440 0 0 {name=CONTROL only_toplevel=false value=".control
* ---- the conditions again, as vectors (the same placeholders as the .param lines)
let vdd = CACE\{vdd\}
let half = vdd / 2
let tlow = CACE\{t_reset\}
let thigh = CACE\{t_eval\}
let tper = tlow + thigh
let tph = tlow
let tmax = CACE\{t_max_step\}
let dstep = CACE\{dstep\}
let tstep = CACE\{t_step\}
let tfirst = CACE\{t_first\}
let tgap = CACE\{t_gap\}
let vdec = CACE\{vdecide\}
let tbef = CACE\{t_before\}
let taft = CACE\{t_after\}
let fac = CACE\{f_ac\}
let tstop = 3 * tper
let dcm = CACE\{dstep_cm\}
let tcms = CACE\{t_cm_step\}
let tacmn = CACE\{t_cm_after_n\}
let tacmp = CACE\{t_cm_after_p\}
let tacm = tacmp
let tmaxcm = CACE\{t_cm_max_step\}
let tbcm = tstep
let tstopcm = 0
let rhold = CACE\{r_hold\}
let nsmid = CACE\{nodeset_mid\} * vdd
let roff = 1e15
let w = 2 * pi * fac
let cmeter = 10f
compose fl values CACE\{vcm_fractions\}
let nf = length(fl)
let cmaxt = 0
let cmaxa = 0
let jf = 0
let fv = 0
let h = 0
let c = 0
let ph = 0
let k = 0
let j = 0
let base = 0
let vcmv = 0
let vselv = 0
let vhp = 0
let vhn = 0
let vclk = 0
let t0 = 0
let t1 = 0
let qa = 0
let qb = 0
let st = 0
let sg = 0
let cpp = 0
let cnp = 0
let cnn = 0
let cpn = 0
let dp = 0
let dn = 0
let dd = 0
let lpp = 0
let lpn = 0
let lnp = 0
let lnn = 0
let ccp = 0
let ccn = 0
let pass = 0
let run = 0
let hold = 0
let ix = 0
let qs = vector(32)
let qz = vector(8)
let qt = vector(4)
let cs = vector(9)
let dl0 = 0
let dl1 = 0
let tx = 0
let pa = vector(7)
* did the transient decide in the evaluation phase of cycle c (1: +vdecide, 2: -vdecide)? index 4 jf + 2 h + c - 1
let dcd = vector(4 * nf)
echo > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}_tran.data
echo > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}_ac.data
echo > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}_cm.data
* ---- four passes, each with its own nodeset (the operating point of a clocked latch is not unique: the nodeset picks
* the solution, and the AC lines carry the latch nodes so that the state reached is checked, not assumed):
* pass 0, the netlist's nodeset (reset levels): the transient (ii), the reset state, and, outputs held low, the decided
* states of the phases in which the transient did not decide; pass 1, both latch nodes of each half at nodeset_mid x VDD: the
* balanced point (i, st 1) and its common-mode step (iii); passes 2 and 3, the decision the transient reached (+vdecide
* in cycle 1, -vdecide in cycle 2): the decided states of the phases in which the transient decided
while pass <= 3
  if pass = 1
    alterparam ns_outp = 0
    alterparam ns_outn = 0
    alterparam ns_onp = $&nsmid
    alterparam ns_onn = $&nsmid
    alterparam ns_opp = $&nsmid
    alterparam ns_opn = $&nsmid
    reset
  end
  if pass = 2
    alterparam ns_outp = $&vdd
    alterparam ns_outn = 0
    alterparam ns_onp = 0
    alterparam ns_onn = $&vdd
    alterparam ns_opp = 0
    alterparam ns_opn = 0
    reset
  end
  if pass = 3
    alterparam ns_outp = 0
    alterparam ns_outn = $&vdd
    alterparam ns_onp = $&vdd
    alterparam ns_onn = 0
    alterparam ns_opp = 0
    alterparam ns_opn = 0
    reset
  end
  let jf = 0
  while jf < nf
    let fv = fl[jf]
    let vcmv = fv * vdd
    alter vcm dc = $&vcmv
    let h = 1
    while h >= 0
      let vselv = h * vdd
      alter vsel dc = $&vselv
      if pass = 0
        * -- (ii) transient: inp - inn = +vdecide in cycles 0 and 1, -vdecide in cycle 2 (Vdp1, Vdn1 flip it); run k = 0
        * with the steps, k = 1 without them; the charge drawn by the DUT from the meters
        alter vclkh dc = 0
        let vhp = vdec / 2
        let vhn = -vdec / 2
        alter vdp0 dc = $&vhp
        alter vdn0 dc = $&vhn
        let k = 0
        while k <= 1
          let pa[0] = 0
          let pa[1] = dstep * (1 - k)
          let pa[2] = tfirst
          let pa[3] = tstep
          let pa[4] = tstep
          let pa[5] = tgap - tstep
          let pa[6] = tph
          alter @vstp[pulse] = pa
          let pa[2] = tfirst + 2 * tgap
          alter @vstn[pulse] = pa
          tran 1n $&tstop 0 $&tmax
          let qp = cmeter * v(qmp)
          let qn = cmeter * v(qmn)
          let c = 1
          while c <= 2
            let ph = 0
            while ph <= 1
              let base = c * tper + ph * tlow
              * windows: inp up (tfirst), inp down (+ tgap), inn up (+ 2 tgap), inn down (+ 3 tgap)
              let j = 0
              while j <= 3
                let t0 = base + tfirst + j * tgap - tbef
                let t1 = base + tfirst + j * tgap + taft
                if j < 2
                  meas tran qa find qp at=$&t0
                  meas tran qb find qp at=$&t1
                else
                  meas tran qa find qn at=$&t0
                  meas tran qb find qn at=$&t1
                end
                let qs[16 * k + 8 * (c - 1) + 4 * ph + j] = qb - qa
                let j = j + 1
              end
              * the outputs at the end of the phase (a decided evaluation: outp for +vdecide in cycle 1, outn in cycle 2),
              * and when done settled in the phase (evaluation: rose, the decision; reset: fell; 0 if it never moved):
              * the steps must come after it, or they measure the phase before its state
              if k = 0
                let t0 = base + tph - 2n
                meas tran dp find v(outp) at=$&t0
                meas tran dn find v(outn) at=$&t0
                let qz[4 * (c - 1) + 2 * ph] = dp
                let qz[4 * (c - 1) + 2 * ph + 1] = dn
                let tv = time
                let win = (tv gt base) * (tv lt base + tph)
                if ph = 1
                  let win = win * (v(done) gt half)
                else
                  let win = win * (v(done) lt half)
                end
                let tx = 0
                if vecmax(win) > 0.5
                  let tx = vecmin(tv * win + (1 - win)) - base
                end
                let qt[2 * (c - 1) + ph] = tx
              end
              let ph = ph + 1
            end
            let c = c + 1
          end
          destroy all
          let k = k + 1
        end
        let pa[1] = 0
        alter @vstp[pulse] = pa
        alter @vstn[pulse] = pa
        * one row a (cycle, phase): C of the inp up and down steps, their mean, the same for inn, the outputs, when done
        * settled
        let c = 1
        while c <= 2
          let ph = 0
          while ph <= 1
            let k = 8 * (c - 1) + 4 * ph
            let cs[0] = (qs[k] - qs[k + 16]) / dstep
            let cs[1] = -(qs[k + 1] - qs[k + 17]) / dstep
            let cs[2] = (cs[0] + cs[1]) / 2
            let cs[3] = (qs[k + 2] - qs[k + 18]) / dstep
            let cs[4] = -(qs[k + 3] - qs[k + 19]) / dstep
            let cs[5] = (cs[3] + cs[4]) / 2
            let cs[6] = qz[4 * (c - 1) + 2 * ph]
            let cs[7] = qz[4 * (c - 1) + 2 * ph + 1]
            let cs[8] = qt[2 * (c - 1) + ph]
            if cs[2] > cmaxt
              let cmaxt = cs[2]
            end
            if cs[5] > cmaxt
              let cmaxt = cs[5]
            end
            echo $&fv $&h $&c $&ph $&cs >> CACE\{simpath\}/CACE\{filename\}_CACE\{N\}_tran.data
            let ph = ph + 1
          end
          let ix = 4 * jf + 2 * h + c - 1
          let dcd[ix] = 0
          if qz[4 * (c - 1) + 2] > half
            let dcd[ix] = 1
          end
          if qz[4 * (c - 1) + 3] > half
            let dcd[ix] = 1
          end
          let c = c + 1
        end
      end
      * -- (i) AC at the operating point, the states this pass covers
      let st = 0
      while st <= 3
        let run = 0
        let ix = 4 * jf + 2 * h + st - 2
        if pass = 0
          if st = 0
            let run = 1
          end
          if st >= 2
            if dcd[ix] < 0.5
              let run = 1
            end
          end
        end
        if pass = 1
          if st = 1
            let run = 1
          end
        end
        if pass >= 2
          if st = pass
            if dcd[ix] > 0.5
              let run = 1
            end
          end
        end
        if run > 0.5
          let sg = 0
          if st = 2
            let sg = 1
          end
          if st = 3
            let sg = -1
          end
          let vclk = 0
          if st > 0
            let vclk = vdd
          end
          if st = 0
            let sg = 1
          end
          let vhp = sg * vdec / 2
          let vhn = -sg * vdec / 2
          alter vdp0 dc = $&vhp
          alter vdn0 dc = $&vhn
          alter vclkh dc = $&vclk
          * outputs held low through r_hold where they must be low with the clock high: the balanced point, and the
          * phases in which the transient did not decide (the output latch, set by neither half, holds either way at
          * the operating point); a hold carries no current in the state meant
          let hold = 0
          if st = 1
            let hold = 1
          end
          if pass = 0
            if st >= 2
              let hold = 1
            end
          end
          if hold > 0.5
            alter rholdp = $&rhold
            alter rholdn = $&rhold
          end
          op
          let dp = v(outp)
          let dn = v(outn)
          let dd = v(done)
          let lpp = v(x1.op_p)
          let lpn = v(x1.op_n)
          let lnp = v(x1.on_p)
          let lnn = v(x1.on_n)
          destroy all
          alter @vstp[acmag] = 1
          ac lin 1 $&fac $&fac
          let yac = imag(i(vstp))
          let cpp = -yac / w
          let yac = imag(i(vstn))
          let cnp = -yac / w
          destroy all
          alter @vstp[acmag] = 0
          alter @vstn[acmag] = 1
          ac lin 1 $&fac $&fac
          let yac = imag(i(vstn))
          let cnn = -yac / w
          let yac = imag(i(vstp))
          let cpn = -yac / w
          destroy all
          alter @vstn[acmag] = 0
          if cpp > cmaxa
            let cmaxa = cpp
          end
          if cnn > cmaxa
            let cmaxa = cnn
          end
          echo $&fv $&h $&st $&cpp $&cnn $&cpn $&cnp $&dp $&dn $&dd $&lpp $&lpn $&lnp $&lnn >> CACE\{simpath\}/CACE\{filename\}_CACE\{N\}_ac.data
          * -- (iii) at the balanced point, clock held high: a common-mode step of dstep_cm at t_cm_step; the charge
          * drawn over t_cm_after_n / _p (less the same window of a run without the step) / dstep_cm = Cpp + Cpn (Cnn +
          * Cnp). The balanced point is an unstable equilibrium (the latch regenerates in a few ns): gear damps that
          * differential mode where its steps are long, and the latch's differential at the window's end is recorded
          if st = 1
            let tacm = tacmp
            if h = 1
              let tacm = tacmn
            end
            let tstopcm = tcms + tacm + tstep
            option method=gear
            let k = 0
            while k <= 1
              let pa[0] = 0
              let pa[1] = dcm * (1 - k)
              let pa[2] = tcms
              let pa[3] = tstep
              let pa[4] = tstep
              let pa[5] = tstopcm
              let pa[6] = 2 * tstopcm
              alter @vcms[pulse] = pa
              tran 0.1n $&tstopcm 0 $&tmaxcm
              let qp = cmeter * v(qmp)
              let qn = cmeter * v(qmn)
              let t0 = tcms - tbcm
              let t1 = tcms + tacm
              meas tran qa find qp at=$&t0
              meas tran qb find qp at=$&t1
              let qs[2 * k] = qb - qa
              meas tran qa find qn at=$&t0
              meas tran qb find qn at=$&t1
              let qs[2 * k + 1] = qb - qa
              if h = 1
                let dlv = v(x1.on_p) - v(x1.on_n)
              else
                let dlv = v(x1.op_p) - v(x1.op_n)
              end
              meas tran qa find dlv at=$&t1
              if k = 0
                let dl0 = qa
                meas tran dp find v(outp) at=$&t1
                meas tran dn find v(outn) at=$&t1
              else
                let dl1 = qa
              end
              destroy all
              let k = k + 1
            end
            option method=trap
            let pa[1] = 0
            alter @vcms[pulse] = pa
            let ccp = (qs[0] - qs[2]) / dcm
            let ccn = (qs[1] - qs[3]) / dcm
            echo $&fv $&h $&ccp $&ccn $&dp $&dn $&dl0 $&dl1 >> CACE\{simpath\}/CACE\{filename\}_CACE\{N\}_cm.data
          end
          alter rholdp = $&roff
          alter rholdn = $&roff
        end
        let st = st + 1
      end
      let h = h - 1
    end
    let jf = jf + 1
  end
  let pass = pass + 1
end
* ---- summary, the row CACE reads: the largest input capacitance by AC (every state) and by the transient (reset
* and decided phases)
echo $&cmaxa $&cmaxt > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
.endc
"}
