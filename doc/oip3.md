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
| tt | -20 dBm | model | -5.38 | 14.62 | -37.23 | 13.24 |
| tt | -20 dBm | model minus transistors | | -0.03 | -1.01 | +0.48 |
| tt | -14 dBm | transistors | 0.30 | 14.30 | -30.20 | 15.40 |
| tt | -14 dBm | model | 0.27 | 14.27 | -31.00 | 15.77 |
| tt | -14 dBm | model minus transistors | | -0.03 | -0.79 | +0.37 |
| ss_hot | -20 dBm | transistors | -9.31 | 10.69 | -41.36 | 11.37 |
| ss_hot | -20 dBm | model | -9.33 | 10.67 | -42.04 | 11.69 |
| ss_hot | -20 dBm | model minus transistors | | -0.02 | -0.68 | +0.32 |
| ss_hot | -14 dBm | transistors | -3.67 | 10.33 | -32.50 | 12.58 |
| ss_hot | -14 dBm | model | -3.69 | 10.31 | -32.86 | 12.74 |
| ss_hot | -14 dBm | model minus transistors | | -0.03 | -0.36 | +0.16 |
| ss_cold | -20 dBm | transistors | -6.64 | 13.36 | -38.58 | 12.65 |
| ss_cold | -20 dBm | model | -6.67 | 13.33 | -40.52 | 13.59 |
| ss_cold | -20 dBm | model minus transistors | | -0.03 | -1.94 | +0.94 |
| ss_cold | -14 dBm | transistors | -0.88 | 13.12 | -32.16 | 15.20 |
| ss_cold | -14 dBm | model | -0.91 | 13.09 | -33.01 | 15.59 |
| ss_cold | -14 dBm | model minus transistors | | -0.03 | -0.85 | +0.40 |
| ff_cold | -20 dBm | transistors | -2.14 | 17.86 | -30.36 | 13.04 |
| ff_cold | -20 dBm | model | -2.18 | 17.82 | -31.95 | 13.79 |
| ff_cold | -20 dBm | model minus transistors | | -0.04 | -1.58 | +0.75 |
| ff_cold | -14 dBm | transistors | 3.28 | 17.28 | -25.76 | 16.16 |
| ff_cold | -14 dBm | model | 3.25 | 17.25 | -26.97 | 16.74 |
| ff_cold | -14 dBm | model minus transistors | | -0.02 | -1.21 | +0.58 |

Corners as run: tt: tt; ss_hot: ss_hot; ss_cold: ss_cold; ff_cold: ff_cold

The record's rows as signoff judged them in this run (benches/oip3/oip3.toml: oip3_agreement, the model within 1 dB of the transistors at -20 dBm per tone at every corner; oip3_transistors, stretch, the transistors' OIP3 at least 12 dBm):

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Model OIP3 against the transistors' two-tone OIP3, -20 dBm available per tone, absolute difference | at most 1 | 0.93967 | dB | ss_cold | 0.31897 | 0.93967 | met on the schematic |
| Output third-order intercept of the transistors, two tones at 2.445 and 2.455 GHz, -20 dBm available each | at least 12 | 11.372 | dBm | ss_hot | 11.372 | 13.043 | missed on the schematic (stretch) |

