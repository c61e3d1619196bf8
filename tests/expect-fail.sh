#!/usr/bin/env bash
# A damaged input that a check must catch:
#   expect-fail.sh PATTERN -- COMMAND...
# Three outcomes of COMMAND (its output shown):
#   fail  -- it ran to its end and its verdict says no: exit status 1 and a line matching the
#            extended regex PATTERN (the reason of the damage we planted). Prints "CAUGHT <pattern>
#            by: <the matching line>" and exits 0: the damage was caught, by that verdict.
#   error -- it did not complete: a crash (a Python traceback, a signal), a usage or input error
#            (exit status 2 or more), or an exit 1 without the planted reason. Prints "ERROR ..." and
#            exits 1: an error on a damaged copy is a failure of the harness, never a catch.
#   pass  -- exit status 0: the damage was missed. Prints "MISSED ..." and exits 1.
set -u
pat=$1
[ "${2:-}" = "--" ] || { echo "expect-fail.sh: usage: expect-fail.sh PATTERN -- COMMAND..."; exit 2; }
shift 2
out=$("$@" 2>&1); rc=$?
printf '%s\n' "$out"
if [ $rc -eq 0 ]; then
    echo "MISSED: exit status 0 (the check passed the damaged copy)"
    exit 1
fi
if grep -q '^Traceback (most recent call last):' <<<"$out"; then
    echo "ERROR: exit status $rc after a Python traceback (a crash is not a verdict)"
    exit 1
fi
if [ $rc -ne 1 ]; then
    echo "ERROR: exit status $rc (a check's fail verdict exits 1; 2 and above mean it could not run)"
    exit 1
fi
by=$(grep -E -m1 -- "$pat" <<<"$out")
if [ -z "$by" ]; then
    echo "ERROR: exit status 1 but no line matching '$pat' (it failed for another reason than the damage planted)"
    exit 1
fi
echo "CAUGHT $pat by: $by"
exit 0
