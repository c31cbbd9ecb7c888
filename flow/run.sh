#!/usr/bin/env bash
# The decoder's OpenROAD flow: the stock ORFS (platform ihp-sg13g2, flow/config.mk) from
# rtl/decoder.sv through detailed route and final, into build/flow (FLOW_WORK), then reads it.
# Prints
#   drc_violations = N        the detailed router's violations: its report at the end of routing
#                             (5_route_drc.rpt) and its check of the final layout with the filler
#                             cells (flow/drc.tcl), the larger of the two
#   setup_slack_slow_ns = S   worst setup slack with the slow corner alone loaded (flow/report.tcl:
#                             OpenSTA on 6_final.odb with 6_final.spef and flow/constraint.sdc)
#   setup_slack_fast_ns, hold_slack_slow_ns, hold_slack_fast_ns   likewise
# A step that fails, or a report or figure that is missing, exits non-zero.
#   flow/run.sh                 a fresh run (build/flow is emptied first)
#   flow/run.sh --report-only   read the figures of the last run again, while working
# Environment: FLOW_HOME (ORFS flow folder, default /opt/orfs/flow), NUM_CORES (default 3),
# FLOW_WORK (default $SIGNOFF_DIR/flow under the sign-off, else build/flow).
set -euo pipefail
cd "$(dirname "$0")/.."
root=$PWD
export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
[[ -f $FLOW_HOME/Makefile ]] || { echo "flow: no ORFS flow in $FLOW_HOME" >&2; exit 1; }
# under the sign-off, the run folder it gives; else build/flow
if [[ -n ${SIGNOFF_DIR:-} ]]; then work=${FLOW_WORK:-$SIGNOFF_DIR/flow}; else work=${FLOW_WORK:-$root/build/flow}; fi
work=$(realpath -m "$work")   # ORFS runs in FLOW_HOME: an absolute WORK_HOME
cores=${NUM_CORES:-3}
export TMPDIR=/tmp

die() { echo "flow: $*" >&2; exit 1; }

if [[ ${1:-} != --report-only ]]; then
    [[ $# -eq 0 ]] || die "unknown argument $1"
    rm -rf "$work"
    mkdir -p "$work"
    start=$(date +%s)
    if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" FLOW_HOME="$FLOW_HOME" \
            WORK_HOME="$work" NUM_CORES="$cores" finish > "$work/flow.log" 2>&1; then
        tail -n 40 "$work/flow.log" >&2
        die "ORFS failed, see $work/flow.log"
    fi
    echo "flow: ORFS finished in $(( $(date +%s) - start )) s (log $work/flow.log)"
fi

results=$work/results/ihp-sg13g2/decoder/base
reports=$work/reports/ihp-sg13g2/decoder/base
logs=$work/logs/ihp-sg13g2/decoder/base
for f in "$results/6_final.odb" "$results/6_final.spef" "$logs/5_2_route.log" \
         "$reports/5_route_drc.rpt"; do
    [[ -f $f ]] || die "missing $f"
done
out=$work/report
rm -rf "$out"
mkdir -p "$out"

# DRC: the router's report holds one "violation type:" entry for each violation left at the
# end of routing, and its log gives the same count; then the final layout is checked again.
routed=$(grep -c '^ *violation type:' "$reports/5_route_drc.rpt" || true)
logged=$(grep -E 'DRT-0199\].*Number of violations' "$logs/5_2_route.log" | tail -n 1 \
         | sed -nE 's/.*Number of violations = *([0-9]+)\..*/\1/p')
[[ -n $logged ]] || die "no violation count in $logs/5_2_route.log"
[[ $routed == "$logged" ]] || die "the router's report has $routed violations, its log $logged"
FLOW_RESULTS=$results FLOW_DRC_REPORT=$out/final_drc.rpt \
    openroad -threads "$cores" -no_init -no_splash -exit flow/drc.tcl > "$out/final_drc.log" 2>&1 \
    || { tail -n 20 "$out/final_drc.log" >&2; die "DRC of the final layout failed"; }
final=$(grep -c '^ *violation type:' "$out/final_drc.rpt" || true)
echo "flow: DRC violations: $routed at the end of routing, $final in the final layout"

# Timing: one corner loaded at a time.
for corner in slow fast; do
    FLOW_CORNER=$corner FLOW_RESULTS=$results FLOW_ROOT=$root \
        openroad -no_init -no_splash -exit flow/report.tcl > "$out/sta_$corner.log" 2>&1 \
        || { tail -n 20 "$out/sta_$corner.log" >&2; die "OpenSTA at the $corner corner failed"; }
done

echo "drc_violations = $(( routed > final ? routed : final ))"
for kind in setup hold; do
    for corner in slow fast; do
        v=$(sed -nE "s/^FIGURE ${kind}_slack_ns = (-?[0-9]+\.[0-9]+)$/\1/p" "$out/sta_$corner.log")
        [[ $(wc -w <<< "$v") == 1 ]] || die "no $kind slack in $out/sta_$corner.log"
        echo "${kind}_slack_${corner}_ns = $v"
    done
done
