import re

from blocks import SimulationFailed, ngspice, bits


def pump_window(run_dir, head, vdd, codes, volts):
    """Pump currents, hold and switch leakage, vtoi's Cg."""
    codes = list(codes)
    volts = [float(v) for v in volts]
    lev = {"en": 1, "sel1": 0, "sel0": 1, "hold": 0, "late": 0, "force": 0, "forceb": 1,
           **bits(codes[0], 6, "code")}
    src = "".join(f"V{k} {k} 0 {vdd if v else 0}\n" for k, v in lev.items())
    body = [f"Vdd VDD 0 {vdd}", src.rstrip("\n"),
            # bias + cp, output held
            "Xbias en force sel1 sel0 iref vforce VDD 0 bias",
            "Xcp up upb dn dnb hold late code5 code4 code3 code2 code1 code0 iref out VDD 0 cp",
            "Cw_iref iref 0 10f", "Cw_vf vforce 0 10f",
            "Vout out 0 0.9",
            f"Vup up 0 {vdd}", "Vupb upb 0 0", "Vdn dn 0 0", f"Vdnb dnb 0 {vdd}",
            # lpf, force low: its nodes held
            "Xlpf c1n vct vforce force forceb VDD 0 lpf",
            "Vc1 c1n 0 0.9", "Vc3 vct 0 0.9",
            # vtoi: input capacitance
            "Xvtoi vg en nbias pbias VDD 0 vtoi",
            "Vg vg 0 dc 0.9 ac 1",
            ".control"]
    for c in codes:
        b = bits(c, 6, "code")
        body += [f"alter vcode{i} dc = {vdd if b[f'code{i}'] else 0}" for i in range(6)]
        for k, v in enumerate(volts):
            body += [f"alter vout dc = {v:.4f}", f"alter vc1 dc = {v:.4f}", f"alter vc3 dc = {v:.4f}",
                     "alter vup dc = {0}".format(vdd), "alter vupb dc = 0", "alter vdn dc = 0",
                     "alter vdnb dc = {0}".format(vdd), "alter vhold dc = 0",
                     "op", "let iup = i(vout)", f"echo \"pw {c} {k} up $&iup\"",
                     "alter vup dc = 0", f"alter vupb dc = {vdd}", f"alter vdn dc = {vdd}", "alter vdnb dc = 0",
                     "op", "let idn = -i(vout)", f"echo \"pw {c} {k} dn $&idn\"",
                     "alter vdn dc = 0", f"alter vdnb dc = {vdd}", f"alter vhold dc = {vdd}",
                     "op", "let ioff = i(vout)", "let isw = i(vc1) + i(vc3)",
                     f"echo \"pw {c} {k} off $&ioff\"", f"echo \"pw {c} {k} sw $&isw\""]
    for k, v in enumerate(volts):
        body += [f"alter vg dc = {v:.4f}", "ac lin 1 1meg 1meg",
                 "let cg = abs(imag(i(vg))) / (2 * pi * 1e6)", f"echo \"cg {k} $&cg\""]
    body += [".endc", ".end"]
    log = ngspice(run_dir, "pumpleak", head + "\n".join(body) + "\n")
    out = {"up": {}, "dn": {}, "off": {}, "sw": [None] * len(volts), "cg": [None] * len(volts)}
    for c in codes:
        for d in ("up", "dn", "off"):
            out[d][c] = [None] * len(volts)
    for m in re.finditer(r"^pw (\d+) (\d+) (up|dn|off|sw) (\S+)", log, re.M):
        c, k, what = int(m.group(1)), int(m.group(2)), m.group(3)
        if what == "sw":
            out["sw"][k] = float(m.group(4))
        else:
            out[what][c][k] = float(m.group(4))
    for m in re.finditer(r"^cg (\d+) (\S+)", log, re.M):
        out["cg"][int(m.group(1))] = float(m.group(2))
    missing = [(d, c) for d in ("up", "dn", "off") for c in codes if None in out[d][c]]
    if missing or None in out["sw"] or None in out["cg"]:
        raise SimulationFailed(f"pumpleak: values missing ({missing[:3]})")
    return out


def guard_stop(run_dir, head, vdd, v_guard, code_guard):
    """Guard stop time (s) and charge let through (C)."""
    glev = {"en": 1, "arm": 1, **{f"g{i}": (code_guard >> i) & 1 for i in range(6)}}
    gbody = [f"Vdd VDD 0 {vdd}", "".join(f"V{k} {k} 0 {vdd if v else 0}\n" for k, v in glev.items()).rstrip("\n"),
             # guard: ref stops after 2 ns
             "Vrefp refp 0 pulse(0 {0} 2n 100p 100p 9.9n 20n)".format(vdd),
             "Bref gref 0 V = v(refp) * (time < 12e-9 ? 1 : 0)",
             "Vfd gfdiv 0 pulse(0 {0} 2n 100p 100p 9.9n 20n)".format(vdd),
             "Vclr gclr 0 pwl(0 {0} 1n {0} 1.1n 0)".format(vdd),
             "Xgpfd gref gfdiv 0 arm gclr gup gupb gdn gdnb gwin glate VDD 0 pfd",
             "Xgbias en 0 0 0 giref gvforce VDD 0 bias",
             "Xgcp gup gupb gdn gdnb 0 glate g5 g4 g3 g2 g1 g0 giref gout VDD 0 cp",
             f"Vgout gout 0 {v_guard:.4f}",
             "Cw_gup gup 0 10f", "Cw_gupb gupb 0 10f", "Cw_gdn gdn 0 10f", "Cw_gdnb gdnb 0 10f",
             "Cw_glate glate 0 10f", "Cw_giref giref 0 10f", "Cw_gvf gvforce 0 10f",
             ".options method=trap klu", ".control",
             "tran 5p 30n 0 5p",
             "let ia = abs(i(vgout))",
             "meas tran ipk max ia from=22n to=25n",
             "let thr = 0.1 * ipk",
             "meas tran toff when ia=thr fall=last",
             "meas tran q integ i(vgout) from=21n to=30n",
             "let tg = toff - 22n",
             "echo \"guard $&tg $&q $&ipk\"",
             ".endc", ".end"]
    log = ngspice(run_dir, "guard", head + "\n".join(gbody) + "\n")
    g = re.search(r"^guard (\S+) (\S+) (\S+)", log, re.M)
    if not g:
        raise SimulationFailed("guard: no stop time printed")
    t_guard, q_guard = float(g.group(1)), float(g.group(2))
    if not (0 < t_guard < 20e-9):
        raise SimulationFailed(f"guard: guard time {t_guard} s is not a pump stop")
    return t_guard, q_guard
