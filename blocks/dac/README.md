# dac_sh — the SAR's 8-bit MIM charge-redistribution DAC and the input sample-and-hold

Issue 8: the design and its hand analysis, the schematics, the benches with their second methods and a CACE datasheet,
the layout (common centroid, ring of dummies, shielded top plates) signed off by both DRC decks and LVS, the benches
again after extraction, and the planted faults. Figures per corner and view: [datasheet.md](datasheet.md) (issue 15's);
what stays open: sections "Open after issue 8" and "Open after issue 15". Issue 15 cured the comparator's kickback:
equal source impedance on both top plates (balanced bit drivers `sp_drv` on bits 5..7, MH in nine fingers, a new switch
strip; section "Kickback").

**Figures and the runs that made them.** `datasheet.md` is `make signoff BLOCK=dac` (`python -m slope_pair signoff dac
--corners ci --samples ci`): every row on the schematic and on the C-extracted layout at the CI corners (tt, ss_cold,
ff_hot), the DAC's Monte Carlo 30 draws a corner (its own CI form, `DAC_SAMPLES` in `slope_pair/benches/dac.py`; seed
20261216), nominal devices for the rest; "(datasheet)" below names that run. `datasheet_ci_corners_200_draws.md` is
`make signoff-long BLOCK=dac` (200 draws a corner), run on issue 8's design. The other runs are named where their
figures stand: `python -m slope_pair.benches.dac` (the every-code bench, nominal devices, CI corners) and its `--kick`
and `--energy` forms. Figures marked *hand analysis* come from the kit's model parameters and formulas (the
arithmetic of `slope_pair/benches/dac.py` where it says so), not from a simulation. The unit and the array were chosen
with one-off Monte Carlo scripts over the behavioural view's formulas and one-off device runs that are not in the
repository; their figures are not kept here, only what they decided.

In the thesis (section 6.4, Figs. 6.7 and 6.9) a sample-and-hold outside the converter holds the input and the
comparator pair compares it with the DAC's output; both comparator inputs therefore sit at the input's level, which is
why the pair is rail-to-rail. Here the hold is part of the block and is built as a copy of the DAC's array: the held
input sees the same division by the top-plate parasitic as the DAC's output, so the input range does not depend on
it (section "The input range by construction").

## Files

| file | what |
|---|---|
| `xschem/dac_sh.sch/.sym` | top cell: `dac8`, `sample_hold`, the shared reset inverter, the calibration tie `MC` |
| `xschem/dac8.sch/.sym` | the DAC: 256 MIM units (bit i = 2^i units, one dummy), the bottom-plate drivers (one `sp_inv` for each of bits 0..4; one, two and four `sp_drv` in parallel for bits 5, 6, 7: issue 15), top-plate reset `MR` |
| `xschem/sample_hold.sch/.sym` | the hold array: 256 MIM units, track gate `MTN/MTP`, bottom-plate discharge `MH` (nine fingers, issue 15), top-plate reset `MR` |
| `../cells/xschem/sp_drv.sch/.sym` | the balanced bottom-plate driver of bits 5..7 (issue 15): an inverter, pins as `sp_inv`'s |
| `xschem/xschemrc` | for CACE: the blocks' rc plus this folder (`blocks/xschemrc` lists it too) |
| `cace/templates/dac_codes_tb.sch` | the every-code bench (levels, droop, re-track, calibration tie, AC bit weights), run by `slope_pair/benches/dac.py` and CACE |
| `cace/templates/dac_energy_tb.sch` | the energy bench: plain SAR conversions, VDD's charge integrated, at transistor level |
| `cace/templates/dac_drivers_tb.sch` | the drivers bench, the energy's second method (not a CACE parameter): the DUT's transistors with the charge model's capacitors inserted as ideal elements; each bit set and cleared alone, each closing group cleared at once |
| `cace/templates/dac_kick_tb.sch`, `dac_ron_tb.sch` | the kickback bench (an equal charge pulled from both top plates, per code) and the switches' on-resistance bench; run by `python -m slope_pair.benches.dac --kick`, not CACE parameters (section "Kickback") |
| `cace/dac_sh.yaml` | the CACE datasheet, written by `python -m slope_pair.benches.dac --write-cace` from the spec (a test holds it current); `make cace-dac` runs it whole |
| `layout/dac_sh.tcl` | the Magic layout script (array, switches, pins) |
| `layout/AREA.md` | the attempts at row dac.area (what each changed), the layout now with its figure, and where the area and the energy go |
| `block.yaml` | cell, schematic, ports, layout script, CACE datasheet |
| `datasheet.md`, `layout.png` | `make signoff BLOCK=dac`: every row per corner and view, the sign-off steps, the block's unmet entries |
| `../../slope_pair/benches/dac.py` | the suite (`measure_dac`), both linearity methods, every second method, the hand analysis's arithmetic; the kickback runner and its hand formula (`--kick`), the energy's figures in full (`--energy`) |
| `../../tests/test_dac.py` | the arithmetic and every check fed planted numbers; (slow) the suite on both views at the CI corners, the halved-MSB fault, CACE's tt parameters, the kick bench at tt against its hand formula |
| `../../tests/test_signoff_dac.py`, `test_dac_area.py` | (slow) DRC, LVS, extraction, top-plate balance, RC against C, every layout fault; the area read two ways |

Netlist: `python -c "from slope_pair.benches import dac; print(dac.dut_netlist())"` (xschem with the block's own
symbol folder ahead of the others). Run: `python -m slope_pair.benches.dac [--samples N --level-draws M]`; the
kickback bench `python -m slope_pair.benches.dac --kick [--dut NETLIST] [--corners ci]`; the energy and drivers benches
with every figure of section "The energy: numerics and the drivers' own charge" `python -m slope_pair.benches.dac
--energy [--dut NETLIST --view extracted] [--max-step S] [--cap-scale K]`.

## The choice

**A binary array of 256 units of 1.25 x 1.25 um (3.92 fF), C_total = 1.00 pF, with a hold array that is an identical
second array of 256 units, both top plates reset to VDD.** The binary array and a 4+4 bridge reach the same DNL with
the same capacitance seen at the output (so the same energy); the bridge saves about a quarter of the area but adds a
floating LSB node whose parasitic and a 16/15-unit bridge capacitor each cost more DNL than the whole mismatch budget
(next section). The unit is the smallest whose DNL stays within the proposed dac.dnl row with margin (dac.dnl 0.145
LSB on the schematic, datasheet) while the energy stays within the issue's 3 pJ aim (2.1 pJ by the charge arithmetic
below, hand analysis; 2.21 pJ at transistor level, dac.energy_per_conversion at tt, datasheet).

## Hand analysis

### The kit's MIM model

The benches read the combined library (`libs.tech/combined/continuous/models_capacitors.spice`, via
`build/kitlib`): `sky130_fd_pr__cap_mim_m3_1` is C = ca (W + dw)(L + dw) with ca = 2 fF/um² (`sw_cap_mim_ca`) and
dw = 0.15 um (`sw_cap_mim_dw`). The dw term is the model's only edge term: 0.3 fF per um of W + L, 23 % of a 1.25 um
unit. Mismatch: one AGAUSS per instance, sigma = 0.47 % um / sqrt((W + dw)(L + dw)) (`sw_mm_cmim` = 4.7e-3, "CBCM
data"), with `mult`: 0.336 % for a 1.25 um unit. Process variation (ca 2.7 %, dw 24 nm, global) moves every unit
alike and keeps the ratios; it moves g (below), which the design cancels. Every capacitor is therefore drawn from the
same unit, the hold array too: a single 1 pF MIM of equal capacitance would move by 0.15 % where the units move by
3.4 % when dw moves by 24 nm (8 LSB of gain error; hand analysis).

The legacy library (`libs.tech/ngspice`, `libs.ref/.../sky130_fd_pr__cap_mim_m3_1.model.spice`) has ca 2 fF/um², a
perimeter term of 0.19 fF/um and a mismatch of 2.8 % um, six times the combined library's. Should silicon follow it,
the 1.25 um unit's DNL (below) would be six times larger and miss; a 5 x 5 um unit would be needed. The project's
benches use the combined library throughout.

Layout rules that set the unit's pitch (kit KLayout deck): capm at least 1.0 um wide (capm.1), 0.84 um apart
(capm.2a), enclosed by met3 by 0.14 um (capm.3); met3 bottom plates of different nets 1.2 um apart (capm.2b). In a
common-centroid array neighbours belong to different bits, so the pitch is 1.25 + 2 x 0.14 + 1.2 = 2.73 um.

### Binary against the thesis's 4+4 bridge

Hand analysis: the kit's unit sigma (above), and the DNL where it is worst, at the array's major transition
(the formula below the table):

| array | unit (um) | sigma a unit | units | C at the output | 3 sigma of the DNL at the major transition | area of the units (2.73 um pitch for 1.25 um) |
|---|---|---|---|---|---|---|
| binary | 1.0 | 0.41 % | 256 | 0.68 pF | 0.20 LSB | |
| binary | **1.25** | **0.34 %** | **256** | **1.00 pF** | **0.16 LSB** | **1910 um²** an array |
| binary | 2.0 | 0.22 % | 256 | 2.37 pF | 0.10 LSB | |
| bridge | 2.0 | 0.22 % | 33 | 0.16 pF | 0.41 LSB | |
| bridge | 4.0 | 0.11 % | 33 | 0.58 pF | 0.21 LSB | |
| bridge | 5.2 | 0.088 % | 33 | 0.97 pF | 0.16 LSB | 1470 um² an array |

The bridge's MSB transition is set by 15 units of the MSB array, each worth 16 LSB: sigma(DNL_128) = 16 sqrt(15)
sigma_u = 62 sigma_u against sqrt(255) sigma_u = 16 sigma_u for the binary array. Equal DNL needs 3.9x the sigma, 15x
the unit area: the capacitance at the output, the energy and kT/C come out equal, and the bridge keeps about a
quarter of the area. Against that: the LSB array's floating node needs its own reset switch and picks up the bridge
capacitor's plate parasitic, the reset switch's junction and routing (3 % of the LSB array is 12 fF), each LSB-side
error repeats at all 16 MSB-array boundaries, the 16/15 bridge capacitor is not a unit multiple (its edge term does
not scale), and the hold copy (below) would need the same bridge. The binary array has none of these. In hand
analysis, a parasitic of 3 % of the LSB array on its node shrinks the LSB side's 15 LSB by about 2.8 %, 0.4 LSB of
DNL at each boundary, and a bridge capacitor 1 % off moves them by about 0.9 %, 0.13 LSB: each more than the whole
mismatch budget. One-off Monte Carlo runs of the behavioural view's arrays (`slope_pair.model.sar.dac_weights`; not a
command of the repository) agreed with this ranking. The chosen array's figure of record is dac.dnl (datasheet):
0.145 LSB on the schematic, 0.162 extracted, mean + 3 sigma of each draw's worst |DNL| over 30 draws (0.133 / 0.174
over 200 draws on issue 8's design, `datasheet_ci_corners_200_draws.md`).

What a smaller array would save (hand analysis): a 1.0 um unit (the capm minimum) takes 0.68 pF and 1.49 pJ (-30 %)
at 1.2x the 1.25 um unit's DNL; a bridge at the DNL limit (about 3.3 um units, 0.45 pF) about 1 pJ, with the
sensitivities above.

### Unit, C_total and the top-plate parasitic C_p

- C_u = 2 fF x 1.4² = 3.92 fF, sigma 0.336 %. C_total = 255 bit units + 1 dummy (bottom plate at VDD) = 1.004 pF.
  The hold array: C_H = 256 units = 1.004 pF.
- C_p of each top plate: the comparator pair's input in reset, 127-182 fF (blocks/comparator/datasheet.md,
  cmp.input_capacitance; the benches load each top plate with 180 fF); the reset device's drain and the tie's
  junctions and overlaps, about 2 fF (measured: g = 0.8463 with the 180 fF load gives C_p = 182 fF at tt on the
  schematic, datasheet); the met4 top-plate wiring over the array, about 30 fF by estimate until extraction (233 fF in
  all after extraction, g = 0.811, datasheet). C_p / C_total = 0.18 (schematic bench), about 0.21 with wiring by the
  estimate: g = C_total / (C_total + C_p) = 0.846 (0.83).
- The comparator's 190-490 fF while it evaluates or after it decided (cmp.input_capacitance's decided and balanced
  states, blocks/comparator/datasheet.md) does not enter the transfer: the top plates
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
with the margin of the gain error and offset (measured on the schematic: under 1e-5 and 0.02 LSB with nominal devices,
`python -m slope_pair.benches.dac`, CI corners; the worst draw's gain error 1.1e-4 over 30 draws, dac.gain_error in the
datasheet, 1.4e-4 over 200 draws on issue 8's design, from the two arrays' independent mismatch).

The construction needs the two nodes' fixed parasitics to match: vin = VDD sum b_i C_i / C_H x (C_H + C_p,H) / (C_total
+ C_p,D), so 2 fF of difference (0.2 % of C_total + C_p) is 0.4 LSB of gain at full scale. The layout keeps the two top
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
every level lies within the halves' measured windows (blocks/comparator/cm_window.md, `python -m
slope_pair.benches.comparator_window --write`, nominal devices: nFET half down to 0.32 VDD, pFET half up to 0.71 VDD
at ss_cold) and the pFET half never works below 0.15 VDD, where its decisions are slowest.

### Switching energy

Hand analysis, `slope_pair.benches.dac.conversion_energy`: the charge drawn from VDD at every switching event of a
plain SAR conversion of ideal capacitors (trial: set the bit, its plates to VSS; a 0 decision clears it; at the end
every bit is cleared and the top plate is back at VDD by charge, so the reset switch carries nothing), worked out for
two bits in `tests/test_dac.py`. Averaged over the 256 codes:

| C_p | tt (1.80 V) | ss_cold (1.62 V) | ff_hot (1.98 V) | worst code, tt |
|---|---|---|---|---|
| 0 | 1.89 pJ | 1.53 pJ | 2.28 pJ | 2.16 pJ |
| 182 fF (bench) | **2.10 pJ** | 1.70 pJ | 2.53 pJ | 2.32 pJ |
| 212 fF (with wiring) | 2.12 pJ | 1.72 pJ | 2.57 pJ | 2.34 pJ |

0.58 C_total VDD² without parasitic. The thesis's skip (section 7.2.2) leaves out 14-22 % of the switched capacitance on
the ECG-like cases (the behavioural view's count: 14.4 % for `make model CASE=ecg_sinus_hrv`, 22.3 % for `make model
CASE=ecg_full_range`; tt, nominal devices). The bottom-plate drivers' own charge (gate overlap, junction and crowbar
charge of the 16 toggles of a conversion) is what the energy bench measures beyond the charge model of the netlist's
capacitors: 31-33 / 24-25 / 80-85 fJ a conversion with issue 8's inverters (schematic, tt / ss_cold / ff_hot; the energy
bench's residual against that model), 33.2 / 25.5 / 81.2 fJ measured apart by the drivers bench (the mean over the code
set), and 76.0-77.7 / 59.9-61.1 / 170.1-186.2 fJ (mean 77.3 / 60.7 / 174.8) with issue 15's sp_drv on bits 5..7: +44 /
+35 / +94 fJ (section "The energy: numerics and the drivers' own charge"; nominal devices, CI corners; issue 15's from
`python -m slope_pair.benches.dac --energy`, issue 8's from `python -m slope_pair.benches.dac --energy --dut
build/runs/dac_readme/e7c9676/build/runs/kick/schematic/dac_sh.spice`, the netlist of git commit e7c9676 written out as
in section "Kickback", with this tree's benches at their 1 ns step). The hold array's bottom plate swings from vin to
VSS and back each conversion: the input's driver, not VDD, supplies C_H vin, C_H VDD² / 3 = 1.1 pJ averaged over a
uniform input at an ideal source (hand analysis); the reset returns C_H (vin_old - vin_new) to VDD, zero on average.

### Sample-and-hold

- **Sequence.** Track: rst = 1, trk = 1 (hb = vin), hold = 0. Sample: rst falls (both top plates released by one
  inverter's edge). Then trk falls, then hold rises (hb to VSS), then the trials. End: every bit cleared, rst = 1,
  hold = 0, then trk = 1.
- **Charge injection (pedestal).** The reset device releases a top plate at VDD whatever the input (bottom-plate
  sampling), and the DAC's identical device releases its top plate on the same edge: the pedestals cancel. Measured at
  code 0 (`python -m slope_pair.benches.dac`: the every-code bench on the schematic, nominal devices, CI corners): vhold
  +2.22 / +1.58 / +2.82 mV, vdac +2.29 / +1.60 / +2.95 mV (tt / ss_cold / ff_hot); what is left, referred to the input,
  is the offset of the code edges, -0.012 / -0.006 / -0.020 LSB (dac.sh_pedestal, datasheet; issue 8's switches left
  -0.005 / -0.002 / -0.009, `datasheet_ci_corners_200_draws.md`). The track gate's injection lands on hb, which MH then
  drives to VSS: it never reaches the held charge.
- **Track gate.** MTN/MTP are lvt (standard devices at ss_cold leave a dead band near mid-rail) and weak on purpose
  (L = 1 um): when a new input is tracked with the top plate held at VDD, the top rises by about g dvin R(MR) / R(gate)
  before the reset pulls it back. Measured for a full-scale step (the same run): 0.21 / 0.26 / 0.30 V above VDD
  (ss_cold / tt / ff_hot), the reset device's drain junction barely forward (a strong gate with a wider reset device,
  tried first, drove it well into forward bias). Tracking is slowest at ss_cold near 0.58 VDD, where both track devices
  are weakest; a one-off run (not in the repository) found it within 1e-4 of a full-scale step after most of a
  microsecond there: the SAR must track at least 1 us before a sample (the every-code
  bench tracks 1.5 us a step, and its two methods' code-by-code agreement, below, would show a track error).
- **Droop over a conversion.** Both top plates leak through their reset devices (pfet 2/0.35, the size chosen for
  its off leakage at ff_hot) and the tie (nfet lvt, gate at 0 below both nodes). Measured over 10 us (the same run,
  five states: equal codes at 0, 128, 255 and the MSB trial's far-apart states): vhold - vdac moves by at most 0.0046
  LSB input-referred at ff_hot, 0.0034 at tt and ss_cold (dac.sh_droop, datasheet).
- **kT/C.** sqrt(kT / (C_H + C_p)) = 59 uV rms a node at tt (0.008 LSB; hand analysis), frozen at the sample (hold) and
  at the release (DAC).
- **Kickback (issue 15).** At each comparator clock the pair's input devices pull a common-mode charge from both
  floating top plates (tens of mV on each in the converter: blocks/sar/README.md, "Kickback"). Equal capacitance on the
  two nodes is not enough to keep it common: the charge returns to the supplies through each array's bottom plates and
  the devices that hold them, and while it flows each top plate lags by the current times its source impedance. To first
  order a top plate is C_total in series with

      R_eff = sum_i R_i (C_i / C_total)^2     (R_i: the device holding bit i's plates: pFET at d_i = 0, nFET at 1)

  so bit 7 weighs 1/4, bit 6 1/16, bit 5 1/64 and bits 0..4 together 341/65536 (about 1/192); the hold's top plate
  has all of hb on MH: R_eff = R_MH. With the top plate's parasitic C_p to ground beside it, a current I pulled from
  the top leaves it g^2 I R_eff below the ideal capacitive ramp (g = C_total / (C_total + C_p)) once each branch's
  R_i C_i has passed (the impedance's expansion: `slope_pair/benches/dac.py`, notes above `KICK_TB`). The common kick
  thus becomes a differential error of g^2 I (R_MH - R_eff,dac) during the decision, code dependent wherever a bit
  looks different at 0 and at 1. Equal source impedance, at every code and over process, is what both nodes need.
  - Issue 8's switches: one sp_inv a bit (P 0.84/0.2 6.38 kOhm, N 0.42/0.15 2.85 kOhm) and MH 0.84/0.15 (1.24 kOhm)
    give R_eff,dac = 2.13 kOhm at code 0 and 0.95 kOhm at code 255 against 1.24 kOhm; the converter decided wrongly
    by up to 0.45 LSB and coded inputs one code off (issue 15; blocks/sar/README.md, "Kickback").
  - The cure: bits 5, 6 and 7 on one, two and four sp_drv in parallel (P 2.35/0.2 2.15 kOhm, N 0.5/0.15 2.38 kOhm
    each), so that R_i C_i is the same for the three bits and a bit looks nearly the same at 0 and at 1; bits 0..4
    keep sp_inv (33 Ohm of R_eff at code 0, 15 Ohm at 255). R_eff,dac = 7/64 of one sp_drv plus the small bits: 268
    Ohm at code 0, 275 Ohm at code 255. MH is nfet 4.5/0.15 in nine 0.5 um fingers, the drivers' nFET finger, so that
    it tracks them over process: 264 Ohm.
  - Device resistances: the on-resistance bench (`cace/templates/dac_ron_tb.sch`, run by `python -m
    slope_pair.benches.dac --kick` beside the kick bench): operating points at the corner, each bottom-plate net held
    inside the DUT by an ideal source at |V_DS| = 50 mV, every bit set (its nFETs) and then every bit clear (its
    pFETs), hb with MH on; R = 50 mV / I of each net's devices in parallel (bit 7: its four sp_drv), the schematic's
    nrd/nrs, nominal devices. The figures above are its tt lines on the schematic (issue 15) and on issue 8's
    schematic (the runs below); R_eff
    from them is `r_eff` (worked in `tests/test_dac.py`).
  - Measured on the DAC and hold alone: the kick bench (`cace/templates/dac_kick_tb.sch`, `python -m
    slope_pair.benches.dac --kick [--dut NETLIST] [--corners ci]`, one ngspice run a corner looping over the codes,
    about 1 s a code on the schematic). After the sample (rst falls at 100 ns, trk at 110, hold rises at 120, the
    code at 170 ns, vin at the code's level), an equal 72 fC is pulled from each top plate by a 1 / 9 / 1 ns
    trapezoid current source (7.2 uA; about 60 mV on C_total + C_p), each plate loaded with the benches' 180 fF; the
    figure is the change of vdac - vhold at the middle of the kick from 1 ns before it, over codes 0, 1, 31, 64,
    127, 128, 191, 255, and divided by the current (in brackets: the hold's source impedance less the DAC's, as the
    top plates see them, g^2 included). The runner prints beside each code R_MH - R_eff,dac and g^2 times it from
    the on-resistance bench's figures (not for an RC extraction, whose plate nets have no single node), and compares
    the two where every branch has settled by the kick's middle (`kick_settled`: R_i C_i at most 0.65 ns), within
    5 % of the formula's figure + 1 % of g^2 (R_MH + R_eff,dac) + 0.5 Ohm (the resistances' rise from the kick's
    under 2 mV to the bench's 50 mV, 1.5-3.9 %, and its spread over the device kinds, under 0.5 %: `--kick --v-ds
    0.002` against `--kick`; the derivation in the notes above `KICK_HAND_REL`):

    | view | tt | ss_cold | ff_hot |
    |---|---|---|---|
    | schematic, issue 8 | -4.27 .. +1.45 mV (-594 .. +202 Ohm) | -6.99 .. +1.16 mV (-971 .. +162) | -3.01 .. +1.52 mV (-418 .. +211) |
    | schematic, issue 15 | -0.09 .. +0.07 mV (-13 .. +10 Ohm) | -0.34 .. -0.10 mV (-47 .. -14) | -0.02 .. +0.21 mV (-3 .. +29) |
    | C extraction, issue 8 layout | -3.62 .. +1.14 mV (-503 .. +159 Ohm) | -5.89 .. +0.88 mV (-818 .. +122) | -2.53 .. +1.20 mV (-352 .. +167) |
    | C extraction, issue 15 layout | -0.11 .. -0.02 mV (-16 .. -2 Ohm) | -0.35 .. -0.05 mV (-48 .. -7) | -0.05 .. +0.08 mV (-7 .. +12) |
    | RC extraction, issue 8 layout | -2.15 .. +2.91 mV (-298 .. +404 Ohm) | -4.27 .. +2.66 mV (-593 .. +369) | -1.14 .. +2.96 mV (-158 .. +411) |
    | RC extraction, issue 15 layout | -0.03 .. +0.11 mV (-4 .. +15 Ohm) | -0.24 .. +0.01 mV (-33 .. +2) | +0.02 .. +0.21 mV (+3 .. +29) |

    The runs (nominal devices, CI corners; SP_JOBS=3, one ngspice thread each):
    - issue 15: `python -m slope_pair.benches.dac --kick` (the schematic, netlisted into the run folder); the
      extractions by the flow, `python -c "from slope_pair.flow import BlockViews; v = BlockViews('dac',
      'dac_readme/views'); print(v.pex('c'), v.pex('rc'))"`, then `--kick --dut
      build/runs/dac_readme/views/none/pex/dac_sh.pex_c.spice` and `... dac_sh.pex_rc.spice` (the RC extraction
      about 50 s a corner).
    - issue 8: the tree at git commit e7c9676 (issue 8's last, before the cure) written out with `mkdir -p
      build/runs/dac_readme/e7c9676 && git archive e7c9676 | tar -x -C build/runs/dac_readme/e7c9676`; in it, its own
      flow built the schematic netlist and both extractions (`cd build/runs/dac_readme/e7c9676 &&
      ../../../venv/bin/python -c "from slope_pair.flow import BlockViews; v = BlockViews('dac', 'kick');
      print(v.schematic_netlist(False), v.pex('c'), v.pex('rc'))"`; the extraction code, `slope_pair/signoff`, is
      the same in both trees); then this tree's `--kick --dut
      build/runs/dac_readme/e7c9676/build/runs/kick/schematic/dac_sh.spice`, `.../none/pex/dac_sh.pex_c.spice` and
      `.../none/pex/dac_sh.pex_rc.spice` (the DUT symbol's pins are the same in both trees).

    Issue 15's rows agree with the formula on the measured resistances within 2.0 Ohm on the schematic (ss_cold, code
    0: -47.5 against -49.5 Ohm) and 1.9 Ohm on the C extraction (ss_cold, code 0: -48.3 against -50.2; nearest its
    tolerance ff_hot, code 31: 11.7 against 13.6, tolerance 3.9), every code and CI corner. Issue 8's rows are not
    compared: bit 7 on one sp_inv (6.4 kOhm x 0.50 pF = 3.2 ns at tt) has not settled by the kick's middle, and the
    bench's figure is 67-98 % of the formula's (codes where the formula gives more than 50 Ohm). What is left after the
    cure is the pFETs' and nFETs' different tracking over process (ss_cold: the drivers' pFETs slower than MH's nFETs,
    680 against 633 Ohm for bit 7's four, code 0 worst). `pytest
    tests/test_dac.py::test_kick_bench_agrees_with_the_hand_formula_at_tt` runs the kick bench at tt on the schematic
    and again with MH at four fingers instead of nine (595 Ohm: +217 .. +240 Ohm measured against the
    formula's +224 .. +247), each code within the tolerance, 9-12 s for both on 2 cores; the formula with g^2 left
    out, or a factor of 2 on either side, fails there (planted in the quick tests).
  - The layout counts as much: the wiring and contacts between a driver and its units add to its resistance with the
    same weight, and the hold's hb counts fully. The RC extraction of issue 8's layout moved every code's figure by
    +194 .. +348 Ohm against its C extraction (the two runs' lines, code by code, at the three corners): resistance
    on the hold's side. There MH's source reached the VSS pin along the n row's li1 tap strip to the row's one tap
    connection, and hb ran on a minimum-width (0.14 um) trunk and channel track to its units. The nFET fingers on
    both sides are the same 0.5 um finger, so their terminals' own resistance matches. The switch strip now puts bit
    7's drivers and MH's fingers beside the trunks, hb and bb7 on wide trunks and tracks, every source on a met2
    supply track and VDD on a 0.6 um line above the blocks (section "Layout"); its RC extraction moves the figures
    by +9 .. +17 Ohm against its C extraction.
  - What stays: the differential part of the kick appears when the latch has decided and returns when the pair resets
    (the nodes float and the gate charge depends only on the terminal voltages; no gate leakage in the models); an
    unequal reset state between decisions (the comparator's threshold memory, tens of uV at ff_hot:
    blocks/comparator/README.md, "Benches") can remain.
    Issue 15's converter co-simulation (schematic) checked the decisions with the comparator on these nodes; it was
    not rerun for this layout.
  - Cost: the drivers' own charge (section "Switching energy": +44 / +35 / +94 fJ a conversion on the schematic,
    tt / ss_cold / ff_hot) and the wider devices' off leakage in the idle state (not measured in the repository: no
    bench or row holds the DAC's static current).

### Settling

Each bit's bottom plates hang on its driver (issue 8: one sp_inv, P 0.84/0.2, N 0.42/0.15, a few kOhm; since issue
15, bits 5..7 on 1, 2, 4 sp_drv, R_i C_i = 0.27 / 0.30 ns up / down at tt, hand analysis from the on-resistance
bench's figures) with at most 0.5 pF of MIM in series with the rest of the array. Measured on every code (the step
from code 0 to code k, all bits at once), the time after which the node stays within half a top-plate LSB of its final
level, nominal devices: issue 8 11.9 / 16.4 / 9.7 ns (tt / ss_cold / ff_hot; bit 7's pFET set vdac's;
`datasheet_ci_corners_200_draws.md`), issue 15 the worse node 1.9 / 2.9 / 1.8 ns on the schematic, 2.8 / 4.2 / 2.2 ns
extracted (dac.settling_time, datasheet): far inside a 500 ns clock phase.

### Calibration path

The comparator's trim calibration (blocks/comparator/README.md) needs both inputs equal. cal = 1 closes MC
(nfet_01v8_lvt 2/0.5) between vdac and vhold. Sequence: cal = 1, hold = 1 and trk = 0 through the reset (hb at VSS),
rst falls, then code 255: the two arrays share the DAC's step, both nodes at VDD (1 - g 255/512), the DAC's mid-code
level. Measured (`python -m slope_pair.benches.dac`, nominal devices, CI corners): 0.5802 / 0.5798 / 0.5805 VDD (tt /
ss_cold / ff_hot), |vdac - vhold| at most 1 uV 2 us after the code. This is the level where the halves hand over (code
128's edges), so the calibration nulls Vos,n - Vos,p where it matters, not at mid-rail as the comparator's benches
assume. A standard-Vt tie hardly conducts there at ss_cold, and an lvt pFET leaks off at ff_hot, so the tie is one lvt
nFET (one-off operating points of single devices chose it; MC is 2/0.5, twice the width they tried).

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

Subcells: `dac8 VDD VSS d0..d7 rstb top`, `sample_hold VDD VSS vin trk hold rstb top`, `sp_inv A Y VDD VSS`,
`sp_drv A Y VDD VSS`.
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
| XI0..XI4 | dac8 | sp_inv (P 0.84/0.2, N 0.42/0.15) | bits 0..4 weigh 1/192 of their driver's resistance in the top plate's source impedance (section "Kickback"); the pFET's L 0.2 for leakage (sp_inv.sch) |
| XI5, XI6[1:0], XI7[3:0] | dac8 | 1, 2, 4 x sp_drv (P 2.35/0.2, N 0.5/0.15, nf 1) | kickback (issue 15): pull-up and pull-down about equal (2.15 / 2.38 kOhm at tt: `--kick`'s on-resistance bench), R_i C_i equal for bits 5..7, so R_eff,dac is about the same at every code and equals MH's |
| MR (x2) | dac8, sample_hold | pfet_01v8 2/0.35 | L 0.35 for a low off leakage at ff_hot; W 2 settles the top and bounds the re-track rise |
| MTN / MTP | sample_hold | nfet_01v8_lvt 0.42/1, pfet_01v8_lvt 0.84/1 | rail-to-rail at ss_cold; weak on purpose (re-track) |
| MH | sample_hold | nfet_01v8 4.5/0.15, nf 9 (0.5 um fingers) | the hold top plate's source impedance (0.26 kOhm at tt, `--kick`'s on-resistance bench) equal to the DAC's R_eff (section "Kickback"); the drivers' nFET finger, so it tracks them over process; holds hb at VSS |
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

They are compared code by code on DNL and INL within 0.01 LSB (`AGREE_LSB`): every code agrees on the schematic
with nominal devices (509 of 509 at each CI corner, the run below), and on each view's Monte Carlo level draw in the
sign-off (datasheet: every second method agrees). A factor of 2 or 1/2 on any bit, or two adjacent bits swapped, moves
some code by 0.5 LSB or more (`tests/test_dac.py` plants each). The floor is numerical: the top plates float, so their
settled levels are known to reltol x 1 V; a one-off run at reltol 1e-4 left several times the bench's numerical DNL at
ss_cold, so the bench runs at 1e-5.

### Results (schematic, nominal devices, reltol 1e-5)

`python -m slope_pair.benches.dac` (the every-code bench on the schematic, issue 15's switches, nominal devices, CI
corners; `SP_JOBS=1`, 2 min 36 s for the three corners, one ngspice thread):

| corner | DNL / INL, method 1 | DNL / INL, method 2 | the two methods' worst DNL / INL apart | gain error | offset | settling (worse node) | droop 10 us | g |
|---|---|---|---|---|---|---|---|---|
| tt | 0.0017 / 0.0016 LSB | 0.0003 / 0.0002 | 0.0014 / 0.0014 LSB | -4.6e-6 | -0.0118 LSB | 1.9 ns | 0.0034 LSB | 0.8463 |
| ss_cold | 0.0019 / 0.0019 | 0.0003 / 0.0002 | 0.0015 / 0.0017 | +3.7e-6 | -0.0056 | 2.9 ns | 0.0034 | 0.8462 |
| ff_hot | 0.0015 / 0.0015 | 0.0003 / 0.0002 | 0.0012 / 0.0013 | +1.2e-6 | -0.0199 | 1.8 ns | 0.0046 | 0.8464 |

The every-code transient is most of the run time: many time points a step, crowded at the step's edges.

### Monte Carlo (`tt_mm`, `ss_mm`, `ff_mm`, seed 20261216): the mismatch model is live

The draws use the spec's seed at every corner, so each corner sees the same chips (the same units' mismatch). Each
draw's worst |DNL| and |INL| from its AC weights, mean + 3 sigma over the draws (dac.dnl and dac.inl):

| run | DNL, schematic / extracted | INL, schematic / extracted |
|---|---|---|
| `make signoff BLOCK=dac`, 30 draws a corner (datasheet) | 0.145 / 0.162 LSB | 0.092 / 0.108 LSB |
| `make signoff-long BLOCK=dac`, 200 draws a corner, issue 8's design (`datasheet_ci_corners_200_draws.md`) | 0.133 / 0.174 LSB | 0.086 / 0.110 LSB |

The same figure at every corner (within 0.0003 LSB) is what the same draws of a corner-independent mismatch give. A
draw of AC weights alone costs a small fraction of one with the every-code transient, so the sign-off runs the
transient on its first draw only (`level_draws`).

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
  checkerboard: after extraction its DNL and energy were far above the row plan's (`layout/AREA.md`), because every
  DAC bottom plate then faced the hold array's static bottom plate hb (switched capacitance) and each bit's lanes added
  a fixed capacitance to vdac. In rows, DAC units face DAC units.
- **Top plates (met4):** a pair of DAC rows shares one vdac line, a pair of hold rows one vhold line; a gap between a
  DAC row and a hold row carries none. The buses run up the left (vdac) and right (vhold) sides over a grounded met3
  ring to the two reset pFETs, placed as mirror images. Their extracted totals differ by 0.07 fF (below; a test holds
  them within 2.19 fF, the 0.5 LSB of gain at full scale that the model's code agreement leaves after the pedestal); the
  balance is a metal trim of vdac over VSS metal only.
- **Bottom plates:** met1 lanes under each row's own plates, met2 trunks left of the array under a VSS shield; bit
  7's lanes on the vdac-line side of their rows, so that bit 7 carries the same coupling to vdac per unit as the
  others (in one-off layout variants it lowered code 128's DNL).
- **Switches:** two blocks in one strip above the array (blocks/layout_lib.tcl's placer and router, unchanged). On
  the array's axis the reset inverter, the two reset pFETs (mirror images) and the calibration tie. At the strip's
  left end, just right of the trunks (issue 15: short bottom-plate wiring, section "Kickback"), the bit drivers and
  the hold's switches in an n row and a p row: bit 7's four sp_drv first (nearest the trunks), MH's nine 0.5 um
  fingers (alternately mirrored), the track gate MTN / MTP and XItrk, then bits 6 down to 0, each bit's pFETs over
  its nFETs (a spacer in the p row over MH keeps the columns; few channel tracks). The parallel drivers and fingers
  are drawn as separate single-finger devices (the placer draws nf > 1 only at L >= 0.26 um); netgen merges parallel
  devices (W added, nf ignored), so they match XI6[1:0], XI7[3:0] and MH (W 4.5, nf 9). Every source goes to a met2
  supply track (not along the rows' li1 tap strips): VSS leaves the block's bottom straight onto the top shield, VDD
  its top onto a 0.6 um met2 line over both blocks from the VDD trunk. hb's and bb7's trunks are 0.44 and 0.36 um
  wide (under the left shield) and their channel tracks 0.40 and 0.30 um; the others stay at 0.14 um (their lateral
  coupling is switched charge). Top-plate balance: vdac - vhold -0.07 fF in the C extraction, and the RC extraction
  +0.40 fF on vdac against the C extraction (0.03 fF on vhold): the extractions of `make signoff BLOCK=dac` (the flow's
  `BlockViews.pex`), each plate's total read by `top_plate_capacitance` of `tests/test_signoff_dac.py`, whose
  `test_top_plates_parasitics_balance_within_the_gain_share` and
  `test_rc_extraction_keeps_the_c_extractions_top_plate_capacitance` hold them.
- **Size:** 105.84 × 70.09 µm = 7419 µm² (issue 8's strip: 105.84 × 70.15 = 7425 µm²; `pytest tests/test_dac_area.py
  -s`); dac.area ≤ 6000 µm²: missed; three attempts and what 6000 would take in `layout/AREA.md`.
- **Faults** (patches under `tests/patches/dac/`, each planted in a copy by its test): the MSB's units halved
  (rows 1 and 14 left out: LVS), a switch mis-sized (LVS property error), vdac shorted to vhold (met4 bar, LVS),
  vhold opened (LVS), a capm spacing cut (capm.2a on both DRC decks); in the schematic, the MSB's units at half
  their effective area (`schematic_halved_msb_cap`, the schematic's halved MSB capacitor that issue 18 calls for:
  dac.dnl fails, bit 7 weighs what bit 6 does).
- **Extraction:** C (the benches) and RC. Magic's extresist counted each net's coupling capacitance a second time as
  capacitance to the substrate (upstream issue 550): vdac carried more than twice the C extraction's capacitance. The
  flow now rescales the resistor nodes' capacitance to the net's own substrate capacitance
  (`slope_pair/signoff/pex.py`, `fix_extresist_caps`); RC then agrees with C within a fraction of a fF on the top plates
  (`tests/test_signoff_dac.py::test_rc_extraction_keeps_the_c_extractions_top_plate_capacitance` allows 1 fF). On the
  checkerboard layout, one-off runs of the benches on the RC extraction moved DNL, settling and energy little at
  several times the run time, so the benches run on C.

## The suite and its second methods (`slope_pair/benches/dac.py`, `measure_dac`)

Four jobs a corner: the every-code bench with nominal devices (levels, droop, settling, re-track, the tie), a Monte
Carlo of 30 draws in CI (200 in `make signoff-long BLOCK=dac`; AC bit weights on every draw, the every-code transient
on draw 0, the spec's seed), the energy bench and the drivers bench (the energy's second method). DNL and INL are
mean + 3σ of each draw's worst |DNL| and |INL|. Every figure has a second method, each a pure function fed planted
numbers just inside and just past its tolerance in `tests/test_dac.py`:

| figure | second method | tolerance |
|---|---|---|
| DNL, INL | settled levels against AC weights, code by code; the statistic rebuilt with draw 0 from the levels; ngspice's summary | 0.01 LSB |
| gain error | levels against AC; the worst rebuilt; the summary | 3.9e-5 (summary 1e-5) |
| pedestal | rebuilt from code 0's levels and bit 0's AC weight | 0.004 LSB |
| droop | ngspice's meas against the written waveform, each of five states | 0.004 LSB |
| settling | meas against the crossing found in the waveform, 510 code/node pairs | the two time points around it |
| energy | integral against trapezoid; code by code, a charge model of the netlist's own capacitors plus a measured baseline plus the drivers' own charge of the code's events (the drivers bench, a separate simulation); the residual's spread over the codes; the residual against the drivers' term | 0.2 % + 2 fC; 5 % of the capacitors' model; 0.5 % of its mean; 25 % of the drivers' term + VDD x 2 fC |

The extracted view forced three fixes of the measurement (none moves a schematic figure): the AC weights count each
plate's move on both top nodes (the layout couples each array into the other's top plate); the code follows the hold
by 50 ns, and method 1 takes both slopes from the levels before the code; the AC runs at 1 kHz (in one-off runs at
100 kHz the track gate no longer followed the extracted bottom plate at ss_cold, and the two methods' gain errors
parted; at 10 kHz and 1 kHz they agree).

### The energy: numerics and the drivers' own charge (after issue 15)

Issue 15's drivers left the energy bench's second methods apart (two tests of `tests/test_dac.py` failed:
the model without the drivers' charge, and `meas integ` against the trapezoid at a 20 ns step). Both are fixed
without moving any tolerance; one check was added.

**The largest time step: 1 ns (was 20 ns; `ENERGY_NUMERICS`).** Bit 7's plates now settle in a fraction of a ns; at a 20
ns largest step the trapezoidal rule left i(vdd) alternating from point to point after bit 7's edges, and ngspice's
`meas integ` (Simpson's rule on the points) and the trapezoid of the written current parted by up to 6.7 fC (at 20 ns, 8
of the 102 transients below past 0.2 % + 2 fC). The energy bench at each largest step, both views, the CI corners,
nominal devices, 17 transients each: `python -m slope_pair.benches.dac --energy --max-step S` on the schematic and with
`--dut build/runs/dac_readme/views/none/pex/dac_sh.pex_c.spice --view extracted` (the C extraction of section
"Kickback"), S = 20, 10, 5, 2.5, 1 and 0.5 ns, SP_JOBS=3, the drivers bench at its own 0.5 ns in every run; "residual"
is each code's energy less the baseline, the capacitors' model and the drivers' term, the 96 code lines of the six runs:

| largest step | integ − trapezoid, worst of 102 transients (within 0.2 % + 2 fC) | figure, schematic tt / ss_cold / ff_hot | figure, extracted tt / ss_cold / ff_hot | residual, 96 code lines | the energy bench, a run |
|---|---|---|---|---|---|
| 20 ns | -6.65 fC (94 of 102) | 2.2071 / 1.7839 / 2.7773 pJ | 3.5395 / 2.8623 / 4.3510 pJ | -3.8 .. +14.6 fJ | 6-9 s |
| 10 ns | +5.99 fC (100) | 2.2043 / 1.7822 / 2.7743 | 3.5285 / 2.8602 / 4.3495 | -10.6 .. +3.1 fJ | 6-9 s |
| 5 ns | -1.56 fC (102) | 2.2079 / 1.7825 / 2.7776 | 3.5344 / 2.8636 / 4.3500 | -1.3 .. +2.6 fJ | 6-10 s |
| 2.5 ns | +0.59 fC (102) | 2.2077 / 1.7828 / 2.7808 | 3.5343 / 2.8627 / 4.3507 | -1.1 .. +5.0 fJ | 7-12 s |
| **1 ns** | +0.96 fC (102) | 2.2082 / 1.7830 / 2.7782 | 3.5344 / 2.8629 / 4.3504 | -1.6 .. +4.7 fJ | 9-12 s |
| 0.5 ns | +0.35 fC (102) | 2.2081 / 1.7828 / 2.7799 | 3.5342 / 2.8628 / 4.3508 | -0.5 .. +4.1 fJ | 14-20 s |

At 1 ns the integration stays a factor 2 inside its 2 fC, the figure is within 1.7 fJ (0.06 %, schematic ff_hot;
0.1-0.4 fJ elsewhere) of the 0.5 ns figure, and the residual is as small as at 0.5 ns; at 10 and 20 ns it reaches
-10.6 and +14.6 fJ. 2.5 ns did as well on these runs; 1 ns, the bench's edge time, leaves a margin for faster drivers
at a few seconds more a run. The rows move by at most 0.14 % against 20 ns (extracted tt 3.5395 → 3.5344 pJ). The CACE
datasheet carries the new step (`python -m slope_pair.benches.dac --write-cace`).

**The drivers' own charge in the model.** The energy's model was the netlist's capacitors (`CapNetwork` on
`netlist_capacitors`) plus the baseline transient; what it did not hold is the bit drivers' own charge (gate overlap,
junction and crowbar charge): the energy bench's residual without the drivers' term is +76.8 .. +78.8 / +59.8 ..
+61.2 / +171.5 .. +187.7 fJ a conversion with issue 15's drivers (schematic, tt / ss_cold / ff_hot, energy bench at
1 ns), past 5 % of the capacitors' model at code 248 at tt and at every code at ff_hot, and code dependent at ff_hot
(the drivers' term 170.1-186.2 fJ, 16 fJ over the code set against the spread's 12.7 fJ). Every bit is set once and
cleared once in every conversion, so priced per toggle the drivers' charge is the same for every code; the code
dependence is the closing clear, where a code's 1 bits clear together: the top plate follows them, each driver sees
another load and its crowbar charge changes (schematic ff_hot: code 248's closing clear 158.1 fJ of drivers' charge
against 142.0 fJ for its five bits cleared one at a time; at tt -1.7 fJ, extracted tt -4.9 fJ).

The drivers bench (`cace/templates/dac_drivers_tb.sch`, `drivers_bench`, a fourth job a corner in `measure_dac`, 2-3 s
at a 0.5 ns largest step) measures it in a separate simulation on a separate netlist (`driver_netlist`): the view's
DUT netlist with every capacitor `netlist_capacitors` reads removed, and the capacitors on a bottom or the top plate
inserted again as ideal elements where the bit plates are, between bb*, the top, VDD, VSS and d* (any other far end
lumped to VSS). The energy bench's reset, sample and 1 ns edges, then each bit set alone and cleared (MSB first) and
each closing group of the code set set and cleared at once, 50 ns apart. Each event's charge from VDD, less the
quiet current's and less the inserted capacitors' own charge for that event (`CapNetwork.transition_charge`, the top
plates' remaining capacitance fitted to the run's own MSB step), is the transistors' own charge for that kind of
event. The model of a code is then the capacitors' model + the baseline + each event of its conversion priced by its
kind (`drivers_energy`). It shares with the code-by-code lines it checks neither their netlist's capacitors nor their
stimulus; the capacitors enter only as the drivers' load: with every capacitor the model reads doubled / halved
(inserted and subtracted alike: `--energy --cap-scale 2` and `--cap-scale 0.5`, the drivers' term's mean over the code
set against `--cap-scale 1`) the drivers' term moved by -7 / +9 % (schematic ff_hot), -15 / +17 % (extracted ff_hot),
+4 / -4 % (schematic tt), where the capacitors' own charge moves by 100 %. The extracted couplings from the bottom
plates to the inputs d* and between bottom plates load the drivers too, so they are inserted between those nets,
not lumped to VSS.

The drivers' charge of each kind of event, fJ (charge x VDD), bit 7 .. bit 0 (`python -m slope_pair.benches.dac
--energy` on the schematic and `--energy --dut build/runs/dac_readme/views/none/pex/dac_sh.pex_c.spice --view
extracted`, nominal devices, CI corners; the drivers bench's lines):

| view | corner | set alone | cleared alone | closing groups against their bits' single clears | drivers' term a conversion |
|---|---|---|---|---|---|
| schematic | tt | -14.11 / -6.61 / -3.11 / -0.88 / -1.07 / -1.28 / -1.36 / -1.38 | 46.58 / 23.27 / 11.68 / 5.11 / 5.14 / 5.17 / 5.21 / 5.31 | -1.68 .. 0.00 | 76.0-77.7 fJ |
| schematic | ss_cold | -8.36 / -3.73 / -1.77 / -0.48 / -0.66 / -0.82 / -0.98 / -1.10 | 34.12 / 17.12 / 8.59 / 3.85 / 3.88 / 3.85 / 3.81 / 3.78 | -1.23 .. 0.00 | 59.9-61.1 fJ |
| schematic | ff_hot | -5.58 / -4.05 / -2.28 / 0.19 / 0.68 / 1.39 / 2.31 / 3.24 | 72.70 / 35.01 / 17.16 / 8.18 / 8.95 / 9.85 / 10.74 / 11.66 | +0.18 .. +16.09 | 170.1-186.2 fJ |
| extracted | tt | -13.92 / -6.72 / -3.39 / -1.04 / -1.30 / -1.42 / -1.51 / -1.76 | 45.96 / 22.79 / 11.22 / 4.58 / 4.47 / 4.48 / 4.48 / 4.25 | -4.89 .. -0.20 | 66.3-71.2 fJ |
| extracted | ss_cold | -7.86 / -3.75 / -1.82 / -0.52 / -0.71 / -0.80 / -0.85 / -1.01 | 34.02 / 16.83 / 8.37 / 3.60 / 3.53 / 3.51 / 3.50 / 3.36 | -3.00 .. -0.11 | 56.4-59.4 fJ |
| extracted | ff_hot | -8.84 / -5.53 / -3.21 / -0.52 / -0.57 / -0.33 / -0.25 / 0.02 | 68.84 / 33.15 / 16.08 / 6.92 / 7.11 / 7.61 / 7.76 / 8.00 | -1.29 .. +5.86 | 135.0-142.1 fJ |

A set draws little or returns charge (the pFETs' gate overlap gives charge back to VDD as the input rises, the
output falls before much crowbar current flows); a clear draws the crowbar charge of the pull-up and the pull-down
while the input falls, most on bit 7's four sp_drv. Rising and falling are priced separately.

The energy bench against its model with the drivers' term (the same two runs, their residual lines; the 16 codes; the
tolerances, unchanged: 5 % of the capacitors' model, a spread of 0.5 % of its mean):

| view | corner | residual (bench - baseline - capacitors - drivers) | spread (tolerance) | worst against the capacitors' model / the drivers' term | drivers' term against the model |
|---|---|---|---|---|---|
| schematic | tt | -0.08 .. +1.59 fJ | 1.67 fJ (10.5) | 0.11 % / 2.1 % | 3.3-5.1 % |
| schematic | ss_cold | -0.18 .. +0.71 fJ | 0.89 fJ (8.5) | 0.05 % / 1.2 % | 3.2-5.0 % |
| schematic | ff_hot | +0.26 .. +4.70 fJ | 4.44 fJ (12.7) | 0.24 % / 2.6 % | 6.1-10.3 % |
| extracted | tt | -0.49 .. +0.51 fJ | 1.00 fJ (17.0) | 0.02 % / 0.7 % | 1.9-2.5 % |
| extracted | ss_cold | -1.58 .. +0.36 fJ | 1.94 fJ (13.7) | 0.07 % / 2.7 % | 2.0-2.6 % |
| extracted | ff_hot | -0.41 .. +1.50 fJ | 1.91 fJ (20.5) | 0.05 % / 1.1 % | 3.1-4.4 % |

Every check of `energy_checks` agrees in both runs (the runs print them). The sign-off (`make signoff BLOCK=dac`) runs
the same two benches in its suite on its own extraction; [datasheet.md](datasheet.md) holds their means per corner
and view.

**The added check.** The drivers' term is 1.9-5.1 % of the model except at ff_hot on the schematic, so the 5 % alone
would pass the term doubled, halved or left out there. `ENERGY_DRIVERS_REL` (new): each code's residual within 25 % of
its drivers' term plus VDD x 2 fC (the integration's floor); measured at most 2.7 % (the table above).
`tests/test_dac.py` plants the term left out, doubled, halved and of the wrong sign at both sizes (7-11 % and 3-4.6 %
of the model) and each fails; the codes reversed and the closing groups priced as single clears fail the spread; each
tolerance is planted just inside and just past; the bench's events, windows, the netlist transform and the pricing
are checked on planted numbers.

## Sign-off (CI form, `make signoff BLOCK=dac`; schematic → extracted)

Issue 8's sign-off (`make signoff BLOCK=dac` on issue 8's design: 30 draws a corner, nominal devices for the rows
without Monte Carlo; the datasheet until issue 15; issue 15's: the next subsection and [datasheet.md](datasheet.md)):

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

### After issue 15 (the balanced drivers, MH in nine fingers, the new switch strip)

The same CI form (30 draws a corner, both views), `SP_JOBS=4 make signoff BLOCK=dac` on the issue 15 schematics and
layout with the energy bench's 1 ns step ([datasheet.md](datasheet.md); `SP_JOBS=4 build/venv/bin/python -m pytest
tests/test_dac.py -q -s` prints the same figures); the issue 8 figures are the table above. Schematic → extracted,
issue 8 | issue 15:

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| dac.dnl (±0.25) | 0.146 → 0.151 \| 0.145 → 0.162 LSB | 0.146 → 0.151 \| 0.145 → 0.162 | 0.146 → 0.151 \| 0.145 → 0.162 |
| dac.inl (±0.5) | 0.089 → 0.098 \| 0.092 → 0.108 LSB | 0.089 → 0.098 \| 0.092 → 0.108 | 0.089 → 0.098 \| 0.092 → 0.108 |
| nominal DNL / INL (levels) | 0.0017 / 0.0015 → 0.065 / 0.048 \| 0.0017 / 0.0016 → 0.056 / 0.043 LSB | 0.0019 / 0.0019 → 0.066 / 0.047 \| 0.0019 / 0.0019 → 0.056 / 0.043 | 0.0015 / 0.0015 → 0.065 / 0.048 \| 0.0015 / 0.0015 → 0.056 / 0.043 |
| dac.gain_error (±0.03) | −1.1e-4 → +1.0e-3 \| −1.1e-4 → +1.0e-3 | −1.1e-4 → +1.0e-3 \| −1.1e-4 → +1.0e-3 | +1.0e-4 → +1.0e-3 \| +1.0e-4 → +1.1e-3 |
| dac.sh_pedestal (≤ 0.5 LSB) | 0.005 → 0.241 \| 0.012 → 0.244 LSB | 0.002 → 0.242 \| 0.006 → 0.242 | 0.009 → 0.240 \| 0.020 → 0.248 |
| dac.sh_droop (≤ 0.1 LSB) | 0.0018 → 0.0018 \| 0.0034 → 0.0018 LSB | 0.0034 → 0.0019 \| 0.0034 → 0.0019 | 0.0031 → 0.0016 \| 0.0046 → 0.0016 |
| dac.settling_time (≤ 250 ns) | 11.9 → 14.1 \| 1.9 → 2.8 ns | 16.4 → 19.6 \| 2.9 → 4.2 | 9.7 → 11.4 \| 1.8 → 2.2 |
| dac.energy_per_conversion (≤ 3 pJ; held at tt) | 2.163 → 3.505 \| 2.208 → **3.534 pJ** | 1.748 → 2.838 \| 1.783 → 2.863 | 2.683 → 4.283 \| 2.778 → 4.350 |

Energy: +2.1 / +2.0 / +3.5 % on the schematic (the drivers' own charge, section "Switching energy"), +0.8 / +0.9 /
+1.6 % extracted (the switch strip's wiring changed too; not split further); the bench's step (20 → 1 ns) moves these
figures by at most 0.14 % (section "The energy: numerics and the drivers' own charge"). Second methods: 81 of 81
agree on each view (78 before: the drivers' check is new). Settling: bit 7
no longer hangs on one 0.84 um pFET: 6.1 / 5.7 / 5.4 times faster on the schematic, 4.9 / 4.7 / 5.2 times extracted.
The Monte Carlo figures (dnl, inl) draw per device instance, and the drivers and MH's fingers add instances, so the
draws are other chips than issue 8's; the nominal DNL / INL (no mismatch) are the like-for-like figures.

## Open after issue 8

- **dac.energy_per_conversion, 3.51 pJ at tt after extraction (limit 3 pJ).** The charge model of the extracted netlist
  (3.48 pJ, within 1 % of the bench; both in the nominal table of `datasheet_ci_corners_200_draws.md`) holds the 1.35 pJ
  over the schematic; a one-off split of it by net groups put it in each DAC unit's bottom plate to the substrate (the
  plate itself), the small bits' six lanes with their trunks and channel tracks, bit 6's rows facing bit 7's, and DAC
  rows facing hold rows, in that order of size. A 1.0 µm unit (the hand analysis: 1.49 pJ on the schematic) or
  split-capacitor switching would take it under 3 pJ; both change the DNL budget and are the next attempt.
- **dac.area, 7425 µm² (limit 6000; issue 8's sign-off).** The array with its ring and shields is 5342 µm² alone (its
  geometry); `layout/AREA.md`.
- **Pedestal:** 0.24 LSB after extraction (0.005 on the schematic; issue 8's sign-off): the top plates part by about
  1.3 mV at the release (0.24 LSB times g). Within its row; the behavioural view carries no pedestal, so the SAR's
  replay will see it.
- **RC against C:** with vdac's trim over the ring's bottom bar, the RC extraction puts 0.40 fF more on vdac than the
  C extraction (section "Layout"); not explained, held by a test at 1 fF.
- **Gradients:** the two arrays' spreads about the centre differ (20.25 against 21.25 row pitches², mean square, from
  the row plan's geometry), so a quadratic gradient would appear as a small gain error; the benches have no gradient
  model.
- **For the SAR (issue 9 and the whole SAR):** sel = NOT MSB (README "Design decisions"), the calibration at the tie
  level (0.58–0.59 VDD), track at least 1 µs before a sample (section "Sample-and-hold"), trk and hold never high
  together, the bits cleared before the reset; the comparator's kickback into the floating top plates: issue 15
  (below, and section "Kickback").

## Open after issue 15

- **The energy's second methods: closed** (section "The energy: numerics and the drivers' own charge": the energy
  bench's largest step 1 ns, the drivers' own charge measured by the drivers bench and priced per event in the model;
  `datasheet.md` and `layout.png` regenerated by `SP_JOBS=4 make signoff BLOCK=dac`). What stays open there:
  - `ENERGY_DRIVERS_REL` (25 % of the drivers' term + VDD x 2 fC) is a check added with it, so that the drivers' term
    doubled or left out fails where the 5 % would not (tt, ss_cold, the extracted view); whether it stays is open.
  - The drivers bench measures the closing groups of the energy code set only (`closing_groups`); another code set or
    a conversion with other multi-bit events (the skip) needs them measured (`drivers_energy` refuses an event of a
    kind not measured).
  - Not in the model: the drivers' static current while a bit is set against while it is clear (the baseline and the
    drivers bench's quiet current, 0.034 / 0.032 / 0.194 nA on the schematic at tt / ss_cold / ff_hot, `--energy`,
    hold every bit clear). The difference, the drivers' leakage with a bit set, is not measured in the repository.
  - The drivers bench runs the same simulator and device models as the energy bench; it is independent of its
    netlist's capacitors and stimulus, not of the transistor models.
- **The kickback bench is a tool, not a spec row** (`python -m slope_pair.benches.dac --kick`, section "Kickback";
  `pytest tests/test_dac.py` runs it at tt on the schematic against the hand formula); the converter's co-simulation
  of issue 15 was not rerun on the new layout.
- **Process tracking:** the drivers' pFETs and MH's nFETs do not track exactly: the top plates' source-impedance
  mismatch is -47 Ohm at ss_cold, code 0, on the schematic (-0.34 mV with the kick bench's 72 fC), +29 Ohm at ff_hot
  (code 31; section "Kickback").

