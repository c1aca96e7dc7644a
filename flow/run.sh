#!/usr/bin/env bash
# neuron_ctrl from RTL to a routed layout by the stock ORFS flow, then its figures
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${1:-${SIGNOFF_DIR:-}}
[ -n "$work" ] || { echo "usage: flow/run.sh WORK_DIR (or set SIGNOFF_DIR)" >&2; exit 2; }
mkdir -p "$work"
work=$(cd "$work" && pwd)

: "${FLOW_HOME:?FLOW_HOME must name the ORFS flow folder}"

# a calling make's jobs and options stay out of ORFS
unset MAKEFLAGS MFLAGS MAKELEVEL

orfs=(make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2)
logs=$work/logs/sky130hd/neuron_ctrl/base
reports=$work/reports/sky130hd/neuron_ctrl/base

fail() { echo "flow: $*" >&2; exit 1; }

# every run starts from the RTL
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"

# synthesis to finish
if ! "${orfs[@]}" finish > "$work/flow.log" 2>&1; then
    tail -n 40 "$work/flow.log" >&2
    fail "ORFS failed, see $work/flow.log"
fi

# slack, power and cells of the final layout
if ! "${orfs[@]}" run RUN_SCRIPT="$root/flow/figures.tcl" RUN_LOG_NAME_STEM=figures \
        > "$work/figures.log" 2>&1; then
    tail -n 40 "$work/figures.log" >&2
    fail "figures failed, see $work/figures.log"
fi

# The router's own count after its last iteration, which must agree with its
# report of the final route.
route_log=$logs/5_2_route.log
drc_report=$reports/5_route_drc.rpt
[ -f "$route_log" ] || fail "no detailed-route log"
[ -f "$drc_report" ] || fail "no detailed-route report"
grep -q 'DRT-0198\] Complete detail routing' "$route_log" || fail "detailed routing did not complete"
drc=$(sed -n 's/.*DRT-0199\]  *Number of violations = \([0-9][0-9]*\)\.$/\1/p' "$route_log" | tail -n 1)
[ -n "$drc" ] || fail "no violation count in $route_log"
listed=$(grep -c '^ *violation type:' "$drc_report" || true)
[ "$listed" -eq "$drc" ] || fail "route log counts $drc violations, its report lists $listed"

# every figure is found before any is printed
lines=()
figure() {
    local value
    value=$(sed -n "s/^figure $1 \([-+0-9.eE]*\)$/\1/p" "$work/figures.log")
    [ "$(printf '%s\n' "$value" | grep -c .)" -eq 1 ] || fail "no single figure $1 in $work/figures.log"
    lines+=("$1 = $value")
}

figure setup_slack_ns
figure hold_slack_ns
lines+=("drc_violations = $drc")
for name in power_uw cells flip_flops cell_area_um2 die_area_um2; do
    figure "$name"
done
printf '%s\n' "${lines[@]}"
