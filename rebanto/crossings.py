"""The crossing table: `python3 -m rebanto.crossings CONFIG RUNS_DIR OUT.md BENCH@CORNER ...` (run by `make crossings`).

`make crossings` first records the tree (`python3 -m rebanto.crossings --tree RUNS_DIR/tree.txt OUT.md`: the commit
and every uncommitted change, the table itself left out), then runs each planned BENCH@CORNER once with
`signoff sim CONFIG BENCH --corner CORNER --samples 0` and keeps, in RUNS_DIR, its output (BENCH.CORNER.log), its
exit code (BENCH.CORNER.rc) and a copy of its run folder (BENCH.CORNER/). This module reads them and writes OUT.md:
the commit the runs ran on, the conditions that each run states, the netlist of the drawn core in each run
(extracted from the layout or the schematic, from the cells that the run simulated), signoff's verdict on every
row it judged, every figure each run printed, and every run that failed or is missing. It judges nothing itself:
verdicts are signoff's own lines, copied, except that signoff's "on the schematic" (which it says because the
input stage is never drawn) is left out where the core was extracted. It exits 1 after writing the table when a
planned run failed, is missing or printed nothing, or when the tree was not recorded, had uncommitted changes or
moved during the runs (the table says so at its top), so that `make crossings` fails too.
"""

import os
import re
import subprocess
import sys
import tomllib

from .io import write_generated

# a printed figure: `name = value` (echo, print, the post step) or a meas result `name   =  value from= ...`
FIGURE_RE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)(?:\s.*)?$")
ROW_RE = re.compile(r"^row ([A-Za-z0-9_]+), ([^:]+): (.*)$")
SOURCE_RE = re.compile(r"^Not a sign-off\. (.*?); runs in ")
CONDITIONS_RE = re.compile(r"^\* run at (.*)$")
CORE = "rebanto_core"                                        # the drawn block
EXTRACTED_RE = re.compile(r"^\*\s*rebanto_core, extracted by (\S+)", re.IGNORECASE)   # signoff's line in cells.spice
SCHEMATIC_QUALIFIER_RE = re.compile(r"^(met|missed) on the schematic$")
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
           "source": None, "core": None, "problems": []}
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
    run["core"] = core_netlist(run["source"], os.path.join(folder, "cells.spice"))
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


def core_netlist(source, cells_path):
    """The drawn core's netlist in one run: "extracted" when the cells that the run simulated hold the core as
    signoff extracted it, "schematic" when signoff's source line lists the core among the schematic cells, else
    None (unknown: the table says so)."""
    extracted = False
    if os.path.isfile(cells_path):
        with open(cells_path, errors="replace") as handle:
            extracted = any(EXTRACTED_RE.match(line.strip()) for line in handle)
    schematic = bool(source) and CORE in re.split(r"[\s,;]+", source.removeprefix("Schematic of "))
    if extracted and not schematic:
        return "extracted"
    if schematic and not extracted:
        return "schematic"
    return None


def _git(*args):
    return subprocess.run(["git", *args], capture_output=True, text=True, check=True).stdout


def tree_state(out_path=None):
    """{"commit": full hash or None, "changes": [git status lines]} of the project tree; the table itself
    (out_path) is left out, since each rerun rewrites it."""
    try:
        commit = _git("rev-parse", "HEAD").strip()
        top = _git("rev-parse", "--show-toplevel").strip()
        status = _git("status", "--porcelain", "--untracked-files=all").splitlines()
    except (OSError, subprocess.CalledProcessError):
        return {"commit": None, "changes": []}
    skip = os.path.relpath(os.path.abspath(out_path), top) if out_path else None
    changes = [line for line in status if line.strip() and line[3:].strip() != skip]
    return {"commit": commit, "changes": changes}


def write_tree(path, state):
    """The tree file of a crossing run: `commit HASH` (or `commit unknown`), then `changed STATUS` a line."""
    with open(path, "w") as handle:
        handle.write(f"commit {state['commit'] or 'unknown'}\n")
        for line in state["changes"]:
            handle.write(f"changed {line}\n")


def read_tree(path):
    """The tree recorded before the runs, or None when the file is missing or garbled."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError:
        return None
    if not lines or not lines[0].startswith("commit "):
        return None
    commit = lines[0].split(" ", 1)[1].strip()
    if commit == "unknown" or not re.fullmatch(r"[0-9a-f]{40}", commit):
        return None
    changes = []
    for line in lines[1:]:
        if not line.startswith("changed "):
            return None
        changes.append(line[len("changed "):])
    return {"commit": commit, "changes": changes}


def tree_problems(before, now):
    """Why the table cannot name one clean commit ([] when it can)."""
    if before is None:
        return ["the tree was not recorded before the runs (no readable tree.txt in the runs folder)"]
    problems = []
    if before["changes"]:
        problems.append(f"uncommitted changes when the runs started: {_listed(before['changes'])}")
    if now["commit"] != before["commit"]:
        problems.append(f"the tree moved to commit {now['commit'] or 'unknown'} before the table was written")
    elif now["changes"] and now["changes"] != before["changes"]:
        problems.append(f"uncommitted changes when the table was written: {_listed(now['changes'])}")
    return problems


def _listed(changes, most=8):
    names = [line[3:].strip() for line in changes]
    return ", ".join(names[:most]) + (f" and {len(names) - most} more" if len(names) > most else "")


def render(config, runs, rows, tree_commit=None, tree_issues=()):
    """The Markdown text of the crossing table."""
    out = ["# Crossing runs", ""]
    if tree_issues or not tree_commit:
        out += ["**Not a reproducible record: " + "; ".join(tree_issues or ["the commit is unknown"]) + ". Commit "
                "the tree and rerun `make crossings`.**", ""]
    out += [f"Generated file: written by `make crossings` ({GENERATOR}, from the runs it keeps in build/crossings).",
            "Do not edit it by hand; rerun the target. The runs are outside CI (R1, R9, R11; the inductors' "
            "tolerance corners, D3).", "",
            f"Tree: commit {tree_commit or 'unknown'}" + (" (see above)" if tree_issues else ", no uncommitted "
            "changes when the runs started or when the table was written") + ". Each run is `signoff sim "
            f"{config} BENCH --corner CORNER --samples 0` (no mismatch samples); the conditions below are those the "
            "run states in its deck, and the source is signoff's own line for the run. The column \"core\" names "
            "the drawn core's netlist in that run, read from the cells it simulated: extracted from the layout, or "
            "its schematic. Verdicts are signoff's, copied; signoff says \"on the schematic\" for every row because "
            "the input stage is never drawn, and the table leaves those words out where the core was extracted. "
            "`signoff sim` judges every row whose figure a bench prints, also rows that the specification holds at "
            "other corners only: the column \"row holds at\" gives each row's own corners. The iq bench sweeps -40 "
            "to 85 C itself, so its runs at corners that differ in temperature alone are the same simulation.", ""]

    failed = [r for r in runs if r["problems"]]
    out += ["## Runs", "", "| run | corner | conditions | source | core | result |", "|---|---|---|---|---|---|"]
    for r in runs:
        result = "; ".join(r["problems"]) if r["problems"] else "ran, exit code 0"
        core = {"extracted": "extracted from the layout", "schematic": "schematic"}.get(r["core"], "unknown")
        out.append(f"| {r['bench']} | {r['corner']} | {r['conditions'] or '-'} | {r['source'] or '-'} | {core} | "
                   f"{result} |")
    out += ["", f"{len(runs) - len(failed)} of {len(runs)} runs gave their figures."
            + (f" Failed or missing: {', '.join(r['bench'] + '@' + r['corner'] for r in failed)}." if failed else ""),
            ""]

    out += ["## Rows", "", "| run | corner | core | row | row holds at | verdict (signoff) |",
            "|---|---|---|---|---|---|"]
    for r in runs:
        for name, verdict, rest in r["rows"]:
            spec = rows.get(name, {})
            scope = _scope(spec) + (" (stretch)" if spec.get("stretch") else "")
            if r["core"] == "extracted":
                verdict = SCHEMATIC_QUALIFIER_RE.sub(r"\1", verdict)
            out.append(f"| {r['bench']} | {r['corner']} | {r['core'] or 'unknown'} | {name} | {scope} | "
                       f"{verdict}: {rest} |")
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
    if argv[:1] == ["--tree"]:
        if len(argv) != 3:
            print(f"usage: {GENERATOR} --tree RUNS_DIR/tree.txt OUT.md", file=sys.stderr)
            return 2
        state = tree_state(argv[2])
        write_tree(argv[1], state)
        if state["commit"] is None:
            print("error: git cannot name the commit of this tree", file=sys.stderr)
            return 1
        if state["changes"]:
            print(f"warning: uncommitted changes ({_listed(state['changes'])}): the table will say it is not a "
                  "reproducible record", file=sys.stderr)
        return 0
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
    before = read_tree(os.path.join(runs_dir, "tree.txt"))
    issues = tree_problems(before, tree_state(out_path))
    text, failed = render(config, runs, rows, before["commit"] if before else None, issues)
    write_generated(out_path, text)
    for r in failed:
        print(f"error: crossing run {r['bench']}@{r['corner']}: {'; '.join(r['problems'])}", file=sys.stderr)
    for issue in issues:
        print(f"error: crossing table: {issue}", file=sys.stderr)
    print(f"{out_path}: {len(runs) - len(failed)} of {len(runs)} runs gave their figures")
    return 1 if failed or issues else 0


if __name__ == "__main__":
    sys.exit(main())
