#!/usr/bin/env bash
# One damaged layout copy of a logic cell that the checks must catch.
# usage: fault.sh KIND PROFILE CELL BUILD WORK  (KIND: swap_a1_b1 | cut_series | only_contact)
#   1. the clean cell passes LVS (flows/lvs/lvs.py vs the hand CDL in tests/cases);
#   2. logic.py damage writes the damaged GDS copy;
#   3. LVS of the damaged copy must FAIL (the tool ran: CHECK-COMPLETE printed);
#   4. swap_a1_b1, cut_series: the functional test (ngspice at tt and ss vs Icarus) must FAIL too.
# Prints FAULT-LOGIC <kind> <cell> <profile> lvs=CAUGHT|MISSED func=CAUGHT|MISSED|n/a; exit 0 only if all caught.
set -u
kind=$1; prof=$2; cell=$3; build=$4; work=$5/$prof-$kind-$cell
py=${PYTHON_EXE:-python3}; here=$(dirname "$0"); root=$here/../..
rm -rf "$work"; mkdir -p "$work"
cdl=$root/tests/cases/$cell.cdl
"$py" "$root/flows/lvs/lvs.py" "$build/$prof/$cell.gds" "$cell" "$cdl" "$work/lvs-clean" "$work/rec" "$prof" > "$work/lvs-clean.log" 2>&1
if ! grep -qE "^LVS netgen $cell errors=0 PASS" "$work/lvs-clean.log"; then
    cat "$work/lvs-clean.log"; echo "FAULT-LOGIC $kind $cell $prof NO-BASELINE (clean LVS does not pass)"; exit 1
fi
"$py" "$here/logic.py" damage "$kind" "$build/$prof/$cell.gds" "$work/damaged.gds" "$cell" || { echo "FAULT-LOGIC $kind $cell $prof NOT-APPLIED"; exit 1; }
"$py" "$root/flows/lvs/lvs.py" "$work/damaged.gds" "$cell" "$cdl" "$work/lvs-damaged" "$work/rec" "$prof" > "$work/lvs-damaged.log" 2>&1
tail -4 "$work/lvs-damaged.log"
lvs=MISSED
grep -q "^CHECK-COMPLETE lvs/" "$work/lvs-damaged.log" && grep -qE "^LVS netgen $cell errors=[1-9][0-9]* FAIL" "$work/lvs-damaged.log" && lvs=CAUGHT
func=n/a
if [ "$kind" != only_contact ]; then
    "$py" "$here/logic.py" func "$build/$prof" "$work/func" "$prof" --gds "$work/damaged.gds" --cells "$cell" --expect-fail > "$work/func.log" 2>&1
    grep -E "ERROR|LOGIC-FUNC|EXPECT-FAIL" "$work/func.log"
    func=MISSED; grep -qx "EXPECT-FAIL CAUGHT" "$work/func.log" && func=CAUGHT
fi
echo "FAULT-LOGIC $kind $cell $prof lvs=$lvs func=$func"
[ "$lvs" = CAUGHT ] && [ "$func" != MISSED ]
