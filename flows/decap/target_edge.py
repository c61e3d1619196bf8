#!/usr/bin/env python3
"""A copy of the committed reports with one chosen decap's C/area ratio moved next to its target.

Usage: $PYTHON_EXE flows/decap/target_edge.py REPORTS OUT PROFILE CELL FACTOR

Copies REPORTS (the committed reports/ folder) to OUT and sets CELL's `ratio` (C/area over the
kit's, table `## Chosen, PROFILE profile` of decap-sizing.md) to FACTOR x the target's limit
(docs/targets.tsv, decap.c_area.PROFILE: `>= X`), written as the report writes it (3 decimals).
flows/unmet/unmet.py, run on OUT, must then list the cell as not met (FACTOR 0.99) or not
(FACTOR 1.01): the decap C/area figure is a target, reported in reports/unmet.md, not a gate.
"""
from __future__ import annotations

import re
import shutil
import sys
from pathlib import Path

REPO = Path(__file__).resolve().parents[2]


def main(reports, out, profile, cell, factor) -> int:
    tid = f"decap.c_area.{profile}"
    rows = [l.split("\t") for l in (REPO / "docs/targets.tsv").read_text().splitlines() if l.startswith(tid + "\t")]
    m = re.fullmatch(r">=\s*([0-9.]+)", rows[0][2].strip()) if len(rows) == 1 else None
    if not m:
        print(f"TARGET-EDGE: no `>= X` limit for {tid} in docs/targets.tsv"); return 2
    new = float(factor) * float(m.group(1))
    out = Path(out)
    if out.exists():
        shutil.rmtree(out)
    shutil.copytree(reports, out)
    path = out / "decap-sizing.md"
    lines = path.read_text().splitlines(keepends=True)
    head, section, hit = None, False, 0
    for i, l in enumerate(lines):
        if l.startswith("## "):
            section = l.strip() == f"## Chosen, {profile} profile"; head = None; continue
        if not section or not l.startswith("|"):
            continue
        cols = [c.strip() for c in l.strip().strip("|").split("|")]
        if head is None:
            head = cols; continue
        if cols[0] == cell:
            k = head.index("ratio")
            was = cols[k]
            cols[k] = f"{new:.3f}"
            lines[i] = "| " + " | ".join(cols) + " |\n"
            hit += 1
            print(f"TARGET-EDGE {cell} {profile}: ratio {was} -> {cols[k]} ({factor} x the target {rows[0][2].strip()})")
    if hit != 1:
        print(f"TARGET-EDGE: {hit} rows for {cell} under `## Chosen, {profile} profile` (want 1)"); return 2
    path.write_text("".join(lines))
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 6:
        print(__doc__.split("\n\n")[1]); sys.exit(2)
    sys.exit(main(*sys.argv[1:]))
