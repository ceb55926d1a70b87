#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=$root/build/flow
log=$work/flow.log
results=$work/results/sky130hd/zcd_sequencer/base
libs=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
rules=$PDK_ROOT/sky130A/libs.tech/openlane/rules.openrcx.sky130A
timing=$root/spice/zcd_sequencer_timing.spice
corners=(slow tt fast)
declare -A liberty=([slow]=ss_n40C_1v60 [tt]=tt_025C_1v80 [fast]=ff_100C_1v95)
declare -A extraction=([slow]=max [tt]=nom [fast]=min)

# Yosys's abc hangs with a long TMPDIR or without a terminal type.
export TMPDIR=/tmp
if [[ -z ${TERM:-} || $TERM == dumb ]]; then
  export TERM=xterm
fi

fail() {
  echo "run_flow: $*" >&2
  exit 1
}

number() {
  [[ $1 =~ ^-?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?$ ]] && awk -v v="$1" 'BEGIN {exit !(v > -1e6 && v < 1e6)}'
}

# OUTPUT BUDGETS
# The d_cosim model reads the same lines, so the routed block is held to the delay it simulates.
declare -A budget
for corner in "${corners[@]}"; do
  line=$(grep -E "^\.param[[:space:]]+sequencer_delay_$corner[[:space:]]*=" "$timing" || true)
  [[ $line != *$'\n'* && $line =~ =[[:space:]]*([0-9]*\.?[0-9]+([eE][-+]?[0-9]+)?)(n|p)?[[:space:]]*$ ]] \
    || fail "no single parsable sequencer_delay_$corner in $timing"
  budget[$corner]=$(awk -v v="${BASH_REMATCH[1]}" -v s="${BASH_REMATCH[3]}" \
    'BEGIN {printf "%.4f", v * (s == "n" ? 1 : s == "p" ? 1e-3 : 1e9)}')
  awk -v v="${budget[$corner]}" 'BEGIN {exit !(v > 0 && v < 20)}' \
    || fail "sequencer_delay_$corner of ${budget[$corner]} ns is outside the clock period"
done

# OUTPUT LOADS
# The macro's extracted loads on UP, DN, UPF, DNF, on PRESET and PUMP_EN, on SHORT, and on
# POWER_DOWN and HOLD_MID, from the same file (pF).
declare -A load
for group in steering control short sleep; do
  line=$(grep -E "^\.param[[:space:]]+sequencer_load_$group[[:space:]]*=" "$timing" || true)
  [[ $line != *$'\n'* && $line =~ =[[:space:]]*([0-9]*\.?[0-9]+([eE][-+]?[0-9]+)?)f[[:space:]]*$ ]] \
    || fail "no single parsable sequencer_load_$group in fF in $timing"
  load[$group]=$(awk -v v="${BASH_REMATCH[1]}" 'BEGIN {printf "%.4f", v * 1e-3}')
  awk -v v="${load[$group]}" 'BEGIN {exit !(v > 0 && v < 1)}' \
    || fail "sequencer_load_$group of ${load[$group]} pF is out of range"
done
export ZCD_STEERING_LOAD=${load[steering]} ZCD_CONTROL_LOAD=${load[control]} ZCD_SHORT_LOAD=${load[short]}
export ZCD_SLEEP_LOAD=${load[sleep]}

# STOCK FLOW
# The flow repairs both Liberty corners in one session against the slow budget.
rm -rf "$work"
mkdir -p "$work"
cd "$work"
ZCD_OUTPUT_BUDGET=${budget[slow]} make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
  WORK_HOME="$work" NUM_CORES=2 finish > "$log" 2>&1 || fail "flow failed, see $log"
[[ -f $results/6_final.odb ]] || fail "no routed database in $results"

# SIGN-OFF TIMING
# Each corner extracts its own SPEF: slow at the largest RC, fast at the least.
export ZCD_ODB=$results/6_final.odb ZCD_SDC=$root/flow/constraint.sdc
setup=""
hold=""
declare -A delay
for corner in "${corners[@]}"; do
  report=$work/sta_$corner.log
  check=$work/check_setup_$corner.rpt
  ZCD_LIB=$libs/sky130_fd_sc_hd__${liberty[$corner]}.lib ZCD_RCX=$rules.${extraction[$corner]}.calibre \
    ZCD_SPEF=$work/6_final_$corner.spef ZCD_SETUP_CHECK=$check ZCD_OUTPUT_BUDGET=${budget[$corner]} \
    openroad -no_init -no_splash -exit "$root/flow/final_sta.tcl" > "$report" 2>&1 \
    || fail "timing at $corner failed, see $report"
  [[ -f $check ]] || fail "no setup check at $corner, see $report"
  [[ ! -s $check ]] || fail "check_setup at $corner is not clean, see $check"

  max=$(awk '$1 == "ZCD_SLACK" && $2 == "max" {print $3}' "$report")
  min=$(awk '$1 == "ZCD_SLACK" && $2 == "min" {print $3}' "$report")
  delay[$corner]=$(awk '$1 == "ZCD_OUTPUT_DELAY" {print $2}' "$report")
  for value in "$max" "$min" "${delay[$corner]}"; do
    number "$value" || fail "no finite slack or output delay at $corner, see $report"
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
for corner in "${corners[@]}"; do
  printf 'output_delay_%s_ns = %.3f\n' "$corner" "${delay[$corner]}"
done
for corner in "${corners[@]}"; do
  printf 'output_budget_%s_ns = %.3f\n' "$corner" "${budget[$corner]}"
done
printf 'output_load_steering_ff = %.1f\n' "$(awk -v v="${load[steering]}" 'BEGIN {print v * 1e3}')"
printf 'output_load_control_ff = %.1f\n' "$(awk -v v="${load[control]}" 'BEGIN {print v * 1e3}')"
printf 'output_load_short_ff = %.1f\n' "$(awk -v v="${load[short]}" 'BEGIN {print v * 1e3}')"
printf 'output_load_sleep_ff = %.1f\n' "$(awk -v v="${load[sleep]}" 'BEGIN {print v * 1e3}')"
