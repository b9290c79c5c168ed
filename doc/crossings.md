# Crossing runs

Generated file: written by `make crossings` (python3 -m rebanto.crossings, from the runs it keeps in build/crossings).
Do not edit it by hand; rerun the target. The runs are outside CI (Rebanto: architecture and budgets, section 4a, Corners and crossings; R1, R9, R11).

Tree: commit f5909caa7dde with uncommitted changes in cells, benches, rebanto or signoff. Each run is `signoff sim benches/crossings/crossings.toml BENCH --corner CORNER --samples 0` (no mismatch samples); the conditions below are those the run states in its deck, and the source is signoff's own line for the run. Verdicts are signoff's, copied. `signoff sim` judges every row whose figure a bench prints, also rows that the specification holds at other corners only: the column "row holds at" gives each row's own corners. The iq bench sweeps -40 to 85 C itself, so its runs at corners that differ in temperature alone are the same simulation.

## Runs

| run | corner | conditions | source | result |
|---|---|---|---|---|
| sp | ss_cold_hrlc | ss, 1.62 V, -40 C, res high, cap low | Schematic of rebanto_input | ran, exit code 0 |
| kt | ss_cold_hrlc | ss, 1.62 V, -40 C, res high, cap low | Schematic of rebanto_input | ran, exit code 0 |
| loop | ss_cold_hrlc | ss, 1.62 V, -40 C, res high, cap low | Schematic of rebanto_input | ran, exit code 0 |
| iq | ss_cold_hrlc | ss, 1.62 V, -40 C, res high, cap low | Schematic of rebanto_input | ran, exit code 0 |
| sp | ff_hot_1v62 | ff, 1.62 V, 85 C | Schematic of rebanto_input | ran, exit code 0 |
| kt | ff_hot_1v62 | ff, 1.62 V, 85 C | Schematic of rebanto_input | ran, exit code 0 |
| loop | ff_hot_1v62 | ff, 1.62 V, 85 C | Schematic of rebanto_input | ran, exit code 0 |
| iq | ff_hot_1v62 | ff, 1.62 V, 85 C | Schematic of rebanto_input | ran, exit code 0 |
| sp | ff_cold_lrhc | ff, 1.98 V, -40 C, res low, cap high | Schematic of rebanto_input | ran, exit code 0 |
| kt | ff_cold_lrhc | ff, 1.98 V, -40 C, res low, cap high | Schematic of rebanto_input | ran, exit code 0 |
| loop | ff_cold_lrhc | ff, 1.98 V, -40 C, res low, cap high | Schematic of rebanto_input | ran, exit code 0 |
| iq | ff_cold_lrhc | ff, 1.98 V, -40 C, res low, cap high | Schematic of rebanto_input | ran, exit code 0 |
| sp | ss_hot_hrlc | ss, 1.62 V, 85 C, res high, cap low | Schematic of rebanto_input | ran, exit code 0 |
| kt | ss_hot_hrlc | ss, 1.62 V, 85 C, res high, cap low | Schematic of rebanto_input | ran, exit code 0 |
| loop | ss_hot_hrlc | ss, 1.62 V, 85 C, res high, cap low | Schematic of rebanto_input | ran, exit code 0 |
| iq | ss_hot_hrlc | ss, 1.62 V, 85 C, res high, cap low | Schematic of rebanto_input | ran, exit code 0 |
| sp | sf | sf, 1.8 V, 27 C | Schematic of rebanto_input | ran, exit code 0 |
| kt | sf | sf, 1.8 V, 27 C | Schematic of rebanto_input | ran, exit code 0 |
| loop | sf | sf, 1.8 V, 27 C | Schematic of rebanto_input | ran, exit code 0 |
| iq | sf | sf, 1.8 V, 27 C | Schematic of rebanto_input | ran, exit code 0 |
| sp | fs | fs, 1.8 V, 27 C | Schematic of rebanto_input | ran, exit code 0 |
| kt | fs | fs, 1.8 V, 27 C | Schematic of rebanto_input | ran, exit code 0 |
| loop | fs | fs, 1.8 V, 27 C | Schematic of rebanto_input | ran, exit code 0 |
| iq | fs | fs, 1.8 V, 27 C | Schematic of rebanto_input | ran, exit code 0 |
| iq | tt_1v62 | tt, 1.62 V, 27 C | Schematic of rebanto_input | ran, exit code 0 |
| iq | tt_1v98 | tt, 1.98 V, 27 C | Schematic of rebanto_input | ran, exit code 0 |
| comp_ext | ff_cold | ff, 1.98 V, -40 C, res high, cap low | Schematic of rebanto_input | ran, exit code 0 |

27 of 27 runs gave their figures.

## Rows

| run | corner | row | row holds at | verdict (signoff) |
|---|---|---|---|---|
| sp | ss_cold_hrlc | gain | every corner | met on the schematic: 17.13036 dB (at least 10) at ss_cold_hrlc |
| sp | ss_cold_hrlc | flatness | every corner | met on the schematic: 0.4720677 dB (at most 1) at ss_cold_hrlc |
| sp | ss_cold_hrlc | return_loss | every corner | met on the schematic: 22.4516 dB (at least 8) at ss_cold_hrlc |
| sp | ss_cold_hrlc | mu_dm | every corner | met on the schematic: 1.359011 (at least 1) at ss_cold_hrlc |
| sp | ss_cold_hrlc | mu_cm | every corner | met on the schematic: 1.359292 (at least 1) at ss_cold_hrlc |
| sp | ss_cold_hrlc | band_1db | every corner (stretch) | missed on the schematic: 1.955463 dB (at most 1) at ss_cold_hrlc |
| kt | ss_cold_hrlc | kt | every corner | met on the schematic: 1.721488 (at least 1) at ss_cold_hrlc |
| loop | ss_cold_hrlc | bias_loop_pm | every corner | met on the schematic: 81.4033 deg (at least 45) at ss_cold_hrlc |
| iq | ss_cold_hrlc | iq_tracking | tt | met on the schematic: 4.814778 % (at most 15) at ss_cold_hrlc |
| sp | ff_hot_1v62 | gain | every corner | met on the schematic: 14.93846 dB (at least 10) at ff_hot_1v62 |
| sp | ff_hot_1v62 | flatness | every corner | met on the schematic: 0.2098682 dB (at most 1) at ff_hot_1v62 |
| sp | ff_hot_1v62 | return_loss | every corner | met on the schematic: 25.63429 dB (at least 8) at ff_hot_1v62 |
| sp | ff_hot_1v62 | mu_dm | every corner | met on the schematic: 1.385339 (at least 1) at ff_hot_1v62 |
| sp | ff_hot_1v62 | mu_cm | every corner | met on the schematic: 1.385705 (at least 1) at ff_hot_1v62 |
| sp | ff_hot_1v62 | band_1db | every corner (stretch) | missed on the schematic: 1.353785 dB (at most 1) at ff_hot_1v62 |
| kt | ff_hot_1v62 | kt | every corner | met on the schematic: 2.058897 (at least 1) at ff_hot_1v62 |
| loop | ff_hot_1v62 | bias_loop_pm | every corner | met on the schematic: 90.2242 deg (at least 45) at ff_hot_1v62 |
| iq | ff_hot_1v62 | iq_tracking | tt | met on the schematic: 5.108044 % (at most 15) at ff_hot_1v62 |
| sp | ff_cold_lrhc | gain | every corner | met on the schematic: 16.7831 dB (at least 10) at ff_cold_lrhc |
| sp | ff_cold_lrhc | flatness | every corner | met on the schematic: 0.546791 dB (at most 1) at ff_cold_lrhc |
| sp | ff_cold_lrhc | return_loss | every corner | met on the schematic: 20.82295 dB (at least 8) at ff_cold_lrhc |
| sp | ff_cold_lrhc | mu_dm | every corner | met on the schematic: 1.439915 (at least 1) at ff_cold_lrhc |
| sp | ff_cold_lrhc | mu_cm | every corner | met on the schematic: 1.440196 (at least 1) at ff_cold_lrhc |
| sp | ff_cold_lrhc | band_1db | every corner (stretch) | missed on the schematic: 1.910401 dB (at most 1) at ff_cold_lrhc |
| kt | ff_cold_lrhc | kt | every corner | met on the schematic: 1.948704 (at least 1) at ff_cold_lrhc |
| loop | ff_cold_lrhc | bias_loop_pm | every corner | met on the schematic: 83.2722 deg (at least 45) at ff_cold_lrhc |
| iq | ff_cold_lrhc | iq_tracking | tt | met on the schematic: 4.059833 % (at most 15) at ff_cold_lrhc |
| sp | ss_hot_hrlc | gain | every corner | met on the schematic: 14.09226 dB (at least 10) at ss_hot_hrlc |
| sp | ss_hot_hrlc | flatness | every corner | met on the schematic: 0.5762985 dB (at most 1) at ss_hot_hrlc |
| sp | ss_hot_hrlc | return_loss | every corner | met on the schematic: 21.35763 dB (at least 8) at ss_hot_hrlc |
| sp | ss_hot_hrlc | mu_dm | every corner | met on the schematic: 1.351374 (at least 1) at ss_hot_hrlc |
| sp | ss_hot_hrlc | mu_cm | every corner | met on the schematic: 1.351735 (at least 1) at ss_hot_hrlc |
| sp | ss_hot_hrlc | band_1db | every corner (stretch) | missed on the schematic: 2.160819 dB (at most 1) at ss_hot_hrlc |
| kt | ss_hot_hrlc | kt | every corner | met on the schematic: 1.949365 (at least 1) at ss_hot_hrlc |
| loop | ss_hot_hrlc | bias_loop_pm | every corner | met on the schematic: 87.1745 deg (at least 45) at ss_hot_hrlc |
| iq | ss_hot_hrlc | iq_tracking | tt | met on the schematic: 4.814778 % (at most 15) at ss_hot_hrlc |
| sp | sf | gain | every corner | met on the schematic: 15.82843 dB (at least 10) at sf |
| sp | sf | flatness | every corner | met on the schematic: 0.2219559 dB (at most 1) at sf |
| sp | sf | return_loss | every corner | met on the schematic: 25.91357 dB (at least 8) at sf |
| sp | sf | mu_dm | every corner | met on the schematic: 1.390841 (at least 1) at sf |
| sp | sf | mu_cm | every corner | met on the schematic: 1.391217 (at least 1) at sf |
| sp | sf | band_1db | every corner (stretch) | missed on the schematic: 1.375638 dB (at most 1) at sf |
| kt | sf | kt | every corner | met on the schematic: 2.007366 (at least 1) at sf |
| loop | sf | bias_loop_pm | every corner | met on the schematic: 86.665 deg (at least 45) at sf |
| iq | sf | iq_tracking | tt | met on the schematic: 4.348192 % (at most 15) at sf |
| sp | fs | gain | every corner | met on the schematic: 15.92838 dB (at least 10) at fs |
| sp | fs | flatness | every corner | met on the schematic: 0.2337691 dB (at most 1) at fs |
| sp | fs | return_loss | every corner | met on the schematic: 25.91643 dB (at least 8) at fs |
| sp | fs | mu_dm | every corner | met on the schematic: 1.390841 (at least 1) at fs |
| sp | fs | mu_cm | every corner | met on the schematic: 1.391205 (at least 1) at fs |
| sp | fs | band_1db | every corner (stretch) | missed on the schematic: 1.283704 dB (at most 1) at fs |
| kt | fs | kt | every corner | met on the schematic: 1.986906 (at least 1) at fs |
| loop | fs | bias_loop_pm | every corner | met on the schematic: 86.435 deg (at least 45) at fs |
| iq | fs | iq_tracking | tt | met on the schematic: 4.275884 % (at most 15) at fs |
| iq | tt_1v62 | iq_tracking | tt | met on the schematic: 4.879246 % (at most 15) at tt_1v62 |
| iq | tt_1v98 | iq_tracking | tt | met on the schematic: 3.947473 % (at most 15) at tt_1v98 |
| comp_ext | ff_cold | drain_peak_9dbm | ff_cold (stretch) | met on the schematic: 1.842289 V (at most 1.98) at ff_cold |
| comp_ext | ff_cold | gate_drain_peak_9dbm | ff_cold (stretch) | met on the schematic: 1.340717 V (at most 1.98) at ff_cold |

## Figures

Every figure each run printed (deck and post step), six significant digits; a figure printed once a temperature of a sweep shows its least and greatest.

### sp

| figure | ss_cold_hrlc | ff_hot_1v62 | ff_cold_lrhc | ss_hot_hrlc | sf | fs |
|---|---|---|---|---|---|---|
| gt_db | 17.1304 | 14.9385 | 16.7831 | 14.0923 | 15.8284 | 15.9284 |
| flat_db | 0.472068 | 0.209868 | 0.546791 | 0.576299 | 0.221956 | 0.233769 |
| flat_wide_db | 1.95546 | 1.35379 | 1.9104 | 2.16082 | 1.37564 | 1.2837 |
| rl_in_db | 22.4516 | 25.6343 | 20.823 | 21.3576 | 25.9136 | 25.9164 |
| mu_dm | 1.35901 | 1.38534 | 1.43991 | 1.35137 | 1.39084 | 1.39084 |
| f_mu_dm_ghz | 0.01 | 0.01 | 0.01 | 0.01 | 0.01 | 0.01 |
| mu_cm | 1.35929 | 1.3857 | 1.4402 | 1.35173 | 1.39122 | 1.3912 |
| f_mu_cm_ghz | 0.01 | 0.01 | 0.01 | 0.01 | 0.01 | 0.01 |
| mu_dm_rf | 1.45348 | 1.50966 | 1.57865 | 1.42307 | 1.54024 | 1.46245 |
| f_mu_dm_rf_ghz | 19.9526 | 19.9526 | 19.9526 | 19.9526 | 19.9526 | 19.9526 |
| mu_cm_rf | 1.45657 | 1.48691 | 1.48905 | 1.44356 | 1.51311 | 1.44113 |
| f_mu_cm_rf_ghz | 19.9526 | 19.9526 | 19.9526 | 19.9526 | 19.9526 | 19.9526 |
| rezin_cm_min_ohm | 26.285 | 24.3706 | 20.769 | 27.0207 | 24.2321 | 24.0207 |
| f_rezin_cm_min_ghz | 3.80189 | 3.38844 | 3.16228 | 3.63078 | 3.38844 | 3.63078 |
| gt_db_series | 17.1304 | 14.9385 | 16.7831 | 14.0923 | 15.8284 | 15.9284 |
| flat_db_series | 0.472068 | 0.209868 | 0.452353 | 0.576299 | 0.221956 | 0.140881 |
| flat_wide_db_series | 1.95546 | 1.35379 | 1.69551 | 2.16082 | 1.37564 | 1.17381 |
| rl_in_db_series | 22.4516 | 25.6343 | 20.823 | 21.3576 | 25.9136 | 25.9164 |
| mu_dm_series | 1.35901 | 1.38534 | 1.43991 | 1.35137 | 1.39084 | 1.39084 |
| mu_cm_series | 1.35929 | 1.3857 | 1.4402 | 1.35173 | 1.39122 | 1.3912 |
| mu_dm_rf_series | 1.45348 | 1.50966 | 1.57865 | 1.42307 | 1.54024 | 1.46245 |
| mu_cm_rf_series | 1.45657 | 1.48691 | 1.48905 | 1.44356 | 1.51311 | 1.44113 |
| rezin_cm_min_ohm_series | 26.285 | 24.3706 | 20.769 | 27.0207 | 24.2321 | 24.0207 |
| f_mu_dm_ghz_series | 0.01 | 0.01 | 0.01 | 0.01 | 0.01 | 0.01 |
| f_mu_cm_ghz_series | 0.01 | 0.01 | 0.01 | 0.01 | 0.01 | 0.01 |
| gt_db_shunt | 17.3281 | 15.189 | 17.0676 | 14.2639 | 16.0276 | 16.1562 |
| flat_db_shunt | 0.373061 | 0.173962 | 0.546791 | 0.483459 | 0.157723 | 0.233769 |
| flat_wide_db_shunt | 1.72617 | 1.15501 | 1.9104 | 1.94723 | 1.12877 | 1.2837 |
| rl_in_db_shunt | 22.453 | 25.6418 | 20.8301 | 21.3589 | 25.9219 | 25.9233 |
| mu_dm_shunt | 1.44529 | 1.47329 | 1.53956 | 1.4319 | 1.48012 | 1.47417 |
| mu_cm_shunt | 1.55878 | 1.62513 | 1.78217 | 1.54057 | 1.63971 | 1.63971 |
| mu_dm_rf_shunt | 1.46647 | 1.52195 | 1.58661 | 1.4367 | 1.55181 | 1.47417 |
| mu_cm_rf_shunt | 3.03756 | 3.41634 | 3.08822 | 3.0562 | 3.44126 | 3.27621 |
| rezin_cm_min_ohm_shunt | 26.573 | 24.5615 | 20.8808 | 27.3043 | 24.3815 | 24.2351 |
| f_mu_dm_ghz_shunt | 0.229087 | 0.229087 | 0.229087 | 0.229087 | 0.229087 | 19.9526 |
| f_mu_cm_ghz_shunt | 0.01 | 0.01 | 0.01 | 0.01 | 0.01 | 0.01 |

### kt

| figure | ss_cold_hrlc | ff_hot_1v62 | ff_cold_lrhc | ss_hot_hrlc | sf | fs |
|---|---|---|---|---|---|---|
| kt_min | 1.72149 | 2.0589 | 1.9487 | 1.94936 | 2.00737 | 1.98691 |
| f_kt_min_ghz | 20 | 20 | 20 | 20 | 20 | 20 |
| kt_p | 1.72149 | 2.0589 | 1.9487 | 1.94936 | 2.00737 | 1.98691 |
| f_kt_p_ghz | 20 | 20 | 20 | 20 | 20 | 20 |
| kt_n | 1.72175 | 2.05922 | 1.94903 | 1.94966 | 2.00769 | 1.98722 |
| f_kt_n_ghz | 20 | 20 | 20 | 20 | 20 | 20 |
| n_pos_fail | 0 | 0 | 0 | 0 | 0 | 0 |
| kt_in_min | 6.15187 | 5.92138 | 5.53072 | 7.37912 | 6.2222 | 6.18968 |
| f_kt_in_min_ghz | 4.27387 | 3.98852 | 3.72222 | 4.37345 | 3.8977 | 3.8977 |
| kt_in1 | 26.3199 | 27.678 | 30.2661 | 26.9503 | 29.6312 | 28.1148 |
| kt_cas | 6.15187 | 5.92138 | 5.53072 | 7.37912 | 6.2222 | 6.18968 |
| kt_min_series | 1.72149 | 2.0589 | 1.9487 | 1.94936 | 2.00737 | 1.98691 |
| kt_min_shunt | 1.92391 | 2.26561 | 2.11064 | 2.18652 | 2.20684 | 2.19394 |

### loop

| figure | ss_cold_hrlc | ff_hot_1v62 | ff_cold_lrhc | ss_hot_hrlc | sf | fs |
|---|---|---|---|---|---|---|
| t0_db | 55.9126 | 53.7127 | 56.4618 | 54.608 | 55.2145 | 55.5443 |
| ugf_mhz | 73.8066 | 52.7699 | 70.8769 | 57.3518 | 60.203 | 61.2899 |
| pm_deg | 81.4033 | 90.2242 | 83.2722 | 87.1745 | 86.665 | 86.435 |

### iq

| figure | ss_cold_hrlc | ff_hot_1v62 | ff_cold_lrhc | ss_hot_hrlc | sf | fs | tt_1v62 | tt_1v98 |
|---|---|---|---|---|---|---|---|---|
| iq_now | 0.00736084..0.00806214 (5 values) | 0.00738228..0.00813015 (5 values) | 0.00762564..0.00822714 (5 values) | 0.00736084..0.00806214 (5 values) | 0.00747114..0.00809774 (5 values) | 0.00762805..0.00829081 (5 values) | 0.00729016..0.00797962 (5 values) | 0.00775183..0.00836099 (5 values) |
| pdc_now | 0.0188524..0.0199445 (5 values) | 0.0186286..0.0199138 (5 values) | 0.0234165..0.0247821 (5 values) | 0.0188524..0.0199445 (5 values) | 0.0208506..0.0221493 (5 values) | 0.0217811..0.0229525 (5 values) | 0.0186042..0.0197316 (5 values) | 0.0239437..0.0252717 (5 values) |
| iq_dev_pct | 4.81478 | 5.10804 | 4.05983 | 4.81478 | 4.34819 | 4.27588 | 4.87925 | 3.94747 |
| t_iq_dev_c | -40 | -40 | -40 | -40 | -40 | -40 | -40 | -40 |
| iq_ma | 7.73317 | 7.77967 | 7.94833 | 7.73317 | 7.81076 | 7.96879 | 7.66411 | 8.0704 |
| pdc_idle_mw | 19.436 | 19.3259 | 24.1569 | 19.436 | 21.5684 | 22.3815 | 19.226 | 24.6415 |
| ratio_m40 | 0.920104 | 0.922785 | 0.953205 | 0.920104 | 0.933892 | 0.953506 | 0.91127 | 0.968978 |
| ratio_m10 | 0.941425 | 0.945491 | 0.971553 | 0.941425 | 0.953357 | 0.972714 | 0.932791 | 0.986965 |
| ratio_27 | 0.966646 | 0.972459 | 0.993542 | 0.966646 | 0.976345 | 0.996098 | 0.958014 | 1.0088 |
| ratio_55 | 0.985772 | 0.992911 | 1.01012 | 0.985772 | 0.993478 | 1.0144 | 0.97677 | 1.02567 |
| ratio_85 | 1.00777 | 1.01627 | 1.02839 | 1.00777 | 1.01222 | 1.03635 | 0.997452 | 1.04512 |

### comp_ext

| figure | ff_cold |
|---|---|
| gain_ss_db | 19.5498 |
| comp_db | 0.560676 |
| comp1_db | 0.114474 |
| p1db_dbm | 6.4318 |
| pout_max_dbm | 11.3347 |
| pdc_mw | 42.0626 |
| vds_max_v | 1.84229 |
| vgd_max_v | 1.24551 |
| vds_max_9dbm_v | 1.84229 |
| vgd_max_9dbm_v | 1.34072 |
| pav_3dbm_dbm | -15.9892 |
| pav_9dbm_dbm | -8.83561 |
| drive_past_3dbm_db | 7.15356 |

