#!/usr/bin/env python3
"""Fault harness: damaged copies of our GDS must FAIL the same checks that sign off the clean one.

Usage: $PYTHON_EXE flows/faults/faults.py BUILD/PROFILE WORKDIR REPORTS PROFILE [FAULT_ID]
       $PYTHON_EXE flows/faults/faults.py --list     (fault ids, for make: one target each)
For every fault: the clean copy must PASS the expected checks (baseline), the damaged copy
must FAIL every expected check.  Prints
  FAULT <name> <cell> caught-by=<check> result=CAUGHT|MISSED|NO-BASELINE|NOT-APPLIED
and exits 1 if anything is not CAUGHT.  A fault that finds nothing to damage in the layout
is NOT-APPLIED (the harness' geometric assumptions no longer hold -> fix the harness).
"""
from __future__ import annotations

import shutil
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path
from typing import Callable

import klayout.db as db

HERE = Path(__file__).resolve().parent
FLOWS = HERE.parent
sys.path.insert(0, str(FLOWS / "lib"))
from flowlib import Check, REPO  # noqa: E402

L = {"nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
     "li": (67, 20), "li_label": (67, 5)}
PY = sys.executable


# ---------------------------------------------------------------- damage operations
def reg(cell: db.Cell, name: str) -> db.Region:
    return db.Region(cell.begin_shapes_rec(cell.layout().layer(*L[name]))).merged()


def replace(cell: db.Cell, name: str, region: db.Region):
    li = cell.layout().layer(*L[name])
    cell.shapes(li).clear()
    cell.shapes(li).insert(region)


def narrow_space(layer: str, gap: int, search: int) -> Callable[[db.Cell], str]:
    """Grow one shape of `layer` toward its closest neighbour until the gap is `gap` nm."""
    def op(cell: db.Cell) -> str:
        r = reg(cell, layer)
        pairs = sorted(r.space_check(search, False, db.Metrics.Projection).each(),
                       key=lambda ep: ep.distance())
        for ep in pairs:
            a, b = ep.first, ep.second
            d = ep.distance()
            if d <= gap:
                continue
            # axis-aligned: fill from edge a towards edge b, stop `gap` short of b
            box = a.bbox() + b.bbox()
            if box.width() == d and box.height() > 0:      # horizontal gap
                if a.bbox().left < b.bbox().left:
                    fill = db.Box(a.bbox().left, box.bottom, b.bbox().left - gap, box.top)
                else:
                    fill = db.Box(b.bbox().left + gap, box.bottom, a.bbox().left, box.top)
            elif box.height() == d and box.width() > 0:    # vertical gap
                if a.bbox().bottom < b.bbox().bottom:
                    fill = db.Box(box.left, a.bbox().bottom, box.right, b.bbox().bottom - gap)
                else:
                    fill = db.Box(box.left, b.bbox().bottom + gap, box.right, a.bbox().bottom)
            else:
                continue
            replace(cell, layer, r + db.Region(fill))
            return f"{layer} space {d}nm -> {gap}nm at {fill}"
        return ""
    return op


def net_licons(label: str, over: str | None, all_pins: bool = True) -> Callable[[db.Cell], str]:
    """Delete the licons under the li1 shape carrying text `label` (optionally only those over `over`)."""
    def op(cell: db.Cell) -> str:
        lay = cell.layout()
        li = reg(cell, "li")
        pts = [s.text.trans.disp for s in cell.shapes(lay.layer(*L["li_label"])).each()
               if s.is_text() and s.text.string == label]
        net_li = db.Region([p for p in li.each() if any(p.inside(db.Point(q.x, q.y)) for q in pts)])
        if net_li.is_empty():
            return ""
        lic = db.Region(cell.shapes(lay.layer(*L["licon"])))
        hit = lic.interacting(net_li)
        if over:
            hit = hit.interacting(reg(cell, over))
        if hit.is_empty():
            return ""
        replace(cell, "licon", lic - hit)
        return f"removed {hit.count()} licon(s) of net {label}{' over ' + over if over else ''}"
    return op


def poly_licons(cell: db.Cell) -> str:
    """Delete every licon on poly (gate contacts of the internal node x)."""
    lic = db.Region(cell.shapes(cell.layout().layer(*L["licon"])))
    hit = lic.interacting(reg(cell, "poly")) - lic.interacting(reg(cell, "diff"))
    if hit.is_empty():
        return ""
    replace(cell, "licon", lic - hit)
    return f"removed {hit.count()} poly licon(s)"


def tap_licons(inside_nwell: bool) -> Callable[[db.Cell], str]:
    def op(cell: db.Cell) -> str:
        lic = db.Region(cell.shapes(cell.layout().layer(*L["licon"])))
        taps = reg(cell, "tap") & reg(cell, "nwell") if inside_nwell else reg(cell, "tap") - reg(cell, "nwell")
        hit = lic.interacting(taps)
        if hit.is_empty():
            return ""
        replace(cell, "licon", lic - hit)
        return f"removed {hit.count()} {'n' if inside_nwell else 'p'}-tap licon(s)"
    return op


def drop_label(label: str) -> Callable[[db.Cell], str]:
    """Delete the li1 text `label` and the li1 pin shapes (67/16) under it."""
    def op(cell: db.Cell) -> str:
        lay = cell.layout()
        texts = cell.shapes(lay.layer(*L["li_label"]))
        hits = [s for s in texts.each() if s.is_text() and s.text.string == label]
        pts = [db.Point(s.text.trans.disp.x, s.text.trans.disp.y) for s in hits]
        pins = cell.shapes(lay.layer(67, 16))
        pin_hits = [s for s in pins.each() if any(s.polygon and s.polygon.inside(p) for p in pts)]
        for s in hits + pin_hits:
            (texts if s in hits else pins).erase(s)
        return f"removed {len(hits)} text(s) {label} and {len(pin_hits)} pin shape(s)" if hits else ""
    return op


# ---------------------------------------------------------------- checks (same scripts as signoff)
def check_drc(tool: str, layout: str) -> Callable[[Path, str, Path], bool]:
    def run(prof: Path, cell: str, wd: Path) -> bool:
        lay = wd / "layouts"
        if not (lay / "layouts.txt").exists():
            subprocess.run([PY, str(FLOWS / "drc/build_layouts.py"), str(prof), str(lay)],
                           check=True, stdout=subprocess.DEVNULL)
        top = layout.format(cell=cell)
        return _ok([PY, str(FLOWS / f"drc/{tool}_drc.py"), str(lay / f"{top}.gds"), top,
                    str(wd / "drc"), str(wd / "checks"), "fault"], wd / f"{tool}_{top}.out")
    run.__name__ = f"{tool}-drc:{layout.split('__')[0]}"
    return run


def check_lvs(prof: Path, cell: str, wd: Path) -> bool:
    return _ok([PY, str(FLOWS / "lvs/lvs.py"), str(prof / f"{cell}.gds"), cell,
                str(REPO / "tests/cases" / f"{cell}.cdl"), str(wd / "lvs"), str(wd / "checks"),
                "fault"], wd / "lvs.out")
check_lvs.__name__ = "lvs"


def _ok(cmd, log: Path) -> bool:
    log.parent.mkdir(parents=True, exist_ok=True)
    with open(log, "w") as f:
        rc = subprocess.run(cmd, stdout=f, stderr=subprocess.STDOUT).returncode
    if "CHECK-COMPLETE" not in log.read_text():
        return False          # no completion marker counts as a failure of the check
    return rc == 0


@dataclass
class Fault:
    name: str
    cell: str                 # cell-name suffix, e.g. "tiehi_1"
    damage: Callable[[db.Cell], str]
    checks: list


MAGIC_ROW, KL_ROW = check_drc("magic", "row__{cell}"), check_drc("klayout", "row__{cell}")
FAULTS = [
    Fault("li1_space", "tiehi_1", narrow_space("li", 100, 1000), [MAGIC_ROW, KL_ROW]),
    Fault("poly_space", "tielo_2", narrow_space("poly", 150, 1000), [MAGIC_ROW, KL_ROW]),
    Fault("diff_space", "tiehi_2", narrow_space("diff", 200, 1500), [MAGIC_ROW, KL_ROW]),
    Fault("out_contact", "tiehi_1", net_licons("HI", "diff"), [check_lvs]),
    Fault("out_contact", "tielo_1", net_licons("LO", "diff"), [check_lvs]),
    Fault("doubled_out_contacts", "tiehi_2", net_licons("HI", "diff"), [check_lvs]),
    Fault("gate_contacts", "tielo_2", poly_licons, [check_lvs]),
    Fault("out_label", "tielo_1", drop_label("LO"), [check_lvs]),
    Fault("ntap_licons", "tap_1", tap_licons(True),
          [check_lvs, check_drc("magic", "lone__{cell}"), check_drc("magic", "owntap")]),
    # Magic has no "p-tap present" rule (lone-tap DRC stays clean): LVS' substrate check only.
    Fault("ptap_licons", "tap_2", tap_licons(False), [check_lvs]),
]


def make_copy(src: Path, dst: Path, cell: str, damage) -> str:
    """Profile dir copy at dst; if damage is given, apply it to `cell` (flattened)."""
    dst.mkdir(parents=True, exist_ok=True)
    shutil.copy(src / "cells.txt", dst / "cells.txt")
    lay = db.Layout(); lay.read(str(src / "wicktap.gds"))
    c = lay.cell(cell)
    if c is None:
        return ""
    msg = "clean"
    if damage:
        c.flatten(True)
        msg = damage(c)
    lay.write(str(dst / "wicktap.gds"))
    one = db.Layout(); one.dbu = lay.dbu
    one.create_cell(cell).copy_tree(c)
    one.write(str(dst / f"{cell}.gds"))
    return msg


def fault_id(i: int, f: Fault) -> str:
    return f"{i:02d}_{f.name}_{f.cell}"


def main(prof: str, workdir: str, reports: str, profile: str, only: str = "") -> int:
    prof_p, wd = Path(prof).resolve(), Path(workdir).resolve()
    cells = (prof_p / "cells.txt").read_text().split()
    t0 = time.monotonic()
    chk = Check("faults", "harness", only or "all", profile)
    rows, baseline = [], {}
    for i, f in enumerate(FAULTS):
        if only and fault_id(i, f) != only:
            continue
        cell = next((c for c in cells if c.endswith("__" + f.cell)), None)
        fw = wd / fault_id(i, f)
        shutil.rmtree(fw, ignore_errors=True)
        if cell is None:
            rows.append((f.name, f.cell, "-", "NOT-APPLIED", "cell not in cells.txt")); continue
        make_copy(prof_p, fw / "clean", cell, None)
        msg = make_copy(prof_p, fw / "bad", cell, f.damage)
        for ck in f.checks:
            name = ck.__name__
            if not msg:
                rows.append((f.name, cell, name, "NOT-APPLIED", "nothing to damage")); continue
            key = (cell, name)
            if key not in baseline:     # the clean copy is the same for every fault of a cell
                baseline[key] = ck(fw / "clean", cell, fw / "clean_run")
            base_ok = baseline[key]
            bad_ok = ck(fw / "bad", cell, fw / "bad_run")
            res = "NO-BASELINE" if not base_ok else ("MISSED" if bad_ok else "CAUGHT")
            rows.append((f.name, cell, name, res, msg))
    chk.seconds = time.monotonic() - t0
    for name, cell, by, res, msg in rows:
        line = f"FAULT {name} {cell} caught-by={by} result={res}"
        print(f"{line}   # {msg}")
        chk.detail.append(line)
        chk.errors += res != "CAUGHT"
    chk.ok = bool(rows)
    if not rows:
        print(f"no fault named {only!r}")
    print(f"faults: {sum(r[3] == 'CAUGHT' for r in rows)}/{len(rows)} caught")
    return chk.finish(Path(reports), echo_detail=False)


if __name__ == "__main__":
    if sys.argv[1] == "--list":
        print(" ".join(fault_id(i, f) for i, f in enumerate(FAULTS)))
        sys.exit(0)
    sys.exit(main(*sys.argv[1:6]))
