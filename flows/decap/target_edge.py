#!/usr/bin/env python3
"""A copy of this run's unmet-list inputs with one chosen decap's C/area ratio moved next to its target.

Usage: $PYTHON_EXE flows/decap/target_edge.py BUILD OUT PROFILE CELL FACTOR

Copies every run-folder file the unmet list reads (flows/unmet/unmet.py `inputs`) from BUILD to OUT
and sets CELL's `ratio vs extracted kit` (like for like: C/area over the kit's decap extracted and
simulated the same way; table `## Chosen, PROFILE profile` of this run's reports/decap-chosen.md,
flows/decap/chosen.py) to FACTOR x the target's limit (docs/targets.tsv, decap.c_area.PROFILE:
`>= X`), written as chosen.py writes it (3 decimals). flows/unmet/unmet.py, run with `--build OUT`,
must then list the cell as not met (FACTOR 0.99) or not (FACTOR 1.01): the decap C/area figure is a
target, reported in reports/unmet.md, not a gate. Exit 2 (no copy) when an input or the row is missing.
"""
from __future__ import annotations

import re
import shutil
import sys
from pathlib import Path

REPO = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(REPO / "flows" / "unmet"))
import unmet  # noqa: E402

COLUMN = "ratio vs extracted kit"
REPORT = "reports/decap-chosen.md"


def main(build, out, profile, cell, factor) -> int:
    tid = f"decap.c_area.{profile}"
    rows = [l.split("\t") for l in unmet.TARGETS.read_text().splitlines() if l.startswith(tid + "\t")]
    m = re.fullmatch(r">=\s*([0-9.]+)", rows[0][2].strip()) if len(rows) == 1 else None
    if not m:
        print(f"TARGET-EDGE: no `>= X` limit for {tid} in docs/targets.tsv"); return 2
    new = float(factor) * float(m.group(1))
    out = Path(out)
    if out.exists():
        shutil.rmtree(out)
    missing = unmet.copy_inputs(unmet.TARGETS, Path(build), out)
    if missing:
        print(f"TARGET-EDGE: {build} lacks {', '.join(missing)}"); return 2
    path = out / REPORT
    lines = path.read_text().splitlines(keepends=True)
    head, section, hit = None, False, 0
    for i, l in enumerate(lines):
        if l.startswith("#"):
            section = l.strip() == f"## Chosen, {profile} profile"; head = None; continue
        if not section or not l.startswith("|"):
            continue
        cols = [c.strip() for c in l.strip().strip("|").split("|")]
        if head is None:
            head = cols; continue
        if cols[0] == cell:
            k = head.index(COLUMN)
            was = cols[k]
            cols[k] = f"{new:.3f}"
            lines[i] = "| " + " | ".join(cols) + " |\n"
            hit += 1
            print(f"TARGET-EDGE {cell} {profile}: {COLUMN} {was} -> {cols[k]} ({factor} x the target {rows[0][2].strip()})")
    if hit != 1:
        print(f"TARGET-EDGE: {hit} rows for {cell} under `## Chosen, {profile} profile` of {path} (want 1)"); return 2
    path.write_text("".join(lines))
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 6:
        print(__doc__.split("\n\n")[1]); sys.exit(2)
    sys.exit(main(*sys.argv[1:]))
