#!/usr/bin/env python3
"""Characterize every profile x corner: one Magic extraction per profile, then one `char.py sim`
per (profile, corner), CHAR_JOBS (default 2) at a time (each runs its circuits' ngspice decks side
by side on the cores it can get), then `wicktap liberty`.

Usage: $PYTHON_EXE flows/char/run_all.py BUILD WICKTAP PROFILE...
Writes BUILD/char/<profile>/char/<corner>.tsv/.stats and BUILD/char/<profile>/wicktap__<corner>.lib
(all under BUILD/char: `wicktap build` replaces BUILD/<profile> whole).
"""
from __future__ import annotations

import os
import subprocess
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "lib"))
import char  # noqa: E402
from flowlib import pool_map  # noqa: E402
from pex import pex  # noqa: E402

ORDER = ["ss_100C_1v60", "tt_025C_1v80", "ff_n40C_1v95"]   # longest first


def main(build, wicktap, *profiles) -> int:
    t0 = time.monotonic()
    b = Path(build)
    for p in profiles:
        cells = [c for c in (b / p / "cells.txt").read_text().split() if c]
        logic, static, diodes = char.cell_sets(cells)
        pex(b / p / "wicktap.gds", logic + diodes + static, (b / "char" / p / "pex"))
    jobs = [(p, c) for c in ORDER for p in profiles]

    def one(pc):
        p, c = pc
        log = b / "char" / p / f"{c}.log"
        log.parent.mkdir(parents=True, exist_ok=True)
        with open(log, "w") as f:
            rc = subprocess.run([sys.executable, str(Path(__file__).with_name("char.py")), "sim", str(b / p / "wicktap.gds"),
                                 str(b / p / "cells.txt"), p, c, str(b / "char" / p), str(b / "char" / p / "char" / f"{c}.tsv")],
                                stdout=f, stderr=subprocess.STDOUT).returncode
        txt = log.read_text()
        ok = rc == 0 and f"CHAR-SIM-DONE {p} {c}" in txt
        print(f"CHAR {p} {c} {'done' if ok else 'FAILED (see ' + str(log) + ')'}")
        print("\n".join(l for l in txt.splitlines() if l.startswith("CHAR-STATS")), flush=True)
        return ok

    # CHAR_JOBS at a time at most; under `make test` every one beyond the first takes a free core
    # from make's jobserver (flowlib.pool_map)
    oks = pool_map(one, jobs, int(os.environ.get("CHAR_JOBS", "2")))
    if not all(oks):
        return 1
    r = subprocess.run([wicktap, "liberty", "--profile", "all" if len(profiles) > 1 else profiles[0], "--out", str(b / "char")])
    if r.returncode != 0:
        return 1
    wall = time.monotonic() - t0
    (b / "char" / "run_all.wall").write_text(f"{wall:.0f}\n")
    print(f"CHAR-ALL wall_s={wall:.1f}")
    print("CHECK-COMPLETE char/run_all")
    return 0


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:]))
