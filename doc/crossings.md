# Crossing runs

Generated file: written by `make crossings` (python3 -m rebanto.crossings, from the runs it keeps in build/crossings).
Do not edit it by hand; rerun the target. The runs are outside CI (Rebanto: architecture and budgets, section 4a, Corners and crossings; R1, R9, R11).

Tree: commit f265afc44594. Each run is `signoff sim benches/crossings/crossings.toml BENCH --corner CORNER --samples 0` (no mismatch samples); the conditions below are those the run states in its deck, and the source is signoff's own line for the run. Verdicts are signoff's, copied. `signoff sim` judges every row whose figure a bench prints, also rows that the specification holds at other corners only: the column "row holds at" gives each row's own corners. The iq bench sweeps -40 to 85 C itself, so its runs at corners that differ in temperature alone are the same simulation.

## Runs

| run | corner | conditions | source | result |
|---|---|---|---|---|
| sp | ss_cold_hrlc | ss, 1.62 V, -40 C, res high, cap low | Schematic of rebanto_input, rebanto_core | ran, exit code 0 |
| kt | ss_cold_hrlc | ss, 1.62 V, -40 C, res high, cap low | Schematic of rebanto_input, rebanto_core | ran, exit code 0 |
| loop | ss_cold_hrlc | ss, 1.62 V, -40 C, res high, cap low | Schematic of rebanto_input, rebanto_core | ran, exit code 0 |
| iq | ss_cold_hrlc | ss, 1.62 V, -40 C, res high, cap low | Schematic of rebanto_input, rebanto_core | ran, exit code 0 |
| sp | ff_hot_1v62 | ff, 1.62 V, 85 C | Schematic of rebanto_input, rebanto_core | ran, exit code 0 |
| kt | ff_hot_1v62 | ff, 1.62 V, 85 C | Schematic of rebanto_input, rebanto_core | ran, exit code 0 |
| loop | ff_hot_1v62 | ff, 1.62 V, 85 C | Schematic of rebanto_input, rebanto_core | ran, exit code 0 |
| iq | ff_hot_1v62 | ff, 1.62 V, 85 C | Schematic of rebanto_input, rebanto_core | ran, exit code 0 |
| sp | ff_cold_lrhc | ff, 1.98 V, -40 C, res low, cap high | Schematic of rebanto_input, rebanto_core | ran, exit code 0 |
| kt | ff_cold_lrhc | ff, 1.98 V, -40 C, res low, cap high | Schematic of rebanto_input, rebanto_core | ran, exit code 0 |
| loop | ff_cold_lrhc | ff, 1.98 V, -40 C, res low, cap high | Schematic of rebanto_input, rebanto_core | ran, exit code 0 |
| iq | ff_cold_lrhc | ff, 1.98 V, -40 C, res low, cap high | Schematic of rebanto_input, rebanto_core | ran, exit code 0 |
| sp | ss_hot_hrlc | ss, 1.62 V, 85 C, res high, cap low | Schematic of rebanto_input, rebanto_core | ran, exit code 0 |
| kt | ss_hot_hrlc | ss, 1.62 V, 85 C, res high, cap low | Schematic of rebanto_input, rebanto_core | ran, exit code 0 |
| loop | ss_hot_hrlc | ss, 1.62 V, 85 C, res high, cap low | Schematic of rebanto_input, rebanto_core | ran, exit code 0 |
| iq | ss_hot_hrlc | ss, 1.62 V, 85 C, res high, cap low | Schematic of rebanto_input, rebanto_core | ran, exit code 0 |
| sp | sf | sf, 1.8 V, 27 C | Schematic of rebanto_input, rebanto_core | ran, exit code 0 |
| kt | sf | sf, 1.8 V, 27 C | Schematic of rebanto_input, rebanto_core | ran, exit code 0 |
| loop | sf | sf, 1.8 V, 27 C | Schematic of rebanto_input, rebanto_core | ran, exit code 0 |
| iq | sf | sf, 1.8 V, 27 C | Schematic of rebanto_input, rebanto_core | ran, exit code 0 |
| sp | fs | fs, 1.8 V, 27 C | Schematic of rebanto_input, rebanto_core | ran, exit code 0 |
| kt | fs | fs, 1.8 V, 27 C | Schematic of rebanto_input, rebanto_core | ran, exit code 0 |
| loop | fs | fs, 1.8 V, 27 C | Schematic of rebanto_input, rebanto_core | ran, exit code 0 |
| iq | fs | fs, 1.8 V, 27 C | Schematic of rebanto_input, rebanto_core | ran, exit code 0 |
| iq | tt_1v62 | tt, 1.62 V, 27 C | Schematic of rebanto_input, rebanto_core | ran, exit code 0 |
| iq | tt_1v98 | tt, 1.98 V, 27 C | Schematic of rebanto_input, rebanto_core | ran, exit code 0 |
| comp_ext | ff_cold | ff, 1.98 V, -40 C, res high, cap low | Schematic of rebanto_input, rebanto_core | ran, exit code 0 |

27 of 27 runs gave their figures.

## Rows

| run | corner | row | row holds at | verdict (signoff) |
|---|---|---|---|---|
| sp | ss_cold_hrlc | gain | every corner | met on the schematic: 17.61152 dB (at least 10) at ss_cold_hrlc |
| sp | ss_cold_hrlc | flatness | every corner | met on the schematic: 0.4508476 dB (at most 1) at ss_cold_hrlc |
| sp | ss_cold_hrlc | return_loss | every corner | met on the schematic: 24.25593 dB (at least 8) at ss_cold_hrlc |
| sp | ss_cold_hrlc | mu_dm | every corner | met on the schematic: 1.286677 (at least 1) at ss_cold_hrlc |
| sp | ss_cold_hrlc | mu_cm | every corner | met on the schematic: 1.361334 (at least 1) at ss_cold_hrlc |
| sp | ss_cold_hrlc | band_1db | every corner (stretch) | missed on the schematic: 2.073645 dB (at most 1) at ss_cold_hrlc |
| kt | ss_cold_hrlc | kt | every corner | met on the schematic: 1.496187 (at least 1) at ss_cold_hrlc |
| loop | ss_cold_hrlc | bias_loop_pm | every corner | met on the schematic: 82.135 deg (at least 45) at ss_cold_hrlc |
| iq | ss_cold_hrlc | iq_tracking | tt | met on the schematic: 4.614122 % (at most 15) at ss_cold_hrlc |
| sp | ff_hot_1v62 | gain | every corner | met on the schematic: 15.18654 dB (at least 10) at ff_hot_1v62 |
| sp | ff_hot_1v62 | flatness | every corner | met on the schematic: 0.3158179 dB (at most 1) at ff_hot_1v62 |
| sp | ff_hot_1v62 | return_loss | every corner | met on the schematic: 30.9019 dB (at least 8) at ff_hot_1v62 |
| sp | ff_hot_1v62 | mu_dm | every corner | met on the schematic: 1.38732 (at least 1) at ff_hot_1v62 |
| sp | ff_hot_1v62 | mu_cm | every corner | met on the schematic: 1.387972 (at least 1) at ff_hot_1v62 |
| sp | ff_hot_1v62 | band_1db | every corner (stretch) | missed on the schematic: 1.564613 dB (at most 1) at ff_hot_1v62 |
| kt | ff_hot_1v62 | kt | every corner | met on the schematic: 1.776633 (at least 1) at ff_hot_1v62 |
| loop | ff_hot_1v62 | bias_loop_pm | every corner | met on the schematic: 90.0361 deg (at least 45) at ff_hot_1v62 |
| iq | ff_hot_1v62 | iq_tracking | tt | met on the schematic: 5.362107 % (at most 15) at ff_hot_1v62 |
| sp | ff_cold_lrhc | gain | every corner | met on the schematic: 17.01971 dB (at least 10) at ff_cold_lrhc |
| sp | ff_cold_lrhc | flatness | every corner | met on the schematic: 0.7578632 dB (at most 1) at ff_cold_lrhc |
| sp | ff_cold_lrhc | return_loss | every corner | met on the schematic: 21.83678 dB (at least 8) at ff_cold_lrhc |
| sp | ff_cold_lrhc | mu_dm | every corner | met on the schematic: 1.415957 (at least 1) at ff_cold_lrhc |
| sp | ff_cold_lrhc | mu_cm | every corner | met on the schematic: 1.442665 (at least 1) at ff_cold_lrhc |
| sp | ff_cold_lrhc | band_1db | every corner (stretch) | missed on the schematic: 2.403643 dB (at most 1) at ff_cold_lrhc |
| kt | ff_cold_lrhc | kt | every corner | met on the schematic: 1.656958 (at least 1) at ff_cold_lrhc |
| loop | ff_cold_lrhc | bias_loop_pm | every corner | met on the schematic: 82.8697 deg (at least 45) at ff_cold_lrhc |
| iq | ff_cold_lrhc | iq_tracking | tt | met on the schematic: 4.326587 % (at most 15) at ff_cold_lrhc |
| sp | ss_hot_hrlc | gain | every corner | met on the schematic: 14.38188 dB (at least 10) at ss_hot_hrlc |
| sp | ss_hot_hrlc | flatness | every corner | met on the schematic: 0.5981958 dB (at most 1) at ss_hot_hrlc |
| sp | ss_hot_hrlc | return_loss | every corner | met on the schematic: 22.68293 dB (at least 8) at ss_hot_hrlc |
| sp | ss_hot_hrlc | mu_dm | every corner | met on the schematic: 1.353206 (at least 1) at ss_hot_hrlc |
| sp | ss_hot_hrlc | mu_cm | every corner | met on the schematic: 1.353809 (at least 1) at ss_hot_hrlc |
| sp | ss_hot_hrlc | band_1db | every corner (stretch) | missed on the schematic: 2.320549 dB (at most 1) at ss_hot_hrlc |
| kt | ss_hot_hrlc | kt | every corner | met on the schematic: 1.69739 (at least 1) at ss_hot_hrlc |
| loop | ss_hot_hrlc | bias_loop_pm | every corner | met on the schematic: 87.5396 deg (at least 45) at ss_hot_hrlc |
| iq | ss_hot_hrlc | iq_tracking | tt | met on the schematic: 4.614122 % (at most 15) at ss_hot_hrlc |
| sp | sf | gain | every corner | met on the schematic: 16.17632 dB (at least 10) at sf |
| sp | sf | flatness | every corner | met on the schematic: 0.3027972 dB (at most 1) at sf |
| sp | sf | return_loss | every corner | met on the schematic: 31.50995 dB (at least 8) at sf |
| sp | sf | mu_dm | every corner | met on the schematic: 1.392811 (at least 1) at sf |
| sp | sf | mu_cm | every corner | met on the schematic: 1.393483 (at least 1) at sf |
| sp | sf | band_1db | every corner (stretch) | missed on the schematic: 1.550868 dB (at most 1) at sf |
| kt | sf | kt | every corner | met on the schematic: 1.742186 (at least 1) at sf |
| loop | sf | bias_loop_pm | every corner | met on the schematic: 86.6271 deg (at least 45) at sf |
| iq | sf | iq_tracking | tt | met on the schematic: 4.631015 % (at most 15) at sf |
| sp | fs | gain | every corner | met on the schematic: 16.18449 dB (at least 10) at fs |
| sp | fs | flatness | every corner | met on the schematic: 0.421605 dB (at most 1) at fs |
| sp | fs | return_loss | every corner | met on the schematic: 31.52878 dB (at least 8) at fs |
| sp | fs | mu_dm | every corner | met on the schematic: 1.392809 (at least 1) at fs |
| sp | fs | mu_cm | every corner | met on the schematic: 1.393465 (at least 1) at fs |
| sp | fs | band_1db | every corner (stretch) | missed on the schematic: 1.805972 dB (at most 1) at fs |
| kt | fs | kt | every corner | met on the schematic: 1.693466 (at least 1) at fs |
| loop | fs | bias_loop_pm | every corner | met on the schematic: 86.9086 deg (at least 45) at fs |
| iq | fs | iq_tracking | tt | met on the schematic: 3.983919 % (at most 15) at fs |
| iq | tt_1v62 | iq_tracking | tt | met on the schematic: 4.874686 % (at most 15) at tt_1v62 |
| iq | tt_1v98 | iq_tracking | tt | met on the schematic: 3.939283 % (at most 15) at tt_1v98 |
| comp_ext | ff_cold | drain_peak_9dbm | ff_cold (stretch) | met on the schematic: 1.85132 V (at most 1.98) at ff_cold |
| comp_ext | ff_cold | gate_drain_peak_9dbm | ff_cold (stretch) | met on the schematic: 1.359306 V (at most 1.98) at ff_cold |

## Figures

Every figure each run printed (deck and post step), six significant digits; a figure printed once a temperature of a sweep shows its least and greatest.

### sp

| figure | ss_cold_hrlc | ff_hot_1v62 | ff_cold_lrhc | ss_hot_hrlc | sf | fs |
|---|---|---|---|---|---|---|
| gt_db | 17.6115 | 15.1865 | 17.0197 | 14.3819 | 16.1763 | 16.1845 |
| flat_db | 0.450848 | 0.315818 | 0.757863 | 0.598196 | 0.302797 | 0.421605 |
| flat_wide_db | 2.07364 | 1.56461 | 2.40364 | 2.32055 | 1.55087 | 1.80597 |
| rl_in_db | 24.2559 | 30.9019 | 21.8368 | 22.6829 | 31.51 | 31.5288 |
| mu_dm | 1.28668 | 1.38732 | 1.41596 | 1.35321 | 1.39281 | 1.39281 |
| f_mu_dm_ghz | 2.45471 | 0.01 | 2.34423 | 0.01 | 0.01 | 0.01 |
| mu_cm | 1.36133 | 1.38797 | 1.44266 | 1.35381 | 1.39348 | 1.39346 |
| f_mu_cm_ghz | 0.01 | 0.01 | 0.01 | 0.01 | 0.01 | 0.01 |
| mu_dm_rf | 1.28668 | 1.52583 | 1.41596 | 1.42368 | 1.47289 | 1.43206 |
| f_mu_dm_rf_ghz | 2.45471 | 2.39883 | 2.34423 | 2.45471 | 2.39883 | 2.39883 |
| mu_cm_rf | 2.62072 | 2.78769 | 2.45764 | 2.83552 | 2.90177 | 2.49445 |
| f_mu_cm_rf_ghz | 19.9526 | 19.9526 | 19.9526 | 19.9526 | 19.9526 | 19.9526 |
| rezin_cm_min_ohm | 26.6726 | 24.6019 | 20.9736 | 27.4 | 24.5055 | 24.3599 |
| f_rezin_cm_min_ghz | 4.0738 | 3.54813 | 3.38844 | 3.80189 | 3.63078 | 4.0738 |
| gt_db_series | 17.6115 | 15.1865 | 17.0197 | 14.3819 | 16.1763 | 16.1845 |
| flat_db_series | 0.450848 | 0.202648 | 0.654288 | 0.598196 | 0.190873 | 0.310712 |
| flat_wide_db_series | 2.07364 | 1.30087 | 2.17774 | 2.32055 | 1.30255 | 1.55334 |
| rl_in_db_series | 24.2579 | 30.9019 | 21.8368 | 22.6838 | 31.51 | 31.5288 |
| mu_dm_series | 1.31711 | 1.38732 | 1.44203 | 1.35321 | 1.39281 | 1.39281 |
| mu_cm_series | 1.36133 | 1.38797 | 1.44266 | 1.35381 | 1.39348 | 1.39346 |
| mu_dm_rf_series | 1.31711 | 1.59613 | 1.52068 | 1.43986 | 1.53294 | 1.49712 |
| mu_cm_rf_series | 2.62072 | 2.78769 | 2.45764 | 2.83552 | 2.90177 | 2.49445 |
| rezin_cm_min_ohm_series | 26.6726 | 24.6019 | 20.9736 | 27.4 | 24.5055 | 24.3599 |
| f_mu_dm_ghz_series | 2.45471 | 0.01 | 0.01 | 0.01 | 0.01 | 0.01 |
| f_mu_cm_ghz_series | 0.01 | 0.01 | 0.01 | 0.01 | 0.01 | 0.01 |
| gt_db_shunt | 17.8862 | 15.5175 | 17.3792 | 14.6023 | 16.4519 | 16.4993 |
| flat_db_shunt | 0.33838 | 0.315818 | 0.757863 | 0.4986 | 0.302797 | 0.421605 |
| flat_wide_db_shunt | 1.83063 | 1.56461 | 2.40364 | 2.10434 | 1.55087 | 1.80597 |
| rl_in_db_shunt | 24.2559 | 30.9116 | 21.8414 | 22.6829 | 31.5205 | 31.5379 |
| mu_dm_shunt | 1.28668 | 1.52583 | 1.41596 | 1.42368 | 1.47289 | 1.43206 |
| mu_cm_shunt | 1.56286 | 1.62996 | 1.78822 | 1.54464 | 1.64458 | 1.64457 |
| mu_dm_rf_shunt | 1.28668 | 1.52583 | 1.41596 | 1.42368 | 1.47289 | 1.43206 |
| mu_cm_rf_shunt | 3.24138 | 3.71161 | 3.19398 | 3.44054 | 3.67022 | 3.46797 |
| rezin_cm_min_ohm_shunt | 26.9409 | 24.7938 | 21.0864 | 27.6597 | 24.6594 | 24.567 |
| f_mu_dm_ghz_shunt | 2.45471 | 2.39883 | 2.34423 | 2.45471 | 2.39883 | 2.39883 |
| f_mu_cm_ghz_shunt | 0.01 | 0.01 | 0.01 | 0.01 | 0.01 | 0.01 |

### kt

| figure | ss_cold_hrlc | ff_hot_1v62 | ff_cold_lrhc | ss_hot_hrlc | sf | fs |
|---|---|---|---|---|---|---|
| kt_min | 1.49619 | 1.77663 | 1.65696 | 1.69739 | 1.74219 | 1.69347 |
| f_kt_min_ghz | 20 | 20 | 20 | 20 | 20 | 20 |
| kt_p | 1.49619 | 1.77663 | 1.65696 | 1.69739 | 1.74219 | 1.69347 |
| f_kt_p_ghz | 20 | 20 | 20 | 20 | 20 | 20 |
| kt_n | 1.49619 | 1.77663 | 1.65696 | 1.69739 | 1.74219 | 1.69347 |
| f_kt_n_ghz | 20 | 20 | 20 | 20 | 20 | 20 |
| n_pos_fail | 0 | 0 | 0 | 0 | 0 | 0 |
| kt_in_min | 5.68508 | 5.46385 | 4.99803 | 6.95399 | 5.57734 | 5.71626 |
| f_kt_in_min_ghz | 2.69624 | 2.69624 | 2.57485 | 2.75906 | 2.69624 | 2.63485 |
| kt_in1 | 37.429 | 40.7971 | 41.3487 | 41.0868 | 43.4949 | 41.6753 |
| kt_cas | 5.68508 | 5.46385 | 4.99803 | 6.95399 | 5.57734 | 5.71626 |
| kt_min_series | 1.49619 | 1.77663 | 1.65696 | 1.69739 | 1.74219 | 1.69347 |
| kt_min_shunt | 1.60727 | 1.88585 | 1.72898 | 1.84149 | 1.84409 | 1.8014 |

### loop

| figure | ss_cold_hrlc | ff_hot_1v62 | ff_cold_lrhc | ss_hot_hrlc | sf | fs |
|---|---|---|---|---|---|---|
| t0_db | 55.9876 | 53.7775 | 56.5411 | 54.6733 | 55.279 | 55.6116 |
| ugf_mhz | 77.115 | 55.4336 | 74.1187 | 60.5296 | 62.9514 | 64.0985 |
| pm_deg | 82.135 | 90.0361 | 82.8697 | 87.5396 | 86.6271 | 86.9086 |

### iq

| figure | ss_cold_hrlc | ff_hot_1v62 | ff_cold_lrhc | ss_hot_hrlc | sf | fs | tt_1v62 | tt_1v98 |
|---|---|---|---|---|---|---|---|---|
| iq_now | 0.00744813..0.00812763 (5 values) | 0.00722329..0.00799331 (5 values) | 0.00745411..0.00808166 (5 values) | 0.00744813..0.00812763 (5 values) | 0.00727172..0.00792558 (5 values) | 0.00776637..0.00838948 (5 values) | 0.00725899..0.00794456 (5 values) | 0.00772027..0.00832544 (5 values) |
| pdc_now | 0.0188304..0.0198659 (5 values) | 0.0184785..0.0197373 (5 values) | 0.0232696..0.0246532 (5 values) | 0.0188304..0.0198659 (5 values) | 0.0207589..0.0220249 (5 values) | 0.0217801..0.0229258 (5 values) | 0.0185269..0.0196048 (5 values) | 0.0239127..0.0252316 (5 values) |
| iq_dev_pct | 4.61412 | 5.36211 | 4.32659 | 4.61412 | 4.63101 | 3.98392 | 4.87469 | 3.93928 |
| t_iq_dev_c | -40 | -40 | -40 | -40 | -40 | -40 | -40 | -40 |
| iq_ma | 7.80842 | 7.63256 | 7.7912 | 7.80842 | 7.62483 | 8.08862 | 7.63097 | 8.03687 |
| pdc_idle_mw | 19.3887 | 19.1595 | 24.0154 | 19.3887 | 21.4537 | 22.3796 | 19.124 | 24.6075 |
| ratio_m40 | 0.931016 | 0.902912 | 0.931763 | 0.931016 | 0.908965 | 0.970797 | 0.907373 | 0.965034 |
| ratio_m10 | 0.951598 | 0.926268 | 0.950904 | 0.951598 | 0.929147 | 0.989017 | 0.928786 | 0.982914 |
| ratio_27 | 0.976052 | 0.95407 | 0.9739 | 0.976052 | 0.953104 | 1.01108 | 0.953872 | 1.00461 |
| ratio_55 | 0.994614 | 0.975145 | 0.991207 | 0.994614 | 0.971037 | 1.02824 | 0.972517 | 1.02136 |
| ratio_85 | 1.01595 | 0.999164 | 1.01021 | 1.01595 | 0.990697 | 1.04869 | 0.99307 | 1.04068 |

### comp_ext

| figure | ff_cold |
|---|---|
| gain_ss_db | 20.0811 |
| comp_db | 0.752753 |
| comp1_db | 0.177512 |
| p1db_dbm | 4.82175 |
| pout_max_dbm | 11.7353 |
| pdc_mw | 38.4204 |
| vds_max_v | 1.85132 |
| vgd_max_v | 1.25765 |
| vds_max_9dbm_v | 1.85132 |
| vgd_max_9dbm_v | 1.35931 |
| pav_3dbm_dbm | -16.3284 |
| pav_9dbm_dbm | -9.329 |
| drive_past_3dbm_db | 6.99937 |

