v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {dac_sh: conversion energy bench (slope-pair; run by CACE and by slope_pair.benches.dac)} -1300 -1100 0 0 0.4 0.4 {}
T {Nominal devices, vin = 0 (the hold array's bottom plate stays at VSS: the DAC alone switches). Per code of the set} -1300 -1065 0 0 0.3 0.3 {}
T {(code_first + j code_step, j < code_count), and first a baseline with no trial: one transient of a plain SAR conversion:} -1300 -1040 0 0 0.3 0.3 {}
T {tops reset to VDD, released at t_start (the sample), trk falls, hold rises; bit i (MSB first) set at t_start + 3 t_gap +} -1300 -1015 0 0 0.3 0.3 {}
T {(7 - i) t_trial and cleared t_trial / 2 later if the code's bit is 0 (a 0 decision), else held; every bit cleared at the} -1300 -990 0 0 0.3 0.3 {}
T {end; then rst, hold, trk back. Energy = VDD x the charge drawn from VDD over the whole transient (integ of i(vdd)).} -1300 -965 0 0 0.3 0.3 {}
T {Writes _codes.data (code q e vpre vmsb), _wave.data (time i(vdd) per transient) and CACE\{filename\}_CACE\{N\}.data:} -1300 -940 0 0 0.3 0.3 {}
T {e_mean (the mean over the code set), e_base (the baseline), the code count, vpre and vmsb of the first code (vdac before} -1300 -915 0 0 0.3 0.3 {}
T {the first trial and at the end of the MSB trial: the top plate's division g).} -1300 -890 0 0 0.3 0.3 {}
C {vsource.sym} -1280 -700 0 0 {name=Vdd value="\{vdd\}" savecurrent=false}
C {lab_pin.sym} -1280 -730 0 0 {name=l_vdd_1280_700 sig_type=std_logic lab=vdd}
C {gnd.sym} -1280 -670 0 0 {name=gVddm lab=GND}
C {vsource.sym} -1160 -700 0 0 {name=Vss value="0" savecurrent=false}
C {lab_pin.sym} -1160 -730 0 0 {name=l_vss_1160_700 sig_type=std_logic lab=vss}
C {gnd.sym} -1160 -670 0 0 {name=gVssm lab=GND}
C {vsource.sym} -1040 -700 0 0 {name=Vvin value="0" savecurrent=false}
C {lab_pin.sym} -1040 -730 0 0 {name=l_vin_1040_700 sig_type=std_logic lab=vin}
C {gnd.sym} -1040 -670 0 0 {name=gVvinm lab=GND}
C {vsource.sym} -920 -700 0 0 {name=Vcal value="0" savecurrent=false}
C {lab_pin.sym} -920 -730 0 0 {name=l_cal_920_700 sig_type=std_logic lab=cal}
C {gnd.sym} -920 -670 0 0 {name=gVcalm lab=GND}
T {control: rst falls at ts (the sample) and rises after the trials; trk falls t_gap after rst, hold rises t_gap later} -1300 -600 0 0 0.3 0.3 {}
C {vsource.sym} -1280 -500 0 0 {name=Vrst value="pulse(\{vdd\} 0 \{ts\} \{te\} \{te\} \{tend+tg-ts-te\} 1)" savecurrent=false}
C {lab_pin.sym} -1280 -530 0 0 {name=l_rst_1280_500 sig_type=std_logic lab=rst}
C {gnd.sym} -1280 -470 0 0 {name=gVrstm lab=GND}
C {vsource.sym} -1120 -500 0 0 {name=Vtrk value="pulse(\{vdd\} 0 \{ts+tg\} \{te\} \{te\} \{tend+2*tg-ts-te\} 1)" savecurrent=false}
C {lab_pin.sym} -1120 -530 0 0 {name=l_trk_1120_500 sig_type=std_logic lab=trk}
C {gnd.sym} -1120 -470 0 0 {name=gVtrkm lab=GND}
C {vsource.sym} -960 -500 0 0 {name=Vhold value="pulse(0 \{vdd\} \{ts+2*tg\} \{te\} \{te\} \{tend-ts-te\} 1)" savecurrent=false}
C {lab_pin.sym} -960 -530 0 0 {name=l_hold_960_500 sig_type=std_logic lab=hold}
C {gnd.sym} -960 -470 0 0 {name=gVholdm lab=GND}
T {bits: altered per code by the control (pulse: set at its trial, cleared after half a trial or at the end)} -1300 -380 0 0 0.3 0.3 {}
C {vsource.sym} -1280 -280 0 0 {name=Vd0 value="0" savecurrent=false}
C {lab_pin.sym} -1280 -310 0 0 {name=l_d0_1280_280 sig_type=std_logic lab=d0}
C {gnd.sym} -1280 -250 0 0 {name=gVd0m lab=GND}
C {vsource.sym} -1140 -280 0 0 {name=Vd1 value="0" savecurrent=false}
C {lab_pin.sym} -1140 -310 0 0 {name=l_d1_1140_280 sig_type=std_logic lab=d1}
C {gnd.sym} -1140 -250 0 0 {name=gVd1m lab=GND}
C {vsource.sym} -1000 -280 0 0 {name=Vd2 value="0" savecurrent=false}
C {lab_pin.sym} -1000 -310 0 0 {name=l_d2_1000_280 sig_type=std_logic lab=d2}
C {gnd.sym} -1000 -250 0 0 {name=gVd2m lab=GND}
C {vsource.sym} -860 -280 0 0 {name=Vd3 value="0" savecurrent=false}
C {lab_pin.sym} -860 -310 0 0 {name=l_d3_860_280 sig_type=std_logic lab=d3}
C {gnd.sym} -860 -250 0 0 {name=gVd3m lab=GND}
C {vsource.sym} -720 -280 0 0 {name=Vd4 value="0" savecurrent=false}
C {lab_pin.sym} -720 -310 0 0 {name=l_d4_720_280 sig_type=std_logic lab=d4}
C {gnd.sym} -720 -250 0 0 {name=gVd4m lab=GND}
C {vsource.sym} -580 -280 0 0 {name=Vd5 value="0" savecurrent=false}
C {lab_pin.sym} -580 -310 0 0 {name=l_d5_580_280 sig_type=std_logic lab=d5}
C {gnd.sym} -580 -250 0 0 {name=gVd5m lab=GND}
C {vsource.sym} -440 -280 0 0 {name=Vd6 value="0" savecurrent=false}
C {lab_pin.sym} -440 -310 0 0 {name=l_d6_440_280 sig_type=std_logic lab=d6}
C {gnd.sym} -440 -250 0 0 {name=gVd6m lab=GND}
C {vsource.sym} -300 -280 0 0 {name=Vd7 value="0" savecurrent=false}
C {lab_pin.sym} -300 -310 0 0 {name=l_d7_300_280 sig_type=std_logic lab=d7}
C {gnd.sym} -300 -250 0 0 {name=gVd7m lab=GND}
T {loads: the comparator pair's input in reset} -1000 220 0 0 0.3 0.3 {}
C {capa.sym} -900 300 0 0 {name=Cldac m=1 value=CACE\{cload\}}
C {lab_pin.sym} -900 270 0 0 {name=l_cl1 sig_type=std_logic lab=vdac}
C {gnd.sym} -900 330 0 0 {name=gCldacm lab=GND}
C {capa.sym} -780 300 0 0 {name=Clhold m=1 value=CACE\{cload\}}
C {lab_pin.sym} -780 270 0 0 {name=l_cl2 sig_type=std_logic lab=vhold}
C {gnd.sym} -780 330 0 0 {name=gClholdm lab=GND}
C {dac_sh.sym} 0 0 0 0 {name=x1}
C {lab_pin.sym} 0 -300 3 1 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 300 3 0 {name=l36 sig_type=std_logic lab=vss}
C {lab_pin.sym} -100 -240 0 0 {name=l37 sig_type=std_logic lab=vin}
C {lab_pin.sym} -100 -200 0 0 {name=l38 sig_type=std_logic lab=d0}
C {lab_pin.sym} -100 -160 0 0 {name=l39 sig_type=std_logic lab=d1}
C {lab_pin.sym} -100 -120 0 0 {name=l40 sig_type=std_logic lab=d2}
C {lab_pin.sym} -100 -80 0 0 {name=l41 sig_type=std_logic lab=d3}
C {lab_pin.sym} -100 -40 0 0 {name=l42 sig_type=std_logic lab=d4}
C {lab_pin.sym} -100 0 0 0 {name=l43 sig_type=std_logic lab=d5}
C {lab_pin.sym} -100 40 0 0 {name=l44 sig_type=std_logic lab=d6}
C {lab_pin.sym} -100 80 0 0 {name=l45 sig_type=std_logic lab=d7}
C {lab_pin.sym} -100 120 0 0 {name=l46 sig_type=std_logic lab=rst}
C {lab_pin.sym} -100 160 0 0 {name=l47 sig_type=std_logic lab=trk}
C {lab_pin.sym} -100 200 0 0 {name=l48 sig_type=std_logic lab=hold}
C {lab_pin.sym} -100 240 0 0 {name=l49 sig_type=std_logic lab=cal}
C {lab_pin.sym} 100 -240 0 1 {name=l50 sig_type=std_logic lab=vdac}
C {lab_pin.sym} 100 -200 0 1 {name=l51 sig_type=std_logic lab=vhold}
C {code_shown.sym} 700 -1000 0 0 {name=MODELS only_toplevel=false value="** models, DUT, corner and numerics
.lib CACE\{PDK_ROOT\}/CACE\{PDK\}/libs.tech/combined/sky130.lib.spice CACE\{corner\}
.include CACE\{DUT_path\}
.temp CACE\{temperature\}
.option reltol=CACE\{reltol\}
.param vdd=CACE\{vdd\} ts=CACE\{t_start\} tg=CACE\{t_gap\} te=CACE\{t_edge\} ttr=CACE\{t_trial\}
.param tend=\{ts+3*tg+CACE\{bits\}*ttr\}
.save v(vdac) i(vdd)
"}
C {code_shown.sym} 700 -700 0 0 {name=CONTROL only_toplevel=false value=".control
* ---- the conditions again, as vectors (the same placeholders as the .param lines)
let vdd = CACE\{vdd\}
let ts = CACE\{t_start\}
let tg = CACE\{t_gap\}
let te = CACE\{t_edge\}
let ttr = CACE\{t_trial\}
let ttail = CACE\{t_tail\}
let tmax = CACE\{t_max_step\}
let nbits = CACE\{bits\}
let cfirst = CACE\{code_first\}
let cstep = CACE\{code_step\}
let ncount = CACE\{code_count\}
let tend = ts + 3 * tg + nbits * ttr
let tstop = tend + 3 * tg + ttail
let tpre = ts + 3 * tg - 1n
let tmsb = ts + 3 * tg + ttr / 2 - 1n
set wr_singlescale
set wr_vecnames
set appendwrite
echo > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}_codes.data
echo > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}_wave.data
let esum = 0
let ebase = 0
let vpre0 = 0
let vmsb0 = 0
* j = -1: the baseline (no trial); then the code set
let j = -1
while j < ncount
  let code = cfirst + j * cstep
  if j < 0
    let code = -1
  end
  let tb = ts + 3 * tg + (7) * ttr
  let x = floor(code / 1)
  let b = x - 2 * floor(x / 2)
  let pw = ttr / 2 - te
  if b > 0.5
    let pw = tend - tb - te
  end
  let hi = vdd
  if code < 0
    let hi = 0
  end
  alter @vd0[pulse] = [ 0 $&hi $&tb $&te $&te $&pw 1 ]
  let tb = ts + 3 * tg + (6) * ttr
  let x = floor(code / 2)
  let b = x - 2 * floor(x / 2)
  let pw = ttr / 2 - te
  if b > 0.5
    let pw = tend - tb - te
  end
  let hi = vdd
  if code < 0
    let hi = 0
  end
  alter @vd1[pulse] = [ 0 $&hi $&tb $&te $&te $&pw 1 ]
  let tb = ts + 3 * tg + (5) * ttr
  let x = floor(code / 4)
  let b = x - 2 * floor(x / 2)
  let pw = ttr / 2 - te
  if b > 0.5
    let pw = tend - tb - te
  end
  let hi = vdd
  if code < 0
    let hi = 0
  end
  alter @vd2[pulse] = [ 0 $&hi $&tb $&te $&te $&pw 1 ]
  let tb = ts + 3 * tg + (4) * ttr
  let x = floor(code / 8)
  let b = x - 2 * floor(x / 2)
  let pw = ttr / 2 - te
  if b > 0.5
    let pw = tend - tb - te
  end
  let hi = vdd
  if code < 0
    let hi = 0
  end
  alter @vd3[pulse] = [ 0 $&hi $&tb $&te $&te $&pw 1 ]
  let tb = ts + 3 * tg + (3) * ttr
  let x = floor(code / 16)
  let b = x - 2 * floor(x / 2)
  let pw = ttr / 2 - te
  if b > 0.5
    let pw = tend - tb - te
  end
  let hi = vdd
  if code < 0
    let hi = 0
  end
  alter @vd4[pulse] = [ 0 $&hi $&tb $&te $&te $&pw 1 ]
  let tb = ts + 3 * tg + (2) * ttr
  let x = floor(code / 32)
  let b = x - 2 * floor(x / 2)
  let pw = ttr / 2 - te
  if b > 0.5
    let pw = tend - tb - te
  end
  let hi = vdd
  if code < 0
    let hi = 0
  end
  alter @vd5[pulse] = [ 0 $&hi $&tb $&te $&te $&pw 1 ]
  let tb = ts + 3 * tg + (1) * ttr
  let x = floor(code / 64)
  let b = x - 2 * floor(x / 2)
  let pw = ttr / 2 - te
  if b > 0.5
    let pw = tend - tb - te
  end
  let hi = vdd
  if code < 0
    let hi = 0
  end
  alter @vd6[pulse] = [ 0 $&hi $&tb $&te $&te $&pw 1 ]
  let tb = ts + 3 * tg + (0) * ttr
  let x = floor(code / 128)
  let b = x - 2 * floor(x / 2)
  let pw = ttr / 2 - te
  if b > 0.5
    let pw = tend - tb - te
  end
  let hi = vdd
  if code < 0
    let hi = 0
  end
  alter @vd7[pulse] = [ 0 $&hi $&tb $&te $&te $&pw 1 ]
  tran 1n $&tstop 0 $&tmax
  wrdata CACE\{simpath\}/CACE\{filename\}_CACE\{N\}_wave.data i(vdd)
  meas tran q integ i(vdd) from=0 to=$&tstop
  meas tran vpre find v(vdac) at=$&tpre
  meas tran vmsb find v(vdac) at=$&tmsb
  let e = -vdd * q
  echo $&code $&q $&e $&vpre $&vmsb >> CACE\{simpath\}/CACE\{filename\}_CACE\{N\}_codes.data
  if j < 0
    let ebase = e
  else
    let esum = esum + e
  end
  if j eq 0
    let vpre0 = vpre
    let vmsb0 = vmsb
  end
  destroy all
  let j = j + 1
end
* ---- summary, the row CACE reads
let emean = esum / ncount
echo $&emean $&ebase $&ncount $&vpre0 $&vmsb0 > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
.endc
"}
