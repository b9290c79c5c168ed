# Design notes

One entry per design failure we met while building the driver: what we saw (figure, run), its cause, our fix,
and the run that shows the fix. The runs we call "scratch" were ngspice decks outside the repository, on the
schematic at the typical corner (tt, 1.8 V, 27 C) with the bias block replaced by fixed voltages; they are not
reproducible from the repository, and we name them only so that the history reads straight. Every later figure
comes from `signoff sim signoff/rebanto.toml BENCH --corner CORNER` or `signoff run`.

## 1. Interstage tank tuned to 3 GHz
- Seen: first sp run (scratch), GT peaked at 13.1 dB near 3.0 GHz and read 7.7 dB at 2.45 GHz.
- Cause: 7 nH was sized for 0.6 pF; the node holds about 0.4 pF before the gate RC was added.
- Fix: we retuned the tank inductor with each change of the node (10.5, 11, 11.5 nH, then 8.6 nH once the
  0.2 pF gate RC was added). Shown by: sp at tt, flat_db.

## 2. Input-stage tail sources in triode
- Seen: scratch operating point, vb_tail 1.11 V and the tail drains at 0.25 V; the pair drew 2 mA of the
  planned 3 mA.
- Cause: the bias diode (2 um / 0.5 um at 100 uA) ran at about 0.35 V overdrive; the tails copy that and need
  more Vds than the 0.25 V left under the pair's sources.
- Fix: we made the diode 8 um / 0.5 um (overdrive near 0.12 V) and the tails 20 times that, and raised vb_in
  for 0.3 V of tail headroom.

## 3. Differential Mu below 1 in the band
- Seen: scratch sp, mu_dm 0.65 to 0.79 between 2.4 and 2.9 GHz, |Sdd22| above 1.
- Cause: Cgd of the output device feeds the drain back into a gate whose tank is inductive just below
  resonance, which gives the drain a negative conductance of about w Cgd gm2 B / (G^2 + B^2) (peak
  w Cgd gm2 / 2G, about 9 mS here) against the drain's own 4 mS. K_T at the device ports says the same:
  2 G_gate G_drain must exceed w Cgd gm2 (about 48 uS^2).
- Fix: a sweep of the gate and drain resistances (scratch, 12 points) showed that the drain end costs least
  gain: we took Rch across each choke from 554 to 100 ohm (10 mS, against the 20 mS load) and made the gate RC
  a light load in the band (item 5). Shown by: sp at tt, mu_dm.

## 4. Common-mode Mu below 1 near 2.6 GHz
- Seen: scratch sp, mu_cm 0.46 to 0.51 at 2.5 to 3.2 GHz, |Scc22| up to 1.5, while mu_dm was near 1.
- Cause: the 0.15 nH shared ground return: with it removed (scratch, diagnosis only) mu_cm rose to 1.02. The
  output pair's common-mode current through it degenerates the sources inductively, which with Cgs gives the
  drains a negative common-mode conductance.
- Fix: we return the two tank inductors together through 34 ohm (three strips) to the tank's filtered supply.
  Differential currents cancel there, so only the common mode sees the resistance, which loads the common-mode
  gate. Shown by: sp at tt, mu_cm (1.36, now limited near 20 GHz).

## 5. K_T of the output device 0.34 near 11 GHz
- Seen: scratch kt, K_T 0.34 at 11 GHz (series form), 0.54 (shunt form), while Mu stayed above 1.
- Cause: above 5 GHz the gate node's own conductance fell to about 1.5 mS (1.47 kohm through 2 pF) while
  |Y12 Y21| = w Cgd gm2 keeps rising with frequency.
- Fix: we made the gate RC a high-pass shunt loss, 100 ohm with 0.2 pF: it barely loads the tank at 2.45 GHz and
  holds about 5 mS above 10 GHz. Shown by: kt at tt (kt_min).

## 6. Compression above 1 dB at tt with the series-loss chokes
- Seen: scratch comp, comp_db 1.6 dB at tt; the drains sat near 0.9 V at 3 dBm.
- Cause: the series-loss form of ind_q10 puts w0 L / 10 (31 ohm for the 20 nH choke) in the choke's DC path,
  which a real choke does not have; with the 35 ohm feed the drains lost 0.5 V of headroom as the class-AB
  current rose.
- Fix: the large-signal benches (comp, iq, tran) now use the shunt-loss form, whose DC resistance is that of a
  real choke; sp and kt run both forms. Compression is still about 1.1 to 1.3 dB (open: see the pending list).

## 7. Schedule vectors written with garbage rows
- Seen: the first comp run wrote comp_sched.txt with as many rows as the transient, padded with unset memory.
- Cause: ngspice's wrdata writes a vector made in the transient plot against that plot's time scale.
- Fix: every deck now writes its schedule after `setplot new`, and the reader refuses a padded file
  (tests/cases/wrdata_sched_padded.txt).

## 8. The K_T post refused ngspice's own 100-points-a-decade sweep
- Seen: kt at tt through signoff: "a step of 0.01 decade, coarser than 100 points a decade".
- Cause: the sweep's frequencies, as printed, step by 10^0.01 to within 7e-6; the check allowed 1e-6.
- Fix: we let the density check allow 1e-4 (a sweep one point a decade coarser differs by 2.3e-4).

## 9. Bias block with a dead state at zero output current
- Seen: scratch operating point of the first replica loop on the real top level: Iq 52 uA per side, stable
  (reported from the bias block's scratch runs; not reproducible from the repository).
- Cause: vdd_d sits 0.35 V under vdd only once the outputs draw current; at zero Iq it equals vdd, so the PMOS
  feed of the replica, whose drain is held at vdd_d, has no headroom and the loop has a second solution.
- Fix: we added a second common-gate device (XMs2), referred to vdd - 0.17 V, which holds the replica's drain at
  min(vdd_d, vdd - 0.17 V); at idle it is off by 0.13 V or more. Shown by: tran at every corner (function met
  after a ramp from zero) and the loop bench.

## 10. Tail diode and tail sources sized from two different plans
- Seen: the first bias block used a 2 um / 0.5 um iref diode (vb_tail 1.10 V), while the input stage's tails
  had been sized 20 times an 8 um diode: in a scratch run the tails took 3.3 to 6 mA each, in triode, and the
  supply drew 18 mA at tt.
- Cause: the tails and the diode were resized in two places at once.
- Fix: we made the diode 4 of the tail's 2 um fingers (8 um / 0.5 um) and the PMOS reference leg 2 of them, and
  scaled vb_in's replica finger to the pair's 83 uA per finger. Shown by: iq at tt (Iq 7.85 mA, idle 21.9 mW).

## 11. Differential Mu below 1 at ff_cold
- Seen: first whole sign-off run, mu_dm 0.9558 at 2.40 GHz at ff_cold (1.39 at tt); ten mismatch samples at
  tt were above 1.
- Cause: at ff_cold the output device's gm is highest and the resistors are 14 % high, so the product of the
  gate and drain conductances falls short of w Cgd gm2 just below the tank's resonance (design notes 3).
- Fix: we took Rch from 102 to 84 ohm (l 0.5 to 0.2 um). Shown by: signoff run, mu_dm 1.0517 at ff_cold; cost
  0.5 dB of gain at ss_hot (10.22 dB there). Margin is thin on both sides; extraction will move both.

## 12. Compression under mismatch above 1 dB at ss_hot
- Seen: sign-off run after item 11: compression_mismatch 1.023 dB (ss_hot, one of ten samples), nominal 0.925.
- Cause: at 1.62 V the 35 ohm drain feed took 0.45 V at 3 dBm, leaving the drains near 0.85 V at the bottom of
  the swing while the gates swing 0.3 V (the output stage's gain is near 0 dB at ss_hot).
- Fix: we took the feed to 23.5 ohm (six strips), which keeps ff_cold's drain peak at 1.834 V, under 1.98 V.
  Shown by: signoff run, compression 0.768 dB at ss_hot, 0.920 dB worst of ten mismatch samples.

## 13. Gain at ss_hot 0.22 dB above its row
- Seen: signoff run after item 12, gain 10.22 dB at ss_hot (budget: 11.5 dB extracted).
- Cause: the output stage's gain falls to about 0 dB at ss_hot (its gm at a constant 4 mA drops with
  temperature and Vt), and item 11 took another 0.5 dB for stability at ff_cold.
- Fix: we let stage 1 carry the margin, its degeneration from 102 to 45 ohm between the sources; stage-1 gain
  barely moves Mu or K_T (S12 is near 1e-4), which the output stage sets. Shown by: signoff sim, gain 11.85 dB at
  ss_hot and mu_dm at ff_cold unchanged (1.06); ff_cold gain rose to 20.1 dB.

## 14. The drawable schematic lost the ff_cold margin
- Seen: `signoff sim signoff/rebanto.toml sp kt --corner ff_cold` on the schematic made drawable (kit resistor
  sizes, 30 um MIM units, Rch as two 0.5 um-or-longer strips) with the layout allowances (10 fF gate-to-drain a
  side, 18 fF a MIM unit's bottom plate to substrate, 0.05 nH of drawn source return in the fixture): mu_dm 1.0041
  at 2.40 GHz and K_T 0.9946 at 20 GHz, both at ff_cold; gain 10.96 dB at ss_hot (S1, S2, S4, S5, V2).
- Cause: the extra gate-to-drain capacitance raises |Y12 Y21| at every frequency (K_T at 20 GHz) and the in-band
  negative drain conductance w Cgd gm2 / 2 G_gate (mu_dm); the 72 fF of Cout's bottom plates on each drain and
  18 fF of Cc's on each tank node moved both resonances down (GT peaked at 2.35 GHz at ss_hot).
- Fix: item 15. Shown by: item 15's runs.

## 15. Margin restored without more current
- Seen: scratch sweeps (`signoff sim` on copies of the tree, sp and kt at ss_hot and ff_cold, comp at tt): the
  gate RC at 50 ohm (two strips) took K_T at ff_cold from 0.99 to 1.31 and loaded the band less; a tank loss
  across dp-dn (4 to 7 kohm) took mu_dm at ff_cold from 1.05 to 1.24 to 1.32 for 2.5 to 3.6 dB of gain; a lower
  Rch helped both but raised supply power at 3 dBm (41.6 mW at tt with 65 ohm); less stage-1 degeneration gave
  back 0.9 dB and no compression; a wider input pair at the same 2 mA gave back 1.6 dB at ss_hot.
- Cause: the stability margin at ff_cold is set by the output stage's gate and drain conductances against
  w Cgd gm2; stage-1 gain does not enter it, so the gain the loss costs can come back from stage 1.
- Fix: we set Rg to two strips (50 ohm), Rch 73 ohm (two 146 ohm strips a side), XRtk 3.95 kohm across the
  tank, input pair 40 fingers at 50 uA (was 24 at 83 uA), degeneration 25 ohm between the sources (four
  strips), and retuned the tank to 8.2 nH and the chokes to 18 nH for the added bottom plates. Shown by: `signoff run signoff/rebanto.toml` on the
  schematic: mu_dm 1.3079 and K_T 1.3736 at ff_cold, gain 12.11 dB at ss_hot, compression 0.81 dB at ss_hot (0.94
  dB worst of ten mismatch samples), supply power 38.2 mW at tt.

## 16. The comp bench's coarse steps moved its 3 dBm figures
- Seen: scratch sweeps, comp at tt: pdc_mw read 35.2 to 41.4 mW for designs whose power at 3 dBm differs by less
  than 2 mW; at ff_cold the first step above the small-signal one already gave 4.7 dBm output, so the 3 dBm
  figures were interpolated across 11 dB of drive (comp crossing bench: 0.61 dB compression with 1 dB steps
  against 1.06 dB).
- Cause: the bench stepped the drive in 2 dB steps from -14 dBm; supply power is read at the first step at or
  above 3 dBm output (up to 2 dB past it), and gain is interpolated linearly between steps on a curve that bends.
- Fix: we step the drive by 1 dB from -20 to -2 dBm available (twenty steps with the -25 dBm reference), so
  3 dBm output is bracketed within 1 dB at every corner; the supply power is still read at the step above. Shown by:
  `signoff sim signoff/rebanto.toml comp` at the four corners: pdc_mw 36.4 mW at tt (read at 3.06 dBm), compression
  0.71 dB at ss_hot (0.81 dB with the 2 dB steps).

## 17. Short res_high_po strips fail Magic's own DRC (drawn core)
- Seen: first signoff run --only drc on the drawn gate network: Magic's P+poly.1a ("xhrpoly resistor width
  < 0.35um") on every 5.73 um strip of l = 0.5; the kit's generator cell alone, checked in Magic, gives the same.
- Cause: at exactly 0.5 um the generated strip holds a 0.01 um sliver that Magic reads as resistor body.
- Fix: we drew the strips that the schematic had at 0.5 (Rg, Rs, Rlf) at l = 0.51, in cells/ and in the layout's
  size table; DRC clean at 0.51 in both decks. Shown by: signoff run signoff/rebanto_core.toml, drc and lvs pass;
  sp at ff_cold on the schematic still gives mu_dm 1.31.
- Later: the input stage, which is not drawn, still held 16 strips at l = 0.5 (termination, degeneration, tank
  supply and its common-mode return), and its comments still gave the centre tap as 10 pF where its five 30 um
  units are 9.1 pF. We moved those strips to 0.51 too, so that the stage can be drawn with the kit's generator;
  one strip of w = 5.73 reads 100.7 ohm at tt, 27 C (100.2 ohm at 0.5), and ngspice gives the tank loss XRtk
  3.87 kohm and the gate-bias resistors 5.33 kohm, where the comments had carried hand estimates of 3.95 and
  5.4 kohm. Shown by: `signoff sim signoff/rebanto_schematic.toml sp --corner tt --samples 0` (schematic):
  gt_db 16.027 dB, rl_in_db 25.853 dB, mu_dm 1.3908, mu_cm 1.3911.

## 18. Output sources reached vss only through the substrate (drawn core)
- Seen: LVS of the first complete layout: netgen matched, but signoff's LVS check failed on "the device at
  (-18.74, 62) reaches the rest of its net only through the well or substrate".
- Cause: the source straps (m3) ran down onto the vss ring (m1 + m2) with no via2 between them, so the sources
  met the ring only through the guard rings' taps and the substrate.
- Fix: we put a via2 array where each strap lands on the ring, and kept the slip as the planted layout fault
  (tests/faults/vss_strap_via.patch), which LVS catches.

## 19. Bias line crossing shorted x to vg (drawn core)
- Seen: LVS, port vg held the replica's drain.
- Cause: the p half's Rb-to-vg drop (m2) crossed the x line, also m2.
- Fix: we run the drop on m1 across the x line and land it on the vg line through via1.

## 20. The extracted core lost gain and flatness at ss_hot
- Seen: the first `signoff sim signoff/rebanto.toml sp kt` with the core's layout key (extracted, C only), tank
  and chokes as on the schematic: gain 10.89 dB at ss_hot (12.10 on the schematic), 15.42 dB at tt (16.42),
  flatness about 0.64 dB at every corner (about 0.26); mu_dm 1.357 and K_T 1.375 at ff_cold held.
- Cause: the drawn gate straps and spine hold 51.6 fF to substrate a side (8 fF estimated) and the drain bars
  and spine 78 fF (10 fF estimated); both resonances moved down. The gate-to-drain coupling came out at 9.5 fF a
  side, inside the 10 fF allowance, so stability did not move.
- Fix: we retuned the off-core tank from 8.2 to 7.5 nH and the chokes from 18 to 14 nH (scratch sweep of 7.2 to
  7.8 nH and 12 to 16 nH on the extracted core, sp and kt at ss_hot, ss_cold and ff_cold), and set the core's
  wire-load estimates in cells/rebanto_output.spice to the extracted figures, so that the schematic
  configuration sees what the drawn core adds. Shown by: `signoff run signoff/rebanto.toml` (extracted core):
  gain 11.60 dB at ss_hot, flatness at most 0.44 dB, mu_dm 1.3569 and K_T 1.3675 at ff_cold.

## 21. A scratch run of the model's AC deck read 0.26 dB above the gain row
- Seen: the model bench's AC deck, run by hand at ss_hot on the corner's header and extracted cells: 11.855 dB
  (series-loss inductors) where `signoff sim signoff/rebanto.toml sp --corner ss_hot` prints 11.597 dB.
- Cause: signoff runs ngspice with its own start-up file (SPICE_USERINIT_DIR: `ngbehavior=hsa`, which sets
  the kit's `scale`); ngspice started by hand read no start-up file and sized the devices differently.
- Fix: we made the model bench a signoff command bench that runs its decks only there, with signoff's
  environment; it refuses to run without SIGNOFF_DIR. Shown by: the same deck under signoff, 11.597 dB at ss_hot.

## 22. The fitted law at ff_cold has no extremum
- Seen: `signoff run --release signoff/rebanto.toml`, model bench at ff_cold: a1 4.74, a3 -15.4, a5 +48.0;
  dy/du = a1 + 3 a3 u^2 + 5 a5 u^4 has no real root, so the model's saturation (held at the law's first
  extremum) never acts, and past the 13 fitted steps (3 dB of compression) the fifth-order term would make the
  model expand.
- Cause: over the fitted range the driver's compression steepens and then eases; an odd quintic follows it
  there (fit error 0.14 dB) but has no reason to stay bounded past it.
- Fix: the model now holds its law past umax, the largest drive fitted, as well as past the first extremum; the
  bench passes umax. Shown by: tests/test_model.py (held at umax below and above the extremum); the rows at
  2.45 GHz (small-signal gain, two tones of -20 dBm each) lie inside the fitted range and did not move.

## 23. The model's OIP3 stands 5 dB above the transistors'
- Seen: `make oip3-transistors` at tt, extracted core, two tones at 2.445 and 2.455 GHz of -20 dBm available
  each: OIP3 12.14 dBm (IM3 -32.6 dBc), 14.84 dBm at -14 dBm per tone, IM3 slope 1.88 dB/dB; the model bench at
  tt, same tones: 17.15 dBm (IM3 -42.8 dBc).
- Cause: the model is memoryless, its law taken from a single-tone sweep whose steps settle 5 ns. The
  transistors' single-tone compression at -20 dBm (0.09 dB) implies about -40 dBc of IM3 for any memoryless law;
  the two-tone IM3 is about 7 dB higher, and the two-tone figures take about 100 ns to settle after the tones
  start (a window from 20 ns reads OIP3 0.29 dB high; the two-tone deck's settling study): the class-AB average current and the bias nodes follow the 10 MHz
  envelope, which mixes with the tones. AM-PM is small (0.3 degrees at -20 dBm, 2 degrees at -10 dBm, tt sweep).
- Fix: none yet. The datasheet states the model's OIP3 as optimistic and points to the transistors' figure. A model
  with envelope memory (a bias state driven by the envelope through a fitted time constant) and a two-tone
  transistor run per corner to fit it would close it; the two-tone transistor run takes about 9 minutes a corner.

## 24. The drawn supply paths carried several times the kit's current limit, and no run saw their resistance
- Seen: read from the drawn core at 3 dBm output (8.4 mA a side at tt), each side's feed current reached its
  metal 3 riser through a via2 box of 2 cuts (4.2 mA a cut against 0.48 mA), the 0.6 um riser carried 14 mA/um
  (limit 6.8) and the 1.8 um metal 2 vdd and vdd_d buses 9.3 mA/um near their single pins (limit 2.8); each
  output row's sources left on two 0.44 um metal 2 bars. A scratch schematic run with the metal's resistance (1.6
  ohm a side in the sources, 5.2 ohm in vdd, 8 ohm in vdd_d) took compression at ss_hot from 0.77 to 1.74 dB.
- Cause: we drew the DC paths as signal wires, with one vdd and one vdd_d pin for both halves at the far ends of
  long buses and the feed Rd in the middle of the core; capacitance-only extraction drops every wire's resistance,
  so no run saw it.
- Fix: we redrew the paths from their current (layout/core.py). Each half has its own vdd, vdd_d and vss pin; the
  feed Rd sits in the top band between its vdd tab and the vdd_d tab, beside the drp tab where the choke lands;
  each output row's source bars rise through 2 + 2 cut stacks to a metal 4 and 5 plate over the rows, which runs
  on a metal 3, 4 and 5 strap to the half's own vss pin; the drain spine is doubled on metal 4. The script writes
  the table of DC path segments (build/layout/dc_paths.txt), the comp post step prints em_ratio from it (own row
  em_ratio <= 1), and the drawn resistance of each path (sources 0.305 ohm a half, drain 0.635, vdd_d 0.217, vdd
  0.076) is carried by cells/rebanto_wires.spice at the core's pins in both configurations; make layout stops
  when the two differ by more than 5 %. Shown by: `signoff sim signoff/rebanto.toml comp --corner ss_hot
  --samples 0` (extracted core): em_ratio 0.598, the worst segment a row's metal 3 drain bar.

## 25. The drawn source path cost 1 dB of gain and took compression to 0.96 dB at ss_hot
- Seen: the first runs with each half's sources on their own strap (metal 3 and 4, 0.554 ohm and 0.044 nH a
  half), extracted core: gain 14.89 dB at tt (15.90 before), compression at 3 dBm 0.96 dB at ss_hot with 0.998 dB
  at the worst of ten mismatch seeds (limit 1 dB), the interstage alone 0.60 dB; K_T at ff_cold rose from 1.37
  to 2.18. Scratch schematic runs at tt: 16.00 dB with neither the strap's resistance nor its inductance, 15.54
  with the resistance alone, 15.46 with the inductance alone.
- Cause: each half's sources now return through their own strap, which degenerates the differential mode (the
  shared ground return reached the common mode only); the output stage lost gain, and stage 1, driven harder for
  the same 3 dBm, compressed more.
- Fix: we put metal 5 on the source plate and strap and two cuts in each via2 and via3 of the source stacks (0.554
  to 0.305 ohm a half), and raised the choke damping Rch from 73 to 112 ohm a side, since the degeneration now
  holds K_T at ff_cold far above the margin that Rch was sized for. Scratch runs of Rch (schematic, comp at ss_hot,
  mu_dm and K_T at ff_cold): 90 ohm gave 0.94 dB, mu_dm 1.428, K_T 2.11; 112 ohm 0.88 dB, mu_dm 1.330, K_T 2.04.
  Shown by (extracted core, `signoff sim signoff/rebanto.toml sp kt comp --samples 0`): gain 15.66 dB at tt and
  11.54 dB at ss_hot, compression 0.80 dB at ss_hot, mu_dm 1.342 and K_T 2.20 at ff_cold; the planted slip of
  Rch (ten times too long) still takes mu_dm to 0.76 at ff_cold (schematic).

## 26. What stays inside the core: the drain metal in the RF path
- Seen: rebanto_wires carries each DC path at the core's pins, so the drain path's resistance sits in the choke's
  branch, while its part from the fingers to Cout (the row bars and the spine, 0.445 ohm a half) also carries the
  RF current to the load.
- Fix: none needed. One scratch schematic run (on the tree before the inductors' third form, tank 7.5 nH) moved
  those 0.445 ohm between the fingers and Cout (the rest of the drain path, 0.19 ohm, left at the pin): gain 15.845 to 15.831 dB at tt and 11.865 to 11.849 dB at ss_hot,
  compression at 3 dBm at ss_hot 0.818 to 0.825 dB (sp and comp, `signoff sim signoff/rebanto_schematic.toml`,
  --samples 0): under 0.05 dB each.
## 27. The inductors' winding capacitance detuned the interstage tank (D3)
- Seen: sp with the third inductor form as first written (series loss with winding capacitance; least
  self-resonance 4.5 GHz for the 7.5 nH tank, 3 GHz for the 14 nH chokes, 1.5 GHz for the 68 nH returns),
  `signoff sim signoff/rebanto_schematic.toml sp --corner tt --samples 0`: gain 11.54 dB against 16.01 dB in the
  other forms, flatness 0.82 dB. One inductor's capacitance at a time, tt: the tank's alone took 4.1 dB, the
  chokes' 0.4 dB, the returns' 0.3 dB. With the tank at 6 GHz, ss_hot read 9.49 dB.
- Cause: the winding capacitance (167 fF at 4.5 GHz, 94 fF at 6 GHz) adds to the ~0.56 pF at dp/gp and moves
  the tank down by 12 or 8 %, while the forms without it stay centred at 7.5 nH. The chokes' and returns' nodes
  have a Q below 1, so their parts move the gain little.
- Fix: the tank's least self-resonance is 6 GHz, which 0402 wire-wound parts of 6.8 to 7.5 nH reach (the 4.8 GHz
  of another 0402 series spreads the forms too far for the gain row at ss_hot; the datasheet's application table
  states 6 GHz); the tank retuned from 7.5 to 6.8 nH, between a part with no winding capacitance and one at
  6 GHz. Scratch sweeps of the tank, sp at the four locked corners (worst of the three forms) and comp at ss_hot:
  on the schematic 6.8, 7.0 and 7.3 nH gave gain 10.82, 10.62 and 10.22 dB (ss_hot) and flatness 0.85, 0.80 and
  0.78 dB (ff_cold); on the extracted core (`signoff sim signoff/rebanto.toml sp`), which holds the band rows,
  7.0, 6.8 and 6.6 nH gave gain 10.15, 10.39 and 10.58 dB (ss_hot), flatness 0.76, 0.79 and 0.84 dB, and
  compression at ss_hot 0.88 dB (6.8 nH) and 0.95 dB (6.6 nH) in the shunt-loss form. 6.8 nH is a stock value.
  Shown by: `signoff sim signoff/rebanto.toml sp kt loop --corner C --samples 0` at tt, ss_hot, ss_cold and
  ff_cold (extracted core), worst of the three forms: gain 10.40 dB (ss_hot, form 2; was 11.60), flatness 0.79 dB
  (ff_cold, series form; was 0.44), return loss 20.72 dB (ss_cold), mu_dm 1.2516 (ss_hot, form 2, 20 GHz; was
  1.3569), mu_cm 1.3571 (ff_cold), K_T 1.368 (ff_cold, series form, 20 GHz), bias-loop phase margin 71.4 deg
  (ff_cold); the same on the schematic configuration: mu_dm 1.2801 (ss_hot), mu_cm 1.3570, K_T 1.366 (ff_cold).
  Every row is met; the gain margin at ss_hot fell from 1.6 to 0.4 dB and flatness rose by 0.35 dB. With every
  inductor at its tolerance limit, both signs (tank +-2 %, chokes and returns +-5 %; the crossing corners
  ss_hot_lhi, ss_hot_llo, ff_cold_lhi and ff_cold_llo, single `signoff sim benches/crossings/crossings.toml`
  runs, extracted core): gain 10.24 dB (ss_hot, +), flatness 0.83 dB (ff_cold, -), mu_dm 1.245, mu_cm 1.351,
  K_T 1.367; comp (form 2) 0.82 dB at ss_hot_lhi and 0.79 dB at ss_hot_llo.

## 28. The large-signal benches' inductor form, from comp in each form
- Seen: a scratch configuration outside signoff/ that includes signoff/rebanto.toml (extracted core) and runs
  copies of benches/comp.sp with `alterparam lform=0`, `1`, `2` (`signoff sim CONFIG compN --corner C
  --samples 0`, tank 6.8 nH):

  | form | comp_db ss_hot | comp_db tt | pdc_mw tt | gain_ss_db ss_hot | vds_max_v ff_cold | vgd_max_v ff_cold |
  |---|---|---|---|---|---|---|
  | 0 series loss | 1.261 | 0.919 | 37.87 | 11.01 | 1.751 | 1.115 |
  | 1 shunt loss | 0.879 | 0.577 | 37.14 | 11.19 | 1.845 | 1.244 |
  | 2 shunt loss, winding capacitance | 0.803 | 0.350 | 37.64 | 10.37 | 1.847 | 1.242 |

  The tran bench in form 2 at ss_hot (`signoff sim signoff/rebanto.toml tran`): gain_db 10.29 dB, ring-down
  met. On the schematic with a 7.0 nH tank the order was the same (0.906 and 0.824 dB at ss_hot in forms 1 and
  2); the first form 2 (series loss with winding capacitance) compressed 1.16 dB at ss_hot there.
- Cause: the series-loss forms put w0 L / 10 in the chokes' DC path (note 6), which no real part has; form 2
  was moved onto the shunt-loss form's resistors for that reason. Between the two forms with a real part's DC
  resistance, form 1 compresses 0.08 dB more at ss_hot and has the higher gate-drain peak (by 0.001 V), and
  form 2 has the least gain (function and gain rows, 0.8 dB below form 1 at ss_hot), the higher supply power at
  tt and the higher drain peak (by 0.001 V).
- Choice: the large-signal benches (comp, tran, the model's sweep, iq, the comp crossing) run form 2: it is the
  worst in the function row (10.29 dB at ss_hot), supply power and the drain peak, both forms meet the
  compression row, and the model bench then compares its law with the AC gain of the same form at the corners
  where form 2 holds the least gain (with form 1 the law would stand about 0.8 dB above the form-2 AC gain at
  ss_hot, against the 0.5 dB of model_agreement). Shown by: `signoff sim signoff/rebanto.toml model` at ss_hot
  and ff_cold: gain_err_db 0.031 and 0.031 dB. Form 1's compression at ss_hot (0.879 dB) stays recorded here.

## 29. The drawn source path and the inductors' winding capacitance together left 0.35 dB of gain at ss_hot
- Seen: with both the redrawn core (design notes 24, 25) and the third inductor form at the 6.8 nH tank (design
  notes 27), `signoff sim signoff/rebanto.toml sp kt --samples 0` (extracted core): gain 10.35 dB at ss_hot
  (limit 10), flatness 0.66 dB, mu_dm 1.229 (ss_hot, 20 GHz), K_T 2.22 (ff_cold). Each change had been tuned
  alone against the other's old state.
- Cause: the differential degeneration of the drawn source straps and the winding capacitance's detuning of the
  tank (the band now set between the forms) each cost about 1 dB at ss_hot.
- Fix: we raised the tank's loss resistor XRtk from 3.87 to 5.8 kohm, which the drawn sources' degeneration
  allows (K_T at ff_cold stands above 2). Scratch schematic runs: 5.8 kohm gave 11.28 dB at ss_hot, mu_dm 1.239
  in band at ff_cold, compression 0.77 dB at ss_hot; 7.7 kohm gave 11.60 dB, mu_dm 1.201 and flatness 0.83 dB at
  ff_cold, so we kept the smaller step. Shown by (extracted core, `signoff sim signoff/rebanto.toml sp kt comp
  tran --samples 0`): gain 10.85 dB at ss_hot and 14.93 dB at tt, flatness at most 0.75 dB, mu_dm 1.229, K_T
  2.19, compression 0.79 dB and tran 10.73 dB at ss_hot.

## 30. The transient figures moved with ngspice's tolerance, its step and the drive steps' length (E3)
- Seen: `make convergence` (the record Convergence of the transient benches; extracted core, ss_hot and tt). The
  compression row's figure, comp_db at ss_hot, read 0.708 dB at the CI setting (4 ps, ngspice's default reltol 1e-3,
  drive steps of 30 cycles), 0.516 and 0.573 dB at 2 and 1 ps, 0.680 dB with gear; at tt 0.409, 0.303, 0.347 and
  0.476 dB. With reltol 1e-4 it read 0.815, 0.811, 0.770 and 0.688 dB at 4, 2, 1 and 0.5 ps (tt 0.587, 0.579, 0.440,
  0.462), and with reltol 1e-5 0.809 dB at 4 ps and 0.732 dB at 0.5 ps (tt 0.586, 0.466). Holding each drive step
  147 cycles (60 ns, three bias memories) in place of 30 lowered it by 0.070 dB at ss_hot and 0.078 dB at tt (reltol
  1e-4, 4 ps); held 60 or 74 cycles it stood 0.020 and 0.012 dB above the 147-cycle figure. Across these settings
  the supply power (pdc_mw) moved by up to 1.7 mW and p1db_dbm by up to 1.9 dB. The tran gain at ss_hot read 11.772
  dB at the CI setting (10 ps, reltol 1e-3), and 11.775, 11.794 and 11.841 dB at 10, 5 and 2.5 ps with reltol 1e-4
  (tt 15.916; 15.916, 15.922, 15.966 dB), 0.10 to 0.15 dB lower with gear at 10 ps; its power-up time did not move
  (294.0 ns at ss_hot, 236.1 ns at tt, every variant).
- Cause, as far as these runs show: the output stage's average current, and with it the gain at each drive step,
  follows the drive through the bias network's slow nodes (the 20 ns bias memory). With reltol 1e-3 each time
  point's solution may miss by 0.1 %, and over 60,000 points the slow nodes carry that error differently at each
  step size: the figures scatter by 0.2 dB instead of converging. At reltol 1e-4 they repeat to 0.01 dB at 4 ps
  (1e-5 agrees there) and 4 and 2 ps agree to 0.01 dB, but 1 and 0.5 ps move them again, by up to 0.14 dB and in no
  steady direction, and at 0.5 ps reltol 1e-5 reads 0.044 dB above 1e-4 at ss_hot: over the 490,000 points of the
  finest step the tolerance no longer holds. We have not found why the finer steps move. A 30-cycle step (12.2 ns)
  leaves the bias lagging the drive, which reads as more compression.
- Fix: comp and tran run at reltol 1e-4 and trtol 1 (trtol moves no step of comp and adds 5 % of time points to
  tran), and comp holds each drive step 60 cycles (24.49 ns) with the same 7.24 ns fit at its end; the largest steps
  stay 4 and 10 ps. The 0.05 dB criterion against a converged figure could not be met: no figure settled as the step
  shrank below 2 ps, and the finer steps cost 2 to 8 times more (a quarter step adds about 23 minutes of CI). The
  choice reads 0.765 dB at ss_hot (0.531 dB at tt): 0.02 dB above the 4 and 2 ps figures with the held-step
  correction (0.745 and 0.741 dB) and 0.10 dB above the finest, tightest run with it (0.5 ps, reltol 1e-5: 0.661 dB;
  tt 0.388 dB), so on the pessimistic side of every finer run for a row bounded from above. The one setting tried
  that came within 0.05 dB of that figure (0.5 ps, reltol 1e-4, 30-cycle steps) would take CI to about 66 minutes.
  The choice costs about 7.5 minutes of CI (about 22 minutes in all, from the time points of the runs; the bound is
  30). Shown by: the record's tables (comp_ci, the committed comp, reads as comp_tol_hold25 to the last digit;
  tran_tol is the committed tran); the committed decks also ran at ss_cold and ff_cold (`signoff sim
  signoff/rebanto.toml comp` and `tran`, `--samples 0`): comp_db 0.313 and 0.622 dB, vds_max_v 1.84 V at ff_cold,
  tran gain 14.66 and 19.35 dB, every check passing. Not shown: the mismatch runs at the new setting; compression
  under mismatch stood at 0.90 dB at ss_hot with the old one, and its nominal figure rose 0.06 dB.

## 31. The slow gain term is the drain feed node vdd_d; lowering its impedance was tried three ways (M1)
- Failed: two tones of -20 dBm at 10 MHz spacing read OIP3 13.18 dBm at tt, 11.56 at ss_hot, 13.37 at ss_cold and
  14.01 at ff_cold on the transistors (scratch runs of benches/oip3/twotone.sp's first step, extracted core, winding
  form, 2.5 ps, window 150 to 350 ns): ss_hot misses the stretch row's 12 dBm.
- Found: scratch runs at tt (extracted core; a step from -25 to -10 dBm available at 40 ns, back at 140 ns; the
  gain of each 5-cycle window) with each bias node held in turn by 1 uF to vss. Unheld, the gain falls 0.83 dB at
  the step and recovers 0.37 dB over about 20 ns (8.33 to 8.70 dB, vo/vs); held: vg 0.14 dB of recovery, vb_tail,
  vb_casc, vb_in, iref and the tank supply vtf unchanged (0.37 dB), vdd_d 0.04 dB, and the step's fall at once
  shrinks from 0.83 to 0.37 dB. vdd_d sags 0.11 V at once and 0.24 V after 100 ns (drive rises the output stage's
  class-AB current through the 23.5 ohm feed). In the two-tone run at tt, vdd_d held gives 16.07 dBm (IM3 -42.0
  dBc against -36.4), vg held 13.09 dBm (no gain): the node is vdd_d, at the envelope frequencies its impedance is
  the feed resistor.
- Tried at ss_hot (two tones, -20 dBm each; drain peak from one tone at -15 dBm available, about 4 dBm output, at
  ff_cold, where the drain_peak row is least met):
  1. the feed at 8 strips (17.6 ohm) for 6: OIP3 11.92 dBm; drain peak 1.93 V against 1.82 V (limit 1.98 V);
  2. the feed at 12 strips (11.75 ohm): 12.33 dBm; drain peak 2.03 V, over the oxide limit (P1);
  3. a 10 nF 0402 capacitor (0.1 ohm, 0.5 nH) from each vdd_d pin to ground on the board: 13.14 dBm (ideal hold:
     13.24), but the node's envelope time constant moves from tens of ns to about 0.47 us (23.5 ohm with 20 nF):
     every large-signal bench (comp's 24.5 ns steps, the model's 73 ns long steps) would read an unsettled droop,
     and the steady-state compression is unchanged.
  On-chip capacitance cannot reach the envelope frequencies (23.5 ohm at 10 MHz needs about 680 pF), and an
  active feed (a regulator holding vdd_d with tens of MHz of loop bandwidth) is a new drawn block.
- Kept: the circuit as it is; the stretch row oip3_transistors stands missed at ss_hot with its best figure in
  doc/oip3.md and signoff/pending. The slow term stays in the model (y = M(s) G(|u|) u, design notes 32).

## 32. The model read IM3 about 5 dB low without memory, and its first fit let the output fall at ff_cold (M1, M4)
- Seen: (a) the memoryless odd law read OIP3 17.15 dBm at tt and 14.16 dBm at ss_hot against the transistors'
  12.14 and 10.85 dBm (two tones, -20 dBm each, on the tree before design notes 31). (b) With the slow factor, the
  law's fast gain as a polynomial of degree 4 of log |G| in A^2: the model bench at ff_cold stopped with "the
  fitted describing function is not monotone: the output amplitude falls from table point 27 to 28", although the
  run's own output amplitude rises (1.347, 1.400, 1.455 V at -5.5, -4 and -2.5 dBm available, each step's mean,
  `signoff sim signoff/rebanto.toml model --samples 0 -j 4`); at degree 4 the small-signal error at ff_cold was
  -0.071 dB.
- Cause: (a) the driver's gain follows its own envelope through the drain feed (design notes 31) with a time
  constant near 17 ns, well inside a 10 MHz beat; a law of the amplitude alone cannot give that IM3. (b) A smooth
  polynomial cannot turn the hard knee of compression at ff_cold (the gain falls 2.5 dB over the last 4.5 dB of
  drive) without overshooting past it.
- Fix: (a) the law y = M(s) G(|u|) u of rebanto.law: M a slow gain of the available power through a first-order
  low-pass, fitted from three long steps of 73.5 ns (more than 3.8 time constants at every corner), G from sixteen
  short steps each divided by M at its window; the two sets of steps run as two transients side by side, each
  from the driver idle (one transient of both took 5 to 6 minutes a corner and made the planted fault's run,
  which repeats the model bench at the four corners, about 6 minutes of CI). The long steps at tt show a second, slower tail beside the 17 ns
  term, which one time constant does not hold: the slow fit leaves 0.05 to 0.17 dB (slow_fit_err_db at the four
  corners). (b) Degree 6, with the output amplitude's slope held positive over the whole range (a linear
  constraint on the coefficients, used only where the free fit breaks it): ff_cold fits within 0.061 dB, its small
  signal within 0.025 dB; tests/test_law.py holds a hard knee where the free fit falls. From the model bench
  at the four corners (`signoff sim signoff/rebanto.toml model --samples 0 -j 4`, extracted core, winding form,
  the two transients): the model's OIP3 13.16, 11.65, 13.44 and 13.70 dBm at tt, ss_hot, ss_cold and ff_cold; the
  transistors' in doc/oip3.md.
- Seen next: (c) with the two transients, the planted fault ind_shunt_loss_slip (the inductors' shunt loss a tenth
  of its value) was no longer caught: at tt the model bench fitted a time constant of 24.78 ns, its 73.5 ns long
  steps held fewer than three, and the bench stopped with that error before printing the drift from the committed
  parameters (CI in a clean clone, the fault's run); a bench that stops catches nothing.
- Cause: (c) the three-time-constant condition was an exit of the bench, not a figure.
- Fix: (c) the bench prints long_step_taus and the own row model_long_steps holds it to at least 3 at every corner;
  the drift is printed whatever the long steps held.

## 33. The behavioural model's two variants: tables that Verilator would not override, and the envelope band
- Seen: (a) Verilator 5.046 refused an array parameter sized by another parameter, G_GAIN_VV [G_N], when both were
  overridden ("Assignment pattern with too many elements", a scratch build). (b) The envelope variant's band, the
  near pole kept and the far pole's term taken at the carrier, strays 1.5 dB from the band-pass at FC +- 50 MHz for
  Q = 0.499 and divides by zero at Q = 1/2 (computed from its equations). (c) At FC +- 50 MHz the two variants
  parted by 0.086 dB with the synthetic law, where the near-pole error alone is 0.003 dB.
- Cause: (a) Verilator sizes the override's pattern by the default of G_N, not by its override, a known limitation
  of that version. (b) The residues grow as 1 / (p - p*) as the two poles meet. (c) The first-order hold of the
  envelope at 1 ns droops as about sinc^2 of f DT_S (0.07 dB at 50 MHz), and the linear interpolation of the
  fractional delay (41.5 ps) adds 0.017 dB.
- Fix: (a) the tables are arrays of 64 entries, written index-keyed with an unset default; G_N says how many are
  set, and the model checks that none past it is. (b) The envelope variant refuses Q below 1 (the passband variant
  takes Q from 0.3). (c) Stated in the envelope model (0.016 dB within +-10 MHz, 0.19 dB within +-50 MHz at the
  worst fractional delay) and in the datasheet (The behavioural model); the agreement test holds the variants to the difference
  that the equations give, within 0.01 dB. Shown by: tests/test_model_env.py.

## Open, not yet a failure of a row
- Start-up: the tran bench now prints t_powerup_ns, the time from the supply ramp's start until the output
  stage's current (its two drain chokes) stays within 1 % of its value at the end of the tone-off window: 236.1 ns
  at tt and 294.0 ns at ss_hot (extracted core, `make convergence`, on the tree of design notes 30), 292.4 ns at ss_cold and 280.0 ns at ff_cold
  (`signoff sim signoff/rebanto.toml tran --corner CORNER --samples 0`). The 430 ns
  of the bias block's scratch runs before the drawable schematic no longer stands; which node sets the time now
  (the input stage's bias nodes, about 4.6 pF on vb_in through 5.1 kohm, set it then) was not measured.
- The gain spread over the corners is about 7.5 dB (ss_hot to ff_cold, extracted; the datasheet's table of rows
  has the figures of the last sign-off run), and the gain margin at ss_hot is under 1 dB (design notes 29).
- Compression under mismatch at ss_hot stays under 1 dB with less margin than the nominal figure (the datasheet's
  row compression_mismatch); stage 1 carries about half of the compression there (comp1_db, datasheet).
- Supply power is read at the drive step at or above 3 dBm output (the datasheet's row supply_power).
- The drawn core is 229 um x 185 um (42,365 um^2), above the 200 um x 200 um (40,000 um^2) budget; no figure
  binds it.
- The transient figures move with ngspice's largest time step: in the two-tone deck (tt, extracted core) the gain
  at -14 dBm per tone reads 15.165, 15.388 and 15.546 dB at 10, 2.5 and 1.25 ps, and OIP3 at -20 dBm per tone
  11.995, 12.140 and 12.162 dBm. comp and tran were recorded (design notes 30); the model's sweep deck (4 ps), the comp
  crossing deck (4 ps) and the two-tone deck (2.5 ps) still run at ngspice's default reltol 1e-3 with 30-cycle or
  shorter settling, where comp's figures scattered by 0.2 dB. The small-signal agreement (model_agreement, 0.04 dB
  at tt) says the low-drive steps are close.
