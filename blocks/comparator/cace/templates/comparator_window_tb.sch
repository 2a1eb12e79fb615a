v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {comparator_pair: common-mode window bench (slope-pair; run by slope_pair.benches.comparator_window)} -1300 -900 0 0 0.4 0.4 {}
T {Nominal devices, one half forced by sel. Inputs -vin (warm-up), then +vin, -vin, ... apart, one a cycle. A point at vcm} -1300 -865 0 0 0.3 0.3 {}
T {works when all four judged cycles decide right before the clock falls (and, for the fast edge, within t_fast).} -1300 -837 0 0 0.3 0.3 {}
T {Scan from f_in to f_out (fractions of VDD), bisect the step edge and the fast edge, then ramp vcm through both edges:} -1300 -809 0 0 0.3 0.3 {}
T {one level every two cycles (+vin, -vin), the waveform written for an independent reading. Last, the large-differential} -1300 -781 0 0 0.3 0.3 {}
T {points (ld_points of them, none by default): inputs hi = ld_hi_a * E + ld_hi_b and lo likewise (E the step edge), swapped} -1300 -753 0 0 0.3 0.3 {}
T {every cycle. Writes CACE\{filename\}_CACE\{N\}.data (edge states and brackets) and _cycles, _points, _ramp, _ld (.data).} -1300 -725 0 0 0.3 0.3 {}
T {supplies; common mode = Vcm + the ramp integrator} -1300 -580 0 0 0.3 0.3 {}
C {vsource.sym} -1280 -450 0 0 {name=Vdd value="\{vdd\}" savecurrent=false}
C {lab_pin.sym} -1280 -480 0 0 {name=l_vdd_1280_480 sig_type=std_logic lab=vdd}
C {gnd.sym} -1280 -420 0 0 {name=gVddm lab=GND}
C {vsource.sym} -1160 -450 0 0 {name=Vss value="0" savecurrent=false}
C {lab_pin.sym} -1160 -480 0 0 {name=l_vss_1160_480 sig_type=std_logic lab=vss}
C {gnd.sym} -1160 -420 0 0 {name=gVssm lab=GND}
C {vsource.sym} -1040 -450 0 0 {name=Vcm value="0" savecurrent=false}
C {lab_pin.sym} -1040 -480 0 0 {name=l_cm_1040_480 sig_type=std_logic lab=cm}
C {lab_pin.sym} -1040 -420 0 0 {name=l_racc_1040_420 sig_type=std_logic lab=racc}
T {ramp: racc steps by v(rstep) in the middle of the reset of cycles 3, 5, 7, ...} -900 -580 0 0 0.3 0.3 {}
C {vsource.sym} -880 -450 0 0 {name=Vrwin value="pulse(0 1 \{3*tper+tlow/2-twin/2\} 100p 100p \{twin-100p\} \{2*tper\})" savecurrent=false}
C {lab_pin.sym} -880 -480 0 0 {name=l_rwin_880_480 sig_type=std_logic lab=rwin}
C {gnd.sym} -880 -420 0 0 {name=gVrwinm lab=GND}
C {vsource.sym} -760 -450 0 0 {name=Vrstep value="0" savecurrent=false}
C {lab_pin.sym} -760 -480 0 0 {name=l_rstep_760_480 sig_type=std_logic lab=rstep}
C {gnd.sym} -760 -420 0 0 {name=gVrstepm lab=GND}
C {asrc.sym} -640 -450 0 0 {name=Bramp function="i=v(rwin)*v(rstep)*cramp/twin"}
C {gnd.sym} -640 -480 0 0 {name=gBrampp lab=GND}
C {lab_pin.sym} -640 -420 0 0 {name=l_racc_640_420 sig_type=std_logic lab=racc}
C {capa.sym} -520 -450 0 0 {name=Cramp m=1 value=\{cramp\}}
C {lab_pin.sym} -520 -480 0 0 {name=l_racc_520_480 sig_type=std_logic lab=racc}
C {gnd.sym} -520 -420 0 0 {name=gCramp lab=GND}
C {res.sym} -400 -450 0 0 {name=Rramp value=1e12 m=1}
C {lab_pin.sym} -400 -480 0 0 {name=l_racc_400_480 sig_type=std_logic lab=racc}
C {gnd.sym} -400 -420 0 0 {name=gRrampm lab=GND}
T {differential input: -vin in cycle 0, then +vin in odd cycles, -vin in even ones (changes in mid-reset; the large-differential points alter its levels)} -1300 -320 0 0 0.3 0.3 {}
C {vsource.sym} -1280 -180 0 0 {name=Vpat value="pulse(\{-vin\} \{vin\} \{tper+tlow/2-tedge\} \{tedge\} \{tedge\} \{tper-tedge\} \{2*tper\})" savecurrent=false}
C {lab_pin.sym} -1280 -210 0 0 {name=l_dif_1280_210 sig_type=std_logic lab=dif}
C {gnd.sym} -1280 -150 0 0 {name=gVpatm lab=GND}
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
T {clock (low = reset) and the forced half (sel = 1: nFET half, 0: pFET half)} -1300 260 0 0 0.3 0.3 {}
C {vsource.sym} -1280 400 0 0 {name=Vclk value="pulse(0 \{vdd\} \{tlow\} \{tedge\} \{tedge\} \{thigh-tedge\} \{tper\})" savecurrent=false}
C {lab_pin.sym} -1280 370 0 0 {name=l_clk_1280_370 sig_type=std_logic lab=clk}
C {gnd.sym} -1280 430 0 0 {name=gVclkm lab=GND}
C {vsource.sym} -1160 400 0 0 {name=Vsel value="\{vsel\}" savecurrent=false}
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
.param vin=CACE\{vin_diff\} vsel=\{CACE\{sel\}*vdd\} cramp=1n twin=2n
.save v(clk) v(done) v(outp) v(outn) v(cm)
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
let fin = CACE\{f_in\}
let fout = CACE\{f_out\}
let npts = CACE\{scan_points\}
let nstep = CACE\{bisect_steps\}
let tfast = CACE\{t_fast\}
let rmargin = CACE\{ramp_margin\}
let rstep = CACE\{ramp_step\}
* large-differential points: each input a linear function of the step edge E (fractions of VDD), hi = ha * E + hb and
* lo = la * E + lb; each value comes in parentheses (compose reads a bare negative value as a subtraction);
* compose needs one value, so the default lists hold a 0 that nld = 0 never reads
let nld = CACE\{ld_points|0\}
compose ldha values CACE\{ld_hi_a|0\}
compose ldhb values CACE\{ld_hi_b|0\}
compose ldla values CACE\{ld_lo_a|0\}
compose ldlb values CACE\{ld_lo_b|0\}
let dir = 1
if fout < fin
  let dir = -1
end
let ncyc = 4
let tstop = (ncyc + 1) * tper
* step edge: last working point si, first failing point so; state ss: 0 every scan point worked, 1 bracketed,
* 2 the scan's first point (f_in) failed; nrs counts scan points past the first failure that worked again.
* The fast edge (decision within t_fast as well): fi, fo, fs, nrf the same way.
let si = fin
let so = fout
let ss = 0
let nrs = 0
let fi = fin
let fo = fout
let fs = 0
let nrf = 0
let phase = 0
let j = 0
let k = 0
let f = 0
let vcmv = 0
let pstep = 0
let pfast = 0
let c = 0
let sg = 0
let tend = 0
let dp = 0
let dn = 0
let ok = 0
let t0 = 0
let tclk = 0
let dmax = 0
let tdone = 0
let td = 0
let es = 0
let ef = 0
let ein = 0
let eout = 0
let rs = 0
let re = 0
let nlev = 0
let tstopr = 0
let dv = 0
let ee = 0
let hi = 0
let lo = 0
let amp = 0
let mamp = 0
let go = 1
* the pattern source's timing, for altering its levels (exact in the six digits $& writes)
let pdel = tper + tlow / 2 - tedge
let ppw = tper - tedge
let pper = 2 * tper
set wr_singlescale
set wr_vecnames
echo > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}_cycles.data
echo > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}_points.data
echo > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}_ld.data
* ---- phase 0: scan f_in .. f_out; phase 1: bisect the step edge; phase 2: bisect the fast edge; 3: the
* large-differential points (with a bracketed step edge only); 4: done
while phase < 4
  if phase = 0
    let f = fin + j * (fout - fin) / (npts - 1)
  end
  if phase = 1
    let f = (si + so) / 2
  end
  if phase = 2
    let f = (fi + fo) / 2
  end
  let go = 1
  if phase = 3
    let ee = (si + so) / 2
    let hi = ldha[k] * ee + ldhb[k]
    let lo = ldla[k] * ee + ldlb[k]
    let f = (hi + lo) / 2
    * a point with an input outside the rails is not in the SAR's range: written as not run
    if hi > 1 + 1e-9 or lo > 1 + 1e-9 or hi < -1e-9 or lo < -1e-9
      let go = 0
    end
    echo $&k $&hi $&lo $&go >> CACE\{simpath\}/CACE\{filename\}_CACE\{N\}_ld.data
    let amp = (hi - lo) * vdd
    let mamp = -amp
    alter @vpat[pulse] = [ $&mamp $&amp $&pdel $&tedge $&tedge $&ppw $&pper ]
  end
  if go > 0.5
    let vcmv = f * vdd
    alter vcm dc = $&vcmv
    tran 1n $&tstop 0 $&tmax
    let pstep = 1
    let pfast = 1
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
      if ok < 0.5
        let pstep = 0
        let pfast = 0
      end
      if td > tfast
        let pfast = 0
      end
      echo $&phase $&j $&k $&f $&c $&sg $&dp $&dn $&ok $&td >> CACE\{simpath\}/CACE\{filename\}_CACE\{N\}_cycles.data
      let c = c + 1
    end
    destroy all
    echo $&phase $&j $&k $&f $&pstep $&pfast >> CACE\{simpath\}/CACE\{filename\}_CACE\{N\}_points.data
  end
  * the blocks run last phase first, so a phase entered in this pass is not also updated in it
  if phase = 3
    let k = k + 1
    if k >= nld
      let phase = 4
    end
  end
  if phase = 2
    if pfast > 0.5
      let fi = f
    else
      let fo = f
    end
    let k = k + 1
    if k >= nstep
      let phase = 3
      let k = 0
    end
  end
  if phase = 1
    if pstep > 0.5
      let si = f
    else
      let so = f
    end
    let k = k + 1
    if k >= nstep
      let phase = 2
      let k = 0
      if fs < 0.5 or fs > 1.5
        let phase = 3
      end
    end
  end
  if phase = 0
    if ss < 0.5
      if pstep > 0.5
        let si = f
      else
        let so = f
        let ss = 1
        if j < 0.5
          let ss = 2
        end
      end
    else
      if pstep > 0.5
        let nrs = nrs + 1
      end
    end
    if fs < 0.5
      if pfast > 0.5
        let fi = f
      else
        let fo = f
        let fs = 1
        if j < 0.5
          let fs = 2
        end
      end
    else
      if pfast > 0.5
        let nrf = nrf + 1
      end
    end
    let j = j + 1
    if j > npts - 0.5
      let phase = 1
      let k = 0
      if ss < 0.5 or ss > 1.5
        let phase = 2
        if fs < 0.5 or fs > 1.5
          let phase = 3
        end
      end
    end
  end
  * the large-differential points need the step edge; a phase-3 pass always runs its point k
  if phase = 3
    if nld < 0.5 or ss < 0.5 or ss > 1.5
      let phase = 4
    end
  end
end
* the small differential again for the ramp (its literal value: $& keeps six digits only)
if nld > 0.5
  alter @vpat[pulse] = [ -CACE\{vin_diff\} CACE\{vin_diff\} $&pdel $&tedge $&tedge $&ppw $&pper ]
end
* ---- the ramp: from ramp_margin inside the inner edge to ramp_margin outside the outer one, a level every two cycles
if ss > 0.5 and ss < 1.5 and fs > 0.5 and fs < 1.5
  let es = (si + so) / 2
  let ef = (fi + fo) / 2
  let ein = es
  let eout = ef
  if dir * (ef - es) < 0
    let ein = ef
    let eout = es
  end
  let rs = ein - dir * rmargin
  let re = eout + dir * rmargin
  let nlev = floor(abs(re - rs) / rstep + 0.5) + 1
  let tstopr = (2 * nlev + 1) * tper
  let vcmv = rs * vdd
  let dv = dir * rstep * vdd
  alter vcm dc = $&vcmv
  alter vrstep dc = $&dv
  tran 1n $&tstopr 0 $&tmax
  wrdata CACE\{simpath\}/CACE\{filename\}_CACE\{N\}_ramp.data v(clk) v(done) v(outp) v(outn) v(cm)
  destroy all
end
* ---- summary: per edge its state, working and failing ends; points past the first failure that worked; the ramp
echo $&ss $&si $&so $&nrs $&fs $&fi $&fo $&nrf $&nlev $&rs > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
.endc
"}
