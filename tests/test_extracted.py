"""Tests of the extracted gate-to-drain coupling (rebanto.extracted)."""

import pytest

from rebanto import MeasurementError
from rebanto.extracted import coupling_ff, main

CASE = "tests/cases/extracted_small.spice"


def test_coupling_sums_both_orders_and_units():
    # 6e-15 (gp drp) + 3.5f (drp gp): 9.5 fF; the 51.6 fF to vss is not coupling
    assert coupling_ff(CASE, "gp", "drp") == pytest.approx(9.5, rel=1e-12)
    assert coupling_ff(CASE, "drp", "gp") == pytest.approx(9.5, rel=1e-12)


def test_sides_are_not_mixed():
    assert coupling_ff(CASE, "gn", "drn") == pytest.approx(2.5, rel=1e-12)


def test_no_capacitor_between_the_nets_fails():
    with pytest.raises(MeasurementError, match="no capacitor between gn and vss"):
        coupling_ff(CASE, "gn", "vss")


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError, match="cannot read"):
        coupling_ff(str(tmp_path / "none.spice"), "gp", "drp")


def test_garbled_value_fails(tmp_path):
    bad = tmp_path / "bad.spice"
    bad.write_text(".subckt core gp drp\nCw0 gp drp 9.4.8e-15\n.ends\n")
    with pytest.raises(MeasurementError, match="line 2"):
        coupling_ff(str(bad), "gp", "drp")


def test_main_prints_both_sides(capsys):
    assert main([CASE]) == 0
    out = capsys.readouterr().out.splitlines()
    assert out[0].startswith("cgd_p_ff = 9.5") and out[1].startswith("cgd_n_ff = 2.5")
