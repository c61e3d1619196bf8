#!/usr/bin/env bash
# The tally must not lie: tests/record.sh and tests/summary.py on made-up report folders.
#   tally_selftest.sh PYTHON WORK
# A complete set of passing results must pass; each damaged copy must fail:
#   a recorded check removed (its recipe deleted), a check that printed nothing, a check that
#   exited non-zero, a result not in the expected set, an empty results folder, a Rust test
#   missing or ignored, no sign-off line, a sub-make that exited non-zero, a damaged copy that
#   passed without the verdict line that caught it.
# Prints TALLY-SELFTEST-COMPLETE; exit 1 naming any case that came out wrong.
set -u
py=$1 work=$2
here=$(cd "$(dirname "$0")" && pwd)
rm -rf "$work"; mkdir -p "$work"
fail=0

# a report folder where everything expected passed
good() {
    local rep=$1
    mkdir -p "$rep/checks"
    "$py" - "$rep" "$here/expected-checks.txt" <<'PY'
import sys
from pathlib import Path
rep, exp = Path(sys.argv[1]), Path(sys.argv[2])
for line in exp.read_text().splitlines():
    line = line.split("#", 1)[0].strip()
    if line:
        for n in ([line.replace("{profile}", p) for p in ("relaxed", "minimum")] if "{profile}" in line else [line]):
            (rep / "checks" / f"{n}.result").write_text("PASS\n")
            if n.startswith("fault-"):
                # a damaged copy's log: the verdict line that caught it (tests/expect-fail.sh)
                (rep / f"{n}.log").write_text(f"CAUGHT planted by: {n}: FAIL for the planted reason\n")
PY
    # cargo's log for every expected Rust test, under one binary header per name's binary
    awk -F'::' '!/^#/ && NF { b=$1; t=substr($0, length(b) + 3);
        if (b != last) { print "     Running unittests src/lib.rs (target/release/deps/" b "-0123abcd)"; last=b }
        print "test " t " ... ok" }' "$here/expected-unit-tests.txt" > "$rep/unit-tests.log"
    printf '# wicktap sign-off\n\n3 passed, 0 failed\n' > "$rep/signoff.md"
    echo 0 > "$rep/checks.rc"; echo 0 > "$rep/signoff.rc"
}
# expect NAME WANT(pass|fail) REPORTS
expect() {
    local name=$1 want=$2 rep=$3 got=fail
    "$py" "$here/summary.py" "$rep" relaxed minimum --unmet "$work/unmet.md" > "$rep.out" 2>&1 && got=pass
    local last; last=$(tail -1 "$rep.out")
    if [ "$got" = "$want" ] && [[ $last =~ ^total:\ [0-9]+\ passed,\ [0-9]+\ failed$ ]]; then
        echo "ok $name: $want ($last)"
    else
        echo "WRONG $name: wanted $want, got $got ($last)"; fail=1
    fi
}

printf '# figures not yet met\n\nunmet: 0 figures\n' > "$work/unmet.md"
good "$work/all"; expect all-passing pass "$work/all"

good "$work/deleted"; rm "$work/deleted/checks/decap-charge-leakage-minimum.result"
expect recipe-deleted fail "$work/deleted"

good "$work/empty"; rm -f "$work/empty/checks/"*.result
expect no-results fail "$work/empty"

good "$work/extra"; echo PASS > "$work/extra/checks/not-a-listed-check.result"
expect unexpected-result fail "$work/extra"

good "$work/unit-missing"; sed -i '0,/^test /{/^test /d}' "$work/unit-missing/unit-tests.log"
expect rust-test-missing fail "$work/unit-missing"

good "$work/unit-ignored"; sed -i '0,/ \.\.\. ok$/s/ \.\.\. ok$/ ... ignored/' "$work/unit-ignored/unit-tests.log"
expect rust-test-ignored fail "$work/unit-ignored"

good "$work/no-signoff"; : > "$work/no-signoff/signoff.md"
expect signoff-silent fail "$work/no-signoff"

good "$work/make-broke"; echo 2 > "$work/make-broke/checks.rc"
expect sub-make-failed fail "$work/make-broke"

good "$work/no-verdict"; echo "CAUGHT planted" > "$work/no-verdict/fault-lef-edited-caught.log"
expect caught-without-verdict fail "$work/no-verdict"

# record.sh: a check that printed nothing, or exited non-zero, is a FAIL result
rec=$work/rec; mkdir -p "$rec"
for c in "silent:true" "exit1:echo MARK-DONE; false" "good:echo MARK-DONE"; do
    n=${c%%:*} cmd=${c#*:}
    WICKTAP_RUNNING=$rec/running "$here/record.sh" start "$n" "$rec/checks" >/dev/null
    ( bash -c "$cmd" ) > "$rec/$n.log" 2>&1
    WICKTAP_RUNNING=$rec/running "$here/record.sh" end "$n" $? "^MARK-DONE$" "$rec/checks" "$rec/$n.log" >/dev/null
done
for want in silent:FAIL exit1:FAIL good:PASS; do
    n=${want%%:*} v=${want#*:}
    got=$(cut -d' ' -f1 "$rec/checks/$n.result")
    if [ "$got" = "$v" ]; then echo "ok record-$n: $v"; else echo "WRONG record-$n: wanted $v, got $got"; fail=1; fi
done
[ -z "$(ls "$rec/running")" ] || { echo "WRONG: record.sh left running steps behind"; fail=1; }

echo "TALLY-SELFTEST-COMPLETE"
exit $fail
