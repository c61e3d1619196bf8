"""Read figures back through OpenROAD's own database (odb), not by parsing text.

Runs inside OpenROAD's Python (`openroad -python -no_init -exit odb_read.py MODE ...`; route.py
starts it). Writes one JSON file and prints ODB-READ-END last; route.py judges the run by that
line and the file, never by the exit code alone.

  odb_read.py figures TECH_LEF LEF OUT.json CELL...
      per cell: width, height (um), and per signal pin its direction, ANTENNAGATEAREA,
      ANTENNADIFFAREA (um^2, as OpenROAD reads them) and its pin rectangles (um, cell frame)
  odb_read.py pins TECH_LEF OUT.json LEF...
      every MACRO of the LEF files (each read into the one database): its pins (MTERMs) in the
      order its LEF lists them, with their direction and use (signal type) as OpenROAD reads them
  odb_read.py routed DB NET OUT.json
      the routed design: per instance its master, location, orientation, placement status;
      for NET its instance pins (instance, master, pin) and its routed wire segments
      (layer, rectangle in um) and vias
"""
from __future__ import annotations

import json
import sys

import odb



def antenna_area(pairs) -> float:
    """OpenROAD's own reading of a pin's area list: the largest entry (ant::AntennaChecker does
    the same for gate and diffusion area)."""
    return max((a for a, _layer in pairs), default=0.0)


def figures(tech_lef: str, lef: str, out: str, cells: list[str]) -> None:
    db = odb.dbDatabase.create()
    odb.read_lef(db, tech_lef)
    odb.read_lef(db, lef)
    dbu = db.getTech().getDbUnitsPerMicron()
    res = {"dbu_per_um": dbu, "cells": {}}
    for name in cells:
        m = db.findMaster(name)
        if m is None:
            res["cells"][name] = None
            continue
        pins = {}
        for t in m.getMTerms():
            if t.getSigType() != "SIGNAL":
                continue
            gate = antenna_area(t.getDefaultAntennaModel().getGateArea()) if t.hasDefaultAntennaModel() else 0.0
            rects = []
            for mp in t.getMPins():
                for b in mp.getGeometry():
                    rects.append([b.getTechLayer().getName(), b.xMin() / dbu, b.yMin() / dbu,
                                  b.xMax() / dbu, b.yMax() / dbu])
            pins[t.getName()] = {"direction": t.getIoType(), "gate_area": gate,
                                 "diff_area": antenna_area(t.getDiffArea()), "rects": rects}
        res["cells"][name] = {"width": m.getWidth() / dbu, "height": m.getHeight() / dbu,
                              "class": m.getType(), "pins": pins}
    with open(out, "w") as f:
        json.dump(res, f, indent=1)


def pins(tech_lef: str, out: str, lefs: list[str]) -> None:
    db = odb.dbDatabase.create()
    odb.read_lef(db, tech_lef)
    res = {"cells": {}}
    for lef in lefs:
        lib = odb.read_lef(db, lef)
        for m in lib.getMasters():
            res["cells"][m.getName()] = [{"name": t.getName(), "direction": t.getIoType(), "use": t.getSigType()}
                                         for t in m.getMTerms()]
    with open(out, "w") as f:
        json.dump(res, f, indent=1)


def routed(db_path: str, net_name: str, out: str) -> None:
    db = odb.dbDatabase.create()
    odb.read_db(db, db_path)
    block = db.getChip().getBlock()
    dbu = block.getDbUnitsPerMicron()
    insts = {}
    for i in block.getInsts():
        x, y = i.getLocation()
        insts[i.getName()] = {"master": i.getMaster().getName(), "x": x / dbu, "y": y / dbu,
                              "orient": i.getOrient(), "status": i.getPlacementStatus()}
    net = block.findNet(net_name)
    res = {"instances": insts, "net": net_name, "found": net is not None}
    if net is not None:
        res["pins"] = [[it.getInst().getName(), it.getInst().getMaster().getName(),
                        it.getMTerm().getName()] for it in net.getITerms()]
        res["block_pins"] = [b.getName() for b in net.getBTerms()]
        segments, vias = [], []
        wire = net.getWire()
        if wire is not None:
            paths = odb.dbWirePathItr()
            paths.begin(wire)
            path, shape = odb.dbWirePath(), odb.dbWirePathShape()
            while paths.getNextPath(path):
                while paths.getNextShape(shape):
                    s = shape.shape
                    box = [s.xMin() / dbu, s.yMin() / dbu, s.xMax() / dbu, s.yMax() / dbu]
                    if s.isVia():
                        v = s.getTechVia()
                        vias.append([v.getName() if v else "generated", *box])
                    else:
                        segments.append([s.getTechLayer().getName(), *box])
        res["segments"], res["vias"] = segments, vias
    with open(out, "w") as f:
        json.dump(res, f, indent=1)


def main(argv: list[str]) -> None:
    mode = argv[0] if argv else ""
    if mode == "figures" and len(argv) >= 5:
        figures(argv[1], argv[2], argv[3], argv[4:])
    elif mode == "pins" and len(argv) >= 4:
        pins(argv[1], argv[2], argv[3:])
    elif mode == "routed" and len(argv) == 4:
        routed(argv[1], argv[2], argv[3])
    else:
        print(__doc__)
        sys.exit(2)
    print("ODB-READ-END")


main(sys.argv[1:])
