#!/usr/bin/env bash
# Wake sequencer logic benches

set -euo pipefail

work_dir=${SIGNOFF_DIR:-build/sequencer}
time_limit=300
mkdir -p "$work_dir"

# Run one bench and check that it printed its figure
run_bench() {
    local name=$1 figure=$2 bench=$3
    local program="$work_dir/$name.vvp" log="$work_dir/$name.log"

    echo "compiling $bench"
    iverilog -g2012 -Wall -Wno-timescale -o "$program" "$bench" rtl/wake_sequencer.sv

    # Keep the figure off stdout until it is checked, because signoff
    # takes every "name = number" line it sees there.
    echo "running $name"
    if ! timeout "$time_limit" vvp -n "$program" 2>&1 | tee "$log" | sed "/^$figure = /d"; then
        echo "$name did not finish" >&2
        return 1
    fi

    local lines
    lines=$(grep -c "^$figure = " "$log" || true)
    if [ "$lines" -ne 1 ]; then
        echo "$name printed $lines lines of $figure, expected one" >&2
        return 1
    fi
    local value
    value=$(sed -n "s/^$figure = \([0-9][0-9]*\)$/\1/p" "$log")
    if [ -z "$value" ]; then
        echo "$name printed an unreadable $figure: $(grep "^$figure = " "$log")" >&2
        return 1
    fi
    figures+=("$figure = $value")
}

figures=()
run_bench bench failures rtl/tb/wake_sequencer_tb.sv
run_bench reset unknown_outputs rtl/tb/wake_sequencer_reset_tb.sv

# Print the figures
printf '%s\n' "${figures[@]}"
