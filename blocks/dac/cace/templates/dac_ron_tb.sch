v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {dac_sh: the switches' on-resistance (slope-pair; run by python -m slope_pair.benches.dac --kick; not a CACE parameter)} -1300 -1100 0 0 0.4 0.4 {}
T {Nominal devices, operating points. rst = 1 (both tops at VDD), trk = 0, hold = 1 (MH on), cal = 0, vin = 0. Each bit's bottom-plate net} -1300 -1065 0 0 0.3 0.3 {}
T {(node_bb0 .. node_bb7, the DUT's internal nodes as ngspice names them) and the hold's (node_hb) held by an ideal source:} -1300 -1040 0 0 0.3 0.3 {}
T {(1) every bit set (d = VDD: its nFETs on), each plate at v_ds, hb at v_ds; (2) every bit clear (its pFETs on), each plate at VDD - v_ds.} -1300 -1015 0 0 0.3 0.3 {}
T {R = v_ds / |the source's current|: the on-resistance of the devices that hold each net, in parallel, at |V_DS| = v_ds.} -1300 -990 0 0 0.3 0.3 {}
T {Writes _ron.data (state bit R; state 1 set, 0 clear) and CACE\{filename\}_CACE\{N\}.data: r_hold (MH) and v_ds.} -1300 -965 0 0 0.3 0.3 {}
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
C {vsource.sym} -1280 -500 0 0 {name=Vrst value="\{vdd\}" savecurrent=false}
C {lab_pin.sym} -1280 -530 0 0 {name=l_rst sig_type=std_logic lab=rst}
C {gnd.sym} -1280 -470 0 0 {name=gVrstm lab=GND}
C {vsource.sym} -1120 -500 0 0 {name=Vtrk value="0" savecurrent=false}
C {lab_pin.sym} -1120 -530 0 0 {name=l_trk sig_type=std_logic lab=trk}
C {gnd.sym} -1120 -470 0 0 {name=gVtrkm lab=GND}
C {vsource.sym} -960 -500 0 0 {name=Vhold value="\{vdd\}" savecurrent=false}
C {lab_pin.sym} -960 -530 0 0 {name=l_hold sig_type=std_logic lab=hold}
C {gnd.sym} -960 -470 0 0 {name=gVholdm lab=GND}
T {bits: set (VDD) for (1), clear (0) for (2), altered by the control} -1300 -380 0 0 0.3 0.3 {}
C {vsource.sym} -1280 -280 0 0 {name=Vd0 value="\{vdd\}" savecurrent=false}
C {lab_pin.sym} -1280 -310 0 0 {name=l_d0 sig_type=std_logic lab=d0}
C {gnd.sym} -1280 -250 0 0 {name=gVd0m lab=GND}
C {vsource.sym} -1140 -280 0 0 {name=Vd1 value="\{vdd\}" savecurrent=false}
C {lab_pin.sym} -1140 -310 0 0 {name=l_d1 sig_type=std_logic lab=d1}
C {gnd.sym} -1140 -250 0 0 {name=gVd1m lab=GND}
C {vsource.sym} -1000 -280 0 0 {name=Vd2 value="\{vdd\}" savecurrent=false}
C {lab_pin.sym} -1000 -310 0 0 {name=l_d2 sig_type=std_logic lab=d2}
C {gnd.sym} -1000 -250 0 0 {name=gVd2m lab=GND}
C {vsource.sym} -860 -280 0 0 {name=Vd3 value="\{vdd\}" savecurrent=false}
C {lab_pin.sym} -860 -310 0 0 {name=l_d3 sig_type=std_logic lab=d3}
C {gnd.sym} -860 -250 0 0 {name=gVd3m lab=GND}
C {vsource.sym} -720 -280 0 0 {name=Vd4 value="\{vdd\}" savecurrent=false}
C {lab_pin.sym} -720 -310 0 0 {name=l_d4 sig_type=std_logic lab=d4}
C {gnd.sym} -720 -250 0 0 {name=gVd4m lab=GND}
C {vsource.sym} -580 -280 0 0 {name=Vd5 value="\{vdd\}" savecurrent=false}
C {lab_pin.sym} -580 -310 0 0 {name=l_d5 sig_type=std_logic lab=d5}
C {gnd.sym} -580 -250 0 0 {name=gVd5m lab=GND}
C {vsource.sym} -440 -280 0 0 {name=Vd6 value="\{vdd\}" savecurrent=false}
C {lab_pin.sym} -440 -310 0 0 {name=l_d6 sig_type=std_logic lab=d6}
C {gnd.sym} -440 -250 0 0 {name=gVd6m lab=GND}
C {vsource.sym} -300 -280 0 0 {name=Vd7 value="\{vdd\}" savecurrent=false}
C {lab_pin.sym} -300 -310 0 0 {name=l_d7 sig_type=std_logic lab=d7}
C {gnd.sym} -300 -250 0 0 {name=gVd7m lab=GND}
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
C {code_shown.sym} 700 -1000 0 0 {name=MODELS only_toplevel=false value="** models, DUT, corner
.lib CACE\{PDK_ROOT\}/CACE\{PDK\}/libs.tech/combined/sky130.lib.spice CACE\{corner\}
.include CACE\{DUT_path\}
.temp CACE\{temperature\}
.param vdd=CACE\{vdd\}
** the sources that hold the bottom-plate nets (inside the DUT: ngspice's names of its internal nodes)
Vf0 CACE\{node_bb0\} 0 CACE\{v_ds\}
Vf1 CACE\{node_bb1\} 0 CACE\{v_ds\}
Vf2 CACE\{node_bb2\} 0 CACE\{v_ds\}
Vf3 CACE\{node_bb3\} 0 CACE\{v_ds\}
Vf4 CACE\{node_bb4\} 0 CACE\{v_ds\}
Vf5 CACE\{node_bb5\} 0 CACE\{v_ds\}
Vf6 CACE\{node_bb6\} 0 CACE\{v_ds\}
Vf7 CACE\{node_bb7\} 0 CACE\{v_ds\}
Vfh CACE\{node_hb\} 0 CACE\{v_ds\}
"}
C {code_shown.sym} 700 -600 0 0 {name=CONTROL only_toplevel=false value=".control
let vdd = CACE\{vdd\}
let vds = CACE\{v_ds\}
let vhi = vdd - vds
echo > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}_ron.data
* (1) every bit set: each plate held at v_ds against its nFETs; hb at v_ds against MH
op
let r = vds / abs(i(vf0))
echo 1 0 $&r >> CACE\{simpath\}/CACE\{filename\}_CACE\{N\}_ron.data
let r = vds / abs(i(vf1))
echo 1 1 $&r >> CACE\{simpath\}/CACE\{filename\}_CACE\{N\}_ron.data
let r = vds / abs(i(vf2))
echo 1 2 $&r >> CACE\{simpath\}/CACE\{filename\}_CACE\{N\}_ron.data
let r = vds / abs(i(vf3))
echo 1 3 $&r >> CACE\{simpath\}/CACE\{filename\}_CACE\{N\}_ron.data
let r = vds / abs(i(vf4))
echo 1 4 $&r >> CACE\{simpath\}/CACE\{filename\}_CACE\{N\}_ron.data
let r = vds / abs(i(vf5))
echo 1 5 $&r >> CACE\{simpath\}/CACE\{filename\}_CACE\{N\}_ron.data
let r = vds / abs(i(vf6))
echo 1 6 $&r >> CACE\{simpath\}/CACE\{filename\}_CACE\{N\}_ron.data
let r = vds / abs(i(vf7))
echo 1 7 $&r >> CACE\{simpath\}/CACE\{filename\}_CACE\{N\}_ron.data
let rhold = vds / abs(i(vfh))
echo $&rhold $&vds > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
* (2) every bit clear: each plate held at VDD - v_ds against its pFETs
alter vd0 dc = 0
alter vf0 dc = $&vhi
alter vd1 dc = 0
alter vf1 dc = $&vhi
alter vd2 dc = 0
alter vf2 dc = $&vhi
alter vd3 dc = 0
alter vf3 dc = $&vhi
alter vd4 dc = 0
alter vf4 dc = $&vhi
alter vd5 dc = 0
alter vf5 dc = $&vhi
alter vd6 dc = 0
alter vf6 dc = $&vhi
alter vd7 dc = 0
alter vf7 dc = $&vhi
op
let r = vds / abs(i(vf0))
echo 0 0 $&r >> CACE\{simpath\}/CACE\{filename\}_CACE\{N\}_ron.data
let r = vds / abs(i(vf1))
echo 0 1 $&r >> CACE\{simpath\}/CACE\{filename\}_CACE\{N\}_ron.data
let r = vds / abs(i(vf2))
echo 0 2 $&r >> CACE\{simpath\}/CACE\{filename\}_CACE\{N\}_ron.data
let r = vds / abs(i(vf3))
echo 0 3 $&r >> CACE\{simpath\}/CACE\{filename\}_CACE\{N\}_ron.data
let r = vds / abs(i(vf4))
echo 0 4 $&r >> CACE\{simpath\}/CACE\{filename\}_CACE\{N\}_ron.data
let r = vds / abs(i(vf5))
echo 0 5 $&r >> CACE\{simpath\}/CACE\{filename\}_CACE\{N\}_ron.data
let r = vds / abs(i(vf6))
echo 0 6 $&r >> CACE\{simpath\}/CACE\{filename\}_CACE\{N\}_ron.data
let r = vds / abs(i(vf7))
echo 0 7 $&r >> CACE\{simpath\}/CACE\{filename\}_CACE\{N\}_ron.data
.endc
"}
