#!/bin/bash
# sinc3 decimator testbench in Icarus
set -uo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/decimator_tb}
sources=("$root/rtl/sinc3_dec_tb.sv" "$root/rtl/sinc3_dec.sv" "$root/model/fortrim_dsm_model.sv")

fail() { echo "decimator_tb: $*" >&2; exit 1; }

# check the tools and sources
for tool in iverilog vvp; do
  command -v "$tool" > /dev/null || fail "$tool not found"
done
for source in "${sources[@]}"; do
  test -f "$source" || fail "missing $source"
done
mkdir -p "$work" || fail "cannot make $work"

# compile
echo "decimator_tb: compiling in $work"
iverilog -g2012 -o "$work/sinc3_dec_tb.vvp" -s sinc3_dec_tb "${sources[@]}" \
  > "$work/iverilog.log" 2>&1 || { cat "$work/iverilog.log" >&2; fail "iverilog failed"; }

# simulate
echo "decimator_tb: simulating"
vvp -n "$work/sinc3_dec_tb.vvp" 2>&1 | tee "$work/vvp.log"
status=${PIPESTATUS[0]}
[[ $status -eq 0 ]] || fail "vvp exited with $status"

# check that the run reached its figures
grep -q '\$finish called' "$work/vvp.log" || fail "the simulation did not reach its end"
for figure in failures unknown_outputs; do
  grep -qE "^$figure = [0-9]+$" "$work/vvp.log" || fail "no $figure line in $work/vvp.log"
done
