#!/usr/bin/env python3
"""Pin access by OpenROAD's own detailed router: can a block reach every signal pin?

Usage ($PYTHON_EXE, from the repo root):
  access.py LEF CELLS.TXT WORKDIR [--damage CELL]
  access.py LEF CELLS.TXT WORKDIR --edge CELL below|at

Renders a design holding every cell with signal pins twice (a row in R0 and a row in MX,
cells abutted as a placer leaves them), each pin on its own top-level net, then runs
OpenROAD `pin_access` (TritonRoute's pin-access stage, met1..met5, the hd tracks) and
reads its DRT-0073 "No access point" errors. Prints `ACCESS <cell> <orient> <pin> FAIL` per
miss, `ACCESS cells=N pins=N unreachable=M PASS|FAIL` and `CHECK-COMPLETE access`. Three
outcomes: exit 0 every pin is reachable; 1 a FAIL (pin_access ran to its end, some pin has no
access point); 2 an ERROR, no verdict (`ACCESS ERROR ...`: a missing input, OpenROAD died or
printed no end marker, an error of its own other than DRT-0073, a cell not in the LEF).
--damage CELL checks a copy of the LEF in which a met1 OBS covers CELL's first signal pin
(every li1 RECT of it grown by 0.2 um, clipped to the cell box): make test runs it under
tests/expect-fail.sh, which takes only that pin's FAIL line for the catch.
--edge CELL below|at: the numeric gate underneath, met1 spacing (met1.space in
crates/tech/src/rules.tsv) between an access via's met1 pad and met1 blockage. A first run on
the clean CELL finds the access point pin_access prefers for its first signal pin (the pin must
be reachable: else NO-BASELINE, exit 2); a copy of the LEF then covers that pin with a met1 OBS
leaving one corridor along met1 through that point, the L1M1_PR pad (tech LEF) 5 nm nearer than
the rule to the OBS above and below it (below) or exactly at the rule (at); CELL alone in R0 and
MX is checked with it, with the verdict lines above (exit 1 if a pin is unreachable).
"""
from __future__ import annotations

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "lib"))
from flowlib import TECH_LEF, run, tcl_str  # noqa: E402
import os  # noqa: E402

# the hd platform's track pattern (li1..met5), as the block flow uses
TRACKS = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "platforms/sky130hd/make_tracks.tcl"
POWER = {"VPWR", "VGND", "VPB", "VNB"}
SITE_W, ROW_H = 0.46, 2.72
ROW_SITES = 120  # cells per row are packed up to this width


def macros(lef: str) -> dict[str, tuple[int, list[str]]]:
    """cell -> (width in sites, signal pin names) from a LEF."""
    out = {}
    for m in re.finditer(r"^MACRO (\S+)\s*\n(.*?)^END \1", lef, re.M | re.S):
        body = m.group(2)
        w = float(re.search(r"SIZE ([\d.]+) BY", body).group(1))
        pins = [p.group(1) for p in re.finditer(r"^\s*PIN (\S+)\s*\n(.*?)^\s*END \1", body, re.M | re.S)
                if p.group(1) not in POWER and "USE SIGNAL" in p.group(2)]
        out[m.group(1)] = (round(w / SITE_W), pins)
    return out


def render(cells: dict[str, tuple[int, list[str]]], wd: Path, lef: Path) -> tuple[Path, int]:
    ports, insts, places = [], [], []
    rows: list[list[tuple[str, str, int]]] = [[]]
    for ori in ("R0", "MX"):
        row_w = 0
        for c, (w, pins) in cells.items():
            if row_w + w > ROW_SITES:
                rows.append([])
                row_w = 0
            inst = f"u_{c}_{ori}"
            conns = []
            for p in pins:
                net = f"n_{c}_{ori}_{p}"
                ports.append(net)
                conns.append(f".{p}({net})")
            insts.append(f"  {c} {inst} ({', '.join(conns)});")
            rows[-1].append((inst, ori, row_w))
            row_w += w
        rows.append([])
    rows = [r for r in rows if r]
    # rows alternate R0/MX in OpenROAD; put each cell's row where its orientation lives
    v = wd / "access.v"
    v.write_text("module access_top (" + ", ".join(f"inout {p}" for p in ports) + ");\n"
                 + "\n".join(insts) + "\nendmodule\n")
    core_x, core_y = 10 * SITE_W, 4 * ROW_H
    n_rows = 2 * len(rows) + 2
    die_w = core_x * 2 + (ROW_SITES + 4) * SITE_W
    die_h = core_y * 2 + n_rows * ROW_H
    lines = []
    r0_row, mx_row = 0, 1
    for r in rows:
        ori = r[0][1]
        row = r0_row if ori == "R0" else mx_row
        for inst, o, x in r:
            lines.append(f"place_inst {inst} {core_x + x * SITE_W:.3f} {core_y + row * ROW_H:.3f} {o}")
        if ori == "R0":
            r0_row += 2
        else:
            mx_row += 2
    tcl = wd / "access.tcl"
    tcl.write_text(f"""read_lef {tcl_str(TECH_LEF)}
read_lef {tcl_str(lef)}
read_verilog {tcl_str(v)}
link_design access_top
initialize_floorplan -die_area {{0 0 {die_w:.2f} {die_h:.2f}}} -core_area {{{core_x:.2f} {core_y:.2f} {die_w - core_x:.2f} {die_h - core_y:.2f}}} -site unithd
source {tcl_str(TRACKS)}
proc place_inst {{name x y ori}} {{
  set i [[ord::get_db_block] findInst $name]
  $i setOrient $ori
  $i setLocation [ord::microns_to_dbu $x] [ord::microns_to_dbu $y]
  $i setPlacementStatus FIRM
}}
{chr(10).join(lines)}
place_pins -hor_layers met3 -ver_layers met2
check_placement -verbose
set_routing_layers -signal met1-met5
catch {{pin_access}} err
puts "PIN-ACCESS-RESULT $err"
# the access point pin_access chose for each signal pin, in the instance's own coordinates
# (nm, after its orientation): where the just-past / just-inside copies put their window
foreach inst [[ord::get_db_block] getInsts] {{
  foreach it [$inst getITerms] {{
    if {{[[$it getMTerm] getSigType] != "SIGNAL"}} continue
    foreach ap [$it getPrefAccessPoints] {{
      puts "PREF-AP [$inst getName] [[$it getMTerm] getName] [$ap getPoint] [[$ap getLayer] getName]"
    }}
  }}
}}
puts "ACCESS-TOOL-END"
""")
    return tcl, len(ports)


def damage(lef: str, cell: str) -> str:
    """A met1 obstruction over CELL's first signal pin: every li1 RECT of it grown by 0.2 um
    (no via pad on the pin fits), clipped to the cell box. (Only its first RECT covered left the
    pin reachable through its others: a neighbour pin under the grown box was then what failed.)"""
    body, pin = _first_signal_pin(lef, cell)
    boxes = _pin_obs(body, pin)
    text = "        LAYER met1 ;\n" + "".join(
        f"            RECT {a / 1000:.3f} {b / 1000:.3f} {c / 1000:.3f} {d / 1000:.3f} ;\n" for a, b, c, d in boxes)
    new = body.replace("    OBS\n", "    OBS\n" + text, 1) if "    OBS\n" in body else body + "    OBS\n" + text + "    END\n"
    print(f"ACCESS damage: met1 OBS over {cell}/{pin.group(1)} ({len(boxes)} RECTs: every li1 RECT of the pin "
          f"grown by 0.2 um, clipped to the cell box)")
    return lef.replace(body, new, 1)


def _pin_obs(body: str, pin, window=None) -> list[tuple[int, int, int, int]]:
    """Boxes (nm) of a met1 obstruction over every li1 RECT of `pin` grown by 0.2 um, clipped to
    the cell box, less `window` (a db.Box) if given."""
    import klayout.db as db
    w, h = (round(float(v) * 1000) for v in re.search(r"SIZE (\S+) BY (\S+) ;", body).groups())
    rects = []
    for sect in re.findall(r"LAYER li1 ;\s*((?:RECT [^;]+;\s*)+)", pin.group(2)):
        rects += [[round(float(v) * 1000) for v in r.split()] for r in re.findall(r"RECT ([^;]+);", sect)]
    if not rects:
        raise Broken(f"pin {pin.group(1)} has no li1 RECT")
    obs = db.Region([db.Box(*r).enlarged(200, 200) for r in rects]).merged() & db.Region(db.Box(0, 0, w, h))
    if window is not None:
        obs = (obs - db.Region(window)).merged()
    return sorted((b.left, b.bottom, b.right, b.top) for p in obs.each()
                  for b in (q.bbox() for q in p.decompose_trapezoids()))


def pin_access(lef: Path, names: list[str], wd: Path):
    """OpenROAD pin_access over `names` (R0 and MX rows) with `lef`. Returns (problem or None,
    cells with signal pins, pin count, misses [(cell, orient, pin)], preferred access points
    {(instance, pin): (x, y, layer)} in the instance's coordinates, nm)."""
    wd.mkdir(parents=True, exist_ok=True)
    all_m = macros(lef.read_text())
    missing = [c for c in names if c not in all_m]
    if missing:
        return f"cells not in {lef}: {' '.join(missing)}", {}, 0, [], {}
    cells = {c: all_m[c] for c in names if all_m[c][1]}
    tcl, npins = render(cells, wd, lef)
    # no seed to fix: pin_access and place_pins take none in OpenROAD 26Q2 (place_pins'
    # -random_seed is obsolete, its placement is not random); the cells are placed by hand
    r = run(["openroad", "-exit", "-no_init", "-threads", "2", str(tcl)], wd / "access.log", cwd=wd)
    if "ACCESS-TOOL-END" not in r.log:
        return f"openroad did not finish ({wd}/access.log)", cells, npins, [], {}
    if re.search(r"\[ERROR (?!DRT-0073)", r.log) or "[ERROR DPL" in r.log:
        return (f"openroad error other than DRT-0073 ({wd}/access.log)\n"
                + "\n".join(l for l in r.log.splitlines() if "[ERROR" in l)[:2000]), cells, npins, [], {}
    misses = re.findall(r"No access point for u_(\S+?)_(R0|MX)/(\S+) \(", r.log)
    if not misses and "Start pin access" not in r.log and "pin access" not in r.log.lower():
        return "pin access never ran", cells, npins, [], {}
    aps = {(i, p): (int(x), int(y), lay) for i, p, x, y, lay in
           re.findall(r"^PREF-AP (\S+) (\S+) (-?\d+) (-?\d+) (\S+)$", r.log, re.M)}
    return None, cells, npins, misses, aps


def verdict(cells, npins, misses) -> bool:
    for c, ori, p in misses:
        print(f"ACCESS {c} {ori} {p} FAIL")
    ok = not misses
    print(f"ACCESS cells={len(cells)} pins={npins} unreachable={len(misses)} {'PASS' if ok else 'FAIL'}")
    print("CHECK-COMPLETE access")
    return ok


class Broken(Exception):
    """No verdict: a missing input or a cell/pin the damage cannot be planted in (exit 2)."""


def _first_signal_pin(lef: str, cell: str):
    """(CELL's macro body in the LEF, the match of its first signal pin: name and body). The first
    in the LEF's order: pin_access stops an instance at its first pin without access (DRT-0073) in
    that order, so a damage on a later pin that also blocks an earlier one is named as the earlier."""
    m = re.search(rf"^MACRO {cell}\s*\n(.*?)^END {cell}", lef, re.M | re.S)
    if not m:
        raise Broken(f"no macro {cell} in the LEF")
    body = m.group(1)
    pin = next((p for p in re.finditer(r"^\s*PIN (\S+)\s*\n(.*?)^\s*END \1", body, re.M | re.S)
                if p.group(1) not in POWER and "USE SIGNAL" in p.group(2)), None)
    if pin is None:
        raise Broken(f"{cell} has no signal pin")
    return body, pin


def edge_damage(lef: str, cell: str, ap: tuple[int, int], gap: int, pad: tuple[int, int, int, int]) -> str:
    """A met1 obstruction over CELL's first signal pin (its li1 RECTs grown by 0.2 um: no via
    pad on the pin fits), clipped to the cell box, with one opening: a corridor across the
    cell along met1's direction (x, the pad's exit) as high as the L1M1 via pad `pad` at the
    access point `ap` plus `gap` nm above and below. The pad fits there exactly `gap` from
    the obstruction; a rotated pad (L1M1_PR_R, 0.29 high) does not."""
    import klayout.db as db
    body, pin = _first_signal_pin(lef, cell)
    w = round(float(re.search(r"SIZE (\S+) BY", body).group(1)) * 1000)
    x, y = ap
    win = db.Box(0, y + pad[1] - gap, w, y + pad[3] + gap)
    boxes = _pin_obs(body, pin, win)
    text = "        LAYER met1 ;\n" + "".join(
        f"            RECT {a / 1000:.3f} {b / 1000:.3f} {c / 1000:.3f} {d / 1000:.3f} ;\n" for a, b, c, d in boxes)
    new = body.replace("    OBS\n", "    OBS\n" + text, 1) if "    OBS\n" in body else body + "    OBS\n" + text + "    END\n"
    print(f"ACCESS edge: met1 OBS over {cell}/{pin.group(1)} ({len(boxes)} RECTs) with a corridor "
          f"{win} through the access point ({x}, {y}): the via pad {gap} nm from the obstruction")
    return lef.replace(body, new, 1)


def via_pad(name: str = "L1M1_PR") -> tuple[int, int, int, int]:
    """The met1 RECT of the tech LEF's via `name`, nm."""
    m = re.search(rf"^VIA {name} DEFAULT\s*\n(.*?)^END {name}", TECH_LEF.read_text(), re.M | re.S)
    r = re.search(r"LAYER met1 ;\s*RECT ([^;]+);", m.group(1)).group(1).split()
    return tuple(round(float(v) * 1000) for v in r)


def edge(lef: Path, cell: str, side: str, wd: Path) -> int:
    """--edge: the access via pad exactly met1 spacing (side `at`) or 5 nm less (`below`) from
    a met1 obstruction that leaves it the only place on the pin. The access point is the one
    pin_access itself prefers for the clean cell (a first run; the pin must be reachable)."""
    sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "drc"))
    from edges import BELOW_NM, rules
    rid, rule = rules()["met1.space"]
    gap = {"at": rule, "below": rule - BELOW_NM}[side]
    text = lef.read_text()
    pin = _first_signal_pin(text, cell)[1].group(1)
    problem, cells, npins, misses, aps = pin_access(lef, [cell], wd / "clean")
    ap_r0, ap_mx = aps.get((f"u_{cell}_R0", pin)), aps.get((f"u_{cell}_MX", pin))
    h = round(float(re.search(rf"^MACRO {cell}\s*\n.*?SIZE \S+ BY (\S+) ;", text, re.M | re.S).group(1)) * 1000)
    if problem or misses or ap_r0 is None or ap_mx is None or ap_r0[2] != "li1" \
            or (ap_mx[0], h - ap_mx[1]) != ap_r0[:2]:
        # the window is placed for both rows at the one master point: MX must mirror R0's
        print(f"ACCESS-EDGE NO-BASELINE {cell}/{pin}: {problem or ''} misses={misses} access points "
              f"R0 {ap_r0} MX {ap_mx} (MX must be R0's point mirrored, on li1)")
        return 2
    print(f"ACCESS-EDGE baseline {cell}/{pin}: reachable, preferred access point {ap_r0[:2]} nm (R0; MX mirrored)")
    print(f"ACCESS-EDGE rule met1.space = {rid} {rule} nm (crates/tech/src/rules.tsv), side {side}: gap {gap} nm")
    damaged = wd / side / "edge.lef"
    damaged.parent.mkdir(parents=True, exist_ok=True)
    damaged.write_text(edge_damage(text, cell, ap_r0[:2], gap, via_pad()))
    problem, cells, npins, misses, aps = pin_access(damaged, [cell], wd / side)
    if problem:
        print(f"ACCESS ERROR {problem}")
        return 2
    return 0 if verdict(cells, npins, misses) else 1


def main(argv: list[str]) -> int:
    """Exit 0 pass, 1 fail (a pin unreachable), 2 error (no verdict)."""
    if "--expect-fail" in argv:
        # gone: it took any outcome but a pass, an error as well, for the catch
        print("ACCESS ERROR: --expect-fail is gone; run the damaged copy under tests/expect-fail.sh")
        return 2
    try:
        return _main(argv)
    except Broken as e:
        print(f"ACCESS ERROR {e}")
        return 2


def _main(argv: list[str]) -> int:
    if "--edge" in argv:                 # LEF CELLS WORKDIR --edge CELL below|at
        k = argv.index("--edge")
        cell, side = argv[k + 1], argv[k + 2]
        for f in (Path(argv[0]), Path(argv[1]), TECH_LEF, TRACKS):
            if not f.exists():
                raise Broken(f"missing input {f}")
        if side not in ("below", "at") or cell not in Path(argv[1]).read_text().split():
            print(__doc__)
            return 2
        return edge(Path(argv[0]).resolve(), cell, side, Path(argv[2]).resolve())
    dmg = argv[argv.index("--damage") + 1] if "--damage" in argv else None
    argv = [x for i, x in enumerate(argv) if not (i > 0 and argv[i - 1] == "--damage")]
    a = [x for x in argv if not x.startswith("--")]
    if len(a) != 3:
        print(__doc__)
        return 2
    lef, cells_txt, wd = Path(a[0]).resolve(), Path(a[1]), Path(a[2]).resolve()
    for f in (lef, cells_txt, TECH_LEF, TRACKS):
        if not f.exists():
            raise Broken(f"missing input {f}")
    wd.mkdir(parents=True, exist_ok=True)
    if dmg:
        damaged = wd / "damaged.lef"
        damaged.write_text(damage(lef.read_text(), dmg))
        lef = damaged
    names = [c.strip() for c in cells_txt.read_text().split() if c.strip()]
    problem, cells, npins, misses, _ = pin_access(lef, names, wd)
    if problem:
        print(f"ACCESS ERROR {problem}")
        return 2
    return 0 if verdict(cells, npins, misses) else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
