"""Event-driven time-domain model of the loop."""
import copy
import math

import numpy as np

from . import lpf

H_GRID = 0.25e-9        # ring-phase grid; fastest pole 3.6 ns


class Loop:
    """The loop's state and event engine."""

    def __init__(self, p, x0, t, hold_droop=True):
        self.p = p
        self.fs = lpf.FilterStepper(p.r2, p.r3, p.c1, p.c2, p.c3)
        self.x = np.array(x0, dtype=float)
        self.t = float(t)
        self.theta = 0.0            # ring phase, cycles
        self.theta_next = None      # next divided edge (None: forced)
        self.t_forced = None        # forced divided edge (start)
        self.state = 0              # +1 UP, -1 DN, 0 neither
        self.t_set = None           # when UP or DN was set
        self.held = False           # guard latched or pfd held
        self.guard_at = None        # late guard's stop time
        self.leak_scale = 1.0 if hold_droop is True else 0.0
        self.leak_fixed = None if isinstance(hold_droop, bool) else float(hold_droop)
        self.t_div, self.v_div = [], []
        self.release_ring = None    # ring periods to first edge

    # pieces
    def current(self):
        v1 = self.x[0]
        i_up, i_dn, i_leak = self.p.pump(v1)
        leak = self.leak_fixed if self.leak_fixed is not None else self.leak_scale * i_leak
        if self.held or self.state == 0:
            return leak
        return leak + (i_up if self.state > 0 else -i_dn)

    def _trajectory(self, i, taus):
        """Filter states at offsets taus from now, constant current i."""
        fs = self.fs
        z0 = fs.vinv @ self.x
        lt = np.outer(taus, fs.lam)
        e = np.exp(lt)
        small = np.abs(lt) < 1e-9
        lam = np.where(np.abs(fs.lam) < 1e-300, 1.0, fs.lam)
        phi = np.where(small, taus[:, None] * (1 + lt / 2), (e - 1) / lam)
        z = e * z0 + phi * (fs.bm * i)
        return z @ fs.v.T

    def advance(self, t_stop):
        """Time of a divided edge before t_stop, else None; the state advanced to it."""
        t_span = t_stop - self.t
        if t_span <= 0:
            return None
        i = self.current()
        # forced edge pending
        if self.t_forced is not None:
            if self.t_forced <= t_stop:
                self.x = self.fs.step(self.x, i, self.t_forced - self.t)
                self.t = self.t_forced
                self.t_forced = None
                self.theta, self.theta_next = 0.0, float(self.p.n)
                return self.t
            self.x = self.fs.step(self.x, i, t_span)
            self.t = t_stop
            return None
        # ring phase: trapezoid on the grid
        n_pts = max(2, int(math.ceil(t_span / H_GRID)) + 1)
        taus = np.linspace(0.0, t_span, n_pts)
        xs = self._trajectory(i, taus)
        f = self.p.f_of_v(xs[:, 2])
        theta = self.theta + np.concatenate(([0.0], np.cumsum(0.5 * (f[1:] + f[:-1]) * np.diff(taus))))
        # divided edge inside
        if theta[-1] >= self.theta_next:
            k = int(np.searchsorted(theta, self.theta_next))
            frac = (self.theta_next - theta[k - 1]) / (theta[k] - theta[k - 1])
            tau = taus[k - 1] + frac * (taus[k] - taus[k - 1])
            self.x = self.fs.step(self.x, i, tau)
            self.t += tau
            self.theta = self.theta_next
            self.theta_next += self.p.n
            return self.t
        self.x = self.fs.step(self.x, i, t_span)
        self.t = t_stop
        self.theta = theta[-1]
        return None

    def _reset(self, t_ref, t_div):
        """Reset; the comparison's charge correction onto C1."""
        d = t_div - t_ref
        i_up, i_dn, _ = self.p.pump(self.x[0])
        # q_c = Q(d) - i d
        ideal = i_up * d if d > 0 else i_dn * d
        q = self.p.charge(d) - ideal
        self.x = self.x + np.array([q / self.p.c1, 0.0, 0.0])
        self.state, self.t_set = 0, None

    def ref_edge(self, t):
        if self.held:
            return
        if self.state == 0:
            self.state, self.t_set = 1, t
        elif self.state < 0:
            self._reset(t, self.t_set)
        self.guard_at = None

    def div_edge(self, t, guard_armed=False):
        self.t_div.append(t)
        self.v_div.append(float(self.x[2]))
        if self.held:
            return
        if self.state == 0:
            self.state, self.t_set = -1, t
            if guard_armed:
                self.guard_at = t + self.p.t_guard
        elif self.state > 0:
            self._reset(self.t_set, t)

    def realign(self, t):
        """div_rst and pfd_rst released at t."""
        self.held = False
        self.state, self.t_set, self.guard_at = 0, None, None
        self.t_forced = None
        # measured first edge, else N
        if self.release_ring is None:
            self.theta_next = math.ceil(self.theta) + self.p.n
        else:
            self.theta_next = self.theta + float(self.release_ring)

    def branch(self):
        """A copy that runs on alone (parameters shared)."""
        b = copy.copy(self)
        b.x = self.x.copy()
        b.t_div, b.v_div = list(self.t_div), list(self.v_div)
        return b

    def run(self, ref_edges, t_end, gap=None, realign_at=None, arm=(None, None)):
        """Process reference and divided edges up to t_end."""
        refs = [r for r in ref_edges if r >= self.t and r <= t_end]
        k = 0
        while True:
            candidates = [t_end, self.t + 1.5 / self.p.fref]     # bounded quadrature grid
            if k < len(refs):
                candidates.append(refs[k])
            if self.guard_at is not None:
                candidates.append(self.guard_at)
            if realign_at is not None and realign_at > self.t:
                candidates.append(realign_at)
            t_next = min(candidates)
            td = self.advance(t_next)
            if td is not None:
                armed = arm[0] is not None and arm[0] <= td < (arm[1] if arm[1] is not None else math.inf)
                self.div_edge(td, guard_armed=armed)
                continue
            if self.guard_at is not None and self.t >= self.guard_at:
                self.held, self.guard_at = True, None
                self.state, self.t_set = 0, None
            if realign_at is not None and self.t >= realign_at and realign_at > 0:
                self.realign(self.t)
                realign_at = -1.0
                if k < len(refs) and refs[k] <= self.t:
                    k += 1          # release edge not compared
                continue
            if k < len(refs) and self.t >= refs[k]:
                if gap is not None and realign_at is not None and realign_at > 0 and refs[k] >= gap[1]:
                    # returned edges: pfd held
                    self.held, self.state, self.t_set, self.guard_at = True, 0, None, None
                else:
                    self.ref_edge(refs[k])
                k += 1
                continue
            if self.t >= t_end:
                return


def reference_edges(fref, t0, t_end, ref_steps=(), ref_gap=None, period_steps=()):
    """Reference edge times (s) with steps and a gap."""
    tref = 1.0 / fref
    nom = t0 + tref * np.arange(0, int(math.ceil((t_end - t0) * fref)) + 2)
    for ts, frac in sorted(period_steps):
        # shorter periods from ts
        k0 = int(np.searchsorted(nom, ts))
        if k0 < len(nom):
            n_more = int(math.ceil((t_end - nom[k0]) / (tref * (1 - frac)))) + 2
            nom = np.concatenate((nom[:k0], nom[k0] + tref * (1 - frac) * np.arange(0, n_more)))
            tref = tref * (1 - frac)
    edges = nom.copy()
    for ts, step in ref_steps:
        edges = edges + np.where(nom >= ts, step, 0.0)
    if ref_gap is not None:
        t_from, t_to = ref_gap
        before = edges[edges < t_from]
        after = t_to + tref * np.arange(0, int(math.ceil((t_end - t_to) * fref)) + 2)
        edges = np.concatenate((before, after))
    return edges[edges <= t_end + tref]


def simulate(p, t_end, v0, t0=0.0, phase0_s=0.0, ref_steps=(), ref_gap=None, hold_droop=True,
             realign_cyc=4, x0=None, arm_from=None, period_steps=(), release_ring=None):
    """dict(t_div, err_s, f_cyc, vctrl, ref) of a run; a list for a sequence of release_ring."""
    if ref_gap is not None and not np.isfinite(p.t_guard):
        raise ValueError("simulate: a reference gap needs the measured late-guard time (p.t_guard)")
    start = min(t0, t0 + phase0_s)
    x = np.full(3, float(v0)) if x0 is None else np.asarray(x0, dtype=float)
    loop = Loop(p, x, start, hold_droop)
    loop.t_forced = t0 + phase0_s
    refs = reference_edges(p.fref, t0, t_end, ref_steps, ref_gap, period_steps)
    realign_at = None
    if ref_gap is not None:
        # release on a reference edge
        realign_at = ref_gap[1] + realign_cyc / p.fref
        realign_at = float(refs[np.argmin(np.abs(refs - realign_at))])
    # guard armed while locked
    if arm_from is None and ref_gap is not None:
        arm_from = start
    if realign_at is None or release_ring is None or np.ndim(release_ring) == 0:
        loop.release_ring = release_ring
        loop.run(refs, t_end, gap=ref_gap, realign_at=realign_at, arm=(arm_from, realign_at))
        return _series(p, loop, refs, realign_at)
    # branched at the release
    loop.run(refs, realign_at, gap=ref_gap, realign_at=realign_at, arm=(arm_from, realign_at))
    return [after_release(loop, refs, realign_at, x, t_end) for x in release_ring]


def to_releases(p, v0, t_from, returns, t_end, hold_droop=True):
    """[dict(loop, refs, realign_at)] at each release, the run up to the first return shared."""
    if not np.isfinite(p.t_guard):
        raise ValueError("to_releases: a reference gap needs the measured late-guard time (p.t_guard)")
    t_first = min(t for t, _ in returns)
    loop = Loop(p, np.full(3, float(v0)), 0.0, hold_droop)
    loop.t_forced = 0.0
    pre = reference_edges(p.fref, 0.0, t_from)
    loop.run(pre[pre < t_from], t_first, arm=(0.0, None))
    out = []
    for t_to, cyc in returns:
        refs = reference_edges(p.fref, 0.0, t_end, ref_gap=(t_from, t_to))
        realign_at = float(refs[np.argmin(np.abs(refs - (t_to + cyc / p.fref)))])
        b = loop.branch()
        b.run(refs, realign_at, gap=(t_from, t_to), realign_at=realign_at, arm=(0.0, realign_at))
        out.append(dict(loop=b, refs=refs, realign_at=realign_at))
    return out


def after_release(loop, refs, realign_at, x, t_end):
    """simulate's dict after a release, the first divided edge x ring periods on."""
    b = loop.branch()
    b.theta_next = b.theta + float(x)
    b.run(refs[refs > loop.t], t_end)
    return _series(b.p, b, refs, realign_at)


def _series(p, loop, refs, realign_at):
    """simulate's dict from a loop that has run."""
    td = np.array(loop.t_div)
    vd = np.array(loop.v_div)
    err = nearest_error(td, refs)
    f_cyc = p.n / np.diff(td) if len(td) > 1 else np.array([])
    if realign_at is not None and len(td) > 1:
        across = (td[:-1] < realign_at) & (td[1:] >= realign_at)
        f_cyc = np.where(across, np.nan, f_cyc)
    return dict(t_div=td, err_s=err, f_cyc=f_cyc, vctrl=vd, ref=refs)


def nearest_error(td, refs):
    """Each divided edge minus the nearest reference edge (s)."""
    if len(td) == 0 or len(refs) == 0:
        return np.full(len(td), np.nan)
    k = np.clip(np.searchsorted(refs, td), 1, len(refs) - 1)
    prev, nxt = refs[k - 1], refs[k]
    return np.where(np.abs(td - prev) <= np.abs(td - nxt), td - prev, td - nxt)


def settle_time(res, f_target, t_from, ppm=100.0, ps=100.0):
    """Time of the first divided edge from which the run stays settled (None: not settled)."""
    td, err, fc = res["t_div"], res["err_s"], res["f_cyc"]
    sel = td >= t_from
    if sel.sum() < 3:
        return None
    ok_e = np.abs(err) <= ps * 1e-12
    ok_f = np.concatenate((np.abs(fc / f_target - 1) <= ppm * 1e-6, [True]))
    ok_f = np.where(np.isnan(np.concatenate((fc, [0.0]))), False, ok_f)
    ok = ok_e & ok_f & sel
    bad = np.nonzero(sel & ~ok)[0]
    first_ok = (bad[-1] + 1) if len(bad) else int(np.nonzero(sel)[0][0])
    if first_ok >= len(td) or td[-1] - td[first_ok] < 1e-6:
        return None
    return float(td[first_ok])


def lock_flag_time(res, t_from, lock_cyc, sync_cyc, fref, win_s=300e-12):
    """Time the lock flag rises (None: never)."""
    td, err = res["t_div"], res["err_s"]
    run = 0
    for t, e in zip(td, err):
        if t < t_from:
            continue
        run = run + 1 if abs(e) < win_s else 0
        if run >= lock_cyc:
            return float(t + sync_cyc / fref)
    return None
