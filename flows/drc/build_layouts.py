#!/usr/bin/env python3
"""Build DRC test layouts from our merged GDS plus kit cells (kit cells only *placed*).

Usage: $PYTHON_EXE flows/drc/build_layouts.py BUILD/PROFILE OUTDIR
       $PYTHON_EXE flows/drc/build_layouts.py --names BUILD/PROFILE   (list for make)
Writes OUTDIR/<layout>.gds (top cell = <layout>) and OUTDIR/layouts.txt:
  row__<cell>   two rows (2nd MX, shares VPWR at y=2.72):
                kit tap | kit inv_1 | CELL | kit conb_1 | CELL(MY) | kit fill_1 | kit decap_4 | kit tap
  abut          every (cell, R0|MY) directly right of every (cell, R0|MY) incl. itself
                (Euler circuit over the 2N nodes), cut into <= CHUNK_UM chunks between kit
                taps (chunks overlap by one cell so no adjacency is lost), rows stacked with
                alternate MX (rail sharing both VPWR and VGND)
  owntap        two rows tapped only by OUR tap cells, mixed with kit cells (our taps must
                satisfy nwell.4 / LU.2 / LU.3 for their neighbours)
  lone__<tap>   each of our tap cells alone (a tap must be full-DRC clean by itself)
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


class Builder:
    def __init__(self, ours: db.Layout, kit: db.Layout):
        self.ours, self.kit = ours, kit

    def new(self, name: str):
        self.lay = db.Layout(); self.lay.dbu = 0.001
        self.top = self.lay.create_cell(name)
        self.copied: dict[str, db.Cell] = {}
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
        c = self.cell(name)
        box = c.bbox_per_layer(self.lay.layer(81, 4))
        if box.empty():
            raise SystemExit(f"{name}: no areaid.standardc 81/4 box")
        return box.width()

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

    def write(self, out: Path):
        self.lay.write(str(out / f"{self.top.name}.gds"))
        return self.top.name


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
        + [f"lone__{t}" for t in taps]


def main(prof_dir: Path, out: Path):
    out.mkdir(parents=True, exist_ok=True)
    ours = db.Layout(); ours.read(str(prof_dir / "wicktap.gds"))
    kit = db.Layout(); kit.read(str(KIT_GDS))
    cells = read_cells(prof_dir)
    taps = [c for c in cells if "__tap_" in c]
    others = [c for c in cells if c not in taps]
    b = Builder(ours, kit)
    made = []
    tap = KIT + "tapvpwrvgnd_1"

    # (a) per-cell rows
    for c in cells:
        b.new(f"row__{c}")
        items = [(tap, False), (KIT + "inv_1", False), (c, False), (KIT + "conb_1", False),
                 (c, True), (KIT + "fill_1", False), (KIT + "decap_4", False), (tap, False)]
        for r in (0, 1):
            b.row(items, r)
        made.append(b.write(out))

    # (b) abutment array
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
            rows.append(row + [(tap, False)]); row, row_w = [], 0
        row += [(tap, False)] + ch; row_w += w
    rows.append(row + [(tap, False)])
    for r, items in enumerate(rows):
        b.row(items, r)
    pairs = {(a, bb) for a, bb in zip(seq, seq[1:])}
    assert len(pairs) == (2 * len(cells)) ** 2, "abutment coverage incomplete"
    made.append(b.write(out))
    print(f"abut: {len(pairs)} ordered (cell,orient) pairs, {len(rows)} rows, {len(chunks)} chunks")

    # (c) rows tapped only by our taps, mixed with kit cells
    if taps:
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
        made.append(b.write(out))
        print(f"owntap: {len(runs)} runs, {max(2, len(rows_items))} rows, width {w / 1000:.2f} um")

    # (d) lone taps
    for t in taps:
        b.new(f"lone__{t}")
        b.row([(t, False)], 0)
        made.append(b.write(out))

    assert made == layout_names(cells), (made, layout_names(cells))
    (out / "layouts.txt").write_text("\n".join(made) + "\n")
    print(f"LAYOUTS {len(made)} written to {out}")
    print("CHECK-COMPLETE layouts/klayout/build")


if __name__ == "__main__":
    if sys.argv[1] == "--names":          # --names BUILD/PROFILE: print layout names (for make)
        print(" ".join(layout_names(read_cells(Path(sys.argv[2])))))
    else:
        main(Path(sys.argv[1]), Path(sys.argv[2]))
