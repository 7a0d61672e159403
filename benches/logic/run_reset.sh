#!/bin/sh
# Reset test of the search RTL in Icarus
set -eu
work=${SIGNOFF_DIR:?SIGNOFF_DIR is not set}

iverilog -g2012 -Wall -Wno-timescale -o "$work/reset_tb.vvp" benches/logic/reset_tb.sv rtl/cal_search.sv
vvp -n "$work/reset_tb.vvp" > "$work/reset_tb.log" || { cat "$work/reset_tb.log"; exit 1; }
cat "$work/reset_tb.log"
grep -q '^unknowns = [0-9][0-9]*$' "$work/reset_tb.log"
