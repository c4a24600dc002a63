#!/bin/bash
set -u

root=$(cd "$(dirname "$0")/.." && pwd)
python=${PYTHON_EXE:-python3}

fail() {
  echo "flow: $*" >&2
  exit 1
}

# tools and kit
for tool in make yosys openroad "$python"; do
  command -v "$tool" > /dev/null || fail "$tool not found"
done
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || fail "FLOW_HOME does not hold OpenROAD-flow-scripts"
platform=$FLOW_HOME/platforms/ihp-sg13g2
for corner in slow_1p08V_125C fast_1p32V_m40C; do
  [ -f "$platform/lib/sg13g2_stdcell_$corner.lib" ] || fail "no sg13g2_stdcell_$corner.lib in $platform/lib"
done
[ -f "$platform/rcx_patterns.rules" ] || fail "no rcx_patterns.rules in $platform"

work=${SIGNOFF_DIR:-$root/build}/flow
rm -rf "$work"
mkdir -p "$work" || fail "cannot make $work"

# abc hangs with a long TMPDIR
export TMPDIR=/tmp

# synthesis to detailed routing
(cd "$work" && make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
  PROJECT_ROOT="$root" WORK_HOME="$work" NUM_CORES=2 route) > "$work/flow.log" 2>&1
status=$?
if [ "$status" -ne 0 ]; then
  tail -n 20 "$work/flow.log"
  fail "make route exited with $status, log in $work/flow.log"
fi

base=ihp-sg13g2/gatlog_trim/base

# timing at each corner
for corner in slow_1p08V_125C fast_1p32V_m40C; do
  name=${corner%%_*}
  TIMING_LIBERTY=$platform/lib/sg13g2_stdcell_$corner.lib \
  TIMING_DB=$work/results/$base/5_route.odb \
  TIMING_SDC=$root/flow/gatlog_trim.sdc \
  TIMING_RCX_RULES=$platform/rcx_patterns.rules \
  TIMING_SPEF=$work/gatlog_trim_$name.spef \
  TIMING_SDC_OUT=$work/gatlog_trim_$name.sdc \
    openroad -exit -no_init -threads 2 "$root/flow/timing.tcl" > "$work/timing_$name.log" 2>&1
  status=$?
  [ "$status" -eq 0 ] || fail "timing at $corner exited with $status, log in $work/timing_$name.log"
done

"$python" "$root/scripts/flow_report.py" \
  --route "$work/logs/$base/5_2_route.json" \
  --slow "$work/timing_slow.log" --slow-sdc "$work/gatlog_trim_slow.sdc" \
  --fast "$work/timing_fast.log" --fast-sdc "$work/gatlog_trim_fast.sdc"
