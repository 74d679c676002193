#!/usr/bin/env python3
"""Noise benches of the phase-domain model: block noise (.noise) and the ring's impulse sensitivity function."""
import argparse
import json
import re
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from blocks import (SimulationFailed, ngspice, deck_head, osc_points, pump_current,  # noqa: E402
                    filter_values, bits, sources, osc_body, OSC_SETTLE)

ROOT = Path(__file__).resolve().parent.parent
F_START, F_STOP = 1e3, 10e9       # flicker below, white floor near f
PTS_DEC = 10
F_CHECK = 100e6                   # resolved to here: band ends at 25 MHz


def _read_wrdata(path, ncols):
    """wrdata writes x y pairs per vector: return the frequency and each y column."""
    try:
        a = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise SimulationFailed(f"{path.name}: {error}")
    if a.shape[1] != 2 * ncols or a.shape[0] < 2:
        raise SimulationFailed(f"{path.name}: {a.shape[1]} columns, {2 * ncols} expected")
    return a[:, 0], [a[:, 2 * k + 1] for k in range(ncols)]


def _printed(log, key):
    m = re.search(rf"^{key} (\S+)", log, re.M)
    if not m:
        raise SimulationFailed(f"{key} was not printed")
    return float(m.group(1))


def header_temp(header_text):
    """The corner's temperature (C) from its header's .temp line."""
    m = re.search(r"^\s*\.temp\s+(\S+)", header_text, re.M | re.I)
    if not m:
        raise SimulationFailed("the header sets no .temp")
    return float(m.group(1))


# ---------------------------------------------------------------- vtoi and the ring's starving stacks
def _ring_device(name, mult):
    """Model and size words of one stage-1 ring device in cells/vco.spice."""
    text = (ROOT / "cells" / "vco.spice").read_text()
    m = re.search(rf"^{name}\s+\S+\s+\S+\s+\S+\s+\S+\s+(sky130_fd_pr__\S+(?:\s+\w+=\S+)+)\s*$", text, re.M)
    if not m:
        raise SimulationFailed(f"ring_sources: no device {name} in cells/vco.spice")
    words = m.group(1).split()
    own = [w for w in words if w.lower().startswith("m=")]
    k = int(own[0].split("=")[1]) if own else 1
    return " ".join(w for w in words if w not in own) + f" m={k * mult}"


def stack_p(k, g, mult):
    """One stage's PMOS half (starving device over the inverter's PMOS), drain held by Vmp<k> at mid."""
    return (f"XPs{k} sp{k} {g} VDD VDD {_ring_device('XMps1', mult)}\n"
            f"XPi{k} dp{k} 0 sp{k} VDD {_ring_device('XMpi1', mult)}\n"
            f"Vmp{k} dp{k} mid 0")


def stack_n(k, g, mult):
    """One stage's NMOS half (inverter's NMOS over the starving device), drain held by Vmn<k> at mid."""
    return (f"XNs{k} sn{k} {g} 0 0 {_ring_device('XMns1', mult)}\n"
            f"XNi{k} dn{k} VDD sn{k} 0 {_ring_device('XMni1', mult)}\n"
            f"Vmn{k} mid dn{k} 0")


def ring_sources(run_dir, head, vdd, vctrl):
    """vtoi's noise referred to vctrl and the ring's starving-stack current noise, at vctrl."""
    body = [f"Vdd VDD 0 {vdd}", f"Ven en 0 {vdd}", f"Vc vctrl 0 dc {vctrl:.5f} ac 1",
            "Xvtoi vctrl en nbias pbias VDD 0 vtoi",
            "Cw_nb nbias 0 10f", "Cw_pb pbias 0 10f", f"Vmid mid 0 {vdd / 2}",
            stack_p("a", "pbias", 3), stack_n("a", "nbias", 3),
            "Bsa sa 0 V = (i(vmpa) + i(vmna)) / 3",
            "Vgp gp 0 1.0", "Vgn gn 0 0.7",
            stack_p("b", "gp", 1), stack_n("b", "gn", 1),
            "Bsp sp 0 V = i(vmpb)", "Bsn sn 0 V = i(vmnb)",
            ".control",
            "op",
            "let vp = v(pbias)", "let vn = v(nbias)",
            "echo \"rs_pbias $&vp\"", "echo \"rs_nbias $&vn\"",
            "alter vgp dc = vp", "alter vgn dc = vn",
            "op",
            "let ip = i(vmpb)", "let in = i(vmnb)", "let ga = v(sa)",
            "echo \"rs_ip $&ip\"", "echo \"rs_in $&in\"",
            "ac lin 1 1meg 1meg",
            "let cin = abs(imag(i(vc)))/(2*pi*1e6)", "echo \"rs_cin $&cin\"",
            f"noise v(sa) vc dec {PTS_DEC} {F_START:g} {F_STOP:g}",
            "setplot previous", "wrdata rs_a.txt onoise_spectrum inoise_spectrum",
            f"noise v(sp) vc dec {PTS_DEC} {F_START:g} {F_STOP:g}",
            "setplot previous", "wrdata rs_p.txt onoise_spectrum",
            f"noise v(sn) vc dec {PTS_DEC} {F_START:g} {F_STOP:g}",
            "setplot previous", "wrdata rs_n.txt onoise_spectrum",
            ".endc", ".end"]
    for name in ("rs_a.txt", "rs_p.txt", "rs_n.txt"):
        (run_dir / name).unlink(missing_ok=True)
    log = ngspice(run_dir, "ring_sources", head + "\n".join(body) + "\n")
    f, (on_a, in_a) = _read_wrdata(run_dir / "rs_a.txt", 2)
    f_p, (on_p,) = _read_wrdata(run_dir / "rs_p.txt", 1)
    f_n, (on_n,) = _read_wrdata(run_dir / "rs_n.txt", 1)
    if not (np.allclose(f, f_p) and np.allclose(f, f_n)):
        raise SimulationFailed("ring_sources: the three .noise runs have different frequencies")
    gain2 = on_a ** 2 / in_a ** 2
    s_p, s_n = on_p ** 2, on_n ** 2
    s_vtoi_out = on_a ** 2 - (s_p + s_n) / 3
    # vtoi's share: resolved in band, floored above
    band = f <= F_CHECK
    if np.any(s_vtoi_out[band] <= 0.1 * on_a[band] ** 2):
        raise SimulationFailed("ring_sources: vtoi's share is not resolved below 100 MHz")
    s_vtoi_out = np.maximum(s_vtoi_out, 1e-3 * (s_p + s_n) / 3)
    return dict(f=f, s_vtoi_v2=s_vtoi_out / gain2, s_p_a2=s_p, s_n_a2=s_n,
                i_p=_printed(log, "rs_ip"), i_n=_printed(log, "rs_in"),
                gain_a_per_v=float(np.sqrt(np.median(gain2))), c_in=_printed(log, "rs_cin"),
                pbias=_printed(log, "rs_pbias"), nbias=_printed(log, "rs_nbias"))


# ---------------------------------------------------------------- pump
def pump_noise(run_dir, head, vdd, code, vout):
    """Output current noise of bias + cp with UP and DN both on, out held at vout: dict(f, s_i_a2, i_net)."""
    lev = bits(code, 6, "code")
    body = [f"Vdd VDD 0 {vdd}", sources({"en": 1, "sel1": 0, "sel0": 1, "hold": 0, "late": 0, **lev}, vdd),
            "Xbias en 0 sel1 sel0 iref vforce VDD 0 bias",
            "Xcp up upb dn dnb hold late code5 code4 code3 code2 code1 code0 iref out VDD 0 cp",
            "Cw_iref iref 0 10f", "Cw_vf vforce 0 10f",
            f"Vout out 0 dc {vout:.4f} ac 1",
            f"Vup up 0 {vdd}", "Vupb upb 0 0", f"Vdn dn 0 {vdd}", "Vdnb dnb 0 0",
            "Bo o 0 V = i(vout)",
            ".control", "op", "let inet = i(vout)", "echo \"pn_inet $&inet\"",
            f"noise v(o) vout dec {PTS_DEC} {F_START:g} {F_STOP:g}",
            "setplot previous", "wrdata pn.txt onoise_spectrum",
            ".endc", ".end"]
    (run_dir / "pn.txt").unlink(missing_ok=True)
    log = ngspice(run_dir, "pump_noise", head + "\n".join(body) + "\n")
    f, (on,) = _read_wrdata(run_dir / "pn.txt", 1)
    return dict(f=f, s_i_a2=on ** 2, i_net=_printed(log, "pn_inet"))


# ---------------------------------------------------------------- reference buffer
def refbuf_jitter(run_dir, head, vdd, c_load=30e-15, t_ramp=250e-12, delta=0.005):
    """Timing jitter per rising edge of refbuf (s rms), driven as in the loop."""
    tran = [f"Vdd VDD 0 {vdd}",
            f"Vsrc src 0 dc 0 ac 1 pulse(0 {vdd} 1n {t_ramp:.4g} {t_ramp:.4g} 9.75n 20n)",
            "Rsrc src in 50", "Xrb in out VDD 0 refbuf", f"Cl out 0 {c_load:.4g}",
            f".nodeset v(out)=0 v(xrb.s)={vdd}",   # the op inside the hysteresis: the rising branch
            ".option method=trap", ".control",
            # rising trip: dc sweep keeps hysteresis
            f"dc vsrc 0 {vdd} 1m",
            f"meas dc vtrip when v(xrb.s)={vdd / 2} fall=1",
            "set vtr = $&vtrip",
            "echo \"rb_vtrip $vtr\"",
            "tran 1p 6n 0 1p",
            "meas tran ttrip when v(in)=$vtr rise=1",
            f"meas tran tout when v(out)={vdd / 2} rise=1",
            "let slope = deriv(v(in))",
            "meas tran sl find slope at=ttrip",
            "let dly = tout - ttrip",
            "echo \"rb_slope $&sl\"", "echo \"rb_delay $&dly\"",
            f"let vop = $vtr - {delta}",
            "alter vsrc dc = vop",
            "op", "let vo = v(out)", "echo \"rb_vout $&vo\"", "let vs = v(xrb.s)", "echo \"rb_vs $&vs\"",
            f"noise v(xrb.s) vsrc dec {PTS_DEC} {F_START:g} {F_STOP:g}",
            "setplot previous", "wrdata rb.txt inoise_spectrum",
            ".endc", ".end"]
    (run_dir / "rb.txt").unlink(missing_ok=True)
    log = ngspice(run_dir, "refbuf", head + "\n".join(tran) + "\n")
    v_trip, slope, delay = (_printed(log, k) for k in ("rb_vtrip", "rb_slope", "rb_delay"))
    if _printed(log, "rb_vout") > vdd / 2:
        raise SimulationFailed("refbuf: the noise op point is not on the rising branch (out high)")
    if not (slope > 0 and delay > 0):
        raise SimulationFailed(f"refbuf: slope {slope} or delay {delay} not positive")
    f, (inn,) = _read_wrdata(run_dir / "rb.txt", 1)
    f_bw = 1 / (2 * delay)
    sel = f <= f_bw
    fg = np.append(f[sel], f_bw)
    sg = np.append(inn[sel] ** 2, np.interp(np.log(f_bw), np.log(f), inn ** 2))
    v_rms = float(np.sqrt(np.trapezoid(sg, fg)))
    return dict(sigma_t=v_rms / slope, v_trip=v_trip, slope_in=slope, delay=delay, f=f, s_in_v2=inn ** 2,
                v_rms=v_rms)


# ---------------------------------------------------------------- the ring's ISF
def vco_with_nodes(netlist_text):
    """The vco subcircuit of the netlist, renamed vco_isf with its ring nodes n1 n2 n3 as ports."""
    m = re.search(r"^\.subckt\s+vco\b(.*?)$(.*?)^\.ends\b.*?$", netlist_text, re.M | re.S | re.I)
    if not m:
        raise SimulationFailed("isf: no vco subcircuit in the netlist")
    return f".subckt vco_isf{m.group(1)} n1 n2 n3{m.group(2)}.ends vco_isf\n"


def ring_isf(run_dir, head, netlist_text, vdd, band, vctrl, f_est, kicks=32, spacing=2, q=2e-15,
             t_settle=OSC_SETTLE):
    """Phase shift per charge kick on n1 at `kicks` phases spread over one period."""
    period = 1 / f_est
    step = period / 200
    every = (spacing + 1 / kicks) * period
    t_kick0 = t_settle + 0.3 * period
    t_stop = t_kick0 + (kicks + 1) * every
    t_edge, t_flat = 4e-12, 4e-12
    amp = q / (t_edge + t_flat)                    # trapezoid: charge = amp (tr/2 + pw + tf/2)
    b = bits(band, 4, "band")
    # the loop's ck load (blocks.osc_body), vco as vco_isf
    body = []
    for line in osc_body(vdd):
        w = line.split()
        if w[0].lower() == "vc":
            line = f"Vc vctrl 0 {vctrl:.5f}"
        elif re.fullmatch(r"vb[0-3]", w[0].lower()):
            i = int(w[0][2])
            line = f"Vb{i} band{i} 0 {vdd if b[f'band{i}'] else 0}"
        elif w[0].lower() == "xvco":
            if w[-1] != "vco":
                raise SimulationFailed(f"isf: unexpected vco line in the oscillator bench: {line}")
            line = " ".join(w[:-1] + ["n1", "n2", "n3", "vco_isf"])
        body.append(line)
    if not any(x.lower().startswith("xvco ") and x.endswith("vco_isf") for x in body):
        raise SimulationFailed("isf: the oscillator bench has no vco instance")
    body += [
            f"Ik 0 n1 pulse(0 0 {t_kick0:.6g} {t_edge:.3g} {t_edge:.3g} {t_flat:.3g} {every:.6g})",
            ".options klu", ".control",
            f"tran {step:.4g} {t_stop:.6g} 0 {step:.4g} uic",
            "wrdata isf_base.txt v(n1) v(n3)",
            "destroy all",
            f"alter @ik[pulse] = [ 0 {amp:.6g} {t_kick0:.6g} {t_edge:.3g} {t_edge:.3g} {t_flat:.3g} {every:.6g} ]",
            f"tran {step:.4g} {t_stop:.6g} 0 {step:.4g} uic",
            "wrdata isf_kick.txt v(n1)",
            ".endc", ".end"]
    for name in ("isf_base.txt", "isf_kick.txt"):
        (run_dir / name).unlink(missing_ok=True)
    ngspice(run_dir, "isf", head + vco_with_nodes(netlist_text) + "\n".join(body) + "\n")
    t0, (n1_0, n3_0) = _read_wrdata(run_dir / "isf_base.txt", 2)
    t1, (n1_1,) = _read_wrdata(run_dir / "isf_kick.txt", 1)
    from model import isf
    try:
        return isf.kicks_to_isf(t0, n1_0, n3_0, t1, n1_1, vdd, t_kick0 + t_edge + t_flat / 2, every, kicks, q)
    except ValueError as error:
        raise SimulationFailed(str(error))


# ---------------------------------------------------------------- design run
# PFD reset overlap by corner (pfd notes, results)
PFD_T_ON = {"tt": 215.5e-12, "ss": 301.5e-12, "ff": 145e-12, "sf": 177e-12, "fs": 235.5e-12}
CELLS = ["refbuf", "pfd", "cp", "lpf", "vtoi", "bias", "vco", "clkbuf", "div2", "div23"]
FREF = 50e6
VDD_OF = {"tt": 1.8, "ss": 1.71, "ff": 1.89, "sf": 1.71, "fs": 1.89}


def lock_point(run_dir, head, vdd, n):
    """Band, pump code, lock vctrl and Kv by the logic's rule on measured frequencies (as the loop bench)."""
    import rule
    v_lo, v_mid, v_hi = (t * vdd for t in rule.TAPS)
    f_mid = osc_points(run_dir, head, vdd, [(b, v_mid) for b in range(16)])
    curves = {b: {v_mid: f_mid[b]} for b in range(16)}

    def measure(band, v):
        if v not in curves[band]:
            curves[band][v] = osc_points(run_dir, head, vdd, [(band, v)])[0]
        return curves[band][v]

    cal = rule.calibrate(n, lambda b: measure(b, v_mid), lambda b: (measure(b, v_lo), measure(b, v_hi)))
    band, code = cal["band"], cal["code"]
    window = [round(x, 4) for x in np.arange(0.5, vdd - 0.5 + 1e-9, 0.1)]
    fw = np.array(osc_points(run_dir, head, vdd, [(band, v) for v in window]))
    vw = np.array(window)
    f_target = n * FREF
    if not (fw.min() <= f_target <= fw.max()):
        raise SimulationFailed(f"band {band} does not reach {f_target / 1e9:.3f} GHz in the window")
    order = np.argsort(fw)
    v_lock = float(np.interp(f_target, fw[order], vw[order]))
    kv = float(np.interp(v_lock, vw[1:] - 0.05, np.diff(fw) / 0.1))
    return dict(band=band, code=code, v_lock=v_lock, kv=kv, f_lock=f_target)


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--mdiv", type=int, default=10)
    ap.add_argument("--kicks", type=int, default=32)
    a = ap.parse_args()
    from model import freq, noise

    header = ROOT / "build" / "dev" / f"header_{a.corner}.spice"
    if not header.exists():
        sys.exit(f"noise: no {header} (make dev-headers)")
    vdd = VDD_OF[a.corner]
    n = 2 * a.mdiv
    run_dir = ROOT / "build" / "model" / f"noise_{a.corner}"
    run_dir.mkdir(parents=True, exist_ok=True)
    netlist = run_dir / "cells.spice"
    netlist.write_text("".join((ROOT / "cells" / f"{c}.spice").read_text() for c in CELLS))
    netlist_text = netlist.read_text()
    head = deck_head("misty-lock noise bench", header, netlist)
    temp_c = header_temp(header.read_text())
    times = {}
    try:
        t = time.time()
        lp = lock_point(run_dir / "lock", head, vdd, n)
        times["lock_point"] = time.time() - t
        t = time.time()
        i_up, i_dn, _ = pump_current(run_dir / "pump", head, vdd, lp["code"], lp["v_lock"])
        fv = filter_values(run_dir / "filter", header, netlist_text)
        times["pump_filter"] = time.time() - t
        t = time.time()
        rs = ring_sources(run_dir / "ring_sources", head, vdd, lp["v_lock"])
        times["ring_sources"] = time.time() - t
        t = time.time()
        pn = pump_noise(run_dir / "pump_noise", head, vdd, lp["code"], lp["v_lock"])
        times["pump_noise"] = time.time() - t
        t = time.time()
        rb = refbuf_jitter(run_dir / "refbuf", head, vdd)
        times["refbuf_jitter"] = time.time() - t
        t = time.time()
        ri = ring_isf(run_dir / "isf", head, netlist_text, vdd, lp["band"], lp["v_lock"], lp["f_lock"],
                      kicks=a.kicks)
        times["ring_isf"] = time.time() - t
    except SimulationFailed as error:
        print(f"noise: simulation failed: {error}", file=sys.stderr)
        sys.exit(1)

    icp = 0.5 * (i_up + i_dn)
    loop = dict(icp=icp, kv=lp["kv"], n=n, fref=FREF, temp_c=temp_c,
                r2=fv["XR2"], r3=fv["XR3"], c1=fv["XC1"], c2=fv["XC2"],
                c3=fv["XC3"] + rs["c_in"] + 10e-15)          # + vtoi's gate + 10 fF route
    cl = freq.closed_loop(loop["icp"], loop["kv"], n, loop["r2"], loop["r3"], loop["c1"], loop["c2"], loop["c3"])
    from model import isf as isfm
    gam = isfm.isf_figures(ri)
    src = noise.block_sources(rs, pn, rb, ri, PFD_T_ON[a.corner], FREF, noise.divider_noise(a.corner))
    jit = noise.jitter_by_source(loop, src)
    psd = noise.phase_noise_by_source(loop, src)

    print(f"# corner {a.corner}, M = {a.mdiv}, N = {n}, T = {temp_c} C; design run (dev header, cells/)")
    print(f"band = {lp['band']}\ncode = {lp['code']}\nvctrl_lock_v = {lp['v_lock']:.4f}")
    print(f"kv_mhz_per_v = {lp['kv'] / 1e6:.2f}\nicp_ua = {icp * 1e6:.3f}")
    print(f"loop_gain_a_hz_per_v = {icp * lp['kv'] / n:.1f}")
    for k in ("XR2", "XR3"):
        print(f"lpf_{k.lower()}_kohm = {fv[k] / 1e3:.3f}")
    for k in ("XC1", "XC2", "XC3"):
        print(f"lpf_{k.lower()}_pf = {fv[k] * 1e12:.4f}")
    print(f"vtoi_cin_ff = {rs['c_in'] * 1e15:.2f}\nc3_total_pf = {loop['c3'] * 1e12:.4f}")
    print(f"bw_mhz = {cl['bw_hz'] / 1e6:.3f}\npeaking_db = {cl['peaking_db']:.3f}\npm_deg = {cl['pm_deg']:.2f}"
          f"\nfc_mhz = {cl['fc_hz'] / 1e6:.3f}")
    print(f"stack_current_p_ma = {rs['i_p'] * 1e3:.3f}\nstack_current_n_ma = {rs['i_n'] * 1e3:.3f}")
    print(f"isf_gamma_rms_rad_per_fc = {gam['gamma_rms'] * 1e-15:.4g}\n"
          f"isf_gamma_dc_rad_per_fc = {gam['gamma_dc'] * 1e-15:.4g}")
    print(f"isf_gamma_dc_p_rad_per_fc = {gam['gamma_dc_p'] * 1e-15:.4g}\n"
          f"isf_gamma_dc_n_rad_per_fc = {gam['gamma_dc_n'] * 1e-15:.4g}")
    print(f"refbuf_sigma_t_fs = {rb['sigma_t'] * 1e15:.2f}\nrefbuf_trip_v = {rb['v_trip']:.3f}\n"
          f"refbuf_delay_ps = {rb['delay'] * 1e12:.1f}")
    print(f"pump_on_net_ua = {pn['i_net'] * 1e6:.3f}\npfd_overlap_ps = {PFD_T_ON[a.corner] * 1e12:.1f}")
    fo = [1e4, 1e5, 1e6, 1e7]
    ring_free = np.interp(np.log(fo), np.log(src["f"]), np.log(src["ring_phi_free"]))
    for f_off, v in zip(fo, ring_free):
        print(f"ring_free_l_dbc_hz_{int(f_off / 1e3)}k = {10 * np.log10(np.exp(v) / 2):.1f}")
    for k, v in jit.items():
        print(f"jitter_{k}_ps = {v:.3f}")
    for k, v in times.items():
        print(f"wall_{k}_s = {v:.1f}")
    out = dict(corner=a.corner, mdiv=a.mdiv, loop=loop, closed=cl, jitter=jit, isf=gam,
               f=psd["f"].tolist(), psd={k: v.tolist() for k, v in psd.items() if k != "f"},
               command=f"python3 benches/noise.py --corner {a.corner} --mdiv {a.mdiv}")
    (run_dir / "jitter.json").write_text(json.dumps(out, indent=1))


if __name__ == "__main__":
    main()
