#!/usr/bin/env python3
"""Build DRC test layouts from our merged GDS plus kit cells (kit cells only *placed*).

Usage: $PYTHON_EXE flows/drc/build_layouts.py BUILD/PROFILE OUTDIR [--edges]
       $PYTHON_EXE flows/drc/build_layouts.py --names BUILD/PROFILE   (list for make)
Writes OUTDIR/<layout>.gds (top cell = <layout>), OUTDIR/layouts.txt and the batch layout
OUTDIR/layouts.gds (top `layouts`: every layout placed as an instance, GAP_UM apart) with
OUTDIR/layouts.tsv (each instance's box; the DRC batch attributes markers by these boxes):
  row__<cell>   two rows (2nd MX, shares VPWR at y=2.72):
                kit tap | kit inv_1 | CELL | kit conb_1 | CELL(MY) | kit fill_1 | kit decap_4 | kit tap
  abut          every (cell, R0|MY) directly right of every (cell, R0|MY) incl. itself
                (Euler circuit over the 2N nodes), cut into <= CHUNK_UM chunks between kit
                taps (chunks overlap by one cell so no adjacency is lost), rows stacked with
                alternate MX (rail sharing both VPWR and VGND)
  owntap        two rows tapped only by OUR tap cells, mixed with kit cells (our taps must
                satisfy nwell.4 / LU.2 / LU.3 for their neighbours)
  alone__<cell> every cell in ONE row where no copy of itself and no second row shares its
                rails: kit tap | CELL | kit tap; a tap of ours by itself (it must tap its own
                wells: full-DRC clean alone). In row__ a cut trimmed on the shared VPWR rail
                lies under its MX twin's full one (every cell puts one rail mcon per site at
                the same x), so only here does DRC see a rail cut of the cell as drawn.
  edge__<layer>_below|_at   (--edges) a row__<cell> of a copy with one space planted just below /
                exactly at a kit spacing rule (flows/drc/edges.py): in the batch, not in layouts.txt;
  edge__abut_<layer>_below|_at  the same across a cell boundary: kit tap | CELL | copy | CELL | kit tap
  edge__width_<layer>_below|_at a row__<cell> of a copy with a neck just below / at a width rule
Cell width is taken from areaid.standardc 81/4.
"""
from __future__ import annotations

import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "lib"))
from flowlib import KIT_GDS, read_cells  # noqa: E402

ROW_H = 2720
KIT = "sky130_fd_sc_hd__"
CHUNK_UM = 20.0          # max run of cells between two taps (LU.2/LU.3 need < 15 um to a tap)
ROW_UM = 90.0            # target row length of the abutment array
# Space between two layouts in the batch layout: the longest reach of any rule either DRC tool
# runs is the tap distance of LU.2/LU.3 (15 um, Magic drc(full)); at 50 um no layout can raise
# or hide a violation in another one, so each is checked as if it were alone.
GAP_UM = 50.0
BATCH_TOP = "layouts"
KIT_TAP = KIT + "tapvpwrvgnd_1"


class Builder:
    """All layouts go into ONE db.Layout (shared copies of the kit and our cells), each with its
    own top cell; a layout is written alone with its subtree (write) or all together as
    instances of one batch top (write_batch)."""

    def __init__(self, ours: db.Layout, kit: db.Layout):
        self.ours, self.kit = ours, kit
        self.lay = db.Layout(); self.lay.dbu = 0.001
        self.copied: dict[str, db.Cell] = {}
        self.widths: dict[str, int] = {}
        self.made: list[str] = []

    def new(self, name: str):
        if self.lay.cell(name) is not None:
            raise SystemExit(f"layout {name} built twice")
        self.top = self.lay.create_cell(name)
        self.made.append(name)
        return self

    def cell(self, name: str) -> db.Cell:
        if name not in self.copied:
            src_lay = self.kit if name.startswith(KIT) else self.ours
            src = src_lay.cell(name)
            if src is None:
                raise SystemExit(f"cell {name} not found")
            c = self.lay.create_cell(name)
            c.copy_tree(src)
            self.copied[name] = c
        return self.copied[name]

    def width(self, name: str) -> int:
        # kept per cell: each instance placed invalidates the layout's boxes, and asking again
        # made KLayout recompute them (12 s of the abutment array's 13 s)
        if name not in self.widths:
            c = self.cell(name)
            box = c.bbox_per_layer(self.lay.layer(81, 4))
            if box.empty():
                raise SystemExit(f"{name}: no areaid.standardc 81/4 box")
            self.widths[name] = box.width()
        return self.widths[name]

    def row(self, items: list[tuple[str, bool]], r: int) -> int:
        """Place (name, mirrored_y) left to right in row r (odd rows MX). Returns width."""
        x = 0
        for name, my in items:
            w = self.width(name)
            if r % 2 == 0:
                t = db.Trans(db.Trans.M90, x + w, r * ROW_H) if my else db.Trans(x, r * ROW_H)
            else:   # MX: origin at top of the row
                t = db.Trans(db.Trans.R180, x + w, (r + 1) * ROW_H) if my \
                    else db.Trans(db.Trans.M0, x, (r + 1) * ROW_H)
            self.top.insert(db.CellInstArray(self.cell(name).cell_index(), t))
            x += w
        return x

    def write(self, out: Path) -> str:
        """<out>/<layout>.gds: the current layout with its subtree only."""
        opt = db.SaveLayoutOptions()
        opt.select_cell(self.top.cell_index())
        self.lay.write(str(out / f"{self.top.name}.gds"), opt)
        return self.top.name

    def write_batch(self, out: Path, names: list[str], gds: str = "layouts.gds",
                    tsv: str = "layouts.tsv") -> None:
        """<out>/<gds>: top BATCH_TOP holding every layout of `names` as one instance, stacked
        in y with GAP_UM between their boxes; <out>/<tsv>: `name x1 y1 x2 y2 dx dy` (nm) per
        instance -- its box in the batch top and the shift from the layout's own coordinates.

        Every layout gets its OWN copy of each cell it places, named `<layout>@<cell>` (its top
        keeps its name): the KLayout deck runs hierarchically and reports a marker once, in the
        cell that holds it, with one example placement. A cell shared by two layouts (a kit
        cell in every row) would leave open which layout a marker in it belongs to -- a
        violation beside one damaged cell could be counted against another. With own copies a
        marker's cell names its layout, and the per-layout count equals a run on that layout
        alone (same hierarchy, nothing within GAP_UM)."""
        bl = db.Layout(); bl.dbu = self.lay.dbu
        top = bl.create_cell(BATCH_TOP)
        gap = round(GAP_UM * 1000)
        y, rows = 0, []
        for name in names:
            c = self.lay.cell(name)
            bb = c.bbox()
            if bb.empty():
                raise SystemExit(f"layout {name} is empty")
            copy = self._clone(c.cell_index(), bl, name, {})
            dx, dy = -bb.left, y - bb.bottom
            top.insert(db.CellInstArray(copy, db.Trans(dx, dy)))
            rows.append(f"{name}\t0\t{y}\t{bb.width()}\t{y + bb.height()}\t{dx}\t{dy}")
            y += bb.height() + gap
        names_seen = [c.name for c in bl.each_cell()]
        if len(set(names_seen)) != len(names_seen):
            raise SystemExit("batch layout: two cells share a name")
        bl.write(str(out / gds))
        (out / tsv).write_text("\n".join(rows) + "\n")

    def _clone(self, ci: int, bl: db.Layout, owner: str, memo: dict) -> int:
        """Copy cell `ci` of self.lay and its subtree into `bl`, the cells renamed
        `<owner>@<cell>` (the owner's top keeps its name). Returns the new cell index."""
        if ci in memo:
            return memo[ci]
        src = self.lay.cell(ci)
        if "@" in src.name:
            raise SystemExit(f"cell {src.name}: '@' separates a layout from a cell in the batch layout")
        new = bl.create_cell(src.name if src.name == owner else f"{owner}@{src.name}")
        memo[ci] = new.cell_index()
        for li in self.lay.layer_indexes():
            if not src.shapes(li).is_empty():
                new.shapes(bl.layer(self.lay.get_info(li))).insert(src.shapes(li))
        for inst in src.each_inst():
            arr = inst.cell_inst.dup()
            arr.cell_index = self._clone(inst.cell_index, bl, owner, memo)
            new.insert(arr)
        return memo[ci]


def read_boxes(tsv: Path) -> list[tuple[str, tuple[int, int, int, int], tuple[int, int]]]:
    """layouts.tsv -> [(layout, (x1, y1, x2, y2), (dx, dy))] in nm, in the file's order."""
    out = []
    for line in Path(tsv).read_text().splitlines():
        f = line.split("\t")
        if len(f) != 7:
            raise ValueError(f"{tsv}: bad line {line!r}")
        out.append((f[0], tuple(int(v) for v in f[1:5]), (int(f[5]), int(f[6]))))
    return out


def verify_batch(gds: Path, tsv: Path, top: str = BATCH_TOP) -> list[str]:
    """Problems of a batch layout against its box table (none: []): every layout of the table
    placed exactly once in the top, at its shift, its box the table's, nothing else placed
    and nothing drawn in the top itself -- so a DRC run that reports nothing for a layout has
    looked at it."""
    lay = db.Layout()
    lay.read(str(gds))
    t = lay.cell(top)
    if t is None:
        return [f"{gds.name}: no top cell {top}"]
    problems = []
    if any(not t.shapes(li).is_empty() for li in lay.layer_indexes()):
        problems.append(f"{top} holds shapes of its own")
    placed: dict[str, list] = {}
    for inst in t.each_inst():
        placed.setdefault(lay.cell(inst.cell_index).name, []).append(inst)
    rows = read_boxes(tsv)
    for name, box, (dx, dy) in rows:
        insts = placed.pop(name, [])
        if len(insts) != 1:
            problems.append(f"{name}: placed {len(insts)} times")
            continue
        i = insts[0]
        bb = i.bbox()
        if i.is_regular_array() or i.cell_inst.trans != db.Trans(dx, dy) \
                or (bb.left, bb.bottom, bb.right, bb.top) != box:
            problems.append(f"{name}: placed at {i.cell_inst.trans} box {bb}, the table says {dx},{dy} {box}")
    problems += [f"{name}: placed but not in {tsv.name}" for name in placed]
    return problems


def write_outcomes(checks, reports: Path) -> None:
    """Beside each batch record (<stage>__<tool>__<target>.json), its outcome: pass, fail or
    error (no verdict, which the JSON record shows only as a failure). The planted rows'
    judge (flows/drc/edges.py) reads it, so that a row without a verdict is never a catch."""
    reports = Path(reports)
    reports.mkdir(parents=True, exist_ok=True)
    for c in checks:
        out = "error" if c.no_verdict else "pass" if c.ok and c.errors == 0 else "fail"
        (reports / f"{c.stage}__{c.tool}__{c.target}.outcome").write_text(out + "\n")


def euler_circuit(nodes: list) -> list:
    """Hierholzer on the complete digraph with self loops: visits every ordered pair once."""
    out_edges = {n: list(nodes) for n in nodes}
    stack, path = [nodes[0]], []
    while stack:
        v = stack[-1]
        if out_edges[v]:
            stack.append(out_edges[v].pop())
        else:
            path.append(stack.pop())
    return path[::-1]


def layout_names(cells: list[str]) -> list[str]:
    """The layouts main() writes, in order (single source for make and the summary)."""
    taps = [c for c in cells if "__tap_" in c]
    return [f"row__{c}" for c in cells] + ["abut"] + (["owntap"] if taps else []) \
        + [f"alone__{c}" for c in cells]


def build_row(b: Builder, c: str, name: str | None = None) -> None:
    b.new(name or f"row__{c}")
    items = [(KIT_TAP, False), (KIT + "inv_1", False), (c, False), (KIT + "conb_1", False),
             (c, True), (KIT + "fill_1", False), (KIT + "decap_4", False), (KIT_TAP, False)]
    for r in (0, 1):
        b.row(items, r)


def build_abut(b: Builder, cells: list[str]) -> None:
    b.new("abut")
    seq = euler_circuit([(c, my) for c in cells for my in (False, True)])
    chunks, cur, cur_w = [], [], 0
    for item in seq:
        w = b.width(item[0])
        if cur and cur_w + w > CHUNK_UM * 1000:
            chunks.append(cur)
            cur, cur_w = [cur[-1]], b.width(cur[-1][0])   # overlap: keep the last pair
        cur.append(item); cur_w += w
    chunks.append(cur)
    rows, row, row_w = [], [], 0
    for ch in chunks:
        w = sum(b.width(n) for n, _ in ch)
        if row and row_w + w > ROW_UM * 1000:
            rows.append(row + [(KIT_TAP, False)]); row, row_w = [], 0
        row += [(KIT_TAP, False)] + ch; row_w += w
    rows.append(row + [(KIT_TAP, False)])
    for r, items in enumerate(rows):
        b.row(items, r)
    pairs = {(a, bb) for a, bb in zip(seq, seq[1:])}
    assert len(pairs) == (2 * len(cells)) ** 2, "abutment coverage incomplete"
    print(f"abut: {len(pairs)} ordered (cell,orient) pairs, {len(rows)} rows, {len(chunks)} chunks")


def build_owntap(b: Builder, taps: list[str], others: list[str]) -> None:
    b.new("owntap")
    # every non-tap cell in R0 and in MY, with kit cells, cut into <= CHUNK_UM runs; the
    # runs are separated only by our taps (alternating first/last tap, R0/MY)
    mid = [(KIT + "inv_1", False)] + [(c, False) for c in others] + [(KIT + "decap_4", False)] \
        + [(c, True) for c in reversed(others)] + [(KIT + "conb_1", True)]
    runs, cur, cur_w = [], [], 0
    for it in mid:
        w = b.width(it[0])
        if cur and cur_w + w > CHUNK_UM * 1000:
            runs.append(cur); cur, cur_w = [], 0
        cur.append(it); cur_w += w
    runs.append(cur)
    tapseq = [(taps[0], False), (taps[-1], True), (taps[-1], False), (taps[0], True)]
    rows_items, row, row_w = [], [], 0
    for k, run in enumerate(runs):
        w = sum(b.width(n) for n, _ in run)
        if row and row_w + w > ROW_UM * 1000:
            rows_items.append(row + [tapseq[k % 4]]); row, row_w = [], 0
        row += [tapseq[k % 4]] + run; row_w += w
    rows_items.append(row + [tapseq[len(runs) % 4]])
    w = 0
    for r in range(max(2, len(rows_items))):
        w = max(w, b.row(rows_items[r % len(rows_items)], r))
    print(f"owntap: {len(runs)} runs, {max(2, len(rows_items))} rows, width {w / 1000:.2f} um")


def build_alone(b: Builder, c: str) -> None:
    """The cell with nothing of its own kind beside it and one row only: its rails are shared
    with no copy of itself (a twin's rail cut at the same x would cover a damaged one). A cell
    that is not a tap sits between two kit taps (its wells need them: nwell.4, LU.2/LU.3);
    a tap of ours stands by itself (it must tap its own wells)."""
    b.new(f"alone__{c}")
    b.row([(c, False)] if "__tap_" in c else [(KIT_TAP, False), (c, False), (KIT_TAP, False)], 0)


def build_edges(b: Builder, cells: list[str]):
    """The planted rows of flows/drc/edges.py (a space just below / exactly at a rule of the
    kit, in one cell of the profile): each a row__<cell> arrangement of its own damaged copy,
    named <cell>__<layer>_<side>. Yields, per layout built, the line saying what was planted."""
    import edges
    for p in edges.plan(cells, b.ours):
        for side in edges.SIDES:
            name = f"{p['cell']}__{p['kind']}_{p['layer']}_{side}"
            b.copied[name] = edges.damaged_copy(b.ours.cell(p["cell"]), b.lay, name, p["gds"],
                                                p["fill"][side] if "fill" in p else None,
                                                p["cut"][side] if "cut" in p else None)
            if p["kind"] in ("cell", "width"):
                build_row(b, name, edges.layout_name(p["layer"], side, p["kind"]))
            else:        # abut: the damaged copy between two clean ones, its grown side to the right
                b.new(edges.layout_name(p["layer"], side, p["kind"]))
                for r in (0, 1):
                    b.row([(KIT_TAP, False), (p["cell"], False), (name, False), (p["cell"], False), (KIT_TAP, False)], r)
            yield edges.describe(p, side)


def build(prof_dir: Path, out: Path, names: list[str] | None = None, batch_only: bool = False,
          with_edges: bool = False) -> list[str]:
    """Build the layouts `names` (default: every layout of the profile, layout_names) of the
    profile folder's cells into `out`: layouts.gds + layouts.tsv (the batch), layouts.txt and,
    unless batch_only, one <layout>.gds each. Returns the names built. with_edges: the planted
    rows of flows/drc/edges.py too (in the batch and as their own GDS; not in layouts.txt,
    which lists the library's layouts), what was planted in <out>/edges.txt."""
    out.mkdir(parents=True, exist_ok=True)
    ours = db.Layout(); ours.read(str(prof_dir / "wicktap.gds"))
    kit = db.Layout(); kit.read(str(KIT_GDS))
    cells = read_cells(prof_dir)
    taps = [c for c in cells if "__tap_" in c]
    others = [c for c in cells if c not in taps]
    want = layout_names(cells) if names is None else list(names)
    b = Builder(ours, kit)
    for name in want:
        if name.startswith("row__"):
            build_row(b, name[len("row__"):])
        elif name == "abut":
            build_abut(b, cells)
        elif name == "owntap" and taps:
            build_owntap(b, taps, others)
        elif name.startswith("alone__"):
            build_alone(b, name[len("alone__"):])
        else:
            raise SystemExit(f"no layout named {name} for {prof_dir}")
        if not batch_only:
            b.write(out)
    assert b.made == want, (b.made, want)
    planted = []
    if with_edges:
        for line in build_edges(b, cells):
            planted.append(line)
            print(f"EDGE {line}")
            if not batch_only:
                b.write(out)
        (out / "edges.txt").write_text("".join(f"{l}\n" for l in planted))
    b.write_batch(out, b.made)
    (out / "layouts.txt").write_text("\n".join(want) + "\n")
    return want


def main(prof_dir: Path, out: Path, with_edges: bool = False):
    made = build(prof_dir, out, with_edges=with_edges)
    assert made == layout_names(read_cells(prof_dir)), made
    print(f"LAYOUTS {len(made)} written to {out} (batch: {out / 'layouts.gds'}, top {BATCH_TOP})")
    print("CHECK-COMPLETE layouts/klayout/build")


if __name__ == "__main__":
    if sys.argv[1] == "--names":          # --names BUILD/PROFILE: print layout names (for make)
        print(" ".join(layout_names(read_cells(Path(sys.argv[2])))))
    else:                                 # BUILD/PROFILE OUTDIR [--edges]
        main(Path(sys.argv[1]), Path(sys.argv[2]), "--edges" in sys.argv[3:])
