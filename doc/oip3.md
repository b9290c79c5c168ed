# Two-tone OIP3: the transistors against the model, every corner

Generated file: made by `make oip3-transistors` (python3 -m rebanto.oip3report) from the run named below; do not edit.

Run: `signoff sim benches/oip3/oip3.toml oip3 --samples 0 -j 4` (build/signoff/oip3.sim.oip3). At each corner the bench oip3 (rebanto.oip3bench) simulates the transistors
(drawn core extracted from its layout, C only; input stage from its schematic; winding inductor form) under
two equal tones at 2.445 and 2.455 GHz (benches/oip3/twotone.sp, -20 then -14 dBm available per tone, each
held 351 ns, a 200 ns window after 150 ns), fits the model at the same corner (rebanto.modelbench: its AC
and sweep runs) and runs the passband model (model/rebanto_model.sv under Verilator) at the same two drives.
Powers are per tone: drive the available power, output the mean of the two tones' output powers, IM3 the
worse product at 2 f1 - f2 or 2 f2 - f1 below that output, OIP3 = P1 + (P1 - P_IM3) / 2 (rebanto.twotone).

| corner | drive | source | output (dBm) | gain (dB) | IM3 (dBc) | OIP3 (dBm) |
|---|---|---|---|---|---|---|
| tt | -20 dBm | transistors | -5.35 | 14.65 | -36.22 | 12.76 |
| tt | -20 dBm | model | -5.37 | 14.63 | -37.07 | 13.16 |
| tt | -20 dBm | model minus transistors | | -0.02 | -0.85 | +0.40 |
| tt | -14 dBm | transistors | 0.30 | 14.30 | -30.20 | 15.40 |
| tt | -14 dBm | model | 0.27 | 14.27 | -30.72 | 15.64 |
| tt | -14 dBm | model minus transistors | | -0.02 | -0.52 | +0.24 |
| ss_hot | -20 dBm | transistors | -9.31 | 10.69 | -41.36 | 11.37 |
| ss_hot | -20 dBm | model | -9.33 | 10.67 | -41.95 | 11.65 |
| ss_hot | -20 dBm | model minus transistors | | -0.02 | -0.59 | +0.28 |
| ss_hot | -14 dBm | transistors | -3.67 | 10.33 | -32.50 | 12.58 |
| ss_hot | -14 dBm | model | -3.69 | 10.31 | -32.76 | 12.69 |
| ss_hot | -14 dBm | model minus transistors | | -0.02 | -0.26 | +0.11 |
| ss_cold | -20 dBm | transistors | -6.64 | 13.36 | -38.58 | 12.65 |
| ss_cold | -20 dBm | model | -6.67 | 13.33 | -40.22 | 13.44 |
| ss_cold | -20 dBm | model minus transistors | | -0.03 | -1.64 | +0.79 |
| ss_cold | -14 dBm | transistors | -0.88 | 13.12 | -32.16 | 15.20 |
| ss_cold | -14 dBm | model | -0.91 | 13.09 | -32.58 | 15.39 |
| ss_cold | -14 dBm | model minus transistors | | -0.02 | -0.42 | +0.19 |
| ff_cold | -20 dBm | transistors | -2.14 | 17.86 | -30.36 | 13.04 |
| ff_cold | -20 dBm | model | -2.18 | 17.82 | -31.75 | 13.69 |
| ff_cold | -20 dBm | model minus transistors | | -0.04 | -1.39 | +0.65 |
| ff_cold | -14 dBm | transistors | 3.28 | 17.28 | -25.76 | 16.16 |
| ff_cold | -14 dBm | model | 3.26 | 17.26 | -26.59 | 16.56 |
| ff_cold | -14 dBm | model minus transistors | | -0.01 | -0.83 | +0.40 |

Corners as run: tt: tt; ss_hot: ss_hot; ss_cold: ss_cold; ff_cold: ff_cold

The record's rows as signoff judged them in this run (benches/oip3/oip3.toml: oip3_agreement, the model within 1 dB of the transistors at -20 dBm per tone at every corner; oip3_transistors, stretch, the transistors' OIP3 at least 12 dBm):

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Model OIP3 against the transistors' two-tone OIP3, -20 dBm available per tone, absolute difference | at most 1 | 0.79192 | dB | ss_cold | 0.27537 | 0.79192 | met on the schematic |
| Output third-order intercept of the transistors, two tones at 2.445 and 2.455 GHz, -20 dBm available each | at least 12 | 11.372 | dBm | ss_hot | 11.372 | 13.043 | missed on the schematic (stretch) |

