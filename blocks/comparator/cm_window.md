# Comparator halves: common-mode window (schematic, nominal devices)

Made by `python -m slope_pair.benches.comparator_window --write` (module `slope_pair/benches/comparator_window.py`, bench `cace/templates/comparator_window_tb.sch`; the method is in the module's docstring). Each half is forced by `sel` whatever the MSB. The clock is the SAR's: 500 ns reset, then 500 ns evaluate. The inputs are +-1/2 LSB apart (VDD/512), with alternating signs. A point *works* when four decisions in a row are right 1 ns before the clock falls. The *250 ns edge* also needs done within cmp.decision_time's 250 ns. The edge is the centre of the final bisection interval (0.16 % VDD). *works at* / *fails at* are its ends.

| corner | half | edge (VDD) | edge (V) | works at / fails at (VDD) | 250 ns edge (VDD) | ramp edge (VDD) | decision time at *works at* | time x2 every | past the edge | checks |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | n | **0.2289** | 0.412 | 0.2297 / 0.2281 | 0.2445 | 0.2283 | 486 ns | 30.3 mV | none 56 | 10 of 10 agree |
| tt | p | **0.8820** | 1.588 | 0.8812 / 0.8828 | 0.8617 | 0.8805 | 497 ns | 40.5 mV | none 38 | 10 of 10 agree |
| ss_cold | n | **0.3086** | 0.500 | 0.3094 / 0.3078 | 0.3227 | 0.3089 | 469 ns | 26.5 mV | none 70 | 10 of 10 agree |
| ss_cold | p | **0.7195** | 1.166 | 0.7188 / 0.7203 | 0.6977 | 0.7189 | 477 ns | 41.2 mV | none 66 | 10 of 10 agree |
| ff_hot | n | **0.1695** | 0.336 | 0.1703 / 0.1688 | 0.1867 | 0.1705 | 479 ns | 35.2 mV | none 46 | 10 of 10 agree |
| ff_hot | p | **0.9961** | 1.972 | 0.9953 / 0.9969 | 0.9758 | 0.9970 | 476 ns | 44.6 mV | none 20 | 10 of 10 agree |

*time x2 every*: near the edge the decision time doubles each time vcm moves this far towards the rail (a fit to the ramp's decisions above 100 ns). The tail current is in weak inversion there, so the edge moves by this step for each halving of the time allowed.

*past the edge* counts the failing cycles of the scan's failing points and the ramp's failing levels. `none`: outp = outn = 0 and done = 0 at the end of the high phase. The comparator never decided, so a SAR that forces a decision on a timeout sees both outputs low. `wrong`: the opposite output is high.

What the model needs: the nFET half decides right for vcm >= its edge, and the pFET half for vcm <= its edge. The scan (0.025 VDD steps from the strong rail) found every point between the strong rail and the edge working, and no point past the edge working again. Past the edge the outputs stay low (see *past the edge*).

Hand check (README, headroom): with the tail near the rail, the input pair's |Vgs| at the edge is about vcm (nFET half) or VDD - vcm (pFET half):

| corner | nFET half: vcm at edge | pFET half: VDD - vcm at edge | pFET lvt 35/1 Vsg for 1 uA (README) | difference |
|---|---|---|---|---|
| tt | 0.412 V | 0.212 V | 0.40 V | -0.188 V |
| ss_cold | 0.500 V | 0.454 V | 0.62 V | -0.166 V |
| ff_hot | 0.336 V | 0.008 V | 0.20 V | -0.192 V |

The pFET half still decides at a |Vsg| below its pair's 1 uA figure: a 1/2 LSB decision within 500 ns does not need 1 uA. At the edge the pair is in weak inversion, which is why the decision time grows exponentially there (*time x2 every*).

A flipped MSB select (upper half decided by the pFET half, lower half by the nFET half) gives no decision only past an edge: tt: vcm < 0.229 VDD or vcm > 0.882 VDD; ss_cold: vcm < 0.309 VDD or vcm > 0.720 VDD; ff_hot: vcm < 0.170 VDD or vcm > 0.996 VDD.

Second method (each edge, all in `checks`): one continuous transient ramps vcm 0.25 % VDD every two cycles, from 2 % inside the inner edge to 2 % outside the outer one. Its waveform is read in Python (vcm at each clock rise, outputs and done crossings). The ramp's edge must be within 0.005 VDD of the bisection's. Every ramp level 0.01 VDD or more inside must work, and every level as far outside must fail. There must be a single edge in both the scan and the ramp.

## Large differential: the stronger input decides

In a SAR's early steps the inputs are far apart (the held input on one side, a DAC level up to VDD/2 away on the other), and their mean says little. The behavioural model's rule: the nFET half decides iff max(inp, inn) >= its edge E (the table above), the pFET half iff min(inp, inn) <= E; otherwise no decision. Each point runs like a window point (warm-up, then four judged cycles) with the inputs swapped every cycle, so the strong input is on inp in two judged cycles and on inn in the other two. *inside* / *outside*: the strong input 0.01 VDD inside or outside E; *rail* / *mid*: the weak input at the rail that starves the half, or halfway between it and the strong input; *control*: both inputs well inside the window. A point with an input outside the rails is not run (*skipped*).

| corner | half | E (VDD) | point | strong / weak (VDD) | strong on inp | strong on inn | verdict | slowest decision | rule | follows |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | n | 0.2289 | inside_rail | 0.2389 / 0.0000 | right 2 | right 2 | decides | 349 ns | decides | yes |
| tt | n | 0.2289 | inside_mid | 0.2389 / 0.1195 | right 2 | right 2 | decides | 349 ns | decides | yes |
| tt | n | 0.2289 | outside_rail | 0.2189 / 0.0000 | none 2 | none 2 | none | - | none | yes |
| tt | n | 0.2289 | outside_mid | 0.2189 / 0.1095 | none 2 | none 2 | none | - | none | yes |
| tt | n | 0.2289 | control | 0.9000 / 0.5000 | right 2 | right 2 | decides | 3 ns | decides | yes |
| tt | p | 0.8820 | inside_rail | 0.8720 / 1.0000 | right 2 | right 2 | decides | 343 ns | decides | yes |
| tt | p | 0.8820 | inside_mid | 0.8720 / 0.9360 | right 2 | right 2 | decides | 345 ns | decides | yes |
| tt | p | 0.8820 | outside_rail | 0.8920 / 1.0000 | none 2 | none 2 | none | - | none | yes |
| tt | p | 0.8820 | outside_mid | 0.8920 / 0.9460 | none 2 | none 2 | none | - | none | yes |
| tt | p | 0.8820 | control | 0.1000 / 0.5000 | right 2 | right 2 | decides | 8 ns | decides | yes |
| ss_cold | n | 0.3086 | inside_rail | 0.3186 / 0.0000 | right 2 | right 2 | decides | 328 ns | decides | yes |
| ss_cold | n | 0.3086 | inside_mid | 0.3186 / 0.1593 | right 2 | right 2 | decides | 328 ns | decides | yes |
| ss_cold | n | 0.3086 | outside_rail | 0.2986 / 0.0000 | none 2 | none 2 | none | - | none | yes |
| ss_cold | n | 0.3086 | outside_mid | 0.2986 / 0.1493 | none 2 | none 2 | none | - | none | yes |
| ss_cold | n | 0.3086 | control | 0.9000 / 0.5000 | right 2 | right 2 | decides | 4 ns | decides | yes |
| ss_cold | p | 0.7195 | inside_rail | 0.7095 / 1.0000 | right 2 | right 2 | decides | 330 ns | decides | yes |
| ss_cold | p | 0.7195 | inside_mid | 0.7095 / 0.8548 | right 2 | right 2 | decides | 330 ns | decides | yes |
| ss_cold | p | 0.7195 | outside_rail | 0.7295 / 1.0000 | none 2 | none 2 | none | - | none | yes |
| ss_cold | p | 0.7195 | outside_mid | 0.7295 / 0.8648 | none 2 | none 2 | none | - | none | yes |
| ss_cold | p | 0.7195 | control | 0.1000 / 0.5000 | right 2 | right 2 | decides | 12 ns | decides | yes |
| ff_hot | n | 0.1695 | inside_rail | 0.1795 / 0.0000 | right 2 | right 2 | decides | 348 ns | decides | yes |
| ff_hot | n | 0.1695 | inside_mid | 0.1795 / 0.0898 | right 2 | right 2 | decides | 347 ns | decides | yes |
| ff_hot | n | 0.1695 | outside_rail | 0.1595 / 0.0000 | none 2 | none 2 | none | - | none | yes |
| ff_hot | n | 0.1695 | outside_mid | 0.1595 / 0.0798 | none 2 | none 2 | none | - | none | yes |
| ff_hot | n | 0.1695 | control | 0.9000 / 0.5000 | right 2 | right 2 | decides | 2 ns | decides | yes |
| ff_hot | p | 0.9961 | inside_rail | 0.9861 / 1.0000 | right 2 | right 2 | decides | 349 ns | decides | yes |
| ff_hot | p | 0.9961 | inside_mid | 0.9861 / 0.9930 | right 2 | right 2 | decides | 353 ns | decides | yes |
| ff_hot | p | 0.9961 | outside_rail | 1.0061 / 1.0000 | - | - | skipped | - | none | - |
| ff_hot | p | 0.9961 | outside_mid | 1.0061 / 1.0030 | - | - | skipped | - | none | - |
| ff_hot | p | 0.9961 | control | 0.1000 / 0.5000 | right 2 | right 2 | decides | 7 ns | decides | yes |

Every point run follows the rule (the report is not written otherwise). The vcm rule of the window table (decide iff (inp + inn) / 2 is inside the window) would have got 10 of these 28 points wrong. Moving the weak input from the rail to halfway changed the slowest decision by at most 4 ns, as expected when the weak input's transistor carries a negligible share of the tail current. The judged cycles of the points that do not decide: none 40 (no output high: the SAR logic's timeout forces the bit).

Run time: 102 s wall for the 6 runs (2 at a time, one ngspice thread each), 196 s of ngspice in all.

```yaml
# fractions of VDD; vin = 1/2 LSB; edge: decided right within the 500 ns step; edge_250ns: and in 250 ns
cm_window:
  tt:
    n: {edge: 0.22891, works_at: 0.22969, fails_at: 0.22812, edge_250ns: 0.24453,
      ramp_edge: 0.22829, time_doubling: 0.01682, failure: none}
    p: {edge: 0.88203, works_at: 0.88125, fails_at: 0.88281, edge_250ns: 0.86172,
      ramp_edge: 0.88046, time_doubling: 0.02248, failure: none}
  ss_cold:
    n: {edge: 0.30859, works_at: 0.30938, fails_at: 0.30781, edge_250ns: 0.32266,
      ramp_edge: 0.30891, time_doubling: 0.01634, failure: none}
    p: {edge: 0.71953, works_at: 0.71875, fails_at: 0.72031, edge_250ns: 0.69766,
      ramp_edge: 0.71892, time_doubling: 0.02543, failure: none}
  ff_hot:
    n: {edge: 0.16953, works_at: 0.17031, fails_at: 0.16875, edge_250ns: 0.18672,
      ramp_edge: 0.17048, time_doubling: 0.01777, failure: none}
    p: {edge: 0.99609, works_at: 0.99531, fails_at: 0.99687, edge_250ns: 0.97578,
      ramp_edge: 0.99705, time_doubling: 0.02251, failure: none}
# large differential: strong / weak inputs (fractions of VDD), the strong one 0.01 VDD inside or outside
# the edge above; verdict: decides (every judged cycle right), none (no output high in any), skipped
# (an input outside the rails) or the outcome counts; rule: what rule_decides predicts; t_max_ns: the slowest
# decision
cm_window_large_differential:
  margin: 0.01
  corners:
    tt:
      n:
        inside_rail: {strong: 0.23891, weak: 0.0, verdict: decides, rule: decides, matches: true, t_max_ns: 349.1}
        inside_mid: {strong: 0.23891, weak: 0.11945, verdict: decides, rule: decides, matches: true, t_max_ns: 349.2}
        outside_rail: {strong: 0.21891, weak: 0.0, verdict: none, rule: none, matches: true}
        outside_mid: {strong: 0.21891, weak: 0.10945, verdict: none, rule: none, matches: true}
        control: {strong: 0.9, weak: 0.5, verdict: decides, rule: decides, matches: true, t_max_ns: 2.8}
      p:
        inside_rail: {strong: 0.87203, weak: 1.0, verdict: decides, rule: decides, matches: true, t_max_ns: 343.0}
        inside_mid: {strong: 0.87203, weak: 0.93602, verdict: decides, rule: decides, matches: true, t_max_ns: 344.9}
        outside_rail: {strong: 0.89203, weak: 1.0, verdict: none, rule: none, matches: true}
        outside_mid: {strong: 0.89203, weak: 0.94602, verdict: none, rule: none, matches: true}
        control: {strong: 0.1, weak: 0.5, verdict: decides, rule: decides, matches: true, t_max_ns: 7.7}
    ss_cold:
      n:
        inside_rail: {strong: 0.31859, weak: 0.0, verdict: decides, rule: decides, matches: true, t_max_ns: 327.9}
        inside_mid: {strong: 0.31859, weak: 0.1593, verdict: decides, rule: decides, matches: true, t_max_ns: 328.0}
        outside_rail: {strong: 0.29859, weak: 0.0, verdict: none, rule: none, matches: true}
        outside_mid: {strong: 0.29859, weak: 0.1493, verdict: none, rule: none, matches: true}
        control: {strong: 0.9, weak: 0.5, verdict: decides, rule: decides, matches: true, t_max_ns: 3.6}
      p:
        inside_rail: {strong: 0.70953, weak: 1.0, verdict: decides, rule: decides, matches: true, t_max_ns: 329.7}
        inside_mid: {strong: 0.70953, weak: 0.85477, verdict: decides, rule: decides, matches: true, t_max_ns: 329.8}
        outside_rail: {strong: 0.72953, weak: 1.0, verdict: none, rule: none, matches: true}
        outside_mid: {strong: 0.72953, weak: 0.86477, verdict: none, rule: none, matches: true}
        control: {strong: 0.1, weak: 0.5, verdict: decides, rule: decides, matches: true, t_max_ns: 11.5}
    ff_hot:
      n:
        inside_rail: {strong: 0.17953, weak: 0.0, verdict: decides, rule: decides, matches: true, t_max_ns: 347.6}
        inside_mid: {strong: 0.17953, weak: 0.08977, verdict: decides, rule: decides, matches: true, t_max_ns: 347.3}
        outside_rail: {strong: 0.15953, weak: 0.0, verdict: none, rule: none, matches: true}
        outside_mid: {strong: 0.15953, weak: 0.07977, verdict: none, rule: none, matches: true}
        control: {strong: 0.9, weak: 0.5, verdict: decides, rule: decides, matches: true, t_max_ns: 2.4}
      p:
        inside_rail: {strong: 0.98609, weak: 1.0, verdict: decides, rule: decides, matches: true, t_max_ns: 349.4}
        inside_mid: {strong: 0.98609, weak: 0.99305, verdict: decides, rule: decides, matches: true, t_max_ns: 353.1}
        outside_rail: {strong: 1.00609, weak: 1.0, verdict: skipped, rule: none}
        outside_mid: {strong: 1.00609, weak: 1.00305, verdict: skipped, rule: none}
        control: {strong: 0.1, weak: 0.5, verdict: decides, rule: decides, matches: true, t_max_ns: 7.4}
```
