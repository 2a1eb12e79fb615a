# sar_adc — the converter assembled: comparator pair, DAC and sample-and-hold, SAR logic

Issue 15: the three signed-off blocks in one top cell, converting at transistor level with the logic's RTL inside
ngspice (d_cosim + Icarus); the conversion bench run by plain ngspice and by CACE; the comparator's kickback that
mis-coded the first assembly, its hand analysis and its cure (in the DAC: equal source impedance on both top plates);
the 24-input table at the CI corners on both views. Figures per corner and view: [datasheet.md](datasheet.md) (`make
signoff BLOCK=sar`); what stays open: section "Open".

After Kelly's dissertation, section 6.4 (Figs. 6.6-6.9) and section 7.2.2 (the extrema-enhanced skip): the register and
its logic, the charge-redistribution DAC, and the comparator pair whose halves the MSB selects.

## Files

| file | what |
|---|---|
| `xschem/sar_adc.sch/.sym` | the top cell: `XCMP` comparator_pair, `XDAC` dac_sh, `XLOGIC` sar_logic; the converter's ports |
| `../sar_logic/xschem/sar_logic.sym` | the logic's symbol: `VDD VSS`, then the RTL's ports in declaration order, buses bit by bit MSB first (`dac_d7 .. dac_d0`, `trim_n5 .. trim_n0`, ...); `spice_sym_def` leaves its definition to the bench (simulation) or to the LVS run (the routed netlist) |
| `cace/templates/sar_convert_tb.sch` | the conversion bench (its header lists the files it writes) |
| `cace/sar_adc.yaml`, `cace/spiceinit` | the CACE datasheet, written by `python -m slope_pair.benches.sar --write-cace` from the spec (a test holds it current); `make cace-sar` runs it whole |
| `xschem/xschemrc` | for CACE: the blocks' rc (which lists this folder and the logic's) |
| `datasheet.md` | `make signoff BLOCK=sar`: both rows per corner and view, the 24-input table, the block's unmet entries |
| `../../slope_pair/benches/sar.py` | the DUT netlist, the bench runner and readers, every second method, the model of the same chip, the main job |
| `../../tests/test_sar.py` | the cell, the symbol's views, every reader and check fed planted numbers; (slow) the table at the CI corners on both views, CACE's tt parameter, the routed netlist's pins |

The top cell in one line each instance: `XCMP VDD VSS vdac vhold cmp_clk sel outp outn done trim_n0..5 trim_p0..5`,
`XDAC VDD VSS vin dac_d0..7 dac_rst dac_trk dac_hold dac_cal vdac vhold`, `XLOGIC VDD VSS clk rst_n start kind skip_en
cal_req outp outn done cmp_clk sel dac_d7..0 dac_rst dac_trk dac_hold dac_cal trim_n5..0 trim_p5..0 code7..0 valid
busy cal_busy clk_req`. Every net the logic drives is one of its flops' outputs (blocks/sar_logic/README.md).

## Ports (subckt pin order)

| # | pin | dir | meaning |
|---|---|---|---|
| 1, 2 | VDD, VSS | supply | 1.8 V (1.62-1.98), ground |
| 3 | vin | in | the held input, 0 .. VDD (the DAC's hold array samples it through its bottom plate) |
| 4 | clk | in | the logic's step clock, 20 MHz (spec `digital_flow`); enabled by `clk_req` (an oscillator of the project's own is a later deliverable, `sar.step_oscillator`) |
| 5 | rst_n | in | asynchronous reset, active low; the logic calibrates both trims after it |
| 6, 7 | start, kind | in | an event request (held until busy rises) and its extremum (1 maximum, 0 minimum) |
| 8 | skip_en | in | 1: the extrema-enhanced skip (section 7.2.2) |
| 9 | cal_req | in | a calibration request |
| 10-17 | code7 .. code0 | out | the last conversion's code, from `valid` |
| 18-21 | valid, busy, cal_busy, clk_req | out | as the logic's README says |

## The logic's two views

- **Simulation.** The bench defines `.subckt sar_logic` itself: the RTL compiled by Icarus (a `timescale` file first;
  `slope_pair.benches.sar.logic_image`, build/sar/logic/sar_logic.vvp) run by d_cosim, inputs through adc_bridges at
  VDD/2, outputs through dac_bridges (0 / VDD, 0.5 ns edges). The clock port stays a digital node: it reaches only
  the logic, so the bench's digital oscillator drives it with no analog edge to integrate (a PULSE into a bridge ran
  markedly slower for the same conversions in a one-off comparison). The dac_bridges are ideal
  drivers: what the logic's output cells add to the comparator's clock edge and the DAC's bit edges is left to the
  converter's layout (`sar.layout`).
- **LVS.** The routed netlist through `slope_pair.digital.macro_signoff.write_reference`: a test holds that its pins
  are the symbol's (a bus bit `name[i]` written `name<i>`). The whole converter's LVS comes with its layout.

## The conversion bench (`cace/templates/sar_convert_tb.sch`)

Reset (0.2 us), the logic's own calibration of both halves at its tie level (about 9 us), then one conversion every
t_conv = 7 us from t_first = 18 us; conversion j holds `inputs[j]` (LSB of VDD/256) and `kinds[j]`, the input changing
t_vin = 5.5 us into the previous period, during track, 1.5 us before the sample; one conversion more at the end (the
last input, skip off) gives every count in the control script a later clock to find. The control script records:
- per conversion (`_conv`): the code (read as `valid` falls), the comparator clocks it took (steps; a bit without a
  clock is a skipped one), its start and its `valid`;
- per comparator clock (`_dec`): its rise and fall, `sel` (the half), the trial word on the DAC, dv = vdac - vhold
  t_look = 1 ns before the rise (the row's condition), and outp, outn, done 1 ns before the fall;
- the calibration (`_cal`): both trim codes at t_first and `cal_busy` there (the calibration must be over);
- CACE's row: the worst wrong-decision margin, the largest code error against the ideal quantiser, the counts.

Numerics: the comparator's benches' (reltol 3e-5, a largest step of 5 ns: in a one-off run at 1e-4 a pFET-half decision
at ss_cold landed its output latch in the wrong state, both outputs high; at 3e-5 and with gear at 2 ns it did not), and
`xtrtol = 7` (XSPICE forces trtol = 1 on the whole circuit otherwise). When ngspice rejects a time step after the
co-simulated logic has run past its start, Icarus cannot go back: the shim prints "time reversal" and the logic stays
where it is. It happens (0 to 6 times a run in `datasheet.md`, `make signoff BLOCK=sar`: nominal devices, CI corners,
both views); the logic samples its inputs only at its clock edges, so it changes nothing unless an input crossed its
threshold inside the rejected step. The run counts them (datasheet), and the check "codes vs decisions" holds every code
to its own decisions bit by bit, which a logic that parted from the analog side would fail. A conversion costs seconds
of one core, more with the comparator and DAC extracted, plus a fixed part a run for the reset, the calibration and the
trailing conversion (the CI section's times are the measured ones).

### Second methods

| figure | reported by | second method |
|---|---|---|
| every decision (half, trial word, dv, outputs) | the bench's `meas` at its own clock edges (`_dec`) | the waveform read again in Python: the clock's edges found by crossing, dv and the outputs interpolated; the same count, each decision alike (edges and dv to the printed digits and 10 uV: the top plates ring slightly from point to point at the 5 ns step) |
| sar.wrong_decision_margin | the decisions' rows (`ConversionRun.margin`) | rebuilt from the waveform's decisions; the bench's own summary (CACE's row) |
| each code | `_conv` (read as valid falls) | the waveform's code word at valid's fall; its own decisions bit by bit; the behavioural view of the same chip (row sar.model_code_agreement) |
| the schedule | - | the calibration over by t_first, every valid between its start and the input's change |

### The model of the same chip (`same_chip`)

The behavioural view's SAR (slope_pair/model/sar.py) with: the DAC's code edges T_k and node levels D_k from the DAC's
every-code bench (nominal devices, settled levels, that corner and view), its g; each half's offset at the trim code the
logic found, from the comparator's trim bench (Vos at code 32 and the six bit weights, nominal devices, mid-rail: the
superposition model the trim bench checks); each half's window from `blocks/comparator/cm_window.md` (schematic). The
model gives each half one offset: the comparator's common-mode dependence (cmp.offset_systematic, up to 0.06 LSB on the
schematic and 0.41 LSB after extraction: blocks/comparator/datasheet.md, `make signoff`) and the tie at 0.58 VDD against
the trim bench's mid-rail are not in it. That is why the model and the transistors part by one code where an input lies
within a few hundredths of an LSB of an edge (the table: 87.04 at ss_cold on the schematic; 250.88, 37.89, 168.96 after
extraction).

## Kickback: what mis-coded the first assembly, and the cure

**Found.** Assembled with issue 8's DAC, the converter decided wrongly by up to 0.45 LSB at the comparator's inputs
(table below: "before", whose run is named there): at each comparator clock both floating top plates fell by 20-70 mV
and their difference swung by -3 to -7 mV in the first nanoseconds (the same runs' waveforms), while the nFET half
decides within nanoseconds at the top of its range.

**Hand analysis.** When a half's clock rises its input pair forms its channel: the tail pulls the common source down,
then the integrating nodes fall and the pair goes into triode. The channel's charge comes from the gates, i.e. from
the floating top plates: about Cox W L (V_GS - V_T) a side, 10 um² of nFET gate at 8.5 fF/um² and 0.5-0.8 V, 40-70 fC,
35-60 mV on C_total + C_p = 1.2 pF (hand analysis; seen: 20-70 mV). The DAC's README had it common because both nodes
carry the same capacitance. But the charge reaches the supplies through each array's bottom plates and the devices
holding them, and while it flows a top plate lags by the current times its source impedance. To first order a top
plate is C_total in series with

    R_eff = sum_i R_i (C_i / C_total)^2        (R_i: the device holding bit i's plates: its pFET at d_i = 0, nFET at 1)

(bit 7 weighs 1/4, bit 6 1/16, bit 5 1/64, bits 0..4 together about 1/192; the hold's top plate has R_eff = R_MH),
so the common kick i(t) leaves a differential error (R_eff,D - R_eff,H) i(t) while the comparator integrates, and
an equivalent offset of about (R_eff,D - R_eff,H) Q / T_int. Issue 8's switches (the DAC's on-resistance bench,
`python -m slope_pair.benches.dac --kick` on issue 8's schematic at tt, |V_DS| 50 mV: blocks/dac/README.md,
"Kickback"): one sp_inv a bit (P 6.38 kOhm, N 2.85 kOhm), MH 1.24 kOhm. For the nFET half's decisions (codes below
128: bit 7 at 0, on its pFET) R_eff,D is 2.1 kOhm against 1.24: with Q = 60 fC and T_int = 5 ns that is 10 mV (hand
analysis), the order of the 3-7 mV seen (part of the charge comes after the decision). The pFET half's decisions
(bit 7 on its nFET, R_eff,D 0.95 kOhm) and the calibration (code 255, every bit on its nFET) see the other sign, so
the calibration nulled a kick of the opposite sign to the one most conversions then saw. Only an R_eff that is the
same at every code and equal on both nodes cures it; equal capacitance does not.

**The cure (in the DAC, blocks/dac/README.md "Kickback").** Bits 5, 6 and 7 driven by one, two and four `sp_drv`
(P 2.35/0.2, N 0.5/0.15: pull-up and pull-down 2.15 / 2.38 kOhm at tt), so that a bit looks nearly the same at 0 and at
1 and R_i C_i is equal for the three; bits 0..4 keep sp_inv (15-33 Ohm of R_eff). R_eff,D = 268 / 275 Ohm at codes 0 /
255; MH in nine fingers of the drivers' nFET (4.5/0.15), 264 Ohm, which tracks them over process (the on-resistance
bench on this schematic, `python -m slope_pair.benches.dac --kick`, tt). The switch strip was redrawn so that the
wiring adds little and alike on both sides (hb's resistance from MH to its units a fraction of issue 8's layout's).
Before this, the same was tried in one-off runs of the converter's schematic, none of them kept: all eight drivers
and MH much wider (the kick reversed: MH was left weaker), MH twice as wide or half as wide (the error moved through
zero for the nFET half but not for the pFET half), a 1 pF capacitor between the top plates (the error at the
comparator fell, but the same capacitor divides the signal by 1 + 2 C_x / C_node = 2.7, hand analysis, so every offset
referred to the input grows by that: no gain), then the balanced drivers with MH of 7, 8 and 9 fingers (the mean
residual kick before a decision fell with each finger; 9 kept).

Other cures weighed and not taken: a decision instant after the kick (most of the charge moves during the integration,
as the integrating nodes fall; holding the drains while the tail runs would cost a large part of a decision's energy and
leave most of the kick); a neutralising dummy pair (its charge would move at the clock edge while the pair's builds over
the integration, and track it only roughly over the common-mode range); an input stage before the latch (static current
during conversions).

**Measured** (the conversion bench, 24-input table, nominal devices, CI corners, both views; `make signoff BLOCK=sar`
for "after"; "before" the same bench on issue 8's DAC at commit e7c9676, its schematic and its Magic C extraction,
`python -c` over `slope_pair.benches.sar.conversion_bench`): the worst wrong-decision margin (LSB at the comparator's
inputs) and the codes that differ from the ideal quantiser:

| view / corner | before: margin | before: codes off | after: margin | after: codes off |
|---|---|---|---|---|
| schematic / tt | 0.446 | 5 (5.12, 21.50, 54.27, 87.04, 127.25: each one below) | 0.046 | 1 (87.04 → 86) |
| schematic / ss_cold | 0.438 | 6 (those and 128.10 → 127) | 0.040 | 1 (87.04 → 86) |
| schematic / ff_hot | 0.253 | 3 (5.12, 54.27, 87.04) | 0.054 | 1 (87.04 → 86) |
| extracted / tt | 0.275 | 4 (5.12, 87.04 below; 168.96, 250.88 above) | 0.044 | 4 (37.89, 127.90, 168.96, 250.88: each one above) |
| extracted / ss_cold | 0.355 | 4 (5.12, 54.27, 87.04 below; 168.96 above) | 0.061 | 2 (127.90, 168.96 above) |
| extracted / ff_hot | 0.277 | 5 (5.12, 87.04 below; 168.96, 250.88, 127.90 above) | 0.043 | 4 (as at tt) |

After the cure every wrong decision left is a decision within the offset the calibration leaves (its residual lies in
[0, one trim step), the largest step 0.61 mV = 0.087 LSB at tt: cmp.trim_step, blocks/comparator/datasheet.md) or the
half's common-mode dependence: the worst is conversion 5's last decision (87.04, the nFET half, dv = +0.32 mV at tt),
which the model of the same chip also codes 86. After extraction the codes above the ideal follow the extracted DAC's
pedestal (0.24 LSB) and gain error (1e-3), which the model of the same chip predicts from the DAC's own levels (38, 128,
169); where it does not (250.88 at tt and ff_hot, 37.89 and 168.96 at ss_cold) the difference is one code, within row
sar.model_code_agreement.

**What the cure cost** (the DAC's sign-off before and after, `make signoff BLOCK=dac`: blocks/dac/README.md, "After
issue 15", and datasheet.md): energy per conversion +2.1 / +2.0 / +3.5 % on the schematic and +0.8 / +0.9 / +1.6 %
extracted (tt / ss_cold / ff_hot; the drivers' own gate, junction and crowbar charge), settling about 5-6 times faster
(bit 7 no longer hangs on one small pFET), the area 7425 → 7419 um²; DNL, INL, gain error, pedestal and droop within
their rows as before. The drivers' off leakage in the idle state is not measured by a bench of the repository. The
comparator pair is unchanged (its suite reruns in CI; no row moved).

## The new row

sar.wrong_decision_margin (stretch, <= 0.1 LSB at the comparator's inputs): a decision taken against an input difference
m moves its code edge by m / g at the input; a code's width moves by up to 2 m / g; adc.dnl's +-0.5 LSB less the DAC's
+-0.25 (dac.dnl) leaves +-0.25 LSB for what the comparator adds to the edges, so 2 m / g <= 0.25 with g >= 0.8 (both
views) gives m <= 0.1 LSB. It counts every cause alike (kickback, threshold memory, the offset left after the
calibration). sar.model_code_agreement (<= 1 LSB) is the specification's figure for the replay, held on this table
first.

## CI

The converter's short form (`tests/test_sar.py`): the 24-input table on the schematic at tt, ss_cold and ff_hot and on
the extracted comparator and DAC at tt, one pool (two runs at a time on two cores), the model of the same chip from
the comparator's and the DAC's own suites of the same test run; CACE's tt parameter (five conversions); the routed
netlist's pins against the symbol; about 55 quick tests. Budget: 10 minutes on two cores; measured on a fresh clone,
two cores of the development host (`taskset -c 0,1 bash .ci/run`): the table 475 s, CACE 73 s.
The extracted view at ss_cold and ff_hot runs in `make signoff BLOCK=sar` (the datasheet); CI's unmet list holds
those pairs as not measured.

## Open

- `sar.step_oscillator`: the step clock comes from a port.
- `sar.layout`: the converter laid out whole (its LVS with the routed logic, the logic's output cells driving the
  comparator's clock and the DAC's bits instead of ideal bridges).
- `sar.replay` and its two mutants (the ECG-like cases at transistor level; issue 18), DNL, INL, input range and the
  static current of the converter (issue 17).
- The model of the same chip gives each half one offset; a common-mode-dependent offset (the comparator's systematic
  bench) would tighten the agreement after extraction.
