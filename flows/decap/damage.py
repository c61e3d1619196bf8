#!/usr/bin/env python3
"""Damaged copies of a library GDS for the decap/diode checks (KLayout Python).

Usage: $PYTHON_EXE flows/decap/damage.py IN.gds OUT.gds KIND CELL_SUBSTRING
  gatecuts : delete every licon (66/44) on poly outside diffusion (the gate contacts)
             of the matching cells -> floating gates, C must drop;
  short    : add an li1 (67/20) strip over the full cell height at the cell's left
             contact column -> VPWR shorted to VGND, leakage must explode;
  leak     : lift the rightmost nfet S/D strap off VGND and run it up to the nfet gate pad
             (VPWR) -> the nfet conducts rail to rail, leakage must exceed its limit;
  nodiode  : delete the areaid.diode marker (81/23) -> no diode device.
Prints DAMAGE-DONE <n cells changed>.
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
    if kind == "gatecuts":
        diff = db.Region(cell.begin_shapes_rec(L(65, 20)))
        poly = db.Region(cell.begin_shapes_rec(L(66, 20)))
        cuts = db.Region(cell.shapes(L(66, 44)))
        gate = cuts.interacting(poly).not_interacting(diff)
        cell.shapes(L(66, 44)).clear()
        cell.shapes(L(66, 44)).insert(cuts - gate)
        n += gate.count() > 0
    elif kind == "short":
        cuts = [c.bbox() for c in db.Region(cell.shapes(L(66, 44))).each()]
        if cuts:
            left = min(cuts, key=lambda b: b.left)
            cell.shapes(L(67, 20)).insert(db.Box(left.left, 0, left.right, 2720))
            n += 1
    elif kind == "leak":
        li = [p.bbox() for p in db.Region(cell.shapes(L(67, 20))).each()]
        straps = [b for b in li if b.bottom == 0 and b.left > 0 and b.top < 1300]
        if straps:
            b = max(straps, key=lambda b: b.left)
            cell.shapes(L(67, 20)).clear()
            for o in li:
                if o != b:
                    cell.shapes(L(67, 20)).insert(o)
            cell.shapes(L(67, 20)).insert(db.Box(b.left, 200, b.right, 1200))
            n += 1
    elif kind == "nodiode":
        k = cell.shapes(L(81, 23)).size()
        cell.shapes(L(81, 23)).clear()
        n += k > 0
lay.write(out)
print(f"DAMAGE-DONE {n}")
sys.exit(0 if n else 1)
