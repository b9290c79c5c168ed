"""The crossing table (python3 -m rebanto.crossings) on run folders written here as `make crossings` keeps them."""

import pytest

from rebanto import crossings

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


def write_run(runs, bench, corner, rc=0, log=None, run_log="", post_log="", conditions="tt, 1.8 V, 27 C"):
    (runs / f"{bench}.{corner}.rc").write_text(f"{rc}\n")
    if log is None:
        log = (f"{bench} {corner}: ...\nrow mu_dm, met on the schematic: 1.2867 (at least 1) at {corner}\n"
               "Not a sign-off. Schematic of rebanto_input, rebanto_core; runs in build/x\n")
    (runs / f"{bench}.{corner}.log").write_text(log)
    if rc == 0:
        folder = runs / f"{bench}.{corner}" / bench / corner
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(run_log)
        (folder / "post.log").write_text(post_log)
        (folder / "run.sp").write_text(f"* run at {conditions}\n.param vdd=1.8\n")


@pytest.fixture
def setup(tmp_path):
    config = tmp_path / "crossings.toml"
    config.write_text(CONFIG_TEXT)
    runs = tmp_path / "runs"
    runs.mkdir()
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
    assert "| sp | sf | sf, 1.8 V, 27 C | Schematic of rebanto_input, rebanto_core | ran, exit code 0 |" in text
    assert "| sp | sf | mu_dm | every corner | met on the schematic: 1.2867 (at least 1) at sf |" in text
    assert "| iq | tt_1v62 | iq_tracking | tt | met on the schematic: 4.87 % (at most 15) at tt_1v62 |" in text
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
    assert "| loop | sf | - | - | no exit code recorded (the run did not happen); no output recorded |" in text
    assert "1 of 3 runs gave their figures. Failed or missing: kt@sf, loop@sf." in text
    assert "| kt | sf | kt | - | not measured: 1 of 1 runs gave no value |" in text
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
    assert "| iq | tt_1v62 | iq_tracking | tt | missed on the schematic: 16.2 % (at most 15) at tt_1v62 |" in text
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
