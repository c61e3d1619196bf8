#!/usr/bin/env python3
"""The DRC batch attributes each marker to the layout it is in, and only to it.

Usage: $PYTHON_EXE flows/drc/attribution.py check BUILD/PROFILE WORKDIR
       $PYTHON_EXE flows/drc/attribution.py stray BUILD/PROFILE WORKDIR

A batch layout (build_layouts.build) of four layouts from the profile's own cells: row__<inv>,
row__<nand2>, row__<tiehi> and alone__<tap>, where the inverter carries a planted li1 space
violation (the fault harness's space_li damage, 100 nm). Both DRC tools run once over it
(magic_drc / klayout_drc run_batch, the sign-off's own code).

check: the inverter's row FAILS in both tools for an li1 rule (Magic `(li.…)`, KLayout `li.… :`);
       every other layout PASSES; and the counts equal what each tool gives the inverter's row
       and the nand2 row when run on them alone (the single-layout scripts), so a marker is
       counted once, against its own layout. Prints DRC-ATTRIBUTION-COMPLETE when all hold
       (exit 0); exit 1 when one does not; exit 2 when a record has no verdict (a tool's error).
stray: the same layout with the inverter row's box in layouts.tsv shrunk to a corner, so its
       markers lie inside no box -- a damaged table, which the batch must refuse: the table check
       (build_layouts.verify_batch) rejects it, and past that check (verify off) each tool's
       batch leaves every record without a verdict for that reason (it names the stray markers:
       never a pass, never a dropped marker). Three outcomes, as every check's: exit 1 the batch
       refuses the table on all three counts (`DRC-STRAY FAIL: <the reasons>`: the catch, which
       make test takes through tests/expect-fail.sh); 0 it took it somewhere (a verdict given:
       the damage missed); 2 ERROR -- a tool that reached no verdict for another reason (it died,
       no end marker, a layout's count missing) or nothing to plant.
"""
from __future__ import annotations

import json
import re
import shutil
import sys
from pathlib import Path

import klayout.db as db

HERE = Path(__file__).resolve().parent
sys.path[:0] = [str(HERE), str(HERE.parent / "lib"), str(HERE.parent / "faults")]
import klayout_drc  # noqa: E402
import magic_drc  # noqa: E402
from build_layouts import build, read_boxes, verify_batch  # noqa: E402
from faults import narrow_space  # noqa: E402
from flowlib import read_cells  # noqa: E402

# the planted violation, as each tool names an li1 rule
LI_RULE = {"magic": r"\(li\.[^)]*\)", "klayout": r"^li\.\S+ :"}
TOOLS = {"magic": magic_drc, "klayout": klayout_drc}


def first(cells: list[str], family: str) -> str:
    hit = [c for c in cells if re.search(rf"__{family}_\d+$", c)]
    if not hit:
        raise Broken(f"no {family} cell in the profile")
    return hit[0]


def setup(prof: Path, wd: Path) -> tuple[Path, str, list[str]]:
    """The profile folder (inverter damaged) and its batch layout; returns (layout dir, the
    damaged layout's name, every layout's name)."""
    cells = read_cells(prof)
    inv, nand, tie, tap = (first(cells, f) for f in ("inv", "nand2", "tiehi", "tap"))
    shutil.rmtree(wd, ignore_errors=True)
    src = wd / "profile"
    src.mkdir(parents=True)
    merged = db.Layout()
    for c in (nand, inv, tie, tap):
        lay = db.Layout(); lay.read(str(prof / f"{c}.gds"))
        cell = lay.cell(c)
        if c == inv:
            cell.flatten(True)
            what = narrow_space("li", 100, 3000)(cell)
            if not what:
                raise Broken(f"{inv}: no li1 space to narrow")
            print(f"PLANTED {inv}: {what}")
        lay.write(str(src / f"{c}.gds"))
        merged.create_cell(c).copy_tree(cell)
    merged.write(str(src / "wicktap.gds"))
    (src / "cells.txt").write_text(f"{nand}\n{inv}\n{tie}\n{tap}\n")
    names = [f"row__{nand}", f"row__{inv}", f"row__{tie}", f"alone__{tap}"]
    build(src, wd / "layouts", names)
    return wd / "layouts", f"row__{inv}", names


class Broken(Exception):
    """No verdict (exit 2)."""


def alone(tool: str, lay: Path, name: str, wd: Path, profile: str) -> tuple[int, bool]:
    """The single-layout script on <name>.gds: (count, ok); its ERROR (exit 2) raises Broken."""
    rep = wd / "alone" / tool
    if TOOLS[tool].main(str(lay / f"{name}.gds"), name, str(wd / "alone-run"), str(rep), profile) not in (0, 1):
        raise Broken(f"{tool} alone on {name}: no verdict")
    r = json.loads((rep / f"drc__{tool}__{name}.json").read_text())
    return r["errors"], r["ok"]


def check(prof: Path, wd: Path) -> int:
    profile = prof.name
    lay, bad, names = setup(prof, wd)
    good = True
    for tool, mod in TOOLS.items():
        recs = mod.run_batch(lay / "layouts.gds", lay / "layouts.tsv", wd / "batch", profile)
        none = [n for n, c in recs.items() if c.no_verdict]
        if none or set(recs) != set(names):
            raise Broken(f"{tool}: no verdict for {none or sorted(set(names) - set(recs))}: "
                         + "; ".join(d for n in none[:1] for d in recs[n].detail[:2]))
        for name in names:
            c = recs[name]
            failed = c.ok and c.errors > 0 and not c.no_verdict
            passed = c.ok and c.errors == 0 and not c.no_verdict
            rule = any(re.search(LI_RULE[tool], d) for d in c.detail)
            want = failed and rule if name == bad else passed
            line = f"ATTRIBUTION {tool} {name} errors={c.errors} {'FAIL' if failed else 'PASS' if passed else 'NO-VERDICT'}"
            if name in (bad, names[0]):         # the damaged row and a clean one, against a run alone
                n, ok = alone(tool, lay, name, wd, profile)
                want = want and n == c.errors and ok == passed
                line += f" alone={n}"
            print(f"{line} -> {'as expected' if want else 'WRONG'}")
            for d in c.detail[:4] if not want else []:
                print(f"    {d}")
            good &= want
    if good:
        print("DRC-ATTRIBUTION-COMPLETE")
    return 0 if good else 1


# a batch record's refusal for a marker inside no layout's box (magic_drc / klayout_drc run_batch),
# and its reasons for no verdict of another kind: the tool died, printed no end marker or count
STRAY_RE = r"^(\d+) marker\(s\) (inside no layout's box|not attributable to one layout)"
OTHER_NO_VERDICT = r"no DRC verdict|cell not loaded|are not the layouts|incomplete run|items in the report"


def stray(prof: Path, wd: Path) -> int:
    profile = prof.name
    lay, bad, names = setup(prof, wd)
    rows = []
    for name, (x1, y1, x2, y2), (dx, dy) in read_boxes(lay / "layouts.tsv"):
        if name == bad:          # a 1 nm box at the row's corner: none of its markers is inside
            x2, y2 = x1 + 1, y1 + 1
        rows.append(f"{name}\t{x1}\t{y1}\t{x2}\t{y2}\t{dx}\t{dy}")
    if len(rows) != len(names) or bad not in (r.split("\t")[0] for r in rows):
        raise Broken(f"layouts.tsv holds {len(rows)} rows, not the {len(names)} layouts with {bad}: nothing planted")
    tsv = lay / "layouts-stray.tsv"
    tsv.write_text("\n".join(rows) + "\n")
    print(f"PLANTED {tsv.name}: {bad}'s box shrunk to 1 nm at its corner")
    # such a table is itself refused (it is not what the GDS places) ...
    wrong = verify_batch(lay / "layouts.gds", tsv)
    print(f"STRAY table: {wrong[:1] or 'accepted'}")
    found = [f"verify_batch rejects it ({wrong[0]})"] if wrong else []
    missed = [] if wrong else ["verify_batch accepts the table"]
    errors = []
    # ... and, past that check, a marker inside no box leaves every record without a verdict, for
    # that reason (a record refused for another, a tool that died, is an error of this check)
    for tool, mod in TOOLS.items():
        recs = mod.run_batch(lay / "layouts.gds", tsv, wd / "batch-stray", profile, verify=False)
        judged = [n for n, c in recs.items() if not c.no_verdict]
        why = {n: [d for d in c.detail if re.search(STRAY_RE, d)] for n, c in recs.items()}
        other = {n: [d for d in c.detail if re.search(OTHER_NO_VERDICT, d)] for n, c in recs.items() if c.no_verdict}
        print(f"STRAY {tool}: {len(recs)} records, {len(recs) - len(judged)} without verdict, "
              f"stray markers named in {sum(1 for v in why.values() if v)}")
        print(f"    {next(iter(recs.values())).detail[:1] if recs else 'no records'}")
        if set(recs) != set(names) or any(other.values()) or any(not why[n] for n in recs if n not in judged):
            errors.append(f"{tool}: no verdict for another reason than the stray markers: "
                          + ("; ".join(dict.fromkeys(d for v in other.values() for d in v[:1]))[:300]
                             or f"records {sorted(recs)} of layouts {names}"))
        elif judged:
            missed.append(f"{tool} gives {len(judged)} record(s) a verdict ({', '.join(judged)})")
        else:
            first = re.search(STRAY_RE, why[names[0]][0])
            found.append(f"{tool} refuses all {len(recs)} records ({first.group(1)} marker(s) {first.group(2)})")
    if errors:
        print("DRC-STRAY ERROR: " + "; ".join(errors))
        return 2
    if missed:
        print("DRC-STRAY PASS (the damaged table was taken): " + "; ".join(missed))
        return 0
    print(f"DRC-STRAY FAIL: the table misplaces {bad}: " + "; ".join(found))
    return 1


if __name__ == "__main__":
    if len(sys.argv) != 4 or sys.argv[1] not in ("check", "stray"):
        print(__doc__)
        sys.exit(2)
    mode, prof, wd = sys.argv[1], Path(sys.argv[2]).resolve(), Path(sys.argv[3]).resolve()
    try:
        if not (prof / "cells.txt").exists():
            raise Broken(f"missing input {prof / 'cells.txt'}")
        sys.exit({"check": check, "stray": stray}[mode](prof, wd))
    except Broken as e:
        print(f"DRC-{mode.upper()} ERROR: {e}")
        sys.exit(2)
