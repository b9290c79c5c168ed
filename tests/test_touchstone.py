"""The Touchstone files (rebanto.touchstone): a known matrix written and read back, values and port order exact;
the generator on synthetic run folders of the four corners; a missing or garbled run folder refused, with no file
written.

The run folders hold the small hand-written files of tests/cases/touchstone (an excerpt of the deck that ran, of
the cells and of the post step's log) and sweeps written here, in the sp bench's layout, whose entries encode their
row, column and frequency: S_ij(f) = (10 i + j) / 100 (1 + f / 100 GHz) + j f / 1 THz, so any swap of ports, of real
and imaginary parts or of frequencies shows.
"""

import pathlib
import shutil

import numpy as np
import pytest
import skrf

from conftest import CASES, lin_sweep, log_sweep, write_sp_file
from rebanto import MeasurementError, touchstone

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASE = CASES / "touchstone"
CONDITIONS = {"tt": "tt, 1.8 V, 27 C", "ss_hot": "ss, 1.62 V, 85 C, res low, cap high",
              "ss_cold": "ss, 1.62 V, -40 C, res low, cap high", "ff_cold": "ff, 1.98 V, -40 C, res high, cap low"}


@pytest.fixture(autouse=True)
def at_root(monkeypatch):
    monkeypatch.chdir(ROOT)          # the configuration and its included limits are read from the project's root


def coded(f):
    """S_ij(f) = (10 i + j) / 100 (1 + f / 1e11) + j f / 1e12, ports 1..4 = inp, inn, outp, outn."""
    f = np.asarray(f, dtype=float)
    s = np.empty((len(f), 4, 4), dtype=complex)
    for i in range(4):
        for j in range(4):
            s[:, i, j] = (10 * (i + 1) + (j + 1)) / 100 * (1 + f / 1e11) + 1j * f / 1e12
    return s


def make_run(build, corner, sim=False, f_log=None, f_lin=None):
    folder = pathlib.Path(touchstone.run_folder(str(build), corner, sim))
    folder.mkdir(parents=True)
    deck = (CASE / "run.sp").read_text().replace("* run at tt, 1.8 V, 27 C", f"* run at {CONDITIONS[corner]}", 1)
    (folder / "run.sp").write_text(deck)
    shutil.copy(CASE / "cells.spice", folder / "cells.spice")
    shutil.copy(CASE / "post.log", folder / "post.log")
    f_log = log_sweep() if f_log is None else f_log
    f_lin = lin_sweep(points=61) if f_lin is None else f_lin
    write_sp_file(folder / "sp_winding_log.txt", f_log, coded(f_log))
    write_sp_file(folder / "sp_winding_lin.txt", f_lin, coded(f_lin))
    return folder


def make_build(tmp_path, sim=False):
    build = tmp_path / "build"
    for corner in touchstone.CORNERS:
        make_run(build, corner, sim)
    return build


def run_main(build, out, *more):
    return touchstone.main(["--build", str(build), "--out", str(out), *more])


# ---------------------------------------------------------------------------------------------------------------
# a known matrix

def test_known_matrix_round_trip_and_port_order():
    f = np.array([1e9, 2.45e9])
    s = np.zeros((2, 4, 4), dtype=complex)
    for i in range(4):
        for j in range(4):
            s[:, i, j] = [(i + 1) / 10 + 1j * (j + 1) / 100, -(i + 1) / 8 - 1j * (j + 1) / 16]
    text = touchstone.touchstone_text(f, s, ["a comment"])
    lines = text.splitlines()
    assert lines[:2] == ["! a comment", "# HZ S RI R 50"]
    data = [line.split() for line in lines[2:]]
    assert len(data) == 8                              # four lines a frequency, a row of S each
    # row 1 of the first frequency, led by it: S11, S12, S13, S14, real and imaginary
    assert [float(x) for x in data[0]] == [1e9, 0.1, 0.01, 0.1, 0.02, 0.1, 0.03, 0.1, 0.04]
    # row 3 (outp): S31 .. S34
    assert [float(x) for x in data[2]] == [0.3, 0.01, 0.3, 0.02, 0.3, 0.03, 0.3, 0.04]
    assert [float(x) for x in data[7]] == [-0.5, -0.0625, -0.5, -0.125, -0.5, -0.1875, -0.5, -0.25]
    f_back, s_back, comments = touchstone.read_touchstone(text)
    assert comments == ["a comment"]
    assert np.array_equal(f_back, f) and np.array_equal(s_back, s)


def test_known_matrix_reads_the_same_in_scikit_rf(tmp_path):
    """An independent reader gives the same matrices: a transposed or swapped port order would not."""
    f = np.array([1e9, 2e9, 3e9])
    s = coded(f)
    path = tmp_path / "known.s4p"
    path.write_text(touchstone.touchstone_text(f, s, ["known"]) + "\n")
    network = skrf.Network(str(path))
    assert np.array_equal(network.f, f)
    assert np.allclose(network.s, s, rtol=0, atol=1e-9)
    assert not np.allclose(network.s, s.transpose(0, 2, 1), atol=1e-3)
    assert np.allclose(network.z0, 50)


def test_swapped_output_ports_are_caught():
    """A file whose outputs were written in the order outn, outp does not read back as the matrix."""
    f = np.array([2.45e9])
    s = coded(f)
    swap = [0, 1, 3, 2]
    text = touchstone.touchstone_text(f, s[:, swap][:, :, swap], [])
    _, s_back, _ = touchstone.read_touchstone(text)
    assert not np.allclose(s_back, s, atol=1e-3)
    assert s_back[0, 2, 0] == pytest.approx(s[0, 3, 0], abs=1e-9)     # S31 read holds S41


@pytest.mark.parametrize("text, words", [
    ("# GHZ S MA R 50\n1 0 0\n", "option line"),
    ("1 2 3\n# HZ S RI R 50\n", "before the option line"),
    ("# HZ S RI R 50\n1e9 " + "0.1 " * 31 + "\n", "not a whole number"),
    ("# HZ S RI R 50\n1e9 " + "0.1 " * 31 + "x\n", "'x' is not a number"),
])
def test_garbled_text_is_refused(text, words):
    with pytest.raises(MeasurementError, match=words):
        touchstone.read_touchstone(text)


# ---------------------------------------------------------------------------------------------------------------
# the generator

def test_generator_writes_each_corner_from_its_run(tmp_path):
    build, out = make_build(tmp_path), tmp_path / "out"
    assert run_main(build, out) == 0
    for corner in touchstone.CORNERS:
        text = (out / f"rebanto_{corner}.s4p").read_text()
        f, s, comments = touchstone.read_touchstone(text)
        # 33 log points a tenth of a decade apart (10 MHz to 19.95 GHz, less the one at 2.512 GHz in the band) and 31
        # from 2.30 to 2.60 GHz in 10 MHz steps; every one a sweep point, with its own values
        assert len(f) == 33 + 31
        assert np.all(np.diff(f) > 0)
        assert f[0] == pytest.approx(10e6) and f[-1] == pytest.approx(19.952623e9, rel=1e-6)
        band = f[(f >= 2.3e9 * (1 - 1e-9)) & (f <= 2.6e9 * (1 + 1e-9))]
        assert np.allclose(band, np.linspace(2.30e9, 2.60e9, 31), rtol=1e-12)
        assert np.allclose(s, coded(f), rtol=1e-7, atol=1e-12)
        k = int(np.argmin(np.abs(f - 2.45e9)))
        assert f[k] == 2.45e9
        assert s[k, 2, 0] == pytest.approx(0.31 * (1 + 2.45e9 / 1e11) + 0.00245j, rel=1e-7)   # S31: outp from inp
        assert s[k, 0, 3] == pytest.approx(0.14 * (1 + 2.45e9 / 1e11) + 0.00245j, rel=1e-7)   # S14: inp from outn
        head = "\n".join(comments)
        assert text.startswith("! Rebanto")
        assert f"corner {corner}" in head and "Generated by make touchstone" in head
        assert f"signoff run signoff/rebanto.toml, bench sp, corner {corner}" in head
        assert CONDITIONS[corner] in head
        assert "rebanto_core extracted from its layout; rebanto_input schematic" in head
        assert "winding capacitance" in head
        assert "1 inp, 2 inn, 3 outp, 4 outn" in head
        assert max(len(line) for line in text.splitlines() if line.startswith("!")) <= touchstone.COMMENT_WIDTH
        assert len(text) < 40_000


def test_generator_reads_signoff_sim_folders_when_asked(tmp_path):
    build, out = make_build(tmp_path, sim=True), tmp_path / "out"
    assert run_main(build, out) == 1                   # no sign-off run there
    assert run_main(build, out, "--sim") == 0
    head = (out / "rebanto_ss_hot.s4p").read_text()
    assert "signoff sim signoff/rebanto.toml sp, corner ss_hot" in head
    assert "TOUCHSTONE_FROM=sim" in head


def test_other_form_is_read_from_its_own_files(tmp_path, capsys):
    build, out = make_build(tmp_path), tmp_path / "out"
    assert run_main(build, out, "--form", "shunt") == 1
    assert "sp_shunt_log.txt: missing file" in capsys.readouterr().err
    assert run_main(build, out, "--form", "coil") == 1


def break_run(build, how):
    folder = pathlib.Path(touchstone.run_folder(str(build), "ss_cold"))
    if how == "no_folder":
        shutil.rmtree(folder)
    elif how == "no_lin_file":
        (folder / "sp_winding_lin.txt").unlink()
    elif how == "garbled_token":
        path = folder / "sp_winding_log.txt"
        lines = path.read_text().splitlines()
        cells = lines[40].split()
        cells[7] = "0.3.1"
        lines[40] = " ".join(cells)
        path.write_text("\n".join(lines) + "\n")
    elif how == "short_row":
        path = folder / "sp_winding_lin.txt"
        lines = path.read_text().splitlines()
        lines[3] = " ".join(lines[3].split()[:47])
        path.write_text("\n".join(lines) + "\n")
    elif how == "no_post_log":
        (folder / "post.log").unlink()
    elif how == "post_failed":
        (folder / "post.log").write_text("gt_db = 13.5\nerror: sp_shunt_lin.txt: missing file\n")
    elif how == "no_cells":
        (folder / "cells.spice").unlink()
    elif how == "no_core":
        (folder / "cells.spice").write_text("* The cells of bench sp\n* rebanto_input\n")
    elif how == "wrong_corner":
        deck = folder / "run.sp"
        deck.write_text(deck.read_text().replace(CONDITIONS["ss_cold"], CONDITIONS["ss_hot"], 1))
    elif how == "no_conditions":
        deck = folder / "run.sp"
        deck.write_text("\n".join(deck.read_text().splitlines()[1:]) + "\n")
    elif how == "swapped_ports":
        deck = folder / "run.sp"
        deck.write_text(deck.read_text().replace("Vp3 outp 0", "Vp3 outn 0").replace("Vp4 outn 0", "Vp4 outp 0"))
    elif how == "port_100_ohm":
        deck = folder / "run.sp"
        deck.write_text(deck.read_text().replace("portnum 2 z0 50", "portnum 2 z0 100"))
    elif how == "coarse_lin":
        for path in folder.glob("sp_winding_lin.txt"):
            path.unlink()
        f = np.linspace(2.30e9, 2.60e9, 41)                     # 7.5 MHz steps: no point at 2.31 GHz
        write_sp_file(folder / "sp_winding_lin.txt", f, coded(f))
    elif how == "short_log":
        f = log_sweep(f_stop=10e9)
        write_sp_file(folder / "sp_winding_log.txt", f, coded(f))
    return folder


@pytest.mark.parametrize("how, words", [
    ("no_folder", "no run folder; make the run first: signoff run signoff/rebanto.toml"),
    ("no_lin_file", "sp_winding_lin.txt: missing file"),
    ("garbled_token", "sp_winding_log.txt: line 41, column 8"),
    ("short_row", "sp_winding_lin.txt: line 4 has 47 columns, expected 48"),
    ("no_post_log", "post.log: missing file"),
    ("post_failed", "error: sp_shunt_lin.txt: missing file"),
    ("no_cells", "cells.spice: missing file"),
    ("no_core", "expected rebanto_core and rebanto_input"),
    ("wrong_corner", "but corner ss_cold is ss, 1.62 V, -40 C"),
    ("no_conditions", "not signoff's conditions line"),
    ("swapped_ports", "3: outn (50 ohm), 4: outp (50 ohm); expected"),
    ("port_100_ohm", "2: inn (100 ohm)"),
    ("coarse_lin", "no sweep point at 2.31 GHz"),
    ("short_log", "does not cover"),
])
def test_missing_or_garbled_run_writes_nothing(tmp_path, capsys, how, words):
    build, out = make_build(tmp_path), tmp_path / "out"
    out.mkdir()
    (out / "rebanto_tt.s4p").write_text("last good copy\n")
    break_run(build, how)
    assert run_main(build, out) == 1
    err = capsys.readouterr().err
    assert err.startswith("error: ") and words in err
    assert sorted(p.name for p in out.iterdir()) == ["rebanto_tt.s4p"]       # no corner written, not even tt
    assert (out / "rebanto_tt.s4p").read_text() == "last good copy\n"
