"""Output phase noise by source and integrated jitter, 10 kHz to 25 MHz."""
import json
from pathlib import Path

import numpy as np

from . import freq, isf as isfm

K_B = 1.380649e-23            # Boltzmann (J/K)
F_LO, F_HI = 1e4, 25e6        # jitter band (Hz)
SOURCES = ("ring", "vtoi", "filter_r2", "filter_r3", "pump", "refbuf", "divider")
DIVIDER_NOISE = Path(__file__).resolve().parent / "divider_noise.json"


def cell_key(netlist_text, cell):
    """sha256 of a subcircuit's lines (comments, blank lines and spacing dropped): which netlist it is."""
    import hashlib
    import re
    text = re.sub(r"\n\+", " ", netlist_text)
    m = re.search(rf"^\.subckt\s+{cell}\b.*?^\.ends\b", text, re.M | re.S | re.I)
    if not m:
        raise KeyError(f"no subcircuit {cell}")
    lines = [" ".join(x.split()) for x in m.group(0).splitlines() if x.strip() and not x.lstrip().startswith("*")]
    return hashlib.sha256("\n".join(lines).encode()).hexdigest()


def divider_noise(process, netlist_text=None):
    """The divider's edge timing noise at the kit corner `process` (model/divider_noise.json, written by
    `make div-noise` from the extracted cells): dict(sigma_white_s, k_fl_s2). With netlist_text, the file
    must have been measured on that netlist's div2 and div23, or this raises."""
    whole = json.loads(DIVIDER_NOISE.read_text())
    if netlist_text is not None:
        for cell, key in whole["netlists_sha256"].items():
            if cell_key(netlist_text, cell) != key:
                raise ValueError(f"{DIVIDER_NOISE.name} was measured on another {cell} than this run's: "
                                 "run `make div-noise` on the cells as they are")
    data = whole["corners"]
    if process not in data:
        raise KeyError(f"{DIVIDER_NOISE.name} has no corner {process}")
    return dict(sigma_white_s=float(data[process]["sigma_white_s"]), k_fl_s2=float(data[process]["k_fl_s2"]))


def resistor_to_vctrl(f, r2, r3, c1, c2, c3):
    """dict(r2, r3) of |vctrl / e|^2 for a unit series voltage, pump open."""
    f = np.atleast_1d(np.asarray(f, dtype=float))
    out = {"r2": np.empty(len(f)), "r3": np.empty(len(f))}
    g2, g3 = 1 / r2, 1 / r3
    for k, fk in enumerate(f):
        s = 2j * np.pi * fk
        y = np.array([[s * c1 + g2 + g3, -g2, -g3],
                      [-g2, g2 + s * c2, 0],
                      [-g3, 0, g3 + s * c3]])
        # Norton pair of each e
        v_r2 = np.linalg.solve(y, np.array([-g2, g2, 0]))
        v_r3 = np.linalg.solve(y, np.array([-g3, 0, g3]))
        out["r2"][k] = abs(v_r2[2]) ** 2
        out["r3"][k] = abs(v_r3[2]) ** 2
    return out


def _loglog(f_new, f, s):
    return np.exp(np.interp(np.log(f_new), np.log(f), np.log(s)))


def block_sources(ring_src, pump, refbuf, isf_data, t_on, fref, divider, f_white_pump=100e6):
    """dict(f, vtoi_v2, cp_i2, ring_phi_free, ref_sigma_t, div_sigma_t, div_k_fl, duty) from the noise
    benches; divider is divider_noise() of the corner."""
    f = np.asarray(ring_src["f"])
    # ring: white floor at f0
    f0 = 1 / isf_data["period"]
    s_p, s_n = ring_src["s_p_a2"], ring_src["s_n_a2"]
    s_pw, s_nw = float(_loglog(f0, f, s_p)), float(_loglog(f0, f, s_n))
    ring_free = isfm.ring_phase_psd(f, isf_data, s_p, s_n, s_pw, s_nw)
    # pump: on a share d of each cycle
    d = t_on * fref
    s_i = _loglog(f, pump["f"], pump["s_i_a2"])
    s_iw = float(_loglog(f_white_pump, pump["f"], pump["s_i_a2"]))
    return dict(f=f, vtoi_v2=np.asarray(ring_src["s_vtoi_v2"]), cp_i2=d ** 2 * s_i + (d - d ** 2) * s_iw,
                ring_phi_free=ring_free, ref_sigma_t=float(refbuf["sigma_t"]),
                div_sigma_t=divider["sigma_white_s"], div_k_fl=divider["k_fl_s2"], duty=d)


def phase_noise_by_source(loop, src, f=None):
    """dict(f, each source, total) of output phase PSD (rad^2/Hz)."""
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
    # through E: high pass
    out["ring"] = _loglog(f, fs, src["ring_phi_free"]) * e2
    out["vtoi"] = kvf2 * _loglog(f, fs, src["vtoi_v2"]) * e2
    out["filter_r2"] = kvf2 * hr["r2"] * kt4 * loop["r2"] * e2
    out["filter_r3"] = kvf2 * hr["r3"] * kt4 * loop["r3"] * e2
    # through N T: low pass
    out["pump"] = (2 * np.pi / loop["icp"]) ** 2 * _loglog(f, fs, src["cp_i2"]) * n2 * t2
    s_ref = (2 * np.pi * loop["fref"] * src["ref_sigma_t"]) ** 2 * 2 / loop["fref"]
    out["refbuf"] = np.where(f <= loop["fref"] / 2, s_ref, 0.0) * n2 * t2
    # the divider: fdiv's edge timing, white edge to edge plus its flicker (k / f), at the PFD as refbuf's
    s_div = (2 * np.pi * loop["fref"]) ** 2 * (src["div_sigma_t"] ** 2 * 2 / loop["fref"] + src["div_k_fl"] / f)
    out["divider"] = np.where(f <= loop["fref"] / 2, s_div, 0.0) * n2 * t2
    out["total"] = sum(out[k] for k in SOURCES)
    return out


def jitter_by_source(loop, src, f_lo=F_LO, f_hi=F_HI):
    """dict of each source's jitter and total (ps rms, f_lo to f_hi)."""
    f = np.logspace(np.log10(f_lo), np.log10(f_hi), 2001)
    psd = phase_noise_by_source(loop, src, f)
    f_out = loop["n"] * loop["fref"]
    res = {k: float(np.sqrt(np.trapezoid(psd[k], f)) / (2 * np.pi * f_out) * 1e12) for k in SOURCES}
    res["total"] = float(np.sqrt(sum(v ** 2 for v in res.values())))
    return res
