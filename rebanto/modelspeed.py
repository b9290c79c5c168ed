"""The two model variants' speed in one run: `python3 -m rebanto.modelspeed PARAMS_FILE BUILD_DIR` (make model-speed).

Both variants are built with the same parameter file (rebanto.model.build, build_env) and driven by the same
envelope, two tones of SPEED_PAV_DBM each at FC_HZ -+ 5 MHz, the passband model for PASSBAND_S of simulated time
and the envelope model for ENVELOPE_S; each harness writes only its last 10 ns. The wall time of each run is that
of its process (start to exit); the simulated time is the harness's own closing line "simulated_s = T". Prints, one
a line:

    passband_sim_s_per_wall_s = ...     simulated time per wall second, passband model (1 ps steps)
    envelope_sim_s_per_wall_s = ...     simulated time per wall second, envelope model (1 ns clock)
    speed_ratio = ...                   the second over the first

Exits non-zero when a build or run fails or a line is missing from a harness's output.
"""

import os
import re
import subprocess
import sys
import time

from . import MeasurementError
from .model import build, build_env, emf_peak
from .modelparams import read_params

PASSBAND_S = 2e-6        # s simulated, passband model
ENVELOPE_S = 2e-3        # s simulated, envelope model
SPEED_PAV_DBM = -14.0    # dBm per tone
TAIL_S = 10e-9           # the harnesses write their last 10 ns only
REPORT = ("passband_sim_s_per_wall_s", "envelope_sim_s_per_wall_s", "speed_ratio")


def read_figures(text, names, what):
    """{name: value} of the lines "name = value" in text; fails on a name without its line, a line given twice or
    a value that is not a finite positive number."""
    found = {}
    for line in text.splitlines():
        m = re.fullmatch(r"\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*", line)
        if not m or m.group(1) not in names:
            continue
        if m.group(1) in found:
            raise MeasurementError(f"{what}: {m.group(1)} is given twice")
        try:
            value = float(m.group(2))
        except ValueError:
            raise MeasurementError(f"{what}: {m.group(1)} = {m.group(2)!r} is not a number")
        if not (value > 0 and value < float("inf")):
            raise MeasurementError(f"{what}: {m.group(1)} = {value!r} is not a finite positive number")
        found[m.group(1)] = value
    missing = [n for n in names if n not in found]
    if missing:
        raise MeasurementError(f"{what}: no line {', '.join(missing)} = ...")
    return found


def timed_run(exe, args, what):
    """(simulated seconds, wall seconds) of one harness run."""
    start = time.perf_counter()
    proc = subprocess.run([str(exe)] + args, capture_output=True, text=True)
    wall = time.perf_counter() - start
    if proc.returncode != 0:
        raise MeasurementError(f"{what}: {exe} exited {proc.returncode}:\n{(proc.stdout + proc.stderr)[-2000:]}")
    return read_figures(proc.stdout, ["simulated_s"], what)["simulated_s"], wall


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python3 -m rebanto.modelspeed PARAMS_FILE BUILD_DIR", file=sys.stderr)
        return 2
    params_file, build_dir = argv
    fc = read_params(params_file)["FC_HZ"]
    amp = emf_peak(SPEED_PAV_DBM)
    tones = [f"+amp1={amp!r}", f"+f1={fc - 5e6!r}", f"+amp2={amp!r}", f"+f2={fc + 5e6!r}"]
    exe_p = build(os.path.join(build_dir, "passband"), params_file)
    exe_e = build_env(os.path.join(build_dir, "envelope"), params_file)
    runs = {}
    for name, exe, t_sim in (("passband", exe_p, PASSBAND_S), ("envelope", exe_e, ENVELOPE_S)):
        out = os.path.join(build_dir, f"{name}.txt")
        args = tones + [f"+tstart={t_sim - TAIL_S!r}", f"+tstop={t_sim!r}", f"+out={out}"]
        sim, wall = timed_run(exe, args, f"{name} model speed run")
        if abs(sim - t_sim) > 0.01 * t_sim:
            raise MeasurementError(f"{name} model speed run: simulated {sim:g} s, asked for {t_sim:g} s")
        runs[name] = sim / wall
    print(f"{REPORT[0]} = {runs['passband']:.6g}")
    print(f"{REPORT[1]} = {runs['envelope']:.6g}")
    print(f"{REPORT[2]} = {runs['envelope'] / runs['passband']:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasurementError as exc:
        print(f"error: {exc}", file=sys.stderr)
        sys.exit(1)
