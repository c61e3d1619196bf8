#!/usr/bin/env bash
# The Liberty checks of flows/char/checks.mk (kept here: make's $(call) splits on commas).
# Usage: flows/char/checks.sh CHECK BUILD PYTHON PROFILES...
set -u -o pipefail
check=$1 build=$2 py=$3; shift 3
profiles="$*"
corners="tt_025C_1v80 ss_100C_1v60 ff_n40C_1v95"
here=$(dirname "$0")
dmg=$build/reports/char-damaged; mkdir -p "$dmg"
ref=lib/relaxed/wicktap__tt_025C_1v80.lib
committed() { for p in $profiles; do for c in $corners; do echo lib/$p/wicktap__$c.lib; done; done; }
case $check in
  equal)   # committed Liberty == regenerated, byte for byte (tests/same.sh: a difference exits 1, a
           # missing file 2). A hand-edited copy goes through the Liberty's reader instead: the
           # independent bench (flows/bench/checks.mk, fault-char-lib-edited-caught).
    pairs=(); for p in $profiles; do for c in $corners; do pairs+=("lib/$p/wicktap__$c.lib" "$build/char/$p/wicktap__$c.lib"); done; done
    tests/same.sh "${pairs[@]}" ;;
  sta)     # OpenSTA reads every committed file (after the kit's Liberty): no warning, no error
    "$here/sta_read.sh" "$build/char/sta" $(committed) ;;
  sta-broken)  # a syntax error (one closing brace dropped) must be reported
    mkdir -p "$dmg/sta"
    awk 'BEGIN{d=0} /^            }$/ && !d {d=1; next} {print}' $ref > "$dmg/sta/wicktap__tt_025C_1v80.lib"
    ! "$here/sta_read.sh" "$build/char/sta-dmg" "$dmg/sta/wicktap__tt_025C_1v80.lib" ;;
  offgrid) # re-simulated off-grid points vs the committed table's interpolation (<= 10 %)
    for p in $profiles; do for c in $corners; do "$py" "$here/char.py" check "lib/$p/wicktap__$c.lib" "$build/char/$p/char/$c.tsv" || exit 1; done; done ;;
  halved)  # one delay table halved must be caught by the same check: its FAIL verdict (exit 1) with the line
           # of that arc ~50 % off (a missing table or TSV is its ERROR, exit 2: not a catch)
    "$py" "$here/damage.py" $ref "$dmg/halved.lib" wicktap__inv_1 cell_rise &&
    "$here/../../tests/expect-fail.sh" '^CHAR-CHECK BEYOND-10% wicktap__inv_1 A.{1,3}Y cell_rise .* (4[5-9]|5[0-5])\.[0-9] %$' -- \
        "$py" "$here/char.py" check "$dmg/halved.lib" "$build/char/relaxed/char/tt_025C_1v80.tsv" ;;
  missing) # an error is not a catch: inv_1 renamed away in a copy, its simulated arcs have no table: char.py
           # check's ERROR (exit 2), which tests/expect-fail.sh reports as ERROR (exit 1) even with the halved reason
    sed 's/^\( *cell ("wicktap__inv_1\)")/\1_renamed")/' $ref > "$dmg/missing.lib"
    ! cmp -s $ref "$dmg/missing.lib" && {
        "$here/../../tests/expect-fail.sh" '^CHAR-CHECK BEYOND-10% wicktap__inv_1 A.{1,3}Y cell_rise ' -- \
            "$py" "$here/char.py" check "$dmg/missing.lib" "$build/char/relaxed/char/tt_025C_1v80.tsv"
        [ $? -eq 1 ]; } ;;
  *) echo "unknown check $check"; exit 2 ;;
esac
rc=$?
# the check ran to here: its verdict is rc (tests/record.sh wants this line as well)
echo "CHAR-CHECK-COMPLETE $check"
exit $rc
