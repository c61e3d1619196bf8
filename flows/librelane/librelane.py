#!/usr/bin/env python3
"""mac16 (tests/cases/mac16.v) through LibreLane's Classic flow, nothing skipped: on the kit's cells
only (`kit`) and with the wicktap fragment of each profile (`relaxed`, `minimum`:
build/<profile>/librelane.yaml, written by `make`), run by the README's own command ("Using wicktap
in LibreLane"), read from the README at every run. Then LibreLane's own verdicts (its Magic and
KLayout DRC, its LVS extracted from the LEF outlines, its antenna check, each a metric of its final
state) and the project's sign-off on LibreLane's final GDS, as flows/orfs/orfs.py does it for ORFS:
Magic drc(full) and the kit KLayout deck with each marker attributed to the cell it lies in, Magic +
netgen LVS against OpenROAD's netlist with our CDLs, check_antennas, OpenSTA at tt/ss/ff on OpenRCX
SPEFs, every role filled by our cells with every row begun and ended by our endcap, and our cells in
the GDS exactly as built.

Usage ($PYTHON_EXE, from the repo root; LIBRELANE_VENV: the venv LibreLane LIBRELANE_VERSION is in):
  librelane.py run RUN [--out DIR]         LibreLane + checks into DIR/RUN (default build/librelane),
                                   RUN kit | relaxed | minimum; exit 0 iff it ran to its end
  librelane.py verdict RUN CHECK [--out DIR]   the stored verdict: 0 pass, 1 fail, 2 no verdict
  librelane.py damaged RUN KIND [--out DIR]    KIND on a copy (KINDS): 0 it passes (missed),
                                   1 it FAILS (`LIBRELANE-DAMAGED KIND [RUN] FAIL: <reasons>`), 2 ERROR
      tap-lef-wells   the tap's LEF without its well shapes (the LEF before they were added):
                      LibreLane's own Magic.SpiceExtraction, Netgen.LVS and Checker.LVS steps
                      re-run on the stored run's state with it; its LVS must fail
      fragment-no-cell  a copy of the fragment whose WELLTAP_CELL names a cell that does not exist
                      (wicktap__tap_9): LibreLane run with it must stop with its error naming it
      endcap          the first row's first endcap made the kit's decap_3 in a copy of the DEF
      endcap-last     the same at a row's last endcap
      step-not-run    the stored run's step folders less Yosys.Synthesis's: the nothing-skipped check
      resolved-role   LibreLane's resolved WELLTAP_CELL made the kit's tap: the roles check
      ll-metrics      LibreLane's final metrics without its LVS count: no verdict (exit 2)
  librelane.py lvs-rerun RUN [--out DIR]   the same three LVS steps re-run with the LEF as built, the
                                   case beside tap-lef-wells: 0 PASS, 1 FAIL, 2 no verdict
  librelane.py readme [--readme FILE]   the README's section (FILE: a copy): its install lines are
                                   .ci/run's and pin LIBRELANE_VERSION, its run command names the
                                   fragment `make` writes; exit 0 PASS, 1 FAIL, 2 no section
  librelane.py report [--out DIR] [--to FILE]  reports/librelane.md from the three stored runs

Three outcomes for every check (block.Flow.mark): pass; fail with its reasons; error (no verdict).
Prints LIBRELANE-FLOW-COMPLETE <run> at the end of `run`.
"""
from __future__ import annotations

import json
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

REPO = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(REPO / "flows/orfs"))
import orfs  # noqa: E402  (flows/orfs/orfs.py: the sign-off on a flow's final GDS)
from orfs import KIT_ENDCAP, OrfsFlow, TOP, SDC, block, run  # noqa: E402

LIBRELANE_VERSION = "3.0.12"
RUNS = ("kit", "relaxed", "minimum")
README = REPO / "README.md"
SECTION = "## Using wicktap in LibreLane"
# The design's own LibreLane configuration (typed here, rendered into the run folder as config.yaml):
# the ORFS overlay's design and constraints (flows/orfs/mac16) at the same utilisation and density.
# DIODE_ON_PORTS: every input port gets the flow's antenna diode, so that the diode role is filled in
# every run (mac16 has no antenna violation to repair). DRT_THREADS 1: one core per run (make's job).
# PNR_SDC_FILE: constraint.sdc with the ORFS runs' tighter tt limits added (orfs.py ORFS_MARGIN, with its
# reasons): LibreLane's resizer, like ORFS's, repairs slew and load at tt, and the sign-off judges ss
# against the Liberty's own limits (on constraint.sdc alone the kit-only run left 159 ss slew violations).
# SIGNOFF_SDC_FILE and the project's STA: constraint.sdc as it is. LAYERS_RC / VIAS_R: the layer RC the
# ORFS runs estimate with ($FLOW_HOME/platforms/sky130hd/setRC.tcl, correlated with OpenRCX), read at every
# run (rc_from_orfs): LibreLane's own default is the tech LEF's, whose met1 C (8.47e-5 pF/um) is half that
# file's (1.72e-4), and with it the minimum run kept 12 ss slew and 3 ss load violations (an inverter
# estimated at 0.020 pF after global routing extracted at 0.078 pF on the max RC). RUN_POST_GRT_DESIGN_REPAIR:
# the resizer's slew and load repair again after global routing, as ORFS's global route stage does.
# DESIGN_REPAIR_MAX_CAP_PCT / GRT_DESIGN_REPAIR_MAX_CAP_PCT 50: the resizer keeps each load at half its
# limit, because the sign-off's ss corner reads the max-RC SPEF, whose total C is twice the nominal one
# the estimate follows (6.98 against 3.53 pF on the relaxed run, 3.95 against 2.00 pF on ORFS's): with the
# defaults (20 / 10 %) the relaxed run kept one ss load violation (an inverter at 0.06 pF, its limit 0.05).
# (Those figures: `librelane.py run` of the three runs with one setting added at a time, in the working tree
# between commits dac2371 and 6061e8d, whose constraint.sdc-alone runs are dac2371's; the 2.00 pF: ORFS's
# relaxed run at the same point. The settings' runs themselves: make test, reports/librelane.md.)
DESIGN = {
    "meta": {"version": 2},
    "DESIGN_NAME": TOP,
    "VERILOG_FILES": [str(REPO / "tests/cases/mac16.v")],
    "CLOCK_PORT": "clk",
    "CLOCK_PERIOD": 20,
    "PNR_SDC_FILE": "pnr.sdc",          # written into the design folder by write_design
    "SIGNOFF_SDC_FILE": str(SDC),
    "FP_CORE_UTIL": orfs.UTIL,
    "PL_TARGET_DENSITY_PCT": 60,
    "DIODE_ON_PORTS": "in",
    "RUN_POST_GRT_DESIGN_REPAIR": True,
    "DESIGN_REPAIR_MAX_CAP_PCT": 50,
    "GRT_DESIGN_REPAIR_MAX_CAP_PCT": 50,
    "DRT_THREADS": 1,
}
# LibreLane's final metrics that are its own sign-off verdicts: each must be there and 0
LL_VERDICTS = {"ll-drc-magic": "magic__drc_error__count", "ll-drc-klayout": "klayout__drc_error__count",
               "ll-lvs": "design__lvs_error__count", "ll-antenna": "antenna__violating__nets"}
CHECKS = ["librelane", *LL_VERDICTS, "overlay", "gds-cells", "drc-magic", "drc-klayout", "lvs", "antenna", "sta"]
KINDS = ("tap-lef-wells", "fragment-no-cell", "endcap", "endcap-last", "step-not-run", "resolved-role", "ll-metrics")
# the variables the fragment sets, as LibreLane resolved them (resolved.json), for a wicktap run
FRAGMENT_KEYS = ("WELLTAP_CELL", "FP_TAPCELL_DIST", "ENDCAP_CELL", "SYNTH_TIEHI_CELL", "SYNTH_TIELO_CELL",
                 "FILL_CELLS", "DECAP_CELLS", "DIODE_CELL", "EXTRA_EXCLUDED_CELLS", "CELL_PAD_EXCLUDE",
                 "EXTRA_LEFS", "EXTRA_GDS", "EXTRA_CDLS", "EXTRA_SPICE_MODELS", "LIB")


class LibreLaneError(Exception):
    """No verdict: a missing venv, README block or LibreLane output."""


def venv() -> Path:
    v = os.environ.get("LIBRELANE_VENV", "")
    if not v:
        raise LibreLaneError("LIBRELANE_VENV is not set (the venv LibreLane is installed in: README 'Using wicktap in LibreLane')")
    exe = Path(v) / "bin/librelane"
    if not exe.exists():
        raise LibreLaneError(f"no {exe} (install LibreLane {LIBRELANE_VERSION} into LIBRELANE_VENV)")
    got = subprocess.run([str(Path(v) / "bin/python"), "-c", "import importlib.metadata as m; print(m.version('librelane'))"],
                         capture_output=True, text=True).stdout.strip()
    if got != LIBRELANE_VERSION:
        raise LibreLaneError(f"LibreLane in {v} is '{got}', {LIBRELANE_VERSION} wanted")
    return Path(v)


def readme_blocks() -> list[str]:
    """The indented code blocks of the README's LibreLane section, each as its lines' text."""
    text = README.read_text()
    at = text.find("\n" + SECTION + "\n")
    if at < 0:
        raise LibreLaneError(f"README.md has no section '{SECTION}'")
    body = text[at + len(SECTION) + 2:]
    nxt = re.search(r"^## ", body, re.M)
    body = body[:nxt.start()] if nxt else body
    blocks, cur = [], []
    for line in body.splitlines():
        if line.startswith("    "):
            cur.append(line[4:])
        elif cur and line.strip() == "":
            cur.append("")
        elif cur:
            blocks.append("\n".join(cur).strip("\n"))
            cur = []
    if cur:
        blocks.append("\n".join(cur).strip("\n"))
    return blocks


def readme_block(word: str) -> str:
    hits = [b for b in readme_blocks() if word in b]
    if len(hits) != 1:
        raise LibreLaneError(f"README '{SECTION}': {len(hits)} code blocks hold '{word}', one wanted")
    return hits[0]


def run_command(run_name: str) -> str:
    """The README's run command, as written; the kit-only run is the same command without the fragment."""
    cmd = readme_block("librelane --manual-pdk")
    frag = '"$WICKTAP_HOME/build/$WICKTAP_PROFILE/librelane.yaml" '
    if frag not in cmd:
        raise LibreLaneError(f"README '{SECTION}': the run command does not name {frag.strip()}")
    return cmd.replace(frag, "") if run_name == "kit" else cmd


def ll_env(d: Path, run_name: str, v: Path) -> dict:
    """LibreLane's environment: ours without the calling make's flags, HOME in the run folder,
    LibreLane's venv first on PATH, the README's two variables, one core (LibreLane's own limit)."""
    env = {k: val for k, val in os.environ.items() if k not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES")}
    (d / "home").mkdir(parents=True, exist_ok=True)
    env.update(HOME=str(d / "home"), XDG_STATE_HOME=str(d / "home"), PATH=f"{v / 'bin'}:{env.get('PATH', '')}",
               WICKTAP_HOME=str(REPO), WICKTAP_PROFILE=run_name if run_name != "kit" else "relaxed",
               _OPENLANE_MAX_CORES="1")
    return env


def rc_from_orfs() -> tuple[dict, dict]:
    """The layer RC ({layer: {res, cap}}) and via R ({via: {res}}) of ORFS's sky130hd setRC.tcl."""
    f = orfs.FLOW_HOME / "platforms/sky130hd/setRC.tcl"
    try:
        text = f.read_text()
    except OSError as e:
        raise LibreLaneError(f"{f}: {e}")
    layers = {m.group(1): {"res": float(m.group(3)), "cap": float(m.group(2))} for m in
              re.finditer(r"^set_layer_rc -layer (\S+) -capacitance (\S+) -resistance (\S+)\s*$", text, re.M)}
    vias = {m.group(1): {"res": float(m.group(2))} for m in
            re.finditer(r"^set_layer_rc -via (\S+) -resistance (\S+)\s*$", text, re.M)}
    if not layers or not vias:
        raise LibreLaneError(f"{f}: no set_layer_rc -layer / -via line read")
    return layers, vias


def write_design(design: Path) -> None:
    import yaml
    shutil.rmtree(design, ignore_errors=True)
    design.mkdir(parents=True)
    (design / "pnr.sdc").write_text(SDC.read_text() + "# placement and routing only: tighter limits at tt "
                                    "(flows/orfs/orfs.py ORFS_MARGIN)\n" + orfs.ORFS_MARGIN)
    layers, vias = rc_from_orfs()
    config = dict(DESIGN, PNR_SDC_FILE=str(design / "pnr.sdc"), LAYERS_RC={"*": layers}, VIAS_R={"*": vias})
    (design / "config.yaml").write_text("# mac16 for LibreLane: rendered by flows/librelane/librelane.py (DESIGN)\n" +
                                        yaml.safe_dump(config, sort_keys=False))


def the_run_dir(design: Path) -> Path:
    runs = sorted(p for p in (design / "runs").glob("*") if p.is_dir()) if (design / "runs").exists() else []
    if len(runs) != 1:
        raise LibreLaneError(f"{design / 'runs'}: {len(runs)} run folders, one wanted")
    return runs[0]


def ll_errors(log: str) -> list[str]:
    """LibreLane's own ERROR lines (its log wraps them; the first line of each)."""
    return [m.group(1).strip() for m in re.finditer(r"^\[\d\d:\d\d:\d\d\] ERROR\s+(.*?)\s{2,}\S+\.py:\d+\s*$", log, re.M)]


def classic_steps(v: Path) -> list[tuple[str, list[str]]]:
    """The steps of LibreLane's Classic flow, from the installed LibreLane: (id, the variables that
    gate it: the step runs only where they are true)."""
    r = subprocess.run([str(v / "bin/python"), "-c",
                        "import json\nfrom librelane.flows import Flow\nC = Flow.factory.get('Classic')\n"
                        "g = C.gating_config_vars\nprint(json.dumps([[s.id, g.get(s.id, [])] for s in C.Steps]))"],
                       capture_output=True, text=True)
    try:
        steps = [(i, list(g)) for i, g in json.loads(r.stdout)]
    except ValueError:
        steps = []
    if r.returncode != 0 or not steps:
        raise LibreLaneError(f"cannot list the Classic flow's steps: {r.stderr.strip()[:200]}")
    return steps


def step_folder(step_id: str) -> str:
    return step_id.lower().replace(".", "-")


def steps_not_run(ran: set[str], steps: list[tuple[str, list[str]]], resolved: dict, ours: set[str]) -> tuple[list[str], list[str]]:
    """Nothing skipped: of the Classic STEPS (id, gating variables), those without a folder in RAN
    (`<n>-<id>` names less the number), as (gated off, skipped). Gated off: LibreLane's own default turns
    it off, a gating variable false in RESOLVED that neither configuration (OURS: their keys) sets; any
    other step that did not run is skipped."""
    gated, skipped = [], []
    for sid, gates in steps:
        if step_folder(sid) in ran:
            continue
        if gates and any(resolved.get(g) is False for g in gates) and not ours & set(gates):
            gated.append(sid)
        else:
            skipped.append(sid)
    return gated, skipped


def ran_steps(rd: Path) -> set[str]:
    return {p.name.split("-", 1)[1] for p in rd.iterdir() if p.is_dir() and re.match(r"^\d+-", p.name)}


def config_keys(run_name: str) -> set[str]:
    """The keys the run's configuration files set: the design's, and the fragment's in a wicktap run."""
    return set(DESIGN) | (set(fragment(run_name)) if run_name != "kit" else set())


class LibreLaneFlow(OrfsFlow):
    def librelane(self) -> bool:
        """The README's command in the design folder; LibreLane's completion, every Classic step run,
        and its own DRC / LVS / antenna verdicts from its final metrics."""
        v = venv()
        design = self.d / "design"
        write_design(design)
        cmd = run_command(self.p)
        self.res["command"] = cmd
        r = run(["bash", "-euo", "pipefail", "-c", cmd], self.d / "librelane.log", cwd=design, env=ll_env(self.d, self.p, v))
        errs = ll_errors(r.log)
        try:
            rd = the_run_dir(design)
        except LibreLaneError as e:
            self.mark("librelane", False, error=f"{e} (exit {r.rc}; {r.log_path})", reasons=errs)
            return False
        self.res["run_dir"] = str(rd)
        final = rd / "final"
        gds, odb, metrics = final / f"gds/{TOP}.gds", final / f"odb/{TOP}.odb", final / "metrics.json"
        ran = ran_steps(rd)
        resolved = json.loads((rd / "resolved.json").read_text()) if (rd / "resolved.json").exists() else {}
        gated, skipped = steps_not_run(ran, classic_steps(v), resolved, config_keys(self.p))
        self.res["gated_off"] = gated
        ok = r.rc == 0 and "Flow complete." in r.log and gds.exists() and odb.exists() and not skipped
        why = errs + ([f"Classic steps not run and not gated off by LibreLane's defaults: {', '.join(skipped)}"] if skipped else [])
        self.mark("librelane", ok, error="" if ok or why else f"LibreLane exit {r.rc} with no ERROR line ({r.log_path})",
                  reasons=why, steps=len(ran), gated_off=",".join(gated) or "none", seconds=round(r.seconds, 1))
        if not ok:
            return False
        shutil.copy(gds, self.d / f"{TOP}.gds")
        m = self.ll_verdicts(metrics)
        self.res["resolved"] = {k: resolved.get(k) for k in FRAGMENT_KEYS}
        self.res["ll_metrics"] = {k: val for k, val in m.items()
                                  if k in ("route__wirelength", "design__core__area", "design__die__area", "power__total",
                                           "design__instance__count__stdcell", "timing__setup__ws")}
        return True

    def ll_verdicts(self, metrics: Path, tag: str = "") -> dict:
        """LibreLane's own DRC, LVS and antenna verdicts: each a count in its final metrics, 0 to pass;
        a count that is missing or not a number is no verdict. Returns the metrics read ({} unread)."""
        try:
            m = json.loads(metrics.read_text())
        except (OSError, ValueError) as e:
            m, bad = {}, f"{metrics}: {e}"
        else:
            bad = ""
        for check, key in LL_VERDICTS.items():
            val = m.get(key)
            if bad or not isinstance(val, (int, float)) or isinstance(val, bool):
                self.mark(check + tag, False, error=bad or f"no number for {key} in {metrics}")
                continue
            self.mark(check + tag, val == 0, reasons=[f"LibreLane {key} = {val}"], count=val)
        return m

    def post(self) -> bool:
        """post.tcl on LibreLane's final ODB; the routed wirelength from LibreLane's metrics."""
        ok = self.post_odb(Path(self.res["run_dir"]) / f"final/odb/{TOP}.odb")
        wl = self.res.get("ll_metrics", {}).get("route__wirelength")
        self.res["figures"]["wirelength_um"] = float(wl) if isinstance(wl, (int, float)) else None
        return ok

    def flow_role_findings(self) -> list[str]:
        """The roles as LibreLane resolved them: each of the fragment's cells (resolved.json)."""
        got = self.res.get("resolved", {})
        want = fragment_roles(self.p)
        return [f"{k} resolved to {got.get(k)!r}, the fragment sets {val!r}" for k, val in want.items() if got.get(k) != val]

    def endcap(self) -> str:
        return KIT_ENDCAP if self.p == "kit" else fragment_roles(self.p)["ENDCAP_CELL"]


def fragment_path(profile: str) -> Path:
    return REPO / "build" / profile / "librelane.yaml"


def fragment(profile: str) -> dict:
    import yaml
    return yaml.safe_load(fragment_path(profile).read_text())


def fragment_roles(profile: str) -> dict:
    f = fragment(profile)
    return {k: f.get(k) for k in ("WELLTAP_CELL", "ENDCAP_CELL", "SYNTH_TIEHI_CELL", "SYNTH_TIELO_CELL", "FILL_CELLS",
                                  "DECAP_CELLS", "DIODE_CELL", "FP_TAPCELL_DIST")}


def run_all(run_name: str, out: Path) -> int:
    fl = LibreLaneFlow(run_name, out)
    shutil.rmtree(fl.d, ignore_errors=True)
    fl.d.mkdir(parents=True)
    t0 = time.monotonic()
    fl.res["stage_seconds"] = timing = {}

    def timed(name, stage) -> bool:
        return block.timed_stage(timing, name, stage)

    try:
        went = timed("librelane", fl.librelane)
    except LibreLaneError as e:
        fl.mark("librelane", False, error=str(e))
        went = False
    if went:
        fl.signoff(timed)
    return block.finish_run(fl, CHECKS, "LIBRELANE-FLOW-COMPLETE", t0)


# ---------------------------------------------------------------- damaged copies
def lef_without_tap_wells(src: Path, dst: Path) -> int:
    """A copy of the LEF whose tap macros' pins lose their nwell and pwell PORT layers; the count removed."""
    out, n, in_tap, skip = [], 0, False, False
    for line in src.read_text().splitlines():
        s = line.strip()
        if s.startswith("MACRO "):
            in_tap = s.split()[1].startswith("wicktap__tap_")
        if in_tap and s in ("LAYER nwell ;", "LAYER pwell ;"):
            skip, n = True, n + 1
            continue
        if skip and s.startswith("RECT "):
            continue
        skip = False
        out.append(line)
    dst.write_text("\n".join(out) + "\n")
    return n


LVS_STEPS = ("Magic.SpiceExtraction", "Netgen.LVS", "Checker.LVS")


def rerun_lvs(fl: LibreLaneFlow, lef: Path, wd: Path) -> tuple[str, str]:
    """LibreLane's own LVS steps re-run on the stored run (their state and configuration) with LEF
    in EXTRA_LEFS in place of ours: ('pass'|'fail'|'error', why)."""
    v = venv()
    rd = Path(json.loads((fl.d / "result.json").read_text())["run_dir"])
    shutil.rmtree(wd, ignore_errors=True)
    wd.mkdir(parents=True)
    state = None
    for sid in LVS_STEPS:
        src = [p for p in rd.iterdir() if p.is_dir() and re.sub(r"-\d+$", "", p.name.split("-", 1)[-1]) == step_folder(sid)]
        if len(src) != 1:
            return "error", f"{len(src)} folders of step {sid} in {rd}"
        cfg = json.loads((src[0] / "config.json").read_text())
        if cfg.get("EXTRA_LEFS") is None:
            return "error", f"step {sid}: no EXTRA_LEFS in its configuration"
        cfg["EXTRA_LEFS"] = [str(lef)]
        (wd / f"{sid}.json").write_text(json.dumps(cfg))
        r = run([str(v / "bin/python"), "-m", "librelane.steps", "run", "--id", sid, "-c", str(wd / f"{sid}.json"),
                 "-i", str(state or src[0] / "state_in.json"), "-o", str(wd / sid), "--hide-progress-bar"],
                wd / f"{sid}.log", cwd=wd, env=ll_env(wd, fl.p, v))
        if sid == "Checker.LVS":
            m = re.search(r"(\d+) LVS errors found", r.log)
            if r.rc != 0 and m:
                return "fail", f"LibreLane's Checker.LVS: {m.group(1)} LVS errors found"
            if r.rc == 0 and "ERROR" not in r.log:
                return "pass", ""
            return "error", f"Checker.LVS exit {r.rc} without its count ({r.log_path})"
        state = wd / sid / "state_out.json"
        if r.rc != 0 or not state.exists():
            return "error", f"step {sid} exit {r.rc} ({r.log_path})"
    raise AssertionError("unreachable")


def damaged(run_name: str, kind: str, out: Path) -> int:
    fl = LibreLaneFlow(run_name, out)
    head = f"LIBRELANE-DAMAGED {kind} [{run_name}]"
    if kind not in KINDS:
        print(f"{head} ERROR: unknown damage {kind}")
        return 2
    stored = json.loads((fl.d / "result.json").read_text()) if (fl.d / "result.json").exists() else {}
    if not stored.get("librelane", {}).get("ok"):
        print(f"{head} ERROR: no baseline (the clean LibreLane run did not pass in {fl.d / 'result.json'})")
        return 2
    fl.res.update({k: stored[k] for k in ("run_dir", "resolved", "ll_metrics", "cells") if k in stored})
    try:
        return block.damaged_verdict(head, lambda: _damaged_check(fl, kind, run_name))
    except LibreLaneError as e:
        print(f"{head} ERROR: {e}")
        return 2


def _damaged_check(fl: LibreLaneFlow, kind: str, run_name: str) -> tuple[str, str]:
    d = fl.d
    if run_name == "kit" and kind != "ll-metrics":
        return "error", f"n/a: {kind} damages our views, the kit run has none"
    if kind == "tap-lef-wells":
        lef = REPO / "build" / run_name / "wicktap.lef"
        dl = d / "dmg-tap-lef-wells.lef"
        n = lef_without_tap_wells(lef, dl)
        if n == 0:
            return "error", f"nothing planted: no well layer in the taps of {lef}"
        print(f"PLANTED tap-lef-wells: {n} well PORT layers taken out of the taps' pins in a copy of {lef.name}")
        return rerun_lvs(fl, dl, d / "dmg-tap-lef-wells")
    if kind == "fragment-no-cell":
        tap = fragment(run_name).get("WELLTAP_CELL")
        if not tap:
            return "error", "nothing planted: the fragment has no WELLTAP_CELL"
        gone = re.sub(r"_\d+$", "_9", tap)
        wd = d / "dmg-fragment"
        shutil.rmtree(wd, ignore_errors=True)
        wd.mkdir(parents=True)
        text = fragment_path(run_name).read_text()
        (wd / "librelane.yaml").write_text(text.replace(f'WELLTAP_CELL: "{tap}"', f'WELLTAP_CELL: "{gone}"', 1))
        print(f"PLANTED fragment-no-cell: WELLTAP_CELL {tap} -> {gone} in a copy of the fragment")
        design = wd / "design"
        write_design(design)
        cmd = run_command(run_name).replace('"$WICKTAP_HOME/build/$WICKTAP_PROFILE/librelane.yaml"', '"$DAMAGED_FRAGMENT"')
        env = dict(ll_env(wd, run_name, venv()), DAMAGED_FRAGMENT=str(wd / "librelane.yaml"))
        r = run(["bash", "-euo", "pipefail", "-c", cmd], wd / "librelane.log", cwd=design, env=env)
        errs = ll_errors(r.log)
        named = [e for e in errs if gone in e]
        if r.rc != 0 and named:
            return "fail", f"LibreLane stopped: {named[0]}"
        if r.rc == 0:
            return "pass", ""
        return "error", f"LibreLane exit {r.rc} with no error naming {gone} ({r.log_path})"
    if kind in ("endcap", "endcap-last"):
        return orfs.plant_endcap(fl, "last" if kind == "endcap-last" else "first")
    if kind == "step-not-run":
        # the stored run's step folders less the synthesis's: the nothing-skipped check names it
        rd = Path(fl.res["run_dir"])
        ran = ran_steps(rd)
        gone = step_folder("Yosys.Synthesis")
        if gone not in ran:
            return "error", f"nothing planted: no {gone} folder in {rd}"
        print(f"PLANTED step-not-run: the run's step folders without {gone}")
        resolved = json.loads((rd / "resolved.json").read_text())
        _, skipped = steps_not_run(ran - {gone}, classic_steps(venv()), resolved, config_keys(run_name))
        return ("fail", f"Classic steps not run and not gated off by LibreLane's defaults: {', '.join(skipped)}") \
            if skipped else ("pass", "")
    if kind == "resolved-role":
        # LibreLane's resolved tap made the kit's: the overlay check (roles as resolved) names it
        fl.res["resolved"] = dict(fl.res.get("resolved", {}), WELLTAP_CELL="sky130_fd_sc_hd__tapvpwrvgnd_1")
        print("PLANTED resolved-role: WELLTAP_CELL resolved to sky130_fd_sc_hd__tapvpwrvgnd_1 in a copy of the stored result")
        fl.overlay(tag="-dmg")
        return fl.outcome("overlay-dmg")
    if kind == "ll-metrics":
        rd = Path(fl.res["run_dir"])
        m = json.loads((rd / "final/metrics.json").read_text())
        m.pop(LL_VERDICTS["ll-lvs"], None)
        dm = d / "dmg-metrics.json"
        dm.write_text(json.dumps(m))
        print(f"PLANTED ll-metrics: {LL_VERDICTS['ll-lvs']} taken out of a copy of the final metrics")
        fl.ll_verdicts(dm, tag="-dmg")
        return fl.outcome("ll-lvs-dmg")
    raise ValueError(kind)


def lvs_as_built(run_name: str, out: Path) -> int:
    """LibreLane's LVS steps re-run on the stored run with our LEF as built (the case beside
    tap-lef-wells: the same re-run must pass with the real LEF)."""
    head = f"LIBRELANE-LVS-RERUN [{run_name}]"
    fl = LibreLaneFlow(run_name, out)
    if run_name == "kit" or not (fl.d / "result.json").exists():
        print(f"{head} ERROR: no stored wicktap run in {fl.d}")
        return 2
    st, why = rerun_lvs(fl, REPO / "build" / run_name / "wicktap.lef", fl.d / "lvs-rerun")
    print(f"{head} {st.upper()}" + (f": {why}" if why else ": LibreLane's Checker.LVS passes with the LEF as built"))
    return {"pass": 0, "fail": 1}.get(st, 2)


# ---------------------------------------------------------------- the README's section
def readme_check() -> int:
    """The section's install block is what .ci/run runs (each of its lines there, as written), and its
    run command names the fragment `make` writes for each profile."""
    head = "LIBRELANE-README"
    try:
        install = readme_block("pip\" install")
    except LibreLaneError as e:
        print(f"{head} ERROR: {e}")
        return 2
    ci = (REPO / ".ci/run").read_text().splitlines()
    why = [f"install line not in .ci/run as written: {l}" for l in install.splitlines()
           if l.strip() and not any(c.strip() == l.strip() for c in ci)]
    if f"librelane=={LIBRELANE_VERSION}" not in install:
        why.append(f"the install block does not pin librelane=={LIBRELANE_VERSION}")
    try:
        run_command("relaxed")
    except LibreLaneError as e:
        print(f"{head} ERROR: {e}")
        return 2
    for p in ("relaxed", "minimum"):
        if not fragment_path(p).exists():
            why.append(f"no fragment {fragment_path(p)} (make writes it)")
    if why:
        print(f"{head} FAIL: " + "; ".join(why))
        return 1
    print(f"{head} PASS: install lines in .ci/run, run command names build/$WICKTAP_PROFILE/librelane.yaml")
    return 0


if __name__ == "__main__":
    a = sys.argv[1:]
    out = block.out_folder(a, "build/librelane")
    try:
        if a[:1] == ["run"] and len(a) == 2 and a[1] in RUNS:
            sys.exit(run_all(a[1], out))
        if a[:1] == ["verdict"] and len(a) == 3:
            sys.exit(block.verdict(a[1], a[2], out))
        if a[:1] == ["damaged"] and len(a) == 3:
            sys.exit(damaged(a[1], a[2], out))
        if a[:1] == ["lvs-rerun"] and len(a) == 2:
            sys.exit(lvs_as_built(a[1], out))
        if a[:1] == ["readme"]:
            README = block.pop_option(a, "--readme", README, lambda f: Path(f).resolve())
            sys.exit(readme_check())
        if a[:1] == ["report"]:
            from librelane_report import write_report
            sys.exit(write_report(out, Path(a[a.index("--to") + 1]).resolve() if "--to" in a else None))
    except LibreLaneError as e:
        print(f"ERROR: {e}")
        sys.exit(2)
    print(__doc__)
    sys.exit(2)
