#!/usr/bin/env python3
"""Decap sizing and checks: Magic DRC in a tapped row + Magic extraction with parasitic C,
then one ngspice run per corner over every cell (charge and leakage tests).

Usage:
  $PYTHON_EXE flows/decap/decap.py sweep GDS TSV WORKDIR OUT.tsv
      every drawn candidate of a `wicktap decap-candidates` GDS/TSV: DRC count, C, leakage
      -> OUT.tsv (the exhaustive sizing table; flows/decap/report.py writes the report)
  $PYTHON_EXE flows/decap/decap.py check GDS CELLS_TXT WORKDIR REPORTS PROFILE [--table OUT.tsv]
      the library's wicktap__decap_* cells against the stated limits below (CI).
      --table writes the measured figures (per cell and corner).
  $PYTHON_EXE flows/decap/decap.py verdict TABLE CELLS_TXT REPORTS PROFILE
      the same limits, judged by the same code, on a measured table (a --table file) instead of
      a new extraction and simulation: the just-past / just-inside cases judge a copy made by `move`.
  $PYTHON_EXE flows/decap/decap.py kit KIT_PEX OUT.tsv CELL...
      the kit's cells (its decaps) on the same tt bench, from the run's kit extraction (flows/lib/kit_pex.py:
      the same recipe, C only): OUT.tsv as a --table (profile `kit`), for the like-for-like C/area
      (flows/decap/chosen.py). A missing or empty netlist or simulation result is an ERROR (exit 2).
  $PYTHON_EXE flows/decap/decap.py move TABLE CELLS_TXT OUT CELL CORNER c|c_full|leak FACTOR
      OUT = TABLE with CELL's figure at CORNER set to FACTOR x its limit (c: FACTOR x C_MIN_PER_GATE x
      the CDL's gate area; c_full: FACTOR x FULL_RATIO x the row's C; leak: FACTOR x LEAK_MAX).

Three outcomes (check and verdict alike; a damaged copy is recorded through tests/expect-fail.sh
with the reason of the damage it planted, e.g. `wicktap__decap_12: .*FAIL: C ...`):
  * PASS  exit 0: every cell measured and within every limit;
  * FAIL  exit 1: every cell measured (DRC, extraction and both ngspice runs finished), and some
          cell's figure is past its limit: that cell's line says `FAIL: <figure> <value> <limit>`;
  * ERROR exit 2: no verdict -- no decap cell listed, a tool died (no end marker), a cell's
          netlist missing or without devices, a figure not measured (no simulation result, `nan`
          in a table), a CDL (gate area) or table missing. Printed as `ERROR: <why>`; never a FAIL,
          so an error on a damaged copy can not pass for its catch.

Tests (extracted netlist, VPB tied to VPWR, VNB to VGND = 0):
  * charge 0 -> VDD: VPWR ramps 0 -> VDD in 1 ns, Q = integral of the supply current over
    5 ns, C_full = Q / VDD;
  * droop: VPWR at VDD - 50 mV, then stepped to VDD + 50 mV, C = dQ / 100 mV (the small-signal
    decoupling capacitance at VDD, comparable with the kit's 1.75 -> 1.85 V figure);
  * leakage: DC supply current at VDD, at tt (25 C, 1.8 V) and ss (100 C, 1.6 V).
Limits (check mode):
  * C (droop, tt) >= C_MIN_PER_GATE x gate area (sum of W x L of the cell's circuit, from the
    CDL `wicktap build` writes from the circuit description): 7.5 fF/um^2; the kit's decaps give
    7.70..8.08 fF/um^2 of gate (shared/notes/kit-figures.md section 4), so every drawn gate
    must be connected and inverted (a floating gate halves C);
  * C_full >= 0.5 C: the cell charges as a capacitor from 0 V (a floating gate or a broken
    strap leaves only junction/wiring C in one of the two);
  * |leakage| <= LEAK_MAX = 100 pA per cell at tt and ss (1/25 of an hd inv_1 at ss);
  * (check mode) the extraction keeps the four supply pins apart: two of VPWR, VGND, VPB, VNB on one
    net (Magic's .ext says `equiv "VPWR" "VGND"`: the rails shorted) or a pin that is no port of the
    extracted cell fails. (A rail short is one net in the extraction, so no bench can drive a current
    through it: the short is named here, and the C between the rails is gone as well.)
"""
from __future__ import annotations

import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "lib"))
from flowlib import (Broken, Check, unmeasured, KIT_GDS, has_marker, model_section, move_cell_row, pex_cells, read_cell_table, run_magic,  # noqa: E402
                     run_ngspice, tcl_str)

CORNERS = {"tt": (25, 1.8), "ss": (100, 1.6)}
DV = 0.1
C_MIN_PER_GATE = 7.5      # fF/um^2 of gate
FULL_RATIO = 0.5
LEAK_MAX = 100e-12        # A
SITE, ROW_H = 0.46, 2.72
CHUNK = 40                # cells per ngspice deck (the library's decaps fit one deck)
END = "WICKTAP-NGSPICE-END"
KIT_TAP = "sky130_fd_sc_hd__tapvpwrvgnd_1"


def make_rows(gds: Path, cells: list[str], out: Path) -> list[str]:
    """row__<cell> = kit tap | cell | kit tap, for Magic drc(full) without lone-cell tap errors."""
    import klayout.db as db
    lay = db.Layout(); lay.read(str(gds))
    kit = db.Layout(); kit.read(str(KIT_GDS))
    tap = lay.create_cell(KIT_TAP); tap.copy_tree(kit.cell(KIT_TAP))
    dbu = lay.dbu
    rows = []
    for c in cells:
        cell = lay.cell(c)
        w = cell.dbbox_per_layer(lay.layer(235, 4)).width()  # prBoundary = the abutment box
        r = lay.create_cell(f"row__{c}")
        r.insert(db.CellInstArray(tap.cell_index(), db.Trans(0, 0)))
        r.insert(db.CellInstArray(cell.cell_index(), db.Trans(int(round(SITE / dbu)), 0)))
        r.insert(db.CellInstArray(tap.cell_index(), db.Trans(int(round((SITE + w) / dbu)), 0)))
        rows.append(r.name)
    lay.write(str(out))
    return rows


DRC_TCL = """\
drc off
gds readonly true
gds read @GDS@
drc style drc(full)
foreach top {@TOPS@} {
  load $top
  flatten ${top}_flat
  load ${top}_flat
  select top cell
  drc check
  drc catchup
  puts "DECAP-DRC $top [drc list count total]"
  foreach {why boxes} [drc listall why] { puts "DECAP-WHY $top [llength $boxes] $why [lindex $boxes 0]" }
}
"""



def magic_drc(gds: Path, rows: list[str], wd: Path) -> dict[str, int]:
    res = run_magic(DRC_TCL.replace("@GDS@", tcl_str(gds)).replace("@TOPS@", " ".join(rows)), wd, "drc")
    if not has_marker(res.log):
        raise Broken(f"Magic DRC died (no end marker), see {res.log_path}")
    out = {m.group(1): int(m.group(2)) for m in re.finditer(r"^DECAP-DRC row__(\S+) (\d+)\s*$", res.log, re.M)}
    return out


def magic_pex(gds: Path, cells: list[str], wd: Path, strict: bool = True) -> dict[str, Path]:
    """C netlists (coupling C, `adjust`) by flowlib's one recipe. Any error of the recipe (no end
    marker, a cell not in the GDS, a netlist missing or without devices) is an ERROR: no verdict
    can be reached on a cell that was not extracted. (`sweep`, not strict: a candidate whose
    netlist is missing or empty is left out of the table; a dead Magic is still an error.)"""
    outs, errs, res = pex_cells(gds, cells, wd, rc=False)
    if errs and (strict or any("end marker" in e for e in errs)):
        raise Broken(f"Magic extraction: {'; '.join(errs)} (see {res.log_path})")
    return {c: cn for c, (cn, _) in outs.items() if cn.exists() and any(l.startswith("X") for l in cn.read_text().splitlines())}


def spice(nets: dict[str, Path], corner: str, wd: Path) -> dict[str, dict[str, float]]:
    """Per cell C_full (fF), C (fF, droop), leak (A): one ngspice deck per CHUNK cells, the
    decks side by side (one deck of ~2000 cells takes ~15 min; its matrix grows with every cell)."""
    names = sorted(nets)
    chunks = [names[i:i + CHUNK] for i in range(0, len(names), CHUNK)]
    if len(chunks) == 1:
        return spice_deck({n: nets[n] for n in names}, corner, wd)
    with ThreadPoolExecutor(max_workers=os.cpu_count() or 1) as pool:
        parts = pool.map(lambda k: spice_deck({n: nets[n] for n in chunks[k]}, corner, wd / f"chunk{k:03d}"), range(len(chunks)))
        return {n: d for part in parts for n, d in part.items()}


def spice_deck(nets: dict[str, Path], corner: str, wd: Path) -> dict[str, dict[str, float]]:
    """One ngspice run over the given cells."""
    temp, vdd = CORNERS[corner]
    wd.mkdir(parents=True, exist_ok=True)
    names = sorted(nets)
    deck = [f"* decap charge/leakage, corner {corner}", *model_section(corner), f".temp {temp}"]
    for n in names:
        txt = nets[n].read_text()
        deck.append(txt)
    lo, hi = vdd - DV / 2, vdd + DV / 2
    for k, n in enumerate(names):
        ports = next(l.split()[2:] for l in nets[n].read_text().splitlines() if l.lower().startswith(".subckt"))
        conn = {"VPWR": f"p{k}", "VPB": f"p{k}", "VGND": "0", "VNB": "0"}
        deck.append(f"V{k} p{k} 0 dc {vdd} pwl(0 0 1n {vdd} 5n {vdd} 6n {lo} 10n {lo} 11n {hi} 15n {hi})")
        deck.append(f"X{k} {' '.join(conn[p] for p in ports)} {n}")
    ctl = [".control", "set noaskquit", "op"]
    # Keep the op currents and print them at the end: ngspice's op notes on stderr would
    # otherwise interleave with the echoed lines.
    for k in range(len(names)):
        ctl.append(f"let lk{k} = i(V{k})")
    ctl.append("tran 20p 15n")
    for k in range(len(names)):
        ctl.append(f"meas tran qa{k} integ i(V{k}) from=0 to=5n")
        ctl.append(f"meas tran qb{k} integ i(V{k}) from=10n to=15n")
        ctl.append(f'echo "Q {k} $&qa{k} $&qb{k}"')
    for k in range(len(names)):
        ctl.append(f'echo "LEAK {k} $&op1.lk{k}"')
    ctl += [f'echo "{END}"', ".endc", ".end"]
    (wd / "deck.sp").write_text("\n".join(deck + ctl) + "\n")
    res = run_ngspice(wd / "deck.sp", wd / "ngspice.log")
    if END not in res.log:
        raise Broken(f"ngspice ({corner}) did not finish (no end marker), see {wd}/ngspice.log")
    out = {n: {} for n in names}
    num = r"([-+]?[0-9.]+(?:[eE][-+]?\d+)?)"
    for m in re.finditer(rf"^LEAK (\d+) {num}\s*$", res.log, re.M):
        out[names[int(m.group(1))]]["leak"] = -float(m.group(2))
    for m in re.finditer(rf"^Q (\d+) {num} {num}\s*$", res.log, re.M):
        d = out[names[int(m.group(1))]]
        d["c_full"] = -float(m.group(2)) / vdd * 1e15
        d["c"] = -float(m.group(3)) / DV * 1e15
    return out


POWER = ("VPWR", "VGND", "VPB", "VNB")


def port_faults(cell: str, net: Path) -> list[str]:
    """The supply pins as the extraction sees them (its netlist's ports, its .ext's `equiv` lines of
    two port names): rails on one net, or a pin missing."""
    ports = next((l.split()[2:] for l in net.read_text().splitlines() if l.lower().startswith(".subckt")), [])
    ext = net.parent / "ext" / f"{cell}.ext"
    if not ext.is_file():
        raise Broken(f"{cell}: no {ext} beside its netlist")
    equiv = re.findall(r'^equiv "([^"]+)" "([^"]+)"', ext.read_text(), re.M)
    errs = [f"{a} and {b} shorted (one net in the extraction: equiv \"{a}\" \"{b}\")" for a, b in equiv if a in POWER and b in POWER]
    merged = {n for a, b in equiv if a in POWER and b in POWER for n in (a, b)}
    errs += [f"{p} is no port of the extracted cell" for p in POWER if p not in ports and p not in merged]
    return errs


def measure(gds: Path, cells: list[str], wd: Path, corners=("tt", "ss"), strict: bool = True):
    wd.mkdir(parents=True, exist_ok=True)
    rows_gds = wd / "rows.gds"
    rows = make_rows(gds, cells, rows_gds)
    drc = magic_drc(rows_gds.resolve(), rows, wd / "drc")
    nets = magic_pex(gds.resolve(), cells, wd / "pex", strict)
    sim = {c: spice(nets, c, wd / f"spice_{c}") for c in corners}
    return drc, nets, sim


def sweep(gds, tsv, workdir, out_tsv) -> int:
    rows = [l.split("\t") for l in Path(tsv).read_text().splitlines()]
    head, rows = rows[0], rows[1:]
    drawn = [r[0] for r in rows if r[head.index("drawn")] == "yes"]
    drc, nets, sim = measure(Path(gds), drawn, Path(workdir), strict=False)
    lines = ["\t".join(head + ["drc", "c_full_fF", "c_fF", "c_per_um2", "leak_tt_A", "leak_ss_A"])]
    for r in rows:
        n = r[0]; area = float(r[head.index("area_um2")])
        if n in drawn:
            t, s = sim["tt"].get(n, {}), sim["ss"].get(n, {})
            c = t.get("c", float("nan"))
            lines.append("\t".join(r + [str(drc.get(n, -1)), f"{t.get('c_full', float('nan')):.3f}", f"{c:.3f}",
                                        f"{c / area:.4f}", f"{t.get('leak', float('nan')):.3e}", f"{s.get('leak', float('nan')):.3e}"]))
        else:
            lines.append("\t".join(r + ["-", "-", "-", "-", "-", "-"]))
    Path(out_tsv).write_text("\n".join(lines) + "\n")
    print(f"DECAP-SWEEP {len(drawn)} candidates measured -> {out_tsv}")
    print("CHECK-COMPLETE decap/sweep")
    return 0


def gate_area(cdl: Path) -> float:
    """Sum of W x L (um^2) of the X-instances of a CDL (a missing CDL: Broken)."""
    if not cdl.is_file():
        raise Broken(f"no CDL {cdl} (the gate area of the limit)")
    a = 0.0
    for l in cdl.read_text().splitlines():
        w = re.search(r"\bw=([\d.]+)", l); ln = re.search(r"\bl=([\d.]+)", l)
        if l.startswith("X") and w and ln:
            a += float(w.group(1)) * float(ln.group(1))
    return a


def judge(t: dict[str, float], s: dict[str, float], ga: float) -> list[str]:
    """The limits on one cell's measurement (tt figures t, ss figures s, gate area ga um^2):
    the check and `verdict` alike."""
    errs = []
    if not (ga > 0 and t["c"] >= C_MIN_PER_GATE * ga):
        errs.append(f"C {t['c']:.2f} fF < {C_MIN_PER_GATE} fF/um^2 x gate {ga:.3f} um^2")
    if not t["c_full"] >= FULL_RATIO * t["c"]:
        errs.append(f"C_full {t['c_full']:.2f} fF < {FULL_RATIO} C")
    for k, d in (("tt", t), ("ss", s)):
        if not abs(d["leak"]) <= LEAK_MAX:
            errs.append(f"leakage {k} {d['leak']:.3e} A > {LEAK_MAX:.0e} A")
    return errs


def decap_cells(cells_txt) -> list[str]:
    return [c for c in Path(cells_txt).read_text().split() if "__decap_" in c]


def check(gds, cells_txt, workdir, reports, profile, *flags) -> int:
    unknown = [f for f in flags if f.startswith("--") and f != "--table"]
    if unknown:
        # (--expect-fail is gone: a damaged copy goes through tests/expect-fail.sh with its reason)
        print(f"decap check: unknown option(s) {' '.join(unknown)}")
        return 2
    table = Path(flags[flags.index("--table") + 1]) if "--table" in flags else None
    cells = decap_cells(cells_txt)
    # named after the run's own WORKDIR: REPORTS is shared by both profiles and every damaged
    # copy, and a fixed name there would leave only the last run's record
    chk = Check("spice", "decap", f"charge-leakage-{Path(workdir).name}", profile)
    if not cells:
        return chk.error_exit(Path(reports), [f"no decap cells listed in {cells_txt}"])
    try:
        drc, nets, sim = measure(Path(gds), cells, Path(workdir))
        ports = {c: port_faults(c, nets[c]) for c in cells}
        return conclude(chk, cells, set(nets), sim, drc, cells_txt, reports, profile, table, ports)
    except Broken as e:
        return chk.error_exit(Path(reports), [str(e)])


# the figures each corner must have measured for a verdict (flowlib.unmeasured)
QUANTITIES = {"tt": ("c", "c_full", "leak"), "ss": ("leak",)}


def conclude(chk, cells, have_net, sim, drc, cells_txt, reports, profile, table, ports=None) -> int:
    """Judge every cell, write the table, finish the record: FAIL (exit 1) only when every cell
    was measured and some figure is past its limit; a cell not measured is an ERROR (exit 2)."""
    missing = [w for c in cells for w in unmeasured(c, have_net, sim, QUANTITIES)]
    if missing:
        raise Broken("; ".join(missing))
    bad = 0
    rows = ["cell\tprofile\tcorner\tgate_um2\tc_fF\tc_full_fF\tleak_A"]
    for c in cells:
        sites = int(c.rsplit("_", 1)[1]); area = sites * SITE * ROW_H
        t, s = sim["tt"][c], sim["ss"][c]
        ga = gate_area(Path(cells_txt).parent / f"{c}.cdl")
        if not ga > 0:
            raise Broken(f"{c}: no gate in its CDL (the limit's gate area is 0)")
        errs = (ports or {}).get(c, []) + judge(t, s, ga)
        bad += bool(errs)
        chk.detail.append(f"{c}: C={t['c']:.2f} fF ({t['c'] / area:.3f} fF/um^2) C_full={t['c_full']:.2f} fF "
                          f"leak tt={t['leak']:.2e} A ss={s['leak']:.2e} A drc(row)={drc.get(c, 'n/a')} "
                          + ("FAIL: " + "; ".join(errs) if errs else "ok"))
        for k, d in (("tt", t), ("ss", s)):
            rows.append(f"{c}\t{profile}\t{k}\t{ga:.4f}\t{d.get('c', float('nan')):.4f}\t"
                        f"{d.get('c_full', float('nan')):.4f}\t{d['leak']:.4e}")
    if table:
        table.parent.mkdir(parents=True, exist_ok=True)
        table.write_text("\n".join(rows) + "\n")
    chk.errors = bad
    chk.ok = True
    return chk.finish(Path(reports))


COLS = {"c": "c_fF", "c_full": "c_full_fF", "leak": "leak_A"}


def read_table(path: Path) -> dict[str, dict[str, dict[str, float]]]:
    """A --table file back into {corner: {cell: {c, c_full, leak}}} (`nan`: not measured there)."""
    return read_cell_table(path, CORNERS, COLS)


def verdict(table, cells_txt, reports, profile, *flags) -> int:
    """The check's verdict on a measured table (a copy moved by `move`): no extraction, no ngspice."""
    cells = decap_cells(cells_txt)
    chk = Check("spice", "decap", f"charge-leakage-verdict-{Path(table).stem}", profile)
    if flags:
        print(f"decap verdict: unknown option(s) {' '.join(flags)}")
        return 2
    if not cells or not Path(table).is_file():
        return chk.error_exit(Path(reports), [f"no decap cells listed or no table {table}"])
    try:
        sim = read_table(Path(table))
        have = {c for k in sim for c in sim[k]}
        return conclude(chk, cells, have, sim, {}, cells_txt, reports, profile, None)
    except (Broken, KeyError, ValueError, IndexError) as e:
        return chk.error_exit(Path(reports), [f"{type(e).__name__}: {e}" if not isinstance(e, Broken) else str(e)])


def move(table, cells_txt, out, cell, corner, qty, factor) -> int:
    """OUT = TABLE with one figure set to FACTOR x its limit (the just-past / just-inside copies)."""
    cdl = Path(cells_txt).parent / f"{cell}.cdl"
    ga = gate_area(cdl) if cdl.is_file() else 0.0
    if not ga > 0:
        print(f"DECAP-MOVE: no gate area for {cell}")
        return 2
    x = float(factor)
    col, rule = {"c": ("c_fF", lambda f: x * C_MIN_PER_GATE * ga), "c_full": ("c_full_fF", lambda f: x * FULL_RATIO * float(f["c_fF"])),
                 "leak": ("leak_A", lambda f: x * LEAK_MAX)}[qty]
    return move_cell_row(Path(table), Path(out), cell, corner, lambda f: {col: rule(f)}, f"DECAP-MOVE ({qty}, {factor} x the limit)")


def kit(kit_pex, out, *cells) -> int:
    """The kit's decaps on this bench at tt (the like-for-like reference of flows/decap/chosen.py)."""
    nets = {c: Path(kit_pex) / c / f"{c}_c.spice" for c in cells}
    empty = [str(n) for n in nets.values() if not n.is_file() or not any(l.startswith("X") for l in n.read_text().splitlines())]
    if not cells or empty:
        print(f"ERROR decap kit: no cells named, or netlist missing or without devices: {', '.join(empty)} (make kit-pex)")
        return 2
    wd = Path(out).parent / f"{Path(out).stem}-bench"
    try:
        sim = spice(nets, "tt", wd / "spice_tt")
    except SystemExit as e:      # spice() names a run that did not finish: no verdict
        print(f"ERROR decap kit: {e}")
        return 2
    rows = ["cell\tprofile\tcorner\tgate_um2\tc_fF\tc_full_fF\tleak_A"]
    for c in cells:
        t = sim.get(c, {})
        if not {"c", "c_full", "leak"} <= set(t):
            print(f"ERROR decap kit: {c}: no simulation result ({wd / 'spice_tt'})")
            return 2
        rows.append(f"{c}\tkit\ttt\tnan\t{t['c']:.4f}\t{t['c_full']:.4f}\t{t['leak']:.4e}")
        print(f"DECAP-KIT {c}: C={t['c']:.2f} fF C_full={t['c_full']:.2f} fF leak tt={t['leak']:.2e} A")
    Path(out).write_text("\n".join(rows) + "\n")
    print(f"DECAP-KIT-COMPLETE {len(cells)} kit cells -> {out}")
    return 0


if __name__ == "__main__":
    mode, *args = sys.argv[1:]
    sys.exit({"sweep": sweep, "check": check, "verdict": verdict, "move": move, "kit": kit}[mode](*args))
