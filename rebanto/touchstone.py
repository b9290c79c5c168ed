"""Touchstone files of the whole driver, one a corner: `python3 -m rebanto.touchstone` (run by `make touchstone`).

Reads the sp bench's run folder at each corner of CORNERS (by default those of the last `signoff run
signoff/rebanto.toml`, build/signoff/rebanto/spec/sp/CORNER; with --sim those of `signoff sim signoff/rebanto.toml
sp`, build/signoff/rebanto.sim.sp/spec/sp/CORNER) and writes doc/touchstone/rebanto_CORNER.s4p: the single-ended
S-parameters of the four ports inp, inn, outp, outn, each referred to 50 ohm, in Touchstone version 1 (`# HZ S RI
R 50`; for four ports each frequency is one line of S11 to S14 and a line for each further row of the matrix,
real and imaginary parts).

The data are the bench's sweeps of one inductor form (FORM, by default the third: shunt loss with the winding
capacitance of each part's least self-resonance), taken as simulated, without interpolation: from its log sweep
(100 points a decade, 10 MHz to 20 GHz) every tenth point outside 2.30 to 2.60 GHz, and from its linear sweep (5
MHz steps over 2.30 to 2.60 GHz) every 10 MHz step. Each file begins with comment lines (`!`) that say it is
generated, by which command, from which run and corner, the source of each block (extracted or schematic, as the
run's cells.spice states), the inductor form, the frequencies taken and the port order.

Every corner's run folder is read and checked before any file is written; a missing or garbled folder (no deck,
cells or post-step log, a post step that failed, ports of the deck in another order or impedance, a conditions line
that is not the corner's, a sweep short of its span or density, a grid point missing) raises MeasurementError and
no file is written. Each file is read back after it is built and must give the same matrices and frequencies.
"""

import argparse
import os
import re
import sys
import textwrap
import tomllib

import numpy as np

from . import MeasurementError, sparams
from .io import read_figures, read_wrdata, write_generated

CONFIG = "signoff/rebanto.toml"
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
PORTS = ("inp", "inn", "outp", "outn")
Z0 = 50.0
S_NAMES = [f"S_{i}_{j}" for i in range(1, 5) for j in range(1, 5)]
FORMS = {"series": "series loss (form 0 of cells/ind_q10.spice)",
         "shunt": "shunt loss (form 1 of cells/ind_q10.spice)",
         "winding": "shunt loss with the winding capacitance of each part's least self-resonance (form 2 of "
                    "cells/ind_q10.spice)"}
FORM = "winding"
LOG_SPAN = (10e6, 20e9)           # Hz, the bench's log sweep
LOG_PER_DECADE = 100              # its points a decade
LOG_TAKE = 10                     # points a decade taken from it
LIN_SPAN = (2.30e9, 2.60e9)       # Hz, the bench's linear sweep
LIN_TAKE_STEP = 10e6              # Hz, the step taken from it
GRID_RTOL = 1e-6                  # a grid frequency and a sweep point are one when they differ by less than this
OPTION_LINE = "# HZ S RI R 50"
COMMENT_WIDTH = 118               # comment lines are wrapped to this width
PORT_RE = re.compile(r"^\s*V\S*\s+(\S+)\s+0\s+.*\bportnum\s+(\d+)\s+z0\s+(\S+)", re.IGNORECASE)
CONDITIONS_RE = re.compile(r"^\*\s*run at (\w+), ([-+0-9.eE]+) V, ([-+0-9.eE]+) C(.*)$")


# ---------------------------------------------------------------------------------------------------------------
# the run folder

def run_folder(build_dir, corner, sim=False):
    """The sp bench's run folder at one corner: of `signoff run` or (sim) of `signoff sim`."""
    top = "rebanto.sim.sp" if sim else "rebanto"
    return os.path.join(build_dir, top, "spec", "sp", corner)


def run_command(corner, sim=False):
    if sim:
        return f"signoff sim {CONFIG} sp, corner {corner}"
    return f"signoff run {CONFIG}, bench sp, corner {corner}"


def config_corners(config=CONFIG):
    """{name: (process, vdd, temp)} of the configuration's corners, its included files first."""
    corners = {}

    def add(path):
        if not os.path.isfile(path):
            raise MeasurementError(f"{path}: missing configuration file")
        with open(path, "rb") as handle:
            try:
                data = tomllib.load(handle)
            except tomllib.TOMLDecodeError as err:
                raise MeasurementError(f"{path}: not TOML ({err})") from None
        includes = data.get("include", [])
        for inc in [includes] if isinstance(includes, str) else includes:
            add(inc)
        for corner in data.get("corner", []):
            corners[corner["name"]] = (corner["process"], float(corner["vdd"]), float(corner["temp"]))

    add(config)
    return corners


def deck_ports(run_sp):
    """{port number: (node, z0)} of the RF ports in the deck that ran."""
    ports = {}
    with open(run_sp, encoding="utf-8", errors="replace") as handle:
        for line in handle:
            m = PORT_RE.match(line)
            if m:
                number = int(m.group(2))
                if number in ports:
                    raise MeasurementError(f"{run_sp}: port {number} is given twice")
                try:
                    z0 = float(m.group(3))
                except ValueError:
                    raise MeasurementError(f"{run_sp}: port {number} has z0 {m.group(3)!r}") from None
                ports[number] = (m.group(1).lower(), z0)
    return ports


def check_deck(folder, corner, corners):
    """The conditions line of the deck that ran (its first line, as signoff writes it), checked against the corner;
    and its ports, which must be inp, inn, outp, outn in that order, each 50 ohm."""
    run_sp = os.path.join(folder, "run.sp")
    if not os.path.isfile(run_sp):
        raise MeasurementError(f"{run_sp}: missing file (the deck that ran)")
    with open(run_sp, encoding="utf-8", errors="replace") as handle:
        first = handle.readline().strip()
    m = CONDITIONS_RE.match(first)
    if not m:
        raise MeasurementError(f"{run_sp}: line 1 is {first!r}, not signoff's conditions line (* run at PROCESS, "
                               f"VDD V, TEMP C)")
    if corner not in corners:
        raise MeasurementError(f"{corner}: no corner of {CONFIG} has this name")
    process, vdd, temp = corners[corner]
    if m.group(1) != process or abs(float(m.group(2)) - vdd) > 1e-9 or abs(float(m.group(3)) - temp) > 1e-9:
        raise MeasurementError(f"{run_sp}: the run is at {m.group(1)}, {m.group(2)} V, {m.group(3)} C, but corner "
                               f"{corner} is {process}, {vdd:g} V, {temp:g} C")
    ports = deck_ports(run_sp)
    want = {k + 1: (name, Z0) for k, name in enumerate(PORTS)}
    if ports != want:
        got = ", ".join(f"{n}: {node} ({z0:g} ohm)" for n, (node, z0) in sorted(ports.items())) or "none"
        raise MeasurementError(f"{run_sp}: the deck's ports are {got}; expected "
                               + ", ".join(f"{n}: {node} ({z0:g} ohm)" for n, (node, z0) in want.items()))
    return first.lstrip("* ").removeprefix("run at ")


def cell_sources(folder):
    """[(cell, source)] from the comment lines of the run's cells.spice: signoff heads each cell with `* NAME`, or
    `* NAME, extracted by Magic` when it simulates the cell's layout."""
    path = os.path.join(folder, "cells.spice")
    if not os.path.isfile(path):
        raise MeasurementError(f"{path}: missing file (the cells that the run simulated)")
    cells = []
    with open(path, encoding="utf-8", errors="replace") as handle:
        for line in handle:
            m = re.match(r"^\*\s*(rebanto_\w+)(, extracted by Magic)?\s*$", line)
            if m:
                cells.append((m.group(1), "extracted from its layout" if m.group(2) else "schematic"))
    names = [name for name, _ in cells]
    if sorted(names) != ["rebanto_core", "rebanto_input"]:
        raise MeasurementError(f"{path}: the run's cells are {names or 'none'}; expected rebanto_core and "
                               f"rebanto_input, each once")
    return sorted(cells)


def _grid_points(f, grid, what):
    """The indices of f at each grid frequency (within GRID_RTOL); a grid point that the sweep lacks fails."""
    idx = np.searchsorted(f, grid)
    out = []
    for g, k in zip(grid, idx):
        near = [j for j in (k - 1, k) if 0 <= j < len(f)]
        j = min(near, key=lambda j: abs(f[j] - g))
        if abs(f[j] - g) > GRID_RTOL * g:
            raise MeasurementError(f"{what}: no sweep point at {g / 1e9:.9g} GHz (nearest {f[j] / 1e9:.9g} GHz)")
        out.append(j)
    return out


def log_grid():
    """10 MHz 10^(k / LOG_TAKE) up to 20 GHz."""
    n = int(np.floor(np.log10(LOG_SPAN[1] / LOG_SPAN[0]) * LOG_TAKE + 1e-9))
    return LOG_SPAN[0] * 10 ** (np.arange(n + 1) / LOG_TAKE)


def lin_grid():
    n = int(round((LIN_SPAN[1] - LIN_SPAN[0]) / LIN_TAKE_STEP))
    return LIN_SPAN[0] + LIN_TAKE_STEP * np.arange(n + 1)


def read_sweeps(folder, form=FORM):
    """(f, s): the frequencies taken and the single-ended 4x4 S matrices there, shape (n, 4, 4), ports in PORTS
    order, from the run's two sweeps of one inductor form."""
    log_name, lin_name = f"sp_{form}_log.txt", f"sp_{form}_lin.txt"
    f_log, v_log = read_wrdata(os.path.join(folder, log_name), S_NAMES, complex_vectors=True)
    sparams.require_span(f_log, *LOG_SPAN, log_name, step_ratio=10 ** (1.0 / LOG_PER_DECADE))
    sparams.require_log_density(f_log, LOG_PER_DECADE, log_name)
    f_lin, v_lin = read_wrdata(os.path.join(folder, lin_name), S_NAMES, complex_vectors=True)
    sparams.require_span(f_lin, *LIN_SPAN, lin_name)
    grid_log = log_grid()
    grid_log = grid_log[(grid_log < LIN_SPAN[0] * (1 - GRID_RTOL)) | (grid_log > LIN_SPAN[1] * (1 + GRID_RTOL))]
    k_log = _grid_points(f_log, grid_log, log_name)
    k_lin = _grid_points(f_lin, lin_grid(), lin_name)
    f = np.concatenate((f_log[k_log], f_lin[k_lin]))
    s = np.concatenate((sparams.se_matrix(v_log)[k_log], sparams.se_matrix(v_lin)[k_lin]))
    order = np.argsort(f, kind="stable")
    f, s = f[order], s[order]
    if np.any(np.diff(f) <= 0):
        raise MeasurementError(f"{folder}: two frequencies taken coincide")
    return f, s


def read_corner(build_dir, corner, corners, form=FORM, sim=False):
    """Everything a corner's file needs, read and checked: {'folder', 'conditions', 'cells', 'f', 's'}."""
    folder = run_folder(build_dir, corner, sim)
    if not os.path.isdir(folder):
        how = f"signoff sim {CONFIG} sp --corner {corner} --samples 0" if sim else f"signoff run {CONFIG}"
        raise MeasurementError(f"{folder}: no run folder; make the run first: {how}")
    conditions = check_deck(folder, corner, corners)
    cells = cell_sources(folder)
    if not os.path.isfile(os.path.join(folder, "post.log")):
        raise MeasurementError(f"{folder}/post.log: missing file (the sp post step's figures)")
    figures = read_figures(folder, ("post.log",))       # refuses a post step that printed an error
    if "gt_db" not in figures:
        raise MeasurementError(f"{folder}/post.log: no gt_db: the sp post step did not finish")
    f, s = read_sweeps(folder, form)
    return {"folder": folder, "conditions": conditions, "cells": cells, "f": f, "s": s}


# ---------------------------------------------------------------------------------------------------------------
# Touchstone version 1

def _number(x):
    return f"{x: .7e}"


def touchstone_text(f, s, comments):
    """The file: comment lines, the option line, then per frequency the 4x4 matrix row by row (a line a row, the
    first line led by the frequency), each entry as real and imaginary parts."""
    f = np.asarray(f, dtype=float)
    s = np.asarray(s, dtype=complex)
    if s.shape != (len(f), 4, 4):
        raise MeasurementError(f"touchstone: S has shape {s.shape}, expected ({len(f)}, 4, 4)")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(s.real)) and np.all(np.isfinite(s.imag))):
        raise MeasurementError("touchstone: a frequency or an S entry is not a finite number")
    if np.any(np.diff(f) <= 0) or f[0] < 0:
        raise MeasurementError("touchstone: the frequencies must rise")
    lines = []
    for comment in comments:
        lines += ["! " + part for part in textwrap.wrap(comment, COMMENT_WIDTH - 2, break_long_words=False,
                                                        break_on_hyphens=False)] or ["!"]
    lines.append(OPTION_LINE)
    for fk, sk in zip(f, s):
        for i in range(4):
            lead = f"{fk:<15.10g}" if i == 0 else " " * 15
            lines.append(lead + " " + " ".join(_number(x) for j in range(4) for x in (sk[i, j].real,
                                                                                      sk[i, j].imag)))
    return "\n".join(lines)


def read_touchstone(text, what="touchstone"):
    """(f, s, comments) of a four-port Touchstone version 1 file in the form written here (`# HZ S RI R 50`)."""
    comments, numbers, option = [], [], None
    for n, raw in enumerate(text.splitlines(), start=1):
        line, _, comment = raw.partition("!")
        if raw.lstrip().startswith("!"):
            comments.append(comment.strip())
        if not line.strip():
            continue
        if line.lstrip().startswith("#"):
            if option is not None:
                raise MeasurementError(f"{what}: line {n}: a second option line")
            option = " ".join(line.split()).upper()
            continue
        if option is None:
            raise MeasurementError(f"{what}: line {n}: data before the option line")
        for token in line.split():
            try:
                numbers.append(float(token))
            except ValueError:
                raise MeasurementError(f"{what}: line {n}: {token!r} is not a number") from None
    if option != OPTION_LINE:
        raise MeasurementError(f"{what}: option line {option!r}, expected {OPTION_LINE!r}")
    per = 1 + 2 * 16
    if not numbers or len(numbers) % per:
        raise MeasurementError(f"{what}: {len(numbers)} numbers, not a whole number of {per} a frequency")
    data = np.array(numbers).reshape(-1, per)
    f = data[:, 0]
    s = (data[:, 1::2] + 1j * data[:, 2::2]).reshape(-1, 4, 4)
    return f, s, comments


def header(corner, info, form, command):
    cells = "; ".join(f"{name} {source}" for name, source in info["cells"])
    f = info["f"]
    n_lin = len(lin_grid())
    return [
        f"Rebanto, 2.45 GHz differential PA driver on SKY130: S-parameters of the whole driver, corner {corner}.",
        f"Generated by {command} (python3 -m rebanto.touchstone); do not edit.",
        f"Run: {run_command(corner, info['sim'])} (run folder {info['folder']}).",
        f"Conditions of the run: {info['conditions']}.",
        f"Source: {cells}. Inductors off the core: lumped, Q 10 at 2.45 GHz.",
        f"Inductor form: {FORMS[form]}; the datasheet's figures take the worst of the three forms.",
        "Fixture as in the sp bench: 1 nH (Q 10) supply line from the corner's supply, 0.15 nH ground return, 100 uA"
        " into iref.",
        f"Frequencies: {len(f)} points, {f[0] / 1e6:.6g} MHz to {f[-1] / 1e9:.6g} GHz, as simulated (none"
        f" interpolated): {LOG_TAKE} a decade from the bench's log sweep ({LOG_PER_DECADE} a decade) outside"
        f" {LIN_SPAN[0] / 1e9:.2f} to {LIN_SPAN[1] / 1e9:.2f} GHz, and {n_lin} points {LIN_SPAN[0] / 1e9:.2f} to"
        f" {LIN_SPAN[1] / 1e9:.2f} GHz in {LIN_TAKE_STEP / 1e6:g} MHz steps from its linear sweep.",
        "Ports, each single-ended to ground and referred to 50 ohm: 1 inp, 2 inn, 3 outp, 4 outn. Differential"
        " input (1, 2) and output (3, 4): 100 ohm; common mode 25 ohm.",
        "Data: per frequency, row i of S on line i (S_i1 to S_i4, real and imaginary part each).",
    ]


def build(build_dir, out_dir, form=FORM, sim=False, corners=CORNERS, command="make touchstone"):
    """{path: text} of every corner's file, all read and checked first; nothing is written here."""
    if form not in FORMS:
        raise MeasurementError(f"inductor form {form!r} is none of {', '.join(FORMS)}")
    known = config_corners()
    files = {}
    for corner in corners:
        info = read_corner(build_dir, corner, known, form, sim)
        info["sim"] = sim
        text = touchstone_text(info["f"], info["s"], header(corner, info, form, command))
        path = os.path.join(out_dir, f"rebanto_{corner}.s4p")
        f_back, s_back, _ = read_touchstone(text, path)
        if not (np.allclose(f_back, info["f"], rtol=1e-9, atol=0)
                and np.allclose(s_back, info["s"], rtol=0, atol=1e-7 * max(1.0, float(np.max(np.abs(info["s"])))))):
            raise MeasurementError(f"{path}: the text built does not read back as the run's matrices")
        files[path] = text
    return files


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rebanto.touchstone", description=__doc__.splitlines()[0])
    parser.add_argument("--build", default="build/signoff", help="where the sign-off runs are (build/signoff)")
    parser.add_argument("--out", default="doc/touchstone", help="the folder of the files (doc/touchstone)")
    parser.add_argument("--form", default=FORM, help=f"the inductor form ({', '.join(FORMS)}; default {FORM})")
    parser.add_argument("--sim", action="store_true",
                        help=f"read the folders of `signoff sim {CONFIG} sp` instead of the sign-off run's")
    args = parser.parse_args(sys.argv[1:] if argv is None else argv)
    command = "make touchstone" + (" TOUCHSTONE_FROM=sim" if args.sim else "")
    try:
        files = build(args.build, args.out, args.form, args.sim, command=command)
        os.makedirs(args.out, exist_ok=True)
        for path, text in files.items():
            write_generated(path, text)
    except MeasurementError as err:
        print(f"error: {err}", file=sys.stderr)
        return 1
    for path in files:
        print(f"wrote {path} ({os.path.getsize(path)} bytes)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
