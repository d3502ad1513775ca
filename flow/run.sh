#!/usr/bin/env bash
# Trim search through the stock ORFS flow for sky130hd, with sign-off figures.
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
run=${SIGNOFF_DIR:-$root/build/flow}
: "${FLOW_HOME:?FLOW_HOME must point at the ORFS flow folder}"
: "${PDK_ROOT:?PDK_ROOT must point at the process kits}"
if [ ! -f "$root/rtl/trim_search.sv" ]; then
    echo "flow: $root/rtl/trim_search.sv is missing" >&2
    exit 1
fi

export TMPDIR=/tmp TUNROSC_ROOT=$root
orfs=(make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$run" NUM_CORES=1)
stage=sky130hd/trim_search/base

# fresh run
mkdir -p "$run"
rm -rf "$run"/{logs,objects,reports,results}

# place and route
TIMEFORMAT="flow: ORFS took %0R s wall time, %0U s user and %0S s system CPU"
if ! { time "${orfs[@]}" "$run/logs/$stage/6_report.log" >"$run/flow.log" 2>&1; } 2>&1; then
    tail -n 20 "$run/flow.log" >&2
    echo "flow: ORFS failed, log in $run/flow.log" >&2
    exit 1
fi

# final timing and antennas
if ! "${orfs[@]}" run RUN_SCRIPT="$root/flow/figures.tcl" RUN_LOG_NAME_STEM=7_figures >"$run/figures.log" 2>&1; then
    tail -n 20 "$run/figures.log" >&2
    echo "flow: final timing failed, log in $run/figures.log" >&2
    exit 1
fi

grep "^flow:" "$run/figures.log"
python3 "$root/flow/figures.py" "$run/reports/$stage/figures.rpt" "$run/logs/$stage/5_2_route.json"
