# Results by bench and corner

Collected from the run folders of `bash .ci/run` on a clean clone of this project (2026-12-20, started 21:17 UTC),
by hand from what each bench printed; every figure is from the transistor-level schematic (no layout, no model).
The run was still going when this page was written: the top bench had finished codes 0 and 1 at each corner
(with the 128-clock record of that commit; the bench now records 96 clocks) and the ring-down at the
ss and ff corners had not run; those three come from `signoff sim ... ringdown --corner C --samples 0` (last rows). `signoff run` writes the full table to build/signoff/sharne/spec/table.md.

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
| stab | ff_1v89_70C | pm_cm_deg = 94.403; pm_dm_deg = 70.6912 |
| stab | ss_1v71_0C | pm_cm_deg = 97.8158; pm_dm_deg = 76.4594 |
| stab | ss_1v71_70C | pm_cm_deg = 97.3903; pm_dm_deg = 75.7499 |
| stab | tt_1v80_27C | pm_cm_deg = 95.4664; pm_dm_deg = 73.5363 |
| pd | ff_1v89_70C_temp_70 | idd_na = 314.496 |
| pd | ss_1v71_0C_temp_70 | idd_na = 4.88471 |
| pd | ss_1v71_70C_temp_70 | idd_na = 4.88471 |
| pd | tt_1v80_27C_temp_70 | idd_na = 35.3441 |
| wake | ff_1v89_70C | bias_error_pct = 2.639; cm_error_mv = 3.145; dac_midrail_clocks = 0 |
| wake | ss_1v71_0C | bias_error_pct = 5.645; cm_error_mv = 3.813; dac_midrail_clocks = 0 |
| wake | ss_1v71_70C | bias_error_pct = 5.930; cm_error_mv = 4.259; dac_midrail_clocks = 0 |
| wake | tt_1v80_27C | bias_error_pct = 4.979; cm_error_mv = 2.989; dac_midrail_clocks = 0 |
| active | tt_1v80_27C | idd_ua = 413.122 |
| ntf | tt_1v80_27C | max_gain = 2.000000; max_gain_inside = 1.999700 |
| logic | tt_1v80_27C | failures = 0 |
| reset | tt_1v80_27C | x_outputs = 0 |
| flow | tt_1v80_27C | hold_slack_ns = 0.172; route_violations = 0; setup_slack_ns = 396.014 |
| top | tt, ss 0 C, ss 70 C, ff 70 C | codes 0 and 1 fail at every corner: tone -0.8 to -3.1 dB, noise near the notch +12 to +22 dB against the ideal loop (the comparator's late flips) |
| top (the main job, `make main CODE=4`, record 96 clocks) | tt | code 4 fails: swing 0.301 FS, tone +1.74 dB, density 0.427 in 0.184..0.815, noise near the notch +10.2 dB against the ideal loop; 11 minutes |
| ringdown (signoff sim) | ss_1v71_0C | cf_error_pct_fs = 0.029; pole_radius_min = 0.99777 |
| ringdown (signoff sim) | ss_1v71_70C | cf_error_pct_fs = 0.0256; pole_radius_min = 0.99792 |
| ringdown (signoff sim) | ff_1v89_70C | cf_error_pct_fs = 0.00989; pole_radius_min = 0.9984 |
| top (CI run, record 128 clocks) | ss_1v71_70C | codes_ok = 0: every code's noise near the notch is 11 to 23 dB over the ideal loop's; code 8's states reach 0.60 FS |
