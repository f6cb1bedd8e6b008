#!/usr/bin/env bash
# Co-simulation library build
set -euo pipefail

root="$(cd "$(dirname "$0")/.." && pwd)"
output="$root/build/cosim"
library="$output/iglrefcal_sar_cosim.so"

# Start from a clean folder, because vlnggen refuses to run beside a stale inputs.h
echo "build_cosim: cleaning $output"
rm -rf "$output"
mkdir -p "$output"
cd "$output"

# Compile the wrapper and the SAR through Verilator
echo "build_cosim: running vlnggen"
ngspice vlnggen -- -Wall --top-module iglrefcal_sar_cosim \
    "$root/rtl/iglrefcal_sar.sv" "$root/rtl/iglrefcal_sar_cosim.v" > vlnggen.log 2>&1 || true

# Check the result, since vlnggen exits with 0 even when Verilator fails
if [ ! -s "$library" ]; then
    tail -n 20 vlnggen.log >&2
    echo "build_cosim: failed, no $library" >&2
    exit 1
fi
echo "build_cosim: wrote $library"
