"""Loop parameters fitted at one corner and M."""
from dataclasses import dataclass, field

import numpy as np


@dataclass
class LoopParams:
    # corner, N = 2 M, fref, VDD
    corner: str
    n: int
    fref: float
    vdd: float
    # logic's band and pump code
    band: int
    code: int
    # band's tuning curve, sorted by V
    v_curve: np.ndarray
    f_curve: np.ndarray
    # lock point, slope there
    v_lock: float
    kv: float
    # pump at the lock point
    i_up: float
    i_dn: float
    i_leak: float
    # pump over the control window
    v_win: np.ndarray
    i_up_win: np.ndarray
    i_dn_win: np.ndarray
    i_leak_win: np.ndarray
    # pfd + cp charge curve
    q_phase: np.ndarray
    q_charge: np.ndarray
    q_offset_s: float
    q_gain: float
    # late guard's stop time
    t_guard: float
    # filter devices at the corner
    r2: float
    r3: float
    c1: float
    c2: float
    c3: float
    # bias ladder levels
    vlo: float
    vmid: float
    vhi: float
    extra: dict = field(default_factory=dict)
    # divider's first edge after release
    release: dict = None

    @property
    def f_target(self):
        return self.n * self.fref

    @property
    def icp(self):
        """Mean of up and down current at the lock point (A)."""
        return 0.5 * (self.i_up + self.i_dn)

    @property
    def filter_values(self):
        return dict(r2=self.r2, r3=self.r3, c1=self.c1, c2=self.c2, c3=self.c3)

    def f_of_v(self, v):
        """Ring frequency at vctrl v (Hz)."""
        vc, fc = self.v_curve, self.f_curve
        v = np.asarray(v, dtype=float)
        f = np.interp(v, vc, fc)
        # end slopes beyond the span
        lo_slope = (fc[1] - fc[0]) / (vc[1] - vc[0])
        hi_slope = (fc[-1] - fc[-2]) / (vc[-1] - vc[-2])
        f = np.where(v < vc[0], fc[0] + (v - vc[0]) * lo_slope, f)
        f = np.where(v > vc[-1], fc[-1] + (v - vc[-1]) * hi_slope, f)
        return np.maximum(f, 1e6)

    def pump(self, v):
        """(i_up, i_dn, i_leak) at pump output voltage v (A)."""
        return (float(np.interp(v, self.v_win, self.i_up_win)), float(np.interp(v, self.v_win, self.i_dn_win)),
                float(np.interp(v, self.v_win, self.i_leak_win)))

    def charge(self, phase_s):
        """Net pump charge of one comparison at phase error phase_s (C)."""
        x, q = self.q_phase, self.q_charge
        # UP or DN alone beyond the span
        if phase_s > x[-1]:
            return float(q[-1] + self.i_up * (phase_s - x[-1]))
        if phase_s < x[0]:
            return float(q[0] + self.i_dn * (phase_s - x[0]))
        return float(np.interp(phase_s, x, q))


TAPS = (0.30, 0.50, 0.70)      # ladder levels, shares of VDD
C_VTOI_NOTE = 147e-15          # vtoi's gate, k = 4, if unmeasured
C_ROUTE_VCTRL = 10e-15         # vctrl route (top/pll.spice, Cw_vctrl)


def from_loop_bench(n, fref, vdd, band, code, v_curve, f_curve, kv, v_lock, i_up, i_dn, i_leak, filter,
                    v0=None, c_in=None, corner="", **unused):
    """LoopParams from the loop bench's measurements."""
    v_curve = np.asarray(v_curve, dtype=float)
    f_curve = np.asarray(f_curve, dtype=float)
    order = np.argsort(v_curve)
    # lock-point pump over the window
    v_win = np.array([0.0, vdd])
    # ideal charge, no offset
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
