#!/usr/bin/env python3
"""The model bench and the loop bench: one script, two benches (the plan (architecture), Benches).

    python3 benches/loop.py model   the model bench: block benches at the corner, the phase-domain model
                                    fitted from them, the model rows (benches/model_bench.py)
    python3 benches/loop.py loop    the loop bench, below

Under sign-off (command benches `model` and `loop`) it reads $SIGNOFF_HEADER (the corner's models and
parameters) and $SIGNOFF_NETLIST (every leaf cell), and works in $SIGNOFF_DIR. The loop bench:
  1. oscillator: vtoi + vco with the loop's own ck load (clkbuf into 150 fF, the prescaler, wire), kept
     loaded in one ngspice session, so that only the points the logic's rule visits are measured (band
     search at vmid, trim at vlo and vhi), then the chosen band across the control window; and the ring at
     the predicted lock point at the loop's time step against a 5 ps step (the review of the first cut, C10);
  2. pump: bias + cp at the chosen code, up and down current and the held leakage at the lock point;
  3. filter: every res_high_po and cap_mim_m3_1 of the lpf cell, read from the netlist and measured alone;
  4. band and pump code by the logic's own rule (rule.py, which the RTL's calibration agrees with);
  5. the whole loop at M = $SIGNOFF_MDIV, one run of T_SIM = 2.0 us (at most 2.2 us: C2), trap, 50 time steps a ring
     cycle, KLU, no device bypass (C10), VDD and en ramped from 0 (C4), carrying:
       - the frequency step: vctrl starts V_OFFSET above the predicted lock point;
       - the lock window: the T_WIN = 0.5 us of whole reference cycles before the phase step, for the lock
         rows, the spur and the power;
       - a reference phase step of T_PHASE = 200 ps (the reference arrives later, so fdiv leads: the late
         guard's side) at T_STEP = 1.55 us;
     with `arm` and `clr` driven as the logic drives them (C6): arm rises after `win` has been high for 64
     reference cycles and falls after 4 cycles with win low; clr is its complement;
  6. the model (model/) runs the same stimulus from the same start, for the two comparison rows.
A simulation that fails exits non-zero; a loop that does not lock still prints its figures, which then miss.

Outside sign-off (design work): `benches/loop.py loop --corner tt --mdiv 10 [--twins vco,vtoi|all]` takes
the header from build/dev/header_CORNER.spice and the cells from cells/ (or behav/ for the named twins).
"""
import argparse
import dataclasses
import os
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import rule  # noqa: E402
from blocks import SimulationFailed, ngspice, deck_head, OscSession, bits  # noqa: E402
import edges  # noqa: E402
import model_bench  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CELLS, VDD_BY_CORNER, FREF = model_bench.CELLS, model_bench.VDD_OF, model_bench.FREF   # one list, one table
T_SIM = 2.0e-6        # one run carries the frequency step, the lock window and the phase step (C2)
T_RAMP = 5e-9         # VDD, en and the logic's high levels ramp from 0 (C4)
T_REF0 = 20e-9        # first reference rising edge
T_REL = 40.1e-9       # div_rst and pfd_rst released 100 ps after the reference edge at 40 ns
T_HOLD0, T_HOLD1 = 30e-9, 36e-9   # the bench's precharge of the filter fades out over these times
T_STEP = 1.55e-6      # the reference phase step: after arm has risen (about 1.4 us at tt)
T_PHASE = 200e-12     # its size: the reference edges after T_STEP arrive 200 ps later
T_WIN = 0.5e-6        # the lock window: whole reference cycles before the phase step (finding D8)
V_OFFSET = 0.008      # vctrl starts 8 mV above the predicted lock point: the frequency step
LOCK_CYC, UNLOCK_CYC = 64, 4   # the logic's lock count and loss-of-lock count (docs/logic.md)
STEP_C10 = 5e-12      # the reference step for the ring's accuracy check (C10)
K_START = 4           # the model comparison starts at this divided edge after the release


def reference_pwl(vdd, t_end):
    """50 MHz through 50 ohm, 200 ps edges (10 to 90%: 250 ps ramps), duty 50%; first rising edge at
    T_REF0; the edges after T_STEP are T_PHASE late."""
    pts = [(0.0, 0.0)]
    t = T_REF0
    while t < t_end:
        shift = T_PHASE if t > T_STEP else 0.0
        for edge, (v_from, v_to) in ((t + shift, (0, vdd)), (t + 0.5 / FREF + shift, (vdd, 0))):
            pts += [(edge - 125e-12, v_from), (edge + 125e-12, v_to)]
        t += 1 / FREF
    return " ".join(f"{a:.6g} {b:.4g}" for a, b in pts if a <= t_end)


def lock_detector(vdd):
    """The logic's lock detector as the bench drives it (docs/logic.md, Lock): win high for LOCK_CYC
    reference cycles raises arm, win low for UNLOCK_CYC cycles drops it; clr = not arm. Two timers on
    1 pF: tlock charges while win is high and reaches 1 V after LOCK_CYC cycles, and is drained in about
    2 ns while win is low (a glitch of win shorter than 0.1 ns costs under 5%); tloss is its mirror image
    over UNLOCK_CYC cycles. An RS state on 1 pF (1 ns) holds arm between them. Behavioural sources only:
    they load no circuit node and draw nothing from VDD."""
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


def loop_run(run_dir, head, vdd, mdiv, band, code, v0, t_sim=T_SIM, options=""):
    n = 2 * mdiv
    step = 1 / (n * FREF) / 50
    p = mdiv - 8
    lev = {"en": 1, "hold": 0, "force": 0, "forceb": 1, "sel1": 0, "sel0": 0,
           "p2": (p >> 2) & 1, "p1": (p >> 1) & 1, "p0": p & 1, **bits(band, 4, "band"), **bits(code, 6, "code")}
    ramp = f"pwl(0 0 {T_RAMP:.4g} {vdd})"
    body = [f"Vdd VDD 0 {ramp}"]
    # the logic's levels on their own sources (the loop's power excludes them), high ones ramped with VDD
    body += [f"V{k} {k} 0 {ramp if v else 0}" for k, v in lev.items()]
    body += [f"Vrst div_rst 0 pwl(0 0 {T_RAMP:.4g} {vdd} {T_REL:.4g} {vdd} {T_REL + 50e-12:.4g} 0)",
             "Epr pfd_rst 0 div_rst 0 1",
             f"Vsrc src 0 pwl({reference_pwl(vdd, t_sim)})",
             "Rsrc src ref_in 50",
             "Xpll ref_in clk_out en band3 band2 band1 band0 code5 code4 code3 code2 code1 code0",
             "+ hold force forceb sel1 sel0 p2 p1 p0 div_rst pfd_rst arm clr ref fdiv fcnt win late vctrl VDD 0 pll",
             "Cload clk_out 0 150f"]
    body += lock_detector(vdd)
    # the filter starts at v0 and is held there while the supply comes up: during the ramp the force
    # switches' PMOS (gate forceb, still near 0 V) and their junctions to a well still at 0 V drain the
    # filter (at ss, M = 11 cpo fell 350 mV and C2 50 mV in the first 2 ns: docs/failures.md, L9). The
    # bench's own precharge, 10 mS to v0 on each of the three capacitor nodes, fades out linearly from
    # T_HOLD0 to T_HOLD1, before the divider's release; it is no circuit of the PLL and draws nothing from VDD.
    hold = f"1e-2*max(0, min(1, ({T_HOLD1:.4g} - time)/{T_HOLD1 - T_HOLD0:.4g}))"
    body += [f"Bpre{k} {node} 0 i = (v({node}) - {v0:.4f})*{hold}"
             for k, node in enumerate(("xpll.cpo", "xpll.xlpf.nz", "vctrl"))]
    body += [f".ic v(vctrl)={v0:.4f} v(xpll.cpo)={v0:.4f} v(xpll.xlpf.nz)={v0:.4f}",
             # no device bypass (C10); KLU on the transient (about 18% faster, same results)
             ".option method=trap bypass=0 klu" + (f" {options}" if options else ""),
             ".save v(clk_out) v(fdiv) v(ref) v(vctrl) i(vdd) v(arm) v(late) v(win) v(xpll.cpo) v(xpll.xlpf.nz)",
             f".tran {step:.4g} {t_sim:.4g} 0 {step:.4g} uic",
             ".end"]
    ngspice(run_dir, "loop", head + "\n".join(body) + "\n", raw=True)
    return edges.read_raw(run_dir / "loop.raw")


def setup(a):
    """Header, netlist, run folder and VDD, under sign-off or for a design run."""
    if "SIGNOFF_HEADER" in os.environ:
        if a.twins or a.tsim != T_SIM or a.options:
            sys.exit("loop: twins, --tsim and --options are for design work only, never under sign-off")
        return (Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]),
                Path(os.environ["SIGNOFF_DIR"]) / "loop_bench", float(os.environ["SIGNOFF_VDD"]))
    header = ROOT / "build" / "dev" / f"header_{a.corner}.spice"
    if not header.exists():
        sys.exit(f"loop: no {header} (make dev-headers)")
    twins = set(CELLS) if a.twins == "all" else set(t for t in a.twins.split(",") if t)
    run_dir = Path(a.dir).resolve() if a.dir else ROOT / "build" / "dev" / f"loop_{a.corner}_m{a.mdiv}"
    run_dir.mkdir(parents=True, exist_ok=True)
    netlist = run_dir / "cells.spice"
    netlist.write_text("".join((ROOT / ("behav" if c in twins else "cells") / f"{c}.spice").read_text()
                               for c in CELLS))
    print(f"# dev run: corner {a.corner}, twins: {sorted(twins) or 'none'}")
    return header, netlist, run_dir, VDD_BY_CORNER[a.corner]


def compare_with_model(data, vdd, p, f_step, step_ratio):
    """The model (model/timedomain.py) from the transistor run's own state, with the same phase step: the
    largest difference of frequency per reference cycle over the frequency step's response, and of the
    phase error's response to the phase step, each as a share of its step (%). The transistor run's
    frequency per reference cycle is the output's (clk_out, N periods from each divided edge), the model's
    is its ring's over the same cycle.

    f_step is the bench's frequency step: the ring's frequency at the start (V_OFFSET over the predicted
    lock point) less the target. step_ratio is the ring's frequency at the loop deck's own time step over
    its frequency at the osc step the tuning curve was measured at (both at the lock point): the loop deck
    runs the ring that much slower (C10), and the model's curve is scaled by it, so that the model runs the
    ring the deck simulates.

    The comparison starts at the K_START-th divided edge after the divider's release: the first
    comparisons after power-up run on a pump and a ring whose bias lines are still settling, which is the
    bench's start-up, not the loop (docs/failures.md, L7). The model starts from the transistor run's
    state at that edge: the three filter capacitors' voltages (cpo, nz, vctrl) and the divided edge's phase
    against the reference."""
    from model import timedomain
    n = p.n
    td, f_cyc, err = edges.per_cycle(data, vdd, n, FREF)
    t = data["time"]
    after = np.nonzero(td > T_REL + 0.5 / FREF)[0]
    if len(after) < K_START + 10:
        raise SimulationFailed("model comparison: too few divided edges after the reset")
    k0 = after[K_START]
    x0 = [float(np.interp(td[k0], t, edges.get(data, name))) for name in ("xpll.cpo", "xpll.xlpf.nz", "vctrl")]
    p = dataclasses.replace(p, f_curve=np.asarray(p.f_curve) * step_ratio)
    res = timedomain.simulate(p, t_end=float(t[-1]), v0=x0[2], x0=x0, t0=float(td[k0] - err[k0]),
                              phase0_s=float(err[k0]), ref_steps=[(T_STEP, T_PHASE)])
    mt, mf, me = np.asarray(res["t_div"]), np.asarray(res["f_cyc"]), np.asarray(res["err_s"])
    out = {"model_start_us": float(td[k0] * 1e6), "model_vctrl_start_v": x0[2], "freq_step_hz": f_step,
           "model_ring_scale": step_ratio}
    # frequency step: the output frequency per reference cycle from the start to the phase step
    # (the transistor's from clk_out, N output periods a cycle: edges.out_per_cycle; docs/failures.md, L11)
    f_out = edges.out_per_cycle(data, vdd, td, n)
    sel = (td[1:] > td[k0]) & (td[1:] < T_STEP) & np.isfinite(f_out)
    msel = np.isfinite(mf)
    if sel.sum() < 10 or msel.sum() < 10:
        out["_missing_freq"] = "too few reference cycles before the phase step in one of the two runs"
    else:
        m_at = np.interp(td[1:][sel], mt[1:][msel], mf[msel])
        out["freq_step_error_pct"] = float(np.max(np.abs(f_out[sel] - m_at)) / f_step * 100)
        # the same with the divided edges' frequency (n / diff(td)), as the first two attempts took it
        out["freq_step_error_fdiv_pct"] = float(np.max(np.abs(f_cyc[sel] - m_at)) / f_step * 100)
    # phase step: each response against its own mean over the 10 cycles before the step
    pre_t = (td > T_STEP - 10 / FREF) & (td < T_STEP)
    post_t = td > T_STEP
    pre_m = (mt > T_STEP - 10 / FREF) & (mt < T_STEP)
    if pre_t.sum() < 5 or pre_m.sum() < 5 or post_t.sum() < 5:
        out["_missing_phase"] = "too few divided edges around the phase step in one of the two runs"
    else:
        r_t = err[post_t] - np.mean(err[pre_t])
        r_m = np.interp(td[post_t], mt, me) - np.mean(me[pre_m])
        out["phase_step_error_pct"] = float(np.max(np.abs(r_t - r_m)) / T_PHASE * 100)
        out["model_phase_offset_ps"] = float(np.mean(me[pre_m]) * 1e12)
    return out


def main_loop(argv):
    ap = argparse.ArgumentParser(prog="loop.py loop", description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    # signoff passes a row's `at` value as a number, possibly with a decimal point ("10.0"): C1
    ap.add_argument("--mdiv", type=lambda s: int(round(float(s))), default=os.environ.get("SIGNOFF_MDIV", "10"))
    ap.add_argument("--twins", default="", help="dev only: cells taken from behav/ (comma list or 'all')")
    ap.add_argument("--dir", default=None, help="dev only: run folder")
    ap.add_argument("--tsim", type=float, default=T_SIM, help="dev only: simulated time of the loop run")
    ap.add_argument("--options", default="", help="dev only: more .option words for the loop run")
    a = ap.parse_args(argv)
    t_start = time.time()
    header, netlist, run_dir, vdd = setup(a)
    mdiv, n = a.mdiv, 2 * a.mdiv
    f_target = n * FREF
    head = deck_head("misty-lock loop bench", header, netlist)
    osc = None
    try:
        # 1 to 4: the ring where the logic's rule looks (band search and trim at the forced levels), Kv at the
        # predicted lock point, the pump over the window with its leakage, the filter, the pfd + cp charge:
        # the model bench's own measurement, without its noise benches, for this M
        p, meas = model_bench.loop_params(a.corner, header, netlist, run_dir / "blocks", vdd, mdiv)
        band, code, v_lock, kv = p.band, p.code, p.v_lock, p.kv
        # C10: the ring at the lock point at the loop's own time step against a 5 ps step, no bypass
        osc = OscSession(run_dir / "osc", head, vdd)
        f_bench = osc.freq(band, v_lock, 1 / f_target / 50)
        f_fine = osc.freq(band, v_lock, STEP_C10)
        f_osc = osc.freq(band, v_lock)
        osc.close()
        v0 = v_lock + V_OFFSET
        data = loop_run(run_dir, deck_head("misty-lock loop", header, netlist, ("divider", "pll")),
                        vdd, mdiv, band, code, v0, a.tsim, a.options)
        f_step = abs(float(p.f_of_v(v_lock + V_OFFSET)) - f_target)
        cmp = compare_with_model(data, vdd, p, f_step, f_bench / f_osc)
    except SimulationFailed as error:
        if osc is not None:
            osc.close()
        print(f"loop: simulation failed: {error}", file=sys.stderr)
        sys.exit(1)

    t = data["time"]
    arm = edges.get(data, "arm")
    late = edges.get(data, "late")
    armed = np.nonzero(arm > vdd / 2)[0]
    t_arm = float(t[armed[0]]) if len(armed) else float("nan")
    # C6: once armed (and clr released, 5 ns after arm), late must stay low through the phase step
    late_after = late[(t > t_arm + 5e-9)] if len(armed) else np.array([])
    fig = edges.loop_figures(data, vdd, n, FREF, T_STEP - T_WIN, T_STEP)
    cal = meas["cals"][n]
    print(f"# corner {a.corner}, M = {mdiv}, N = {n}, target {f_target/1e9:.3f} GHz")
    print(f"# band search and trim (rule.py): {cal['log']}")
    print(f"band = {band}")
    print(f"code = {code}")
    print(f"trim_d_halfcounts = {cal['d']}")
    print(f"osc_points_measured = {len(meas['cache'])}")
    print(f"vctrl_lock_pred_v = {v_lock:.4f}")
    print(f"kv_mhz_per_v = {kv/1e6:.2f}")
    print(f"ring_step_error_pct = {(f_bench / f_fine - 1) * 100:.4f}")
    print(f"icp_up_ua = {p.i_up*1e6:.3f}")
    print(f"icp_dn_ua = {p.i_dn*1e6:.3f}")
    print(f"icp_hold_leak_na = {p.i_leak*1e9:.4f}")
    print(f"loop_gain_a_hz_per_v = {p.icp * kv / n:.1f}")
    for name, val in sorted(meas["fv"].items()):
        unit, scale = ("kohm", 1e-3) if name.upper().lstrip("X").startswith("R") else ("pf", 1e12)
        print(f"lpf_{name.lower()}_{unit} = {val*scale:.4f}")
    print(f"vctrl_start_v = {v0:.4f}")
    print(f"arm_rise_us = {t_arm*1e6:.4f}")
    print(f"late_set_after_arm = {int(late_after.size > 0 and late_after.max() > vdd / 2)}")
    print(f"arm_at_phase_step = {int(np.interp(T_STEP, t, arm) > vdd / 2)}")
    for k, v in fig.items():
        print(f"{k} = {v:.6g}")
    if "vctrl_window_v" in fig:
        print(f"vctrl_window_minus_pred_mv = {(fig['vctrl_window_v'] - v_lock) * 1e3:.2f}")
    for k, v in cmp.items():
        # a comparison that could not be made prints no figure (its row then misses) and says why
        print(f"# no model comparison: {v}" if k.startswith("_") else f"{k} = {v:.6g}")
    print(f"sim_wall_s = {time.time() - t_start:.1f}")
    edges.write_trace(run_dir / "loop_trace.csv", data, vdd, n, FREF)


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
