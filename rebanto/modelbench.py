"""The model bench: `python3 -m rebanto.modelbench`, the command of bench model in signoff/rebanto.toml.

At one corner (signoff sets SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST, the corner's models and the cells, the
core extracted from its layout) it
  1. runs the transistors: the AC transducer gain of the whole driver over 2.30 to 2.60 GHz in all three inductor
     forms (benches/model/ac.sp) and a transient power sweep at 2.45 GHz (benches/model/sweep.sp);
  2. fits the model's parameters (rebanto.fit): the odd law from the sweep's fundamentals, the band-pass and the
     delay from the AC gain and phase of the worst form, the one whose gain the gain row reports;
  3. writes the fit as the model's parameter file (model_params.svh, rebanto.modelparams), builds the model
     (model/rebanto_model.sv) with it under Verilator in the run folder and runs it: a small tone at 2.45 GHz for
     its gain, the sweep's drive levels, the band, and a two-tone run for OIP3;
  4. prints, one a line, gain_err_db (the model's gain at 2.45 GHz against the transistors' AC transducer gain: a
     different analysis from the sweep that gave the model its law), oip3_dbm (the model's, two tones of
     TWO_TONE_PAV_DBM each), the transistors' and the model's gains and the fitted parameters; and writes
     model_params.txt, model_sweep.txt and model_band.txt in the run folder for the datasheet's plots.
Nothing is read from another bench or another corner, and nothing is kept between runs. Exits non-zero when a
simulation or a measurement fails.
"""

import os
import re
import subprocess
import sys

import numpy as np

from . import MeasurementError
from . import fit, model, modelparams, sparams, tone
from .io import read_schedule, read_wrdata
from .post import FORMS, S_NAMES

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECKS = os.path.join(ROOT, "benches", "model")
F0 = 2.45e9                      # Hz, the specification's frequency
SMALL_PAV_DBM = -30.0            # the model's small-signal gain is taken with one tone of this available power
TWO_TONE = (2.445e9, 2.455e9)    # Hz, the two tones of the OIP3 run (all products on a 5 MHz grid)
TWO_TONE_PAV_DBM = -20.0         # available power of each tone in the OIP3 run
BAND_PLOT_HZ = [2.30e9 + 50e6 * k for k in range(7)]   # the model's band for the plot, 2.30 to 2.60 GHz
SWEEP_SCHEDULE = ["f0_hz", "t_step_s", "n_steps", "t_settle_s"]
NGSPICE_TIMEOUT_S = 1800


def _env(name):
    value = os.environ.get(name, "")
    if not value:
        raise MeasurementError(f"{name} is not set: the model bench runs under signoff (bench model)")
    return value


def write_deck(template, header, netlist, out_path):
    """The deck of a template in benches/model with the corner's header and cells included after its title line,
    and its own relative .include paths made absolute."""
    with open(template) as fh:
        lines = fh.read().splitlines()
    here = os.path.dirname(os.path.abspath(template))
    body = []
    for line in lines[1:]:
        m = re.match(r"^\.include\s+(\S+)\s*$", line, re.IGNORECASE)
        if m and not os.path.isabs(m.group(1)):
            line = f".include {os.path.normpath(os.path.join(here, m.group(1)))}"
        body.append(line)
    text = "\n".join([lines[0], f".include {header}", f".include {netlist}"] + body) + "\n"
    with open(out_path, "w") as fh:
        fh.write(text)
    return out_path


def run_ngspice(deck, run_dir, outputs):
    """ngspice in batch on one deck in run_dir; fails on a non-zero exit, an error line or a missing output."""
    log = os.path.splitext(deck)[0] + ".log"
    try:
        proc = subprocess.run(["ngspice", "-b", "-o", log, deck], cwd=run_dir, capture_output=True, text=True,
                              timeout=NGSPICE_TIMEOUT_S)
    except FileNotFoundError as exc:
        raise MeasurementError("ngspice is not on PATH") from exc
    except subprocess.TimeoutExpired as exc:
        raise MeasurementError(f"{os.path.basename(deck)}: ngspice ran past {NGSPICE_TIMEOUT_S} s") from exc
    text = open(log).read() if os.path.exists(log) else ""
    errors = [ln for ln in text.splitlines() if re.match(r"^\s*(error|fatal)", ln, re.IGNORECASE)]
    if proc.returncode != 0 or errors:
        raise MeasurementError(f"{os.path.basename(deck)}: ngspice exited {proc.returncode}: "
                               f"{(errors or text.splitlines()[-3:] or [proc.stderr.strip()])[0]}")
    for name in outputs:
        if not os.path.exists(os.path.join(run_dir, name)):
            raise MeasurementError(f"{os.path.basename(deck)}: ngspice wrote no {name}")


def ac_figures(run_dir):
    """{form: (f, gt_db, phase_rad)} of S21dd over 2.30 to 2.60 GHz."""
    out = {}
    for form in FORMS:
        name = f"ac_{form}.txt"
        f, vectors = read_wrdata(os.path.join(run_dir, name), S_NAMES, complex_vectors=True)
        sparams.require_span(f, 2.30e9, 2.60e9, name)
        sdd, _ = sparams.mixed_mode(f, sparams.se_matrix(vectors))
        s21 = sdd[:, 1, 0]
        out[form] = (f, sparams.transducer_gain_db(s21), np.angle(s21))
    return out


def sweep_amplitudes(run_dir):
    """(vs_amp, vo_amp): the fundamental amplitudes (V peak) of source EMF and output at each step of the sweep."""
    s = read_schedule(os.path.join(run_dir, "sweep_sched.txt"), SWEEP_SCHEDULE)
    n = int(round(s["n_steps"]))
    if abs(s["f0_hz"] - F0) > 1.0 or n < fit.MIN_FIT_STEPS or not 0 < s["t_settle_s"] < s["t_step_s"]:
        raise MeasurementError(f"sweep_sched.txt: values out of range: {s}")
    t, v = read_wrdata(os.path.join(run_dir, "sweep.txt"), ["vs", "vo"])
    guard = tone.STEP_GUARD_CYCLES / F0
    vs_amp, vo_amp = [], []
    for k in range(n):
        what = f"model sweep step {k}"
        t0, t1 = tone.whole_cycles(k * s["t_step_s"] + s["t_settle_s"], (k + 1) * s["t_step_s"] - guard, F0, what)
        vs_amp.append(abs(tone.fit_tone(t, v["vs"], F0, t0, t1, what + " vs").phasors[0]))
        vo_amp.append(abs(tone.fit_tone(t, v["vo"], F0, t0, t1, what + " vo").phasors[0]))
    return np.array(vs_amp), np.array(vo_amp)


def pav_dbm(vs_amp):
    return float(tone.dbm(tone.available_power_w(vs_amp)))


def main():
    run_dir = os.path.abspath(_env("SIGNOFF_DIR"))
    header, netlist = _env("SIGNOFF_HEADER"), _env("SIGNOFF_NETLIST")

    # 1. the transistors
    ac_deck = write_deck(os.path.join(DECKS, "ac.sp"), header, netlist, os.path.join(run_dir, "model_ac.sp"))
    run_ngspice(ac_deck, run_dir, [f"ac_{form}.txt" for form in FORMS])
    sw_deck = write_deck(os.path.join(DECKS, "sweep.sp"), header, netlist, os.path.join(run_dir, "model_sweep.sp"))
    run_ngspice(sw_deck, run_dir, ["sweep.txt", "sweep_sched.txt"])
    ac = ac_figures(run_dir)
    gt_form = {form: sparams.value_at(ac[form][0], ac[form][1], F0, f"ac_{form}.txt") for form in FORMS}
    worse = min(FORMS, key=lambda fm: gt_form[fm])
    f_ac, gt_ac, ph_ac = ac[worse]
    vs_amp, vo_amp = sweep_amplitudes(run_dir)

    # 2. the fit
    law = fit.fit_odd_law(vs_amp, vo_amp)
    band = fit.fit_band(f_ac, gt_ac)
    tau_ac = fit.group_delay_at(f_ac, ph_ac, F0)
    params = fit.model_params(law, band, tau_ac, F0)
    with open(os.path.join(run_dir, "model_params.txt"), "w") as fh:
        fh.write("# the model's plusargs, fitted by rebanto.modelbench at this corner\n")
        for key, value in params.items():
            fh.write(f"{key} = {value!r}\n")

    # 3. the model: the odd law as a parameter file of the tabulated law (rebanto.modelparams.from_odd_law)
    law_params = modelparams.from_odd_law(params, F0)
    params_file = modelparams.write_params(os.path.join(run_dir, "model_params.svh"), law_params, [
        "Generated by python3 -m rebanto.modelbench (bench model of signoff/rebanto.toml) at one corner: the odd-law",
        "fit as a table (rebanto.modelparams.from_odd_law), no slow factor.",
    ])
    exe = model.build(os.path.join(run_dir, "verilator"), params_file)
    work = os.path.join(run_dir, "model_runs")
    os.makedirs(work, exist_ok=True)
    gt_model = model.gain_db(exe, law_params, F0, SMALL_PAV_DBM, work)
    two = model.two_tone(exe, law_params, TWO_TONE[0], TWO_TONE[1], TWO_TONE_PAV_DBM, work)
    with open(os.path.join(run_dir, "model_sweep.txt"), "w") as fh:
        # 2.45 GHz; transistors: the transient sweep (shunt-loss inductors); model: Verilator runs at each drive
        fh.write("# pav_dbm pout_transistors_dbm pout_model_dbm\n")
        for a_s, a_o in zip(vs_amp, vo_amp):
            p = pav_dbm(a_s)
            g = model.gain_db(exe, law_params, F0, p, work)
            fh.write(f"{p:.6f} {float(tone.dbm(tone.output_power_w(a_o))):.6f} {p + g:.6f}\n")
    with open(os.path.join(run_dir, "model_band.txt"), "w") as fh:
        # transistors: AC, the worst inductor form at 2.45 GHz; model: Verilator, one tone of SMALL_PAV_DBM
        fh.write("# f_hz gt_transistors_db gt_model_db\n")
        for f in BAND_PLOT_HZ:
            gt_t = sparams.value_at(f_ac, gt_ac, f, f"ac_{worse}.txt")
            fh.write(f"{f:.6e} {gt_t:.6f} {model.gain_db(exe, law_params, f, SMALL_PAV_DBM, work):.6f}\n")

    # 4. the figures
    gt_ref = gt_form[worse]
    figures = [
        ("gain_err_db", abs(gt_model - gt_ref)),
        ("oip3_dbm", two.oip3_dbm),
        ("gt_ac_db", gt_ref),
    ] + [(f"gt_ac_{form}_db", gt_form[form]) for form in FORMS] + [
        ("gt_tran_db", 20.0 * np.log10(2.0 * law.a1)),
        ("gt_model_db", gt_model),
        ("iip3_dbm", two.iip3_dbm),
        ("im3_dbc", two.im3_dbc),
        ("two_tone_pav_dbm", two.pav_dbm),
        ("a1", params["a1"]),
        ("a3", params["a3"]),
        ("a5", params["a5"]),
        ("f0_ghz", params["f0"] / 1e9),
        ("q", params["q"]),
        ("tau_ps", params["tau"] * 1e12),
        ("law_steps", law.n_steps),
        ("law_fit_err_db", law.err_db),
        ("band_fit_err_db", band.err_db),
    ]
    for name, value in figures:
        if not np.isfinite(value):
            raise MeasurementError(f"model bench: {name} is not a finite number ({value!r})")
        print(f"{name} = {float(value)!r}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasurementError as exc:
        print(f"error: {exc}", file=sys.stderr)
        sys.exit(1)
