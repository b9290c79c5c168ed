"""Two-tone linearity: the output third-order intercept from a transient of two equal tones.

Power amplifier design fundamentals, lecture 3, section 3.6 (two-tone linearity and intercept points): two equal
tones f1 < f2 through a weakly nonlinear amplifier give third-order products at 2 f1 - f2 and 2 f2 - f1, which rise
3 dB for each dB of drive while the tones rise 1 dB; the two lines meet at the intercept, so with P1 the output
power of one tone and P_IM3 that of a third-order product, both in dBm,

    OIP3 = P1 + (P1 - P_IM3) / 2.

Here P1 is the mean, in dBm, of the two tones' output powers, and P_IM3 the larger of the two products (the
worse side). Powers are those of the 100 ohm differential fixture (rebanto.tone): a tone of peak EMF |Vs| behind
100 ohm is available as |Vs|^2 / 800 W, and a tone of peak amplitude |Vo| across the 100 ohm load delivers
|Vo|^2 / 200 W.

The amplitudes come from one least-squares fit over a window that holds a whole number of cycles of both tones
(so of every product m f1 + n f2), of DC and every product up to fifth order. Samples are weighted by their
trapezoid share of the window, as in rebanto.tone.fit_tone, so the simulator's uneven steps leak no tone into
another's amplitude.
"""

import math
from dataclasses import dataclass

import numpy as np

from . import MeasurementError
from .tone import _window, available_power_w, dbm, output_power_w

MAX_ORDER = 5            # the fit holds every m f1 + n f2 with |m| + |n| <= MAX_ORDER (DC included)
POINTS_PER_CYCLE = 8     # the largest step in a window: at most 1 / (8 f) of the highest product fitted
TONE_BALANCE_DB = 0.1    # the two source tones must be equal within this


def _integer_hz(f, what):
    n = int(round(f))
    if n <= 0 or abs(f - n) > 1e-6 * max(1.0, abs(f)):
        raise MeasurementError(f"{what}: tone frequency {f!r} Hz is not a positive whole number of hertz")
    return n


def products(f1, f2, max_order=MAX_ORDER):
    """The distinct positive frequencies m f1 + n f2 with 1 <= |m| + |n| <= max_order, in increasing order."""
    found = set()
    for m in range(-max_order, max_order + 1):
        for n in range(-max_order, max_order + 1):
            if 1 <= abs(m) + abs(n) <= max_order:
                f = m * f1 + n * f2
                if f > 0:
                    found.add(round(f))
    return sorted(found)


def common_window(t_start, t_end, f1, f2, what):
    """(t_start, t_start + k / g): the longest window in [t_start, t_end] of whole cycles of both tones, g the
    largest frequency of which f1 and f2 are both whole multiples (frequencies in whole hertz)."""
    n1, n2 = _integer_hz(f1, what), _integer_hz(f2, what)
    g = math.gcd(n1, n2)
    k = int(np.floor((t_end - t_start) * g + 1e-6))
    if k < 1:
        raise MeasurementError(
            f"{what}: the window {t_start:.6g} to {t_end:.6g} s holds no whole period ({1 / g:.6g} s) of both "
            f"tones ({f1 / 1e9:.6g} and {f2 / 1e9:.6g} GHz)")
    return t_start, t_start + k / g


def fit_products(t, x, f1, f2, t0, t1, what, max_order=MAX_ORDER):
    """{frequency (Hz, rounded): complex peak phasor} of x over [t0, t1], and DC under the key 0.

    [t0, t1] must hold a whole number of cycles of both tones (see common_window) and the largest step in it at
    most 1 / (POINTS_PER_CYCLE f) of the highest product fitted.
    """
    t = np.asarray(t, dtype=float)
    x = np.asarray(x, dtype=float)
    n1, n2 = _integer_hz(f1, what), _integer_hz(f2, what)
    if not n1 < n2:
        raise MeasurementError(f"{what}: f1 {f1!r} Hz must be below f2 {f2!r} Hz")
    cycles = (t1 - t0) * math.gcd(n1, n2)
    if t1 <= t0 or abs(cycles - round(cycles)) > 1e-6 or round(cycles) < 1:
        raise MeasurementError(
            f"{what}: the window {t0:.6g} to {t1:.6g} s is not a whole number of cycles of both tones")
    freqs = products(n1, n2, max_order)
    tw, xw, weights = _window(t, x, t0, t1, what)
    max_step = 1.0 / (POINTS_PER_CYCLE * freqs[-1])
    if len(tw) < 4 * len(freqs) or np.max(np.diff(tw)) > max_step * (1 + 1e-6):
        raise MeasurementError(
            f"{what}: time steps up to {np.max(np.diff(tw)):.3g} s in {t0:.6g} to {t1:.6g} s, coarser than "
            f"{max_step:.3g} s ({POINTS_PER_CYCLE} points a cycle of {freqs[-1] / 1e9:.6g} GHz)")
    tau = tw - t0
    columns = [np.ones_like(tw)]
    for f in freqs:
        phase = 2.0 * np.pi * f * tau
        columns += [np.cos(phase), np.sin(phase)]
    basis = np.stack(columns, axis=1)
    root_w = np.sqrt(weights)
    coef, *_ = np.linalg.lstsq(basis * root_w[:, None], xw * root_w, rcond=None)
    fit = {0: complex(coef[0])}
    for k, f in enumerate(freqs):
        fit[f] = complex(coef[1 + 2 * k] - 1j * coef[2 + 2 * k])
    return fit


@dataclass
class TwoTone:
    """One drive level of a two-tone record: powers in dBm, per tone; the output into the 100 ohm load."""
    pav_dbm: float          # available power of one tone (the mean of the two, in dBm)
    pout_f1_dbm: float
    pout_f2_dbm: float
    im3_low_dbm: float      # at 2 f1 - f2
    im3_high_dbm: float     # at 2 f2 - f1

    @property
    def pout_dbm(self):
        """P1: the mean of the two tones' output powers, dBm."""
        return 0.5 * (self.pout_f1_dbm + self.pout_f2_dbm)

    @property
    def im3_dbm(self):
        """P_IM3: the worse (larger) of the two third-order products, dBm."""
        return max(self.im3_low_dbm, self.im3_high_dbm)

    @property
    def gain_db(self):
        """Transducer gain of one tone."""
        return self.pout_dbm - self.pav_dbm

    @property
    def im3_dbc(self):
        return self.im3_dbm - self.pout_dbm

    @property
    def oip3_dbm(self):
        """OIP3 = P1 + (P1 - P_IM3) / 2."""
        return self.pout_dbm + (self.pout_dbm - self.im3_dbm) / 2.0

    @property
    def iip3_dbm(self):
        return self.oip3_dbm - self.gain_db


def measure(t, vs, vo, f1, f2, t0, t1, what="two-tone"):
    """TwoTone of the window [t0, t1]: vs the differential source EMF, vo the differential output (volts)."""
    n1, n2 = _integer_hz(f1, what), _integer_hz(f2, what)
    src = fit_products(t, vs, n1, n2, t0, t1, what + " vs")
    out = fit_products(t, vo, n1, n2, t0, t1, what + " vo")
    s1, s2 = abs(src[n1]), abs(src[n2])
    if s1 == 0 or s2 == 0:
        raise MeasurementError(f"{what}: no tone at {'f1' if s1 == 0 else 'f2'} in the source")
    if abs(20.0 * np.log10(s1 / s2)) > TONE_BALANCE_DB:
        raise MeasurementError(
            f"{what}: the source tones differ by {20.0 * np.log10(s1 / s2):+.3f} dB, more than {TONE_BALANCE_DB} dB")
    o1, o2 = abs(out[n1]), abs(out[n2])
    if o1 == 0 or o2 == 0:
        raise MeasurementError(f"{what}: no tone at {'f1' if o1 == 0 else 'f2'} in the output")
    low, high = abs(out[2 * n1 - n2]), abs(out[2 * n2 - n1])
    if low == 0 or high == 0:
        raise MeasurementError(f"{what}: a third-order product is exactly zero; no intercept can be drawn")
    pav = 0.5 * (float(dbm(available_power_w(s1))) + float(dbm(available_power_w(s2))))
    return TwoTone(pav_dbm=pav, pout_f1_dbm=float(dbm(output_power_w(o1))), pout_f2_dbm=float(dbm(output_power_w(o2))),
                   im3_low_dbm=float(dbm(output_power_w(low))), im3_high_dbm=float(dbm(output_power_w(high))))


def measure_steps(t, vs, vo, f1, f2, t_step, n_steps, t_settle, guard=0.0):
    """One TwoTone per drive step k: the window runs from k t_step + t_settle over the longest whole number of
    common periods of both tones that ends at least `guard` before the step's end."""
    if not (t_step > 0 and 0 <= t_settle < t_step and n_steps >= 1):
        raise MeasurementError(f"two-tone schedule out of range: step {t_step!r} s, settle {t_settle!r} s, "
                               f"{n_steps!r} steps")
    steps = []
    for k in range(n_steps):
        what = f"two-tone step {k}"
        t0, t1 = common_window(k * t_step + t_settle, (k + 1) * t_step - guard, f1, f2, what)
        steps.append(measure(t, vs, vo, f1, f2, t0, t1, what))
    return steps


def figures(steps):
    """Printed figures, as (name, value) pairs. The steps are taken in order of drive; the smallest drive gives
    the unsuffixed figures (oip3_dbm first), each larger one its own with the suffix _sK (K from 1), and with two
    or more steps im3_slope, the rise of P_IM3 in dB for each dB of drive from the smallest step to the largest
    (3 for a third-order product)."""
    if not steps:
        raise MeasurementError("two-tone: no drive step")
    steps = sorted(steps, key=lambda s: s.pav_dbm)
    for lower, upper in zip(steps, steps[1:]):
        if upper.pav_dbm - lower.pav_dbm < 0.1:
            raise MeasurementError(
                f"two-tone: two steps have the same drive ({lower.pav_dbm:.3f} and {upper.pav_dbm:.3f} dBm)")
    out = []
    for k, s in enumerate(steps):
        sfx = "" if k == 0 else f"_s{k}"
        out += [(f"oip3{sfx}_dbm", s.oip3_dbm), (f"iip3{sfx}_dbm", s.iip3_dbm), (f"pav{sfx}_dbm", s.pav_dbm),
                (f"pout{sfx}_dbm", s.pout_dbm), (f"gain{sfx}_db", s.gain_db), (f"im3{sfx}_dbc", s.im3_dbc),
                (f"im3_low{sfx}_dbm", s.im3_low_dbm), (f"im3_high{sfx}_dbm", s.im3_high_dbm)]
    if len(steps) >= 2:
        out.append(("im3_slope", (steps[-1].im3_dbm - steps[0].im3_dbm) / (steps[-1].pav_dbm - steps[0].pav_dbm)))
    return out
