#!/usr/bin/env python3
"""Ring movement table, schematic to extracted: movement.py SCHEMATIC_LOG EXTRACTED_LOG."""
import argparse
import re
import sys
from pathlib import Path

CORNERS = {"tt": 1.8, "ss": 1.71, "ff": 1.89, "sf": 1.71, "fs": 1.89}
NB = 16


def read(path, vdd):
    text = Path(path).read_text()
    val = {}
    for m in re.finditer(r"^([A-Za-z_][A-Za-z0-9_]*) *= *([-+0-9.eE]+)\s*$", text, re.M):
        val[m.group(1)] = float(m.group(2))
    if val.get("osc_failed_points", 1) != 0:
        sys.exit(f"movement: {path}: osc_failed_points missing or not zero")
    # the control voltages, as the bench prints them
    nv = len([n for n in val if re.fullmatch(r"vctrl_v\d+_v", n)])
    vk = [val.get(f"vctrl_v{k}_v") for k in range(nv)]
    if nv < 3 or None in vk:
        sys.exit(f"movement: {path}: vctrl_v<k>_v lines missing")
    need = [f"f_b{b}_v{k}_ghz" for b in range(NB) for k in range(nv)]
    need += [f"p_b{b}_v{k}_mw" for b in range(NB) for k in range(nv)]
    need += ["fmin_ghz", "fmax_ghz", "overlap_pct"]
    miss = [n for n in need if n not in val]
    if miss:
        sys.exit(f"movement: {path}: {len(miss)} lines missing, first {miss[0]}")
    f = [[val[f"f_b{b}_v{k}_ghz"] for k in range(nv)] for b in range(NB)]
    p = [[val[f"p_b{b}_v{k}_mw"] for k in range(nv)] for b in range(NB)]
    return val, vk, f, p


def lock_point(vk, f, p, target):
    """(band, vctrl, Kv/f, ring power) at target (None: out of reach)."""
    # the band nearest at mid-window, as the calibration picks it
    km = min(range(len(vk)), key=lambda k: abs(vk[k] - (vk[0] + vk[-1]) / 2))
    band = min(range(NB), key=lambda b: abs(f[b][km] - target))
    fb = f[band]
    for k in range(len(vk) - 1):
        if fb[k] <= target <= fb[k + 1]:
            x = (target - fb[k]) / (fb[k + 1] - fb[k])
            v = vk[k] + x * (vk[k + 1] - vk[k])
            kv = (fb[k + 1] - fb[k]) / (vk[k + 1] - vk[k])
            pw = p[band][k] + x * (p[band][k + 1] - p[band][k])
            return band, v, kv / target, pw
    return band, None, None, None


def main():
    # LOG: path with {corner}
    ap = argparse.ArgumentParser()
    ap.add_argument("schematic")
    ap.add_argument("extracted")
    ap.add_argument("--label-schematic", default="schematic")
    ap.add_argument("--label-extracted", default="extracted")
    a = ap.parse_args()
    print(f"| corner | view | fmin GHz | fmax GHz | worst overlap % | Kv/f at M = 9, 10, 11 (band, /V) "
          f"| ring mW at M = 10 | extracted / schematic frequency: mean (min..max) |")
    print("|---|---|---|---|---|---|---|---|")
    for c, vdd in CORNERS.items():
        views = []
        for tmpl in (a.schematic, a.extracted):
            views.append(read(tmpl.format(corner=c), vdd))
        # extracted over schematic, 112 points
        if views[0][1] != views[1][1]:
            sys.exit(f"movement: {c}: the two logs' control voltages differ")
        ratios = [views[1][2][b][k] / views[0][2][b][k] for b in range(NB) for k in range(len(views[0][1]))]
        for i, (val, vk, f, p) in enumerate(views):
            kvs = []
            pw10 = None
            for m in (9, 10, 11):
                band, v, kvf, pw = lock_point(vk, f, p, m / 10)
                kvs.append(f"{kvf:.3f} (b{band})" if kvf is not None else f"- (b{band})")
                if m == 10:
                    pw10 = pw
            label = a.label_schematic if i == 0 else a.label_extracted
            ratio = (f"{sum(ratios) / len(ratios):.3f} ({min(ratios):.3f}..{max(ratios):.3f})"
                     if i == 1 else "")
            pws = f"{pw10:.2f}" if pw10 is not None else "-"
            print(f"| {c} | {label} | {val['fmin_ghz']:.3f} | {val['fmax_ghz']:.3f} | {val['overlap_pct']:.1f} "
                  f"| {', '.join(kvs)} | {pws} | {ratio} |")


if __name__ == "__main__":
    main()
