#!/bin/bash
# co-simulated sequencer for d_cosim (simulation="ivlng")
# The wrapper's line file is compiled in by absolute path, so moving the project needs a rebuild.
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
mkdir -p "$root/build/cosim"
lines=$(realpath "${LINES_FILE:-$root/tests/cases/slice_lines.txt}")
[ -r "$lines" ] || { echo "build_cosim: cannot read $lines" >&2; exit 1; }
iverilog -g2012 -Wall -s rinda_seq_cosim -P "rinda_seq_cosim.LINES_FILE=\"$lines\"" -o "$root/build/cosim/rinda_seq_cosim.vvp" \
    "$root/tb/rinda_seq_cosim.sv" "$root/rtl/rinda_seq.sv"
