import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


class SimulationFailed(Exception):
    pass


def spice_init():
    """The start-up lines of every run: sign-off's own under sign-off, else one thread and the kit's (spinit)."""
    import os
    signoff = os.environ.get("SPICE_USERINIT_DIR")
    if signoff:
        path = Path(signoff) / ".spiceinit"
        if not path.is_file():
            raise SimulationFailed(f"sign-off's start-up file {path} is missing")
        return path.read_text()
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "ngspice" / "spinit"
    if not kit.is_file():
        raise SimulationFailed(f"the kit's start-up file {kit} is missing")
    return "set num_threads=1\n" + "".join(ln + "\n" for ln in kit.read_text().splitlines()
                                          if ln.strip() and not ln.startswith("*"))


def compat_mode(log):
    """The compatibility mode a run's log shows: 'hsa' when set, else a SimulationFailed (one mode in every bench)."""
    if "No compatibility mode selected" in log:
        raise SimulationFailed("ngspice ran without the kit's compatibility mode (ngbehavior=hsa)")
    return "hsa"


# CPU seconds (user + system) of each ngspice run of this process, by run name
CPU = {}


def _reap(pid, name):
    """Wait for one ngspice run; book its CPU time under its name; return its exit code."""
    import os
    _, status, usage = os.wait4(pid, 0)
    CPU[name] = CPU.get(name, 0.0) + usage.ru_utime + usage.ru_stime
    return os.waitstatus_to_exitcode(status)


def cpu_lines():
    """'# cpu NAME: S s' lines for the bench's log, the largest first, and the total."""
    rows = sorted(CPU.items(), key=lambda kv: -kv[1])
    return [f"# ngspice cpu {k}: {v:.1f} s" for k, v in rows] + [f"# ngspice cpu, all runs: {sum(CPU.values()):.1f} s"]


def ngspice(run_dir, name, deck, raw=False, stop_ok=False):
    """Run one deck in its own folder on one thread; return the log text. Raises on any ngspice error.
    stop_ok: the deck stops its own transient ('stop when'), so ngspice's 'tran simulation interrupted' is
    its planned end, not an error."""
    run_dir.mkdir(parents=True, exist_ok=True)
    (run_dir / ".spiceinit").write_text(spice_init())
    (run_dir / f"{name}.sp").write_text(deck)
    # stdout line-buffered: ngspice's notes on stderr land between lines, never inside one
    argv = ["stdbuf", "-oL", "ngspice", "-b"] + (["-r", f"{name}.raw"] if raw else []) + [f"{name}.sp"]
    proc = subprocess.Popen(argv, cwd=run_dir, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                            stdin=subprocess.DEVNULL, text=True)
    log = proc.stdout.read()
    proc.stdout.close()
    proc.returncode = _reap(proc.pid, name)
    (run_dir / f"{name}.log").write_text(log)
    bad = [line for line in log.splitlines()
           if re.search(r"\berror\b|simulation interrupted|singular matrix|timestep too small", line, re.I)
           and "warning" not in line.lower()
           and not (stop_ok and re.fullmatch(r"\s*tran simulation interrupted\s*", line))]
    if proc.returncode != 0 or bad:
        raise SimulationFailed(f"{name}: ngspice exit {proc.returncode}; " + "; ".join(bad[:3]))
    compat_mode(log)
    return log


def deck_head(title, header, netlist, tops=()):
    lines = [title, f".include {header}", f".include {netlist}"]
    lines += [f".include {ROOT / 'top' / (t + '.spice')}" for t in tops]
    return "\n".join(lines) + "\n"


def bits(value, width, prefix):
    return {f"{prefix}{i}": (value >> i) & 1 for i in range(width)}


def sources(levels, vdd):
    """Logic levels as voltage sources on their own supply, so the loop's power excludes them."""
    return "".join(f"V{n} {n} 0 {vdd if v else 0}\n" for n, v in levels.items())


# ---------------------------------------------------------------- 1. oscillator
OSC_STEP = 1 / 1.5e9 / 50     # 50 steps a cycle up to 1.5 GHz


def osc_body(vdd):
    """vtoi + vco with the loop's own ck load: clkbuf into 150 fF, the prescaler, 10 fF wires."""
    return [f"Vdd VDD 0 {vdd}", f"Ven en 0 {vdd}", "Vc vctrl 0 0.9",
            "Vb3 band3 0 0", "Vb2 band2 0 0", "Vb1 band1 0 0", "Vb0 band0 0 0",
            "Xvtoi vctrl en nbias pbias VDD 0 vtoi",
            "Xvco nbias pbias band3 band2 band1 band0 en ck VDD 0 vco",
            "Xbuf ck en clk_out VDD 0 clkbuf", "Cload clk_out 0 150f",
            "Xpre ck en q VDD 0 div2",
            "Cw_ck ck 0 10f", "Cw_nb nbias 0 10f", "Cw_pb pbias 0 10f", "Cw_q q 0 10f",
            # no bypass: it runs the ring fast
            ".option method=trap bypass=0"]


# a point: power-up (uic), OSC_SETTLE for the bias lines and the band bank's floating plates, then every
# rising edge of ck within OSC_SPAN timed (11 periods at the slowest band, 0.45 GHz at sf; 40 at 1.6 GHz).
# From 30 ns every point tried (bands 0, 8, 15 at tt, ss, sf, fs) is within 1e-5 of its frequency read
# from 60 ns (Runs, run 38).
OSC_SETTLE = 30e-9
OSC_SPAN = 26e-9


def osc_point_commands(k, band, vc, vdd, step=OSC_STEP):
    """ngspice commands for one point: its own transient from power-up, the edges within OSC_SPAN timed."""
    b = bits(band, 4, "band")
    h = vdd / 2
    lines = [f"alter vb{i} dc = {vdd if b[f'band{i}'] else 0}" for i in range(4)]
    lines += [f"alter vc dc = {vc:.5f}",
              f"tran {step:.4g} {OSC_SETTLE + OSC_SPAN:.4g} 0 {step:.4g} uic",
              f"meas tran ta when v(ck)={h} rise=1 td={OSC_SETTLE:.4g}",
              f"meas tran t2 when v(ck)={h} rise=2 td={OSC_SETTLE:.4g}",
              f"meas tran tb when v(ck)={h} rise=last td={OSC_SETTLE:.4g}",
              # whole periods between the first and the last edge
              "let nper = floor((tb-ta)/(t2-ta) + 0.5)",
              "let f = nper/(tb-ta)",
              f"echo \"osc_point {k} {band} {vc:.5f} $&f $&nper\"",
              "destroy all"]
    return lines


def _osc_f(f, nper):
    """A point's frequency, from at least 10 whole periods."""
    if float(nper) < 10:
        raise SimulationFailed(f"osc: {nper} periods within the counting span: the ring did not run")
    return float(f)


def osc_points(run_dir, head, vdd, points):
    """Frequency of ck (Hz) for each (band, vctrl), from one deck with one transient per point."""
    body = osc_body(vdd) + [".control"]
    for k, (band, vc) in enumerate(points):
        body += osc_point_commands(k, band, vc, vdd)
    body += [".endc", ".end"]
    log = ngspice(run_dir, "osc", head + "\n".join(body) + "\n")
    found = {}
    for m in re.finditer(r"^osc_point (\d+) (\d+) (\S+) (\S+) (\S+)", log, re.M):
        found[int(m.group(1))] = _osc_f(m.group(4), m.group(5))
    if len(found) != len(points):
        raise SimulationFailed(f"osc: {len(points) - len(found)} of {len(points)} points gave no frequency")
    return [found[k] for k in range(len(points))]


class OscSession:
    """osc_points' circuit kept loaded (pipe mode): only the points a search visits."""

    def __init__(self, run_dir, head, vdd):
        run_dir.mkdir(parents=True, exist_ok=True)
        (run_dir / ".spiceinit").write_text(spice_init())
        (run_dir / "osc_session.sp").write_text(head + "\n".join(osc_body(vdd) + [".end"]) + "\n")
        self.vdd, self.k, self.known = vdd, 0, {}
        self.log = open(run_dir / "osc_session.log", "w")
        self.proc = subprocess.Popen(["stdbuf", "-oL", "ngspice", "-p", "osc_session.sp"], cwd=run_dir, text=True, bufsize=1,
                                     stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        compat_mode(self._run([], "loaded"))

    def _run(self, lines, marker):
        self.proc.stdin.write("\n".join(lines + [f"echo {marker}"]) + "\n")
        self.proc.stdin.flush()
        out = []
        while True:
            line = self.proc.stdout.readline()
            if not line:
                raise SimulationFailed(f"osc session: ngspice ended early (see osc_session.log)")
            self.log.write(line)
            if line.strip() == marker:
                break
            out.append(line)
        bad = [x for x in out if re.search(r"\berror\b|simulation interrupted|singular matrix|timestep too small",
                                           x, re.I) and "warning" not in x.lower()]
        if bad:
            raise SimulationFailed("osc session: " + "; ".join(b.strip() for b in bad[:3]))
        return "".join(out)

    def freq(self, band, vc, step=OSC_STEP):
        key = (band, round(vc, 5), step)
        if key not in self.known:
            self.k += 1
            text = self._run(osc_point_commands(self.k, band, vc, self.vdd, step), f"point_done_{self.k}")
            m = re.search(rf"^osc_point {self.k} \S+ \S+ (\S+) (\S+)", text, re.M)
            if not m:
                raise SimulationFailed(f"osc session: band {band} at {vc:.4f} V gave no frequency")
            self.known[key] = _osc_f(m.group(1), m.group(2))
        return self.known[key]

    def close(self):
        if self.proc.returncode is None:
            try:
                self.proc.stdin.write("quit\n")
                self.proc.stdin.close()
            except BrokenPipeError:
                pass
            self.proc.stdout.read()
            self.proc.returncode = _reap(self.proc.pid, "osc_session")
        self.log.close()


class OscPool:
    """K OscSessions at once, in RUN_DIR/s0, s1, ..."""

    def __init__(self, run_dir, head, vdd, k):
        with ThreadPoolExecutor(max_workers=k) as pool:
            futs = [pool.submit(OscSession, run_dir / f"s{i}", head, vdd) for i in range(k)]
            self.sessions = []
            errors = []
            for f in futs:
                try:
                    self.sessions.append(f.result())
                except SimulationFailed as error:
                    errors.append(error)
        if errors:
            self.close()
            raise errors[0]

    def freqs(self, points, step=OSC_STEP):
        points = list(points)
        k = len(self.sessions)

        def work(i):
            return [(pt, self.sessions[i].freq(pt[0], pt[1], step)) for pt in points[i::k]]
        with ThreadPoolExecutor(max_workers=k) as pool:
            got = dict(x for f in [pool.submit(work, i) for i in range(k)] for x in f.result())
        return [got[pt] for pt in points]

    def freq(self, band, vc, step=OSC_STEP):
        return self.freqs([(band, vc)], step)[0]

    def close(self):
        for s in self.sessions:
            s.close()


# ---------------------------------------------------------------- 2. pump
def pump_current(run_dir, head, vdd, code, vout):
    lev = bits(code, 6, "code")
    body = [f"Vdd VDD 0 {vdd}", sources({"en": 1, "sel1": 0, "sel0": 1, "hold": 0, "late": 0, **lev}, vdd),
            "Xbias en 0 sel1 sel0 iref vforce VDD 0 bias",
            "Xcp up upb dn dnb hold late code5 code4 code3 code2 code1 code0 iref out VDD 0 cp",
            "Cw_iref iref 0 10f", "Cw_vf vforce 0 10f",
            f"Vout out 0 {vout:.4f}",
            f"Vup up 0 {vdd}", "Vupb upb 0 0", "Vdn dn 0 0", f"Vdnb dnb 0 {vdd}",
            ".control",
            "op", "let iup = i(vout)", "echo \"pump_up $&iup\"",
            "alter vup dc = 0", f"alter vupb dc = {vdd}", f"alter vdn dc = {vdd}", "alter vdnb dc = 0",
            "op", "let idn = -i(vout)", "echo \"pump_dn $&idn\"",
            "alter vdn dc = 0", f"alter vdnb dc = {vdd}", f"alter vup dc = {vdd}", "alter vupb dc = 0",
            f"alter vhold dc = {vdd}",
            "op", "let ioff = i(vout)", "echo \"pump_off $&ioff\"",
            ".endc", ".end"]
    log = ngspice(run_dir, "pump", head + "\n".join(body) + "\n")
    got = dict(re.findall(r"^pump_(up|dn|off) (\S+)", log, re.M))
    if len(got) != 3:
        raise SimulationFailed("pump: a current was not printed")
    return float(got["up"]), float(got["dn"]), float(got["off"])


# ---------------------------------------------------------------- 3. filter
def filter_values(run_dir, header, netlist_text):
    """Each res_high_po and cap_mim_m3_1 of the lpf subcircuit, measured alone at the corner."""
    m = re.search(r"^\.subckt\s+lpf\b.*?^\.ends", netlist_text, re.M | re.S | re.I)
    if not m:
        raise SimulationFailed("filter: no lpf subcircuit in the netlist")
    devs = []
    for line in m.group(0).splitlines():
        w = line.split()
        if w and w[0][0] in "xX" and ("res_high_po" in line or "cap_mim_m3_1" in line):
            model = next(t for t in w if t.startswith("sky130_fd_pr__"))
            params = " ".join(w[w.index(model) + 1:])
            devs.append((w[0], model, params))
        elif w and w[0][0] in "rRcC" and len(w) >= 4 and not w[0].lower().startswith("cw_"):
            # a twin's ideal element (wire loads, Cw_*, are not the filter's)
            devs.append((w[0], "res" if w[0][0] in "rR" else "cap", w[3]))
    if not devs:
        raise SimulationFailed("filter: the lpf subcircuit holds no resistor or capacitor")
    body = [f"* filter devices of lpf, each alone"]
    for k, (name, model, params) in enumerate(devs):
        src = f"V{k} a{k} 0 dc 1" if "res" in model else f"V{k} a{k} 0 dc 0 ac 1"
        if model == "res":
            dev = f"R{k} a{k} 0 {params}"
        elif model == "cap":
            dev = f"C{k} a{k} 0 {params}"
        elif "res" in model:
            dev = f"X{k} a{k} 0 0 {model} {params}"
        else:
            dev = f"X{k} a{k} 0 {model} {params}"
        body += [src, dev]
    body += [".control", "op"]
    body += [f"let v{k} = 1/abs(i(v{k}))\necho \"fdev {n} $&v{k}\"" for k, (n, mo, p) in enumerate(devs) if "res" in mo]
    body += ["ac lin 1 1meg 1meg"]
    body += [f"let v{k} = abs(imag(i(v{k})))/(2*pi*1e6)\necho \"fdev {n} $&v{k}\""
             for k, (n, mo, p) in enumerate(devs) if "cap" in mo]
    body += [".endc", ".end"]
    text = deck_head("filter devices", header, "/dev/null") + "\n".join(body) + "\n"
    log = ngspice(run_dir, "filter", text)
    vals = {m.group(1).upper(): float(m.group(2)) for m in re.finditer(r"^fdev (\S+) (\S+)", log, re.M)}
    if len(vals) != len(devs):
        raise SimulationFailed("filter: a device gave no value")
    return vals


# ---------------------------------------------------------------- 4. divider release
def divider_release(run_dir, head, vdd, mdiv, f_ck, points=16):
    """First fdiv edge after div_rst falls, over the prescaler's phase."""
    import math
    per = 1.0 / f_ck
    cyc = (8 + 2.0 / points) * per         # even ck periods plus the step: the pq phase moves 2 / points
    nrel = points + 1
    mb = mdiv - 8
    lev = {"p0": mb & 1, "p1": (mb >> 1) & 1, "p2": (mb >> 2) & 1}
    t_stop = 13e-12 + nrel * cyc + (2 * mdiv + 4) * per
    step = per / 51                        # 51 a cycle: 50 stalls at 1 GHz
    body = [f"Vdd vdd 0 {vdd}",
            f"Vck ck 0 pulse(0 {vdd} 0.2n 50p 50p {0.5 * per - 50e-12:.6g} {per:.6g})",
            # rst from 13 ps: clear of the ck source's breakpoints (coinciding ones stop a run)
            f"Vrst rst 0 pulse(0 {vdd} 13p 50p 50p {4 * per:.6g} {cyc:.6g} {nrel})",
            sources(lev, vdd).rstrip("\n"),
            "X1 ck p2 p1 p0 rst vdd fdiv fcnt vdd 0 divider",
            "Cl_fdiv fdiv 0 10f $ the PFD's input and route", "Cl_fcnt fcnt 0 10f $ the logic's input and route",
            ".option method=trap klu", ".control",
            f"tran {step:.6g} {t_stop:.6g} 0 {step:.6g}",
            f"let vh = {vdd / 2}", f"let per = {per:.9g}"]
    for k in range(1, nrel + 1):
        body += ["let tr = -1", "let tf = -1", "let tp = -1",
                 f"meas tran tr when v(rst)=$&vh fall={k}",
                 "meas tran tf when v(fdiv)=$&vh fall=1 td=$&tr",
                 # the pq rising edge that fdiv's fall follows (its delay is under a ck period)
                 "let tq = tf - per",
                 "meas tran tp when v(x1.pq)=$&vh rise=1 td=$&tq",
                 f"echo \"divrel {k} $&tr $&tf $&tp\""]
    body += ["let t1 = -1", "let tp1 = -1",
             "meas tran t1 when v(fdiv)=$&vh rise=1 td=$&tr",
             "let tq = t1 - per",
             "meas tran tp1 when v(x1.pq)=$&vh rise=1 td=$&tq",
             "echo \"divrel_last $&t1 $&tp1\"",
             ".endc", ".end"]
    log = ngspice(run_dir, "divider_release", head + "\n".join(body) + "\n")
    rows = {int(m.group(1)): [float(m.group(i)) for i in (2, 3, 4)]
            for m in re.finditer(r"^divrel (\d+) (\S+) (\S+) (\S+)", log, re.M)}
    last = re.search(r"^divrel_last (\S+) (\S+)", log, re.M)
    if len(rows) != nrel or not last:
        raise SimulationFailed(f"divider release: {nrel - len(rows)} of {nrel} releases not measured")
    t1, tp1 = float(last.group(1)), float(last.group(2))
    bad = [k for k, (tr, tf, tp) in rows.items() if min(tr, tf, tp) <= 0 or not (tr < tp < tf)]
    if bad or min(t1, tp1) <= 0 or not (tp1 < t1):
        raise SimulationFailed(f"divider release: no fdiv edge or pq edge after release {bad or 'last'}")
    d_pf = t1 - tp1                                 # pq rising edge to fdiv rising edge

    def first(k):
        tr, tf, tp = rows[k]
        return (tp - tr) / per + 2 * (mdiv - 1) + d_pf / per

    direct = (t1 - rows[nrel][0]) / per
    if abs(first(nrel) - direct) > 0.01:
        raise SimulationFailed(f"divider release: first edge {first(nrel):.4f} ck periods from fdiv's fall, "
                               f"{direct:.4f} measured: the chain did not count M pq edges")
    fc = [first(k) for k in range(1, points + 1)]
    t_ck = 0.225e-9 + math.floor((t1 - 0.225e-9) / per) * per    # ck rising edges (50%): 0.225 ns + n per
    return dict(first_ck=fc, first_ck_min=min(fc), first_ck_max=max(fc), delay_s=float(t1 - t_ck),
                direct_ck=float(direct))
