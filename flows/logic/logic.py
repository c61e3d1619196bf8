#!/usr/bin/env python3
"""Release 3a proof of the spare logic cells on Magic-extracted netlists (with parasitics).

Usage ($PYTHON_EXE):
  logic.py func    BUILD/PROFILE WORK PROFILE [--gds G] [--cells a,b]
      Magic PEX (C+RC, the flows/spice recipe) of every logic cell, then one ngspice run per
      corner (tt 25 C 1.8 V, ss 100 C 1.6 V) over all cells (RC netlists) driving every input
      combination (2 ns ramps, 20 ns holds); each settled Y must equal the Verilog model of
      BUILD/PROFILE/wicktap.v simulated in Icarus and lie within SWING (10 %) of the rails.
  logic.py delays  BUILD/PROFILE WORK PROFILE TSV [--gds G]
      re-measures the tt delays per arc at the specify point (RC netlist, ideal ramp of
      0.0531 ns 20-80 %, 9.52 fF) and compares them with the committed TSV (TOL 10 %).
  logic.py func-verdict BUILD/PROFILE WORK PROFILE
      the func verdict (Icarus values, SWING) on the waveforms a func run left in WORK/<corner>
      (func.dat, probes.tsv), no extraction or ngspice: the just-past / just-inside swing cases
      judge a copy made by `move-level`.
  logic.py move-level WORK OUT CORNER CELL high|low past|inside
      OUT = a copy of func WORK's waveforms with CELL's settled Y nearest the limit on that side
      (Y high: >= (1 - SWING) VDD, Y low: <= SWING VDD) moved to 1 mV past / inside the limit.
  logic.py move-delay MEASURED.tsv TSV OUT PROFILE CELL PIN rise|fall FACTOR
      OUT = MEASURED.tsv with that arc's measured delay set to the committed one / FACTOR, so that
      the committed delay lies (FACTOR - 1) from it (1.105: 10.5 % above; 0.895: 10.5 % below).
  logic.py specify BUILD/PROFILE PROFILE TSV [--vfile V]   the Verilog carries the TSV delays
  logic.py compare MEASURED.tsv TSV PROFILE   (a committed table vs the last re-measurement)
  logic.py damage  KIND IN.gds OUT.gds CELL     (KIND: swap_a1_b1 | cut_series | only_contact)
  logic.py report  BUILD WORK OUT.md [--tsv TSV]
      the full bench on both profiles and the nearest kit cells (extracted from the kit GDS with
      the same recipe): area, input C, delays, slews, energy at 9.52 fF and at FO4 (4 x own
      input C); writes OUT.md and (with --tsv) the specify delays.
Three outcomes of every check command (func, delays, func-verdict, specify, compare):
  PASS  exit 0: `LOGIC-<CMD> ... PASS` and LOGIC-COMPLETE;
  FAIL  exit 1: it ran to its end and its verdict says no: one `FAIL: <why>` line per finding (a
        settled Y off the Verilog value or outside the swing, a delay beyond TOL, a specify path that
        differs, extracted ports that are not the cell's), `LOGIC-<CMD> ... FAIL` and LOGIC-COMPLETE;
  ERROR exit 2: no verdict: one `ERROR: <why>` line per cause (Magic or the PEX recipe refused a
        cell -- no netlist, no devices, net totals off --, ngspice or Icarus without their end
        marker, no waveforms or measurement to judge, an input file missing, a crash) and
        `LOGIC-<CMD> ... ERROR`, no LOGIC-COMPLETE.
A damaged copy is recorded through tests/expect-fail.sh with the FAIL line it must cause (fault.sh,
fault_delays.sh, checks.mk): an ERROR never counts as its catch.
"""
from __future__ import annotations

import argparse
import math
import pickle
import re
import sys
import time
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent / "lib"))
from flowlib import KIT_GDS, PDK, REPO, model_section, pex_cells, pool_map, run, run_ngspice, sensitize  # noqa: E402

CORNERS = {"tt": (25, 1.8), "ss": (100, 1.6)}
SWING = 0.10                 # settled Y within 10 % of VDD from its rail
TOL = 0.10                   # committed specify delay vs re-measured
SLEW = 0.0531329e-9          # kit reference input slew (20-80 %), Liberty index_1[2]
LOAD_REF = 9.5206e-15        # kit reference load (kit-figures.md)
RAMP = SLEW / 0.6            # ideal linear 0-100 % ramp with that 20-80 % slew
KIT_LEF = PDK / "libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef"
KIT_OF = {"inv": "inv", "nand2": "nand2", "nor2": "nor2", "aoi21": "a21oi", "oai21": "o21ai"}
END = "WICKTAP-NGSPICE-END"
POWER = ("VPWR", "VGND", "VPB", "VNB")


# ------------------------------------------------------------------ cells and functions
def gate_stems() -> list[str]:
    """Stems of the Func enum (crates/cells/src/gate.rs, fn stem)."""
    src = (REPO / "crates/cells/src/gate.rs").read_text()
    body = src[src.index("fn stem("):]
    body = body[:body.index("\n    }\n")]
    return re.findall(r'=>\s*"(\w+)"', body)


def stem_of(cell: str) -> str:
    m = re.match(r"^(?:wicktap|sky130_fd_sc_hd)__(\w+?)_(\d+)$", cell)
    return m.group(1) if m else ""


def verilog_modules(vfile: Path) -> dict[str, dict]:
    """module -> {inputs: [...], expr: str|None} from a functional Verilog library."""
    mods = {}
    for m in re.finditer(r"module\s+(\w+)\s*\((.*?)endmodule", vfile.read_text(), re.S):
        body = m.group(2)
        ins = re.findall(r"^\s*input\s+(\w+)\s*;", body, re.M)
        ex = re.search(r"assign\s+Y\s*=\s*(.*?);", body)
        mods[m.group(1)] = {"inputs": ins, "expr": ex.group(1) if ex else None}
    return mods


def logic_cells(prof: Path, only: list[str] | None = None) -> tuple[list[str], dict]:
    cells = [c.strip() for c in (prof / "cells.txt").read_text().split()]
    stems = set(gate_stems())
    mods = verilog_modules(prof / "wicktap.v")
    sel = [c for c in cells if stem_of(c) in stems and c in mods and mods[c]["expr"]]
    if only:
        sel = [c for c in sel if c in only]
    return sel, mods


def ev(expr: str, env: dict[str, int]) -> int:
    """Evaluate a Verilog ~ & | expression (used only to pick sensitizing side inputs; the
    functional check's expected values come from Icarus)."""
    py = expr.replace("~", " not ").replace("&", " and ").replace("|", " or ")
    return int(bool(eval(py, {}, {k: bool(v) for k, v in env.items()})))


def arcs(inputs: list[str], expr: str) -> list[tuple[str, dict[str, int]]]:
    """Per input: the side inputs flowlib.sensitize picks (the vector flows/char characterizes,
    so this bench re-measures the Liberty's arcs; aoi21/oai21 B1: A1=1, A2=0)."""
    out = []
    for pin in inputs:
        side = sensitize(inputs, pin, lambda v: ev(expr, v))
        if side is not None:
            out.append((pin, {p: int(b) for p, b in side.items()}))
    return out


# ------------------------------------------------------------------ Magic PEX (flowlib's recipe)
def pex(gds: Path, cells: list[str], wd: Path) -> tuple[dict[str, Path], list[str]]:
    """Extract every cell in one Magic process; returns {cell: rc netlist} and a list of errors."""
    outs, errs, _ = pex_cells(gds, cells, wd)
    return {c: rc for c, (_, rc) in outs.items()}, errs


def subckt(path: Path, cell: str, new: str) -> tuple[str, list[str]]:
    out, ports = [], None
    for line in path.read_text().splitlines():
        f = line.split()
        if f and f[0].lower() == ".subckt" and f[1] == cell:
            ports = f[2:]; line = " ".join([".subckt", new] + ports)
        out.append(line)
    if ports is None:
        raise RuntimeError(f"{path}: no .subckt {cell}")
    return "\n".join(out) + "\n", ports


def ngspice(deck: list[str], wd: Path, name: str):
    wd.mkdir(parents=True, exist_ok=True)
    (wd / f"{name}.sp").write_text("\n".join(deck) + "\n")
    res = run_ngspice(wd / f"{name}.sp", wd / f"{name}.log")
    return res, END in res.log


def read_wrdata(path: Path) -> dict[str, np.ndarray]:
    lines = path.read_text().splitlines()
    names = lines[0].split()
    data = np.loadtxt(lines[1:])
    return {n.lower(): data[:, i] for i, n in enumerate(names)}


def include_cell(deck: list[str], net: Path, cell: str, tag: str, wd: Path) -> list[str]:
    text, ports = subckt(net, cell, tag)
    (wd / f"{tag}.spice").write_text(text)
    deck.append(f".include {wd / (tag + '.spice')}")
    return ports


# ------------------------------------------------------------------ functional check
STEP, EDGE, LOAD_F = 20e-9, 2e-9, 5e-15


def icarus(vfile: Path, cells: list[str], mods: dict, wd: Path) -> tuple[dict, list[str]]:
    """Expected Y per (cell, combination index) from the Verilog models."""
    wd.mkdir(parents=True, exist_ok=True)
    tb = ["`timescale 1ns / 1ps", "module tb_logic;"]
    body = []
    for i, c in enumerate(cells):
        ins = mods[c]["inputs"]
        tb.append(f"    reg [{len(ins) - 1}:0] in{i}; wire y{i};")
        conn = ", ".join(f".{p}(in{i}[{len(ins) - 1 - j}])" for j, p in enumerate(ins))
        tb.append(f"    {c} u{i} ({conn}, .Y(y{i}));")
        body.append(f"        for (k = 0; k < {2 ** len(ins)}; k = k + 1) begin in{i} = k; #10; "
                    f"$display(\"EXP {c} %0d %b\", k, y{i}); end")
    tb += ["    integer k;", "    initial begin"] + body + ['        $display("TB-LOGIC-END");', "        $finish;",
                                                          "    end", "endmodule"]
    (wd / "tb_logic.v").write_text("\n".join(tb) + "\n")
    errs = []
    r = run(["iverilog", "-g2012", "-o", str(wd / "tb_logic.vvp"), str(vfile), str(wd / "tb_logic.v")],
            wd / "iverilog.log")
    if r.rc != 0:
        return {}, [f"iverilog failed: {r.log[-400:]}"]
    r = run(["vvp", "-n", str(wd / "tb_logic.vvp")], wd / "vvp.log")
    if "TB-LOGIC-END" not in r.log:
        errs.append("vvp: no end marker")
    exp = {(c, int(k)): v for c, k, v in re.findall(r"^EXP (\S+) (\d+) (\S+)$", r.log, re.M)}
    return exp, errs


def func_corner(corner: str, nets: dict[str, Path], cells: list[str], mods: dict, exp: dict,
                wd: Path, profile: str) -> tuple[list[str], list[str]]:
    temp, vdd = CORNERS[corner]
    wd = wd / corner; wd.mkdir(parents=True, exist_ok=True)
    nmax = max(len(mods[c]["inputs"]) for c in cells)
    tstop = STEP * 2 ** nmax
    deck = [f"* wicktap logic cells, all input combinations, {profile} {corner} {temp}C VDD={vdd}",
            *model_section(corner), f".temp {temp}", f"Vdd vdd 0 {vdd}"]
    probes, errs = [], []
    for i, c in enumerate(cells):
        tag = f"{c}__rc"
        ports = include_cell(deck, nets[c], c, tag, wd)
        ins = mods[c]["inputs"]
        conn = {"VGND": "0", "VNB": "0", "VPWR": "vdd", "VPB": "vdd", "Y": f"y{i}"}
        for j, p in enumerate(ins):
            conn[p] = f"in{i}_{p}"
            bits = [(k >> (len(ins) - 1 - j)) & 1 for k in range(2 ** len(ins))]
            pts = ["0", f"{bits[0] * vdd}"]
            for k in range(1, len(bits)):
                t0 = k * STEP
                pts += [f"{t0:.4e}", f"{bits[k - 1] * vdd}", f"{t0 + EDGE:.4e}", f"{bits[k] * vdd}"]
            deck.append(f"V{i}_{p} in{i}_{p} 0 PWL({' '.join(pts)})")
        if set(ports) != set(conn):
            errs.append(f"{c}: extracted ports {ports} != {sorted(conn)}"); continue
        deck.append(f"X{i} {' '.join(conn[p] for p in ports)} {tag}")
        deck.append(f"CL{i} y{i} 0 {LOAD_F}")
        probes.append((i, c))
    vecs = " ".join(f"v(y{i})" for i, _ in probes)
    deck += [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=7",
             f"tran 0.1n {tstop:.4e} 0 0.1n", f"wrdata func.dat {vecs}", f'echo "{END}"', ".endc", ".end"]
    (wd / "probes.tsv").unlink(missing_ok=True)     # an earlier run's must not stand for this one's
    res, ok = ngspice(deck, wd, "func")
    if not ok or not (wd / "func.dat").exists():
        return errs + [f"ngspice {corner}: no end marker / data ({res.log_path})"], []
    # which column is which cell: `func-verdict` judges a copy of this folder again
    (wd / "probes.tsv").write_text("".join(f"{i}\t{c}\n" for i, c in probes))
    return judge_func(corner, read_wrdata(wd / "func.dat"), probes, mods, exp, errs)


def judge_func(corner: str, d: dict[str, np.ndarray], probes: list[tuple[int, str]], mods: dict, exp: dict,
               errs: list[str]) -> tuple[list[str], list[str]]:
    """Each settled Y (0.5 ns before the next input change) against Icarus and the swing limit."""
    vdd = CORNERS[corner][1]
    t = d["time"]
    rows = []
    for i, c in probes:
        n = len(mods[c]["inputs"])
        y = d[f"v(y{i})"]
        bad, his, los = [], [], []
        for k in range(2 ** n):
            ts = (k + 1) * STEP - 0.5e-9
            v = float(np.interp(ts, t, y))
            want = exp.get((c, k))
            if want not in ("0", "1"):
                bad.append(f"k={k}: Verilog gives {want!r}"); continue
            (his if want == "1" else los).append(v)
            ok_v = v >= (1 - SWING) * vdd if want == "1" else v <= SWING * vdd
            if not ok_v:
                bad.append(f"in={k:0{n}b} Y={v:.3f}V Verilog={want}")
        rows.append(f"| {c} | {corner} | {2 ** n} | {min(his, default=math.nan):.4f} | "
                    f"{max(los, default=math.nan) * 1e3:.2f} | {'PASS' if not bad else 'FAIL: ' + '; '.join(bad[:4])} |")
        if bad:
            errs.append(f"{c} {corner}: " + "; ".join(bad[:4]))
    return errs, rows


def cmd_func(a) -> int:
    t0 = time.monotonic()
    prof = Path(a.prof); wd = Path(a.work).resolve()
    cells, mods = logic_cells(prof, a.cells.split(",") if a.cells else None)
    errs, broken = [], []
    if not cells:
        broken.append("no logic cells found")
    gds = Path(a.gds) if a.gds else prof / "wicktap.gds"
    nets, perr = pex(gds, cells, wd / "pex")
    # every refusal of the PEX recipe (end marker, a netlist missing or without devices, net totals
    # off) leaves a cell without the netlist to simulate: no verdict on it, an ERROR, never a FAIL
    broken += [f"extraction: {e}" for e in perr]
    exp, ierr = icarus(prof / "wicktap.v", cells, mods, wd / "icarus")
    broken += ierr
    good = [c for c in cells if nets.get(c) and nets[c].exists()]
    if not good:
        broken.append("no extracted netlist")
    if broken:
        return verdict("FUNC", a, errs, broken, t0, "nothing simulated")
    rows = [f"| cell | corner | combinations | lowest Y high V | highest Y low mV | result (swing: within "
            f"{SWING * 100:g} % of the rails, value = Icarus) |", "|---|---|---|---|---|---|"]
    for e, r in pool_map(lambda k: func_corner(k, nets, good, mods, exp, wd, a.profile), list(CORNERS), 2):
        broken += [x for x in e if x.startswith("ngspice")]
        errs += [x for x in e if not x.startswith("ngspice")]
        rows += r
    (wd / "func.md").write_text("\n".join(rows) + "\n")
    print("\n".join(rows))
    return verdict("FUNC", a, errs, broken, t0, f"{len(cells)} cells x {len(CORNERS)} corners")


def cmd_func_verdict(a) -> int:
    """The func verdict on the waveforms of an earlier run (or a moved copy of them)."""
    t0 = time.monotonic()
    prof = Path(a.prof); wd = Path(a.work).resolve()
    cells, mods = logic_cells(prof)
    errs, broken = [], []
    exp, ierr = icarus(prof / "wicktap.v", cells, mods, wd / "icarus")
    broken += ierr
    rows = [f"| cell | corner | combinations | lowest Y high V | highest Y low mV | result (swing: within "
            f"{SWING * 100:g} % of the rails, value = Icarus) |", "|---|---|---|---|---|---|"]
    n = 0
    for k in CORNERS:
        dat, pr = wd / k / "func.dat", wd / k / "probes.tsv"
        if not (dat.is_file() and pr.is_file()):
            broken.append(f"{k}: no waveforms ({dat}, {pr})"); continue
        probes = [(int(i), c) for i, c in (l.split("\t") for l in pr.read_text().splitlines() if l)]
        if any(c not in mods for _, c in probes):
            broken.append(f"{k}: probes name cells the Verilog lacks"); continue
        e, r = judge_func(k, read_wrdata(dat), probes, mods, exp, [])
        errs += e; rows += r; n += len(probes)
    print("\n".join(rows))
    return verdict("FUNC", a, errs, broken, t0, f"{n} cell x corner waveforms judged again")


def cmd_move_level(a) -> int:
    """A copy of a func run's waveforms with one settled Y moved 1 mV past / inside the swing limit."""
    src, out = Path(a.work), Path(a.out)
    vdd = CORNERS[a.corner][1]
    for k in CORNERS:
        (out / k).mkdir(parents=True, exist_ok=True)
        for f in ("func.dat", "probes.tsv"):
            (out / k / f).write_bytes((src / k / f).read_bytes())
    probes = {c: int(i) for i, c in (l.split("\t") for l in (src / a.corner / "probes.tsv").read_text().splitlines() if l)}
    mods = verilog_modules(Path(a.prof) / "wicktap.v")
    lines = (src / a.corner / "func.dat").read_text().splitlines()
    names = [n.lower() for n in lines[0].split()]
    data = np.loadtxt(lines[1:])
    t = data[:, names.index("time")]
    col = names.index(f"v(y{probes[a.cell]})")
    ins = mods[a.cell]["inputs"]
    exp, _ = icarus(Path(a.prof) / "wicktap.v", [a.cell], mods, out / "icarus-move")
    want = "1" if a.side == "high" else "0"
    ks = [k for k in range(2 ** len(ins)) if exp.get((a.cell, k)) == want]
    if not ks:
        print(f"MOVE-LEVEL: {a.cell} never {a.side}"); return 2
    vals = {k: float(np.interp((k + 1) * STEP - 0.5e-9, t, data[:, col])) for k in ks}
    k = min(ks, key=vals.get) if want == "1" else max(ks, key=vals.get)    # the one nearest the limit
    lim = (1 - SWING) * vdd if want == "1" else SWING * vdd
    past = a.where == "past"
    target = lim + (1e-3 if (want == "1") != past else -1e-3)
    # the whole settled hold of combination k shifts: the interpolated sample moves by the same amount
    hold = (t >= k * STEP + EDGE) & (t <= (k + 1) * STEP)
    data[hold, col] += target - vals[k]
    body = "\n".join(" ".join(f"{x:.9e}" for x in row) for row in data)
    (out / a.corner / "func.dat").write_text(lines[0] + "\n" + body + "\n")
    print(f"MOVE-LEVEL {a.cell} {a.corner} in={k:0{len(ins)}b} Y {a.side}: {vals[k]:.6f} V -> {target:.6f} V, "
          f"1 mV {a.where} the limit {'>=' if want == '1' else '<='} {lim:.4f} V ({SWING * 100:g} % of VDD {vdd} V)")
    return 0


def cmd_move_delay(a) -> int:
    """A copy of a delays run's measured.tsv with one arc's delay FACTOR off the committed one."""
    tsv = read_tsv(Path(a.tsv))
    key = (a.profile, a.cell, a.pin)
    if key not in tsv:
        print(f"MOVE-DELAY: no committed {key} in {a.tsv}"); return 2
    committed = tsv[key][0 if a.edge == "rise" else 1]
    col = 3 if a.edge == "rise" else 4
    lines = Path(a.measured).read_text().splitlines()
    hit = 0
    for i, l in enumerate(lines):
        f = l.split("\t")
        if tuple(f[:3]) == key:
            new = committed / float(a.factor)
            print(f"MOVE-DELAY {a.cell} {a.pin}->Y {a.edge}: measured {f[col]} ns -> {new!r} ns "
                  f"(committed {committed} ns = {a.factor} x it; limit {TOL * 100:g} %)")
            f[col] = repr(new); lines[i] = "\t".join(f); hit += 1
    if hit != 1:
        print(f"MOVE-DELAY: {hit} measured rows for {key} (want 1)"); return 2
    Path(a.out).parent.mkdir(parents=True, exist_ok=True)
    Path(a.out).write_text("\n".join(lines) + "\n")
    return 0


def verdict(name, a, errs, broken, t0, what) -> int:
    """PASS 0 / FAIL 1 (errs: the findings of a check that ran to its end) / ERROR 2 (broken: it
    could not run; no LOGIC-COMPLETE then, whatever errs holds)."""
    for e in broken:
        print(f"  ERROR: {e}")
    for e in errs:
        print(f"  FAIL: {e}")
    head = f"LOGIC-{name} {a.profile} {what}: failures={len(errs)} errors={len(broken)}"
    if broken:
        print(f"{head} ERROR: no verdict ({time.monotonic() - t0:.1f}s)")
        return 2
    print(f"{head} {'FAIL' if errs else 'PASS'} ({time.monotonic() - t0:.1f}s)")
    print("LOGIC-COMPLETE")
    return 1 if errs else 0


# ------------------------------------------------------------------ timing bench
T1, T2, TEND = 0.3e-9, 3.3e-9, 6.3e-9    # input rises at T1, falls at T2
# The timing deck's max time step. Measured on the relaxed tt delays deck against 2 ps: 5 ps moved
# no delay by more than 0.18 % (10 ps: 0.77 %) and took 54 s instead of 99 s.
MAX_STEP_PS = 5


def timing_deck(jobs: list[dict], corner: str, wd: Path, name: str) -> dict[str, dict]:
    """jobs: {key, cell, net, inputs, pin, side, load}. One ngspice run; returns key -> figures."""
    temp, vdd = CORNERS[corner]
    wd.mkdir(parents=True, exist_ok=True)
    deck = [f"* wicktap logic timing bench {name}: {corner} {temp}C VDD={vdd}, ideal ramp "
            f"{RAMP * 1e12:.1f} ps 0-100 % ({SLEW * 1e12:.1f} ps 20-80 %)",
            *model_section(corner), f".temp {temp}", f"Vdd vdd 0 {vdd}"]
    seen = {}
    vecs = []
    for i, j in enumerate(jobs):
        c = j["cell"]
        if c not in seen:
            seen[c] = include_cell(deck, j["net"], c, f"{c}__t", wd)
        ports = seen[c]
        conn = {"VGND": "0", "VNB": "0", "VPWR": f"vd{i}", "VPB": f"vd{i}", "Y": f"y{i}"}
        for p in j["inputs"]:
            if p == j["pin"]:
                conn[p] = f"a{i}"
            else:
                conn[p] = "vdd" if j["side"][p] else "0"
        if set(ports) != set(conn):
            raise RuntimeError(f"{c}: ports {ports} vs {sorted(conn)}")
        deck += [f"Vm{i} vdd vd{i} 0",
                 f"Va{i} a{i} 0 PWL(0 0 {T1:.4e} 0 {T1 + RAMP:.4e} {vdd} {T2:.4e} {vdd} {T2 + RAMP:.4e} 0)",
                 f"X{i} {' '.join(conn[p] for p in ports)} {c}__t",
                 f"CL{i} y{i} 0 {j['load']:.5e}"]
        vecs += [f"v(y{i})", f"i(Vm{i})", f"i(Va{i})"]
    deck += [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=8",
             f"tran 1p {TEND:.4e} 0 {MAX_STEP_PS}p", f"wrdata tim.dat v(a0) {' '.join(vecs)}", f'echo "{END}"', ".endc", ".end"]
    res, ok = ngspice(deck, wd, name)
    if not ok or not (wd / "tim.dat").exists():
        raise RuntimeError(f"ngspice {name}: no end marker / data ({res.log_path})")
    d = read_wrdata(wd / "tim.dat")
    t = d["time"]
    out = {}
    for i, j in enumerate(jobs):
        y, im, ia = d[f"v(y{i})"], d[f"i(vm{i})"], d[f"i(va{i})"]
        tin_r, tin_f = T1 + RAMP / 2, T2 + RAMP / 2
        r = {"load": j["load"]}
        r["fall"] = cross(t, y, vdd / 2, T1, T2, falling=True) - tin_r     # input rise -> Y fall
        r["rise"] = cross(t, y, vdd / 2, T2, TEND, falling=False) - tin_f
        r["slew_f"] = cross(t, y, 0.2 * vdd, T1, T2, True) - cross(t, y, 0.8 * vdd, T1, T2, True)
        r["slew_r"] = cross(t, y, 0.8 * vdd, T2, TEND, False) - cross(t, y, 0.2 * vdd, T2, TEND, False)
        # supply energy (VPWR+VPB): output-fall window and output-rise window
        r["e_f"] = vdd * integ(t, im, T1 - 0.1e-9, T2 - 0.1e-9)
        r["e_r"] = vdd * integ(t, im, T2 - 0.1e-9, TEND)
        # input charge from the ramp source (ngspice: source current flows + -> -)
        q_r = -integ(t, ia, T1 - 0.05e-9, T2 - 0.1e-9)
        q_f = integ(t, ia, T2 - 0.05e-9, TEND)
        r["cin"] = (q_r + q_f) / 2 / vdd
        r["vend_lo"] = float(np.interp(T2 - 0.05e-9, t, y))
        r["vend_hi"] = float(y[-1])
        out[j["key"]] = r
    return out


def cross(t, y, level, t0, t1, falling: bool) -> float:
    m = (t >= t0) & (t <= t1)
    tt, yy = t[m], y[m]
    s = (yy - level)
    idx = np.where((s[:-1] > 0) & (s[1:] <= 0))[0] if falling else np.where((s[:-1] < 0) & (s[1:] >= 0))[0]
    if len(idx) == 0:
        return math.nan
    k = idx[0]
    return float(tt[k] + (level - yy[k]) * (tt[k + 1] - tt[k]) / (yy[k + 1] - yy[k]))


def integ(t, v, t0, t1) -> float:
    m = (t >= t0) & (t <= t1)
    return float(np.trapezoid(v[m], t[m]))


def jobs_for(cells: list[str], mods: dict, nets: dict, loads) -> list[dict]:
    """loads: callable(cell, pin) -> farad."""
    jobs = []
    for c in cells:
        ins, expr = mods[c]["inputs"], mods[c]["expr"]
        for pin, side in sorted(arcs(ins, expr)):
            jobs.append({"key": (c, pin), "cell": c, "net": nets[c], "inputs": ins, "pin": pin,
                         "side": side, "load": loads(c, pin)})
    return jobs


def read_tsv(p: Path) -> dict:
    out = {}
    for line in p.read_text().splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        f = line.split("\t")
        if f[0] == "profile":
            continue
        out[(f[0], f[1], f[2])] = (float(f[3]), float(f[4]), f[3].strip(), f[4].strip())
    return out


def cmd_delays(a) -> int:
    t0 = time.monotonic()
    prof = Path(a.prof); wd = Path(a.work).resolve()
    cells, mods = logic_cells(prof)
    errs, broken = [], []
    nets, perr = pex(Path(a.gds) if a.gds else prof / "wicktap.gds", cells, wd / "pex")
    if perr:
        broken += perr
    try:
        res = timing_deck(jobs_for(cells, mods, nets, lambda c, p: LOAD_REF), "tt", wd / "tt", "delays")
    except Exception as e:  # noqa: BLE001
        broken.append(str(e)); res = {}
    meas = wd / "measured.tsv"
    meas.write_text("profile\tcell\tpin\trise_ns\tfall_ns\n" + "".join(
        f"{a.profile}\t{c}\t{pin}\t{r['rise'] * 1e9:.4f}\t{r['fall'] * 1e9:.4f}\n" for (c, pin), r in res.items()))
    if not res:
        broken.append("nothing measured")
    e2, rows = compare(read_tsv(meas) if res else {}, Path(a.tsv), a.profile)
    print("\n".join(rows))
    (wd / "delays.md").write_text("\n".join(rows) + "\n")
    return verdict("DELAYS", a, errs + e2, broken, t0, f"{len(res)} arcs, tol {TOL * 100:g} %")


def compare(meas: dict, tsv_path: Path, profile: str) -> tuple[list[str], list[str]]:
    """Committed TSV vs re-measured delays: every measured arc committed, |diff| <= TOL."""
    tsv = read_tsv(tsv_path)
    errs = []
    rows = ["| cell | arc | committed rise/fall ns | measured rise/fall ns | diff % | result |",
            "|---|---|---|---|---|---|"]
    for key, (mr, mf, *_) in meas.items():
        c, pin = key[1], key[2]
        if key not in tsv:
            errs.append(f"{c} {pin}->Y: no committed delay in {tsv_path}"); continue
        cr, cf = tsv[key][:2]
        dif = [abs(cr - mr) / mr if mr == mr else math.inf, abs(cf - mf) / mf if mf == mf else math.inf]
        bad = max(dif) > TOL or min(cr, cf) <= 0
        if bad:
            errs.append(f"{c} {pin}->Y committed {cr:.4f}/{cf:.4f} measured {mr:.4f}/{mf:.4f} ns")
        rows.append(f"| {c} | {pin}->Y | {cr:.4f} / {cf:.4f} | {mr:.4f} / {mf:.4f} | "
                    f"{dif[0] * 100:.1f} / {dif[1] * 100:.1f} | {'FAIL' if bad else 'PASS'} |")
    stale = [k for k in tsv if k[0] == profile and k not in meas]
    errs += [f"{k[1]} {k[2]}: committed but not a measured arc" for k in stale]
    return errs, rows


def cmd_compare(a) -> int:
    t0 = time.monotonic()
    meas = read_tsv(Path(a.measured))
    errs, rows = compare(meas, Path(a.tsv), a.profile)
    print("\n".join(rows))
    return verdict("COMPARE", a, errs, [] if meas else [f"nothing measured in {a.measured}"], t0, f"{a.tsv} vs {a.measured}")


def cmd_specify(a) -> int:
    """The built Verilog carries exactly the committed delays of every logic cell's arcs."""
    t0 = time.monotonic()
    prof = Path(a.prof)
    cells, mods = logic_cells(prof)
    tsv = read_tsv(Path(a.tsv))
    errs = []
    vtext = Path(a.vfile or prof / "wicktap.v").read_text()
    n = 0
    for c in cells:
        m = re.search(rf"module {c} .*?endmodule", vtext, re.S)
        body = m.group(0) if m else ""
        got = re.findall(r"^\s*\((\w+) => Y\) = \(([^:]+):\2:\2, ([^:]+):\3:\3\);", body, re.M)
        want = [(pin, v[2], v[3]) for (p, cc, pin), v in tsv.items() if p == a.profile and cc == c]
        pins = sorted(p for p, _ in arcs(mods[c]["inputs"], mods[c]["expr"]))
        if sorted(w[0] for w in want) != pins:
            errs.append(f"{c}: table arcs {sorted(w[0] for w in want)} != cell inputs {pins}")
        if sorted(got) != sorted(want):
            errs.append(f"{c}: Verilog specify {sorted(got)} != table {sorted(want)}")
        if any(float(r) <= 0 or float(f) <= 0 for _, r, f in got):
            errs.append(f"{c}: zero delay in specify")
        n += len(got)
    return verdict("SPECIFY", a, errs, [], t0, f"{len(cells)} cells, {n} paths")


# ------------------------------------------------------------------ damage
def cmd_damage(a) -> int:
    import klayout.db as db
    ly = db.Layout(); ly.read(a.inp)
    cell = ly.cell(a.cell)
    if cell is None:
        print(f"DAMAGE {a.cell}: not in {a.inp}"); return 1
    lab = ly.layer(67, 5)
    diff, poly, licon = (ly.layer(*x) for x in ((65, 20), (66, 20), (66, 44)))
    what = ""
    if a.kind == "swap_a1_b1":
        # every A1/B1 label, on every layer: a cell whose pin is labelled on met1 as well (aoi21_2) would
        # otherwise carry both names on one net -- two nets named A1, which the PEX recipe refuses (an
        # error, not the wrong function this damage is about)
        n = 0
        for li in ly.layer_indexes():
            for s in cell.shapes(li).each():
                if s.is_text() and s.text.string in ("A1", "B1"):
                    t = s.text.dup(); t.string = "B1" if t.string == "A1" else "A1"; s.text = t; n += 1
        what = f"{n} labels A1<->B1 swapped (pin shapes keep their place)"
        ok = n >= 2
    elif a.kind == "cut_series":
        # the N row (below y=1000): the diffusion between the two gates that has no licon
        dr = db.Region(cell.begin_shapes_rec(diff)) & db.Region(db.Box(-1000, -1000, 100000, 1000))
        gates = (db.Region(cell.begin_shapes_rec(poly)) & dr).merged()
        xs = sorted((g.bbox().left, g.bbox().right) for g in gates.each())
        lic = db.Region(cell.begin_shapes_rec(licon))
        ok = False
        for (l0, r0), (l1, r1) in zip(xs, xs[1:]):
            gap = db.Region(db.Box(r0, -1000, l1, 1000)) & dr
            if not gap.is_empty() and (lic & gap.sized(0)).is_empty():
                cut = db.Region(db.Box(r0 + 20, -1000, l1 - 20, 1000))
                for li in (diff,):
                    r = db.Region(cell.shapes(li)) - cut
                    cell.shapes(li).clear(); cell.shapes(li).insert(r)
                what = f"N diffusion cut between gates at x={r0}..{l1} nm"; ok = True; break
    elif a.kind == "only_contact":
        # the single licon on the output's N-side diffusion (minimum profile: one cut per node)
        lic = db.Region(cell.shapes(licon))
        dr = db.Region(cell.begin_shapes_rec(diff)) - db.Region(cell.begin_shapes_rec(poly))
        ok = False
        for isl in dr.merged().each():
            hits = lic & db.Region(isl)
            if hits.count() == 1 and isl.bbox().top < 1000:
                ys = [s.text for s in cell.shapes(lab).each() if s.is_text()]
                r = lic - hits
                cell.shapes(licon).clear(); cell.shapes(licon).insert(r)
                b = next(hits.each()).bbox()
                what = f"the only licon of an N diffusion node removed at ({b.left},{b.bottom})"; ok = True; break
    else:
        print(f"unknown damage {a.kind}"); return 1
    ly.write(a.out)
    print(f"DAMAGE {a.kind} {a.cell}: {what or 'nothing to damage'} -> {a.out}")
    return 0 if ok else 1


# ------------------------------------------------------------------ report
def lef_area(lef: Path, cell: str) -> float:
    m = re.search(rf"MACRO {cell}\b.*?SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", lef.read_text(), re.S)
    return float(m.group(1)) * float(m.group(2))


def kit_name(cell: str) -> str:
    m = re.match(r"wicktap__(\w+?)_(\d+)$", cell)
    return f"sky130_fd_sc_hd__{KIT_OF[m.group(1)]}_{m.group(2)}"


def bench(nets, cells, mods, wd: Path, name: str) -> tuple[dict, dict]:
    """Pass 1 at 9.52 fF (input C too), pass 2 at FO4 = 4 x own input C of the pin."""
    p1 = timing_deck(jobs_for(cells, mods, nets, lambda c, p: LOAD_REF), "tt", wd / f"{name}-ref", "ref")
    p2 = timing_deck(jobs_for(cells, mods, nets, lambda c, p: 4 * p1[(c, p)]["cin"]), "tt",
                     wd / f"{name}-fo4", "fo4")
    return p1, p2


def cmd_report(a) -> int:
    t0 = time.monotonic()
    build = Path(a.build); wd = Path(a.work).resolve()
    profiles = ["relaxed", "minimum"]
    sets = {}
    for p in profiles:
        cells, mods = logic_cells(build / p)
        sets[p] = (cells, mods)
    kits = sorted({kit_name(c) for p in profiles for c in sets[p][0]})
    kmods = {}
    for k in kits:
        m = verilog_modules(build / "relaxed/wicktap.v")
        ours = next(c for c in sets["relaxed"][0] if kit_name(c) == k)
        kmods[k] = {"inputs": sets["relaxed"][1][ours]["inputs"], "expr": sets["relaxed"][1][ours]["expr"]}
    results, errs = {}, []

    def do(name, gds, cells, mods):
        nets, e = pex(gds, cells, wd / f"pex-{name}")
        if e:
            raise RuntimeError(f"{name}: {e}")
        return bench(nets, cells, mods, wd, name)

    cache = wd / "results.pickle"
    if a.reuse and cache.exists():
        results = pickle.loads(cache.read_bytes())
    else:
        runs = [(p, build / p / "wicktap.gds", *sets[p]) for p in profiles] + [("kit", KIT_GDS, kits, kmods)]
        results = dict(zip([r[0] for r in runs], pool_map(lambda r: do(*r), runs, 2)))
        cache.write_bytes(pickle.dumps(results))
    out, detail = report_md(results, sets, kits, kmods, build)
    Path(a.out).write_text(out)
    (wd / "spare-vs-kit-arcs.md").write_text(detail)
    print(out)
    if a.tsv:
        lines = ["# wicktap logic cells: tt (25 C, 1.8 V) 50 % delays per arc, ns, measured on the Magic",
                 "# RC-extracted netlist (flows/logic/logic.py): ideal input ramp 0.0531 ns 20-80 %, load 9.52 fF.",
                 "# Written by `make logic-report`; checked by `make test` (logic-delays, tolerance 10 %).",
                 "profile\tcell\tpin\trise_ns\tfall_ns"]
        for p in profiles:
            for (c, pin), r in results[p][0].items():
                lines.append(f"{p}\t{c}\t{pin}\t{r['rise'] * 1e9:.4f}\t{r['fall'] * 1e9:.4f}")
        Path(a.tsv).write_text("\n".join(lines) + "\n")
    print(f"LOGIC-REPORT {time.monotonic() - t0:.1f}s")
    print("LOGIC-COMPLETE")
    return 0


BENCH = [
    "Bench (flows/logic/logic.py, `make logic-report`): each cell's Magic-extracted netlist with R and C",
    "(extresist; the flows/spice recipe), ours from `build/<profile>/wicktap.gds`, the kit's from its GDS with",
    "the same recipe; ngspice, tt, 25 C, 1.8 V. Input: an ideal ramp of 0.0531 ns 20-80 % (the kit Liberty's",
    "index_1[2]). Load: an ideal capacitor, **9.52 fF** (kit-figures.md reference point) and **FO4** = 4 x the",
    "cell's own measured input C of the switching pin. Side inputs: the Liberty's sensitizing vector (where several",
    "sensitize, exactly one side input high: AOI21/OAI21 B1: A1=1, A2=0), the same for the kit cell. Delay 50 %-50 %,",
    "slew 20-80 %. Input C = charge drawn by the pin over a full edge / VDD (mean of rise and fall, Miller",
    "part included). Energy = VPWR+VPB supply energy of one output rise + one fall at 9.52 fF (load charge",
    "included), mean over the arcs. Area from the LEF SIZE.",
]


def pct(x: float) -> str:
    return f"{x * 100:+.0f} %"


def report_md(results, sets, kits, kmods, build: Path) -> tuple[str, str]:
    """(short report, per-arc detail)."""
    ps = lambda x: f"{x * 1e12:.1f}"  # noqa: E731
    S = ["# Spare logic cells beside sky130_fd_sc_hd", ""] + BENCH + [
        "", "Target: area <= kit, delay and energy no more than 5 % above the kit cell. `ours / kit`;",
        "delay, slew and C columns give the worst (largest) arc; Δ = ours vs kit, worst arc and edge.", ""]
    D = ["# Spare logic cells vs kit: every arc", ""] + BENCH + [""]
    k1, k2 = results["kit"]
    summary = []
    for p in ("relaxed", "minimum"):
        cells, mods = sets[p]
        r1, r2 = results[p]
        lef = build / p / "wicktap.lef"
        S += [f"## {p}", "",
              "| cell | kit | area um2 | Cin fF | rise ps | fall ps | out slew r/f ps | E fJ/cycle | Δ delay | Δ E | rise/fall @FO4 | misses |",
              "|---|---|---|---|---|---|---|---|---|---|---|---|"]
        D += [f"## {p}", "",
              "| cell | arc | Cin fF | rise ps @9.52fF | fall ps @9.52fF | slew r/f ps @9.52fF | E fJ @9.52fF | FO4 load fF | rise/fall ps @FO4 | ratio @FO4 |",
              "|---|---|---|---|---|---|---|---|---|---|"]
        for c in cells:
            k = kit_name(c)
            ao, ak = lef_area(lef, c), lef_area(KIT_LEF, k)
            pins = sorted(p_ for p_, _ in arcs(mods[c]["inputs"], mods[c]["expr"]))
            O = [r1[(c, q)] for q in pins]; K = [k1[(k, q)] for q in pins]
            O4 = [r2[(c, q)] for q in pins]; K4 = [k2[(k, q)] for q in pins]
            mx = lambda L, f: max(x[f] for x in L)  # noqa: E731
            e = lambda L: sum(x["e_r"] + x["e_f"] for x in L) / len(L)  # noqa: E731
            dd = max(max(o["rise"] / q["rise"], o["fall"] / q["fall"]) for o, q in zip(O, K)) - 1
            de = e(O) / e(K) - 1
            ratio = max(o["rise"] / o["fall"] for o in O4)
            kratio = max(o["rise"] / o["fall"] for o in K4)
            miss = ([f"area {pct(ao / ak - 1)}"] if ao > ak + 1e-6 else []) + \
                   ([f"delay {pct(dd)}"] if dd > 0.05 else []) + ([f"energy {pct(de)}"] if de > 0.05 else [])
            summary.append((p, c, miss))
            S.append(f"| {c.split('__')[1]} | {k.split('__')[1]} | {ao:.2f} / {ak:.2f} | "
                     f"{mx(O, 'cin') * 1e15:.2f} / {mx(K, 'cin') * 1e15:.2f} | {ps(mx(O, 'rise'))} / {ps(mx(K, 'rise'))} | "
                     f"{ps(mx(O, 'fall'))} / {ps(mx(K, 'fall'))} | {ps(mx(O, 'slew_r'))}/{ps(mx(O, 'slew_f'))} / "
                     f"{ps(mx(K, 'slew_r'))}/{ps(mx(K, 'slew_f'))} | {e(O) * 1e15:.1f} / {e(K) * 1e15:.1f} | "
                     f"{pct(dd)} | {pct(de)} | {ratio:.2f} / {kratio:.2f} | {', '.join(miss) or 'meets'} |")
            for q, o, kk, o4, k4 in zip(pins, O, K, O4, K4):
                D.append(f"| {c} | {q}->Y | {o['cin'] * 1e15:.2f} / {kk['cin'] * 1e15:.2f} | {ps(o['rise'])} / {ps(kk['rise'])} | "
                         f"{ps(o['fall'])} / {ps(kk['fall'])} | {ps(o['slew_r'])}/{ps(o['slew_f'])} / {ps(kk['slew_r'])}/{ps(kk['slew_f'])} | "
                         f"{(o['e_r'] + o['e_f']) * 1e15:.1f} / {(kk['e_r'] + kk['e_f']) * 1e15:.1f} | "
                         f"{o4['load'] * 1e15:.1f} / {k4['load'] * 1e15:.1f} | {ps(o4['rise'])}/{ps(o4['fall'])} / "
                         f"{ps(k4['rise'])}/{ps(k4['fall'])} | {o4['rise'] / o4['fall']:.2f} / {k4['rise'] / k4['fall']:.2f} |")
        S.append(""); D.append("")
    n_meet = sum(1 for *_, m in summary if not m)
    n_area = sum(1 for *_, m in summary if any(x.startswith("area") for x in m))
    n_del = sum(1 for *_, m in summary if any(x.startswith("delay") for x in m))
    n_en = sum(1 for *_, m in summary if any(x.startswith("energy") for x in m))
    S += ["## Where we miss", "",
          f"Of {len(summary)} cell-profiles, {n_meet} meet all three targets; area is larger than the kit's in {n_area},",
          f"the worst arc is more than 5 % slower in {n_del}, energy more than 5 % higher in {n_en}.",
          "Rise/fall @FO4 is the largest rise/fall delay ratio over the arcs at FO4 (item 3: balance, for re-sizing).",
          "Per-arc figures (input C, both loads, FO4 loads): `build/logic/report/spare-vs-kit-arcs.md`."]
    if ("sky130_fd_sc_hd__inv_1", "A") in k1:
        q = k1[("sky130_fd_sc_hd__inv_1", "A")]
        S.append(f"Bench vs Liberty: kit inv_1 here {ps(q['rise'])}/{ps(q['fall'])} ps rise/fall, its tt Liberty at the same "
                 "point 90.3/61.6 ps (the extracted R and C slow the rise most).")
    S += [""] + liberty_vs_kit(sets)
    return "\n".join(S), "\n".join(D) + "\n"


def liberty_vs_kit(sets) -> list[str]:
    """Our committed Liberty against the kit's, same corner, slew and load (interpolated)."""
    sys.path.insert(0, str(HERE.parent / "char"))
    import char  # noqa: E402
    fam_kit, slew, load = char.KIT_FAMILY, char.OP_SLEW, char.OP_LOAD
    S = [f"## Liberty against Liberty (slew {slew} ns, load {load * 1000:.2f} fF, every arc, interpolated)", "",
         "Our committed `lib/<profile>/wicktap__<corner>.lib` (characterized on the extracted netlists, flows/char) "
         "beside the kit's `sky130_fd_sc_hd__<corner>.lib` for the nearest kit cell; delays in ps, worst arc, "
         "`relaxed / minimum / kit`.", ""]
    for corner in ("tt_025C_1v80", "ss_100C_1v60"):
        ours = {p: char.parse_liberty((REPO / "lib" / p / f"wicktap__{corner}.lib").read_text()) for p in sets}
        cells = sorted({c for p in sets for c in ours[p] if ":" not in c and char.parse_name(c)[0] in fam_kit},
                       key=lambda c: (list(fam_kit).index(char.parse_name(c)[0]), char.parse_name(c)[1]))
        kitnames = {c: f"sky130_fd_sc_hd__{fam_kit[char.parse_name(c)[0]]}_{char.parse_name(c)[1]}" for c in cells}
        kit = char.parse_liberty((PDK / "libs.ref/sky130_fd_sc_hd/lib" / f"sky130_fd_sc_hd__{corner}.lib").read_text(),
                                 set(kitnames.values()))
        S += [f"### {corner}", "", "| cell | kit | cell_rise ps | cell_fall ps | Δ rise | Δ fall |", "|---|---|---|---|---|---|"]

        def worst(lib, cell, q):
            v = [float(char.interp2(*lib[cell][k], slew, load)) for k in lib.get(cell, {}) if k[2] == q]
            return max(v) if v else None
        for c in cells:
            k = kitnames[c]
            cols, deltas = [], []
            for q in ("cell_rise", "cell_fall"):
                vals = [worst(ours[p], c, q) for p in sets] + [worst(kit, k, q)]
                cols.append(" / ".join("–" if v is None else f"{v * 1000:.1f}" for v in vals))
                kv = vals[-1]
                deltas.append(" / ".join("–" if (v is None or not kv) else f"{(v / kv - 1) * 100:+.0f} %" for v in vals[:-1]))
            S.append(f"| {c.removeprefix('wicktap__')} | {k.removeprefix('sky130_fd_sc_hd__')} | {cols[0]} | {cols[1]} | {deltas[0]} | {deltas[1]} |")
        S.append("")
    return S


def main() -> int:
    ap = argparse.ArgumentParser()
    sub = ap.add_subparsers(dest="cmd", required=True)
    f = sub.add_parser("func"); f.add_argument("prof"); f.add_argument("work"); f.add_argument("profile")
    f.add_argument("--gds"); f.add_argument("--cells")
    d = sub.add_parser("delays"); d.add_argument("prof"); d.add_argument("work"); d.add_argument("profile")
    d.add_argument("tsv"); d.add_argument("--gds")
    v = sub.add_parser("specify"); v.add_argument("prof"); v.add_argument("profile"); v.add_argument("tsv")
    v.add_argument("--vfile")
    fv = sub.add_parser("func-verdict"); fv.add_argument("prof"); fv.add_argument("work"); fv.add_argument("profile")
    ml = sub.add_parser("move-level"); ml.add_argument("work"); ml.add_argument("out"); ml.add_argument("corner")
    ml.add_argument("cell"); ml.add_argument("side", choices=["high", "low"]); ml.add_argument("where", choices=["past", "inside"])
    ml.add_argument("--prof", required=True, help="BUILD/PROFILE: its wicktap.v gives the expected values")
    md = sub.add_parser("move-delay"); md.add_argument("measured"); md.add_argument("tsv"); md.add_argument("out")
    md.add_argument("profile"); md.add_argument("cell"); md.add_argument("pin"); md.add_argument("edge", choices=["rise", "fall"])
    md.add_argument("factor")
    m = sub.add_parser("compare"); m.add_argument("measured"); m.add_argument("tsv"); m.add_argument("profile")
    g = sub.add_parser("damage"); g.add_argument("kind"); g.add_argument("inp"); g.add_argument("out"); g.add_argument("cell")
    r = sub.add_parser("report"); r.add_argument("build"); r.add_argument("work"); r.add_argument("out")
    r.add_argument("--tsv"); r.add_argument("--reuse", action="store_true", help="reuse the last measurement (format only)")
    a = ap.parse_args()   # (a usage error exits 2: no verdict)
    if a.cmd in ("func", "delays", "specify", "func-verdict", "compare"):
        try:
            return CMDS[a.cmd](a)
        except Exception:  # noqa: BLE001 -- a crash (a missing file, a tool's output unreadable) is no verdict
            import traceback
            traceback.print_exc()
            print(f"  ERROR: logic.py {a.cmd} crashed (above)")
            print(f"LOGIC-{a.cmd.upper()} {getattr(a, 'profile', '')} ERROR: no verdict")
            return 2
    return CMDS[a.cmd](a)


CMDS = {"func": cmd_func, "delays": cmd_delays, "damage": cmd_damage, "specify": cmd_specify, "compare": cmd_compare, "report": cmd_report,
        "func-verdict": cmd_func_verdict, "move-level": cmd_move_level, "move-delay": cmd_move_delay}


if __name__ == "__main__":
    sys.exit(main())
