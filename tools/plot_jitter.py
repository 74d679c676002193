#!/usr/bin/env python3
"""Plot the output phase noise by source from a design run of the noise bench."""
import argparse
import json
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
LABELS = {"ring": "ring (ISF)", "vtoi": "V to I", "filter_r2": "filter R2", "filter_r3": "filter R3",
          "pump": "pump + bias", "refbuf": "reference buffer", "total": "total"}


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--corner", default="tt")
    a = ap.parse_args()
    # benches/noise.py's output
    src = ROOT / "build" / "model" / f"noise_{a.corner}" / "jitter.json"
    if not src.exists():
        sys.exit(f"plot_jitter: no {src} (run benches/noise.py --corner {a.corner} first)")
    d = json.loads(src.read_text())
    out = ROOT / "doc" / "img" / f"jitter_{a.corner}.png"
    draw(d, out, f"{d['command']} (dev header, cells/)")
    print(f"wrote {out}")


def draw(d, out, run):
    f = np.array(d["f"])
    fig, ax = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    for k, label in LABELS.items():
        s = np.array(d["psd"][k])
        style = dict(color="k", lw=2) if k == "total" else dict(lw=1.2)
        ax.semilogx(f, 10 * np.log10(np.maximum(s, 1e-30) / 2),
                    label=f"{label}: {d['jitter'][k]:.2f} ps", **style)
    cl = d["closed"]
    ax.set_xlim(f[0], f[-1])
    db = [10 * np.log10(max(np.max(d["psd"][k]), 1e-30) / 2) for k in LABELS]
    ax.set_ylim(10 * np.floor(min(db) / 10) - 40, 10 * np.ceil(max(db) / 10) + 10)
    ax.set_xlabel("offset frequency (Hz)")
    ax.set_ylabel("L(f) (dBc/Hz)")
    ax.set_title(f"Output phase noise by source, {d['corner']}, N = {2 * d['mdiv']} "
                 f"(bw {cl['bw_hz'] / 1e6:.2f} MHz)", fontsize=10)
    ax.grid(True, which="both", lw=0.3)
    ax.legend(fontsize=7, loc="upper right", title="jitter 10 kHz to 25 MHz, rms", title_fontsize=7)
    # name the run
    fig.text(0.01, 0.01, f"run: {run}; plot: tools/plot_jitter.py", fontsize=6)
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    fig.savefig(out, dpi=80)
    plt.close(fig)


if __name__ == "__main__":
    main()
