#!/usr/bin/env python3
"""Parts of the mission not yet built, each measured by `make test` (issue 23, Build 5).

Each mode measures one figure from this run's files and writes a small markdown report that
flows/unmet/unmet.py reads through docs/targets.tsv (`build:mission/<kind>.md`): a figure that
misses its target is listed in reports/unmet.md, and leaves the list only when this measurement
finds it met. None of them is a gate: the records pass when the measurement ran to its end.

Usage ($PYTHON_EXE, repo root):
  mission.py lef-antenna OUT.md LEF...           signal pins without the antenna data their kind needs
  mission.py liberty OUT.md BENCH RESULTS LIB... Liberty entry types not compared with the bench's
                                                 independent simulation (BENCH: the run's build/bench,
                                                 RESULTS: the run's check results folder)
  mission.py gates OUT.md [GATES RULES TOL]      numeric gates without a just-past case (default: docs/gates.tsv,
                                                 crates/tech/src/rules.tsv, flows/bench/tolerances.tsv)
  mission.py vias OUT.md BLOCK PROFILE...        single-cut routing vias of the block as the flow left it
                                                 (BLOCK: the run's build/block; relaxed: doubled where a
                                                 second cut fits) and those a second cut still fits
Option --baseline CLEAN.md (every mode): the verdict of a damaged copy. The items counted here and
not in the clean run's report (`+ ITEM`), and those of the clean run no longer counted (`- ITEM`), are
named: `VERDICT FAIL <kind>: ...` and exit 1 when there are any, `VERDICT PASS` and exit 0 when the
two count the same items.

  mission.py damage KIND SRC DST ARGS...         a damaged copy of an input (KIND below), for the records
                                                 that show a changed count is named:
      lef SRC.lef DST.lef MACRO PIN ATTRIBUTE    the pin's ATTRIBUTE line removed
      bench SRC_BENCH DST_BENCH PROFILE CORNER ENTRY   every compare.tsv copied, ENTRY's rows removed from one
      gates SRC.tsv DST.tsv GATE SIDE            that gate side's past_case and inside_case set to `-`
      rules SRC.tsv DST.tsv NAME KIT_ID KIND VALUE    one rule added to a copy of the rule table
      vias SRC_BLOCK DST OFFSET_NM               the routed relaxed block before doubling copied to DST/clean
                                                 and DST/damaged; in the damaged one, for the first via that
                                                 takes a second cut in one direction only, a box of its upper
                                                 metal (the layer's minimum width) in the top cell at the
                                                 layer's spacing + OFFSET_NM from the pad grown for that cut
                                                 (-5: just inside the spacing, 0: at it)

Three outcomes: MISSION-<KIND>-COMPLETE (exit 0) after the report is written; with --baseline a FAIL
verdict (exit 1); an input that is missing or unreadable is `MISSION ERROR ...`, exit 2, no
completion marker.
"""
from __future__ import annotations

import csv
import re
import sys
from pathlib import Path

REPO = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(REPO / "flows/bench"))
import libread  # noqa: E402  (the bench's own Liberty reader: the file's group tree)


class InputError(Exception):
    """A file the measurement needs is missing or not as expected."""


def read(path: Path, what: str) -> str:
    if not Path(path).is_file():
        raise InputError(f"{what} missing: {path}")
    return Path(path).read_text()


def md_table(header: list[str], rows: list[list]) -> list[str]:
    out = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    for r in rows:
        out.append("| " + " | ".join(str(x).replace("|", "/") for x in r) + " |")
    if not rows:
        out.append("| " + " | ".join(["none"] + [""] * (len(header) - 1)) + " |")
    return out


# Every report ends with the items counted, one per line `- ITEM` under `## Counted`: the damaged
# copies' verdict (--baseline) compares these lists.
COUNTED = "## Counted"


def counted_items(text: str) -> list[str]:
    if COUNTED not in text:
        raise InputError(f"no '{COUNTED}' section")
    return [ln[2:] for ln in text.split(COUNTED, 1)[1].splitlines() if ln.startswith("- ")]


def finish(kind: str, out: Path, lines: list[str], items: list[str], summary: str) -> None:
    lines += ["", COUNTED, "", f"{len(items)} item(s):"] + [f"- {i}" for i in items]
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines) + "\n")
    print(f"MISSION {kind}: {summary}")


# ---------------------------------------------------------------- LEF antenna data
# What a signal pin's kind needs (the kit LEF's convention, README "Antenna data"): an input pin
# ANTENNAGATEAREA (the gate oxide it ties to), an output ANTENNADIFFAREA (the diffusion that
# drains it), an antenna cell's pin ANTENNADIFFAREA (a diode has no gate oxide). Power and ground
# pins carry none.
def lef_pins(text: str, where: str):
    """(macro, class, pin, direction, use, {attribute: value}) of every pin."""
    macros = list(re.finditer(r"^\s*MACRO\s+(\S+)(.*?)^\s*END\s+\1\s*$", text, re.M | re.S))
    if not macros:
        raise InputError(f"{where}: no MACRO")
    for m in macros:
        body = m.group(2)
        cls = re.search(r"^\s*CLASS\s+([^;]*);", body, re.M)
        for p in re.finditer(r"^\s*PIN\s+(\S+)(.*?)^\s*END\s+\1\s*$", body, re.M | re.S):
            pb = p.group(2)
            d = re.search(r"^\s*DIRECTION\s+(\S+)", pb, re.M)
            u = re.search(r"^\s*USE\s+(\S+)", pb, re.M)
            attrs = {a: float(v) for a, v in re.findall(r"^\s*(ANTENNA\w+)\s+([-+0-9.eE]+)", pb, re.M)}
            yield (m.group(1), " ".join(cls.group(1).split()) if cls else "", p.group(1),
                   d.group(1) if d else "", u.group(1) if u else "SIGNAL", attrs)


def lef_antenna(out: Path, lefs: list[str]) -> list[str]:
    rows, items = [], []
    for lef in lefs:
        profile = Path(lef).parent.name
        signal, lacking = 0, []
        for macro, cls, pin, direction, use, attrs in lef_pins(read(Path(lef), "LEF"), lef):
            if use in ("POWER", "GROUND"):
                continue
            signal += 1
            needs = ("ANTENNADIFFAREA" if "ANTENNACELL" in cls or direction in ("OUTPUT", "INOUT")
                     else "ANTENNAGATEAREA")
            if attrs.get(needs, 0.0) <= 0.0:
                lacking.append(f"{profile} {macro} {pin} ({direction or 'no DIRECTION'}): no {needs}")
        if signal == 0:
            raise InputError(f"{lef}: no signal pin")
        rows.append([profile, lef, signal, len(lacking), "; ".join(x.split(" ", 1)[1] for x in lacking[:6])
                     + (" ..." if len(lacking) > 6 else "") or "-"])
        items += lacking
    lines = ["# LEF antenna data on signal pins", "",
             "GENERATED by `flows/mission/mission.py lef-antenna` from the committed LEF (`make test`: "
             "the `mission-lef-antenna` record). A signal pin needs the attribute its kind takes in the kit's "
             "LEF: an input ANTENNAGATEAREA, an output (or inout) ANTENNADIFFAREA, the pin of a CLASS CORE "
             "ANTENNACELL ANTENNADIFFAREA; a missing or zero value counts. Their values are checked "
             "elsewhere (flows/antenna/pins.py); this counts only the pins without them.", "",
             "## Signal pins without antenna data", ""]
    lines += md_table(["profile", "LEF", "signal pins", "without antenna data", "pins"], rows)
    finish("lef-antenna", out, lines, items, f"{len(items)} signal pin(s) without antenna data in {len(lefs)} LEF")
    return items


# ---------------------------------------------------------------- Liberty entry types
# Every entry type our Liberty files state, by name (a simple attribute; a table group; the
# `value` of a leakage_power group is `leakage_power`), and how the bench (flows/bench, issue 14)
# judges it. SIMULATED entries state what a cell does: they count as compared only when this
# run's bench compared them with its own simulation -- rows in the Liberty's compare.tsv, or for
# the two it judges from its DC table without a number (function, timing_sense), a damaged copy of
# that entry caught in this run. STATED entries are not a simulation's figure (declared by the
# generator or by docs/spec.md, or the table's grid and conditions); the reason is given. An entry
# type in none of the two tables counts as not compared (a new entry needs a bench or a reason).
SIMULATED = {
    "cell_rise": "compare", "cell_fall": "compare", "rise_transition": "compare", "fall_transition": "compare",
    "rise_power": "compare", "fall_power": "compare", "capacitance": "compare", "rise_capacitance": "compare",
    "fall_capacitance": "compare", "max_capacitance": "compare", "leakage_power": "compare",
    "cell_leakage_power": "compare",
    "function": "fault-bench-function-edited-caught",
    "timing_sense": "fault-bench-sense-flipped-caught",
}
STATED = {
    "area": "the LEF SIZE (whole sites), written by the generator; not a simulation figure",
    "cell_footprint": "a name",
    "direction": "declared; the bench drives every input and reads every output by it",
    "max_transition": "the library's stated limit (docs/spec.md, checked by flows/spec/spec.py); the bench "
                      "holds max_capacitance against it",
    "power_down_function": "declared supply relation",
    "related_power_pin": "declared supply relation", "related_ground_pin": "declared supply relation",
    "pg_type": "declared supply pin", "voltage_name": "declared supply pin",
    "physical_connection": "declared supply pin", "related_bias_pin": "declared supply pin",
    "related_pin": "the arc's input (the bench simulates each arc by it)",
    "timing_type": "combinational: the kind of arc",
    "when": "the state of a leakage value (the bench measures every state by it)",
    "index_1": "the table's grid (the bench simulates at its points)",
    "index_2": "the table's grid (the bench simulates at its points)",
    "values": "the table's numbers (compared under the table's own name)",
}
CONTAINERS = {"cell", "pin", "pg_pin", "timing", "internal_power", "leakage_power"}


def entry_types(lib: Path) -> dict[str, int]:
    """{entry type: how many times it appears} over the cells of one Liberty file."""
    try:
        top = libread.parse(read(lib, "Liberty"))
    except libread.LibertyError as e:
        raise InputError(f"{lib}: {e}") from None
    found: dict[str, int] = {}

    def add(name):
        found[name] = found.get(name, 0) + 1

    def walk(g, parent):
        for k in g.attrs:
            add("leakage_power" if (parent == "leakage_power" and k == "value") else k)
        for k, _ in g.complex:
            add(k)
        for s in g.groups:
            if s.name not in CONTAINERS:
                add(s.name)
            walk(s, s.name)
    cells = top.sub("cell")
    if not cells:
        raise InputError(f"{lib}: no cell group")
    for c in cells:
        walk(c, "cell")
    return found


def liberty(out: Path, bench: Path, results: Path, libs: list[str]) -> list[str]:
    rows, items, detail = [], [], {}
    for lib in map(Path, libs):
        profile = lib.parent.name
        m = re.fullmatch(r"wicktap__(\w+)\.lib", lib.name)
        if not m:
            raise InputError(f"{lib}: not a wicktap__<corner>.lib")
        corner = m.group(1)
        present = entry_types(lib)
        cmp_file = bench / profile / corner / "compare.tsv"
        text = read(cmp_file, f"the bench's comparisons of {lib} (written only by a check that ran to its end)")
        body = [ln for ln in text.splitlines() if ln and not ln.startswith("#")]
        if not body or body[0].split("\t")[:3] != ["profile", "corner", "entry"]:
            raise InputError(f"{cmp_file}: no header profile/corner/entry")
        compared: dict[str, int] = {}
        cmp_cells = set()
        for ln in body[1:]:
            f = ln.split("\t")
            compared[f[2]] = compared.get(f[2], 0) + 1
            cmp_cells.add(f[3])
        missing = []
        for e in sorted(present):
            how = SIMULATED.get(e)
            if e in STATED:
                continue
            if how is None:
                missing.append(f"{e} (stated {present[e]} times; in neither table of mission.py)")
            elif how == "compare":
                if not compared.get(e):
                    missing.append(f"{e} (stated {present[e]} times; no row in {cmp_file.name})")
            else:
                rec = results / f"{how}.result"
                verdict = read(rec, f"the result of {how}").strip()
                if verdict != "PASS":
                    missing.append(f"{e} (judged from the DC table; {how} did not pass in this run: {verdict})")
            detail.setdefault(e, []).append(f"{profile}/{corner}: {compared.get(e, 0) if how == 'compare' else how}")
        n_sim = len([e for e in present if e not in STATED])
        n_cells = len(libread.parse(lib.read_text()).sub("cell"))
        rows.append([lib.name, profile, corner, len(present), n_sim, n_sim - len(missing), len(missing),
                     "; ".join(missing) or "-", f"{len(cmp_cells)} / {n_cells}"])
        items += [f"{profile} {corner} {x}" for x in missing]
    lines = ["# Liberty entry types compared with an independent simulation", "",
             "GENERATED by `flows/mission/mission.py liberty` (`make test`: the `mission-liberty` record, after the "
             "bench) from the committed Liberty files and this run's bench (flows/bench: `compare.tsv` of each "
             "Liberty; `function` and `timing_sense` are judged from its DC table, proven by their damaged copies "
             "caught in this run). An entry type that states what a cell does counts as not compared when the "
             "bench did not compare it for that Liberty file; the entries that are no simulation figure are "
             "listed below with the reason.", "",
             "## Entry types per Liberty file", ""]
    lines += md_table(["file", "profile", "corner", "entry types", "simulation figures", "compared", "not compared",
                       "not compared (why)", "cells with comparisons / cells"], rows)
    lines += ["", "The figure is by entry type. The bench simulates every cell at tt and ss and a sample at ff "
              "(flows/bench/bench.py FF_SAMPLE: every family, both ends of the drives, every kind of cell), as the "
              "last column shows."]
    lines += ["", "## How each entry type is judged", ""]
    lines += md_table(["entry", "judged by"],
                      [[e, ("bench: " + ("comparisons per file " + ", ".join(detail.get(e, [])) if h == "compare"
                                         else f"DC table, damaged copy {h}")) if e in SIMULATED else STATED[e]]
                       for e, h in sorted({**{k: v for k, v in SIMULATED.items()},
                                           **{k: None for k in STATED}}.items())])
    finish("liberty", out, lines, items, f"{len(items)} entry type(s) x file not compared, {len(libs)} Liberty files")
    return items


# ---------------------------------------------------------------- numeric gates
GATES = REPO / "docs/gates.tsv"
RULES = REPO / "crates/tech/src/rules.tsv"
TOLERANCES = REPO / "flows/bench/tolerances.tsv"
EXPECTED = REPO / "tests/expected-checks.txt"
GATE_COLUMNS = ["gate", "side", "limit", "unit", "checked_in", "past_case", "inside_case", "note"]
NO_CASE = "-"
# rules.tsv kinds that are a drawn dimension the sign-off DRC (Magic drc(full) and the kit KLayout
# deck, every layout) judges; `policy` (cuts.per_connection) is the generator's choice, judged by the
# redundancy report and the cut targets of docs/targets.tsv, not by DRC.
DRC_KINDS = {"width": "low", "space": "low", "enclose": "low", "extend": "low", "area": "low", "size": "equal"}
# A rule's cases in docs/gates.tsv: drc.<where>.<rule name>.<tool> (edges.py's rows)
DRC_GATE = re.compile(r"^drc\.(?:cell|abut)\.(?P<rule>.+)\.(?P<tool>magic|klayout)$")
# The bench's tolerances (tolerances.tsv, by name) and the docs/gates.tsv gate names of their cases:
# every tolerance has both sides (rel: |Liberty - bench|; factor: x and 1/x; limit: above and,
# where the table reaches past max_capacitance, below max_transition).
BENCH_GATE = {"max_capacitance": "bench.maxcap"}


def tsv_rows(path: Path, columns: list[str] | None = None) -> list[dict]:
    lines = [ln for ln in read(path, "table").splitlines() if ln.strip() and not ln.startswith("#")]
    rows = list(csv.reader(lines, delimiter="\t", quoting=csv.QUOTE_NONE))
    if not rows:
        raise InputError(f"{path}: empty")
    if columns and rows[0] != columns:
        raise InputError(f"{path}: header {rows[0]}, want {columns}")
    return [dict(zip(rows[0], r)) for r in rows[1:]]


def rule_rows(path: Path) -> list[dict]:
    """rules.tsv: its header is the comment line `# name<TAB>kit_id<TAB>...`."""
    text = read(path, "rule table")
    head = next((ln[2:].split("\t") for ln in text.splitlines() if ln.startswith("# name\t")), None)
    if not head:
        raise InputError(f"{path}: no '# name<TAB>...' header line")
    body = [ln.split("\t") for ln in text.splitlines() if ln.strip() and not ln.startswith("#")]
    return [dict(zip(head, r)) for r in body]


def expected_names(path: Path) -> set[str]:
    names = set()
    for ln in read(path, "expected checks").splitlines():
        n = ln.split("#", 1)[0].strip()
        if n:
            names |= {n.replace("{profile}", p) for p in ("relaxed", "minimum")} if "{profile}" in n else {n}
    return names


def gates(out: Path, gates_tsv: Path, rules_tsv: Path, tol_tsv: Path, expected_txt: Path) -> list[str]:
    table = tsv_rows(gates_tsv, GATE_COLUMNS)
    known = expected_names(expected_txt)
    rows, items = [], []

    def case_ok(name):
        return name != NO_CASE and name in known

    # 1. the gate table's own rows
    for r in table:
        past = r["past_case"]
        ok = case_ok(past)
        rows.append(["docs/gates.tsv", r["gate"], r["side"], r["limit"], r["unit"], past, r["inside_case"]])
        if not ok:
            items.append(f"docs/gates.tsv {r['gate']} {r['side']}: "
                         + ("no just-past case" if past == NO_CASE else f"case '{past}' is no check of {expected_txt.name}"))
    # 2. every DRC-judged rule of the rule table
    drc_cases: dict[str, list[str]] = {}
    for r in table:
        m = DRC_GATE.match(r["gate"])
        if m and case_ok(r["past_case"]):
            drc_cases.setdefault(m.group("rule"), []).append(f"{m.group('tool')}: {r['past_case']}")
    n_rules = 0
    for r in rule_rows(rules_tsv):
        side = DRC_KINDS.get(r.get("kind", ""))
        if side is None:
            continue
        n_rules += 1
        cases = drc_cases.get(r["name"], [])
        rows.append(["crates/tech/src/rules.tsv", f"{r['name']} ({r['kit_id']})", side, r["minimum"],
                     "nm^2" if r["kind"] == "area" else "nm", "; ".join(cases) or NO_CASE, "-"])
        if not cases:
            items.append(f"crates/tech/src/rules.tsv {r['name']} ({r['kit_id']}, {r['kind']} {r['minimum']}): "
                         "no just-past case in the sign-off DRC")
    if n_rules == 0:
        raise InputError(f"{rules_tsv}: no rule of kinds {sorted(DRC_KINDS)}")
    # 3. every tolerance of the bench, both sides
    for t in tsv_rows(tol_tsv):
        gate = BENCH_GATE.get(t["name"], f"bench.{t['name']}")
        for side in ("high", "low"):
            cases = [r["past_case"] for r in table if (r["gate"] == gate or r["gate"].startswith(gate + "."))
                     and r["side"] == side and case_ok(r["past_case"])]
            rows.append(["flows/bench/tolerances.tsv", f"{t['name']} ({gate})", side, t["rel"], t["unit"],
                         "; ".join(cases) or NO_CASE, "-"])
            if not cases:
                items.append(f"flows/bench/tolerances.tsv {t['name']} {side}: no just-past case")
    summary = {}
    for src, *_ in rows:
        summary.setdefault(src, [0, 0])[0] += 1
    for i in items:
        summary[i.split(" ", 1)[0]][1] += 1
    lines = ["# Numeric gates and their just-past cases", "",
             "GENERATED by `flows/mission/mission.py gates` (`make test`: the `mission-gates` record). The numeric "
             "gates, read from: `docs/gates.tsv` (one row per gate side; `-` where a gate has no case yet), every "
             "rule of `crates/tech/src/rules.tsv` that the sign-off DRC judges (kinds " + ", ".join(sorted(DRC_KINDS))
             + "; its cases are the docs/gates.tsv rows drc.cell|abut.<rule>.<tool>, in either DRC tool), and every "
             "tolerance of `flows/bench/tolerances.tsv` on both sides (its cases: docs/gates.tsv rows bench.<name>*). "
             "A gate counts when it has no just-past case that is a check of tests/expected-checks.txt.", "",
             "## Gates without a just-past case", ""]
    lines += md_table(["source", "gates", "without past case"], [[s, n, m] for s, (n, m) in summary.items()])
    lines += ["", "## Every gate", ""]
    lines += md_table(["source", "gate", "side", "limit", "unit", "past case", "inside case"], rows)
    finish("gates", out, lines, items, f"{len(items)} of {len(rows)} numeric gate(s) without a just-past case")
    return items


# ---------------------------------------------------------------- routing vias
# Which single-cut routing via a second cut fits: flows/block/vias.py (the same measurement the
# relaxed block flow doubles its vias by), on this run's routed DEF and merged GDS.
sys.path.insert(0, str(REPO / "flows/block"))
import vias as blockvias  # noqa: E402


def vias(out: Path, block: Path, profiles: list[str]) -> list[str]:
    rows, items = [], []
    for p in profiles:
        deff = read(block / p / "pnr" / f"{blockvias.TOP}.def", f"the {p} block's routed DEF")
        try:
            total, single, fits = blockvias.measure(deff, block / p / f"{blockvias.TOP}.gds")
        except blockvias.ViaError as e:
            raise InputError(f"{p} block: {e}") from None
        per: dict[str, int] = {}
        for name, x, y, net, dirs in fits:
            per[name] = per.get(name, 0) + 1
            items.append(f"{p} {name} at ({x:.3f}, {y:.3f}) net {net}: a second cut fits {'/'.join(dirs)}")
        rows.append([p, total, single, len(fits), total - single,
                     ", ".join(f"{k} {v}" for k, v in sorted(per.items())) or "-"])
    lines = ["# Routing vias of the block", "",
             "GENERATED by `flows/mission/mission.py vias` from this run's block flow (flows/block: the routed DEF's "
             "NETS, each via's shapes from the tech LEF and the DEF's VIAS; the merged GDS). The relaxed profile asks "
             "for two cuts wherever they fit. A second cut fits where the via's cut, repeated at cut width + cut "
             "spacing in one of four directions with the via's own pads grown over both, keeps each metal's spacing "
             "(tech LEF) from every other shape of that metal, makes no notch in its own metal, and keeps the cut "
             "spacing from every other cut in the merged GDS (flows/block/vias.py, which the relaxed block flow "
             "doubles its vias by).", "",
             "## Routing vias", ""]
    lines += md_table(["profile", "routing vias", "single-cut", "second cut fits", "multi-cut",
                       "single-cut where a second cut fits, per via"], rows)
    finish("vias", out, lines, items, "; ".join(f"{r[0]} {r[2]} of {r[1]} routing vias single-cut, a second cut fits "
                                                f"{r[3]}" for r in rows))
    return items


# ---------------------------------------------------------------- damaged copies
def damage(kind: str, src: Path, dst: Path, args: list[str]) -> str:
    """Write the damaged copy; return what was changed (an InputError when the damage does not apply)."""
    dst.parent.mkdir(parents=True, exist_ok=True)
    if kind == "lef" and len(args) == 3:
        macro, pin, attr = args
        out, m, p, hit = [], None, None, 0
        for ln in read(src, "LEF").splitlines(keepends=True):
            t = ln.split()
            if t[:1] == ["MACRO"]:
                m = t[1]
            elif t[:1] == ["PIN"]:
                p = t[1]
            if m == macro and p == pin and t[:1] == [attr]:
                hit += 1
                continue
            out.append(ln)
        if hit != 1:
            raise InputError(f"{src}: {macro} {pin} has {hit} {attr} lines, not 1")
        dst.write_text("".join(out))
        return f"{macro} {pin}: {attr} removed"
    if kind == "bench" and len(args) == 3:
        profile, corner, entry = args
        files = sorted(src.glob("*/*/compare.tsv"))
        if not files:
            raise InputError(f"{src}: no */*/compare.tsv")
        removed = 0
        for f in files:
            rel = f.relative_to(src)
            text = f.read_text()
            if rel.parts[:2] == (profile, corner):
                keep = [ln for ln in text.splitlines(keepends=True) if ln.split("\t")[2:3] != [entry]]
                removed = len(text.splitlines()) - len(keep)
                text = "".join(keep)
            (dst / rel).parent.mkdir(parents=True, exist_ok=True)
            (dst / rel).write_text(text)
        if not removed:
            raise InputError(f"{src}/{profile}/{corner}/compare.tsv: no {entry} row")
        return f"{profile} {corner}: {removed} {entry} row(s) removed"
    if kind == "gates" and len(args) == 2:
        gate, side = args
        rows = [ln.split("\t") for ln in read(src, "gate table").splitlines()]
        hit = [r for r in rows if r[:2] == [gate, side]]
        if len(hit) != 1:
            raise InputError(f"{src}: {len(hit)} rows {gate} {side}, not 1")
        hit[0][5] = hit[0][6] = NO_CASE
        dst.write_text("\n".join("\t".join(r) for r in rows) + "\n")
        return f"{gate} {side}: no case"
    if kind == "rules" and len(args) == 4:
        name, kit_id, rkind, value = args
        dst.write_text(read(src, "rule table").rstrip("\n") + f"\n{name}\t{kit_id}\t{rkind}\tmagic\t{value}\t{value}\tdamaged copy\n")
        return f"rule {name} added"
    if kind == "vias" and len(args) == 1 and re.fullmatch(r"-?\d+", args[0]):
        return damage_vias(src, dst, args[0])
    raise InputError(f"damage {kind} {' '.join(args)}: unknown kind or arguments")


def damage_vias(src: Path, dst: Path, offset: str) -> str:
    """The routed block before doubling (the flow keeps pnr/block_top.routed.def and block_top.routed.gds),
    copied to DST/clean and DST/damaged; in the damaged copy a box of the upper metal of the first via that
    takes a second cut in one direction only, beyond the pad grown for that cut at the layer's spacing +
    offset nm. (On the doubled block no single-cut via takes a second cut: the edge needs the routed one.)"""
    import klayout.db as db
    TOP = blockvias.TOP
    profile = "relaxed"
    deff = read(src / profile / "pnr" / f"{TOP}.routed.def", "the routed DEF before doubling")
    gds = src / profile / f"{TOP}.routed.gds"
    try:
        _, _, fits = blockvias.measure(deff, gds)
    except blockvias.ViaError as e:
        raise InputError(f"routed block: {e}") from None
    one = [f for f in fits if len(f[4]) == 1]
    if not one:
        raise InputError("the routed block has no via that takes a second cut in one direction only")
    name, x, y, net, (direction,) = one[0]
    layers, tech_vias = blockvias.tech_rules(read(blockvias.TECH_LEF, "tech LEF"))
    shapes = {**tech_vias, **blockvias.def_vias(deff, blockvias.def_dbu(deff))}[name]
    cut = next((l, r) for l, r in shapes if layers[l][0] == "CUT")
    l, r = [(l, r) for l, r in shapes if layers[l][0] == "ROUTING"][-1]
    pitch = (cut[1][2] - cut[1][0]) + layers[cut[0]][2][0][1]
    sx, sy = {"+x": (1, 0), "-x": (-1, 0), "+y": (0, 1), "-y": (0, -1)}[direction]
    r = (r[0] + x, r[1] + y, r[2] + x, r[3] + y)
    grown = (min(r[0], r[0] + sx * pitch), min(r[1], r[1] + sy * pitch), max(r[2], r[2] + sx * pitch), max(r[3], r[3] + sy * pitch))
    space, width = layers[l][2][0][1], layers[l][1]
    g = space + int(offset) / 1000
    if sx:   # a box beyond the grown pad's far edge in x, as tall as the pad
        x0 = grown[2] + g if sx > 0 else grown[0] - g - width
        box = (x0, grown[1], x0 + width, grown[3])
    else:
        y0 = grown[3] + g if sy > 0 else grown[1] - g - width
        box = (grown[0], y0, grown[2], y0 + width)
    for copy in ("clean", "damaged"):
        (dst / copy / profile / "pnr").mkdir(parents=True, exist_ok=True)
        (dst / copy / profile / "pnr" / f"{TOP}.def").write_text(deff)
        ly = db.Layout()
        ly.read(str(gds))
        if copy == "damaged":
            ly.cell(TOP).shapes(ly.layer(*blockvias.GDS_LAYER[l])).insert(db.DBox(*box))
        ly.write(str(dst / copy / profile / f"{TOP}.gds"))
    return (f"{profile} {name} at ({x:.3f}, {y:.3f}) takes a second cut {direction} only: a {l} box "
            f"{width:g} um wide {g * 1000:.0f} nm beyond its grown pad (spacing {space * 1000:g} nm)")


# ---------------------------------------------------------------- command line
def main(argv: list[str]) -> int:
    if argv[:1] == ["damage"] and len(argv) >= 4:
        try:
            print(f"MISSION-DAMAGED {argv[1]}: {damage(argv[1], Path(argv[2]), Path(argv[3]), argv[4:])}")
            return 0
        except InputError as e:
            print(f"MISSION ERROR damage: {e}")
            return 2
    baseline = None
    if "--baseline" in argv:
        i = argv.index("--baseline")
        if i + 1 >= len(argv):
            print("MISSION ERROR: --baseline wants a file")
            return 2
        baseline = Path(argv[i + 1])
        del argv[i:i + 2]
    if len(argv) < 2:
        print(__doc__)
        return 2
    kind, out, rest = argv[0], Path(argv[1]), argv[2:]
    try:
        if kind == "lef-antenna" and rest:
            items = lef_antenna(out, rest)
        elif kind == "liberty" and len(rest) >= 3:
            items = liberty(out, Path(rest[0]), Path(rest[1]), rest[2:])
        elif kind == "gates" and len(rest) in (0, 3):
            g, r, t = map(Path, rest) if rest else (GATES, RULES, TOLERANCES)
            items = gates(out, g, r, t, EXPECTED)
        elif kind == "vias" and len(rest) >= 2:
            items = vias(out, Path(rest[0]), rest[1:])
        else:
            print(f"MISSION ERROR: usage: see {Path(__file__).name} --help")
            return 2
        clean = counted_items(read(baseline, "the clean run's report")) if baseline else None
    except InputError as e:
        print(f"MISSION ERROR {kind}: {e}")
        return 2
    if baseline is None:
        print(f"MISSION-{kind.upper()}-COMPLETE {len(items)}")
        return 0
    new = [f"+ {i}" for i in items if i not in clean] + [f"- {i}" for i in clean if i not in items]
    if new:
        print(f"VERDICT FAIL {kind}: {len(items)} counted, the clean run {len(clean)}; differs in {len(new)}: "
              + " | ".join(new[:5]))
        return 1
    print(f"VERDICT PASS {kind}: {len(items)} counted, the same as the clean run's")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
