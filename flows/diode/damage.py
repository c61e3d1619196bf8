#!/usr/bin/env python3
"""Damaged copies of a library GDS for the diode DC check (KLayout Python).

Usage: $PYTHON_EXE flows/diode/damage.py IN.gds OUT.gds KIND CELL_SUBSTRING
  nocontact : delete every licon (66/44) over diffusion of the matching cells -> the DIODE pin's
              li1 no longer reaches the junction (pin open: forward conduction must fail);
  nodiode   : the junction cut down to a sliver: the diode's diffusion (65/20) and its areaid.diode
              marker (81/23) kept only around the DIODE pin's licons (each cut grown by
              SLIVER_ENCLOSURE, the largest licon-in-diff enclosure of the kit's rules, 0.06 um),
              i.e. 0.29 x 0.29 um where the LEF states 0.22-1.74 um^2. The pin's li1 and licon stay,
              so Magic still extracts a diode device and writes the netlist (deleting the marker,
              as this damage did before, left no device: the check then had no netlist to judge,
              an error, not a catch); the measured pin C must fall below C_MIN_PER_UM2 x the
              LEF's ANTENNADIFFAREA (checked on the larger cells: for diode_1 and diode_2 the
              li1 wiring alone, ~0.3 fF, is near their limit of 0.22 / 0.44 fF).
  nomarker  : delete the areaid.diode marker (81/23) -> no diode device, Magic writes a netlist
              without devices: the check can not measure the cell, its ERROR (exit 2). Not a damage
              to catch: the case that shows an error is never taken for a catch.
Prints DAMAGE-DONE <n cells changed>; exit 1 if nothing was damaged.
"""
import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "lib"))
from flowlib import damage_cells  # noqa: E402


def nocontact(cell, L) -> bool:
    diff = db.Region(cell.begin_shapes_rec(L(65, 20)))
    cuts = db.Region(cell.shapes(L(66, 44)))
    hit = cuts.interacting(diff)
    cell.shapes(L(66, 44)).clear()
    cell.shapes(L(66, 44)).insert(cuts - hit)
    return hit.count() > 0


SLIVER_ENCLOSURE = 60  # nm: licon.5c (licon enclosed by diff on one side of two: 0.06 um)


def nodiode(cell, L) -> bool:
    mark = db.Region(cell.shapes(L(81, 23)))
    diff = db.Region(cell.shapes(L(65, 20)))
    junction = diff & mark
    cuts = db.Region(cell.shapes(L(66, 44))).interacting(junction)
    if junction.is_empty() or cuts.is_empty():
        return False
    sliver = cuts.sized(SLIVER_ENCLOSURE) & junction
    for layer, region in ((L(65, 20), (diff - junction) + sliver), (L(81, 23), (mark - junction) + sliver)):
        cell.shapes(layer).clear()
        cell.shapes(layer).insert(region.merged())
    return sliver.area() < junction.area()


def nomarker(cell, L) -> bool:
    k = cell.shapes(L(81, 23)).size()
    cell.shapes(L(81, 23)).clear()
    return k > 0


if __name__ == "__main__":
    sys.exit(damage_cells(sys.argv, {"nocontact": nocontact, "nodiode": nodiode, "nomarker": nomarker}))
