#!/usr/bin/env python3
"""Magic parasitic extraction of one cell: <cell>_c.spice (C) and <cell>_rc.spice (extresist R+C).

Usage: $PYTHON_EXE flows/spice/pex.py GDS CELL WORKDIR REPORTS PROFILE
Outputs in WORKDIR/<cell>/.  Fails if either netlist is missing or has no devices.
"""
from __future__ import annotations

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "lib"))
from flowlib import Check, run_magic, has_marker, tcl_str  # noqa: E402

PEX = """\
drc off
gds readonly true
gds read @GDS@
if {[lsearch -exact [cellname list allcells] @CELL@] < 0} {
  puts "NOCELL @CELL@ not in the GDS"
  quit -noprompt
}
load @CELL@
select top cell
extract path @EXT@
extract do capacitance
extract do coupling
extract do resistance
extract do adjust
extract all
ext2spice lvs
ext2spice format ngspice
ext2spice cthresh 0
ext2spice rthresh 0
ext2spice -p @EXT@ -o @OUTC@
ext2sim labels on
ext2sim -p @EXT@ -o @EXT@/@CELL@.sim
extresist tolerance 10
extresist all
ext2spice extresist on
ext2spice -p @EXT@ -o @OUTRC@
"""


def main(gds, cell, workdir, reports, profile) -> int:
    wd = (Path(workdir) / cell).resolve()
    ext = wd / "ext"; ext.mkdir(parents=True, exist_ok=True)
    outs = {k: wd / f"{cell}_{k}.spice" for k in ("c", "rc")}
    for p in list(outs.values()) + list(ext.glob("*")):
        p.unlink(missing_ok=True)
    script = PEX.replace("@GDS@", tcl_str(Path(gds).resolve())).replace("@EXT@", str(ext)) \
        .replace("@OUTC@", tcl_str(outs["c"])).replace("@OUTRC@", tcl_str(outs["rc"])).replace("@CELL@", cell)
    res = run_magic(script, wd, "pex")   # cwd=wd: extresist drops <cell>.nodes there
    chk = Check("spice", "pex", cell, profile, seconds=res.seconds)
    if not has_marker(res.log):
        chk.errors += 1; chk.detail.append(f"Magic end marker missing, see {res.log_path}")
    for k, p in outs.items():
        txt = p.read_text() if p.exists() else ""
        ndev = sum(1 for l in txt.splitlines() if l.startswith("X"))
        ncap = sum(1 for l in txt.splitlines() if l.startswith("C"))
        nres = sum(1 for l in txt.splitlines() if l.startswith("R"))
        if not txt or ndev == 0:
            chk.errors += 1; chk.detail.append(f"{p.name}: missing or no devices")
        else:
            chk.detail.append(f"{p.name}: {ndev} devices, {ncap} C, {nres} R")
    chk.ok = True
    return chk.finish(Path(reports))


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:6]))
