#!/bin/bash
# sequencer testbench in icarus; fails unless every check passes
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
mkdir -p "$root/build/tb"
lines=$(realpath "${LINES_FILE:-$root/tests/cases/slice_lines.txt}")
iverilog -g2012 -Wall -I "$root/tb" -s tb_rinda_seq -P "tb_rinda_seq.CASE_FILE=\"$lines\"" -o "$root/build/tb/tb_rinda_seq.vvp" "$root/tb/tb_rinda_seq.sv" "$root/tb/rinda_seq_cosim.sv" "$root/rtl/rinda_seq.sv"
vvp -n "$root/build/tb/tb_rinda_seq.vvp" | tee "$root/build/tb/tb_rinda_seq.log"
grep -qE '^[0-9]+ passed, 0 failed$' "$root/build/tb/tb_rinda_seq.log"
