"""The convergence record (rebanto.convergence): variant decks made from the committed benches, the time per
simulated ns, and the table with each figure's shift against the CI setting."""

import pathlib
import re

import pytest

from rebanto import MeasurementError, convergence

ROOT = pathlib.Path(__file__).resolve().parent.parent
COMP = (ROOT / "benches" / "comp.sp").read_text()
TRAN = (ROOT / "benches" / "tran.sp").read_text()


@pytest.mark.parametrize("text, value", [("4p", 4e-12), ("244.90n", 244.9e-9), ("1meg", 1e6), ("2.5e-12", 2.5e-12),
                                         ("0", 0.0), ("10ps", 10e-12)])
def test_spice_number(text, value):
    assert convergence.spice_number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["", "p4", "4x4", "1.2.3n"])
def test_garbled_spice_number_fails(text):
    with pytest.raises(MeasurementError, match="not a SPICE number"):
        convergence.spice_number(text)


def tran_of(text):
    _, tstep, tstop, tstart, tmax = convergence.tran_line(text, "deck")
    return tstep, tstop, tstart, tmax


def test_halved_and_quartered_steps_of_comp():
    tstep, tstop, _, tmax = tran_of(COMP)
    for divide in (2, 4):
        deck = convergence.variant_deck(convergence.Variant("x", "comp", "x", step_div=divide), COMP, "benches",
                                        "build/convergence")
        new_step, new_stop, _, new_max = tran_of(deck)
        assert new_max == pytest.approx(tmax / divide, rel=1e-9)
        assert new_stop == pytest.approx(tstop, rel=1e-12)
        assert new_step <= new_max * (1 + 1e-9) and new_step <= tstep * (1 + 1e-9)


def test_tran_keeps_uic_and_its_stop():
    deck = convergence.set_max_step(TRAN, 2, "tran")
    m = re.search(convergence.TRAN_RE, deck, re.M)
    assert m.group(5).strip() == "uic"
    assert tran_of(deck)[3] == pytest.approx(tran_of(TRAN)[3] / 2, rel=1e-9)


@pytest.mark.parametrize("text, count", [("* no analysis\n", 0), ("tran 1p 1n 0 1p\ntran 1p 2n 0 1p\n", 2)])
def test_deck_without_one_tran_line_fails(text, count):
    with pytest.raises(MeasurementError, match=f"found {count}"):
        convergence.set_max_step(text, 2, "deck")


def test_tran_line_without_a_largest_step_fails():
    with pytest.raises(MeasurementError, match="found 0"):
        convergence.set_max_step("tran 2p 550n\n", 2, "deck")


def test_options_go_before_the_control_block():
    deck = convergence.variant_deck(convergence.Variant("x", "tran", "x", options="method=gear"), TRAN, "benches",
                                    "build/convergence")
    lines = deck.splitlines()
    assert lines.index(".options method=gear") == lines.index(".control") - 1


def test_includes_name_the_same_files_from_the_new_folder():
    deck = convergence.relocate_includes(COMP, "benches", "build/convergence")
    targets = re.findall(r"^\.include\s+(\S+)", deck, re.M)
    assert targets == ["../../cells/rebanto.spice", "../../benches/fixture.sp"]
    for target in targets:
        assert (ROOT / "build" / "convergence" / target).resolve() == (ROOT / target.replace("../", "", 2)).resolve()


def test_timer_stamps_stand_around_the_transient():
    deck = convergence.add_timer(COMP, "comp")
    lines = deck.splitlines()
    k = next(i for i, line in enumerate(lines) if line.startswith("tran "))
    assert lines[k - 1] == lines[k + 1] == "shell date +%s.%N"


def sched(text, index):
    return float(re.search(rf"^let sched\[{index}\]\s*=\s*(\S+)", text, re.M).group(1))


def test_held_steps_of_comp():
    _, amplitudes = convergence.comp_pwl(COMP, "comp")
    t_step, t_settle = sched(COMP, 1), sched(COMP, 3)
    deck = convergence.hold_steps(COMP, "comp")
    _, held = convergence.comp_pwl(deck, "held")
    assert held == amplitudes and len(held) == 20
    # 60 ns at 2.45 GHz is 147 cycles; the fit window at each step's end as long as the committed one (7.2449 ns)
    assert sched(deck, 1) == pytest.approx(147 / 2.45e9, rel=1e-9)
    assert sched(deck, 1) - sched(deck, 3) == pytest.approx(t_step - t_settle, rel=1e-6)
    assert sched(deck, 2) == 20
    assert tran_of(deck)[1] == pytest.approx(20 * 147 / 2.45e9, rel=1e-6)
    # the third step starts 5 ps after the second ends, at 2 x 60 ns
    m = re.search(r"pwl\(time,(.*?)\)", deck, re.S)
    points = [convergence.spice_number(x) for x in re.split(r"[\s,+]+", m.group(1)) if x]
    assert points[8] == pytest.approx(2 * 147 / 2.45e9 + 5e-12, abs=1e-15)
    assert tran_of(deck)[3] == tran_of(COMP)[3]


def test_held_steps_refuse_a_schedule_that_disagrees_with_the_drive():
    text = COMP.replace("let sched[2] = 20", "let sched[2] = 19")
    with pytest.raises(MeasurementError, match="19 steps, the EMF 20"):
        convergence.hold_steps(text, "comp")


def test_every_variant_deck_is_made_from_the_committed_benches(tmp_path):
    convergence.write_decks(str(tmp_path), root=str(ROOT))
    for name, variant in convergence.VARIANTS.items():
        text = (tmp_path / f"{name}.sp").read_text()
        assert text.splitlines()[1].startswith("* Generated by python3 -m rebanto.convergence decks from benches/")
        assert "alterparam lform=" in text


# ---- the time per simulated ns

def write_folder(folder, stamps, tran="tran 2p 200n 0 4p"):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(f"* run at tt\n.control\n{tran}\n.endc\n")
    (folder / "run.log").write_text("Circuit: x\n" + "".join(f"{s}\n" for s in stamps) + "No. of Data Rows : 9\n")
    return folder


def test_seconds_per_ns_known_answer(tmp_path):
    folder = write_folder(tmp_path, ["1798007966.250000000", "1798008066.250000000"])
    assert convergence.seconds_per_ns(str(folder)) == pytest.approx(100 / 200, rel=1e-9)


@pytest.mark.parametrize("stamps, words", [(["1798007966.25"], "1 time stamps"),
                                           (["1798008066.25", "1798007966.25"], "do not increase")])
def test_bad_time_stamps_fail(tmp_path, stamps, words):
    with pytest.raises(MeasurementError, match=words):
        convergence.seconds_per_ns(str(write_folder(tmp_path, stamps)))


def test_missing_log_fails(tmp_path):
    folder = write_folder(tmp_path, ["1798007966.25", "1798008066.25"])
    (folder / "run.log").unlink()
    with pytest.raises(MeasurementError, match="missing file"):
        convergence.seconds_per_ns(str(folder))


# ---- the table

def write_run(runs, name, corner, figures, rc=0, seconds=100.0):
    folder = write_folder(runs / f"{name}.{corner}" / name / corner, ["1798007966.0", f"{1798007966.0 + seconds}"])
    (folder / "post.log").write_text("".join(f"{k} = {v}\n" for k, v in figures.items()))
    (runs / f"{name}.{corner}.log").write_text(f"{name} {corner}: ...\n" if rc == 0 else "error: it broke\n")
    (runs / f"{name}.{corner}.rc").write_text(f"{rc}\n")


def rows_of(text, bench):
    section = text.split(f"## {bench}\n", 1)[1].split("\n## ", 1)[0]
    return [line.split(" | ") for line in section.splitlines() if line.startswith("| ") and "---" not in line][1:]


@pytest.mark.parametrize("ci, fine", [(0.700, 0.520), (0.520, 0.700)])
def test_shift_is_the_variant_minus_the_ci_setting(tmp_path, ci, fine):
    runs = tmp_path / "runs"
    write_run(runs, "comp_ci", "ss_hot", {"comp_db": ci, "gain_ss_db": 11.8, "pdc_mw": 34.0}, seconds=100.0)
    write_run(runs, "comp_h2", "ss_hot", {"comp_db": fine, "gain_ss_db": 11.9, "pdc_mw": 34.0}, seconds=300.0)
    (runs / "comp_ci.ss_hot.tree").write_text("0123456789ab\n")
    (runs / "comp_h2.ss_hot.tree").write_text("ba9876543210, with these files changed or new: benches/comp.sp\n")
    out = tmp_path / "convergence.md"
    assert convergence.report(str(runs), str(out), ["comp_ci@ss_hot", "comp_h2@ss_hot"]) == 0
    text = out.read_text()
    assert "Generated file" in text
    assert "- 0123456789ab: comp_ci@ss_hot" in text
    assert "- ba9876543210, with these files changed or new: benches/comp.sp: comp_h2@ss_hot" in text
    rows = {row[0].strip("| "): row for row in rows_of(text, "comp")}
    assert rows["comp_h2"][2] == f"{fine:.3f}" and rows["comp_h2"][3] == f"{fine - ci:+.3f}"
    assert rows["comp_h2"][5] == "+0.100"            # gain_ss_db 11.9 against 11.8
    assert rows["comp_ci"][-2] == "0.50" and rows["comp_h2"][-2] == "1.50"    # s/ns: 100 s and 300 s over 200 ns


def test_failed_and_missing_runs_are_rows_and_fail_the_report(tmp_path, capsys):
    runs = tmp_path / "runs"
    write_run(runs, "comp_ci", "ss_hot", {"comp_db": 0.7})
    write_run(runs, "comp_h4", "ss_hot", {}, rc=1)
    out = tmp_path / "convergence.md"
    code = convergence.report(str(runs), str(out), ["comp_ci@ss_hot", "comp_h4@ss_hot", "tran_ci@ss_hot"])
    assert code == 1
    text = out.read_text()
    assert "exit code 1: error: it broke" in text
    assert "| tran_ci | ss_hot |" in text and "the run did not happen" in text
    assert "1 of 3 runs gave their figures" in text
    assert "comp_h4@ss_hot" in capsys.readouterr().err


def test_unknown_variant_fails(tmp_path):
    with pytest.raises(MeasurementError, match="not VARIANT@CORNER"):
        convergence.report(str(tmp_path), str(tmp_path / "x.md"), ["comp_h8@tt"])


# ---- the settings as run, the converged figure and the CI budget

def test_settings_of_the_committed_decks():
    comp = convergence.deck_settings(COMP, "comp")
    assert comp["tmax_s"] == pytest.approx(tran_of(COMP)[3]) and comp["t_step_s"] == pytest.approx(sched(COMP, 1))
    tran = convergence.deck_settings(TRAN, "tran")
    assert tran["t_step_s"] is None and tran["tstop_s"] == pytest.approx(550e-9)
    deck = convergence.variant_deck(convergence.VARIANTS["comp_tol"], COMP, "benches", "build/convergence")
    tight = convergence.deck_settings(deck, "comp_tol")
    assert (tight["reltol"], tight["trtol"], tight["method"]) == ("1e-4", "1", comp["method"])
    gear = convergence.deck_settings(convergence.add_options(TRAN, "method=gear", "tran"), "tran")
    assert gear["method"] == "gear" and gear["reltol"] == tran["reltol"]


def fake(values, s_per_ns=None, problems=()):
    return {"values": values, "s_per_ns": s_per_ns, "problems": list(problems)}


@pytest.mark.parametrize("held, short", [(0.70, 0.80), (0.80, 0.70)])
def test_converged_comp_adds_what_holding_the_steps_adds(held, short):
    runs = {("comp_tol_h4", "ss_hot"): fake({"comp_db": 0.90}), ("comp_tol_hold", "ss_hot"): fake({"comp_db": held}),
            ("comp_tol", "ss_hot"): fake({"comp_db": short})}
    value, how = convergence.converged(runs, "comp", "ss_hot")
    assert value == pytest.approx(0.90 + held - short)
    assert "comp_tol_h4" in how


def test_converged_without_its_reference_is_none():
    runs = {("comp_tol_h4", "ss_hot"): fake({}, problems=["exit code 1"])}
    assert convergence.converged(runs, "comp", "ss_hot")[0] is None


def test_ci_minutes_from_time_points():
    # twice the points per ns at one corner, three times at the other: a mean ratio of 2.5 over the same length
    runs = {("comp_ci", "tt"): {**fake({}, 0.5), "points": 1000, "settings": {"tstop_s": 100e-9}},
            ("comp_h2", "tt"): {**fake({}, 0.5), "points": 2000, "settings": {"tstop_s": 100e-9}},
            ("comp_ci", "ss_hot"): {**fake({}, 0.5), "points": 1000, "settings": {"tstop_s": 100e-9}},
            ("comp_h2", "ss_hot"): {**fake({}, 0.5), "points": 3000, "settings": {"tstop_s": 100e-9}}}
    settings = {"comp_ci": {"tstop_s": 100e-9}, "comp_h2": {"tstop_s": 100e-9}}
    expected = 18 * 0.82 * 100 * 1.5 / 60 / 8
    assert convergence.ci_minutes_delta(runs, "comp", "comp_h2", settings, "points") == pytest.approx(expected)
    by_time, by_points, larger = convergence.ci_minutes_both(runs, "comp", "comp_h2", settings)
    assert by_time == pytest.approx(0.0) and larger == pytest.approx(expected)


def test_ci_minutes_known_answer():
    # twice the CI setting's s/ns over the same 244.9 ns: 18 runs x 0.82 s/ns x 244.9 ns more, over 8 cores
    runs = {("comp_ci", "tt"): fake({}, 0.5), ("comp_h2", "tt"): fake({}, 1.0),
            ("comp_ci", "ss_hot"): fake({}, 0.6), ("comp_h2", "ss_hot"): fake({}, 1.2)}
    settings = {"comp_ci": {"tstop_s": 244.9e-9}, "comp_h2": {"tstop_s": 244.9e-9}}
    expected = 18 * 0.82 * 244.9 / 60 / 8
    assert convergence.ci_minutes_delta(runs, "comp", "comp_h2", settings) == pytest.approx(expected, rel=1e-9)
    # held steps: the same rate over 1200 ns
    runs[("comp_hold", "tt")] = fake({}, 0.5)
    settings["comp_hold"] = {"tstop_s": 1200e-9}
    assert convergence.ci_minutes_delta(runs, "comp", "comp_hold", settings) == pytest.approx(
        18 * 0.82 * (1200 - 244.9) / 60 / 8, rel=1e-9)
    # no time for the CI setting: no estimate
    assert convergence.ci_minutes_delta({("comp_h2", "tt"): fake({}, 1.0)}, "comp", "comp_h2", settings) is None


def test_committed_deck_is_matched_to_the_variant_it_equals(tmp_path):
    (tmp_path / "benches").mkdir()
    base = convergence.add_options(COMP, "reltol=1e-3 trtol=7", "comp")       # ngspice's defaults, written out
    tight = convergence.add_options(COMP, "reltol=1e-4 trtol=1", "comp")
    ci, tol = convergence.deck_settings(base, "comp"), convergence.deck_settings(tight, "comp_tol")
    (tmp_path / "benches" / "comp.sp").write_text(base)
    assert convergence.committed_match({"comp_ci": ci, "comp_tol": tol}, "comp", str(tmp_path))[0] == "comp_ci"
    (tmp_path / "benches" / "comp.sp").write_text(tight)
    assert convergence.committed_match({"comp_ci": ci, "comp_tol": tol}, "comp", str(tmp_path))[0] == "comp_tol"
    (tmp_path / "benches" / "comp.sp").write_text(convergence.set_max_step(tight, 3, "comp"))
    assert convergence.committed_match({"comp_ci": ci, "comp_tol": tol}, "comp", str(tmp_path))[0] is None


def write_comp_run(runs, name, corner, comp_db, options="", seconds=100.0):
    write_run(runs, name, corner, {"comp_db": comp_db}, seconds=seconds)
    deck = runs / f"{name}.{corner}" / name / corner / "run.sp"
    deck.write_text(f"* run at {corner}\n{options}\n.control\ntran 2p 244.9n 0 4p\n.endc\n")


@pytest.mark.parametrize("ci_value", [0.699, 0.701])
def test_choice_needs_the_tighter_reltol_as_well_as_the_figure(tmp_path, ci_value):
    # converged at ss_hot: 0.77 + (0.745 - 0.815) = 0.700; the CI setting at reltol 1e-3 lands on it by chance and
    # is refused, the tight one 0.115 dB off is refused for its distance, and a tight one 0.04 dB off serves
    runs = tmp_path / "runs"
    tight = ".options reltol=1e-4 trtol=1"
    write_comp_run(runs, "comp_ci", "ss_hot", ci_value)
    write_comp_run(runs, "comp_tol", "ss_hot", 0.815, tight)
    write_comp_run(runs, "comp_tol_h4", "ss_hot", 0.770, tight)
    write_comp_run(runs, "comp_tol_hold", "ss_hot", 0.745, tight)
    write_comp_run(runs, "comp_tol_hold30", "ss_hot", 0.740, tight)
    out = tmp_path / "convergence.md"
    names = ["comp_ci", "comp_tol", "comp_tol_h4", "comp_tol_hold", "comp_tol_hold30"]
    convergence.report(str(runs), str(out), [f"{n}@ss_hot" for n in names])
    section = out.read_text().split("### comp", 1)[1].split("###", 1)[0]
    rows = {line.split(" | ")[0].strip("| "): line for line in section.splitlines() if line.startswith("| comp_")}
    assert "| 0.700 |" in section
    assert rows["comp_ci"].endswith("no: reltol above 1e-4, where the figure scatters with the step |")
    assert rows["comp_tol"].endswith("| no |") and "(+0.115)" in rows["comp_tol"]
    assert rows["comp_tol_hold30"].endswith("| yes |") and "(+0.040)" in rows["comp_tol_hold30"]
