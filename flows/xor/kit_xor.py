#!/usr/bin/env python3
"""Kit-XOR guard: no wicktap cell may equal a kit cell.

For each of our cells, XOR diffusion (diff 65/20 + tap 65/44), poly (66/20) and
first metal (li1 67/20, met1 68/20) against every sky130_fd_sc_hd cell of the same
width. A cell is EQUAL to a kit cell when all those XORs are empty. Prints one line
per cell with the closest kit cell and its XOR area, writes a markdown table, and
ends with KIT-XOR-DONE. Exit 1 if any cell equals a kit cell.

usage: $PYTHON_EXE kit_xor.py OUR.gds REPORT.md [--expect-equal]
  --expect-equal: fault-harness mode, exit 0 only if some cell IS equal (damaged input).
"""
import os
import sys

import klayout.db as db

LAYERS = {"diff": [(65, 20), (65, 44)], "poly": [(66, 20)], "li1": [(67, 20)], "met1": [(68, 20)]}
KIT = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds")


def region(layout, cell, specs):
    r = db.Region()
    for l, d in specs:
        li = layout.find_layer(l, d)
        if li is not None:
            r += db.Region(cell.begin_shapes_rec(li))
    return r.merged()


def width(layout, cell):
    li = layout.find_layer(81, 4)
    box = db.Region(cell.begin_shapes_rec(li)).bbox() if li is not None else cell.bbox()
    return box.width()


def main():
    ours_path, report = sys.argv[1], sys.argv[2]
    expect_equal = "--expect-equal" in sys.argv
    kit, ours = db.Layout(), db.Layout()
    kit.read(KIT)
    ours.read(ours_path)
    kit_cells = {}
    for c in kit.each_cell():
        if c.name.startswith("sky130_fd_sc_hd__"):
            kit_cells.setdefault(width(kit, c), []).append(c)
    um2 = (kit.dbu) ** 2
    rows, equal = [], []
    for c in ours.top_cells():
        w = width(ours, c)
        mine = {k: region(ours, c, v) for k, v in LAYERS.items()}
        best = None
        for k in kit_cells.get(w, []):
            areas = {n: (mine[n] ^ region(kit, k, LAYERS[n])).area() * um2 for n in LAYERS}
            total = sum(areas.values())
            if best is None or total < best[1]:
                best = (k.name, total, areas)
            if all(areas[n] == 0 for n in ("diff", "poly", "met1")):
                equal.append((c.name, k.name))
        if best is None:
            rows.append((c.name, w * kit.dbu, "(no kit cell of this width)", float("nan"), {}))
        else:
            rows.append((c.name, w * kit.dbu, best[0], best[1], best[2]))
    with open(report, "w") as f:
        f.write("| cell | width um | closest kit cell | XOR area um^2 (diff+poly+li1+met1) | diff | poly | li1 | met1 |\n")
        f.write("|---|---|---|---|---|---|---|---|\n")
        for name, w, k, tot, a in rows:
            f.write(f"| {name} | {w:.2f} | {k} | {tot:.4f} | " + " | ".join(f"{a.get(n, 0):.4f}" for n in LAYERS) + " |\n")
    for name, w, k, tot, a in rows:
        print(f"XOR {name} closest={k} area={tot:.4f}um2")
    for a, b in equal:
        print(f"EQUAL {a} == {b}")
    print(f"kit-xor: {len(rows)} cells, {len(equal)} equal to a kit cell")
    print("KIT-XOR-DONE")
    if expect_equal:
        return 0 if equal else 1
    return 1 if equal or not rows else 0


if __name__ == "__main__":
    sys.exit(main())
