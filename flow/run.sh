#!/usr/bin/env bash
# Jewelo logic through the stock flow; prints routing violations and slack
set -euo pipefail

FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
FLOW_DIR=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
ROOT=$(dirname "$FLOW_DIR")
WORK=${SIGNOFF_DIR:-$ROOT/build/flow}
# nproc follows OMP_NUM_THREADS, which signoff sets to the one core it grants
# a command bench, so the flow keeps to its share there.
CORES=$(nproc)
NUM_CORES=${NUM_CORES:-$(( CORES < 4 ? CORES : 4 ))}

mkdir -p "$WORK"
WORK=$(cd "$WORK" && pwd)
PLATFORM_DIR=$FLOW_HOME/platforms/ihp-sg13g2
RESULTS=$WORK/results/ihp-sg13g2/jewelo_logic/base
REPORTS=$WORK/reports/ihp-sg13g2/jewelo_logic/base
LOGS=$WORK/logs/ihp-sg13g2/jewelo_logic/base

fail() {
  echo "flow: $*" >&2
  exit 1
}

# stock flow, from scratch
rm -rf "$WORK/results" "$WORK/logs" "$WORK/reports" "$WORK/objects"
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$FLOW_DIR/config.mk" \
    WORK_HOME="$WORK" NUM_CORES="$NUM_CORES" finish >"$WORK/flow.log" 2>&1; then
  tail -n 30 "$WORK/flow.log" >&2
  fail "the flow failed, see $WORK/flow.log"
fi

# routing violations
drc_report=$REPORTS/5_route_drc.rpt
route_metrics=$LOGS/5_2_route.json
[[ -f $drc_report ]] || fail "missing $drc_report"
[[ -f $route_metrics ]] || fail "missing $route_metrics"
counts=$(python3 -c '
import json, sys
metrics = json.load(open(sys.argv[1]))
print(int(metrics["detailedroute__route__drc_errors"]),
      int(metrics["detailedroute__antenna__violating__nets"]))
' "$route_metrics") || fail "no DRC or antenna count in $route_metrics"
read -r drc_metric antenna <<<"$counts"
drc=$(grep -c '^violation type:' "$drc_report" || true)
[[ $drc == "$drc_metric" ]] || fail "$drc_report lists $drc violations, the metrics $drc_metric"

# slack at each corner, one Liberty at a time
declare -A slack
for corner in slow fast; do
  case $corner in
    slow) lib=$PLATFORM_DIR/lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
    fast) lib=$PLATFORM_DIR/lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
  esac
  log=$WORK/slack_$corner.log
  if ! SLACK_LIB=$lib SLACK_ODB=$RESULTS/6_final.odb SLACK_SPEF=$RESULTS/6_final.spef \
      SLACK_SDC=$FLOW_DIR/jewelo_logic.sdc \
      openroad -no_init -no_splash -exit "$FLOW_DIR/slack.tcl" >"$log" 2>&1; then
    tail -n 20 "$log" >&2
    fail "timing at $corner failed, see $log"
  fi
  setup=$(sed -nE 's/^slack setup (-?[0-9.]+)$/\1/p' "$log")
  hold=$(sed -nE 's/^slack hold (-?[0-9.]+)$/\1/p' "$log")
  [[ -n $setup && -n $hold ]] || fail "no setup or hold slack in $log"
  slack[$corner]=$(python3 -c 'import sys; print(min(float(sys.argv[1]), float(sys.argv[2])))' "$setup" "$hold")
done

echo "violations = $(( drc + antenna ))"
echo "slack_slow_ns = ${slack[slow]}"
echo "slack_fast_ns = ${slack[fast]}"
