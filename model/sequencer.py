"""The sequencer twin: the logic's calibration and lock sequence, in reference cycles (the plan
(architecture), Logic; doc/logic.md).

Every window, timeout and threshold comes from the RTL's package, rtl/pll_pkg.sv (lines
`localparam int NAME = VALUE;`); a name missing there is an error. The band and the trim's D are
benches/rule.py's calibrate, the loop bench's rule, applied to counts made from the measured ring
frequencies (the RTL is made to agree with it; the logic bench holds the two to each other); the pump code
is the RTL's, from K_TRIM in the package (code_of), and rule.py's own code is printed beside it.

Sequence from enable, in reference cycles of 1 / FREF_HZ:
    start      START_CYC                          bias and ring start
    search     SETTLE_CYC + W_COARSE + 2 (WIN_GAP_CYC + W_COARSE) + (WIN_GAP_CYC + W_FINE) for each new
               W_FINE window (the last bit, the neighbour check: a window already counted is not counted
               again), and WINDOW_END_CYC for each window; vctrl forced to vmid, the first band set while
               the level settles
    trim       2 (SETTLE_CYC + W_FINE + WINDOW_END_CYC) for each trim round (vlo, then vhi;
               MAX_BAND_STEPS more rounds at most, one band further each), and TRIM_DIVIDE_CYC for the
               quotient K_TRIM N / D
    close      SETTLE_CYC at vmid; the force is released on the reference edge that ends it
    acquire    the time-domain model from vctrl = vmid on every capacitor
    lock flag  `win` (|phase error| under 300 ps) high at LOCK_CYC consecutive divided edges, then
               SYNC_STAGES cycles through win's synchroniser
WIN_GAP_CYC is the band change to a window's start (the counts' synchroniser and one cycle). These are the
logic's own counts (doc/logic.md, Cycle counts: 50, 218, 179 and 20 at tt); the model bench prints the
twin's, to be held to the logic bench's. Warm start (standby exit with valid codes): start, SETTLE_CYC at
vmid, close, acquire, lock flag. Relock: the late guard holds the pump; div_rst and pfd_rst are released on
the 6th or 7th returning edge (release_cycles), then acquire and lock flag.

At every release (close, relock) the first divided edge comes where the divider puts it: the prescaler is
not reset by div_rst, so it comes 2M - 2 + s + d to 2M + s + d ck periods after the release, over the
prescaler's and the ring's phase at the release (measured at the corner: LoopParams.release). Each
release is run at points over that span every RELEASE_STEP ring periods, ends included, and the worst is
reported.
"""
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
TRIM_DIVIDE_CYC = 7     # the RTL's trim quotient (6 cycles) and the code's load (1): doc/logic.md, Cycle counts
WINDOW_END_CYC = 2      # each window's end: its registered count, then its registered decision (rtl/pll_cal.sv)
RELEASE_STEP = 1 / 16   # ring periods between the first-edge points of a release (about 60 ps)


class PackageError(Exception):
    pass


def read_pkg(path=PKG):
    """{NAME: int} from `localparam int NAME = VALUE;` lines; every name of NAMES must be there."""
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
    """Names where benches/rule.py and the RTL's package disagree: [(name, rule value, package value)]."""
    pairs = [("FREF_HZ", rule.FREF), ("W_COARSE", rule.W_COARSE), ("W_FINE", rule.W_FINE),
             ("K_TRIM", rule.K_TRIM), ("CODE_MIN", rule.CODE_MIN), ("CODE_MAX", rule.CODE_MAX),
             ("MARGIN_PCT", rule.MARGIN_PCT if hasattr(rule, "MARGIN_PCT") else round(rule.MARGIN * 100)),
             ("MAX_BAND_STEPS", rule.MAX_STEPS)]
    return [(n, v, pkg[n]) for n, v in pairs if v != pkg[n]]


@contextlib.contextmanager
def count_phase(phase):
    """Counts floor(f W / (4 fref) + phase): where the window's edges fall against the counted clock
    (design runs of the D4 sweep; 0 is rule.count itself)."""
    plain = rule.count
    rule.count = lambda f, w: int(np.floor(f * w / (4 * rule.FREF) + phase))
    try:
        yield
    finally:
        rule.count = plain


def calibrate(pkg, n, f_mid, f_trim, phase=0.0):
    """The rule's band and code on counts from f_mid(band) (Hz at vmid) and f_trim(band) -> (f at vlo, f at
    vhi), and the cycles the logic spends: dict(band, code, d, log, cycles=dict(start, search, trim, close),
    windows=dict(coarse, fine, trim_rounds))."""
    mid_calls, trim_calls = [], []

    def fm(b):
        mid_calls.append(b)
        return f_mid(b)

    def ft(b):
        trim_calls.append(b)
        return f_trim(b)

    with count_phase(phase):
        cal = rule.calibrate(n, fm, ft)
    coarse = mid_calls[:3]                  # the first three bits at W_COARSE
    fine = set(mid_calls[3:])               # the last bit and the neighbour check at W_FINE
    cyc = dict(start=pkg["START_CYC"],
               search=pkg["SETTLE_CYC"] + len(coarse) * pkg["W_COARSE"] + (len(coarse) - 1) * pkg["WIN_GAP_CYC"]
               + len(fine) * (pkg["W_FINE"] + pkg["WIN_GAP_CYC"]) + (len(coarse) + len(fine)) * WINDOW_END_CYC,
               trim=len(trim_calls) * 2 * (pkg["SETTLE_CYC"] + pkg["W_FINE"] + WINDOW_END_CYC) + TRIM_DIVIDE_CYC,
               close=pkg["SETTLE_CYC"])
    return dict(cal, cycles=cyc, windows=dict(coarse=len(coarse), fine=len(fine), trim_rounds=len(trim_calls)),
                trim_bands=list(trim_calls))


def code_of(pkg, n, d):
    """The RTL's trim: K_TRIM N / D rounded half up in integers, floor((2 K_TRIM N + D) / (2 D)), clamped to
    CODE_MIN..CODE_MAX (rule.py computes the same)."""
    if d <= 0:
        return pkg["CODE_MAX"]
    return int(min(pkg["CODE_MAX"], max(pkg["CODE_MIN"], (2 * pkg["K_TRIM"] * n + d) // (2 * d))))


def release_span(p):
    """The first divided edge after a release, ck periods from it: the span one prescaler period (two ck
    periods) wide that the measured points bound. The edge follows the first pq edge the chain counts, so
    over the release's phase it takes every value of a span exactly two ck periods wide; the points
    (LoopParams.release: first_ck_min, first_ck_max) leave where in it the release's setup edge lies
    unresolved by one point's step, so the span is [max - 2, min + 2] (2.12 ck periods at 16 points)."""
    if p.release is None:
        raise ValueError("the divider's first edge after a release is not measured (LoopParams.release)")
    lo, hi = float(p.release["first_ck_min"]), float(p.release["first_ck_max"])
    if not (0 < lo <= hi):
        raise ValueError(f"release span {lo}..{hi} ck periods: not a measurement")
    return min(lo, hi - 2.0), max(hi, lo + 2.0)


def release_points(p, step=RELEASE_STEP):
    """release_span every `step` (ring periods), both ends included."""
    lo, hi = release_span(p)
    n = int(np.ceil((hi - lo) / step - 1e-9))
    return np.linspace(lo, hi, n + 1)


def release_cycles(pkg):
    """Reference cycles from the first returning edge to the release of div_rst and pfd_rst (rtl/pll_seq.sv,
    rtl/pll_return_sync.sv, rtl/pll_fcnt_dom.sv). The monitor sees the first returning edge through its
    toggle's synchroniser (SYNC_STAGES fcnt edges) and clears lost_f one fcnt edge later: 2 to 3 fcnt
    periods (15 to 27 ns for 0.9 to 1.1 GHz), before or after the second returning edge, whichever the
    fcnt phase gives. lost_r falls on the RETURN_SYNC-th ref edge after that, the sequencer leaves LOST on
    the next edge and leaves REALIGN, releasing div_rst, REALIGN_CYC edges later: the release is
    1 + RETURN_SYNC + REALIGN_CYC cycles after the first returning edge (its 6th edge at the package's
    counts), or one cycle more (the 7th)."""
    c = 1 + pkg["RETURN_SYNC"] + pkg["REALIGN_CYC"]
    return (c, c + 1)


def _done(res, p, pkg, t_from, t_ref0):
    """(settle, flag, done) of a run after t_from, each from t_ref0 (None where not reached)."""
    from . import timedomain as td
    ts = td.settle_time(res, p.f_target, t_from)
    tf = td.lock_flag_time(res, t_from, pkg["LOCK_CYC"], pkg["SYNC_STAGES"], p.fref)
    done = None if ts is None or tf is None else max(ts, tf) - t_ref0
    return (None if ts is None else ts - t_ref0, None if tf is None else tf - t_ref0, done)


def _worst(rows):
    return max(rows, key=lambda r: np.inf if r["done"] is None else r["done"])


def _at_once(fn, args, jobs):
    """[fn(*a) for a in args], in `jobs` processes when jobs > 1 (the results do not depend on it)."""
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
    # the first divided edge x ck periods after the release: the delay d in seconds, the rest in ring periods
    phase0 = t_close + d + (x - d * f_ck) / f0 - t0
    res = td.simulate(p, t0 + t_run, v_start, t0=t0, phase0_s=phase0)
    settle, flag, done = _done(res, p, pkg, t0, t_close)
    return dict(first_ck=float(x), settle=settle, flag=flag, done=done)


def acquire(p, pkg, t_close, v_start, step=RELEASE_STEP, t_run=12e-6, jobs=1):
    """The loop closed at t_close (a reference edge, where div_rst falls) from every capacitor at v_start:
    the first divided edge comes x ck periods later for each x of release_points (the delay d in seconds,
    the rest in the ring's periods at v_start), the PFD compares it with the reference edge at
    t_close + 1 / fref. For each x: the settle time (100 ppm, 100 ps, staying), the lock flag's time and
    their later one, all from t_close. Returns the worst, with `points` (how many x) and `rows`; jobs > 1
    runs the points in that many processes."""
    xs = release_points(p, step)
    rows = _at_once(_acquire_point, [(p, pkg, t_close, v_start, float(x), t_run) for x in xs], jobs)
    return dict(_worst(rows), points=len(rows), rows=rows)


def cold_start(p, pkg, cal, acq=None):
    """Enable to the later of settled (100 ppm, 100 ps) and the lock flag (s); None if not reached in the run,
    or if the lock timeout would restart the calibration first. acq: acquire(p, pkg, 0, p.vmid) if already
    run (the acquisition from vmid is the same at the cold and the warm start, times from the close)."""
    tref = 1 / p.fref
    c = cal["cycles"]
    t_close = (c["start"] + c["search"] + c["trim"] + c["close"]) * tref
    acq = acquire(p, pkg, t_close, p.vmid) if acq is None else acq
    timeout = pkg["LOCK_TIMEOUT_CYC"] * tref
    total = None
    if acq["done"] is not None and (acq["flag"] is None or acq["flag"] <= timeout):
        total = t_close + acq["done"]
    return dict(total=total, t_close=t_close, acquire=acq)


def warm_start(p, pkg, acq=None):
    """Standby exit with valid codes: START_CYC, SETTLE_CYC at vmid, close, acquire, lock flag (s); acq as
    cold_start's."""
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


STATE_TOL_V = 1e-7      # filter states at two releases this close run on alike (30 Hz of ring at most)


def relock(p, pkg, gap_s=20e-6, phases=8, t_lock=2e-6, t_after=6e-6, step=RELEASE_STEP, jobs=1):
    """Locked at the lock point, then gap_s without reference; the returning edges at each of `phases` return
    phases spread over one reference cycle; the release on the returning edge of each release_cycles count;
    after it the first divided edge at each x of release_points (ring periods: the ring is within 0.1% of
    the target there), and t_after run from the release. From the first returning edge to the later of
    settled and the lock flag (s): the worst over all, each return phase's worst (rows), with the droop
    over the gap.

    Shared runs: the run up to the first return is made once and branched there for each phase and count
    (timedomain.to_releases). After a release the loop depends on its state there alone: the filter (the
    pump was held, so only the leakage moved it between the releases), the PFD empty, the reference edges
    every 1 / fref from the release. Releases whose filter states agree within STATE_TOL_V share one set of
    continuations (timedomain.after_release, one for each x, jobs processes at once), timed from each
    release; a release that differs more gets its own."""
    from . import timedomain as td
    tref = 1 / p.fref
    xs = release_points(p, step)
    cases = [(k, t_lock + gap_s + k * tref / phases, cyc) for k in range(phases) for cyc in release_cycles(pkg)]
    t_end = max(c[1] for c in cases) + (max(release_cycles(pkg)) + 1) * tref + t_after
    rels = td.to_releases(p, p.v_lock, t_lock, [(t_to, cyc) for _, t_to, cyc in cases], t_end)
    runs = []          # (filter state at the release, continuation rows timed from the release)
    spread = 0.0
    worst = {}
    for (k, t_to, cyc), rel in zip(cases, rels):
        xr = rel["loop"].x
        known = [r for st, r in runs if np.max(np.abs(st - xr)) < STATE_TOL_V]
        if known:
            cont = known[0]
            spread = max(spread, max(float(np.max(np.abs(st - xr))) for st, r in runs if r is cont))
        else:
            cont = _at_once(_release_point, [(p, pkg, rel, float(x), t_after) for x in xs], jobs)
            runs.append((xr.copy(), cont))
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
