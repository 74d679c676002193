#!/usr/bin/env python3
"""The cosim bench: the RTL (pll_logic) in one d_cosim instance driving the transistor cells through their pins.

The RTL and the kit cell models it instantiates (tb/cells.sv) are compiled by Verilator through ngspice's
vlnggen into one shared library, loaded by one d_cosim instance with one input vector and one output vector
(benches/cosim_logic.v). Each pin to an analog cell leaves through a transistor-level kit buffer
(sky130_fd_sc_hd__buf_2, from the kit's spice netlist); the bridges' edges are set, not left at 1 ns.

Two parts (shared design review K1 and Q3; the plan's section The logic on the transistors):
- the pin check (pin_errors): through the register port and the RTL's own sequence, each bus and control
  takes values that tell its bits apart, and the transistor cell it drives answers: vforce against the tap
  the logic means, vctrl tied or free, the pump's current against the same pump at the code read back, the
  pump off under hold, the ring's frequency against the same ring with the band driven directly, the
  divider's count against 2M, iref with en low and high;
- the cold start at M = 11 (cold_start_us, force_level_error_mv): refbuf, pfd, cp, lpf, bias and vtoi on
  transistors, the ring, clkbuf and dividers as one phase twin fitted at the corner in this bench, over all
  16 bands, with fcnt = ck / 8 and M decoded from the pins with the divider cell's weights.

Under sign-off it is a command bench at tt (SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR). For design runs:
    python3 benches/cosim.py [--part pins|cold|both] [--whole]     (make cosim, make cosim-whole)
--whole runs the cold start with the ring, clkbuf and dividers on transistors instead of the twin.
"""
import argparse
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(ROOT))
from blocks import SimulationFailed, ngspice, deck_head, bits  # noqa: E402
import blocks  # noqa: E402
import edges  # noqa: E402

CELLS = ["refbuf", "pfd", "cp", "lpf", "vtoi", "bias", "vco", "clkbuf", "div2", "div23"]
FREF = 50e6
TREF = 1 / FREF
T0 = 10e-9                       # first reference rising edge
RTL = ["pll_pkg", "pll_sync", "pll_rst_sync", "pll_return_sync", "pll_gray_cnt", "pll_fcnt_dom", "pll_clk_gate",
       "pll_cal", "pll_seq", "pll_regs", "pll_logic"]
KIT_SPICE = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "spice" \
    / "sky130_fd_sc_hd.spice"
BUF = "sky130_fd_sc_hd__buf_2"  # each pin's driver: a kit buffer, as the flow puts on an output port

# the d_cosim vectors, MSB first, as benches/cosim_logic.v packs them
LOGIC_IN = (["ref", "fcnt", "win", "late", "enable", "standby", "rst_n", "reg_we", "reg_addr1", "reg_addr0"]
            + [f"reg_wdata{i}" for i in range(15, -1, -1)] + ["rsel"])
PINS = (["en", "band3", "band2", "band1", "band0", "code5", "code4", "code3", "code2", "code1", "code0", "hold",
         "force", "forceb", "sel1", "sel0", "p2", "p1", "p0", "div_rst", "pfd_rst", "arm", "clr"])
PROBES = ["win_start"] + [f"rfield{i}" for i in range(5, -1, -1)]
LOGIC_OUT = PINS + PROBES
# the bridges' edges: an input is taken at VDD / 2 within 10 ps (a flop's input stage, not 1 ns); an output
# leaves d_cosim a flop's clock-to-output after its edge and reaches the buffer in 50 ps
ADC_DELAY = 10e-12
COSIM_DELAY = 0.3e-9
DAC_EDGE = 50e-12
# register addresses and CTRL bits (rtl/pll_regs.sv)
A_CTRL, A_BAND, A_PUMP, A_STATUS = 0, 1, 2, 3
CTRL_BAND_OVR, CTRL_PUMP_OVR = 1 << 3, 1 << 4
TAPS = {0: ("vlo", "t3", 0.30), 1: ("vmid", "t5", 0.50), 2: ("vhi", "t7", 0.70)}


# ------------------------------------------------------------------------------------------------ the logic
def build_logic(out):
    """pll_logic through vlnggen (Verilator) into out/pll_cosim.so; the vectors' widths checked."""
    out.mkdir(parents=True, exist_ok=True)
    for p in out.glob("pll_cosim*"):
        shutil.rmtree(p) if p.is_dir() else p.unlink()
    shutil.copy(HERE / "cosim_logic.v", out / "pll_cosim.v")
    src = [str(ROOT / "rtl" / f"{m}.sv") for m in RTL] + [str(ROOT / "tb" / "cells.sv")]
    argv = ["ngspice", "vlnggen", "--", "-Wno-fatal", "-Wno-TIMESCALEMOD", "-Wno-WIDTHEXPAND", "-Wno-WIDTHTRUNC",
            "-Wno-ZERODLY", "--top-module", "pll_cosim"] + src + ["pll_cosim.v"]
    env = dict(os.environ, TMPDIR="/tmp")
    with open(out / "vlnggen.log", "w") as log:
        r = subprocess.run(argv, cwd=out, stdout=log, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL, env=env,
                           timeout=900)
    so = out / "pll_cosim.so"
    if r.returncode != 0 or not so.is_file():
        raise SimulationFailed(f"vlnggen: no pll_cosim.so (exit {r.returncode}, log {out / 'vlnggen.log'})")
    # vlnggen orders ports as Verilator declares them: one vector each way, so the order is the bits'
    ins = (out / "pll_cosim_obj_dir" / "inputs.h").read_text()
    outs = (out / "pll_cosim_obj_dir" / "outputs.h").read_text()
    if not re.search(rf"VL_DATA\(\w*,din,{len(LOGIC_IN) - 1},0\)", ins) or \
            not re.search(rf"VL_DATA\(\w*,dout,{len(LOGIC_OUT) - 1},0\)", outs) or \
            len(re.findall(r"VL_DATA", ins + outs)) != 2:
        raise SimulationFailed("vlnggen: the library's ports are not din[%d:0] and dout[%d:0] alone"
                               % (len(LOGIC_IN) - 1, len(LOGIC_OUT) - 1))
    return so


def kit_subckt(name):
    text = KIT_SPICE.read_text()
    m = re.search(rf"^\.subckt {re.escape(name)} .*?^\.ends", text, re.M | re.S)
    if not m:
        raise SimulationFailed(f"no {name} in {KIT_SPICE}")
    return m.group(0) + "\n"


def logic_lines(so, vdd, analog_in, digital_in=None):
    """Bridges, the d_cosim instance and the pins' kit buffers. analog_in: logic input -> analog node;
    digital_in: logic input -> a digital node (the twin's fcnt), taken without a bridge."""
    digital_in = digital_in or {}
    missing = [s for s in LOGIC_IN if s not in analog_in and s not in digital_in]
    if missing:
        raise SimulationFailed(f"cosim: no node for the logic's inputs {missing}")
    h = vdd / 2
    bridged = [s for s in LOGIC_IN if s not in digital_in]
    node = {**{s: f"lgi_{s}" for s in bridged}, **digital_in}
    lines = ["* the RTL: one d_cosim instance, inputs taken at VDD / 2, outputs a flop's delay after the edge",
             "Alog_in [" + " ".join(analog_in[s] for s in bridged) + "] [" + " ".join(f"lgi_{s}" for s in bridged)
             + "] lg_adc",
             f".model lg_adc adc_bridge in_low={h:.4g} in_high={h:.4g} rise_delay={ADC_DELAY:.3g} "
             f"fall_delay={ADC_DELAY:.3g}",
             "Alog [" + " ".join(node[s] for s in LOGIC_IN) + "] [" + " ".join(f"lgo_{s}" for s in LOGIC_OUT)
             + "] lg_rtl",
             f'.model lg_rtl d_cosim simulation="{so}" delay={COSIM_DELAY:.3g}',
             "Alog_out [" + " ".join(f"lgo_{s}" for s in LOGIC_OUT) + "] [" + " ".join(f"lga_{s}" for s in LOGIC_OUT)
             + "] lg_dac",
             f".model lg_dac dac_bridge out_low=0 out_high={vdd:.4g} out_undef={h:.4g} t_rise={DAC_EDGE:.3g} "
             f"t_fall={DAC_EDGE:.3g}",
             "* each pin through a kit buffer on VDD (the logic's supply) into its route"]
    for s in PINS:
        lines.append(f"Xlb_{s} lga_{s} 0 0 VDD VDD {s} {BUF}")
    # probes: read at the bridge, no pin
    for s in PROBES:
        lines.append(f"Rlp_{s} lga_{s} 0 1e9")
    return kit_subckt(BUF) + "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------------------------ stimulus
class Stimulus:
    """The bench's side of the logic: levels that change half a reference period before an edge."""

    def __init__(self, vdd, names):
        self.vdd = vdd
        self.ev = {n: [(0.0, 0)] for n in names}

    def at(self, cycle):
        """Half a period before reference edge `cycle` (edges at T0 + cycle TREF)."""
        return T0 + (cycle - 0.5) * TREF

    def set(self, name, cycle, level):
        self.ev[name].append((self.at(cycle), int(bool(level))))

    def write(self, cycle, addr, data):
        """One register write, taken at edge `cycle`."""
        self.set("reg_we", cycle, 1)
        self.set("reg_we", cycle + 1, 0)
        self.bus(cycle, addr, data)

    def bus(self, cycle, addr, data=None):
        for i in range(2):
            self.set(f"reg_addr{i}", cycle, (addr >> i) & 1)
        if data is not None:
            for i in range(16):
                self.set(f"reg_wdata{i}", cycle, (data >> i) & 1)

    def sources(self, prefix="st_"):
        out = []
        for name, ev in self.ev.items():
            pts, level = [(0.0, 0.0)], 0
            for t, v in sorted(ev):
                if v != level:
                    pts += [(t, level * self.vdd), (t + DAC_EDGE, v * self.vdd)]
                    level = v
            out.append(f"V{prefix}{name} {prefix}{name} 0 pwl(" + " ".join(f"{a:.6g} {b:.4g}" for a, b in pts) + ")")
        return out


def reference_source(vdd, name="ref_src"):
    """50 MHz, 200 ps edges, first rising edge at T0."""
    return f"V{name} {name} 0 PULSE(0 {vdd:.4g} {T0 - 100e-12:.6g} 200p 200p {TREF / 2 - 200e-12:.6g} {TREF:.6g})"


def grid_source(windows, step, name="grid"):
    """Breakpoints every `step` inside each window: time points for the rings without a small step elsewhere."""
    pts = [(0.0, 0)]
    k = 0
    for a, b in windows:
        for t in np.arange(a, b, step):
            k += 1
            pts.append((float(t), k % 2))
    return (f"V{name} {name} 0 pwl(" + " ".join(f"{a:.7g} {b}" for a, b in pts) + f")\nR{name} {name} 0 1e6\n")


def control(tran, name, stop=None):
    """The run: trtol back to the 7 of every other bench. With an A device in the deck ngspice sets it to 1
    unless xtrtol says otherwise, and trap's ringing then held the step near 10 ps (Failures)."""
    return [".control", "set xtrtol=7"] + ([f"stop when {stop}"] if stop else []) + \
        [tran, f"write {name}.raw", ".endc", ".end"]


def n_of_m(m):
    return 2 * m


def level(data, name, t, vdd):
    return int(np.interp(t, data["time"], edges.get(data, name)) > vdd / 2)


def value(data, name, t):
    return float(np.interp(t, data["time"], edges.get(data, name)))


def rfield(data, t, vdd):
    return sum(level(data, f"lga_rfield{i}", t, vdd) << i for i in range(6))


# ------------------------------------------------------------------------------------------------ pin check
# the pin check's schedule, in reference cycles (edges at T0 + k TREF)
PC_RST, PC_ENABLE = 2, 4                 # register reset released; enable high (START from about cycle 7)
PC_CTRL9, PC_PUMP1, PC_BAND1, PC_READ1 = 10, 12, 14, 16
PC_START_CHECK = 48                      # START: force high at vmid 0.8 us, hold high
PC_RING_A = (100, 106)                   # first trim's vlo window: band 0001, M = 9
PC_ACQ_CHECK = (268, 273)                # ACQ (from about cycle 262): force and hold low, code 1
PC_PUMP32, PC_READ32, PC_ACQ_CHECK2 = 275, 277, 300   # the pump's mirror settles in about 80 ns a decade
PC_CTRL11, PC_BAND8, PC_HOLD_CHECK = 303, 305, 313
PC_RING_B = (318, 324)                   # the new trim: band 1000, M = 11
PC_DISABLE, PC_OFF_CHECK, PC_END = 328, 336, 340
V_RING = 0.9                              # the rings' control, from a source (the lpf is the force check's)
I_FILTER = 2e-6                           # into the lpf's cpo: vctrl free with force low, tied with it high
RING_SETTLE = 30e-9                       # as the osc bench's: bias lines and the bank's plates
RING_SPAN = 70e-9                         # then at least three divided periods at M = 11
TAP_TOL_MV = 5.0                          # vforce against the tap meant (force_settle's limit)
PUMP_TOL = 0.05                           # the pump against the same pump at the code read back
RING_TOL = 0.005                          # the ring against the same ring at the band meant (steps are ~10%)


def pin_deck(so, vdd):
    names = [s for s in LOGIC_IN if s not in ("ref", "fcnt", "win", "late")]
    st = Stimulus(vdd, names)
    st.set("rst_n", PC_RST, 1)
    st.set("enable", PC_ENABLE, 1)
    st.write(PC_CTRL9, A_CTRL, CTRL_PUMP_OVR | CTRL_BAND_OVR | (9 - 8))
    st.write(PC_PUMP1, A_PUMP, 1)
    st.write(PC_BAND1, A_BAND, 0b0001)
    st.bus(PC_READ1, A_PUMP)                     # read data: PUMP, rsel low: pump_reg
    st.write(PC_PUMP32, A_PUMP, 32)
    st.bus(PC_READ32, A_PUMP)
    st.write(PC_CTRL11, A_CTRL, CTRL_PUMP_OVR | CTRL_BAND_OVR | (11 - 8))
    st.write(PC_BAND8, A_BAND, 0b1000)
    st.bus(PC_BAND8 + 2, A_PUMP)
    st.set("enable", PC_DISABLE, 0)
    body = [f"Vdd VDD 0 {vdd}", reference_source(vdd)]
    body += st.sources()
    body += ["Vwin st_win 0 0", "Vlate st_late 0 0", "Vfcnt st_fcnt 0 0"]
    body += [logic_lines(so, vdd, {**{s: f"st_{s}" for s in names}, "ref": "ref_src", "fcnt": "st_fcnt",
                                   "win": "st_win", "late": "st_late"})]
    body += [
        "* the cells the pins drive",
        "Xbias en force sel1 sel0 iref_b vforce VDD 0 bias",
        "Viref iref_b iref 0 $ iref read on its way to the pump",
        "Xlpf lcpo lvctrl vforce force forceb VDD 0 lpf",
        f"Ifil 0 lcpo {I_FILTER:.3g} $ vctrl free with force low, tied to vforce with it high",
        "Xcp pup pupb pdn pdnb hold plate code5 code4 code3 code2 code1 code0 iref pout VDD 0 cp",
        f"Vpup pup 0 {vdd}", "Vpupb pupb 0 0", "Vpdn pdn 0 0", f"Vpdnb pdnb 0 {vdd}", "Vplate plate 0 0",
        "Vpout pout 0 0.9 $ the pump's output held, its current read",
    ]
    # routes: 10 fF a pin (as the pll's), and the nodes the benches load
    body += [f"Cw_{s} {s} 0 10f" for s in PINS]
    body += ["Cw_iref iref 0 10f", "Cw_vforce vforce 0 10f", "Cw_lvctrl lvctrl 0 10f"]
    # the pins that the ring and the divider take: each loaded as the cells' inputs (the ring's band bank
    # switches, the divider's 2/3 cells), their voltages read for the second deck
    body += ["Xvco_load nbias_l pbias_l band3 band2 band1 band0 0 ck_l VDD 0 vco", "Vnb_l nbias_l 0 0",
             f"Vpb_l pbias_l 0 {vdd}", "Xdiv_load ck_dl p2 p1 p0 VDD 0 fdiv_l fcnt_l VDD 0 divider", "Vck_dl ck_dl 0 0"]
    step = 1e-9
    saves = ["i(viref)", "i(vpout)", "v(vforce)", "v(lvctrl)", "v(xbias.t3)", "v(xbias.t5)", "v(xbias.t7)"]
    saves += [f"v({s})" for s in PINS] + [f"v(lga_{s})" for s in PINS + PROBES]
    body += [".options method=trap klu", ".save " + " ".join(saves)]
    body += control(f"tran {step:.4g} {T0 + PC_END * TREF:.6g} 0 1n", "pins")
    return "\n".join(body) + "\n"


def ring_freq(data, name, win, vdd):
    t = data["time"]
    r = edges.rising(t, edges.get(data, name), vdd / 2)
    r = r[(r > win[0] + RING_SETTLE) & (r < win[1])]
    if len(r) < 11:
        return float("nan"), r
    return (len(r) - 1) / (r[-1] - r[0]), r


def pin_check(run_dir, head, vdd, so):
    """The pin check's deck, then each answer against what the logic means: (errors, lines, figures)."""
    deck = pin_deck(so, vdd)
    ngspice(run_dir, "pins", head + deck)
    data = edges.read_raw(run_dir / "pins.raw")
    t = lambda c: T0 + c * TREF                  # noqa: E731
    checks = []

    def check(name, ok, detail):
        checks.append((name, bool(ok), detail))

    iref = lambda c: value(data, "i(viref)", t(c))        # noqa: E731  # out of the bias cell, into the pump
    ipump = lambda c: value(data, "i(vpout)", t(c))       # noqa: E731
    i_on = iref(PC_START_CHECK)
    # en
    check("en_low", abs(iref(PC_ENABLE - 1)) < 0.02 * abs(i_on) and level(data, "en", t(PC_ENABLE - 1), vdd) == 0,
          f"en low (before enable): iref {iref(PC_ENABLE - 1) * 1e6:.3f} uA")
    check("en_high", i_on > 10e-6 and level(data, "en", t(PC_START_CHECK), vdd) == 1,
          f"en high (START): iref {i_on * 1e6:.3f} uA")
    # START: vmid forced, force high (vctrl tied), hold high (pump off with up on)
    vf, t5 = value(data, "v(vforce)", t(PC_START_CHECK)), value(data, "v(xbias.t5)", t(PC_START_CHECK))
    check("sel_vmid_start", abs(vf - t5) * 1e3 < TAP_TOL_MV,
          f"START (vmid meant): vforce {vf:.4f} V, t5 {t5:.4f} V, sel pins "
          f"{level(data, 'sel1', t(PC_START_CHECK), vdd)}{level(data, 'sel0', t(PC_START_CHECK), vdd)}")
    dv_hi = value(data, "v(lvctrl)", t(PC_START_CHECK)) - value(data, "v(lvctrl)", t(PC_START_CHECK - 5))
    check("force_high", abs(dv_hi) < 2e-3 and abs(value(data, "v(lvctrl)", t(PC_START_CHECK)) - vf) < 10e-3,
          f"force high (START): vctrl - vforce {(value(data, 'v(lvctrl)', t(PC_START_CHECK)) - vf) * 1e3:.2f} mV, "
          f"vctrl moved {dv_hi * 1e3:.3f} mV in 5 cycles with {I_FILTER * 1e6:.0f} uA into the filter")
    check("hold_high_start", abs(ipump(PC_START_CHECK)) < 0.1e-6,
          f"hold high (START): pump {ipump(PC_START_CHECK) * 1e6:.4f} uA with up on")
    # the trim's windows: vlo, then vhi
    ws = edges.rising(data["time"], edges.get(data, "lga_win_start"), vdd / 2)
    ws = ws[ws < t(PC_ACQ_CHECK[0])]
    meant = [0, 2]
    if len(ws) < 2:
        check("sel_windows", False, f"{len(ws)} counting windows before ACQ (two meant: vlo, vhi)")
    for k, code in enumerate(meant[:len(ws)]):
        name, tap, _ = TAPS[code]
        vfk, tk = value(data, "v(vforce)", ws[k]), value(data, f"v(xbias.{tap})", ws[k])
        check(f"sel_{name}", abs(vfk - tk) * 1e3 < TAP_TOL_MV,
              f"window {k + 1} ({name} meant) at {ws[k] * 1e6:.3f} us: vforce {vfk:.4f} V, {tap} {tk:.4f} V, sel pins "
              f"{level(data, 'sel1', ws[k], vdd)}{level(data, 'sel0', ws[k], vdd)}")
    # ACQ: force low (vctrl free), hold low, code 1 then 32
    c0, c1 = PC_ACQ_CHECK
    dv_lo = value(data, "v(lvctrl)", t(c1)) - value(data, "v(lvctrl)", t(c0))
    expect = I_FILTER * (t(c1) - t(c0)) / 52e-12
    check("force_low", dv_lo > 0.5 * expect,
          f"force low (ACQ): vctrl moved {dv_lo * 1e3:.2f} mV in {c1 - c0} cycles ({expect * 1e3:.1f} mV on 52 pF free)")
    codes = {}
    for c_chk, c_read, written in ((c1, PC_READ1, 1), (PC_ACQ_CHECK2, PC_READ32, 32)):
        back = rfield(data, t(c_chk), vdd)
        codes[written] = (back, ipump(c_chk))
        check(f"code_readback_{written}", back == written, f"PUMP written {written}, read back {back}")
    # the band and M pins while the trim runs on band 0001 at M = 9, then on band 1000 at M = 11: their
    # voltages at the buffers' outputs, for the ring and the divider to answer in the second deck
    held = {}
    for w, cyc, band_meant, m_meant in (("a", PC_RING_A[0], 1, 9), ("b", PC_RING_B[0], 8, 11)):
        held[w] = dict(t=t(cyc), band=band_meant, m=m_meant, en=value(data, "v(en)", t(cyc)),
                       volts={s_: value(data, f"v({s_})", t(cyc)) for s_ in ("band3", "band2", "band1", "band0",
                                                                              "p2", "p1", "p0")})
    check("hold_high_cal", abs(ipump(PC_HOLD_CHECK)) < 0.1e-6,
          f"hold high (the trim after the M write): pump {ipump(PC_HOLD_CHECK) * 1e6:.4f} uA with up on")
    check("en_low_end", abs(iref(PC_OFF_CHECK)) < 0.02 * abs(i_on) and level(data, "en", t(PC_OFF_CHECK), vdd) == 0,
          f"en low (enable dropped): iref {iref(PC_OFF_CHECK) * 1e6:.4f} uA")
    return checks, codes, held


def ring_deck(vdd, h):
    """Ring A and its divider on the pins' held voltages, ring B and its divider at the values meant."""
    mb = h["m"] - 8
    bb = bits(h["band"], 4, "band")
    v = h["volts"]
    body = [f"Vdd VDD 0 {vdd}", f"Vrc rvc 0 {V_RING}", f"Ven en 0 {h['en']:.6g}", f"Vev ev 0 {vdd}",
            "Xvtoi rvc ev nbias pbias VDD 0 vtoi",
            "* ring A: its band inputs at the voltages the logic's buffers held; its divider: M the same way",
            *(f"Va_{k} a_{k} 0 {v[k]:.6g}" for k in ("band3", "band2", "band1", "band0", "p2", "p1", "p0")),
            "Xvco_a nbias pbias a_band3 a_band2 a_band1 a_band0 en ck_a VDD 0 vco",
            "Xdiv_a ck_a a_p2 a_p1 a_p0 rst en fdiv_a fcnt_a VDD 0 divider",
            "* ring B: the same bias, the band and M meant, driven directly",
            *(f"Vb_band{k} b_band{k} 0 {vdd if bb[f'band{k}'] else 0}" for k in range(3, -1, -1)),
            f"Vb_p2 b_p2 0 {vdd if (mb >> 2) & 1 else 0}", f"Vb_p1 b_p1 0 {vdd if (mb >> 1) & 1 else 0}",
            f"Vb_p0 b_p0 0 {vdd if mb & 1 else 0}",
            "Xvco_b nbias pbias b_band3 b_band2 b_band1 b_band0 ev ck_b VDD 0 vco",
            "Xdiv_b ck_b b_p2 b_p1 b_p0 rst ev fdiv_b fcnt_b VDD 0 divider",
            f"Vrst rst 0 pwl(0 {vdd} 20n {vdd} 20.05n 0)",
            "Cw_nb nbias 0 10f", "Cw_pb pbias 0 10f", "Cw_cka ck_a 0 10f", "Cw_ckb ck_b 0 10f",
            "Cw_fda fdiv_a 0 10f", "Cw_fdb fdiv_b 0 10f", "Cw_fca fcnt_a 0 10f", "Cw_fcb fcnt_b 0 10f"]
    step = blocks.OSC_STEP
    body += [".options method=trap klu bypass=0", ".save v(ck_a) v(ck_b) v(fdiv_a) v(fdiv_b)",
             f".tran {step:.4g} {RING_SETTLE + RING_SPAN:.4g} 0 {step:.4g} uic", ".end"]
    return "\n".join(body) + "\n"


def ring_check(run_dir, head, vdd, held):
    """The ring's and the divider's answers to the band and M pins (the second deck, one a window)."""
    checks = []
    for w, h in held.items():
        ngspice(run_dir, f"ring_{w}", head + ring_deck(vdd, h), raw=True)
        data = edges.read_raw(run_dir / f"ring_{w}.raw")
        win = (0.0, RING_SETTLE + RING_SPAN)
        fa, ra = ring_freq(data, "v(ck_a)", win, vdd)
        fb, rb = ring_freq(data, "v(ck_b)", win, vdd)
        pins = "".join(str(int(h["volts"][f"band{k}"] > vdd / 2)) for k in range(3, -1, -1))
        checks.append((f"band_{h['band']:04b}", np.isfinite(fa) and np.isfinite(fb) and abs(fa / fb - 1) < RING_TOL,
                       f"band {h['band']:04b} meant, pins {pins}: ring {fa / 1e9:.5f} GHz against {fb / 1e9:.5f} GHz "
                       "driven directly"))
        fd = edges.rising(data["time"], edges.get(data, "v(fdiv_a)"), vdd / 2)
        fd = fd[fd > RING_SETTLE]
        counts = [int(np.sum((ra >= fd[k]) & (ra < fd[k + 1]))) for k in range(len(fd) - 1)]
        pm = "".join(str(int(h["volts"][k] > vdd / 2)) for k in ("p2", "p1", "p0"))
        checks.append((f"m_{h['m']}", len(counts) >= 2 and all(c == 2 * h["m"] for c in counts),
                       f"M = {h['m']} meant, pins {pm}: ck periods between divided edges {counts} (2M = {2 * h['m']})"))
    return checks


def pump_direct(run_dir, head, vdd, codes):
    """The pump at each code driven directly, output at 0.9 V: its up current (blocks.pump_current)."""
    return {c: blocks.pump_current(run_dir / f"pump_{c}", head, vdd, c, 0.9)[0] for c in codes}


def pin_figures(checks, codes, direct):
    """Each check's line, the pump's code checks, and the count of errors."""
    lines = []
    for written, (back, i_pin) in codes.items():
        ref = direct.get(back)
        ok = ref is not None and abs(i_pin / ref - 1) < PUMP_TOL
        checks.append((f"code_{written:06b}", ok,
                       f"code {written:06b} written, read back {back}: pump {i_pin * 1e6:.3f} uA against "
                       + (f"{ref * 1e6:.3f} uA at code {back} driven directly (2 uA x {back} = {2 * back} uA)"
                          if ref is not None else "no direct run")))
    for name, ok, detail in checks:
        lines.append(f"# pin {'ok   ' if ok else 'ERROR'} {name}: {detail}")
    return lines, sum(1 for _, ok, _ in checks if not ok)


# ------------------------------------------------------------------------------------------------ set-up
def setup(a):
    """Header, netlist, run folder and VDD: sign-off's, or a design run's (make dev-headers)."""
    if "SIGNOFF_HEADER" in os.environ:
        if a.dir or a.whole or a.part != "both":
            sys.exit("cosim: --dir, --whole and --part are for design runs only, never under sign-off")
        return (Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]),
                Path(os.environ["SIGNOFF_DIR"]) / "cosim", float(os.environ["SIGNOFF_VDD"]))
    header = ROOT / "build" / "dev" / f"header_{a.corner}.spice"
    if not header.exists():
        sys.exit(f"cosim: no {header} (make dev-headers)")
    run_dir = Path(a.dir).resolve() if a.dir else ROOT / "build" / "dev" / f"cosim_{a.corner}"
    run_dir.mkdir(parents=True, exist_ok=True)
    netlist = run_dir / "cells.spice"
    ext = ROOT / "build" / "extracted" / "vco.spice"
    netlist.write_text("".join((ext if c == "vco" and ext.exists() else ROOT / "cells" / f"{c}.spice").read_text()
                               for c in CELLS))
    print(f"# design run: corner {a.corner}, vco {'extracted' if ext.exists() else 'schematic'}")
    return header, netlist, run_dir, {"tt": 1.8, "ss": 1.71, "ff": 1.89, "sf": 1.71, "fs": 1.89}[a.corner]


# ------------------------------------------------------------------------------------------------ cold start
CS_MDIV = 11                      # M = 11 (011): M = 10 (010) reads the same in both bit orders (Q3)
CS_RST, CS_CTRL, CS_ENABLE = 2, 4, 8     # register reset released; CTRL written (M = 11); enable high
TWIN_GRID = 50e-12                # as the loop bench's settling twin: time points near each reference edge
TWIN_SPAN = (-0.2e-9, 1.2e-9)
CAL_STEP = 1e-9                   # largest step: fcnt is digital, the pump's pulses lie in the edge grid. A
                                  # breakpoint every 0.2 ns from the close on cost five points each and moved
                                  # the lock flag by one reference cycle (Runs, run 66; Failures, L36)
TWIN_EDGE = 70.0                  # fdiv = tanh(TWIN_EDGE sin): about 100 ps edges, as the settling twin's
REL_TAU = 10e-12                  # the divided phase's origin follows the ring's phase while div_rst is high
SETTLE_PPM, SETTLE_PS = 100.0, 100.0
T_AFTER = 1.0e-6                  # the run ends this long after the lock flag: the settled test needs 1 us


def ring_points(vdd):
    """The twin's points a band: the three forced levels, where the logic counts (the lock band has the
    rule's Kv points besides, from model_bench.measure)."""
    import rule
    return sorted(round(t * vdd, 5) for t in rule.TAPS)


def measure_twin(run_dir, header, netlist, vdd):
    """The blocks at M = 11 (model_bench.measure, as the loop bench's), then the ring over all 16 bands."""
    import model_bench
    meas = model_bench.measure("cosim", header, netlist, run_dir / "blocks", vdd, mdivs=(CS_MDIV,),
                               with_noise=False, with_guard=False, with_release=True)
    cache = dict(meas["cache"])
    head = deck_head("misty-lock cosim ring", header, netlist)
    need = [(b, v) for b in range(16) for v in ring_points(vdd) if (b, v) not in cache]
    osc = blocks.OscPool(run_dir / "ring16", head, vdd, model_bench.RING_JOBS)
    try:
        for pt, f in zip(need, osc.freqs(need)):
            cache[pt] = f
    finally:
        osc.close()
    curves = {}
    for b in range(16):
        pts = sorted((v, f) for (bb, v), f in cache.items() if bb == b)
        curves[b] = (np.array([x for x, _ in pts]), np.array([f for _, f in pts]))
    p = model_bench.params_for("cosim", vdd, 2 * CS_MDIV, meas)
    return meas, curves, p, len(need)


def twin_subckt(curves, vdd, first_ck):
    """pll with vco, clkbuf and divider replaced by one phase twin over all 16 bands (frequency in GHz)."""
    text = (ROOT / "top" / "pll.spice").read_text()
    lines = [ln for ln in text.splitlines() if not re.match(r"(?i)^x(vco|clkbuf|div)\s", ln)]
    lines = [ln.replace(".subckt pll ", ".subckt pll_cosim_twin ").replace(".ends pll", ".ends pll_cosim_twin")
             for ln in lines]
    h = f"{vdd / 2:.4g}"
    bit = lambda node: f"0.5*(1+tanh((v({node})-{h})/0.05))"      # noqa: E731
    tw = ["* ring, clkbuf and dividers: one phase twin fitted at the corner (benches/cosim.py)",
          "* band bits, M bits (the divider cell's weights: M = 8 + 4 p2 + 2 p1 + p0), en"]
    tw += [f"Btw_b{k} tw_b{k} VSS v = {bit(f'band{k}')}" for k in range(4)]
    tw += [f"Btw_p{k} tw_p{k} VSS v = {bit(f'p{k}')}" for k in range(3)]
    tw += [f"Btw_en tw_en VSS v = {bit('en')}", f"Btw_rst tw_rst VSS v = {bit('div_rst')}"]
    terms = []
    for b in range(16):
        w = "*".join(f"v(tw_b{k})" if (b >> k) & 1 else f"(1-v(tw_b{k}))" for k in range(4))
        v, f = curves[b]
        pts = ",".join(f"{x:.5f},{y / 1e9:.7f}" for x, y in zip(v, f))
        terms.append(f"{w}*pwl(v(vctrl),{pts})")
    tw += ["* ring frequency (GHz): each band's measured curve, weighted by its band code",
           "Btw_f tw_f VSS v = " + "\n+ + ".join(terms)]
    tw += ["* ring phase in thousands of ck periods: runs while en is high",
           "Btw_ph VSS tw_ph i = 1e-3*v(tw_f)*v(tw_en)", "Ctw_ph tw_ph VSS 1e-9", "Rtw_ph tw_ph VSS 1e12",
           "* the divided phase's origin: follows the ring while div_rst is high, held after its release",
           f"Btw_rel VSS tw_rel i = {1e-9 / REL_TAU:.4g}*(v(tw_ph)-v(tw_rel))*v(tw_rst)", "Ctw_rel tw_rel VSS 1e-9",
           "Rtw_rel tw_rel VSS 1e12",
           f"Btw_x tw_x VSS v = (1e3*(v(tw_ph)-v(tw_rel)) - {first_ck:.5f})/(2*(8+4*v(tw_p2)+2*v(tw_p1)+v(tw_p0)))",
           "* fdiv: the first rising edge first_ck ck periods after the release, then every N",
           f"Btw_div fdiv VSS v = {vdd:.4g}*0.5*(1+tanh(40*(v(tw_x)+0.25)))*(1-v(tw_rst))"
           f"*0.5*(1+tanh({TWIN_EDGE}*sin(6.283185307179586*v(tw_x))))",
           "* fcnt = ck / 8 leaves as a digital oscillator on tw_f (cold_deck): an analog edge into a node's wire"
           " load set the step near every edge (Failures)",
           "Rtw_ck ck VSS 1e6", "Rtw_clk clk_out VSS 1e6", "Rtw_cnt fcnt VSS 1e6"]
    i = next(k for k, ln in enumerate(lines) if ln.lower().startswith(".ends"))
    return "\n".join(lines[:i] + tw + lines[i:]) + "\n"


def cold_deck(so, vdd, top, t_end, t_grid):
    """Logic, reference, the PLL (twin or whole) from enable low."""
    names = [s for s in LOGIC_IN if s not in ("ref", "fcnt", "win", "late")]
    st = Stimulus(vdd, names)
    st.set("rst_n", CS_RST, 1)
    st.write(CS_CTRL, A_CTRL, CS_MDIV - 8)           # M = 11, no override
    st.set("enable", CS_ENABLE, 1)
    body = [f"Vdd VDD 0 {vdd}", "* 50 MHz through 50 ohm, 200 ps edges",
            f"Vsrc src 0 PULSE(0 {vdd:.4g} {T0 - 125e-12:.6g} 250p 250p {TREF / 2 - 250e-12:.6g} {TREF:.6g})",
            "Rsrc src ref_in 50"]
    body += st.sources()
    ana = {**{s: f"st_{s}" for s in names}, "ref": "ref", "win": "win", "late": "late"}
    if top == "pll":
        body += [logic_lines(so, vdd, {**ana, "fcnt": "fcnt"})]
    else:
        # the twin's fcnt: ck / 8 from the twin's frequency, a digital oscillator (ring stopped with en low)
        body += [logic_lines(so, vdd, ana, {"fcnt": "tw_fcnt"}),
                 "Btw_fctl tw_fctl 0 v = v(xpll.tw_f)*v(xpll.tw_en)", "Atw_fcnt tw_fctl tw_fcnt tw_osc",
                 ".model tw_osc d_osc cntl_array=[0 4] freq_array=[1e3 0.5e9] duty_cycle=0.5 init_phase=0 "
                 "rise_delay=1e-12 fall_delay=1e-12"]
    from loop import PLL_PORTS
    body += [f"Xpll {PLL_PORTS} {top}", "Cload clk_out 0 150f"]
    body += [f"Cw_{s} {s} 0 10f" for s in PINS]
    t_close = t_grid if top != "pll" else t_end      # the whole deck's step is finer than any grid
    rises = T0 + TREF * np.arange(int(np.ceil((t_close - T0) / TREF)), int((t_end - T0) / TREF) + 1)
    pts = sorted({round(float(t), 13) for r in rises
                  for t in r + np.arange(TWIN_SPAN[0], TWIN_SPAN[1] + TWIN_GRID / 2, TWIN_GRID)})
    grid = [(t, k % 2) for k, t in enumerate(t for t in pts if 0 < t < t_end)]
    body += ["* time points near each reference edge from the predicted close on (the settling twin's grid)",
             "Vgrid grid 0 pwl(0 0 " + " ".join(f"{a:.7g} {b}" for a, b in grid) + ")", "Rgrid grid 0 1e6"]
    saves = ["v(tim)", "v(ref)", "v(fdiv)", "v(fcnt)", "v(vctrl)", "v(arm)", "v(win)", "v(late)", "v(xpll.vforce)",
             "v(xpll.cpo)", "v(xpll.xlpf.nz)", "v(force)", "v(hold)", "v(div_rst)", "v(lga_win_start)"]
    saves += [f"v({s})" for s in ("sel1", "sel0", "band3", "band2", "band1", "band0", "code5", "code4", "code3",
                                   "code2", "code1", "code0", "p2", "p1", "p0", "en")]
    if top == "pll":
        saves += ["v(clk_out)", "v(xpll.ck)"]
    else:
        saves += ["v(xpll.tw_f)"]
    # the run ends T_AFTER after the lock flag (a timer node), or at t_end
    body += ["* the end: T_AFTER after arm rises", f"Btim 0 tim i = {1e-12 / T_AFTER:.6g}*0.5*(1+tanh((v(arm)-{vdd / 2:.4g})/0.05))",
             "Ctim tim 0 1p", "Rtim tim 0 1e15"]
    body += [".options method=trap klu bypass=0", ".save " + " ".join(saves)]
    tmax = CAL_STEP if top != "pll" else 1 / (n_of_m(CS_MDIV) * FREF) / 50
    body += control(f"tran {TWIN_GRID:.4g} {t_end:.6g} 0 {tmax:.4g}", "cold", stop="v(tim) > 1")
    return "\n".join(body) + "\n"


def cold_figures(data, vdd, t_en):
    """Lock flag, settled time, force levels at the windows' starts, the band and code at the flag."""
    n = 2 * CS_MDIV
    t = data["time"]
    td, f_cyc, err = edges.per_cycle(data, vdd, n, FREF)
    if "v(clk_out)" in data:
        # the whole run: N periods of clk_out a reference cycle, as the loop bench's; the transistor divider's
        # edges, read at the run's 18 ps steps, alternate by about 3 ps (+-150 ppm of a 20 ns cycle)
        f_cyc = edges.out_per_cycle(data, vdd, td, n)
    arm = edges.get(data, "arm")
    up = np.nonzero(arm > vdd / 2)[0]
    t_flag = float(t[up[0]]) if len(up) else None
    # settled: from the first divided edge after which every cycle is within 100 ppm and 100 ps
    t_set = None
    # judged up to the last cycle with a frequency (clk_out's N periods run past the last divided edge)
    m = len(f_cyc)
    while m > 0 and not np.isfinite(f_cyc[m - 1]):
        m -= 1
    if m > 3:
        ok_e = np.abs(err[:m]) <= SETTLE_PS * 1e-12
        ok_f = np.abs(f_cyc[:m] / (n * FREF) - 1) <= SETTLE_PPM * 1e-6
        ok = ok_e & ok_f
        bad = np.nonzero(~ok)[0]
        k = (bad[-1] + 1) if len(bad) else 0
        if k < m and td[m - 1] - td[k] >= 1e-6:
            t_set = float(td[k])
    # the forced level at each counting window's start
    ws = edges.rising(t, edges.get(data, "lga_win_start"), vdd / 2)
    rows = []
    for tw in ws:
        code = 2 * level(data, "sel1", tw, vdd) + level(data, "sel0", tw, vdd)
        share = {0: 0.30, 1: 0.50, 2: 0.70, 3: 0.50}[code]
        vc = value(data, "vctrl", tw)
        rows.append((tw, code, vc, (vc - share * vdd) * 1e3))
    at = t_flag if t_flag is not None else t[-1]
    band = sum(level(data, f"band{k}", at, vdd) << k for k in range(4))
    code = sum(level(data, f"code{k}", at, vdd) << k for k in range(6))
    return dict(t_flag=t_flag, t_set=t_set, windows=rows, band=band, code=code, td=td, err=err,
                t_en=t_en)


def cold_start(run_dir, header, netlist, head, vdd, so, whole=False):
    """The cold start at M = 11: the twin fitted here, the RTL's sequence from enable to the lock flag."""
    import model_bench
    from model import sequencer
    run_dir.mkdir(parents=True, exist_ok=True)
    meas, curves, p, n_new = measure_twin(run_dir, header, netlist, vdd)
    pkg = meas["pkg"]
    n = 2 * CS_MDIV
    levels = [round(x * vdd, 5) for x in (0.30, 0.50, 0.70)]
    f_at = lambda b, v: float(np.interp(v, *curves[b]))           # noqa: E731
    rule_cal = sequencer.calibrate(pkg, n, lambda b: f_at(b, levels[1]), lambda b: (f_at(b, levels[0]),
                                                                                    f_at(b, levels[2])))
    rule_code = sequencer.code_of(pkg, n, rule_cal["d"])
    rel = p.release
    first_ck = 0.5 * (rel["first_ck_min"] + rel["first_ck_max"])
    # the model's cold start on the same blocks (the model bench's: the worst first edge over the release)
    t_en = T0 + CS_ENABLE * TREF
    cs = sequencer.cold_start(p, pkg, meas["cals"][n])
    t_model = cs["total"]
    c = rule_cal["cycles"]
    # the close as the sequencer twin counts it, from the start of START (en a few cycles after enable)
    t_close_pred = t_en + (c["start"] + c["search"] + c["trim"] + c["close"] + 3) * TREF
    # the run stops T_AFTER after the lock flag; at the latest here (the row's 15 us and T_AFTER)
    t_end = t_en + 15e-6 + T_AFTER + 0.3e-6
    print(f"# cold start at M = {CS_MDIV}: ring measured at {len(ring_points(vdd))} points a band over 16 bands "
          f"({n_new} points besides the rule's); the divider's first edge {rel['first_ck_min']:.3f} to "
          f"{rel['first_ck_max']:.3f} ck periods after its release, the twin's at the middle, {first_ck:.3f}")
    print(f"# the rule on the same ring: {rule_cal['log']}; band {rule_cal['band']}, code {rule_code}")
    if whole:
        netlist_text = Path(netlist).read_text()
        deck = cold_deck(so, vdd, "pll", t_end, t_close_pred - 0.5e-6)
        text = deck_head("misty-lock cosim cold start, whole", header, netlist, ("divider", "pll")) + deck
    else:
        twin = twin_subckt(curves, vdd, first_ck)
        deck = cold_deck(so, vdd, "pll_cosim_twin", t_end, t_close_pred - 0.5e-6)
        text = deck_head("misty-lock cosim cold start, twin", header, netlist) + twin + deck
    t0 = time.time()
    ngspice(run_dir, "cold", text, stop_ok=True)
    wall = time.time() - t0
    data = edges.read_raw(run_dir / "cold.raw")
    fig = cold_figures(data, vdd, t_en)
    form = "whole" if whole else "twin"
    for tw, code, vc, d in fig["windows"]:
        print(f"# window at {(tw - t_en) * 1e6:.3f} us: sel {code:02b} ({TAPS.get(code, TAPS[1])[0]}), "
              f"vctrl {vc:.4f} V, {d:+.2f} mV from the level asked")
    ok = fig["t_flag"] is not None and fig["t_set"] is not None
    print(f"cold_windows = {len(fig['windows'])}")
    if fig["windows"]:
        print(f"force_level_error_mv = {max(abs(r[3]) for r in fig['windows']):.3f}")
    else:
        print("# no counting window seen: force_level_error_mv not printed")
    print(f"cold_band = {fig['band']}")
    print(f"cold_code = {fig['code']}")
    print(f"rule_band = {rule_cal['band']}")
    print(f"rule_code = {rule_code}")
    print(f"cold_band_code_as_rule = {int(fig['band'] == rule_cal['band'] and fig['code'] == rule_code)}")
    if fig["t_flag"] is not None:
        print(f"cold_flag_us = {(fig['t_flag'] - t_en) * 1e6:.3f}")
    if fig["t_set"] is not None:
        print(f"cold_settled_us = {(fig['t_set'] - t_en) * 1e6:.3f}")
    if ok:
        print(f"# cold start ({form} run): enable to settled within {SETTLE_PPM:.0f} ppm and {SETTLE_PS:.0f} ps "
              "and flagged, the later of the two")
        print(f"cold_start_us = {(max(fig['t_flag'], fig['t_set']) - t_en) * 1e6:.3f}")
    else:
        print(f"# cold start ({form} run): not flagged or not settled within the run, which ends "
              f"{(t[-1] if False else data['time'][-1] - t_en) * 1e6:.2f} us after enable; the figure is the run's end")
        print(f"cold_start_us = {(data['time'][-1] - t_en) * 1e6:.3f}")
    if t_model is not None:
        print(f"model_cold_start_us = {t_model * 1e6:.3f}")
    print(f"cold_wall_s = {wall:.1f}")
    edges.write_trace(run_dir / "cold_trace.csv", data, vdd, n, FREF) if whole else None
    return fig


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    ap.add_argument("--part", choices=("pins", "cold", "both"), default="both", help="design runs only")
    ap.add_argument("--whole", action="store_true", help="design runs only: the cold start all on transistors")
    ap.add_argument("--dir", default=None, help="design runs only: run folder")
    ap.add_argument("--reread", default=None, help="design runs only: a cold start's cold.raw, read again")
    a = ap.parse_args()
    if a.reread:
        if "SIGNOFF_HEADER" in os.environ:
            sys.exit("cosim: --reread is for design runs only")
        vdd = {"tt": 1.8, "ss": 1.71, "ff": 1.89, "sf": 1.71, "fs": 1.89}[a.corner]
        t_en = T0 + CS_ENABLE * TREF
        fig = cold_figures(edges.read_raw(Path(a.reread)), vdd, t_en)
        print(f"# {a.reread} read again")
        for k in ("t_flag", "t_set"):
            print(f"cold_{'flag' if k == 't_flag' else 'settled'}_us = "
                  + (f"{(fig[k] - t_en) * 1e6:.3f}" if fig[k] is not None else "none"))
        if fig["t_flag"] is not None and fig["t_set"] is not None:
            print(f"cold_start_us = {(max(fig['t_flag'], fig['t_set']) - t_en) * 1e6:.3f}")
        print(f"force_level_error_mv = {max(abs(r[3]) for r in fig['windows']):.3f}")
        print(f"cold_band = {fig['band']}\ncold_code = {fig['code']}")
        return
    t_start = time.time()
    header, netlist, run_dir, vdd = setup(a)
    head = deck_head("misty-lock cosim bench", header, netlist, ("divider",))
    try:
        so = build_logic(run_dir / "logic")
        print(f"# the RTL: {', '.join(RTL)} and tb/cells.sv through vlnggen (Verilator) into {so.name}; "
              f"d_cosim delay {COSIM_DELAY * 1e9:.2f} ns, bridges: in at VDD / 2 in {ADC_DELAY * 1e12:.0f} ps, "
              f"out in {DAC_EDGE * 1e12:.0f} ps, then {BUF} on each pin")
        errors = None
        if a.part in ("pins", "both"):
            checks, codes, held = pin_check(run_dir / "pins", head, vdd, so)
            checks += ring_check(run_dir / "ring", head, vdd, held)
            direct = pump_direct(run_dir / "pump", head, vdd, sorted({b for b, _ in codes.values()}))
            lines, errors = pin_figures(checks, codes, direct)
            print("\n".join(lines))
            print(f"pin_checks = {len(checks)}")
            print(f"pin_errors = {errors}")
        if a.part in ("cold", "both"):
            if errors:
                # the logic and the cells disagree at the pins: a cold start on them would not be the product's
                print(f"# cold start not run: the pin check found {errors} error(s), so the logic drives the cells "
                      "other than it means; cold_start_us and force_level_error_mv are not printed")
            else:
                cold_start(run_dir / "cold", header, netlist, head, vdd, so, whole=a.whole)
    except SimulationFailed as error:
        print(f"cosim: simulation failed: {error}", file=sys.stderr)
        sys.exit(1)
    print(f"sim_wall_s = {time.time() - t_start:.1f}")
    print("\n".join(blocks.cpu_lines()))


if __name__ == "__main__":
    main()
