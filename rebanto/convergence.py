"""The convergence record of the transient benches (outside CI; review finding E3), run by `make convergence`.

    python3 -m rebanto.convergence decks OUT_DIR
        writes the variant decks of comp and tran into OUT_DIR, made at run time from the committed decks
        benches/comp.sp and benches/tran.sp (so no near-copy of a bench is committed)
    python3 -m rebanto.convergence run CONFIG RUNS_DIR JOBS "CORNER CORNER" VARIANT ...
        runs each variant at each corner with `signoff sim CONFIG VARIANT --corner CORNER --samples 0`, at most JOBS
        at once, each in its own signoff folder, and keeps each run's output, exit code, tree and small files in
        RUNS_DIR
    python3 -m rebanto.convergence report RUNS_DIR OUT.md VARIANT@CORNER ...
        writes OUT.md (doc/convergence.md) from those runs

BENCH_ci is the committed deck as is (the CI setting). Every other variant states its whole setting: the largest
time step, reltol, trtol and the integration method (an .options line after the deck's own), and for comp how many
cycles each drive step is held (the fit keeps the committed deck's window at the end of each step), so that a
variant means the same whatever the committed deck holds. comp_def and tran_def are the CI settings before the
record (4 and 10 ps, ngspice's default tolerances, 30-cycle drive steps). Every variant deck also prints a
wall-clock time stamp before and after its transient analysis (ngspice `shell date`, into its log), from which the
table gives the seconds per simulated ns.

The table gives each variant's figures at each corner and the shift of each figure against the committed deck
(BENCH_ci) at the same corner, then the choice of the CI setting: each setting against the converged figure and
the CI minutes it would add. A run that failed is a row too, with its reason; the
report exits 1 when a planned run failed or is missing, after writing the table.
"""

import math
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass

from . import MeasurementError
from .crossings import read_run
from .io import write_generated

GENERATOR = "python3 -m rebanto.convergence"
BENCH_DECKS = {"comp": "benches/comp.sp", "tran": "benches/tran.sp"}
# the figures of each bench in the table: name, decimals shown, and whether its shift is shown beside it
TABLE_FIGURES = {
    "comp": [("comp_db", 3, True), ("gain_ss_db", 3, True), ("p1db_dbm", 3, True), ("pdc_mw", 2, True),
             ("comp1_db", 3, False), ("vds_max_v", 3, False)],
    "tran": [("gain_db", 3, True), ("settle_ns", 2, True), ("t_powerup_ns", 1, True), ("residual_dbc", 1, False),
             ("drift_db", 4, False), ("quiet_dbc", 1, False), ("kick_decay_dm_db", 1, False),
             ("kick_decay_cm_db", 1, False)],
}
SPICE_SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
               "f": 1e-15}
BIAS_MEMORY_S = 20e-9          # the driver's slow gain term (bias memory), about 20 ns
HOLD_MEMORIES = 3              # a held step lasts this many bias memories


@dataclass(frozen=True)
class Variant:
    """One setting of a bench. Every setting is stated whole (step, tolerances, method, comp's drive-step length),
    so that a variant means the same whatever the committed deck holds; BENCH_ci alone is the committed deck as is."""
    name: str                  # bench name in the convergence configuration, e.g. comp_tol_h2
    bench: str                 # the committed bench it is made from (comp, tran), and its post step
    step_ps: float = 0.0       # the largest time step, ps (0: the committed deck as is)
    reltol: str = "1e-3"
    trtol: str = "7"
    method: str = "trap"
    hold_cycles: int = 0       # comp: cycles each drive step is held (0: as the committed deck)

    @property
    def about(self):
        if not self.step_ps:
            return "the committed deck as is (the CI setting)"
        words = [f"step {self.step_ps:g} ps", f"reltol {self.reltol}", f"trtol {self.trtol}", self.method]
        if self.hold_cycles:
            words.append(f"drive steps of {self.hold_cycles} cycles")
        return ", ".join(words)


DEFAULT = {"reltol": "1e-3", "trtol": "7"}     # ngspice's own
TIGHT = {"reltol": "1e-4", "trtol": "1"}
COMP_STEP_PS, TRAN_STEP_PS = 4.0, 10.0         # the largest steps that CI ran before the record
SHORT, HELD = 30, 147                          # comp's drive steps before the record, and three bias memories (60 ns)


def _variants():
    c, t = COMP_STEP_PS, TRAN_STEP_PS
    comp = [("comp_ci", 0, {}, "trap", 0),
            ("comp_def", c, DEFAULT, "trap", SHORT),          # the CI setting before the record
            ("comp_h2", c / 2, DEFAULT, "trap", SHORT),
            ("comp_h4", c / 4, DEFAULT, "trap", SHORT),
            ("comp_gear", c, DEFAULT, "gear", SHORT),
            ("comp_hold", c, DEFAULT, "trap", HELD),
            ("comp_tol", c, TIGHT, "trap", SHORT),
            ("comp_tol5", c, {"reltol": "1e-5", "trtol": "1"}, "trap", SHORT),
            ("comp_tol_h2", c / 2, TIGHT, "trap", SHORT),
            ("comp_tol_h4", c / 4, TIGHT, "trap", SHORT),
            ("comp_tol_h8", c / 8, TIGHT, "trap", SHORT),
            ("comp_tol5_h8", c / 8, {"reltol": "1e-5", "trtol": "1"}, "trap", SHORT),
            ("comp_tol_hold", c, TIGHT, "trap", HELD),
            # settings that CI could afford, held shorter than three bias memories
            ("comp_tol_hold25", c, TIGHT, "trap", 60),
            ("comp_tol_hold30", c, TIGHT, "trap", 74),
            ("comp_tol_s3_hold30", 3.0, TIGHT, "trap", 74),
            ("comp_tol_h2_hold25", c / 2, TIGHT, "trap", 60)]
    tran = [("tran_ci", 0, {}, "trap", 0),
            ("tran_def", t, DEFAULT, "trap", 0),              # the CI setting before the record
            ("tran_h2", t / 2, DEFAULT, "trap", 0),
            ("tran_h4", t / 4, DEFAULT, "trap", 0),
            ("tran_gear", t, DEFAULT, "gear", 0),
            ("tran_tol", t, TIGHT, "trap", 0),
            ("tran_tol_h2", t / 2, TIGHT, "trap", 0),
            ("tran_tol_h4", t / 4, TIGHT, "trap", 0)]
    out = []
    for bench, rows in (("comp", comp), ("tran", tran)):
        for name, step, tol, method, hold in rows:
            out.append(Variant(name, bench, step_ps=step, reltol=tol.get("reltol", "1e-3"),
                               trtol=tol.get("trtol", "7"), method=method, hold_cycles=hold))
    return out


VARIANTS = {v.name: v for v in _variants()}


# ---------------------------------------------------------------------------------------------------------------
# variant decks

def spice_number(text):
    """'4p' -> 4e-12, '244.90n' -> 2.449e-07, '1e-9' -> 1e-09; refuses anything else."""
    m = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not m:
        raise MeasurementError(f"{text!r} is not a SPICE number")
    return float(m.group(1)) * SPICE_SCALE.get(m.group(2), 1.0)


def spice_time(seconds):
    """A time as the decks write it, in ps or ns: 2e-12 -> '2p', 2.449e-07 -> '244.9n'."""
    if seconds < 1e-9:
        return f"{seconds * 1e12:.6g}p"
    return f"{seconds * 1e9:.6g}n"


def _one(pattern, text, what, flags=re.M):
    found = list(re.finditer(pattern, text, flags))
    if len(found) != 1:
        raise MeasurementError(f"{what}: expected one line matching {pattern!r}, found {len(found)}")
    return found[0]


TRAN_RE = r"^tran[ \t]+(\S+)[ \t]+(\S+)[ \t]+(\S+)[ \t]+(\S+)([ \t]+uic)?[ \t]*$"


def tran_line(text, what):
    """(match, tstep, tstop, tstart, tmax) of the deck's one `tran` line, which must give its largest step."""
    m = _one(TRAN_RE, text, what)
    return (m,) + tuple(spice_number(m.group(k)) for k in (1, 2, 3, 4))


def relocate_includes(text, src_dir, dst_dir):
    """Every `.include PATH` rewritten so that it names the same file from dst_dir."""
    def fix(m):
        target = os.path.normpath(os.path.join(src_dir, m.group(2)))
        return m.group(1) + os.path.relpath(target, dst_dir)
    return re.sub(r"^(\.include[ \t]+)(\S+)", fix, text, flags=re.M | re.I)


def set_max_step(text, divide, what):
    """The tran line's largest step divided by `divide` (and its print step no larger than the new largest)."""
    m, tstep, tstop, tstart, tmax = tran_line(text, what)
    tmax_new = tmax / divide
    line = f"tran {spice_time(min(tstep, tmax_new))} {m.group(2)} {m.group(3)} {spice_time(tmax_new)}" \
        + (m.group(5) or "")
    return text[:m.start()] + line + text[m.end():]


def add_options(text, options, what):
    """`.options OPTIONS` inserted before the deck's .control block."""
    m = _one(r"^\.control[ \t]*$", text, what)
    return text[:m.start()] + f".options {options}\n" + text[m.start():]


def add_timer(text, what):
    """Wall-clock time stamps (seconds since 1970, printed in the run's log) before and after the transient."""
    m = tran_line(text, what)[0]
    return text[:m.start()] + "shell date +%s.%N\n" + m.group(0) + "\nshell date +%s.%N" + text[m.end():]


def _sched_value(text, index, what):
    m = _one(rf"^let sched\[{index}\][ \t]*=[ \t]*(\S+)[ \t]*$", text, what)
    return m, float(m.group(1))


def comp_pwl(text, what):
    """(match, [amplitude of each step]) of comp's stepped EMF: `pwl(time, t, a, t, a, ...)`, two points a step."""
    m = _one(r"pwl\(time,(.*?)\)", text, what, flags=re.S)
    body = re.sub(r"\n\+", " ", m.group(1))
    tokens = [tok for tok in re.split(r"[\s,]+", body) if tok]
    values = [spice_number(tok) for tok in tokens]
    if len(values) % 4:
        raise MeasurementError(f"{what}: the step EMF has {len(values)} numbers, not two points a step")
    amplitudes = []
    for k in range(0, len(values), 4):
        t0, a0, t1, a1 = values[k:k + 4]
        if a0 != a1 or t1 <= t0:
            raise MeasurementError(f"{what}: PWL step {k // 4} is not a held level ({t0}, {a0}, {t1}, {a1})")
        amplitudes.append(a0)
    return m, amplitudes


def hold_steps(text, what, hold_s=HOLD_MEMORIES * BIAS_MEMORY_S):
    """comp with each drive step held a whole number of cycles, at least hold_s, and the same fit window at the
    end of each step as the committed deck (its step minus its settling time)."""
    m_pwl, amplitudes = comp_pwl(text, what)
    m_f0, f0 = _sched_value(text, 0, what)
    m_step, t_step = _sched_value(text, 1, what)
    m_n, n_steps = _sched_value(text, 2, what)
    m_settle, t_settle = _sched_value(text, 3, what)
    if round(n_steps) != len(amplitudes):
        raise MeasurementError(f"{what}: the schedule has {n_steps:g} steps, the EMF {len(amplitudes)}")
    edge = spice_number(re.split(r"[\s,]+", re.sub(r"\n\+", " ", m_pwl.group(1)).strip())[4]) - t_step
    cycles = int(math.ceil(hold_s * f0 - 1e-6))
    t_hold = cycles / f0
    t_settle_new = t_hold - (t_step - t_settle)
    points = []
    for k, a in enumerate(amplitudes):
        start = k * t_hold + (edge if k else 0.0)
        points.append(f"+ {start * 1e9:.4f}n, {a:.5f}, {(k + 1) * t_hold * 1e9:.4f}n, {a:.5f}")
    pwl = "pwl(time,\n" + ",\n".join(points) + ")"
    # replace from the end of the text backwards, so that earlier offsets stay valid
    edits = sorted([(m_pwl.start(), m_pwl.end(), pwl),
                    (m_step.start(1), m_step.end(1), f"{t_hold:.9g}"),
                    (m_settle.start(1), m_settle.end(1), f"{t_settle_new:.9g}")], reverse=True)
    for start, end, new in edits:
        text = text[:start] + new + text[end:]
    m, tstep, tstop, tstart, tmax = tran_line(text, what)
    line = f"tran {m.group(1)} {spice_time(len(amplitudes) * t_hold)} {m.group(3)} {m.group(4)}" + (m.group(5) or "")
    text = text[:m.start()] + line + text[m.end():]
    note = (f"* convergence variant: each drive step held {cycles} cycles ({t_hold * 1e9:.4g} ns), fitted over "
            f"its last {(t_step - t_settle) * 1e9:.4g} ns as the committed deck\n")
    first_end = text.index("\n") + 1
    return text[:first_end] + note + text[first_end:]


def set_step(text, tmax_s, what):
    """The tran line's largest step set to tmax_s (and its print step no larger)."""
    m, tstep, tstop, tstart, tmax = tran_line(text, what)
    return set_max_step(text, tmax / tmax_s, what)


def variant_deck(variant, source_text, src_dir, dst_dir):
    """The text of one variant deck, made from the committed deck's text: the committed deck as is for BENCH_ci,
    else with its largest step, tolerances and method (an .options line after the deck's own, so it rules) and, for
    comp, its drive steps' length set to the variant's."""
    what = f"{BENCH_DECKS[variant.bench]} ({variant.name})"
    text = relocate_includes(source_text, src_dir, dst_dir)
    if variant.step_ps:
        text = set_step(text, variant.step_ps * 1e-12, what)
        text = add_options(text, f"reltol={variant.reltol} trtol={variant.trtol} method={variant.method}", what)
    if variant.hold_cycles:
        if variant.bench != "comp":
            raise MeasurementError(f"{what}: only comp holds drive steps")
        text = hold_steps(text, what, variant.hold_cycles / _sched_value(text, 0, what)[1])
    text = add_timer(text, what)
    first_end = text.index("\n") + 1
    header = (f"* Generated by {GENERATOR} decks from {BENCH_DECKS[variant.bench]}: {variant.about}. "
              f"Do not edit; rerun make convergence.\n")
    return text[:first_end] + header + text[first_end:]


def write_decks(out_dir, root="."):
    os.makedirs(out_dir, exist_ok=True)
    for variant in VARIANTS.values():
        src = os.path.join(root, BENCH_DECKS[variant.bench])
        with open(src) as handle:
            text = handle.read()
        deck = variant_deck(variant, text, os.path.dirname(src), out_dir)
        with open(os.path.join(out_dir, variant.name + ".sp"), "w") as handle:
            handle.write(deck)


# ---------------------------------------------------------------------------------------------------------------
# runs

RUN_FILES = ("run.log", "post.log", "run.sp")


def tree_state():
    """The commit and the files of cells, benches, rebanto, signoff and the Makefile that differ from it."""
    try:
        commit = subprocess.run(["git", "rev-parse", "--short=12", "HEAD"], capture_output=True, text=True,
                                check=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain", "--", "cells", "benches", "rebanto", "signoff",
                                  "Makefile"], capture_output=True, text=True, check=True).stdout.split("\n")
    except (OSError, subprocess.CalledProcessError):
        return "unknown (git could not say)"
    files = [line[3:] for line in changed if line.strip()]
    return commit + (f", with these files changed or new: {', '.join(files)}" if files else "")


def run_one(config, runs_dir, name, corner):
    """One variant at one corner, in its own signoff folder (build/convergence/sim/VARIANT.CORNER): its output, exit
    code and the tree it ran on kept as RUNS_DIR/VARIANT.CORNER.log, .rc and .tree, and the small files of its run
    folder copied into RUNS_DIR/VARIANT.CORNER/VARIANT/CORNER/."""
    stem = os.path.join(runs_dir, f"{name}.{corner}")
    out = os.path.join("build", "convergence", "sim", f"{name}.{corner}")
    command = ["signoff", "sim", config, name, "--corner", corner, "--samples", "0", "--out", out]
    print(" ".join(command), flush=True)
    with open(stem + ".tree", "w") as handle:
        handle.write(tree_state() + "\n")
    with open(stem + ".log", "w") as log:
        rc = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT).returncode
    with open(stem + ".rc", "w") as handle:
        handle.write(f"{rc}\n")
    folder = os.path.join(out, "spec", name, corner)
    if os.path.isdir(folder):
        keep = os.path.join(stem, name, corner)
        os.makedirs(keep, exist_ok=True)
        for file_name in RUN_FILES:
            if os.path.isfile(os.path.join(folder, file_name)):
                shutil.copy(os.path.join(folder, file_name), keep)
    print(f"{name} {corner}: exit code {rc}", flush=True)


def run_all(config, runs_dir, names, corners, jobs):
    """Every variant at every corner, at most `jobs` runs at once (one ngspice run each, one thread a run), in the
    order given (the longest first keeps the machine busy)."""
    for name in names:
        if name not in VARIANTS:
            raise MeasurementError(f"unknown variant {name!r}; known: {', '.join(VARIANTS)}")
    os.makedirs(runs_dir, exist_ok=True)
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        for future in [pool.submit(run_one, config, runs_dir, n, c) for n in names for c in corners]:
            future.result()


# ---------------------------------------------------------------------------------------------------------------
# report

STAMP_RE = re.compile(r"^\s*(\d{9,}\.\d+)\s*$")
ROWS_RE = re.compile(r"^No\. of Data Rows\s*:\s*(\d+)")


def time_points(folder):
    """The number of time points of the run's transient (ngspice's `No. of Data Rows`), or None."""
    path = os.path.join(folder, "run.log")
    if not os.path.isfile(path):
        return None
    with open(path, errors="replace") as handle:
        found = [int(m.group(1)) for m in map(ROWS_RE.match, handle) if m]
    return found[-1] if found else None


def seconds_per_ns(folder):
    """Wall-clock seconds of the transient analysis per simulated ns, from the two time stamps that the variant
    deck printed in run.log and the stop time of the tran line of the deck that ran (run.sp)."""
    log, deck = os.path.join(folder, "run.log"), os.path.join(folder, "run.sp")
    for path in (log, deck):
        if not os.path.isfile(path):
            raise MeasurementError(f"{path}: missing file")
    with open(log, errors="replace") as handle:
        stamps = [float(m.group(1)) for m in map(STAMP_RE.match, handle) if m]
    if len(stamps) != 2:
        raise MeasurementError(f"{log}: {len(stamps)} time stamps, expected two (before and after the transient)")
    if stamps[1] <= stamps[0]:
        raise MeasurementError(f"{log}: the time stamps {stamps} do not increase")
    with open(deck, errors="replace") as handle:
        _, _, tstop, tstart, _ = tran_line(handle.read(), deck)
    return (stamps[1] - stamps[0]) / ((tstop - tstart) * 1e9)


def read_variant_run(runs_dir, name, corner):
    """read_run's record of one run, with its figures as floats (`values`) and its seconds per simulated ns."""
    run = read_run(runs_dir, name, corner)
    run["values"] = {}
    for key, text in run["figures"]:
        run["values"].setdefault(key, float(text))
    run["s_per_ns"] = None
    folder = os.path.join(runs_dir, f"{name}.{corner}", name, corner)
    run["points"] = time_points(folder)
    run["settings"] = None
    if os.path.isfile(os.path.join(folder, "run.sp")):
        with open(os.path.join(folder, "run.sp"), errors="replace") as handle:
            try:
                run["settings"] = deck_settings(handle.read(), os.path.join(folder, "run.sp"))
            except MeasurementError as err:
                run["problems"].append(str(err))
    tree_path = os.path.join(runs_dir, f"{name}.{corner}.tree")
    run["tree"] = "unknown (no record)"
    if os.path.isfile(tree_path):
        with open(tree_path) as handle:
            run["tree"] = handle.read().strip() or run["tree"]
    if run["rc"] is not None:
        try:
            run["s_per_ns"] = seconds_per_ns(os.path.join(runs_dir, f"{name}.{corner}", name, corner))
        except MeasurementError as err:
            if not run["problems"]:
                run["problems"].append(f"no time: {err}")
    return run


OPTION_DEFAULTS = {"reltol": "1e-3", "trtol": "7", "method": "trap"}    # ngspice's own


def deck_settings(text, what):
    """The settings of a comp or tran deck that the variants change: {'tmax_s', 'tstop_s', 'reltol', 'trtol',
    'method', 't_step_s' (comp's drive step, None for tran)}."""
    _, _, tstop, tstart, tmax = tran_line(text, what)
    settings = {"tmax_s": tmax, "tstop_s": tstop - tstart, **OPTION_DEFAULTS}
    for line in re.findall(r"^\.options?[ \t]+(.*)$", text, re.M | re.I):
        for key, value in re.findall(r"(\w+)\s*=\s*(\S+)", line):
            if key.lower() in OPTION_DEFAULTS:
                settings[key.lower()] = value.lower()
    m = re.search(r"^let sched\[1\][ \t]*=[ \t]*(\S+)", text, re.M)
    settings["t_step_s"] = float(m.group(1)) if m and "pwl(time" in text else None
    return settings


def describe(settings):
    words = [f"step {settings['tmax_s'] * 1e12:g} ps", f"reltol {settings['reltol']}", f"trtol {settings['trtol']}",
             settings["method"]]
    if settings["t_step_s"] is not None:
        words.append(f"drive steps {settings['t_step_s'] * 1e9:.4g} ns")
    return ", ".join(words)


def _cell(value, decimals):
    return "-" if value is None else f"{value:.{decimals}f}"


def _shift(value, ref, decimals):
    if value is None or ref is None:
        return "-"
    return f"{value - ref:+.{decimals}f}"


# The choice of the CI setting: the compression row's figure (comp.comp_db at ss_hot) must lie within
# CONVERGED_TOL_DB of the converged figure, and CI within CI_LIMIT_MIN on CI_CORES cores.
ROW_FIGURE = {"comp": "comp_db", "tran": "gain_db"}
ROW_CORNER = "ss_hot"
CONVERGED_TOL_DB = 0.05
# the converged figure: the first of these that gave the figure at the corner (the finest step, the tightest tolerance)
REFERENCE = {"comp": ["comp_tol5_h8", "comp_tol_h8", "comp_tol_h4"], "tran": ["tran_tol_h4"]}
# the step series at the tighter tolerances, with 30-cycle drive steps for comp: printed to show whether it settles
STEP_SERIES = {"comp": ["comp_tol", "comp_tol_h2", "comp_tol_h4", "comp_tol_h8"],
               "tran": ["tran_tol", "tran_tol_h2", "tran_tol_h4"]}
RELTOL_MAX = 1e-4   # at reltol 1e-3 the figures scatter with the step; 1e-5 reads as 1e-4 (comp_tol5 against comp_tol)
HOLD_PAIR = ("comp_tol_hold", "comp_tol")                     # what holding each drive step 60 ns adds
# CI today, on the CI tree at the committed settings (comp 4 ps, tran 10 ps): comp runs 18 times (signoff/rebanto.toml
# four corners and ten mismatch seeds, signoff/rebanto_schematic.toml four corners), tran 8 times (four and four),
# at the rates measured there; the whole CI run takes about 13.5 minutes on 8 cores.
CI_RUNS = {"comp": 18, "tran": 8}
BASE = {"comp": "comp_def", "tran": "tran_def"}   # the settings at which those rates were measured
CI_RATE_S_PER_NS = {"comp": 0.82, "tran": 0.29}
CI_TODAY_MIN = 13.5
CI_CORES = 8
CI_LIMIT_MIN = 30.0


def converged(runs, bench, corner):
    """(converged estimate, how it was formed) of the row figure of one bench at one corner, or (None, why)."""
    key = ROW_FIGURE[bench]

    def value(name):
        r = runs.get((name, corner))
        return None if r is None or r["problems"] else r["values"].get(key)
    name = next((n for n in REFERENCE[bench] if value(n) is not None), None)
    if name is None:
        return None, f"none of {', '.join(REFERENCE[bench])} at {corner} gave {key}"
    ref = value(name)
    if bench != "comp":
        return ref, name
    held, short = value(HOLD_PAIR[0]), value(HOLD_PAIR[1])
    if held is None or short is None:
        return None, f"{HOLD_PAIR[0]} or {HOLD_PAIR[1]} at {corner} gave no {key}"
    return ref + held - short, f"{name} + ({HOLD_PAIR[0]} - {HOLD_PAIR[1]})"


def ci_minutes_delta(runs, bench, name, settings, basis="time"):
    """Minutes that CI would gain (on CI_CORES cores) if the bench ran as variant `name`, from its simulated length
    and, per simulated ns, its cost against the CI setting's (the mean ratio over the corners where both ran), times
    the bench's CI rate and run count. basis "time": the ratio of wall-clock s/ns, which the machine's load also
    moves; "points": the ratio of time points per ns, blind to the load and to the cost of each point. None when
    no corner has both."""
    ratios = []
    for (n, corner), r in runs.items():
        ci = runs.get((BASE[bench], corner))
        if n != name or not ci:
            continue
        if basis == "time" and r["s_per_ns"] and ci["s_per_ns"]:
            ratios.append(r["s_per_ns"] / ci["s_per_ns"])
        if basis == "points" and r.get("points") and ci.get("points") and r.get("settings") and ci.get("settings"):
            ratios.append((r["points"] / r["settings"]["tstop_s"]) / (ci["points"] / ci["settings"]["tstop_s"]))
    if not ratios or settings.get(name) is None or settings.get(BASE[bench]) is None:
        return None
    ratio = sum(ratios) / len(ratios)
    ns_new, ns_ci = settings[name]["tstop_s"] * 1e9, settings[BASE[bench]]["tstop_s"] * 1e9
    cpu_s = CI_RUNS[bench] * CI_RATE_S_PER_NS[bench] * (ns_new * ratio - ns_ci)
    return cpu_s / 60.0 / CI_CORES


def ci_minutes_both(runs, bench, name, settings):
    """(from s/ns, from time points, the larger of the two or None)."""
    by_time = ci_minutes_delta(runs, bench, name, settings, "time")
    by_points = ci_minutes_delta(runs, bench, name, settings, "points")
    known = [x for x in (by_time, by_points) if x is not None]
    return by_time, by_points, (max(known) if known else None)


def committed_match(settings, bench, root="."):
    """The variant whose settings, as run, equal those of the committed deck now, or None."""
    with open(os.path.join(root, BENCH_DECKS[bench])) as handle:
        now = deck_settings(handle.read(), BENCH_DECKS[bench])
    def same(a, b):
        if isinstance(a, float) and isinstance(b, float):
            return abs(a - b) <= 1e-9 * abs(b)
        return a == b
    for name, s in settings.items():
        if name.startswith(bench + "_") and s is not None and all(same(s[k], now[k]) for k in now):
            return name, now
    return None, now


def choice_section(runs, settings, corners, root="."):
    out = ["## Choice of the CI setting", "",
           "The converged figure at each corner is the run at the finest step with the tightest tolerances that gave "
           f"it (the first of {', '.join(REFERENCE['comp'])} for comp, {', '.join(REFERENCE['tran'])} for tran); "
           "for comp the effect of holding each drive step 60 ns at reltol 1e-4 "
           f"({HOLD_PAIR[0]} minus {HOLD_PAIR[1]}) is added. A setting may serve CI when the compression "
           f"row's figure ({ROW_FIGURE['comp']} at {ROW_CORNER}) lies within {CONVERGED_TOL_DB} dB of it and its "
           "reltol is 1e-4 or tighter: at ngspice's default 1e-3 the figures scatter with the step "
           "(comp_def, comp_h2 and comp_h4 above), so agreement there is chance. CI minutes: "
           f"about {CI_TODAY_MIN} minutes today on {CI_CORES} cores, with comp run {CI_RUNS['comp']} times at "
           f"{CI_RATE_S_PER_NS['comp']} s/ns and tran {CI_RUNS['tran']} times at {CI_RATE_S_PER_NS['tran']} s/ns "
           "(rates measured on the CI tree at its settings then, comp_def and tran_def); a variant's rate is that "
           "one times its cost per simulated ns over that setting's (the mean over both corners), taken once from the measured s/ns, "
           "which the machine's load also moves, and once from the time points per ns, which the load does not "
           "move but which miss the cost of each point; the larger counts. Its CPU time is spread over the cores. "
           f"The bound is {CI_LIMIT_MIN:g} minutes.", ""]
    for bench in ("comp", "tran"):
        key = ROW_FIGURE[bench]
        head = ["variant", "setting as run"] + [f"{key} {c}, against converged" for c in corners] + [
            "CI minutes added (s/ns)", "CI minutes added (time points)", "serves (0.05 dB at " + ROW_CORNER + ")"]
        out += [f"### {bench}", "", "| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
        conv = {c: converged(runs, bench, c) for c in corners}
        for c in corners:
            value, how = conv[c]
            out.append(f"| converged, {c} | {how} | " + " | ".join(
                _cell(value, 3) if cc == c else "" for cc in corners) + " | | | |")
        for v in VARIANTS.values():
            if v.bench != bench or not any(n == v.name for n, _ in runs):
                continue
            cells = [v.name, describe(settings[v.name]) if settings.get(v.name) else "-"]
            verdict = "-"
            for c in corners:
                r = runs.get((v.name, c))
                value = None if r is None or r["problems"] else r["values"].get(key)
                cells.append("-" if value is None or conv[c][0] is None
                             else f"{value:.3f} ({value - conv[c][0]:+.3f})")
                if c == ROW_CORNER and value is not None and conv[c][0] is not None:
                    verdict = "yes" if abs(value - conv[c][0]) < CONVERGED_TOL_DB else "no"
                    if verdict == "yes" and settings.get(v.name) and float(settings[v.name]["reltol"]) > RELTOL_MAX:
                        verdict = "no: reltol above 1e-4, where the figure scatters with the step"
            by_time, by_points, _ = ci_minutes_both(runs, bench, v.name, settings)
            cells += ["-" if by_time is None else f"{by_time:+.1f}", "-" if by_points is None else f"{by_points:+.1f}",
                      verdict]
            out.append("| " + " | ".join(cells) + " |")
        series = []
        for c in corners:
            values = []
            for n in STEP_SERIES[bench]:
                r = runs.get((n, c))
                if r and not r["problems"] and key in r["values"] and settings.get(n):
                    values.append(f"{r['values'][key]:.3f} dB at {settings[n]['tmax_s'] * 1e12:g} ps")
            series.append(f"{c}: " + (", ".join(values) if values else "not measured"))
        out += ["", f"Step series at the tighter tolerances ({', '.join(STEP_SERIES[bench])}): "
                + "; ".join(series) + "."]
        out.append("")
    conv_row = converged(runs, "comp", ROW_CORNER)
    chosen, total = [], CI_TODAY_MIN
    for bench in ("comp", "tran"):
        name, now = committed_match(settings, bench, root)
        if name is None:
            chosen.append(f"{BENCH_DECKS[bench]} now runs {describe(now)}, which no recorded variant ran")
            total = None
            continue
        delta = ci_minutes_both(runs, bench, name, settings)[2]
        chosen.append(f"{BENCH_DECKS[bench]} now runs as variant {name} ({describe(now)}; "
                      + ("CI time not measured" if delta is None else f"{delta:+.1f} minutes of CI") + ")")
        total = None if total is None or delta is None else total + delta
    serving, fitting = [], []
    for v in VARIANTS.values():
        if v.bench != "comp" or (v.name, ROW_CORNER) not in runs or conv_row[0] is None:
            continue
        r = runs[(v.name, ROW_CORNER)]
        value = None if r["problems"] else r["values"].get(ROW_FIGURE["comp"])
        if value is None or not settings.get(v.name) or float(settings[v.name]["reltol"]) > RELTOL_MAX:
            continue
        if abs(value - conv_row[0]) < CONVERGED_TOL_DB:
            extra = ci_minutes_both(runs, "comp", v.name, settings)[2]
            serving.append(f"{v.name} ({'time not measured' if extra is None else f'{CI_TODAY_MIN + extra:.1f} min'})")
            if extra is not None and CI_TODAY_MIN + extra <= CI_LIMIT_MIN:
                fitting.append(v.name)
    out += ["Settings within 0.05 dB of the converged compression at " + ROW_CORNER + ", reltol 1e-4 or tighter, "
            "and the CI time each would give (the other bench as today): "
            + (", ".join(serving) if serving else "none") + "."
            + (f" Of these, within {CI_LIMIT_MIN:g} minutes: {', '.join(fitting)}." if fitting else
               " None of them fits the CI bound; the committed setting stands instead (Design notes, section 24, "
               "gives why)."), ""]
    out += ["The committed decks now: " + "; ".join(chosen) + ". "
            + ("CI estimate: not formed (a setting lacks its time)." if total is None else
               f"CI estimate: {total:.1f} minutes on {CI_CORES} cores, against the bound of {CI_LIMIT_MIN:g}."), ""]
    return out


def render(runs, corners, root="."):
    """The Markdown text of the record; runs is {(variant, corner): run}."""
    settings = {}
    for (name, _), r in runs.items():
        if settings.get(name) is None:
            settings[name] = r.get("settings")
    out = ["# Convergence of the transient benches", "",
           f"Generated file: written by `make convergence` ({GENERATOR} report, from the runs it keeps in "
           "build/convergence/runs). Do not edit it by hand; rerun the target. Outside CI (review finding E3).", "",
           "Each run is `signoff sim benches/convergence/convergence.toml VARIANT --corner CORNER --samples 0 "
           "--out build/convergence/sim/VARIANT.CORNER`, the drawn core extracted from its layout (C only) and the "
           "input stage from its schematic, as in the sign-off run. The variant decks are made from the committed "
           f"benches/comp.sp and benches/tran.sp by `{GENERATOR} decks` on the tree of each run (Trees, below); "
           "each states its whole setting (largest step, reltol, trtol, method, and comp's drive-step length), "
           "except BENCH_ci, the committed deck as is. The shift of a figure is the variant's value minus the "
           "committed deck's (BENCH_ci) at the same corner. s/ns is the wall-clock time of the transient analysis per simulated ns, "
           "and time points the number of points it took (ngspice's count); the runs ran up to four at once, one "
           "thread each, on a shared 8-core machine that other work also loaded, so s/ns is an upper bound that "
           "varies with the load.", "",
           "| variant | setting as run | setting stated |", "|---|---|---|"]
    for v in VARIANTS.values():
        if any(n == v.name for n, _ in runs):
            out.append(f"| {v.name} | {describe(settings[v.name]) if settings.get(v.name) else '-'} | {v.about} |")
    out.append("")
    failed = [r for r in runs.values() if r["problems"]]
    for bench in ("comp", "tran"):
        figures = TABLE_FIGURES[bench]
        head = ["variant", "corner"]
        for key, _, shifted in figures:
            head += [key, "shift"] if shifted else [key]
        head += ["time points", "s/ns", "result"]
        out += [f"## {bench}", "", "| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
        for corner in corners:
            ref = runs.get((f"{bench}_ci", corner))
            for v in VARIANTS.values():
                if v.bench != bench or (v.name, corner) not in runs:
                    continue
                r = runs[(v.name, corner)]
                cells = [v.name, corner]
                for key, decimals, shifted in figures:
                    value = r["values"].get(key)
                    base = ref["values"].get(key) if ref and not ref["problems"] else None
                    cells.append(_cell(value, decimals))
                    if shifted:
                        cells.append("-" if v.name == f"{bench}_ci" else _shift(value, base, decimals))
                cells.append("-" if r["points"] is None else str(r["points"]))
                cells.append(_cell(r["s_per_ns"], 2))
                cells.append("; ".join(r["problems"]) if r["problems"] else "ran, exit code 0")
                out.append("| " + " | ".join(cells) + " |")
        out.append("")
    out += choice_section(runs, settings, corners, root)
    trees = {}
    for r in runs.values():
        trees.setdefault(r["tree"], []).append(f"{r['bench']}@{r['corner']}")
    out += ["## Trees", "", "The commit each run was made on (and the files that differed from it):", ""]
    for tree, names in trees.items():
        out.append(f"- {tree}: {', '.join(names)}")
    out.append("")
    out += [f"{len(runs) - len(failed)} of {len(runs)} runs gave their figures."
            + (f" Failed or missing: {', '.join(r['bench'] + '@' + r['corner'] for r in failed)}." if failed else ""),
            ""]
    return "\n".join(out), failed


def report(runs_dir, out_path, planned):
    pairs = []
    for item in planned:
        name, _, corner = item.partition("@")
        if name not in VARIANTS or not corner:
            raise MeasurementError(f"{item!r} is not VARIANT@CORNER with a known variant ({', '.join(VARIANTS)})")
        pairs.append((name, corner))
    runs = {(n, c): read_variant_run(runs_dir, n, c) for n, c in pairs}
    corners = list(dict.fromkeys(c for _, c in pairs))
    text, failed = render(runs, corners)
    write_generated(out_path, text)
    for r in failed:
        print(f"error: convergence run {r['bench']}@{r['corner']}: {'; '.join(r['problems'])}", file=sys.stderr)
    print(f"{out_path}: {len(runs) - len(failed)} of {len(runs)} runs gave their figures")
    return 1 if failed else 0


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    try:
        if len(argv) == 2 and argv[0] == "decks":
            write_decks(argv[1])
            print(f"{argv[1]}: {len(VARIANTS)} variant decks ({', '.join(VARIANTS)})")
            return 0
        if len(argv) >= 6 and argv[0] == "run":
            run_all(argv[1], argv[2], argv[5:], argv[4].replace(",", " ").split(), int(argv[3]))
            return 0
        if len(argv) >= 4 and argv[0] == "report":
            return report(argv[1], argv[2], argv[3:])
    except (MeasurementError, OSError) as err:
        print(f"error: {err}", file=sys.stderr)
        return 1
    print(f"usage: {GENERATOR} decks OUT_DIR | run CONFIG RUNS_DIR JOBS 'CORNER ...' VARIANT ... | "
          "report RUNS_DIR OUT.md VARIANT@CORNER ...", file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main())
