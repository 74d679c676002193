"""Ring impulse sensitivity function (ISF) and its phase noise."""
import numpy as np


def rising_crossings(t, v, level):
    """Times where v rises through level, interpolated linearly between samples."""
    below = v[:-1] < level
    up = below & (v[1:] >= level)
    k = np.nonzero(up)[0]
    return t[k] + (level - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k])


def kicks_to_isf(t0, n1_0, n3_0, t1, n1_1, vdd, t_first, every, kicks, q, guard=10e-12):
    """dict(phase, dphi, g, q, period, pmos_on, pmos_window) of the kicks (rad, rad/C, s)."""
    c0 = rising_crossings(t0, n1_0, vdd / 2)
    c1 = rising_crossings(t1, n1_1, vdd / 2)
    if len(c0) < 4 or abs(len(c0) - len(c1)) > 1:
        raise ValueError(f"isf: {len(c0)} crossings without kicks, {len(c1)} with")
    m = min(len(c0), len(c1))
    c0, c1 = c0[:m], c1[:m]
    if np.max(np.abs(c1 - c0)) > 0.25 * np.median(np.diff(c0)):
        raise ValueError("isf: the runs drifted apart by more than a quarter period (kick too large)")
    # delay change across each kick
    d = c1 - c0
    phase, dphi, pmos_on, per = [], [], [], []
    for k in range(kicks):
        tk = t_first + k * every
        i = np.searchsorted(c0, tk - guard) - 1
        j = np.searchsorted(c0, tk + every - guard) - 1
        if i < 0 or j >= m or j - i < 2 or i + 1 >= m:
            raise ValueError(f"isf: kick {k} has no crossing before or after it")
        period = c0[i + 1] - c0[i]
        phase.append(2 * np.pi * (tk - c0[i]) / period)
        dphi.append(-2 * np.pi * (d[j] - d[i]) / period)
        pmos_on.append(np.interp(tk, t0, n3_0) < vdd / 2)
        per.append(period)
    phase = np.mod(np.array(phase), 2 * np.pi)
    order = np.argsort(phase)
    dphi = np.array(dphi)[order]
    # PMOS window: n3 low
    tf = rising_crossings(t0, -n3_0, -vdd / 2)
    tr = rising_crossings(t0, n3_0, vdd / 2)
    t_lo = t_first - guard
    p_fall = _phase_after(c0[c0 > t_lo], tf[tf > t_lo])
    p_rise = _phase_after(c0[c0 > t_lo], tr[tr > t_lo])
    return dict(phase=phase[order], dphi=dphi, g=dphi / q, q=q, period=float(np.mean(per)),
                pmos_on=np.array(pmos_on)[order], pmos_window=(p_fall, p_rise))


def _phase_after(c, events):
    """Circular mean phase (rad) of events after crossings c."""
    ph = []
    for te in events:
        i = np.searchsorted(c, te) - 1
        if 0 <= i < len(c) - 1:
            ph.append(2 * np.pi * (te - c[i]) / (c[i + 1] - c[i]))
    if not ph:
        raise ValueError("isf: no n3 crossing between n1 crossings")
    return float(np.mod(np.angle(np.mean(np.exp(1j * np.array(ph)))), 2 * np.pi))


def _phase_mean(phase, y):
    """Mean of y(phase) over one period (periodic trapezoid)."""
    x = np.append(phase, phase[0] + 2 * np.pi)
    yy = np.append(y, y[0])
    return float(np.trapezoid(yy, x) / (2 * np.pi))


def isf_figures(isf, points=4096):
    """dict of g = Gamma / qmax (rad/C): rms and dc, whole and per side."""
    g, ph = isf["g"], isf["phase"]
    kicks = len(g)
    # fine periodic grid, split at window
    if "pmos_window" in isf:
        x = np.linspace(0, 2 * np.pi, points, endpoint=False)
        g = np.interp(x, ph, g, period=2 * np.pi)
        a, b = isf["pmos_window"]
        ap = ((x - a) % (2 * np.pi) < (b - a) % (2 * np.pi)).astype(float)
        ph = x
    else:
        # per kick
        ap = isf["pmos_on"].astype(float)
    an = 1.0 - ap
    return dict(gamma_rms=np.sqrt(_phase_mean(ph, g ** 2)), gamma_dc=_phase_mean(ph, g),
                gamma_rms_p=np.sqrt(_phase_mean(ph, (g * ap) ** 2)), gamma_dc_p=_phase_mean(ph, g * ap),
                gamma_rms_n=np.sqrt(_phase_mean(ph, (g * an) ** 2)), gamma_dc_n=_phase_mean(ph, g * an),
                period=isf["period"], kicks=kicks, grid=len(g))


def ring_phase_psd(f, isf, s_p, s_n, s_p_white, s_n_white, stages=3):
    """Free-running ring phase PSD at offsets f (rad^2/Hz, one-sided)."""
    fig = isf_figures(isf)
    w2 = (2 * np.pi * np.asarray(f)) ** 2
    # dc: flicker; rms - dc: white
    tot = 0.0
    for side, s, sw in (("p", s_p, s_p_white), ("n", s_n, s_n_white)):
        gdc, grms = fig[f"gamma_dc_{side}"], fig[f"gamma_rms_{side}"]
        tot = tot + gdc ** 2 * np.asarray(s) + (grms ** 2 - gdc ** 2) * sw
    return stages * tot / w2
