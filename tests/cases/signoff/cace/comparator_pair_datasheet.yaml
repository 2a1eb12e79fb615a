# The datasheet CACE read for comparator_pair_summary.md (blocks/comparator/cace/comparator_pair.yaml as committed
# with it), cut to what slope_pair.benches.cace_datasheet.read_cace_summary compares.
name: comparator_pair
parameters:
  static_current_tt:
    display: static current at tt
    tool:
      ngspice:
        template: comparator_static_tb.sch
    spec:
      i_static:
        display: cmp.static_current (A)
        maximum:
          value: 1.0e-08
          fail: false
      i_static_tran:
        display: cmp.static_current (A)
        maximum:
          value: 1.0e-08
          fail: false
  static_current_ss_cold:
    display: static current at ss_cold
    tool:
      ngspice:
        template: comparator_static_tb.sch
    spec:
      i_static:
        display: cmp.static_current (A)
        maximum:
          value: 1.0e-08
          fail: false
      i_static_tran:
        display: cmp.static_current (A)
        maximum:
          value: 1.0e-08
          fail: false
  static_current_ff_hot:
    display: static current at ff_hot
    tool:
      ngspice:
        template: comparator_static_tb.sch
    spec:
      i_static:
        display: cmp.static_current (A)
        maximum:
          value: 1.0e-08
          fail: false
      i_static_tran:
        display: cmp.static_current (A)
        maximum:
          value: 1.0e-08
          fail: false
  decisions_tt:
    display: decisions at tt
    tool:
      ngspice:
        template: comparator_decision_tb.sch
    spec:
      decision_errors:
        display: cmp.decision_errors (count)
        maximum:
          value: 0.0
          fail: false
      decision_time:
        display: cmp.decision_time (s)
        maximum:
          value: 2.5e-07
          fail: false
      energy_per_decision:
        display: cmp.energy_per_decision (J)
        maximum:
          value: 1.0e-12
          fail: false
      offset_systematic:
        display: cmp.offset_systematic (LSB)
        maximum:
          value: 0.5
          fail: false
      energy_per_decision_p:
        display: cmp.energy_per_decision_p (J)
        maximum:
          value: 1.0e-12
          fail: false
  decisions_ss_cold:
    display: decisions at ss_cold
    tool:
      ngspice:
        template: comparator_decision_tb.sch
    spec:
      decision_errors:
        display: cmp.decision_errors (count)
        maximum:
          value: 0.0
          fail: false
      decision_time:
        display: cmp.decision_time (s)
        maximum:
          value: 2.5e-07
          fail: false
      energy_per_decision:
        display: cmp.energy_per_decision (J)
        maximum:
          value: 1.0e-12
          fail: false
      offset_systematic:
        display: cmp.offset_systematic (LSB)
        maximum:
          value: 0.5
          fail: false
      energy_per_decision_p:
        display: cmp.energy_per_decision_p (J)
        maximum:
          value: 1.0e-12
          fail: false
  decisions_ff_hot:
    display: decisions at ff_hot
    tool:
      ngspice:
        template: comparator_decision_tb.sch
    spec:
      decision_errors:
        display: cmp.decision_errors (count)
        maximum:
          value: 0.0
          fail: false
      decision_time:
        display: cmp.decision_time (s)
        maximum:
          value: 2.5e-07
          fail: false
      energy_per_decision:
        display: cmp.energy_per_decision (J)
        maximum:
          value: 1.0e-12
          fail: false
      offset_systematic:
        display: cmp.offset_systematic (LSB)
        maximum:
          value: 0.5
          fail: false
      energy_per_decision_p:
        display: cmp.energy_per_decision_p (J)
        maximum:
          value: 1.0e-12
          fail: false
  offset_mc_tt:
    display: offset mc at tt
    tool:
      ngspice:
        template: comparator_offset_tb.sch
    spec:
      sigma_n:
        display: cmp.offset_sigma_n (V)
        maximum:
          value: 0.0029999999999999996
      sigma_p:
        display: cmp.offset_sigma_p (V)
        maximum:
          value: 0.0029999999999999996
      sigma_diff:
        display: cmp.offset_sigma_diff (LSB)
        maximum:
          value: 0.1667
          fail: false
  offset_mc_ss_cold:
    display: offset mc at ss_cold
    tool:
      ngspice:
        template: comparator_offset_tb.sch
    spec:
      sigma_n:
        display: cmp.offset_sigma_n (V)
        maximum:
          value: 0.0029999999999999996
      sigma_p:
        display: cmp.offset_sigma_p (V)
        maximum:
          value: 0.0029999999999999996
      sigma_diff:
        display: cmp.offset_sigma_diff (LSB)
        maximum:
          value: 0.1667
          fail: false
  offset_mc_ff_hot:
    display: offset mc at ff_hot
    tool:
      ngspice:
        template: comparator_offset_tb.sch
    spec:
      sigma_n:
        display: cmp.offset_sigma_n (V)
        maximum:
          value: 0.0029999999999999996
      sigma_p:
        display: cmp.offset_sigma_p (V)
        maximum:
          value: 0.0029999999999999996
      sigma_diff:
        display: cmp.offset_sigma_diff (LSB)
        maximum:
          value: 0.1667
          fail: false
