#!/usr/bin/env python3
"""Re-sizing of the spare gates on the Magic-extracted netlist (R and C), for rise/fall balance.

Usage: $PYTHON_EXE flows/resize/resize.py CANDIDATES_DIR BUILD WORK OUT.md      (`make resize`)
       $PYTHON_EXE flows/resize/resize.py chosen COMMITTED.md BUILD WORK MEASURED.json [--out OUT.md]
       $PYTHON_EXE flows/resize/resize.py verdict COMMITTED.md MEASURED.json [--out OUT.md]
       $PYTHON_EXE flows/resize/resize.py move COMMITTED.md MEASURED.json OUT.md PROFILE CELL FACTOR
  CANDIDATES_DIR/<profile>/candidates.{gds,tsv} from `wicktap resize-candidates` (every gate
  at each nfet width of gate::RESIZE_WN, pfet at its row maximum); BUILD/<profile>/wicktap.v
  gives each cell's function. Every candidate is extracted (flowlib's one PEX recipe) and run
  through the logic bench (flows/logic/logic.py `bench`: tt, ideal 0.0531 ns ramp, 9.52 fF,
  then FO4 = 4 x the pin's own measured input C).

Balance = the largest rise/fall 50 % delay ratio over the cell's arcs at FO4. Selection per
cell and profile: the width with the ratio closest to 1 (|ln ratio| smallest; ties: the wider
nfet). BALANCED states the tolerance: 1/1.25 <= ratio <= 1.25. Writes OUT.md (every candidate
and the choice) and prints the table for gate::SIZES. Prints RESIZE-COMPLETE at the end.

`chosen` (make test): the chosen row of every cell-profile of the committed report, re-measured.
It redraws only the chosen width of each gate (`wicktap resize-candidates --cells
inv_1__wn420,...`), extracts and benches those exactly as above (MEASURED.json: ratio, worst,
Cin per cell-profile), then gives the verdict. `verdict` holds the committed chosen rows against a
MEASURED.json: each figure of the chosen column (ratio / worst ps / Cin fF) within TOL of the
re-measured one. It prints `RESIZE-VERDICT FAIL <profile> <cell> wn <N> <figure>: committed X,
measured Y ...` for every figure past TOL and `VERDICT FAIL` at the end (exit 1), or `VERDICT
PASS` (exit 0); an unreadable report or measurement, a chosen row without a measurement or a
measurement without a chosen row is `ERROR ...` (exit 2), never a verdict. `move` writes a copy
of the committed report with one chosen ratio set FACTOR x TOL['ratio'] away from the measured
one (the just-past / just-inside cases; FACTOR > 0 above it, < 0 below it).
"""
from __future__ import annotations

import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

FLOWS = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(FLOWS / "logic"))
sys.path.insert(0, str(FLOWS / "lib"))
sys.path.insert(0, str(FLOWS / "unmet"))
import logic  # noqa: E402
from flowlib import REPO, pool_map  # noqa: E402
from unmet import InputError, table_under  # noqa: E402  (the unmet list's markdown table reader)

BALANCED = 1.25
CHUNK = 6           # cells per Magic process and per ngspice bench (run side by side)
# Runs side by side: in `make test` the extra ones take cores from make's jobserver (flowlib.pool_map);
# `make resize` alone runs RESIZE_JOBS (default: every core) at a time.
JOBS = int(os.environ.get("RESIZE_JOBS") or os.cpu_count() or 1)
TABLE = "# Re-sizing on the extracted netlist"
# The re-measured chosen row against the committed one (`verdict`), each figure within
# |committed - measured| <= TOL (absolute, in the report's unit): half a unit of the report's last
# printed digit (it rounds: ratio 0.005, worst 0.5 ps, Cin 0.005 fF) plus 0.001 / 0.1 ps / 0.001 fF
# for the bench's own spread when a cell shares its ngspice deck with other cells (the deck's time
# steps follow every cell in it). Measured: between `make resize`'s decks (6 cells, every width) and
# the chosen-only decks of `make test`, at most 1.6e-5 (ratio), 0.006 ps (worst), 0.0002 fF (Cin),
# every row of both profiles.
TOL = {"ratio": 0.005 + 0.001, "worst_ps": 0.5 + 0.1, "cin_fF": 0.005 + 0.001}
FIGURES = ("ratio", "worst_ps", "cin_fF")


def load_tsv(p: Path) -> list[dict]:
    rows = [l.split("\t") for l in p.read_text().splitlines()]
    return [dict(zip(rows[0], r)) for r in rows[1:]]


def measure(cdir: Path, build: Path, wd: Path, profiles=("relaxed", "minimum")) -> list[dict]:
    """Every drawn candidate of CANDIDATES_DIR/<profile>/candidates.tsv, extracted and benched: one
    Magic process and one bench per CHUNK cells of one profile, the chunks of every profile side by
    side (one deck of every arc runs ~15 min per pass)."""
    rows, cmods, chunks = {}, {}, []
    for profile in profiles:
        rows[profile] = [r for r in load_tsv(cdir / profile / "candidates.tsv") if r["drawn"] == "yes"]
        _, mods = logic.logic_cells(build / profile)
        cells = [r["cell"] for r in rows[profile]]
        cmods[profile] = {r["cell"]: mods[r["base"]] for r in rows[profile]}
        chunks += [(profile, k, cells[i:i + CHUNK]) for k, i in enumerate(range(0, len(cells), CHUNK))]

    def one(chunk):
        profile, k, cells = chunk
        nets, errs = logic.pex(cdir / profile / "candidates.gds", cells, wd / profile / f"pex{k:02d}")
        if errs:
            raise RuntimeError(f"PEX {profile} chunk {k}: {errs[:3]}")
        return logic.bench(nets, cells, cmods[profile], wd / profile, f"{profile}{k:02d}")
    parts = pool_map(one, chunks, JOBS)
    out = []
    for profile in profiles:
        # a candidate has the same name in both profiles: each profile's own chunks only
        mine = [part for (p, _, _), part in zip(chunks, parts) if p == profile]
        ref = {k: v for part in mine for k, v in part[0].items()}
        fo4 = {k: v for part in mine for k, v in part[1].items()}
        for r in rows[profile]:
            c = r["cell"]
            arcs = [k for k in fo4 if k[0] == c]
            ratio = max(fo4[k]["rise"] / fo4[k]["fall"] for k in arcs)
            worst = max(max(ref[k]["rise"], ref[k]["fall"]) for k in arcs)
            cin = max(ref[k]["cin"] for k in arcs)
            out.append({**r, "ratio": ratio, "worst_ps": worst * 1e12, "cin_fF": cin * 1e15, "profile": profile})
    return out


def main(cdir, build, work, out_md) -> int:
    cdir, build, wd = Path(cdir), Path(build), Path(work).resolve()
    cache = wd / "results.json"
    if os.environ.get("RESIZE_REUSE") and cache.exists():
        res = json.loads(cache.read_text())
    else:
        res = measure(cdir, build, wd)
        cache.write_text(json.dumps(res))
    widths = sorted({int(r["wn_nm"]) for r in res})
    lines = ["Not rebuilt by `make test`: `make resize` redraws and simulates every spare gate at every nfet width "
             "(~500 CPU s); `make test` re-measures the chosen row of every cell (resize-chosen-equal, within "
             "flows/resize/resize.py TOL).", "", "# Re-sizing on the extracted netlist (rise/fall balance at FO4)", "",
             "Generated by `make resize` (flows/resize/resize.py). Every spare gate is redrawn at each nfet width of "
             "`gate::RESIZE_WN` with the pfet at its row maximum (the hvt pull-up is the slow edge everywhere), "
             "drawn with its cached placement (widths where that does not draw are `-`), "
             "extracted with R and C and run through the logic bench (tt, ideal 0.0531 ns ramp; FO4 = 4 x the "
             "pin's own input C). Ratio = largest rise/fall delay ratio over the arcs at FO4; worst = slowest "
             "edge at 9.52 fF. Chosen: the ratio closest to 1 (ties: the wider nfet). "
             f"Balanced means 1/{BALANCED} <= ratio <= {BALANCED}.", "",
             "| profile | cell | " + " | ".join(f"wn {w} nm: ratio / worst ps / Cin fF" for w in widths) + " | chosen | balanced |",
             "|---|---|" + "---|" * (len(widths) + 2)]
    chosen = []
    for p in ("relaxed", "minimum"):
        bases = sorted({r["base"] for r in res if r["profile"] == p}, key=lambda b: (b.rsplit("_", 1)[0], int(b.rsplit("_", 1)[1])))
        for b in bases:
            rs = sorted((r for r in res if r["profile"] == p and r["base"] == b), key=lambda r: int(r["wn_nm"]))
            best = min(rs, key=lambda r: (abs(math.log(r["ratio"])), -int(r["wn_nm"])))
            chosen.append((p, b, int(best["wn_nm"]), int(best["wp_nm"]), best["ratio"]))
            ok = 1 / BALANCED <= best["ratio"] <= BALANCED
            at = {int(r["wn_nm"]): r for r in rs}
            cols = " | ".join(f"{at[w]['ratio']:.2f} / {at[w]['worst_ps']:.0f} / {at[w]['cin_fF']:.2f}" if w in at else "-" for w in widths)
            lines.append(f"| {p} | {b} | {cols} | wn {best['wn_nm']} ({best['ratio']:.2f}) | {'yes' if ok else 'no'} |")
    n_ok = sum(1 / BALANCED <= c[4] <= BALANCED for c in chosen)
    lines += ["", f"{n_ok} of {len(chosen)} cell-profiles balanced within the tolerance."]
    Path(out_md).write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    print("// gate::SIZES")
    for p, b, wn, wp, ratio in chosen:
        stem, d = b.removeprefix("wicktap__").rsplit("_", 1)
        print(f'    ("{stem}", {d}, "{p}", Sizing {{ wn: {wn}, wp: {wp} }}), // FO4 rise/fall {ratio:.2f}')
    print("RESIZE-COMPLETE")
    return 0


# ------------------------------------------------------------------ the chosen rows in make test

def committed_chosen(report: Path) -> list[dict]:
    """Every row's chosen width and its three figures, from the committed report's table."""
    if not report.is_file():
        raise InputError(f"{report}: report missing")
    table = table_under(str(report), report.read_text(), TABLE)
    out = []
    for row in table.rows:
        f = dict(zip(table.header, row))
        for col in ("profile", "cell", "chosen"):
            table.column(col)
        m = re.fullmatch(r"wn (\d+) \(([0-9.]+)\)", f["chosen"])
        if not m:
            raise InputError(f"{report}: {f['profile']} {f['cell']}: chosen '{f['chosen']}' is not `wn N (ratio)`")
        wn = int(m.group(1))
        col = f"wn {wn} nm: ratio / worst ps / Cin fF"
        table.column(col)
        nums = re.fullmatch(r"\s*([0-9.]+) / ([0-9.]+) / ([0-9.]+)\s*", f[col])
        if not nums:
            raise InputError(f"{report}: {f['profile']} {f['cell']}: '{col}' holds '{f[col]}', not `ratio / worst / Cin`")
        fig = dict(zip(FIGURES, (nums.group(1), nums.group(2), nums.group(3))))
        if float(m.group(2)) != float(fig["ratio"]):
            raise InputError(f"{report}: {f['profile']} {f['cell']}: chosen ratio {m.group(2)} is not the one of its "
                             f"width column ({fig['ratio']})")
        out.append({"profile": f["profile"], "cell": f["cell"], "wn": wn, **fig})
    if not out:
        raise InputError(f"{report}: no rows under '{TABLE}'")
    return out


def judge(chosen: list[dict], measured: list[dict]) -> tuple[list[str], list[str], list[str]]:
    """(rows of the comparison table, FAIL reasons, ERROR reasons)."""
    got = {(r["profile"], r["base"], int(r["wn_nm"])): r for r in measured}
    want = {(c["profile"], c["cell"], c["wn"]) for c in chosen}
    errors = [f"{p} {c} wn {w}: re-measured but no chosen row" for p, c, w in sorted(set(got) - want)]
    fails = []
    rows = ["| profile | cell | chosen wn nm | committed ratio / worst ps / Cin fF | re-measured | |diff| | result |",
            "|---|---|---|---|---|---|---|"]
    for c in chosen:
        m = got.get((c["profile"], c["cell"], c["wn"]))
        if m is None:
            errors.append(f"{c['profile']} {c['cell']} wn {c['wn']}: chosen row not re-measured")
            continue
        bad = []
        for k in FIGURES:
            d = abs(float(c[k]) - m[k])
            if not d <= TOL[k]:
                bad.append(f"{k} committed {c[k]}, measured {m[k]:.4f}, |diff| {d:.4f} > {TOL[k]:g}")
        for b in bad:
            fails.append(f"{c['profile']} {c['cell']} wn {c['wn']} {b}")
        rows.append(f"| {c['profile']} | {c['cell']} | {c['wn']} | {c['ratio']} / {c['worst_ps']} / {c['cin_fF']} | "
                    f"{m['ratio']:.3f} / {m['worst_ps']:.1f} / {m['cin_fF']:.3f} | "
                    + " / ".join(f"{abs(float(c[k]) - m[k]):.3f}" for k in FIGURES)
                    + f" | {'FAIL' if bad else 'PASS'} |")
    return rows, fails, errors


def conclude(rows, fails, errors, out: Path | None, n: int) -> int:
    tol = ", ".join(f"{k} {v:g}" for k, v in TOL.items())
    if out is not None:
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_text("# reports/resize.md: the chosen rows re-measured (`make test`)\n\n"
                       f"Tolerance (|committed - re-measured|, flows/resize/resize.py TOL): {tol}.\n\n"
                       + "\n".join(rows) + "\n")
    print("\n".join(rows))
    for e in errors:
        print(f"ERROR {e}")
    if errors:
        print(f"RESIZE-VERDICT ERROR: {len(errors)} rows without a verdict")
        return 2
    for f in fails:
        print(f"RESIZE-VERDICT FAIL {f}")
    if fails:
        print(f"VERDICT FAIL {len(fails)} figures of {n} chosen rows past the tolerance ({tol})")
        return 1
    print(f"VERDICT PASS {n} chosen rows within the tolerance ({tol})")
    return 0


def cmd_verdict(committed, measured, out=None) -> int:
    try:
        chosen = committed_chosen(Path(committed))
        if not Path(measured).is_file():
            raise InputError(f"{measured}: measurement missing")
        res = json.loads(Path(measured).read_text())
        rows, fails, errors = judge(chosen, res)
    except (InputError, ValueError, KeyError, TypeError) as e:
        print(f"ERROR {measured}: unreadable ({type(e).__name__}: {e})")
        return 2
    return conclude(rows, fails, errors, Path(out) if out else None, len(chosen))


def cmd_chosen(committed, build, work, measured, out=None, wicktap=None) -> int:
    """Redraw, extract and bench the committed chosen widths; then the verdict."""
    build, wd = Path(build), Path(work).resolve()
    try:
        chosen = committed_chosen(Path(committed))
    except InputError as e:
        print(f"ERROR {e}")
        return 2
    Path(measured).unlink(missing_ok=True)     # an earlier run's must not stand for this one's
    exe = Path(wicktap) if wicktap else REPO / "target/release/wicktap"
    fails = []
    for p in ("relaxed", "minimum"):
        names = [f"{c['cell'].removeprefix('wicktap__')}__wn{c['wn']}" for c in chosen if c["profile"] == p]
        r = subprocess.run([str(exe), "resize-candidates", "--profile", p, "--out", str(wd / "candidates"),
                            "--cells", ",".join(names)], capture_output=True, text=True)
        if r.returncode != 0:
            print(f"ERROR wicktap resize-candidates ({p}): {(r.stdout + r.stderr).strip()[-400:]}")
            return 2
        for row in load_tsv(wd / "candidates" / p / "candidates.tsv"):
            if row["drawn"] != "yes":
                fails.append(f"{p} {row['base']} wn {row['wn_nm']} chosen width no longer draws: {row['drawn']}")
    try:
        res = measure(wd / "candidates", build, wd)
    except Exception as e:  # noqa: BLE001  (a tool run that broke: no verdict)
        print(f"ERROR measurement: {e}")
        return 2
    Path(measured).write_text(json.dumps(res))
    rows, f2, errors = judge(chosen, res)
    if fails:
        errors = [e for e in errors if "not re-measured" not in e]
    return conclude(rows, fails + f2, errors, Path(out) if out else None, len(chosen))


def cmd_move(committed, measured, out, profile, cell, factor) -> int:
    """OUT = the committed report with CELL's chosen ratio (PROFILE) set to the re-measured one +
    FACTOR x TOL['ratio'] (its width column and its chosen column alike)."""
    try:
        chosen = committed_chosen(Path(committed))
        res = json.loads(Path(measured).read_text())
    except (InputError, ValueError, OSError) as e:
        print(f"ERROR {e}")
        return 2
    c = next((c for c in chosen if c["profile"] == profile and c["cell"] == cell), None)
    m = next((r for r in res if c and r["profile"] == profile and r["base"] == cell and int(r["wn_nm"]) == c["wn"]), None)
    if m is None:
        print(f"ERROR no chosen row or measurement for {profile} {cell}")
        return 2
    new = f"{m['ratio'] + float(factor) * TOL['ratio']:.6f}"
    lines = Path(committed).read_text().splitlines(keepends=True)
    hit = 0
    for i, line in enumerate(lines):
        if line.startswith(f"| {profile} | {cell} |"):
            cells = line.rstrip("\n").split(" | ")
            col = next(k for k, x in enumerate(cells) if re.fullmatch(rf"{re.escape(c['ratio'])} / {re.escape(c['worst_ps'])} / .*", x)
                       and k > 1)
            cells[col] = cells[col].replace(c["ratio"], new, 1)
            cells[-2] = f"wn {c['wn']} ({new})"
            lines[i] = " | ".join(cells) + "\n"
            hit += 1
    if hit != 1:
        print(f"ERROR {hit} rows for {profile} {cell} in {committed} (want 1)")
        return 2
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text("".join(lines))
    print(f"RESIZE-MOVE {profile} {cell} wn {c['wn']}: ratio {c['ratio']} -> {new} (re-measured {m['ratio']:.6f} "
          f"{'+' if float(factor) >= 0 else '-'} {abs(float(factor))} x TOL {TOL['ratio']:g})")
    return 0


def cli(argv: list[str]) -> int:
    opts = {}
    args = []
    it = iter(argv)
    for a in it:
        if a in ("--out", "--wicktap"):
            opts[a[2:]] = next(it, None)
        else:
            args.append(a)
    mode = args[0] if args else ""
    want = {"chosen": 4, "verdict": 2, "move": 6}
    if mode in want and len(args) - 1 == want[mode]:
        if mode == "chosen":
            return cmd_chosen(*args[1:], out=opts.get("out"), wicktap=opts.get("wicktap"))
        if mode == "verdict":
            return cmd_verdict(*args[1:], out=opts.get("out"))
        return cmd_move(*args[1:])
    if mode not in want and len(args) == 4:
        return main(*args)
    print(__doc__.split("\n\n")[1])
    return 2


if __name__ == "__main__":
    sys.exit(cli(sys.argv[1:]))
