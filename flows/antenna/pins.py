#!/usr/bin/env python3
"""Antenna data of every signal pin of our LEF, held against two sources that share nothing
with the generator's tracer (crates/cells/src/antenna.rs):

  * ANTENNAGATEAREA against the hand CDL (tests/cases): the sum of W x L of the transistors
    whose gate is the pin. CDL W and L are whole nanometres and the LEF writes um^2 with six
    decimals (= nm^2), so the two must be equal exactly; no tolerance.
  * ANTENNADIFFAREA against Magic's extraction of the shipped GDS: the sum of the `ad`/`as` of
    the transistor terminals on the pin's net (Magic shares a diffusion's area among the
    terminals on it, so the sum is the net's diffusion), and a diode's junction `area` (pm^2,
    Magic's unit under the kit's scale) on its cathode.
    Magic prints each `ad`/`as` to 5 significant digits (%.5g), so each term carries up to half
    a unit of its 5th digit; the LEF value must lie within the sum of those halves (plus half
    the LEF's own 1e-6 um^2 step) of the extracted sum. That bound is Magic's print precision,
    not a margin: a halved, doubled or swapped figure is thousands of times outside it.
  * Presence: every signal input with gates on its net carries ANTENNAGATEAREA, every signal
    output or inout carries ANTENNADIFFAREA, a diode's input carries ANTENNADIFFAREA, and no
    pin states a figure its net does not have.

The LEF is read by OpenROAD's own LEF reader (odb, `openroad -python`, flows/lib/odb_read.py as
route.py uses it), i.e. as the tool that uses these figures sees them.

Usage ($PYTHON_EXE, repo root):
  pins.py check LEF BUILD_PROFILE_DIR CDL_DIR WORKDIR REPORTS PROFILE [--extracted DIR]
      BUILD_PROFILE_DIR holds wicktap.gds and cells.txt. --extracted reuses the netlists of an
      earlier run's WORKDIR/ext (a damaged LEF copy: the GDS is the same).
      Prints `ANTENNA <cell> <pin> FAIL: <reason>` per wrong pin, then the check's result line
      and `CHECK-COMPLETE antenna/pins/<profile>`; exit 0 iff every pin agrees.
      A missing input or a tool that did not finish: one `error:` line, exit 2, no marker.
  pins.py damage LEF OUT CELL PIN KEY OP [--extracted DIR]
      OUT = LEF with CELL's PIN's KEY (ANTENNAGATEAREA / ANTENNADIFFAREA) changed by OP:
      a FACTOR (0.5), a shift +DELTA / -DELTA in um^2, `drop`, or `bound:+past`, `bound:-past`,
      `bound:+inside`, `bound:-inside`: the ANTENNADIFFAREA on the LEF's 1e-6 um^2 grid just
      past / just inside the check's print-precision bound on either side, from the extracted
      netlist in DIR (the boundary cases of the diffusion gate; the gate-area gate is exact,
      its boundary cases are +-0.000001).
"""
from __future__ import annotations

import json
import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "lib"))
from flowlib import MAGIC_LVS_EXTRACT, ODB_END, ODB_READ, TECH_LEF, Check, hand_cdl, has_marker, run, run_magic, tcl_str  # noqa: E402

LEF_STEP_UM2 = 1e-6          # the LEF's six decimals
MAGIC_DIGITS = 5             # %.5g: Magic's ad/as print precision
PM2_PER_UM2 = 1e12           # a diode's `area` as Magic writes it under the kit's scale
GATE = "ANTENNAGATEAREA"
DIFF = "ANTENNADIFFAREA"


def fail(msg: str) -> None:
    print(f"error: {msg}")
    raise SystemExit(2)


def read_lef(lef: Path, cells: list[str], wd: Path) -> dict[tuple[str, str], dict]:
    """(cell, signal pin) -> {direction, gate_area, diff_area} (um^2, 0 where the LEF states
    none), as OpenROAD's odb reads the LEF."""
    out = wd / "figures.json"
    out.unlink(missing_ok=True)
    r = run(["openroad", "-python", "-no_init", "-exit", str(ODB_READ), "figures", str(TECH_LEF), str(lef),
             str(out), *cells], wd / "lefread.log", cwd=wd)
    if not (has_marker(r.log, ODB_END) and out.exists()):
        fail(f"OpenROAD did not read {lef} to its end ({r.log_path})")
    got = json.loads(out.read_text())["cells"]
    missing = [c for c in cells if got.get(c) is None]
    if missing:
        fail(f"{lef} has no MACRO {', '.join(missing)}")
    return {(c, pin): p for c in cells for pin, p in got[c]["pins"].items()}


def cdl_gates(cdl: Path, cell: str) -> dict[str, int]:
    """net -> sum of W x L (nm^2) of the transistors whose gate it is, from a hand CDL."""
    if not cdl.exists():
        fail(f"no hand CDL {cdl} for {cell}")
    gates: dict[str, int] = {}
    inside = False
    for line in cdl.read_text().splitlines():
        f = line.split()
        if not f or f[0].startswith("*"):
            continue
        if f[0].upper() == ".SUBCKT":
            inside = f[1] == cell
        elif f[0].upper().startswith(".ENDS"):
            inside = False
        elif inside and f[0].upper().startswith("X") and "fet" in line:
            kw = dict(t.split("=", 1) for t in f if "=" in t)
            w, l = round(float(kw["w"]) * 1000), round(float(kw["l"]) * 1000)
            gates[f[2]] = gates.get(f[2], 0) + w * l
    return gates


def half_ulp(v: float) -> float:
    """Half a unit of the last digit Magic prints of v (%.5g)."""
    return 0.0 if v == 0 else 0.5 * 10 ** (math.floor(math.log10(abs(v))) - (MAGIC_DIGITS - 1))


def extracted_diff(spice: Path) -> dict[str, tuple[float, float]]:
    """net -> (diffusion um^2, print-precision bound um^2) from a Magic netlist."""
    out: dict[str, list[float]] = {}
    for line in spice.read_text().splitlines():
        f = line.split()
        if not f or not f[0].startswith("X"):
            continue
        kw = dict(t.split("=", 1) for t in f if "=" in t)
        nodes = [t for t in f[1:] if "=" not in t]
        if "fet" in nodes[-1]:
            d, s = nodes[0], nodes[2]
            for net, key in ((d, "ad"), (s, "as")):
                v = float(kw.get(key, 0))
                e = out.setdefault(net, [0.0, 0.0])
                e[0] += v
                e[1] += half_ulp(v)
        elif "diode" in nodes[-1]:
            cathode = nodes[1]
            v = float(kw["area"])
            e = out.setdefault(cathode, [0.0, 0.0])
            e[0] += v / PM2_PER_UM2
            e[1] += half_ulp(v) / PM2_PER_UM2
    return {k: (a, b) for k, (a, b) in out.items()}


EXTRACT_TCL = """\
if {[lsearch -exact [cellname list allcells] @CELL@] < 0} {
  puts "NOCELL @CELL@"
} else {
""" + MAGIC_LVS_EXTRACT + """\
}
"""


def extract(gds: Path, cells: list[str], ext: Path) -> dict[str, Path]:
    """Magic extraction (LVS style: devices with ad/as/pd/ps) of every cell, one Magic process."""
    ext.mkdir(parents=True, exist_ok=True)
    script = ["drc off", "gds readonly true", f"gds read {tcl_str(gds.resolve())}"]
    outs = {c: ext / f"{c}.spice" for c in cells}
    for c, o in outs.items():
        o.unlink(missing_ok=True)
        script.append(EXTRACT_TCL.replace("@CELL@", c).replace("@EXT@", tcl_str(ext.resolve()))
                      .replace("@OUT@", tcl_str(o.resolve())))
    r = run_magic("\n".join(script), ext, "extract")
    if not has_marker(r.log):
        fail(f"Magic did not finish the extraction ({r.log_path})")
    missing = [c for c, o in outs.items() if not o.exists()]
    if missing:
        fail(f"Magic wrote no netlist for {', '.join(missing)} ({r.log_path})")
    return outs


def check(lef, build_dir, cdl_dir, workdir, reports, profile, *flags) -> int:
    lef, build_dir, cdl_dir, wd = Path(lef).resolve(), Path(build_dir), Path(cdl_dir), Path(workdir).resolve()
    reuse = Path(flags[flags.index("--extracted") + 1]) if "--extracted" in flags else None
    for p in (lef, build_dir / "wicktap.gds", build_dir / "cells.txt"):
        if not p.exists():
            fail(f"missing input {p}")
    wd.mkdir(parents=True, exist_ok=True)
    cells = [c for c in (build_dir / "cells.txt").read_text().split() if c]
    lefpins = read_lef(lef, cells, wd)
    with_pins = sorted({c for c, _ in lefpins})
    if reuse:
        nets = {c: reuse / f"{c}.spice" for c in with_pins}
        gone = [c for c, p in nets.items() if not p.exists()]
        if gone:
            fail(f"--extracted {reuse} has no netlist for {', '.join(gone)}")
    else:
        nets = extract(build_dir / "wicktap.gds", with_pins, wd / "ext")
    chk = Check("antenna", "pins", Path(workdir).name, profile)
    bad = 0
    for cell in with_pins:
        gates = cdl_gates(hand_cdl(cdl_dir, cell, profile), cell)
        diffs = extracted_diff(nets[cell])
        for (c, pin), p in sorted(lefpins.items()):
            if c != cell:
                continue
            errs = []
            lg, ld, direction = p["gate_area"], p["diff_area"], p["direction"]
            want_g = gates.get(pin, 0)
            want_d, bound = diffs.get(pin, (0.0, 0.0))
            # gate: exact in nm^2
            if want_g and not lg:
                errs.append(f"no {GATE} (hand CDL gates {want_g * 1e-6:.6f} um^2)")
            elif lg and round(lg * 1e6) != want_g:
                errs.append(f"{GATE} {lg:.6f} um^2 in the LEF, hand CDL gates {want_g * 1e-6:.6f} um^2")
            # diffusion: within Magic's print precision
            needs_diff = direction in ("OUTPUT", "INOUT") or (want_d > 0 and not want_g)
            if needs_diff and not ld:
                errs.append(f"no {DIFF} (extracted diffusion {want_d:.6f} um^2)")
            elif ld and not abs(ld - want_d) <= bound + LEF_STEP_UM2 / 2:
                errs.append(f"{DIFF} {ld:.6f} um^2 in the LEF, extracted diffusion {want_d:.6f} um^2 "
                            f"(+-{bound + LEF_STEP_UM2 / 2:.6f} print precision)")
            if direction == "INPUT" and not want_g and not want_d:
                errs.append("input with neither gates nor diffusion on its net")
            if errs:
                bad += 1
                print(f"ANTENNA {cell} {pin} FAIL: {'; '.join(errs)}")
            chk.detail.append(f"{cell} {pin} {direction}: gate LEF {lg:.6f} CDL {want_g * 1e-6:.6f}; "
                              f"diff LEF {ld:.6f} extracted {want_d:.6f} um^2 " + ("FAIL" if errs else "ok"))
    chk.errors = bad
    chk.ok = bool(with_pins)
    if not with_pins:
        chk.detail.append("no signal pins in the LEF")
    print(f"ANTENNA-PINS pins={len(lefpins)} failed={bad} {'PASS' if bad == 0 and with_pins else 'FAIL'}")
    return chk.finish(Path(reports), echo_detail=False)


def bound_value(want: float, bound: float, side: str, where: str) -> float:
    """On the LEF's 1e-6 grid, the value just past (the first outside) or just inside (the last
    within) the check's limit |LEF - extracted| <= bound + LEF_STEP_UM2 / 2, on side + or -."""
    limit = bound + LEF_STEP_UM2 / 2
    sign = 1 if side == "+" else -1
    edge = want + sign * limit
    steps = edge / LEF_STEP_UM2
    # past: first grid point beyond the edge; inside: last grid point not beyond it
    past = math.floor(steps) + 1 if sign > 0 else math.ceil(steps) - 1
    inside = math.floor(steps) if sign > 0 else math.ceil(steps)
    v = (past if where == "past" else inside) * LEF_STEP_UM2
    assert (abs(v - want) > limit) == (where == "past"), (v, want, limit)
    return v


def damage(lef, out, cell, pin, key, op, *flags) -> int:
    text = Path(lef).read_text()
    m = re.search(rf"^MACRO {re.escape(cell)}\n.*?^END {re.escape(cell)}\n", text, re.M | re.S)
    if not m:
        fail(f"{lef}: no MACRO {cell}")
    body = m.group(0)
    pm = re.search(rf"^(\s*)PIN {re.escape(pin)}\n.*?^\1END {re.escape(pin)}\n", body, re.M | re.S)
    if not pm:
        fail(f"{lef}: {cell} has no PIN {pin}")
    pin_text = pm.group(0)
    km = re.search(rf"^\s*{key}\s+([\d.]+)\s*;\n", pin_text, re.M)
    if not km:
        fail(f"{lef}: {cell} {pin} has no {key}")
    v = float(km.group(1))
    if op == "drop":
        new = pin_text.replace(km.group(0), "")
        nv = None
    else:
        if op.startswith("bound:"):
            side, where = op[6], op[7:]
            if key != DIFF or side not in "+-" or where not in ("past", "inside") or "--extracted" not in flags:
                fail(f"{op}: only for {DIFF}, as bound:+past|-past|+inside|-inside, with --extracted DIR")
            spice = Path(flags[flags.index("--extracted") + 1]) / f"{cell}.spice"
            if not spice.exists():
                fail(f"no extracted netlist {spice}")
            want, bound = extracted_diff(spice).get(pin, (0.0, 0.0))
            nv = bound_value(want, bound, side, where)
        else:
            nv = v + float(op) if op[0] in "+-" else v * float(op)
        new = pin_text.replace(km.group(0), km.group(0).replace(km.group(1), f"{nv:.6f}"))
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text(text.replace(body, body.replace(pin_text, new)))
    print(f"DAMAGED {cell} {pin} {key} {v:.6f} -> {'dropped' if nv is None else f'{nv:.6f}'} ({op})")
    return 0


if __name__ == "__main__":
    if len(sys.argv) < 2 or sys.argv[1] not in ("check", "damage"):
        fail("usage: pins.py check|damage ... (see the module's docstring)")
    mode, *args = sys.argv[1:]
    try:
        sys.exit({"check": check, "damage": damage}[mode](*args))
    except TypeError as e:
        fail(f"wrong arguments for {mode}: {e}")
