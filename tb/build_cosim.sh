#!/bin/bash
# Compiles the co-simulated sequencer for ngspice's d_cosim (simulation="ivlng"):
# rtl/rinda_seq.sv with the bench-side wrapper tb/rinda_seq_cosim.sv into
# build/cosim/rinda_seq_cosim.vvp (not committed). Decks reach it through
# $ROOT/build/cosim/rinda_seq_cosim.vvp (bench/seq_io.spice). The wrapper reads its lines
# at run time from the case file named here by its absolute path (default
# tests/cases/slice_lines.txt; LINES_FILE=... overrides), so editing the file needs no
# rebuild; moving the project does.
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
mkdir -p "$root/build/cosim"
lines=$(realpath "${LINES_FILE:-$root/tests/cases/slice_lines.txt}")
[ -r "$lines" ] || { echo "build_cosim: cannot read $lines" >&2; exit 1; }
iverilog -g2012 -Wall -s rinda_seq_cosim -P "rinda_seq_cosim.LINES_FILE=\"$lines\"" -o "$root/build/cosim/rinda_seq_cosim.vvp" \
    "$root/tb/rinda_seq_cosim.sv" "$root/rtl/rinda_seq.sv"
