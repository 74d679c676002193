#!/usr/bin/env python3
"""Shows that a comment-only change leaves the code the same: each file in the tree against git REV.

usage: tools/same-code.py REV [PATH ...]   (default: cells top rtl benches model layout tools flow)
SPICE loses '*' lines and '$' or ';' tails (a deck, .sp or .cir, also its title line); SystemVerilog loses // and /* */ comments; Python is
compared as its syntax tree without docstrings; Tcl, shell and make lose their '#' comment lines.
Prints one line per changed file and a closing count; exits non-zero on any change.
"""
import ast
import re
import subprocess
import sys
from pathlib import Path

root = Path(__file__).resolve().parent.parent


def spice(text):
    out = []
    for line in text.splitlines():
        s = line.strip()
        if not s or s.startswith("*"):
            continue
        s = re.split(r"\s[$;]", " " + s, maxsplit=1)[0].strip()
        if s:
            out.append(" ".join(s.split()).lower())
    return out


def sv(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    return text.split()


def python(text):
    tree = ast.parse(text)
    for node in ast.walk(tree):
        body = getattr(node, "body", None)
        if isinstance(body, list) and body and isinstance(body[0], ast.Expr) \
                and isinstance(body[0].value, ast.Constant) and isinstance(body[0].value.value, str):
            node.body = body[1:] or [ast.Pass()]
    return ast.dump(tree)


def hashed(text):
    out = []
    for line in text.splitlines():
        s = line.strip()
        if not s or (s.startswith("#") and not s.startswith("#!")):
            continue
        out.append(s)
    return out


def norm(path, text):
    suf = path.suffix
    if suf in (".sp", ".cir"):
        return spice(text.split("\n", 1)[-1])
    if suf == ".spice":
        return spice(text)
    if suf in (".sv", ".svh", ".v"):
        return sv(text)
    if suf == ".py":
        return python(text)
    return hashed(text)


def main():
    if len(sys.argv) < 2:
        sys.exit(__doc__)
    rev = sys.argv[1]
    paths = sys.argv[2:] or ["cells", "top", "rtl", "benches", "model", "layout", "tools", "flow"]
    files = subprocess.run(["git", "ls-files", *paths], cwd=root, capture_output=True, text=True,
                           check=True).stdout.split()
    changed = same = 0
    for f in files:
        p = root / f
        if not p.exists():
            print(f"{f}: removed")
            changed += 1
            continue
        old = subprocess.run(["git", "show", f"{rev}:{f}"], cwd=root, capture_output=True, text=True)
        if old.returncode:
            print(f"{f}: not in {rev}")
            changed += 1
            continue
        if norm(p, old.stdout) != norm(p, p.read_text()):
            print(f"{f}: code differs")
            changed += 1
        else:
            same += 1
    print(f"{same} the same, {changed} changed")
    sys.exit(1 if changed else 0)


main()
