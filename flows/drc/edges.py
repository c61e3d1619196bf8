#!/usr/bin/env python3
"""DRC in cells at the edge of a spacing rule: one space planted just below the rule and the
same space exactly at the rule, judged by the sign-off's own DRC (issue 17).

Usage: $PYTHON_EXE flows/drc/edges.py plan BUILD/PROFILE          (what would be planted, no tool)
       $PYTHON_EXE flows/drc/edges.py judge CHECKS LAYOUTS TOOL LAYOUT  (a planted row's verdict)

Each rule of EDGES is taken by name from the generator's rule table (crates/tech/src/rules.tsv,
the kit minimum: what both DRC tools check). For each, one cell of the profile gets one space of
that layer narrowed to (rule - BELOW_NM) in one copy and to exactly the rule in another; each
copy goes into a row layout of its own (`edge__<layer>_below`, `edge__<layer>_at`: the
row__<cell> arrangement, the damaged copy beside kit cells, R0 and MY, two rows; kind `abut`:
`edge__abut_<layer>_*`, a shape grown toward the cell's right edge so that the space to the
next copy of the cell across the boundary is planted, in kit tap | CELL | copy | CELL | kit tap,
two rows -- the KLayout deck, hierarchical, sees that pair in two instances; kind `width`:
`edge__width_<layer>_*`, a neck cut into one straight piece of the layer down to the width
rule or 5 nm less, row__<cell> arrangement) and these
layouts go into the sign-off's batch layout of that profile (flows/drc/build_layouts.py
--edges), so the one Magic drc(full) run and the one KLayout deck run (-rd feol=1 beol=1
offgrid=1) that sign off the profile judge them too, each attributed to its own box -- no
tool launch of their own. The sign-off's summary expects only the library's layouts; the
planted rows' records are judged after the sign-off by `judge` (flows/drc/checks.mk): the row
below the rule must FAIL for that rule in both tools, the row at the rule must PASS both.

Where to plant: in cells.txt order, the first cell and the first space of the layer (the
narrowest above the rule first) whose narrowed copies are clean except for the planted space,
checked on the cell alone before any tool runs: at the rule, no space, notch or width below the
kit minimum on the layer; below it, the planted pair is the only space under the rule and it
measures exactly rule - BELOW_NM; the grown piece stays `MARGIN_NM` inside the cell's side edges
(the row's neighbours) and, for poly, that far from diffusion and tap (no new device, no
poly.4); grown diffusion keeps poly, implant edges and the nwell edge at their kit rules and
taps MARGIN_NM away (diff_fill_ok). For `abut` the same holds for three copies side by side. A profile with no such place for a rule is an error of the build, never a skip.

judge prints the record's rule lines and the planted space, then `EDGE <tool> <layout> PASS`
(exit 0), `... FAIL` (exit 1) or `... NO-VERDICT` (exit 2: the record or its outcome missing,
or the batch gave no verdict -- never a catch: its lines name no rule).
"""
from __future__ import annotations

import json
import sys
from pathlib import Path
from typing import TYPE_CHECKING

if TYPE_CHECKING:                    # klayout is imported where a layout is built: `judge` needs
    import klayout.db as db          # none (it runs 12 times after the sign-off)

REPO = Path(__file__).resolve().parents[2]
RULES_TSV = REPO / "crates/tech/src/rules.tsv"
BELOW_NM = 5                 # the just-past case: this far under the rule (the kit's 5 nm grid)
GRID_NM = 5
MARGIN_NM = 300              # the grown piece keeps this far from the cell's sides (and poly from diff)
SEARCH_NM = 2000             # spaces up to this wide are candidates
# (layer name in layout names, GDS layer, rule name in rules.tsv, kind): kind `cell` narrows a
# space inside one cell; `abut` the space across the boundary of two abutted copies of a cell
EDGES = [("li", (67, 20), "li.space", "cell"), ("met1", (68, 20), "met1.space", "cell"),
         ("poly", (66, 20), "poly.space", "cell"), ("diff", (65, 20), "diff.space", "cell"),
         ("li", (67, 20), "li.space", "abut"), ("poly", (66, 20), "poly.space", "abut"),
         ("li", (67, 20), "li.width", "width"), ("met1", (68, 20), "met1.width", "width")]
SPACE_RULE = {"li": "li.space", "met1": "met1.space", "poly": "poly.space", "diff": "diff.space"}
AREA_RULE = {"li": "li.area", "met1": "met1.area"}
CONTACTS = [(66, 44), (67, 44), (68, 44)]      # licon, mcon, via
CONTACT_MARGIN_NM = 100      # a neck keeps this far from contacts: past every enclosure rule (li.5 80, met1.5 60)
WIDTH_RULE = {"li": "li.width", "met1": "met1.width", "poly": "poly.width", "diff": "diff.width"}
DIFF, TAP, AREAID, POLY = (65, 20), (65, 44), (81, 4), (66, 20)
NWELL, NSDM, PSDM = (64, 20), (93, 44), (94, 20)
SIDES = ("below", "at")


def rules() -> dict[str, tuple[str, int]]:
    """rules.tsv: name -> (kit rule id, kit minimum in nm)."""
    out = {}
    for line in RULES_TSV.read_text().splitlines():
        if line.startswith("#") or not line.strip():
            continue
        f = line.split("\t")
        out[f[0]] = (f[1], int(f[4]))
    return out


def layout_name(layer: str, side: str, kind: str = "cell") -> str:
    return f"edge__{layer}_{side}" if kind == "cell" else f"edge__{kind}_{layer}_{side}"


def names() -> list[str]:
    """The planted layouts, in build order."""
    return [layout_name(layer, s, kind) for layer, _, _, kind in EDGES for s in SIDES]


def _reg(cell: db.Cell, gds: tuple[int, int]) -> db.Region:
    import klayout.db as db
    return db.Region(cell.begin_shapes_rec(cell.layout().layer(*gds))).merged()


def _fill(ep: db.EdgePair, gap: int) -> db.Box | None:
    """The piece that grows the first shape of a facing pair toward the other until `gap` nm
    are left (None: the pair does not face along x or y)."""
    import klayout.db as db
    a, b = ep.first.bbox(), ep.second.bbox()
    box, d = a + b, ep.distance()
    if box.width() == d and box.height() > 0:          # a horizontal gap
        return db.Box(a.left, box.bottom, b.left - gap, box.top) if a.left < b.left \
            else db.Box(b.left + gap, box.bottom, a.left, box.top)
    if box.height() == d and box.width() > 0:          # a vertical gap
        return db.Box(box.left, a.bottom, box.right, b.bottom - gap) if a.bottom < b.bottom \
            else db.Box(box.left, b.bottom + gap, box.right, a.bottom)
    return None


def _pairs(r: db.Region, limit: int) -> list[db.EdgePair]:
    """Every pair of the layer closer than `limit` (between shapes and notches), Euclidean."""
    import klayout.db as db
    return list(r.space_check(limit, False, db.Metrics.Euclidian).each())


def _clean_plant(at: db.Region, below: db.Region, rule: int, width: int) -> bool:
    """The copy at the rule has no pair below it and neither copy a width below `width`; the copy
    below it has exactly one pair, exactly BELOW_NM under the rule."""
    if _pairs(at, rule) or list(at.width_check(width).each()) or list(below.width_check(width).each()):
        return False
    bad = _pairs(below, rule)
    return len(bad) == 1 and bad[0].distance() == rule - BELOW_NM


def plant_in(cell: db.Cell, layer: str, gds: tuple[int, int], rule: int, width: int) -> dict | None:
    """The place in `cell` (flattened) where the space can be planted cleanly: {"fill": {side:
    Box}, "was": nm} or None."""
    import klayout.db as db
    r = _reg(cell, gds)
    area = cell.bbox_per_layer(cell.layout().layer(*AREAID))
    # diffusion keeps its neighbours by their rules (diff_fill_ok), the others MARGIN_NM from diff/tap
    keep_out = _reg(cell, DIFF) + _reg(cell, TAP) if layer == "poly" else db.Region()
    if _pairs(r, rule):                 # already below the rule: not a clean starting point
        return None
    cands = sorted(r.space_check(SEARCH_NM, False, db.Metrics.Projection).each(), key=lambda e: e.distance())
    for ep in cands:
        d = ep.distance()
        if d <= rule:
            continue
        fills = {"at": _fill(ep, rule), "below": _fill(ep, rule - BELOW_NM)}
        if any(f is None or f.empty() for f in fills.values()):
            continue
        f_at, f_below = fills["at"], fills["below"]
        if f_below.left < area.left + MARGIN_NM or f_below.right > area.right - MARGIN_NM:
            continue
        if not keep_out.interacting(db.Region(f_below.enlarged(MARGIN_NM, MARGIN_NM))).is_empty():
            continue
        if layer == "diff" and not diff_fill_ok(cell, f_at):
            continue
        at, below = (r + db.Region(f_at)).merged(), (r + db.Region(f_below)).merged()
        if not _clean_plant(at, below, rule, width):
            continue
        return {"fill": fills, "was": d}
    return None


def plant_abut(cell: db.Cell, layer: str, gds: tuple[int, int], rule: int, width: int) -> dict | None:
    """The place where a shape of `cell` (flattened) grows toward its right edge so that, with a
    copy of the cell abutted on its right (R0), the space across the boundary is planted
    cleanly: checked on the three copies side by side (the grown one in the middle, as in the
    row), {"fill": {side: Box}, "was": nm} or None. The grown piece stays inside its cell."""
    import klayout.db as db
    r = _reg(cell, gds)
    w = cell.bbox_per_layer(cell.layout().layer(*AREAID)).right
    if _pairs(r, rule) or cell.bbox_per_layer(cell.layout().layer(*AREAID)).left != 0:
        return None
    keep = _reg(cell, DIFF) + _reg(cell, TAP) if layer == "poly" else db.Region()
    keep_out = keep.moved(w, 0) + keep.moved(2 * w, 0)

    def row(fill: db.Box | None) -> db.Region:
        mid = r + db.Region(fill) if fill is not None else r
        return (r + mid.moved(w, 0) + r.moved(2 * w, 0)).merged()

    if _pairs(row(None), rule):         # the clean cell does not abut itself cleanly
        return None
    cands = sorted(r.separation_check(r.moved(w, 0), SEARCH_NM, False, db.Metrics.Projection).each(),
                   key=lambda e: e.distance())
    for ep in cands:
        d = ep.distance()
        a, b = ep.first.bbox(), ep.second.bbox()
        box = a + b
        if d <= rule or box.width() != d or box.height() <= 0 or not a.left < b.left:
            continue                     # a horizontal gap, the cell's own shape on the left
        fills = {"at": db.Box(a.left, box.bottom, b.left - rule, box.top),
                 "below": db.Box(a.left, box.bottom, b.left - rule + BELOW_NM, box.top)}
        if fills["below"].right > w or fills["at"].empty():
            continue
        fw = fills["below"].moved(w, 0)
        if not keep_out.interacting(db.Region(fw.enlarged(MARGIN_NM, MARGIN_NM))).is_empty():
            continue
        at, below = row(fills["at"]), row(fills["below"])
        if not _clean_plant(at, below, rule, width):
            continue
        return {"fill": fills, "was": d}
    return None


def diff_fill_ok(cell: db.Cell, fill: db.Box) -> bool:
    """Grown diffusion stays plain S/D diffusion of its own kind, each neighbour at least its
    kit rule away (rules.tsv by name): poly (poly.space_diff: no new gate), tap (MARGIN_NM),
    inside one implant (implant.enc_diff) and inside the nwell (nwell.enc_pdiff) or outside it
    (nwell.space_ndiff)."""
    import klayout.db as db
    tab = {k: v for k, (_, v) in rules().items()}

    def grown(d: int) -> db.Region:
        return db.Region(fill.enlarged(d, d))

    if not _reg(cell, POLY).interacting(grown(tab["poly.space_diff"])).is_empty() \
            or not _reg(cell, TAP).interacting(grown(MARGIN_NM)).is_empty():
        return False
    imp = grown(tab["implant.enc_diff"])
    if not any((imp - _reg(cell, i)).is_empty() for i in (NSDM, PSDM)):
        return False
    nwell = _reg(cell, NWELL)
    return (grown(tab["nwell.enc_pdiff"]) - nwell).is_empty() or (grown(tab["nwell.space_ndiff"]) & nwell).is_empty()


def plant_width(cell: db.Cell, layer: str, gds: tuple[int, int], rule: int, space: int, area: int) -> dict | None:
    """A neck in one straight piece of the layer in `cell` (flattened): a stretch 2 x rule long
    in its middle cut from one side down to `rule` (at) or rule - BELOW_NM (below) wide, the cut
    reaching the shape's outline on that side, CONTACT_MARGIN_NM from every contact and
    MARGIN_NM from the cell's sides; clean except for the neck (no space, notch or area below the kit minimum, nothing
    split). {"cut": {side: Box}, "was": nm} or None."""
    import klayout.db as db
    r = _reg(cell, gds)
    area_box = cell.bbox_per_layer(cell.layout().layer(*AREAID))
    keep_out = db.Region()
    for c in CONTACTS:
        keep_out += _reg(cell, c)
    if _pairs(r, space) or list(r.width_check(rule).each()):
        return None
    n = r.count()
    boxes = sorted((b for p in r.each() for b in (q.bbox() for q in p.decompose_trapezoids())),
                   key=lambda b: (-min(b.width(), b.height()), b.left, b.bottom))
    for b in boxes:
        horiz = b.width() >= b.height()
        w, length = (b.height(), b.width()) if horiz else (b.width(), b.height())
        neck = 2 * rule
        if w <= rule or length < neck + 2 * MARGIN_NM:
            continue
        c0 = (b.left + b.right) // 2 if horiz else (b.bottom + b.top) // 2
        c0 -= c0 % GRID_NM                   # on the kit's grid (offgrid is checked too)
        for far in (True, False):            # cut from the top/right side, else bottom/left
            cuts = {}
            for side, keep in (("at", rule), ("below", rule - BELOW_NM)):
                if horiz:
                    cuts[side] = db.Box(c0 - neck // 2, b.bottom + keep, c0 + neck // 2, b.top) if far \
                        else db.Box(c0 - neck // 2, b.bottom, c0 + neck // 2, b.top - keep)
                else:
                    cuts[side] = db.Box(b.left + keep, c0 - neck // 2, b.right, c0 + neck // 2) if far \
                        else db.Box(b.left, c0 - neck // 2, b.right - keep, c0 + neck // 2)
            cb = cuts["below"]
            outside = (db.Box(cb.left, cb.top, cb.right, cb.top + 1) if far else db.Box(cb.left, cb.bottom - 1, cb.right, cb.bottom)) \
                if horiz else (db.Box(cb.right, cb.bottom, cb.right + 1, cb.top) if far else db.Box(cb.left - 1, cb.bottom, cb.left, cb.top))
            if not (db.Region(outside) & r).is_empty():
                continue                      # the cut side is not the shape's outline
            if not keep_out.interacting(db.Region(cb.enlarged(CONTACT_MARGIN_NM, CONTACT_MARGIN_NM))).is_empty() \
                    or cb.left < area_box.left + MARGIN_NM or cb.right > area_box.right - MARGIN_NM:
                continue
            at, below = (r - db.Region(cuts["at"])).merged(), (r - db.Region(cuts["below"])).merged()
            if at.count() != n or below.count() != n or _pairs(at, space) or _pairs(below, space) \
                    or list(at.width_check(rule).each()) \
                    or (area and any(p.area() < area for p in below.each())):
                continue
            bad = list(below.width_check(rule).each())
            if not bad or any(e.distance() != rule - BELOW_NM for e in bad):
                continue
            return {"cut": cuts, "was": w}
    return None


def plan(cells: list[str], ours: db.Layout) -> list[dict]:
    """For every rule of EDGES, the first cell (cells.txt order) where it plants cleanly:
    [{"layer", "gds", "rule", "rule_id", "rule_name", "kind", "cell", "was", "fill": {side: Box}}]."""
    import klayout.db as db
    tab = rules()
    out = []
    for layer, gds, rname, kind in EDGES:
        rid, rule = tab[rname]
        width = tab[WIDTH_RULE[layer]][1] if kind != "width" else rule
        hit = None
        for c in cells:
            src = ours.cell(c)
            if src is None:
                raise SystemExit(f"{c} not in the library GDS")
            lay = db.Layout(); lay.dbu = ours.dbu
            flat = lay.create_cell(c)
            flat.copy_tree(src)
            flat.flatten(True)
            if kind == "width":
                p = plant_width(flat, layer, gds, rule, tab[SPACE_RULE[layer]][1],
                                tab[AREA_RULE[layer]][1] if layer in AREA_RULE else 0)
            else:
                p = (plant_in if kind == "cell" else plant_abut)(flat, layer, gds, rule, width)
            if p:
                hit = {"layer": layer, "gds": gds, "rule": rule, "rule_id": rid, "rule_name": rname, "kind": kind,
                       "cell": c, **p}
                break
        if hit is None:
            raise SystemExit(f"no cell of the profile has a {layer} {'width' if kind == 'width' else 'space'} ({kind}) that narrows cleanly "
                             f"to {rname} = {rule} nm")
        out.append(hit)
    return out


def damaged_copy(src: db.Cell, into: db.Layout, name: str, gds: tuple[int, int], fill: db.Box | None,
                 cut: db.Box | None = None) -> db.Cell:
    """A flattened copy of `src` named `name` in `into`, the layer's shapes merged with `fill`
    (a space narrowed) or with `cut` taken out (a width narrowed)."""
    import klayout.db as db
    c = into.create_cell(name)
    c.copy_tree(src)
    c.flatten(True)
    li = into.layer(*gds)
    r = db.Region(c.shapes(li))
    r = (r + db.Region(fill)).merged() if fill is not None else (r - db.Region(cut)).merged()
    if cut is not None:
        # a pin shape (datatype 16) over the cut: Magic reads it as the metal itself (it would
        # fill the neck back), so the cut goes through it too
        pin = into.layer(gds[0], 16)
        pr = db.Region(c.shapes(pin))
        if not pr.is_empty():
            c.shapes(pin).clear()
            c.shapes(pin).insert((pr - db.Region(cut)).merged())
    c.shapes(li).clear()
    c.shapes(li).insert(r)
    return c


def describe(p: dict, side: str) -> str:
    gap = p["rule"] - (BELOW_NM if side == "below" else 0)
    if p["kind"] == "width":
        return (f"{layout_name(p['layer'], side, p['kind'])}: {p['cell']} {p['layer']} width {p['was']} nm -> {gap} nm "
                f"in a neck ({p['rule_name']} = {p['rule_id']} {p['rule']} nm{f' - {BELOW_NM}' if side == 'below' else ''}) "
                f"cut {p['cut'][side]}")
    where = "" if p["kind"] == "cell" else " across its right edge to an abutted copy"
    return (f"{layout_name(p['layer'], side, p['kind'])}: {p['cell']} {p['layer']} space{where} {p['was']} nm -> {gap} nm "
            f"({p['rule_name']} = {p['rule_id']} {p['rule']} nm{f' - {BELOW_NM}' if side == 'below' else ''}) "
            f"grown by {p['fill'][side]}")


def judge(checks: Path, layouts: Path, tool: str, layout: str) -> int:
    """A planted row's verdict from the sign-off batch's record of it and its outcome."""
    rec, outc = checks / f"drc__{tool}__{layout}.json", checks / f"drc__{tool}__{layout}.outcome"
    planted = layouts / "edges.txt"
    for line in planted.read_text().splitlines() if planted.exists() else []:
        if line.startswith(layout + ":"):
            print(f"PLANTED {line}")
    try:
        r = json.loads(rec.read_text())
        outcome = outc.read_text().strip()
    except (OSError, ValueError) as e:
        print(f"EDGE {tool} {layout} NO-VERDICT: record or outcome missing ({e})")
        return 2
    if outcome not in ("pass", "fail"):
        print(f"EDGE {tool} {layout} NO-VERDICT: the batch gave this layout no verdict ({outcome})")
        return 2
    for d in r["detail"]:
        print(d)
    print(f"EDGE {tool} {layout} errors={r['errors']} {outcome.upper()}")
    return 0 if outcome == "pass" else 1


if __name__ == "__main__":
    if sys.argv[1] == "plan":
        sys.path.insert(0, str(REPO / "flows/lib"))
        from flowlib import read_cells
        import klayout.db as db
        prof = Path(sys.argv[2])
        ours = db.Layout(); ours.read(str(prof / "wicktap.gds"))
        for p in plan(read_cells(prof), ours):
            for s in SIDES:
                print(describe(p, s))
        sys.exit(0)
    if sys.argv[1] == "judge":
        sys.exit(judge(Path(sys.argv[2]), Path(sys.argv[3]), sys.argv[4], sys.argv[5]))
    print(__doc__)
    sys.exit(2)
