# slope-pair specification: the ONE table of limits, corners and deliverables. Every row of the specification stays here.
#
# A row:  id, what, unit, binding (the specification's six rows) or stretch, its `limit` with the sense written out, the
#         `statistic` the bench reports, the `corners` set it is held at, the `views` it is held on (schematic =
#         pre-layout, extracted = post-layout C extraction), `specification` = the specification's words, printed beside the limit.
#         Senses (slope_pair.spec.Spec.check is the one checker):
#           below: X      value <  X   (strict: a value equal to X fails)
#           at_most: X    value <= X
#           at_least: X   value >= X
#           within: [A,B] A <= value <= B
#         A limit never changes. A binding row holds the specification's figure; a stretch row's limit is derived once from
#         the hand analysis in its `derivation` and is never eased (tests/test_spec.py holds every limit).
#         `needs: [deliverable ids]` names what must be built before a row can be measured (printed in the unmet
#         list); a row whose needs are all built must drop `needs` and be measured.
#         `out_of_reach: {analysis, attempts (three or more, each with its figure), best}` is the only way a row may
#         stand at a release; nothing else waives a row. A binding row that misses fails CI, always.
#         A stretch row that misses is printed in the unmet list and gates nothing else.
# deliverables: every cell, view and fault of the specification. One leaves the unmet list only by naming, in `test`, the
#         test or tests (file::function) that prove it; a test fails when a named test does not exist.
# release: no release is cut while the unmet list holds any row or deliverable, except out_of_reach rows.
release: null            # no release cut yet (first release = extracted SAR + matched models)

supply:
  nominal_vdd: 1.80
  lsb_bits: 8            # LSB = VDD / 2**8

corners:
  # name:      process section of sky130.lib.spice (mismatch twin = <process>_mm), temperature degC, VDD in V
  tt:         {process: tt, temp: 27,  vdd: 1.80}
  ss_cold:    {process: ss, temp: -40, vdd: 1.62}
  ff_hot:     {process: ff, temp: 85,  vdd: 1.98}   # "the hot corner"

corner_sets:
  ci: [tt, ss_cold, ff_hot]
  # full: every process x temperature x supply; built by slope_pair.spec (names like sf_85_1v62)
  full: {process: [tt, ss, ff, sf, fs], temp: [-40, 27, 85], vdd: [1.62, 1.80, 1.98]}

monte_carlo:
  seed: 20261216
  samples: {ci: 10, full: 200}   # ci: CI's form (see README, "CI time"); full: make signoff-long

# The SAR logic's digital flow (blocks/sar_logic; issue 9): the constraints the SDC, the RTL's parameters and the
# sign-off STA are written from (slope_pair.digital; tests/test_sar_logic_constraints.py compares each with these).
# Derivation (blocks/sar_logic/README.md, "Timing"): the step clock's period leaves whole cycles for the rows it serves:
# the DAC's settling (dac.settling_time, 250 ns = SETTLE cycles), the comparator's decision (cmp.decision_time, 250 ns:
# the timeout is three times that, so a decision inside the row's limit and the two-flop synchroniser's 2 cycles always
# land before it), the DAC's 1 us of track and of the calibration tie's settling.
digital_flow:
  # uncertainty: setup = the step oscillator's period jitter and the tree's skew estimate (1 ns, 2 % of the period);
  # hold compares launch and capture on the same edge, where period jitter does not enter: the skew margin only
  clock: {port: clk, period: 50.0e-9, uncertainty: {setup: 1.0e-9, hold: 0.1e-9}, transition: 0.5e-9}
  io_delay_fraction: 0.2        # input and output delays, a fraction of the period (the analog side's flops)
  derate: {early: 0.95, late: 1.05}
  limits: {max_transition: 1.5e-9, max_fanout: 10, max_capacitance: 0.1e-12}
  cycles:                       # the RTL's parameters, from the rows (a test recomputes each)
    settle: {row: dac.settling_time, factor: 1}      # ceil(limit / period)
    timeout: {row: cmp.decision_time, factor: 3}     # ceil(factor * limit / period)
    cal_wait: {time: 1.0e-6}                          # blocks/dac/README.md: 1 us after the tie's code
    track: {time: 1.0e-6}                             # blocks/dac/README.md: 1 us of track before a sample
  # corner -> the kit's hd Liberty nearest it (never faster: ss at 1.60 V for 1.62, ff at 100 C for 85 C) and the
  # wiring's RC scale from the flow's extraction (the platform's one RC set +-10 %: slow with more RC)
  corners:
    tt: {liberty: tt_025C_1v80, rc_scale: 1.00}
    ss_cold: {liberty: ss_n40C_1v60, rc_scale: 1.10}
    ff_hot: {liberty: ff_100C_1v95, rc_scale: 0.90}

rows:
  # ---------------------------------------------------------------- binding rows of the specification
  - id: adc.dnl
    what: differential non-linearity, worst code
    unit: LSB
    binding: true
    limit: {within: [-0.5, 0.5]}
    specification: DNL within +-0.5 LSB
    statistic: worst code over Monte Carlo, mean +- 3 sigma
    corners: full
    views: [schematic, extracted]
    needs: [dac.schematic, sar_logic.netlist, sar.layout]

  - id: adc.inl
    what: integral non-linearity, worst code
    unit: LSB
    binding: true
    limit: {within: [-1.0, 1.0]}
    specification: INL within +-1 LSB
    statistic: worst code over Monte Carlo, mean +- 3 sigma
    corners: full
    views: [schematic, extracted]
    needs: [dac.schematic, sar_logic.netlist, sar.layout]

  - id: adc.input_range
    what: input range as a fraction of VDD
    unit: VDD
    binding: true
    limit: {at_least: 0.90}
    specification: input range at least 90 % of VDD
    statistic: span of codes 0..255 transitions, worst corner
    corners: full
    views: [schematic, extracted]
    needs: [dac.schematic, sar_logic.netlist, sar.layout]

  - id: cmp.offset_sigma_n
    what: input-referred offset sigma of the nFET half (sel=1), at vcm = 0.75 VDD and 0.5 VDD
    unit: V
    binding: true
    limit: {below: 3.0e-3}
    specification: comparator offset sigma below 3 mV per half
    statistic: sample sigma over the Monte Carlo (mismatch + corner), worst of the two common modes
    corners: ci
    views: [schematic, extracted]
    conditions: {half: n, vcm_fraction: [0.75, 0.5]}

  - id: cmp.offset_sigma_p
    what: input-referred offset sigma of the pFET half (sel=0), at vcm = 0.25 VDD and 0.5 VDD
    unit: V
    binding: true
    limit: {below: 3.0e-3}
    specification: comparator offset sigma below 3 mV per half
    statistic: sample sigma over the Monte Carlo (mismatch + corner), worst of the two common modes
    corners: ci
    views: [schematic, extracted]
    conditions: {half: p, vcm_fraction: [0.25, 0.5]}

  - id: adc.static_current
    what: static supply current of the whole converter, idle (clocks stopped)
    unit: A
    binding: true
    limit: {below: 100.0e-9}
    specification: static current below 100 nA
    statistic: worst corner, nominal devices
    corners: full
    views: [schematic, extracted]
    needs: [dac.schematic, sar_logic.netlist, sar.layout, tdc.schematic, tdc.layout, buffer.array, buffer.layout]

  - id: buffer.retention
    what: gain-cell retention time at the hot corner (gate leakage not modelled by the kit)
    unit: s
    binding: true
    limit: {at_least: 1.0e-3}
    specification: gain-cell retention of at least 1 ms at the hot corner
    statistic: worst cell, worst stored level
    corners: [ff_hot]
    views: [schematic, extracted]
    needs: [buffer.gain_cell, buffer.layout]

  # ---------------------------------------------------------------- stretch rows: comparator pair
  - id: cmp.offset_sigma_diff
    what: sigma of Vos,n - Vos,p at mid-rail after each half's trim calibration (sets the DNL step at mid-scale)
    unit: LSB
    binding: false
    limit: {at_most: 0.1667}
    derivation: the mid-scale code width moves by (Vos,n - Vos,p); holding that step within the +-0.5 LSB DNL row
      at 3 sigma needs sigma <= 0.5/3 LSB. Measured on the residual offsets, each half calibrated per draw by the
      procedure of blocks/comparator/README.md (inputs tied at mid-rail, 6-bit search, 3 votes a step).
    specification: (derived) DNL within +-0.5 LSB at 3 sigma
    statistic: sample sigma over the Monte Carlo, same samples for both halves, each calibrated at its corner
    corners: ci
    views: [schematic, extracted]
    conditions: {vcm_fraction: 0.5, trim_bits: 6, votes: 3}

  - id: cmp.offset_systematic
    what: largest mismatch-free (nominal) offset over vcm 5 %..95 % of VDD, with the half the MSB selects
    unit: LSB
    binding: false
    limit: {at_most: 0.5}
    derivation: the systematic offset (layout asymmetry, the pFET/nFET hand-over) moves with the common mode, so it
      adds straight to the converter's INL; it may take half of adc.inl's +-1 LSB, the DAC the other half.
    specification: (derived) half of adc.inl's +-1 LSB
    statistic: worst over the vcm grid, nominal devices
    corners: ci
    views: [schematic, extracted]
    conditions: {vcm_fraction: [0.05, 0.95], vcm_points: 19}

  - id: cmp.decision_errors
    what: wrong decisions for inputs 1 mV apart over vcm 5 %..95 % of VDD, with the half the MSB selects
    unit: count
    binding: false
    limit: {at_most: 0}
    derivation: every SAR decision above 1 mV (0.14 LSB) must be right over the whole input range, or a code is
      missed.
    specification: (derived) rail-to-rail decisions
    statistic: count over the vcm grid, both signs, nominal devices
    corners: ci
    views: [schematic, extracted]
    conditions: {vin_diff: 1.0e-3, vcm_fraction: [0.05, 0.95], vcm_points: 19}

  - id: cmp.decision_time
    what: clk rise to done rise, inputs 1 mV apart, worst over the vcm grid
    unit: s
    binding: false
    limit: {at_most: 250.0e-9}
    derivation: a 100 kS/s conversion of 9 decisions at a 1 MHz clock leaves a 500 ns high phase; the comparator
      may take half of it.
    specification: (derived) 100 kS/s with a 1 MHz SAR clock
    statistic: worst over the vcm grid, nominal devices
    corners: ci
    views: [schematic, extracted]
    conditions: {vin_diff: 1.0e-3}

  - id: cmp.energy_per_decision
    what: supply energy per decision (one clock cycle), inputs 1 mV apart, at mid-rail
    unit: J
    binding: false
    limit: {at_most: 1.0e-12}
    derivation: 9 decisions per conversion should stay below an 8-bit MIM DAC's switching energy (about 256 x 8 fF
      x VDD^2, 7 pJ), so at most 1 pJ a decision.
    specification: (derived) below the DAC's switching energy
    statistic: worst of four cycles, nominal devices
    corners: ci
    views: [schematic, extracted]
    conditions: {vin_diff: 1.0e-3, vcm_fraction: 0.5}

  - id: cmp.static_current
    what: static current of the idle comparator pair, clock stopped low
    unit: A
    binding: false
    limit: {at_most: 10.0e-9}
    derivation: the comparator may take a tenth of the converter's 100 nA static budget.
    specification: (derived) a tenth of adc.static_current's 100 nA
    statistic: worst over sel = 0/1 and the inputs at 0.5 VDD, nominal devices
    corners: ci
    views: [schematic, extracted]

  - id: cmp.energy_per_decision_p
    what: supply energy per decision (one clock cycle) of the pFET half (sel = 0), inputs 1 mV apart, worst over
      its common-mode range 5 % .. 50 % of VDD
    unit: J
    binding: false
    limit: {at_most: 1.0e-12}
    derivation: the same budget as cmp.energy_per_decision (9 decisions below the DAC's switching energy); the
      pFET half makes every lower-half decision, so it is held to the nFET half's figure.
    specification: (derived) as cmp.energy_per_decision, for the half that decides the lower half
    statistic: worst of four cycles and of the decision grid's points below mid-rail, nominal devices
    corners: ci
    views: [schematic, extracted]
    conditions: {vin_diff: 1.0e-3, vcm_fraction: [0.05, 0.5]}

  - id: cmp.input_capacitance
    what: capacitance seen at each comparator input (inp, inn), worst over the pair's states (reset, evaluating,
      decided; sel = 0 and 1) and the common mode
    unit: F
    binding: false
    limit: {at_most: 50.0e-15}
    derivation: DAC plan (blocks/comparator/README.md, "DAC plan and the input capacitance") - a binary array of
      256 sky130_fd_pr__cap_mim_m3_1 units of 2 x 2 um (about 8 fF each, C_total about 2.05 pF); the top-plate
      parasitic C_p divides the DAC's output by 1 + C_p/C_total, so an input range of at least 97 % of VDD needs
      C_p <= 3 % of C_total = 61 fF; the top-plate reset switch and routing take about 11 fF, which leaves 50 fF
      for the comparator input on the top plate.
    specification: (derived) input range at least 97 % of VDD from the DAC plan
    statistic: largest small-signal input capacitance over inputs, states and common modes, nominal devices
    corners: ci
    views: [schematic, extracted]
    conditions: {vcm_fraction: [0.05, 0.5, 0.95]}

  - id: cmp.trim_step
    what: largest step of either half's trim at mid-rail (between adjacent codes), nominal devices
    unit: LSB
    binding: false
    limit: {at_most: 0.2}
    derivation: the calibration leaves each half's residual uniform over one step (sigma = step / sqrt(12)); giving
      the quantisation of both halves a quarter of cmp.offset_sigma_diff's variance, 2 step^2 / 12 <= (0.1667 /
      2)^2, needs step <= 0.204 LSB, taken as 0.2 LSB.
    specification: (derived) a quarter of cmp.offset_sigma_diff's variance
    statistic: worst over both halves and all 63 code steps, from each bit's measured weight
    corners: ci
    views: [schematic, extracted]
    conditions: {vcm_fraction: 0.5, trim_bits: 6}

  - id: cmp.trim_range
    what: trim range of the weaker half and direction at mid-rail, in units of that half's untrimmed offset sigma
    unit: sigma
    binding: false
    limit: {at_least: 4.0}
    derivation: the trim must cancel any offset within +-4 sigma of the untrimmed spread (all but 6e-5 of the chips);
      a chip beyond the range keeps offset - range as its residual.
    specification: (derived) +-4 sigma of the untrimmed offset
    statistic: min over halves and both directions of |Vos(code 0 or 63) - Vos(code 32)| (nominal devices) divided by
      the half's Monte Carlo sigma at mid-rail, same corner and view
    corners: ci
    views: [schematic, extracted]
    conditions: {vcm_fraction: 0.5, trim_bits: 6}

  - id: cmp.extraction_ratio
    what: extracted / schematic ratio of the decision time and of the energy per decision (both halves' energy rows),
      the larger of the three
    unit: ratio
    binding: false
    limit: {at_most: 1.5}
    derivation: the specification asks every ratio above 1.5 to be explained; the layout is held to it (local wiring, no
      full-length tracks), so parasitics cost at most half again in speed and energy.
    specification: (derived) the specification's 1.5 for a figure after extraction
    statistic: largest of decision_time, energy_per_decision and energy_per_decision_p, extracted over schematic, same
      corner
    corners: ci
    views: [extracted]

  # ---------------------------------------------------------------- stretch rows: DAC and sample-and-hold (blocks/dac)
  # The analysis behind each limit: blocks/dac/README.md, "Hand analysis". The DAC and the hold array are two equal
  # binary MIM arrays with both top plates reset to VDD, so the code edges sit at k VDD / 256 whatever the top-plate
  # parasitic; the rows below take what the converter's binding rows leave to them.
  - id: dac.dnl
    what: DNL of the DAC and sample-and-hold with an ideal comparator (the edge where vhold equals vdac(k)), worst code
    unit: LSB
    binding: false
    limit: {within: [-0.25, 0.25]}
    derivation: adc.dnl's +-0.5 LSB split in halves, the DAC's half and the comparator's (the hand-over step Vos,n - Vos,p
      of row cmp.offset_sigma_diff at code 128, its noise, the droop); the DAC's major carry falls on code 127, next to
      the hand-over, so the halves are a budget each code must keep, not a sum at one code.
    specification: (derived) half of adc.dnl's +-0.5 LSB
    statistic: worst code over Monte Carlo, mean + 3 sigma of each draw's worst |DNL| (bit weights every draw, settled
      levels on the first, agreeing code by code)
    corners: ci
    views: [schematic, extracted]

  - id: dac.inl
    what: INL (endpoint fit) of the DAC and sample-and-hold with an ideal comparator, worst code
    unit: LSB
    binding: false
    limit: {within: [-0.5, 0.5]}
    derivation: adc.inl's +-1 LSB split in halves, the DAC's half and the comparator's systematic offset's half (row
      cmp.offset_systematic, at most 0.5 LSB).
    specification: (derived) half of adc.inl's +-1 LSB
    statistic: worst code over Monte Carlo, mean + 3 sigma of each draw's worst |INL|
    corners: ci
    views: [schematic, extracted]

  - id: dac.gain_error
    what: full-scale gain error of the DAC against the held input, LSB of the endpoint fit / ideal LSB - 1
    unit: ratio
    binding: false
    limit: {within: [-0.03, 0.03]}
    derivation: a gain error takes its size off the input range at the top; the issue's goal of an input range of at
      least 97 % of VDD (adc.input_range binds 90 %) leaves 3 %.
    specification: (derived) input range at least 97 % of VDD
    statistic: worst over the Monte Carlo draws
    corners: ci
    views: [schematic, extracted]

  - id: dac.sh_pedestal
    what: offset of the held input against the DAC's levels, |T_1 / LSB - 1| (the reset devices' charge injection at
      the sample)
    unit: LSB
    binding: false
    limit: {at_most: 0.5}
    derivation: the pedestal moves every edge alike, so adc.dnl and adc.inl (endpoint fit) do not see it and
      adc.input_range loses it at one end (0.2 % of VDD); the behavioural view carries none, so it must stay within
      half of model.code_agreement's 1 LSB.
    specification: (derived) half of the model's 1-LSB code agreement
    statistic: nominal devices
    corners: ci
    views: [schematic, extracted]

  - id: dac.sh_droop
    what: change of vhold - vdac over one conversion's hold time, referred to the input, worst of the bench's states
    unit: LSB
    binding: false
    limit: {at_most: 0.1}
    derivation: droop between the MSB and the LSB decisions moves late edges against early ones (DNL at the major
      carries); dac.dnl's 0.25 LSB less the mismatch's 0.13 LSB (hand analysis, mean + 3 sigma) leaves 0.12 LSB.
    specification: (derived) dac.dnl's budget beyond mismatch
    statistic: worst state, nominal devices
    corners: [ff_hot]
    views: [schematic, extracted]
    conditions: {t_hold: 10.0e-6}

  - id: dac.settling_time
    what: time after a code edge until both top plates stay within half an LSB (at the top plate) of their final
      level, worst code
    unit: s
    binding: false
    limit: {at_most: 2.5e-7}
    derivation: the SAR clock of cmp.decision_time (1 MHz, 500 ns phases); a trial is set after a decision and must
      settle before the next rising edge; the DAC takes half of that low phase.
    specification: (derived) settling to 1/2 LSB within the SAR step
    statistic: worst over the 256 codes and both nodes, nominal devices
    corners: ci
    views: [schematic, extracted]

  - id: dac.energy_per_conversion
    what: supply energy of the DAC's switching in one plain SAR conversion (no skip), averaged over codes
    unit: J
    binding: false
    limit: {at_most: 3.0e-12}
    derivation: the issue's aim; with nine comparator decisions of at most 1 pJ each (cmp.energy_per_decision) a
      conversion then stays near 12 pJ, the thesis's order for its SAR.
    specification: (derived) the issue's 3 pJ at tt
    statistic: average over codes, nominal devices, transistor level
    corners: [tt]
    views: [schematic, extracted]

  - id: dac.area
    what: area of the DAC and sample-and-hold cell (bounding box)
    unit: um2
    binding: false
    limit: {at_most: 6000}
    derivation: 512 units of 1.25 um at the capm rule pitch of 2.73 um with a ring of dummies (34 x 18 positions) take
      4560 um^2; switches and wiring add 30 %.
    specification: (derived) the unit size the DNL and energy rows allow
    statistic: layout bounding box
    corners: [tt]
    views: [extracted]


  # ---------------------------------------------------------------- stretch rows: SAR logic (blocks/sar_logic)
  - id: sar_logic.setup_slack
    what: worst setup slack of the routed SAR logic at the step clock (digital_flow), the corner's Liberty and RC
    unit: s
    binding: false
    limit: {at_least: 0.0}
    derivation: the logic must close timing at its clock; a negative slack is a wrong register at some corner.
    specification: (derived) timing met at the slow and fast corners
    statistic: worst path, OpenSTA on the routed netlist with the flow's extracted parasitics scaled per corner
    corners: ci
    views: [extracted]

  - id: sar_logic.hold_slack
    what: worst hold slack of the routed SAR logic, the corner's Liberty and RC
    unit: s
    binding: false
    limit: {at_least: 0.0}
    derivation: as sar_logic.setup_slack, for the early side; a negative hold slack is a race that no clock period
      cures.
    specification: (derived) timing met at the slow and fast corners
    statistic: worst path, OpenSTA on the routed netlist with the flow's extracted parasitics scaled per corner
    corners: ci
    views: [extracted]

  - id: sar_logic.static_current
    what: static supply current of the routed SAR logic, idle (clock stopped), from the cells' transistor netlists
    unit: A
    binding: false
    limit: {at_most: 25.0e-9}
    derivation: adc.static_current's 100 nA shared out (blocks/sar_logic/README.md, "Static current"); comparator
      10 nA (cmp.static_current), DAC and sample-and-hold 5 nA, TDC 20 nA, buffer 30 nA, 10 nA kept in reserve; the
      logic's 67 flip-flops at about 0.26 nA each at the hot end (the flow notes' dfrtp_1) take most of its 25 nA.
    specification: (derived) a quarter of adc.static_current's 100 nA
    statistic: SPICE operating point after a reset with every input low, the kit's cell netlists, nominal devices
    corners: [ff_hot, ss_cold]
    views: [extracted]

  - id: sar_logic.model_disagreements
    what: conversions, skip decisions, step counts and calibration codes that differ between the logic and the
      behavioural model's SAR, seeded cases
    unit: count
    binding: false
    limit: {at_most: 0}
    derivation: the issue's own figure, identical codes, skip decisions and step counts on at least 10^4 cases.
    specification: (derived) the logic agrees with the model bit for bit
    statistic: count over the seeded cases (RTL on the schematic view, the routed netlist on the extracted view)
    corners: [tt]
    views: [schematic, extracted]

  # ---------------------------------------------------------------- stretch rows: the converter assembled (blocks/sar)
  # The comparator pair, the DAC with its sample-and-hold and the SAR logic (its RTL under ngspice's d_cosim) converting
  # together (issue 15; blocks/sar/README.md). `extracted` here: the comparator pair and the DAC from their Magic C
  # extractions, the logic its RTL (the converter's own layout is sar.layout, not yet built).
  - id: sar.wrong_decision_margin
    what: largest comparator input difference vdac - vhold (read t_look before the comparator's clock) that a decision
      of a conversion took against its sign, over every decision of the conversion bench's 24-input table
    unit: LSB
    binding: false
    limit: {at_most: 0.1}
    derivation: a decision taken against an input difference m moves its code edge by m / g at the input (g = C_total /
      (C_total + C_p), 0.81 .. 0.85 on both views); a code's width is the difference of its two edges, so it moves by up
      to 2 m / g. adc.dnl's +-0.5 LSB less the DAC's +-0.25 (dac.dnl) leaves +-0.25 LSB for what the comparator adds to
      the edges; 2 m / g <= 0.25 with g >= 0.8 gives m <= 0.1 LSB at the comparator's inputs. Kickback, threshold
      memory and the offset left after the calibration all count.
    specification: (derived) adc.dnl's +-0.5 LSB less the DAC's half
    statistic: worst over the bench's decisions, nominal devices
    corners: ci
    views: [schematic, extracted]
    conditions: {t_look: 1.0e-9}

  - id: sar.model_code_agreement
    what: largest difference between a code of the converter at transistor level and the behavioural view's code for
      the same chip (its DAC's settled levels, its halves' offsets at the trim codes the logic found), 24-input table
    unit: LSB
    binding: false
    limit: {at_most: 1}
    derivation: the specification's own figure for the replay (model.code_agreement, every code within 1 LSB of the model), held
      on the issue's 24-input table before the ECG-like cases are replayed.
    specification: every code within 1 LSB of the model
    statistic: worst conversion of the table, nominal devices
    corners: ci
    views: [schematic, extracted]

  # ---------------------------------------------------------------- stretch rows: later blocks
  - id: model.code_agreement
    what: largest difference between a transistor-level code and the behavioural model's, ECG-like cases
    unit: LSB
    binding: false
    limit: {at_most: 1}
    derivation: the specification's own figure, every code within 1 LSB of the model.
    specification: every code within 1 LSB of the model
    statistic: worst code over tests/cases/
    corners: [tt]
    views: [extracted]
    needs: [model.behavioural, model.ecg_cases, sar.layout, sar.replay]

  - id: tdc.counter_bits
    what: TDC counter width, cleared by each event
    unit: bit
    binding: false
    limit: {at_least: 10}
    derivation: the specification's own figure, a 10-bit counter (1024 time steps between events).
    specification: 10-bit counter
    statistic: design value, checked by a transistor-level count
    corners: ci
    views: [extracted]
    needs: [tdc.schematic, tdc.layout]

  - id: buffer.words
    what: gain-cell buffer words of 18 bits (8-bit voltage + 10-bit time)
    unit: word
    binding: false
    limit: {at_least: 8}
    derivation: the specification's own figure, about 8 words of 18 bits (8-bit code + 10-bit time).
    specification: about 8 words of 18 bits
    statistic: design value, checked by the write-and-read pattern test
    corners: ci
    views: [extracted]
    needs: [buffer.array, buffer.layout, buffer.pattern_test]

  - id: buffer.pattern_errors
    what: bit errors in the transistor-level write-and-read pattern test
    unit: count
    binding: false
    limit: {at_most: 0}
    derivation: the specification's own figure, the buffer passes a write-and-read pattern test.
    specification: the buffer passes a write-and-read pattern test
    statistic: count over the pattern, all corners
    corners: ci
    views: [extracted]
    needs: [buffer.array, buffer.layout, buffer.pattern_test]

# ---------------------------------------------------------------- deliverables: every cell, view and fault of the specification
# `test: null` = not built yet (printed in the unmet list).
deliverables:
  # comparator pair (blocks/comparator)
  - id: comparator.schematic
    what: comparator pair schematic with its benches
    test: tests/test_comparator_benches.py::test_every_comparator_row_is_measured_and_recorded_at_every_ci_corner
  - id: comparator.layout
    what: comparator pair layout (DRC both decks, LVS pins and sizes)
    test: [tests/test_signoff_comparator.py::test_clean_layout_magic_drc_is_zero,
           tests/test_signoff_comparator.py::test_clean_layout_klayout_drc_is_zero,
           tests/test_signoff_comparator.py::test_clean_layout_lvs_matches_pins_and_sizes]
  - id: comparator.fault.schematic_missize
    what: comparator input pair mis-sized in the schematic (offset rows)
    test: tests/test_comparator_schematic_fault.py::test_missized_input_pair_fails_both_offset_rows
  - id: comparator.fault.missize
    what: comparator input pair mis-sized in the layout (LVS)
    test: tests/test_signoff_comparator.py::test_fault_missize_input_fails_lvs_with_a_property_error
  - id: comparator.fault.short
    what: comparator layout net shorted (LVS)
    test: tests/test_signoff_comparator.py::test_fault_short_fails_lvs_naming_both_nets
  - id: comparator.fault.open
    what: comparator layout net opened (LVS)
    test: tests/test_signoff_comparator.py::test_fault_open_fails_lvs_naming_the_net
  - id: comparator.fault.spacing
    what: comparator metal spacing cut (DRC both decks)
    test: [tests/test_signoff_comparator.py::test_fault_spacing_fails_magic_drc,
           tests/test_signoff_comparator.py::test_fault_spacing_fails_klayout_beol_check]
  - id: comparator.fault.poly_spacing
    what: comparator poly spacing cut (FEOL, DRC both decks)
    test: [tests/test_signoff_comparator.py::test_fault_poly_spacing_fails_magic_drc,
           tests/test_signoff_comparator.py::test_fault_poly_spacing_fails_klayout_feol_check]
  - id: comparator.fault.offgrid
    what: comparator shape off the manufacturing grid (KLayout off-grid)
    test: tests/test_signoff_comparator.py::test_fault_offgrid_fails_klayout_offgrid_check
  - id: comparator.fault.trim_missing
    what: the comparator trim's largest element left out of the layout (LVS)
    test: tests/test_signoff_comparator.py::test_fault_trim_missing_fails_lvs_with_a_device_missing
  - id: comparator.fault.trim_stuck
    what: the comparator trim's largest bit stuck in the schematic (the residual row fails)
    test: tests/test_comparator_schematic_fault.py::test_trim_stuck_fails_the_residual_row_and_passes_the_binding_rows
  - id: model.calibration
    what: the comparator trim calibration in the behavioural view
    test: [tests/test_model_calibration.py::test_noise_free_search_finds_the_largest_code_deciding_outn,
           tests/test_model_calibration.py::test_each_step_is_a_majority_of_fresh_votes,
           tests/test_model_calibration.py::test_a_stuck_top_element_corrects_one_sign_only_and_breaks_the_residual_sigma,
           tests/test_model_calibration.py::test_a_sar_chip_takes_its_calibrated_offsets]
  # behavioural view
  - id: model.behavioural
    what: Python behavioural view (extrema sampler, Bezier reconstruction, SAR, TDC, buffer)
    test: [tests/test_model_sampler.py::test_ideal_tone_gives_two_events_a_period_alternating_at_the_true_extrema,
           tests/test_model_sampler.py::test_front_end_defaults_find_the_ideal_events_of_clean_ecg,
           tests/test_model_reconstruct.py::test_table_4_1_is_reproduced_on_the_test_tones,
           tests/test_model_sar.py::test_ideal_sar_is_the_floor_quantiser,
           tests/test_model_sar.py::test_skip_reproduces_the_thesis_16_7_percent_at_10_bits,
           tests/test_model_transfer.py::test_dnl_of_code_128_is_the_offset_difference,
           tests/test_model_tdc_buffer.py::test_overflow_saturates_at_all_ones_and_flags,
           tests/test_model_tdc_buffer.py::test_word_held_past_retention_reads_lost_without_refresh,
           tests/test_model_pipeline.py::test_command_figures_rebuilt_from_its_own_csv,
           tests/test_model_pipeline.py::test_each_mutant_fails_a_within_one_lsb_check_on_the_committed_cases]
  - id: model.ecg_cases
    what: bursty ECG-like waveforms synthesised in tests/cases/
    test: [tests/test_model_cases.py::test_committed_file_regenerates_byte_for_byte,
           tests/test_model_cases.py::test_at_least_six_ecg_cases_and_both_tones]
  # SAR ADC
  - id: dac.schematic
    what: 8-bit MIM charge-redistribution DAC schematic
    test: [tests/test_dac.py::test_every_dac_row_is_measured_recorded_and_agrees_with_its_second_method]
  - id: dac.layout
    what: DAC layout (DRC, LVS)
    test: [tests/test_signoff_dac.py::test_clean_layout_magic_drc_is_zero,
           tests/test_signoff_dac.py::test_clean_layout_klayout_drc_is_zero,
           tests/test_signoff_dac.py::test_clean_layout_lvs_matches_pins_and_sizes,
           tests/test_signoff_dac.py::test_pex_netlist_has_the_block_subckt_and_ports]
  - id: sar_logic.netlist
    what: SAR logic (MSB-selected comparator half, extrema-enhanced skip)
    test: [tests/test_sar_logic_rtl.py::test_rtl_agrees_with_the_model_on_ten_thousand_cases,
           tests/test_sar_logic_constraints.py::test_rtl_parameter_defaults_are_the_tables_cycles,
           tests/test_signoff_sar_logic.py::test_flow_builds_the_macro]
  - id: sar_logic.layout
    what: SAR logic layout (standard cells through a flow; DRC, LVS)
    test: [tests/test_signoff_sar_logic.py::test_clean_macro_klayout_drc_is_zero,
           tests/test_signoff_sar_logic.py::test_clean_macro_magic_drc_is_zero,
           tests/test_signoff_sar_logic.py::test_clean_macro_lvs_matches_with_pins,
           tests/test_signoff_sar_logic.py::test_sta_rows_met_at_the_ci_corners]
  - id: sar_logic.calibration
    what: the SAR logic's trim calibration reaches the model's codes for the same seeded offsets
    test: [tests/test_sar_logic_rtl.py::test_calibration_reaches_the_models_codes_for_the_same_offsets]
  - id: sar_logic.no_hang
    what: with the comparator's inputs equal (no decision) every step ends by the counted timeout
    test: [tests/test_sar_logic_rtl.py::test_no_hang_with_equal_inputs_every_step_ends_by_the_timeout]
  - id: sar_logic.gate_level
    what: the routed netlist, simulated with the kit's cell models, agrees with the model
    test: [tests/test_sar_logic_gate_level.py::test_routed_netlist_agrees_with_the_model_on_ten_thousand_cases,
           tests/test_sar_logic_gate_level.py::test_a_mutant_at_the_routed_netlists_ports_fails]
  - id: sar_logic.mutant.flipped_msb_select
    what: the logic's MSB select flipped fails the agreement with the model
    test: [tests/test_sar_logic_rtl.py::test_each_mutant_fails_the_agreement]
  - id: sar_logic.mutant.comparator_polarity_swap
    what: the comparator's outputs swapped at the logic fails the agreement
    test: [tests/test_sar_logic_rtl.py::test_each_mutant_fails_the_agreement]
  - id: sar_logic.mutant.stuck_bit
    what: a register bit stuck fails the agreement
    test: [tests/test_sar_logic_rtl.py::test_each_mutant_fails_the_agreement]
  - id: sar_logic.mutant.trim_bit_stuck
    what: a trim bit stuck fails the calibration's agreement
    test: [tests/test_sar_logic_rtl.py::test_each_mutant_fails_the_agreement]
  - id: sar.schematic
    what: the converter's top cell (comparator pair, DAC and sample-and-hold, the SAR logic as a symbol whose simulation
      view is its RTL under d_cosim and whose LVS view is the routed netlist)
    test: [tests/test_sar.py::test_top_cell_wires_the_three_blocks_as_the_ports_say,
           tests/test_sar.py::test_logic_symbol_pins_are_the_rtl_ports_in_order,
           tests/test_sar.py::test_the_logic_symbols_lvs_view_is_the_routed_netlist]
  - id: sar.conversion_bench
    what: the conversion bench (xschem template, plain ngspice and CACE) - reset, the logic's calibration, conversions;
      per conversion the code, steps and skipped bits, per decision the half, the decision and the input difference
    test: [tests/test_sar.py::test_the_table_at_the_ci_corners_is_measured_recorded_and_agrees_with_its_second_methods,
           tests/test_sar.py::test_cace_runs_the_conversion_bench]
  - id: sar.step_oscillator
    what: the logic's step clock from an oscillator of the project's own (the converter's clk comes from a port for now)
    test: null
  - id: sar.layout
    what: the SAR laid out whole (DAC, comparator pair, logic; DRC, LVS, extraction)
    test: null
  - id: sar.replay
    what: transistor replay of tests/cases/ against the model, every code within 1 LSB
    test: null
  - id: sar.mutant.flipped_msb_select
    what: a flipped MSB select fails the replay
    test: null
  - id: sar.mutant.halved_msb_cap
    what: a halved MSB capacitor fails the replay
    test: null
  # TDC
  - id: tdc.schematic
    what: current-starved ring oscillator and 10-bit counter cleared by each event
    test: null
  - id: tdc.layout
    what: TDC layout (DRC, LVS, extraction)
    test: null
  # gain-cell buffer
  - id: buffer.gain_cell
    what: 2T/3T gain cell
    test: null
  - id: buffer.array
    what: gain-cell array of 8 words x 18 bits with its periphery
    test: null
  - id: buffer.layout
    what: buffer layout (DRC, LVS, extraction)
    test: null
  - id: buffer.pattern_test
    what: transistor-level write-and-read pattern test of the buffer
    test: null
  # views for integration
  - id: view.lef
    what: LEF of the converter block
    test: null
  - id: view.liberty
    what: Liberty of the converter block (each entry type checked by simulation)
    test: null
  - id: view.verilog
    what: Verilog model of the converter block
    test: null
  # planted faults of each later block (a key device mis-sized, a net shorted, a net opened, a spacing cut)
  - id: dac.fault.missize
    what: DAC key device mis-sized
    test: [tests/test_signoff_dac.py::test_fault_missize_fails_lvs_with_a_property_error]
  - id: dac.fault.short
    what: DAC net shorted
    test: [tests/test_signoff_dac.py::test_fault_short_fails_lvs_naming_both_nets]
  - id: dac.fault.open
    what: DAC net opened
    test: [tests/test_signoff_dac.py::test_fault_open_fails_lvs_naming_the_net]
  - id: dac.fault.spacing
    what: DAC spacing cut
    test: [tests/test_signoff_dac.py::test_fault_spacing_fails_both_decks_on_capm_spacing]
  - id: dac.fault.halved_msb_schematic
    what: DAC MSB capacitor halved in the schematic (dac.dnl fails)
    test: [tests/test_dac.py::test_halved_msb_capacitor_fails_dac_dnl]
  - id: dac.fault.halved_msb_layout
    what: DAC MSB capacitor halved in the layout (LVS fails)
    test: [tests/test_signoff_dac.py::test_fault_halved_msb_fails_lvs_with_half_the_msb_units]
  - id: sar_logic.fault.missize
    what: SAR logic key device mis-sized
    test: [tests/test_signoff_sar_logic.py::test_fault_missize_fails_lvs]
  - id: sar_logic.fault.short
    what: SAR logic net shorted
    test: [tests/test_signoff_sar_logic.py::test_fault_short_fails_lvs_naming_both_nets]
  - id: sar_logic.fault.open
    what: SAR logic net opened
    test: [tests/test_signoff_sar_logic.py::test_fault_open_fails_lvs_naming_the_net]
  - id: sar_logic.fault.spacing
    what: SAR logic spacing cut
    test: [tests/test_signoff_sar_logic.py::test_fault_spacing_fails_klayout_drc_on_its_rule,
           tests/test_signoff_sar_logic.py::test_fault_spacing_fails_magic_drc]
  - id: tdc.fault.missize
    what: TDC key device mis-sized
    test: null
  - id: tdc.fault.short
    what: TDC net shorted
    test: null
  - id: tdc.fault.open
    what: TDC net opened
    test: null
  - id: tdc.fault.spacing
    what: TDC spacing cut
    test: null
  - id: buffer.fault.missize
    what: buffer key device mis-sized
    test: null
  - id: buffer.fault.short
    what: buffer net shorted
    test: null
  - id: buffer.fault.open
    what: buffer net opened
    test: null
  - id: buffer.fault.spacing
    what: buffer spacing cut
    test: null
  # two LVS-only damages of a copy on every block with a layout: one device's W or L just past netgen's 1 % tolerance
  # (and just inside it, which must pass), and two ports swapped in the .subckt line of either netlist
  - id: comparator.fault.lvs_size
    what: comparator, one device's W 1.1 % off in a copy of the layout netlist fails LVS (0.9 % passes)
    test: [tests/test_signoff_lvs_damage.py::test_a_device_width_off_by_more_than_netgens_tolerance_fails_lvs]
  - id: comparator.fault.lvs_ports
    what: comparator, two ports swapped in the .subckt line of a copy of either netlist fail LVS
    test: [tests/test_signoff_lvs_damage.py::test_two_ports_swapped_in_a_subckt_line_fail_lvs_on_the_port_order]
  - id: dac.fault.lvs_size
    what: DAC, one device's W 1.1 % off in a copy of the layout netlist fails LVS (0.9 % passes)
    test: [tests/test_signoff_lvs_damage.py::test_a_device_width_off_by_more_than_netgens_tolerance_fails_lvs]
  - id: dac.fault.lvs_ports
    what: DAC, two ports swapped in the .subckt line of a copy of either netlist fail LVS
    test: [tests/test_signoff_lvs_damage.py::test_two_ports_swapped_in_a_subckt_line_fail_lvs_on_the_port_order]
  - id: sar_logic.fault.lvs_size
    what: SAR logic, one device's W or L 1.1 % off in a copy of the layout netlist fails LVS (0.9 % passes)
    test: [tests/test_signoff_sar_logic.py::test_one_device_size_just_past_netgens_one_percent_fails_and_just_inside_passes]
  - id: sar_logic.fault.lvs_ports
    what: SAR logic, two pins swapped in the .subckt line of a copy of either netlist fail LVS
    test: [tests/test_signoff_sar_logic.py::test_two_pins_swapped_in_a_subckt_line_fail_by_the_port_order_check]
  - id: tdc.fault.lvs_size
    what: TDC, one device's W or L just past netgen's tolerance in a copy fails LVS
    test: null
  - id: tdc.fault.lvs_ports
    what: TDC, two ports swapped in a copy's .subckt line fail LVS
    test: null
  - id: buffer.fault.lvs_size
    what: buffer, one device's W or L just past netgen's tolerance in a copy fails LVS
    test: null
  - id: buffer.fault.lvs_ports
    what: buffer, two ports swapped in a copy's .subckt line fail LVS
    test: null
  # the converter laid out whole (sar.layout) is a block of its own: its faults come with its layout
  - id: sar.fault.missize
    what: converter layout, a key device mis-sized
    test: null
  - id: sar.fault.short
    what: converter layout, a net shorted
    test: null
  - id: sar.fault.open
    what: converter layout, a net opened
    test: null
  - id: sar.fault.spacing
    what: converter layout, a spacing cut
    test: null
  - id: sar.fault.lvs_size
    what: converter layout, one device's W or L just past netgen's tolerance in a copy fails LVS
    test: null
  - id: sar.fault.lvs_ports
    what: converter layout, two ports swapped in a copy's .subckt line fail LVS
    test: null
