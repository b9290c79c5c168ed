"""The model bench: `python3 -m rebanto.modelbench`, the command of bench model in signoff/rebanto.toml.

At one corner (signoff sets SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_CORNER; the corner's models and
the cells, the core extracted from its layout) it
  1. runs the transistors, three decks side by side: the AC transducer gain of the whole driver over 2.30 to
     2.60 GHz in all three inductor forms (benches/model/ac.sp), and two transients at 2.45 GHz, each from the
     driver idle, of sixteen short drive steps (benches/model/sweep_short.sp) and of three long ones
     (benches/model/sweep_long.sp), winding form: FIT_FORM;
  2. fits the law y = M(s) G(A) u (rebanto.law): the slow factor and its time constant from the long steps, the
     fast complex gain from the short ones; the band-pass and the delay from the AC gain and phase of the same
     inductor form; and writes the corner's parameter file, model_params.svh (rebanto.modelparams);
  3. compares it with the committed file of the corner, model/corners/rebanto_CORNER.svh: params_drift is the
     largest difference over the parameters in units of each one's tolerance (rebanto.modelparams.TOLERANCE);
  4. builds the passband model (model/rebanto_model.sv) with the fresh file under Verilator and runs it: a small
     tone at 2.45 GHz for its gain, two tones for OIP3, the short steps' drives and the band for the plots;
  5. prints, one a line: gain_err_db (the model's small-signal gain at 2.45 GHz against the transistors' AC
     transducer gain in the inductor form the law was fitted in: a different analysis from the transient that gave
     the law), form_offset_db (that form's AC gain minus the least of the three forms', which the gain row reports),
     law_small_err_db (the fitted fast gain at the smallest drive against the run's windows there), oip3_dbm (the
     model's, two tones of TWO_TONE_PAV_DBM each), the slow factor's figures, params_drift, and the fit's errors;
     and writes model_sweep.txt and model_band.txt for the datasheet's plots.
Nothing is read from another bench or another corner, and nothing is kept between runs. Exits non-zero when a
simulation, a fit or a measurement fails. long_step_taus (each long step's length over the fitted time constant) is
printed for its own row, model_long_steps (at least 3), so that a run whose long steps fall short still prints its
drift from the committed parameters.
"""

import math
import os
import re
import subprocess
import sys

import numpy as np

from . import MeasurementError
from . import fit, law, model, modelparams, sparams, tone
from .io import read_schedule, read_wrdata
from .post import FORMS, S_NAMES

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECKS = os.path.join(ROOT, "benches", "model")
CORNER_FILES = os.path.join(ROOT, "model", "corners")
F0 = 2.45e9                      # Hz, the specification's frequency: the carrier of the law
FIT_FORM = "winding"             # the inductor form of the sweeps (alterparam lform=2 in benches/model/sweep_*.sp)
SMALL_PAV_DBM = -30.0            # the model's small-signal gain is taken with one tone of this available power
TWO_TONE = (2.445e9, 2.455e9)    # Hz, the two tones of the OIP3 run (all products on a 5 MHz grid)
TWO_TONE_PAV_DBM = -20.0         # available power of each tone in the OIP3 run
BAND_PLOT_HZ = [2.30e9 + 50e6 * k for k in range(7)]   # the model's band for the plot, 2.30 to 2.60 GHz
SWEEP_SCHEDULE = ["f0_hz", "n_short", "t_short_s", "n_long", "t_long_s"]
NGSPICE_TIMEOUT_S = 2400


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


def _check_run(deck, proc_rc, run_dir, outputs, stderr=""):
    log = os.path.splitext(deck)[0] + ".log"
    text = open(log).read() if os.path.exists(log) else ""
    errors = [ln for ln in text.splitlines() if re.match(r"^\s*(error|fatal)", ln, re.IGNORECASE)]
    if proc_rc != 0 or errors:
        raise MeasurementError(f"{os.path.basename(deck)}: ngspice exited {proc_rc}: "
                               f"{(errors or text.splitlines()[-3:] or [stderr.strip()])[0]}")
    for name in outputs:
        if not os.path.exists(os.path.join(run_dir, name)):
            raise MeasurementError(f"{os.path.basename(deck)}: ngspice wrote no {name}")


def run_ngspice(jobs, run_dir):
    """ngspice in batch on each (deck, outputs) of jobs, side by side, one thread each; fails on a non-zero exit,
    an error line or a missing output of any."""
    procs = []
    try:
        for deck, _ in jobs:
            log = os.path.splitext(deck)[0] + ".log"
            procs.append(subprocess.Popen(["ngspice", "-b", "-o", log, deck], cwd=run_dir,
                                          stdout=subprocess.DEVNULL, stderr=subprocess.PIPE, text=True))
    except FileNotFoundError as exc:
        for p in procs:
            p.kill()
        raise MeasurementError("ngspice is not on PATH") from exc
    results = []
    for p, (deck, _) in zip(procs, jobs):
        try:
            _, err = p.communicate(timeout=NGSPICE_TIMEOUT_S)
        except subprocess.TimeoutExpired as exc:
            for q in procs:
                q.kill()
            raise MeasurementError(f"{os.path.basename(deck)}: ngspice ran past {NGSPICE_TIMEOUT_S} s") from exc
        results.append((p.returncode, err))
    for (deck, outputs), (rc, err) in zip(jobs, results):
        _check_run(deck, rc, run_dir, outputs, err)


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


def sweep_steps(t, vs, sched, what="model sweep"):
    """The law's steps from a sweep's schedule: its short steps then its long ones (either count may be 0), each
    at the available power of the EMF fitted over its first window."""
    n_short, n_long = int(round(sched["n_short"])), int(round(sched["n_long"]))
    if abs(sched["f0_hz"] - F0) > 1.0 or n_short < 0 or n_long < 0 or n_short + n_long < 2 \
            or (n_short and not sched["t_short_s"] > law.SKIP_S) \
            or (n_long and not sched["t_long_s"] > law.SKIP_S) \
            or (n_short and n_long and not sched["t_long_s"] > sched["t_short_s"]):
        raise MeasurementError(f"{what}: schedule values out of range: {sched}")
    spans = [(k * sched["t_short_s"], (k + 1) * sched["t_short_s"], False) for k in range(n_short)]
    t_end = n_short * sched["t_short_s"]
    spans += [(t_end + j * sched["t_long_s"], t_end + (j + 1) * sched["t_long_s"], True) for j in range(n_long)]
    steps = []
    span = law.WINDOW_CYCLES / F0
    for k, (a, b, long) in enumerate(spans):
        u1 = tone.fit_tone(t, vs, F0, a + law.SKIP_S, a + law.SKIP_S + span, f"{what} step {k} vs").phasors[0]
        steps.append(law.Step(a, b, float(law.available_power_w(abs(u1))), long))
    law.check_schedule(steps, what, min_long=0)
    return steps


def read_sweep(run_dir, name, n_short_min, n_long_min, what):
    """(steps, windows, schedule) of one sweep deck's output NAME.txt and NAME_sched.txt in run_dir, with at least
    the given counts of short and long steps."""
    sched = read_schedule(os.path.join(run_dir, f"{name}_sched.txt"), SWEEP_SCHEDULE)
    if int(round(sched["n_short"])) < n_short_min or int(round(sched["n_long"])) < n_long_min:
        raise MeasurementError(f"{what}: {sched['n_short']:g} short and {sched['n_long']:g} long steps; at least "
                               f"{n_short_min} and {n_long_min} are needed")
    t, v = read_wrdata(os.path.join(run_dir, f"{name}.txt"), ["vs", "vo"])
    steps = sweep_steps(t, v["vs"], sched, what)
    return steps, law.window_gains(t, v["vs"], v["vo"], F0, steps, what), sched


def pav_dbm(vs_amp):
    return float(tone.dbm(tone.available_power_w(vs_amp)))


def fit_corner(run_dir, header, netlist):
    """Steps 1 and 2 of the bench in run_dir: the transistor runs and the fit. Returns (params, figures, extra):
    the model's parameters, the fit's printed figures, and what the plots need."""
    ac_deck = write_deck(os.path.join(DECKS, "ac.sp"), header, netlist, os.path.join(run_dir, "model_ac.sp"))
    short_deck = write_deck(os.path.join(DECKS, "sweep_short.sp"), header, netlist,
                            os.path.join(run_dir, "model_sweep_short.sp"))
    long_deck = write_deck(os.path.join(DECKS, "sweep_long.sp"), header, netlist,
                           os.path.join(run_dir, "model_sweep_long.sp"))
    run_ngspice([(ac_deck, [f"ac_{form}.txt" for form in FORMS]),
                 (short_deck, ["sweep_short.txt", "sweep_short_sched.txt"]),
                 (long_deck, ["sweep_long.txt", "sweep_long_sched.txt"])], run_dir)
    ac = ac_figures(run_dir)
    gt_form = {form: sparams.value_at(ac[form][0], ac[form][1], F0, f"ac_{form}.txt") for form in FORMS}
    f_ac, gt_ac, ph_ac = ac[FIT_FORM]

    steps_long, win_long, sched = read_sweep(run_dir, "sweep_long", 0, 2, "model sweep, long steps")
    steps, win, _ = read_sweep(run_dir, "sweep_short", law.FAST_DEGREE + 2, 0, "model sweep, short steps")
    slow = law.fit_slow(win_long, steps_long, "model sweep, long steps")
    # the slow state's range: the largest s of either run (the short run divides its windows by M there too)
    slow.s_max_w = max(slow.s_max_w, float(np.max(law.slow_state(steps, slow.tau_s, win.t))))
    fast = law.fit_fast(win, steps, slow, "model sweep, short steps")
    fitted = law.law_from_fit(fast, slow)

    band = fit.fit_band(f_ac, gt_ac)
    delay = max(0.0, fit.group_delay_at(f_ac, ph_ac, F0) - float(band.group_delay(F0)))
    params = {"FC_HZ": F0, "F0_HZ": band.f0, "Q": band.q, "DELAY_S": delay}
    params.update(fitted.params())
    params = {name: params[name] for name in modelparams.PARAMS}

    s_top = slow.s_max_w
    figures = [
        ("gt_ac_db", min(gt_form.values())),
    ] + [(f"gt_ac_{form}_db", gt_form[form]) for form in FORMS] + [
        ("gt_ac_fit_form_db", gt_form[FIT_FORM]),
        ("form_offset_db", gt_form[FIT_FORM] - min(gt_form.values())),
        ("law_small_err_db", fast.small_err_db),
        ("law_fit_err_db", fast.err_db),
        ("law_fit_err_rad", fast.err_rad),
        ("slow_fit_err_db", slow.err_db),
        ("slow_fit_err_rad", slow.err_rad),
        ("tau_ns", slow.tau_s * 1e9),
        ("long_step_taus", sched["t_long_s"] / slow.tau_s),
        ("slow_gain_top_db", float(20.0 * np.log10(abs(slow.m(s_top))))),
        ("slow_phase_top_deg", float(np.degrees(np.angle(slow.m(s_top))))),
        ("s_max_dbm", float(10.0 * np.log10(s_top / 1e-3))),
        ("a_max_v", fast.a_max_v),
        ("f0_ghz", band.f0 / 1e9),
        ("q", band.q),
        ("delay_ps", delay * 1e12),
        ("band_fit_err_db", band.err_db),
    ]
    short = [k for k, st in enumerate(steps) if not st.long]
    last = [int(np.flatnonzero(win.step == k)[-1]) for k in short]
    extra = {"gt_form": gt_form, "f_ac": f_ac, "gt_ac": gt_ac, "steps": steps, "win": win, "last": last,
             "law": fitted}
    return params, figures, extra


def corner_header(corner):
    return [f"Corner {corner}: fitted by python3 -m rebanto.modelbench (bench model of signoff/rebanto.toml, "
            f"signoff run or signoff sim at {corner})",
            "from the transistors' runs of that bench: benches/model/ac.sp, sweep_short.sp and sweep_long.sp, the drawn core",
            "extracted from its layout (C only), the input stage from its schematic, the winding inductor form.",
            "make model-params copies it here from the last sign-off run."]


def drift(fresh, committed_path):
    """(largest difference in units of tolerance, the parameter) between the fresh fit and the committed file."""
    if not os.path.isfile(committed_path):
        raise MeasurementError(f"no committed parameter file {os.path.relpath(committed_path, ROOT)} for this "
                               f"corner: run make model-params after a sign-off run and commit it")
    committed = modelparams.read_params(committed_path)
    return modelparams.compare(fresh, committed)


def main():
    run_dir = os.path.abspath(_env("SIGNOFF_DIR"))
    header, netlist = _env("SIGNOFF_HEADER"), _env("SIGNOFF_NETLIST")
    corner = _env("SIGNOFF_CORNER")
    if not re.fullmatch(r"[A-Za-z0-9_]+", corner):
        raise MeasurementError(f"SIGNOFF_CORNER {corner!r} is not a corner name")

    params, figures, extra = fit_corner(run_dir, header, netlist)
    params_file = os.path.join(run_dir, "model_params.svh")
    modelparams.write_params(params_file, params, corner_header(corner))
    worst_name, worst = drift(modelparams.read_params(params_file),
                              os.path.join(CORNER_FILES, f"rebanto_{corner}.svh"))

    exe = model.build(os.path.join(run_dir, "verilator"), params_file)
    work = os.path.join(run_dir, "model_runs")
    os.makedirs(work, exist_ok=True)
    gt_model = model.gain_db(exe, params, F0, SMALL_PAV_DBM, work)
    two = model.two_tone(exe, params, TWO_TONE[0], TWO_TONE[1], TWO_TONE_PAV_DBM, work)

    win, steps = extra["win"], extra["steps"]
    fitted = extra["law"]
    s_at = law.slow_state(steps, fitted.slow.tau_s, win.t)
    with open(os.path.join(run_dir, "model_sweep.txt"), "w") as fh:
        # 2.45 GHz, the short steps' last windows; transistors: the transient (winding form); model: the law's
        # fast gain times its slow factor at the window (the state of the run's own schedule)
        fh.write("# pav_dbm pout_transistors_dbm pout_model_dbm\n")
        for k in extra["last"]:
            p = pav_dbm(win.a[k])
            y_run = abs(win.g[k]) * win.a[k]
            y_law = abs(fitted.g(win.a[k]) * fitted.slow.m(s_at[k])) * win.a[k]
            fh.write(f"{p:.6f} {float(tone.dbm(tone.output_power_w(y_run))):.6f} "
                     f"{float(tone.dbm(tone.output_power_w(y_law))):.6f}\n")
    with open(os.path.join(run_dir, "model_band.txt"), "w") as fh:
        # transistors: AC in the fitted inductor form; model: Verilator, one tone of SMALL_PAV_DBM
        fh.write("# f_hz gt_transistors_db gt_model_db\n")
        for f in BAND_PLOT_HZ:
            gt_t = sparams.value_at(extra["f_ac"], extra["gt_ac"], f, f"ac_{FIT_FORM}.txt")
            fh.write(f"{f:.6e} {gt_t:.6f} {model.gain_db(exe, params, f, SMALL_PAV_DBM, work):.6f}\n")

    gt_ref = extra["gt_form"][FIT_FORM]
    out = [
        ("gain_err_db", abs(gt_model - gt_ref)),
        ("oip3_dbm", two.oip3_dbm),
        ("gt_model_db", gt_model),
        ("iip3_dbm", two.iip3_dbm),
        ("im3_dbc", two.im3_dbc),
        ("two_tone_pav_dbm", two.pav_dbm),
        ("params_drift", worst),
    ] + figures
    for name, value in out:
        if not np.isfinite(value):
            raise MeasurementError(f"model bench: {name} is not a finite number ({value!r})")
        print(f"{name} = {float(value)!r}")
    print(f"params_drift_worst: {worst_name}")
    return 0


CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")


def install(runs_dir, out_dir):
    """make model-params: copy each corner's model_params.svh from runs_dir/CORNER/ to out_dir/rebanto_CORNER.svh,
    each read back and checked first (rebanto.modelparams); fails, copying nothing, when a corner is missing."""
    fresh = {}
    for corner in CORNERS:
        path = os.path.join(runs_dir, corner, "model_params.svh")
        if not os.path.isfile(path):
            raise MeasurementError(f"{path}: missing: run the model bench at {corner} first (make signoff or CI)")
        modelparams.read_params(path)
        with open(path) as handle:
            fresh[corner] = handle.read()
    os.makedirs(out_dir, exist_ok=True)
    for corner, text in fresh.items():
        with open(os.path.join(out_dir, f"rebanto_{corner}.svh"), "w") as handle:
            handle.write(text)
        print(f"wrote {os.path.join(out_dir, f'rebanto_{corner}.svh')}")
    return 0


if __name__ == "__main__":
    try:
        if len(sys.argv) > 1:
            if sys.argv[1] != "install" or len(sys.argv) != 4:
                raise MeasurementError("usage: python3 -m rebanto.modelbench [install RUNS_DIR OUT_DIR]")
            sys.exit(install(sys.argv[2], sys.argv[3]))
        sys.exit(main())
    except MeasurementError as exc:
        print(f"error: {exc}", file=sys.stderr)
        sys.exit(1)
