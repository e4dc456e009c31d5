#!/usr/bin/env bash
# seq_flow: the kit's stock OpenROAD flow (ORFS, platform ihp-sg13g2) on rtl/seq.sv, routed.
#
# Synthesis (Yosys, slang front end), floorplan, placement, clock tree, global and detailed
# route and the final report, with both Liberty corners (CORNERS = slow fast) in every timing
# step and a 5 % derate from flow/seq.sdc; 50 MHz clock. Prints three figures:
#   setup_slack_ns    worst setup slack over slow and fast, after extraction (OpenRCX), from
#                     logs/.../6_report.json, finish__timing__setup__ws; cross-read against
#                     "worst slack max" in reports/.../6_finish.rpt
#   hold_slack_ns     worst hold slack over slow and fast, 6_report.json finish__timing__hold__ws;
#                     cross-read against the paths of "report_checks -path_delay min" in 6_finish.rpt
#   route_violations  detailed route DRC count, logs/.../5_2_route.json
#                     detailedroute__route__drc_errors; cross-read: the violations that
#                     reports/.../5_route_drc.rpt lists
# A figure that is missing, or a report that can't be read, exits non-zero.
#
# Left out: the flow's `make lvs`, which fails as installed on this kit, and its KLayout DRC.
#
# Work folder: $SIGNOFF_DIR/orfs under signoff, else build/seq_flow; never the sources.
# FLOW_HOME: from the environment, else /opt/orfs/flow. Cores: what nproc gives, at most
# SEQ_FLOW_MAX_CORES (2 by default: CI runs the analog benches beside it).
set -euo pipefail

root="$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)"
FLOW_HOME="${FLOW_HOME:-/opt/orfs/flow}"
export FLOW_HOME
[ -f "$FLOW_HOME/Makefile" ] && [ -d "$FLOW_HOME/platforms/ihp-sg13g2" ] || {
    echo "seq_flow: no ORFS with platform ihp-sg13g2 at FLOW_HOME=$FLOW_HOME" >&2; exit 1; }
for tool in yosys openroad make python3; do
    command -v "$tool" >/dev/null 2>&1 || { echo "seq_flow: $tool is not on PATH" >&2; exit 1; }
done

max_cores="${SEQ_FLOW_MAX_CORES:-2}"
cores="$(nproc 2>/dev/null || echo 1)"
[ "$cores" -gt "$max_cores" ] && cores="$max_cores"

if [ -n "${SIGNOFF_DIR:-}" ]; then work="$SIGNOFF_DIR/orfs"; else work="$root/build/seq_flow"; fi
rm -rf "$work"
mkdir -p "$work"
cd "$work"

# Yosys's abc hangs where TERM is unset or dumb and TMPDIR is long.
export TMPDIR=/tmp
export TERM="${TERM:-xterm}"
[ "$TERM" = dumb ] && export TERM=xterm

start=$(date +%s)
echo "seq_flow: ORFS $FLOW_HOME, ihp-sg13g2, CORNERS = slow fast, NUM_CORES = $cores, work folder $work"
if ! make -f "$FLOW_HOME/Makefile" FLOW_HOME="$FLOW_HOME" WORK_HOME="$work" \
        DESIGN_CONFIG="$root/flow/config.mk" SEQ_ROOT="$root" NUM_CORES="$cores" \
        finish >flow.log 2>&1; then
    tail -40 flow.log
    echo "seq_flow: the flow failed (log: $work/flow.log)" >&2
    exit 1
fi
echo "seq_flow: flow done in $(( $(date +%s) - start )) s"

logs="$work/logs/ihp-sg13g2/seq/base"
reports="$work/reports/ihp-sg13g2/seq/base"
results="$work/results/ihp-sg13g2/seq/base"

# The derate must have reached the constraints that the final report read (6_1_fill.sdc) and
# the final ones. (Timed again by hand from 6_final.odb and its SPEF, 2026-12-21 06:50 UTC: the
# derate takes 0.044 ns of setup and 0.024 ns of hold slack.)
for sdc in 6_1_fill.sdc 6_final.sdc; do
    grep -q '^set_timing_derate -early 0.95' "$results/$sdc" && grep -q '^set_timing_derate -late 1.05' "$results/$sdc" || {
        echo "seq_flow: no 5 % set_timing_derate in $results/$sdc" >&2; exit 1; }
done

# Read the figures; python3 exits non-zero on a missing file or key, or on a value that is
# not a finite number.
python3 - "$logs/6_report.json" "$logs/5_2_route.json" "$reports/5_route_drc.rpt" \
    "$reports/6_finish.rpt" <<'EOF'
import json, math, re, sys
report, route, drc_rpt, finish_rpt = sys.argv[1:]

def figure(path, key):
    with open(path) as f:
        value = json.load(f)[key]
    value = float(value)
    if not math.isfinite(value):
        sys.exit(f"seq_flow: {key} in {path} is {value}")
    return value

setup = figure(report, "finish__timing__setup__ws")
hold = figure(report, "finish__timing__hold__ws")
drc = figure(route, "detailedroute__route__drc_errors")

# Cross-reads. The DRC report lists one "violation type" block a violation (empty when clean).
with open(drc_rpt) as f:
    listed = sum(1 for line in f if line.lstrip().startswith("violation type"))
if listed != int(drc):
    sys.exit(f"seq_flow: {drc_rpt} lists {listed} violations, the metric says {int(drc)}")
# 6_finish.rpt (both corners): "worst slack max X" of report_worst_slack for setup, and the
# smallest "slack" of the section "report_checks -path_delay min" for hold.
text = open(finish_rpt).read()
m = re.search(r"worst slack max (-?[0-9.]+)", text)
if not m:
    sys.exit(f"seq_flow: no 'worst slack max' in {finish_rpt}")
if abs(float(m.group(1)) - setup) > 0.01:
    sys.exit(f"seq_flow: {finish_rpt} gives worst slack max {m.group(1)}, the metric {setup}")
section = re.search(r"finish report_checks -path_delay min\n(.*?)\n=====", text, re.S)
slacks = [float(x) for x in re.findall(r"(-?[0-9.]+)\s+slack \((?:MET|VIOLATED)\)",
                                        section.group(1) if section else "")]
if not slacks:
    sys.exit(f"seq_flow: no hold slack in the section report_checks -path_delay min of {finish_rpt}")
if abs(min(slacks) - hold) > 0.01:
    sys.exit(f"seq_flow: {finish_rpt} gives hold slack {min(slacks)}, the metric {hold}")

print(f"setup_slack_ns = {setup:.4f}")
print(f"hold_slack_ns = {hold:.4f}")
print(f"route_violations = {int(drc)}")
EOF
