# SAR logic (issue 9)

The converter's control: from an event to a code, with the MSB-selected comparator half, the extrema-enhanced skip
of the thesis (section 7.2.2, Fig. 7.2), the comparator pair's trim calibration and a counted timeout, written as
Verilog RTL (`rtl/sar_logic.v`) and taken through the installed OpenROAD flow (sky130hd standard cells, placed by
reference) into a signed-off macro.

| file | what |
|---|---|
| `rtl/sar_logic.v` | the logic (module `sar_logic`), read by yosys and Icarus alike |
| `tb/sar_logic_tb.v` | the testbench: the comparator pair and the DAC modelled by the behavioural view's own formulas; the DAC's protocol rules checked on every cycle |
| `tb/under_test.v` | the logic as the testbench sees it: each port named once, where a test plants a fault at the ports into a copy |
| `flow/` | the flow's design configuration (the SDC is written from `spec/spec.yaml`, `digital_flow`) |
| `datasheet.md` | `make signoff BLOCK=sar_logic`: figures per corner, sign-off, the block's unmet list |

## Ports

| pin | dir | meaning |
|---|---|---|
| clk | in | the step clock, 20 MHz (`digital_flow.clock`); it need run only while `clk_req` is high |
| rst_n | in | asynchronous reset, low active; a calibration follows it |
| start, kind | in | an event: a level request held until `busy` rises; `kind` 1 = maximum, 0 = minimum, steady with `start` |
| skip_en | in | 1: the extrema-enhanced skip is on (read at the sample) |
| cal_req | in | a calibration request, held until `cal_busy` rises (served once a rising edge) |
| cmp_outp, cmp_outn, cmp_done | in | the comparator pair's outputs (blocks/comparator); done is synchronised by two flops, outp read once done is |
| cmp_clk, sel | out | the comparator pair's clock and half (1 = nFET); `sel` changes only while `cmp_clk` is low |
| dac_d[7:0], dac_rst, dac_trk, dac_hold, dac_cal | out | the DAC and sample-and-hold (blocks/dac, "Ports and behaviour") |
| trim_n[5:0], trim_p[5:0] | out | each half's trim code (reset 32, untrimmed), written only while `cmp_clk` is low |
| code[7:0], valid | out | the last code (also the skip's previous code), and a one-cycle strobe with each new one |
| busy, cal_busy, clk_req | out | converting; calibrating; the clock is needed (a request pending, or work under way) |

Every output is a flop's output (no glitch reaches the DAC's switches or the comparator's clock), except the three
status lines, which decode the state register.

## Behaviour

**A conversion.** After at least `TRACK` cycles (1 µs) of track, a synchronised `start` takes `kind` and runs:
`dac_rst` falls (the sample), then `dac_trk` falls, then `dac_hold` rises (one cycle each, so track and hold never
overlap). Then bits 7 to 0: a bit the skip knows is loaded at once (no trial on the DAC, no comparator clock); any
other is put on trial (`dac_d[n]` = 1 with the decided bits above it), left `SETTLE` cycles (250 ns, the DAC's
settling row), and decided by one comparator clock that ends when the synchronised `done` rises, the bit being
`outp`. `sel` is 1 for the MSB trial (the nFET half decides the MSB) and NOT code[7] after it (the top README,
"Design decisions": the bottom-plate sampling inverts, so codes below 128 put the comparator's inputs high).
At the end the code is published with `valid`, the DAC's bits are cleared, then `dac_rst` rises, `dac_hold` falls and
`dac_trk` rises, one cycle apart.

**The skip** (thesis 7.2.2, its pseudo-code exactly, as `slope_pair/model/sar.py` has it): the previous conversion's
code and kind are kept; mode = 1 after a minimum, 0 after a maximum; extrema mode starts on when the skip is enabled
and a previous conversion exists (none after a reset). In extrema mode a bit whose previous value equals the mode is
skipped and loaded with the mode; an evaluated bit equal to the mode ends extrema mode. A skipped step costs one
clock cycle and no comparator decision or DAC trial (the thesis's design keeps the clock count and saves the
energy; here the step is also shorter).

**No hang.** A comparator clock that sees no `done` within `TIMEOUT` cycles (750 ns) is ended by the counter, and the
bit is loaded 0 (the model's `timeout_decision`); a calibration vote that times out counts as not outp. With both
inputs equal (the comparator never decides) a conversion takes at most 8 × (1 + SETTLE + TIMEOUT + 1) cycles after
the sample, and it is tested so.

**Calibration** (blocks/comparator/README.md; `slope_pair/model/calibration.py`), after a reset and on `cal_req`:
track ends, hold and the DAC's tie (`dac_cal`) are set, the reset falls and the DAC takes code 255, so both comparator
inputs sit at the hand-over level (0.58 VDD); after `CAL_WAIT` cycles (1 µs) the nFET half (sel = 1) and then the pFET
half (sel = 0) each run a 6-bit search from the top: a trial bit is kept unless a majority of three decisions (two
equal ones end the step) says outp. The codes stay until the next calibration. Each vote is a full comparator clock
with `GAP` (3) low cycles before it, so the comparator has reset and the synchronised `done` has fallen.

## Timing

The step clock and the RTL's parameters come from the spec's rows (`digital_flow` in `spec/spec.yaml`;
`slope_pair.digital.constraints.rtl_parameters`, and a test holds the RTL's defaults to them):

| parameter | cycles at 50 ns | from |
|---|---|---|
| SETTLE | 5 (250 ns) | dac.settling_time, 250 ns: the trial has settled before the comparator's clock |
| TIMEOUT | 15 (750 ns) | three times cmp.decision_time (250 ns): a decision inside the row's limit, plus the synchroniser's two cycles, always lands before the timeout, with a factor of two for the slow corner's margin |
| CAL_WAIT | 20 (1 µs) | blocks/dac/README.md: 1 µs after the tie's code before the first decision |
| TRACK | 20 (1 µs) | blocks/dac/README.md: at least 1 µs of track before a sample |

A step takes 1 (trial) + SETTLE + the decision rounded up to the clock + 2 (synchroniser) + 1 cycles: 15 when the
decision comes at 250 ns, 22 when it times out; a skipped step 2. With the sample's 3 and the end's 4 cycles, a
conversion takes at most 127 cycles (6.4 µs) with every decision at the row's limit and 183 cycles (9.2 µs) when every
step times out: inside the 10 µs of the 100 kS/s the comparator's rows were derived for. At 20 MHz the logic closes
timing with margin at every corner (over 33 ns of the 50 ns period left as setup slack: sar_logic.setup_slack in
`datasheet.md`, `make signoff BLOCK=sar_logic`); what the period buys is the resolution of the counted delays (50 ns),
and what it costs is dynamic energy while busy (the clock stops when idle).

Why counted delays and a clock rather than a delay line (a truly self-timed loop): a standard-cell delay chain's delay
moves by a large factor between ss_cold and ff_hot (the kit's Liberty timing at the two corners), so a settling delay
sized for ss_cold wastes most of its time at ff_hot, and it cannot be checked by static timing; a counted delay on a
gated clock is exact, is checked by STA at every corner, and costs only leakage when the clock is stopped. The loop is
still paced by the comparator: a step ends on `done`, not on a fixed count.

## Static current

The binding `adc.static_current` (< 100 nA, the whole converter, idle) is shared out in `sar_logic.static_current`'s
derivation: comparator 10 nA, DAC and sample-and-hold 5 nA, TDC 20 nA, buffer 30 nA, 10 nA in reserve, the logic 25 nA.
The logic's leakage is its flops' and gates' subthreshold current; it is measured in SPICE from the kit's cell
transistor netlists, idle after a reset with the clock stopped, at the full corner set's hot end (ff, 85 °C, 1.98 V)
and cold end (ss, −40 °C, 1.62 V), and printed beside the Liberty's figure (`datasheet.md`, `make signoff
BLOCK=sar_logic`: the Liberty 54 times the models' at the hot end; 0.2 against 0.31 nA at the cold end).

**The row is missed at the hot end, and why.** In the hd cells' idle current at ff, 85 °C, 1.98 V a reset flop
leaks several times a small gate, and the logic needs about 70 flops and 400–500 gates (the state machine, the
counters, the enable muxes of flops the library has no resettable enable form for). What was done, step by step, on
flow configurations of which only the last is in the repository (the earlier ones' cell counts and currents are not
kept: they cannot be rebuilt from it):

| attempt | cells | idle current, ff_hot |
|---|---|---|
| first routed macro: 86 flops, the flow's defaults (a clock tree of the largest clock buffers, drives up to _8, a buffer on every port, 1 ns hold uncertainty and the delay cells that brought) | | not measured (smaller macros below already miss) |
| hold uncertainty 0.1 ns (the skew margin only) | | not measured (the whole-macro operating point then took minutes) |
| 67 flops (the decided bits kept in dac_d, the calibration's search in the trim register, the track count in the step counter), clock tree of clkbuf_1..4, no cell of drive 6 and above | | above the last row's |
| no port buffers (the SDC's driving cell and load stand for the neighbours; STA checks them): the macro now | 567 | 50.3 nA (`datasheet.md`, `make signoff BLOCK=sar_logic`) |

25 nA is not within reach of a standard-cell logic that is always powered: the flops take most of it. The cure is
structural, for the converter's integration: keep only the state that must survive an idle period (the two trim
codes, the skip's previous code and kind, about 24 flops) powered, and switch the rest of the logic off between events
behind a header drawn from kit transistors (its wake-up, a few ns by estimate, is well inside the 1 µs of track before
a sample), or draw those retention registers as full-custom cells with long-channel devices. The binding
`adc.static_current` (< 100 nA) is what this costs: with the logic at 50 nA, the comparator (cmp.static_current) and
the DAC leave about 40 nA for the TDC and the buffer.

## Verification

- **Against the model** (`slope_pair/digital/rtlsim.py`, `tests/test_sar_logic_rtl.py`): 24 chips (8 at each CI
  corner: today's converter drawn with its MIM mismatch, comparator offsets, windows and top-plate division, some
  with an offset the trim cannot reach) of 420 conversions each (10 080): uniform inputs, extrema-like runs (the
  skip's premise holds), inputs a hair from a trial level, the rails, the skip on 85 % of the time; and two hang
  chips. The testbench calibrates each chip after its reset (comparator noise drawn for every vote, a tie error),
  then converts. Compared: both calibration codes; per conversion the code, the comparator clocks and which bits
  were clocked (the skip's decisions). Also checked on every cycle: track and hold never together, the DAC's bits
  cleared before its reset, sel and trim steady while the comparator is clocked, the comparator clocked only in hold
  or calibration, and every conversion and calibration bounded in cycles.
- **Mutants**, each a patch under `tests/patches/sar_logic/` that a test plants into a copy: the flipped MSB select in
  the RTL's own select logic (`rtl_flipped_msb_select`), and at the ports' wrapper (`tb/under_test.v`) the
  comparator's outputs swapped, register bit 1 stuck at 1, the nFET half's top trim bit stuck at 0; each must make the
  agreement fail. The routed netlist takes the select inverted at its ports (`ports_flipped_msb_select`: no new flow
  run).
- **Gate level**: the routed netlist with the kit's cell models (functional, unit delay) on the same cases.

## Flow and sign-off (`slope_pair/digital/`)

| step | how | pass when |
|---|---|---|
| constraints | `constraints.py` writes the SDC from `digital_flow` (clock 50 ns; setup uncertainty 1 ns, hold 0.1 ns; clock transition 0.5 ns; input and output delays 0.2 of the period; derates 0.95 / 1.05; max transition 1.5 ns, fanout 10, capacitance 0.1 pF) and passes the RTL's parameters to the flow | a test reads the SDC back and compares every number, and each corner's Liberty and RC scale, with the table; planted SDCs one step past each value fail |
| flow | `orfs.py`: the installed OpenROAD flow scripts (sky130hd) in a run folder of its own (`flow/config.mk`; nothing written into `$FLOW_HOME`), every CI corner's kit Liberty given to the flow so its repairs hold at each | the routed GDS, netlist, DEF and SPEF exist |
| STA | `sta.py`: OpenSTA per corner with the kit's Liberty (ss_n40C_1v60 for ss_cold, tt_025C_1v80, ff_100C_1v95 for ff_hot: each the nearest the kit has, never the faster side) and the flow's OpenRCX parasitics scaled by the corner's RC factor (1.10 / 1.00 / 0.90) | setup and hold slack >= 0, no slew, capacitance or fanout violator (OpenSTA's counts, matched with its listing), every driver annotated; the worst paths (least slack wherever printed) rebuilt from their lines agree; a report or SPEF the readers cannot read fails |
| DRC | the kit's KLayout deck (FEOL, BEOL, off-grid, floating metal) on a copy of the GDS with the pin shapes copied from datatype 16 to 20 (the kit's deck checks the drawing datatype); Magic `drc(full)` on the GDS read into Magic | 0 and 0 |
| LVS | Magic extracts the transistors of every cell from the GDS; netgen compares with a SPICE netlist written from the routed Verilog and the kit's cell SPICE (pins by the kit's order, the power pins on the macro's VDD/VSS), the antenna diode the DEF adds included; both .subckt lines carry the macro's pins in its symbol's order (Magic's port indices set so) | `Circuits match uniquely.`, no property errors (W and L within netgen's 1 %), every pin matched, both pin orders the symbol's (netgen pairs pins by name, so the order is checked apart); every fill and tap cell extracted empty |
| gate level | the routed netlist with the kit's cell models (functional, unit delay) on the RTL's 10^4 cases | no disagreement |
| static current | `leakage.py` (module docstring), at ff_hot and ss_cold | the row; the second method agrees |

Choices the layout designer would ask about:
- **Small clock buffers, no large drivers.** Left to itself the flow built the 20 MHz clock tree from clkbuf_16 and
  sized some gates to _4 and _8: the idle macro leaks in proportion to its transistors' width, so the tree is built
  from clkbuf_1..4 and cells of drive 6 and above are not used (the 50 ns period leaves over 33 ns of setup slack:
  `datasheet.md`).
- **Hold uncertainty 0.1 ns, setup 1 ns.** Setup takes the step oscillator's period jitter; a hold check compares two
  edges that are one edge, so only the tree's skew margin applies. With 1 ns on hold too, the flow filled a large
  share of the area with delay cells at ff_hot.
- **A loose core (25 % utilisation).** Detailed routing converges in a few iterations on two cores; the macro is
  about 130 um on a side. Denser placement would shorten the wires a little; it would not change any figure that
  binds (the clock is 50 ns, the energy is the DAC's and the comparator's).

Planted faults (each must fail its gate; `tests/test_signoff_sar_logic.py`), planted by `tests/macro_faults.py` into
copies of the GDS: one inverter of drive 2 swapped for its drive-1 sibling (LVS: the devices differ), a metal strap
between two neighbouring pins (LVS naming both nets), the via that joins an output's route to its pin removed (LVS
naming the net), and a metal square 0.2 um from a met3 pin (KLayout m3.2 and Magic met3.2; met2 0.10 um if the pins
are on met2). And on copies of the clean LVS netlists, netgen alone: one FET's W or L 1.1 % off fails (0.9 % passes),
two pins swapped in either .subckt line fail by the pin-order check.

## Results (`datasheet.md`, `make signoff BLOCK=sar_logic`)

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| setup slack (>= 0) | 36.59 ns | 33.88 ns | 37.43 ns |
| hold slack (>= 0) | 0.257 ns | 0.659 ns | 0.138 ns |
| static current, SPICE (<= 25 nA) | - | 0.312 nA | **50.3 nA** (missed: "Static current") |
| static current, Liberty (`when` states) | - | 0.2 nA | 2.71 µA |
| disagreements with the model, RTL / routed (10 128 conversions, 26 chips) | 0 / 0 | | |

The macro: 567 cells (67 flip-flops), die 128.74 × 128.74 µm; KLayout and Magic DRC 0 and 0; LVS matches with every
pin. The four mutants each fail the agreement (on 360 conversions of 6 chips, two a CI corner, seeded: 121
disagreements for the select in the RTL, 368 for the polarity, 357 for the stuck bit, 56 for the stuck trim bit, which
shows only where the search needs that bit; each printed by `pytest -s
tests/test_sar_logic_rtl.py::test_each_mutant_fails_the_agreement`).

"Before and after extraction" for a standard-cell block: the RTL against the routed netlist (both agree with the
model exactly); timing is signed off only on the routed netlist with its extracted parasitics (the flow's own
estimates steer its repairs), so no pre-layout slack is reported.
