#!/usr/bin/env bash
# Lowtide logic bench
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
folder=${SIGNOFF_DIR:-$root/build/logic}
mkdir -p "$folder"

# Run the reset test in Icarus
echo "logic: reset test in Icarus"
iverilog -g2012 -Wall -Wno-timescale -o "$folder/reset.vvp" "$root/tests/rtl/lt_cal_reset_tb.sv" "$root/rtl/lt_cal.sv"
vvp -n "$folder/reset.vvp" | tee "$folder/reset.log"

# Count the checks that saw an unknown or wrong output
summary=$(sed -n 's/^\([0-9]*\) passed, \([0-9]*\) failed$/\1 \2/p' "$folder/reset.log")
if [ -z "$summary" ]; then
  echo "error: the reset test ended without its summary" >&2
  exit 1
fi
set -- $summary
if [ "$1" -eq 0 ]; then
  echo "error: the reset test passed no check" >&2
  exit 1
fi
echo "reset_unknowns = $2"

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
summary=$(tail -n 1 "$folder/lowtide.log" | sed -n 's/^\([0-9]*\) passed, \([0-9]*\) failed$/\1 \2/p')
if [ -z "$summary" ]; then
  echo "error: the model testbench ended without its summary" >&2
  exit 1
fi
set -- $summary
if [ "$1" -eq 0 ]; then
  echo "error: the model testbench passed no check" >&2
  exit 1
fi
echo "failures = $2"
