#!/usr/bin/env python3
"""Fault harness: damaged copies of our views must FAIL the same checks that sign off the clean ones.

Usage: $PYTHON_EXE flows/faults/faults.py --run BUILD/PROFILE WORKDIR PROFILE CLASS   (CLASS or `clean`)
       $PYTHON_EXE flows/faults/faults.py --records BUILD/PROFILE WORKDIR REPORTS PROFILE
       $PYTHON_EXE flows/faults/faults.py BUILD/PROFILE WORKDIR REPORTS PROFILE CELL  (one cell, every class)
       $PYTHON_EXE flows/faults/faults.py --targets BUILD/PROFILE PROFILE  (cells the harness damages, for make)
       $PYTHON_EXE flows/faults/faults.py --classes PROFILE  (`clean` and the classes of the profile, for make)
       $PYTHON_EXE flows/faults/faults.py --table REPORTS OUT.md [SHORT.md] PROFILE...  (catch table)
       $PYTHON_EXE flows/faults/faults.py --copy CLASS BUILD/PROFILE CELL OUTDIR  (one damaged copy:
              OUTDIR/<profile>/, for a check of make test to judge; exit 2 if nothing was damaged)

Batched (issue 22): --run damages every target cell with one class into ONE profile folder
(WORKDIR/<class>/<profile>/) and runs each of the class's checks ONCE over all of them -- DRC in
one batch layout (flows/drc, markers attributed by instance box), LVS in one Magic session and
one netgen process, the .mag check, `wicktap check` and `wicktap redundancy` once over the
folder -- each giving one verdict per cell (WORKDIR/results/<class>.json); `clean` does the same
with the undamaged cells under every check. --records then writes one record per target cell.

Which cells: every cell *family* (cell name without its trailing `_<n>`, so a new family is
covered the moment it appears in cells.txt) is represented by its first member on the minimum
profile and its last member on the relaxed profile.
Which damage: every class below is tried on every target cell of every profile it is meant
for; a class whose damage finds nothing to damage in a cell is "n/a" there -- unless the cell
matches a REQUIRED pattern for that class, then it is NOT-APPLIED (the harness' assumptions
no longer hold: a failure).  Classes (issue-3 numbers):
  1  space_li/poly/diff  a space cut below the rule          -> Magic drc(full) + KLayout deck, row__<cell>
  -  rail_mcon           one VPWR rail mcon trimmed to mcon.size x (mcon.size - 5 nm)
                                                              -> Magic drc(full) + KLayout deck, alone__<cell>
                         (in row__<cell> its MX twin's full cut on the shared rail covers it)
  -  rail_mcons          every mcon of the VGND rail removed  -> `wicktap check` (template edge); LVS
                         cannot see it where no device hangs on that rail (a diode)
  2  node_contacts       minimum profile: the only cut of a node (signal pin over diff,
                         else poly; n-tap; p-tap; gate)       -> LVS (GDS)
  3  node_contacts       relaxed profile: all cuts of a doubled node -> LVS (GDS)
  4  one_of_pair         relaxed: one cut of a two-cut connection -> `wicktap redundancy --against`
                         the undamaged library's report: more single-cut connections FAIL
  7  lef_pin_moved       one li1 pin RECT moved (met1 if no li1 pin) -> `wicktap check`
  9  lef_edited          a LEF edited by hand (SIZE one site wider) -> `wicktap check`, the
                         LEF read against the GDS (its SIZE against the areaid box)
  -  met1_over_pin       met1 over the li1 of the first signal pin    -> `wicktap check` (pin access)
  -  out_label           signal pin label + pin shape removed      -> LVS
  -  ref_ports_swapped   the first two ports of the hand-written reference's .SUBCKT line
                         exchanged (a copy the LVS reads)           -> LVS (port order)
  -  verilog_ports_swapped  the first two ports of <cell>.v's module header exchanged -> LVS
  -  lef_pins_swapped    the first two PIN blocks of <cell>.lef exchanged -> LVS
  -  lef_pin_kind        a signal pin's LEF DIRECTION turned around (else a ground pin's USE
                         made POWER)                                -> LVS (the views' ports)
  -  mag_contact         one contact rect line removed from <cell>.mag (the signal pin's
                         ndiffc/pdiffc when there is one)         -> .mag view check
  -  mag_ports_swapped   the numbers of ports 1 and 2 exchanged in <cell>.mag -> .mag view check
                         (its LVS: the extraction's port order against the reference)
  -  mag_locali          one locali rect line removed from <cell>.mag -> .mag view check
  5, 6, 8 need logic cells / Liberty: pending (listed in the table).
Three outcomes per (damage, cell, check): every check gives each cell a verdict -- pass, fail
(it ran to its end and its verdict says no, with its reasons) or error (no verdict: a crash, a
missing end marker, report, result or input file, an exit status of 2 or more).  For every
fault the clean copy must PASS the check (else NO-BASELINE) and the damaged copy must FAIL it
for the reason its class names (CAUGHT: the kit rule of the narrowed space -- li.3, poly.2,
difftap.3 -- or of the trimmed cut -- ct.1_a, Magic mcon.1 -- in each DRC tool, the LVS
mismatch of that cell, the XOR of the damaged .mag layer, the CHECK-FAIL line of that cell,
more single-cut connections than the undamaged library).  A pass is MISSED, a fail for another reason WRONG-REASON, an error on either copy
ERROR: all three are failures of the record, never a catch.  Prints
  FAULT <issue> <class> <cell> <profile> caught-by=<check> result=<R> verdict=<V>   # what was damaged
(V: the check's verdict in short, e.g. "Magic drc(full): 2 x li.3", "netgen: Netlists do not
match.") and writes one record per cell (faults/harness/<cell>); exit 1 unless every applied
fault is CAUGHT.  flows/faults/selftest.py shows an error (a dead Magic, a missing result, a
missing input) and a fail for another reason each turn the record red.
"""
from __future__ import annotations

import json
import re
import shutil
import sys
import time
from dataclasses import dataclass
from pathlib import Path
from typing import Callable

import klayout.db as db

HERE = Path(__file__).resolve().parent
FLOWS = HERE.parent
sys.path.insert(0, str(FLOWS / "lib"))
from flowlib import Check, REPO, hand_cdl, run  # noqa: E402

L = {"nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
     "li": (67, 20), "li_label": (67, 5), "li_pin": (67, 16), "mcon": (67, 44), "met1": (68, 20),
     "met1_label": (68, 5), "met1_pin": (68, 16)}
POWER = {"VPWR", "VGND", "VPB", "VNB"}
STEP_NM = 5              # the kit's grid: a damage "just past" a rule is one step beyond it
PY = sys.executable
WICKTAP = REPO / "target/release/wicktap"
# Damage classes whose catch lives in another make-test target (their own damaged copies there).
ELSEWHERE = [("5", "logic function wrong (Verilog vs layout)",
              "flows/logic: fault-logic-swap_a1_b1-*-caught, fault-logic-cut_series-*-caught"),
             ("6", "Liberty timing/function edited",
              "flows/char: fault-char-delay-halved-caught, fault-char-lib-edited-caught, fault-char-sta-broken-caught"),
             ("8", "Liberty pin vs LEF pin mismatch",
              "crates/views liberty::readback::a_damaged_liberty_is_caught (unit-tests)")]


# ---------------------------------------------------------------- GDS damage operations
def reg(cell: db.Cell, name: str) -> db.Region:
    return db.Region(cell.begin_shapes_rec(cell.layout().layer(*L[name]))).merged()


def replace(cell: db.Cell, name: str, region: db.Region):
    li = cell.layout().layer(*L[name])
    cell.shapes(li).clear()
    cell.shapes(li).insert(region)


def signal_labels(cell: db.Cell) -> list[tuple[str, db.Point]]:
    lay = cell.layout()
    return [(s.text.string, db.Point(s.text.trans.disp.x, s.text.trans.disp.y))
            for s in cell.shapes(lay.layer(*L["li_label"])).each()
            if s.is_text() and s.text.string not in POWER]


def narrow_space(layer: str, gap: int, search: int) -> Callable[[db.Cell], str]:
    """Grow one shape of `layer` toward its closest neighbour until the gap is `gap` nm.

    The gap's direction comes from the facing edges (horizontal edges: a vertical gap), never
    from the pair's box: a square box (gap == facing length) would otherwise be read the wrong
    way and the fill would bridge the two shapes -- a short, not a narrowed space."""
    def op(cell: db.Cell) -> str:
        r = reg(cell, layer)
        pairs = sorted(r.space_check(search, False, db.Metrics.Projection).each(),
                       key=lambda ep: ep.distance())
        for ep in pairs:
            a, b = ep.first, ep.second
            d = ep.distance()
            if d <= gap:
                continue
            if a.dx() == 0 and b.dx() == 0:                # vertical edges: a horizontal gap
                lo, hi = max(min(a.y1, a.y2), min(b.y1, b.y2)), min(max(a.y1, a.y2), max(b.y1, b.y2))
                if hi <= lo:
                    continue
                fill = db.Box(a.x1, lo, b.x1 - gap, hi) if a.x1 < b.x1 else db.Box(b.x1 + gap, lo, a.x1, hi)
            elif a.dy() == 0 and b.dy() == 0:              # horizontal edges: a vertical gap
                lo, hi = max(min(a.x1, a.x2), min(b.x1, b.x2)), min(max(a.x1, a.x2), max(b.x1, b.x2))
                if hi <= lo:
                    continue
                fill = db.Box(lo, a.y1, hi, b.y1 - gap) if a.y1 < b.y1 else db.Box(lo, b.y1 + gap, hi, a.y1)
            else:
                continue
            replace(cell, layer, r + db.Region(fill))
            return f"{layer} space {d}nm -> {gap}nm at {fill}"
        return ""
    return op


def _remove_licons(cell: db.Cell, hit: db.Region, what: str) -> str:
    if hit.is_empty():
        return ""
    lic = db.Region(cell.shapes(cell.layout().layer(*L["licon"])))
    replace(cell, "licon", lic - hit)
    n = hit.count()
    return f"removed {'the only licon' if n == 1 else f'all {n} licons'} of {what}"


def signal_contacts(cell: db.Cell) -> str:
    """All licons of the first signal pin's node (over diff; over poly if it has no diff contact)."""
    li = reg(cell, "li")
    lic = db.Region(cell.shapes(cell.layout().layer(*L["licon"])))
    for over in ("diff", "poly"):          # an output (drain contacts) first, else an input's gate
        for label, pt in signal_labels(cell):
            net_li = db.Region([p for p in li.each() if p.inside(pt)])
            hit = lic.interacting(net_li).interacting(reg(cell, over))
            if not hit.is_empty():
                return _remove_licons(cell, hit, f"node {label} over {over}")
    return ""


def gate_contacts(cell: db.Cell) -> str:
    """Every licon on poly (gate contacts)."""
    lic = db.Region(cell.shapes(cell.layout().layer(*L["licon"])))
    return _remove_licons(cell, lic.interacting(reg(cell, "poly")) - lic.interacting(reg(cell, "diff")),
                          "the gate node(s) on poly")


def tap_contacts(inside_nwell: bool) -> Callable[[db.Cell], str]:
    def op(cell: db.Cell) -> str:
        lic = db.Region(cell.shapes(cell.layout().layer(*L["licon"])))
        taps = reg(cell, "tap") & reg(cell, "nwell") if inside_nwell else reg(cell, "tap") - reg(cell, "nwell")
        return _remove_licons(cell, lic.interacting(taps), "the n-tap node" if inside_nwell else "the p-tap node")
    return op


def one_of_pair(cell: db.Cell) -> str:
    """Remove one licon of a connection (lower island + li1 island) that has exactly/at least two;
    prefer a signal pin's node."""
    lic = db.Region(cell.shapes(cell.layout().layer(*L["licon"])))
    li = reg(cell, "li")
    # the redundancy checker's islands: S/D diffusion (diff minus poly), tap, poly
    lower = [dp for r in ((reg(cell, "diff") - reg(cell, "poly")).merged(), reg(cell, "tap"), reg(cell, "poly"))
             for dp in r.each()]
    sig = [pt for _, pt in signal_labels(cell)]
    groups = []
    for lp in li.each():
        for dp in lower:
            cuts = [c for c in lic.interacting(db.Region(lp)).interacting(db.Region(dp)).each()]
            if len(cuts) >= 2:
                groups.append((not any(lp.inside(p) for p in sig), cuts))
    if not groups:
        return ""
    groups.sort(key=lambda g: g[0])
    cut = groups[0][1][0]
    replace(cell, "licon", lic - db.Region(cut))
    return f"removed 1 of {len(groups[0][1])} licons of one connection at {cut.bbox().center()}"


def rail_mcons(cell: db.Cell, net: str) -> list:
    """The mcon shapes of the rail `net` (VPWR or VGND): those inside the met1 pin shape that
    carries the net's met1 label -- the template's rail, one cut per site."""
    lay = cell.layout()
    pts = [db.Point(s.text.trans.disp.x, s.text.trans.disp.y) for s in cell.shapes(lay.layer(*L["met1_label"])).each()
           if s.is_text() and s.text.string == net]
    rail = db.Region([p for p in reg(cell, "met1_pin").each() if any(p.inside(pt) for pt in pts)])
    if rail.is_empty():
        return []
    return [s for s in cell.shapes(lay.layer(*L["mcon"])).each()
            if not s.is_text() and (db.Region(s.polygon) - rail).is_empty()]


def trim_rail_mcon(net: str, size: int, step: int) -> Callable[[db.Cell], str]:
    """The first (leftmost) mcon of the rail `net`, drawn `size` x `size` nm (the kit's mcon
    size), trimmed at its top edge by `step` nm: one grid step under the size rule in y.
    A first rail cut of another size is an error of the plan (the template draws every rail
    cut at the kit size), never a damage of another kind."""
    def op(cell: db.Cell) -> str:
        cuts = sorted(rail_mcons(cell, net), key=lambda s: (s.bbox().left, s.bbox().bottom))
        if not cuts:
            return ""
        b = cuts[0].bbox()
        if not cuts[0].is_box() or b.width() != size or b.height() != size:
            raise SystemExit(f"{cell.name}: the first {net} rail mcon {b} is not a {size} x {size} nm box (mcon.size)")
        cuts[0].box = db.Box(b.left, b.bottom, b.right, b.top - step)
        return f"{net} rail mcon {b} trimmed to {b.width()} x {b.height() - step} nm (mcon.size {size} nm)"
    return op


def remove_rail_mcons(net: str) -> Callable[[db.Cell], str]:
    """Every mcon of the rail `net` removed: its met1 and li1 rails no longer touch."""
    def op(cell: db.Cell) -> str:
        cuts = rail_mcons(cell, net)
        if not cuts:
            return ""
        shapes = cell.shapes(cell.layout().layer(*L["mcon"]))
        gone = db.Region([s.polygon for s in cuts])
        rest = db.Region(shapes) - gone
        shapes.clear()
        shapes.insert(rest)
        return f"removed {'the only mcon' if len(cuts) == 1 else f'all {len(cuts)} mcons'} of the {net} rail"
    return op


def met1_over_pin(cell: db.Cell) -> str:
    """A met1 bar over every li1 pin shape of the first signal pin reached through li1 only (a
    pin with met1 of its own is reached on its met1, so covering its li1 blocks nothing)."""
    lay = cell.layout()
    on_met1 = {s.text.string for s in cell.shapes(lay.layer(*L["met1_label"])).each() if s.is_text()}
    sig = [s for s in signal_labels(cell) if s[0] not in on_met1]
    if not sig:
        return ""
    label, pt = sig[0]
    pins = [p for p in reg(cell, "li_pin").each() if p.inside(pt)]
    if not pins:
        return ""
    lay = cell.layout()
    li = db.Region(cell.begin_shapes_rec(lay.layer(*L["li"]))).merged()
    net = db.Region([p for p in li.each() if p.inside(pt)])
    m1 = cell.shapes(lay.layer(*L["met1"]))
    for p in net.each():
        m1.insert(p)
    return f"met1 laid over the li1 of pin {label}"


def drop_label(cell: db.Cell) -> str:
    """Delete the first signal pin's texts and the pin shapes under them, on li1 and on met1
    (a pin with met1 of its own keeps its name through a met1 label alone)."""
    sig = signal_labels(cell)
    if not sig:
        return ""
    label = sig[0][0]
    lay = cell.layout()
    n_pins = 0
    for lab, pin in (("li_label", "li_pin"), ("met1_label", "met1_pin")):
        texts, pins = cell.shapes(lay.layer(*L[lab])), cell.shapes(lay.layer(*L[pin]))
        hits = [s for s in texts.each() if s.is_text() and s.text.string == label]
        pts = [db.Point(s.text.trans.disp.x, s.text.trans.disp.y) for s in hits]
        pin_hits = [s for s in pins.each() if any(s.polygon and s.polygon.inside(p) for p in pts)]
        for s in pin_hits:
            pins.erase(s)
        for s in hits:
            texts.erase(s)
        n_pins += len(pin_hits)
    return f"removed text {label} and {n_pins} pin shape(s) (li1 and met1)"


# ---------------------------------------------------------------- other views: damage on a copy
def lef_move_pin(d: Path, cell: str) -> str:
    f = d / f"{cell}.lef"
    lines = f.read_text().splitlines(keepends=True)
    cand = {}
    layer = pin = None
    for i, l in enumerate(lines):
        s = l.split()
        if s[:1] == ["PIN"]:
            pin = s[1]
        elif s[:1] == ["END"] and len(s) > 1 and s[1] == pin:
            pin = None
        elif s[:1] == ["LAYER"]:
            layer = s[1]
        elif s[:1] == ["RECT"] and pin and layer in ("li1", "met1"):
            cand.setdefault(layer, (i, pin))
    if not cand:
        return ""
    layer = "li1" if "li1" in cand else "met1"
    i, pin = cand[layer]
    v = lines[i].split()
    x0, x1 = float(v[1]) + 0.05, float(v[3]) + 0.05
    lines[i] = re.sub(r"RECT\s+\S+\s+(\S+)\s+\S+", f"RECT {x0:.3f} \\1 {x1:.3f}", lines[i], count=1)
    f.write_text("".join(lines))
    return f"{layer} pin {pin} RECT moved +0.050 um in x"


def lef_edit(d: Path, cell: str) -> str:
    f = d / f"{cell}.lef"
    t = f.read_text()
    m = re.search(r"SIZE (\d+\.\d+) BY", t)
    if not m:
        return ""
    f.write_text(t.replace(m.group(0), f"SIZE {float(m.group(1)) + 0.46:.3f} BY", 1))
    return f"SIZE {m.group(1)} -> {float(m.group(1)) + 0.46:.3f} (hand edit)"


def _mag_sections(lines):
    cur = None
    for i, l in enumerate(lines):
        m = re.match(r"<< (\S+) >>", l)
        if m:
            cur = m.group(1)
        elif l.startswith("rect ") and cur:
            yield i, cur, [int(v) for v in l.split()[1:5]]


def mag_remove_contact(d: Path, cell: str) -> str:
    f = d / f"{cell}.mag"
    lines = f.read_text().split("\n")
    contacts = ("ndiffc", "pdiffc", "nsubdiffcont", "psubdiffcont", "polycont")
    labels = [l.split() for l in lines if l.startswith("flabel locali")]
    pins = [[int(v) for v in s[3:7]] for s in labels if s[-1] not in POWER]
    rects = [(i, t, r) for i, t, r in _mag_sections(lines) if t in contacts]
    inside = [(i, t, r) for i, t, r in rects for p in pins
              if p[0] <= r[0] and r[2] <= p[2] and p[1] <= r[1] and r[3] <= p[3]]
    pick = (inside or rects or [None])[0]
    if pick is None:
        return ""
    i, t, r = pick
    del lines[i]
    f.write_text("\n".join(lines))
    return f"removed '{t}' rect {r}{' under a signal pin' if inside else ''}"


def mag_remove_locali(d: Path, cell: str) -> str:
    f = d / f"{cell}.mag"
    lines = f.read_text().split("\n")
    rects = [(i, r) for i, t, r in _mag_sections(lines) if t == "locali"]
    if not rects:
        return ""
    i, r = rects[len(rects) // 2]
    del lines[i]
    f.write_text("\n".join(lines))
    return f"removed 'locali' rect {r}"


def mag_ports_swapped(d: Path, cell: str) -> str:
    """The numbers of ports 1 and 2 exchanged in <cell>.mag (every `port N` line of either)."""
    f = d / f"{cell}.mag"
    lines = f.read_text().split("\n")
    names = {}
    for i, l in enumerate(lines[1:], 1):
        m = re.match(r"port (\d+) ", l)
        if m and lines[i - 1].startswith("flabel "):
            names.setdefault(int(m.group(1)), lines[i - 1].split()[-1])
    if 1 not in names or 2 not in names:
        return ""
    swap = {"1": "2", "2": "1"}
    lines = [re.sub(r"^port ([12]) ", lambda m: f"port {swap[m.group(1)]} ", l) for l in lines]
    f.write_text("\n".join(lines))
    return f".mag port numbers of {names[1]} (1) and {names[2]} (2) exchanged"


def _swap(text: str, a: re.Match, b: re.Match) -> str:
    """`text` with the spans of matches a and b (a before b) exchanged."""
    return text[:a.start()] + b.group(0) + text[a.end():b.start()] + a.group(0) + text[b.end():]


# The reference and the views each list the cell's ports in one order (flows/lvs/ports.py); these
# damage one list and the cell's LVS must fail naming the ports. The hand-written reference is
# copied into the damaged folder (REF_DIR, which the LVS then reads instead of tests/cases).
REF_DIR = "ref"


def ref_ports_swapped(d: Path, cell: str, profile: str) -> str:
    """The first two ports of the reference's `.SUBCKT` line exchanged (a copy of the hand CDL
    the LVS reads for this profile)."""
    src = hand_cdl(REPO / "tests/cases", cell, profile)
    ref = d / REF_DIR
    ref.mkdir(exist_ok=True)
    lines = src.read_text().splitlines(keepends=True)
    for i, l in enumerate(lines):
        f = l.split()
        if len(f) >= 4 and f[0].lower() == ".subckt" and f[1] == cell:
            lines[i] = " ".join(f[:2] + [f[3], f[2]] + f[4:]) + "\n"
            (ref / f"{cell}.cdl").write_text("".join(lines))
            return f"reference .SUBCKT ports {f[2]} and {f[3]} exchanged"
    return ""


def verilog_ports_swapped(d: Path, cell: str) -> str:
    """Two ports of <cell>.v's module header exchanged: the first two signals, or where the cell
    has fewer, the first two supplies (inside `ifdef USE_POWER_PINS`: a swap across the two
    groups would leave a header that no longer compiles without the define)."""
    f = d / f"{cell}.v"
    t = f.read_text()
    m = re.search(rf"module {re.escape(cell)} \((.*?)`ifdef USE_POWER_PINS(.*?)`endif", t, re.S)
    if not m:
        return ""
    for g in (1, 2):
        names = list(re.finditer(r"\b[A-Za-z_]\w*\b", m.group(g)))
        if len(names) >= 2:
            a, b = names[0], names[1]
            f.write_text(t[:m.start(g)] + _swap(m.group(g), a, b) + t[m.end(g):])
            return f"Verilog header ports {a.group(0)} and {b.group(0)} exchanged"
    return ""


def lef_pins_swapped(d: Path, cell: str) -> str:
    """The first two PIN blocks of the MACRO exchanged in <cell>.lef."""
    f = d / f"{cell}.lef"
    t = f.read_text()
    pins = list(re.finditer(r"^(\s*)PIN (\S+)\n.*?^\1END \2\n", t, re.S | re.M))
    if len(pins) < 2:
        return ""
    f.write_text(_swap(t, pins[0], pins[1]))
    return f"LEF PIN blocks {pins[0].group(2)} and {pins[1].group(2)} exchanged"


def lef_pin_kind(d: Path, cell: str) -> str:
    """The first signal pin's DIRECTION turned around in <cell>.lef (INPUT <-> OUTPUT); a cell
    without one gets its first GROUND pin's USE turned to POWER."""
    f = d / f"{cell}.lef"
    t = f.read_text()
    m = re.search(r"^(\s*)PIN (\S+)\n(?:(?!^\1END).)*?DIRECTION (INPUT|OUTPUT) ;", t, re.S | re.M)
    if m:
        new = "OUTPUT" if m.group(3) == "INPUT" else "INPUT"
        i = m.end() - len(f"{m.group(3)} ;")
        f.write_text(t[:i] + f"{new} ;" + t[m.end():])
        return f"LEF pin {m.group(2)} DIRECTION {m.group(3)} -> {new}"
    m = re.search(r"^(\s*)PIN (\S+)\n(?:(?!^\1END).)*?USE GROUND ;", t, re.S | re.M)
    if not m:
        return ""
    f.write_text(t[:m.end() - len("GROUND ;")] + "POWER ;" + t[m.end():])
    return f"LEF pin {m.group(2)} USE GROUND -> POWER"


# ---------------------------------------------------------------- checks: the sign-off's own batch scripts
# Every check runs ONCE over all cells of a class (a profile folder holding every damaged copy
# of that class) and gives one Verdict per cell, attributed by the check itself: DRC by the
# layout's instance box in the batch layout (flows/drc), LVS and the .mag check by the cell's
# own extraction and netgen report, `wicktap check` by the cell named on its CHECK-FAIL line,
# `wicktap redundancy --against` by the REDUNDANCY-PASS/FAIL line naming the cell.
@dataclass
class Verdict:
    outcome: str                     # pass | fail | error (no verdict: crash, marker or file missing)
    reasons: list                    # the check's findings (fail) or why it has no verdict (error)
    value: int | None = None         # a measured figure (redundancy: the cell's single-cut count)

    def to_json(self):
        return {"outcome": self.outcome, "reasons": self.reasons, "value": self.value}


def from_check(chk: Check) -> Verdict:
    """A sign-off Check (not yet finished) as a Verdict: no verdict -> error; a check that
    finished and found something (errors > 0) -> fail; finished with nothing found -> pass;
    a check that never said it finished (ok unset) and found nothing is no verdict either."""
    if chk.no_verdict:
        return Verdict("error", list(chk.detail) or ["no verdict"])
    if chk.errors > 0:
        return Verdict("fail", list(chk.detail))
    if chk.ok:
        return Verdict("pass", list(chk.detail))
    return Verdict("error", list(chk.detail) + ["the check reached no verdict (neither ok nor a finding)"])


# where a path is quoted in a reason, its file name alone (the table carries no paths)
_PATH = re.compile(r"(?:/[^\s/,;:()'\"\[\]]+)+/([^\s/,;:()'\"\[\]]+)")


def no_paths(s: str) -> str:
    return _PATH.sub(r"\1", s)


def run_tool(cmd: list[str], log: Path) -> tuple[int, str]:
    """flowlib.run (registered as a running step, so a hang is named), (exit code, log)."""
    r = run(cmd, log)
    return r.rc, r.log


class BatchCheck:
    name = "?"

    def run(self, prof: Path, cells: list[str], wd: Path, ctx) -> dict[str, Verdict]:
        raise NotImplementedError

    def applies(self, cell: str) -> bool:
        return True

    def describe(self, hit: list[str], rest: list[str]) -> str:
        """A fail's reasons in short, for the catch table, in the check's own words (no paths):
        those that caught the damage (`hit`), or, where none did, the others."""
        return f"{self.name}: " + "; ".join(no_paths(r) for r in (hit or rest)[:3])

    def verdict_text(self, v: Verdict, pattern: str | None = None) -> str:
        """The verdict in one short deterministic line: PASS, the fail's reasons (those matching
        `pattern` -- the ones that caught the damage -- where there are any), or the error's
        first reasons."""
        if v.outcome == "pass":
            return f"{self.name}: PASS"
        if v.outcome == "error":
            return f"{self.name}: ERROR (" + no_paths("; ".join(v.reasons[:2]))[:240] + ")"
        hit = [r for r in v.reasons if pattern and re.search(pattern, r)]
        return self.describe(hit, [r for r in v.reasons if r not in hit])


class DrcCheck(BatchCheck):
    """Magic or KLayout on the test layout `layout` (a build_layouts name pattern) of each cell;
    every cell's layout goes into one batch layout (run_drc builds it once per class)."""

    def __init__(self, tool: str, layout: str):
        self.tool, self.layout = tool, layout
        self.name = f"{tool}-drc:{layout.split('__')[0]}"

    def applies(self, cell: str) -> bool:
        sys.path.insert(0, str(FLOWS / "drc"))
        from build_layouts import layout_names
        return self.layout.format(cell=cell) in layout_names([cell])

    def rules(self, reasons: list[str]) -> dict[str, int]:
        """{rule: marker count} of the reasons (Magic: `<why> (<rule>)  x<n> boxes`, one reason
        per why text, several per rule; the deck: `<rule> : <why>  x<n>  @um ...`)."""
        out: dict[str, int] = {}
        for r in reasons:
            m = re.match(r"^.*\(([^()]+)\)\s+x(\d+) boxes" if self.tool == "magic" else r"^(\S+) :.*?\s+x(\d+)\s+@um", r)
            k, n = (m.group(1), int(m.group(2))) if m else (no_paths(r)[:60], 1)
            out[k] = out.get(k, 0) + n
        return out

    def describe(self, hit, rest):
        """"Magic drc(full): 2 x li.3" / "KLayout deck: 1 x li.3": markers x rule of the rules
        that caught the damage, then how many other rules the copy breaks too (a grown shape
        may break more than its space)."""
        what = "Magic drc(full)" if self.tool == "magic" else "KLayout deck"
        main, other = (self.rules(hit), self.rules(rest)) if hit else (self.rules(rest), {})
        other = {k: v for k, v in other.items() if k not in main}
        text = f"{what}: " + ", ".join(f"{n} x {k}" for k, n in sorted(main.items()))
        if other:
            text += f" (and {sum(other.values())} x {len(other)} other rule{'s' if len(other) > 1 else ''})"
        return text


def run_drc(checks: list[DrcCheck], prof: Path, cells: list[str], wd: Path, ctx) -> dict[str, dict[str, Verdict]]:
    """All DRC checks of a class in one batch layout: one Magic and/or one KLayout run."""
    sys.path[:0] = [str(FLOWS / "drc")]
    from build_layouts import build
    import magic_drc
    import klayout_drc
    want = {(ck, c): ck.layout.format(cell=c) for ck in checks for c in cells if ck.applies(c)}
    out = {ck.name: {} for ck in checks}
    for ck in checks:
        for c in cells:
            if (ck, c) not in want:
                out[ck.name][c] = Verdict("error", [f"no {ck.layout} layout for {c}"])
    names = list(dict.fromkeys(want.values()))
    if not names:
        return out
    lay = wd / "layouts"
    try:
        build(prof, lay, names, batch_only=True)
    except (SystemExit, Exception) as e:          # a layout that cannot be built: no verdict
        for (ck, c) in want:
            out[ck.name][c] = Verdict("error", [f"batch layout not built: {e}"])
        return out
    mod = {"magic": magic_drc, "klayout": klayout_drc}
    records = {tool: mod[tool].run_batch(lay / "layouts.gds", lay / "layouts.tsv", wd / "drc", ctx["profile"])
               for tool in dict.fromkeys(ck.tool for ck in checks)}
    for (ck, c), name in want.items():
        chk = records[ck.tool].get(name)
        out[ck.name][c] = from_check(chk) if chk else Verdict("error", [f"no {ck.tool} record for {name}"])
    return out


class LvsCheck(BatchCheck):
    name = "lvs"

    def run(self, prof, cells, wd, ctx):
        sys.path[:0] = [str(FLOWS / "lvs")]
        import lvs
        # the hand-written references (a missing one is a missing input: no verdict)
        checks = lvs.run_batch([(prof / f"{c}.gds", c) for c in cells], ctx.get("cdl", REPO / "tests/cases"),
                               wd / "lvs", ctx["profile"])
        out = {c: from_check(checks[c]) for c in cells}
        for c, v in out.items():
            # a mismatch's counts from netgen's report ("Number of nets: 7 **Mismatch** |... 6")
            rep = wd / "lvs" / "netgen" / f"{c}.lvs.out"
            if v.outcome == "fail" and rep.exists():
                v.reasons += [f"count mismatch: {k} {a} vs {b}" for k, a, b in re.findall(
                    r"^Number of (\w+): (\d+) \*\*Mismatch\*\*\s*\|Number of \w+: (\d+)", rep.read_text(errors="replace"), re.M)]
        return out

    def describe(self, hit, rest):
        """"netgen: Netlists do not match. (nets 7 vs 6)" -- its final line and the counts its
        report marks as mismatched -- or the port check's findings (a device-less cell)."""
        reasons = hit + rest
        final = [r for r in reasons if r.startswith("Final result")]
        if final:
            counts = [r[len("count mismatch: "):] for r in reasons if r.startswith("count mismatch: ")]
            return "netgen: " + final[0][len("Final result:"):].strip() + (f" ({', '.join(counts)})" if counts else "")
        return "netgen port check: " + "; ".join(no_paths(r) for r in (hit or rest)[:2])


class MagCheck(BatchCheck):
    name = "mag-view"

    def describe(self, hit, rest):
        """"mag view: xor licon: ..." -- the XOR of the .mag against the GDS, its DRC or LVS."""
        return "mag view: " + "; ".join(no_paths(r) for r in (hit or rest)[:2])

    def run(self, prof, cells, wd, ctx):
        sys.path[:0] = [str(FLOWS / "lvs")]
        import mag_view
        checks = mag_view.run(prof, wd / "mag", ctx["profile"])
        return {c: from_check(checks[c]) if c in checks else Verdict("error", [f"no record for {c}"]) for c in cells}


class WicktapCheck(BatchCheck):
    """`wicktap check` over the folder: a cell fails with the CHECK-FAIL lines naming it."""
    name = "wicktap-check"

    def run(self, prof, cells, wd, ctx):
        # wicktap check --out takes the parent of <profile>/
        rc, log = run_tool([str(WICKTAP), "check", "--profile", ctx["profile"], "--out", str(prof.parent)],
                           wd / "wicktap-check.out")
        fails = re.findall(r"^CHECK-FAIL \[\S+\] (\S+): (.*)$", log, re.M)
        m = re.search(r"^wicktap check: (\d+) cells, (\d+) errors", log, re.M)
        stray = [f"{c}: {w}" for c, w in fails if c not in cells]
        # exit 1: ran to its end, findings; exit 0: none; anything else (2: an input missing or
        # unreadable) is no verdict, and so is an exit status that disagrees with the findings
        if "WICKTAP-CHECK-DONE" not in log.splitlines() or m is None or int(m.group(1)) != len(cells) \
                or int(m.group(2)) != len(fails) or stray or rc != (1 if fails else 0):
            said = [l for l in log.splitlines() if l.startswith("wicktap: error:")][-1:]
            why = [f"no verdict (rc={rc}, end marker/count missing or a failure naming no cell of the run: "
                   f"{stray[:2]}){': ' + said[0] if said else ''}, see {wd / 'wicktap-check.out'}"]
            return {c: Verdict("error", why) for c in cells}
        return {c: Verdict("fail" if any(f == c for f, _ in fails) else "pass",
                           [w for f, w in fails if f == c]) for c in cells}

    def describe(self, hit, rest):
        return "wicktap check: " + "; ".join(no_paths(r) for r in (hit or rest)[:2])


class RedundancyCheck(BatchCheck):
    """`wicktap redundancy --against`: the checker's own verdict per cell. Its baseline is the
    report the same command writes from the undamaged library (ctx["build"]); a cell of the
    folder with more single-cut (non-rail) connections than its row there FAILS, naming the
    connections that are single now. Exit 1 with findings, 0 without; the report, a row or a
    GDS missing is exit 2, no verdict."""
    name = "redundancy"

    def run(self, prof, cells, wd, ctx):
        wd.mkdir(parents=True, exist_ok=True)
        base = wd / "redundancy-baseline.md"
        rc, log = run_tool([str(WICKTAP), "redundancy", "--profile", ctx["profile"], "--out", str(Path(ctx["build"]).parent)],
                           wd / "redundancy-baseline.out")
        if rc != 0:
            return {c: Verdict("error", [f"no baseline report (rc={rc}): {log.strip().splitlines()[-1:]}"]) for c in cells}
        base.write_text(log)
        log_path = wd / "redundancy.out"
        rc, log = run_tool([str(WICKTAP), "redundancy", "--profile", ctx["profile"], "--out", str(prof.parent),
                            "--against", str(base)], log_path)
        lines = re.findall(r"^REDUNDANCY-(PASS|FAIL) \[\S+\] (\S+): (.*)$", log, re.M)
        m = re.search(r"^wicktap redundancy: (\d+) cells, (\d+) with more", log, re.M)
        fails = {c for v, c, _ in lines if v == "FAIL"}
        seen = [c for _, c, _ in lines]
        if "REDUNDANCY-DONE" not in log.splitlines() or m is None or int(m.group(1)) != len(cells) \
                or int(m.group(2)) != len(fails) or sorted(seen) != sorted(cells) or rc != (1 if fails else 0):
            said = [l for l in log.splitlines() if l.startswith("wicktap: error:")][-1:]
            why = [f"no verdict (rc={rc}, end marker/count missing or cells not judged once each)"
                   f"{': ' + said[0] if said else ''}, see {log_path}"]
            return {c: Verdict("error", why) for c in cells}
        return {c: Verdict(v.lower(), [w]) for v, c, w in lines}

    def describe(self, hit, rest):
        return "redundancy: " + "; ".join(no_paths(r) for r in (hit or rest)[:2])


def run_checks(checks: list[BatchCheck], prof: Path, cells: list[str], wd: Path, ctx) -> dict[str, dict[str, Verdict]]:
    """Every check of a class over every cell of the folder: {check name: {cell: Verdict}}."""
    out = {}
    drc = [ck for ck in checks if isinstance(ck, DrcCheck)]
    # a crash of a check's code is no verdict for its cells, never a catch
    if drc:
        try:
            out.update(run_drc(drc, prof, cells, wd, ctx))
        except Exception as e:
            out.update({ck.name: {c: Verdict("error", [f"DRC batch crashed: {e!r}"]) for c in cells} for ck in drc})
    for ck in checks:
        if not isinstance(ck, DrcCheck):
            try:
                out[ck.name] = ck.run(prof, cells, wd, ctx)
            except Exception as e:
                out[ck.name] = {c: Verdict("error", [f"{ck.name} crashed: {e!r}"]) for c in cells}
    return out


# ---------------------------------------------------------------- the classes
@dataclass
class Damage:
    name: str
    issue: str
    kind: str                 # gds | lef | mag | v (a view beside the GDS) | ref (the hand-written reference)
    op: Callable
    checks: list
    # per check name: what its FAIL must say to count as catching this damage (a regex over the
    # check's failure lines): the rule of the damaged layer, the LVS mismatch, the XOR of the layer
    reasons: dict
    profiles: tuple = ("relaxed", "minimum")
    required: str = ""        # regex of cell names on which it MUST find something to damage


MAGIC_ROW, KL_ROW = DrcCheck("magic", "row__{cell}"), DrcCheck("klayout", "row__{cell}")
# alone__<cell>: the cell in one row, no copy of itself on its rails (build_layouts.py); a tap by itself
MAGIC_ALONE, KL_ALONE = DrcCheck("magic", "alone__{cell}"), DrcCheck("klayout", "alone__{cell}")
LVS, MAG, WICKTAP_CHECK, REDUNDANCY = LvsCheck(), MagCheck(), WicktapCheck(), RedundancyCheck()
TAPS = r"__tap_\d+$"
TIES = r"__tie(hi|lo)_\d+$"
LOGIC = r"^(?!.*__(tap|tie(hi|lo)|fill|decap|diode)_)"   # every other family: logic cells with signal pins


RULES_TSV = REPO / "crates/tech/src/rules.tsv"


def rule_field(name: str, column: str) -> str:
    """Column `column` of rule `name` in the generator's rule table (columns by its header)."""
    rows = [l.split("\t") for l in RULES_TSV.read_text().splitlines() if l.strip()]
    head = [h.lstrip("# ") for h in next(r for r in rows if r[0].lstrip("# ") == "name")]
    for r in rows:
        if r[0] == name:
            return r[head.index(column)]
    raise SystemExit(f"no rule {name} in {RULES_TSV}")


def kit_rule(name: str) -> str:
    """The kit rule id of rule `name` in the generator's rule table."""
    return rule_field(name, "kit_id")


def kit_minimum(name: str) -> int:
    """The kit's figure of rule `name` in nm (the `minimum` column: what both DRC tools check)."""
    return int(rule_field(name, "minimum"))


def magic_id(kid: str) -> str:
    """A kit rule id as Magic's tech file spells it: diffusion diff/tap.N (the deck difftap.N),
    the mcon rules mcon.N (the deck ct.N, its ct.1 split into ct.1_a minimum / ct.1_b maximum)."""
    kid = kid.replace("difftap.", "diff/tap.")
    m = re.fullmatch(r"ct\.(\d+)(_[ab])?", kid)
    return f"mcon.{m.group(1)}" if m else kid


def drc_rule(rule: str, magic: DrcCheck = MAGIC_ROW, klayout: DrcCheck = KL_ROW) -> dict:
    """The kit rule that a damage breaks (rules.tsv `rule` -> its kit id), as each DRC tool names
    it, for the checks `magic` and `klayout`: Magic's why ends in `(<id>)` (magic_id), the KLayout
    deck's category description starts with `<id> :`."""
    kid = kit_rule(rule)
    return {magic.name: rf"\({re.escape(magic_id(kid))}\)\s+x\d+ boxes", klayout.name: rf"^{re.escape(kid)} :"}


def port_order_reason(what: str, prefix: str = "") -> str:
    """The cell LVS's finding that `what` (the extraction, the cdl/lef/verilog view) lists the
    ports in another order than the reference, naming two ports out of place (lvs/ports.py);
    `prefix`: a regex the check puts before the LVS's own line (the .mag check's `lvs(netgen): `)."""
    return rf"^{prefix}port order: {re.escape(what)} \(.*\) differs from the reference \.SUBCKT \(.*\): \S+, \S+ out of place$"


# an LVS mismatch of the cell: netgen's final line says no match, or (a device-less cell) the
# port check names a port or node
LVS_MISMATCH = r"^Final result: (?!(Circuits|Netlists) match uniquely\.\s*$)|^port |^orphan node|^substrate node|^port set"
DAMAGES = [
    # a space narrowed below its kit rule must be caught by that rule (li.3, poly.2, difftap.3), in
    # both tools; another rule alone (a sliver under li.1 that the grown shape leaves) is WRONG-REASON
    Damage("space_li", "1", "gds", narrow_space("li", 100, 3000), [MAGIC_ROW, KL_ROW], drc_rule("li.space"), required=r"."),
    Damage("space_poly", "1", "gds", narrow_space("poly", 150, 1000), [MAGIC_ROW, KL_ROW], drc_rule("poly.space"),
           required=r"__tie(hi|lo)_([2-9]|\d\d+)$|__fill_([2-9]|\d\d+)$|__decap_"),
    Damage("space_diff", "1", "gds", narrow_space("diff", 200, 1500), [MAGIC_ROW, KL_ROW], drc_rule("diff.space"),
           required=TIES + r"|__decap_|" + LOGIC),
    # a VPWR rail cut one grid step under the mcon size: in row__ it lies under its MX twin's
    # full cut (same x), so only the cell's alone__ layout shows it -- caught by the size rule
    # (ct.1_a; Magic mcon.1) in both tools. Its just-inside case is the clean copy: every rail
    # cut at exactly the size, which must pass both on the same layout.
    Damage("rail_mcon", "-", "gds", trim_rail_mcon("VPWR", kit_minimum("mcon.size"), STEP_NM), [MAGIC_ALONE, KL_ALONE],
           drc_rule("mcon.size", MAGIC_ALONE, KL_ALONE), required=r"."),
    # every cut of the VGND rail gone: no DRC rule asks for a rail cut, and where no device
    # terminal hangs on the rail (a diode) LVS matches too -- the template check owns it
    Damage("rail_mcons", "-", "gds", remove_rail_mcons("VGND"), [WICKTAP_CHECK],
           {WICKTAP_CHECK.name: r"^no mcon shape at Rect \{ x0: \d+, y0: -\d+, x1: \d+, y1: \d+ \} \(template edge\)$"},
           required=r"."),
    Damage("signal_contacts", "2/3", "gds", signal_contacts, [LVS], {LVS.name: LVS_MISMATCH}, required=TIES + "|" + LOGIC),
    Damage("gate_contacts", "2/3", "gds", gate_contacts, [LVS], {LVS.name: LVS_MISMATCH},
           required=TIES + r"|__decap_|" + LOGIC),
    Damage("ntap_contacts", "2/3", "gds", tap_contacts(True), [LVS, MAGIC_ALONE],
           {LVS.name: r"^orphan node .* with nwell", MAGIC_ALONE.name: r"\(nwell\.4\)"}, required=TAPS),
    Damage("ptap_contacts", "2/3", "gds", tap_contacts(False), [LVS], {LVS.name: r"^substrate node .* is not a port net"},
           required=TAPS),
    Damage("out_label", "-", "gds", drop_label, [LVS], {LVS.name: LVS_MISMATCH}, required=TIES + "|" + LOGIC),
    Damage("one_of_pair", "4", "gds", one_of_pair, [REDUNDANCY],
           {REDUNDANCY.name: r"^\d+ single-cut connections \(baseline \d+\); single now: \S"},
           profiles=("relaxed",), required=TIES + r"|__tap_2$"),
    Damage("lef_pin_moved", "7", "lef", lef_move_pin, [WICKTAP_CHECK],
           {WICKTAP_CHECK.name: r"^LEF pin \S+ \S+ .* has no matching GDS pin shape"}, required=r"."),
    # required on ties only: a gate whose every pin carries met1 of its own (relaxed nand2_4)
    # has no li1-only pin to cover; where a gate has one, it is damaged and must be caught
    Damage("met1_over_pin", "-", "gds", met1_over_pin, [WICKTAP_CHECK], {WICKTAP_CHECK.name: r"^pin \S+ has no L1M1 access spot"},
           required=TIES),
    # read by `wicktap check` as the GDS it describes (not cmp'ed against its source)
    Damage("lef_edited", "9", "lef", lef_edit, [WICKTAP_CHECK],
           {WICKTAP_CHECK.name: r"^LEF SIZE Some\(\(\"[0-9.]+\", \"[0-9.]+\"\)\) differs from the GDS areaid box"}, required=r"."),
    # a port order or a port's direction/use differing between the reference and a view: the
    # cell's LVS names the ports (flows/lvs/ports.py); every cell has two ports or more
    Damage("ref_ports_swapped", "-", "ref", ref_ports_swapped, [LVS],
           {LVS.name: port_order_reason("the extraction")}, required=r"."),
    Damage("verilog_ports_swapped", "-", "v", verilog_ports_swapped, [LVS],
           {LVS.name: port_order_reason("the verilog view")}, required=r"."),
    Damage("lef_pins_swapped", "-", "lef", lef_pins_swapped, [LVS],
           {LVS.name: port_order_reason("the lef view")}, required=r"."),
    Damage("lef_pin_kind", "-", "lef", lef_pin_kind, [LVS], {LVS.name: r"^port \S+ (direction|use) differs: .*lef"},
           required=r"."),
    Damage("mag_contact", "-", "mag", mag_remove_contact, [MAG], {MAG.name: r"^xor licon:"},
           required=TIES + "|" + TAPS + r"|__decap_|" + LOGIC),
    Damage("mag_ports_swapped", "-", "mag", mag_ports_swapped, [MAG],
           {MAG.name: port_order_reason("the extraction", r"lvs\(\w+\): ")}, required=r"."),
    Damage("mag_locali", "-", "mag", mag_remove_locali, [MAG], {MAG.name: r"^xor li1:"}, required=r"."),
]
CLEAN = "clean"


def family(cell: str) -> str:
    m = re.match(r"^(.*)_\d+$", cell)
    return m.group(1) if m else cell


def targets(cells: list[str], profile: str) -> list[str]:
    """The damaged cells of a profile: every family's first member (smallest: the minimum profile,
    single cuts) or last member (largest: the relaxed profile, doubled cuts), in cells.txt order.
    Together the two profiles cover both ends of every family (CI time: see flows/README.md)."""
    fam: dict[str, list[str]] = {}
    for c in cells:
        fam.setdefault(family(c), []).append(c)
    pick = {"minimum": lambda m: [m[0]], "relaxed": lambda m: [m[-1]]}.get(profile, lambda m: [m[0], m[-1]])
    return [c for m in fam.values() for c in dict.fromkeys(pick(m))]


def classes(profile: str) -> list[Damage]:
    return [d for d in DAMAGES if profile in d.profiles]


def make_dir(src: Path, dst: Path, cells: list[str], d: Damage | None) -> dict[str, str]:
    """Profile folder dst holding a copy of every cell (cells.txt, wicktap.gds, <cell>.*), the
    damage `d` applied to each; a cell with nothing to damage is left out. Returns
    {cell: what was damaged} for the cells in the folder ('clean' without d)."""
    shutil.rmtree(dst, ignore_errors=True)
    dst.mkdir(parents=True)
    merged = db.Layout()
    done = {}
    for cell in cells:
        lay = db.Layout(); lay.read(str(src / f"{cell}.gds"))
        c = lay.cell(cell)
        if c is None:          # no copy to damage is a failure of the run, never "n/a"
            raise SystemExit(f"{cell} not in {src / (cell + '.gds')}")
        msg = "clean"
        if d and d.kind == "gds":
            c.flatten(True)
            msg = d.op(c)
            if not msg:
                continue
        for ext in ("lef", "mag", "cdl", "v"):
            if (src / f"{cell}.{ext}").exists():
                shutil.copy(src / f"{cell}.{ext}", dst)
        if d and d.kind != "gds":
            # a `ref` damage edits a copy of the hand-written reference of the profile (dst.name)
            msg = d.op(dst, cell, dst.name) if d.kind == "ref" else d.op(dst, cell)
            if not msg:
                for ext in ("lef", "mag", "cdl", "v"):
                    (dst / f"{cell}.{ext}").unlink(missing_ok=True)
                continue
        lay.write(str(dst / f"{cell}.gds"))
        merged.dbu = lay.dbu
        merged.create_cell(cell).copy_tree(c)
        done[cell] = msg
    merged.write(str(dst / "wicktap.gds"))
    (dst / "cells.txt").write_text("".join(f"{c}\n" for c in done))
    return done


def run_class(prof: Path, wd: Path, profile: str, name: str, cells: list[str]) -> dict:
    """One class (or CLEAN) over `cells`: the damaged folder, then each of its checks once.
    Returns {"class", "seconds", "cells": {cell: {"msg", "checks": {check: Verdict json}}}};
    a cell the damage finds nothing in has msg "" and no checks."""
    t0 = time.monotonic()
    ctx = {"profile": profile, "build": prof}
    if name == CLEAN:
        d, checks = None, list({ck.name: ck for dd in classes(profile) for ck in dd.checks}.values())
    else:
        d = next(x for x in DAMAGES if x.name == name)
        checks = d.checks
    folder = wd / name / profile               # wicktap's CLI takes <out>/<profile>/
    applied = make_dir(prof, folder, cells, d)
    if d and d.kind == "ref":                  # the LVS reads the damaged references
        ctx["cdl"] = folder / REF_DIR
    # the clean copy goes under every check of every class (its rail cuts exactly at the kit's
    # mcon size on the alone__ layout: the just-inside case of rail_mcon); a damaged class
    # under its own checks
    verdicts = run_checks(checks, folder, list(applied), wd / name / "run", ctx) if applied else {}
    res = {"class": name, "profile": profile, "seconds": time.monotonic() - t0, "cells": {}}
    for c in cells:
        res["cells"][c] = {"msg": applied.get(c, ""),
                           "checks": {ck: v[c].to_json() for ck, v in verdicts.items() if c in v}}
    return res


def result_path(wd: Path, name: str) -> Path:
    return wd / "results" / f"{name}.json"


def run_and_save(prof: Path, wd: Path, profile: str, name: str, cells: list[str]) -> int:
    out = result_path(wd, name)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.unlink(missing_ok=True)          # a run that dies leaves no result, never an old one
    res = run_class(prof, wd, profile, name, cells)
    tmp = out.with_suffix(".tmp")
    tmp.write_text(json.dumps(res, indent=1))
    tmp.replace(out)
    n = sum(1 for v in res["cells"].values() if v["msg"])
    print(f"FAULT-RUN {profile} {name}: {n} of {len(cells)} cells, {res['seconds']:.1f}s -> {out}")
    print(f"FAULT-RUN-COMPLETE {name}")
    return 0


def _verdict(j) -> Verdict | None:
    return Verdict(j["outcome"], j["reasons"], j.get("value")) if j else None


def records(prof: Path, wd: Path, reports: Path, profile: str, cells: list[str]) -> int:
    """One record per target cell (faults/harness/<cell>) from the class runs' results: for
    every class and check, the clean copy must PASS and the damaged copy FAIL for the reason
    the class names. A missing result, a check without verdict (error) on either copy or a
    fail for another reason is never a catch: each makes the record fail."""
    loaded = {}
    for name in [CLEAN] + [d.name for d in classes(profile)]:
        p = result_path(wd, name)
        try:
            loaded[name] = json.loads(p.read_text())
        except (OSError, ValueError):
            loaded[name] = None
    clean = loaded[CLEAN]
    rc = 0
    for cell in cells:
        chk = Check("faults", "harness", cell, profile)
        rows = []          # (damage, check name, result, verdict, what was damaged)
        for d in classes(profile):
            res = loaded[d.name]
            entry = (res or {}).get("cells", {}).get(cell)
            if entry is None:
                rows.append((d, "-", "ERROR", f"no result from the {d.name} run ({result_path(wd, d.name).name})", "-"))
                continue
            chk.seconds += res["seconds"] / max(1, len(res["cells"]))
            msg = entry["msg"]
            if not msg:
                must = bool(d.required and re.search(d.required, cell))
                rows.append((d, "-", "NOT-APPLIED" if must else "n/a", "-", "nothing to damage"))
                continue
            for ck in d.checks:
                base = _verdict(((clean or {}).get("cells", {}).get(cell) or {}).get("checks", {}).get(ck.name))
                bad = _verdict(entry["checks"].get(ck.name))
                pat = d.reasons[ck.name]
                if base is None or bad is None:
                    res_, text = "ERROR", f"{ck.name}: no verdict recorded for the " + ("clean" if base is None else "damaged") + " copy"
                elif base.outcome == "error":
                    res_, text = "ERROR", "clean copy: " + ck.verdict_text(base)
                elif bad.outcome == "error":
                    res_, text = "ERROR", ck.verdict_text(bad)
                elif base.outcome != "pass":
                    res_, text = "NO-BASELINE", "clean copy: " + ck.verdict_text(base)
                elif bad.outcome == "pass":
                    res_, text = "MISSED", ck.verdict_text(bad)
                elif any(re.search(pat, r) for r in bad.reasons):
                    res_, text = "CAUGHT", ck.verdict_text(bad, pat)
                else:
                    res_, text = "WRONG-REASON", ck.verdict_text(bad) + f" [wanted: {pat}]"
                rows.append((d, ck.name, res_, text.replace("|", "/").replace("   # ", " # "), msg))
        for d, by, res_, text, msg in rows:
            line = f"FAULT {d.issue} {d.name} {cell} {profile} caught-by={by} result={res_} verdict={text}   # {msg}"
            print(line)
            chk.detail.append(line)
            chk.errors += res_ not in ("CAUGHT", "n/a")
        applied = [r for r in rows if r[2] != "n/a"]
        chk.ok = bool(applied)
        print(f"faults {cell} [{profile}]: {sum(r[2] == 'CAUGHT' for r in rows)}/{len(applied)} caught, "
              f"{len(rows) - len(applied)} n/a")
        rc |= chk.finish(reports, echo_detail=False)
    return rc


def main(prof: str, workdir: str, reports: str, profile: str, cell: str) -> int:
    """Every class on one cell, then its record (a single cell re-run: the same batch code)."""
    prof_p, wd = Path(prof).resolve(), (Path(workdir) / cell).resolve()
    shutil.rmtree(wd, ignore_errors=True)
    if not (prof_p / f"{cell}.gds").exists():
        chk = Check("faults", "harness", cell, profile, errors=1, detail=[f"{cell}.gds not in {prof_p}"])
        return chk.finish(Path(reports))
    for name in [CLEAN] + [d.name for d in classes(profile)]:
        run_and_save(prof_p, wd, profile, name, [cell])
    return records(prof_p, wd, Path(reports), profile, [cell])


# ---------------------------------------------------------------- catch table
ROW_RE = re.compile(r"^FAULT (\S+) (\S+) (\S+) (\S+) caught-by=(\S+) result=(\S+) verdict=(.*?)   # (.*)$")


def table(reports: Path, out: Path, short: Path | None, profiles: list[str]) -> int:
    """The catch table from the sign-off's fault records: `out` one line per (damage, cell,
    profile, check) with the verdict that caught it and what was damaged; `short` (the
    committed reports/faults.md) the same rows without what was damaged -- no paths, no times,
    so that a run of the same cells writes the same file."""
    rows, missing = [], []
    for p in profiles:
        for f in sorted((reports / p / "checks").glob("faults__harness__*.json")):
            r = json.loads(f.read_text())
            got = [m.groups() for m in map(ROW_RE.match, r["detail"]) if m]
            if len(got) != len(r["detail"]):
                missing.append(f.name)
            rows += got
    order = {d.name: i for i, d in enumerate(DAMAGES)}
    prof_order = {p: i for i, p in enumerate(profiles)}
    rows.sort(key=lambda r: (order.get(r[1], 99), prof_order.get(r[3], 9), r[2], r[4]))
    na = sum(r[5] == "n/a" for r in rows)
    rows = [r for r in rows if r[5] != "n/a"]
    counts = {}
    for r in rows:
        counts[r[5]] = counts.get(r[5], 0) + 1
    tally = ", ".join(f"{v} {k}" for k, v in sorted(counts.items())) + \
        f" ({na} (damage, cell, profile) combinations not applicable: nothing of that kind in the cell)"
    if missing:
        tally += f"; records with lines that are no catch-table row: {', '.join(missing)}"
    pend = [f"| {i} | {n} | - | - | - | ELSEWHERE | {why} |" for i, n, why in ELSEWHERE]
    out.parent.mkdir(parents=True, exist_ok=True)
    head = ["| issue | damage | profile | cell | catching check | result | verdict | what was damaged |",
            "|---|---|---|---|---|---|---|---|"]
    body = [f"| {i} | {n} | {p} | {c} | {by} | {res} | {v} | {msg} |" for i, n, c, p, by, res, v, msg in rows]
    out.write_text("# fault catch table\n\nGenerated by `flows/faults/faults.py --table` from the sign-off's "
                   "fault records.\n\n" + "\n".join(head + body + [p.replace("| - | ELSEWHERE |", "| - | ELSEWHERE | - |") for p in pend])
                   + f"\n\n{tally}\n")
    if short:
        lines = ["# fault catch table (short)", "",
                 "GENERATED -- do not edit. Copy of `build/reports/faults-short.md`, written by "
                 "`flows/faults/faults.py --table` at the end of `make signoff`; the full table "
                 "(with what was damaged in each copy) is `build/reports/faults.md`.", "",
                 "One row per damaged copy and check. CAUGHT: the check ran to its end and failed for "
                 "the reason its damage class names; the verdict column is that check's own verdict "
                 "(the reasons that caught it first). MISSED (it passed), WRONG-REASON (it failed for "
                 "another reason), ERROR (no verdict on the clean or the damaged copy: a crash, no end "
                 "marker, a missing input or result), NO-BASELINE (the clean copy failed) and "
                 "NOT-APPLIED (nothing to damage where there must be) each fail the cell's record.", "",
                 "| issue | damage | profile | cell | catching check | result | verdict |",
                 "|---|---|---|---|---|---|---|"]
        lines += [f"| {i} | {n} | {p} | {c.replace('wicktap__', '')} | {by} | {res} | {v} |"
                  for i, n, c, p, by, res, v, msg in rows]
        lines += pend
        lines += ["", tally]
        short.write_text("\n".join(lines) + "\n")
    print(f"FAULT-TABLE {out}: {tally}")
    return 0


if __name__ == "__main__":
    if sys.argv[1] == "--targets":
        cells = [c for c in (Path(sys.argv[2]) / "cells.txt").read_text().split()]
        print(" ".join(targets(cells, sys.argv[3])))
        sys.exit(0)
    if sys.argv[1] == "--classes":
        print(" ".join([CLEAN] + [d.name for d in classes(sys.argv[2])]))
        sys.exit(0)
    if sys.argv[1] == "--table":
        short = Path(sys.argv[4]) if len(sys.argv) > 4 and sys.argv[4].endswith(".md") else None
        sys.exit(table(Path(sys.argv[2]), Path(sys.argv[3]), short, sys.argv[5 if short else 4:]))
    if sys.argv[1] == "--copy":          # --copy CLASS BUILD/PROFILE CELL OUTDIR
        d = next((x for x in DAMAGES if x.name == sys.argv[2]), None)
        if d is None:
            print(f"faults: error: no damage class {sys.argv[2]}")
            sys.exit(2)
        prof_p = Path(sys.argv[3]).resolve()
        try:
            done = make_dir(prof_p, Path(sys.argv[5]).resolve() / prof_p.name, [sys.argv[4]], d)
        except (SystemExit, RuntimeError) as e:    # no copy to judge (the cell missing, the plan broken)
            print(f"faults: error: {e}")
            sys.exit(2)
        if sys.argv[4] not in done:
            print(f"faults: error: {d.name} finds nothing to damage in {sys.argv[4]}")
            sys.exit(2)
        print(f"FAULT-COPY {d.name} {sys.argv[4]} {prof_p.name}: {done[sys.argv[4]]}")
        sys.exit(0)
    if sys.argv[1] in ("--run", "--records"):
        prof_p, wd = Path(sys.argv[2]).resolve(), Path(sys.argv[3]).resolve()
        cells = targets([c for c in (prof_p / "cells.txt").read_text().split()],
                        sys.argv[4] if sys.argv[1] == "--run" else sys.argv[5])
        if sys.argv[1] == "--run":          # --run BUILD/PROFILE WORKDIR PROFILE CLASS
            sys.exit(run_and_save(prof_p, wd, sys.argv[4], sys.argv[5], cells))
        sys.exit(records(prof_p, wd, Path(sys.argv[4]), sys.argv[5], cells))   # --records ... REPORTS PROFILE
    sys.exit(main(*sys.argv[1:6]))
