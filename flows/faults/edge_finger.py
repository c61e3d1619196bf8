#!/usr/bin/env python3
"""LVS at the edge of netgen's device-size tolerance for ONE finger of a group of parallel
fingers: one pfet finger of a cell drawn wider / narrower (W) or longer / shorter (L) than the
hand CDL says, the other fingers as drawn, judged by the sign-off's own LVS (flows/lvs/lvs.py).

Usage: $PYTHON_EXE flows/faults/edge_finger.py BUILD/PROFILE CELL FINGER past|inside wide|narrow|long|short WORKDIR

The kit's netgen setup merges parallel devices and compares their summed W, so one finger of
four 2.6 % wide moves the sum by 0.65 % and passes; the LVS compares finger by finger instead
(lvs.py FINGER_SETUP), each within the setup's own tolerance (read here from the setup file: W
and L 1 %). The cell's pfet diffusion must be one rectangle in the nwell crossed by its gates,
FINGER (0 = leftmost) one of them, at least three in all.
  wide / narrow: the diffusion grows above / is cut back at its top edge (away from the n/p
    boundary) over the finger's source and drain halves (from the middle of the space to the
    gate on its left to the middle of the space to the one on its right, or to the diffusion's
    end), so that finger's gate and both its source/drain edges change by the step and no
    other finger's do;
  long / short: the finger's gate poly grows / is cut back on its right edge across the
    diffusion (and 0.1 um past it), so its L changes by the step and its W does not.
The step is the smallest of the kit's 5 nm grid past the tolerance (`past`: a property error of
that finger must be caught) or the largest inside it (`inside`: must pass). Magic extracts on the
same 5 nm grid (a 1 or 2 nm step is snapped to it when the GDS is read), so for L = 0.15 um, whose
1 % is 1.5 nm, the largest step inside the tolerance is 0: the `inside` copy of long/short is the
finger as drawn, written through the same script. Prints EDGE-FINGER lines (what was drawn, the
relative change), then the LVS check's own lines; the exit status is the LVS check's (1: a
mismatch or property error, 0: match, 2: no verdict or no copy to judge).
"""
from __future__ import annotations

import sys
from pathlib import Path

import klayout.db as db

HERE = Path(__file__).resolve().parent
sys.path[:0] = [str(HERE.parent / "lvs"), str(HERE.parent / "lib"), str(HERE)]
from edge_w import DIFF, POLY, EdgeError, judge_copy, pfet_island, replace_layer, step, tolerance  # noqa: E402

# how far the L strip runs past the diffusion along the gate: any overhang keeps the gate a
# rectangle across the whole W (the poly end cap is longer)
STRIP_OVERHANG_NM = 100
MIN_FINGERS = 3


def fail(msg: str) -> int:
    print(f"EDGE-FINGER ERROR: {msg}")
    return 2


def main(prof: Path, cell: str, finger: int, side: str, way: str, wd: Path) -> int:
    prop = "w" if way in ("wide", "narrow") else "l"
    try:
        isl = pfet_island(prof, cell)
        tol = tolerance(isl.model, prop)
    except EdgeError as e:
        return fail(str(e))
    box = isl.box
    gates = sorted((g.bbox() for g in (isl.poly & db.Region(box)).each()), key=lambda b: b.left)
    if len(gates) < MIN_FINGERS or any(g.height() != box.height() for g in gates):
        return fail(f"{cell}: {len(gates)} pfet gates spanning the diffusion, want {MIN_FINGERS} or more")
    if not 0 <= finger < len(gates):
        return fail(f"{cell}: no finger {finger} (0..{len(gates) - 1})")
    g = gates[finger]
    size = box.height() if prop == "w" else g.width()
    d = step(size, tol, side)
    if prop == "w":
        left = (gates[finger - 1].right + g.left) // 2 if finger > 0 else box.left
        right = (g.right + gates[finger + 1].left) // 2 if finger + 1 < len(gates) else box.right
        strip = db.Box(left, box.top, right, box.top + d) if way == "wide" else db.Box(left, box.top - d, right, box.top)
        replace_layer(isl, DIFF, isl.diff + db.Region(strip) if way == "wide" else isl.diff - db.Region(strip))
    else:
        strip = db.Box(g.right, box.bottom - STRIP_OVERHANG_NM, g.right + d, box.top + STRIP_OVERHANG_NM) if way == "long" \
            else db.Box(g.right - d, box.bottom - STRIP_OVERHANG_NM, g.right, box.top + STRIP_OVERHANG_NM)
        replace_layer(isl, POLY, isl.poly + db.Region(strip) if way == "long" else isl.poly - db.Region(strip))
    sign = 1 if way in ("wide", "long") else -1
    return judge_copy(isl, prof, wd, f"EDGE-FINGER {cell} pfet finger {finger} of {len(gates)} (gate at x {g.left / 1000:.3f} um): "
                      f"{prop.upper()} {size / 1000:.3f} -> {(size + sign * d) / 1000:.3f} um ({sign * d:+d} nm, "
                      f"{100 * sign * d / size:+.2f} % against the netgen tolerance {100 * tol:g} % of {isl.model}: {side}), "
                      f"the other fingers and the hand CDL unchanged")


if __name__ == "__main__":
    if len(sys.argv) != 7 or not sys.argv[3].isdigit() or sys.argv[4] not in ("past", "inside") \
            or sys.argv[5] not in ("wide", "narrow", "long", "short"):
        print(__doc__)
        sys.exit(2)
    sys.exit(main(Path(sys.argv[1]).resolve(), sys.argv[2], int(sys.argv[3]), sys.argv[4], sys.argv[5],
                  Path(sys.argv[6]).resolve()))
