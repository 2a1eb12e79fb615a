Mutants of commit 6bb36d8, each applied to a fresh clone and run through `make test` (pytest -x):

| mutant | what | verdict | first failing test |
|---|---|---|---|
| offset_sigma_min_for_max | 1. each half's offset sigma aggregated over its common modes with min, not max | killed | FAILED tests/test_agreement.py::test_offset_figure_check_catches_min_for_max_and_a_factor_of_two |
| offset_draws_doubled_in_bench | 1. every draw's offset reported 2x by the bench (figures, summary and lines) | killed | FAILED tests/test_cace_comparator.py::test_cace_passes_on_the_schematic - Ass... |
| offset_draws_read_doubled | 1. every draw's offset read back 2x (the reported figures follow) | killed | FAILED tests/test_agreement.py::test_offset_figure_check_catches_min_for_max_and_a_factor_of_two |
| static_sign_flipped | 2. the static current's sign flipped in the bench (op, gmin check and transient) | killed | FAILED tests/test_comparator_benches.py::test_second_method_agrees_at_every_corner[schematic-static current drawn from VDD is positive] |
| decision_time_min_for_max | 3. the worst decision time taken as the minimum (reads 0 s) | killed | FAILED tests/test_comparator_benches.py::test_second_method_agrees_at_every_corner[schematic-decision time worst vs waveform worst] |
| energy_best_for_worst | 4. the energy window's worst cycle taken as the best | killed | FAILED tests/test_comparator_benches.py::test_second_method_agrees_at_every_corner[schematic-energy figure vs worst bench cycle] |
| gates_false | 5. Spec.gates() returning False | killed | FAILED tests/test_spec.py::test_every_binding_row_gates_and_no_stretch_row_does |
| binding_row_declared_unmet | 5. a binding row declared `unmet:` | killed | ERROR tests/test_cace_comparator.py - slope_pair.errors.SlopePairError: spec ... |
| derived_limit_eased_2x | 6. a derived stretch limit eased by 2x (decision time 250 ns -> 500 ns) | killed | FAILED tests/test_cace_comparator.py::test_datasheet_is_the_one_the_spec_gives |
| derived_limit_eased_5e-7 | 6. a derived stretch limit eased by 5e-7 relative (sigma_diff 0.1667) | killed | FAILED tests/test_cace_comparator.py::test_datasheet_is_the_one_the_spec_gives |
| binding_limit_eased_5e-7 | 6. the binding offset limits eased by 5e-7 relative (3 mV per half) | killed | FAILED tests/test_cace_comparator.py::test_datasheet_is_the_one_the_spec_gives |
| below_inclusive | the specification's `below` checked inclusively (a figure equal to the limit passes) | killed | FAILED tests/test_spec.py::test_the_figure_itself_and_one_step_past_it[adc.static_current-1e-07-False] |
| lvs_first_final_result | 7. the LVS verdict read from the first `Final result` line, not the last | killed | FAILED tests/test_signoff_parsers.py::test_netgen_verdict_is_the_last_final_result_line |
| lvs_port_order_removed | 7. the LVS port-order check removed | killed | FAILED tests/test_signoff_parsers.py::test_check_lvs_fails_on_schematic_ports_in_another_order |
| klayout_feol_offgrid_off | 8. KLayout's FEOL and off-grid checks switched off | killed | FAILED tests/test_signoff_comparator.py::test_fault_poly_spacing_fails_klayout_feol_check |
