"""The behavioural model's parameters, fitted from transistor runs of one corner.

The model (model/rebanto_model.sv) is a memoryless odd law y = a1 u + a3 u^3 + a5 u^5 on the source EMF u, then
a second-order band-pass of centre f0 and quality factor q with unity gain at f0, then a group delay tau. Voltages
are those of the 100 ohm differential fixture (rebanto.tone): vs the source EMF, vo the voltage across the load.

Large signal. For u = A cos(w t) the law's fundamental has amplitude (the describing function)

    Y1(A) = a1 A + (3/4) a3 A^3 + (5/8) a5 A^5,

so the transient power sweep's fundamental gain Y1 / A = c0 + c1 A^2 + c2 A^4 is fitted by least squares over the
steps whose gain lies within FIT_COMPRESSION_DB of the smallest step's, and a1 = c0, a3 = (4/3) c1,
a5 = (8/5) c2 (Power amplifier design fundamentals, lecture 3, section 3.6: odd-order terms and the fundamental).

Band. The AC transducer gain over 2.30 to 2.60 GHz is fitted by a second-order band-pass,

    GT_dB(f) = G0_dB - 10 log10(1 + q^2 (f / f0 - f0 / f)^2),

and the model's delay is what the band-pass leaves of the AC group delay at the tone: tau = tau_ac - tau_bp.
Since the band-pass has unity gain at f0 and not at the tone, every law coefficient is divided by the band-pass's
|H| at the tone, so that the model's fundamental at the tone equals the transient law.
"""

import math
from dataclasses import dataclass

import numpy as np
from scipy.optimize import least_squares

from . import MeasurementError

FIT_COMPRESSION_DB = 3.0   # the law is fitted over the steps within 3 dB of the smallest step's gain
MIN_FIT_STEPS = 4          # three coefficients need at least four steps


@dataclass
class OddLaw:
    a1: float          # V/V
    a3: float          # V/V^3
    a5: float          # V/V^5
    n_steps: int       # steps in the fit
    a_max: float       # the largest EMF amplitude fitted (V peak)
    err_db: float      # largest |fit - sweep| of the fundamental gain over the fitted steps, dB

    def fundamental(self, a):
        """Y1(A) = a1 A + (3/4) a3 A^3 + (5/8) a5 A^5."""
        a = np.asarray(a, dtype=float)
        return self.a1 * a + 0.75 * self.a3 * a ** 3 + 0.625 * self.a5 * a ** 5


def _check_sweep(vs_amp, vo_amp, what):
    vs_amp = np.asarray(vs_amp, dtype=float)
    vo_amp = np.asarray(vo_amp, dtype=float)
    if vs_amp.ndim != 1 or vs_amp.shape != vo_amp.shape:
        raise MeasurementError(f"{what}: source and output amplitudes must be two equal 1-D lists")
    if len(vs_amp) < MIN_FIT_STEPS:
        raise MeasurementError(f"{what}: {len(vs_amp)} steps, at least {MIN_FIT_STEPS} are needed")
    if not (np.all(np.isfinite(vs_amp)) and np.all(np.isfinite(vo_amp))):
        raise MeasurementError(f"{what}: an amplitude is not a finite number")
    if np.any(vs_amp <= 0) or np.any(vo_amp <= 0):
        raise MeasurementError(f"{what}: amplitudes must be positive")
    if np.any(np.diff(vs_amp) <= 0):
        raise MeasurementError(f"{what}: source amplitudes must rise step by step")
    return vs_amp, vo_amp


def fit_odd_law(vs_amp, vo_amp, what="model sweep"):
    """OddLaw from the fundamental amplitudes of a power sweep: vs_amp the source EMF (peak, rising), vo_amp the
    output across the load (peak)."""
    vs_amp, vo_amp = _check_sweep(vs_amp, vo_amp, what)
    gain = vo_amp / vs_amp
    keep = 20.0 * np.log10(gain / gain[0]) >= -FIT_COMPRESSION_DB
    # the fit range ends at the first step past FIT_COMPRESSION_DB: a later recovery is not part of the law
    if not np.all(keep):
        keep[int(np.argmin(keep)):] = False
    n = int(np.count_nonzero(keep))
    if n < MIN_FIT_STEPS:
        raise MeasurementError(f"{what}: only {n} steps lie within {FIT_COMPRESSION_DB} dB of the smallest step's "
                               f"gain; at least {MIN_FIT_STEPS} are needed")
    a = vs_amp[keep]
    basis = np.stack([np.ones_like(a), a ** 2, a ** 4], axis=1)
    c, *_ = np.linalg.lstsq(basis, gain[keep], rcond=None)
    law = OddLaw(a1=float(c[0]), a3=float(c[1] * 4.0 / 3.0), a5=float(c[2] * 8.0 / 5.0), n_steps=n,
                 a_max=float(a[-1]), err_db=0.0)
    if law.a1 <= 0:
        raise MeasurementError(f"{what}: the fitted linear gain a1 = {law.a1:.4g} is not positive")
    law.err_db = float(np.max(np.abs(20.0 * np.log10(law.fundamental(a) / vo_amp[keep]))))
    return law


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


def model_params(law, band, tau_ac, f_tone):
    """The model's plusargs: the law divided by the band-pass's |H| at the tone, the largest drive fitted (umax,
    past which the model holds its output), the band, and the delay that the band-pass leaves of the AC group
    delay (at least 0)."""
    h = abs(complex(band.h(f_tone)))
    tau = max(0.0, tau_ac - float(band.group_delay(f_tone)))
    return {"a1": law.a1 / h, "a3": law.a3 / h, "a5": law.a5 / h, "umax": law.a_max, "f0": band.f0, "q": band.q,
            "tau": tau}
