#!/usr/bin/env bash
# One damaged layout copy of a logic cell that the checks must catch.
# usage: fault.sh KIND PROFILE CELL BUILD WORK  (KIND: swap_a1_b1 | cut_series | only_contact)
#   1. the clean cell passes LVS (flows/lvs/lvs.py vs the hand CDL in tests/cases);
#   2. logic.py damage writes the damaged GDS copy;
#   3. LVS of the damaged copy must FAIL by netgen's own verdict (LVS_REASON): the netlists do not
#      match (cut_series, only_contact), the pins do not (swap_a1_b1);
#   4. swap_a1_b1, cut_series: the functional test (ngspice at tt and ss vs Icarus) must FAIL too, by
#      a settled Y of the damaged cell that is not the Verilog's value (FUNC_REASON).
# Steps 3 and 4 go through tests/expect-fail.sh: caught only by the check's FAIL verdict (exit 1) with
# that reason; an ERROR (no netlist, a tool died, no verdict) is never a catch.
# Prints FAULT-LOGIC <kind> <cell> <profile> lvs=CAUGHT|MISSED|ERROR func=CAUGHT|MISSED|ERROR|n/a;
# exit 0 only if every step caught the damage, 2 if the case itself could not be set up.
set -u
kind=$1; prof=$2; cell=$3; build=$4; work=$5/$prof-$kind-$cell
py=${PYTHON_EXE:-python3}; here=$(dirname "$0"); root=$here/../..
ef=$root/tests/expect-fail.sh
# netgen's verdict that names the damage: pins swapped -> the pins do not match (the topology does);
# a node cut or left open -> the netlists do not match
case $kind in
    swap_a1_b1) LVS_REASON='^  Final result: Top level cell failed pin matching\.$' ;;
    *)          LVS_REASON='^  Netlists do not match\.$' ;;
esac
FUNC_REASON="^  FAIL: $cell (tt|ss): in=[01]+ Y=-?[0-9.]+V Verilog=[01]"
rm -rf "$work"; mkdir -p "$work"
cdl=$root/tests/cases/$cell.cdl
"$py" "$root/flows/lvs/lvs.py" "$build/$prof/$cell.gds" "$cell" "$cdl" "$work/lvs-clean" "$work/rec" "$prof" > "$work/lvs-clean.log" 2>&1
if ! grep -qE "^LVS netgen $cell errors=0 PASS" "$work/lvs-clean.log"; then
    cat "$work/lvs-clean.log"; echo "FAULT-LOGIC $kind $cell $prof ERROR: no baseline (the clean cell does not pass LVS)"; exit 2
fi
# the damaged GDS in a folder of its own with the cell's views beside it, as the LVS reads a cell
# (its port order from the CDL view, the views' port lists held against the reference)
damaged=$work/damaged/$cell.gds
mkdir -p "$work/damaged" && cp "$build/$prof/$cell".{cdl,lef,v} "$work/damaged/" || { echo "FAULT-LOGIC $kind $cell $prof ERROR: the views of $cell not copied"; exit 2; }
"$py" "$here/logic.py" damage "$kind" "$build/$prof/$cell.gds" "$damaged" "$cell" || { echo "FAULT-LOGIC $kind $cell $prof ERROR: damage not applied"; exit 2; }
# the outcome tests/expect-fail.sh printed last: CAUGHT, MISSED or ERROR
outcome() { tail -1 "$1" | grep -oE '^(CAUGHT|MISSED|ERROR)' || echo ERROR; }
"$ef" "$LVS_REASON" -- "$py" "$root/flows/lvs/lvs.py" "$damaged" "$cell" "$cdl" "$work/lvs-damaged" "$work/rec" "$prof" > "$work/lvs-damaged.log" 2>&1
grep -E "^LVS |^(CAUGHT|MISSED|ERROR)" "$work/lvs-damaged.log"
lvs=$(outcome "$work/lvs-damaged.log")
func=n/a
if [ "$kind" != only_contact ]; then
    "$ef" "$FUNC_REASON" -- "$py" "$here/logic.py" func "$build/$prof" "$work/func" "$prof" --gds "$damaged" --cells "$cell" > "$work/func.log" 2>&1
    grep -E "^  (FAIL|ERROR): |^LOGIC-FUNC |^(CAUGHT|MISSED|ERROR)" "$work/func.log"
    func=$(outcome "$work/func.log")
fi
echo "FAULT-LOGIC $kind $cell $prof lvs=$lvs func=$func"
[ "$lvs" = CAUGHT ] && { [ "$func" = CAUGHT ] || [ "$func" = n/a ]; }
