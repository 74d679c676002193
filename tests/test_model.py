"""Checks of the phase-domain model (model/)."""
import itertools
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import freq, lpf  # noqa: E402

# nominal filter and loop gain
NOMINAL = dict(r2=12e3, r3=18e3, c1=2e-12, c2=50e-12, c3=0.2e-12)
G_NOMINAL = 800.0     # Icp Kv / N, A Hz/V


def test_z_forms_agree():
    # admittances, polynomial, C (sI - A)^-1 B
    a, b, c = lpf.state_space(**NOMINAL)
    num, den = lpf.z_coefficients(**NOMINAL)
    for f in (1e3, 1e5, 2e6, 5e7, 1e9):
        s = 2j * np.pi * f
        z1 = lpf.z_of_s(s, **NOMINAL)
        z2 = np.polyval(num, s) / np.polyval(den, s)
        z3 = c @ np.linalg.solve(s * np.eye(3) - a, b)
        assert abs(z1 - z2) < 1e-9 * abs(z1)
        assert abs(z1 - z3) < 1e-9 * abs(z1)


def test_z_low_and_high_frequency_limits():
    # 1 / (s Ctot); fz = 1 / (2 pi R2 C2)
    f = 10.0
    z = lpf.z_of_f(f, **NOMINAL)
    ctot = NOMINAL["c1"] + NOMINAL["c2"] + NOMINAL["c3"]
    assert abs(z * 2j * np.pi * f * ctot - 1) < 1e-3
    fz, fp2, fp3 = lpf.zero_and_poles(**NOMINAL)
    assert abs(fz - 1 / (2 * np.pi * 12e3 * 50e-12)) < 1e-6 * fz
    assert fz < fp2 < fp3


def test_exact_step_agrees_and_conserves_charge():
    # expm against modal; charge grows i t
    st = lpf.FilterStepper(**NOMINAL)
    x = np.array([0.90, 0.85, 0.95])
    for t in (1e-12, 1e-10, 2e-9, 20e-9, 1e-6):
        for i in (0.0, 60e-6, -45e-6):
            x1 = lpf.step(x, i, t, **NOMINAL)
            x2 = st.step(x, i, t)
            assert np.max(np.abs(x1 - x2)) < 1e-9
            assert abs(st.charge(x1) - st.charge(x) - i * t) < 1e-6 * abs(i * t) + 1e-12 * st.charge(x)


def test_exact_step_splits():
    # two half steps, one step
    x = np.array([1.0, 0.8, 0.9])
    x_one = lpf.step(x, 50e-6, 3e-9, **NOMINAL)
    x_two = lpf.step(lpf.step(x, 50e-6, 1.5e-9, **NOMINAL), 50e-6, 1.5e-9, **NOMINAL)
    assert np.max(np.abs(x_one - x_two)) < 1e-12


def test_step_settles_to_dc_response():
    # all settle to Q / Ctot
    st = lpf.FilterStepper(**NOMINAL)
    x = np.array([1.2, 0.7, 0.9])
    x_end = st.step(x, 0.0, 20e-6)
    ctot = NOMINAL["c1"] + NOMINAL["c2"] + NOMINAL["c3"]
    assert np.max(np.abs(x_end - st.charge(x) / ctot)) < 1e-9


def test_plan_nominal_loop():
    # 2.2 MHz, 1.2 dB, 65 deg
    d = freq.closed_loop_g(G_NOMINAL, **NOMINAL)
    assert abs(d["bw_hz"] - 2.2e6) < 0.05e6
    assert abs(d["peaking_db"] - 1.2) < 0.05
    assert abs(d["pm_deg"] - 65) < 1.0
    assert d["fc_hz"] < d["bw_hz"]


def test_plan_spread():
    # R +-12.5%, C +-11%, trim x0.8 to x1.25
    res = []
    for kr, kc, kt in itertools.product((0.875, 1.0, 1.125), (0.89, 1.0, 1.11), (0.8, 1.0, 1.25)):
        vals = dict(r2=12e3 * kr, r3=18e3 * kr, c1=2e-12 * kc, c2=50e-12 * kc, c3=0.2e-12 * kc)
        res.append(freq.closed_loop_g(G_NOMINAL * kt / kr, **vals))
    bw = [r["bw_hz"] for r in res]
    assert 1.70e6 < min(bw) and max(bw) < 2.90e6
    assert max(r["peaking_db"] for r in res) <= 1.65
    assert min(r["pm_deg"] for r in res) >= 61.0


def test_separate_gain_terms():
    # Icp Kv / N alone
    a = freq.closed_loop(60e-6, 280e6, 21, **NOMINAL)
    b = freq.closed_loop_g(60e-6 * 280e6 / 21, **NOMINAL)
    assert abs(a["bw_hz"] - b["bw_hz"]) < 1e-6 * b["bw_hz"]
    assert abs(a["pm_deg"] - b["pm_deg"]) < 1e-9


# noise and ISF
from model import isf, noise  # noqa: E402


def test_resistor_noise_low_frequency_divider():
    # R2: C2 / Ctot; R3: (C1 + C2) / Ctot
    h = noise.resistor_to_vctrl([1.0], **NOMINAL)
    ctot = NOMINAL["c1"] + NOMINAL["c2"] + NOMINAL["c3"]
    assert abs(np.sqrt(h["r2"][0]) - NOMINAL["c2"] / ctot) < 1e-6
    assert abs(np.sqrt(h["r3"][0]) - (NOMINAL["c1"] + NOMINAL["c2"]) / ctot) < 1e-6


def test_isf_figures_of_a_sine():
    # rms sqrt(a^2 / 2 + b^2), dc b
    ph = np.linspace(0, 2 * np.pi, 64, endpoint=False)
    a, b = 4e12, 5e11
    data = dict(phase=ph, g=a * np.sin(ph) + b, period=1e-9, pmos_on=np.cos(ph) > 0)
    fig = isf.isf_figures(data)
    assert abs(fig["gamma_rms"] - np.sqrt(a ** 2 / 2 + b ** 2)) < 1e-3 * a
    assert abs(fig["gamma_dc"] - b) < 1e-3 * a
    assert abs(fig["gamma_rms_p"] ** 2 + fig["gamma_rms_n"] ** 2 - fig["gamma_rms"] ** 2) < 1e-6 * a ** 2


def test_reference_jitter_passes_inside_the_band():
    # reference jitter within the band
    loop = dict(icp=1.0, kv=1e12, n=20, fref=50e6, temp_c=27.0, **NOMINAL)   # huge gain: |T| = 1
    f = np.logspace(3, 10, 71)
    tiny = np.full(len(f), 1e-60)
    src = dict(f=f, vtoi_v2=tiny, cp_i2=tiny, ring_phi_free=tiny, ref_sigma_t=1e-12, div_sigma_t=0.0, div_k_fl=0.0)
    j = noise.jitter_by_source(loop, src)
    expect = 1.0 * np.sqrt((25e6 - 1e4) / 25e6)
    assert abs(j["refbuf"] - expect) < 0.02 * expect


def test_divider_jitter_enters_as_the_reference_does():
    # fdiv's edge jitter at the PFD: white as refbuf's, and its flicker k / f integrates to k ln(f_hi / f_lo)
    loop = dict(icp=1.0, kv=1e12, n=20, fref=50e6, temp_c=27.0, **NOMINAL)   # huge gain: |T| = 1
    f = np.logspace(3, 10, 71)
    tiny = np.full(len(f), 1e-60)
    src = dict(f=f, vtoi_v2=tiny, cp_i2=tiny, ring_phi_free=tiny, ref_sigma_t=0.0, div_sigma_t=1e-12, div_k_fl=0.0)
    j = noise.jitter_by_source(loop, src)
    expect = 1.0 * np.sqrt((25e6 - 1e4) / 25e6)
    assert abs(j["divider"] - expect) < 0.02 * expect
    src.update(div_sigma_t=0.0, div_k_fl=1e-24)
    j = noise.jitter_by_source(loop, src)
    expect = 1e12 * np.sqrt(1e-24 * np.log(25e6 / 1e4))
    assert abs(j["divider"] - expect) < 0.02 * expect


def test_isf_window_split():
    # sides' mean squares add up
    ph = np.linspace(0, 2 * np.pi, 32, endpoint=False)
    data = dict(phase=ph, g=3e12 * np.sin(ph) + 2e11, period=1e-9, pmos_on=ph > np.pi,
                pmos_window=(5.3, 2.1))
    fig = isf.isf_figures(data)
    assert abs(fig["gamma_rms_p"] ** 2 + fig["gamma_rms_n"] ** 2 - fig["gamma_rms"] ** 2) < 1e-6 * fig["gamma_rms"] ** 2
    assert abs(fig["gamma_dc_p"] + fig["gamma_dc_n"] - fig["gamma_dc"]) < 1e-6 * 3e12


# first divided edge after a release
from model import sequencer, timedomain  # noqa: E402
from model.params import LoopParams  # noqa: E402


def _loop_params(n=20, release=(18.30, 20.17)):
    """LoopParams of a made-up loop: N = 20, nominal filter, 50 uA, 335 MHz/V."""
    v = np.linspace(0.5, 1.3, 5)
    vw = np.linspace(0.5, 1.3, 9)
    i = 50e-6
    return LoopParams(corner="tt", n=n, fref=50e6, vdd=1.8, band=6, code=25, v_curve=v,
                      f_curve=n * 50e6 + 335e6 * (v - 0.84), v_lock=0.84, kv=335e6, i_up=i, i_dn=i, i_leak=0.0,
                      v_win=vw, i_up_win=np.full(9, i), i_dn_win=np.full(9, i), i_leak_win=np.full(9, 2e-11),
                      q_phase=np.array([-120e-12, 0.0, 120e-12]), q_charge=np.array([-i * 120e-12, 0.0, i * 120e-12]),
                      q_offset_s=0.0, q_gain=i, t_guard=1.5e-9, vlo=0.54, vmid=0.9, vhi=1.26,
                      release=dict(first_ck_min=release[0], first_ck_max=release[1], delay_s=0.29e-9, f_ck=n * 50e6),
                      **{k: v for k, v in NOMINAL.items()})


def test_release_cycles_follow_the_package():
    # 6th or 7th returning edge
    assert sequencer.release_cycles(sequencer.read_pkg()) == (5, 6)


def test_release_span_and_points():
    # one prescaler period, ends included
    p = _loop_params()
    lo, hi = sequencer.release_span(p)
    assert abs(lo - (20.17 - 2)) < 1e-12 and abs(hi - (18.30 + 2)) < 1e-12
    xs = sequencer.release_points(p)
    assert xs[0] == lo and xs[-1] == hi and np.max(np.diff(xs)) <= sequencer.RELEASE_STEP + 1e-12


def test_first_edge_after_a_release():
    # branched run equals whole run
    p = _loop_params()
    tref = 1 / p.fref
    gap = (0.2e-6, 0.6e-6)
    t_end = 1.2e-6
    xs = [18.2, 19.4, 20.3]
    branched = timedomain.simulate(p, t_end, p.v_lock, ref_gap=gap, realign_cyc=6, release_ring=xs)
    t_rel = gap[1] + 6 * tref
    for x, res in zip(xs, branched):
        whole = timedomain.simulate(p, t_end, p.v_lock, ref_gap=gap, realign_cyc=6, release_ring=x)
        assert np.array_equal(res["t_div"], whole["t_div"])
        first = res["t_div"][res["t_div"] > t_rel][0]
        f = float(p.f_of_v(res["vctrl"][res["t_div"] < t_rel][-1]))
        assert abs((first - t_rel) * f - x) < 0.01
    # relock's shared runs
    rel = timedomain.to_releases(p, p.v_lock, gap[0], [(gap[1] - 0.3 * tref, 5), (gap[1], 6)], t_end)[1]
    assert rel["realign_at"] == branched[0]["ref"][np.argmin(np.abs(branched[0]["ref"] - t_rel))]
    res = timedomain.after_release(rel["loop"], rel["refs"], rel["realign_at"], xs[0], t_end)
    assert np.max(np.abs(res["t_div"] - branched[0]["t_div"])) < 1e-15
