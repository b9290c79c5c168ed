"""Post step of each bench: `python3 -m rebanto.post BENCH`, BENCH in sp, kt, comp, comp_ext, iq, tran, twotone.

Reads the files that the bench deck wrote with `wrdata` in the folder SIGNOFF_DIR, prints the bench's figures one
a line as `name = value` (full precision, so that a Mu of 0.99995 never reads as 1) and exits 0. A figure that
cannot be measured prints `error: <reason>` to stderr and exits 1, so that its row fails.
"""

import os

for _var in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_var, "1")   # benches run side by side; one thread each is plenty here

import re  # noqa: E402
import sys  # noqa: E402

import numpy as np  # noqa: E402

from . import MeasurementError  # noqa: E402
from . import em, sparams, stability, tone, twotone  # noqa: E402
from .io import read_schedule, read_wrdata  # noqa: E402

FORMS = ("series", "shunt", "winding")   # the three forms of the Q-10 inductor model (R7; winding capacitance, D3)
F0 = 2.45e9                               # Hz, centre of the band
BAND = (2.40e9, 2.50e9)                   # Hz, flatness and return-loss band
BAND_WIDE = (2.30e9, 2.60e9)              # Hz, stretch 1 dB band
STABILITY_SPAN = (10e6, 20e9)             # Hz, Mu and K_T rows
RF_SPAN = (0.5e9, 20e9)                   # Hz, design-margin Mu figures (R4)
LOG_POINTS_PER_DECADE = 100               # least density of the log sweeps
LOG_STEP = 10 ** (1.0 / LOG_POINTS_PER_DECADE)
LIN_STEP_MAX = 10e6                       # Hz, coarsest step of the linear sweep around the band
S_NAMES = [f"S_{i}_{j}" for i in range(1, 5) for j in range(1, 5)]
KT_NAMES = ["v_a_ia", "v_b_ia", "v_a_ib", "v_b_ib"]
KT_OUTPUT_DEVICES = ("outp", "outn")
KT_INPUT_DEVICES = ("in1", "cas")
COMP_NAMES = ["vs", "vo", "vi2", "idd", "vsup", "vdsp", "vdsn", "vgdp", "vgdn"]
COMP_SCHEDULE = ["f0_hz", "t_step_s", "n_steps", "t_settle_s", "p_ref_w"]
IQ_NAMES = ["temp_c", "iq_a", "iref_a", "pdc_w"]
IQ_SPAN_C = (-40.0, 85.0)                 # the temperature range of the iq_tracking row
# source EMF and output, both differential; common-mode output; kick EMF; the output stage's current (its two drain
# chokes); the iref pin's voltage and the bench supply's
TRAN_NAMES = ["vs", "vo", "vc", "vk", "iout", "viref", "vsup"]
TRAN_SCHEDULE = ["f0_hz", "t_off_start", "t_off_end", "t_w1_start", "t_w1_end", "t_w2_start", "t_w2_end",
                 "t_kick", "kick_width", "kick_amp_v", "t_early_start", "t_early_end", "t_late_start", "t_late_end",
                 "t_quiet_start", "t_ramp"]
TWOTONE_NAMES = ["vs", "vo"]             # source EMF and output, both differential
TWOTONE_SCHEDULE = ["f1_hz", "f2_hz", "t_step_s", "n_steps", "t_settle_s"]
COMP_POUT_DBM = 3.0                       # the compression row's output power
COMP_EXT_POUT_DBM = 9.0                   # the comp crossing's output power, 6 dB past 3 dBm (R11)


class Refused(MeasurementError):
    """A refused figure, with the figures measured on the way (printed before the reason)."""

    def __init__(self, reason, figures):
        super().__init__(reason)
        self.figures = figures


def _path(run_dir, name):
    return os.path.join(run_dir, name)


# ---------------------------------------------------------------------------------------------------------------
# sp

def load_sp(run_dir, form):
    """(f_log, sdd_log, scc_log, f_lin, sdd_lin, scc_lin) of one inductor form, sweeps checked."""
    out = []
    for sweep in ("log", "lin"):
        name = f"sp_{form}_{sweep}.txt"
        f, vectors = read_wrdata(_path(run_dir, name), S_NAMES, complex_vectors=True)
        if sweep == "log":
            sparams.require_span(f, *STABILITY_SPAN, name, step_ratio=LOG_STEP)
            sparams.require_log_density(f, LOG_POINTS_PER_DECADE, name)
        else:
            sparams.require_span(f, *BAND_WIDE, name)
            sparams.require_lin_step(f, LIN_STEP_MAX, name)
        sdd, scc = sparams.mixed_mode(f, sparams.se_matrix(vectors))
        out += [f, sdd, scc]
    return tuple(out)


def sp_form_figures(run_dir, form):
    """The sp figures of one inductor form, as a dict."""
    f_log, sdd_log, scc_log, f_lin, sdd_lin, scc_lin = load_sp(run_dir, form)
    lin = f"sp_{form}_lin.txt"
    log = f"sp_{form}_log.txt"
    gt_lin = sparams.transducer_gain_db(sdd_lin[:, 1, 0])
    fig = {
        "gt_db": sparams.value_at(f_lin, gt_lin, F0, lin),
        "flat_db": sparams.flatness_db(f_lin, gt_lin, F0, *BAND, lin),
        "flat_wide_db": sparams.flatness_db(f_lin, gt_lin, F0, *BAND_WIDE, lin),
    }
    _, rl_band = sparams.in_band(f_lin, sparams.return_loss_db(sdd_lin[:, 0, 0]), *BAND, lin)
    fig["rl_in_db"] = float(np.min(rl_band))
    # the output's return loss in each mode (Sdd22 against 100 ohm, Scc22 against 25 ohm) and the reverse
    # transmission |Sdd12|, over the wide band and at 2.45 GHz
    for mode, s22 in (("dm", sdd_lin[:, 1, 1]), ("cm", scc_lin[:, 1, 1])):
        rl_out = sparams.return_loss_db(s22, floor=True)
        _, rl_band = sparams.in_band(f_lin, rl_out, *BAND_WIDE, lin)
        fig[f"rl_out_{mode}_db"] = float(np.min(rl_band))
        fig[f"rl_out_{mode}_f0_db"] = sparams.value_at(f_lin, rl_out, F0, lin)
    _, s12_band = sparams.in_band(f_lin, sparams.magnitude_db(sdd_lin[:, 0, 1]), *BAND_WIDE, lin)
    fig["s12dd_max_db"] = float(np.max(s12_band))
    for mode, s in (("dm", sdd_log), ("cm", scc_log)):
        mu = stability.mu(s)
        fig[f"mu_{mode}"], fig[f"f_mu_{mode}"] = stability.least(f_log, mu, *STABILITY_SPAN, log)
        fig[f"mu_{mode}_rf"], fig[f"f_mu_{mode}_rf"] = stability.least(f_log, mu, *RF_SPAN, log)
    re_zin = sparams.common_mode_input_impedance(scc_log[:, 0, 0]).real
    fig["rezin_cm_min_ohm"], fig["f_rezin_cm_min"] = stability.least(f_log, re_zin, *STABILITY_SPAN, log)
    return fig


def _worse(per_form, key, lower_is_worse=True):
    """(value, form) of the worst of the forms; on a tie the first form in FORMS."""
    pick = min if lower_is_worse else max
    form = pick(FORMS, key=lambda fm: per_form[fm][key])
    return per_form[form][key], form


# figures for the datasheet's views, each the worst of the forms: output return loss in both modes, least over
# 2.30 to 2.60 GHz and at 2.45 GHz (lower is worse); the largest |Sdd12| over 2.30 to 2.60 GHz, dB (higher is worse)
SP_VIEW_FIGURES = (("rl_out_dm_db", True), ("rl_out_dm_f0_db", True), ("rl_out_cm_db", True),
                   ("rl_out_cm_f0_db", True), ("s12dd_max_db", False))


def bench_sp(run_dir):
    per_form = {form: sp_form_figures(run_dir, form) for form in FORMS}
    figures = []
    for key, lower_is_worse in (("gt_db", True), ("flat_db", False), ("flat_wide_db", False), ("rl_in_db", True)):
        figures.append((key, _worse(per_form, key, lower_is_worse)[0]))
    for key, lower_is_worse in SP_VIEW_FIGURES:
        figures.append((key, _worse(per_form, key, lower_is_worse)[0]))
    for key in ("mu_dm", "mu_cm", "mu_dm_rf", "mu_cm_rf", "rezin_cm_min_ohm"):
        value, form = _worse(per_form, key)
        f_key = "f_" + (key[:-4] if key.endswith("_ohm") else key)
        figures += [(key, value), (f_key + "_ghz", per_form[form][f_key] / 1e9)]
    for form in FORMS:
        for key in ("gt_db", "flat_db", "flat_wide_db", "rl_in_db", "mu_dm", "mu_cm", "mu_dm_rf", "mu_cm_rf",
                    "rezin_cm_min_ohm"):
            figures.append((f"{key}_{form}", per_form[form][key]))
        for key, _ in SP_VIEW_FIGURES:
            figures.append((f"{key}_{form}", per_form[form][key]))
        for key in ("mu_dm", "mu_cm"):
            figures.append((f"f_{key}_ghz_{form}", per_form[form][f"f_{key}"] / 1e9))
    return figures


# ---------------------------------------------------------------------------------------------------------------
# kt

def load_kt(run_dir, form, dev):
    """(f, K_T, failing) of one device and inductor form: K_T per frequency with R2 applied."""
    name = f"kt_{form}_{dev}.txt"
    f, v = read_wrdata(_path(run_dir, name), KT_NAMES, complex_vectors=True)
    sparams.require_span(f, *STABILITY_SPAN, name, step_ratio=LOG_STEP)
    sparams.require_log_density(f, LOG_POINTS_PER_DECADE, name)
    try:
        y = stability.y_from_injection(v["v_a_ia"], v["v_b_ia"], v["v_a_ib"], v["v_b_ib"])
    except np.linalg.LinAlgError:
        z_det = v["v_a_ia"] * v["v_b_ib"] - v["v_a_ib"] * v["v_b_ia"]
        k = int(np.argmin(np.abs(z_det)))
        raise MeasurementError(f"{name}: the Z matrix is singular at {f[k] / 1e9:.6g} GHz") from None
    inside = (f >= STABILITY_SPAN[0] * (1 - sparams.F_RTOL)) & (f <= STABILITY_SPAN[1] * (1 + sparams.F_RTOL))
    return f[inside], stability.kt(y[inside]), stability.conductance_fails(y[inside])


def bench_kt(run_dir):
    data = {(form, dev): load_kt(run_dir, form, dev)
            for form in FORMS for dev in KT_OUTPUT_DEVICES + KT_INPUT_DEVICES}

    def least_over(keys):
        best = None
        for key in keys:
            f, k, _ = data[key]
            i = int(np.argmin(k))
            if best is None or k[i] < best[0]:
                best = (float(k[i]), float(f[i]))
        return best

    figures = []
    kt_min, f_min = least_over([(fm, d) for fm in FORMS for d in KT_OUTPUT_DEVICES])
    figures += [("kt_min", kt_min), ("f_kt_min_ghz", f_min / 1e9)]
    for dev, short in (("outp", "p"), ("outn", "n")):
        value, f = least_over([(fm, dev) for fm in FORMS])
        figures += [(f"kt_{short}", value), (f"f_kt_{short}_ghz", f / 1e9)]
    n_fail = sum(int(np.count_nonzero(data[(fm, d)][2])) for fm in FORMS for d in KT_OUTPUT_DEVICES)
    figures.append(("n_pos_fail", n_fail))
    kt_in, f_in = least_over([(fm, d) for fm in FORMS for d in KT_INPUT_DEVICES])
    figures += [("kt_in_min", kt_in), ("f_kt_in_min_ghz", f_in / 1e9)]
    for dev in KT_INPUT_DEVICES:
        figures.append((f"kt_{dev}", least_over([(fm, dev) for fm in FORMS])[0]))
    for form in FORMS:
        figures.append((f"kt_min_{form}", least_over([(form, d) for d in KT_OUTPUT_DEVICES])[0]))
    return figures


# ---------------------------------------------------------------------------------------------------------------
# comp

def comp_steps(run_dir):
    """The measured drive steps of a comp run (comp.txt against its schedule comp_sched.txt)."""
    sched = read_schedule(_path(run_dir, "comp_sched.txt"), COMP_SCHEDULE)
    n_steps = sched["n_steps"]
    if not (sched["f0_hz"] > 0 and sched["t_step_s"] > 0 and 0 <= sched["t_settle_s"] < sched["t_step_s"]
            and sched["p_ref_w"] >= 0 and n_steps >= 2 and abs(n_steps - round(n_steps)) < 1e-6):
        raise MeasurementError(f"comp_sched.txt: values out of range: {sched}")
    t, v = read_wrdata(_path(run_dir, "comp.txt"), COMP_NAMES)
    return tone.measure_steps(t, v, sched["f0_hz"], sched["t_step_s"], int(round(n_steps)), sched["t_settle_s"],
                              sched["p_ref_w"])


def comp_figures(steps):
    fig = tone.compression_figures(steps, COMP_POUT_DBM)
    order = ["gain_ss_db", "comp_db", "comp1_db", "p1db_dbm", "p1db_lower_bound_dbm", "pout_max_dbm", "pdc_mw",
             "idd_ma", "vds_max_v", "vgd_max_v", "pav_max_dbm", "vds_max_sweep_v", "vgd_max_sweep_v"]
    return [(key, fig[key]) for key in order if key in fig]


def em_figures(idd_ma):
    """em_ratio of the drawn core's DC paths (rebanto.em) at the supply current of the 3 dBm point, from the
    layout's table (build/layout/dc_paths.txt, or the file that REBANTO_DC_PATHS names). Each half's current is
    taken as half the whole supply current, which overstates the output stage's share by the input stage's and
    the bias's."""
    i_half = idd_ma / 2 * 1e-3
    ratio, _ = em.worst(em.read_table(os.environ.get("REBANTO_DC_PATHS", em.TABLE)), i_half)
    return [("em_ratio", ratio), ("i_half_ma", i_half * 1e3)]


def bench_comp(run_dir):
    figures = comp_figures(comp_steps(run_dir))
    return figures + em_figures(dict(figures)["idd_ma"])


def bench_comp_ext(run_dir):
    """The comp crossing (R11): the comp figures at 3 dBm, then the output devices' drain-source and gate-drain
    peaks up to COMP_EXT_POUT_DBM output (6 dB past 3 dBm), and the available drive at both output powers."""
    steps = comp_steps(run_dir)
    figures = comp_figures(steps)
    at_3 = tone.peaks_up_to(steps, COMP_POUT_DBM)
    at_ext = tone.peaks_up_to(steps, COMP_EXT_POUT_DBM)
    name = f"{COMP_EXT_POUT_DBM:g}dbm"
    figures += [(f"vds_max_{name}_v", at_ext["vds_max_v"]), (f"vgd_max_{name}_v", at_ext["vgd_max_v"]),
                ("pav_3dbm_dbm", at_3["pav_dbm"]), (f"pav_{name}_dbm", at_ext["pav_dbm"]),
                ("drive_past_3dbm_db", at_ext["pav_dbm"] - at_3["pav_dbm"])]
    return figures


# ---------------------------------------------------------------------------------------------------------------
# iq

def temperature_name(temp_c):
    """-40 -> 'm40', 27 -> '27', 27.5 -> '27p5'."""
    text = f"{round(abs(temp_c), 3):g}".replace(".", "p")
    return ("m" if temp_c < 0 and text != "0" else "") + text


def bench_iq(run_dir):
    name = "iq.txt"
    _, v = read_wrdata(_path(run_dir, name), IQ_NAMES, increasing=False)
    temp, iq, iref, pdc = v["temp_c"], v["iq_a"], v["iref_a"], v["pdc_w"]
    if np.any((temp < -60) | (temp > 175)):
        raise MeasurementError(f"{name}: temp_c {temp.tolist()} holds values that are no bench temperature")
    if len(np.unique(np.round(temp, 6))) != len(temp):
        raise MeasurementError(f"{name}: a temperature repeats in {temp.tolist()}")
    if temp.min() > IQ_SPAN_C[0] + 1e-6 or temp.max() < IQ_SPAN_C[1] - 1e-6:
        raise MeasurementError(
            f"{name}: temperatures {temp.tolist()} do not span {IQ_SPAN_C[0]:g} to {IQ_SPAN_C[1]:g} C")
    room = np.nonzero(np.abs(temp - 27.0) < 1e-6)[0]
    if len(room) == 0:
        raise MeasurementError(f"{name}: no 27 C point in {temp.tolist()}")
    r = int(room[0])
    if iq[r] <= 0 or np.any(iref <= 0):
        raise MeasurementError(f"{name}: Iq at 27 C is {iq[r]!r} A and iref_a {iref.tolist()}; both must be positive")
    deviation = np.abs(iq - iq[r]) / iq[r] * 100.0
    figures = [("iq_dev_pct", float(np.max(deviation))), ("t_iq_dev_c", float(temp[int(np.argmax(deviation))])),
               ("iq_ma", float(iq[r] * 1e3)), ("pdc_idle_mw", float(pdc[r] * 1e3))]
    for t_c, ratio in zip(temp, iq / iref):
        figures.append((f"ratio_{temperature_name(t_c)}", float(ratio)))
    return figures


# ---------------------------------------------------------------------------------------------------------------
# tran

TRAN_HARMONICS = ("hd2_dm_dbc", "hd3_dm_dbc", "hd2_cm_dbc", "tone_pav_dbm", "tone_pout_dbm")


def iref_idle_figures(t, viref, vsup, window):
    """The iref pin's compliance at idle: its mean voltage over the window (the quiet window: powered up, no tone,
    the kick rung down), viref_idle_v, and the bench supply's margin above it, iref_headroom_v (the voltage left
    across a reference source fed from that supply)."""
    v_pin = tone.window_mean(t, viref, *window, "tran idle window viref")
    v_sup = tone.window_mean(t, vsup, *window, "tran idle window vsup")
    return [("viref_idle_v", v_pin), ("iref_headroom_v", v_sup - v_pin)]


def bench_tran(run_dir):
    s = read_schedule(_path(run_dir, "tran_sched.txt"), TRAN_SCHEDULE)
    if not s["f0_hz"] > 0:
        raise MeasurementError(f"tran_sched.txt: f0_hz is {s['f0_hz']!r}")
    t, v = read_wrdata(_path(run_dir, "tran.txt"), TRAN_NAMES)
    kick = tone.Kick(t_start=s["t_kick"], width=s["kick_width"], amplitude=s["kick_amp_v"],
                     early=(s["t_early_start"], s["t_early_end"]), late=(s["t_late_start"], s["t_late_end"]),
                     quiet_start=s["t_quiet_start"])
    fig, failures = tone.function_figures(
        t, v["vs"], v["vo"], v["vc"], v["vk"], s["f0_hz"], (s["t_off_start"], s["t_off_end"]),
        (s["t_w1_start"], s["t_w1_end"]), (s["t_w2_start"], s["t_w2_end"]), kick)
    keys = ("residual_dbc", "drift_db", "quiet_dbc", "quiet_cm_dbc", "kick_decay_dm_db", "kick_decay_cm_db",
            "settle_ns") + TRAN_HARMONICS
    checks = [(key, fig[key]) for key in keys if key in fig]
    checks += iref_idle_figures(t, v["viref"], v["vsup"], (s["t_quiet_start"], s["t_off_end"]))
    try:
        checks.append(("t_powerup_ns", 1e9 * tone.powerup_time(t, v["iout"], s["t_ramp"],
                                                               (s["t_off_start"], s["t_off_end"]), kick)))
    except tone.NotSettled as err:
        failures.append(str(err))
    if failures:
        raise Refused("tran: gain figure refused (R3, V1): " + "; ".join(failures), checks)
    return [("gain_db", fig["gain_db"])] + checks


# ---------------------------------------------------------------------------------------------------------------
# twotone (outside CI: make oip3-transistors)

def bench_twotone(run_dir):
    """OIP3 of the whole driver from two equal tones at each drive step (rebanto.twotone)."""
    s = read_schedule(_path(run_dir, "twotone_sched.txt"), TWOTONE_SCHEDULE)
    n_steps = s["n_steps"]
    if not (0 < s["f1_hz"] < s["f2_hz"] and n_steps >= 1 and abs(n_steps - round(n_steps)) < 1e-6):
        raise MeasurementError(f"twotone_sched.txt: values out of range: {s}")
    t, v = read_wrdata(_path(run_dir, "twotone.txt"), TWOTONE_NAMES)
    steps = twotone.measure_steps(t, v["vs"], v["vo"], s["f1_hz"], s["f2_hz"], s["t_step_s"], int(round(n_steps)),
                                  s["t_settle_s"], guard=tone.STEP_GUARD_CYCLES / s["f2_hz"])
    return twotone.figures(steps)


# ---------------------------------------------------------------------------------------------------------------

BENCHES = {"sp": bench_sp, "kt": bench_kt, "comp": bench_comp, "comp_ext": bench_comp_ext, "iq": bench_iq,
           "tran": bench_tran, "twotone": bench_twotone}
NAME_RE = re.compile(r"^[A-Za-z_][A-Za-z0-9_]*$")


def format_figures(figures):
    """Lines `name = value`, value at full precision (repr of a float); refuses a bad name or a non-finite value."""
    lines = []
    for name, value in figures:
        if not NAME_RE.match(name):
            raise MeasurementError(f"figure name {name!r} is not letters, digits and underscores")
        value = float(value)
        if not np.isfinite(value):
            raise MeasurementError(f"{name} is {value!r}, not a finite number")
        lines.append(f"{name} = {value!r}")
    return lines


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    try:
        if len(argv) != 1 or argv[0] not in BENCHES:
            raise MeasurementError(f"usage: python3 -m rebanto.post BENCH, BENCH in {', '.join(BENCHES)}")
        run_dir = os.environ.get("SIGNOFF_DIR", "")
        if not run_dir:
            raise MeasurementError("SIGNOFF_DIR is not set: the folder where the deck ran and wrote its files")
        if not os.path.isdir(run_dir):
            raise MeasurementError(f"SIGNOFF_DIR {run_dir} is not a folder")
        lines = format_figures(BENCHES[argv[0]](run_dir))
    except MeasurementError as err:
        measured = []
        try:
            measured = format_figures(getattr(err, "figures", []))
        except MeasurementError:
            pass
        if measured:
            print("\n".join(measured), flush=True)
        print(f"error: {err}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
