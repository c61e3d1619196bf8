#!/usr/bin/env bash
# Each bad input must exit non-zero with a one-line "wicktap: error:" naming the
# problem, and must leave no library (or partial folder) behind.
set -u
bin=$1; scratch=$2
rm -rf "$scratch"; mkdir -p "$scratch"
fail=0
expect() {  # expect NAME PATTERN -- command...
    local name=$1 pat=$2; shift 3
    local out rc
    out=$("$@" 2>&1); rc=$?
    if [ $rc -eq 0 ] || ! grep -q "^wicktap: error: .*$pat" <<<"$out" || [ "$(wc -l <<<"$out")" -ne 1 ]; then
        echo "MISSED $name: rc=$rc output: $out"; fail=1
    else
        echo "ok $name: $out"
    fi
}
expect unknown-cell "wicktap__nand9_1" -- "$bin" build --out "$scratch/a" --cells wicktap__nand9_1
expect unknown-profile "bogus" -- "$bin" build --out "$scratch/b" --profile bogus
expect unknown-option "--frobnicate" -- "$bin" build --frobnicate
expect missing-pdk "PDK_ROOT" -- env -u PDK_ROOT "$bin" build --out "$scratch/c"
expect missing-kit "PDK_ROOT=$scratch/nokit has no sky130A" -- env PDK_ROOT="$scratch/nokit" "$bin" build --out "$scratch/d"
expect wrong-kit "nokit" -- env PDK=nokit "$bin" build --out "$scratch/f"
touch "$scratch/file"
expect unwritable-out "cannot create" -- "$bin" build --out "$scratch/file/sub"
expect resize-no-gate "no spare gate matches" -- "$bin" resize-candidates --out "$scratch/e" --cells 'wicktap__tap*'
expect unknown-short-cell "'nand9_1'" -- "$bin" build --out "$scratch/g" --cells nand9_1
for d in a b c d e f g; do
    if [ -e "$scratch/$d" ]; then echo "MISSED $d: output folder left behind"; fail=1; fi
done
# The LibreLane fragment: a subset build has no tap (no fragment: the role is named), a missing Liberty
# folder is named; neither leaves a fragment behind.
"$bin" build --out "$scratch/ties" --cells 'wicktap__tie*' >/dev/null || fail=1
expect fragment-no-tap "no well tap" -- "$bin" librelane --out "$scratch/ties"
expect fragment-no-liberty "$scratch/nolib/relaxed/wicktap__tt_025C_1v80.lib" -- "$bin" librelane --out "$scratch/ties" --liberty "$scratch/nolib"
ls -a "$scratch/ties/relaxed" | grep -q librelane && { echo "MISSED: a fragment left by a failed librelane"; fail=1; }
# A good subset build leaves only complete libraries.
"$bin" build --out "$scratch/ok" --cells 'wicktap__tie*' --profile all >/dev/null || fail=1
[ "$(cat "$scratch/ok/relaxed/cells.txt" | wc -l)" -eq 4 ] || { echo "MISSED subset build"; fail=1; }
ls -a "$scratch/ok" | grep -q partial && { echo "MISSED: partial folder left"; fail=1; }
# A short name (no wicktap__ prefix) selects that one cell in every profile.
"$bin" build --out "$scratch/short" --cells inv_1 --profile all >/dev/null || fail=1
for p in relaxed minimum; do
    [ "$(cat "$scratch/short/$p/cells.txt" 2>/dev/null)" = wicktap__inv_1 ] || { echo "MISSED short name: $p"; fail=1; }
done
echo "CLI-ERRORS-COMPLETE"
exit $fail
