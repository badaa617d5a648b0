#!/usr/bin/env bash
# lepcurve_ctrl through the stock ORFS flow, then its figures on the final database
set -euo pipefail

here=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
run=$(realpath -m "${1:-${SIGNOFF_DIR:-$here/../build/flow}}")
: "${FLOW_HOME:?FLOW_HOME must name the ORFS flow folder}"
export NUM_CORES=${NUM_CORES:-2}

# every run starts empty, so no stage is taken over from an earlier one
mkdir -p "$run"
rm -rf "$run"/{logs,objects,reports,results}
results=$run/results/ihp-sg13g2/lepcurve_ctrl/base

# A make that started us (make -j3 test) passes its -j and jobserver down in
# MAKEFLAGS, and the flow's stages are not safe to run in parallel
unset MAKEFLAGS MFLAGS MAKELEVEL MAKEOVERRIDES

# make runs in the run folder, because some steps write into their own working folder
orfs=(make -f "$FLOW_HOME/Makefile" -C "$run" DESIGN_CONFIG="$here/config.mk" WORK_HOME="$run")
start=$SECONDS
if ! "${orfs[@]}" finish >"$run/flow.log" 2>&1; then
  tail -n 30 "$run/flow.log"
  echo "run.sh: the flow failed, see $run/flow.log" >&2
  exit 1
fi

# The finish target leaves the CDL out, so its own rule writes it from the final odb
"${orfs[@]}" "$results/6_final.cdl" >>"$run/flow.log" 2>&1
echo "run.sh: the flow took $(( SECONDS - start )) s" >&2

for file in 6_final.odb 6_final.gds 6_final.cdl 6_final.spef; do
  [[ -s $results/$file ]] || { echo "run.sh: $results/$file is missing" >&2; exit 1; }
done

export CTRL_RESULTS=$results CTRL_REPORTS=$run/reports/ihp-sg13g2/lepcurve_ctrl/base CTRL_SDC_FILE=$here/constraint.sdc
rm -f "$run/figures.log"
for view in slow fast typ; do
  CTRL_VIEW=$view openroad -exit -no_init -threads "$NUM_CORES" "$here/figures.tcl" >"$run/figures_$view.log" 2>&1 ||
    { tail -n 20 "$run/figures_$view.log"; echo "run.sh: figures.tcl failed at the $view view" >&2; exit 1; }
  cat "$run/figures_$view.log" >>"$run/figures.log"
done

status=0
for name in setup_slack_ns hold_slack_ns route_drc_violations antenna_violations leakage_na area_um2 cells; do
  line=$(grep -E "^$name = -?[0-9.]+(e[-+]?[0-9]+)?$" "$run/figures.log") ||
    { echo "run.sh: $name was not printed" >&2; status=1; continue; }
  echo "$line"
done
exit $status
