#!/bin/bash
set -u

root=$(cd "$(dirname "$0")/.." && pwd)

fail() {
  echo "logic: $*" >&2
  exit 1
}

for tool in iverilog vvp; do
  command -v "$tool" > /dev/null || fail "$tool not found"
done

work=${SIGNOFF_DIR:-$root/build}/logic
mkdir -p "$work" || fail "cannot make $work"

# name, figure, sources
benches="logic_bench failures model/gatlog.sv rtl/gatlog_trim.sv benches/logic_bench.sv
logic_reset unknown_outputs rtl/gatlog_trim.sv benches/logic_reset.sv"

while read -r bench figure sources; do
  (cd "$root" && iverilog -g2012 -Wall -s "$bench" -o "$work/$bench.vvp" $sources) || fail "$bench does not compile"
  vvp -n "$work/$bench.vvp" > "$work/$bench.log" 2>&1
  status=$?
  cat "$work/$bench.log"
  [ "$status" -eq 0 ] || fail "$bench exited with $status"
  lines=$(grep -c "^$figure = [0-9][0-9]*\$" "$work/$bench.log")
  [ "$lines" -eq 1 ] || fail "$bench printed $lines lines of $figure"
done <<< "$benches"
