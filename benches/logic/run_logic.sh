#!/bin/sh
# Search bench: the model's gain table and the row table's strobe timing around the RTL in Icarus.
# An argument names a gain table to read in place of the model's.
set -eu
work=${SIGNOFF_DIR:?SIGNOFF_DIR is not set}
table=${1:-$work/search_table.txt}

if [ $# -eq 0 ]; then
    python3 -m model.search_table "$table"
fi
python3 benches/logic/search_inputs.py "$table" "$work"

iverilog -g2012 -Wall -Wno-timescale -I "$work" -o "$work/search_tb.vvp" benches/logic/search_tb.sv rtl/cal_search.sv
vvp -n "$work/search_tb.vvp" > "$work/search_tb.log" || { cat "$work/search_tb.log"; exit 1; }
cat "$work/search_tb.log"
grep -q '^failures = [0-9][0-9]*$' "$work/search_tb.log"
