"""The crossing table (python3 -m rebanto.crossings) on run folders written here as `make crossings` keeps them."""

import subprocess

import pytest

from rebanto import crossings

COMMIT = "0123456789abcdef0123456789abcdef01234567"
CLEAN = {"commit": COMMIT, "changes": []}
SCHEMATIC_CORE = "Not a sign-off. Schematic of rebanto_input, rebanto_core; runs in build/x\n"
EXTRACTED_CORE = "Not a sign-off. Schematic of rebanto_input; runs in build/x\n"

CONFIG_TEXT = '''
[[spec]]
name = "mu_dm"
figure = "sp.mu_dm"
min = 1

[[spec]]
name = "iq_tracking"
figure = "iq.iq_dev_pct"
max = 15
corners = ["tt"]
reason = "typical process"
'''


def write_run(runs, bench, corner, rc=0, log=None, run_log="", post_log="", conditions="tt, 1.8 V, 27 C",
              core="schematic"):
    """core: "schematic" (the core's schematic in cells.spice, listed in signoff's source line), "extracted" (the
    core as signoff writes an extraction into cells.spice, not listed), or None (no cells.spice)."""
    (runs / f"{bench}.{corner}.rc").write_text(f"{rc}\n")
    if log is None:
        log = (f"{bench} {corner}: ...\nrow mu_dm, met on the schematic: 1.2867 (at least 1) at {corner}\n"
               + (EXTRACTED_CORE if core == "extracted" else SCHEMATIC_CORE))
    (runs / f"{bench}.{corner}.log").write_text(log)
    if rc == 0:
        folder = runs / f"{bench}.{corner}" / bench / corner
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(run_log)
        (folder / "post.log").write_text(post_log)
        (folder / "run.sp").write_text(f"* run at {conditions}\n.param vdd=1.8\n")
        if core == "extracted":
            (folder / "cells.spice").write_text("* The cells of bench sp\n* rebanto_core, extracted by Magic\n"
                                                ".subckt rebanto_core dp dn\nC0 dp dn 1f\n.ends\n")
        elif core == "schematic":
            (folder / "cells.spice").write_text("* The cells of bench sp\n.subckt rebanto_core dp dn\n"
                                                "Cw0 dp dn 1f\n.ends\n")


@pytest.fixture
def setup(tmp_path, monkeypatch):
    """A configuration, a runs folder whose tree.txt names a clean commit, and the tree still clean and on it."""
    config = tmp_path / "crossings.toml"
    config.write_text(CONFIG_TEXT)
    runs = tmp_path / "runs"
    runs.mkdir()
    crossings.write_tree(runs / "tree.txt", CLEAN)
    monkeypatch.setattr(crossings, "tree_state", lambda out_path=None: dict(CLEAN))
    return config, runs, tmp_path / "crossings.md"


def test_good_runs_give_every_figure_and_the_verdicts(setup, capsys):
    config, runs, out = setup
    write_run(runs, "sp", "sf", post_log="mu_dm = 1.2866770000001\nf_mu_dm_ghz = 2.4547\n",
              conditions="sf, 1.8 V, 27 C")
    write_run(runs, "iq", "tt_1v62", log="iq tt_1v62: ...\nrow iq_tracking, met on the schematic: 4.87 % (at most "
              "15) at tt_1v62\nNot a sign-off. Schematic of rebanto_input, rebanto_core; runs in build/x\n",
              run_log="iq_now              =  7.258988e-03 from=  3.0e-07 to=  4.0e-07\n"
                      "iq_now              =  8.1e-03 from=  3.0e-07 to=  4.0e-07\n",
              post_log="iq_dev_pct = 4.8747\n", conditions="tt, 1.62 V, 27 C")
    code = crossings.main([str(config), str(runs), str(out), "sp@sf", "iq@tt_1v62"])
    assert code == 0
    text = out.read_text()
    assert "Generated file" in text and "make crossings" in text
    assert ("| sp | sf | sf, 1.8 V, 27 C | Schematic of rebanto_input, rebanto_core | schematic | ran, exit code 0 |"
            in text)
    assert "| sp | sf | schematic | mu_dm | every corner | met on the schematic: 1.2867 (at least 1) at sf |" in text
    assert ("| iq | tt_1v62 | schematic | iq_tracking | tt | met on the schematic: 4.87 % (at most 15) at tt_1v62 |"
            in text)
    assert f"Tree: commit {COMMIT}, no uncommitted changes" in text
    assert "Not a reproducible record" not in text
    assert "architecture" not in text.lower()          # the table cites no plan document
    assert "| mu_dm | 1.28668 |" in text and "| f_mu_dm_ghz | 2.4547 |" in text
    assert "| iq_now | 0.00725899..0.0081 (2 values) |" in text
    assert "2 of 2 runs gave their figures." in text


def test_failed_and_missing_runs_are_recorded_and_fail(setup, capsys):
    config, runs, out = setup
    write_run(runs, "sp", "sf", post_log="mu_dm = 1.3\n")
    write_run(runs, "kt", "sf", rc=1, log="kt sf: the post of bench kt exited with 1: error: kt_series_outp.txt: "
              "missing file\nrow kt, not measured: 1 of 1 runs gave no value\n")
    code = crossings.main([str(config), str(runs), str(out), "sp@sf", "kt@sf", "loop@sf"])
    assert code == 1
    text = out.read_text()
    assert "exit code 1: kt sf: the post of bench kt exited with 1: error: kt_series_outp.txt: missing file" in text
    assert ("| loop | sf | - | - | unknown | no exit code recorded (the run did not happen); no output recorded |"
            in text)
    assert "1 of 3 runs gave their figures. Failed or missing: kt@sf, loop@sf." in text
    assert "| kt | sf | unknown | kt | - | not measured: 1 of 1 runs gave no value |" in text
    err = capsys.readouterr().err
    assert "crossing run kt@sf" in err and "crossing run loop@sf" in err


def test_a_missed_row_fails_the_run_and_is_named(setup):
    config, runs, out = setup
    write_run(runs, "iq", "tt_1v62", log="iq tt_1v62: ...\nrow iq_tracking, missed on the schematic: 16.2 % (at most "
              "15) at tt_1v62\nNot a sign-off. Schematic of rebanto_input, rebanto_core; runs in build/x\n",
              post_log="iq_dev_pct = 16.2\n")
    (runs / "iq.tt_1v62.rc").write_text("1\n")
    assert crossings.main([str(config), str(runs), str(out), "iq@tt_1v62"]) == 1
    text = out.read_text()
    assert "exit code 1: rows not met: iq_tracking (see Rows)" in text
    assert ("| iq | tt_1v62 | schematic | iq_tracking | tt | missed on the schematic: 16.2 % (at most 15) at "
            "tt_1v62 |" in text)
    assert "| iq_dev_pct | 16.2 |" in text


def test_a_run_that_printed_nothing_fails(setup):
    config, runs, out = setup
    write_run(runs, "sp", "sf", post_log="")
    assert crossings.main([str(config), str(runs), str(out), "sp@sf"]) == 1
    assert "exit code 0 but no figure printed" in out.read_text()


def test_unreadable_configuration_fails(setup):
    config, runs, out = setup
    config.write_text("[[spec]\nname = ")
    assert crossings.main([str(config), str(runs), str(out), "sp@sf"]) == 2
    assert not out.exists()


def test_bad_arguments_fail(setup):
    config, runs, out = setup
    assert crossings.main([str(config), str(runs), str(out), "sp_sf"]) == 2


# ---------------------------------------------------------------------------------------------------------------
# the core's netlist in each run (D5)

def test_extracted_core_is_named_and_loses_on_the_schematic(setup):
    config, runs, out = setup
    write_run(runs, "sp", "ss_hot_lhi", core="extracted", post_log="mu_dm = 1.25\n")
    write_run(runs, "sp", "sf", core="schematic", post_log="mu_dm = 1.3\n")
    log = ("sp ff_cold_llo: ...\nrow mu_dm, missed on the schematic: 0.98 (at least 1) at ff_cold_llo\n"
           + EXTRACTED_CORE)
    write_run(runs, "sp", "ff_cold_llo", rc=0, log=log, core="extracted", post_log="mu_dm = 0.98\n")
    assert crossings.main([str(config), str(runs), str(out), "sp@ss_hot_lhi", "sp@sf", "sp@ff_cold_llo"]) == 0
    text = out.read_text()
    assert "| sp | ss_hot_lhi | tt, 1.8 V, 27 C | Schematic of rebanto_input | extracted from the layout |" in text
    assert "| sp | ss_hot_lhi | extracted | mu_dm | every corner | met: 1.2867 (at least 1) at ss_hot_lhi |" in text
    assert "| sp | ff_cold_llo | extracted | mu_dm | every corner | missed: 0.98 (at least 1) at ff_cold_llo |" in text
    assert "| sp | sf | schematic | mu_dm | every corner | met on the schematic: 1.2867 (at least 1) at sf |" in text
    rows = [line for line in text.splitlines() if line.startswith("| sp | ss_hot_lhi") or
            line.startswith("| sp | ff_cold_llo")]
    assert rows and not any("on the schematic" in line for line in rows)


@pytest.mark.parametrize("source, cells, expected", [
    ("Schematic of rebanto_input", "* rebanto_core, extracted by Magic\n.subckt rebanto_core a\n.ends\n", "extracted"),
    ("Schematic of rebanto_input, rebanto_core", ".subckt rebanto_core a\n.ends\n", "schematic"),
    ("Schematic of rebanto_input", ".subckt rebanto_core a\n.ends\n", None),         # neither: unknown
    ("Schematic of rebanto_input, rebanto_core", "* rebanto_core, extracted by Magic\n", None),   # both: unknown
    (None, None, None),                                                                # nothing recorded
    ("Schematic of rebanto_input, rebanto_core_old", None, None),                     # a name, not the core
])
def test_core_netlist_needs_one_plain_sign(tmp_path, source, cells, expected):
    path = tmp_path / "cells.spice"
    if cells is not None:
        path.write_text(cells)
    assert crossings.core_netlist(source, str(path)) == expected


def test_unknown_core_is_said(setup):
    config, runs, out = setup
    write_run(runs, "sp", "sf", core=None, post_log="mu_dm = 1.3\n",
              log="sp sf: ...\nrow mu_dm, met on the schematic: 1.3 (at least 1) at sf\n" + EXTRACTED_CORE)
    assert crossings.main([str(config), str(runs), str(out), "sp@sf"]) == 0
    text = out.read_text()
    assert "| Schematic of rebanto_input | unknown | ran, exit code 0 |" in text
    assert "| sp | sf | unknown | mu_dm | every corner | met on the schematic: 1.3 (at least 1) at sf |" in text


# ---------------------------------------------------------------------------------------------------------------
# the commit the runs ran on (D5)

def test_uncommitted_changes_mark_the_table_and_fail(setup, monkeypatch, capsys):
    config, runs, out = setup
    dirty = {"commit": COMMIT, "changes": [" M cells/rebanto.spice", "?? benches/scratch.sp"]}
    crossings.write_tree(runs / "tree.txt", dirty)
    monkeypatch.setattr(crossings, "tree_state", lambda out_path=None: dict(dirty))
    write_run(runs, "sp", "sf", post_log="mu_dm = 1.3\n")
    assert crossings.main([str(config), str(runs), str(out), "sp@sf"]) == 1
    text = out.read_text()
    assert text.splitlines()[2].startswith("**Not a reproducible record: uncommitted changes when the runs "
                                           "started: cells/rebanto.spice, benches/scratch.sp")
    assert f"Tree: commit {COMMIT} (see above)" in text
    assert "no uncommitted changes" not in text
    assert "uncommitted changes when the runs started" in capsys.readouterr().err


def test_a_tree_that_moved_during_the_runs_fails(setup, monkeypatch):
    config, runs, out = setup
    monkeypatch.setattr(crossings, "tree_state", lambda out_path=None: {"commit": "f" * 40, "changes": []})
    write_run(runs, "sp", "sf", post_log="mu_dm = 1.3\n")
    assert crossings.main([str(config), str(runs), str(out), "sp@sf"]) == 1
    assert f"the tree moved to commit {'f' * 40} before the table was written" in out.read_text()


def test_changes_made_after_the_start_fail(setup, monkeypatch):
    config, runs, out = setup
    monkeypatch.setattr(crossings, "tree_state", lambda out_path=None: {"commit": COMMIT,
                                                                       "changes": [" M benches/sp.sp"]})
    write_run(runs, "sp", "sf", post_log="mu_dm = 1.3\n")
    assert crossings.main([str(config), str(runs), str(out), "sp@sf"]) == 1
    assert "uncommitted changes when the table was written: benches/sp.sp" in out.read_text()


@pytest.mark.parametrize("content", [None, "", "commit unknown\n", "commit 12345\n",
                                     f"commit {COMMIT}\nsomething else\n"],
                         ids=["missing", "empty", "unknown", "short", "garbled"])
def test_a_missing_or_garbled_tree_record_fails(setup, content):
    config, runs, out = setup
    (runs / "tree.txt").unlink()
    if content is not None:
        (runs / "tree.txt").write_text(content)
    write_run(runs, "sp", "sf", post_log="mu_dm = 1.3\n")
    assert crossings.main([str(config), str(runs), str(out), "sp@sf"]) == 1
    text = out.read_text()
    assert "**Not a reproducible record: the tree was not recorded before the runs" in text
    assert "Tree: commit unknown" in text


def test_tree_record_round_trip(tmp_path):
    state = {"commit": COMMIT, "changes": [" M cells/rebanto.spice", "?? a b.sp"]}
    crossings.write_tree(tmp_path / "tree.txt", state)
    assert crossings.read_tree(tmp_path / "tree.txt") == state


def test_tree_state_of_a_real_repository_leaves_the_table_out(tmp_path, monkeypatch):
    def git(*args):
        subprocess.run(["git", *args], cwd=tmp_path, check=True, capture_output=True)
    git("init", "-q")
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / "a.spice").write_text("* a\n")
    (tmp_path / "crossings.md").write_text("old table\n")
    git("add", "-A")
    git("-c", "user.name=t", "-c", "user.email=t@t", "commit", "-q", "-m", "one")
    monkeypatch.chdir(tmp_path)
    clean = crossings.tree_state(str(tmp_path / "crossings.md"))
    assert len(clean["commit"]) == 40 and clean["changes"] == []
    (tmp_path / "crossings.md").write_text("new table\n")
    assert crossings.tree_state(str(tmp_path / "crossings.md"))["changes"] == []
    (tmp_path / "cells" / "a.spice").write_text("* b\n")
    (tmp_path / "new.sp").write_text("* new\n")
    changes = crossings.tree_state(str(tmp_path / "crossings.md"))["changes"]
    assert sorted(line[3:] for line in changes) == ["cells/a.spice", "new.sp"]


def test_tree_command_writes_the_record(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings, "tree_state", lambda out_path=None: dict(CLEAN))
    assert crossings.main(["--tree", str(tmp_path / "tree.txt"), str(tmp_path / "crossings.md")]) == 0
    assert crossings.read_tree(tmp_path / "tree.txt") == CLEAN
    monkeypatch.setattr(crossings, "tree_state", lambda out_path=None: {"commit": None, "changes": []})
    assert crossings.main(["--tree", str(tmp_path / "tree.txt"), str(tmp_path / "crossings.md")]) == 1
    assert crossings.main(["--tree", str(tmp_path / "tree.txt")]) == 2
