#!/bin/bash
set -u

root=$(cd "$(dirname "$0")/../.." && pwd)

for tool in iverilog vvp ngspice; do
  command -v "$tool" > /dev/null || { echo "FAIL: $tool not found"; exit 1; }
done
[ -n "${PDK_ROOT:-}" ] || { echo "FAIL: PDK_ROOT not set"; exit 1; }

# ngspice lowercases the d_cosim path, so the run folder has no capitals
work=$(mktemp -u /tmp/trim_logic.XXXXXX | tr 'A-Z' 'a-z')
mkdir -m 700 "$work" || exit 1
status=0

fail() {
  echo "FAIL: $*"
  status=1
}

# rtl self-check
if iverilog -g2012 -Wall -s tb_gatlog_trim -o "$work/tb_gatlog_trim.vvp" \
    "$root/rtl/gatlog_trim.sv" "$root/tests/trim_logic/tb_gatlog_trim.sv"; then
  vvp -n "$work/tb_gatlog_trim.vvp" > "$work/tb.log" 2>&1
  rc=$?
  cat "$work/tb.log"
  [ "$rc" -eq 0 ] || fail "icarus self-check exited with $rc"
  grep -Eq '^[1-9][0-9]* passed, 0 failed$' "$work/tb.log" || fail "icarus self-check summary"
else
  fail "icarus build of the self-check"
fi

# smoke deck in ngspice
# the include names the logic as $ROOT/build/gatlog_trim.vvp, so the run folder stands in
# for the project root and gets its own build
mkdir -p "$work/build"
if ! iverilog -g2012 -Wall -s gatlog_trim_cosim -o "$work/build/gatlog_trim.vvp" \
    "$root/rtl/gatlog_trim.sv" "$root/rtl/gatlog_trim_cosim.sv"; then
  fail "icarus build for d_cosim"
  echo "work folder: $work"
  exit 1
fi
sed "s|\$ROOT|$work|g" "$root/benches/trim_logic.inc" > "$work/trim_logic.inc"
cat > "$work/.spiceinit" << EOF
set num_threads=1
setcs sourcepath = ( \$sourcepath $work $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice )
osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103_nqs.osdi
EOF

deck="$root/tests/cases/trim_logic_smoke.sp"
(cd "$work" && ngspice -b "$deck") > "$work/smoke.log" 2>&1
rc=$?
[ "$rc" -eq 0 ] || fail "ngspice exited with $rc"
if grep -Ei '(^|[^_])error|cannot open|unable to open|mismatched|fatal' "$work/smoke.log"; then
  fail "ngspice reported an error"
fi

target=$(awk '$1 == ".param" && $2 == "target" { print $4 }' "$deck")
[ -n "$target" ] || fail "no target in $deck"

# name, low, high
limits="start_precharge 0 1e-6
reset_code5 1.1 1.3
reset_code0 -0.1 0.1
reset_half -0.1 0.1
reset_integrate -0.1 0.1
reset_ramp_reset 1.1 1.3
reset_trim_en 1.1 1.3
reset_precharge 1.1 1.3
reset_done -0.1 0.1
clock_period 661.7e-6 661.9e-6
done_cycles 14.45 14.5
precharge_cycles 1.95 2.0
integrate_cycles 0.999 1.001
half_delay -1e-6 1e-6
trim_en_delay -1e-6 1e-6
search_half -0.1 0.1
search_trim_en 1.1 1.3
frozen_half 1.1 1.3
frozen_trim_en -0.1 0.1
frozen_integrate -0.1 0.1
frozen_ramp_reset 1.1 1.3
frozen_precharge -0.1 0.1
code $target $target"

while read -r name low high; do
  value=$(awk -v name="$name" '$1 == name && $2 == "=" { value = $3 } END { print value }' "$work/smoke.log")
  if [ -z "$value" ]; then
    fail "$name not printed"
  elif awk -v v="$value" -v lo="$low" -v hi="$high" 'BEGIN { exit !(v + 0 >= lo + 0 && v + 0 <= hi + 0) }'; then
    echo "pass: $name = $value"
  else
    fail "$name = $value, outside $low to $high"
  fi
done <<< "$limits"

if [ "$status" -eq 0 ]; then
  echo "trim logic: all checks passed"
  rm -rf "$work"
else
  echo "trim logic: failed, logs in $work"
fi
exit $status
