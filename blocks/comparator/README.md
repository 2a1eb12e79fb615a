# comparator_pair — rail-to-rail clocked comparator (nFET + pFET StrongARM halves)

After Kelly's dissertation, section 6.4.4 (Fig. 6.9): two clocked comparators, one with an nFET input pair and
one with a pFET input pair. The SAR's MSB (`sel`) picks which one decides. The half that is not selected stays in
reset and draws no current. The decisions of both halves are merged into `outp`/`outn` and held by an output latch
until the clock falls, and `done` is the OR of the two. Each half carries a 6-bit trim (`tn5..tn0`, `tp5..tp0`) that
the SAR logic sets by a calibration (section "Trim and calibration"), so the hand-over step Vos,n − Vos,p at code
127/128 is calibrated away.

## Files

| file | what |
|---|---|
| `xschem/comparator_pair.sch/.sym` | top cell: clock gating, the two halves, output merge, `done` |
| `xschem/comparator_n.sch/.sym` | nFET-input StrongARM half |
| `xschem/comparator_p.sch/.sym` | pFET-input StrongARM half |
| `xschem/trim_n.sch/.sym`, `xschem/trim_p.sch/.sym` | each half's 6-bit trim: MOS capacitors switched symmetrically onto the integrating nodes, and the inverters for the complements |
| `cm_window.md` | each half's common-mode window with `sel` forced, per CI corner, and the stronger-input rule at large differentials (`python -m slope_pair.benches.comparator_window --write`; bench template `cace/templates/comparator_window_tb.sch`) |
| `../cells/xschem/sp_inv, sp_nand2, sp_nand3, sp_nor2 (.sch/.sym)` | the project's own static gates (pins A, B, (C,) Y, VDD, VSS) |
| `../xschemrc` | sources the kit's xschemrc, then adds `blocks/cells/xschem` and `blocks/comparator/xschem` |

Netlist (from the repo root or any run folder; `<rc>` = absolute path of `blocks/xschemrc`):

    xschem -n -s -q -x --rcfile <rc> --tcl 'set top_is_subckt 1' -o OUTDIR -N comparator_pair.spice \
           blocks/comparator/xschem/comparator_pair.sch </dev/null                              # simulation
    xschem -n -s -q -x --rcfile <rc> --tcl 'set top_is_subckt 1' --tcl 'set lvs_netlist 1' -o OUTDIR \
           -N comparator_pair_lvs.spice blocks/comparator/xschem/comparator_pair.sch </dev/null   # LVS

In one line: xschem batch netlisting of comparator_pair.sch with the blocks rc and `top_is_subckt` (add
`lvs_netlist` for LVS). The top cell comes out as `.subckt comparator_pair`. Grep the output for `IS MISSING`,
because xschem exits 0 even when a symbol is missing. The blocks rc clears `bespice_listen_port`, so no TCP
listener is opened.

## Ports (subckt pin order)

| # | pin | dir | meaning |
|---|---|---|---|
| 1 | VDD | supply | 1.8 V (1.62–1.98) |
| 2 | VSS | supply | ground, also the bulk of every nFET |
| 3 | inp | in | + input |
| 4 | inn | in | − input |
| 5 | clk | in | high = evaluate, low = reset |
| 6 | sel | in | 1: nFET half (vcm ≥ VDD/2, and the MSB decision); 0: pFET half (vcm < VDD/2) |
| 7 | outp | out | 1 after a decision inp > inn |
| 8 | outn | out | 1 after a decision inp < inn |
| 9 | done | out | outp OR outn |
| 10–15 | tn0 … tn5 | in | nFET half's trim code (tn0 = LSB); static during conversions; a higher code lowers that half's offset |
| 16–21 | tp0 … tp5 | in | pFET half's trim code, the same sense; code 32 (only t5 high) is the untrimmed setting |

Subcells: `comparator_n VDD VSS inp inn clkn on_p on_n t0..t5`, `comparator_p VDD VSS inp inn clkpb op_p op_n t0..t5
clkpt`, `trim_n / trim_p t0..t5 x y VDD VSS`, `sp_inv A Y VDD VSS`, `sp_nand2 A B Y VDD VSS`,
`sp_nand3 A B C Y VDD VSS`, `sp_nor2 A B Y VDD VSS`.

## Behaviour

| clk | sel | nFET half | pFET half | outp / outn / done |
|---|---|---|---|---|
| 0 | x | reset: on_p = on_n = dn_p = dn_n = VDD, tail off | reset: op_p = op_n = dp_p = dp_n = 0, tail off | 0 / 0 / 0 |
| 1 | 1 | evaluates: on_p falls if inp > inn | held in reset (clkpb = 1) | 1/0/1 if inp > inn, 0/1/1 if inp < inn |
| 1 | 0 | held in reset (clkn = 0) | evaluates: op_n rises if inp > inn; reset again (tail off first) as soon as `done` rises | 1/0/1 if inp > inn, 0/1/1 if inp < inn |

Clock gating: `selb = NOT sel`, `clknb = NAND(clk, sel)`, `clkn = NOT clknb` (= clk AND sel),
`pgate = NAND(clk, selb)`, `pen = NOT pgate`. The pFET half's tail has its own gate, `clkpt = NAND(pen, doneb)`,
and its reset `clkpb = NAND(pen, doneb2)` with `doneb2 = NOT done`: once the half has decided, its tail turns off and,
two gate delays later, its nodes reset (see "Energy: the pFET half stops after its decision").
Merge and output latch: `outp = NAND3(on_p, op_nb, holdpb)` with `op_nb = NOT op_n` and `holdpb = NAND(outp, clk)`;
`outn = NAND3(on_n, op_pb, holdnb)`, `holdnb = NAND(outn, clk)`; `doneb = NOR(outp, outn)`, `done = NOT doneb`.
A decision of either half sets the latch; clk low clears it.
Timing: clk low resets both halves (the outputs return to 0 within about 1 ns). After clk rises, `done` rises once
the selected half has regenerated. `outp`/`outn` are valid when `done` is high and stay valid until clk falls.
`sel` must only change while clk is low. The loser output stays below 50 mV during regeneration (the NAND merge
gives no glitch that sets both outputs).

## Node and instance names (layout / LVS)

Nets: top level `on_p on_n op_p op_n clkn clknb pgate pen clkpb clkpt selb op_nb op_pb doneb doneb2 holdpb
holdnb`. Inside `comparator_n` (instance `Xn`): `dn_p dn_n ntail`. Inside `comparator_p` (instance `Xp`):
`dp_p dp_n ptail`. Inside each trim (instance `XT` of a half): `tb0..tb5` (the complements). Flattened, these are
`Xn/dn_p`, `Xn/XT/tb5` etc. The gate internals use `nab` (series node of the nand2/nor2 stack), `na1 na2` (nand3).

Top-level instances: `XIselb XNclkn XIclkn XNclkp XIpen XNptail XIdoneb2 XNpreset Xn Xp XIopn XIopp XNoutp XNoutn
XNholdp XNholdn XNdone XIdone`. Trim instances: `XI0..XI5` (inverters), `MA<i>X MA<i>Y` (bit i's A capacitor on
node x = dn_p / dp_p and on node y = dn_n / dp_n), `MB<i>X MB<i>Y` (bits 0 and 1).

Input pairs are two parallel units a side, for an ABBA common-centroid row with a dummy at each end:
`MND1 | MN1A MN2B MN1B MN2A` … (any ABBA order of A-units MN1A/MN1B and B-units MN2A/MN2B) `| MND2`.

| half | unit instances (netlist `X` prefix) | gate | drain | source | bulk | dummies |
|---|---|---|---|---|---|---|
| n | XMN1A, XMN1B | inp | dn_p | ntail | VSS | XMND1, XMND2: D=G=S=B=VSS |
| n | XMN2A, XMN2B | inn | dn_n | ntail | VSS | (same W/L as a unit) |
| p | XMP1A, XMP1B | inp | dp_p | ptail | VDD | XMPD1, XMPD2: D=G=S=B=VDD |
| p | XMP2A, XMP2B | inn | dp_n | ptail | VDD | (same W/L as a unit) |

## Sizes (W/L in µm; nf=1 except the pFET input units, nf=4; mult=1 everywhere)

| device | nFET half (`comparator_n`) | pFET half (`comparator_p`) |
|---|---|---|
| input units ×4 + 2 dummies | MN1A/1B/2A/2B, MND1/2: nfet_01v8 5/1 (10 µm² a side) | MP1A/1B/2A/2B, MPD1/2: **pfet_01v8_lvt 28/1, nf=4** (7 µm fingers; 56 µm² a side; 35/1 before issue 7, see "Shrinking the pFET pair") |
| tail | MNtail nfet 0.42/1 | MPtail pfet 0.42/1 |
| cross-coupled, same type as the input | MN3/MN4 nfet 2/1 | MP3/MP4 **pfet_01v8_lvt 4/1** |
| cross-coupled, other type | MN5/MN6 pfet 1/0.5 | MP5/MP6 nfet 1/0.5 |
| reset of outputs | MN7/MN8 pfet 0.42/0.15 | MP7/MP8 nfet 0.42/0.15 |
| reset of middle nodes | MN9/MN10 pfet 0.42/0.15 | MP9/MP10 nfet 1/0.5 |
| trim capacitors (per node) | nfet_01v8, W 0.63 a finger: A0 0.63/0.18, B0 0.63/0.15, A1 0.63/0.20, B1 0.63/0.15, A2..A5 1, 2, 4, 8 fingers of 0.63/0.15 | pfet_01v8, the same but A0 0.63/0.185, A1 0.63/0.22 |

The sizes tables and hand analyses below the trim's sections were made for the design before issue 7 (untrimmed,
35/1 pFET units, no output latch); where a figure there differs from the datasheet, the datasheet (`datasheet.md`,
`datasheet_ci_corners_200_draws.md`) is the record.

Gates: sp_inv P 0.84/0.2, N 0.42/0.15. sp_nand2 P 0.84/0.2 (×2), N 0.84/0.15 (series ×2). sp_nor2 P 1/0.2
(series ×2), N 0.42/0.15 (×2). The pFETs use L = 0.2, not 0.15. In this model set an off pfet_01v8 at L=0.15 leaks
52 nA/µm at ff/85 °C. At L=0.18 it leaks 2.5 nA/µm, at L=0.2 0.13 nA/µm. With L=0.15 the cell drew 0.22–0.26 µA
in reset at ff/85 °C; with L=0.2 it draws about 1.2 nA.

Why these sizes: the nFET tail is small (0.42/1). That keeps the input pair near weak inversion (high gm/Id, so
more preamp gain before the latch) at the cost of a few ns; the pFET tail is now the same size for the same
reason (next section). MN3/MN4 are L=1 to cut their mismatch. MP9/MP10 were 0.42/0.15 in the draft. At that
size they gave about 2 mV of the pFET half's offset: σVth = 56 mV, k = 0.027, because their release on the
falling clkpb edge races the pFET pair. At 1/0.5 they add 0.2 mV or less.

## Trim and calibration (issue 7)

**Why.** The MSB hands the lower half to the pFET half, so the transfer curve steps by Vos,n − Vos,p at code
127/128. Untrimmed, σ(Vos,n − Vos,p) = 0.31–0.47 LSB (both views, three corners): the binding DNL row (±0.5 LSB)
would fail at 3σ by about 2×. The input pairs carry 94–99.5 % of each half's offset variance, so buying the 2.2× with
gate area needs about 4.6× the area: about 3 pF a side on the DAC's top plate and 4× the pFET half's energy. The
thesis names the weakness and its cure (section 7.3.2: program one half's offset to match the other's, there with
floating gates); here each half gets a trim and the SAR logic calibrates both against the same tied inputs.

**Both halves, not one.** With the inputs tied at mid-rail a half's decision tells only the sign of its own offset, so
a calibration can null each half against zero but cannot measure one half against the other. Both halves are nulled
against the same tied inputs; any error of the tie (the DAC's mid-code, the sample switch) shifts both alike and
cancels in Vos,n − Vos,p.

**Where to inject (measured, schematic, nominal devices; `bisection`, 15 steps of a ±20 mV search).** Offset shift
per fF added to one node:

| node | tt | ss_cold | ff_hot |
|---|---|---|---|
| dn_p (nFET integrating node), vcm 0.5 / 0.95 VDD | 4.06 / 4.73 mV | 3.15 / 3.79 mV | 5.44 / 6.41 mV |
| on_p (nFET latch node), vcm 0.5 | 2.62 mV | 1.80 mV | 3.51 mV |
| dp_p (pFET integrating node), vcm 0.5 / 0.05 | −2.41 / −2.59 mV | −2.03 / −2.10 mV | −2.79 / −2.94 mV |
| op_p (pFET latch node), vcm 0.5 | −1.22 mV | −0.65 mV | −2.01 mV |

In hand terms the integration phase ends when a node has moved by about a threshold, Vt, and the input pair has then
built up a difference 2(gm/I)·Vt·Vin, while a capacitance imbalance ΔC/C builds Vt·ΔC/C: Vos ≈ (ΔC/C)/(gm/Id of one
device). With gm/Id ≈ 20 /V and C ≈ 12 fF that is 4 mV/fF, as measured. A 0.5 mV step therefore needs about
0.1 fF: a fifth of the smallest MOS capacitor (W 0.42, L 0.15, about 0.5 fF), which shifted the nFET half by 0.69 /
1.10 / 1.62 mV (ss / tt / ff) and the pFET half by 0.59 / 0.85 / 1.04 mV at mid-rail.

**A current trim was tried and rejected.** Binary-weighted devices in parallel with an input unit (gate on the input,
a source switch to the tail): their channel charge loads the integrating node and fights the current they add. A
0.42/8 device moved the nFET half by +4.8 mV at mid-rail and +17 mV at 0.95 VDD (the sign of added capacitance, not of
added current); a 0.42/1 device by −1.3 mV at mid-rail and +0.2 mV at 0.95 VDD. A trim whose sign and size change
with the common mode cannot be calibrated at one point.

**The design: MOS capacitors moved from one node to the other.** Each capacitor has its gate on an integrating node
and source and drain on a control line; it is on (channel inverted, Cox·W·L) when the control is at the far rail
from the node (0 V for the nFET half's nodes, which sit at 1.1–1.8 V; VDD for the pFET half's, at 0–0.6 V) and off
(overlap only) otherwise. Bit i holds a capacitor A_i on each node and turns on exactly one of the two: bit 1 puts A_i
on the node that lowers Vos. So each bit moves a capacitance from one node to the other, the sum on the two nodes never
changes (the speed does not depend on the code), and the offset is linear in the bits:

    Vos(c) = Vos0 − Σ_i (2·b_i − 1)·d_i

Steps finer than one capacitor come from differences: bits 0 and 1 also have a B_i on each node that moves the other
way, with the same W and a shorter L, so d_0 and d_1 are set by ΔL (0.03 and 0.05 µm for the nFET half, 0.035 and 0.07
for the pFET half; the L dependence measured 0.10 mV per 0.01 µm (n, tt), smooth across the kit's 0.18 µm bin edge).
Bits 2–5 are 1, 2, 4 and 8 fingers of 0.63/0.15. The weights stay below binary share at every bit (each step
2·(d_k − Σ_{j<k} d_j) is positive), so the offset falls with the code at every code and the search has no gap. The
pFET half's first sizing (ΔL 0.05 and 0.10) made bits 0 and 1 1.47× their binary share at ff_hot: 15 negative steps
(−0.31 mV at code 3 → 4), found by the trim bench; with ΔL 0.035 and 0.07 the step there is +0.50 (ff_hot), +0.61
(tt), +0.69 mV (ss_cold), measured. So the offset falls with the code at every step and the search has no gap. Every
finger is W 0.63 µm rather than the minimum 0.42: the first sizing (0.42) gave ±7.7 mV at ss_cold, under 4σ of the
untrimmed offset; 0.63 gives ±10.2 mV (n) and ±10.4 mV (p) there.

Measured (schematic, nominal, mid-rail), code 0 / 32 / 63, mV:

| half | tt | ss_cold | ff_hot |
|---|---|---|---|
| n | +14.22 / −0.18 / −14.15 | +10.24 / −0.16 / −10.22 | +17.89 / −0.20 / −17.75 |
| p | +15.06 / −0.08 / −15.17 | +10.44 / −0.25 / −10.50 | +17.78 / +0.04 / −17.97 |

Code 32 (only bit 5 high) is the untrimmed setting: Vos(32) is within 0.25 mV of the untrimmed cell's. The trim
bench (`comparator_trim_tb.sch`) measures the six weights per half and view, the largest step (row cmp.trim_step,
≤ 0.2 LSB: a quarter of cmp.offset_sigma_diff's variance for the quantisation of both halves) and the range over the
untrimmed σ (row cmp.trim_range, ≥ 4σ); superposition is checked on codes 0, 63, 31 and 33.

**Cost.** Each integrating node carries about 20 fingers of trim gate, half of them on: about 9 fF, which slows the
integration and adds about 2 × 9 fF × VDD² ≈ 60 fJ a decision at most. The 12 inverters leak about 0.1 nA at ff_hot.

### The calibration the SAR logic runs

Each half's trim code (`tn5..tn0`, `tp5..tp0`; reset value 32) is set after reset and on request, nFET half first
(`sel = 1`), then the pFET half (`sel = 0`), with both inputs tied together. This cell's benches tie them at VDD/2 (the
rows' condition). In the converter the DAC of issue 8 ties its two top plates through its calibration switch at code
255, which puts both inputs at its hand-over level, 0.58 VDD on the schematic and 0.59 VDD after extraction
(`blocks/dac/README.md`): the level where the halves hand over is the one to null their difference at, and the SAR's
benches measure what the 0.08 VDD costs against this cell's mid-rail figures:

```
for half in (n: sel = 1, p: sel = 0):
    code = 0
    for i = 5 down to 0:
        code = code | (1 << i)              # try the bit
        ups = downs = 0
        while ups < 2 and downs < 2:        # majority of 3 against comparator noise; two equal decisions end it
            clock the comparator once; if outp: ups += 1 else: downs += 1
        if ups == 2:                        # outp: Vos(code) < 0, the half already favours inp: too far
            code = code & ~(1 << i)         # drop the bit
    trim[half] = code                       # held until the next calibration
```

A half takes 12 to 18 clocks (6 steps of 2 or 3 decisions). Without noise the search keeps the largest code whose
tied-input decision is `outn`, so the residual Vos(code) lies in [0, step): a bias of about half a step in each half,
which nearly cancels in Vos,n − Vos,p, and a spread of step/√12. The behavioural view runs the same procedure
(`slope_pair/model/calibration.py`, with seeded comparator noise), and the offset bench runs it on every Monte Carlo
draw (next paragraph); the SAR logic of issue 9 must reach the code the model reaches for the same offsets.

**What the rows measure.** The binding per-half rows keep measuring the untrimmed offset (code 32). The residual row
cmp.offset_sigma_diff measures, on the same draws, σ(res_n − res_p) after each half's calibration at the corner the
chip runs at. The budget (0.1667 LSB): quantisation of two halves with steps s, 2·s²/12, is kept to a quarter of the
variance (s ≤ 0.2 LSB, row cmp.trim_step); comparator noise at the calibration is voted down; the tie error cancels.

**Drift.** The trim is a capacitance ratio on nodes whose sensitivity follows gm/Id and the node capacitance, so a
code found at tt does not hold at the other corners: the trim's effect scales by about 0.72 (ss_cold) and 1.26
(ff_hot) while the mismatch it cancels does not. Reported beside the datasheet's rows: a chip calibrated at tt and run
at ss_cold or ff_hot. The SAR logic must recalibrate when temperature or supply have moved (on request, issue 9).

**Planted faults.** `trim_missing` (layout): the pFET half's largest capacitor left out; LVS fails. `trim_stuck`
(schematic): bit 5 of both halves frozen (its two capacitors tied to fixed controls, as if the bit were stuck), so each
half can correct offsets of one sign only; the residual row fails. One half alone stuck is not a reliable fault: the
other half's residual is small and the stuck half corrects half of its chips, so σ lands at 0.15–0.20 LSB, on either
side of the limit.

## Energy: the pFET half stops after its decision (issue 7)

A pFET StrongARM resets with its drains (dp) at 0 and its tail switch off, so in reset the input pair discharges the
tail node to vcm + |Vth| and its channels collapse. At every evaluation the tail recharges ptail and re-inverts the
pair's channels, about Cox·A·(VDD − vcm − |Vth|) with A = 4 units of input gate: that is why the half cost far more at
low common mode. Splitting the supply charge of one cycle (schematic, ±1 mV, nominal, fJ at VDD; trim at code 32):

| corner, vcm | before: clk rise → done | done → clk fall | reset | total | after: total |
|---|---|---|---|---|---|
| tt, 0.05 VDD | 254 | 1277 | 667 | 2197 | 629 |
| tt, 0.25 VDD | 127 | 923 | 549 | 1599 | 449 |
| tt, 0.50 VDD | 106 | 386 | 395 | 886 | 446 |
| ss_cold, 0.05 VDD | 125 | 764 | 466 | 1356 | 409 |
| ff_hot, 0.05 VDD | 481 | 2311 | 884 | 3677 | 976 |
| ff_hot, 0.50 VDD | 185 | 899 | 575 | 1659 | 528 |

Most of it flowed after the decision: the tail kept charging ptail and the pair's channels up to VDD until the clock
fell, and at the falling clock the tail (still on) and the dp resets (turning on) briefly conducted together. The
decision needs none of that charge: it is made by the time ptail has risen to about 1 V. So the half now stops itself:
`done` turns the pFET tail off (`clkpt`), and two gate delays later resets the half (`clkpb`), with the tail already
off (no crowbar). The decision is kept by a latch in the output merge (`holdpb`, `holdnb`), set by either half's
decision and cleared by clk low. Turning the tail off without the early reset was tried first: the winning op node
then rests at ptail's level (about 0.97 V at ff_hot), halfway for the output inverter, which drew 16 µA until the
clock fell (20 pJ a cycle). The nFET half is unchanged: it spends its energy on the precharge of its nodes, not after
its decision (50–80 fJ there). With the trim capacitors on its nodes and the latch's gates, the nFET half's decision at
mid-rail went from 407 to 489 fJ (tt) and from 587 to 696 fJ (ff_hot). The "after" column is the final schematic
(trim at code 32, 28/1 pFET units); the rows of record are in the datasheet.
Row cmp.energy_per_decision_p (≤ 1 pJ, the nFET row's figure) holds the pFET half over its whole common-mode range.

## The extracted view's second methods (after issue 7)

Issue 7 ended blocked with four second methods failing on the extracted netlist. Each was a fault of the
measurement, not of the circuit, and each is now cured without a tolerance changed or a case dropped:
- **Calibration residual sign** (ss_cold, one pFET draw at −0.275 mV): the draw's untrimmed offset is −5.80 mV,
  beyond the extracted trim's reach (5.61 mV to code 0 at ss_cold), so the search ends at code 0, the one code it
  never tries, with Vos(0) < 0. The check now accepts a negative residual at code 0 only where the trim really ran
  out: code 0 must have raised the half's offset by at least 0.75 of the trim bench's range to code 0 at that corner
  (that draw: 5.52 mV against 4.21 mV). A stuck or dead bit 5 raises it by nothing and still fails
  (`tests/test_comparator_schematic_fault.py` checks the trim_stuck fault both ways). Such draws are what row
  cmp.trim_range (range ≥ 4σ) is about, and it stays missed after extraction.
- **Trim superposition** (ss_cold, pFET): d_0 is 53 µV after extraction, below what superposition resolves, and the
  check refused itself. The specification asks a second method to catch a factor of 2 on the reported figure, the largest
  step; the check now asks that every factor of 2 on one weight be either seen by the predictions or unable to move
  the largest step by a factor of 2 (d_0 × 2 takes it to 0.72 of itself, d_0 / 2 to 1.14). A binary trim whose steps
  all equal 2 d_0 below the resolution still fails (tests/test_comparator_trim.py).
- **Input capacitance**, transient vs AC in decided states and the common-mode step at the balanced point: with the
  clock high the cell's operating point is not unique (each latch's two decisions and its balanced point, and the
  output latch holding either output or both), and a plain `op` landed where Newton's path took it: on the extracted
  netlist the pFET half's "decided" states came out at its balanced point or half-resolved, and its "balanced" point
  as a resolved latch. The bench now starts each state from its own nodeset (the decided states from the decision the
  clocked transient reached, so the pFET half is reset by done with its tail off, as in a conversion), records the
  latch nodes and checks that each operating point is the state it stands for; the transient's steps come after the
  slowest decision (191 ns at ff_hot, 0.95 VDD, extracted); the common-mode step is 10 µV, integrated with gear over
  a window per half. Transient and AC now agree within −2.4 … +5.4 % (reset), 0 … +1.3 % (decided) and −0.1 … +1.9 %
  (common mode) on both views at the CI corners (module notes of `slope_pair/benches/comparator_trim.py`).
One disagreement stays, and it is the circuit's: the systematic offset's fixed-input check at ff_hot, 0.05 VDD, on
the extracted view. The pFET half's nominal offset there is −3.17 mV (the layout's asymmetry, README "Layout"), and
its threshold carries more than 0.1 mV of memory of the previous decision: after a warm-up at Vos + 0.1 mV (p) the
input at Vos − 0.1 mV decides n, as it must, but Vos + 0.1 mV then decides n again. The same at a 5 ns and a 25 ns
time step, so not numerical; it passed on one machine and failed on another, at the edge. A memory-aware second
method needs the threshold after each decision measured apart (two bisections a point), not done. Until then the
row cmp.offset_systematic stands **unverified** at extracted/ff_hot: its figure (0.41 LSB) is recorded, and the
unmet list holds it with the disagreement (slope_pair.spec.mark_unverified; only a stretch row can stand so, and
only for the second methods `comparator_checks.VERIFIES` lists). The cure is the same as for the decision errors at
5–15 % VDD after extraction: a mirror-symmetric pFET half.

## The window edges and the simulator's time step (after issue 7)

After issue 7 the window bench found the pFET half's upper edge ragged (tt: failing from 0.760 VDD, working again up
to 0.85 VDD; likewise at ss_cold and ff_hot, and the nFET half's ramp at ss_cold), and the window test was marked an
expected failure. It was first put down to the output latch capturing a common-mode rise of op_p/op_n. The waveforms
say otherwise: in a failing cycle (tt, 0.7625 VDD), after a 6.6 ns step the next point has outn at 1.16 V and holdnb
at 0.10 V while op_p = op_n = −0.02 V and op_pb = 1.80 V. Nothing sets the latch: ngspice, allowed steps of up to
25 ns while the half integrates slowly near its edge, lands the output latch (bistable while clk is high) in its other
state, and the early reset makes that stick. The combinational merge before issue 7 recovered at the next step.

Every comparator bench now runs with a largest time step of 5 ns (`NUMERICS` in `slope_pair/benches/comparator.py`).
At 5 ns and at 2 ns both halves' windows are clean at every CI corner and agree to four digits: nFET / pFET edge
0.2398 / 0.8711 (tt), 0.3195 / 0.7086 (ss_cold), 0.1805 / 0.9852 (ff_hot) VDD (`cm_window.md`). At 10 ns and at
25 ns, and with method=gear at 25 ns, the artifact remains. The true edges sit about 0.011 VDD inside those before
issue 7, as the trim capacitors on the integrating nodes predict. The same step bound moved ff_hot bisections by
0.1–0.2 mV (the nFET half's nominal offsets are flat at −0.167 mV over 0.50–0.85 VDD at 5 ns, where 25 ns scattered
them from −0.142 to −0.164 mV); it costs an offset draw about 31 % more time.

A set condition that needs the other op node low (op_nb = NAND(op_n, NOT op_p)) was simulated and rejected. At 25 ns
it hid the artifact in the tt scan but not in the ramp or at ss_cold; at 2 ns it gave the same edge as the plain
circuit. It costs 8 devices, 2.7–3.9 % decision time and 3–12 % of the pFET half's energy, which would take
cmp.energy_per_decision_p over 1 pJ at ff_hot (0.990 → 1.107 pJ).

## Shrinking the pFET pair (issue 7)

The pFET pair's gate area sets its input capacitance (the DAC's top plate) and, with the early reset, most of its
remaining energy. Its floor is the binding row σ(Vos,p) < 3 mV (untrimmed). With σVth = 10.89 mV·µm/√(WL) for
pfet_01v8_lvt and k ≈ 0.48 a unit, the pair contributes σVth(unit) (four units); the latch (MP3/MP4) adds 0.82 mV at
ff_hot, 0.25 VDD, the worst case (hand analysis below). Aiming at σ ≈ 2.2 mV (margin for 30-draw estimates, ±13 %,
and for extraction, which measured up to 2.16 mV with 35/1 units): σ_pair ≤ √(2.2² − 0.82²) = 2.04 mV, so a unit
needs WL ≥ (10.89/2.04)² = 28.5 µm². Units went from 35/1 to 28/1 (−20 % gate area and input capacitance). A
smaller unit would leave the 200-draw figure too close to 3 mV.

## DAC plan and the input capacitance (row cmp.input_capacitance)

The comparator's input on the DAC's top plate divides the DAC's output: Vdac = VDD·Σ b_i C_i / (C_total + C_p).
The plan the row is derived from (issue 8 designs the DAC): a binary array of 256 sky130_fd_pr__cap_mim_m3_1 units
of 2 × 2 µm (the model's 2 fF/µm² gives about 8 fF a unit, σ = 0.47 %/2 = 0.24 % a unit, mid-code DNL σ ≈ 16 × 0.24 %
≈ 0.04 LSB), C_total ≈ 2.05 pF, switching energy about 0.7·C_total·VDD² ≈ 4.6 pJ a conversion (a 4+4 bridge or
split-capacitor switching would save 2–4×, at a top-plate budget smaller in proportion). An input range of at least
97 % of VDD needs C_p ≤ 3 % of C_total = 61 fF; the top-plate reset switch and routing take about 11 fF, which
leaves 50 fF for the comparator (both halves' input on that node, worst state). Today's pFET pair alone (56 µm² of
low-Vth gate a side, needed for the binding offset row) is several times that: the row stays on the unmet list unless
the DAC takes a larger C_total or issue 8 builds the same division on the sample-and-hold side, so that the gain
term cancels by construction (the input range then no longer depends on C_p).

## Why the pFET half uses low-Vth devices (ss/−40 °C/1.62 V headroom)

The MSB split has the pFET half (sel=0) make every lower-half SAR decision, up to vcm = VDD/2 − 1 LSB. The first
design used pfet_01v8 everywhere and could not decide near mid-rail at ss/−40 °C/1.62 V: no decision in 500 ns at
0.45–0.50 VDD, 460 ns at 0.40 VDD. Vsg that gives 1 µA (dc sweep, |Vds| = 0.4 V, `dev/vsg_*.sp`):

| device | tt 27 °C 1.80 V | ss −40 °C 1.62 V | ff 85 °C 1.98 V |
|---|---|---|---|
| pfet_01v8 10/1 (old input unit) | 1.01 V | 1.14 V | 0.89 V |
| pfet_01v8 2/1 (old MP3/MP4) | 1.08 V | 1.19 V | 0.97 V |
| pfet_01v8_lvt 35/1 (input unit) | 0.40 V | 0.62 V (10 µA: 0.74 V) | 0.20 V |
| pfet_01v8_lvt 4/1 (MP3/MP4) | 0.51 V | 0.72 V | 0.33 V |
| VDD/2 (the input pair's Vsg at mid-rail, ptail ≈ VDD) | 0.90 V | 0.81 V | 0.99 V |

A pFET-input StrongARM needs three things at every vcm it serves (5 % … 50 % VDD):

1. **The input pair conducts.** At vcm = VDD/2 the pair has Vsg ≈ VDD/2. pfet_01v8 needs 1.14 V at ss for 1 µA,
   which is 0.33 V more than the 0.81 V available: it is off. pfet_01v8_lvt 35/1 needs 0.62 V for 1 µA and
   0.74 V for 10 µA, so it keeps 0.07–0.19 V of drive at ss mid-rail.
2. **The pair stays saturated until the latch starts.** In the integration phase dp_p/dp_n rise from 0 until
   MP3/MP4 turn on, at dp ≈ |Vth,MP3| (op_p/op_n are still at 0). That phase gives the preamp gain,
   Av1 ≈ (gm/Id)_in·|Vth,MP3|. The pair is saturated only while dp < vcm + |Vth,in|, so it needs
   vcm + |Vth,in| > |Vth,MP3| down to the lowest vcm. With the low-Vth pair and the pfet_01v8 latch that fails:
   0.08 V + 0.62 V < 1.19 V at 5 % VDD, ss. The pair is in triode before MP3/MP4 conduct, and the gain collapses.
   A simulation of that mix (lvt 35/1 pair, pfet 2/1 latch) showed it. Decisions took 135 ns at 5 % VDD and
   76 ns at 25 % VDD (ss). MP3's Vth sensitivity was k = 3.9 at ss and above 5 at ff (the bisection hit its
   ±50 mV limit), so MP3/MP4's own mismatch, not the input pair, would set the offset. A larger tail (4/0.5)
   only brought 135 ns down to 83 ns. MP3/MP4 therefore become pfet_01v8_lvt as well. Then
   |Vth,MP3| ≈ |Vth,in| (0.72 V against 0.62 V at ss, 1 µA), and the condition holds from vcm ≈ 0.1 V up.
   At 5 % VDD it is at the edge, which is why 5 % is the pFET half's slowest point at tt and ff and second only
   to mid-rail at ss (28 ns).
3. **The latch regenerates.** The op nodes meet at a level where the pFET pair (MP3/MP4) and the nFET pair
   (MP5/MP6) both conduct. That needs about |Vth,MP3| + Vth,MP5 < VDD. With pfet_01v8 MP3/MP4 at ss, both pairs
   sat in weak inversion: op_p and op_n hung at about 0.57–0.61 V from 50 ns to 120 ns after the clock
   edge before they resolved (5 % VDD). The low-Vth MP3/MP4 give about 0.45 V more room.

The cost of the low-Vth latch: |Vth,MP3| is smaller, so the integration phase and Av1 are smaller, and the
latch's mismatch counts more. With the old 1/0.5 tail and lvt MP3/MP4 2/1, MP3 had k = 0.18 at ff/0.25 VDD.
That is 2.0 mV from MP3/MP4 alone, and the MC gave 2.56 mV. Two changes:
- The tail drops to 0.42/1, the nFET half's size. The pair then runs at lower current and higher gm/Id, and
  k(MP3) falls to 0.107.
- MP3/MP4 grow to 4/1 (σVth 5.45 mV instead of 7.7 mV).

An lvt 4/2 latch was tried and rejected. Its larger, slower pFETs left the decision to MP5/MP6, with
k(MP5) = 0.39 at ff, and the MC gave 4.5 mV. The decision is still fast at ss, because the pair now has drive
at every vcm (table below). The other latch and reset devices stay as they were: their k is 0.001–0.007.

Leakage: in reset the low-Vth devices have no voltage across them. MP3/MP4 have source dp = 0, gate op = 0 and
drain op = 0. The dummies have all terminals at VDD. The input pair sits behind the off MPtail (pfet_01v8,
L = 1). The static current is unchanged (table below).

## Hand analysis: offset (binding row "σ(Vos) < 3 mV per half"; target ≈ 2 mV for margin)

**Mismatch model (kit, `continuous/models_fet.spice`, `models_global.spice`).** Only a Vth shift (`delvto`) is
drawn, one AGAUSS per instance, divided by sqrt(l·w·mult). There is no β/mobility mismatch. mismatch_factor = 1
in tt_mm, ss_mm and ff_mm, so σVth is the same at every corner.
- nfet_01v8: σVth = 3.356 mV·µm / sqrt(WL) × (0.008·8/L + 0.992)(0.035·7/W + 0.965)(0.001·56/(WL) + 0.999).
  The factor is 1.10 at 4/1 and 1.02 at 5/1.
- pfet_01v8: σVth = 5.856 mV·µm / sqrt(WL), with no geometry factor.
- pfet_01v8_lvt: σVth = 10.89 mV·µm / sqrt(WL) (`sw_mm_vth0_sky130_fd_pr__pfet_01v8_lvt = 1.089e-02`). The
  model's geometry factor multiplies only the global (process) term, not the mismatch term.
- Own Monte Carlo (tt_mm, 200 draws, seed 11, BSIM `vth` of single devices at op; `dev/mm.sp` for lvt):

  | device | predicted σVth | MC σVth | MC σΔVth (pair) | predicted σΔVth |
  |---|---|---|---|---|
  | nfet 4/1 | 1.843 mV | 1.848 mV | 2.72 mV | 2.61 mV |
  | nfet 2/2 | 1.895 mV | 1.899 mV | 2.58 mV | 2.68 mV |
  | pfet 4/1 | 2.928 mV | 2.780 mV | 3.84 mV | 4.14 mV |
  | pfet 2/2 | 2.928 mV | 2.873 mV | 4.04 mV | 4.14 mV |
  | pfet_01v8_lvt 4/1 | 5.445 mV | 5.429 mV | 8.11 mV | 7.70 mV |
  | pfet_01v8_lvt 2/2 | 5.445 mV | 5.030 mV | 7.66 mV | 7.70 mV |

  200 draws give about ±5 % on σ, so all three slopes are confirmed. For the same σ, the low-Vth pFET needs
  (10.89/5.856)² = 3.46× the gate area of pfet_01v8. It gets 35 µm² a unit (4 units of 35/1) against 10 µm²
  before.

**Input-referred offset.** Vos = Σ k_i·ΔVth_i over every device of the differential structure, so
σ(Vos)² = Σ k_i²·σVth,i². k_i is the input-referred sensitivity of one device's Vth. It comes from a deterministic
simulation: a 10 mV source in series with that device's gate, and the trip point found by bisection (`sens.py`).
- Input units: k ≈ 0.5 each (two units a side), so the pair contributes σΔVth of one side against the other,
  σVth(unit)·sqrt(4)·0.5.
- The latch devices are divided by the preamp gain. For MN3/MN4, k = 1/Av1 with Av1 ≈ (gm/Id)₁·Vth,n. The
  classic estimate is (gm/Id ≈ 12–15 /V in moderate inversion) × 0.6 V ≈ 7–9. Simulated: Av1 = 1/0.138 = 7.2 at
  tt and 1/0.109 = 9 at ss. For the pFET half, the same estimate with the low-Vth latch (|Vth,MP3| 0.33 V at ff)
  gives Av1 ≈ (gm/Id ≈ 20–25 /V, near weak inversion at the small tail current) × 0.33–0.4 V ≈ 7–10. Simulated: k(MP3) = 0.107 at ff, vcm = 0.25 VDD (Av1 ≈ 9.3), the worst case.
- The second latch pair (MN5/MN6, MP5/MP6) is divided by both stage gains: k < 0.01, negligible.

Budget at the final sizes (σVth per device × k × sqrt(count)). `hand.py` holds the same arithmetic (`hand.py sens_v2.json` for the pFET half).

| device (nFET half, vcm = 0.75 VDD, tt) | σVth each | k each | contribution |
|---|---|---|---|
| input units MN1A/1B/2A/2B, n 5/1 (×4) | 1.62 mV | 0.513 | 1.67 mV |
| latch MN3/MN4, n 2/1 (×2) | 2.80 mV | 0.138 | 0.55 mV |
| latch MN5/MN6, p 1/0.5 (×2) | 8.28 mV | 0.004 | 0.05 mV |
| precharge MN7–MN10, p 0.42/0.15 (×4) | 23.3 mV | ≤ 0.002 | 0.06 mV |
| **total** | | | **1.76 mV** |

| device (pFET half, vcm = 0.25 VDD, ff — largest latch k) | σVth each | k each | contribution |
|---|---|---|---|
| input units MP1A/1B/2A/2B, lvt 35/1 (×4) | 1.84 mV | 0.483 | 1.78 mV |
| latch MP3/MP4, lvt 4/1 (×2) | 5.45 mV | 0.107 | 0.82 mV |
| latch MP5/MP6, n 1/0.5 (×2) | 7.15 mV | 0.007 | 0.07 mV |
| reset MP7/MP8, n 0.42/0.15 (×2) | 55.5 mV | 0.001 | 0.05 mV |
| reset MP9/MP10, n 1/0.5 (×2) | 7.15 mV | 0.001 | 0.01 mV |
| **total** | | | **1.96 mV** |

The nFET-half k across corners: the input pair 0.47–0.52. MN3 follows the preamp gain: 0.108 at ss and 0.172 at
ff (vcm = 0.75 VDD), and 0.04–0.05 at mid-rail, where there is less overdrive and so more gain. For the pFET
half, only the ff/0.25 VDD sensitivities were simulated for the final sizes, the corner where k(MP3) is largest
(smallest |Vth,MP3|). The other corners are covered by the Monte Carlo below.

## Monte Carlo results (30 samples, setseed 1, bisection on inp−inn over ±20 mV, 11 steps → 0.02 mV)

The decision is read from the sign of on_n−on_p (n half) or op_n−op_p (p half) at the end of the clk-high time
(40 ns). Every v2 run uses the same seed and the same netlist, so the n and p numbers at mid-rail come from the
same 30 "chips". The nominal (no-mismatch) trip point is within 0.01 mV of zero for both halves (`nom.py`, tt).

| half | vcm | corner | hand σ (k·σVth) | MC mean | MC σ | MC min / max |
|---|---|---|---|---|---|---|
| n | 0.75 VDD | tt 27 °C 1.80 V | 1.76 mV | −0.11 mV | **1.77 mV** | −4.46 / 2.98 |
| n | 0.75 VDD | ss −40 °C 1.62 V | 1.74 mV | −0.07 mV | **1.70 mV** | −4.19 / 2.88 |
| n | 0.75 VDD | ff 85 °C 1.98 V | 1.83 mV | −0.08 mV | **1.92 mV** | −4.76 / 3.41 |
| n | 0.50 VDD | tt | 1.69 mV | +0.63 mV | **1.67 mV** | −2.47 / 3.47 |
| n | 0.50 VDD | ss | 1.71 mV | +0.63 mV | **1.65 mV** | −2.39 / 3.37 |
| n | 0.50 VDD | ff | 1.71 mV | +0.62 mV | **1.63 mV** | −3.08 / 3.29 |
| p | 0.25 VDD | tt | – | +0.10 mV | **1.73 mV** | −3.39 / 3.21 |
| p | 0.25 VDD | ss | – | +0.10 mV | **1.67 mV** | −3.00 / 3.35 |
| p | 0.25 VDD | ff | 1.96 mV | +0.09 mV | **1.81 mV** | −3.82 / 3.08 |
| p | 0.50 VDD | tt | – | +0.09 mV | **1.62 mV** | −2.84 / 3.21 |
| p | 0.50 VDD | ss | – | +0.10 mV | **1.61 mV** | −2.76 / 3.33 |
| p | 0.50 VDD | ff | – | +0.08 mV | **1.65 mV** | −2.96 / 3.06 |

Where the rows come from:
- The pFET rows and the nFET rows at 0.50 VDD are from the final netlist (v2).
- The nFET rows at 0.75 VDD are from the first design's runs. The nFET half is unchanged, but the draw sequence
  of a seed is not: changing the pFET half's models changed which draws fall on the nFET devices. So those rows
  are a different set of 30 chips.
- The nFET mean of +0.63 mV at mid-rail is a property of this draw set: the nominal offset is 0, and the
  standard error of a 30-sample mean is 0.3 mV.

Every pFET case is below 2 mV, against the 3 mV binding limit. The worst is 1.81 mV, at ff and 0.25 VDD, the
corner where k(MP3) is largest. 30 samples give σ to about ±13 % (1σ of the estimate). The mismatch model has no
β mismatch; with it, real silicon would be somewhat worse.

**Mid-scale DNL (cmp.offset_sigma_diff).** With the MSB-selected pair, the transfer curve steps by
Vos,n − Vos,p where the halves hand over (code 127/128). From the paired samples at vcm = 0.5 VDD
(LSB = VDD/256 = 7.03 / 6.33 / 7.73 mV at tt / ss / ff):

| corner | σ(Vos,n) | σ(Vos,p) | σ(Vos,n − Vos,p) | in LSB | worst sample | correlation n/p |
|---|---|---|---|---|---|---|
| tt | 1.67 mV | 1.62 mV | 2.39 mV | **0.34 LSB** | 0.60 LSB | −0.05 |
| ss | 1.65 mV | 1.61 mV | 2.37 mV | **0.37 LSB** | 0.68 LSB | −0.06 |
| ff | 1.63 mV | 1.65 mV | 2.38 mV | **0.31 LSB** | 0.55 LSB | −0.05 |

The halves are independent (|r| ≤ 0.06), so the step is sqrt(σn² + σp²). At 3σ it is about 1.1 LSB. That
misses the stretch row cmp.offset_sigma_diff (≤ 0.167 LSB, non-binding), which would need σ ≈ 0.8 mV per half:
about 4.5× the input gate area, or a trim. No sample reached 1 LSB (no missing code at mid-scale in these 30).

## Functional transient and decision range (tt/27 °C/1.80 V, ss/−40 °C/1.62 V, ff/85 °C/1.98 V)

±1 mV differential (0.5 mV each side of vcm), nominal devices. The decision time runs from clk 50 % to done 50 %.
`func.py` (clk high 40 ns) covers 5/25/50 % VDD with the pFET half and 50/75/95 % with the nFET half. It
checks both outputs, the idle half and the loser output. `range.py` (clk high 500 ns) sweeps vcm more finely
and past the hand-over. Every listed case decided correctly, for both signs.

| corner | pFET half (sel=0) at 0.05 / 0.15 / 0.25 / 0.35 / 0.45 / 0.50 VDD | nFET half (sel=1) at 0.50 / 0.60 / 0.75 / 0.85 / 0.95 VDD |
|---|---|---|
| tt | 22.4 / 15.5 / 13.2 / 12.8 / 13.8 / 14.9 ns | 5.6 / 5.1 / 5.3 / 6.0 / 7.0 ns |
| ss | 28.4 / 21.5 / 20.6 / 22.6 / 27.8 / 32.7 ns | 9.4 / 7.2 / 7.0 / 7.8 / 9.7 ns |
| ff | 19.1 / 12.7 / 9.7 / 8.6 / 8.7 / 9.1 ns | 4.0 / 3.8 / 4.2 / 4.8 / 5.5 ns |

Past the hand-over (margin for the SAR's lower-half trials and for offsets):
- The pFET half at 0.55 VDD: 16.4 ns (tt), 41.3 ns (ss), 9.6 ns (ff).
- The nFET half at 0.45 / 0.40 / 0.35 VDD: 6.6 / 8.7 / 14.4 ns (tt), 13.2 / 26.1 / 100.6 ns (ss),
  4.4 / 5.3 / 7.1 ns (ff).

The worst decision over 5–95 % is 32.7 ns (pFET half, ss, 0.5 VDD), well inside the 250 ns of cmp.decision_time.
The first design needed 460 ns at 0.40 VDD and did not decide at 0.45–0.50 VDD at that corner.

In `func.py` the unselected half stayed in reset:
- With sel=1, op_p/op_n stayed below 1.1 mV.
- With sel=0, on_p/on_n stayed within 66–94 mV of VDD. That is a brief dip on on_p, coupled through the output
  NAND when op_nb switches. It was the same in the first design, and on_p stays a solid 1.
- The loser output stayed below 49 mV. The NAND merge never sets both outputs.

Charge from VDD per decision (clk high plus reset, `func.py`):

| corner | nFET half 50 / 75 / 95 % | pFET half 5 / 25 / 50 % |
|---|---|---|
| tt | 0.20 / 0.27 / 0.34 pC | 0.49 / 0.43 / 0.31 pC |
| ss | 0.15 / 0.22 / 0.27 pC | 0.27 / 0.24 / 0.16 pC |
| ff | 0.27 / 0.34 / 0.43 pC | 1.03 / 0.79 / 0.55 pC |

The pFET half now costs more charge than it did (0.2–0.5 pC before), because the low-Vth pair has 3.5× the gate
area. At ff/85 °C and 5 % VDD it takes 1.03 pC (2.0 pJ at 1.98 V); just below mid-rail it takes 0.55 pC (1.1 pJ).
cmp.energy_per_decision (≤ 1 pJ, at mid-rail, where sel=1 and the nFET half decides) holds: 0.27 pC × 1.98 V =
0.53 pJ at ff. A conversion's lower-half trials cost up to about 2 pJ each at ff, which the converter's energy
budget must carry.

**Static current, clk = 0** (.op, gmin = 1e-15 / 1e-18 / 1e-21, both sel, vcm = 5/50/95 %; `static.py`):

| corner | sel = 0 | sel = 1 |
|---|---|---|
| tt 27 °C 1.80 V | 4.1–4.3 pA | 4.6–4.9 pA |
| ss −40 °C 1.62 V | 0.06–0.18 nA at gmin ≤ 1e-18 (0.5 pA at 1e-15): the solver's floor, not physics | same |
| ff 85 °C 1.98 V | **1.12 nA** | **1.28 nA** |

At tt and ff the results at all three gmin agree to 3–4 digits. They are the same as the first design's
(1.13 / 1.29 nA at ff): the low-Vth devices add nothing, for the reasons given in the headroom section.
Before the logic pFETs were moved to L=0.2, ff drew 221–258 nA. Gate leakage is not modelled (igcmod = 0), and
nfet_01v8 has no GIDL.

## Layout

`layout/comparator_pair.tcl` (shared procedures in `../layout_lib.tcl`) draws the cell from the kit's device
generators and its own channel routing: rows of devices, met1 stubs to short met2 tracks in the channels between
rows, met3 risers between channels. The trim capacitors of 2 to 8 fingers at L = 0.15 are drawn as combs. Below
L = 0.26 the generator puts the gate contacts of alternate fingers at the top and bottom; the comb's met1 bars tie
them together. The generator centres a gate on the 10 nm grid, so it draws L = 0.185 (the pFET trim's bit 0) as
0.19; the library erases one 5 nm column of that gate's poly stripe (gate and necks, up to the contact pads)
after flattening, on the side away from the axis for a mirrored device, and LVS sees l = 0.185. Cell size
**47.77 x 70.38 um** (140 devices).

Floor plan, bottom to top, every row centred on one axis shared by both halves. Each half is a stack of three
rows, with the output logic in between:
- **n half:** the trim_n row (each bit's X and Y capacitors mirror-symmetric about the axis), the dn channel, the
  input row (ABBA with a dummy at each end, MN3/MN4 and the tail in the middle), the gate channel, MN5-MN10.
- **Logic:** one pFET row and one nFET row, one column a gate, their supply source/drains stubbed straight onto
  the rows' tap strips (no supply tracks). The outp side is on the left and the outn side mirrors it on the
  right. The output NAND3s sit next to the axis, where the latch nodes come up.
- **p half:** MP5-MP10, the gate channel, the input row `MPD1 MP1A~ MP2A~ MP4 | MP3~ MP2B~ MP1B~ MPD2~` with
  MPtail at the row's end and a spacer of its width on the axis, the dp channel, the trim_p row.

The trim inverters and the trim lines' risers sit at the cell's edges, off the cores. VDD and VSS leave at the
bottom edge. Every signal port is a met3 pin on its riser inside the cell, reached from met4.

Symmetry: the left half carries on_p, dn_p, op_n, dp_n and the right half their mirror nets.
- **Mirror images need the right flip:** "~" swaps a device's source and drain, which mirrors a device with an odd
  number of fingers only. A 4-finger input unit (s d s d s) is its own mirror image, so all four p input units
  carry the same flip (ptail on the outer strips). With MP1A/MP2A unflipped and MP2B/MP1B flipped the two halves
  of the row differed (op_p-ptail 0.53 against op_n-ptail 0.07 fF) and the extracted pFET half's offset was
  -5.4 mV at vcm 0.05 VDD (tt).
- **MPtail:** on the axis, its single-finger drain (ptail) faces MP4's dp_n strip and its source MP3's dp_p strip:
  dp_n-ptail 3.33 against dp_p-ptail 3.06 fF. At the row's end it couples equally.
- **Differential pairs (dn, on, op, dp):** mirror-image track spans and mirrored risers. Where a pair's two
  tracks overlap, they lie between two supply shields (S a b S).
- **Clocks and tails (clkn, clkpb, ntail, ptail):** span symmetrically about the axis in the core channels. clkpt
  (MPtail's gate, one stub) does not: it is shielded from the op and dp tracks, and its symmetric span cost
  4.8 fF of clock load for no balance.
- **Result:** the extracted loads per pair are dn 20.72/20.73, on 12.70/12.77, dp 27.23/26.98 (dp_n/dp_p) and
  op 14.87/15.19 (op_n/op_p) fF.

Open: the logic is not mirror-symmetric beyond the output cluster, so op_p couples more than op_n to
switching logic nets (done 0.23/0, clkpb 0.45/0.35, holdnb/holdpb 0.55/0.47 fF). Making the op pair's couplings
equal in the extracted netlist (diagnostic capacitors) takes the pFET half's offset at vcm 0.05 VDD from
-2.2 to -0.08 mV (tt); the dp pair's couplings contribute about -0.5 mV more.

Where the extracted/schematic ratio stands (row cmp.extraction_ratio, ≤ 1.5; figures in `datasheet.md`): the
decision time rose 1.3–1.9× and the energy 1.7–2.2× after extraction (the layout before issue 7: 2.7× and 2.5×).
Without its wiring capacitance the extracted netlist matches the schematic (energy ratio 0.92–1.00), so the excess is
wiring: the channel-routed logic nets carry 8–15 fF each (240–390 fJ of the excess a decision at tt), the core nets
(dn, on, dp, op, tails) most of the added time. Reaching 1.5 needs standard-cell style logic (shared-poly gates, li1
outputs, abutted gates) and about a third less core wiring; both are left open, and the row stays on the unmet list.

Sign-off (`make signoff`, `tests/test_signoff_comparator.py`): Magic drc(full) and the kit KLayout deck (feol,
beol, offgrid, floating_met) report 0; LVS (Magic extraction + netgen) matches uniquely with no property errors
and the 21 ports in order; each planted layout fault (a patch under `tests/patches/comparator/`, planted in a copy)
fails its gate for its cause: `missize_input` widens MN1A/MN1B/MN2A/MN2B by 0.5 um (netgen reports w 5.5 against
5); `short` is a met4 bar across the outp and outn risers (netgen names both); `open` cuts outp's stub short (netgen
names outp); `spacing` cuts a met1 spacing (met1.2 / m1.2 on both decks); `poly_spacing` puts a poly bar 0.17 um
beside MN3's gate (poly.2 on both decks, a FEOL rule); `offgrid` moves one met2 edge 1 nm off the grid in a copy of
the GDS (KLayout's m2_OFFGRID; Magic cannot draw below its 5 nm grid); `trim_missing` leaves out the pFET trim's
largest capacitor, MA5X (netgen: 133 devices against 134).
The schematic faults edit a copy of the xschem schematics: `missize_input_pair` (input units at gate area / 16) must
fail both binding offset rows; `trim_stuck` ties bit 5 of both trims to VDD (the untrimmed rows are those of the good
cell, but no half can raise its offset any more) and must fail the residual row.

## Benches

The committed benches are `cace/templates/*.sch` (xschem, CACE placeholders), driven by CACE
(`cace/comparator_pair.yaml`) or by `slope_pair.benches.comparator` (`python -m slope_pair.benches.comparator
--help`). Each figure's second, independent method is listed in the top README (Benches) and in
`slope_pair/benches/comparator.py`.

Findings of the second methods (worth keeping in mind for the SAR):
- The threshold remembers the previous decision: at ff_hot a fixed input 20 uV from the bisection's offset decided
  the wrong way after an opposite decision at 4 of 19 grid points (schematic), so the fixed-input checks hold the
  offset -/+ 0.1 mV. The bisection's offset lies between the two histories' thresholds.
- The first decision after the operating point (a long idle) can sit more than 0.1 mV away from the clocked offset at
  ff_hot (nFET half, 4 of 120 measurements): the SAR's MSB decision after an idle is such a decision.
- The energy of a decision grows with the clock period: +0.2 to +0.5 % at 2 us instead of 1 us at tt and ss_cold
  (the floating nFET tail recharges further during the longer reset), +1.2 % (extracted) to +2.6 % (schematic) at
  ff_hot, where the latched cell leaks about 12 nA through the longer evaluation.
- After clocking, the static current takes about a second to settle to its operating-point value at ss_cold (3.4,
  1.41, 1.272 and 1.269 pA at 1 ms, 10 ms, 100 ms and 1 s against 1.273 pA): the clocked half's tail node
  re-settles through pA leakage. The hand-analysis numbers above (sensitivities, device-pair Monte Carlo) came from one-off decks during
sizing; the figures of record are those in `datasheet.md`.
