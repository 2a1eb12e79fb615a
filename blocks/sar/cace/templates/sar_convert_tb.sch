v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {sar_adc: the conversion bench (slope-pair, issue 15; run by slope_pair.benches.sar and by CACE; CACE-style placeholders)} -1300 -1100 0 0 0.3 0.3 {}
T {Reset, then the logic's own calibration of both trims at its tie level, then one conversion a t_conv from t_first, conversion j holding} -1300 -1075 0 0 0.3 0.3 {}
T {inputs[j] (LSB of VDD/256) and kinds[j], skip as given (off for the trailing conversion that ends every count). Files (one row a line):} -1300 -1050 0 0 0.3 0.3 {}
T {_cal (code_n code_p cal_busy at t_first), _conv (j level kind code steps t_start t_valid), _dec (j k t_clk t_fall sel dv word outp outn done:} -1300 -1025 0 0 0.3 0.3 {}
T {each comparator clock of conversion j before its valid; dv = vdac - vhold t_look before the clock, the outputs t_look before the fall),} -1300 -1000 0 0 0.3 0.3 {}
T {_wave (the waveforms the second method reads), and the row CACE reads: margin code_error conversions decisions.} -1300 -975 0 0 0.3 0.3 {}
T {Every bench net is driven or read in the code blocks (noconn: xschem sees one connection); clk is a digital node (d_osc).} -1300 -950 0 0 0.3 0.3 {}
C {sar_adc.sym} 0 0 0 0 {name=x1}
C {lab_pin.sym} 0.0 -160.0 3 1 {name=lp0 sig_type=std_logic lab=vdd}
C {noconn.sym} 0.0 -160.0 0 0 {name=nc0}
C {lab_pin.sym} 0.0 160.0 3 0 {name=lp1 sig_type=std_logic lab=vss}
C {noconn.sym} 0.0 160.0 0 0 {name=nc1}
C {lab_pin.sym} -120.0 -120.0 0 0 {name=lp2 sig_type=std_logic lab=vin}
C {noconn.sym} -120.0 -120.0 0 0 {name=nc2}
C {lab_pin.sym} -120.0 -100.0 0 0 {name=lp3 sig_type=std_logic lab=clk}
C {noconn.sym} -120.0 -100.0 0 0 {name=nc3}
C {lab_pin.sym} -120.0 -80.0 0 0 {name=lp4 sig_type=std_logic lab=rst_n}
C {noconn.sym} -120.0 -80.0 0 0 {name=nc4}
C {lab_pin.sym} -120.0 -60.0 0 0 {name=lp5 sig_type=std_logic lab=start}
C {noconn.sym} -120.0 -60.0 0 0 {name=nc5}
C {lab_pin.sym} -120.0 -40.0 0 0 {name=lp6 sig_type=std_logic lab=kind}
C {noconn.sym} -120.0 -40.0 0 0 {name=nc6}
C {lab_pin.sym} -120.0 -20.0 0 0 {name=lp7 sig_type=std_logic lab=skip_en}
C {noconn.sym} -120.0 -20.0 0 0 {name=nc7}
C {lab_pin.sym} -120.0 0.0 0 0 {name=lp8 sig_type=std_logic lab=cal_req}
C {noconn.sym} -120.0 0.0 0 0 {name=nc8}
C {lab_pin.sym} 120.0 -120.0 0 1 {name=lp9 sig_type=std_logic lab=code7}
C {noconn.sym} 120.0 -120.0 0 0 {name=nc9}
C {lab_pin.sym} 120.0 -100.0 0 1 {name=lp10 sig_type=std_logic lab=code6}
C {noconn.sym} 120.0 -100.0 0 0 {name=nc10}
C {lab_pin.sym} 120.0 -80.0 0 1 {name=lp11 sig_type=std_logic lab=code5}
C {noconn.sym} 120.0 -80.0 0 0 {name=nc11}
C {lab_pin.sym} 120.0 -60.0 0 1 {name=lp12 sig_type=std_logic lab=code4}
C {noconn.sym} 120.0 -60.0 0 0 {name=nc12}
C {lab_pin.sym} 120.0 -40.0 0 1 {name=lp13 sig_type=std_logic lab=code3}
C {noconn.sym} 120.0 -40.0 0 0 {name=nc13}
C {lab_pin.sym} 120.0 -20.0 0 1 {name=lp14 sig_type=std_logic lab=code2}
C {noconn.sym} 120.0 -20.0 0 0 {name=nc14}
C {lab_pin.sym} 120.0 0.0 0 1 {name=lp15 sig_type=std_logic lab=code1}
C {noconn.sym} 120.0 0.0 0 0 {name=nc15}
C {lab_pin.sym} 120.0 20.0 0 1 {name=lp16 sig_type=std_logic lab=code0}
C {noconn.sym} 120.0 20.0 0 0 {name=nc16}
C {lab_pin.sym} 120.0 40.0 0 1 {name=lp17 sig_type=std_logic lab=valid}
C {noconn.sym} 120.0 40.0 0 0 {name=nc17}
C {lab_pin.sym} 120.0 60.0 0 1 {name=lp18 sig_type=std_logic lab=busy}
C {noconn.sym} 120.0 60.0 0 0 {name=nc18}
C {lab_pin.sym} 120.0 80.0 0 1 {name=lp19 sig_type=std_logic lab=cal_busy}
C {noconn.sym} 120.0 80.0 0 0 {name=nc19}
C {lab_pin.sym} 120.0 100.0 0 1 {name=lp20 sig_type=std_logic lab=clk_req}
C {noconn.sym} 120.0 100.0 0 0 {name=nc20}
C {code_shown.sym} 700 -1000 0 0 {name=MODELS only_toplevel=false value="** models, DUT, corner and numerics
.lib CACE\{PDK_ROOT\}/CACE\{PDK\}/libs.tech/combined/sky130.lib.spice CACE\{corner\}
.include CACE\{DUT_path\}
.temp CACE\{temperature\}
** reltol and the largest time step: the comparator's benches' (slope_pair/benches/comparator.py, NUMERICS)
.option reltol=CACE\{reltol\}
.param vdd=CACE\{vdd\}
** supplies; the input, the event's kind and the skip enable are set per conversion in .control (alter)
Vdd vdd 0 \{vdd\}
Vss vss 0 0
Vvin vin 0 pwl(0 0 1 0)
Vkind kind 0 pwl(0 0 1 0)
Vskip skip_en 0 pwl(0 0 1 0)
** reset (the logic calibrates after it), then an event request every t_conv from t_first
Vrst rst_n 0 pwl(0 0 CACE\{t_reset\} 0 \{CACE\{t_reset\}+CACE\{t_edge\}\} \{vdd\})
Vstart start 0 pulse(0 \{vdd\} CACE\{t_first\} CACE\{t_edge\} CACE\{t_edge\} CACE\{t_start_width\} CACE\{t_conv\})
Vcal cal_req 0 0
** the step clock (spec digital_flow's period), a digital oscillator
Vclkctl clk_ctl 0 0
Aclk clk_ctl clk step_clock
.model step_clock d_osc(cntl_array=[-1 1] freq_array=[CACE\{f_clk\} CACE\{f_clk\}] duty_cycle=0.5 init_phase=0)
** The logic's simulation view (its symbol, blocks/sar_logic/xschem/sar_logic.sym, leaves the definition to the
** bench): the RTL, compiled by Icarus (timescale first), run inside ngspice by d_cosim; inputs through
** adc_bridges at VDD/2, outputs through dac_bridges to 0 / VDD. clk stays a digital node: the step clock
** reaches only the logic, so the bench's digital oscillator drives it without an analog edge to simulate.
.subckt sar_logic VDD VSS clk rst_n start kind skip_en cal_req cmp_outp cmp_outn cmp_done cmp_clk
+ sel dac_d7 dac_d6 dac_d5 dac_d4 dac_d3 dac_d2 dac_d1 dac_d0 dac_rst
+ dac_trk dac_hold dac_cal trim_n5 trim_n4 trim_n3 trim_n2 trim_n1 trim_n0 trim_p5
+ trim_p4 trim_p3 trim_p2 trim_p1 trim_p0 code7 code6 code5 code4 code3
+ code2 code1 code0 valid busy cal_busy clk_req
Ain [rst_n start kind skip_en cal_req cmp_outp cmp_outn cmp_done]
+ [rst_n_d start_d kind_d skip_en_d cal_req_d cmp_outp_d cmp_outn_d cmp_done_d] logic_in
Artl [clk rst_n_d start_d kind_d skip_en_d cal_req_d cmp_outp_d cmp_outn_d cmp_done_d]
+ [cmp_clk_d sel_d dac_d7_d dac_d6_d dac_d5_d dac_d4_d dac_d3_d dac_d2_d dac_d1_d dac_d0_d
+ dac_rst_d dac_trk_d dac_hold_d dac_cal_d trim_n5_d trim_n4_d trim_n3_d trim_n2_d trim_n1_d trim_n0_d
+ trim_p5_d trim_p4_d trim_p3_d trim_p2_d trim_p1_d trim_p0_d code7_d code6_d code5_d code4_d
+ code3_d code2_d code1_d code0_d valid_d busy_d cal_busy_d clk_req_d] logic_rtl
Aout [cmp_clk_d sel_d dac_d7_d dac_d6_d dac_d5_d dac_d4_d dac_d3_d dac_d2_d dac_d1_d dac_d0_d
+ dac_rst_d dac_trk_d dac_hold_d dac_cal_d trim_n5_d trim_n4_d trim_n3_d trim_n2_d trim_n1_d trim_n0_d
+ trim_p5_d trim_p4_d trim_p3_d trim_p2_d trim_p1_d trim_p0_d code7_d code6_d code5_d code4_d
+ code3_d code2_d code1_d code0_d valid_d busy_d cal_busy_d clk_req_d]
+ [cmp_clk sel dac_d7 dac_d6 dac_d5 dac_d4 dac_d3 dac_d2 dac_d1 dac_d0
+ dac_rst dac_trk dac_hold dac_cal trim_n5 trim_n4 trim_n3 trim_n2 trim_n1 trim_n0
+ trim_p5 trim_p4 trim_p3 trim_p2 trim_p1 trim_p0 code7 code6 code5 code4
+ code3 code2 code1 code0 valid busy cal_busy clk_req] logic_out
.ends
.model logic_in adc_bridge(in_low=\{vdd/2\} in_high=\{vdd/2\})
.model logic_out dac_bridge(out_low=0 out_high=\{vdd\} t_rise=CACE\{t_edge\} t_fall=CACE\{t_edge\})
** the image's path is relative to the run folder: ngspice lowercases the .model line, quoted strings too,
** so an absolute path with a capital in it would not open (the runners copy the image where this names it)
.model logic_rtl d_cosim simulation=\\"ivlng\\" sim_args=[\\"CACE\{logic_vvp\}\\"]
"}
C {code_shown.sym} 700 -200 0 0 {name=CONTROL only_toplevel=false value=".control
* ---- the conditions as vectors
let vdd = CACE\{vdd\}
let vth = vdd / 2
let lsb = vdd / 2^CACE\{bits\}
let te = CACE\{t_edge\}
let tfirst = CACE\{t_first\}
let tconv = CACE\{t_conv\}
let tvin = CACE\{t_vin\}
let tlook = CACE\{t_look\}
let tmax = CACE\{t_max_step\}
let skip = CACE\{skip\}
compose ins values CACE\{inputs\}
compose kinds values CACE\{kinds\}
let nconv = length(ins)
if length(kinds) ne nconv
  echo kinds and inputs differ in length
  quit 1
end
* ---- conversion j (0-based) holds ins[j] (in LSB) and kinds[j] from the previous conversion's track on; one
* ---- conversion more at the end (the last input, skip off) gives every count below its later clocks
let npt = 2 * nconv
let pv = vector(2 * npt) * 0
let pk = vector(2 * npt) * 0
let j = 0
while j < nconv
  let t0 = tfirst + (j - 1) * tconv + tvin
  if j eq 0
    let t0 = 0
  end
  let vprev = ins[j] * lsb
  let kprev = kinds[j] * vdd
  if j > 0
    let vprev = ins[j - 1] * lsb
    let kprev = kinds[j - 1] * vdd
  end
  let pv[4 * j] = t0
  let pv[4 * j + 1] = vprev
  let pv[4 * j + 2] = t0 + te
  let pv[4 * j + 3] = ins[j] * lsb
  let pk[4 * j] = t0
  let pk[4 * j + 1] = kprev
  let pk[4 * j + 2] = t0 + te
  let pk[4 * j + 3] = kinds[j] * vdd
  let j = j + 1
end
let pv[1] = ins[0] * lsb
let pk[1] = kinds[0] * vdd
let tlast = tfirst + (nconv - 1) * tconv + tvin
let ps = vector(8) * 0
let ps[1] = skip * vdd
let ps[2] = tlast
let ps[3] = skip * vdd
let ps[4] = tlast + te
let ps[5] = 0
let ps[6] = tlast + 2 * te
let ps[7] = 0
alter @vvin[pwl] = pv
alter @vkind[pwl] = pk
alter @vskip[pwl] = ps
let tstop = tfirst + (nconv + 1) * tconv
tran 1n $&tstop 0 $&tmax
* ---- the waveforms the second method reads (slope_pair.benches.sar), every time point ngspice took
let dv = v(x1.vdac) - v(x1.vhold)
let word = (v(x1.dac_d7) gt vth) * 128 + (v(x1.dac_d6) gt vth) * 64 + (v(x1.dac_d5) gt vth) * 32 + (v(x1.dac_d4) gt vth) * 16 + (v(x1.dac_d3) gt vth) * 8 + (v(x1.dac_d2) gt vth) * 4 + (v(x1.dac_d1) gt vth) * 2 + (v(x1.dac_d0) gt vth)
let out = (v(code7) gt vth) * 128 + (v(code6) gt vth) * 64 + (v(code5) gt vth) * 32 + (v(code4) gt vth) * 16 + (v(code3) gt vth) * 8 + (v(code2) gt vth) * 4 + (v(code1) gt vth) * 2 + (v(code0) gt vth)
let tn = (v(x1.trim_n5) gt vth) * 32 + (v(x1.trim_n4) gt vth) * 16 + (v(x1.trim_n3) gt vth) * 8 + (v(x1.trim_n2) gt vth) * 4 + (v(x1.trim_n1) gt vth) * 2 + (v(x1.trim_n0) gt vth)
let tp = (v(x1.trim_p5) gt vth) * 32 + (v(x1.trim_p4) gt vth) * 16 + (v(x1.trim_p3) gt vth) * 8 + (v(x1.trim_p2) gt vth) * 4 + (v(x1.trim_p1) gt vth) * 2 + (v(x1.trim_p0) gt vth)
set wr_singlescale
set wr_vecnames
wrdata CACE\{simpath\}/CACE\{filename\}_CACE\{N\}_wave.data v(x1.vdac) v(x1.vhold) v(x1.cmp_clk) v(x1.sel) v(x1.outp) v(x1.outn) v(x1.done) v(valid) v(cal_busy) v(vin) word out
* ---- the calibration the logic ran after reset: its codes, and that it was over before the first event
meas tran cn find tn at=tfirst
meas tran cp find tp at=tfirst
meas tran cbusy find v(cal_busy) at=tfirst
echo $&cn $&cp $&cbusy > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}_cal.data
* ---- per conversion: its code (read as `valid` falls), and per comparator clock before `valid`: the clock's edges,
* ---- the half (sel), the input difference tlook before the clock, the trial word, the pair's outputs before the fall
echo > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}_conv.data
echo > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}_dec.data
let margin = 0
let cerr = 0
let ndec = 0
let j = 0
while j < nconv
  let ts = tfirst + j * tconv
  meas tran tv when v(valid)=vth rise=1 td=ts
  meas tran tvf when v(valid)=vth fall=1 td=tv
  meas tran code find out at=tvf
  let steps = 0
  let k = 1
  while k <= CACE\{bits\}
    meas tran tk when v(x1.cmp_clk)=vth rise=$&k td=ts
    if tk < tv
      let steps = steps + 1
      meas tran tf when v(x1.cmp_clk)=vth fall=1 td=tk
      let tb = tk - tlook
      meas tran dvk find dv at=tb
      meas tran selk find v(x1.sel) at=tk
      meas tran wk find word at=tk
      let tr = tf - tlook
      meas tran opk find v(x1.outp) at=tr
      meas tran onk find v(x1.outn) at=tr
      meas tran dnk find v(x1.done) at=tr
      let saidp = (dnk gt vth) * (opk gt vth) * (onk le vth)
      let wrong = 0
      if dvk > 0
        let wrong = 1 - saidp
      end
      if dvk < 0
        let wrong = saidp
      end
      if wrong > 0
        if abs(dvk) / lsb > margin
          let margin = abs(dvk) / lsb
        end
      end
      let ndec = ndec + 1
      echo $&j $&k $&tk $&tf $&selk $&dvk $&wk $&opk $&onk $&dnk >> CACE\{simpath\}/CACE\{filename\}_CACE\{N\}_dec.data
    end
    let k = k + 1
  end
  let ideal = floor(ins[j])
  if abs(code - ideal) > cerr
    let cerr = abs(code - ideal)
  end
  let lvl = ins[j]
  let knd = kinds[j]
  echo $&j $&lvl $&knd $&code $&steps $&ts $&tv >> CACE\{simpath\}/CACE\{filename\}_CACE\{N\}_conv.data
  let j = j + 1
end
* ---- the row CACE reads: the worst wrong-decision margin (LSB at the comparator's inputs), the largest code error
* ---- against the ideal quantiser (LSB), conversions, decisions
echo $&margin $&cerr $&nconv $&ndec > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
.endc
"}
