#!/usr/bin/env python3
"""Checks cells/ and top/: ports, kit devices, size reasons, wire loads."""
import re
import sys
import tomllib
from pathlib import Path

root = Path(__file__).resolve().parent.parent
KIT_FETS = {"sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8", "sky130_fd_pr__nfet_01v8_lvt",
            "sky130_fd_pr__pfet_01v8_lvt"}
KIT_PASSIVES = {"sky130_fd_pr__res_high_po": 3, "sky130_fd_pr__cap_mim_m3_1": 2}
LEAVES = ["refbuf", "pfd", "cp", "lpf", "vtoi", "bias", "vco", "clkbuf", "div2", "div23"]


def logical_lines(text):
    """[line, comments] per logical line: the block above, '^' lines below."""
    out, comments = [], []
    for raw in text.splitlines():
        line = raw.rstrip()
        if not line.strip():
            comments = []
            continue
        if line.lstrip().startswith("*"):
            if line.lstrip("* ").startswith("^") and out:
                out[-1][1].append(line)
            else:
                comments.append(line)
            continue
        if line.startswith("+") and out:
            out[-1][0] += " " + line[1:]
            continue
        out.append([line, list(comments)])
    return out


def drawn_cells():
    """Names of cells with a layout key in signoff/pll.toml."""
    conf = tomllib.loads((root / "signoff" / "pll.toml").read_text())
    return {c["name"] for c in conf.get("cell", []) if c.get("layout")}


def check(path, leaf, drawn=False):
    problems = []
    lines = logical_lines(path.read_text())
    subs = [l for l, c in lines if l.lower().startswith(".subckt")]
    mains = [l for l in subs if l.split()[1] == path.stem]
    if len(mains) != 1:
        return [f"{path}: no subcircuit named as the file"]
    # nested parts checked with it
    head = mains[0].split()
    name, ports = head[1], [p for p in head[2:] if "=" not in p]
    if name != path.stem:
        problems.append(f"{path}: subcircuit {name} is not named as its file")
    if ports[-2:] != ["VDD", "VSS"]:
        problems.append(f"{path}: the last two ports are {ports[-2:]}, not VDD VSS")
    local = {l.split()[1] for l in subs}           # nested parts
    scopes = {}                                    # subcircuit -> (ports, nets, loads)
    stack = []
    for line, comments in lines:
        body, _, tail = line.partition("$")
        words = body.split()
        if not words:
            continue
        low = words[0].lower()
        if low == ".subckt":
            stack.append(words[1])
            scopes[words[1]] = ([w for w in words[2:] if "=" not in w], {}, set())
            continue
        if low == ".ends":
            stack.pop() if stack else None
            continue
        if low.startswith(".") or not stack:
            continue
        _, nets, loads = scopes[stack[-1]]
        # kit FETs, kit passives, calls
        kind = words[0][0].upper()
        reason = tail.strip() or any(c.strip("*^ ").strip() for c in comments)
        if kind == "X":
            model = next((w for w in words if w.startswith("sky130_fd_pr__")), None)
            if model in KIT_FETS:
                params = dict(w.split("=", 1) for w in words if "=" in w)
                missing = [k for k in ("w", "l", "ad", "as", "pd", "ps") if k not in params]
                if missing:
                    problems.append(f"{path}: {words[0]} lacks {', '.join(missing)}")
                if not reason:
                    problems.append(f"{path}: {words[0]} has no comment with the reason for its size")
                for n in words[1:5]:
                    nets[n] = nets.get(n, 0) + 1
            elif model in KIT_PASSIVES:
                if not reason:
                    problems.append(f"{path}: {words[0]} has no comment with the reason for its size")
                for n in words[1:1 + KIT_PASSIVES[model]]:
                    nets[n] = nets.get(n, 0) + 1
            elif model:
                problems.append(f"{path}: {words[0]} uses {model}, not a device of the plan")
            else:
                # subcircuit call
                plain = [w for w in words[1:] if "=" not in w]
                callee = plain[-1]
                if leaf and callee not in local:
                    problems.append(f"{path}: {words[0]} calls {callee}, another cell, inside a leaf cell")
                for n in plain[:-1]:
                    nets[n] = nets.get(n, 0) + 1
        elif kind == "C" and drawn:
            problems.append(f"{path}: {words[0]} is an ideal element in a drawn cell (its extraction carries the wire loads)")
        elif kind == "C" and words[0].lower().startswith(("cw_", "cbp_")):
            loads.add(words[1])     # wire or bottom-plate load
        else:
            problems.append(f"{path}: {words[0]} is an ideal element that is not a wire load (Cw_*)")
    # every internal net loaded
    for sub, (sports, nets, loads) in scopes.items():
        for n in nets:
            if n not in sports and n not in ("VDD", "VSS", "0") and n not in loads and not drawn:
                problems.append(f"{path}: net {n} of {sub} has no wire load Cw_{n}")
    return problems


def main():
    drawn = drawn_cells()
    files = [(root / "cells" / f"{c}.spice", True, c in drawn) for c in LEAVES]
    files += [(p, False, False) for p in sorted((root / "top").glob("*.spice"))]
    passed = failed = 0
    for path, leaf, is_drawn in files:
        if not path.exists():
            print(f"{path}: missing")
            failed += 1
            continue
        problems = check(path, leaf, is_drawn)
        for p in problems:
            print(p)
        passed += not problems
        failed += bool(problems)
    print(f"{passed} passed, {failed} failed")
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
