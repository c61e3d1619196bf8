#!/usr/bin/env python3
"""Magic parasitic extraction: <cell>_c.spice (C) and <cell>_rc.spice (extresist R+C).

Usage: $PYTHON_EXE flows/spice/pex.py --batch BUILD/PROFILE WORKDIR REPORTS PROFILE
       $PYTHON_EXE flows/spice/pex.py GDS CELL WORKDIR REPORTS PROFILE      (one cell)
--batch: every tie cell and spare cluster of BUILD/PROFILE/cells.txt (the cells the level bench
bench.py simulates) from
BUILD/PROFILE/wicktap.gds in ONE Magic process (flows/lib/flowlib.py `pex_cells`, the recipe
every flow uses: each cell with its own absolute extract path), cwd WORKDIR; one record per
cell `spice/pex/<cell>`. The netlists are netlists(WORKDIR, CELL).
Fails if either netlist of a cell is missing or has no devices.
"""
from __future__ import annotations

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "lib"))
from flowlib import Check, pex_cells, read_cells  # noqa: E402


def level_cells(cells: list[str]) -> list[str]:
    """The cells whose constant outputs the level bench (bench.py) simulates, in cells.txt order:
    the ties and the spare cluster."""
    return [c for c in cells if "__tiehi_" in c or "__tielo_" in c or "__spare_" in c]


def netlists(workdir, cell: str) -> tuple[Path, Path]:
    """(C, RC) netlists of `cell` as pex_cells writes them in WORKDIR: <WORKDIR>/<cell>/."""
    d = Path(workdir).resolve() / cell
    return d / f"{cell}_c.spice", d / f"{cell}_rc.spice"


def _names(error: str, cell: str) -> bool:
    """pex_cells' error is about `cell` ('<cell>: ...', '<cell>_c.spice: ...')."""
    return error.startswith(cell + ":") or error.startswith(cell + "_")


def run(gds: Path, cells: list[str], workdir: Path, profile: str, name: str = "pex") -> dict[str, Check]:
    """One Magic process for `cells` (pex_cells clears each cell's own folder first, so no
    stale netlist survives); a Check per cell (not yet written)."""
    outs, errs, res = pex_cells(Path(gds), cells, Path(workdir), name=name)
    checks = {}
    for cell in cells:
        chk = Check("spice", "pex", cell, profile, seconds=res.seconds / len(cells))
        # errors of the run (end marker missing) and of this cell's own netlists
        mine = [e for e in errs if not any(_names(e, c) for c in cells) or _names(e, cell)]
        chk.errors += len(mine)
        chk.detail += mine
        chk.no_verdict = bool(mine)
        for p in outs.get(cell, ()):
            txt = p.read_text() if p.exists() else ""
            lines = txt.splitlines()
            if txt:
                chk.detail.append(f"{p.name}: {sum(l.startswith('X') for l in lines)} devices, "
                                  f"{sum(l.startswith('C') for l in lines)} C, {sum(l.startswith('R') for l in lines)} R")
        chk.ok = True
        checks[cell] = chk
    return checks


def finish(checks: dict[str, Check], reports) -> int:
    rc = 0
    for chk in checks.values():
        rc |= chk.finish(Path(reports))
    return rc


def main(gds, cell, workdir, reports, profile) -> int:
    return finish(run(Path(gds), [cell], Path(workdir), profile, name=f"pex_{cell}"), reports)


def batch(prof, workdir, reports, profile) -> int:
    prof_p = Path(prof).resolve()
    cells = level_cells(read_cells(prof_p))
    if not cells:
        raise SystemExit(f"no tie or spare cells in {prof_p / 'cells.txt'}")
    return finish(run(prof_p / "wicktap.gds", cells, Path(workdir), profile), reports)


if __name__ == "__main__":
    if sys.argv[1] == "--batch":
        sys.exit(batch(*sys.argv[2:6]))
    sys.exit(main(*sys.argv[1:6]))
