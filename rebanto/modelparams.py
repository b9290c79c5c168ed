"""The behavioural model's parameter file: one corner's law, taken by both variants (model/rebanto_model.sv, the
passband model, and model/rebanto_env.sv, the complex-envelope model).

The law is y = M(s) G(|u|) u on the 100 ohm differential fixture (u the source EMF, y the voltage across the load,
volts): G the fast complex gain, a table of the describing function on A_k = k A_MAX_V / (G_N - 1); M the slow
gain factor of s, the available power A^2 / 800 W through a low-pass of time constant TAU_S; then a band-pass of
centre F0_HZ and quality Q, unity magnitude at the carrier FC_HZ, and a delay DELAY_S. The model files state the
equations in full.

The file is a SystemVerilog parameter override list, one `.NAME(value),` a line (the last without the comma), under
a header of `//` comments that says it is generated and by which command:

    rebanto_model #(`include "rebanto_tt.svh") u_driver (.vs(vs), .vo(vo));

Tables are written as index-keyed assignment patterns, '{0: g0, 1: g1, ..., default: -1.0e300}: the models hold
them in arrays of fixed size G_N_MAX (Verilator 5.046 sizes an array parameter by the default of the parameter that
sizes it, not by its override, so an array of G_N entries cannot be overridden), and -1.0e300 marks an entry as
unset.

PARAMS holds each entry's unit and physical range, the same ranges that the models check at elaboration.
"""

import math
import os
import re
from dataclasses import dataclass

import numpy as np

from . import MeasurementError

UNSET = -1.0e300          # the models' mark of a parameter or table entry left unset
G_N_MAX = 64              # the tables' fixed size in the models
FINITE = 1.0e300          # a value whose magnitude reaches this is taken as not finite (SV has no isfinite)
M_DB_MAX = 20.0           # |M| of the slow factor within +-20 dB over 0 <= s <= S_MAX_W
M_RAD_MAX = math.pi       # arg M within +-pi over 0 <= s <= S_MAX_W


@dataclass(frozen=True)
class Param:
    unit: str
    lo: float             # the physical range, lo to hi; lo excluded where lo_open
    hi: float
    lo_open: bool = False
    kind: str = "real"    # real, int, or table (G_N values)
    about: str = ""


PARAMS = {
    "FC_HZ": Param("Hz", 1e9, 10e9, about="the carrier at which the law was measured"),
    "F0_HZ": Param("Hz", 1e9, 10e9, about="band-pass centre"),
    "Q": Param("1", 0.3, 100.0, about="band-pass quality factor"),
    "DELAY_S": Param("s", 0.0, 20e-9, about="pure delay"),
    "A_MAX_V": Param("V", 0.0, 20.0, lo_open=True, about="valid range of the envelope amplitude (EMF, V peak)"),
    "G_N": Param("1", 4, G_N_MAX, kind="int", about="points of the fast-gain table"),
    "G_GAIN_VV": Param("V/V", 0.0, 1000.0, lo_open=True, kind="table",
                       about="|G(A_k)|: fundamental of y over fundamental of u"),
    "G_PHASE_RAD": Param("rad", -math.pi, math.pi, kind="table", about="arg G(A_k), relative to small signal"),
    "TAU_S": Param("s", 1e-10, 1e-5, about="time constant of the slow low-pass"),
    "M_DB_PER_W": Param("dB/W", -FINITE, FINITE, about="slow gain, first order in s"),
    "M_DB_PER_W2": Param("dB/W^2", -FINITE, FINITE, about="slow gain, second order in s"),
    "M_RAD_PER_W": Param("rad/W", -FINITE, FINITE, about="slow phase, first order in s"),
    "M_RAD_PER_W2": Param("rad/W^2", -FINITE, FINITE, about="slow phase, second order in s"),
    "S_MAX_W": Param("W", 0.0, 1.0, lo_open=True, about="valid range of s"),
}

# How each unit is to be written, said when a value falls outside its range (a unit slip is the likely cause).
UNIT_HINT = {
    "Hz": "give frequencies in hertz (2.45 GHz is 2.45e9)",
    "s": "give times in seconds (40 ps is 40e-12)",
    "V": "give amplitudes in volts, peak EMF",
    "W": "give powers in watts (-10 dBm is 1e-4)",
    "V/V": "give gains as voltage ratios, not in dB",
    "rad": "give phases in radians",
    "1": "a plain number",
}

# Tolerance of compare() per parameter, (relative, absolute): a difference within max(relative * |value|, absolute)
# is within tolerance. The absolute floors of the slow factor's coefficients are 0.01 dB or 0.01 rad at
# s = 1e-4 W (-10 dBm available, the top of the driver's drive).
TOLERANCE = {
    "FC_HZ": (1e-9, 0.0),
    "F0_HZ": (1e-3, 0.0),
    "Q": (1e-2, 0.0),
    "DELAY_S": (0.0, 1e-12),
    "A_MAX_V": (5e-3, 0.0),
    "G_N": (0.0, 0.0),
    "G_GAIN_VV": (5e-3, 0.0),
    "G_PHASE_RAD": (0.0, 0.01),
    "TAU_S": (0.05, 0.0),
    "M_DB_PER_W": (0.05, 0.01 / 1e-4),
    "M_DB_PER_W2": (0.05, 0.01 / 1e-4 ** 2),
    "M_RAD_PER_W": (0.05, 0.01 / 1e-4),
    "M_RAD_PER_W2": (0.05, 0.01 / 1e-4 ** 2),
    "S_MAX_W": (5e-3, 0.0),
}


def _range_text(name, p):
    span = f"above {p.lo:g}, up to {p.hi:g}" if p.lo_open else f"from {p.lo:g} to {p.hi:g}"
    return f"{name} must lie {span} {p.unit}: {UNIT_HINT[p.unit]}"


def _check_value(name, value, p, where):
    if isinstance(value, bool) or not isinstance(value, (int, float, np.integer, np.floating)):
        raise MeasurementError(f"{where}{name} = {value!r} is not a number")
    v = float(value)
    if not abs(v) < FINITE:
        raise MeasurementError(f"{where}{name} = {value!r} is not a finite number")
    if (v <= p.lo if p.lo_open else v < p.lo) or v > p.hi:
        raise MeasurementError(f"{where}{name} = {v!r} {p.unit} is out of range: {_range_text(name.split('[')[0], p)}")


def _extreme(c1, c2, s_max):
    """max |c1 s + c2 s^2| over 0 <= s <= s_max (at s_max or at the parabola's vertex)."""
    cands = [s_max]
    if c2 != 0.0 and 0.0 < -c1 / (2.0 * c2) < s_max:
        cands.append(-c1 / (2.0 * c2))
    return max(abs(c1 * s + c2 * s * s) for s in cands)


def check_params(params, where=""):
    """Every entry of PARAMS present, nothing else, each a finite number in its physical range, and the table a
    describing function: G_N entries each, A_k G_GAIN_VV[k] rising with k, G_PHASE_RAD[0] = 0; the slow factor
    within +-20 dB and +-pi rad over 0 <= s <= S_MAX_W. Raises MeasurementError naming the entry."""
    missing = [n for n in PARAMS if n not in params]
    unknown = [n for n in params if n not in PARAMS]
    if missing:
        raise MeasurementError(f"{where}missing entry {', '.join(missing)}")
    if unknown:
        raise MeasurementError(f"{where}unknown entry {', '.join(unknown)}")
    for name, p in PARAMS.items():
        value = params[name]
        if p.kind == "table":
            continue
        _check_value(name, value, p, where)
        if p.kind == "int" and float(value) != int(value):
            raise MeasurementError(f"{where}{name} = {value!r} is not a whole number")
    n = int(params["G_N"])
    for name in ("G_GAIN_VV", "G_PHASE_RAD"):
        table = params[name]
        if isinstance(table, (str, bytes)) or not hasattr(table, "__len__"):
            raise MeasurementError(f"{where}{name} is not a list of numbers")
        if len(table) != n:
            raise MeasurementError(f"{where}{name} has {len(table)} entries, G_N = {n}")
        for k, value in enumerate(table):
            _check_value(f"{name}[{k}]", value, PARAMS[name], where)
    if float(params["G_PHASE_RAD"][0]) != 0.0:
        raise MeasurementError(f"{where}G_PHASE_RAD[0] = {params['G_PHASE_RAD'][0]!r}, must be 0 (phase relative to "
                               f"small signal)")
    gain = [float(g) for g in params["G_GAIN_VV"]]
    for k in range(1, n):
        if not k * gain[k] > (k - 1) * gain[k - 1]:
            raise MeasurementError(f"{where}G_GAIN_VV is no monotone describing function: A_k G_GAIN_VV[k] falls "
                                   f"from k = {k - 1} to {k} ({(k - 1) * gain[k - 1]:.6g} to {k * gain[k]:.6g}, in "
                                   f"units of A_MAX_V / (G_N - 1))")
    s_max = float(params["S_MAX_W"])
    m_db = _extreme(float(params["M_DB_PER_W"]), float(params["M_DB_PER_W2"]), s_max)
    m_rad = _extreme(float(params["M_RAD_PER_W"]), float(params["M_RAD_PER_W2"]), s_max)
    if m_db > M_DB_MAX:
        raise MeasurementError(f"{where}the slow gain M_DB_PER_W s + M_DB_PER_W2 s^2 reaches {m_db:.4g} dB within "
                               f"0 <= s <= S_MAX_W, more than {M_DB_MAX:g} dB: give the coefficients in dB per watt")
    if m_rad > M_RAD_MAX:
        raise MeasurementError(f"{where}the slow phase M_RAD_PER_W s + M_RAD_PER_W2 s^2 reaches {m_rad:.4g} rad "
                               f"within 0 <= s <= S_MAX_W, more than pi: give the coefficients in rad per watt")
    return params


def _format(name, value):
    p = PARAMS[name]
    if p.kind == "int":
        return str(int(value))
    if p.kind == "table":
        items = ", ".join(f"{k}: {float(v)!r}" for k, v in enumerate(value))
        return "'{" + items + f", default: {UNSET!r}" + "}"
    return repr(float(value))


def write_params(path, params, header_lines):
    """Write the parameter file of one corner: a header of `//` comments (a first line that says the file is
    generated, then header_lines, which must name the command that made it), then one `.NAME(value),` a line in
    the order of PARAMS, the last without the comma. params is checked first (check_params)."""
    header_lines = list(header_lines)
    if not header_lines or not any(line.strip() for line in header_lines):
        raise MeasurementError(f"{os.path.basename(str(path))}: no header lines: say which command generated it")
    check_params(params, f"{os.path.basename(str(path))}: ")
    lines = ["// Generated file, do not edit: the behavioural model's parameters (rebanto.modelparams), the",
             "// override list of rebanto_model and rebanto_env: rebanto_model #(`include \"THIS_FILE\") u (...);"]
    lines += ["// " + line if line.strip() else "//" for line in header_lines]
    names = list(PARAMS)
    for k, name in enumerate(names):
        lines.append(f".{name}({_format(name, params[name])})" + ("," if k < len(names) - 1 else ""))
    with open(path, "w", encoding="ascii") as handle:
        handle.write("\n".join(lines) + "\n")
    return path


_NUMBER = r"-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"      # a SystemVerilog real literal, with an optional minus
_ENTRY = re.compile(r"^\.([A-Za-z_][A-Za-z0-9_]*)\((.*)\)(,?)$")


def _parse_number(text, what):
    text = text.strip()
    if not re.fullmatch(_NUMBER, text):
        raise MeasurementError(f"{what}: {text!r} is not a number")
    return float(text)


def _parse_table(text, what):
    m = re.fullmatch(r"'\{(.*)\}", text.strip())
    if not m:
        raise MeasurementError(f"{what}: {text!r} is not a table '{{0: v0, 1: v1, ..., default: {UNSET!r}}}")
    items = [item.strip() for item in m.group(1).split(",")]
    values = []
    for k, item in enumerate(items):
        key, sep, value = item.partition(":")
        if not sep:
            raise MeasurementError(f"{what}: entry {item!r} is not 'index: value'")
        key = key.strip()
        if k == len(items) - 1:
            if key != "default" or _parse_number(value, what) != UNSET:
                raise MeasurementError(f"{what}: the table must end with 'default: {UNSET!r}'")
            continue
        if key != str(k):
            raise MeasurementError(f"{what}: entry {k} is keyed {key!r}, expected {k}")
        values.append(_parse_number(value, f"{what}[{k}]"))
    return values


def read_params(path):
    """The parameters of a file written by write_params, as a dict (G_N an int, the tables lists of floats).
    Fails on a missing file, a line that is not a comment or an entry, a missing, duplicated, unknown or non-numeric
    entry, a misplaced comma, and a value outside its physical range (check_params)."""
    label = os.path.basename(str(path))
    if not os.path.isfile(path):
        raise MeasurementError(f"{label}: missing file ({path})")
    with open(path, encoding="ascii", errors="replace") as handle:
        lines = handle.read().splitlines()
    params, where, commas = {}, {}, []
    for number, raw in enumerate(lines, start=1):
        line = raw.strip()
        if not line or line.startswith("//"):
            continue
        m = _ENTRY.match(line)
        if not m:
            raise MeasurementError(f"{label}: line {number} is not an entry .NAME(value): {line!r}")
        name, value, comma = m.groups()
        if name not in PARAMS:
            raise MeasurementError(f"{label}: line {number}: unknown entry {name}")
        if name in params:
            raise MeasurementError(f"{label}: line {number}: {name} given twice (first on line {where[name]})")
        what = f"{label}: line {number}: {name}"
        if PARAMS[name].kind == "table":
            params[name] = _parse_table(value, what)
        else:
            params[name] = _parse_number(value, what)
            if PARAMS[name].kind == "int":
                if params[name] != int(params[name]):
                    raise MeasurementError(f"{what} = {value} is not a whole number")
                params[name] = int(params[name])
        where[name] = number
        commas.append((number, comma))
    if not params:
        raise MeasurementError(f"{label}: no entries")
    for k, (number, comma) in enumerate(commas):
        last = k == len(commas) - 1
        if last and comma:
            raise MeasurementError(f"{label}: line {number}: the last entry must not end with a comma")
        if not last and not comma:
            raise MeasurementError(f"{label}: line {number}: the entry must end with a comma")
    return check_params(params, f"{label}: ")


def compare(a, b, tol=None):
    """(name, ratio): the entry of two parameter sets that differs most, measured against its tolerance
    (TOLERANCE unless tol is given: {name: (relative, absolute)}), ratio = |a - b| / max(relative max(|a|, |b|),
    absolute); within tolerance when ratio <= 1. Table entries are named NAME[k]; a different G_N gives ratio inf.
    Symmetric in a and b."""
    tol = TOLERANCE if tol is None else tol
    for label, params in (("first", a), ("second", b)):
        missing = [n for n in PARAMS if n not in params]
        if missing:
            raise MeasurementError(f"compare: the {label} set lacks {', '.join(missing)}")
    missing = [n for n in PARAMS if n not in tol]
    if missing:
        raise MeasurementError(f"compare: no tolerance for {', '.join(missing)}")
    if int(a["G_N"]) != int(b["G_N"]) or len(a["G_GAIN_VV"]) != len(b["G_GAIN_VV"]) \
            or len(a["G_PHASE_RAD"]) != len(b["G_PHASE_RAD"]):
        return ("G_N", math.inf)
    worst = (None, -1.0)

    def ratio(x, y, name):
        rel, absolute = tol[name]
        x, y = float(x), float(y)
        if not (math.isfinite(x) and math.isfinite(y)):
            raise MeasurementError(f"compare: {name} is not finite ({x!r}, {y!r})")
        diff = abs(x - y)
        limit = max(rel * max(abs(x), abs(y)), absolute)
        if diff == 0.0:
            return 0.0
        return math.inf if limit == 0.0 else diff / limit

    for name, p in PARAMS.items():
        if p.kind == "table":
            pairs = [(f"{name}[{k}]", x, y) for k, (x, y) in enumerate(zip(a[name], b[name]))]
        else:
            pairs = [(name, a[name], b[name])]
        for label, x, y in pairs:
            r = ratio(x, y, name)
            if r > worst[1]:
                worst = (label, r)
    return worst


def from_odd_law(fitted, fc_hz, g_n=16):
    """A parameter set of this law from the plusargs of the odd-law fit (rebanto.fit.model_params: a1, a3, a5,
    umax, f0, q, tau), which stand for y = a1 u + a3 u^3 + a5 u^5 behind a band-pass of unity gain at f0.

    The fit divides the law by that band-pass's |H| at the tone, h = 1 / sqrt(1 + q^2 (fc/f0 - f0/fc)^2); this
    law's band has unity magnitude at FC_HZ, so the table takes the describing function back at its transient
    value: G(A) = h (a1 + (3/4) a3 A^2 + (5/8) a5 A^4), on G_N points up to A_MAX_V, the largest drive fitted (umax)
    or the first amplitude where A G(A) stops rising, whichever is smaller. No AM-PM and no slow factor (M = 1):
    TAU_S then has no effect and takes the least value of its range; S_MAX_W = A_MAX_V^2 / 800.
    """
    need = ("a1", "a3", "a5", "umax", "f0", "q", "tau")
    missing = [k for k in need if k not in fitted]
    if missing:
        raise MeasurementError(f"odd-law parameters: missing {', '.join(missing)}")
    a1, a3, a5, umax, f0, q, tau = (float(fitted[k]) for k in need)
    h = 1.0 / math.sqrt(1.0 + q * q * (fc_hz / f0 - f0 / fc_hz) ** 2)
    # d(A G)/dA = a1 + (9/4) a3 A^2 + (25/8) a5 A^4: its smallest positive root in x = A^2, less a part in a
    # million, so that A G still rises into the last point
    roots = [r.real for r in np.roots([25.0 / 8.0 * a5, 9.0 / 4.0 * a3, a1]) if abs(r.imag) < 1e-12 and r.real > 0]
    a_max = min([umax] + [math.sqrt(x) * (1.0 - 1e-6) for x in roots])
    grid = a_max * np.arange(g_n) / (g_n - 1)
    gain = h * (a1 + 0.75 * a3 * grid ** 2 + 0.625 * a5 * grid ** 4)
    return {
        "FC_HZ": float(fc_hz), "F0_HZ": f0, "Q": q, "DELAY_S": tau, "A_MAX_V": float(a_max), "G_N": int(g_n),
        "G_GAIN_VV": [float(g) for g in gain], "G_PHASE_RAD": [0.0] * g_n,
        "TAU_S": PARAMS["TAU_S"].lo, "M_DB_PER_W": 0.0, "M_DB_PER_W2": 0.0, "M_RAD_PER_W": 0.0, "M_RAD_PER_W2": 0.0,
        "S_MAX_W": float(a_max) ** 2 / 800.0,
    }
