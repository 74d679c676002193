#!/usr/bin/env python3
"""The divider's own timing noise at fdiv's rising edge, from the ISF and .noise at the cycle's bias points.

The edge that the PFD compares is made by one path: ck rises, the prescaler's qb falls (div2 stage 3), its
output q (pq) rises, the first 2/3 cell's bn falls (register B, stage 3) and its mo inverter raises fdiv.
For each of those four nodes n:
- ISF: a small charge q kicked into n at phases tau across the path's window shifts fdiv's edge by dt;
  h_n(tau) = dt / q (s/C). One base transient and one kicked transient a phase, at M = 10 and ck = 1 GHz
  (the lock point at fref = 50 MHz), from the divider's reset.
- Sources: at each phase, the devices channel-connected to n (through sources and drains, up to the rails)
  are copied with their gates, rails and n held at the base transient's voltages at tau; .noise of the
  current into n's holding source gives S_n(tau, f) (A^2/Hz, one-sided): the cycle's bias points.
Edge timing noise: white part, independent edge to edge, var = sum_n integral h_n^2 S_n(tau, f_w) / 2 dtau
with f_w the high-frequency floor; the flicker part, slow against the cycle, is fully correlated across
the window: S_dt(f) = sum_n (integral h_n sqrt(S_n(tau, f) - S_n(tau, f_w)) dtau)^2 (s^2/Hz).
Only the four path nodes are kicked: the precharged nodes (d3, db) hold during the edge and feed it only
through a gate.

Writes a JSON with sigma_white_s and the flicker coefficient k_fl (S_dt(f) = k_fl / f, fitted 1 kHz to
1 MHz) for the model (model/divider_noise.json, a generated file: see `make div-noise`).
"""
import argparse
import json
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from blocks import SimulationFailed, ngspice, deck_head  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
F_CK = 1e9                  # ring at the lock point, M = 10, fref = 50 MHz
MDIV = 10
Q_KICK = 0.5e-15            # C: about 1 ps of shift on a 5 fF node, within the linear range
T_KICK = 4e-12              # kick's edges and flat top
PHASES = 24                 # kicks a node over the path's window, 50 ps before the ck edge to 20 ps after fdiv's
SPARSE = (450e-12, 350e-12, 250e-12, 150e-12, 100e-12)   # and before it (s before the ck edge): the held phase
F_W = 1e9                   # white floor read here (thermal, far above the flicker corner)
# path nodes: (label, instance in top/divider.spice, cell, net in the cell)
PATH = [("pre_qb", "xpre", "div2", "qb"), ("pre_q", "xpre", "div2", "q"),
        ("d0_bn", "xd0", "div23", "bn"), ("d0_mo", "xd0", "div23", "mo")]
RAILS = {"VDD", "VSS"}


def subckt_devices(text, cell):
    """[(name, d, g, s, b, rest)] of the MOSFETs of subcircuit `cell`, and its port list."""
    text = re.sub(r"\n\+", " ", text)
    m = re.search(rf"^\.subckt\s+{cell}\s+(.*?)$(.*?)^\.ends", text, re.M | re.S | re.I)
    if not m:
        raise SimulationFailed(f"no subcircuit {cell}")
    devs = []
    for line in m.group(2).splitlines():
        w = line.split()
        if w and w[0][0] in "xXmM" and len(w) > 5 and "fet" in w[5]:
            devs.append((w[0], w[1], w[2], w[3], w[4], " ".join(w[5:])))
    return m.group(1).split(), devs


def component(devs, node):
    """Devices channel-connected to node through sources and drains, stopping at the rails."""
    seen, todo, comp = {node}, [node], []
    while todo:
        n = todo.pop()
        for d in devs:
            if d in comp or n not in (d[1], d[3]):
                continue
            comp.append(d)
            for x in (d[1], d[3]):
                if x not in seen and x not in RAILS:
                    seen.add(x)
                    todo.append(x)
    return comp, seen


def net_map():
    """(instance, cell net) -> the vector's name in the deck, for the instances in top/divider.spice."""
    text = (ROOT / "top" / "divider.spice").read_text()
    m = re.search(r"^\.subckt\s+divider\s+(.*?)$(.*?)^\.ends", text, re.M | re.S)
    dports = m.group(1).split()
    # the deck's X1 line: ck p2 p1 p0 rst en(VDD) fdiv fcnt VDD VSS
    top = dict(zip(dports, ["ck", "p2", "p1", "p0", "rst", "VDD", "fdiv", "fcnt", "VDD", "VSS"]))
    ports = {"div2": ["ck", "en", "q", "VDD", "VSS"], "div23": ["fi", "mi", "p", "rst", "fo", "mo", "VDD", "VSS"]}
    insts = {}
    for line in m.group(2).splitlines():
        w = line.split()
        if w and w[0][0] in "xX" and len(w) > 2:
            cell = [x for x in w[1:] if x in ports][0]
            insts[w[0].lower()] = (cell, dict(zip(ports[cell], w[1:1 + len(ports[cell])])))

    def resolve(inst, x):
        cell, pm = insts[inst]
        if x not in pm:
            return f"x1.{inst}.{x}"
        dn = pm[x]
        return top[dn] if dn in top else f"x1.{dn}"
    return resolve


def drive_lines(vdd, f_ck, t_rel):
    per = 1 / f_ck
    tr = per / 6
    mb = MDIV - 8
    p = [(mb >> i) & 1 for i in range(3)]
    return [f"Vdd VDD 0 {vdd}", "Vss VSS 0 0",
            f"Vn n1 0 pulse(0 {vdd} 0.2n {tr:.4g} {tr:.4g} {per / 2 - tr:.4g} {per:.4g})",
            # ck through an inverter pair of the ring's first buffer's sizes, as the divider bench
            "XMa1p nb n1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.7 l=0.15 ad=0.493 as=0.493 pd=3.98 ps=3.98",
            "XMa1n nb n1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.04 l=0.15 ad=0.3016 as=0.3016 pd=2.66 ps=2.66",
            "XMa2p ck nb VDD VDD sky130_fd_pr__pfet_01v8 w=8.4 l=0.15 ad=2.436 as=2.436 pd=17.38 ps=17.38",
            "XMa2n ck nb VSS VSS sky130_fd_pr__nfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98",
            "Cl_ck ck 0 15f",
            f"Vrst rst 0 pulse({vdd} 0 {t_rel:.6g} 50p 50p 1 2)",
            f"Vp0 p0 0 {p[0] * vdd}", f"Vp1 p1 0 {p[1] * vdd}", f"Vp2 p2 0 {p[2] * vdd}",
            "X1 ck p2 p1 p0 rst VDD fdiv fcnt VDD VSS divider",
            "Cl_fdiv fdiv 0 10f", "Cl_fcnt fcnt 0 10f", ".option method=trap klu"]


def merge(parts, out, cells):
    """One file of every corner's figures for the model, with the keys of the netlists measured."""
    sys.path.insert(0, str(ROOT))
    from model.noise import cell_key
    keys = {c: cell_key((Path(cells) / f"{c}.spice").read_text(), c) for c in ("div2", "div23")}
    corners = {}
    for p in parts:
        d = json.loads(Path(p).read_text())
        corners[d["corner"]] = {k: d[k] for k in ("vdd", "sigma_white_s", "k_fl_s2", "t_ck_to_fdiv_s", "nodes")}
    Path(out).write_text(json.dumps({
        "generated": "by `make div-noise` (benches/div_noise.py) from the extracted div2 and div23; do not edit",
        "about": "fdiv's rising-edge timing noise at M = 10, ck = 1 GHz: sigma_white_s (s rms an edge, white) and "
                 "k_fl_s2 (flicker, S_dt(f) = k_fl_s2 / f in s^2/Hz)",
        "netlists_sha256": keys, "corners": corners}, indent=1) + "\n")


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner")
    ap.add_argument("--header", help="the corner's model header (build/dev/header_C.spice)")
    ap.add_argument("--cells", help="a folder with div2.spice and div23.spice (extracted)")
    ap.add_argument("--run", help="run folder")
    ap.add_argument("--out", required=True, help="JSON written here")
    ap.add_argument("--merge", nargs="+", help="corners' JSON files to merge into --out")
    ap.add_argument("--reread", action="store_true",
                    help="design option: read the run folder's kick runs (kicks.log, base.txt) again, run the rest")
    a = ap.parse_args()
    if a.merge:
        if not a.cells:
            raise SimulationFailed("--merge needs --cells, the netlists the corners were measured on")
        merge(a.merge, a.out, a.cells)
        return
    run = Path(a.run)
    run.mkdir(parents=True, exist_ok=True)
    hv = re.search(r"^\.param\s+vdd\s*=\s*(\S+)", Path(a.header).read_text(), re.M)
    if not hv:
        raise SimulationFailed(f"{a.header} sets no vdd")
    vdd = float(hv.group(1))
    texts = {c: (Path(a.cells) / f"{c}.spice").read_text() for c in ("div2", "div23")}
    net = run / "cells.spice"
    net.write_text(texts["div2"] + "\n" + texts["div23"] + "\n")
    a.header = str(Path(a.header).resolve())
    net = net.resolve()
    head = deck_head(f"div_noise {a.corner}", a.header, net, tops=("divider",))
    per = 1 / F_CK
    t_rel = 3 * per + 0.05e-9
    # the second divided edge after the release: steady (the first carries the release's spread)
    t_stop = t_rel + (4 * MDIV + 4) * per
    devs = {c: subckt_devices(texts[c], c)[1] for c in ("div2", "div23")}
    comps = {lab: component(devs[cell], nd) for lab, inst, cell, nd in PATH}
    # nets whose voltages the noise circuits need: every terminal of each component
    resolve = net_map()
    probes = set()
    for lab, inst, cell, nd in PATH:
        for d in comps[lab][0]:
            for x in (d[1], d[2], d[3], d[4]):
                if x not in RAILS:
                    probes.add(resolve(inst, x))
    probes = sorted(probes)
    # 1. a first look for the edge, then the base run with 1 ps breakpoints over the path's window
    base = drive_lines(vdd, F_CK, t_rel) + [
        ".control", f"tran {per / 50:.4g} {t_stop:.6g} 0 {per / 50:.4g}",
        f"meas tran te when v(fdiv)={vdd / 2} rise=2 td={t_rel:.6g}",
        "echo \"te_base $&te\"", ".endc", ".end"]
    if a.reread:
        log = (run / "look.log").read_text()
    else:
        log = ngspice(run, "look", head + "\n".join(base) + "\n")
    t_e0 = float(re.search(r"^te_base (\S+)", log, re.M).group(1))
    # the ck edge that makes it: ck's first 50% rise after t_e0 - 0.75 periods (the path takes 0.2 to 0.5 ns)
    w0, w1 = t_e0 - 0.75 * per, t_e0 + 0.05e-9
    grid = np.arange(w0, w1, 1e-12)
    pwl = " ".join(f"{t:.6g} 0" for t in grid)
    fine = [f"Vgrid grid 0 pwl(0 0 {pwl})", "Rgrid grid 0 1meg"]
    save = " ".join(f"v({p})" for p in probes)
    # 2. kicks: each node, PHASES phases from 50 ps before the ck edge to 20 ps after fdiv's edge
    body = []
    for lab, inst, cell, nd in PATH:
        node = resolve(inst, nd)
        body.append(f"* kicks on {node}")
        body.append(f"foreach k {' '.join(str(k) for k in range(len(SPARSE) + PHASES))}")
        body.append(f"  let kk = $k - {len(SPARSE)}")
        body.append(f"  let tk = $tcks - 50e-12 + kk * ($tes - $tcks + 70e-12) / {PHASES}")
        for i, off in enumerate(SPARSE):
            body.append(f"  if $k = {i}")
            body.append(f"    let tk = $tcks - {off:.4g}")
            body.append("  end")
        body.append(f"  alter @ik{lab}[pulse] = [ 0 {Q_KICK / (2 * T_KICK):.6g} $&tk {T_KICK} {T_KICK} {T_KICK} 1 ]")
        body.append(f"  set tks = $&tk")
        body.append(f"  tran {per / 50:.4g} {t_stop:.6g} 0 {per / 50:.4g}")
        body.append(f"  let te = -1")
        body.append(f"  meas tran te when v(fdiv)={vdd / 2} rise=2 td={t_rel:.6g}")
        body.append(f"  let dt = te - $tes")
        body.append(f"  echo \"kick {lab} $k $tks $&te $&dt\"")
        body.append("  destroy all")
        body.append("end")
        body.append(f"alter @ik{lab}[pulse] = [ 0 0 0 1p 1p 1p 1 ]")
    srcs = [f"Ik{lab} 0 {resolve(inst, nd)} pulse(0 0 0 1p 1p 1p 1)" for lab, inst, cell, nd in PATH]
    deck = drive_lines(vdd, F_CK, t_rel) + fine + srcs + [
        ".control", f"tran {per / 50:.4g} {t_stop:.6g} 0 {per / 50:.4g}",
        f"meas tran te when v(fdiv)={vdd / 2} rise=2 td={t_rel:.6g}",
        f"meas tran tck when v(ck)={vdd / 2} rise=1 td={w0:.6g}",
        "echo \"te_base $&te\"", "echo \"tck $&tck\"",
        "set tes = $&te", "set tcks = $&tck",
        f"wrdata base.txt v(fdiv) {save}", "destroy all"] + body + [".endc", ".end"]
    if a.reread:
        log = (run / "kicks.log").read_text()
    else:
        (run / "base.txt").unlink(missing_ok=True)
        log = ngspice(run, "kicks", head + "\n".join(deck) + "\n")
    t_e = float(re.search(r"^te_base (\S+)", log, re.M).group(1))
    t_ck = float(re.search(r"^tck (\S+)", log, re.M).group(1))
    if not 0 < t_e - t_ck < 0.75 * per:
        raise SimulationFailed(f"the ck edge found ({t_ck:.6g} s) does not precede fdiv's ({t_e:.6g} s) within 0.75 periods")
    isf = {lab: [] for lab, *_ in PATH}
    for m in re.finditer(r"^kick (\S+) (\S+) (\S+) (\S+) (\S+)", log, re.M):
        lab, tk, te, dt = m.group(1), float(m.group(3)), float(m.group(4)), float(m.group(5))
        if te < 0:
            raise SimulationFailed(f"kick on {lab} at {tk:.4g}: no fdiv edge")
        isf[lab].append((tk + 1.5 * T_KICK, dt / Q_KICK))
    for lab in isf:
        if len(isf[lab]) != len(SPARSE) + PHASES:
            raise SimulationFailed(f"{lab}: {len(isf[lab])} kicks of {len(SPARSE) + PHASES} read")
        isf[lab].sort()
    a0 = np.loadtxt(run / "base.txt", ndmin=2)
    tb = a0[:, 0]
    cols = {p: a0[:, 2 * (i + 1) + 1] for i, p in enumerate(probes)}

    def v_at(p, t):
        return float(np.interp(t, tb, cols[p]))
    # 3. sources at the bias points: one small circuit per node and phase, one .noise each
    lines, outs = [f"Vsup sup 0 {vdd}", "Vnin nin 0 dc 0 ac 1", "Rnin nin 0 1k"], []
    for lab, inst, cell, nd in PATH:
        cdevs, nodes = comps[lab]
        for k, (tk, _) in enumerate(isf[lab]):
            tag = f"{lab}_{k}"

            def nm(x):
                if x == "VDD":
                    return "sup"
                if x == "VSS":
                    return "0"
                return f"{tag}_{x}"
            held = {nd}
            for d in cdevs:
                held.add(d[2])
            for x in sorted(held - RAILS):
                if x == nd or x not in nodes:
                    lines.append(f"V{tag}_{x} {nm(x)} 0 {v_at(resolve(inst, x), tk):.6f}")
            for d in cdevs:
                lines.append(f"X{tag}_{d[0]} {nm(d[1])} {nm(d[2])} {nm(d[3])} {nm(d[4])} {d[5]}")
            lines.append(f"H{tag} o_{tag} 0 V{tag}_{nd} 1")
            outs.append((lab, k, tag))
    ctl = [".control"]
    for lab, k, tag in outs:
        ctl += [f"noise v(o_{tag}) vnin dec 5 1e3 1e10", "setplot previous",
                f"wrdata nz_{tag}.txt onoise_spectrum", "destroy all"]
    ctl += [".endc", ".end"]
    ngspice(run, "sources", f"div_noise sources {a.corner}\n.include {a.header}\n" + "\n".join(lines + ctl) + "\n")
    # 4. combine
    f = None
    var_w, amp_fl = 0.0, None
    per_node = {}
    for lab, inst, cell, nd in PATH:
        taus = np.array([x[0] for x in isf[lab]])
        h = np.array([x[1] for x in isf[lab]])
        spec = []
        for k in range(len(taus)):
            d = np.loadtxt(run / f"nz_{lab}_{k}.txt", ndmin=2)
            f = d[:, 0]
            spec.append(d[:, 1] ** 2)
        spec = np.array(spec)                      # [phase, f], A^2/Hz
        iw = int(np.argmin(abs(np.log(f / F_W))))
        s_w = spec[:, iw]
        v_n = float(np.trapezoid(h ** 2 * s_w / 2, taus))
        fl = np.sqrt(np.clip(spec - s_w[:, None], 0, None))
        a_n = np.trapezoid(h[:, None] * fl, taus, axis=0) ** 2   # s^2/Hz per f
        var_w += v_n
        amp_fl = a_n if amp_fl is None else amp_fl + a_n
        per_node[lab] = dict(sigma_white_s=float(np.sqrt(v_n)), h_peak_s_per_c=float(np.max(abs(h))),
                             h_area_s_per_c=float(np.trapezoid(h, taus)))
    if not (var_w > 0 and np.all(amp_fl[(f >= 1e3) & (f <= 1e6)] > 0)):
        raise SimulationFailed("no noise: a white variance or a flicker spectrum of zero")
    sel = (f >= 1e3) & (f <= 1e6)
    k_fl = float(np.exp(np.mean(np.log(amp_fl[sel] * f[sel]))))
    res = dict(corner=a.corner, vdd=vdd, f_ck=F_CK, mdiv=MDIV, q_kick=Q_KICK, phases=PHASES,
               t_ck_to_fdiv_s=t_e - t_ck, sigma_white_s=float(np.sqrt(var_w)), k_fl_s2=k_fl,
               f=[float(x) for x in f], s_dt_flicker=[float(x) for x in amp_fl], nodes=per_node)
    Path(a.out).write_text(json.dumps(res, indent=1) + "\n")
    print(f"div_noise {a.corner}: ck to fdiv {1e12 * (t_e - t_ck):.1f} ps, white {1e15 * res['sigma_white_s']:.1f} fs rms "
          f"an edge, flicker S_dt = {k_fl:.3g} / f s^2/Hz; by node: "
          + ", ".join(f"{k} {1e15 * v['sigma_white_s']:.1f} fs" for k, v in per_node.items()))


if __name__ == "__main__":
    try:
        main()
    except SimulationFailed as error:
        print(f"div_noise: {error}", file=sys.stderr)
        sys.exit(1)
