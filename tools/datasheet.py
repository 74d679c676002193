#!/usr/bin/env python3
"""Write doc/datasheet.md and its plots from a sign-off run: datasheet.py SIGNOFF_DIR "RUN"."""
import csv
import hashlib
import importlib.util
import json
import os
import re
import shutil
import subprocess
import sys
import tempfile
import tomllib
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE / "benches"))
sys.path.insert(0, str(HERE / "tools"))

# the README table's source labels (tools/results-table.py)
_spec = importlib.util.spec_from_file_location("results_table", HERE / "tools" / "results-table.py")
results_table = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(results_table)

MDIVS = (9, 10, 11)
FREF = 50e6
# the drawn cells' own configurations (signoff/NAME.toml) and what each draws
DRAWN = {"vco": "vco", "divider": "divider cells (div2, div23)"}

# jitter budget, ps rms: the architecture, Budgets (first cut)
JITTER_BUDGET = [("ring", 6.0, ("ring",)),
                 ("V to I", 4.0, ("vtoi",)),
                 ("pump, pfd and refbuf", 4.0, ("pump", "refbuf")),
                 ("filter R", 2.0, ("filter_r2", "filter_r3")),
                 ("divider", 1.5, ("divider",)),
                 ("buffer", 1.0, ())]
JITTER_BUDGET_TOTAL = 8.9

# block area estimate
MOS_SD = 0.6        # contacted source or drain strip, um
MOS_END = 0.3       # diffusion end and spacing, um
MOS_OVERHEAD = 2.0  # wells, taps and local routing

# analog top pins (top/pll.spice), checked against its .subckt line
PINS = {
    "ref_in": ("in", "50 MHz reference, 50 ohm source, 200 ps edges"),
    "clk_out": ("out", "0.9 to 1.1 GHz clock to the converter, 150 fF"),
    "en": ("in", "bias, vtoi, ring on; low parks clkbuf"),
    "band3 band2 band1 band0": ("in", "ring band (0 fastest, 15 slowest)"),
    "code5 code4 code3 code2 code1 code0": ("in", "pump current code"),
    "hold": ("in", "pump held (standby, calibration, loss)"),
    "force forceb": ("in", "filter forced to vforce"),
    "sel1 sel0": ("in", "vforce: 0 vlo 0.30 VDD, 1 vmid 0.50 VDD, 2 vhi 0.70 VDD, 3 (never driven) vmid"),
    "p2 p1 p0": ("in", "M = 8 + 4 p2 + 2 p1 + p0; N = 2 M"),
    "div_rst pfd_rst": ("in", "divider and pfd reset"),
    "arm clr": ("in", "lock flag to the pfd's late guard; late cleared"),
    "ref": ("out", "buffered reference, to the logic"),
    "fdiv": ("out", "divided clock"),
    "fcnt": ("out", "counting clock, ck / 8"),
    "win late": ("out", "lock window; late edge (guard)"),
    "vctrl": ("out", "control voltage (observed)"),
    "VDD VSS": ("supply", "1.8 V (1.71 to 1.89 V) and ground"),
}
# logic pins of the IP (the logic, Pins)
LOGIC_PINS = [("enable", "in", "enable; low resets both domains and clears the codes"),
              ("standby", "in", "standby: analog off, band and code kept"),
              ("rst_n", "in", "register block power-on reset"),
              ("reg_we, reg_addr[1:0], reg_wdata[15:0]", "in", "register write port"),
              ("reg_rdata[15:0]", "out", "register read data, registered one cycle"),
              ("lock", "out", "lock flag"),
              ("ref_lost", "out", "reference loss confirmed")]


def die(msg):
    sys.exit(f"datasheet: {msg}")


def found(pattern, text, what, flags=re.M):
    """The pattern's match in text, or exit naming what is missing."""
    m = re.search(pattern, text, flags)
    if not m:
        die(f"no {what}")
    return m


def need(path, what=""):
    path = Path(path)
    if not path.exists():
        die(f"missing {path}{' (' + what + ')' if what else ''}")
    return path


def read_kv(text):
    """key = number lines, last value of each key."""
    out = {}
    for m in re.finditer(r"^([A-Za-z_][\w]*)\s*=\s*([-+0-9.eE]+)\s*$", text, re.M):
        out[m.group(1)] = float(m.group(2))
    return out


def model_log(path):
    """A model bench log: (global figures, figures per M, the text)."""
    text = need(path, "model bench log").read_text()
    glob, per = {}, {}
    cur = glob
    for line in text.splitlines():
        m = re.match(r"# M = (\d+), N = ", line)
        if m:
            cur = per.setdefault(int(m.group(1)), {})
            continue
        m = re.match(r"([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if m:
            key = re.sub(r"_m(9|10|11)$", "", m.group(1))
            (glob if key.startswith("wall_") or key == "sim_wall_s" else cur)[key] = float(m.group(2))
    return glob, per, text


def where_of(spec, corner):
    """A row's place in values.csv at one corner: the corner, then its `at` settings but mdiv (one value each)."""
    at = [(k, v[0] if isinstance(v, list) else v) for k, v in spec.get("at", {}).items() if k != "mdiv"]
    return " ".join([corner] + [f"{k}={v}" for k, v in at])


def folder_of(where):
    """A run's folder under spec/BENCH for a place in values.csv."""
    return where.replace(" ", "_").replace("=", "_")


def fmt(v, d=4):
    return f"{v:.{d}g}"


def limit_text(spec):
    return " and ".join(f"{'at least' if k == 'min' else 'at most'} {spec[k]:g}" for k in ("min", "max") if k in spec)


def margin(spec, v):
    ms = []
    if "min" in spec:
        ms.append(v - spec["min"])
    if "max" in spec:
        ms.append(spec["max"] - v)
    return min(ms)


def trio(per, key, d=2):
    return ", ".join(f"{per[m][key]:.{d}f}" for m in MDIVS)


def short_reason(text, cap=160):
    """A pending reason without its parentheses, cut at a clause near cap characters."""
    prev = None
    while prev != text:
        prev, text = text, re.sub(r"\s*\([^()]*\)", "", text)
    out = ""
    for clause in re.split(r"(?<=[;.]) ", text):
        out = (out + " " + clause).strip()
        if len(out) >= cap:
            break
    return out.rstrip(";.") + "."


def main():
    if len(sys.argv) != 3:
        die('usage: tools/datasheet.py SIGNOFF_DIR "RUN"')
    sd, run = Path(sys.argv[1]).resolve(), sys.argv[2]
    spec_dir = need(sd / "pll" / "spec", "the PLL's spec check")
    ckout = sd.parent.parent
    # the flow bench builds in its own run folder (benches/flow.sh: $SIGNOFF_DIR/flow)
    flow_dir = need(spec_dir / "flow" / "tt" / "flow", "the flow bench's build")
    limits = tomllib.loads(need(ckout / "signoff" / "pll.limits.toml").read_text())
    proj = tomllib.loads(need(ckout / "signoff" / "pll.toml").read_text())
    drawn_limits = {name: tomllib.loads(need(ckout / "signoff" / f"{name}.limits.toml").read_text())
                    for name in DRAWN}
    corners = [c["name"] for c in limits["corner"]]
    cinfo = {c["name"]: c for c in limits["corner"]}
    specs = [dict(s) for s in limits["spec"]] + [dict(s, project=True) for s in proj.get("spec", [])]
    drawn = sorted(c["name"] for c in proj.get("cell", []) if c.get("layout"))
    if drawn != ["div2", "div23", "vco"]:
        die(f"drawn blocks {drawn}: the source labels below assume the vco, div2 and div23")
    pending = {}
    for line in need(ckout / "signoff" / "pending").read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            key, _, reason = line.partition(" ")
            pending[key] = reason.strip()

    csv_rows = list(csv.DictReader(need(spec_dir / "values.csv").open()))
    vals = {}
    for r in csv_rows:
        vals.setdefault((r["row"], r["where"]), []).append(float(r["value"]))

    # bench logs
    logs = {}

    def bench_log(bench, where):
        """The model or gain bench's log at one place (the corner, then a row's `at` settings): model_log's."""
        if (bench, where) not in logs:
            logs[bench, where] = model_log(spec_dir / bench / folder_of(where) / "command.log")
        return logs[bench, where]

    models = {c: bench_log("model", c) for c in corners}
    # the gain bench's places: the five corners and each point a gain row's `at` names
    gain_at = list(dict.fromkeys(where_of(s, c) for s in specs if s["figure"].startswith("gain.")
                                 for c in s.get("corners", corners)))
    gains = {where: bench_log("gain", where) for where in gain_at}
    loops, forms = {}, {}
    for c in corners:
        for m in MDIVS:
            p = need(spec_dir / "loop" / f"{c}_mdiv_{m}" / "command.log", "loop bench log")
            loops[c, m] = p.read_text()
            kv = read_kv(loops[c, m])
            if "loop_form_whole" not in kv:
                die(f"{p}: no loop_form_whole line")
            forms[c, m] = "whole" if kv["loop_form_whole"] == 1 else "two"
    oscs = {c: need(spec_dir / "osc" / c / "run.log", "osc bench log").read_text() for c in corners}
    # the standby bench at the corners and at each point a standby row's `at` names
    stby_at = list(dict.fromkeys([*corners, *(where_of(s_, c) for s_ in specs if s_["figure"].startswith("standby.")
                                              for c in s_.get("corners", corners))]))
    standby = {c: read_kv(need(spec_dir / "standby" / folder_of(c) / "run.log", "standby bench log").read_text())
               for c in stby_at}
    # the standby bench's post script: the logic's standby current on the kit's transistors, its leakage and
    # clocked parts, and the whole PLL's (shared design review, K3 and Q2)
    for c in stby_at:
        post = read_kv(need(spec_dir / "standby" / folder_of(c) / "post.log", "standby bench post log").read_text())
        for key in ("logic_leak_ua", "logic_clocked_ua", "logic_standby_ua", "standby_ua"):
            if key not in post:
                die(f"standby post log at {c}: no {key}")
        standby[c].update(post)
    flow_log = need(spec_dir / "flow" / "tt" / "command.log", "flow bench log").read_text()
    logic_mw = read_kv(flow_log).get("logic_locked_mw")
    if logic_mw is None:
        die("flow bench log: no logic_locked_mw")

    T = results_table.transistor_label(drawn)
    SRC = results_table.sources(T)

    def loop_source(fig, c, m):
        return results_table.loop_source(forms[c, m], fig, T)

    def last_line(text):
        lines = [x for x in text.strip().splitlines() if x.strip()]
        return lines[-1][:80] if lines else "empty log"

    # ---------------------------------------------------------------- every row
    parts = {}
    L = []

    def w(x):
        L.append(x)

    def start(name):
        nonlocal L
        L = parts.setdefault(name, [])
    counts = {"met": 0, "missed": 0, "none": 0}
    row_lines = []

    def judge(spec, values):
        mg = min(margin(spec, v) for v in values)
        res = "met" if mg >= 0 else "missed"
        if res == "missed" and f"pll:spec:{spec['name']}" in pending:
            res = "missed (pending)"
        if spec.get("stretch"):
            res += " (stretch)"
        counts["met" if mg >= 0 else "missed"] += 1
        return mg, res

    def line(spec, c, mtxt, figtxt, values, src):
        if not values:
            counts["none"] += 1
            row_lines.append(f"| {spec['name']} | {c} | {mtxt} | no figure: {figtxt} | {spec.get('unit', '')} | "
                             f"{limit_text(spec)} | | missed | {src} |")
            return
        mg, res = judge(spec, values)
        row_lines.append(f"| {spec['name']} | {c} | {mtxt} | {figtxt} | {spec.get('unit', '')} | {limit_text(spec)} | "
                         f"{fmt(mg, 3)} | {res} | {src} |")

    benches = {b_["name"] for b_ in proj.get("bench", [])}
    for spec in specs:
        bench, key = spec["figure"].split(".", 1)
        rc = spec.get("corners", corners)
        src = SRC.get(bench, "?") + (" (project row)" if spec.get("project") else "")
        for c in rc:
            if bench not in benches:
                # a row whose bench is not built yet: on signoff/pending, never a figure
                key_ = f"pll:spec:{spec['name']}"
                if key_ not in pending:
                    die(f"row {spec['name']}: no bench {bench} in signoff/pll.toml and no line {key_} on signoff/pending")
                line(spec, where_of(spec, c), "", f"not built yet (signoff/pending: {pending[key_][:60]})", [], src)
                continue
            if bench in ("model", "gain"):
                where = where_of(spec, c)
                _, per, text = bench_log(bench, where)
                got = [per.get(m, {}).get(key) for m in MDIVS]
                if any(g is None for g in got):
                    why = re.search(rf"^# jitter M = \d+: (not measured[^\n]*)", text, re.M)
                    if not why:
                        die(f"{bench} log at {where}: no {key} for every M, and no reason printed")
                    line(spec, where, "9, 10, 11", why.group(1), [], src)
                    continue
                csvv = vals.get((spec["name"], where))
                if csvv is None or set(csvv) != set(got):
                    die(f"{spec['name']} at {where}: values.csv {csvv} differs from the {bench} log {got}")
                line(spec, where, "9, 10, 11", ", ".join(fmt(g) for g in got), got, src)
            elif bench == "loop":
                at = spec.get("at", {}).get("mdiv", MDIVS)
                for m in (at if isinstance(at, list) else [at]):
                    v = vals.get((spec["name"], f"{c} mdiv={m}"))
                    s = loop_source(key, c, m)
                    if v is None:
                        line(spec, c, str(m), f"the run gave none ({last_line(loops[c, m])})", [], s)
                    else:
                        line(spec, c, str(m), fmt(v[0]), v, s)
            elif bench == "duty":
                where = where_of(spec, c)
                v = [x for (n, w_), xs in vals.items() if n == spec["name"] and w_.startswith(f"{where} sample")
                     for x in xs]
                if not v:
                    log = spec_dir / "duty" / f"{folder_of(where)}_sample_1" / "run.log"
                    line(spec, where, "9, 11", f"none ({last_line(need(log).read_text())})", [], src)
                else:
                    line(spec, where, "9, 11", f"{fmt(min(v))} to {fmt(max(v))} ({len(v)} values: 30 samples x 2)",
                         v, src)
            else:
                where = where_of(spec, c)
                v = vals.get((spec["name"], where))
                if v is None:
                    log = spec_dir / bench / folder_of(where) / ("run.log" if bench in ("osc", "standby") else "command.log")
                    line(spec, where, "", f"none ({last_line(need(log).read_text())})", [], src)
                else:
                    line(spec, where, "", ", ".join(fmt(x) for x in v), v, src)

    # the drawn cells' own sign-offs (the ring; the divider's two cells)
    drawn_lines = {}
    for name, what in DRAWN.items():
        vals_d = {}
        for r in csv.DictReader(need(sd / name / "spec" / "values.csv").open()):
            vals_d.setdefault((r["row"], r["where"]), []).append(float(r["value"]))
        lines_d = []
        corners_d = [c["name"] for c in drawn_limits[name]["corner"]]
        for spec in drawn_limits[name]["spec"]:
            for c in spec.get("corners", corners_d):
                v = vals_d.get((spec["name"], c))
                if v is None:
                    die(f"{name} sign-off: no {spec['name']} at {c} in {name}/spec/values.csv")
                mg = min(margin(spec, x) for x in v)
                lines_d.append(f"| {spec['name']} | {c} | {fmt(v[0])} | {spec.get('unit', '')} | {limit_text(spec)} | "
                               f"{fmt(mg, 3)} | {'met' if mg >= 0 else 'missed'} | extracted layout ({what} alone) |")
        drawn_lines[name] = lines_d
    pll_rep = json.loads(need(sd / "pll" / "report.json").read_text())
    vco_rep = json.loads(need(sd / "vco" / "report.json").read_text())
    div_rep = json.loads(need(sd / "divider" / "report.json").read_text())

    # ---------------------------------------------------------------- header
    start("head")
    w("# misty-lock datasheet")
    w("")
    w(f"Generated by `tools/datasheet.py` from {run} (its sign-off folder: PLL verdict {pll_rep['verdict']}, "
      f"the drawn vco's own sign-off {vco_rep['verdict']}, the drawn divider's {div_rep['verdict']}). Do not edit by hand: run "
      "`python3 tools/datasheet.py build/signoff \"RUN\"` on the run's checkout.")
    w("")
    w("misty-lock is a 0.9 to 1.1 GHz integer-N charge-pump PLL on SKY130 at 1.8 V: 50 MHz reference, "
      "N = 2 M (M = 9, 10, 11), a banded three-stage ring (the drawn cell vco), a third-order passive filter, "
      "and logic that calibrates band and pump gain and supervises lock.")
    w("")

    # ---------------------------------------------------------------- summary at typical
    _, ptt, _ = models["tt"]
    ktt = {c: read_kv(oscs[c]) for c in corners}
    w("## Summary at typical (tt, 1.8 V, 27 C)")
    w("")
    w("| figure | value | limit |")
    w("|---|---|---|")
    w(f"| output range (extracted ring, all bands) | {ktt['tt']['fmin_ghz']:.3f} to {ktt['tt']['fmax_ghz']:.3f} GHz "
      "| covers 0.9 to 1.1 GHz |")
    gtt = gains["tt"][1]
    w(f"| loop bandwidth, M = 9 to 11 | {min(gtt[m]['bw_mhz'] for m in MDIVS):.2f} to "
      f"{max(gtt[m]['bw_mhz'] for m in MDIVS):.2f} MHz | 1.5 to 3.5 MHz |")
    w(f"| cold start, worst M | {max(ptt[m]['cold_start_us'] for m in MDIVS):.2f} us | 15 us |")
    w(f"| relock after 20 us loss, worst M | {max(ptt[m]['relock_us'] for m in MDIVS):.2f} us | 3 us |")
    w(f"| integrated jitter 10 kHz to 25 MHz (estimate), worst M | "
      f"{max(ptt[m]['jitter_ps'] for m in MDIVS):.2f} ps | 12 ps (10 stretch) |")
    sp = [vals[("ref_spur", f"tt mdiv={m}")][0] for m in MDIVS]
    w(f"| reference spur, worst M | {max(sp):.1f} dBc | -32 dBc (-35 stretch) |")
    p_loop = vals[('power', 'tt mdiv=10')][0]
    w(f"| power, M = 10, buffer and 150 fF included | {p_loop + logic_mw:.2f} mW: {p_loop:.2f} transistor loop, "
      f"{logic_mw:.2f} logic | 14 mW |")
    w(f"| standby current, logic included | {standby['tt']['standby_ua']:.2f} uA | 10 uA (project row) |")
    w("")

    # ---------------------------------------------------------------- rows
    start("rows")
    w("## Every row")
    w("")
    w(f"Each row of the locked limits and the project's own rows, at each of its corners and M: {counts['met']} "
      f"lines met, {counts['missed']} missed, {counts['none']} with no figure. Margin is the distance to the "
      "limit in the row's unit (negative: missed), the worst over the line's values. Model rows give M = 9, 10, "
      "11 in that order; duty gives the range of its 30 mismatch samples at 0.9 and 1.1 GHz.")
    w("")
    corner_txt = "; ".join(f"{c}: {cinfo[c]['process']}, {cinfo[c]['vdd']} V, {cinfo[c]['temp']} C"
                           + (f", R and C {cinfo[c]['res']}" if 'res' in cinfo[c] else "") for c in corners)
    w(f"Corners: {corner_txt}. The kit's letters name the NMOS second: its sf is the fast NMOS and slow PMOS, "
      "its fs the slow NMOS and fast PMOS.")
    def off_corner(s_, c):
        """A row's `at` moves it off the corner's own temperature or supply."""
        at = {k: (v[0] if isinstance(v, list) else v) for k, v in s_.get("at", {}).items() if k != "mdiv"}
        return any(float(v) != float(cinfo[c].get(k, float("nan"))) for k, v in at.items())
    points = sorted({where_of(s_, c) for s_ in specs for c in s_.get("corners", corners) if off_corner(s_, c)})
    if points:
        w(f"Points off the corners, through a row's `at` (the corner's process, R and C): {'; '.join(points)}.")
    w("")
    w("Sources: `model` is the phase-domain model fitted at the corner from transistor block benches; "
      f"`{T}` is a transistor simulation of the schematics as drawn, with the drawn vco, div2 and div23 as "
      "their capacitance-only extraction. The loop rows name their run, as its log says: `whole transistor run` is the whole "
      "transistor deck; at the other points two runs, a `settling run` (pfd, cp, lpf, "
      "vtoi, bias and refbuf on transistors, the ring and divider one fitted phase twin) and a `ten-cycle "
      "transistor run` of the whole transistor deck started in lock (the spur). `RTL` is the logic bench; the flow rows "
      "are the routed logic.")
    w("")
    w("| row | corner | M | figure | unit | limit | margin | | source |")
    w("|---|---|---|---|---|---|---|---|---|")
    L.extend(row_lines)
    w("")
    for name, rep in (("vco", vco_rep), ("divider", div_rep)):
        w(f"The own sign-off of the drawn {DRAWN[name]} (DRC, LVS, capacitance extraction, and its rows on the "
          "extracted cells):")
        w("")
        w("| row | corner | figure | unit | limit | margin | | source |")
        w("|---|---|---|---|---|---|---|---|")
        L.extend(drawn_lines[name])
        w("")
        for chk in ("drc", "lvs", "pex"):
            items = rep["checks"].get(chk, {}).get("items", [])
            if not items:
                die(f"{name} report: no {chk} items")
            for it in items:
                w(f"- {name} {chk.upper()}: {it['status']}, {it['text']}.")
        w("")
    w("### Pending")
    w("")
    w("What the run left open (`signoff/pending` of the run's checkout), each with its reason, shortened:")
    w("")
    w("| item | reason |")
    w("|---|---|")
    for k, r in pending.items():
        w(f"| {k} | {short_reason(r)} |")
    w("")

    # ---------------------------------------------------------------- performance
    start("perf")
    w("## Performance at typical and over the corners")
    w("")
    w("### Output range and bands (osc bench, extracted vco, 16 bands, control 0.5 V to VDD - 0.5 V)")
    w("")
    w("| corner | lowest GHz | highest GHz | worst band overlap % | largest band step % | Kv/f min /V | "
      "Kv/f max /V |")
    w("|---|---|---|---|---|---|---|")
    for c in corners:
        k = ktt[c]
        for key in ("fmin_ghz", "fmax_ghz", "overlap_pct", "step_max_pct", "kv_over_f_min_per_v",
                    "kv_over_f_max_per_v"):
            if key not in k:
                die(f"osc log at {c}: no {key}")
        w(f"| {c} | {k['fmin_ghz']:.3f} | {k['fmax_ghz']:.3f} | {k['overlap_pct']:.1f} | {k['step_max_pct']:.1f} | "
          f"{k['kv_over_f_min_per_v']:.3f} | {k['kv_over_f_max_per_v']:.3f} |")
    w("")
    fb = {}
    for m in re.finditer(r"^f_b(\d+)_v(\d+)_ghz\s*=\s*(\S+)", oscs["tt"], re.M):
        fb[int(m.group(1)), int(m.group(2))] = float(m.group(3))
    # each point's control voltage, from the bench's vctrl_v<k>_v lines
    vk = [float(v) for _, v in sorted((int(k), v) for k, v in
                                      re.findall(r"^vctrl_v(\d+)_v\s*=\s*(\S+)", oscs["tt"], re.M))]
    if len(vk) < 3 or len(fb) != 16 * len(vk):
        die(f"osc log at tt: {len(fb)} tuning points at {len(vk)} control voltages, 16 for each expected")
    # the middle point and its neighbours
    km = min(range(1, len(vk) - 1), key=lambda k: abs(vk[k] - (vk[0] + vk[-1]) / 2))
    w(f"Tuning at tt, by band (GHz at the control voltage; Kv over {vk[km - 1]:.2f} to {vk[km + 1]:.2f} V):")
    w("")
    w(f"| band | {vk[0]:.2g} V | {vk[km]:.2g} V | {vk[-1]:.2g} V | Kv MHz/V |")
    w("|---|---|---|---|---|")
    for b in range(16):
        kv = (fb[b, km + 1] - fb[b, km - 1]) / (vk[km + 1] - vk[km - 1]) * 1e3
        w(f"| {b} | {fb[b, 0]:.3f} | {fb[b, km]:.3f} | {fb[b, len(vk) - 1]:.3f} | {kv:.0f} |")
    w("")
    w("Operating points after calibration at tt (model bench: the logic's band search and gain trim on the "
      "extracted ring):")
    w("")
    w("| M | f GHz | band | pump code | lock vctrl V | Kv MHz/V | pump up / down uA |")
    w("|---|---|---|---|---|---|---|")
    for m in MDIVS:
        p = ptt[m]
        w(f"| {m} | {2 * m * FREF / 1e9:.1f} | {p['band']:.0f} | {p['code']:.0f} | {p['vctrl_lock_v']:.3f} | "
          f"{p['kv_mhz_per_v']:.0f} | {p['icp_up_ua']:.1f} / {p['icp_dn_ua']:.1f} |")
    w("")
    w("![Tuning curves, extracted vco, tt](img/tuning_tt.png)")
    w("")

    w("### Loop bandwidth and peaking (model, after pump trim)")
    w("")
    w("From the gain bench (the model's frequency domain alone) at each corner and at each point that its rows name. "
      "The loop's gain is the pfd and pump's small-signal gain, the slope of their charge per comparison within "
      "+-50 ps of zero phase error at each M's code and lock point; the last column is that gain over the pump's "
      "DC current there, the current that the trim sets.")
    w("")
    w("| corner | bandwidth MHz (M = 9, 10, 11) | peaking dB | least phase margin deg | "
      "bandwidth at trim x0.8 / x1.25, MHz | pump mismatch % | small-signal gain / DC current |")
    w("|---|---|---|---|---|---|---|")
    for where in gain_at:
        per = gains[where][1]
        w(f"| {where} | {trio(per, 'bw_mhz')} | {trio(per, 'peaking_db')} | {min(per[m]['pm_deg'] for m in MDIVS):.1f} | "
          f"{min(per[m]['bw_mhz_trim_lo'] for m in MDIVS):.2f} / {max(per[m]['bw_mhz_trim_hi'] for m in MDIVS):.2f} | "
          f"{trio(per, 'cp_mismatch_pct', 3)} | {trio(per, 'pfdcp_gain_over_icp')} |")
    w("")
    xw = {(c, m): read_kv(loops[c, m]) for c in corners for m in MDIVS if forms[c, m] == "whole"}
    w("On the whole transistor loop (the loop bench's whole run, going on in lock with the reference's phase "
      "carrying three 10 ps tones; the linear loop above with its gain scaled to fit |H|):")
    w("")
    w("| corner, M | abs(H) at 2.5 / 3.5 / 5 MHz, dB | fitted gain / small-signal gain | bandwidth MHz | peaking dB |")
    w("|---|---|---|---|---|")
    for (c, m), k in xw.items():
        if "xfer_bw_mhz" not in k:
            w(f"| {c}, {m} | no figure ({last_line(loops[c, m])}) | | | |")
            continue
        w(f"| {c}, {m} | {k['xfer_h_db_2p5mhz']:.2f} / {k['xfer_h_db_3p5mhz']:.2f} / {k['xfer_h_db_5mhz']:.2f} | "
          f"{k['xfer_gain_over_ss']:.3f} | {k['xfer_bw_mhz']:.2f} | {k['xfer_peaking_db']:.2f} |")
    w("")

    w("### Cold start and relock (model)")
    w("")
    w("| corner | cold start us (M = 9, 10, 11) | relock us | warm start us (stretch: 3) |")
    w("|---|---|---|---|")
    for c in corners:
        per = models[c][1]
        w(f"| {c} | {trio(per, 'cold_start_us')} | {trio(per, 'relock_us')} | {trio(per, 'warm_start_us')} |")
    w("")
    w("Start-up from enable: START (filter forced to vmid) -> band search (vctrl forced to vmid, counting "
      "windows from band 0) -> gain trim (counts at vlo and vhi give the pump code) -> CLOSE -> ACQ (loop "
      "closed) -> LOCK (lock flag after 64 ref cycles in the window). Timing at tt (ref cycles of 20 ns; the "
      "model's twin of the logic):")
    w("")
    w("| M | start | band search | gain trim | close | loop closed at | settled after | lock flag after | "
      "cold start |")
    w("|---|---|---|---|---|---|---|---|---|")
    ttext = models["tt"][2]
    for m in MDIVS:
        a = found(rf"^# twin cycles M = {m}: start (\d+), search (\d+), trim (\d+), close (\d+)", ttext,
                  f"twin cycles line for M = {m} in the model log at tt")
        b = found(rf"^# cold start M = {m}: closed at ([\d.]+) us; from there settled ([\d.]+) us, "
                  rf"lock flag ([\d.]+) us", ttext, f"cold start line for M = {m} in the model log at tt")
        w(f"| {m} | {a.group(1)} | {a.group(2)} | {a.group(3)} | {a.group(4)} | {b.group(1)} us | {b.group(2)} us | "
          f"{b.group(3)} us | {ptt[m]['cold_start_us']:.2f} us |")
    w("")

    # the cosim bench: the RTL on the transistor cells at tt
    ck = read_kv(need(spec_dir / "cosim" / "tt" / "command.log", "the cosim bench's log at tt").read_text())
    for k in ("pin_checks", "pin_errors", "cold_start_us", "cold_flag_us", "cold_settled_us", "model_cold_start_us",
              "force_level_error_mv", "cold_band", "cold_code", "rule_band", "rule_code"):
        if k not in ck:
            die(f"cosim bench log at tt: no {k}")
    w("The same cold start with the RTL itself (cosim bench at tt, M = 11: the RTL in d_cosim, each pin through a "
      "kit buffer, refbuf, pfd, cp, lpf, bias and vtoi on transistors, the ring, clkbuf and dividers a twin "
      "fitted at the corner over all 16 bands):")
    w("")
    w("| figure | RTL on the cells | model |")
    w("|---|---|---|")
    w(f"| cold start, enable to settled and flagged | {ck['cold_start_us']:.2f} us (flag {ck['cold_flag_us']:.2f}, "
      f"settled {ck['cold_settled_us']:.2f}) | {ck['model_cold_start_us']:.2f} us |")
    w(f"| band and code chosen | {ck['cold_band']:.0f}, {ck['cold_code']:.0f} | {ck['rule_band']:.0f}, "
      f"{ck['rule_code']:.0f} (the rule on the same measured ring) |")
    w(f"| vctrl against the forced level at each counting window's start, worst | {ck['force_level_error_mv']:.2f} mV | |")
    w(f"| pin check: checks, errors | {ck['pin_checks']:.0f}, {ck['pin_errors']:.0f} | |")
    w("")

    w("### Jitter and phase noise by source (model: estimates from .noise and the impulse sensitivity function)")
    w("")
    w("Integrated jitter 10 kHz to 25 MHz, ps rms, at the lock point of each M. These are estimates: each "
      "block's noise from .noise at its operating point, the ring's through its impulse sensitivity function "
      "(charge kicks in one transient), shaped by the fitted loop; not a transient noise run.")
    w("")
    srcs = ("ring", "vtoi", "filter_r2", "filter_r3", "pump", "refbuf", "divider")
    jc = [c for c in corners if all(f"jitter_ps" in models[c][1][m] for m in MDIVS)]
    if not jc:
        die("no corner with jitter by source in the model logs")
    w("| source | " + " | ".join(f"{c} M = 9, 10, 11" for c in jc) + " |")
    w("|---|" + "---|" * len(jc))
    for s in srcs + ("",):
        key = f"jitter_{s}_ps" if s else "jitter_ps"
        w(f"| {s or 'total (rss)'} | " + " | ".join(trio(models[c][1], key, 3) for c in jc) + " |")
    w("")

    # jitter budget
    w("### Jitter budget")
    w("")
    w("Each source's share at M = 9, 10, 11 against the budget of the architecture (Budgets, first cut). The model "
      "groups pump, pfd and refbuf as the pump's and the reference buffer's rss, and the filter's R2 and R3 as "
      "their rss; the divider is its fdiv edge noise measured once on the extracted cells (the ISF and .noise at the cycle's bias points, `make div-noise`); the output buffer is not in the model.")
    w("")
    w("| source | budget ps | " + " | ".join(f"{c} ps" for c in jc) + " | within budget |")
    w("|---|---|" + "---|" * len(jc) + "---|")
    for name, bud, keys in JITTER_BUDGET:
        if not keys:
            w(f"| {name} | {bud} | " + " | ".join("not modelled" for _ in jc) + " | not measured |")
            continue
        cells, ok = [], True
        for c in jc:
            per = models[c][1]
            xs = [float(np.sqrt(sum(per[m][f"jitter_{k}_ps"] ** 2 for k in keys))) for m in MDIVS]
            ok &= max(xs) <= bud
            cells.append(", ".join(f"{x:.2f}" for x in xs))
        w(f"| {name} | {bud} | " + " | ".join(cells) + f" | {'yes' if ok else 'NO'} |")
    tot = [max(models[c][1][m]["jitter_ps"] for m in MDIVS) for c in jc]
    w(f"| total (rss) | {JITTER_BUDGET_TOTAL} | " + " | ".join(trio(models[c][1], "jitter_ps") for c in jc)
      + f" | {'yes' if max(tot) <= JITTER_BUDGET_TOTAL else 'NO'} (limit 12, stretch 10) |")
    w("")
    pn_runs = {}
    for c in jc:
        pn_runs[c] = replay_noise(spec_dir, sd, c, 10, models[c], cinfo[c]["vdd"], run)
    for c in jc:
        w(f"![Phase noise by source, {c}, M = 10](img/jitter_{c}.png)")
    w("")
    w("The phase noise plots are the model's output spectra recomputed from the run's own .noise and ISF "
      "outputs (the model bench's files at M = 10); the recomputed jitter matches the printed figures "
      f"({'; '.join(pn_runs[c] for c in jc)}).")
    w("")

    w("### Reference spur (transistor loop)")
    w("")
    w("| corner | M = 9 dBc | M = 10 dBc | M = 11 dBc |")
    w("|---|---|---|---|")
    for c in corners:
        cells = []
        for m in MDIVS:
            v = vals.get(("ref_spur", f"{c} mdiv={m}"))
            cells.append(f"{v[0]:.1f} ({'whole run' if forms[c, m] == 'whole' else 'ten cycles'})" if v else
                         f"no figure ({last_line(loops[c, m])})")
        w(f"| {c} | " + " | ".join(cells) + " |")
    w("")

    w("### Lock (transistor loop)")
    w("")
    w("![Lock transient, tt, M = 10](img/lock_tt_m10.png)")
    w("")
    w("The whole transistor loop at tt, M = 10, from the loop bench's trace of this run: frequency of each "
      "divided cycle, phase error against the reference (symmetric log scales, linear within +-100 ppm and "
      "+-100 ps, the lock rows' limits, shaded), and vctrl. The run starts at the predicted lock point with "
      "the divider released; the lock window ends at 1.55 us, then a 200 ps reference phase step and, "
      "from 1.8 us, a reference frequency step of 0.2%.")
    w("")

    # power
    w("### Power (tt, 1.8 V)")
    w("")
    kl = read_kv(loops["tt", 10])
    band, vl = int(ptt[10]["band"]), ptt[10]["vctrl_lock_v"]
    pv = [ktt["tt"].get(f"p_b{band}_v{k}_mw") for k in range(len(vk))]
    pb = [ktt["tt"].get(f"p_vtoi_v{k}_mw") for k in range(len(vk))]
    if None in pv or None in pb:
        die("osc log at tt: no p_b<band>_v<k>_mw or p_vtoi_v<k>_mw lines")
    p_vco, p_vtoi = float(np.interp(vl, vk, pv)), float(np.interp(vl, vk, pb))
    ptot = kl["power_mw"]
    w("| block | mW | how |")
    w("|---|---|---|")
    w(f"| whole PLL, locked at 1.0 GHz, clkbuf into 150 fF | {ptot:.2f} | loop bench, whole transistor run, tt M = 10 |")
    w(f"| vco (ring and first buffer) | {p_vco:.2f} | osc bench, band {band} at the lock vctrl {vl:.3f} V (interpolated) |")
    w(f"| vtoi | {p_vtoi:.2f} | osc bench, same point |")
    w(f"| the rest: clkbuf, divider, cp, bias, pfd, refbuf | {ptot - p_vco - p_vtoi:.2f} | difference; not measured by block |")
    w(f"| logic, locked at M = 10 | {logic_mw:.2f} | flow bench: report_power on the routed logic at tt, ref 50 MHz "
      "and fcnt 125 MHz, inputs static; the calibration's fcnt counters and pll_cal's flops stopped by their "
      "clock gates, the reference toggle and the loss monitor switching, every other flop static (The logic, "
      "Power); project row logic_locked_power, at most 0.5 mW; the loop bench drives the logic's outputs from "
      "sources |")
    w(f"| whole PLL with the logic | {ptot + logic_mw:.2f} | sum of the two |")
    w("")
    w("### Standby")
    w("")
    w("The whole PLL with en low, codes kept, pump held, clk_out into 150 fF (standby bench): the analog "
      "blocks' current from the deck, the reference stopped and running; the logic's from its own synthesis on "
      "the kit's transistor cell netlists at the run's corner, temperature and supply (the bench's post): its "
      "leakage by an .op of each cell state that a gate-level run of standby entry leaves, its clocked part (the "
      "free-running flop, the clock gate and ref_clk's route, driven by refbuf) by a transient (The logic, "
      "Standby current on the transistors). The whole PLL is the larger of reference stopped and running:")
    w("")
    w("| corner | analog, reference stopped uA | analog, reference running uA | logic leakage uA "
      "| logic clocked uA | whole PLL uA | clk_out highest V |")
    w("|---|---|---|---|---|---|---|")
    for c in stby_at:
        s = standby[c]
        for key in ("standby_stopped_ua", "standby_running_ua", "clk_out_v"):
            if key not in s:
                die(f"standby log at {c}: no {key}")
        w(f"| {c} | {s['standby_stopped_ua']:.3f} | {s['standby_running_ua']:.2f} | {s['logic_leak_ua']:.3f} "
          f"| {s['logic_clocked_ua']:.2f} | {s['standby_ua']:.2f} | {s['clk_out_v']:.2g} |")
    w("")
    w("- Standby keeps band and pump code. With the codes valid, exit is warm: start, close and acquire, no "
      f"search or trim ({trio(ptt, 'warm_start_us')} us at tt, M = 9, 10, 11, model); otherwise a full "
      "calibration.")
    rl = found(r"^# relock M = 10: per return phase, the worst of its releases \(us\): ([\d. ]+)$", ttext,
               "relock per return phase line for M = 10 in the model log at tt")
    w(f"- Relock after a 20 us loss of reference, codes and vctrl held: {rl.group(1).strip().replace(' ', ', ')} us "
      f"for the eight return phases at tt, M = 10 (model); the held filter droops {ptt[10]['relock_droop_mv']:.2f} mV "
      "over the 20 us. The logic confirms a loss after 8 fcnt cycles without a reference edge, drops the lock "
      "flag, holds the pump, and realigns divider and pfd when edges return.")
    w("")

    # ---------------------------------------------------------------- area
    start("area")
    w("## Area")
    w("")
    vco_area = vco_rep["figures"].get("vco.area_um2")
    if vco_area is None:
        die("vco report: no figure vco.area_um2")
    m = found(r"cell area \(the flow's final report\): (\d+) um\^2 (\d+)% utilization", flow_log,
              "cell area line in the flow bench log")
    logic_area, util = float(m.group(1)), m.group(2)
    dd = need(flow_dir / "results" / "sky130hd" / "misty_logic" / "base" / "6_final.def").read_text()
    dm = found(r"DIEAREA \( (\d+) (\d+) \) \( (\d+) (\d+) \)", dd, "DIEAREA line in the flow's DEF")
    um = found(r"UNITS DISTANCE MICRONS (\d+)", dd, "UNITS line in the flow's DEF")
    s_ = float(um.group(1))
    die_w, die_h = (int(dm.group(3)) - int(dm.group(1))) / s_, (int(dm.group(4)) - int(dm.group(2))) / s_
    div_area = {}
    for cell in ("div2", "div23"):
        div_area[cell] = div_rep["figures"].get(f"{cell}.area_um2")
        if div_area[cell] is None:
            die(f"divider report: no figure {cell}.area_um2")
    divider_area = 3 * div_area["div2"] + 3 * div_area["div23"]
    est = block_areas(sd)
    v_est = est.pop("vco")
    w("| block | area um2 | method |")
    w("|---|---|---|")
    w(f"| vco (ring, band bank, first buffer) | {vco_area:.0f} | drawn: the vco sign-off's bounding box |")
    w(f"| divider (3 div2, 3 div23) | {divider_area:.0f} | drawn: 3 x {div_area['div2']:.0f} + 3 x "
      f"{div_area['div23']:.0f}, the divider sign-off's bounding boxes of div2 and div23 (the cells unplaced) |")
    total = vco_area + divider_area
    for name, (a, mos, mim, res) in sorted(est.items(), key=lambda x: -x[1][0]):
        w(f"| {name} | {a:.0f} | estimate: MOSFETs {mos:.0f}, MIM {mim:.0f}, resistors {res:.0f} |")
        total += a
    w(f"| logic | {logic_area:.0f} | flow: cell area ({util}% of a {die_w:.1f} x {die_h:.1f} um die) |")
    total += logic_area
    w(f"| total | {total:.0f} | logic by cell area, analog blocks unplaced |")
    w("")
    w(f"Estimate from devices (the run's netlists): each MOSFET m (W + {2 * MOS_END}) (L + {2 * MOS_SD}) um2 "
      f"(gate, contacted source and drain, ends) times {MOS_OVERHEAD} for wells, taps and routing; MIM w l m; "
      "res_high_po w l m. The same method on the drawn vco's "
      f"devices gives {v_est[0]:.0f} um2 against its drawn {vco_area:.0f} um2, so a drawn block may take up to "
      f"{vco_area / v_est[0]:.1f} times its estimate. The filter's MIM capacitors dominate.")
    w("")
    w("![The drawn vco](img/vco_layout.png)")
    w("")
    w("![The drawn div2](img/div2_layout.png) ![The drawn div23](img/div23_layout.png)")
    w("")

    # ---------------------------------------------------------------- pins, registers
    start("pins")
    w("## Pins")
    w("")
    top = need(HERE / "top" / "pll.spice").read_text()
    sm = found(r"^\.subckt\s+pll\s+(.*?)\n(?!\+)", top, ".subckt pll line in top/pll.spice", re.M | re.S)
    ports = sm.group(1).replace("\n+", " ").split()
    named = [p for k in PINS for p in k.split()]
    if sorted(ports) != sorted(named):
        die(f"top/pll.spice ports {sorted(set(ports) ^ set(named))} differ from the generator's pin table")
    w("The analog top (`pll`), whose logic inputs the logic drives:")
    w("")
    w("| pin | dir | function |")
    w("|---|---|---|")
    for k, (d, f) in PINS.items():
        w(f"| {k.replace(' ', ', ')} | {d} | {f} |")
    w("")
    w("The logic's own pins (the logic, Pins):")
    w("")
    w("| pin | dir | function |")
    w("|---|---|---|")
    for k, d, f in LOGIC_PINS:
        w(f"| {k} | {d} | {f} |")
    w("")
    w("## Registers")
    w("")
    lg = need(HERE / "doc" / "logic.md").read_text()
    rm = found(r"^## Registers[^\n]*\n(.*?)(?=^## )", lg, "Registers section in doc/logic.md", re.M | re.S)
    table = [x for x in rm.group(1).splitlines() if x.startswith("|")]
    if len(table) < 3:
        die("doc/logic.md, Registers: no table")
    w("In the ref domain, read data registered one cycle (the logic, Registers):")
    w("")
    L.extend(table)
    w("")

    # ---------------------------------------------------------------- drift
    start("drift")
    w("## Drift with temperature after calibration")
    w("")
    vn = need(HERE / "doc" / "notes" / "vco.md").read_text()
    dr = {}
    for key in ("drift_worst_mv", "drift_cases_outside_window", "drift_least_allowed_change_c"):
        hits = re.findall(rf"^{key} = (.*)$", vn, re.M)
        if not hits:
            die(f"doc/notes/vco.md: no {key} line")
        dr[key] = hits[-1]
    w("From the layout step's drift run (the oscillator notes, Drift, on the drawn ring's extraction: the osc "
      "bench at -40 and 125 C at each corner's process and supply); not part of this sign-off run:")
    w("")
    w("| figure | value |")
    w("|---|---|")
    w(f"| least temperature change after calibration that moves the lock point out of the window | "
      f"{dr['drift_least_allowed_change_c']} C |")
    w(f"| cases leaving the window over the full 165 C (of 30) | {dr['drift_cases_outside_window']} |")
    w(f"| worst lock point movement | {dr['drift_worst_mv']} mV |")
    w("")
    w("Beyond that change the logic's lock timeout recalibrates.")
    w("")

    # ---------------------------------------------------------------- plots
    make_plots(sd, ckout, pll_rep)
    out = HERE / "doc" / "datasheet.md"
    order = ("head", "perf", "pins", "area", "drift", "rows")
    out.write_text("\n".join(x for k in order for x in parts[k]) + "\n")
    print(f"datasheet: wrote {out} ({counts['met']} lines met, {counts['missed']} missed, "
          f"{counts['none']} with no figure)")


def block_areas(sd):
    """Estimated area of each block from the run's netlists: {block: (area, mos, mim, res)}."""
    per = {}
    for cell in ("refbuf", "pfd", "cp", "lpf", "vtoi", "bias", "clkbuf", "vco"):
        path = need(sd / "pll" / "netlists" / (f"{cell}.spice" if cell == "vco" else f"{cell}.schematic.spice"))
        mos = mim = res = 0.0
        n = 0
        for line in path.read_text().splitlines():
            if line.startswith("*"):
                continue
            dm = re.search(r"\bsky130_fd_pr__(\w+)", line)
            if not dm:
                continue
            p = dict(re.findall(r"\b(\w+)=([0-9.eE+-]+)", line))
            if "w" not in p or "l" not in p:
                die(f"{path.name}: device without w and l: {line[:60]}")
            w_, l_, m_ = float(p["w"]), float(p["l"]), float(p.get("m", p.get("mult", 1)))
            kind = dm.group(1)
            n += 1
            if "fet" in kind:
                mos += m_ * (w_ + 2 * MOS_END) * (l_ + 2 * MOS_SD) * MOS_OVERHEAD
            elif kind.startswith("cap_mim"):
                mim += m_ * w_ * l_
            elif kind.startswith("res_"):
                res += m_ * w_ * l_
            else:
                die(f"{path.name}: device kind {kind} has no area rule")
        if n == 0:
            die(f"{path.name}: no devices")
        per[cell] = (mos + mim + res, mos, mim, res)
    return per


def replay_noise(spec_dir, sd, corner, m, model, vdd, run):
    """The model's phase noise by source at one M, from the model bench's saved .noise and ISF outputs."""
    import noise as noise_bench
    import plot_jitter
    from model import noise
    glob, per, text = model
    p = per[m]
    n = 2 * m
    tm = found(r"^# model bench: corner \w+, VDD [\d.]+ V, T ([-\d.]+) C", text, f"header line in the model log at {corner}")
    src_root = need(spec_dir / "model" / corner / "model_bench", "the model bench's folder")
    srcmap = {}

    def replay(run_dir, name, deck, raw=False):
        src = srcmap[Path(run_dir)]
        for f in src.glob("*.txt"):
            shutil.copy(f, Path(run_dir) / f.name)
        return need(src / f"{name}.log").read_text()

    noise_bench.ngspice = replay
    netlist = need(sd / "pll" / "netlists" / "vco.spice").read_text()
    with tempfile.TemporaryDirectory() as tmp:
        dirs = {}
        for name in (f"ring_sources_{n}", f"pump_noise_{n}", f"isf_{n}", "refbuf"):
            dirs[name] = Path(tmp) / name
            dirs[name].mkdir()
            srcmap[dirs[name]] = need(src_root / name)
        try:
            rs = noise_bench.ring_sources(dirs[f"ring_sources_{n}"], "", vdd, p["vctrl_lock_v"])
            pn = noise_bench.pump_noise(dirs[f"pump_noise_{n}"], "", vdd, int(p["code"]), p["vctrl_lock_v"])
            ri = noise_bench.ring_isf(dirs[f"isf_{n}"], "", netlist, vdd, int(p["band"]), p["vctrl_lock_v"],
                                      n * FREF)
            rb = noise_bench.refbuf_jitter(dirs["refbuf"], "", vdd)
        except noise_bench.SimulationFailed as error:
            die(f"noise replay at {corner}, M = {m}: {error}")
    src = noise.block_sources(rs, pn, rb, ri, glob["pfdcp_reset_ps"] * 1e-12, FREF, noise.divider_noise(corner))
    loop = dict(icp=p["pfdcp_gain_ua"] * 1e-6, kv=p["kv_mhz_per_v"] * 1e6, n=n, fref=FREF,
                temp_c=float(tm.group(1)), r2=glob["lpf_xr2_kohm"] * 1e3, r3=glob["lpf_xr3_kohm"] * 1e3,
                c1=glob["lpf_xc1_pf"] * 1e-12, c2=glob["lpf_xc2_pf"] * 1e-12, c3=p["c3_pf"] * 1e-12)
    jit = noise.jitter_by_source(loop, src)
    worst = 0.0
    for k, v in jit.items():
        printed = p["jitter_ps" if k == "total" else f"jitter_{k}_ps"]
        worst = max(worst, abs(v - printed))
        if abs(v - printed) > max(0.02, 0.01 * printed):
            die(f"noise replay at {corner}, M = {m}: {k} {v:.3f} ps against the printed {printed:.3f}")
    psd = noise.phase_noise_by_source(loop, src)
    d = dict(f=list(psd["f"]), psd={k: list(v) for k, v in psd.items() if k != "f"}, jitter=jit,
             closed=dict(bw_hz=p["bw_mhz"] * 1e6), corner=corner, mdiv=m)
    plot_jitter.draw(d, HERE / "doc" / "img" / f"jitter_{corner}.png", f"{run}, model bench at {corner}, recomputed")
    return f"{corner}: within {worst:.3f} ps"


def make_plots(sd, ckout, pll_rep):
    """Lock, tuning and layout plots from the run."""
    if sd != (ckout / "build" / "signoff").resolve():
        die(f"{sd} is not <checkout>/build/signoff: tools/plots.py reads the runs under a checkout")
    r = subprocess.run([sys.executable, str(HERE / "tools" / "plots.py")], env=dict(os.environ, ROOT=str(ckout)),
                       capture_output=True, text=True)
    if r.returncode != 0:
        die(f"tools/plots.py failed: {r.stdout.strip()} {r.stderr.strip()[-300:]}")
    for cell, width, text in (("vco", 900, "1.2"), ("div2", 500, "0.5"), ("div23", 700, "0.5")):
        gds = need(ckout / "build" / "gds" / f"{cell}.gds", f"the drawn {cell}")
        want = pll_rep.get("inputs", {}).get(f"build/gds/{cell}.gds")
        if want != hashlib.sha256(gds.read_bytes()).hexdigest():
            die(f"{gds} is not the GDS the run read")
        r = subprocess.run([os.environ.get("PYTHON_EXE", sys.executable), str(HERE / "tools" / "plot_layout.py"),
                            str(gds), str(HERE / "doc" / "img" / f"{cell}_layout.png"), "--width", str(width),
                            "--text-size", text],
                           capture_output=True, text=True)
        if r.returncode != 0:
            die(f"tools/plot_layout.py failed: {r.stdout.strip()} {r.stderr.strip()[-300:]}")
    for name in ("lock_tt_m10", "tuning_tt", "vco_layout", "div2_layout", "div23_layout", "jitter_tt", "jitter_ss"):
        png = need(HERE / "doc" / "img" / f"{name}.png")
        if png.stat().st_size > 100_000:
            die(f"{png} is {png.stat().st_size} bytes, over 100 kB")


if __name__ == "__main__":
    main()
