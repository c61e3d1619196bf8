#!/usr/bin/env bash
# Every file of a committed folder == the regenerated folder's, byte for byte, and the same names:
#   same_dir.sh COMMITTED_DIR REGENERATED_DIR
# A file in only one of them is named ("ONLY-IN <dir>: <file>") and fails; then tests/same.sh
# compares each pair (its SAME lines, SAME-COMPLETE <n> at the end, a diff's head on the first
# difference). An empty or missing folder is a failure too.
set -u
[ $# -eq 2 ] || { echo "same_dir.sh: give COMMITTED_DIR REGENERATED_DIR"; exit 2; }
a=$1 b=$2
[ -d "$a" ] && [ -d "$b" ] || { echo "same_dir.sh: no folder $a or $b"; exit 2; }
only=$(comm -3 <(ls -A "$a" | sort) <(ls -A "$b" | sort))
if [ -n "$only" ]; then
    comm -23 <(ls -A "$a" | sort) <(ls -A "$b" | sort) | sed "s|^|ONLY-IN $a: |"
    comm -13 <(ls -A "$a" | sort) <(ls -A "$b" | sort) | sed "s|^|ONLY-IN $b: |"
    exit 1
fi
pairs=()
while IFS= read -r f; do pairs+=("$a/$f" "$b/$f"); done < <(ls -A "$a" | sort)
[ ${#pairs[@]} -gt 0 ] || { echo "same_dir.sh: $a is empty"; exit 1; }
exec "$(dirname "$0")/same.sh" "${pairs[@]}"
