#!/bin/sh
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/flow}

# ABC hangs on a long TMPDIR
export TMPDIR=/tmp

mkdir -p "$work"
make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2 finish
cd "$root"
build/venv/bin/python -m tools.flow_reports "$work"
