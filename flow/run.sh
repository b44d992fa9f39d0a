#!/usr/bin/env bash
# Logic of the receive lane through the kit's OpenROAD flow, into build/flow
set -euo pipefail
root="$(cd "$(dirname "$0")/.." && pwd)"

# It empties build/flow and runs for about 12 minutes, so only the flow bench starts it
[ -n "${SIGNOFF_DIR:-}" ] || { echo "flow/run.sh: SIGNOFF_DIR is not set; run the flow through signoff with make flow" >&2; exit 1; }
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || { echo "flow/run.sh: FLOW_HOME does not hold OpenROAD-flow-scripts" >&2; exit 1; }
[ -f "$FLOW_HOME/platforms/ihp-sg13g2/config.mk" ] || { echo "flow/run.sh: FLOW_HOME has no ihp-sg13g2 platform" >&2; exit 1; }

# Fresh work folder, and as many threads as nproc gives, at most four.
# nproc follows OMP_NUM_THREADS, which signoff sets to 1 for its jobs, so
# under signoff the whole flow, detailed routing included, runs on one thread.
work="$root/build/flow"
threads=$(nproc)
[ "$threads" -le 4 ] || threads=4
rm -rf "$work"
mkdir -p "$work"
make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES="$threads" finish 2>&1 | tee "$work/flow.log"
