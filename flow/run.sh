#!/usr/bin/env bash
set -euo pipefail

if [ $# -lt 1 ] || [ $# -gt 2 ]; then
  echo "usage: $0 WORK_DIR [DESIGN_CONFIG]" >&2
  exit 2
fi

flow_dir=$(cd "$(dirname "$0")" && pwd)
config=${2:-$flow_dir/config.mk}
if [ ! -f "$config" ]; then
  echo "no design config $config" >&2
  exit 2
fi
config=$(cd "$(dirname "$config")" && pwd)/$(basename "$config")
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

required_variable() {
  local value
  value=$(print_variable "$1")
  if [ -z "$value" ]; then
    echo "$config sets no $1" >&2
    exit 1
  fi
  echo "$value"
}

# STOCK FLOW
# The stock makefile skips every step whose result exists, so the work folder must start empty.
if [ -e "$work/results" ]; then
  echo "$work holds an earlier run, remove it first" >&2
  exit 1
fi
if ! "${orfs[@]}" finish > "$work/flow.log" 2>&1; then
  tail -n 20 "$work/flow.log" >&2
  echo "flow failed, log in $work/flow.log" >&2
  exit 1
fi

# SIGN-OFF TIMING
# One openroad session for each corner, so that neither corner's latency leaks into the other. The
# Liberty comes from the platform's own lists, whatever the flow was given.
results=$(required_variable RESULTS_DIR)
constraints=$(required_variable SDC_FILE)
word_ports=$(required_variable WORD_PORTS)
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
  REPORT_CORNER=$corner REPORT_LIBS=$libraries REPORT_RESULTS=$results REPORT_SDC=$constraints \
    REPORT_WORD_PORTS=$word_ports REPORT_FILE=$work/timing_$corner.rpt \
    openroad -exit -no_init -no_splash -threads 1 "$flow_dir/report.tcl" > "$work/timing_$corner.log" 2>&1 || {
      tail -n 20 "$work/timing_$corner.log" >&2
      echo "timing report failed at the $corner corner" >&2
      exit 1
    }
done
