# tests/

`make test` runs the benches' CI forms, the planted faults (`tests/run_faults.py`, the files in
`tests/faults/`, `docs/faults.md`), the hand-over checks, then these unit tests (pytest on JOBS
workers) and the spec table. Test inputs the project writes itself are in `tests/cases/`, files
taken from elsewhere in `tests/fixtures/`.

The lists below are issue 38's: each worst value that the spec table judges or the datasheet
prints, each check over several items, and each gate's removed or garbled input, with the tests
that hold it. Each name is `file::test` and `tests/test_readme_lists.py` fails if a named test
does not exist in its file, so the lists cannot name a test that has gone.

## Worst values, on unequal inputs in both orders

A test gives the function unequal items forwards, reversed (and where cheap, every
permutation) and asserts the value of the right extreme, so a `max` and a `min` that changed
places, or a first or last pick, fails. A worst over two terms has a case for each term.

| function (term) | tests |
|---|---|
| `worst.worst` (the NaN-aware worst every summary uses) | `test_worst.py::test_max_and_min_on_unequal_values_in_both_orders`, `test_worst.py::test_inf_in_the_picks_direction_is_never_and_wins` |
| `ring.figures` (`worst_adj_err_deg` over the eight pairs with the wrap 7->0; `worst_adj_err_1x_deg`) | `test_worst_orders_osc.py::test_figures_worst_adjacent_error_is_the_largest_in_size_wrap_pair_included` |
| `ring.figures` (`i_core_max`, `drain_min`, `drain_max`) | `test_worst_orders_osc.py::test_figures_current_and_drain_extremes_in_every_order` |
| `ring.figures` (`gate_max`: core 1's gate node alone, not a worst; see below) | `test_worst_orders_osc.py::test_figures_gate_max_is_core_1_gate_peak` |
| `netlist.stress_summary` (each terminal pair: the larger size of its max and its min) | `test_worst_orders_osc.py::test_stress_summary_takes_the_larger_size_of_each_terminal_pairs_max_and_min` |
| `charz.stress_figures` (`stress_max`, `stress_settled_max`, `stress_worst`) | `test_worst_orders_osc.py::test_stress_figures_take_the_largest_device_in_both_orders` |
| `charz.worst_over` (every term: `i_core_max`, `i_core_max_by_vdd`, `worst_adj_err_deg`, `iref_headroom_min`, `stress_max`, `stress_settled_max`, `stress_settled_worst`, `f_min`, `f_max`, `kvco_spread`, `margin_low_min`, `margin_high_min`, `overlap_min`, `tuning_covered`, `right_mode`) | `test_worst_orders_osc.py::test_worst_over_takes_each_terms_extreme_in_every_order` |
| `charz.points_worst` (the full set's 135 points) | `test_osc_charz.py::test_points_worst_takes_the_largest_current_and_stress_and_the_least_headroom` |
| `charz.mc_phase_summary` (`worst_adj_err_deg`), `charz.mc_startup_summary` (`t_startup_max_ns`) | `test_worst_orders_osc.py::test_mc_summaries_take_the_largest_error_and_start_up_in_every_order` |
| `charz.mc_startup_summary` (`iref_headroom_min`), the IREF minima | `test_iref.py::test_mc_startup_takes_the_least_headroom` |
| `charz.coverage` (each code's range; the low and the high band edge) | `test_worst_orders_osc.py::test_coverage_each_band_edge_in_both_orders` |
| `charz.coverage_margins` (`low`, `high`, `overlap_min`) | `test_worst_orders_osc.py::test_coverage_margins_in_every_order_of_the_codes` |
| `ldo.summarise` (the DC worsts: `vout_min`, `vout_max`, `vin_ok`, `dropout_mv`, `load_reg_mv`, `line_reg_mv`, `iq_ma`) | `test_worst_orders_ldo_pll.py::test_ldo_summarise_dc_worst_is_the_planted_condition_in_both_orders` |
| `ldo.summarise` (`vout_min`, `vout_max` from the Monte Carlo term) | `test_worst_orders_ldo_pll.py::test_ldo_summarise_vout_worst_can_come_from_the_monte_carlo_term` |
| `ldo.summarise` (`pm_min_deg` over rails, loads and conditions) | `test_worst_orders_ldo_pll.py::test_ldo_summarise_phase_margin_is_the_least_over_rails_loads_and_conditions` |
| `ldo.summarise` (`psrr_1m_db`, `psrr_40m_db`) | `test_worst_orders_ldo_pll.py::test_ldo_summarise_psrr_is_the_greatest_at_the_nominal_rail` |
| `ldo.summarise`, `ldo.condition_report` (`startup_peak_v`) | `test_worst_orders_ldo_pll.py::test_ldo_start_up_peak_is_the_greatest_over_ramps_and_conditions`, `test_worst_orders_ldo_pll.py::test_ldo_condition_report_start_up_worst_in_both_orders` |
| `ldo.mc_report` (`vout_min`, `vout_max`, `vout_min3s`, `vout_max3s`) | `test_worst_orders_ldo_pll.py::test_ldo_mc_report_extremes_and_bounds_come_from_the_right_lists` |
| `pll_cp.characterise` with `run_one` (mismatch over VCTRL, samples and corners; `idn_ua`) | `test_worst_orders_ldo_pll.py::test_cp_worst_mismatch_over_vctrl_samples_and_corners_in_both_orders` |
| `pll_lock.behav_summary` (`lock_time_us`, `ref_spur_dbc`, `i_pfd_cp_ma`) | `test_worst_orders_ldo_pll.py::test_behav_summary_each_worst_at_its_own_channel_in_both_orders` |
| `pll_tr.div_summary` (`i_div_ma`, `i_buf_ma`) | `test_worst_orders_ldo_pll.py::test_div_summary_greatest_currents_at_different_channels_in_both_orders` |
| `wiring.check`, `wiring.write_report` (`worst_abs_dev_pct`, either sign) | `test_worst_orders_ldo_pll.py::test_wiring_worst_kind_is_the_greatest_absolute_deviation_in_both_orders` |
| `layout.balance.balance` (`min_fF`, `max_fF`, `spread_pct`, `eff_spread_pct`, `worst_pn_pct`) | `test_worst_orders_ldo_pll.py::test_balance_spread_and_worst_pn_in_both_orders` |
| `spec.measure_column`'s pick (`_worst`, `_badness`: a max row, a min row, each side of a two-sided row) | `test_worst_orders_ldo_pll.py::test_measure_column_picks_the_key_past_or_nearest_the_limit_in_both_orders` |
| `run_faults.masked_by_design` | `test_faults.py::test_masked_only_when_the_design_is_at_its_worst_already` |

`ring.figures`' `gate_max` reads one node, core 1's GP (the bench measures no other gate):
row `gate_peak` is a single measurement, not a worst over the four cores and both sides.
Row `device_stress` holds |Vgs| of every device over the whole transient.

## Checks over several items: one item just past the limit

One item is put just past the spec row's limit (1e-6 relative, or one count, or one database
unit; the limit read from the table) while every other item passes; the figure goes through
the product's own summary into a stamped report (or the gate itself) and must fail; the same
item just inside passes. Each side of the limit and each term of the verdict has a case.

| check | tests |
|---|---|
| tuning margin at each band edge, over corners (and a gap between codes) | `test_worst_orders_osc.py::test_one_corner_just_off_the_band_fails_tuning` |
| current per core over corners and temperatures at 1.0 V (a 1.1 V point above it does not count) | `test_worst_orders_osc.py::test_one_core_in_one_corner_at_1v0_just_over_fails_i_core` |
| phase error over the eight pairs, the wrap 7->0 included (no mismatch; Monte Carlo samples) | `test_worst_orders_osc.py::test_each_adjacent_pair_just_past_the_limit_fails_alone`, `test_worst_orders_osc.py::test_one_adjacent_pair_just_past_fails_adj_err_tt`, `test_worst_orders_osc.py::test_one_pair_of_one_mc_sample_just_past_fails_adj_err_mc` |
| start-up over samples | `test_worst_orders_osc.py::test_one_start_up_sample_of_eight_just_past_fails_startup_09` |
| CP mismatch over control voltage (0.3 V and 0.7 V ends, both signs) and samples | `test_worst_orders_ldo_pll.py::test_cp_mismatch_one_vctrl_point_of_one_sample_just_past_the_limit` |
| device stress over devices, terminal pairs and corners (and the full set's settled stress) | `test_worst_orders_osc.py::test_one_terminal_pair_of_one_device_just_past_fails_device_stress`, `test_worst_orders_osc.py::test_one_device_settled_just_past_in_one_point_fails_device_stress` |
| the regulator's output over conditions, each side of row `vdd` | `test_worst_orders_ldo_pll.py::test_vdd_one_condition_just_past_one_side_fails_the_row` |
| the wiring estimate over node kinds, either sign | `test_worst_orders_ldo_pll.py::test_wiring_one_kind_just_past_the_limit` |
| DRC: Metal1 width (M1.a) and space (M1.b) one database unit under their rule, in a copy of a clean GDS whose lines sit at the rule | `test_layout_gates.py::test_drc_metal1_lines_at_exactly_min_width_and_space_report_zero`, `test_layout_gates.py::test_drc_one_dbu_below_min_width_or_space_fails_exactly_that_rule_there` |
| LVS: one port alone renamed, in the pin labels or on the `.SUBCKT` line (the pin-order half; the kit's half is the planted faults `*_pin_labels_swapped.py`) | `test_layout_gates.py::test_lvs_one_gds_pin_label_renamed_fails_naming_that_port`, `test_layout_gates.py::test_lvs_one_subckt_name_renamed_fails_naming_that_port` |
| current density over nets: one net one nm narrower than I/J_max, or its current 1e-6 past | `test_layout_gates.py::test_current_one_net_one_nm_narrower_than_i_over_j_fails_naming_only_it`, `test_layout_gates.py::test_current_one_net_carrying_1e6_relative_past_its_limit_fails_naming_only_it` |
| every spec row: each key of its column at the limit, one key just past | `test_spec.py::test_every_gate_just_past_its_limit` |

## Gates on removed and garbled input

Each must fail (an error, a failed item, a verdict that is not a pass), with one line that
names the file, key or field.

| gate | removed | garbled |
|---|---|---|
| DRC (`layout.check.drc`) | `test_layout_gates.py::test_drc_missing_gds_fails_in_one_line_naming_it` | `test_layout_gates.py::test_drc_gds_cut_to_half_its_bytes_fails_in_one_line_naming_it` |
| LVS (`layout.check.lvs`, `pin_check`, `cdl_ports`) | `test_layout_gates.py::test_kit_lvs_on_a_missing_or_cut_input_fails_in_one_line_naming_it` (missing GDS, missing CDL), `test_layout_gates.py::test_pin_check_missing_gds_or_cdl_fails_in_one_line_naming_it`, `test_layout_gates.py::test_cdl_ports_without_the_subckt_line_raises_one_line_naming_the_top` | `test_layout_gates.py::test_kit_lvs_on_a_missing_or_cut_input_fails_in_one_line_naming_it` (GDS cut to half), `test_layout_gates.py::test_pin_check_gds_cut_to_half_fails_in_one_line_naming_it`, `test_layout_gates.py::test_pin_check_binary_cdl_fails_in_one_line_naming_it`, `test_layout_gates.py::test_pin_check_subckt_line_cut_mid_name_fails_naming_the_lost_ports`, `test_layout_gates.py::test_cdl_ports_subckt_line_with_a_garbled_port_raises_one_line_naming_it` |
| pair rule (`layout.rules`) | `test_layout_gates.py::test_pair_rule_missing_gds_raises_one_line_naming_it` | `test_layout_gates.py::test_pair_rule_gds_cut_to_half_raises_one_line_naming_it`, `test_layout_gates.py::test_pair_rule_pair_cell_renamed_fails_in_one_line_naming_the_file` |
| current rule (`layout.current`) | `test_layout_gates.py::test_current_missing_gds_raises_one_line_naming_it`, `test_layout_gates.py::test_current_missing_tt_record_raises_one_line_naming_it` | `test_layout_gates.py::test_current_gds_cut_to_half_raises_one_line_naming_it`, `test_layout_gates.py::test_current_supply_label_renamed_fails_naming_the_lost_net`, `test_layout_gates.py::test_current_tt_record_with_the_current_key_renamed_raises_one_line_naming_it`, `test_layout_gates.py::test_current_tt_record_with_a_zero_current_fails_naming_it`, `test_layout_gates.py::test_current_region_record_with_the_net_key_renamed_raises_one_line_naming_it` |
| the fault runner (`tests/run_faults.py`) | `test_garbled_inputs.py::test_runner_unknown_only_name_exits_2_with_one_line`, `test_garbled_inputs.py::test_runner_empty_fault_folder_exits_nonzero`, `test_garbled_inputs.py::test_runner_missing_fault_folder_exits_nonzero_with_one_line` | `test_garbled_inputs.py::test_runner_garbled_header_is_a_fault_not_run_with_one_line`, `test_garbled_inputs.py::test_runner_main_on_garbled_files_exits_1_naming_each`, `test_garbled_inputs.py::test_runner_misspelt_optional_key_is_an_error`, `test_garbled_inputs.py::test_runner_patch_truncated_mid_hunk_fails_with_one_line`, `test_garbled_inputs.py::test_runner_patch_with_a_garbled_context_line_fails_with_one_line`, `test_garbled_inputs.py::test_runner_patch_truncated_after_a_whole_file_is_refused`, `test_garbled_inputs.py::test_runner_script_truncated_fails_with_one_line` |
| ngspice's output (`spice.parse_meas`, `spice.run`) | `test_garbled_inputs.py::test_parse_meas_a_failed_measure_is_absent`, `test_garbled_inputs.py::test_spice_run_a_failed_measure_leaves_the_key_out` | `test_garbled_inputs.py::test_parse_meas_text_where_a_number_is_is_absent`, `test_garbled_inputs.py::test_parse_meas_a_truncated_or_unit_suffixed_value_is_absent`, `test_garbled_inputs.py::test_reuse_reads_no_truncated_log` |
| the ring transient (`ring.figures`, `tt`) | `test_garbled_inputs.py::test_ring_figures_removed_measurement_is_one_line_value_error`, `test_garbled_inputs.py::test_tt_a_removed_measurement_exits_1_with_one_line`, `test_garbled_inputs.py::test_tt_a_ring_that_did_not_oscillate_is_written_incomplete` | `test_garbled_inputs.py::test_ring_figures_renamed_swing_is_not_oscillating`, `test_garbled_inputs.py::test_ring_figures_truncated_output_is_a_failure`, `test_garbled_inputs.py::test_ring_figures_currents_in_ma_fail_the_current_row`, `test_garbled_inputs.py::test_ring_figures_times_in_ns_fail_the_frequency_row` |
| the corner runs and Monte Carlo (`charz`) | `test_garbled_inputs.py::test_corner_run_nominal_code_with_a_removed_measurement_is_an_error_item`, `test_garbled_inputs.py::test_mc_phase_sample_with_a_removed_crossing_count_is_an_error_item`, `test_garbled_inputs.py::test_mc_startup_removed_or_renamed_is_not_started_and_fails` | `test_garbled_inputs.py::test_corner_run_garbled_window_has_no_frequency_and_is_a_failed_item`, `test_garbled_inputs.py::test_mc_startup_time_in_ns_fails_the_row`, `test_garbled_inputs.py::test_mc_startup_failed_run_is_one_line` |
| the trend (`trend`) | `test_garbled_inputs.py::test_trend_point_with_a_removed_measurement_is_not_a_crash` | `test_garbled_inputs.py::test_trend_with_points_not_oscillating_is_written_incomplete` |
| the regulator (`ldo`) | `test_garbled_inputs.py::test_ldo_dc_removed_measurement_is_a_one_line_error`, `test_garbled_inputs.py::test_ldo_ring_removed_measurement_is_an_error_not_a_crash`, `test_garbled_inputs.py::test_ldo_summary_with_every_job_removed_fails_every_row` | `test_garbled_inputs.py::test_ldo_dc_volts_in_mv_fail_the_rows`, `test_garbled_inputs.py::test_ldo_ac_removed_phase_is_a_failing_margin`, `test_garbled_inputs.py::test_ldo_step_truncated_output_is_a_one_line_error` |
| the charge pump (`pll_cp`) | `test_garbled_inputs.py::test_pll_cp_every_job_failing_leaves_the_row_not_measured` | `test_garbled_inputs.py::test_pll_cp_garbled_current_file_is_a_one_line_error` |
| the divider (`pll_tr`) | `test_garbled_inputs.py::test_pll_div_removed_current_is_a_one_line_error`, `test_garbled_inputs.py::test_pll_div_summary_names_a_run_without_its_current` | `test_garbled_inputs.py::test_pll_div_garbled_edges_fail_the_ratio` |
| the lock (`pll_lock`, `pll_tr_lock`) | `test_garbled_inputs.py::test_lock_behav_job_renamed_trace_is_a_one_line_error` | `test_garbled_inputs.py::test_lock_analysis_garbled_waves_do_not_lock_and_fail_the_row`, `test_garbled_inputs.py::test_lock_summary_renamed_lock_time_is_a_failed_item`, `test_garbled_inputs.py::test_pll_tr_pull_truncated_record_is_not_a_pass_nor_a_crash` |
| the trnoise phase noise (`pn_trnoise`) | `test_garbled_inputs.py::test_pn_read_raw_removed_is_a_one_line_oserror` | `test_garbled_inputs.py::test_pn_read_raw_garbled_is_a_one_line_error_naming_the_file`, `test_garbled_inputs.py::test_pn_read_wrdata_truncated_to_one_row_is_a_one_line_error`, `test_garbled_inputs.py::test_pn_trnoise_garbled_record_exits_1_with_one_line` |
| the customer's brief as `test_brief.py` reads it | `test_garbled_inputs.py::test_brief_checksum_list_removed_is_one_line`, `test_garbled_inputs.py::test_brief_entry_removed_from_the_list_is_one_line`, `test_garbled_inputs.py::test_brief_file_removed_is_one_line` | `test_garbled_inputs.py::test_brief_edited_without_its_checksum_is_one_line`, `test_garbled_inputs.py::test_brief_truncated_before_its_table_is_one_line`, `test_garbled_inputs.py::test_brief_truncated_inside_its_table_is_one_line`, `test_garbled_inputs.py::test_brief_table_line_removed_is_one_line`, `test_garbled_inputs.py::test_brief_field_renamed_or_unit_changed_is_one_line`, `test_garbled_inputs.py::test_differences_figure_field_renamed_names_it`, `test_garbled_inputs.py::test_differences_figure_unit_changed_names_it`, `test_garbled_inputs.py::test_differences_row_condition_renamed_names_it`, `test_garbled_inputs.py::test_differences_supply_row_with_a_bound_removed_is_a_difference` |
| the spec table and its reports (`spec`) | `test_spec.py` (a report or key removed: NOT MEASURED) | `test_spec.py` (NaN, None, text, a bool, -inf: INVALID; a stale stamp: STALE) |

## max for min, swapped in a scratch copy

Acceptance of issue 38: in a scratch copy of the tree (`git archive` of commit ce0512f with the
reports of the working tree), one function at a time had a `max` and a `min` swapped, and
`test_worst_orders_osc.py`, `test_worst_orders_ldo_pll.py`, `test_osc_charz.py`,
`test_iref.py` and `test_worst.py` were run (pytest on two CPUs). The control copy (nothing
swapped) failed 6 tests, `test_osc_charz.py::test_corner_has_every_figure` and
`::test_settled_stress_within_rating` at the three corners, which read committed reports that
that commit's own code change had made stale; they failed in every copy below too and are not
counted. Beyond them:

| swapped | new failures |
|---|---|
| `charz.worst_over`: `margin_high_min` taken with `max` | 5: `test_worst_over_takes_each_terms_extreme_in_every_order` (3 orders), `test_one_corner_just_off_the_band_fails_tuning` (high edge, past and inside) |
| `pll_cp.characterise`: the worst mismatch over the runs taken with `min` | 12: `test_cp_worst_mismatch_over_vctrl_samples_and_corners_in_both_orders` (4 cases), `test_cp_mismatch_one_vctrl_point_of_one_sample_just_past_the_limit` (8 cases) |
| `ldo.mc_report`: `vout_min` taken with `max` | 4: `test_ldo_summarise_vout_worst_can_come_from_the_monte_carlo_term` (vout_min, both orders), `test_ldo_mc_report_extremes_and_bounds_come_from_the_right_lists` (both orders) |

The helpers that wrote the two `test_worst_orders_*` files ran the same kind of check on each
of their files alone while writing them (19 swaps in the oscillator's functions, 12 in the
regulator's, the pump's, the PLL's, the wiring, balance and spec-pick functions); every swap
failed at least one test. Those runs are not recorded beyond this sentence.
