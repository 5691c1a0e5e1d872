#!/usr/bin/env bash
# Logic bench around the loop model

set -uo pipefail

ROOT=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
CASES=$ROOT/tests/cases/logic

if [ $# -lt 1 ]; then
    echo "usage: tests/logic/run.sh OUTDIR [CASE_NAME ...]" >&2
    exit 2
fi
mkdir -p "$1"
out=$(cd "$1" && pwd)
shift

# Check the tools
for tool in cmake verilator; do
    if ! command -v "$tool" > /dev/null; then
        echo "error: $tool is not installed" >&2
        exit 2
    fi
done

# Drop a build folder that CMake made for another checkout
#   signoff's fault runs copy the project together with its build folder, and CMake refuses a
#   cache whose source folder differs, so the copy builds afresh.
cache=$out/build/CMakeCache.txt
if [ -f "$cache" ] && ! grep -qx "CMAKE_HOME_DIRECTORY:INTERNAL=$ROOT/model" "$cache"; then
    echo "logic: $out/build was made for another checkout, building it afresh" >&2
    rm -rf "$out/build"
fi

# Build the bench with the Verilated control
echo "logic: building the bench in $out/build" >&2
if ! cmake -S "$ROOT/model" -B "$out/build" -DCMAKE_BUILD_TYPE=Release > "$out/build.log" 2>&1 ||
   ! cmake --build "$out/build" --target rinwin-logic-bench -j 2 >> "$out/build.log" 2>&1; then
    tail -n 40 "$out/build.log" >&2
    echo "error: the logic bench did not build, see $out/build.log" >&2
    exit 2
fi
bench=$out/build/rinwin-logic-bench
[ -x "$bench" ] || { echo "error: $bench is missing" >&2; exit 2; }

# Run every case, keeping the log
echo "logic: running the cases" >&2
"$bench" "$CASES" "$@" | tee "$out/bench.txt"
status=${PIPESTATUS[0]}
if [ "$status" -ne 0 ]; then
    echo "error: the logic bench exited with status $status" >&2
    exit 1
fi

# Refuse a run that printed no figures
for name in failures cases; do
    if ! grep -q -E "^$name = [0-9]+\$" "$out/bench.txt"; then
        echo "error: the logic bench printed no $name figure" >&2
        exit 1
    fi
done
