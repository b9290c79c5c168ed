"""The documentation plots: each is written at its size from run folders, picks what the rows pick, and refuses a
missing or garbled file."""

import itertools
import pathlib
import shutil
import struct

import numpy as np
import pytest

import test_comp
import test_iq
from conftest import CASES
from test_post_sp import FORM_A, FORM_B, FORM_C, FORM_NAMES, write_run
from rebanto import MeasurementError, plots
from rebanto.plots import plot_sp

MODEL_CASES = CASES / "model"


def png_size(path):
    """(width, height) from the PNG's IHDR chunk."""
    data = pathlib.Path(path).read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", data[16:24])


def corner_dirs(tmp_path, *corners):
    dirs = []
    for corner in corners:
        (tmp_path / corner).mkdir()
        dirs.append(tmp_path / corner)
    return dirs


def test_plot_sp_writes_a_png(tmp_path):
    out = plot_sp(write_run(tmp_path), tmp_path / "sp.png")
    assert out.stat().st_size > 1000
    assert out.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


@pytest.mark.parametrize("forms", list(itertools.permutations((FORM_A, FORM_B, FORM_C))),
                         ids=lambda forms: "".join("ABC"[(FORM_A, FORM_B, FORM_C).index(f)] for f in forms))
def test_worst_form_as_the_rows_pick_it(tmp_path, forms):
    # A: 14 dB, least Mu DM 0.99995, CM 1.05; B: 13 dB, DM 1.01, CM 0.97; C: 12.5 dB, DM 1.005, CM 0.98
    # -> GT from C, DM from A, CM from B, whatever the order
    picked = plots.worse_forms(write_run(tmp_path, forms))
    name = {id(form): fn for form, fn in zip(forms, FORM_NAMES)}
    assert (picked["gt"][0], picked["dm"][0], picked["cm"][0]) == (name[id(FORM_C)], name[id(FORM_A)],
                                                                   name[id(FORM_B)])
    f, gt = picked["gt"][1:]
    assert np.interp(2.45e9, f, gt) == pytest.approx(12.5, abs=1e-6)
    assert np.min(picked["dm"][2]) == pytest.approx(0.99995, abs=1e-8)
    assert np.min(picked["cm"][2]) == pytest.approx(0.97, abs=1e-8)


def test_gt_mu_png_size(tmp_path):
    dirs = corner_dirs(tmp_path, "tt", "ss_hot")
    write_run(dirs[0], (FORM_A, FORM_B, FORM_C))
    write_run(dirs[1], (FORM_C, FORM_B, FORM_A))
    out = plots.plot_gt_mu(dirs, tmp_path / "gt_mu.png", "caption: test run")
    assert png_size(out) == (800, 320)


def test_compression_curve_linear(tmp_path):
    # 14 dB at every step: Pout - Pav = 14 dB, 3 dBm out at -11 dBm drive, no 1 dB compression point
    amps = [test_comp.pout_to_vo(p) / test_comp.G_LIN for p in test_comp.LIN_POUT]
    pav, pout, fig = plots.compression_curve(test_comp.write_run(tmp_path, amps))
    assert pout - pav == pytest.approx(np.full(len(pav), 14.0), abs=1e-3)
    assert pout == pytest.approx(test_comp.LIN_POUT, abs=1e-3)
    assert fig["pav_3dbm_dbm"] == pytest.approx(3.0 - 14.0, abs=1e-3)
    assert "pav_p1db_dbm" not in fig and fig["p1db_lower_bound_dbm"] == pytest.approx(8.0, abs=1e-3)


def test_compression_curve_p1db_point_on_the_curve(tmp_path):
    # vo = tanh(g vs): the 1 dB point lies on the drawn curve, 1 dB below the small-signal gain
    amps = list(np.array([0.02, 0.1, 0.3, 0.5, 0.7, 0.9, 1.1, 1.4]) / test_comp.G_LIN)
    run = test_comp.write_run(tmp_path, amps, law=lambda v: np.tanh(test_comp.G_LIN * v))
    pav, pout, fig = plots.compression_curve(run)
    assert np.all(np.diff(pav) > 0)
    assert np.interp(fig["pav_p1db_dbm"], pav, pout) == pytest.approx(fig["p1db_dbm"], abs=1e-9)
    assert fig["p1db_dbm"] - fig["pav_p1db_dbm"] == pytest.approx(fig["gain_ss_db"] - 1.0, abs=1e-9)
    assert fig["gain_ss_db"] == pytest.approx(14.0, abs=0.01)


def test_compression_curve_sorts_the_schedule(tmp_path):
    # a schedule run from the largest drive down gives the same curve
    amps = [test_comp.pout_to_vo(p) / test_comp.G_LIN for p in test_comp.LIN_POUT]
    pav, pout, _ = plots.compression_curve(test_comp.write_run(tmp_path, amps[::-1]))
    assert pout == pytest.approx(test_comp.LIN_POUT, abs=1e-3)


def test_pout_gain_png_size(tmp_path):
    dirs = corner_dirs(tmp_path, "ss_hot", "tt")
    amps = list(np.array([0.02, 0.1, 0.3, 0.5, 0.7, 0.9, 1.1, 1.4]) / test_comp.G_LIN)
    test_comp.write_run(dirs[0], amps, law=lambda v: np.tanh(test_comp.G_LIN * v))
    test_comp.write_run(dirs[1], [test_comp.pout_to_vo(p) / test_comp.G_LIN for p in test_comp.LIN_POUT])
    assert png_size(plots.plot_pout_gain(dirs, tmp_path / "pout_gain.png", "caption")) == (800, 320)


def test_iq_temp_png_size(tmp_path):
    run = test_iq.write_run(tmp_path, [8.0, 1.0, 0.0, -2.0, -3.0])
    assert png_size(plots.plot_iq_temp(run, tmp_path / "iq.png", "caption")) == (800, 320)


def test_read_columns_known_values():
    sweep = plots.read_columns(MODEL_CASES / "tt" / "model_sweep.txt", plots.MODEL_SWEEP)
    assert sweep["pav_dbm"][0] == -25.0 and sweep["pout_transistors_dbm"][3] == 5.80
    assert sweep["pout_model_dbm"][-1] == 10.55 and len(sweep["pav_dbm"]) == 8
    band = plots.read_columns(MODEL_CASES / "ss_hot" / "model_band.txt", plots.MODEL_BAND)
    assert band["f_hz"][3] == 2.45e9 and band["gt_transistors_db"][3] == 11.60 and band["gt_model_db"][3] == 11.55


def test_model_vs_transistors_png_size(tmp_path):
    dirs = [MODEL_CASES / "tt", MODEL_CASES / "ss_hot"]
    assert png_size(plots.plot_model_vs_transistors(dirs, tmp_path / "model.png", "caption")) == (800, 320)


def garbled_copy(tmp_path, name, edit):
    """A copy of the tt model case with one file's lines edited."""
    run = tmp_path / "tt"
    shutil.copytree(MODEL_CASES / "tt", run)
    lines = (run / name).read_text().splitlines()
    (run / name).write_text("\n".join(edit(lines)) + "\n")
    return run


@pytest.mark.parametrize("name, edit, words", [
    ("model_sweep.txt", lambda lines: lines[1:], "line 1 must be the header"),
    ("model_sweep.txt", lambda lines: ["# pav_dbm pout_model_dbm pout_transistors_dbm"] + lines[1:],
     "line 1 must be the header"),
    ("model_sweep.txt", lambda lines: lines[:3] + ["-14 1.0"] + lines[4:], "line 4 has 2 columns"),
    ("model_band.txt", lambda lines: lines[:2] + ["2.35e9 15.25 nan"] + lines[3:], "line 3, column 3"),
    ("model_band.txt", lambda lines: lines[:2] + ["2.35e9 x 15.30"] + lines[3:], "line 3, column 2"),
    ("model_band.txt", lambda lines: lines[:1] + lines[2:3] + lines[1:2] + lines[3:], "does not increase"),
    ("model_band.txt", lambda lines: lines[:2], "1 data rows"),
    ("model_band.txt", lambda lines: [], "line 1 must be the header"),
], ids=["no_header", "columns_swapped", "short_line", "nan", "not_a_number", "decreasing", "one_row", "empty"])
def test_garbled_model_file_refused(tmp_path, name, edit, words):
    run = garbled_copy(tmp_path, name, edit)
    with pytest.raises(MeasurementError, match=words) as err:
        plots.plot_model_vs_transistors([run], tmp_path / "model.png", "caption")
    assert name in str(err.value)


@pytest.mark.parametrize("plot, files", [
    ("gt_mu", ["sp_shunt_lin.txt"]),
    ("pout_gain", ["comp_sched.txt"]),
    ("iq_temp", ["iq.txt"]),
    ("model_vs_transistors", ["model_band.txt"]),
])
def test_missing_file_refused(tmp_path, plot, files):
    run = tmp_path / "tt"
    run.mkdir()
    write_run(run)
    test_comp.write_run(run, [test_comp.pout_to_vo(p) / test_comp.G_LIN for p in test_comp.LIN_POUT])
    test_iq.write_run(run, [8.0, 1.0, 0.0, -2.0, -3.0])
    for name in ("model_sweep.txt", "model_band.txt"):
        shutil.copy(MODEL_CASES / "tt" / name, run / name)
    for name in files:
        (run / name).unlink()
    with pytest.raises(MeasurementError, match=f"{files[0]}: missing file"):
        plots.PLOTS[plot]([run], tmp_path / "out.png", "caption")
    assert not (tmp_path / "out.png").exists()


def test_cli_missing_run_folder_fails(tmp_path, capsys):
    code = plots.main(["gt_mu", str(tmp_path / "out.png"), "caption", str(tmp_path / "nowhere" / "tt")])
    assert code == 1
    assert "run folder" in capsys.readouterr().err and not (tmp_path / "out.png").exists()
