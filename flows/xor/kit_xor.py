#!/usr/bin/env python3
"""Near-copy guard (issue 23): no wicktap cell may be a kit cell, however lightly edited.

For each of our cells, against every cell of the kit's sky130_fd_sc_hd GDS (its sky130_fd_sc_hd__
and sky130_ef_sc_hd__ cells) of the same width and height, as drawn (R0) and mirrored about the
cell's vertical axis (MY), each placed in our cell's box and also moved so that the box of its
compared shapes meets ours at the lower left and at the upper right corner (so that a copy moved
as a whole, by 5 nm or by 500, reads as unmoved), measure how much of the drawn area differs:

    ratio = sum over L of area(ours_L XOR kit_L) / sum over L of area(ours_L OR kit_L)
    for L in diff+tap (65/20 + 65/44), poly (66/20), li1 (67/20)

i.e. the Jaccard distance of the three layers taken as one set of shapes (0: equal, 1: nothing in
common). The layers together, not one by one: the template and the rules leave one layer little
freedom (a tap's diffusion reads 0.014 against the kit's tap), so one layer close to a kit cell's is
no copy, while a copy, however edited, is close on all three. Summed areas rather than a mean of
per-layer ratios, so that a layer with little drawn weighs by its area and a layer drawn in neither
cell adds nothing; a cell
pair with nothing drawn on all three layers has ratio 0 (nothing tells them apart). The per-layer
ratios are reported beside it. Left out, as the template's shared shapes: the li1 rails (the bands
y = -0.085..0.085 and 2.635..2.805 um, cut from both cells); the other template shapes (met1 rails,
mcons, wells, implants, areaid/boundary, pins and labels) are on layers not compared. MX (mirrored
about the horizontal axis) is not compared: the template fixes the nwell and the pfets in the
upper half (`wicktap check` holds every cell to it), so an MX copy of a kit cell could not be one
of our cells. Both cells are measured from their areaid.standardc (81/4) box's lower left corner.

A cell is a near copy when its closest ratio is below LIMIT (stated once, with its reason, below).

usage: $PYTHON_EXE kit_xor.py measure OURS.gds TABLE.tsv [--cells CELLS.txt] [--profile NAME]
           measure every top cell of OURS.gds (with --cells: exactly the cells listed) and write
           one row per cell, its closest kit cell, to TABLE.tsv; MEASURE-COMPLETE at the end
       $PYTHON_EXE kit_xor.py verdict TABLE.tsv [TABLE.tsv ...]
           judge the rows: VERDICT FAIL <profile> <cell>: near <kit cell> (<orientation>) ...
           for each cell below LIMIT, then one VERDICT PASS/FAIL line
       $PYTHON_EXE kit_xor.py check OURS.gds TABLE.tsv [--profile NAME]      measure, then verdict
       $PYTHON_EXE kit_xor.py report OUT.md TABLE.tsv [TABLE.tsv ...]        reports/kit-xor.md
       $PYTHON_EXE kit_xor.py move TABLE.tsv OUT.tsv CELL FACTOR
           a copy of TABLE.tsv with CELL's ratio set to FACTOR x LIMIT (just-past / just-inside cases)
Exit status: 0 pass (or done), 1 a verdict of near copy, 2 error (missing or unreadable input:
our GDS, the kit's GDS, a table; a listed cell not in the GDS; a cell without its 81/4 box).
"""
import os
import statistics
import sys

import klayout.db as db

# The limit, set from the measured distribution of our own cells (reports/kit-xor.md shows it): why, in
# LIMIT_REASON, which the report prints beside the distribution it was read from.
LIMIT = 0.13
LIMIT_REASON = ("half the smallest ratio our own cells measure (0.268, relaxed tielo_1 against inv_1), rounded "
                "down: a cell of ours must differ from every kit cell of its size in at least 13 % of its drawn "
                "diff+tap, poly and li1 area, and our closest cell keeps a factor 2 above the limit; the edited "
                "kit cells the guard is tested with (renamed, shifted 5 nm, mirrored, one li1 shape moved 5 nm, "
                "one extra li1 shape) all measure 0.015 or less")

KIT = "sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds"
KIT_PREFIXES = ("sky130_fd_sc_hd__", "sky130_ef_sc_hd__")
LAYERS = {"diff+tap": [(65, 20), (65, 44)], "poly": [(66, 20)], "li1": [(67, 20)]}
BOX_LAYER = (81, 4)  # areaid.standardc: the cell's box, in ours and in the kit's cells
ROW_HEIGHT = 2720  # nm: the rails' centres are at y = 0 and y = ROW_HEIGHT
RAIL_LI1_HALF = 85  # nm: li1 rails 0.17 um, centred on the edges (crates/cells template.rs)
ORIENTATIONS = ("R0", "MY")
COLUMNS = ["profile", "cell", "width_um", "kit_cell", "orientation", "ratio", "diff+tap", "poly", "li1",
           "xor_um2", "union_um2", "kit_cells_compared"]


class InputError(Exception):
    """Missing or unreadable input: the check cannot give a verdict."""


def read_layout(path, what):
    if not os.path.isfile(path):
        raise InputError(f"{what} {path} does not exist")
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as e:  # KLayout raises RuntimeError on a file it cannot parse
        raise InputError(f"{what} {path} cannot be read: {e}") from None
    return layout


def cell_box(layout, cell):
    li = layout.find_layer(*BOX_LAYER)
    box = db.Region(cell.begin_shapes_rec(li)).bbox() if li is not None else db.Box()
    if box.empty():
        raise InputError(f"cell {cell.name} has no {BOX_LAYER[0]}/{BOX_LAYER[1]} (areaid.standardc) box")
    return box


def regions(layout, cell, box):
    """The compared layers of CELL, flat and merged, moved so that its box starts at (0, 0), the li1
    rails cut out."""
    to_origin = db.Trans(-box.left, -box.bottom)
    out = {}
    for name, specs in LAYERS.items():
        r = db.Region()
        for l, d in specs:
            li = layout.find_layer(l, d)
            if li is not None:
                r += db.Region(cell.begin_shapes_rec(li))
        r = r.merged().transformed(to_origin)
        if name == "li1":
            for y in (0, ROW_HEIGHT):
                r -= db.Region(db.Box(-box.width(), y - RAIL_LI1_HALF, 2 * box.width(), y + RAIL_LI1_HALF))
        out[name] = r
    return out


def mirrored(regs, width):
    """MY about the cell's vertical axis, kept in its box: x -> width - x."""
    t = db.Trans(db.Trans.M90, width, 0)
    return {n: r.transformed(t) for n, r in regs.items()}


def load_kit():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise InputError("PDK_ROOT is not set")
    kit = read_layout(os.path.join(root, KIT), "kit GDS")
    cells = {}
    for c in kit.each_cell():
        if not c.name.startswith(KIT_PREFIXES):
            continue
        box = cell_box(kit, c)
        regs = regions(kit, c, box)
        cells.setdefault((box.width(), box.height()), []).append((c.name, {"R0": regs, "MY": mirrored(regs, box.width())}))
    if not cells:
        raise InputError(f"kit GDS {os.path.join(root, KIT)} holds no {' or '.join(KIT_PREFIXES)} cell")
    return kit.dbu, cells


def content_box(regs):
    """The box of the compared shapes (rails cut out): what a copy moved as a whole moves."""
    box = db.Box()
    for r in regs.values():
        box += r.bbox()
    return box


def shifts(mine, theirs):
    """The kit cell as it sits in its box, and moved so that its content box meets ours at the lower
    left and at the upper right corner: a copy moved as a whole, by any distance, reads as unmoved."""
    out = [(0, 0)]
    if not mine.empty() and not theirs.empty():
        for s in ((mine.left - theirs.left, mine.bottom - theirs.bottom), (mine.right - theirs.right, mine.top - theirs.top)):
            if s not in out:
                out.append(s)
    return out


def compare(ours, theirs):
    xor = {n: (ours[n] ^ theirs[n]).area() for n in LAYERS}
    union = {n: (ours[n] + theirs[n]).merged().area() for n in LAYERS}
    total_u = sum(union.values())
    ratio = sum(xor.values()) / total_u if total_u else 0.0
    per = {n: (xor[n] / union[n] if union[n] else None) for n in LAYERS}
    return ratio, per, sum(xor.values()), total_u


def measure(ours_path, table, cells_file=None, profile="-"):
    ours = read_layout(ours_path, "our GDS")
    dbu, kit = load_kit()
    if abs(ours.dbu - dbu) > 1e-12:
        raise InputError(f"our GDS {ours_path} has dbu {ours.dbu}, the kit's {dbu}")
    tops = {c.name: c for c in ours.top_cells()}
    if cells_file is not None:
        if not os.path.isfile(cells_file):
            raise InputError(f"cell list {cells_file} does not exist")
        names = [l.strip() for l in open(cells_file) if l.strip()]
        missing = [n for n in names if n not in tops]
        if missing:
            raise InputError(f"our GDS {ours_path} lacks listed cell(s): {', '.join(missing)}")
    else:
        names = sorted(tops)
    if not names:
        raise InputError(f"our GDS {ours_path} holds no cell")
    um2 = dbu * dbu
    rows = []
    for name in names:
        c = tops[name]
        box = cell_box(ours, c)
        mine = regions(ours, c, box)
        candidates = kit.get((box.width(), box.height()), [])
        best = None
        mine_box = content_box(mine)
        for kname, oriented in candidates:
            for o, ori in enumerate(ORIENTATIONS):
                theirs = oriented[ori]
                for shift in shifts(mine_box, content_box(theirs)):
                    moved = theirs if shift == (0, 0) else {n: r.transformed(db.Trans(*shift)) for n, r in theirs.items()}
                    ratio, per, x, u = compare(mine, moved)
                    # ties (a symmetric cell, a copy): the kit cell first in name, R0 before MY, unmoved first
                    key = (ratio, kname, o, shift != (0, 0))
                    if best is None or key < best[0]:
                        best = (key, per, x, u, shift)
        if best is None:
            # no kit cell of this size: nothing it could be a copy of
            row = [profile, name, f"{box.width() * dbu:.2f}", "-", "-", f"{1.0:.6f}", "-", "-", "-", "-", "-", "0"]
        else:
            (ratio, kname, o, _), per, x, u, (dx, dy) = best
            ori = ORIENTATIONS[o] + ("" if (dx, dy) == (0, 0) else f" moved {dx},{dy} nm")
            row = [profile, name, f"{box.width() * dbu:.2f}", kname, ori, f"{ratio:.6f}"]
            row += ["-" if per[n] is None else f"{per[n]:.6f}" for n in LAYERS]
            row += [f"{x * um2:.4f}", f"{u * um2:.4f}", str(len(candidates))]
        rows.append(row)
        print(f"XOR {profile} {name} closest={row[3]} ({row[4]}) ratio={row[5]}")
    os.makedirs(os.path.dirname(os.path.abspath(table)), exist_ok=True)
    with open(table, "w") as f:
        f.write("\t".join(COLUMNS) + "\n")
        for row in rows:
            f.write("\t".join(row) + "\n")
    print(f"MEASURE-COMPLETE {len(rows)} cells -> {table}")


def read_table(path):
    if not os.path.isfile(path):
        raise InputError(f"table {path} does not exist")
    lines = [l.rstrip("\n").split("\t") for l in open(path) if l.strip()]
    if not lines or lines[0] != COLUMNS:
        raise InputError(f"table {path} does not start with the header {' '.join(COLUMNS)}")
    rows = [dict(zip(COLUMNS, l)) for l in lines[1:]]
    for r in rows:
        try:
            r["ratio"] = float(r["ratio"])
        except (KeyError, ValueError):
            raise InputError(f"table {path}: row {r} has no numeric ratio") from None
        if not 0.0 <= r["ratio"] <= 1.0 or len(r) != len(COLUMNS):
            raise InputError(f"table {path}: malformed row {r}")
    if not rows:
        raise InputError(f"table {path} has no row")
    return rows


def verdict(tables):
    rows = [r for t in tables for r in read_table(t)]
    near = [r for r in rows if r["ratio"] < LIMIT]
    for r in near:
        print(f"VERDICT FAIL {r['profile']} {r['cell']}: near {r['kit_cell']} ({r['orientation']}): "
              f"XOR/union {r['ratio']:.4f} < {LIMIT}")
    print(f"kit-xor: {len(rows)} cells, {len(near)} near a kit cell (XOR/union below {LIMIT})")
    if near:
        print(f"VERDICT FAIL {len(near)} of {len(rows)} cells near a kit cell")
        return 1
    print(f"VERDICT PASS {len(rows)} cells, none near a kit cell (XOR/union >= {LIMIT}); "
          f"closest {min(rows, key=lambda r: r['ratio'])['cell']} at {min(r['ratio'] for r in rows):.4f}")
    return 0


def fmt(v):
    return v if v == "-" else f"{float(v):.3f}"


def report(out, tables):
    rows = [r for t in tables for r in read_table(t)]
    ratios = sorted(r["ratio"] for r in rows)
    closest = min(rows, key=lambda r: (r["ratio"], r["profile"], r["cell"]))
    lines = [
        "# Near-copy guard: every cell against the kit's cells of its width",
        "",
        "Generated by `make kit-xor-report` (`flows/xor/kit_xor.py`); `make test` regenerates it from its own",
        "measurement and compares it with this file (the ratios are geometry: they change only with the cells).",
        "",
        "Each of our cells against every cell of the kit's `sky130_fd_sc_hd.gds` (`sky130_fd_sc_hd__*` and",
        "`sky130_ef_sc_hd__*`) of the same width and height, as drawn (R0) and mirrored about the vertical axis (MY),",
        "each in our cell's box and also moved so that the box of its compared shapes meets ours at the lower left and",
        "at the upper right corner (a copy moved as a whole reads as unmoved); the closest of these is listed.",
        "MX is not compared, as the template holds the nwell and the pfets in the upper half. Ratio = sum of the XOR",
        "areas / sum of the union areas over diff+tap (65/20, 65/44), poly (66/20) and li1 (67/20), the template's li1",
        "rails cut out (the other template shapes are on layers not compared); the per-layer ratios beside it",
        "(`-`: neither cell draws the layer). 0 is a copy, 1 nothing in common. The layers are judged together, not",
        "one by one: the template and the rules leave one layer little freedom (a tap's diffusion reads 0.014 against",
        "the kit's tap, minimum inv_2 and nand2_2 0.027 against the kit's inv_2 and inv_4), so one layer close to a kit cell's is",
        "no copy, while a copy, however edited, is close on all three; summed areas weigh each layer by what is drawn.",
        "",
        f"**Limit: a cell whose closest ratio is below {LIMIT} is a near copy** (the check fails). Why {LIMIT}: "
        f"{LIMIT_REASON}.",
        "",
        f"Distribution over our {len(rows)} cells: smallest {ratios[0]:.3f} ({closest['profile']} {closest['cell']} vs "
        f"{closest['kit_cell']}), 10th percentile {ratios[len(ratios) // 10]:.3f}, median {statistics.median(ratios):.3f}, "
        f"largest {ratios[-1]:.3f}; cells below 2 x the limit: {sum(1 for v in ratios if v < 2 * LIMIT)}.",
        "",
        "| profile | cell | width um | closest kit cell | placed as | ratio | diff+tap | poly | li1 | kit cells compared |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for r in rows:
        lines.append(f"| {r['profile']} | {r['cell']} | {r['width_um']} | {r['kit_cell']} | {r['orientation']} | "
                     f"{r['ratio']:.3f} | {fmt(r['diff+tap'])} | {fmt(r['poly'])} | {fmt(r['li1'])} | {r['kit_cells_compared']} |")
    os.makedirs(os.path.dirname(os.path.abspath(out)), exist_ok=True)
    with open(out, "w") as f:
        f.write("\n".join(lines) + "\n")
    print(f"REPORT-COMPLETE {out}")


def move(table, out, cell, factor):
    rows = read_table(table)
    hit = [r for r in rows if r["cell"] == cell]
    if len(hit) != 1:
        raise InputError(f"table {table} has {len(hit)} rows for {cell}, want 1")
    hit[0]["ratio"] = float(factor) * LIMIT
    os.makedirs(os.path.dirname(os.path.abspath(out)), exist_ok=True)
    with open(out, "w") as f:
        f.write("\t".join(COLUMNS) + "\n")
        for r in rows:
            f.write("\t".join(f"{r[c]:.6f}" if c == "ratio" else r[c] for c in COLUMNS) + "\n")
    print(f"MOVED {cell} ratio to {factor} x {LIMIT} = {hit[0]['ratio']:.6f} -> {out}")


def option(args, flag, default=None):
    if flag in args:
        i = args.index(flag)
        if i + 1 >= len(args):
            raise InputError(f"{flag} needs a value")
        val = args[i + 1]
        del args[i:i + 2]
        return val
    return default


def main(argv):
    args = list(argv)
    if not args:
        print(__doc__)
        return 2
    mode = args.pop(0)
    try:
        cells_file = option(args, "--cells")
        profile = option(args, "--profile", "-")
        if mode == "measure" and len(args) == 2:
            measure(args[0], args[1], cells_file, profile)
            return 0
        if mode == "check" and len(args) == 2 and cells_file is None:
            measure(args[0], args[1], None, profile)
            return verdict([args[1]])
        if mode == "verdict" and args:
            return verdict(args)
        if mode == "report" and len(args) >= 2:
            report(args[0], args[1:])
            return 0
        if mode == "move" and len(args) == 4:
            move(*args)
            return 0
        print(f"kit_xor.py: ERROR: bad usage: {' '.join(argv)}\n{__doc__}")
        return 2
    except InputError as e:
        print(f"kit_xor.py: ERROR: {e}")
        return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
