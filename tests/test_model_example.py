"""The include example (model/examples, make model-example) and the speed run's parser (rebanto.modelspeed)."""

import pathlib
import re
import subprocess

import pytest

import model_law
from rebanto import MeasurementError, modelparams, modelspeed

ROOT = pathlib.Path(__file__).resolve().parent.parent


def test_include_example_builds_and_runs(tmp_path):
    """make model-example: both variants included with the typical corner's file; a 0.1 V tone at FC_HZ held 700 ns
    gives |G(0.1)| |M(0.1^2 / 800)| 0.1 V across the load in each."""
    proc = subprocess.run(["make", "--no-print-directory", "model-example", f"MODEL_EXAMPLE_DIR={tmp_path}"], cwd=ROOT,
                          capture_output=True, text=True, timeout=600)
    assert proc.returncode == 0, proc.stderr[-2000:]
    pb = re.search(r"^rebanto_model: peak vo = ([0-9.]+) V$", proc.stdout, re.M)
    env = re.search(r"^rebanto_env: \|i_out \+ j q_out\| = ([0-9.]+) V, valid = 1$", proc.stdout, re.M)
    assert pb and env, proc.stdout
    expected = abs(model_law.steady_gain(modelparams.read_params(ROOT / "model" / "corners" / "rebanto_tt.svh"),
                                            0.1)) * 0.1
    assert float(pb.group(1)) == pytest.approx(expected, rel=1e-3)
    assert float(env.group(1)) == pytest.approx(expected, rel=1e-3)


REPORT = """passband_sim_s_per_wall_s = 1.3e-06
envelope_sim_s_per_wall_s = 0.00078
speed_ratio = 600
"""


def test_speed_report_parsed():
    figures = modelspeed.read_figures(REPORT, modelspeed.REPORT, "report")
    assert figures == {"passband_sim_s_per_wall_s": 1.3e-06, "envelope_sim_s_per_wall_s": 0.00078,
                       "speed_ratio": 600.0}


@pytest.mark.parametrize("text, message", [
    ("\n".join(REPORT.splitlines()[:2]), r"report: no line speed_ratio = \.\.\."),
    (REPORT.replace("speed_ratio = 600", "speed_ratio = fast"), r"speed_ratio = 'fast' is not a number"),
    (REPORT + "speed_ratio = 601\n", r"speed_ratio is given twice"),
    (REPORT.replace("speed_ratio = 600", "speed_ratio = 0"), r"speed_ratio = 0.0 is not a finite positive number"),
])
def test_speed_report_garbled(text, message):
    with pytest.raises(MeasurementError, match=message):
        modelspeed.read_figures(text, modelspeed.REPORT, "report")


def test_harness_without_its_closing_line_fails():
    """A harness output that lacks "simulated_s = T" (a run cut short) fails the speed run instead of timing it."""
    with pytest.raises(MeasurementError, match=r"passband model speed run: no line simulated_s = \.\.\."):
        modelspeed.read_figures("- Verilog $finish\n", ["simulated_s"], "passband model speed run")
    with pytest.raises(MeasurementError, match=r"exited 1"):
        modelspeed.timed_run("false", [], "envelope model speed run")
