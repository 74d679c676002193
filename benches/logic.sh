#!/usr/bin/env bash
set -u
root=$(cd "$(dirname "$0")/.." && pwd)
# run folder
out=${LOGIC_BUILD:-${SIGNOFF_DIR:+$SIGNOFF_DIR/logic}}
out=${out:-$root/build/logic/bench}
export TMPDIR=/tmp
RTL="pll_pkg pll_sync pll_rst_sync pll_return_sync pll_gray_cnt pll_fcnt_dom pll_clk_gate pll_cal pll_seq pll_regs pll_logic"
SRC=""
for m in $RTL; do SRC="$SRC $root/rtl/$m.sv"; done
TB="$root/tb/tb_pll_logic.sv"
# the kit cells the RTL instantiates: behavioural models on the RTL, the kit's own on the netlist
CELLS="$root/tb/cells.sv"
LIB=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
status=0

# synth: the Yosys check
synth() {
  local d="$out/yosys"
  mkdir -p "$d"
  if ! timeout 600 yosys -p "read_liberty -lib $LIB; read_slang $SRC --top pll_logic; synth -top pll_logic; check -assert; stat" \
      > "$d/synth.log" 2>&1; then
    echo "# yosys: synthesis failed (log $d/synth.log)" >&2
    return 1
  fi
# latches, drivers, warnings fail
  local bad
  bad=$(grep -Ei "^warning|latch inferred|_DLATCH|dlatch|multiple conflicting drivers|driven by multiple" "$d/synth.log" \
        | grep -v "Executing PROC_DLATCH" || true)
  grep -q "Build succeeded: 0 errors, 0 warnings" "$d/synth.log" || bad="$bad slang reported warnings"
  if [ -n "$bad" ]; then
    echo "# yosys: warnings or latches:" >&2
    echo "$bad" | sed 's/^/#   /' >&2
    return 1
  fi
  echo "# yosys: read_slang + synth -top pll_logic: no warning, no latch, no multiple driver; $(grep -E '^ +[0-9]+ +cells$' "$d/synth.log" | tail -1 | awk '{print $1}') cells"
  return 0
}

# run_sim NAME: one simulator
run_sim() {
  local sim=$1 d="$out/$1" log fails rule
  mkdir -p "$d"
  log="$d/run.log"
  if [ "$sim" = verilator ]; then
    if ! (cd "$d" && timeout 900 verilator --binary --timing -j "$jobs" -Wno-fatal -Wno-TIMESCALEMOD -Wno-WIDTHEXPAND \
          -Wno-WIDTHTRUNC -Wno-ZERODLY -I"$root/rtl" -I"$root/tests/cases" --top-module tb_pll_logic \
          -Mdir obj $SRC "$CELLS" "$TB") > "$d/build.log" 2>&1; then
      echo "# verilator: build failed (log $d/build.log)" >&2
      return 1
    fi
    (cd "$d" && timeout 900 ./obj/Vtb_pll_logic) > "$log" 2>&1
  elif [ "$sim" = netlist ]; then
# netlist renamed: the RTL runs beside it
    local cells="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog"
    if ! sed -E 's/^module pll_logic ?\(/module pll_logic_gate (/' "$NETLIST" > "$d/netlist.v" || \
       ! grep -q "^module pll_logic_gate (" "$d/netlist.v"; then
      echo "# netlist: no module pll_logic in $NETLIST" >&2
      return 1
    fi
    if ! (cd "$d" && timeout 900 iverilog -g2012 -DGATE -DFUNCTIONAL -DUNIT_DELAY= -I"$root/tests/cases" \
          -s tb_pll_logic -o tb.vvp "$cells/primitives.v" "$cells/sky130_fd_sc_hd.v" netlist.v $SRC "$TB") \
          > "$d/build.log" 2>&1; then
      echo "# netlist: build failed (log $d/build.log)" >&2
      return 1
    fi
    (cd "$d" && timeout 2700 vvp -n tb.vvp) > "$log" 2>&1
  else
    if ! (cd "$d" && timeout 900 iverilog -g2012 -I"$root/tests/cases" -s tb_pll_logic -o tb.vvp $SRC "$CELLS" "$TB") \
          > "$d/build.log" 2>&1; then
      echo "# icarus: build failed (log $d/build.log)" >&2
      return 1
    fi
    (cd "$d" && timeout 900 vvp -n tb.vvp) > "$log" 2>&1
  fi
  local rc=$?
  grep -E "^(PASS|MISS) " "$log" | sed "s/^/# $sim: /"
  fails=$(sed -n 's/^failures = \([0-9][0-9]*\)$/\1/p' "$log" | tail -1)
  if [ $rc -ne 0 ] || [ -z "$fails" ] || ! grep -Eq "^[0-9]+ passed, [0-9]+ failed$" "$log"; then
    echo "# $sim: the run crashed or did not finish (exit $rc, log $log)" >&2
    tail -5 "$log" | sed 's/^/#   /' >&2
    return 1
  fi
  if ! python3 "$root/tb/rule_check.py" "$d/cal_log.txt" > "$d/rule.log" 2>&1; then
    echo "# $sim: the rule-agreement check failed to run (log $d/rule.log)" >&2
    return 1
  fi
  grep -E "^(PASS|MISS) " "$d/rule.log" | sed "s/^/# $sim: /"
  rule=$(sed -n 's/^rule_failures = \([0-9][0-9]*\)$/\1/p' "$d/rule.log" | tail -1)
  if [ -z "$rule" ]; then
    echo "# $sim: the rule-agreement check printed no result" >&2
    return 1
  fi
  echo "# $sim: $(grep -E '^[0-9]+ passed, [0-9]+ failed$' "$log" | tail -1) in the bench; rule agreement $([ "$rule" = 0 ] && echo passed || echo failed)"
  echo "${sim}_failures = $((fails + rule))"
}

rm -rf "$out"
mkdir -p "$out"
# synth only
if [ "${1:-}" = synth ]; then
  synth || exit 1
  exit 0
fi
# the flow's netlist only
if [ "${1:-}" = netlist ]; then
  NETLIST=${2:-}
  [ -s "$NETLIST" ] || { echo "# netlist: no netlist file '$NETLIST'" >&2; exit 1; }
  for tool in iverilog vvp python3; do
    command -v $tool > /dev/null || { echo "# $tool not found" >&2; exit 1; }
  done
  t0=$(date +%s)
  run_sim netlist || exit 1
  echo "# netlist: $(( $(date +%s) - t0 )) s wall"
  exit 0
fi
for tool in verilator iverilog vvp python3; do
  command -v $tool > /dev/null || { echo "# $tool not found" >&2; exit 1; }
done
# both simulators at once
# Verilator: one job a core
jobs=$(nproc 2>/dev/null || echo 2)
pids=""
for sim in verilator icarus; do
  ( t0=$(date +%s); run_sim $sim; rc=$?; echo "# $sim: $(( $(date +%s) - t0 )) s wall"; exit $rc ) \
      > "$out/$sim.out" 2> "$out/$sim.err" &
  pids="$pids $!"
done
for pid in $pids; do
  wait $pid || status=1
done
for sim in verilator icarus; do
  cat "$out/$sim.out"
  cat "$out/$sim.err" >&2
done
exit $status
