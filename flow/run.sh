#!/bin/sh
# Sequencer flow and corner timing
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
flow_home=${FLOW_HOME:?FLOW_HOME is not set}

# Keep Yosys abc off long temporary paths and leave cores to other jobs
export TMPDIR=/tmp
export NUM_CORES=2

# Run the stock flow on this design
flow() {
    make -f "$flow_home/Makefile" DESIGN_CONFIG="$root/flow/config.mk" "$@"
}

# Read one flow variable, refusing an empty one
setting() {
    value=$(flow -s "print-$1" | sed -n "s/^$1: //p")
    if [ -z "$value" ]; then
        echo "flow: $1 is not set" >&2
        exit 1
    fi
    echo "$value"
}

# Locate the flow's folders and corners
work=$(setting WORK_HOME)
results=$(setting RESULTS_DIR)
reports=$(setting REPORTS_DIR)
logs=$(setting LOG_DIR)
corners=$(setting CORNERS)
timing=${SIGNOFF_DIR:-$work}/timing

# Clear earlier results so that no stale report is read
rm -rf "$work/results" "$work/logs" "$work/reports" "$work/objects" "$work/make" "$timing"
mkdir -p "$work/make" "$timing"

# Run each stage with its output in a log of its own
for stage in synth floorplan place cts route finish; do
    echo "flow: $stage"
    if ! flow "$stage" > "$work/make/$stage.log" 2>&1; then
        tail -n 30 "$work/make/$stage.log" >&2
        echo "flow: $stage failed, see $work/make/$stage.log" >&2
        exit 1
    fi
done

# Check the final views
for file in "$results/6_final.v" "$results/6_final.spef" "$results/6_final.odb" "$results/6_final.gds"; do
    if [ ! -s "$file" ]; then
        echo "flow: $file is missing" >&2
        exit 1
    fi
done

# Time the routed netlist at each corner in a session of its own
for corner in $corners; do
    echo "timing: $corner corner"
    liberty=$(setting "$(echo "$corner" | tr a-z A-Z)_LIB_FILES")
    if ! STA_CORNER=$corner STA_LIBERTY=$liberty \
        STA_NETLIST=$results/6_final.v STA_SPEF=$results/6_final.spef \
        STA_SDC=$root/flow/constraint.sdc \
        sta -no_init -no_splash -exit "$root/flow/sta.tcl" > "$timing/$corner.rpt" 2>&1; then
        tail -n 30 "$timing/$corner.rpt" >&2
        echo "timing: $corner corner failed, see $timing/$corner.rpt" >&2
        exit 1
    fi
done

# Print the three figures
echo "figures: reading the reports"
python3 "$root/flow/figures.py" \
    "$reports/5_route_drc.rpt" "$reports/drt_antennas.log" "$logs/5_2_route.log" \
    $(for corner in $corners; do echo "$timing/$corner.rpt"; done)
