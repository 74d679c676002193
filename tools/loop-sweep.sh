#!/bin/bash
# make loop-sweep: the loop bench's whole transistor run at M = 9, 10, 11 at five corners (MISTY_LOOP_FORM=whole:
# benches/loop.py runs the whole deck at every point), through signoff sim on the drawn ring's extraction;
# then the 15-row table, with the commit, into doc/runs.md (tools/loop-sweep-table.py).
set -eu
cd "$(dirname "$0")/.."
out=build/loop-sweep
commit=$(git rev-parse --short HEAD)$(git diff --quiet HEAD -- cells top benches model || echo "+changes")
start=$(date +%s)
MISTY_LOOP_FORM=whole signoff sim -j "${SWEEP_JOBS:-$(nproc)}" --out "$out" signoff/pll.toml loop \
  --corner tt,ss,ff,sf,fs --at mdiv=9,10,11 > "$out.log" 2>&1 || status=$?
echo "loop-sweep: signoff sim ended with exit ${status:-0} after $(( $(date +%s) - start )) s (log $out.log)"
python3 tools/loop-sweep-table.py "$out" "$commit" "$(( $(date +%s) - start ))"
