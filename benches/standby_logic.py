#!/usr/bin/env python3
"""Standby bench, post: the logic's standby current on the kit's transistors (--netlist FILE: a given netlist)."""
import json
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd"
LIB = KIT / "lib" / "sky130_fd_sc_hd__tt_025C_1v80.lib"
NUM = r"[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?"
RAILS = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "0", "VNB": "0"}
# the logic bench's run block starts here; standby_entry.sv replaces it
MARK = "  // ---------------- run ----------------\n"
# ref_clk's route inside the logic: wire and coupling in the routed design's SPEF (The logic, Standby current
# on the transistors)
C_REF_WIRE = "1.39f"
# the pll's own load on ref (top/pll.spice's route), on both copies of refbuf
C_PLL_REF = "10f"


class Fail(Exception):
    pass


def run(cmd, log, cwd, limit, env=None):
    """One tool, its output in log; Fail on a non-zero exit or a time-out."""
    with open(log, "w") as f:
        try:
            r = subprocess.run(cmd, cwd=cwd, stdout=f, stderr=subprocess.STDOUT, timeout=limit, env=env)
        except subprocess.TimeoutExpired:
            raise Fail(f"{cmd[0]} timed out after {limit} s (log {log})")
        except OSError as e:
            raise Fail(f"{cmd[0]} did not start ({e.strerror})")
    if r.returncode != 0:
        raise Fail(f"{cmd[0]} failed, exit {r.returncode} (log {log})")
    return Path(log).read_text(errors="replace")


def deck_figures(rundir):
    """The deck's analog currents, uA: stopped, running, the larger."""
    text = (rundir / "run.log").read_text(errors="replace")
    out = {}
    for k in ("standby_stopped_ua", "standby_running_ua", "standby_analog_ua"):
        m = re.findall(rf"^{k} = ({NUM})\s*$", text, re.M)
        if not m:
            raise Fail(f"the deck printed no {k} (log {rundir / 'run.log'})")
        out[k] = float(m[-1])
    return out


def header(rundir, vdd, temp):
    """The run's models, temperature and supply: $SIGNOFF_HEADER, or the same lines at the top of run.sp."""
    path = os.environ.get("SIGNOFF_HEADER", "")
    if path and Path(path).is_file():
        text = Path(path).read_text()
    else:
        # signoff writes no header file for a deck's post: its deck starts with it, then the cells
        lines = (rundir / "run.sp").read_text().splitlines()
        if ".include cells.spice" not in lines:
            raise Fail("no $SIGNOFF_HEADER file and no '.include cells.spice' in run.sp")
        text = "\n".join(lines[1:lines.index(".include cells.spice")]) + "\n"
    t = re.findall(rf"^\.temp ({NUM})\s*$", text, re.M)
    v = re.findall(rf"^\.param vdd=({NUM})\s*$", text, re.M)
    if not t or not v or abs(float(t[-1]) - temp) > 1e-6 or abs(float(v[-1]) - vdd) > 1e-6:
        raise Fail(f"the run's header has no .temp {temp} and .param vdd={vdd}")
    return text


def rtl_files():
    """The RTL as the flow reads it (flow/config.mk, VERILOG_FILES)."""
    mk = "cfgvar:\n\t@echo $(VERILOG_FILES)\n"
    try:
        r = subprocess.run(["make", "--no-print-directory", "-f", str(ROOT / "flow" / "config.mk"), "-f", "-",
                            "cfgvar"], input=mk, capture_output=True, text=True)
    except OSError as e:
        raise Fail(f"make did not start ({e.strerror})")
    files = r.stdout.split()
    if r.returncode != 0 or not files or not all(Path(f).is_file() for f in files):
        raise Fail("flow/config.mk gives no VERILOG_FILES that exist")
    return files


def synth(out, src, netlist=None):
    """Yosys: the RTL onto the kit's cells, flattened (or a given gate netlist read); Verilog and JSON of it."""
    if netlist:
        ys = [f"read_liberty -lib {LIB}", f"read_verilog {netlist}", "hierarchy -top pll_logic"]
    else:
        ys = [f"read_liberty -lib {LIB}", f"read_slang {' '.join(src)} --top pll_logic",
              "synth -top pll_logic -flatten",
              # the flow's own exclusions (probe and multi-supply cells)
              f"dfflibmap -liberty {LIB} -dont_use *probe* -dont_use *lpflow*",
              f"abc -liberty {LIB} -dont_use *probe* -dont_use *lpflow*",
              "opt_clean",
              "hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO",
              "setundef -zero", "opt_clean -purge", "insbuf -buf sky130_fd_sc_hd__buf_1 A X"]
    ys += ["check -assert", "rename -enumerate", f"stat -liberty {LIB}",
           "write_verilog -noattr -noexpr netlist.v", "write_json netlist.json"]
    (out / "synth.ys").write_text("\n".join(ys) + "\n")
    env = dict(os.environ, TMPDIR="/tmp")
    run(["yosys", "-q", "-l", "synth.log", "synth.ys"], out / "yosys.out", out, 600, env)
    if not (out / "netlist.json").is_file():
        raise Fail(f"yosys wrote no netlist (log {out / 'synth.log'})")
    d = json.loads((out / "netlist.json").read_text())
    if "pll_logic" not in d.get("modules", {}):
        raise Fail("the netlist has no module pll_logic")
    return d["modules"]["pll_logic"]


def kit_cells(types):
    """Each used kit cell's subcircuit: its ports, its text and its inner nodes."""
    text = (KIT / "spice" / "sky130_fd_sc_hd.spice").read_text()
    cells = {}
    for m in re.finditer(r"^\.subckt (\S+) ([^\n]*)\n(.*?)^\.ends", text, re.M | re.S):
        if m.group(1) in types:
            ports = m.group(2).split()
            inner = {x for ln in m.group(3).splitlines() if ln.startswith("X") for x in ln.split()[1:4]} - set(ports)
            cells[m.group(1)] = {"ports": ports, "text": m.group(0), "inner": sorted(inner)}
    missing = sorted(set(types) - set(cells))
    if missing:
        raise Fail(f"no kit subcircuit for {', '.join(missing)}")
    return cells


def vref(name):
    """The instance as the testbench names it inside dut."""
    return name if re.fullmatch(r"[A-Za-z_][A-Za-z0-9_$]*", name) else f"\\{name} "


def inputs_of(kit, c):
    """A cell's input pins, in its subcircuit's order."""
    return [p for p in kit[c["type"]]["ports"] if p not in RAILS and c["port_directions"].get(p) == "input"]


def gate_run(out, mod, kit, src):
    """Icarus on the netlist: reset, lock at M = 10, standby; each cell's input levels and flop state in STBY."""
    tb = (ROOT / "tb" / "tb_pll_logic.sv").read_text()
    if tb.count(MARK) != 1:
        raise Fail("tb/tb_pll_logic.sv has no single run-block marker")
    (out / "tb_standby.sv").write_text(tb[:tb.index(MARK)] + (ROOT / "benches" / "standby_entry.sv").read_text())
    dump = []
    for n, c in sorted(mod["cells"].items()):
        pins = inputs_of(kit, c) + (["Q"] if "Q" in kit[c["type"]]["ports"] else [])
        if pins:
            dump.append(f'    $fdisplay(sf, "cell %s %b", "{n}", {{{", ".join(f"dut.{vref(n)}.{p}" for p in pins)}}});')
    (out / "standby_dump.svh").write_text("\n".join(dump) + "\n")
    nl = (out / "netlist.v").read_text()
    if not re.search(r"^module pll_logic ?\(", nl, re.M):
        raise Fail("netlist.v has no module pll_logic")
    (out / "netlist_gate.v").write_text(re.sub(r"^module pll_logic ?\(", "module pll_logic_gate (", nl, flags=re.M))
    v = KIT / "verilog"
    run(["iverilog", "-g2012", "-DGATE", "-DFUNCTIONAL", "-DUNIT_DELAY=", f"-I{ROOT / 'tests' / 'cases'}", f"-I{out}",
         "-s", "tb_pll_logic", "-o", "tb.vvp", str(v / "primitives.v"), str(v / "sky130_fd_sc_hd.v"), "netlist_gate.v",
         *src, "tb_standby.sv"], out / "iverilog.log", out, 900)
    log = run(["vvp", "-n", "tb.vvp"], out / "vvp.log", out, 900)
    if not re.search(r"^PASS standby_entry:", log, re.M) or not re.search(r"^PASS netlist_matches_rtl:", log, re.M):
        raise Fail(f"the gate-level standby entry failed or did not finish (log {out / 'vvp.log'})")
    bits = {}
    for n, b in re.findall(r"^cell (\S+) (\S+)$", (out / "standby_states.txt").read_text(), re.M):
        if not re.fullmatch(r"[01]+", b):
            raise Fail(f"cell {n}'s inputs or state are {b} at the end of the standby entry")
        bits[n] = b
    return bits, re.search(r"^PASS standby_entry: (.*)$", log, re.M).group(1)


def load_states(out, head, kit, keys, pins_of, vdd):
    """Each flop state taken through the flop's own pins; every inner node's level 10 ns on."""
    # D at the state, one capturing clock edge, then each pin to its standby level
    body, ctl, names = ["Vhi hi 0 {0}".format(vdd)], [".control", "tran 10p 10n"], {}
    for k, (t, b) in enumerate(keys):
        pins = pins_of[(t, b)]
        lev = {p: vdd if x == "1" else 0 for p, x in zip(pins, b)}
        q = vdd if b[-1] == "1" else 0
        conn = []
        for p in kit[t]["ports"]:
            if p in RAILS:
                conn.append(f"d{k}" if RAILS[p] == "vpwr" else "0")
            elif p in lev:
                conn.append(f"l{k}_{p.lower()}")
                if p == "CLK":
                    w = f"0 0 1n 0 1.1n {vdd} 3n {vdd} 3.1n {lev[p]}"
                elif p == "CLK_N":
                    w = f"0 {vdd} 1n {vdd} 1.1n 0 3n 0 3.1n {lev[p]}"
                elif p == "D":
                    w = f"0 {q} 4n {q} 4.1n {lev[p]}"
                elif p in ("RESET_B", "SET_B"):
                    w = f"0 {vdd} 5n {vdd} 5.1n {lev[p]}"
                else:
                    raise Fail(f"{t}: the bench loads no state through a pin {p}")
                body.append(f"V{k}_{p.lower()} l{k}_{p.lower()} 0 PWL({w})")
            else:
                conn.append(f"o{k}_{p.lower()}")
        body += [f"Vd{k} d{k} 0 {vdd}", f"Xc{k} {' '.join(conn)} {t}"]
        nodes = [(f"xc{k}.{n.lower()}", n) for n in kit[t]["inner"]]
        nodes += [(f"o{k}_{p.lower()}", p) for p in kit[t]["ports"] if p not in RAILS and p not in lev]
        for i, (ref, n) in enumerate(nodes):
            ctl += [f"meas tran m{k}_{i} find v({ref}) at=9.9n", f'echo "ld {k} {i} $&m{k}_{i}"']
            names[(k, i)] = n
    ctl += [".endc", ".end"]
    log = ngspice(out, "load", "\n".join(["standby_load: each flop state taken through the flop's own pins",
                                          head.rstrip("\n"), ".include cells_used.spice", *body, *ctl]) + "\n", 600)
    got = {}
    for k, i, v in re.findall(rf"^ld (\d+) (\d+) ({NUM})\s*$", log, re.M):
        got.setdefault(keys[int(k)], {})[names[(int(k), int(i))]] = float(v)
    for key in keys:
        v = got.get(key, {})
        if len(v) != sum(1 for kk in names if keys[kk[0]] == key):
            raise Fail(f"the load run printed no level for some nodes of {key[0]} (log {out / 'load.log'})")
        if abs(v["Q"] - (vdd if key[1][-1] == "1" else 0)) > 0.1 * vdd:
            raise Fail(f"{key[0]} did not take the state {key[1]} through its pins (Q {v['Q']:.3f} V)")
    return got


def ngspice(out, name, text, limit):
    (out / f"{name}.sp").write_text(text)
    log = run(["ngspice", "-b", f"{name}.sp"], out / f"{name}.log", out, limit)
    if re.search(r"^(Error|ERROR)|doAnalyses: |simulation\(s\) aborted|Timestep too small", log, re.M):
        raise Fail(f"ngspice reported an error (log {out / f'{name}.log'})")
    return log


def cell_lines(k, ctype, kit, pins_in, bits, vdd, loaded, drive=None):
    """One instance on its own supply, its inputs on the rails by bits or driven (drive: pin -> node)."""
    # a flop's loaded state (loaded: node -> level): every node as a nodeset for an .op, or (drive given) the
    # nodes at a rail as initial conditions of a transient
    lev = dict(zip(pins_in, bits))
    qnode, conn = {}, []
    for p in kit[ctype]["ports"]:
        if p in ("VPWR", "VPB"):
            conn.append(f"d{k}")
        elif p in ("VGND", "VNB"):
            conn.append("0")
        elif drive and p in drive:
            conn.append(drive[p])
        elif p in lev:
            conn.append("hi" if lev[p] == "1" else "0")
        else:
            conn.append(f"o{k}_{p.lower()}")
            qnode[p] = f"o{k}_{p.lower()}"
    lines = [f"Vd{k} d{k} 0 {vdd}", f"Xc{k} {' '.join(conn)} {ctype}"]
    for n, v in (loaded or {}).items():
        ref = qnode[n] if n in qnode else f"xc{k}.{n.lower()}"
        if drive is None:
            lines.append(f".nodeset v({ref})={v:.6g}")
        elif min(v, vdd - v) < 0.05 * vdd:
            # held through the transient's operating point: the latches' nodes and the outputs, at a rail
            lines.append(f".ic v({ref})={v:.6g}")
    return lines, qnode


def op_leak(out, name, head, kit, keys, groups, cells, loaded, vdd):
    """An .op of one instance of each cell state: each one's supply current, A, each flop's Q checked."""
    body, ctl, qn = ["Vhi hi 0 {0}".format(vdd)], [".control", "op"], {}
    for k, (t, b) in enumerate(keys):
        lines, qnode = cell_lines(k, t, kit, inputs_of(kit, cells[groups[(t, b)][0]]), b, vdd, loaded.get((t, b)))
        body += lines
        ctl += [f"let j{k} = -i(vd{k})", f'echo "leak {k} $&j{k}"']
        if "Q" in qnode:
            qn[k] = qnode["Q"]
            ctl.append(f'echo "q {k} $&{qnode["Q"]}"')
    ctl += [".endc", ".end"]
    text = "\n".join([f"standby_{name}: cell states of the logic on the kit's transistors, .op", head.rstrip("\n"),
                      ".include cells_used.spice", *body, *ctl]) + "\n"
    log = ngspice(out, name, text, 1200)
    leak = {int(k): float(v) for k, v in re.findall(rf"^leak (\d+) ({NUM})\s*$", log, re.M)}
    if set(leak) != set(range(len(keys))):
        raise Fail(f"the .op printed no current for some cells (log {out / f'{name}.log'})")
    qv = {int(k): float(v) for k, v in re.findall(rf"^q (\d+) ({NUM})\s*$", log, re.M)}
    wrong = [k for k in qn if k not in qv or abs(qv[k] - (vdd if keys[k][1][-1] == "1" else 0.0)) > 0.1 * vdd]
    if wrong:
        k = wrong[0]
        raise Fail(f"{len(wrong)} flop states of {len(qn)} not held in the .op (first {keys[k][0]} at {keys[k][1]}: "
                   f"Q {qv.get(k)} V; log {out / f'{name}.log'})")
    return {keys[k]: v for k, v in leak.items()}


def main():
    rundir = Path(os.environ.get("SIGNOFF_DIR", ""))
    if not os.environ.get("SIGNOFF_DIR") or not (rundir / "run.log").is_file():
        raise Fail(f"no run.log in SIGNOFF_DIR '{rundir}'")
    try:
        vdd, temp = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError):
        raise Fail("SIGNOFF_VDD or SIGNOFF_TEMP unset or not a number")
    a = deck_figures(rundir)
    head = header(rundir, vdd, temp)
    out = rundir / "logic"
    out.mkdir(exist_ok=True)
    src = rtl_files()

    # synthesis, the cells' subcircuits, standby entry on the netlist
    given = sys.argv[2] if sys.argv[1:2] == ["--netlist"] and len(sys.argv) > 2 else None
    mod = synth(out, src, given)
    cells = mod["cells"]
    kit = kit_cells({c["type"] for c in cells.values()})
    bits, entry = gate_run(out, mod, kit, src)
    flops = [n for n, c in cells.items() if "Q" in kit[c["type"]]["ports"]]
    ref_bit = mod["ports"]["ref_clk"]["bits"][0]

    # each cell in the state the run left it: one instance for each type and state, the sum by count
    groups = {}
    for n, c in cells.items():
        pins_in = inputs_of(kit, c)
        b = bits.get(n, "")
        if len(b) != len(pins_in) + (n in flops):
            raise Fail(f"cell {n}: no state from the gate-level run")
        if any(c["connections"][p][0] == ref_bit and b[i] != "0" for i, p in enumerate(pins_in)):
            raise Fail("the reference is not low at the end of the standby entry")
        groups.setdefault((c["type"], b), []).append(n)
    keys = sorted(groups)
    (out / "cells_used.spice").write_text("".join(kit[t]["text"] + "\n" for t in sorted(kit)))
    fkeys = [key for key in keys if "Q" in kit[key[0]]["ports"]]
    loaded = load_states(out, head, kit, fkeys, {key: inputs_of(kit, cells[groups[key][0]]) for key in fkeys}, vdd)
    # the flops apart from the rest: one cell's hard start (gmin stepping) would lose every flop's state
    leak = op_leak(out, "hold", head, kit, fkeys, groups, cells, loaded, vdd)
    # the rest in decks of at most 100 cell states (the kit's combined models take about 6 MB an instance)
    rest = [key for key in keys if key not in loaded]
    for i in range(0, len(rest), 100):
        leak.update(op_leak(out, f"leak{i // 100 + 1}", head, kit, rest[i:i + 100], groups, cells, {}, vdd))
    leak_ua = sum(leak[key] * len(groups[key]) for key in keys) * 1e6
    (out / "leak_states.txt").write_text("".join(
        f"{t.replace('sky130_fd_sc_hd__', '')} {b or '-'} {len(groups[(t, b)])} {leak[(t, b)]:.6e}\n"
        for t, b in keys))
    by_type = {}
    for t, b in keys:
        by_type[t] = by_type.get(t, 0.0) + leak[(t, b)] * len(groups[(t, b)]) * 1e6
    (out / "leak_by_cell.txt").write_text("".join(
        f"{t.replace('sky130_fd_sc_hd__', '')} {sum(len(groups[x]) for x in keys if x[0] == t)} {v:.6f}\n"
        for t, v in sorted(by_type.items(), key=lambda x: -x[1])))

    # cells on the free-running reference (and on through combinational cells): stopped, then 50 MHz
    clocked, front, seen = [], {ref_bit}, set()
    while front:
        b = front.pop()
        seen.add(b)
        for n, c in sorted(cells.items()):
            if n in clocked or not any(b in c["connections"][p] for p in inputs_of(kit, c)):
                continue
            clocked.append(n)
            if not any(p in c["port_directions"] for p in ("CLK", "CLK_N", "GATE")):
                front |= {x for p, d in c["port_directions"].items() if d == "output"
                          for x in c["connections"][p] if isinstance(x, int)} - seen
    # refbuf drives the reference's net as on the chip: one copy with the logic's cells and route on it, one
    # without; the difference of their supplies is the logic's net
    if not re.search(r"^\.subckt refbuf in out VDD VSS\s*$", (rundir / "cells.spice").read_text(), re.M):
        raise Fail("the run's cells.spice has no subcircuit refbuf in out VDD VSS")
    body = ["Vhi hi 0 {0}".format(vdd),
            # as the deck's reference: 50 MHz from 25 ns, 200 ps edges
            f"Vin ref_in 0 PULSE(0 {vdd} 25n 200p 200p 9.8n 20n)",
            f"Vra dra 0 {vdd}", "Xra ref_in ref dra 0 refbuf", f"Cra ref 0 {C_PLL_REF}", f"Cw_ref ref 0 {C_REF_WIRE}",
            f"Vrb drb 0 {vdd}", "Xrb ref_in refb drb 0 refbuf", f"Crb refb 0 {C_PLL_REF}"]
    ctl = [".control", "tran 10p 85n",
           "meas tran ias avg i(vra) from=15n to=25n", "meas tran iar avg i(vra) from=45n to=85n",
           "meas tran ibs avg i(vrb) from=15n to=25n", "meas tran ibr avg i(vrb) from=45n to=85n",
           "let iclk = -((iar - ias) - (ibr - ibs))", 'echo "net_a = $&iclk"']
    inner, n_watch = {}, 0
    for k, n in enumerate(clocked):
        c = cells[n]
        pins_in = inputs_of(kit, c)
        drive = {p: "ref" for p in pins_in if c["connections"][p][0] == ref_bit}  # never empty: a load of ref
        for p in pins_in:
            x = c["connections"][p][0]
            if p not in drive and x in inner:
                drive[p] = inner[x]
        lines, qnode = cell_lines(k, c["type"], kit, pins_in, bits[n], vdd, loaded.get((c["type"], bits[n])), drive)
        body += lines
        for p, nd in qnode.items():
            for x in c["connections"].get(p, []):
                inner[x] = nd
        ctl += [f"meas tran is{k} avg i(vd{k}) from=15n to=25n", f"meas tran ir{k} avg i(vd{k}) from=45n to=85n",
                f"let iclk = iclk - (ir{k} - is{k})"]
        # a flop's or the gate's outputs stay put in standby
        if any(p in c["port_directions"] for p in ("CLK", "CLK_N", "GATE")):
            n_watch += len(qnode)
            for p, nd in qnode.items():
                ctl += [f"meas tran lo_{nd} min v({nd}) from=25n to=85n",
                        f"meas tran hi_{nd} max v({nd}) from=25n to=85n", f'echo "out {k} {p} $&lo_{nd} $&hi_{nd}"']
    ctl += ['echo "clocked_a = $&iclk"', ".endc", ".end"]
    text = "\n".join(["standby_clocked: the logic's cells on the free-running reference, stopped then 50 MHz",
                      head.rstrip("\n"), ".include cells_used.spice", ".include ../cells.spice", *body, *ctl]) + "\n"
    log = ngspice(out, "clocked", text, 600)
    m = re.findall(rf"^clocked_a = ({NUM})\s*$", log, re.M)
    if not m:
        raise Fail(f"the transient printed no clocked current (log {out / 'clocked.log'})")
    clk_ua = float(m[-1]) * 1e6
    m = re.findall(rf"^net_a = ({NUM})\s*$", log, re.M)
    if not m:
        raise Fail(f"the transient printed no current for the reference's net (log {out / 'clocked.log'})")
    net_ua = float(m[-1]) * 1e6
    moved = [(f"{clocked[int(k)]}.{p}", float(hi) - float(lo))
             for k, p, lo, hi in re.findall(rf"^out (\d+) (\S+) ({NUM}) ({NUM})\s*$", log, re.M)]
    if len(moved) != n_watch:
        raise Fail(f"the transient printed no level for some clocked outputs (log {out / 'clocked.log'})")
    for p, dv in moved:
        if dv > 0.1 * vdd:
            raise Fail(f"{p} moved {dv:.3f} V with the reference running (static in standby)")

    # figures
    lst = a["standby_stopped_ua"] + leak_ua
    lrun = a["standby_running_ua"] + leak_ua + clk_ua
    n1 = sum(bits[n][-1] == "1" for n in flops)
    top = ", ".join(f"{t.replace('sky130_fd_sc_hd__', '')} {v:.3f}" for t, v in
                    sorted(by_type.items(), key=lambda x: -x[1])[:4])
    print(f"# logic: {given or 'Yosys on sky130_fd_sc_hd'}, {len(cells)} cells ({len(flops)} flops, {n1} at 1 after "
          f"the standby entry), {len(keys)} cell states; the gate-level run: {entry}")
    print(f"# logic leakage: each cell state on the kit's transistors at {os.environ.get('SIGNOFF_PROCESS', '?')}, "
          f"{temp:g} C, {vdd:g} V, .op by count (each flop loaded through its pins, its nodes set at that state, "
          f"its output checked): {leak_ua:.4f} uA "
          f"(most: {top} uA; {out / 'leak_by_cell.txt'})")
    print(f"# logic clocked: {', '.join(cells[n]['type'].replace('sky130_fd_sc_hd__', '') for n in clocked)} on the "
          f"reference at 50 MHz from refbuf, {C_REF_WIRE} of route, transient: {clk_ua:.4f} uA above their leakage "
          f"(the cells {clk_ua - net_ua:.4f}, the net from refbuf's supply {net_ua:.4f})")
    print(f"# whole PLL in standby: reference stopped {lst:.4f} uA (analog {a['standby_stopped_ua']:.4f}, logic "
          f"{leak_ua:.4f}), running {lrun:.4f} uA (analog {a['standby_running_ua']:.4f}, logic {leak_ua + clk_ua:.4f})")
    print(f"standby_analog_ua = {a['standby_analog_ua']:.4f}")
    print(f"logic_leak_ua = {leak_ua:.4f}")
    print(f"logic_clocked_ua = {clk_ua:.4f}")
    print(f"logic_standby_ua = {leak_ua + clk_ua:.4f}")
    print(f"standby_ua = {max(lst, lrun):.4f}")


if __name__ == "__main__":
    try:
        main()
    except Fail as e:
        print(f"# standby_logic: {e}; no figure", file=sys.stderr)
        sys.exit(1)
