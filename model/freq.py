"""The linear phase-domain loop: open-loop gain, closed loop, bandwidth, peaking and phase margin.

Units. Phase in cycles; Kv in Hz/V; Icp in A (the pump delivers Icp for a whole cycle of phase error, so
the phase detector and pump give Icp A per cycle); Z(s) in Ohm; s = j 2 pi f in rad/s. The oscillator's
phase in cycles is Kv Vctrl / s, so (the same G follows with phase in radians: Icp / 2 pi per rad and
2 pi Kv / s)

    G(s) = Icp Kv Z(s) / (N s)              open-loop gain (dimensionless)
    H(s) = N G(s) / (1 + G(s))              reference phase -> output phase (closed loop)
    E(s) = 1 / (1 + G(s))                   oscillator phase -> output phase (high pass)

with Z(s) the whole third-order filter (model/lpf.py). Figures, from |H(j 2 pi f) / N|:
    bw_hz       the -3 dB frequency of |H/N| (the highest f where |H/N| crosses 1/sqrt(2))
    peaking_db  max over f of 20 log10 |H/N| (0 if |H/N| never exceeds 1)
    fc_hz       the unity-gain frequency, |G(j 2 pi fc)| = 1
    pm_deg      phase margin 180 + arg G(j 2 pi fc)
The loop gain g = Icp Kv / N (A Hz/V) sets them all for a given filter.
"""
import numpy as np
from scipy.optimize import brentq

from . import lpf


def open_loop(f, icp, kv, n, r2, r3, c1, c2, c3):
    """G(j 2 pi f) for frequencies f (Hz)."""
    s = 2j * np.pi * np.asarray(f, dtype=float)
    return icp * kv * lpf.z_of_s(s, r2, r3, c1, c2, c3) / (n * s)


def closed_loop_h(f, icp, kv, n, r2, r3, c1, c2, c3):
    """H(j 2 pi f) / N = G / (1 + G): the reference's transfer to the output, divided by N."""
    g = open_loop(f, icp, kv, n, r2, r3, c1, c2, c3)
    return g / (1 + g)


def error_h(f, icp, kv, n, r2, r3, c1, c2, c3):
    """1 / (1 + G): the oscillator's own phase to the output (high pass)."""
    return 1.0 / (1 + open_loop(f, icp, kv, n, r2, r3, c1, c2, c3))


def closed_loop(icp, kv, n, r2, r3, c1, c2, c3):
    """Bandwidth, peaking, phase margin and crossover of the loop:
    dict(bw_hz, peaking_db, pm_deg, fc_hz, g_a_hz_per_v)."""
    args = (icp, kv, n, r2, r3, c1, c2, c3)

    def mag_g(f):
        return abs(open_loop(f, *args)) - 1.0

    # |G| falls monotonically (two integrators, one zero, two poles): bracket its crossing
    f_lo, f_hi = 1.0, 1e12
    if mag_g(f_lo) < 0 or mag_g(f_hi) > 0:
        raise ValueError("closed_loop: |G| does not cross 1 between 1 Hz and 1 THz")
    fc = brentq(lambda lf: mag_g(10 ** lf), np.log10(f_lo), np.log10(f_hi), xtol=1e-12)
    fc = 10 ** fc
    pm = 180.0 + np.degrees(np.angle(open_loop(fc, *args)))

    # |H/N| on a dense log grid around the crossover, then the peak and the last -3 dB crossing refined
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
    """closed_loop for a loop gain g = Icp Kv / N (A Hz/V) alone."""
    return closed_loop(g, 1.0, 1.0, r2, r3, c1, c2, c3)
