# Crossing runs

Generated file: written by `make crossings` (python3 -m rebanto.crossings, from the runs it keeps in build/crossings).
Do not edit it by hand; rerun the target. The runs are outside CI (R1, R9, R11; the inductors' tolerance corners, D3).

Tree: commit 6066fb6493f5d580502240b5f4128d51a0d75afe, no uncommitted changes when the runs started or when the table was written. Each run is `signoff sim benches/crossings/crossings.toml BENCH --corner CORNER --samples 0` (no mismatch samples); the conditions below are those the run states in its deck, and the source is signoff's own line for the run. The column "core" names the drawn core's netlist in that run, read from the cells it simulated: extracted from the layout, or its schematic. Verdicts are signoff's, copied; signoff says "on the schematic" for every row because the input stage is never drawn, and the table leaves those words out where the core was extracted. `signoff sim` judges every row whose figure a bench prints, also rows that the specification holds at other corners only: the column "row holds at" gives each row's own corners. The iq bench sweeps -40 to 85 C itself, so its runs at corners that differ in temperature alone are the same simulation.

## Runs

| run | corner | conditions | source | core | result |
|---|---|---|---|---|---|
| sp | ss_cold_hrlc | ss, 1.62 V, -40 C, res high, cap low | Schematic of rebanto_input | extracted from the layout | ran, exit code 0 |
| kt | ss_cold_hrlc | ss, 1.62 V, -40 C, res high, cap low | Schematic of rebanto_input | extracted from the layout | ran, exit code 0 |
| loop | ss_cold_hrlc | ss, 1.62 V, -40 C, res high, cap low | Schematic of rebanto_input | extracted from the layout | ran, exit code 0 |
| iq | ss_cold_hrlc | ss, 1.62 V, -40 C, res high, cap low | Schematic of rebanto_input | extracted from the layout | ran, exit code 0 |
| sp | ff_hot_1v62 | ff, 1.62 V, 85 C | Schematic of rebanto_input | extracted from the layout | ran, exit code 0 |
| kt | ff_hot_1v62 | ff, 1.62 V, 85 C | Schematic of rebanto_input | extracted from the layout | ran, exit code 0 |
| loop | ff_hot_1v62 | ff, 1.62 V, 85 C | Schematic of rebanto_input | extracted from the layout | ran, exit code 0 |
| iq | ff_hot_1v62 | ff, 1.62 V, 85 C | Schematic of rebanto_input | extracted from the layout | ran, exit code 0 |
| sp | ff_cold_lrhc | ff, 1.98 V, -40 C, res low, cap high | Schematic of rebanto_input | extracted from the layout | ran, exit code 0 |
| kt | ff_cold_lrhc | ff, 1.98 V, -40 C, res low, cap high | Schematic of rebanto_input | extracted from the layout | ran, exit code 0 |
| loop | ff_cold_lrhc | ff, 1.98 V, -40 C, res low, cap high | Schematic of rebanto_input | extracted from the layout | ran, exit code 0 |
| iq | ff_cold_lrhc | ff, 1.98 V, -40 C, res low, cap high | Schematic of rebanto_input | extracted from the layout | ran, exit code 0 |
| sp | ss_hot_hrlc | ss, 1.62 V, 85 C, res high, cap low | Schematic of rebanto_input | extracted from the layout | ran, exit code 0 |
| kt | ss_hot_hrlc | ss, 1.62 V, 85 C, res high, cap low | Schematic of rebanto_input | extracted from the layout | ran, exit code 0 |
| loop | ss_hot_hrlc | ss, 1.62 V, 85 C, res high, cap low | Schematic of rebanto_input | extracted from the layout | ran, exit code 0 |
| iq | ss_hot_hrlc | ss, 1.62 V, 85 C, res high, cap low | Schematic of rebanto_input | extracted from the layout | ran, exit code 0 |
| sp | sf | sf, 1.8 V, 27 C | Schematic of rebanto_input | extracted from the layout | ran, exit code 0 |
| kt | sf | sf, 1.8 V, 27 C | Schematic of rebanto_input | extracted from the layout | ran, exit code 0 |
| loop | sf | sf, 1.8 V, 27 C | Schematic of rebanto_input | extracted from the layout | ran, exit code 0 |
| iq | sf | sf, 1.8 V, 27 C | Schematic of rebanto_input | extracted from the layout | ran, exit code 0 |
| sp | fs | fs, 1.8 V, 27 C | Schematic of rebanto_input | extracted from the layout | ran, exit code 0 |
| kt | fs | fs, 1.8 V, 27 C | Schematic of rebanto_input | extracted from the layout | ran, exit code 0 |
| loop | fs | fs, 1.8 V, 27 C | Schematic of rebanto_input | extracted from the layout | ran, exit code 0 |
| iq | fs | fs, 1.8 V, 27 C | Schematic of rebanto_input | extracted from the layout | ran, exit code 0 |
| iq | tt_1v62 | tt, 1.62 V, 27 C | Schematic of rebanto_input | extracted from the layout | ran, exit code 0 |
| iq | tt_1v98 | tt, 1.98 V, 27 C | Schematic of rebanto_input | extracted from the layout | ran, exit code 0 |
| comp_ext | ff_cold | ff, 1.98 V, -40 C, res high, cap low | Schematic of rebanto_input | extracted from the layout | ran, exit code 0 |
| sp | ss_hot_lhi | ss, 1.62 V, 85 C, res low, cap high | Schematic of rebanto_input | extracted from the layout | ran, exit code 0 |
| kt | ss_hot_lhi | ss, 1.62 V, 85 C, res low, cap high | Schematic of rebanto_input | extracted from the layout | ran, exit code 0 |
| comp | ss_hot_lhi | ss, 1.62 V, 85 C, res low, cap high | Schematic of rebanto_input | extracted from the layout | ran, exit code 0 |
| sp | ss_hot_llo | ss, 1.62 V, 85 C, res low, cap high | Schematic of rebanto_input | extracted from the layout | ran, exit code 0 |
| kt | ss_hot_llo | ss, 1.62 V, 85 C, res low, cap high | Schematic of rebanto_input | extracted from the layout | ran, exit code 0 |
| comp | ss_hot_llo | ss, 1.62 V, 85 C, res low, cap high | Schematic of rebanto_input | extracted from the layout | ran, exit code 0 |
| sp | ff_cold_lhi | ff, 1.98 V, -40 C, res high, cap low | Schematic of rebanto_input | extracted from the layout | ran, exit code 0 |
| kt | ff_cold_lhi | ff, 1.98 V, -40 C, res high, cap low | Schematic of rebanto_input | extracted from the layout | ran, exit code 0 |
| comp | ff_cold_lhi | ff, 1.98 V, -40 C, res high, cap low | Schematic of rebanto_input | extracted from the layout | ran, exit code 0 |
| sp | ff_cold_llo | ff, 1.98 V, -40 C, res high, cap low | Schematic of rebanto_input | extracted from the layout | ran, exit code 0 |
| kt | ff_cold_llo | ff, 1.98 V, -40 C, res high, cap low | Schematic of rebanto_input | extracted from the layout | ran, exit code 0 |
| comp | ff_cold_llo | ff, 1.98 V, -40 C, res high, cap low | Schematic of rebanto_input | extracted from the layout | ran, exit code 0 |
| sp | ff_cold_ret0p5 | ff, 1.98 V, -40 C, res high, cap low | Schematic of rebanto_input | extracted from the layout | ran, exit code 0 |
| kt | ff_cold_ret0p5 | ff, 1.98 V, -40 C, res high, cap low | Schematic of rebanto_input | extracted from the layout | ran, exit code 0 |
| tran | ff_cold_ret0p5 | ff, 1.98 V, -40 C, res high, cap low | Schematic of rebanto_input | extracted from the layout | ran, exit code 0 |

42 of 42 runs gave their figures.

## Rows

| run | corner | core | row | row holds at | verdict (signoff) |
|---|---|---|---|---|---|
| sp | ss_cold_hrlc | extracted | gain | every corner | met: 15.91262 dB (at least 10) at ss_cold_hrlc |
| sp | ss_cold_hrlc | extracted | flatness | every corner | met: 0.7750118 dB (at most 1) at ss_cold_hrlc |
| sp | ss_cold_hrlc | extracted | return_loss | every corner | met: 22.15756 dB (at least 8) at ss_cold_hrlc |
| sp | ss_cold_hrlc | extracted | mu_dm | every corner | met: 1.229559 (at least 1) at ss_cold_hrlc |
| sp | ss_cold_hrlc | extracted | mu_cm | every corner | met: 1.359521 (at least 1) at ss_cold_hrlc |
| sp | ss_cold_hrlc | extracted | band_1db | every corner (stretch) | missed: 2.471099 dB (at most 1) at ss_cold_hrlc |
| kt | ss_cold_hrlc | extracted | kt | every corner | met: 2.792205 (at least 1) at ss_cold_hrlc |
| loop | ss_cold_hrlc | extracted | bias_loop_pm | every corner | met: 81.3012 deg (at least 45) at ss_cold_hrlc |
| iq | ss_cold_hrlc | extracted | iq_tracking | tt | met: 5.011212 % (at most 15) at ss_cold_hrlc |
| sp | ff_hot_1v62 | extracted | gain | every corner | met: 14.07379 dB (at least 10) at ff_hot_1v62 |
| sp | ff_hot_1v62 | extracted | flatness | every corner | met: 0.6610811 dB (at most 1) at ff_hot_1v62 |
| sp | ff_hot_1v62 | extracted | return_loss | every corner | met: 25.48688 dB (at least 8) at ff_hot_1v62 |
| sp | ff_hot_1v62 | extracted | mu_dm | every corner | met: 1.242354 (at least 1) at ff_hot_1v62 |
| sp | ff_hot_1v62 | extracted | mu_cm | every corner | met: 1.385968 (at least 1) at ff_hot_1v62 |
| sp | ff_hot_1v62 | extracted | band_1db | every corner (stretch) | missed: 2.270941 dB (at most 1) at ff_hot_1v62 |
| kt | ff_hot_1v62 | extracted | kt | every corner | met: 3.070992 (at least 1) at ff_hot_1v62 |
| loop | ff_hot_1v62 | extracted | bias_loop_pm | every corner | met: 90.1597 deg (at least 45) at ff_hot_1v62 |
| iq | ff_hot_1v62 | extracted | iq_tracking | tt | met: 5.343403 % (at most 15) at ff_hot_1v62 |
| sp | ff_cold_lrhc | extracted | gain | every corner | met: 15.43129 dB (at least 10) at ff_cold_lrhc |
| sp | ff_cold_lrhc | extracted | flatness | every corner | met: 0.7643805 dB (at most 1) at ff_cold_lrhc |
| sp | ff_cold_lrhc | extracted | return_loss | every corner | met: 21.06959 dB (at least 8) at ff_cold_lrhc |
| sp | ff_cold_lrhc | extracted | mu_dm | every corner | met: 1.28411 (at least 1) at ff_cold_lrhc |
| sp | ff_cold_lrhc | extracted | mu_cm | every corner | met: 1.440528 (at least 1) at ff_cold_lrhc |
| sp | ff_cold_lrhc | extracted | band_1db | every corner (stretch) | missed: 2.308319 dB (at most 1) at ff_cold_lrhc |
| kt | ff_cold_lrhc | extracted | kt | every corner | met: 2.768427 (at least 1) at ff_cold_lrhc |
| loop | ff_cold_lrhc | extracted | bias_loop_pm | every corner | met: 83.1928 deg (at least 45) at ff_cold_lrhc |
| iq | ff_cold_lrhc | extracted | iq_tracking | tt | met: 4.33797 % (at most 15) at ff_cold_lrhc |
| sp | ss_hot_hrlc | extracted | gain | every corner | met: 12.79403 dB (at least 10) at ss_hot_hrlc |
| sp | ss_hot_hrlc | extracted | flatness | every corner | met: 0.8141908 dB (at most 1) at ss_hot_hrlc |
| sp | ss_hot_hrlc | extracted | return_loss | every corner | met: 21.08247 dB (at least 8) at ss_hot_hrlc |
| sp | ss_hot_hrlc | extracted | mu_dm | every corner | met: 1.210613 (at least 1) at ss_hot_hrlc |
| sp | ss_hot_hrlc | extracted | mu_cm | every corner | met: 1.351955 (at least 1) at ss_hot_hrlc |
| sp | ss_hot_hrlc | extracted | band_1db | every corner (stretch) | missed: 2.528971 dB (at most 1) at ss_hot_hrlc |
| kt | ss_hot_hrlc | extracted | kt | every corner | met: 3.11394 (at least 1) at ss_hot_hrlc |
| loop | ss_hot_hrlc | extracted | bias_loop_pm | every corner | met: 87.1343 deg (at least 45) at ss_hot_hrlc |
| iq | ss_hot_hrlc | extracted | iq_tracking | tt | met: 5.011212 % (at most 15) at ss_hot_hrlc |
| sp | sf | extracted | gain | every corner | met: 14.91742 dB (at least 10) at sf |
| sp | sf | extracted | flatness | every corner | met: 0.6550622 dB (at most 1) at sf |
| sp | sf | extracted | return_loss | every corner | met: 25.87009 dB (at least 8) at sf |
| sp | sf | extracted | mu_dm | every corner | met: 1.254296 (at least 1) at sf |
| sp | sf | extracted | mu_cm | every corner | met: 1.39148 (at least 1) at sf |
| sp | sf | extracted | band_1db | every corner (stretch) | missed: 2.262208 dB (at most 1) at sf |
| kt | sf | extracted | kt | every corner | met: 2.981805 (at least 1) at sf |
| loop | sf | extracted | bias_loop_pm | every corner | met: 86.6242 deg (at least 45) at sf |
| iq | sf | extracted | iq_tracking | tt | met: 4.567198 % (at most 15) at sf |
| sp | fs | extracted | gain | every corner | met: 14.92142 dB (at least 10) at fs |
| sp | fs | extracted | flatness | every corner | met: 0.6772192 dB (at most 1) at fs |
| sp | fs | extracted | return_loss | every corner | met: 25.85579 dB (at least 8) at fs |
| sp | fs | extracted | mu_dm | every corner | met: 1.233817 (at least 1) at fs |
| sp | fs | extracted | mu_cm | every corner | met: 1.39147 (at least 1) at fs |
| sp | fs | extracted | band_1db | every corner (stretch) | missed: 2.2268 dB (at most 1) at fs |
| kt | fs | extracted | kt | every corner | met: 3.016954 (at least 1) at fs |
| loop | fs | extracted | bias_loop_pm | every corner | met: 86.38 deg (at least 45) at fs |
| iq | fs | extracted | iq_tracking | tt | met: 4.498797 % (at most 15) at fs |
| iq | tt_1v62 | extracted | iq_tracking | tt | met: 5.085244 % (at most 15) at tt_1v62 |
| iq | tt_1v98 | extracted | iq_tracking | tt | met: 4.181642 % (at most 15) at tt_1v98 |
| comp_ext | ff_cold | extracted | drain_peak_9dbm | ff_cold (stretch) | met: 1.859005 V (at most 1.98) at ff_cold |
| comp_ext | ff_cold | extracted | gate_drain_peak_9dbm | ff_cold (stretch) | met: 1.373622 V (at most 1.98) at ff_cold |
| sp | ss_hot_lhi | extracted | gain | every corner | met: 10.68516 dB (at least 10) at ss_hot_lhi |
| sp | ss_hot_lhi | extracted | flatness | every corner | met: 0.7621276 dB (at most 1) at ss_hot_lhi |
| sp | ss_hot_lhi | extracted | return_loss | every corner | met: 21.99917 dB (at least 8) at ss_hot_lhi |
| sp | ss_hot_lhi | extracted | mu_dm | every corner | met: 1.23447 (at least 1) at ss_hot_lhi |
| sp | ss_hot_lhi | extracted | mu_cm | every corner | met: 1.424874 (at least 1) at ss_hot_lhi |
| sp | ss_hot_lhi | extracted | band_1db | every corner (stretch) | missed: 2.338798 dB (at most 1) at ss_hot_lhi |
| kt | ss_hot_lhi | extracted | kt | every corner | met: 3.963767 (at least 1) at ss_hot_lhi |
| comp | ss_hot_lhi | extracted | compression | ss_hot | met: 0.7832728 dB (at most 1) at ss_hot_lhi |
| comp | ss_hot_lhi | extracted | supply_power | tt | met: 33.38045 mW (at most 40) at ss_hot_lhi |
| comp | ss_hot_lhi | extracted | drain_peak | every corner | met: 1.54247 V (at most 1.98) at ss_hot_lhi |
| comp | ss_hot_lhi | extracted | gate_drain_peak | every corner | met: 1.020343 V (at most 1.98) at ss_hot_lhi |
| comp | ss_hot_lhi | extracted | em_ratio | every corner | met: 0.6025178 (at most 1) at ss_hot_lhi |
| sp | ss_hot_llo | extracted | gain | every corner | met: 10.99913 dB (at least 10) at ss_hot_llo |
| sp | ss_hot_llo | extracted | flatness | every corner | met: 0.6788672 dB (at most 1) at ss_hot_llo |
| sp | ss_hot_llo | extracted | return_loss | every corner | met: 22.00585 dB (at least 8) at ss_hot_llo |
| sp | ss_hot_llo | extracted | mu_dm | every corner | met: 1.223598 (at least 1) at ss_hot_llo |
| sp | ss_hot_llo | extracted | mu_cm | every corner | met: 1.444462 (at least 1) at ss_hot_llo |
| sp | ss_hot_llo | extracted | band_1db | every corner (stretch) | missed: 2.213863 dB (at most 1) at ss_hot_llo |
| kt | ss_hot_llo | extracted | kt | every corner | met: 4.019178 (at least 1) at ss_hot_llo |
| comp | ss_hot_llo | extracted | compression | ss_hot | met: 0.7642311 dB (at most 1) at ss_hot_llo |
| comp | ss_hot_llo | extracted | supply_power | tt | met: 32.03532 mW (at most 40) at ss_hot_llo |
| comp | ss_hot_llo | extracted | drain_peak | every corner | met: 1.543043 V (at most 1.98) at ss_hot_llo |
| comp | ss_hot_llo | extracted | gate_drain_peak | every corner | met: 1.022413 V (at most 1.98) at ss_hot_llo |
| comp | ss_hot_llo | extracted | em_ratio | every corner | met: 0.5781199 (at most 1) at ss_hot_llo |
| sp | ff_cold_lhi | extracted | gain | every corner | met: 18.30513 dB (at least 10) at ff_cold_lhi |
| sp | ff_cold_lhi | extracted | flatness | every corner | met: 0.6494298 dB (at most 1) at ff_cold_lhi |
| sp | ff_cold_lhi | extracted | return_loss | every corner | met: 21.90041 dB (at least 8) at ff_cold_lhi |
| sp | ff_cold_lhi | extracted | mu_dm | every corner | met: 1.265694 (at least 1) at ff_cold_lhi |
| sp | ff_cold_lhi | extracted | mu_cm | every corner | met: 1.350825 (at least 1) at ff_cold_lhi |
| sp | ff_cold_lhi | extracted | band_1db | every corner (stretch) | missed: 2.252196 dB (at most 1) at ff_cold_lhi |
| kt | ff_cold_lhi | extracted | kt | every corner | met: 2.173908 (at least 1) at ff_cold_lhi |
| comp | ff_cold_lhi | extracted | compression | ss_hot | met: 0.4474148 dB (at most 1) at ff_cold_lhi |
| comp | ff_cold_lhi | extracted | supply_power | tt | met: 39.34136 mW (at most 40) at ff_cold_lhi |
| comp | ff_cold_lhi | extracted | drain_peak | every corner | met: 1.856607 V (at most 1.98) at ff_cold_lhi |
| comp | ff_cold_lhi | extracted | gate_drain_peak | every corner | met: 1.263463 V (at most 1.98) at ff_cold_lhi |
| comp | ff_cold_lhi | extracted | em_ratio | every corner | met: 0.5808961 (at most 1) at ff_cold_lhi |
| sp | ff_cold_llo | extracted | gain | every corner | met: 18.04354 dB (at least 10) at ff_cold_llo |
| sp | ff_cold_llo | extracted | flatness | every corner | met: 0.7659123 dB (at most 1) at ff_cold_llo |
| sp | ff_cold_llo | extracted | return_loss | every corner | met: 21.87323 dB (at least 8) at ff_cold_llo |
| sp | ff_cold_llo | extracted | mu_dm | every corner | met: 1.262762 (at least 1) at ff_cold_llo |
| sp | ff_cold_llo | extracted | mu_cm | every corner | met: 1.364096 (at least 1) at ff_cold_llo |
| sp | ff_cold_llo | extracted | band_1db | every corner (stretch) | missed: 2.452755 dB (at most 1) at ff_cold_llo |
| kt | ff_cold_llo | extracted | kt | every corner | met: 2.211533 (at least 1) at ff_cold_llo |
| comp | ff_cold_llo | extracted | compression | ss_hot | met: 0.4797272 dB (at most 1) at ff_cold_llo |
| comp | ff_cold_llo | extracted | supply_power | tt | met: 39.66839 mW (at most 40) at ff_cold_llo |
| comp | ff_cold_llo | extracted | drain_peak | every corner | met: 1.85708 V (at most 1.98) at ff_cold_llo |
| comp | ff_cold_llo | extracted | gate_drain_peak | every corner | met: 1.264933 V (at most 1.98) at ff_cold_llo |
| comp | ff_cold_llo | extracted | em_ratio | every corner | met: 0.5857493 (at most 1) at ff_cold_llo |
| sp | ff_cold_ret0p5 | extracted | gain | every corner | met: 18.3956 dB (at least 10) at ff_cold_ret0p5 |
| sp | ff_cold_ret0p5 | extracted | flatness | every corner | met: 0.7141009 dB (at most 1) at ff_cold_ret0p5 |
| sp | ff_cold_ret0p5 | extracted | return_loss | every corner | met: 21.88361 dB (at least 8) at ff_cold_ret0p5 |
| sp | ff_cold_ret0p5 | extracted | mu_dm | every corner | met: 1.262245 (at least 1) at ff_cold_ret0p5 |
| sp | ff_cold_ret0p5 | extracted | mu_cm | every corner | met: 1.174396 (at least 1) at ff_cold_ret0p5 |
| sp | ff_cold_ret0p5 | extracted | band_1db | every corner (stretch) | missed: 2.369826 dB (at most 1) at ff_cold_ret0p5 |
| kt | ff_cold_ret0p5 | extracted | kt | every corner | met: 2.059257 (at least 1) at ff_cold_ret0p5 |
| tran | ff_cold_ret0p5 | extracted | function_tt | tt | met: 18.10626 dB (at least 10) at ff_cold_ret0p5 |
| tran | ff_cold_ret0p5 | extracted | function | every corner | met: 18.10626 dB (at least 10) at ff_cold_ret0p5 |

## Figures

Every figure each run printed (deck and post step), six significant digits; a figure printed once a temperature of a sweep shows its least and greatest.

### sp

| figure | ss_cold_hrlc | ff_hot_1v62 | ff_cold_lrhc | ss_hot_hrlc | sf | fs | ss_hot_lhi | ss_hot_llo | ff_cold_lhi | ff_cold_llo | ff_cold_ret0p5 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| gt_db | 15.9126 | 14.0738 | 15.4313 | 12.794 | 14.9174 | 14.9214 | 10.6852 | 10.9991 | 18.3051 | 18.0435 | 18.3956 |
| flat_db | 0.775012 | 0.661081 | 0.764381 | 0.814191 | 0.655062 | 0.677219 | 0.762128 | 0.678867 | 0.64943 | 0.765912 | 0.714101 |
| flat_wide_db | 2.4711 | 2.27094 | 2.30832 | 2.52897 | 2.26221 | 2.2268 | 2.3388 | 2.21386 | 2.2522 | 2.45276 | 2.36983 |
| rl_in_db | 22.1576 | 25.4869 | 21.0696 | 21.0825 | 25.8701 | 25.8558 | 21.9992 | 22.0058 | 21.9004 | 21.8732 | 21.8836 |
| mu_dm | 1.22956 | 1.24235 | 1.28411 | 1.21061 | 1.2543 | 1.23382 | 1.23447 | 1.2236 | 1.26569 | 1.26276 | 1.26224 |
| f_mu_dm_ghz | 19.9526 | 19.9526 | 19.9526 | 19.9526 | 19.9526 | 19.9526 | 19.9526 | 19.9526 | 2.5704 | 19.9526 | 2.5704 |
| mu_cm | 1.35952 | 1.38597 | 1.44053 | 1.35196 | 1.39148 | 1.39147 | 1.42487 | 1.44446 | 1.35083 | 1.3641 | 1.1744 |
| f_mu_cm_ghz | 0.01 | 0.01 | 0.01 | 0.01 | 0.01 | 0.01 | 0.01 | 0.01 | 0.01 | 0.01 | 19.9526 |
| mu_dm_rf | 1.22956 | 1.24235 | 1.28411 | 1.21061 | 1.2543 | 1.23382 | 1.23447 | 1.2236 | 1.26569 | 1.26276 | 1.26224 |
| f_mu_dm_rf_ghz | 19.9526 | 19.9526 | 19.9526 | 19.9526 | 19.9526 | 19.9526 | 19.9526 | 19.9526 | 2.5704 | 19.9526 | 2.5704 |
| mu_cm_rf | 1.49347 | 1.51669 | 1.56373 | 1.45489 | 1.55254 | 1.47907 | 1.46146 | 1.46312 | 1.5844 | 1.58646 | 1.1744 |
| f_mu_cm_rf_ghz | 19.9526 | 19.9526 | 19.9526 | 19.9526 | 19.9526 | 19.9526 | 19.9526 | 19.9526 | 19.9526 | 19.9526 | 19.9526 |
| rezin_cm_min_ohm | 26.3065 | 24.3995 | 20.7727 | 27.0634 | 24.2172 | 24.0129 | 21.0468 | 21.0493 | 26.6911 | 26.6806 | 27.443 |
| f_rezin_cm_min_ghz | 5.62341 | 3.98107 | 3.63078 | 5.24807 | 4.0738 | 4.57088 | 3.38844 | 3.46737 | 6.60693 | 6.60693 | 0.489779 |
| gt_db_series | 15.9126 | 14.353 | 17.1012 | 12.794 | 15.199 | 15.4433 | 11.9598 | 11.5423 | 18.7316 | 18.0435 | 18.3956 |
| flat_db_series | 0.775012 | 0.654992 | 0.2671 | 0.814191 | 0.655062 | 0.606852 | 0.36313 | 0.55942 | 0.64726 | 0.765912 | 0.714101 |
| flat_wide_db_series | 2.4711 | 2.27094 | 1.41673 | 2.52897 | 2.26221 | 2.16885 | 1.63984 | 2.05174 | 2.2522 | 2.45276 | 2.36983 |
| rl_in_db_series | 22.1576 | 25.4869 | 21.0696 | 21.0825 | 25.8701 | 25.8558 | 21.9992 | 22.0196 | 21.9004 | 21.8732 | 21.8836 |
| mu_dm_series | 1.35904 | 1.38538 | 1.43997 | 1.35141 | 1.39088 | 1.39088 | 1.39481 | 1.39625 | 1.26569 | 1.26713 | 1.26224 |
| mu_cm_series | 1.35952 | 1.38597 | 1.44053 | 1.35196 | 1.39148 | 1.39147 | 1.42487 | 1.44446 | 1.35083 | 1.3641 | 1.1744 |
| mu_dm_rf_series | 1.40868 | 1.43748 | 1.52384 | 1.36746 | 1.46794 | 1.41151 | 1.39481 | 1.39625 | 1.26569 | 1.26713 | 1.26224 |
| mu_cm_rf_series | 1.49347 | 1.51669 | 1.56373 | 1.45489 | 1.55254 | 1.47907 | 1.46146 | 1.46312 | 1.5844 | 1.58646 | 1.1744 |
| rezin_cm_min_ohm_series | 26.3065 | 24.3995 | 20.7727 | 27.0634 | 24.2172 | 24.0129 | 21.0468 | 21.0493 | 26.6911 | 26.6806 | 27.6972 |
| f_mu_dm_ghz_series | 0.01 | 0.01 | 0.01 | 0.01 | 0.01 | 0.01 | 19.9526 | 19.9526 | 2.5704 | 2.5704 | 2.5704 |
| f_mu_cm_ghz_series | 0.01 | 0.01 | 0.01 | 0.01 | 0.01 | 0.01 | 0.01 | 0.01 | 0.01 | 0.01 | 19.9526 |
| gt_db_shunt | 16.0128 | 14.4886 | 17.2713 | 12.8797 | 15.2844 | 15.5514 | 12.1369 | 11.6648 | 18.8637 | 18.1365 | 18.5221 |
| flat_db_shunt | 0.686537 | 0.561086 | 0.165394 | 0.730515 | 0.562221 | 0.513198 | 0.270875 | 0.470209 | 0.548551 | 0.674849 | 0.618817 |
| flat_wide_db_shunt | 2.26902 | 2.05492 | 1.16673 | 2.33732 | 2.0478 | 1.9513 | 1.41735 | 1.84149 | 2.02632 | 2.24579 | 2.15306 |
| rl_in_db_shunt | 22.1661 | 25.5049 | 21.0803 | 21.0891 | 25.8876 | 25.8727 | 22.0099 | 22.0308 | 21.9065 | 21.8827 | 21.8921 |
| mu_dm_shunt | 1.42193 | 1.44997 | 1.53161 | 1.38 | 1.47566 | 1.42348 | 1.40554 | 1.40728 | 1.27664 | 1.29655 | 1.28592 |
| mu_cm_shunt | 1.55883 | 1.6252 | 1.78226 | 1.54062 | 1.63978 | 1.63977 | 1.76145 | 1.76457 | 1.55279 | 1.55442 | 1.55345 |
| mu_dm_rf_shunt | 1.42193 | 1.44997 | 1.53427 | 1.38 | 1.48002 | 1.42348 | 1.40554 | 1.40728 | 1.27664 | 1.29655 | 1.28592 |
| mu_cm_rf_shunt | 2.73048 | 2.76055 | 3.0765 | 2.51694 | 2.88997 | 2.69678 | 2.52618 | 2.53085 | 3.03032 | 2.90342 | 3.04455 |
| rezin_cm_min_ohm_shunt | 26.6737 | 24.6241 | 20.9208 | 27.4017 | 24.4096 | 24.2798 | 21.2146 | 21.234 | 27.0289 | 27.046 | 27.443 |
| f_mu_dm_ghz_shunt | 19.9526 | 19.9526 | 0.234423 | 19.9526 | 0.234423 | 19.9526 | 19.9526 | 19.9526 | 2.51189 | 2.5704 | 2.5704 |
| f_mu_cm_ghz_shunt | 0.01 | 0.01 | 0.01 | 0.01 | 0.01 | 0.01 | 0.01 | 0.01 | 0.01 | 0.01 | 0.01 |
| gt_db_winding | 16.5087 | 14.0738 | 15.4313 | 13.8655 | 14.9174 | 14.9214 | 10.6852 | 10.9991 | 18.3051 | 18.4481 | 18.3958 |
| flat_db_winding | 0.501672 | 0.661081 | 0.764381 | 0.413095 | 0.644359 | 0.677219 | 0.762128 | 0.678867 | 0.64943 | 0.499358 | 0.581575 |
| flat_wide_db_winding | 1.92277 | 2.21239 | 2.30832 | 1.76292 | 2.17209 | 2.2268 | 2.3388 | 2.21386 | 2.1705 | 1.89162 | 2.04876 |
| rl_in_db_winding | 22.3291 | 25.7009 | 21.0771 | 21.2139 | 26.0279 | 26.0341 | 22.0106 | 22.0058 | 22.152 | 22.1072 | 22.1306 |
| mu_dm_winding | 1.22956 | 1.24235 | 1.28411 | 1.21061 | 1.2543 | 1.23382 | 1.23447 | 1.2236 | 1.27034 | 1.26276 | 1.27033 |
| mu_cm_winding | 1.55883 | 1.6252 | 1.78226 | 1.54062 | 1.63977 | 1.63977 | 1.76145 | 1.76457 | 1.55279 | 1.55442 | 1.55345 |
| mu_dm_rf_winding | 1.22956 | 1.24235 | 1.28411 | 1.21061 | 1.2543 | 1.23382 | 1.23447 | 1.2236 | 1.27034 | 1.26276 | 1.27033 |
| mu_cm_rf_winding | 2.17271 | 2.17735 | 2.26548 | 2.08612 | 2.21329 | 2.15101 | 2.0956 | 2.06799 | 2.32426 | 2.2789 | 2.50948 |
| rezin_cm_min_ohm_winding | 26.6098 | 24.5457 | 20.8317 | 27.349 | 24.3268 | 24.2014 | 21.1393 | 21.1544 | 26.9533 | 26.9676 | 27.4432 |
| f_mu_dm_ghz_winding | 19.9526 | 19.9526 | 19.9526 | 19.9526 | 19.9526 | 19.9526 | 19.9526 | 19.9526 | 2.34423 | 19.9526 | 19.9526 |
| f_mu_cm_ghz_winding | 0.01 | 0.01 | 0.01 | 0.01 | 0.01 | 0.01 | 0.01 | 0.01 | 0.01 | 0.01 | 0.01 |

### kt

| figure | ss_cold_hrlc | ff_hot_1v62 | ff_cold_lrhc | ss_hot_hrlc | sf | fs | ss_hot_lhi | ss_hot_llo | ff_cold_lhi | ff_cold_llo | ff_cold_ret0p5 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| kt_min | 2.7922 | 3.07099 | 2.76843 | 3.11394 | 2.98181 | 3.01695 | 3.96377 | 4.01918 | 2.17391 | 2.21153 | 2.05926 |
| f_kt_min_ghz | 4.79553 | 4.68634 | 4.37345 | 4.79553 | 4.68634 | 4.57963 | 4.57963 | 5.25834 | 4.68634 | 4.68634 | 0.12032 |
| kt_p | 2.7922 | 3.07099 | 2.76843 | 3.11394 | 2.98181 | 3.01695 | 3.96377 | 4.01918 | 2.17391 | 2.21153 | 2.06005 |
| f_kt_p_ghz | 4.79553 | 4.68634 | 4.37345 | 4.79553 | 4.68634 | 4.57963 | 4.57963 | 5.25834 | 4.68634 | 4.68634 | 0.12032 |
| kt_n | 2.79245 | 3.07127 | 2.76868 | 3.11425 | 2.98208 | 3.01724 | 3.96419 | 4.01952 | 2.17407 | 2.2117 | 2.05926 |
| f_kt_n_ghz | 4.79553 | 4.68634 | 4.37345 | 4.79553 | 4.68634 | 4.57963 | 4.57963 | 5.25834 | 4.68634 | 4.68634 | 0.12032 |
| n_pos_fail | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| kt_in_min | 7.09811 | 6.74925 | 6.45823 | 8.41827 | 7.12986 | 7.04952 | 9.3229 | 9.53373 | 5.37466 | 5.44318 | 5.23823 |
| f_kt_in_min_ghz | 3.63747 | 3.02534 | 3.09583 | 3.72222 | 3.02534 | 2.95645 | 3.31731 | 3.39461 | 2.95645 | 3.02534 | 3.72222 |
| kt_in1 | 26.4495 | 27.7474 | 29.8595 | 27.204 | 29.6367 | 28.085 | 31.4227 | 31.3948 | 25.8745 | 25.8344 | 11.4925 |
| kt_cas | 7.09811 | 6.74925 | 6.45823 | 8.41827 | 7.12986 | 7.04952 | 9.3229 | 9.53373 | 5.37466 | 5.44318 | 5.23823 |
| kt_min_series | 2.85195 | 3.10867 | 2.79252 | 3.1542 | 3.0049 | 3.05481 | 3.97307 | 4.01918 | 2.23011 | 2.25748 | 2.05926 |
| kt_min_shunt | 3.14306 | 3.42111 | 3.07939 | 3.48084 | 3.32637 | 3.372 | 4.38733 | 4.453 | 2.45284 | 2.49169 | 2.33773 |
| kt_min_winding | 2.7922 | 3.07099 | 2.76843 | 3.11394 | 2.98181 | 3.01695 | 3.96377 | 4.03235 | 2.17391 | 2.21153 | 2.16716 |

### loop

| figure | ss_cold_hrlc | ff_hot_1v62 | ff_cold_lrhc | ss_hot_hrlc | sf | fs |
|---|---|---|---|---|---|---|
| t0_db | 55.9754 | 53.7663 | 56.5231 | 54.6574 | 55.2654 | 55.5975 |
| ugf_mhz | 73.2823 | 52.4601 | 70.3545 | 57.0048 | 59.8054 | 60.8966 |
| pm_deg | 81.3012 | 90.1597 | 83.1928 | 87.1343 | 86.6242 | 86.38 |

### iq

| figure | ss_cold_hrlc | ff_hot_1v62 | ff_cold_lrhc | ss_hot_hrlc | sf | fs | tt_1v62 | tt_1v98 |
|---|---|---|---|---|---|---|---|---|
| iq_now | 0.00717479..0.00788529 (5 values) | 0.00717977..0.00794117 (5 values) | 0.00740144..0.00802562 (5 values) | 0.00717479..0.00788529 (5 values) | 0.00726942..0.00791064 (5 values) | 0.0074206..0.00809771 (5 values) | 0.00709596..0.00779635 (5 values) | 0.00753842..0.00816526 (5 values) |
| pdc_now | 0.0186098..0.0197195 (5 values) | 0.0183669..0.0196778 (5 values) | 0.0230703..0.0244846 (5 values) | 0.0186098..0.0197195 (5 values) | 0.0205626..0.0218906 (5 values) | 0.0214843..0.0226847 (5 values) | 0.0183554..0.0195038 (5 values) | 0.0236068..0.0249728 (5 values) |
| iq_dev_pct | 5.01121 | 5.3434 | 4.33797 | 5.01121 | 4.5672 | 4.4988 | 5.08524 | 4.18164 |
| t_iq_dev_c | -40 | -40 | -40 | -40 | -40 | -40 | -40 | -40 |
| iq_ma | 7.5533 | 7.58507 | 7.73708 | 7.5533 | 7.61732 | 7.77017 | 7.47614 | 7.86741 |
| pdc_idle_mw | 19.2053 | 19.0795 | 23.8389 | 19.2053 | 21.2973 | 22.1026 | 18.9894 | 24.3272 |
| ratio_m40 | 0.896849 | 0.897471 | 0.92518 | 0.896849 | 0.908678 | 0.927575 | 0.886995 | 0.942303 |
| ratio_m10 | 0.918577 | 0.920618 | 0.94426 | 0.918577 | 0.92862 | 0.947309 | 0.908876 | 0.960901 |
| ratio_27 | 0.944163 | 0.948134 | 0.967135 | 0.944163 | 0.952165 | 0.971271 | 0.934518 | 0.983427 |
| ratio_55 | 0.963506 | 0.968968 | 0.984334 | 0.963506 | 0.969699 | 0.989957 | 0.953577 | 1.00077 |
| ratio_85 | 0.985662 | 0.992646 | 1.0032 | 0.985662 | 0.988831 | 1.01221 | 0.974543 | 1.02066 |

### comp_ext

| figure | ff_cold |
|---|---|
| gain_ss_db | 18.2603 |
| comp_db | 0.496002 |
| comp1_db | -0.12985 |
| p1db_dbm | 7.70311 |
| pout_max_dbm | 11.4358 |
| pdc_mw | 39.303 |
| idd_ma | 19.75 |
| vds_max_v | 1.85901 |
| vgd_max_v | 1.26935 |
| vds_max_9dbm_v | 1.85901 |
| vgd_max_9dbm_v | 1.37362 |
| pav_3dbm_dbm | -14.7643 |
| pav_9dbm_dbm | -8.00548 |
| drive_past_3dbm_db | 6.75883 |

### comp

| figure | ss_hot_lhi | ss_hot_llo | ff_cold_lhi | ff_cold_llo |
|---|---|---|---|---|
| gain_ss_db | 10.6535 | 10.9675 | 18.1892 | 18.3223 |
| comp_db | 0.783273 | 0.764231 | 0.447415 | 0.479727 |
| comp1_db | 0.493065 | 0.476108 | -0.135321 | -0.0969096 |
| p1db_dbm | 4.04353 | 4.17025 | 8.10453 | 7.68781 |
| pout_max_dbm | 6.65779 | 6.89648 | 11.3159 | 11.3014 |
| pdc_mw | 33.3804 | 32.0353 | 39.3414 | 39.6684 |
| idd_ma | 20.5052 | 19.6749 | 19.7694 | 19.9345 |
| vds_max_v | 1.54247 | 1.54304 | 1.85661 | 1.85708 |
| vgd_max_v | 1.02034 | 1.02241 | 1.26346 | 1.26493 |
| em_ratio | 0.602518 | 0.57812 | 0.580896 | 0.585749 |
| i_half_ma | 10.2526 | 9.83744 | 9.88469 | 9.96727 |

### tran

| figure | ff_cold_ret0p5 |
|---|---|
| gain_db | 18.1063 |
| residual_dbc | -83.9166 |
| drift_db | 5.07071e-05 |
| quiet_dbc | -148.921 |
| quiet_cm_dbc | -99.1968 |
| kick_decay_dm_db | -138.926 |
| kick_decay_cm_db | -57.4261 |
| settle_ns | 8.16327 |
| t_powerup_ns | 280.002 |

