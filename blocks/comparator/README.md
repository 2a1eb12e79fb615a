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
| `cm_window.md` | each half's common-mode window with `sel` forced, per CI corner, and the stronger-input rule at large differentials (`python -m slope_pair.benches.comparator_window --write`; bench template `cace/templates/comparator_window_tb.sch`) |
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

## Sizes (W/L in µm; nf=1 except the pFET input units, nf=4; mult=1 everywhere)

| device | nFET half (`comparator_n`) | pFET half (`comparator_p`) |
|---|---|---|
| input units ×4 + 2 dummies | MN1A/1B/2A/2B, MND1/2: nfet_01v8 5/1 (10 µm² a side) | MP1A/1B/2A/2B, MPD1/2: **pfet_01v8_lvt 35/1, nf=4** (8.75 µm fingers; 70 µm² a side) |
| tail | MNtail nfet 0.42/1 | MPtail pfet 0.42/1 |
| cross-coupled, same type as the input | MN3/MN4 nfet 2/1 | MP3/MP4 **pfet_01v8_lvt 4/1** |
| cross-coupled, other type | MN5/MN6 pfet 1/0.5 | MP5/MP6 nfet 1/0.5 |
| reset of outputs | MN7/MN8 pfet 0.42/0.15 | MP7/MP8 nfet 0.42/0.15 |
| reset of middle nodes | MN9/MN10 pfet 0.42/0.15 | MP9/MP10 nfet 1/0.5 |

Gates: sp_inv P 0.84/0.2, N 0.42/0.15. sp_nand2 P 0.84/0.2 (×2), N 0.84/0.15 (series ×2). sp_nor2 P 1/0.2
(series ×2), N 0.42/0.15 (×2). The pFETs use L = 0.2, not 0.15. In this model set an off pfet_01v8 at L=0.15 leaks
52 nA/µm at ff/85 °C. At L=0.18 it leaks 2.5 nA/µm, at L=0.2 0.13 nA/µm. With L=0.15 the cell drew 0.22–0.26 µA
in reset at ff/85 °C; with L=0.2 it draws about 1.2 nA.

Why these sizes: the nFET tail is small (0.42/1). That keeps the input pair near weak inversion (high gm/Id, so
more preamp gain before the latch) at the cost of a few ns; the pFET tail is now the same size for the same
reason (next section). MN3/MN4 are L=1 to cut their mismatch. MP9/MP10 were 0.42/0.15 in the draft. At that
size they gave about 2 mV of the pFET half's offset: σVth = 56 mV, k = 0.027, because their release on the
falling clkpb edge races the pFET pair. At 1/0.5 they add 0.2 mV or less.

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
   Av1 ≈ (gm/Id)_in·|Vth,MP3|. The pair is saturated only while dp < vcm + |Vth,in|, so we need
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
generators and its own channel routing: rows of devices with tap strips, met1 stubs to met2 tracks (one a net),
met3 risers. Cell size **43.46 x 60.02 um**.

Floor plan, chosen for the systematic offset (row `cmp.offset_systematic`), which follows any imbalance of the
load on the integrating nodes (dn, dp) and the latch nodes (on, op), scaled by the input pair's overdrive:
- One symmetry axis for both halves: the left side carries on_p, op_n, dn_p, dp_n, op_nb, outp, the right side
  their mirror nets; the output logic is mirrored left/right.
- Input rows: ABBA common centroid with a dummy at each end (n row `MND1 MN1A MN2A MN2B MN1B MND2`, units
  flipped so every drain has the same neighbours; p row all `pfet_01v8_lvt`, 35/1 in 4 fingers).
- Every differential pair runs on two adjacent met2 tracks between two supply shield tracks, with equal spans;
  clocks, tails and supplies span symmetrically about the axis; pair risers are mirrored.
- The one piece of balancing metal: the stub of the pair net on the track nearer the devices runs on over its
  partner's track (no via), so both stubs have equal length.
- Device subcells are flattened into the top cell before saving: Magic 8.3's ext2spice gave the first instance of
  each repeated device subcell the whole net's junction area (dp_p 15.0 vs dp_n 21.5 um^2 before; 11.31/11.31
  after), an extraction error larger than the routing's.

After C extraction the nominal offset stays within 0.41 mV over 5 %..95 % of VDD at the three CI corners (it was
beyond 8 mV before this floor plan). Per pair, the total extracted load now differs by at most 0.2 fF
(on 32.4/32.4 fF, dn 17.4/17.5, op 41.2/41.2, dp 30.8/31.2). The price: shields and mirrored spans add load, so
decisions are slower and cost more energy after extraction (see `datasheet.md`).

Sign-off (`make signoff`, `tests/test_signoff_comparator.py`): Magic drc(full) and the kit KLayout deck (feol,
beol, offgrid, floating_met) report 0; LVS (Magic extraction + netgen) matches uniquely with no property errors
and the ports in order; each planted fault of `block.yaml` fails its gate for its cause: `missize_input` widens
MN1A/MN1B/MN2A/MN2B by 0.5 um (netgen reports w 5.5 against 5); `short` bridges outp and outn (netgen names both);
`open` leaves out outp's stub (netgen names outp); `spacing` cuts a met1 spacing (met1.2 / m1.2 on both decks);
`poly_spacing` puts a poly bar 0.17 um beside MN3's gate (poly.2 on both decks, a FEOL rule); `offgrid` moves one
met2 edge 1 nm off the grid in the GDS (KLayout's m2_OFFGRID; Magic cannot draw below its 5 nm grid). The schematic
fault `missize_input_pair` edits a copy of the xschem schematics (input units at gate area / 16) and must fail both
offset rows.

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
