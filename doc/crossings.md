# Crossing runs

Generated file: written by `make crossings` (python3 -m rebanto.crossings, from the runs it keeps in build/crossings).
Do not edit it by hand; rerun the target. The runs are outside CI (Rebanto: architecture and budgets, section 4a, Corners and crossings; R1, R9, R11).

Tree: commit b47ce3a9c620. Each run is `signoff sim benches/crossings/crossings.toml BENCH --corner CORNER --samples 0` (no mismatch samples); the conditions below are those the run states in its deck, and the source is signoff's own line for the run. Verdicts are signoff's, copied. `signoff sim` judges every row whose figure a bench prints, also rows that the specification holds at other corners only: the column "row holds at" gives each row's own corners. The iq bench sweeps -40 to 85 C itself, so its runs at corners that differ in temperature alone are the same simulation.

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
| sp | ss_cold_hrlc | gain | every corner | met on the schematic: 17.78696 dB (at least 10) at ss_cold_hrlc |
| sp | ss_cold_hrlc | flatness | every corner | met on the schematic: 0.3985271 dB (at most 1) at ss_cold_hrlc |
| sp | ss_cold_hrlc | return_loss | every corner | met on the schematic: 22.46063 dB (at least 8) at ss_cold_hrlc |
| sp | ss_cold_hrlc | mu_dm | every corner | met on the schematic: 1.360688 (at least 1) at ss_cold_hrlc |
| sp | ss_cold_hrlc | mu_cm | every corner | met on the schematic: 1.360843 (at least 1) at ss_cold_hrlc |
| sp | ss_cold_hrlc | band_1db | every corner (stretch) | missed on the schematic: 1.770168 dB (at most 1) at ss_cold_hrlc |
| kt | ss_cold_hrlc | kt | every corner | met on the schematic: 1.703691 (at least 1) at ss_cold_hrlc |
| loop | ss_cold_hrlc | bias_loop_pm | every corner | met on the schematic: 80.6232 deg (at least 45) at ss_cold_hrlc |
| iq | ss_cold_hrlc | iq_tracking | tt | met on the schematic: 4.653879 % (at most 15) at ss_cold_hrlc |
| sp | ff_hot_1v62 | gain | every corner | met on the schematic: 15.48405 dB (at least 10) at ff_hot_1v62 |
| sp | ff_hot_1v62 | flatness | every corner | met on the schematic: 0.230028 dB (at most 1) at ff_hot_1v62 |
| sp | ff_hot_1v62 | return_loss | every corner | met on the schematic: 25.62399 dB (at least 8) at ff_hot_1v62 |
| sp | ff_hot_1v62 | mu_dm | every corner | met on the schematic: 1.387171 (at least 1) at ff_hot_1v62 |
| sp | ff_hot_1v62 | mu_cm | every corner | met on the schematic: 1.387399 (at least 1) at ff_hot_1v62 |
| sp | ff_hot_1v62 | band_1db | every corner (stretch) | missed on the schematic: 1.253465 dB (at most 1) at ff_hot_1v62 |
| kt | ff_hot_1v62 | kt | every corner | met on the schematic: 2.070894 (at least 1) at ff_hot_1v62 |
| loop | ff_hot_1v62 | bias_loop_pm | every corner | met on the schematic: 88.6096 deg (at least 45) at ff_hot_1v62 |
| iq | ff_hot_1v62 | iq_tracking | tt | met on the schematic: 5.343156 % (at most 15) at ff_hot_1v62 |
| sp | ff_cold_lrhc | gain | every corner | met on the schematic: 17.15311 dB (at least 10) at ff_cold_lrhc |
| sp | ff_cold_lrhc | flatness | every corner | met on the schematic: 0.5734839 dB (at most 1) at ff_cold_lrhc |
| sp | ff_cold_lrhc | return_loss | every corner | met on the schematic: 20.81355 dB (at least 8) at ff_cold_lrhc |
| sp | ff_cold_lrhc | mu_dm | every corner | met on the schematic: 1.441844 (at least 1) at ff_cold_lrhc |
| sp | ff_cold_lrhc | mu_cm | every corner | met on the schematic: 1.441987 (at least 1) at ff_cold_lrhc |
| sp | ff_cold_lrhc | band_1db | every corner (stretch) | missed on the schematic: 1.929861 dB (at most 1) at ff_cold_lrhc |
| kt | ff_cold_lrhc | kt | every corner | met on the schematic: 1.959493 (at least 1) at ff_cold_lrhc |
| loop | ff_cold_lrhc | bias_loop_pm | every corner | met on the schematic: 81.1335 deg (at least 45) at ff_cold_lrhc |
| iq | ff_cold_lrhc | iq_tracking | tt | met on the schematic: 4.31078 % (at most 15) at ff_cold_lrhc |
| sp | ss_hot_hrlc | gain | every corner | met on the schematic: 14.83275 dB (at least 10) at ss_hot_hrlc |
| sp | ss_hot_hrlc | flatness | every corner | met on the schematic: 0.5183806 dB (at most 1) at ss_hot_hrlc |
| sp | ss_hot_hrlc | return_loss | every corner | met on the schematic: 21.36485 dB (at least 8) at ss_hot_hrlc |
| sp | ss_hot_hrlc | mu_dm | every corner | met on the schematic: 1.353082 (at least 1) at ss_hot_hrlc |
| sp | ss_hot_hrlc | mu_cm | every corner | met on the schematic: 1.353313 (at least 1) at ss_hot_hrlc |
| sp | ss_hot_hrlc | band_1db | every corner (stretch) | missed on the schematic: 2.018193 dB (at most 1) at ss_hot_hrlc |
| kt | ss_hot_hrlc | kt | every corner | met on the schematic: 1.937403 (at least 1) at ss_hot_hrlc |
| loop | ss_hot_hrlc | bias_loop_pm | every corner | met on the schematic: 86.1341 deg (at least 45) at ss_hot_hrlc |
| iq | ss_hot_hrlc | iq_tracking | tt | met on the schematic: 4.653879 % (at most 15) at ss_hot_hrlc |
| sp | sf | gain | every corner | met on the schematic: 16.40076 dB (at least 10) at sf |
| sp | sf | flatness | every corner | met on the schematic: 0.2104453 dB (at most 1) at sf |
| sp | sf | return_loss | every corner | met on the schematic: 25.89621 dB (at least 8) at sf |
| sp | sf | mu_dm | every corner | met on the schematic: 1.392659 (at least 1) at sf |
| sp | sf | mu_cm | every corner | met on the schematic: 1.392902 (at least 1) at sf |
| sp | sf | band_1db | every corner (stretch) | missed on the schematic: 1.20001 dB (at most 1) at sf |
| kt | sf | kt | every corner | met on the schematic: 2.02041 (at least 1) at sf |
| loop | sf | bias_loop_pm | every corner | met on the schematic: 85.0917 deg (at least 45) at sf |
| iq | sf | iq_tracking | tt | met on the schematic: 4.592728 % (at most 15) at sf |
| sp | fs | gain | every corner | met on the schematic: 16.43031 dB (at least 10) at fs |
| sp | fs | flatness | every corner | met on the schematic: 0.3011595 dB (at most 1) at fs |
| sp | fs | return_loss | every corner | met on the schematic: 25.91933 dB (at least 8) at fs |
| sp | fs | mu_dm | every corner | met on the schematic: 1.392658 (at least 1) at fs |
| sp | fs | mu_cm | every corner | met on the schematic: 1.392888 (at least 1) at fs |
| sp | fs | band_1db | every corner (stretch) | missed on the schematic: 1.407132 dB (at most 1) at fs |
| kt | fs | kt | every corner | met on the schematic: 1.97272 (at least 1) at fs |
| loop | fs | bias_loop_pm | every corner | met on the schematic: 85.35 deg (at least 45) at fs |
| iq | fs | iq_tracking | tt | met on the schematic: 4.051391 % (at most 15) at fs |
| iq | tt_1v62 | iq_tracking | tt | met on the schematic: 4.889264 % (at most 15) at tt_1v62 |
| iq | tt_1v98 | iq_tracking | tt | met on the schematic: 3.956516 % (at most 15) at tt_1v98 |
| comp_ext | ff_cold | drain_peak_9dbm | ff_cold (stretch) | met on the schematic: 1.842932 V (at most 1.98) at ff_cold |
| comp_ext | ff_cold | gate_drain_peak_9dbm | ff_cold (stretch) | met on the schematic: 1.340675 V (at most 1.98) at ff_cold |

## Figures

Every figure each run printed (deck and post step), six significant digits; a figure printed once a temperature of a sweep shows its least and greatest.

### sp

| figure | ss_cold_hrlc | ff_hot_1v62 | ff_cold_lrhc | ss_hot_hrlc | sf | fs |
|---|---|---|---|---|---|---|
| gt_db | 17.787 | 15.484 | 17.1531 | 14.8328 | 16.4008 | 16.4303 |
| flat_db | 0.398527 | 0.230028 | 0.573484 | 0.518381 | 0.210445 | 0.30116 |
| flat_wide_db | 1.77017 | 1.25346 | 1.92986 | 2.01819 | 1.20001 | 1.40713 |
| rl_in_db | 22.4606 | 25.624 | 20.8136 | 21.3649 | 25.8962 | 25.9193 |
| mu_dm | 1.36069 | 1.38717 | 1.44184 | 1.35308 | 1.39266 | 1.39266 |
| f_mu_dm_ghz | 0.01 | 0.01 | 0.01 | 0.01 | 0.01 | 0.01 |
| mu_cm | 1.36084 | 1.3874 | 1.44199 | 1.35331 | 1.3929 | 1.39289 |
| f_mu_cm_ghz | 0.01 | 0.01 | 0.01 | 0.01 | 0.01 | 0.01 |
| mu_dm_rf | 1.57662 | 1.7971 | 1.76788 | 1.674 | 1.77096 | 1.73614 |
| f_mu_dm_rf_ghz | 2.45471 | 2.45471 | 2.39883 | 2.51189 | 2.45471 | 2.45471 |
| mu_cm_rf | 1.77684 | 1.82725 | 1.73685 | 1.81486 | 1.86309 | 1.73363 |
| f_mu_cm_rf_ghz | 19.9526 | 19.9526 | 19.9526 | 19.9526 | 19.9526 | 19.9526 |
| rezin_cm_min_ohm | 26.078 | 24.1663 | 20.6124 | 26.8075 | 24.0757 | 23.8844 |
| f_rezin_cm_min_ghz | 3.71535 | 3.31131 | 3.0903 | 3.63078 | 3.31131 | 3.63078 |
| gt_db_series | 17.787 | 15.484 | 17.1531 | 14.8328 | 16.4008 | 16.4303 |
| flat_db_series | 0.398527 | 0.139087 | 0.480549 | 0.518381 | 0.154151 | 0.201076 |
| flat_wide_db_series | 1.77017 | 1.14434 | 1.71925 | 2.01819 | 1.17314 | 1.17087 |
| rl_in_db_series | 22.4606 | 25.624 | 20.8136 | 21.3649 | 25.8962 | 25.9193 |
| mu_dm_series | 1.36069 | 1.38717 | 1.44184 | 1.35308 | 1.39266 | 1.39266 |
| mu_cm_series | 1.36084 | 1.3874 | 1.44199 | 1.35331 | 1.3929 | 1.39289 |
| mu_dm_rf_series | 1.59122 | 1.84232 | 1.84294 | 1.67626 | 1.80995 | 1.77751 |
| mu_cm_rf_series | 1.77684 | 1.82725 | 1.73685 | 1.81486 | 1.86309 | 1.73363 |
| rezin_cm_min_ohm_series | 26.078 | 24.1663 | 20.6124 | 26.8075 | 24.0757 | 23.8844 |
| f_mu_dm_ghz_series | 0.01 | 0.01 | 0.01 | 0.01 | 0.01 | 0.01 |
| f_mu_cm_ghz_series | 0.01 | 0.01 | 0.01 | 0.01 | 0.01 | 0.01 |
| gt_db_shunt | 18.0392 | 15.7852 | 17.471 | 15.0488 | 16.6453 | 16.7068 |
| flat_db_shunt | 0.295762 | 0.230028 | 0.573484 | 0.423831 | 0.210445 | 0.30116 |
| flat_wide_db_shunt | 1.52985 | 1.25346 | 1.92986 | 1.79989 | 1.20001 | 1.40713 |
| rl_in_db_shunt | 22.4617 | 25.6315 | 20.8207 | 21.3656 | 25.9048 | 25.9258 |
| mu_dm_shunt | 1.48767 | 1.52702 | 1.6154 | 1.47307 | 1.5357 | 1.53635 |
| mu_cm_shunt | 1.56261 | 1.62967 | 1.78789 | 1.54438 | 1.64429 | 1.64428 |
| mu_dm_rf_shunt | 1.57662 | 1.7971 | 1.76788 | 1.674 | 1.77096 | 1.73614 |
| mu_cm_rf_shunt | 3.09667 | 3.46588 | 2.7948 | 3.38041 | 3.43455 | 3.21658 |
| rezin_cm_min_ohm_shunt | 26.3674 | 24.3635 | 20.723 | 27.0966 | 24.2289 | 24.0971 |
| f_mu_dm_ghz_shunt | 0.190546 | 0.190546 | 0.190546 | 0.190546 | 0.190546 | 0.190546 |
| f_mu_cm_ghz_shunt | 0.01 | 0.01 | 0.01 | 0.01 | 0.01 | 0.01 |

### kt

| figure | ss_cold_hrlc | ff_hot_1v62 | ff_cold_lrhc | ss_hot_hrlc | sf | fs |
|---|---|---|---|---|---|---|
| kt_min | 1.70369 | 2.07089 | 1.95949 | 1.9374 | 2.02041 | 1.97272 |
| f_kt_min_ghz | 20 | 20 | 20 | 20 | 20 | 20 |
| kt_p | 1.70369 | 2.07089 | 1.95949 | 1.9374 | 2.02041 | 1.97272 |
| f_kt_p_ghz | 20 | 20 | 20 | 20 | 20 | 20 |
| kt_n | 1.70369 | 2.07089 | 1.95949 | 1.9374 | 2.02041 | 1.97272 |
| f_kt_n_ghz | 20 | 20 | 20 | 20 | 20 | 20 |
| n_pos_fail | 0 | 0 | 0 | 0 | 0 | 0 |
| kt_in_min | 5.69683 | 5.40433 | 5.06769 | 6.79409 | 5.63152 | 5.81535 |
| f_kt_in_min_ghz | 4.27387 | 3.98852 | 3.80895 | 4.47535 | 3.98852 | 3.8977 |
| kt_in1 | 23.796 | 25.382 | 27.7487 | 24.6325 | 27.0995 | 25.7696 |
| kt_cas | 5.69683 | 5.40433 | 5.06769 | 6.79409 | 5.63152 | 5.81535 |
| kt_min_series | 1.70369 | 2.07089 | 1.95949 | 1.9374 | 2.02041 | 1.97272 |
| kt_min_shunt | 1.87281 | 2.24378 | 2.09113 | 2.13951 | 2.18701 | 2.14329 |

### loop

| figure | ss_cold_hrlc | ff_hot_1v62 | ff_cold_lrhc | ss_hot_hrlc | sf | fs |
|---|---|---|---|---|---|---|
| t0_db | 55.9226 | 53.7216 | 56.4719 | 54.6172 | 55.2249 | 55.5469 |
| ugf_mhz | 83.4074 | 60.1876 | 80.4344 | 65.4821 | 68.2582 | 69.4997 |
| pm_deg | 80.6232 | 88.6096 | 81.1335 | 86.1341 | 85.0917 | 85.35 |

### iq

| figure | ss_cold_hrlc | ff_hot_1v62 | ff_cold_lrhc | ss_hot_hrlc | sf | fs | tt_1v62 | tt_1v98 |
|---|---|---|---|---|---|---|---|---|
| iq_now | 0.0074299..0.0081138 (5 values) | 0.00723642..0.00800569 (5 values) | 0.00746505..0.00809191 (5 values) | 0.0074299..0.0081138 (5 values) | 0.00729683..0.00794807 (5 values) | 0.00773194..0.00836283 (5 values) | 0.00725536..0.00794319 (5 values) | 0.00771547..0.00832336 (5 values) |
| pdc_now | 0.0188573..0.0199485 (5 values) | 0.0185408..0.0198226 (5 values) | 0.0232905..0.0246697 (5 values) | 0.0188573..0.0199485 (5 values) | 0.0208172..0.0220991 (5 values) | 0.0217266..0.0229121 (5 values) | 0.0185665..0.0196849 (5 values) | 0.0238981..0.0252251 (5 values) |
| iq_dev_pct | 4.65388 | 5.34316 | 4.31078 | 4.65388 | 4.59273 | 4.05139 | 4.88926 | 3.95652 |
| t_iq_dev_c | -40 | -40 | -40 | -40 | -40 | -40 | -40 | -40 |
| iq_ma | 7.79255 | 7.6449 | 7.80135 | 7.79255 | 7.64809 | 8.05842 | 7.62833 | 8.0333 |
| pdc_idle_mw | 19.4435 | 19.2333 | 24.0342 | 19.4435 | 21.5162 | 22.3473 | 19.1838 | 24.5946 |
| ratio_m40 | 0.928737 | 0.904553 | 0.933131 | 0.928737 | 0.912104 | 0.966492 | 0.90692 | 0.964433 |
| ratio_m10 | 0.949456 | 0.927852 | 0.952214 | 0.949456 | 0.932164 | 0.984955 | 0.928379 | 0.982375 |
| ratio_27 | 0.974069 | 0.955613 | 0.975169 | 0.974069 | 0.956011 | 1.0073 | 0.953541 | 1.00416 |
| ratio_55 | 0.992752 | 0.976679 | 0.992469 | 0.992752 | 0.973887 | 1.02468 | 0.972258 | 1.021 |
| ratio_85 | 1.01422 | 1.00071 | 1.01149 | 1.01422 | 0.993509 | 1.04535 | 0.992899 | 1.04042 |

### comp_ext

| figure | ff_cold |
|---|---|
| gain_ss_db | 20.1346 |
| comp_db | 0.613797 |
| comp1_db | 0.112455 |
| p1db_dbm | 5.94015 |
| pout_max_dbm | 11.4054 |
| pdc_mw | 40.4478 |
| vds_max_v | 1.84293 |
| vgd_max_v | 1.24612 |
| vds_max_9dbm_v | 1.84293 |
| vgd_max_9dbm_v | 1.34067 |
| pav_3dbm_dbm | -16.5208 |
| pav_9dbm_dbm | -9.48826 |
| drive_past_3dbm_db | 7.03256 |

