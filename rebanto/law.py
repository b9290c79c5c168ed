"""The model's large-signal law y = M(s) G(A) u, fitted from one transistor run: a power sweep with long steps.

Voltages are those of the 100 ohm differential fixture (rebanto.tone): u the source EMF, y the voltage across the
load; A the envelope amplitude of u (V peak) and P = A^2 / 800 its available power (W).

    G(A)   the fast complex gain, the describing function of the driver at the carrier: the fundamental of y over
           that of u an instant after the drive settles at A, with the slow state at zero;
    s(t)   the available power through a first-order low-pass, ds/dt = (P - s) / tau (s = 0 for a driver long idle);
    M(s)   the slow gain factor, M(s) = exp((m1 + j p1) s + (m2 + j p2) s^2), printed in dB and rad:
           20 log10 |M| = (20 / ln 10) (m1 s + m2 s^2), arg M = p1 s + p2 s^2.

Two runs (benches/model/sweep_short.sp and sweep_long.sp, each from the driver idle) hold the drive at a list of
levels, each for its own time. Each step is cut into windows of WINDOW_CYCLES whole carrier cycles, and the complex
gain g = Y1 / U1 of each window is one sample of G(A) M(s) with s at the window's centre, from its run's schedule.

1. The slow factor and tau come from the long steps alone: within one long step A is fixed, so the ratio of two of
   its windows is M(s(t1)) / M(s(t2)), whatever G is. s(t) follows from the schedule and tau alone (exactly, for
   steps of constant P). tau, m1, m2, p1, p2 are found by least squares on log g, with one free complex G for each
   long step (its best value given M, in closed form).
2. The fast gain comes from the short steps, each window's g divided by M(s) at its centre: log |G| and arg G as
   polynomials of A^2 (of degree FAST_DEGREE) fitted over the steps' windows; sampled on a uniform grid of A from 0
   to the largest drive of the run (the law's valid range) into the model's table. The output amplitude A |G(A)|
   must rise with A: d(A |G|)/dA = |G| (1 + 2 A^2 L'(A^2)), L = log |G|, so the fit of L is held to
   1 + 2 A^2 L'(A^2) >= MONO_MARGIN on a fine grid of the range, a linear constraint on its coefficients (a
   least-squares fit under it when the free fit breaks it, as a hard knee of compression can).

The law's two-tone intermodulation (used by the tests and the bench) comes from envelope_response, the law run on a
complex envelope sampled at a step dt: the same equations as the model's complex-envelope variant, without the band.
"""

import math
from dataclasses import dataclass, field

import numpy as np
from scipy.optimize import least_squares, minimize

from . import MeasurementError
from . import tone

R_SOURCE = 100.0            # ohm, differential source: P = A^2 / (8 R)
WINDOW_CYCLES = 5           # cycles of the carrier in a gain window (2.04 ns at 2.45 GHz)
SKIP_S = 4.0e-9             # the first 4 ns of each step (the band, the ring of the last step and the fast bias) are left out
FAST_DEGREE = 6             # log|G| and arg G: polynomials of degree 6 in A^2 (degree 4 left 0.07 dB at small signal at ff_cold)
MONO_MARGIN = 0.02          # the least slope of A |G(A)| allowed to the fit, relative to |G(A)|
MONO_GRID = 257             # points of the range at which that slope is held
TABLE_POINTS = 33           # the model's table of G: 33 points from 0 to the largest drive
TAU_BOUNDS_S = (0.2e-9, 2e-6)
DB = 20.0 / math.log(10.0)  # dB per neper


def available_power_w(a):
    return np.asarray(a, dtype=float) ** 2 / (8.0 * R_SOURCE)


# ---- the schedule and the slow state


@dataclass
class Step:
    t0: float           # s, the step's start
    t1: float           # s, its end
    p_w: float          # W, its available power
    long: bool          # a long step (held for the memory fit)


def check_schedule(steps, what="schedule", min_long=2):
    """Steps back to back, finite, each of positive length and non-negative power, at least min_long of them long."""
    if len(steps) < 2:
        raise MeasurementError(f"{what}: {len(steps)} steps, at least two are needed")
    for k, st in enumerate(steps):
        if not (math.isfinite(st.t0) and math.isfinite(st.t1) and math.isfinite(st.p_w)):
            raise MeasurementError(f"{what}: step {k} holds a value that is not finite")
        if not st.t1 > st.t0 or st.p_w < 0:
            raise MeasurementError(f"{what}: step {k} runs from {st.t0!r} to {st.t1!r} s at {st.p_w!r} W")
        if k and abs(st.t0 - steps[k - 1].t1) > 1e-12:
            raise MeasurementError(f"{what}: step {k} starts at {st.t0!r} s, not where step {k - 1} ends")
    if sum(st.long for st in steps) < min_long:
        raise MeasurementError(f"{what}: fewer than {min_long} long steps: the slow factor cannot be fitted")


def slow_state(steps, tau, t):
    """s(t) for the piecewise-constant available power of the steps, s = 0 at the first step's start."""
    t = np.asarray(t, dtype=float)
    s = np.zeros_like(t)
    s0 = 0.0
    for st in steps:
        inside = (t >= st.t0) & (t < st.t1)
        s[inside] = st.p_w + (s0 - st.p_w) * np.exp(-(t[inside] - st.t0) / tau)
        s0 = st.p_w + (s0 - st.p_w) * math.exp(-(st.t1 - st.t0) / tau)
    return s


# ---- windows of the run


@dataclass
class Windows:
    t: np.ndarray       # s, window centres
    a: np.ndarray       # V, |U1| in the window
    g: np.ndarray       # complex Y1 / U1
    step: np.ndarray    # index of the step the window lies in


def window_gains(t, vs, vo, f0, steps, what="model sweep"):
    """The complex gain of every window of WINDOW_CYCLES cycles inside each step, after SKIP_S."""
    tc, amp, gain, index = [], [], [], []
    span = WINDOW_CYCLES / f0
    guard = tone.STEP_GUARD_CYCLES / f0
    for k, st in enumerate(steps):
        start = st.t0 + SKIP_S
        n = int(math.floor((st.t1 - guard - start) / span + 1e-9))
        if n < 1:
            raise MeasurementError(f"{what}: step {k} holds no window of {WINDOW_CYCLES} cycles after "
                                   f"{SKIP_S * 1e9:g} ns")
        for w in range(n):
            t0 = start + w * span
            u1 = tone.fit_tone(t, vs, f0, t0, t0 + span, f"{what} step {k} vs").phasors[0]
            y1 = tone.fit_tone(t, vo, f0, t0, t0 + span, f"{what} step {k} vo").phasors[0]
            if u1 == 0 or y1 == 0:
                raise MeasurementError(f"{what}: step {k} window {w}: no fundamental")
            tc.append(t0 + span / 2.0)
            amp.append(abs(u1))
            gain.append(y1 / u1)
            index.append(k)
    return Windows(np.array(tc), np.array(amp), np.array(gain), np.array(index))


# ---- the slow factor


@dataclass
class Slow:
    tau_s: float
    m1: float           # neper / W
    m2: float           # neper / W^2
    p1: float           # rad / W
    p2: float           # rad / W^2
    s_max_w: float      # the largest s of the run: M's valid range
    err_db: float       # largest |fit - run| of the long steps' windows, dB
    err_rad: float      # and of their phase, rad

    def log_m(self, s):
        s = np.asarray(s, dtype=float)
        return (self.m1 + 1j * self.p1) * s + (self.m2 + 1j * self.p2) * s ** 2

    def m(self, s):
        return np.exp(self.log_m(s))

    def params(self):
        return {"TAU_S": self.tau_s, "M_DB_PER_W": DB * self.m1, "M_DB_PER_W2": DB * self.m2,
                "M_RAD_PER_W": self.p1, "M_RAD_PER_W2": self.p2, "S_MAX_W": self.s_max_w}


def _log_g(g):
    """log g with the phase unwrapped window to window."""
    g = np.asarray(g, dtype=complex)
    return np.log(np.abs(g)) + 1j * np.unwrap(np.angle(g))


def fit_slow(win, steps, what="model sweep"):
    """Slow from the long steps' windows (see the module's text)."""
    check_schedule(steps, what)
    longs = [k for k, st in enumerate(steps) if st.long]
    pick = np.isin(win.step, longs)
    if np.count_nonzero(pick) < 8:
        raise MeasurementError(f"{what}: {np.count_nonzero(pick)} windows in the long steps, at least 8 are needed")
    tw, lg, sk = win.t[pick], _log_g(win.g[pick]), win.step[pick]
    p_top = max(st.p_w for st in steps)
    scale = 1.0 / p_top                     # s in units of the largest power, for a well-scaled problem

    def model_log(x):
        tau = math.exp(x[0])
        c1 = (x[1] + 1j * x[3]) * scale
        c2 = (x[2] + 1j * x[4]) * scale ** 2
        s = slow_state(steps, tau, tw)
        lm = c1 * s + c2 * s ** 2
        out = np.empty_like(lg)
        for k in longs:
            m = sk == k
            out[m] = lm[m] + np.mean(lg[m] - lm[m])       # the step's own G: the mean of log(g / M)
        return out

    def resid(x):
        d = model_log(x) - lg
        return np.concatenate([d.real, d.imag])

    best = None
    for tau0 in (5e-9, 20e-9, 80e-9):
        sol = least_squares(resid, x0=[math.log(tau0), 0.0, 0.0, 0.0, 0.0],
                            bounds=([math.log(TAU_BOUNDS_S[0])] + [-50.0] * 4,
                                    [math.log(TAU_BOUNDS_S[1])] + [50.0] * 4))
        if sol.success and (best is None or sol.cost < best.cost):
            best = sol
    if best is None:
        raise MeasurementError(f"{what}: the slow factor's fit did not converge")
    x = best.x
    d = model_log(x) - lg
    s_all = slow_state(steps, math.exp(x[0]), win.t)
    return Slow(tau_s=math.exp(x[0]), m1=x[1] * scale, m2=x[2] * scale ** 2, p1=x[3] * scale,
                p2=x[4] * scale ** 2, s_max_w=float(max(np.max(s_all), 1e-30)),
                err_db=float(np.max(np.abs(d.real)) * DB), err_rad=float(np.max(np.abs(d.imag))))


# ---- the fast gain


@dataclass
class Fast:
    mag_coef: np.ndarray    # log|G| = sum_i mag_coef[i] A^(2i), neper
    ph_coef: np.ndarray     # arg G = sum_i ph_coef[i] A^(2i), rad
    a_max_v: float          # the largest drive fitted: the table's range
    err_db: float           # largest |fit - run| over the fitted windows, dB
    err_rad: float
    small_err_db: float     # the fit at the smallest drive against the run's windows there (mean), dB

    def g(self, a):
        a2 = np.asarray(a, dtype=float) ** 2
        return np.exp(np.polyval(self.mag_coef[::-1], a2) + 1j * np.polyval(self.ph_coef[::-1], a2))

    def table(self, n=TABLE_POINTS):
        """(A grid, |G|, arg G - arg G(0)) on n uniform points from 0 to a_max_v."""
        a = np.linspace(0.0, self.a_max_v, n)
        g = self.g(a)
        return a, np.abs(g), np.angle(g) - np.angle(g[0])


def _monotone_lstsq(basis, y, scale, a_max, what):
    """Coefficients c (of the scaled basis) of the least-squares fit of log |G| with the output amplitude's slope
    held: 1 + 2 A^2 L'(A^2) >= MONO_MARGIN at MONO_GRID points from 0 to a_max."""
    c, *_ = np.linalg.lstsq(basis, y, rcond=None)
    grid = np.linspace(0.0, a_max, MONO_GRID)
    # 2 A^2 L'(A^2) = sum_i 2 i c_i A^(2i), linear in c
    slope = np.stack([2.0 * i * grid ** (2 * i) for i in range(basis.shape[1])], axis=1) / scale
    if np.min(1.0 + slope @ c) >= MONO_MARGIN:
        return c
    res = minimize(lambda x: float(np.sum((basis @ x - y) ** 2)), c,
                   jac=lambda x: 2.0 * basis.T @ (basis @ x - y),
                   constraints=[{"type": "ineq", "fun": lambda x: 1.0 + slope @ x - MONO_MARGIN,
                                 "jac": lambda x: slope}],
                   method="SLSQP", options={"maxiter": 1000, "ftol": 1e-15})
    if not res.success or np.min(1.0 + slope @ res.x) < MONO_MARGIN - 1e-6:
        raise MeasurementError(f"{what}: no fit of the fast gain with a rising output amplitude ({res.message})")
    return res.x


def fit_fast(win, steps, slow, what="model sweep"):
    """Fast from the short steps' windows, each divided by M(s) at its centre."""
    short = [k for k, st in enumerate(steps) if not st.long]
    pick = np.isin(win.step, short)
    if len(short) < FAST_DEGREE + 2 or np.count_nonzero(pick) < FAST_DEGREE + 2:
        raise MeasurementError(f"{what}: {len(short)} short steps; the fast gain needs at least {FAST_DEGREE + 2}")
    a = win.a[pick]
    corr = win.g[pick] / slow.m(slow_state(steps, slow.tau_s, win.t[pick]))
    lg = _log_g(corr)
    basis = np.stack([a ** (2 * i) for i in range(FAST_DEGREE + 1)], axis=1)
    scale = np.max(np.abs(basis), axis=0)
    cm = _monotone_lstsq(basis / scale, lg.real, scale, float(np.max(a)), what)
    cp, *_ = np.linalg.lstsq(basis / scale, lg.imag, rcond=None)
    fast = Fast(mag_coef=cm / scale, ph_coef=cp / scale, a_max_v=float(np.max(win.a)), err_db=0.0, err_rad=0.0,
                small_err_db=0.0)
    d = np.log(fast.g(a)) - np.log(corr)
    d = d.real + 1j * ((d.imag + math.pi) % (2 * math.pi) - math.pi)
    fast.err_db = float(np.max(np.abs(d.real)) * DB)
    fast.err_rad = float(np.max(np.abs(d.imag)))
    first = win.step[pick] == short[0]
    fast.small_err_db = float(np.mean(d.real[first]) * DB)
    _, mag, _ = fast.table()
    out = np.linspace(0.0, fast.a_max_v, TABLE_POINTS) * mag
    if np.any(np.diff(out) <= 0):
        k = int(np.argmin(np.diff(out)))
        raise MeasurementError(f"{what}: the fitted describing function is not monotone: the output amplitude "
                               f"falls from table point {k} to {k + 1}")
    return fast


# ---- the law on an envelope


@dataclass
class Law:
    """The fitted law as the model's parameters describe it."""
    a_max_v: float
    gain_vv: np.ndarray     # |G| on the uniform grid 0..a_max_v
    phase_rad: np.ndarray   # arg G relative to small signal
    slow: Slow
    phase0_rad: float = 0.0     # arg G(0) of the run (carried by the band and delay, not by the table)
    extra: dict = field(default_factory=dict)

    def g(self, a):
        """G on the table by linear interpolation; past a_max_v the output amplitude and phase are held."""
        a = np.abs(np.asarray(a, dtype=float))
        grid = np.linspace(0.0, self.a_max_v, len(self.gain_vv))
        inside = np.minimum(a, self.a_max_v)
        mag = np.interp(inside, grid, self.gain_vv)
        ph = np.interp(inside, grid, self.phase_rad)
        mag = np.where(a > self.a_max_v, self.gain_vv[-1] * self.a_max_v / np.maximum(a, 1e-300), mag)
        return mag * np.exp(1j * ph)

    def params(self):
        out = {"A_MAX_V": self.a_max_v, "G_N": len(self.gain_vv), "G_GAIN_VV": list(map(float, self.gain_vv)),
               "G_PHASE_RAD": list(map(float, self.phase_rad))}
        out.update(self.slow.params())
        return out


def law_from_fit(fast, slow):
    a, mag, ph = fast.table()
    return Law(a_max_v=fast.a_max_v, gain_vv=mag, phase_rad=ph, slow=slow,
               phase0_rad=float(np.angle(fast.g(0.0))))


def envelope_response(law, env, dt):
    """y's envelope for u's envelope env (complex, V) sampled at dt: y = M(s) G(|u|) u, s the low-passed
    available power (exact first-order discretisation for a held sample), no band, no delay."""
    env = np.asarray(env, dtype=complex)
    p = available_power_w(np.abs(env))
    k = math.exp(-dt / law.slow.tau_s)
    s = np.empty_like(p)
    state = 0.0
    for n in range(len(p)):
        s[n] = state
        state = p[n] + (state - p[n]) * k
    s = np.minimum(s, law.slow.s_max_w)
    return law.slow.m(s) * law.g(np.abs(env)) * env


def two_tone_im3(law, a_tone, spacing_hz, dt=1e-9, settle_s=None, window_s=None):
    """(gain_db, im3_dbc, oip3_dbm) of the law for two equal tones of EMF amplitude a_tone (V peak each) spaced
    spacing_hz about the carrier: transducer gain of one tone, IM3 the mean of the two products against the mean of
    the tones, OIP3 = Pout + (Pout - Pim3) / 2."""
    half = spacing_hz / 2.0
    if window_s is None:
        window_s = 20.0 / spacing_hz
    if settle_s is None:
        settle_s = max(20.0 * law.slow.tau_s, 2.0 / spacing_hz)
    n_settle = int(round(settle_s / dt))
    n_win = int(round(window_s / dt))
    n = np.arange(n_settle + n_win)
    t = n * dt
    env = a_tone * (np.exp(-2j * np.pi * half * t) + np.exp(2j * np.pi * half * t))
    y = envelope_response(law, env, dt)[n_settle:]
    tw = t[n_settle:]

    def amp(f):
        return abs(np.mean(y * np.exp(-2j * np.pi * f * tw)))

    lo, hi, low3, high3 = amp(-half), amp(half), amp(-3 * half), amp(3 * half)
    pout = 10 * np.log10(tone.output_power_w(0.5 * (lo + hi)) / 1e-3)
    pav = 10 * np.log10(available_power_w(a_tone) / 1e-3)
    p3 = 10 * np.log10(tone.output_power_w(0.5 * (low3 + high3)) / 1e-3)
    return float(pout - pav), float(p3 - pout), float(pout + (pout - p3) / 2.0)
