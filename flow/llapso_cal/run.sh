#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# run.sh: llapso_cal through the stock OpenROAD flow, and its figures
# ----------------------------------------------------------------------------
set -euo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
work=$root/build/cal_flow
platform=${FLOW_HOME:?FLOW_HOME is not set}/platforms/ihp-sg13g2

export LLAPSO_ROOT=$root
export LLAPSO_FLOW_DIR=$root/flow/llapso_cal
export LLAPSO_SDC=$LLAPSO_FLOW_DIR/constraint.sdc
export LLAPSO_RESULTS=$work/results/ihp-sg13g2/llapso_cal/base

fail() { echo "cal_flow: $*" >&2; exit 1; }

for tool in make yosys openroad; do
    command -v $tool > /dev/null || fail "$tool is not on PATH"
done

# ============================================================================
# Flow
# ============================================================================

rm -rf "$work"
mkdir -p "$work"
start=$(date +%s)
make -C "$FLOW_HOME" DESIGN_CONFIG="$LLAPSO_FLOW_DIR/config.mk" WORK_HOME="$work" \
     NUM_CORES=2 > "$work/flow.log" 2>&1 \
    || { tail -30 "$work/flow.log"; fail "the flow stopped; see $work/flow.log"; }
minutes=$(( ($(date +%s) - start + 30) / 60 ))

for file in 6_final.odb 6_final.spef 6_final.gds; do
    [[ -s $LLAPSO_RESULTS/$file ]] || fail "no $file from the flow"
done

# ============================================================================
# Timing at each corner, then DRC, antenna and open nets
# ============================================================================

declare -A liberty=(
    [slow]=$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib
    [fast]=$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
)
for corner in slow fast; do
    LLAPSO_CORNER=$corner LLAPSO_LIBERTY=${liberty[$corner]} \
        openroad -no_init -no_splash -exit -threads 1 "$LLAPSO_FLOW_DIR/figures.tcl" \
        > "$work/figures_$corner.log" 2>&1 \
        || { tail -20 "$work/figures_$corner.log"; fail "timing at $corner failed"; }
done

figure() {
    local value
    value=$(sed -n "s/^$1 = \(-\?[0-9.]*\)$/\1/p" "$2" | tail -1)
    [[ -n $value ]] || fail "no '$1' in $2"
    echo "$value"
}

slacks=()
for corner in slow fast; do
    slacks+=("$(figure "setup_slack_ns $corner" "$work/figures_$corner.log")")
    slacks+=("$(figure "hold_slack_ns $corner" "$work/figures_$corner.log")")
    slacks+=("$(figure "pulse_width_slack_ns $corner" "$work/figures_$corner.log")")
done
antenna=$(figure antenna_nets "$work/figures_slow.log")
open=$(figure open_nets "$work/figures_slow.log")

drc_report=$work/reports/ihp-sg13g2/llapso_cal/base/5_route_drc.rpt
[[ -f $drc_report ]] || fail "no routing DRC report $drc_report"
drc=$(grep -c "violation type" "$drc_report" || true)

# ============================================================================
# Area and figures
# ============================================================================

report=$work/logs/ihp-sg13g2/llapso_cal/base/6_report.json
area=$(sed -n 's/.*"finish__design__instance__area__stdcell": \([0-9.]*\).*/\1/p' "$report" | tail -1)
core=$(sed -n 's/.*"finish__design__core__area": \([0-9.]*\).*/\1/p' "$report" | tail -1)
echo "flow: $minutes min; standard cells ${area:-unread} um2 in a core of ${core:-unread} um2"
echo "slack (ns): setup slow ${slacks[0]}, hold slow ${slacks[1]}, pulse width slow ${slacks[2]}"
echo "slack (ns): setup fast ${slacks[3]}, hold fast ${slacks[4]}, pulse width fast ${slacks[5]}"
echo "routing DRC $drc, antenna nets $antenna, open nets $open"
printf 'slack_ns = %s\n' "$(printf '%s\n' "${slacks[@]}" | sort -g | head -1)"
echo "violations = $((drc + antenna + open))"
