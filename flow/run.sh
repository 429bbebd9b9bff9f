#!/bin/sh
# usage: flow/run.sh [WORK_FOLDER], by default $SIGNOFF_DIR
set -eu

folder=${1:-${SIGNOFF_DIR:-}}
if [ -z "$folder" ]; then
  echo "usage: $0 WORK_FOLDER" >&2
  exit 2
fi
source=$(cd "$(dirname "$0")" && pwd)
root=$(dirname "$source")
mkdir -p "$folder"
work=$(cd "$folder" && pwd)
case "$work/" in
  "$root"/rtl/* | "$source"/*)
    echo "flow: $work lies inside the sources" >&2
    exit 2
    ;;
esac

# yosys-abc hangs under a dumb terminal with a long TMPDIR
export TMPDIR=/tmp
export TERM="${TERM:-xterm}"
[ "$TERM" = dumb ] && export TERM=xterm

start=$(date +%s)
cd "$work"
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$source/config.mk" WORK_HOME="$work" \
  NUM_CORES="${NUM_CORES:-2}" finish > flow.log 2>&1 || {
  tail -n 40 flow.log >&2
  echo "flow: the flow stopped, see $work/flow.log" >&2
  exit 1
}
echo "flow: $(($(date +%s) - start)) s in the flow on ${NUM_CORES:-2} cores" >&2

results=$work/results/ihp-sg13g2/trim_ctrl/base
logs=$work/logs/ihp-sg13g2/trim_ctrl/base
reports=$work/reports/ihp-sg13g2/trim_ctrl/base
for file in "$results/6_final.odb" "$results/6_final.spef" "$results/6_final.v" "$logs/5_2_route.json" \
  "$reports/synth_check.txt" "$reports/6_finish.rpt"; do
  if [ ! -s "$file" ]; then
    echo "flow: $file is missing" >&2
    exit 1
  fi
done
if [ ! -e "$reports/5_route_drc.rpt" ]; then
  echo "flow: $reports/5_route_drc.rpt is missing" >&2
  exit 1
fi
if ! grep -q "Found and reported 0 problems" "$reports/synth_check.txt"; then
  echo "flow: synthesis found problems, see $reports/synth_check.txt" >&2
  exit 1
fi

# slack at each corner in a session of its own, because a generated clock's latency mixes
# the corners loaded together
rm -f slack.log
for corner in slow fast; do
  case $corner in
    slow) library=sg13g2_stdcell_slow_1p08V_125C.lib ;;
    fast) library=sg13g2_stdcell_fast_1p32V_m40C.lib ;;
  esac
  cat > "slack_$corner.tcl" <<TCL
read_liberty $FLOW_HOME/platforms/ihp-sg13g2/lib/$library
read_db $results/6_final.odb
read_sdc $source/constraint.sdc
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef
check_setup -verbose
report_checks -group_path_count 5 -path_delay max -format full_clock_expanded > report_${corner}_setup.txt
report_checks -group_path_count 5 -path_delay min -format full_clock_expanded > report_${corner}_hold.txt
puts "slack $corner setup [format %.4f [sta::worst_slack -max]]"
puts "slack $corner hold [format %.4f [sta::worst_slack -min]]"
TCL
  openroad -no_init -exit "slack_$corner.tcl" >> slack.log 2>&1 || {
    cat slack.log >&2
    exit 1
  }
done

python3 - "$work/slack.log" "$logs/5_2_route.json" "$reports/5_route_drc.rpt" <<'PY'
import json
import re
import sys

text = open(sys.argv[1]).read()
slack = {}
for corner, check, value in re.findall(r"^slack (\w+) (setup|hold) (\S+)$", text, re.M):
    slack[(corner, check)] = float(value)
if len(slack) != 4:
    sys.exit(f"flow: slack at both corners missing from {sys.argv[1]}")

# unclocked or unconstrained points would leave paths out of the slack
warnings = re.findall(r"^Warning: There (?:is|are) \d+ .*$", text, re.M)
if warnings:
    sys.exit("flow: " + "; ".join(warnings))

metrics = json.load(open(sys.argv[2]))
violations = metrics.get("detailedroute__route__drc_errors")
if violations is None:
    sys.exit(f"flow: no routing violation count in {sys.argv[2]}")
listed = len(re.findall(r"^violation type:", open(sys.argv[3]).read(), re.M))
if listed != violations:
    sys.exit(f"flow: {violations} routing violations counted but {listed} listed in {sys.argv[3]}")

for corner in ("slow", "fast"):
    print(f"{corner}_setup_slack_ns = {slack[(corner, 'setup')]:.4f}", file=sys.stderr)
    print(f"{corner}_hold_slack_ns = {slack[(corner, 'hold')]:.4f}", file=sys.stderr)
print(f"setup_slack_ns = {min(slack[(c, 'setup')] for c in ('slow', 'fast')):.4f}")
print(f"hold_slack_ns = {min(slack[(c, 'hold')] for c in ('slow', 'fast')):.4f}")
print(f"route_violations = {int(violations)}")
PY
