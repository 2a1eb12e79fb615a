# comparator_pair — rail-to-rail clocked comparator (nFET + pFET StrongARM halves)

After Kelly's dissertation, section 6.4.4 (Fig. 6.9): two clocked comparators, one with an nFET input pair and
one with a pFET input pair. The SAR's MSB (`sel`) picks which one decides. The half that is not selected stays in
reset and draws no current. The decisions of both halves are merged into `outp`/`outn`, and `done` is the OR of the two.

## Files

| file | what |
|---|---|
| `xschem/comparator_pair.sch/.sym` | top cell: clock gating, the two halves, output merge, `done` |
| `xschem/comparator_n.sch/.sym` | nFET-input StrongARM half |
| `xschem/comparator_p.sch/.sym` | pFET-input StrongARM half |
| `../cells/xschem/sp_inv, sp_nand2, sp_nor2 (.sch/.sym)` | our own static gates (pins A, B, Y, VDD, VSS) |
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

Subcells: `comparator_n VDD VSS inp inn clkn on_p on_n`, `comparator_p VDD VSS inp inn clkpb op_p op_n`,
`sp_inv A Y VDD VSS`, `sp_nand2 A B Y VDD VSS`, `sp_nor2 A B Y VDD VSS`.

## Behaviour

| clk | sel | nFET half | pFET half | outp / outn / done |
|---|---|---|---|---|
| 0 | x | reset: on_p = on_n = dn_p = dn_n = VDD, tail off | reset: op_p = op_n = dp_p = dp_n = 0, tail off | 0 / 0 / 0 |
| 1 | 1 | evaluates: on_p falls if inp > inn | held in reset (clkpb = 1) | 1/0/1 if inp > inn, 0/1/1 if inp < inn |
| 1 | 0 | held in reset (clkn = 0) | evaluates: op_n rises if inp > inn | 1/0/1 if inp > inn, 0/1/1 if inp < inn |

Clock gating: `selb = NOT sel`, `clknb = NAND(clk, sel)`, `clkn = NOT clknb` (= clk AND sel),
`clkpb = NAND(clk, selb)`. Merge: `outp = NAND(on_p, op_nb)` with `op_nb = NOT op_n`,
`outn = NAND(on_n, op_pb)`, `doneb = NOR(outp, outn)`, `done = NOT doneb`.
Timing: clk low resets both halves (the outputs return to 0 within about 1 ns). After clk rises, `done` rises once
the selected half has regenerated. `outp`/`outn` are valid when `done` is high and stay valid until clk falls.
`sel` must only change while clk is low. The loser output stays below 50 mV during regeneration (the NAND merge
gives no glitch that sets both outputs).

## Node and instance names (layout / LVS)

Nets (kept from the draft): top level `on_p on_n op_p op_n clkn clknb clkpb selb op_nb op_pb doneb`. Inside
`comparator_n` (instance `Xn`): `dn_p dn_n ntail`. Inside `comparator_p` (instance `Xp`): `dp_p dp_n ptail`.
Flattened, these are `Xn/dn_p` etc. The gate internals use `nab` (series node of the nand2/nor2 stack).

Top-level instances: `XIselb XNclkn XIclkn XNclkp Xn Xp XIopn XIopp XNoutp XNoutn XNdone XIdone`.

Input pairs are two parallel units a side, for an ABBA common-centroid row with a dummy at each end:
`MND1 | MN1A MN2B MN1B MN2A` … (any ABBA order of A-units MN1A/MN1B and B-units MN2A/MN2B) `| MND2`.

| half | unit instances (netlist `X` prefix) | gate | drain | source | bulk | dummies |
|---|---|---|---|---|---|---|
| n | XMN1A, XMN1B | inp | dn_p | ntail | VSS | XMND1, XMND2: D=G=S=B=VSS |
| n | XMN2A, XMN2B | inn | dn_n | ntail | VSS | (same W/L as a unit) |
| p | XMP1A, XMP1B | inp | dp_p | ptail | VDD | XMPD1, XMPD2: D=G=S=B=VDD |
| p | XMP2A, XMP2B | inn | dp_n | ptail | VDD | (same W/L as a unit) |

## Sizes (W/L in µm, nf=1, mult=1 everywhere)

| device | nFET half (`comparator_n`) | pFET half (`comparator_p`) |
|---|---|---|
| input units ×4 + 2 dummies | MN1A/1B/2A/2B, MND1/2: nfet_01v8 5/1 (10 µm² a side) | MP1A/1B/2A/2B, MPD1/2: pfet_01v8 10/1 (20 µm² a side) |
| tail | MNtail nfet 0.42/1 | MPtail pfet 1/0.5 |
| cross-coupled, same type as the input | MN3/MN4 nfet 2/1 | MP3/MP4 pfet 2/1 |
| cross-coupled, other type | MN5/MN6 pfet 1/0.5 | MP5/MP6 nfet 1/0.5 |
| reset of outputs | MN7/MN8 pfet 0.42/0.15 | MP7/MP8 nfet 0.42/0.15 |
| reset of middle nodes | MN9/MN10 pfet 0.42/0.15 | MP9/MP10 nfet 1/0.5 |

Gates: sp_inv P 0.84/0.2, N 0.42/0.15. sp_nand2 P 0.84/0.2 (×2), N 0.84/0.15 (series ×2). sp_nor2 P 1/0.2
(series ×2), N 0.42/0.15 (×2). The pFETs use L = 0.2, not 0.15. In this model set an off pfet_01v8 at L=0.15 leaks
52 nA/µm at ff/85 °C. At L=0.18 it leaks 2.5 nA/µm, at L=0.2 0.13 nA/µm. With L=0.15 the cell drew 0.22–0.26 µA
in reset at ff/85 °C; with L=0.2 it draws 1.1–1.3 nA.

Why these sizes: the nFET tail is small (0.42/1). That keeps the input pair near weak inversion (high gm/Id, so
more preamp gain before the latch) at the cost of a few ns. MN3/MN4 and MP3/MP4 are L=1 to cut their mismatch.
MP9/MP10 were 0.42/0.15 in the draft. At that size they gave about 2 mV of the pFET half's offset: σVth = 56 mV,
k = 0.027, because their release on the falling clkpb edge races the weak pFET pair. At 1/0.5 they add 0.2 mV.

## Hand analysis: offset (binding row "σ(Vos) < 3 mV per half"; target ≈ 2 mV for margin)

**Mismatch model (kit, `continuous/models_fet.spice`, `models_global.spice`).** Only a Vth shift (`delvto`) is
drawn, one AGAUSS per instance, divided by sqrt(l·w·mult). There is no β/mobility mismatch. mismatch_factor = 1
in tt_mm, ss_mm and ff_mm, so σVth is the same at every corner.
- nfet_01v8: σVth = 3.356 mV·µm / sqrt(WL) × (0.008·8/L + 0.992)(0.035·7/W + 0.965)(0.001·56/(WL) + 0.999).
  The factor is 1.10 at 4/1 and 1.02 at 5/1.
- pfet_01v8: σVth = 5.856 mV·µm / sqrt(WL), with no geometry factor.
- Own Monte Carlo (tt_mm, 200 draws, seed 11, BSIM `vth` of single devices at op):

  | device | predicted σVth | MC σVth | MC σΔVth (pair) |
  |---|---|---|---|
  | nfet 4/1 | 1.843 mV | 1.848 mV | 2.72 mV |
  | nfet 2/2 | 1.895 mV | 1.899 mV | 2.58 mV |
  | pfet 4/1 | 2.928 mV | 2.780 mV | 3.84 mV |
  | pfet 2/2 | 2.928 mV | 2.873 mV | 4.04 mV |

  200 draws give about ±5 % on σ, so both slopes are confirmed: 3.356 mV·µm (× geometry factor) for nFET,
  5.856 mV·µm for pFET.

**Input-referred offset.** Vos = Σ k_i·ΔVth_i over every device of the differential structure, so
σ(Vos)² = Σ k_i²·σVth,i². k_i is the input-referred sensitivity of one device's Vth. It comes from a deterministic
simulation: a 10 mV source in series with that device's gate, and the trip point found by bisection.
- Input units: k ≈ 0.5 each (two units a side), so the pair contributes σΔVth of one side against the other,
  σVth(unit)·sqrt(4)·0.5.
- The latch devices are divided by the preamp gain. For MN3/MN4, k = 1/Av1 with Av1 ≈ (gm/Id)₁·Vth,n. The
  classic estimate is (gm/Id ≈ 12–15 /V in moderate inversion) × 0.6 V ≈ 7–9. Simulated: Av1 = 1/0.138 = 7.2 at
  tt and 1/0.109 = 9 at ss. For the pFET half, MP3/MP4 have k = 0.093 at tt (Av1 ≈ 11) and 0.046 at ss.
- The second latch pair (MN5/MN6, MP5/MP6) is divided by both stage gains: k < 0.02, negligible.

Budget at the final sizes (σVth per device × k × sqrt(count)). `hand.py` holds the same arithmetic.

| device (nFET half, vcm = 0.75 VDD, tt) | σVth each | k each | contribution |
|---|---|---|---|
| input units MN1A/1B/2A/2B, n 5/1 (×4) | 1.62 mV | 0.513 | 1.67 mV |
| latch MN3/MN4, n 2/1 (×2) | 2.80 mV | 0.138 | 0.55 mV |
| latch MN5/MN6, p 1/0.5 (×2) | 8.28 mV | 0.004 | 0.05 mV |
| precharge MN7–MN10, p 0.42/0.15 (×4) | 23.3 mV | ≤ 0.002 | 0.06 mV |
| **total** | | | **1.76 mV** |

| device (pFET half, vcm = 0.25 VDD, tt) | σVth each | k each | contribution |
|---|---|---|---|
| input units MP1A/1B/2A/2B, p 10/1 (×4) | 1.85 mV | 0.486 | 1.80 mV |
| latch MP3/MP4, p 2/1 (×2) | 4.14 mV | 0.093 | 0.55 mV |
| latch MP5/MP6, n 1/0.5 (×2) | 7.15 mV | 0.011 | 0.11 mV |
| reset MP7/MP8, n 0.42/0.15 (×2) | 55.5 mV | 0.001 | 0.10 mV |
| reset MP9/MP10, n 1/0.5 (×2) | 7.15 mV | 0.019 | 0.19 mV |
| **total** | | | **1.90 mV** |

Across corners the input pair's k stays 0.47–0.52. The latch k follows the preamp gain: at vcm = 0.75 VDD, MN3 is
0.108 at ss and 0.172 at ff; at mid-rail it drops to 0.04–0.05, because there is less overdrive and so more gain.
For MP3 (vcm = 0.25 VDD) k is 0.045 at ss and 0.131 at ff. The hand totals therefore move only between 1.69 and
2.06 mV. Before the sensitivities were known, the first sizing (draft-like latch and reset devices) predicted
1.8 mV (n) and 2.1 mV (p) from the input pairs alone. The first MC gave 2.57 / 3.63 mV. The sensitivity runs
showed that MN3/MN4 (too little preamp gain) and the minimum-size MP9/MP10 were the culprits, and those were fixed.

## Monte Carlo results (30 samples, setseed 1, bisection on inp−inn over ±20 mV, 11 steps → 0.02 mV)

The decision is read from the sign of on_n−on_p (n half) or op_n−op_p (p half) at the end of the clk-high time.
Every run uses the same seed, so the n and p numbers come from the same 30 "chips".

| half | vcm | corner | hand σ (k·σVth) | MC mean | MC σ | MC min / max |
|---|---|---|---|---|---|---|
| n | 0.75 VDD | tt 27 °C 1.80 V | 1.76 mV | −0.10 mV | **1.77 mV** | −4.44 / 2.98 |
| n | 0.75 VDD | ss −40 °C 1.62 V | 1.74 mV | −0.07 mV | **1.70 mV** | −4.19 / 2.88 |
| n | 0.75 VDD | ff 85 °C 1.98 V | 1.83 mV | −0.08 mV | **1.92 mV** | −4.76 / 3.41 |
| n | 0.50 VDD | tt | 1.69 mV | 0.02 mV | **1.60 mV** | −3.74 / 2.78 |
| n | 0.50 VDD | ss | 1.71 mV | 0.04 mV | **1.58 mV** | −3.62 / 2.76 |
| n | 0.50 VDD | ff | 1.71 mV | 0.08 mV | **1.64 mV** | −3.86 / 3.06 |
| p | 0.25 VDD | tt | 1.90 mV | −0.14 mV | **2.26 mV** | −4.19 / 4.46 |
| p | 0.25 VDD | ss | 1.78 mV | −0.14 mV | **2.14 mV** | −4.33 / 4.52 |
| p | 0.25 VDD | ff | 2.06 mV | −0.26 mV | **2.40 mV** | −3.70 / 4.25 |
| p | 0.50 VDD | tt (200 ns window) | – | −0.16 mV | **2.09 mV** | −4.03 / 4.23 |
| p | 0.50 VDD | ss | – | – | **no decision** (see limitation) | – |
| p | 0.50 VDD | ff | 1.82 mV | −0.19 mV | **2.09 mV** | −3.56 / 3.82 |

The pFET rows are 15–19 % above the hand value at every corner. That comes from the draw, not the model: the 30
draws of seed 1 happen to give the pFET input pair a sample σ of 2.05 mV against the expected 1.85 mV. This was
checked by printing the units' BSIM vth for the same seed (the MC Vos correlates with the pair's ΔVth at
|r| = 0.95). For the nFET pair the sample σ is 1.55 mV against 1.64 mV expected. The tt n/p rows at 0.75/0.25 VDD
and ss p were rerun on the final netlist (logic pFETs at L=0.2); the results moved by less than 0.01 mV.

30 samples give σ to about ±13 % (1σ of the estimate). Every corner is below 3 mV with margin: the worst is
2.40 mV (pFET half, ff). The mismatch model has no β mismatch; with it, real silicon would be somewhat worse.

**Mid-scale DNL.** With the MSB-selected pair, the transfer curve steps by Vos,n − Vos,p where the halves hand
over (code 127/128). Treat the halves as independent: σ(Vos,n − Vos,p) = sqrt(1.60² + 2.09²) ≈ 2.6 mV (tt).
LSB = VDD/256 = 7.0 mV at 1.8 V and 6.3 mV at 1.62 V. So σ(DNL at mid-scale) ≈ 0.37 LSB, and 3σ ≈ 1.1 LSB.
|DNL| stays below 1 LSB with about 99 % probability (no missing code at mid-scale). The same-draw MC at mid-rail gives σ(Vos,n − Vos,p) = 2.39 mV = 0.34 LSB (tt), worst sample 0.65 LSB, and
2.42 mV = 0.31 LSB (ff). At ss the pFET half does not decide at mid-rail (next section), so there is no hand-over
step to speak of there.

## Functional transient (tt/27 °C/1.8 V, plus ss/−40 °C/1.62 V and ff/85 °C/1.98 V)

Each test applies ±1 mV differential at vcm = 5, 25, 50, 75, 95 % of VDD, using the half the MSB would select
(n for vcm ≥ VDD/2, p below). Decision time is clk 50 % → done 50 %.

| corner | half | vcm (% VDD) | ±1 mV result | decision time |
|---|---|---|---|---|
| tt | n | 50 / 75 / 95 | correct | 5.6 / 5.3 / 7.0 ns |
| tt | p | 5 / 25 | correct | 13.2 / 10.5 ns |
| ss | n | 50 / 75 / 95 | correct | 9.4 / 6.9 / 9.7 ns |
| ss | p | 5 / 25 | correct | 33.8 / 27.9 ns |
| ff | n | 50 / 75 / 95 | correct | 4.0 / 4.2 / 5.5 ns |
| ff | p | 5 / 25 | correct | 8.1 / 6.2 ns |

Decision time versus vcm near the hand-over (range bench: clk high 500 ns, ±1 mV):

| corner | nFET half at 0.25 / 0.30 / 0.35 / 0.40 / 0.45 / 0.50 VDD | pFET half at 0.25 / 0.30 / 0.35 / 0.40 / 0.45 / 0.50 / 0.55 VDD |
|---|---|---|
| tt | 217 / 37 / 14 / 8.6 / 6.5 / 5.6 ns | 10.5 / 10.8 / 12.4 / 17 / 34 / 96 / 388 ns |
| ss | none / none / 101 / 26 / 13 / 9.4 ns | 28 / 43 / 115 / 460 ns / **none / none** / none |
| ff | 33 / 12 / 7.1 / 5.3 / 4.4 / 4.0 ns | 6.2 / 6.1 / 6.2 / 6.8 / 8.4 / 12.3 / 23.7 ns |

The selected half decided correctly in every case. The unselected half stayed in reset: with sel=1, op_p/op_n
stayed below 2 mV; with sel=0, on_p/on_n stayed at VDD. Charge from VDD per decision, reset recharge included,
is 0.2–0.5 pC (0.4–0.9 pJ).

**Static current, clk = 0** (.op, gmin = 1e-15 / 1e-18 / 1e-21, both sel, vcm = 5/50/95 %):

| corner | sel = 0 | sel = 1 |
|---|---|---|
| tt 27 °C 1.80 V | 4.1–4.3 pA | 4.6–4.9 pA |
| ss −40 °C 1.62 V | 46–76 pA (0.5–56 pA at gmin 1e-15; set by the solver's floor, not physics) | 46–76 pA |
| ff 85 °C 1.98 V | 1.13–1.14 nA | 1.29–1.30 nA |

Results at gmin 1e-18 and 1e-21 agree to 4 digits (1e-15 as well, except at ss, where everything is under 0.1 nA).
Before the logic pFETs were moved to L=0.2, ff drew 221–258 nA.
Gate leakage is not modelled (igcmod = 0), and nfet_01v8 has no GIDL.

## Known limitation: the pFET half cannot reach mid-rail at ss/−40 °C/1.62 V (topology/device issue — reported)

The MSB split assumes the pFET half works for every vcm below VDD/2. With pfet_01v8, the input pair needs
Vsg ≈ 1.05 V (tt), 1.17 V (ss/−40 °C) and 0.94 V (ff/85 °C) for 1 µA at W=4 L=1. At VDD/2 that leaves no overdrive at ss: the pFET half
decides ±1 mV in 115 ns at 0.35 VDD and 460 ns at 0.40 VDD, and not at all (in 500 ns) at 0.45 and 0.50 VDD.
At tt it needs 96 ns at 0.50 VDD, against 10 ns at 0.25 VDD. At ff it is fast everywhere (12 ns at 0.50 VDD).
In an 8-bit SAR the lower-half trials reach VDD/2 − 1 LSB, so at ss/−40 °C/1.62 V codes of roughly 0.42–0.5 VDD
cannot be converted (the comparator never signals `done` in time).
The nFET half covers mid-rail at every corner (it works down to about 0.35 VDD at ss). The gap is therefore
0.42–0.5 VDD at ss/cold/1.62 V.

Options for the lead; none is applied here:
1. pfet_01v8_lvt input pair (and dummies) in the pFET half. Its mismatch is 10.89 mV·µm, so for the same σ it needs
   about 3.5× the gate area. A quick check with 2×(12/2) lvt units a side (48 µm² a side; hand σVth(side) = 10.89/sqrt(48) = 1.57 mV, so
σ(Vos) ≈ 2.3–2.4 mV with the latch terms; not MC'd) decided ±1 mV at every vcm from 0.25 to 0.55 VDD at ss
(27 ns at 0.5 VDD) and at ff (7.9 ns). That costs about 2.4× the pFET input area of the present design
(4 units of 24 µm² plus 2 dummies). The layout then needs the LVT implant on the pFET input row.
2. Move the hand-over point: let a second SAR bit pick the half (nFET half above 3/8 VDD). At ss the p half then
   needs vcm ≤ 0.375 VDD (≈ 0.25 µs decision) and the n half needs ≥ 0.375 VDD (≈ 50 ns). This changes the sel logic.
3. Accept a restricted supply/temperature range, or slow decisions near mid-rail (tt: 96 ns at 0.5 VDD).

## Verification decks

Scratch benches live in the circuit run folder (build/runs/circuit/, not committed): `bench.py` (MC bisection),
`sens.py` (sensitivities), `func.py`, `range.py`, `static.py`, `hand.py`, and `gen_sch.py`. `gen_sch.py`
regenerates these .sch/.sym files from a sizes JSON and is the quickest way to resize.
