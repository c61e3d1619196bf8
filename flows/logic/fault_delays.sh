#!/usr/bin/env bash
# Damaged delay views that the checks must catch.
# usage: fault_delays.sh table|verilog BUILD LOGIC_DIR TSV
#   table:   one committed delay halved (minimum nand2_1 A->Y fall) -> `logic.py compare` against the
#            last re-measurement (LOGIC_DIR/delays-minimum/measured.tsv) must FAIL
#   verilog: the clean build/relaxed/wicktap.v passes `logic.py specify`; a copy with inv_1's A->Y rise
#            set to 0.0100 ns must FAIL it
set -u
what=$1; build=$2; dir=$3; tsv=$4
py=${PYTHON_EXE:-python3}; here=$(dirname "$0")
mkdir -p "$dir"
case $what in
table)
    awk -F'\t' 'BEGIN{OFS="\t"} $1=="minimum" && $2=="wicktap__nand2_1" && $3=="A" {$5=$5/2} {print}' "$tsv" > "$dir/halved.tsv"
    cmp -s "$tsv" "$dir/halved.tsv" && { echo "NOT-APPLIED: nothing halved"; exit 1; }
    diff "$tsv" "$dir/halved.tsv"
    [ -s "$dir/delays-minimum/measured.tsv" ] || { echo "no re-measurement (run logic-delays-minimum first)"; exit 1; }
    "$py" "$here/logic.py" compare "$dir/delays-minimum/measured.tsv" "$dir/halved.tsv" minimum --expect-fail | tail -4
    ;;
verilog)
    "$py" "$here/logic.py" specify "$build/relaxed" relaxed "$tsv" | tail -2 | grep -q "^LOGIC-COMPLETE" || exit 1
    "$py" "$here/logic.py" specify "$build/relaxed" relaxed "$tsv" > /dev/null || { echo "NO-BASELINE: clean Verilog fails"; exit 1; }
    sed -E '/module wicktap__inv_1 /,/endmodule/ s/\(A => Y\) = \(([0-9.]+):\1:\1,/(A => Y) = (0.0100:0.0100:0.0100,/' \
        "$build/relaxed/wicktap.v" > "$dir/specify-damaged.v"
    cmp -s "$build/relaxed/wicktap.v" "$dir/specify-damaged.v" && { echo "NOT-APPLIED: nothing edited"; exit 1; }
    "$py" "$here/logic.py" specify "$build/relaxed" relaxed "$tsv" --vfile "$dir/specify-damaged.v" --expect-fail | tail -4
    ;;
*) echo "unknown $what"; exit 1 ;;
esac
