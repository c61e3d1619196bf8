#!/usr/bin/env python3
"""A cell's ports, view by view: the order, direction and use that its CDL, LEF and Verilog give.

A netlist that instantiates a cell by position (a Verilog netlist with `.A(..)`-less instances, a
SPICE netlist's `X` line) is wired by the port order of the view it was written from, so every
view must list the ports in the one order of the cell's hand-written LVS reference (its
`.SUBCKT` line), with the same direction, and the LEF's USE must be the Verilog's supply
(`supply1` POWER, `supply0` GROUND, anything else SIGNAL). The LVS (lvs.py, single and batch)
holds the extracted `.subckt` line against the reference and, with `views_of`/`compare` here,
every view too; any difference fails the cell's LVS record, naming the ports.

Each view is read by the tool that reads it in a flow: the LEF by OpenROAD's own reader (odb,
`openroad -python`, flows/lib/odb_read.py `pins`: the MTERMs in the LEF's order), the Verilog
by Yosys (`read_verilog -DUSE_POWER_PINS -lib`: the module's ports in header order with their
direction; then without the define, each supply's constant), the CDL by its `.SUBCKT` line and
`*.PININFO` card (I input, O output, B inout). A view file missing, a tool that did not finish,
a cell a view does not define: `ViewError` (no verdict), never a pass.

Usage (a look at one profile folder, for a person):
  $PYTHON_EXE flows/lvs/ports.py BUILD/PROFILE WORKDIR [CELL...]
prints PORTS-FAIL <cell>: <finding> lines, then `ports: N cells, M findings` and PORTS-COMPLETE;
exit 1 with findings, 2 when a view cannot be read.
"""
from __future__ import annotations

import json
import sys
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "lib"))
from flowlib import ODB_END, ODB_READ, TECH_LEF, has_marker, read_cells, run  # noqa: E402

VIEWS = ("cdl", "lef", "verilog")
# one spelling for each direction: the CDL's PININFO letter, the LEF's and the Verilog's word
DIRECTION = {"I": "input", "O": "output", "B": "inout",
             "INPUT": "input", "OUTPUT": "output", "INOUT": "inout",
             "input": "input", "output": "output", "inout": "inout"}


class ViewError(Exception):
    """A view that cannot be read: no verdict."""


@dataclass(frozen=True)
class Port:
    name: str
    direction: str | None = None      # input | output | inout; None where the view gives none
    use: str | None = None            # SIGNAL | POWER | GROUND; None where the view gives none


def direction(word: str, where: str) -> str:
    if word not in DIRECTION:
        raise ViewError(f"{where}: unknown direction '{word}'")
    return DIRECTION[word]


def subckt_line(path: Path, cell: str) -> list[str]:
    """The port names of `.SUBCKT cell ...` in a SPICE/CDL file (Magic writes `.subckt`)."""
    if not path.is_file():
        raise ViewError(f"{path} missing")
    for line in path.read_text().splitlines():
        f = line.split()
        if len(f) >= 2 and f[0].lower() == ".subckt" and f[1] == cell:
            return f[2:]
    raise ViewError(f"{path}: no .SUBCKT {cell}")


def read_cdl(path: Path, cell: str) -> list[Port]:
    """The generator's CDL of the cell: its `.SUBCKT` port order and the `*.PININFO` directions
    (a PININFO missing, naming another port set or an unknown letter is an error)."""
    names = subckt_line(path, cell)
    info = None
    inside = False
    for line in path.read_text().splitlines():
        f = line.split()
        if f[:1] and f[0].lower() == ".subckt":
            inside = len(f) > 1 and f[1] == cell
        elif inside and f[:1] == ["*.PININFO"]:
            info = dict(t.rsplit(":", 1) for t in f[1:] if ":" in t)
            if len(info) != len(f) - 1:
                raise ViewError(f"{path}: unreadable *.PININFO of {cell}: {line.strip()}")
    if info is None:
        raise ViewError(f"{path}: no *.PININFO line for {cell}")
    if sorted(info) != sorted(names):
        raise ViewError(f"{path}: *.PININFO names {sorted(info)}, the .SUBCKT line {sorted(names)}")
    return [Port(n, direction(info[n], f"{path} {cell} {n}")) for n in names]


def read_lefs(lefs: list[Path], cells: list[str], wd: Path) -> dict[str, list[Port]]:
    """Every cell's pins as OpenROAD reads the LEF files (all read into one database)."""
    for f in lefs:
        if not f.is_file():
            raise ViewError(f"{f} missing")
    wd.mkdir(parents=True, exist_ok=True)
    out = wd / "lef-pins.json"
    out.unlink(missing_ok=True)
    r = run(["openroad", "-python", "-no_init", "-exit", str(ODB_READ), "pins", str(TECH_LEF), str(out),
             *map(str, lefs)], wd / "lef-pins.log", cwd=wd)
    if not (has_marker(r.log, ODB_END) and out.exists()):
        raise ViewError(f"OpenROAD did not read the LEF to its end (rc={r.rc}, see {r.log_path})")
    got = json.loads(out.read_text())["cells"]
    missing = [c for c in cells if c not in got]
    if missing:
        raise ViewError(f"no LEF MACRO for {', '.join(missing)} in {', '.join(str(f) for f in lefs)}")
    return {c: [Port(p["name"], direction(p["direction"], f"LEF {c} {p['name']}"), p["use"]) for p in got[c]]
            for c in cells}


def read_verilog(files: list[Path], cells: list[str], wd: Path) -> dict[str, list[Port]]:
    """Every cell's module ports as Yosys reads the Verilog: with USE_POWER_PINS, the header's
    ports in order and their directions; without it, the supplies' constants (1: POWER, 0:
    GROUND); a port that is no supply is a SIGNAL."""
    for f in files:
        if not f.is_file():
            raise ViewError(f"{f} missing")
    wd.mkdir(parents=True, exist_ok=True)
    pw, nopw = wd / "verilog-power-pins.json", wd / "verilog-supplies.json"
    for f in (pw, nopw):
        f.unlink(missing_ok=True)
    src = " ".join(f'"{f}"' for f in files)
    script = (f"read_verilog -DUSE_POWER_PINS -lib {src}; write_json {pw}; design -reset; "
              f"read_verilog {src}; proc; write_json {nopw}")
    r = run(["yosys", "-q", "-p", script], wd / "verilog-ports.log", cwd=wd)
    if r.rc != 0 or not pw.exists() or not nopw.exists():
        raise ViewError(f"Yosys did not read {src} (rc={r.rc}, see {r.log_path})")
    with_pins = json.loads(pw.read_text())["modules"]
    supplies = json.loads(nopw.read_text())["modules"]
    out = {}
    for c in cells:
        if c not in with_pins or c not in supplies:
            raise ViewError(f"no Verilog module {c} in {src}")
        nets = supplies[c].get("netnames", {})
        ports = []
        for name, p in with_pins[c]["ports"].items():
            bits = nets.get(name, {}).get("bits") if name not in supplies[c]["ports"] else None
            use = {("1",): "POWER", ("0",): "GROUND"}.get(tuple(bits or ()), "SIGNAL")
            ports.append(Port(name, direction(p["direction"], f"{src} {c} {name}"), use))
        out[c] = ports
    return out


def views_of(prof: Path, cells: list[str], wd: Path) -> dict[str, dict[str, list[Port]]]:
    """{cell: {view: ports}} from the views beside the cells' GDS in `prof` (<cell>.cdl,
    <cell>.lef, <cell>.v, as `wicktap build` writes them)."""
    lefs = read_lefs([prof / f"{c}.lef" for c in cells], cells, wd)
    vlog = read_verilog([prof / f"{c}.v" for c in cells], cells, wd)
    return {c: {"cdl": read_cdl(prof / f"{c}.cdl", c), "lef": lefs[c], "verilog": vlog[c]} for c in cells}


def order_findings(what: str, got: list[str], want: list[str]) -> list[str]:
    """`what`'s port order against the reference's: the ports out of place, missing and extra."""
    if got == want:
        return []
    missing = [p for p in want if p not in got]
    extra = [p for p in got if p not in want]
    moved = [p for i, p in enumerate(got) if p in want and (i >= len(want) or want[i] != p)]
    parts = [f"{', '.join(moved)} out of place"] if moved else []
    parts += [f"missing {', '.join(missing)}"] if missing else []
    parts += [f"extra {', '.join(extra)}"] if extra else []
    return [f"port order: {what} ({' '.join(got)}) differs from the reference .SUBCKT ({' '.join(want)}): "
            + "; ".join(parts)]


def compare(views: dict[str, list[Port]], reference: list[str]) -> list[str]:
    """Findings: each view's order against the reference's, then each port's direction across
    the views that give one and its use across those that give one."""
    errs = []
    for v in VIEWS:
        errs += order_findings(f"the {v} view", [p.name for p in views[v]], reference)
    for name in reference:
        of = {v: next((p for p in views[v] if p.name == name), None) for v in VIEWS}
        dirs = {v: p.direction for v, p in of.items() if p is not None and p.direction is not None}
        uses = {v: p.use for v, p in of.items() if p is not None and p.use is not None}
        if len(set(dirs.values())) > 1:
            errs.append(f"port {name} direction differs: " + ", ".join(f"{v} {d}" for v, d in dirs.items()))
        if len(set(uses.values())) > 1:
            errs.append(f"port {name} use differs: " + ", ".join(f"{v} {u}" for v, u in uses.items()))
    return errs


def main(prof: Path, wd: Path, cells: list[str]) -> int:
    cells = cells or read_cells(prof)
    try:
        views = views_of(prof, cells, wd)
    except ViewError as e:
        print(f"PORTS ERROR {e}")
        return 2
    n = 0
    for c in cells:
        ref = [p.name for p in views[c]["cdl"]]
        for e in compare(views[c], ref):
            print(f"PORTS-FAIL {c}: {e}")
            n += 1
    print(f"ports: {len(cells)} cells, {n} findings (CDL, LEF and Verilog port lists against the CDL's)")
    print("PORTS-COMPLETE")
    return 1 if n else 0


if __name__ == "__main__":
    if len(sys.argv) < 3:
        print(__doc__)
        sys.exit(2)
    sys.exit(main(Path(sys.argv[1]).resolve(), Path(sys.argv[2]).resolve(), sys.argv[3:]))
