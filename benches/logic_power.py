#!/usr/bin/env python3
"""The logic's power in one mode: OpenROAD's report_power on the routed design (flow/power.tcl), plus the
switching of its clock pins' own nets, which report_power leaves out (driven from outside the logic)."""
import argparse
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
NUM = r"[-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?"


def main():
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--mode", choices=["standby", "locked"], required=True)
    ap.add_argument("--lib", required=True, help="Liberty file")
    ap.add_argument("--vdd", type=float, required=True, help="the Liberty's supply, V")
    ap.add_argument("--res", required=True, help="the flow's results folder (6_final.odb, .sdc, .spef)")
    ap.add_argument("--out", required=True, help="folder for the log and the report")
    ap.add_argument("--fcnt-ns", type=float, default=8.0, help="locked: fcnt's period (8 ns: M = 10, 1.0 GHz)")
    a = ap.parse_args()
    os.makedirs(a.out, exist_ok=True)
    env = dict(os.environ, POWER_ODB=f"{a.res}/6_final.odb", POWER_SDC=f"{a.res}/6_final.sdc",
               POWER_SPEF=f"{a.res}/6_final.spef", POWER_LIB=a.lib, POWER_MODE=a.mode,
               POWER_FCNT_NS=str(a.fcnt_ns), POWER_REPORT=f"{a.out}/power_{a.mode}.rpt")
    for k in ("POWER_ODB", "POWER_SDC", "POWER_SPEF", "POWER_LIB"):
        if not os.path.isfile(env[k]) or os.path.getsize(env[k]) == 0:
            sys.exit(f"# logic_power: {env[k]} missing or empty")
    log = f"{a.out}/power_{a.mode}.log"
    with open(log, "w") as f:
        r = subprocess.run(["timeout", "600", "openroad", "-exit", "-no_splash", "-threads", "1",
                            f"{ROOT}/flow/power.tcl"], env=env, stdout=f, stderr=subprocess.STDOUT)
    text = open(log).read()
    if r.returncode != 0 or "flow_power: done" not in text:
        sys.exit(f"# logic_power: flow/power.tcl failed (exit {r.returncode}, log {log})")
    m = re.search(rf"^flow_power: {a.mode} internal ({NUM}) switching ({NUM}) leakage ({NUM}) total ({NUM}) W$",
                  text, re.M)
    pins = re.findall(rf"^flow_power: {a.mode} pin (\S+) net ({NUM}) pF at ({NUM}) Hz$", text, re.M)
    if not m or not pins:
        sys.exit(f"# logic_power: unparsed report (log {log})")
    p_int, p_sw, p_leak, p_cells = (float(x) for x in m.groups())
    p_pins = sum(float(c) * 1e-12 * a.vdd ** 2 * float(f) for _, c, f in pins)
    total = p_cells + p_pins
    for line in re.findall(rf"^flow_power: {a.mode}: .*$", text, re.M):
        print("# " + line[len("flow_power: "):])
    pin_txt = ", ".join(f"{n} {float(c) * 1e3:.1f} fF at {float(f) / 1e6:.1f} MHz" for n, c, f in pins)
    print(f"# logic {a.mode} ({os.path.basename(a.lib)}, {a.vdd} V): cells {p_cells * 1e6:.3f} uW (internal "
          f"{p_int * 1e6:.3f}, switching {p_sw * 1e6:.3f}, leakage {p_leak * 1e6:.4f}), clock pins' own nets "
          f"{p_pins * 1e6:.3f} uW ({pin_txt}); report {env['POWER_REPORT']}")
    print(f"logic_power: total_w {total:.6e} leakage_w {p_leak:.6e} current_ua {total / a.vdd * 1e6:.6f} "
          f"leakage_ua {p_leak / a.vdd * 1e6:.6f}")


if __name__ == "__main__":
    main()
