"""Reading the data files that the bench decks write with ngspice `wrdata`, and the figures that a run printed.

`wrdata FILE v1 v2 ...` writes one row per point; for each vector in turn the row holds the vector's scale
(frequency or time) and then its value: one column for a real vector, two (real, imaginary) for a complex one.
So a file of n complex vectors has 3 n columns and a file of n real vectors 2 n. With `set wr_vecnames` ngspice
first writes a header line of names; it is accepted and its names are checked.

Every check raises MeasurementError naming the file, and the line and column where there is one (columns count
from 1): a missing or empty file, a wrong column count, a token that is not a number, a NaN or infinity, a
repeated scale column that disagrees with the first, a scale that does not increase.
"""

import math
import os
import re

import numpy as np

from . import MeasurementError


def _layout(names, complex_vectors):
    """Column titles of a wrdata file: for each vector its scale, then its value column(s)."""
    titles = []
    for name in names:
        titles.append(f"scale of {name}")
        if complex_vectors:
            titles += [f"Re {name}", f"Im {name}"]
        else:
            titles.append(name)
    return titles


def _is_number(token):
    try:
        float(token)
    except ValueError:
        return False
    return True


def read_wrdata(path, names, complex_vectors=False, increasing=True, check_names=True):
    """Read a wrdata file of the given vectors, all real or all complex.

    Returns (scale, vectors): the scale as a float array and a dict name -> array (complex for complex files).
    With increasing=True the scale must rise strictly from row to row (a frequency sweep or a transient).
    With check_names=True the names of a header line (`set wr_vecnames`) must be the expected ones.
    """
    label = os.path.basename(str(path))
    if not os.path.isfile(path):
        raise MeasurementError(f"{label}: missing file ({path})")
    with open(path, encoding="ascii", errors="replace") as handle:
        rows = [line.split() for line in handle if line.strip()]

    titles = _layout(names, complex_vectors)
    width = len(titles)
    stride = 3 if complex_vectors else 2

    first_line = 1
    if rows and not _is_number(rows[0][0]):
        header, rows, first_line = rows[0], rows[1:], 2
        expected = []
        for name in names:
            expected += ["*"] + [name] * (stride - 1)
        if len(header) != width:
            raise MeasurementError(
                f"{label}: header line has {len(header)} names, expected {width} "
                f"({len(names)} {'complex' if complex_vectors else 'real'} vectors)")
        for col, (got, want) in enumerate(zip(header, expected), start=1):
            if check_names and want != "*" and got.lower() != want.lower():
                raise MeasurementError(f"{label}: column {col} is named {got!r}, expected {want!r}")
    if not rows:
        raise MeasurementError(f"{label}: no data rows")

    for line_no, row in enumerate(rows, start=first_line):
        if len(row) != width:
            raise MeasurementError(
                f"{label}: line {line_no} has {len(row)} columns, expected {width} "
                f"({len(names)} {'complex' if complex_vectors else 'real'} vectors: {', '.join(names)})")

    try:
        data = np.array(rows, dtype=float)
    except ValueError:
        for line_no, row in enumerate(rows, start=first_line):
            for col, token in enumerate(row, start=1):
                if not _is_number(token):
                    raise MeasurementError(
                        f"{label}: line {line_no}, column {col} ({titles[col - 1]}): {token!r} is not a number")
        raise

    bad = ~np.isfinite(data)
    if bad.any():
        line_idx, col_idx = np.argwhere(bad)[0]
        raise MeasurementError(
            f"{label}: line {line_idx + first_line}, column {col_idx + 1} ({titles[col_idx]}): "
            f"{float(data[line_idx, col_idx])!r} is not a finite number")

    scale = data[:, 0]
    for k in range(1, len(names)):
        col_idx = k * stride
        repeated = data[:, col_idx]
        mismatch = ~np.isclose(repeated, scale, rtol=1e-9, atol=0.0)
        if mismatch.any():
            line_idx = int(np.argmax(mismatch))
            raise MeasurementError(
                f"{label}: line {line_idx + first_line}, column {col_idx + 1} (scale of {names[k]}) is "
                f"{float(repeated[line_idx])!r}, but column 1 (scale of {names[0]}) is {float(scale[line_idx])!r}")

    if increasing and len(scale) > 1:
        steps = np.diff(scale)
        if (steps <= 0).any():
            line_idx = int(np.argmax(steps <= 0)) + 1
            raise MeasurementError(
                f"{label}: line {line_idx + first_line}, column 1 (scale): {float(scale[line_idx])!r} does not "
                f"increase from the line before ({float(scale[line_idx - 1])!r})")

    vectors = {}
    for k, name in enumerate(names):
        col_idx = k * stride + 1
        if complex_vectors:
            vectors[name] = data[:, col_idx] + 1j * data[:, col_idx + 1]
        else:
            vectors[name] = data[:, col_idx]
    return scale, vectors


def read_schedule(path, names):
    """Read a schedule: one real vector written with wrdata, its values in the order of `names`.

    The file must hold exactly len(names) rows. ngspice writes as many rows as the current plot's scale is long,
    so a short vector written in a transient plot comes out followed by rows of unset memory; that is refused
    here rather than read.
    """
    label = os.path.basename(str(path))
    _, vectors = read_wrdata(path, ["schedule"], complex_vectors=False, increasing=False, check_names=False)
    values = vectors["schedule"]
    if len(values) != len(names):
        raise MeasurementError(
            f"{label}: {len(values)} rows, expected {len(names)} ({', '.join(names)}); write the schedule vector "
            f"in a plot of its own (setplot new) so that no scale longer than the vector pads it")
    return dict(zip(names, (float(v) for v in values)))


# ---------------------------------------------------------------------------------------------------------------
# figures that a run printed: signoff keeps a bench's run at a corner in a folder holding the deck's output
# (run.log), its post step's (post.log), or a command bench's (command.log); each `name = number` line is a figure

FIGURE_LOGS = ("run.log", "post.log", "command.log")
FIGURE_RE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)(?:\s.*)?$")
ERROR_RE = re.compile(r"^\s*(error:|Error\b)")


def read_figures(folder, logs=FIGURE_LOGS):
    """{name: value} of every `name = number` line in the run folder's logs (those of `logs` that are there);
    refuses a missing folder or log, an error line, and a name printed with two different values."""
    if not os.path.isdir(folder):
        raise MeasurementError(f"{folder}: no run folder (run the bench first)")
    present = [name for name in logs if os.path.isfile(os.path.join(folder, name))]
    if not present:
        raise MeasurementError(f"{folder}: none of {', '.join(logs)} is there")
    found = {}
    for log in present:
        path = os.path.join(folder, log)
        with open(path, errors="replace") as handle:
            for line_no, line in enumerate(handle, start=1):
                if ERROR_RE.match(line):
                    raise MeasurementError(f"{path}: line {line_no}: {line.strip()}")
                m = FIGURE_RE.match(line)
                if not m:
                    continue
                try:
                    value = float(m.group(2))
                except ValueError:
                    if log == "run.log":
                        continue        # ngspice's own lines, such as `temp = 27.0C`, are no figures
                    raise MeasurementError(f"{path}: line {line_no}: {m.group(2)!r} is not a number") from None
                name = m.group(1).lower()
                if name in found and found[name][0] != value:
                    raise MeasurementError(f"{path}: line {line_no}: {name} printed again as {value!r}, first "
                                           f"{found[name][0]!r} ({found[name][1]})")
                found.setdefault(name, (value, f"{log}, line {line_no}"))
    return {name: value for name, (value, _) in found.items()}


def need(figures, name, folder):
    """figures[name], refused when it was not printed or is not finite."""
    if name not in figures:
        raise MeasurementError(f"{folder}: no figure {name} was printed")
    value = figures[name]
    if not math.isfinite(value):
        raise MeasurementError(f"{folder}: {name} is {value!r}, not a finite number")
    return value


def write_generated(path, text):
    """Write a generated document whole: to a temporary file beside it, then moved into place, so that a failed
    run leaves the last good copy."""
    tmp = path + ".tmp"
    with open(tmp, "w") as handle:
        handle.write(text + "\n")
    os.replace(tmp, path)
