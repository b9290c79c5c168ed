"""The behavioural model (model/rebanto_model.sv) under Verilator: build, run, single-tone gain and two-tone OIP3.

Powers are those of the 100 ohm differential fixture (rebanto.tone): a tone of peak EMF |Vs| is available as
|Vs|^2 / 800 W, a tone of peak |Vo| across the load delivers |Vo|^2 / 200 W, so GT = 4 |Vo / Vs|^2.

The harness writes one line "t vs vo" a step (DT = 1 ps). Amplitudes come from a single-bin DFT over N uniform
samples that hold a whole number of cycles of every frequency asked for,

    X(f) = (2 / N) sum_n x[n] exp(-j 2 pi f (t_n - t_0)),

exact for a sum of such tones (no leakage between them). The window is 200 ns, so every frequency must be a
multiple of 5 MHz (2.45 GHz: 490 cycles; 2.445 and 2.455 GHz and all their products m f1 + n f2 likewise).
"""

import math
import os
import pathlib
import shutil
import subprocess

import numpy as np

from . import MeasurementError
from .tone import available_power_w, dbm, output_power_w
from .twotone import TwoTone

MODEL_DIR = pathlib.Path(__file__).resolve().parent.parent / "model"
SOURCES = ("rebanto_model.sv", "rebanto_tb.sv")
PARAMS = ("a1", "a3", "a5", "umax", "f0", "q", "tau")
DT = 1e-12              # s, the model's step (rebanto_model.sv parameter DT)
WINDOW = 200e-9         # s, the measuring window: 200 000 steps, whole cycles of any multiple of 5 MHz
SETTLE_MIN = 20e-9      # s, the shortest settle before the window
SETTLE_TIME_CONSTANTS = 30   # the band-pass envelope decays as exp(-t w0 / 2q): 30 time constants leave e^-30
TAIL_LINES = 15


def _tail(text):
    return "\n".join(text.strip().splitlines()[-TAIL_LINES:])


def build(out_dir):
    """Verilate and compile the model and its harness into out_dir/obj; returns the executable's path."""
    if shutil.which("verilator") is None:
        raise MeasurementError("model build: verilator is not on PATH")
    obj = pathlib.Path(out_dir) / "obj"
    obj.mkdir(parents=True, exist_ok=True)
    cmd = ["verilator", "--binary", "--timing", "-j", "1", "--top-module", "rebanto_tb", "--Mdir", str(obj),
           "-o", "rebanto_tb"] + [str(MODEL_DIR / s) for s in SOURCES]
    proc = subprocess.run(cmd, capture_output=True, text=True)
    exe = obj / "rebanto_tb"
    if proc.returncode != 0 or not exe.is_file():
        raise MeasurementError(f"model build: verilator exited {proc.returncode}:\n{_tail(proc.stderr or proc.stdout)}")
    return exe


def read_record(path):
    """(t, vs, vo) of a harness output file; every line three finite numbers, t rising by DT from line to line."""
    label = os.path.basename(str(path))
    if not os.path.isfile(path):
        raise MeasurementError(f"{label}: missing file ({path})")
    with open(path, encoding="ascii", errors="replace") as handle:
        lines = handle.read().splitlines()
    if not lines:
        raise MeasurementError(f"{label}: empty file")
    rows = []
    for k, line in enumerate(lines, start=1):
        fields = line.split()
        if len(fields) != 3:
            raise MeasurementError(f"{label}: line {k} has {len(fields)} columns, expected 3 (t vs vo)")
        try:
            rows.append([float(x) for x in fields])
        except ValueError:
            raise MeasurementError(f"{label}: line {k} holds a token that is not a number: {line.strip()!r}")
    data = np.array(rows)
    bad = ~np.isfinite(data)
    if bad.any():
        k, c = np.argwhere(bad)[0]
        raise MeasurementError(f"{label}: line {k + 1}, column {c + 1} ({('t', 'vs', 'vo')[c]}) is not finite")
    steps = np.diff(data[:, 0])
    if len(steps) and np.max(np.abs(steps - DT)) > 1e-6 * DT:
        k = int(np.argmax(np.abs(steps - DT)))
        raise MeasurementError(f"{label}: t steps by {steps[k]:.6g} s at line {k + 2}, expected {DT:g} s")
    return data[:, 0], data[:, 1], data[:, 2]


def run(exe, params, tones, t_start, t_stop, out_file):
    """Run the harness: params {a1 a3 a5 umax f0 q tau}, tones [(peak EMF V, f Hz)] (one or two); returns (t, vs, vo)."""
    missing = [p for p in PARAMS if p not in params]
    if missing:
        raise MeasurementError(f"model run: missing parameter(s) {', '.join(missing)}")
    values = {p: float(params[p]) for p in PARAMS}
    if not all(math.isfinite(v) for v in values.values()):
        raise MeasurementError(f"model run: parameters not finite: {values}")
    if not 1 <= len(tones) <= 2:
        raise MeasurementError(f"model run: {len(tones)} tones, expected one or two")
    (amp1, f1), (amp2, f2) = tones[0], (tones[1] if len(tones) == 2 else (0.0, tones[0][1]))
    args = [f"+{p}={v!r}" for p, v in values.items()]
    args += [f"+amp1={float(amp1)!r}", f"+f1={float(f1)!r}", f"+amp2={float(amp2)!r}", f"+f2={float(f2)!r}",
             f"+tstart={float(t_start)!r}", f"+tstop={float(t_stop)!r}", f"+out={out_file}"]
    if os.path.exists(out_file):
        os.remove(out_file)
    proc = subprocess.run([str(exe)] + args, capture_output=True, text=True)
    if proc.returncode != 0:
        raise MeasurementError(f"model run: {exe} exited {proc.returncode}:\n{_tail(proc.stderr + proc.stdout)}")
    return read_record(out_file)


def _whole_cycles(f, n_steps, what):
    cycles = f * n_steps * DT
    if abs(cycles - round(cycles)) > 1e-6 or round(cycles) < 1:
        raise MeasurementError(f"{what}: {n_steps} steps of {DT:g} s hold {cycles:.6f} cycles of {f:.9g} Hz, "
                               f"not a whole number")


def phasor(t, x, f, what):
    """Complex peak phasor of x at f (Hz) over the samples, referred to t[0]; the samples must hold whole cycles."""
    _whole_cycles(f, len(t), what)
    n = np.arange(len(t))
    return complex(2.0 / len(t) * np.sum(np.asarray(x) * np.exp(-2j * np.pi * f * n * DT)))


def settle_time(params):
    """Settle before the window: the delay and 30 envelope time constants 2 q / w0 of the band-pass, at least
    20 ns, rounded up to a whole nanosecond."""
    t = float(params["tau"]) + max(SETTLE_MIN, SETTLE_TIME_CONSTANTS * float(params["q"]) / (math.pi * float(params["f0"])))
    return math.ceil(t / 1e-9 - 1e-9) * 1e-9


def emf_peak(pav_dbm):
    """Peak EMF of a tone of available power pav_dbm: |Vs| = sqrt(800 Pav)."""
    return math.sqrt(8.0 * 100.0 * 1e-3 * 10.0 ** (pav_dbm / 10.0))


def gain_db(exe, params, f_hz, pav_dbm, work_dir):
    """Transducer gain (dB) of one tone of available power pav_dbm at f_hz, from the fundamentals of vs and vo."""
    _whole_cycles(f_hz, round(WINDOW / DT), "model gain")
    t0 = settle_time(params)
    t, vs, vo = run(exe, params, [(emf_peak(pav_dbm), f_hz)], t0, t0 + WINDOW, os.path.join(work_dir, "gain.txt"))
    vs1, vo1 = phasor(t, vs, f_hz, "model gain vs"), phasor(t, vo, f_hz, "model gain vo")
    if vs1 == 0 or vo1 == 0:
        raise MeasurementError(f"model gain: no fundamental at {'vs' if vs1 == 0 else 'vo'}")
    return float(10.0 * np.log10(output_power_w(vo1) / available_power_w(vs1)))


def two_tone(exe, params, f1, f2, pav_dbm_per_tone, work_dir):
    """TwoTone of two equal tones f1 < f2, each of available power pav_dbm_per_tone."""
    if not f1 < f2:
        raise MeasurementError(f"model two-tone: f1 {f1!r} Hz must be below f2 {f2!r} Hz")
    for f in (f1, f2):
        _whole_cycles(f, round(WINDOW / DT), "model two-tone")
    amp = emf_peak(pav_dbm_per_tone)
    t0 = settle_time(params)
    t, vs, vo = run(exe, params, [(amp, f1), (amp, f2)], t0, t0 + WINDOW, os.path.join(work_dir, "twotone.txt"))
    s1, s2 = (abs(phasor(t, vs, f, "model two-tone vs")) for f in (f1, f2))
    o1, o2, low, high = (abs(phasor(t, vo, f, "model two-tone vo")) for f in (f1, f2, 2 * f1 - f2, 2 * f2 - f1))
    if min(s1, s2, o1, o2, low, high) == 0:
        raise MeasurementError("model two-tone: a tone or a third-order product is exactly zero")
    return TwoTone(pav_dbm=0.5 * float(dbm(available_power_w(s1)) + dbm(available_power_w(s2))),
                   pout_f1_dbm=float(dbm(output_power_w(o1))), pout_f2_dbm=float(dbm(output_power_w(o2))),
                   im3_low_dbm=float(dbm(output_power_w(low))), im3_high_dbm=float(dbm(output_power_w(high))))
