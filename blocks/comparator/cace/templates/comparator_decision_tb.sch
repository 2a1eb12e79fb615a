v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {comparator_pair: decision bench (slope-pair; run by CACE and by slope_pair.benches.comparator)} -1300 -900 0 0 0.4 0.4 {}
T {Nominal devices. For vcm_points common modes from vcm_min to vcm_max (fractions of VDD), with the half the MSB} -1300 -865 0 0 0.3 0.3 {}
T {selects (sel = 1 for vcm >= VDD/2): a warm-up cycle, then inputs +vin, -vin, +vin, -vin apart, one a cycle.} -1300 -837 0 0 0.3 0.3 {}
T {Decision time = clk rise (50 %) to done rise (50 %). Energy = VDD x supply charge over one clock cycle (mid-reset} -1300 -809 0 0 0.3 0.3 {}
T {to mid-reset). With search = 1, the point's offset by bisection, then fixed inputs at it -+ check_delta (n, p).} -1300 -781 0 0 0.3 0.3 {}
T {Writes CACE\{filename\}_CACE\{N\}.data (wrong decisions, worst decision time, energy at energy_vcm, decisions,} -1300 -753 0 0 0.3 0.3 {}
T {systematic offset in LSB, worst energy over the pFET half's points energy_p_min .. energy_p_max below mid-rail)} -1300 -725 0 0 0.3 0.3 {}
T {and _cycles, _points, _wave (.data) in CACE\{simpath\}. Trim codes 32 on both halves (untrimmed).} -1300 -697 0 0 0.3 0.3 {}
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
C {vsource.sym} -760 -450 0 0 {name=Vpat value="pwl(0 \{-vin\} \{tper+tlow/2-tedge\} \{-vin\} \{tper+tlow/2\} \{vin\} \{2*tper+tlow/2-tedge\} \{vin\} \{2*tper+tlow/2\} \{-vin\} \{3*tper+tlow/2-tedge\} \{-vin\} \{3*tper+tlow/2\} \{vin\} \{4*tper+tlow/2-tedge\} \{vin\} \{4*tper+tlow/2\} \{-vin\})" savecurrent=false}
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
.param vin=CACE\{vin_diff\}
.save v(clk) v(done) v(outp) v(outn) v(acc) i(vdd)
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
let vin = CACE\{vin_diff\}
let fmin = CACE\{vcm_min\}
let fmax = CACE\{vcm_max\}
let npts = CACE\{vcm_points\}
let fen = CACE\{energy_vcm\}
* the pFET half's energy row: the grid points from energy_p_min up to energy_p_max and below mid-rail (sel = 0)
let fpmin = CACE\{energy_p_min\}
let fpmax = CACE\{energy_p_max\}
if fpmax > 0.5
  let fpmax = 0.5
end
let ep = 0
let nep = 0
let search = CACE\{search\}
let dchk = CACE\{check_delta\}
let tstopf = 3 * tper
let f0 = 0.5
let f1 = 0.5
let f2 = 0.5
let dd = 0
let lsb = vdd / 2^CACE\{lsb_bits\}
let vsys = 0
let ncyc = 4
let tstopd = (ncyc + 1) * tper + tlow
let nerr = 0
let tdw = 0
let emid = 0
let nmid = 0
let j = 0
let c = 0
let f = 0
let sg = 0
let vselv = 0
let vcmv = 0
let dp = 0
let dn = 0
let ok = 0
let tclk = 0
let tdone = 0
let td = 0
let tend = 0
let dmax = 0
let t0 = 0
let e1 = 0
let e2 = 0
let e3 = 0
let e4 = 0
let x = 0
let nu = 0
let okb = 0
let tc = 0
set wr_singlescale
set wr_vecnames
set appendwrite
echo > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}_cycles.data
echo > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}_points.data
while j < npts
  let f = fmin
  if npts > 1
    let f = fmin + j * (fmax - fmin) / (npts - 1)
  end
  * the half the MSB selects: nFET half for vcm >= VDD/2
  let vselv = 0
  if f > 0.5 - 1e-9
    let vselv = vdd
  end
  let vcmv = f * vdd
  alter vsel dc = $&vselv
  alter vcm dc = $&vcmv
  alter vds dc = 0
  * -- decisions: a warm-up cycle (-vin), then +vin, -vin, +vin, -vin
  alter vsar_en dc = 0
  alter vpat_en dc = 1
  tran 1n $&tstopd 0 $&tmax
  wrdata CACE\{simpath\}/CACE\{filename\}_CACE\{N\}_wave.data v(clk) v(done) v(outp) v(outn) i(vdd)
  let c = 1
  while c <= ncyc
    let sg = -1
    if c - 2 * floor(c / 2) > 0.5
      let sg = 1
    end
    let tend = (c + 1) * tper - 1n
    meas tran dp find v(outp) at=$&tend
    meas tran dn find v(outn) at=$&tend
    let ok = 0
    if sg > 0 and dp > half and dn < half
      let ok = 1
    end
    if sg < 0 and dn > half and dp < half
      let ok = 1
    end
    let nerr = nerr + 1 - ok
    * decision time: clock rise (50 %) to done rise (50 %); no done rise in the high phase counts as t_eval
    let t0 = c * tper
    meas tran tclk when v(clk)=$&half rise=1 from=$&t0
    meas tran dmax max v(done) from=$&tclk to=$&tend
    let tdone = -1
    let td = thigh
    if dmax > half
      meas tran tdone when v(done)=$&half rise=1 from=$&tclk
      let td = tdone - tclk
    end
    if td > tdw
      let tdw = td
    end
    echo $&j $&f $&vselv $&c $&sg $&dp $&dn $&ok $&tclk $&tdone $&td >> CACE\{simpath\}/CACE\{filename\}_CACE\{N\}_cycles.data
    let c = c + 1
  end
  * -- energy: VDD x supply charge over each full clock cycle c, from mid-reset to mid-reset, from the running
  * integral of the supply current (meas integ from/to gave wrong charges for windows after the first one)
  let qv = integ(i(vdd))
  let t0 = tper + tlow / 2
  meas tran qa find qv at=$&t0
  let t0 = t0 + tper
  meas tran qb find qv at=$&t0
  let t0 = t0 + tper
  meas tran qc find qv at=$&t0
  let t0 = t0 + tper
  meas tran qd find qv at=$&t0
  let t0 = t0 + tper
  meas tran qe find qv at=$&t0
  let e1 = -vdd * (qb - qa)
  let e2 = -vdd * (qc - qb)
  let e3 = -vdd * (qd - qc)
  let e4 = -vdd * (qe - qd)
  destroy all
  alter vpat_en dc = 0
  if abs(f - fen) < 1e-6
    let emid = e1
    if e2 > emid
      let emid = e2
    end
    if e3 > emid
      let emid = e3
    end
    if e4 > emid
      let emid = e4
    end
    let nmid = nmid + 1
  end
  if f > fpmin - 1e-6 and f < fpmax - 1e-6
    if e1 > ep
      let ep = e1
    end
    if e2 > ep
      let ep = e2
    end
    if e3 > ep
      let ep = e3
    end
    if e4 > ep
      let ep = e4
    end
    let nep = nep + 1
  end
  * -- the same point's offset by bisection (nominal devices), to predict which 1 mV decisions may fail, then the
  * offset held fixed +- check_delta with no feedback: the three decisions (1 = p, 0 = n, 0.5 = neither or both)
  let x = 0
  let okb = 0
  let nu = 0
  let f0 = 0.5
  let f1 = 0.5
  let f2 = 0.5
  if search > 0.5
    alter vpat_en dc = 0
    alter vsar_en dc = 1
    tran 1n $&tstopb 0 $&tmax
    meas tran x find v(acc) at=$&tendb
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
    alter vds dc = $&x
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
        let f0 = dd
      end
      if c = 1
        let f1 = dd
      end
      if c = 2
        let f2 = dd
      end
      let c = c + 1
    end
    destroy all
    alter vchk_en dc = 0
    alter vds dc = 0
  end
  * systematic offset: the largest nominal offset over the grid; a search that did not settle counts as 1000 LSB
  if okb < 0.5
    let vsys = 1000 * lsb
  end
  if abs(x) > vsys
    let vsys = abs(x)
  end
  echo $&j $&f $&vselv $&x $&okb $&nu $&f0 $&f1 $&f2 $&e1 $&e2 $&e3 $&e4 >> CACE\{simpath\}/CACE\{filename\}_CACE\{N\}_points.data
  let j = j + 1
end
* ---- summary, the row CACE reads: wrong or missing decisions, worst decision time, energy at energy_vcm,
* decisions made, the largest nominal (systematic) offset over the grid in LSB, and the worst cycle energy over the
* pFET half's points (1 J, far past any limit, when there is none)
if nmid < 1
  let emid = 1
end
if nep < 1
  let ep = 1
end
let ntot = npts * ncyc
let vsysl = vsys / lsb
echo $&nerr $&tdw $&emid $&ntot $&vsysl $&ep > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
.endc
"}
