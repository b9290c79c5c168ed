"""The complex-envelope model (model/rebanto_env.sv) under Verilator (rebanto.model), with the synthetic law of
tests/cases/model/synthetic.svh: its known answers, its agreement with the passband model on one envelope, its
clock, reset, enable and warm-up, and its range checks."""

import math
import subprocess

import numpy as np
import pytest

import model_law
from rebanto import MeasurementError, model
from rebanto.tone import dbm

LAW = model_law.law()
FC = LAW["FC_HZ"]
F1, F2 = 2.445e9, 2.455e9
NO_SLOW = ["+rebanto_M_DB_PER_W=0", "+rebanto_M_DB_PER_W2=0", "+rebanto_M_RAD_PER_W=0", "+rebanto_M_RAD_PER_W2=0"]
TWO_TONE_PAV_DBM = -14.0      # per tone: IM3 near -30 dBc with the synthetic law (-30.7 dBc)


def pav_of(amp):
    return float(dbm(amp ** 2 / 800.0))


def db(x):
    return 20 * math.log10(abs(x))


def steady_ratio(exe, amp, tmp_path, plusargs=(), f=FC, name="steady.txt"):
    t0 = model.settle_time_env(LAW)
    t, x_in, x_out, valid = model.run_env(exe, [(amp, f)], t0, t0 + model.WINDOW, tmp_path / name, plusargs)
    assert np.all(valid)
    return model.env_phasor(t, x_out, f - FC, "out") / model.env_phasor(t, x_in, f - FC, "in")


# ---- the law at the carrier

@pytest.mark.parametrize("amp", [0.1, 0.45, 0.59])
def test_steady_envelope_gain_is_g_times_m(env_exe, tmp_path, amp):
    ratio = steady_ratio(env_exe, amp, tmp_path)
    expected = model_law.steady_gain(LAW, amp)
    assert db(ratio) == pytest.approx(db(expected), abs=0.01)
    assert np.angle(ratio / expected) == pytest.approx(0.0, abs=0.01)
    assert abs(db(ratio) - db(model_law.g_of(LAW, amp))) > 0.04


def test_envelope_gain_follows_the_slow_time_constant(env_exe, tmp_path):
    """A tone of 0.5 V at FC_HZ switched on at 600 ns (after the warm-up), tau set to 40 ns by plusarg: each sample's
    |out / in| is |G(A)| |M(s(t))|; tau from the slope of ln(P_av - s) over 10 to 120 ns after the step."""
    amp, tau, t_on = 0.5, 40e-9, 600e-9
    t, x_in, x_out, valid = model.run_env(env_exe, [(amp, FC)], t_on + 10e-9, t_on + 120e-9, tmp_path / "step.txt",
                                          ["+rebanto_TAU_S=4e-8", f"+src_on={t_on!r}"])
    m = 20 * np.log10(np.abs(x_out / x_in)) - db(model_law.g_of(LAW, amp))
    c1, c2 = LAW["M_DB_PER_W"], LAW["M_DB_PER_W2"]
    s = (-c1 + np.sqrt(c1 * c1 + 4 * c2 * m)) / (2 * c2)
    slope = np.polyfit(t - t_on, np.log(amp * amp / 800.0 - s), 1)[0]
    assert -1 / slope == pytest.approx(tau, rel=0.05)


def test_saturation_holds_a_max_and_warns_once(env_exe, tmp_path):
    held = model_law.steady_gain(LAW, LAW["A_MAX_V"]) * LAW["A_MAX_V"]
    ratio = steady_ratio(env_exe, 0.9, tmp_path, name="sat.txt")
    assert db(ratio * 0.9) == pytest.approx(db(held), abs=0.01)
    assert np.angle(ratio * 0.9 / held) == pytest.approx(0.0, abs=0.01)
    log = (tmp_path / "sat.txt.log").read_text().splitlines()
    lines = [ln for ln in log if "past the valid range 0 to 0.6 V (A_MAX_V)" in ln]
    assert len(lines) == 1 and "rebanto_env_tb.dut:" in lines[0] and "envelope amplitude 0.9 V" in lines[0]


def test_two_tone_products_of_the_law(env_exe, tmp_path):
    amp = 0.15
    tt = model.two_tone_env(env_exe, LAW, F1, F2, pav_of(amp), tmp_path, NO_SLOW)
    ref = model_law.memoryless_two_tone(LAW, amp, F1, F2)
    assert tt.pout_f1_dbm == pytest.approx(float(dbm(abs(ref[F1]) ** 2 / 200)), abs=0.01)
    assert tt.pout_f2_dbm == pytest.approx(float(dbm(abs(ref[F2]) ** 2 / 200)), abs=0.01)
    assert tt.im3_low_dbm == pytest.approx(float(dbm(abs(ref[2 * F1 - F2]) ** 2 / 200)), abs=0.02)
    assert tt.im3_high_dbm == pytest.approx(float(dbm(abs(ref[2 * F2 - F1]) ** 2 / 200)), abs=0.02)


# ---- the two variants on one envelope

def test_variants_agree_on_a_small_tone_at_the_carrier(model_exe, env_exe, tmp_path):
    passband = model.gain_db(model_exe, LAW, FC, -35.0, tmp_path)
    envelope = model.gain_db_env(env_exe, LAW, FC, -35.0, tmp_path)
    assert envelope == pytest.approx(passband, abs=0.05)


@pytest.mark.parametrize("offset", [-50e6, 50e6])
def test_variants_50_mhz_off_differ_by_the_envelope_band(model_exe, env_exe, tmp_path, offset):
    """At FC_HZ +- 50 MHz the variants part by what the envelope model's band and delay give against the passband's
    H(f) (model/rebanto_env.sv, items 5 and 6; 0.086 dB with this law): that figure within 0.01 dB."""
    passband = model.gain_db(model_exe, LAW, FC + offset, -35.0, tmp_path)
    envelope = model.gain_db_env(env_exe, LAW, FC + offset, -35.0, tmp_path)
    expected = db(model_law.env_band(LAW, FC + offset)) - db(model_law.h_of(LAW, FC + offset))
    assert -0.1 < expected < -0.05
    assert envelope - passband == pytest.approx(expected, abs=0.01)


def test_variants_agree_on_two_tones(model_exe, env_exe, tmp_path):
    passband = model.two_tone(model_exe, LAW, F1, F2, TWO_TONE_PAV_DBM, tmp_path)
    envelope = model.two_tone_env(env_exe, LAW, F1, F2, TWO_TONE_PAV_DBM, tmp_path)
    assert -33.0 < passband.im3_dbc < -28.0
    assert envelope.im3_low_dbm == pytest.approx(passband.im3_low_dbm, abs=0.3)
    assert envelope.im3_high_dbm == pytest.approx(passband.im3_high_dbm, abs=0.3)
    assert envelope.im3_dbc == pytest.approx(passband.im3_dbc, abs=0.3)
    assert envelope.pout_f1_dbm == pytest.approx(passband.pout_f1_dbm, abs=0.05)
    assert envelope.pout_f2_dbm == pytest.approx(passband.pout_f2_dbm, abs=0.05)


# ---- clock, reset, enable, warm-up

@pytest.mark.parametrize("low", ["en", "rst"])
def test_warm_up_enable_and_reset(env_exe, tmp_path, low):
    """A constant envelope (a tone at FC_HZ) from t = 0; en (or rst_n) low over 700 to 800 ns. valid is high from
    500 ns (WARMUP_S after the release) to 700 ns and again from 1300 ns, the outputs 0 wherever it is low, and
    after the restart the outputs repeat those of the first start (every state back to zero)."""
    t, x_in, x_out, valid = model.run_env(env_exe, [(0.3, FC)], 0.0, 1500e-9, tmp_path / f"{low}.txt",
                                          [f"+{low}_low_from=700e-9", f"+{low}_low_to=800e-9"])
    ns = np.round(t * 1e9).astype(int)
    expected = ((ns >= 500) & (ns < 700)) | (ns >= 1300)
    assert np.array_equal(valid, expected)
    assert np.all(x_out[~valid] == 0) and np.all(np.abs(x_out[valid]) > 0.5)
    first = x_out[(ns >= 500) & (ns < 700)]
    again = x_out[(ns >= 1300) & (ns < 1500)]
    assert np.allclose(again, first, rtol=1e-12, atol=0)


def test_clock_period_checked(env_exe, tmp_path):
    with pytest.raises(MeasurementError, match=r"clock period 1.02e-09 s, DT_S = 1e-09 s: the period must be DT_S "
                                               r"within 1 %"):
        model.run_env(env_exe, [(0.1, FC)], 0.0, 20e-9, tmp_path / "slow.txt", ["+clk_period=1.02e-9"])


def test_clock_period_within_one_percent_runs(env_exe, tmp_path):
    args = ["+amp1=0.1", "+f1=2.45e9", "+amp2=0", "+f2=2.45e9", "+tstart=0", "+tstop=20e-9",
            f"+out={tmp_path / 'near.txt'}", "+clk_period=1.005e-9"]
    proc = subprocess.run([str(env_exe)] + args, capture_output=True, text=True)
    assert proc.returncode == 0 and "clock period" not in proc.stdout + proc.stderr
    assert "simulated_s = 2.01" in proc.stdout


# ---- range checks that belong to this variant

def test_q_below_one_refused_by_the_envelope_model_only(model_exe, env_exe, tmp_path):
    with pytest.raises(MeasurementError, match=r"Q = 0.8: the envelope model's band keeps the near pole only"):
        model.run_env(env_exe, [(0.1, FC)], 0.0, 10e-9, tmp_path / "q.txt", ["+rebanto_Q=0.8"])
    model.run(model_exe, [(0.1, FC)], 0.0, 1e-9, tmp_path / "qp.txt", ["+rebanto_Q=0.8"])


def test_plusarg_override_checked(env_exe, tmp_path):
    with pytest.raises(MeasurementError, match=r"A_MAX_V = 600 is out of range.*give amplitudes in volts"):
        model.run_env(env_exe, [(0.1, FC)], 0.0, 10e-9, tmp_path / "a.txt", ["+rebanto_A_MAX_V=600"])


def test_plusarg_without_the_prefix_ignored(env_exe, tmp_path):
    ref = model.run_env(env_exe, [(0.3, FC)], 490e-9, 520e-9, tmp_path / "ref.txt")
    bare = model.run_env(env_exe, [(0.3, FC)], 490e-9, 520e-9, tmp_path / "bare.txt", ["+A_MAX_V=600", "+WARMUP_S=0"])
    assert np.array_equal(ref[2], bare[2]) and np.array_equal(ref[3], bare[3])
    early = model.run_env(env_exe, [(0.3, FC)], 490e-9, 520e-9, tmp_path / "early.txt", ["+rebanto_WARMUP_S=0"])
    assert np.all(early[3]) and not np.all(ref[3])


# ---- the record

@pytest.mark.parametrize("text, message", [
    ("0 0.1 0 0.2 0 1\n1e-9 0.1 0 0.2 1\n", r"line 2 has 5 columns, expected 6"),
    ("0 0.1 0 0.2 0 1\n1e-9 0.1 0 0.2 0 2\n", r"line 2: valid is 2, expected 0 or 1"),
    ("0 0.1 0 0.2 0 1\n2e-9 0.1 0 0.2 0 1\n", r"t steps by 2e-09 s at line 2"),
    ("0 0.1 0 0.2 0 1\n1e-9 0.1 0 nan 0 1\n", r"line 2, column 4 \(i_out\) is not finite"),
])
def test_garbled_env_record(tmp_path, text, message):
    (tmp_path / "r.txt").write_text(text)
    with pytest.raises(MeasurementError, match=message):
        model.read_env_record(tmp_path / "r.txt")


def test_window_before_valid_refused(env_exe, tmp_path, monkeypatch):
    monkeypatch.setattr(model, "ENV_WARMUP_S", 100e-9)
    with pytest.raises(MeasurementError, match=r"valid is low at t = 1e-07 s, in the window"):
        model.gain_db_env(env_exe, dict(LAW, TAU_S=1e-9), FC, -30.0, tmp_path)
