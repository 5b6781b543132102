#!/bin/sh
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/flow}

# ABC hangs on a long TMPDIR
export TMPDIR=/tmp

# Detailed routing takes most of the run and scales with threads, and the bench and its fault
# each run the whole flow, so the flow takes every core unless FLOW_CORES says otherwise.
cores=${FLOW_CORES:-$(nproc)}

mkdir -p "$work"
make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES="$cores" finish
cd "$root"
build/venv/bin/python -m tools.flow_reports "$work"
