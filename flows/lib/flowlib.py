"""Shared helpers for the wicktap sign-off flows (run with $PYTHON_EXE).

Pattern of every check: typed parameters -> rendered tool script -> run tool -> parse
report -> one result line + JSON record + completion marker.  A check whose tool did not
print its end marker, or whose report is missing, is a failure (never a pass).
"""
from __future__ import annotations

import itertools
import json
import math
import os
import re
import subprocess
import sys
import time
from dataclasses import dataclass, field, asdict
from pathlib import Path
from typing import ClassVar

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
PDK = PDK_ROOT / "sky130A"
MAGICRC = PDK / "libs.tech/magic/sky130A.magicrc"
NETGEN_SETUP = PDK / "libs.tech/netgen/sky130A_setup.tcl"
KLAYOUT_DECK = PDK / "libs.tech/klayout/drc/sky130A_mr.drc"
KIT_GDS = PDK / "libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds"
TECH_LEF = PDK / "libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef"
# OpenROAD's own reader of our LEF and routed databases (odb, run in `openroad -python`): the
# script and the line it prints last (its exit status says nothing)
ODB_READ = Path(__file__).resolve().parent / "odb_read.py"
ODB_END = "ODB-READ-END"
MODELS = PDK / "libs.tech/combined/sky130.lib.spice"
SPINIT = PDK / "libs.tech/combined/spinit"
REPO = Path(__file__).resolve().parents[2]

# Tool scripts we render end with this line; its absence means the tool died early.
END_MARK = "WICKTAP-TOOL-END"


def tcl_str(s) -> str:
    """Quote a value for Tcl (brace-quoting; our paths have no braces)."""
    s = str(s)
    assert "{" not in s and "}" not in s, s
    return "{" + s + "}"


@dataclass
class RunResult:
    rc: int
    seconds: float
    log: str
    log_path: Path


# Script-like arguments that name a step in the running-steps register (the first one wins:
# Magic's -rcfile, KLayout's -rd values and iverilog's inputs come after or are not these).
_STEP_SCRIPT_SUFFIXES = (".tcl", ".sp", ".spice", ".py", ".drc", ".lydrc", ".ys", ".vvp")
_step_seq = itertools.count(1)   # next() on a count is atomic under the GIL: threads may share it
# A relative WICKTAP_RUNNING is made absolute once, here: the scripts we start run in other
# folders (block.py's DRC runs in its run folder) and must register into the same one.
if os.environ.get("WICKTAP_RUNNING"):
    os.environ["WICKTAP_RUNNING"] = os.path.abspath(os.environ["WICKTAP_RUNNING"])


def _step_name(cmd: list[str]) -> str:
    """`<program> <script/deck file name>` of a command line, for the running-steps register."""
    prog = Path(cmd[0]).name
    script = next((Path(a).name for a in cmd[1:] if Path(a).suffix in _STEP_SCRIPT_SUFFIXES), "")
    return f"{prog} {script}".strip()


def finish_all(checks, reports: Path) -> int:
    """Finish every check of a batch (each its own record); the batch's exit code."""
    rc = 0
    for c in checks:
        rc |= c.finish(Path(reports))
    return rc


# ------------------------------------------------------------------ the core budget of `make test`
# `make test` runs its checks as jobs of one make with -j CORES; a job holds one core. A flow that
# runs tools side by side (one ngspice run per Liberty, OpenROAD's threads) takes every further core
# from make's jobserver, so that the whole run never has more tools running than CORES (measured on
# 2 cores, taskset -c 0,1: char-characterize's 6 runs used 2583 CPU s where 2 make jobs each ran 2
# ngspice runs beside OpenROAD, 1797 CPU s within this budget). Outside a make with -j (a
# developer's `make char`), the flow's own JOBS setting decides.
_JOBSERVER = re.compile(r"--jobserver-auth=fifo:(\S+)")


class CoreBudget:
    """make's jobserver (GNU make 4.4 fifo); without one every request is granted."""

    def __init__(self):
        m = _JOBSERVER.search(os.environ.get("MAKEFLAGS", ""))
        self.fifo = m.group(1) if m else None

    def acquire(self) -> bytes | None:
        """One more core if one is free now: its token, or None (no jobserver, or none free)."""
        if self.fifo is None:
            return None
        fd = os.open(self.fifo, os.O_RDONLY | os.O_NONBLOCK)
        try:
            return os.read(fd, 1) or None
        except BlockingIOError:
            return None
        finally:
            os.close(fd)

    def release(self, token: bytes | None) -> None:
        if token is not None:
            fd = os.open(self.fifo, os.O_WRONLY)
            try:
                os.write(fd, token)
            finally:
                os.close(fd)


def pool_map(fn, items: list, jobs: int) -> list:
    """fn over items, up to `jobs` at a time, in order: the first at a time on this job's own core,
    every other one on a core taken from make's jobserver for its duration."""
    import threading
    from concurrent.futures import ThreadPoolExecutor
    budget = CoreBudget()
    own = threading.Lock()   # this job's own core: one task at a time runs on it without a token

    def task(item):
        # whichever comes first: this job's own core or a free one from the jobserver (a task
        # waiting for a token while the own core is idle would stall the run)
        while True:
            if own.acquire(blocking=False):
                try:
                    return fn(item)
                finally:
                    own.release()
            token = budget.acquire() if budget.fifo else b""
            if token is not None:
                try:
                    return fn(item)
                finally:
                    budget.release(token or None)
            time.sleep(0.2)
    with ThreadPoolExecutor(max(1, jobs)) as ex:
        return list(ex.map(task, items))


def run(cmd: list[str], log_path: Path, cwd: Path | None = None, env: dict | None = None) -> RunResult:
    """Run a tool, stdout+stderr to log_path; never raises on a non-zero exit.

    No time limit: how long a tool takes never decides pass or fail (a loaded machine is slow,
    not wrong). A hang is instead made visible: while the tool runs and env WICKTAP_RUNNING
    names a folder, <folder>/<pid>-<seq>.step holds one line `<unix start time>\t<program and
    script>\t<log path>` (removed when the step ends, also on an exception), for a watcher that
    reports steps running for long. `env` replaces the environment (None: inherit ours)."""
    log_path.parent.mkdir(parents=True, exist_ok=True)
    running = os.environ.get("WICKTAP_RUNNING")
    step = None
    if running:
        step = Path(running) / f"{os.getpid()}-{next(_step_seq)}.step"
        step.parent.mkdir(parents=True, exist_ok=True)
        tmp = step.with_name(step.name + ".tmp")   # written whole, then renamed: never read half
        tmp.write_text(f"{int(time.time())}\t{_step_name(cmd)}\t{Path(log_path).resolve()}\n")
        os.replace(tmp, step)
    t0 = time.monotonic()
    try:
        with open(log_path, "w") as f:
            rc = subprocess.run(cmd, stdout=f, stderr=subprocess.STDOUT, cwd=cwd, env=env,
                                stdin=subprocess.DEVNULL).returncode
    finally:
        if step is not None:
            step.unlink(missing_ok=True)
    dt = time.monotonic() - t0
    return RunResult(rc, dt, log_path.read_text(errors="replace"), log_path)


class ModelSectionError(Exception):
    """The kit's model library has no such section, or one this reader does not know."""


def model_section(corner: str, lib: Path = MODELS) -> list[str]:
    """The lines of the kit's `.lib <lib> <corner>` section as a deck's own lines: its .param
    lines as written and its .include lines with the file's absolute path. Every bench loads its
    models through here, never with `.lib`: ngspice reads the files of every section of a .lib
    file (all 19 corners) before it takes the one named, 6.6 s of CPU per launch here against
    0.26 s for the section's own includes, with the same models and the same results (measured:
    an op, and a characterization run whose tables came out byte-identical). `make test` runs
    the `.lib` deck and this one side by side at every corner the flows use (flows/lib/models_same.py)."""
    base = Path(lib).parent
    lines, inside = [], False
    for raw in Path(lib).read_text().splitlines():
        words = raw.split()
        if words[:1] == [".lib"] and len(words) == 2:
            inside = words[1] == corner
            continue
        if not inside:
            continue
        if words[:1] == [".endl"]:
            return lines
        if not words or raw.startswith("*"):
            continue
        if words[0] == ".param":
            lines.append(raw.strip())
        elif words[0] == ".include" and len(words) == 2:
            path = base / words[1].strip("\"'")
            if not path.is_file():
                raise ModelSectionError(f"{lib} section {corner}: {path} not found")
            lines.append(f".include {path}")
        else:
            raise ModelSectionError(f"{lib} section {corner}: unexpected line '{raw.strip()}'")
    raise ModelSectionError(f"{lib}: no section '{corner}'" + (" (not ended by .endl)" if inside else ""))


def read_cell_table(path: Path, corners, cols: dict[str, str]) -> dict[str, dict[str, dict[str, float]]]:
    """A measured table (tab-separated, a header line, columns `corner`, `cell` and `cols`' values)
    back into {corner: {cell: {quantity: value}}}: the decap and diode checks' --table files."""
    lines = Path(path).read_text().splitlines()
    head = lines[0].split("\t")
    sim = {k: {} for k in corners}
    for line in lines[1:]:
        f = dict(zip(head, line.split("\t")))
        sim[f["corner"]][f["cell"]] = {q: float(f[col]) for q, col in cols.items()}
    return sim


def move_cell_row(table: Path, out: Path, cell: str, corner: str, new, tag: str) -> int:
    """OUT = TABLE with the row of (cell, corner) given new column values: new(row) -> {column:
    value} (the just-past / just-inside copies of a measured table). Exit status 2 unless exactly
    one row matched."""
    lines = Path(table).read_text().splitlines()
    head = lines[0].split("\t")
    hit = 0
    for i, line in enumerate(lines[1:], 1):
        f = dict(zip(head, line.split("\t")))
        if f["cell"] == cell and f["corner"] == corner:
            vals = new(f)
            print(f"{tag} {cell} {corner}: " + ", ".join(f"{c} {f[c]} -> {v!r}" for c, v in vals.items()))
            f.update({c: repr(v) for c, v in vals.items()})
            lines[i] = "\t".join(f[h] for h in head)
            hit += 1
    if hit != 1:
        print(f"{tag}: {hit} rows for {cell} {corner} in {table} (want 1)")
        return 2
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text("\n".join(lines) + "\n")
    return 0


def write_spiceinit(workdir: Path) -> Path:
    """<workdir>/.spiceinit for an ngspice run with cwd=workdir: the PDK's settings (SPINIT:
    ngbehavior=hsa, which the sky130 models are written for) and one thread per run.

    ngspice reads ./.spiceinit and only without one ~/.spiceinit ($HOME): a bench without its
    own would take the user's settings (a `set ngbehavior=hsa` there halved decap_12's leakage).
    Threads: measured, ngspice-45 runs its device loop on 2 OpenMP threads unless num_threads
    says otherwise, and ignores OMP_NUM_THREADS; the flows run benches side by side within a
    core budget, so each run gets one."""
    workdir.mkdir(parents=True, exist_ok=True)
    p = workdir / ".spiceinit"
    p.write_text(SPINIT.read_text() + "set num_threads=1\n")
    return p


def run_ngspice(deck: Path, log_path: Path) -> RunResult:
    """`ngspice -b` of a deck in its own folder (cwd), with that folder's .spiceinit written
    first (write_spiceinit): every bench runs through here."""
    wd = deck.resolve().parent
    write_spiceinit(wd)
    return run(["ngspice", "-b", deck.name], log_path, cwd=wd)


def run_magic(script: str, workdir: Path, name: str) -> RunResult:
    """Write <workdir>/<name>.tcl and run Magic in batch mode with cwd=workdir.

    cwd is our own empty-ish work dir, so no stray .mag shadows a cell (Magic searches cwd first).
    """
    workdir.mkdir(parents=True, exist_ok=True)
    workdir = workdir.resolve()
    tcl = workdir / f"{name}.tcl"
    tcl.write_text(script + f'\nputs "{END_MARK}"\nquit -noprompt\n')
    return run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), str(tcl)],
               workdir / f"{name}.log", cwd=workdir)


def has_marker(log: str, mark: str = END_MARK) -> bool:
    return any(line.strip() == mark for line in log.splitlines())


@dataclass
class Check:
    """One check result; written to <reports>/<stage>__<tool>__<target>.json."""
    stage: str            # drc | lvs | mag | spice | faults
    tool: str             # magic | klayout | netgen | ports | ngspice | harness
    target: str           # layout / cell / corner name
    profile: str
    errors: int = 0
    ok: bool = False
    seconds: float = 0.0
    detail: list[str] = field(default_factory=list)
    finished: float = 0.0  # wall clock (time.time()) at finish(); start ~ finished - seconds
    # True when the check reached no verdict (tool crashed, end marker or report missing, a
    # marker that belongs to no layout): an ERROR, which the fault harness must never take
    # for a catch. The record shows it as a failure (ok false) with the reason in `detail`;
    # a class variable, so it is not written into the JSON record.
    no_verdict: ClassVar[bool] = False

    def finish(self, reports: Path, echo_detail: bool = True) -> int:
        """Print result + details + marker, write JSON, return the process exit code."""
        self.ok = bool(self.ok and self.errors == 0)
        self.finished = time.time()
        reports.mkdir(parents=True, exist_ok=True)
        out = reports / f"{self.stage}__{self.tool}__{self.target}.json"
        out.write_text(json.dumps(asdict(self), indent=1))
        for d in self.detail if echo_detail else []:
            print(f"  {d}")
        print(f"{self.stage.upper()} {self.tool} {self.target} errors={self.errors} "
              f"{'PASS' if self.ok else 'FAIL'} ({self.seconds:.1f}s) [{self.profile}]")
        print(f"CHECK-COMPLETE {self.stage}/{self.tool}/{self.target}")
        sys.stdout.flush()
        return 0 if self.ok else 1

    def error_exit(self, reports: Path, why: list[str]) -> int:
        """An ERROR: the record says so (ok false, the reasons in its detail), no CHECK-COMPLETE line
        (the check did not complete), exit status 2 (a FAIL verdict is 1)."""
        self.no_verdict = True
        self.ok, self.errors = False, max(1, self.errors)
        self.detail += [f"ERROR: {w}" for w in why]
        self.finished = time.time()
        reports.mkdir(parents=True, exist_ok=True)
        (reports / f"{self.stage}__{self.tool}__{self.target}.json").write_text(json.dumps(asdict(self), indent=1))
        for d in self.detail:
            print(f"  {d}")
        print(f"{self.stage.upper()} {self.tool} {self.target} ERROR: no verdict ({len(why)} error(s)) [{self.profile}]")
        sys.stdout.flush()
        return 2


def unmeasured(cell: str, have_net: set[str], sim: dict, wanted: dict) -> list[str]:
    """Why `cell` has no complete measurement (empty if it has one): no extracted netlist, no
    simulation result at a corner, or a figure of `wanted` ({corner: figures}) missing or nan in
    `sim` ({corner: {cell: {figure: value}}}). A bench turns any of these into an ERROR, not a FAIL."""
    if cell not in have_net:
        return [f"{cell}: no extracted netlist"]
    why = []
    for corner, figures in wanted.items():
        d = sim[corner].get(cell)
        if d is None:
            why.append(f"{cell}: no simulation result at {corner}")
            continue
        why += [f"{cell}: {q} at {corner} not measured" for q in figures
                if not (q in d and math.isfinite(d[q]))]
    return why


class Broken(Exception):
    """A check could not reach a verdict (a tool died, an input is missing): an ERROR, exit 2
    (Check.error_exit), never a FAIL."""


def sensitize(inputs: list[str], pin: str, y) -> dict[str, bool] | None:
    """Side-input values that make Y switch with `pin` (None if none do), for characterization
    (flows/char) and the logic bench (flows/logic) alike. Where several do, the one with the
    fewest conducting parallel devices, the slowest: exactly one side input high (aoi21/oai21
    B1: A1=1, A2=0), ties to the earlier pins high. `y` maps {input: bool} to Y."""
    others = [p for p in inputs if p != pin]
    best = None
    for side in itertools.product([False, True], repeat=len(others)):
        v = dict(zip(others, side))
        if bool(y({**v, pin: False})) != bool(y({**v, pin: True})):
            score = (abs(sum(side) - 1), [not s for s in side])
            if best is None or score < best[0]:
                best = (score, v)
    return best[1] if best else None


def read_cells(build_profile: Path) -> list[str]:
    p = build_profile / "cells.txt"
    cells = [c.strip() for c in p.read_text().splitlines() if c.strip()]
    if not cells:
        raise SystemExit(f"no cells in {p}")
    return cells


def hand_cdl(cdl: Path, cell: str, profile: str) -> Path:
    """The hand-written LVS reference: tests/cases/<cell>.<profile>.cdl when the profile has its
    own (e.g. decaps whose device sizes differ per profile), else tests/cases/<cell>.cdl.
    `cdl` may be that directory or the default <cell>.cdl path."""
    d = cdl if cdl.is_dir() else cdl.parent
    own = d / f"{cell}.{profile}.cdl"
    return own if own.exists() else d / f"{cell}.cdl"


# ------------------------------------------------------------------ Magic LVS extraction of one cell
# (devices with ad/as/pd/ps, no parasitics) of a loaded GDS: lvs.py (single cell and batch) and the
# antenna pins' diffusion (flows/antenna/pins.py). @CELL@, @EXT@ (extract path), @OUT@ (netlist).
MAGIC_LVS_EXTRACT = """\
  load @CELL@
  select top cell
  extract path @EXT@
  extract all
  ext2spice lvs
  ext2spice -p @EXT@ -o @OUT@
"""


# ------------------------------------------------------------------ Magic PEX: one recipe for every flow
PEX_CELL_TCL = """\
if {[lsearch -exact [cellname list allcells] @CELL@] < 0} {
  puts "NOCELL @CELL@ not in the GDS"
} else {
  load @CELL@
  select top cell
  file mkdir @EXT@
  extract path @EXT@
  extract do capacitance
  extract do coupling
  extract @RESIST@ resistance
  extract do adjust
  extract all
  ext2spice lvs
  ext2spice format ngspice
  ext2spice cthresh 0
  ext2spice rthresh 0
  ext2spice -p @EXT@ -o @OUTC@
@RC@  puts "PEX-DONE @CELL@"
}
"""
# extresist R on top of the C netlist (skipped, with `extract no resistance`, for C-only benches:
# Magic dies in resistance extraction of a layout whose ports are shorted, as a damaged decap's)
PEX_RC_TCL = """\
  ext2sim labels on
  ext2sim -p @EXT@ -o @SIM@
  extresist tolerance 10
  extresist all
  ext2spice extresist on
  ext2spice -p @EXT@ -o @OUTRC@
  ext2spice extresist off
"""


def pex_cells(gds: Path, cells: list[str], wd: Path, name: str = "pex", rc: bool = True):
    """Magic extraction with coupling C (`adjust`) and extresist R of many cells in ONE Magic
    process (cwd = wd: extresist drops <cell>.nodes there). Per cell: wd/<cell>/<cell>_c.spice
    (C only) and, with `rc`, <cell>_rc.spice (R + C), each with its own absolute `extract path`
    wd/<cell>/ext.
    Returns ({cell: (c, rc)}, errors, run result); an error per missing end marker and per
    netlist that is missing or has no devices (ext2spice writes nothing, silently, without .ext)."""
    import shutil
    wd = wd.resolve()
    wd.mkdir(parents=True, exist_ok=True)
    script = ["drc off", "gds readonly true", f"gds read {tcl_str(Path(gds).resolve())}"]
    outs = {}
    for c in cells:
        d = wd / c
        shutil.rmtree(d, ignore_errors=True)
        d.mkdir()
        outs[c] = (d / f"{c}_c.spice", d / f"{c}_rc.spice")
        script.append(PEX_CELL_TCL.replace("@RC@", PEX_RC_TCL if rc else "").replace("@RESIST@", "do" if rc else "no").replace("@CELL@", c).replace("@EXT@", tcl_str(d / "ext"))
                      .replace("@SIM@", tcl_str(d / "ext" / f"{c}.sim"))
                      .replace("@OUTC@", tcl_str(outs[c][0])).replace("@OUTRC@", tcl_str(outs[c][1])))
    res = run_magic("\n".join(script), wd, name)
    errs = [] if has_marker(res.log) else [f"Magic end marker missing ({res.log_path})"]
    errs += [f"{l.split()[1]}: not in {gds}" for l in res.log.splitlines() if l.startswith("NOCELL ")]
    for c, pair in outs.items():
        texts = {}
        for p in pair if rc else pair[:1]:
            t = p.read_text() if p.exists() else ""
            if not any(l.startswith("X") for l in t.splitlines()):
                errs.append(f"{p.name}: missing or no devices")
            texts[p] = t
        if rc and all(any(l.startswith("X") for l in t.splitlines()) for t in texts.values()):
            try:
                sub = substrate_of(wd / c / "ext" / f"{c}.ext")
                # Magic's own RC netlist kept beside the fixed one (reports/char.md compares them)
                pair[1].with_name(f"{c}_rc_magic.spice").write_text(texts[pair[1]])
                texts[pair[1]] = count_coupling_once(texts[pair[0]], texts[pair[1]], sub)
                differ = nets_differ(texts[pair[0]], texts[pair[1]], sub)
                if differ:
                    errs.append(f"{pair[1].name}: net totals differ from the lumped netlist: {differ}")
            except ValueError as e:
                errs.append(f"{pair[1].name}: {e}")
        for p, t in texts.items():
            if any(l.startswith("X") for l in t.splitlines()):
                p.write_text(canonical_netlist(t))
    return outs, errs, res


# ------------------------------------------------------------------ coupling C counted once
_SI = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def spice_value(tok: str) -> float:
    """'0.0274f' -> 2.74e-17 (SPICE suffixes a f p n u m)."""
    import re
    m = re.fullmatch(r"([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)([a-zA-Z]?)[a-zA-Z]*", tok)
    if not m or m.group(2).lower() not in _SI:
        raise ValueError(f"not a SPICE value: {tok!r}")
    return float(m.group(1)) * _SI[m.group(2).lower()]


def substrate_of(ext: Path) -> str:
    """The substrate node's name from Magic's .ext (`substrate "VNB" ...`)."""
    import re
    m = re.search(r'^substrate "([^"]+)"', Path(ext).read_text(), re.M) if Path(ext).exists() else None
    if not m:
        raise ValueError(f"no substrate line in {ext}")
    return m.group(1)


def net_of(node: str) -> str:
    """The net a node belongs to, one name for both netlists: extresist's `Y.t0` / `A.n2` are
    nodes of `Y` / `A`, and it writes an internal net `a_48_304#` as `a_48_304.n0` (the `#`
    dropped), so a trailing `#` is dropped here too."""
    import re
    m = re.match(r"^(.*)\.[tn]\d+$", node)
    return (m.group(1) if m else node).rstrip("#")


def _cards(text: str) -> list[str]:
    """The netlist's lines with SPICE continuation lines joined."""
    return text.replace("\n+", " ").splitlines()


def capacitors(text: str) -> list[tuple[str, str, float]]:
    """(node, node, farad) of every C card."""
    out = []
    for line in _cards(text):
        f = line.split()
        if len(f) >= 4 and f[0][:1].upper() == "C":
            out.append((f[1], f[2], spice_value(f[3])))
    return out


def net_totals(text: str) -> dict[str, float]:
    """Total capacitance (F) on each net (net_of): every C touching one of its nodes, except C
    between two nodes of the net itself."""
    tot: dict[str, float] = {}
    for a, b, c in capacitors(text):
        na, nb = net_of(a), net_of(b)
        if na != nb:
            tot[na] = tot.get(na, 0.0) + c
            tot[nb] = tot.get(nb, 0.0) + c
    return tot


def nets_differ(c_text: str, rc_text: str, substrate: str, rel: float = 1e-5) -> str:
    """'' if every net but the substrate has the same total C in both netlists (to `rel`: the
    scaled capacitors are written with 6 significant digits), else the first net that does
    not, named."""
    lumped, rc = net_totals(c_text), net_totals(rc_text)
    for net in sorted(set(lumped) | set(rc)):
        if net == net_of(substrate):
            continue
        a, b = lumped.get(net, 0.0), rc.get(net, 0.0)
        if abs(a - b) > rel * max(abs(a), abs(b)) + 1e-24:
            return f"{net} {b * 1e15:.4g} fF (RC) against {a * 1e15:.4g} fF (lumped)"
    return ""


def count_coupling_once(c_text: str, rc_text: str, substrate: str) -> str:
    """The RC netlist with each net's total capacitance equal to the lumped (C-only) netlist's
    of the same .ext (issue 13).

    Measured on Magic 8.3.629 (Magic's own issue #550 describes it): extresist puts each split
    net's TOTAL capacitance, substrate plus every coupling, on the nodes of its R network as
    capacitors to the substrate, and ext2spice still writes the couplings between nets that
    keep their name (ports: A, Y, VPWR ...); the couplings to internal nets it renames
    (a_48_304# -> a_48_304.n0) it drops. A port's total came out as substrate + 2 x those
    couplings (aoi21_1 Y 1.10 fF against 0.67 fF lumped).
    Here each net's capacitors to the substrate are scaled, all by one factor, so that they plus
    the couplings the RC netlist still holds for it add up to the net's lumped total; the R
    network and the couplings stay as written. The substrate net itself is the reference (the
    benches tie it to ground) and is left as it comes out."""
    sub = net_of(substrate)
    lumped = net_totals(c_text)
    grounded: dict[str, float] = {}
    coupled: dict[str, float] = {}
    which = []
    for line in _cards(rc_text):
        f = line.split()
        net = None
        if len(f) >= 4 and f[0][:1].upper() == "C":
            na, nb, c = net_of(f[1]), net_of(f[2]), spice_value(f[3])
            if na != nb and sub in (na, nb):
                net = nb if na == sub else na
                grounded[net] = grounded.get(net, 0.0) + c
            elif na != nb:
                coupled[na] = coupled.get(na, 0.0) + c
                coupled[nb] = coupled.get(nb, 0.0) + c
        which.append(net)
    factor = {}
    for net, g in grounded.items():
        want = lumped.get(net, 0.0) - coupled.get(net, 0.0)
        if want < 0:
            raise ValueError(f"net {net}: its couplings in the RC netlist ({coupled[net] * 1e15:.4g} fF) exceed "
                             f"its lumped total ({lumped.get(net, 0.0) * 1e15:.4g} fF)")
        factor[net] = want / g if g > 0 else 0.0
    missing = sorted(n for n in lumped if n != sub and n not in grounded and lumped[n] > coupled.get(n, 0.0) * 1.001)
    if missing:
        raise ValueError(f"net {missing[0]} has {lumped[missing[0]] * 1e15:.4g} fF in the lumped netlist and no "
                         "capacitor to the substrate in the RC netlist")
    out = []
    for line, net in zip(_cards(rc_text), which):
        if net is None:
            out.append(line)
            continue
        f = line.split()
        scaled = spice_value(f[3]) * factor[net]
        if scaled > 0:
            out.append(" ".join(f[:3] + [f"{scaled * 1e15:.6g}f"] + f[4:]))
    return "\n".join(out) + "\n"


def _round3(tok: str) -> str:
    """A SPICE value to 3 significant digits, its unit suffix kept ('0.29768f' -> '0.298f')."""
    import re
    m = re.fullmatch(r"([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)([a-zA-Z]*)", tok)
    if not m:
        return tok
    return f"{float(m.group(1)):.3g}{m.group(2)}"


def canonical_netlist(text: str) -> str:
    """Magic's netlist in one canonical form. Measured: two extractions of the same GDS list
    the parasitics in another order, with a C's nodes swapped, extresist's node numbers
    (`Y.t0`, `A.n2`) permuted, and now and then one value different in its 5th digit
    (0.29768f / 0.29767f): enough for ngspice to move a delay in its 7th digit and flip a
    4-digit Liberty value. Here every R and C gets its value rounded to 3 significant
    digits (far inside the extraction's accuracy), extresist's numbered nodes are renamed by
    what they connect to (colour refinement from the named nodes outward), and the elements
    of each subcircuit are sorted and renumbered."""
    import hashlib
    import re
    lines = []
    for raw in text.splitlines():
        s = raw.strip()
        if s.startswith("+") and lines:
            lines[-1] += " " + s[1:].strip()
        elif s and not s.startswith("*"):
            lines.append(s)
    numbered = re.compile(r"^(.*)\.([tn])(\d+)$")
    out, body = [], None
    for s in lines:
        low = s.lower()
        if low.startswith(".subckt"):
            out.append(s)
            body = []
            continue
        if body is None:
            out.append(s)
            continue
        if not low.startswith(".ends"):
            body.append(s)
            continue
        # elements: (kind, nodes, rest); R/C carry 2 nodes, X carries all but its model/params
        elems = []
        for b in body:
            f = b.split()
            kind = f[0][0].upper()
            if kind in "CR" and len(f) >= 4:
                elems.append((kind, f[1:3], [_round3(f[3])] + f[4:]))
            else:
                k = next((i for i, x in enumerate(f[1:], 1) if "=" in x), len(f))
                nodes, model = f[1:k - 1], f[k - 1:k]
                elems.append((kind, nodes, model + f[k:]))
        nodes = sorted({n for _, ns, _ in elems for n in ns})
        colour = {n: (numbered.match(n).group(1) + "." + numbered.match(n).group(2)) if numbered.match(n) else n
                  for n in nodes}
        for _ in range(8):
            sig: dict[str, list] = {n: [] for n in nodes}
            for kind, ns, rest in elems:
                sym = kind in "CR"
                for i, n in enumerate(ns):
                    others = sorted(colour[m] for j, m in enumerate(ns) if j != i)
                    sig[n].append(f"{kind}|{'' if sym else i}|{' '.join(rest)}|{','.join(others)}")
            new = {n: colour[n] if not numbered.match(n) else
                   colour[n].split("#")[0] + "#" + hashlib.sha1("\n".join(sorted(sig[n])).encode()).hexdigest()[:16]
                   for n in nodes}
            if new == colour:
                break
            colour = new
        # numbered nodes: new numbers in colour order within their base name
        rename = {}
        groups: dict[str, list] = {}
        for n in nodes:
            m = numbered.match(n)
            if m:
                groups.setdefault(f"{m.group(1)}.{m.group(2)}", []).append(n)
        for base, ns in groups.items():
            for k, n in enumerate(sorted(ns, key=lambda n: (colour[n], n))):
                rename[n] = f"{base}{k}"
        recs = []
        for kind, ns, rest in elems:
            ns = [rename.get(n, n) for n in ns]
            recs.append((kind, sorted(ns) if kind in "CR" else ns, rest))
        recs.sort()
        count: dict[str, int] = {}
        for kind, ns, rest in recs:
            count[kind] = count.get(kind, 0) + 1
            out.append(f"{kind}{count[kind] - 1} " + " ".join(ns + rest))
        out.append(s)
        body = None
    return "\n".join(out) + "\n"


# ------------------------------------------------------------------ GDS damage for the fault checks
def damage_cells(argv: list[str], ops: dict) -> int:
    """`damage.py IN.gds OUT.gds KIND CELL_SUBSTRING`: apply ops[KIND](cell, layer) to every cell
    whose name holds CELL_SUBSTRING (layer(a, b) -> layer index; the op returns True when it
    changed the cell), write OUT.gds, print DAMAGE-DONE <n cells changed>; exit 1 if none was."""
    import klayout.db as db
    src, out, kind, sub = argv[1:5]
    if kind not in ops:
        print(f"unknown damage {kind} (known: {', '.join(ops)})")
        return 2
    lay = db.Layout()
    lay.read(src)
    n = sum(bool(ops[kind](cell, lambda a, b: lay.layer(a, b))) for cell in lay.each_cell() if sub in cell.name)
    lay.write(out)
    print(f"DAMAGE-DONE {n}")
    return 0 if n else 1
