<!-- written by study/mutations.py (make study_mutations) -->

| Mutation | Tests that fail on it |
|---|---|
| guard band 3 to 0 sigma | test_count_rule_in_the_other_order_of_conditions, test_count_rule_of_a_known_population, test_count_rule_takes_the_tester_shift_inwards, test_ratio_rule_of_a_known_population |
| guard band 3 to 6 sigma | test_count_rule_in_the_other_order_of_conditions, test_count_rule_of_a_known_population, test_count_rule_takes_the_tester_shift_inwards, test_ratio_rule_of_a_known_population |
| the two medians swapped in the count limits | test_count_rule_in_the_other_order_of_conditions, test_count_rule_of_a_known_population, test_count_rule_of_each_guard_band, test_count_rule_takes_the_tester_shift_inwards |
| the two medians swapped in the ratio limits | test_ratio_rule_of_a_known_population |
| chi-square bound turned from upper to lower | test_extra_mismatch_from_the_bound, test_mismatch_bound_of_sixteen_samples |
| harmonic shift divided instead of multiplied | test_shift_multiplies_the_linear_frequency |
| transistor ratio inverted | test_map_defaults_to_the_tester, test_map_over_the_passives, test_model_figures_scaled_to_the_transistors, test_transistor_ratio_is_transistors_over_model |
| tester at -40 C (its condition) | test_good_part_at_every_temperature_and_supply, test_map_defaults_to_the_tester, test_tester_is_at_27_c_and_1v8 |
| tester at -40 C (the harmonic shift's temperature) | test_tester_is_at_27_c_and_1v8 |
| extra RQ mismatch dropped | test_extra_mismatch_from_the_bound |
| input file tt_cold.txt holding the run at tt_hot | test_study_inputs_hold_their_own_runs |
