"""Plots for the documentation, one function a plot, each drawn from run folders of signoff (BENCH/CORNER).

    python3 -m rebanto.plots RUN_DIR OUT.png [TITLE]                 GT(f) and Mu of one sp run, all inductor forms
    python3 -m rebanto.plots PLOT OUT.png CAPTION RUN_DIR [...]      PLOT in gt_mu, pout_gain, iq_temp,
                                                                      model_vs_transistors

A run folder's name is its corner (signoff writes BENCH/CORNER). The caption names the run (the command and the
configuration) and the source of the figures (extracted core, schematic or model); it is printed over the plot.
Every plot is about 800 x 320 px (8 x 3.2 in at 100 dpi). A missing or garbled file raises MeasurementError.
"""

import os
import sys
import textwrap

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from . import MeasurementError, sparams, stability, tone  # noqa: E402
from .io import read_wrdata  # noqa: E402
from .post import (COMP_POUT_DBM, F0, FORMS, IQ_NAMES, STABILITY_SPAN, bench_iq, comp_steps,  # noqa: E402
                   load_sp)

SIZE_IN = (8, 3.2)
DPI = 100
CAPTION_CHARS = 130                      # a longer caption wraps onto a second line
IQ_BAND_PCT = 15.0                       # the iq_tracking row: within 15 % of the 27 C value
GAIN_MIN_DB = 10.0                       # the gain row
MU_AXIS_MAX = 3.0                        # Mu axes are clipped here; the rows judge the least value
MODEL_SWEEP = ("pav_dbm", "pout_transistors_dbm", "pout_model_dbm")
MODEL_BAND = ("f_hz", "gt_transistors_db", "gt_model_db")


def _corner(run_dir):
    return os.path.basename(os.path.normpath(str(run_dir)))


def _figure(panels=2):
    fig, axes = plt.subplots(1, panels, figsize=SIZE_IN, dpi=DPI)
    return fig, (axes if panels > 1 else [axes])


def _finish(fig, axes, out_png, caption):
    for ax in axes:
        ax.grid(True, which="both", linewidth=0.3)
    lines = textwrap.wrap(caption, CAPTION_CHARS) if caption else []
    if lines:
        fig.suptitle("\n".join(lines), fontsize=7)
    fig.tight_layout(rect=(0, 0, 1, 1 - 0.045 * len(lines) - 0.01) if lines else None)
    fig.savefig(out_png, dpi=DPI)
    plt.close(fig)
    return out_png


def _need_runs(run_dirs, what):
    if not run_dirs:
        raise MeasurementError(f"{what}: no run folder given")
    for run_dir in run_dirs:
        if not os.path.isdir(run_dir):
            raise MeasurementError(f"{what}: run folder {run_dir} is missing")


def plot_sp(run_dir, out_png, title=None):
    """Write a PNG of transducer gain (linear sweep) and Mu DM/CM (log sweep) against frequency; returns out_png."""
    fig, (ax_gain, ax_mu) = plt.subplots(1, 2, figsize=SIZE_IN, dpi=DPI)
    for form, style in zip(FORMS, ("-", "--", ":")):
        f_log, sdd_log, scc_log, f_lin, sdd_lin, _ = load_sp(run_dir, form)
        ax_gain.plot(f_lin / 1e9, sparams.transducer_gain_db(sdd_lin[:, 1, 0]), style, label=f"{form} L")
        ax_mu.semilogx(f_log / 1e9, stability.mu(sdd_log), style, color="C0", label=f"DM, {form} L")
        ax_mu.semilogx(f_log / 1e9, stability.mu(scc_log), style, color="C1", label=f"CM, {form} L")
    ax_gain.set_xlabel("frequency (GHz)")
    ax_gain.set_ylabel("transducer gain (dB)")
    ax_gain.axvspan(2.40, 2.50, color="0.9")
    ax_gain.legend(fontsize=7)
    ax_mu.axhline(1.0, color="k", linewidth=0.8)
    ax_mu.set_xlabel("frequency (GHz)")
    ax_mu.set_ylabel("Mu (axis clipped at 3)")
    ax_mu.set_ylim(0.0, MU_AXIS_MAX)
    ax_mu.legend(fontsize=7)
    return _finish(fig, (ax_gain, ax_mu), out_png, title)


# ---------------------------------------------------------------------------------------------------------------

def worse_forms(run_dir):
    """The curves of the worst inductor form of one sp run, as the rows pick it (post.bench_sp):
    (form, f_lin, GT dB) of the form with the lower GT at 2.45 GHz, and for each mode "dm", "cm" (form, f_log, Mu)
    of the form with the lower least Mu over 10 MHz to 20 GHz (on a tie the first form)."""
    curves = {}
    for form in FORMS:
        f_log, sdd_log, scc_log, f_lin, sdd_lin, _ = load_sp(run_dir, form)
        gt = sparams.transducer_gain_db(sdd_lin[:, 1, 0])
        curves[form] = {"gt": (sparams.value_at(f_lin, gt, F0, f"sp_{form}_lin.txt"), f_lin, gt)}
        for mode, s in (("dm", sdd_log), ("cm", scc_log)):
            mu = stability.mu(s)
            curves[form][mode] = (stability.least(f_log, mu, *STABILITY_SPAN, f"sp_{form}_log.txt")[0], f_log, mu)
    picked = {}
    for key in ("gt", "dm", "cm"):
        form = min(FORMS, key=lambda fm: curves[fm][key][0])
        picked[key] = (form,) + curves[form][key][1:]
    return picked


def plot_gt_mu(run_dirs, out_png, caption):
    """GT against frequency (2.30-2.60 GHz) and Mu DM (solid) and CM (dashed) against frequency (10 MHz-20 GHz),
    one colour a corner, the worst inductor form of each (named in the legend)."""
    _need_runs(run_dirs, "gt_mu")
    fig, (ax_gain, ax_mu) = _figure()
    for k, run_dir in enumerate(run_dirs):
        corner, picked = _corner(run_dir), worse_forms(run_dir)
        form, f, gt = picked["gt"]
        ax_gain.plot(f / 1e9, gt, color=f"C{k}", label=f"{corner} ({form} L)")
        for mode, style in (("dm", "-"), ("cm", "--")):
            form, f, mu = picked[mode]
            ax_mu.semilogx(f / 1e9, mu, style, color=f"C{k}", label=f"{mode.upper()}, {corner} ({form} L)")
    ax_gain.axvspan(2.40, 2.50, color="0.9")
    ax_gain.axhline(GAIN_MIN_DB, color="k", linewidth=0.8)
    ax_gain.set_xlabel("frequency (GHz)")
    ax_gain.set_ylabel("transducer gain (dB)")
    ax_gain.legend(fontsize=7)
    ax_mu.axhline(1.0, color="k", linewidth=0.8)
    ax_mu.set_ylim(0.0, MU_AXIS_MAX)
    ax_mu.set_xlabel("frequency (GHz)")
    ax_mu.set_ylabel(f"Mu (axis clipped at {MU_AXIS_MAX:g})")
    ax_mu.legend(fontsize=6, ncol=2)
    return _finish(fig, (ax_gain, ax_mu), out_png, caption)


# ---------------------------------------------------------------------------------------------------------------

def compression_curve(run_dir):
    """(pav_dbm, pout_dbm, figures) of one comp run, the steps in order of available power; figures are
    tone.compression_figures at 3 dBm out plus pav_3dbm_dbm (the drive at 3 dBm out) and, where the gain falls
    1 dB, pav_p1db_dbm (on the step interpolation: Pav = Pout - G, G = G_ss - 1 dB there)."""
    steps = sorted(comp_steps(run_dir), key=lambda s: s.pav_w)
    fig = tone.compression_figures(steps, COMP_POUT_DBM)
    fig["pav_3dbm_dbm"] = tone.peaks_up_to(steps, COMP_POUT_DBM)["pav_dbm"]
    if "p1db_dbm" in fig:
        fig["pav_p1db_dbm"] = fig["p1db_dbm"] - (fig["gain_ss_db"] - 1.0)
    pav = np.array([float(tone.dbm(s.pav_w)) for s in steps])
    pout = np.array([s.pout_dbm for s in steps])
    return pav, pout, fig


def plot_pout_gain(run_dirs, out_png, caption):
    """Pout and transducer gain against available input power, one colour a corner, with the 3 dBm output line,
    the drive and compression at 3 dBm out, and the 1 dB compression point (or its lower bound)."""
    _need_runs(run_dirs, "pout_gain")
    fig, (ax_pout, ax_gain) = _figure()
    for k, run_dir in enumerate(run_dirs):
        corner, color = _corner(run_dir), f"C{k}"
        pav, pout, c = compression_curve(run_dir)
        ax_pout.plot(pav, pout, "o-", markersize=3, color=color, label=corner)
        ax_gain.plot(pav, pout - pav, "o-", markersize=3, color=color,
                     label=f"{corner}: {c['comp_db']:.2f} dB compression at 3 dBm out")
        ax_gain.plot(c["pav_3dbm_dbm"], c["gain_ss_db"] - c["comp_db"], "s", color=color, markersize=6, mfc="none")
        ax_gain.axhline(c["gain_ss_db"] - 1.0, color=color, linestyle=":", linewidth=0.8)
        if "p1db_dbm" in c:
            ax_pout.plot(c["pav_p1db_dbm"], c["p1db_dbm"], "D", color=color, markersize=6, mfc="none",
                         label=f"{corner}: P1dB {c['p1db_dbm']:.2f} dBm out")
        else:
            ax_pout.plot([], [], " ", label=f"{corner}: P1dB above {c['p1db_lower_bound_dbm']:.2f} dBm out")
    ax_pout.axhline(COMP_POUT_DBM, color="k", linewidth=0.8)
    ax_pout.set_xlabel("available input power (dBm)")
    ax_pout.set_ylabel("output power (dBm); line: 3 dBm")
    ax_pout.legend(fontsize=7)
    ax_gain.set_xlabel("available input power (dBm)")
    ax_gain.set_ylabel("transducer gain (dB)")
    ax_gain.legend(fontsize=6, title="square: 3 dBm out; dotted: 1 dB down", title_fontsize=6)
    return _finish(fig, (ax_pout, ax_gain), out_png, caption)


# ---------------------------------------------------------------------------------------------------------------

def plot_iq_temp(run_dir, out_png, caption):
    """Output-stage quiescent current against temperature, with the +-15 % band about its 27 C value."""
    _need_runs([run_dir], "iq_temp")
    figures = dict(bench_iq(run_dir))         # the iq post step's checks: span, 27 C point, no repeats, signs
    _, v = read_wrdata(os.path.join(run_dir, "iq.txt"), IQ_NAMES, increasing=False)
    order = np.argsort(v["temp_c"])
    temp, iq_ma = v["temp_c"][order], v["iq_a"][order] * 1e3
    iq27 = figures["iq_ma"]
    fig, (ax,) = _figure(1)
    ax.axhspan(iq27 * (1 - IQ_BAND_PCT / 100), iq27 * (1 + IQ_BAND_PCT / 100), color="0.9",
               label=f"+-{IQ_BAND_PCT:g} % of {iq27:.3f} mA (27 C)")
    for edge in (1 - IQ_BAND_PCT / 100, 1 + IQ_BAND_PCT / 100):
        ax.axhline(iq27 * edge, color="0.5", linestyle="--", linewidth=0.8)
    ax.axhline(iq27, color="k", linewidth=0.8)
    ax.set_ylim(iq27 * (1 - 1.4 * IQ_BAND_PCT / 100), iq27 * (1 + 1.4 * IQ_BAND_PCT / 100))
    ax.plot(temp, iq_ma, "o-", label=f"{_corner(run_dir)}: largest deviation {figures['iq_dev_pct']:.2f} % "
                                     f"at {figures['t_iq_dev_c']:g} C")
    ax.set_xlabel("temperature (C)")
    ax.set_ylabel("output-stage Iq, both sides (mA)")
    ax.legend(fontsize=7)
    return _finish(fig, [ax], out_png, caption)


# ---------------------------------------------------------------------------------------------------------------

def read_columns(path, names):
    """A table of the model bench: a header line "# name1 name2 ..." (exactly `names`), then one row of numbers a
    line; the first column strictly increasing, at least two rows. Returns {name: array}."""
    label = os.path.basename(str(path))
    if not os.path.isfile(path):
        raise MeasurementError(f"{label}: missing file ({path})")
    with open(path, encoding="ascii", errors="replace") as handle:
        lines = [(n, line.split()) for n, line in enumerate(handle, start=1) if line.strip()]
    want = "# " + " ".join(names)
    if not lines or lines[0][1] != want.split():
        got = " ".join(lines[0][1]) if lines else "nothing"
        raise MeasurementError(f"{label}: line 1 must be the header {want!r}, found {got!r}")
    rows = []
    for n, words in lines[1:]:
        if len(words) != len(names):
            raise MeasurementError(f"{label}: line {n} has {len(words)} columns, expected {len(names)} "
                                   f"({', '.join(names)})")
        row = []
        for col, word in enumerate(words, start=1):
            try:
                value = float(word)
            except ValueError:
                value = None
            if value is None or not np.isfinite(value):
                raise MeasurementError(f"{label}: line {n}, column {col} ({names[col - 1]}): {word!r} is not a "
                                       f"finite number")
            row.append(value)
        rows.append(row)
    if len(rows) < 2:
        raise MeasurementError(f"{label}: {len(rows)} data rows, at least 2 needed")
    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) <= 0):
        k = int(np.argmax(np.diff(data[:, 0]) <= 0)) + 1
        raise MeasurementError(f"{label}: data row {k + 1}, column 1 ({names[0]}): {data[k, 0]!r} does not increase "
                               f"from the row before ({data[k - 1, 0]!r})")
    return {name: data[:, i] for i, name in enumerate(names)}


def plot_model_vs_transistors(run_dirs, out_png, caption):
    """From the model bench's run folders (model_sweep.txt, model_band.txt): Pout against Pav and GT against
    frequency, transistors (solid) and model (dashed), one colour a corner."""
    _need_runs(run_dirs, "model_vs_transistors")
    fig, (ax_pout, ax_gt) = _figure()
    for k, run_dir in enumerate(run_dirs):
        corner, color = _corner(run_dir), f"C{k}"
        sweep = read_columns(os.path.join(run_dir, "model_sweep.txt"), MODEL_SWEEP)
        band = read_columns(os.path.join(run_dir, "model_band.txt"), MODEL_BAND)
        ax_pout.plot(sweep["pav_dbm"], sweep["pout_transistors_dbm"], "-", color=color, label=f"{corner} transistors")
        ax_pout.plot(sweep["pav_dbm"], sweep["pout_model_dbm"], "--", color=color, label=f"{corner} model")
        ax_gt.plot(band["f_hz"] / 1e9, band["gt_transistors_db"], "-", color=color, label=f"{corner} transistors")
        ax_gt.plot(band["f_hz"] / 1e9, band["gt_model_db"], "--", color=color, label=f"{corner} model")
    ax_pout.axhline(COMP_POUT_DBM, color="k", linewidth=0.8)
    ax_pout.set_xlabel("available input power (dBm)")
    ax_pout.set_ylabel("output power (dBm); line: 3 dBm")
    ax_pout.legend(fontsize=7)
    ax_gt.axvline(F0 / 1e9, color="k", linewidth=0.8)
    ax_gt.set_xlabel("frequency (GHz); line: 2.45 GHz")
    ax_gt.set_ylabel("transducer gain (dB)")
    ax_gt.legend(fontsize=7)
    return _finish(fig, (ax_pout, ax_gt), out_png, caption)


def _iq_temp(run_dirs, out_png, caption):
    if len(run_dirs) != 1:
        raise MeasurementError(f"iq_temp takes one run folder, got {len(run_dirs)}")
    return plot_iq_temp(run_dirs[0], out_png, caption)


PLOTS = {"gt_mu": plot_gt_mu, "pout_gain": plot_pout_gain, "iq_temp": _iq_temp,
         "model_vs_transistors": plot_model_vs_transistors}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    try:
        if argv and argv[0] in PLOTS:
            if len(argv) < 4:
                raise MeasurementError(f"usage: python3 -m rebanto.plots {argv[0]} OUT.png CAPTION RUN_DIR [...]")
            PLOTS[argv[0]](argv[3:], argv[1], argv[2])
        elif len(argv) in (2, 3):
            plot_sp(*argv)
        else:
            raise MeasurementError("usage: python3 -m rebanto.plots RUN_DIR OUT.png [TITLE], or "
                                   f"python3 -m rebanto.plots PLOT OUT.png CAPTION RUN_DIR [...], PLOT in "
                                   f"{', '.join(PLOTS)}")
    except MeasurementError as err:
        print(f"error: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
