"""The behavioural model under Verilator (rebanto.model): known answers of its equations, built once a session.

Gain is GT = 4 |Vo / Vs|^2 (100 ohm source and load), so a linear law y = a1 u gives 20 log10(2 a1) at f0. The
known answers below are written from the equations, independently of the model: the analytic band-pass
|H(f)| = 1 / sqrt(1 + q^2 (f / f0 - f0 / f)^2), the cubic's two-tone products a1 A + (9/4) a3 A^3 and (3/4) a3 A^3,
its single-tone fundamental a1 A + (3/4) a3 A^3, and the fundamental of the clipped law by quadrature.
"""

import math
import subprocess

import numpy as np
import pytest

from conftest import CASES
from rebanto import MeasurementError, model
from rebanto.tone import dbm

F0 = 2.45e9
F1, F2 = 2.445e9, 2.455e9


@pytest.fixture(scope="session")
def exe(tmp_path_factory):
    return model.build(tmp_path_factory.mktemp("model"))


def params(**kw):
    p = dict(a1=1.7, a3=0.0, a5=0.0, umax=1e3, f0=F0, q=5.0, tau=0.0)
    p.update(kw)
    return p


def band(f, f0, q):
    return 1.0 / math.sqrt(1.0 + q ** 2 * (f / f0 - f0 / f) ** 2)


def pav_of(amp):
    """Available power (dBm) of a tone of peak EMF amp: amp^2 / 800 W."""
    return float(dbm(amp ** 2 / 800.0))


def pout_of(amp):
    """Output power (dBm) of a tone of peak amp across the 100 ohm load: amp^2 / 200 W."""
    return float(dbm(amp ** 2 / 200.0))


# ---- linear law, band and delay

def test_linear_gain_at_f0(exe, tmp_path):
    assert model.gain_db(exe, params(), F0, -20.0, tmp_path) == pytest.approx(20 * math.log10(2 * 1.7), abs=0.01)


def test_record_window_and_grid(exe, tmp_path):
    t, vs, vo = model.run(exe, params(), [(0.3, F0)], 5e-9, 5.5e-9, tmp_path / "w.txt")
    assert len(t) == 500 and t[0] == pytest.approx(5e-9, abs=1e-18) and t[-1] == pytest.approx(5.499e-9, abs=1e-18)
    assert np.allclose(vs, 0.3 * np.cos(2 * np.pi * F0 * t), atol=1e-12)


@pytest.mark.parametrize("f0", [2.30e9, 2.60e9])
def test_off_centre_drop_is_the_band_pass(exe, tmp_path, f0):
    drop = model.gain_db(exe, params(f0=f0), F0, -20.0, tmp_path) - 20 * math.log10(2 * 1.7)
    expected = 20 * math.log10(band(F0, f0, 5.0))
    assert expected < -1.0
    assert drop == pytest.approx(expected, abs=0.02)


def test_delay_lags_the_output(exe, tmp_path):
    tau = 37e-12
    p = params(tau=tau)
    t0 = model.settle_time(p)
    t, vs, vo = model.run(exe, p, [(0.3, F0)], t0, t0 + model.WINDOW, tmp_path / "d.txt")
    ratio = model.phasor(t, vo, F0, "vo") / model.phasor(t, vs, F0, "vs")
    assert abs(ratio) == pytest.approx(1.7, rel=1e-6)
    # output later than input: vo(t) = 1.7 vs(t - tau), a phase of -2 pi f tau (-0.5696 rad)
    assert np.angle(ratio) == pytest.approx(-2 * np.pi * F0 * tau, abs=1e-6)


# ---- a known cubic: a1 = 3, a3 = -0.4, so A_IP3 = sqrt(4 a1 / (3 |a3|)) = sqrt(10) V

CUBIC = dict(a1=3.0, a3=-0.4)
A_IP3 = math.sqrt(4 * 3.0 / (3 * 0.4))
OIP3 = pout_of(3.0 * A_IP3)             # 26.53 dBm


def test_two_tone_matches_the_cubic_at_20_db_below(exe, tmp_path):
    a = A_IP3 / 10.0
    tt = model.two_tone(exe, params(**CUBIC), F1, F2, pav_of(a), tmp_path)
    fund = 3.0 * a - 0.4 * 9.0 / 4.0 * a ** 3
    im3 = 0.4 * 3.0 / 4.0 * a ** 3
    assert tt.pav_dbm == pytest.approx(pav_of(a), abs=1e-6)
    assert tt.pout_f1_dbm == pytest.approx(pout_of(fund * band(F1, F0, 5.0)), abs=0.01)
    assert tt.pout_f2_dbm == pytest.approx(pout_of(fund * band(F2, F0, 5.0)), abs=0.01)
    assert tt.im3_low_dbm == pytest.approx(pout_of(im3 * band(2 * F1 - F2, F0, 5.0)), abs=0.01)
    assert tt.im3_high_dbm == pytest.approx(pout_of(im3 * band(2 * F2 - F1, F0, 5.0)), abs=0.01)
    # 20 dB below, the tones' own compression (9/4) a3 A^2 / a1 = 3 % sets this drive's OIP3 0.4 dB under the
    # intercept; the products above are exact, and the intercept itself is met from further down
    assert tt.oip3_dbm == pytest.approx(OIP3 + 1.5 * 20 * math.log10(0.97), abs=0.05)


def test_two_tone_oip3_is_the_intercept(exe, tmp_path):
    tt = model.two_tone(exe, params(**CUBIC), F1, F2, pav_of(A_IP3 / 10 ** 1.5), tmp_path)   # 30 dB below
    assert tt.oip3_dbm == pytest.approx(OIP3, abs=0.1)


def test_single_tone_compression_of_the_cubic(exe, tmp_path):
    a = 1.2                                  # below the extremum sqrt(2.5) = 1.58 V; 1.35 dB compressed
    expected = 20 * math.log10(2 * (3.0 * a - 0.4 * 0.75 * a ** 3) / a)
    assert model.gain_db(exe, params(**CUBIC), F0, pav_of(a), tmp_path) == pytest.approx(expected, abs=0.05)


# ---- saturation at the law's first extremum

def clipped_fundamental(a1, a3, a5, us, amp, points=1 << 16):
    """Fundamental (peak) of y(amp cos theta) for the law held at its extremum us (None: unlimited)."""
    theta = 2 * np.pi * np.arange(points) / points
    u = amp * np.cos(theta)
    if us is not None:
        u = np.clip(u, -us, us)
    y = a1 * u + a3 * u ** 3 + a5 * u ** 5
    return 2.0 / points * np.sum(y * np.cos(theta))


@pytest.mark.parametrize("a1, a3, a5, umax, us", [
    (3.0, -0.4, 0.0, 1e3, math.sqrt(2.5)),    # dy/du = 3 - 1.2 u^2
    (2.0, -0.5, 0.05, 1e3, math.sqrt(2.0)),   # dy/du = 2 - 1.5 u^2 + 0.25 u^4: u^2 = 2 or 4, the first is 2
    (1.0, -0.1, 0.01, 1e3, None),             # dy/du = 1 - 0.3 u^2 + 0.05 u^4 > 0: no extremum, no limit here
    (1.0, -0.1, 0.01, 2.0, 2.0),              # the same law held at the end of its fitted range, umax = 2
    (3.0, -0.4, 0.0, 1.0, 1.0),               # umax below the extremum (1.58) holds first
])
def test_saturation_holds_the_extremum(exe, tmp_path, a1, a3, a5, umax, us):
    p = params(a1=a1, a3=a3, a5=a5, umax=umax)
    fundamentals = []
    for amp in (3.0, 9.0):
        gain = model.gain_db(exe, p, F0, pav_of(amp), tmp_path)
        fundamentals.append(amp / 2 * 10 ** (gain / 20))
        assert fundamentals[-1] == pytest.approx(clipped_fundamental(a1, a3, a5, us, amp), rel=1e-3)
    if us is not None:
        ys = a1 * us + a3 * us ** 3 + a5 * us ** 5
        # no fold-back: the larger drive gives no less, and never more than a square wave of height ys carries
        assert fundamentals[0] <= fundamentals[1] <= 4 / np.pi * ys


# ---- refusals

def test_missing_parameter(exe, tmp_path):
    p = params()
    del p["q"]
    with pytest.raises(MeasurementError, match=r"missing parameter\(s\) q"):
        model.run(exe, p, [(0.3, F0)], 0.0, 1e-9, tmp_path / "m.txt")


def test_model_refuses_a_missing_plusarg(exe, tmp_path):
    args = [f"+{k}={v!r}" for k, v in params().items() if k != "tau"]
    args += ["+amp1=0.3", "+f1=2.45e9", "+amp2=0", "+f2=2.45e9", "+tstart=0", "+tstop=1e-9", f"+out={tmp_path}/x"]
    proc = subprocess.run([str(exe)] + args, capture_output=True, text=True)
    assert proc.returncode != 0 and "missing plusarg +tau=" in proc.stdout + proc.stderr


def test_model_exit_is_an_error(exe, tmp_path):
    with pytest.raises(MeasurementError, match=r"q = -1, must be positive"):
        model.run(exe, params(q=-1.0), [(0.3, F0)], 0.0, 1e-9, tmp_path / "m.txt")


def test_tone_off_the_window_grid(exe, tmp_path):
    with pytest.raises(MeasurementError, match=r"not a whole number"):
        model.gain_db(exe, params(), 2.4501e9, -20.0, tmp_path)


def test_build_without_verilator(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(MeasurementError, match=r"verilator is not on PATH"):
        model.build(tmp_path)


def test_build_failure_shows_verilator_errors(tmp_path, monkeypatch):
    for name in model.SOURCES:
        (tmp_path / name).write_text("module broken(;\nendmodule\n")
    monkeypatch.setattr(model, "MODEL_DIR", tmp_path)
    with pytest.raises(MeasurementError, match=r"(?s)verilator exited [1-9].*%Error"):
        model.build(tmp_path / "out")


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
