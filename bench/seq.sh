#!/bin/bash
# logic bench: rinda_seq driving the slice of rinda_model, with the Icarus reset test
set -uo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/tb}
mkdir -p "$work"
vvp_file=$work/tb_rinda_slice.vvp
log=$work/tb_rinda_slice.log
rm -f "$vvp_file" "$log"

# the seed of the inputs held random through each reset
seed=11

if ! iverilog -g2012 -Wall -I "$root/tb" -s tb_rinda_slice -P tb_rinda_slice.SEED=$seed -o "$vvp_file" \
    "$root/tb/tb_rinda_slice.sv" "$root/rtl/rinda_model.sv" "$root/rtl/rinda_seq.sv"; then
  echo "compile failed" >&2
  exit 1
fi
# The ideal slice unless a parameter file of bench/model_params.py --buffer is given, by
# RINDA_PARAMS or made here from the corner's block runs (--block-runs, a command bench
# with the blocks in its cell list).
params_file=${RINDA_PARAMS:-}
if [[ ${1:-} == --block-runs ]]; then
  params_file=$work/params.txt
  rm -f "$params_file"
  if ! (cd "$root" && python3 bench/model_params.py --buffer --out "$params_file"); then
    echo "block runs failed" >&2
    exit 1
  fi
fi
params=()
if [[ -n $params_file ]]; then
  params=("+rinda_params=$params_file")
fi
vvp -n "$vvp_file" "${params[@]}" > "$log" 2>&1
status=$?

# figures only from a run that reached its summary
grep -vE '^(failures|x_outputs) = ' "$log"
if (( status != 0 )) || ! grep -qE '^[0-9]+ passed, [0-9]+ failed$' "$log"; then
  echo "simulation ended without its summary (exit $status)" >&2
  exit 1
fi
failures=$(sed -nE 's/^failures = ([0-9]+)$/\1/p' "$log")
x_outputs=$(sed -nE 's/^x_outputs = ([0-9]+)$/\1/p' "$log")
if [[ -z $failures || -z $x_outputs ]]; then
  echo "summary without its figures" >&2
  exit 1
fi
echo "failures = $failures"
echo "x_outputs = $x_outputs"
if (( x_outputs > 0 )); then
  echo "reset test failed: $x_outputs output bits unknown after reset" >&2
  exit 1
fi
