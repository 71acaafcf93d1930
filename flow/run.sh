#!/usr/bin/env bash
# Trim sequencer flow

set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=$root/build/flow
png=0

# Read the options
for argument in "$@"; do
  case $argument in
    --png) png=1 ;;
    *) echo "usage: bash flow/run.sh [--png]" >&2; exit 2 ;;
  esac
done

# Set up the environment
# Yosys's abc hangs with a long TMPDIR, so it is fixed to /tmp.
export TMPDIR=/tmp
export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
export NUM_CORES=${NUM_CORES:-$(nproc)}
python=${PYTHON_EXE:-/opt/eda/bin/python3}

# Start from an empty work area
rm -rf "$work"
mkdir -p "$work"

# Run the stages
# The flow stops after the final report, because the flow's lvs target fails as installed.
results=$work/results/ihp-sg13g2/trim_sequencer/base
logs=$work/logs/ihp-sg13g2/trim_sequencer/base
reports=$work/reports/ihp-sg13g2/trim_sequencer/base
for stage in synth floorplan place cts route finish; do
  echo "flow: $stage"
  if ! make -C "$work" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
      WORK_HOME="$work" "$stage" >"$work/$stage.log" 2>&1; then
    tail -n 20 "$work/$stage.log" >&2
    echo "flow: $stage failed, see build/flow/$stage.log" >&2
    exit 1
  fi
done

# Check the final results
# A clean route leaves 5_route_drc.rpt empty, so only its presence is checked.
for file in "$results/6_final.odb" "$results/6_final.spef" "$results/6_final.gds" \
    "$logs/5_2_route.json"; do
  if [[ ! -s $file ]]; then
    echo "flow: missing ${file#"$root/"}" >&2
    exit 1
  fi
done
if [[ ! -e $reports/5_route_drc.rpt ]]; then
  echo "flow: missing 5_route_drc.rpt" >&2
  exit 1
fi

# Read the route violations
# The count in the route metrics must agree with the violations listed in 5_route_drc.rpt.
echo "flow: measure"
violations=$("$python" -c '
import json, sys
print(json.load(open(sys.argv[1]))["detailedroute__route__drc_errors"])
' "$logs/5_2_route.json")
listed=$(grep -c "^violation type" "$reports/5_route_drc.rpt" || true)
if [[ ! $violations =~ ^[0-9]+$ || $violations -ne $listed ]]; then
  echo "flow: route violations unreadable (metrics '$violations', report $listed)" >&2
  exit 1
fi

# Measure each corner in its own session
# The slacks use the SPEF that OpenRCX extracts from the routed design in the final report.
declare -A library=(
  [slow]=sg13g2_stdcell_slow_1p08V_125C.lib
  [fast]=sg13g2_stdcell_fast_1p32V_m40C.lib
)
figures="route_violations = $violations"
for corner in slow fast; do
  lib=$FLOW_HOME/platforms/ihp-sg13g2/lib/${library[$corner]}
  if ! SLACK_CORNER=$corner SLACK_LIB=$lib SLACK_ODB=$results/6_final.odb \
      SLACK_SDC=$root/flow/constraint.sdc SLACK_SPEF=$results/6_final.spef \
      openroad -exit -no_init -no_splash "$root/flow/slack.tcl" >"$work/slack_$corner.log" 2>&1; then
    tail -n 20 "$work/slack_$corner.log" >&2
    echo "flow: slack at the $corner corner failed, see build/flow/slack_$corner.log" >&2
    exit 1
  fi
  lines=$(grep -E "^(setup|hold)_slack_${corner}_ns = -?[0-9]+\.[0-9]+$" "$work/slack_$corner.log" || true)
  if [[ $(wc -l <<<"$lines") -ne 2 ]]; then
    echo "flow: no slacks in build/flow/slack_$corner.log" >&2
    exit 1
  fi
  figures+=$'\n'$lines
done

# Draw the layout
if (( png )); then
  echo "flow: picture"
  "$python" "$root/tools/layout_png.py" "$results/6_final.gds" "$root/doc/sequencer-layout.png" --width 400
fi

echo "$figures"
