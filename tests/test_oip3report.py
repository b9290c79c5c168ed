"""The OIP3 comparison (python3 -m rebanto.oip3report) on run folders laid out as signoff keeps them.

tests/cases/oip3report: twotone/ as the twotone bench's run at tt leaves it (run.sp's first line, ngspice's
run.log, the post step's post.log, with round figures written here), model/ a model run whose deck printed
oip3_dbm = 13.5 and gain_db = 15.75 in run.log. Model minus transistors: 13.5 - 12.25 = +1.25 dB at -20 dBm and
13.5 - 15.0 = -1.50 dB at -14 dBm.
"""

import shutil

import pytest

from conftest import CASES
from rebanto import MeasurementError, oip3report

CASE = CASES / "oip3report"


def copy_case(tmp_path):
    shutil.copytree(CASE, tmp_path / "case")
    return tmp_path / "case" / "twotone", tmp_path / "case" / "model"


def test_report_from_both_runs(tmp_path):
    out = tmp_path / "doc" / "oip3.md"
    assert oip3report.main([str(CASE / "twotone"), str(CASE / "model"), str(out)]) == 0
    text = out.read_text()
    assert "make oip3-transistors" in text and "Generated file" in text
    assert "| transistors, extracted core | -20.00 | -4.25 | 15.75 | -33.00 | -37.25 / -38.00 | 12.25 |" in text
    assert "| transistors, extracted core | -14.00 | 1.00 | 15.00 | -28.00 | -27.50 / -27.00 | 15.00 |" in text
    # the model's output from OIP3 = P1 - IM3_dBc / 2: 13.50 - 40 / 2 = -6.50 dBm, gain 13.50 dB
    assert "| model | -20.00 | -6.50 | 13.50 | -40.00 | - | 13.50 |" in text
    assert "| model minus transistors, at -20 dBm | | | | -7.00 | | +1.25 |" in text
    assert "at -14 dBm | |" not in text      # the model is compared at its own drive only
    assert "1.75 dB per dB" in text
    assert f"`{oip3report.TWOTONE_RUN}`" in text and f"`{oip3report.MODEL_RUN}`" in text
    assert text.count("run at tt, 1.8 V, 27 C") == 2


def test_figures_are_read_from_run_and_post_logs():
    fig = oip3report.read_figures(str(CASE / "model"))
    assert fig == {"gain_db": 15.75, "oip3_dbm": 13.5, "two_tone_pav_dbm": -20.0, "im3_dbc": -40.0}
    assert oip3report.read_figures(str(CASE / "twotone"))["oip3_s1_dbm"] == 15.0


def test_missing_model_figure_fails_and_writes_nothing(tmp_path, capsys):
    twotone, model = copy_case(tmp_path)
    log = model / "run.log"
    log.write_text(log.read_text().replace("oip3_dbm = 1.350000e+01\n", ""))
    out = tmp_path / "oip3.md"
    assert oip3report.main([str(twotone), str(model), str(out)]) == 1
    assert f"{model}: no figure oip3_dbm was printed" in capsys.readouterr().err
    assert not out.exists()


def test_missing_model_run_fails(tmp_path, capsys):
    out = tmp_path / "oip3.md"
    assert oip3report.main([str(CASE / "twotone"), str(tmp_path / "none"), str(out)]) == 1
    assert "no run folder" in capsys.readouterr().err and not out.exists()


def test_missing_step_figure_fails(tmp_path):
    twotone, model = copy_case(tmp_path)
    log = twotone / "post.log"
    log.write_text(log.read_text().replace("im3_s1_dbc = -28.0\n", ""))
    with pytest.raises(MeasurementError, match="no figure im3_s1_dbc"):
        oip3report.report(str(twotone), str(model))


def test_garbled_figure_fails(tmp_path):
    twotone, model = copy_case(tmp_path)
    log = twotone / "post.log"
    log.write_text(log.read_text().replace("gain_db = 15.75", "gain_db = 15.7.5"))
    with pytest.raises(MeasurementError, match=r"post.log: line 5: '15.7.5' is not a number"):
        oip3report.report(str(twotone), str(model))


def test_post_step_error_fails(tmp_path):
    twotone, model = copy_case(tmp_path)
    (twotone / "post.log").write_text("error: two-tone step 0: the source tones differ by +0.260 dB\n")
    with pytest.raises(MeasurementError, match="post.log: line 1: error: two-tone step 0"):
        oip3report.report(str(twotone), str(model))


def test_figure_printed_twice_with_two_values_fails(tmp_path):
    twotone, model = copy_case(tmp_path)
    with open(model / "run.log", "a") as handle:
        handle.write("oip3_dbm = 1.250000e+01\n")
    with pytest.raises(MeasurementError, match="oip3_dbm printed again as 12.5, first 13.5"):
        oip3report.report(str(twotone), str(model))


def test_steps_out_of_order_fail(tmp_path):
    twotone, model = copy_case(tmp_path)
    log = twotone / "post.log"
    log.write_text(log.read_text().replace("pav_s1_dbm = -14.0", "pav_s1_dbm = -26.0"))
    with pytest.raises(MeasurementError, match="not in order of drive"):
        oip3report.report(str(twotone), str(model))


def test_model_drive_matching_no_step_fails(tmp_path):
    twotone, model = copy_case(tmp_path)
    log = model / "run.log"
    log.write_text(log.read_text().replace("two_tone_pav_dbm = -2.000000e+01", "two_tone_pav_dbm = -1.700000e+01"))
    with pytest.raises(MeasurementError):
        oip3report.report(str(twotone), str(model))
