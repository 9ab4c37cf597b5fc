#!/bin/sh
# Icarus reset test of rtl/; prints reset_unknown = N, exits non-zero if it could not run
set -u
out=${1:-build/logic}
mkdir -p "$out" || exit 1
rm -f "$out/reset_tb.vvp" "$out/reset_test.out"

iverilog -g2012 -o "$out/reset_tb.vvp" -s reset_tb rtl/*.sv tests/logic/clock_model.sv \
  tests/logic/reset_tb.sv || { echo "reset test: iverilog failed" >&2; exit 1; }
vvp -n "$out/reset_tb.vvp" > "$out/reset_test.out" 2>&1
rc=$?
cat "$out/reset_test.out"
[ $rc -eq 0 ] || { echo "reset test: vvp exited with $rc" >&2; exit 1; }

# Exactly one result line, or the run did not finish
count=$(grep -c '^reset_unknown = [0-9][0-9]*$' "$out/reset_test.out")
[ "$count" = 1 ] || { echo "reset test: no result line" >&2; exit 1; }
