"""rebanto.law: the fit of y = M(s) G(A) u on a synthetic run with a known law, and its failures."""

import math

import numpy as np
import pytest

from rebanto import MeasurementError, law, modelbench

F0 = 2.45e9
T_SHORT, T_LONG = 12.2449e-9, 73.4694e-9
SHORT_DBM = [-25 + 1.5 * k for k in range(16)]
LONG_DBM = [-12.0, -4.0, -30.0]


def emf(dbm):
    return math.sqrt(800.0 * 1e-3 * 10.0 ** (dbm / 10.0))


class KnownLaw:
    """A driver-like law: fast gain compressing from 2.9 V/V with AM-PM, and a slow expansion of known tau."""
    g0, c1, c2 = 2.9, -0.9, 0.35          # log|G| = ln g0 + c1 A^2 + c2 A^4
    p1 = 0.25                             # arg G = p1 A^2 (rad)

    def __init__(self, tau=20e-9, m1=1.1e3, m2=-1.0e6, q1=-60.0):
        self.tau, self.m1, self.m2, self.q1 = tau, m1, m2, q1

    def g(self, a):
        a2 = np.asarray(a, dtype=float) ** 2
        return self.g0 * np.exp(self.c1 * a2 + self.c2 * a2 ** 2 + 1j * self.p1 * a2)

    def m(self, s):
        return np.exp((self.m1 + 1j * self.q1) * s + self.m2 * s ** 2)

    def as_law(self, a_max=0.7, n=401):
        a = np.linspace(0.0, a_max, n)
        g = self.g(a)
        slow = law.Slow(tau_s=self.tau, m1=self.m1, m2=self.m2, p1=self.q1, p2=0.0, s_max_w=1.0, err_db=0.0,
                        err_rad=0.0)
        return law.Law(a_max_v=a_max, gain_vv=np.abs(g), phase_rad=np.angle(g) - np.angle(g[0]), slow=slow)


def synthetic_run(known, dt=1.0 / (F0 * 24), short_dbm=SHORT_DBM, long_dbm=LONG_DBM):
    """(t, vs, vo, sched) of a sweep's schedule driven through the known law from idle, sampled 24 times a cycle."""
    levels = [(emf(p), T_SHORT, False) for p in short_dbm] + [(emf(p), T_LONG, True) for p in long_dbm]
    t_end = sum(d for _, d, _ in levels)
    t = np.arange(0.0, t_end, dt)
    amp = np.zeros_like(t)
    steps, t0 = [], 0.0
    for a, d, long in levels:
        amp[(t >= t0) & (t < t0 + d)] = a
        steps.append(law.Step(t0, t0 + d, float(law.available_power_w(a)), long))
        t0 += d
    s = law.slow_state(steps, known.tau, t)
    c = known.m(s) * known.g(amp)
    vs = amp * np.cos(2 * np.pi * F0 * t)
    vo = np.abs(c) * amp * np.cos(2 * np.pi * F0 * t + np.angle(c))
    sched = {"f0_hz": F0, "n_short": len(short_dbm), "t_short_s": T_SHORT if short_dbm else 0.0,
             "n_long": len(long_dbm), "t_long_s": T_LONG if long_dbm else 0.0}
    return t, vs, vo, sched


def slow_fit(known):
    """(steps, windows, slow factor) of the known law's synthetic run, as the bench reads and fits them."""
    t, vs, vo, sched = synthetic_run(known)
    steps = modelbench.sweep_steps(t, vs, sched)
    win = law.window_gains(t, vs, vo, F0, steps)
    return steps, win, law.fit_slow(win, steps)


@pytest.fixture(scope="module")
def fitted():
    known = KnownLaw()
    steps, win, slow = slow_fit(known)
    fast = law.fit_fast(win, steps, slow)
    return known, steps, slow, fast, law.law_from_fit(fast, slow)


def test_fit_recovers_the_time_constant_within_5_percent(fitted):
    known, _, slow, _, _ = fitted
    assert slow.tau_s == pytest.approx(known.tau, rel=0.05)
    assert slow.err_db < 0.02


def test_fit_recovers_the_slow_gain_and_its_sign(fitted):
    known, _, slow, _, _ = fitted
    s = 2e-4
    assert 20 * np.log10(abs(slow.m(s))) == pytest.approx(20 * np.log10(abs(known.m(s))), abs=0.03)
    assert np.angle(slow.m(s)) == pytest.approx(np.angle(known.m(s)), abs=0.005)


def test_fit_recovers_the_fast_gain_and_am_pm(fitted):
    known, _, _, fast, _ = fitted
    for a in (0.05, 0.3, 0.6):
        assert 20 * np.log10(abs(fast.g(a))) == pytest.approx(20 * np.log10(abs(known.g(a))), abs=0.03)
        assert np.angle(fast.g(a)) == pytest.approx(np.angle(known.g(a)), abs=0.005)
    assert abs(fast.small_err_db) < 0.02


@pytest.mark.parametrize("pav_dbm", [-20.0, -14.0])
def test_fitted_two_tone_im3_within_0p3_db(fitted, pav_dbm):
    known, _, _, _, got = fitted
    _, im3_true, _ = law.two_tone_im3(known.as_law(), emf(pav_dbm), 10e6, dt=0.5e-9)
    _, im3_fit, _ = law.two_tone_im3(got, emf(pav_dbm), 10e6, dt=0.5e-9)
    assert im3_fit == pytest.approx(im3_true, abs=0.3)


def test_memory_moves_im3_so_the_test_can_fail(fitted):
    """The same fast gain without its slow factor reads IM3 more than 1 dB away: the agreement above needs M."""
    known, _, slow, fast, _ = fitted
    still = law.Slow(tau_s=slow.tau_s, m1=0.0, m2=0.0, p1=0.0, p2=0.0, s_max_w=slow.s_max_w, err_db=0, err_rad=0)
    _, im3_true, _ = law.two_tone_im3(known.as_law(), emf(-20.0), 10e6, dt=0.5e-9)
    _, im3_still, _ = law.two_tone_im3(law.law_from_fit(fast, still), emf(-20.0), 10e6, dt=0.5e-9)
    assert abs(im3_still - im3_true) > 1.0


def test_two_tone_of_a_known_cubic():
    """A memoryless cubic y = a1 u + a3 u^3: IM3 / tone = (3/4) a3 A^2 / (a1 + (9/4) a3 A^2) for two tones of A."""
    a1, a3, a = 2.0, -0.4, 0.1
    grid = np.linspace(0.0, 0.5, 2001)
    # describing function of the cubic at a single tone: a1 + (3/4) a3 A^2; two tones sample it at the envelope
    gain = a1 + 0.75 * a3 * grid ** 2
    slow = law.Slow(tau_s=1e-9, m1=0.0, m2=0.0, p1=0.0, p2=0.0, s_max_w=1.0, err_db=0.0, err_rad=0.0)
    cubic = law.Law(a_max_v=0.5, gain_vv=gain, phase_rad=np.zeros_like(grid), slow=slow)
    _, im3, _ = law.two_tone_im3(cubic, a, 10e6, dt=0.5e-9)
    # the envelope law y = G(|u|) u with G = a1 + (3/4) a3 |u|^2: product at 3w/2 of (3/4) a3 A^3, tone a1 A + (9/4) a3 A^3
    expect = 20 * math.log10(abs(0.75 * a3 * a ** 3) / (a1 * a + 2.25 * a3 * a ** 3))
    assert im3 == pytest.approx(expect, abs=0.05)


def test_beyond_the_fitted_range_the_output_amplitude_is_held(fitted):
    _, _, _, _, got = fitted
    a_max = got.a_max_v
    y_max = abs(got.g(a_max)) * a_max
    for a in (1.2 * a_max, 2.0 * a_max):
        assert abs(got.g(a)) * a == pytest.approx(y_max, rel=1e-9)
        assert np.angle(got.g(a)) == pytest.approx(np.angle(got.g(a_max)), abs=1e-12)


def test_fast_table_is_a_monotone_describing_function(fitted):
    _, _, _, fast, _ = fitted
    a, mag, ph = fast.table()
    assert a[0] == 0.0 and a[-1] == pytest.approx(fast.a_max_v)
    assert np.all(np.diff(a * mag) > 0)
    assert ph[0] == 0.0


class HardKnee(KnownLaw):
    """A hard knee of compression (a Rapp limiter of order 8, the output amplitude saturating at 1.45 V), where a
    free polynomial of log |G| in A^2 lets the output amplitude fall past the knee."""
    o_sat, order = 1.45, 8.0

    def g(self, a):
        a = np.asarray(a, dtype=float)
        mag = self.g0 / (1.0 + (self.g0 * a / self.o_sat) ** (2 * self.order)) ** (1.0 / (2 * self.order))
        return mag * np.exp(1j * self.p1 * a ** 2)


def test_hard_knee_gives_a_monotone_table_where_the_free_fit_does_not():
    known = HardKnee()
    steps, win, slow = slow_fit(known)
    short = [k for k, st in enumerate(steps) if not st.long]
    pick = np.isin(win.step, short)
    a = win.a[pick]
    y = np.log(np.abs(win.g[pick] / slow.m(law.slow_state(steps, slow.tau_s, win.t[pick]))))
    basis = np.stack([a ** (2 * i) for i in range(law.FAST_DEGREE + 1)], axis=1)
    free, *_ = np.linalg.lstsq(basis, y, rcond=None)
    grid = np.linspace(0.0, np.max(a), law.MONO_GRID)
    free_out = grid * np.exp(np.stack([grid ** (2 * i) for i in range(law.FAST_DEGREE + 1)], axis=1) @ free)
    assert np.min(np.diff(free_out)) < 0          # the case needs the constraint
    fast = law.fit_fast(win, steps, slow)
    a_tab, mag, _ = fast.table()
    assert np.all(np.diff(a_tab * mag) > 0)
    assert abs(fast.small_err_db) < 0.05
    assert abs(fast.g(0.05)) == pytest.approx(abs(known.g(0.05)), rel=0.01)


def test_fit_from_two_runs_as_the_bench_makes_them(tmp_path):
    """The bench's two decks: the short steps and the long steps each from idle, written as the decks write them
    and read back by read_sweep; tau within 5 %, two-tone IM3 within 0.3 dB."""
    known = KnownLaw()
    for name, short, long in (("sweep_short", SHORT_DBM, []), ("sweep_long", [], LONG_DBM)):
        t, vs, vo, sched = synthetic_run(known, short_dbm=short, long_dbm=long)
        with open(tmp_path / f"{name}.txt", "w") as fh:
            for row in zip(t, vs, t, vo):
                fh.write(" ".join(f"{x:.12e}" for x in row) + "\n")
        with open(tmp_path / f"{name}_sched.txt", "w") as fh:
            for k, key in enumerate(modelbench.SWEEP_SCHEDULE):
                fh.write(f" {k} {sched[key]:.12e}\n")
    steps_l, win_l, _ = modelbench.read_sweep(str(tmp_path), "sweep_long", 0, 2, "long")
    steps_s, win_s, _ = modelbench.read_sweep(str(tmp_path), "sweep_short", law.FAST_DEGREE + 2, 0, "short")
    slow = law.fit_slow(win_l, steps_l)
    assert slow.tau_s == pytest.approx(known.tau, rel=0.05)
    got = law.law_from_fit(law.fit_fast(win_s, steps_s, slow), slow)
    a = emf(-20.0)
    assert law.two_tone_im3(got, a, 10e6)[1] == pytest.approx(law.two_tone_im3(known.as_law(), a, 10e6)[1], abs=0.3)
    with pytest.raises(MeasurementError, match="at least 0 and 4 are needed"):
        modelbench.read_sweep(str(tmp_path), "sweep_long", 0, 4, "long")
    with pytest.raises(MeasurementError, match="fewer than 2 long steps"):
        law.fit_slow(win_s, steps_s)


def test_slow_state_follows_the_schedule_exactly():
    steps = [law.Step(0.0, 10e-9, 1e-3, True), law.Step(10e-9, 30e-9, 0.0, True)]
    tau = 5e-9
    s = law.slow_state(steps, tau, [5e-9, 10e-9, 20e-9])
    s10 = 1e-3 * (1 - math.exp(-2.0))
    assert s[0] == pytest.approx(1e-3 * (1 - math.exp(-1.0)), rel=1e-12)
    assert s[1] == pytest.approx(s10, rel=1e-12)
    assert s[2] == pytest.approx(s10 * math.exp(-2.0), rel=1e-12)


def test_schedule_with_a_gap_fails():
    steps = [law.Step(0.0, 10e-9, 1e-3, True), law.Step(11e-9, 30e-9, 0.0, True)]
    with pytest.raises(MeasurementError, match="not where step 0 ends"):
        law.check_schedule(steps)


def test_schedule_without_long_steps_fails():
    steps = [law.Step(0.0, 10e-9, 1e-3, False), law.Step(10e-9, 30e-9, 0.0, True)]
    with pytest.raises(MeasurementError, match="long steps"):
        law.check_schedule(steps)


def test_sweep_schedule_out_of_range_fails():
    known = KnownLaw()
    t, vs, _, sched = synthetic_run(known)
    bad = dict(sched, f0_hz=2.4e9)
    with pytest.raises(MeasurementError, match="schedule values out of range"):
        modelbench.sweep_steps(t, vs, bad)


def test_truncated_sweep_fails():
    known = KnownLaw()
    t, vs, vo, sched = synthetic_run(known)
    keep = t < 300e-9
    with pytest.raises(MeasurementError):
        steps = modelbench.sweep_steps(t[keep], vs[keep], sched)
        law.window_gains(t[keep], vs[keep], vo[keep], F0, steps)


def test_non_finite_step_power_fails():
    steps = [law.Step(0.0, 10e-9, float("nan"), True), law.Step(10e-9, 30e-9, 0.0, True)]
    with pytest.raises(MeasurementError, match="not finite"):
        law.check_schedule(steps)
