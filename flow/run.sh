#!/usr/bin/env bash
# ------------------------------------------------------------------
# run.sh   route sram_ctrl and time it at each corner
# ------------------------------------------------------------------
set -euo pipefail

[ $# -eq 1 ] || { echo "usage: flow/run.sh WORK_FOLDER" >&2; exit 2; }
flow=$(cd "$(dirname "$0")" && pwd)
work=$(mkdir -p "$1" && cd "$1" && pwd)

# ==================================================================
# Tools and kit
# ==================================================================

: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"
[ -f "$FLOW_HOME/Makefile" ] || { echo "run.sh: no flow at $FLOW_HOME" >&2; exit 1; }
[ -d "$PDK_ROOT/ihp-sg13g2" ] || { echo "run.sh: no IHP SG13G2 kit under $PDK_ROOT" >&2; exit 1; }
for tool in make yosys openroad klayout; do
    command -v "$tool" >/dev/null || { echo "run.sh: $tool is not installed" >&2; exit 1; }
done

case "$work/" in
    "$FLOW_HOME"/*) echo "run.sh: $work lies inside FLOW_HOME" >&2; exit 2 ;;
esac

# A fresh work folder each run, because make sees no change in
# config.mk alone.
rm -rf "$work/orfs" "$work"/slack_*.rpt "$work"/sta_*.log "$work"/check_setup_*.rpt \
       "$work"/sram_ctrl_*.spef "$work/flow.log"
mkdir -p "$work/orfs"

# ==================================================================
# Flow to the end
# ==================================================================

# The flow's make must not join an outer make's jobs: under make check -j
# it took MAKEFLAGS from the parent and stopped at once with "No rule to
# make target 2_1_floorplan.sdc".
env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL \
    make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$flow/config.mk" WORK_HOME="$work/orfs" \
    NUM_CORES="${NUM_CORES:-2}" finish > "$work/flow.log" 2>&1 \
    || { tail -n 30 "$work/flow.log" >&2; echo "run.sh: the flow failed, see $work/flow.log" >&2; exit 1; }

# ==================================================================
# Slack per corner
# ==================================================================
# One openroad session a corner, with only that corner's Liberty read.

results="$work/orfs/results/ihp-sg13g2/sram_ctrl/base"
for corner in slow fast; do
    CORNER="$corner" RESULTS="$results" WORK="$work" \
        openroad -no_init -no_splash -exit "$flow/corner_sta.tcl" > "$work/sta_$corner.log" 2>&1 \
        || { tail -n 20 "$work/sta_$corner.log" >&2; echo "run.sh: timing at $corner failed" >&2; exit 1; }
done
