"""Sequencer twin: the logic's calibration and lock sequence in reference cycles."""
import contextlib
import multiprocessing
import re
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import rule  # noqa: E402

PKG = ROOT / "rtl" / "pll_pkg.sv"
NAMES = ("FREF_HZ START_CYC SETTLE_CYC W_COARSE W_FINE K_TRIM CODE_MIN CODE_MAX MARGIN_PCT MAX_BAND_STEPS "
         "LOCK_CYC UNLOCK_CYC LOCK_TIMEOUT_CYC LOSS_FCNT RETURN_SYNC REALIGN_CYC WIN_GAP_CYC "
         "SYNC_STAGES").split()
TRIM_DIVIDE_CYC = 7     # trim quotient 6, code load 1
WINDOW_END_CYC = 2      # registered count, then decision
RELEASE_STEP = 1 / 16   # ring periods, about 60 ps


class PackageError(Exception):
    pass


def read_pkg(path=PKG):
    """{NAME: int} of NAMES from the package's localparam lines."""
    path = Path(path)
    if not path.exists():
        raise PackageError(f"{path} not found: the twin takes every window and threshold from it")
    found = {}
    for m in re.finditer(r"^\s*localparam\s+int\s+(\w+)\s*=\s*([0-9_]+)\s*;", path.read_text(), re.M):
        found[m.group(1)] = int(m.group(2).replace("_", ""))
    missing = [n for n in NAMES if n not in found]
    if missing:
        raise PackageError(f"{path}: no localparam int for {' '.join(missing)}")
    return {n: found[n] for n in NAMES}


def rule_differences(pkg):
    """[(name, rule value, package value)] where rule.py and the package differ."""
    pairs = [("FREF_HZ", rule.FREF), ("W_COARSE", rule.W_COARSE), ("W_FINE", rule.W_FINE),
             ("K_TRIM", rule.K_TRIM), ("CODE_MIN", rule.CODE_MIN), ("CODE_MAX", rule.CODE_MAX),
             ("MARGIN_PCT", rule.MARGIN_PCT if hasattr(rule, "MARGIN_PCT") else round(rule.MARGIN * 100)),
             ("MAX_BAND_STEPS", rule.MAX_STEPS)]
    return [(n, v, pkg[n]) for n, v in pairs if v != pkg[n]]


@contextlib.contextmanager
def count_phase(phase):
    """rule.count as floor(f W / (4 fref) + phase) inside the block."""
    plain = rule.count
    rule.count = lambda f, w: int(np.floor(f * w / (4 * rule.FREF) + phase))
    try:
        yield
    finally:
        rule.count = plain


def calibrate(pkg, n, f_mid, f_trim, phase=0.0):
    """The rule's calibration with the logic's cycles: dict(band, code, d, log, cycles, windows, trim_bands)."""
    mid_calls, trim_calls = [], []

    def fm(b):
        mid_calls.append(b)
        return f_mid(b)

    def ft(b):
        trim_calls.append(b)
        return f_trim(b)

    with count_phase(phase):
        cal = rule.calibrate(n, fm, ft)
    coarse = mid_calls[:3]                  # first three bits, W_COARSE
    fine = set(mid_calls[3:])               # last bit, neighbour; W_FINE once
    # logic's cycles
    cyc = dict(start=pkg["START_CYC"],
               search=pkg["SETTLE_CYC"] + len(coarse) * pkg["W_COARSE"] + (len(coarse) - 1) * pkg["WIN_GAP_CYC"]
               + len(fine) * (pkg["W_FINE"] + pkg["WIN_GAP_CYC"]) + (len(coarse) + len(fine)) * WINDOW_END_CYC,
               trim=len(trim_calls) * 2 * (pkg["SETTLE_CYC"] + pkg["W_FINE"] + WINDOW_END_CYC) + TRIM_DIVIDE_CYC,
               close=pkg["SETTLE_CYC"])
    return dict(cal, cycles=cyc, windows=dict(coarse=len(coarse), fine=len(fine), trim_rounds=len(trim_calls)),
                trim_bands=list(trim_calls))


def code_of(pkg, n, d):
    """Pump code: K_TRIM N / D rounded half up, clamped."""
    if d <= 0:
        return pkg["CODE_MAX"]
    return int(min(pkg["CODE_MAX"], max(pkg["CODE_MIN"], (2 * pkg["K_TRIM"] * n + d) // (2 * d))))


def release_span(p):
    """(lo, hi) ck periods from a release to the first divided edge: [max - 2, min + 2]."""
    if p.release is None:
        raise ValueError("the divider's first edge after a release is not measured (LoopParams.release)")
    lo, hi = float(p.release["first_ck_min"]), float(p.release["first_ck_max"])
    if not (0 < lo <= hi):
        raise ValueError(f"release span {lo}..{hi} ck periods: not a measurement")
    return min(lo, hi - 2.0), max(hi, lo + 2.0)


def release_points(p, step=RELEASE_STEP):
    """Points over release_span every `step`, ends included."""
    lo, hi = release_span(p)
    n = int(np.ceil((hi - lo) / step - 1e-9))
    return np.linspace(lo, hi, n + 1)


def release_cycles(pkg):
    """(c, c + 1) reference cycles from the first returning edge to the release."""
    # lost_f, RETURN_SYNC, LOST, REALIGN_CYC
    c = 1 + pkg["RETURN_SYNC"] + pkg["REALIGN_CYC"]
    return (c, c + 1)


def _done(res, p, pkg, t_from, t_ref0):
    """(settle, flag, done) after t_from, from t_ref0 (None: not reached)."""
    from . import timedomain as td
    ts = td.settle_time(res, p.f_target, t_from)
    tf = td.lock_flag_time(res, t_from, pkg["LOCK_CYC"], pkg["SYNC_STAGES"], p.fref)
    done = None if ts is None or tf is None else max(ts, tf) - t_ref0
    return (None if ts is None else ts - t_ref0, None if tf is None else tf - t_ref0, done)


def _worst(rows):
    return max(rows, key=lambda r: np.inf if r["done"] is None else r["done"])


def _at_once(fn, args, jobs):
    """[fn(*a) for a in args], in `jobs` processes."""
    if jobs <= 1 or len(args) < 2:
        return [fn(*a) for a in args]
    ctx = multiprocessing.get_context("fork")
    with ProcessPoolExecutor(max_workers=jobs, mp_context=ctx) as pool:
        return list(pool.map(fn, *zip(*args), chunksize=-(-len(args) // jobs)))


def _acquire_point(p, pkg, t_close, v_start, x, t_run):
    from . import timedomain as td
    tref = 1 / p.fref
    f0 = float(p.f_of_v(v_start))
    d, f_ck = float(p.release["delay_s"]), float(p.release["f_ck"])
    t0 = t_close + tref
    # first edge: delay d, then ring periods
    phase0 = t_close + d + (x - d * f_ck) / f0 - t0
    res = td.simulate(p, t0 + t_run, v_start, t0=t0, phase0_s=phase0)
    settle, flag, done = _done(res, p, pkg, t0, t_close)
    return dict(first_ck=float(x), settle=settle, flag=flag, done=done)


def acquire(p, pkg, t_close, v_start, step=RELEASE_STEP, t_run=12e-6, jobs=1):
    """Worst acquisition from t_close over the release points, with `points` and `rows`."""
    xs = release_points(p, step)
    rows = _at_once(_acquire_point, [(p, pkg, t_close, v_start, float(x), t_run) for x in xs], jobs)
    return dict(_worst(rows), points=len(rows), rows=rows)


def cold_start(p, pkg, cal, acq=None):
    """dict(total, t_close, acquire): enable to settled and flagged (s; None: not reached)."""
    tref = 1 / p.fref
    c = cal["cycles"]
    t_close = (c["start"] + c["search"] + c["trim"] + c["close"]) * tref
    acq = acquire(p, pkg, t_close, p.vmid) if acq is None else acq
    # lock timeout restarts calibration
    timeout = pkg["LOCK_TIMEOUT_CYC"] * tref
    total = None
    if acq["done"] is not None and (acq["flag"] is None or acq["flag"] <= timeout):
        total = t_close + acq["done"]
    return dict(total=total, t_close=t_close, acquire=acq)


def warm_start(p, pkg, acq=None):
    """dict(total, t_close, acquire) of a standby exit with valid codes (s)."""
    tref = 1 / p.fref
    t_close = (pkg["START_CYC"] + pkg["SETTLE_CYC"]) * tref
    acq = acquire(p, pkg, t_close, p.vmid) if acq is None else acq
    total = None if acq["done"] is None else t_close + acq["done"]
    return dict(total=total, t_close=t_close, acquire=acq)


def _release_point(p, pkg, rel, x, t_after):
    from . import timedomain as td
    t_rel = rel["realign_at"]
    res = td.after_release(rel["loop"], rel["refs"], t_rel, x, t_rel + t_after)
    settle, flag, done = _done(res, p, pkg, t_rel, t_rel)
    return dict(first_ck=float(x), settle=settle, flag=flag, done=done)


STATE_TOL_V = 1e-7      # alike states: 30 Hz of ring


def relock(p, pkg, gap_s=20e-6, phases=8, t_lock=2e-6, t_after=6e-6, step=RELEASE_STEP, jobs=1):
    """dict(worst, rows, points, continuations, state_spread_v) of the relock over return phases."""
    from . import timedomain as td
    tref = 1 / p.fref
    xs = release_points(p, step)
    # return phases x release edges
    cases = [(k, t_lock + gap_s + k * tref / phases, cyc) for k in range(phases) for cyc in release_cycles(pkg)]
    t_end = max(c[1] for c in cases) + (max(release_cycles(pkg)) + 1) * tref + t_after
    rels = td.to_releases(p, p.v_lock, t_lock, [(t_to, cyc) for _, t_to, cyc in cases], t_end)
    runs = []          # (state at release, rows)
    spread = 0.0
    worst = {}
    for (k, t_to, cyc), rel in zip(cases, rels):
        xr = rel["loop"].x
        # alike states share continuations
        known = [r for st, r in runs if np.max(np.abs(st - xr)) < STATE_TOL_V]
        if known:
            cont = known[0]
            spread = max(spread, max(float(np.max(np.abs(st - xr))) for st, r in runs if r is cont))
        else:
            cont = _at_once(_release_point, [(p, pkg, rel, float(x), t_after) for x in xs], jobs)
            runs.append((xr.copy(), cont))
        # droop over the gap
        lp = rel["loop"]
        tdv, vdv = np.array(lp.t_div), np.array(lp.v_div)
        before, during = vdv[tdv < t_lock], vdv[(tdv >= t_lock) & (tdv < t_to)]
        droop = float(before[-1] - during[-1]) if len(before) and len(during) else float("nan")
        shift = rel["realign_at"] - t_to
        for r in cont:
            row = dict(phase=k, cycles=cyc, first_ck=r["first_ck"], droop_v=droop,
                       **{q: None if r[q] is None else r[q] + shift for q in ("settle", "flag", "done")})
            if k not in worst or _worst([worst[k], row]) is row:
                worst[k] = row
    rows = [worst[k] for k in range(phases)]
    return dict(worst=_worst(rows), rows=rows, points=len(cases) * len(xs), continuations=len(runs) * len(xs),
                state_spread_v=spread)
