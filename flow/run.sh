#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
config=$root/flow/config.mk
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}

fail() {
  echo "flow: $*" >&2
  exit 1
}

# tools
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || fail "FLOW_HOME does not hold the stock flow"
for tool in make yosys openroad klayout; do
  command -v "$tool" > /dev/null || fail "$tool is not on the PATH"
done

orfs=(make --no-print-directory -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$config"
  WORK_HOME="$work" NUM_CORES=2)

# variables as the flow resolves them
flow_var() {
  local line
  line=$(cd "$root" && "${orfs[@]}" -s "print-$1") || fail "the flow cannot resolve $1"
  [[ $line == "$1: "?* && $line != *$'\n'* ]] || fail "the flow gives '$line' for $1"
  echo "${line#"$1: "}"
}
results=$(flow_var RESULTS_DIR)
reports=$(flow_var REPORTS_DIR)
logs=$(flow_var LOG_DIR)
slow_lib=$(flow_var SLOW_LIB_FILES)
fast_lib=$(flow_var FAST_LIB_FILES)
for lib in "$slow_lib" "$fast_lib"; do
  [ -f "$lib" ] || fail "missing Liberty $lib"
done

# stock flow, synthesis to final report
rm -rf "$work"
mkdir -p "$work"
if ! (cd "$work" && "${orfs[@]}" finish) > "$work/flow.log" 2>&1; then
  tail -n 40 "$work/flow.log" >&2
  fail "the stock flow stopped, see build/flow/flow.log"
fi
for file in "$results/6_final.odb" "$results/6_final.spef"; do
  [ -s "$file" ] || fail "the flow left no $file"
done

# sign-off timing, one corner per run
run_openroad() {
  local name=$1 script=$2
  shift 2
  if ! env "$@" FLOW_RESULTS="$results" \
    openroad -exit -no_init -threads 2 "$root/flow/$script" > "$work/$name.log" 2>&1; then
    tail -n 20 "$work/$name.log" >&2
    fail "$script stopped, see build/flow/$name.log"
  fi
}
run_openroad timing_slow timing.tcl STA_CORNER=slow STA_LIBERTY="$slow_lib" \
  STA_SDC="$root/flow/constraint.sdc" STA_FIGURES="$work/slow.txt"
run_openroad timing_fast timing.tcl STA_CORNER=fast STA_LIBERTY="$fast_lib" \
  STA_SDC="$root/flow/constraint.sdc" STA_FIGURES="$work/fast.txt"
run_openroad layout layout.tcl LAYOUT_FIGURES="$work/layout.txt"

# figures
python3 "$root/flow/figures.py" "$work" "$reports" "$logs"
