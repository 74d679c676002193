"""The fitted parameter set of the loop at one corner and one M (the plan (architecture), Model).

Every number here comes from a block bench at the corner (benches/model_bench.py fills it): nothing is
a budget. Conventions: voltages in V, currents in A (positive = into the filter's cpo node), times in s,
frequencies in Hz, the ring's frequency is the output frequency (N = 2 M ring periods a reference cycle).

    n, fref, vdd          division ratio N = 2 M, reference (Hz), supply (V)
    band, code            the band and the pump code the logic's rule chose from the measured counts
    v_curve, f_curve      the chosen band's tuning curve f(vctrl), measured points (V, Hz), sorted by V
    v_lock, kv            the predicted lock point (f(v_lock) = N fref) and the slope df/dv there (Hz/V)
    i_up, i_dn            pump up and down current at the lock point (A, both positive)
    v_win, i_up_win,
    i_dn_win, i_leak_win  the same, and the held pump's leakage plus the force switches' (A, signed, into
                          the filter), over the control window 0.5 V to VDD - 0.5 V
    i_leak                the hold leakage at the lock point (A, signed: positive charges the filter)
    q_phase, q_charge     the pfd + cp charge per reference cycle against phase error (s, C; positive phase
                          = reference leads, UP wider), measured at the lock point and code
    q_offset_s, q_gain    the phase where that charge crosses zero (s) and its slope near zero (C/s = A)
    t_guard               how long the pump runs after a missing reference edge before the late guard
                          stops it (s); the guard charge is i_dn x t_guard
    r2, r3, c1, c2, c3    the filter's devices measured alone at the corner (Ohm, F)
    vlo, vmid, vhi        the bias ladder's forced levels (V): 0.30, 0.50, 0.70 VDD
    release               the divider's first edge after div_rst falls, measured at the corner and M
                          (benches/blocks.py, divider_release): dict(first_ck_min, first_ck_max (ck periods
                          from the release to the first fdiv rising edge, over release points spread over
                          one prescaler period), delay_s (steady ck to fdiv delay), f_ck (the clock, Hz));
                          None where not measured (the start and the relock then refuse to run)
"""
from dataclasses import dataclass, field

import numpy as np


@dataclass
class LoopParams:
    corner: str
    n: int
    fref: float
    vdd: float
    band: int
    code: int
    v_curve: np.ndarray
    f_curve: np.ndarray
    v_lock: float
    kv: float
    i_up: float
    i_dn: float
    i_leak: float
    v_win: np.ndarray
    i_up_win: np.ndarray
    i_dn_win: np.ndarray
    i_leak_win: np.ndarray
    q_phase: np.ndarray
    q_charge: np.ndarray
    q_offset_s: float
    q_gain: float
    t_guard: float
    r2: float
    r3: float
    c1: float
    c2: float
    c3: float
    vlo: float
    vmid: float
    vhi: float
    extra: dict = field(default_factory=dict)
    release: dict = None

    @property
    def f_target(self):
        return self.n * self.fref

    @property
    def icp(self):
        """The pump current the loop gain sees: the mean of up and down at the lock point."""
        return 0.5 * (self.i_up + self.i_dn)

    @property
    def filter_values(self):
        return dict(r2=self.r2, r3=self.r3, c1=self.c1, c2=self.c2, c3=self.c3)

    def f_of_v(self, v):
        """Ring (output) frequency at vctrl v: the measured curve, linear between points and straight on
        beyond its ends with the end segments' slopes (the loop leaves the measured span only briefly)."""
        vc, fc = self.v_curve, self.f_curve
        v = np.asarray(v, dtype=float)
        f = np.interp(v, vc, fc)
        lo_slope = (fc[1] - fc[0]) / (vc[1] - vc[0])
        hi_slope = (fc[-1] - fc[-2]) / (vc[-1] - vc[-2])
        f = np.where(v < vc[0], fc[0] + (v - vc[0]) * lo_slope, f)
        f = np.where(v > vc[-1], fc[-1] + (v - vc[-1]) * hi_slope, f)
        return np.maximum(f, 1e6)

    def pump(self, v):
        """(i_up, i_dn, i_leak) at the pump output voltage v, from the window measurement (held at its ends)."""
        return (float(np.interp(v, self.v_win, self.i_up_win)), float(np.interp(v, self.v_win, self.i_dn_win)),
                float(np.interp(v, self.v_win, self.i_leak_win)))

    def charge(self, phase_s):
        """Net pump charge of one comparison at phase error phase_s (C): the measured curve inside its span,
        and beyond it the end value plus Icp times the extra width (UP or DN alone runs there)."""
        x, q = self.q_phase, self.q_charge
        if phase_s > x[-1]:
            return float(q[-1] + self.i_up * (phase_s - x[-1]))
        if phase_s < x[0]:
            return float(q[0] + self.i_dn * (phase_s - x[0]))
        return float(np.interp(phase_s, x, q))


TAPS = (0.30, 0.50, 0.70)      # the bias ladder's forced levels as shares of VDD (the plan (architecture), Blocks)
C_VTOI_NOTE = 147e-15          # vtoi's gate on vctrl when not measured (scaled vtoi, k = 4: cells/lpf.spice, C3)
C_ROUTE_VCTRL = 10e-15         # the vctrl route at the level above (top/pll.spice, Cw_vctrl)


def from_loop_bench(n, fref, vdd, band, code, v_curve, f_curve, kv, v_lock, i_up, i_dn, i_leak, filter,
                    v0=None, c_in=None, corner="", **unused):
    """LoopParams from what the loop bench measures (benches/loop.py: the band's curve over the window, Kv
    and the pump's up, down and held current at the lock point, the filter's devices), for its comparison
    rows. What the loop bench does not measure is taken as follows, and said here: the pump current is the
    lock point's over the whole window; the charge per comparison is the ideal one (Icp times the pulse
    width, no offset: the correction q_c is zero); vtoi's gate is C_VTOI_NOTE unless c_in is given; the late
    guard's time is not known (simulate refuses a reference gap with these parameters). v0 is the caller's."""
    v_curve = np.asarray(v_curve, dtype=float)
    f_curve = np.asarray(f_curve, dtype=float)
    order = np.argsort(v_curve)
    v_win = np.array([0.0, vdd])
    span = 300e-12
    c3 = filter["XC3"] + (C_VTOI_NOTE if c_in is None else c_in) + C_ROUTE_VCTRL
    return LoopParams(corner=corner, n=int(n), fref=float(fref), vdd=float(vdd), band=int(band), code=int(code),
                      v_curve=v_curve[order], f_curve=f_curve[order], v_lock=float(v_lock), kv=float(kv),
                      i_up=float(i_up), i_dn=float(i_dn), i_leak=float(i_leak), v_win=v_win,
                      i_up_win=np.full(2, float(i_up)), i_dn_win=np.full(2, float(i_dn)),
                      i_leak_win=np.full(2, float(i_leak)),
                      q_phase=np.array([-span, 0.0, span]), q_charge=np.array([-i_dn * span, 0.0, i_up * span]),
                      q_offset_s=0.0, q_gain=0.5 * (i_up + i_dn), t_guard=float("nan"),
                      r2=filter["XR2"], r3=filter["XR3"], c1=filter["XC1"], c2=filter["XC2"], c3=c3,
                      vlo=TAPS[0] * vdd, vmid=TAPS[1] * vdd, vhi=TAPS[2] * vdd,
                      extra=dict(c_in=c_in, source="loop bench"))
