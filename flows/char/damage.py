#!/usr/bin/env python3
"""Damaged Liberty copy: every value of one table kind of one cell's first arc halved.
Usage: damage.py IN.lib OUT.lib CELL TABLE   (e.g. wicktap__inv_1 cell_rise)"""
import re
import sys
from pathlib import Path


def main(src, dst, cell, table):
    lines = Path(src).read_text().splitlines(keepends=True)
    in_cell = done = False
    in_table = False
    n = 0
    for k, l in enumerate(lines):
        if re.match(rf'\s*cell \("{re.escape(cell)}"\)', l):
            in_cell = True
        elif in_cell and re.match(r'\s*cell \(', l):
            break
        if in_cell and not done and re.match(rf'\s*{table} \(', l):
            in_table = True
        if in_table and ('values(' in l or l.strip().startswith('"')):
            lines[k] = re.sub(r'"([^"]*)"', lambda m: '"' + ", ".join(f"{float(x) / 2:.6g}" for x in m.group(1).split(",")) + '"', l)
            n += 1
            if l.rstrip().endswith(");"):
                in_table = False; done = True
    Path(dst).write_text("".join(lines))
    print(f"DAMAGE {cell} {table}: {n} rows halved -> {dst}")
    return 0 if n else 1


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:5]))
