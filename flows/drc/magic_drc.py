#!/usr/bin/env python3
"""Magic DRC, style drc(full), on the *flattened* top cell of a GDS.

Usage: $PYTHON_EXE flows/drc/magic_drc.py GDS TOP WORKDIR REPORTS PROFILE
Prints `DRC magic <top> errors=N`; exit 1 if N>0 or Magic's end marker/count is missing.
N = `drc list count total` on the flattened copy (judging the hierarchy would show the
lone-cell nwell.4/LU errors of kit subcells, see toolchain notes).
"""
from __future__ import annotations

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "lib"))
from flowlib import Check, run_magic, has_marker, tcl_str  # noqa: E402

SCRIPT = """\
drc off
gds readonly true
gds read @GDS@
if {[lsearch -exact [cellname list top] @TOP@] < 0} {
  puts "MAGIC-DRC-NOTOP @TOP@ not in [cellname list top]"
  quit -noprompt
}
load @TOP@
flatten @TOP@_flat
load @TOP@_flat
select top cell
drc style drc(full)
drc style
puts "MAGIC-DRC-BBOX [box values]"
drc check
drc catchup
puts "MAGIC-DRC-COUNT [drc list count total]"
set s [cif scale out]
foreach {why boxes} [drc listall why] {
  set locs {}
  foreach b [lrange $boxes 0 4] {
    lappend locs [join [lmap v $b {format %.3f [expr {$v*$s}]}] ,]
  }
  puts "MAGIC-DRC-RULE [llength $boxes] :: $why :: [join $locs " "]"
}
"""


def main(gds: str, top: str, workdir: str, reports: str, profile: str) -> int:
    wd = Path(workdir) / f"magic_{top}"
    chk = Check("drc", "magic", top, profile)
    res = run_magic(SCRIPT.replace("@GDS@", tcl_str(Path(gds).resolve())).replace("@TOP@", top), wd, "drc")
    chk.seconds = res.seconds
    m = re.search(r"^MAGIC-DRC-COUNT (\d+)\s*$", res.log, re.M)
    style_ok = 'The current style is "drc(full)".' in res.log
    bb = re.search(r"^MAGIC-DRC-BBOX (-?\d+) (-?\d+) (-?\d+) (-?\d+)", res.log, re.M)
    if bb is None or int(bb.group(3)) <= int(bb.group(1)) or int(bb.group(4)) <= int(bb.group(2)):
        m = None          # top cell missing or empty: no verdict
    if not has_marker(res.log) or m is None or not style_ok:
        chk.errors = max(1, chk.errors)
        chk.detail.append(f"no DRC verdict (top missing/empty, end marker, count or full style absent) "
                          f"in {res.log_path} (rc={res.rc})")
        return chk.finish(Path(reports))
    if re.search(r"Couldn't find cell|No cell named|cell .* not found", res.log, re.I):
        chk.errors = 1
        chk.detail.append(f"cell not loaded, see {res.log_path}")
        return chk.finish(Path(reports))
    chk.errors = int(m.group(1))
    for line in res.log.splitlines():
        if line.startswith("MAGIC-DRC-RULE "):
            n, why, locs = line[len("MAGIC-DRC-RULE "):].split(" :: ", 2)
            chk.detail.append(f"{why}  x{n} boxes  @um(x1,y1,x2,y2) {locs}")
    if chk.errors and not chk.detail:
        chk.detail.append("count > 0 but no rule list")
    chk.ok = True
    return chk.finish(Path(reports))


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:6]))
