#!/usr/bin/env bash
# Damaged delay views that the checks must catch.
# usage: fault_delays.sh table|verilog BUILD LOGIC_DIR TSV
#   table:   one committed delay halved (minimum nand2_1 A->Y fall) -> `logic.py compare` against the
#            last re-measurement (LOGIC_DIR/delays-minimum/measured.tsv) must FAIL on that arc, its fall
#            ~50 % off the measured one
#   verilog: the clean build/relaxed/wicktap.v passes `logic.py specify`; a copy with inv_1's A->Y rise
#            set to 0.0100 ns must FAIL it on inv_1's specify line
# Both through tests/expect-fail.sh: caught only by the check's FAIL verdict (exit 1) with that reason
# (a missing file or a crash is its ERROR, exit 2: not a catch). Exit 2 if the case could not be set up.
set -u
what=$1; build=$2; dir=$3; tsv=$4
py=${PYTHON_EXE:-python3}; here=$(dirname "$0"); ef=$here/../../tests/expect-fail.sh
mkdir -p "$dir"
case $what in
table)
    awk -F'\t' 'BEGIN{OFS="\t"} $1=="minimum" && $2=="wicktap__nand2_1" && $3=="A" {$5=$5/2} {print}' "$tsv" > "$dir/halved.tsv"
    cmp -s "$tsv" "$dir/halved.tsv" && { echo "ERROR: NOT-APPLIED: nothing halved"; exit 2; }
    diff "$tsv" "$dir/halved.tsv"
    [ -s "$dir/delays-minimum/measured.tsv" ] || { echo "ERROR: no re-measurement (run logic-delays-minimum first)"; exit 2; }
    "$ef" '^\| wicktap__nand2_1 \| A->Y \| .* \| [0-9.]+ / (4[5-9]|5[0-5])\.[0-9] \| FAIL \|$' -- \
        "$py" "$here/logic.py" compare "$dir/delays-minimum/measured.tsv" "$dir/halved.tsv" minimum
    ;;
verilog)
    "$py" "$here/logic.py" specify "$build/relaxed" relaxed "$tsv" > "$dir/specify-clean.log" 2>&1 ||
        { cat "$dir/specify-clean.log"; echo "ERROR: NO-BASELINE: the clean Verilog does not pass"; exit 2; }
    sed -E '/module wicktap__inv_1 /,/endmodule/ s/\(A => Y\) = \(([0-9.]+):\1:\1,/(A => Y) = (0.0100:0.0100:0.0100,/' \
        "$build/relaxed/wicktap.v" > "$dir/specify-damaged.v"
    cmp -s "$build/relaxed/wicktap.v" "$dir/specify-damaged.v" && { echo "ERROR: NOT-APPLIED: nothing edited"; exit 2; }
    "$ef" "^  FAIL: wicktap__inv_1: Verilog specify \[\('A', '0\.0100', '[0-9.]+'\)\] != table" -- \
        "$py" "$here/logic.py" specify "$build/relaxed" relaxed "$tsv" --vfile "$dir/specify-damaged.v"
    ;;
*) echo "unknown $what"; exit 2 ;;
esac
