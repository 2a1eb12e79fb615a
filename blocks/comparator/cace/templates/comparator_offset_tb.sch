v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {comparator_pair: offset Monte Carlo bench (slope-pair; run by CACE and by slope_pair.benches.comparator)} -1300 -900 0 0 0.4 0.4 {}
T {Per draw (mc_source after setseed), four offsets: nFET and pFET half at vcm_mid (the same draw), nFET half at} -1300 -865 0 0 0.3 0.3 {}
T {vcm_n_hi, pFET half at vcm_p_lo; each by (i) bisection, one clock cycle a step, checked by (ii) fixed inputs: a warm-up} -1300 -837 0 0 0.3 0.3 {}
T {cycle at Vos + d, then Vos - d and Vos + d (d = check_delta) must decide n, p; and, for the first ramp_samples draws,} -1300 -809 0 0 0.3 0.3 {}
T {(iii) a slow ramp of inp - inn through ramp_cycles cycles. Sign: Vos is the (inp - inn) at which the decision flips,} -1300 -781 0 0 0.3 0.3 {}
T {outp = 1 for inp - inn > Vos. Writes CACE\{filename\}_CACE\{N\}.data (sigmas: n, p, (n - p) in LSB, the four sigmas,} -1300 -753 0 0 0.3 0.3 {}
T {invalid searches, draws) and CACE\{filename\}_CACE\{N\}_samples.data (every draw) in CACE\{simpath\}.} -1300 -725 0 0 0.3 0.3 {}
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
let row = vector(32)
* ---- bisection offsets of every draw, for the summary
let bn_mid = vector(nsamp)
let bp_mid = vector(nsamp)
let bn_hi = vector(nsamp)
let bp_lo = vector(nsamp)
let nbadv = 0 * vector(4)
let nbad = 0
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
echo > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}_samples.data
setseed CACE\{seed\}
while k < nsamp
  mc_source
  let m = 0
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
  let bn_mid[k] = vb[0]
  let bp_mid[k] = vb[1]
  let bn_hi[k] = vb[2]
  let bp_lo[k] = vb[3]
  let nbadv = nbadv + 1 - okbv
  * one line a draw: k, then per measurement m: vb okb nu f0 f1 f2 vr okr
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
  echo $&k $&row >> CACE\{simpath\}/CACE\{filename\}_CACE\{N\}_samples.data
  let k = k + 1
end
* ---- summary, the row CACE reads: sample sigmas (n - 1); 1 (V or LSB, far past any limit) for a measurement
* with a draw whose search was not valid (a half that did not decide, or an offset beyond the search span)
let nbad = nbadv[0] + nbadv[1] + nbadv[2] + nbadv[3]
let snm = 1
let spm = 1
let snh = 1
let spl = 1
let sdf = 1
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
    let sdf = stddev(bn_mid - bp_mid) / lsb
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
echo $&sn $&sp $&sdf $&snm $&spm $&snh $&spl $&nbad $&nsamp > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
.endc
"}
