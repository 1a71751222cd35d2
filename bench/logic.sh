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
