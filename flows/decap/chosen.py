#!/usr/bin/env python3
"""reports/decap-sizing.md's chosen rows against this run's own measurement of the library decaps.

Usage: $PYTHON_EXE flows/decap/chosen.py COMMITTED.md BUILD KIT_TABLE OUT.md
       $PYTHON_EXE flows/decap/chosen.py move COMMITTED.md OUT.md BUILD PROFILE CELL FACTOR

`make decap-sizing` (~3000 candidates) stays out of `make test`; its chosen rows are what the
library draws, and `make test` measures those cells anyway (`make decap`). This script takes
  * COMMITTED: reports/decap-sizing.md (its tables `## Chosen, <profile> profile`),
  * BUILD/decap/<profile>.tsv: this run's decap check tables (C and C_full at tt, leakage at tt
    and ss of every wicktap__decap_* of the library, the sizing's own extraction and bench),
  * BUILD/<profile>/<cell>.cdl: L, Wn and Wp of each cell as drawn,
  * KIT_TABLE: the kit's decaps on the same bench from the same extraction recipe
    (flows/decap/decap.py kit, the run's kit extraction `make kit-pex`),
writes OUT.md with the chosen tables rebuilt from these (same headings, same column names: the
unmet list reads decap.c_area.* -- `ratio vs extracted kit`, like for like -- and decap.leakage.*
from it), then the comparison with the committed rows, and gives the verdict:
  * L um and Wn/Wp um equal (the drawn cell is the chosen candidate);
  * C, C/area, C_full, both ratios and the extracted kit C within TOL;
  * leakage within LEAK_TOL.
`VERDICT PASS` (exit 0); `DECAP-CHOSEN FAIL <profile> <cell> <figure>: committed X, measured Y`
for every figure past its tolerance, a committed row the library lacks or a library decap the
report lacks, then `VERDICT FAIL` (exit 1); an unreadable report, table or CDL, or a library
decap without a measurement, is `ERROR ...` (exit 2), never a verdict.
"""
from __future__ import annotations

import math
import re
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parents[0] / "unmet"))
sys.path.insert(0, str(HERE))
import decap  # noqa: E402
from report import KIT  # noqa: E402  (the kit's schematic figures of issue 4, as the sizing report)
from unmet import InputError, table_under  # noqa: E402

PROFILES = ("minimum", "relaxed")
HEADING = "## Chosen, {} profile"
# |committed - re-measured| / re-measured for every capacitance and ratio, the committed figure as the
# report prints it against this run's unrounded one: half a unit of the last printed digit (C to 0.01
# fF, ratios to 0.001: at most 0.12 %, C_full of relaxed decap_3, 4.26 fF) plus the bench's own spread
# (the sizing measured each cell as a candidate in a deck of 40 candidates, `make decap` measures the
# library's cell in a deck of its 10 decaps: the deck's time steps follow every cell in it; it moved
# no printed figure by more than its rounding on these 20 rows, e.g. relaxed decap_4 C_full 8.89
# committed, 8.8953 now). 0.25 % holds both with margin.
TOL = 0.0025
# Leakage is ngspice noise (~1e-17 A: S/D tied to the body, no gate tunnelling in the models);
# what the report claims is that it stays far below LEAK_MAX (100 pA): 1 % of that.
LEAK_TOL = 0.01 * decap.LEAK_MAX
SITE, ROW_H = decap.SITE, decap.ROW_H
COLUMNS = ["cell", "L um", "Wn/Wp um", "C fF", "C/area fF/um^2", "C_full fF", "leak tt / ss A",
           "kit C fF (schematic)", "kit C/area", "ratio", "kit C extracted same way", "ratio vs extracted kit"]
# (committed column, the figure's name in a FAIL line): its first number, within TOL
COMPARED = [("C fF", "C"), ("C/area fF/um^2", "C/area"), ("C_full fF", "C_full"), ("ratio", "ratio (schematic kit)"),
            ("kit C extracted same way", "kit C extracted"), ("ratio vs extracted kit", "ratio vs extracted kit")]
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def read_table(path: Path) -> dict[str, dict[str, dict[str, float]]]:
    """A decap check's --table: {corner: {cell: {c, c_full, leak}}}."""
    if not path.is_file():
        raise InputError(f"{path}: measured table missing (make decap)")
    return decap.read_table(path)


def geometry(cdl: Path) -> tuple[str, str]:
    """(L um, Wn/Wp um) as the sizing report prints them, from the cell's CDL."""
    if not cdl.is_file():
        raise InputError(f"{cdl}: CDL missing")
    wn, wp, ls = 0.0, 0.0, set()
    for line in cdl.read_text().splitlines():
        m = re.match(r"^X\S+\s+(?:\S+\s+){4}(sky130_fd_pr__[np]fet\S*)\s+w=([\d.]+)\s+l=([\d.]+)", line)
        if not m:
            continue
        ls.add(float(m.group(3)))
        if "nfet" in m.group(1):
            wn = max(wn, float(m.group(2)))
        else:
            wp = max(wp, float(m.group(2)))
    if len(ls) != 1:
        raise InputError(f"{cdl}: {len(ls)} gate lengths (want one)")
    return f"{ls.pop():.3f}", f"{wn:.3f}/{wp:.3f}"


def fresh_rows(build: Path, profile: str, kit: dict) -> dict[str, dict[str, str]]:
    """This run's chosen table of PROFILE: cell -> column -> text, written as the sizing report writes it."""
    cells = decap.decap_cells(build / profile / "cells.txt")
    sim = read_table(build / "decap" / f"{profile}.tsv")
    out = {}
    for c in cells:
        s = int(c.rsplit("_", 1)[1])
        area = s * SITE * ROW_H
        t, ss = sim["tt"].get(c), sim["ss"].get(c)
        if not t or not ss or any(math.isnan(v) for v in (t["c"], t["c_full"], t["leak"], ss["leak"])):
            raise InputError(f"{build}/decap/{profile}.tsv: no measurement of {c}")
        L, w = geometry(build / profile / f"{c}.cdl")
        c_f, ca = t["c"], t["c"] / area
        kc, kca = KIT.get(s, (None, None))
        ke = kit.get(f"sky130_fd_sc_hd__decap_{s}", {}).get("c") if kc else None
        if kc and ke is None:
            raise InputError(f"kit table: no measurement of sky130_fd_sc_hd__decap_{s}")
        kit_cols = ([f"{kc:.2f}", f"{kca:.2f}", f"{ca / kca:.3f}", f"{ke:.2f} ({ke / area:.3f}/um^2)", f"{c_f / ke:.3f}"]
                    if kc else ["-"] * 5)
        out[c] = dict(zip(COLUMNS, [c, L, w, f"{c_f:.2f}", f"{ca:.3f}", f"{t['c_full']:.2f}",
                                    f"{t['leak']:.1e} / {ss['leak']:.1e}", *kit_cols]))
        # the unrounded figures the verdict holds the committed ones to
        out[c]["raw"] = {"C fF": c_f, "C/area fF/um^2": ca, "C_full fF": t["c_full"],
                         "ratio": ca / kca if kc else None, "kit C extracted same way": ke,
                         "ratio vs extracted kit": c_f / ke if kc else None, "leak": (t["leak"], ss["leak"])}
    return out


def first(text: str) -> float | None:
    m = re.match(rf"\s*({NUMBER})", text)
    return float(m.group(1)) if m and text.strip() not in ("-", "") else None


def judge(profile: str, committed, fresh: dict[str, dict[str, str]]) -> tuple[list[str], list[str]]:
    """(comparison rows, FAIL reasons) for one profile."""
    fails, rows = [], []
    ccol = {name: committed.column(name) for name in ["cell", "L um", "Wn/Wp um", "leak tt / ss A"] + [c for c, _ in COMPARED]}
    seen = set()
    for r in committed.rows:
        cell = r[ccol["cell"]]
        seen.add(cell)
        f = fresh.get(cell)
        if f is None:
            fails.append(f"{profile} {cell}: committed chosen row, but the library draws no such decap")
            continue
        bad = []
        for col in ("L um", "Wn/Wp um"):
            if r[ccol[col]] != f[col]:
                bad.append(f"{col}: committed {r[ccol[col]]}, drawn {f[col]}")
        worst = 0.0
        for col, label in COMPARED:
            a, b = first(r[ccol[col]]), f["raw"][col]
            if a is None and b is None:
                continue
            if a is None or b is None:
                bad.append(f"{label}: committed {r[ccol[col]]}, measured {f[col]}")
                continue
            d = abs(a - b) / abs(b) if b else math.inf
            worst = max(worst, d)
            if not d <= TOL:
                bad.append(f"{label}: committed {r[ccol[col]]}, measured {b:.4f}, {d * 100:.3f} % > {TOL * 100:g} %")
        la = [float(x) for x in re.findall(NUMBER, r[ccol["leak tt / ss A"]])]
        lb = list(f["raw"]["leak"])
        if len(la) != 2:
            bad.append(f"leakage: committed '{r[ccol['leak tt / ss A']]}' is not `tt / ss`")
        else:
            for k, x, y in zip(("tt", "ss"), la, lb):
                if not abs(x - y) <= LEAK_TOL:
                    bad.append(f"leakage {k}: committed {x:.1e} A, measured {y:.1e} A, |diff| > {LEAK_TOL:.0e} A")
        fails += [f"{profile} {cell} {b}" for b in bad]
        rows.append(f"| {profile} | {cell} | {r[ccol['C fF']]} / {f['C fF']} | {r[ccol['ratio vs extracted kit']]} / "
                    f"{f['ratio vs extracted kit']} | {worst * 100:.3f} % | {'FAIL' if bad else 'PASS'} |")
    for cell in sorted(set(fresh) - seen):
        fails.append(f"{profile} {cell}: a library decap without a chosen row in the committed report")
    return rows, fails


def move(argv: list[str]) -> int:
    """move COMMITTED.md OUT.md BUILD PROFILE CELL FACTOR: OUT = COMMITTED with CELL's `C fF` (PROFILE's chosen
    table) set to this run's measured C x (1 + FACTOR x TOL) (the just-past / just-inside copies: FACTOR 1.01 /
    0.99 above it, -1.01 / -0.99 below it)."""
    committed, out, build, profile, cell, factor = argv
    try:
        t = read_table(Path(build) / "decap" / f"{profile}.tsv")["tt"].get(cell)
        if not t or math.isnan(t["c"]):
            raise InputError(f"{build}/decap/{profile}.tsv: no measurement of {cell}")
        text = Path(committed).read_text()
        table = table_under(committed, text, HEADING.format(profile))
        col = table.column("C fF")
    except (InputError, OSError) as e:
        print(f"ERROR {e}")
        return 2
    new = f"{t['c'] * (1 + float(factor) * TOL):.6f}"
    lines, hit, inside = text.splitlines(keepends=True), 0, False
    for i, line in enumerate(lines):
        if line.startswith("#"):
            inside = line.strip() == HEADING.format(profile)
        elif inside and line.startswith(f"| {cell} |"):
            cells = line.rstrip("\n").split(" | ")
            was = cells[col]
            cells[col] = new
            lines[i] = " | ".join(cells) + "\n"
            hit += 1
    if hit != 1:
        print(f"ERROR {hit} rows for {cell} under '{HEADING.format(profile)}' (want 1)")
        return 2
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text("".join(lines))
    print(f"DECAP-CHOSEN-MOVE {profile} {cell}: C {was} -> {new} fF (measured {t['c']:.6f} fF x (1 + {factor} x {TOL:g}))")
    return 0


def main(argv: list[str]) -> int:
    if argv[:1] == ["move"] and len(argv) == 7:
        return move(argv[1:])
    if len(argv) != 4:
        print(__doc__.split("\n\n")[1])
        return 2
    committed, build, kit_table, out = Path(argv[0]), Path(argv[1]), Path(argv[2]), Path(argv[3])
    out.unlink(missing_ok=True)        # an earlier run's must not stand for this one's
    try:
        if not committed.is_file():
            raise InputError(f"{committed}: report missing")
        text = committed.read_text()
        if not kit_table.is_file():
            raise InputError(f"{kit_table}: kit table missing (decap.py kit)")
        kit = decap.read_cell_table(kit_table, ("tt",), decap.COLS)["tt"]
        fresh = {p: fresh_rows(build, p, kit) for p in PROFILES}
        tables = {p: table_under(str(committed), text, HEADING.format(p)) for p in PROFILES}
        judged = {p: judge(p, tables[p], fresh[p]) for p in PROFILES}
    except (InputError, OSError, ValueError, KeyError) as e:
        print(f"ERROR {e}")
        return 2
    md = ["# The chosen decaps, measured by this run (`make test`)", "",
          "GENERATED by flows/decap/chosen.py from this run's decap check (`make decap`: the library's cells, the "
          "sizing's extraction and bench), the cells' CDL and the kit's decaps on the same bench from the same "
          "extraction (`decap.py kit`); compared with the chosen rows of reports/decap-sizing.md "
          f"(tolerance {TOL * 100:g} % on every C and ratio, {LEAK_TOL:.0e} A on leakage; L and W equal).", ""]
    comparison, fails = [], []
    for p in PROFILES:
        md += [HEADING.format(p), "", "| " + " | ".join(COLUMNS) + " |", "|" + "---|" * len(COLUMNS)]
        md += ["| " + " | ".join(r[c] for c in COLUMNS) + " |" for r in fresh[p].values()]
        md.append("")
        rows, f = judged[p]
        comparison += rows
        fails += f
    md += ["## Against reports/decap-sizing.md", "",
           "| profile | cell | C fF committed / measured | ratio vs extracted kit committed / measured | largest relative diff | result |",
           "|---|---|---|---|---|---|", *comparison, ""]
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(md))
    print("\n".join(comparison))
    for f in fails:
        print(f"DECAP-CHOSEN FAIL {f}")
    n = sum(len(t.rows) for t in tables.values())
    if fails:
        print(f"VERDICT FAIL {len(fails)} findings in {n} chosen rows (tolerance {TOL * 100:g} %, leakage {LEAK_TOL:.0e} A)")
        return 1
    print(f"VERDICT PASS {n} chosen rows equal this run's measurement (tolerance {TOL * 100:g} %, leakage {LEAK_TOL:.0e} A)")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
