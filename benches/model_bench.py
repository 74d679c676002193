#!/usr/bin/env python3
"""The model bench: the blocks measured on the transistors, the model fitted, its rows for M = 9, 10, 11."""
import argparse
import tomllib
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(ROOT))
import rule  # noqa: E402
from blocks import SimulationFailed, deck_head, OscPool, osc_points, filter_values, divider_release  # noqa: E402
import blocks  # noqa: E402
import leak  # noqa: E402
import pfdcp  # noqa: E402
import noise as noise_bench  # noqa: E402
from model import freq, noise, sequencer  # noqa: E402
from model.params import LoopParams  # noqa: E402

CELLS = ["refbuf", "pfd", "cp", "lpf", "vtoi", "bias", "vco", "clkbuf", "div2", "div23"]
VDD_OF = {"tt": 1.8, "ss": 1.71, "ff": 1.89, "sf": 1.71, "fs": 1.89}
MDIVS = (9, 10, 11)
FREF = 50e6
DV_KV = 0.025            # Kv from points v_lock -+ 25 mV
PHASES_PS = (-120, -40, 0, 40, 120)   # charge curve points
C_ROUTE_VCTRL = 10e-15   # vctrl route (top/pll.spice, Cw_vctrl)
GAP_S = 20e-6            # reference loss of the relock row
RETURN_PHASES = 8
# jitter rows' corners: noise benches run there
JITTER_CORNERS = sorted({c for row in tomllib.loads((ROOT / "signoff" / "pll.limits.toml").read_text())["spec"]
                         if row.get("figure") == "model.jitter_ps" for c in row.get("corners", VDD_OF)})
# four: five corners share eight cores
BLOCK_JOBS = int(os.environ.get("MODEL_BLOCK_JOBS", "4"))
# ring points a round, at once
RING_JOBS = int(os.environ.get("MODEL_RING_JOBS", "3"))


class _Need(Exception):
    """The rule asked for a ring frequency not measured yet."""


def ring_by_rule(osc, vdd, ns, pkg, phase=0.0):
    """The rule's calibration for every N, measuring the ring only where the rule looks."""
    levels = [round(t * vdd, 5) for t in rule.TAPS]
    v_lo, v_mid, v_hi = levels
    cache = {}
    rounds = 0
    while True:
        need = set()

        def get(b, v):
            if (b, v) not in cache:
                need.add((b, v))
            return cache.get((b, v))

        def f_mid(b):
            f = get(b, v_mid)
            if f is None:
                raise _Need()
            return f

        def f_trim(b):
            lo, hi = get(b, v_lo), get(b, v_hi)
            if lo is None or hi is None:
                raise _Need()
            return lo, hi

        cals = {}
        for n in ns:
            try:
                cals[n] = sequencer.calibrate(pkg, n, f_mid, f_trim, phase)
            except _Need:
                pass
        if not need:
            return cals, cache, rounds
        pts = sorted(need)
        for pt, f in zip(pts, osc.freqs(pts)):
            cache[pt] = f
        rounds += 1


def band_curve(cache, band):
    pts = sorted((v, f) for (b, v), f in cache.items() if b == band)
    return np.array([p[0] for p in pts]), np.array([p[1] for p in pts])


def predict_lock(v, f, f_target):
    """v where the measured curve meets f_target (quadratic, clipped)."""
    k = np.argsort(np.abs(f - f_target))[:3]
    c = np.polyfit(v[k], f[k] - f_target, min(2, len(k) - 1))
    roots = np.roots(c)
    roots = roots[np.isreal(roots)].real
    if len(roots) == 0:
        return float(np.interp(f_target, f, v))
    return float(roots[np.argmin(np.abs(roots - v[k[0]]))])


def run_at_once(tasks, wall):
    """Run each task in a pool of BLOCK_JOBS threads; return {name: result}."""
    def timed(name, fn):
        t = time.time()
        r = fn()
        wall[name] = time.time() - t
        return r
    with ThreadPoolExecutor(max_workers=BLOCK_JOBS) as pool:
        futs = {name: pool.submit(timed, name, fn) for name, fn in tasks.items()}
        return {name: f.result() for name, f in futs.items()}


def window(vdd):
    """The control window's points: 0.5 V to VDD - 0.5 V, nine."""
    return np.linspace(0.5, vdd - 0.5, 9)


def measure_ring(run_dir, head, vdd, ns, pkg):
    """The ring where the rule looks for each N, then Kv at each predicted lock point: (cals, cache, rounds, lock)."""
    # at most two points a round
    osc = OscPool(run_dir / "ring", head, vdd, min(RING_JOBS, 2 * len(ns)))
    try:
        cals, cache, rounds = ring_by_rule(osc, vdd, ns, pkg)
        # Kv at each predicted lock point
        pred = {}
        kv_pts = []
        for n in ns:
            v, f = band_curve(cache, cals[n]["band"])
            pred[n] = predict_lock(v, f, n * FREF)
            for pt in ((cals[n]["band"], round(pred[n] - DV_KV, 5)), (cals[n]["band"], round(pred[n] + DV_KV, 5))):
                if pt not in cache and pt not in kv_pts:
                    kv_pts.append(pt)
        for pt, f in zip(kv_pts, osc.freqs(kv_pts)):
            cache[pt] = f
    finally:
        osc.close()
    lock = {}
    for n in ns:
        b = cals[n]["band"]
        v, f = band_curve(cache, b)
        lo, hi = round(pred[n] - DV_KV, 5), round(pred[n] + DV_KV, 5)
        kv = (cache[(b, hi)] - cache[(b, lo)]) / (hi - lo)
        v_lock = float(np.interp(n * FREF, f, v)) if np.all(np.diff(f) > 0) else pred[n]
        lock[n] = dict(band=b, v_curve=v, f_curve=f, v_lock=v_lock, kv=kv,
                       in_span=bool(f.min() <= n * FREF <= f.max()))
    return cals, cache, rounds, lock


def gain_tasks(run_dir, head, header, netlist_text, vdd, codes, v_win):
    """The block benches after the ring that the frequency domain takes: the pump over the window, the filter."""
    return {
        # pump, leakage, vtoi's Cg
        "pump": lambda: leak.pump_window(run_dir / "pump", head, vdd, codes, v_win),
        "filter": lambda: filter_values(run_dir / "filter", header, netlist_text),
    }


def charge_tasks(run_dir, head, vdd, pkg, cals, lock, ns, phases_ps):
    """The pfd + cp charge per comparison against the phase error at each N's code and lock point: the curve
    the time-domain model integrates and the small-signal gain (its slope within +-50 ps) of the frequency
    domain."""
    return {f"charge_{n}": (lambda n=n: pfdcp.charge_sweep(
        run_dir / f"charge_{n}", head, vdd, sequencer.code_of(pkg, n, cals[n]["d"]), lock[n]["v_lock"],
        [p * 1e-12 for p in phases_ps])) for n in ns}


def small_signal_gain(sweep):
    """The pfd + cp gain at the lock point (A, = C/s): the charge curve's slope within +-50 ps."""
    gain = pfdcp.figures(sweep)["gain_c_per_s"]
    if gain is None or not gain > 0:
        raise blocks.SimulationFailed("charge curve: no positive slope within +-50 ps of zero phase error")
    return gain


def measure(corner, header, netlist, run_dir, vdd, mdivs=MDIVS, with_noise=True, with_guard=True,
            with_release=True, after_ring=None):
    """Every block measurement of the bench for the given M: what the model takes."""
    netlist_text = Path(netlist).read_text()
    head = deck_head("misty-lock model bench", header, netlist)
    pkg = sequencer.read_pkg()
    ns = [2 * m for m in mdivs]
    n_ref = ns[len(ns) // 2]
    wall = {}
    t = time.time()
    cals, cache, rounds, lock = measure_ring(run_dir, head, vdd, ns, pkg)
    wall["ring"] = time.time() - t
    # block benches after the ring, at once
    if after_ring is not None:
        after_ring(cals, lock, pkg)
    codes = sorted({sequencer.code_of(pkg, n, cals[n]["d"]) for n in ns})
    v_win = window(vdd)
    code_ref = sequencer.code_of(pkg, n_ref, cals[n_ref]["d"])
    v_ref = lock[n_ref]["v_lock"]
    tasks = gain_tasks(run_dir, head, header, netlist_text, vdd, codes, v_win)
    # pfd + cp charge curve at each M's code and lock point
    tasks.update(charge_tasks(run_dir, head, vdd, pkg, cals, lock, ns, PHASES_PS))
    if with_guard:
        # late guard's stop
        tasks["guard"] = lambda: leak.guard_stop(run_dir / "guard", head, vdd, v_ref, code_ref)
    for n in (ns if with_noise else []):
        L = lock[n]
        code = sequencer.code_of(pkg, n, cals[n]["d"])
        tasks[f"ring_sources_{n}"] = (lambda L=L, n=n: noise_bench.ring_sources(
            run_dir / f"ring_sources_{n}", head, vdd, L["v_lock"]))
        tasks[f"pump_noise_{n}"] = (lambda L=L, n=n, code=code: noise_bench.pump_noise(
            run_dir / f"pump_noise_{n}", head, vdd, code, L["v_lock"]))
        tasks[f"isf_{n}"] = (lambda L=L, n=n: noise_bench.ring_isf(
            run_dir / f"isf_{n}", head, netlist_text, vdd, L["band"], L["v_lock"], n * FREF))
    if with_noise:
        tasks["refbuf"] = lambda: noise_bench.refbuf_jitter(run_dir / "refbuf", head, vdd)
        # the divider's noise, measured once: on this run's div2 and div23, or the bench fails
        try:
            noise.divider_noise(os.environ.get("SIGNOFF_PROCESS", corner), netlist_text)
        except (KeyError, ValueError) as error:
            raise blocks.SimulationFailed(f"divider noise: {error}")
    if with_release:
        # divider's first edge
        head_div = deck_head("misty-lock model bench: divider release", header, netlist, ("divider",))
        for n in ns:
            tasks[f"divider_{n}"] = (lambda n=n: divider_release(run_dir / f"divider_{n}", head_div, vdd, n // 2,
                                                                 n * FREF))
    got = run_at_once(tasks, wall)
    pw = got["pump"]
    pw["t_guard"], pw["q_guard"] = got["guard"] if with_guard else (float("nan"), float("nan"))
    fv, sweep = got["filter"], {n: got[f"charge_{n}"] for n in ns}
    nz = {n: dict(rs=got[f"ring_sources_{n}"], pn=got[f"pump_noise_{n}"], ri=got[f"isf_{n}"])
          for n in (ns if with_noise else [])}
    rb = got.get("refbuf")
    release = {n: dict(got[f"divider_{n}"], f_ck=n * FREF) for n in (ns if with_release else [])}
    temp_c = noise_bench.header_temp(Path(header).read_text())
    return dict(pkg=pkg, cals=cals, cache=cache, rounds=rounds, lock=lock, codes=codes, v_win=v_win, pw=pw,
                fv=fv, sweep=sweep, code_ref=code_ref, n_ref=n_ref, nz=nz, rb=rb, temp_c=temp_c, wall=wall,
                head=head, release=release)


def loop_params(corner, header, netlist, run_dir, vdd, mdiv, after_ring=None):
    """The fitted LoopParams of one M for the loop bench's comparison rows."""
    meas = measure(corner, header, netlist, run_dir, vdd, mdivs=(mdiv,), with_noise=False, with_guard=False,
                   with_release=False, after_ring=after_ring)
    return params_for(corner, vdd, 2 * mdiv, meas), meas


def gain_point(n, meas):
    """One N's band, code, lock point, Kv, pump and filter (C3 as the model takes it) from the measurements."""
    pkg, cal, L, pw, fv = meas["pkg"], meas["cals"][n], meas["lock"][n], meas["pw"], meas["fv"]
    code = sequencer.code_of(pkg, n, cal["d"])
    v_win = meas["v_win"]
    up, dn = np.array(pw["up"][code]), np.array(pw["dn"][code])
    i_up = float(np.interp(L["v_lock"], v_win, up))
    i_dn = float(np.interp(L["v_lock"], v_win, dn))
    c_in = float(np.interp(L["v_lock"], v_win, pw["cg"]))
    return dict(band=L["band"], code=code, v_lock=L["v_lock"], kv=L["kv"], i_up=i_up, i_dn=i_dn,
                icp=0.5 * (i_up + i_dn), q_gain=small_signal_gain(meas["sweep"][n]),
                v_win=v_win, i_up_win=up, i_dn_win=dn, c_in=c_in,
                filter=dict(r2=fv["XR2"], r3=fv["XR3"], c1=fv["XC1"], c2=fv["XC2"],
                            c3=fv["XC3"] + c_in + C_ROUTE_VCTRL))


def params_for(corner, vdd, n, meas):
    """The fitted LoopParams of one M from the measurements."""
    g = gain_point(n, meas)
    L, pw = meas["lock"][n], meas["pw"]
    v_win, up, dn, i_up, i_dn = g["v_win"], g["i_up_win"], g["i_dn_win"], g["i_up"], g["i_dn"]
    leak_w = np.array(pw["off"][g["code"]]) + np.array(pw["sw"])
    # this M's charge curve, measured at its code and lock point
    sweep = meas["sweep"][n]
    qx = np.array([p["phase_s"] for p in sweep])
    qy = np.array([p["charge_C"] for p in sweep])
    fig = pfdcp.figures(sweep)
    off = fig["offset_ps"] * 1e-12 if fig["offset_ps"] is not None else float("nan")
    vl, vm, vh = (t * vdd for t in rule.TAPS)
    return LoopParams(corner=corner, n=n, fref=FREF, vdd=vdd, band=g["band"], code=g["code"],
                      v_curve=L["v_curve"], f_curve=L["f_curve"], v_lock=g["v_lock"], kv=g["kv"],
                      i_up=i_up, i_dn=i_dn, i_leak=float(np.interp(L["v_lock"], v_win, leak_w)),
                      v_win=v_win, i_up_win=up, i_dn_win=dn, i_leak_win=leak_w,
                      q_phase=qx, q_charge=qy, q_offset_s=off, q_gain=g["q_gain"], t_guard=pw["t_guard"],
                      **g["filter"], vlo=vl, vmid=vm, vhi=vh,
                      extra=dict(c_in=g["c_in"], reset_ps=fig["reset_ps"]), release=meas.get("release", {}).get(n))


def head_lines(bench, corner, vdd, meas, out=print):
    """The lines before the M: the corner, the rule against the RTL, the ring's rounds, the filter's devices."""
    out(f"# {bench} bench: corner {corner}, VDD {vdd} V, T {meas['temp_c']} C")
    diffs = sequencer.rule_differences(meas["pkg"])
    out(f"rule_rtl_differences = {len(diffs)}")
    for name, rv, pv in diffs:
        out(f"# benches/rule.py and rtl/pll_pkg.sv differ: {name} {rv} against {pv}; the model's code uses the RTL's")
    out(f"ring_rounds = {meas['rounds']}")
    fv = meas["fv"]
    for k in ("XR2", "XR3"):
        out(f"lpf_{k.lower()}_kohm = {fv[k] / 1e3:.4f}")
    for k in ("XC1", "XC2"):
        out(f"lpf_{k.lower()}_pf = {fv[k] * 1e12:.4f}")
    # C3: the device, then the model's
    out(f"lpf_xc3_device_pf = {fv['XC3'] * 1e12:.4f}")


def gain_lines(m, meas, out=print):
    """One M's frequency domain: band, code, lock point, Kv, pump, C3, bandwidth, peaking, pump match."""
    n = 2 * m
    g = gain_point(n, meas)
    cal, L, fv = meas["cals"][n], meas["lock"][n], meas["fv"]
    out(f"# M = {m}, N = {n}, target {n * FREF / 1e9:.3f} GHz: {cal['log']}")
    if not L["in_span"]:
        out(f"# band {g['band']}'s measured points do not reach the target; the lock point is extrapolated")
    out(f"band_m{m} = {g['band']}")
    out(f"code_m{m} = {g['code']}")
    out(f"rule_code_m{m} = {cal['code']}")
    out(f"trim_d_halfcounts_m{m} = {cal['d']}")
    out(f"vctrl_lock_v_m{m} = {g['v_lock']:.4f}")
    out(f"kv_mhz_per_v_m{m} = {g['kv'] / 1e6:.2f}")
    out(f"icp_up_ua_m{m} = {g['i_up'] * 1e6:.3f}")
    out(f"icp_dn_ua_m{m} = {g['i_dn'] * 1e6:.3f}")
    out(f"# C3 at M = {m}: device {fv['XC3'] * 1e12:.4f} + vtoi's gate at the lock vctrl "
        f"{g['c_in'] * 1e12:.4f} + vctrl route {C_ROUTE_VCTRL * 1e12:.4f} pF")
    out(f"c3_pf_m{m} = {g['filter']['c3'] * 1e12:.4f}")
    out(f"c3_vtoi_gate_pf_m{m} = {g['c_in'] * 1e12:.4f}")
    # the loop's gain: the pfd and pump's small-signal gain at the lock point, not the pump's DC current
    icp, kv, fvals = g["q_gain"], g["kv"], g["filter"]
    out(f"pfdcp_gain_ua_m{m} = {icp * 1e6:.3f}")
    out(f"pfdcp_gain_over_icp_m{m} = {icp / g['icp']:.4f}")
    cl = freq.closed_loop(icp, kv, n, **fvals)
    lo = freq.closed_loop(0.8 * icp, kv, n, **fvals)
    hi = freq.closed_loop(1.25 * icp, kv, n, **fvals)
    dc = freq.closed_loop(g["icp"], kv, n, **fvals)
    out(f"bw_mhz = {cl['bw_hz'] / 1e6:.4f}")
    out(f"peaking_db = {cl['peaking_db']:.4f}")
    out(f"pm_deg = {cl['pm_deg']:.2f}")
    out(f"loop_gain_a_hz_per_v_m{m} = {icp * kv / n:.1f}")
    out(f"# M = {m} with the pump's DC current in place of the small-signal gain: {dc['bw_hz'] / 1e6:.4f} MHz, "
        f"{dc['peaking_db']:.4f} dB")
    out(f"bw_mhz_trim_lo = {lo['bw_hz'] / 1e6:.4f}")
    out(f"bw_mhz_trim_hi = {hi['bw_hz'] / 1e6:.4f}")
    out(f"peaking_db_trim_lo = {lo['peaking_db']:.4f}")
    out(f"peaking_db_trim_hi = {hi['peaking_db']:.4f}")
    # pump match over the window
    up, dn = g["i_up_win"], g["i_dn_win"]
    mism = np.abs(up - dn) / (0.5 * (up + dn)) * 100
    k = int(np.argmax(mism))
    out(f"cp_mismatch_pct = {mism[k]:.3f}")
    out(f"# worst pump mismatch at {g['v_win'][k]:.3f} V: up {up[k] * 1e6:.3f} uA, dn {dn[k] * 1e6:.3f} uA")


def us(x):
    return f"{x * 1e6:.3f}" if x is not None else "nan"


def report(corner, vdd, meas, out=print, step=sequencer.RELEASE_STEP):
    pkg = meas["pkg"]
    head_lines("model", corner, vdd, meas, out)
    out(f"guard_stop_ns = {meas['pw']['t_guard'] * 1e9:.3f}")
    out(f"guard_charge_fc = {meas['pw']['q_guard'] * 1e15:.2f}")
    fig = pfdcp.figures(meas["sweep"][meas["n_ref"]])
    out(f"# pfd + cp at M = {meas['n_ref'] // 2}'s code and lock point")
    out(f"pfdcp_offset_ps = {fig['offset_ps']:.2f}" if fig["offset_ps"] is not None else "# pfdcp: no zero crossing")
    out(f"pfdcp_reset_ps = {fig['reset_ps']:.1f}")
    rb = meas["rb"]
    failed = False
    for m in MDIVS:
        n = 2 * m
        p = params_for(corner, vdd, n, meas)
        cal = meas["cals"][n]
        gain_lines(m, meas, out)
        # first edge after a release
        rel = p.release
        span_lo, span_hi = sequencer.release_span(p)
        out(f"div_first_ck_min_m{m} = {rel['first_ck_min']:.4f}")
        out(f"div_first_ck_max_m{m} = {rel['first_ck_max']:.4f}")
        out(f"div_delay_ps_m{m} = {rel['delay_s'] * 1e12:.1f}")
        out(f"# divider at M = {m}, {rel['f_ck'] / 1e9:.2f} GHz: first fdiv edge {rel['first_ck_min']:.4f} to "
            f"{rel['first_ck_max']:.4f} ck periods after div_rst falls over {len(rel['first_ck'])} release "
            f"points; the model's span {span_lo:.4f} to {span_hi:.4f}, every {step:.4g} ring periods")
        # cold start: windows, then acquisition
        c = cal["cycles"]
        out(f"# twin cycles M = {m}: start {c['start']}, search {c['search']}, trim {c['trim']}, close {c['close']} "
            f"({cal['windows']['coarse']} coarse and {cal['windows']['fine']} fine search windows, "
            f"{cal['windows']['trim_rounds']} trim rounds)")
        out(f"twin_cal_cycles_m{m} = {c['start'] + c['search'] + c['trim'] + c['close']}")
        acq = sequencer.acquire(p, pkg, 0.0, p.vmid, step=step, jobs=BLOCK_JOBS)
        cs = sequencer.cold_start(p, pkg, cal, acq=acq)
        a = cs["acquire"]
        out(f"# cold start M = {m}: closed at {us(cs['t_close'])} us; from there settled {us(a['settle'])} us, "
            f"lock flag {us(a['flag'])} us (the worst of {a['points']} first edges after the release: "
            f"{a['first_ck']:.4f} ck periods)")
        if cs["total"] is None:
            out(f"# cold start M = {m}: not locked within the run or after the lock timeout; the figure is the run's end")
            out("cold_start_us = 99")
        else:
            out(f"cold_start_us = {cs['total'] * 1e6:.3f}")
        out(f"acquire_us_m{m} = {us(a['done'])}")
        # relock
        rl = sequencer.relock(p, pkg, gap_s=GAP_S, phases=RETURN_PHASES, step=step, jobs=BLOCK_JOBS)
        w = rl["worst"]
        out(f"relock_leak_na_m{m} = {p.i_leak * 1e9:.5f}")
        out(f"relock_guard_fc_m{m} = {-p.i_dn * p.t_guard * 1e15:.2f}")
        out(f"relock_droop_mv_m{m} = {max(r['droop_v'] for r in rl['rows']) * 1e3:.3f}")
        out("# relock M = {}: per return phase, the worst of its releases (us): {}".format(
            m, " ".join(us(r["done"]) for r in rl["rows"])))
        out(f"# relock M = {m}: {rl['points']} cases ({RETURN_PHASES} return phases x releases on the returning "
            f"edge {' and '.join(str(cyc + 1) for cyc in sequencer.release_cycles(pkg))} x "
            f"{rl['points'] // (RETURN_PHASES * len(sequencer.release_cycles(pkg)))} first edges); "
            f"{rl['continuations']} runs after a release (filter states at the releases within "
            f"{rl['state_spread_v'] * 1e9:.1f} nV); worst: release on returning edge {w['cycles'] + 1}, "
            f"first edge {w['first_ck']:.4f} ck periods")
        out(f"relock_us = {w['done'] * 1e6:.3f}" if w["done"] is not None else "relock_us = 99")
        # warm start
        ws = sequencer.warm_start(p, pkg, acq=acq)
        out(f"warm_start_us = {ws['total'] * 1e6:.3f}" if ws["total"] is not None else "warm_start_us = 99")
        # jitter by source, where judged
        if n not in meas["nz"]:
            out(f"# jitter M = {m}: not measured at {corner}: the specification's jitter rows are at "
                f"{', '.join(JITTER_CORNERS)} only")
            continue
        nzm = meas["nz"][n]
        t_on = p.extra["reset_ps"] * 1e-12
        src = noise.block_sources(nzm["rs"], nzm["pn"], rb, nzm["ri"], t_on, FREF,
                                  noise.divider_noise(os.environ.get("SIGNOFF_PROCESS", corner)))
        # the loop's shaping with the pfd and pump's small-signal gain
        loop = dict(icp=p.q_gain, kv=p.kv, n=n, fref=FREF, temp_c=meas["temp_c"], **p.filter_values)
        jit = noise.jitter_by_source(loop, src)
        for name, v in jit.items():
            if name != "total":
                out(f"jitter_{name}_ps = {v:.3f}")
        out(f"jitter_ps = {jit['total']:.3f}")
    return failed


def d4_sweep(corner, run_dir, head, vdd, meas, out=print):
    """The twin over count phase and the target's place between bands (design run)."""
    pkg = meas["pkg"]
    levels = [round(t * vdd, 5) for t in rule.TAPS]
    pts = [(b, v) for b in range(16) for v in levels]
    pts_new = [q for q in pts if q not in meas["cache"]]
    full = dict(meas["cache"])
    for q, f in zip(pts_new, osc_points(run_dir / "d4", head, vdd, pts_new)):
        full[q] = f
    v_win = meas["v_win"]
    iu = {c: 0.5 * (np.array(meas["pw"]["up"][c]) + np.array(meas["pw"]["dn"][c])) / c for c in meas["codes"]}
    unit = float(np.mean([np.interp(vdd / 2, v_win, x) for x in iu.values()]))   # A per code step
    fv = meas["fv"]
    c_in = float(np.mean(meas["pw"]["cg"]))
    filt = dict(r2=fv["XR2"], r3=fv["XR3"], c1=fv["XC1"], c2=fv["XC2"], c3=fv["XC3"] + c_in + C_ROUTE_VCTRL)
    rows = []
    scales = np.linspace(0.94, 1.06, 13)
    for s in scales:
        for ph in np.arange(8) / 8:
            for m in MDIVS:
                n = 2 * m

                def fm(b):
                    return s * full[(b, levels[1])]

                def ft(b):
                    return s * full[(b, levels[0])], s * full[(b, levels[2])]

                cal = sequencer.calibrate(pkg, n, fm, ft, ph)
                code = sequencer.code_of(pkg, n, cal["d"])
                b = cal["band"]
                v = np.array(levels)
                f = s * np.array([full[(b, x)] for x in levels])
                c = np.polyfit(v, f, 2)
                roots = np.roots(c - np.array([0, 0, n * FREF]))
                roots = roots[np.isreal(roots)].real
                v_lock = float(roots[np.argmin(np.abs(roots - vdd / 2))]) if len(roots) else float("nan")
                kv = float(np.polyval(np.polyder(c), v_lock))
                cl = freq.closed_loop(code * unit, kv, n, **filt)
                rows.append((s, ph, m, b, code, v_lock, cl["bw_hz"] / 1e6, cl["peaking_db"]))
    arr = np.array(rows)
    out(f"# D4 sweep at {corner}: {len(rows)} cases (13 ring scales 0.94..1.06 x 8 count phases x 3 M)")
    for name, col, edges in (("bw_mhz", 6, np.arange(1.0, 4.01, 0.25)), ("peaking_db", 7, np.arange(0.6, 2.21, 0.1)),
                             ("vctrl_lock_v", 5, np.arange(0.3, vdd - 0.29, 0.1))):
        h, e = np.histogram(arr[:, col], bins=edges)
        out(f"d4_{name}_min = {arr[:, col].min():.4f}")
        out(f"d4_{name}_max = {arr[:, col].max():.4f}")
        out(f"# D4 histogram of {name}: " + ", ".join(f"{e[i]:.2f}..{e[i + 1]:.2f}: {h[i]}" for i in range(len(h)) if h[i]))
    out_win = np.sum((arr[:, 5] < 0.5) | (arr[:, 5] > vdd - 0.5))
    out(f"d4_lock_outside_window_cases = {int(out_win)}")
    out(f"d4_bw_outside_limits_cases = {int(np.sum((arr[:, 6] < 1.5) | (arr[:, 6] > 3.5)))}")
    out(f"d4_peaking_over_2db_cases = {int(np.sum(arr[:, 7] > 2))}")
    return arr


def setup(bench, corner, dev_flags="", dev_dir=None, vdd=None, temp=None):
    """(corner, header, netlist, run_dir, vdd): sign-off's run, else a design run on build/dev's header and cells/."""
    if "SIGNOFF_HEADER" in os.environ:
        if dev_flags:
            sys.exit(f"{bench}: {dev_flags} are for design work only, never under sign-off")
        run_dir = Path(os.environ["SIGNOFF_DIR"]) / f"{bench}_bench"
        run_dir.mkdir(parents=True, exist_ok=True)
        return (os.environ.get("SIGNOFF_CORNER", corner), Path(os.environ["SIGNOFF_HEADER"]),
                Path(os.environ["SIGNOFF_NETLIST"]), run_dir, float(os.environ["SIGNOFF_VDD"]))
    header = ROOT / "build" / "dev" / f"header_{corner}.spice"
    if not header.exists():
        sys.exit(f"{bench}: no {header} (make dev-headers)")
    run_dir = Path(dev_dir).resolve() if dev_dir else ROOT / "build" / bench / f"bench_{corner}"
    run_dir.mkdir(parents=True, exist_ok=True)
    netlist = run_dir / "cells.spice"
    netlist.write_text("".join((ROOT / "cells" / f"{c}.spice").read_text() for c in CELLS))
    # another supply or temperature at the corner's process, res and cap
    if vdd is not None or temp is not None:
        text = header.read_text()
        if temp is not None:
            text = re.sub(r"^\.temp .*$", f".temp {temp:g}", text, flags=re.M)
        if vdd is not None:
            text = re.sub(r"^\.param vdd=.*$", f".param vdd={vdd:g}", text, flags=re.M)
        header = run_dir / "header.spice"
        header.write_text(text)
    print(f"# dev run: corner {corner}, header {header}, cells/")
    return corner, header, netlist, run_dir, VDD_OF[corner] if vdd is None else vdd


def or_exit(bench, fn):
    """fn()'s result; a failed simulation or a name missing from the RTL's package exits non-zero."""
    try:
        return fn()
    except SimulationFailed as error:
        print(f"{bench}: simulation failed: {error}", file=sys.stderr)
        sys.exit(1)
    except sequencer.PackageError as error:
        print(f"{bench}: {error}", file=sys.stderr)
        sys.exit(1)


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    ap.add_argument("--dir", default=None, help="dev only: run folder")
    ap.add_argument("--d4", action="store_true", help="dev only: the design review's D4 sweep (not in CI)")
    ap.add_argument("--release-step", type=float, default=None,
                    help="dev only: ring periods between the first-edge points of a release (default 1/16)")
    a, _ = ap.parse_known_args()
    t_start = time.time()
    dev = "--d4, --dir and --release-step" if (a.d4 or a.dir or a.release_step) else ""
    corner, header, netlist, run_dir, vdd = setup("model", a.corner, dev, a.dir)
    meas = or_exit("model", lambda: measure(corner, header, netlist, run_dir, vdd,
                                            with_noise=corner in JITTER_CORNERS))
    t_model = time.time()
    report(corner, vdd, meas, step=a.release_step or sequencer.RELEASE_STEP)
    for k, v in meas["wall"].items():
        print(f"wall_{k}_s = {v:.1f}")
    print(f"wall_model_s = {time.time() - t_model:.1f}")
    print(f"sim_wall_s = {time.time() - t_start:.1f}")
    print("\n".join(blocks.cpu_lines()))
    if a.d4:
        try:
            d4_sweep(corner, run_dir, meas["head"], vdd, meas)
        except SimulationFailed as error:
            print(f"model: D4 sweep: simulation failed: {error}", file=sys.stderr)
            sys.exit(1)


if __name__ == "__main__":
    main()
