"""Linear phase-domain loop: G, H, bandwidth, peaking, phase margin."""
import numpy as np
from scipy.optimize import brentq

from . import lpf


def open_loop(f, icp, kv, n, r2, r3, c1, c2, c3):
    """G(j 2 pi f) = Icp Kv Z / (N s) at f (Hz)."""
    s = 2j * np.pi * np.asarray(f, dtype=float)
    return icp * kv * lpf.z_of_s(s, r2, r3, c1, c2, c3) / (n * s)


def closed_loop_h(f, icp, kv, n, r2, r3, c1, c2, c3):
    """H / N = G / (1 + G) at f (Hz)."""
    g = open_loop(f, icp, kv, n, r2, r3, c1, c2, c3)
    return g / (1 + g)


def error_h(f, icp, kv, n, r2, r3, c1, c2, c3):
    """E = 1 / (1 + G) at f (Hz)."""
    return 1.0 / (1 + open_loop(f, icp, kv, n, r2, r3, c1, c2, c3))


def closed_loop(icp, kv, n, r2, r3, c1, c2, c3):
    """dict(bw_hz, peaking_db, pm_deg, fc_hz, g_a_hz_per_v) of the loop."""
    args = (icp, kv, n, r2, r3, c1, c2, c3)

    def mag_g(f):
        return abs(open_loop(f, *args)) - 1.0

    # crossover: |G| = 1 (monotonic)
    f_lo, f_hi = 1.0, 1e12
    if mag_g(f_lo) < 0 or mag_g(f_hi) > 0:
        raise ValueError("closed_loop: |G| does not cross 1 between 1 Hz and 1 THz")
    fc = brentq(lambda lf: mag_g(10 ** lf), np.log10(f_lo), np.log10(f_hi), xtol=1e-12)
    fc = 10 ** fc
    pm = 180.0 + np.degrees(np.angle(open_loop(fc, *args)))

    # peak of |H/N|, refined
    f = np.logspace(np.log10(fc) - 3, np.log10(fc) + 3, 6001)
    h = np.abs(closed_loop_h(f, *args))
    k = int(np.argmax(h))
    if 0 < k < len(f) - 1:
        from scipy.optimize import minimize_scalar
        res = minimize_scalar(lambda lf: -abs(closed_loop_h(10 ** lf, *args)),
                              bounds=(np.log10(f[k - 1]), np.log10(f[k + 1])), method="bounded",
                              options={"xatol": 1e-10})
        hmax = -res.fun
    else:
        hmax = h[k]
    peaking = max(0.0, 20 * np.log10(hmax))
    # last -3 dB crossing
    target = 1 / np.sqrt(2)
    above = np.nonzero(h >= target)[0]
    if len(above) == 0 or above[-1] == len(f) - 1:
        raise ValueError("closed_loop: no -3 dB crossing of |H/N| on the grid")
    j = above[-1]
    bw = 10 ** brentq(lambda lf: abs(closed_loop_h(10 ** lf, *args)) - target,
                      np.log10(f[j]), np.log10(f[j + 1]), xtol=1e-12)
    return dict(bw_hz=float(bw), peaking_db=float(peaking), pm_deg=float(pm), fc_hz=float(fc),
                g_a_hz_per_v=float(icp * kv / n))


def closed_loop_g(g, r2, r3, c1, c2, c3):
    """closed_loop's dict for loop gain g = Icp Kv / N (A Hz/V)."""
    return closed_loop(g, 1.0, 1.0, r2, r3, c1, c2, c3)
