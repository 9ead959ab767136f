#!/bin/bash
set -u

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/logic}
mkdir -p "$work"

fail() {
  echo "logic_run: $1" >&2
  exit 1
}

# COMPILE
iverilog -g2012 -o "$work/logic_bench.vvp" "$root/rtl/sar_logic.sv" \
  "$root/model/becsar_model.sv" "$root/model/bench_clock.sv" "$root/benches/logic_bench.sv" \
  || fail "logic_bench does not compile"
iverilog -g2012 -o "$work/logic_reset.vvp" "$root/rtl/sar_logic.sv" "$root/model/bench_clock.sv" \
  "$root/benches/logic_reset.sv" || fail "logic_reset does not compile"

# RUN
vvp -n "$work/logic_bench.vvp" "+params=$root/model/ideal.params" +noise_off \
  > "$work/logic_bench.log" 2>&1 || { cat "$work/logic_bench.log"; fail "logic_bench stopped"; }
vvp -n "$work/logic_reset.vvp" > "$work/logic_reset.log" 2>&1 \
  || { cat "$work/logic_reset.log"; fail "logic_reset stopped"; }

# FIGURES
# Each figure must be printed exactly once, after a nonzero count of checks.
figure() {
  local values
  values=$(grep -E "^$1 = [0-9]+$" "$2" | sed 's/.* = //')
  [ "$(echo "$values" | grep -c .)" -eq 1 ] || fail "no single $1 in $2"
  echo "$values"
}

bench_checks=$(figure checks "$work/logic_bench.log") || exit 1
failures=$(figure failures "$work/logic_bench.log") || exit 1
reset_checks=$(figure checks "$work/logic_reset.log") || exit 1
unknown_outputs=$(figure unknown_outputs "$work/logic_reset.log") || exit 1
[ "$bench_checks" -gt 0 ] && [ "$reset_checks" -gt 0 ] || fail "a bench made no check"

grep -hE '^(mismatch|[0-9]+ unknown)' "$work/logic_bench.log" "$work/logic_reset.log"
echo "bench_checks = $bench_checks"
echo "reset_checks = $reset_checks"
echo "failures = $failures"
echo "unknown_outputs = $unknown_outputs"
