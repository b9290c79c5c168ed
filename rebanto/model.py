"""The behavioural model under Verilator: build, run, single-tone gain and two-tone OIP3, in both variants.

Two variants of one law, y = M(s) G(|u|) u then a band-pass and a delay (the model files state the equations):
model/rebanto_model.sv, the passband model (one step a picosecond), with its harness model/rebanto_tb.sv, and
model/rebanto_env.sv, the complex-envelope model (one sample a nanosecond), with model/rebanto_env_tb.sv. Each is
built with one corner's parameter file (rebanto.modelparams), which the harness includes as rebanto_params.svh.

Powers are those of the 100 ohm differential fixture (rebanto.tone): a tone of peak EMF |Vs| is available as
|Vs|^2 / 800 W, a tone of peak |Vo| across the load delivers |Vo|^2 / 200 W, so GT = 4 |Vo / Vs|^2.

The passband harness writes one line "t vs vo" a step (DT = 1 ps); amplitudes come from a single-bin DFT over N
uniform samples that hold a whole number of cycles of every frequency asked for,

    X(f) = (2 / N) sum_n x[n] exp(-j 2 pi f (t_n - t_0)),

exact for a sum of such tones (no leakage between them). The envelope harness writes "t i_in q_in i_out q_out
valid" a sample (DT_ENV = 1 ns); a tone at f is the envelope's component at f - FC_HZ, of complex peak amplitude

    X(f) = (1 / N) sum_n x[n] exp(-j 2 pi (f - FC_HZ) (t_n - t_0)),   x = i + j q.

The window is 200 ns in both, so every frequency (offset) must be a multiple of 5 MHz (2.45 GHz: 490 cycles; 2.445
and 2.455 GHz and all their products m f1 + n f2 likewise). Each run settles before its window (settle_time): the
delay, and the longest of 20 ns, 30 envelope time constants of the band-pass and 10 time constants TAU_S of the
slow factor; the envelope model's window starts after its warm-up too.
"""

import math
import os
import pathlib
import shutil
import subprocess

import numpy as np

from . import MeasurementError
from .modelparams import read_params
from .tone import available_power_w, dbm, output_power_w
from .twotone import TwoTone

MODEL_DIR = pathlib.Path(__file__).resolve().parent.parent / "model"
SOURCES = ("rebanto_model.sv", "rebanto_tb.sv")
ENV_SOURCES = ("rebanto_env.sv", "rebanto_env_tb.sv")
PARAMS_NAME = "rebanto_params.svh"     # the name under which the harnesses include the parameter file
DT = 1e-12              # s, the passband model's step (rebanto_model.sv parameter DT_S)
DT_ENV = 1e-9           # s, the envelope model's clock period (rebanto_env.sv parameter DT_S)
ENV_WARMUP_S = 500e-9   # s, the envelope model's warm-up (rebanto_env.sv parameter WARMUP_S)
WINDOW = 200e-9         # s, the measuring window: whole cycles of any multiple of 5 MHz
SETTLE_MIN = 20e-9      # s, the shortest settle before the window
SETTLE_TIME_CONSTANTS = 30   # the band-pass envelope decays as exp(-t w0 / 2q): 30 time constants leave e^-30
SETTLE_TAU_S = 10       # the slow factor settles as exp(-t / TAU_S): 10 time constants leave 4.5e-5 of a step
TAIL_LINES = 15


def _tail(text):
    return "\n".join(text.strip().splitlines()[-TAIL_LINES:])


def _build(out_dir, params_file, sources, top, extra, check_file):
    if shutil.which("verilator") is None:
        raise MeasurementError("model build: verilator is not on PATH")
    if check_file:
        read_params(params_file)      # a missing, garbled or out-of-range file fails here, with its line
    elif not os.path.isfile(params_file):
        raise MeasurementError(f"model build: missing parameter file {params_file}")
    out_dir = pathlib.Path(out_dir)
    obj = out_dir / "obj"
    obj.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(params_file, out_dir / PARAMS_NAME)
    cmd = ["verilator", "--binary", "--timing", "-j", "1", "--top-module", top, f"-I{out_dir}", "--Mdir", str(obj),
           "-o", top] + extra + [str(MODEL_DIR / s) for s in sources]
    proc = subprocess.run(cmd, capture_output=True, text=True)
    exe = obj / top
    if proc.returncode != 0 or not exe.is_file():
        raise MeasurementError(f"model build ({os.path.basename(str(params_file))}): verilator exited "
                               f"{proc.returncode}:\n{_tail(proc.stderr or proc.stdout)}")
    return exe


def build(out_dir, params_file, check_file=True):
    """Verilate and compile the passband model and its harness with the parameter file params_file (copied into
    out_dir as rebanto_params.svh) into out_dir/obj; returns the executable's path. The file is read and checked
    first (rebanto.modelparams.read_params); check_file=False leaves its checks to the model's elaboration."""
    return _build(out_dir, params_file, SOURCES, "rebanto_tb", [], check_file)


def build_env(out_dir, params_file, check_file=True):
    """As build, for the complex-envelope model and its harness (all its delays are non-zero, so it is built with
    --no-sched-zero-delay)."""
    return _build(out_dir, params_file, ENV_SOURCES, "rebanto_env_tb", ["--no-sched-zero-delay"], check_file)


def _read_rows(path, columns):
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
        if len(fields) != len(columns):
            raise MeasurementError(f"{label}: line {k} has {len(fields)} columns, expected {len(columns)} "
                                   f"({' '.join(columns)})")
        try:
            rows.append([float(x) for x in fields])
        except ValueError:
            raise MeasurementError(f"{label}: line {k} holds a token that is not a number: {line.strip()!r}")
    data = np.array(rows)
    bad = ~np.isfinite(data)
    if bad.any():
        k, c = np.argwhere(bad)[0]
        raise MeasurementError(f"{label}: line {k + 1}, column {c + 1} ({columns[c]}) is not finite")
    return label, data


def _check_steps(label, t, dt):
    steps = np.diff(t)
    if len(steps) and np.max(np.abs(steps - dt)) > 1e-6 * dt:
        k = int(np.argmax(np.abs(steps - dt)))
        raise MeasurementError(f"{label}: t steps by {steps[k]:.6g} s at line {k + 2}, expected {dt:g} s")


def read_record(path):
    """(t, vs, vo) of a passband harness output file; every line three finite numbers, t rising by DT."""
    label, data = _read_rows(path, ("t", "vs", "vo"))
    _check_steps(label, data[:, 0], DT)
    return data[:, 0], data[:, 1], data[:, 2]


def read_env_record(path):
    """(t, x_in, x_out, valid) of an envelope harness output file (x = i + j q, valid as booleans); every line six
    finite numbers, valid 0 or 1, t rising by DT_ENV."""
    label, data = _read_rows(path, ("t", "i_in", "q_in", "i_out", "q_out", "valid"))
    _check_steps(label, data[:, 0], DT_ENV)
    valid = data[:, 5]
    if np.any((valid != 0) & (valid != 1)):
        k = int(np.argmax((valid != 0) & (valid != 1)))
        raise MeasurementError(f"{label}: line {k + 1}: valid is {valid[k]:g}, expected 0 or 1")
    return data[:, 0], data[:, 1] + 1j * data[:, 2], data[:, 3] + 1j * data[:, 4], valid == 1


def _tone_args(tones, what):
    if not 1 <= len(tones) <= 2:
        raise MeasurementError(f"{what}: {len(tones)} tones, expected one or two")
    (amp1, f1), (amp2, f2) = tones[0], (tones[1] if len(tones) == 2 else (0.0, tones[0][1]))
    values = [float(v) for v in (amp1, f1, amp2, f2)]
    if not all(math.isfinite(v) for v in values):
        raise MeasurementError(f"{what}: tones not finite: {tones}")
    return [f"+amp1={values[0]!r}", f"+f1={values[1]!r}", f"+amp2={values[2]!r}", f"+f2={values[3]!r}"]


def _run(exe, args, out_file, what):
    """Run a harness; its output (stdout and stderr) is kept in out_file + '.log'; returns that text."""
    if os.path.exists(out_file):
        os.remove(out_file)
    proc = subprocess.run([str(exe)] + args, capture_output=True, text=True)
    text = proc.stdout + proc.stderr
    with open(str(out_file) + ".log", "w") as handle:
        handle.write(text)
    if proc.returncode != 0:
        raise MeasurementError(f"{what}: {exe} exited {proc.returncode}:\n{_tail(text)}")
    return text


def run(exe, tones, t_start, t_stop, out_file, plusargs=()):
    """Run the passband harness: tones [(peak EMF V, f Hz)] (one or two), plusargs passed on (the model's overrides,
    +rebanto_NAME=value); returns (t, vs, vo) of the window. The harness's output is kept in out_file.log."""
    args = _tone_args(tones, "model run") + [f"+tstart={float(t_start)!r}", f"+tstop={float(t_stop)!r}",
                                             f"+out={out_file}"] + list(plusargs)
    _run(exe, args, out_file, "model run")
    return read_record(out_file)


def run_env(exe, tones, t_start, t_stop, out_file, plusargs=()):
    """Run the envelope harness: tones as for run (their envelope about the model's FC_HZ), plusargs passed on
    (the model's overrides and the harness's own: +clk_period, +en_low_from/to, +rst_low_from/to); returns
    (t, x_in, x_out, valid) of the window. The harness's output is kept in out_file.log."""
    args = _tone_args(tones, "model run") + [f"+tstart={float(t_start)!r}", f"+tstop={float(t_stop)!r}",
                                             f"+out={out_file}"] + list(plusargs)
    _run(exe, args, out_file, "envelope model run")
    return read_env_record(out_file)


def _whole_cycles(f, n_steps, dt, what):
    cycles = f * n_steps * dt
    if abs(cycles - round(cycles)) > 1e-6:
        raise MeasurementError(f"{what}: {n_steps} steps of {dt:g} s hold {cycles:.6f} cycles of {f:.9g} Hz, "
                               f"not a whole number")


def phasor(t, x, f, what):
    """Complex peak phasor of x at f (Hz) over the samples, referred to t[0]; the samples must hold whole cycles."""
    if f <= 0:
        raise MeasurementError(f"{what}: frequency {f!r} Hz is not positive")
    _whole_cycles(f, len(t), DT, what)
    n = np.arange(len(t))
    return complex(2.0 / len(t) * np.sum(np.asarray(x) * np.exp(-2j * np.pi * f * n * DT)))


def env_phasor(t, x, f_offset, what):
    """Complex peak amplitude of the envelope x's component at f_offset (Hz, about the carrier), referred to t[0];
    the samples must hold whole cycles of the offset."""
    _whole_cycles(f_offset, len(t), DT_ENV, what)
    n = np.arange(len(t))
    return complex(np.sum(np.asarray(x) * np.exp(-2j * np.pi * f_offset * n * DT_ENV)) / len(t))


def settle_time(params):
    """Settle before the window: DELAY_S and the longest of 20 ns, 30 envelope time constants 2 Q / w0 of the
    band-pass and 10 time constants TAU_S of the slow factor, rounded up to a whole nanosecond."""
    t = float(params["DELAY_S"]) + max(SETTLE_MIN,
                                       SETTLE_TIME_CONSTANTS * float(params["Q"]) / (math.pi * float(params["F0_HZ"])),
                                       SETTLE_TAU_S * float(params["TAU_S"]))
    return math.ceil(t / 1e-9 - 1e-9) * 1e-9


def settle_time_env(params):
    """The envelope model's window starts after settle_time and after its warm-up, whichever is later."""
    return max(settle_time(params), ENV_WARMUP_S)


def emf_peak(pav_dbm):
    """Peak EMF of a tone of available power pav_dbm: |Vs| = sqrt(800 Pav)."""
    return math.sqrt(8.0 * 100.0 * 1e-3 * 10.0 ** (pav_dbm / 10.0))


def gain_db(exe, params, f_hz, pav_dbm, work_dir, plusargs=()):
    """Transducer gain (dB) of the passband model: one tone of available power pav_dbm at f_hz, from the
    fundamentals of vs and vo. params: the parameter set built in (for the settle time)."""
    _whole_cycles(f_hz, round(WINDOW / DT), DT, "model gain")
    t0 = settle_time(params)
    t, vs, vo = run(exe, [(emf_peak(pav_dbm), f_hz)], t0, t0 + WINDOW, os.path.join(work_dir, "gain.txt"), plusargs)
    vs1, vo1 = phasor(t, vs, f_hz, "model gain vs"), phasor(t, vo, f_hz, "model gain vo")
    if vs1 == 0 or vo1 == 0:
        raise MeasurementError(f"model gain: no fundamental at {'vs' if vs1 == 0 else 'vo'}")
    return float(10.0 * np.log10(output_power_w(vo1) / available_power_w(vs1)))


def _env_window(exe, params, tones, work_dir, name, plusargs):
    t0 = settle_time_env(params)
    t, x_in, x_out, valid = run_env(exe, tones, t0, t0 + WINDOW, os.path.join(work_dir, name), plusargs)
    if len(t) != round(WINDOW / DT_ENV):
        raise MeasurementError(f"envelope model: {len(t)} samples in the window, expected {round(WINDOW / DT_ENV)}")
    if not np.all(valid):
        raise MeasurementError(f"envelope model: valid is low at t = {t[int(np.argmin(valid))]:.6g} s, in the window")
    return t, x_in, x_out


def gain_db_env(exe, params, f_hz, pav_dbm, work_dir, plusargs=()):
    """Transducer gain (dB) of the envelope model: one tone of available power pav_dbm at f_hz (its envelope about
    FC_HZ of params), from the components of the input and output envelopes at f_hz - FC_HZ."""
    off = f_hz - float(params["FC_HZ"])
    t, x_in, x_out = _env_window(exe, params, [(emf_peak(pav_dbm), f_hz)], work_dir, "gain_env.txt", plusargs)
    s1, o1 = env_phasor(t, x_in, off, "envelope gain in"), env_phasor(t, x_out, off, "envelope gain out")
    if s1 == 0 or o1 == 0:
        raise MeasurementError(f"envelope model gain: no tone at the {'input' if s1 == 0 else 'output'}")
    return float(10.0 * np.log10(output_power_w(o1) / available_power_w(s1)))


def _two_tone(amps, what):
    """TwoTone of the amplitudes (peak V) of the two source tones, the two output tones and the products at
    2 f1 - f2 and 2 f2 - f1."""
    s1, s2, o1, o2, low, high = amps
    if min(s1, s2, o1, o2, low, high) == 0:
        raise MeasurementError(f"{what}: a tone or a third-order product is exactly zero")
    return TwoTone(pav_dbm=0.5 * float(dbm(available_power_w(s1)) + dbm(available_power_w(s2))),
                   pout_f1_dbm=float(dbm(output_power_w(o1))), pout_f2_dbm=float(dbm(output_power_w(o2))),
                   im3_low_dbm=float(dbm(output_power_w(low))), im3_high_dbm=float(dbm(output_power_w(high))))


def two_tone(exe, params, f1, f2, pav_dbm_per_tone, work_dir, plusargs=()):
    """TwoTone of the passband model: two equal tones f1 < f2, each of available power pav_dbm_per_tone."""
    if not f1 < f2:
        raise MeasurementError(f"model two-tone: f1 {f1!r} Hz must be below f2 {f2!r} Hz")
    for f in (f1, f2, 2 * f1 - f2, 2 * f2 - f1):
        _whole_cycles(f, round(WINDOW / DT), DT, "model two-tone")
    amp = emf_peak(pav_dbm_per_tone)
    t0 = settle_time(params)
    t, vs, vo = run(exe, [(amp, f1), (amp, f2)], t0, t0 + WINDOW, os.path.join(work_dir, "twotone.txt"), plusargs)
    amps = [abs(phasor(t, vs, f, "model two-tone vs")) for f in (f1, f2)]
    amps += [abs(phasor(t, vo, f, "model two-tone vo")) for f in (f1, f2, 2 * f1 - f2, 2 * f2 - f1)]
    return _two_tone(amps, "model two-tone")


def two_tone_env(exe, params, f1, f2, pav_dbm_per_tone, work_dir, plusargs=()):
    """TwoTone of the envelope model: the same two tones as two_tone, as their envelope about FC_HZ of params."""
    if not f1 < f2:
        raise MeasurementError(f"envelope model two-tone: f1 {f1!r} Hz must be below f2 {f2!r} Hz")
    fc = float(params["FC_HZ"])
    amp = emf_peak(pav_dbm_per_tone)
    t, x_in, x_out = _env_window(exe, params, [(amp, f1), (amp, f2)], work_dir, "twotone_env.txt", plusargs)
    amps = [abs(env_phasor(t, x_in, f - fc, "envelope two-tone in")) for f in (f1, f2)]
    amps += [abs(env_phasor(t, x_out, f - fc, "envelope two-tone out")) for f in (f1, f2, 2 * f1 - f2, 2 * f2 - f1)]
    return _two_tone(amps, "envelope model two-tone")
