# Rebanto: 2.45 GHz differential PA driver on SKY130, datasheet

Rebanto drives a power amplifier at 2.45 GHz: 10 dB or more of transducer gain between 100 ohm differential
ports, on SKY130 (nfet_01v8, pfet_01v8, res_high_po, cap_mim_m3_1), 1.62 to 1.98 V, -40 to 85 C. It is
unconditionally stable (Mu > 1 in both modes, 10 MHz to 20 GHz) by resistive networks sized from the circuit
stability factor K_T at each output device, with no neutralization. Its output stage (class AB) and its
stabilization and replica bias are drawn (layout/core.py); the input stage is a schematic block.

Sources. Every figure below names its run and its source: **extracted** (the drawn core from its layout, C only,
with the input stage from its schematic), **schematic** (both blocks from cells/ with estimated wire loads) or
**model** (model/rebanto_model.sv under Verilator, its parameters fitted at the same corner). Unless said
otherwise the runs are the three of CI (`make check`: `signoff run signoff/rebanto.toml`, `signoff run
signoff/rebanto_schematic.toml`, `signoff run signoff/rebanto_core.toml`) on this tree in a clean clone, each of
which ended `SIGNOFF PASS`; the table of rows, the model's table and the plots were generated from their run
folders by `make datasheet`. `signoff run --release` on each configuration of this tree, in the same clone after CI,
also ended `SIGNOFF PASS` (as it did once before the model's fitted-range hold was added, design notes 22).
Corners: tt (1.8 V, 27 C, typical), ss_hot (ss, 1.62 V, 85 C, low R, high C), ss_cold (ss, 1.62 V, -40 C, low R,
high C), ff_cold (ff, 1.98 V, -40 C, high R, low C); mismatch rows run ten fixed seeds.

## Block diagram

```
        rebanto_input (schematic)                 rebanto_core (drawn, 229 x 185 um)
      +---------------------------+     +-----------------------------------------------+
 inp -| 2 x 50 ohm termination    |     | Cc -> output pair (4 x 32 fingers a side),     |- outp (via Cout)
 inn -| AC-coupled degenerated    |-dp--|       class AB, common source                  |- outn (via Cout)
      | pair, cascodes, tails,    |-dn--| Rg-Cg at each gate, Rch across each choke,     |
      | tank loss, tank supply    |     | supply RC, LF loss returns (lfp, lfn)          |
      +------------^--------------+     | replica bias (N = 32), loop from vgo to vg     |- iref
                   | vb_tail vb_casc vb_in (from the core's bias)                         |
                                        +-----------------------------------------------+
 off-core inductors, Q 10 at 2.45 GHz: Lt 7.5 nH dp, dn -> vdd_t; Lc 14 nH drp, drn -> vdd_d; Llf 68 nH lfp, lfn -> vss
```

## Pins

| pin | direction | what it is | range |
|---|---|---|---|
| inp, inn | in | RF input, 100 ohm differential (2 x 50 ohm to an AC-grounded centre tap); DC-blocked inside | -25 to -2 dBm available in the benches |
| outp, outn | out | RF output into 100 ohm differential, AC-coupled (Cout) | up to about 7 dBm (P1dB at tt) |
| vdd | supply | 1.62 to 1.98 V; benches feed it through 1 nH (Q 10) | |
| vss | ground | returned through 0.15 nH plus 0.05 nH of drawn source return in the benches | |
| iref | in | reference current 100 uA into the pin (from a mirror output, 1 Mohm, 1 pF in the benches) | untrimmed |
| dp, dn | inductor | interstage tank nodes: 7.5 nH each to vdd_t | |
| vdd_t | inductor | tank return (inside: 20 ohm + 9.1 pF filter from vdd, 34 ohm to the inductors) | |
| drp, drn | inductor | output drains: 14 nH chokes each to vdd_d | |
| vdd_d | inductor | choke supply (inside: 23.5 ohm feed from vdd with its RC) | |
| lfp, lfn | inductor | low-frequency output loss returns: 68 nH each to vss | |

## Operating conditions

| condition | min | typical | max |
|---|---|---|---|
| supply vdd | 1.62 V | 1.8 V | 1.98 V |
| junction temperature | -40 C | 27 C | 85 C |
| process | ss | tt | ff (sf, fs in the crossing runs, doc/crossings.md) |
| source and load | 100 ohm differential | | |
| reference current | | 100 uA | |
| off-core inductors | Q 10 at 2.45 GHz, as listed in Pins; both loss forms (series, shunt) are simulated and the worse kept | | |

## Off-core inductors

Application table: what each off-core inductor must be. Value and tolerance are the part's inductance at low
frequency (as 0402 wire-wound chip parts state it, at 100 or 250 MHz); the least self-resonance is the lowest a
part may have. The benches model each part three ways (cells/ind_q10.spice: series loss, shunt loss, shunt loss
with the winding capacitance of a part at its least self-resonance) and keep the worst figure; a part whose
self-resonance lies anywhere above the least is bracketed by them. Sources of the self-resonances: the SRF min
columns of the Delta Electronics wire-wound chip inductor 0402HM and 0402HR series tables (Range of Application)
and of the Coilcraft 0402CS Series (1005) table.

| inductor | pins | value | tolerance | least Q at 2.45 GHz | least self-resonance | DC current (each) |
|---|---|---|---|---|---|---|
| Lt, interstage tank (2) | dp, dn -> vdd_t | 6.8 nH | +-2 % | 10 | 6.0 GHz | about 2 mA (estimate: the idle supply current, 12.2 mA, less Iq 7.89 mA, the reference and the bias block, iq bench at tt) |
| Lc, drain chokes (2) | drp, drn -> vdd_d | 14 nH | +-5 % | 10 | 3.2 GHz | 3.9 mA idle (Iq 7.89 mA both sides, iq bench at tt); about 9 mA at 3 dBm output (estimate: the comp bench's supply current at 3 dBm, 20.9 mA at tt and 21.6 mA at ss_hot on the extracted core, less the idle current of the input stage and bias) |
| Llf, low-frequency returns (2) | lfp, lfn -> vss | 68 nH | +-5 % | 10 | 1.6 GHz | none (Rlf returns the AC-coupled outputs) |

The tank is the part that matters: its winding capacitance adds to the ~0.56 pF at dp and dn, and parts that
self-resonate at 4.8 GHz (the least of another 0402 series of these values) move the band too far for the gain
row at ss_hot (design notes 24). Every run uses Q 10 at 2.45 GHz; parts of higher Q (the series above state 25
or more at 250 MHz) lose less and were not run, so how they move Mu and K_T is not shown. With every
inductor at its tolerance limit, both signs, at ss_hot and ff_cold, sp and kt meet their rows on the extracted
core (single runs of the crossing corners ss_hot_lhi, ss_hot_llo, ff_cold_lhi and ff_cold_llo; least gain
10.24 dB, design notes 24); `make crossings` runs them with comp and writes doc/crossings.md. The kit's own
spiral (2 x 4.96 nH with 205 fF across its windings) would self-resonate at about 5.1, 2.5 and 0.5 GHz at these
three values: the chokes and returns cannot be spirals of that kind.

## Rows of the specification

<!-- BEGIN rows: generated by make datasheet from the sign-off run folders; do not edit -->
| row | what it is | limit | typical (tt) | worst (where) | source | status | run |
|---|---|---|---|---|---|---|---|
| function_tt | Whole driver amplifies a 2.45 GHz tone after power-up, typical corner | at least 10 dB | 15.916 dB | 15.916 dB (tt) | extracted rebanto_core; schematic rebanto_input | met | signoff run signoff/rebanto.toml |
| function | Whole driver amplifies a 2.45 GHz tone after power-up, every corner | at least 10 dB | 15.916 dB | 11.772 dB (ss_hot) | extracted rebanto_core; schematic rebanto_input | met | signoff run signoff/rebanto.toml |
| gain | Transducer gain at 2.45 GHz, 100 ohm differential source and load | at least 10 dB | 15.896 dB | 11.597 dB (ss_hot) | extracted rebanto_core; schematic rebanto_input | met | signoff run signoff/rebanto.toml |
| flatness | Largest gain deviation from its 2.45 GHz value, 2.40 to 2.50 GHz | at most 1 dB | 0.19752 dB | 0.44402 dB (ss_cold) | extracted rebanto_core; schematic rebanto_input | met | signoff run signoff/rebanto.toml |
| return_loss | Least input return loss, 2.40 to 2.50 GHz, differential | at least 8 dB | 25.915 dB | 20.699 dB (ss_cold) | extracted rebanto_core; schematic rebanto_input | met | signoff run signoff/rebanto.toml |
| mu_dm | Least Mu of the differential mode, 10 MHz to 20 GHz | at least 1 | 1.3908 | 1.3569 (ff_cold) | extracted rebanto_core; schematic rebanto_input | met | signoff run signoff/rebanto.toml |
| mu_cm | Least Mu of the common mode, 10 MHz to 20 GHz | at least 1 | 1.3912 | 1.3571 (ff_cold) | extracted rebanto_core; schematic rebanto_input | met | signoff run signoff/rebanto.toml |
| band_1db (stretch) | Largest gain deviation from its 2.45 GHz value, 2.30 to 2.60 GHz | at most 1 dB | 1.2728 dB | 1.6986 dB (ff_cold) | extracted rebanto_core; schematic rebanto_input | missed (stretch, gates nothing) | signoff run signoff/rebanto.toml |
| kt | Least circuit stability factor K_T at either output device, 10 MHz to 20 GHz | at least 1 | 1.9949 | 1.3675 (ff_cold) | extracted rebanto_core; schematic rebanto_input | met | signoff run signoff/rebanto.toml |
| compression | Gain compression at 3 dBm output | at most 1 dB | not run at tt | 0.70775 dB (ss_hot) | extracted rebanto_core; schematic rebanto_input | met | signoff run signoff/rebanto.toml |
| supply_power | Supply power, the largest from idle to 3 dBm output, reference current included | at most 40 mW | 38.043 mW | 38.043 mW (tt) | extracted rebanto_core; schematic rebanto_input | met | signoff run signoff/rebanto.toml |
| iq_tracking | Output-stage quiescent current, largest deviation from its 27 C value, -40 to 85 C | at most 15 % | 4.2902 % | 4.2902 % (tt) | extracted rebanto_core; schematic rebanto_input | met | signoff run signoff/rebanto.toml |
| gain_mismatch | Transducer gain at 2.45 GHz under mismatch | at least 10 dB | 10 samples: 14.698 to 16.633 dB | 14.698 dB (tt sample 2, worst of 10 samples) | extracted rebanto_core; schematic rebanto_input | met | signoff run signoff/rebanto.toml |
| mu_dm_mismatch | Least differential-mode Mu under mismatch | at least 1 | 10 samples: 1.3808 to 1.4018 | 1.3808 (tt sample 5, worst of 10 samples) | extracted rebanto_core; schematic rebanto_input | met | signoff run signoff/rebanto.toml |
| mu_cm_mismatch | Least common-mode Mu under mismatch | at least 1 | 10 samples: 1.3812 to 1.4022 | 1.3812 (tt sample 5, worst of 10 samples) | extracted rebanto_core; schematic rebanto_input | met | signoff run signoff/rebanto.toml |
| iq_tracking_mismatch | Output-stage quiescent-current tracking under mismatch | at most 15 % | 10 samples: 1.4903 to 7.5392 % | 7.5392 % (tt sample 2, worst of 10 samples) | extracted rebanto_core; schematic rebanto_input | met | signoff run signoff/rebanto.toml |
| compression_mismatch | Gain compression at 3 dBm output under mismatch, slow corner | at most 1 dB | 10 samples: 0.42202 to 0.89897 dB | 0.89897 dB (ss_hot sample 1, worst of 10 samples) | extracted rebanto_core; schematic rebanto_input | met | signoff run signoff/rebanto.toml |
| model_agreement | Model gain at 2.45 GHz against the transistors' transducer gain, absolute difference | at most 0.5 dB | 0.038805 dB | 0.21536 dB (ss_hot) | model | met | signoff run signoff/rebanto.toml |
| oip3 (stretch) | Output third-order intercept, two tones, from the model | at least 12 dBm | 17.149 dBm | 14.16 dBm (ss_hot) | model | met (stretch, gates nothing) | signoff run signoff/rebanto.toml |
| drain_peak | Largest output-device drain-source voltage at 3 dBm output | at most 1.98 V | 1.6854 V | 1.8423 V (ff_cold) | extracted rebanto_core; schematic rebanto_input | met | signoff run signoff/rebanto.toml |
| gate_drain_peak | Largest output-device gate-drain voltage magnitude at 3 dBm output | at most 1.98 V | 1.1233 V | 1.2455 V (ff_cold) | extracted rebanto_core; schematic rebanto_input | met | signoff run signoff/rebanto.toml |
| bias_loop_pm | Phase margin of the replica bias loop, vgo to vg, worse inductor form | at least 45 deg | 86.53 deg | 71.398 deg (ff_cold) | extracted rebanto_core; schematic rebanto_input | met | signoff run signoff/rebanto.toml |
| mu_dm | Least Mu of the differential mode, 10 MHz to 20 GHz, schematic | at least 1 | 1.3908 | 1.3568 (ff_cold) | schematic | met | signoff run signoff/rebanto_schematic.toml |
| mu_cm | Least Mu of the common mode, 10 MHz to 20 GHz, schematic | at least 1 | 1.3911 | 1.357 (ff_cold) | schematic | met | signoff run signoff/rebanto_schematic.toml |
| kt | Least circuit stability factor K_T at either output device, 10 MHz to 20 GHz, schematic | at least 1 | 1.983 | 1.3655 (ff_cold) | schematic | met | signoff run signoff/rebanto_schematic.toml |
| iq_tracking | Output-stage quiescent current, largest deviation from its 27 C value, -40 to 85 C, schematic, untrimmed | at most 15 % | 4.2899 % | 4.2899 % (tt) | schematic | met | signoff run signoff/rebanto_schematic.toml |
| supply_power | Supply power, the largest from idle to 3 dBm output, reference current included, schematic | at most 40 mW | 37.665 mW | 37.665 mW (tt) | schematic | met | signoff run signoff/rebanto_schematic.toml |
| iq_tracking_core | Output-stage quiescent current of the extracted core alone, largest deviation from its 27 C value, -40 to 85 C | at most 15 % | 4.2894 % | 4.2894 % (tt) | extracted | met | signoff run signoff/rebanto_core.toml |
<!-- END rows -->

Notes to the table. "typical" is the tt corner; a row stated at one corner (compression at ss_hot, supply power
and Iq tracking at tt) shows that corner. model_agreement compares the model's gain at 2.45 GHz (a Verilator run
of one -30 dBm tone) with the transistors' AC transducer gain of the worse inductor form, the gain row's own
figure; the model's law comes from a transient sweep with the shunt-loss form, which is 0.21 to 0.29 dB above
the series-loss form in AC at every corner, and this is most of the worst difference, 0.22 dB at ss_hot. OIP3 is
the model's, from two tones of -20 dBm available each (2.445 and 2.455 GHz); the transistors' at tt is 12.14
dBm, 5.0 dB lower (Large signal, below). band_1db is a stretch row and is
missed: two tuned nodes (interstage tank, output drain) make the band narrower than 300 MHz.

## Power, idle current and power-up

- Supply power at tt, extracted (CI run): 21.97 mW idle (12.2 mA from 1.8 V, reference included; iq bench), 38.0 mW at
  the drive step at or above 3 dBm output (comp bench). Output-stage quiescent current 7.89 mA at 27 C (both
  sides), within 4.3 % of it from -40 to 85 C (iq bench; the replica's ratio moves from 0.944 to 1.023).
- Power-up: the tran bench ramps the supply and the reference from zero in 100 ns and leaves the tone off until
  350 ns. At every corner the outputs are quiet (below -40 dBc of the later tone) from 280 to 350 ns, a 1 ns kick
  at 255 ns rings down by more than 20 dB in each mode, and the gain in 450 to 550 ns agrees with the AC gain
  (15.92 against 15.90 dB at tt): the driver is biased and settled within 280 ns of the supply's start, which
  the bench bounds but does not time. After the tone starts, the output envelope is within 0.1 dB of its final
  value in 9.4 ns at tt, 3.3 ns at ss_hot, 10.6 ns at ss_cold and 26.1 ns at ff_cold (tran bench, settle_ns).
  Scratch runs of the bias block before layout put Iq at 1 % of its final value about 430 ns after the supply
  ramp's start (design notes, Open).

## Core area

The drawn core, rebanto_core, is 229 um x 185 um, 42,365 um^2 (`signoff run
signoff/rebanto_core.toml`, rebanto_core.area_um2), DRC clean in Magic and KLayout, 79 devices and 19 ports
matched by netgen. The input stage is not drawn; the inductors are off the core.

## Large signal

At 3 dBm output the gain is compressed by 0.71 dB at ss_hot and 0.41 dB at tt; output P1dB is 4.30 dBm at
ss_hot, 7.04 dBm at tt, 7.52 dBm at ss_cold and 6.43 dBm at ff_cold (comp bench, extracted). The largest
output-device drain-source voltage at 3 dBm output is 1.84 V and the gate-drain voltage 1.25 V, both at ff_cold,
below the device's 1.98 V.

OIP3, two tones at 2.445 and 2.455 GHz. On the model (row oip3, -20 dBm available per tone): 17.15 dBm at tt,
14.16 dBm at ss_hot, 18.04 dBm at ss_cold, 16.27 dBm at ff_cold (CI run). On the extracted transistors at tt
(`make oip3-transistors`, outside CI, doc/oip3.md): **12.14 dBm** at -20 dBm per tone (IM3 -32.6 dBc) and
14.84 dBm at -14 dBm per tone; IM3 rises 1.88 dB per dB of drive between the two, not 3. The model's OIP3 is
5.0 dB above the transistors' at tt: read it as optimistic. The transistors' IM3 at -20 dBm per tone is about 7
dB above what their own single-tone compression implies for a memoryless law (0.09 dB of gain lost at -20 dBm in
the sweep, about -40 dBc), and their two-tone figures take about 100 ns to settle after the tones start (a window
from 20 ns reads OIP3 0.29 dB high; the two-tone deck's settling study): the class-AB bias follows the 10 MHz envelope of two tones, a memory the model does not have
(design notes 23). The stretch row is judged on the model, as the specification states it, and is met there; on
the transistors at tt it is met by 0.14 dB.

## The behavioural model

`model/rebanto_model.sv` is a timed real-number SystemVerilog model of the whole driver: the source EMF vs in
(the open-circuit voltage of the 100 ohm differential source), the differential voltage vo across the 100 ohm
load out, so GT = 20 log10(2 |vo / vs|). It is a memoryless odd law y = a1 u + a3 u^3 + a5 u^5 on u = vs, held
past its first extremum or past umax (the largest drive fitted), then a second-order band-pass of centre f0 and
quality q with unity gain at f0, then a delay tau; it steps every 1 ps. It has no AM-PM, no input match, no
supply or temperature input and no harmonics of the real output network: it stands for the driver's gain,
band and compression at 2.45 GHz, within the drive range it was fitted to.

Its parameters come from the model bench (`python3 -m rebanto.modelbench`, bench model of
signoff/rebanto.toml), which at each corner simulates the transistors (extracted core) and writes them to
`build/signoff/rebanto/spec/model/CORNER/model_params.txt`. From the CI run (model GT: the model's gain at
2.45 GHz; AC GT: the transistors' transducer gain, worse inductor form):

<!-- BEGIN model: generated by make datasheet from the model bench's run folders; do not edit -->
| corner | a1 | a3 (1/V^2) | a5 (1/V^4) | umax (V) | f0 (GHz) | q | tau (ps) | model GT (dB) | AC GT (dB) | OIP3 (dBm) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 3.134 | -3.786 | 2.442 | 0.5643 | 2.4571 | 4.415 | 26.2 | 15.93 | 15.90 | 17.15 |
| ss_hot | 1.96 | -1.852 | 1.476 | 0.6707 | 2.4196 | 4.154 | 27.8 | 11.81 | 11.60 | 14.16 |
| ss_cold | 2.758 | -1.996 | -1.003 | 0.6707 | 2.3977 | 4.125 | 25.2 | 14.69 | 14.49 | 18.04 |
| ff_cold | 4.737 | -15.44 | 48 | 0.3995 | 2.4832 | 4.613 | 25.0 | 19.45 | 19.61 | 16.27 |
<!-- END model -->

To include it in a transmitter simulation, compile model/rebanto_model.sv with the transmitter's testbench
(`verilator --binary --timing`, or any simulator with real ports and `timeunit 1ps`), instantiate

```systemverilog
rebanto_model u_driver (.vs(emf_into_driver), .vo(v_across_load));
```

and pass the corner's parameters as plusargs, e.g. for tt:
`+a1=... +a3=... +a5=... +umax=... +f0=... +q=... +tau=...` with the values of `model_params.txt`. A missing
plusarg stops the run. vs must be the EMF of a 100 ohm source (twice the voltage at a matched input) and vo is
the voltage across a 100 ohm load; scale at the interface if the neighbouring models use other conventions.
model/rebanto_tb.sv is a small harness that drives one or two tones and writes "t vs vo"; rebanto/model.py builds
and runs it from Python.

The model's gain at 2.45 GHz agrees with the transistors' AC transducer gain within 0.22 dB at every corner (row
model_agreement), and its large-signal curve and band with the transistors' within a few tenths of a dB
(plot below). Its two-tone intermodulation does not: at tt its OIP3 is 5.0 dB above the transistors' (Large
signal, above), because it has no envelope memory; use it for gain, band and single-tone compression, and take
IM3 from the transistors. The planted fault `ind_shunt_loss_slip` (an extra zero in the shunt-loss inductor form's
resistor) lifts the transient law about 4 dB above the AC gain (4.14 dB at tt, 3.95 dB at ff_cold in
`signoff sim` runs of the slip) and fails that row.

## Plots

Drawn by `make datasheet` from the run folders of the CI run of `signoff run signoff/rebanto.toml`; each states
its run and source.

![GT and Mu, three corners, extracted](plots/gt_mu.png)

![Pout and gain against available power at ss_hot and tt, extracted](plots/pout_gain.png)

![Iq against temperature at tt, extracted](plots/iq_temp.png)

![The model against the transistors at tt and ss_hot](plots/model_vs_transistors.png)

![Layout of the drawn core (make layout-png)](layout.png)
