#!/usr/bin/env bash
# Rinwin control through the stock OpenROAD flow
set -euo pipefail
ROOT=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
: "${FLOW_HOME:?the OpenROAD flow is not set up}"

out=${1:-build/flow}
cores=${NUM_CORES:-2}

# Copy the sources, configuration and scripts into a fresh run folder
#   The flow writes its logs, reports and results beside them.
echo "flow: preparing $out" >&2
rm -rf "$out"
mkdir -p "$out/src"
cp "$ROOT"/rtl/*.sv "$out/src/"
cp "$ROOT"/flow/config.mk "$ROOT"/flow/rinwin_control.sdc "$ROOT"/flow/signoff_timing.tcl "$out/"
cd "$out"

# Record the run's commit and date for the layout plot
commit=$(git -C "$ROOT" rev-parse --short HEAD 2> /dev/null || echo unknown)
git -C "$ROOT" diff --quiet HEAD -- rtl flow 2> /dev/null || commit="$commit with local changes"
printf 'commit = %s\ndate = %s\n' "$commit" "$(date -u +%Y-%m-%d)" > run.txt
orfs=(make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$PWD/config.mk" NUM_CORES="$cores")

# Run synthesis to the routed, filled design
echo "flow: running the stock flow on $cores cores" >&2
"${orfs[@]}" finish > flow.log 2>&1 || { tail -n 30 flow.log >&2; echo "error: the flow failed, see $PWD/flow.log" >&2; exit 1; }

# Time the routed design at each corner alone
for corner in slow fast; do
    echo "flow: sign-off timing at the $corner corner" >&2
    SIGNOFF_CORNER=$corner RINWIN_SDC=$PWD/rinwin_control.sdc \
        "${orfs[@]}" run RUN_SCRIPT="$PWD/signoff_timing.tcl" RUN_LOG_NAME_STEM=signoff_$corner > signoff_$corner.log 2>&1 || {
        tail -n 30 signoff_$corner.log >&2; echo "error: sign-off timing failed at $corner, see $PWD/signoff_$corner.log" >&2; exit 1; }
done
echo "flow: done in $((SECONDS / 60)) minutes, reports in $PWD/reports" >&2
