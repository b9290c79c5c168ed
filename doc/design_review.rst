Design review table
===================

One row for each finding (R1 to R11, P1, P2, V1 to V3, S1 to S5). Each row gives the failing case, its severity
and why, the fix or the reason for none, the test or run that covers it, and its figure now with the run that
made it and its source.

Runs named below:

- **CI run**: ``signoff run signoff/rebanto.toml`` (``make check``) on this tree: every row at the four locked
  corners (tt 1.8 V 27 C; ss_hot 1.62 V 85 C, low R, high C; ss_cold 1.62 V -40 C, low R, high C; ff_cold
  1.98 V -40 C, high R, low C) and ten fixed mismatch seeds. Source: the drawn core extracted (C only) with the
  input stage from its schematic.
- **schematic runs**: ``signoff sim signoff/rebanto_schematic.toml sp kt comp iq tran loop --corner
  tt,ss_hot,ss_cold,ff_cold --samples 0`` on this tree. Source: the schematic (cells/ with the estimated wire
  loads).
- **core run**: ``signoff run signoff/rebanto_core.toml`` on this tree: DRC, LVS, extraction, iq_tracking_core and
  the planted layout fault. Source: the drawn core.
- **crossing runs**: ``make crossings`` (``doc/crossings.md``, which names each run and its conditions). Source:
  the extracted core with the schematic input stage.
- **tests**: ``python3 -m pytest -q tests`` (all pass).

.. list-table::
   :header-rows: 1
   :widths: 5 20 10 20 20 25

   * - Finding
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run
     - Figure now (run, source)
   * - R1
     - Rg, Rch, tank and termination resistors are shunt losses; a lock that paired fast-cold with low
       resistance and slow-hot with high resistance gave the stability corner about 24 % more damping than its
       worst case and the gain corner about 2.7 dB more gain.
     - High: a stability or gain failure at the true worst pairing would pass unseen.
     - The lock pairs ss_hot and ss_cold with low resistance and high capacitance, ff_cold with high resistance
       and low capacitance; the other pairings are crossing runs.
     - Every row at the four locked corners (signoff run, CI); the crossing runs.
     - Least mu_dm 1.3569 and K_T 1.3675, both at ff_cold; least gain 11.60 dB at ss_hot (CI run, extracted).
       Crossings: least mu_dm 1.3514 and least gain 14.09 dB (ss, 1.62 V, 85 C, high R, low C), least K_T 1.721
       (ss, 1.62 V, -40 C, high R, low C); every binding row met; the stretch row band_1db missed at all six
       (1.28 to 2.16 dB) (crossing runs, extracted).
   * - R2
     - At a frequency where Re Y11 and Re Y22 are both negative, K_T can read 2 to 3 on an unstable circuit
       (Re Y11 = Re Y22 = -4 mS, Y12 Y21 = j 1e-5 S^2 gives 3.2); K_T was planned at the output devices only.
     - High: an unstable device port would pass the kt row.
     - The kt post counts a frequency with Re Y11 <= 0 or Re Y22 <= 0 as failing (K_T taken negative), prints
       the frequency of the minimum, and also runs at the input device and its cascode (printed, not the row).
     - Tests ``test_kt_both_conductances_negative_fails``, ``test_kt_one_conductance_not_positive_fails``
       (tests/test_stability.py), ``test_negative_conductances_fail_although_the_formula_reads_high``
       (tests/test_post_kt.py); kt at every corner.
     - kt_min 1.995 at tt and 1.368 at ff_cold (both at 20 GHz), n_pos_fail 0 at every corner; kt_in_min 6.20 at
       tt, 4.70 at ff_cold (CI run, extracted).
   * - R3
     - The function figure was one 2.45 GHz bin in a late window; a 50 mV oscillation at 300 MHz or 8 GHz
       would leave gain_db near 14 dB and both function rows met.
     - High: an oscillating driver would pass the function rows.
     - The tran post fits the tone and harmonics 2 to 5 over whole cycles and refuses the gain figure (exit 1)
       when the residual is above -40 dBc, the fundamental moves more than 0.05 dB between two windows, or the
       output is not quiet (-40 dBc) in the tone-off window.
     - Tests ``test_non_harmonic_spur_at_minus_20_dbc_fails``, ``test_drifting_tone_fails``,
       ``test_oscillation_in_the_tone_off_window_fails`` (tests/test_tran.py); tran at every corner. The planted
       fault ``rch_length_slip`` fails mu_dm, not a function row: with it the driver stays stable in the tran
       bench's own 100 ohm terminations (Mu below 1 says that some passive termination oscillates, not this one).
     - Residual -88.0 dBc, drift 3.3e-4 dB, quiet -134.1 dBc (differential) and -114.4 dBc (common mode) at tt;
       worst residual -78.2 dBc at ff_cold (CI run, extracted). The planted fault ``rch_length_slip`` fails
       mu_dm at every corner (faults check of ``signoff run signoff/rebanto_schematic.toml``, schematic); applied
       by hand to a copy of the drawable schematic before the retune, sp at ff_cold gave mu_dm 0.7065 while tran
       at ff_cold still gave 22.17 dB with both modes ringing down.
   * - R4
     - With DC-blocked output ports Mu tends to 1 / abs(S22), 1.0001 to 1.0003 below about 100 MHz; the row would be
       decided in the fourth decimal, and a print of 1.000 can hide 0.9996.
     - Medium: a false pass or fail of the Mu rows at low frequency, not a circuit fault by itself.
     - Rlf (200 ohm, res_high_po) from each output to an off-core 68 nH to vss gives each port real loss below
       200 MHz; Mu printed at full precision with the frequency of each minimum; mu_dm_rf and mu_cm_rf printed
       over 0.5 to 20 GHz.
     - Test ``test_mu_just_below_one_prints_below_one`` (tests/test_post_sp.py, 0.99995); sp at every corner.
     - mu_dm 1.3908 at 10 MHz and mu_dm_rf 1.4978 at tt; least mu_dm 1.3569 at 10 MHz at ff_cold, mu_dm_rf 1.3953
       there (CI run, extracted).
   * - R5
     - A 100 ohm resistor across inp-inn terminates the differential mode only; in common mode the input pair
       is a source follower into the tail capacitance (about -0.4 mS at 2.45 GHz), so abs(S11cc) > 1 and mu_cm
       < 1 near 2 to 6 GHz at ff_cold.
     - High: a common-mode oscillation through the input.
     - The termination is two 50 ohm halves whose centre goes to vss through a 10 pF MIM capacitor (common mode
       sees about 25 ohm); sp prints the least Re Zin_cm.
     - sp at every corner (rezin_cm_min_ohm, mu_cm); crossing runs.
     - Least Re Zin_cm 24.1 ohm at tt (3.55 GHz), 20.4 ohm at ss_cold, 26.8 ohm at ff_cold; mu_cm 1.3571 at
       ff_cold (CI run, extracted); least over the crossings 20.8 ohm (ff, 1.98 V, -40 C, low R, high C)
       (crossing runs, extracted).
   * - R6
     - The 1 nH supply line and about 10 pF of Cs resonate near 1.6 GHz, leaving about 12 ohm on vdd at 2.45 GHz;
       output common-mode current returns through the interstage tank to the output gates, loop gain 0.6 to 1.6
       near 2.5 to 2.7 GHz at ff_cold.
     - High: a common-mode oscillation in band.
     - The tank returns to its own node vtf: 20 ohm from vdd and 9.1 pF, and a 34 ohm common-mode-only return
       (design notes, item 4). The loop gain itself (budget <= 0.3 at ff_cold) is computed by no bench: the
       common-mode rows stand for it.
     - kt and sp.mu_cm at ff_cold; tran at ff_cold, whose kick now rings the common mode (V1).
     - mu_cm 1.3571, kt_min 1.368, tran common-mode ring-down -59.6 dB at ff_cold (CI run, extracted).
   * - R7
     - An inductor with a fixed series R of w0 L / 10 has Q 0.04 at 10 MHz and 1.2 at 300 MHz, so choke and tank
       modes are damped 5 to 200 times more than a Q-10 part allows; vss at an ideal ground hides coupling
       through a shared return.
     - High: low-frequency modes would be hidden from every stability row.
     - ind_q10 has a series-loss and a shunt-loss form, both Q 10 at 2.45 GHz; sp, kt and loop run both and
       report the worse; the fixture returns vss through 0.15 nH (Q 10) shared by both stages. Large-signal
       benches (comp, iq, tran) use the shunt form, whose DC resistance is that of a real choke (design notes,
       item 6).
     - sp, kt and loop at every corner, both forms; test ``test_sp_figures_worse_of_both_forms``
       (tests/test_post_sp.py).
     - mu_dm series 1.3908, shunt 1.4803 at tt; series 1.3569, shunt 1.3953 at ff_cold (CI run, extracted).
   * - R8
     - At 3 dBm out the input pair steers 3.2 mA of a 4 mA tail at tt and 92 to 105 % at ss_hot, losing 0.5 to
       1.8 dB before the output stage compresses.
     - Medium: it eats the margin of the 1 dB compression row at ss_hot.
     - Stage 1 degenerated with res_high_po for linear range; comp prints the interstage compression (comp1_db).
     - comp at ss_hot (compression row) and at tt.
     - comp1_db 0.145 dB at tt, 0.484 dB at ss_hot; comp_db 0.708 dB at ss_hot, 0.899 dB worst of ten mismatch
       samples there (CI run, extracted).
   * - R9
     - A diode-connected replica at Vds about 0.6 V against output drains near 1.75 V: I_out / (N I_rep) near
       1.7 to 2.1, moving 7 to 9 % between 1.62 and 1.98 V and 6 to 7 % over temperature.
     - Medium: the bias current, and with it gain and power, off by up to a factor of 2.
     - The replica's drain is held at the output drains' supply node vdd_d by a common-gate loop (its stability:
       P2); iq prints Iq / (N I_rep) at each temperature; iq crossing runs at 1.62 and 1.98 V.
     - iq at every corner; iq crossings at 1.62 and 1.98 V (typical process); tests in tests/test_iq.py.
     - At tt iq_dev_pct 4.29 %, ratio 0.944 (-40 C) to 1.023 (85 C) (CI run, extracted); 4.30 % on the core
       alone (core run, extracted). At 1.62 V 4.88 %, ratio 0.911 to 0.997; at 1.98 V 3.95 %, ratio 0.969 to 1.045
       (crossing runs, extracted).
   * - R10
     - Idle power 26.5 mW at tt was the budget; at 3 dBm the class-AB current and the bias branches bring it to
       about 34 mW against a 30 mW target.
     - Low: the 40 mW row still holds; the target is a budget.
     - comp.pdc_mw is the largest supply power from idle to 3 dBm output, reference included. The 32 mW design
       target is not met; no change made, as the row holds with 1.8 mW to spare.
     - comp at tt (supply_power row); iq prints pdc_idle_mw.
     - pdc_mw 38.04 mW (read at the step at or above 3 dBm), idle 21.97 mW at tt (CI run, extracted).
   * - R11
     - Choke-fed drains swing above vdd: at 3 dBm and 1.98 V the drain peaks near 2.3 V with about 2.0 V
       gate-to-drain; 6 dB more drive reaches 2.6 to 2.9 V; no figure recorded it.
     - High: oxide stress on the output devices.
     - comp prints vds_max_v and vgd_max_v; own rows drain_peak and gate_drain_peak (<= 1.98 V at 3 dBm) at every
       corner; a comp crossing bench (benches/crossings/comp_ext.sp) steps the drive past 9 dBm output at
       ff_cold and prints the peaks up to 9 dBm.
     - comp at every corner; the comp crossing at ff_cold; tests ``test_ext_*`` (tests/test_comp.py).
     - 1.842 V and 1.246 V at 3 dBm at ff_cold (CI run, extracted). Up to 9 dBm out at ff_cold, 7.2 dB of drive
       past the 3 dBm point: 1.842 V drain-source (the largest at the smallest drive), 1.341 V gate-drain
       (crossing runs, extracted).
   * - P1
     - The choke-fed drains exceeded the 1.98 V device limit at 3 dBm at ff_cold (the same failure as R11, found
       again on the plan's circuit).
     - High: oxide stress on the output devices.
     - Both chokes are fed from vdd through a 23.5 ohm feed (six strips) decoupled by 10 pF, the replica's drain
       held at that node; own row drain_peak at every corner.
     - comp at every corner (drain_peak, gate_drain_peak).
     - 1.842 V at ff_cold, 1.685 V at tt (CI run, extracted).
   * - P2
     - The replica bias loop (common-gate hold of the replica's drain) was not shown stable.
     - Medium: a bias loop that rings or oscillates would move every figure.
     - The loop bench: Tian's two-injection loop gain at the break between vgo and vg, with the real vg load, both
       inductor forms; own row bias_loop_pm >= 45 deg at every corner.
     - loop at every corner; loop crossings.
     - Phase margin 86.5 deg at tt (unity gain 60.8 MHz), 71.4 deg at ff_cold (CI run, extracted); least over the
       crossings 81.4 deg (crossing runs, extracted).
   * - V1
     - The driver is exactly symmetric and the tran bench saved only the differential output: the differential
       output stayed at 1e-13 V through power-up at ff_cold, so no differential mode was excited before the tone,
       and a common-mode oscillation would not have appeared in the judged signal.
     - High: an oscillation in either mode could pass the function rows.
     - The tran bench adds a 20 mV, 1 ns kick in series with the p side's EMF at 255 ns (tone-off window), which
       reaches inp through its 50 ohm source resistor, and saves both outputs. The post judges the differential
       (outp - outn) and common-mode ((outp + outn) / 2) output: each must ring down by 20 dB or more from
       256.5-261.5 ns to 266.5-271.5 ns (rms about a straight line, which takes out the bias still settling),
       printed as kick_decay_dm_db and kick_decay_cm_db; both outputs must be quiet (-40 dBc) from 280 to 350 ns,
       after the ring-down; else the gain figure is refused.
     - Tests in tests/test_tran.py: ``test_decaying_ring_passes_with_its_ring_down``,
       ``test_sustained_ring_is_refused``, ``test_slow_ring_down_is_refused`` (each mode),
       ``test_growing_common_mode_ring_is_refused``, ``test_common_mode_oscillation_in_the_quiet_window_fails``,
       missing, garbled or short kick and columns; tran at every corner.
     - Ring-down, differential / common mode: -135.3 / -67.0 dB at tt, -130.3 / -62.1 dB at ss_hot, -129.5 /
       -61.0 dB at ss_cold, -136.5 / -59.6 dB at ff_cold; quiet common mode -114.4 dBc at tt, -82.7 dBc at
       ss_hot (CI run, extracted).
   * - V2
     - mu_dm 1.064, in band, and K_T 1.204, both at ff_cold, where the gain is 20.1 dB against 11.85
       dB at ss_hot; the plan asks Mu >= 1.1 extracted and layout adds gate-to-drain coupling (S2).
     - High: the stability margin is gone before layout.
     - Restore margin on the schematic before drawing, with the layout allowances in place: the drawable
       schematic (tank loss, two-strip gate RC, 73 ohm Rch, wider input pair).
     - mu_dm and kt on the extracted core at every corner.
     - Extracted: mu_dm 1.3569 and K_T 1.3675 at ff_cold, gain 11.60 dB at ss_hot and 19.61 dB at ff_cold (CI
       run). The design targets (Mu >= 1.1, K_T >= 1.2 at every corner, gain >= 11.5 dB at ss_hot) hold. The
       first schematic with the allowances and the old networks read mu_dm 1.0041 and K_T 0.9946 at ff_cold
       (design notes 14).
   * - V3
     - The review table was docs/review.md with columns finding, test, status, figure; the specification asks
       for doc/design_review.rst with the failing case, its severity, the fix or the reason for none, and the test
       or run.
     - Low: where and how the record is kept; no circuit.
     - docs/ became doc/; this table replaces docs/review.md.
     - This file.
     - This file.
   * - S1
     - The kit's Magic generator draws res_high_po at least 0.5 um long, silently: one 5.73 um strip is about 96
       to 100 ohm against the schematic's 84 ohm Rch, which puts mu_dm near 0.98 at ff_cold; LVS does not compare
       resistor bodies. XRt (w = 1 um) is no kit width.
     - High: an unstable driver that DRC and LVS pass.
     - Parallel strips at legal sizes: Rch two 5.73 um strips a side (73 ohm after the margin rework, V2), XRt
       1.41 um wide, every strip at least 0.51 um long (design notes 17); all corners rerun on the schematic
       before drawing.
     - sp at every corner on the schematic with legal sizes, then on the extracted core.
     - Every core resistor at a kit width and at least 0.51 um long (design notes 17); Rch 73 ohm as two 146 ohm
       strips a side. DRC clean in both decks and LVS match (core run); mu_dm 1.3569 at ff_cold (CI run,
       extracted).
   * - S2
     - The in-band negative drain conductance is linear in gate-to-drain capacitance; 6 to 8 fF more than the
       model's 63 fF reaches Mu = 1 at ff_cold and about 13 fF reaches K_T = 1; the kit's 128-finger cell alone
       extracts 8.5 fF from gate to source and drain.
     - High: layout coupling erases the ff_cold margin.
     - A 10 fF gate-to-drain allowance per side in the estimated wire loads with every row met; no drain metal
       beside or over a gate strap; the extracted coupling printed.
     - sp and kt at every corner with the allowance; the extracted coupling, printed by ``make coupling``
       (rebanto.extracted, tests/test_extracted.py).
     - 9.48 fF extracted from each output gate to its drain (allowance 10 fF) (``make coupling``, in CI); mu_dm
       1.3569 and K_T 1.3675 at ff_cold (CI run, extracted).
   * - S3
     - The bulks of XMs and XMs2 are on x, XMref's on vdd_d, XMref2's on sh and the mirror's on vdd; one shared
       well shorts them, removes the common-gate loop and fails LVS.
     - High: the bias loop would be shorted out and LVS fails.
     - A well per bulk net: each PMOS of the bias block drawn in an n-well of its own, tied to its bulk net;
       twin devices (XMs and XMs2, XMref and XMref2) side by side in one row.
     - LVS of the drawn core; loop and iq on the extracted core.
     - LVS match of the drawn core, each PMOS in an n-well of its own on its bulk net (core run); bias_loop_pm
       71.4 deg at ff_cold, iq_tracking 4.29 % (CI run, extracted).
   * - S4
     - The 0.15 nH shared ground return alone once took mu_cm from 1.02 to about 0.5 (design notes, item 4); a
       200 um x 10 um vss ring side is about 0.16 nH, and Magic extracts no inductance.
     - High: a common-mode instability that extraction cannot show.
     - The output sources on their own short, wide straps to the vss pins; the drawn path's estimated inductance
       added to the fixture's ground return, with Mu still met.
     - sp (mu_cm) at every corner with the added return inductance.
     - 0.05 nH in the fixture's ground return (drawn straps about 55 um x 3.4 um a side, about 0.04 nH); mu_cm
       1.3571 at ff_cold (CI run, extracted).
   * - S5
     - Seven of nine core MIM capacitors exceed the generator's 30 um side, which it draws silently at 30 um
       (1.82 pF for an 8 pF Cout); each 30 um unit adds about 18 fF of bottom plate, so five units of Cout add
       about 90 fF to each drain (+43 % on what the choke resonates).
     - Medium: LVS catches the size, but the units' parasitics detune the choke and tank.
     - Arrays of units written as the same repeated instances in the schematic; the per-unit parasitics in the
       wire-load estimate and in the choke and tank retune.
     - sp at every corner with the arrays; LVS of the drawn core.
     - LVS match with every MIM as 30 um units (core run); dp 23.3 fF and drp 149.6 fF to substrate extracted a
       side; after the retune (tank 7.5 nH, chokes 14 nH, design notes 20) flatness at most 0.44 dB (CI run,
       extracted).
