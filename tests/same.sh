#!/usr/bin/env bash
# Committed file == regenerated file, byte for byte, for each pair given:
#   same.sh COMMITTED REGENERATED [COMMITTED REGENERATED ...]
# Prints "SAME a b" per pair and SAME-COMPLETE <pairs> at the end; on the first difference
# prints the diff's head and exits 1 (fail); a file that cannot be read exits 2 (error), as does
# no pair at all.
set -u
[ $# -gt 0 ] && [ $(($# % 2)) -eq 0 ] || { echo "same.sh: give COMMITTED REGENERATED pairs"; exit 2; }
n=0
while [ $# -gt 0 ]; do
    a=$1 b=$2; shift 2
    cmp "$a" "$b"; rc=$?
    if [ $rc -eq 1 ]; then
        # a verdict: both files read, and they differ
        diff "$a" "$b" | head -20
        exit 1
    elif [ $rc -ne 0 ]; then
        # an error: a file missing or unreadable is no verdict on its content
        echo "same.sh: ERROR: cannot compare $a with $b (cmp exit status $rc)"
        exit 2
    fi
    echo "SAME $a $b"
    n=$((n + 1))
done
echo "SAME-COMPLETE $n"
