"""The behavioural model's band and delay, fitted from the AC run of one corner (the law: rebanto.law).

The model (model/rebanto_model.sv, model/rebanto_env.sv) follows its law (rebanto.law) with a second-order
band-pass of centre f0 and quality factor q, then a pure delay. The AC transducer gain over 2.30 to 2.60 GHz is
fitted by

    GT_dB(f) = G0_dB - 10 log10(1 + q^2 (f / f0 - f0 / f)^2),

and the model's delay is what the band-pass leaves of the AC group delay at the carrier: tau_ac - tau_bp. The
models scale the band-pass to unity magnitude at the carrier, where the law was measured.
"""

import math
from dataclasses import dataclass

import numpy as np
from scipy.optimize import least_squares

from . import MeasurementError


@dataclass
class Band:
    f0: float       # Hz
    q: float
    g0_db: float    # fitted peak gain, dB
    err_db: float   # largest |fit - AC| over the sweep, dB

    def h(self, f):
        """The band-pass's complex response at f, unity at f0."""
        f = np.asarray(f, dtype=float)
        return 1.0 / (1.0 + 1j * self.q * (f / self.f0 - self.f0 / f))

    def group_delay(self, f):
        """-d(arg H)/d(omega) = (q / (2 pi)) (1 / f0 + f0 / f^2) / (1 + q^2 (f / f0 - f0 / f)^2)."""
        x = self.q * (f / self.f0 - self.f0 / f)
        return self.q / (2.0 * math.pi) * (1.0 / self.f0 + self.f0 / f ** 2) / (1.0 + x ** 2)


def fit_band(f, gt_db, what="model band"):
    """Band of the AC transducer gain gt_db (dB) over the frequencies f (Hz, rising)."""
    f = np.asarray(f, dtype=float)
    gt_db = np.asarray(gt_db, dtype=float)
    if f.ndim != 1 or f.shape != gt_db.shape or len(f) < 5:
        raise MeasurementError(f"{what}: need at least five (f, GT) points")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(gt_db))) or np.any(np.diff(f) <= 0) or f[0] <= 0:
        raise MeasurementError(f"{what}: frequencies must be positive and rising, gains finite")
    i_pk = int(np.argmax(gt_db))

    def resid(p):
        f0, q, g0 = p
        return g0 - 10.0 * np.log10(1.0 + q ** 2 * (f / f0 - f0 / f) ** 2) - gt_db

    sol = least_squares(resid, x0=[f[i_pk], 3.0, gt_db[i_pk]],
                        bounds=([f[0] / 2.0, 0.05, -100.0], [f[-1] * 2.0, 200.0, 100.0]))
    if not sol.success:
        raise MeasurementError(f"{what}: the band-pass fit did not converge ({sol.message})")
    f0, q, g0 = (float(v) for v in sol.x)
    return Band(f0=f0, q=q, g0_db=g0, err_db=float(np.max(np.abs(resid(sol.x)))))


def group_delay_at(f, phase_rad, f_at, what="model delay"):
    """-d(phase)/d(omega) at f_at from an unwrapped phase sampled at f (Hz, rising), by central difference of the
    two neighbouring points."""
    f = np.asarray(f, dtype=float)
    ph = np.unwrap(np.asarray(phase_rad, dtype=float))
    if not (f[0] < f_at < f[-1]):
        raise MeasurementError(f"{what}: {f_at / 1e9:.6g} GHz is outside the sweep")
    k = int(np.searchsorted(f, f_at))
    lo, hi = max(k - 1, 0), min(k + 1, len(f) - 1)
    return float(-(ph[hi] - ph[lo]) / (2.0 * math.pi * (f[hi] - f[lo])))
