"""Large-signal figures at one tone: harmonic fits over whole cycles, the compression sweep, the function checks.

Powers are those of the 100 ohm differential fixture (two 50 ohm halves). A source of open-circuit EMF with
fundamental amplitude |Vs1| (peak) behind 100 ohm has available power Pav = |Vs1|^2 / (8 * 100); a fundamental of
amplitude |Vo1| across the 100 ohm load delivers Pout = |Vo1|^2 / (2 * 100); the transducer gain is Pout / Pav.
"""

from dataclasses import dataclass

import numpy as np

from . import MeasurementError

N_HARMONICS = 5      # the fit holds DC, the fundamental and harmonics 2..5
R_SOURCE = 100.0     # ohm, differential source
R_LOAD = 100.0       # ohm, differential load
DB_FLOOR = -200.0    # dB; a ratio below it (a signal exactly silent to the file's digits) is printed as the floor


def available_power_w(vs1):
    """Pav = |Vs1|^2 / (8 R_source), Vs1 the peak EMF."""
    return np.abs(vs1) ** 2 / (8.0 * R_SOURCE)


def output_power_w(vo1):
    """Pout = |Vo1|^2 / (2 R_load), Vo1 the peak voltage across the load."""
    return np.abs(vo1) ** 2 / (2.0 * R_LOAD)


def dbm(p_w):
    return 10.0 * np.log10(p_w / 1e-3)


def ratio_db(num, den):
    """20 log10(num / den) for amplitudes, held at DB_FLOOR when num is zero."""
    if num <= 0:
        return DB_FLOOR
    return max(DB_FLOOR, 20.0 * np.log10(num / den))


def whole_cycles(t_start, t_end, f0, what):
    """(t_start, t_start + n / f0): the largest whole number n >= 1 of cycles of f0 that fits in [t_start, t_end]."""
    n = int(np.floor((t_end - t_start) * f0 + 1e-6))
    if n < 1:
        raise MeasurementError(
            f"{what}: the window {t_start:.6g} to {t_end:.6g} s holds no whole cycle of {f0 / 1e9:.6g} GHz")
    return t_start, t_start + n / f0


def _window(t, x, t0, t1, what):
    """The samples in [t0, t1], the window's ends added by linear interpolation, and their trapezoid weights."""
    tol = 1e-6 * (t1 - t0)
    if t[0] > t0 + tol or t[-1] < t1 - tol:
        raise MeasurementError(
            f"{what}: the window {t0:.6g} to {t1:.6g} s is not inside the data ({t[0]:.6g} to {t[-1]:.6g} s)")
    t1 = min(t1, t[-1])
    t0 = max(t0, t[0])
    inside = (t > t0) & (t < t1)
    tw = np.concatenate(([t0], t[inside], [t1]))
    xw = np.concatenate(([np.interp(t0, t, x)], x[inside], [np.interp(t1, t, x)]))
    dt = np.diff(tw)
    keep = np.concatenate(([True], dt > 0))
    tw, xw = tw[keep], xw[keep]
    dt = np.diff(tw)
    weights = np.zeros_like(tw)
    weights[:-1] += dt / 2.0
    weights[1:] += dt / 2.0
    return tw, xw, weights


@dataclass
class ToneFit:
    """x(t) ~ dc + sum_h Re(phasors[h-1] exp(j h w0 (t - t0))) over [t0, t1], a whole number of cycles."""
    t0: float
    t1: float
    dc: float
    phasors: np.ndarray     # complex peak phasors of harmonics 1..N_HARMONICS
    residual_rms: float     # rms of x minus the whole fit (DC included) over the window

    @property
    def amplitude(self):
        """Peak amplitude of the fundamental."""
        return float(np.abs(self.phasors[0]))


def fit_tone(t, x, f0, t0, t1, what, n_harmonics=N_HARMONICS):
    """Least-squares fit of DC + harmonics 1..n of f0 to x over [t0, t1].

    The samples are weighted by their trapezoid share of the window, so the fit minimises the integral of the
    squared error over time whatever the simulator's steps. The window must be a whole number of cycles (see
    whole_cycles), and the largest step in it at most a quarter period of the highest harmonic fitted.
    """
    t = np.asarray(t, dtype=float)
    x = np.asarray(x, dtype=float)
    tw, xw, weights = _window(t, x, t0, t1, what)
    max_step = 1.0 / (4.0 * n_harmonics * f0)
    if len(tw) < 2 * (2 * n_harmonics + 1) or np.max(np.diff(tw)) > max_step * (1 + 1e-6):
        raise MeasurementError(
            f"{what}: time steps up to {np.max(np.diff(tw)):.3g} s in {t0:.6g} to {t1:.6g} s, coarser than "
            f"{max_step:.3g} s (a quarter period of harmonic {n_harmonics})")
    phase = 2.0 * np.pi * f0 * (tw - t0)
    columns = [np.ones_like(tw)]
    for h in range(1, n_harmonics + 1):
        columns += [np.cos(h * phase), np.sin(h * phase)]
    basis = np.stack(columns, axis=1)
    root_w = np.sqrt(weights)
    coef, *_ = np.linalg.lstsq(basis * root_w[:, None], xw * root_w, rcond=None)
    residual = xw - basis @ coef
    residual_rms = float(np.sqrt(np.sum(weights * residual ** 2) / np.sum(weights)))
    # a cos(h w t) + b sin(h w t) = Re((a - j b) exp(j h w t))
    phasors = coef[1::2] - 1j * coef[2::2]
    return ToneFit(t0=t0, t1=t1, dc=float(coef[0]), phasors=phasors, residual_rms=residual_rms)


def window_mean(t, x, t0, t1, what):
    """Time average of x over [t0, t1] (trapezoid rule)."""
    tw, xw, weights = _window(np.asarray(t, float), np.asarray(x, float), t0, t1, what)
    return float(np.sum(weights * xw) / np.sum(weights))


def window_rms_ac(t, x, t0, t1, what):
    """rms of x minus its own mean over [t0, t1]."""
    tw, xw, weights = _window(np.asarray(t, float), np.asarray(x, float), t0, t1, what)
    mean = np.sum(weights * xw) / np.sum(weights)
    return float(np.sqrt(np.sum(weights * (xw - mean) ** 2) / np.sum(weights)))


def window_max(t, x, t0, t1, what):
    """Largest value of x over [t0, t1]."""
    _, xw, _ = _window(np.asarray(t, float), np.asarray(x, float), t0, t1, what)
    return float(np.max(xw))


# ---------------------------------------------------------------------------------------------------------------
# Compression sweep (comp bench)

@dataclass
class Step:
    """One drive level of the compression sweep, measured over its fit window."""
    index: int              # position in the deck's schedule
    pav_w: float
    pout_w: float
    interstage: float       # |Vi2_1| / |Vs_1|
    pdc_w: float            # mean supply power over the window, reference included
    vds_max: float          # largest instantaneous drain-source voltage of either output device
    vgd_max: float          # largest |gate-drain voltage| of either output device
    idd_a: float = float("nan")   # mean supply current over the window (the reference's 100 uA not included)

    @property
    def gain_db(self):
        return 10.0 * np.log10(self.pout_w / self.pav_w)

    @property
    def pout_dbm(self):
        return float(dbm(self.pout_w))


STEP_GUARD_CYCLES = 0.01   # the fit window of a step ends at least this far before the step's end


def measure_steps(t, v, f0, t_step, n_steps, t_settle, p_ref_w):
    """One Step per drive level k: the fit window runs from k t_step + t_settle over whole cycles of f0 within
    the step, ending at least STEP_GUARD_CYCLES before the step's end, so that a sample at the boundary, which may
    already carry the next drive, stays out. v holds the comp vectors vs, vo, vi2, idd, vsup, vdsp, vdsn, vgdp,
    vgdn."""
    steps = []
    guard = STEP_GUARD_CYCLES / f0
    for k in range(n_steps):
        what = f"comp step {k}"
        t0, t1 = whole_cycles(k * t_step + t_settle, (k + 1) * t_step - guard, f0, what)
        vs1 = fit_tone(t, v["vs"], f0, t0, t1, what + " vs").phasors[0]
        vo1 = fit_tone(t, v["vo"], f0, t0, t1, what + " vo").phasors[0]
        vi1 = fit_tone(t, v["vi2"], f0, t0, t1, what + " vi2").phasors[0]
        if abs(vs1) == 0 or abs(vo1) == 0:
            raise MeasurementError(f"{what}: no fundamental at {'vs' if abs(vs1) == 0 else 'vo'}")
        pdc = window_mean(t, v["vsup"] * v["idd"], t0, t1, what + " supply") + p_ref_w
        idd = window_mean(t, v["idd"], t0, t1, what + " supply current")
        vds = max(window_max(t, v["vdsp"], t0, t1, what), window_max(t, v["vdsn"], t0, t1, what))
        vgd = max(window_max(t, np.abs(v["vgdp"]), t0, t1, what), window_max(t, np.abs(v["vgdn"]), t0, t1, what))
        steps.append(Step(index=k, pav_w=float(available_power_w(vs1)), pout_w=float(output_power_w(vo1)),
                          interstage=float(abs(vi1) / abs(vs1)), pdc_w=pdc, vds_max=vds, vgd_max=vgd,
                          idd_a=float(idd)))
    return steps


def _sorted_steps(steps):
    """The steps in order of available power, refused when fewer than two or when two have the same drive."""
    if len(steps) < 2:
        raise MeasurementError("comp: fewer than two drive steps")
    steps = sorted(steps, key=lambda s: s.pav_w)
    for lower, upper in zip(steps, steps[1:]):
        if upper.pav_w <= lower.pav_w * (1 + 1e-9):
            raise MeasurementError(f"comp: steps {lower.index} and {upper.index} have the same drive")
    return steps


def _bracket(p_out, pout_target_dbm):
    """(j, frac): p_out[j] is the first step at or above the target, frac its share of the way from step j - 1."""
    reached = np.nonzero(p_out >= pout_target_dbm)[0]
    if len(reached) == 0:
        raise MeasurementError(
            f"comp: no step reaches {pout_target_dbm:g} dBm out (largest {np.max(p_out):.3f} dBm)")
    j = int(reached[0])
    if j == 0:
        raise MeasurementError(
            f"comp: the smallest drive already gives {p_out[0]:.3f} dBm out, at or above {pout_target_dbm:g} dBm; "
            f"no small-signal reference below it")
    return j, (pout_target_dbm - p_out[j - 1]) / (p_out[j] - p_out[j - 1])


def peaks_up_to(steps, pout_target_dbm):
    """{"vds_max_v", "vgd_max_v", "pav_dbm"} up to pout_target_dbm output.

    The steps are taken in order of available power. Each peak is the largest of the steps below the target and
    the value at the target, interpolated linearly in output power (dBm) between the step that first reaches it
    and the one below; pav_dbm is the available power at the target, interpolated the same way.
    """
    steps = _sorted_steps(steps)
    p_out = np.array([s.pout_dbm for s in steps])
    j, frac = _bracket(p_out, pout_target_dbm)
    fig = {}
    for name in ("vds_max", "vgd_max"):
        peaks = np.array([getattr(s, name) for s in steps])
        fig[name + "_v"] = max(float(np.max(peaks[:j])), float(peaks[j - 1] + frac * (peaks[j] - peaks[j - 1])))
    p_av = np.array([float(dbm(s.pav_w)) for s in steps])
    fig["pav_dbm"] = float(p_av[j - 1] + frac * (p_av[j] - p_av[j - 1]))
    return fig


def sweep_peaks(steps):
    """{"pav_max_dbm", "vds_max_sweep_v", "vgd_max_sweep_v"}: the largest available power of the sweep and the
    output devices' largest drain-source and gate-drain voltages over every step, whatever its drive (the ratings
    that the sweep's largest drive reaches)."""
    steps = _sorted_steps(steps)
    return {"pav_max_dbm": float(dbm(steps[-1].pav_w)),
            "vds_max_sweep_v": float(max(s.vds_max for s in steps)),
            "vgd_max_sweep_v": float(max(s.vgd_max for s in steps))}


def compression_figures(steps, pout_target_dbm=3.0):
    """Figures of the compression sweep at pout_target_dbm output.

    The steps are taken in order of available power (the smallest drive is the small-signal reference,
    whatever order the schedule ran them in). The target is bracketed by the first step that reaches it and the
    one below; gain (dB) and interstage gain (dB) are interpolated linearly in output power (dBm) between them.
    """
    steps = _sorted_steps(steps)
    p_out = np.array([s.pout_dbm for s in steps])
    gain = np.array([s.gain_db for s in steps])
    inter = np.array([20.0 * np.log10(s.interstage) for s in steps])

    fig = {"gain_ss_db": float(gain[0]), "pout_max_dbm": float(np.max(p_out))}
    j, frac = _bracket(p_out, pout_target_dbm)

    def at_target(y):
        return float(y[j - 1] + frac * (y[j] - y[j - 1]))

    fig["comp_db"] = float(gain[0] - at_target(gain))
    fig["comp1_db"] = float(inter[0] - at_target(inter))
    fig["pdc_mw"] = 1e3 * max(s.pdc_w for s in steps[:j + 1])
    fig["idd_ma"] = 1e3 * max(s.idd_a for s in steps[:j + 1])
    peaks = peaks_up_to(steps, pout_target_dbm)
    fig["vds_max_v"], fig["vgd_max_v"] = peaks["vds_max_v"], peaks["vgd_max_v"]
    fig.update(sweep_peaks(steps))

    # 1 dB compression point: the first step whose gain is 1 dB below the small-signal gain, and the one before
    below = np.nonzero(gain <= gain[0] - 1.0)[0]
    if len(below):
        m = int(below[0])
        frac1 = (gain[m - 1] - (gain[0] - 1.0)) / (gain[m - 1] - gain[m])
        fig["p1db_dbm"] = float(p_out[m - 1] + frac1 * (p_out[m] - p_out[m - 1]))
    else:
        fig["p1db_lower_bound_dbm"] = float(np.max(p_out))
    return fig


# ---------------------------------------------------------------------------------------------------------------
# Function after power-up (tran bench), with the checks of R3 and V1

RESIDUAL_MAX_DBC = -40.0   # the fit must explain the output to -40 dBc: otherwise something else oscillates
DRIFT_MAX_DB = 0.05        # the fundamental must hold between the two windows: otherwise it is still moving
QUIET_MAX_DBC = -40.0      # the tone-off output must be quiet, against the tone-on fundamental of window 2
SETTLE_BAND_DB = 0.1       # settle_ns: the envelope within 0.1 dB of its final amplitude
TONE_ON_FRACTION = 0.01    # the tone starts where |vs| first exceeds 1 % of its window-2 amplitude
KICK_DECAY_MIN_DB = 20.0   # V1: after the kick each mode's ring falls at least 20 dB from the early window to the late
KICK_LEVEL_TOL = 0.01      # the kick's EMF: within 1 % of its scheduled amplitude in its pulse, below 1 % of it outside
KICK_RESPONSE_MIN = 1e-5   # the early window's ring must reach 1e-5 of the kick's EMF, far above the simulator's floor


@dataclass
class Kick:
    """The V1 kick and its windows (seconds; the amplitude in volts, the EMF of the kicked side)."""
    t_start: float          # the pulse starts
    width: float            # the whole pulse, edges included
    amplitude: float
    early: tuple            # (start, end) of the first ring-down window
    late: tuple             # (start, end) of the second, as long as the first
    quiet_start: float      # the quiet window runs from here to the tone-off window's end


def window_rms_detrended(t, x, t0, t1, what):
    """rms of x about its least-squares straight line over [t0, t1] (trapezoid weights).

    The line takes out the slow drift of the bias, which is still settling in the tone-off window; a ring of a
    cycle or more in the window stays in the residual.
    """
    tw, xw, weights = _window(np.asarray(t, float), np.asarray(x, float), t0, t1, what)
    u = (tw - tw[0]) / (tw[-1] - tw[0]) - 0.5
    basis = np.stack([np.ones_like(u), u], axis=1)
    root_w = np.sqrt(weights)
    coef, *_ = np.linalg.lstsq(basis * root_w[:, None], xw * root_w, rcond=None)
    residual = xw - basis @ coef
    return float(np.sqrt(np.sum(weights * residual ** 2) / np.sum(weights)))


def check_kick_source(t, vk, kick):
    """The kick's EMF ran as scheduled: its amplitude inside the pulse, nothing outside it (else MeasurementError)."""
    t = np.asarray(t, float)
    vk = np.asarray(vk, float)
    guard = 1e-3 * kick.width
    inside = (t >= kick.t_start - guard) & (t <= kick.t_start + kick.width + guard)
    if not inside.any():
        raise MeasurementError(f"tran: no sample inside the kick's pulse at {kick.t_start:.6g} s")
    peak = float(np.max(vk[inside]))
    if abs(peak - kick.amplitude) > KICK_LEVEL_TOL * abs(kick.amplitude):
        raise MeasurementError(
            f"tran: the kick's EMF peaks at {peak:.6g} V in its pulse, not the scheduled {kick.amplitude:.6g} V")
    if (~inside).any():
        stray = float(np.max(np.abs(vk[~inside])))
        if stray > KICK_LEVEL_TOL * abs(kick.amplitude):
            k = int(np.argmax(np.where(~inside, np.abs(vk), -1.0)))
            raise MeasurementError(
                f"tran: the kick's EMF is {vk[k]:.6g} V at {t[k]:.6g} s, outside its pulse "
                f"({kick.t_start:.6g} s, {kick.width:.6g} s long)")


def kick_figures(t, vk, modes, kick):
    """V1: the ring-down of each output mode after the kick.

    modes: (name, signal) pairs, e.g. ("dm", vo), ("cm", vc). For each, kick_decay_NAME_db is
    20 log10(rms late / rms early), each rms about the window's straight line; it must be at or below
    -KICK_DECAY_MIN_DB, and the early window must hold a ring of at least KICK_RESPONSE_MIN of the kick's EMF.
    Returns (figures, failures).
    """
    check_kick_source(t, vk, kick)
    fig, failures = {}, []
    words = {"dm": "differential", "cm": "common-mode"}
    for name, x in modes:
        early = window_rms_detrended(t, x, *kick.early, f"tran kick early window ({name})")
        late = window_rms_detrended(t, x, *kick.late, f"tran kick late window ({name})")
        what = words.get(name, name) + " output"
        if early <= KICK_RESPONSE_MIN * abs(kick.amplitude):
            failures.append(f"{what}: {early:.3g} V rms in the early kick window, no ring to judge (at least "
                            f"{KICK_RESPONSE_MIN:g} of the {kick.amplitude:.3g} V kick)")
            continue
        fig[f"kick_decay_{name}_db"] = ratio_db(late, early)
        if fig[f"kick_decay_{name}_db"] > -KICK_DECAY_MIN_DB:
            failures.append(f"{what} after the kick: ring-down {fig[f'kick_decay_{name}_db']:+.2f} dB from the early "
                            f"to the late window, less than {KICK_DECAY_MIN_DB:g} dB of decay")
    return fig, failures


def function_figures(t, vs, vo, vc, vk, f0, t_off, w1, w2, kick):
    """Figures of the function bench and the list of R3 and V1 checks that failed.

    vo, vc: the differential output (outp - outn) and the common-mode output ((outp + outn) / 2); vk: the kick's
    EMF. t_off, w1, w2: (start, end) of the tone-off window and the two measuring windows; kick: the kick and its
    windows (Kick), all inside the tone-off window. The quiet window runs from kick.quiet_start to the tone-off
    window's end, after the ring-down, and both modes are judged there. Returns (figures, failures): figures holds
    gain_db, the harmonics of window 2 (harmonic_figures), residual_dbc, drift_db, quiet_dbc, quiet_cm_dbc,
    kick_decay_dm_db, kick_decay_cm_db and settle_ns (a figure is absent when it cannot be measured and another
    check has failed already); failures is a list of reasons, empty when the gain figure may be printed.
    """
    t = np.asarray(t, dtype=float)
    vs = np.asarray(vs, dtype=float)
    vo = np.asarray(vo, dtype=float)
    vc = np.asarray(vc, dtype=float)
    if not (t_off[0] < t_off[1] <= w1[0] < w1[1] <= w2[0] < w2[1]):
        raise MeasurementError(
            "tran: the schedule must run tone-off window, window 1, window 2 in that order, each start before "
            f"its end (got off {t_off}, w1 {w1}, w2 {w2})")
    (e0, e1), (l0, l1) = kick.early, kick.late
    if not (kick.width > 0 and kick.amplitude != 0 and t_off[0] <= kick.t_start
            and kick.t_start + kick.width <= e0 < e1 <= l0 < l1 <= kick.quiet_start < t_off[1]):
        raise MeasurementError(
            "tran: the schedule must run, inside the tone-off window, the kick, its early and late windows and "
            f"the quiet window in that order (got off {t_off}, kick at {kick.t_start} s for {kick.width} s, "
            f"early {kick.early}, late {kick.late}, quiet from {kick.quiet_start})")
    if abs((l1 - l0) - (e1 - e0)) > 1e-6 * (e1 - e0):
        raise MeasurementError(f"tran: the kick's late window {kick.late} is not as long as its early one "
                               f"{kick.early}")
    quiet = (kick.quiet_start, t_off[1])
    fits = []
    for name, (start, end) in (("window 1", w1), ("window 2", w2)):
        t0, t1 = whole_cycles(start, end, f0, f"tran {name}")
        fits.append((fit_tone(t, vs, f0, t0, t1, f"tran {name} vs"), fit_tone(t, vo, f0, t0, t1, f"tran {name} vo")))
    (s1, o1), (s2, o2) = fits
    if o1.amplitude == 0 or o2.amplitude == 0 or s2.amplitude == 0:
        raise MeasurementError("tran: no fundamental at vo or vs in a measuring window")

    fig = {"gain_db": float(10.0 * np.log10(output_power_w(o2.amplitude) / available_power_w(s2.amplitude)))}
    fig.update(harmonic_figures(s2, o2, fit_tone(t, vc, f0, o2.t0, o2.t1, "tran window 2 vc")))
    # residual: rms of vo minus its whole fit (DC and harmonics 1..5), against the fundamental's rms
    residuals = [ratio_db(o.residual_rms, o.amplitude / np.sqrt(2.0)) for o in (o1, o2)]
    fig["residual_dbc"] = max(residuals)
    fig["drift_db"] = float(20.0 * np.log10(o2.amplitude / o1.amplitude))
    # quiet: rms of the output minus its mean in the quiet window, against the fundamental rms of window 2
    # (R3: the output must not oscillate on its own after power-up, nor after the kick, before any tone)
    tone_rms = o2.amplitude / np.sqrt(2.0)
    outputs = [("quiet_dbc", vo, "tone-off output"), ("quiet_cm_dbc", vc, "tone-off common-mode output")]
    for key, x, _ in outputs:
        fig[key] = ratio_db(window_rms_ac(t, x, quiet[0], quiet[1], "tran quiet window"), tone_rms)

    failures = []
    for name, value in zip(("window 1", "window 2"), residuals):
        if value > RESIDUAL_MAX_DBC:
            failures.append(f"residual {value:.2f} dBc in {name}, above {RESIDUAL_MAX_DBC:g} dBc")
    if abs(fig["drift_db"]) > DRIFT_MAX_DB:
        failures.append(f"fundamental moved {fig['drift_db']:+.4f} dB between the windows, more than {DRIFT_MAX_DB} dB")
    for key, _, words in outputs:
        if fig[key] > QUIET_MAX_DBC:
            failures.append(f"{words} at {fig[key]:.2f} dBc of the tone, above {QUIET_MAX_DBC:g} dBc")
    kick_fig, kick_failures = kick_figures(t, vk, (("dm", vo), ("cm", vc)), kick)
    fig.update(kick_fig)
    failures += kick_failures

    try:
        fig["settle_ns"] = 1e9 * settle_time(t, vs, vo, f0, t_off, w1, w2, s2.amplitude, o2.amplitude)
    except MeasurementError as err:
        if not failures:
            raise
        failures.append(str(err))
    return fig, failures


def harmonic_figures(source, out_dm, out_cm):
    """The output's harmonics at the drive of one fit window, from the fits of the source EMF (source), the
    differential output (out_dm) and the common-mode output (out_cm) over that window.

    hd2_dm_dbc, hd3_dm_dbc: the differential output's second and third harmonic against its fundamental,
    20 log10(|Vo_h| / |Vo_1|). hd2_cm_dbc: the common-mode output's second harmonic as a power against the
    differential fundamental's: the common mode drives both 50 ohm halves of the load, 2 |Vc_2|^2 / (2 * 50), the
    fundamental |Vo_1|^2 / (2 * 100), so the ratio is 20 log10(2 |Vc_2| / |Vo_1|). tone_pav_dbm and tone_pout_dbm
    are the drive (available power) and the output power of the fundamental at which they are read.
    """
    if len(out_dm.phasors) < 3 or len(out_cm.phasors) < 2:
        raise MeasurementError("tran: the fits hold fewer harmonics than the third")
    fund = out_dm.amplitude
    return {"hd2_dm_dbc": ratio_db(float(abs(out_dm.phasors[1])), fund),
            "hd3_dm_dbc": ratio_db(float(abs(out_dm.phasors[2])), fund),
            "hd2_cm_dbc": ratio_db(2.0 * float(abs(out_cm.phasors[1])), fund),
            "tone_pav_dbm": float(dbm(available_power_w(source.amplitude))),
            "tone_pout_dbm": float(dbm(output_power_w(fund)))}


def settle_time(t, vs, vo, f0, t_off, w1, w2, vs_amplitude, vo_final):
    """Settling time of the output envelope after the tone starts, seconds.

    Tone start t_on: the first sample after the tone-off window's start at which |vs - its tone-off mean| exceeds
    TONE_ON_FRACTION of the window-2 source amplitude; it must fall after the tone-off window and before window 1.
    From t_on, vo is fitted cycle by cycle (whole cycles [t_on + k / f0, t_on + (k + 1) / f0], up to the end of
    window 2). The settling time is the end of the first cycle from which every later cycle's fundamental lies
    within SETTLE_BAND_DB of the final amplitude (window 2's), minus t_on.
    """
    baseline = window_mean(t, vs, t_off[0], t_off[1], "tran tone-off window")
    after = t >= t_off[0]
    loud = after & (np.abs(vs - baseline) > TONE_ON_FRACTION * vs_amplitude)
    if not loud.any():
        raise MeasurementError("tran: no tone found at vs")
    t_on = float(t[np.argmax(loud)])
    if t_on < t_off[1]:
        raise MeasurementError(f"tran: the tone starts at {t_on:.6g} s, inside the tone-off window")
    if t_on >= w1[0]:
        raise MeasurementError(f"tran: the tone starts at {t_on:.6g} s, after window 1 begins")
    n_cycles = int(np.floor((w2[1] - t_on) * f0 + 1e-6))
    lo, hi = 10 ** (-SETTLE_BAND_DB / 20.0), 10 ** (SETTLE_BAND_DB / 20.0)
    within = np.empty(n_cycles, dtype=bool)
    for k in range(n_cycles):
        c0 = t_on + k / f0
        amplitude = fit_tone(t, vo, f0, c0, c0 + 1.0 / f0, f"tran cycle {k} after the tone start").amplitude
        within[k] = lo <= amplitude / vo_final <= hi
    if not within[-1]:
        raise MeasurementError("tran: the output envelope is not within 0.1 dB of its final amplitude at the end")
    outside = np.nonzero(~within)[0]
    first_settled = int(outside[-1]) + 1 if len(outside) else 0
    return (first_settled + 1) / f0


# ---------------------------------------------------------------------------------------------------------------
# Power-up time (tran bench)

POWERUP_BAND = 0.01        # the output stage's current within 1 % of its final value
POWERUP_FINAL_S = 5e-9     # its final value: the mean over the last 5 ns of the tone-off window
POWERUP_START_TOL = 1e-3   # the record may start this share of the ramp-to-tone-off time after the ramp's start


class NotSettled(MeasurementError):
    """The current measured fine, but did not settle where the power-up time must be read."""


def powerup_time(t, i, t_ramp, t_off, kick):
    """Power-up time, seconds from the start of the supply ramp t_ramp.

    The final value is the mean of the current i over the last POWERUP_FINAL_S of the tone-off window t_off (its
    end is where the tone starts). The power-up time is the first sample from which the current stays within
    POWERUP_BAND of that final value up to the end of the tone-off window. The kick and its ring-down (from
    kick.t_start to kick.quiet_start) are a test stimulus, not power-up, and are left out of the judgment. A current
    that settles only inside the final-value window has no power-up time to read (NotSettled).
    """
    t = np.asarray(t, dtype=float)
    i = np.asarray(i, dtype=float)
    final_start = t_off[1] - POWERUP_FINAL_S
    # the simulator's first written point may fall a little after the ramp's start (ngspice writes 20 fs)
    late_start = t[0] - t_ramp > POWERUP_START_TOL * (t_off[0] - t_ramp)
    if late_start or not (t_ramp < t_off[0] and kick.quiet_start <= final_start):
        raise MeasurementError(
            f"tran: the supply ramp must start ({t_ramp:.6g} s) inside the record and before the tone-off window "
            f"({t_off[0]:.6g} s), and the final-value window ({final_start:.6g} to {t_off[1]:.6g} s) after the "
            f"kick's ring-down ({kick.quiet_start:.6g} s)")
    final = window_mean(t, i, final_start, t_off[1], "tran power-up final window")
    if not final > 0:
        raise MeasurementError(f"tran: the output stage's final current is {final:.6g} A, no current to settle")
    judged = (t >= t_ramp) & (t <= t_off[1]) & ~((t >= kick.t_start) & (t < kick.quiet_start))
    outside = judged & (np.abs(i - final) > POWERUP_BAND * final)
    if not outside.any():
        raise MeasurementError("tran: the output stage's current is within 1 % of its final value from the start "
                               "of the supply ramp: no power-up was recorded")
    k_last = int(np.nonzero(outside)[0][-1])
    later = np.nonzero(judged & (np.arange(len(t)) > k_last))[0]
    t_settled = float(t[later[0]])
    if t_settled > final_start:
        raise NotSettled(
            f"the output stage's current is not within {POWERUP_BAND:.0%} of its final value {final * 1e3:.4g} mA "
            f"before {final_start * 1e9:.6g} ns (last outside at {t[k_last] * 1e9:.6g} ns)")
    return t_settled - t_ramp
