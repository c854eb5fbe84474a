#!/usr/bin/env bash
set -uo pipefail

out=${SIGNOFF_DIR:-build/logic}
rtl=rtl/atril_treg.sv

fail() {
  echo "logic: $*" >&2
  exit 1
}

for tool in iverilog vvp timeout; do
  command -v "$tool" >/dev/null || fail "$tool not found"
done
for file in "$rtl" verif/atril_treg_tb.sv verif/atril_treg_reset_tb.sv; do
  [ -f "$file" ] || fail "$file not found"
done
mkdir -p "$out" || fail "cannot create $out"

# COMPILE AND RUN
run_bench() {
  local bench=$1 known=$2 stray
  rm -f "$out/$bench.vvp" "$out/$bench.log"
  iverilog -g2012 -o "$out/$bench.vvp" "verif/$bench.sv" "$rtl" || fail "$bench does not compile"
  timeout 600 vvp -n "$out/$bench.vvp" >"$out/$bench.log" 2>&1
  local status=$?
  cat "$out/$bench.log"
  [ "$status" -eq 0 ] || fail "$bench ended with status $status"
  stray=$(grep -Ev "^($known|[^ ]+: \\\$finish called at [0-9]+ \(1ps\))$" "$out/$bench.log")
  [ -z "$stray" ] || fail "$bench printed a line that is not understood: $(head -1 <<<"$stray")"
}

# Take the figure from the one line that names it, and refuse a log where that line is
# missing, repeated or not a plain count.
read_figure() {
  local log=$1 name=$2 lines
  lines=$(grep -c "^$name\b" "$log")
  [ "$lines" -eq 1 ] || fail "$log has $lines lines for $name, expected one"
  grep -E "^$name = [0-9]+$" "$log" | sed -E "s/^$name = //" | grep . || fail "$log has a garbled $name line"
}

run_bench atril_treg_tb 'FAIL .*|[0-9]+ checks|failures = [0-9]+'
run_bench atril_treg_reset_tb 'UNKNOWN .*|note: .*|reset_unknowns = [0-9]+'

# FIGURES
failures=$(read_figure "$out/atril_treg_tb.log" failures) || exit 1
unknowns=$(read_figure "$out/atril_treg_reset_tb.log" reset_unknowns) || exit 1

echo "failures = $failures"
echo "reset_unknowns = $unknowns"
