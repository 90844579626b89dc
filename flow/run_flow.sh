#!/bin/bash
# rinda_seq through the stock ORFS flow on sky130hd, then its slack and violations
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
out=${SIGNOFF_DIR:-$root/build/flow}
mkdir -p "$out"
cd "$out"
rm -rf logs objects reports results flow.log

# the flow shares the machine with the analog benches of a sign-off run
cores=$(nproc)
(( cores > 2 )) && cores=2

TIMEFORMAT="flow: %0R s wall, %0U s user and %0S s system CPU, NUM_CORES $cores"
set +e
{ time make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$out" \
    NUM_CORES="$cores" > flow.log 2>&1; } 2> flow_time.txt
status=$?
set -e
if (( status != 0 )); then
  tail -n 30 flow.log
  echo "flow failed (exit $status), log in $out/flow.log" >&2
  exit 1
fi
cat flow_time.txt

# Slack is the flow's own, after RCX, over both corners with the derate. A marker of
# the router's DRC report starts with "violation type"; antenna violations are the
# nets of the last check after routing.
python3 - "$out" <<'PY'
import json, re, sys
from pathlib import Path

base = Path(sys.argv[1])
logs = base / "logs/sky130hd/rinda_seq/base"
reports = base / "reports/sky130hd/rinda_seq/base"

metrics = json.loads((logs / "6_report.json").read_text())
setup = float(metrics["finish__timing__setup__ws"])
hold = float(metrics["finish__timing__hold__ws"])

drc = (reports / "5_route_drc.rpt").read_text()
markers = len(re.findall(r"^\s*violation type", drc, re.M))

antenna = re.findall(r"ANT-0002\] Found (\d+) net violations", (logs / "5_2_route.log").read_text())
if not antenna:
    sys.exit("no antenna check in the route log")

print(f"setup_slack_ns = {setup:.3f}")
print(f"hold_slack_ns = {hold:.3f}")
print(f"violations = {markers + int(antenna[-1])}")
PY
