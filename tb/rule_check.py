#!/usr/bin/env python3
"""Rule agreement: benches/rule.py on the RTL's own window counts."""
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
import rule  # noqa: E402

LEVEL = {0: "lo", 1: "mid", 2: "hi"}


class Mismatch(Exception):
    pass


def check(block, n, band, code, valid):
    wins = list(block)
    seen = {}

    def count(key, w):
        if wins and (wins[0][0], wins[0][1], wins[0][2]) == (key[0], key[1], w):
            b, lev, ww, c = wins.pop(0)
            seen[b, lev, ww] = c
            return c
        if (key[0], key[1], w) in seen and key[1] == "mid" and w == rule.W_FINE:
            return seen[key[0], key[1], w]      # neighbour check's repeat
        raise Mismatch(f"rule asks for band {key[0]} {key[1]} W={w}, RTL counted {wins[:1]}")

    saved = rule.count
    rule.count = count
    try:
        r = rule.calibrate(n, lambda b: (b, "mid"), lambda b: ((b, "lo"), (b, "hi")))
    finally:
        rule.count = saved
    if wins:
        raise Mismatch(f"RTL counted {len(wins)} window(s) the rule did not ask for: {wins[:2]}")
    if (r["band"], r["code"], bool(r["valid"])) != (band, code, bool(valid)):
        raise Mismatch(f"rule: band {r['band']} code {r['code']} valid {r['valid']}; "
                       f"RTL: band {band} code {code} valid {valid}")
    return r


def main(path):
    if not os.path.exists(path):
        print(f"MISS rule_agreement: {path} missing")
        print("rule_failures = 1")
        return 1
    block, full, checked, trim_only, steps, bad = None, False, 0, 0, 0, []
    ns, bands = set(), set()
    for line in open(path):
        tok = line.split()
        if not tok:
            continue
        if tok[0] == "start":
            block, full = [], tok[1] == "0"
        elif tok[0] == "abort":
            block = None
        elif tok[0] == "win" and block is not None:
            b, s, w, c = (int(x) for x in tok[1:5])
            block.append((b, LEVEL[s], w, c))
        elif tok[0] == "end" and block is not None:
            n, band, code, valid = (int(x) for x in tok[1:5])
            if full:
                try:
                    check(block, n, band, code, valid)
                    checked += 1
                    ns.add(n)
                    bands.add(band)
                    steps += sum(1 for x in block if x[1] == "lo") > 1
                except Mismatch as e:
                    bad.append(f"N={n}: {e}")
            else:
                trim_only += 1
            block = None
    ok = checked > 0 and not bad
    det = (f"{checked} full calibrations agree (N {sorted(ns)}, bands {sorted(bands)}, {steps} with a band "
           f"step); {trim_only} trim-only ones not compared")
    if bad:
        det = f"{len(bad)} disagree, first: {bad[0]}; " + det
    print(f"{'PASS' if ok else 'MISS'} rule_agreement: {det}")
    print(f"rule_failures = {0 if ok else 1}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1] if len(sys.argv) > 1 else "cal_log.txt"))
