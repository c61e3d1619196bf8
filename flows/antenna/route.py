#!/usr/bin/env python3
"""Our antenna data in a routed block (issue 15, part 2): OpenROAD's `check_antennas`, with the
kit tech LEF's antenna rules, must report a violation on a spare gate's input driven through a
long met1 wire, and none once `repair_antennas` has put our diode on that net.

Usage ($PYTHON_EXE, from the repo root):
  route.py check CASE PROFILE_DIR WORKDIR [--lef LEF] [--droute-end-iter N]
      one case (CASES below) on the library in PROFILE_DIR (wicktap.lef, whose figures size the
      design); --lef: the LEF OpenROAD reads instead (a damaged copy); --droute-end-iter: the
      detailed router stopped after N iterations (a damaged flow, for the route DRC gate). Prints
      `ANTENNA <case> [<profile>] ... PASS|FAIL <reason>` and `CHECK-COMPLETE antenna <case> <profile>`,
      writes WORKDIR/result.json; exit 0 iff PASS. Missing input or a tool that died: a one-line
      error, exit 2, no marker and no result.
  route.py damage KIND LEF OUT
      a damaged copy of LEF (DAMAGES below); exit 2 if the damage finds nothing to damage
  route.py report RUNS_DIR OUT.md
      the short report (reports/antenna.md) from RUNS_DIR/<profile>/<case>/result.json

The design (rendered per run, fixed placement, one row of a long thin core):

    far_in pin (met1, left die edge) ====== met1, run L ======> [diode_1] [nand2_1 A .. B] [tielo_1]
                                                               (diode-edge cases only)

`far_in` is a top-level input: a block pin adds no diffusion, so the gate alone carries the
whole wire. B is tied low by our tie cell, as a spare gate's inputs are. Routing layers met1-met2
only: met1 is the kit's first horizontal routing layer, so the long run lies on met1; no met3 so
that no jumper can lift part of it (a jumper would split the met1 antenna and the check would
measure something else); repair_antennas runs -diode_only for the same reason.

The rule (kit tech LEF sky130_fd_sc_hd__nom.tlef, LAYER met1): THICKNESS 0.35, WIDTH 0.14,
ANTENNAMODEL OXIDE1, ANTENNADIFFSIDEAREARATIO PWL ((0 400) (0.0125 400) (0.0225 2609)
(22.5 11600)), and no ANTENNASIDEAREARATIO nor cumulative side rule. OpenROAD
(ant::AntennaChecker::checkPSR) then compares side area / gate area with PWL(diffusion area on
the net), side area = perimeter x THICKNESS of the met1 connected to the gate:

  * side area per um of met1 wire: 2 x 0.35 = 0.70 um^2/um, plus 2 x 0.14 x 0.35 for the two
    ends: a wire of centre-line length L (straight pieces at right angles) has 0.70 (L + 0.14).
  * our nand2_1 A: ANTENNAGATEAREA 0.240750 um^2 (both profiles). Without diffusion the ratio
    allowed is PWL(0) = 400: 96.30 um^2 of side area, L = 137.43 um.
  * one wicktap__diode_1 (ANTENNADIFFAREA 0.2176 um^2) moves it to
    PWL(0.2176) = 2609 + (0.2176 - 0.0225) x 400.0 = 2687.04: 646.90 um^2, L = 924.01 um.
  * the wire is a horizontal run from the pin's centre to the near edge of A's li1 plus one jog of
    JOG_TRACKS = 3 met1 tracks (1.02 um) near the gate; the run is L - 1.02, snapped to the site
    grid (away from the limit a case sits next to) and the ratio recomputed from the snapped run.
  * cases `violation` / `repaired`: the geometric mean of the two limits, 1036.73: L = 356.42,
    run 355.40 um; 2.6x past the limit without a diode and 2.6x inside it with one.
  * the edge cases sit EDGE = 1 % either side of each limit: 396 / 404 (runs 135.04 / 137.79 um)
    and, with one diode of ours placed next to the gate, 2660.17 / 2713.91 (runs 913.75 / 932.23).
    What the router adds to this wire (A's access via pad, the access point along A's li1) is
    measured at under 0.4 % (OpenROAD's ratio next to the prediction in reports/antenna.md).
  The script computes these from the tech LEF and our LEF (as OpenROAD reads them); the numbers
  above are what it computes today.

Diode master: wicktap__diode_1. The PWL steps from 400 to 2609 at 0.0225 um^2 of diffusion and
rises only 400 per um^2 beyond: diode_1 (0.2176 um^2, 2 sites) allows 2687, diode_2 2774 (+3 %,
3 sites), diode_8 3296 (+23 %, 7 sites): the smallest diode takes almost all of the gain, and
repair_antennas adds as many as the net needs. (The same step makes the
diode edge cases blind to small errors in the diode's area: 1 % of 2687 is 27 ratio units, 0.067
um^2 of diffusion, about 30 % of the diode; the damaged copies halve and double it.)
"""
from __future__ import annotations

import json
import math
import os
import re
import sys
import time
from dataclasses import dataclass, asdict
from pathlib import Path

REPO = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(REPO / "flows/lib"))
from flowlib import ODB_END, ODB_READ, TECH_LEF, run, tcl_str  # noqa: E402

HERE = Path(__file__).resolve().parent
# the hd platform's routing tracks (li1..met5), as flows/access and flows/block use them
TRACKS = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "platforms/sky130hd/make_tracks.tcl"
TOOL_END = "ANTENNA-TOOL-END"
REPAIR_REFUSED = "ANTENNA-REPAIR-REFUSED"

LAYER = "met1"                    # the layer the long wire runs on
ROUTING_LAYERS = "met1-met2"      # met2 for the short vertical jogs the router may take
NET = "far_in"                    # the top-level input driving the spare gate
GATE_INST, GATE_CELL, GATE_PIN = "u_spare", "wicktap__nand2_1", "A"
TIE_INST, TIE_CELL, TIE_PIN = "u_tie", "wicktap__tielo_1", "LO"
DIODE_CELL, DIODE_PIN = "wicktap__diode_1", "DIODE"   # why diode_1: module docstring
DIODE_INST = "u_diode"            # the one diode we place ourselves (diode-edge cases)
EDGE = 0.01                       # the edge cases' distance from a limit (module docstring)
SEED = 0                          # every randomised OpenROAD step (as flows/block PNR_SEED)

# Floorplan (um): the unithd site, one core row between one empty row below and two above (the
# global router's 6.9 um gcells then hold the row whole), 10 sites of margin left and right.
SITE_W, ROW_H = 0.46, 2.72
CORE_ROW_Y = ROW_H
DIE_H = 4 * ROW_H
MARGIN = 10 * SITE_W
PIN_SIZE = (0.60, 0.14)           # met1 pin, 0.084 um^2 >= met1 AREA 0.083
# The pin sits JOG_TRACKS met1 tracks above the track through A: TritonRoute's track assignment
# lays a long run of this row on that track whatever the pin's track (measured: a pin on A's own
# track got a 3-track staircase at the pin end as well as the jog), so the wire is one straight
# run with one jog of JOG_TRACKS tracks near the gate, and the prediction counts that jog.
JOG_TRACKS = 3


@dataclass(frozen=True)
class Case:
    name: str
    limit: str            # "bare": PWL(0); "diode": PWL(one diode); "mean": geometric mean of both
    factor: float         # target ratio = limit x factor
    our_diode: bool       # one diode placed by us, on the net
    repair: bool          # global_route -> repair_antennas -> detailed_placement
    expect_violation: bool


CASES = {c.name: c for c in (
    Case("violation", "mean", 1.0, False, False, True),
    Case("repaired", "mean", 1.0, False, True, False),
    Case("edge-inside", "bare", 1 - EDGE, False, False, False),
    Case("edge-past", "bare", 1 + EDGE, False, False, True),
    Case("diode-edge-inside", "diode", 1 - EDGE, True, False, False),
    Case("diode-edge-past", "diode", 1 + EDGE, True, False, True),
)}


class NoVerdict(Exception):
    """No verdict can be given (missing or bad input, a tool that did not finish): one line,
    exit 2, no marker, no result."""


# ---------------------------------------------------------------- the rule
@dataclass(frozen=True)
class Rule:
    layer: str
    thickness: float                  # um
    width: float                      # um, the layer's minimum (default) wire width
    pwl: tuple[tuple[float, float], ...]   # ANTENNADIFFSIDEAREARATIO: (diffusion um^2, ratio)

    def ratio(self, diff_area: float) -> float:
        """The PWL at diff_area, read as LEF defines it (and ant::AntennaChecker::getPwlFactor
        computes it): linear between points, the last segment's slope beyond the last."""
        pts = self.pwl
        if len(pts) == 1:
            return pts[0][1]
        for (x0, y0), (x1, y1) in zip(pts, pts[1:]):
            if x0 <= diff_area < x1:
                return y0 + (diff_area - x0) * (y1 - y0) / (x1 - x0)
        (x0, y0), (x1, y1) = pts[-2], pts[-1]
        return y1 + (diff_area - x1) * (y1 - y0) / (x1 - x0)

    def side_area(self, length: float) -> float:
        """Side area (um^2) of a wire of centre-line length `length` (straight pieces meeting at
        right angles) at the minimum width: perimeter 2 (length + width) times the thickness."""
        return 2 * (length + self.width) * self.thickness

    def length_for(self, ratio: float, gate_area: float) -> float:
        """The centre-line length whose side area over gate_area is `ratio`."""
        return ratio * gate_area / (2 * self.thickness) - self.width


def read_rule(tech_lef: Path, layer: str) -> Rule:
    """THICKNESS, WIDTH and ANTENNADIFFSIDEAREARATIO PWL of one LAYER block of the tech LEF.
    (Read from the text: OpenROAD 26Q2's Python odb binding cannot return a layer's thickness
    (a uint& out-argument) nor a rule's PWL tables.) The rule must be the only side rule."""
    text = tech_lef.read_text()
    m = re.search(rf"^LAYER {layer}\s*$(.*?)^END {layer}\s*$", text, re.M | re.S)
    if not m:
        raise NoVerdict(f"{tech_lef}: no LAYER {layer}")
    body = "\n".join(l.split("#", 1)[0] for l in m.group(1).splitlines())
    th = re.search(r"^\s*THICKNESS\s+([\d.]+)\s*;", body, re.M)
    wd = re.search(r"^\s*WIDTH\s+([\d.]+)\s*;", body, re.M)
    pwl = re.search(r"^\s*ANTENNADIFFSIDEAREARATIO\s+PWL\s*\((.*?)\)\s*;", body, re.M)
    others = re.findall(r"^\s*(ANTENNA(?:CUM)?(?:DIFF)?SIDEAREARATIO|ANTENNASIDEAREAFACTOR)\b", body, re.M)
    if not (th and wd and pwl):
        raise NoVerdict(f"{tech_lef}: LAYER {layer} lacks THICKNESS, WIDTH or ANTENNADIFFSIDEAREARATIO PWL")
    if others != ["ANTENNADIFFSIDEAREARATIO"]:
        raise NoVerdict(f"{tech_lef}: LAYER {layer} has side-area rules {others}; this check models only ANTENNADIFFSIDEAREARATIO")
    pts = tuple((float(a), float(b)) for a, b in re.findall(r"\(\s*([\d.eE+-]+)\s+([\d.eE+-]+)\s*\)", pwl.group(1)))
    if not pts or any(b[0] <= a[0] for a, b in zip(pts, pts[1:])):
        raise NoVerdict(f"{tech_lef}: LAYER {layer} PWL not increasing in diffusion: {pwl.group(1)}")
    return Rule(layer, float(th.group(1)), float(wd.group(1)), pts)


# ---------------------------------------------------------------- OpenROAD's own reading of our LEF
def odb_read(mode: str, args: list[str], out: Path, log: Path, cells: list[str] = ()) -> dict:
    """flows/lib/odb_read.py MODE ARGS... OUT [CELLS...] in OpenROAD's Python: its JSON, or
    NoVerdict if it did not print its end line (OpenROAD's exit status says nothing)."""
    out.unlink(missing_ok=True)
    r = run(["openroad", "-python", "-no_init", "-exit", str(ODB_READ), mode, *args, str(out), *cells], log)
    if ODB_END not in r.log.splitlines() or not out.exists():
        raise NoVerdict(f"odb_read {mode} did not finish ({log})")
    return json.loads(out.read_text())


def figures(lef: Path, wd: Path, tag: str) -> dict:
    """Cell widths, pin rectangles and antenna figures of our cells, as OpenROAD reads `lef`."""
    cells = [GATE_CELL, TIE_CELL, DIODE_CELL]
    f = odb_read("figures", [str(TECH_LEF), str(lef)], wd / f"figures-{tag}.json", wd / f"figures-{tag}.log", cells)
    missing = [c for c in cells if not f["cells"].get(c)]
    if missing:
        raise NoVerdict(f"{lef}: no macro {' '.join(missing)}")
    return f["cells"]


# ---------------------------------------------------------------- the design
def met1_tracks(tracks: Path, layer: str) -> tuple[float, float]:
    """(y offset, y pitch) of the layer's horizontal tracks in the platform's make_tracks.tcl."""
    m = re.search(rf"^make_tracks {layer} .*-y_offset ([\d.]+) -y_pitch ([\d.]+)", tracks.read_text(), re.M)
    if not m:
        raise NoVerdict(f"{tracks}: no make_tracks {layer} -y_offset -y_pitch")
    return float(m.group(1)), float(m.group(2))


@dataclass
class Design:
    target_ratio: float     # the side-area ratio the wire is sized for
    run_um: float           # the horizontal met1 run, far_in pin centre -> near edge of A (after snapping)
    jog_um: float           # the vertical jog from the pin's track to A's track
    predicted_ratio: float  # side area of run + jog over the gate area
    gate_x: float
    tie_x: float
    pin_x: float
    pin_y: float
    die_w: float
    diode_x: float | None


def limits(rule: Rule, cells: dict) -> dict[str, float]:
    gate = cells[GATE_CELL]["pins"][GATE_PIN]["gate_area"]
    diode = cells[DIODE_CELL]["pins"][DIODE_PIN]["diff_area"]
    bare, one = rule.ratio(0.0), rule.ratio(diode)
    return {"gate_area": gate, "diode_diff_area": diode, "bare": bare, "diode": one,
            "mean": math.sqrt(bare * one)}


def size(case: Case, rule: Rule, cells: dict) -> Design:
    lim = limits(rule, cells)
    gate = lim["gate_area"]
    if gate <= 0:
        raise NoVerdict(f"{GATE_CELL}/{GATE_PIN} has no ANTENNAGATEAREA in the LEF that sizes the design")
    target = lim[case.limit] * case.factor
    a_rects = [r for r in cells[GATE_CELL]["pins"][GATE_PIN]["rects"] if r[0] == "li1"]
    a_left = min(r[1] for r in a_rects)
    a_yc = CORE_ROW_Y + (min(r[2] for r in a_rects) + max(r[4] for r in a_rects)) / 2
    off, pitch = met1_tracks(TRACKS, LAYER)
    a_track = off + round((a_yc - off) / pitch) * pitch
    jog = JOG_TRACKS * pitch
    run_um = rule.length_for(target, gate) - jog
    pin_x = PIN_SIZE[0] / 2        # place_pin -force_to_die_boundary: the pin's centre, half its length in
    # the gate's left edge on the site grid of the row (which starts at MARGIN), snapped away
    # from the limit the case sits next to (an inside case shorter, a past case longer)
    snap = math.floor if case.factor < 1 else math.ceil if case.factor > 1 else round
    sites = snap((pin_x + run_um - a_left - MARGIN) / SITE_W)
    gate_x = round(MARGIN + sites * SITE_W, 3)
    run_um = gate_x + a_left - pin_x
    tie_x = round(gate_x + cells[GATE_CELL]["width"], 3)
    die_w = round(tie_x + cells[TIE_CELL]["width"] + MARGIN, 3)
    diode_x = round(gate_x - cells[DIODE_CELL]["width"], 3) if case.our_diode else None
    return Design(target, round(run_um, 3), round(jog, 3), rule.side_area(run_um + jog) / gate, gate_x, tie_x,
                  pin_x, round(a_track + jog, 3), die_w, diode_x)


def render(case: Case, d: Design, lef: Path, wd: Path, droute_end_iter: int | None) -> Path:
    v = wd / "antenna_top.v"
    diode = f"  {DIODE_CELL} {DIODE_INST} (.{DIODE_PIN}({NET}));\n" if case.our_diode else ""
    v.write_text(f"""// rendered by flows/antenna/route.py, case {case.name}
module antenna_top ({NET});
  input {NET};
  wire tie_lo;
  {TIE_CELL} {TIE_INST} (.{TIE_PIN}(tie_lo));
  {GATE_CELL} {GATE_INST} (.{GATE_PIN}({NET}), .B(tie_lo), .Y());
{diode}endmodule
""")
    places = [f"place_fixed {GATE_INST} {d.gate_x:.3f} {CORE_ROW_Y:.3f}",
              f"place_fixed {TIE_INST} {d.tie_x:.3f} {CORE_ROW_Y:.3f}"]
    if d.diode_x is not None:
        places.append(f"place_fixed {DIODE_INST} {d.diode_x:.3f} {CORE_ROW_Y:.3f}")
    # A refusal of our diode by repair_antennas (an error naming it, e.g. GRT-0244 "ANTENNADIFFAREA
    # is zero") is its verdict on our data: printed and judged as a FAIL, the route carried on.
    repair = f"""
# antenna repair on the global route, with our diode as the master; then legalise
if {{[catch {{repair_antennas {DIODE_CELL} -diode_only}} err]}} {{
  puts "{REPAIR_REFUSED} $err"
}}
detailed_placement
check_placement -verbose
""" if case.repair else ""
    stop = f" -droute_end_iter {droute_end_iter}" if droute_end_iter is not None else ""
    tcl = wd / "route.tcl"
    tcl.write_text(f"""# rendered by flows/antenna/route.py: case {case.name}, target side-area ratio {d.target_ratio:.2f},
# {LAYER} wire: run {d.run_um:.3f} um + jog {d.jog_um:.3f} um (predicted ratio {d.predicted_ratio:.2f})
read_lef {tcl_str(TECH_LEF)}
read_lef {tcl_str(lef)}
read_verilog {tcl_str(v)}
link_design antenna_top
initialize_floorplan -die_area {{0 0 {d.die_w:.3f} {DIE_H:.3f}}} -core_area {{{MARGIN:.3f} {CORE_ROW_Y:.3f} {d.die_w - MARGIN:.3f} {CORE_ROW_Y + ROW_H:.3f}}} -site unithd
source {tcl_str(TRACKS)}
# FIRM: odb's name for DEF's FIXED (no placer moves it)
proc place_fixed {{name x y}} {{
  set i [[ord::get_db_block] findInst $name]
  $i setOrient R0
  $i setLocation [ord::microns_to_dbu $x] [ord::microns_to_dbu $y]
  $i setPlacementStatus FIRM
}}
{chr(10).join(places)}
# supply pins on their nets (no supply wiring: the check is about one signal net)
add_global_connection -net VPWR -pin_pattern {{^VP(WR|B)$}} -power
add_global_connection -net VGND -pin_pattern {{^(VGND|VNB)$}} -ground
global_connect
place_pin -pin_name {NET} -layer {LAYER} -location {{0 {d.pin_y:.3f}}} -pin_size {{{PIN_SIZE[0]:.2f} {PIN_SIZE[1]:.2f}}} -force_to_die_boundary
check_placement -verbose
set_routing_layers -signal {ROUTING_LAYERS}
set_global_routing_random -seed {SEED} -capacities_perturbation_percentage 0
global_route
{repair}detailed_route -output_drc {tcl_str(wd / 'droute.rpt')} -or_seed {SEED} -or_k 0{stop}
check_antennas -verbose -report_file {tcl_str(wd / 'antenna.rpt')}
write_db {tcl_str(wd / 'routed.odb')}
puts "{TOOL_END}"
""")
    return tcl


# ---------------------------------------------------------------- OpenROAD's report
@dataclass
class PinLayer:
    ratio: float          # OpenROAD's partial side-area ratio
    required: float       # the rule's ratio at the net's diffusion, as OpenROAD computed it
    violated: bool


def parse_antenna_report(text: str) -> dict[str, dict[str, dict[str, PinLayer]]]:
    """check_antennas -verbose -report_file: {net: {inst/pin: {layer: side-area PinLayer}}}.
    A net block starts `Net: N`, a pin `  Pin:   I/P (MASTER)`, a layer `    Layer: L`; the
    side-area check is the `Partial area ratio` line followed by `Required ratio: ... (Side area)`."""
    nets: dict[str, dict[str, dict[str, PinLayer]]] = {}
    net = pin = layer = None
    lines = text.splitlines()
    for i, line in enumerate(lines):
        if m := re.match(r"^Net: (\S+)$", line):
            net, pin, layer = m.group(1), None, None
            nets[net] = {}
        elif (m := re.match(r"^\s+Pin:\s+(\S+) \((\S+)\)$", line)) and net:
            pin, layer = m.group(1), None
            nets[net][pin] = {}
        elif (m := re.match(r"^\s+Layer: (\S+)$", line)) and pin:
            layer = m.group(1)
        elif (m := re.match(r"^\s+Required ratio:\s+([\d.]+) \(Side area\)\s*(\(VIOLATED\))?", line)) and layer:
            p = re.match(r"^\s+Partial area ratio:\s+([\d.]+)$", lines[i - 1])
            if p:
                nets[net][pin][layer] = PinLayer(float(p.group(1)), float(m.group(1)), bool(m.group(2)))
    return nets


# ---------------------------------------------------------------- one case
def check(case_name: str, profile_dir: Path, wd: Path, lef: Path | None, droute_end_iter: int | None) -> int:
    if case_name not in CASES:
        raise NoVerdict(f"unknown case '{case_name}' (cases: {' '.join(CASES)})")
    case = CASES[case_name]
    profile = profile_dir.name
    base_lef = profile_dir / "wicktap.lef"
    lef = lef or base_lef
    for f in (TECH_LEF, TRACKS, base_lef, lef):
        if not f.is_file():
            raise NoVerdict(f"missing input {f}")
    wd.mkdir(parents=True, exist_ok=True)
    # nothing from an earlier run of this case may count: the files this command writes
    for name in ("result.json", "routed.odb", "antenna.rpt", "droute.rpt", "route.log", "routed.json"):
        (wd / name).unlink(missing_ok=True)
    t0 = time.monotonic()
    rule = read_rule(TECH_LEF, LAYER)
    sizing = figures(base_lef, wd, "sizing")
    tested = sizing if lef.resolve() == base_lef.resolve() else figures(lef, wd, "tested")
    d = size(case, rule, sizing)
    lim = limits(rule, sizing)
    tcl = render(case, d, lef, wd, droute_end_iter)
    r = run(["openroad", "-exit", "-no_init", "-threads", "2", str(tcl)], wd / "route.log", cwd=wd)
    if TOOL_END not in r.log.splitlines():
        errs = [l for l in r.log.splitlines() if l.startswith(("[ERROR", "Error:"))][:1]
        raise NoVerdict(f"openroad did not finish ({wd / 'route.log'}){': ' + errs[0] if errs else ''}")
    rpt, drc_rpt = wd / "antenna.rpt", wd / "droute.rpt"
    for f in (rpt, drc_rpt):
        if not f.exists():
            raise NoVerdict(f"openroad wrote no report {f}")
    back = odb_read("routed", [str(wd / "routed.odb"), NET], wd / "routed.json", wd / "odb-routed.log")
    seconds = time.monotonic() - t0

    drc = re.findall(r"Number of violations = (\d+)", r.log)
    drc_listed = len(re.findall(r"^violation type:", drc_rpt.read_text(), re.M))
    grt_found = re.findall(r"\[INFO GRT-0012\] Found (\d+) antenna violations", r.log)
    logged = re.findall(r"\[INFO ANT-0002\] Found (\d+) net violations", r.log)
    report = parse_antenna_report(rpt.read_text())
    violating = sorted(n for n, pins in report.items() if any(pl.violated for ls in pins.values() for pl in ls.values()))
    gate_key = f"{GATE_INST}/{GATE_PIN}"
    ours = report.get(NET, {}).get(gate_key, {}).get(LAYER)
    diodes = sorted(i for i, m, p in back.get("pins", []) if m == DIODE_CELL and p == DIODE_PIN)
    inserted = [i for i in diodes if i != DIODE_INST]
    met1_um = sum(max(x1 - x0, y1 - y0) - min(x1 - x0, y1 - y0)
                  for l, x0, y0, x1, y1 in back.get("segments", []) if l == LAYER)
    diff_on_net = sum(tested[m]["pins"][p]["diff_area"] for _i, m, p in back.get("pins", []) if m in tested)

    # the verdict: every reason that says no, in order; the first is the one-line reason
    why = []
    if not drc:
        why.append("no route DRC count (DRT-0199) in the log")
    elif int(drc[-1]) != 0:
        why.append(f"route DRC {drc[-1]} (must be 0)")
    elif drc_listed:
        why.append(f"route DRC report lists {drc_listed} violations, the log 0")
    if not logged:
        why.append("no ANT-0002 violation count in the log")
    elif int(logged[-1]) != len(violating):
        why.append(f"log counts {logged[-1]} violating nets, the report {len(violating)}")
    if not back.get("found"):
        why.append(f"no net {NET} in the routed database")
    where = f"{NET} ({gate_key} on {LAYER})"
    if case.expect_violation:
        if not (ours and ours.violated):
            seen = f"ratio {ours.ratio:.2f} <= required {ours.required:.2f}" if ours else \
                f"OpenROAD reports no {LAYER} side-area check for {gate_key}"
            why.insert(0, f"no antenna violation on {where}: {seen}")
    else:
        if violating:
            why.insert(0, f"antenna violation on {', '.join(violating)} where none is expected"
                       + (f": {where} ratio {ours.ratio:.2f} > required {ours.required:.2f}" if ours and ours.violated else ""))
        elif ours is None:
            why.insert(0, f"OpenROAD reports no {LAYER} side-area check for {gate_key}: no gate seen on {NET}")
    refused = [l for l in r.log.splitlines() if l.startswith(REPAIR_REFUSED)]
    if refused:
        errs = [l for l in r.log.splitlines() if l.startswith("[ERROR")]
        why.insert(0, f"repair_antennas refused {DIODE_CELL}: {errs[-1] if errs else refused[0]}")
    if case.repair and not inserted:
        why.append(f"no {DIODE_CELL} on {NET} after repair_antennas (read back from the routed database)")
    ok = not why
    # what a pass says, naming the net and the pin
    said = (f"{where} violates: ratio {ours.ratio:.2f} > required {ours.required:.2f}" if case.expect_violation
            else f"no violating net; {where} ratio {ours.ratio:.2f} <= required {ours.required:.2f}") if ok else ""
    if ok and case.repair:
        said += f"; {len(inserted)} {DIODE_CELL} inserted on {NET} ({', '.join(inserted)})"

    res = {"case": case.name, "profile": profile, "lef": str(lef), "layer": LAYER, "net": NET,
           "gate": f"{GATE_INST}/{GATE_PIN} ({GATE_CELL})", "gate_area_um2": lim["gate_area"],
           "diode": DIODE_CELL, "diode_diff_area_um2": lim["diode_diff_area"],
           "side_area_per_um": 2 * rule.thickness, "limit_bare": lim["bare"], "limit_one_diode": lim["diode"],
           "limit_name": case.limit, "factor": case.factor, **asdict(d),
           "routed_met1_um": round(met1_um, 2), "diff_on_net_um2": round(diff_on_net, 6),
           "rule_required": round(rule.ratio(diff_on_net), 2),
           "openroad_ratio": ours.ratio if ours else None, "openroad_required": ours.required if ours else None,
           "violating_nets": violating, "repair_found": [int(n) for n in grt_found], "route_drc": int(drc[-1]) if drc else None,
           "diodes_on_net": diodes, "diodes_inserted": len(inserted),
           "gate_placement": back.get("instances", {}).get(GATE_INST),
           "expect_violation": case.expect_violation, "ok": ok, "reason": why[0] if why else "",
           "seconds": round(seconds, 1)}
    (wd / "result.json").write_text(json.dumps(res, indent=1) + "\n")
    ratio = f"{ours.ratio:.2f}/{ours.required:.2f}" if ours else "none"
    print(f"ANTENNA {case.name} [{profile}] run={d.run_um:.1f}um predicted={d.predicted_ratio:.2f} "
          f"openroad={ratio} violating={','.join(violating) or 'none'} diodes={len(diodes)} "
          f"drc={drc[-1] if drc else '?'} ({seconds:.1f}s) {'PASS ' + said if ok else 'FAIL ' + why[0]}")
    for w in why[1:]:
        print(f"  also: {w}")
    print(f"CHECK-COMPLETE antenna {case.name} {profile}")
    return 0 if ok else 1


# ---------------------------------------------------------------- damaged copies
def _pin_block(lef: str, cell: str, pin: str) -> tuple[int, int]:
    m = re.search(rf"^MACRO {cell}\s*$(.*?)^END {cell}\s*$", lef, re.M | re.S)
    if not m:
        raise NoVerdict(f"no MACRO {cell}")
    p = re.search(rf"^\s*PIN {pin}\s*$(.*?)^\s*END {pin}\s*$", m.group(1), re.M | re.S)
    if not p:
        raise NoVerdict(f"no PIN {pin} in {cell}")
    return m.start(1) + p.start(1), m.start(1) + p.end(1)


def _edit_pin(lef: str, cell: str, pin: str, keyword: str, new) -> str:
    """The pin's `keyword value ;` line replaced by new(value) (None: deleted)."""
    a, b = _pin_block(lef, cell, pin)
    body = lef[a:b]
    m = re.search(rf"^(\s*){keyword}\s+([\d.]+)\s*;\s*\n", body, re.M)
    if not m:
        raise NoVerdict(f"{cell}/{pin} has no {keyword}: nothing to damage")
    v = new(float(m.group(2)))
    line = "" if v is None else f"{m.group(1)}{keyword} {v:.6f}  ;\n"
    return lef[:a] + body[:m.start()] + line + body[m.end():] + lef[b:]


DAMAGES = {
    # the gate OpenROAD must see: without it the long wire violates nothing
    "no-gate-area": (f"ANTENNAGATEAREA of {GATE_CELL}/{GATE_PIN} removed",
                     lambda t: _edit_pin(t, GATE_CELL, GATE_PIN, "ANTENNAGATEAREA", lambda v: None)),
    # a gate area 2 % off either way: the just-inside wire (1 % under the limit) ends up past it,
    # the just-past wire (1 % over) inside it
    "gate-area-low": (f"ANTENNAGATEAREA of {GATE_CELL}/{GATE_PIN} 2 % low",
                      lambda t: _edit_pin(t, GATE_CELL, GATE_PIN, "ANTENNAGATEAREA", lambda v: v * 0.98)),
    "gate-area-high": (f"ANTENNAGATEAREA of {GATE_CELL}/{GATE_PIN} 2 % high",
                       lambda t: _edit_pin(t, GATE_CELL, GATE_PIN, "ANTENNAGATEAREA", lambda v: v * 1.02)),
    # the diode's diffusion: without it a diode repairs nothing (repair_antennas refuses it)
    "no-diode-area": (f"ANTENNADIFFAREA of {DIODE_CELL}/{DIODE_PIN} removed",
                      lambda t: _edit_pin(t, DIODE_CELL, DIODE_PIN, "ANTENNADIFFAREA", lambda v: None)),
    # beyond the PWL's step the limit moves 400 per um^2 of diffusion, so the diode edge cases
    # (1 % = 27 ratio units either side of 2687) resolve the diode's area to about +-30 %:
    # half of it puts the just-inside wire past the limit, double it the just-past wire inside
    "diode-area-half": (f"ANTENNADIFFAREA of {DIODE_CELL}/{DIODE_PIN} halved",
                        lambda t: _edit_pin(t, DIODE_CELL, DIODE_PIN, "ANTENNADIFFAREA", lambda v: v / 2)),
    "diode-area-double": (f"ANTENNADIFFAREA of {DIODE_CELL}/{DIODE_PIN} doubled",
                          lambda t: _edit_pin(t, DIODE_CELL, DIODE_PIN, "ANTENNADIFFAREA", lambda v: v * 2)),
}


def damage(kind: str, lef: Path, out: Path) -> int:
    if kind not in DAMAGES:
        raise NoVerdict(f"unknown damage '{kind}' (kinds: {' '.join(DAMAGES)})")
    if not lef.is_file():
        raise NoVerdict(f"missing input {lef}")
    what, edit = DAMAGES[kind]
    text = edit(lef.read_text())
    out.parent.mkdir(parents=True, exist_ok=True)
    tmp = out.with_name(out.name + ".tmp")   # written whole, then renamed: never half a LEF
    tmp.write_text(text)
    os.replace(tmp, out)
    print(f"ANTENNA damage {kind}: {what} -> {out}")
    return 0


# ---------------------------------------------------------------- the report
PROFILES = ["relaxed", "minimum"]


def report(runs: Path, out: Path) -> int:
    R = {}
    for p in PROFILES:
        for c in CASES:
            f = runs / p / c / "result.json"
            if not f.exists():
                raise NoVerdict(f"missing result {f} (run make antenna-route first)")
            R[p, c] = json.loads(f.read_text())
    v = R[PROFILES[0], "violation"]
    L = ["# Antenna data in a routed block", "",
         f"`make antenna-route` (`flows/antenna/route.py`; `make antenna-report` rewrites this file): OpenROAD 26Q2",
         f"`check_antennas` with the kit tech LEF's rules on the spare gate input {v['gate']}, driven from",
         f"the top-level input `{v['net']}` (no diffusion) through a {v['layer']} wire: a horizontal run from the pin's",
         f"centre to the near edge of A and one jog of {v['jog_um']:.2f} um near the gate (routing layers {ROUTING_LAYERS},",
         f"fixed placement, seeds {SEED}). Rule: ANTENNADIFFSIDEAREARATIO, side area {v['side_area_per_um']:.2f} um^2 per um",
         "of wire over the gate area against PWL(diffusion on the net). Diode master: the smallest,",
         f"{v['diode']} (the PWL steps from 400 to 2609 at 0.0225 um^2, then adds only 400 per um^2).", "",
         "| figure | " + " | ".join(PROFILES) + " |", "|---|" + "---|" * len(PROFILES)]
    rows = [(f"{GATE_PIN} ANTENNAGATEAREA (um^2, our LEF)", lambda r: f"{r['gate_area_um2']:.6f}"),
            (f"{v['diode']} ANTENNADIFFAREA (um^2)", lambda r: f"{r['diode_diff_area_um2']:.6f}"),
            ("allowed ratio, no diffusion", lambda r: f"{r['limit_bare']:.2f}"),
            ("allowed ratio, one diode", lambda r: f"{r['limit_one_diode']:.2f}")]
    for name, f in rows:
        L.append(f"| {name} | " + " | ".join(f(R[p, "violation"]) for p in PROFILES) + " |")
    L += ["", "Cases: `violation` / `repaired` at the geometric mean of the two limits (2.6x the limit without",
          f"a diode, 1/2.6 of it with one); the edge cases {EDGE:.0%} either side of a limit, without / with one diode of",
          "ours placed by the test. Run: as placed; predicted: the ratio of run and jog; routed: the met1",
          "centre-line length on the net and the diodes on it, read back from the routed database;",
          "OpenROAD: its ratio / required ratio for the pin.", "",
          "| case | profile | run um | predicted | routed met1 um | OpenROAD | violating nets | diodes | route DRC | verdict |",
          "|---|---|---|---|---|---|---|---|---|---|"]
    for c in CASES:
        for p in PROFILES:
            r = R[p, c]
            ort = f"{r['openroad_ratio']:.2f} / {r['openroad_required']:.2f}" if r["openroad_ratio"] is not None else "none"
            dio = f"{len(r['diodes_on_net'])}" + (f" (inserted {r['diodes_inserted']})" if CASES[c].repair else "")
            L.append(f"| {c} | {p} | {r['run_um']:.2f} | {r['predicted_ratio']:.2f} | {r['routed_met1_um']:.2f} | {ort} | "
                     f"{', '.join(r['violating_nets']) or 'none'} | {dio} | {r['route_drc']} | "
                     f"{'PASS' if r['ok'] else 'FAIL ' + r['reason']} |")
    out.parent.mkdir(parents=True, exist_ok=True)
    tmp = out.with_name(out.name + ".tmp")
    tmp.write_text("\n".join(L) + "\n")
    os.replace(tmp, out)
    print(f"ANTENNA report -> {out}")
    return 0


def main(argv: list[str]) -> int:
    try:
        if argv[:1] == ["check"] and len(argv) >= 4:
            opts = dict(zip(argv[4::2], argv[5::2]))
            if len(argv[4:]) % 2 or set(opts) - {"--lef", "--droute-end-iter"}:
                raise NoVerdict(f"bad options {' '.join(argv[4:])} (--lef LEF, --droute-end-iter N)")
            lef = Path(opts["--lef"]).resolve() if "--lef" in opts else None
            it = opts.get("--droute-end-iter")
            if it is not None and not it.isdigit():
                raise NoVerdict(f"--droute-end-iter {it}: not a count")
            return check(argv[1], Path(argv[2]).resolve(), Path(argv[3]).resolve(), lef,
                         int(it) if it is not None else None)
        if argv[:1] == ["damage"] and len(argv) == 4:
            return damage(argv[1], Path(argv[2]), Path(argv[3]))
        if argv[:1] == ["report"] and len(argv) == 3:
            return report(Path(argv[1]), Path(argv[2]))
        print(__doc__.split("\n\n")[1])
        return 2
    except NoVerdict as e:
        print(f"ANTENNA error: {e}")
        return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
