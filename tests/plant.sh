#!/usr/bin/env bash
# A stale figure planted in a copy of a committed file, by hand as a developer would edit it:
#   plant.sh SRC OUT SED_SCRIPT [LINES]
# OUT = SRC edited by the sed script. The script must change exactly LINES lines (default 1) and
# add or drop none: a script that no longer matches (the file was regenerated, the figure moved)
# must not leave an unchanged copy for a check to "pass", nor a copy damaged elsewhere than the
# record says. Prints "PLANTED SRC:N: <old> -> <new>" per changed line and exits 0; otherwise
# "plant.sh: ERROR ..." and exit 2 (an error of the harness, never a verdict on the copy).
set -u
[ $# -eq 3 ] || [ $# -eq 4 ] || { echo "plant.sh: ERROR: usage: plant.sh SRC OUT SED_SCRIPT [LINES]"; exit 2; }
src=$1 out=$2 script=$3 want=${4:-1}
[ -r "$src" ] || { echo "plant.sh: ERROR: cannot read $src"; exit 2; }
mkdir -p "$(dirname "$out")" || { echo "plant.sh: ERROR: cannot make the folder of $out"; exit 2; }
sed -- "$script" "$src" > "$out" || { echo "plant.sh: ERROR: sed failed on $src"; exit 2; }
a=$(wc -l < "$src") b=$(wc -l < "$out")
[ "$a" -eq "$b" ] || { echo "plant.sh: ERROR: the sed script changed the number of lines of $src ($a -> $b)"; exit 2; }
# the lines that differ (same count, so line N of one stands against line N of the other): N US old US new
changed=$(awk 'NR == FNR { a[FNR] = $0; next } a[FNR] != $0 { printf "%d\037%s\037%s\n", FNR, a[FNR], $0 }' "$src" "$out")
n=0; [ -z "$changed" ] || n=$(wc -l <<<"$changed")
if [ "$n" -eq 0 ]; then
    echo "plant.sh: ERROR: the sed script '$script' changed nothing in $src (the planted figure is not there)"
    exit 2
fi
if [ "$n" -ne "$want" ]; then
    echo "plant.sh: ERROR: the sed script '$script' changed $n lines of $src, not $want:"
    awk -F'\037' '{ print "  " $1 ": " $2 " -> " $3 }' <<<"$changed" | head -20
    exit 2
fi
awk -F'\037' -v src="$src" '{ print "PLANTED " src ":" $1 ": " $2 " -> " $3 }' <<<"$changed"
exit 0
