#!/usr/bin/env python3
"""docs/spec.md against the values the flows really use (issue 17, item 2).

Usage ($PYTHON_EXE, from the repo root):
  spec.py check [--spec docs/spec.md] [--sdc flows/block/block.sdc] [--char flows/char/char.py]
                [--lib-root lib] [--block build/block] [--profiles relaxed minimum]
                [--netlist NETLIST] --work DIR

Reads, in this order, every source before judging any:
  * the spec's tables (by their first column's header, columns by header name);
  * the SDC through OpenSTA: read_sdc on the block netlist of this run (NETLIST, default
    BLOCK/<first profile>/pnr/block_top.v) with the committed Liberty and the kit's of the first
    block STA corner, then write_sdc: the constraints as the timer holds them, parsed strictly
    (a command this check does not know is an ERROR);
  * the STA scripts the block flow rendered (BLOCK/<profile>/sta_<corner>.tcl): read_liberty,
    read_spef, `# rc_corner <rc>`, read_sdc; a derate or any other constraint set there is a FAIL,
    a top-level command this check does not know an ERROR;
  * the Liberty files LIB_ROOT/<profile>/wicktap__<corner>.lib (flows/char/char.py parse_liberty
    for pins and tables, the header lines by name);
  * the settings of the char.py given (imported from that path, so a damaged copy is checked).
Then one verdict: a `SPEC FAIL <item>: spec <value>, <source> <value>` line per difference, and
`SPEC-CHECK-COMPLETE PASS|FAIL`. Exit 0 pass, 1 fail; a source that cannot be read (missing file,
OpenSTA without its end marker, an unknown command) is an ERROR: `SPEC ERROR ...`, exit 2, no
completion marker.
"""
from __future__ import annotations

import argparse
import importlib.util
import math
import re
import sys
from pathlib import Path

REPO = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(REPO / "flows/lib"))
sys.path.insert(0, str(REPO / "flows/char"))
from flowlib import PDK, run, tcl_str  # noqa: E402

KIT_LIB = PDK / "libs.ref/sky130_fd_sc_hd/lib"
MAGIC_TECH = PDK / "libs.tech/magic/sky130A.tech"
TOP = "block_top"                 # the block's top module (tests/cases/block_top.v)
STA_END = "SPEC-STA-END"


class SpecError(Exception):
    """A source could not be read: the check cannot judge (exit 2)."""


# ---------------------------------------------------------------- the spec's tables
def spec_tables(path: Path) -> dict[str, list[dict[str, str]]]:
    """{first header name: [row as {header: cell}]} for every pipe table of the markdown."""
    if not path.is_file():
        raise SpecError(f"spec {path} not found")
    out: dict[str, list[dict[str, str]]] = {}
    lines = path.read_text().splitlines()
    i = 0
    while i < len(lines):
        if lines[i].startswith("|") and i + 1 < len(lines) and re.match(r"^\|[-| :]+\|$", lines[i + 1]):
            head = [c.strip() for c in lines[i].strip().strip("|").split("|")]
            rows = []
            i += 2
            while i < len(lines) and lines[i].startswith("|"):
                cells = [c.strip() for c in lines[i].strip().strip("|").split("|")]
                if len(cells) != len(head):
                    raise SpecError(f"spec {path}: table {head[0]}: row '{lines[i]}' has {len(cells)} cells, header {len(head)}")
                rows.append(dict(zip(head, cells)))
                i += 1
            if head[0] in out:
                raise SpecError(f"spec {path}: two tables headed {head[0]}")
            out[head[0]] = rows
        else:
            i += 1
    return out


def table(t: dict, name: str, cols: list[str]) -> list[dict[str, str]]:
    if name not in t:
        raise SpecError(f"spec: no table headed {name}")
    for c in cols:
        if t[name] and c not in t[name][0]:
            raise SpecError(f"spec: table {name} has no column {c}")
    return t[name]


def num(s: str, what: str) -> float:
    try:
        return float(s)
    except ValueError:
        raise SpecError(f"spec: {what}: '{s}' is not a number") from None


def nums(s: str, what: str) -> list[float]:
    return [num(x.strip(), what) for x in s.split(",")]


def sig4(x: float) -> float:
    return float(f"{x:.4g}")


def lib_equal(spec: float, lib: float) -> bool:
    """A Liberty figure is written with 4 significant digits."""
    return sig4(spec) == sig4(lib)


# ---------------------------------------------------------------- Tcl words
def tcl_words(cmd: str) -> list[str]:
    """Split one Tcl command into words at depth 0 of {} and []; outer braces kept."""
    words, cur, depth = [], "", 0
    for ch in cmd:
        if ch in "{[":
            depth += 1
        elif ch in "}]":
            depth -= 1
        if ch.isspace() and depth == 0:
            if cur:
                words.append(cur)
            cur = ""
        else:
            cur += ch
    if depth != 0:
        raise SpecError(f"unbalanced braces in '{cmd}'")
    if cur:
        words.append(cur)
    return words


def tcl_commands(text: str) -> list[str]:
    """Top-level commands (comments dropped; a command spans lines until its braces close)."""
    cmds, cur, depth = [], "", 0
    text = re.sub(r"\\\n\s*", " ", text)      # a backslash-newline continues the command
    for line in text.splitlines():
        if depth == 0 and (not line.strip() or line.strip().startswith("#")):
            continue
        cur += ("\n" if cur else "") + line
        depth += line.count("{") + line.count("[") - line.count("}") - line.count("]")
        if depth <= 0:
            cmds.append(cur.strip())
            cur, depth = "", 0
    if cur.strip():
        raise SpecError(f"unterminated command '{cur.strip()[:60]}'")
    return cmds


def objects(word: str) -> list[str]:
    """[get_ports {a}] / [get_clocks {clk}] / [current_design] -> names ('design' for the latter)."""
    if word.startswith("[current_design"):
        return ["design"]
    m = re.match(r"^\[(get_ports|get_clocks|get_pins|get_nets|get_cells)\s+(.*)\]$", word, re.S)
    if not m:
        raise SpecError(f"SDC object '{word}' not understood")
    body = m.group(2).strip()
    names = re.findall(r"\{([^}]*)\}", body) or body.split()
    return [n for part in names for n in part.split()]


# ---------------------------------------------------------------- the SDC, through OpenSTA
# write_sdc's commands: the flags that take a value, per command. Any other command is an ERROR.
SDC_VALUE_FLAGS = {
    "create_clock": {"-name", "-period", "-waveform"},
    "set_input_delay": {"-clock", "-reference_pin"},
    "set_output_delay": {"-clock", "-reference_pin"},
    "set_load": set(),
    "set_driving_cell": {"-lib_cell", "-library", "-pin", "-from_pin", "-input_transition_rise",
                         "-input_transition_fall"},
    "set_timing_derate": set(),
    "set_max_fanout": set(),
    "set_max_transition": set(),
    "set_max_capacitance": set(),
    "set_input_transition": set(),
    "set_clock_uncertainty": {"-from", "-to", "-rise_from", "-fall_from", "-rise_to", "-fall_to"},
    "set_clock_transition": set(),
    "set_clock_latency": {"-clock"},
    "set_propagated_clock": set(),
}
# SDC items set by one command with one value each (the spec's `none` or a number)
SDC_SCALAR = {"set_input_transition": "input_transition", "set_max_fanout": "max_fanout",
              "set_max_transition": "max_transition", "set_max_capacitance": "max_capacitance",
              "set_clock_uncertainty": "clock_uncertainty", "set_clock_transition": "clock_transition",
              "set_clock_latency": "clock_latency", "set_propagated_clock": "propagated_clock"}


def parse_sdc_cmd(words: list[str]):
    """(command, {flag: value or True}, positional words)."""
    cmd = words[0]
    vflags = SDC_VALUE_FLAGS[cmd]
    flags, pos, i = {}, [], 1
    while i < len(words):
        w = words[i]
        if w.startswith("-") and not re.match(r"^-[0-9.]", w):
            if w in vflags:
                if i + 1 >= len(words):
                    raise SpecError(f"SDC: {cmd} {w} without a value")
                flags[w] = words[i + 1].strip("{}")
                i += 2
                continue
            flags[w] = True
        else:
            pos.append(w)
        i += 1
    return cmd, flags, pos


def read_sdc(sdc: Path, netlist: Path, libs: list[Path], work: Path):
    """OpenSTA reads the SDC on the netlist and writes it back. Returns (written SDC text,
    input ports, output ports)."""
    for f in [sdc, netlist, *libs]:
        if not f.is_file():
            raise SpecError(f"SDC read: {f} not found")
    work.mkdir(parents=True, exist_ok=True)
    out = work / "written.sdc"
    out.unlink(missing_ok=True)
    tcl = work / "read_sdc.tcl"
    tcl.write_text("".join(f"read_liberty {tcl_str(l.resolve())}\n" for l in libs) + f"""read_verilog {tcl_str(netlist.resolve())}
link_design {TOP}
read_sdc {tcl_str(sdc.resolve())}
foreach p [all_inputs] {{ puts "SPEC-PORT in [get_full_name $p]" }}
foreach p [all_outputs] {{ puts "SPEC-PORT out [get_full_name $p]" }}
write_sdc -digits 6 {tcl_str(out)}
puts "{STA_END}"
""")
    r = run(["sta", "-no_init", "-exit", str(tcl)], work / "read_sdc.log", cwd=work)
    if STA_END not in r.log or re.search(r"^Error", r.log, re.M) or not out.is_file():
        err = [l for l in r.log.splitlines() if l.startswith("Error")][:2]
        raise SpecError(f"SDC read: OpenSTA did not read {sdc} to its end ({work / 'read_sdc.log'}: {'; '.join(err) or 'no end marker'})")
    ins = re.findall(r"^SPEC-PORT in (\S+)", r.log, re.M)
    outs = re.findall(r"^SPEC-PORT out (\S+)", r.log, re.M)
    return out.read_text(), ins, outs


def judge_sdc(rows: list[dict], derate_none: bool, text: str, ins: list[str], outs: list[str], src: str):
    """FAIL lines of the written SDC against the spec's sdc_item rows."""
    spec = {r["sdc_item"]: r["value"] for r in rows}
    for k in ("clock_port", "clock_period", "input_delay", "output_delay", "output_load", "driving_cell",
              "driving_cell_input_transition", *SDC_SCALAR.values()):
        if k not in spec:
            raise SpecError(f"spec: sdc_item {k} missing")
    fails = []
    clocks, indel, outdel, load, drive, scalar, derates = [], {}, {}, {}, {}, {}, []
    for c in tcl_commands(text):
        words = tcl_words(c)
        if words[0] == "current_design":
            continue
        if words[0] not in SDC_VALUE_FLAGS:
            raise SpecError(f"SDC: command {words[0]} not known to the spec check ({src})")
        cmd, flags, pos = parse_sdc_cmd(words)
        if cmd == "set_timing_derate":
            derates.append(c)
        elif cmd == "create_clock":
            ports = [o for p in pos for o in objects(p)]
            clocks.append((flags.get("-name", ""), float(flags["-period"]), ports))
        elif cmd in ("set_input_delay", "set_output_delay", "set_load"):
            target = {"set_input_delay": indel, "set_output_delay": outdel, "set_load": load}[cmd]
            for o in objects(pos[1]):
                target.setdefault(o, set()).add(float(pos[0]))
        elif cmd == "set_driving_cell":
            for o in objects(pos[0]):
                drive.setdefault(o, set()).add((f"{flags.get('-lib_cell')}/{flags.get('-pin')}",
                                                float(flags.get("-input_transition_rise", 0)),
                                                float(flags.get("-input_transition_fall", 0))))
        else:
            item = SDC_SCALAR[cmd]
            val = next((p for p in pos if not p.startswith("[")), "set")
            scalar.setdefault(item, []).append(val)
    # the clock
    if len(clocks) != 1:
        fails.append(f"clock_port: spec one clock on {spec['clock_port']}, {src} {len(clocks)} clocks")
    else:
        name, period, ports = clocks[0]
        if ports != [spec["clock_port"]]:
            fails.append(f"clock_port: spec {spec['clock_port']}, {src} {' '.join(ports)}")
        if period != num(spec["clock_period"], "clock_period"):
            fails.append(f"clock_period: spec {spec['clock_period']} ns, {src} {period:g} ns")
    clk = spec["clock_port"]
    data_in = [p for p in ins if p != clk]

    def per_port(item, have, ports, want, unit):
        for p in ports:
            vals = have.get(p, set())
            if vals != {want}:
                got = ", ".join(f"{v:g}" for v in sorted(vals)) if vals else "none"
                fails.append(f"{item}: spec {spec[item]} {unit} on {p}, {src} {got}")
        for p in sorted(set(have) - set(ports)):
            fails.append(f"{item}: spec none on {p}, {src} {', '.join(f'{v:g}' for v in sorted(have[p]))}")
    per_port("input_delay", indel, data_in, num(spec["input_delay"], "input_delay"), "ns")
    per_port("output_delay", outdel, outs, num(spec["output_delay"], "output_delay"), "ns")
    per_port("output_load", load, outs, num(spec["output_load"], "output_load"), "pF")
    tr = num(spec["driving_cell_input_transition"], "driving_cell_input_transition")
    for p in data_in:
        got = drive.get(p, set())
        if {g[0] for g in got} != {spec["driving_cell"]}:
            fails.append(f"driving_cell: spec {spec['driving_cell']} on {p}, {src} {', '.join(sorted(g[0] for g in got)) or 'none'}")
        elif any(g[1] != tr or g[2] != tr for g in got):
            fails.append(f"driving_cell_input_transition: spec {spec['driving_cell_input_transition']} ns on {p}, {src} "
                         + ", ".join(f"rise {g[1]:g} fall {g[2]:g}" for g in got))
    for p in sorted(set(drive) - set(data_in)):
        fails.append(f"driving_cell: spec none on {p}, {src} {', '.join(sorted(g[0] for g in drive[p]))}")
    for item in SDC_SCALAR.values():
        want, got = spec[item], scalar.get(item, [])
        if want == "none":
            if got:
                fails.append(f"{item}: spec none, {src} {', '.join(got)}")
        elif not got or any(float(g) != num(want, item) for g in got):
            fails.append(f"{item}: spec {want}, {src} {', '.join(got) or 'none'}")
    if derate_none and derates:
        fails.append(f"derates: spec none, {src} " + "; ".join(derates))
    elif not derate_none:
        raise SpecError("spec: the check knows only `none` for derate_in sdc")
    return fails


# ---------------------------------------------------------------- the rendered STA scripts
STA_READS = {"read_liberty", "read_verilog", "link_design", "read_sdc", "read_spef", "set_propagated_clock",
             "puts", "set", "exit"}
# commands that set a constraint or a condition: not in an STA script (the SDC holds them)
STA_CONSTRAINTS = {"create_clock", "create_generated_clock", "set_input_delay", "set_output_delay", "set_load",
                   "set_driving_cell", "set_input_transition", "set_max_fanout", "set_max_transition",
                   "set_max_capacitance", "set_clock_uncertainty", "set_clock_transition", "set_clock_latency",
                   "set_false_path", "set_multicycle_path", "set_max_delay", "set_min_delay", "set_case_analysis",
                   "set_disable_timing", "set_operating_conditions", "set_wire_load_model", "set_wire_load_mode",
                   "set_timing_derate", "set_resistance", "set_annotated_delay", "set_annotated_check",
                   "set_clock_gating_check", "set_max_area", "set_fanout_load", "set_port_fanout_number",
                   "set_clock_groups", "set_sense", "set_data_check", "set_min_pulse_width", "read_sdf"}
CONTROL = {"if", "foreach", "for", "while", "proc", "catch"}


def read_sta(path: Path):
    """{'ours'/'kit': [Liberty corner of each read_liberty], 'other_libs', 'spef': [...], 'rc_line': [...],
    'sdc': [...], 'propagated': bool, 'derates': [...], 'constraints': [...], 'after_verdict': [...]}
    of one script. A derate anywhere is a derate. Any other constraint counts if a verdict line
    (`puts "STA-SETUP|STA-HOLD|STA-VIOLATIONS ..."`, the lines block.py judges) follows it: one set
    after the last of them (a tight limit that makes OpenSTA print the worst values) feeds no
    verdict and is only listed ('after_verdict')."""
    if not path.is_file():
        raise SpecError(f"STA script {path} not found")
    text = path.read_text()
    r = {"ours": [], "kit": [], "other_libs": [], "spef": [], "sdc": [], "propagated": False, "derates": [],
         "constraints": [], "after_verdict": []}
    r["rc_line"] = re.findall(r"^#\s*rc_corner\s+(\S+)\s*$", text, re.M)
    cmds = tcl_commands(text)
    verdicts = [i for i, c in enumerate(cmds) if re.match(r'^puts\s+"STA-(SETUP|HOLD|VIOLATIONS)\b', c)]
    last_verdict = max(verdicts) if verdicts else len(cmds)
    for i, c in enumerate(cmds):
        words = tcl_words(c)
        cmd = words[0]
        # a constraint inside a body (if, foreach, ...) is found by name too
        found = [c] if cmd in STA_CONSTRAINTS else \
            [w for w in re.findall(r"[A-Za-z_:]+", c) if w in STA_CONSTRAINTS]
        for f in found:
            if f.split()[0] == "set_timing_derate":
                r["derates"].append(f)
            else:
                r["constraints" if i < last_verdict else "after_verdict"].append(f)
        if cmd in STA_CONSTRAINTS or cmd in CONTROL or cmd.startswith("report_") or cmd.startswith("sta::"):
            continue
        if cmd not in STA_READS:
            raise SpecError(f"STA script {path}: command {cmd} not known to the spec check")
        arg = words[-1].strip("{}") if len(words) > 1 else ""
        if cmd == "read_liberty":
            name = Path(arg).name
            m = re.match(r"^wicktap__(.+)\.lib$", name) or None
            k = re.match(r"^sky130_fd_sc_hd__(.+)\.lib$", name)
            if m:
                r["ours"].append(m.group(1))
            elif k:
                r["kit"].append(k.group(1))
            else:
                r["other_libs"].append(name)
        elif cmd == "read_spef":
            r["spef"].append(arg)
        elif cmd == "read_sdc":
            r["sdc"].append(arg)
        elif cmd == "set_propagated_clock":
            r["propagated"] = "[all_clocks]" in c
    return r


def rc_of_spef(spef: str) -> str | None:
    name = Path(spef).name
    if name == f"{TOP}.spef":
        return "single"
    m = re.match(rf"^{TOP}\.([A-Za-z0-9_]+)\.spef$", name)
    return m.group(1) if m else None


def judge_sta(rows: list[dict], block: Path, profiles: list[str], derate_none: bool, notes: list[str]):
    fails = []
    want = {r["sta_corner"]: r for r in rows if r["rc_flow"] == "block_sta"}
    if not want:
        raise SpecError("spec: no block_sta row in the corner-RC table")
    flow_sdc = (REPO / "flows/block/block.sdc").resolve()
    for p in profiles:
        d = block / p
        have = sorted(f.name[len("sta_"):-len(".tcl")] for f in d.glob("sta_*.tcl"))
        if not have:
            raise SpecError(f"STA scripts: none in {d} (has the block run of {p} run?)")
        for c in sorted(set(have) - set(want)):
            fails.append(f"block_sta {p} {c}: spec no such corner, the flow times {c} ({d / f'sta_{c}.tcl'})")
        for c in sorted(set(want) - set(have)):
            fails.append(f"block_sta {p} {c}: spec timed with {want[c]['liberty_corner']}/{want[c]['rc_corner']}, "
                         f"the flow has no sta_{c}.tcl")
        for c in sorted(set(want) & set(have)):
            w, f = want[c], d / f"sta_{c}.tcl"
            s = read_sta(f)
            src = f"{p}/sta_{c}.tcl"
            lc = w["liberty_corner"]
            if s["ours"] != [lc]:
                fails.append(f"block_sta {p} {c} liberty: spec wicktap__{lc}, {src} reads {', '.join('wicktap__' + x for x in s['ours']) or 'none'}")
            if s["kit"] != [lc]:
                fails.append(f"block_sta {p} {c} kit liberty: spec sky130_fd_sc_hd__{lc}, {src} reads {', '.join('sky130_fd_sc_hd__' + x for x in s['kit']) or 'none'}")
            if s["other_libs"]:
                fails.append(f"block_sta {p} {c} liberty: spec ours and the kit's, {src} also reads {', '.join(s['other_libs'])}")
            if len(s["spef"]) != 1:
                fails.append(f"block_sta {p} {c} rc_corner: spec {w['rc_corner']} ({w['parasitics']}), {src} reads {len(s['spef'])} SPEF files")
            else:
                rc = rc_of_spef(s["spef"][0])
                # as the spec names it: the SPEF's folder (the run's pnr/) and its name
                rel = f"{Path(s['spef'][0]).parent.name}/{Path(s['spef'][0]).name}"
                if rc != w["rc_corner"] or rel != w["parasitics"]:
                    fails.append(f"block_sta {p} {c} rc_corner: spec {w['rc_corner']} ({w['parasitics']}), {src} {rc} ({rel})")
                if s["rc_line"] and s["rc_line"] != [rc]:
                    fails.append(f"block_sta {p} {c} rc_corner: spec {w['rc_corner']}, {src} says '# rc_corner {' '.join(s['rc_line'])}' "
                                 f"but reads {Path(s['spef'][0]).name}")
            if [Path(x).resolve() for x in s["sdc"]] != [flow_sdc]:
                fails.append(f"block_sta {p} {c} sdc: spec {flow_sdc.relative_to(REPO)}, {src} reads {', '.join(s['sdc']) or 'none'}")
            if not s["propagated"]:
                fails.append(f"block_sta {p} {c} clock: spec propagated (set_propagated_clock [all_clocks]), {src} has none")
            if derate_none and s["derates"]:
                fails.append(f"derates: spec none, {src} " + "; ".join(s["derates"]))
            if s["constraints"]:
                fails.append(f"block_sta {p} {c} constraints: spec all in the SDC, {src} sets " + "; ".join(s["constraints"]))
            if s["after_verdict"]:
                notes.append(f"{src}: after its verdict lines (not judged): " + "; ".join(s["after_verdict"]))
    return fails


# ---------------------------------------------------------------- char.py settings
def load_char(path: Path):
    if not path.is_file():
        raise SpecError(f"char settings: {path} not found")
    spec = importlib.util.spec_from_file_location("char_under_check", path)
    mod = importlib.util.module_from_spec(spec)
    try:
        spec.loader.exec_module(mod)
    except Exception as e:  # noqa: BLE001 - a copy that does not import cannot be judged
        raise SpecError(f"char settings: {path} does not import: {type(e).__name__}: {e}") from None
    return mod


def judge_char(settings: list[dict], corners: list[dict], mod, src: str):
    fails = []
    for r in settings:
        k, v = r["char_setting"], r["value"]
        if not hasattr(mod, k):
            fails.append(f"char {k}: spec {v}, {src} has no {k}")
            continue
        got = getattr(mod, k)
        got_l = list(got) if isinstance(got, (list, tuple)) else [got]
        want_l = nums(v, k)
        if len(got_l) != len(want_l) or any(float(a) != b for a, b in zip(got_l, want_l)):
            fails.append(f"char {k}: spec {v}, {src} {', '.join(f'{x:g}' for x in got_l)}")
    have = getattr(mod, "CORNERS", None)
    if not isinstance(have, dict):
        raise SpecError(f"char settings: {src} has no CORNERS table")
    want = {r["char_corner"]: r for r in corners}
    for c in sorted(set(have) ^ set(want)):
        fails.append(f"char CORNERS {c}: spec {'yes' if c in want else 'none'}, {src} {'yes' if c in have else 'none'}")
    for c in sorted(set(have) & set(want)):
        proc, t, vdd = have[c][:3]
        w = want[c]
        if proc != w["process"] or float(t) != num(w["temperature"], c) or float(vdd) != num(w["vdd"], c):
            fails.append(f"char CORNERS {c}: spec {w['process']} {w['temperature']} C {w['vdd']} V, {src} {proc} {t:g} C {vdd:g} V")
    return fails


def magic_style() -> str:
    """The extract style of the characterization's Magic recipe: the one it selects, else the kit
    tech file's default (its extract section's first style, first variant)."""
    import flowlib
    recipe = "\n".join(str(getattr(flowlib, n)) for n in dir(flowlib) if n.isupper() and isinstance(getattr(flowlib, n), str))
    chosen = re.findall(r"extract\s+style\s+(\S+)", recipe)
    if chosen:
        return " ".join(sorted(set(chosen)))
    if not MAGIC_TECH.is_file():
        raise SpecError(f"Magic tech file {MAGIC_TECH} not found")
    ext = re.search(r"^extract\s*$(.*?)^end\s*$", MAGIC_TECH.read_text(), re.M | re.S)
    m = re.search(r"^\s*style\s+(\S+)(?:\s+variants\s+(\S+))?", ext.group(1), re.M) if ext else None
    if not m:
        raise SpecError(f"Magic tech file {MAGIC_TECH}: no extract style")
    first = (m.group(2) or "()").split(",")[0]
    return m.group(1) + first


def judge_char_rc(rows: list[dict], mod, src: str):
    fails = []
    chars = {r["liberty_corner"]: r for r in rows if r["rc_flow"] == "characterization"}
    corners = set(getattr(mod, "CORNERS", {}))
    for c in sorted(corners ^ set(chars)):
        fails.append(f"characterization rc {c}: spec {'a row' if c in chars else 'none'}, {src} {'characterizes it' if c in corners else 'does not'}")
    style = magic_style()
    for c, r in sorted(chars.items()):
        if r["rc_corner"] != style:
            fails.append(f"characterization rc {c}: spec {r['rc_corner']}, the Magic recipe {style}")
    return fails


# ---------------------------------------------------------------- Liberty
LOGIC = ("inv", "nand2", "nor2", "aoi21", "oai21")
CONSTANT = ("tiehi", "tielo", "spare")


def judge_liberty(t: dict, lib_root: Path, profiles: list[str], charmod, checked):
    """Headers, limits and grids of every profile x char corner Liberty."""
    import char as real_char   # the project's Liberty reader (not the copy under check)
    fails = []
    limits = table(t, "limit", ["corner", "value"])
    caps = table(t, "max_capacitance_corner", ["outputs", "min", "max", "per"])
    derates = {r["derate_in"]: r["value"] for r in table(t, "derate_in", ["value"])}
    settings = {r["char_setting"]: r["value"] for r in table(t, "char_setting", ["value"])}
    slews, loads = nums(settings["SLEWS"], "SLEWS"), nums(settings["LOADS_X1"], "LOADS_X1")
    for r in table(t, "char_corner", ["process", "temperature", "vdd"]):
        corner = r["char_corner"]
        for p in profiles:
            f = lib_root / p / f"wicktap__{corner}.lib"
            if not f.is_file():
                raise SpecError(f"Liberty {f} not found")
            text = f.read_text()
            lib = real_char.parse_liberty(text)
            src = f"{p}/{f.name}"
            checked.append(src)
            hd = lib[":library"]
            name = re.search(r'^library \("([^"]+)"\)', text, re.M)
            if not name or name.group(1) != f"wicktap__{corner}":
                fails.append(f"liberty {p} {corner} library: spec wicktap__{corner}, {src} {name.group(1) if name else 'none'}")
            oc = re.search(r'operating_conditions \("([^"]+)"\) \{\s*voltage : ([-0-9.eE+]+);\s*process : [-0-9.eE+]+;\s*temperature : ([-0-9.eE+]+);', text)
            vdd, temp = num(r["vdd"], corner), num(r["temperature"], corner)
            if not oc or oc.group(1) != corner or float(oc.group(2)) != vdd or float(oc.group(3)) != temp:
                fails.append(f"liberty {p} {corner} operating_conditions: spec {corner} {vdd:g} V {temp:g} C, {src} "
                             + (f"{oc.group(1)} {float(oc.group(2)):g} V {float(oc.group(3)):g} C" if oc else "none"))
            if hd.get("nom_voltage") != vdd or hd.get("nom_temperature") != temp:
                fails.append(f"liberty {p} {corner} nom_voltage/nom_temperature: spec {vdd:g} V {temp:g} C, {src} {hd.get('nom_voltage')} V {hd.get('nom_temperature')} C")
            sd = re.search(r"^\s*slew_derate_from_library : ([-0-9.eE+]+);", text, re.M)
            want_sd = num(derates["liberty_slew_derate_from_library"], "slew_derate_from_library")
            if not sd or not lib_equal(want_sd, float(sd.group(1))):
                fails.append(f"derates: spec slew_derate_from_library {want_sd:g}, {src} {sd.group(1) if sd else 'none'}")
            for lr in limits:
                if lr["corner"] not in (corner, "all"):
                    continue
                item, v = lr["limit"], lr["value"]
                if item == "default_max_transition":
                    got = hd.get("default_max_transition")
                    if got is None or not lib_equal(num(v, item), got):
                        fails.append(f"liberty {p} {corner} default_max_transition: spec {v} ns, {src} {got if got is not None else 'none'}")
                elif item == "pin_max_transition":
                    for cell in (k for k in lib if not k.startswith(":") and ":" not in k):
                        for pin, a in lib[cell + ":pins"].items():
                            got = a.get("max_transition")
                            if got is None or not lib_equal(num(v, item), got):
                                fails.append(f"liberty {p} {corner} {cell} {pin} max_transition: spec {v} ns, {src} "
                                             f"{'none' if got is None else f'{got:g}'}")
                elif item == "max_fanout":
                    got = re.findall(r"^\s*((?:default_)?max_fanout) : ([^;]*);", text, re.M)
                    if v == "none" and got:
                        fails.append(f"liberty {p} {corner} max_fanout: spec none, {src} {got[0][0]} {got[0][1]}")
                    elif v != "none":
                        raise SpecError("spec: the check knows only `none` for the Liberty's max_fanout")
                else:
                    raise SpecError(f"spec: limit {item} not known to the check")
            rng = {r2["outputs"]: r2 for r2 in caps if r2["max_capacitance_corner"] == corner}
            for cell in (k for k in lib if not k.startswith(":") and ":" not in k):
                fam, drive = real_char.parse_name(cell)
                kind = "logic" if fam in LOGIC else "constant" if fam in CONSTANT else None
                for pin, a in lib[cell + ":pins"].items():
                    mc = a.get("max_capacitance")
                    if a.get("direction") != "output" or kind is None:
                        if mc is not None:
                            fails.append(f"liberty {p} {corner} {cell} {pin} max_capacitance: spec none, {src} {mc:g}")
                        continue
                    if kind not in rng:
                        raise SpecError(f"spec: no max_capacitance range for {kind} outputs at {corner}")
                    w = rng[kind]
                    k = drive if w["per"] == "drive" else 1
                    lo, hi = num(w["min"], "min") * k, num(w["max"], "max") * k
                    if mc is None or not (sig4(lo) <= mc <= sig4(hi)):
                        fails.append(f"liberty {p} {corner} {cell} {pin} max_capacitance: spec {sig4(lo):g}..{sig4(hi):g} pF, "
                                     f"{src} {mc if mc is not None else 'none'}")
                # the tables' grids are char.py's: index_1 = SLEWS, index_2 = LOADS_X1 x drive
                if kind == "logic":
                    for key, (i1, i2, _) in lib[cell].items():
                        if key[2].endswith("_power"):
                            continue
                        if len(i1) != len(slews) or not all(lib_equal(a, b) for a, b in zip(slews, i1)):
                            fails.append(f"liberty {p} {corner} {cell} {key[1]}->{key[0]} {key[2]} index_1: spec SLEWS "
                                         f"{settings['SLEWS']}, {src} {', '.join(f'{x:g}' for x in i1)}")
                            break
                        if len(i2) != len(loads) or not all(lib_equal(a * drive, b) for a, b in zip(loads, i2)):
                            fails.append(f"liberty {p} {corner} {cell} {key[1]}->{key[0]} {key[2]} index_2: spec LOADS_X1 x {drive}, "
                                         f"{src} {', '.join(f'{x:g}' for x in i2)}")
                            break
    return fails


# ---------------------------------------------------------------- main
def check(a) -> int:
    t = spec_tables(a.spec)
    sdc_rows = table(t, "sdc_item", ["value"])
    derate = {r["derate_in"]: r["value"] for r in table(t, "derate_in", ["value"])}
    for k in ("sdc", "sta_scripts", "liberty_slew_derate_from_library"):
        if k not in derate:
            raise SpecError(f"spec: derate_in {k} missing")
    rc_rows = table(t, "rc_flow", ["liberty_corner", "sta_corner", "rc_corner", "parasitics"])
    settings = table(t, "char_setting", ["value"])
    corners = table(t, "char_corner", ["process", "temperature", "vdd"])
    sta_rows = [r for r in rc_rows if r["rc_flow"] == "block_sta"]
    if not sta_rows:
        raise SpecError("spec: no block_sta row")
    first = sta_rows[0]["liberty_corner"]
    netlist = a.netlist or a.block / a.profiles[0] / "pnr" / f"{TOP}.v"
    libs = [a.lib_root / a.profiles[0] / f"wicktap__{first}.lib", KIT_LIB / f"sky130_fd_sc_hd__{first}.lib"]
    # read every source first: an unreadable one is an ERROR before any verdict line
    sdc_text, ins, outs = read_sdc(a.sdc, netlist, libs, a.work.resolve())
    charmod = load_char(a.char)
    fails = judge_sdc(sdc_rows, derate["sdc"] == "none", sdc_text, ins, outs, a.sdc.name)
    if derate["sta_scripts"] != "none":
        raise SpecError("spec: the check knows only `none` for derate_in sta_scripts")
    notes: list[str] = []
    fails += judge_sta(rc_rows, a.block, a.profiles, True, notes)
    fails += judge_char(settings, corners, charmod, a.char.name)
    fails += judge_char_rc(rc_rows, charmod, a.char.name)
    checked: list[str] = []
    fails += judge_liberty(t, a.lib_root, a.profiles, charmod, checked)
    print(f"SPEC read: {a.spec}; {a.sdc} through OpenSTA on {netlist} ({len(ins)} inputs, {len(outs)} outputs); "
          f"STA scripts of {', '.join(a.profiles)} in {a.block}; {a.char}; {len(checked)} Liberty files in {a.lib_root}")
    for n in notes:
        print(f"SPEC note {n}")
    for f in fails:
        print(f"SPEC FAIL {f}")
    print(f"SPEC {len(fails)} differences")
    print(f"SPEC-CHECK-COMPLETE {'PASS' if not fails else 'FAIL'}")
    return 0 if not fails else 1


def set_maxcap(lib: Path, cell: str, pin: str, value: str, out: Path) -> int:
    """A copy of LIB with CELL's PIN max_capacitance written as VALUE (the boundary cases)."""
    lines = lib.read_text().splitlines(keepends=True)
    cur_cell = cur_pin = None
    done = 0
    for i, l in enumerate(lines):
        m = re.match(r'\s*cell \("([^"]+)"\)', l)
        if m:
            cur_cell, cur_pin = m.group(1), None
        m = re.match(r'\s*pin \("([^"]+)"\)', l)
        if m:
            cur_pin = m.group(1)
        if cur_cell == cell and cur_pin == pin and re.match(r"\s*max_capacitance : ", l):
            lines[i] = re.sub(r"max_capacitance : [^;]*;", f"max_capacitance : {value};", l)
            done += 1
    if done != 1:
        print(f"SPEC ERROR set-maxcap: {cell} {pin} has {done} max_capacitance lines in {lib}")
        return 2
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("".join(lines))
    print(f"SPEC set-maxcap {cell} {pin} = {value} -> {out}")
    return 0


def main() -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    sub = ap.add_subparsers(dest="cmd", required=True)
    c = sub.add_parser("check")
    c.add_argument("--spec", type=Path, default=REPO / "docs/spec.md")
    c.add_argument("--sdc", type=Path, default=REPO / "flows/block/block.sdc")
    c.add_argument("--char", type=Path, default=REPO / "flows/char/char.py")
    c.add_argument("--lib-root", type=Path, default=REPO / "lib")
    c.add_argument("--block", type=Path, default=REPO / "build/block")
    c.add_argument("--profiles", nargs="+", default=["relaxed", "minimum"])
    c.add_argument("--netlist", type=Path, default=None)
    c.add_argument("--work", type=Path, required=True)
    d = sub.add_parser("set-maxcap")
    for n in ("lib", "cell", "pin", "value", "out"):
        d.add_argument(n)
    a = ap.parse_args()
    if a.cmd == "set-maxcap":
        return set_maxcap(Path(a.lib), a.cell, a.pin, a.value, Path(a.out))
    try:
        return check(a)
    except SpecError as e:
        print(f"SPEC ERROR {e}")
        return 2


if __name__ == "__main__":
    sys.exit(main())
