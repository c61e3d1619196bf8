#!/usr/bin/env python3
"""LVS at the edge of netgen's device-size tolerance (issue 17): a transistor drawn wider than
the hand CDL says, just past and just inside the tolerance, through the sign-off's own LVS
(flows/lvs/lvs.py: Magic extraction, netgen with the kit's setup and its tolerances, every finger
compared on its own).

Usage: $PYTHON_EXE flows/faults/edge_w.py BUILD/PROFILE CELL past|inside wide|narrow WORKDIR

The kit's netgen setup compares the W and L of every fet within a relative tolerance
(`property ... tolerance {l 0.01} {w 0.01}`, read here from the setup file: 1 %). The cell's
pfet diffusion (the one island inside the nwell; it must be a plain rectangle under its gate)
grows (`wide`) or shrinks (`narrow`) at its top edge, away from the n/p boundary, by the
smallest step of the kit's 5 nm grid whose W lies past the tolerance (`past`: caught as a
property error) or by the largest step that stays inside it (`inside`: must pass LVS), the W
in the hand CDL unchanged. The gate poly still crosses the changed diffusion (its end cap is
far longer than the step) and the contacts stay on it, so the extracted W is the drawn one. Prints EDGE-W lines (what was drawn, the planned relative change), then
the LVS check's own lines; the exit status is the LVS check's (1: mismatch or property error,
0: match, 2: no verdict -- extraction or netgen did not complete -- or no copy to judge).
"""
from __future__ import annotations

import re
import shutil
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

HERE = Path(__file__).resolve().parent
sys.path[:0] = [str(HERE.parent / "lvs"), str(HERE.parent / "lib")]
from flowlib import NETGEN_SETUP, REPO  # noqa: E402

DIFF, NWELL, POLY = (65, 20), (64, 20), (66, 20)
GRID_NM = 5


class EdgeError(Exception):
    """A copy that cannot be planted as planned (the cell is not the shape the plan expects, a
    figure missing from the setup): no copy, no verdict (exit 2)."""


def tolerance(device: str, prop: str = "w") -> float:
    """The tolerance (relative) of property `prop` (w or l) the kit's netgen setup gives
    `device`: the `tolerance` of the `set devices {}` section whose list names it."""
    text = NETGEN_SETUP.read_text()
    for sect in text.split("set devices {}")[1:]:
        if re.search(rf"^lappend devices .*\b{re.escape(device)}\b", sect, re.M):
            tols = {float(v) for v in re.findall(rf"tolerance [^\n]*\{{{prop} ([0-9.]+)\}}", sect)}
            if len(tols) == 1:
                return tols.pop()
    raise EdgeError(f"no {prop.upper()} tolerance for {device} in {NETGEN_SETUP}")


def step(size: int, tol: float, side: str) -> int:
    """The change in nm of a `size` nm figure: the smallest step of the 5 nm grid past the
    relative tolerance `tol` (`past`), or the step before it, the largest inside (`inside`: 0
    where the grid has none inside)."""
    past = next(d for d in range(GRID_NM, size, GRID_NM) if d / size > tol)
    return past if side == "past" else past - GRID_NM


@dataclass
class PfetIsland:
    """A cell's GDS (flattened, in its own layout) with its one pfet diffusion island."""
    cdl: Path                  # the hand CDL (tests/cases), unchanged by the damage
    model: str                 # the pfet model it names
    lay: db.Layout
    cell: db.Cell
    diff: db.Region            # all diffusion, merged
    poly: db.Region            # all poly, merged
    box: db.Box                # the pfet island: the one diffusion rectangle in the nwell


def pfet_island(prof: Path, cell: str) -> PfetIsland:
    """The cell of BUILD/PROFILE `prof` read for a damage of its pfets: its hand CDL must name
    one pfet model, its diffusion in the nwell must be one rectangle."""
    cdl = REPO / "tests/cases" / f"{cell}.cdl"
    dev = re.findall(r"^X\S+ .* (sky130_fd_pr__pfet\S*) ", cdl.read_text(), re.M)
    if len(set(dev)) != 1:
        raise EdgeError(f"{cdl}: pfet models {sorted(set(dev))}, want one")
    lay = db.Layout()
    lay.read(str(prof / f"{cell}.gds"))
    c = lay.cell(cell)
    c.flatten(True)
    diff = db.Region(c.shapes(lay.layer(*DIFF))).merged()
    nwell = db.Region(c.shapes(lay.layer(*NWELL))).merged()
    poly = db.Region(c.shapes(lay.layer(*POLY))).merged()
    pdiff = [p for p in diff.each() if not (db.Region(p) & nwell).is_empty()]
    if len(pdiff) != 1 or not pdiff[0].is_box():
        raise EdgeError(f"{cell}: {len(pdiff)} diffusion islands in the nwell, want one rectangle")
    return PfetIsland(cdl, dev[0], lay, c, diff, poly, pdiff[0].bbox())


def replace_layer(isl: PfetIsland, layer: tuple[int, int], region: db.Region) -> None:
    """The cell's shapes on `layer` (DIFF or POLY) become `region`, merged."""
    shapes = isl.cell.shapes(isl.lay.layer(*layer))
    shapes.clear()
    shapes.insert(region.merged())


def judge_copy(isl: PfetIsland, prof: Path, wd: Path, said: str) -> int:
    """The damaged cell written to WORKDIR/<cell>.gds with the cell's views beside it (as `wicktap
    build` writes them: the LVS reads its port order from the CDL view and holds the views' port
    lists), `said` printed, then the sign-off's LVS of it against the unchanged hand CDL: its
    exit status."""
    import lvs
    name = isl.cell.name
    wd.mkdir(parents=True, exist_ok=True)
    gds = wd / f"{name}.gds"
    isl.lay.write(str(gds))
    for ext in ("cdl", "lef", "v"):
        shutil.copy(prof / f"{name}.{ext}", wd / f"{name}.{ext}")
    print(said)
    sys.stdout.flush()
    return lvs.main(str(gds), name, str(isl.cdl), str(wd / "lvs"), str(wd / "records"), prof.name)


def main(prof: Path, cell: str, side: str, way: str, wd: Path) -> int:
    try:
        isl = pfet_island(prof, cell)
        tol = tolerance(isl.model)
    except EdgeError as e:
        print(f"EDGE-W ERROR: {e}")
        return 2
    box, w = isl.box, isl.box.height()
    gates = isl.poly & db.Region(box)
    if gates.is_empty() or any(g.bbox().height() != w for g in gates.each()):
        print(f"EDGE-W ERROR: {cell}: the pfet's gates do not span its diffusion")
        return 2
    dw = step(w, tol, side)
    strip = db.Box(box.left, box.top, box.right, box.top + dw) if way == "wide" \
        else db.Box(box.left, box.top - dw, box.right, box.top)
    # every gate's poly covers the strip: the W changes, nothing else
    if (isl.poly & db.Region(strip)).area() != sum(g.bbox().width() for g in gates.each()) * dw:
        print(f"EDGE-W ERROR: {cell}: the gate poly does not cover the strip {strip}")
        return 2
    new = db.Region(box) + db.Region(strip) if way == "wide" else db.Region(box) - db.Region(strip)
    replace_layer(isl, DIFF, isl.diff - db.Region(box) + new)
    dw = dw if way == "wide" else -dw
    return judge_copy(isl, prof, wd, f"EDGE-W {cell} pfet W {w / 1000:.3f} -> {(w + dw) / 1000:.3f} um ({dw:+d} nm, "
                      f"{100 * dw / w:+.2f} % against the netgen tolerance {100 * tol:g} % of {isl.model}: {side}), "
                      f"the hand CDL unchanged")


if __name__ == "__main__":
    if len(sys.argv) != 6 or sys.argv[3] not in ("past", "inside") or sys.argv[4] not in ("wide", "narrow"):
        print(__doc__)
        sys.exit(2)
    sys.exit(main(Path(sys.argv[1]).resolve(), sys.argv[2], sys.argv[3], sys.argv[4], Path(sys.argv[5]).resolve()))
