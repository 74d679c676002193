#!/usr/bin/env python3
"""Make the small PNG plots of doc/img from design runs (generated files; this script is their generator).

  lock_tt_m10.png   the transistor loop's lock transient at tt, M = 10: frequency per reference cycle, phase
                    error of the divided edge against the reference, and vctrl; from the loop bench's
                    loop_trace.csv of the sign-off run (`make test`: build/signoff/pll/spec/loop/tt_mdiv_10/)
                    or, failing that, of `make loop` (build/signoff/pll.sim.loop/...)
  tuning_tt.png     the extracted ring's tuning curves at tt (the osc bench simulates the drawn vco's
                    extraction), every band over the control window; from the osc bench's
                    run.log of the sign-off run (build/signoff/pll/spec/osc/tt/) or of `make osc CORNER=tt`,
                    lines 'f_b<band>_v<k>_ghz = F' at vctrl 0.5, 0.3, 0.4, 0.5, 0.6, 0.7 VDD and VDD - 0.5
A plot whose run is missing is not drawn, and the script says so and exits non-zero. ROOT (default: this
checkout) names another checkout whose build/ holds the runs, such as a clean clone that ran CI.
"""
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


trace = first(root / "build/signoff/pll/spec/loop/tt_mdiv_10/loop_bench/loop_trace.csv",
              root / "build/signoff/pll.sim.loop/spec/loop/tt_mdiv_10/loop_bench/loop_trace.csv")
run = "signoff run" if "pll/spec" in str(trace) else "signoff sim loop"
if trace.exists():
    d = np.loadtxt(trace, delimiter=",", comments="#", ndmin=2)
    t, f, e, v = d[:, 0] * 1e6, d[:, 1], d[:, 2] * 1e12, d[:, 3]
    fig, ax = plt.subplots(3, 1, figsize=(6, 5.5), sharex=True)
    ax[0].plot(t, (f / 1e9 - 1) * 1e6, lw=0.8)
    ax[0].set_ylabel("freq. error\n(ppm, per cycle)")
    ax[0].set_ylim(-30000, 30000)
    ax[1].plot(t, e, lw=0.8)
    ax[1].set_ylabel("phase error (ps)")
    ax[1].set_ylim(-3500, 500)
    ax[2].plot(t, v, lw=0.8)
    ax[2].set_ylabel("vctrl (V)")
    ax[2].set_xlabel("time (us)")
    fig.suptitle(f"Transistor loop, tt, M = 10 (loop bench, {run})", fontsize=9)
    fig.tight_layout()
    fig.savefig(out / "lock_tt_m10.png", dpi=80)
else:
    missing.append(str(trace))

osc = first(root / "build/signoff/pll/spec/osc/tt/run.log", root / "build/signoff/pll.sim.osc/spec/osc/tt/run.log")
orun = "signoff run" if "pll/spec" in str(osc) else "signoff sim osc"
vdd = 1.8
vk = [0.5, 0.3 * vdd, 0.4 * vdd, 0.5 * vdd, 0.6 * vdd, 0.7 * vdd, vdd - 0.5]
rows = []
if osc.exists():
    for m in re.finditer(r"^f_b(\d+)_v(\d)_ghz\s*=\s*(\S+)", osc.read_text(), re.M):
        rows.append((int(m.group(1)), vk[int(m.group(2))], float(m.group(3)) * 1e9))
if rows:
    fig, ax = plt.subplots(figsize=(6, 4))
    for b in sorted(set(r[0] for r in rows)):
        pts = sorted((r[1], r[2]) for r in rows if r[0] == b)
        ax.plot([p[0] for p in pts], [p[1] / 1e9 for p in pts], lw=0.8, label=f"{b}" if b % 3 == 0 else None)
    ax.axhspan(0.9, 1.1, color="0.9")
    ax.set_xlabel("vctrl (V)")
    ax.set_ylabel("frequency (GHz)")
    ax.legend(title="band", fontsize=7)
    ax.set_title(f"Extracted ring's tuning curves, tt (osc bench, {orun})", fontsize=9)
    fig.tight_layout()
    fig.savefig(out / "tuning_tt.png", dpi=80)
else:
    missing.append(f"{osc} (lines 'f_b<band>_v<k>_ghz = F')")

for m in missing:
    print(f"plots: no run for {m}")
sys.exit(1 if missing else 0)
