v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {dac_sh: kickback bench (slope-pair; run by python -m slope_pair.benches.dac --kick; not a CACE parameter)} -1300 -1100 0 0 0.4 0.4 {}
T {Nominal devices. Per code of the list `codes`, one transient: both tops reset to VDD with code 0 while the hold array's bottom plate} -1300 -1065 0 0 0.3 0.3 {}
T {tracks vin = code VDD / 2^bits; rst falls at t_start (the sample), trk t_gap later, hold t_gap later; the code at t_code; then at} -1300 -1040 0 0 0.3 0.3 {}
T {t_kick an equal charge q_kick is pulled from each top plate by a trapezoid current source (t_kedge up, t_kflat flat, t_kedge down;} -1300 -1015 0 0 0.3 0.3 {}
T {I = q_kick / (t_kflat + t_kedge)), as the comparator's input pair pulls it at a clock. dd = vdac - vhold read 1 ns before the kick} -1300 -990 0 0 0.3 0.3 {}
T {(pre), at the middle of the flat part (mid), its max and min over the kick, and t_post after its end (post); vdac and vhold before it.} -1300 -965 0 0 0.3 0.3 {}
T {Writes _kick.data (code pre mid dmax dmin post dpre hpre) and CACE\{filename\}_CACE\{N\}.data: the code count, the least and} -1300 -940 0 0 0.3 0.3 {}
T {the largest mid - pre. cload: the comparator pair's input capacitance in reset on each top plate (bench element).} -1300 -915 0 0 0.3 0.3 {}
C {vsource.sym} -1280 -700 0 0 {name=Vdd value="\{vdd\}" savecurrent=false}
C {lab_pin.sym} -1280 -730 0 0 {name=l_vdd sig_type=std_logic lab=vdd}
C {gnd.sym} -1280 -670 0 0 {name=gVddm lab=GND}
C {vsource.sym} -1160 -700 0 0 {name=Vss value="0" savecurrent=false}
C {lab_pin.sym} -1160 -730 0 0 {name=l_vss sig_type=std_logic lab=vss}
C {gnd.sym} -1160 -670 0 0 {name=gVssm lab=GND}
C {vsource.sym} -1040 -700 0 0 {name=Vvin value="0" savecurrent=false}
C {lab_pin.sym} -1040 -730 0 0 {name=l_vin sig_type=std_logic lab=vin}
C {gnd.sym} -1040 -670 0 0 {name=gVvinm lab=GND}
C {vsource.sym} -920 -700 0 0 {name=Vcal value="0" savecurrent=false}
C {lab_pin.sym} -920 -730 0 0 {name=l_cal sig_type=std_logic lab=cal}
C {gnd.sym} -920 -670 0 0 {name=gVcalm lab=GND}
T {control: rst falls at ts (the sample); trk falls t_gap after it, hold rises t_gap later; vin altered per code by the control} -1300 -600 0 0 0.3 0.3 {}
C {vsource.sym} -1280 -500 0 0 {name=Vrst value="pulse(\{vdd\} 0 \{ts\} \{te\} \{te\} 1 2)" savecurrent=false}
C {lab_pin.sym} -1280 -530 0 0 {name=l_rst sig_type=std_logic lab=rst}
C {gnd.sym} -1280 -470 0 0 {name=gVrstm lab=GND}
C {vsource.sym} -1120 -500 0 0 {name=Vtrk value="pulse(\{vdd\} 0 \{ts+tg\} \{te\} \{te\} 1 2)" savecurrent=false}
C {lab_pin.sym} -1120 -530 0 0 {name=l_trk sig_type=std_logic lab=trk}
C {gnd.sym} -1120 -470 0 0 {name=gVtrkm lab=GND}
C {vsource.sym} -960 -500 0 0 {name=Vhold value="pulse(0 \{vdd\} \{ts+2*tg\} \{te\} \{te\} 1 2)" savecurrent=false}
C {lab_pin.sym} -960 -530 0 0 {name=l_hold sig_type=std_logic lab=hold}
C {gnd.sym} -960 -470 0 0 {name=gVholdm lab=GND}
T {bits: altered per code by the control (pulse: the code's bits rise at t_code and stay)} -1300 -380 0 0 0.3 0.3 {}
C {vsource.sym} -1280 -280 0 0 {name=Vd0 value="0" savecurrent=false}
C {lab_pin.sym} -1280 -310 0 0 {name=l_d0 sig_type=std_logic lab=d0}
C {gnd.sym} -1280 -250 0 0 {name=gVd0m lab=GND}
C {vsource.sym} -1140 -280 0 0 {name=Vd1 value="0" savecurrent=false}
C {lab_pin.sym} -1140 -310 0 0 {name=l_d1 sig_type=std_logic lab=d1}
C {gnd.sym} -1140 -250 0 0 {name=gVd1m lab=GND}
C {vsource.sym} -1000 -280 0 0 {name=Vd2 value="0" savecurrent=false}
C {lab_pin.sym} -1000 -310 0 0 {name=l_d2 sig_type=std_logic lab=d2}
C {gnd.sym} -1000 -250 0 0 {name=gVd2m lab=GND}
C {vsource.sym} -860 -280 0 0 {name=Vd3 value="0" savecurrent=false}
C {lab_pin.sym} -860 -310 0 0 {name=l_d3 sig_type=std_logic lab=d3}
C {gnd.sym} -860 -250 0 0 {name=gVd3m lab=GND}
C {vsource.sym} -720 -280 0 0 {name=Vd4 value="0" savecurrent=false}
C {lab_pin.sym} -720 -310 0 0 {name=l_d4 sig_type=std_logic lab=d4}
C {gnd.sym} -720 -250 0 0 {name=gVd4m lab=GND}
C {vsource.sym} -580 -280 0 0 {name=Vd5 value="0" savecurrent=false}
C {lab_pin.sym} -580 -310 0 0 {name=l_d5 sig_type=std_logic lab=d5}
C {gnd.sym} -580 -250 0 0 {name=gVd5m lab=GND}
C {vsource.sym} -440 -280 0 0 {name=Vd6 value="0" savecurrent=false}
C {lab_pin.sym} -440 -310 0 0 {name=l_d6 sig_type=std_logic lab=d6}
C {gnd.sym} -440 -250 0 0 {name=gVd6m lab=GND}
C {vsource.sym} -300 -280 0 0 {name=Vd7 value="0" savecurrent=false}
C {lab_pin.sym} -300 -310 0 0 {name=l_d7 sig_type=std_logic lab=d7}
C {gnd.sym} -300 -250 0 0 {name=gVd7m lab=GND}
T {the comparator's input capacitance (cload) and the kick, equal on both top plates} -1300 120 0 0 0.3 0.3 {}
C {capa.sym} -1280 300 0 0 {name=Cldac m=1 value=CACE\{cload\}}
C {lab_pin.sym} -1280 270 0 0 {name=l_cl1 sig_type=std_logic lab=vdac}
C {gnd.sym} -1280 330 0 0 {name=gCldacm lab=GND}
C {capa.sym} -1160 300 0 0 {name=Clhold m=1 value=CACE\{cload\}}
C {lab_pin.sym} -1160 270 0 0 {name=l_cl2 sig_type=std_logic lab=vhold}
C {gnd.sym} -1160 330 0 0 {name=gClholdm lab=GND}
C {isource.sym} -1000 300 0 0 {name=Ikdac value="pulse(0 \{ik\} \{tk\} \{tke\} \{tke\} \{tkf\} 1)"}
C {lab_pin.sym} -1000 270 0 0 {name=l_ik1 sig_type=std_logic lab=vdac}
C {gnd.sym} -1000 330 0 0 {name=gIkdacm lab=GND}
C {isource.sym} -880 300 0 0 {name=Ikhold value="pulse(0 \{ik\} \{tk\} \{tke\} \{tke\} \{tkf\} 1)"}
C {lab_pin.sym} -880 270 0 0 {name=l_ik2 sig_type=std_logic lab=vhold}
C {gnd.sym} -880 330 0 0 {name=gIkholdm lab=GND}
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
** reltol, t_max_step: see slope_pair/benches/dac.py (KICK_NUMERICS)
.option reltol=CACE\{reltol\}
.param vdd=CACE\{vdd\} ts=CACE\{t_start\} tg=CACE\{t_gap\} te=CACE\{t_edge\}
.param tk=CACE\{t_kick\} tke=CACE\{t_kedge\} tkf=CACE\{t_kflat\} ik=\{CACE\{q_kick\}/(tkf+tke)\}
.save v(vdac) v(vhold)
"}
C {code_shown.sym} 700 -700 0 0 {name=CONTROL only_toplevel=false value=".control
* ---- the conditions again, as vectors (the same placeholders as the .param lines)
let vdd = CACE\{vdd\}
let te = CACE\{t_edge\}
let tc = CACE\{t_code\}
let tk = CACE\{t_kick\}
let tke = CACE\{t_kedge\}
let tkf = CACE\{t_kflat\}
let tpost = CACE\{t_post\}
let tmax = CACE\{t_max_step\}
let nbits = CACE\{bits\}
compose codes values CACE\{codes\}
let ncodes = length(codes)
let tpre = tk - 1n
let tmid = tk + tke + tkf / 2
let tend = tk + 2 * tke + tkf
let tout = tend + tpost
let tstop = tout + 5n
set wr_singlescale
set wr_vecnames
set appendwrite
echo > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}_kick.data
let dvmin = 1
let dvmax = -1
let j = 0
while j < ncodes
  let code = codes[j]
  let vin = code * vdd / 2 ^ nbits
  alter @vvin[dc] = $&vin
  let x = floor(code / 1)
  let b = x - 2 * floor(x / 2)
  let hi = b * vdd
  alter @vd0[pulse] = [ 0 $&hi $&tc $&te $&te 1 2 ]
  let x = floor(code / 2)
  let b = x - 2 * floor(x / 2)
  let hi = b * vdd
  alter @vd1[pulse] = [ 0 $&hi $&tc $&te $&te 1 2 ]
  let x = floor(code / 4)
  let b = x - 2 * floor(x / 2)
  let hi = b * vdd
  alter @vd2[pulse] = [ 0 $&hi $&tc $&te $&te 1 2 ]
  let x = floor(code / 8)
  let b = x - 2 * floor(x / 2)
  let hi = b * vdd
  alter @vd3[pulse] = [ 0 $&hi $&tc $&te $&te 1 2 ]
  let x = floor(code / 16)
  let b = x - 2 * floor(x / 2)
  let hi = b * vdd
  alter @vd4[pulse] = [ 0 $&hi $&tc $&te $&te 1 2 ]
  let x = floor(code / 32)
  let b = x - 2 * floor(x / 2)
  let hi = b * vdd
  alter @vd5[pulse] = [ 0 $&hi $&tc $&te $&te 1 2 ]
  let x = floor(code / 64)
  let b = x - 2 * floor(x / 2)
  let hi = b * vdd
  alter @vd6[pulse] = [ 0 $&hi $&tc $&te $&te 1 2 ]
  let x = floor(code / 128)
  let b = x - 2 * floor(x / 2)
  let hi = b * vdd
  alter @vd7[pulse] = [ 0 $&hi $&tc $&te $&te 1 2 ]
  tran 20p $&tstop 0 $&tmax
  let dd = v(vdac) - v(vhold)
  meas tran pre find dd at=$&tpre
  meas tran mid find dd at=$&tmid
  meas tran dmax max dd from=$&tk to=$&tend
  meas tran dmin min dd from=$&tk to=$&tend
  meas tran post find dd at=$&tout
  meas tran dpre find v(vdac) at=$&tpre
  meas tran hpre find v(vhold) at=$&tpre
  echo $&code $&pre $&mid $&dmax $&dmin $&post $&dpre $&hpre >> CACE\{simpath\}/CACE\{filename\}_CACE\{N\}_kick.data
  let dv = mid - pre
  if dv < dvmin
    let dvmin = dv
  end
  if dv > dvmax
    let dvmax = dv
  end
  destroy all
  let j = j + 1
end
* ---- summary: the code count, the least and the largest mid - pre
echo $&ncodes $&dvmin $&dvmax > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
.endc
"}
