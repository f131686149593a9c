# Results by bench and corner

Collected from the run folders of `bash .ci/run` on a clean clone of this project (2026-12-21, started 03:15
UTC, commit df5415d), by a short script reading what each bench printed; every figure is from the
transistor-level schematic (no layout, no model). Hand runs are marked as such. `signoff run` writes the full
table to build/signoff/sharne/spec/table.md.

| bench | corner or sample | figures |
|---|---|---|
| ringdown | tt_1v80_27C_sample_1 | cf_error_pct_fs = 0.01245; pole_radius_min = 0.99853 |
| ringdown | tt_1v80_27C_sample_10 | cf_error_pct_fs = 0.00977; pole_radius_min = 0.99868 |
| ringdown | tt_1v80_27C_sample_2 | cf_error_pct_fs = 0.01493; pole_radius_min = 0.99840 |
| ringdown | tt_1v80_27C_sample_3 | cf_error_pct_fs = 0.01228; pole_radius_min = 0.99850 |
| ringdown | tt_1v80_27C_sample_4 | cf_error_pct_fs = 0.01537; pole_radius_min = 0.99858 |
| ringdown | tt_1v80_27C_sample_5 | cf_error_pct_fs = 0.01132; pole_radius_min = 0.99882 |
| ringdown | tt_1v80_27C_sample_6 | cf_error_pct_fs = 0.01158; pole_radius_min = 0.99841 |
| ringdown | tt_1v80_27C_sample_7 | cf_error_pct_fs = 0.01999; pole_radius_min = 0.99872 |
| ringdown | tt_1v80_27C_sample_8 | cf_error_pct_fs = 0.01441; pole_radius_min = 0.99854 |
| ringdown | tt_1v80_27C_sample_9 | cf_error_pct_fs = 0.01609; pole_radius_min = 0.99844 |
| settle | ff_1v89_70C | settle_ns = 86.00 |
| settle | ss_1v71_0C | settle_ns = 104.00 |
| settle | ss_1v71_70C | settle_ns = 120.00 |
| settle | tt_1v80_27C | settle_ns = 87.20 |
| stab | ff_1v89_70C | pm_dm_deg = 70.6912; pm_cm_deg = 94.403 |
| stab | ss_1v71_0C | pm_dm_deg = 76.4594; pm_cm_deg = 97.8158 |
| stab | ss_1v71_70C | pm_dm_deg = 75.7499; pm_cm_deg = 97.3903 |
| stab | tt_1v80_27C | pm_dm_deg = 73.5363; pm_cm_deg = 95.4664 |
| pd | ff_1v89_70C_temp_70 | idd_na = 314.502 |
| pd | ss_1v71_0C_temp_70 | idd_na = 4.89361 |
| pd | ss_1v71_70C_temp_70 | idd_na = 4.89361 |
| pd | tt_1v80_27C_temp_70 | idd_na = 35.3537 |
| wake | ff_1v89_70C | cm_error_mv = 3.990; bias_error_pct = 3.754; dac_midrail_clocks = 0 |
| wake | ss_1v71_0C | cm_error_mv = 2.990; bias_error_pct = 3.219; dac_midrail_clocks = 0 |
| wake | ss_1v71_70C | cm_error_mv = 4.137; bias_error_pct = 7.883; dac_midrail_clocks = 0 |
| wake | tt_1v80_27C | cm_error_mv = 4.580; bias_error_pct = 3.835; dac_midrail_clocks = 0 |
| active | tt_1v80_27C | idd_ua = 417.618 |
| ntf | tt_1v80_27C | max_gain = 2.000000; max_gain_inside = 1.999700 |
| logic | tt_1v80_27C | failures = 0 |
| reset | tt_1v80_27C | x_outputs = 0 |
| flow | tt_1v80_27C | route_violations = 0; setup_slack_ns = 396.014; hold_slack_ns = 0.172 |
| top (CI) | tt_1v80_27C | codes_ok = 7; noise near the notch against the ideal loop, codes 0..8: +2.4 -0.9 -1.6 +10.3 +4.5 +7.0 +0.6 +3.9 +2.7 dB |
| top (CI) | ss_1v71_0C | codes_ok = 5; +3.3 +3.7 +7.3 +5.7 +10.0 +2.6 +3.7 +6.5 +6.9 dB |
| top (CI) | ss_1v71_70C | codes_ok = 5; -1.4 +2.6 +2.0 +9.3 +10.6 +7.7 +9.3 +5.4 +5.8 dB |
| top (CI) | ff_1v89_70C | codes_ok = 7 (codes 3 and 5 fail: +7.7 and +7.6 dB) |
| top (hand run, 96 clocks) | tt | codes_ok = 8 (code 3 +10.9 dB) |
| top (hand run, plan's 32 + 256 clocks) | tt | codes_ok = 8; +2.3 +1.5 +1.7 +5.6 +6.7 +4.6 +4.0 +4.8 +3.6 dB (code 4 fails) |
