"""The two-tone record doc/oip3.md: `python3 -m rebanto.oip3report [RUN_DIR OUT.md]`.

Run by `make oip3-transistors` after

    signoff sim benches/oip3/oip3.toml oip3 --samples 0 -j 4

which runs the bench oip3 (rebanto.oip3bench: the transistors' two tones and the model's, fitted at the same corner)
at the four corners of its rows, keeping each corner's run in RUN_DIR/spec/oip3/CORNER/ (the bench's output in
command.log) and signoff's table of the rows in RUN_DIR/spec/table.md. This module reads the figures of every
corner and the rows' status lines as signoff wrote them, and writes OUT.md: at each corner and drive step the
transistors' and the model's output, gain, IM3 and OIP3, and their difference; then signoff's table. A missing
corner folder or figure, a figure printed twice with two values, a bench that printed an error, or a missing table
stops it with MeasurementError (exit 1) and no file is written.
"""

import os
import sys

from . import MeasurementError
from .io import need, read_figures, write_generated

GENERATOR = "python3 -m rebanto.oip3report"
RUN = "signoff sim benches/oip3/oip3.toml oip3 --samples 0 -j 4"
RUN_DIR = "build/signoff/oip3.sim.oip3"
OUT = "doc/oip3.md"
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
STEPS = (("", "-20 dBm"), ("_s1", "-14 dBm"))
ROWS = ("oip3_agreement", "oip3_transistors")


def conditions(folder):
    """The corner line at the top of the run's header (`* run at tt, 1.8 V, 27 C`), or ''."""
    for name in ("header.spice", "run.sp"):
        path = os.path.join(folder, name)
        if os.path.isfile(path):
            with open(path, errors="replace") as handle:
                return handle.readline().strip().lstrip("* ").strip()
    return ""


def corner_figures(folder):
    fig = read_figures(folder)
    out = {}
    for sfx, _ in STEPS:
        for who in ("tr", "model"):
            for key, unit in (("pav", "dbm"), ("pout", "dbm"), ("gain", "db"), ("im3", "dbc"), ("oip3", "dbm")):
                out[f"{who}_{key}{sfx}"] = need(fig, f"{who}_{key}{sfx}_{unit}", folder)
        out[f"diff{sfx}"] = need(fig, f"oip3_diff{sfx}_db", folder)
    return out


def table_rows(run_dir):
    """The lines of signoff's table (spec/table.md) that hold the record's rows, with its header."""
    path = os.path.join(run_dir, "spec", "table.md")
    if not os.path.isfile(path):
        raise MeasurementError(f"{path}: no table of the rows (signoff sim writes it)")
    with open(path, errors="replace") as handle:
        lines = handle.read().splitlines()
    if len(lines) < 2 or not lines[0].startswith("| Row |"):
        raise MeasurementError(f"{path}: not a table of rows")
    picked = [ln for ln in lines[2:] if "two-tone" in ln.lower() or "third-order intercept of the transistors" in ln]
    if len(picked) < len(ROWS):
        raise MeasurementError(f"{path}: {len(picked)} of the record's {len(ROWS)} rows are in the table")
    return lines[:2] + picked


def report(run_dir):
    """The text of doc/oip3.md."""
    if not os.path.isdir(run_dir):
        raise MeasurementError(f"{run_dir}: no run folder")
    lines = [
        "# Two-tone OIP3: the transistors against the model, every corner",
        "",
        f"Generated file: made by `make oip3-transistors` ({GENERATOR}) from the run named below; do not edit.",
        "",
        f"Run: `{RUN}` ({run_dir}). At each corner the bench oip3 (rebanto.oip3bench) simulates the transistors",
        "(drawn core extracted from its layout, C only; input stage from its schematic; winding inductor form) under",
        "two equal tones at 2.445 and 2.455 GHz (benches/oip3/twotone.sp, -20 then -14 dBm available per tone, each",
        "held 351 ns, a 200 ns window after 150 ns), fits the model at the same corner (rebanto.modelbench: its AC",
        "and sweep runs) and runs the passband model (model/rebanto_model.sv under Verilator) at the same two drives.",
        "Powers are per tone: drive the available power, output the mean of the two tones' output powers, IM3 the",
        "worse product at 2 f1 - f2 or 2 f2 - f1 below that output, OIP3 = P1 + (P1 - P_IM3) / 2 (rebanto.twotone).",
        "",
        "| corner | drive | source | output (dBm) | gain (dB) | IM3 (dBc) | OIP3 (dBm) |",
        "|---|---|---|---|---|---|---|",
    ]
    for corner in CORNERS:
        folder = os.path.join(run_dir, "spec", "oip3", corner)
        if not os.path.isdir(folder):
            raise MeasurementError(f"{folder}: no run folder for corner {corner}")
        f = corner_figures(folder)
        for sfx, drive in STEPS:
            lines.append(f"| {corner} | {drive} | transistors | {f['tr_pout' + sfx]:.2f} | {f['tr_gain' + sfx]:.2f} | "
                         f"{f['tr_im3' + sfx]:.2f} | {f['tr_oip3' + sfx]:.2f} |")
            lines.append(f"| {corner} | {drive} | model | {f['model_pout' + sfx]:.2f} | "
                         f"{f['model_gain' + sfx]:.2f} | {f['model_im3' + sfx]:.2f} | {f['model_oip3' + sfx]:.2f} |")
            lines.append(f"| {corner} | {drive} | model minus transistors | | "
                         f"{f['model_gain' + sfx] - f['tr_gain' + sfx]:+.2f} | "
                         f"{f['model_im3' + sfx] - f['tr_im3' + sfx]:+.2f} | "
                         f"{f['model_oip3' + sfx] - f['tr_oip3' + sfx]:+.2f} |")
    lines += ["", "Corners as run: " + "; ".join(
        f"{c}: {conditions(os.path.join(run_dir, 'spec', 'oip3', c)) or 'not recorded'}" for c in CORNERS), ""]
    lines += ["The record's rows as signoff judged them in this run (benches/oip3/oip3.toml: oip3_agreement, the "
              "model within 1 dB of the transistors at -20 dBm per tone at every corner; oip3_transistors, stretch, "
              "the transistors' OIP3 at least 12 dBm):", ""]
    lines += table_rows(run_dir) + [""]
    return "\n".join(lines)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    try:
        if len(argv) not in (0, 2):
            raise MeasurementError(f"usage: {GENERATOR} [RUN_DIR OUT.md]")
        run_dir, out = argv or (RUN_DIR, OUT)
        text = report(run_dir)
    except MeasurementError as err:
        print(f"error: {err}", file=sys.stderr)
        return 1
    write_generated(out, text)
    print(f"wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
