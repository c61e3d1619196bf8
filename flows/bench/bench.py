#!/usr/bin/env python3
"""An independent bench for every Liberty entry type (issue 14).

It shares no measurement code with the characterization (flows/char): its own Liberty reader
(libread.py), its own reading of the netlists, its own stimulus, its own ngspice `meas` and `op`
measurements, its own choice of side inputs (every sensitizing state, from the Liberty's
`function`). It shares only the one extraction recipe (flows/lib/flowlib.py pex_cells, proven
against the lumped extraction: reports/char.md "Figures fixed at their source") and flowlib's
run_ngspice (each run its own .spiceinit, one thread).

Usage ($PYTHON_EXE, repo root):
  bench.py sim LIB BUILD OUT_DIR [--cells REGEX] [--sweep REGEX:F,F,...]
      LIB = .../<profile>/wicktap__<corner>.lib; the cells as shipped: BUILD/<profile>/wicktap.gds,
      extracted once per profile into BUILD/bench/<profile>/pex. ONE ngspice launch, two circuits:
        * a transient (RC netlists) over every timing arc x every sensitizing side-input state x the
          points (mid grid point, off-grid point, largest corner), every DIODE pin, and every output
          at (max_transition, max_capacitance) (a constant output: held at the other rail by a
          switch, then let go); the outputs of the cells matching --sweep also at each F x
          max_capacitance;
        * every cell in every input state, outputs open (lumped netlists): one `op` -> the DC table
          (output levels: function, timing_sense) and the leakage per state.
      Writes OUT_DIR/results.tsv (measurements only, no verdict).
  bench.py check LIB RESULTS_DIR... [--compare OUT.tsv] [--cells REGEX]
      every entry of LIB against the measurements (tolerances.tsv); --cells: only those cells (a
      boundary copy's own). FAIL lines, then BENCH-COMPLETE; exit 0 (PASS) / 1 (FAIL). A missing or
      mismatched input, or a crash: BENCH ERROR, exit 2, no completion marker.
  bench.py sim-all BUILD LIB... [--sweep PROFILE/CORNER/REGEX:F,F,...]...
      `sim` of each LIB into BUILD/bench/<profile>/<corner> (ff: the FF_SAMPLE cells), BENCH_JOBS
      (default 2) at a time, one ngspice launch and one thread each.
  bench.py damage IN.lib OUT.lib KIND [ARGS...]   a damaged copy (damage.py DAMAGES)

Conventions, all read from the Liberty header: delay from the input's input_threshold_pct_* to
the output's output_threshold_pct_*; a transition between slew_lower/upper_threshold_pct_*; the
input is a linear ramp whose lower-upper time is the table's slew (the kit's `ramp` driver, which
the characterization assumes too); VDD = nom_voltage, temperature = nom_temperature, the model
corner = the first field of the operating conditions' name (tt_025C_1v80 -> tt).
"""
from __future__ import annotations

import hashlib
import itertools
import math
import os
import re
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE.parent / "lib"))
import libread  # noqa: E402
from flowlib import model_section, pex_cells, pool_map, run_ngspice  # noqa: E402

END = "WICKTAP-BENCH-NGSPICE-END"
SUPPLY_TYPES = {"primary_power": True, "nwell": True, "primary_ground": False, "pwell": False}
# ff is simulated for a sample (issue 14): every family, both ends of the drives, every kind of cell.
FF_SAMPLE = r"wicktap__(inv_1|nand2_2|nor2_4|aoi21_1|oai21_2|tiehi_1|tielo_2|spare_1|decap_3|diode_8)"
# An output's transition is simulated at max_transition into max_capacitance (x 1); the outputs of
# the cells named by `--sweep REGEX:F,F,...` also at F x max_capacitance, so that a damaged copy's
# max_capacitance (x 2, x 0.5, the boundary copies) is judged from simulations too: between two
# simulated loads the check reads the transition linearly (every arc, state and edge).
MAXCAP_FACTORS = (1.0,)
# A constant output's max_capacitance may be capped at the largest load the characterization
# measured a return at (flows/char char.py TIE_LOADS, README "Liberty limits"): there it is a cap,
# not the limit, and only the upper side of the max_capacitance gate applies.
CONSTANT_OUTPUT_CAP_PF = 0.5
# Leakage: one `op` at LEAK_GMIN. ngspice puts gmin across every junction (BSIM4: cbs/cbd +=
# gmin x v; the diode: + gmin x vd), so the power it adds is exactly gmin x sum(v_junction^2),
# computed here from the op's node voltages and removed. An op at 1e-16 or 1e-17 S did not
# converge at ff for the whole library in one circuit (ngspice then prints the point of a failed
# transient op); at 1e-15 S it did at every corner. The lumped netlist is used: the extraction's
# resistors carry fA (their drop is nothing), but ngspice's node tolerance (vntol 1 uV) across a
# 100-ohm resistor is a nA of current error in the RC netlists.
LEAK_GMIN = 1e-15        # S
LEAK_ABSTOL = 1e-15      # A (the transient runs at ngspice's defaults, gmin 1e-12 S, abstol 1e-12 A)
# The transient's time step: while an edge is under way at most its transition / STEPS_PER_TRANSITION,
# elsewhere at most TMAX_NS. Measured against 40 steps per transition and 20 ps on nor2_1, aoi21_4,
# tiehi_1, diode_1 and inv_1 (26 instances, relaxed tt): every figure within 0.83 %; ngspice's own
# step control alone (no forced steps, 0.2 ns) was 13 % off on a 17 ps transition. The two
# environment variables exist for that measurement only.
STEPS_PER_TRANSITION = float(os.environ.get("BENCH_STEPS", "3"))
MIN_STEP_NS = 0.001
TMAX_NS = float(os.environ.get("BENCH_TMAX", "0.2"))
# The internal energy's window: from the input ramp's start to ENERGY_WINDOW x the time the output
# took to its later slew threshold. A node left in subthreshold draws supply current for long after
# an edge (aoi21_4 A2, falling output, tt: 310 nA at 1 ns, 17 nA at 10 ns: ~0.5 fJ per decade of
# window), so the energy depends on the window by up to ~1 fJ in an x4 cell; 10 x ends the window
# in proportion to the edge (~1 ns for the fastest points, the edge's whole window for the slowest).
ENERGY_WINDOW = 10.0


class BenchError(Exception):
    """The bench could not run to its verdict (missing input, a simulation that did not finish)."""


def error(msg: str):
    raise BenchError(msg)


# ---------------------------------------------------------------- tolerances (stated once)
@dataclass(frozen=True)
class Tol:
    name: str
    kind: str
    rel: float
    abs: float
    unit: str
    entries: tuple


def tolerances() -> dict[str, Tol]:
    f = HERE / "tolerances.tsv"
    rows = [l.split("\t") for l in f.read_text().splitlines() if l and not l.startswith("#")]
    head, body = rows[0], rows[1:]
    col = {h: i for i, h in enumerate(head)}
    out = {}
    for r in body:
        out[r[col["name"]]] = Tol(r[col["name"]], r[col["kind"]], float(r[col["rel"]]), float(r[col["abs"]]),
                                  r[col["unit"]], tuple(r[col["entries"]].split()))
    return out


TOL = tolerances()


def tol_of(entry: str) -> Tol:
    for t in TOL.values():
        if entry in t.entries:
            return t
    error(f"no tolerance for entry {entry} in tolerances.tsv")


# ---------------------------------------------------------------- the Liberty, as the bench reads it
@dataclass
class Table:
    index_1: list[float]      # input slew (ns)
    index_2: list[float]      # output load (pF)
    values: list[list[float]]

    def at(self, slew: float, load: float) -> float:
        """Bilinear interpolation (as STA reads a table); an error outside the grid."""
        def bracket(idx, x):
            if not (idx[0] - 1e-12 <= x <= idx[-1] + 1e-12):
                error(f"point {x:g} outside the table's index {idx[0]:g}..{idx[-1]:g}")
            for k in range(len(idx) - 1):
                if x <= idx[k + 1] + 1e-12:
                    return k, (x - idx[k]) / (idx[k + 1] - idx[k])
            return len(idx) - 2, 1.0
        i, u = bracket(self.index_1, slew)
        j, w = bracket(self.index_2, load)
        v = self.values
        return ((1 - u) * (1 - w) * v[i][j] + u * (1 - w) * v[i + 1][j]
                + (1 - u) * w * v[i][j + 1] + u * w * v[i + 1][j + 1])


@dataclass
class Arc:
    out: str
    related: str
    sense: str | None = None
    tables: dict[str, Table] = field(default_factory=dict)     # cell_rise ... fall_power


@dataclass
class Pin:
    name: str
    direction: str
    attrs: dict[str, str]

    def num(self, a):
        v = self.attrs.get(a)
        return None if v is None else float(v)


@dataclass
class Cell:
    name: str
    pins: dict[str, Pin]
    supplies: dict[str, bool]                 # pg pin -> at VDD
    arcs: dict[tuple[str, str], Arc]          # (out, related)
    leakage: list[tuple[str, float]]          # (when, nW)
    cell_leakage: float | None

    def inputs(self):
        return sorted(p for p, x in self.pins.items() if x.direction == "input")

    def outputs(self):
        return sorted(p for p, x in self.pins.items() if x.direction == "output")


@dataclass
class Lib:
    path: Path
    name: str
    corner: str               # operating conditions name
    model: str                # tt / ss / ff
    vdd: float
    temp: float
    th: dict[str, float]      # thresholds, fraction of VDD
    default_max_transition: float
    cells: dict[str, Cell]


UNITS = {"time_unit": ("1ns", 1.0), "voltage_unit": ("1V", 1.0), "leakage_power_unit": ("1nW", 1.0)}


def read_lib(path: Path) -> Lib:
    path = Path(path)
    if not path.is_file():
        error(f"{path}: no such file")
    try:
        g = libread.parse(path.read_text())
    except libread.LibertyError as e:
        error(f"{path}: {e}")
    # units: the bench works in ns, pF, V, nW, pJ; a file in other units is refused, not converted
    for a, (want, _) in UNITS.items():
        if g.attrs.get(a, "").replace(" ", "") != want:
            error(f"{path}: {a} is {g.attrs.get(a)!r}, the bench reads {want}")
    cu = g.complex_attr("capacitive_load_unit")
    if not cu or float(cu[0]) != 1.0 or cu[1].lower() != "pf":
        error(f"{path}: capacitive_load_unit {cu}, the bench reads (1, pf)")
    if (g.num("slew_derate_from_library") or 1.0) != 1.0:
        error(f"{path}: slew_derate_from_library {g.num('slew_derate_from_library')}: not read by the bench")
    opname = g.attrs.get("default_operating_conditions")
    oc = g.one("operating_conditions", opname)
    if not opname or oc is None:
        error(f"{path}: no default operating conditions")
    vdd, temp = g.num("nom_voltage"), g.num("nom_temperature")
    if oc.num("voltage") != vdd or oc.num("temperature") != temp:
        error(f"{path}: operating conditions {opname} ({oc.num('voltage')} V, {oc.num('temperature')} C) differ "
              f"from nom_voltage/nom_temperature ({vdd} V, {temp} C)")
    m = re.fullmatch(r"([a-z]{2})_(n?)(\d+)C_(\d)v(\d+)", opname)
    if not m or float(m.group(3)) * (-1 if m.group(2) else 1) != temp or float(f"{m.group(4)}.{m.group(5)}") != vdd:
        error(f"{path}: operating conditions name {opname!r} does not state {temp} C and {vdd} V")
    th = {}
    for k in ("input_threshold_pct_rise", "input_threshold_pct_fall", "output_threshold_pct_rise",
              "output_threshold_pct_fall", "slew_lower_threshold_pct_rise", "slew_upper_threshold_pct_rise",
              "slew_lower_threshold_pct_fall", "slew_upper_threshold_pct_fall"):
        v = g.num(k)
        if v is None:
            error(f"{path}: no {k}")
        th[k] = v / 100.0
    templates = {}
    for tname in ("lu_table_template", "power_lut_template"):
        for t in g.sub(tname):
            templates[t.args[0]] = (t.attrs.get("variable_1"), t.attrs.get("variable_2"))
    cells = {}
    for c in g.sub("cell"):
        cells[c.args[0]] = read_cell(path, c, templates)
    dmt = g.num("default_max_transition")
    if dmt is None:
        error(f"{path}: no default_max_transition")
    return Lib(path, g.args[0], opname, m.group(1), vdd, temp, th, dmt, cells)


SLEW_VARS = ("input_net_transition", "input_transition_time")
LOAD_VARS = ("total_output_net_capacitance",)


def read_table(path, cell, t: libread.Group, templates) -> Table:
    where = f"{path}: {cell} {t.name}"
    v1, v2 = templates.get(t.args[0], (None, None)) if t.args else (None, None)
    i1, i2 = t.complex_attr("index_1"), t.complex_attr("index_2")
    vals = t.complex_attr("values")
    if not (i1 and i2 and vals):
        error(f"{where}: a table without index_1, index_2 or values")
    a, b = libread.numbers(i1[0]), libread.numbers(i2[0])
    rows = [libread.numbers(r) for r in vals]
    if v1 in SLEW_VARS and v2 in LOAD_VARS:
        tab = Table(a, b, rows)
    elif v1 in LOAD_VARS and v2 in SLEW_VARS:      # transposed template
        tab = Table(b, a, [list(r) for r in zip(*rows)])
    else:
        error(f"{where}: template {t.args} variables {v1}, {v2} not read by the bench")
    if len(tab.values) != len(tab.index_1) or any(len(r) != len(tab.index_2) for r in tab.values):
        error(f"{where}: values are not {len(tab.index_1)} x {len(tab.index_2)}")
    return tab


TIMING_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
POWER_TABLES = ("rise_power", "fall_power")


def read_cell(path, c: libread.Group, templates) -> Cell:
    name = c.args[0]
    pins, arcs = {}, {}
    supplies = {}
    for pg in c.sub("pg_pin"):
        t = pg.attrs.get("pg_type")
        if t not in SUPPLY_TYPES:
            error(f"{path}: {name} pg_pin {pg.args[0]}: pg_type {t!r} not read by the bench")
        supplies[pg.args[0]] = SUPPLY_TYPES[t]
    for p in c.sub("pin"):
        pn = p.args[0]
        d = p.attrs.get("direction")
        if d not in ("input", "output"):
            error(f"{path}: {name} pin {pn}: direction {d!r} not read by the bench")
        pins[pn] = Pin(pn, d, dict(p.attrs))
        for tg in p.sub("timing"):
            rel = tg.attrs.get("related_pin")
            if tg.attrs.get("when") or tg.attrs.get("sdf_cond"):
                error(f"{path}: {name} {pn}: a conditional timing arc, not read by the bench")
            arc = arcs.setdefault((pn, rel), Arc(pn, rel))
            if arc.sense is not None:
                error(f"{path}: {name} {rel}->{pn}: two timing groups")
            arc.sense = tg.attrs.get("timing_sense")
            for q in TIMING_TABLES:
                t = tg.one(q)
                if t is not None:
                    arc.tables[q] = read_table(path, name, t, templates)
        for ip in p.sub("internal_power"):
            rel = ip.attrs.get("related_pin")
            arc = arcs.setdefault((pn, rel), Arc(pn, rel))
            for q in POWER_TABLES:
                t = ip.one(q)
                if t is not None:
                    if q in arc.tables:
                        error(f"{path}: {name} {rel}->{pn}: two {q} tables")
                    arc.tables[q] = read_table(path, name, t, templates)
    leak = [(lp.attrs.get("when", ""), lp.num("value")) for lp in c.sub("leakage_power")]
    return Cell(name, pins, supplies, arcs, leak, c.num("cell_leakage_power"))


def lib_profile(lib: Path) -> str:
    """The profile is the Liberty's folder (lib/<profile>/, build/char/<profile>/, a damaged copy's)."""
    return Path(lib).resolve().parent.name


# ---------------------------------------------------------------- netlists (the bench's own reading)
def subckt_ports(text: str, cell: str) -> list[str]:
    for line in text.splitlines():
        f = line.split()
        if len(f) >= 2 and f[0].lower() == ".subckt" and f[1] == cell:
            return f[2:]
    error(f"no .subckt {cell}")


def cards(text: str) -> list[list[str]]:
    out = []
    for raw in text.splitlines():
        s = raw.strip()
        if s.startswith("+") and out:
            out[-1] += s[1:].split()
        elif s and not s.startswith("*"):
            out.append(s.split())
    return out


def diodes_in_um(text: str) -> str:
    """Magic writes a diode's area and perimeter in pm^2 and pm; the kit's models run with
    `.option scale=1u`, which reads them as um^2 and um (a 10^12 too large diode). Rewritten in
    um^2 / um here (the bench's own reading of the same fact)."""
    out = []
    for line in text.splitlines():
        f = line.split()
        if f and f[0][:1].upper() == "X" and any("diode" in x for x in f if "=" not in x):
            g = []
            for x in f:
                k, _, v = x.partition("=")
                if k.lower() == "area":
                    x = f"area={float(v) * 1e-12:.6g}"
                elif k.lower() == "perim":
                    x = f"perim={float(v) * 1e-6:.6g}"
                g.append(x)
            line = " ".join(g)
        out.append(line)
    return "\n".join(out) + "\n"


def junctions(text: str, cell: str) -> list[tuple[str, str]]:
    """Every pn junction of the cell's devices as (node, node): a MOS device (X d g s b model)
    has drain-bulk and source-bulk, a diode (X a b model) its own."""
    out, inside = [], False
    for f in cards(text):
        if f[0].lower() == ".subckt":
            inside = f[1] == cell
            continue
        if f[0].lower() == ".ends":
            inside = False
            continue
        if not inside or f[0][:1].upper() != "X":
            continue
        nodes = [x for x in f[1:] if "=" not in x]
        model = nodes[-1]
        if "fet" in model and len(nodes) == 5:
            d, _, s, b = nodes[:4]
            out += [(d, b), (s, b)]
        elif "diode" in model and len(nodes) == 3:
            out.append((nodes[0], nodes[1]))
        else:
            error(f"{cell}: device {f[0]} ({model}) is neither a 4-terminal fet nor a diode")
    return out


# ---------------------------------------------------------------- side inputs and points
def states(inputs: list[str]):
    for v in itertools.product([False, True], repeat=len(inputs)):
        yield dict(zip(inputs, v))


def state_text(s: dict[str, bool]) -> str:
    return ",".join(f"{p}={int(b)}" for p, b in sorted(s.items())) or "-"


def sensitizing(cell: Cell, out: str, rel: str) -> list[dict[str, bool]]:
    """Every state of the other inputs in which `out` follows `rel` (from the Liberty's function)."""
    f, _ = libread.boolean(cell.pins[out].attrs["function"])
    others = [p for p in cell.inputs() if p != rel]
    return [s for s in states(others) if f({**s, rel: False}) != f({**s, rel: True})]


def arc_points(cell: Cell, arc: Arc) -> dict[str, tuple[float, float]]:
    """The points compared (slew ns, load pF), from the arc's own tables, which must share one grid:
    mid = the middle index of both axes, corner = the last of both, off = between the first two
    indices of both (geometric mean: off the grid, and no grid value shared with mid or corner, so
    each point's damaged copy moves only its own comparison)."""
    grids = {(tuple(t.index_1), tuple(t.index_2)) for t in arc.tables.values()}
    if len(grids) != 1:
        error(f"{cell.name} {arc.related}->{arc.out}: its tables are on {len(grids)} grids")
    i1, i2 = (list(x) for x in grids.pop())
    if len(i1) < 4 or len(i2) < 4:
        error(f"{cell.name} {arc.related}->{arc.out}: a table smaller than 4 x 4")
    return {"mid": (i1[len(i1) // 2], i2[len(i2) // 2]),
            "off": (math.sqrt(i1[0] * i1[1]), math.sqrt(i2[0] * i2[1])),
            "corner": (i1[-1], i2[-1])}


def max_slew(lib: Lib, cell: Cell, pin: str) -> float:
    v = cell.pins[pin].num("max_transition")
    return v if v is not None else lib.default_max_transition


def is_constant(cell: Cell, out: str) -> bool:
    return cell.pins[out].attrs.get("function", "").strip() in ("0", "1")


# ---------------------------------------------------------------- the deck
@dataclass
class Inst:
    k: int
    kind: str           # dc | arc | maxcap | dcap | tie
    cell: str
    out: str = ""
    rel: str = ""
    state: dict = field(default_factory=dict)
    point: str = ""
    slew: float = 0.0
    load: float = 0.0
    high: bool = False  # tie: the level it holds
    srcs: list = field(default_factory=list)
    node: dict = field(default_factory=dict)   # port -> top node
    also: list = field(default_factory=list)   # (kind, point) this instance stands for too
    times: tuple = ()   # (t1, t2, t_end) ns of the transient circuit it is in


def ramp_pwl(t1, t2, slew, vdd, th):
    """0 -> VDD at t1, VDD -> 0 at t2 (ns): linear ramps whose lower-upper threshold time is `slew`."""
    r = slew / (th["slew_upper_threshold_pct_rise"] - th["slew_lower_threshold_pct_rise"])
    f = slew / (th["slew_upper_threshold_pct_fall"] - th["slew_lower_threshold_pct_fall"])
    return r, f, f"pwl(0 0 {t1:.6g}n 0 {t1 + r:.6g}n {vdd:g} {t2:.6g}n {vdd:g} {t2 + f:.6g}n 0)"


def cap_slew(lib: Lib) -> float:
    """The slew at which a pin without timing arcs (DIODE) is driven: the library's middle slew."""
    slews = sorted({x for c in lib.cells.values() for a in c.arcs.values() for t in a.tables.values() for x in t.index_1})
    if not slews:
        error(f"{lib.path}: no table to take a slew from")
    return slews[len(slews) // 2]


def plan(lib: Lib, cells: list[str], sweep: str) -> list[Inst]:
    """Every transient instance: (arc x sensitizing state x point), (arc x state x max_capacitance
    factor) at max_transition, constant outputs at each factor, DIODE pins."""
    out_insts = []
    for c in cells:
        cell = lib.cells[c]
        maxcap_factors = MAXCAP_FACTORS
        if sweep:
            rx, _, fs = sweep.partition(":")
            if re.fullmatch(rx, c):
                maxcap_factors = tuple(sorted(set(MAXCAP_FACTORS) | {float(f) for f in fs.split(",")}))
        for out in cell.outputs():
            cmax = cell.pins[out].num("max_capacitance")
            if is_constant(cell, out):
                if cmax is None:
                    continue            # the check names it; nothing to simulate at
                high = cell.pins[out].attrs["function"].strip() == "1"
                for f in maxcap_factors:
                    out_insts.append(Inst(0, "tie", c, out, "", {}, f"x{f:g}", 0.0, f * cmax, high))
                continue
            for rel in cell.inputs():
                arc = cell.arcs.get((out, rel))
                if arc is None or not arc.tables or "function" not in cell.pins[out].attrs:
                    continue            # the check names a missing arc or function
                pts = arc_points(cell, arc)
                for s in sensitizing(cell, out, rel):
                    here = {}
                    for pname, (sl, ld) in pts.items():
                        i = Inst(0, "arc", c, out, rel, s, pname, sl, ld)
                        out_insts.append(i)
                        here[(sl, ld)] = i
                    if cmax is None:
                        continue
                    for f in maxcap_factors:
                        sl, ld = max_slew(lib, cell, rel), f * cmax
                        same = here.get((sl, ld))
                        if same is not None:        # e.g. max_capacitance = the tables' last load
                            same.also.append(("maxcap", f"x{f:g}"))
                        else:
                            out_insts.append(Inst(0, "maxcap", c, out, rel, s, f"x{f:g}", sl, ld))
        if not cell.outputs():
            for p in cell.inputs():   # a pin with no arc (an antenna diode's DIODE): its capacitance
                out_insts.append(Inst(0, "dcap", c, "", p, {}, "mid", cap_slew(lib), 0.0))
    return out_insts


def window(lib: Lib, insts: list[Inst]) -> float:
    """The time (ns) each edge gets: every output must settle within it (the measurement refuses one
    that did not). Sized from the Liberty's own delay + transition at each instance's point (beyond
    the tables' last load: scaled with the load), 2.5 x, plus the ramp; a constant output: 4 x
    max_transition (its return at max_capacitance is max_transition)."""
    w = 0.0
    for i in insts:
        cell = lib.cells[i.cell]
        if i.kind == "tie":
            # its return at max_capacitance is about max_transition, and about in proportion to the load
            ratio = max(1.0, i.load / (cell.pins[i.out].num("max_capacitance") or i.load))
            w = max(w, 3 * ratio * (cell.pins[i.out].num("max_transition") or lib.default_max_transition))
        elif i.kind in ("arc", "maxcap"):
            arc = cell.arcs[(i.out, i.rel)]
            t = 0.0
            for d, tr in (("cell_rise", "rise_transition"), ("cell_fall", "fall_transition")):
                if d in arc.tables and tr in arc.tables:
                    last = arc.tables[d].index_2[-1]
                    k = max(1.0, i.load / last)
                    t = max(t, k * (arc.tables[d].at(i.slew, min(i.load, last)) + arc.tables[tr].at(i.slew, min(i.load, last))))
            w = max(w, i.slew / 0.6 + 2.5 * t)
        else:
            w = max(w, i.slew / 0.6 + 1.0)
    return w + 0.5


def subckt_text(nets, c, lumped: bool) -> str:
    lumped_p, rc_p = nets[c]
    if lumped:   # one copy of each netlist in a deck; the lumped one for the DC circuit
        return diodes_in_um(lumped_p.read_text())
    return diodes_in_um(rc_p.read_text())


def connect(L, k, cell: Cell, conn: dict[str, str], netlist: Path, src_node: str):
    ports = subckt_ports(netlist.read_text(), cell.name)
    pins = set(cell.pins) | set(cell.supplies)
    if set(ports) != pins:
        error(f"{cell.name}: netlist ports {sorted(ports)} differ from the Liberty's pins and pg_pins {sorted(pins)}")
    node = {}
    for p in ports:
        if p in cell.supplies:
            node[p] = src_node if cell.supplies[p] else "0"
        else:
            node[p] = conn.get(p, f"n{k}_{p}")
    L.append(f"X{k} {' '.join(node[p] for p in ports)} {cell.name}")
    return node


def build_dc(lib: Lib, cells: list[str], nets) -> tuple[list[str], list[Inst]]:
    """The DC circuit: every cell in every input state, outputs open, lumped netlists."""
    vdd = lib.vdd
    L = [f"* wicktap Liberty bench, DC: {lib.name}", *model_section(lib.model), f".temp {lib.temp:g}"]
    L += [subckt_text(nets, c, True) for c in cells]
    insts = []
    for c in cells:
        cell = lib.cells[c]
        for s in states(cell.inputs()):
            k = len(insts)
            L.append(f"Vs{k} s{k} 0 {vdd:g}")
            srcs = [f"Vs{k}"]
            conn = {}
            for p, b in s.items():
                if b:       # an input held high has a source of its own: its current is leakage too
                    L.append(f"Vp{k}_{p} p{k}_{p} 0 {vdd:g}")
                    srcs.append(f"Vp{k}_{p}")
                    conn[p] = f"p{k}_{p}"
                else:
                    conn[p] = "0"
            node = connect(L, k, cell, conn, nets[c][0], f"s{k}")
            insts.append(Inst(k, "dc", c, state=s, srcs=srcs, node=node))
    return L + [".end"], insts


# The transient instances go into two circuits by time scale: those whose own window (window() of
# the instance alone) is at most 1 / FAST_SHARE of the longest are simulated in a circuit of their
# own with its own, shorter window. In one circuit every instance was carried through every time
# step of the others: the fast edges' fine steps through the slowest instances, the slowest
# instances' long window through the fast ones. Measured on relaxed tt (nor2_1, aoi21_2, aoi21_4,
# tiehi_1, diode_1, inv_1; 41 instances) against one circuit at 40 steps per transition: split,
# every figure within 0.52 % (energies within 2.3 % of the 1 fJ floor), one circuit within 1.8 %;
# the whole relaxed tt run took 132 s against 144-200 s.
FAST_SHARE = 3.0


def circuits(lib: Lib, tran: list[Inst]) -> list[list[Inst]]:
    """The transient instances split by time scale: [fast, slow] (either left out when empty)."""
    if not tran:
        return []
    own = [window(lib, [i]) for i in tran]
    longest = max(own)
    fast = [i for i, w in zip(tran, own) if w * FAST_SHARE <= longest]
    slow = [i for i, w in zip(tran, own) if w * FAST_SHARE > longest]
    return [g for g in (fast, slow) if g]


def build_tran(lib: Lib, cells: list[str], nets, insts: list[Inst], k0: int = 0) -> tuple[list[str], tuple]:
    """One transient circuit (RC netlists) of `insts`, numbered from k0: (lines, (t1, t2, t_end) ns)."""
    vdd, th = lib.vdd, lib.th
    L = [f"* wicktap Liberty bench, transient: {lib.name}, {len(cells)} cells", *model_section(lib.model),
         f".temp {lib.temp:g}", ".option klu", f"Vh vh 0 {vdd:g}", ".model benchsw sw vt=0.5 vh=0.1 ron=10 roff=1e13"]
    L += [subckt_text(nets, c, False) for c in cells if any(i.cell == c for i in insts)]
    t1 = 0.2
    win = window(lib, insts)
    t2, t_end = t1 + win, t1 + 2 * win
    for k, i in enumerate(insts, k0):
        i.k = k
        i.times = (t1, t2, t_end)
        cell = lib.cells[i.cell]
        L.append(f"Vs{k} s{k} 0 {vdd:g}")
        conn = {}
        if i.kind in ("arc", "maxcap", "dcap"):
            _, _, pwl = ramp_pwl(t1, t2, i.slew, vdd, th)
            L.append(f"Vi{k} i{k} 0 {pwl}")
            conn[i.rel] = f"i{k}"
            for p, b in i.state.items():
                conn[p] = "vh" if b else "0"
            if i.out:
                conn[i.out] = f"o{k}"
                L.append(f"Cl{k} o{k} 0 {i.load:.8g}p")
        else:   # tie: the pin held at the other rail until t1, then let go
            conn[i.out] = f"o{k}"
            L.append(f"Cl{k} o{k} 0 {i.load:.8g}p")
            L.append(f"Sw{k} o{k} {'0' if i.high else 'vh'} hold 0 benchsw")
        i.srcs = [f"Vs{k}"]
        i.node = connect(L, k, cell, conn, nets[i.cell][1], f"s{k}")
    # time points: while an instance's edge is under way (its ramp and 3 x its delay + transition,
    # from the Liberty's table at its point) the step is at most its transition / STEPS_PER_TRANSITION
    # (within [MIN_STEP_NS, TMAX_NS]), forced by the breakpoints of a source of their own; after every
    # edge is done, ngspice's own step up to TMAX_NS
    spans = []
    for i in insts:
        if i.kind not in ("arc", "maxcap"):
            continue
        arc = lib.cells[i.cell].arcs[(i.out, i.rel)]
        last = arc.tables["cell_rise"].index_2[-1]
        k = max(1.0, i.load / last)
        ld = min(i.load, last)
        tr = min(k * arc.tables[q].at(i.slew, ld) for q in ("rise_transition", "fall_transition") if q in arc.tables)
        d = max(k * arc.tables[q].at(i.slew, ld) for q in TIMING_TABLES if q in arc.tables)
        spans.append((i.slew / 0.6 + 3 * d, min(TMAX_NS, max(MIN_STEP_NS, tr / STEPS_PER_TRANSITION))))
    if spans:
        pts = []
        for te in (t1, t2):
            t = 0.0
            while True:
                active = [st for sp, st in spans if t <= sp]
                if not active or t > win:
                    break
                pts.append(te + t)
                t += min(active)
        L.append("Vfast fast 0 pwl(0 0 " + " ".join(f"{t:.6g}n {n % 2}" for n, t in enumerate(pts)) + ")")
        L.append("Rfast fast 0 1k")
    if any(i.kind == "tie" for i in insts):
        L.append(f"Vhold hold 0 pwl(0 1 {t1:.6g}n 1 {t1 + 0.001:.6g}n 0)")
    return L, (t1, t2, t_end)


def control(lib: Lib, tran: list[Inst], dc: list[Inst] | None, times) -> list[str]:
    """The transient and its measurements, then (dc not None) the DC circuit (sourced: ngspice
    loads a second circuit's models again, less than carrying ~100 static DC instances through
    every time step) and its op."""
    t1, t2, t_end = times
    vdd, th = lib.vdd, lib.th
    levels = sorted({th[k] for k in th})
    saves = []
    for i in tran:
        if (i.kind == "arc" and i.point == "mid") or i.kind == "dcap":
            saves.append(f"vi{i.k}#branch")
        if i.kind in ("arc", "maxcap", "tie"):
            saves.append(f"v(o{i.k})")
        if i.kind == "arc":
            saves.append(f"vs{i.k}#branch")
    C = [".control", "set noaskquit", "set filetype=ascii"]
    if tran:
        C += ["save " + " ".join(saves), f"tran {MIN_STEP_NS / 5:g}n {t_end:.6g}n 0 {TMAX_NS:g}n",
              "rusage totiter traniter tranpoints accept rejected totaltime"]

    def m(name, spec):
        C.append(f"meas tran {name} {spec}")
        C.append(f'echo "M {name} $&{name}"')
    for i in tran:
        k = i.k
        edges = ((1, t1), (2, t2))
        if (i.kind == "arc" and i.point == "mid") or i.kind == "dcap":     # the pin's capacitance
            for e, te in edges:
                win_end = te + (t2 - t1) * 0.999
                m(f"qi{k}_{e}", f"integ i(vi{k}) from={te:.6g}n to={win_end:.6g}n")
        if i.kind in ("arc", "maxcap", "tie"):
            slew_levels = {th[q] for q in th if q.startswith("slew_")}
            out_levels = sorted(slew_levels | ({th[q] for q in th if q.startswith("output_")} if i.kind == "arc" else set()))
            for e, te in (edges[:1] if i.kind == "tie" else edges):
                win_end = te + (t2 - t1) * 0.999
                m(f"vb{k}_{e}", f"find v(o{k}) at={te:.6g}n")
                m(f"va{k}_{e}", f"find v(o{k}) at={win_end:.6g}n")
                for lv in out_levels:
                    m(f"to{k}_{e}_{levels.index(lv)}", f"when v(o{k})={lv * vdd:.6g} cross=1 td={te:.6g}n")
                if i.kind == "arc":
                    # the edge's energy window: from the input ramp's start to ENERGY_WINDOW x the time
                    # the output took to its later slew threshold (capped at the edge's whole window);
                    # also over the whole window, for the window's share in reports/char.md
                    late = [f"to{k}_{e}_{levels.index(lv)}" for lv in sorted(slew_levels)]
                    expr = late[0]
                    for x in late[1:]:
                        expr = f"(({expr})+{x}+abs(({expr})-{x}))/2"
                    m(f"ib{k}_{e}", f"find i(vs{k}) at={te - 0.001:.6g}n")
                    span = f"({te:.6g}e-9 + {ENERGY_WINDOW:g}*({expr} - {te:.6g}e-9))"
                    C.append(f"let we{k}_{e} = ({win_end:.6g}e-9 + {span} - abs({win_end:.6g}e-9 - {span}))/2")
                    C.append(f'echo "M we{k}_{e} $&we{k}_{e}"')
                    m(f"es{k}_{e}", f"integ i(vs{k}) from={te:.6g}n to=$&we{k}_{e}")
                    m(f"esl{k}_{e}", f"integ i(vs{k}) from={te:.6g}n to={win_end:.6g}n")
    C += ['echo "TRAN-DONE"']
    if dc is None:
        return C + [f'echo "{END}"', ".endc"]
    C += ["destroy all", "source dc.sp", f"option gmin={LEAK_GMIN:g} abstol={LEAK_ABSTOL:g}", "op", "write dc.raw"]
    for i in dc:
        C.append(f"let q{i.k} = " + " + ".join(f"i({s})" for s in i.srcs))
        C.append(f'echo "DC {i.k} $&q{i.k}"')
    C += [f'echo "{END}"', ".endc"]
    return C


# ---------------------------------------------------------------- results
RESULT_HEAD = ["kind", "cell", "pin", "related", "state", "point", "slew_ns", "load_pF", "quantity", "value"]


def read_ascii_raw(path: Path) -> dict[str, float]:
    """ngspice ASCII raw of one point (an op): lower-case vector name -> value."""
    lines = path.read_text().splitlines()
    try:
        nvar = int(next(l for l in lines if l.startswith("No. Variables:")).split(":")[1])
        v0 = lines.index("Variables:") + 1
        x0 = lines.index("Values:") + 1
    except (StopIteration, ValueError):
        error(f"{path}: not an ngspice ASCII raw file")
    names = [lines[v0 + n].split()[1].lower() for n in range(nvar)]
    vals = [float(lines[x0].split()[1])] + [float(lines[x0 + n].split()[0]) for n in range(1, nvar)]
    return dict(zip(names, vals))


def voltage(raw: dict, node: str) -> float:
    if node == "0":
        return 0.0
    for key in (f"v({node})".lower(), node.lower()):
        if key in raw:
            return raw[key]
    error(f"no voltage of node {node} in the op")


def opt(opts, name, default=None):
    if name in opts:
        k = opts.index(name)
        if k + 1 >= len(opts):
            error(f"{name} without a value")
        return opts[k + 1]
    return default


def extract(lib: Lib, build: Path, profile: str, cells: list[str]):
    """The cells as shipped: BUILD/<profile>/wicktap.gds through the one PEX recipe, every shipped
    cell in one Magic process, kept while the GDS is the same. Returns ({cell: (lumped, rc)},
    shipped cells that have devices)."""
    gds = build / profile / "wicktap.gds"
    cells_txt = build / profile / "cells.txt"
    if not gds.is_file() or not cells_txt.is_file():
        error(f"{gds} or {cells_txt} missing (make)")
    shipped = [c for c in cells_txt.read_text().split() if c]
    missing = [c for c in cells if c not in shipped]
    if missing:
        error(f"{', '.join(missing)}: in the Liberty, not in {cells_txt}")
    pex_dir = (build / "bench" / profile / "pex").resolve()
    stamp = pex_dir / "gds.sha1"
    digest = hashlib.sha1(gds.read_bytes()).hexdigest()
    if not stamp.is_file() or stamp.read_text().strip() != digest:
        stamp.unlink(missing_ok=True)
        outs, errs, res = pex_cells(gds, shipped, pex_dir, name="bench_pex")
        # a cell without devices (a tap, a filler) has no netlist: that is how the bench knows it
        deviceless = sorted({e.split(":")[0].removesuffix("_c.spice").removesuffix("_rc.spice")
                             for e in errs if e.endswith(": missing or no devices")})
        other = [e for e in errs if not e.endswith(": missing or no devices")]
        if other:
            error(f"extraction: {'; '.join(other[:3])} ({res.log_path})")
        (pex_dir / "deviceless.txt").write_text("".join(f"{c}\n" for c in deviceless))
        stamp.write_text(digest + "\n")
    deviceless = set((pex_dir / "deviceless.txt").read_text().split())
    nets = {c: (pex_dir / c / f"{c}_c.spice", pex_dir / c / f"{c}_rc.spice") for c in cells}
    for c, (a, b) in nets.items():
        if c in deviceless or not a.is_file() or not b.is_file():
            error(f"{c}: no extracted netlist with devices in {pex_dir}")
    return nets, [c for c in shipped if c not in deviceless]


NGSPICE_REFUSED = ("stepping failed", "Transient op started", "imestep too small", "singular matrix",
                   "Error", "error:")


def sim(lib_path, build, out_dir, *opts) -> int:
    t0 = time.monotonic()
    lib = read_lib(Path(lib_path))
    profile = lib_profile(lib_path)
    pattern = opt(opts, "--cells", ".*")
    sweep = opt(opts, "--sweep", "")
    build = Path(build)
    cells = sorted(c for c in lib.cells if re.fullmatch(pattern, c))
    if not cells:
        error(f"no cell of {lib_path} matches {pattern!r}")
    nets, with_devices = extract(lib, build, profile, cells)
    t_pex = time.monotonic() - t0
    dc_deck, dc = build_dc(lib, cells, nets)
    tran = plan(lib, cells, sweep)
    wd = Path(out_dir).resolve()
    wd.mkdir(parents=True, exist_ok=True)
    for f in ("results.tsv", "dc.raw", "bench_fast.sp", "ngspice_fast.log"):
        (wd / f).unlink(missing_ok=True)
    (wd / "dc.sp").write_text("\n".join(dc_deck) + "\n")
    # the fast circuit (when there is one) in bench_fast.sp, the slow one with the DC op in bench.sp
    parts = circuits(lib, tran) or [[]]
    decks, k0 = [], 0
    for n, part in enumerate(parts):
        last = n == len(parts) - 1
        tran_deck, times = build_tran(lib, cells, nets, part, k0)
        k0 += len(part)
        name = "bench" if last else "bench_fast"
        (wd / f"{name}.sp").write_text("\n".join(tran_deck + control(lib, part, dc if last else None, times) + [".end"]) + "\n")
        decks.append((name, "ngspice" if last else "ngspice_fast"))
    t1 = time.monotonic()
    logs = []
    for name, logname in decks:
        res = run_ngspice(wd / f"{name}.sp", wd / f"{logname}.log")
        if END not in res.log or "TRAN-DONE" not in res.log:
            error(f"ngspice did not finish ({res.log_path})")
        for bad in NGSPICE_REFUSED:
            if bad in res.log:
                # ngspice prints an operating point even when every method failed: such a log is refused
                error(f"ngspice: '{bad}' in {res.log_path}: the op or the transient did not converge")
        logs.append(res.log)
    t_sim = time.monotonic() - t1
    log = "\n".join(logs)
    num = r"([-+]?[0-9.]+(?:[eE][-+]?\d+)?)"
    dcv = {int(m.group(1)): float(m.group(2)) for m in re.finditer(rf"^DC (\d+) {num}\s*$", log, re.M)}
    meas = {m.group(1): float(m.group(2)) for m in re.finditer(rf"^M (\S+) {num}\s*$", log, re.M)}
    raw = read_ascii_raw(wd / "dc.raw")
    rows = []

    def row(kind, i: Inst, quantity, value, pin=None, related=None, state=None, point=None, slew=None, load=None):
        rows.append([kind, i.cell, (i.out or "-") if pin is None else pin, (i.rel or "-") if related is None else related,
                     state_text(i.state) if state is None else state, (i.point or "-") if point is None else point,
                     f"{i.slew if slew is None else slew:.8g}", f"{i.load if load is None else load:.8g}",
                     quantity, value if isinstance(value, str) else f"{value:.8g}"])
    vdd = lib.vdd
    # ---- DC: levels and leakage (the devices alone: gmin's power, exactly gmin x v^2 per junction, removed)
    junc = {c: junctions(nets[c][0].read_text(), c) for c in cells}
    for i in dc:
        if i.k not in dcv:
            error(f"no DC current for {i.cell} {state_text(i.state)} ({res.log_path})")
        power = -dcv[i.k] * vdd                          # W: every source of the instance sits at VDD

        def v(n):
            return voltage(raw, i.node[n] if n in i.node else f"x{i.k}.{n}")
        pg = LEAK_GMIN * sum((v(a) - v(b)) ** 2 for a, b in junc[i.cell])
        row("dc", i, "leakage", (power - pg) * 1e9, pin="-", related="-", point="-")
        row("dc", i, "gmin_power", pg * 1e9, pin="-", related="-", point="-")
        for out in lib.cells[i.cell].outputs():
            row("dc", i, f"level_{out}", voltage(raw, i.node[out]), pin=out, related="-", point="-")
    # ---- transients (each instance's times are those of its circuit)
    th = lib.th
    levels = sorted({th[k] for k in th})

    def g(name, i):
        if name not in meas:
            error(f"{i.cell} {i.kind} {i.rel}->{i.out} {state_text(i.state)} {i.point}: measurement {name} missing "
                  f"(no crossing within the window? {wd}/ngspice*.log)")
        return meas[name]

    def crossing(prefix, i, e, frac):
        return g(f"{prefix}{i.k}_{e}_{levels.index(frac)}", i) * 1e9      # s -> ns
    for i in tran:
        t1, t2, _ = i.times
        edges = ((1, t1, True), (2, t2, False))      # (edge, start ns, input rises)
        if (i.kind == "arc" and i.point == "mid") or i.kind == "dcap":
            for e, te, up in edges:
                q = g(f"qi{i.k}_{e}", i)                  # C drawn from the input's source over the edge
                row(i.kind, i, f"{'rise' if up else 'fall'}_capacitance", (-q if up else q) / vdd * 1e12,
                    pin=i.rel if i.kind == "dcap" else None)
        if i.kind == "dcap":
            continue
        if i.kind == "tie":
            vb, va = g(f"vb{i.k}_1", i), g(f"va{i.k}_1", i)
            want_b, want_a = (0.0, vdd) if i.high else (vdd, 0.0)
            if abs(vb - want_b) > 0.1 * vdd or abs(va - want_a) > 0.02 * vdd:
                error(f"{i.cell} {i.out} at {i.load:g} pF: {vb:.3g} V when held, {va:.3g} V at the window's end "
                      f"(not held at the other rail, or not back within {t2 - t1:.3g} ns)")
            oe = "rise" if i.high else "fall"
            tr = abs(crossing("to", i, 1, th[f"slew_upper_threshold_pct_{oe}"]) - crossing("to", i, 1, th[f"slew_lower_threshold_pct_{oe}"]))
            row("tie", i, f"return_{oe}_transition", tr, related="-", state="-")
            continue
        for e, te, up in edges:
            vb, va = g(f"vb{i.k}_{e}", i), g(f"va{i.k}_{e}", i)
            settled = min(abs(va), abs(va - vdd)) < 0.02 * vdd
            if abs(vb - va) < 0.9 * vdd or not settled:
                error(f"{i.cell} {i.rel}->{i.out} {state_text(i.state)} {i.point}: the output went {vb:.3g} -> {va:.3g} V "
                      f"on the input's {'rise' if up else 'fall'}: it did not switch, or not settle within {t2 - t1:.3g} ns")
            oe = "rise" if va > vb else "fall"
            tr = abs(crossing("to", i, e, th[f"slew_upper_threshold_pct_{oe}"]) - crossing("to", i, e, th[f"slew_lower_threshold_pct_{oe}"]))
            for kind, point in [(i.kind, i.point)] + i.also:
                row(kind, i, f"output_on_input_{'rise' if up else 'fall'}", oe, point=point)
                row(kind, i, f"{oe}_transition", tr, point=point)
            if i.kind == "maxcap":
                continue
            # the input is the ideal linear ramp of ramp_pwl: it crosses a fraction f of VDD at
            # te + f x its ramp on the way up, te + (1 - f) x its ramp on the way down
            r_up, r_down, _ = ramp_pwl(t1, t2, i.slew, vdd, th)
            f_in = th[f"input_threshold_pct_{'rise' if up else 'fall'}"]
            t_in = te + (f_in * r_up if up else (1 - f_in) * r_down)
            t_out = crossing("to", i, e, th[f"output_threshold_pct_{oe}"])
            row(i.kind, i, f"cell_{oe}", t_out - t_in)
            # internal energy per output edge: the energy from the supply (VPWR and VPB) over the
            # edge's window, less the static draw before the edge over it (leakage and the transient's
            # gmin, 1e-12 S per junction: ~80 pW in an x4 cell), less 1/2 C_load VDD^2 (the kit's
            # convention: a falling output's is negative; sky130_fd_sc_hd__inv_1 tt fall_power at
            # 0.1813 pF is -0.2944 pJ = -1/2 C VDD^2)
            ib = g(f"ib{i.k}_{e}", i)
            for tag, q in (("", f"{oe}_power"), ("l", f"{oe}_power_window_all")):
                end = g(f"we{tag}{i.k}_{e}", i) if tag != "l" else (te + (t2 - t1) * 0.999) * 1e-9
                es = -vdd * (g(f"es{tag}{i.k}_{e}", i) - ib * (end - te * 1e-9)) * 1e12    # V x C = J -> pJ
                row(i.kind, i, q, es - 0.5 * i.load * vdd * vdd)
    # summed over the circuits
    rus = {}
    for m in re.finditer(r"^(Total iterations|Accepted timepoints|Total analysis time \(seconds\)) = (\S+)", log, re.M):
        rus[m.group(1)] = f"{float(rus.get(m.group(1), 0)) + float(m.group(2)):g}"
    t1, t2 = 0.0, max((i.times[1] - i.times[0] for i in tran), default=0.0)   # the longest window
    meta = [("profile", profile), ("library", lib.name), ("corner", lib.corner), ("model", lib.model),
            ("vdd", f"{vdd:g}"), ("temp", f"{lib.temp:g}"), ("cells", " ".join(cells)), ("pattern", pattern),
            ("sweep", sweep or "-"),
            ("shipped_with_devices", " ".join(with_devices)), ("leak_gmin", f"{LEAK_GMIN:g}"),
            ("window_ns", f"{t2 - t1:.4g}"), ("dc_instances", str(len(dc))), ("tran_instances", str(len(tran))),
            ("timepoints", rus.get("Accepted timepoints", "?")), ("pex_s", f"{t_pex:.1f}"),
            ("ngspice_s", f"{t_sim:.1f}"), ("wall_s", f"{time.monotonic() - t0:.1f}")]
    text = ["\t".join(RESULT_HEAD)] + ["\t".join(["meta", "-", "-", "-", "-", "-", "0", "0", k, v]) for k, v in meta]
    text += ["\t".join(r) for r in rows]
    tmp = wd / "results.tsv.tmp"
    tmp.write_text("\n".join(text) + "\n")
    os.replace(tmp, wd / "results.tsv")     # written whole or not at all
    print(f"BENCH-SIM {profile} {lib.corner}: {len(cells)} cells, {len(dc)} DC states, {len(tran)} transient instances, "
          f"window {t2 - t1:.3g} ns, {rus.get('Accepted timepoints', '?')} time points, ngspice {t_sim:.1f} s, "
          f"wall {time.monotonic() - t0:.1f} s -> {wd / 'results.tsv'}")
    print(f"BENCH-SIM-DONE {profile} {lib.corner}")
    return 0


# ---------------------------------------------------------------- the comparison
class Results:
    """results.tsv of one or more `sim` runs (a later one's rows replace an earlier one's for the
    cells it simulated: a damaged max_capacitance simulated on its own over the clean run)."""

    def __init__(self, dirs):
        self.meta, self.rows, self.cells = {}, [], set()
        for d in dirs:
            f = Path(d) / "results.tsv"
            if not f.is_file():
                error(f"{f}: no results (run `bench.py sim` first)")
            lines = f.read_text().splitlines()
            head = lines[0].split("\t")
            if head != RESULT_HEAD:
                error(f"{f}: header {head}, not {RESULT_HEAD}")
            rows = [dict(zip(head, l.split("\t"))) for l in lines[1:]]
            meta = {r["quantity"]: r["value"] for r in rows if r["kind"] == "meta"}
            cells = set(meta.get("cells", "").split())
            if not self.meta:
                self.meta = meta
            else:
                for k in ("profile", "corner", "vdd", "temp"):
                    if meta.get(k) != self.meta.get(k):
                        error(f"{f}: {k} {meta.get(k)} differs from the first results' {self.meta.get(k)}")
            self.rows = [r for r in self.rows if r["cell"] not in cells] + [r for r in rows if r["kind"] != "meta"]
            self.cells |= cells
            self.full = self.meta.get("pattern") == ".*"

    def select(self, kind, cell, **kw):
        return [r for r in self.rows if r["kind"] == kind and r["cell"] == cell and all(r[k] == v for k, v in kw.items())]


@dataclass
class Cmp:
    entry: str
    cell: str
    where: str          # arc / pin / state
    point: str
    liberty: float
    bench: float
    use: float          # the share of the tolerance used (> 1: beyond it)
    text: str           # how it compares, one line


def rel_cmp(entry, lv, bv):
    """(share of the tolerance used, text) of a rel-kind entry."""
    t = tol_of(entry)
    allowed = max(t.rel * abs(bv), t.abs)
    dev = lv - bv
    pct = 100 * dev / abs(bv) if bv else float("inf")
    lim = f"{100 * t.rel:g} %" + (f" or {t.abs * 1000:g} fJ" if t.abs and t.unit == "pJ" else "")
    return abs(dev) / allowed, f"{pct:+.1f} % ({dev * (1000 if t.unit == 'pJ' else 1):+.4g} {'fJ' if t.unit == 'pJ' else t.unit}), limit {lim}"


def leak_cmp(lv, bv):
    t = TOL["leakage"]
    a, b = max(lv, t.abs), max(bv, t.abs)
    ratio = a / b
    use = math.log(max(ratio, 1 / ratio)) / math.log(t.rel)
    below = lv < t.abs and bv < t.abs
    return use, ("both below the floor" if below else f"ratio {ratio:.3g} (at least the floor {t.abs * 1e3:g} pW each), limit x{t.rel:g}")


def check_lib(lib: Lib, res: Results, only: str | None = None) -> tuple[list[Cmp], list[str], list[str]]:
    """(comparisons, FAIL reasons, notes). A comparison beyond its tolerance is a FAIL; so is an
    entry the cells need and the Liberty lacks. `only`: the cells compared (a boundary copy's own)."""
    cmps, bad, notes = [], [], []
    vdd = lib.vdd
    if res.meta.get("corner") != lib.corner or abs(float(res.meta.get("vdd", "nan")) - vdd) > 1e-9:
        error(f"results are for {res.meta.get('corner')} at {res.meta.get('vdd')} V, the Liberty is {lib.corner} at {vdd} V")
    sim_cells = set(res.meta["cells"].split())
    if res.full:
        if sim_cells != set(lib.cells):
            error(f"results cover {len(sim_cells)} cells, the Liberty has {len(lib.cells)}: made from another Liberty")
        for c in res.meta["shipped_with_devices"].split():
            if c not in lib.cells:
                bad.append(f"{c}: shipped with devices, no Liberty cell")
    cells = [c for c in sorted(lib.cells) if c in sim_cells and (only is None or re.fullmatch(only, c))]
    if not cells:
        error(f"no cell of the Liberty was simulated{f' matching {only!r}' if only else ''}")
    if only:
        bad = [b for b in bad if re.fullmatch(only, b.split(":")[0])]

    def add(c: Cmp):
        cmps.append(c)
        if c.use > 1.0 + 1e-12:
            bad.append(f"{c.cell} {c.where} {c.entry}{f' ({c.point})' if c.point else ''}: Liberty {c.liberty:.5g}, "
                       f"bench {c.bench:.5g}: {c.text}")
    for c in cells:
        cell = lib.cells[c]
        inputs = cell.inputs()
        # ---- the DC table: levels per state, function and sense from it
        dc = {}
        for r in res.select("dc", c):
            dc.setdefault(r["state"], {})[r["quantity"]] = float(r["value"])
        want_states = {state_text(s) for s in states(inputs)}
        if set(dc) != want_states:
            error(f"{c}: DC states {sorted(dc)} simulated, the Liberty's inputs give {sorted(want_states)}")

        def level(s: dict, out: str) -> bool | None:
            v = dc[state_text(s)][f"level_{out}"]
            return True if v >= 0.9 * vdd else False if v <= 0.1 * vdd else None
        for out in cell.outputs():
            fn = cell.pins[out].attrs.get("function")
            if fn is None:
                bad.append(f"{c} {out}: no function")
                continue
            f, names = libread.boolean(fn)
            if set(names) - set(inputs):
                bad.append(f"{c} {out}: function {fn!r} reads {sorted(set(names) - set(inputs))}, not inputs of the cell")
                continue
            wrong = [state_text(s) for s in states(inputs) if level(s, out) != f(s)]
            if wrong:
                s0 = wrong[0]
                bad.append(f"{c} {out} function: Liberty {fn!r}, the DC table differs in {len(wrong)} of "
                           f"{2 ** len(inputs)} states (first {s0}: {dc[s0][f'level_{out}']:.3g} V)")
            if is_constant(cell, out):
                continue
            for rel in inputs:
                others = [p for p in inputs if p != rel]
                dirs = set()
                for s in states(others):
                    a, b = level({**s, rel: False}, out), level({**s, rel: True}, out)
                    if None not in (a, b) and a != b:
                        dirs.add("negative_unate" if a else "positive_unate")
                sense = dirs.pop() if len(dirs) == 1 else "non_unate" if dirs else None
                arc = cell.arcs.get((out, rel))
                if sense is None:
                    if arc is not None:
                        bad.append(f"{c} {rel}->{out}: a timing arc, but the DC table does not depend on {rel}")
                    continue
                if arc is None or not all(q in arc.tables for q in TIMING_TABLES + POWER_TABLES):
                    have = sorted(arc.tables) if arc else []
                    bad.append(f"{c} {rel}->{out}: the output follows {rel}, the Liberty's tables are {have or 'missing'}")
                    continue
                if arc.sense != sense:
                    bad.append(f"{c} {rel}->{out} timing_sense: Liberty {arc.sense}, the DC table gives {sense}")
                # the states the DC table says the output follows rel in (not the Liberty's function:
                # a wrong function is its own FAIL above)
                follows = {state_text(s) for s in states(others)
                           if None not in (level({**s, rel: False}, out), level({**s, rel: True}, out))
                           and level({**s, rel: False}, out) != level({**s, rel: True}, out)}
                check_arc(lib, res, c, cell, out, rel, arc, sense, follows, add, bad)
        # ---- pin capacitance
        for p in inputs:
            pin = cell.pins[p]
            rows = res.select("arc", c, related=p, point="mid") + res.select("dcap", c, related=p)
            if not rows:
                bad.append(f"{c} {p}: no simulation drove this input (no arc, not a DIODE pin)")
                continue
            by_state = {}
            for r in rows:
                if r["quantity"] in ("rise_capacitance", "fall_capacitance"):
                    by_state.setdefault(r["state"], {})[r["quantity"]] = float(r["value"])
            # the largest over the sensitizing states (the load an STA must see)
            bench = {q: max(v[q] for v in by_state.values()) for q in ("rise_capacitance", "fall_capacitance")}
            bench["capacitance"] = max((v["rise_capacitance"] + v["fall_capacitance"]) / 2 for v in by_state.values())
            for q in ("capacitance", "rise_capacitance", "fall_capacitance"):
                lv = pin.num(q)
                if lv is None:
                    bad.append(f"{c} {p}: no {q}")
                    continue
                use, text = rel_cmp(q, lv, bench[q])
                add(Cmp(q, c, p, "", lv, bench[q], use, text + f", largest of {len(by_state)} state(s)"))
        # ---- leakage per state and the cell's
        leak = {st: v["leakage"] for st, v in dc.items()}
        covered = {st: 0 for st in leak}
        for when, lv in cell.leakage:
            if lv is None:
                bad.append(f"{c} leakage_power without a value")
                continue
            if when:
                f, names = libread.boolean(when)
                match = [state_text(s) for s in states(inputs) if f(s)]
            else:
                match = sorted(leak) if len(leak) == 1 else []
            if len(match) != 1:
                bad.append(f"{c} leakage_power when {when!r}: names {len(match)} input states, not one")
                continue
            covered[match[0]] += 1
            use, text = leak_cmp(lv, leak[match[0]])
            add(Cmp("leakage_power", c, match[0], "", lv, leak[match[0]], use, text))
        if inputs and not cell.leakage:
            bad.append(f"{c}: no leakage_power per input state")
        if cell.leakage:
            for st, n in covered.items():
                if n != 1:
                    bad.append(f"{c} leakage_power: state {st} named by {n} when conditions")
        if cell.cell_leakage is None:
            bad.append(f"{c}: no cell_leakage_power")
        else:
            mean = sum(leak.values()) / len(leak)
            use, text = leak_cmp(cell.cell_leakage, mean)
            add(Cmp("cell_leakage_power", c, "mean of all states", "", cell.cell_leakage, mean, use, text))
        # ---- max_capacitance against max_transition
        for out in cell.outputs():
            check_maxcap(lib, res, c, cell, out, add, bad)
    return cmps, bad, notes


def check_arc(lib, res, c, cell, out, rel, arc, sense, want, add, bad):
    """Per point and output edge: the Liberty's delay, transition and energy against the slowest
    sensitizing state's (the one with the largest delay at that point and edge; its transition and
    energy are compared as measured in that state: one arc stands for one state, as STA uses it)."""
    pts = arc_points(cell, arc)
    for pname, (sl, ld) in pts.items():
        rows = res.select("arc", c, pin=out, related=rel, point=pname)
        got = {}
        for r in rows:
            # the results carry 8 significant digits (%.8g): equal to that, or another Liberty's point
            if abs(float(r["slew_ns"]) - sl) > 1e-7 * sl or abs(float(r["load_pF"]) - ld) > 1e-7 * ld:
                error(f"{c} {rel}->{out} {pname}: simulated at ({r['slew_ns']} ns, {r['load_pF']} pF), the Liberty's "
                      f"point is ({sl:g}, {ld:g}): results from another Liberty")
            got.setdefault(r["state"], {})[r["quantity"]] = r["value"]
        if set(got) != want:
            # the transient simulated the states the Liberty's function gives
            bad.append(f"{c} {rel}->{out}: the Liberty's function sensitizes {sorted(got)}, the DC table "
                       f"{sorted(want)}")
            return
        for st, q in got.items():
            expect = {"negative_unate": ("fall", "rise"), "positive_unate": ("rise", "fall")}.get(sense)
            seen = (q["output_on_input_rise"], q["output_on_input_fall"])
            if expect and seen != expect:
                bad.append(f"{c} {rel}->{out} ({st}): the output went {seen[0]} / {seen[1]} on the input's rise / fall, "
                           f"not as {sense}")
        for edge in ("rise", "fall"):
            slowest = max(got, key=lambda st: float(got[st][f"cell_{edge}"]))
            where = f"{rel}->{out}"
            point = f"{pname}, slew {sl:.4g} ns, load {ld:.4g} pF, slowest of {len(got)} state(s): {slowest}"
            for q in (f"cell_{edge}", f"{edge}_transition", f"{edge}_power"):
                lv = arc.tables[q].at(sl, ld)
                bv = float(got[slowest][q])
                use, text = rel_cmp(q, lv, bv)
                add(Cmp(q, c, where, point, lv, bv, use, text))


def transition_rows(res, cell: Cell, out: str):
    """The simulated transitions of an output at max_transition (every arc, state, edge, load), or a
    constant output's returns."""
    if is_constant(cell, out):
        return res.select("tie", cell.name, pin=out)
    return [r for r in res.select("maxcap", cell.name, pin=out) if r["quantity"].endswith("_transition")]


def transition_at(rows, c: str, out: str, cmax: float):
    """The worst transition (ns) at load `cmax` over every arc, state and edge, each simulated there
    or read linearly between the two simulated loads around it; (ns, (related, state, quantity))."""
    curves = {}
    for r in rows:
        curves.setdefault((r["related"], r["state"], r["quantity"]), []).append((float(r["load_pF"]), float(r["value"])))
    at = []
    for key, pts in curves.items():
        pts.sort()
        exact = [v for ld, v in pts if abs(ld - cmax) <= 1e-7 * cmax]
        if exact:
            at.append((exact[0], key))
            continue
        around = [(a, b) for a, b in zip(pts, pts[1:]) if a[0] < cmax < b[0]]
        if not around:
            error(f"{c} {out}: no simulation at max_capacitance {cmax:g} pF, nor around it (loads "
                  f"{', '.join(f'{ld:g}' for ld, _ in pts)} pF): made from another Liberty")
        (c0, t0), (c1, t1) = around[0]
        at.append((t0 + (cmax - c0) * (t1 - t0) / (c1 - c0), key))
    if not at:
        error(f"{c} {out}: no transition simulated at max_transition")
    return max(at)


def check_maxcap(lib, res, c, cell, out, add, bad):
    """The transition at (max_transition, max_capacitance), worst over every arc, state and edge
    (a constant output: its return through the slew thresholds after it was held at the other
    rail), must not pass max_transition by more than the tolerance; where max_capacitance is below
    the largest load characterized (the tables' last; a constant output's CONSTANT_OUTPUT_CAP_PF) it
    claims to be the limit, and the transition there must reach max_transition within it."""
    pin = cell.pins[out]
    cmax = pin.num("max_capacitance")
    if cmax is None:
        bad.append(f"{c} {out}: no max_capacitance")
        return
    max_tr = pin.num("max_transition") or lib.default_max_transition
    rows = transition_rows(res, cell, out)
    if is_constant(cell, out):
        cap = CONSTANT_OUTPUT_CAP_PF
    else:
        lasts = {a.tables[q].index_2[-1] for a in cell.arcs.values() if a.out == out for q in a.tables}
        cap = max(lasts) if lasts else float("inf")
    t, (rel, st, q) = transition_at(rows, c, out, cmax)
    worst = {"related": rel, "state": st, "quantity": q}
    tol = TOL["max_capacitance"]
    what = (f"{worst['related']}->{out} {worst['quantity']} ({worst['state']})" if worst["related"] != "-"
            else f"{out} {worst['quantity']}")
    claims = cmax < cap * (1 - 1e-6)
    lo = (1 - tol.rel) * max_tr if claims else 0.0
    hi = (1 + tol.rel) * max_tr
    use = max((t - max_tr) / (tol.rel * max_tr), (max_tr - t) / (tol.rel * max_tr) if claims else 0.0)
    text = (f"worst transition {t:.4f} ns ({what}) at max_capacitance {cmax:g} pF, max_transition {max_tr:g} ns, "
            f"{100 * (t / max_tr - 1):+.1f} %, limit {'+/-' if claims else '+'}{100 * tol.rel:g} %"
            + ("" if claims else f" (max_capacitance at the cap {cap:g} pF: an upper limit only)"))
    cmps = Cmp("max_capacitance", c, out, "", cmax, t, use, text)
    add(cmps)


def check(lib_path, *rest) -> int:
    report = opt(rest, "--compare")
    only = opt(rest, "--cells")
    dirs = [a for a in rest if not a.startswith("--") and a not in (report, only)]
    if not dirs:
        error("no results folder given")
    if report:
        Path(report).unlink(missing_ok=True)     # written again only by a check that ran to its end
    lib = read_lib(Path(lib_path))
    res = Results(dirs)
    profile = res.meta["profile"]
    cmps, bad, notes = check_lib(lib, res, only)
    where = f"{profile} {lib.corner}"
    for b in bad:
        print(f"BENCH FAIL {where} {b}")
    if report:
        Path(report).parent.mkdir(parents=True, exist_ok=True)
        digest = hashlib.sha1(Path(lib_path).read_bytes()).hexdigest()
        rows = [f"# {lib_path} sha1 {digest}",
                "profile\tcorner\tentry\tcell\twhere\tpoint\tliberty\tbench\tuse\tcomparison"]
        rows += [f"{profile}\t{lib.corner}\t{x.entry}\t{x.cell}\t{x.where}\t{x.point}\t{x.liberty:.6g}\t{x.bench:.6g}\t"
                 f"{x.use:.4f}\t{x.text}" for x in cmps]
        Path(report).write_text("\n".join(rows) + "\n")
    worst = {}
    for x in cmps:
        if x.entry not in worst or x.use > worst[x.entry].use:
            worst[x.entry] = x
    for e, x in sorted(worst.items()):
        print(f"BENCH WORST {where} {e}: {x.cell} {x.where}{f' ({x.point})' if x.point else ''}: Liberty {x.liberty:.5g}, "
              f"bench {x.bench:.5g}: {x.text} [{100 * x.use:.0f} % of the tolerance]")
    n_cells = len({x.cell for x in cmps})
    scope = (f"the cells matching {only}" if only else "every cell" if res.full
             else f"the cells simulated ({res.meta.get('pattern')})")
    print(f"BENCH {where} {lib.path}: {len(cmps)} comparisons over {n_cells} cells ({scope}), {len(bad)} failures: "
          f"{'FAIL' if bad else 'PASS'}")
    print(f"BENCH-COMPLETE {where}")
    return 1 if bad else 0


# ---------------------------------------------------------------- every Liberty of a run
def lib_corner_name(lib: Path) -> str:
    m = re.fullmatch(r"wicktap__(\w+)\.lib", Path(lib).name)
    if not m:
        error(f"{lib}: not a wicktap__<corner>.lib")
    return m.group(1)


def sim_all(build, *args) -> int:
    """`sim` of every LIB into BUILD/bench/<profile>/<corner> (ff: FF_SAMPLE), BENCH_JOBS at a time
    (one ngspice launch each, one thread), after one extraction per profile.
    `--sweep PROFILE/CORNER/REGEX:F,F,...` (repeatable): that run's --sweep."""
    import subprocess
    sweeps, libs = {}, []
    it = iter(args)
    for a in it:
        if a == "--sweep":
            spec = next(it, "")
            parts = spec.split("/", 2)
            if len(parts) != 3:
                error(f"--sweep {spec!r}: PROFILE/CORNER/REGEX")
            sweeps[(parts[0], parts[1])] = parts[2]
        else:
            libs.append(a)
    if not libs:
        error("no Liberty given")
    build = Path(build)
    t0 = time.monotonic()
    # nothing from an earlier run may be read as this one's, also if this one stops early
    for l in libs:
        d = build / "bench" / lib_profile(l) / lib_corner_name(l)
        for f in ("results.tsv", "compare.tsv"):
            (d / f).unlink(missing_ok=True)
    for p in sorted({lib_profile(l) for l in libs}):
        first = next(l for l in libs if lib_profile(l) == p)
        lib = read_lib(Path(first))
        extract(lib, build, p, sorted(lib.cells))
    jobs = []
    for l in libs:
        corner = lib_corner_name(l)
        out = build / "bench" / lib_profile(l) / corner
        extra = ["--cells", FF_SAMPLE] if corner.startswith("ff") else []
        if (lib_profile(l), corner) in sweeps:
            extra += ["--sweep", sweeps.pop((lib_profile(l), corner))]
        jobs.append((l, out, extra))
    if sweeps:
        error(f"--sweep for runs not asked for: {sorted(sweeps)}")
    # the longest first (ss, then tt, then the ff sample)
    jobs.sort(key=lambda j: ("ss" not in str(j[0]), "tt" not in str(j[0])))

    def one(job):
        l, out, args = job
        out.mkdir(parents=True, exist_ok=True)
        log = out / "sim.log"
        with open(log, "w") as f:
            rc = subprocess.run([sys.executable, str(Path(__file__).resolve()), "sim", str(l), str(build), str(out), *args],
                                stdout=f, stderr=subprocess.STDOUT).returncode
        text = log.read_text()
        ok = rc == 0 and "BENCH-SIM-DONE" in text
        for line in text.splitlines():
            if line.startswith(("BENCH-SIM ", "BENCH ERROR")):
                print(line, flush=True)
        if not ok:
            print(f"BENCH ERROR sim of {l} did not finish (see {log})", flush=True)
        return ok
    # BENCH_JOBS at a time at most; under `make test` every one beyond the first takes a free core
    # from make's jobserver (flowlib.pool_map)
    oks = pool_map(one, jobs, int(os.environ.get("BENCH_JOBS", "2")))
    if not all(oks):
        return 2
    print(f"BENCH-SIM-ALL {len(jobs)} runs, wall {time.monotonic() - t0:.1f} s")
    print("BENCH-SIM-ALL-DONE")
    return 0


if __name__ == "__main__":
    import bench as _module     # the module as damage.py imports it (its BenchError is another class)
    import damage as _damage
    cmd, *rest = sys.argv[1:] or ["?"]
    try:
        commands = {"sim": sim, "check": check, "sim-all": sim_all, "damage": _damage.damage}
        if cmd not in commands:
            error(f"unknown command {cmd!r} ({', '.join(commands)})")
        sys.exit(commands[cmd](*rest))
    except (BenchError, _module.BenchError) as e:
        print(f"BENCH ERROR {e}")
        sys.exit(2)
    except Exception:       # a crash is an error, never a FAIL (exit 1) nor a pass
        import traceback
        traceback.print_exc()
        print("BENCH ERROR the bench crashed (above)")
        sys.exit(2)
