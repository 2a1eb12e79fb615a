# slope-pair specification: the ONE table of limits and corners. Every row of the brief stays here.
#
# A row:  id, what, unit, binding (brief rows) or stretch, limit(s) `min` and/or `max` (inclusive), the
#         `statistic` the bench reports, the `corners` set it is held at, `views` it is held on (schematic =
#         pre-layout, extracted = post-layout C extraction), `brief` = the brief's figure, printed beside the limit.
#         A limit may be revised once, by at most a factor of 2 (6 dB), for a written engineering reason
#         (`revised: {from: <brief limit>, reason: ...}`); tests/test_spec.py holds that rule.
#         `unmet: <reason>` declares a row that cannot be met or measured yet; it is printed in the unmet list.
#         Until the first release a binding row may sit on the unmet list; from `release` on, a binding miss fails CI.
#         A stretch row is measured and printed and gates nothing; a stretch miss is printed in the unmet list.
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
  samples: {ci: 30, full: 200}

rows:
  # ---------------------------------------------------------------- binding rows of the brief
  - id: adc.dnl
    what: differential non-linearity, worst code
    unit: LSB
    binding: true
    min: -0.5
    max: 0.5
    brief: within +-0.5 LSB
    statistic: worst code over Monte Carlo, mean +- 3 sigma
    corners: full
    views: [schematic, extracted]
    unmet: the DAC and SAR logic are not built yet (later issue); the comparator's share is cmp.offset_sigma_diff

  - id: adc.inl
    what: integral non-linearity, worst code
    unit: LSB
    binding: true
    min: -1.0
    max: 1.0
    brief: within +-1 LSB
    statistic: worst code over Monte Carlo, mean +- 3 sigma
    corners: full
    views: [schematic, extracted]
    unmet: the DAC and SAR logic are not built yet (later issue)

  - id: adc.input_range
    what: input range as a fraction of VDD
    unit: VDD
    binding: true
    min: 0.90
    brief: at least 90 % of VDD
    statistic: span of codes 0..255 transitions, worst corner
    corners: full
    views: [schematic, extracted]
    unmet: the SAR is not built yet; the comparator pair alone decides correctly over cmp.decision_errors' 5 %..95 %

  - id: cmp.offset_sigma_n
    what: input-referred offset sigma of the nFET half (sel=1), at vcm = 0.75 VDD and 0.5 VDD
    unit: V
    binding: true
    max: 3.0e-3
    brief: comparator offset sigma below 3 mV per half
    statistic: sample sigma over the Monte Carlo (mismatch + corner), worst of the two common modes
    corners: ci
    views: [schematic, extracted]
    conditions: {half: n, vcm_fraction: [0.75, 0.5]}

  - id: cmp.offset_sigma_p
    what: input-referred offset sigma of the pFET half (sel=0), at vcm = 0.25 VDD and 0.5 VDD
    unit: V
    binding: true
    max: 3.0e-3
    brief: comparator offset sigma below 3 mV per half
    statistic: sample sigma over the Monte Carlo (mismatch + corner), worst of the two common modes
    corners: ci
    views: [schematic, extracted]
    conditions: {half: p, vcm_fraction: [0.25, 0.5]}

  - id: adc.static_current
    what: static supply current of the whole converter, idle (clocks stopped)
    unit: A
    binding: true
    max: 100.0e-9
    brief: below 100 nA
    statistic: worst corner, nominal devices
    corners: full
    views: [schematic, extracted]
    unmet: the whole converter is not built yet; the comparator's share is cmp.static_current

  - id: buffer.retention
    what: gain-cell retention time at the hot corner (gate leakage not modelled by the kit)
    unit: s
    binding: true
    min: 1.0e-3
    brief: at least 1 ms at the hot corner
    statistic: worst cell, worst stored level
    corners: [ff_hot]
    views: [schematic, extracted]
    unmet: the gain-cell buffer is not built yet (later issue)

  # ---------------------------------------------------------------- stretch rows: comparator pair
  - id: cmp.offset_sigma_diff
    what: sigma of Vos,n - Vos,p at mid-rail (sets the DNL step at mid-scale)
    unit: LSB
    binding: false
    # Hand analysis: the mid-scale code width moves by (Vos,n - Vos,p); holding that step within the
    # +-0.5 LSB DNL row at 3 sigma needs sigma <= 0.5/3 LSB.
    max: 0.1667
    brief: (derived) DNL within +-0.5 LSB at 3 sigma
    statistic: sample sigma over the Monte Carlo, same samples for both halves
    corners: ci
    views: [schematic, extracted]
    conditions: {vcm_fraction: 0.5}

  - id: cmp.offset_systematic
    what: largest mismatch-free (nominal) offset over vcm 5 %..95 % of VDD, with the half the MSB selects
    unit: LSB
    binding: false
    # The systematic offset (layout asymmetry, the pFET/nFET hand-over) moves with the common mode, so it adds
    # straight to the converter's INL; it may take half of adc.inl's +-1 LSB, the DAC the other half.
    max: 0.5
    brief: (derived) half of adc.inl's +-1 LSB
    statistic: worst over the vcm grid, nominal devices
    corners: ci
    views: [schematic, extracted]
    conditions: {vcm_fraction: [0.05, 0.95], vcm_points: 19}

  - id: cmp.decision_errors
    what: wrong decisions for inputs 1 mV apart over vcm 5 %..95 % of VDD, with the half the MSB selects
    unit: count
    binding: false
    max: 0
    brief: (derived) rail-to-rail decisions
    statistic: count over the vcm grid, both signs, nominal devices
    corners: ci
    views: [schematic, extracted]
    conditions: {vin_diff: 1.0e-3, vcm_fraction: [0.05, 0.95], vcm_points: 19}

  - id: cmp.decision_time
    what: clk rise to done rise, inputs 1 mV apart, worst over the vcm grid
    unit: s
    binding: false
    # A 100 kS/s conversion of 9 decisions at a 1 MHz clock leaves a 500 ns high phase; the comparator
    # may take half of it.
    max: 250.0e-9
    brief: (derived) 100 kS/s with a 1 MHz SAR clock
    statistic: worst over the vcm grid, nominal devices
    corners: ci
    views: [schematic, extracted]
    conditions: {vin_diff: 1.0e-3}

  - id: cmp.energy_per_decision
    what: supply energy per decision (one clock cycle), inputs 1 mV apart, at mid-rail
    unit: J
    binding: false
    # 9 decisions per conversion should stay below an 8-bit MIM DAC's switching energy (~256 x 8 fF x VDD^2,
    # about 7 pJ), so <= 1 pJ a decision.
    max: 1.0e-12
    brief: (derived) below the DAC's switching energy
    statistic: worst over the corners, nominal devices
    corners: ci
    views: [schematic, extracted]
    conditions: {vin_diff: 1.0e-3, vcm_fraction: 0.5}

  - id: cmp.static_current
    what: static current of the idle comparator pair, clock stopped low
    unit: A
    binding: false
    # The comparator may take a tenth of the converter's 100 nA static budget.
    max: 10.0e-9
    brief: (derived) a tenth of adc.static_current's 100 nA
    statistic: worst over sel = 0/1 and the inputs at 0.5 VDD, nominal devices
    corners: ci
    views: [schematic, extracted]

  # ---------------------------------------------------------------- stretch rows: later blocks
  - id: model.code_agreement
    what: largest difference between a transistor-level code and the behavioural model's, ECG-like cases
    unit: LSB
    binding: false
    max: 1
    brief: every code within 1 LSB of the model
    statistic: worst code over tests/cases/
    corners: [tt]
    views: [extracted]
    unmet: the SAR and the behavioural model are not built yet (later issue)

  - id: tdc.counter_bits
    what: TDC counter width, cleared by each event
    unit: bit
    binding: false
    min: 10
    brief: 10-bit counter
    statistic: design value, checked by a transistor-level count
    corners: ci
    views: [extracted]
    unmet: the TDC is not built yet (later issue)

  - id: buffer.words
    what: gain-cell buffer words of 18 bits (8-bit voltage + 10-bit time)
    unit: word
    binding: false
    min: 8
    brief: about 8 words of 18 bits
    statistic: design value, checked by the write-and-read pattern test
    corners: ci
    views: [extracted]
    unmet: the gain-cell buffer is not built yet (later issue)

  - id: buffer.pattern_errors
    what: bit errors in the transistor-level write-and-read pattern test
    unit: count
    binding: false
    max: 0
    brief: the buffer passes a write-and-read pattern test
    statistic: count over the pattern, all corners
    corners: ci
    views: [extracted]
    unmet: the gain-cell buffer is not built yet (later issue)
