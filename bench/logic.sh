#!/usr/bin/env bash
# Lowtide logic bench
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
folder=${SIGNOFF_DIR:-$root/build/logic}
mkdir -p "$folder"

# Read a testbench's closing line and print its failed count
# A log without that line, or one that passed no check, stops the bench.
failed_checks() {
  local summary
  summary=$(tail -n 1 "$1" | sed -n 's/^\([0-9]*\) passed, \([0-9]*\) failed$/\1 \2/p')
  if [ -z "$summary" ]; then
    echo "error: $2 ended without its summary" >&2
    return 1
  fi
  set -- $summary "$2"
  if [ "$1" -eq 0 ]; then
    echo "error: $3 passed no check" >&2
    return 1
  fi
  echo "$2"
}

# Run the reset test in Icarus
echo "logic: reset test in Icarus"
iverilog -g2012 -Wall -Wno-timescale -o "$folder/reset.vvp" "$root/tests/rtl/lt_cal_reset_tb.sv" "$root/rtl/lt_cal.sv"
vvp -n "$folder/reset.vvp" | tee "$folder/reset.log"

# Count the checks that saw an unknown or wrong output
unknowns=$(failed_checks "$folder/reset.log" "the reset test")
echo "reset_unknowns = $unknowns"

# Lint the model
echo "logic: Verilator lint of the model"
if ! verilator --lint-only -Wall --timing --top-module lowtide "$root/model/lowtide.sv" "$root/rtl/lt_cal.sv" \
  > "$folder/lint.log" 2>&1; then
  cat "$folder/lint.log"
  echo "error: Verilator lint of the model failed" >&2
  exit 1
fi

# Run the model testbench in Icarus
echo "logic: model testbench in Icarus"
if ! iverilog -g2012 -Wall -Wno-timescale -o "$folder/lowtide.vvp" "$root/tests/rtl/lowtide_tb.sv" \
  "$root/model/lowtide.sv" "$root/rtl/lt_cal.sv"; then
  echo "error: the model testbench did not compile" >&2
  exit 1
fi
if ! vvp -n "$folder/lowtide.vvp" 2>&1 | tee "$folder/lowtide.log"; then
  echo "error: the model testbench crashed" >&2
  exit 1
fi

# Count its failed checks from the closing line
failures=$(failed_checks "$folder/lowtide.log" "the model testbench")
echo "failures = $failures"
