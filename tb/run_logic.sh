#!/usr/bin/env bash
# Runs one logic testbench in Icarus and prints its figure: tb/run_logic.sh march|reset
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
bench=${1:-}

case "$bench" in
    march)
        sources=(rtl/march.sv tb/ullvar_behav.sv tb/march_tb.sv)
        top=march_tb
        figure=failures
        ;;
    reset)
        sources=(rtl/march.sv tb/reset_tb.sv)
        top=reset_tb
        figure=unknowns
        ;;
    *)
        echo "usage: tb/run_logic.sh march|reset" >&2
        exit 2
        ;;
esac

for tool in iverilog vvp; do
    command -v "$tool" >/dev/null || { echo "missing tool: $tool" >&2; exit 1; }
done

dir=${SIGNOFF_DIR:-$root/build/logic}
mkdir -p "$dir"

# compile
if ! iverilog -g2012 -Wall -s "$top" -o "$dir/$bench.vvp" "${sources[@]/#/$root/}" >"$dir/$bench.compile.log" 2>&1; then
    cat "$dir/$bench.compile.log" >&2
    echo "$bench: compile failed" >&2
    exit 1
fi

# simulate
if ! vvp -n "$dir/$bench.vvp" >"$dir/$bench.log" 2>&1; then
    tail -n 20 "$dir/$bench.log" >&2
    echo "$bench: simulation failed" >&2
    exit 1
fi

# exactly one figure line
lines=$(grep -cE "^$figure = [0-9]+$" "$dir/$bench.log" || true)
if [ "$lines" != 1 ]; then
    tail -n 20 "$dir/$bench.log" >&2
    echo "$bench: expected one '$figure = N' line, found $lines" >&2
    exit 1
fi
grep -E "^$figure = [0-9]+$" "$dir/$bench.log"
