"""The passband model (model/rebanto_model.sv) under Verilator (rebanto.model), with the synthetic law of
tests/cases/model/synthetic.svh: known answers of its equations, its range checks and its plusargs.

The known answers come from the law written out in numpy (tests/model_law.py): the fundamental of a tone held long
is G(A) M(A^2/800) times the band's H(f)/|H(FC_HZ)| and the delay's exp(-j 2 pi f DELAY_S); GT = 4 |Vo / Vs|^2.
"""

import math
import subprocess

import numpy as np
import pytest

import model_law
from conftest import CASES
from rebanto import MeasurementError, model
from rebanto.tone import dbm

LAW = model_law.law()
FC = LAW["FC_HZ"]
F1, F2 = 2.445e9, 2.455e9
NO_SLOW = ["+rebanto_M_DB_PER_W=0", "+rebanto_M_DB_PER_W2=0", "+rebanto_M_RAD_PER_W=0", "+rebanto_M_RAD_PER_W2=0"]


def pav_of(amp):
    """Available power (dBm) of a tone of peak EMF amp: amp^2 / 800 W."""
    return float(dbm(amp ** 2 / 800.0))


def steady_ratio(exe, amp, tmp_path, plusargs=(), f=FC, name="steady.txt"):
    """Output over source phasor of one tone of peak amp at f, over the 200 ns window after the settle."""
    t0 = model.settle_time(LAW)
    t, vs, vo = model.run(exe, [(amp, f)], t0, t0 + model.WINDOW, tmp_path / name, plusargs)
    return model.phasor(t, vo, f, "vo") / model.phasor(t, vs, f, "vs")


def db(x):
    return 20 * math.log10(abs(x))


# ---- the record

def test_record_window_and_grid(model_exe, tmp_path):
    t, vs, vo = model.run(model_exe, [(0.3, FC)], 5e-9, 5.5e-9, tmp_path / "w.txt")
    assert len(t) == 500 and t[0] == pytest.approx(5e-9, abs=1e-18) and t[-1] == pytest.approx(5.499e-9, abs=1e-18)
    assert np.allclose(vs, 0.3 * np.cos(2 * np.pi * FC * t), atol=1e-12)
    assert "simulated_s = 5.5" in (tmp_path / "w.txt.log").read_text()


# ---- the law at the carrier: G(A) M(P_av), the band's phase and the delay

@pytest.mark.parametrize("amp", [0.1, 0.45, 0.59])   # small; between grid points (11.25); just inside A_MAX_V
def test_steady_fundamental_is_g_times_m(model_exe, tmp_path, amp):
    ratio = steady_ratio(model_exe, amp, tmp_path)
    expected = model_law.steady_gain(LAW, amp)
    assert db(ratio) == pytest.approx(db(expected), abs=0.01)
    assert np.angle(ratio / expected) == pytest.approx(0.0, abs=0.01)
    # the slow factor is in: without it the gain would be M_dB lower (0.05 to 1.4 dB), a wrong sign 2 M_dB
    assert abs(db(ratio) - db(model_law.g_of(LAW, amp))) > 0.04
    assert "past the valid range" not in (tmp_path / "steady.txt.log").read_text()


def test_gain_follows_the_slow_time_constant(model_exe, tmp_path):
    """A tone of 0.5 V switched on at t = 0 with s = 0: |vo1 / vs1| = |G(A)| |M(s(t))|, s(t) = P_av (1 - exp(-t/tau)).
    The plusarg sets tau to 40 ns (the file's is 20 ns); s(t) is had back from the gain by inverting M_dB(s), and
    tau from the slope of ln(P_av - s) over 10 to 120 ns, in 2 ns least-squares fits of the tone."""
    amp, tau = 0.5, 40e-9
    t, vs, vo = model.run(model_exe, [(amp, FC)], 0.0, 122e-9, tmp_path / "step.txt", ["+rebanto_TAU_S=4e-8"])
    p_av = amp * amp / 800.0
    g_db = db(model_law.g_of(LAW, amp))
    centres, s_of_t = [], []
    for t0 in np.arange(10e-9, 120e-9, 2e-9):
        sel = (t >= t0) & (t < t0 + 2e-9)
        basis = np.stack([np.cos(2 * np.pi * FC * t[sel]), np.sin(2 * np.pi * FC * t[sel])], axis=1)
        a_in = np.linalg.lstsq(basis, vs[sel], rcond=None)[0]
        a_out = np.linalg.lstsq(basis, vo[sel], rcond=None)[0]
        m = 20 * np.log10(np.hypot(*a_out) / np.hypot(*a_in)) - g_db
        c1, c2 = LAW["M_DB_PER_W"], LAW["M_DB_PER_W2"]
        s_of_t.append((-c1 + math.sqrt(c1 * c1 + 4 * c2 * m)) / (2 * c2))     # the root near c1 s = m
        centres.append(t0 + 1e-9)
    slope = np.polyfit(centres, np.log(p_av - np.array(s_of_t)), 1)[0]
    assert -1 / slope == pytest.approx(tau, rel=0.05)
    assert s_of_t[-1] == pytest.approx(p_av * (1 - math.exp(-121e-9 / tau)), rel=0.02)


# ---- past the valid range: one warning, the output amplitude and phase of A_MAX_V

def test_saturation_holds_a_max_and_warns_once(model_exe, tmp_path):
    held = model_law.steady_gain(LAW, LAW["A_MAX_V"]) * LAW["A_MAX_V"]    # M held at S_MAX_W too
    for amp in (0.9, 1.8):
        ratio = steady_ratio(model_exe, amp, tmp_path, name=f"sat{amp}.txt")
        assert db(ratio * amp) == pytest.approx(db(held), abs=0.01)
        assert np.angle(ratio * amp / held) == pytest.approx(0.0, abs=0.01)
        log = (tmp_path / f"sat{amp}.txt.log").read_text()
        lines = [ln for ln in log.splitlines() if "past the valid range 0 to 0.6 V (A_MAX_V)" in ln]
        assert len(lines) == 1 and "rebanto_tb.dut" in lines[0] and "envelope amplitude" in lines[0]
        assert sum("(S_MAX_W)" in ln for ln in log.splitlines()) == 1


# ---- band and delay

@pytest.mark.parametrize("offset", [-50e6, 50e6])
def test_band_about_the_carrier(model_exe, tmp_path, offset):
    gain = model.gain_db(model_exe, LAW, FC + offset, pav_of(0.05), tmp_path)
    at_fc = model.gain_db(model_exe, LAW, FC, pav_of(0.05), tmp_path)
    expected = db(model_law.h_of(LAW, FC + offset))      # the band is asymmetric about FC_HZ (F0_HZ 2.34 GHz)
    assert abs(expected) > 0.1
    assert gain - at_fc == pytest.approx(expected, abs=0.005)


def test_delay_override_is_a_phase_at_the_carrier(model_exe, tmp_path):
    r0 = steady_ratio(model_exe, 0.05, tmp_path, ["+rebanto_DELAY_S=0"], name="d0.txt")
    r1 = steady_ratio(model_exe, 0.05, tmp_path, ["+rebanto_DELAY_S=1.2345e-10"], name="d1.txt")   # 123.45 steps
    assert abs(r1) == pytest.approx(abs(r0), rel=1e-4)
    assert np.angle(r1 / r0) == pytest.approx(np.angle(np.exp(-2j * np.pi * FC * 1.2345e-10)), abs=1e-3)


# ---- two tones, no slow factor: the products of the tabulated law

def test_two_tone_products_of_the_law(model_exe, tmp_path):
    amp = 0.15
    tt = model.two_tone(model_exe, LAW, F1, F2, pav_of(amp), tmp_path, NO_SLOW)
    ref = model_law.memoryless_two_tone(LAW, amp, F1, F2)
    assert tt.pav_dbm == pytest.approx(pav_of(amp), abs=1e-6)
    assert tt.pout_f1_dbm == pytest.approx(float(dbm(abs(ref[F1]) ** 2 / 200)), abs=0.01)
    assert tt.pout_f2_dbm == pytest.approx(float(dbm(abs(ref[F2]) ** 2 / 200)), abs=0.01)
    assert tt.im3_low_dbm == pytest.approx(float(dbm(abs(ref[2 * F1 - F2]) ** 2 / 200)), abs=0.05)
    assert tt.im3_high_dbm == pytest.approx(float(dbm(abs(ref[2 * F2 - F1]) ** 2 / 200)), abs=0.05)
    assert -40 < tt.im3_dbc < -30


# ---- range checks and plusargs

@pytest.mark.parametrize("builder", [model.build, model.build_env])
def test_f0_in_ghz_refused_at_elaboration(tmp_path, builder):
    with pytest.raises(MeasurementError, match=r"(?s)F0_HZ = 2.4571 is out of range.*in hertz"):
        builder(tmp_path, CASES / "model" / "synthetic_f0_ghz.svh", check_file=False)


@pytest.mark.parametrize("builder", [model.build, model.build_env])
def test_unset_parameter_refused_at_elaboration(tmp_path, builder):
    with pytest.raises(MeasurementError, match=r"parameter TAU_S is not set"):
        builder(tmp_path, CASES / "model" / "synthetic_no_tau.svh", check_file=False)


def test_build_reads_the_file_first(tmp_path):
    with pytest.raises(MeasurementError, match=r"synthetic_no_tau.svh: missing entry TAU_S"):
        model.build(tmp_path, CASES / "model" / "synthetic_no_tau.svh")


@pytest.mark.parametrize("arg, message", [
    ("+rebanto_TAU_S=2.1", r"TAU_S = 2.1 is out of range: TAU_S must lie from 1e-10 to 1e-05 s: give times in "
                           r"seconds.*plusargs: \+rebanto_TAU_S=2.1"),
    ("+rebanto_F0_HZ=2.4571", r"F0_HZ = 2.4571 is out of range.*in hertz"),
    ("+rebanto_Q=abc", r"plusarg \+rebanto_Q=abc is not a number"),
])
def test_plusarg_override_checked(model_exe, tmp_path, arg, message):
    with pytest.raises(MeasurementError, match=message):
        model.run(model_exe, [(0.1, FC)], 0.0, 1e-9, tmp_path / "p.txt", [arg])


def test_plusarg_without_the_prefix_ignored(model_exe, tmp_path):
    ref = model.run(model_exe, [(0.3, FC)], 0.0, 3e-9, tmp_path / "ref.txt")
    out = model.run(model_exe, [(0.3, FC)], 0.0, 3e-9, tmp_path / "bare.txt", ["+TAU_S=2.1", "+F0_HZ=2.4571"])
    assert np.array_equal(ref[2], out[2]) and np.any(ref[2] != 0)
    other = model.run(model_exe, [(0.3, FC)], 0.0, 3e-9, tmp_path / "o.txt", ["+rebanto_F0_HZ=2.6e9"])
    assert not np.array_equal(ref[2], other[2])          # the prefixed one is taken


def test_model_refuses_a_missing_harness_plusarg(model_exe, tmp_path):
    args = ["+amp1=0.3", "+f1=2.45e9", "+amp2=0", "+f2=2.45e9", "+tstart=0", f"+out={tmp_path}/x"]
    proc = subprocess.run([str(model_exe)] + args, capture_output=True, text=True)
    assert proc.returncode != 0 and "missing plusarg +tstop=" in proc.stdout + proc.stderr


def test_tone_off_the_window_grid(model_exe, tmp_path):
    with pytest.raises(MeasurementError, match=r"not a whole number"):
        model.gain_db(model_exe, LAW, 2.4501e9, -20.0, tmp_path)


# ---- build failures and garbled records

def test_build_without_verilator(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(MeasurementError, match=r"verilator is not on PATH"):
        model.build(tmp_path, CASES / "model" / "synthetic.svh")


def test_build_failure_shows_verilator_errors(tmp_path, monkeypatch):
    for name in model.SOURCES:
        (tmp_path / name).write_text("module broken(;\nendmodule\n")
    monkeypatch.setattr(model, "MODEL_DIR", tmp_path)
    with pytest.raises(MeasurementError, match=r"(?s)verilator exited [1-9].*%Error"):
        model.build(tmp_path / "out", CASES / "model" / "synthetic.svh")


def test_reads_a_record():
    t, vs, vo = model.read_record(CASES / "model_record.txt")
    assert len(t) == 4 and t[0] == 2e-8 and vs[0] == 0.3


@pytest.mark.parametrize("name, message", [
    ("model_record_columns.txt", r"model_record_columns.txt: line 3 has 2 columns, expected 3"),
    ("model_record_token.txt", r"model_record_token.txt: line 2 holds a token that is not a number"),
    ("model_record_step.txt", r"model_record_step.txt: t steps by 2e-12 s at line 3"),
    ("nothere.txt", r"nothere.txt: missing file"),
])
def test_garbled_record(name, message):
    with pytest.raises(MeasurementError, match=message):
        model.read_record(CASES / name)
