#!/usr/bin/env python3
"""Each bench's run times in a sign-off folder: bench-times.py [FOLDER]."""
import sys
from pathlib import Path

folder = Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/pll")
runs = {}
# command file at start, log at end
for cmd in folder.glob("**/*.log.cmd"):
    log = cmd.with_suffix("")
    if not log.exists():
        continue
    rel = cmd.relative_to(folder).parts
    bench = "/".join(rel[:2]) if rel[0] == "spec" else rel[0]
    runs.setdefault(bench, []).append((cmd.stat().st_mtime, log.stat().st_mtime))
if not runs:
    sys.exit(f"bench-times: no run logs under {folder}")
t0 = min(a for r in runs.values() for a, _ in r)
print(f"| bench | runs | shortest (min) | longest (min) | first start (min) | last end (min) |")
print("|---|---|---|---|---|---|")
for bench, r in sorted(runs.items(), key=lambda kv: min(a for a, _ in kv[1])):
    d = [(b - a) / 60 for a, b in r]
    print(f"| {bench} | {len(r)} | {min(d):.1f} | {max(d):.1f} | {(min(a for a, _ in r) - t0) / 60:.1f} | "
          f"{(max(b for _, b in r) - t0) / 60:.1f} |")
