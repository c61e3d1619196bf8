#!/usr/bin/env python3
"""The redundancy gate one connection past its limit (issue 23): a copy of a redundancy report
(`wicktap redundancy`, e.g. the committed reports/redundancy.md) in which one cell's row lists
one single-cut connection fewer -- its last listed one dropped, its kind's `single/total` count
and the section's total line lowered by one -- so that the cell as built has exactly one more
single-cut connection than this baseline. `wicktap redundancy --against` the copy must FAIL that
cell, naming the connection (flows/faults/checks.mk); against the report itself it passes.

Usage: $PYTHON_EXE flows/faults/redundancy_edge.py REPORT OUT PROFILE CELL
The copy stays a report the command wrote (rows add up to the total line): otherwise the
checker would stop with an error, which is no catch.
"""
from __future__ import annotations

import re
import sys
from pathlib import Path


def one_fewer(text: str, profile: str, cell: str) -> tuple[str, str]:
    lines = text.split("\n")
    title = f"## wicktap, {profile} profile"
    if title not in lines:
        raise SystemExit(f"no section '{title}'")
    i0 = lines.index(title)
    end = next((i for i in range(i0 + 1, len(lines)) if lines[i].startswith("## ")), len(lines))
    head = next(i for i in range(i0, end) if lines[i].startswith("| cell |"))
    cols = [c.strip() for c in lines[head].strip().strip("|").split("|")]
    row = next((i for i in range(head, end) if lines[i].startswith(f"| {cell} |")), None)
    if row is None:
        raise SystemExit(f"no row for {cell} in '{title}'")
    f = [c.strip() for c in lines[row].strip().strip("|").split("|")]
    if f[-1] == "none":
        raise SystemExit(f"{cell} has no single-cut connection to drop")
    listed = f[-1].split("; ")
    gone = listed.pop()
    kind = next(c for c in cols if c.endswith(" single/total") and gone.startswith(c[:-len(" single/total")] + " "))
    k = cols.index(kind)
    single, total = f[k].split("/")
    f[k] = f"{int(single) - 1}/{total}"
    f[-1] = "; ".join(listed) if listed else "none"
    lines[row] = "| " + " | ".join(f) + " |"
    tot = next(i for i in range(row, end) if re.match(r"^\d+ of \d+ non-rail connections are single-cut\.$", lines[i]))
    n, rest = lines[tot].split(" of ", 1)
    lines[tot] = f"{int(n) - 1} of {rest}"
    return "\n".join(lines), gone


if __name__ == "__main__":
    report, out, profile, cell = sys.argv[1:5]
    text, gone = one_fewer(Path(report).read_text(), profile, cell)
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text(text)
    print(f"REDUNDANCY-EDGE {out}: [{profile}] {cell} baseline lists one single-cut connection fewer ({gone})")
