# slope-pair

An event-driven converter block for wearable sensor chips on SKY130 (1.8 V devices): the asynchronous extrema
converter of Kelly's dissertation in integrated form: an 8-bit SAR ADC with a rail-to-rail pair of clocked
comparators, a TDC, a gain-cell buffer, and a Python behavioural view kept in agreement with the transistors.

On a fresh machine (the project's machine image: ngspice, xschem, Magic, netgen, KLayout on PATH, sky130A in
`$PDK_ROOT`):

    make setup signoff          # set up, then sign off the default block (the comparator pair): benches, layout, DRC, LVS, extraction, benches again, datasheet
    make test                   # the test suite; CI (.ci/run) runs exactly this, then prints the unmet list

Set-up needs `python3 -m venv` (Debian: python3-venv) and the Python package index (PyPI) for the pinned packages of
`requirements.txt`. For development, `make test-fast` runs the quick subset (every test but those marked `slow`,
which run ngspice, CACE, Magic, KLayout or netgen): about 5 s; `make test` stays what CI runs.

`make signoff` writes `blocks/<block>/datasheet.md` and `blocks/<block>/layout.png`; everything else it builds
(netlists, GDS, extraction, logs, waveforms, results) goes under `build/`, which git ignores.

## What is signed off so far

| block | schematic | layout | DRC (Magic full + KLayout FEOL/BEOL/off-grid) | LVS (pins, sizes) | benches after extraction |
|---|---|---|---|---|---|
| comparator pair (`blocks/comparator`) | yes | yes (script) | 0 / 0 | match | yes, at the CI corners |
| DAC and sample-and-hold (`blocks/dac`) | yes | yes (script) | 0 / 0 | match | yes, at the CI corners |
| behavioural model (`slope_pair/model`) | Python view, tested (below) | | | | |
| SAR logic (`blocks/sar_logic`) | Verilog RTL, 10^4 cases against the model | macro through the OpenROAD flow (sky130hd cells by reference) | 0 / 0 | match (kit cell SPICE) | STA at the CI corners, the routed netlist against the model, static current in SPICE |
| converter assembled (`blocks/sar`) | yes: top cell, the logic as a symbol (RTL under d_cosim to simulate, the routed netlist for LVS) | later issue (`sar.layout`) | | | the 24-input table on the extracted comparator and DAC (the logic its RTL) |
| TDC, buffer | later issues | | | | |

The figures per corner, before and after extraction, are in [blocks/comparator/datasheet.md](blocks/comparator/datasheet.md)
(CI form, 10 draws a corner), [blocks/sar_logic/datasheet.md](blocks/sar_logic/datasheet.md) (`make signoff
BLOCK=sar_logic`), [datasheet_ci_corners_200_draws.md](blocks/comparator/datasheet_ci_corners_200_draws.md)
(`make signoff-long`; from before issue 7's trim, not yet rerun), [blocks/dac/datasheet.md](blocks/dac/datasheet.md)
(`make signoff BLOCK=dac`, 30 draws a corner) and [blocks/sar/datasheet.md](blocks/sar/datasheet.md) (`make signoff
BLOCK=sar`: the converter's 24-input table at the CI corners on both views). `make signoff-full` (45 corners) has not
been run yet.

## Design decisions

- **The DAC and the held input share their division (issue 8, `blocks/dac/README.md`).** The comparator pair's
  input capacitance (130–490 fF a side, state-dependent) divides any top-plate DAC output by g = C_total / (C_total +
  C_p) ≈ 0.85; compared with a held copy of vin, that gain would leave 85 % of VDD, below the binding 90 %. So the
  hold is a second, equal MIM array sampled through its bottom plate with both top plates reset to VDD: the
  comparator sees vdac′ = VDD − g·VDD·code/256 and vhold′ = VDD − g·vin, one g on both nodes, and the code edges sit
  at k·VDD/256 whatever C_p (even a nonlinear one). Bottom-plate sampling always inverts (any such array gives
  V_reset − g·vin), so the comparator's common mode falls as the input rises.
- **Which half works where.** The specification's rule, read for the voltages the comparator compares: the nFET half makes
  the MSB decision (at 0.58 VDD, the hand-over level), and the MSB then selects the nFET half for the upper half of
  the comparator's input voltages and the pFET half for the lower half. With the inversion that is sel = NOT MSB in
  terms of the code: input codes below 128 put the comparator's inputs high (nFET half), codes from 128 put them low
  (pFET half). Each half thus always works inside its measured window (`blocks/comparator/cm_window.md`), which is
  the point of the thesis's pair (section 6.4.4). The SAR logic (issue 9) carries sel = NOT MSB and runs the trim
  calibration at the hand-over level, 0.58 VDD (the DAC's tie at code 255), as the behavioural view does; the
  comparator's own benches calibrate at mid-rail (their rows' condition), and what the 0.08 VDD between the two costs
  is for the SAR's benches to measure.

- **The SAR logic is clocked and paced by the comparator (issue 9, `blocks/sar_logic/README.md`).** A 20 MHz step
  clock that runs only while the logic asks for it (`clk_req`) counts the DAC's settling (5 cycles, the settling row's
  250 ns) and a bounded timeout (15 cycles); each step ends when the comparator's synchronised `done` rises. A
  standard-cell delay line would move by about 3x over the corners and escape static timing; the counted delays are
  exact and signed off by STA at every corner. Every output to the analog side is a flop's output. The skip, the
  select rule (sel = 1 for the MSB, then NOT code[7]) and the calibration are those of the behavioural view, bit for
  bit on 10^4 seeded cases.

- **The converter assembled, and the kickback that mis-coded it (issue 15, `blocks/sar/README.md`).** The three blocks
  in one top cell, converting at transistor level with the logic's RTL inside ngspice (d_cosim + Icarus). The first
  assembly decided wrongly by up to 0.45 LSB: at each comparator clock the selected half's input pair pulls a
  common-mode charge (20-70 mV) from both floating top plates, and the two plates answered through different source
  impedances (the DAC's through its bit drivers, code dependent, the hold's through one pull-down), so the common kick
  became a differential error while the comparator integrated. Equal capacitance is not enough; the cure is equal,
  code-independent source impedance in the DAC: balanced, binary-scaled drivers on bits 5..7 (`sp_drv`) and the hold's
  pull-down in nine fingers of the drivers' nFET (blocks/dac/README.md, "Kickback"). After it the worst
  wrong-decision margin is 0.04-0.06 LSB on both views (the offset the calibration leaves), against 0.25-0.45 before.

## The spec table and the unmet list

`spec/spec.yaml` is the one table of limits, corners and deliverables; every row of the specification is in it, with the
specification's words printed beside its limit. `slope_pair.spec.Spec.check` is the one checker every gate uses. Each limit
states its sense: `below` is strict (3.000 mV fails "below 3 mV"; datasheets print `< 3 mV`), `at_most`, `at_least`
and `within` are inclusive; NaN, infinity, a string or a missing figure never passes. A row is **binding** (the
specification's six) or **stretch**; a stretch row's limit is derived once from the hand analysis in its `derivation`.
A limit never changes: `tests/test_spec.py` holds every row's sense and figure, written out literally (not read from the table), and checks the
figure itself and one floating-point step to either side of it, so a limit moved by any amount fails. There is no
revision mechanism and no waiver: the table refuses `unmet:`, `revised:` or a limit without its sense.

The **unmet list** (`make unmet`, printed at the end of every CI run and in each datasheet) holds:
- rows measured and missing their limit, with the corner and view;
- rows not measured at a corner and view the table holds them to, with what they need that is not built
  (`needs:`, deliverable ids);
- every deliverable of the specification not built (`deliverables:` in the table: each cell, view, planted fault and mutant,
  for every block). A deliverable leaves the list only by naming the test (`file::function`) that proves it, and a
  test fails when a named test does not exist.

Gating (`Spec.gates`): every binding row that misses fails the tests and the sign-off. Stretch rows are measured and
printed and gate nothing. Release rule (`spec.check_release`, tested): no release while the list holds any row or
deliverable; the only row that may stand at a release carries `out_of_reach:` with a written analysis, three or more
recorded attempts with their figures, and its best figure, which must itself miss (the table refuses less). A
`release:` named in the table while the list blocks it fails `make unmet`, and so CI.

Corners: CI holds `tt` (27 °C, 1.80 V), `ss_cold` (ss, −40 °C, 1.62 V) and `ff_hot` (ff, 85 °C, 1.98 V, the hot
corner); `make signoff-full` runs all 45 (tt ss ff sf fs × −40 27 85 °C × 1.62 1.80 1.98 V). In the kit's combined
library, section `sf` gives the faster nFET and the slower pFET (see the flow notes); the corner names follow the
section names. Monte Carlo: a fixed seed (`monte_carlo.seed`), per-device mismatch from the `<corner>_mm` sections,
10 draws a corner in CI (30 until issue 7, 12 until issue 9; see "CI time" below), 200 in `make signoff-long`.

**Unverified figures.** Every figure has a second, independent method. Where one that confirms only stretch rows
disagrees (`slope_pair/benches/comparator_checks.py`, `VERIFIES`), the figure stays recorded but is marked
unverified, and the unmet list holds the row ("unverified (its second method disagrees)") with the disagreement,
until the method agrees. A binding row's figure is never marked: its second methods must agree or CI fails.

## Benches: CACE and plain ngspice

The benches are xschem testbenches with `CACE{...}` placeholders in `blocks/<block>/cace/templates/`. The same
files run two ways:
- **CACE** (`blocks/comparator/cace/comparator_pair.yaml`, cace 2.13.0): the quick forms on the schematic at the
  three CI corners: static current, decisions (correctness, time, energy) and a 4-draw offset Monte Carlo
  (`tests/test_cace_comparator.py`). The datasheet YAML is generated from `spec/spec.yaml`
  (`python -m slope_pair.benches.cace_datasheet --write`) and a test fails if it drifts. The DAC's
  (`blocks/dac/cace/dac_sh.yaml`, `python -m slope_pair.benches.dac --write-cace`, `make cace-dac`) has the same
  shape (one writer, `cace_datasheet.document`): a 4-draw AC Monte Carlo, every code's levels, the energy.
  The converter's (`blocks/sar/cace/sar_adc.yaml`, `python -m slope_pair.benches.sar --write-cace`, `make cace-sar`):
  its conversion bench on five inputs at each CI corner, the worst wrong-decision margin; the logic's RTL image is
  built before CACE runs (it cannot compile), and the bench defines the logic's simulation view itself.
- **plain ngspice** (`slope_pair.benches`): netlists the same template with xschem, fills the placeholders from the
  spec's corner and conditions, and runs ngspice (one thread a run, one run folder a job). It runs every form that
  counts: the 12-draw (CI) and 200-draw (make) Monte Carlo, and every bench on the **extracted** netlist, which
  CACE would re-extract with its own settings.

Every reported figure is measured a second, independent way, in another simulation or by another method over the
same draws, and the reported figure (after its aggregation over common modes, cycles, grid points and draws) is
compared with the figure rebuilt from the second method's own numbers by separate code (`slope_pair.agree`,
`slope_pair.benches.comparator_checks`):

| figure | reported by | second method |
|---|---|---|
| offset sigma (n, p, n − p) | bisection, one clock cycle a step (±12.8 mV in 9 steps, 50 µV) | on every draw, the found offset held fixed with no feedback: after a warm-up cycle, Vos − 0.1 mV must decide n and Vos + 0.1 mV p; the three rows rebuilt from those verified draws; the sigmas ngspice wrote (CACE's row) against the same draws; a ramp (±10 mV, 2 mV a cycle) on the first draw of each job, every draw in the long form |
| static current | operating point, clock low | a transient that clocks the cell four cycles and then idles 1 s, averaged over its last 0.9 s (within 0.3 % at every CI corner); both must be positive |
| decision time | ngspice `meas`, worst over the grid | crossings found in Python in the written waveform, every cycle, worst against worst |
| energy per decision | ngspice `integ`, worst of four cycles | a trapezoid of the same waveform per cycle (0.5 %); the worst of the bench's own cycles (exact); a second run at twice the clock period, integrated from its own waveform, worst against worst (3.5 %) |
| systematic offset | bisection to 0.49 µV at each grid point (finer than the figure) | the found offset held fixed −/+ 0.1 mV must decide n, p at every point; the worst rebuilt from the grid; the Monte Carlo mean |
| decision errors | counted | predicted from each point's nominal offset |
| calibrated residual σ(n − p) | each half calibrated on every draw by the SAR's procedure (inputs tied, 6-bit search, majority of 3), then the residual offset by bisection | on every draw, the residual held fixed −/+ 0.1 mV decides n, p; the calibrated code c decides n and c + 1 decides p with the inputs tied (−/+ 0.1 mV); the residual is not below −0.1 mV (the search leaves it in [0, step)); the row rebuilt from the verified draws |
| trim step and range | the offset at code 32 and with each bit flipped (bit weights), codes 0 and 63, by bisection to 20 µV; the step from the weights | superposition: codes 63, 31, 47 measured against the sum of the weights; every bit's sign; the step at every one of the 63 codes non-negative (the offset falls with the code) |
| input capacitance | AC at the operating point of each state (reset; clk high, inputs equal; decided), sel 0 and 1, three common modes | the charge of ±10 mV steps on one input in a clocked transient (reset, decided); a common-mode step at the balanced point |
| DAC DNL, INL | AC bit weights on every Monte Carlo draw (mean + 3σ of each draw's worst code) | every code's settled levels in a transient (draw 0 and nominal), code by code within 0.01 LSB; ngspice's summary |
| DAC gain error, pedestal, droop, settling | the every-code bench (nominal) | levels against AC; rebuilt from code 0 and bit 0; `meas` against the written waveform |
| DAC energy per conversion | VDD's charge over plain SAR conversions (transistor level) | a trapezoid of the same current; a charge model of the netlist's own capacitors plus a measured baseline (5 %) |
| SAR logic: agreement with the model | codes, steps, skipped bits and calibration codes compared item by item (10^4 conversions) | planted results one LSB, one step, one skipped bit or one trim code off, a hang, a protocol violation or a missing end must each fail the comparison; four mutants must fail it |
| SAR logic: setup and hold slack | OpenSTA's worst slack summary per corner | the worst paths rebuilt line by line (arrival, required, capture edge, check kind, uncertainty sign) within 10 fs; the slow corner's critical path arrives later than the fast corner's |
| SAR logic: static current | operating point of the whole macro from the kit's cell transistor netlists (low gmin, checked against a second gmin) | every cell type's own leakage in the same input state, cell by cell, summed over the instances; the Liberty's figure printed beside it |
| DAC: the top plates' source-impedance difference an equal common-mode charge sees (the kickback cure's figure; `python -m slope_pair.benches.dac --kick`, not a row) | the kick bench: vdac - vhold's change while a current pulls 72 fC from each top plate, over the current | the hand formula g^2 (R_MH - sum_i R_i (C_i/C_total)^2) from each switch's on-resistance measured by its own bench |
| converter: every decision (half, trial word, dv, outputs) and the wrong-decision margin | the conversion bench's `meas` at each comparator clock (ngspice, also CACE's row) | the written waveform read again in Python (edges by crossing, values interpolated): the same decisions, the margin rebuilt; the bench's summary against its rows |
| converter: each code | the bench, read as `valid` falls | the waveform's code word; the code against its own decisions bit by bit (the logic and the analog side tell one story); the behavioural view of the same chip (the DAC's levels, the halves' offsets at the trim codes found), row sar.model_code_agreement |

Plain ngspice runs read the kit's combined library through `build/kitlib/sky130.lib.spice` (written by
`slope_pair.benches.bench.kit_library`): the same sections, including only the kit's FET and MIM model files by
absolute path. The kit's full library parses the bipolar, diode, resistor and legacy discrete models too: about 6 s a
ngspice run and 1.4 s a Monte Carlo draw. `tests/test_bench_library.py` runs a Monte Carlo operating point and a
transient both ways and requires identical numbers; CACE keeps the kit's own library.

Every check is a pure function of numbers; `tests/test_agreement.py` feeds each one planted numbers just inside and
just past its tolerance, and no check passes on an empty set. Tolerances and why:
- 0.1 mV for the fixed inputs: four times the bisection interval's half; the numerical spread of a threshold between
  reltol 3e-5, 1e-5 and 3e-6 is below 1 µV, but at ff_hot a threshold moves with the previous decision by more than
  20 µV (a ±20 µV check failed at 4 of 19 grid points of the schematic). The first decision after the operating point
  (a long idle) is not judged: at ff_hot it sits more than 0.1 mV away for some nFET-half draws (4 of 120 in the
  schematic run), which the SAR issue must keep in mind for its first (MSB) decision after an idle.
- 3.5 % for the energy at twice the period: measured +0.2 to +0.5 % at tt and ss_cold (the floating nFET tail
  recharges further in the longer reset) and +1.2 % (extracted) to +2.6 % (schematic) at ff_hot (about 12 nA of
  leakage through the longer evaluation). That is above the 1.2–4 % spread between the four cycles, so a best cycle
  taken for the worst is caught by the exact comparison with the bench's own cycles.
- 2 % for the static current's two methods (seen within 0.3 %); 2 ps for decision times; six printed digits
  (2e-5 relative) where ngspice printed a figure; floating point (1e-9) where Python rebuilds from the same verified
  numbers.

## The behavioural view (`slope_pair/model/`)

Every later transistor bench is checked code by code against this model, so it carries what the transistors have:
per-half comparator offsets, each half's measured common-mode window, the DAC and hold arrays of issue 8 with their
MIM mismatch and the top-plate division g they share, seeded comparator noise; the specification's mutants are patches of a copy of it (`tests/patches/model/mutant_*`). `make model CASE=<case>` (or
`python -m slope_pair model CASE [--sampler front_end] [--corner ss_cold] [--no-skip] [--chip-seed N]`)
runs case → sampler → SAR → TDC → buffer → reconstruction and writes `build/model/<case>/` (`events.csv`: time, held
voltage, type, code, counter, overflow, SAR steps, DAC capacitance switched, stored, lost; `summary.txt`; `plot.png`:
input, extrema, Bézier reconstruction from the codes, codes); it prints the events and their rate, SER per
reconstruction, the SAR's steps and the DAC energy the skip saves.

| module | what | conventions and choices |
|---|---|---|
| `waveform` | the case format and its reader | CSV, `#` comments, a header naming `time_s` and `vin_V`; every bad input (empty, missing column, non-numeric, NaN/inf, time not increasing, a voltage outside 0..VDD, under 3 samples, over 32 MiB, checked before reading) is one line `file:line: why`, exit 2, nothing written |
| `ecg` | the seeded generator of `tests/cases/model/` | 7 ECG-like cases (PQRST as Gaussians, HRV, 150–170 bpm runs, a 2.4 s pause and dropped beats, wide ectopic beats, wander, EMG-like bursts, 50 Hz hum, one case from 5 % to 95 % of VDD) and the thesis's two tones; each under 300 kB, regenerated bit for bit by a test (`make cases`); see `tests/cases/model/README.md` |
| `sampler` | events (time, held voltage, max/min) | ideal: the derivative's zero crossings located by a parabola, with a 50 mV (7 LSB) minimum prominence (below the smallest P wave, above the cases' noise peaks); front end (section 6.3.1, Fig. 6.5): asymmetric envelope (attack 1 ms, decay 100 ms), comparator 50 mV with 10 mV hysteresis, pulse, sample-and-hold, each locator armed by the other (events alternate) |
| `sar` | the 8-bit SAR | DAC and hold arrays as built (`blocks/dac`): both top plates reset to VDD; the comparator sees inp = vdac′ = VDD − g·VDD·Σ b_i C_i / C_total and inn = vhold′ = VDD − g·vin (g = C_total / (C_total + C_p); `top_plate_cp` = C_p / C_total, 0.18 from the DAC bench's g = 0.846). The hold array is drawn apart, so the code edges sit at vin = VDD·Σ b_i C_i / C_H: no gain term, the full 0..VDD range. bit = outp = 1 iff vdac′ − vhold′ ≥ Vos + noise (the benches' sign), i.e. vin ≥ level + (Vos + noise)/g. The nFET half decides the MSB (at VDD(1 − g/2) = 0.58 VDD), then sel = NOT MSB: the comparator's inputs fall as vin rises, so the nFET half works the upper half of the voltages the comparator sees (input codes below 128) and the pFET half the lower half (README "Design decisions"). Each half decides only while its stronger input reaches its measured edge (nFET: max(vdac′, vhold′), pFET: min(vdac′, vhold′); `blocks/comparator/cm_window.md`), else it gives no decision and the logic's timeout loads 0. MIM units 1.25 × 1.25 µm, σ = 4.7e-3/(W + 0.15) = 0.336 %; binary or 4+4 bridge; skip exactly as section 7.2.2's pseudo-code; mutants as patches of a copy (`tests/patches/model/`): `mutant_flipped_msb_select`, `mutant_halved_msb_cap` (the DAC array's only), `mutant_bit_order_swap`, `mutant_stuck_bit` (bit 1 at 1), `mutant_comparator_polarity_swap` |
| `transfer` | code edges, DNL, INL (endpoint fit), input range, Monte Carlo | edges exactly (each decision's threshold) and by a 64-points-an-LSB ramp, compared; range = (min(T255 + LSB, VDD) − max(T1 − LSB, 0)) / VDD |
| `tdc` | ring counter | 1 kHz at tt (0.62× ss_cold, 1.39× ff_hot: hand estimates until the TDC exists), count = floor(Δt·f), cleared and phase-reset by each event, saturates at 1023 = overflow; decoded at (count + ½)/f |
| `buffer` | 8 × 18-bit FIFO | drops the newest pair when full (counted; the receiver is told the time chain broke); the radio wakes at full after 2 ms; refresh every 0.5 ms; a word held past the 1 ms retention reads back lost |
| `reconstruct` | ZOH, linear, Bézier (eqs. 4.1, 4.2) | SER by eq. 4.3 after normalising gain (> 0), DC and delay (section 4.4); FOM by eq. 4.4 with SER in dB, as Table 4.1 computes it |
| `pipeline`, `bench` | the `model` command, `make bench-model` | a case written for 1.8 V is scaled by VDD/1.8 at another corner |

**Table 4.1 reproduced** (ideal extrema sampling of the committed tones; `tests/test_model_reconstruct.py`):

| case | Ns (S/s), thesis → model | SER ZOH / linear / Bézier (dB), thesis | model |
|---|---|---|---|
| 100 Hz | 201.01 → 200.02 | 7.19 / 17.99 / 24.40 | 7.21 / 18.37 / 24.66 |
| 200 Hz + 2 kHz | 4001.1 → 4000.4 | 8.47 / 17.38 / 25.34 | 8.47 / 17.67 / 25.91 |

A continuous sine gives 18.40 dB (linear) and 24.66 dB (Bézier) exactly, so the model follows the equations; the
thesis's figures sit 0.3–0.6 dB lower, likely from its discretisation.

**The DNL yield today's comparator implies** (`make model-linearity`: 2000 chips a corner, spec seed; offsets from
the 200-draw comparator datasheet, the worse view, referred to the input by 1/g with g = 0.846; DAC and hold arrays
of 1.25 × 1.25 µm units, 0.336 %): σ(Vos,n − Vos,p) = 0.351 / 0.379 / 0.292 LSB at the comparator's inputs, 0.415 /
0.448 / 0.344 LSB at the input (tt / ss_cold / ff_hot), gives a worst |DNL| of 0.33 ± 0.74 / 0.36 ± 0.80 / 0.28 ±
0.62 LSB (mean ± 3σ), so `adc.dnl` fails its statistic at every corner, and a yield on both binding rows of **76.7 /
74.2 / 84.5 %**. The statistic is taken over each chip's worst |DNL|; the signed per-chip extremes give mean + 3σ of
the largest DNL 0.89 / 0.96 / 0.74 LSB, so the row fails either way. The code-128 step is the whole story: it is the
hand-over (lower edge the nFET half's MSB trial, upper edge the pFET half's), one DAC unit wide plus (Vos,p −
Vos,n)/g. The DAC's major carry falls on code 127 instead, and the DAC's mismatch alone gives 0.14 / 0.09 LSB of DNL
/ INL (mean + 3σ), moving the yield by at most 0.2 %. The worst |INL| stays at 0.57 / 0.61 / 0.48 LSB (mean + 3σ),
inside ±1 LSB. These offsets are the untrimmed ones of the 200-draw report; issue 7's trim is the cure (its residual,
0.014–0.037 LSB at the comparator, is not yet in this figure).

**The skip** (section 7.2.2), counted as the thesis counts Fig. 7.5 (per evaluated step the capacitance of the bit
under test): over all consistent (previous, current) pairs of uniform codes, 10 bits save 0.504 steps and **16.7 %**
(the thesis's figure; its text's "0.6 steps" does not come out of either count), 8 bits 0.512 steps and 16.9 %. On
the committed ECG cases at tt (ideal sampler): 0.38–0.64 steps and 12–22 % of the DAC's switching energy; with the
front end 0.9–1.6 steps and 21–31 % (its held values lie closer to the previous extremum).

**Throughput** (`make bench-model`, the whole job with three reconstructions and six SERs, one BLAS thread):
about 1.3 × 10^5 input samples a second on the 1 kHz ECG cases, **about 130× real time** on the longest (15 s),
alike on two cores (`taskset -c 0,1`) and on eight; the three delay searches of the SER take nine tenths of it.

Findings the later issues inherit:
- **Retention vs. the radio:** the binding row asks 1 ms of retention; ECG extrema lie 10 ms to 1 s apart and the
  radio's 2 ms latency alone exceeds it, so without refresh every word is lost. The buffer must refresh: at the
  0.5 ms period the ECG cases take 1670–1790 refresh cycles and 6200–7700 word refreshes a second (2000 and 16000 at
  most); its energy will likely dominate the buffer's.
- **TDC rate:** a 1 kHz ring would need about 0.2 pA of starve current; the TDC should run its ring at 0.1–1 MHz
  behind a prescaler that the event also resets. The 2.4 s pause overflows the 10-bit counter (1.023 s), as intended.
- **Flipped MSB select:** with the DAC of issue 8 the comparator's inputs span VDD(1 − g) .. VDD (0.15 .. 1.0 VDD)
  and fall as the input rises, so a half chosen the wrong way round is starved only near the rails: below vin =
  (1 − W_p)/g and above (1 − W_n)/g, i.e. 0.152 and 0.898 VDD at tt, 0.344 and 0.804 VDD at ss_cold, 0.018 and 0.968
  VDD at ff_hot. On the committed cases (`tests/test_model_pipeline.py`, nominal devices, the planted copy
  `mutant_flipped_msb_select` against the product): at tt only `ecg_full_range` (5 %–95 % of VDD) shows it, by 38
  LSB; at ss_cold, whose starved spans are wide, every case shows it, by 87–88 LSB; at ff_hot none, and no input
  inside the binding range can (at g = 0.83, not even a full-scale one): there a flipped select converts right, with
  the other half's offset. The test holds that both ways (killed exactly where a case reaches a starved span). The
  transistor replay must run at tt (on `ecg_full_range`) or ss_cold to see it.
- **Noise and the prominence:** noise whose peak-to-peak passes the 50 mV prominence floods events (EMG bursts of
  40 mV rms raised `ecg_wander_emg`'s rate from 7.5 to 43 events a second); the front end must band-limit before the extrema locator
  (thesis 7.2.1). The cases carry 10 mV rms bursts and 20 mV hum, which add at most 7 % events.

## Sign-off steps (one runner each, in `slope_pair/signoff/`)

| step | tool | pass when |
|---|---|---|
| layout | Magic Tcl script in the block folder (`layout/<cell>.tcl`, kit device generators, the project's own routing) | the script writes the .mag and .gds |
| DRC | Magic `drc(full)` and the kit's KLayout deck `sky130A_mr.drc` with `feol beol offgrid floating_met` on (density and fill are left for a finished tile) | zero boxes / items counted in each report |
| LVS | Magic extraction + netgen with the kit setup, against xschem's LVS netlist | final line `Circuits match uniquely.`, no property errors (W, L), pin lists equivalent, ports in block order, empty bad nets/elements in netgen's JSON |
| extraction | Magic, C (`extract do capacitance/coupling`, `cthresh 0`); RC (`extresist`) is also built and checked | the netlist holds the block's subckt with its ports in order |

### Planted bugs

A planted bug is a patch under `tests/patches/<block>/<name>.patch` (a unified diff; `tests/planting.py` applies it,
strictly, to a copy of the tree, never to the product) whose first line says that it is a deliberate test bug, then
the gate that must fail on it and the tests that plant it. Nothing in `slope_pair/`, `blocks/` (layout scripts,
schematics, RTL, the testbench wrapper) or `spec/` holds a fault or mutant option; `tests/test_patches.py` checks that,
that every patch applies to the product as it stands, and that each test it names exists and plants it. A damage of a
generated file (an extracted netlist, a GDS) is made by a test function whose docstring says it is a deliberate test bug
(`tests/gds_planting.py`, `tests/macro_faults.py`, `tests/test_signoff_lvs_damage.py`).

| block | planted into a copy of | patches (or test-side damages) | gate that must fail, for its cause |
|---|---|---|---|
| comparator | layout script and `layout_lib.tcl` | `layout_missize_input`, `layout_short`, `layout_open`, `layout_trim_missing`; `layout_spacing` (BEOL), `layout_poly_spacing` (FEOL) | LVS (property error; bad nets outp and outn; outp; a device missing); Magic and KLayout met1.2 / poly.2 |
| comparator | GDS | `offgrid` (`tests/gds_planting.py`: one met2 edge 1 nm off the 5 nm grid) | KLayout m2_OFFGRID only |
| comparator | schematics | `schematic_missize_input_pair` (input units at gate area / 16), `schematic_trim_stuck` (t5 tied to VDD) | both offset rows; cmp.offset_sigma_diff |
| DAC | layout script | `layout_halved_msb`, `layout_missize`, `layout_short`, `layout_open`, `layout_spacing` | LVS (64 units on bb7; property error; vdac and vhold; vhold); Magic and KLayout capm.2a |
| DAC | schematics | `schematic_halved_msb_cap` (the MSB's 128 MIM units at half their effective area) | dac.dnl |
| SAR logic | GDS | missize, short, open, spacing (`tests/macro_faults.py`) | LVS (property; both nets; the net); KLayout and Magic DRC |
| SAR logic | RTL, ports wrapper | `rtl_flipped_msb_select` (the RTL's select itself), `rtl_comparator_polarity_swap`, `rtl_stuck_bit`, `rtl_trim_bit_stuck`, `ports_flipped_msb_select` (gate level) | the logic's agreement with the model |
| SAR logic | `slope_pair` (leakage bench) | `leakage_flop_at_twice_vdd` | the static current's second method |
| model | `slope_pair/model` | `mutant_flipped_msb_select`, `mutant_halved_msb_cap`, `mutant_bit_order_swap`, `mutant_stuck_bit`, `mutant_comparator_polarity_swap`, `trim_top_element_stuck_at_0/1` | the within-1-LSB check on the committed cases; the ramp's edges; the residual sigma |
| gates | the checkers, readers and figure code (`slope_pair/`, bench templates, `spec/spec.yaml`) | `tests/patches/gates/`: a limit eased, `below` inclusive (the project's checker and CACE's), min for max in every judged or reported worst value, a sign or an abs dropped, each tolerance widened 10x, each reader accepting a missing, duplicated, cut or garbled line, the port-order checks removed, the CI draws cut | the quick test its `Gate:` line names |
| model (code) | `slope_pair/model` | `tests/patches/model/model_*` | the model's own tests |

LVS-only damages of a copy, on every block with a layout (comparator, DAC, SAR logic; `tests/test_signoff_lvs_damage.py`,
`tests/test_signoff_sar_logic.py`): one device's W or L 1.1 % off fails netgen (its tolerance is 1 %) and 0.9 % off
passes; two ports swapped in the `.subckt` line of the layout netlist, and of the schematic netlist, each fail on the
project's port-order check (netgen alone pairs pins by name and matches).

Each parser is also tested on stored tool outputs (`tests/cases/signoff/`, `tests/cases/sar_logic/`) and on removed,
empty, cut and garbled variants of them, each of which must fail with one line: netgen's comp.out and comp.json (read
together, the summary, verdict and final result required), the KLayout report (the deck, the top cell and every rule
category of each group it was asked to run, so an empty report of a deck that did not run is not clean), Magic's DRC
report (the cell and style it checked), the extracted netlists, ngspice's result tables and every bench's output,
the STA report and the SPEF, the RTL comparison file and CACE's summary.

`make mutants` (`tests/mutants.py`) plants every patch into a fresh clone's product and runs the quick tests, then
the tests its header names; a patch both leave green is listed when the clone's unmet list holds the stretch row its
`Gate:` line names as unverified (a second method that confirms only stretch rows disagreeing: CI prints it, and no
release is cut while it stands). The last run's report, with the test that killed each, is
[tests/mutants_report.md](tests/mutants_report.md): of 177 patches 174 killed (156 by a quick test), 3 listed (the
comparator bench templates' worst decision time taken as the least, the energy window's best cycle for its worst, the
static current's sign flipped: each leaves its row unverified at every CI corner of the schematic view).

## Make targets

| target | what |
|---|---|
| `make setup` | Python venv in `build/venv` with the pinned packages of `requirements.txt` |
| `make signoff [BLOCK=comparator]` | the main job at the CI corners, the CI form's 10 draws; `BLOCK=sar_logic`: RTL against the model, the flow, STA, DRC, LVS, the routed netlist against the model, static current, datasheet |
| `make cace` | the comparator's whole CACE datasheet on the schematic (CI runs its tt parameters) |
| `make cace-dac`, `make cace-sar` | the DAC's, the converter's whole CACE datasheet (CI runs their tt parameters) |
| `make signoff BLOCK=sar` | the converter: the blocks' netlists and extractions, their figures for the model of the same chip, the 24-input table on both views at the CI corners with its second methods, the datasheet |
| `make signoff-long` | 200-draw Monte Carlo at the CI corners; writes `datasheet_ci_corners_200_draws.md` |
| `make signoff-full` | all 45 corners; writes `datasheet_full_corners_30_draws.md` |
| `make test` | the test suite (pytest); exit 5 (no test ran) is a failure |
| `make test-fast` | the quick subset (not `slow`), for development |
| `make mutants [MUTANTS_ARGS='--only NAME']` | every patch of `tests/patches/` in a fresh clone's product: the quick tests, then the tests it names; writes `tests/mutants_report.md` |
| `make unmet` | the unmet list from the stored results |
| `make model [CASE=ecg_full_range] [MODEL_ARGS=...]` | the behavioural view on one case; writes `build/model/<case>/` |
| `make bench-model` | the model's throughput on every committed case, real-time factor on the longest |
| `make model-linearity` | DNL, INL, input range and the DNL yield today's comparator implies (2000 chips a corner) |
| `make cases` | regenerate `tests/cases/model/` from the seeded recipes |

## CI

`.ci/run` installs what it uses (`make`, `git`, `python3` and `python3-venv` by apt-get when missing; Python packages pinned, into a venv),
checks the EDA tools are on PATH, runs `make test`, and prints the unmet list. It passes with an empty HOME.
A run where the kit is missing reports `nokit` and fails.

Measured on a fresh clone with an empty HOME and two cores (`taskset -c 0,1 bash .ci/run`): 16 min 0 s and
20 min 55 s on an otherwise idle machine, 23 min 15 s and 25 min 46 s with other work on its remaining six cores;
with the behavioural view and the window bench, 21 min 43 s (671 tests) and, after its review, 23 min 14 s (704
tests), each with the model's mutants running on the other cores (set-up 0.5 min; the quick tests, the model's included, about 1 min; the window bench at tt 0.6 min; CACE on
the schematic about 4 min; the
comparator benches with their second methods before and after extraction at the three CI corners, 30 Monte Carlo
draws each, about 16 min; the schematic fault's Monte Carlo 0.5 min; layout, DRC, LVS, extraction and the six planted
layout faults about 2 min). ngspice runs two jobs at a time there; on more cores the corner runner uses them all
(`SP_JOBS` overrides). pytest runs the quick tests first (`tests/conftest.py`), so a broken checker fails in seconds.

**CI time after issue 7 (the trim, the output latch and the per-draw calibration).** The comparator's netlist grew
from 383 to 807 circuit equations (the 32 trim capacitors and 12 inverters, the latch and the early-reset gates): a
clock cycle of the offset bench costs about 0.33 s against 0.115 s. Each Monte Carlo draw now also calibrates both
halves and measures their residuals (about 47 cycles more, on top of 52): about 40 s a draw on one core against 19 s.
At the former 30 draws a corner on both views the offset benches alone would take about 60 minutes of CI on two
cores, over the specification's 60-minute cap once the rest is added, and far over issue 7's 30-minute target. So:
- CI's Monte Carlo was 12 draws a corner (`monte_carlo.samples.ci`; 10 since issue 9, below), on both views, at the
  three CI corners, every draw calibrated; `make signoff-long` keeps 200. With 12 draws a sigma is known to about
  ±21 % (1σ); the binding per-half rows measure 1.3–2.2 mV against 3 mV.
- CACE runs its tt parameters in CI (one of each bench, 3 min); `make cace` runs the whole sheet (9 min).
- Plain ngspice runs read a reduced index of the kit's model library (Benches, above): 6 s less a run.
The issue's 30-minute target is not met; the measured CI time is in the issue's note and below.

**CI time in issue 8.** The CI host's last run before issue 8 took 2065 s (34 min) on its two cores. On this project's
development machine, whose cores are about 2.5 times slower and were shared with other runs, the same suite after the
extracted view's measurement fixes took 3831 s (64 min; 974 tests). Issue 8 adds the comparator benches' 5 ns time
step (an offset draw about 31 % longer: about 8 min more on the CI host's two cores) and the DAC (about 5 min
on 2 cores here, 2-3 min there). Measured with issue 8 on a fresh clone with an empty HOME, two cores of the
development machine (`taskset -c 0,1`) while the sign-off runs shared its other six: 4582 s (76 min, 1049 tests, all
passed). Scaled by the two machines' ratio on the same suite (2065 s against 3831 s), that is about 41 minutes on
the CI host, under the 60-minute cap. The CI host itself ran it in 3261 s (54 min): the two hosts'
ratio on this suite is 0.71, not the 0.54 of issue 7's.

**CI time in issue 9.** The SAR logic adds about 5 minutes on two cores here (88 tests in 306 s: the flow 2 minutes,
the RTL and gate-level agreement 1 minute, the checks, faults and static current 2 minutes), about 3.6 minutes on the
CI host: with issue 8's 3261 s that is 58 minutes, too near the cap. So CI's comparator Monte Carlo goes from
12 to 10 draws a corner (`monte_carlo.samples.ci`, on both views; a sigma then known to about ±24 % (1σ) instead of
±21 %; the binding per-half rows measure 1.4–2.2 mV against 3 mV, and the 200-draw long form is unchanged), which
saves about 4 minutes here and 3 there. The comparator's datasheet is the CI form's, regenerated at 10 draws.
Measured on a fresh clone with an empty HOME, two cores (`taskset -c 0,1`) of issue 9's development host (another host
than issue 8's, and loaded by sign-off runs on its other six cores for the first half hour): 5825 s, 1178 tests, all
passed; the comparator's two bench fixtures took 4038 s of it, the SAR logic's modules about 260 s. Against issue 8's
CI run (3261 s) the change is the logic's 3-4 minutes less a sixth of the comparator's Monte Carlo draws.

**CI time in issue 15.** The converter adds its 24-input table (four co-simulation runs: the schematic at the three
CI corners, the extracted comparator and DAC at tt; two at a time on two cores), CACE's tt parameter of its bench and
about 55 quick tests; the DAC's suite adds its drivers bench (a fourth job a corner), the energy bench's 1 ns largest
step and the kick bench's test. Measured on a fresh clone with an empty HOME, two cores (`taskset -c 0,1`) of the
development host, its other six cores idle: 5901 s, 1274 tests, all passed. Of that the comparator's two bench
fixtures took 3633 s (2335 s extracted, 1298 s schematic), the converter's table 475 s and its CACE run 73 s (9.1
minutes together, the budget below), the DAC's suite 436 s. Issue 9's two-core measurement on its development host
was 5825 s, and its CI run 2340 s; scaled by that ratio (0.40) the converter's 9 minutes here are about 4 there, and the
whole suite about 2370 s. All eight cores of the development host (`bash .ci/run` on a fresh clone, empty HOME): 3186 s,
1275 tests, all passed; the comparator's fixtures 1295 s, the converter's table 356 s (its four runs at once).

**CI time in issue 16.** Issue 16 adds about 1000 quick tests (the readers fed removed, cut and garbled outputs, each
tolerance held at its value, every worst value in both orders, every patch applied to the product; about 1.5 minutes
on one core) and a few seconds of netgen (the LVS-only damages); the planted faults now build from planted copies,
the DAC's sign-off and benches share one layout and extraction. Measured on a fresh clone with an empty HOME, two cores
(`taskset -c 0,1 bash .ci/run`) of the development host while `make mutants` ran on its other six: 5155 s, 2270 tests,
all passed (issue 15's 5901 s on the same host); the comparator's two bench fixtures 3148 s of it (2088 s extracted,
1060 s schematic), the converter's table 454 s. The CI host ran issue 15's suite in 3400 s.

Where CI could repeat itself, the converter does not: the model of the same chip takes each half's trim weights and
the DAC's settled levels from the comparator's and the DAC's suites of the same pytest run (`make signoff BLOCK=sar`
runs those benches itself: about 4 minutes on two cores that CI does not spend twice); its extracted view uses the
session's extractions; its CACE parameter runs five conversions of the same bench, not the table's 24, so CACE and
plain ngspice share no more than the path each must prove. Every row keeps its measurement at the CI corners on every
view CI holds it to; the converter's rows at extracted/ss_cold and extracted/ff_hot are the long form's (its datasheet),
and CI's unmet list says so.

Budgets in CI (2 cores), by block:

| block | budget | what it buys |
|---|---|---|
| spec, parsers, checks (quick tests) | 2 min | every limit, gate, parser and agreement check with planted numbers; every reader on removed, cut and garbled outputs; each tolerance at its value; every worst value in both orders; every patch applies to the product |
| behavioural model | 1 min | the cases regenerated bit for bit, sampler, SAR, transfer, TDC, buffer, reconstruction (Table 4.1), calibration, the command and its bad inputs, every mutant on the committed cases |
| comparator | 40 min | the common-mode window at tt (2 min); CACE's tt parameters (3 min); the model library check (0.5 min); benches, calibration and second methods on both views at 3 corners x 10 draws, the trim and input-capacitance benches (about 30 min, at the 5 ns largest time step); the two schematic faults (5 min); layout, both DRC decks, LVS, C and RC extraction, seven layout faults (patches planted into copies), the two LVS-only damages (1.5 min) |
| DAC and sample-and-hold | 8 min | the every-code bench, 30 Monte Carlo draws (AC weights, the every-code transient on the first), droop, settling, the energy bench at a 1 ns step and the drivers bench on both views at 3 corners (6.3 min on the development host); CACE's tt parameters (0.8 min); the kick bench at tt with its planted four-finger MH (0.2 min); the halved-MSB schematic fault (0.1 min); layout, both DRC decks, LVS, C and RC extraction, five layout faults (patches), the two LVS-only damages, the area two ways (0.7 min) |
| SAR logic | 5 min | the RTL against the model on 10^4 conversions, the hang chips, four mutants (0.5 min); the flow (2 min); the SDC against the table, STA at 3 corners with its second method, both DRC decks, LVS, four planted GDS faults and the two LVS-only damages (1 min); the routed netlist against the model on the same cases and one mutant (0.6 min); the static current in SPICE at both ends with its second method and planted cases (1.5 min) |
| converter assembled | 10 min | the 24-input table on the schematic at the three CI corners and on the extracted comparator and DAC at tt, one pool, with every second method and the model of the same chip (7.9 min on the development host); CACE's tt parameter, five conversions (1.2 min); the routed netlist's pins against the logic's symbol (shares the logic's flow); the quick tests of the cell, the readers and the checks |

## Repository layout

| path | what |
|---|---|
| `spec/spec.yaml` | the one spec table |
| `slope_pair/` | the one Python package: spec checker, unmet list and release rule (`spec.py`), agreement checker (`agree.py`), ngspice runner (`ngspice.py`), corner runner (`corners.py`), xschem netlister (`xschem.py`), benches and their second methods (`benches/`), sign-off runners (`signoff/`), the main job (`flow.py`), datasheet (`report.py`), the behavioural view (`model/`), the digital side (`digital/`: the SAR logic's testbench runner and model comparison, constraints, flow, STA, macro sign-off, static current, main job) |
| `blocks/<block>/` | one folder a block: `block.yaml`, `xschem/`, `cace/` (datasheet and bench templates), `layout/` (script), `README.md` (design and hand analysis), `datasheet.md`, `layout.png` |
| `blocks/sar_logic/` | the standard-cell block: `rtl/` (Verilog), `tb/` (testbench and its ports wrapper), `flow/` (the flow's settings), `README.md`, `datasheet.md`, `layout.png` |
| `blocks/cells/` | the project's own small gates drawn from kit transistors |
| `blocks/layout_lib.tcl` | shared Magic placement and routing procedures |
| `tests/` | pytest; `tests/cases/` holds inputs the project writes itself (`tests/cases/model/`: the model's ECG-like cases and tones), `tests/fixtures/` files taken from elsewhere |

## Notes

- Packages: every package named so far is served (cace 2.13.0 from PyPI; the SAR logic's RTL simulation uses the
  machine's Icarus Verilog, which the issue names, and no cocotb); versions are pinned in
  `requirements.txt`.
- xschem keeps a recent-files list in `$HOME/.xschem`; with an empty HOME it writes there and nothing else.
- Retention and leakage figures come from the kit's models, which have no gate leakage and no GIDL for nfet_01v8.
