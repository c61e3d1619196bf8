#!/usr/bin/env python3
"""NLDM characterization of the library on Magic-extracted (C + extresist R) netlists.

Usage:
  $PYTHON_EXE flows/char/char.py sim GDS CELLS_TXT PROFILE CORNER WORKDIR OUT.tsv
      one Magic process extracts every characterized cell (cached per profile in WORKDIR/pex),
      then three ngspice runs (one circuit each, the models loaded once per circuit): the
      per-state leakage of every cell (op), the recovery of every constant output (ties,
      spare cluster) at the tie loads, and every table point of every arc of every logic
      cell (independent instances in one deck) with the off-grid check points.  Writes the measured tables (OUT.tsv) that
      `wicktap liberty` turns into Liberty, and OUT.stats (launches, points, wall time).
  $PYTHON_EXE flows/char/char.py check LIB TSV
      re-reads the Liberty file and compares the off-grid simulations (one arc per logic
      cell, slew and load between grid points) with the bilinear interpolation of the
      table: |sim - interp| / sim <= 10 % on cell_rise, cell_fall, rise/fall_transition.
      PASS (exit 0): every value within 10 %; FAIL (exit 1): every simulated value had its table
      and some is beyond 10 % (`CHAR-CHECK BEYOND-10% <cell> <arc> <table> ... <n> %`); ERROR
      (exit 2, `CHAR-CHECK ERROR: ...`, no CHECK-COMPLETE): LIB or TSV missing or unreadable, a
      simulated arc whose table LIB lacks, nothing to compare. A damaged copy is recorded through
      tests/expect-fail.sh with the BEYOND-10% line it must cause (flows/char/checks.sh halved).

Conventions (as the kit's Liberty): delay 50 % in -> 50 % out, slew 20-80 %, the input
is a linear ramp over slew/0.6 (the kit's `ramp` driver waveform); internal energy per
output edge = supply energy over the edge (leakage removed) - C_load * VDD^2 / 2 (pJ);
input capacitance = charge drawn from the input source over its edge / VDD (pF) at grid
point (slew[1], load[2]); leakage = VDD x (VPWR + VPB current) in nW per input state.
Constant outputs (a tie's HI/LO, the spare cluster's outputs): the op gives the level each holds;
then, per output and per load of TIE_LOADS, a capacitance on the pin is held at the opposite rail
by a switch until TIE_RELEASE and let go: the 20-80 % time of its return is the recovery table
that the Liberty writer turns into max_capacitance (measured, not from a DC output resistance: the
load a DC sweep of relaxed tiehi_1 / tielo_1 at ss gave for 1.5 ns came back in 1.59 / 1.63 ns;
the output couples into the weakly held gate of the tie's device, which a DC sweep cannot show).
Numbers are written with 4 significant digits by the Liberty writer.
"""
from __future__ import annotations

import itertools
import os
import re
import shutil
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "lib"))
sys.path.insert(0, str(Path(__file__).resolve().parent))
from flowlib import model_section, pool_map, run_ngspice  # noqa: E402
from flowlib import sensitize as flowlib_sensitize  # noqa: E402

from pex import pex, ports  # noqa: E402

CORNERS = {  # name: (model corner, temperature, VDD, settle-window scale)
    "tt_025C_1v80": ("tt", 25.0, 1.80, 1.0),
    "ss_100C_1v60": ("ss", 100.0, 1.60, 1.8),
    "ff_n40C_1v95": ("ff", -40.0, 1.95, 0.8),
}
# ns, 20-80 %. 0.02 is there because a transition interpolated between 0.01 and 0.04 read
# 10.0-10.7 % high against the independent bench (flows/bench) at its off-grid point: the
# output transition bends most at the smallest input slews.
SLEWS = [0.01, 0.02, 0.04, 0.15, 0.5, 1.5]
LOADS_X1 = [0.0005, 0.002, 0.006, 0.018, 0.05]      # pF, times the drive strength
TIE_LOADS = [0.005, 0.015, 0.05, 0.15, 0.5]           # pF, a constant output's recovery table
TIE_RELEASE = 1.0                                    # ns, the switch lets the pin go
TIE_WINDOW = 25.0                                    # ns after the release (x the corner's settle scale)
TIE_TSTEPS = 2000                                    # max time step = (release + window) / TIE_TSTEPS
CHECK_SLEW, CHECK_LOAD_X1 = 0.08, 0.01               # off-grid point (between slews [2],[3], loads [2],[3])
CAP_POINT = (2, 2)                                   # input capacitance at slew 0.04 ns, load index 2
T0 = 0.1                                             # ns, first edge starts
# Time steps of the arc transients: max step = (ramp + window) / the point's number of steps, at
# most MAX_STEP_NS. It sets their time points (the solver never takes fewer), i.e. most of the
# characterization's time. Measured on the relaxed tt tables against 1200 steps everywhere (every
# entry; delays and transitions with a 1 ps floor, energies 1 fJ):
#   * 300 steps: within 2.5 % (the small-load transitions of the smallest slews, ~9 ps); 150 moved
#     those by up to 6.1 %, 100 with `.option trtol=1` by 7.6 %: so 300 at load indices 0 and 1;
#   * at load indices 3 and 4 the output edges are slow against the window: 150 steps with
#     MAX_STEP_NS 0.04 kept them within 1.3 / 0.8 % (1.7 / 0.5 % at ss against its own reference);
#     index 2 at 150 moved by 1.8 % and the off-grid check's worst from 6.1 to 7.0 % (6.5 % with
#     these counts), so it keeps 300. These counts take 17.5 % fewer solver iterations than 300
#     everywhere with a 0.02 ns cap;
#   * the off-grid check point keeps 300 (the tables are judged against its re-simulation: 10 %
#     limit, 2 % aim).
# CHAR_TSTEPS (one count for every point) is there for the reference runs of that measurement.
TSTEPS_BY_LOAD = (300, 300, 300, 150, 150)   # by load index
TSTEPS_CHECK = 300                           # the off-grid check point
MAX_STEP_NS = 0.04
TSTEPS_ALL = os.environ.get("CHAR_TSTEPS")
# The arc points are simulated in ARC_PARTS decks of the one arcs circuit, each an ngspice run of
# its own (sim() runs them side by side on the cores it can get): a run's ~30 transients are most
# of the characterization's time, and a part is the unit that fills a core freed by another job.
# Every `tran` starts from the circuit as read (`destroy all` between points), so a point's
# waveforms do not depend on the part it is in: measured, 6 points dealt into 2 decks gave
# byte-identical raw data to one deck.
ARC_PARTS = 3
END = "WICKTAP-CHAR-NGSPICE-END"
# Leakage (build(), sim()): ngspice's default gmin (1e-12 S across every junction) adds ~1.8 pA
# per reverse-biased junction at 1.8 V, more than a small cell's devices leak at tt. The leak
# circuit's op runs at LEAK_GMINS[0] and again at LEAK_GMINS[1]; a junction's gmin current is
# gmin x its voltage, so the two results lie on a line in gmin and the leakage written is that
# line at gmin = 0 (the devices alone): I0 = I1 - (I2 - I1) g1 / (g2 - g1). Measured on the
# relaxed tt leak circuit (one fresh op per gmin): 1e-14 / 1e-15 / 1e-16 / 1e-17 S gave inv_1 !A
# 128.4 / 112.2 / 110.6 / 110.5 fA; the line through the first two meets 0 at 110.4 fA.
# Both ops must converge: at ff (-40 C) the leakages are fA and an op at 1e-16 S failed gmin and
# source stepping at every setting tried (ngspice still prints a point, a wrong one: uA for a
# decap), while 1e-15 and 1e-14 converged at every corner; sim() refuses a log where source
# stepping failed. The leak circuit uses ngspice's default sparse solver: with KLU the same op
# failed at tt too. abstol sits below the leakage that matters (1e-15 A and ngspice's 1e-12 gave
# the same currents to 5 digits). The arcs circuit is a circuit of its own (KLU, defaults).
# The raw currents at both gmin values go to the TSV too (`leakraw`): reports/char.md states the
# gmin share that the line removes.
LEAK_GMINS = (1e-15, 1e-14)  # S
LEAK_ABSTOL = 1e-15          # A

# Logic functions (mirrors crates/cells/src/gate.rs Func)
# The kit-figures operating point (hd Liberty index_1[2] slew, inv_1 grid load [3]): specify
# delays, datasheets and the Liberty-vs-kit tables are all read there.
OP_SLEW, OP_LOAD = 0.0531329, 0.0095206    # ns, pF
# our logic family -> the nearest sky130_fd_sc_hd family
KIT_FAMILY = {"inv": "inv", "nand2": "nand2", "nor2": "nor2", "aoi21": "a21oi", "oai21": "o21ai"}

FUNCS = {
    "inv": (["A"], lambda v: not v[0]),
    "nand2": (["A", "B"], lambda v: not (v[0] and v[1])),
    "nor2": (["A", "B"], lambda v: not (v[0] or v[1])),
    "aoi21": (["A1", "A2", "B1"], lambda v: not ((v[0] and v[1]) or v[2])),
    "oai21": (["A1", "A2", "B1"], lambda v: not ((v[0] or v[1]) and v[2])),
}


def parse_name(cell: str):
    base = cell.removeprefix("wicktap__")
    fam, n = base.rsplit("_", 1)
    return fam, int(n)


def sensitize(fam: str, pin: str) -> dict[str, bool] | None:
    """Side-input values that make Y follow `pin` (flowlib.sensitize on the family's function)."""
    inputs, f = FUNCS[fam]
    return flowlib_sensitize(inputs, pin, lambda v: f([v[p] for p in inputs]))


PHYSICAL = ("tap", "fill")   # no Liberty entry (as the kit's taps and fillers)
# The level every output of a static family holds (mirrors crates/cells: tie.rs Function::Constant,
# spare.rs Function::Spare, inputs tied low, every output 1); the op checks it.
CONSTANT = {"tiehi": True, "tielo": False, "spare": True}
SUPPLIES = ("VPWR", "VGND", "VPB", "VNB")


def cell_sets(cells: list[str]):
    """logic (tables), static (ties, decaps, spare clusters: leakage only), diodes (pin cap + leakage)."""
    logic = [c for c in cells if parse_name(c)[0] in FUNCS]
    diodes = [c for c in cells if parse_name(c)[0] == "diode"]
    static = [c for c in cells if c not in logic + diodes and parse_name(c)[0] not in PHYSICAL]
    return logic, static, diodes


def diode_units(net: str) -> str:
    """Magic (like the kit's own spice) writes diode area/perim in pm^2/pm; the models set
    .option scale=1u, so they would be read as um^2/um (10^12 too large: mA of reverse
    current). Rewrite them in um^2 / um."""
    def fix(m):
        line = m.group(0)
        line = re.sub(r"\barea=([0-9.eE+-]+)", lambda a: f"area={float(a.group(1)) * 1e-12:.6g}", line)
        return re.sub(r"\bperim=([0-9.eE+-]+)", lambda a: f"perim={float(a.group(1)) * 1e-6:.6g}", line)
    return re.sub(r"^X\S* .*sky130_fd_pr__diode_\S+.*$", fix, net, flags=re.M)


def ramp(slew: float):
    return slew / 0.6


def x_load(j: int) -> float:
    return CHECK_LOAD_X1 if j < 0 else LOADS_X1[j]


def slew_of(i: int) -> float:
    return CHECK_SLEW if i < 0 else SLEWS[i]


def window(corner: str, i: int, j: int) -> tuple[float, float, float]:
    """(ramp, settle window after the ramp, max time step) in ns for table point (i, j);
    the output must settle within it (measure() refuses otherwise)."""
    _, _, _, k = CORNERS[corner]
    r = ramp(slew_of(i))
    w = k * (0.6 + x_load(j) * 90) + 0.3 * r
    steps = int(TSTEPS_ALL) if TSTEPS_ALL else TSTEPS_CHECK if j < 0 else TSTEPS_BY_LOAD[j]
    return r, w, max(0.0005, min(MAX_STEP_NS, (r + w) / steps))


def pwl(t1: float, r: float, t2: float, vdd: float) -> str:
    return f"0 0 {t1:.6g}n 0 {t1 + r:.6g}n {vdd} {t2:.6g}n {vdd} {t2 + r:.6g}n 0"


def points():
    """Table points (i, j) and the off-grid check point (-1, -1)."""
    return [(i, j) for i in range(len(SLEWS)) for j in range(len(LOADS_X1))] + [(-1, -1)]


def constant_outputs(nets: dict[str, Path], static: list[str]) -> list[tuple[str, str, bool]]:
    """(cell, pin, level it holds) of every signal port of a static cell: they are all outputs
    holding a constant (ties' HI/LO, the spare cluster's gate outputs); decaps have none."""
    out = []
    for c in static:
        pins = [p for p in ports(nets[c]) if p not in SUPPLIES]
        if pins and parse_name(c)[0] not in CONSTANT:
            raise SystemExit(f"CHAR {c}: outputs {pins} but no known constant for family {parse_name(c)[0]}")
        out += [(c, p, CONSTANT[parse_name(c)[0]]) for p in pins]
    return out


def tie_time(corner: str) -> tuple[float, float]:
    """(end, max time step) in ns of the recovery transient."""
    end = TIE_RELEASE + TIE_WINDOW * CORNERS[corner][3]
    return end, end / TIE_TSTEPS


def build(nets: dict[str, Path], cells: list[str], corner: str):
    """Returns (leak deck, ties deck, arcs decks, instance list, point schedule, constant-output
    instances).  Three circuits, each a deck with its own .control, each run by an ngspice
    process of its own (the models loaded once per circuit):
      1. every cell in every input state (DC) -> op -> per-state leakage and the level of every
         constant output;
      2. one instance per (constant output, load of TIE_LOADS), its pin held at the opposite rail
         by a switch until TIE_RELEASE, then let go: one transient;
      3. one instance per timing arc (and per diode pin); the same circuit is re-simulated
         for every table point with `alter` of the input ramps and the loads (each point a
         short transient with its own time scale), each point's waveforms written to p<n>.raw."""
    model, temp, vdd, _ = CORNERS[corner]
    logic, static, diodes = cell_sets(cells)
    head = [*model_section(model), f".temp {temp}"]
    used = sorted(set(logic + static + diodes))
    subckts = [diode_units(nets[c].read_text()) for c in used]
    # The leak circuit (DC only) reads each cell's lumped netlist, written by the same PEX run
    # beside the RC one: resistors change no DC current, and every extresist node would carry
    # its own KCL residual (abstol) into the supply current. Measured by the independent bench
    # (flows/bench): on the RC netlist a small state moved by up to 0.16 pW (nand2_4 A=0,B=1 tt:
    # 0.95 against 0.79 pW on the lumped netlist).
    lumped = {c: nets[c].with_name(f"{c}_c.spice") for c in used}
    leak_subckts = [diode_units(lumped[c].read_text()) for c in used]

    def inst(lines, k, cell, conn, stim, load, net=None):
        pmap = {"VGND": "0", "VNB": "0", "VPWR": f"s{k}", "VPB": f"s{k}"}
        pmap.update(conn)
        lines.append(f"Vs{k} s{k} 0 {vdd}")
        if stim:
            lines.append(f"Vi{k} i{k} 0 pwl({stim})")
        if load is not None:
            lines.append(f"Cl{k} o{k} 0 {load}p")
        lines.append(f"X{k} {' '.join(pmap[p] for p in ports(net or nets[cell]))} {cell}")

    # 1. leakage circuit. Leakage = the power delivered into the cell in a static state: VDD x
    # the current from VPWR/VPB plus, for every input held at VDD, VDD x the current into that
    # pin (a diode's reverse current flows in through DIODE, not from VPWR; a gate's is ~0).
    # Each held-high input has a source of its own so that its current is measured.
    leak, lk = [], []

    def leak_inst(k, cell, levels: dict[str, bool], others: dict[str, str]):
        conn = dict(others)
        highs = []
        for p, b in levels.items():
            if b:
                leak.append(f"Vp{k}_{p} p{k}_{p} 0 {vdd}")
                conn[p] = f"p{k}_{p}"
                highs.append(f"Vp{k}_{p}")
            else:
                conn[p] = "0"
        inst(leak, k, cell, conn, None, None, lumped[cell])
        return highs

    for cell in logic:
        inputs, _ = FUNCS[parse_name(cell)[0]]
        for v in itertools.product([False, True], repeat=len(inputs)):
            k = len(lk)
            highs = leak_inst(k, cell, dict(zip(inputs, v)), {"Y": f"o{k}"})
            lk.append(dict(k=k, cell=cell, highs=highs, when="&".join(p if b else "!" + p for p, b in zip(inputs, v))))
    for cell in static:   # outputs left open
        k = len(lk)
        highs = leak_inst(k, cell, {}, {p: f"o{k}_{p}" for p in ports(nets[cell]) if p not in SUPPLIES})
        lk.append(dict(k=k, cell=cell, highs=highs, when=""))
    for cell in diodes:
        for b in (False, True):
            k = len(lk)
            highs = leak_inst(k, cell, {"DIODE": b}, {})
            lk.append(dict(k=k, cell=cell, highs=highs, when="DIODE" if b else "!DIODE"))

    # 2. ties circuit: the open-pin level comes from the leakage instance (op), the recovery
    #    from instances of their own (every other signal pin left open)
    ties, tf = [], []
    level_node = {(m["cell"], p): f"o{m['k']}_{p}" for m in lk if m["when"] == "" and m["cell"] in static
                  for p in ports(nets[m["cell"]]) if p not in SUPPLIES}
    for cell, pin, high in constant_outputs(nets, static):
        for j, load in enumerate(TIE_LOADS):
            n = len(tf)
            inst(ties, f"t{n}", cell, {p: (f"r{n}" if p == pin else f"rx{n}_{p}") for p in ports(nets[cell]) if p not in SUPPLIES}, None, None)
            ties.append(f"Cr{n} r{n} 0 {load}p")
            ties.append(f"Sr{n} r{n} {'0' if high else 'vh'} hold 0 wtswitch")
            tf.append(dict(n=n, cell=cell, pin=pin, high=high, j=j, load=load, level_node=level_node[(cell, pin)]))

    # 3. arcs circuit (initial stimulus = the first point; every point alters them)
    arcs, sw = [], []
    for cell in logic:
        fam, x = parse_name(cell)
        for pin in FUNCS[fam][0]:
            k = len(sw)
            side = sensitize(fam, pin)
            conn = {p: ("vh" if side[p] else "0") for p in side}
            conn[pin] = f"i{k}"; conn["Y"] = f"o{k}"
            inst(arcs, k, cell, conn, pwl(T0, 0.1, 1.0, vdd), LOADS_X1[0] * x)
            sw.append(dict(k=k, cell=cell, pin=pin, x=x, side=side, kind="arc"))
    for cell in diodes:
        k = len(sw)
        inst(arcs, k, cell, {"DIODE": f"i{k}"}, pwl(T0, 0.1, 1.0, vdd), None)
        sw.append(dict(k=k, cell=cell, pin="DIODE", x=0, side={}, kind="dcap"))

    ctl = [".control", "set noaskquit", "set filetype=binary"]
    levels = sorted({(t["cell"], t["pin"], t["level_node"]) for t in tf})
    for n, (tag, g) in enumerate(zip(("LEAK", "LEAKG"), LEAK_GMINS), 1):
        ctl += [f"option gmin={g:g}", "op"]
        ctl += [f"let lk{m['k']} = " + " + ".join(f"i({v})" for v in [f"Vs{m['k']}", *m["highs"]]) for m in lk]
        ctl += [f'echo "{tag} {m["k"]} $&op{n}.lk{m["k"]}"' for m in lk]
        if n == 1:   # a constant output's open-pin level, from the first op (its plot is current now)
            ctl += [f"let lv{q} = v({node})" for q, (_, _, node) in enumerate(levels)]
            ctl += [f'echo "LEVEL {cell} {pin} $&op1.lv{q}"' for q, (cell, pin, _) in enumerate(levels)]
    ctl += [f'echo "{END}"', ".endc"]
    # Why not one process that `source`s the next circuit: measured on the relaxed tt decks,
    # `source` of the arcs circuit after the leak and ties circuits took 37 s and the first
    # point's `alter`s 18 s more, where the same deck read as ngspice's input took 7 s and 1.5 s
    # (`remcirc` first still left 54 s against 28 s up to the first arc point): every run
    # spent about a quarter of its time there.
    ties_ctl = []
    if tf:
        t_end, t_max = tie_time(corner)
        ties_ctl = [".control", "set noaskquit", "set filetype=binary",
                    "save " + " ".join(f"v(r{t['n']})" for t in tf),
                    f"tran {t_max / 10:.4g}n {t_end:.6g}n 0 {t_max:.4g}n", "write ties.raw", f'echo "{END}"', ".endc"]
    saves = []
    for m in sw:
        k = m["k"]
        saves += ([f"v(o{k})", f"vs{k}#branch"] if m["kind"] == "arc" else []) + [f"vi{k}#branch"]
    sched, point_ctl = [], []
    for n, (i, j) in enumerate(points()):
        r, w, tmax = window(corner, i, j)
        t1 = T0; t2 = T0 + r + w; t_end = t2 + r + w
        c = []
        for m in sw:
            c.append(f"alter @vi{m['k']}[pwl] = [ {pwl(t1, r, t2, vdd).replace('n', 'e-9')} ]")
            if m["kind"] == "arc":
                c.append(f"alter @cl{m['k']}[capacitance] = {x_load(j) * m['x'] * 1e-12:.6g}")
        c += [f"tran {tmax / 10:.4g}n {t_end:.6g}n 0 {tmax:.4g}n", f"write p{n}.raw", "destroy all"]
        point_ctl.append(c)
        sched.append(dict(n=n, i=i, j=j, slew=slew_of(i), t1=t1, t2=t2, r=r, w=w, t_end=t_end))
    top = ["* wicktap characterization: leakage states (op)", *head,
           f".option gmin={LEAK_GMINS[0]:g} abstol={LEAK_ABSTOL:g}", *leak_subckts,
           f"Vh vh 0 {vdd}", *leak, *ctl, ".end"]
    # the points dealt round-robin into ARC_PARTS decks of the same circuit (see ARC_PARTS)
    arcs_decks = [["* wicktap characterization: one instance per arc", *head, ".option klu", *subckts, f"Vh vh 0 {vdd}",
                   *arcs, ".control", "set noaskquit", "set filetype=binary", "save " + " ".join(saves),
                   *[line for c in point_ctl[part::ARC_PARTS] for line in c],
                   "rusage totiter traniter tranpoints totaltime", f'echo "{END}"', ".endc", ".end"]
                  for part in range(min(ARC_PARTS, len(point_ctl)))]
    ties_deck = ["* wicktap characterization: constant outputs held at the opposite rail, then let go", *head, ".option klu",
                 *subckts, f"Vh vh 0 {vdd}", ".model wtswitch sw vt=0.5 vh=0.1 ron=1 roff=1e12",
                 f"Vhold hold 0 pwl(0 1 {TIE_RELEASE}n 1 {TIE_RELEASE + 0.001:.6g}n 0)", *ties, *ties_ctl, ".end"]
    return top, ties_deck if tf else None, arcs_decks, lk, sw, sched, tf


def read_raw(path: Path):
    """ngspice binary raw (real): returns dict name -> array."""
    data = path.read_bytes()
    hdr_end = data.index(b"Binary:\n") + len(b"Binary:\n")
    hdr = data[:hdr_end].decode()
    nvars = int(re.search(r"No\. Variables:\s*(\d+)", hdr).group(1))
    npts = int(re.search(r"No\. Points:\s*(\d+)", hdr).group(1))
    names = []
    vs = hdr.split("Variables:\n", 1)[1].split("Binary:")[0].strip().splitlines()
    for l in vs[:nvars]:
        names.append(l.split()[1].lower())
    arr = np.frombuffer(data[hdr_end:hdr_end + 8 * nvars * npts], dtype=np.float64).reshape(npts, nvars)
    return {n: arr[:, i] for i, n in enumerate(names)}


def cross(t, v, level, t_from, rising):
    """First crossing of level after t_from (linear interpolation)."""
    idx0 = int(np.argmax(t >= t_from))
    tt, vv = t[idx0:], v[idx0:]
    s = (vv >= level) if rising else (vv <= level)
    if not s.any():
        return None
    n = int(np.argmax(s))
    if n == 0:
        return float(tt[0])
    a, b = vv[n - 1], vv[n]
    return float(tt[n - 1] + (level - a) / (b - a) * (tt[n] - tt[n - 1]))


def integ(t, y, a, b):
    m = (t >= a) & (t <= b)
    return float(np.trapezoid(y[m], t[m]))


def recovery(raw, tf, corner: str) -> dict[int, float]:
    """The ties transient -> per instance the 20-80 % time (ns) of the pin's return to its level
    after the release; an error if it was not held at the opposite rail or did not come back."""
    vdd = CORNERS[corner][2]
    t = raw["time"] * 1e9
    out = {}
    for m in tf:
        v = raw[f"v(r{m['n']})"]
        held = float(np.interp(TIE_RELEASE * 0.99, t, v))
        what = f"{m['cell']} {m['pin']} load={m['load']}p ({corner})"
        if abs(held - (0.0 if m["high"] else vdd)) > 0.05 * vdd:
            raise SystemExit(f"CHAR-TIE {what}: pin at {held:.3g} V before the release, not at the opposite rail")
        a = cross(t, v, (0.2 if m["high"] else 0.8) * vdd, TIE_RELEASE, m["high"])
        b = cross(t, v, (0.8 if m["high"] else 0.2) * vdd, TIE_RELEASE, m["high"])
        if a is None or b is None:
            raise SystemExit(f"CHAR-TIE {what}: did not come back through 20-80 % within {tie_time(corner)[0]:.4g} ns")
        out[m["n"]] = b - a
    return out


def measure(raw, sw, p, corner: str, leak_a: dict[str, float]):
    """One point's waveforms -> per instance {quantity: value}. leak_a: cell -> mean leakage (A)."""
    vdd = CORNERS[corner][2]
    t = raw["time"] * 1e9   # ns
    out = {}
    for m in sw:
        k = m["k"]
        iin = raw[f"i(vi{k})"]
        o = {}
        t1, t2, r, w = p["t1"], p["t2"], p["r"], p["w"]
        qr = -integ(t, iin, t1, t2) * 1e-9; qf = integ(t, iin, t2, p["t_end"]) * 1e-9    # C
        o["cin_rise"], o["cin_fall"] = qr / vdd * 1e12, qf / vdd * 1e12                  # pF
        if m["kind"] == "arc":
            vo = raw[f"v(o{k})"]; isup = raw[f"i(vs{k})"]
            load = x_load(p["j"]) * m["x"]
            # input rises (t1) -> output falls; input falls (t2) -> output rises
            for edge, ts, orise in (("fall", t1, False), ("rise", t2, True)):
                t50 = cross(t, vo, vdd / 2, ts, orise)
                a = cross(t, vo, (0.2 if orise else 0.8) * vdd, ts, orise)
                b = cross(t, vo, (0.8 if orise else 0.2) * vdd, ts, orise)
                tend = ts + r + w
                settled = abs(np.interp(tend - 1e-4, t, vo) - (vdd if orise else 0.0)) < 0.01 * vdd
                if None in (t50, a, b) or not settled:
                    raise SystemExit(f"CHAR-MEASURE {m['cell']} {m['pin']} {edge} slew={p['slew']} load={load}: "
                                     f"output did not switch/settle within the window ({corner})")
                o[f"cell_{edge}"] = t50 - (ts + r / 2)
                o[f"{edge}_transition"] = b - a
                e = -vdd * integ(t, isup, ts, tend) * 1e3               # V*A*ns = nJ -> pJ
                e -= vdd * leak_a.get(m["cell"], 0.0) * (tend - ts) * 1e3
                o[f"{edge}_power"] = e - 0.5 * load * vdd * vdd          # pF*V^2 = pJ
        out[k] = o
    return out


def sim(gds, cells_txt, profile, corner, workdir, out_tsv) -> int:
    t_start = time.monotonic()
    cells = [c.strip() for c in Path(cells_txt).read_text().split() if c.strip()]
    logic, static, diodes = cell_sets(cells)
    chars = logic + diodes + static
    wd = Path(workdir).resolve()
    nets = {c: wd / "pex" / c / f"{c}_rc.spice" for c in chars}   # flowlib.pex_cells layout
    if any(not p.exists() or p.stat().st_mtime < Path(gds).stat().st_mtime for p in nets.values()):
        nets = pex(Path(gds), chars, wd / "pex")   # run_all.py extracts first, once per profile
    t_pex = time.monotonic() - t_start
    cw = wd / corner
    if cw.exists():
        shutil.rmtree(cw)
    cw.mkdir(parents=True)
    top, ties, arcs, lk, sw, sched, tf = build(nets, chars, corner)
    t0 = time.monotonic()
    # every circuit in a folder of its own (its .spiceinit, its raw files), the arcs parts first
    # (the longest); up to all at a time, each beyond this job's own core on a core taken from
    # make's jobserver (flowlib.pool_map): the same waveforms as one after the other
    runs = [(f"arcs{k}", d) for k, d in enumerate(arcs)] + [("leak", top)] + ([("ties", ties)] if ties else [])
    for name, deck in runs:
        (cw / name).mkdir()
        (cw / name / f"{name}.sp").write_text("\n".join(deck) + "\n")
    results = pool_map(lambda nd: run_ngspice(cw / nd[0] / f"{nd[0]}.sp", cw / nd[0] / f"{nd[0]}.log").log, runs, len(runs))
    logs = dict(zip((name for name, _ in runs), results))
    for name, log in logs.items():
        if END not in log:
            raise SystemExit(f"CHAR ngspice {corner} {name} circuit did not finish, see {cw}/{name}/{name}.log")
    t_sim = time.monotonic() - t0
    leak_log = logs["leak"]
    if "source stepping failed" in leak_log:
        # ngspice still prints a point after every homotopy failed: not a solution
        raise SystemExit(f"CHAR ngspice {corner}: the leakage op did not converge, see {cw}/leak.log")
    num = r"([-+]?[0-9.]+(?:[eE][-+]?\d+)?)"
    raw = [{int(m.group(1)): -float(m.group(2)) for m in re.finditer(rf"^{tag} (\d+) {num}\s*$", leak_log, re.M)}
           for tag in ("LEAK", "LEAKG")]
    if any(len(r) != len(lk) for r in raw):
        raise SystemExit(f"CHAR ngspice {corner}: {len(raw[0])} / {len(raw[1])} of {len(lk)} leakage currents printed")
    g1, g2 = LEAK_GMINS
    # the devices alone: the line through both ops at gmin = 0
    leaks = {k: raw[0][k] - (raw[1][k] - raw[0][k]) * g1 / (g2 - g1) for k in raw[0]}
    mean = {}
    for m in lk:
        mean.setdefault(m["cell"], []).append(leaks[m["k"]])
    leak_a = {c: sum(v) / len(v) for c, v in mean.items()}
    _, _, vdd, _ = CORNERS[corner]
    levels = {(m.group(1), m.group(2)): float(m.group(3)) for m in re.finditer(rf"^LEVEL (\S+) (\S+) {num}\s*$", leak_log, re.M)}
    for cell, pin, high in sorted({(t["cell"], t["pin"], t["high"]) for t in tf}):
        v = levels.get((cell, pin))
        if v is None or abs(v - (vdd if high else 0.0)) > 0.05 * vdd:
            raise SystemExit(f"CHAR ngspice {corner}: {cell} {pin} open-pin level {v} V, not {int(high)}")
    rec = {}
    if tf:
        f = cw / "ties" / "ties.raw"
        if not f.exists():
            raise SystemExit(f"CHAR ngspice {corner}: {f} missing")
        rec = recovery(read_raw(f), tf, corner)
        f.unlink()
    meas = {}
    for p in sched:
        f = cw / f"arcs{p['n'] % len(arcs)}" / f"p{p['n']}.raw"
        if not f.exists():
            raise SystemExit(f"CHAR ngspice {corner}: {f} missing")
        meas[p["n"]] = measure(read_raw(f), sw, p, corner, leak_a)
        f.unlink()   # raw waveforms stay off the disk
    _, temp, _, _ = CORNERS[corner]
    L = [f"corner\t{corner}\t{vdd}\t{temp}", "index_1\t" + ",".join(f"{s:g}" for s in SLEWS)]
    for cell in logic:
        x = parse_name(cell)[1]
        L.append(f"index_2\t{cell}\t" + ",".join(f"{l * x:g}" for l in LOADS_X1))
    ncap = next(p["n"] for p in sched if (p["i"], p["j"]) == CAP_POINT)
    for m in sw:
        o = meas[ncap][m["k"]]
        L.append(f"cap\t{m['cell']}\t{m['pin']}\t{o['cin_rise']:.6e}\t{o['cin_fall']:.6e}")
    for p in sched:
        for m in sw:
            if m["kind"] != "arc":
                continue
            o = meas[p["n"]][m["k"]]
            key = "check" if p["i"] < 0 else "arc"
            side = ",".join(f"{q}={int(v)}" for q, v in m["side"].items()) or "-"
            for q in ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power"):
                L.append(f"{key}\t{m['cell']}\t{m['pin']}\t{side}\t{q}\t{p['i']}\t{p['j']}\t{p['slew']:g}\t"
                         f"{x_load(p['j']) * m['x']:g}\t{o[q]:.6e}")
    for m in lk:
        L.append(f"leak\t{m['cell']}\t{m['when'] or '-'}\t{leaks[m['k']] * vdd * 1e9:.6e}")
        L.append(f"leakraw\t{m['cell']}\t{m['when'] or '-'}\t" + "\t".join(f"{r[m['k']] * vdd * 1e9:.6e}" for r in raw))
    for t in tf:   # tie <cell> <pin> <load index> <load pF> <20-80 % recovery ns>
        L.append(f"tie\t{t['cell']}\t{t['pin']}\t{t['j']}\t{t['load']:g}\t{rec[t['n']]:.6e}")
    Path(out_tsv).parent.mkdir(parents=True, exist_ok=True)
    Path(out_tsv).write_text("\n".join(L) + "\n")
    narc = sum(1 for m in sw if m["kind"] == "arc")
    wall = time.monotonic() - t_start
    stats = (f"profile={profile} corner={corner} ngspice_launches={len(logs)} circuits={2 + bool(tf)} arcs={narc} "
             f"grid_points={narc * (len(sched) - 1)} transients={len(sched) + bool(tf)} check_points={narc} leak_states={len(lk)} "
             f"tie_points={len(tf)} "
             f"pex_s={t_pex:.1f} ngspice_s={t_sim:.1f} wall_s={wall:.1f}")
    Path(out_tsv).with_suffix(".stats").write_text(stats + "\n")
    print("CHAR-STATS " + stats)
    print(f"CHAR-SIM-DONE {profile} {corner}")
    return 0


# ---------------------------------------------------------------- Liberty read-back check
def parse_liberty(text: str, only=None):
    """Minimal Liberty reader (ours and the kit's layout): returns
    {cell: {(pin, related_pin, table): (index_1, index_2, values)}, cell + ":cap": {pin: pF},
    cell + ":leak": nW, cell + ":footprint": name, cell + ":pins": {pin: {attribute: value}}
    (direction, function, max_capacitance, max_transition as written, numbers as float),
    ":library": {attribute: float} (default_max_transition, nom_voltage, nom_temperature)}.
    `only`: set of cell names to keep (the kit file is large)."""
    cells = {":library": {}}
    cell = pin = None
    group = None   # [related, [tables]]

    def flush():
        nonlocal group
        if group and cell in cells:
            for tb in group[1]:
                cells[cell][(pin, group[0], tb[0])] = (tb[1], tb[2], np.array(tb[3]))
        group = None
    tb = None
    for raw in text.splitlines():
        l = raw.strip()
        ml = re.match(r"(default_max_transition|nom_voltage|nom_temperature) : ([-0-9.eE+]+);", l)
        if ml and cell is None:
            cells[":library"][ml.group(1)] = float(ml.group(2))
            continue
        mc = re.match(r'cell \("([^"]+)"\)', l)
        if mc:
            flush(); cell = mc.group(1); pin = None
            if only is None or cell in only:
                cells[cell] = {}; cells[cell + ":cap"] = {}; cells[cell + ":pins"] = {}
            continue
        if cell not in cells:
            continue
        mp = re.match(r'pin \("([^"]+)"\)', l)
        if mp:
            flush(); pin = mp.group(1); cells[cell + ":pins"][pin] = {}; continue
        ma = re.match(r'(direction|function|max_capacitance|max_transition) : "?([^";]*)"?;', l)
        if ma and pin:
            v = ma.group(2)
            cells[cell + ":pins"][pin][ma.group(1)] = float(v) if ma.group(1).startswith("max_") else v
            continue
        mf = re.match(r'cell_footprint : "([^"]*)";', l)
        if mf:
            cells[cell + ":footprint"] = mf.group(1)
            continue
        if l.startswith("timing ()") or l.startswith("internal_power ()"):
            flush(); group = [None, []]; continue
        mt = re.match(r'(cell_rise|cell_fall|rise_transition|fall_transition|rise_power|fall_power) \("[^"]*"\)', l)
        if mt and group is not None:
            tb = [mt.group(1), None, None, []]; group[1].append(tb); continue
        if l.startswith("index_1(") and tb is not None:
            tb[1] = [float(x) for x in re.search(r'"([^"]*)"', l).group(1).split(",")]
        elif l.startswith("index_2(") and tb is not None:
            tb[2] = [float(x) for x in re.search(r'"([^"]*)"', l).group(1).split(",")]
        elif (l.startswith("values(") or l.startswith('"')) and tb is not None:
            for row in re.findall(r'"([^"]*)"', l):
                tb[3].append([float(x) for x in row.split(",")])
            if l.endswith(");"):
                tb = None
        elif l.startswith("related_pin") and group is not None:
            group[0] = re.search(r'"([^"]+)"', l).group(1)
        elif l.startswith("capacitance :") and pin:
            cells[cell + ":cap"][pin] = float(l.split(":")[1].strip(" ;"))
        elif l.startswith("cell_leakage_power"):
            cells[cell + ":leak"] = float(l.split(":")[1].strip(" ;"))
    flush()
    return cells


def interp2(idx1, idx2, vals, x, y):
    i = int(np.clip(np.searchsorted(idx1, x) - 1, 0, len(idx1) - 2))
    j = int(np.clip(np.searchsorted(idx2, y) - 1, 0, len(idx2) - 2))
    u = (x - idx1[i]) / (idx1[i + 1] - idx1[i]); w = (y - idx2[j]) / (idx2[j + 1] - idx2[j])
    return ((1 - u) * (1 - w) * vals[i, j] + u * (1 - w) * vals[i + 1, j]
            + (1 - u) * w * vals[i, j + 1] + u * w * vals[i + 1, j + 1])


def compare(lib, tsv, verbose=False):
    """Off-grid simulations in TSV vs the interpolated tables of LIB: (n, n beyond 10 %, worst text);
    a simulated arc whose table LIB lacks counts as compared and beyond (reports/char.md's table)."""
    n, bad, worst, missing = compare_full(lib, tsv, verbose)
    return n + len(missing), bad + len(missing), worst


def compare_full(lib, tsv, verbose=False):
    """(n compared, n beyond 10 %, worst text, [simulated arcs whose table LIB lacks])."""
    cells = parse_liberty(Path(lib).read_text())
    worst = (-1.0, "")
    bad = n = 0
    missing = []
    for l in Path(tsv).read_text().splitlines():
        f = l.split("\t")
        if f[0] != "check" or f[4].endswith("_power"):
            continue
        cell, pin, q, s, cl, v = f[1], f[2], f[4], float(f[7]), float(f[8]), float(f[9])
        key = ("Y", pin, q)
        if cell not in cells or key not in cells[cell]:
            missing.append(f"{cell} {pin} {q}: table missing in {lib}")
            continue
        i1, i2, vals = cells[cell][key]
        p = interp2(i1, i2, vals, s, cl)
        err = abs(p - v) / abs(v)
        n += 1
        line = f"{cell} {pin}→Y {q} (slew {s} ns, load {cl} pF): sim {v * 1000:.1f} ps, table {p * 1000:.1f} ps, {100 * err:.1f} %"
        if err > 0.10:
            bad += 1
            if verbose:
                print("CHAR-CHECK BEYOND-10% " + line)
        if err > worst[0]:
            worst = (err, line)
    return n, bad, worst[1], missing


def check(lib, tsv, *flags) -> int:
    """PASS 0 / FAIL 1 (a value beyond 10 %) / ERROR 2 (no verdict: see the module's docstring)."""
    if flags:
        # (--expect-fail is gone: a damaged copy goes through tests/expect-fail.sh with its reason)
        print(f"CHAR-CHECK ERROR: unknown option(s) {' '.join(flags)}")
        return 2
    try:
        n, bad, worst, missing = compare_full(lib, tsv, verbose=True)
    except (OSError, ValueError, IndexError) as e:
        print(f"CHAR-CHECK ERROR: {type(e).__name__}: {e}")
        return 2
    for m in missing:
        print(f"CHAR-CHECK ERROR: {m}")
    if missing or n == 0:
        print(f"CHAR-CHECK ERROR: no verdict ({len(missing)} simulated arc(s) without a table, {n} value(s) compared"
              f" in {tsv})")
        return 2
    print(f"CHAR-CHECK {lib}: {n} values compared, {bad} beyond 10 %; worst: {worst}")
    print(f"CHAR-CHECK {'PASS' if bad == 0 else 'FAIL'}")
    print("CHECK-COMPLETE char/check")
    return 0 if bad == 0 else 1


if __name__ == "__main__":
    cmd, *args = sys.argv[1:]
    sys.exit({"sim": sim, "check": check}[cmd](*args))
