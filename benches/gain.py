#!/usr/bin/env python3
"""The gain bench: the model's frequency domain alone, its rows (bandwidth, peaking, pump match) for M = 9, 10, 11;
the loop's gain is the pfd and pump's small-signal gain measured at each M's code and lock point."""
import argparse
import os
import sys
import time
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE.parent))
import blocks  # noqa: E402
import model_bench  # noqa: E402
import noise as noise_bench  # noqa: E402
from blocks import deck_head  # noqa: E402
from model import sequencer  # noqa: E402


# the charge curve's points for the slope: the model bench's within +-50 ps
SS_PHASES_PS = tuple(p for p in model_bench.PHASES_PS if abs(p) <= 50)


def measure(header, netlist, run_dir, vdd, mdivs=model_bench.MDIVS):
    """The ring where the rule looks and Kv there, then the pump over the window, the filter and the pfd + cp charge
    near zero phase error at once."""
    head = deck_head("misty-lock gain bench", header, netlist)
    pkg = sequencer.read_pkg()
    ns = [2 * m for m in mdivs]
    wall = {}
    t = time.time()
    cals, cache, rounds, lock = model_bench.measure_ring(run_dir, head, vdd, ns, pkg)
    wall["ring"] = time.time() - t
    # the codes the rule picks
    codes = sorted({sequencer.code_of(pkg, n, cals[n]["d"]) for n in ns})
    v_win = model_bench.window(vdd)
    tasks = model_bench.gain_tasks(run_dir, head, header, Path(netlist).read_text(), vdd, codes, v_win)
    # the pfd and pump's small-signal gain at each M's code and lock point
    tasks.update(model_bench.charge_tasks(run_dir, head, vdd, pkg, cals, lock, ns, SS_PHASES_PS))
    got = model_bench.run_at_once(tasks, wall)
    return dict(pkg=pkg, cals=cals, cache=cache, rounds=rounds, lock=lock, codes=codes, v_win=v_win,
                pw=got["pump"], fv=got["filter"], sweep={n: got[f"charge_{n}"] for n in ns},
                temp_c=noise_bench.header_temp(Path(header).read_text()), wall=wall)


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    ap.add_argument("--dir", default=None, help="dev only: run folder")
    ap.add_argument("--vdd", type=float, default=None, help="dev only: supply (V) at the corner's process")
    ap.add_argument("--temp", type=float, default=None, help="dev only: temperature (C) at the corner's process")
    a = ap.parse_args()
    t_start = time.time()
    dev = "--dir, --vdd and --temp" if (a.dir or a.vdd is not None or a.temp is not None) else ""
    corner, header, netlist, run_dir, vdd = model_bench.setup("gain", a.corner, dev, a.dir, a.vdd, a.temp)
    meas = model_bench.or_exit("gain", lambda: measure(header, netlist, run_dir, vdd))
    model_bench.head_lines("gain", corner, vdd, meas)
    for m in model_bench.MDIVS:
        model_bench.gain_lines(m, meas)
    for k, v in meas["wall"].items():
        print(f"wall_{k}_s = {v:.1f}")
    print(f"sim_wall_s = {time.time() - t_start:.1f}")
    print("\n".join(blocks.cpu_lines()))


if __name__ == "__main__":
    main()
