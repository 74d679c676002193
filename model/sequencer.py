"""The sequencer twin: the logic's calibration and lock sequence, in reference cycles (the plan
(architecture), Logic; docs/logic.md).

Every window, timeout and threshold comes from the RTL's package, rtl/pll_pkg.sv (lines
`localparam int NAME = VALUE;`); a name missing there is an error. The band and the trim's D are
benches/rule.py's calibrate, the loop bench's rule, applied to counts made from the measured ring
frequencies (the RTL is made to agree with it; the logic bench holds the two to each other); the pump code
is the RTL's, from K_TRIM in the package (code_of), and rule.py's own code is printed beside it.

Sequence from enable, in reference cycles of 1 / FREF_HZ:
    start      START_CYC                          bias and ring start
    search     SETTLE_CYC + W_COARSE + 2 (WIN_GAP_CYC + W_COARSE) + (WIN_GAP_CYC + W_FINE) for each new
               W_FINE window (the last bit, the neighbour check: a window already counted is not counted
               again); vctrl forced to vmid, the first band set while the level settles
    trim       2 (SETTLE_CYC + W_FINE) for each trim round (vlo, then vhi; MAX_BAND_STEPS more rounds at
               most, one band further each), and TRIM_DIVIDE_CYC for the quotient K_TRIM N / D
    close      SETTLE_CYC at vmid; the force is released on the reference edge that ends it
    acquire    the time-domain model from vctrl = vmid on every capacitor
    lock flag  `win` (|phase error| under 300 ps) high at LOCK_CYC consecutive divided edges, then
               SYNC_STAGES cycles through win's synchroniser
WIN_GAP_CYC is the band change to a window's start (the counts' synchroniser and one cycle). These are the
logic's own counts (docs/logic.md, Cycle counts: 50, 208, 175 and 20 at tt); the model bench prints the
twin's, to be held to the logic bench's. Warm start (standby exit with valid codes): start, SETTLE_CYC at
vmid, close, acquire, lock flag. Relock: the late guard holds the pump; after the first returning edge,
RETURN_SYNC cycles of synchroniser and REALIGN_CYC of realignment, then acquire and lock flag.
"""
import contextlib
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import rule  # noqa: E402

PKG = ROOT / "rtl" / "pll_pkg.sv"
NAMES = ("FREF_HZ START_CYC SETTLE_CYC W_COARSE W_FINE K_TRIM CODE_MIN CODE_MAX MARGIN_PCT MAX_BAND_STEPS "
         "LOCK_CYC UNLOCK_CYC LOCK_TIMEOUT_CYC LOSS_FCNT RETURN_SYNC REALIGN_CYC WIN_GAP_CYC "
         "SYNC_STAGES").split()
TRIM_DIVIDE_CYC = 7     # the RTL's trim quotient (6 cycles) and the code's load (1): docs/logic.md, Cycle counts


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
               + len(fine) * (pkg["W_FINE"] + pkg["WIN_GAP_CYC"]),
               trim=len(trim_calls) * 2 * (pkg["SETTLE_CYC"] + pkg["W_FINE"]) + TRIM_DIVIDE_CYC,
               close=pkg["SETTLE_CYC"])
    return dict(cal, cycles=cyc, windows=dict(coarse=len(coarse), fine=len(fine), trim_rounds=len(trim_calls)),
                trim_bands=list(trim_calls))


def code_of(pkg, n, d):
    """The RTL's trim: K_TRIM N / D rounded half up in integers, floor((2 K_TRIM N + D) / (2 D)), clamped to
    CODE_MIN..CODE_MAX (rule.py computes the same)."""
    if d <= 0:
        return pkg["CODE_MAX"]
    return int(min(pkg["CODE_MAX"], max(pkg["CODE_MIN"], (2 * pkg["K_TRIM"] * n + d) // (2 * d))))


def acquire(p, pkg, t_close, v_start, ring_fracs=(0.0, 0.25, 0.5, 0.75), t_run=12e-6, arm=False):
    """The loop closed at t_close (a reference edge) from every capacitor at v_start: the divider counts N
    ring cycles from the ring's next edge after t_close (ring_frac of a ring period later), the PFD compares
    that edge with the reference edge at t_close + 1 / fref. For each ring_frac: the settle time (100 ppm,
    100 ps, staying), the lock flag's time and their later one, all from t_close. Returns the worst."""
    from . import timedomain as td
    tref = 1 / p.fref
    f0 = float(p.f_of_v(v_start))
    worst = None
    for frac in ring_fracs:
        phase0 = (frac + p.n) / f0 - tref
        t0 = t_close + tref
        res = td.simulate(p, t0 + t_run, v_start, t0=t0, phase0_s=phase0)
        ts = td.settle_time(res, p.f_target, t0)
        tf = td.lock_flag_time(res, t0, pkg["LOCK_CYC"], pkg["SYNC_STAGES"], p.fref)
        done = None if ts is None or tf is None else max(ts, tf) - t_close
        row = dict(frac=frac, settle=None if ts is None else ts - t_close,
                   flag=None if tf is None else tf - t_close, done=done)
        if worst is None or done is None or (worst["done"] is not None and done > worst["done"]):
            worst = row
            if done is None:
                break
    return worst


def cold_start(p, pkg, cal):
    """Enable to the later of settled (100 ppm, 100 ps) and the lock flag (s); None if not reached in the run,
    or if the lock timeout would restart the calibration first."""
    tref = 1 / p.fref
    c = cal["cycles"]
    t_close = (c["start"] + c["search"] + c["trim"] + c["close"]) * tref
    acq = acquire(p, pkg, t_close, p.vmid)
    timeout = pkg["LOCK_TIMEOUT_CYC"] * tref
    total = None
    if acq["done"] is not None and (acq["flag"] is None or acq["flag"] <= timeout):
        total = t_close + acq["done"]
    return dict(total=total, t_close=t_close, acquire=acq)


def warm_start(p, pkg):
    """Standby exit with valid codes: START_CYC, SETTLE_CYC at vmid, close, acquire, lock flag (s)."""
    tref = 1 / p.fref
    t_close = (pkg["START_CYC"] + pkg["SETTLE_CYC"]) * tref
    acq = acquire(p, pkg, t_close, p.vmid)
    total = None if acq["done"] is None else t_close + acq["done"]
    return dict(total=total, t_close=t_close, acquire=acq)


def relock(p, pkg, gap_s=20e-6, phases=8, t_lock=2e-6, t_after=6e-6):
    """Locked at the lock point, then gap_s without reference; the returning edges at each of `phases` return
    phases spread over one reference cycle. From the first returning edge to the later of settled and the
    lock flag (s), the worst phase; with the droop over the gap and the guard charge it held."""
    from . import timedomain as td
    tref = 1 / p.fref
    realign = pkg["RETURN_SYNC"] + pkg["REALIGN_CYC"]
    rows = []
    for k in range(phases):
        t_from = t_lock
        t_to = t_lock + gap_s + k * tref / phases
        res = td.simulate(p, t_to + t_after, p.v_lock, t0=0.0, phase0_s=0.0, ref_gap=(t_from, t_to),
                          realign_cyc=realign)
        t_rel = t_to + realign * tref
        ts = td.settle_time(res, p.f_target, t_rel)
        tf = td.lock_flag_time(res, t_rel, pkg["LOCK_CYC"], pkg["SYNC_STAGES"], p.fref)
        before = res["vctrl"][res["t_div"] < t_from]
        during = res["vctrl"][(res["t_div"] >= t_from) & (res["t_div"] < t_to)]
        droop = float(before[-1] - during[-1]) if len(before) and len(during) else float("nan")
        done = None if ts is None or tf is None else max(ts, tf) - t_to
        rows.append(dict(phase=k, done=done, settle=None if ts is None else ts - t_to,
                         flag=None if tf is None else tf - t_to, droop_v=droop))
    worst = max(rows, key=lambda r: np.inf if r["done"] is None else r["done"])
    return dict(worst=worst, rows=rows)
