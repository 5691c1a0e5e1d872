# Bench set-up shared by the command benches

# Fail on any unset name or failed step
set -euo pipefail

ROOT=${ROOT:-$(pwd)}
MEAS=${MEAS:-$ROOT/build/bin/rinwin-meas}

# Check the run environment
: "${SIGNOFF_DIR:?run this bench through signoff}"
: "${SIGNOFF_HEADER:?}"
: "${SIGNOFF_NETLIST:?}"
[ -x "$MEAS" ] || { echo "error: $MEAS is missing, run make first" >&2; exit 2; }

# Load the kit's FinFET models, one thread a run
cd "$SIGNOFF_DIR"
cat > .spiceinit <<INIT
set ngbehavior=hsa
set num_threads=1
osdi $PDK_ROOT/asap7/models/osdi/bsimcmg.osdi
INIT

# Run one deck and insist that it reached its stop time
#   run_deck DECK LOG  (the deck prints "reached = 1" as its last step)
run_deck() {
    local deck=$1 log=$2
    echo "running $deck" >&2
    if ! ngspice -b "$deck" > "$log" 2>&1; then
        echo "error: ngspice failed on $deck, see $SIGNOFF_DIR/$log" >&2
        exit 1
    fi
    if grep -q -i -E "^error|simulation interrupted|timestep too small|simulation\(s\) aborted|doAnalyses: .*abort" "$log"; then
        echo "error: ngspice reported a failure in $deck, see $SIGNOFF_DIR/$log" >&2
        exit 1
    fi
    if ! grep -q "^reached = 1" "$log"; then
        echo "error: $deck stopped before its end time, see $SIGNOFF_DIR/$log" >&2
        exit 1
    fi
}
