# slope-pair

An event-driven converter block for wearable sensor chips on SKY130 (1.8 V devices): the asynchronous extrema
converter of Kelly's dissertation in integrated form: an 8-bit SAR ADC with a rail-to-rail pair of clocked
comparators, a TDC, a gain-cell buffer, and a Python behavioural view kept in agreement with the transistors.

On a fresh machine (the project's machine image: ngspice, xschem, Magic, netgen, KLayout on PATH, sky130A in
`$PDK_ROOT`):

    make setup signoff          # set up, then sign off the default block (the comparator pair): benches, layout, DRC, LVS, extraction, benches again, datasheet
    make test                   # the test suite; CI (.ci/run) runs exactly this, then prints the unmet list

`make signoff` writes `blocks/<block>/datasheet.md` and `blocks/<block>/layout.png`; everything else it builds
(netlists, GDS, extraction, logs, waveforms, results) goes under `build/`, which git ignores.

## What is signed off so far

| block | schematic | layout | DRC (Magic full + KLayout FEOL/BEOL/off-grid) | LVS (pins, sizes) | benches after extraction |
|---|---|---|---|---|---|
| comparator pair (`blocks/comparator`) | yes | yes (script) | 0 / 0 | match | yes, at the CI corners |
| DAC, SAR logic, TDC, buffer, behavioural model | later issues | | | | |

The figures per corner, before and after extraction, are in [blocks/comparator/datasheet.md](blocks/comparator/datasheet.md)
(CI form, 30 draws a corner) and [datasheet_ci_corners_200_draws.md](blocks/comparator/datasheet_ci_corners_200_draws.md)
(`make signoff-long`). `make signoff-full` (45 corners) has not been run yet.

## The spec table and the unmet list

`spec/spec.yaml` is the one table of limits and corners; every row of the brief is in it, with the brief's figure
printed beside its limit. `slope_pair.spec.Spec.check` is the one checker every gate uses (inclusive limits; NaN,
infinite or missing never passes). A row is **binding** (the brief's six) or **stretch**.

The **unmet list** (`make unmet`, printed at the end of every CI run and in each datasheet) holds:
- rows declared `unmet:` in the table, with the reason (not measurable until a later block exists);
- rows measured and missing their limit, with the corner and view;
- rows not measured at a corner and view the table holds them to.

Gating: a measured binding row that misses fails the tests and the sign-off, unless it is declared unmet, which is
allowed only before the first release (`release:` in the table). Stretch rows are measured and printed and gate
nothing. No release is cut while the unmet list holds a binding row.

Corners: CI holds `tt` (27 °C, 1.80 V), `ss_cold` (ss, −40 °C, 1.62 V) and `ff_hot` (ff, 85 °C, 1.98 V, the hot
corner); `make signoff-full` runs all 45 (tt ss ff sf fs × −40 27 85 °C × 1.62 1.80 1.98 V). In the kit's combined
library, section `sf` gives the faster nFET and the slower pFET (see the flow notes); the corner names follow the
section names. Monte Carlo: a fixed seed (`monte_carlo.seed`), per-device mismatch from the `<corner>_mm` sections,
30 draws a corner in CI, 200 in `make signoff-long`.

## Benches: CACE and plain ngspice

The benches are xschem testbenches with `CACE{...}` placeholders in `blocks/<block>/cace/templates/`. The same
files run two ways:
- **CACE** (`blocks/comparator/cace/comparator_pair.yaml`, cace 2.13.0): the quick forms on the schematic at the
  three CI corners: static current, decisions (correctness, time, energy) and a 4-draw offset Monte Carlo
  (`tests/test_cace_comparator.py`). The datasheet YAML is generated from `spec/spec.yaml`
  (`python -m slope_pair.benches.cace_datasheet --write`) and a test fails if it drifts.
- **plain ngspice** (`slope_pair.benches`): netlists the same template with xschem, fills the placeholders from the
  spec's corner and conditions, and runs ngspice (one thread a run, one run folder a job). It runs every form that
  counts: the 30-draw (CI) and 200-draw (make) Monte Carlo, and every bench on the **extracted** netlist, which
  CACE would re-extract with its own settings.

Every reported figure is measured a second, independent way and the two are compared tightly enough to catch a
factor of 2, a swapped sign or edge, and min for max: the offset by binary search and by a slow ramp on the same
draws; the static current by an operating point and by a transient average; the decision time by ngspice `meas`
and by crossings found in Python in the written waveform; the energy by integrating the supply charge of one cycle
and by the mean supply current over four cycles; the decision errors by counting and by predicting them from each
point's nominal offset.

## Sign-off steps (one runner each, in `slope_pair/signoff/`)

| step | tool | pass when |
|---|---|---|
| layout | Magic Tcl script in the block folder (`layout/<cell>.tcl`, kit device generators, our own routing) | the script writes the .mag and .gds |
| DRC | Magic `drc(full)` and the kit's KLayout deck `sky130A_mr.drc` with `feol beol offgrid floating_met` on (density and fill are left for a finished tile) | zero boxes / items counted in each report |
| LVS | Magic extraction + netgen with the kit setup, against xschem's LVS netlist | final line `Circuits match uniquely.`, no property errors (W, L), pin lists equivalent, ports in block order, empty bad nets/elements in netgen's JSON |
| extraction | Magic, C (`extract do capacitance/coupling`, `cthresh 0`); RC (`extresist`) is also built and checked | the netlist holds the block's subckt with its ports in order |

Planted faults (each must fail its gate in CI): the input pair mis-sized in the layout (LVS property error), a
short between two signal nets (LVS), an opened net (LVS), a spacing cut (DRC on both decks), and the input pair
mis-sized in the schematic (the offset rows of the spec check). Each parser is also tested on stored tool outputs
(`tests/cases/signoff/`), where a single error must fail.

## Make targets

| target | what |
|---|---|
| `make setup` | Python venv in `build/venv` with the pinned packages of `requirements.txt` |
| `make signoff [BLOCK=comparator]` | the main job at the CI corners, 30 draws |
| `make signoff-long` | 200-draw Monte Carlo at the CI corners; writes `datasheet_ci_corners_200_draws.md` |
| `make signoff-full` | all 45 corners; writes `datasheet_full_corners_30_draws.md` |
| `make test` | the test suite (pytest); exit 5 (no test ran) is a failure |
| `make unmet` | the unmet list from the stored results |

## CI

`.ci/run` installs what it uses (`make`, `git` by apt-get when missing; Python packages pinned, into a venv),
checks the EDA tools are on PATH, runs `make test`, and prints the unmet list. It passes with an empty HOME.
A run where the kit is missing reports `nokit` and fails.

Measured on a fresh clone with an empty HOME and two cores (`taskset -c 0,1 bash .ci/run`): 19 min 39 s and 21 min 47 s in two runs
(set-up 1 min; the comparator benches before and after extraction at the three CI corners with 30 Monte Carlo
draws each, about 7 and 10 min; CACE on the schematic 2.5 min; layout, DRC, LVS, extraction and the planted faults
about 1 min). ngspice runs two jobs at a time there; on more cores the corner runner uses them all (`SP_JOBS`
overrides).

## Repository layout

| path | what |
|---|---|
| `spec/spec.yaml` | the one spec table |
| `slope_pair/` | the one Python package: spec checker and unmet list (`spec.py`), ngspice runner (`ngspice.py`), corner runner (`corners.py`), xschem netlister (`xschem.py`), benches (`benches/`), sign-off runners (`signoff/`), the main job (`flow.py`), datasheet (`report.py`) |
| `blocks/<block>/` | one folder a block: `block.yaml`, `xschem/`, `cace/` (datasheet and bench templates), `layout/` (script), `README.md` (design and hand analysis), `datasheet.md`, `layout.png` |
| `blocks/cells/` | our own small gates drawn from kit transistors |
| `blocks/layout_lib.tcl` | shared Magic placement and routing procedures |
| `tests/` | pytest; `tests/cases/` holds inputs the project writes itself, `tests/fixtures/` files taken from elsewhere |

## Notes

- Packages: every package named so far is served (cace 2.13.0 from PyPI); versions are pinned in
  `requirements.txt`.
- xschem keeps a recent-files list in `$HOME/.xschem`; with an empty HOME it writes there and nothing else.
- Retention and leakage figures come from the kit's models, which have no gate leakage and no GIDL for nfet_01v8.
