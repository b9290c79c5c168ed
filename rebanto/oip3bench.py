"""The two-tone record's bench: `python3 -m rebanto.oip3bench`, the command of bench oip3 in benches/oip3/oip3.toml.

Outside CI (make oip3-transistors). At one corner (signoff sets SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST) it runs,
side by side, the transistors' two-tone deck (benches/oip3/twotone.sp: 2.445 and 2.455 GHz, -20 then -14 dBm
available per tone, winding inductor form) and the model bench's transistor runs (rebanto.modelbench.fit_corner:
the AC gain and the sweep with its long steps, the same form); fits the law, builds the passband model with it, runs
the model's two tones at the same two drives, and prints, one a line:

    tr_*       the transistors' figures of each step (rebanto.twotone.figures; _s1 the -14 dBm step)
    model_*    the model's, named alike
    oip3_diff_db, oip3_diff_s1_db    |model OIP3 - transistors' OIP3| at -20 and at -14 dBm per tone

Exits non-zero when a simulation, the fit or a measurement fails.
"""

import os
import sys
import threading

from . import MeasurementError
from . import model, modelbench, modelparams, post, twotone

DECK = os.path.join(modelbench.ROOT, "benches", "oip3", "twotone.sp")


def main():
    run_dir = os.path.abspath(modelbench._env("SIGNOFF_DIR"))
    header, netlist = modelbench._env("SIGNOFF_HEADER"), modelbench._env("SIGNOFF_NETLIST")
    corner = modelbench._env("SIGNOFF_CORNER")
    deck = modelbench.write_deck(DECK, header, netlist, os.path.join(run_dir, "twotone.sp"))
    failure = []

    def transistors():
        try:
            modelbench.run_ngspice([(deck, ["twotone.txt", "twotone_sched.txt"])], run_dir)
        except MeasurementError as exc:
            failure.append(exc)

    worker = threading.Thread(target=transistors)
    worker.start()
    try:
        params, _, _ = modelbench.fit_corner(run_dir, header, netlist)
    finally:
        worker.join()
    if failure:
        raise failure[0]
    tr = dict(post.bench_twotone(run_dir))

    params_file = os.path.join(run_dir, "model_params.svh")
    modelparams.write_params(params_file, params, modelbench.corner_header(corner))
    exe = model.build(os.path.join(run_dir, "verilator"), params_file)
    work = os.path.join(run_dir, "model_runs")
    os.makedirs(work, exist_ok=True)
    steps = []
    for sfx in ("", "_s1"):
        steps.append(model.two_tone(exe, params, 2.445e9, 2.455e9, tr[f"pav{sfx}_dbm"], work))
    mo = dict(twotone.figures(steps))
    out = [(f"tr_{k}", v) for k, v in tr.items()] + [(f"model_{k}", v) for k, v in mo.items()]
    out += [("oip3_diff_db", abs(mo["oip3_dbm"] - tr["oip3_dbm"])),
            ("oip3_diff_s1_db", abs(mo["oip3_s1_dbm"] - tr["oip3_s1_dbm"]))]
    for name, value in out:
        print(f"{name} = {float(value)!r}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasurementError as exc:
        print(f"error: {exc}", file=sys.stderr)
        sys.exit(1)
