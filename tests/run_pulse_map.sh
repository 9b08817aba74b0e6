#!/bin/sh
# Run the pulse_map bench in Icarus
#
# Usage: tests/run_pulse_map.sh [rtl file], default rtl/pulse_map.sv

set -u
root=$(cd "$(dirname "$0")/.." && pwd)
rtl=${1:-$root/rtl/pulse_map.sv}
work=$(mktemp -d /tmp/pulse_map.XXXXXX)
trap 'rm -rf "$work"' EXIT

echo "compiling $rtl"
if ! iverilog -g2012 -o "$work/sim" "$root/tests/pulse_map_tb.sv" "$rtl"; then
  echo "0 passed, 1 failed"
  exit 1
fi

echo "simulating 512 codes"
vvp -n "$work/sim" | tee "$work/log"

# Fail unless the bench printed a clean summary
summary=$(grep -E '^[0-9]+ passed, [0-9]+ failed$' "$work/log" | tail -n 1)
case $summary in
  "512 passed, 0 failed") exit 0 ;;
  "") echo "0 passed, 1 failed"; exit 1 ;;
  *) exit 1 ;;
esac
