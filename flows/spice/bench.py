#!/usr/bin/env python3
"""DC output level of every constant output of a profile (the tie cells' HI/LO and the spare
cluster's gate outputs), one ngspice run per corner.

Usage: $PYTHON_EXE flows/spice/bench.py CORNER PEXDIR CELLS_TXT CDL_DIR WORKDIR REPORTS PROFILE [--from-log LOG]
  --from-log: judge the ngspice output LOG (a copy of a run's WORKDIR/CORNER/ngspice.log) instead of
  running ngspice: the just-past / just-inside cases (flows/spice/level_edge.py moves
  one level).
  --only CELL:PIN: judge that output alone (every netlist of it; the others are the sign-off's own
  verdict), for a just-inside case whose neighbours fail on their own.

Per cell three netlists are simulated side by side: the hand CDL (schematic
reference, `sch`), Magic C extraction (`c`) and Magic extresist R+C (`rc`).
Every output pin of the cell (its ports but the supplies) is loaded on its own, all at once:
ILOAD = 10 uA DC -- sunk from an output held high to VGND (tiehi HI; the spare cluster's INV_Y,
NAND2_Y, NOR2_Y, whose inputs its own tie-lo holds low), sourced from VPWR into an output held
low (tielo LO).
Pass (every extracted variant):  high >= VDD - m*VDD,  low <= m*VDD, with m = MARGIN = 5 % for a tie
output and m = SPARE_SWING = 10 % for a spare-cluster output (below).
Why 5 % at 10 uA: a tie output only drives gate inputs (DC load pA..nA); 10 uA is >1000x
that and stands for leakage of many fanout gates plus margin.  5 % of VDD (90 mV at 1.8 V,
80 mV at 1.6 V) keeps the tied input far inside a CMOS input's noise margin
(VIL ~0.3 VDD, VIH ~0.7 VDD) and still proves the pull device sits in deep triode
(R_on * 10 uA < 80 mV <=> R_on < 8 kOhm) -- a weak/broken pull-up fails it.
"""
from __future__ import annotations

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "lib"))
from flowlib import Check, RunResult, model_section, run_ngspice  # noqa: E402
from pex import level_cells, netlists  # noqa: E402  (flows/spice/pex.py: which cells, where it writes them)

CORNERS = {"tt": (25, 1.8), "ss": (100, 1.6)}     # name: (temp C, VDD)
ILOAD = 10e-6
MARGIN = 0.05
# A spare-cluster output is a gate's output (INV, NAND2, NOR2 X1, rewired in an ECO), held to what a
# gate is held to (issue 17: "checked like any gate's"): the logic bench's swing, within 10 % of its
# rail (flows/logic/logic.py SWING), here at the tie's 10 uA. It does not hold the tie's 5 %: NOR2_Y's
# two series pfets give 1.45-1.47 V at ss and 10 uA (1.52 V would be 5 %), so the cluster is no tie.
SPARE_SWING = 0.10
END = "WICKTAP-NGSPICE-END"
SUPPLIES = ("VGND", "VNB", "VPWR", "VPB")
# The level each family's outputs hold (the spare cluster: spare.rs, inputs tied low by its own
# tie-lo, so INV, NAND2 and NOR2 all sit at 1; the Liberty's function "1" says the same).
HOLDS_HIGH = {"tiehi": True, "tielo": False, "spare": True}


def family(cell: str) -> str:
    """wicktap__spare_1 -> spare."""
    return cell.split("__", 1)[1].rsplit("_", 1)[0]


def holds_high(cell: str) -> bool:
    fam = family(cell)
    if fam not in HOLDS_HIGH:
        raise SystemExit(f"{cell}: no constant output level known (bench.HOLDS_HIGH)")
    return HOLDS_HIGH[fam]


def node(cell: str, pin: str, var: str) -> str:
    """The simulated node of output `pin` of `cell`'s netlist `var` (a tie's one output: o_<cell>_<var>)."""
    return f"o_{cell}_{var}" if pin in ("HI", "LO") else f"o_{cell}_{pin}_{var}"


def margin(cell: str) -> float:
    """The fraction of VDD an output of `cell` may sit from its rail (MARGIN, or SPARE_SWING)."""
    return SPARE_SWING if family(cell) == "spare" else MARGIN


def limit(vdd: float, high: bool, cell: str) -> float:
    """The bench's limit for an output of `cell` held high (>=) or low (<=)."""
    m = margin(cell)
    return vdd * (1 - m) if high else vdd * m


def subckt(path: Path, cell: str, new: str) -> tuple[str, list[str]]:
    """Return netlist text with subckt `cell` renamed to `new`, and its port list."""
    out, ports = [], None
    for line in path.read_text().splitlines():
        f = line.split()
        if f and f[0].lower() == ".subckt" and f[1] == cell:
            ports = f[2:]; line = " ".join([".subckt", new] + ports)
        elif f and f[0].lower() == ".ends":
            line = ".ends"
        out.append(line)
    if ports is None:
        raise SystemExit(f"{path}: no .subckt {cell}")
    return "\n".join(out) + "\n", ports


def main(corner, pexdir, cells_txt, cdl_dir, workdir, reports, profile, *opts) -> int:
    temp, vdd = CORNERS[corner]
    wd = (Path(workdir) / corner).resolve(); wd.mkdir(parents=True, exist_ok=True)
    cells = level_cells(Path(cells_txt).read_text().split())
    chk = Check("spice", "ngspice", corner, profile)
    deck = [f"* wicktap tie cells DC, corner {corner} {temp}C VDD={vdd}, load {ILOAD*1e6:g} uA",
            *model_section(corner), f".temp {temp}", f"Vdd vpwr 0 {vdd}"]
    probes, missing = [], []
    for cell in cells:
        c_net, rc_net = netlists(pexdir, cell)
        srcs = {"sch": Path(cdl_dir) / f"{cell}.cdl", "c": c_net, "rc": rc_net}
        hi = holds_high(cell)
        for var, src in srcs.items():
            if not src.exists():
                missing.append(str(src)); continue
            name = f"{cell}__{var}"
            text, ports = subckt(src, cell, name)
            (wd / f"{name}.spice").write_text(text)
            deck.append(f".include {wd / (name + '.spice')}")
            outs = [p for p in ports if p not in SUPPLIES]
            if set(SUPPLIES) - set(ports) or not outs:
                missing.append(f"{src}: ports {ports}"); continue
            conn = {"VGND": "0", "VNB": "0", "VPWR": "vpwr", "VPB": "vpwr"}
            conn.update({p: node(cell, p, var) for p in outs})
            deck.append(f"X{name} {' '.join(conn[p] for p in ports)} {name}")
            for pin in outs:
                # held high: 10 uA out of the output into ground; held low: 10 uA from the VDD node into it
                n = conn[pin]
                deck.append(f"I{name}_{pin} {n} 0 DC {ILOAD}" if hi else f"I{name}_{pin} vpwr {n} DC {ILOAD}")
                probes.append((cell, pin, var, hi, n))
    deck += [".control", "op"] + [f'echo "LEVEL {n} $&v({n})"' for *_, n in probes] \
        + [f'echo "{END}"', ".endc", ".end"]
    (wd / "tb.sp").write_text("\n".join(deck) + "\n")
    if "--from-log" in opts:
        log = Path(opts[opts.index("--from-log") + 1])
        res = RunResult(0, 0.0, log.read_text(), log)
    else:
        res = run_ngspice(wd / "tb.sp", wd / "ngspice.log")
    chk.seconds = res.seconds
    if "--only" in opts:
        only = tuple(opts[opts.index("--only") + 1].split(":"))
        probes = [pr for pr in probes if pr[:2] == only]
        if not probes:
            chk.errors += 1; chk.detail.append(f"--only {':'.join(only)}: no such output")
    levels = dict(re.findall(r"^LEVEL (\S+) (\S+)\s*$", res.log, re.M))
    if missing or END not in res.log or not probes or not cells:
        chk.errors += 1
        chk.detail.append(f"incomplete: missing={missing[:4]} end={END in res.log} cells={len(cells)} "
                          f"log={res.log_path}")
    rows = ["| cell | netlist | out | V(out) V | limit V | margin mV | result |",
            "|---|---|---|---|---|---|---|"]
    for cell, pin, var, hi, n in probes:
        try:
            v = float(levels[n])
        except (KeyError, ValueError):
            chk.errors += 1; chk.detail.append(f"{cell} {pin} {var}: no value"); continue
        lim = limit(vdd, hi, cell)
        good = v >= lim if hi else v <= lim
        judged = var != "sch"           # schematic is the reference, extracted views are judged
        if judged and not good:
            chk.errors += 1
        rows.append(f"| {cell} | {var} | {pin} | {v:.4f} | {'>=' if hi else '<='}"
                    f"{lim:.3f} | {(v - lim if hi else lim - v) * 1e3:.1f} | "
                    f"{('PASS' if good else 'FAIL') if judged else ('ref-ok' if good else 'ref-FAIL')} |")
    table = (f"### tie DC level, {profile}, corner {corner} ({temp} C, VDD {vdd} V), "
             f"load {ILOAD*1e6:g} uA, margin {MARGIN*100:g} % of VDD (a spare-cluster output {SPARE_SWING*100:g} %)\n\n" + "\n".join(rows) + "\n")
    (wd / "levels.md").write_text(table)
    chk.detail += rows
    chk.ok = True
    return chk.finish(Path(reports))


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:]))
