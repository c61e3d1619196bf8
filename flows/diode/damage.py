#!/usr/bin/env python3
"""Damaged copy of a library GDS for the diode DC check (KLayout Python).

Usage: $PYTHON_EXE flows/diode/damage.py IN.gds OUT.gds KIND CELL_SUBSTRING
  nocontact : delete every licon (66/44) over diffusion of the matching cells -> the DIODE pin's
              li1 no longer reaches the junction (pin open: forward conduction must fail).
(The diode marker removal is flows/decap/damage.py `nodiode`.)
Prints DAMAGE-DONE <n cells changed>; exit 1 if nothing was damaged.
"""
import sys
import klayout.db as db

src, out, kind, sub = sys.argv[1:5]
lay = db.Layout(); lay.read(src)
L = lambda a, b: lay.layer(a, b)
n = 0
for cell in lay.each_cell():
    if sub not in cell.name:
        continue
    if kind == "nocontact":
        diff = db.Region(cell.begin_shapes_rec(L(65, 20)))
        cuts = db.Region(cell.shapes(L(66, 44)))
        hit = cuts.interacting(diff)
        cell.shapes(L(66, 44)).clear()
        cell.shapes(L(66, 44)).insert(cuts - hit)
        n += hit.count() > 0
    else:
        sys.exit(f"unknown damage {kind}")
lay.write(out)
print(f"DAMAGE-DONE {n}")
sys.exit(0 if n else 1)
