#!/usr/bin/env python3
"""Antenna diodes: DC tests and DIODE pin capacitance on the Magic-extracted (C + coupling)
netlists, one ngspice run per corner over every diode cell of a profile plus the kit's
sky130_fd_sc_hd__diode_2 (extracted the same way, measured with the same bench).

Usage:
  $PYTHON_EXE flows/diode/diode.py check GDS CELLS_TXT WORKDIR REPORTS PROFILE --kit-pex DIR [--table OUT.tsv]
      (DIR: the run's kit extraction, flows/lib/kit_pex.py, holding the kit's diode_2)
      the library's wicktap__diode_* cells against the limits below.  --table writes the
      measured numbers (per cell and corner) for reports/diode.md.
  $PYTHON_EXE flows/diode/diode.py verdict TABLE CELLS_TXT REPORTS PROFILE
      the same limits, judged by the same code, on a measured table (a --table file) instead of
      a new simulation: the just-past / just-inside cases judge a copy made by `move`.
  $PYTHON_EXE flows/diode/diode.py move TABLE CELLS_TXT OUT CELL CORNER leak|vf|c FACTOR
      OUT = TABLE with CELL's figure at CORNER set to FACTOR x its limit (leak: FACTOR x LEAK_MAX,
      vf: FACTOR x VF_MAX, c: c_rise = c_fall = FACTOR x C_MIN_PER_UM2 x the LEF's junction area).

Three outcomes (check and verdict alike; a damaged copy is recorded through tests/expect-fail.sh
with the reason of the damage it planted, e.g. `wicktap__diode_8 area=.* FAIL: .*tt: C ...`):
  * PASS  exit 0: every cell (and the kit's diode_2) measured, every cell within every limit;
  * FAIL  exit 1: every cell measured (extraction and both ngspice runs finished), some cell's
          figure past its limit: its line says `FAIL: <corner>: <figure> <value> <limit>`;
  * ERROR exit 2: no verdict -- no diode cell listed, Magic or ngspice died (no end marker), a
          netlist missing or without devices, the kit's extraction missing, a figure not measured
          (`nan` in a table), a LEF without ANTENNADIFFAREA, a table missing. Printed as
          `ERROR: <why>`; never a FAIL, so an error on a damaged copy can not pass for its catch.

Bench (per cell instance; VGND = VNB = 0, VPWR = VPB = VDD; the p-well VNB is the anode):
  * reverse leakage: DIODE held at VDD (op), I_rev = current into DIODE;
  * forward conduction: IF = 1 mA pulled out of DIODE (op; a 1 GOhm shunt keeps a floating
    pin solvable), VF = VNB - V(DIODE);
  * pin capacitance: DIODE ramped 0 -> VDD in 1 ns and held, then VDD -> 0; C_rise and C_fall
    = charge into DIODE over each 5 ns window / VDD (the Liberty-style 0..VDD average).
Corners tt (25 C, 1.8 V) and ss (100 C, 1.6 V).
Limits (check mode), every cell, both corners:
  * I_rev <= LEAK_MAX = 100 pA -- an antenna diode sits on a signal net; 100 pA is the decap
    limit and about 1/25 of an hd inv_1's leakage at ss.  (Measured: 1.8 pA at tt, which is
    ngspice's gmin 1e-12 S x 1.8 V -- the junction itself is fA; 5-15 pA at ss 100 C.)
  * VF(1 mA) <= VF_MAX = 1.0 V -- the diode must clamp the net within a diode drop plus the
    model's series resistance (measured 0.87-0.92 V at tt for 1.74-0.22 um^2, less at ss);
    a missing diode device or a lost contact leaves the pin open (1 mA x 1 GOhm = 1e6 V);
  * C_pin >= C_MIN_PER_UM2 x junction area (ANTENNADIFFAREA from the cell's LEF):
    1.0 fF/um^2 -- the junction must be there: the n+/p-well junction alone gives ~1.2 fF/um^2
    of area (0..VDD average at tt, plus sidewall), the wiring of a cell without it far less.
Units: see ngspice_units() -- the bench converts the extracted diode area/perim to um^2/um.
"""
from __future__ import annotations

import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "lib"))
from flowlib import Broken, Check, model_section, move_cell_row, pex_cells, read_cell_table, run_ngspice  # noqa: E402

CORNERS = {"tt": (25, 1.8), "ss": (100, 1.6)}
IF = 1e-3
LEAK_MAX = 100e-12
VF_MAX = 1.0
C_MIN_PER_UM2 = 1.0
KIT = "sky130_fd_sc_hd__diode_2"
END = "WICKTAP-NGSPICE-END"


def pex(gds: Path, cells: list[str], wd: Path, tag: str) -> dict[str, Path]:
    """C netlists by flowlib's one recipe. Any error of the recipe (no end marker, a cell not in the
    GDS, a netlist missing or without devices) is an ERROR: a cell that was not extracted has no
    figure to judge."""
    outs, errs, res = pex_cells(gds, cells, wd / tag, name=f"pex_{tag}", rc=False)
    if errs:
        raise Broken(f"Magic extraction: {'; '.join(errs)} (see {res.log_path})")
    return {c: cn for c, (cn, _) in outs.items()}


def extract(gds: Path, cells: list[str], wd: Path, kit_pex: Path) -> dict[str, Path]:
    """Ours extracted here; the kit's diode_2 read from the run's one kit extraction
    (flows/lib/kit_pex.py, `make kit-pex`), which must hold it."""
    nets = pex(gds.resolve(), cells, wd, "lib")
    kit = Path(kit_pex) / KIT / f"{KIT}_c.spice"
    if not kit.exists() or not any(l.startswith("X") for l in kit.read_text().splitlines()):
        raise Broken(f"diode: {kit} missing or without devices (make kit-pex)")
    nets[KIT] = kit
    return nets


def ports_of(net: Path) -> list[str]:
    return next(l.split()[2:] for l in net.read_text().splitlines() if l.lower().startswith(".subckt"))


DIODE_RE = re.compile(r"^(X\S*\s+\S+\s+\S+\s+sky130_fd_pr__diode_\S+)(.*)$")


def ngspice_units(text: str) -> str:
    """Magic (and the kit spice) write a diode's area in um^2 x 1e12 and perim in um x 1e6
    (`area=4.347e+11 perim=2.64e+06`, meant as pico/micro-scaled um under `.option scale=1u`),
    but ngspice-45 does not apply `scale` to a diode's area/perim: taken literally the junction is
    1e12 x too large (mA leakage).  The models take um^2 and um (the PDK's own diode test uses
    area=1.0), so the bench converts: area x 1e-12, perim x 1e-6.  Nothing else is changed."""
    out = []
    for line in text.splitlines():
        m = DIODE_RE.match(line)
        if m:
            def conv(k, f):
                return lambda mm: f"{k}={float(mm.group(1)) * f:.6g}"
            rest = re.sub(r"\barea=(\S+)", conv("area", 1e-12), m.group(2))
            rest = re.sub(r"\bperim=(\S+)", conv("perim", 1e-6), rest)
            line = m.group(1) + rest
        out.append(line)
    return "\n".join(out) + "\n"


def spice(nets: dict[str, Path], corner: str, wd: Path) -> dict[str, dict[str, float]]:
    """One ngspice run over every netlist: leak (A), vf (V), c_rise/c_fall (fF)."""
    temp, vdd = CORNERS[corner]
    wd.mkdir(parents=True, exist_ok=True)
    names = sorted(nets)
    deck = [f"* antenna diodes: leakage, forward, pin C; corner {corner}", *model_section(corner),
            f".temp {temp}", f"Vdd vdd 0 dc {vdd}"]
    for n in names:
        deck.append(ngspice_units(nets[n].read_text()))
    for k, n in enumerate(names):
        ports = ports_of(nets[n])
        for tag, node in (("r", f"r{k}"), ("f", f"f{k}"), ("c", f"c{k}")):
            conn = {"DIODE": node, "VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0"}
            deck.append(f"X{tag}{k} {' '.join(conn[p] for p in ports)} {n}")
        deck.append(f"Vr{k} r{k} 0 dc {vdd}")
        deck.append(f"If{k} f{k} 0 dc {IF}")
        deck.append(f"Rf{k} f{k} 0 1e9")
        deck.append(f"Vc{k} c{k} 0 dc 0 pwl(0 0 1n {vdd} 5n {vdd} 6n 0 10n 0)")
    ctl = [".control", "set noaskquit", "op"]
    for k in range(len(names)):
        ctl += [f"let lk{k} = -i(Vr{k})", f"let vf{k} = -v(f{k})"]
    ctl.append("tran 10p 10n")
    for k in range(len(names)):
        ctl.append(f"meas tran qr{k} integ i(Vc{k}) from=0 to=5n")
        ctl.append(f"meas tran qf{k} integ i(Vc{k}) from=5n to=10n")
    for k in range(len(names)):
        ctl.append(f'echo "DIO {k} $&op1.lk{k} $&op1.vf{k} $&qr{k} $&qf{k}"')
    ctl += [f'echo "{END}"', ".endc", ".end"]
    (wd / "deck.sp").write_text("\n".join(deck + ctl) + "\n")
    res = run_ngspice(wd / "deck.sp", wd / "ngspice.log")
    if END not in res.log:
        raise Broken(f"ngspice ({corner}) did not finish (no end marker), see {wd}/ngspice.log")
    out = {}
    num = r"([-+]?[0-9.]+(?:[eE][-+]?\d+)?)"
    for m in re.finditer(rf"^DIO (\d+) {num} {num} {num} {num}\s*$", res.log, re.M):
        out[names[int(m.group(1))]] = {
            "leak": float(m.group(2)), "vf": float(m.group(3)),
            # i(Vc) is the current out of the source's + node into the source: charge into DIODE = -integ
            "c_rise": -float(m.group(4)) / vdd * 1e15, "c_fall": float(m.group(5)) / vdd * 1e15}
    return out


def lef_area(lef: Path) -> float:
    m = re.search(r"ANTENNADIFFAREA\s+([\d.]+)", lef.read_text()) if lef.exists() else None
    return float(m.group(1)) if m else 0.0


def judge(d: dict[str, float], area: float, k: str) -> list[str]:
    """The limits on one cell's measurement at corner k (the check and `verdict` alike)."""
    errs = []
    cp = (d["c_rise"] + d["c_fall"]) / 2
    if not abs(d["leak"]) <= LEAK_MAX:
        errs.append(f"{k}: I_rev {d['leak']:.3e} A > {LEAK_MAX:.0e} A")
    if not d["vf"] <= VF_MAX:
        errs.append(f"{k}: VF {d['vf']:.4g} V > {VF_MAX} V at {IF * 1e3:g} mA")
    if not (area > 0 and cp >= C_MIN_PER_UM2 * area):
        errs.append(f"{k}: C {cp:.3f} fF < {C_MIN_PER_UM2} fF/um^2 x {area:.4f} um^2")
    return errs


def diode_cells(cells_txt) -> list[str]:
    return [c for c in Path(cells_txt).read_text().split() if "__diode_" in c]


def check(gds, cells_txt, workdir, reports, profile, *flags) -> int:
    unknown = [f for f in flags if f.startswith("--") and f not in ("--table", "--kit-pex")]
    if unknown or "--kit-pex" not in flags:
        # (--expect-fail is gone: a damaged copy goes through tests/expect-fail.sh with its reason)
        print(f"diode check: unknown option(s) {' '.join(unknown)}" if unknown else
              "diode check: --kit-pex DIR (the run's kit extraction) is required")
        return 2
    table = Path(flags[flags.index("--table") + 1]) if "--table" in flags else None
    kit_pex = Path(flags[flags.index("--kit-pex") + 1])
    cells = diode_cells(cells_txt)
    # named after the run's own WORKDIR: REPORTS is shared by both profiles and every damaged
    # copy, and a fixed name there would leave only the last run's record
    chk = Check("spice", "diode", f"dc-cap-{Path(workdir).name}", profile)
    if not cells:
        return chk.error_exit(Path(reports), [f"no diode cells listed in {cells_txt}"])
    wd = Path(workdir)
    try:
        nets = extract(Path(gds), cells, wd, kit_pex)
        sim = {c: spice(nets, c, wd / f"spice_{c}") for c in CORNERS}
        return conclude(chk, cells, set(nets), sim, cells_txt, reports, profile, table)
    except Broken as e:
        return chk.error_exit(Path(reports), [str(e)])


def unmeasured(c: str, have_net: set[str], sim) -> list[str]:
    """Why cell c has no complete measurement at both corners (empty if it has one)."""
    if c not in have_net:
        return [f"{c}: no extracted netlist"]
    why = []
    for k in CORNERS:
        d = sim[k].get(c)
        if d is None:
            why.append(f"{c}: no simulation result at {k}")
            continue
        why += [f"{c}: {q} at {k} not measured" for q in COLS if not (q in d and math.isfinite(d[q]))]
    return why


def conclude(chk, cells, have_net, sim, cells_txt, reports, profile, table) -> int:
    """Judge every cell at every corner, write the table, finish the record: FAIL (exit 1) only
    when every cell and the kit's diode_2 were measured and some figure is past its limit; a cell
    not measured is an ERROR (exit 2)."""
    prof_dir = Path(cells_txt).parent
    missing = [w for c in cells + [KIT] for w in unmeasured(c, have_net, sim)]
    missing += [f"{c}: no ANTENNADIFFAREA in {prof_dir / f'{c}.lef'} (the area of the C limit)"
                for c in cells if not lef_area(prof_dir / f"{c}.lef") > 0]
    if missing:
        raise Broken("; ".join(missing))
    bad = 0
    rows = ["cell\tprofile\tcorner\tarea_um2\tleak_A\tvf_V\tc_rise_fF\tc_fall_fF\tc_fF"]
    for c in cells + [KIT]:
        area = lef_area(prof_dir / f"{c}.lef") if c != KIT else 0.4347
        errs, parts = [], []
        for k in CORNERS:
            d = sim[k][c]
            cp = (d["c_rise"] + d["c_fall"]) / 2
            rows.append(f"{c}\t{profile}\t{k}\t{area:.4f}\t{d['leak']:.3e}\t{d['vf']:.4f}\t{d['c_rise']:.4f}\t{d['c_fall']:.4f}\t{cp:.4f}")
            parts.append(f"{k}: I_rev={d['leak']:.2e} A VF(1mA)={d['vf']:.3f} V C={cp:.3f} fF "
                         f"(rise {d['c_rise']:.3f} fall {d['c_fall']:.3f})")
            if c != KIT:
                errs += judge(d, area, k)
        if c != KIT:
            bad += bool(errs)
        chk.detail.append(f"{c}{' (kit, reference)' if c == KIT else ''} area={area:.4f} um^2: " + "; ".join(parts)
                          + (" FAIL: " + "; ".join(errs) if errs else (" ok" if c != KIT else "")))
    if table:
        table.parent.mkdir(parents=True, exist_ok=True)
        table.write_text("\n".join(rows) + "\n")
    chk.errors = bad
    chk.ok = True
    return chk.finish(Path(reports))


COLS = {"leak": "leak_A", "vf": "vf_V", "c_rise": "c_rise_fF", "c_fall": "c_fall_fF"}


def read_table(path: Path) -> dict[str, dict[str, dict[str, float]]]:
    """A --table file back into {corner: {cell: {leak, vf, c_rise, c_fall}}}."""
    return read_cell_table(path, CORNERS, COLS)


def verdict(table, cells_txt, reports, profile, *flags) -> int:
    """The check's verdict on a measured table (a copy moved by `move`): no extraction, no ngspice."""
    cells = diode_cells(cells_txt)
    chk = Check("spice", "diode", f"dc-cap-verdict-{Path(table).stem}", profile)
    if flags:
        print(f"diode verdict: unknown option(s) {' '.join(flags)}")
        return 2
    if not cells or not Path(table).is_file():
        return chk.error_exit(Path(reports), [f"no diode cells listed or no table {table}"])
    try:
        sim = read_table(Path(table))
        have = {c for k in sim for c in sim[k]}
        return conclude(chk, cells, have, sim, cells_txt, reports, profile, None)
    except (Broken, KeyError, ValueError, IndexError) as e:
        return chk.error_exit(Path(reports), [str(e) if isinstance(e, Broken) else f"{type(e).__name__}: {e}"])


def move(table, cells_txt, out, cell, corner, qty, factor) -> int:
    """OUT = TABLE with one figure set to FACTOR x its limit (the just-past / just-inside copies)."""
    area = lef_area(Path(cells_txt).parent / f"{cell}.lef")
    if not area:
        print(f"DIODE-MOVE: no LEF area for {cell}")
        return 2
    x = float(factor)
    new = {"leak": {"leak_A": x * LEAK_MAX}, "vf": {"vf_V": x * VF_MAX},
           "c": {"c_rise_fF": x * C_MIN_PER_UM2 * area, "c_fall_fF": x * C_MIN_PER_UM2 * area}}[qty]
    return move_cell_row(Path(table), Path(out), cell, corner, lambda f: new, f"DIODE-MOVE ({qty}, {factor} x the limit)")


if __name__ == "__main__":
    mode, *args = sys.argv[1:]
    sys.exit({"check": check, "verdict": verdict, "move": move}[mode](*args))
