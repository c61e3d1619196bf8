#!/usr/bin/env python3
"""Damaged copies of a library GDS for the decap checks (KLayout Python).

Usage: $PYTHON_EXE flows/decap/damage.py IN.gds OUT.gds KIND CELL_SUBSTRING
  gatecuts : delete every licon (66/44) on poly outside diffusion (the gate contacts)
             of the matching cells -> floating gates, C must drop;
  short    : add an li1 (67/20) strip over the full cell height at the cell's left
             contact column -> VPWR shorted to VGND: one net in the extraction (its .ext says
             `equiv "VPWR" "VGND"`), which the check names; its C between the rails is gone too;
  leak     : lift the rightmost nfet S/D strap off VGND and run it up to the nfet gate pad
             (VPWR) -> the nfet conducts rail to rail, leakage must exceed its limit. Needs
             a row with two contact columns (styles i and b); the one-sided end-pad style
             has no channel between two nodes to turn on.
Prints DAMAGE-DONE <n cells changed>; exit 1 if nothing was damaged.
"""
import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "lib"))
from flowlib import damage_cells  # noqa: E402


def gatecuts(cell, L) -> bool:
    diff = db.Region(cell.begin_shapes_rec(L(65, 20)))
    poly = db.Region(cell.begin_shapes_rec(L(66, 20)))
    cuts = db.Region(cell.shapes(L(66, 44)))
    gate = cuts.interacting(poly).not_interacting(diff)
    cell.shapes(L(66, 44)).clear()
    cell.shapes(L(66, 44)).insert(cuts - gate)
    return gate.count() > 0


def short(cell, L) -> bool:
    cuts = [c.bbox() for c in db.Region(cell.shapes(L(66, 44))).each()]
    if not cuts:
        return False
    left = min(cuts, key=lambda b: b.left)
    cell.shapes(L(67, 20)).insert(db.Box(left.left, 0, left.right, 2720))
    return True


def leak(cell, L) -> bool:
    li = [p.bbox() for p in db.Region(cell.shapes(L(67, 20))).each()]
    straps = [b for b in li if b.bottom == 0 and b.left > 0 and b.top < 1300]
    if not straps:
        return False
    b = max(straps, key=lambda b: b.left)
    cell.shapes(L(67, 20)).clear()
    for o in li:
        if o != b:
            cell.shapes(L(67, 20)).insert(o)
    cell.shapes(L(67, 20)).insert(db.Box(b.left, 200, b.right, 1200))
    return True


if __name__ == "__main__":
    sys.exit(damage_cells(sys.argv, {"gatecuts": gatecuts, "short": short, "leak": leak}))
