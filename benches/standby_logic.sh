#!/usr/bin/env bash
# Standby bench, post script: the logic's standby current from the routed design, added to the deck's.
# Runs after each run of benches/standby.sp (signoff's post), from the project's root, with the run's folder
# in $SIGNOFF_DIR (the deck's output: run.log) and the corner in $SIGNOFF_CORNER. Prints logic_standby_ua and
# standby_ua; exits non-zero with no figure if the deck's figures, the flow or the power report are missing.
set -u
root=$(cd "$(dirname "$0")/.." && pwd)
dir=${SIGNOFF_DIR:-}
corner=${SIGNOFF_CORNER:-}
fail() { echo "# standby_logic: $*; no figure" >&2; exit 1; }
[ -n "$dir" ] && [ -f "$dir/run.log" ] || fail "no run.log in SIGNOFF_DIR '$dir'"
command -v openroad > /dev/null || fail "openroad not found"
num='^[-+]?[0-9]*\.?[0-9]+([eE][-+]?[0-9]+)?$'

# the deck's analog currents: reference stopped, running, and the larger
fig() { sed -n "s/^$1 = \(.*\)\$/\1/p" "$dir/run.log" | tail -1; }
a_stop=$(fig standby_stopped_ua); a_run=$(fig standby_running_ua); a_tot=$(fig standby_analog_ua)
[[ $a_stop =~ $num && $a_run =~ $num && $a_tot =~ $num ]] \
  || fail "the deck printed no standby_stopped_ua, standby_running_ua or standby_analog_ua"

# the Liberty nearest the PLL corner (the kit has tt, ss and ff only)
lib_dir=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
case $corner in
  tt) lib=tt_025C_1v80; vlib=1.80; why="the corner itself (1.80 V, 25 C for 27 C)" ;;
  ff) lib=ff_n40C_1v95; vlib=1.95; why="ff at -40 C; 1.95 V the nearest supply to 1.89 V (1.76 V is further)" ;;
  fs) lib=ff_100C_1v95; vlib=1.95; why="no fs Liberty: the leakiest one, fast at the hottest temperature the kit has (100 C for 125 C) and 1.95 V for 1.89 V; its n devices are fast like fs's, its p devices faster" ;;
  ss) lib=ss_100C_1v60; vlib=1.60; why="ss at the hottest temperature the kit has (100 C for 125 C); 1.60 V the nearest supply to 1.71 V at 100 C" ;;
  sf) lib=ss_n40C_1v76; vlib=1.76; why="no sf Liberty: ss at -40 C, 1.76 V the nearest supply to 1.71 V; its p devices slower than sf's" ;;
  *) fail "unknown corner '$corner'" ;;
esac
echo "# Liberty: sky130_fd_sc_hd__$lib.lib for $corner: $why"

# the flow, built once per source digest (returns at once when built)
out=$dir/logic_power
mkdir -p "$out"
bash "$root/benches/flow.sh" build > "$out/flow_build.log" 2>&1 \
  || { tail -5 "$out/flow_build.log" | sed 's/^/#   /' >&2; fail "benches/flow.sh build failed (log $out/flow_build.log)"; }
res=${FLOW_WORK:-$root/build/flow}/results/sky130hd/misty_logic/base
for f in 6_final.odb 6_final.sdc 6_final.spef; do [ -s "$res/$f" ] || fail "the flow left no $res/$f"; done

# report_power on the routed design, standby activity (flow/power.tcl, benches/logic_power.py)
python3 "$root/benches/logic_power.py" --mode standby --lib "$lib_dir/sky130_fd_sc_hd__$lib.lib" --vdd "$vlib" \
  --res "$res" --out "$out" > "$out/logic_power.out" || fail "the logic's power report failed (see $out)"
grep '^#' "$out/logic_power.out"
read -r l_run l_stop < <(sed -n 's/^logic_power: .* current_ua \(.*\) leakage_ua \(.*\)$/\1 \2/p' "$out/logic_power.out")
[[ ${l_run:-} =~ $num && ${l_stop:-} =~ $num ]] || fail "unparsed logic_power output ($out/logic_power.out)"

# the whole PLL: the logic with the reference running (clock pins and gate) or stopped (leakage only)
awk -v as="$a_stop" -v ar="$a_run" -v lr="$l_run" -v ls="$l_stop" 'BEGIN {
  s = as + ls; r = ar + lr
  printf "# whole PLL in standby: reference stopped %.4f uA (analog %.4f, logic %.4f), running %.4f uA (analog %.4f, logic %.4f)\n", s, as, ls, r, ar, lr
  printf "logic_standby_ua = %.4f\n", lr
  printf "standby_ua = %.4f\n", (s > r ? s : r)
}'
