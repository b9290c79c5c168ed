"""The crossing table: `python3 -m rebanto.crossings CONFIG RUNS_DIR OUT.md BENCH@CORNER ...` (run by `make crossings`).

`make crossings` runs each planned BENCH@CORNER once with `signoff sim CONFIG BENCH --corner CORNER --samples 0`
and keeps, in RUNS_DIR, its output (BENCH.CORNER.log), its exit code (BENCH.CORNER.rc) and a copy of its run folder
(BENCH.CORNER/). This module reads them and writes OUT.md: the conditions that each run states, signoff's verdict
on every row it judged, every figure each run printed, and every run that failed or is missing. It judges nothing
itself: verdicts are signoff's own lines, copied. It exits 1 when a planned run failed, is missing or printed
nothing, after writing the table, so that `make crossings` fails too.
"""

import os
import re
import subprocess
import sys
import tomllib

# a printed figure: `name = value` (echo, print, the post step) or a meas result `name   =  value from= ...`
FIGURE_RE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)(?:\s.*)?$")
ROW_RE = re.compile(r"^row ([A-Za-z0-9_]+), ([^:]+): (.*)$")
SOURCE_RE = re.compile(r"^Not a sign-off\. (.*?); runs in ")
CONDITIONS_RE = re.compile(r"^\* run at (.*)$")
GENERATOR = "python3 -m rebanto.crossings"


def load_rows(config):
    """{row name: spec table} of a configuration and every file it includes."""
    rows, seen = {}, set()

    def read(path):
        if path in seen:
            return
        seen.add(path)
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
        includes = data.get("include", [])
        for inc in [includes] if isinstance(includes, str) else includes:
            read(inc)
        for spec in data.get("spec", []):
            rows[spec["name"]] = spec
    read(config)
    return rows


def read_run(runs_dir, bench, corner):
    """What one run left: rc (None if missing), log lines, figures [(name, text)], conditions, source, error."""
    stem = os.path.join(runs_dir, f"{bench}.{corner}")
    run = {"bench": bench, "corner": corner, "rc": None, "rows": [], "figures": [], "conditions": None,
           "source": None, "problems": []}
    try:
        with open(stem + ".rc") as handle:
            run["rc"] = int(handle.read().strip())
    except (OSError, ValueError):
        run["problems"].append("no exit code recorded (the run did not happen)")
    log = []
    if os.path.isfile(stem + ".log"):
        with open(stem + ".log", errors="replace") as handle:
            log = [line.rstrip("\n") for line in handle]
    else:
        run["problems"].append("no output recorded")
    for line in log:
        m = ROW_RE.match(line)
        if m:
            run["rows"].append((m.group(1), m.group(2), m.group(3)))
        m = SOURCE_RE.match(line)
        if m:
            run["source"] = m.group(1)
    folder = os.path.join(stem, bench, corner)
    for name in ("run.log", "post.log"):
        path = os.path.join(folder, name)
        if not os.path.isfile(path):
            continue
        with open(path, errors="replace") as handle:
            for line in handle:
                m = FIGURE_RE.match(line.strip())
                if m:
                    try:
                        float(m.group(2))
                    except ValueError:
                        continue
                    run["figures"].append((m.group(1), m.group(2)))
    deck = os.path.join(folder, "run.sp")
    if os.path.isfile(deck):
        with open(deck, errors="replace") as handle:
            m = CONDITIONS_RE.match(handle.readline().strip())
            if m:
                run["conditions"] = m.group(1)
    if run["rc"] not in (None, 0):
        errors = [line for line in log if "error" in line.lower()]
        missed = [name for name, verdict, _ in run["rows"] if not verdict.startswith("met")]
        if not errors and missed:
            errors = [f"rows not met: {', '.join(missed)} (see Rows)"]
        errors = errors or log[-1:] or ["(no output)"]
        run["problems"].append(f"exit code {run['rc']}: {errors[0].strip()}")
    if run["rc"] == 0 and not run["figures"]:
        run["problems"].append("exit code 0 but no figure printed")
    return run


def _shown(values):
    """One value as six significant digits; several (a meas repeated in a sweep) as least..greatest, n values."""
    numbers = [float(v) for v in values]
    if len(numbers) == 1:
        return f"{numbers[0]:.6g}"
    return f"{min(numbers):.6g}..{max(numbers):.6g} ({len(numbers)} values)"


def _scope(spec):
    if not spec:
        return "-"
    corners = spec.get("corners")
    return "every corner" if not corners else ", ".join(corners)


def _tree():
    """(commit, dirty flag) of the project tree, or ('unknown', '') when git can't say."""
    try:
        commit = subprocess.run(["git", "rev-parse", "--short=12", "HEAD"], capture_output=True, text=True,
                                check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--", "cells", "benches", "rebanto", "signoff"],
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown", ""
    return commit, (" with uncommitted changes in cells, benches, rebanto or signoff" if dirty else "")


def render(config, runs, rows, tree=("unknown", "")):
    """The Markdown text of the crossing table."""
    commit, dirty = tree
    out = ["# Crossing runs", "",
           f"Generated file: written by `make crossings` ({GENERATOR}, from the runs it keeps in build/crossings).",
           "Do not edit it by hand; rerun the target. The runs are outside CI (Rebanto: architecture and budgets, "
           "section 4a, Corners and crossings; R1, R9, R11).", "",
           f"Tree: commit {commit}{dirty}. Each run is `signoff sim {config} BENCH --corner CORNER --samples 0` "
           "(no mismatch samples); the conditions below are those the run states in its deck, and the source is "
           "signoff's own line for the run. Verdicts are signoff's, copied. `signoff sim` judges every row whose "
           "figure a bench prints, also rows that the specification holds at other corners only: the column "
           "\"row holds at\" gives each row's own corners. The iq bench sweeps -40 to 85 C itself, so its runs at "
           "corners that differ in temperature alone are the same simulation.", ""]

    failed = [r for r in runs if r["problems"]]
    out += ["## Runs", "", "| run | corner | conditions | source | result |", "|---|---|---|---|---|"]
    for r in runs:
        result = "; ".join(r["problems"]) if r["problems"] else "ran, exit code 0"
        out.append(f"| {r['bench']} | {r['corner']} | {r['conditions'] or '-'} | {r['source'] or '-'} | {result} |")
    out += ["", f"{len(runs) - len(failed)} of {len(runs)} runs gave their figures."
            + (f" Failed or missing: {', '.join(r['bench'] + '@' + r['corner'] for r in failed)}." if failed else ""),
            ""]

    out += ["## Rows", "", "| run | corner | row | row holds at | verdict (signoff) |", "|---|---|---|---|---|"]
    for r in runs:
        for name, verdict, rest in r["rows"]:
            spec = rows.get(name, {})
            scope = _scope(spec) + (" (stretch)" if spec.get("stretch") else "")
            out.append(f"| {r['bench']} | {r['corner']} | {name} | {scope} | {verdict}: {rest} |")
    out.append("")

    out += ["## Figures", "", "Every figure each run printed (deck and post step), six significant digits; a figure "
            "printed once a temperature of a sweep shows its least and greatest.", ""]
    benches = []
    for r in runs:
        if r["bench"] not in benches:
            benches.append(r["bench"])
    for bench in benches:
        mine = [r for r in runs if r["bench"] == bench]
        names = []
        for r in mine:
            for name, _ in r["figures"]:
                if name not in names:
                    names.append(name)
        out += [f"### {bench}", "", "| figure | " + " | ".join(r["corner"] for r in mine) + " |",
                "|---|" + "---|" * len(mine)]
        for name in names:
            cells = []
            for r in mine:
                values = [v for n, v in r["figures"] if n == name]
                cells.append(_shown(values) if values else "-")
            out.append(f"| {name} | " + " | ".join(cells) + " |")
        if not names:
            out.append("| (no figures) | " + " | ".join("-" for _ in mine) + " |")
        out.append("")
    return "\n".join(out), failed


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) < 4 or any("@" not in a for a in argv[3:]):
        print(f"usage: {GENERATOR} CONFIG RUNS_DIR OUT.md BENCH@CORNER ...", file=sys.stderr)
        return 2
    config, runs_dir, out_path, planned = argv[0], argv[1], argv[2], argv[3:]
    try:
        rows = load_rows(config)
    except (OSError, tomllib.TOMLDecodeError, KeyError) as err:
        print(f"error: {config}: {err}", file=sys.stderr)
        return 2
    runs = [read_run(runs_dir, *item.split("@", 1)) for item in planned]
    text, failed = render(config, runs, rows, _tree())
    tmp = out_path + ".tmp"
    with open(tmp, "w") as handle:
        handle.write(text + "\n")
    os.replace(tmp, out_path)
    for r in failed:
        print(f"error: crossing run {r['bench']}@{r['corner']}: {'; '.join(r['problems'])}", file=sys.stderr)
    print(f"{out_path}: {len(runs) - len(failed)} of {len(runs)} runs gave their figures")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
