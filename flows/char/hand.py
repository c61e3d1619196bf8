#!/usr/bin/env python3
"""Hand measurements behind the Liberty fixes of issue 13, written into reports/char.md (section
"Figures fixed at their source") by docs.py. Own ngspice decks and own reading of the netlists and
results; nothing here is char.py's measurement code.

  A. Per-net total capacitance: the lumped (C-only) netlist against Magic's own RC netlist
     (<cell>_rc_magic.spice) and against the recipe's RC netlist (<cell>_rc.spice), every net of
     every characterized cell but the substrate.
  B. Device-only leakage per state: one small deck per cell (every input state, outputs open), op
     at ngspice's default gmin 1e-12 S and at 1e-16 and 1e-17 S (sparse solver), against the
     Liberty's per-state values.
  C. Diodes: reverse current with DIODE at VDD (op, gmin 1e-16 S) and the DIODE pin capacitance as
     charge / VDD for a 0 -> VDD step (10 ps ramp, 2 ns settle), and the small-signal capacitance
     at 0 V (a 10 mV step), at tt and ss, against the Liberty's DIODE capacitance and leakage.

Usage ($PYTHON_EXE, repo root, after `make char`): hand.py BUILD OUT.md PROFILE...
Netlists: BUILD/char/<profile>/pex/<cell>/ (the characterization's extraction); Liberty:
BUILD/char/<profile>/wicktap__<corner>.lib. Prints HAND-DONE; a deck that did not finish is an
error (exit 2, no HAND-DONE).
"""
from __future__ import annotations

import itertools
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "lib"))
from flowlib import model_section, run_ngspice  # noqa: E402

CORNERS = {"tt_025C_1v80": ("tt", 25, 1.80), "ss_100C_1v60": ("ss", 100, 1.60)}
# section B also at ff, where the characterization's line removes the largest gmin share
LEAK_CORNERS = {"tt_025C_1v80": ("tt", 25, 1.80), "ff_n40C_1v95": ("ff", -40, 1.95)}
LEAK_CELLS = ["inv_2", "nand2_1", "nor2_1", "aoi21_1", "oai21_1", "spare_1", "tiehi_1", "tielo_1"]
INPUTS = {"inv": ["A"], "nand2": ["A", "B"], "nor2": ["A", "B"], "aoi21": ["A1", "A2", "B1"], "oai21": ["A1", "A2", "B1"]}
DIODES = ["diode_1", "diode_2", "diode_4", "diode_8"]
EXAMPLE_NETS = [("aoi21_1", "Y"), ("nor2_4", "B"), ("inv_2", "A"), ("diode_2", "DIODE"), ("tiehi_1", "HI")]
END = "HAND-DECK-END"
SI = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def fail(msg: str):
    print(f"error: {msg}")
    raise SystemExit(2)


# ---------------------------------------------------------------- A. per-net capacitance
def caps_per_net(path: Path) -> dict[str, float]:
    """fF per net: every C card touching the net, a node `X.t3`/`X.n0` counted as net X (and X#)."""
    tot: dict[str, float] = {}
    for line in path.read_text().splitlines():
        f = line.split()
        if len(f) < 4 or not f[0].startswith("C"):
            continue
        m = re.fullmatch(r"([-+0-9.eE]+)([afpnum]?)", f[3])
        c = float(m.group(1)) * SI[m.group(2)] * 1e15
        a, b = (re.sub(r"\.[tn]\d+$", "", n).rstrip("#") for n in f[1:3])
        if a != b:
            tot[a] = tot.get(a, 0.0) + c
            tot[b] = tot.get(b, 0.0) + c
    return tot


def section_a(build: Path, profiles) -> list[str]:
    R = ["### Per-net capacitance: lumped against RC", "",
         "Total C of each net (every capacitor on it, fF) in the lumped extraction and in the RC netlists of the "
         "same `.ext`: Magic's own (extresist + ext2spice) and the recipe's (flows/lib/flowlib.py "
         "`count_coupling_once`). Ratios over every net of every characterized cell but the substrate (VNB).", "",
         "| profile | nets | Magic RC / lumped: min | median | max | recipe RC / lumped: min | max |", "|---|---|---|---|---|---|---|"]
    examples = []
    for p in profiles:
        magic, fixed = [], []
        for d in sorted((build / "char" / p / "pex").iterdir()):
            c, m, r = (d / f"{d.name}{s}.spice" for s in ("_c", "_rc_magic", "_rc"))
            if not (c.exists() and m.exists() and r.exists()):
                continue
            lc, mc, rc = caps_per_net(c), caps_per_net(m), caps_per_net(r)
            for net, v in lc.items():
                if net == "VNB" or v <= 0:
                    continue
                magic.append(mc.get(net, 0.0) / v)
                fixed.append(rc.get(net, 0.0) / v)
                if (d.name.removeprefix("wicktap__"), net) in EXAMPLE_NETS:
                    examples.append(f"| {p} | {d.name} | {net} | {v:.3f} | {mc.get(net, 0):.3f} | {rc.get(net, 0):.3f} |")
        if not magic:
            fail(f"no netlists under {build / 'char' / p / 'pex'}")
        magic.sort()
        R.append(f"| {p} | {len(magic)} | {magic[0]:.3f} | {magic[len(magic) // 2]:.3f} | {magic[-1]:.3f} | "
                 f"{min(fixed):.4f} | {max(fixed):.4f} |")
    R += ["", "| profile | cell | net | lumped fF | Magic RC fF | recipe RC fF |", "|---|---|---|---|---|---|", *examples, ""]
    return R


# ---------------------------------------------------------------- decks
def ports(net: Path) -> list[str]:
    for line in net.read_text().splitlines():
        if line.lower().startswith(".subckt"):
            return line.split()[2:]
    fail(f"{net}: no .subckt")


def diode_um(text: str) -> str:
    """Magic writes a diode's area/perim in pm^2/pm; the models' scale=1u reads um^2/um."""
    def fix(m):
        s = re.sub(r"\barea=([0-9.eE+-]+)", lambda a: f"area={float(a.group(1)) * 1e-12:.6g}", m.group(0))
        return re.sub(r"\bperim=([0-9.eE+-]+)", lambda a: f"perim={float(a.group(1)) * 1e-6:.6g}", s)
    return re.sub(r"^X\S* .*sky130_fd_pr__diode_\S+.*$", fix, text, flags=re.M)


def run(deck: list[str], wd: Path, name: str) -> str:
    wd.mkdir(parents=True, exist_ok=True)
    f = wd / f"{name}.sp"
    f.write_text("\n".join(deck + [f'echo "{END}"', ".endc", ".end"]) + "\n")
    r = run_ngspice(f, wd / f"{name}.log")
    if END not in r.log or "source stepping failed" in r.log:
        fail(f"{f} did not finish or did not converge ({r.log_path})")
    return r.log


def values(log: str, tag: str) -> dict[str, float]:
    return {m.group(1): float(m.group(2)) for m in re.finditer(rf"^{tag} (\S+) ([-+0-9.eE]+)\s*$", log, re.M)}


def liberty_leak(lib: Path, cell: str) -> dict[str, float]:
    """when -> nW of one cell ('' for a cell without states)."""
    m = re.search(rf'cell \("{cell}"\) \{{(.*?)\n    \}}', lib.read_text(), re.S)
    if not m:
        fail(f"{lib}: no cell {cell}")
    out = {}
    for lp in re.finditer(r"leakage_power \(\) \{\s*value : ([-0-9.eE]+);\s*(?:when : \"([^\"]*)\";)?", m.group(1)):
        out[lp.group(2) or ""] = float(lp.group(1))
    if not out:
        cl = re.search(r"cell_leakage_power : ([-0-9.eE]+);", m.group(1))
        if cl:
            out[""] = float(cl.group(1))
    return out


def liberty_pin_cap(lib: Path, cell: str, pin: str) -> float:
    m = re.search(rf'cell \("{cell}"\) \{{.*?pin \("{pin}"\) \{{.*?capacitance : ([0-9.eE+-]+);', lib.read_text(), re.S)
    if not m:
        fail(f"{lib}: no capacitance for {cell} {pin}")
    return float(m.group(1))


# ---------------------------------------------------------------- B. leakage
def section_b(build: Path, profiles, wd: Path, corner: str = "tt_025C_1v80") -> list[str]:
    model, temp, vdd = LEAK_CORNERS[corner]
    R = [f"### Device-only leakage per state ({corner})", "",
         "Each cell alone in its own deck (its lumped netlist), every input state, outputs open, sparse solver, `op` at three gmin values. "
         "Current = from VPWR/VPB plus into every input held at VDD; power = VDD × current. Below ~0.1 fW (ties) "
         "the three columns are ngspice's noise. The Liberty value is the characterization's (its two ops at gmin 1e-15 and 1e-14 S in the 101-instance leak circuit, the line "
         "through them at gmin 0), written to its 10 fW resolution.", "",
         "| profile | cell | state | gmin 1e-12 S (ngspice default) pW | 1e-16 S pW | 1e-17 S pW | Liberty pW |",
         "|---|---|---|---|---|---|---|"]
    for p in profiles:
        lib = build / "char" / p / f"wicktap__{corner}.lib"
        for short in LEAK_CELLS:
            cell = f"wicktap__{short}"
            # the lumped netlist: resistors change no DC current, and each extresist node would add
            # its own KCL residual (abstol) to the supply current
            net = build / "char" / p / "pex" / cell / f"{cell}_c.spice"
            fam = short.rsplit("_", 1)[0]
            ins = INPUTS.get(fam, [])
            states = list(itertools.product([0, 1], repeat=len(ins)))
            deck = [f"* hand leakage {cell}", *model_section(model), f".temp {temp}", diode_um(net.read_text())]
            names = []
            for k, st in enumerate(states):
                conn = {"VGND": "0", "VNB": "0", "VPWR": f"s{k}", "VPB": f"s{k}"}
                deck.append(f"Vs{k} s{k} 0 {vdd}")
                srcs = [f"Vs{k}"]
                for pin, b in zip(ins, st):
                    if b:
                        deck.append(f"Vi{k}{pin} i{k}{pin} 0 {vdd}")
                        conn[pin] = f"i{k}{pin}"
                        srcs.append(f"Vi{k}{pin}")
                    else:
                        conn[pin] = "0"
                deck.append(f"X{k} " + " ".join(conn.get(q, f"open{k}{q}") for q in ports(net)) + f" {cell}")
                when = "&".join(q if b else "!" + q for q, b in zip(ins, st))
                names.append((k, when, srcs))
            deck += [".control"]
            for n, g in enumerate(("1e-12", "1e-16", "1e-17"), 1):
                deck += [f"option gmin={g} abstol=1e-15", "op"]
                for k, _, srcs in names:
                    deck += [f"let lk{k} = " + " + ".join(f"i({s})" for s in srcs), f'echo "L{n} {k} $&op{n}.lk{k}"']
            log = run(deck, wd / p, f"leak_{short}_{corner}")
            lv = [values(log, f"L{n}") for n in (1, 2, 3)]
            lib_leak = liberty_leak(lib, cell)
            for k, when, _ in names:
                pw = [-lv[n][str(k)] * vdd * 1e12 for n in range(3)]
                R.append(f"| {p} | {cell} | {when or '–'} | {pw[0]:.4g} | {pw[1]:.4g} | {pw[2]:.4g} | "
                         f"{lib_leak.get(when, float('nan')) * 1000:.4g} |")
    return R + [""]


# ---------------------------------------------------------------- C. diodes
def section_c(build: Path, profiles, wd: Path) -> list[str]:
    R = ["### Diodes: reverse current and DIODE pin capacitance", "",
         "DIODE driven by its own source, VPWR/VPB at VDD, VGND/VNB at 0. Reverse current: `op` with DIODE at VDD "
         "(gmin 1e-16 S). Q/VDD: charge drawn by a 0 → VDD step (10 ps ramp) over 2 ns, divided by VDD. C(0 V): the same "
         "for a 0 → 10 mV step. The Liberty values are the characterization's (DIODE capacitance: charge over the input "
         "edge at slew 0.04 ns / VDD; leakage in the DIODE state).", "",
         "| profile | corner | cell | reverse I pA | leakage pW (VDD × I) | Liberty leakage pW | Q/VDD fF | C(0 V) fF | Liberty C fF |",
         "|---|---|---|---|---|---|---|---|---|"]
    for p in profiles:
        for corner, (model, temp, vdd) in CORNERS.items():
            lib = build / "char" / p / f"wicktap__{corner}.lib"
            deck = [f"* hand diodes {p} {corner}", *model_section(model), f".temp {temp}", ".option gmin=1e-16 abstol=1e-15"]
            for d in DIODES:
                deck.append(diode_um((build / "char" / p / "pex" / f"wicktap__{d}" / f"wicktap__{d}_rc.spice").read_text()))
            for k, d in enumerate(DIODES):
                net = build / "char" / p / "pex" / f"wicktap__{d}" / f"wicktap__{d}_rc.spice"
                conn = {"VGND": "0", "VNB": "0", "VPWR": f"s{k}", "VPB": f"s{k}", "DIODE": f"d{k}"}
                deck += [f"Vs{k} s{k} 0 {vdd}", f"Vd{k} d{k} 0 dc {vdd} pwl(0 0 10p {{STEP}} 2n {{STEP}})",
                         f"X{k} " + " ".join(conn[q] for q in ports(net)) + f" wicktap__{d}"]
            text = "\n".join(deck)
            full = text.replace("{STEP}", f"{vdd}")
            small = text.replace("{STEP}", "0.01")
            ctl = [".control", "op"] + [f'echo "I {k} $&op1.i(Vd{k})"' for k in range(len(DIODES))]
            ctl += ["tran 1p 2n"] + [f"meas tran qd{k} integ i(Vd{k}) from=0 to=2n" for k in range(len(DIODES))]
            ctl += [f'echo "Q {k} $&qd{k}"' for k in range(len(DIODES))]
            log = run([full] + ctl, wd / p, f"diode_{corner}")
            ctl0 = [".control", "tran 1p 2n"] + [f"meas tran qd{k} integ i(Vd{k}) from=0 to=2n" for k in range(len(DIODES))]
            ctl0 += [f'echo "Q {k} $&qd{k}"' for k in range(len(DIODES))]
            log0 = run([small] + ctl0, wd / p, f"diode0_{corner}")
            i, q, q0 = values(log, "I"), values(log, "Q"), values(log0, "Q")
            for k, d in enumerate(DIODES):
                cell = f"wicktap__{d}"
                irev = -i[str(k)]
                R.append(f"| {p} | {corner} | {cell} | {irev * 1e12:.4g} | {irev * vdd * 1e12:.4g} | "
                         f"{liberty_leak(lib, cell).get('DIODE', float('nan')) * 1000:.4g} | {-q[str(k)] / vdd * 1e15:.4g} | "
                         f"{-q0[str(k)] / 0.01 * 1e15:.4g} | {liberty_pin_cap(lib, cell, 'DIODE') * 1000:.4g} |")
    return R + [""]


def main(build, out, *profiles) -> int:
    build = Path(build)
    if not profiles:
        fail("usage: hand.py BUILD OUT.md PROFILE...")
    wd = build / "char" / "hand"
    R = (section_a(build, profiles) + section_b(build, profiles, wd) + section_b(build, profiles[:1], wd, "ff_n40C_1v95")
         + section_c(build, profiles, wd))
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text("\n".join(R) + "\n")
    print(f"HAND-DONE {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:]))
