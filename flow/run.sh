#!/usr/bin/env bash
# The sequencer through the stock OpenROAD flow, then timed at the slow and fast corners
set -euo pipefail
: "${FLOW_HOME:?FLOW_HOME is not set}" "${PDK_ROOT:?PDK_ROOT is not set}"

root=$(cd "$(dirname "$0")/.." && pwd)
flow="$root/flow"
work=${SIGNOFF_DIR:-$root/build/flow}
cores=${NUM_CORES:-$(nproc)}
rc_rules="$PDK_ROOT/sky130A/libs.tech/openlane"
liberty="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib"

for tool in make openroad yosys python3; do
    command -v "$tool" >/dev/null || { echo "missing tool: $tool" >&2; exit 1; }
done
[ -f "$FLOW_HOME/Makefile" ] || { echo "no flow at FLOW_HOME ($FLOW_HOME)" >&2; exit 1; }
[ -f "$root/rtl/march.sv" ] || { echo "missing rtl/march.sv" >&2; exit 1; }

mkdir -p "$work"
cd "$work"
rm -rf logs objects reports results timing
mkdir timing

# Flow
# Yosys's abc can hang where TMPDIR is long, so it gets /tmp.
start=$(date +%s)
if ! TMPDIR=/tmp make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$flow/config.mk" \
        WORK_HOME="$work" NUM_CORES="$cores" > flow.log 2>&1; then
    tail -n 40 flow.log >&2
    echo "flow failed, see $work/flow.log" >&2
    exit 1
fi
seconds=$(( $(date +%s) - start ))

results="$work/results/sky130hd/march/base"
logs="$work/logs/sky130hd/march/base"
for file in "$results/6_final.odb" "$results/6_final.gds" "$logs/5_2_route.json" "$logs/6_report.json"; do
    [ -s "$file" ] || { echo "missing $file" >&2; exit 1; }
done

# Timing, one corner a session
# slow: ss, 1.40 V, -40 C with maximum RC; fast: ff, 1.95 V, -40 C with minimum RC
declare -A figures
for corner in slow fast; do
    case $corner in
        slow) lib=sky130_fd_sc_hd__ss_n40C_1v40.lib; rules=rules.openrcx.sky130A.max.calibre ;;
        fast) lib=sky130_fd_sc_hd__ff_n40C_1v95.lib; rules=rules.openrcx.sky130A.min.calibre ;;
    esac
    if ! TIMING_RESULTS="$results" TIMING_CORNER_LIB="$liberty/$lib" TIMING_RC_RULES="$rc_rules/$rules" \
            TIMING_SPEF="timing/$corner.spef" TIMING_SDC="$flow/constraint.sdc" TIMING_REPORT="timing/$corner" \
            openroad -no_init -no_splash -exit -threads "$cores" "$flow/timing.tcl" > "timing/$corner.log" 2>&1; then
        tail -n 20 "timing/$corner.log" >&2
        echo "timing at the $corner corner failed, see $work/timing/$corner.log" >&2
        exit 1
    fi
    for check in setup hold; do
        value=$(sed -n "s/^${check}_slack_ns = \(-\?[0-9][0-9.]*\)$/\1/p" "timing/$corner.log")
        [ -n "$value" ] || { echo "no $check slack in timing/$corner.log" >&2; exit 1; }
        figures[${check}_slack_${corner}_ns]=$value
    done
done

# Router's violations and the design's size, from the flow's metrics
python3 - "$logs/5_2_route.json" "$logs/6_report.json" > figures.txt <<'PYTHON'
import json
import sys

route = json.load(open(sys.argv[1]))
final = json.load(open(sys.argv[2]))


def metric(metrics, key):
    value = metrics.get(key)
    if not isinstance(value, (int, float)) or isinstance(value, bool):
        sys.exit(f"metric {key} missing or not a number")
    return value


# standard cells without the tap cells (fill cells are counted apart by the flow)
cells = metric(final, "finish__design__instance__count__stdcell") - metric(final, "finish__design__instance__count__class:tap_cell")
cell_area = metric(final, "finish__design__instance__area__stdcell") - metric(final, "finish__design__instance__area__class:tap_cell")
print(f"route_violations = {metric(route, 'detailedroute__route__drc_errors'):g}")
print(f"area_um2 = {metric(final, 'finish__design__die__area'):.0f}")
print(f"cell_area_um2 = {cell_area:.0f}")
print(f"cells = {cells:g}")
PYTHON

for corner in slow fast; do
    for check in setup hold; do
        echo "${check}_slack_${corner}_ns = ${figures[${check}_slack_${corner}_ns]}"
    done
done
cat figures.txt
echo "flow_minutes = $(python3 -c "print(round($seconds / 60, 1))")"
