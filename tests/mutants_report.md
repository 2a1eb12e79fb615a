Patches of commit ca45fa5 (rows gates/decision_time_min_for_max, gates/energy_best_for_worst, gates/static_sign_flipped rerun at 168a456) (rows gates/worst_dac_agreement_best_dnl rerun at e30253f) (rows gates/tol_leakage_agree_rel, gates/tol_sta_slack, gates/tol_sdc_rel rerun at 5230528) (`make mutants`), each planted into a fresh clone's product; stage quick = `pytest -m 'not slow' -x`, named = the tests its header names, suite = every test:

174 of 177 killed, 156 of them by a quick test; 3 listed on the unmet list (a stretch row's second method disagreeing: its rows stand unverified).

| patch | what | verdict | stage | first failing test |
|---|---|---|---|---|
| comparator/layout_missize_input | the comparator's four nFET input units drawn 0.5 um wider than the schematic's (W 5.5 for 5). | killed | named | FAILED tests/test_signoff_comparator.py::test_clean_layout_lvs_matches_pins_and_sizes |
| comparator/layout_open | the met1 stub from outp's track to the first outp source/drain (a pFET of XNoutp) cut short. | killed | named | FAILED tests/test_signoff_comparator.py::test_clean_layout_lvs_matches_pins_and_sizes |
| comparator/layout_poly_spacing | a floating poly bar 0.17 um beside MN3's gate poly in the comparator (poly.2 = 0.21). | killed | named | FAILED tests/test_signoff_comparator.py::test_clean_layout_magic_drc_is_zero |
| comparator/layout_short | the comparator's outputs outp and outn bridged by a met4 bar across their met3 risers. | killed | named | FAILED tests/test_signoff_comparator.py::test_clean_layout_lvs_matches_pins_and_sizes |
| comparator/layout_spacing | a met1 stub of the comparator widened to 0.12 um from its neighbour's (met1.2 = 0.14). | killed | named | FAILED tests/test_signoff_comparator.py::test_clean_layout_magic_drc_is_zero |
| comparator/layout_trim_missing | the comparator trim's largest element, the pFET half's 8-finger capacitor on dp_p (TP_MA5X), left out. | killed | named | FAILED tests/test_signoff_comparator.py::test_clean_layout_lvs_matches_pins_and_sizes |
| comparator/schematic_missize_input_pair | the comparator's input pair mis-sized in the schematic: each half's four input units at gate area / 16. | killed | quick | FAILED tests/test_schematic_faults.py::test_missize_input_pair_reaches_exactly_the_input_units[sim] |
| comparator/schematic_trim_stuck | the comparator trim's largest bit (t5) stuck at 1 in the schematic, in both halves. | killed | quick | FAILED tests/test_schematic_faults.py::test_trim_stuck_ties_bit_5_to_vdd_in_both_trims_and_nothing_else |
| dac/layout_halved_msb | the DAC's MSB halved in the layout: 64 of bit 7's 128 units (rows 1 and 14) left without their via2 and stub. | killed | named | FAILED tests/test_signoff_dac.py::test_clean_layout_lvs_matches_pins_and_sizes |
| dac/layout_missize | the DAC's top-plate reset pFET MRD (dac8's MR) drawn W 2.5 for the schematic's 2. | killed | named | FAILED tests/test_signoff_dac.py::test_clean_layout_lvs_matches_pins_and_sizes |
| dac/layout_open | the DAC's vhold opened: the via3 and met4 jog from the array's vhold run up to MRH and MC left out. | killed | named | FAILED tests/test_signoff_dac.py::test_clean_layout_lvs_matches_pins_and_sizes |
| dac/layout_short | the DAC's two top plates shorted: a met4 bar at the array's axis from the vdac line of gap 6 across rows 6 and 7 to the vhold line of gap 8. | killed | named | FAILED tests/test_signoff_dac.py::test_clean_layout_lvs_matches_pins_and_sizes |
| dac/layout_spacing | a top-row dummy unit of the DAC drawn 1.0 um wider (capm and plate): 0.745 um from its neighbour's capm (capm.2a = 0.84). | killed | named | FAILED tests/test_signoff_dac.py::test_clean_layout_magic_drc_is_zero - Asser... |
| dac/schematic_halved_msb_cap | the DAC's MSB capacitor halved in the schematic: dac8's C7 (128 MIM units) at half the effective area. | killed | quick | FAILED tests/test_dac.py::test_halved_msb_fault_halves_each_msb_units_effective_area |
| gates/below_inclusive | the specification's `below` checked inclusively (a figure equal to the limit passes). | killed | quick | FAILED tests/test_cace_summary.py::test_cace_fails_a_figure_equal_to_a_below_limit_and_passes_one_just_under[sigma_n] |
| gates/bench_stale_results_kept | a bench run leaves an earlier run's result files in its folder, to be read as its own. | killed | quick | FAILED tests/test_bench_outputs.py::test_a_bench_that_writes_nothing_does_not_read_an_earlier_runs_file |
| gates/binding_limit_eased_5e-7 | the binding offset limits eased by 5e-7 relative (3 mV per half). | killed | quick | FAILED tests/test_cace_comparator.py::test_datasheet_is_the_one_the_spec_gives |
| gates/binding_row_declared_unmet | a binding row declared `unmet:`. | killed | quick | ERROR tests/test_bench_readers.py - slope_pair.errors.SlopePairError: spec ro... |
| gates/cace_below_inclusive | a `below` row's limit given to CACE as it stands (CACE's maximum is inclusive: a figure equal to the limit passes). | killed | quick | FAILED tests/test_cace_comparator.py::test_datasheet_is_the_one_the_spec_gives |
| gates/cace_summary_absent_rows_accepted | a CACE summary cut short read as whole (the datasheet's parameters whose rows are absent are not missed). | killed | quick | FAILED tests/test_cace_summary.py::test_cut_or_garbled_summary_raises_one_line[cut_last_rows] |
| gates/dac_ci_draws_cut_to_3 | the DAC's CI Monte Carlo cut from 30 draws a corner to 3. | killed | quick | FAILED tests/test_dac_figures.py::test_the_ci_monte_carlo_is_30_draws_a_corner_and_the_long_form_200 |
| gates/dac_draw_dnl_abs_dropped | each draw's DNL without its abs: a negative worst code loses to a smaller positive one. | killed | quick | FAILED tests/test_dac_figures.py::test_draw_figures_of_a_planted_draw_are_its_figures_written_out |
| gates/dac_draw_dnl_min_for_max | each draw's DNL (the datasheet's notes) the best code's, not the worst. | killed | quick | FAILED tests/test_dac_figures.py::test_draw_figures_of_a_planted_draw_are_its_figures_written_out |
| gates/dac_draw_gain_error_sign_flipped | each draw's gain error (the datasheet's notes) with its sign flipped. | killed | quick | FAILED tests/test_dac_figures.py::test_draw_figures_of_a_planted_draw_are_its_figures_written_out |
| gates/dac_draw_inl_min_for_max | each draw's INL (the datasheet's notes) the best code's, not the worst. | killed | quick | FAILED tests/test_dac_figures.py::test_draw_figures_of_a_planted_draw_are_its_figures_written_out |
| gates/dac_draw_settling_min_for_max | each draw's settling time the faster node's, not the slower. | killed | quick | FAILED tests/test_dac_figures.py::test_draw_figures_of_a_planted_draw_are_its_figures_written_out |
| gates/dac_droop_abs_dropped | each draw's droop without its abs: a falling worst state loses to a rising better one. | killed | quick | FAILED tests/test_dac_figures.py::test_draw_figures_of_a_planted_draw_are_its_figures_written_out |
| gates/dac_droop_best_for_worst | each draw's droop taken at its best state, not its worst (schematic and extracted alike). | killed | quick | FAILED tests/test_dac_figures.py::test_draw_figures_of_a_planted_draw_are_its_figures_written_out |
| gates/dac_droop_check_last_state | the droop check compares the figure with the last state's waveform instead of the worst. | killed | quick | FAILED tests/test_dac_figures.py::test_droop_check_compares_the_figure_with_the_worst_case_not_the_last[changes0] |
| gates/dac_energy_figure_less_baseline | the energy row less the bench's baseline (the reset, track and hold inverters left out). | killed | quick | FAILED tests/test_dac_figures.py::test_energy_figure_is_the_benchs_mean_over_the_code_set[False] |
| gates/dac_mc_gain_error_least_magnitude | the Monte Carlo gain error the draw of least magnitude, not the largest. | killed | quick | FAILED tests/test_dac.py::test_mean_3sigma_and_worst_magnitude - assert (1e-0... |
| gates/dac_mc_statistic_over_the_level_draws | the Monte Carlo rows taken over the level draws only, not every draw. | killed | quick | FAILED tests/test_dac_figures.py::test_mc_figures_are_mean_plus_3_sigma_and_the_largest_gain_error_in_every_order[order0] |
| gates/dac_nominal_pedestal_abs_dropped | the pedestal row without its abs: a negative pedestal reads as below every limit. | killed | quick | FAILED tests/test_dac_figures.py::test_nominal_figures_are_the_pedestal_magnitude_worst_droop_and_settling[-0.3] |
| gates/decision_time_min_for_max | the worst decision time taken as the minimum (reads 0 s). | listed | unmet | [stretch] cmp.decision_time: unverified (its second method disagrees): schematic/ff_hot: 0 s (decision time worst vs waveform worst: reported 0 s, rebuilt 1.77788e-08 s, difference 1.78e-08 s (tolerance 2e-12 s)), schematic/ss_cold: 0 s (decision time worst vs waveform worst: reported 0 s, rebuilt 2.94759e-08 s, difference 2.95e-08 s (tolerance 2e-12 s)), schematic/tt: 0 s (decision time worst vs waveform worst: reported 0 s, rebuilt 2.15395e-08 s, difference 2.15e-08 s (tolerance 2e-12 s)); not measured at extracted/tt, extracted/ss_cold, extracted/ff_hot |
| gates/derived_limit_eased_2x | a derived stretch limit eased by 2x (decision time 250 ns -> 500 ns). | killed | quick | FAILED tests/test_cace_comparator.py::test_datasheet_is_the_one_the_spec_gives |
| gates/derived_limit_eased_5e-7 | a derived stretch limit eased by 5e-7 relative (sigma_diff 0.1667). | killed | quick | FAILED tests/test_cace_comparator.py::test_datasheet_is_the_one_the_spec_gives |
| gates/energy_best_for_worst | the energy window's worst cycle taken as the best. | listed | unmet | [stretch] cmp.energy_per_decision: unverified (its second method disagrees): schematic/ff_hot: 709.9 fJ (energy figure vs worst bench cycle: reported 7.09945e-13 J, rebuilt 7.25664e-13 J, difference 1.57e-14 J (tolerance 1.45e-17 J)), schematic/ss_cold: 362.8 fJ (energy figure vs worst bench cycle: reported 3.62848e-13 J, rebuilt 3.67228e-13 J, difference 4.38e-15 J (tolerance 7.34e-18 J)), schematic/tt: 501.7 fJ (energy figure vs worst bench cycle: reported 5.01672e-13 J, rebuilt 5.10311e-13 J, difference 8.64e-15 J (tolerance 1.02e-17 J)); not measured at extracted/tt, extracted/ss_cold, extracted/ff_hot |
| gates/gates_false | Spec.gates() returning False. | killed | quick | FAILED tests/test_spec.py::test_every_binding_row_gates_and_no_stretch_row_does |
| gates/klayout_feol_offgrid_off | KLayout's FEOL and off-grid checks switched off. | killed | quick | FAILED tests/test_signoff_parsers.py::test_lyrdb_without_items_or_categories_is_not_clean |
| gates/klayout_lyrdb_no_checks_clean | a KLayout report that lists none of the deck's rule categories (no check ran) read as clean when it has no items. | killed | quick | FAILED tests/test_signoff_parsers.py::test_lyrdb_without_items_or_categories_is_not_clean |
| gates/lvs_final_line_trusted | comp.out's last `Final result` line trusted alone (no top-cell summary, verdict or agreement with comp.json required). | killed | quick | FAILED tests/test_signoff_parsers.py::test_netgen_device_count_mismatch_fails |
| gates/lvs_first_final_result | the LVS verdict read from the first `Final result` line, not the last. | killed | quick | FAILED tests/test_signoff_parsers.py::test_netgen_verdict_is_the_last_final_result_line |
| gates/lvs_layout_port_order_removed | the layout side of the LVS port-order check removed (only the schematic's order is checked). | killed | quick | FAILED tests/test_signoff_parsers.py::test_check_lvs_fails_a_layout_netlist_with_two_ports_swapped |
| gates/lvs_out_and_json_not_compared | comp.out and comp.json not required to count the same devices and nets (files of two netgen runs read as one). | killed | quick | FAILED tests/test_signoff_parsers.py::test_netgen_out_and_json_of_different_runs_raise |
| gates/lvs_port_order_removed | the LVS port-order check removed. | killed | quick | FAILED tests/test_signoff_parsers.py::test_check_lvs_fails_a_layout_netlist_with_two_ports_swapped |
| gates/magic_drc_cell_unchecked | the Magic DRC report's cell and style line not checked (a report of another cell, or of no drc(full) run, reads as clean). | killed | quick | FAILED tests/test_signoff_parsers.py::test_magic_drc_garbled_report_raises_one_line[no_cell_line] |
| gates/ngspice_table_cut_mid_row_read | a bench result file cut mid-row read as whole (its last row's end not required). | killed | quick | FAILED tests/test_bench_outputs.py::test_cut_garbled_or_nan_tables_raise_one_line[last_newline_lost] |
| gates/offset_draws_doubled_in_bench | every draw's offset reported 2x by the bench (figures, summary and lines). | killed | named | FAILED tests/test_cace_comparator.py::test_cace_passes_on_the_schematic - Ass... |
| gates/offset_draws_read_doubled | every draw's offset read back 2x (the reported figures follow). | killed | quick | FAILED tests/test_agreement.py::test_offset_figure_check_catches_min_for_max_and_a_factor_of_two |
| gates/offset_sigma_min_for_max | each half's offset sigma aggregated over its common modes with min, not max. | killed | quick | FAILED tests/test_agreement.py::test_offset_figure_check_catches_min_for_max_and_a_factor_of_two |
| gates/pex_capacitance_not_required | a parasitic netlist without capacitors accepted (an extraction that lost its capacitance reads as the block's extracted view). | killed | quick | FAILED tests/test_signoff_parsers.py::test_cut_or_garbled_parasitic_netlist_raises_one_line[no_capacitors] |
| gates/reader_cin_lines_counted_only | the input-capacitance reader counts its lines only: a state twice and another missing read. | killed | quick | FAILED tests/test_bench_readers.py::test_a_line_that_is_not_the_benchs_fails_in_one_line[cin-_tran-5-2-2-transient] |
| gates/reader_dac_droop_lines_unchecked | the DAC codes reader takes the droop lines it finds (one missing: the droop of the other four). | killed | quick | FAILED tests/test_bench_readers.py::test_a_damaged_output_fails_in_one_line[dac_codes-_droop-missing] |
| gates/reader_dac_energy_count_unchecked | the energy reader takes whatever code lines and summaries it finds. | killed | quick | FAILED tests/test_bench_readers.py::test_a_damaged_output_fails_in_one_line[dac_energy--duplicated] |
| gates/reader_decision_cycles_unchecked | the decision reader counts the cycle lines only: a cycle twice and another missing read. | killed | quick | FAILED tests/test_bench_readers.py::test_a_line_that_is_not_the_benchs_fails_in_one_line[comparator_decision-_cycles-5-3-1-cycles] |
| gates/reader_integer_column_rounds | an index that is not a whole number read as its integer part. | killed | quick | FAILED tests/test_bench_readers.py::test_a_line_that_is_not_the_benchs_fails_in_one_line[dac_codes-_droop-1-1-1.5-whole number] |
| gates/reader_offset_summary_count_unchecked | the offset reader counts the draw lines only, not their indices or the summary's count. | killed | quick | FAILED tests/test_bench_readers.py::test_a_line_that_is_not_the_benchs_fails_in_one_line[comparator_offset-_samples-1-0-2-draws] |
| gates/reader_one_summary_first_line | a bench summary of two lines read as its first. | killed | quick | FAILED tests/test_bench_readers.py::test_a_damaged_output_fails_in_one_line[comparator_offset--duplicated] |
| gates/reader_sar_stray_decision_accepted | the converter's reader takes a decision line of no conversion. | killed | quick | FAILED tests/test_bench_readers.py::test_a_decision_line_of_no_conversion_fails |
| gates/reader_trim_extra_sel_accepted | the trim reader takes a line of no half (a garbled sel). | killed | quick | FAILED tests/test_bench_readers.py::test_a_trim_line_of_no_half_fails - Faile... |
| gates/reader_waves_raw_float | a garbled waveform line raises a raw ValueError, not a one-line error. | killed | quick | FAILED tests/test_bench_readers.py::test_a_damaged_output_fails_in_one_line[dac_codes-_wave-garbled] |
| gates/reader_waves_short_lines | a waveform line cut short is read (its vectors shifted), not refused. | killed | quick | FAILED tests/test_bench_readers.py::test_a_damaged_output_fails_in_one_line[dac_codes-_wave-cut] |
| gates/reader_window_cycles_counted_only | the window reader counts its points and cycles only, not which they are. | killed | quick | FAILED tests/test_bench_readers.py::test_a_line_that_is_not_the_benchs_fails_in_one_line[window-_cycles-9-4-1-cycles] |
| gates/sta_check_last_printed_path | the STA second method compares the summary with the last printed path, not the worst. | killed | quick | FAILED tests/test_sar_logic_readers.py::test_the_timing_check_takes_the_worst_path_not_the_last_printed[reordered (worst first)] |
| gates/sta_unreadable_path_line_skipped | the STA report reader skips a line of a path it cannot read. | killed | quick | FAILED tests/test_sar_logic_readers.py::test_a_report_with_a_section_missing_empty_or_unreadable_fails_with_one_line[<lambda>-unreadable line in a path0] |
| gates/sta_worst_setup_largest_slack | the worst setup path taken as the printed max path of the largest slack. | killed | quick | FAILED tests/test_sar_logic_readers.py::test_the_worst_setup_path_is_the_least_slack_in_either_order[as printed (worst last)] |
| gates/static_sign_flipped | the static current's sign flipped in the bench (op, gmin check and transient). | listed | unmet | [stretch] cmp.static_current: unverified (its second method disagrees): schematic/ff_hot: -2.185 nA (static current drawn from VDD is positive: 0 of 4 agree; first disagreeing: sel 0 i_op -2.185e-09 A), schematic/ss_cold: -2.201 pA (static current drawn from VDD is positive: 0 of 4 agree; first disagreeing: sel 0 i_op -2.201e-12 A), schematic/tt: -9.359 pA (static current drawn from VDD is positive: 0 of 4 agree; first disagreeing: sel 0 i_op -9.359e-12 A); not measured at extracted/tt, extracted/ss_cold, extracted/ff_hot |
| gates/tol_cin_agree | the input capacitance's transient vs AC (CIN_AGREE) widened 10x. | killed | quick | FAILED tests/test_comparator_trim.py::test_cin_transient_check_on_a_whole_run[0.5-False] |
| gates/tol_cin_cm_agree | the input capacitance's common-mode step (CIN_CM_AGREE) widened 10x. | killed | quick | FAILED tests/test_comparator_trim.py::test_tolerances_are_the_measured_ones |
| gates/tol_cin_fraction_print | the input-capacitance reader's common mode (CIN_FRACTION_PRINT) widened 10x. | killed | quick | FAILED tests/test_tolerances.py::test_trim_and_cin_tolerances_hold_their_values |
| gates/tol_cin_latch_balance | the balanced point's latch (LATCH_BALANCE) widened 10x. | killed | quick | FAILED tests/test_tolerances.py::test_trim_and_cin_tolerances_hold_their_values |
| gates/tol_cmp_bench_print | the comparator's printed digits (BENCH_PRINT) widened 10x. | killed | quick | FAILED tests/test_sar.py::test_printed_equal_holds_six_digits_and_no_more - a... |
| gates/tol_cmp_energy_second | the energy's second run (ENERGY_SECOND_AGREE) widened 10x. | killed | quick | FAILED tests/test_tolerances.py::test_comparator_tolerances_hold_their_values |
| gates/tol_cmp_energy_window | the energy integral vs trapezoid (ENERGY_WINDOW_AGREE) widened 10x. | killed | quick | FAILED tests/test_tolerances.py::test_comparator_tolerances_hold_their_values |
| gates/tol_cmp_exact | the comparator's exact rebuilds (EXACT) widened 10x. | killed | quick | FAILED tests/test_tolerances.py::test_comparator_tolerances_hold_their_values |
| gates/tol_cmp_fingerprint | the mismatch fingerprints (FINGERPRINT_AGREE) widened 10x. | killed | quick | FAILED tests/test_tolerances.py::test_comparator_tolerances_hold_their_values |
| gates/tol_cmp_numeric_slack | the threshold's numerical slack (NUMERIC_SLACK) widened 10x. | killed | quick | FAILED tests/test_agreement.py::test_ramp_check_at_and_past_its_limit - Asser... |
| gates/tol_cmp_ran_out | the trim's ran-out fraction (RAN_OUT_FRACTION) widened 10x. | killed | quick | FAILED tests/test_tolerances.py::test_comparator_tolerances_hold_their_values |
| gates/tol_cmp_residual_floor | the calibration residual's floor (RESIDUAL_FLOOR) widened 10x. | killed | quick | FAILED tests/test_agreement.py::test_residual_sign_check_at_its_floor - asser... |
| gates/tol_cmp_static_agree | the static op vs transient (STATIC_AGREE) widened 10x. | killed | quick | FAILED tests/test_tolerances.py::test_comparator_tolerances_hold_their_values |
| gates/tol_cmp_static_gmin | the static current's gmin check (STATIC_GMIN_AGREE) widened 10x. | killed | quick | FAILED tests/test_tolerances.py::test_comparator_tolerances_hold_their_values |
| gates/tol_cmp_systematic_floor | the systematic offset vs the Monte Carlo mean, floor (SYSTEMATIC_MC_FLOOR) widened 10x. | killed | quick | FAILED tests/test_tolerances.py::test_comparator_tolerances_hold_their_values |
| gates/tol_cmp_systematic_print | the systematic offset's printed floor (SYSTEMATIC_PRINT_FLOOR) widened 10x. | killed | quick | FAILED tests/test_agreement.py::test_systematic_checks_rebuild_the_largest_offset |
| gates/tol_cmp_systematic_sigmas | the systematic offset vs the Monte Carlo mean, standard errors (SYSTEMATIC_MC_SIGMAS) widened 10x. | killed | quick | FAILED tests/test_agreement.py::test_systematic_vs_monte_carlo_at_its_tolerance |
| gates/tol_cmp_time_agree | the decision time meas vs waveform (TIME_AGREE) widened 10x. | killed | quick | FAILED tests/test_tolerances.py::test_comparator_tolerances_hold_their_values |
| gates/tol_dac_agree_lsb | the DAC's method agreement (AGREE_LSB) widened 10x. | killed | quick | FAILED tests/test_dac.py::test_statistic_check_inside_past_factor_two_and_min_for_max |
| gates/tol_dac_energy_drivers_rel | the DAC's energy residual against the drivers' term (ENERGY_DRIVERS_REL) widened 10x. | killed | quick | FAILED tests/test_dac.py::test_energy_checks_hold_the_drivers_term[1.0] - Ass... |
| gates/tol_dac_energy_figure_rel | the DAC's energy figure vs code lines (ENERGY_FIGURE_REL) widened 10x. | killed | quick | FAILED tests/test_tolerances.py::test_dac_tolerances_hold_their_values - asse... |
| gates/tol_dac_energy_hand_rel | the DAC's energy against the charge model (ENERGY_HAND_REL) widened 10x. | killed | quick | FAILED tests/test_dac.py::test_energy_checks_hold_the_drivers_term[1.0] - ass... |
| gates/tol_dac_energy_integ_abs | the DAC's energy integ vs trapezoid floor (ENERGY_INTEG_ABS) widened 10x. | killed | quick | FAILED tests/test_dac.py::test_energy_checks_hold_the_drivers_term[0.4] - Ass... |
| gates/tol_dac_energy_integ_rel | the DAC's energy integ vs trapezoid, relative (ENERGY_INTEG_REL) widened 10x. | killed | quick | FAILED tests/test_tolerances.py::test_dac_tolerances_hold_their_values - asse... |
| gates/tol_dac_energy_spread_rel | the DAC's energy residual spread (ENERGY_SPREAD_REL) widened 10x. | killed | quick | FAILED tests/test_dac.py::test_energy_checks_pass_on_the_hand_model_and_catch_each_error |
| gates/tol_dac_gain_agree | the DAC's gain error levels vs AC (GAIN_AGREE) widened 10x. | killed | quick | FAILED tests/test_tolerances.py::test_dac_tolerances_hold_their_values - asse... |
| gates/tol_dac_gain_exact | the DAC's worst-gain rebuild (GAIN_EXACT) widened 10x. | killed | quick | FAILED tests/test_tolerances.py::test_dac_tolerances_hold_their_values - asse... |
| gates/tol_dac_kick_floor | the kick check's floor (KICK_FLOOR_OHM) widened 10x. | killed | quick | FAILED tests/test_dac.py::test_kick_check_just_inside_and_past_its_tolerance |
| gates/tol_dac_kick_hand_rel | the kick check's relative term (KICK_HAND_REL) widened 10x. | killed | quick | FAILED tests/test_dac.py::test_kick_check_just_inside_and_past_its_tolerance |
| gates/tol_dac_kick_print | the kick summary vs its rows (KICK_PRINT) widened 10x. | killed | quick | FAILED tests/test_tolerances.py::test_dac_tolerances_hold_their_values - asse... |
| gates/tol_dac_kick_settled | the kick's settled limit (KICK_SETTLED) widened 10x. | killed | quick | FAILED tests/test_dac.py::test_kick_settled_compares_issue_15_and_not_issue_8 |
| gates/tol_dac_kick_spread_rel | the kick check's spread term (KICK_SPREAD_REL) widened 10x. | killed | quick | FAILED tests/test_dac.py::test_kick_check_just_inside_and_past_its_tolerance |
| gates/tol_dac_pedestal_agree | the DAC's pedestal agreement (PEDESTAL_AGREE) widened 10x. | killed | quick | FAILED tests/test_tolerances.py::test_dac_tolerances_hold_their_values - asse... |
| gates/tol_dac_print_lsb | the DAC's printed-levels tolerance (PRINT_LSB) widened 10x. | killed | quick | FAILED tests/test_dac.py::test_droop_checks_inside_past_and_min_for_max - Ass... |
| gates/tol_dac_settle_slack | the DAC's settling slack (SETTLE_SLACK) widened 10x. | killed | quick | FAILED tests/test_tolerances.py::test_dac_tolerances_hold_their_values - asse... |
| gates/tol_dac_summary_gain | the DAC's ngspice-summary gain tolerance (SUMMARY_GAIN) widened 10x. | killed | quick | FAILED tests/test_tolerances.py::test_dac_tolerances_hold_their_values - asse... |
| gates/tol_dac_summary_lsb | the DAC's ngspice-summary DNL/INL tolerance (SUMMARY_LSB) widened 10x. | killed | quick | FAILED tests/test_tolerances.py::test_dac_tolerances_hold_their_values - asse... |
| gates/tol_dac_summary_settling | the DAC's ngspice-summary settling tolerance (SUMMARY_SETTLING) widened 10x. | killed | quick | FAILED tests/test_tolerances.py::test_dac_tolerances_hold_their_values - asse... |
| gates/tol_leakage_agree_rel | the static current's second method (AGREE_REL) widened 10x, 5 % to 50 %. | killed | quick | FAILED tests/test_sar_logic_tolerances.py::test_the_tolerances_keep_their_values |
| gates/tol_sar_dv_floor | the converter's dv floor (DV_FLOOR) widened 10x. | killed | quick | FAILED tests/test_sar.py::test_printed_equal_holds_six_digits_and_no_more - a... |
| gates/tol_sar_summary_code_error | the converter's summary code error allowed one code off (SUMMARY_CODE_ERROR 0 -> 1). | killed | quick | FAILED tests/test_tolerances.py::test_converter_tolerances_hold_their_values |
| gates/tol_sar_summary_margin | the converter's summary margin floor (SUMMARY_MARGIN_ABS) widened 10x. | killed | quick | FAILED tests/test_tolerances.py::test_converter_tolerances_hold_their_values |
| gates/tol_sdc_rel | the SDC-against-the-specification comparison (SDC_REL_TOL) widened 10x. | killed | quick | FAILED tests/test_sar_logic_tolerances.py::test_the_tolerances_keep_their_values |
| gates/tol_sta_slack | the STA second method's slack tolerance (SLACK_TOL_NS) widened 10x. | killed | quick | FAILED tests/test_sar_logic_tolerances.py::test_the_tolerances_keep_their_values |
| gates/tol_trim_bench_print | the trim's printed digits (BENCH_PRINT) widened 10x. | killed | quick | FAILED tests/test_comparator_trim.py::test_tolerances_are_the_measured_ones |
| gates/tol_trim_bench_print_abs | the trim's printed floor (BENCH_PRINT_ABS) widened 10x. | killed | quick | FAILED tests/test_tolerances.py::test_trim_and_cin_tolerances_hold_their_values |
| gates/tol_trim_exact | the trim's and input capacitance's exact rebuilds (EXACT) widened 10x. | killed | quick | FAILED tests/test_comparator_trim.py::test_tolerances_are_the_measured_ones |
| gates/tol_trim_half_unit | the trim step's printed half unit (PRINT_HALF_UNIT) widened 10x. | killed | quick | FAILED tests/test_comparator_trim.py::test_trim_summary_check_allows_six_printed_digits_and_no_more |
| gates/tol_trim_step_terms | the trim step's printed terms (STEP_PRINT_TERMS) widened 10x. | killed | quick | FAILED tests/test_comparator_trim.py::test_trim_summary_check_allows_six_printed_digits_and_no_more |
| gates/tol_trim_superposition_abs | the superposition floor (SUPERPOSITION_ABS) widened 10x. | killed | quick | FAILED tests/test_comparator_trim.py::test_superposition_check_allows_an_unseen_weight_error_only_when_it_cannot_double_or_halve_the_figure |
| gates/tol_trim_superposition_rel | the superposition check (SUPERPOSITION_REL) widened 10x. | killed | quick | FAILED tests/test_comparator_trim.py::test_superposition_check_at_and_past_its_tolerance |
| gates/tol_window_check_distance | the window's inside/outside distance (CHECK_DISTANCE) widened 10x. | killed | quick | FAILED tests/test_comparator_window.py::test_window_checks_pass_a_consistent_ramp_and_catch_planted_errors |
| gates/tol_window_large_input | the large-differential inputs (LARGE_INPUT_AGREE) widened 10x. | killed | quick | FAILED tests/test_tolerances.py::test_window_tolerances_hold_their_values - a... |
| gates/tol_window_ramp_agree | the window's ramp vs bisection (RAMP_AGREE) widened 10x. | killed | quick | FAILED tests/test_tolerances.py::test_window_tolerances_hold_their_values - a... |
| gates/worst_calibration_decisions_min_max_swapped | the calibration's fewest and most decisions swapped. | killed | quick | FAILED tests/test_worst_values.py::test_calibration_summary_reports_the_fewest_and_most_decisions[ndec0] |
| gates/worst_cin_by_state_least | the datasheet's input capacitance by state the least of each. | killed | quick | FAILED tests/test_worst_values.py::test_input_capacitance_is_the_largest_of_either_input_and_state[values0] |
| gates/worst_cin_figure_least_state | the input capacitance row the least state's. | killed | quick | FAILED tests/test_comparator_trim.py::test_every_cin_check_agrees_on_a_consistent_planted_run |
| gates/worst_cin_figure_lesser_input | the input capacitance row the lesser input's. | killed | quick | FAILED tests/test_comparator_trim.py::test_every_cin_check_agrees_on_a_consistent_planted_run |
| gates/worst_cin_rebuilt_least | the input capacitance check's rebuilt figure the least. | killed | quick | FAILED tests/test_comparator_trim.py::test_every_cin_check_agrees_on_a_consistent_planted_run |
| gates/worst_cin_worst_least | the input capacitance's worst state the least. | killed | quick | FAILED tests/test_comparator_trim.py::test_every_cin_check_agrees_on_a_consistent_planted_run |
| gates/worst_dac_agreement_best_dnl | the DAC's method agreement compares method 1's best /DNL/. | killed | quick | FAILED tests/test_worst_values.py::test_dac_agreement_compares_the_worst_codes_of_both_methods[moves0] |
| gates/worst_dac_energy_spread_inverted | the DAC's energy residual spread least less largest. | killed | quick | FAILED tests/test_dac.py::test_energy_checks_pass_on_the_hand_model_and_catch_each_error |
| gates/worst_dac_kick_range_swapped | the kick's least and largest change swapped. | killed | quick | FAILED tests/test_dac.py::test_kick_range_in_either_order - assert (0.00145, ... |
| gates/worst_dac_kick_tau_fastest | the kick's slowest branch the fastest. | killed | quick | FAILED tests/test_dac.py::test_kick_settled_compares_issue_15_and_not_issue_8 |
| gates/worst_dac_settling_rebuilt_fastest | the DAC's settling check's rebuilt worst the fastest code. | killed | quick | FAILED tests/test_dac.py::test_settling_checks_inside_past_and_min_for_max - ... |
| gates/worst_dac_worst_gain_rebuilt_least | the DAC's worst-gain check rebuilds the least magnitude. | killed | quick | FAILED tests/test_dac.py::test_worst_gain_check_catches_min_for_max_and_a_sign |
| gates/worst_decision_time_rebuilt_fastest | the decision time check's rebuilt worst the fastest cycle. | killed | quick | FAILED tests/test_agreement.py::test_decision_time_worst_must_be_the_waveforms_worst |
| gates/worst_energy_worst_cycle_best | the energy checks' worst cycle the best. | killed | quick | FAILED tests/test_agreement.py::test_energy_checks_at_and_past_each_tolerance |
| gates/worst_extraction_ratio_least | the extraction ratio the least of the three rows'. | killed | quick | FAILED tests/test_agreement.py::test_extraction_ratio_is_the_largest_of_the_three_and_needs_every_schematic_figure |
| gates/worst_offset_rebuilt_better_mode | the rebuilt offset rows take each half's better common mode. | killed | quick | FAILED tests/test_agreement.py::test_offset_figures_rebuilt_take_the_worse_common_mode_and_the_residual_difference |
| gates/worst_sar_chip_halves_swapped | the model of the same chip takes each half's offset from the other half. | killed | quick | FAILED tests/test_worst_values.py::test_chip_figures_take_each_halfs_own_offset_and_weights[False] |
| gates/worst_sar_code_error_least | the converter's summary check rebuilds the least code error. | killed | quick | FAILED tests/test_worst_values.py::test_converter_summary_code_error_is_the_largest_against_the_ideal[codes0] |
| gates/worst_sar_margin_first_wrong | the converter's margin row the first wrong decision, not the largest. | killed | quick | FAILED tests/test_sar.py::test_wrong_margin_is_the_largest_wrong_decision_in_both_orders |
| gates/worst_sar_worst_code_difference_least | the converter's code agreement row the least difference. | killed | quick | FAILED tests/test_sar.py::test_ideal_codes_and_the_worst_code_difference_in_both_orders |
| gates/worst_static_figure_least_sel | the static current row the lesser sel's. | killed | quick | FAILED tests/test_worst_values.py::test_static_figure_is_the_larger_sel_and_its_check_the_larger_transient[currents0] |
| gates/worst_static_rebuilt_best_sel | the static check's rebuilt figure the better sel's. | killed | quick | FAILED tests/test_agreement.py::test_static_checks_pass_on_agreeing_positive_currents |
| gates/worst_systematic_rebuilt_least | the systematic offset check's rebuilt figure the smallest offset of the grid. | killed | quick | FAILED tests/test_agreement.py::test_systematic_checks_rebuild_the_largest_offset |
| gates/worst_trim_detail_step_min_max_swapped | the recorded trim detail's smallest and largest step swapped. | killed | quick | FAILED tests/test_comparator_trim.py::test_monotonicity_is_flagged_apart_from_the_agreements |
| gates/worst_trim_half_summary_smallest | the datasheet's trim table the smallest step for the largest. | killed | quick | FAILED tests/test_worst_values.py::test_trim_step_is_the_largest_step_of_either_half[False] |
| gates/worst_trim_range_greatest | the trim range row the strongest half and direction. | killed | quick | FAILED tests/test_comparator_trim.py::test_trim_range_figure_is_the_weakest_half_and_direction_in_sigmas |
| gates/worst_trim_rebuilt_smallest_fall | the trim step check's rebuilt figure the smallest fall. | killed | quick | FAILED tests/test_comparator_trim.py::test_largest_step_by_the_lowest_zero_bit_matches_every_code_by_superposition |
| gates/worst_trim_step_least_half | the trim step row the half of the smaller largest step. | killed | quick | FAILED tests/test_comparator_trim.py::test_largest_step_by_the_lowest_zero_bit_matches_every_code_by_superposition |
| gates/worst_trim_step_smallest_step | the trim step row each half's smallest step. | killed | quick | FAILED tests/test_comparator_trim.py::test_largest_step_by_the_lowest_zero_bit_matches_every_code_by_superposition |
| gates/worst_window_doubling_fastest | the window's doubling fit each level's fastest decision. | killed | quick | FAILED tests/test_worst_values.py::test_window_doubling_fits_each_levels_slowest_decision[False] |
| gates/worst_window_edge_time_fastest | the window's decision time at the edge the fastest. | killed | quick | FAILED tests/test_worst_values.py::test_window_edge_time_is_the_slowest_decision_at_the_edge[times0] |
| gates/worst_window_large_fastest | the report's large-differential slowest decision the fastest. | killed | quick | FAILED tests/test_worst_values.py::test_large_table_reports_each_points_slowest_decision[times0] |
| model/model_bezier_flattened | the Bezier segment's voltage polynomial cut to a lower order. | killed | quick | FAILED tests/test_model_reconstruct.py::test_table_4_1_is_reproduced_on_the_test_tones |
| model/model_buffer_full_keeps_writing | a full buffer overwrites instead of dropping the newest. | killed | quick | FAILED tests/test_model_pipeline.py::test_a_slow_radio_drops_pairs_and_keep_time_keeps_the_time_chain |
| model/model_case_seed_changed | a committed case's generator seed changed. | killed | quick | FAILED tests/test_model_cases.py::test_committed_file_regenerates_byte_for_byte[ecg_sinus_hrv.csv] |
| model/model_endpoint_fit_off_by_one | the endpoint-fit LSB divided by one step too many. | killed | quick | FAILED tests/test_dac.py::test_endpoint_linearity_is_the_behavioural_views_definition |
| model/model_prominence_halved | the ideal sampler's minimum prominence halved. | killed | quick | FAILED tests/test_model_pipeline.py::test_the_cases_noise_adds_few_events_and_twice_as_much_would_flood[ecg_wander_emg] |
| model/model_range_best_for_worst | the linearity report's worst input range taken as the best chip's. | killed | quick | FAILED tests/test_model_transfer.py::test_the_reports_worst_range_is_the_narrowest_chips_in_either_order[True] |
| model/model_select_inverted | the MSB selects the wrong comparator half in the model itself. | killed | quick | FAILED tests/test_model_calibration.py::test_a_sar_chip_takes_its_calibrated_offsets |
| model/model_ser_10log | SER in dB as 10 log10 of the amplitude ratio (half the figure). | killed | quick | FAILED tests/test_model_reconstruct.py::test_table_4_1_is_reproduced_on_the_test_tones |
| model/model_sigma_population | the Monte Carlo's 3 sigma from the population formula (ddof 0). | killed | quick | FAILED tests/test_model_transfer.py::test_monte_carlo_statistics_of_planted_chips |
| model/model_skip_mode_inverted | the skip's mode taken from the wrong extremum (max for min). | killed | quick | FAILED tests/test_model_pipeline.py::test_command_figures_rebuilt_from_its_own_csv |
| model/model_tdc_rounds | the TDC counter rounds instead of counting whole periods. | killed | quick | FAILED tests/test_model_pipeline.py::test_command_figures_rebuilt_from_its_own_csv |
| model/mutant_bit_order_swap | the DAC's bit lines wired in reverse order (trial bit n drives the capacitor of bit 7 - n). | killed | quick | FAILED tests/test_model_calibration.py::test_a_sar_chip_takes_its_calibrated_offsets |
| model/mutant_comparator_polarity_swap | the comparator's two outputs swapped (every decision inverted). | killed | quick | FAILED tests/test_model_calibration.py::test_a_sar_chip_takes_its_calibrated_offsets |
| model/mutant_flipped_msb_select | the comparator half is chosen the other way round for every trial (the specification's flipped MSB select). | killed | quick | FAILED tests/test_model_calibration.py::test_a_sar_chip_takes_its_calibrated_offsets |
| model/mutant_halved_msb_cap | the DAC's MSB capacitor drawn at half its units, 64 instead of 128 (the specification's halved MSB capacitor). | killed | quick | FAILED tests/test_model_calibration.py::test_a_sar_chip_takes_its_calibrated_offsets |
| model/mutant_stuck_bit | the SAR register's bit 1 stuck at 1 (its flip-flop and its DAC line both read 1). | killed | quick | FAILED tests/test_model_calibration.py::test_a_sar_chip_takes_its_calibrated_offsets |
| model/trim_top_element_stuck_at_0 | the comparator trim's top element (bit 5) stuck at 0 in the behavioural model: its switch reads 0 whatever the register holds. | killed | quick | FAILED tests/test_model_calibration.py::test_trim_offset_is_the_formula_and_falls_with_the_code |
| model/trim_top_element_stuck_at_1 | the comparator trim's top element (bit 5) stuck at 1 in the behavioural model: its switch reads 1 whatever the register holds. | killed | quick | FAILED tests/test_model_calibration.py::test_trim_offset_is_the_formula_and_falls_with_the_code |
| sar_logic/leakage_flop_at_twice_vdd | one flop of the reported deck powered at twice VDD. | killed | named | FAILED tests/test_sar_logic_leakage.py::test_idle_current_and_its_second_method[ff_hot] |
| sar_logic/ports_flipped_msb_select | the comparator half inverted at the routed netlist's ports (every half the other way round). | killed | named | FAILED tests/test_sar_logic_gate_level.py::test_routed_netlist_agrees_with_the_model_on_ten_thousand_cases |
| sar_logic/rtl_comparator_polarity_swap | the comparator's two outputs swapped at the logic's ports. | killed | named | FAILED tests/test_sar_logic_rtl.py::test_rtl_agrees_with_the_model_on_ten_thousand_cases |
| sar_logic/rtl_flipped_msb_select | the conversion's comparator half chosen the other way round (the flipped MSB select). | killed | named | FAILED tests/test_sar_logic_rtl.py::test_rtl_agrees_with_the_model_on_ten_thousand_cases |
| sar_logic/rtl_stuck_bit | register bit 1 stuck at 1 at the logic's ports (its DAC line and the code). | killed | named | FAILED tests/test_sar_logic_rtl.py::test_rtl_agrees_with_the_model_on_ten_thousand_cases |
| sar_logic/rtl_trim_bit_stuck | the nFET half's top trim element stuck at 0 at the logic's ports. | killed | named | FAILED tests/test_sar_logic_rtl.py::test_rtl_agrees_with_the_model_on_ten_thousand_cases |
