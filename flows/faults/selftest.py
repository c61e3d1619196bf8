#!/usr/bin/env python3
"""The fault harness takes nothing but a fail for the planted reason for a catch.

Usage: $PYTHON_EXE flows/faults/selftest.py MODE BUILD/PROFILE CELL WORKDIR
MODE:
  crash          1. the harness (faults.py, one cell, every class) runs with a `magic` first on
                    PATH that exits 0 and prints nothing -- every Magic-based check (Magic DRC,
                    LVS extraction, the .mag check) then has no verdict. Each of their rows must
                    be result=ERROR and the run must exit 1 (a dead check is never a catch).
                 2. missing result: the records step after the result file of a class that was
                    CAUGHT is deleted must give that class's rows result=ERROR (never n/a, never
                    an old result).
  missing-input  a damaged copy whose check has no input: the harness's own run and records
                 steps (faults.run_and_save, faults.records) with one class whose damage deletes
                 the copy's LEF, judged by `wicktap check` (which then stops with an error, exit
                 2, before its end marker). Its row must be result=ERROR, the record must fail
                 and the records step exit 1.
  wrong-reason   a damaged copy that fails its check for another reason than the one planted:
                 the LEF SIZE edit (class lef_edited) held to the moved-pin reason of class
                 lef_pin_moved. `wicktap check` fails it (LEF SIZE differs from the areaid box),
                 which is no catch of a moved pin: result=WRONG-REASON, the record fails, exit 1.
The last two use the harness's real code on real copies (wicktap check on a folder of the
cell): nothing is mocked; only the list of classes is the test's own.
Prints FAULTS-SELFTEST-COMPLETE <MODE> when every expectation holds; exit 1 otherwise.
"""
from __future__ import annotations

import contextlib
import io
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
MAGIC_CHECKS = {"magic-drc:row", "magic-drc:alone", "lvs", "mag-view"}
ROW = re.compile(r"^FAULT \S+ (\S+) \S+ \S+ caught-by=(\S+) result=(\S+)", re.M)


def crash(prof: Path, cell: str, wd: Path) -> bool:
    fake = wd / "bin"
    fake.mkdir(parents=True)
    (fake / "magic").write_text("#!/bin/sh\n# stands in for a Magic that dies before its work: no output, exit 0\nexit 0\n")
    (fake / "magic").chmod(0o755)
    env = dict(os.environ, PATH=f"{fake}:{os.environ['PATH']}")
    profile = prof.name
    r = subprocess.run([sys.executable, str(HERE / "faults.py"), str(prof), str(wd / "run"), str(wd / "rec"), profile, cell],
                       env=env, capture_output=True, text=True)
    rows = ROW.findall(r.stdout)
    dead = [(k, by, res) for k, by, res in rows if by in MAGIC_CHECKS]
    bad = [f"{k}/{by}={res}" for k, by, res in dead if res != "ERROR"]
    ok1 = r.returncode == 1 and dead and not bad
    print(f"CRASH: exit {r.returncode}, {len(dead)} rows of Magic-based checks, not ERROR: {bad or 'none'} "
          f"-> {'as expected' if ok1 else 'WRONG'}")

    # 2. a class that was CAUGHT in that run (its check needs no Magic): its result file
    # deleted, the records step must give its rows ERROR
    caught = {k for k, by, res in rows if res == "CAUGHT"} - {k for k, by, res in rows if res != "CAUGHT"}
    victim = wd / "run" / cell / "results" / f"{sorted(caught)[0]}.json" if caught else None
    ok2 = False
    if victim is not None and victim.exists():
        victim.unlink()
        r2 = subprocess.run([sys.executable, str(HERE / "faults.py"), "--records", str(prof), str(wd / "run" / cell),
                             str(wd / "rec2"), profile], capture_output=True, text=True)
        # --records writes every target of the profile (the others have no results here): this cell's rows
        gone = [res for line in r2.stdout.splitlines() if f" {cell} {profile} " in line
                for k, by, res in ROW.findall(line) if k == victim.stem]
        ok2 = r2.returncode == 1 and bool(gone) and all(res == "ERROR" for res in gone)
        print(f"MISSING: {victim.name} (CAUGHT before) deleted, its rows for {cell}: {gone} "
              f"-> {'as expected' if ok2 else 'WRONG'}")
    if not (ok1 and ok2):
        print(r.stdout[-2000:])
    return bool(ok1 and ok2)


def one_class(prof: Path, cell: str, wd: Path, damage, want: str) -> bool:
    """The harness's run (clean + `damage`) and records steps on `cell` with `damage` as the
    profile's only class: its row must be result=`want`, the record must fail, exit 1."""
    import faults as F
    F.DAMAGES[:] = [damage]                      # this test's class list; every step is the harness's
    profile = prof.name
    for name in (F.CLEAN, damage.name):
        if F.run_and_save(prof, wd / "run", profile, name, [cell]) != 0:
            return False
    out = io.StringIO()
    with contextlib.redirect_stdout(out):
        rc = F.records(prof, wd / "run", wd / "rec", profile, [cell])
    print(out.getvalue(), end="")
    rows = [(k, by, res) for k, by, res in ROW.findall(out.getvalue()) if k == damage.name]
    rec = wd / "rec" / f"faults__harness__{cell}.json"
    rec_ok = json.loads(rec.read_text())["ok"] if rec.exists() else None
    good = rc == 1 and rows == [(damage.name, F.WICKTAP_CHECK.name, want)] and rec_ok is False
    print(f"{damage.name}: exit {rc}, rows {rows}, record ok={rec_ok} -> {'as expected' if good else 'WRONG'}")
    return good


def missing_input(prof: Path, cell: str, wd: Path) -> bool:
    import faults as F

    def drop_lef(d: Path, c: str) -> str:
        (d / f"{c}.lef").unlink()
        return "the copy's LEF deleted (wicktap check's input)"
    d = F.Damage("no_lef", "-", "lef", drop_lef, [F.WICKTAP_CHECK],
                 {F.WICKTAP_CHECK.name: next(x for x in F.DAMAGES if x.name == "lef_edited").reasons[F.WICKTAP_CHECK.name]},
                 profiles=(prof.name,))
    return one_class(prof, cell, wd, d, "ERROR")


def wrong_reason(prof: Path, cell: str, wd: Path) -> bool:
    import faults as F
    moved = next(x for x in F.DAMAGES if x.name == "lef_pin_moved").reasons[F.WICKTAP_CHECK.name]
    d = F.Damage("lef_size_as_pin_moved", "-", "lef", F.lef_edit, [F.WICKTAP_CHECK],
                 {F.WICKTAP_CHECK.name: moved}, profiles=(prof.name,))
    return one_class(prof, cell, wd, d, "WRONG-REASON")


def main(mode: str, prof: Path, cell: str, wd: Path) -> int:
    shutil.rmtree(wd, ignore_errors=True)
    wd.mkdir(parents=True)
    ok = {"crash": crash, "missing-input": missing_input, "wrong-reason": wrong_reason}[mode](prof, cell, wd)
    if ok:
        print(f"FAULTS-SELFTEST-COMPLETE {mode}")
        return 0
    return 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1], Path(sys.argv[2]).resolve(), sys.argv[3], Path(sys.argv[4]).resolve()))
