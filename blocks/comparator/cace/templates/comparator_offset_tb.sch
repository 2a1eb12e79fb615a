v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {comparator_pair: offset Monte Carlo bench (slope-pair; run by CACE and by slope_pair.benches.comparator)} -1300 -900 0 0 0.4 0.4 {}
T {Per draw (mc_source after setseed), four untrimmed offsets (trim code 32 on both halves): nFET and pFET half at vcm_mid} -1300 -865 0 0 0.3 0.3 {}
T {(the same draw), nFET half at vcm_n_hi, pFET half at vcm_p_lo; each by (i) bisection, one clock cycle a step, checked by} -1300 -837 0 0 0.3 0.3 {}
T {(ii) fixed inputs: a warm-up cycle at Vos + d, then Vos - d and Vos + d (d = check_delta) must decide n, p; and, for the} -1300 -809 0 0 0.3 0.3 {}
T {first ramp_samples draws, (iii) a slow ramp of inp - inn through ramp_cycles cycles. Then each half at vcm_mid, inputs} -1300 -781 0 0 0.3 0.3 {}
T {tied: its trim calibration (trim_bits, majority of votes), the decisions at c and c + 1, the residual offset by bisection} -1300 -753 0 0 0.3 0.3 {}
T {and its fixed-input check, in one transient stopped in every reset phase (mode 1: the given codes_n / codes_p held).} -1300 -725 0 0 0.3 0.3 {}
T {Sign: Vos is the (inp - inn) at which the decision flips, outp = 1 for inp - inn > Vos. Writes CACE\{filename\}_CACE\{N\}.data} -1300 -697 0 0 0.3 0.3 {}
T {(sigmas) and CACE\{filename\}_CACE\{N\}_samples.data (every draw) in CACE\{simpath\}.} -1300 -669 0 0 0.3 0.3 {}
T {supplies and common mode} -1300 -580 0 0 0.3 0.3 {}
C {vsource.sym} -1280 -450 0 0 {name=Vdd value="\{vdd\}" savecurrent=false}
C {lab_pin.sym} -1280 -480 0 0 {name=l_vdd_1280_480 sig_type=std_logic lab=vdd}
C {gnd.sym} -1280 -420 0 0 {name=gVddm lab=GND}
C {vsource.sym} -1160 -450 0 0 {name=Vss value="0" savecurrent=false}
C {lab_pin.sym} -1160 -480 0 0 {name=l_vss_1160_480 sig_type=std_logic lab=vss}
C {gnd.sym} -1160 -420 0 0 {name=gVssm lab=GND}
C {vsource.sym} -1040 -450 0 0 {name=Vcm value="0" savecurrent=false}
C {lab_pin.sym} -1040 -480 0 0 {name=l_cm_1040_480 sig_type=std_logic lab=cm}
C {gnd.sym} -1040 -420 0 0 {name=gVcmm lab=GND}
T {differential input: dif = Vds + pat_en x pattern + chk_en x check pattern + acc} -900 -580 0 0 0.3 0.3 {}
C {vsource.sym} -880 -450 0 0 {name=Vds value="0" savecurrent=false}
C {lab_pin.sym} -880 -480 0 0 {name=l_difs_880_480 sig_type=std_logic lab=difs}
C {gnd.sym} -880 -420 0 0 {name=gVdsm lab=GND}
C {vsource.sym} -760 -450 0 0 {name=Vpat value="pwl(0 0 \{tper\} 0 \{tper+1p\} \{-rspan\} \{(nramp+1)*tper\} \{rspan\})" savecurrent=false}
C {lab_pin.sym} -760 -480 0 0 {name=l_pat_760_480 sig_type=std_logic lab=pat}
C {gnd.sym} -760 -420 0 0 {name=gVpatm lab=GND}
C {vsource.sym} -640 -450 0 0 {name=Vpat_en value="0" savecurrent=false}
C {lab_pin.sym} -640 -480 0 0 {name=l_pat_en_640_480 sig_type=std_logic lab=pat_en}
C {gnd.sym} -640 -420 0 0 {name=gVpat_enm lab=GND}
C {asrc.sym} -520 -450 0 0 {name=Bpat function="v=v(pat_en)*v(pat)+v(chk_en)*v(chk)"}
C {lab_pin.sym} -520 -480 0 0 {name=l_difp_520_480 sig_type=std_logic lab=difp}
C {lab_pin.sym} -520 -420 0 0 {name=l_difs_520_420 sig_type=std_logic lab=difs}
C {vsource.sym} -240 -450 0 0 {name=Vchk value="pwl(0 1 \{tper+tlow/2-tedge\} 1 \{tper+tlow/2\} -1 \{2*tper+tlow/2-tedge\} -1 \{2*tper+tlow/2\} 1)" savecurrent=false}
C {lab_pin.sym} -240 -480 0 0 {name=l_chk_240_480 sig_type=std_logic lab=chk}
C {gnd.sym} -240 -420 0 0 {name=gVchkm lab=GND}
C {vsource.sym} -120 -450 0 0 {name=Vchk_en value="0" savecurrent=false}
C {lab_pin.sym} -120 -480 0 0 {name=l_chk_en_120_480 sig_type=std_logic lab=chk_en}
C {gnd.sym} -120 -420 0 0 {name=gVchk_enm lab=GND}
C {vcvs.sym} -360 -450 0 0 {name=Esar value=1}
C {lab_pin.sym} -360 -480 0 0 {name=l_dif_360_480 sig_type=std_logic lab=dif}
C {lab_pin.sym} -360 -420 0 0 {name=l_difp_360_420 sig_type=std_logic lab=difp}
C {lab_pin.sym} -400 -470 0 0 {name=l_acc_400_470 sig_type=std_logic lab=acc}
C {gnd.sym} -400 -430 0 0 {name=gEsarcm lab=GND}
T {bisection, one clock cycle a step (a SAR in the bench): after the decision of cycle c >= 1,} -1300 -320 0 0 0.3 0.3 {}
T {acc moves by span / 2^c, down if outp = 1; the window closes 0.5 ns before the clock falls} -1300 -295 0 0 0.3 0.3 {}
C {vsource.sym} -1280 -180 0 0 {name=Vsar_en value="0" savecurrent=false}
C {lab_pin.sym} -1280 -210 0 0 {name=l_sar_en_1280_210 sig_type=std_logic lab=sar_en}
C {gnd.sym} -1280 -150 0 0 {name=gVsar_enm lab=GND}
C {vsource.sym} -1160 -180 0 0 {name=Vwin value="pulse(0 1 \{tper+tper-twin-0.6n\} 100p 100p \{twin-100p\} \{tper\})" savecurrent=false}
C {lab_pin.sym} -1160 -210 0 0 {name=l_win_1160_210 sig_type=std_logic lab=win}
C {gnd.sym} -1160 -150 0 0 {name=gVwinm lab=GND}
C {asrc.sym} -1040 -180 0 0 {name=Bsar function="i=v(sar_en)*v(win)*csar*span/pow(2,min(floor(time/tper),60))/twin*(v(outp) > vdd/2 ? -1 : 1)"}
C {gnd.sym} -1040 -210 0 0 {name=gBsarp lab=GND}
C {lab_pin.sym} -1040 -150 0 0 {name=l_acc_1040_150 sig_type=std_logic lab=acc}
C {capa.sym} -920 -180 0 0 {name=Csar m=1 value=\{csar\}}
C {lab_pin.sym} -920 -210 0 0 {name=l_acc_920_210 sig_type=std_logic lab=acc}
C {gnd.sym} -920 -150 0 0 {name=gCsar lab=GND}
C {res.sym} -800 -180 0 0 {name=Rsar value=1e12 m=1}
C {lab_pin.sym} -800 -210 0 0 {name=l_acc_800_210 sig_type=std_logic lab=acc}
C {gnd.sym} -800 -150 0 0 {name=gRsarm lab=GND}
T {inp = cm + dif/2, inn = cm - dif/2} -1300 0 0 0 0.3 0.3 {}
C {vcvs.sym} -1240 130 0 0 {name=Einp value=0.5}
C {lab_pin.sym} -1240 100 0 0 {name=l_inp_1240_100 sig_type=std_logic lab=inp}
C {lab_pin.sym} -1240 160 0 0 {name=l_cm_1240_160 sig_type=std_logic lab=cm}
C {lab_pin.sym} -1280 110 0 0 {name=l_dif_1280_110 sig_type=std_logic lab=dif}
C {gnd.sym} -1280 150 0 0 {name=gEinpcm lab=GND}
C {vcvs.sym} -1040 130 0 0 {name=Einn value=-0.5}
C {lab_pin.sym} -1040 100 0 0 {name=l_inn_1040_100 sig_type=std_logic lab=inn}
C {lab_pin.sym} -1040 160 0 0 {name=l_cm_1040_160 sig_type=std_logic lab=cm}
C {lab_pin.sym} -1080 110 0 0 {name=l_dif_1080_110 sig_type=std_logic lab=dif}
C {gnd.sym} -1080 150 0 0 {name=gEinncm lab=GND}
T {clock (low = reset) and half select (1 = nFET half)} -1300 260 0 0 0.3 0.3 {}
C {vsource.sym} -1280 400 0 0 {name=Vclk value="pulse(0 \{vdd\} \{tlow\} \{tedge\} \{tedge\} \{thigh-tedge\} \{tper\})" savecurrent=false}
C {lab_pin.sym} -1280 370 0 0 {name=l_clk_1280_370 sig_type=std_logic lab=clk}
C {gnd.sym} -1280 430 0 0 {name=gVclkm lab=GND}
C {vsource.sym} -1160 400 0 0 {name=Vsel value="0" savecurrent=false}
C {lab_pin.sym} -1160 370 0 0 {name=l_sel_1160_370 sig_type=std_logic lab=sel}
C {gnd.sym} -1160 430 0 0 {name=gVselm lab=GND}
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
T {trim codes (tn0..tn5 nFET half, tp0..tp5 pFET half; code = sum t_i 2^i): 32 on both halves, the untrimmed code (bit 5 = VDD); the calibration alters them} -1300 560 0 0 0.3 0.3 {}
C {vsource.sym} -1280 680 0 0 {name=Vtn0 value="0" savecurrent=false}
C {lab_pin.sym} -1280 650 0 0 {name=l_tn0_1280_650 sig_type=std_logic lab=tn0}
C {gnd.sym} -1280 710 0 0 {name=gVtn0m lab=GND}
C {vsource.sym} -1160 680 0 0 {name=Vtn1 value="0" savecurrent=false}
C {lab_pin.sym} -1160 650 0 0 {name=l_tn1_1160_650 sig_type=std_logic lab=tn1}
C {gnd.sym} -1160 710 0 0 {name=gVtn1m lab=GND}
C {vsource.sym} -1040 680 0 0 {name=Vtn2 value="0" savecurrent=false}
C {lab_pin.sym} -1040 650 0 0 {name=l_tn2_1040_650 sig_type=std_logic lab=tn2}
C {gnd.sym} -1040 710 0 0 {name=gVtn2m lab=GND}
C {vsource.sym} -920 680 0 0 {name=Vtn3 value="0" savecurrent=false}
C {lab_pin.sym} -920 650 0 0 {name=l_tn3_920_650 sig_type=std_logic lab=tn3}
C {gnd.sym} -920 710 0 0 {name=gVtn3m lab=GND}
C {vsource.sym} -800 680 0 0 {name=Vtn4 value="0" savecurrent=false}
C {lab_pin.sym} -800 650 0 0 {name=l_tn4_800_650 sig_type=std_logic lab=tn4}
C {gnd.sym} -800 710 0 0 {name=gVtn4m lab=GND}
C {vsource.sym} -680 680 0 0 {name=Vtn5 value="\{vdd\}" savecurrent=false}
C {lab_pin.sym} -680 650 0 0 {name=l_tn5_680_650 sig_type=std_logic lab=tn5}
C {gnd.sym} -680 710 0 0 {name=gVtn5m lab=GND}
C {vsource.sym} -560 680 0 0 {name=Vtp0 value="0" savecurrent=false}
C {lab_pin.sym} -560 650 0 0 {name=l_tp0_560_650 sig_type=std_logic lab=tp0}
C {gnd.sym} -560 710 0 0 {name=gVtp0m lab=GND}
C {vsource.sym} -440 680 0 0 {name=Vtp1 value="0" savecurrent=false}
C {lab_pin.sym} -440 650 0 0 {name=l_tp1_440_650 sig_type=std_logic lab=tp1}
C {gnd.sym} -440 710 0 0 {name=gVtp1m lab=GND}
C {vsource.sym} -320 680 0 0 {name=Vtp2 value="0" savecurrent=false}
C {lab_pin.sym} -320 650 0 0 {name=l_tp2_320_650 sig_type=std_logic lab=tp2}
C {gnd.sym} -320 710 0 0 {name=gVtp2m lab=GND}
C {vsource.sym} -200 680 0 0 {name=Vtp3 value="0" savecurrent=false}
C {lab_pin.sym} -200 650 0 0 {name=l_tp3_200_650 sig_type=std_logic lab=tp3}
C {gnd.sym} -200 710 0 0 {name=gVtp3m lab=GND}
C {vsource.sym} -80 680 0 0 {name=Vtp4 value="0" savecurrent=false}
C {lab_pin.sym} -80 650 0 0 {name=l_tp4_80_650 sig_type=std_logic lab=tp4}
C {gnd.sym} -80 710 0 0 {name=gVtp4m lab=GND}
C {vsource.sym} 40 680 0 0 {name=Vtp5 value="\{vdd\}" savecurrent=false}
C {lab_pin.sym} 40 650 0 0 {name=l_tp5_40_650 sig_type=std_logic lab=tp5}
C {gnd.sym} 40 710 0 0 {name=gVtp5m lab=GND}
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
** reltol 3e-5: the default 1e-3 moves a decision's threshold by mV (see slope_pair/benches/comparator.py)
.option reltol=CACE\{reltol\}
.param vdd=CACE\{vdd\} tlow=CACE\{t_reset\} thigh=CACE\{t_eval\} tedge=100p tper=\{tlow+thigh\}
.param span=CACE\{bisect_span\} csar=1n twin=2n
.param rspan=CACE\{ramp_span\} nramp=CACE\{ramp_cycles\}
.save v(outp) v(outn) v(done) v(acc)
"}
C {code_shown.sym} 700 -440 0 0 {name=CONTROL only_toplevel=false value=".control
* ---- the conditions again, as vectors (the same placeholders as the .param lines)
let vdd = CACE\{vdd\}
let half = vdd / 2
let tlow = CACE\{t_reset\}
let thigh = CACE\{t_eval\}
let tedge = 100p
let tper = tlow + thigh
let tmax = CACE\{t_max_step\}
let span = CACE\{bisect_span\}
let nstep = CACE\{bisect_steps\}
let res = 2 * span / 2^nstep
let tstopb = (nstep + 1) * tper
let tendb = tstopb - 0.2n
let dchk = CACE\{check_delta\}
let tstopf = 3 * tper
let rspan = CACE\{ramp_span\}
let nramp = CACE\{ramp_cycles\}
let rstep = 2 * rspan / nramp
let tstopr = (nramp + 1) * tper
let nrs = CACE\{ramp_samples\}
let nsamp = CACE\{samples\}
let lsb = vdd / 2^CACE\{lsb_bits\}
* ---- mode 0: the untrimmed measurements and the calibration; 1: fixed codes (the drift job: codes_n, codes_p one a
* draw, no untrimmed measurement); 2: the untrimmed measurements only. The residual search: centre cal_centre,
* +- cal_span in cal_steps cycles (mode 1: 0, +- bisect_span in bisect_steps cycles, the untrimmed search)
let mode = CACE\{mode\}
let nbits = CACE\{trim_bits\}
let nvote = CACE\{votes\}
let need = floor(nvote / 2) + 1
let cmax = 2^nbits - 1
let cuntr = 2^(nbits - 1)
let rcen = CACE\{cal_centre\}
let rspn = CACE\{cal_span\}
let rnst = CACE\{cal_steps\}
if mode > 0.5
  let rcen = 0
  let rspn = span
  let rnst = nstep
end
let rres = 2 * rspn / 2^rnst
compose fixn values CACE\{codes_n\}
compose fixp values CACE\{codes_p\}
* longest transient of a half: bits x votes decisions, a warm-up and the two decisions at c and c + 1, the residual
* search, three fixed-input cycles; two spare cycles
let ncmax = nbits * nvote + 3 + rnst + 3 + 2
let tstopc = ncmax * tper
* ---- the four measurements of a draw: half (sel) and common mode (fraction of VDD)
* m = 0: nFET half at mid-rail, 1: pFET half at mid-rail (the same draw), 2: nFET half high, 3: pFET half low
let msel = vector(4)
let mvcm = vector(4)
let msel[0] = 1
let msel[1] = 0
let msel[2] = 1
let msel[3] = 0
let mvcm[0] = CACE\{vcm_mid\}
let mvcm[1] = CACE\{vcm_mid\}
let mvcm[2] = CACE\{vcm_n_hi\}
let mvcm[3] = CACE\{vcm_p_lo\}
* ---- results of the current draw: b bisection, ok valid, nu undecided cycles of the bisection, f the three
* fixed-input decisions (1 = p, 0 = n, 0.5 = none or both), r ramp, okr ramp valid
let vb = vector(4)
let okbv = vector(4)
let nuv = vector(4)
let f0v = vector(4)
let f1v = vector(4)
let f2v = vector(4)
let vr = vector(4)
let okrv = vector(4)
* per half h (0 n, 1 p): calibrated code, decisions the calibration took, its undecided ones, residual offset, its
* search valid, its undecided cycles, decisions at c and c + 1 (-1 = not run), fixed inputs at residual + d, - d, + d
let ccv = vector(2)
let ndv = vector(2)
let nucv = vector(2)
let vresv = vector(2)
let okrsv = vector(2)
let nursv = vector(2)
let dcv = vector(2)
let dc1v = vector(2)
let g0v = vector(2)
let g1v = vector(2)
let g2v = vector(2)
let row = vector(56)
* ---- bisection offsets of every draw, for the summary
let bn_mid = vector(nsamp)
let bp_mid = vector(nsamp)
let bn_hi = vector(nsamp)
let bp_lo = vector(nsamp)
let rn_mid = vector(nsamp)
let rp_mid = vector(nsamp)
let nbadv = 0 * vector(4)
let nbad = 0
let nbadc = 0
let nbadh = 0 * vector(2)
let k = 0
let m = 0
let c = 0
let x = 0
let xf = 0
let nu = 0
let okb = 0
let dp = 0
let dn = 0
let tc = 0
let dd = 0
let dnow = 0
let dprev = 0
let ntr = 0
let cfirst = 0
let vselv = 0
let vcmv = 0
let h = 0
let ph = 0
let cyc = 0
let tnext = 0
let tnow = 0
let started = 0
let code = 0
let ccal = 0
let tcode = 0
let tcur = 0
let xin = 0
let xcur = 0
let ibit = 0
let ups = 0
let dns = 0
let ndec = 0
let nuc = 0
let rx = 0
let rj = 0
let nur = 0
let okr = 0
let dcal = 0
let dcal1 = 0
let g0 = 0
let g1 = 0
let g2 = 0
let b0 = 0
let b1 = 0
let b2 = 0
let b3 = 0
let b4 = 0
let b5 = 0
let fpa = 0
let fpb = 0
let fpn = 0
let fpp = 0
echo > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}_samples.data
setseed CACE\{seed\}
while k < nsamp
  mc_source
  * the mismatch fingerprint of the draw: Vth shift of one input unit against its partner, each half
  let fpa = @CACE\{probe_n1\}[delvto]
  let fpb = @CACE\{probe_n2\}[delvto]
  let fpn = fpa - fpb
  let fpa = @CACE\{probe_p1\}[delvto]
  let fpb = @CACE\{probe_p2\}[delvto]
  let fpp = fpa - fpb
  * both halves untrimmed (code 32: bit 5 = VDD) for the four measurements
  alter vtn0 dc = 0
  alter vtn1 dc = 0
  alter vtn2 dc = 0
  alter vtn3 dc = 0
  alter vtn4 dc = 0
  alter vtn5 dc = $&vdd
  alter vtp0 dc = 0
  alter vtp1 dc = 0
  alter vtp2 dc = 0
  alter vtp3 dc = 0
  alter vtp4 dc = 0
  alter vtp5 dc = $&vdd
  let vb = 0 * vb
  let okbv = 0 * okbv
  let nuv = 0 * nuv
  let f0v = 0 * f0v
  let f1v = 0 * f1v
  let f2v = 0 * f2v
  let vr = 0 * vr
  let okrv = 0 * okrv
  let m = 0
  if mode > 0.5 and mode < 1.5
    let m = 4
  end
  while m < 4
    let vselv = msel[m] * vdd
    let vcmv = mvcm[m] * vdd
    alter vsel dc = $&vselv
    alter vcm dc = $&vcmv
    alter vds dc = 0
    alter vpat_en dc = 0
    alter vchk_en dc = 0
    * -- (i) bisection, one clock cycle a step
    alter vsar_en dc = 1
    tran 1n $&tstopb 0 $&tmax
    meas tran x find v(acc) at=$&tendb
    let nu = 0
    let c = 1
    while c <= nstep
      let tc = (c + 1) * tper - 1n
      meas tran dp find v(outp) at=$&tc
      meas tran dn find v(outn) at=$&tc
      if dp < half and dn < half
        let nu = nu + 1
      end
      let c = c + 1
    end
    destroy all
    alter vsar_en dc = 0
    let okb = 1
    if abs(x) > span - 2 * res or nu > 2
      let okb = 0
    end
    let vb[m] = x
    let nuv[m] = nu
    let okbv[m] = okb
    * -- (ii) fixed inputs, no feedback: Vos + d, Vos - d, Vos + d in three cycles; each decision as 1 (p), 0 (n)
    * or 0.5 (neither or both outputs high). Vos is the offset as reported (vb), so a reported offset that is not
    * the one found fails here.
    let xf = vb[m]
    alter vds dc = $&xf
    alter vchk_en dc = $&dchk
    tran 1n $&tstopf 0 $&tmax
    let c = 0
    while c < 3
      let tc = (c + 1) * tper - 1n
      meas tran dp find v(outp) at=$&tc
      meas tran dn find v(outn) at=$&tc
      let dd = 0.5
      if dp > half and dn < half
        let dd = 1
      end
      if dn > half and dp < half
        let dd = 0
      end
      if c = 0
        let f0v[m] = dd
      end
      if c = 1
        let f1v[m] = dd
      end
      if c = 2
        let f2v[m] = dd
      end
      let c = c + 1
    end
    destroy all
    alter vchk_en dc = 0
    alter vds dc = 0
    * -- (iii) slow ramp of inp - inn from -ramp_span to +ramp_span, ramp_cycles cycles after a warm-up cycle
    let vr[m] = 0
    let okrv[m] = 0
    if k < nrs
      alter vpat_en dc = 1
      tran 1n $&tstopr 0 $&tmax
      let c = 1
      let ntr = 0
      let cfirst = 0
      let dprev = 0
      while c <= nramp
        let tc = (c + 1) * tper - 1n
        meas tran dp find v(outp) at=$&tc
        let dnow = 0
        if dp > half
          let dnow = 1
        end
        if dnow <> dprev
          let ntr = ntr + 1
          if cfirst = 0
            let cfirst = c
          end
        end
        let dprev = dnow
        let c = c + 1
      end
      destroy all
      alter vpat_en dc = 0
      if ntr = 1 and cfirst > 1
        let okrv[m] = 1
      end
      * the input at the clock rise of the first cycle deciding outp, less half a step
      let vr[m] = -rspan + 2 * rspan * ((cfirst - 1) * tper + tlow + tedge / 2) / (nramp * tper) - rstep / 2
    end
    let m = m + 1
  end
  * ---- each half at vcm_mid, inputs tied: calibration (mode 0) or the fixed code (mode 1), then the residual offset.
  * One transient a half, stopped in the middle of every reset phase (the half is in reset, its outputs low) to read
  * the decision just made and set the trim code and the input of the next cycle, as the SAR logic would:
  *   ph 1  calibration from the operating point (as after power-up): for bit i = bits - 1 .. 0, trial code |= 2^i,
  *         decide until `need` equal votes (a third vote only on a split), and drop the bit when the majority is
  *         outp (Vos(code) < 0: too far). An undecided vote (neither output high at the end of the cycle: the
  *         trial code's offset within a few uV of zero, metastable) counts as not outp, as SAR logic reading outp
  *         would take it; the bench counts them (nuc).
  *   ph 2  warm-up cycle at the calibrated code c, inputs tied
  *   ph 3  decision at c, inputs at -d (expected outn: Vos(c) > 0; not run at c = 0, a code the search never tried)
  *   ph 4  decision at c + 1, inputs at +d (expected outp: Vos(c + 1) < 0; not run at c = 2^bits - 1). The margin
  *         d = check_delta is that of every fixed-input check: tied inputs would judge a residual within the
  *         threshold's memory of the previous decision (tens of uV) of zero by chance.
  *   ph 5  residual offset: bisection of the input, rnst cycles, each moving it by rspn / 2^j down if outp
  *   ph 6-8 fixed inputs at the residual + d (warm-up), - d (expect n), + d (expect p)
  * mode 1 starts at ph 2 with the given code and goes on to ph 5.
  let vcmv = mvcm[0] * vdd
  alter vcm dc = $&vcmv
  alter vds dc = 0
  alter vpat_en dc = 0
  alter vchk_en dc = 0
  alter vsar_en dc = 0
  let h = 0
  if mode > 1.5
    * no calibration: both halves count as not calibrated
    let h = 2
    let nbadc = nbadc + 2
    let nbadh = nbadh + 1
  end
  let ccv = 0 * ccv
  let ndv = 0 * ndv
  let nucv = 0 * nucv
  let vresv = 0 * vresv
  let okrsv = 0 * okrsv
  let nursv = 0 * nursv
  let dcv = 0 * dcv - 1
  let dc1v = 0 * dc1v - 1
  let g0v = 0 * g0v
  let g1v = 0 * g1v
  let g2v = 0 * g2v
  while h < 2
    let vselv = (1 - h) * vdd
    alter vsel dc = $&vselv
    alter vds dc = 0
    let ph = 1
    let tcode = cuntr
    let ibit = nbits - 1
    if mode > 0.5
      let ph = 2
      if h = 0
        let tcode = fixn[k]
      else
        let tcode = fixp[k]
      end
    end
    let ccal = tcode
    let tcur = -1
    let xin = 0
    let xcur = 0
    let ups = 0
    let dns = 0
    let ndec = 0
    let nuc = 0
    let nur = 0
    let okr = 0
    let rx = rcen
    let rj = 1
    let dcal = -1
    let dcal1 = -1
    let g0 = 0.5
    let g1 = 0.5
    let g2 = 0.5
    let cyc = 0
    let started = 0
    while ph < 9
      * -- apply the code and the input of cycle cyc (only what changed)
      if tcode <> tcur
        let b0 = vdd * (floor(tcode / 1) - 2 * floor(tcode / 2))
        let b1 = vdd * (floor(tcode / 2) - 2 * floor(tcode / 4))
        let b2 = vdd * (floor(tcode / 4) - 2 * floor(tcode / 8))
        let b3 = vdd * (floor(tcode / 8) - 2 * floor(tcode / 16))
        let b4 = vdd * (floor(tcode / 16) - 2 * floor(tcode / 32))
        let b5 = vdd * (floor(tcode / 32) - 2 * floor(tcode / 64))
        if h = 0
          alter vtn0 dc = $&b0
          alter vtn1 dc = $&b1
          alter vtn2 dc = $&b2
          alter vtn3 dc = $&b3
          alter vtn4 dc = $&b4
          alter vtn5 dc = $&b5
        else
          alter vtp0 dc = $&b0
          alter vtp1 dc = $&b1
          alter vtp2 dc = $&b2
          alter vtp3 dc = $&b3
          alter vtp4 dc = $&b4
          alter vtp5 dc = $&b5
        end
        let tcur = tcode
      end
      if xin <> xcur
        alter vds dc = $&xin
        let xcur = xin
      end
      * -- run to the middle of the next reset phase
      delete all
      let tnext = (cyc + 1) * tper + tlow / 2
      stop when time > $&tnext
      if started = 0
        save v(outp) v(outn) v(done) v(acc)
        tran 1n $&tstopc 0 $&tmax
        let started = 1
      else
        resume
      end
      let tnow = time[length(time) - 1]
      if tnow < tnext
        * the run ended before the stop: cannot happen with tstopc; leave the half invalid
        let okr = 0
        let ph = 9
      end
      * -- the decision of cycle cyc: 1 = p, 0 = n, 0.5 = neither or both
      let tc = (cyc + 1) * tper - 1n
      meas tran dp find v(outp) at=$&tc
      meas tran dn find v(outn) at=$&tc
      let dd = 0.5
      if dp > half and dn < half
        let dd = 1
      end
      if dn > half and dp < half
        let dd = 0
      end
      * -- what the decision means and what the next cycle runs
      if ph = 8
        let g2 = dd
        let ph = 9
      end
      if ph = 7
        let g1 = dd
        let xin = rx + dchk
        let ph = 8
      end
      if ph = 6
        let g0 = dd
        let xin = rx - dchk
        let ph = 7
      end
      if ph = 5
        if dd = 0.5
          let nur = nur + 1
        end
        if dd = 1
          let rx = rx - rspn / 2^rj
        else
          let rx = rx + rspn / 2^rj
        end
        let rj = rj + 1
        let xin = rx
        if rj > rnst
          let okr = 1
          if abs(rx - rcen) > rspn - 2 * rres or nur > 2
            let okr = 0
          end
          let xin = rx + dchk
          let ph = 6
        end
      end
      if ph = 4
        let dcal1 = dd
        let tcode = ccal
        let xin = rcen
        let ph = 5
      end
      if ph = 3
        let dcal = dd
        let ph = 5
        let tcode = ccal
        let xin = rcen
        if ccal < cmax
          let tcode = ccal + 1
          let xin = dchk
          let ph = 4
        end
      end
      if ph = 2
        let ph = 5
        let xin = rcen
        if mode < 0.5
          if ccal > 0
            let ph = 3
            let xin = -dchk
          else
            let tcode = ccal + 1
            let xin = dchk
            let ph = 4
          end
        end
      end
      if ph = 1
        let ndec = ndec + 1
        if dd = 0.5
          let nuc = nuc + 1
        end
        if dd = 1
          let ups = ups + 1
        else
          let dns = dns + 1
        end
        if ups >= need or dns >= need
          if ups >= need
            let tcode = tcode - 2^ibit
          end
          let ups = 0
          let dns = 0
          let ibit = ibit - 1
          if ibit >= 0
            let tcode = tcode + 2^ibit
          else
            let ccal = tcode
            let ph = 2
          end
        end
      end
      let cyc = cyc + 1
    end
    destroy all
    delete all
    save v(outp) v(outn) v(done) v(acc)
    let ccv[h] = ccal
    let ndv[h] = ndec
    let nucv[h] = nuc
    let vresv[h] = rx
    let okrsv[h] = okr
    let nursv[h] = nur
    let dcv[h] = dcal
    let dc1v[h] = dcal1
    let g0v[h] = g0
    let g1v[h] = g1
    let g2v[h] = g2
    if okr < 0.5
      let nbadc = nbadc + 1
      let nbadh[h] = nbadh[h] + 1
    end
    let h = h + 1
  end
  alter vds dc = 0
  let bn_mid[k] = vb[0]
  let bp_mid[k] = vb[1]
  let bn_hi[k] = vb[2]
  let bp_lo[k] = vb[3]
  let rn_mid[k] = vresv[0]
  let rp_mid[k] = vresv[1]
  let nbadv = nbadv + 1 - okbv
  * one line a draw: k, then per measurement m: vb okb nu f0 f1 f2 vr okr, then per half h: code ndec nuc vres okres
  * nures dc dc1 g0 g1 g2, then the fingerprints fpn fpp
  let mrow = 0
  let m = 0
  while m < 4
    let mrow = 8 * m
    let row[mrow] = vb[m]
    let row[mrow + 1] = okbv[m]
    let row[mrow + 2] = nuv[m]
    let row[mrow + 3] = f0v[m]
    let row[mrow + 4] = f1v[m]
    let row[mrow + 5] = f2v[m]
    let row[mrow + 6] = vr[m]
    let row[mrow + 7] = okrv[m]
    let m = m + 1
  end
  let h = 0
  while h < 2
    let mrow = 32 + 11 * h
    let row[mrow] = ccv[h]
    let row[mrow + 1] = ndv[h]
    let row[mrow + 2] = nucv[h]
    let row[mrow + 3] = vresv[h]
    let row[mrow + 4] = okrsv[h]
    let row[mrow + 5] = nursv[h]
    let row[mrow + 6] = dcv[h]
    let row[mrow + 7] = dc1v[h]
    let row[mrow + 8] = g0v[h]
    let row[mrow + 9] = g1v[h]
    let row[mrow + 10] = g2v[h]
    let h = h + 1
  end
  let row[54] = fpn
  let row[55] = fpp
  echo $&k $&row >> CACE\{simpath\}/CACE\{filename\}_CACE\{N\}_samples.data
  let k = k + 1
end
* ---- summary, the row CACE reads: sample sigmas (n - 1); 1 (V or LSB, far past any limit) for a measurement
* with a draw whose search was not valid (a half that did not decide, or an offset beyond the search span).
* sigma_diff is the row cmp.offset_sigma_diff: the calibrated residuals, n - p draw by draw, in LSB; sdu the same
* difference untrimmed (code 32), a detail.
let nbad = nbadv[0] + nbadv[1] + nbadv[2] + nbadv[3]
let snm = 1
let spm = 1
let snh = 1
let spl = 1
let sdu = 1
let sdf = 1
let srn = 1
let srp = 1
if nsamp > 1
  if nbadv[0] = 0
    let snm = stddev(bn_mid)
  end
  if nbadv[1] = 0
    let spm = stddev(bp_mid)
  end
  if nbadv[2] = 0
    let snh = stddev(bn_hi)
  end
  if nbadv[3] = 0
    let spl = stddev(bp_lo)
  end
  if nbadv[0] = 0 and nbadv[1] = 0
    let sdu = stddev(bn_mid - bp_mid) / lsb
  end
  if nbadc = 0
    let sdf = stddev(rn_mid - rp_mid) / lsb
  end
  if nbadh[0] = 0
    let srn = stddev(rn_mid)
  end
  if nbadh[1] = 0
    let srp = stddev(rp_mid)
  end
end
* each half's figure: the worse (larger) of its two common modes
let sn = snm
if snh > snm
  let sn = snh
end
let sp = spm
if spl > spm
  let sp = spl
end
echo $&sn $&sp $&sdf $&snm $&spm $&snh $&spl $&nbad $&nsamp $&sdu $&srn $&srp $&nbadc > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
.endc
"}
