"""Stability figures: Mu of a two-port from its S matrix, K_T of a device's ports from the circuit's Y matrix."""

import numpy as np

from . import MeasurementError
from .sparams import F_RTOL


def mu(s):
    """Edwards-Sinsky single-parameter stability criterion, per frequency, for S of shape (n, 2, 2).

    Mu = (1 - |S11|^2) / (|S22 - Delta conj(S11)| + |S12 S21|), Delta = S11 S22 - S12 S21
    (Edwards and Sinsky, A new criterion for linear 2-port stability using geometrically derived parameters,
    IEEE Trans. MTT 40(12), 1992). Mu > 1 at every frequency is necessary and sufficient for unconditional stability.
    """
    s = np.asarray(s, dtype=complex)
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    return (1.0 - np.abs(s11) ** 2) / (np.abs(s22 - delta * np.conj(s11)) + np.abs(s12 * s21))


def least(f, values, f_lo, f_hi, what):
    """(least value, its frequency) over the sweep points in [f_lo, f_hi]; the caller checks the span."""
    f = np.asarray(f, dtype=float)
    values = np.asarray(values, dtype=float)
    inside = (f >= f_lo * (1 - F_RTOL)) & (f <= f_hi * (1 + F_RTOL))
    if not inside.any():
        raise MeasurementError(f"{what}: no sweep point between {f_lo / 1e9:.6g} and {f_hi / 1e9:.6g} GHz")
    if np.isnan(values[inside]).any():
        raise MeasurementError(f"{what}: NaN between {f_lo / 1e9:.6g} and {f_hi / 1e9:.6g} GHz")
    k = int(np.argmin(np.where(inside, values, np.inf)))
    return float(values[k]), float(f[k])


def y_from_injection(v_a_ia, v_b_ia, v_a_ib, v_b_ib):
    """Y of the two-port (a, b) from 1 A current injections: Z = [[v_a_ia, v_a_ib], [v_b_ia, v_b_ib]], Y = Z^-1.

    Column j of Z holds the voltages at both ports for 1 A into port j with the other port's injection off.
    Returns shape (n, 2, 2); raises LinAlgError where Z is singular.
    """
    z = np.empty((len(v_a_ia), 2, 2), dtype=complex)
    z[:, 0, 0], z[:, 0, 1] = v_a_ia, v_a_ib
    z[:, 1, 0], z[:, 1, 1] = v_b_ia, v_b_ib
    return np.linalg.inv(z)


def kt(y):
    """Circuit stability factor K_T per frequency at a device's ports, for Y of shape (n, 2, 2).

    K_T = (2 Re Y11 Re Y22 - Re(Y12 Y21)) / |Y12 Y21|
    (Power amplifier design fundamentals, lecture 3, section 3.2). K_T > 1 is sufficient only together with
    Re Y11 > 0 and Re Y22 > 0 (same section); where either conductance is <= 0 the point fails, and its K_T is
    returned as -|K_T| (R2: both conductances at -4 mS with Y12 Y21 = j 1e-5 S^2 give +3.2 from the
    formula alone, on an unstable circuit). A unilateral point (Y12 Y21 = 0) gives +inf, or -inf if it fails.
    """
    y = np.asarray(y, dtype=complex)
    g11, g22 = y[:, 0, 0].real, y[:, 1, 1].real
    loop = y[:, 0, 1] * y[:, 1, 0]
    numerator = 2.0 * g11 * g22 - loop.real
    with np.errstate(divide="ignore", invalid="ignore"):
        k = np.where(np.abs(loop) > 0, numerator / np.abs(loop), np.inf)
    failing = conductance_fails(y)
    return np.where(failing, -np.abs(k), k)


def conductance_fails(y):
    """True where Re Y11 <= 0 or Re Y22 <= 0: a port that can deliver power (lecture 3, section 3.2)."""
    y = np.asarray(y, dtype=complex)
    return (y[:, 0, 0].real <= 0) | (y[:, 1, 1].real <= 0)
