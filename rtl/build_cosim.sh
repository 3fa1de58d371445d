#!/usr/bin/env bash
# Wake sequencer co-simulation library build

set -euo pipefail

if [ $# -ne 1 ]; then
    echo "usage: $0 OUTPUT_FOLDER" >&2
    exit 2
fi

rtl_dir=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
mkdir -p "$1"
output_dir=$(cd "$1" && pwd)
library="$output_dir/wake_sequencer_cosim.so"
work_dir="$output_dir/wake_sequencer_cosim.work"

# Check the tools
for tool in ngspice verilator c++ g++ make nm; do
    if ! command -v "$tool" >/dev/null; then
        echo "error: $tool not found" >&2
        exit 1
    fi
done
vlnggen="$(dirname "$(command -v ngspice)")/../share/ngspice/scripts/vlnggen"
if [ ! -f "$vlnggen" ]; then
    echo "error: vlnggen not found at $vlnggen" >&2
    exit 1
fi
echo "vlnggen: $vlnggen"
echo "verilator: $(verilator --version)"

# Clear inherited compiler settings
# Verilator's make picks these up from the environment, and a stray
# -march=native would tie the library to the build host.
unset CXXFLAGS CPPFLAGS CFLAGS LDFLAGS LDLIBS OBJCACHE MAKEFLAGS MFLAGS

# Start from an empty work folder
# vlnggen refuses to run next to a stale inputs.h.
rm -rf "$work_dir"
mkdir -p "$work_dir"
rm -f "$library"

# Lint the RTL
echo "linting RTL"
verilator --lint-only -Wall --top-module wake_sequencer_cosim \
    "$rtl_dir/wake_sequencer_cosim.sv" "$rtl_dir/wake_sequencer.sv"

# Compile with vlnggen
# ngspice returns 0 even when vlnggen quits on an error, so success is
# judged from the log and the library file instead.
echo "compiling with vlnggen, log in $work_dir/vlnggen.log"
cd "$work_dir"
status=0
ngspice "$vlnggen" -- --top-module wake_sequencer_cosim \
    "$rtl_dir/wake_sequencer_cosim.sv" "$rtl_dir/wake_sequencer.sv" \
    </dev/null >vlnggen.log 2>&1 || status=$?
if [ "$status" -ne 0 ]; then
    cat vlnggen.log >&2
    echo "error: vlnggen exited with status $status" >&2
    exit 1
fi

# Reject host-specific code generation
if grep -q -e '-march=native' -e '-mtune=native' vlnggen.log; then
    grep -e '-march=native' -e '-mtune=native' vlnggen.log >&2
    echo "error: build used -march=native or -mtune=native" >&2
    exit 1
fi

# Collect the library
# vlnggen names its output after the first *.v argument, so .sv sources give
# a bare ".so" file.
shopt -s nullglob dotglob
built=(./*.so)
shopt -u nullglob dotglob
if [ "${#built[@]}" -ne 1 ]; then
    cat vlnggen.log >&2
    echo "error: expected one library from vlnggen, found ${#built[@]}" >&2
    exit 1
fi

# Check the entry point
symbols=$(nm -D --defined-only "${built[0]}")
if ! grep -qw Cosim_setup <<<"$symbols"; then
    echo "error: Cosim_setup missing from ${built[0]}" >&2
    exit 1
fi
mv "${built[0]}" "$library"

echo "built $library"
