#!/usr/bin/env python3
"""Damaged copies for the near-copy guard (flows/xor/kit_xor.py): a GDS holding one kit cell under
one of our names, edited as a copier might edit it to hide the copy.

usage: $PYTHON_EXE kit_copy.py KITCELL NEWNAME OUT.gds [DAMAGE]
DAMAGE (default renamed):
  renamed  the kit cell as it is
  shift5   every shape but the areaid.standardc box moved 5 nm (one grid step) to the right
  mirror   the whole cell mirrored about its vertical axis, kept in its box (MY)
  li1move  one li1 shape (the first, in the kit's order, clear of the rails) moved 5 nm up
  extra    one extra li1 shape, 0.17 x 0.34 um, where the cell has no li1 within 0.17 um
Exit 0 and KIT-COPY-DONE when written; 2 (ERROR ...) when the kit GDS, the cell or a place for
the damage is missing.
"""
import os
import sys

import klayout.db as db

KIT = "sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds"
BOX = (81, 4)
LI1 = (67, 20)
RAIL_BANDS = ((-85, 85), (2635, 2805))  # li1 rails (nm), as flows/xor/kit_xor.py leaves them out
DAMAGES = ("renamed", "shift5", "mirror", "li1move", "extra")


def fail(msg):
    print(f"kit_copy.py: ERROR: {msg}")
    sys.exit(2)


def main():
    if len(sys.argv) not in (4, 5):
        fail(f"usage: kit_copy.py KITCELL NEWNAME OUT.gds [{'|'.join(DAMAGES)}]")
    kitcell, newname, out_path = sys.argv[1:4]
    damage = sys.argv[4] if len(sys.argv) == 5 else "renamed"
    if damage not in DAMAGES:
        fail(f"unknown damage {damage} (one of {', '.join(DAMAGES)})")
    path = os.path.join(os.environ.get("PDK_ROOT", ""), KIT)
    if not os.path.isfile(path):
        fail(f"kit GDS {path} does not exist")
    kit = db.Layout()
    kit.read(path)
    src = kit.cell(kitcell)
    if src is None:
        fail(f"no cell {kitcell} in {path}")
    out = db.Layout()
    out.dbu = kit.dbu
    dst = out.create_cell(newname)
    dst.copy_tree(src)
    dst.flatten(True)
    box_li = out.find_layer(*BOX)
    box = db.Region(dst.shapes(box_li)).bbox() if box_li is not None else db.Box()
    if box.empty():
        fail(f"{kitcell} has no areaid.standardc box")
    if damage == "shift5":
        for li in out.layer_indexes():
            if li != box_li:
                dst.shapes(li).transform(db.Trans(5, 0))
    elif damage == "mirror":
        dst.transform(db.Trans(db.Trans.M90, box.left + box.right, 0))
    elif damage in ("li1move", "extra"):
        li = out.find_layer(*LI1)
        if li is None:
            fail(f"{kitcell} has no li1")
        # a signal shape: one that does not reach into a rail band
        clear = lambda b: b.bottom >= RAIL_BANDS[0][1] and b.top <= RAIL_BANDS[1][0]
        if damage == "li1move":
            shape = next((s for s in dst.shapes(li).each() if clear(s.bbox())), None)
            if shape is None:
                fail(f"{kitcell} has no li1 shape clear of its rails")
            print(f"moved li1 shape {shape.bbox()} by 5 nm up")
            shape.transform(db.Trans(0, 5))
        else:
            taken = db.Region(dst.shapes(li)).merged().sized(170)
            for y in range(400, 2320 - 340, 85):
                for x in range(box.left + 100, box.right - 100 - 170, 85):
                    r = db.Box(x, y, x + 170, y + 340)
                    if (taken & db.Region(r)).is_empty():
                        dst.shapes(li).insert(r)
                        print(f"extra li1 shape {r}")
                        break
                else:
                    continue
                break
            else:
                fail(f"no room in {kitcell} for an extra li1 shape")
    out.write(out_path)
    print(f"KIT-COPY-DONE {kitcell} -> {newname} ({damage}) {out_path}")


if __name__ == "__main__":
    main()
