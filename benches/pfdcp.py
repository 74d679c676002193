#!/usr/bin/env python3
"""pfd + cp: the charge the pump delivers per reference cycle against the phase error."""
import argparse
import re
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from blocks import SimulationFailed, ngspice, deck_head, bits, sources  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CELLS = ["pfd", "cp", "bias"]
FREF = 50e6
T_REF = 6e-9           # first ref edge; rst ends at 4 ns
T_EDGE = 50e-12        # ideal edges, as the pfd bench's
W_PRE, W_POST = 5e-9, 15e-9  # charge window: the whole cycle
FINE = 10e-12                # step on the fine grid
W_FINE_PRE, W_FINE_POST = 0.1e-9, 1.6e-9   # fine grid around the edges
STEP = 100e-12               # largest step: only leakage flows
VDD_OF = {"tt": 1.8, "ss": 1.71, "ff": 1.89, "sf": 1.71, "fs": 1.89}


def charge_sweep(run_dir, head, vdd, code, vout, phases_s, arm=0, clr=1, in_order=False, memory=False):
    """One transient: a settling cycle, a cycle per phase error, then (memory) the zero point again."""
    per = 1 / FREF
    order = list(range(len(phases_s))) if in_order else sorted(range(len(phases_s)), key=lambda k: phases_s[k])
    seq = [phases_s[order[0]]] + [phases_s[k] for k in order]
    k0 = min(range(len(phases_s)), key=lambda k: abs(phases_s[k]))
    if memory:
        seq.append(phases_s[k0])
    n_cyc = len(seq)
    t_end = T_REF + (n_cyc - 1) * per + W_POST
    lev = {"en": 1, "sel1": 0, "sel0": 1, "hold": 0, "arm": arm, **bits(code, 6, "code")}
    # fdiv: ref edge + phase error
    pwl = ["0 0"]
    for c, ph in enumerate(seq):
        tr = T_REF + c * per + ph
        tf = tr + per / 2
        pwl.append(f"{tr:.6g} 0 {tr + T_EDGE:.6g} {vdd} {tf:.6g} {vdd} {tf + T_EDGE:.6g} 0")
    # fine grid: breakpoints on a node of their own
    grid = []
    for c, ph in enumerate(seq):
        t0 = T_REF + c * per + min(0.0, ph) - W_FINE_PRE
        m = int(round((W_FINE_PRE + W_FINE_POST + abs(ph)) / FINE))
        # none within 1 ps of a corner: stops ngspice
        corners = [T_REF + c * per + d + x for d in (0.0, ph) for x in (0.0, T_EDGE)]
        grid += [f"{t0 + j * FINE:.7g} {j % 2}" for j in range(m + 1)
                 if min(abs(t0 + j * FINE - y) for y in corners) > 1e-12]
    body = [f"Vdd VDD 0 {vdd}", sources(lev, vdd).rstrip("\n"),
            # rst: flops reset for 4 ns
            f"Vrst rst 0 pwl(0 {vdd} 4n {vdd} 4.05n 0)",
            # clr high with rst: late has no reset
            f"Vclr clr 0 pwl(0 {vdd} 4n {vdd} 4.05n {vdd if clr else 0})",
            f"Vref ref 0 pulse(0 {vdd} {T_REF:.6g} {T_EDGE:.4g} {T_EDGE:.4g} {per / 2 - T_EDGE:.6g} {per:.6g})",
            "Vfdiv fdiv 0 pwl(" + "\n+ ".join(pwl) + ")",
            "Vgrid grid 0 pwl(0 0\n+ " + "\n+ ".join(grid) + ")", "Rgrid grid 0 1meg",
            "Xpfd ref fdiv rst arm clr up upb dn dnb win late VDD 0 pfd",
            "Xbias en 0 sel1 sel0 iref vforce VDD 0 bias",
            "Xcp up upb dn dnb hold late code5 code4 code3 code2 code1 code0 iref out VDD 0 cp",
            f"Vout out 0 {vout:.4f}",
            # wire loads of the level above
            "Cw_up up 0 10f", "Cw_upb upb 0 10f", "Cw_dn dn 0 10f", "Cw_dnb dnb 0 10f",
            "Cw_late late 0 10f", "Cw_win win 0 10f", "Cw_iref iref 0 10f", "Cw_vf vforce 0 10f",
            ".options method=trap klu",
            ".save v(up) v(dn) v(late) i(vout)",
            f".tran {STEP:.4g} {t_end:.6g} 0 {STEP:.4g}",
            ".control", "run"]
    half = vdd / 2
    for c in range(1, n_cyc):
        t_meas = T_REF + c * per
        body += [f"meas tran q integ i(vout) from={t_meas - W_PRE:.6g} to={t_meas + W_POST:.6g}",
                 f"meas tran ur when v(up)={half} rise=1 td={t_meas - W_PRE:.6g}",
                 f"meas tran uf when v(up)={half} fall=1 td={t_meas - W_PRE:.6g}",
                 f"meas tran dr when v(dn)={half} rise=1 td={t_meas - W_PRE:.6g}",
                 f"meas tran df when v(dn)={half} fall=1 td={t_meas - W_PRE:.6g}",
                 f"meas tran lt find v(late) at={t_meas + W_POST:.6g}",
                 "let upw = (uf - ur) * 1e12", "let dnw = (df - dr) * 1e12",
                 f"echo \"pfdcp_cycle {c} $&q $&upw $&dnw $&lt\""]
    body += [".endc", ".end"]
    log = ngspice(Path(run_dir), "pfdcp", head + "\n".join(body) + "\n")
    found = {}
    for m in re.finditer(r"^pfdcp_cycle (\d+) (\S+) (\S+) (\S+) (\S+)", log, re.M):
        found[int(m.group(1))] = [float(x) for x in m.groups()[1:]]
    if len(found) != n_cyc - 1:
        raise SimulationFailed(f"pfdcp: {n_cyc - 1 - len(found)} of {n_cyc - 1} cycles gave no charge")
    res = [None] * len(phases_s)
    for j, k in enumerate(order):
        q, upw, dnw, lt = found[j + 1]
        res[k] = {"phase_s": phases_s[k], "charge_C": q, "up_ps": upw, "dn_ps": dnw, "late_v": lt}
    if memory:
        res[k0]["memory_C"] = found[n_cyc - 1][0] - res[k0]["charge_C"]
    return res


def charge_curve(run_dir, head, vdd, code, vout, phases_s, arm=0, clr=1):
    """[(phase_s, charge_C)]: the pump's charge per phase error's cycle."""
    return [(p["phase_s"], p["charge_C"]) for p in charge_sweep(run_dir, head, vdd, code, vout, phases_s, arm, clr)]


def guard_threshold(run_dir, head, vdd, code, vout, leads_s):
    """Smallest fdiv lead that sets late (or None), and the sweep's points."""
    pts = charge_sweep(run_dir, head, vdd, code, vout, [-x for x in leads_s], arm=1, clr=0, in_order=True)
    for x, p in zip(leads_s, pts):
        if p["late_v"] > vdd / 2:
            return x, pts
    return None, pts


def figures(points, icp_A=None):
    """offset_ps, gain_c_per_s, gain_rel and reset_ps from charge_sweep."""
    pts = sorted(points, key=lambda p: p["phase_s"])
    x = [p["phase_s"] for p in pts]
    q = [p["charge_C"] for p in pts]
    offset = None
    for i in range(len(x) - 1):
        if q[i] == 0:
            offset = x[i]
            break
        if q[i] * q[i + 1] < 0:
            offset = x[i] - q[i] * (x[i + 1] - x[i]) / (q[i + 1] - q[i])
            break
    near = [(a, b) for a, b in zip(x, q) if abs(a) <= 50e-12 + 1e-15]
    gain = None
    if len(near) >= 2:
        mx = sum(a for a, _ in near) / len(near)
        mq = sum(b for _, b in near) / len(near)
        gain = sum((a - mx) * (b - mq) for a, b in near) / sum((a - mx) ** 2 for a, _ in near)
    z = min(pts, key=lambda p: abs(p["phase_s"]))
    out = {"offset_ps": None if offset is None else offset * 1e12, "gain_c_per_s": gain,
           "reset_ps": min(z["up_ps"], z["dn_ps"])}
    if icp_A and gain is not None:
        out["gain_rel"] = gain / icp_A
    return out


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--corner", default="tt", choices=sorted(VDD_OF))
    ap.add_argument("--code", type=int, default=26)
    ap.add_argument("--vout", type=float, default=None, help="held output voltage (default VDD / 2)")
    ap.add_argument("--points", type=int, default=21)
    ap.add_argument("--span-ps", type=float, default=300.0)
    ap.add_argument("--arm", type=int, default=0)
    ap.add_argument("--clr", type=int, default=1)
    ap.add_argument("--dir", default=None)
    ap.add_argument("--celldir", default=None, help="design work: take the cells from this folder, not cells/")
    ap.add_argument("--guard", action="store_true",
                    help="the late guard instead: arm high, clr low, fdiv leading 300 to 800 ps in 25 ps steps")
    a = ap.parse_args()
    t0 = time.time()
    vdd = VDD_OF[a.corner]
    vout = vdd / 2 if a.vout is None else a.vout
    header = ROOT / "build" / "dev" / f"header_{a.corner}.spice"
    if not header.exists():
        sys.exit(f"pfdcp: no {header} (make dev-headers)")
    run_dir = Path(a.dir).resolve() if a.dir else ROOT / "build" / "pfdcp" / f"curve_{a.corner}"
    run_dir.mkdir(parents=True, exist_ok=True)
    netlist = run_dir / "cells.spice"
    celldir = Path(a.celldir).resolve() if a.celldir else ROOT / "cells"
    netlist.write_text("".join((celldir / f"{c}.spice").read_text() for c in CELLS))
    head = deck_head("misty-lock pfd + cp charge curve", header, netlist)
    if a.guard:
        leads = [(300 + 25 * k) * 1e-12 for k in range(21)]
        try:
            thr, pts = guard_threshold(run_dir, head, vdd, a.code, vout, leads)
        except SimulationFailed as error:
            print(f"pfdcp: simulation failed: {error}", file=sys.stderr)
            sys.exit(1)
        print(f"# corner {a.corner}, code {a.code}, vout {vout:.4f} V, arm 1, clr 0: late at the end of each cycle")
        for x, p in zip(leads, pts):
            print(f"# fdiv lead {x*1e12:6.1f} ps: late {p['late_v']:.3f} V, DN {p['dn_ps']:.1f} ps")
        if thr is None:
            print("pfdcp: late never set up to an 800 ps lead", file=sys.stderr)
            sys.exit(1)
        print(f"pfdcp_guard_lead_ps = {thr*1e12:.0f}")
        print(f"sim_wall_s = {time.time() - t0:.1f}")
        return
    n = a.points
    phases = [(-a.span_ps + 2 * a.span_ps * k / (n - 1)) * 1e-12 for k in range(n)]
    try:
        pts = charge_sweep(run_dir, head, vdd, a.code, vout, phases, a.arm, a.clr, memory=True)
    except SimulationFailed as error:
        print(f"pfdcp: simulation failed: {error}", file=sys.stderr)
        sys.exit(1)
    icp = a.code * 2e-6
    print(f"# corner {a.corner}, code {a.code}, vout {vout:.4f} V, arm {a.arm}, clr {a.clr}")
    print("# phase_ps charge_fC up_ps dn_ps late_v")
    for p in pts:
        print(f"{p['phase_s']*1e12:8.1f} {p['charge_C']*1e15:9.4f} "
              f"{p['up_ps']:7.1f} {p['dn_ps']:7.1f} {p['late_v']:6.3f}")
    mem = next(p["memory_C"] for p in pts if "memory_C" in p)
    print(f"pfdcp_memory_fc = {mem*1e15:.4f}")
    fig = figures(pts, icp)
    if fig["offset_ps"] is None or fig["gain_c_per_s"] is None:
        print("pfdcp: no zero crossing or no slope in the sweep", file=sys.stderr)
        sys.exit(1)
    print(f"pfdcp_offset_ps = {fig['offset_ps']:.2f}")
    print(f"pfdcp_gain_ua = {fig['gain_c_per_s']*1e6:.3f}")
    print(f"pfdcp_gain_rel = {fig['gain_rel']:.4f}")
    print(f"pfdcp_reset_ps = {fig['reset_ps']:.1f}")
    print(f"pfdcp_charge_at_zero_fc = {min(pts, key=lambda p: abs(p['phase_s']))['charge_C']*1e15:.4f}")
    print(f"sim_wall_s = {time.time() - t0:.1f}")


if __name__ == "__main__":
    main()
