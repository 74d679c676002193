#!/usr/bin/env bash
set -u
root=$(cd "$(dirname "$0")/.." && pwd)
# settings: FLOW_WORK, FLOW_CORES
# the flow's own folder: inside the bench's run folder under sign-off, built anew every run (no cache, no
# build shared with another bench: shared design review, K4)
work=${FLOW_WORK:-${SIGNOFF_DIR:+$SIGNOFF_DIR/flow}}
work=${work:-$root/build/flow}
# two threads unless told: routing on two threads took 8 to 9% more CPU than on one, in half the wall time
# (The logic, The flow's CPU)
cores=${FLOW_CORES:-2}
export TMPDIR=/tmp
status=0
fail() { echo "# $*" >&2; status=1; }
stamp() { echo "# $1: $(( $(date +%s) - t0 )) s wall"; }

# tools
for tool in make openroad klayout magic netgen python3; do
  command -v $tool > /dev/null || { echo "# $tool not found" >&2; exit 1; }
done
[ -n "${FLOW_HOME:-}" ] && [ -n "${PDK_ROOT:-}" ] || { echo "# FLOW_HOME or PDK_ROOT unset" >&2; exit 1; }

# the flow's configuration
cfg=$root/flow/config.mk
cfgvar() { printf 'cfgvar:\n\t@echo $(%s)\n' "$1" | make --no-print-directory -f "$cfg" -f - cfgvar; }
top=$(cfgvar DESIGN_NAME)
nick=$(cfgvar DESIGN_NICKNAME)
slow_libs=$(cfgvar SLOW_LIB_FILES)
fast_libs=$(cfgvar FAST_LIB_FILES)
[ "$(cfgvar CORNERS)" = "slow fast" ] && [ -n "$top" ] && [ -n "$nick" ] && [ -n "$slow_libs" ] && [ -n "$fast_libs" ] \
  || { echo "# flow/config.mk: DESIGN_NAME, DESIGN_NICKNAME, CORNERS = slow fast or a corner's Liberty missing" >&2; exit 1; }
lib=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd
res=$work/results/sky130hd/$nick/base
rep=$work/reports/sky130hd/$nick/base
log=$work/logs/sky130hd/$nick/base
out=$work/bench
orfs=(make -C "$FLOW_HOME" WORK_HOME="$work" DESIGN_CONFIG="$cfg" NUM_CORES="$cores")

# flow and DRC, built in this run's folder
rm -rf "$work"
mkdir -p "$out"
t0=$(date +%s)
if ! timeout 7200 "${orfs[@]}" > "$out/flow.log" 2>&1; then
  tail -5 "$out/flow.log" | sed 's/^/#   /' >&2
  echo "# the flow failed (log $out/flow.log); no figure" >&2
  exit 1
fi
stamp "flow ($cores threads)"
t0=$(date +%s)
if ! timeout 3600 "${orfs[@]}" drc > "$out/drc.log" 2>&1; then
  echo "# the flow's make drc failed (log $out/drc.log); no figure" >&2
  exit 1
fi
stamp "drc"

# logic bench on the netlist
LOGIC_BUILD=$out/logic bash "$root/benches/logic.sh" netlist "$res/6_final.v" > "$out/netlist.out" 2> "$out/netlist.err" &
netpid=$!

# timing, slow and fast
t0=$(date +%s)
sdc=$res/6_final.sdc
spef=$res/6_final.spef
[ -f "$spef" ] || spef=""
grep -Eq '^set_timing_derate -early 0\.95(0*)$' "$sdc" && grep -Eq '^set_timing_derate -late 1\.05(0*)$' "$sdc" \
  || fail "the flow's 6_final.sdc lacks the 5% derate (set_timing_derate -early 0.95 / -late 1.05)"
FLOW_ODB=$res/6_final.odb FLOW_SDC=$sdc FLOW_SPEF=$spef FLOW_PATHS=$out/paths.rpt \
  SLOW_LIB_FILES=$slow_libs FAST_LIB_FILES=$fast_libs \
  timeout 600 openroad -exit -no_splash -threads 1 "$root/flow/report.tcl" > "$out/timing.log" 2>&1 \
  || fail "flow/report.tcl failed (log $out/timing.log)"
stamp "timing"
num='^-?[0-9]+\.[0-9]+$'
slack() {  # slack KEY CORNER: the number, or nothing if missing, not finite or past 1e6 ns
  local v
  v=$(sed -n "s/^flow_report: $1_$2 = \(.*\)$/\1/p" "$out/timing.log" | tail -1)
  [[ $v =~ $num ]] && awk -v v="$v" 'BEGIN { exit !(v > -1e6 && v < 1e6) }' && echo "$v"
}
setup_fig="" hold_fig=""
ss=$(slack setup slow); sf=$(slack setup fast); hs=$(slack hold slow); hf=$(slack hold fast)
if [ -n "$ss" ] && [ -n "$sf" ] && [ -n "$hs" ] && [ -n "$hf" ] && grep -q "^flow_report: done$" "$out/timing.log"; then
  echo "# Liberty: slow $(basename -a $slow_libs | paste -sd' '), fast $(basename -a $fast_libs | paste -sd' ')"
  echo "# parasitics: $(sed -n 's/^flow_report: parasitics = //p' "$out/timing.log")"
  echo "# setup slack: slow $ss ns, fast $sf ns; hold slack: slow $hs ns, fast $hf ns (paths: $out/paths.rpt)"
  # each clock named, with its period (fcnt: ck / 8 at the ring's top, design review G2)
  grep -E "^flow_report: (clock|max delay)" "$out/timing.log" | sed 's/^flow_report: /# /'
  grep -q "^flow_report: clock fcnt period" "$out/timing.log" || fail "the timing report names no clock fcnt"
  setup_fig=$(awk -v a="$ss" -v b="$sf" 'BEGIN { printf "%.3f", (a < b ? a : b) }')
  hold_fig=$(awk -v a="$hs" -v b="$hf" 'BEGIN { printf "%.3f", (a < b ? a : b) }')
else
  fail "a slack is missing or not a finite number (log $out/timing.log)"
fi
area=$(grep -E '^Design area [0-9.]+ um\^2 [0-9.]+% utilization\.$' "$log/6_report.log" 2>/dev/null | tail -1)
[ -n "$area" ] && echo "# cell area (the flow's final report): ${area#Design area }" \
  || fail "no 'Design area' line in $log/6_report.log"

# the logic's power at tt (benches/logic_power.py, flow/power.tcl): locked at M = 10 (ck 1.0 GHz, fcnt
# 125 MHz), and standby at tt from the Liberty (the standby bench takes its own from the transistors)
lock_fig="" stby_fig=""
tt_lib=$lib/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
for mode in locked standby; do
  if python3 "$root/benches/logic_power.py" --mode $mode --lib "$tt_lib" --vdd 1.80 --fcnt-ns 8.0 --res "$res" \
      --out "$out/power" > "$out/power_$mode.out" 2>&1; then
    grep '^#' "$out/power_$mode.out"
    v=$(sed -n "s/^logic_power: total_w \([^ ]*\) .* current_ua \([^ ]*\) .*$/\1 \2/p" "$out/power_$mode.out")
    [ $mode = locked ] && lock_fig=$(awk -v w="${v% *}" 'BEGIN { if (w + 0 > 0) printf "%.4f", w * 1e3 }')
    [ $mode = standby ] && stby_fig=$(awk -v u="${v#* }" 'BEGIN { if (u + 0 > 0) printf "%.4f", u }')
  fi
  [ $mode = locked ] && [ -z "$lock_fig" ] && fail "the logic's locked power failed or is unparsed (log $out/power_$mode.out)"
  [ $mode = standby ] && [ -z "$stby_fig" ] && fail "the logic's standby power failed or is unparsed (log $out/power_$mode.out)"
done

# DRC items
drc=$rep/6_drc.lyrdb
drc_fig=""
if [ -f "$drc" ] && grep -q '</report-database>' "$drc" && grep -q '<category>' "$drc" \
    && grep -Eq '<items>|<items/>' "$drc"; then
  drc_fig=$(grep -c '<item>' "$drc")
  echo "# DRC report: $drc"
else
  fail "DRC report $drc missing or unparsed"
fi

# LVS: Magic, then Netgen
t0=$(date +%s)
lvs=$out/lvs
mkdir -p "$lvs"
export LVS_TOP=$top LVS_ODB=$res/6_final.odb LVS_GDS=$res/6_final.gds LVS_NETLIST=$lvs/$top.pwr.v \
  LVS_CELLS=$lib/spice/sky130_fd_sc_hd.spice LVS_SETUP=$PDK_ROOT/sky130A/libs.tech/netgen/sky130A_setup.tcl \
  MAGIC_EXT_USE_GDS=1
lvs_fig=""
# powered netlist: plus fill and taps
inst() { grep -oE '^ sky130_fd_sc_hd__[a-z0-9_]+ [^ ]+ ' "$1" | grep -vE '__(fill|tapvpwrvgnd)_' | sort; }
if ! (cd "$lvs" && timeout 600 openroad -exit -no_splash -threads 1 "$root/flow/lvs.tcl") > "$lvs/openroad.log" 2>&1; then
  fail "LVS: the powered netlist was not written (log $lvs/openroad.log)"
elif ! cmp -s <(inst "$res/6_final.v") <(inst "$LVS_NETLIST") || [ -z "$(inst "$res/6_final.v")" ]; then
  fail "LVS: the powered netlist's cells differ from 6_final.v's"
elif ! (cd "$lvs" && timeout 1800 magic -dnull -noconsole -rcfile "$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc" \
      "$root/flow/lvs.tcl" < /dev/null) > "$lvs/magic.log" 2>&1 || ! grep -q "^\.subckt $top " "$lvs/$top.spice" 2>/dev/null; then
  fail "LVS: the Magic extraction failed (log $lvs/magic.log)"
elif ! (cd "$lvs" && timeout 1800 netgen -batch source "$root/flow/lvs.tcl" < /dev/null) > "$lvs/netgen.log" 2>&1 \
    || [ ! -f "$lvs/comp.json" ] || ! grep -q "^Final result:" "$lvs/comp.out"; then
  fail "LVS: Netgen failed (log $lvs/netgen.log)"
else
# mismatches over every cell
  n=$(python3 - "$lvs/comp.json" <<'EOF'
import json, sys
n = 0
for c in json.load(open(sys.argv[1])):
    d = c.get("devices", [[], []])
    a, b = dict(map(tuple, d[0])), dict(map(tuple, d[1]))
    n += sum(abs(a.get(k, 0) - b.get(k, 0)) for k in set(a) | set(b))
    if "nets" in c:
        n += abs(c["nets"][0] - c["nets"][1])
    n += len(c.get("badnets", [])) + len(c.get("badelements", []))
    p = c.get("pins", [[], []])
    n += sum(x != y for x, y in zip(p[0], p[1])) + abs(len(p[0]) - len(p[1]))
    n += len(c.get("properties", []))
print(n)
EOF
  )
  final=$(sed -n 's/^Final result: *//p' "$lvs/comp.out" | tail -1)
  top_counts=$(grep -E "^Number of (devices|nets):" "$lvs/comp.out" | tail -2 \
    | sed -E 's/^Number of ([a-z]+): *([0-9]+)[^|]*\|Number of [a-z]+: *([0-9]+).*/\1 \2 vs \3/' | paste -sd';' | sed 's/;/, /g')
  if ! [[ $n =~ ^[0-9]+$ ]]; then
    fail "LVS: comp.json unparsed"
  elif [ "$n" = 0 ] && ! grep -q "Circuits match uniquely\." "$lvs/comp.out"; then
    fail "LVS: no mismatch counted but Netgen says: $final"
  else
    lvs_fig=$n
    echo "# LVS: Netgen: $final (top cell, layout vs netlist: $top_counts; report $lvs/comp.out)"
  fi
fi
stamp "lvs"

# logic bench's figure
net_fig=""
if wait $netpid; then
  cat "$out/netlist.out" | grep '^#'
  net_fig=$(sed -n 's/^netlist_failures = \([0-9][0-9]*\)$/\1/p' "$out/netlist.out" | tail -1)
  [ -n "$net_fig" ] || fail "the logic bench on the netlist printed no netlist_failures (log $out/netlist.out)"
else
  sed 's/^/#   /' "$out/netlist.err" >&2
  fail "the logic bench on the netlist could not build or finish (logs $out/netlist.out, $out/netlist.err)"
fi

# figures
[ -n "$setup_fig" ] && echo "setup_slack_ns = $setup_fig"
[ -n "$hold_fig" ] && echo "hold_slack_ns = $hold_fig"
[ -n "$drc_fig" ] && echo "drc_errors = $drc_fig"
[ -n "$lvs_fig" ] && echo "lvs_errors = $lvs_fig"
[ -n "$net_fig" ] && echo "netlist_failures = $net_fig"
[ -n "$lock_fig" ] && echo "logic_locked_mw = $lock_fig"
[ -n "$stby_fig" ] && echo "logic_standby_ua = $stby_fig"
exit $status
