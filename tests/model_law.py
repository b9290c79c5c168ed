"""The model's law written out again in numpy, for the known answers of the model tests: the table read by linear
interpolation, the slow factor, the analog band-pass normalised at the carrier and the delay, each from its
equation (model/rebanto_model.sv, items 2, 3, 5 and 6), independently of the SystemVerilog."""

import numpy as np

from conftest import CASES
from rebanto import modelparams

SYNTHETIC = CASES / "model" / "synthetic.svh"


def law():
    return modelparams.read_params(SYNTHETIC)


def g_of(p, a):
    """G(A): |G| and arg G linear between A_k = k A_MAX_V / (G_N - 1); past A_MAX_V, |G| A held at the last point."""
    a = np.asarray(a, dtype=float)
    grid = p["A_MAX_V"] * np.arange(p["G_N"]) / (p["G_N"] - 1)
    mag = np.interp(np.minimum(a, p["A_MAX_V"]), grid, p["G_GAIN_VV"])
    ph = np.interp(np.minimum(a, p["A_MAX_V"]), grid, p["G_PHASE_RAD"])
    mag = np.where(a > p["A_MAX_V"], p["G_GAIN_VV"][-1] * p["A_MAX_V"] / np.maximum(a, 1e-300), mag)
    return mag * np.exp(1j * ph)


def m_db(p, s):
    s = np.minimum(s, p["S_MAX_W"])
    return p["M_DB_PER_W"] * s + p["M_DB_PER_W2"] * s * s


def m_of(p, s):
    """M(s), held at M(S_MAX_W) past S_MAX_W."""
    s = np.minimum(s, p["S_MAX_W"])
    return 10 ** (m_db(p, s) / 20) * np.exp(1j * (p["M_RAD_PER_W"] * s + p["M_RAD_PER_W2"] * s * s))


def h_of(p, f):
    """H(f) / |H(FC_HZ)| times the delay, exp(-j 2 pi f DELAY_S)."""
    def h(x):
        return 1.0 / (1.0 + 1j * p["Q"] * (x / p["F0_HZ"] - p["F0_HZ"] / x))
    return h(np.asarray(f, dtype=float)) / abs(h(p["FC_HZ"])) * np.exp(-2j * np.pi * np.asarray(f) * p["DELAY_S"])


def steady_gain(p, a, f=None):
    """Complex ratio of the output's fundamental to the source's for a tone of peak EMF a held long: G(a) M(a^2/800)
    and the band and delay at f (default FC_HZ)."""
    f = p["FC_HZ"] if f is None else f
    return complex(g_of(p, a) * m_of(p, a * a / 800.0) * h_of(p, f))


def memoryless_two_tone(p, a, f1, f2, period=200e-9, points=8192):
    """{f: complex output amplitude} at f1, f2, 2 f1 - f2 and 2 f2 - f1 of the law with no slow factor (M = 1) for
    two tones of peak EMF a: the envelope a (exp(j d1 t) + exp(j d2 t)) about FC_HZ (d = 2 pi (f - FC_HZ)) through
    G(|x|) x over a period that holds whole cycles of every offset, then the band and delay at each frequency."""
    fc = p["FC_HZ"]
    t = np.arange(points) / points * period
    x = a * (np.exp(2j * np.pi * (f1 - fc) * t) + np.exp(2j * np.pi * (f2 - fc) * t))
    y = g_of(p, np.abs(x)) * x
    out = {}
    for f in (f1, f2, 2 * f1 - f2, 2 * f2 - f1):
        out[f] = complex(np.mean(y * np.exp(-2j * np.pi * (f - fc) * t)) * h_of(p, f))
    return out


def env_band(p, f, dt=1e-9):
    """The envelope model's band and delay at f (model/rebanto_env.sv, items 5 and 6): the near pole discretised
    with a first-order hold, the far pole's term at the carrier, over |H(j wc)|; the delay as the carrier rotation
    and the linear interpolation of the envelope's fractional delay."""
    w0, wc, q = 2 * np.pi * p["F0_HZ"], 2 * np.pi * p["FC_HZ"], p["Q"]
    pole = -w0 / (2 * q) + 1j * w0 * np.sqrt(1 - 1 / (4 * q * q))
    r = (w0 / q) * pole / (pole - np.conj(pole))
    kf = np.conj(r) / (1j * wc - np.conj(pole))
    h = r / (1j * wc - pole) + kf
    lam = pole - 1j * wc
    al = np.exp(lam * dt)
    e1 = al / lam - (al - 1) / (lam * lam * dt)
    e0 = (al - 1) / lam - e1
    z1 = np.exp(-2j * np.pi * (np.asarray(f) - p["FC_HZ"]) * dt)
    nd, fd = divmod(p["DELAY_S"] / dt, 1.0)
    band = (r * (e0 + e1 * z1) / (1 - al * z1) + kf) / abs(h)
    return band * np.exp(-1j * wc * p["DELAY_S"]) * z1 ** nd * ((1 - fd) + fd * z1)
