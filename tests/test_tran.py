"""The tran post step and the checks of R3 and V1, on synthetic power-up records.

Record: 100 ns at 40 points a cycle of 2.45 GHz. A power-up ring (0.5 GHz, 0.2 V, 2 ns decay) dies out before the
tone-off window (20 to 40 ns). At 21 ns a 20 mV kick, 1 ns long, rings both output modes: the differential output
(vo) 10 mV at 3 GHz, the common-mode output (vc) 2 mV at 1.5 GHz, each with a 1 ns envelope unless a test says
otherwise; the ring-down is judged from the early window (23 to 26 ns) to the late one (29 to 32 ns), and the quiet
window runs from 33 to 40 ns. The late window starts 6 ns after the early one, a whole number of cycles of both
rings (18 and 9), so a ring of envelope time constant tau reads exactly -20 log10(e) 6 ns / tau. The tone starts at
41 ns with a -20 dBm available EMF; vo = 0.3 V DC plus 14 dB of transducer gain times an envelope
1 - exp(-(t - 41 ns) / 2 ns); vc = 0.9 V DC; windows 60 to 80 ns and 80 to 100 ns. The supply ramp starts at 0; the
output stage's current rises as 7.9 mA (1 - exp(-t / 1.5 ns)), within 1 % of its final value (the mean over 35 to
40 ns) from 1.5 ns ln 100 = 6.908 ns. The iref pin's voltage steps from 0 to 0.7 V at 10 ns and the supply from 0
to 1.8 V at 5 ns; a test may add a dip to either.
"""

import numpy as np
import pytest

from conftest import write_schedule, write_wrdata
from rebanto import MeasurementError, tone

F0 = 2.45e9
T_ON = 41e-9
TAU = 2e-9
A_S = np.sqrt(8 * 100 * 1e-5)           # peak EMF for Pav = -20 dBm
G_LIN = np.sqrt(10 ** 1.4 / 4)          # 14 dB: G = 4 g^2
T_KICK, KICK_W, KICK_A = 21e-9, 1e-9, 20e-3
EARLY, LATE, T_QUIET = (23e-9, 26e-9), (29e-9, 32e-9), 33e-9
RINGS = {"dm": (10e-3, 3e9), "cm": (2e-3, 1.5e9)}    # amplitude (V) and frequency of each mode's kick ring
SCHEDULE = [F0, 20e-9, 40e-9, 60e-9, 80e-9, 80e-9, 100e-9,
            T_KICK, KICK_W, KICK_A, *EARLY, *LATE, T_QUIET]
DB_E = 20 * np.log10(np.e)               # dB per neper
I_FINAL, TAU_I = 7.9e-3, 1.5e-9         # the output stage's current: final value and power-up time constant
T_POWERUP = TAU_I * np.log(100)          # 6.908 ns: within 1 % from here
SCHEDULE = SCHEDULE + [0.0]              # the supply ramp's start


def split(columns):
    """(scale, vectors) of a record, for write_wrdata."""
    return columns[0], list(columns[1:])


def ring(t, mode, tau):
    """The kick's ring of one mode; tau=None is a sustained ring."""
    amplitude, f = RINGS[mode]
    x = t - T_KICK
    envelope = np.ones_like(t) if tau is None else np.exp(-np.clip(x, 0, None) / tau)
    return np.where(x >= 0, amplitude * envelope * np.sin(2 * np.pi * f * x), 0.0)


def record(extra=None, tau=TAU, drift_db=0.0, t_on=T_ON, tau_dm=1e-9, tau_cm=1e-9, extra_cm=None, kick_a=KICK_A,
           extra_i=None, t_ramp=0.0, viref=0.7, vsupply=1.8, extra_viref=None):
    t = np.arange(int(round(100e-9 * F0 * 40)) + 1) / (F0 * 40)
    on = t >= t_on
    vs = np.where(on, A_S * np.sin(2 * np.pi * F0 * (t - t_on)), 0.0)
    envelope = np.where(on, 1 - np.exp(-(t - t_on) / tau), 0.0)
    envelope *= 10 ** (drift_db / 20 * np.clip((t - 60e-9) / 20e-9, 0, None))   # drift_db per 20 ns from 60 ns
    vo = 0.3 + G_LIN * envelope * vs + 0.2 * np.exp(-t / 2e-9) * np.sin(2 * np.pi * 0.5e9 * t)
    vo = vo + ring(t, "dm", tau_dm)
    vc = 0.9 + ring(t, "cm", tau_cm)
    vk = np.where((t >= T_KICK) & (t <= T_KICK + KICK_W), kick_a, 0.0)
    if extra is not None:
        vo = vo + extra(t)
    if extra_cm is not None:
        vc = vc + extra_cm(t)
    iout = np.where(t >= t_ramp, I_FINAL * (1 - np.exp(-(t - t_ramp) / TAU_I)), 0.0)
    if extra_i is not None:
        iout = iout + extra_i(t)
    v_pin = np.where(t >= 10e-9, viref, 0.0)
    if extra_viref is not None:
        v_pin = v_pin + extra_viref(t)
    v_sup = np.where(t >= 5e-9, vsupply, 0.0)
    return t, vs, vo, vc, vk, iout, v_pin, v_sup


def write_run(run_dir, schedule=SCHEDULE, **kwargs):
    write_wrdata(run_dir / "tran.txt", *split(record(**kwargs)))
    write_schedule(run_dir / "tran_sched.txt", schedule)
    return run_dir


def test_clean_tone_passes_with_its_gain(tmp_path, post_runner):
    code, fig, out, err = post_runner("tran", write_run(tmp_path))
    assert code == 0, err
    assert fig["gain_db"] == pytest.approx(14.0, abs=0.01)
    assert fig["residual_dbc"] < -80
    assert abs(fig["drift_db"]) < 1e-3
    assert fig["quiet_dbc"] < -80 and fig["quiet_cm_dbc"] < -80
    # a 1 ns envelope over 6 ns: 6 nepers, -52.1 dB, in both modes
    assert fig["kick_decay_dm_db"] == pytest.approx(-6 * DB_E, abs=0.05)
    assert fig["kick_decay_cm_db"] == pytest.approx(-6 * DB_E, abs=0.05)
    # envelope within 0.1 dB when exp(-x / 2 ns) <= 1 - 10^(-0.1/20): x = 2 ns * 4.470 = 8.94 ns; the cycle-by-cycle
    # fit reports the end of the first settled cycle, up to about one cycle (0.41 ns) later
    assert 8.9 <= fig["settle_ns"] <= 9.7
    assert out.splitlines()[0].startswith("gain_db = ")
    assert [line.split(" = ")[0] for line in out.splitlines()] == [
        "gain_db", "residual_dbc", "drift_db", "quiet_dbc", "quiet_cm_dbc", "kick_decay_dm_db", "kick_decay_cm_db",
        "settle_ns", "hd2_dm_dbc", "hd3_dm_dbc", "hd2_cm_dbc", "tone_pav_dbm", "tone_pout_dbm", "viref_idle_v",
        "iref_headroom_v", "t_powerup_ns"]
    # a pure tone: no harmonic above the fit's floor; the drive is the record's -20 dBm, out 14 dB above it
    assert max(fig["hd2_dm_dbc"], fig["hd3_dm_dbc"], fig["hd2_cm_dbc"]) < -80
    assert fig["tone_pav_dbm"] == pytest.approx(-20.0, abs=1e-3)
    assert fig["tone_pout_dbm"] == pytest.approx(-6.0, abs=0.01)


def test_settling_time_scales_with_the_envelope(tmp_path, post_runner):
    code, fig, _, err = post_runner("tran", write_run(tmp_path, tau=1e-9))
    assert code == 0, err
    assert 4.4 <= fig["settle_ns"] <= 5.3


@pytest.mark.parametrize("f_spur", [0.3e9, 0.37 * F0, 8e9])
def test_non_harmonic_spur_at_minus_20_dbc_fails(tmp_path, post_runner, f_spur):
    spur = 0.1 * G_LIN * A_S     # -20 dBc of the output fundamental
    code, fig, out, err = post_runner("tran", write_run(
        tmp_path, extra=lambda t: np.where(t >= T_ON, spur * np.sin(2 * np.pi * f_spur * t), 0.0)))
    assert code == 1
    assert "gain_db" not in fig and "residual_dbc" in fig
    assert "gain figure refused" in err and "residual" in err
    assert -23 < fig["residual_dbc"] < -19


def test_harmonics_are_not_residual(tmp_path, post_runner):
    # -20 dBc second and -30 dBc third harmonic belong to the fit: the gain figure stands
    def harmonics(t):
        phase = 2 * np.pi * F0 * (t - T_ON)
        return np.where(t >= T_ON, G_LIN * A_S * (0.1 * np.cos(2 * phase) + 0.03 * np.sin(3 * phase)), 0.0)
    code, fig, _, err = post_runner("tran", write_run(tmp_path, extra=harmonics))
    assert code == 0, err
    assert fig["residual_dbc"] < -80
    assert fig["hd2_dm_dbc"] == pytest.approx(-20.0, abs=0.01)
    assert fig["hd3_dm_dbc"] == pytest.approx(20 * np.log10(0.03), abs=0.01)     # -30.46 dBc


@pytest.mark.parametrize("h2, h3", [(0.1, 0.03), (0.02, 0.2)])
def test_harmonic_levels_known_answer(tmp_path, post_runner, h2, h3):
    """The second and third harmonic of the differential output, each in dBc of its fundamental, in both orders of
    size; the common-mode output's second (0.05 of the differential fundamental's amplitude) in power: 2 x 0.05,
    -20 dBc, where reading it as an amplitude ratio would give -26 dBc."""
    def harmonics(t):
        phase = 2 * np.pi * F0 * (t - T_ON)
        return np.where(t >= T_ON, G_LIN * A_S * (h2 * np.cos(2 * phase + 0.4) - h3 * np.sin(3 * phase)), 0.0)

    def second_cm(t):
        return np.where(t >= T_ON, 0.05 * G_LIN * A_S * np.sin(2 * 2 * np.pi * F0 * (t - T_ON)), 0.0)
    code, fig, _, err = post_runner("tran", write_run(tmp_path, extra=harmonics, extra_cm=second_cm))
    assert code == 0, err
    assert fig["hd2_dm_dbc"] == pytest.approx(20 * np.log10(h2), abs=0.01)
    assert fig["hd3_dm_dbc"] == pytest.approx(20 * np.log10(h3), abs=0.01)
    assert fig["hd2_cm_dbc"] == pytest.approx(-20.0, abs=0.01)
    assert fig["tone_pav_dbm"] == pytest.approx(-20.0, abs=1e-3)


def test_harmonics_are_read_at_window_2(tmp_path, post_runner):
    """A third harmonic present in window 1 alone (60 to 80 ns) is not the figure."""
    def third(t):
        return np.where((t >= 60e-9) & (t < 80e-9), 0.1 * G_LIN * A_S * np.sin(3 * 2 * np.pi * F0 * (t - T_ON)), 0.0)
    code, fig, _, err = post_runner("tran", write_run(tmp_path, extra=third))
    assert fig["hd3_dm_dbc"] < -80


@pytest.mark.parametrize("viref, vsupply", [(0.62, 1.62), (0.81, 1.98)])
def test_iref_pin_voltage_and_headroom(tmp_path, post_runner, viref, vsupply):
    code, fig, _, err = post_runner("tran", write_run(tmp_path, viref=viref, vsupply=vsupply))
    assert code == 0, err
    assert fig["viref_idle_v"] == pytest.approx(viref, abs=1e-9)
    assert fig["iref_headroom_v"] == pytest.approx(vsupply - viref, abs=1e-9)


def test_iref_pin_voltage_is_the_quiet_window_mean(tmp_path, post_runner):
    """The pin's voltage is averaged over the quiet window (33 to 40 ns) alone: a 0.1 V rise in its first half reads
    as 0.05 V, and a 1 V excursion before it (at power-up, 10 to 20 ns) is not read."""
    def steps(t):
        return np.where((t >= 33e-9) & (t < 36.5e-9), 0.1, 0.0) + np.where((t >= 10e-9) & (t < 20e-9), 1.0, 0.0)
    code, fig, _, err = post_runner("tran", write_run(tmp_path, extra_viref=steps))
    assert code == 0, err
    assert fig["viref_idle_v"] == pytest.approx(0.75, abs=2e-3)
    assert fig["iref_headroom_v"] == pytest.approx(1.05, abs=2e-3)


def test_record_without_the_iref_columns_fails(tmp_path, post_runner):
    write_run(tmp_path)
    t, vectors = split(record())
    write_wrdata(tmp_path / "tran.txt", t, vectors[:5])
    code, _, out, err = post_runner("tran", tmp_path)
    assert code == 1 and out == ""
    assert "line 1 has 10 columns, expected 14" in err


def test_garbled_iref_column_fails(tmp_path, post_runner):
    write_run(tmp_path)
    replace_cell(tmp_path / "tran.txt", 1200, 11, "0.7V")
    code, _, out, err = post_runner("tran", tmp_path)
    assert code == 1 and out == ""
    assert "line 1201, column 12 (viref)" in err and "not a number" in err


def test_drifting_tone_fails(tmp_path, post_runner):
    code, fig, _, err = post_runner("tran", write_run(tmp_path, drift_db=0.2))
    assert code == 1
    assert fig["drift_db"] == pytest.approx(0.2, abs=0.01)
    assert "moved +0.2" in err


def test_small_drift_passes(tmp_path, post_runner):
    code, fig, _, err = post_runner("tran", write_run(tmp_path, drift_db=0.03))
    assert code == 0, err
    assert fig["drift_db"] == pytest.approx(0.03, abs=0.005)


def test_oscillation_in_the_tone_off_window_fails(tmp_path, post_runner):
    # 50 mV at 300 MHz from 33 to 40 ns (the quiet window, after the ring-down): rms 35 mV against a 158 mV rms
    # tone, -13 dBc
    code, fig, _, err = post_runner("tran", write_run(
        tmp_path, extra=lambda t: np.where((t >= 33e-9) & (t < 40e-9), 0.05 * np.sin(2 * np.pi * 0.3e9 * t), 0.0)))
    assert code == 1
    assert fig["quiet_dbc"] == pytest.approx(20 * np.log10(0.05 / (G_LIN * A_S)), abs=0.3)
    assert "tone-off output" in err


def test_tone_starting_inside_the_tone_off_window_fails(tmp_path, post_runner):
    code, _, _, err = post_runner("tran", write_run(tmp_path, t_on=35e-9))
    assert code == 1 and "inside the tone-off window" in err


def test_windows_out_of_order_fail(tmp_path, post_runner):
    code, _, _, err = post_runner("tran", write_run(
        tmp_path, schedule=[F0, 20e-9, 40e-9, 80e-9, 100e-9, 60e-9, 80e-9] + SCHEDULE[7:]))
    assert code == 1 and "in that order" in err


def test_window_beyond_the_record_fails(tmp_path, post_runner):
    code, _, _, err = post_runner("tran", write_run(
        tmp_path, schedule=[F0, 20e-9, 40e-9, 60e-9, 80e-9, 80e-9, 120e-9] + SCHEDULE[7:]))
    assert code == 1 and "not inside the data" in err


def test_missing_schedule_fails(tmp_path, post_runner):
    write_run(tmp_path)
    (tmp_path / "tran_sched.txt").unlink()
    code, _, out, err = post_runner("tran", tmp_path)
    assert code == 1 and out == "" and "tran_sched.txt: missing file" in err


# ---- V1: the kick's ring-down in each mode

@pytest.mark.parametrize("mode", ["dm", "cm"])
@pytest.mark.parametrize("tau, expected_db", [(2e-9, -3 * DB_E), (1.5e-9, -4 * DB_E)])
def test_decaying_ring_passes_with_its_ring_down(tmp_path, post_runner, mode, tau, expected_db):
    # 2 ns envelope: 3 nepers over the 6 ns between the windows, -26.06 dB; 1.5 ns: -34.74 dB (a factor of 2 in
    # the decay would read -13.03 or -52.12 dB)
    code, fig, _, err = post_runner("tran", write_run(tmp_path, **{f"tau_{mode}": tau}))
    assert code == 0, err
    assert fig[f"kick_decay_{mode}_db"] == pytest.approx(expected_db, abs=0.05)
    other = "cm" if mode == "dm" else "dm"
    assert fig[f"kick_decay_{other}_db"] == pytest.approx(-6 * DB_E, abs=0.05)
    assert "gain_db" in fig


@pytest.mark.parametrize("mode, words", [("dm", "differential output"), ("cm", "common-mode output")])
def test_sustained_ring_is_refused(tmp_path, post_runner, mode, words):
    code, fig, _, err = post_runner("tran", write_run(tmp_path, **{f"tau_{mode}": None}))
    assert code == 1
    assert "gain_db" not in fig
    assert "gain figure refused" in err and f"{words} after the kick" in err
    assert abs(fig[f"kick_decay_{mode}_db"]) < 0.05
    other = "cm" if mode == "dm" else "dm"
    assert fig[f"kick_decay_{other}_db"] == pytest.approx(-6 * DB_E, abs=0.05)


@pytest.mark.parametrize("mode, words", [("dm", "differential output"), ("cm", "common-mode output")])
def test_slow_ring_down_is_refused(tmp_path, post_runner, mode, words):
    # 4 ns envelope: 1.5 nepers, -13.03 dB, short of the 20 dB that a ring must fall between the windows
    code, fig, _, err = post_runner("tran", write_run(tmp_path, **{f"tau_{mode}": 4e-9}))
    assert code == 1
    assert fig[f"kick_decay_{mode}_db"] == pytest.approx(-1.5 * DB_E, abs=0.05)
    assert f"{words} after the kick" in err and "less than 20 dB" in err


def test_growing_common_mode_ring_is_refused(tmp_path, post_runner):
    # a common-mode ring growing by e over 3 ns: +2 nepers, +17.37 dB; the differential output never sees it
    code, fig, _, err = post_runner("tran", write_run(tmp_path, tau_cm=-3e-9))
    assert code == 1
    assert fig["kick_decay_cm_db"] == pytest.approx(2 * DB_E, abs=0.05)
    assert fig["kick_decay_dm_db"] == pytest.approx(-6 * DB_E, abs=0.05)
    assert fig["quiet_dbc"] < -80
    assert "common-mode output after the kick" in err


def test_common_mode_oscillation_in_the_quiet_window_fails(tmp_path, post_runner):
    # 50 mV at 300 MHz on the common-mode output alone from 33 to 40 ns: -13 dBc of the tone
    code, fig, _, err = post_runner("tran", write_run(
        tmp_path, extra_cm=lambda t: np.where((t >= 33e-9) & (t < 40e-9), 0.05 * np.sin(2 * np.pi * 0.3e9 * t), 0.0)))
    assert code == 1
    assert fig["quiet_cm_dbc"] == pytest.approx(20 * np.log10(0.05 / (G_LIN * A_S)), abs=0.3)
    assert fig["quiet_dbc"] < -80
    assert "tone-off common-mode output" in err


def test_slow_drift_is_not_a_ring(tmp_path, post_runner):
    # the bias still settling: 0.1 mV/ns of common-mode drift from 20 ns to the tone (0.3 mV across a ring-down
    # window, as much as the early ring's rms) leaves the ring-down alone, and the quiet window at -58 dBc
    code, fig, _, err = post_runner("tran", write_run(
        tmp_path, extra_cm=lambda t: np.where((t >= 20e-9) & (t < T_ON), 1e5 * (t - 20e-9), 0.0)))
    assert code == 0, err
    assert fig["kick_decay_cm_db"] == pytest.approx(-6 * DB_E, abs=0.05)
    assert fig["quiet_cm_dbc"] == pytest.approx(20 * np.log10(0.7e-3 / np.sqrt(12) / (G_LIN * A_S / np.sqrt(2))),
                                                 abs=0.1)


def test_missing_kick_fails(tmp_path, post_runner):
    code, _, _, err = post_runner("tran", write_run(tmp_path, kick_a=0.0))
    assert code == 1 and "kick's EMF peaks at 0 V" in err


def test_kick_at_half_its_scheduled_emf_fails(tmp_path, post_runner):
    code, _, _, err = post_runner("tran", write_run(tmp_path, kick_a=KICK_A / 2))
    assert code == 1 and "not the scheduled 0.02 V" in err


def test_no_ring_after_the_kick_fails(tmp_path, post_runner):
    # a common-mode output that does not move at all: nothing to judge, which is no pass
    old = RINGS["cm"]
    RINGS["cm"] = (0.0, old[1])
    try:
        code, fig, _, err = post_runner("tran", write_run(tmp_path))
    finally:
        RINGS["cm"] = old
    assert code == 1
    assert "kick_decay_cm_db" not in fig and "no ring to judge" in err


def test_kick_windows_out_of_order_fail(tmp_path, post_runner):
    schedule = SCHEDULE[:10] + [*LATE, *EARLY, T_QUIET, 0.0]
    code, _, _, err = post_runner("tran", write_run(tmp_path, schedule=schedule))
    assert code == 1 and "the kick, its early and late windows" in err


def test_unequal_kick_windows_fail(tmp_path, post_runner):
    schedule = SCHEDULE[:12] + [29e-9, 33e-9, 33e-9, 0.0]
    code, _, _, err = post_runner("tran", write_run(tmp_path, schedule=schedule))
    assert code == 1 and "not as long as its early one" in err


def test_old_schedule_without_the_kick_fails(tmp_path, post_runner):
    code, _, _, err = post_runner("tran", write_run(tmp_path, schedule=SCHEDULE[:7]))
    assert code == 1 and "7 rows, expected 16" in err


def test_record_without_the_common_mode_column_fails(tmp_path, post_runner):
    write_run(tmp_path)
    t, vs, vo, *_ = record()
    write_wrdata(tmp_path / "tran.txt", t, [vs, vo])
    code, _, out, err = post_runner("tran", tmp_path)
    assert code == 1 and out == ""
    assert "line 1 has 4 columns, expected 14" in err


def replace_cell(path, line_index, column_index, text):
    """Overwrite one cell of a wrdata file (0-based line and column) with text."""
    lines = path.read_text().splitlines()
    cells = lines[line_index].split()
    cells[column_index] = text
    lines[line_index] = " ".join(cells)
    path.write_text("\n".join(lines) + "\n")


def test_garbled_common_mode_column_fails(tmp_path, post_runner):
    write_run(tmp_path)
    replace_cell(tmp_path / "tran.txt", 1000, 5, "1.2.3e-04")
    code, _, out, err = post_runner("tran", tmp_path)
    assert code == 1 and out == ""
    assert "line 1001, column 6 (vc)" in err and "not a number" in err


def test_nan_in_the_kick_column_fails(tmp_path, post_runner):
    write_run(tmp_path)
    replace_cell(tmp_path / "tran.txt", 2100, 7, "nan")
    code, _, _, err = post_runner("tran", tmp_path)
    assert code == 1 and "line 2101, column 8 (vk)" in err and "not a finite number" in err


def test_ring_down_known_answer_on_its_own():
    # the measure itself: rms about a line, 0.5 GHz ring with a 2.5 ns envelope, windows 4 ns apart (2 cycles):
    # -20 log10(e) 4 / 2.5 = -13.90 dB; a line added to the ring does not move it
    t = np.linspace(0, 20e-9, 20001)
    x = np.exp(-t / 2.5e-9) * np.sin(2 * np.pi * 0.5e9 * t) + 3e6 * t
    early = tone.window_rms_detrended(t, x, 2e-9, 6e-9, "x")
    late = tone.window_rms_detrended(t, x, 6e-9, 10e-9, "x")
    assert tone.ratio_db(late, early) == pytest.approx(-4 / 2.5 * DB_E, abs=0.01)


def test_fit_recovers_a_known_phasor_on_uneven_steps():
    # uneven time steps (as the simulator takes them): the trapezoid-weighted fit still finds DC, fundamental,
    # and a third harmonic exactly
    rng = np.random.default_rng(3)
    t = np.sort(np.concatenate(([0.0, 4 / F0], rng.uniform(0, 4 / F0, 600))))
    x = 0.1 + 0.5 * np.cos(2 * np.pi * F0 * t + 0.3) + 0.05 * np.cos(2 * np.pi * 3 * F0 * t - 1.0)
    fit = tone.fit_tone(t, x, F0, 0.0, 4 / F0, "x")
    assert fit.dc == pytest.approx(0.1, abs=1e-9)
    assert fit.phasors[0] == pytest.approx(0.5 * np.exp(0.3j), abs=1e-9)
    assert fit.phasors[2] == pytest.approx(0.05 * np.exp(-1.0j), abs=1e-9)
    assert fit.residual_rms < 1e-9


def test_coarse_sampling_is_refused():
    t = np.arange(0, 4 / F0, 1 / (10 * F0))     # 10 points a cycle: too coarse for the fifth harmonic
    with pytest.raises(MeasurementError, match="coarser than"):
        tone.fit_tone(t, np.cos(2 * np.pi * F0 * t), F0, 0.0, 3 / F0, "x")


# ---- the power-up time: the output stage's current within 1 % of its final value, from the supply ramp's start

SAMPLE = 1 / (F0 * 40)     # the record's time step


def test_powerup_known_answer(tmp_path, post_runner):
    # 1.5 ns ln 100 = 6.908 ns; a factor of 2 in the time constant or a 0.1 % band would read 3.5 or 10.4 ns
    code, fig, _, err = post_runner("tran", write_run(tmp_path))
    assert code == 0, err
    assert fig["t_powerup_ns"] == pytest.approx(T_POWERUP * 1e9, abs=SAMPLE * 1e9)


def test_powerup_counts_from_the_ramp_start(tmp_path, post_runner):
    # the same current 2 ns later, with the ramp's start scheduled at 2 ns: the same 6.908 ns
    code, fig, _, err = post_runner("tran", write_run(tmp_path, schedule=SCHEDULE[:15] + [2e-9], t_ramp=2e-9))
    assert code == 0, err
    assert fig["t_powerup_ns"] == pytest.approx(T_POWERUP * 1e9, abs=SAMPLE * 1e9)


def test_record_starting_just_after_the_ramp_passes(tmp_path, post_runner):
    # ngspice writes its first point after 0 (at 20 fs); here the record starts one sample (10 ps) after the ramp
    write_run(tmp_path)
    t, vectors = split(record())
    write_wrdata(tmp_path / "tran.txt", t[1:], [v[1:] for v in vectors])
    code, fig, _, err = post_runner("tran", tmp_path)
    assert code == 0, err
    assert fig["t_powerup_ns"] == pytest.approx(T_POWERUP * 1e9, abs=2 * SAMPLE * 1e9)


def test_ramp_before_the_record_fails(tmp_path, post_runner):
    code, _, _, err = post_runner("tran", write_run(tmp_path, schedule=SCHEDULE[:15] + [-5e-9]))
    assert code == 1 and "the supply ramp must start" in err


def test_powerup_is_read_after_the_last_excursion(tmp_path, post_runner):
    # within 1 % from 6.9 ns, then 3 % high from 12 to 17 ns: the current reaches its band early but stays in it
    # only from 17 ns
    bump = lambda t: np.where((t >= 12e-9) & (t < 17e-9), 0.03 * I_FINAL, 0.0)  # noqa: E731
    code, fig, _, err = post_runner("tran", write_run(tmp_path, extra_i=bump))
    assert code == 0, err
    assert fig["t_powerup_ns"] == pytest.approx(17.0, abs=SAMPLE * 1e9)


def test_powerup_late_in_the_tone_off_window(tmp_path, post_runner):
    # still 2 % low up to 34 ns, after the kick's ring-down and before the final-value window (35 to 40 ns)
    late = lambda t: np.where(t < 34e-9, -0.02 * I_FINAL, 0.0)  # noqa: E731
    code, fig, _, err = post_runner("tran", write_run(tmp_path, extra_i=late))
    assert code == 0, err
    assert fig["t_powerup_ns"] == pytest.approx(34.0, abs=SAMPLE * 1e9)


def test_current_settling_inside_its_final_window_is_refused(tmp_path, post_runner):
    # 2 % low up to 37 ns: no power-up time can be read, and the gain figure is refused
    late = lambda t: np.where(t < 37e-9, -0.02 * I_FINAL, 0.0)  # noqa: E731
    code, fig, _, err = post_runner("tran", write_run(tmp_path, extra_i=late))
    assert code == 1
    assert "gain_db" not in fig and "t_powerup_ns" not in fig
    assert "not within 1% of its final value" in err


def test_kick_excursion_is_no_part_of_powerup(tmp_path, post_runner):
    # the kick (21 ns) pulls the current 5 % low until 25 ns: left out, the power-up time stays 6.908 ns
    dip = lambda t: np.where((t >= 21.5e-9) & (t < 25e-9), -0.05 * I_FINAL, 0.0)  # noqa: E731
    code, fig, _, err = post_runner("tran", write_run(tmp_path, extra_i=dip))
    assert code == 0, err
    assert fig["t_powerup_ns"] == pytest.approx(T_POWERUP * 1e9, abs=SAMPLE * 1e9)


def test_no_output_stage_current_fails(tmp_path, post_runner):
    code, _, _, err = post_runner("tran", write_run(tmp_path, extra_i=lambda t: -I_FINAL * (1 - np.exp(-t / TAU_I))))
    assert code == 1 and "no current to settle" in err


def test_record_without_the_current_column_fails(tmp_path, post_runner):
    write_run(tmp_path)
    t, vs, vo, vc, vk, _, viref, vsup = record()
    write_wrdata(tmp_path / "tran.txt", t, [vs, vo, vc, vk, viref, vsup])
    code, _, out, err = post_runner("tran", tmp_path)
    assert code == 1 and out == ""
    assert "line 1 has 12 columns, expected 14" in err


def test_garbled_current_column_fails(tmp_path, post_runner):
    write_run(tmp_path)
    replace_cell(tmp_path / "tran.txt", 500, 9, "7.9e-3x")
    code, _, out, err = post_runner("tran", tmp_path)
    assert code == 1 and out == ""
    assert "line 501, column 10 (iout)" in err and "not a number" in err
