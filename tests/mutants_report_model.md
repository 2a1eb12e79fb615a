Mutants of commit 3ef4b5d, each applied to a fresh clone and run through `make test` (pytest -x):

| mutant | what | verdict | first failing test |
|---|---|---|---|
| model_skip_mode_inverted | model: the skip's mode taken from the wrong extremum (max for min) | killed | FAILED tests/test_model_pipeline.py::test_command_figures_rebuilt_from_its_own_csv |
| model_select_inverted | model: the MSB selects the wrong comparator half in the model itself | killed | FAILED tests/test_model_pipeline.py::test_command_figures_rebuilt_from_its_own_csv |
| model_bezier_flattened | model: the Bezier segment's voltage polynomial cut to a lower order | killed | FAILED tests/test_model_reconstruct.py::test_table_4_1_is_reproduced_on_the_test_tones |
| model_ser_10log | model: SER in dB as 10 log10 of the amplitude ratio (half the figure) | killed | FAILED tests/test_model_reconstruct.py::test_table_4_1_is_reproduced_on_the_test_tones |
| model_tdc_rounds | model: the TDC counter rounds instead of counting whole periods | killed | FAILED tests/test_model_pipeline.py::test_command_figures_rebuilt_from_its_own_csv |
| model_prominence_halved | model: the ideal sampler's minimum prominence halved | killed | FAILED tests/test_model_pipeline.py::test_the_cases_noise_adds_few_events_and_twice_as_much_would_flood[ecg_wander_emg] |
| model_endpoint_fit_off_by_one | model: the endpoint-fit LSB divided by one step too many | killed | FAILED tests/test_model_transfer.py::test_dnl_of_code_127_is_the_offset_difference |
| model_buffer_full_keeps_writing | model: a full buffer overwrites instead of dropping the newest | killed | FAILED tests/test_model_pipeline.py::test_a_slow_radio_drops_pairs_and_keep_time_keeps_the_time_chain |
| model_case_seed_changed | model: a committed case's generator seed changed | killed | FAILED tests/test_model_cases.py::test_committed_file_regenerates_byte_for_byte[ecg_sinus_hrv.csv] |
| model_range_best_for_worst | model: the linearity report's worst input range taken as the best chip's | killed | FAILED tests/test_model_transfer.py::test_report_figures_are_recomputed_independently |
| model_sigma_population | model: the Monte Carlo's 3 sigma from the population formula (ddof 0) | killed | FAILED tests/test_model_transfer.py::test_monte_carlo_statistics_of_planted_chips |
