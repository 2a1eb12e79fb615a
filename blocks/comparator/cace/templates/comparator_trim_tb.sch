v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {comparator_pair: trim bench (slope-pair; run by CACE and by slope_pair.benches.comparator_trim)} -1300 -900 0 0 0.4 0.4 {}
T {Nominal devices, vcm = vcm_fraction x VDD. For each half (sel = 1: nFET half, trim tn5..tn0; sel = 0: pFET half,} -1300 -865 0 0 0.3 0.3 {}
T {tp5..tp0; the other half's trim at 32) the offset Vos (inp - inn at which the decision flips) by bisection, one clock} -1300 -837 0 0 0.3 0.3 {}
T {cycle a step after a warm-up cycle, inp - inn = centre + acc, each search in its own window: code 32 (untrimmed)} -1300 -809 0 0 0.3 0.3 {}
T {about 0; code 0 (bit 5 cleared) above Vos(32); codes 48 40 36 34 33 (bit i set) below Vos(32) about the binary share} -1300 -781 0 0 0.3 0.3 {}
T {of bit 5's shift; codes 63 31 47 about their superposition prediction. A search ending at its window's edge is not} -1300 -753 0 0 0.3 0.3 {}
T {valid. Writes CACE\{filename\}_CACE\{N\}.data (largest step in LSB, four ranges, wrong-sign bits, negative steps,} -1300 -725 0 0 0.3 0.3 {}
T {invalid searches) and _codes.data (sel code centre span steps vos valid undecided) in CACE\{simpath\}.} -1300 -697 0 0 0.3 0.3 {}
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
T {bisection, one clock cycle a step (a SAR in the bench): after the decision of cycle c >= 1, acc moves by} -1300 -320 0 0 0.3 0.3 {}
T {v(spn) / 2^c (the search's span), down if outp = 1; the window closes 0.5 ns before the clock falls} -1300 -295 0 0 0.3 0.3 {}
C {vsource.sym} -1280 -180 0 0 {name=Vsar_en value="0" savecurrent=false}
C {lab_pin.sym} -1280 -210 0 0 {name=l_sar_en_1280_210 sig_type=std_logic lab=sar_en}
C {gnd.sym} -1280 -150 0 0 {name=gVsar_enm lab=GND}
C {vsource.sym} -1160 -180 0 0 {name=Vwin value="pulse(0 1 \{tper+tper-twin-0.6n\} 100p 100p \{twin-100p\} \{tper\})" savecurrent=false}
C {lab_pin.sym} -1160 -210 0 0 {name=l_win_1160_210 sig_type=std_logic lab=win}
C {gnd.sym} -1160 -150 0 0 {name=gVwinm lab=GND}
C {asrc.sym} -1040 -180 0 0 {name=Bsar function="i=v(sar_en)*v(win)*csar*v(spn)/pow(2,min(floor(time/tper),60))/twin*(v(outp) > vdd/2 ? -1 : 1)"}
C {gnd.sym} -1040 -210 0 0 {name=gBsarp lab=GND}
C {lab_pin.sym} -1040 -150 0 0 {name=l_acc_1040_150 sig_type=std_logic lab=acc}
C {capa.sym} -920 -180 0 0 {name=Csar m=1 value=\{csar\}}
C {lab_pin.sym} -920 -210 0 0 {name=l_acc_920_210 sig_type=std_logic lab=acc}
C {gnd.sym} -920 -150 0 0 {name=gCsar lab=GND}
C {res.sym} -800 -180 0 0 {name=Rsar value=1e12 m=1}
C {lab_pin.sym} -800 -210 0 0 {name=l_acc_800_210 sig_type=std_logic lab=acc}
C {gnd.sym} -800 -150 0 0 {name=gRsarm lab=GND}
C {vsource.sym} -680 -180 0 0 {name=Vspan value="0" savecurrent=false}
C {lab_pin.sym} -680 -210 0 0 {name=l_spn_680_210 sig_type=std_logic lab=spn}
C {gnd.sym} -680 -150 0 0 {name=gVspanm lab=GND}
C {vsource.sym} -560 -180 0 0 {name=Vctr value="0" savecurrent=false}
C {lab_pin.sym} -560 -210 0 0 {name=l_ctr_560_210 sig_type=std_logic lab=ctr}
C {gnd.sym} -560 -150 0 0 {name=gVctrm lab=GND}
C {vcvs.sym} -440 -180 0 0 {name=Esar value=1}
C {lab_pin.sym} -440 -210 0 0 {name=l_dif_440_210 sig_type=std_logic lab=dif}
C {lab_pin.sym} -440 -150 0 0 {name=l_ctr_440_150 sig_type=std_logic lab=ctr}
C {lab_pin.sym} -480 -200 0 0 {name=l_acc_480_200 sig_type=std_logic lab=acc}
C {gnd.sym} -480 -160 0 0 {name=gEsarcm lab=GND}
T {inp = cm + dif/2, inn = cm - dif/2, dif = centre + acc} -1300 0 0 0 0.3 0.3 {}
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
T {trim codes: each bit a source, 0 or VDD, set by the control script (tn0, tp0 the least significant bits)} -1300 560 0 0 0.3 0.3 {}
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
C {vsource.sym} -680 700 0 0 {name=Vtn5 value="0" savecurrent=false}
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
C {vsource.sym} -680 880 0 0 {name=Vtp5 value="0" savecurrent=false}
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
.param csar=1n twin=2n
.save v(outp) v(outn) v(acc)
"}
C {code_shown.sym} 700 -440 0 0 {name=CONTROL only_toplevel=false value=".control
* ---- the conditions again, as vectors (the same placeholders as the .param lines)
let vdd = CACE\{vdd\}
let half = vdd / 2
let tlow = CACE\{t_reset\}
let thigh = CACE\{t_eval\}
let tper = tlow + thigh
let tmax = CACE\{t_max_step\}
let vcmv = CACE\{vcm_fraction\} * vdd
let lsb = vdd / 2^CACE\{lsb_bits\}
* search windows (V): final interval at most res; code 32 within +-span32; code 0 from msb_lo to msb_hi above
* Vos(32); bit i (i < 5) below Vos(32) by its binary share of bit 5's shift, +- bit_window x that share (at least
* span_min); codes 63 31 47 within +-check_span of their superposition prediction
let res = CACE\{bisect_resolution\}
let span32 = CACE\{span_32\}
let msblo = CACE\{msb_shift_min\}
let msbhi = CACE\{msb_shift_max\}
let bitw = CACE\{bit_window\}
let spanmin = CACE\{span_min\}
let spanchk = CACE\{check_span\}
* ---- the codes of a half in the order searched: 32, bit 5 cleared (0), bits 4..0 set (48 40 36 34 33), then the
* superposition checks 63 31 47; code index j, and bit i's flip is index 6 - i
let codes = vector(10)
let codes[0] = 32
let codes[1] = 0
let codes[2] = 48
let codes[3] = 40
let codes[4] = 36
let codes[5] = 34
let codes[6] = 33
let codes[7] = 63
let codes[8] = 31
let codes[9] = 47
let ncodes = 10
let vos = vector(10)
let vosn = vector(10)
let vosp = vector(10)
let bits = vector(6)
let nbad = 0
let h = 0
let j = 0
let c = 0
let i = 0
let cn = 0
let cp = 0
let rest = 0
let ctr = 0
let spn = 0
let share = 0
let nst = 0
let tstopb = 0
let tendb = 0
let x = 0
let nu = 0
let okb = 0
let dp = 0
let dn = 0
let tc = 0
let bc = 0
let b32 = 0
let vselv = 0
let b0 = 0
let b1 = 0
let b2 = 0
let b3 = 0
let b4 = 0
let b5 = 0
alter vcm dc = $&vcmv
echo > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}_codes.data
let h = 1
while h >= 0
  let vselv = h * vdd
  alter vsel dc = $&vselv
  let vos = 0 * vos
  let j = 0
  while j < ncodes
    * -- the codes: the selected half gets codes[j], the other half 32
    let cn = 32
    let cp = 32
    if h > 0.5
      let cn = codes[j]
    else
      let cp = codes[j]
    end
    let rest = cn
    let i = 0
    while i < 6
      let bits[i] = vdd * (rest - 2 * floor(rest / 2))
      let rest = floor(rest / 2)
      let i = i + 1
    end
    let b0 = bits[0]
    let b1 = bits[1]
    let b2 = bits[2]
    let b3 = bits[3]
    let b4 = bits[4]
    let b5 = bits[5]
    alter vtn0 dc = $&b0
    alter vtn1 dc = $&b1
    alter vtn2 dc = $&b2
    alter vtn3 dc = $&b3
    alter vtn4 dc = $&b4
    alter vtn5 dc = $&b5
    let rest = cp
    let i = 0
    while i < 6
      let bits[i] = vdd * (rest - 2 * floor(rest / 2))
      let rest = floor(rest / 2)
      let i = i + 1
    end
    let b0 = bits[0]
    let b1 = bits[1]
    let b2 = bits[2]
    let b3 = bits[3]
    let b4 = bits[4]
    let b5 = bits[5]
    alter vtp0 dc = $&b0
    alter vtp1 dc = $&b1
    alter vtp2 dc = $&b2
    alter vtp3 dc = $&b3
    alter vtp4 dc = $&b4
    alter vtp5 dc = $&b5
    * -- the search's window: centre and span
    let ctr = 0
    let spn = span32
    if j = 1
      let ctr = vos[0] + (msblo + msbhi) / 2
      let spn = (msbhi - msblo) / 2
    end
    if j > 1 and j < 7
      let share = (vos[1] - vos[0]) / 2^(j - 1)
      let ctr = vos[0] - abs(share)
      let spn = bitw * abs(share)
      if spn < spanmin
        let spn = spanmin
      end
    end
    if j > 6
      * superposition: Vos(32) plus the measured shift of every bit in which the code differs from 32
      let ctr = vos[0]
      let i = 0
      let rest = codes[j]
      while i < 6
        let bc = rest - 2 * floor(rest / 2)
        let rest = floor(rest / 2)
        let b32 = 0
        if i = 5
          let b32 = 1
        end
        if bc <> b32
          let ctr = ctr + vos[6 - i] - vos[0]
        end
        let i = i + 1
      end
      let spn = spanchk
    end
    let nst = -floor(-ln(2 * spn / res) / ln(2))
    if nst < 1
      let nst = 1
    end
    let tstopb = (nst + 1) * tper
    let tendb = tstopb - 0.2n
    alter vctr dc = $&ctr
    alter vspan dc = $&spn
    * -- bisection, one clock cycle a step after a warm-up cycle
    alter vsar_en dc = 1
    tran 1n $&tstopb 0 $&tmax
    meas tran x find v(acc) at=$&tendb
    let nu = 0
    let c = 1
    while c <= nst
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
    if abs(x) > spn - 4 * spn / 2^nst or nu > 2
      let okb = 0
      let nbad = nbad + 1
    end
    let vos[j] = ctr + x
    let c = codes[j]
    let x = vos[j]
    echo $&h $&c $&ctr $&spn $&nst $&x $&okb $&nu >> CACE\{simpath\}/CACE\{filename\}_CACE\{N\}_codes.data
    let j = j + 1
  end
  if h > 0.5
    let vosn = vos
  else
    let vosp = vos
  end
  let h = h - 1
end
* ---- summary, the row CACE reads. Per half: bit weights d_i = |Vos(32 ^ 2^i) - Vos(32)| / 2 (a bit whose flip
* to 1 does not lower Vos counts as wrong), every step c -> c + 1 from the weights (the largest, and how many are
* negative), the ranges |Vos(0) - Vos(32)| and |Vos(63) - Vos(32)|
let smax = -1
let nneg = 0
let nwrong = 0
let dw = vector(6)
let rng = vector(4)
let st = 0
let k = 0
let h = 0
while h < 2
  if h > 0.5
    let vos = vosn
  else
    let vos = vosp
  end
  let i = 0
  while i < 6
    let dw[i] = abs(vos[6 - i] - vos[0]) / 2
    let i = i + 1
  end
  let i = 0
  while i < 5
    if vos[6 - i] >= vos[0]
      let nwrong = nwrong + 1
    end
    let i = i + 1
  end
  if vos[1] <= vos[0]
    let nwrong = nwrong + 1
  end
  let c = 0
  while c < 63
    let k = 0
    let rest = c
    while rest - 2 * floor(rest / 2) > 0.5
      let rest = floor(rest / 2)
      let k = k + 1
    end
    let st = 2 * dw[k]
    let i = 0
    while i < k
      let st = st - 2 * dw[i]
      let i = i + 1
    end
    if st > smax
      let smax = st
    end
    if st < 0
      let nneg = nneg + 1
    end
    let c = c + 1
  end
  let rng[2 * h] = abs(vos[1] - vos[0])
  let rng[2 * h + 1] = abs(vos[7] - vos[0])
  let h = h + 1
end
* an invalid search makes every figure fail its limit: a step of 1000 LSB and no range
if nbad > 0
  let smax = 1000 * lsb
  let rng = 0 * rng
end
let smaxl = smax / lsb
let rpl = rng[0]
let rph = rng[1]
let rnl = rng[2]
let rnh = rng[3]
echo $&smaxl $&rnl $&rnh $&rpl $&rph $&nwrong $&nneg $&nbad > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
.endc
"}
