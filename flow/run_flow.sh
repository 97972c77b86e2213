#!/usr/bin/env bash
# Stock flow of the calibration logic
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
: "${FLOW_HOME:?FLOW_HOME is not set}"

# start from an empty work area
rm -rf "$work"
mkdir -p "$work"
started=$SECONDS

# run the stages one at a time, so a failure names its stage
for stage in synth floorplan place cts route finish; do
    echo "# flow: $stage" >&2
    if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
            GEMSIFT_ROOT="$root" "$stage" >> "$work/flow.log" 2>&1; then
        tail -n 30 "$work/flow.log" >&2
        echo "fsm_flow: stage $stage failed, log in $work/flow.log" >&2
        exit 1
    fi
done

# time the routed design at both corners and count the router's violations
echo "# flow: timing and route checks" >&2
openroad=$(command -v openroad || true)
openroad=${OPENROAD_EXE:-$openroad}
[ -n "$openroad" ] || { echo "fsm_flow: openroad not found" >&2; exit 1; }
RESULTS_DIR="$work/results/ihp-sg13g2/gemsift_cal/base" \
REPORTS_DIR="$work/reports/ihp-sg13g2/gemsift_cal/base" \
PLATFORM_DIR="$FLOW_HOME/platforms/ihp-sg13g2" GEMSIFT_ROOT="$root" \
    "$openroad" -no_init -exit "$root/flow/report.tcl" > "$work/report.log" 2>&1 \
    || { tail -n 30 "$work/report.log" >&2; echo "fsm_flow: timing report failed" >&2; exit 1; }
python3 "$root/flow/flow_figures.py" "$work/report.log" "$work/logs/ihp-sg13g2/gemsift_cal/base/5_2_route.json"
echo "flow_minutes = $(( (SECONDS - started + 30) / 60 ))"
