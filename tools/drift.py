#!/usr/bin/env python3
"""Lock-point drift with temperature after calibration: drift.py RUNROOT."""
import math
import re
import sys
from pathlib import Path

CORNERS = ("tt", "ss", "ff", "sf", "fs")
TEMPS = (("m40", -40), ("125", 125))
MDIVS = (9, 10, 11)
FREF_GHZ = 0.1
NBANDS = 16


def fail(msg):
    print(f"drift: {msg}", file=sys.stderr)
    sys.exit(1)


def read_run(folder):
    log, deck = folder / "run.log", folder / "top.sp"
    if not log.is_file() or not deck.is_file():
        fail(f"missing {log} or {deck}")
    m = re.search(r"^\.param\s+vdd\s*=\s*([0-9.]+)", deck.read_text(), re.M)
    if not m:
        fail(f"no .param vdd in {deck}")
    vdd = float(m.group(1))
    text = log.read_text()
    nf = re.search(r"^osc_failed_points\s*=\s*(\S+)", text, re.M)
    if not nf or float(nf.group(1)) != 0:
        fail(f"{log}: osc_failed_points missing or not zero")
    # the control voltages, as the bench prints them
    vc = [float(v) for _, v in sorted((int(k), v) for k, v in re.findall(r"^vctrl_v(\d+)_v\s*=\s*(\S+)", text, re.M))]
    if len(vc) < 3:
        fail(f"{log}: vctrl_v<k>_v lines missing")
    f = {}
    for b, k, v in re.findall(r"^f_b(\d+)_v(\d+)_ghz\s*=\s*(\S+)", text, re.M):
        try:
            f[int(b), int(k)] = float(v)
        except ValueError:
            fail(f"{log}: f_b{b}_v{k}_ghz = {v} is not a number")
    curves = []
    for b in range(NBANDS):
        row = []
        for k in range(len(vc)):
            v = f.get((b, k))
            if v is None or not math.isfinite(v) or v <= 0:
                fail(f"{log}: f_b{b}_v{k}_ghz missing or not positive")
            row.append(v)
        curves.append(row)
    return vdd, vc, curves


def lock_vctrl(vc, fr, target):
    """(vctrl at target, inside the band's span) from the piecewise-linear curve."""
    if not all(fr[i + 1] > fr[i] for i in range(len(fr) - 1)):
        fail("a tuning curve is not rising with vctrl")
    if target < fr[0]:
        i = 0
    elif target > fr[-1]:
        i = len(fr) - 2
    else:
        i = max(j for j in range(len(fr) - 1) if fr[j] <= target)
        i = min(i, len(fr) - 2)
    v = vc[i] + (target - fr[i]) * (vc[i + 1] - vc[i]) / (fr[i + 1] - fr[i])
    return v, fr[0] <= target <= fr[-1]


def main():
    if len(sys.argv) != 2:
        fail("usage: tools/drift.py RUNROOT")
    root = Path(sys.argv[1])
    runs = {}
    for c in CORNERS:
        for tag, t in TEMPS:
            runs[c, t] = read_run(root / f"osc_{c}_{tag}")
    print("| corner | M | calibrated at | band | vctrl at calibration V | runs at | vctrl there V | "
          "movement mV | in window | headroom mV | allowed change C |")
    print("|---|---|---|---|---|---|---|---|---|---|---|")
    worst, worst_case, outside = 0.0, "", 0
    least, least_case = math.inf, ""
    for c in CORNERS:
        for mdiv in MDIVS:
            target = mdiv * FREF_GHZ
            for (t1, t2) in ((-40, 125), (125, -40)):
                vdd, vc, cal = runs[c, t1]
                _, vc2, hot = runs[c, t2]
                # band by search at calibration
                km = min(range(len(vc)), key=lambda k: abs(vc[k] - vdd / 2))
                band = min(range(NBANDS), key=lambda b: abs(cal[b][km] - target))
                v1, in1 = lock_vctrl(vc, cal[band], target)
                v2, in2 = lock_vctrl(vc2, hot[band], target)
                mv = 1000 * (v2 - v1)
                inside = in2 and 0.5 <= v2 <= vdd - 0.5
                note = "yes" if inside else "NO (extrapolated)" if not in2 else "NO"
                if not inside:
                    outside += 1
                v1s = f"{v1:.3f}" + ("" if in1 else " (extrapolated)")
                # headroom; change linear in temperature
                head = 1000 * ((vdd - 0.5 - v1) if mv > 0 else (v1 - 0.5))
                span_c = abs(t2 - t1)
                allowed = math.inf if mv == 0 else max(head, 0.0) / abs(mv) * span_c
                alls = f">= {span_c}" if allowed >= span_c else f"{allowed:.0f}"
                print(f"| {c} ({vdd:.2f} V) | {mdiv} | {t1} C | {band} | {v1s} | {t2} C | {v2:.3f} | "
                      f"{mv:+.0f} | {note} | {head:.0f} | {alls} |")
                if allowed < least:
                    least, least_case = allowed, f"{c}, M = {mdiv}, band {band}, calibrated at {t1} C"
                if abs(mv) > abs(worst):
                    worst, worst_case = mv, f"{c}, M = {mdiv}, band {band}, calibrated at {t1} C, run at {t2} C"
    print(f"drift_worst_mv = {worst:+.0f} ({worst_case})")
    print(f"drift_cases_outside_window = {outside}")
    if least < 165:
        print(f"drift_least_allowed_change_c = {least:.0f} ({least_case})")
    else:
        print("drift_least_allowed_change_c = more than 165 (every case stays in the window)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
