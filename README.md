# Rebanto

Rebanto is a 2.45 GHz differential power-amplifier driver for SKY130 (1.62 to 1.98 V, -40 to 85 C): 10 dB of
transducer gain between 100 ohm differential ports, made unconditionally stable by resistive loss networks whose
values come from the circuit stability factor K_T at each output device's own ports, with no neutralization.

```
             rebanto_input (schematic)              rebanto_core (DRAWN: layout/core.py, 229 x 185 um, extracted C only)
           +-----------------------------+    +--------------------------------------------------------+
  inp o----| 2 x 50R, centre to 9.1 pF   |    | Cc 1.8p gp rebanto_output: 4 rows x 32 fingers a side, |
  inn o----| Cc, bias from vb_in         |-dp-|---||---+-- common source, class AB, Rb from vg  drp --|-Cout-o outp
           | M1/M2 40-finger pair, 25R   |-dn-|---||---+-- (gn)                                drn --|-Cout-o outn
           | M3/M4 cascodes, tail pair   |    |  rebanto_stab: Rg-Cg (50R, 0.2p) at each gate,        |
           | tank loss 3.95k dp-dn       |    |  Rch 73R across each choke, Rs-Cs on vdd; feed 23.5R  |
           | tank supply vtf, CM return  |    |  rebanto_bias: 4-finger replica (dummies each side),  |
           +-------^---------------------+    |  N = 32, drain held at vdd_d by a common-gate loop;   |<-- iref
                   | vb_tail vb_casc vb_in    |  vgo -> vg (one net); Rlf 200R outputs to lfp / lfn   |
                   +--------------------------|  MIMs as 30 um units                                  |
                                              +--------------------------------------------------------+
  off-core, Q 10 at 2.45 GHz (cells/ind_q10.spice): Lt 7.5 nH dp/dn -> vdd_t, Lc 14 nH drp/drn -> vdd_d (both
  retuned after extraction), Llf 68 nH lfp/lfn -> vss; bench: 1 nH supply line, 0.15 nH ground return plus the
  drawn core's source return (0.05 nH, which extraction cannot show), 100 uA into iref.
```

## Results

Three sign-off configurations, all run by CI (`make check`):

- `signoff/rebanto.toml`: every row of the specification on the whole driver with **the drawn core extracted**
  from its layout (C only) and the input stage, which is not drawn, from its schematic. This is the "extracted"
  column below (signoff's own table says "on the schematic" for these rows because the input stage stays
  schematic; the core's netlist in each run is the extracted one). It also holds the model bench (model),
  which fits the behavioural model at each corner and judges model_agreement and oip3 on it, and the planted
  fault that moves a model figure. Ends SIGNOFF PASS (`--release` too).
- `signoff/rebanto_schematic.toml`: the rows the specification states on the schematic (mu_dm, mu_cm, kt,
  iq_tracking, supply_power), both cells from cells/ with their estimated wire loads; with the planted
  stabilization fault. Ends SIGNOFF PASS.
- `signoff/rebanto_core.toml` (kind analog): the drawn core alone: DRC (Magic and KLayout), LVS (netgen),
  extraction, iq_tracking_core on the extracted core, and the planted layout fault. Ends SIGNOFF PASS.

Extracted figures: `signoff run signoff/rebanto.toml` (the CI run) on this tree. Schematic figures:
`signoff sim signoff/rebanto_schematic.toml sp kt comp iq tran loop --corner tt,ss_hot,ss_cold,ff_cold
--samples 0` on this tree (cells/ with the wire loads, which after drawing carry the extracted gate and drain
capacitance of the core); no mismatch samples on the schematic. "tt" is 1.8 V, 27 C, typical process; the worst is
over the four locked corners (tt, ss_hot 1.62 V 85 C, ss_cold 1.62 V -40 C, ff_cold 1.98 V -40 C); mismatch rows
run ten fixed seeds. Shift: extracted minus schematic at the worst corner.

| row | limit | schematic: tt / worst (where) | extracted: tt / worst (where) | shift | status (extracted) |
|---|---|---|---|---|---|
| function_tt (tran.gain_db) | >= 10 dB | 16.00 dB | 15.92 dB | -0.09 dB | met |
| function (tran.gain_db) | >= 10 dB | 16.00 / 12.04 dB (ss_hot) | 15.92 / 11.77 dB (ss_hot) | -0.26 dB | met |
| gain (sp.gt_db) | >= 10 dB | 16.01 / 11.89 dB (ss_hot) | 15.90 / 11.60 dB (ss_hot) | -0.29 dB | met |
| flatness, 2.40-2.50 GHz (sp.flat_db) | <= 1 dB | 0.36 / 0.53 dB (ff_cold) | 0.20 / 0.44 dB (ss_cold) | -0.09 dB | met |
| return_loss (sp.rl_in_db) | >= 8 dB | 25.9 / 20.7 dB (ss_cold) | 25.9 / 20.7 dB (ss_cold) | 0.0 dB | met |
| mu_dm, 10 MHz-20 GHz (sp.mu_dm) | > 1 | 1.3908 / 1.3568 (ff_cold) | 1.3908 / 1.3569 (ff_cold, 10 MHz) | +0.0001 | met |
| mu_cm (sp.mu_cm) | > 1 | 1.3911 / 1.3570 (ff_cold) | 1.3912 / 1.3571 (ff_cold, 10 MHz) | +0.0001 | met |
| kt, output devices (kt.kt_min) | > 1 | 1.983 / 1.366 (ff_cold) | 1.995 / 1.368 (ff_cold, 20 GHz) | +0.002 | met |
| compression at 3 dBm (comp.comp_db, row at ss_hot) | <= 1 dB | 0.77 dB (ss_hot) | 0.71 dB (ss_hot) | -0.06 dB | met |
| supply_power (comp.pdc_mw, tt) | <= 40 mW | 37.7 mW | 38.0 mW | +0.4 mW | met |
| iq_tracking, -40 to 85 C (iq.iq_dev_pct, tt) | <= 15 % | 4.29 % | 4.29 % | 0.00 | met |
| gain_mismatch | >= 10 dB | not run | 14.70 dB (tt, 10 seeds) | - | met |
| mu_dm_mismatch | > 1 | not run | 1.3808 (tt, 10 seeds) | - | met |
| mu_cm_mismatch | > 1 | not run | 1.3812 (tt, 10 seeds) | - | met |
| iq_tracking_mismatch | <= 15 % | not run | 7.54 % (tt, 10 seeds) | - | met |
| compression_mismatch | <= 1 dB | not run | 0.90 dB (ss_hot, 10 seeds) | - | met |
| model_agreement (model.gain_err_db; model against the extracted transistors) | <= 0.5 dB | - | 0.04 / 0.22 dB (ss_hot) | - | met (model) |
| band_1db, 2.30-2.60 GHz (stretch) | <= 1 dB | 1.69 / 2.10 dB (ff_cold) | 1.27 / 1.70 dB (ff_cold) | -0.41 dB | missed (stretch, gates nothing) |
| oip3 (stretch; the model fitted to the extracted transistors) | >= 12 dBm | - | 17.15 / 14.16 dBm (ss_hot) | - | met (model); the transistors' two-tone OIP3 at tt is 12.14 dBm, 5.0 dB lower (`make oip3-transistors`, doc/oip3.md) |
| drain_peak (own row, comp.vds_max_v) | <= 1.98 V | 1.69 / 1.84 V (ff_cold) | 1.69 / 1.84 V (ff_cold) | -0.002 V | met |
| gate_drain_peak (own row, comp.vgd_max_v) | <= 1.98 V | 1.13 / 1.25 V (ff_cold) | 1.12 / 1.25 V (ff_cold) | -0.001 V | met |
| bias_loop_pm (own row, loop.pm_deg) | >= 45 deg | 85.2 / 67.3 deg (ff_cold) | 86.5 / 71.4 deg (ff_cold) | +4.1 deg | met |
| iq_tracking_core (rebanto_core.toml) | <= 15 % | - | 4.30 % (tt) | - | met |

The schematic column is close to the extracted one because the core's wire-load estimates were set to its
extracted gate and drain capacitance after drawing (design notes 20). Before drawing, with the estimates of the
layout allowances alone (10 fF gate to drain, MIM bottom plates, 8 and 10 fF of bus), the first extracted run
lost 1.2 dB of gain at ss_hot against that schematic (12.10 to 10.89 dB) and flatness rose to about 0.64 dB: the
drawn gate and drain wiring to substrate (51.6 and 78 fF a side) had moved both resonances down, and the tank
(8.2 to 7.5 nH) and chokes (18 to 14 nH) were retuned. The design targets of the layout step, Mu >= 1.1, K_T >= 1.2
at every corner and gain >= 11.5 dB at ss_hot, hold extracted (1.357, 1.368, 11.60 dB).

Other figures at tt, extracted core, same CI run: K_T of the input device 28.7 and of its cascode 6.20; least
common-mode input resistance 24.1 ohm; mu_dm and mu_cm over 0.5-20 GHz 1.498 and 1.473; interstage compression
0.15 dB at 3 dBm; output P1dB 7.0 dBm; idle supply power 22.0 mW; Iq 7.89 mA (both sides), Iq / (N I_rep) 0.944
to 1.023 from -40 to 85 C (I_rep at its nominal 125 uA); bias loop 60.8 MHz unity gain, 55.4 dB at 1 kHz; tran
residual -88 dBc, kick ring-down (V1) -135 dB differential and -67 dB common mode. The drawn core alone
(`signoff run signoff/rebanto_core.toml`): 42,365 um^2, 79 devices and 19 ports matched by LVS; 9.48 fF extracted
from each output gate to its drain (`make coupling`, in CI: cgd_p_ff and cgd_n_ff; the allowance was 10 fF). What
is unmet stands in `signoff/pending` (CI prints it): only the stretch row band_1db. Plots: `doc/sp_tt.png`, `doc/sp_ss_hot.png`, `doc/sp_ff_cold.png` (GT and Mu of the sp bench on
the extracted core, `make plots`) and `doc/layout.png` (`make layout-png`). After a sign-off run of the three
configurations, `make datasheet` draws `doc/plots/` (gt_mu, pout_gain, iq_temp, model_vs_transistors) from the run
folders of `signoff run signoff/rebanto.toml` and regenerates the table of rows in `doc/datasheet.md`.

## The model and the datasheet

`model/rebanto_model.sv` is the behavioural model that transmitter simulations include: a timed real-number
SystemVerilog model (source EMF in, voltage across the 100 ohm load out; an odd quintic AM-AM law held past its
extremum or its fitted range, a second-order band-pass about its fitted centre, a group delay), run under
Verilator. The model bench (`python3 -m rebanto.modelbench`, bench model in signoff/rebanto.toml) simulates the
whole driver at each corner (AC gain in both inductor forms, and a 16-step transient power sweep at 2.45 GHz),
fits the parameters (`rebanto/fit.py`), builds and runs the model, and prints gain_err_db (the model's gain
against the transistors' AC transducer gain, the gain row's figure) and oip3_dbm (two tones of -20 dBm each on
the model). CI run (`signoff run signoff/rebanto.toml`, extracted core; `signoff run --release` on this tree also passed): gain_err_db 0.039 dB at tt and at most 0.215 dB (ss_hot); oip3_dbm
17.15 dBm at tt and at least 14.16 dBm (ss_hot). The planted fault `ind_shunt_loss_slip` (an extra zero in the
shunt-loss inductor form's resistor) separates the transient law from the AC gain by about 4 dB and is caught
by model_agreement. `make oip3-transistors` (outside CI) runs a two-tone transient on the extracted transistors
at tt and compares its OIP3 with the model's (doc/oip3.md): 12.14 dBm on the transistors against 17.15 dBm on the
model, whose lack of envelope memory makes it optimistic in intermodulation (design notes 23). `doc/datasheet.md` is the datasheet: pins,
conditions, the table of every row with its source and run, power-up, area, how to use the model, plots; its
tables and `doc/plots/` are regenerated by `make datasheet` after a sign-off run.

The tran bench also kicks the p input through its 50 ohm source resistor in the tone-off window (20 mV, 1 ns, V1)
and refuses the gain figure unless both the differential and the common-mode output ring down by 20 dB or more
between two 5 ns windows after the kick. The review table with every finding is `doc/design_review.rst`; the
crossing runs outside CI (other pairings of process, supply, temperature and passives; comp 6 dB past 3 dBm
output), on the extracted core, are in `doc/crossings.md`, written by `make crossings`.

## Use

Two commands; each installs what it needs (the Python packages in `requirements.txt`) on a fresh machine:

    make sim      # the layout, then every bench at the typical corner (extracted core; the model bench too),
                  # then the results table
    make check    # the tests, the layout, then the three sign-off runs and the pending list (CI, via .ci/run)

Outside CI, `make crossings` runs the crossing corners (benches/crossings/crossings.toml, one `signoff sim` a bench
and corner, about six minutes on 8 cores with the extracted core) and writes doc/crossings.md from them.
`make oip3-transistors` (outside CI) runs the two-tone bench (benches/oip3/oip3.toml, two equal tones at 2.445 and
2.455 GHz, -20 and -14 dBm available each, extracted core, tt), then the model bench at tt, and writes doc/oip3.md
with both OIP3 figures and their difference; it fails until the model bench exists.

The project needs these tools on PATH: ngspice 45, Magic (the kit's device generators draw the layout's devices),
Verilator 5 (the model), Python 3 with pip, a Python with the klayout module (`$PYTHON_EXE`, default python3), make, and `signoff`, the
sign-off command,
which judges every row at every corner. Its last line decides: only `SIGNOFF PASS` is signed off; `SIGNOFF OPEN`
means that everything that failed is on the pending list; `SIGNOFF FAIL` fails CI.

## Layout of the repository

    cells/     one block a file: rebanto_input, rebanto_output, rebanto_stab, rebanto_bias, rebanto_core,
               ind_q10 (Q-10 inductor, series- and shunt-loss forms), rebanto (top level: wiring and inductors)
    benches/   plain ngspice decks: sp, kt, comp, iq, tran, loop, and the shared fixture; model/ holds the two
               decks the model bench runs (ac, sweep); crossings/ holds the crossing configuration and the comp
               crossing bench, oip3/ the transistors' two-tone run (both outside CI)
    model/     rebanto_model.sv (the behavioural model) and rebanto_tb.sv (its harness), for Verilator
    rebanto/   the measurement package (mixed-mode S-parameters, Mu, K_T, tone fits, compression, Iq, two-tone
               intercept, the crossing table), the model's fit (fit), its bench (modelbench) and runner (model),
               the datasheet's plots and tables (plots, datasheet)
    tests/     pytest for the measurements; tests/cases (written here), tests/faults (planted faults)
    layout/    core.py: the drawn core (klayout.db, placing cells from the kit's Magic device generators)
    signoff/   rebanto.toml, rebanto_schematic.toml, rebanto_core.toml, their locked limits copies, pending
    doc/       review table (design_review.rst), design notes, crossing table (crossings.md, generated), plots,
               datasheet.md (its table of rows generated by make datasheet), plots/ (make datasheet),
               layout.png

The decks print `name = value`; a post step (`python3 -m rebanto.post BENCH`) reads what each deck wrote and
prints the rest. A measurement that cannot be made exits non-zero, so its row fails rather than reads as met.
