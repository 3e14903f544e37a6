#!/bin/sh
# the stock OpenROAD flow on por_trim_sar, then OpenSTA on the routed block at both corners
# run: flow/run.sh [work folder, default build/flow]
set -e
: "${FLOW_HOME:?is not set}" "${PDK_ROOT:?is not set}"
flow=$(cd "$(dirname "$0")" && pwd)
work=$(mkdir -p "${1:-build/flow}" && cd "${1:-build/flow}" && pwd)
# yosys's abc hangs on a long TMPDIR or a dumb terminal
export TMPDIR=/tmp TERM=xterm
export NUM_CORES=${NUM_CORES:-2}

cd "$work"
rm -rf results logs reports objects sta_slow.log sta_fast.log
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$flow/config.mk" WORK_HOME="$work" >flow.log 2>&1 ||
    { tail -40 flow.log >&2; echo "flow failed: $work/flow.log" >&2; exit 1; }

# the run target pipes through tee, so its figures are the test
for corner in slow fast; do
    make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$flow/config.mk" WORK_HOME="$work" run \
        RUN_SCRIPT="$flow/sta.tcl" SAR_CORNER=$corner RUN_LOG_NAME_STEM=sta_$corner >sta_$corner.log 2>&1 || true
    grep -q "^sta $corner hold_slack_ns" sta_$corner.log ||
        { tail -40 sta_$corner.log >&2; echo "timing failed: $work/sta_$corner.log" >&2; exit 1; }
done
echo "flow: $work/flow.log, timing: $work/sta_slow.log, $work/sta_fast.log"
