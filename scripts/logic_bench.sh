#!/bin/bash
# controller bench under Icarus

set -euo pipefail

run_dir="${SIGNOFF_DIR:-build/logic_bench}"
mkdir -p "$run_dir"

# compile the RTL with its bench
echo "logic_bench: compiling rtl/test_controller.sv with benches/logic/controller_bench.sv"
iverilog -g2012 -Wall -o "$run_dir/controller_bench.vvp" \
    rtl/test_controller.sv benches/logic/controller_bench.sv

# run it, keeping a log to read the figures back
echo "logic_bench: running"
vvp -n "$run_dir/controller_bench.vvp" | tee "$run_dir/controller_bench.log"

# fail unless each figure was printed exactly once
for figure in vectors mismatches; do
    count=$(grep -c -E "^$figure = [0-9]+$" "$run_dir/controller_bench.log" || true)
    if [ "$count" != 1 ]; then
        echo "logic_bench: '$figure' printed $count times, expected once" >&2
        exit 1
    fi
done
