"""The datasheet's table of rows: worst values in both orders, min and max rows, samples, sources, rows with no
value against the pending list, and garbled or missing inputs refused (the datasheet then untouched)."""

import pathlib
import shutil

import pytest

from conftest import CASES
from rebanto import MeasurementError, datasheet

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASE = CASES / "datasheet"
CONFIG = "tests/cases/datasheet/case.toml"
DRAWN = "tests/cases/datasheet/case_drawn.toml"
PENDING = str(CASE / "pending")
SKELETON = f"# Title\n{datasheet.BEGIN}\nold text\n{datasheet.END}\nafter\n"


@pytest.fixture(autouse=True)
def at_root(monkeypatch):
    monkeypatch.chdir(ROOT)          # configuration paths and includes are from the project's root, as in signoff


def build(tmp_path, values="values_a.csv", name="case", text=None):
    spec = tmp_path / "build" / name / "spec"
    spec.mkdir(parents=True, exist_ok=True)
    if text is None:
        shutil.copy(CASE / values, spec / "values.csv")
    else:
        (spec / "values.csv").write_text(text)
    return tmp_path / "build"


def cells_of(lines):
    """{row name: [cells]} of the table lines."""
    table = {}
    for line in lines:
        cells = [c.strip() for c in line.strip().strip("|").replace(r"\|", "\x00").split("|")]
        table[cells[0]] = [c.replace("\x00", "|") for c in cells]
    return table


@pytest.mark.parametrize("values", ["values_a.csv", "values_b.csv"])
def test_worst_and_typical_in_both_orders(tmp_path, values):
    lines, unmeasured = datasheet.table_lines(CONFIG, build(tmp_path, values), [])
    table = cells_of(lines)
    # min row: the least value; max row: the largest
    assert table["gain"][2:5] == ["at least 10 dB", "12 dB", "10.5 dB (ss_hot)"]
    assert table["flatness"][2:5] == ["at most 1 dB", "0.3 dB", "0.8 dB (ff_cold)"]
    assert table["mu_dm"][1:5] == ["Least Mu | differential mode", "at least 1", "1.39", "1.36 (ff_cold)"]
    assert table["drain_peak"][4] == "1.84 V (ff_cold)"
    # a row at one corner only, and a mismatch row: its worst sample
    assert table["compression"][3:5] == ["not run at tt", "0.71 dB (ss_hot)"]
    assert table["gain_mismatch"][3:5] == ["3 samples: 14.7 to 15.1 dB",
                                           "14.7 dB (tt sample 10002, worst of 3 samples)"]
    # stretch row: marked, missed, gates nothing
    assert table["band_1db (stretch)"][4:7] == ["1.7 dB (ff_cold)", "extracted blk_core; schematic blk_in",
                                                "missed (stretch, gates nothing)"]
    assert table["gain"][6:8] == ["met", f"signoff run {CONFIG}"]
    # no value: printed, and listed as unmeasured (no pending list here)
    assert table["model_agreement"][3:7] == ["not measured", "not measured", "model", "not measured"]
    assert unmeasured == ["case:spec:model_agreement"]


def test_row_order_included_rows_first(tmp_path):
    lines, _ = datasheet.table_lines(CONFIG, build(tmp_path), [])
    assert list(cells_of(lines)) == ["gain", "flatness", "mu_dm", "compression", "gain_mismatch", "band_1db (stretch)",
                                     "model_agreement", "drain_peak"]


@pytest.mark.parametrize("first, second, worst", [
    ("9.5", "10.5", "9.5 dB (tt)"), ("10.5", "9.5", "9.5 dB (ss_hot)"),
])
def test_missed_min_row_either_order(tmp_path, first, second, worst):
    text = f"row,where,value,unit,netlist\ngain,tt,{first},dB,schematic\ngain,ss_hot,{second},dB,schematic\n"
    table = cells_of(datasheet.table_lines(CONFIG, build(tmp_path, text=text), [])[0])
    assert table["gain"][4] == worst and table["gain"][6] == "missed"


def test_drawn_configuration_is_extracted(tmp_path):
    lines, unmeasured = datasheet.table_lines(DRAWN, build(tmp_path, "values_drawn.csv", "case_drawn"), [])
    assert cells_of(lines)["iq_tracking_core"][3:7] == ["4.3 %", "4.3 % (tt)", "extracted", "met"]
    assert unmeasured == []


@pytest.mark.parametrize("keys, pending", [
    (["case:spec:model_agreement"], True), (["case:spec:model_*"], True), (["c*:spec"], True),
    (["case:spec:gain"], False), (["other:spec:*"], False), (["case:goals:model_agreement"], False),
    (["model_agreement"], False),
])
def test_pending_keys(keys, pending):
    assert datasheet.is_pending("case", "model_agreement", keys) is pending


def test_main_writes_and_passes_with_pending(tmp_path):
    sheet = tmp_path / "datasheet.md"
    sheet.write_text(SKELETON)
    code = datasheet.main([str(sheet), "--build", str(build(tmp_path)), "--pending", PENDING, "--config", CONFIG])
    assert code == 0
    text = sheet.read_text()
    assert text.startswith(f"# Title\n{datasheet.BEGIN}\n{datasheet.HEADER}\n| gain |")
    assert text.endswith(f"|\n{datasheet.END}\nafter\n") and "old text" not in text
    assert "| model_agreement |" in text and "not measured, pending" in text


def test_main_fails_on_a_row_not_measured_and_not_pending(tmp_path, capsys):
    sheet = tmp_path / "datasheet.md"
    sheet.write_text(SKELETON)
    empty = tmp_path / "pending"
    empty.write_text("")
    code = datasheet.main([str(sheet), "--build", str(build(tmp_path)), "--pending", str(empty), "--config", CONFIG])
    assert code == 1
    assert "case:spec:model_agreement" in capsys.readouterr().err
    assert "| model_agreement |" in sheet.read_text()        # written, with the row as not measured


GOOD = "row,where,value,unit,netlist\ngain,tt,12.0,dB,schematic\n"


@pytest.mark.parametrize("text, words", [
    ("row,where,value,netlist\ngain,tt,12.0,schematic\n", "line 1 must be the header"),
    ("", "line 1 must be the header"),
    (GOOD + "gain,ss_hot,10.5,dB\n", "line 3 has 4 columns"),
    (GOOD + "gain,ss_hot,ten,dB,schematic\n", r"line 3, column 3 \(value\): 'ten'"),
    (GOOD + "gain,ss_hot,nan,dB,schematic\n", "line 3, column 3"),
    (GOOD + "gain,,10.5,dB,schematic\n", r"line 3, column 2 \(where\) is empty"),
    (GOOD + "gain,ss_hot,10.5,mV,schematic\n", r"line 3, column 4 \(unit\)"),
    (GOOD + "gain,ss_hot,10.5,dB,extracted\n", r"line 3, column 5 \(netlist\)"),
    (GOOD + "loss,ss_hot,10.5,dB,schematic\n", "'loss' is no row of this configuration"),
], ids=["header", "empty", "short", "word", "nan", "no_where", "unit", "netlist", "unknown_row"])
def test_garbled_values_refused(tmp_path, capsys, text, words):
    with pytest.raises(MeasurementError, match=words) as err:
        datasheet.table_lines(CONFIG, build(tmp_path, text=text), [])
    assert "values.csv" in str(err.value)
    sheet = tmp_path / "datasheet.md"
    sheet.write_text(SKELETON)
    assert datasheet.main([str(sheet), "--build", str(tmp_path / "build"), "--pending", PENDING,
                           "--config", CONFIG]) == 1
    assert sheet.read_text() == SKELETON                     # untouched


def test_missing_run_names_the_run_to_make(tmp_path, capsys):
    sheet = tmp_path / "datasheet.md"
    sheet.write_text(SKELETON)
    code = datasheet.main([str(sheet), "--build", str(tmp_path / "build"), "--pending", PENDING, "--config", CONFIG])
    assert code == 1
    assert f"make the sign-off run first: signoff run {CONFIG}" in capsys.readouterr().err
    assert sheet.read_text() == SKELETON


@pytest.mark.parametrize("text", ["# Title\n", f"# Title\n{datasheet.END}\n{datasheet.BEGIN}\n",
                                  f"# Title\n{datasheet.BEGIN}\n{datasheet.BEGIN}\n{datasheet.END}\n"])
def test_markers_required(tmp_path, text):
    sheet = tmp_path / "datasheet.md"
    sheet.write_text(text)
    assert datasheet.main([str(sheet), "--build", str(build(tmp_path)), "--pending", PENDING,
                           "--config", CONFIG]) == 1
    assert sheet.read_text() == text


def test_missing_pending_list_fails(tmp_path):
    sheet = tmp_path / "datasheet.md"
    sheet.write_text(SKELETON)
    assert datasheet.main([str(sheet), "--build", str(build(tmp_path)), "--pending", str(tmp_path / "none"),
                           "--config", CONFIG]) == 1


def test_project_configurations_read():
    name, rows, extracted, schematic = datasheet.load_config("signoff/rebanto.toml")
    names = [row["name"] for row in rows]
    assert name == "rebanto" and extracted == ["rebanto_core"] and schematic == ["rebanto_input"]
    assert names[:2] == ["function_tt", "function"] and names[-4:] == ["drain_peak", "gate_drain_peak", "bias_loop_pm", "em_ratio"]
    assert datasheet.load_config("signoff/rebanto_core.toml")[2:] == (["rebanto_core"], [])
    assert datasheet.load_config("signoff/rebanto_schematic.toml")[2:] == ([], ["rebanto_input", "rebanto_core"])
    assert (ROOT / "doc" / "datasheet.md").read_text().count(datasheet.BEGIN) == 1


# ---- the model's table (model_lines), from the model bench's run folders

def _model_run(root, corner, params=None, figures=None):
    run = root / "rebanto" / "spec" / "model" / corner
    run.mkdir(parents=True)
    p = dict(a1=3.0, a3=-4.0, a5=2.0, umax=0.6, f0=2.457e9, q=4.4, tau=26e-12)
    p.update(params or {})
    (run / "model_params.txt").write_text("# the model's plusargs\n" + "".join(f"{k} = {v!r}\n" for k, v in p.items()))
    f = dict(gain_err_db=0.04, oip3_dbm=17.15, gt_ac_db=15.90, gt_model_db=15.94)
    f.update(figures or {})
    (run / "command.log").write_text("".join(f"{k} = {v}\n" for k, v in f.items()))


def test_model_lines_one_row_a_corner(tmp_path):
    for corner in datasheet.MODEL_CORNERS:
        _model_run(tmp_path, corner, figures={"oip3_dbm": {"tt": 17.15, "ss_hot": 14.16}.get(corner, 16.0)})
    lines = datasheet.model_lines(str(tmp_path)).splitlines()
    assert lines[0].startswith("| corner | a1 |") and lines[1].startswith("|---|")
    lines = lines[2:]
    assert [ln.split("|")[1].strip() for ln in lines] == list(datasheet.MODEL_CORNERS)
    tt = [c.strip() for c in lines[0].split("|")[1:-1]]
    assert tt == ["tt", "3", "-4", "2", "0.6", "2.4570", "4.400", "26.0", "15.94", "15.90", "17.15"]
    assert lines[1].rstrip("|").split("|")[-1].strip() == "14.16"


@pytest.mark.parametrize("damage", ["missing_corner", "missing_param", "garbled_figure", "twice"])
def test_model_lines_refuse_damaged_runs(tmp_path, damage):
    for corner in datasheet.MODEL_CORNERS:
        if damage == "missing_corner" and corner == "ss_cold":
            continue
        _model_run(tmp_path, corner)
    run = tmp_path / "rebanto" / "spec" / "model" / "tt"
    if damage == "missing_param":
        text = (run / "model_params.txt").read_text()
        (run / "model_params.txt").write_text("".join(ln + "\n" for ln in text.splitlines() if not ln.startswith("umax")))
    elif damage == "garbled_figure":
        (run / "command.log").write_text((run / "command.log").read_text().replace("17.15", "17.1.5"))
    elif damage == "twice":
        (run / "command.log").write_text((run / "command.log").read_text() + "oip3_dbm = 3\n")
    with pytest.raises(MeasurementError):
        datasheet.model_lines(str(tmp_path))
