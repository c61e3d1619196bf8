#!/usr/bin/env python3
"""Kit KLayout deck sky130A_mr.drc with feol/beol/offgrid on; result from the .lyrdb.

Usage: $PYTHON_EXE flows/drc/klayout_drc.py GDS TOP WORKDIR REPORTS PROFILE
       $PYTHON_EXE flows/drc/klayout_drc.py --batch LAYOUTS.gds LAYOUTS.tsv WORKDIR REPORTS PROFILE
The deck exits 0 with violations and even without writing a report, so: the old report is
deleted first, the new one must exist, be complete XML, name TOP, and the log must show
that all three sections (FEOL, BEOL, OFFGRID) ran; else no verdict, an ERROR (exit 2, no
CHECK-COMPLETE line). Exit 1: a FAIL, its markers counted per rule. Threads: env KL_THREADS
(default 1, make -j provides the parallelism).

--batch: ONE deck run over the batch layout of flows/drc/build_layouts.py (top `layouts`, every
layout an instance GAP_UM apart, each with its own copies of the cells it places, named
`<layout>@<cell>`). The deck runs hierarchically and reports a marker once, in the cell that
holds it, with the path of one placement; the marker is taken through that path into the
batch top and attributed to the layout whose box (LAYOUTS.tsv) holds it -- which must be the
layout that owns the cell. Each layout gets its own record `drc/klayout/<layout>`, its count
its markers (what a run on that layout alone reports: same cells, same hierarchy). A marker
inside no layout's box, in another layout's box than its cell's, or without a placement is
not dropped: every record of the run then has no verdict.
"""
from __future__ import annotations

import collections
import os
import re
import sys
import xml.etree.ElementTree as ET
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "lib"))
from flowlib import Check, KLAYOUT_DECK, finish_all, run  # noqa: E402

SECTIONS = ("FEOL section", "BEOL section", "OFFGRID-ANGLES section")


def run_deck(gds: Path, top: str, wd: Path):
    """Run the deck on GDS/TOP in wd (its own folder: parallel runs share no cwd).
    Returns (run result, report path, parsed XML root or None, problems: list[str])."""
    wd = wd.resolve()
    wd.mkdir(parents=True, exist_ok=True)
    rep = wd / f"{top}.lyrdb"
    rep.unlink(missing_ok=True)
    # -b is -zz -nc -rx; the two that keep the user's KLayout setup out are stated anyway:
    # -nc no configuration file, -rx no autorun macros (~/.klayout/macros, KLAYOUT_PATH)
    cmd = ["klayout", "-b", "-zz", "-nc", "-rx", "-r", str(KLAYOUT_DECK),
           "-rd", f"input={Path(gds).resolve()}", "-rd", f"top_cell={top}",
           "-rd", f"report={rep}",            # absolute: relative is taken from the GDS dir
           "-rd", "feol=1", "-rd", "beol=1", "-rd", "offgrid=1",
           "-rd", f"thr={os.environ.get('KL_THREADS', '1')}"]
    res = run(cmd, wd / "klayout.log", cwd=wd)
    missing = [s for s in SECTIONS if s not in res.log]
    try:
        root = ET.parse(rep).getroot()
        rep_top = (root.findtext("top-cell") or "").strip()
    except (FileNotFoundError, ET.ParseError) as e:
        root, rep_top = None, f"<{e}>"
    problems = []
    if res.rc != 0 or missing or root is None or rep_top != top:
        problems.append(f"incomplete run rc={res.rc} missing={missing} report_top={rep_top!r} "
                        f"log={res.log_path}")
    return res, rep, root, problems


def main(gds: str, top: str, workdir: str, reports: str, profile: str) -> int:
    chk = Check("drc", "klayout", top, profile)
    res, rep, root, problems = run_deck(Path(gds), top, Path(workdir) / f"klayout_{top}")
    chk.seconds = res.seconds
    if problems:            # no verdict: the check's ERROR (exit 2, no CHECK-COMPLETE line), never a FAIL
        return chk.error_exit(Path(reports), problems)
    desc = {c.findtext("name"): (c.findtext("description") or "") for c in root.iter("category")}
    per_rule = collections.defaultdict(list)
    for item in root.iter("item"):
        cat = (item.findtext("category") or "?").strip("'")
        val = item.find("values/value")
        per_rule[cat].append((val.text or "") if val is not None else "")
    chk.errors = sum(len(v) for v in per_rule.values())
    for cat, vals in sorted(per_rule.items()):
        locs = "; ".join(v.split(":", 1)[-1].strip()[:80] for v in vals[:3])
        chk.detail.append(f"{desc.get(cat, cat)}  x{len(vals)}  @um {locs}")
    chk.ok = True
    return chk.finish(Path(reports))


# ------------------------------------------------------------------ the batch
def _geometry(v):
    """The geometric object of an rdb value (None for a string/float value)."""
    for test, get in (("is_box", "box"), ("is_polygon", "polygon"), ("is_edge_pair", "edge_pair"),
                      ("is_edge", "edge"), ("is_path", "path"), ("is_text", "text")):
        if getattr(v, test)():
            return getattr(v, get)()
    return None


def _to_top(rdb_db, cell_id: int, top: str):
    """The transformation from an rdb cell into the top along its (first) recorded placement;
    None if the chain ends before the top."""
    import klayout.db as db
    t = db.DCplxTrans()
    for _ in range(64):                        # deeper than any layout we build
        c = rdb_db.cell_by_id(cell_id)
        if c is None:
            return None
        if c.name() == top:
            return t
        refs = list(c.each_reference())
        if not refs:
            return None
        t = refs[0].trans * t             # (properties in the Python binding)
        cell_id = refs[0].parent_cell_id
    return None


def _cell_owner(name: str, layout_names: set[str]) -> str | None:
    """The layout a batch cell belongs to: `<layout>@<cell>` or a layout's own top (a deck
    variant of it may carry a `$<n>` suffix)."""
    base = name.split("@", 1)[0] if "@" in name else re.sub(r"\$\d+$", "", name)
    return base if base in layout_names else None


def run_batch(gds: Path, tsv: Path, workdir: Path, profile: str, top: str = "layouts",
              verify: bool = True) -> dict[str, Check]:
    """One deck run over the batch layout; a Check per layout of `tsv` (not yet written).
    `verify`: the table must be what the GDS places (build_layouts.verify_batch); off only
    for the test that a marker outside every box is never dropped (attribution.py stray)."""
    import klayout.db as db
    import klayout.rdb as rdb
    sys.path.insert(0, str(Path(__file__).resolve().parent))
    from build_layouts import read_boxes, verify_batch
    layouts = read_boxes(tsv)
    checks = {name: Check("drc", "klayout", name, profile) for name, _, _ in layouts}
    res, rep, root, problems = run_deck(gds, top, Path(workdir) / "klayout_batch")
    # a layout missing from the GDS would show no marker: the table must be what was placed
    problems += verify_batch(Path(gds), Path(tsv), top) if verify else []
    for c in checks.values():
        c.seconds = res.seconds / len(checks)

    def no_verdict(why: list[str]) -> dict[str, Check]:
        for c in checks.values():
            c.errors, c.no_verdict = max(1, c.errors), True
            c.detail += why
        return checks

    if problems:
        return no_verdict(problems)
    r = rdb.ReportDatabase("")
    r.load(str(rep))
    boxes = {name: db.DBox(x1 / 1000, y1 / 1000, x2 / 1000, y2 / 1000) for name, (x1, y1, x2, y2), _ in layouts}
    desc = {c.name(): c.description for c in r.each_category()}
    cat_name = {c.rdb_id(): c.name() for c in r.each_category()}
    per_rule: dict[str, dict[str, list[str]]] = {name: collections.defaultdict(list) for name in checks}
    stray = []
    n_items = 0
    for item in r.each_item():
        n_items += 1
        cell = r.cell_by_id(item.cell_id())
        cat = cat_name.get(item.category_id(), "?").strip("'")
        geos = [g for g in (_geometry(v) for v in item.each_value()) if g is not None]
        t = _to_top(r, item.cell_id(), top)
        where = f"{cat} in {cell.qname() if cell else '?'}"
        if not geos or t is None:
            stray.append(f"{where}: no geometry or no placement path to {top}")
            continue
        placed = [g.transformed(t) for g in geos]
        bb = db.DBox()
        for g in placed:
            bb += g.bbox() if hasattr(g, "bbox") else db.DBox(g.x, g.y, g.x, g.y)
        hits = [name for name, b in boxes.items() if b.contains(bb.p1) and b.contains(bb.p2)]
        own = _cell_owner(cell.name(), set(checks)) if cell else None
        if len(hits) != 1 or (own is not None and own != hits[0]) or (own is None and cell.name() != top):
            stray.append(f"{where} at {bb}: layout box {hits or 'none'}, cell of layout {own}")
            continue
        o = hits[0]
        checks[o].errors += 1
        # the value as the report holds it (in its cell's coordinates), as the single run lists it
        per_rule[o][cat].append(next(v for v in item.each_value() if _geometry(v) is not None).to_s())
    xml_items = sum(1 for _ in root.iter("item"))
    if xml_items != n_items:
        stray.append(f"{xml_items} items in the report, {n_items} read")
    if stray:
        return no_verdict([f"{len(stray)} marker(s) not attributable to one layout of {tsv.name}: "
                           + "; ".join(stray[:3])])
    for name, c in checks.items():
        for cat, vals in sorted(per_rule[name].items()):
            locs = "; ".join(v.split(":", 1)[-1].strip()[:80] for v in vals[:3])
            c.detail.append(f"{desc.get(cat, cat)}  x{len(vals)}  @um {locs}")
        c.ok = True
    return checks


def batch(gds: str, tsv: str, workdir: str, reports: str, profile: str) -> int:
    from build_layouts import write_outcomes
    from edges import names as planted
    checks = run_batch(Path(gds), Path(tsv), Path(workdir), profile)
    write_outcomes(checks.values(), Path(reports))
    # the planted rows (flows/drc/edges.py) are judged after the sign-off, one of them must fail
    finish_all([c for n, c in checks.items() if n in planted()], Path(reports))
    return finish_all([c for n, c in checks.items() if n not in planted()], Path(reports))


if __name__ == "__main__":
    if sys.argv[1] == "--batch":
        sys.exit(batch(*sys.argv[2:7]))
    sys.exit(main(*sys.argv[1:6]))
