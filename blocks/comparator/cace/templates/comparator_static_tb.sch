v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {comparator_pair: static current bench (slope-pair; run by CACE and by slope_pair.benches.comparator)} -1300 -900 0 0 0.4 0.4 {}
T {Clock stopped low (reset), inp = inn = vcm_fraction x VDD, sel = 0 then 1, nominal devices, gmin lowered.} -1300 -865 0 0 0.3 0.3 {}
T {(i) operating point (at gmin and at gmin_check); (ii) a transient that clocks the cell four cycles and then idles with} -1300 -837 0 0 0.3 0.3 {}
T {the clock low to t_idle_end: the supply current averaged from t_average_from (floating nodes re-settle for ms).} -1300 -809 0 0 0.3 0.3 {}
T {Current drawn from VDD, in A, positive. Writes CACE\{filename\}_CACE\{N\}.data: a row per sel: sel, I(op), I(op at} -1300 -781 0 0 0.3 0.3 {}
T {gmin_check), I(transient average).} -1300 -753 0 0 0.3 0.3 {}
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
T {differential input: dif = Vds + pat_en x pattern + acc} -900 -580 0 0 0.3 0.3 {}
C {vsource.sym} -880 -450 0 0 {name=Vds value="0" savecurrent=false}
C {lab_pin.sym} -880 -480 0 0 {name=l_difs_880_480 sig_type=std_logic lab=difs}
C {gnd.sym} -880 -420 0 0 {name=gVdsm lab=GND}
C {vsource.sym} -760 -450 0 0 {name=Vpat value="0" savecurrent=false}
C {lab_pin.sym} -760 -480 0 0 {name=l_pat_760_480 sig_type=std_logic lab=pat}
C {gnd.sym} -760 -420 0 0 {name=gVpatm lab=GND}
C {vsource.sym} -640 -450 0 0 {name=Vpat_en value="0" savecurrent=false}
C {lab_pin.sym} -640 -480 0 0 {name=l_pat_en_640_480 sig_type=std_logic lab=pat_en}
C {gnd.sym} -640 -420 0 0 {name=gVpat_enm lab=GND}
C {asrc.sym} -520 -450 0 0 {name=Bpat function="v=v(pat_en)*v(pat)"}
C {lab_pin.sym} -520 -480 0 0 {name=l_difp_520_480 sig_type=std_logic lab=difp}
C {lab_pin.sym} -520 -420 0 0 {name=l_difs_520_420 sig_type=std_logic lab=difs}
C {vcvs.sym} -360 -450 0 0 {name=Esar value=1}
C {lab_pin.sym} -360 -480 0 0 {name=l_dif_360_480 sig_type=std_logic lab=dif}
C {lab_pin.sym} -360 -420 0 0 {name=l_difp_360_420 sig_type=std_logic lab=difp}
C {lab_pin.sym} -400 -470 0 0 {name=l_acc_400_470 sig_type=std_logic lab=acc}
C {gnd.sym} -400 -430 0 0 {name=gEsarcm lab=GND}
T {bisection elements (idle here: no window, so the 1 s idle takes no breakpoint every cycle)} -1300 -320 0 0 0.3 0.3 {}
C {vsource.sym} -1280 -180 0 0 {name=Vsar_en value="0" savecurrent=false}
C {lab_pin.sym} -1280 -210 0 0 {name=l_sar_en_1280_210 sig_type=std_logic lab=sar_en}
C {gnd.sym} -1280 -150 0 0 {name=gVsar_enm lab=GND}
C {vsource.sym} -1160 -180 0 0 {name=Vwin value="0" savecurrent=false}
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
T {clock: four cycles, then low (reset); half select (1 = nFET half)} -1300 260 0 0 0.3 0.3 {}
C {vsource.sym} -1280 400 0 0 {name=Vclk value="pwl(0 0 \{tlow\} 0 \{tlow+tedge\} \{vdd\} \{tper\} \{vdd\} \{tper+tedge\} 0 \{1*tper+tlow\} 0 \{1*tper+tlow+tedge\} \{vdd\} \{2*tper\} \{vdd\} \{2*tper+tedge\} 0 \{2*tper+tlow\} 0 \{2*tper+tlow+tedge\} \{vdd\} \{3*tper\} \{vdd\} \{3*tper+tedge\} 0 \{3*tper+tlow\} 0 \{3*tper+tlow+tedge\} \{vdd\} \{4*tper\} \{vdd\} \{4*tper+tedge\} 0)" savecurrent=false}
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
T {trim codes (tn0..tn5 nFET half, tp0..tp5 pFET half; code = sum t_i 2^i): 32 on both halves, the untrimmed code (bit 5 = VDD)} -1300 560 0 0 0.3 0.3 {}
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
** leakage: the default gmin (1e-12 S, also across junctions) fakes about 1.8 pA a node at 1.8 V
.option gmin=CACE\{gmin\}
.save v(clk) i(vdd)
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
let vcmv = CACE\{vcm_fraction\} * vdd
let tend = CACE\{t_idle_end\}
let tfrom = CACE\{t_average_from\}
let tidle = CACE\{t_idle_max_step\}
let iop = 0
let iop2 = 0
let itr = 0
let vselv = 0
echo > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
alter vcm dc = $&vcmv
alter vds dc = 0
* inputs at the common mode, no differential. The clock is low at the operating point (the pwl starts low).
foreach sel 0 1
  let vselv = $sel * vdd
  alter vsel dc = $&vselv
  * (i) operating point with the clock low, at gmin and at gmin_check (the figure must not move)
  option gmin=CACE\{gmin\}
  op
  let iop = -i(vdd)
  destroy all
  option gmin=CACE\{gmin_check\}
  op
  let iop2 = -i(vdd)
  destroy all
  option gmin=CACE\{gmin\}
  * (ii) transient: four clock cycles, then idle; the average supply current over the late window, from the charge
  * the supply delivered (integ of the current), with steps up to t_idle_max_step once the clock has stopped
  tran 1n $&tend 0 $&tidle
  let qv = integ(i(vdd))
  meas tran qa find qv at=$&tfrom
  meas tran qb find qv at=$&tend
  let itr = -(qb - qa) / (tend - tfrom)
  destroy all
  echo $sel $&iop $&iop2 $&itr >> CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
end
.endc
"}
