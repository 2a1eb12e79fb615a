# dac_sh — the SAR's 8-bit MIM charge-redistribution DAC and the input sample-and-hold

Issue 8: the design and its hand analysis, the schematics, the benches with their second methods and a CACE datasheet,
the layout (common centroid, ring of dummies, shielded top plates) signed off by both DRC decks and LVS, the benches
again after extraction, and the planted faults. Figures per corner and view: [datasheet.md](datasheet.md); what stays
open: section "Open after issue 8".

In the thesis (section 6.4, Figs. 6.7 and 6.9) a sample-and-hold outside the converter holds the input and the
comparator pair compares it with the DAC's output; both comparator inputs therefore sit at the input's level, which is
why the pair is rail-to-rail. Here the hold is part of the block and is built as a copy of the DAC's array: the held
input sees the same division by the top-plate parasitic as the DAC's output, so the input range does not depend on
it (section "The input range by construction").

## Files

| file | what |
|---|---|
| `xschem/dac_sh.sch/.sym` | top cell: `dac8`, `sample_hold`, the shared reset inverter, the calibration tie `MC` |
| `xschem/dac8.sch/.sym` | the DAC: 256 MIM units (bit i = 2^i units, one dummy), a bottom-plate inverter a bit, top-plate reset `MR` |
| `xschem/sample_hold.sch/.sym` | the hold array: 256 MIM units, track gate `MTN/MTP`, bottom-plate discharge `MH`, top-plate reset `MR` |
| `xschem/xschemrc` | for CACE: the blocks' rc plus this folder (`blocks/xschemrc` lists it too) |
| `cace/templates/dac_codes_tb.sch` | the every-code bench (levels, droop, re-track, calibration tie, AC bit weights), run by `slope_pair/benches/dac.py` and CACE |
| `cace/templates/dac_energy_tb.sch` | the energy bench: plain SAR conversions, VDD's charge integrated, at transistor level |
| `cace/dac_sh.yaml` | the CACE datasheet, written by `python -m slope_pair.benches.dac --write-cace` from the spec (a test holds it current); `make cace-dac` runs it whole |
| `layout/dac_sh.tcl` | the Magic layout script (array, switches, pins, the planted faults) |
| `layout/AREA.md` | the attempts at row dac.area, each with its figure, and where the area and the energy go |
| `block.yaml` | cell, schematic, ports, layout script, CACE datasheet, the layout and schematic faults |
| `datasheet.md`, `layout.png` | `make signoff BLOCK=dac`: every row per corner and view, the sign-off steps, the block's unmet entries |
| `../../slope_pair/benches/dac.py` | the suite (`measure_dac`), both linearity methods, every second method, the hand analysis's arithmetic |
| `../../tests/test_dac.py` | the arithmetic and every check fed planted numbers; (slow) the suite on both views at the CI corners, the halved-MSB fault, CACE's tt parameters |
| `../../tests/test_signoff_dac.py`, `test_dac_area.py` | (slow) DRC, LVS, extraction, top-plate balance, RC against C, every layout fault; the area read two ways |

Netlist: `python -c "from slope_pair.benches import dac; print(dac.dut_netlist())"` (xschem with the block's own
symbol folder ahead of the others). Run: `python -m slope_pair.benches.dac [--samples N --level-draws M]`.

## The choice

**A binary array of 256 units of 1.25 x 1.25 um (3.92 fF), C_total = 1.00 pF, with a hold array that is an identical
second array of 256 units, both top plates reset to VDD.** The binary array and a 4+4 bridge reach the same DNL with
the same capacitance seen at the output (so the same energy); the bridge saves about a quarter of the area but adds a
floating LSB node whose parasitic and a 16/15-unit bridge capacitor each cost more DNL than the whole mismatch budget
(next section). The unit is the smallest whose DNL stays within the proposed dac.dnl row with margin while the
energy stays within the issue's 3 pJ aim (2.1 pJ).

## Hand analysis

### The kit's MIM model

The benches read the combined library (`libs.tech/combined/continuous/models_capacitors.spice`, via
`build/kitlib`): `sky130_fd_pr__cap_mim_m3_1` is C = ca (W + dw)(L + dw) with ca = 2 fF/um² (`sw_cap_mim_ca`) and
dw = 0.15 um (`sw_cap_mim_dw`). The dw term is the model's only edge term: 0.3 fF per um of W + L, 23 % of a 1.25 um
unit. Mismatch: one AGAUSS per instance, sigma = 0.47 % um / sqrt((W + dw)(L + dw)) (`sw_mm_cmim` = 4.7e-3, "CBCM
data"), with `mult`. Checked: 32 units of 1.25 um, 40 draws of `tt_mm`: 0.346 % a unit against 0.336 % by the formula.
Process variation (ca 2.7 %, dw 24 nm, global) moves every unit alike and keeps the ratios; it moves g (below), which
the design cancels. Every capacitor is therefore drawn from the same unit, the hold array too: a single 1 pF MIM of
equal capacitance would move by 0.15 % where the units move by 3.4 % when dw moves by 24 nm (8 LSB of gain error).

The legacy library (`libs.tech/ngspice`, `libs.ref/.../sky130_fd_pr__cap_mim_m3_1.model.spice`) has ca 2 fF/um², a
perimeter term of 0.19 fF/um and a mismatch of 2.8 % um, six times the combined library's. Should silicon follow it,
the 1.25 um unit's DNL (below) would be six times larger and miss; a 5 x 5 um unit would be needed. The project's
benches use the combined library throughout.

Layout rules that set the unit's pitch (kit KLayout deck): capm at least 1.0 um wide (capm.1), 0.84 um apart
(capm.2a), enclosed by met3 by 0.14 um (capm.3); met3 bottom plates of different nets 1.2 um apart (capm.2b). In a
common-centroid array neighbours belong to different bits, so the pitch is 1.25 + 2 x 0.14 + 1.2 = 2.73 um.

### Binary against the thesis's 4+4 bridge

Worst |DNL| and |INL| of the DAC alone, mean + 3 sigma over 500 chips, arrays and weights of the behavioural view
(`slope_pair.model.sar.dac_weights`) with the kit's unit sigma:

| array | unit (um) | sigma a unit | units | C at the output | DNL | INL | area of the units (2.73 um pitch for 1.25 um) |
|---|---|---|---|---|---|---|---|
| binary | 1.0 | 0.41 % | 256 | 0.68 pF | 0.173 | 0.111 | |
| binary | **1.25** | **0.34 %** | **256** | **1.00 pF** | **0.135** | **0.090** | **1910 um²** an array |
| binary | 2.0 | 0.22 % | 256 | 2.37 pF | 0.091 | 0.059 | |
| bridge | 2.0 | 0.22 % | 33 | 0.16 pF | 0.359 | 0.217 | |
| bridge | 4.0 | 0.11 % | 33 | 0.58 pF | 0.185 | 0.109 | |
| bridge | 5.2 | 0.088 % | 33 | 0.97 pF | 0.142 | 0.088 | 1470 um² an array |
| bridge 5.2, LSB-side parasitic 3 % of its sub-array | | | | | 0.547 | 0.423 | |
| bridge 5.2, bridge capacitor 1 % off | | | | | 0.275 | 0.184 | |

The bridge's MSB transition is set by 15 units of the MSB array, each worth 16 LSB: sigma(DNL_128) = 16 sqrt(15)
sigma_u = 62 sigma_u against sqrt(255) sigma_u = 16 sigma_u for the binary array. Equal DNL needs 3.9x the sigma,
15x the unit area: the capacitance at the output, the energy and kT/C come out equal, and the bridge keeps about a
quarter of the area. Against that: the LSB array's floating node needs its own reset switch and picks up the bridge
capacitor's plate parasitic, the reset switch's junction and routing (3 % of the LSB array is 12 fF), each LSB-side
error repeats at all 16 MSB-array boundaries, the 16/15 bridge capacitor is not a unit multiple (its edge term does not
scale), and the hold copy (below) would need the same bridge. The binary array has none of these.

What a smaller array would save: a 1.0 um unit (the capm minimum) takes 0.68 pF and 1.49 pJ (-30 %) at a DNL of 0.173
LSB; a bridge at the DNL limit (about 3.3 um units, 0.45 pF) about 1 pJ, with the sensitivities above.

### Unit, C_total and the top-plate parasitic C_p

- C_u = 2 fF x 1.4² = 3.92 fF, sigma 0.336 %. C_total = 255 bit units + 1 dummy (bottom plate at VDD) = 1.004 pF.
  The hold array: C_H = 256 units = 1.004 pF.
- C_p of each top plate: the comparator pair's input in reset, 127-182 fF (blocks/comparator/datasheet.md,
  cmp.input_capacitance; the benches load each top plate with 180 fF); the reset device's drain and the tie's
  junctions and overlaps, about 2 fF (measured: g = 0.8463 with the 180 fF load gives C_p = 182 fF); the met4 top-plate
  wiring over the array, about 30 fF by estimate until extraction. C_p / C_total = 0.18 (schematic bench), about 0.21
  with wiring: g = C_total / (C_total + C_p) = 0.846 (0.83).
- The comparator's 200-490 fF while it evaluates or after it decided does not enter the transfer: the top plates
  float, their charge is fixed at the sample, and the pair's inputs load both nodes alike (section "Kickback").

### The input range by construction

Both top plates are reset to VDD (rst = 1) with every DAC bottom plate at VDD and the hold array's bottom plate hb at
vin. The sample is the release of the reset. Charge on each floating node, with Q_p(V) the (possibly nonlinear)
charge of its parasitic:

    DAC:  C_total (D - VDD) + VDD sum_i b_i C_i + Q_p(D) - Q_p(VDD) = 0       (bits set: their plates to VSS)
    hold: C_H (H - VDD) + C_H vin + Q_p(H) - Q_p(VDD) = 0                      (hold: hb from vin to VSS)

The comparator flips where H = D; with C_H = C_total and the same parasitic function on both nodes (the same reset
device, the tie between them, the comparator's two inputs), subtracting gives **C_H vin = VDD sum_i b_i C_i**,
whatever C_p, even a nonlinear one. Linear, D = VDD - g VDD sum_i b_i C_i / C_total and H = VDD - g vin with one g.
The code edges sit at k VDD / 256 and the range is the full 0 .. VDD; the binding row's 90 % and the issue's 97 % hold
with the margin of the gain error and offset (measured: under 1e-5 and 0.01 LSB nominal; the gain error's sigma over
200 draws is 4.6e-5, 0.012 LSB at full scale, from the two arrays' independent mismatch).

The construction needs the two nodes' fixed parasitics to match: vin = VDD sum b_i C_i / C_H x (C_H + C_p,H) / (C_total +
C_p,D), so 2 fF of difference (0.2 % of C_total + C_p) is 0.4 LSB of gain at full scale. The layout keeps the two top
nets' wiring mirror-symmetric; a capacitance between the two nets does no harm (it carries no charge where H = D).

What the behavioural model must carry (`slope_pair/model/sar.py`, not edited here): no gain term on the transfer
(cp_ratio = 0, the hold array drawn as its own 256 units, weights C_i / C_H); the comparator's offsets and noise
divided by g when referred to the input; the comparator's inputs at VDD - g v (they fall as the input rises), so the
half select is **sel = NOT MSB** and the hand-over sits at VDD (1 - g/2) = 0.58 VDD; and the unit sigma on the
effective area, 4.7e-3 / (W + 0.15) for a square unit (the model uses W x L).

### The comparator's side

vdac drives the comparator's inp and vhold its inn: vin >= the trial level makes vhold < vdac, so outp = 1 is the bit.
The MSB trial (nFET half, forced) sees vdac = VDD (1 - g/2) = 0.58 VDD. After it the lower half of the input range
(vhold high, 0.58 .. 1.0 VDD) goes to the nFET half and the upper half (vhold 0.15 .. 0.58 VDD) to the pFET half;
every level lies within the halves' measured windows (blocks/comparator/cm_window.md: nFET half down to 0.31 VDD,
pFET half up to 0.72 VDD at ss_cold) and the pFET half never works below 0.15 VDD, where its decisions were slowest.

### Switching energy

`slope_pair.benches.dac.conversion_energy`: the charge drawn from VDD at every switching event of a plain SAR
conversion (trial: set the bit, its plates to VSS; a 0 decision clears it; at the end every bit is cleared and the
top plate is back at VDD by charge, so the reset switch carries nothing), worked by hand for two bits in
`tests/test_dac.py`. Averaged over the 256 codes:

| C_p | tt (1.80 V) | ss_cold (1.62 V) | ff_hot (1.98 V) | worst code, tt |
|---|---|---|---|---|
| 0 | 1.89 pJ | 1.53 pJ | 2.28 pJ | 2.16 pJ |
| 182 fF (bench) | **2.10 pJ** | 1.70 pJ | 2.53 pJ | 2.32 pJ |
| 212 fF (with wiring) | 2.12 pJ | 1.72 pJ | 2.57 pJ | 2.34 pJ |

0.58 C_total VDD² without parasitic. The thesis's skip (section 7.2.2) leaves out about 17 % of the switched
capacitance (the behavioural view's count). The bottom-plate inverters' own charge is a few fF a toggle (under 0.05
pJ a conversion). The hold array's bottom plate swings from vin to VSS and back each conversion: the input's driver,
not VDD, supplies C_H vin, C_H VDD² / 3 = 1.1 pJ averaged over a uniform input at an ideal source; the reset returns
C_H (vin_old - vin_new) to VDD, zero on average.

### Sample-and-hold

- **Sequence.** Track: rst = 1, trk = 1 (hb = vin), hold = 0. Sample: rst falls (both top plates released by one
  inverter's edge). Then trk falls, then hold rises (hb to VSS), then the trials. End: every bit cleared, rst = 1,
  hold = 0, then trk = 1.
- **Charge injection (pedestal).** The reset device releases a top plate at VDD whatever the input (bottom-plate
  sampling), and the DAC's identical device releases its top plate on the same edge: the pedestals cancel. Measured at
  code 0: vhold +2.21 / +1.58 / +2.82 mV, vdac +2.25 / +1.59 / +2.89 mV (tt / ss_cold / ff_hot); what is left,
  referred to the input, is the offset of the code edges, -0.005 / -0.002 / -0.009 LSB. The track gate's injection
  lands on hb, which MH then drives to VSS: it never reaches the held charge.
- **Track gate.** MTN/MTP are lvt (standard devices at ss_cold leave a dead band near 0.55 VDD: 29 MOhm) and weak on
  purpose (L = 1 um): when a new input is tracked with the top plate held at VDD, the top rises by about
  g dvin R(MR) / R(gate) before the reset pulls it back. Measured for a full-scale step: 0.21 / 0.26 / 0.30 V above VDD
  (ss_cold / tt / ff_hot), the reset device's drain junction barely forward (a strong gate, n 0.84/0.15 + p 1.68/0.2,
  gave 0.6-0.9 V with a 1/0.35 reset device). Tracking settles within 1e-4 of a full-scale step in 0.79 us at ss_cold (at 0.58 VDD, the weakest
  point), 0.28 us at tt: the SAR must track at least 1 us before a sample.
- **Droop over a conversion.** Both top plates leak through their reset devices (pfet 2/0.35: under 0.1 pA off at
  ff_hot, where 0.42/0.2 leaks 0.19 nA) and the tie (nfet lvt, gate at 0 below both nodes: under 1 pA). Measured over
  10 us at ff_hot: each node moves by 30 uV at most, vhold - vdac by 0.003 LSB input-referred (five states: equal codes
  at 0, 128, 255 and the MSB trial's far-apart states).
- **kT/C.** sqrt(kT / (C_H + C_p)) = 59 uV rms a node at tt (0.008 LSB), frozen at the sample (hold) and at the
  release (DAC).
- **Kickback.** Both nodes carry the same capacitance by construction, so the common part of the comparator's
  kickback moves both alike. The differential part appears when the latch has decided, and returns when the pair
  resets: the nodes float and the gate charge depends only on the terminal voltages (no gate leakage in the models).
  What can stay is an unequal reset state between decisions (the comparator's threshold memory, about 20 uV at
  ff_hot); budget 0.05 LSB, to be measured in the SAR bench with the comparator on these nodes.

### Settling

Each bit's bottom plates hang on one sp_inv (P 0.84/0.2, N 0.42/0.15, a few kOhm) with at most 0.5 pF of MIM in
series with the rest of the array: a time constant of a few ns. Measured on every code (the step from code 0 to code
k, all bits at once), the time after which the node stays within half a top-plate LSB of its final level: vdac 11.7 /
16.4 / 9.6 ns, vhold 2.3 / 2.5 / 2.1 ns (tt / ss_cold / ff_hot): far inside a 500 ns clock phase.

### Calibration path

The comparator's trim calibration (blocks/comparator/README.md) needs both inputs equal. cal = 1 closes MC (nfet_01v8_lvt
2/0.5) between vdac and vhold. Sequence: cal = 1, hold = 1 and trk = 0 through the reset (hb at VSS), rst falls, then
code 255: the two arrays share the DAC's step, both nodes at VDD (1 - g 255/512), the DAC's mid-code level. Measured:
0.5802 / 0.5798 / 0.5804 VDD (tt / ss_cold / ff_hot), |vdac - vhold| 19 uV 0.5 us after the code at ss_cold and below
1 uV after 1 us. This is the level where the halves hand over (code 128's edges), so the calibration nulls
Vos,n - Vos,p where it matters, not at mid-rail as the comparator's benches assume. A standard-Vt tie does not conduct
there at ss_cold (15 MOhm for n 1/0.5); an lvt pFET leaks nA off at ff_hot, so the tie is one lvt nFET (1/0.5 measured
26 / 251 / 12 kOhm at 0.58 VDD at tt / ss_cold / ff_hot; MC is 2/0.5, half that).

## Ports (subckt pin order) and behaviour

| # | pin | dir | meaning |
|---|---|---|---|
| 1 | VDD | supply | 1.8 V (1.62-1.98) |
| 2 | VSS | supply | ground, bulk of every nFET |
| 3 | vin | in | the input, 0 .. VDD; loads the hold array's bottom plate (1 pF) while trk = 1 |
| 4-11 | d0 .. d7 | in | DAC code (d0 = LSB); 1 puts the bit's bottom plates at VSS: vdac falls by g VDD 2^i / 256 |
| 12 | rst | in | 1: both top plates held at VDD; the falling edge is the sample |
| 13 | trk | in | 1: the hold array's bottom plate follows vin |
| 14 | hold | in | 1: the hold array's bottom plate at VSS; never together with trk |
| 15 | cal | in | 1: vdac tied to vhold (calibration) |
| 16 | vdac | out | VDD - g VDD sum d_i 2^i / 256; to the comparator's inp |
| 17 | vhold | out | VDD - g vin (after the sample and hold = 1); to the comparator's inn |

Subcells: `dac8 VDD VSS d0..d7 rstb top`, `sample_hold VDD VSS vin trk hold rstb top`, `sp_inv A Y VDD VSS`.
Nets: `rstb` (top level), `bb0..bb7` (the DAC's bottom plates, in XDAC), `hb`, `trkb` (in XSH).

| phase | rst | trk | hold | cal | d | vdac / vhold |
|---|---|---|---|---|---|---|
| track (idle) | 1 | 1 | 0 | 0 | 0 | VDD / VDD |
| sample | falls | 1 -> 0 | 0 -> 1 | 0 | 0 | VDD + ped / VDD + ped -> VDD - g vin |
| conversion | 0 | 0 | 1 | 0 | trials | trial levels / VDD - g vin |
| end | 0 -> 1 | 0 -> 1 (after rst) | 1 -> 0 | 0 | cleared first | back to VDD |
| calibration | 1 -> 0 | 0 | 1 | 1 | 0, then 255 | both VDD (1 - g 255/512) = 0.58 VDD |

Timing the SAR logic must keep: trk and hold never both 1 (10 ns apart in the bench); track at least 1 us before a
sample; clear the bits before the reset (the top returns to VDD by charge, so the reset carries nothing); in
calibration wait 1 us after the code before the first decision.

## Sizes (W/L in um)

| device | cell | size | why |
|---|---|---|---|
| C<i>[..], CD, CH[255:0] | dac8, sample_hold | cap_mim_m3_1 1.25 x 1.25, 512 units | section "The choice" |
| XI0..XI7 | dac8 | sp_inv (P 0.84/0.2, N 0.42/0.15) | settles in ns; the pFET's L 0.2 for leakage (cells README) |
| MR (x2) | dac8, sample_hold | pfet_01v8 2/0.35 | off leakage under 0.1 pA at ff_hot; W 2 settles the top and bounds the re-track rise |
| MTN / MTP | sample_hold | nfet_01v8_lvt 0.42/1, pfet_01v8_lvt 0.84/1 | rail-to-rail at ss_cold; weak on purpose (re-track) |
| MH | sample_hold | nfet_01v8 0.84/0.15 | holds hb at VSS against the gate's leakage from vin |
| MC | dac_sh | nfet_01v8_lvt 2/0.5 | the tie (calibration path) |
| XItrk, XIrst | sample_hold, dac_sh | sp_inv | trkb; rstb for both reset devices |

## The every-code bench and its two methods

`cace/templates/dac_codes_tb.sch`, driven by `slope_pair.benches.dac.codes_bench` (`bench.run_bench`, the DUT as a
primitive, the reduced model library). One ngspice run a corner: every code in its own 2 us step (1.5 us of track,
the sample, the code, 0.48 us settled), the droop states, the re-track, the calibration, and the bit weights by AC
on every draw; the template's header lists the files it writes. The comparator's input is a 180 fF bench capacitor
on each top plate.

The DAC's DNL and INL are those of the converter it makes with an ideal comparator: the code edge T_k is the input at
which vhold equals vdac(k). Both methods use the endpoint fit of the behavioural view (T_1, T_255):
- **method 1, settled levels (transient):** T_k = vin_k + (H_k - D_k) / g_k, g_k the slope of the hold's own levels;
  DNL and INL by `endpoint_linearity` (this module's code);
- **method 2, capacitor ratios (AC at the operating point):** a 1 V AC source on the DUT's VSS moves every bottom
  plate that sits at VSS; w_i = (vdac's transfer with only bit i set - at code 0) / (vhold's transfer in hold - in
  track), T_k = VDD sum_i b_i(k) w_i; DNL and INL by `slope_pair.model.transfer.linearity` (the behavioural view's
  code).

They are compared code by code on DNL and INL within 0.01 LSB (`AGREE_LSB`). Measured at most 0.0020 LSB with nominal
devices and 0.0030 LSB on Monte Carlo draws. A factor of 2 or 1/2 on any bit, or two adjacent bits swapped, moves some
code by 0.5 LSB or more (`tests/test_dac.py` plants each). The floor is numerical: the top plates float, so their
settled levels are known to reltol x 1 V; reltol 1e-4 left 0.018 LSB at ss_cold, 1e-5 (the bench's) 0.002.

### Results (schematic, nominal devices, reltol 1e-5)

| corner | DNL / INL, method 1 | DNL / INL, method 2 | agreement (worst code) | gain error | offset | settling vdac / vhold | droop 10 us | g | run time |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0.0017 / 0.0015 LSB | 0.00023 / 0.00016 | 0.0017 LSB | -4e-6 | -0.0050 LSB | 11.7 / 2.3 ns | 0.0018 LSB | 0.8463 | 33 s |
| ss_cold | 0.0019 / 0.0019 | 0.00038 / 0.00020 | 0.0020 | -7e-7 | -0.0019 | 16.4 / 2.5 ns | 0.0034 | 0.8462 | 30 s |
| ff_hot | 0.0015 / 0.0015 | 0.00018 / 0.00012 | 0.0017 | -6e-7 | -0.0092 | 9.6 / 2.1 ns | 0.0031 | 0.8464 | 32 s |

Run time: one ngspice thread, two runs at a time (cores 2-3). The every-code transient is most of it: 170-220 time
points a step, crowded at the step's edges, each costing the 26 transistors' model evaluation.

### Monte Carlo (tt, `tt_mm`, seed 20261216): the mismatch model is live

The draws use the spec's seed at every corner, so each corner sees the same chips (the same units' mismatch).

| draws | DNL (worst code) | INL (worst code) | agreement |
|---|---|---|---|
| 5, the first 2 with the transient | 0.036, 0.051 (method 1); 0.036, 0.050 (method 2) | 0.031, 0.041 | 0.0030 / 0.0022 LSB |
| 200, AC weights | mean 0.055, sigma 0.022, mean + 3 sigma **0.121**, largest 0.121 | mean 0.044, mean + 3 sigma **0.083** | |
| hand (4000 chips, the same weights) | mean 0.055, sigma 0.026, mean + 3 sigma 0.134 | mean + 3 sigma 0.088 | |

Per bit, sigma of 256 w_i - 2^i over the 200 draws against the hand Monte Carlo: 0.0031 / 0.0034 (bit 0), 0.0085 /
0.0094 (3), 0.0128 / 0.0128 (4), 0.0198 / 0.0180 (5), 0.0239 / 0.0232 (6), 0.0256 / 0.0273 (7): within 10 %, as 200
draws allow. An AC-only draw costs about 0.1 s; a draw with the transient 30 s. A CI form of 30 draws a corner with the
transient on the first draw costs about 40 s a corner.

## Spec rows

The rows proposed here are in `spec/spec.yaml` (dac.dnl, dac.inl, dac.gain_error, dac.sh_pedestal, dac.sh_droop,
dac.settling_time, dac.energy_per_conversion, dac.area), each with its derivation. One correction to the analysis
above: in this architecture the DAC's major carry falls on code 127 and the comparator's hand-over on code 128 (the
behavioural view, `slope_pair/model/transfer.py`), so the two do not add at one code; dac.dnl's ±0.25 LSB stays the
DAC's half of adc.dnl's budget.

## Layout (`layout/dac_sh.tcl`)

- **Array:** 512 units of 1.25 × 1.25 µm in 16 rows of 32, in a ring of 100 dummy units (18 × 34 positions, both
  plates on VSS, listed in the schematic as `CDUM[99:0]` so that LVS sees them). Pitch 2.8625 µm across (the units'
  via2 margins face in pairs) and 2.73 µm up (capm 1.25 + 2 × 0.14 + capm.2b 1.2).
- **Row plan:** rows go hold, DAC, DAC, hold, hold, … Each DAC bit's units are placed in rows that map onto rows of
  the same bit under the point reflection through the array's centre, so every bit's centroid is the centre (bit 0
  and the DAC's dummy unit CD, one unit each, half a pitch off). A first layout interleaved the two arrays as a
  checkerboard: after extraction it had dac.dnl 0.365 LSB and 4.89 pJ a conversion, because every DAC bottom plate
  then faced the hold array's static bottom plate hb (switched capacitance) and each bit's lanes added a fixed 0.4 fF
  to vdac. In rows, DAC units face DAC units.
- **Top plates (met4):** a pair of DAC rows shares one vdac line, a pair of hold rows one vhold line; a gap between a
  DAC row and a hold row carries none. The buses run up the left (vdac) and right (vhold) sides over a grounded met3
  ring to the two reset pFETs, placed as mirror images. Their extracted totals differ by 0.05 fF (a test holds them
  within 2.19 fF, the 0.5 LSB of gain at full scale that the model's code agreement leaves after the pedestal); the
  balance is a metal trim of vdac over VSS metal only.
- **Bottom plates:** met1 lanes under each row's own plates, met2 trunks left of the array under a VSS shield; bit
  7's lanes on the vdac-line side of their rows, so that bit 7 carries the same coupling to vdac per unit as the
  others (code 128's DNL 0.097 → 0.064 LSB).
- **Switches:** the bit inverters, the track gate, the hold nFET, the reset inverter, the two reset pFETs and the
  calibration tie in one strip above the array (blocks/layout_lib.tcl's placer and router).
- **Size:** 105.84 × 70.15 µm = 7425 µm² (dac.area ≤ 6000 µm²: missed; three attempts and what 6000 would take in
  `layout/AREA.md`).
- **Faults** (`block.yaml`): the MSB's units halved (rows 1 and 14 left out: LVS), a switch mis-sized (LVS property
  error), vdac shorted to vhold (met4 bar, LVS), vhold opened (LVS), a capm spacing cut (capm.2a on both DRC decks);
  in the schematic, the MSB's units at half their area (dac.dnl fails: bit 7 weighs what bit 6 does).
- **Extraction:** C (the benches) and RC. Magic's extresist counted each net's coupling capacitance a second time as
  capacitance to the substrate (upstream issue 550): vdac carried 272 fF against the C extraction's 120 fF. The flow
  now rescales the resistor nodes' capacitance to the net's own substrate capacitance (`slope_pair/signoff/pex.py`,
  `fix_extresist_caps`); RC then agrees with C within 0.4 fF on the top plates (a test allows 1 fF). With RC on the top
  plates the figures move little (tt, nominal: DNL 0.2275 against 0.2255 LSB on the checkerboard layout, settling
  19.7 against 16.6 ns, energy 4.94 against 4.89 pJ) at 6.6 times the run time, so the benches run on C.

## The suite and its second methods (`slope_pair/benches/dac.py`, `measure_dac`)

Three jobs a corner: the every-code bench with nominal devices (levels, droop, settling, re-track, the tie), a
Monte Carlo of 30 draws in CI (200 in `make signoff-long BLOCK=dac`; AC bit weights on every draw, the every-code
transient on draw 0, the spec's seed) and the energy bench. DNL and INL are mean + 3σ of each draw's worst |DNL| and
|INL|. Every figure has a second method, each a pure function fed planted numbers just inside and just past its
tolerance in `tests/test_dac.py`:

| figure | second method | tolerance |
|---|---|---|
| DNL, INL | settled levels against AC weights, code by code; the statistic rebuilt with draw 0 from the levels; ngspice's summary | 0.01 LSB |
| gain error | levels against AC; the worst rebuilt; the summary | 3.9e-5 (summary 1e-5) |
| pedestal | rebuilt from code 0's levels and bit 0's AC weight | 0.004 LSB |
| droop | ngspice's meas against the written waveform, each of five states | 0.004 LSB |
| settling | meas against the crossing found in the waveform, 510 code/node pairs | the two time points around it |
| energy | integral against trapezoid; a charge model of the netlist's own capacitors plus a measured baseline, equal for every code | 0.2 % + 2 fC; 5 %; 0.5 % spread |

The extracted view forced three fixes of the measurement (none moves a schematic figure): the AC weights count each
plate's move on both top nodes (the layout couples each array into the other's top plate); the code follows the hold
by 50 ns, and method 1 takes both slopes from the levels before the code; the AC runs at 1 kHz (at 100 kHz the track
gate no longer followed the extracted bottom plate at ss_cold: a 1.2e-4 gap in gain error; 10 kHz and 1 kHz agree
within 1e-6).

## Sign-off (CI form, `make signoff BLOCK=dac`; schematic → extracted)

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| dac.dnl, mean + 3σ of 30 draws (±0.25) | 0.146 → 0.151 LSB | 0.146 → 0.151 | 0.146 → 0.151 |
| dac.dnl, 200 draws (`make signoff-long BLOCK=dac`, [datasheet_ci_corners_200_draws.md](datasheet_ci_corners_200_draws.md)) | 0.133 → 0.174 LSB | 0.133 → 0.174 | 0.133 → 0.175 |
| dac.inl (±0.5) | 0.089 → 0.098 LSB | 0.089 → 0.098 | 0.089 → 0.098 |
| dac.inl, 200 draws | 0.086 → 0.110 LSB | 0.085 → 0.110 | 0.086 → 0.111 |
| nominal DNL / INL (levels) | 0.0017 / 0.0015 → 0.065 / 0.048 LSB | 0.0019 / 0.0019 → 0.066 / 0.047 | 0.0015 / 0.0015 → 0.065 / 0.048 |
| dac.gain_error, worst draw (±0.03) | −1.1e-4 → +1.0e-3 | −1.1e-4 → +1.0e-3 | +1.0e-4 → +1.0e-3 |
| dac.sh_pedestal (≤ 0.5 LSB) | 0.005 → 0.241 LSB | 0.002 → 0.242 | 0.009 → 0.240 |
| dac.sh_droop over 10 µs (≤ 0.1 LSB; held at ff_hot) | 0.0018 → 0.0018 LSB | 0.0034 → 0.0019 | 0.0031 → 0.0016 |
| dac.settling_time (≤ 250 ns) | 11.9 → 14.1 ns | 16.4 → 19.6 | 9.7 → 11.4 |
| dac.energy_per_conversion (≤ 3 pJ; held at tt) | 2.16 → **3.51 pJ** | 1.75 → 2.84 | 2.68 → 4.28 |
| g = C_total / (C_total + C_p) | 0.846 → 0.811 | 0.846 → 0.811 | 0.846 → 0.811 |
| C_p (the MSB step as an ideal array; 180 fF of it the comparator's bench load) | 182 → 233 fF | 182 → 233 | 182 → 233 |
| calibration tie level | 0.580 → 0.592 VDD | 0.580 → 0.591 | 0.580 → 0.592 |

C_total = 1.004 pF (255 units and the dummy CD, 3.92 fF each; the hold array the same), so C_p / C_total = 0.18 on the
schematic and 0.23 after extraction. The input range is 0..VDD by construction: the code edges sit at k·VDD/256 with
a gain error of 1.0e-3 (0.26 LSB at full scale) and the pedestal's 0.24 LSB at the bottom, so the range is at least
99.8 % of VDD at every corner (binding row adc.input_range ≥ 90 %, the issue's goal 97 %). Extraction ratios: DNL
(nominal) and energy grow by more than 1.5: the layout's coupling, not the units, sets the DAC's residual DNL (0.065
LSB, well inside the row) and 38 % of its energy (next section); settling grows 1.2×. The droop is the hold nFET's
leakage at ff_hot; it fell after extraction because the extracted hold node carries more capacitance.

## Open after issue 8

- **dac.energy_per_conversion, 3.51 pJ at tt after extraction (limit 3 pJ).** The charge model of the extracted
  netlist (3.48 pJ, within 1 % of the bench) splits the 1.35 pJ over the schematic: about 0.29 pJ from each DAC
  unit's bottom plate to the substrate (0.29 fF a unit, the plate itself), about 0.42 pJ from the small bits' six
  lanes with their trunks and channel tracks, 0.09 pJ from bit 6's rows facing bit 7's, 0.14 pJ from DAC rows facing
  hold rows. A 1.0 µm unit (the hand analysis: 1.49 pJ on the schematic) or split-capacitor switching would take it
  under 3 pJ; both change the DNL budget and are the next attempt.
- **dac.area, 7425 µm² (limit 6000).** The array with its ring and shields is 5342 µm² alone; `layout/AREA.md`.
- **Pedestal:** 0.24 LSB after extraction (0.005 on the schematic): the top plates part by about 1.3 mV at the
  release. Within its row; the behavioural view carries no pedestal, so the SAR's replay will see it.
- **RC against C:** with vdac's trim over the ring's bottom bar, the RC extraction puts 0.40 fF more on vdac than the
  C extraction (0.03 fF without it); not explained, held by a test at 1 fF.
- **Gradients:** the two arrays' spreads about the centre differ (20.25 against 21.25 row pitches², mean square), so a
  quadratic gradient would appear as a small gain error; the benches have no gradient model.
- **For the SAR (issue 9 and the whole SAR):** sel = NOT MSB (README "Design decisions"), the calibration at the tie
  level (0.58–0.59 VDD), track at least 1 µs before a sample (0.79 µs needed at ss_cold), trk and hold never high
  together, the bits cleared before the reset; the comparator's kickback into the floating top plates (budgeted at
  0.05 LSB) is measured in the SAR's bench with the real comparator.
