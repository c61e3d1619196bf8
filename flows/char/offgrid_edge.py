#!/usr/bin/env python3
"""A copy of a characterization's measured table with one off-grid simulation moved next to the
10 % limit of `char.py check` (issue 17: just past / just inside).

Usage: $PYTHON_EXE flows/char/offgrid_edge.py LIB TSV OUT CELL PIN QUANTITY FACTOR

OUT = TSV (char.py sim's table: the `check` rows are the off-grid re-simulations) with the check row
of CELL PIN->Y QUANTITY (cell_rise, cell_fall, rise_transition, fall_transition) set to the value
that makes LIB's interpolated table FACTOR x the simulation: 1.105 puts the table 10.5 % above it,
0.895 10.5 % below, 1.095 / 0.905 9.5 %. The interpolation is char.py's own (char.interp2 on
char.parse_liberty), so `char.py check LIB OUT` judges exactly that distance.
"""
from __future__ import annotations

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import char  # noqa: E402


def main(lib, tsv, out, cell, pin, qty, factor) -> int:
    cells = char.parse_liberty(Path(lib).read_text())
    key = ("Y", pin, qty)
    if cell not in cells or key not in cells[cell]:
        print(f"OFFGRID-EDGE: no {pin}->Y {qty} table of {cell} in {lib}"); return 2
    i1, i2, vals = cells[cell][key]
    lines = Path(tsv).read_text().splitlines()
    hit = 0
    for k, l in enumerate(lines):
        f = l.split("\t")
        if f[0] == "check" and f[1] == cell and f[2] == pin and f[4] == qty:
            p = float(char.interp2(i1, i2, vals, float(f[7]), float(f[8])))
            new = p / float(factor)
            print(f"OFFGRID-EDGE {cell} {pin}->Y {qty} (slew {f[7]} ns, load {f[8]} pF): sim {f[9]} -> {new!r} ns, "
                  f"table {p!r} ns = {factor} x it")
            f[9] = repr(new); lines[k] = "\t".join(f); hit += 1
    if hit != 1:
        print(f"OFFGRID-EDGE: {hit} check rows for {cell} {pin} {qty} in {tsv} (want 1)"); return 2
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text("\n".join(lines) + "\n")
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 8:
        print(__doc__.split("\n\n")[1]); sys.exit(2)
    sys.exit(main(*sys.argv[1:]))
