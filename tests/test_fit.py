"""Tests of rebanto.fit (the model's parameters) and the file handling of rebanto.modelbench."""

import math
import os

import numpy as np
import pytest

from rebanto import MeasurementError, fit, modelbench


def sweep(a1, a3, a5, pav_dbm):
    """The fundamentals of a memoryless odd law y = a1 u + a3 u^3 + a5 u^5 at each available power."""
    vs = np.sqrt(800.0 * 1e-3 * 10.0 ** (np.asarray(pav_dbm) / 10.0))
    return vs, a1 * vs + 0.75 * a3 * vs ** 3 + 0.625 * a5 * vs ** 5


PAV = np.arange(-25.0, -2.4, 1.5)


def test_known_quintic_recovered():
    vs, vo = sweep(2.0, -1.8, 1.4, PAV)
    law = fit.fit_odd_law(vs, vo)
    assert law.a1 == pytest.approx(2.0, rel=1e-6)
    assert law.a3 == pytest.approx(-1.8, rel=1e-4)   # a lost 3/4 would give -1.35
    assert law.a5 == pytest.approx(1.4, rel=1e-3)    # a lost 5/8 would give 0.875
    assert law.err_db < 1e-6
    assert law.n_steps == len(PAV)


def test_factor_of_two_in_output_seen_in_a1():
    vs, vo = sweep(2.0, -1.8, 1.4, PAV)
    assert fit.fit_odd_law(vs, 2.0 * vo).a1 == pytest.approx(4.0, rel=1e-6)


def test_steps_past_compression_left_out():
    # a hard limiter past the fifth step: those steps lie more than 3 dB below and are not fitted
    vs, vo = sweep(2.0, -0.5, 0.0, PAV)
    clipped = vo.copy()
    clipped[8:] = vo[5] * 0.5
    law = fit.fit_odd_law(vs, clipped)
    assert law.n_steps == 8
    assert law.a1 == pytest.approx(2.0, rel=1e-6)


@pytest.mark.parametrize("vs, vo", [
    ([0.1, 0.2, 0.3], [0.2, 0.4, 0.6]),                       # too few steps
    ([0.1, 0.2, 0.2, 0.4], [0.2, 0.4, 0.4, 0.8]),             # drive not rising
    ([0.1, 0.2, 0.3, 0.4], [0.2, -0.4, 0.6, 0.8]),            # a negative amplitude
    ([0.1, 0.2, 0.3, 0.4], [0.2, 0.4, 0.6]),                  # unequal lengths
    ([0.1, 0.2, 0.3, 0.4], [0.2, float("nan"), 0.6, 0.8]),    # not a number
])
def test_garbled_sweep_refused(vs, vo):
    with pytest.raises(MeasurementError):
        fit.fit_odd_law(vs, vo)


def test_band_recovered_and_its_delay():
    f = np.linspace(2.30e9, 2.60e9, 61)
    band = fit.Band(f0=2.42e9, q=4.2, g0_db=12.0, err_db=0.0)
    gt = 12.0 + 20.0 * np.log10(np.abs(band.h(f)))
    got = fit.fit_band(f, gt)
    assert got.f0 == pytest.approx(2.42e9, rel=1e-5)
    assert got.q == pytest.approx(4.2, rel=1e-4)
    assert got.g0_db == pytest.approx(12.0, abs=1e-4)
    # the band-pass's group delay against a numerical derivative of its phase; 2q/w0 at the centre
    ph = np.angle(band.h(f))
    assert fit.group_delay_at(f, ph, 2.45e9) == pytest.approx(band.group_delay(2.45e9), rel=1e-3)
    assert band.group_delay(2.42e9) == pytest.approx(2 * 4.2 / (2 * math.pi * 2.42e9), rel=1e-9)


def test_group_delay_sign():
    f = np.linspace(2.3e9, 2.6e9, 61)
    tau = 250e-12
    assert fit.group_delay_at(f, -2 * math.pi * f * tau, 2.45e9) == pytest.approx(tau, rel=1e-9)
    assert fit.group_delay_at(f, +2 * math.pi * f * tau, 2.45e9) == pytest.approx(-tau, rel=1e-9)
    with pytest.raises(MeasurementError):
        fit.group_delay_at(f, -2 * math.pi * f * tau, 2.7e9)


def test_band_garbled_refused():
    with pytest.raises(MeasurementError):
        fit.fit_band([2.3e9, 2.4e9, 2.35e9, 2.5e9, 2.6e9], [1, 2, 3, 2, 1])
    with pytest.raises(MeasurementError):
        fit.fit_band([2.3e9, 2.4e9, 2.5e9], [1, 2, 1])


def test_model_params_divide_by_h_at_the_tone():
    law = fit.OddLaw(a1=2.0, a3=-1.0, a5=0.5, n_steps=8, a_max=0.5, err_db=0.0)
    band = fit.Band(f0=2.40e9, q=4.0, g0_db=12.0, err_db=0.0)
    h = abs(complex(band.h(2.45e9)))
    assert h < 0.99
    p = fit.model_params(law, band, 800e-12, 2.45e9)
    assert p["a1"] == pytest.approx(2.0 / h) and p["a3"] == pytest.approx(-1.0 / h) and p["a5"] == pytest.approx(0.5 / h)
    assert p["tau"] == pytest.approx(800e-12 - band.group_delay(2.45e9)) and p["tau"] > 0
    assert p["umax"] == 0.5
    assert fit.model_params(law, band, 1e-12, 2.45e9)["tau"] == 0.0


def test_write_deck_includes_corner_and_absolute_paths(tmp_path):
    out = modelbench.write_deck(os.path.join(modelbench.DECKS, "ac.sp"), "/x/header.spice", "/x/cells.spice",
                                str(tmp_path / "d.sp"))
    lines = open(out).read().splitlines()
    assert lines[1] == ".include /x/header.spice" and lines[2] == ".include /x/cells.spice"
    inc = [ln.split()[1] for ln in lines[3:] if ln.lower().startswith(".include")]
    assert inc and all(os.path.isabs(p) and os.path.exists(p) for p in inc)


def test_sweep_schedule_garbled_refused(tmp_path):
    (tmp_path / "sweep_sched.txt").write_text(" 0 2.45e9\n 1 12.2449e-9\n 2 16\n")   # one value short
    (tmp_path / "sweep.txt").write_text("")
    with pytest.raises(MeasurementError):
        modelbench.sweep_amplitudes(str(tmp_path))


def test_bench_outside_signoff_refused(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(MeasurementError):
        modelbench.main()
