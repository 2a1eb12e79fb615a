# Comparator halves: common-mode window (schematic, nominal devices)

Made by `python -m slope_pair.benches.comparator_window --write` (module `slope_pair/benches/comparator_window.py`, bench `cace/templates/comparator_window_tb.sch`; the method is in the module's docstring). Each half is forced by `sel` whatever the MSB. The clock is the SAR's: 500 ns reset, then 500 ns evaluate. The inputs are +-1/2 LSB apart (VDD/512), with alternating signs. A point *works* when four decisions in a row are right 1 ns before the clock falls. The *250 ns edge* also needs done within cmp.decision_time's 250 ns. The edge is the centre of the final bisection interval (0.16 % VDD). *works at* / *fails at* are its ends.

| corner | half | edge (VDD) | edge (V) | works at / fails at (VDD) | 250 ns edge (VDD) | ramp edge (VDD) | decision time at *works at* | time x2 every | past the edge | checks |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | n | **0.2398** | 0.432 | 0.2406 / 0.2391 | 0.2570 | 0.2408 | 491 ns | 32.7 mV | none 58 | 10 of 10 agree |
| tt | p | **0.8711** | 1.568 | 0.8703 / 0.8719 | 0.8492 | 0.8705 | 498 ns | 43.1 mV | none 42 | 10 of 10 agree |
| ss_cold | n | **0.3195** | 0.518 | 0.3203 / 0.3187 | 0.3352 | 0.3189 | 479 ns | 27.8 mV | none 68 | 10 of 10 agree |
| ss_cold | p | **0.7086** | 1.148 | 0.7078 / 0.7094 | 0.6852 | 0.7089 | 480 ns | 44.4 mV | none 64 | 10 of 10 agree |
| ff_hot | n | **0.1805** | 0.357 | 0.1812 / 0.1797 | 0.1992 | 0.1805 | 491 ns | 37.2 mV | none 48 | 10 of 10 agree |
| ff_hot | p | **0.9852** | 1.951 | 0.9844 / 0.9859 | 0.9633 | 0.9845 | 478 ns | 47.0 mV | none 22 | 10 of 10 agree |

*time x2 every*: near the edge the decision time doubles each time vcm moves this far towards the rail (a fit to the ramp's decisions above 100 ns). The tail current is in weak inversion there, so the edge moves by this step for each halving of the time allowed.

*past the edge* counts the failing cycles of the scan's failing points and the ramp's failing levels. `none`: outp = outn = 0 and done = 0 at the end of the high phase. The comparator never decided, so a SAR that forces a decision on a timeout sees both outputs low. `wrong`: the opposite output is high.

What the model needs: the nFET half decides right for vcm >= its edge, and the pFET half for vcm <= its edge. The scan (0.025 VDD steps from the strong rail) found every point between the strong rail and the edge working, and no point past the edge working again. Past the edge the outputs stay low (see *past the edge*).

Hand check: with the tail near the rail, the input pair's |Vgs| at the edge is about vcm (nFET half) or VDD - vcm (pFET half):

| corner | nFET half: vcm at edge | pFET half: VDD - vcm at edge |
|---|---|---|
| tt | 0.432 V | 0.232 V |
| ss_cold | 0.518 V | 0.472 V |
| ff_hot | 0.357 V | 0.029 V |

At the edge the pair is in weak inversion (|Vgs| near or below its threshold), which is why the decision time grows exponentially there (*time x2 every*).

A flipped MSB select (upper half decided by the pFET half, lower half by the nFET half) gives no decision only past an edge: tt: vcm < 0.240 VDD or vcm > 0.871 VDD; ss_cold: vcm < 0.320 VDD or vcm > 0.709 VDD; ff_hot: vcm < 0.180 VDD or vcm > 0.985 VDD.

Second method (each edge, all in `checks`): one continuous transient ramps vcm 0.25 % VDD every two cycles, from 2 % inside the inner edge to 2 % outside the outer one. Its waveform is read in Python (vcm at each clock rise, outputs and done crossings). The ramp's edge must be within 0.005 VDD of the bisection's. Every ramp level 0.01 VDD or more inside must work, and every level as far outside must fail. There must be a single edge in both the scan and the ramp.

## Large differential: the stronger input decides

In a SAR's early steps the inputs are far apart (the held input on one side, a DAC level up to VDD/2 away on the other), and their mean says little. The behavioural model's rule: the nFET half decides iff max(inp, inn) >= its edge E (the table above), the pFET half iff min(inp, inn) <= E; otherwise no decision. Each point runs like a window point (warm-up, then four judged cycles) with the inputs swapped every cycle, so the strong input is on inp in two judged cycles and on inn in the other two. *inside* / *outside*: the strong input 0.01 VDD inside or outside E; *rail* / *mid*: the weak input at the rail that starves the half, or halfway between it and the strong input; *control*: both inputs well inside the window. A point with an input outside the rails is not run (*skipped*).

| corner | half | E (VDD) | point | strong / weak (VDD) | strong on inp | strong on inn | verdict | slowest decision | rule | follows |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | n | 0.2398 | inside_rail | 0.2498 / 0.0000 | right 2 | right 2 | decides | 343 ns | decides | yes |
| tt | n | 0.2398 | inside_mid | 0.2498 / 0.1249 | right 2 | right 2 | decides | 347 ns | decides | yes |
| tt | n | 0.2398 | outside_rail | 0.2298 / 0.0000 | none 2 | none 2 | none | - | none | yes |
| tt | n | 0.2398 | outside_mid | 0.2298 / 0.1149 | none 2 | none 2 | none | - | none | yes |
| tt | n | 0.2398 | control | 0.9000 / 0.5000 | right 2 | right 2 | decides | 3 ns | decides | yes |
| tt | p | 0.8711 | inside_rail | 0.8611 / 1.0000 | right 2 | right 2 | decides | 345 ns | decides | yes |
| tt | p | 0.8711 | inside_mid | 0.8611 / 0.9305 | right 2 | right 2 | decides | 347 ns | decides | yes |
| tt | p | 0.8711 | outside_rail | 0.8811 / 1.0000 | none 2 | none 2 | none | - | none | yes |
| tt | p | 0.8711 | outside_mid | 0.8811 / 0.9405 | none 2 | none 2 | none | - | none | yes |
| tt | p | 0.8711 | control | 0.1000 / 0.5000 | right 2 | right 2 | decides | 8 ns | decides | yes |
| ss_cold | n | 0.3195 | inside_rail | 0.3295 / 0.0000 | right 2 | right 2 | decides | 324 ns | decides | yes |
| ss_cold | n | 0.3195 | inside_mid | 0.3295 / 0.1648 | right 2 | right 2 | decides | 324 ns | decides | yes |
| ss_cold | n | 0.3195 | outside_rail | 0.3095 / 0.0000 | none 2 | none 2 | none | - | none | yes |
| ss_cold | n | 0.3195 | outside_mid | 0.3095 / 0.1548 | none 2 | none 2 | none | - | none | yes |
| ss_cold | n | 0.3195 | control | 0.9000 / 0.5000 | right 2 | right 2 | decides | 4 ns | decides | yes |
| ss_cold | p | 0.7086 | inside_rail | 0.6986 / 1.0000 | right 2 | right 2 | decides | 334 ns | decides | yes |
| ss_cold | p | 0.7086 | inside_mid | 0.6986 / 0.8493 | right 2 | right 2 | decides | 334 ns | decides | yes |
| ss_cold | p | 0.7086 | outside_rail | 0.7186 / 1.0000 | none 2 | none 2 | none | - | none | yes |
| ss_cold | p | 0.7086 | outside_mid | 0.7186 / 0.8593 | none 2 | none 2 | none | - | none | yes |
| ss_cold | p | 0.7086 | control | 0.1000 / 0.5000 | right 2 | right 2 | decides | 13 ns | decides | yes |
| ff_hot | n | 0.1805 | inside_rail | 0.1905 / 0.0000 | right 2 | right 2 | decides | 353 ns | decides | yes |
| ff_hot | n | 0.1805 | inside_mid | 0.1905 / 0.0952 | right 2 | right 2 | decides | 352 ns | decides | yes |
| ff_hot | n | 0.1805 | outside_rail | 0.1705 / 0.0000 | none 2 | none 2 | none | - | none | yes |
| ff_hot | n | 0.1805 | outside_mid | 0.1705 / 0.0852 | none 2 | none 2 | none | - | none | yes |
| ff_hot | n | 0.1805 | control | 0.9000 / 0.5000 | right 2 | right 2 | decides | 3 ns | decides | yes |
| ff_hot | p | 0.9852 | inside_rail | 0.9752 / 1.0000 | right 2 | right 2 | decides | 349 ns | decides | yes |
| ff_hot | p | 0.9852 | inside_mid | 0.9752 / 0.9876 | right 2 | right 2 | decides | 356 ns | decides | yes |
| ff_hot | p | 0.9852 | outside_rail | 0.9952 / 1.0000 | none 2 | none 2 | none | - | none | yes |
| ff_hot | p | 0.9852 | outside_mid | 0.9952 / 0.9976 | none 2 | none 2 | none | - | none | yes |
| ff_hot | p | 0.9852 | control | 0.1000 / 0.5000 | right 2 | right 2 | decides | 7 ns | decides | yes |

Every point run follows the rule (the report is not written otherwise). The vcm rule of the window table (decide iff (inp + inn) / 2 is inside the window) would have got 11 of these 30 points wrong. Moving the weak input from the rail to halfway changed the slowest decision by at most 7 ns, as expected when the weak input's transistor carries a negligible share of the tail current. The judged cycles of the points that do not decide: none 48 (no output high: the SAR logic's timeout forces the bit).

Run time: 181 s wall for the 6 runs (6 at a time, one ngspice thread each), 1016 s of ngspice in all.

```yaml
# fractions of VDD; vin = 1/2 LSB; edge: decided right within the 500 ns step; edge_250ns: and in 250 ns
cm_window:
  tt:
    n: {edge: 0.23984, works_at: 0.24063, fails_at: 0.23906, edge_250ns: 0.25703,
      ramp_edge: 0.24079, time_doubling: 0.01816, failure: none}
    p: {edge: 0.87109, works_at: 0.87031, fails_at: 0.87187, edge_250ns: 0.84922,
      ramp_edge: 0.87048, time_doubling: 0.02393, failure: none}
  ss_cold:
    n: {edge: 0.31953, works_at: 0.32031, fails_at: 0.31875, edge_250ns: 0.33516,
      ramp_edge: 0.31891, time_doubling: 0.01716, failure: none}
    p: {edge: 0.70859, works_at: 0.70781, fails_at: 0.70937, edge_250ns: 0.68516,
      ramp_edge: 0.70894, time_doubling: 0.0274, failure: none}
  ff_hot:
    n: {edge: 0.18047, works_at: 0.18125, fails_at: 0.17969, edge_250ns: 0.19922,
      ramp_edge: 0.18048, time_doubling: 0.01877, failure: none}
    p: {edge: 0.98516, works_at: 0.98438, fails_at: 0.98594, edge_250ns: 0.96328,
      ramp_edge: 0.98455, time_doubling: 0.02373, failure: none}
# large differential: strong / weak inputs (fractions of VDD), the strong one 0.01 VDD inside or outside
# the edge above; verdict: decides (every judged cycle right), none (no output high in any), skipped
# (an input outside the rails) or the outcome counts; rule: what rule_decides predicts; t_max_ns: the slowest
# decision
cm_window_large_differential:
  margin: 0.01
  corners:
    tt:
      n:
        inside_rail: {strong: 0.24984, weak: 0.0, verdict: decides, rule: decides, matches: true, t_max_ns: 343.4}
        inside_mid: {strong: 0.24984, weak: 0.12492, verdict: decides, rule: decides, matches: true, t_max_ns: 347.2}
        outside_rail: {strong: 0.22984, weak: 0.0, verdict: none, rule: none, matches: true}
        outside_mid: {strong: 0.22984, weak: 0.11492, verdict: none, rule: none, matches: true}
        control: {strong: 0.9, weak: 0.5, verdict: decides, rule: decides, matches: true, t_max_ns: 3.3}
      p:
        inside_rail: {strong: 0.86109, weak: 1.0, verdict: decides, rule: decides, matches: true, t_max_ns: 344.7}
        inside_mid: {strong: 0.86109, weak: 0.93055, verdict: decides, rule: decides, matches: true, t_max_ns: 346.7}
        outside_rail: {strong: 0.88109, weak: 1.0, verdict: none, rule: none, matches: true}
        outside_mid: {strong: 0.88109, weak: 0.94055, verdict: none, rule: none, matches: true}
        control: {strong: 0.1, weak: 0.5, verdict: decides, rule: decides, matches: true, t_max_ns: 8.1}
    ss_cold:
      n:
        inside_rail: {strong: 0.32953, weak: 0.0, verdict: decides, rule: decides, matches: true, t_max_ns: 324.1}
        inside_mid: {strong: 0.32953, weak: 0.16477, verdict: decides, rule: decides, matches: true, t_max_ns: 324.1}
        outside_rail: {strong: 0.30953, weak: 0.0, verdict: none, rule: none, matches: true}
        outside_mid: {strong: 0.30953, weak: 0.15477, verdict: none, rule: none, matches: true}
        control: {strong: 0.9, weak: 0.5, verdict: decides, rule: decides, matches: true, t_max_ns: 4.2}
      p:
        inside_rail: {strong: 0.69859, weak: 1.0, verdict: decides, rule: decides, matches: true, t_max_ns: 333.9}
        inside_mid: {strong: 0.69859, weak: 0.8493, verdict: decides, rule: decides, matches: true, t_max_ns: 333.9}
        outside_rail: {strong: 0.71859, weak: 1.0, verdict: none, rule: none, matches: true}
        outside_mid: {strong: 0.71859, weak: 0.8593, verdict: none, rule: none, matches: true}
        control: {strong: 0.1, weak: 0.5, verdict: decides, rule: decides, matches: true, t_max_ns: 12.6}
    ff_hot:
      n:
        inside_rail: {strong: 0.19047, weak: 0.0, verdict: decides, rule: decides, matches: true, t_max_ns: 352.8}
        inside_mid: {strong: 0.19047, weak: 0.09523, verdict: decides, rule: decides, matches: true, t_max_ns: 352.1}
        outside_rail: {strong: 0.17047, weak: 0.0, verdict: none, rule: none, matches: true}
        outside_mid: {strong: 0.17047, weak: 0.08523, verdict: none, rule: none, matches: true}
        control: {strong: 0.9, weak: 0.5, verdict: decides, rule: decides, matches: true, t_max_ns: 2.8}
      p:
        inside_rail: {strong: 0.97516, weak: 1.0, verdict: decides, rule: decides, matches: true, t_max_ns: 348.7}
        inside_mid: {strong: 0.97516, weak: 0.98758, verdict: decides, rule: decides, matches: true, t_max_ns: 355.8}
        outside_rail: {strong: 0.99516, weak: 1.0, verdict: none, rule: none, matches: true}
        outside_mid: {strong: 0.99516, weak: 0.99758, verdict: none, rule: none, matches: true}
        control: {strong: 0.1, weak: 0.5, verdict: decides, rule: decides, matches: true, t_max_ns: 7.4}
```
