"""The datasheet's table of rows: worst values in both orders, min and max rows, samples, sources, rows with no
value against the pending list, and garbled or missing inputs refused (the datasheet then untouched)."""

import math
import pathlib
import shutil

import pytest

from conftest import CASES
from rebanto import MeasurementError, datasheet, modelparams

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
    assert table["gain"][2:5] == ["at least 10 dB", "12.00 dB", "10.50 dB (ss_hot)"]
    assert table["flatness"][2:5] == ["at most 1 dB", "0.30 dB", "0.80 dB (ff_cold)"]
    assert table["mu_dm"][1:5] == ["Least Mu | differential mode", "at least 1", "1.390", "1.360 (ff_cold)"]
    assert table["drain_peak"][4] == "1.84 V (ff_cold)"
    # a row at one corner only, and a mismatch row: its worst sample
    assert table["compression"][3:5] == ["not run at tt", "0.71 dB (ss_hot)"]
    assert table["gain_mismatch"][3:5] == ["3 samples: 14.70 to 15.10 dB",
                                           "14.70 dB (tt sample 10002, worst of 3 samples)"]
    # stretch row: marked, missed, gates nothing
    assert table["band_1db (stretch)"][4:7] == ["1.70 dB (ff_cold)", "extracted blk_core; schematic blk_in",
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
    ("9.5", "10.5", "9.50 dB (tt)"), ("10.5", "9.5", "9.50 dB (ss_hot)"),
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
    assert names[:2] == ["function_tt", "function"] and names[-6:] == ["drain_peak", "gate_drain_peak", "bias_loop_pm", "em_ratio", "model_params_drift",
                                                                    "model_long_steps"]
    assert datasheet.load_config("signoff/rebanto_core.toml")[2:] == (["rebanto_core"], [])
    assert datasheet.load_config("signoff/rebanto_schematic.toml")[2:] == ([], ["rebanto_input", "rebanto_core"])
    assert (ROOT / "doc" / "datasheet.md").read_text().count(datasheet.BEGIN) == 1


# ---- the model's table (model_lines), from the model bench's run folders

SYNTHETIC_SVH = ROOT / "tests" / "cases" / "model" / "synthetic.svh"


def _model_run(root, corner, figures=None):
    run = root / "rebanto" / "spec" / "model" / corner
    run.mkdir(parents=True)
    (run / "model_params.svh").write_text(SYNTHETIC_SVH.read_text())
    f = dict(gt_model_db=15.94, gt_ac_fit_form_db=15.90, gain_err_db=0.04, form_offset_db=0.12,
             law_small_err_db=-0.002, tau_ns=17.1, slow_gain_top_db=0.316, s_max_dbm=-3.7, oip3_dbm=13.18,
             params_drift=0.0)
    f.update(figures or {})
    (run / "command.log").write_text("".join(f"{k} = {v}\n" for k, v in f.items()))


def test_model_lines_one_row_a_corner(tmp_path):
    for corner in datasheet.MODEL_CORNERS:
        _model_run(tmp_path, corner, figures={"oip3_dbm": {"tt": 13.18, "ss_hot": 11.56}.get(corner, 16.0)})
    lines = datasheet.model_lines(str(tmp_path)).splitlines()
    assert lines[0].startswith("| corner | f0 (GHz) |") and lines[1].startswith("|---|")
    assert len(lines[0].split("|")) == len(lines[1].split("|")) == len(lines[2].split("|"))
    lines = lines[2:]
    assert [ln.split("|")[1].strip() for ln in lines] == list(datasheet.MODEL_CORNERS)
    p = modelparams.read_params(str(SYNTHETIC_SVH))
    tt = [c.strip() for c in lines[0].split("|")[1:-1]]
    a_dbm = 10 * math.log10(p["A_MAX_V"] ** 2 / 800 / 1e-3)
    assert tt == ["tt", f"{p['F0_HZ'] / 1e9:.4f}", f"{p['Q']:.3f}", f"{p['DELAY_S'] * 1e12:.1f}",
                  f"{p['A_MAX_V']:.4f} / {a_dbm:.1f}", "17.10", "0.316", "-3.7", "15.94", "15.90", "0.040",
                  "0.12", "-0.002", "13.18", "0"]
    assert lines[1].rstrip("|").split("|")[-2].strip() == "11.56"


@pytest.mark.parametrize("damage", ["missing_corner", "missing_param", "garbled_figure", "twice", "missing_figure"])
def test_model_lines_refuse_damaged_runs(tmp_path, damage):
    for corner in datasheet.MODEL_CORNERS:
        if damage == "missing_corner" and corner == "ss_cold":
            continue
        _model_run(tmp_path, corner)
    run = tmp_path / "rebanto" / "spec" / "model" / "tt"
    if damage == "missing_param":
        text = (run / "model_params.svh").read_text()
        (run / "model_params.svh").write_text("".join(ln + "\n" for ln in text.splitlines()
                                                      if not ln.startswith(".TAU_S")))
    elif damage == "garbled_figure":
        (run / "command.log").write_text((run / "command.log").read_text().replace("13.18", "13.1.8"))
    elif damage == "twice":
        (run / "command.log").write_text((run / "command.log").read_text() + "oip3_dbm = 3\n")
    elif damage == "missing_figure":
        (run / "command.log").write_text("".join(ln + "\n" for ln in (run / "command.log").read_text().splitlines()
                                                 if not ln.startswith("tau_ns")))
    with pytest.raises(MeasurementError):
        datasheet.model_lines(str(tmp_path))


# ---- rounding for readers (reading)

@pytest.mark.parametrize("value, unit, text", [
    (15.916, "dB", "15.92 dB"), (14.16, "dBm", "14.16 dBm"), (1.39079, "", "1.391"), (38.043, "mW", "38.0 mW"),
    (7.891, "mA", "7.89 mA"), (1.8423, "V", "1.84 V"), (4.2902, "%", "4.3 %"), (431.66, "ns", "431.7 ns"),
    (71.398, "deg", "71.4 deg"), (-0.004, "dB", "0.00 dB"), (-88.04, "dB", "-88.04 dB"), (3, "mW", "3.0 mW"),
])
def test_reading_known_values(value, unit, text):
    assert datasheet.reading(value, unit) == text


@pytest.mark.parametrize("value, row, text", [
    (0.99995, {"min": 1}, "0.99995"),             # missed: not printed as 1.000
    (1.00004, {"min": 1}, "1.000"),               # met, and 1.000 is still on the limit's side
    (1.0004, {"max": 1}, "1.0004"),               # a max row missed by less than the rounding
    (0.9996, {"max": 1}, "1.000"),
    (1.3569, {"min": 1}, "1.357"),
    (0.0, {"max": 0}, "0"), (3.0, {"max": 0}, "3"),   # counts held to zero
    (0.5, {"max": 0}, "0.500"), (2.0, {"min": 1}, "2.000"),
])
def test_reading_keeps_the_side_of_the_limit(value, row, text):
    assert datasheet.reading(value, "", row) == text


@pytest.mark.parametrize("value, unit", [
    ("15.9", "dB"), (None, "dB"), (float("nan"), "dB"), (float("inf"), "mW"), (True, ""), (1.0, "furlong"),
    (1.0, "db"),
])
def test_reading_refuses_garbled_values_and_unknown_units(value, unit):
    with pytest.raises(MeasurementError):
        datasheet.reading(value, unit)


# ---- blocks of printed figures (figure_block)

BLOCKS = {"powerup": (CONFIG, "tran", ("tt", "ss_hot"), (
    ("t_powerup_ns", "power-up (ns)", "ns"), ("settle_ns", "settle (ns)", "ns"),
    ("p1db_dbm", "P1dB (dBm)", "dBm", ("p1db_lower_bound_dbm", "above "))))}


def _tran_runs(tmp_path, edit=None):
    """tt and ss_hot run folders of bench tran with the case post.log (ss_hot with its figures edited)."""
    base = (CASE / "tran_tt" / "post.log").read_text()
    for corner, text in (("tt", base + "p1db_dbm = 7.041\n"),
                         ("ss_hot", (edit or (lambda t: t))(base.replace("431.66", "388.21")
                                                            + "p1db_lower_bound_dbm = 4.3\n"))):
        run = tmp_path / "build" / "case" / "spec" / "tran" / corner
        run.mkdir(parents=True)
        (run / "post.log").write_text(text)
    return str(tmp_path / "build")


def test_figure_block_known_answer(tmp_path):
    lines = datasheet.figure_block("powerup", _tran_runs(tmp_path), [], BLOCKS).splitlines()
    assert lines[0] == f"Run: `signoff run {CONFIG}`, bench tran; source: extracted blk_core; schematic blk_in."
    assert lines[2] == "| corner | power-up (ns) | settle (ns) | P1dB (dBm) |"
    assert lines[4:] == ["| tt | 431.7 | 9.4 | 7.04 |", "| ss_hot | 388.2 | 9.4 | above 4.30 |"]


def test_figure_block_missing_figure_fails_unless_pending(tmp_path):
    build_dir = _tran_runs(tmp_path, edit=lambda t: t.replace("t_powerup_ns = 388.21\n", ""))
    with pytest.raises(MeasurementError, match="no figure t_powerup_ns.*tran.t_powerup_ns"):
        datasheet.figure_block("powerup", build_dir, ["band_1db"], BLOCKS)
    lines = datasheet.figure_block("powerup", build_dir, ["tran.t_powerup_ns"], BLOCKS).splitlines()
    assert lines[-1] == "| ss_hot | not printed (pending) | 9.4 | above 4.30 |"


def test_figure_block_pending_but_printed_fails(tmp_path):
    with pytest.raises(MeasurementError, match="remove its line"):
        datasheet.figure_block("powerup", _tran_runs(tmp_path), ["tran.t_powerup_ns"], BLOCKS)


@pytest.mark.parametrize("damage", ["garbled", "twice", "no_folder"])
def test_figure_block_refuses_damaged_runs(tmp_path, damage):
    edits = {"garbled": lambda t: t.replace("388.21", "388.2.1"), "twice": lambda t: t + "settle_ns = 3\n",
             "no_folder": None}
    build_dir = _tran_runs(tmp_path, edit=edits[damage])
    if damage == "no_folder":
        shutil.rmtree(tmp_path / "build" / "case" / "spec" / "tran" / "ss_hot")
    with pytest.raises(MeasurementError):
        datasheet.figure_block("powerup", build_dir, [], BLOCKS)


# ---- the runs' verdicts (runs_block)

def _report(tmp_path, **fields):
    digest = datasheet.hashlib.sha256((ROOT / CONFIG).read_bytes()).hexdigest()
    report = {"name": "case", "verdict": "PASS", "release": False,
              "inputs": {CONFIG: digest, "build/layout/blk_core.gds": "0" * 64}}
    report.update(fields)
    folder = tmp_path / "build" / "case"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "report.json").write_text(datasheet.json.dumps(report))
    return str(tmp_path / "build")


def test_runs_block_verdict_and_unchanged_inputs(tmp_path):
    lines = datasheet.runs_block([CONFIG], _report(tmp_path)).splitlines()
    assert lines[2] == f"| `signoff run {CONFIG}` | SIGNOFF PASS | no | none |"


def test_runs_block_names_changed_inputs(tmp_path):
    build_dir = _report(tmp_path, verdict="OPEN", release=True,
                        inputs={CONFIG: "0" * 64, "tests/cases/datasheet/gone.toml": "0" * 64})
    assert datasheet.runs_block([CONFIG], build_dir).splitlines()[2] == (
        f"| `signoff run {CONFIG}` | SIGNOFF OPEN | yes | {CONFIG}, tests/cases/datasheet/gone.toml (gone) |")


@pytest.mark.parametrize("text", ["", "{", '{"verdict": "GREAT"}', '["PASS"]', '{"verdict": "PASS", "inputs": []}'])
def test_runs_block_refuses_garbled_reports(tmp_path, text):
    folder = tmp_path / "build" / "case"
    folder.mkdir(parents=True)
    (folder / "report.json").write_text(text)
    with pytest.raises(MeasurementError, match="report.json"):
        datasheet.runs_block([CONFIG], str(tmp_path / "build"))


def test_runs_block_missing_report_names_the_run(tmp_path):
    with pytest.raises(MeasurementError, match=f"signoff run {CONFIG}"):
        datasheet.runs_block([CONFIG], str(tmp_path / "build"))


# ---- the README's headline (headline_block) and main with a datasheet in doc/

def test_headline_block_cuts_rows_from_the_table(tmp_path):
    lines = datasheet.headline_block(str(build(tmp_path)), [], [(CONFIG, "mu_dm"), (CONFIG, "gain")]).splitlines()
    assert lines[2:] == [
        f"| mu_dm | at least 1 | 1.390 | 1.360 (ff_cold) | extracted blk_core; schematic blk_in | met | signoff run {CONFIG} |",
        f"| gain | at least 10 dB | 12.00 dB | 10.50 dB (ss_hot) | extracted blk_core; schematic blk_in | met | "
        f"signoff run {CONFIG} |"]
    with pytest.raises(MeasurementError, match="no row loss"):
        datasheet.headline_block(str(build(tmp_path)), [], [(CONFIG, "loss")])


def _project(tmp_path, readme=True):
    (tmp_path / "doc").mkdir()
    sheet = tmp_path / "doc" / "datasheet.md"
    sheet.write_text(SKELETON)
    begin, end = datasheet.block_markers("headline")
    if readme:
        (tmp_path / "README.md").write_text(f"# Front\n{begin}\nstale table\n{end}\n")
    return sheet


def test_main_writes_the_readme_headline_beside_doc(tmp_path, monkeypatch):
    monkeypatch.setattr(datasheet, "HEADLINE", [(CONFIG, "gain")])
    sheet = _project(tmp_path)
    assert datasheet.main([str(sheet), "--build", str(build(tmp_path)), "--pending", PENDING, "--config", CONFIG]) == 0
    readme = (tmp_path / "README.md").read_text()
    assert "| gain | at least 10 dB | 12.00 dB | 10.50 dB (ss_hot) |" in readme and "stale table" not in readme
    assert "| gain | Transducer gain" in sheet.read_text()


def test_main_fails_without_the_readme_of_a_datasheet_in_doc(tmp_path):
    sheet = _project(tmp_path, readme=False)
    assert datasheet.main([str(sheet), "--build", str(build(tmp_path)), "--pending", PENDING, "--config", CONFIG]) == 1
    assert sheet.read_text() == SKELETON


def test_main_fails_on_a_figure_block_with_a_missing_run(tmp_path):
    sheet = tmp_path / "datasheet.md"
    begin, end = datasheet.block_markers("powerup")
    text = SKELETON + f"{begin}\n{end}\n"
    sheet.write_text(text)
    assert datasheet.main([str(sheet), "--build", str(build(tmp_path)), "--pending", PENDING, "--config", CONFIG]) == 1
    assert sheet.read_text() == text


def test_project_datasheet_and_readme_hold_their_blocks():
    sheet = (ROOT / "doc" / "datasheet.md").read_text()
    for key in ("runs", *datasheet.FIGURE_BLOCKS, *datasheet.REPORT_BLOCKS):
        assert sheet.count(datasheet.block_markers(key)[0]) == 1, key
    assert sheet.count(datasheet.TOUCHSTONE_BEGIN) == 1 and sheet.count(datasheet.TOUCHSTONE_END) == 1
    assert (ROOT / "README.md").read_text().count(datasheet.block_markers("headline")[0]) == 1


# ---- figures that signoff records in report.json (report_block)

CORE = {"core": (DRAWN, (("blk_core.area_um2", "area of the drawn core", "um^2"),))}


@pytest.mark.parametrize("figures, words", [
    ({"blk_core.area_um2": 42365.2}, None), ({}, "no figure blk_core.area_um2"),
    ({"blk_core.area_um2": "wide"}, "not a finite number"), ({"blk_core.area_um2": float("nan")}, "not a finite"),
])
def test_report_block(tmp_path, figures, words):
    folder = tmp_path / "build" / "case_drawn"
    folder.mkdir(parents=True)
    (folder / "report.json").write_text(datasheet.json.dumps({"verdict": "PASS", "figures": figures}))
    if words is None:
        lines = datasheet.report_block("core", str(tmp_path / "build"), CORE).splitlines()
        assert lines[2] == f"| area of the drawn core (blk_core.area_um2) | 42365 um^2 | `signoff run {DRAWN}` |"
    else:
        with pytest.raises(MeasurementError, match=words):
            datasheet.report_block("core", str(tmp_path / "build"), CORE)


def test_read_figures_of_a_post_step_bench_from_its_post_log_alone(tmp_path):
    # the iq deck measures iq_now once a temperature, so run.log holds it with several values; the figures of a
    # bench with a post step are read from post.log alone
    run = tmp_path / "run"
    run.mkdir()
    (run / "run.log").write_text("iq_now = 0.0073\niq_now = 0.0075\n")
    (run / "post.log").write_text("iq_ma = 7.5\n")
    from rebanto.io import read_figures
    assert read_figures(str(run), ("post.log",)) == {"iq_ma": 7.5}
    with pytest.raises(MeasurementError, match="printed again"):
        read_figures(str(run))


# ---- blocks read from the folders of `signoff sim` (--only, --sim)

def _sim_runs(tmp_path):
    """tt and ss_hot folders of `signoff sim CONFIG tran` (build/signoff/case.sim.tran/spec/tran/CORNER)."""
    base = (CASE / "tran_tt" / "post.log").read_text()
    for corner, text in (("tt", base + "p1db_dbm = 7.041\n"),
                         ("ss_hot", base.replace("431.66", "388.21") + "p1db_dbm = 4.3\n")):
        run = tmp_path / "build" / "case.sim.tran" / "spec" / "tran" / corner
        run.mkdir(parents=True)
        (run / "post.log").write_text(text)
    return str(tmp_path / "build")


def test_figure_block_from_signoff_sim_names_that_command(tmp_path):
    build_dir = _sim_runs(tmp_path)
    lines = datasheet.figure_block("powerup", build_dir, [], BLOCKS, sim=True).splitlines()
    assert lines[0].startswith(f"Run: `signoff sim {CONFIG} tran --corner tt,ss_hot --samples 0` (one bench's run, "
                               f"not the sign-off run;")
    assert lines[4:] == ["| tt | 431.7 | 9.4 | 7.04 |", "| ss_hot | 388.2 | 9.4 | 4.30 |"]
    with pytest.raises(MeasurementError, match="make the run first: signoff run"):
        datasheet.figure_block("powerup", build_dir, [], BLOCKS)          # no sign-off run there


def test_main_only_rewrites_its_block_alone(tmp_path, monkeypatch):
    monkeypatch.setattr(datasheet, "FIGURE_BLOCKS", BLOCKS)
    begin, end = datasheet.block_markers("powerup")
    text = SKELETON + f"{begin}\nold figures\n{end}\n"
    sheet = tmp_path / "datasheet.md"
    sheet.write_text(text)
    build_dir = _sim_runs(tmp_path)
    args = [str(sheet), "--build", build_dir, "--pending", PENDING]
    assert datasheet.main(args + ["--only", "powerup"]) == 1                 # no sign-off run: untouched
    assert sheet.read_text() == text
    assert datasheet.main(args + ["--only", "powerup", "--sim"]) == 0
    new = sheet.read_text()
    assert new.startswith(SKELETON)                                         # the rows' block untouched
    assert "| ss_hot | 388.2 | 9.4 | 4.30 |" in new and "old figures" not in new


@pytest.mark.parametrize("more, words", [(["--sim"], "--sim needs --only"), (["--only", "headline"], "no block"),
                                         (["--only", ""], "no key")])
def test_main_only_refuses_what_it_cannot_write(tmp_path, capsys, more, words):
    sheet = tmp_path / "datasheet.md"
    sheet.write_text(SKELETON)
    assert datasheet.main([str(sheet), "--build", str(tmp_path), "--pending", PENDING, *more]) == 1
    assert words in capsys.readouterr().err
    assert sheet.read_text() == SKELETON


# ---- the project's blocks of the views, on post logs in the benches' names

VIEW_LOGS = {
    "sp": "rl_out_dm_db = 3.7249\nrl_out_dm_f0_db = 4.4119\nrl_out_cm_db = 8.6102\nrl_out_cm_f0_db = 8.6751\n"
          "s12dd_max_db = -73.207\n",
    "tran": "hd2_dm_dbc = -108.55\nhd3_dm_dbc = -43.379\nhd2_cm_dbc = -19.223\ntone_pav_dbm = -20.0\n"
            "tone_pout_dbm = -5.2198\nviref_idle_v = 0.85218\niref_headroom_v = 0.94782\n",
    "comp": "pav_max_dbm = -2.0\npout_max_dbm = 11.31\nvds_max_sweep_v = 1.93\nvgd_max_sweep_v = 1.41\n",
}


@pytest.mark.parametrize("key, row", [
    ("output_match", "| tt | 3.72 | 4.41 | 8.61 | 8.68 | -73.21 |"),
    ("harmonics", "| tt | -20.00 | -5.22 | -108.55 | -43.38 | -19.22 |"),
    ("iref", "| tt | 0.85 | 0.95 |"),
    ("largest_drive", "| tt | -2.00 | 11.31 | 1.93 | 1.41 |"),
])
def test_view_blocks_of_the_project(tmp_path, key, row):
    _, bench, corners, columns = datasheet.FIGURE_BLOCKS[key]
    for corner in corners:
        run = tmp_path / "rebanto" / "spec" / bench / corner
        run.mkdir(parents=True)
        (run / "post.log").write_text(VIEW_LOGS[bench])
    lines = datasheet.figure_block(key, str(tmp_path), []).splitlines()
    assert lines[4] == row and len(lines) == 4 + len(corners)
    assert lines[2].count(" | ") == len(columns)          # a pipe in a header is escaped, so the columns stand


def test_dbc_rounds_to_hundredths():
    assert datasheet.reading(-43.379, "dBc") == "-43.38 dBc"


# ---- the Touchstone files' block (touchstone_block)

def _touchstone_files(tmp_path):
    import test_touchstone
    build_dir = test_touchstone.make_build(tmp_path)
    out = tmp_path / "doc" / "touchstone"
    assert test_touchstone.run_main(build_dir, out) == 0
    return out


def test_touchstone_block_describes_each_file(tmp_path):
    lines = datasheet.touchstone_block(str(_touchstone_files(tmp_path))).splitlines()
    assert lines[0] == ("Source, as each file states: rebanto_core extracted from its layout; rebanto_input "
                        "schematic. Inductor form: shunt loss with the winding capacitance of each part's least "
                        "self-resonance (form 2 of cells/ind_q10.spice).")
    assert lines[4].startswith("| tt | [rebanto_tt.s4p](touchstone/rebanto_tt.s4p) | `signoff run "
                               "signoff/rebanto.toml, bench sp, corner tt` | tt, 1.8 V, 27 C | 64, 10.0 MHz to "
                               "19.95 GHz | ")
    assert lines[5].split(" | ")[3] == "ss, 1.62 V, 85 C, res low, cap high"
    assert len(lines) == 4 + 4


@pytest.mark.parametrize("damage, words", [("missing", "missing file; make the files first: make touchstone"),
                                           ("no_run", "does not state its run"),
                                           ("other_corner", "does not state its corner"),
                                           ("garbled", "is not a number")])
def test_touchstone_block_refuses_missing_or_garbled_files(tmp_path, damage, words):
    out = _touchstone_files(tmp_path)
    path = out / "rebanto_ss_cold.s4p"
    text = path.read_text()
    if damage == "missing":
        path.unlink()
    elif damage == "no_run":
        path.write_text(text.replace("! Run: ", "! Ran: "))
    elif damage == "other_corner":
        path.write_text(text.replace("corner ss_cold.", "corner ss_hot.", 1))
    else:
        path.write_text(text.replace("# HZ S RI R 50\n10000000 ", "# HZ S RI R 50\n10 MHz "))
    with pytest.raises(MeasurementError, match=words):
        datasheet.touchstone_block(str(out))
