#!/usr/bin/env bash
# Sequencer through the stock OpenROAD flow: flow/run.sh [OUTDIR], default build/flow
set -euo pipefail

flow_dir=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
project_dir=$(dirname "$flow_dir")
out_dir=${1:-$project_dir/build/flow}
mkdir -p "$out_dir"
out_dir=$(cd "$out_dir" && pwd)

: "${FLOW_HOME:?FLOW_HOME must point to the OpenROAD flow scripts}"
: "${PDK_ROOT:?PDK_ROOT must point to the PDK}"
for tool in make openroad yosys; do
  command -v "$tool" > /dev/null || { echo "run.sh: $tool not found" >&2; exit 1; }
done

# The flow runs as a make of its own, whatever make called us.
unset MAKEFLAGS MFLAGS MAKELEVEL MAKEOVERRIDES

orfs=(make -C "$FLOW_HOME" DESIGN_CONFIG="$flow_dir/config.mk" WORK_HOME="$out_dir" NUM_CORES=2)
logs=$out_dir/logs/sky130hd/ltadc_seq/base

show_failure() {
  echo "run.sh: $1 failed, tail of $2:" >&2
  tail -n 40 "$2" >&2
  exit 1
}

# Every run starts from scratch, because make would keep stale stages.
rm -rf "$out_dir"/{logs,objects,reports,results} "$out_dir"/{final,flow.log,libs.txt,report.log,figures.txt}

if ! "${orfs[@]}" finish > "$out_dir/flow.log" 2>&1; then
  stage_log=$(ls -t "$logs"/*.log 2> /dev/null | head -n 1 || true)
  show_failure "the flow" "${stage_log:-$out_dir/flow.log}"
fi

# corner views as the flow used them
"${orfs[@]}" -s print-SLOW_LIB_FILES print-FAST_LIB_FILES print-LIB_FILES > "$out_dir/libs.txt" 2>&1 \
  || show_failure "reading the configuration" "$out_dir/libs.txt"
lib_files() {
  local line
  line=$(grep "^$1: " "$out_dir/libs.txt") || { echo "run.sh: $1 not set" >&2; exit 1; }
  echo "${line#*: }"
}

slow_libs=$(lib_files SLOW_LIB_FILES)
fast_libs=$(lib_files FAST_LIB_FILES)
typical_libs=$(lib_files LIB_FILES)

mkdir -p "$out_dir/final"
RESULTS_DIR=$out_dir/results/sky130hd/ltadc_seq/base \
ROUTE_METRICS=$logs/5_2_route.json \
SLOW_LIBS=$slow_libs FAST_LIBS=$fast_libs TYPICAL_LIBS=$typical_libs \
SEQ_SDC_FILE=$flow_dir/constraint.sdc \
REPORTS=$out_dir/final \
FIGURES=$out_dir/figures.txt \
  openroad -no_init -threads 1 -exit "$flow_dir/report.tcl" > "$out_dir/report.log" 2>&1 \
  || show_failure "the final report" "$out_dir/report.log"

# figures, each exactly once
names=(setup_slack_ns hold_slack_ns violations power_fast_uw power_slow_uw cells area_um2 die_area_um2)
[[ -s $out_dir/figures.txt ]] || { echo "run.sh: no figures" >&2; exit 1; }
if grep -Evq '^[a-z0-9_]+ = -?[0-9]+(\.[0-9]+)?$' "$out_dir/figures.txt"; then
  echo "run.sh: unparsed line in $out_dir/figures.txt" >&2
  exit 1
fi
for name in "${names[@]}"; do
  [[ $(grep -c "^$name = " "$out_dir/figures.txt") == 1 ]] || { echo "run.sh: $name missing" >&2; exit 1; }
done
[[ $(wc -l < "$out_dir/figures.txt") == "${#names[@]}" ]] || { echo "run.sh: unexpected figures" >&2; exit 1; }

cat "$out_dir/figures.txt"
