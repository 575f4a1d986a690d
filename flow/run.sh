#!/bin/bash
set -euo pipefail

design_dir=$(cd "$(dirname "$0")" && pwd)
# Work folder: the argument, else $SIGNOFF_DIR/flow, else build/flow
work=${1:-${SIGNOFF_DIR:+$SIGNOFF_DIR/flow}}
work=${work:-$design_dir/../build/flow}
mkdir -p "$work"
work=$(cd "$work" && pwd)

# Yosys's abc hangs with a long TMPDIR and TERM unset.
export TMPDIR=/tmp
export TERM=${TERM:-dumb}
export NUM_CORES=${NUM_CORES:-$(nproc)}

# KLayout's DRC on one thread: a run-time copy of the platform's deck.
drc_deck="$work/sky130hd_1thread.lydrc"
sed 's/^threads([0-9]*)$/threads(1)/' "$FLOW_HOME/platforms/sky130hd/drc/sky130hd.lydrc" > "$drc_deck"
grep -qx 'threads(1)' "$drc_deck"

# A fresh run: make would keep results made with an older configuration.
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"

cd "$work"
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$design_dir/config.mk" WORK_HOME="$work" \
    KLAYOUT_DRC_FILE="$drc_deck" finish drc
