#!/usr/bin/env python3
"""`wicktap check` one grid step off (issue 17): its gates are exact (a template edge, a LEF pin
against its GDS pin shape), so the case just inside is the cell as built (the check of `make
test`, template-and-lef-pins) and the case just past is one step of the kit's 5 nm grid off.

Usage: $PYTHON_EXE flows/faults/edge_view.py BUILD/PROFILE CELL lef-pin|rail|none WORKDIR

A folder WORKDIR/<profile>/ holding the one cell as built (cells.txt, its GDS, LEF, .mag, CDL,
Verilog), then one damage: `lef-pin` moves the first li1 RECT of the cell's first signal pin
in its LEF by +5 nm in x; `rail` moves the VPWR met1 rail of its GDS up by 5 nm; `none` leaves
it as built. Then `wicktap check` on the folder, its output shown, its exit status returned
(1 with a CHECK-FAIL line naming what is off; 2 -- no verdict -- when it could not complete or
the damage found nothing to move).
"""
from __future__ import annotations

import re
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db

REPO = Path(__file__).resolve().parents[2]
WICKTAP = REPO / "target/release/wicktap"
STEP_NM = 5
POWER = {"VPWR", "VGND", "VPB", "VNB"}
MET1 = (68, 20)
ROW_H, RAIL_HALF = 2720, 240          # the template's row height and met1 rail half width (nm)


def lef_pin(d: Path, cell: str) -> str:
    f = d / f"{cell}.lef"
    text = f.read_text()
    for m in re.finditer(r"^\s*PIN (\S+)\s*\n(.*?)^\s*END \1", text, re.M | re.S):
        if m.group(1) in POWER or "USE SIGNAL" not in m.group(2):
            continue
        r = re.search(r"LAYER li1 ;\s*RECT (\S+) (\S+) (\S+) (\S+) ;", m.group(2))
        if not r:
            continue
        x0, y0, x1, y1 = r.groups()
        old = r.group(0)
        new = old.replace(f"RECT {x0} {y0} {x1} {y1}",
                          f"RECT {float(x0) + STEP_NM / 1000:.3f} {y0} {float(x1) + STEP_NM / 1000:.3f} {y1}")
        start = m.start(2)
        f.write_text(text[:start] + text[start:].replace(old, new, 1))
        return f"LEF pin {m.group(1)} li1 RECT {x0} {y0} {x1} {y1} moved +{STEP_NM} nm in x"
    raise SystemExit(f"EDGE-VIEW ERROR: {cell}: no li1 RECT of a signal pin in its LEF")


def rail(d: Path, cell: str) -> str:
    f = d / f"{cell}.gds"
    lay = db.Layout()
    lay.read(str(f))
    c = lay.cell(cell)
    li = lay.layer(*MET1)
    hits = [s for s in c.shapes(li).each() if s.is_box() and s.box.bottom == ROW_H - RAIL_HALF
            and s.box.top == ROW_H + RAIL_HALF]
    if len(hits) != 1:
        raise SystemExit(f"EDGE-VIEW ERROR: {cell}: {len(hits)} VPWR met1 rail boxes in its GDS, want 1")
    b = hits[0].box
    hits[0].box = b.moved(0, STEP_NM)
    lay.write(str(f))
    return f"VPWR met1 rail {b} moved up {STEP_NM} nm"


def main(prof: Path, cell: str, kind: str, wd: Path) -> int:
    d = wd / prof.name
    shutil.rmtree(d, ignore_errors=True)
    d.mkdir(parents=True)
    for ext in ("gds", "lef", "mag", "cdl", "v"):
        if (prof / f"{cell}.{ext}").exists():
            shutil.copy(prof / f"{cell}.{ext}", d)
    (d / "cells.txt").write_text(f"{cell}\n")
    if kind != "none":
        try:
            print(f"EDGE-VIEW {cell}: " + {"lef-pin": lef_pin, "rail": rail}[kind](d, cell))
        except SystemExit as e:          # nothing to move as planned: no copy to judge, an error
            print(e)
            return 2
    r = subprocess.run([str(WICKTAP), "check", "--profile", prof.name, "--out", str(wd)],
                       capture_output=True, text=True)
    print(r.stdout + r.stderr, end="")
    return r.returncode


if __name__ == "__main__":
    if len(sys.argv) != 5 or sys.argv[3] not in ("lef-pin", "rail", "none"):
        print(__doc__)
        sys.exit(2)
    sys.exit(main(Path(sys.argv[1]).resolve(), sys.argv[2], sys.argv[3], Path(sys.argv[4]).resolve()))
