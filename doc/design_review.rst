Design review table
===================

One row for each finding (R1 to R11, P1, P2, V1 to V3, S1 to S5, D1 to D5, M1 to M4, E1 to E3). Each row gives
the failing case, its severity and why, the fix or the reason for none ("not built yet" where the fix is still to
be made), the test or run that covers it, and where its figure stands. A figure that the datasheet holds is named
there by its row or table rather than copied; the datasheet's tables are generated from the sign-off runs and name
them (doc/datasheet.md, the runs table). Any other figure names the run that made it and its source.

Runs named below:

- **CI run**: ``signoff run`` on signoff/rebanto.toml (every row at the four locked corners, tt 1.8 V 27 C;
  ss_hot 1.62 V 85 C, low R, high C; ss_cold 1.62 V -40 C, low R, high C; ff_cold 1.98 V -40 C, high R, low C;
  and ten fixed mismatch seeds; source: the drawn core extracted, C only, with the input stage from its
  schematic), on signoff/rebanto_schematic.toml (the rows stated on the schematic) and on
  signoff/rebanto_core.toml (DRC, LVS, extraction, iq_tracking_core and the planted layout fault), as ``make
  check`` runs them. The datasheet's tables come from these runs.
- **crossing runs**: ``make crossings`` (``doc/crossings.md``, generated, which names each run, its conditions and
  its source).
- **scratch run**: an ngspice run outside the repository, named only so that the history reads straight; not
  reproducible from the repository.
- **tests**: ``python3 -m pytest -q tests`` (all pass).

.. list-table::
   :header-rows: 1
   :widths: 5 20 10 20 20 25

   * - Finding
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run
     - Figure: where it stands (run, source)
   * - R1
     - Rg, Rch, tank and termination resistors are shunt losses; a lock that paired fast-cold with low
       resistance and slow-hot with high resistance gave the stability corner about 24 % more damping than its
       worst case and the gain corner about 2.7 dB more gain.
     - High: a stability or gain failure at the true worst pairing would pass unseen.
     - The lock pairs ss_hot and ss_cold with low resistance and high capacitance, ff_cold with high resistance
       and low capacitance; the other pairings are crossing runs.
     - Every row at the four locked corners (signoff run, CI); the crossing runs.
     - Datasheet, table of rows: mu_dm and kt (worst at ff_cold), gain (worst at ss_hot), extracted, CI run. The
       other pairings: doc/crossings.md (crossing runs), which names each run and source; band_1db is missed there
       as in the rows.
   * - R2
     - At a frequency where Re Y11 and Re Y22 are both negative, K_T can read 2 to 3 on an unstable circuit
       (Re Y11 = Re Y22 = -4 mS, Y12 Y21 = j 1e-5 S^2 gives 3.2); K_T was computed at the output devices only.
     - High: an unstable device port would pass the kt row.
     - The kt post counts a frequency with Re Y11 <= 0 or Re Y22 <= 0 as failing (K_T taken negative), prints
       the frequency of the minimum, and also runs at the input device and its cascode (printed, not the row).
     - Tests ``test_kt_both_conductances_negative_fails``, ``test_kt_one_conductance_not_positive_fails``
       (tests/test_stability.py), ``test_negative_conductances_fail_although_the_formula_reads_high``
       (tests/test_post_kt.py); kt at every corner.
     - Datasheet: row kt; Stability beyond the rows (the frequency of the least K_T, and K_T of the input device
       and its cascode, at each corner; CI run, extracted). The kt bench prints n_pos_fail, the count of
       frequencies with a conductance not positive, at every corner.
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
     - Datasheet: rows function_tt and function; the tran bench prints residual_dbc, drift_db, quiet_dbc and
       quiet_cm_dbc at every corner (CI run). The planted fault rch_length_slip fails mu_dm at every corner
       (faults check of signoff run signoff/rebanto_schematic.toml, schematic). Scratch run: the slip applied by
       hand to a copy of the drawable schematic before the retune gave mu_dm 0.7065 in sp at ff_cold, while tran
       at ff_cold still gave 22.17 dB with both modes ringing down.
   * - R4
     - With DC-blocked output ports Mu tends to 1 / abs(S22), 1.0001 to 1.0003 below about 100 MHz; the row would be
       decided in the fourth decimal, and a print of 1.000 can hide 0.9996.
     - Medium: a false pass or fail of the Mu rows at low frequency, not a circuit fault by itself.
     - Rlf (200 ohm, res_high_po) from each output to an off-core 68 nH to vss gives each port real loss below
       200 MHz; Mu printed at full precision with the frequency of each minimum; mu_dm_rf and mu_cm_rf printed
       over 0.5 to 20 GHz.
     - Test ``test_mu_just_below_one_prints_below_one`` (tests/test_post_sp.py, 0.99995); sp at every corner.
     - Datasheet: rows mu_dm and mu_cm (printed to three decimals, and with the digits that show the side of the
       limit wherever rounding would hide it); Stability beyond the rows (Mu over 0.5 to 20 GHz at each corner).
       The sp bench prints each figure at full precision with the frequency of its minimum.
   * - R5
     - A 100 ohm resistor across inp-inn terminates the differential mode only; in common mode the input pair
       is a source follower into the tail capacitance (about -0.4 mS at 2.45 GHz), so abs(S11cc) > 1 and mu_cm
       < 1 near 2 to 6 GHz at ff_cold.
     - High: a common-mode oscillation through the input.
     - The termination is two 50 ohm halves whose centre goes to vss through five 30 um MIM units, 9.1 pF (common
       mode sees about 25 ohm); sp prints the least Re Zin_cm.
     - sp at every corner (rezin_cm_min_ohm, mu_cm); crossing runs.
     - Datasheet: Stability beyond the rows (least common-mode Re Zin at each corner), row mu_cm (CI run,
       extracted); doc/crossings.md (crossing runs).
   * - R6
     - The 1 nH supply line and about 10 pF of Cs resonate near 1.6 GHz, leaving about 12 ohm on vdd at 2.45 GHz;
       output common-mode current returns through the interstage tank to the output gates, loop gain 0.6 to 1.6
       near 2.5 to 2.7 GHz at ff_cold.
     - High: a common-mode oscillation in band.
     - The tank returns to its own node vtf: 20 ohm from vdd and 9.1 pF, and a 34 ohm common-mode-only return
       (design notes, item 4). The loop gain itself (budget <= 0.3 at ff_cold) is computed by no bench: the
       common-mode rows stand for it.
     - kt and sp.mu_cm at ff_cold; tran at ff_cold, whose kick now rings the common mode (V1).
     - Datasheet: rows mu_cm and kt (worst at ff_cold); Power-up (the common-mode kick ring-down at each corner)
       (CI run, extracted).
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
     - Datasheet: rows mu_dm, mu_cm and kt, each the worst of the forms (two then, three since D3; CI run); the
       sp bench prints each form's figures (for example mu_dm_series, mu_dm_shunt).
   * - R8
     - At 3 dBm out the input pair steers 3.2 mA of a 4 mA tail at tt and 92 to 105 % at ss_hot, losing 0.5 to
       1.8 dB before the output stage compresses.
     - Medium: it eats the margin of the 1 dB compression row at ss_hot.
     - Stage 1 degenerated with res_high_po for linear range; comp prints the interstage compression (comp1_db).
     - comp at ss_hot (compression row) and at tt.
     - Datasheet: rows compression and compression_mismatch; Large signal (compression and its interstage part at
       each corner) (CI run, extracted).
   * - R9
     - A diode-connected replica at Vds about 0.6 V against output drains near 1.75 V: I_out / (N I_rep) near
       1.7 to 2.1, moving 7 to 9 % between 1.62 and 1.98 V and 6 to 7 % over temperature.
     - Medium: the bias current, and with it gain and power, off by up to a factor of 2.
     - The replica's drain is held at the output drains' supply node vdd_d by a common-gate loop (its stability:
       P2); iq prints Iq / (N I_rep) at each temperature; iq crossing runs at 1.62 and 1.98 V.
     - iq at every corner; iq crossings at 1.62 and 1.98 V (typical process); tests in tests/test_iq.py.
     - Datasheet: rows iq_tracking (extracted and schematic) and iq_tracking_core; Power, idle current and power-
       up (Iq / (N I_rep) at -40, 27 and 85 C, tt). The iq crossings at 1.62 and 1.98 V: doc/crossings.md
       (crossing runs).
   * - R10
     - Idle power 26.5 mW at tt was the budget; at 3 dBm the class-AB current and the bias branches bring it to
       about 34 mW against a 30 mW target.
     - Low: the 40 mW row still holds; the target is a budget.
     - comp.pdc_mw is the largest supply power from idle to 3 dBm output, reference included. The 32 mW design
       target is not met; no change made, as the row holds (datasheet, row supply_power).
     - comp at tt (supply_power row); iq prints pdc_idle_mw.
     - Datasheet: row supply_power (extracted and schematic); the idle table and Large signal (supply power at 3
       dBm output at each corner) (CI run).
   * - R11
     - Choke-fed drains swing above vdd: at 3 dBm and 1.98 V the drain peaks near 2.3 V with about 2.0 V
       gate-to-drain; 6 dB more drive reaches 2.6 to 2.9 V; no figure recorded it.
     - High: oxide stress on the output devices.
     - comp prints vds_max_v and vgd_max_v; own rows drain_peak and gate_drain_peak (<= 1.98 V at 3 dBm) at every
       corner; a comp crossing bench (benches/crossings/comp_ext.sp) steps the drive past 9 dBm output at
       ff_cold and prints the peaks up to 9 dBm.
     - comp at every corner; the comp crossing at ff_cold; tests ``test_ext_*`` (tests/test_comp.py).
     - Datasheet: rows drain_peak and gate_drain_peak; Large signal (both peaks at each corner) (CI run,
       extracted). Past 3 dBm, up to 9 dBm output at ff_cold: doc/crossings.md (comp crossing).
   * - P1
     - The choke-fed drains exceeded the 1.98 V device limit at 3 dBm at ff_cold (the same failure as R11, found
       again on the circuit as first built).
     - High: oxide stress on the output devices.
     - Both chokes are fed from vdd through a 23.5 ohm feed (six strips) decoupled by five 30 um MIM units (9.1 pF), the replica's drain
       held at that node; own row drain_peak at every corner.
     - comp at every corner (drain_peak, gate_drain_peak).
     - Datasheet: row drain_peak (CI run, extracted).
   * - P2
     - The replica bias loop (common-gate hold of the replica's drain) was not shown stable.
     - Medium: a bias loop that rings or oscillates would move every figure.
     - The loop bench: Tian's two-injection loop gain at the break between vgo and vg, with the real vg load, both
       inductor forms; own row bias_loop_pm >= 45 deg at every corner.
     - loop at every corner; loop crossings.
     - Datasheet: row bias_loop_pm; Stability beyond the rows (bias loop gain at 1 kHz, unity-gain frequency and
       phase margin at each corner) (CI run, extracted). Loop crossings: doc/crossings.md.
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
     - Datasheet: Power-up (the ring-down of each mode after the kick at each corner) (CI run, extracted); the
       tran bench prints quiet_dbc and quiet_cm_dbc at every corner.
   * - V2
     - mu_dm 1.064, in band, and K_T 1.204, both at ff_cold, where the gain is 20.1 dB against 11.85
       dB at ss_hot; the layout step's design target is Mu >= 1.1 extracted, and layout adds gate-to-drain coupling
       (S2).
     - High: the stability margin is gone before layout.
     - Restore margin on the schematic before drawing, with the layout allowances in place: the drawable
       schematic (tank loss, two-strip gate RC, 73 ohm Rch, wider input pair).
     - mu_dm and kt on the extracted core at every corner.
     - Datasheet: rows mu_dm and kt (worst at ff_cold) and gain (worst at ss_hot), extracted (CI run); the layout
       step's design targets (Mu >= 1.1, K_T >= 1.2 at every corner, gain >= 11.5 dB at ss_hot) are read against
       them. The first schematic with the allowances and the old networks read mu_dm 1.0041 and K_T 0.9946 at
       ff_cold (design notes 14).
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
     - Every core resistor at a kit width and at least 0.51 um long, and the input stage's strips too (design
       notes 17); DRC of both decks and LVS in the core run (datasheet, runs table); row mu_dm (CI run,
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
     - make coupling (in CI) prints cgd_p_ff and cgd_n_ff, the drawn gate-to-drain coupling of each output device:
       9.05 fF a side against the 10 fF allowance on the redrawn core (make coupling after the sign-off runs of
       this tree; 9.48 fF before the redraw, design notes 20); rows mu_dm and kt
       (datasheet, CI run, extracted).
   * - S3
     - The bulks of XMs and XMs2 are on x, XMref's on vdd_d, XMref2's on sh and the mirror's on vdd; one shared
       well shorts them, removes the common-gate loop and fails LVS.
     - High: the bias loop would be shorted out and LVS fails.
     - A well per bulk net: each PMOS of the bias block drawn in an n-well of its own, tied to its bulk net;
       twin devices (XMs and XMs2, XMref and XMref2) side by side in one row.
     - LVS of the drawn core; loop and iq on the extracted core.
     - LVS of the drawn core, each PMOS in an n-well of its own on its bulk net (core run; datasheet, runs table);
       rows bias_loop_pm and iq_tracking (datasheet, CI run, extracted).
   * - S4
     - The 0.15 nH shared ground return alone once took mu_cm from 1.02 to about 0.5 (design notes, item 4); a
       200 um x 10 um vss ring side is about 0.16 nH, and Magic extracts no inductance.
     - High: a common-mode instability that extraction cannot show.
     - The output sources on their own short, wide straps to the vss pins; the drawn path's estimated inductance
       added to the fixture's ground return, with Mu still met.
     - sp (mu_cm) at every corner with the added return inductance.
     - The return inductance stands in the fixture (benches/fixture.sp), which names its parts; row mu_cm
       (datasheet, CI run, extracted). D4 carries each half's own strap estimate.
   * - S5
     - Seven of nine core MIM capacitors exceed the generator's 30 um side, which it draws silently at 30 um
       (1.82 pF for an 8 pF Cout); each 30 um unit adds about 18 fF of bottom plate, so five units of Cout add
       about 90 fF to each drain (+43 % on what the choke resonates).
     - Medium: LVS catches the size, but the units' parasitics detune the choke and tank.
     - Arrays of units written as the same repeated instances in the schematic; the per-unit parasitics in the
       wire-load estimate and in the choke and tank retune.
     - sp at every corner with the arrays; LVS of the drawn core.
     - LVS match with every MIM as 30 um units (core run); the extracted node capacitances stand in the wire-load
       comment of cells/rebanto_output.spice (design notes 20); row flatness (datasheet, CI run, extracted).
   * - D1
     - At 3 dBm output the output stage draws about 2.1 times its idle current; read from the drawn core, each
       side's feed current reached its metal 3 riser through a via2 box of 2 cuts (about 4.2 mA a cut against the
       kit's 0.48 mA average at Tj 90 C, technology LEF), the 0.6 um riser carried about 14 mA/um against 6.8, and
       the 1.8 um metal 2 vdd and vdd_d buses about 9.3 mA/um against 2.8 near their single pins. No run checked
       current density.
     - High: electromigration of the drawn supply paths in service, which no simulation shows.
     - Redrawn from the current (layout/core.py): a vdd, vdd_d and vss pin per half; the drain feed beside its
       own pins in the top band; each row's sources through 2 + 2 cut stacks to a metal 4 and 5 plate and a metal
       3, 4 and 5 strap to the half's pin; the drain spine doubled on metal 4. The layout script writes the table
       of DC path segments (build/layout/dc_paths.txt: layer, width or cut count, share of the half's current);
       the comp post step prints em_ratio, the largest segment current over the kit's limit at its own supply
       current at 3 dBm output (each half taken as half of it); an own row holds em_ratio <= 1 at every corner.
     - comp at every corner (row em_ratio, comp.em_ratio; the worst segment is a row's metal 3 drain bar); the
       tests of rebanto.em (tests/test_em.py: a known segment, a factor of 2 in width or cut count, unequal
       segments in both orders, a missing or garbled table).
     - The row's figure is in the datasheet (table of rows, em_ratio, with its worst corner). Design notes 24.
   * - D2
     - Extraction is capacitance only, so no simulation saw the drawn metal's resistance: about 13 ohm of bus and
       riser beside the 23.5 ohm feed and about 2.2 ohm in each half's source path. A scratch schematic run at tt
       with 1.6 ohm a side in the sources, 5.2 ohm in vdd and 8 ohm in vdd_d moved gain from 16.01 to 14.62 dB and
       compression at 3 dBm from 0.53 to 1.09 dB; at ss_hot, where the compression row is judged, it gave 1.74 dB.
     - High: the compression row would fail at ss_hot unseen.
     - The layout script prints each path's drawn resistance (sheet and cut resistance, typical); the top level
       carries it as series resistors named Rw (and each source strap's estimated inductance, Lw) at the core's
       pins in cells/rebanto_wires.spice, so both the extracted and the schematic configurations see it; make
       layout stops when the two differ by more than 5 %. The first run with the drawn source straps lost 1 dB of
       gain and took compression to 0.96 dB at ss_hot (design notes 25); metal 5 on the strap and the choke
       damping raised to 112 ohm mended it. What stays inside the core (the drain metal between the fingers and
       Cout, 0.445 ohm a half) was added in one scratch run: gain -0.014 dB at tt, -0.016 dB at ss_hot,
       compression +0.007 dB at ss_hot (design notes 26).
     - Every row of both configurations with rebanto_wires (CI run); the scratch run of design notes 26.
     - The rows' figures are in the datasheet (table of rows: gain, compression, supply_power).
   * - D3
     - ind_q10 stays inductive to 20 GHz, where Mu and K_T have their least values at every corner, while a real
       inductor carries winding capacitance (the kit's largest spiral, 2 x 4.96 nH, about 205 fF across its
       windings, self-resonant near 3.5 GHz differentially); the datasheet stated no requirement for the parts.
     - High: stability shown against inductors that no part or drawn spiral matches.
     - ind_q10 has a third form with a winding capacitance set by each inductor's least self-resonance; sp and kt
       keep the worst of the three forms, the large-signal benches run the third alone; the datasheet's
       application table (Off-core inductors) gives each inductor's value, tolerance, Q (10, not a least: the
       stability rows rest on the parts' loss), least self-resonance and DC resistance; a crossing holds the rows
       at the tolerance limits.
     - sp and kt at every corner with three forms (CI run); the crossing at the tolerance limits (make crossings).
     - The rows' figures are in the datasheet (table of rows: mu_dm, mu_cm, kt; Off-core inductors); the crossing
       in doc/crossings.md.
   * - D4
     - The drawn halves return through their own straps (about 0.085 nH and 2.2 ohm a side) to one vss pin, while
       the fixture's shared 0.15 + 0.05 nH return reaches the common mode only and cannot degenerate the
       differential mode; a package return of 0.3 to 1 nH was never run.
     - Medium: the stability and gain rows have not seen the differential degeneration or a package's return.
     - Each half's sources leave on their own strap to their own pin (vss_p, vss_n); rebanto_wires returns each
       through its own strap estimate (0.305 ohm and 0.044 nH, from the drawn size), then the fixture's shared
       return (lret, 0.15 nH). The estimates stand at the core's pins in the top level, beside the other drawn
       paths, so that every bench and both configurations see them; a crossing runs 0.5 nH of shared return at
       ff_cold (corner ff_cold_ret0p5: sp, kt, tran).
     - sp, kt and tran at every corner (CI run); the crossing at ff_cold_ret0p5 (make crossings).
     - The rows' figures are in the datasheet (table of rows: mu_dm, mu_cm, kt, gain); the crossing in
       doc/crossings.md.
   * - D5
     - The crossing record named a commit with uncommitted changes and called every row met on the schematic,
       while the README said that the crossings ran on the extracted core.
     - Medium: the crossing record could be neither reproduced nor read for its source.
     - The crossing table names the commit it ran on and each run's netlist source (extracted core or schematic);
       the crossings are rerun on a clean commit after D1 to D4.
     - make crossings and the tests of its table generator.
     - doc/crossings.md (generated; it names its commit and each run's source).
   * - M1
     - The model reads IM3 about 10 dB low, so the oip3 row is met on a wrong figure: with two tones of -20 dBm at
       10 MHz spacing on the extracted core, the transistors give OIP3 12.14 (tt), 10.85 (ss_hot), 12.08 (ss_cold)
       and 12.44 dBm (ff_cold) against the model's 17.15, 14.16, 18.04 and 16.27 dBm (make oip3-transistors at tt,
       scratch two-tone runs at the other corners). Long drive steps at tt show a slow gain term (time constant
       about 20 ns) that the sweep's 5 ns steps do not reach.
     - High: transmitter simulations see too little IM3, and the stretch row reads met on a figure the transistors
       miss.
     - Circuit: the slow term is the drain feed node vdd_d (scratch runs holding each bias node in turn); three
       ways of lowering its impedance were tried at ss_hot and none kept (a wider feed raises the drain peak past
       the oxide limit, a board capacitor slows the node to about 0.47 us), design notes 31; the stretch rows oip3
       and oip3_transistors stand missed at ss_hot on signoff/pending with their best figures. Model: the law
       y = M(s) G(|u|) u (rebanto.law), M a slow gain of the available power through a first-order low-pass, G
       the fast complex gain, both fitted in one run of the model bench per corner (two transients side by side,
       short steps and long ones, each long step holding more than three time constants; design notes 32); the own row oip3_agreement (benches/oip3/oip3.toml) and make
       oip3-transistors at every corner.
     - tests/test_law.py (a synthetic law of known memory: the time constant within 5 %, two-tone IM3 within
       0.3 dB, a memoryless fit that the test tells apart; a hard knee; garbled or missing sweep data fails);
       make oip3-transistors at the four corners; the own row model_long_steps (each long step at least three
       fitted time constants) in the CI run.
     - doc/oip3.md (generated; transistors, extracted core, and model, every corner); the datasheet's model
       table (tau_ns, OIP3 of the model).
   * - M2
     - The model's parameters exist only under build/; the datasheet printed f0 in GHz, and +f0=2.4571 passes the
       model's range check and gives -190 dB; the plusargs q, f0 and tau are global, so one simulation holds one
       corner and their names clash with other models.
     - High: a unit slip gives a silent zero output in a transmitter simulation.
     - Module parameters with their units in their names (F0_HZ, TAU_S, ...), checked at elaboration against
       physical ranges with a message that names the unit; one generated parameter file per corner,
       model/corners/rebanto_CORNER.svh, written by the model bench (make model-params) and compared in CI with
       the fresh fit (own row model_params_drift, at most 1 in units of each entry's tolerance, rebanto.modelparams);
       plusargs only override, under a per-instance prefix (rebanto\_ by default).
     - tests/test_modelparams.py and tests/test_model.py (write, read, compare in both orders; an f0 in GHz
       refused; a plusarg without the prefix ignored); the planted fault ind_shunt_loss_slip, caught by
       model_params_drift in the CI run.
     - Datasheet, table of rows (model_params_drift) and the model table.
   * - M3
     - Under Verilator the passband model simulates 0.9 to 1.9 us a wall second, about 17 minutes per millisecond
       of transmission; it has no enable or reset and is live from t = 0, while the driver takes some hundreds of
       ns to bias (datasheet, Power-up).
     - Medium: too slow for transmitter simulations, and no start state.
     - A complex-envelope variant (model/rebanto_env.sv: real I and Q in and out, a 1 ns clock, reset, enable, a
       500 ns warm-up before valid) of the same law and the same parameter files; make model-speed prints the
       simulated time per wall second of each variant and their ratio, measured in one run (design notes 33).
     - tests/test_model_env.py (the two variants on one envelope: gain within 0.05 dB, two-tone IM3 within
       0.3 dB; reset, enable and valid); tests/test_model_example.py (the include example builds and runs with the
       typical corner's file); make model-speed.
     - Datasheet, The behavioural model (speed figures with their run).
   * - M4
     - At tt the fitted quintic is 0.089 dB low at -25 dBm and 0.094 dB high at -14.5 dBm, and a1 reads 0.124 dB
       low (0.22 dB at ff_cold); model_agreement passes because this cancels the offset between the inductor
       forms. A known cubic fitted below its compression and held past its fitted drive gives a 1 dB compression
       amplitude of 0.78 V instead of 1.08 V.
     - Medium: the model's small-signal terms and its law past the fitted range are misplaced.
     - The fast gain is a monotone table of the describing function from 0 to the sweep's largest drive (its
       stated valid range), held past it at the last output amplitude with one warning; the model is compared
       with the transistors in the inductor form it was fitted in (the winding form), and the offset between the
       forms and the law's small-signal error are printed as figures of their own (form_offset_db,
       law_small_err_db).
     - tests/test_law.py (a known law beyond its fitted range holds its output amplitude); tests/test_model.py
       (the warning past the range, once); the model bench at every corner in the CI run.
     - Datasheet, the model table (form offset, small-signal error, the row model_agreement).
   * - E1
     - Figures were repeated across the documents, and the copies disagreed: the power-up time as 280 ns against
       about 430 ns; the design notes gave the tran deck's step as 4 ps where it steps at 10 ps; the review
       table's figures, its power margin among them, came from older runs; rebanto_input still held 16 res_high_po
       strips at l = 0.5 um, which Magic's P+poly.1a rejects; comments cited planning documents that the
       repository does not hold; make layout failed when PDK_ROOT was unset.
     - Medium: a reader cannot tell which figure holds; the strips would fail DRC once the input stage is drawn.
     - One home for each figure: the datasheet's tables are generated from the sign-off run folders by make
       datasheet (rebanto.datasheet), rounded for readers, and name their run, with each run's verdict and the
       files changed since; the power-up time is the tran bench's t_powerup_ns, shown from the run (the generator
       fails when it is missing and signoff/pending does not list it); the README is a front page whose headline
       rows come from the same generator and runs; this table and the design notes point to the datasheet's rows
       and tables, and to each deck's own tran line for its step, instead of copying them; the documents cite no
       planning document; the input stage's strips are 0.51 um long (design notes 17). Not changed yet: make
       layout without PDK_ROOT, and the citations of a planning document in the Makefile, layout/core.py and the
       crossing table's generator.
     - tests/test_datasheet.py (rounding: a known value for each unit, the side of a limit, garbled values and
       units refused; each generated table: a known answer, a missing or garbled run refused, a figure missing and
       not pending refused); make datasheet after the CI run; reading.
     - Datasheet, runs table (each run's verdict and what changed since).
   * - E2
     - A user lacks the views that RF IP ships: no Touchstone file although the sp bench makes all four ports; no
       S22 or reverse isolation; no harmonic levels although the tran post fits them; no absolute maximum ratings
       and no iref compliance.
     - Medium: a user cannot simulate or protect the driver from the datasheet alone.
     - make touchstone writes doc/touchstone/rebanto_CORNER.s4p (generated, headed by its run) from the sp
       bench's runs; the sp post prints the output return loss in both modes and the largest reverse transmission
       over the band; the tran post prints the harmonics it fits and the iref pin's voltage and headroom; the
       datasheet gains Absolute maximum ratings (the 1.98 V supply among them, 30 mV past the 1.95 V to which the
       kit documents its 1.8 V device models as valid), Reference current input, and RF views. The inductor
       requirements are D3's application table.
     - tests/test_touchstone.py, tests/test_post_sp.py, tests/test_tran.py, tests/test_comp.py (known answers,
       either order of the forms or steps, garbled inputs fail); the sp, tran and comp benches in the CI run.
     - Datasheet, Absolute maximum ratings, Reference current input, RF views.
   * - E3
     - The transient figures depend on the time step and on short settling: the two-tone gain at -14 dBm per tone
       read 15.17, 15.39 and 15.55 dB at 10, 2.5 and 1.25 ps; comp holds each drive step 12 ns with 5 ns of
       settling, before the bias memory (about 20 ns) settles.
     - Medium: compression and the model's law may move with the step.
     - The convergence record, doc/convergence.md: comp and tran once at half and a quarter of their largest step
       and with each drive step held three times the bias memory, separating the step's error from the
       tolerances'; the CI step is chosen where the compression row moves by less than 0.05 dB.
     - The recorded convergence run (doc/convergence.md).
     - doc/convergence.md; the chosen step stands in each deck's tran line.
