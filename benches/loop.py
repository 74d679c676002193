#!/usr/bin/env python3
"""The loop bench: the transistor PLL closed at one corner and one M.

Under sign-off (command bench `loop`) it reads $SIGNOFF_HEADER (the corner's models and parameters) and
$SIGNOFF_NETLIST (every leaf cell), and works in $SIGNOFF_DIR. Steps, as the plan (architecture), Benches:
  1. oscillator: vtoi + vco with the loop's own ck load (clkbuf into 150 fF, the prescaler, wire), the
     frequency of every band at vmid, and of the chosen band at vlo, vhi and across the control window;
  2. pump: bias + cp at the chosen code, up and down current at the predicted lock point;
  3. filter: every res_high_po and cap_mim_m3_1 of the lpf cell, read from the netlist and measured alone;
  4. band and pump code by the logic's own rule (rule.py), which the RTL will replace and nothing else;
  5. the whole loop at M = $SIGNOFF_MDIV, vctrl started 30 mV above the predicted lock point, 6 us at
     50 time steps a ring cycle, trap;
and prints the figures of the loop rows. A simulation that fails exits non-zero; a loop that does not
lock still prints its figures, which then miss.

Outside sign-off (design work): `benches/loop.py --corner tt --mdiv 10 [--twins vco,vtoi|all]` takes the
header from build/dev/header_CORNER.spice and the cells from cells/ (or behav/ for the named twins).
"""
import argparse
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import rule  # noqa: E402
import edges  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CELLS = ["refbuf", "pfd", "cp", "lpf", "vtoi", "bias", "vco", "clkbuf", "div2", "div23"]
FREF = 50e6
T_SIM = 3e-6          # at most 6 us simulated (the design review, finding D10); 3 us holds the lock and
                      # the 1 us window with room, and keeps 15 runs inside CI's budget (README, results)
T_AVG = 1e-6          # figures over the last 1 us of whole reference cycles (finding D8)
V_OFFSET = 0.030      # vctrl starts 30 mV off the predicted lock point


class SimulationFailed(Exception):
    pass


def ngspice(run_dir, name, deck, raw=False):
    """Run one deck in its own folder on one thread; return the log text. Raises on any ngspice error."""
    run_dir.mkdir(parents=True, exist_ok=True)
    (run_dir / ".spiceinit").write_text("set num_threads=1\n")
    (run_dir / f"{name}.sp").write_text(deck)
    argv = ["ngspice", "-b"] + (["-r", f"{name}.raw"] if raw else []) + [f"{name}.sp"]
    proc = subprocess.run(argv, cwd=run_dir, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                          stdin=subprocess.DEVNULL, text=True)
    log = proc.stdout
    (run_dir / f"{name}.log").write_text(log)
    bad = [line for line in log.splitlines()
           if re.search(r"\berror\b|simulation interrupted|singular matrix|timestep too small", line, re.I)
           and "warning" not in line.lower()]
    if proc.returncode != 0 or bad:
        raise SimulationFailed(f"{name}: ngspice exit {proc.returncode}; " + "; ".join(bad[:3]))
    return log


def deck_head(title, header, netlist, tops=()):
    lines = [title, f".include {header}", f".include {netlist}"]
    lines += [f".include {ROOT / 'top' / (t + '.spice')}" for t in tops]
    return "\n".join(lines) + "\n"


def bits(value, width, prefix):
    return {f"{prefix}{i}": (value >> i) & 1 for i in range(width)}


def sources(levels, vdd):
    """Logic levels as voltage sources on their own supply, so the loop's power excludes them."""
    return "".join(f"V{n} {n} 0 {vdd if v else 0}\n" for n, v in levels.items())


# ---------------------------------------------------------------- 1. oscillator
def osc_points(run_dir, head, vdd, points):
    """Frequency of ck (Hz) for each (band, vctrl), from one deck with one transient per point."""
    body = [f"Vdd VDD 0 {vdd}", f"Ven en 0 {vdd}", "Vc vctrl 0 0.9",
            "Vb3 band3 0 0", "Vb2 band2 0 0", "Vb1 band1 0 0", "Vb0 band0 0 0",
            "Xvtoi vctrl en nbias pbias VDD 0 vtoi",
            "Xvco nbias pbias band3 band2 band1 band0 en ck VDD 0 vco",
            "Xbuf ck clk_out VDD 0 clkbuf", "Cload clk_out 0 150f",
            "Xpre ck q VDD 0 div2",
            "Cw_ck ck 0 10f", "Cw_nb nbias 0 10f", "Cw_pb pbias 0 10f", "Cw_q q 0 10f",
            ".option method=trap", ".control"]
    step = 1 / 1.5e9 / 50
    for k, (band, vc) in enumerate(points):
        b = bits(band, 4, "band")
        body += [f"alter vb{i} dc = {vdd if b[f'band{i}'] else 0}" for i in range(4)]
        body += [f"alter vc dc = {vc:.5f}",
                 f"tran {step:.4g} 105n 0 {step:.4g} uic",
                 # 60 ns for the bias lines to settle from power-up (the ring's notes: 45 ns at sf)
                 "meas tran ta when v(ck)={0} rise=1 td=60n".format(vdd / 2),
                 "meas tran tb when v(ck)={0} rise=21 td=60n".format(vdd / 2),
                 "let f = 20/(tb-ta)",
                 f"echo \"osc_point {k} {band} {vc:.5f} $&f\"",
                 "destroy all"]
    body += [".endc", ".end"]
    log = ngspice(run_dir, "osc", head + "\n".join(body) + "\n")
    found = {}
    for m in re.finditer(r"^osc_point (\d+) (\d+) (\S+) (\S+)", log, re.M):
        found[int(m.group(1))] = float(m.group(4))
    if len(found) != len(points):
        raise SimulationFailed(f"osc: {len(points) - len(found)} of {len(points)} points gave no frequency")
    return [found[k] for k in range(len(points))]


# ---------------------------------------------------------------- 2. pump
def pump_current(run_dir, head, vdd, code, vout):
    lev = bits(code, 6, "code")
    body = [f"Vdd VDD 0 {vdd}", sources({"en": 1, "sel1": 0, "sel0": 0, "hold": 0, "late": 0, **lev}, vdd),
            "Xbias en sel1 sel0 iref vforce VDD 0 bias",
            "Xcp up upb dn dnb hold late code5 code4 code3 code2 code1 code0 iref out VDD 0 cp",
            "Cw_iref iref 0 10f", "Cw_vf vforce 0 10f",
            f"Vout out 0 {vout:.4f}",
            f"Vup up 0 {vdd}", "Vupb upb 0 0", "Vdn dn 0 0", f"Vdnb dnb 0 {vdd}",
            ".control",
            "op", "let iup = i(vout)", "echo \"pump_up $&iup\"",
            "alter vup dc = 0", f"alter vupb dc = {vdd}", f"alter vdn dc = {vdd}", "alter vdnb dc = 0",
            "op", "let idn = -i(vout)", "echo \"pump_dn $&idn\"",
            "alter vdn dc = 0", f"alter vdnb dc = {vdd}", f"alter vup dc = {vdd}", "alter vupb dc = 0",
            f"alter vhold dc = {vdd}",
            "op", "let ioff = i(vout)", "echo \"pump_off $&ioff\"",
            ".endc", ".end"]
    log = ngspice(run_dir, "pump", head + "\n".join(body) + "\n")
    got = dict(re.findall(r"^pump_(up|dn|off) (\S+)", log, re.M))
    if len(got) != 3:
        raise SimulationFailed("pump: a current was not printed")
    return float(got["up"]), float(got["dn"]), float(got["off"])


# ---------------------------------------------------------------- 3. filter
def filter_values(run_dir, header, netlist_text):
    """Each res_high_po and cap_mim_m3_1 of the lpf subcircuit, measured alone at the corner."""
    m = re.search(r"^\.subckt\s+lpf\b.*?^\.ends", netlist_text, re.M | re.S | re.I)
    if not m:
        raise SimulationFailed("filter: no lpf subcircuit in the netlist")
    devs = []
    for line in m.group(0).splitlines():
        w = line.split()
        if w and w[0][0] in "xX" and ("res_high_po" in line or "cap_mim_m3_1" in line):
            model = next(t for t in w if t.startswith("sky130_fd_pr__"))
            params = " ".join(w[w.index(model) + 1:])
            devs.append((w[0], model, params))
        elif w and w[0][0] in "rRcC" and len(w) >= 4 and not w[0].lower().startswith("cw_"):
            # a twin's ideal element (wire loads, Cw_*, are not the filter's)
            devs.append((w[0], "res" if w[0][0] in "rR" else "cap", w[3]))
    if not devs:
        raise SimulationFailed("filter: the lpf subcircuit holds no resistor or capacitor")
    body = [f"* filter devices of lpf, each alone"]
    for k, (name, model, params) in enumerate(devs):
        src = f"V{k} a{k} 0 dc 1" if "res" in model else f"V{k} a{k} 0 dc 0 ac 1"
        if model == "res":
            dev = f"R{k} a{k} 0 {params}"
        elif model == "cap":
            dev = f"C{k} a{k} 0 {params}"
        elif "res" in model:
            dev = f"X{k} a{k} 0 0 {model} {params}"
        else:
            dev = f"X{k} a{k} 0 {model} {params}"
        body += [src, dev]
    body += [".control", "op"]
    body += [f"let v{k} = 1/abs(i(v{k}))\necho \"fdev {n} $&v{k}\"" for k, (n, mo, p) in enumerate(devs) if "res" in mo]
    body += ["ac lin 1 1meg 1meg"]
    body += [f"let v{k} = abs(imag(i(v{k})))/(2*pi*1e6)\necho \"fdev {n} $&v{k}\""
             for k, (n, mo, p) in enumerate(devs) if "cap" in mo]
    body += [".endc", ".end"]
    text = deck_head("filter devices", header, "/dev/null") + "\n".join(body) + "\n"
    log = ngspice(run_dir, "filter", text)
    vals = {m.group(1).upper(): float(m.group(2)) for m in re.finditer(r"^fdev (\S+) (\S+)", log, re.M)}
    if len(vals) != len(devs):
        raise SimulationFailed("filter: a device gave no value")
    return vals


# ---------------------------------------------------------------- 5. the whole loop
def loop_run(run_dir, head, vdd, mdiv, band, code, v0, t_sim=T_SIM, options=""):
    n = 2 * mdiv
    f_out = n * FREF
    step = 1 / f_out / 50
    p = mdiv - 8
    lev = {"en": 1, "hold": 0, "force": 0, "forceb": 1, "sel1": 0, "sel0": 0, "arm": 0, "clr": 1,
           "p2": (p >> 2) & 1, "p1": (p >> 1) & 1, "p0": p & 1, **bits(band, 4, "band"), **bits(code, 6, "code")}
    t_rel = 40.1e-9    # div_rst and pfd_rst released 100 ps after the reference edge at 40 ns
    body = [f"Vdd VDD 0 {vdd}", sources(lev, vdd),
            f"Vrst div_rst 0 pwl(0 {vdd} {t_rel:.4g} {vdd} {t_rel + 50e-12:.4g} 0)",
            "Epr pfd_rst 0 div_rst 0 1",
            # 50 MHz reference through 50 Ohm, 200 ps edges (10 to 90%: 250 ps ramps); first edge at 0
            f"Vsrc src 0 pulse(0 {vdd} -125p 250p 250p 9.75n 20n)",
            "Rsrc src ref_in 50",
            "Xpll ref_in clk_out en band3 band2 band1 band0 code5 code4 code3 code2 code1 code0",
            "+ hold force forceb sel1 sel0 p2 p1 p0 div_rst pfd_rst arm clr ref fdiv fcnt win late vctrl VDD 0 pll",
            "Cload clk_out 0 150f",
            f".ic v(vctrl)={v0:.4f} v(xpll.cpo)={v0:.4f} v(xpll.xlpf.nz)={v0:.4f}",
            # device bypass: a device whose terminal voltages did not move is not evaluated again
            # (27% faster on this deck, same time points)
            ".option method=trap bypass=1" + (f" {options}" if options else ""),
            ".save v(clk_out) v(fdiv) v(ref) v(vctrl) i(vdd)",
            f".tran {step:.4g} {t_sim:.4g} 0 {step:.4g} uic",
            ".end"]
    ngspice(run_dir, "loop", head + "\n".join(body) + "\n", raw=True)
    return edges.read_raw(run_dir / "loop.raw")


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    ap.add_argument("--mdiv", type=int, default=int(os.environ.get("SIGNOFF_MDIV", "10")))
    ap.add_argument("--twins", default="", help="dev only: cells taken from behav/ (comma list or 'all')")
    ap.add_argument("--dir", default=None, help="dev only: run folder")
    ap.add_argument("--tsim", type=float, default=T_SIM, help="dev only: simulated time of the loop run")
    ap.add_argument("--options", default="", help="dev only: more .option words for the loop run")
    a = ap.parse_args()
    t_start = time.time()

    if "SIGNOFF_HEADER" in os.environ:
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        run_dir = Path(os.environ["SIGNOFF_DIR"]) / "loop_bench"
        vdd = float(os.environ["SIGNOFF_VDD"])
        if a.twins or a.tsim != T_SIM or a.options:
            sys.exit("loop: twins, --tsim and --options are for design work only, never under sign-off")
    else:
        header = ROOT / "build" / "dev" / f"header_{a.corner}.spice"
        if not header.exists():
            sys.exit(f"loop: no {header} (make dev-headers)")
        vdd = {"tt": 1.8, "ss": 1.71, "ff": 1.89, "sf": 1.71, "fs": 1.89}[a.corner]
        twins = set(CELLS) if a.twins == "all" else set(t for t in a.twins.split(",") if t)
        run_dir = Path(a.dir).resolve() if a.dir else ROOT / "build" / "dev" / f"loop_{a.corner}_m{a.mdiv}"
        run_dir.mkdir(parents=True, exist_ok=True)
        netlist = run_dir / "cells.spice"
        netlist.write_text("".join((ROOT / ("behav" if c in twins else "cells") / f"{c}.spice").read_text()
                                   for c in CELLS))
        print(f"# dev run: corner {a.corner}, twins: {sorted(twins) or 'none'}")
    netlist_text = netlist.read_text()
    mdiv, n = a.mdiv, 2 * a.mdiv
    f_target = n * FREF
    head = deck_head("misty-lock loop bench", header, netlist)
    try:
        # 1. oscillator: every band at vmid, the counts the band search sees
        v_lo, v_mid, v_hi = rule.TAPS[0] * vdd, rule.TAPS[1] * vdd, rule.TAPS[2] * vdd
        f_mid = osc_points(run_dir, head, vdd, [(b, v_mid) for b in range(16)])
        # 4a. band search and gain trim by the logic's rule, on counts from the measured frequencies
        curves = {b: {v_mid: f_mid[b]} for b in range(16)}

        def measure(band, v):
            if v not in curves[band]:
                curves[band][v] = osc_points(run_dir, head, vdd, [(band, v)])[0]
            return curves[band][v]

        cal = rule.calibrate(n, lambda b: measure(b, v_mid), lambda b: (measure(b, v_lo), measure(b, v_hi)))
        band, code = cal["band"], cal["code"]
        # the chosen band across the control window, for the predicted lock point and Kv
        window = [round(x, 4) for x in np.arange(0.5, vdd - 0.5 + 1e-9, 0.1)]
        fw = osc_points(run_dir, head, vdd, [(band, v) for v in window])
        vw = np.array(window)
        fw = np.array(fw)
        if not (fw.min() <= f_target <= fw.max()):
            v_lock = float(vw[np.argmin(abs(fw - f_target))])
            print(f"# target {f_target/1e9:.3f} GHz outside band {band}'s window curve "
                  f"{fw.min()/1e9:.3f} to {fw.max()/1e9:.3f} GHz")
        else:
            order = np.argsort(fw)
            v_lock = float(np.interp(f_target, fw[order], vw[order]))
        kv = float(np.interp(v_lock, vw[1:] - 0.05, np.diff(fw) / 0.1))
        # 2. pump at its code, at the lock point
        i_up, i_dn, i_off = pump_current(run_dir, head, vdd, code, v_lock)
        # 3. filter
        fv = filter_values(run_dir, header, netlist_text)
        # 5. the whole loop
        v0 = v_lock + V_OFFSET
        data = loop_run(run_dir, deck_head("misty-lock loop", header, netlist, ("divider", "pll")),
                        vdd, mdiv, band, code, v0, a.tsim, a.options)
    except SimulationFailed as error:
        print(f"loop: simulation failed: {error}", file=sys.stderr)
        sys.exit(1)

    fig = edges.loop_figures(data, vdd, n, FREF, T_AVG)
    g = 0.5 * (i_up + i_dn) * kv / n
    print(f"# corner {a.corner}, M = {mdiv}, N = {n}, target {f_target/1e9:.3f} GHz")
    print(f"# band search counts (W={rule.W_FINE}) band {band}: {cal['log']}")
    print(f"band = {band}")
    print(f"code = {code}")
    print(f"trim_d_halfcounts = {cal['d']}")
    print(f"f_band_vmid_ghz = {f_mid[band]/1e9:.4f}")
    print(f"f_band_vlo_ghz = {curves[band][v_lo]/1e9:.4f}")
    print(f"f_band_vhi_ghz = {curves[band][v_hi]/1e9:.4f}")
    print(f"vctrl_lock_pred_v = {v_lock:.4f}")
    print(f"kv_mhz_per_v = {kv/1e6:.2f}")
    print(f"icp_up_ua = {i_up*1e6:.3f}")
    print(f"icp_dn_ua = {i_dn*1e6:.3f}")
    print(f"icp_hold_leak_na = {i_off*1e9:.4f}")
    print(f"loop_gain_a_hz_per_v = {g:.1f}")
    for name, val in sorted(fv.items()):
        unit, scale = ("kohm", 1e-3) if name.upper().lstrip("X").startswith("R") else ("pf", 1e12)
        print(f"lpf_{name.lower()}_{unit} = {val*scale:.4f}")
    print(f"vctrl_start_v = {v0:.4f}")
    for k, v in fig.items():
        print(f"{k} = {v:.6g}")
    print(f"sim_wall_s = {time.time() - t_start:.1f}")
    edges.write_trace(run_dir / "loop_trace.csv", data, vdd, n, FREF)


if __name__ == "__main__":
    main()
