import numpy as np


def read_raw(path):
    """ngspice raw file (binary or ascii, real) -> {name: array}."""
    blob = path.read_bytes()
    head_end = blob.find(b"Binary:\n")
    ascii_mode = head_end < 0
    if ascii_mode:
        head_end = blob.find(b"Values:\n")
        if head_end < 0:
            raise ValueError(f"{path}: neither Binary: nor Values: found")
    header = blob[:head_end].decode("latin-1").splitlines()
    nvars = npts = None
    names = []
    in_vars = False
    for line in header:
        if line.startswith("No. Variables:"):
            nvars = int(line.split(":")[1])
        elif line.startswith("No. Points:"):
            npts = int(line.split(":")[1])
        elif line.startswith("Flags:") and "complex" in line:
            raise ValueError(f"{path}: complex data")
        elif line.startswith("Variables:"):
            in_vars = True
        elif in_vars and line.strip():
            names.append(line.split()[1].lower())
    if nvars is None or npts is None or len(names) != nvars:
        raise ValueError(f"{path}: unreadable header")
    if ascii_mode:
        raise ValueError(f"{path}: ascii raw files are not read; write binary")
    data = np.frombuffer(blob[head_end + 8:head_end + 8 + 8 * nvars * npts], dtype="<f8")
    if data.size != nvars * npts:
        raise ValueError(f"{path}: {data.size} values, {nvars * npts} expected (cut short?)")
    data = data.reshape(npts, nvars)
    return {name: data[:, k].copy() for k, name in enumerate(names)}


def rising(t, v, level):
    """Times where v crosses level upwards, by linear interpolation."""
    above = v >= level
    k = np.nonzero(~above[:-1] & above[1:])[0]
    return t[k] + (level - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k])


def get(data, name):
    for key in (name, f"v({name})"):
        if key in data:
            return data[key]
    raise KeyError(name)


def per_cycle(data, vdd, n, fref):
    """Reference-cycle series: divided-edge times, frequency over each cycle, phase error against ref."""
    t = data["time"]
    td = rising(t, get(data, "fdiv"), vdd / 2)
    tr = rising(t, get(data, "ref"), vdd / 2)
    f_cyc = n / np.diff(td) if len(td) > 1 else np.array([])
    # phase error: each divided edge against the nearest reference edge
    err = np.array([x - tr[np.argmin(abs(tr - x))] for x in td]) if len(tr) else np.array([])
    return td, f_cyc, err


def out_per_cycle(data, vdd, td, n):
    """Output frequency per reference cycle: N periods of clk_out (nan past the end)."""
    to = rising(data["time"], get(data, "clk_out"), vdd / 2)
    f = np.full(max(len(td) - 1, 0), np.nan)
    for i in range(len(td) - 1):
        j = int(np.searchsorted(to, td[i]))
        if j + n < len(to):
            f[i] = n / (to[j + n] - to[j])
    return f


def loop_figures(data, vdd, n, fref, t_from, t_to):
    """The loop rows' figures over whole reference cycles in [t_from, t_to]."""
    t = data["time"]
    f_target = n * fref
    td, f_cyc, err = per_cycle(data, vdd, n, fref)
    fig = {}
    sel = (td >= t_from) & (td <= t_to)
    tw = td[sel]
    k_cyc = int(round((t_to - t_from) * fref))
    if len(tw) < k_cyc:
        # too few edges: every figure misses
        fig.update(lock_error_ppm=1e6, lock_error_ps=1e4, ref_spur_dbc=0.0, cycles_in_window=max(len(tw) - 1, 0))
    else:
        f_mean = n * (len(tw) - 1) / (tw[-1] - tw[0])
        fig["lock_error_ppm"] = abs(f_mean / f_target - 1) * 1e6
        fig["lock_error_ps"] = float(np.max(np.abs(err[sel]))) * 1e12
        # static phase offset
        fig["lock_phase_mean_ps"] = float(np.mean(err[sel])) * 1e12
        # spur: output edges, same cycles
        to = rising(t, get(data, "clk_out"), vdd / 2)
        to = to[(to >= tw[0]) & (to < tw[-1])]
        fig["ref_spur_dbc"] = spur_dbc(to, fref)
        # FM per period, for comparison
        if len(to) > 2:
            f_per = 1 / np.diff(to)
            fig["fm_per_period_ppm"] = float(np.max(np.abs(f_per / f_mean - 1))) * 1e6
        fig["cycles_in_window"] = len(tw) - 1
        # supply power, same cycles
        i = get(data, "i(vdd)")
        k = (t >= tw[0]) & (t <= tw[-1])
        fig["power_mw"] = float(-np.trapezoid(i[k], t[k]) / (t[k][-1] - t[k][0]) * vdd * 1e3)
        fig["vctrl_window_v"] = float(np.mean(get(data, "vctrl")[k]))
    # settling: error under 100 ps
    # not frequency: 20 ps of jitter is 1000 ppm
    before = td <= t_to
    if before.sum():
        idx = np.nonzero(np.abs(err[before]) > 100e-12)[0]
        fig["settle_us"] = float(td[min(idx[-1] + 1, before.sum() - 1)] * 1e6) if len(idx) else float(td[0] * 1e6)
    return fig


def spur_dbc(to, fref):
    """Phase modulation at fref from edge times over whole reference cycles, as a sideband in dBc."""
    if len(to) < 10:
        return 0.0
    k = np.arange(len(to))
    a, b = np.polyfit(k, to, 1)          # mean period a
    phi = 2 * np.pi * (to - (a * k + b)) / a
    # component at fref, sampled at the edge times
    w = 2 * np.pi * fref * to
    c = np.sum(phi * np.exp(-1j * w)) * 2 / len(phi)
    beta = abs(c)
    return float(20 * np.log10(max(beta / 2, 1e-12)))


def write_trace(path, data, vdd, n, fref):
    td, f_cyc, err = per_cycle(data, vdd, n, fref)
    t = data["time"]
    vc = np.interp(td[1:], t, get(data, "vctrl")) if len(td) > 1 else []
    with open(path, "w") as out:
        out.write("# generated by benches/loop.py: divided edge time (s), frequency over the cycle (Hz), "
                  "phase error against ref (s), vctrl (V)\n")
        for k in range(len(f_cyc)):
            out.write(f"{td[k + 1]:.6e},{f_cyc[k]:.6e},{err[k + 1]:.4e},{vc[k]:.5f}\n")
