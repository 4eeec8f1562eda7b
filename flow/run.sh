#!/usr/bin/env bash
set -euo pipefail

if [ $# -ne 1 ]; then
  echo "usage: $0 WORK_DIR" >&2
  exit 2
fi

flow_dir=$(cd "$(dirname "$0")" && pwd)
config=$flow_dir/config.mk
work=$(mkdir -p "$1" && cd "$1" && pwd)
orfs=(make --no-print-directory -C "$FLOW_HOME" DESIGN_CONFIG="$config" WORK_HOME="$work")

print_variable() {
  local listing
  if ! listing=$("${orfs[@]}" -s "print-$1"); then
    echo "the flow cannot print $1" >&2
    exit 1
  fi
  sed -n "s/^$1: //p" <<< "$listing"
}

# STOCK FLOW
if ! "${orfs[@]}" finish > "$work/flow.log" 2>&1; then
  tail -n 20 "$work/flow.log" >&2
  echo "flow failed, log in $work/flow.log" >&2
  exit 1
fi

# SIGN-OFF TIMING
# One openroad session for each corner, so that neither corner's latency leaks into the other. The
# Liberty comes from the platform's own lists, whatever the flow was given.
results=$work/results/asap7/lane_ctrl/base
for corner in slow fast; do
  case $corner in
    slow) variable=WC_NLDM_LIB_FILES ;;
    fast) variable=BC_NLDM_LIB_FILES ;;
  esac
  libraries=$(print_variable "$variable")
  if [ -z "$libraries" ]; then
    echo "no Liberty in $variable" >&2
    exit 1
  fi
  REPORT_CORNER=$corner REPORT_LIBS=$libraries REPORT_RESULTS=$results REPORT_SDC=$flow_dir/constraint.sdc \
    REPORT_FILE=$work/timing_$corner.rpt \
    openroad -exit -no_init -no_splash -threads 1 "$flow_dir/report.tcl" > "$work/timing_$corner.log" 2>&1 || {
      tail -n 20 "$work/timing_$corner.log" >&2
      echo "timing report failed at the $corner corner" >&2
      exit 1
    }
done
