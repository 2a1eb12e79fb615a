v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {dac_sh: every-code bench (slope-pair; run by slope_pair.benches.dac; CACE-style placeholders)} -1300 -1100 0 0 0.4 0.4 {}
T {Per draw (samples = 0: nominal devices, one pass; samples > 0: that many draws, mc_source after setseed; the first level_draws} -1300 -1065 0 0 0.3 0.3 {}
T {draws run (1)-(4), every draw runs (5)). (1) Every code k = 0..255 in its own t_step: both tops reset with code 0 while the hold} -1300 -1040 0 0 0.3 0.3 {}
T {array's bottom plate tracks vin_k = k VDD / 256 (ideal source); rst falls at t_sample (the sample), trk t_gap later, hold t_gap later, the code} -1300 -1015 0 0 0.3 0.3 {}
T {k t_code after the hold; vdac, vhold read before and after the sample, before the code and t_guard before the step ends; settling.} -1300 -990 0 0 0.3 0.3 {}
T {(2) Droop: five (vin code, DAC code) states read t_settle and t_settle + t_droop after the code. (3) Re-track: the top held at VDD} -1300 -965 0 0 0.3 0.3 {}
T {while the bottom plate goes from VSS to a full-scale input: how far vhold rises above VDD. (4) Calibration: cal = 1, reset with code 0} -1300 -940 0 0 0.3 0.3 {}
T {and the hold's bottom at VSS, then code 255: vdac and vhold read 0.5, 1, 2 us later. (5) Bit weights by AC: an AC source on the} -1300 -915 0 0 0.3 0.3 {}
T {DUT's VSS moves every bottom plate at VSS (and bit i's input in antiphase); per state (0: code 0 hold, 1: track, 2 + i: only bit i) the transfers.} -1300 -890 0 0 0.3 0.3 {}
T {cload: the comparator pair's input capacitance in reset on each top plate (bench element). Files (one row a line): _codes (k c dpre} -1300 -865 0 0 0.3 0.3 {}
T {hpre dpost hpost dhold hhold d h tsd tsh), _droop (k case cvin cdac d1 h1 d2 h2), _retrack (k rise), _cal (k d1 h1 d2 h2 d3 h3), _ac (k state td} -1300 -840 0 0 0.3 0.3 {}
T {th); the main .data (the row CACE reads): dnl inl (mean + 3 sigma over the draws of each one's worst, AC weights), gain_error} -1300 -815 0 0 0.3 0.3 {}
T {(largest magnitude), pedestal settling droop (draw 0; -1 when no level draw), ndraws. write_waves = 1: _wave (every-code) and} -1300 -790 0 0 0.3 0.3 {}
T {_droopwave (each droop case) hold v(vdac) v(vhold) of draw 0's transients.} -1300 -765 0 0 0.3 0.3 {}
C {vsource.sym} -1280 -700 0 0 {name=Vdd value="\{vdd\}" savecurrent=false}
C {lab_pin.sym} -1280 -730 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {gnd.sym} -1280 -670 0 0 {name=gVddm lab=GND}
C {vsource.sym} -1160 -700 0 0 {name=Vss value="dc 0 ac 1" savecurrent=false}
C {lab_pin.sym} -1160 -730 0 0 {name=l2 sig_type=std_logic lab=vss}
C {gnd.sym} -1160 -670 0 0 {name=gVssm lab=GND}
T {Vss carries the AC source of the weight measurement (ac 1; the DC is 0 V)} -1100 -740 0 0 0.3 0.3 {}
T {step timing: rst, trk, hold, en (the code's enable); cal stays 0} -1300 -600 0 0 0.3 0.3 {}
C {vsource.sym} -1280 -500 0 0 {name=Vrst value="pulse(0 \{vdd\} 2n \{te\} \{te\} \{ta-2n-te\} \{tstep\})" savecurrent=false}
C {lab_pin.sym} -1280 -530 0 0 {name=l3 sig_type=std_logic lab=rst}
C {gnd.sym} -1280 -470 0 0 {name=gVrstm lab=GND}
C {vsource.sym} -1120 -500 0 0 {name=Vtrk value="pulse(0 \{vdd\} \{2n+tg\} \{te\} \{te\} \{ta-2n-te\} \{tstep\})" savecurrent=false}
C {lab_pin.sym} -1120 -530 0 0 {name=l4 sig_type=std_logic lab=trk}
C {gnd.sym} -1120 -470 0 0 {name=gVtrkm lab=GND}
C {vsource.sym} -960 -500 0 0 {name=Vhold value="pulse(0 \{vdd\} \{ta+2*tg\} \{te\} \{te\} \{tstep-ta-2*tg-2*te\} \{tstep\})" savecurrent=false}
C {lab_pin.sym} -960 -530 0 0 {name=l5 sig_type=std_logic lab=hold}
C {gnd.sym} -960 -470 0 0 {name=gVholdm lab=GND}
C {vsource.sym} -800 -500 0 0 {name=Ven value="pulse(0 \{vdd\} \{ta+2*tg+tc\} \{te\} \{te\} \{tstep-ta-2*tg-tc-2*te\} \{tstep\})" savecurrent=false}
C {lab_pin.sym} -800 -530 0 0 {name=l6 sig_type=std_logic lab=en}
C {gnd.sym} -800 -470 0 0 {name=gVenm lab=GND}
C {vsource.sym} -640 -500 0 0 {name=Vcal value="0" savecurrent=false}
C {lab_pin.sym} -640 -530 0 0 {name=l7 sig_type=std_logic lab=cal}
C {gnd.sym} -640 -470 0 0 {name=gVcalm lab=GND}
T {counters: c<i> bit i of the step number (the DAC code), e<i> the same for vin (altered apart for the droop cases)} -1300 -380 0 0 0.3 0.3 {}
C {vsource.sym} -1280 -280 0 0 {name=Vc0 value="pulse(0 \{vdd\} \{1*tstep+5e-10\} \{te\} \{te\} \{1*tstep-te\} \{2*tstep\})" savecurrent=false}
C {lab_pin.sym} -1280 -310 0 0 {name=l8 sig_type=std_logic lab=c0}
C {gnd.sym} -1280 -250 0 0 {name=gVc0m lab=GND}
C {vsource.sym} -1280 -120 0 0 {name=Ve0 value="pulse(0 \{vdd\} \{1*tstep+5e-10\} \{te\} \{te\} \{1*tstep-te\} \{2*tstep\})" savecurrent=false}
C {lab_pin.sym} -1280 -150 0 0 {name=l9 sig_type=std_logic lab=e0}
C {gnd.sym} -1280 -90 0 0 {name=gVe0m lab=GND}
C {vsource.sym} -1140 -280 0 0 {name=Vc1 value="pulse(0 \{vdd\} \{2*tstep+6e-10\} \{te\} \{te\} \{2*tstep-te\} \{4*tstep\})" savecurrent=false}
C {lab_pin.sym} -1140 -310 0 0 {name=l10 sig_type=std_logic lab=c1}
C {gnd.sym} -1140 -250 0 0 {name=gVc1m lab=GND}
C {vsource.sym} -1140 -120 0 0 {name=Ve1 value="pulse(0 \{vdd\} \{2*tstep+6e-10\} \{te\} \{te\} \{2*tstep-te\} \{4*tstep\})" savecurrent=false}
C {lab_pin.sym} -1140 -150 0 0 {name=l11 sig_type=std_logic lab=e1}
C {gnd.sym} -1140 -90 0 0 {name=gVe1m lab=GND}
C {vsource.sym} -1000 -280 0 0 {name=Vc2 value="pulse(0 \{vdd\} \{4*tstep+7e-10\} \{te\} \{te\} \{4*tstep-te\} \{8*tstep\})" savecurrent=false}
C {lab_pin.sym} -1000 -310 0 0 {name=l12 sig_type=std_logic lab=c2}
C {gnd.sym} -1000 -250 0 0 {name=gVc2m lab=GND}
C {vsource.sym} -1000 -120 0 0 {name=Ve2 value="pulse(0 \{vdd\} \{4*tstep+7e-10\} \{te\} \{te\} \{4*tstep-te\} \{8*tstep\})" savecurrent=false}
C {lab_pin.sym} -1000 -150 0 0 {name=l13 sig_type=std_logic lab=e2}
C {gnd.sym} -1000 -90 0 0 {name=gVe2m lab=GND}
C {vsource.sym} -860 -280 0 0 {name=Vc3 value="pulse(0 \{vdd\} \{8*tstep+8e-10\} \{te\} \{te\} \{8*tstep-te\} \{16*tstep\})" savecurrent=false}
C {lab_pin.sym} -860 -310 0 0 {name=l14 sig_type=std_logic lab=c3}
C {gnd.sym} -860 -250 0 0 {name=gVc3m lab=GND}
C {vsource.sym} -860 -120 0 0 {name=Ve3 value="pulse(0 \{vdd\} \{8*tstep+8e-10\} \{te\} \{te\} \{8*tstep-te\} \{16*tstep\})" savecurrent=false}
C {lab_pin.sym} -860 -150 0 0 {name=l15 sig_type=std_logic lab=e3}
C {gnd.sym} -860 -90 0 0 {name=gVe3m lab=GND}
C {vsource.sym} -720 -280 0 0 {name=Vc4 value="pulse(0 \{vdd\} \{16*tstep+9e-10\} \{te\} \{te\} \{16*tstep-te\} \{32*tstep\})" savecurrent=false}
C {lab_pin.sym} -720 -310 0 0 {name=l16 sig_type=std_logic lab=c4}
C {gnd.sym} -720 -250 0 0 {name=gVc4m lab=GND}
C {vsource.sym} -720 -120 0 0 {name=Ve4 value="pulse(0 \{vdd\} \{16*tstep+9e-10\} \{te\} \{te\} \{16*tstep-te\} \{32*tstep\})" savecurrent=false}
C {lab_pin.sym} -720 -150 0 0 {name=l17 sig_type=std_logic lab=e4}
C {gnd.sym} -720 -90 0 0 {name=gVe4m lab=GND}
C {vsource.sym} -580 -280 0 0 {name=Vc5 value="pulse(0 \{vdd\} \{32*tstep+10e-10\} \{te\} \{te\} \{32*tstep-te\} \{64*tstep\})" savecurrent=false}
C {lab_pin.sym} -580 -310 0 0 {name=l18 sig_type=std_logic lab=c5}
C {gnd.sym} -580 -250 0 0 {name=gVc5m lab=GND}
C {vsource.sym} -580 -120 0 0 {name=Ve5 value="pulse(0 \{vdd\} \{32*tstep+10e-10\} \{te\} \{te\} \{32*tstep-te\} \{64*tstep\})" savecurrent=false}
C {lab_pin.sym} -580 -150 0 0 {name=l19 sig_type=std_logic lab=e5}
C {gnd.sym} -580 -90 0 0 {name=gVe5m lab=GND}
C {vsource.sym} -440 -280 0 0 {name=Vc6 value="pulse(0 \{vdd\} \{64*tstep+11e-10\} \{te\} \{te\} \{64*tstep-te\} \{128*tstep\})" savecurrent=false}
C {lab_pin.sym} -440 -310 0 0 {name=l20 sig_type=std_logic lab=c6}
C {gnd.sym} -440 -250 0 0 {name=gVc6m lab=GND}
C {vsource.sym} -440 -120 0 0 {name=Ve6 value="pulse(0 \{vdd\} \{64*tstep+11e-10\} \{te\} \{te\} \{64*tstep-te\} \{128*tstep\})" savecurrent=false}
C {lab_pin.sym} -440 -150 0 0 {name=l21 sig_type=std_logic lab=e6}
C {gnd.sym} -440 -90 0 0 {name=gVe6m lab=GND}
C {vsource.sym} -300 -280 0 0 {name=Vc7 value="pulse(0 \{vdd\} \{128*tstep+12e-10\} \{te\} \{te\} \{128*tstep-te\} \{256*tstep\})" savecurrent=false}
C {lab_pin.sym} -300 -310 0 0 {name=l22 sig_type=std_logic lab=c7}
C {gnd.sym} -300 -250 0 0 {name=gVc7m lab=GND}
C {vsource.sym} -300 -120 0 0 {name=Ve7 value="pulse(0 \{vdd\} \{128*tstep+12e-10\} \{te\} \{te\} \{128*tstep-te\} \{256*tstep\})" savecurrent=false}
C {lab_pin.sym} -300 -150 0 0 {name=l23 sig_type=std_logic lab=e7}
C {gnd.sym} -300 -90 0 0 {name=gVe7m lab=GND}
T {bits d<i> = c<i> x en / VDD; vin = sum e<i> 2^i / 256} -1300 0 0 0 0.3 0.3 {}
C {asrc.sym} -1280 100 0 0 {name=Bd0 function="v=v(c0)*v(en)/vdd"}
C {lab_pin.sym} -1280 70 0 0 {name=l24 sig_type=std_logic lab=d0}
C {gnd.sym} -1280 130 0 0 {name=gBd0m lab=GND}
C {asrc.sym} -1140 100 0 0 {name=Bd1 function="v=v(c1)*v(en)/vdd"}
C {lab_pin.sym} -1140 70 0 0 {name=l25 sig_type=std_logic lab=d1}
C {gnd.sym} -1140 130 0 0 {name=gBd1m lab=GND}
C {asrc.sym} -1000 100 0 0 {name=Bd2 function="v=v(c2)*v(en)/vdd"}
C {lab_pin.sym} -1000 70 0 0 {name=l26 sig_type=std_logic lab=d2}
C {gnd.sym} -1000 130 0 0 {name=gBd2m lab=GND}
C {asrc.sym} -860 100 0 0 {name=Bd3 function="v=v(c3)*v(en)/vdd"}
C {lab_pin.sym} -860 70 0 0 {name=l27 sig_type=std_logic lab=d3}
C {gnd.sym} -860 130 0 0 {name=gBd3m lab=GND}
C {asrc.sym} -720 100 0 0 {name=Bd4 function="v=v(c4)*v(en)/vdd"}
C {lab_pin.sym} -720 70 0 0 {name=l28 sig_type=std_logic lab=d4}
C {gnd.sym} -720 130 0 0 {name=gBd4m lab=GND}
C {asrc.sym} -580 100 0 0 {name=Bd5 function="v=v(c5)*v(en)/vdd"}
C {lab_pin.sym} -580 70 0 0 {name=l29 sig_type=std_logic lab=d5}
C {gnd.sym} -580 130 0 0 {name=gBd5m lab=GND}
C {asrc.sym} -440 100 0 0 {name=Bd6 function="v=v(c6)*v(en)/vdd"}
C {lab_pin.sym} -440 70 0 0 {name=l30 sig_type=std_logic lab=d6}
C {gnd.sym} -440 130 0 0 {name=gBd6m lab=GND}
C {asrc.sym} -300 100 0 0 {name=Bd7 function="v=v(c7)*v(en)/vdd"}
C {lab_pin.sym} -300 70 0 0 {name=l31 sig_type=std_logic lab=d7}
C {gnd.sym} -300 130 0 0 {name=gBd7m lab=GND}
C {asrc.sym} -1280 260 0 0 {name=Bvin function="v=(v(e0)*1+v(e1)*2+v(e2)*4+v(e3)*8+v(e4)*16+v(e5)*32+v(e6)*64+v(e7)*128)/256"}
C {lab_pin.sym} -1280 230 0 0 {name=l32 sig_type=std_logic lab=vin}
C {gnd.sym} -1280 290 0 0 {name=gBvinm lab=GND}
T {loads: the comparator pair's input in reset} -1000 220 0 0 0.3 0.3 {}
C {capa.sym} -900 300 0 0 {name=Cldac m=1 value=CACE\{cload\}}
C {lab_pin.sym} -900 270 0 0 {name=l33 sig_type=std_logic lab=vdac}
C {gnd.sym} -900 330 0 0 {name=gCldacm lab=GND}
C {capa.sym} -780 300 0 0 {name=Clhold m=1 value=CACE\{cload\}}
C {lab_pin.sym} -780 270 0 0 {name=l34 sig_type=std_logic lab=vhold}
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
** reltol: see slope_pair/benches/dac.py (NUMERICS)
.option reltol=CACE\{reltol\}
.param vdd=CACE\{vdd\} tstep=CACE\{t_step\} ta=CACE\{t_sample\} tg=CACE\{t_gap\} te=CACE\{t_edge\} tc=CACE\{t_code\}
.save v(vdac) v(vhold)
"}
C {code_shown.sym} 700 -700 0 0 {name=CONTROL only_toplevel=false value=".control
* ---- the conditions again, as vectors (the same placeholders as the .param lines)
let vdd = CACE\{vdd\}
let tstep = CACE\{t_step\}
let ta = CACE\{t_sample\}
let tg = CACE\{t_gap\}
let te = CACE\{t_edge\}
let tc = CACE\{t_code\}
let tguard = CACE\{t_guard\}
let tset = CACE\{t_settle\}
let tdr = CACE\{t_droop\}
let tmax = CACE\{t_max_step\}
let fac = CACE\{f_ac\}
let nsamp = CACE\{samples\}
let nlevel = CACE\{level_draws\}
let wwave = CACE\{write_waves\}
let lsb = vdd / 2^CACE\{bits\}
let ncode = 2^CACE\{bits\}
let tstop = ncode * tstep
let ndraw = nsamp
if nsamp < 1
  let ndraw = 1
end
* droop cases: (vin code, DAC code); the SAR's last decisions (equal codes) and its MSB trials (far apart)
compose cvin values 0 128 255 0 255
compose cdac values 0 128 255 128 127
let ncase = length(cvin)
let lv = 0
let x = 0
echo > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}_codes.data
echo > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}_droop.data
echo > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}_ac.data
echo > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}_retrack.data
echo > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}_cal.data
echo > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
set wr_singlescale
set wr_vecnames
set appendwrite
echo > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}_wave.data
echo > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}_droopwave.data
* ---- for the summary: per draw the worst |DNL|, |INL| and the gain error from the AC weights; on draw 0 (a level draw)
* ---- the pedestal |T_1 / LSB - 1|, the worst settling time and the worst droop; -1 where not measured
* one entry more than draws: ngspice's vector(1) is a scalar, which cannot be indexed
let dnlw = vector(ndraw + 1) * 0
let inlw = vector(ndraw + 1) * 0
let dsub = dnlw
let isub = inlw
let gworst = 0
let ped = -1
let smax = -1
let drmax = -1
let tdv = vector(CACE\{bits\} + 2) * 0
let thv = vector(CACE\{bits\} + 2) * 0
let cvec = vector(ncode)
* every vector the loops set is made here, in the constants plot, so `destroy all` after each analysis keeps it
let h0 = 0
let h1 = 0
let d1 = 0
let h2 = 0
let dh0 = 0
let dh2 = 0
let e1 = 0
let dhold = 0
let hhold = 0
let thold = 0
let tcode = 0
let hlast = 0
let g1 = 0
let t1e = 0
let gl = 1
let dr = 0
let full = 0
let wi = 0
let ib = 0
let tk = cvec * 0
let lfit = 0
let dnlv = cvec * 0
let inlv = cvec * 0
let gerr = 0
let dnls = 0
let inls = 0
let davg = 0
let iavg = 0
let td = 0
let th = 0
let s = 0
let j = 0
let cd = 0
let tsd = 0
let tsh = 0
setseed CACE\{seed\}
let k = 0
while k < ndraw
  if nsamp > 0
    mc_source
  end
  if k < nlevel
    * ---- (1) every code: one step each, reset at code 0, sample vin_c, then code c
    tran 10n $&tstop 0 $&tmax
    if wwave > 0.5
      wrdata CACE\{simpath\}/CACE\{filename\}_CACE\{N\}_wave.data v(vdac) v(vhold)
    end
    let c = 0
    while c < ncode
      let t0 = c * tstep
      let tpre = t0 + ta - 1n
      let tpost = t0 + ta + tg - 1n
      let thold = t0 + ta + 2 * tg
      let tbit = thold + tc
      let tcode = tbit - 1n
      let tfin = t0 + tstep - tguard
      meas tran dpre find v(vdac) at=$&tpre
      meas tran hpre find v(vhold) at=$&tpre
      meas tran dpost find v(vdac) at=$&tpost
      meas tran hpost find v(vhold) at=$&tpost
      meas tran dhold find v(vdac) at=$&tcode
      meas tran hhold find v(vhold) at=$&tcode
      meas tran dfin find v(vdac) at=$&tfin
      meas tran hfin find v(vhold) at=$&tfin
      let tsd = 0
      let tsh = 0
      if c > 0
        * settling: the last time after the code's edge that the node was more than half a top-plate LSB (vdac: its
        * step at the code / 2c; vhold: its step at the hold / 2c) from its final value; 0 when it never was
        let thd = (dhold - dfin) / (2 * c)
        let thh = (hpost - hfin) / (2 * c)
        let win = (time ge tbit) * (time le tfin)
        let xd = vecmax(time * win * (abs(v(vdac) - dfin) gt thd))
        let xh = vecmax(time * win * (abs(v(vhold) - hfin) gt thh))
        let tsd = xd - tbit
        let tsh = xh - tbit
        if tsd < 0
          let tsd = 0
        end
        if tsh < 0
          let tsh = 0
        end
      end
      echo $&k $&c $&dpre $&hpre $&dpost $&hpost $&dhold $&hhold $&dfin $&hfin $&tsd $&tsh >> CACE\{simpath\}/CACE\{filename\}_CACE\{N\}_codes.data
      if k eq 0
        if c eq 0
          let dh0 = dhold
          let h0 = hhold
        end
        if c eq 1
          let h1 = hfin
          let d1 = dfin
        end
        if c eq 2
          let h2 = hhold
          let dh2 = dhold
        end
        if c eq ncode - 1
          let hlast = hhold
        end
        if tsd > smax
          let smax = tsd
        end
        if tsh > smax
          let smax = tsh
        end
      end
      let c = c + 1
    end
    destroy all
    if k eq 0
      * the pedestal: T_1 = vin_1 + (h_1 - d_1) / (g_1 - e_1), g_1 and e_1 the slopes of vhold and vdac before the
      * code at vin_1 (central differences; slope_pair.benches.dac.edges_from_levels)
      let g1 = (h0 - h2) / (2 * lsb)
      let e1 = (dh0 - dh2) / (2 * lsb)
      let t1e = lsb + (h1 - d1) / (g1 - e1)
      let ped = abs(t1e / lsb - 1)
      * g over the whole range, for the droop referred to the input
      let gl = (h0 - hlast) / ((ncode - 1) * lsb)
    end
    * ---- (2) droop: one sample, the codes held t_droop after t_settle
    alter @vrst[pulse] = [ $&vdd 0 $&ta $&te $&te 1 2 ]
    let tx = ta + tg
    alter @vtrk[pulse] = [ $&vdd 0 $&tx $&te $&te 1 2 ]
    let tbit = ta + 2 * tg
    alter @vhold[pulse] = [ 0 $&vdd $&tbit $&te $&te 1 2 ]
    alter @ven[pulse] = [ 0 $&vdd $&tbit $&te $&te 1 2 ]
    let t1 = tbit + tset
    let t2 = t1 + tdr
    let j = 0
    while j < ncase
      let cd = cdac[j]
      let cv = cvin[j]
      let x = floor(cd / 1)
      let lv = (x - 2 * floor(x / 2)) * vdd
      alter @vc0[pulse] = [ $&lv $&lv 0 1n 1n 1 2 ]
      let x = floor(cv / 1)
      let lv = (x - 2 * floor(x / 2)) * vdd
      alter @ve0[pulse] = [ $&lv $&lv 0 1n 1n 1 2 ]
      let x = floor(cd / 2)
      let lv = (x - 2 * floor(x / 2)) * vdd
      alter @vc1[pulse] = [ $&lv $&lv 0 1n 1n 1 2 ]
      let x = floor(cv / 2)
      let lv = (x - 2 * floor(x / 2)) * vdd
      alter @ve1[pulse] = [ $&lv $&lv 0 1n 1n 1 2 ]
      let x = floor(cd / 4)
      let lv = (x - 2 * floor(x / 2)) * vdd
      alter @vc2[pulse] = [ $&lv $&lv 0 1n 1n 1 2 ]
      let x = floor(cv / 4)
      let lv = (x - 2 * floor(x / 2)) * vdd
      alter @ve2[pulse] = [ $&lv $&lv 0 1n 1n 1 2 ]
      let x = floor(cd / 8)
      let lv = (x - 2 * floor(x / 2)) * vdd
      alter @vc3[pulse] = [ $&lv $&lv 0 1n 1n 1 2 ]
      let x = floor(cv / 8)
      let lv = (x - 2 * floor(x / 2)) * vdd
      alter @ve3[pulse] = [ $&lv $&lv 0 1n 1n 1 2 ]
      let x = floor(cd / 16)
      let lv = (x - 2 * floor(x / 2)) * vdd
      alter @vc4[pulse] = [ $&lv $&lv 0 1n 1n 1 2 ]
      let x = floor(cv / 16)
      let lv = (x - 2 * floor(x / 2)) * vdd
      alter @ve4[pulse] = [ $&lv $&lv 0 1n 1n 1 2 ]
      let x = floor(cd / 32)
      let lv = (x - 2 * floor(x / 2)) * vdd
      alter @vc5[pulse] = [ $&lv $&lv 0 1n 1n 1 2 ]
      let x = floor(cv / 32)
      let lv = (x - 2 * floor(x / 2)) * vdd
      alter @ve5[pulse] = [ $&lv $&lv 0 1n 1n 1 2 ]
      let x = floor(cd / 64)
      let lv = (x - 2 * floor(x / 2)) * vdd
      alter @vc6[pulse] = [ $&lv $&lv 0 1n 1n 1 2 ]
      let x = floor(cv / 64)
      let lv = (x - 2 * floor(x / 2)) * vdd
      alter @ve6[pulse] = [ $&lv $&lv 0 1n 1n 1 2 ]
      let x = floor(cd / 128)
      let lv = (x - 2 * floor(x / 2)) * vdd
      alter @vc7[pulse] = [ $&lv $&lv 0 1n 1n 1 2 ]
      let x = floor(cv / 128)
      let lv = (x - 2 * floor(x / 2)) * vdd
      alter @ve7[pulse] = [ $&lv $&lv 0 1n 1n 1 2 ]
      let tend = t2 + 10n
      tran 10n $&tend 0 $&tmax
      meas tran d1 find v(vdac) at=$&t1
      meas tran h1 find v(vhold) at=$&t1
      meas tran d2 find v(vdac) at=$&t2
      meas tran h2 find v(vhold) at=$&t2
      echo $&k $&j $&cv $&cd $&d1 $&h1 $&d2 $&h2 >> CACE\{simpath\}/CACE\{filename\}_CACE\{N\}_droop.data
      if wwave > 0.5
        wrdata CACE\{simpath\}/CACE\{filename\}_CACE\{N\}_droopwave.data v(vdac) v(vhold)
      end
      if k eq 0
        let dr = abs((h2 - d2) - (h1 - d1)) / gl / lsb
        if dr > drmax
          let drmax = dr
        end
      end
      destroy all
      let j = j + 1
    end
    * ---- (3) re-track: the top held at VDD by the reset while the bottom plate goes from VSS (held) to a full-scale
    * ---- input through the gate: how far the top rises above VDD (the reset device's drain junction)
    alter @vrst[pulse] = [ $&vdd $&vdd 0 1n 1n 1 2 ]
    alter @vhold[pulse] = [ $&vdd 0 20n $&te $&te 1 2 ]
    alter @vtrk[pulse] = [ 0 $&vdd 30n $&te $&te 1 2 ]
    alter @ve0[pulse] = [ $&vdd $&vdd 0 1n 1n 1 2 ]
    alter @ve1[pulse] = [ $&vdd $&vdd 0 1n 1n 1 2 ]
    alter @ve2[pulse] = [ $&vdd $&vdd 0 1n 1n 1 2 ]
    alter @ve3[pulse] = [ $&vdd $&vdd 0 1n 1n 1 2 ]
    alter @ve4[pulse] = [ $&vdd $&vdd 0 1n 1n 1 2 ]
    alter @ve5[pulse] = [ $&vdd $&vdd 0 1n 1n 1 2 ]
    alter @ve6[pulse] = [ $&vdd $&vdd 0 1n 1n 1 2 ]
    alter @ve7[pulse] = [ $&vdd $&vdd 0 1n 1n 1 2 ]
    tran 1n 2u 0 $&tmax
    meas tran hmax max v(vhold) from=25n to=2u
    let rise = hmax - vdd
    echo $&k $&rise >> CACE\{simpath\}/CACE\{filename\}_CACE\{N\}_retrack.data
    destroy all
    * ---- (4) calibration: cal = 1 ties vdac to vhold; both tops reset with code 0 and the hold's bottom at VSS, released,
    * ---- then code 255: both at VDD (1 - g 255 / 512), the DAC's mid-code level; read 0.5, 1, 2 us after the code
    alter @vcal[pulse] = [ $&vdd $&vdd 0 1n 1n 1 2 ]
    alter @vrst[pulse] = [ $&vdd 0 100n $&te $&te 1 2 ]
    alter @vhold[pulse] = [ $&vdd $&vdd 0 1n 1n 1 2 ]
    alter @vtrk[pulse] = [ 0 0 0 1n 1n 1 2 ]
    alter @ven[pulse] = [ 0 $&vdd 200n $&te $&te 1 2 ]
    alter @vc0[pulse] = [ $&vdd $&vdd 0 1n 1n 1 2 ]
    alter @vc1[pulse] = [ $&vdd $&vdd 0 1n 1n 1 2 ]
    alter @vc2[pulse] = [ $&vdd $&vdd 0 1n 1n 1 2 ]
    alter @vc3[pulse] = [ $&vdd $&vdd 0 1n 1n 1 2 ]
    alter @vc4[pulse] = [ $&vdd $&vdd 0 1n 1n 1 2 ]
    alter @vc5[pulse] = [ $&vdd $&vdd 0 1n 1n 1 2 ]
    alter @vc6[pulse] = [ $&vdd $&vdd 0 1n 1n 1 2 ]
    alter @vc7[pulse] = [ $&vdd $&vdd 0 1n 1n 1 2 ]
    tran 1n 2.3u 0 $&tmax
    meas tran cd1 find v(vdac) at=0.7u
    meas tran ch1 find v(vhold) at=0.7u
    meas tran cd2 find v(vdac) at=1.2u
    meas tran ch2 find v(vhold) at=1.2u
    meas tran cd3 find v(vdac) at=2.2u
    meas tran ch3 find v(vhold) at=2.2u
    echo $&k $&cd1 $&ch1 $&cd2 $&ch2 $&cd3 $&ch3 >> CACE\{simpath\}/CACE\{filename\}_CACE\{N\}_cal.data
    alter @vcal[pulse] = [ 0 0 0 1n 1n 1 2 ]
    destroy all
  end
  * ---- (5) bit weights by AC: top plates released (rst 0), cal 0; state 0: code 0 in hold, 1: code 0 in track,
  * ---- 2 + i: only bit i set, in hold. vin = VDD / 2 (e7 high, the others low).
  alter @vrst[pulse] = [ 0 0 0 1n 1n 1 2 ]
  alter @ve0[pulse] = [ 0 0 0 1n 1n 1 2 ]
  alter @ve1[pulse] = [ 0 0 0 1n 1n 1 2 ]
  alter @ve2[pulse] = [ 0 0 0 1n 1n 1 2 ]
  alter @ve3[pulse] = [ 0 0 0 1n 1n 1 2 ]
  alter @ve4[pulse] = [ 0 0 0 1n 1n 1 2 ]
  alter @ve5[pulse] = [ 0 0 0 1n 1n 1 2 ]
  alter @ve6[pulse] = [ 0 0 0 1n 1n 1 2 ]
  alter @ve7[pulse] = [ $&vdd $&vdd 0 1n 1n 1 2 ]
  alter @ven[pulse] = [ $&vdd $&vdd 0 1n 1n 1 2 ]
  let s = 0
  let nstate = CACE\{bits\} + 2
  while s < nstate
    let lv = 0
    if s eq 2
      let lv = vdd
    end
    alter @vc0[pulse] = [ $&lv $&lv 0 1n 1n 1 2 ]
    let lv = 0
    if s eq 3
      let lv = vdd
    end
    alter @vc1[pulse] = [ $&lv $&lv 0 1n 1n 1 2 ]
    let lv = 0
    if s eq 4
      let lv = vdd
    end
    alter @vc2[pulse] = [ $&lv $&lv 0 1n 1n 1 2 ]
    let lv = 0
    if s eq 5
      let lv = vdd
    end
    alter @vc3[pulse] = [ $&lv $&lv 0 1n 1n 1 2 ]
    let lv = 0
    if s eq 6
      let lv = vdd
    end
    alter @vc4[pulse] = [ $&lv $&lv 0 1n 1n 1 2 ]
    let lv = 0
    if s eq 7
      let lv = vdd
    end
    alter @vc5[pulse] = [ $&lv $&lv 0 1n 1n 1 2 ]
    let lv = 0
    if s eq 8
      let lv = vdd
    end
    alter @vc6[pulse] = [ $&lv $&lv 0 1n 1n 1 2 ]
    let lv = 0
    if s eq 9
      let lv = vdd
    end
    alter @vc7[pulse] = [ $&lv $&lv 0 1n 1n 1 2 ]
    if s eq 1
      alter @vtrk[pulse] = [ $&vdd $&vdd 0 1n 1n 1 2 ]
      alter @vhold[pulse] = [ 0 0 0 1n 1n 1 2 ]
    else
      alter @vtrk[pulse] = [ 0 0 0 1n 1n 1 2 ]
      alter @vhold[pulse] = [ $&vdd $&vdd 0 1n 1n 1 2 ]
    end
    * bit i set moves its plates to VSS and its input d_i to VDD: the input's AC source in antiphase, so that its
    * coupling into either node counts as it does in the transient (the extracted layout has it)
    if s eq 2
      alter @vc0[acmag] = 1
      alter @vc0[acphase] = 180
    end
    if s eq 3
      alter @vc1[acmag] = 1
      alter @vc1[acphase] = 180
    end
    if s eq 4
      alter @vc2[acmag] = 1
      alter @vc2[acphase] = 180
    end
    if s eq 5
      alter @vc3[acmag] = 1
      alter @vc3[acphase] = 180
    end
    if s eq 6
      alter @vc4[acmag] = 1
      alter @vc4[acphase] = 180
    end
    if s eq 7
      alter @vc5[acmag] = 1
      alter @vc5[acphase] = 180
    end
    if s eq 8
      alter @vc6[acmag] = 1
      alter @vc6[acphase] = 180
    end
    if s eq 9
      alter @vc7[acmag] = 1
      alter @vc7[acphase] = 180
    end
    op
    ac lin 1 $&fac $&fac
    let td = real(v(vdac))
    let th = real(v(vhold))
    echo $&k $&s $&td $&th >> CACE\{simpath\}/CACE\{filename\}_CACE\{N\}_ac.data
    let tdv[s] = td
    let thv[s] = th
    alter @vc0[acmag] = 0
    alter @vc1[acmag] = 0
    alter @vc2[acmag] = 0
    alter @vc3[acmag] = 0
    alter @vc4[acmag] = 0
    alter @vc5[acmag] = 0
    alter @vc6[acmag] = 0
    alter @vc7[acmag] = 0
    destroy all
    let s = s + 1
  end
  * ---- this draw's linearity from the AC weights: T_c = VDD sum_i b_i(c) w_i, endpoint fit (T_1, T_last)
  * (each plate's move on both nodes: slope_pair.benches.dac.weights_from_ac)
  let full = (thv[0] - thv[1]) - (tdv[0] - tdv[1])
  let tk = cvec * 0
  let ib = 0
  while ib < CACE\{bits\}
    let wi = ((tdv[ib + 2] - tdv[0]) - (thv[ib + 2] - thv[0])) / full
    let tk = tk + vdd * wi * (floor(cvec / 2^ib) - 2 * floor(cvec / 2^(ib + 1)))
    let ib = ib + 1
  end
  let lfit = (tk[ncode - 1] - tk[1]) / (ncode - 2)
  let dnlv = (tk[2, ncode - 1] - tk[1, ncode - 2]) / lfit - 1
  let inlv = (tk[1, ncode - 1] - tk[1]) / lfit - cvec[0, ncode - 2]
  let dnlw[k] = vecmax(abs(dnlv))
  let inlw[k] = vecmax(abs(inlv))
  let gerr = lfit / lsb - 1
  if abs(gerr) > abs(gworst)
    let gworst = gerr
  end
  let k = k + 1
end
* ---- summary, the row CACE reads: dnl, inl = mean + 3 sample sigmas of the draws' worst |DNL|, |INL| (the one
* ---- draw's own with nominal devices); the gain error of largest magnitude; pedestal, settling, droop of draw 0
let dnls = dnlw[0]
let inls = inlw[0]
if ndraw > 1
  let dsub = dnlw[0, ndraw - 1]
  let isub = inlw[0, ndraw - 1]
  let davg = mean(dsub)
  let iavg = mean(isub)
  let dnls = davg + 3 * sqrt(mean((dsub - davg)^2) * ndraw / (ndraw - 1))
  let inls = iavg + 3 * sqrt(mean((isub - iavg)^2) * ndraw / (ndraw - 1))
end
echo $&dnls $&inls $&gworst $&ped $&smax $&drmax $&ndraw > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
.endc
"}
