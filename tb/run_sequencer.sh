#!/bin/sh
# Sequencer bench on the RTL and on the synthesised netlist
set -e
out=${1:-${SIGNOFF_DIR:-build/tb}}
mkdir -p "$out"
cells=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog
root=$(dirname "$0")/..

# Run one compiled bench and show its counts
simulate() {
    vvp -n "$out/$1.vvp" > "$out/$1.log"
    awk -v run="$2" '
        /^sequencer bench: [0-9]+ checks/ { checks = $3 }
        /^failures = / { failures = $3 }
        /^unknown_outputs = / { unknown = $3 }
        END { printf "sequencer: %s gave %s failures and %s unknown outputs in %s checks\n", run, failures, unknown, checks }
    ' "$out/$1.log"
}

echo "sequencer: RTL"
iverilog -g2012 -o "$out/rtl.vvp" "$root/tb/sequencer_tb.sv" "$root/rtl/sequencer.sv"
simulate rtl RTL

echo "sequencer: synthesised netlist"
iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -o "$out/gates.vvp" "$root/tb/sequencer_tb.sv" \
    "$root/build/sequencer/sequencer.v" "$cells/primitives.v" "$cells/sky130_fd_sc_hd.v"
simulate gates netlist

# Add up both runs and refuse a run that printed no result
python3 - "$out/rtl.log" "$out/gates.log" <<'PY'
import re, sys
totals = {"failures": 0, "unknown_outputs": 0}
for path in sys.argv[1:]:
    text = open(path).read()
    for key in totals:
        found = re.findall(rf"^{key} = (\d+)$", text, re.M)
        if len(found) != 1:
            sys.exit(f"sequencer: {path} has no single {key} line")
        totals[key] += int(found[0])
for key, value in totals.items():
    print(f"{key} = {value}")
PY
