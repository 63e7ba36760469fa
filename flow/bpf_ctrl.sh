#!/usr/bin/env bash
# Runs the stock OpenROAD flow on bpf_ctrl through detailed routing and its final report
# (extraction and timing of the routed block at both corners), then its KLayout DRC.
# usage: flow/bpf_ctrl.sh OUT
set -euo pipefail

out=$(realpath -m "${1:?usage: flow/bpf_ctrl.sh OUT}")
root=$(cd "$(dirname "$0")/.." && pwd)
flow_home=${FLOW_HOME:-/opt/orfs/flow}

# a calling make passes its own variables down, which would override the design's
mkdir -p "$out"
env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL make -C "$flow_home" \
  DESIGN_CONFIG="$root/flow/bpf_ctrl/config.mk" \
  WORK_HOME="$out" \
  NUM_CORES=1 \
  finish drc
