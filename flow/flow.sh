#!/usr/bin/env bash
# ============================================================================
# flow.sh  -  dll_ctrl through the stock OpenROAD flow
# ============================================================================
set -euo pipefail

# Settings after the script's name go to the flow's make, and FLOW_WORK
# names another run folder under build/, so that attempts can run side by
# side: FLOW_WORK=build/flow_cts bash flow/flow.sh CTS_BUF_LIST=...
root=$(cd "$(dirname "$0")/.." && pwd)
work=$(realpath -m "${FLOW_WORK:-$root/build/flow}")
case "$work" in
    "$root"/build/*) ;;
    *) echo "flow: FLOW_WORK must lie under $root/build" >&2; exit 1 ;;
esac
stage_logs=$work/logs/sky130hd/dll_ctrl/base

# Where the machine image puts the flow and the kit, unless set
export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
[ -f "$FLOW_HOME/Makefile" ] || { echo "flow: no OpenROAD-flow-scripts at $FLOW_HOME" >&2; exit 1; }
[ -d "$PDK_ROOT/sky130A" ] || { echo "flow: no sky130A kit under $PDK_ROOT" >&2; exit 1; }
for tool in openroad yosys; do
    command -v "$tool" > /dev/null || { echo "flow: $tool is not on PATH" >&2; exit 1; }
done

# Yosys's abc hangs where TMPDIR is long
export TMPDIR=/tmp

rm -rf "$work"
mkdir -p "$work"
cd "$work"

# Synthesis to the final report, without the GDS
echo "flow: OpenROAD-flow-scripts in $FLOW_HOME, log in $work/flow.log"
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
    "$@" "$stage_logs/6_report.log" > "$work/flow.log" 2>&1 ||
    { tail -n 30 "$work/flow.log" >&2; echo "flow: the flow failed" >&2; exit 1; }

# Slack at each corner, power and size
FLOW_RESULTS=$work/results/sky130hd/dll_ctrl/base \
FLOW_REPORT=$work/dll_ctrl.rpt \
FLOW_SDC=$root/flow/dll_ctrl.sdc \
    openroad -exit -no_init -threads 1 "$root/flow/report.tcl" > "$work/report.log" 2>&1 ||
    { tail -n 30 "$work/report.log" >&2; echo "flow: the report failed" >&2; exit 1; }

# CPU time of every process above. times runs in this shell, because the
# subshell of a pipeline has waited for nothing.
times > "$work/times.txt"
awk 'NR == 2 {
    split($1, user, /[ms]/); split($2, kernel, /[ms]/)
    printf "flow: CPU time %.1f s\n", user[1] * 60 + user[2] + kernel[1] * 60 + kernel[2] }' "$work/times.txt"
