#!/usr/bin/env bash
# Final tally of `make test`: our view/unit checks (checks.txt) plus the
# sign-off (signoff.md's last line). Exit non-zero on any failure or if
# the sign-off left no result.
rep=$1
p=$(grep -c '^PASS ' "$rep/checks.txt" 2>/dev/null); f=$(grep -c '^FAIL ' "$rep/checks.txt" 2>/dev/null)
p=${p:-0}; f=${f:-0}
last=$(tail -1 "$rep/signoff.md" 2>/dev/null)
if [[ $last =~ ^([0-9]+)\ passed,\ ([0-9]+)\ failed$ ]]; then
    sp=${BASH_REMATCH[1]}; sf=${BASH_REMATCH[2]}
else
    echo "sign-off produced no result line"; sp=0; sf=1
fi
rc=$(cat "$rep/signoff.rc" 2>/dev/null || echo 1)
[ "$rc" = 0 ] || [ "$sf" -gt 0 ] || sf=$((sf + 1))
echo
echo "== wicktap make test =="
grep -E '^(PASS|FAIL) ' "$rep/checks.txt" 2>/dev/null | sed 's/^/  /'
echo "  sign-off: $sp passed, $sf failed (build/reports/signoff.md)"
echo "total: $((p + sp)) passed, $((f + sf)) failed"
[ $((f + sf)) -eq 0 ] && [ $((p + sp)) -gt 0 ]
