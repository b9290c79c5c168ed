"""Tests of rebanto.fit (the model's band and delay) and the file handling of rebanto.modelbench."""

import math
import os

import numpy as np
import pytest

from rebanto import MeasurementError, fit, modelbench
from rebanto.io import read_schedule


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


def test_write_deck_includes_corner_and_absolute_paths(tmp_path):
    out = modelbench.write_deck(os.path.join(modelbench.DECKS, "ac.sp"), "/x/header.spice", "/x/cells.spice",
                                str(tmp_path / "d.sp"))
    lines = open(out).read().splitlines()
    assert lines[1] == ".include /x/header.spice" and lines[2] == ".include /x/cells.spice"
    inc = [ln.split()[1] for ln in lines[3:] if ln.lower().startswith(".include")]
    assert inc and all(os.path.isabs(p) and os.path.exists(p) for p in inc)


def test_sweep_schedule_garbled_refused(tmp_path):
    (tmp_path / "sweep_sched.txt").write_text(" 0 2.45e9\n 1 16\n 2 12.2449e-9\n 3 3\n")   # one value short
    with pytest.raises(MeasurementError):
        read_schedule(str(tmp_path / "sweep_sched.txt"), modelbench.SWEEP_SCHEDULE)


def test_bench_outside_signoff_refused(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(MeasurementError):
        modelbench.main()
