#!/usr/bin/env python3
"""The model bench and the loop bench: one script, two benches."""
import argparse
import dataclasses
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import rule  # noqa: E402,F401
from blocks import SimulationFailed, ngspice, deck_head, OscSession, bits, sources  # noqa: E402
import blocks  # noqa: E402
import edges  # noqa: E402
import model_bench  # noqa: E402
from model import timedomain  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CELLS, VDD_BY_CORNER, FREF = model_bench.CELLS, model_bench.VDD_OF, model_bench.FREF
# stimulus
T_SIM = 2.2e-6        # whole and settling runs
T_RAMP = 5e-9         # VDD, en, logic levels ramp
T_REF0 = 20e-9        # first reference rising edge
T_REL = 40.1e-9       # div_rst and pfd_rst fall 100 ps after a reference edge
T_HOLD0, T_HOLD1 = 30e-9, 36e-9   # operating-point hold fades out
T_STEP = 1.55e-6      # reference phase step, after arm rises
T_PHASE = 200e-12     # reference 200 ps later: fdiv leads
T_FSTEP = 1.79e-6     # reference frequency step: the first edge after it (1.8002 us)
F_STEP = 0.002        # reference period 0.2% shorter: the reference leads
T_WIN = 0.5e-6        # lock window before the phase step
LOCK_CYC, UNLOCK_CYC = 64, 4   # the logic's lock and loss counts
STEP_C10 = 5e-12      # the ring's reference step
K_START = 4           # phase comparison: from this divided edge after release
# ten reference cycles on transistors
TEN_CYC = 10
TEN_PHASE = 100e-12   # fdiv starts 100 ps late
TEN_MIN_PS = 5.0      # errors nearer the static phase are not judged for sign
# closed-loop transfer on the whole transistor deck, started in lock
XF_TONES = (2.5e6, 3.5e6, 5e6)   # reference phase tones around the specification's 3.5 MHz bandwidth limit
XF_AMP = 10e-12       # each tone's amplitude (s): 30 ps at most in all, where the charge curve is a line
XF_SETTLE = 0.4e-6    # from the first comparison: the start's transient left to a slow trend
XF_WIN = 1.0e-6       # fitted window: 2.5, 3.5 and 5 periods of the tones
# twin
TWIN_STEP = 0.2e-9    # largest step of the settling run
TWIN_GRID = 50e-12    # step near each reference edge: pump charge resolved
TWIN_SPAN = (-0.2e-9, 1.2e-9)   # from each edge: refbuf, fdiv, pump pulse
TWIN_EDGE = 70.0      # fdiv = tanh(TWIN_EDGE sin): about 100 ps edges at 50 MHz

# the one whole run in CI: tt, M = 10 (the power row, the main job, the steps on a transistor ring and divider)
WHOLE_AT = ("tt", 10)


def pwl(points):
    return " ".join(f"{a:.7g} {b:.4g}" for a, b in points)


def ref_edges_whole(t_end):
    """Rising reference edges: the phase step, then the frequency step."""
    return timedomain.reference_edges(FREF, T_REF0, t_end, ref_steps=[(T_STEP, T_PHASE)],
                                      period_steps=[(T_FSTEP, F_STEP)])


def reference_pwl(vdd, rises, t_end):
    """50 MHz through 50 ohm, 200 ps edges (250 ps ramps), duty 50%, at the given rising edges."""
    pts = [(0.0, 0.0)]
    rises = [r for r in rises if r - 125e-12 > 0]
    for k, r in enumerate(rises):
        period = rises[k + 1] - r if k + 1 < len(rises) else (r - rises[k - 1] if k else 1 / FREF)
        for edge, (v_from, v_to) in ((r, (0, vdd)), (r + period / 2, (vdd, 0))):
            pts += [(edge - 125e-12, v_from), (edge + 125e-12, v_to)]
    return pwl([p for p in pts if p[0] <= t_end])


def lock_detector(vdd):
    """The logic's lock detector: arm after LOCK_CYC cycles of win, clr = not arm."""
    h = f"{vdd / 2:.4g}"
    win = f"0.5*(1+tanh((v(win)-{h})/0.05))"
    return [
        f"Btl 0 tlock i = {1e-12 / (LOCK_CYC / FREF):.6g}*{win}*0.5*(1-tanh((v(tlock)-1.5)/0.05))"
        f" - 5e-4*(1-{win})*v(tlock)",
        "Ctl tlock 0 1p",
        f"Bto 0 tloss i = {1e-12 / (UNLOCK_CYC / FREF):.6g}*(1-{win})*0.5*(1-tanh((v(tloss)-1.5)/0.05))"
        f" - 5e-4*{win}*v(tloss)",
        "Cto tloss 0 1p",
        f"Bq 0 armq i = 1e-3*(0.5*(1+tanh((v(tlock)-1)/0.02))*({vdd}-v(armq))"
        f" - 0.5*(1+tanh((v(tloss)-1)/0.02))*v(armq))",
        "Cq armq 0 1p",
        f"Barm arm 0 v = {vdd}*0.5*(1+tanh((v(armq)-{h})/0.05))",
        f"Bclr clr 0 v = {vdd} - v(arm)",
    ]


def operating_point(run_dir, head, vdd, code, v0):
    """Node voltages of bias + cp at the code, pump idle, output at v0 (.op)."""
    body = [f"Vdd VDD 0 {vdd}",
            sources({"en": 1, "sel1": 0, "sel0": 1, "hold": 0, "late": 0, "up": 0, "upb": 1, "dn": 0,
                     "dnb": 1, **bits(code, 6, "code")}, vdd),
            "Xbias en 0 sel1 sel0 iref vforce VDD 0 bias",
            "Xcp up upb dn dnb hold late code5 code4 code3 code2 code1 code0 iref cpo VDD 0 cp",
            f"Vo cpo 0 {v0:.5f}", "Cw_vf vforce 0 10f", "Rw_vf vforce 0 1e9",
            ".control", "op", "print all", ".endc", ".end"]
    log = ngspice(run_dir, "opbias", head + "\n".join(body) + "\n")
    nodes = {}
    for m in re.finditer(r"^(x(?:cp|bias)\.[\w.]+|iref)\s*=\s*([-+0-9.eE]+)", log, re.M):
        nodes[m.group(1).lower()] = float(m.group(2))
    if "iref" not in nodes or not any(k.startswith("xcp.") for k in nodes):
        raise SimulationFailed("operating point: bias + cp printed no node voltages")
    return nodes


def hold_sources(nodes, prefix="xpll.", name="op"):
    """10 mS to each node's start value, fading out from T_HOLD0 to T_HOLD1."""
    hold = f"1e-2*max(0, min(1, ({T_HOLD1:.4g} - time)/{T_HOLD1 - T_HOLD0:.4g}))"
    return [f"Bh{name}{k} {prefix}{node} 0 i = (v({prefix}{node}) - {v:.5f})*{hold}"
            for k, (node, v) in enumerate(sorted(nodes.items()))]


def logic_sources(vdd, mdiv, band, code, t_rel, t_pfd=None):
    """The logic's levels on their own sources, high ones ramped."""
    p = mdiv - 8
    lev = {"en": 1, "hold": 0, "force": 0, "forceb": 1, "sel1": 0, "sel0": 1,
           "p2": (p >> 2) & 1, "p1": (p >> 1) & 1, "p0": p & 1, **bits(band, 4, "band"), **bits(code, 6, "code")}
    ramp = f"pwl(0 0 {T_RAMP:.4g} {vdd})"
    body = [f"Vdd VDD 0 {ramp}"]
    body += [f"V{k} {k} 0 {ramp if v else 0}" for k, v in lev.items()]
    body += [f"Vrst div_rst 0 pwl(0 0 {T_RAMP:.4g} {vdd} {t_rel:.6g} {vdd} {t_rel + 50e-12:.6g} 0)"]
    if t_pfd is None:
        body += [f"Vprst pfd_rst 0 pwl(0 0 {T_RAMP:.4g} {vdd})"]
    else:
        body += [f"Vprst pfd_rst 0 pwl(0 0 {T_RAMP:.4g} {vdd} {t_pfd:.6g} {vdd} {t_pfd + 50e-12:.6g} 0)"]
    return body


FILTER_NODES = ("xpll.cpo", "xpll.xlpf.nz", "vctrl")
PLL_PORTS = ("ref_in clk_out en band3 band2 band1 band0 code5 code4 code3 code2 code1 code0 hold force forceb"
             " sel1 sel0 p2 p1 p0 div_rst pfd_rst arm clr ref fdiv fcnt win late vctrl VDD 0")


def loop_deck(vdd, mdiv, band, code, x0, op_nodes, rises, t_end, t_rel, t_pfd, top, saves=(), tmax=None):
    """One loop deck: logic, reference, PLL, lock detector and holds."""
    n = 2 * mdiv
    step = 1 / (n * FREF) / 50
    body = logic_sources(vdd, mdiv, band, code, t_rel, t_pfd if t_pfd is not None else t_rel)
    body += [f"Vsrc src 0 pwl({reference_pwl(vdd, rises, t_end)})", "Rsrc src ref_in 50",
             f"Xpll {PLL_PORTS} {top}", "Cload clk_out 0 150f"]
    body += lock_detector(vdd)
    # filter: starts at x0 (its holds alone left C2 millivolts short of x0 at the release: Failures, L40) and is
    # held there; pump: held at its operating point
    filt = dict(zip(FILTER_NODES, x0))
    body += [".ic " + " ".join(f"v({node})={v:.5f}" for node, v in filt.items())]
    body += hold_sources(filt, "", "filt") + hold_sources(op_nodes)
    # no device bypass; KLU on the transient
    body += [".option method=trap bypass=0 klu",
             ".save v(clk_out) v(fdiv) v(ref) v(vctrl) i(vdd) v(arm) v(late) v(win) v(xpll.cpo) v(xpll.xlpf.nz)"
             + "".join(f" {x}" for x in saves),
             f".tran {step:.4g} {t_end:.4g} 0 {tmax if tmax else step:.4g} uic", ".end"]
    return "\n".join(body) + "\n"


def twin_subckt(p, mdiv, f_scale, t_first, t_fedge):
    """pll with vco, clkbuf and divider replaced by one phase twin."""
    n = 2 * mdiv
    text = (ROOT / "top" / "pll.spice").read_text()
    lines = [ln for ln in text.splitlines() if not re.match(r"(?i)^x(vco|clkbuf|div)\s", ln)]
    lines = [ln.replace(".subckt pll ", ".subckt pll_twin ").replace(".ends pll", ".ends pll_twin") for ln in lines]
    f_pts = ",".join(f"{v:.5f},{f * f_scale:.6e}" for v, f in zip(p.v_curve, p.f_curve))
    u_slope2 = FREF / (1 - F_STEP)
    u_at = FREF * t_fedge
    u_expr = f"(time<{t_fedge:.9g} ? {FREF:.6g}*time : {u_at:.9g} + {u_slope2:.9g}*(time-{t_fedge:.9g}))"
    du_expr = f"(time<{t_fedge:.9g} ? {FREF:.6g} : {u_slope2:.9g})"
    u_first = FREF * t_first if t_first < t_fedge else u_at + u_slope2 * (t_first - t_fedge)
    phi0 = np.ceil(u_first) - u_first
    run = "max(0, min(1, (VDD_RST - v(div_rst))/VDD_RST))".replace("VDD_RST", f"{p.vdd:.4g}")
    twin = [
        "* ring and divider: one phase twin",
        f"Bph 0 tw_ph i = 1e-9*((pwl(v(vctrl), {f_pts}) - {n}*{du_expr})*{run} - 1e3*v(tw_ph)*(1-{run}))",
        "Cph tw_ph 0 1n",
        "Rph tw_ph 0 1e12",
        f"Bdiv fdiv VSS v = {p.vdd:.4g}*0.5*(1+tanh((time-{t_first - 0.25 / FREF:.9g})/0.2n))"
        f"*0.5*(1+tanh({TWIN_EDGE}*sin(6.283185307179586*({u_expr} + v(tw_ph)/{n} + {phi0:.9f}))))",
        "Rtw_ck ck VSS 1e6", "Rtw_cnt fcnt VSS 1e6", "Rtw_clk clk_out VSS 1e6",
    ]
    i = next(k for k, ln in enumerate(lines) if ln.lower().startswith(".ends"))
    return "\n".join(lines[:i] + twin + lines[i:]) + "\n"


def edge_grid(rises, t_end):
    """Time points every TWIN_GRID near each reference edge, on a source of their own."""
    pts = [t for r in rises for t in r + np.arange(TWIN_SPAN[0], TWIN_SPAN[1] + TWIN_GRID / 2, TWIN_GRID)]
    pts = [(t, k % 2) for k, t in enumerate(t for t in pts if 0 < t < t_end)]
    return f"Vtw_grid tw_grid 0 pwl(0 0 {pwl(pts)})\nRtw_grid tw_grid 0 1e6\n"


def setup(a):
    """Header, netlist, run folder and VDD, under sign-off or for a design run."""
    if "SIGNOFF_HEADER" in os.environ:
        if a.form or a.dir or a.schematic:
            sys.exit("loop: --form, --dir and --schematic are for design work only, never under sign-off")
        return (Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]),
                Path(os.environ["SIGNOFF_DIR"]) / "loop_bench", float(os.environ["SIGNOFF_VDD"]))
    header = ROOT / "build" / "dev" / f"header_{a.corner}.spice"
    if not header.exists():
        sys.exit(f"loop: no {header} (make dev-headers)")
    run_dir = Path(a.dir).resolve() if a.dir else ROOT / "build" / "dev" / f"loop_{a.corner}_m{a.mdiv}"
    run_dir.mkdir(parents=True, exist_ok=True)
    netlist = run_dir / "cells.spice"
    ext = ROOT / "build" / "extracted" / "vco.spice"
    use_ext = ext.exists() and not a.schematic
    netlist.write_text("".join((ext if c == "vco" and use_ext else ROOT / "cells" / f"{c}.spice").read_text()
                               for c in CELLS))
    print(f"# dev run: corner {a.corner}, vco {'extracted' if use_ext else 'schematic'}")
    return header, netlist, run_dir, VDD_BY_CORNER[a.corner]


def form_of(corner, mdiv):
    """'whole' at WHOLE_AT, else 'two'; MISTY_LOOP_FORM=whole makes every point whole (make loop-sweep)."""
    if os.environ.get("MISTY_LOOP_FORM", "") == "whole":
        return "whole"
    return "whole" if (corner, mdiv) == WHOLE_AT else "two"


def filter_at(data, t):
    return [float(np.interp(t, data["time"], edges.get(data, name))) for name in FILTER_NODES]


def before_pulse(t_div, err):
    """A time just before the comparison of the divided edge at t_div."""
    return min(t_div, t_div - err) - 0.2e-9


def first_fstep_edge(rises):
    """The first reference edge whose period is shortened (the first at or after T_FSTEP)."""
    return float(rises[np.searchsorted(rises, T_FSTEP)])


def compare_with_model(data, vdd, p, f_out, step_ratio, t_fedge):
    """The model from the run's own state, against the run."""
    n = p.n
    td, f_cyc, err = edges.per_cycle(data, vdd, n, FREF)
    p = dataclasses.replace(p, f_curve=np.asarray(p.f_curve) * step_ratio)
    out = {"model_ring_scale": step_ratio}
    # phase step
    after = np.nonzero(td > T_REL + 0.5 / FREF)[0]
    if len(after) < K_START + 10:
        raise SimulationFailed("model comparison: too few divided edges after the reset")
    k0 = after[K_START]
    x0 = filter_at(data, before_pulse(td[k0], err[k0]))
    res = timedomain.simulate(p, t_end=t_fedge, v0=x0[2], x0=x0, t0=float(td[k0] - err[k0]),
                              phase0_s=float(err[k0]), ref_steps=[(T_STEP, T_PHASE)])
    mt, me = np.asarray(res["t_div"]), np.asarray(res["err_s"])
    out["model_start_us"] = float(td[k0] * 1e6)
    pre_t = (td > T_STEP - 10 / FREF) & (td < T_STEP)
    post_t = (td > T_STEP) & (td < t_fedge - 1e-9)
    pre_m = (mt > T_STEP - 10 / FREF) & (mt < T_STEP)
    if pre_t.sum() < 5 or pre_m.sum() < 5 or post_t.sum() < 5:
        out["_missing_phase"] = "too few divided edges around the phase step in one of the two runs"
    else:
        r_t = err[post_t] - np.mean(err[pre_t])
        r_m = np.interp(td[post_t], mt, me) - np.mean(me[pre_m])
        out["phase_step_error_pct"] = float(np.max(np.abs(r_t - r_m)) / T_PHASE * 100)
        out["model_phase_offset_ps"] = float(np.mean(me[pre_m]) * 1e12)
        out["run_phase_offset_ps"] = float(np.mean(err[pre_t]) * 1e12)
    # frequency step
    f_step = n * FREF * F_STEP / (1 - F_STEP)
    out["freq_step_hz"] = f_step
    cand = np.nonzero(td < t_fedge - 0.5 / FREF)[0]
    if len(cand) == 0:
        out["_missing_freq"] = "no divided edge before the frequency step"
        return out
    k1 = int(cand[-1])
    x1 = filter_at(data, before_pulse(td[k1], err[k1]))
    # model from its own static phase
    shift = out.get("model_phase_offset_ps", 0.0) * 1e-12 - out.get("run_phase_offset_ps", 0.0) * 1e-12
    out["model_fstep_phase_shift_ps"] = shift * 1e12
    res = timedomain.simulate(p, t_end=float(data["time"][-1]), v0=x1[2], x0=x1, t0=float(td[k1] - err[k1]),
                              phase0_s=float(err[k1]) + shift, period_steps=[(T_FSTEP, F_STEP)])
    mt, mf = np.asarray(res["t_div"]), np.asarray(res["f_cyc"])
    out["model_fstep_start_us"] = float(td[k1] * 1e6)
    cyc = np.arange(len(td) - 1)
    sel = (cyc >= k1) & np.isfinite(f_out)
    msel = np.isfinite(mf)
    if sel.sum() < 10 or msel.sum() < 10:
        out["_missing_freq"] = "too few reference cycles after the frequency step in one of the two runs"
    else:
        m_at = np.interp(td[1:][sel], mt[1:][msel], mf[msel])
        out["freq_step_error_pct"] = float(np.max(np.abs(f_out[sel] - m_at)) / f_step * 100)
        # response size against the step
        f_pre = float(np.mean(f_out[max(k1 - 5, 0):k1])) if k1 >= 1 else float("nan")
        out["freq_step_peak_pct"] = float(np.max(np.abs(f_out[sel] - f_pre)) / f_step * 100)
    return out


def ring_steps(run_dir, head, vdd, band, v, f_target):
    """The ring at the loop deck's time step and at the osc bench's, at (band, v): their ratio scales the
    model's ring to the deck's and moves the deck's start to the deck ring's lock point."""
    osc = OscSession(run_dir, head, vdd)
    try:
        step = {"bench": osc.freq(band, v, 1 / f_target / 50), "osc": osc.freq(band, v)}
    finally:
        osc.close()
    step["ratio"] = step["bench"] / step["osc"]
    return step


def start_point(v_lock, kv, f_target, ratio):
    """The deck's filter start: the lock point of the ring as the deck's time step runs it (the osc bench's
    lock point moved by Kv, so that C2 holds the lock's charge at the release: Failures, L40)."""
    return v_lock + f_target * (1 / ratio - 1) / kv


def whole_deck(a, header, netlist, run_dir, vdd, band, code, v_lock, v0):
    """The whole transistor deck at this (corner, M), its filter and pump started at v0: held nodes, wall time."""
    t = time.time()
    rises = ref_edges_whole(T_SIM)
    op = operating_point(run_dir / "op", deck_head("op", header, netlist), vdd, code, v0)
    deck = loop_deck(vdd, a.mdiv, band, code, [v0] * 3, op, rises, T_SIM, T_REL, T_REL, "pll")
    ngspice(run_dir, "loop", deck_head("misty-lock loop, whole", header, netlist, ("divider", "pll")) + deck,
            raw=True)
    return dict(n_op=len(op), op=op, band=band, code=code, v_lock=v_lock, v0=v0, wall=time.time() - t)


def start_whole(a, header, netlist, run_dir, vdd, n, started):
    """after_ring for model_bench.measure: the ring's step ratio at the lock point, then the whole deck on its
    own thread."""
    def go(cals, lock, pkg):
        L = lock[n]
        code = model_bench.sequencer.code_of(pkg, n, cals[n]["d"])
        head = deck_head("misty-lock loop bench", header, netlist)
        started["step"] = ring_steps(run_dir / "osc", head, vdd, L["band"], L["v_lock"], n * FREF)
        v0 = start_point(L["v_lock"], L["kv"], n * FREF, started["step"]["ratio"])
        started["pool"] = ThreadPoolExecutor(max_workers=1)
        started["deck"] = started["pool"].submit(whole_deck, a, header, netlist, run_dir, vdd, L["band"], code,
                                                 L["v_lock"], v0)
    return go


def whole_figures(run_dir, vdd, p, step, deck):
    """The whole run's data and its model comparison, once the deck and the blocks are done."""
    if (deck["band"], deck["code"], round(deck["v_lock"], 9)) != (p.band, p.code, round(p.v_lock, 9)):
        raise SimulationFailed("whole run: the deck's band, code or lock point differ from the fitted model's")
    rises = ref_edges_whole(T_SIM)
    data = edges.read_raw(run_dir / "loop.raw")
    td, _, _ = edges.per_cycle(data, vdd, p.n, FREF)
    f_out = edges.out_per_cycle(data, vdd, td, p.n)
    cmp = compare_with_model(data, vdd, p, f_out, step["ratio"], first_fstep_edge(rises))
    return data, cmp


def run_settling(a, header, netlist, run_dir, vdd, p, step, spread):
    """The settling run: the ring and divider as the fitted twin."""
    n = p.n
    rises = ref_edges_whole(T_SIM)
    t_fedge = first_fstep_edge(rises)
    f0 = float(p.f_of_v(p.v_lock)) * step["ratio"]
    # first divided edge: mid-spread
    t_first = T_REL + 0.5 * (spread["first_ck_min"] + spread["first_ck_max"]) / f0
    v0 = start_point(p.v_lock, p.kv, n * FREF, step["ratio"])
    op = operating_point(run_dir / "op", deck_head("op", header, netlist), vdd, p.code, v0)
    twin = twin_subckt(p, a.mdiv, step["ratio"], t_first, t_fedge)
    deck = loop_deck(vdd, a.mdiv, p.band, p.code, [v0] * 3, op, rises, T_SIM, T_REL, T_REL, "pll_twin",
                     tmax=TWIN_STEP, saves=("v(xpll.tw_ph)",))
    # time grid at the edges
    grid = edge_grid(rises, T_SIM)
    ngspice(run_dir, "settle", deck_head("misty-lock loop, settling (twin)", header, netlist) + twin + grid + deck,
            raw=True)
    data = edges.read_raw(run_dir / "settle.raw")
    td, f_cyc, _ = edges.per_cycle(data, vdd, n, FREF)
    cmp = compare_with_model(data, vdd, p, f_cyc, step["ratio"], t_fedge)
    return data, cmp, op, v0


def first_edge(a, head, run_dir, vdd, p, op, x0, what):
    """A short run of the whole deck started in lock with the pfd held: the first divided edge after the release
    and refbuf's delay (ref's edge after the source's), so that a run can place its reference against fdiv."""
    t_pre = T_REL + 1.3 / FREF
    rises_pre = T_REF0 + np.arange(0, 3) / FREF
    pre = loop_deck(vdd, a.mdiv, p.band, p.code, x0, op, rises_pre, t_pre, T_REL, 1.0, "pll")
    ngspice(run_dir / "pre", f"{what}_pre", head + pre, raw=True)
    dpre = edges.read_raw(run_dir / "pre" / f"{what}_pre.raw")
    tf = edges.rising(dpre["time"], edges.get(dpre, "fdiv"), vdd / 2)
    tf = tf[tf > T_REL]
    tr = edges.rising(dpre["time"], edges.get(dpre, "ref"), vdd / 2)
    if len(tf) == 0 or len(tr) < 2:
        raise SimulationFailed(f"{what}: no divided or reference edge after the release in the first run")
    return float(tf[0]), float(tr[1] - rises_pre[1])


def run_ten(a, header, netlist, run_dir, vdd, p, op, x0):
    """Ten reference cycles of the whole transistor deck started in lock."""
    n = p.n
    head = deck_head("misty-lock loop, ten cycles", header, netlist, ("divider", "pll"))
    t_f1, d_ref = first_edge(a, head, run_dir, vdd, p, op, x0, "ten")
    t_ref1 = t_f1 - TEN_PHASE - d_ref
    rises = t_ref1 + np.arange(0, TEN_CYC + 2) / FREF
    t_end = t_f1 + TEN_CYC / FREF + 3e-9
    deck = loop_deck(vdd, a.mdiv, p.band, p.code, x0, op, rises, t_end, T_REL, t_ref1 - 0.5 / FREF, "pll",
                     saves=("v(xpll.ck)",))
    ngspice(run_dir, "ten", head + deck, raw=True)
    data = edges.read_raw(run_dir / "ten.raw")
    fig, ok = ten_figures(data, vdd, n, (p.c1, p.c2, p.c3), t_ref1, d_ref)
    return fig, ok, data


def ten_figures(data, vdd, n, caps, t_ref1, d_ref):
    """The ten cycles' figures: periods, charge against error, gain, sign, spur."""
    t = data["time"]
    c1, c2, c3 = caps
    td, _, err = edges.per_cycle(data, vdd, n, FREF)
    sel = td > t_ref1 - 1e-9
    td, err = td[sel], err[sel]
    ck = edges.rising(t, edges.get(data, "xpll.ck"), vdd / 2)
    counts = [int(np.sum((ck >= td[k]) & (ck < td[k + 1]))) for k in range(len(td) - 1)]
    # net charge of each comparison: the filter's charge between mid-cycles around it
    mids = np.concatenate(([td[0] - 0.5 / FREF], td + 0.5 / FREF))
    mids = mids[mids < t[-1]]
    xs = np.array([filter_at(data, m) for m in mids])
    q = (np.diff(xs[:, 0]) * c1 + np.diff(xs[:, 1]) * c2 + np.diff(xs[:, 2]) * c3)
    k_n = min(len(q), len(err))
    # q = g (err - e0), g > 0
    g, b = np.polyfit(err[:k_n], q[:k_n], 1) if k_n >= 3 else (float("nan"), 0.0)
    e0 = -b / g if g != 0 else float("nan")
    dev = err[:k_n] - e0
    judged = [k for k in range(k_n) if abs(dev[k]) * 1e12 > TEN_MIN_PS]
    right = [k for k in judged if np.sign(q[k]) == np.sign(dev[k])]
    to = edges.rising(t, edges.get(data, "clk_out"), vdd / 2)
    to = to[(to >= td[0]) & (to < td[-1])]
    fig = {"tencyc_cycles": len(counts), "tencyc_count_min": min(counts) if counts else 0,
           "tencyc_count_max": max(counts) if counts else 0,
           "tencyc_err_first_ps": float(err[0] * 1e12), "tencyc_err_last_ps": float(err[-1] * 1e12),
           "tencyc_sign_judged": len(judged), "tencyc_sign_right": len(right), "tencyc_refbuf_delay_ps": d_ref * 1e12,
           "tencyc_gain_ua": g * 1e6, "tencyc_static_phase_ps": e0 * 1e12,
           "ref_spur_dbc": edges.spur_dbc(to, FREF)}
    ok = (len(counts) >= TEN_CYC and fig["tencyc_count_min"] == n and fig["tencyc_count_max"] == n
          and g > 0 and len(right) == len(judged) and len(judged) > 0 and abs(dev[-1]) < abs(dev[0]))
    return fig, ok


def xfer_phase(t):
    """The reference's phase modulation at t (s of time shift): the tones from t = 0."""
    t = np.asarray(t, dtype=float)
    return sum(XF_AMP * np.sin(2 * np.pi * f * t) for f in XF_TONES)


def run_transfer(a, header, netlist, run_dir, vdd, p, op, x0):
    """The closed-loop transfer of the whole transistor deck in lock: the reference's phase carries the tones,
    and fdiv's phase against it at each tone is |H|; started in lock from the whole run's filter state."""
    head = deck_head("misty-lock loop, closed-loop transfer", header, netlist, ("divider", "pll"))
    t_f1, d_ref = first_edge(a, head, run_dir, vdd, p, op, x0, "xfer")
    t_ref1 = t_f1 - d_ref
    t_end = t_ref1 + XF_SETTLE + XF_WIN + 2 / FREF
    k = np.arange(0, int(np.ceil((t_end - t_ref1) * FREF)) + 1)
    t_nom = t_ref1 + k / FREF
    rises = t_nom + xfer_phase(t_nom - t_ref1)
    deck = loop_deck(vdd, a.mdiv, p.band, p.code, x0, op, rises, t_end, T_REL, t_ref1 - 0.5 / FREF, "pll")
    ngspice(run_dir, "xfer", head + deck, raw=True)
    return xfer_figures(edges.read_raw(run_dir / "xfer.raw"), vdd, p, t_ref1 + d_ref)


def tone_fit(t, x):
    """Complex amplitude of x(t) at each tone: least squares with a quadratic trend beside the tones."""
    tc = (t - t.mean()) / (t.max() - t.min())
    cols = [np.ones_like(t), tc, tc ** 2]
    for f in XF_TONES:
        cols += [np.cos(2 * np.pi * f * t), np.sin(2 * np.pi * f * t)]
    c, *_ = np.linalg.lstsq(np.column_stack(cols), x, rcond=None)
    return np.array([c[3 + 2 * i] - 1j * c[4 + 2 * i] for i in range(len(XF_TONES))])


def xfer_figures(data, vdd, p, t_first):
    """|H| at each tone from the pfd's own ref and fdiv edges, and the linear loop fitted to it: the loop gain
    (Icp Kv) that gives the run's |H|, as a share of the gain bench's (the pfd and pump's small-signal gain), and
    that loop's bandwidth and peaking."""
    from scipy.optimize import minimize_scalar
    from model import freq
    t = data["time"]
    tr = edges.rising(t, edges.get(data, "ref"), vdd / 2)
    td = edges.rising(t, edges.get(data, "fdiv"), vdd / 2)
    t0 = t_first + XF_SETTLE
    tr = tr[(tr >= t0 - 0.5 / FREF) & (tr < t0 + XF_WIN - 0.5 / FREF)]
    if len(tr) < XF_WIN * FREF - 1:
        raise SimulationFailed(f"transfer: {len(tr)} reference edges in the fitted window")
    # each reference edge with its divided edge (the nearest)
    td = np.array([td[np.argmin(np.abs(td - x))] for x in tr])
    if np.max(np.abs(td - tr)) > 0.25 / FREF:
        raise SimulationFailed("transfer: a divided edge more than a quarter period from its reference edge")
    k = np.round((tr - tr[0]) * FREF)
    tn = tr[0] + k / FREF
    h = tone_fit(tn, td - tn) / tone_fit(tn, tr - tn)
    h_db = 20 * np.log10(np.abs(h))
    fvals = dict(r2=p.r2, r3=p.r3, c1=p.c1, c2=p.c2, c3=p.c3)
    f = np.array(XF_TONES)

    def misfit(lg):
        g = np.abs(freq.closed_loop_h(f, 10 ** lg * p.q_gain, p.kv, p.n, **fvals))
        return float(np.sum((20 * np.log10(g) - h_db) ** 2))
    res = minimize_scalar(misfit, bounds=(-1.0, 1.0), method="bounded", options={"xatol": 1e-6})
    if abs(res.x) > 0.999:
        raise SimulationFailed(f"transfer: the fitted loop gain sits at its bound ({10 ** res.x:.3g} times the "
                               "small-signal gain)")
    scale = 10 ** res.x
    cl = freq.closed_loop(scale * p.q_gain, p.kv, p.n, **fvals)
    out = {f"xfer_h_db_{fx / 1e6:g}mhz".replace(".", "p"): v for fx, v in zip(XF_TONES, h_db)}
    out.update(xfer_gain_over_ss=scale, xfer_gain_over_icp=scale * p.q_gain / p.icp,
               xfer_fit_rms_db=float(np.sqrt(res.fun / len(f))), xfer_bw_mhz=cl["bw_hz"] / 1e6,
               xfer_peaking_db=cl["peaking_db"], xfer_edges=len(tr))
    return out


def main_loop(argv):
    ap = argparse.ArgumentParser(prog="loop.py loop", description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    # mdiv may come as "10.0"
    ap.add_argument("--mdiv", type=lambda s: int(round(float(s))), default=os.environ.get("SIGNOFF_MDIV", "10"))
    ap.add_argument("--form", choices=("whole", "two"), default=None, help="dev only: the run's form")
    ap.add_argument("--dir", default=None, help="dev only: run folder")
    ap.add_argument("--schematic", action="store_true", help="dev only: the ring's schematic")
    a = ap.parse_args(argv)
    t_start = time.time()
    header, netlist, run_dir, vdd = setup(a)
    mdiv, n = a.mdiv, 2 * a.mdiv
    f_target = n * FREF
    head = deck_head("misty-lock loop bench", header, netlist)
    osc = None
    wall = {}
    started = {}
    try:
        form = a.form or form_of(a.corner, mdiv)
        if form == "whole":
            raise_priority()
        # the blocks, as the model bench's
        p, meas = model_bench.loop_params(a.corner, header, netlist, run_dir / "blocks", vdd, mdiv,
                                          after_ring=(start_whole(a, header, netlist, run_dir, vdd, n, started)
                                                      if form == "whole" else None))
        # ring at deck step and osc step (the whole form's before its deck started), and at 5 ps
        if form == "whole":
            if "step" not in started:
                raise SimulationFailed("whole run: the ring's step ratio was not measured before the deck")
            step = started["step"]
            osc = OscSession(run_dir / "osc_fine", head, vdd)
            step["fine"] = osc.freq(p.band, p.v_lock, STEP_C10)
            osc.close()
            osc = None
        else:
            step = ring_steps(run_dir / "osc", head, vdd, p.band, p.v_lock, f_target)
        wall["blocks"] = time.time() - t_start
        if form == "whole":
            if "deck" not in started:
                raise SimulationFailed("whole run: the deck was not started after the ring's measurement")
            t = time.time()
            deck = started["deck"].result()
            wall["whole_wait"] = time.time() - t
            wall["whole"] = deck["wall"]
            data, cmp = whole_figures(run_dir, vdd, p, step, deck)
            n_op, v0 = deck["n_op"], deck["v0"]
            # the closed-loop transfer, started from this run's lock
            tdw, _, _ = edges.per_cycle(data, vdd, n, FREF)
            kx = np.nonzero(tdw < T_STEP)[0][-1]
            t = time.time()
            xfer = run_transfer(a, header, netlist, run_dir / "xfer", vdd, p, deck["op"],
                                filter_at(data, tdw[kx] - 0.5 / FREF))
            wall["xfer"] = time.time() - t
        else:
            spread = blocks.divider_release(run_dir / "divider", head_div(header, netlist), vdd, mdiv,
                                            f_target)
            t = time.time()
            data, cmp, op, v0 = run_settling(a, header, netlist, run_dir, vdd, p, step, spread)
            n_op = len(op)
            wall["settling"] = time.time() - t
            tdw, _, errw = edges.per_cycle(data, vdd, n, FREF)
            kx = np.nonzero(tdw < T_STEP)[0][-1]
            x_lock = filter_at(data, tdw[kx] - 0.5 / FREF)
            t = time.time()
            ten, ten_ok, _ = run_ten(a, header, netlist, run_dir / "ten", vdd, p, op, x_lock)
            wall["ten"] = time.time() - t
    except SimulationFailed as error:
        if osc is not None:
            osc.close()
        print(f"loop: simulation failed: {error}", file=sys.stderr)
        if "deck" in started and not started["deck"].done():
            # the whole deck still running on its thread: end its ngspice, and this run with it
            subprocess.run(["pkill", "-P", str(os.getpid()), "ngspice"], check=False)
            sys.stderr.flush()
            os._exit(1)
        sys.exit(1)

    t = data["time"]
    arm = edges.get(data, "arm")
    late = edges.get(data, "late")
    armed = np.nonzero(arm > vdd / 2)[0]
    t_arm = float(t[armed[0]]) if len(armed) else float("nan")
    # armed: late stays low
    late_after = late[(t > t_arm + 5e-9)] if len(armed) else np.array([])
    fig = edges.loop_figures(data, vdd, n, FREF, T_STEP - T_WIN, T_STEP)
    cal = meas["cals"][n]
    src = "whole" if form == "whole" else "settling"
    print(f"# corner {a.corner}, M = {mdiv}, N = {n}, target {f_target/1e9:.3f} GHz")
    print(f"# form: {form} ({'the whole transistor deck' if form == 'whole' else 'settling run (ring and divider one fitted twin) and ten reference cycles on the whole transistor deck'})")
    print(f"# band search and trim (rule.py): {cal['log']}")
    print(f"loop_form_whole = {int(form == 'whole')}")
    print(f"band = {p.band}")
    print(f"code = {p.code}")
    print(f"trim_d_halfcounts = {cal['d']}")
    print(f"osc_points_measured = {len(meas['cache'])}")
    print(f"vctrl_lock_pred_v = {p.v_lock:.4f}")
    print(f"vctrl_margin_to_window_v = {min(p.v_lock - 0.5, vdd - 0.5 - p.v_lock):.4f}")
    print(f"kv_mhz_per_v = {p.kv/1e6:.2f}")
    print(f"ring_deck_step_ratio = {step['ratio']:.6f}")
    if "fine" in step:
        print(f"ring_step_error_pct = {(step['bench'] / step['fine'] - 1) * 100:.4f}")
    print(f"icp_up_ua = {p.i_up*1e6:.3f}")
    print(f"icp_dn_ua = {p.i_dn*1e6:.3f}")
    print(f"icp_hold_leak_na = {p.i_leak*1e9:.4f}")
    print(f"loop_gain_a_hz_per_v = {p.icp * p.kv / n:.1f}")
    print(f"pfdcp_gain_ua = {p.q_gain * 1e6:.3f}")
    for name, val in sorted(meas["fv"].items()):
        unit, scale = ("kohm", 1e-3) if name.upper().lstrip("X").startswith("R") else ("pf", 1e12)
        print(f"lpf_{name.lower()}_{unit} = {val*scale:.4f}")
    print(f"held_nodes = {n_op}")
    print(f"vctrl_start_v = {v0:.4f}")
    print(f"# {src} run: arm, late, the lock window, the phase and frequency steps")
    print(f"arm_rise_us = {t_arm*1e6:.4f}")
    print(f"late_set_after_arm = {int(late_after.size > 0 and late_after.max() > vdd / 2)}")
    print(f"arm_at_phase_step = {int(np.interp(T_STEP, t, arm) > vdd / 2)}")
    lock_rows = ("lock_error_ppm", "lock_error_ps")
    if form == "two":
        print("# ten reference cycles on the whole transistor deck, started in lock: count, sign, spur")
        for k, v in ten.items():
            print(f"{k} = {v:.6g}")
        print(f"tencyc_ok = {int(ten_ok)}")
        if not ten_ok:
            print("# the ten-cycle run shows a wrong count or a correction of the wrong sign: the settling "
                  "run's lock figures do not stand, and are printed as misses")
    for k, v in fig.items():
        if form == "two" and k in ("ref_spur_dbc", "power_mw", "fm_per_period_ppm"):
            continue            # the twin has no clk_out; spur from the ten cycles, power from whole runs
        if form == "two" and k in lock_rows and not ten_ok:
            v = 1e6 if k == "lock_error_ppm" else 1e4
        print(f"# {k}: {src} run")
        print(f"{k} = {v:.6g}")
    if form == "whole":
        print(f"# closed-loop transfer: the whole transistor deck started in lock, the reference's phase carrying "
              f"{', '.join(f'{fx / 1e6:g}' for fx in XF_TONES)} MHz tones of {XF_AMP * 1e12:g} ps, fdiv's phase "
              f"against ref's at the pfd over {XF_WIN * 1e6:g} us after {XF_SETTLE * 1e6:g} us; the linear loop "
              f"(the gain bench's, with its loop gain scaled) fitted to |H|")
        for k, v in xfer.items():
            print(f"{k} = {v:.6g}")
    if "vctrl_window_v" in fig:
        print(f"vctrl_window_minus_pred_mv = {(fig['vctrl_window_v'] - p.v_lock) * 1e3:.2f}")
    for k, v in cmp.items():
        # no comparison: no figure, a reason
        if k.startswith("_"):
            print(f"# no model comparison: {v}")
        else:
            print(f"{k} = {v:.6g}")
    if "phase_step_error_pct" in cmp or "freq_step_error_pct" in cmp:
        print(f"# phase_step_error_pct, freq_step_error_pct: {src} run against the model")
    for k, v in wall.items():
        print(f"wall_{k}_s = {v:.1f}")
    print(f"sim_wall_s = {time.time() - t_start:.1f}")
    print("\n".join(blocks.cpu_lines()))
    edges.write_trace(run_dir / "loop_trace.csv", data, vdd, n, FREF)


def raise_priority():
    """A whole run at nice -5; the figures do not depend on it."""
    try:
        os.nice(-5)
        print("# whole run at nice -5")
    except OSError as error:
        print(f"# priority unchanged ({error}): the run's figures do not depend on it")


def head_div(header, netlist):
    return deck_head("misty-lock divider release", header, netlist, ("divider",))


def main():
    if len(sys.argv) < 2 or sys.argv[1] not in ("model", "loop"):
        sys.exit("usage: benches/loop.py model|loop [options] (see the module's docstring)")
    if sys.argv[1] == "model":
        import model_bench
        sys.argv = [f"{sys.argv[0]} model"] + sys.argv[2:]
        model_bench.main()
    else:
        main_loop(sys.argv[2:])


if __name__ == "__main__":
    main()
