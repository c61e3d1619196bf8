#!/usr/bin/env python3
"""Liberty limits (issue 13, items 4 and 5): every output's max_capacitance held against that
corner's own tables, every pin's max_transition, the footprints; and an independent simulation
at (max_transition, max_capacitance).

Usage:
  $PYTHON_EXE flows/char/limits.py check LIB...
      Reads each Liberty (LIB = .../<profile>/wicktap__<corner>.lib) with char.parse_liberty (not
      the Rust writer's code) and the kit's Liberty of the same corner. FAIL lines name profile,
      corner, cell and pin:
        * every pin has max_transition = default_max_transition = the largest slew of every table;
        * every output has a max_capacitance; an output with timing tables has it no larger than
          the tables' last load, and the transition of every arc (rise and fall) interpolated at
          (each slew of the grid up to max_transition, max_capacitance) within max_transition;
        * footprints: none is a kit footprint (a tool reading both libraries would swap ours for
          a kit cell), and cells share one only if each has an output function and all have the
          same pins and functions (a decap or a diode keeps its own: its width is its figure).
  $PYTHON_EXE flows/char/limits.py sim LIB PEX_DIR WORKDIR OUT.tsv [--cells REGEX]
      One ngspice run of its own deck (no measurement code shared with char.py: ngspice `meas`
      finds the crossings): every arc of every logic cell driven by a ramp of max_transition
      (20-80 %) into its output's max_capacitance, both edges; every constant output (tie,
      spare cluster) loaded with its max_capacitance, held at the other rail by a switch and let
      go. Netlists: PEX_DIR/<cell>/<cell>_rc.spice (the cells as drawn and characterized).
      Gates: per arc and edge the Liberty's transition at that point within 10 % of the
      simulation (the off-grid check's limit); per constant output the simulated 20-80 % return
      within 10 % of max_transition (when max_capacitance is the recovery's own limit, below the
      last tie load) or not above max_transition + 10 % (when it is the last tie load).
  $PYTHON_EXE flows/char/limits.py sim-all BUILD LIB...
      `sim` of each LIB (.../<profile>/wicktap__<corner>.lib) with BUILD/char/<profile>/pex, results in
      BUILD/char/<profile>/limits/<corner>.tsv (reports/char.md reads them); one verdict for all.
  $PYTHON_EXE flows/char/limits.py damage KIND IN.lib OUT.lib ARGS...
      Damaged copies for the boundary cases (see DAMAGES).

Outcomes: PASS (exit 0) / FAIL with reasons (exit 1), both ending with the completion marker;
an error (missing input, a simulation that did not finish) prints LIMITS ERROR and exits 2
without it.
"""
from __future__ import annotations

import inspect
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "lib"))
import char  # noqa: E402
from flowlib import model_section, pool_map, run_ngspice, sensitize  # noqa: E402

KIT_LIB = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/lib"
TABLE_ERR = 0.10          # the off-grid check's limit (char.compare): the tables' accuracy
TIE_ERR = 0.10            # the same for a constant output's return against max_transition
END = "WICKTAP-LIMITS-NGSPICE-END"
# The transient's largest time step (ns). The transitions it measures are 0.5 ns and longer (a
# ramp of max_transition into max_capacitance); measured on relaxed tt against 0.01 ns: 0.02 moved
# every one by at most 0.06 %, 0.04 by at most 0.28 %, against the 10 % the check allows, at 2.4x
# less time than 0.01.
TMAX_NS = 0.04


class LimitsError(Exception):
    """Missing or unreadable input: the check did not run (exit 2, no completion marker)."""


def lib_id(lib: Path) -> tuple[str, str]:
    """(profile, corner) from .../<profile>/wicktap__<corner>.lib."""
    m = re.fullmatch(r"wicktap__(\w+)\.lib", lib.name)
    if not m:
        raise LimitsError(f"{lib}: not a wicktap__<corner>.lib")
    return lib.parent.name, m.group(1)


def read(lib: Path) -> dict:
    if not lib.is_file():
        raise LimitsError(f"{lib}: no such file")
    d = char.parse_liberty(lib.read_text())
    if not any(":" not in c for c in d) or "default_max_transition" not in d[":library"]:
        raise LimitsError(f"{lib}: no cells or no default_max_transition (not a Liberty file?)")
    return d


def cells_of(d: dict) -> list[str]:
    return [c for c in d if ":" not in c]


def transition_tables(d: dict, cell: str, pin: str):
    """{(related pin, table): (index_1, index_2, values)} of the rise/fall transitions into pin."""
    return {(rel, q): t for (p, rel, q), t in d[cell].items() if p == pin and q.endswith("_transition")}


def worst_at(tables, load: float, max_tr: float):
    """The largest transition interpolated at `load` over every table and every slew of its grid
    up to max_tr: (ns, related pin, table, slew)."""
    worst = (-1.0, "", "", 0.0)
    for (rel, q), (i1, i2, v) in tables.items():
        for s in (x for x in i1 if x <= max_tr):
            t = float(char.interp2(i1, i2, v, s, load))
            if t > worst[0]:
                worst = (t, rel, q, s)
    return worst


def kit_footprints(corner: str) -> dict[str, list[str]]:
    f = KIT_LIB / f"sky130_fd_sc_hd__{corner}.lib"
    if not f.is_file():
        raise LimitsError(f"{f}: kit Liberty missing")
    out: dict[str, list[str]] = {}
    cell = None
    for m in re.finditer(r'^\s*cell \("([^"]+)"\)|^\s*cell_footprint : "([^"]+)"', f.read_text(), re.M):
        if m.group(1):
            cell = m.group(1)
        elif cell:
            out.setdefault(m.group(2), []).append(cell)
    if not out:
        raise LimitsError(f"{f}: no cell_footprint read")
    return out


def check_lib(lib: Path) -> tuple[list[str], list[str]]:
    """(FAIL reasons, one summary line) for one Liberty file."""
    profile, corner = lib_id(lib)
    d = read(lib)
    kit = kit_footprints(corner)
    where = f"{profile} {corner}"
    max_tr = d[":library"]["default_max_transition"]
    bad, n_out, worst = [], 0, (-1.0, "")
    for cell in cells_of(d):
        pins = d[cell + ":pins"]
        for pin, a in pins.items():
            if a.get("max_transition") != max_tr:
                bad.append(f"{where} {cell} {pin}: max_transition {a.get('max_transition', 'missing')}, "
                           f"not default_max_transition {max_tr:g} ns")
            if a.get("direction") != "output":
                continue
            n_out += 1
            cmax = a.get("max_capacitance")
            if cmax is None:
                bad.append(f"{where} {cell} {pin}: no max_capacitance")
                continue
            if not cmax > 0:
                bad.append(f"{where} {cell} {pin}: max_capacitance {cmax:g} pF is not positive")
                continue
            tabs = transition_tables(d, cell, pin)
            if not tabs:
                continue          # a constant output: its figure is checked by `sim`
            for (rel, q), (i1, i2, _) in tabs.items():
                if i1[-1] != max_tr:
                    bad.append(f"{where} {cell} {pin}: {rel}->{pin} {q} ends at slew {i1[-1]:g} ns, not max_transition {max_tr:g} ns")
                if cmax > i2[-1]:
                    bad.append(f"{where} {cell} {pin}: max_capacitance {cmax:g} pF beyond the table's last load "
                               f"{i2[-1]:g} pF ({rel}->{pin} {q}): a reader would extrapolate")
            t, rel, q, s = worst_at(tabs, cmax, max_tr)
            line = f"{cell} {pin} {t:.4f} ns ({rel}->{pin} {q}, slew {s:g} ns, max_capacitance {cmax:g} pF)"
            if t > worst[0]:
                worst = (t, line)
            if t > max_tr:
                bad.append(f"{where} {cell} {pin}: transition {t:.4f} ns at (slew {s:g} ns, max_capacitance "
                           f"{cmax:g} pF) past max_transition {max_tr:g} ns ({rel}->{pin} {q})")
    # footprints
    groups: dict[str, list[str]] = {}
    for cell in cells_of(d):
        fp = d.get(cell + ":footprint")
        if fp is None:
            bad.append(f"{where} {cell}: no cell_footprint")
            continue
        if fp in kit:
            bad.append(f"{where} {cell}: footprint {fp} is the kit's ({', '.join(sorted(kit[fp])[:4])}...): "
                       f"match_footprint would swap it for a kit cell")
        groups.setdefault(fp, []).append(cell)
    for fp, members in groups.items():
        if len(members) < 2:
            continue
        sig = {c: sorted((p, a.get("direction"), a.get("function")) for p, a in d[c + ":pins"].items()) for c in members}
        fnless = [c for c in members if not any(a.get("function") for a in d[c + ":pins"].values())]
        if fnless:
            bad.append(f"{where} footprint {fp} shared by {', '.join(members)}: {', '.join(fnless)} "
                       f"has no output function (its width is its figure): a swap changes it")
        elif len({str(v) for v in sig.values()}) > 1:
            bad.append(f"{where} footprint {fp} shared by {', '.join(members)}: pins or functions differ")
    summary = (f"LIMITS {where}: {len(cells_of(d))} cells, {n_out} outputs, max_transition {max_tr:g} ns; "
               f"worst transition at max_capacitance: {worst[1] or '-'}")
    return bad, [summary]


def check(*libs) -> int:
    if not libs:
        raise LimitsError("no Liberty given")
    bad = []
    for lib in map(Path, libs):
        b, summary = check_lib(lib)
        bad += b
        for line in b:
            print(f"LIMITS FAIL {line}")
        print("\n".join(summary) + (" FAIL" if b else " PASS"))
    print(f"LIMITS {len(libs)} files, {len(bad)} failures: {'FAIL' if bad else 'PASS'}")
    print("CHECK-COMPLETE char/limits")
    return 1 if bad else 0


# ---------------------------------------------------------------- independent simulation
def liberty_function(expr: str):
    """A Liberty function ('(!((A1 & A2) | B1))') as a Python predicate of {pin: bool}."""
    py = expr.replace("!", " not ").replace("&", " and ").replace("|", " or ")
    code = compile(py, "<liberty function>", "eval")
    return lambda v: bool(eval(code, {"__builtins__": {}}, dict(v)))


def sim_deck(d: dict, pex_dir: Path, corner: str, cells: list[str]):
    """The deck, the measurement list [(name, cell, pin, related, edge, load, table or None)]."""
    vdd, temp = d[":library"]["nom_voltage"], d[":library"]["nom_temperature"]
    max_tr = d[":library"]["default_max_transition"]
    ramp = max_tr / 0.6                       # 20-80 % of a linear ramp = 0.6 of it
    # ns: the first input edge, and the time left after each input ramp. The transitions measured
    # here end within ~3 ns of their ramp (at most max_transition, 1.5 ns, after a delay of the same
    # order); measured on relaxed ss against 20 ns: 8 ns moved every one by at most 0.08 %, at 44 %
    # less time. A window too short leaves a crossing unmeasured: an error, never a pass.
    t1, settle = 1.0, 8.0
    t2 = t1 + ramp + settle
    t_end = t2 + ramp + settle
    lines = [f"* wicktap limits: transitions at (max_transition, max_capacitance), {corner}",
             *model_section(corner[:2]), f".temp {temp:g}", f"Vdd vdd 0 {vdd:g}",
             f"Vhold hold 0 pwl(0 1 {t1}n 1 {t1 + 0.001}n 0)", ".model limsw sw vt=0.5 vh=0.1 ron=1 roff=1e12"]
    meas, used = [], []
    for cell in cells:
        net = pex_dir / cell / f"{cell}_rc.spice"
        if not net.is_file():
            raise LimitsError(f"{net}: no extracted netlist (run flows/char/run_all.py first)")
        if "diode" in net.read_text():
            raise LimitsError(f"{net}: diodes in a logic or tie netlist (their units would need rescaling)")
        order = char.ports(net)
        pins = d[cell + ":pins"]
        for pin, a in sorted(pins.items()):
            if a.get("direction") != "output":
                continue
            load = a.get("max_capacitance")
            if load is None:
                raise LimitsError(f"{cell} {pin}: no max_capacitance to simulate at")
            fn = a.get("function", "")
            inputs = sorted(p for p, b in pins.items() if b.get("direction") == "input")
            if fn in ("0", "1"):                  # constant output: held at the other rail, let go
                k = len(meas)
                conn = {"VGND": "0", "VNB": "0", "VPWR": "vdd", "VPB": "vdd"}
                conn.update({p: f"n{k}_{p}" for p in order if p not in conn})
                conn[pin] = f"y{k}"
                lines += [f"X{k} {' '.join(conn[p] for p in order)} {cell}", f"C{k} y{k} 0 {load:.8g}p",
                          f"S{k} y{k} {'0' if fn == '1' else 'vdd'} hold 0 limsw"]
                meas.append((f"m{k}", cell, pin, "-", "rise" if fn == "1" else "fall", load, None))
                used.append(cell)
                continue
            y = liberty_function(fn)
            tabs = transition_tables(d, cell, pin)
            for rel in inputs:
                side = sensitize(inputs, rel, y)
                if side is None:
                    raise LimitsError(f"{cell}: {pin} does not depend on {rel}")
                k = len(meas)
                conn = {"VGND": "0", "VNB": "0", "VPWR": "vdd", "VPB": "vdd", pin: f"y{k}", rel: f"a{k}"}
                conn.update({p: ("vdd" if v else "0") for p, v in side.items()})
                lines += [f"Va{k} a{k} 0 pwl(0 0 {t1}n 0 {t1 + ramp:.6g}n {vdd:g} {t2:.6g}n {vdd:g} {t2 + ramp:.6g}n 0)",
                          f"X{k} {' '.join(conn[p] for p in order)} {cell}", f"C{k} y{k} 0 {load:.8g}p"]
                # negative unate (every function here): input up -> output falls, input down -> rises
                for edge in ("fall", "rise"):
                    i1, i2, v = tabs[(rel, f"{edge}_transition")]
                    meas.append((f"{edge[0]}{k}", cell, pin, rel, edge, load, float(char.interp2(i1, i2, v, max_tr, load))))
                used.append(cell)
    head = [".option klu"] + [f".include {pex_dir / c / f'{c}_rc.spice'}" for c in sorted(set(used))]
    ctl = [".control", "set noaskquit", f"tran {0.001:g}n {t_end:.6g}n 0 {TMAX_NS:g}n"]
    lo, hi = 0.2 * vdd, 0.8 * vdd
    for name, cell, pin, rel, edge, load, _ in meas:
        node = f"y{name[1:]}"
        if edge == "rise":
            ctl.append(f"meas tran {name} trig v({node}) val={lo:.6g} rise=1 targ v({node}) val={hi:.6g} rise=1")
        else:
            ctl.append(f"meas tran {name} trig v({node}) val={hi:.6g} fall=1 targ v({node}) val={lo:.6g} fall=1")
        ctl.append(f'echo "LIMSIM {name} $&{name}"')
    ctl += [f'echo "{END}"', ".endc", ".end"]
    return lines + head + ctl, meas


def sim(lib, pex_dir, workdir, out_tsv, *opts) -> int:
    bad = sim_one(lib, pex_dir, workdir, out_tsv, *opts)
    print("CHECK-COMPLETE char/limits-sim")
    return 1 if bad else 0


def sim_all(build, *libs) -> int:
    if not libs:
        raise LimitsError("no Liberty given")
    def one(lib: Path) -> list[str]:
        profile, corner = lib_id(lib)
        out = Path(build) / "char" / profile / "limits"
        return sim_one(lib, Path(build) / "char" / profile / "pex", out / corner, out / f"{corner}.tsv")
    # one ngspice run per Liberty (each in its own folder), CHAR_JOBS of them at a time as run_all.py
    bad = [b for found in pool_map(one, list(map(Path, libs)), int(os.environ.get("CHAR_JOBS", "2"))) for b in found]
    print(f"LIMITS-SIM {len(libs)} files, {len(bad)} failures: {'FAIL' if bad else 'PASS'}")
    print("CHECK-COMPLETE char/limits-sim")
    return 1 if bad else 0


def sim_one(lib, pex_dir, workdir, out_tsv, *opts) -> list[str]:
    """Simulate one Liberty's limits; prints its FAIL lines and verdict, returns the failures."""
    lib, pex_dir, wd = Path(lib), Path(pex_dir).resolve(), Path(workdir).resolve()
    pattern = opts[opts.index("--cells") + 1] if "--cells" in opts else ".*"
    profile, corner = lib_id(lib)
    d = read(lib)
    max_tr = d[":library"]["default_max_transition"]
    cells = [c for c in cells_of(d) if re.fullmatch(pattern, c)
             and any(a.get("direction") == "output" for a in d[c + ":pins"].values())]
    if not cells:
        raise LimitsError(f"{lib}: no output cell matches '{pattern}'")
    deck, meas = sim_deck(d, pex_dir, corner, cells)
    wd.mkdir(parents=True, exist_ok=True)
    (wd / "limits.sp").write_text("\n".join(deck) + "\n")
    res = run_ngspice(wd / "limits.sp", wd / "ngspice.log")
    if END not in res.log:
        raise LimitsError(f"ngspice did not finish, see {res.log_path}")
    got = {m.group(1): float(m.group(2)) * 1e9 for m in
           re.finditer(r"^LIMSIM (\S+) ([-+]?[0-9.]+(?:[eE][-+]?\d+)?)\s*$", res.log, re.M)}
    bad, rows = [], ["profile\tcorner\tcell\tpin\trelated\tedge\tload_pF\tslew_ns\tsim_ns\ttable_ns\tmax_transition_ns"]
    last_tie = char.TIE_LOADS[-1]
    where = f"{profile} {corner}"
    worst_ratio = (0.0, "")
    for name, cell, pin, rel, edge, load, table in meas:
        t = got.get(name)
        if t is None:
            raise LimitsError(f"{cell} {rel}->{pin} {edge}: no 20-80 % crossing measured (see {res.log_path})")
        rows.append(f"{profile}\t{corner}\t{cell}\t{pin}\t{rel}\t{edge}\t{load:g}\t{max_tr if table is not None else 0:g}\t"
                    f"{t:.5f}\t{'' if table is None else f'{table:.5f}'}\t{max_tr:g}")
        if t / max_tr > worst_ratio[0]:
            arc = f"{rel}->{pin} {edge}" if table is not None else f"{pin} return ({edge})"
            worst_ratio = (t / max_tr, f"{cell} {arc} {t:.4f} ns")
        if table is not None:
            err = abs(table - t) / t
            if err > TABLE_ERR:
                bad.append(f"{where} {cell} {pin}: {rel}->{pin} {edge}_transition at (slew {max_tr:g} ns, max_capacitance "
                           f"{load:g} pF): Liberty {table:.4f} ns, simulated {t:.4f} ns, {100 * err:.1f} % > {100 * TABLE_ERR:.0f} %")
        elif load < last_tie and abs(t - max_tr) / max_tr > TIE_ERR:
            bad.append(f"{where} {cell} {pin}: return (20-80 %) at max_capacitance {load:g} pF simulated {t:.4f} ns, "
                       f"{100 * (t / max_tr - 1):+.1f} % from max_transition {max_tr:g} ns (limit {100 * TIE_ERR:.0f} %)")
        elif load >= last_tie and t > max_tr * (1 + TIE_ERR):
            bad.append(f"{where} {cell} {pin}: return (20-80 %) at max_capacitance {load:g} pF (the last tie load) "
                       f"simulated {t:.4f} ns, past max_transition {max_tr:g} ns + {100 * TIE_ERR:.0f} %")
    Path(out_tsv).parent.mkdir(parents=True, exist_ok=True)
    Path(out_tsv).write_text("\n".join(rows) + "\n")
    for b in bad:
        print(f"LIMITS-SIM FAIL {b}")
    print(f"LIMITS-SIM {where}: {len(meas)} transitions simulated ({len(cells)} cells), worst {worst_ratio[1]} "
          f"= {worst_ratio[0]:.3f} x max_transition; {len(bad)} failures: {'FAIL' if bad else 'PASS'}")
    return bad


# ---------------------------------------------------------------- damaged copies
def edit_pin_attr(text: str, cell: str, pin: str, attr: str, value: str | None) -> str:
    """Our writer's layout: set (or with None remove) `attr` of cell/pin; an error if absent."""
    lines = text.splitlines(keepends=True)
    in_cell = in_pin = False
    for k, l in enumerate(lines):
        if re.match(rf'\s*cell \("{re.escape(cell)}"\)', l):
            in_cell = True
        elif in_cell and re.match(r'\s*cell \(', l):
            break
        elif in_cell and re.match(rf'\s*pin \("{re.escape(pin)}"\)', l):
            in_pin = True
        elif in_pin and l.rstrip() == "        }":
            break
        elif in_pin and re.match(rf"\s*{attr} : ", l):
            lines[k] = "" if value is None else re.sub(rf"{attr} : [^;]*;", f"{attr} : {value};", l)
            return "".join(lines)
    raise LimitsError(f"no {attr} on {cell} {pin}")


def load_for(tabs, max_tr: float, target: float) -> float:
    """The load at which the worst transition (every table, every slew up to max_tr) reaches
    `target` ns, by bisection on the grid; an error if the grid does not reach it."""
    i2 = next(iter(tabs.values()))[1]
    f = lambda c: worst_at(tabs, c, max_tr)[0] - target
    lo, hi = i2[0], i2[-1]
    if f(lo) > 0 or f(hi) < 0:
        raise LimitsError(f"the tables do not reach {target:g} ns within their loads")
    for _ in range(200):
        mid = (lo + hi) / 2
        lo, hi = (mid, hi) if f(mid) <= 0 else (lo, mid)
    return lo if target < max_tr else hi


DAMAGES = """\
  maxcap-transition RATIO CELL PIN   max_capacitance at the load where the worst transition is RATIO x max_transition
  maxcap-grid RATIO CELL PIN         max_capacitance = RATIO x the table's last load
  maxcap-scale RATIO CELL PIN        max_capacitance x RATIO (1: a plain copy)
  drop-maxcap CELL PIN               the max_capacitance line removed
  max-transition VALUE CELL PIN      the pin's max_transition set to VALUE
  footprint VALUE CELL_REGEX         cell_footprint of every matching cell set to VALUE
  table-vs-sim RATIO SIM.tsv CELL RELATED EDGE   one arc's EDGE_transition table scaled so that its value at
                                     (max_transition, max_capacitance) is RATIO x the simulated one in SIM.tsv
  swap-edges CELL RELATED            one arc's rise_transition and fall_transition tables exchanged
  tie-return RATIO CHAR.tsv CELL PIN max_capacitance at the load where the measured recovery table (CHAR.tsv,
                                     char.py's `tie` records) reaches RATIO x max_transition"""


def damage(kind, src, dst, *args) -> int:
    text = Path(src).read_text()
    d = read(Path(src))
    max_tr = d[":library"]["default_max_transition"]
    if kind in ("maxcap-transition", "maxcap-grid", "maxcap-scale"):
        ratio, cell, pin = float(args[0]), args[1], args[2]
        tabs = transition_tables(d, cell, pin)
        if kind == "maxcap-transition":
            c = load_for(tabs, max_tr, ratio * max_tr)
        elif kind == "maxcap-grid":
            c = ratio * next(iter(tabs.values()))[1][-1]
        else:
            c = ratio * d[cell + ":pins"][pin]["max_capacitance"]
        text = edit_pin_attr(text, cell, pin, "max_capacitance", f"{c:.8g}")
        what = f"{cell} {pin} max_capacitance {c:.8g} pF" + (
            f" (worst transition there {worst_at(tabs, c, max_tr)[0]:.5f} ns)" if tabs else "")
    elif kind == "drop-maxcap":
        cell, pin = args
        text = edit_pin_attr(text, cell, pin, "max_capacitance", None)
        what = f"{cell} {pin} max_capacitance removed"
    elif kind == "max-transition":
        value, cell, pin = args
        text = edit_pin_attr(text, cell, pin, "max_transition", value)
        what = f"{cell} {pin} max_transition {value}"
    elif kind == "footprint":
        value, pattern = args
        n = 0
        def fp(m):
            nonlocal n
            if not re.fullmatch(pattern, m.group(1)):
                return m.group(0)
            n += 1
            return re.sub(r'cell_footprint : "[^"]*"', f'cell_footprint : "{value}"', m.group(0))
        text = re.sub(r'cell \("([^"]+)"\) \{\n(?:(?!    cell \().*\n)*?        cell_footprint : "[^"]*";', fp, text)
        if not n:
            raise LimitsError(f"no cell matches {pattern}")
        what = f"footprint {value} on {n} cells matching {pattern}"
    elif kind in ("table-vs-sim", "swap-edges"):
        if kind == "table-vs-sim":
            ratio, simtsv, cell, rel, edge = float(args[0]), Path(args[1]), args[2], args[3], args[4]
            rows = [l.split("\t") for l in simtsv.read_text().splitlines()[1:]]
            row = next((r for r in rows if r[2] == cell and r[4] == rel and r[5] == edge), None)
            if row is None:
                raise LimitsError(f"{simtsv}: no {cell} {rel} {edge} row")
            factor = ratio * float(row[8]) / float(row[9])
            tables = {f"{edge}_transition": lambda vals: [[v * factor for v in r] for r in vals]}
            what = f"{cell} {rel}->Y {edge}_transition x {factor:.5f} (Liberty {ratio:g} x simulated {row[8]} ns)"
        else:
            cell, rel = args
            key = lambda q: d[cell][("Y", rel, q)][2].tolist()
            rise, fall = key("rise_transition"), key("fall_transition")
            tables = {"rise_transition": lambda vals: fall, "fall_transition": lambda vals: rise}
            what = f"{cell} {rel}->Y rise_transition and fall_transition exchanged"
        text = edit_arc_tables(text, cell, rel, tables)
    elif kind == "tie-return":
        ratio, chartsv, cell, pin = float(args[0]), Path(args[1]), args[2], args[3]
        rec = sorted((int(f[3]), float(f[4]), float(f[5])) for f in (l.split("\t") for l in chartsv.read_text().splitlines())
                     if f[0] == "tie" and f[1] == cell and f[2] == pin)
        if len(rec) < 2:
            raise LimitsError(f"{chartsv}: no recovery table for {cell} {pin}")
        loads, times = [r[1] for r in rec], [r[2] for r in rec]
        c = float(np.interp(ratio * max_tr, times, loads))
        text = edit_pin_attr(text, cell, pin, "max_capacitance", f"{c:.8g}")
        what = f"{cell} {pin} max_capacitance {c:.8g} pF (recovery table there {ratio:g} x max_transition)"
    else:
        raise LimitsError(f"unknown damage {kind}:\n{DAMAGES}")
    Path(dst).parent.mkdir(parents=True, exist_ok=True)
    Path(dst).write_text(text)
    print(f"LIMITS-DAMAGE {what} -> {dst}")
    return 0


def edit_arc_tables(text: str, cell: str, rel: str, new: dict) -> str:
    """Replace the values of the named tables of cell's timing group related to `rel` (our layout):
    new[table](old values) -> new values."""
    m = re.search(rf'    cell \("{re.escape(cell)}"\) \{{\n(.*?)\n    \}}\n', text, re.S)
    if not m:
        raise LimitsError(f"no cell {cell}")
    body = m.group(1)
    done = []
    def timing(g):
        block = g.group(0)
        if f'related_pin : "{rel}";' not in block:
            return block
        for q, f in new.items():
            tm = re.search(rf'({q} \("[^"]*"\) \{{.*?values\()(.*?)(\);)', block, re.S)
            if not tm:
                continue
            vals = [[float(x) for x in r.split(",")] for r in re.findall(r'"([^"]*)"', tm.group(2))]
            rows = ", \\\n                        ".join('"' + ", ".join(f"{v:.6g}" for v in r) + '"' for r in f(vals))
            block = block[:tm.start(2)] + rows + block[tm.end(2):]
            done.append(q)
        return block
    body = re.sub(r"            timing \(\) \{\n.*?\n            \}\n", timing, body, flags=re.S)
    if sorted(done) != sorted(new):
        raise LimitsError(f"{cell} {rel}: tables {sorted(new)} not all found (found {done})")
    return text[:m.start(1)] + body + text[m.end(1):]


if __name__ == "__main__":
    try:
        cmd, *rest = sys.argv[1:] or ["?"]
        commands = {"check": check, "sim": sim, "sim-all": sim_all, "damage": damage}
        if cmd not in commands:
            raise LimitsError(f"unknown command {cmd} ({', '.join(commands)})")
        try:
            inspect.signature(commands[cmd]).bind(*rest)
        except TypeError:
            raise LimitsError(f"{cmd}: wrong arguments {rest} (see the usage in {__file__})")
        sys.exit(commands[cmd](*rest))
    except LimitsError as e:
        print(f"LIMITS ERROR {e}")
        sys.exit(2)
