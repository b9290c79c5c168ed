"""The OIP3 comparison doc/oip3.md: `python3 -m rebanto.oip3report [TWOTONE_DIR MODEL_DIR OUT.md]`.

Run by `make oip3-transistors` after its two runs at tt:

    signoff sim benches/oip3/oip3.toml twotone --corner tt --samples 0     (the transistors, extracted core)
    signoff sim signoff/rebanto.toml model --corner tt --samples 0         (the behavioural model)

signoff keeps each run of a bench at a corner in build/signoff/CONFIG.sim.BENCH/spec/BENCH/CORNER/: the deck's
own output in run.log, the post step's in post.log (a bench run by a command: command.log). Every line
`name = number` there is a printed figure. This module reads the figures it needs from both folders and writes
OUT.md: OIP3, IM3 and gain at each drive step of the transistors, the model's OIP3, and their difference, each
naming its run and its source. A figure that is missing, printed twice with two values, or not a number, a post
step that printed an error, or a missing folder stops it with MeasurementError (exit 1) and no file is written.
"""

import os
import sys

from . import MeasurementError
from .io import need, read_figures

GENERATOR = "python3 -m rebanto.oip3report"
TWOTONE_RUN = "signoff sim benches/oip3/oip3.toml twotone --corner tt --samples 0"
MODEL_RUN = "signoff sim signoff/rebanto.toml model --corner tt --samples 0"
TWOTONE_DIR = "build/signoff/oip3.sim.twotone/spec/twotone/tt"
MODEL_DIR = "build/signoff/rebanto.sim.model/spec/model/tt"
OUT = "doc/oip3.md"
# the twotone post step's figures: the smallest drive unsuffixed, the next with _s1 (rebanto.twotone.figures)
STEP_KEYS = ("pav", "pout", "gain", "im3", "im3_low", "im3_high", "oip3")
STEP_UNITS = {"pav": "dbm", "pout": "dbm", "gain": "db", "im3": "dbc", "im3_low": "dbm", "im3_high": "dbm",
              "oip3": "dbm"}


def conditions(folder):
    """The corner line signoff writes at the top of the run's deck (`* run at tt, 1.8 V, 27 C`), or ''."""
    for name in ("run.sp", "header.spice"):
        path = os.path.join(folder, name)
        if os.path.isfile(path):
            with open(path, errors="replace") as handle:
                return handle.readline().strip().lstrip("* ").strip()
    return ""


def transistor_steps(folder):
    """[{key: value}] of the two drive steps, smallest drive first, and the IM3 slope."""
    fig = read_figures(folder)
    steps = []
    for sfx in ("", "_s1"):
        steps.append({key: need(fig, f"{key}{sfx}_{STEP_UNITS[key]}", folder) for key in STEP_KEYS})
    if not steps[0]["pav"] < steps[1]["pav"]:
        raise MeasurementError(f"{folder}: the steps are not in order of drive ({steps[0]['pav']!r}, "
                               f"{steps[1]['pav']!r} dBm)")
    return steps, need(fig, "im3_slope", folder)


def report(twotone_dir, model_dir):
    """The text of doc/oip3.md."""
    steps, slope = transistor_steps(twotone_dir)
    model_fig = read_figures(model_dir)
    model_oip3 = need(model_fig, "oip3_dbm", model_dir)
    model_pav = need(model_fig, "two_tone_pav_dbm", model_dir)
    model_im3 = need(model_fig, "im3_dbc", model_dir)
    model_pout = model_oip3 + model_im3 / 2.0      # OIP3 = P1 - IM3_dBc / 2
    same = [st for st in steps if abs(st["pav"] - model_pav) < 0.05]
    if not same:
        raise MeasurementError(f"{model_dir}: the model's two tones ({model_pav:.2f} dBm each) match no drive step "
                               f"of the transistors' run ({', '.join(format(st['pav'], '.2f') for st in steps)} dBm)")
    ours = f"`{TWOTONE_RUN}` ({twotone_dir}, {conditions(twotone_dir) or 'conditions not recorded'})"
    theirs = f"`{MODEL_RUN}` ({model_dir}, {conditions(model_dir) or 'conditions not recorded'})"
    lines = [
        "# Two-tone OIP3: the transistors against the model",
        "",
        f"Generated file: made by `make oip3-transistors` ({GENERATOR}) from the two runs named below; do not edit.",
        "",
        "Two equal tones at 2.445 and 2.455 GHz, 100 ohm differential source and load, typical corner. Powers are",
        "per tone: drive is the available power, output the mean of the two tones' output powers, IM3 the worse of",
        "the products at 2 f1 - f2 and 2 f2 - f1 below that output, OIP3 = P1 + (P1 - P_IM3) / 2 (rebanto.twotone).",
        "",
        "| source | drive (dBm) | output (dBm) | gain (dB) | IM3 (dBc) | IM3 low / high (dBm) | OIP3 (dBm) |",
        "|---|---|---|---|---|---|---|",
    ]
    for s in steps:
        lines.append(f"| transistors, extracted core | {s['pav']:.2f} | {s['pout']:.2f} | {s['gain']:.2f} | "
                     f"{s['im3']:.2f} | {s['im3_low']:.2f} / {s['im3_high']:.2f} | {s['oip3']:.2f} |")
    lines += [
        f"| model | {model_pav:.2f} | {model_pout:.2f} | {model_pout - model_pav:.2f} | {model_im3:.2f} | - | "
        f"{model_oip3:.2f} |",
        f"| model minus transistors, at {same[0]['pav']:.0f} dBm | | | | {model_im3 - same[0]['im3']:+.2f} | | "
        f"{model_oip3 - same[0]['oip3']:+.2f} |",
        "",
        f"IM3 slope of the transistors from {steps[0]['pav']:.0f} to {steps[1]['pav']:.0f} dBm: {slope:.2f} dB per dB "
        "of drive (3 for a third-order product alone).",
        "",
        f"- transistors (extracted core, input stage from its schematic): {ours}; the deck, "
        "benches/oip3/twotone.sp, states in its header how its figures move with the largest time step",
        f"- model: {theirs}",
        "",
    ]
    return "\n".join(lines)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    try:
        if len(argv) not in (0, 3):
            raise MeasurementError(f"usage: {GENERATOR} [TWOTONE_DIR MODEL_DIR OUT.md]")
        twotone_dir, model_dir, out = argv or (TWOTONE_DIR, MODEL_DIR, OUT)
        text = report(twotone_dir, model_dir)
    except MeasurementError as err:
        print(f"error: {err}", file=sys.stderr)
        return 1
    os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
    with open(out, "w") as handle:
        handle.write(text)
    print(f"wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
