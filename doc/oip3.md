# Two-tone OIP3: the transistors against the model

Generated file: made by `make oip3-transistors` (python3 -m rebanto.oip3report) from the two runs named below; do not edit.

Two equal tones at 2.445 and 2.455 GHz, 100 ohm differential source and load, typical corner. Powers are
per tone: drive is the available power, output the mean of the two tones' output powers, IM3 the worse of
the products at 2 f1 - f2 and 2 f2 - f1 below that output, OIP3 = P1 + (P1 - P_IM3) / 2 (rebanto.twotone).

| source | drive (dBm) | output (dBm) | gain (dB) | IM3 (dBc) | IM3 low / high (dBm) | OIP3 (dBm) |
|---|---|---|---|---|---|---|
| transistors, extracted core | -20.00 | -4.17 | 15.83 | -32.63 | -36.80 / -36.96 | 12.14 |
| transistors, extracted core | -14.00 | 1.39 | 15.39 | -26.91 | -25.53 / -25.61 | 14.84 |
| model | -20.00 | -4.25 | 15.75 | -42.80 | - | 17.15 |
| model minus transistors, at -20 dBm | | | | -10.17 | | +5.01 |

IM3 slope of the transistors from -20 to -14 dBm: 1.88 dB per dB of drive (3 for a third-order product alone).

- transistors (extracted core, input stage from its schematic): `signoff sim benches/oip3/oip3.toml twotone --corner tt --samples 0` (build/signoff/oip3.sim.twotone/spec/twotone/tt, run at tt, 1.8 V, 27 C); the deck, benches/oip3/twotone.sp, states in its header how its figures move with the largest time step
- model: `signoff sim signoff/rebanto.toml model --corner tt --samples 0` (build/signoff/rebanto.sim.model/spec/model/tt, tt)
