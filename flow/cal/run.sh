#!/usr/bin/env bash
# tunrosc and its trim search through the stock ORFS flow for sky130hd, with sign-off figures.
set -euo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
run=$(realpath -m "${SIGNOFF_DIR:-$root/build/cal}")
: "${FLOW_HOME:?FLOW_HOME must point at the ORFS flow folder}"
: "${PDK_ROOT:?PDK_ROOT must point at the process kits}"
for file in rtl/tunrosc_cal.sv rtl/trim_search.sv build/views/tunrosc.lef build/views/tunrosc_slow.lib \
    build/views/tunrosc_fast.lib build/layout/tunrosc.gds; do
    if [ ! -s "$root/$file" ]; then
        echo "cal: $root/$file is missing (make layout model views)" >&2
        exit 1
    fi
done

export TMPDIR=/tmp TUNROSC_ROOT=$root
orfs=(make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/cal/config.mk" WORK_HOME="$run" NUM_CORES=1)
stage=sky130hd/tunrosc_cal/base

# fresh run
mkdir -p "$run"
rm -rf "$run"/{logs,objects,reports,results}

# place and route
TIMEFORMAT="cal: ORFS took %0R s wall time, %0U s user and %0S s system CPU"
if ! { time "${orfs[@]}" "$run/logs/$stage/6_report.log" >"$run/flow.log" 2>&1; } 2>&1; then
    tail -n 20 "$run/flow.log" >&2
    echo "cal: ORFS failed, log in $run/flow.log" >&2
    exit 1
fi

# final timing, antennas, power grid and the CLK load
if ! "${orfs[@]}" run RUN_SCRIPT="$root/flow/cal/figures.tcl" RUN_LOG_NAME_STEM=7_figures >"$run/figures.log" 2>&1; then
    tail -n 20 "$run/figures.log" >&2
    echo "cal: final checks failed, log in $run/figures.log" >&2
    exit 1
fi

# picture for the datasheet, when a path is given
if [ $# -gt 0 ]; then
    picture=$(realpath -m "$1")
    rm -f "$picture"
    if ! "${orfs[@]}" run RUN_SCRIPT="$root/flow/cal/picture.tcl" RUN_LOG_NAME_STEM=7_picture \
        CAL_PICTURE="$picture" CAL_PICTURE_WIDTH=560 >"$run/picture.log" 2>&1 || [ ! -s "$picture" ]; then
        tail -n 20 "$run/picture.log" >&2
        echo "cal: no picture written, log in $run/picture.log" >&2
        exit 1
    fi
fi

grep "^cal:" "$run/figures.log"
python3 "$root/flow/cal/cal_figures.py" "$run/reports/$stage/figures.rpt" "$run/reports/$stage/cal.rpt" \
    "$run/logs/$stage/5_2_route.json"
