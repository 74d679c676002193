#!/bin/bash
set -eu
cd "$(dirname "$0")/.."
out=build/loop-sweep
commit=$(git rev-parse --short HEAD)$(git diff --quiet HEAD -- cells top benches model || echo "+changes")
start=$(date +%s)
# whole runs, 15 points
MISTY_LOOP_FORM=whole signoff sim -j "${SWEEP_JOBS:-$(nproc)}" --out "$out" signoff/pll.toml loop \
  --corner tt,ss,ff,sf,fs --at mdiv=9,10,11 > "$out.log" 2>&1 || status=$?
echo "loop-sweep: signoff sim ended with exit ${status:-0} after $(( $(date +%s) - start )) s (log $out.log)"
# table into doc/runs.md
python3 tools/loop-sweep-table.py "$out" "$commit" "$(( $(date +%s) - start ))"
