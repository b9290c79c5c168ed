# Convergence of the transient benches

Generated file: written by `make convergence` (python3 -m rebanto.convergence report, from the runs it keeps in build/convergence/runs). Do not edit it by hand; rerun the target. Outside CI (review finding E3).

Each run is `signoff sim benches/convergence/convergence.toml VARIANT --corner CORNER --samples 0 --out build/convergence/sim/VARIANT.CORNER`, the drawn core extracted from its layout (C only) and the input stage from its schematic, as in the sign-off run. The variant decks are made from the committed benches/comp.sp and benches/tran.sp by `python3 -m rebanto.convergence decks` on the tree of each run (Trees, below); each states its whole setting (largest step, reltol, trtol, method, and comp's drive-step length), except BENCH_ci, the committed deck as is. The shift of a figure is the variant's value minus the committed deck's (BENCH_ci) at the same corner. s/ns is the wall-clock time of the transient analysis per simulated ns, and time points the number of points it took (ngspice's count); the runs ran up to four at once, one thread each, on a shared 8-core machine that other work also loaded, so s/ns is an upper bound that varies with the load.

| variant | setting as run | setting stated |
|---|---|---|
| comp_ci | step 4 ps, reltol 1e-4, trtol 1, trap, drive steps 24.49 ns | the committed deck as is (the CI setting) |
| comp_def | step 4 ps, reltol 1e-3, trtol 7, trap, drive steps 12.24 ns | step 4 ps, reltol 1e-3, trtol 7, trap, drive steps of 30 cycles |
| comp_h2 | step 2 ps, reltol 1e-3, trtol 7, trap, drive steps 12.24 ns | step 2 ps, reltol 1e-3, trtol 7, trap, drive steps of 30 cycles |
| comp_h4 | step 1 ps, reltol 1e-3, trtol 7, trap, drive steps 12.24 ns | step 1 ps, reltol 1e-3, trtol 7, trap, drive steps of 30 cycles |
| comp_gear | step 4 ps, reltol 1e-3, trtol 7, gear, drive steps 12.24 ns | step 4 ps, reltol 1e-3, trtol 7, gear, drive steps of 30 cycles |
| comp_hold | step 4 ps, reltol 1e-3, trtol 7, trap, drive steps 60 ns | step 4 ps, reltol 1e-3, trtol 7, trap, drive steps of 147 cycles |
| comp_tol | step 4 ps, reltol 1e-4, trtol 1, trap, drive steps 12.24 ns | step 4 ps, reltol 1e-4, trtol 1, trap, drive steps of 30 cycles |
| comp_tol5 | step 4 ps, reltol 1e-5, trtol 1, trap, drive steps 12.24 ns | step 4 ps, reltol 1e-5, trtol 1, trap, drive steps of 30 cycles |
| comp_tol_h2 | step 2 ps, reltol 1e-4, trtol 1, trap, drive steps 12.24 ns | step 2 ps, reltol 1e-4, trtol 1, trap, drive steps of 30 cycles |
| comp_tol_h4 | step 1 ps, reltol 1e-4, trtol 1, trap, drive steps 12.24 ns | step 1 ps, reltol 1e-4, trtol 1, trap, drive steps of 30 cycles |
| comp_tol_h8 | step 0.5 ps, reltol 1e-4, trtol 1, trap, drive steps 12.24 ns | step 0.5 ps, reltol 1e-4, trtol 1, trap, drive steps of 30 cycles |
| comp_tol5_h8 | step 0.5 ps, reltol 1e-5, trtol 1, trap, drive steps 12.24 ns | step 0.5 ps, reltol 1e-5, trtol 1, trap, drive steps of 30 cycles |
| comp_tol_hold | step 4 ps, reltol 1e-4, trtol 1, trap, drive steps 60 ns | step 4 ps, reltol 1e-4, trtol 1, trap, drive steps of 147 cycles |
| comp_tol_hold25 | step 4 ps, reltol 1e-4, trtol 1, trap, drive steps 24.49 ns | step 4 ps, reltol 1e-4, trtol 1, trap, drive steps of 60 cycles |
| comp_tol_hold30 | step 4 ps, reltol 1e-4, trtol 1, trap, drive steps 30.2 ns | step 4 ps, reltol 1e-4, trtol 1, trap, drive steps of 74 cycles |
| comp_tol_s3_hold30 | step 3 ps, reltol 1e-4, trtol 1, trap, drive steps 30.2 ns | step 3 ps, reltol 1e-4, trtol 1, trap, drive steps of 74 cycles |
| comp_tol_h2_hold25 | step 2 ps, reltol 1e-4, trtol 1, trap, drive steps 24.49 ns | step 2 ps, reltol 1e-4, trtol 1, trap, drive steps of 60 cycles |
| tran_ci | step 10 ps, reltol 1e-4, trtol 1, trap | the committed deck as is (the CI setting) |
| tran_def | step 10 ps, reltol 1e-3, trtol 7, trap | step 10 ps, reltol 1e-3, trtol 7, trap |
| tran_h2 | step 5 ps, reltol 1e-3, trtol 7, trap | step 5 ps, reltol 1e-3, trtol 7, trap |
| tran_h4 | step 2.5 ps, reltol 1e-3, trtol 7, trap | step 2.5 ps, reltol 1e-3, trtol 7, trap |
| tran_gear | step 10 ps, reltol 1e-3, trtol 7, gear | step 10 ps, reltol 1e-3, trtol 7, gear |
| tran_tol | step 10 ps, reltol 1e-4, trtol 1, trap | step 10 ps, reltol 1e-4, trtol 1, trap |
| tran_tol_h2 | step 5 ps, reltol 1e-4, trtol 1, trap | step 5 ps, reltol 1e-4, trtol 1, trap |
| tran_tol_h4 | step 2.5 ps, reltol 1e-4, trtol 1, trap | step 2.5 ps, reltol 1e-4, trtol 1, trap |

## comp

| variant | corner | comp_db | shift | gain_ss_db | shift | p1db_dbm | shift | pdc_mw | shift | comp1_db | vds_max_v | time points | s/ns | result |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| comp_ci | ss_hot | 0.765 | - | 11.841 | - | 4.206 | - | 33.47 | - | 0.484 | 1.529 | 122472 | 0.57 | ran, exit code 0 |
| comp_def | ss_hot | 0.708 | -0.058 | 11.832 | -0.008 | 4.302 | +0.096 | 33.63 | +0.17 | 0.484 | 1.529 | 61237 | 0.68 | ran, exit code 0 |
| comp_h2 | ss_hot | 0.516 | -0.250 | 11.834 | -0.006 | 5.322 | +1.116 | 34.38 | +0.92 | 0.477 | 1.527 | 122461 | 1.01 | ran, exit code 0 |
| comp_h4 | ss_hot | 0.573 | -0.192 | 11.832 | -0.009 | 5.271 | +1.065 | 34.15 | +0.68 | 0.478 | 1.528 | 244911 | 1.87 | ran, exit code 0 |
| comp_gear | ss_hot | 0.680 | -0.085 | 11.813 | -0.028 | 4.448 | +0.242 | 33.71 | +0.24 | 0.484 | 1.529 | 61237 | 0.55 | ran, exit code 0 |
| comp_hold | ss_hot | 0.660 | -0.105 | 11.864 | +0.023 | 4.518 | +0.312 | 33.90 | +0.43 | 0.479 | 1.528 | 300012 | 0.57 | ran, exit code 0 |
| comp_tol | ss_hot | 0.815 | +0.050 | 11.829 | -0.011 | 3.961 | -0.245 | 33.24 | -0.22 | 0.488 | 1.529 | 61242 | 0.57 | ran, exit code 0 |
| comp_tol5 | ss_hot | 0.809 | +0.043 | 11.825 | -0.016 | 3.994 | -0.212 | 33.26 | -0.21 | 0.488 | 1.530 | 75419 | 1.08 | ran, exit code 0 |
| comp_tol_h2 | ss_hot | 0.811 | +0.045 | 11.834 | -0.007 | 3.975 | -0.231 | 33.27 | -0.19 | 0.489 | 1.528 | 122461 | 1.18 | ran, exit code 0 |
| comp_tol_h4 | ss_hot | 0.770 | +0.005 | 11.832 | -0.009 | 4.092 | -0.114 | 33.41 | -0.06 | 0.488 | 1.528 | 244911 | 2.32 | ran, exit code 0 |
| comp_tol_h8 | ss_hot | 0.688 | -0.077 | 11.830 | -0.011 | 4.611 | +0.405 | 33.71 | +0.24 | 0.483 | 1.529 | 489811 | 4.36 | ran, exit code 0 |
| comp_tol5_h8 | ss_hot | 0.732 | -0.034 | 11.830 | -0.011 | 4.198 | -0.008 | 33.54 | +0.07 | 0.485 | 1.529 | 489811 | 3.68 | ran, exit code 0 |
| comp_tol_hold | ss_hot | 0.745 | -0.021 | 11.854 | +0.013 | 4.310 | +0.104 | 33.59 | +0.12 | 0.481 | 1.528 | 300040 | 0.67 | ran, exit code 0 |
| comp_tol_hold25 | ss_hot | 0.765 | +0.000 | 11.841 | +0.000 | 4.206 | +0.000 | 33.47 | +0.00 | 0.484 | 1.529 | 122472 | 0.55 | ran, exit code 0 |
| comp_tol_hold30 | ss_hot | 0.757 | -0.008 | 11.844 | +0.004 | 4.247 | +0.041 | 33.51 | +0.04 | 0.483 | 1.529 | 151046 | 0.85 | ran, exit code 0 |
| comp_tol_s3_hold30 | ss_hot | 0.761 | -0.004 | 11.851 | +0.011 | 4.226 | +0.020 | 33.52 | +0.05 | 0.483 | 1.528 | 201373 | 0.85 | ran, exit code 0 |
| comp_tol_h2_hold25 | ss_hot | 0.765 | -0.001 | 11.848 | +0.007 | 4.204 | -0.002 | 33.49 | +0.02 | 0.485 | 1.528 | 244909 | 0.98 | ran, exit code 0 |
| comp_ci | tt | 0.531 | - | 16.026 | - | 7.008 | - | 37.53 | - | 0.143 | 1.684 | 122497 | 0.60 | ran, exit code 0 |
| comp_def | tt | 0.409 | -0.122 | 16.010 | -0.016 | 7.036 | +0.028 | 38.04 | +0.51 | 0.145 | 1.685 | 61237 | 0.58 | ran, exit code 0 |
| comp_h2 | tt | 0.303 | -0.228 | 16.020 | -0.006 | 8.081 | +1.073 | 38.57 | +1.04 | 0.140 | 1.684 | 122461 | 1.07 | ran, exit code 0 |
| comp_h4 | tt | 0.347 | -0.184 | 16.012 | -0.013 | 8.435 | +1.427 | 38.33 | +0.79 | 0.138 | 1.685 | 244911 | 1.78 | ran, exit code 0 |
| comp_gear | tt | 0.476 | -0.055 | 15.999 | -0.026 | 7.143 | +0.135 | 37.73 | +0.20 | 0.145 | 1.686 | 61237 | 0.75 | ran, exit code 0 |
| comp_hold | tt | 0.265 | -0.266 | 16.056 | +0.031 | 7.349 | +0.341 | 38.85 | +1.31 | 0.138 | 1.683 | 300012 | 0.61 | ran, exit code 0 |
| comp_tol | tt | 0.587 | +0.056 | 16.006 | -0.019 | 6.541 | -0.467 | 37.20 | -0.33 | 0.146 | 1.686 | 61254 | 0.58 | ran, exit code 0 |
| comp_tol5 | tt | 0.586 | +0.055 | 16.003 | -0.022 | 6.582 | -0.426 | 37.20 | -0.33 | 0.147 | 1.686 | 79275 | 1.14 | ran, exit code 0 |
| comp_tol_h2 | tt | 0.579 | +0.048 | 16.016 | -0.009 | 6.517 | -0.491 | 37.26 | -0.27 | 0.146 | 1.685 | 122461 | 1.22 | ran, exit code 0 |
| comp_tol_h4 | tt | 0.440 | -0.091 | 16.012 | -0.014 | 6.712 | -0.296 | 37.78 | +0.25 | 0.141 | 1.685 | 244911 | 2.35 | ran, exit code 0 |
| comp_tol_h8 | tt | 0.462 | -0.068 | 16.008 | -0.018 | 7.545 | +0.537 | 37.77 | +0.24 | 0.142 | 1.685 | 489811 | 4.51 | ran, exit code 0 |
| comp_tol5_h8 | tt | 0.466 | -0.065 | 16.008 | -0.018 | 6.800 | -0.208 | 37.75 | +0.22 | 0.143 | 1.685 | 489811 | 3.89 | ran, exit code 0 |
| comp_tol_hold | tt | 0.509 | -0.022 | 16.045 | +0.020 | 7.157 | +0.149 | 37.72 | +0.19 | 0.142 | 1.684 | 300103 | 0.69 | ran, exit code 0 |
| comp_tol_hold25 | tt | 0.531 | +0.000 | 16.026 | +0.000 | 7.008 | +0.000 | 37.53 | +0.00 | 0.143 | 1.684 | 122497 | 0.54 | ran, exit code 0 |
| comp_tol_hold30 | tt | 0.522 | -0.009 | 16.031 | +0.006 | 7.070 | +0.062 | 37.60 | +0.06 | 0.143 | 1.684 | 151078 | 0.86 | ran, exit code 0 |
| comp_tol_s3_hold30 | tt | 0.532 | +0.001 | 16.044 | +0.019 | 7.010 | +0.002 | 37.61 | +0.08 | 0.143 | 1.684 | 201372 | 0.89 | ran, exit code 0 |
| comp_tol_h2_hold25 | tt | 0.539 | +0.008 | 16.046 | +0.020 | 6.912 | -0.096 | 37.57 | +0.04 | 0.144 | 1.683 | 244909 | 1.01 | ran, exit code 0 |

## tran

| variant | corner | gain_db | shift | settle_ns | shift | t_powerup_ns | shift | residual_dbc | drift_db | quiet_dbc | kick_decay_dm_db | kick_decay_cm_db | time points | s/ns | result |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tran_ci | ss_hot | 11.775 | - | 3.27 | - | 294.0 | - | -88.2 | 0.0003 | -138.5 | -130.3 | -62.1 | 58014 | 0.23 | ran, exit code 0 |
| tran_def | ss_hot | 11.772 | -0.003 | 3.27 | +0.00 | 294.0 | +0.0 | -90.1 | 0.0003 | -138.3 | -130.3 | -62.1 | 55029 | 0.24 | ran, exit code 0 |
| tran_h2 | ss_hot | 11.804 | +0.030 | 3.27 | +0.00 | 294.0 | +0.0 | -88.3 | 0.0004 | -174.4 | -130.2 | -62.1 | 110027 | 0.53 | ran, exit code 0 |
| tran_h4 | ss_hot | 11.869 | +0.094 | 9.80 | +6.53 | 294.0 | +0.0 | -84.7 | 0.0006 | -173.6 | -130.2 | -62.1 | 220026 | 0.74 | ran, exit code 0 |
| tran_gear | ss_hot | 11.621 | -0.153 | 2.86 | -0.41 | 294.0 | +0.0 | -90.5 | 0.0003 | -126.7 | -130.6 | -62.1 | 55029 | 0.27 | ran, exit code 0 |
| tran_tol | ss_hot | 11.775 | +0.000 | 3.27 | +0.00 | 294.0 | +0.0 | -88.2 | 0.0003 | -138.5 | -130.3 | -62.1 | 58014 | 0.29 | ran, exit code 0 |
| tran_tol_h2 | ss_hot | 11.794 | +0.019 | 3.27 | +0.00 | 294.0 | +0.0 | -90.0 | 0.0003 | -181.8 | -130.2 | -62.1 | 110030 | 0.36 | ran, exit code 0 |
| tran_tol_h4 | ss_hot | 11.841 | +0.067 | 5.31 | +2.04 | 294.0 | +0.0 | -86.2 | 0.0005 | -173.6 | -130.2 | -62.1 | 220026 | 0.77 | ran, exit code 0 |
| tran_ci | tt | 15.916 | - | 8.98 | - | 236.1 | - | -88.3 | 0.0003 | -133.7 | -135.3 | -67.1 | 58098 | 0.22 | ran, exit code 0 |
| tran_def | tt | 15.916 | +0.000 | 9.39 | +0.41 | 236.1 | +0.0 | -88.0 | 0.0003 | -134.1 | -135.3 | -67.0 | 55029 | 0.20 | ran, exit code 0 |
| tran_h2 | tt | 15.942 | +0.026 | 12.24 | +3.27 | 236.1 | +0.0 | -85.5 | 0.0004 | -193.6 | -135.3 | -67.0 | 110027 | 0.51 | ran, exit code 0 |
| tran_h4 | tt | 16.027 | +0.111 | 20.41 | +11.43 | 236.1 | +0.0 | -83.5 | 0.0007 | -176.4 | -135.3 | -67.1 | 220026 | 0.77 | ran, exit code 0 |
| tran_gear | tt | 15.814 | -0.102 | 8.16 | -0.82 | 236.1 | +0.0 | -88.6 | 0.0003 | -124.2 | -135.6 | -67.1 | 55029 | 0.21 | ran, exit code 0 |
| tran_tol | tt | 15.916 | +0.000 | 8.98 | +0.00 | 236.1 | +0.0 | -88.3 | 0.0003 | -133.7 | -135.3 | -67.1 | 58098 | 0.25 | ran, exit code 0 |
| tran_tol_h2 | tt | 15.922 | +0.006 | 9.39 | +0.41 | 236.1 | +0.0 | -88.4 | 0.0003 | -193.6 | -135.3 | -67.1 | 110052 | 0.37 | ran, exit code 0 |
| tran_tol_h4 | tt | 15.966 | +0.049 | 14.69 | +5.71 | 236.1 | +0.0 | -85.6 | 0.0005 | -176.3 | -135.3 | -67.1 | 220026 | 0.83 | ran, exit code 0 |

## Choice of the CI setting

The converged figure at each corner is the run at the finest step with the tightest tolerances that gave it (the first of comp_tol5_h8, comp_tol_h8, comp_tol_h4 for comp, tran_tol_h4 for tran); for comp the effect of holding each drive step 60 ns at reltol 1e-4 (comp_tol_hold minus comp_tol) is added. A setting may serve CI when the compression row's figure (comp_db at ss_hot) lies within 0.05 dB of it and its reltol is 1e-4 or tighter: at ngspice's default 1e-3 the figures scatter with the step (comp_def, comp_h2 and comp_h4 above), so agreement there is chance. CI minutes: about 13.5 minutes today on 8 cores, with comp run 18 times at 0.82 s/ns and tran 8 times at 0.29 s/ns (rates measured on the CI tree at its settings then, comp_def and tran_def); a variant's rate is that one times its cost per simulated ns over that setting's (the mean over both corners), taken once from the measured s/ns, which the machine's load also moves, and once from the time points per ns, which the load does not move but which miss the cost of each point; the larger counts. Its CPU time is spread over the cores. The bound is 30 minutes.

### comp

| variant | setting as run | comp_db ss_hot, against converged | comp_db tt, against converged | CI minutes added (s/ns) | CI minutes added (time points) | serves (0.05 dB at ss_hot) |
|---|---|---|---|---|---|---|
| converged, ss_hot | comp_tol5_h8 + (comp_tol_hold - comp_tol) | 0.661 |  | | | |
| converged, tt | comp_tol5_h8 + (comp_tol_hold - comp_tol) |  | 0.388 | | | |
| comp_ci | step 4 ps, reltol 1e-4, trtol 1, trap, drive steps 24.49 ns | 0.765 (+0.104) | 0.531 (+0.143) | +6.6 | +7.5 | no |
| comp_def | step 4 ps, reltol 1e-3, trtol 7, trap, drive steps 12.24 ns | 0.708 (+0.047) | 0.409 (+0.020) | +0.0 | +0.0 | no: reltol above 1e-4, where the figure scatters with the step |
| comp_h2 | step 2 ps, reltol 1e-3, trtol 7, trap, drive steps 12.24 ns | 0.516 (-0.145) | 0.303 (-0.085) | +5.1 | +7.5 | no |
| comp_h4 | step 1 ps, reltol 1e-3, trtol 7, trap, drive steps 12.24 ns | 0.573 (-0.088) | 0.347 (-0.041) | +14.6 | +22.6 | no |
| comp_gear | step 4 ps, reltol 1e-3, trtol 7, gear, drive steps 12.24 ns | 0.680 (+0.019) | 0.476 (+0.087) | +0.4 | +0.0 | no: reltol above 1e-4, where the figure scatters with the step |
| comp_hold | step 4 ps, reltol 1e-3, trtol 7, trap, drive steps 60 ns | 0.660 (-0.001) | 0.265 (-0.124) | +27.9 | +29.4 | no: reltol above 1e-4, where the figure scatters with the step |
| comp_tol | step 4 ps, reltol 1e-4, trtol 1, trap, drive steps 12.24 ns | 0.815 (+0.154) | 0.587 (+0.199) | -0.6 | +0.0 | no |
| comp_tol5 | step 4 ps, reltol 1e-5, trtol 1, trap, drive steps 12.24 ns | 0.809 (+0.148) | 0.586 (+0.197) | +5.9 | +2.0 | no |
| comp_tol_h2 | step 2 ps, reltol 1e-4, trtol 1, trap, drive steps 12.24 ns | 0.811 (+0.150) | 0.579 (+0.190) | +7.0 | +7.5 | no |
| comp_tol_h4 | step 1 ps, reltol 1e-4, trtol 1, trap, drive steps 12.24 ns | 0.770 (+0.109) | 0.440 (+0.051) | +20.8 | +22.6 | no |
| comp_tol_h8 | step 0.5 ps, reltol 1e-4, trtol 1, trap, drive steps 12.24 ns | 0.688 (+0.027) | 0.462 (+0.074) | +46.3 | +52.7 | yes |
| comp_tol5_h8 | step 0.5 ps, reltol 1e-5, trtol 1, trap, drive steps 12.24 ns | 0.732 (+0.071) | 0.466 (+0.078) | +38.4 | +52.7 | no |
| comp_tol_hold | step 4 ps, reltol 1e-4, trtol 1, trap, drive steps 60 ns | 0.745 (+0.084) | 0.509 (+0.121) | +33.0 | +29.4 | no |
| comp_tol_hold25 | step 4 ps, reltol 1e-4, trtol 1, trap, drive steps 24.49 ns | 0.765 (+0.104) | 0.531 (+0.143) | +5.6 | +7.5 | no |
| comp_tol_hold30 | step 4 ps, reltol 1e-4, trtol 1, trap, drive steps 30.2 ns | 0.757 (+0.096) | 0.522 (+0.134) | +18.1 | +11.0 | no |
| comp_tol_s3_hold30 | step 3 ps, reltol 1e-4, trtol 1, trap, drive steps 30.2 ns | 0.761 (+0.101) | 0.532 (+0.144) | +18.6 | +17.2 | no |
| comp_tol_h2_hold25 | step 2 ps, reltol 1e-4, trtol 1, trap, drive steps 24.49 ns | 0.765 (+0.104) | 0.539 (+0.151) | +16.7 | +22.6 | no |

Step series at the tighter tolerances (comp_tol, comp_tol_h2, comp_tol_h4, comp_tol_h8): ss_hot: 0.815 dB at 4 ps, 0.811 dB at 2 ps, 0.770 dB at 1 ps, 0.688 dB at 0.5 ps; tt: 0.587 dB at 4 ps, 0.579 dB at 2 ps, 0.440 dB at 1 ps, 0.462 dB at 0.5 ps.

### tran

| variant | setting as run | gain_db ss_hot, against converged | gain_db tt, against converged | CI minutes added (s/ns) | CI minutes added (time points) | serves (0.05 dB at ss_hot) |
|---|---|---|---|---|---|---|
| converged, ss_hot | tran_tol_h4 | 11.841 |  | | | |
| converged, tt | tran_tol_h4 |  | 15.966 | | | |
| tran_ci | step 10 ps, reltol 1e-4, trtol 1, trap | 11.775 (-0.067) | 15.916 (-0.049) | +0.1 | +0.1 | no |
| tran_def | step 10 ps, reltol 1e-3, trtol 7, trap | 11.772 (-0.069) | 15.916 (-0.049) | +0.0 | +0.0 | no |
| tran_h2 | step 5 ps, reltol 1e-3, trtol 7, trap | 11.804 (-0.037) | 15.942 (-0.023) | +3.7 | +2.7 | no: reltol above 1e-4, where the figure scatters with the step |
| tran_h4 | step 2.5 ps, reltol 1e-3, trtol 7, trap | 11.869 (+0.028) | 16.027 (+0.062) | +6.7 | +8.0 | no: reltol above 1e-4, where the figure scatters with the step |
| tran_gear | step 10 ps, reltol 1e-3, trtol 7, gear | 11.621 (-0.220) | 15.814 (-0.151) | +0.3 | +0.0 | no |
| tran_tol | step 10 ps, reltol 1e-4, trtol 1, trap | 11.775 (-0.067) | 15.916 (-0.049) | +0.6 | +0.1 | no |
| tran_tol_h2 | step 5 ps, reltol 1e-4, trtol 1, trap | 11.794 (-0.048) | 15.922 (-0.043) | +1.8 | +2.7 | yes |
| tran_tol_h4 | step 2.5 ps, reltol 1e-4, trtol 1, trap | 11.841 (+0.000) | 15.966 (+0.000) | +7.3 | +8.0 | yes |

Step series at the tighter tolerances (tran_tol, tran_tol_h2, tran_tol_h4): ss_hot: 11.775 dB at 10 ps, 11.794 dB at 5 ps, 11.841 dB at 2.5 ps; tt: 15.916 dB at 10 ps, 15.922 dB at 5 ps, 15.966 dB at 2.5 ps.

Settings within 0.05 dB of the converged compression at ss_hot, reltol 1e-4 or tighter, and the CI time each would give (the other bench as today): comp_tol_h8 (66.2 min). None of them fits the CI bound; the committed setting stands instead (Design notes, section 24, gives why).

The committed decks now: benches/comp.sp now runs as variant comp_tol_hold25 (step 4 ps, reltol 1e-4, trtol 1, trap, drive steps 24.49 ns; +7.5 minutes of CI); benches/tran.sp now runs as variant tran_tol (step 10 ps, reltol 1e-4, trtol 1, trap; +0.6 minutes of CI). CI estimate: 21.7 minutes on 8 cores, against the bound of 30.

## Trees

The commit each run was made on (and the files that differed from it):

- 49cc9d66142e, with these files changed or new: Makefile, benches/comp.sp, benches/convergence/convergence.toml, benches/tran.sp, rebanto/convergence.py: comp_tol5_h8@ss_hot, comp_tol5_h8@tt
- a3d036123dc7, with these files changed or new: Makefile, benches/convergence/convergence.toml, rebanto/convergence.py: comp_tol_h8@ss_hot, comp_tol_h8@tt, comp_tol_hold30@ss_hot, comp_tol_hold30@tt
- 2424a79ffc01, with these files changed or new: Makefile, rebanto/convergence.py: comp_tol_h4@ss_hot, comp_tol_h4@tt, comp_tol_hold@ss_hot, comp_tol_hold@tt
- b5b97ad6ec3f, with the convergence generator and configuration uncommitted (committed as d581a78); benches/comp.sp as in b5b97ad6ec3f: comp_h4@ss_hot, comp_h4@tt, comp_hold@ss_hot, comp_hold@tt, comp_h2@ss_hot, comp_h2@tt, comp_tol@ss_hot, comp_tol@tt, comp_gear@ss_hot, comp_gear@tt
- 49cc9d66142e: comp_tol_h2_hold25@ss_hot, comp_tol_h2_hold25@tt, comp_tol_s3_hold30@ss_hot, comp_tol_s3_hold30@tt, comp_tol_hold25@ss_hot, comp_tol_hold25@tt
- 29da47c90390, with these files changed or new: Makefile: tran_tol_h4@ss_hot, tran_tol_h4@tt, tran_h4@ss_hot, tran_h4@tt, comp_tol_h2@ss_hot
- 29da47c90390, with these files changed or new: Makefile, benches/convergence/convergence.toml, rebanto/convergence.py: comp_tol_h2@tt
- 4747c418edb0, with these files changed or new: Makefile, benches/convergence/convergence.toml, rebanto/convergence.py: tran_tol_h2@ss_hot, tran_tol_h2@tt
- a3d036123dc7: tran_h2@ss_hot, tran_h2@tt, comp_tol5@ss_hot, comp_tol5@tt
- b5b97ad6ec3f, with the convergence generator and configuration, benches/tran.sp, rebanto/post.py and rebanto/tone.py uncommitted (committed as b68ac06, d581a78 and 2424a79): tran_tol@ss_hot, tran_tol@tt, tran_gear@ss_hot, tran_gear@tt
- b5b97ad6ec3f, with the convergence generator and configuration uncommitted (committed as d581a78); benches/comp.sp as in b5b97ad6ec3f; run under the name comp_ci, when it was the committed deck: comp_def@ss_hot, comp_def@tt
- b5b97ad6ec3f, with the convergence generator and configuration, benches/tran.sp, rebanto/post.py and rebanto/tone.py uncommitted (committed as b68ac06, d581a78 and 2424a79); run under the name tran_ci, when it was the committed deck: tran_def@ss_hot, tran_def@tt
- d4b48abe0243, with these files changed or new: Makefile, benches/convergence/convergence.toml, rebanto/convergence.py: comp_ci@ss_hot, comp_ci@tt
- 43f20f85ea4d: tran_ci@ss_hot, tran_ci@tt

50 of 50 runs gave their figures.

