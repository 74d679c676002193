#!/usr/bin/env python3
"""The lock transient and tuning plots of doc/img from the runs under ROOT."""
import re
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

import os
here = Path(__file__).resolve().parent.parent
root = Path(os.environ.get("ROOT", here))
out = here / "doc" / "img"
out.mkdir(parents=True, exist_ok=True)
missing = []

def first(*paths):
    return next((p for p in paths if p.exists()), paths[0])


# lock transient, tt, M = 10
trace = first(root / "build/signoff/pll/spec/loop/tt_mdiv_10/loop_bench/loop_trace.csv",
              root / "build/signoff/pll.sim.loop/spec/loop/tt_mdiv_10/loop_bench/loop_trace.csv")
run = "signoff run" if "pll/spec" in str(trace) else "signoff sim loop"
if trace.exists():
    d = np.loadtxt(trace, delimiter=",", comments="#", ndmin=2)
    t, f, e, v = d[:, 0] * 1e6, d[:, 1], d[:, 2] * 1e12, d[:, 3]
    # first edge: a partial cycle, off scale
    t, f, e, v = t[1:], f[1:], e[1:], v[1:]
    ferr = (f / 1e9 - 1) * 1e6
    fig, ax = plt.subplots(3, 1, figsize=(6, 5.5), sharex=True)
    for a, y, lab in ((ax[0], ferr, "freq. error\n(ppm, per cycle)"), (ax[1], e, "phase error (ps)")):
        a.plot(t, y, lw=0.8)
        a.set_yscale("symlog", linthresh=100)
        a.axhspan(-100, 100, color="0.9", zorder=0)
        a.set_ylim(min(y.min() * 1.2, -150), max(y.max() * 1.2, 150))
        a.set_ylabel(lab)
    ax[2].plot(t, v, lw=0.8)
    pad = max(v.max() - v.min(), 1e-3) * 0.1
    ax[2].set_ylim(v.min() - pad, v.max() + pad)
    ax[2].set_ylabel("vctrl (V)")
    ax[2].set_xlabel("time (us)")
    ax[2].set_xlim(t[0], t[-1])
    fig.suptitle(f"Transistor loop, tt, M = 10 (loop bench, {run})", fontsize=9)
    fig.tight_layout()
    fig.savefig(out / "lock_tt_m10.png", dpi=80)
else:
    missing.append(str(trace))

# extracted tuning curves, tt
osc = first(root / "build/signoff/pll/spec/osc/tt/run.log", root / "build/signoff/pll.sim.osc/spec/osc/tt/run.log")
orun = "signoff run" if "pll/spec" in str(osc) else "signoff sim osc"
rows = []
if osc.exists():
    otext = osc.read_text()
    # the bench prints each point's control voltage: vctrl_v<k>_v = V
    vk = {int(m.group(1)): float(m.group(2)) for m in re.finditer(r"^vctrl_v(\d+)_v\s*=\s*(\S+)", otext, re.M)}
    for m in re.finditer(r"^f_b(\d+)_v(\d+)_ghz\s*=\s*(\S+)", otext, re.M):
        if int(m.group(2)) not in vk:
            sys.exit(f"plots: {osc}: no vctrl_v{m.group(2)}_v line")
        rows.append((int(m.group(1)), vk[int(m.group(2))], float(m.group(3)) * 1e9))
if rows:
    fig, ax = plt.subplots(figsize=(6, 4))
    for b in sorted(set(r[0] for r in rows)):
        pts = sorted((r[1], r[2]) for r in rows if r[0] == b)
        ax.plot([p[0] for p in pts], [p[1] / 1e9 for p in pts], lw=0.8, marker=".", ms=3, color=plt.cm.viridis(b / 15),
                label=f"{b}" if b % 3 == 0 else None)
    ax.axhspan(0.9, 1.1, color="0.9")
    ax.set_xlim(min(vk.values()), max(vk.values()))
    ax.set_xlabel("vctrl (V)")
    ax.set_ylabel("frequency (GHz)")
    ax.legend(title="band", fontsize=7)
    ax.set_title(f"Extracted ring's tuning curves, tt (osc bench, {orun})", fontsize=9)
    fig.tight_layout()
    fig.savefig(out / "tuning_tt.png", dpi=80)
else:
    missing.append(f"{osc} (lines 'f_b<band>_v<k>_ghz = F')")

# a missing run fails
for m in missing:
    print(f"plots: no run for {m}")
sys.exit(1 if missing else 0)
