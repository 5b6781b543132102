#!/bin/sh
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/flow}

# ABC hangs on a long TMPDIR
export TMPDIR=/tmp

# Detailed routing takes most of the run and scales with threads, and the bench and its fault
# each run the whole flow, so the flow takes every core unless FLOW_CORES says otherwise. Plain
# nproc would read the OMP_NUM_THREADS=1 that signoff sets for the simulators.
cores=${FLOW_CORES:-$(nproc --all)}

mkdir -p "$work"
make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES="$cores" finish
cd "$root"
build/venv/bin/python -m tools.flow_reports "$work"
