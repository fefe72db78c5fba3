# Every gate, its limit, and the tests at its edges

One row per gate: what it decides, its limit (from `src/ensettle/config.py` unless the row says where), and
the tests that hold it at its edges. Columns: **past / inside**: a value just past the limit fails and just
inside passes, each side and each term of a `max(a, b)` verdict; **one of many**: one item planted just
past the limit among items that pass; **both orders**: a max, min, median or worst on unequal inputs,
given in both orders; **garbled**: the input removed or garbled (NaN, a missing file, section, column or
row, an unparsed line) fails with one line. Names are `file::test` under `tests/`; "n/a" says why a column
does not apply. `tests/unit/test_gates_doc.py` checks that every test named here exists.

## Verify rows and the gate

| gate | limit | past / inside | one of many | both orders | garbled |
|---|---|---|---|---|---|
| `verify._row`, DELAY_TOL (cell_rise, cell_fall, rise/fall_transition) | max(5 %, 2 ps) at the direct run | unit/test_verify_rows_edges.py::test_row_just_past_and_just_inside_each_term_both_sides; unit/test_gate.py::test_one_entry_just_past_its_limit_leaves_out_its_unit_alone | unit/test_gate_items.py::test_one_item_just_past_among_passing_ones_leaves_out_its_unit_alone (one of 36 points, each term, each side) | n/a: a row has no max | unit/test_verify_rows_edges.py::test_a_nan_value_never_makes_a_passing_row; unit/test_verify_rows_edges.py::test_the_gate_reads_a_row_without_a_finite_verdict_as_a_problem |
| CONSTRAINT_TOL (rise/fall_constraint) | 2 ps | unit/test_verify_rows_edges.py::test_row_just_past_and_just_inside_each_term_both_sides | unit/test_gate_items.py::test_one_item_just_past_among_passing_ones_leaves_out_its_unit_alone (one D edge of two) | n/a | unit/test_verify_rows_edges.py::test_a_nan_value_never_makes_a_passing_row |
| CAP_TOL (capacitance, rise/fall_capacitance) | 5 % | unit/test_verify_rows_edges.py::test_row_just_past_and_just_inside_each_term_both_sides | unit/test_pin_capacitance.py::test_a_value_just_past_cap_tol_fails_that_entry_alone | unit/test_cap_reference_edges.py::test_each_edge_takes_its_largest_state_in_every_order; unit/test_cap_reference_edges.py::test_one_state_capacitance_is_the_larger_edge; unit/test_cap_reference_edges.py::test_verify_pin_rows_take_the_same_maxima | unit/test_verify_rows_edges.py::test_a_capacitance_simulated_as_zero_is_not_a_pass; unit/test_cap_reference_edges.py::test_a_state_without_a_value_is_refused_in_either_order |
| TAU_TOL (ensettle_tau_b, ensettle_tau_a) | max(5 %, 0.2 ps) | unit/test_verify_rows_edges.py::test_row_just_past_and_just_inside_each_term_both_sides; unit/test_fit.py::test_tau_gate_relative_limit; unit/test_fit.py::test_tau_gate_absolute_limit | unit/test_gate_items.py::test_one_item_just_past_among_passing_ones_leaves_out_its_unit_alone | n/a | unit/test_gate_items.py::test_a_flop_without_ensettle_tau_a |
| `verify._header_rows` nom_voltage, nom_temperature | HEADER_REL_TOL 1e-9 | unit/test_verify_rows_edges.py::test_library_row_just_past_and_just_inside_the_corner | unit/test_gate_items.py::test_a_wrong_nom_voltage_fails_the_report_and_stops_the_gate | n/a | unit/test_verify_rows_edges.py::test_a_garbled_library_row_fails |
| timing_sense (flop non_unate, inverter negative_unate) | declared = simulated | unit/test_gate_items.py::test_a_cell_declared_with_another_sense_is_left_out_alone | the same (one cell of three) | n/a | unit/test_verify_rows_edges.py::test_flop_sense_row_needs_both_first_runs |
| `gate.decide`: one unit out, its error and limit | the rows above | unit/test_gate.py::test_one_entry_just_past_its_limit_leaves_out_its_unit_alone | unit/test_gate_items.py::test_one_netlist_kind_of_two | n/a | unit/test_gate.py::test_a_garbled_or_missing_input_fails |
| `VerifyReport.summary`, `gate.summary` worst margin | max | n/a: no limit | n/a | unit/test_gate_items.py::test_worst_margins_of_a_whole_table_in_either_order; unit/test_gate.py::test_summary_worst_margin_written_in_either_order | n/a: a NaN row is a gate problem (above) |
| `LeftOut.primary` | the shipped miss, else the largest margin | n/a | n/a | unit/test_gate_items.py::test_left_out_primary_in_either_order; unit/test_gate.py::test_the_miss_shown_first_is_the_worst_in_either_order | the same ("failed" first or last) |
| `resim_cap` SETTLED_V, REF_CHECK_REL (`checks/resim_cap.py`) | 0.5 mV; 0.5 % of C_REF_F | unit/test_cap_reference_edges.py::test_each_method_check_just_past_and_just_inside | the same (one measure of many) | n/a | unit/test_cap_reference_edges.py::test_a_nan_or_missing_check_measure_is_refused |
| max_capacitance against the tables' largest load (`checks/resim_maxcap.py` INDEX_REL) | one-sided, 1e-5 of the bound | unit/test_resim_maxcap.py::test_bound_row_just_past_and_just_inside_its_print_rounding; unit/test_resim_maxcap.py::test_the_gate_takes_a_cell_out_for_its_max_capacitance_and_says_it_in_ff | sim/test_faults_edges_session.py::test_max_capacitance_doubled_is_caught_on_that_pin_alone | unit/test_resim_maxcap.py::test_the_bound_is_the_least_of_the_tables_largest_loads_in_either_order | unit/test_resim_maxcap.py::test_a_removed_or_garbled_max_capacitance_is_a_miss_that_says_so; sim/test_faults_edges_session.py::test_max_capacitance_removed_is_a_miss_saying_so |
| the four delay tables at (320 ps, max_capacitance) against a direct run | DELAY_TOL | unit/test_resim_maxcap.py::test_one_corner_entry_past_delay_tol_among_three_that_pass | the same | n/a | unit/test_resim_maxcap.py::test_a_corner_run_that_failed_or_gave_no_value_is_a_miss_with_its_reason |

## Metastability

| gate | limit | past / inside | one of many | both orders | garbled |
|---|---|---|---|---|---|
| META_FIT_SLOPE_TOL (Method B walk, Method A run) | 0.10 of tau0 | unit/test_meta_fit_edges.py::test_a_step_just_past_the_slope_tolerance_ends_the_fit_range; unit/test_meta_fit_edges.py::test_a_step_just_inside_the_slope_tolerance_keeps_the_walk_going; unit/test_meta_fit_edges.py::test_method_a_cuts_its_run_at_the_same_slope_tolerance | the same (one step among 13 and 7) | n/a | unit/test_meta_fit_edges.py::test_a_garbled_walk_point_raises_in_the_selection_and_the_fit; unit/test_meta_fit_edges.py::test_a_walk_with_unequal_lengths_is_refused |
| META_FIT_EXCESS_TAU | 6 tau above undisturbed | unit/test_meta_fit_edges.py::test_the_fit_starts_at_the_first_point_six_tau_above_the_undisturbed_value | n/a | n/a | as above |
| META_FIT_MIN_POINTS | 6 points | unit/test_meta_fit_edges.py::test_six_points_fit_and_five_raise_naming_the_count; unit/test_meta_fit_edges.py::test_method_a_fits_six_points_in_its_window_and_names_five | n/a: a count | n/a | unit/test_meta_fit_edges.py::test_a_garbled_figure_in_a_method_a_point_raises_not_a_floor |
| Method A window: small-signal end, 16 floors | 2 % VDD / gain; 16 floors | unit/test_meta_fit_edges.py::test_a_point_just_inside_each_end_is_used_and_just_outside_is_not | the same | n/a | unit/test_meta_fit_edges.py::test_the_window_ends_are_the_configured_figures |
| Method B walk floor | 16 floors from dt_meta | unit/test_meta_fit_edges.py::test_the_walk_stops_sixteen_floors_from_dt_meta | n/a | n/a | unit/test_meta_fit_edges.py::test_a_garbled_probe_in_the_walk_raises_naming_its_offset |
| Floor gates META_FLOOR_MAX_S, META_A_FLOOR_MAX_V; Vmeta agreement | 1e-18 s; 1.2e-8 V; 1e-6 V | unit/test_fit.py::test_floor_gate_limit_each_side; unit/test_meta_pair_decks.py::test_floor_gate_and_vmeta_agreement_just_past_their_limits | n/a | n/a | n/a |
| T0 window (`verify_meta.window_figures`) | WINDOW_LN_TOL = ln 1.25 | unit/test_meta_worse_orders.py::test_t0_window_gate_edges_each_side | unit/test_meta_worse_orders.py::test_one_held_out_offset_decides_the_window_gate_in_either_place | unit/test_meta_worse_orders.py::test_verify_tau_hands_the_runs_to_the_window_gate_in_order | unit/test_meta_worse_orders.py::test_garbled_or_missing_held_out_runs_fail_with_one_line; unit/test_meta_worse_orders.py::test_a_garbled_liberty_tau_or_t0_is_refused_before_any_run |
| held-out worst point (`verify_meta.worst_heldout`) | DELAY_TOL | unit/test_meta_worse_orders.py::test_one_held_out_point_just_past_delay_tol_fails_the_check | the same | unit/test_meta_worse_orders.py::test_the_worst_held_out_point_is_the_largest_margin_in_either_order; unit/test_meta_worse_orders.py::test_verify_heldout_reports_the_worst_point_and_brackets_to_the_smallest_offset | as above |
| HELDOUT_MIN_RUNS | 5 runs | unit/test_meta_worse_orders.py::test_method_a_check_refuses_too_few_offsets_and_a_garbled_run (4 runs); unit/test_meta_worse_orders.py::test_five_held_out_runs_are_enough | n/a: a count | n/a | unit/test_meta_worse_orders.py::test_garbled_or_missing_held_out_runs_fail_with_one_line |
| `MetaResult.worse`, `PairResult.worse` | the larger tau (tie: the larger T0) | n/a | n/a | unit/test_meta_worse_orders.py::test_method_b_writes_the_edge_with_the_larger_tau_in_either_order; unit/test_meta_worse_orders.py::test_method_a_writes_the_sign_with_the_larger_tau_in_either_order | unit/test_meta_worse_orders.py::test_method_b_writes_no_tau_when_one_edge_failed_or_is_missing |
| Vmeta interpolation, window in ln\|dt\| | known answers | unit/test_meta_interp.py::test_vmeta_is_interpolated_between_the_fine_samples; unit/test_meta_interp.py::test_the_window_is_interpolated_in_ln_d_inside_the_last_bracket | unit/test_meta_interp.py::test_vmeta_over_the_rails_is_the_middle_crossing | n/a | unit/test_meta_interp.py::test_a_transfer_without_exactly_one_unstable_crossing_is_refused; unit/test_meta_interp.py::test_a_lost_or_garbled_probe_in_the_window_search_raises |
| Agreement of the two methods (`checks/agreement.py`) | TAU_TOL per pair | unit/test_agreement_edges.py::test_one_pair_just_past_among_rows_just_inside | the same (one pair of 20) | n/a | unit/test_agreement_edges.py::test_a_missing_column_fails; unit/test_agreement_edges.py::test_a_value_that_is_not_a_finite_number_fails; unit/test_agreement_edges.py::test_an_empty_file_fails; unit/test_agreement_edges.py::test_the_report_fails_on_a_garbled_file |

## Tables, crossings and searches

| gate | limit | past / inside | one of many | both orders | garbled |
|---|---|---|---|---|---|
| `interp.lookup` (STA's bilinear lookup) | exact | unit/test_interp_corners.py::test_unequal_weights_inside_every_kind_of_segment; unit/test_interp_corners.py::test_extrapolation_extends_each_end_segment | unit/test_interp_corners.py::test_a_garbled_table_is_refused_when_made_and_when_looked_up | the weights swapped in each case; unit/test_interp_corners.py::test_lookup_by_variable_follows_the_names_not_the_positions | unit/test_interp_corners.py::test_an_index_not_increasing_or_not_finite_is_refused |
| `measure.crossing`, `transition_time` | linear between samples, first at or after `after_s` | unit/test_crossing_edges.py::test_crossing_off_a_sample_by_linear_interpolation; unit/test_crossing_edges.py::test_after_s_ignores_earlier_crossings_and_keeps_later_ones_in_its_interval | unit/test_crossing_edges.py::test_the_first_crossing_after_after_s_of_several | rising and falling in each | unit/test_crossing_edges.py::test_a_garbled_waveform_is_refused |
| verify's constraint re-finder (`resim_constraint.outermost_root`) | the outermost crossing within 0.1 ps | unit/test_outermost_walk.py::test_resim_returns_the_outermost_crossing_and_its_trace; unit/test_outermost_walk.py::test_resim_walk_goes_on_while_clock_to_q_is_above_half_the_pushout | the same (five crossings) | the same (inner or outer found first) | unit/test_outermost_walk.py::test_resim_refuses_a_failed_measure |
| its ends moved outward (WIDEN_MAX_STEPS) | 4 steps | unit/test_outermost_walk.py::test_resim_moves_an_end_at_most_widen_max_steps_times | n/a | unit/test_outermost_walk.py::test_resim_moves_an_end_that_does_not_bracket_outward | as above |
| the characterizer's search (`search.find_crossings`) | SEARCH_RESOLUTION_S 0.1 ps | unit/test_outermost_walk.py::test_characterizer_returns_the_outermost_crossing_from_any_guess; unit/test_outermost_walk.py::test_each_target_gets_its_own_outermost_crossing | the same | unit/test_outermost_walk.py::test_bracket_is_the_outermost_whatever_order_the_samples_came_in | unit/test_outermost_walk.py::test_characterizer_refuses_a_failed_measure; unit/test_outermost_walk.py::test_characterizer_refuses_a_nan_reference |

## Liberty, the kit's tables, lists and the specification

| gate | limit | past / inside | one of many | both orders | garbled |
|---|---|---|---|---|---|
| Liberty header against the kit's (`liberty/check.py`) | HEADER_REL_TOL 1e-9, 18 fields | unit/test_header_check_edges.py::test_one_header_item_just_past_the_tolerance_is_the_only_problem; unit/test_header_check_edges.py::test_one_header_item_just_inside_the_tolerance_passes | the same | n/a: an equality | unit/test_header_check_edges.py::test_a_header_number_that_is_not_one_is_named; unit/test_header_check_edges.py::test_a_removed_header_item_fails |
| clock-to-Q median against the kit's tables (`checks/compare.py`) | SHIPPED_MEDIAN_REL 10 % pex, 25 % cdl | unit/test_shipped_median_edges.py::test_median_just_past_fails_and_just_inside_passes; unit/test_shipped_median_edges.py::test_compare_edges_against_a_kit_library | unit/test_shipped_median_edges.py::test_one_cell_and_kind_past_among_passing_ones | unit/test_shipped_median_edges.py::test_median_and_worst_on_unequal_errors_in_both_orders | unit/test_shipped_median_edges.py::test_nan_in_the_median_fails; unit/test_shipped_median_edges.py::test_a_garbled_kit_library_fails_with_one_line; unit/test_shipped_median_edges.py::test_a_removed_kit_library_fails |
| SHORTFALLS.md rows (`shortfalls.py`) | 6 columns, one-word unique id | unit/test_shortfalls_reader.py::test_a_malformed_row_raises_naming_it; unit/test_shortfalls_reader.py::test_a_well_formed_table_is_read_whole | the same (one bad row, first or last) | n/a | unit/test_shortfalls_reader.py::test_a_row_outside_the_table_raises; unit/test_shortfalls_reader.py::test_a_file_without_the_table_raises; unit/test_shortfalls_reader.py::test_measured_value_of_garbled_text_raises |
| the report (`report.check_report`) and its worst/median columns | every required section, rows as wide as their header | unit/test_report_worst.py::test_one_required_section_missing_fails; unit/test_report_worst.py::test_every_required_section_present_passes | the same | unit/test_report_worst.py::test_shipped_median_and_worst_columns; unit/test_report_worst.py::test_verify_median_worst_and_failed_columns; unit/test_report_worst.py::test_pin_capacitance_is_the_larger_of_rise_and_fall | unit/test_report_worst.py::test_a_table_row_that_does_not_match_its_header_fails |
| SDCs against config and the brief | exact | unit/test_spec_sdc.py::test_sdc_value_one_digit_off_is_named; unit/test_spec_sdc.py::test_sdc_equals_the_specification_in_the_liberty_units | the same (one line of six) | n/a | unit/test_spec_sdc.py::test_sdc_unparsed_line_fails_with_its_line; unit/test_spec_sdc.py::test_sdc_missing_file_fails |
| README's SDC table against the SDCs | exact | unit/test_spec_sdc.py::test_readme_sdc_value_one_digit_off_is_named; unit/test_spec_sdc.py::test_readme_sdc_table_is_the_sdc | the same | n/a | unit/test_spec_sdc.py::test_readme_without_the_sdc_table_fails |
| SDC units against the Liberty's | exact | unit/test_spec_sdc.py::test_sdc_read_under_another_unit_is_named | n/a | n/a | the same |
| corner, model and library pairs; flavour R/L/SL to RVT/LVT/SLVT | exact | unit/test_spec_values.py::test_wrong_library_pair_is_named; unit/test_spec_values.py::test_wrong_model_and_netlist_pair_is_named; unit/test_spec_values.py::test_corner_library_pair_is_the_kits | the same | n/a | unit/test_spec_values.py::test_header_line_removed_or_nan_fails_with_its_name |
| the written header, thresholds and derate | the shipped header, exact | unit/test_spec_values.py::test_written_header_one_digit_off_is_named; unit/test_spec_values.py::test_written_header_is_the_shipped_header | the same (one field of 18) | n/a | unit/test_spec_values.py::test_header_line_removed_or_nan_fails_with_its_name |
| max_capacitance and the kit's pin limits | the largest load index, exact | unit/test_spec_values.py::test_one_cells_max_capacitance_one_digit_off_is_named; unit/test_spec_values.py::test_written_output_limits_are_the_kits | the same (one cell of four) | n/a: the index is checked increasing | unit/test_spec_values.py::test_max_capacitance_removed_or_max_transition_off_is_named |
| the brief's limits in config | the brief's sentences | unit/test_spec_values.py::test_brief_number_one_digit_off_is_named; unit/test_spec_values.py::test_config_limit_one_digit_off_is_named | the same (one of seven) | n/a | unit/test_spec_values.py::test_missing_brief_fails_with_its_path |

## Guards and test-local limits

| gate | limit | past / inside | one of many | both orders | garbled |
|---|---|---|---|---|---|
| a hung ngspice (process, version query, live session) | NGSPICE_HANG_S 1800 s (a guard, not a gate) | unit/test_hung_ngspice.py::test_a_hung_process_run_fails_and_publishes_nothing; unit/test_hung_ngspice.py::test_a_live_session_that_stops_answering_fails | unit/test_hung_ngspice.py::test_a_hang_in_a_pool_worker_fails_that_item | n/a | unit/test_hung_ngspice.py::test_no_usable_ngspice_is_one_line |
| the sim tests' own limits (fit residuals, tau range, runs per edge, median transients, curve against plain, shorter transients, po5 against po10, ...: `tests/limits.py`) | each named there | unit/test_test_limits.py::test_limit_edges | the same | the same | unit/test_test_limits.py::test_garbled_input_fails_with_one_line |
| the fault tests' catches (`tests/limits.py`: check_caught, check_missed_by, check_answers_late, check_missed_fraction; used by sim/verify_faults.py, sim/test_verify.py, sim/test_faults_new_cells_session.py, sim/test_faults_edges_session.py) | at least 1 row caught; \|error\| > MARGIN_MAX (1), UNIT_FAULT_MARGIN_MIN (10, a capacitance 1000x small), WRONG_EDGE_CONSTRAINT_TIMES (50), UNIT_NS_FAULT_TIMES (100) x its limit; Liberty - simulated < -100 ps (wrong clock edge); >= 90 % of timed rows missed (fs header) | unit/test_test_limits.py::test_limit_edges | the same (one row of six; each row against its own limit) | the same (the latest of two points first or last; limits exchanged between rows) | unit/test_test_limits.py::test_garbled_input_fails_with_one_line |
| a SHORTFALLS row's measured column against this session's (check_listed_near; sim/test_gate_session.py) | LISTED_MEDIAN_TOL 2 points, LISTED_ERROR_TOL_S 0.5 ps | unit/test_test_limits.py::test_limit_edges | n/a: one row per call (the session test gathers every row off) | n/a: no max | unit/test_test_limits.py::test_garbled_input_fails_with_one_line |
| STA's figures in the downstream check (check_rel_close, check_close, check_told_apart, check_increasing; tools/test_downstream.py, tools/test_sync_negedge_synthetic.py) | STA_PRINT_REL 1e-9; FORMULA_REL 1e-6 or NEGEDGE_ABS_S 1e-16 s; CLK_ARRIVAL_ABS_S 1e-18 s; LN_MTBF_ABS 1e-6; READ_BACK_REL 1e-5 (tau, T0 against the fit); 0 < clock-to-Q < arrival < period, slack > 0 | unit/test_test_limits.py::test_limit_edges (each term of max(rel, abs) deciding in turn) | the same (tau or T0 told apart) | the same (clock-to-Q and arrival exchanged, arrival and period exchanged) | unit/test_test_limits.py::test_garbled_input_fails_with_one_line |
| `pytest.approx` in every test | relative only, unless a test names its own `abs` (`tests/conftest.py`) | unit/test_test_limits.py::test_pytest_approx_would_not_hold_these_bounds | n/a | n/a | n/a |

## Planted faults caught by a value in a simulation of their own

`tests/sim/test_verify.py`, `test_faults_new_cells_session.py`, `test_faults_edges_session.py`, on each
netlist kind's CI flop and INVx1, every pushout setting unless named: rise/fall swapped (clock-to-Q,
transitions, constraints, INVx1's delay and transition); setup for hold; the sense flipped; the time unit
off by 1000 both ways; the capacitance unit off by 1000; a factor of 2 and of 0.5 on every table, pin
capacitance entry, tau and T0; tau in ns; the clock-to-Q arc and the constraint arcs written with the other
CLK edge (po10); max_capacitance doubled or removed (po10); the po5 and po10 constraint tables exchanged,
and a file labelled with the other percent. Faults no value can catch stand in SHORTFALLS.md with their
measured figures (`fault-cap-swap-*`, `fault-tau-b-edge-swap-pex`, `fault-tau-a-sign-swap-*`).
