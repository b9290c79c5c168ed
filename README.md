# Rebanto

Rebanto is a 2.45 GHz differential power-amplifier driver for SKY130 (1.62 to 1.98 V, -40 to 85 C): 10 dB of
transducer gain between 100 ohm differential ports, made unconditionally stable by resistive loss networks whose
values come from the circuit stability factor K_T at each output device's own ports, with no neutralization.

```
             rebanto_input (schematic)                 rebanto_core (the leaf to be drawn)
           +-----------------------------+    +--------------------------------------------------------+
  inp o----| 2 x 50R, centre to 10 pF    |    | Cc 2p  gp  rebanto_output: 128-finger NMOS pair,       |
  inn o----| Cc, bias from vb_in         |-dp-|---||---+-- common source, class AB, Rb from vg  drp --|-Cout-o outp
           | M1/M2 degenerated pair      |-dn-|---||---+-- (gn)                                drn --|-Cout-o outn
           | M3/M4 cascodes, tail pair   |    |  rebanto_stab: Rg-Cg (100R, 0.2p) at each gate,       |
           | tank supply vtf, CM return  |    |  Rch 84R across each choke, Rs-Cs on vdd; feed 23.5R  |
           +-------^---------------------+    |  rebanto_bias: 4-finger replica, N = 32, drain held   |
                   | vb_tail vb_casc vb_in    |  at vdd_d by a common-gate loop; vgo -> vg (one net)  |<-- iref
                   +--------------------------|  Rlf 200R from each output to lfp / lfn               |
                                              +--------------------------------------------------------+
  off-core, Q 10 at 2.45 GHz (cells/ind_q10.spice): Lt 8.6 nH dp/dn -> vdd_t, Lc 20 nH drp/drn -> vdd_d,
  Llf 68 nH lfp/lfn -> vss; bench: 1 nH supply line, 0.15 nH ground return, 100 uA into iref.
```

## Results

Every figure below is from the schematic (no layout is drawn yet), made by `signoff run signoff/rebanto.toml`
on this tree (the CI run, `make check`); "tt" is 1.8 V, 27 C, typical process. The worst corner is the worst of
the four locked corners (tt, ss_hot 1.62 V 85 C, ss_cold 1.62 V -40 C, ff_cold 1.98 V -40 C); mismatch rows run
ten fixed seeds.

| row | limit | at tt | worst (where) | status | source, run |
|---|---|---|---|---|---|
| function_tt (tran.gain_db) | >= 10 dB | 16.26 dB | - | met | schematic, `signoff run` |
| function (tran.gain_db) | >= 10 dB | 16.26 dB | 12.07 dB (ss_hot) | met | schematic, `signoff run` |
| gain (sp.gt_db) | >= 10 dB | 16.20 dB | 11.85 dB (ss_hot) | met | schematic, `signoff run` |
| flatness, 2.40-2.50 GHz (sp.flat_db) | <= 1 dB | 0.37 dB | 0.67 dB (ss_cold) | met | schematic, `signoff run` |
| return_loss (sp.rl_in_db) | >= 8 dB | 31.5 dB | 21.7 dB (ss_cold) | met | schematic, `signoff run` |
| mu_dm, 10 MHz-20 GHz (sp.mu_dm) | > 1 | 1.3928 | 1.0637 (ff_cold, 2.45 GHz) | met | schematic, `signoff run` |
| mu_cm (sp.mu_cm) | > 1 | 1.3935 | 1.3591 (ff_cold) | met | schematic, `signoff run` |
| kt, output devices (kt.kt_min) | > 1 | 1.712 | 1.204 (ff_cold) | met | schematic, `signoff run` |
| compression at 3 dBm (comp.comp_db) | <= 1 dB | 0.78 dB (printed; row at ss_hot) | 0.75 dB (ss_hot, the row's corner) | met | schematic, `signoff run` |
| supply_power (comp.pdc_mw) | <= 40 mW | 36.1 mW | - (tt row) | met | schematic, `signoff run` |
| iq_tracking, -40 to 85 C (iq.iq_dev_pct) | <= 15 % | 4.28 % | - (tt row) | met | schematic, `signoff run` |
| gain_mismatch | >= 10 dB | - | 15.27 dB (tt, 10 seeds) | met | schematic, `signoff run` |
| mu_dm_mismatch | > 1 | - | 1.3799 (tt, 10 seeds) | met | schematic, `signoff run` |
| mu_cm_mismatch | > 1 | - | 1.3805 (tt, 10 seeds) | met | schematic, `signoff run` |
| iq_tracking_mismatch | <= 15 % | - | 7.16 % (tt, 10 seeds) | met | schematic, `signoff run` |
| compression_mismatch | <= 1 dB | - | 0.80 dB (ss_hot, 10 seeds) | met | schematic, `signoff run` |
| model_agreement (model.gain_err_db) | <= 0.5 dB | - | - | pending: the model is not built | - |
| band_1db, 2.30-2.60 GHz (stretch) | <= 1 dB | 1.69 dB | 2.24 dB (ss_cold) | missed (stretch, gates nothing) | schematic, `signoff run` |
| oip3 (stretch, model) | >= 12 dBm | - | - | not measured: the model is not built | - |
| drain_peak (own row, comp.vds_max_v) | <= 1.98 V | 1.68 V | 1.85 V (ff_cold) | met | schematic, `signoff run` |
| gate_drain_peak (own row, comp.vgd_max_v) | <= 1.98 V | 1.15 V | 1.28 V (ff_cold) | met | schematic, `signoff run` |
| bias_loop_pm (own row, loop.pm_deg) | >= 45 deg | 86.7 deg | 68.8 deg (ff_cold) | met | schematic, `signoff run` |

Other figures at tt from the same run: K_T of the input device 42.3 and of its cascode 5.64; least common-mode
input resistance 24.4 ohm; interstage compression 0.16 dB at 3 dBm; output P1dB 5.6 dBm; idle supply power
21.9 mW; Iq 7.85 mA (both sides), Iq / (N I_rep) 0.94 to 1.02 from -40 to 85 C (I_rep at its nominal 125 uA);
bias loop 63.6 MHz unity gain, 55.5 dB at 1 kHz; tran residual -87 dBc. What is not built yet stands in `signoff/pending` (CI prints it).
Plots of the sp bench: `doc/sp_tt.png`, `doc/sp_ss_hot.png`, `doc/sp_ff_cold.png` (`make plots`).

The tran bench also kicks the p input through its 50 ohm source resistor in the tone-off window (20 mV, 1 ns, V1)
and refuses the gain figure unless both the differential and the common-mode output ring down by 20 dB or more
between two 5 ns windows after the kick. Ring-down from `signoff sim signoff/rebanto.toml tran --corner C
--samples 0` on the schematic: differential -127.5 dB and common mode -80.4 dB at tt, -135.4 dB and -68.6 dB at
ff_cold. The review table with every finding is `doc/design_review.rst`; the crossing runs outside CI (other
pairings of process, supply, temperature and passives; comp 6 dB past 3 dBm output) are in `doc/crossings.md`,
written by `make crossings`.

## Use

Two commands; each installs what it needs (the Python packages in `requirements.txt`) on a fresh machine:

    make sim      # every bench at the typical corner, then the results table
    make check    # the tests, then the whole sign-off run and the pending list (what CI runs, via .ci/run)

Outside CI, `make crossings` runs the crossing corners (benches/crossings/crossings.toml, one `signoff sim` a bench
and corner, about a minute) and writes doc/crossings.md from them.

The project needs these tools on PATH: ngspice 45, Python 3 with pip, make, and `signoff`, the sign-off command,
which judges every row at every corner. Its last line decides: only `SIGNOFF PASS` is signed off; `SIGNOFF OPEN`
means that everything that failed is on the pending list; `SIGNOFF FAIL` fails CI.

## Layout of the repository

    cells/     one block a file: rebanto_input, rebanto_output, rebanto_stab, rebanto_bias, rebanto_core,
               ind_q10 (Q-10 inductor, series- and shunt-loss forms), rebanto (top level: wiring and inductors)
    benches/   plain ngspice decks: sp, kt, comp, iq, tran, loop, and the shared fixture; crossings/ holds the
               crossing configuration and the comp crossing bench (outside CI)
    rebanto/   the measurement package (mixed-mode S-parameters, Mu, K_T, tone fits, compression, Iq, the
               crossing table)
    tests/     pytest for the measurements; tests/cases (written here), tests/faults (planted faults)
    signoff/   rebanto.toml, the locked limits copy, pending
    doc/       review table (design_review.rst), design notes, crossing table (crossings.md, generated), plots

The decks print `name = value`; a post step (`python3 -m rebanto.post BENCH`) reads what each deck wrote and
prints the rest. A measurement that cannot be made exits non-zero, so its row fails rather than reads as met.
