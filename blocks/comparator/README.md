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

**Figures and the runs that made them.** `datasheet.md` is the record: `make signoff` (`python -m slope_pair signoff
comparator --corners ci --samples ci`), every bench on the schematic and on the extracted layout at the CI corners (tt,
ss_cold, ff_hot), 10 Monte Carlo draws a corner (seed 20261216) for the offset rows, nominal devices for the others.
Below, "(datasheet)" names that run. `datasheet_ci_corners_200_draws.md` is `make signoff-long` (the same, 200 draws a
corner); it was made before issue 7 (35/1 pFET units, no trim, no output latch) and not since. `cm_window.md` is
`python -m slope_pair.benches.comparator_window --write` (nominal devices, CI corners). Figures marked *hand analysis*
come from the kit's model parameters and formulas, not from a run. The first design was sized with one-off decks that
are not in the repository; their figures are not kept here, only what they decided.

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
Timing: clk low resets both halves and clears the outputs. After clk rises, `done` rises once the selected half has
regenerated. `outp`/`outn` are valid when `done` is high and stay valid until clk falls. `sel` must only change while
clk is low. The loser output stays low during regeneration (the NAND merge gives no glitch that sets both outputs;
the decision bench counts a wrong or double output as a decision error, row cmp.decision_errors).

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

The sections below the trim's tell how the design before issue 7 (untrimmed, 35/1 pFET units, no output latch) was
sized; their hand budgets are given at today's sizes, and the measured figures quoted there are the datasheet's
(`datasheet.md`; `datasheet_ci_corners_200_draws.md` where the 200 draws or the design before issue 7 are meant).

Gates: sp_inv P 0.84/0.2, N 0.42/0.15. sp_nand2 P 0.84/0.2 (×2), N 0.84/0.15 (series ×2). sp_nor2 P 1/0.2
(series ×2), N 0.42/0.15 (×2). The pFETs use L = 0.2, not 0.15: in this model set an off pfet_01v8's leakage at
ff/85 °C falls steeply with L between 0.15 and 0.2 µm, and with L = 0.15 the cell's reset current at ff/85 °C was far
over the 10 nA of cmp.static_current. With L = 0.2 the cell draws 2.3 nA there (cmp.static_current, ff_hot, both views;
datasheet).

Why these sizes: the nFET tail is small (0.42/1). That keeps the input pair near weak inversion (high gm/Id, so
more preamp gain before the latch) at the cost of a few ns; the pFET tail is now the same size for the same
reason (next section). MN3/MN4 are L=1 to cut their mismatch. MP9/MP10 were 0.42/0.15 in the draft: at that size
their σVth is 56 mV (hand analysis, the kit's mismatch formula below), and their release on the falling clkpb edge
races the pFET pair, so they carried a large share of the pFET half's offset. At 1/0.5 their σVth is 7.15 mV (hand
analysis) and their share is small.

## Trim and calibration (issue 7)

**Why.** The MSB hands the lower half to the pFET half, so the transfer curve steps by Vos,n − Vos,p at code
127/128. Untrimmed, σ(Vos,n − Vos,p) = 0.18–0.36 LSB (datasheet, "untrimmed σ(n − p)": both views, CI corners, 10
draws): at 3σ the binding DNL row (±0.5 LSB) fails by up to 2.2×. The input pairs carry most of each half's offset
variance (hand analysis, "Hand analysis: offset"), so buying the 2.2× with gate area needs about 2.2² ≈ 4.8× the area
(hand analysis): 2–3 pF a side of gate capacitance on the DAC's top plate and 4–5× the pFET half's energy. The
thesis names the weakness and its cure (section 7.3.2: program one half's offset to match the other's, there with
floating gates); here each half gets a trim and the SAR logic calibrates both against the same tied inputs.

**Both halves, not one.** With the inputs tied at mid-rail a half's decision tells only the sign of its own offset, so
a calibration can null each half against zero but cannot measure one half against the other. Both halves are nulled
against the same tied inputs; any error of the tie (the DAC's mid-code, the sample switch) shifts both alike and
cancels in Vos,n − Vos,p.

**Where to inject.** A capacitance added to one node of a half moves its offset. One-off sensitivity runs on the
schematic (nominal devices, the three CI corners; their deck is not in the repository) compared the integrating nodes
(dn_p, dp_p) with the latch nodes (on_p, op_p): the integrating nodes move the offset further, by about as much at
mid-rail as near either half's rail, with opposite signs for the two halves, most at ff_hot and least at ss_cold. So
the trim sits on the integrating nodes.

In hand terms the integration phase ends when a node has moved by about a threshold, Vt, and the input pair has then
built up a difference 2(gm/I)·Vt·Vin, while a capacitance imbalance ΔC/C builds Vt·ΔC/C: Vos ≈ (ΔC/C)/(gm/Id of one
device). With gm/Id ≈ 20 /V and C ≈ 12 fF that is 4 mV/fF (hand analysis). A 0.5 mV step therefore needs about
0.1 fF: a fifth of the smallest MOS capacitor (W 0.42, L 0.15, about 0.5 fF), so no single capacitor can be the
trim's smallest step (next paragraphs).

**A current trim was tried and rejected.** Binary-weighted devices in parallel with an input unit (gate on the input,
a source switch to the tail): their channel charge loads the integrating node and fights the current they add. In the
one-off runs a long device (0.42/8) moved the nFET half's offset with the sign of added capacitance, not of added
current, and several times further at 0.95 VDD than at mid-rail; a short one (0.42/1) moved it one way at mid-rail and
the other way at 0.95 VDD. A trim whose sign and size change with the common mode cannot be calibrated at one point.

**The design: MOS capacitors moved from one node to the other.** Each capacitor has its gate on an integrating node
and source and drain on a control line; it is on (channel inverted, Cox·W·L) when the control is at the far rail
from the node (0 V for the nFET half's nodes, which stay in the upper part of the supply; VDD for the pFET half's,
which stay in the lower part) and off
(overlap only) otherwise. Bit i holds a capacitor A_i on each node and turns on exactly one of the two: bit 1 puts A_i
on the node that lowers Vos. So each bit moves a capacitance from one node to the other, the sum on the two nodes never
changes (the speed does not depend on the code), and the offset is linear in the bits:

    Vos(c) = Vos0 − Σ_i (2·b_i − 1)·d_i

Steps finer than one capacitor come from differences: bits 0 and 1 also have a B_i on each node that moves the other
way, with the same W and a shorter L, so d_0 and d_1 are set by ΔL (0.03 and 0.05 µm for the nFET half, 0.035 and 0.07
for the pFET half; the offset's dependence on L is smooth across the kit's 0.18 µm bin edge). Bits 2–5 are 1, 2, 4
and 8 fingers of 0.63/0.15. The weights stay below binary share at every bit (each step 2·(d_k − Σ_{j<k} d_j) is
positive), so the offset falls with the code at every code and the search has no gap. The pFET half's first sizing
(ΔL 0.05 and 0.10) made bits 0 and 1 heavier than their binary share at ff_hot, so that the offset rose at some code
steps (found by the trim bench); with ΔL 0.035 and 0.07 the step from code 3 to 4, 2·(d_2 − d_1 − d_0), is +0.60
(tt), +0.71 (ss_cold) and +0.49 mV (ff_hot) on the schematic (the bit weights of datasheet.md, "Trim"). Every finger
is W 0.63 µm rather than the minimum 0.42: the first sizing (0.42) gave a range under 4σ of the untrimmed offset at
ss_cold.

The trim bench (`comparator_trim_tb.sch`, in `make signoff`) measures the six weights per half and view, the largest
step (row cmp.trim_step, ≤ 0.2 LSB: a quarter of cmp.offset_sigma_diff's variance for the quantisation of both halves)
and the range over the untrimmed σ (row cmp.trim_range, ≥ 4σ); superposition is checked on codes 63, 31 and 47. Its
range from code 32 to code 0 / to code 63 (datasheet, "Trim"; nominal devices, mid-rail), mV:

| half, view | tt | ss_cold | ff_hot |
|---|---|---|---|
| n, schematic | 14.41 / 13.94 | 10.37 / 10.07 | 18.09 / 17.55 |
| p, schematic | 15.19 / 14.59 | 10.77 / 9.98 | 17.79 / 17.33 |
| n, extracted | 8.82 / 8.53 | 6.28 / 6.14 | 11.07 / 10.71 |
| p, extracted | 8.68 / 8.34 | 5.63 / 5.24 | 10.39 / 10.14 |

Code 32 (only bit 5 high) is the untrimmed setting. After extraction the range is 0.5–0.6 of the schematic's (by the
hand formula above, the wiring's capacitance raises C on the integrating nodes), and cmp.trim_range misses at ss_cold
(datasheet).

**Cost.** Each integrating node carries about 20 fingers of trim gate, half of them on: about 9 fF, which slows the
integration and adds about 2 × 9 fF × VDD² ≈ 60 fJ a decision at most (hand analysis). The 12 trim inverters' leakage
is part of cmp.static_current (datasheet).

### The calibration the SAR logic runs

Each half's trim code (`tn5..tn0`, `tp5..tp0`; reset value 32) is set after reset and on request, nFET half first
(`sel = 1`), then the pFET half (`sel = 0`), with both inputs tied together. This cell's benches tie them at VDD/2
(the rows' condition). In the converter the DAC of issue 8 ties its two top plates through its calibration switch at
code 255, which puts both inputs at its hand-over level, 0.58 VDD on the schematic and 0.59 VDD after extraction
(calibration level, `blocks/dac/datasheet.md`: `make signoff BLOCK=dac`, nominal devices, CI corners): the level
where the halves hand over is the one to null their difference at, and the SAR's benches measure what the 0.08 VDD
costs against this cell's mid-rail figures:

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

A half takes 12 to 18 clocks (6 steps of 2 or 3 decisions; 12.0–12.1 on average over the draws, datasheet). Without
noise the search keeps the largest code whose tied-input decision is `outn`, so the residual Vos(code) lies in [0,
step): a bias of about half a step in each half, which nearly cancels in Vos,n − Vos,p, and a spread of step/√12. The
behavioural view runs the same procedure (`slope_pair/model/calibration.py`, with seeded comparator noise), and the
offset bench runs it on every Monte Carlo draw (next paragraph); the SAR logic of issue 9 must reach the code the model
reaches for the same offsets.

**What the rows measure.** The binding per-half rows keep measuring the untrimmed offset (code 32). The residual row
cmp.offset_sigma_diff measures, on the same draws, σ(res_n − res_p) after each half's calibration at the corner the
chip runs at. The budget (0.1667 LSB): quantisation of two halves with steps s, 2·s²/12, is kept to a quarter of the
variance (s ≤ 0.2 LSB, row cmp.trim_step); comparator noise at the calibration is voted down; the tie error cancels.

**Drift.** The trim is a capacitance ratio on nodes whose sensitivity follows gm/Id and the node capacitance, so a
code found at tt does not hold at the other corners: the trim's effect scales by about 0.72 (ss_cold) and 1.26
(ff_hot), the ratios of the trim bench's ranges to tt's on the schematic (datasheet), while the mismatch it cancels
does not. Reported beside the datasheet's rows (its "Drift" lines, the same 10 draws): a chip calibrated at tt and run
at ss_cold or ff_hot has σ(Vos,n − Vos,p) 0.097 / 0.049 LSB on the schematic and 0.146 / 0.077 LSB extracted. The
SAR logic must recalibrate when temperature or supply have moved (on request, issue 9).

**Planted faults.** `trim_missing` (layout): the pFET half's largest capacitor left out; LVS fails. `trim_stuck`
(schematic): bit 5 of both halves frozen (its two capacitors tied to fixed controls, as if the bit were stuck), so each
half can correct offsets of one sign only; the residual row fails. One half alone stuck is not a reliable fault: the
other half's residual is small and the stuck half corrects half of its chips, so σ lands near the limit, on either
side of it from one draw set to another.

## Energy: the pFET half stops after its decision (issue 7)

A pFET StrongARM resets with its drains (dp) at 0 and its tail switch off, so in reset the input pair discharges the
tail node to vcm + |Vth| and its channels collapse. At every evaluation the tail recharges ptail and re-inverts the
pair's channels, about Cox·A·(VDD − vcm − |Vth|) with A = 4 units of input gate: that is why the half cost far more at
low common mode. One-off runs of the schematic before the change (±1 mV, nominal devices, the three CI corners; not
in the repository) split the supply charge of one cycle into clk rise → done, done → clk fall and reset: most of it
flowed after the decision, and the most at 0.05 VDD and ff_hot.

After the decision the tail kept charging ptail and the pair's channels up to VDD until the clock fell, and at the
falling clock the tail (still on) and the dp resets (turning on) briefly conducted together. The decision needs none
of that charge: it is made long before ptail has risen to VDD. So the half now stops itself: `done` turns the
pFET tail off (`clkpt`), and two gate delays later resets the half (`clkpb`), with the tail already off (no crowbar).
The decision is kept by a latch in the output merge (`holdpb`, `holdnb`), set by either half's decision and cleared
by clk low. Turning the tail off without the early reset was tried first: the winning op node then rests at ptail's
level, halfway for the output inverter, which drew a static current until the clock fell, many times a decision's
energy. The nFET half is unchanged: it spends its energy on the precharge of its nodes, not after its decision; the
trim capacitors on its nodes and the latch's gates raised its energy a little.

The figures of record (datasheet, nominal devices, trim at code 32): cmp.energy_per_decision_p (≤ 1 pJ, the nFET
row's figure, the worst of the pFET half's grid points from 5 % to 50 % VDD) 657 / 441 / 990 fJ on the schematic at
tt / ss_cold / ff_hot, so the pFET half holds the row over its whole common-mode range there; after extraction
1281 / 989 / 1672 fJ, missed at tt and ff_hot (section "Layout", the extraction ratio). cmp.energy_per_decision (the
nFET half at mid-rail) 510 / 367 / 726 fJ on the schematic, 913 / 692 / 1232 fJ extracted.

## The extracted view's second methods (after issue 7)

Issue 7 ended blocked with four second methods failing on the extracted netlist. Each was a fault of the
measurement, not of the circuit, and each is now cured without a tolerance changed or a case dropped. The figures
in this list are from issue 7's `make signoff` (both views, CI corners; 30 draws a corner, the CI form then, for the
offset bench; nominal devices for the others):
- **Calibration residual sign** (ss_cold, one pFET draw at −0.275 mV): the draw's untrimmed offset is −5.80 mV,
  beyond the extracted trim's reach (5.61 mV to code 0 at ss_cold), so the search ends at code 0, the one code it
  never tries, with Vos(0) < 0. The check now accepts a negative residual at code 0 only where the trim really ran
  out: code 0 must have raised the half's offset by at least 0.75 of the trim bench's range to code 0 at that corner
  (that draw: 5.52 mV against 4.21 mV). A stuck or dead bit 5 raises it by nothing and still fails
  (`tests/test_comparator_schematic_fault.py` checks the trim_stuck fault both ways). Such draws are what row
  cmp.trim_range (range ≥ 4σ) is about, and it stays missed after extraction.
- **Trim superposition** (ss_cold, pFET): d_0 is 53 µV after extraction (the same in datasheet.md), below what
  superposition resolves, and the check refused itself. The specification asks a second method to catch a factor of 2
  on the reported figure, the largest step; the check now asks that every factor of 2 on one weight be either seen by
  the predictions or unable to move the largest step by a factor of 2 (on that run's weights d_0 × 2 takes it to 0.72
  of itself, d_0 / 2 to 1.14). A binary trim whose steps all equal 2 d_0 below the resolution still fails
  (tests/test_comparator_trim.py).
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
the extracted view. The pFET half's nominal offset there is −3.17 mV (datasheet, its second-method line; the layout's
asymmetry, section "Layout"), and
its threshold carries more than 0.1 mV of memory of the previous decision: after a warm-up at Vos + 0.1 mV (p) the
input at Vos − 0.1 mV decides n, as it must, but Vos + 0.1 mV then decides n again. The same at a 5 ns and a 25 ns
time step, so not numerical; it passed on one machine and failed on another, at the edge. A memory-aware second
method needs the threshold after each decision measured apart (two bisections a point), not done. Until then the
row cmp.offset_systematic stands **unverified** at extracted/ff_hot: its figure (0.41 LSB, datasheet) is recorded, and
the unmet list holds it with the disagreement (slope_pair.spec.mark_unverified; only a stretch row can stand so, and
only for the second methods `comparator_checks.VERIFIES` lists). The cure is the same as for the decision errors at
5–15 % VDD after extraction (cmp.decision_errors, extracted; datasheet): a mirror-symmetric pFET half.

## The window edges and the simulator's time step (after issue 7)

After issue 7 the window bench found the pFET half's upper edge ragged (at tt failing at points inside the true edge and
working again further out; likewise at ss_cold and ff_hot, and the nFET half's ramp at ss_cold), and the window test was
marked an expected failure. It was first put down to the output latch capturing a common-mode rise of op_p/op_n. The
waveforms of that run (issue 7's window bench at its 25 ns largest step) say otherwise: in a failing cycle at tt, after
one step the next point has outn high and holdnb low while op_p and op_n are both still at 0 and op_pb at VDD. Nothing
sets the latch: ngspice, allowed steps of up to 25 ns while the half integrates slowly near its edge, lands the output
latch (bistable while clk is high) in its other state, and the early reset makes that stick. The combinational merge
before issue 7 recovered at the next step.

Every comparator bench now runs with a largest time step of 5 ns (`NUMERICS` in `slope_pair/benches/comparator.py`).
At 5 ns both halves' windows are clean at every CI corner: nFET / pFET edge 0.2398 / 0.8711 (tt), 0.3195 / 0.7086
(ss_cold), 0.1805 / 0.9852 (ff_hot) VDD (`cm_window.md`: `python -m slope_pair.benches.comparator_window --write`,
nominal devices). A one-off run at 2 ns (NUMERICS edited for it) gave the same edges; at 10 ns and at 25 ns, and with
method=gear at 25 ns, the artifact remained. The true edges sit a little inside those before issue 7, as the trim
capacitors on the integrating nodes predict. The same step bound steadied the bisections at ff_hot (the nFET half's
nominal offsets come out flat over 0.50–0.85 VDD at 5 ns, where 25 ns scattered them), at the cost of a slower offset
draw.

A set condition that needs the other op node low (op_nb = NAND(op_n, NOT op_p)) was simulated and rejected. At 25 ns
it hid the artifact in the tt scan but not in the ramp or at ss_cold; at 2 ns it gave the same edge as the plain
circuit. It costs 8 devices and adds decision time and pFET-half energy, the latter where cmp.energy_per_decision_p
has 1 % of margin on the schematic (990 fJ at ff_hot, datasheet): it took that row over 1 pJ.

## Shrinking the pFET pair (issue 7)

The pFET pair's gate area sets its input capacitance (the DAC's top plate) and, with the early reset, most of its
remaining energy. Its floor is the binding row σ(Vos,p) < 3 mV (untrimmed). Hand analysis: with σVth =
10.89 mV·µm/√(WL) for pfet_01v8_lvt and k ≈ 0.5 a unit, the pair contributes σVth(unit) (four units); the latch
(MP3/MP4, σVth 5.45 mV each) adds σVth·√2/Av1, 0.8–1.1 mV for Av1 ≈ 7–10 (section "Hand analysis: offset"), most at
ff_hot, where |Vth,MP3| is smallest. Aiming at σ ≈ 2.2 mV (margin for the CI form's few draws and for extraction,
which raised the pFET half's σ to 1.89–2.07 mV with 35/1 units: datasheet_ci_corners_200_draws.md,
200 draws): σ_pair ≤ √(2.2² − 0.8²) = 2.05 mV, so a unit needs WL ≥ (10.89/2.05)² ≈ 28 µm², at the latch's smallest
share. Units went from 35/1 to 28/1 (−20 % gate area and input capacitance). With them σ(Vos,p) is 0.99–1.68 mV on the
schematic and 1.95–2.33 mV extracted (cmp.offset_sigma_p, datasheet, 10 draws a corner).

## DAC plan and the input capacitance (row cmp.input_capacitance)

The comparator's input on the DAC's top plate divides the DAC's output: Vdac = VDD·Σ b_i C_i / (C_total + C_p). The plan
the row is derived from (hand analysis before issue 8 designed the DAC): a binary array of 256
sky130_fd_pr__cap_mim_m3_1 units of 2 × 2 µm (the model's 2 fF/µm² gives about 8 fF a unit, σ = 0.47 %/2 = 0.24 % a
unit, mid-code DNL σ ≈ 16 × 0.24 % ≈ 0.04 LSB), C_total ≈ 2.05 pF, switching energy about 0.7·C_total·VDD² ≈ 4.6 pJ a
conversion (a 4+4 bridge or split-capacitor switching would save 2–4×, at a top-plate budget smaller in proportion). An
input range of at least 97 % of VDD needs C_p ≤ 3 % of C_total = 61 fF; the top-plate reset switch and routing take
about 11 fF, which leaves 50 fF for the comparator (both halves' input on that node, worst state). Today's pFET pair
alone (56 µm² of low-Vth gate a side, needed for the binding offset row) is several times that: measured 454 fF on the
schematic and 484 fF extracted in the worst state, the evaluating pFET half at 0.05 VDD (cmp.input_capacitance,
datasheet; nominal devices). The row stays on the unmet list; issue 8 built the same division on the sample-and-hold
side, so that the gain term cancels by construction and the input range no longer depends on C_p (blocks/dac/README.md,
"The input range by construction").

## Why the pFET half uses low-Vth devices (ss/−40 °C/1.62 V headroom)

The MSB split has the pFET half (sel=0) make every lower-half SAR decision, up to vcm = VDD/2 − 1 LSB. The first
design used pfet_01v8 everywhere and could not decide near mid-rail at ss/−40 °C/1.62 V within the 500 ns phase.
One-off dc sweeps of single devices (the kit's models, |Vds| = 0.4 V, the Vsg that gives 1 µA; their decks are not in
the repository) showed why, and the low-Vth devices' headroom; the figures of record are now the window edges of
`cm_window.md` (`python -m slope_pair.benches.comparator_window --write`, nominal devices, CI corners) and the decision
time over 5–95 % VDD (cmp.decision_time, datasheet).

A pFET-input StrongARM needs three things at every vcm it serves (5 % … 50 % VDD):

1. **The input pair conducts.** At vcm = VDD/2 the pair has Vsg ≈ VDD/2, 0.81 V at ss_cold. A pfet_01v8 pair
   needs more than that for a useful current at ss_cold: it is off. A pfet_01v8_lvt pair keeps drive there: the
   pFET half's window now reaches 0.71 VDD at ss_cold (`cm_window.md`), well past mid-rail.
2. **The pair stays saturated until the latch starts.** In the integration phase dp_p/dp_n rise from 0 until
   MP3/MP4 turn on, at dp ≈ |Vth,MP3| (op_p/op_n are still at 0). That phase gives the preamp gain,
   Av1 ≈ (gm/Id)_in·|Vth,MP3|. The pair is saturated only while dp < vcm + |Vth,in|, so it needs
   vcm + |Vth,in| > |Vth,MP3| down to the lowest vcm. With the low-Vth pair and a pfet_01v8 latch that fails at
   5 % VDD at ss_cold (a standard-Vt |Vth,MP3| is well above a low-Vt |Vth,in| plus 0.08 V). The pair is in triode
   before MP3/MP4 conduct, and the gain collapses. A one-off simulation of that mix (lvt 35/1 pair, pfet 2/1 latch)
   showed it: slow decisions at low common mode at ss_cold, even with a larger tail, and MP3's Vth sensitivity above
   one, so MP3/MP4's own mismatch, not the input pair, would have set the offset. MP3/MP4 therefore become
   pfet_01v8_lvt as well. Then |Vth,MP3| ≈ |Vth,in|, and the condition holds over the pFET half's range; at 5 % VDD
   it is at the edge, the pFET half's slow end.
3. **The latch regenerates.** The op nodes meet at a level where the pFET pair (MP3/MP4) and the nFET pair
   (MP5/MP6) both conduct. That needs about |Vth,MP3| + Vth,MP5 < VDD. With pfet_01v8 MP3/MP4 at ss_cold both pairs
   sat in weak inversion and op_p and op_n hung near the middle for tens of ns before they resolved (5 % VDD, the
   one-off runs). The low-Vth MP3/MP4 give the room.

The cost of the low-Vth latch: |Vth,MP3| is smaller, so the integration phase and Av1 are smaller, and the
latch's mismatch counts more. With the old 1/0.5 tail and lvt MP3/MP4 2/1 the latch took a large share of the pFET
half's offset at ff_hot (one-off sensitivity and Monte Carlo runs). Two changes:
- The tail drops to 0.42/1, the nFET half's size. The pair then runs at lower current and higher gm/Id, so Av1 grows
  and MP3's share falls.
- MP3/MP4 grow to 4/1 (σVth 5.45 mV instead of 7.7 mV, hand analysis).

An lvt 4/2 latch was tried and rejected: its larger, slower pFETs left the decision to MP5/MP6, whose mismatch then
set the offset. The decision is still fast at ss_cold, because the pair now has drive at every vcm (cmp.decision_time:
29 ns at ss_cold on the schematic, the worst over 5–95 % VDD; datasheet). The other latch and reset devices stay as
they were.

Leakage: in reset the low-Vth devices have no voltage across them. MP3/MP4 have source dp = 0, gate op = 0 and
drain op = 0. The dummies have all terminals at VDD. The input pair sits behind the off MPtail (pfet_01v8,
L = 1). The static current stays within cmp.static_current (datasheet: 2.3 nA at ff_hot).

## Hand analysis: offset (binding row "σ(Vos) < 3 mV per half"; target ≈ 2 mV for margin)

**Mismatch model (kit, `continuous/models_fet.spice`, `models_global.spice`).** Only a Vth shift (`delvto`) is
drawn, one AGAUSS per instance, divided by sqrt(l·w·mult). There is no β/mobility mismatch. mismatch_factor = 1
in tt_mm, ss_mm and ff_mm, so σVth is the same at every corner.
- nfet_01v8: σVth = 3.356 mV·µm / sqrt(WL) × (0.008·8/L + 0.992)(0.035·7/W + 0.965)(0.001·56/(WL) + 0.999).
  The factor is 1.10 at 4/1 and 1.08 at 5/1.
- pfet_01v8: σVth = 5.856 mV·µm / sqrt(WL), with no geometry factor.
- pfet_01v8_lvt: σVth = 10.89 mV·µm / sqrt(WL) (`sw_mm_vth0_sky130_fd_pr__pfet_01v8_lvt = 1.089e-02`). The
  model's geometry factor multiplies only the global (process) term, not the mismatch term.
  For the same σ, the low-Vth pFET needs (10.89/5.856)² = 3.46× the gate area of pfet_01v8. It got 35 µm² a unit
  (35/1) in the first low-Vth design and 28 µm² since issue 7, against 10 µm² before.

**Input-referred offset.** Vos = Σ k_i·ΔVth_i over every device of the differential structure, so
σ(Vos)² = Σ k_i²·σVth,i². k_i is the input-referred sensitivity of one device's Vth, estimated here in hand analysis
(one-off simulations of each device's sensitivity guided the sizing; their deck is not in the repository):
- Input units: k ≈ 0.5 each (two units a side), so the pair contributes σΔVth of one side against the other,
  σVth(unit)·sqrt(4)·0.5.
- The latch devices are divided by the preamp gain. For MN3/MN4, k = 1/Av1 with Av1 ≈ (gm/Id)₁·Vth,n. The classic
  estimate is (gm/Id ≈ 12–15 /V in moderate inversion) × 0.6 V ≈ 7–9. For the pFET half, the same estimate with the
  low-Vth latch (assuming |Vth,MP3| ≈ 0.33–0.4 V) gives Av1 ≈ (gm/Id ≈ 20–25 /V, near weak inversion at the small tail
  current) × 0.33–0.4 V ≈ 7–10; the smallest |Vth,MP3|, at ff_hot, gives the largest k.
- The second latch pair (MN5/MN6, MP5/MP6) is divided by both stage gains: negligible.
- The reset and precharge devices are off while the pair integrates; their share is left out of the hand analysis (the
  Monte Carlo holds every device).

Budget at the final sizes (σVth per device × k × sqrt(count)), hand analysis:

| device (nFET half) | σVth each | k each | contribution |
|---|---|---|---|
| input units MN1A/1B/2A/2B, n 5/1 (×4) | 1.62 mV | 0.5 | 1.62 mV |
| latch MN3/MN4, n 2/1 (×2) | 2.80 mV | 1/Av1 = 0.11–0.14 | 0.44–0.57 mV |
| latch MN5/MN6, p 1/0.5 (×2) | 8.28 mV | negligible | |
| precharge MN7–MN10, p 0.42/0.15 (×4) | 23.3 mV | not estimated | |
| **input units and first latch** | | | **1.68–1.72 mV** |

| device (pFET half) | σVth each | k each | contribution |
|---|---|---|---|
| input units MP1A/1B/2A/2B, lvt 28/1 (×4) | 2.06 mV | 0.5 | 2.06 mV |
| latch MP3/MP4, lvt 4/1 (×2) | 5.45 mV | 1/Av1 = 0.10–0.14 | 0.77–1.10 mV |
| latch MP5/MP6, n 1/0.5 (×2) | 7.15 mV | negligible | |
| reset MP7/MP8, n 0.42/0.15 (×2) | 55.5 mV | not estimated | |
| reset MP9/MP10, n 1/0.5 (×2) | 7.15 mV | not estimated | |
| **input units and first latch** | | | **2.20–2.34 mV** |

MN3's k follows the preamp gain: more overdrive, less gain. At mid-rail the nFET half's pair has less overdrive than
at 0.75 VDD, and so more gain and a smaller latch share.

## Monte Carlo results

The offset bench (`comparator_offset_tb.sch`, in `make signoff`): each draw's offset by bisection (a SAR in the bench,
one clock cycle a step), checked by fixed inputs and a ramp (module notes of `slope_pair/benches/comparator.py`).
σ(Vos) of the binding rows, the worse of their two common modes, mV (datasheet: 10 draws a corner, seed 20261216;
`datasheet_ci_corners_200_draws.md`: 200 draws, the design before issue 7 with 35/1 pFET units):

| half | corner | schematic, 10 draws | extracted, 10 draws | schematic, 200 draws (before issue 7) | extracted, 200 draws (before issue 7) |
|---|---|---|---|---|---|
| n | tt | 1.766 | 1.526 | 1.787 | 1.752 |
| n | ss_cold | 2.101 | 1.687 | 1.713 | 1.565 |
| n | ff_hot | 1.052 | 1.710 | 1.678 | 1.744 |
| p | tt | 1.677 | 1.954 | 1.877 | 1.978 |
| p | ss_cold | 1.416 | 2.325 | 1.764 | 1.887 |
| p | ff_hot | 0.989 | 1.968 | 1.768 | 2.065 |

Every case is below the 3 mV binding limit; the worst is 2.33 mV (pFET half, extracted, ss_cold). 10 draws give σ
to about ±22 % (1σ of the estimate, 1/√(2·10)), 200 draws to about ±5 %. Each corner draws its own chips (the offset
bench's seeds are per corner and job), so the 10-draw figures scatter from corner to corner as that estimate must
(the nFET half 1.05–2.10 mV on the schematic), where the 200-draw figures of the same half stay within 1.68–1.79 mV,
around the hand figure of 1.68–1.72 mV. The pFET half's 28/1 units have not been run at 200 draws. The mismatch model
has no β mismatch; with it, real silicon would be somewhat worse.

**Mid-scale DNL (cmp.offset_sigma_diff).** With the MSB-selected pair, the transfer curve steps by
Vos,n − Vos,p where the halves hand over (code 127/128). The two halves' devices are drawn independently, so the step
is sqrt(σn² + σp²) (LSB = VDD/256 = 7.03 / 6.33 / 7.73 mV at tt / ss_cold / ff_hot). Untrimmed it is 0.18–0.36 LSB
(datasheet, both views; 0.29–0.38 LSB in the 200-draw report before issue 7): about 1.1 LSB at 3σ. That misses the
stretch row cmp.offset_sigma_diff (≤ 0.167 LSB), which would need σ ≈ 0.8 mV per half (hand analysis): about 4.5× the
input gate area, or a trim. With each half's trim calibrated (section "Trim and calibration") the residual is
0.010–0.038 LSB (datasheet, the row's figure).

## Functional transient and decision range

The decision bench (`comparator_decision_tb.sch`, in `make signoff`; nominal devices): ±0.5 mV each side of vcm (1 mV
apart, both signs), over a grid of vcm from 5 % to 95 % VDD with the half the MSB selects, at the SAR's clock (500 ns
phases); the decision time runs from clk 50 % to done 50 %. Its figures of record (datasheet):

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| cmp.decision_errors, schematic / extracted | 0 / 4 | 0 / 2 | 0 / 6 |
| cmp.decision_time (worst over the grid), schematic / extracted | 21.5 / 35.7 ns | 29.5 / 57.2 ns | 17.8 / 23.6 ns |
| cmp.energy_per_decision (mid-rail), schematic / extracted | 510 / 913 fJ | 367 / 692 fJ | 726 / 1232 fJ |
| cmp.energy_per_decision_p (worst of 5–50 % VDD), schematic / extracted | 657 / 1281 fJ | 441 / 989 fJ | 990 / 1672 fJ |

The worst decision over 5–95 % is far inside the 250 ns of cmp.decision_time on both views. The first design
(pfet_01v8 input pair) did not decide near mid-rail at ss_cold within the 500 ns phase. Past the hand-over each half
keeps deciding down (nFET half) or up (pFET half) to its window edge (`cm_window.md`: the nFET half to 0.24 / 0.32 /
0.18 VDD, the pFET half to 0.87 / 0.71 / 0.99 VDD at tt / ss_cold / ff_hot; a half-LSB input within 500 ns), which is
the margin for the SAR's trials and for offsets. The extracted view's decision errors sit at 5–15 % VDD (section "The
extracted view's second methods"). While one half decides the other stays in reset (the clock gating of section
"Behaviour"), and the NAND merge never sets both outputs (a double output counts as a decision error).

The pFET half's energy grows towards low common mode, where its pair has the most overdrive (section "Energy: the
pFET half stops after its decision"). cmp.energy_per_decision (≤ 1 pJ, at mid-rail, where sel=1 and the nFET half
decides) holds on the schematic and misses after extraction at ff_hot; the lower-half trials cost up to
cmp.energy_per_decision_p's figure each, which the converter's energy budget must carry.

**Static current, clk = 0** (the static bench, `comparator_static_tb.sch`, in `make signoff`: operating point, both
sel, inputs at 0.5 VDD, gmin 1e-14 and a check at 1e-13; nominal devices; datasheet):

| corner | schematic | extracted |
|---|---|---|
| tt 27 °C 1.80 V | 9.9 pA | 10.9 pA |
| ss −40 °C 1.62 V | 2.3 pA | 3.3 pA |
| ff 85 °C 1.98 V | **2.34 nA** | **2.36 nA** |

The low-Vth devices have no voltage across them in reset (the headroom section's "Leakage"); the logic pFETs at
L = 0.2 keep ff_hot in the nA (section "Sizes"). ngspice's default gmin (1e-12 S) would add more than these currents at
ss_cold, so the bench runs at 1e-14. Gate leakage is not modelled (igcmod = 0), and nfet_01v8 has no GIDL.

## Layout

`layout/comparator_pair.tcl` (shared procedures in `../layout_lib.tcl`) draws the cell from the kit's device
generators and its own channel routing: rows of devices, met1 stubs to short met2 tracks in the channels between
rows, met3 risers between channels. The trim capacitors of 2 to 8 fingers at L = 0.15 are drawn as combs. Below
L = 0.26 the generator puts the gate contacts of alternate fingers at the top and bottom; the comb's met1 bars tie
them together. The generator centres a gate on the 10 nm grid, so it draws L = 0.185 (the pFET trim's bit 0) as
0.19; the library erases one 5 nm column of that gate's poly stripe (gate and necks, up to the contact pads)
after flattening, on the side away from the axis for a mirrored device, and LVS sees l = 0.185. Cell size
**47.77 x 70.38 um** (140 devices; the layout script's line in the layout step of `make signoff`).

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
  carry the same flip (ptail on the outer strips). A variant with MP1A/MP2A unflipped and MP2B/MP1B flipped coupled
  ptail to op_p several times more than to op_n, and its extracted pFET half had millivolts of offset at vcm 0.05 VDD
  (tt).
- **MPtail:** on the axis, its single-finger drain (ptail) would face MP4's dp_n strip and its source MP3's dp_p strip,
  and couple unequally; at the row's end it couples equally (dp_n-ptail 2.68 against dp_p-ptail 2.67 fF, op_n-ptail
  0.55 against op_p-ptail 0.55 fF: the coupling capacitors of the Magic C extraction in `make signoff`, its
  `comparator_pair.pex_c.spice`).
- **Differential pairs (dn, on, op, dp):** mirror-image track spans and mirrored risers. Where a pair's two
  tracks overlap, they lie between two supply shields (S a b S).
- **Clocks and tails (clkn, clkpb, ntail, ptail):** span symmetrically about the axis in the core channels. clkpt
  (MPtail's gate, one stub) does not: it is shielded from the op and dp tracks, and a symmetric span added clock
  load for no balance.
- **Result:** the capacitance on each pair's two nets in the same extraction, fF: dn 20.72 / 20.73 (dn_n / dn_p), on
  12.77 / 12.70 (on_n / on_p), dp 27.12 / 26.88 (dp_n / dp_p), op 14.68 / 15.00 (op_n / op_p): the sum of the
  netlist's capacitors on each net.

Open: the logic is not mirror-symmetric beyond the output cluster, so op_p couples more than op_n to
switching logic nets (the same extraction: done 0.23 / 0, clkpb 0.45 / 0.35, holdnb against holdpb 0.55 / 0.47 fF).
Making the op pair's couplings equal in the extracted netlist (diagnostic capacitors, a one-off run) took most of the
pFET half's offset at vcm 0.05 VDD (tt) away; the dp pair's couplings account for part of the rest.

Where the extracted/schematic ratio stands (row cmp.extraction_ratio, ≤ 1.5; datasheet): the decision time rose 1.3–1.9×
and the energy 1.7–2.2× after extraction (before issue 7: 2.1–3.6× and 2.4–2.7×, from the figures of
`datasheet_ci_corners_200_draws.md`). The extracted netlist with its wiring capacitance left out matched the schematic
(a one-off run), so the excess is wiring: the channel-routed logic nets' capacitance most of the added energy, the core
nets (dn, on, dp, op, tails) most of the added time. Reaching 1.5 needs standard-cell style logic (shared-poly gates,
li1 outputs, abutted gates) and about a third less core wiring; both are left open, and the row stays on the unmet list.

Sign-off (`make signoff`, `tests/test_signoff_comparator.py`): Magic drc(full) and the kit KLayout deck (feol,
beol, offgrid, floating_met) report 0; LVS (Magic extraction + netgen) matches uniquely with no property errors
and the 21 ports in order; each planted layout fault (a patch under `tests/patches/comparator/`, planted in a copy)
fails its gate for its cause: `missize_input` widens MN1A/MN1B/MN2A/MN2B by 0.5 um (netgen reports w 5.5 against
5); `short` is a met4 bar across the outp and outn risers (netgen names both); `open` cuts outp's stub short (netgen
names outp); `spacing` cuts a met1 spacing (met1.2 / m1.2 on both decks); `poly_spacing` puts a poly bar 0.17 um
beside MN3's gate (poly.2 on both decks, a FEOL rule); `offgrid` moves one met2 edge 1 nm off the grid in a copy of
the GDS (KLayout's m2_OFFGRID; Magic cannot draw below its 5 nm grid); `trim_missing` leaves out the pFET trim's
largest capacitor, MA5X (netgen: 133 devices against 134).
The schematic faults are patches (`tests/patches/comparator/schematic_*.patch`) that
`tests/test_comparator_schematic_fault.py` plants into a copy of `blocks/` and netlists from there:
`schematic_missize_input_pair` (input units at gate area / 16) must fail both binding offset rows; `schematic_trim_stuck`
ties bit 5 of both trims to VDD (the untrimmed rows are those of the good cell, but no half can raise its offset any
more) and must fail the residual row.

## Benches

The committed benches are `cace/templates/*.sch` (xschem, CACE placeholders), driven by CACE
(`cace/comparator_pair.yaml`) or by `slope_pair.benches.comparator` (`python -m slope_pair.benches.comparator
--help`). Each figure's second, independent method is listed in the top README (Benches) and in
`slope_pair/benches/comparator.py`.

Findings of the second methods (worth keeping in mind for the SAR; found by the benches' second methods in the
sign-off before issue 7, on the design without the trim):
- The threshold remembers the previous decision: at ff_hot a fixed input a few tens of µV from the bisection's offset
  decided the wrong way after an opposite decision at several grid points (schematic), so the fixed-input checks hold
  the offset -/+ 0.1 mV. The bisection's offset lies between the two histories' thresholds.
- The first decision after the operating point (a long idle) can sit more than 0.1 mV away from the clocked offset at
  ff_hot (nFET half, a few of the measurements): the SAR's MSB decision after an idle is such a decision.
- The energy of a decision grows with the clock period (the energy's second method runs at twice the period): by
  less than a percent at tt and ss_cold (the floating nFET tail recharges further during the longer reset), by a few
  percent at ff_hot, where the latched cell leaks through the longer evaluation.
- After clocking, the static current takes about a second to settle to its operating-point value at ss_cold: the
  clocked half's tail node re-settles through pA leakage. The static bench's second method therefore idles 1 s and
  averages the last 0.9 s (`STATIC` in `slope_pair/benches/comparator.py`).

The figures of record are those in `datasheet.md` (`make signoff`).
