#!/usr/bin/env python3
"""The one tally of `make test`.

Usage: $PYTHON_EXE tests/summary.py REPORTS PROFILE... [--unmet FILE]
                                                           the tally (exit 1 on any failure)
       $PYTHON_EXE tests/summary.py unit-names LOG         the Rust test names in a
                                                           `cargo test -- --list` log

Three kinds of check, each held against an expected set, so that a check that did not run
is a failure, never a silence:
  * the recorded checks (tests/record.sh -> REPORTS/checks/NAME.result) against
    tests/expected-checks.txt, where `{profile}` stands for each profile of the run;
  * every Rust test, by name, from REPORTS/unit-tests.log against tests/expected-unit-tests.txt
    (an ignored test is a failure: nothing is skipped);
  * the sign-off (flows/summary.py, which holds its own expected set per cell and layout):
    the last line of REPORTS/signoff.md.
A sub-make that exited non-zero (REPORTS/*.rc) is one failure more. Then the list of
figures not yet met (reports/unmet.md, checked against its sources by the `unmet` check),
and the closing line `total: N passed, M failed`.
"""
from __future__ import annotations

import re
import sys
import time
from pathlib import Path

REPO = Path(__file__).resolve().parents[1]
EXPECTED_CHECKS = REPO / "tests/expected-checks.txt"
EXPECTED_UNIT = REPO / "tests/expected-unit-tests.txt"
UNMET = REPO / "reports/unmet.md"
GATES = REPO / "docs/gates.tsv"
NO_CASE = "-"          # docs/gates.tsv: a gate without that case (yet)

# cargo's headers name the test binary; libtest's lines name the test.
RUNNING = re.compile(r"^\s*Running (?:unittests )?(\S+) \(.*/deps/([A-Za-z0-9_]+)-[0-9a-f]+\)")
DOCTESTS = re.compile(r"^\s*Doc-tests (\S+)")
# (libtest names a #[should_panic] test "NAME - should panic" when it runs it, plain NAME in --list)
RESULT = re.compile(r"^test (.+?)(?: - should panic)? \.\.\. (ok|FAILED|ignored)(?:,.*)?$")
LISTED = re.compile(r"^(.+): test$")


def unit_names(log: str, pattern: re.Pattern) -> dict[str, str]:
    """{binary::test: status} from a cargo test log (status 'listed' for --list)."""
    out, binary = {}, "?"
    for line in log.splitlines():
        m = RUNNING.match(line)
        if m:
            binary = m.group(2)
            continue
        m = DOCTESTS.match(line)
        if m:
            binary = f"doc-{m.group(1)}"
            continue
        m = pattern.match(line)
        if m:
            out[f"{binary}::{m.group(1)}"] = m.group(2) if pattern is RESULT else "listed"
    return out


def listed(path: Path) -> list[str]:
    """The names of a listing file: one a line, `#` starts a comment."""
    return [n for n in (l.split("#", 1)[0].strip() for l in path.read_text().splitlines()) if n]


def expected_checks(profiles: list[str]) -> list[str]:
    """The recorded checks expected of this run: `{profile}` stands for each profile."""
    names = []
    for n in listed(EXPECTED_CHECKS):
        names += [n.replace("{profile}", p) for p in profiles] if "{profile}" in n else [n]
    return names


def hold(expected: list[str], got: dict[str, str], ok: str, listing: Path) -> tuple[int, list[str]]:
    """Results `got` ({name: status}) against the expected names: (passed, failure lines).
    An expected name without a result did not run; a result not expected is not in `listing`."""
    passed, failures = 0, []
    for name in expected:
        status = got.get(name)
        if status == ok:
            passed += 1
        else:
            failures.append(f"FAIL {name}: {'did not run (no result)' if status is None else status}")
    for name in sorted(set(got) - set(expected)):
        failures.append(f"FAIL {name}: ran, but is not in {listing.relative_to(REPO)}")
    return passed, failures


def main() -> int:
    if sys.argv[1] == "unit-names":
        print("\n".join(sorted(unit_names(Path(sys.argv[2]).read_text(), LISTED))))
        return 0
    args = sys.argv[1:]
    unmet = UNMET
    if "--unmet" in args:
        i = args.index("--unmet")
        unmet = Path(args[i + 1])
        del args[i:i + 2]
    rep, profiles = Path(args[0]), args[1:]
    passed, failed, out = 0, 0, ["", "== wicktap make test =="]

    # recorded checks: "PASS" or "FAIL <why>" each
    results = {f.stem: f.read_text().strip() for f in (rep / "checks").glob("*.result")}
    results = {n: r if r == "PASS" else r.removeprefix("FAIL ") for n, r in results.items()}
    expected = expected_checks(profiles)
    ok, failures = hold(expected, results, "PASS", EXPECTED_CHECKS)
    passed, failed = passed + ok, failed + len(failures)
    out += [f"  PASS {n}" for n in expected if results.get(n) == "PASS"] + [f"  {f}" for f in failures]

    # Rust tests, each by name
    log = rep / "unit-tests.log"
    got = unit_names(log.read_text(errors="replace"), RESULT) if log.exists() else {}
    want = listed(EXPECTED_UNIT)
    ok, failures = hold(want, got, "ok", EXPECTED_UNIT)
    passed, failed = passed + ok, failed + len(failures)
    out.append(f"  Rust tests: {ok} passed, {len(failures)} failed (of {len(want)} expected)")
    out += [f"    {f}" for f in failures]

    # sign-off
    so = rep / "signoff.md"
    last = so.read_text().rstrip("\n").splitlines()[-1] if so.exists() and so.read_text().strip() else ""
    m = re.fullmatch(r"(\d+) passed, (\d+) failed", last)
    if m:
        sp, sf = int(m.group(1)), int(m.group(2))
    else:
        sp, sf = 0, 1
        out.append(f"  FAIL sign-off: no result line in {so}")
    passed, failed = passed + sp, failed + sf
    out.append(f"  sign-off: {sp} passed, {sf} failed ({so})")

    # a sub-make that broke without a failed check to show for it
    for rc_file in sorted(rep.glob("*.rc")):
        rc = rc_file.read_text().strip()
        if rc != "0":
            failed += 1
            out.append(f"  FAIL {rc_file.stem}: make exited {rc or '(no status)'}")

    # numeric gates: each row's just-past case (a recorded catch) and just-inside case (a pass)
    rows, gate_fail = gate_table(GATES, results, set(expected))
    failed += len(gate_fail)
    out += ["", f"== numeric gates ({GATES.relative_to(REPO)}: a case just past each limit must fail, "
            "one just inside must pass) =="] + rows + [f"  {f}" for f in gate_fail]

    out += ["", f"== figures not yet met ({unmet}) =="]
    out += unmet.read_text().rstrip("\n").splitlines() if unmet.exists() else [f"MISSING {unmet}"]
    if not unmet.exists():
        failed += 1
    start = rep / "test.start"
    if start.exists():
        out += ["", f"wall: {time.time() - float(start.read_text()):.0f} s"]
    out.append(f"total: {passed} passed, {failed} failed")
    print("\n".join(out))
    return 0 if failed == 0 and passed > 0 else 1


def gate_table(path: Path, results: dict[str, str], expected: set[str]) -> tuple[list[str], list[str]]:
    """The gate table's lines and its failures: a case not in the expected set (the row names a
    check that does not exist), or a row without both cases. A case that ran and did not pass is
    already a failure of the tally; here it shows as MISSED / FAILED."""
    import csv
    if not path.exists():
        return [], [f"FAIL gates: {path} missing"]
    with path.open(newline="") as f:
        table = list(csv.DictReader(f, delimiter="\t"))
    lines, fails = [], []
    w = max((len(r["gate"]) + len(r["side"]) + 1 for r in table), default=0)
    for r in table:
        name = f"{r['gate']} {r['side']}"
        past, inside = r.get("past_case") or "", r.get("inside_case") or ""
        for case in (past, inside):
            # `-`: the gate has no such case yet; it is not a failure of the tally but a figure of the
            # unmet list (target gates.past_case, measured by flows/mission/mission.py gates)
            if case != NO_CASE and case not in expected:
                fails.append(f"FAIL gates: {name}: case '{case}' is not a check of tests/expected-checks.txt")
        p = "none yet (reports/unmet.md)" if past == NO_CASE else "caught" if results.get(past) == "PASS" else "MISSED"
        i = "none yet" if inside == NO_CASE else "passes" if results.get(inside) == "PASS" else "FAILED"
        lines.append(f"  {name:<{w}}  limit {r['limit']} {r['unit']}:  just past {p} ({past}); just inside {i} ({inside})")
    return lines, fails


if __name__ == "__main__":
    sys.exit(main())
