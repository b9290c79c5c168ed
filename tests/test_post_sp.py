"""The sp post step on synthetic sweeps of a driver whose mixed-mode S-parameters are set by hand.

Each of the three inductor forms is a network without mode conversion: Sdd21 a single-tuned response of peak gain
g0_db and loaded Q q at 2.45 GHz; Sdd11 real and rising linearly through the band (slope per 50 MHz);
Sdd12 = Scc12 = 0, so Mu = 1 / |S22| exactly and each Mu dip is set by |S22| at one sweep point; Scc11 sets
Re Zin_cm at one point. In the linear sweep (2.30 to 2.60 GHz, which no Mu figure reads) Sdd22 and Scc22 rise or
fall linearly with frequency (value at 2.45 GHz, change per 50 MHz) and Sdd12 likewise, for the output return loss
and the reverse isolation.
"""

import itertools
import re

import numpy as np
import pytest

from conftest import lin_sweep, log_sweep, mixed_to_se, write_sp_file

F0 = 2.45e9
F_LOG = log_sweep()
F_LIN = lin_sweep()

# Output views (linear sweep): Sdd22 of A runs 0.05 to 0.35 from 2.30 to 2.60 GHz, of B 0.37 to 0.13, of C 0.3
# throughout (with a phase); Scc22 of A 0.5 throughout (negative), of B 0.34 to 0.46, of C 0.0 to 0.6; Sdd12 of
# A -0.01 throughout, of B 0 to 0.02, of C 0.015j throughout.
FORM_A = dict(g0_db=14.0, q=3.0, rho_slope=0.10, mu_dm=[(70, 0.99995), (270, 1.2)], mu_cm=[(150, 1.05), (290, 1.3)],
              scc11=(100, -0.2), sdd22=(0.2, 0.05), scc22=(-0.5, 0.0), sdd12=(-0.01, 0.0))
FORM_B = dict(g0_db=13.0, q=2.0, rho_slope=0.12, mu_dm=[(80, 1.01), (260, 1.15)], mu_cm=[(160, 0.97), (285, 1.35)],
              scc11=(120, -0.1), sdd22=(0.25, -0.04), scc22=(0.4, 0.02), sdd12=(0.01, 0.01 / 3))
# C holds the least gain, RF Mu of both modes and common-mode input resistance; A and B the rest
FORM_C = dict(g0_db=12.5, q=2.5, rho_slope=0.11, mu_dm=[(75, 1.005), (265, 1.12)], mu_cm=[(155, 0.98), (288, 1.25)],
              scc11=(110, -0.3), sdd22=(0.3j, 0.0), scc22=(0.3, 0.1), sdd12=(0.015j, 0.0))
FORM_NAMES = ("series", "shunt", "winding")


def s22_with_dips(f, dips, base=0.3):
    """|S22| = base except at the given sweep points, where it is 1 / Mu."""
    s22 = np.full(len(f), base, dtype=complex)
    for index, mu in dips:
        s22[index] = 1.0 / mu
    return s22


def driver(f, form, dips_on_grid):
    n = len(f)
    x = f / F0 - F0 / f
    sdd = np.zeros((n, 2, 2), dtype=complex)
    scc = np.zeros((n, 2, 2), dtype=complex)
    sdd[:, 1, 0] = 10 ** (form["g0_db"] / 20) / (1 + 1j * form["q"] * x)
    sdd[:, 0, 0] = np.clip(0.2 + form["rho_slope"] * (f - F0) / 50e6, -0.6, 0.6)
    scc[:, 1, 0] = 0.1
    if dips_on_grid:
        sdd[:, 1, 1] = s22_with_dips(f, form["mu_dm"])
        scc[:, 1, 1] = s22_with_dips(f, form["mu_cm"])
        index, value = form["scc11"]
        scc[index, 0, 0] = value
    else:
        for block, (i, j), key in ((sdd, (1, 1), "sdd22"), (scc, (1, 1), "scc22"), (sdd, (0, 1), "sdd12")):
            at_f0, per_50mhz = form[key]
            block[:, i, j] = at_f0 + per_50mhz * (f - F0) / 50e6
    return mixed_to_se(sdd, scc)


def write_run(run_dir, forms=(FORM_A, FORM_B, FORM_C), f_log=F_LOG, f_lin=F_LIN):
    for name, form in zip(FORM_NAMES, forms):
        write_sp_file(run_dir / f"sp_{name}_log.txt", f_log, driver(f_log, form, True))
        write_sp_file(run_dir / f"sp_{name}_lin.txt", f_lin, driver(f_lin, form, False))
    return run_dir


def flatness(q, f_lo, f_hi):
    """Single-tuned response: GT(f0) - GT(f) = 10 log10(1 + q^2 (f/f0 - f0/f)^2), largest at a band edge."""
    return max(10 * np.log10(1 + (q * (f / F0 - F0 / f)) ** 2) for f in (f_lo, f_hi))


@pytest.mark.parametrize("forms", list(itertools.permutations((FORM_A, FORM_B, FORM_C))),
                         ids=lambda forms: "".join("ABC"[(FORM_A, FORM_B, FORM_C).index(f)] for f in forms))
def test_sp_figures_worst_of_three_forms(tmp_path, post_runner, forms):
    code, fig, out, err = post_runner("sp", write_run(tmp_path, forms))
    assert code == 0, err
    # A: 14 dB, Q 3; B: 13 dB, Q 2; C: 12.5 dB, Q 2.5 -> gain from C, flatness from A
    assert fig["gt_db"] == pytest.approx(12.5, abs=1e-6)
    assert fig["flat_db"] == pytest.approx(flatness(3.0, 2.40e9, 2.50e9), abs=1e-6)
    assert fig["flat_db"] == pytest.approx(0.06598, abs=1e-5)            # at 2.40 GHz, by hand
    assert fig["flat_wide_db"] == pytest.approx(flatness(3.0, 2.30e9, 2.60e9), abs=1e-6)
    assert fig["flat_wide_db"] == pytest.approx(0.5838, abs=1e-4)        # at 2.30 GHz, by hand
    # return loss at 2.50 GHz: A |Sdd11| = 0.3 (10.458 dB), B 0.32 (9.897 dB), C 0.31
    assert fig["rl_in_db"] == pytest.approx(-20 * np.log10(0.32), abs=1e-6)
    assert fig["mu_dm"] == pytest.approx(0.99995, abs=1e-8)             # A
    assert fig["f_mu_dm_ghz"] == pytest.approx(F_LOG[70] / 1e9)
    assert fig["mu_dm_rf"] == pytest.approx(1.12, abs=1e-8)             # C
    assert fig["f_mu_dm_rf_ghz"] == pytest.approx(F_LOG[265] / 1e9)
    assert fig["mu_cm"] == pytest.approx(0.97, abs=1e-8)                # B
    assert fig["f_mu_cm_ghz"] == pytest.approx(F_LOG[160] / 1e9)
    assert fig["mu_cm_rf"] == pytest.approx(1.25, abs=1e-8)             # C
    assert fig["f_mu_cm_rf_ghz"] == pytest.approx(F_LOG[288] / 1e9)
    assert fig["rezin_cm_min_ohm"] == pytest.approx(25 * 0.7 / 1.3, abs=1e-6)   # C
    assert fig["f_rezin_cm_min_ghz"] == pytest.approx(F_LOG[110] / 1e9)
    name = {id(form): fn for form, fn in zip(forms, FORM_NAMES)}
    for form, gain, mu_dm in ((FORM_A, 14.0, 0.99995), (FORM_B, 13.0, 1.01), (FORM_C, 12.5, 1.005)):
        assert fig[f"gt_db_{name[id(form)]}"] == pytest.approx(gain, abs=1e-6)
        assert fig[f"mu_dm_{name[id(form)]}"] == pytest.approx(mu_dm, abs=1e-8)
    assert all(re.fullmatch(r"[A-Za-z0-9_]+ = \S+", line) for line in out.splitlines())


@pytest.mark.parametrize("forms", list(itertools.permutations((FORM_A, FORM_B, FORM_C))),
                         ids=lambda forms: "".join("ABC"[(FORM_A, FORM_B, FORM_C).index(f)] for f in forms))
def test_output_return_loss_and_isolation_worst_of_three_forms(tmp_path, post_runner, forms):
    code, fig, _, err = post_runner("sp", write_run(tmp_path, forms))
    assert code == 0, err
    # Sdd22, 2.30 to 2.60 GHz: worst B at 2.30 GHz, |S| 0.37 (8.636 dB); at 2.45 GHz worst C, 0.3 (10.458 dB)
    assert fig["rl_out_dm_db"] == pytest.approx(-20 * np.log10(0.37), abs=1e-6)
    assert fig["rl_out_dm_db"] == pytest.approx(8.636, abs=1e-3)
    assert fig["rl_out_dm_f0_db"] == pytest.approx(-20 * np.log10(0.3), abs=1e-6)
    # Scc22: worst in the band C at 2.60 GHz, 0.6 (4.437 dB); at 2.45 GHz A, 0.5 (6.021 dB)
    assert fig["rl_out_cm_db"] == pytest.approx(-20 * np.log10(0.6), abs=1e-6)
    assert fig["rl_out_cm_f0_db"] == pytest.approx(-20 * np.log10(0.5), abs=1e-6)
    assert fig["rl_out_cm_f0_db"] == pytest.approx(6.021, abs=1e-3)
    # |Sdd12|: B reaches 0.02 at 2.60 GHz (-33.979 dB); C 0.015, A 0.01 throughout
    assert fig["s12dd_max_db"] == pytest.approx(20 * np.log10(0.02), abs=1e-6)
    assert fig["s12dd_max_db"] == pytest.approx(-33.979, abs=1e-3)
    name = {id(form): fn for form, fn in zip(forms, FORM_NAMES)}
    for form, rl_dm, rl_cm_f0, s12 in ((FORM_A, 0.35, 0.5, 0.01), (FORM_B, 0.37, 0.4, 0.02),
                                       (FORM_C, 0.3, 0.3, 0.015)):
        assert fig[f"rl_out_dm_db_{name[id(form)]}"] == pytest.approx(-20 * np.log10(rl_dm), abs=1e-6)
        assert fig[f"rl_out_cm_f0_db_{name[id(form)]}"] == pytest.approx(-20 * np.log10(rl_cm_f0), abs=1e-6)
        assert fig[f"s12dd_max_db_{name[id(form)]}"] == pytest.approx(20 * np.log10(s12), abs=1e-6)


def test_output_return_loss_reads_the_output_not_the_input(tmp_path, post_runner):
    """With Sdd11 and Sdd22 (and Scc11 and Scc22) unequal, a swapped port would print the input's figure."""
    code, fig, _, err = post_runner("sp", write_run(tmp_path))
    assert code == 0, err
    assert fig["rl_out_dm_db"] != pytest.approx(fig["rl_in_db"], abs=0.1)
    assert fig["s12dd_max_db"] < -30      # the forward gain (Sdd21) would read above 10 dB


def test_mu_just_below_one_prints_below_one(tmp_path, post_runner):
    code, fig, out, _ = post_runner("sp", write_run(tmp_path))
    assert code == 0
    line = next(x for x in out.splitlines() if x.startswith("mu_dm = "))
    assert float(line.split(" = ")[1]) < 1.0
    assert line.startswith("mu_dm = 0.9999")


def test_missing_file_fails(tmp_path, post_runner):
    write_run(tmp_path)
    (tmp_path / "sp_shunt_lin.txt").unlink()
    code, fig, out, err = post_runner("sp", tmp_path)
    assert code == 1 and out == ""
    assert "error: sp_shunt_lin.txt: missing file" in err


def test_missing_third_form_fails(tmp_path, post_runner):
    write_run(tmp_path)
    (tmp_path / "sp_winding_log.txt").unlink()
    code, fig, out, err = post_runner("sp", tmp_path)
    assert code == 1 and out == ""
    assert "error: sp_winding_log.txt: missing file" in err


def test_lin_sweep_without_2p45_ghz_fails(tmp_path, post_runner):
    write_run(tmp_path, f_lin=np.linspace(2.30e9, 2.44e9, 15))
    code, _, _, err = post_runner("sp", tmp_path)
    assert code == 1 and "does not cover" in err


def test_log_sweep_short_of_20_ghz_fails(tmp_path, post_runner):
    write_run(tmp_path, f_log=F_LOG[:301])     # stops at 10 GHz
    code, _, _, err = post_runner("sp", tmp_path)
    assert code == 1 and "sp_series_log.txt" in err and "does not cover" in err


def test_coarse_log_sweep_fails(tmp_path, post_runner):
    write_run(tmp_path)
    f = log_sweep(per_decade=50)
    form = dict(FORM_A, mu_dm=[(35, 1.1)], mu_cm=[(75, 1.1)], scc11=(50, -0.1))
    write_sp_file(tmp_path / "sp_series_log.txt", f, driver(f, form, True))
    code, _, _, err = post_runner("sp", tmp_path)
    assert code == 1 and "coarser than 100 points a decade" in err


def test_wrong_column_count_fails(tmp_path, post_runner):
    write_run(tmp_path)
    path = tmp_path / "sp_shunt_log.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(" ".join(line.split()[:45]) for line in lines) + "\n")
    code, _, _, err = post_runner("sp", tmp_path)
    assert code == 1 and "sp_shunt_log.txt: line 1 has 45 columns, expected 48" in err
