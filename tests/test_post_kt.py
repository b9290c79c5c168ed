"""The kt post step on synthetic injections: each file's Z is the inverse of a Y set by hand.

Y11 = g11(f) + j w 100 fF, Y22 = 10 mS + j w 200 fF, Y12 = -j 1 mS, Y21 = 50 mS: Y12 Y21 = -j 5e-5 S^2, so
K_T = 2 g11 10 mS / 5e-5 = 400 g11 exactly. g11 is 5 mS (K_T = 2) except at chosen sweep points.
"""

import itertools

import numpy as np
import pytest

from conftest import log_sweep, write_wrdata

F = log_sweep()
W = 2 * np.pi * F
FORMS = ("series", "shunt", "winding")


def injection_file(path, kt_dips=(), g11_points=(), g22_points=()):
    """kt_dips: (index, K_T) with positive conductances; g11_points / g22_points: (index, conductance)."""
    g11 = np.full(len(F), 5e-3)
    g22 = np.full(len(F), 1e-2)
    for index, value in kt_dips:
        g11[index] = value / 400.0
    for index, value in g11_points:
        g11[index] = value
    for index, value in g22_points:
        g22[index] = value
    y = np.zeros((len(F), 2, 2), dtype=complex)
    y[:, 0, 0] = g11 + 1j * W * 100e-15
    y[:, 1, 1] = g22 + 1j * W * 200e-15
    y[:, 0, 1] = -1e-3j
    y[:, 1, 0] = 5e-2
    z = np.linalg.inv(y)
    # columns: v_a_ia, v_b_ia, v_a_ib, v_b_ib
    return write_wrdata(path, F, [z[:, 0, 0], z[:, 1, 0], z[:, 0, 1], z[:, 1, 1]])


def write_run(run_dir, dips=None):
    dips = dips or {}
    for form in FORMS:
        for dev in ("outp", "outn", "in1", "cas"):
            injection_file(run_dir / f"kt_{form}_{dev}.txt", **dips.get((form, dev), {}))
    return run_dir


@pytest.mark.parametrize("order", list(itertools.permutations(FORMS)), ids="-".join)
def test_least_kt_over_devices_and_forms(tmp_path, post_runner, order):
    # x, y, z take the three forms in every order: x outp 1.2 and in1 1.5, y outn 1.1 and cas 1.4,
    # z outp 1.15 and in1 1.45; the least is y's outn, the least at outp z's, at in1 z's
    x, y, z = order
    dips = {(x, "outp"): dict(kt_dips=[(120, 1.2)]), (y, "outn"): dict(kt_dips=[(250, 1.1)]),
            (z, "outp"): dict(kt_dips=[(200, 1.15)]),
            (x, "in1"): dict(kt_dips=[(40, 1.5)]), (y, "cas"): dict(kt_dips=[(300, 1.4)]),
            (z, "in1"): dict(kt_dips=[(60, 1.45)])}
    code, fig, _, err = post_runner("kt", write_run(tmp_path, dips))
    assert code == 0, err
    assert fig["kt_min"] == pytest.approx(1.1, rel=1e-6)
    assert fig["f_kt_min_ghz"] == pytest.approx(F[250] / 1e9)
    assert fig["kt_p"] == pytest.approx(1.15, rel=1e-6)
    assert fig["f_kt_p_ghz"] == pytest.approx(F[200] / 1e9)
    assert fig["kt_n"] == pytest.approx(1.1, rel=1e-6)
    assert fig["n_pos_fail"] == 0
    assert fig["kt_in_min"] == pytest.approx(1.4, rel=1e-6)
    assert fig["f_kt_in_min_ghz"] == pytest.approx(F[300] / 1e9)
    assert fig["kt_in1"] == pytest.approx(1.45, rel=1e-6)
    assert fig["kt_cas"] == pytest.approx(1.4, rel=1e-6)
    assert fig[f"kt_min_{x}"] == pytest.approx(1.2, rel=1e-6)
    assert fig[f"kt_min_{y}"] == pytest.approx(1.1, rel=1e-6)
    assert fig[f"kt_min_{z}"] == pytest.approx(1.15, rel=1e-6)


def test_negative_conductances_fail_although_the_formula_reads_high(tmp_path, post_runner):
    # R2 through the files: both conductances at -10 mS at 3 points of outn, shunt form.
    # The formula alone reads 2 (-10 mS)(-10 mS) / 5e-5 = +4, a pass; the points count as failing, K_T = -4.
    bad = [(10, -1e-2), (200, -1e-2), (320, -1e-2)]
    dips = {("shunt", "outn"): dict(g11_points=bad, g22_points=bad)}
    code, fig, _, err = post_runner("kt", write_run(tmp_path, dips))
    assert code == 0, err
    assert fig["kt_min"] == pytest.approx(-4.0, rel=1e-6)
    assert fig["kt_n"] == pytest.approx(-4.0, rel=1e-6)
    assert fig["n_pos_fail"] == 3
    assert fig["kt_p"] == pytest.approx(2.0, rel=1e-6)


def test_injection_at_the_input_devices_is_not_the_locked_row(tmp_path, post_runner):
    dips = {("series", "cas"): dict(g22_points=[(100, -1e-3)])}
    code, fig, _, _ = post_runner("kt", write_run(tmp_path, dips))
    assert code == 0
    assert fig["kt_min"] == pytest.approx(2.0, rel=1e-6)
    assert fig["n_pos_fail"] == 0
    assert fig["kt_in_min"] < 0


def test_missing_device_file_fails(tmp_path, post_runner):
    write_run(tmp_path)
    (tmp_path / "kt_shunt_cas.txt").unlink()
    code, _, out, err = post_runner("kt", tmp_path)
    assert code == 1 and out == "" and "kt_shunt_cas.txt: missing file" in err


def test_missing_third_form_fails(tmp_path, post_runner):
    write_run(tmp_path)
    (tmp_path / "kt_winding_outn.txt").unlink()
    code, _, out, err = post_runner("kt", tmp_path)
    assert code == 1 and out == "" and "kt_winding_outn.txt: missing file" in err


def test_garbled_file_fails(tmp_path, post_runner):
    write_run(tmp_path)
    path = tmp_path / "kt_series_outp.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(" ".join(line.split()[:9]) for line in lines) + "\n")
    code, _, _, err = post_runner("kt", tmp_path)
    assert code == 1 and "kt_series_outp.txt: line 1 has 9 columns, expected 12" in err


def test_sweep_short_of_the_range_fails(tmp_path, post_runner):
    write_run(tmp_path)
    path = tmp_path / "kt_series_outn.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:250]) + "\n")
    code, _, _, err = post_runner("kt", tmp_path)
    assert code == 1 and "kt_series_outn.txt" in err and "does not cover" in err
