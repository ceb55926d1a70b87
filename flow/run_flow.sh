#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=$root/build/flow
log=$work/flow.log
results=$work/results/sky130hd/zcd_sequencer/base
libs=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib

# Yosys's abc hangs with a long TMPDIR or without a terminal type.
export TMPDIR=/tmp
if [[ -z ${TERM:-} || $TERM == dumb ]]; then
  export TERM=xterm
fi

fail() {
  echo "run_flow: $*" >&2
  exit 1
}

# STOCK FLOW
rm -rf "$work"
mkdir -p "$work"
cd "$work"
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
  NUM_CORES=2 finish > "$log" 2>&1 || fail "flow failed, see $log"
[[ -f $results/6_final.odb && -f $results/6_final.spef ]] || fail "no routed database or SPEF in $results"

# SIGN-OFF TIMING
# Parasitics come from the flow's own OpenRCX extraction (6_final.spef), one corner per session.
export ZCD_ODB=$results/6_final.odb ZCD_SPEF=$results/6_final.spef ZCD_SDC=$root/flow/constraint.sdc
setup=""
hold=""
for corner in ss_n40C_1v60 ff_100C_1v95; do
  report=$work/sta_$corner.log
  ZCD_LIB=$libs/sky130_fd_sc_hd__$corner.lib openroad -no_init -no_splash -exit "$root/flow/final_sta.tcl" \
    > "$report" 2>&1 || fail "timing at $corner failed, see $report"
  max=$(awk '$1 == "ZCD_SLACK" && $2 == "max" {print $3}' "$report")
  min=$(awk '$1 == "ZCD_SLACK" && $2 == "min" {print $3}' "$report")
  for value in "$max" "$min"; do
    [[ $value =~ ^-?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?$ ]] || fail "no finite slack at $corner, see $report"
    awk -v v="$value" 'BEGIN {exit !(v > -1e6 && v < 1e6)}' || fail "unconstrained slack at $corner, see $report"
  done
  setup=$(awk -v a="$max" -v b="${setup:-$max}" 'BEGIN {print (a < b ? a : b)}')
  hold=$(awk -v a="$min" -v b="${hold:-$min}" 'BEGIN {print (a < b ? a : b)}')
done

# ROUTE CHECKS
report=$work/route_check.log
ZCD_DRC=$work/final_drc.rpt ZCD_ANTENNA=$work/final_antenna.rpt \
  openroad -no_init -no_splash -exit "$root/flow/final_route.tcl" > "$report" 2>&1 \
  || fail "route checks failed, see $report"
drc=$(awk '$1 == "ZCD_DRC" {print $2}' "$report")
antenna=$(awk '$1 == "ZCD_ANTENNA" {print $2}' "$report")
[[ $drc =~ ^[0-9]+$ && $antenna =~ ^[0-9]+$ ]] || fail "no DRC or antenna count, see $report"

printf 'setup_slack_ns = %.3f\n' "$setup"
printf 'hold_slack_ns = %.3f\n' "$hold"
echo "route_violations = $((drc + antenna))"
