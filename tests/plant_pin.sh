#!/usr/bin/env bash
# A LEF pin deleted, added or written twice in a copy of a LEF, as a developer would edit it:
#   plant_pin.sh SRC OUT MACRO PIN           OUT = SRC without MACRO's `PIN PIN ... END PIN` block
#   plant_pin.sh SRC OUT MACRO PIN NEW       OUT = SRC with a copy of that block renamed NEW (its
#                                            PIN and END lines) right after it; NEW = PIN writes
#                                            the same PIN twice
# The block must be in MACRO exactly once, and NEW (other than PIN) not at all: an edit that no
# longer lands (the pin renamed, the LEF regenerated otherwise) must not leave an unchanged copy
# for a check to "pass", nor a copy edited elsewhere than the record says. Prints "PLANTED ..."
# and exits 0; otherwise "plant_pin.sh: ERROR ..." and exit 2 (an error of the harness, never a
# verdict on the copy).
set -u
[ $# -eq 4 ] || [ $# -eq 5 ] || { echo "plant_pin.sh: ERROR: usage: plant_pin.sh SRC OUT MACRO PIN [NEW]"; exit 2; }
src=$1 out=$2 macro=$3 pin=$4 new=${5:-}
[ -r "$src" ] || { echo "plant_pin.sh: ERROR: cannot read $src"; exit 2; }
mkdir -p "$(dirname "$out")" || { echo "plant_pin.sh: ERROR: cannot make the folder of $out"; exit 2; }
# how many `PIN NAME` lines MACRO holds in FILE
pins_in() {
    awk -v mac="$macro" -v name="$2" '
        $1 == "MACRO" && $2 == mac && NF == 2 { inmac = 1; next }
        inmac && $1 == "END" && $2 == mac && NF == 2 { inmac = 0 }
        inmac && $1 == "PIN" && $2 == name && NF == 2 { n++ }
        END { print n + 0 }' "$1"
}
[ "$(pins_in "$src" "$pin")" -eq 1 ] || { echo "plant_pin.sh: ERROR: MACRO $macro of $src has $(pins_in "$src" "$pin") PIN $pin blocks, not 1"; exit 2; }
if [ -n "$new" ] && [ "$new" != "$pin" ] && [ "$(pins_in "$src" "$new")" -ne 0 ]; then
    echo "plant_pin.sh: ERROR: MACRO $macro of $src already has a PIN $new"; exit 2
fi
# the block: from `PIN pin` to its `END pin`, inside MACRO; held and then dropped, or written
# again renamed after it
awk -v mac="$macro" -v pin="$pin" -v new="$new" '
    $1 == "MACRO" && $2 == mac && NF == 2 { inmac = 1 }
    inmac && $1 == "END" && $2 == mac && NF == 2 { inmac = 0 }
    inmac && $1 == "PIN" && $2 == pin && NF == 2 { inpin = 1; n = 0 }
    inpin { blk[++n] = $0
            if ($1 == "END" && $2 == pin && NF == 2) {
                inpin = 0
                if (new == "") next
                for (i = 1; i <= n; i++) print blk[i]
                for (i = 1; i <= n; i++) {
                    l = blk[i]
                    if (i == 1) sub("PIN " pin "$", "PIN " new, l)
                    if (i == n) sub("END " pin "$", "END " new, l)
                    print l
                }
            }
            next }
    { print }' "$src" > "$out" || { echo "plant_pin.sh: ERROR: awk failed on $src"; exit 2; }
a=$(wc -l < "$src") b=$(wc -l < "$out")
if [ -z "$new" ]; then
    [ "$(pins_in "$out" "$pin")" -eq 0 ] && [ "$b" -lt "$a" ] || { echo "plant_pin.sh: ERROR: PIN $pin of MACRO $macro not deleted in $out"; exit 2; }
    echo "PLANTED $src: MACRO $macro: PIN $pin deleted ($((a - b)) lines, PIN $pin .. END $pin)"
else
    want=1; [ "$new" = "$pin" ] && want=2
    [ "$(pins_in "$out" "$new")" -eq "$want" ] && [ "$(pins_in "$out" "$pin")" -ge 1 ] && [ "$b" -gt "$a" ] \
        || { echo "plant_pin.sh: ERROR: PIN $new not added to MACRO $macro in $out"; exit 2; }
    echo "PLANTED $src: MACRO $macro: PIN $new added ($((b - a)) lines, a copy of PIN $pin's block$([ "$new" = "$pin" ] || echo " renamed"))"
fi
exit 0
