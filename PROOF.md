# Proof map: the specification's deliverables that are built and met

Each id of `../shared/spec/items.tsv` (the specification's deliverables) is in exactly one place: a row here (built
and met: the tests that show it and its figure), or a row of `UNMET.md` (not built, or built with its figure not
met). `tests/checklist.rs` keeps the three in step: an id in neither file or in both, an unknown id, or a test named
here that does not exist (a `#[test]` fn of that name in that file) fails it. A deliverable no test can show (CI
time) names a committed report instead, which must exist and name the id.

Figures: the limit (the specification's, or the project's own where it sets a tighter or an extra one; each is a
`Bound` of `src/verify/bound.rs`), and the worst value the row's tests print, each naming the test file that prints
it. Every test prints its figures on every CI run (`cargo test --release --no-fail-fast -- --nocapture`, which
`.ci/run` runs); the values here were read off the CI log of commit 8999ed1 (`reports/ci.md`), whose figures the
later commits' CI prints unchanged.
A figure taken from a committed report names the report; the test that regenerates it fails when it differs.

| id | item | tests | figure |
|---|---|---|---|
| B1 | Deck templates for the eight cells from the kit's plain netlists, with the kit's model library; a breakdown source on any chosen NMOS or PMOS | `tests/kit.rs::inv_2_subckt_from_the_kit_netlist`, `tests/kit.rs::pruned_models_give_bit_identical_measures`, `tests/kit.rs::default_devices_are_the_readme_table`, `tests/cli.rs::level_all_reports_not_timable_variants_and_exits_0`, `tests/signoff_breakdown.rs::nand3_1_p1_gives_the_predicted_dc_levels_in_every_state` | the pruned copy of the kit's combined library gives bit-identical measures at the points compared (one NLDM point of inv_2 A -> Y, one of fa_1 CIN -> COUT in one state; `tests/kit.rs`); `--device all` runs every MOS device; sources on a chosen device (nand3_1 X3, X2) |
| B2 | Breakdown I = K·V^p as a B-source gate to drain; Table I with output-high and output-low pairs; the hard level's linear term; every report carries the stress-scenario disclaimer | `tests/scenario.rs::committed_table_equals_the_documents_table`, `tests/scenario.rs::the_index_gives_the_documents_file_by_its_title`, `tests/scenario.rs::six_levels_and_the_hard_level_linear_term`, `tests/scenario.rs::current_is_continuous_and_signed`, `tests/scenario.rs::bsource_line_parenthesises_the_ternary`, `tests/signoff_breakdown.rs::bsource_line_of_each_generated_deck_matches_table_all_levels`, `tests/cli.rs::default_job_then_cached_rerun_then_dcalc`, `tests/signoff_damaged.rs::committed_variant_report_agrees_with_the_sample`, `tests/reports.rs::every_report_carries_the_disclaimer`, `tests/wording.rs::damaged_samples_cite_table_i_by_title` | Table I parsed from the document found by its title, equal to `data/obd_table1.tsv` (exact); bsource 1e-5 relative: worst 0.018 of the bound (`tests/signoff_breakdown.rs`); the disclaimer in every Liberty header, every job report and every report under `reports/` |
| B3 | Each measurement a generated deck with .measure lines; results cached by a hash of the deck text, a rerun costs nothing | `tests/runner.rs::rerun_runs_nothing`, `tests/runner.rs::damaged_cache_entries_rerun`, `tests/runner.rs::copied_work_folder_reruns_nothing`, `tests/runner.rs::cache_key_differs_by_ngspice_version`, `tests/runner.rs::another_ngspice_version_reruns_every_deck`, `tests/cli.rs::default_job_then_cached_rerun_then_dcalc` | a rerun starts 0 ngspice runs (counted); under another ngspice version (`ngspice -v` of the first ngspice on PATH) every deck runs again, and an unreadable version is `meltcalc-302` |
| B4 | DC transfer curve per sensitised arc: VOH, VOL, VIL and VIH at the unity-gain points, and the noise margins; convergence checked before any value is kept | `tests/signoff_dc.rs::playback_of_every_curve_between_the_sweeps_points_and_at_the_rails`, `tests/signoff_dc.rs::positive_stress_raises_vol_negative_stress_lowers_voh_fresh_margins_positive`, `tests/signoff_dc.rs::p1_vol_of_the_transfer_matches_the_prediction`, `tests/signoff_dc.rs::every_curve_without_hysteresis_and_fine_enough`, `tests/signoff_dc.rs::hysteresis_is_an_error_naming_the_deck`, `tests/signoff_dc.rs::convergence_warnings_fail_a_dc_deck`, `tests/signoff_dc.rs::liberty_voltage_groups_against_the_reference`, `tests/signoff_dc.rs::dc_report_is_current`, `tests/signoff_dc.rs::full_job_report_agrees_with_the_sample`, `tests/signoff_dc.rs::written_dc_files_against_the_reference_and_the_function`, `tests/signoff_dc.rs::cli_dc_job_files_against_the_reference_and_the_function`, `tests/signoff_dc.rs::dc_file_faults_are_caught_by_value_and_garbled_files_fail`, `tests/signoff_dc.rs::dc_file_reader_edges`, `tests/cli.rs::dc_job_writes_every_variant_and_reruns_nothing`, `tests/liberty_voltage.rs::tools_read_samples_with_voltage_groups`, `tests/fault_checks.rs::dc_transfers_against_the_reference`, `tests/faults.rs::code_faults_patched_into_a_copy_are_caught_by_value` | dc_playback 15 mV (CI sample, 21 curves, `reports/dc.md`): curves within 0.02 mV, levels and margins within 0.001 mV, VIL/VIH within 0.35 mV (0.5 mV stencil) and 14.1 mV (the project's own 5 mV stencil, xor2_1 N1); dc_hysteresis 1 mV (the project's own): at most 5 uV (`tests/signoff_dc.rs`); dc_refine 5 mV; P1..P3 raise VOL, N1..N3 lower VOH, fresh margins positive (dc_side 1 uV); the four DC code faults, patches applied to a copy of the sources, caught (1103x, 120x, 120x, 3.2x; `tests/faults.rs`); the written `dc.csv` and `dc_curves/` (the sample's 21 states, and `meltcalc dc` of inv_2 at every level) read back by the tests' own reader, every column by name, against the reference playback's own values within dc_playback 15 mV (worst 0.35 mV, xor2_1 N1; the CLI's P3 NML -13.9178 mV against -13.9180 mV, NMH 0.620568 against 0.620567 V), the identity columns and sense against the kit function evaluated by the test, the counts, steps and gain against the curve file and every number against what was measured within dc_digits 0.2 uV; planted on the written text, NML/NMH swapped 52x, a sign flipped 106x, mV for V 119880x, two states' curves exchanged 120x (every pair of states, least 4.4x), 54 column edits each caught, 71 garbled or removed files or columns each failing (`tests/signoff_dc.rs` at 04f9658) |
| B8 | Delay calculator: arrival and slew through a netlist by table interpolation and pin-capacitance loading | `tests/dcalc.rs::chain_arrivals_match_worked_arithmetic`, `tests/dcalc.rs::pin_cap_prefers_edge_values`, `tests/dcalc.rs::lookup_off_grid_in_the_last_interval_and_outside_worked_out`, `tests/dcalc.rs::stage_table_prints_max_and_min_under_their_headings`, `tests/signoff_dcalc.rs::calc_vs_opensta_every_output_with_and_without_constants`, `tests/dcalc_cli.rs::stage_table_against_opensta_per_pin` | against the arithmetic worked out in the test within arith (1e-12), the lookup on a table whose four corners differ (off the grid in both axes, in the last interval, outside) and the printed stage table of a cell with unequal min and max in both orders; against OpenSTA: see P1 |
| P1 | Calculator path arrivals agree with OpenSTA reading the written Liberty | `tests/signoff_dcalc.rs::calc_vs_opensta_every_output_with_and_without_constants`, `tests/dcalc_cli.rs::stage_table_against_opensta_per_pin`, `tests/signoff_path.rs::inv_chain11_calc_sta_spice`, `tests/signoff_damaged_paths.rs::damaged_stage_calc_sta_spice_and_ground_return` | dcalc_vs_sta 0.1 % (the project's own; the specification states no figure): worst 0.000155 of the bound (1.55e-7 relative, alu8's y[3] fall max), over every committed case (the damaged ones included) and the synthesized cases, with their constants and without (`tests/signoff_dcalc.rs`); the printed stage table of `../shared/cases/c-stage-slews`, every stage row against the case's OpenSTA values and the project's own OpenSTA run read per pin: worst 0.24 and 0.35 of the bound (the table's five decimals), and with the max and min slews planted under each other's heading 1160x (`tests/dcalc_cli.rs`, run at d8d625f) |
| P2 | Calculator path arrivals agree with ngspice runs of the full chains within 10 % per path | `tests/signoff_dcalc.rs::calc_vs_spice_every_case_both_edges`, `tests/signoff_synth.rs::worst_paths_against_spice_both_modes`, `tests/signoff_synth.rs::accurate_slews_of_every_path_net_against_spice`, `tests/signoff_cases.rs::mis_path_default_mode_within_the_path_bound`, `tests/signoff_cases.rs::mis_aoi_default_mode_within_the_path_bound`, `tests/dcalc_cli.rs::accurate_mode_picks_the_when_group_of_the_side_levels_at_the_event`, `tests/dcalc_cli.rs::a_side_level_is_known_only_outside_the_ordering_window`, `tests/signoff_cases.rs::damaged_driver_variants_are_not_written_for_path_use`, `tests/signoff_cases.rs::fresh_cells_pass_the_in_path_check`, `tests/cli.rs::default_job_then_cached_rerun_then_dcalc`, `tests/signoff_damaged_paths.rs::damaged_stage_calc_sta_spice_and_ground_return`, `tests/gates.rs::only_a_diagnostic_named_in_the_own_section_is_a_listed_miss`, `tests/signoff_unseen.rs::a_row_of_unmet_naming_an_accuracy_figure_excuses_nothing`, `src/characterize/in_path.rs::the_verdict_fails_just_past_the_bound_on_each_side_and_passes_just_inside` | path_vs_spice 10 % (P2), the default mode (`accurate`, the one offered for path sign-off; a miss fails CI): committed cases worst +6.14 % (mixed8_p1_nor fall, `reports/dcalc.md`), synthesized paths worst +8.09 % (magcmp8 fall, `reports/synth_paths.md`), `../shared/cases/c-mis-path` +0.52 % and `../shared/cases/c-mis-aoi` +1.35 % (`tests/signoff_cases.rs`); path_slew 20 % (the project's own) on every net of the synthesized paths; a damaged variant is written for path use only when its breakdown source has no terminal on an input pin (decided from the netlist: `tests/kit.rs`, `tests/signoff_cases.rs` on `../shared/cases/c-written-variant-driver`) and it passes the in-path check (none of the nine of the full job is written: UNMET.md; fresh inv_2 and nor2_4 pass the check, worst 8.8 %, `tests/signoff_cases.rs`; written internal-source variants in 152 other paths, worst 0.61 of the bound, `reports/internal_source_paths.md`, checked by `tests/signoff_damaged_paths.rs`). `sta` is not offered for path sign-off (UNMET.md names it with its errors) |
| P3 | Fresh tables against the shipped tt tables, histograms per class; median error at most 25 % with plain netlists | `tests/signoff_kit.rs::eight_cells_against_shipped_tables` | kit_median 25 %: worst median 23.7 % (fa_1 cell_fall; `reports/vs_kit.md`, regenerated and compared by `tests/signoff_kit.rs`) |
| P5 | Against direct transistor-level runs, worst error at most max(5 %, 2 ps) at points the fit never saw | `tests/signoff_unseen.rs::unseen_points_every_state_of_the_eight_cells`, `tests/signoff_unseen.rs::unseen_points_p1`, `tests/signoff_damaged.rs::unseen_points_every_timable_variant_of_the_sample`, `tests/signoff_reference.rs::reference_every_cell_and_class`, `tests/fault_checks.rs::inv_2_tables_against_the_reference_deck`, `tests/faults.rs::code_faults_patched_into_a_copy_are_caught_by_value`, `tests/signoff_reference.rs::reference_variant_changes_of_the_main_job`, `src/write/summary.rs::largest_change_of_each_class_with_sign_and_fresh_base_in_both_orders` | unseen max(5 %, 2 ps): worst 0.49 of the bound (o2bb2ai_1 cell_fall; worst groups 0.49, o2bb2ai_1) and inv_2 P1 0.37 (`tests/signoff_unseen.rs`); damaged sample 0.28 (inv_2 P1 cell_fall; `tests/signoff_damaged.rs`). Against the independent reference deck (own template and measures, the kit's full model library, 70 runs, every cell and class): worst 0.67 (nor2_4 cell_fall; `tests/signoff_reference.rs`), which also catches the ramp patch that the unseen check, sharing the deck builder, passes in the same patched copy (7.39x the bound on inv_2 cell_fall, where the unseen points stay at 0.35; `tests/faults.rs`). The main job's variant report, inv_2 P1's largest change per class, against the reference run fresh and with its own breakdown source and against `../shared/cases/c-variant-changes`: worst 0.031 of the bound, a report keeping the smallest change 11x to 20x (`tests/signoff_reference.rs`, run at d8d625f) |
| P7 | Planted fault: the breakdown source moved from gate-drain to gate-source, VOL shift vanishes; caught on a value | `tests/fault_checks.rs::p1_dc_levels_and_bsource_line_against_the_documents_table`, `tests/faults.rs::code_faults_patched_into_a_copy_are_caught_by_value` | dc_level 2 mV: the patch `bsource_gate_source` applied to a copy of the sources: inv_2 off by 0.122 V (61x); nand3_1 on X3 0.302 vs 0.369 V (33x) (`tests/faults.rs`) |
| P8 | Planted fault: output-high and output-low K swapped; caught on a value | `tests/fault_checks.rs::p1_dc_levels_and_bsource_line_against_the_documents_table`, `tests/faults.rs::code_faults_patched_into_a_copy_are_caught_by_value` | dc_level 2 mV: the patch `swap_k` applied to a copy of the sources: inv_2 off by 0.107 V (53x); nand3_1 on X3 0.079 vs 0.369 V (145x); the B-source line against the document's Table I 900000x its 1e-5 bound (`tests/faults.rs`) |
| P9 | Planted fault: p read as 2 instead of 5 at the mildest level; caught on a value | `tests/fault_checks.rs::p1_dc_levels_and_bsource_line_against_the_documents_table`, `tests/faults.rs::code_faults_patched_into_a_copy_are_caught_by_value` | dc_level 2 mV: the patch `p_as_2` applied to a copy of the sources: inv_2 off by 0.095 V (48x); nand3_1 on X3 0.148 vs 0.369 V (110x); the B-source line against the document's Table I 82853x its 1e-5 bound (`tests/faults.rs`) |
| P10 | I = K·V^p from Table I at 1 V and at the supply against the deck's current | `tests/signoff_breakdown.rs::bsource_line_of_each_generated_deck_matches_table_all_levels` | bsource 1e-5 relative, all six levels at ±1 V and ±VDD: worst 0.018 of the bound |
| P11a | CI planted fault: rise and fall swapped on an arc where they differ by more than the tolerance; caught by a value outside its tolerance on that arc | `tests/faults.rs::swapped_rise_fall_tables_caught_by_unseen_points`, `tests/signoff_reference.rs::reference_catches_swapped_rise_and_fall_tables`, `tests/faults.rs::every_fault_changes_its_target` | unseen max(5 %, 2 ps): inv_2's rise and fall tables swapped, caught at 25.2x (cell_rise) and 29.7x (fall_transition) the bound (`tests/faults.rs`); the reference deck alone 21.0x (cell_rise) and 5.9x (fall_transition) (`tests/signoff_reference.rs`) |
| P11b | CI planted fault: a unit off by 1000; caught by a value outside its tolerance on that arc | `tests/faults.rs::capacitance_in_wrong_unit_caught_by_pin_cap`, `tests/faults.rs::every_fault_changes_its_target` | pin_cap 5 %: inv_2's capacitance written x1000, read back through OpenSTA against the second method's AC value, 19979x the bound (`tests/faults.rs`) |
| P11c | CI planted fault: a wrong timing sense; caught by a value outside its tolerance on that arc | `tests/faults.rs::wrong_timing_sense_caught_by_output_level`, `tests/faults.rs::wrong_timing_sense_on_a_partial_swing_variant_caught_by_direction`, `tests/faults.rs::other_state_sense_caught_by_output_level`, `tests/signoff_reference.rs::reference_catches_wrong_timing_sense`, `tests/faults.rs::every_fault_changes_its_target` | sense 1 mV past 0 V: inv_2 1800x, nand3_1 P1 on X2 (partial swing) 1597x, mux2i_1 S one state's sense 1800x (`tests/faults.rs`); the reference deck's output edge against the written sense 1800x (`tests/signoff_reference.rs`) |
| P11d | CI planted fault: one transistor's length doubled; caught by a value outside its tolerance on that arc | `tests/faults.rs::doubled_length_caught_by_unseen_points`, `tests/signoff_reference.rs::reference_catches_a_doubled_length`, `tests/faults.rs::every_fault_changes_its_target` | unseen max(5 %, 2 ps): inv_2 cell_fall 3.25x (`tests/faults.rs`); the reference deck 4.47x (`tests/signoff_reference.rs`) |
| P12 | CI runs ngspice on a fixed sample of cells or nets and writes the models afresh; OpenSTA reads every Liberty, SPEF and SDF written with no error or warning; Yosys maps a small design with any library written | `tests/signoff_tools.rs::opensta_reads_every_written_library_and_pin_caps_read_back`, `tests/signoff_damaged.rs::opensta_reads_back_every_written_damaged_library`, `tests/signoff_damaged_paths.rs::damaged_stage_calc_sta_spice_and_ground_return`, `tests/signoff_dcalc.rs::sdf_read_back_by_opensta_equals_the_calculator`, `tests/signoff_dcalc.rs::default_mode_sdf_read_back_by_opensta_per_pin`, `tests/dcalc_cli.rs::sdf_of_the_reconvergent_case_read_back_by_opensta_in_both_modes`, `tests/dcalc_cli.rs::outside_the_table_is_a_warning_naming_the_extrapolation`, `tests/signoff_tools.rs::yosys_maps_a_design_onto_the_eight_libraries`, `tests/signoff_tools.rs::p1_library_reads_back_and_maps`, `tests/signoff_damaged.rs::yosys_maps_a_design_onto_every_written_damaged_library`, `tests/signoff_damaged_paths.rs::yosys_maps_a_design_onto_every_damaged_library_of_the_paths`, `tests/cli.rs::level_all_reports_not_timable_variants_and_exits_0`, `tests/verify_tools.rs::yosys_maps_both_outputs_of_a_full_adder_onto_one_instance_and_proves_it` | every Liberty written (the eight fresh; inv_2 P1, nand3_1 P1 on X2, fa_1 P1 on X24, nor2_4 P1 on X1, inv_2 P2 on gs) and every SDF written (each path case with its constants and with none, in `--mode sta` and in the default mode; the CLI's of `c-mis-path` in both modes; the extrapolating CLI run) read by OpenSTA with no Warning or Error; no SPEF is written yet (extraction is not built: P4), so none is read. Yosys maps onto the eight fresh libraries (ABC) and onto each damaged one alone (`extract`; fa_1's COUT and SUM on one instance): `check -assert` clean, the mapped netlist proven equivalent (SAT) |
| P13 | CI: a model that neither OpenSTA nor Yosys reads is played back in ngspice against the transistor netlist | `tests/signoff_dc.rs::playback_of_every_curve_between_the_sweeps_points_and_at_the_rails`, `tests/signoff_dc.rs::liberty_voltage_groups_against_the_reference`, `tests/signoff_dc.rs::written_dc_files_against_the_reference_and_the_function` | the DC transfer curves (CSV, also as written: `dc.csv` and `dc_curves/` read back, worst 0.35 mV) and the Liberty input_voltage/output_voltage groups, which OpenSTA reads unused and Yosys passes over, played back by the reference `.op` deck: dc_playback 15 mV, worst 0.94 of the bound (the 5 mV stencil on xor2_1 N1), every other figure within 0.35 mV |
| P14 | CI ends within 60 minutes on a 2-core machine | `reports/ci.md` | 60 min on 2 cores: 45 min 37 s at 39bc378, the latest 2-core run (48 min 03 s at cf407cc, 53 min 27 s at 742983f, 59 min 00 s at 0e9a8e6) (`reports/ci.md`: `.ci/run` on a clean clone with an empty HOME, `taskset -c 0,1`, each row with its commit); past the project's 30-minute aim |
| P15 | An unknown kit in a test is `nokit`; inputs the project writes in tests/cases/, files from elsewhere in tests/fixtures/ | `tests/kit.rs::unknown_kit_is_nokit`, `tests/cli.rs::unknown_kit_says_nokit`, `tests/checklist.rs::test_inputs_live_in_cases_or_fixtures` | meltcalc-101 names `nokit`; every test input file lies under tests/cases/ or tests/fixtures/ |
