"""Mixed-mode S-parameters of the driver and the small-signal figures read from them.

The sp bench drives four 50 ohm single-ended ports: 1 = inp, 2 = inn, 3 = outp, 4 = outn. scikit-rf's se2gmm
with p = 2 pairs ports (1, 2) into the differential input and (3, 4) into the differential output, the order of
its generalized mixed-mode matrix being (d1, d2, c1, c2). The reference impedances are set to what the driver
sees in its system: 2 x 50 = 100 ohm for the differential mode, 50 / 2 = 25 ohm for the common mode (Ferrero and
Pirola, Generalized mixed-mode S-parameters, IEEE Trans. MTT 54(1), 2006, the definition se2gmm implements). Since
those are the source and load of the specification, the transducer gain is |Sdd21|^2 (Pozar, Microwave
Engineering, 4th ed., section 12.1: G_T = |S21|^2 when Gamma_S = Gamma_L = 0).
"""

import numpy as np

from . import MeasurementError

Z0_SE = 50.0   # ohm, each single-ended port of the bench
Z0_DM = 100.0  # ohm, differential mode: two 50 ohm halves in series
Z0_CM = 25.0   # ohm, common mode: two 50 ohm halves in parallel

# Largest relative mismatch at which a frequency counts as the one asked for (ngspice prints 9 digits).
F_RTOL = 1e-6
STEP_RTOL = 1e-4


def se_matrix(vectors):
    """The 4x4 single-ended S matrix per frequency, shape (n, 4, 4), from the vectors S_i_j (row i, column j)."""
    n = len(vectors["S_1_1"])
    s = np.empty((n, 4, 4), dtype=complex)
    for i in range(4):
        for j in range(4):
            s[:, i, j] = vectors[f"S_{i + 1}_{j + 1}"]
    return s


def mixed_mode(f, s_se):
    """(Sdd, Scc): the 2x2 differential and common-mode blocks, each of shape (n, 2, 2).

    f in hertz; s_se of shape (n, 4, 4), ports (inp, inn, outp, outn), each referred to 50 ohm.
    """
    import skrf

    network = skrf.Network(frequency=skrf.Frequency.from_f(np.asarray(f, dtype=float), unit="Hz"),
                           s=np.asarray(s_se, dtype=complex), z0=Z0_SE)
    network.se2gmm(p=2, z0_mm=np.array([Z0_DM, Z0_DM, Z0_CM, Z0_CM]))
    s_mm = network.s
    return s_mm[:, 0:2, 0:2].copy(), s_mm[:, 2:4, 2:4].copy()


def transducer_gain_db(s21):
    """G_T = 10 log10 |S21|^2, for a source and load equal to the reference impedances."""
    return 10.0 * np.log10(np.abs(s21) ** 2)


# the smallest |S| that magnitude_db reads: 200 dB down, far below any simulated coupling, so that an exactly zero
# entry prints as a finite floor instead of failing the bench's other figures
S_FLOOR = 1e-10


def magnitude_db(s):
    """20 log10 |S|, held at 20 log10 S_FLOOR (-200 dB) where |S| is smaller."""
    return 20.0 * np.log10(np.maximum(np.abs(s), S_FLOOR))


def return_loss_db(s11, floor=False):
    """Return loss, -20 log10 |S11| (with floor=True held at 200 dB where |S11| is below S_FLOOR)."""
    if floor:
        return -magnitude_db(s11)
    return -20.0 * np.log10(np.abs(s11))


def common_mode_input_impedance(scc11):
    """Zin_cm = Z0_CM (1 + Scc11) / (1 - Scc11), ohm."""
    return Z0_CM * (1.0 + scc11) / (1.0 - scc11)


def require_span(f, f_lo, f_hi, what, step_ratio=1.0):
    """Refuse a sweep that does not reach from f_lo to f_hi.

    step_ratio lets the end points fall short by at most one grid step of a log sweep (ngspice's `dec` sweep
    stops at the last grid point below its stop frequency: `dec 100 10e6 20e9` ends at 19.95 GHz).
    """
    f = np.asarray(f, dtype=float)
    lo_ok = f[0] <= f_lo * step_ratio * (1 + F_RTOL)
    hi_ok = f[-1] * step_ratio * (1 + F_RTOL) >= f_hi
    if not (lo_ok and hi_ok):
        raise MeasurementError(
            f"{what}: the sweep runs {f[0] / 1e9:.6g} to {f[-1] / 1e9:.6g} GHz and does not cover "
            f"{f_lo / 1e9:.6g} to {f_hi / 1e9:.6g} GHz")


def require_log_density(f, per_decade, what):
    """Refuse a log sweep coarser than per_decade points a decade anywhere."""
    ratio = np.max(np.asarray(f[1:]) / np.asarray(f[:-1]))
    # ngspice's own log sweep steps by 10^(1/N) to within a few parts in 1e6 of its nine printed digits; a
    # sweep coarser than N points a decade by a whole point differs by a factor of 1 + 2.3/N^2 or more
    if ratio > 10 ** (1.0 / per_decade) * (1 + STEP_RTOL):
        raise MeasurementError(
            f"{what}: a step of {np.log10(ratio):.4g} decade, coarser than {per_decade} points a decade")


def require_lin_step(f, max_step, what):
    """Refuse a linear sweep with a step larger than max_step hertz."""
    step = np.max(np.diff(f))
    if step > max_step * (1 + F_RTOL):
        raise MeasurementError(f"{what}: a step of {step / 1e6:.6g} MHz, coarser than {max_step / 1e6:.6g} MHz")


def value_at(f, y, f0, what):
    """y at exactly f0: the sweep point itself, or linear interpolation between the two bracketing points."""
    f = np.asarray(f, dtype=float)
    y = np.asarray(y, dtype=float)
    if not (f[0] <= f0 * (1 + F_RTOL) and f[-1] >= f0 * (1 - F_RTOL)):
        raise MeasurementError(
            f"{what}: {f0 / 1e9:.6g} GHz lies outside the sweep ({f[0] / 1e9:.6g} to {f[-1] / 1e9:.6g} GHz)")
    hit = np.abs(f - f0) <= F_RTOL * f0
    if hit.any():
        return float(y[np.argmax(hit)])
    return float(np.interp(f0, f, y))


def in_band(f, y, f_lo, f_hi, what):
    """(f_b, y_b): the sweep points in [f_lo, f_hi] with both band edges added by interpolation."""
    require_span(f, f_lo, f_hi, what)
    f = np.asarray(f, dtype=float)
    y = np.asarray(y, dtype=float)
    inside = (f > f_lo * (1 + F_RTOL)) & (f < f_hi * (1 - F_RTOL))
    f_b = np.concatenate(([f_lo], f[inside], [f_hi]))
    y_b = np.concatenate(([value_at(f, y, f_lo, what)], y[inside], [value_at(f, y, f_hi, what)]))
    return f_b, y_b


def flatness_db(f, gt_db, f0, f_lo, f_hi, what):
    """Largest |GT(f) - GT(f0)| over f_lo to f_hi, dB."""
    _, g_band = in_band(f, gt_db, f_lo, f_hi, what)
    return float(np.max(np.abs(g_band - value_at(f, gt_db, f0, what))))
