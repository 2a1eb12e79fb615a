v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {dac_sh: the bit drivers' own charge (slope-pair; run by slope_pair.benches.dac, a second method of the energy bench)} -1300 -1100 0 0 0.4 0.4 {}
T {The DUT here is the view's netlist with every capacitor the energy's charge model counts removed and the same capacitors} -1300 -1065 0 0 0.3 0.3 {}
T {inserted again as ideal elements (slope_pair.benches.dac.driver_netlist): its transistors and a network whose charge is known.} -1300 -1040 0 0 0.3 0.3 {}
T {Nominal devices, vin = 0; tops reset to VDD and released at t_start, trk falls, hold rises (as in the energy bench); then} -1300 -1015 0 0 0.3 0.3 {}
T {the bits follow the PWL sources pwl_d0..7 (driver_schedule: each bit set and cleared alone, then each closing group).} -1300 -990 0 0 0.3 0.3 {}
T {One transient. Writes _wave.data (time i(vdd) v(vdac)) and CACE\{filename\}_CACE\{N\}.data: t_stop and the point count.} -1300 -965 0 0 0.3 0.3 {}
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
C {vsource.sym} -1280 -500 0 0 {name=Vrst value="pulse(\{vdd\} 0 \{ts\} \{te\} \{te\} 1 2)" savecurrent=false}
C {lab_pin.sym} -1280 -530 0 0 {name=l_rst_1280_500 sig_type=std_logic lab=rst}
C {gnd.sym} -1280 -470 0 0 {name=gVrstm lab=GND}
C {vsource.sym} -1120 -500 0 0 {name=Vtrk value="pulse(\{vdd\} 0 \{ts+tg\} \{te\} \{te\} 1 2)" savecurrent=false}
C {lab_pin.sym} -1120 -530 0 0 {name=l_trk_1120_500 sig_type=std_logic lab=trk}
C {gnd.sym} -1120 -470 0 0 {name=gVtrkm lab=GND}
C {vsource.sym} -960 -500 0 0 {name=Vhold value="pulse(0 \{vdd\} \{ts+2*tg\} \{te\} \{te\} 1 2)" savecurrent=false}
C {lab_pin.sym} -960 -530 0 0 {name=l_hold_960_500 sig_type=std_logic lab=hold}
C {gnd.sym} -960 -470 0 0 {name=gVholdm lab=GND}
C {vsource.sym} -1280 -280 0 0 {name=Vd0 value="CACE\{pwl_d0\}" savecurrent=false}
C {lab_pin.sym} -1280 -310 0 0 {name=l_d0_1280_280 sig_type=std_logic lab=d0}
C {gnd.sym} -1280 -250 0 0 {name=gVd0m lab=GND}
C {vsource.sym} -1140 -280 0 0 {name=Vd1 value="CACE\{pwl_d1\}" savecurrent=false}
C {lab_pin.sym} -1140 -310 0 0 {name=l_d1_1140_280 sig_type=std_logic lab=d1}
C {gnd.sym} -1140 -250 0 0 {name=gVd1m lab=GND}
C {vsource.sym} -1000 -280 0 0 {name=Vd2 value="CACE\{pwl_d2\}" savecurrent=false}
C {lab_pin.sym} -1000 -310 0 0 {name=l_d2_1000_280 sig_type=std_logic lab=d2}
C {gnd.sym} -1000 -250 0 0 {name=gVd2m lab=GND}
C {vsource.sym} -860 -280 0 0 {name=Vd3 value="CACE\{pwl_d3\}" savecurrent=false}
C {lab_pin.sym} -860 -310 0 0 {name=l_d3_860_280 sig_type=std_logic lab=d3}
C {gnd.sym} -860 -250 0 0 {name=gVd3m lab=GND}
C {vsource.sym} -720 -280 0 0 {name=Vd4 value="CACE\{pwl_d4\}" savecurrent=false}
C {lab_pin.sym} -720 -310 0 0 {name=l_d4_720_280 sig_type=std_logic lab=d4}
C {gnd.sym} -720 -250 0 0 {name=gVd4m lab=GND}
C {vsource.sym} -580 -280 0 0 {name=Vd5 value="CACE\{pwl_d5\}" savecurrent=false}
C {lab_pin.sym} -580 -310 0 0 {name=l_d5_580_280 sig_type=std_logic lab=d5}
C {gnd.sym} -580 -250 0 0 {name=gVd5m lab=GND}
C {vsource.sym} -440 -280 0 0 {name=Vd6 value="CACE\{pwl_d6\}" savecurrent=false}
C {lab_pin.sym} -440 -310 0 0 {name=l_d6_440_280 sig_type=std_logic lab=d6}
C {gnd.sym} -440 -250 0 0 {name=gVd6m lab=GND}
C {vsource.sym} -300 -280 0 0 {name=Vd7 value="CACE\{pwl_d7\}" savecurrent=false}
C {lab_pin.sym} -300 -310 0 0 {name=l_d7_300_280 sig_type=std_logic lab=d7}
C {gnd.sym} -300 -250 0 0 {name=gVd7m lab=GND}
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
.param vdd=CACE\{vdd\} ts=CACE\{t_start\} tg=CACE\{t_gap\} te=CACE\{t_edge\}
.save v(vdac) i(vdd)
"}
C {code_shown.sym} 700 -700 0 0 {name=CONTROL only_toplevel=false value=".control
let tstop = CACE\{t_stop\}
let tmax = CACE\{t_max_step\}
set wr_singlescale
set wr_vecnames
tran 1n $&tstop 0 $&tmax
wrdata CACE\{simpath\}/CACE\{filename\}_CACE\{N\}_wave.data i(vdd) v(vdac)
let npts = length(time)
echo $&tstop $&npts > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
.endc
"}
