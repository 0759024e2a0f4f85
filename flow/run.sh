#!/usr/bin/env bash
# tune_sar through the stock ORFS flow, then OpenSTA at each corner alone
set -euo pipefail

: "${FLOW_HOME:?FLOW_HOME must name the ORFS flow folder}"
root=$(pwd)
work=$root/build/flow
design=ihp-sg13g2/tune_sar/base
orfs=(make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work")

# Fresh run, so that no report of an older run can be read
rm -rf "$work"/{logs,objects,reports,results}/"$design"
mkdir -p "$work"
if ! "${orfs[@]}" finish > "$work/flow.log" 2>&1; then
  tail -n 40 "$work/flow.log" >&2
  echo "the ORFS flow failed; its log is $work/flow.log" >&2
  exit 1
fi

# The flow's own report gives the worst slack over both corners loaded together, so each
# corner is timed again in a session of its own, with the committed SDC.
for corner in slow fast; do
  variable=${corner^^}_LIB_FILES
  libraries=$("${orfs[@]}" --no-print-directory print-"$variable" | sed -n "s/^$variable: //p")
  CORNER=$corner CORNER_LIBS=$libraries DESIGN_NAME=tune_sar RESULTS="$work/results/$design" \
    SDC="$root/flow/tune_sar.sdc" sta -no_init -no_splash -exit "$root/flow/corner.tcl" \
    > "$work/reports/$design/6_sta_$corner.rpt" 2>&1 \
    || { tail -n 20 "$work/reports/$design/6_sta_$corner.rpt" >&2; exit 1; }
done

python3 -m aarlogtune.flowreport "$work/reports/$design" "$work/logs/$design"
