#!/usr/bin/env python3
"""README results table from a sign-off run: results-table.py VALUES_CSV "RUN"."""
import csv
import sys
import tomllib
from pathlib import Path

root = Path(__file__).resolve().parent.parent


def drawn_cells():
    """Cells with a layout key in signoff/pll.toml: benches simulate their extraction."""
    cells = tomllib.loads((root / "signoff" / "pll.toml").read_text()).get("cell", [])
    return sorted(c["name"] for c in cells if c.get("layout"))


def transistor_label(drawn):
    return "schematic" + (f", {' '.join(drawn)} extracted" if drawn else "")


def sources(transistor):
    """Source text of each bench's figures."""
    return {"model": "model", "gain": "model", "loop": transistor, "osc": transistor, "duty": transistor,
            "standby": f"{transistor}, with the logic on the kit's transistors", "bias_force": "schematic",
            "logic": "RTL", "flow": "flow: routed netlist and layout",
            "cosim": f"RTL in d_cosim on the transistor cells ({transistor}); in the cold start the ring, clkbuf "
                     "and dividers a twin fitted to them"}


def loop_source(form, fig, transistor):
    """Source text of a loop row's figure from a run of the given form (whole or two)."""
    if form == "whole":
        run = f"whole transistor run, {transistor}"
    elif fig.endswith("ref_spur_dbc"):
        run = f"ten-cycle transistor run, {transistor}"
    else:
        run = "settling run: pfd, cp, lpf, vtoi, bias, refbuf schematic; ring and divider a fitted twin"
    return run + (" against model" if fig.endswith("step_error_pct") else "")


def judged(spec, v):
    """(limit text, met or missed) of one figure against its row."""
    lim = " and ".join(f"{k} {spec[k]}" for k in ("min", "max") if k in spec)
    ok = ("min" not in spec or v >= spec["min"]) and ("max" not in spec or v <= spec["max"])
    return lim, ("met" if ok else "missed") + (" (stretch)" if spec.get("stretch") else "")


def main():
    values, run = Path(sys.argv[1]), sys.argv[2]
    limits = tomllib.loads((root / "signoff" / "pll.limits.toml").read_text())
    specs = {s["name"]: s for s in limits["spec"]}
    # project rows, marked
    project = tomllib.loads((root / "signoff" / "pll.toml").read_text()).get("spec", [])
    specs.update({s["name"]: dict(s, project=True) for s in project})
    rows = list(csv.DictReader(values.open()))
    drawn = drawn_cells()
    transistor = transistor_label(drawn)
    lines = [f"Figures of `{run}`, read from its `spec/values.csv` by `tools/results-table.py`. Source: "
             "`model` is the phase-domain model fitted at the corner from the transistor block benches; "
             "`schematic` is a transistor simulation of the schematics as drawn (diffusion and wire loads)"
             + (f", with the drawn {', '.join(drawn)} as its capacitance-only extraction (`{transistor}`)"
                if drawn else ", not extracted") + "; `RTL` is the logic bench; `flow` is the logic through the "
             "OpenROAD flow (routed timing, DRC, LVS, and the logic bench on the routed netlist).",
             "", "| row | where | figure | unit | limit | | source |", "|---|---|---|---|---|---|---|"]
    src_of = sources(transistor)

    # loop bench's form per run
    forms = {}
    for log in (values.parent / "loop").glob("*/command.log"):
        for line in log.read_text().splitlines():
            if line.startswith("loop_form_whole ="):
                forms[log.parent.name] = "whole" if float(line.split("=")[1]) == 1 else "two"

    def source(spec, where=""):
        fig = spec.get("figure", "")
        src = src_of.get(fig.split(".", 1)[0] if fig else "?", "?")
        if fig.startswith("loop."):
            form = forms.get(where.replace(" ", "_").replace("=", "_"))
            src = f"{transistor} (run form not found)" if form is None else loop_source(form, fig, transistor)
        return src + (" (project row)" if spec.get("project") else "")

    seen = set()
    # one line a row and corner; several values as a range
    groups = {}
    for r in rows:
        where = r["where"].split(" sample ")[0]
        groups.setdefault((r["row"], where), []).append(r)
    for (row, where), rs in groups.items():
        spec = specs.get(row, {})
        vals = [float(r["value"]) for r in rs]
        tags = [judged(spec, v)[1] for v in vals]
        lim = judged(spec, vals[0])[0]
        missed = sum(1 for x in tags if x.startswith("missed"))
        if len(vals) == 1:
            fig, tag = f"{vals[0]:.4g}", tags[0]
        else:
            label = "M = 9, 10, 11: " if len(vals) == 3 and spec.get("figure", "").startswith(("model.", "gain.")) else ""
            shown = ", ".join(f"{v:.4g}" for v in vals) if len(vals) <= 3 else f"{min(vals):.4g} to {max(vals):.4g}"
            fig = f"{label}{shown} ({len(vals)} values)"
            stretch = " (stretch)" if spec.get("stretch") else ""
            tag = (f"missed {missed} of {len(vals)}" if missed else "met") + stretch
        lines.append(f"| {row} | {where} | {fig} | {rs[0]['unit']} | {lim} | {tag} | {source(spec, where)} |")
        seen.add(row)
    # failed loop runs' rows
    loop_logs = sorted((values.parent / "loop").glob("*/command.log"))
    for log in loop_logs:
        where = log.parent.name.replace("_mdiv_", " mdiv=")
        text = log.read_text()
        for name in ("lock_ppm", "lock_ps", "ref_spur"):
            if name in seen:
                continue
            fig = specs[name]["figure"].split(".", 1)[1]
            got = [l.split("=", 1)[1].strip() for l in text.splitlines() if l.startswith(fig + " =")]
            if not got:
                lines.append(f"| {name} | {where} | no figure: the run failed ({text.strip().splitlines()[-1][:60]}) | | | missed | "
                             f"{source(specs[name], where)} |")
                continue
            lim, tag = judged(specs[name], float(got[-1]))
            lines.append(f"| {name} | {where} | {float(got[-1]):.4g} | {specs[name]['unit']} | {lim} | {tag} | "
                         f"{source(specs[name], where)} |")
    if loop_logs:
        seen |= {"lock_ppm", "lock_ps", "ref_spur"}
    missing = [n for n in specs if n not in seen and not specs[n].get("project")]
    if missing:
        lines += ["", "Not measured in that run (their benches or the model are not built yet; see signoff/pending): "
                  + ", ".join(missing) + "."]
    text = "\n".join(lines)
    readme = root / "README.md"
    body = readme.read_text()
    start, end = "<!-- results: generated by tools/results-table.py -->", "<!-- end of results -->"
    if start not in body or end not in body:
        sys.exit("results-table: the README has no results markers")
    head, rest = body.split(start, 1)
    _, tail = rest.split(end, 1)
    readme.write_text(head + start + "\n" + text + "\n" + end + tail)
    print(f"results-table: {len(rows)} figures written")


if __name__ == "__main__":
    main()
