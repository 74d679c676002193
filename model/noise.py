"""Output phase noise by source and the integrated jitter (10 kHz to 25 MHz) of the loop.

Phase in radians at the output frequency f_out = N fref; PSDs one-sided (rad^2/Hz), L = S_phi / 2.
G(s) = Icp Kv Z(s) / (N s) as in model/freq.py; E = 1 / (1 + G), T = G / (1 + G). Each source reaches the
output through:

    ring (free-running S_ring, model/isf.py)      S = S_ring |E|^2                      (high pass)
    vtoi (S_v at vctrl, V^2/Hz)                    S = (Kv / f)^2 S_v |E|^2
    filter resistors (4 k T R at the corner)       S = (Kv / f)^2 |Hr(f)|^2 4 k T R |E|^2
        Hr: from the resistor's series noise voltage to vctrl with the pump open (nodal solution)
    pump (S_i, A^2/Hz, while UP and DN are on)     S = (2 pi / Icp)^2 S_cp N^2 |T|^2
        S_cp = d^2 S_i(f) + (d - d^2) S_i,white: the pump conducts a share d = t_on fref of each
        reference cycle (the PFD's reset overlap at lock); slow (flicker) noise passes as its mean d,
        white noise as its power share d
    reference buffer (sigma_t per edge, white)     S = (2 pi fref sigma_t)^2 (2 / fref) N^2 |T|^2
        edges sampled at fref: the variance spread over 0 .. fref / 2

The Kv / f factor is |2 pi Kv / (j 2 pi f)|: the oscillator integrates its frequency into phase.
Jitter of a source: sigma_t = sqrt(integral of S over 10 kHz .. 25 MHz) / (2 pi f_out); total: rss.
"""
import numpy as np

from . import freq, isf as isfm

K_B = 1.380649e-23
F_LO, F_HI = 1e4, 25e6
SOURCES = ("ring", "vtoi", "filter_r2", "filter_r3", "pump", "refbuf")


def resistor_to_vctrl(f, r2, r3, c1, c2, c3):
    """|vctrl / e|^2 for a unit series noise voltage in R2 and in R3, pump open: dict(r2, r3) arrays."""
    f = np.atleast_1d(np.asarray(f, dtype=float))
    out = {"r2": np.empty(len(f)), "r3": np.empty(len(f))}
    g2, g3 = 1 / r2, 1 / r3
    for k, fk in enumerate(f):
        s = 2j * np.pi * fk
        y = np.array([[s * c1 + g2 + g3, -g2, -g3],
                      [-g2, g2 + s * c2, 0],
                      [-g3, 0, g3 + s * c3]])
        # e in series with R (from cpo's side): the Norton pair -e/R into cpo, +e/R into the far node
        v_r2 = np.linalg.solve(y, np.array([-g2, g2, 0]))
        v_r3 = np.linalg.solve(y, np.array([-g3, 0, g3]))
        out["r2"][k] = abs(v_r2[2]) ** 2
        out["r3"][k] = abs(v_r3[2]) ** 2
    return out


def _loglog(f_new, f, s):
    return np.exp(np.interp(np.log(f_new), np.log(f), np.log(s)))


def block_sources(ring_src, pump, refbuf, isf_data, t_on, fref, f_white_pump=100e6):
    """The measured blocks' noise (benches/noise.py) as the sources this model takes, on ring_src's grid.

    ring_src: ring_sources(); pump: pump_noise(); refbuf: refbuf_jitter(); isf_data: ring_isf();
    t_on: the PFD's reset overlap (s). Returns dict(f, vtoi_v2, cp_i2, ring_phi_free, ref_sigma_t)."""
    f = np.asarray(ring_src["f"])
    f0 = 1 / isf_data["period"]
    s_p, s_n = ring_src["s_p_a2"], ring_src["s_n_a2"]
    s_pw, s_nw = float(_loglog(f0, f, s_p)), float(_loglog(f0, f, s_n))
    ring_free = isfm.ring_phase_psd(f, isf_data, s_p, s_n, s_pw, s_nw)
    d = t_on * fref
    s_i = _loglog(f, pump["f"], pump["s_i_a2"])
    s_iw = float(_loglog(f_white_pump, pump["f"], pump["s_i_a2"]))
    return dict(f=f, vtoi_v2=np.asarray(ring_src["s_vtoi_v2"]), cp_i2=d ** 2 * s_i + (d - d ** 2) * s_iw,
                ring_phi_free=ring_free, ref_sigma_t=float(refbuf["sigma_t"]), duty=d)


def phase_noise_by_source(loop, src, f=None):
    """Output phase PSD (rad^2/Hz) of each source. loop: dict(icp, kv, n, fref, temp_c, r2, r3, c1, c2,
    c3); src: block_sources(). Returns dict(f, ring, vtoi, filter_r2, filter_r3, pump, refbuf, total)."""
    if f is None:
        f = np.logspace(np.log10(F_LO), np.log10(F_HI), 601)
    f = np.asarray(f, dtype=float)
    filt = (loop["r2"], loop["r3"], loop["c1"], loop["c2"], loop["c3"])
    g = freq.open_loop(f, loop["icp"], loop["kv"], loop["n"], *filt)
    e2 = np.abs(1 / (1 + g)) ** 2
    t2 = np.abs(g / (1 + g)) ** 2
    kvf2 = (loop["kv"] / f) ** 2
    kt4 = 4 * K_B * (loop["temp_c"] + 273.15)
    hr = resistor_to_vctrl(f, *filt)
    n2 = loop["n"] ** 2
    fs = src["f"]
    out = dict(f=f)
    out["ring"] = _loglog(f, fs, src["ring_phi_free"]) * e2
    out["vtoi"] = kvf2 * _loglog(f, fs, src["vtoi_v2"]) * e2
    out["filter_r2"] = kvf2 * hr["r2"] * kt4 * loop["r2"] * e2
    out["filter_r3"] = kvf2 * hr["r3"] * kt4 * loop["r3"] * e2
    out["pump"] = (2 * np.pi / loop["icp"]) ** 2 * _loglog(f, fs, src["cp_i2"]) * n2 * t2
    s_ref = (2 * np.pi * loop["fref"] * src["ref_sigma_t"]) ** 2 * 2 / loop["fref"]
    out["refbuf"] = np.where(f <= loop["fref"] / 2, s_ref, 0.0) * n2 * t2
    out["total"] = sum(out[k] for k in SOURCES)
    return out


def jitter_by_source(loop, src, f_lo=F_LO, f_hi=F_HI):
    """Integrated jitter (ps rms) from f_lo to f_hi of each source, and 'total' (rss)."""
    f = np.logspace(np.log10(f_lo), np.log10(f_hi), 2001)
    psd = phase_noise_by_source(loop, src, f)
    f_out = loop["n"] * loop["fref"]
    res = {k: float(np.sqrt(np.trapezoid(psd[k], f)) / (2 * np.pi * f_out) * 1e12) for k in SOURCES}
    res["total"] = float(np.sqrt(sum(v ** 2 for v in res.values())))
    return res
