"""Magic parasitic extraction (C + extresist R) of many cells in ONE Magic process.

Same recipe as flows/spice/pex.py (copied, not imported: that file belongs to the sign-off),
but batched: every cell gets its own absolute `extract path`, and the result file is checked
to exist (ext2spice writes nothing, silently, without the .ext).
"""
from __future__ import annotations

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "lib"))
from flowlib import has_marker, run_magic, tcl_str  # noqa: E402

PEX_TCL = """\
drc off
gds readonly true
gds read @GDS@
foreach c {@CELLS@} {
  set d @EXT@/$c
  file mkdir $d
  load $c
  select top cell
  extract path $d
  extract do capacitance
  extract do coupling
  extract do resistance
  extract do adjust
  extract all
  ext2spice lvs
  ext2spice format ngspice
  ext2spice cthresh 0
  ext2spice rthresh 0
  ext2sim labels on
  ext2sim -p $d -o $d/$c.sim
  extresist tolerance 10
  extresist all
  ext2spice extresist on
  ext2spice -p $d -o $d/${c}_rc.spice
  ext2spice extresist off
  puts "CHAR-PEX-DONE $c"
}
"""


def pex(gds: Path, cells: list[str], wd: Path) -> dict[str, Path]:
    """Returns cell -> RC netlist; raises SystemExit if Magic died or a netlist is missing/empty."""
    ext = (wd / "ext").resolve()
    ext.mkdir(parents=True, exist_ok=True)
    for c in cells:
        (ext / c / f"{c}_rc.spice").unlink(missing_ok=True)
    res = run_magic(PEX_TCL.replace("@GDS@", tcl_str(Path(gds).resolve())).replace("@CELLS@", " ".join(cells))
                    .replace("@EXT@", str(ext)), wd.resolve(), "pex")
    if not has_marker(res.log):
        raise SystemExit(f"CHAR-PEX Magic end marker missing, see {res.log_path}")
    out = {}
    for c in cells:
        p = ext / c / f"{c}_rc.spice"
        txt = p.read_text() if p.exists() else ""
        if not any(l.startswith("X") for l in txt.splitlines()):
            raise SystemExit(f"CHAR-PEX {c}: {p} missing or without devices (see {res.log_path})")
        out[c] = p
    return out


def ports(netlist: Path) -> list[str]:
    for l in netlist.read_text().splitlines():
        if l.lower().startswith(".subckt"):
            return l.split()[2:]
    raise SystemExit(f"no .subckt in {netlist}")
