#!/usr/bin/env python3
"""The wicktap block flow (issue 7): tests/cases/block_top.v -> Yosys onto our cells ->
OpenROAD (floorplan, taps, PDN, placement, routing, antenna repair, fill) -> relaxed: routing vias
doubled where a second cut fits (vias.py) -> merged GDS ->
Magic drc(full) + kit KLayout deck -> Magic extraction + netgen LVS -> OpenSTA tt/ss/ff.

Usage ($PYTHON_EXE, from the repo root):
  block.py run PROFILE [--out DIR]         whole flow for one profile into DIR/PROFILE (default build/block);
                                           exit 0 iff it ran to its end (the verdicts judge the stages)
  block.py verdict PROFILE CHECK [--out DIR]   CHECK (synth pnr antenna decap gds drc-magic drc-klayout
                                               lvs sta coverage) in the stored run: exit 0 passed, 1 failed,
                                               2 no verdict (not run, no result, or the check's ERROR)
  block.py damaged PROFILE KIND [--out DIR]    the check on damaged copy KIND (drc lvs-gds lvs-netlist sta
                                               decap antenna) of the stored run: exit 0 it passes (the damage
                                               missed), 1 it FAILS (`BLOCK-DAMAGED KIND [P] FAIL: <reasons>`),
                                               2 ERROR (no baseline, nothing planted, or the check reached no
                                               verdict); make test runs it under tests/expect-fail.sh
  block.py report [--out DIR] [--to FILE]  reports/block.md (or FILE) from both profiles' results;
                                           the run times into DIR/block-times.md
  block.py bound PROFILE KIND SIDE [--out DIR]  boundary case KIND (setup hold max_slew max_capacitance
                                           max_fanout met1-space), SIDE past|inside: exit 0 iff the check
                                           passes on it, 1 it fails, 2 no baseline or no verdict

Every tool run is judged by its own end marker / report, never by its exit code alone. Each check
has three outcomes (Flow.outcome): pass; fail -- the tool ran to its end and its verdict says no,
with the reasons (a DRC count with the rule named, netgen's "Netlists do not match", a slack below
0); error -- no verdict (a tool that died or printed no end marker, an extraction that wrote
nothing, a missing input). An error is kept in result.json as the check's "error" and is never a
fail: `verdict`, `damaged` and `bound` exit 2 on it.
Prints BLOCK-FLOW-COMPLETE <profile> at the end of `run`.
"""
from __future__ import annotations

import collections
import json
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

REPO = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(REPO / "flows/lib"))
from flowlib import MAGICRC, NETGEN_SETUP, TECH_LEF, run, run_magic, has_marker, hand_cdl, tcl_str  # noqa: E402
sys.path.insert(0, str(REPO / "flows/decap"))
import caps  # noqa: E402
sys.path.insert(0, str(REPO / "flows/block"))

PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"
HD = PDK / "libs.ref/sky130_fd_sc_hd"
KIT_LEF = HD / "lef/sky130_fd_sc_hd.lef"
KIT_GDS = HD / "gds/sky130_fd_sc_hd.gds"
KIT_SPICE = HD / "spice/sky130_fd_sc_hd.spice"
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
PLATFORM = FLOW_HOME / "platforms/sky130hd"
HERE = REPO / "flows/block"
RTL = REPO / "tests/cases/block_top.v"
TOP = "block_top"
TAP_PITCH = 14.0          # um, tapcell -distance (as the hd platform)
UTIL = 40                 # % core utilization at floorplan
# STA corners: name -> (Liberty corner, RC corner of the kit's OpenRCX rules), stated once here and
# rendered into pnr.tcl's extraction (one SPEF per RC corner, pnr/block_top.<rc>.spef) and each
# corner's STA script (`# rc_corner <rc>`). Slow corner with max RC, typical with nom. The fast corner
# takes nom too: the installed kit's rules.openrcx.sky130A.min.magic is no minimum (measured on the
# minimum block with OpenROAD 26Q2's extract_parasitics, which reads all three files: total C over
# its nets min 3.14 pF, nom 1.66 pF, max 3.29 pF; its coupling entries are about twice nom's at
# every spacing, e.g. met2 over met1 at 0.14 um 1.046e-3 against 0.532e-3), so the smallest RC the
# kit states in order is nom. The flow extracts every RC corner of RC_RULES, reports each one's
# total C and fails the sta check unless the corners used are ordered (RC_ORDER).
STA_CORNERS = {"tt": ("tt_025C_1v80", "nom"), "ss": ("ss_100C_1v60", "max"), "ff": ("ff_n40C_1v95", "nom")}
CORNERS = {c: lib for c, (lib, _) in STA_CORNERS.items()}
RC_ORDER = ["min", "nom", "max"]
RC_RULES = {rc: PDK / f"libs.tech/openlane/rules.openrcx.sky130A.{rc}.magic" for rc in RC_ORDER}
KIT_FLOP = "sky130_fd_sc_hd__dfxtp_1"
CHECKS = ["synth", "pnr", "antenna", "decap", "gds", "drc-magic", "drc-klayout", "lvs", "sta", "coverage"]
# insert_decap's target (pnr.tcl): DECAP_K x the block's switched capacitance per cycle at VDD (tt)
DECAP_K = 10
VDD = 1.8
# Seed of every randomised OpenROAD step in pnr.tcl (global route, detailed route): stated, not
# left to the tool, so that the same inputs give the same block on every machine and release.
# 0 is OpenROAD 26Q2's own default (measured: the same DEF byte for byte as without the seed
# commands; seed 1 routes the minimum block differently, 4489 -> 4487 um, 1656 -> 1660 vias).
PNR_SEED = 0
# Profiles whose routing vias are doubled after detailed routing where a second cut fits (`vias`
# stage, flows/block/vias.py): the relaxed profile's two cuts wherever they fit.
DOUBLE_VIAS = ("relaxed",)


# ---------------------------------------------------------------- inputs
def our_lib(profile: str, corner: str) -> Path | None:
    """Our Liberty for a corner: build/<p>/ first, then lib/<p>/.
    BLOCK_DEV_LIB_<CORNER> (development only, never set by checks.mk) overrides it; a run
    made with it is marked DEV in its result."""
    dev = os.environ.get(f"BLOCK_DEV_LIB_{corner.upper()}")
    if dev:
        return Path(dev).resolve()
    name = f"wicktap__{CORNERS[corner]}.lib"
    for d in (REPO / "build" / profile, REPO / "lib" / profile):
        if (d / name).exists():
            return d / name
    return None


def our_lef(profile: str) -> Path:
    """build/<p>/wicktap.lef; BLOCK_DEV_LEF (development diagnosis only) overrides it."""
    return Path(os.environ.get("BLOCK_DEV_LEF") or REPO / "build" / profile / "wicktap.lef").resolve()


def kit_lib(corner: str) -> Path:
    return HD / f"lib/sky130_fd_sc_hd__{CORNERS[corner]}.lib"


def cells_of(profile: str) -> list[str]:
    return [c.strip() for c in (REPO / "build" / profile / "cells.txt").read_text().splitlines() if c.strip()]


def families(cells, pat):
    return [c for c in cells if re.match(pat, c)]


def width_of(cell: str) -> int:
    return int(cell.rsplit("_", 1)[1])


# ---------------------------------------------------------------- stages
class Flow:
    def __init__(self, profile: str, out: Path):
        self.p = profile
        self.d = (out / profile).resolve()
        self.res: dict = {}
        self.bp = REPO / "build" / profile
        # a failed check's reasons, in words (not stored: result.json keeps its figures)
        self.reasons: dict[str, list[str]] = {}

    def mark(self, check: str, ok: bool, error: str = "", reasons: list[str] | None = None, **kw):
        """A check's verdict: ok, or not ok with `reasons` (a FAIL), or `error` (no verdict: an
        ERROR, kept in result.json as the check's "error"; ok is then false)."""
        self.res[check] = {"ok": bool(ok) and not error, **kw}
        if error:
            self.res[check]["error"] = error
        self.reasons[check] = list(reasons or [])
        word = "ERROR" if error else "PASS" if ok else "FAIL"
        print(f"BLOCK {check} {word} [{self.p}] " +
              " ".join(f"{k}={v}" for k, v in kw.items() if not isinstance(v, (list, dict))) +
              (f" error={error}" if error else ""))
        sys.stdout.flush()

    def outcome(self, *checks: str) -> tuple[str, str]:
        """('pass' | 'fail' | 'error', why) of CHECKS together: an error in any of them is an
        error (the verdict is incomplete); else a fail of any is a fail, its reasons named."""
        errs = [f"{c}: {self.res[c]['error']}" if c in self.res else f"{c}: not run" for c in checks
                if c not in self.res or self.res[c].get("error")]
        if errs:
            return "error", "; ".join(errs)
        fails = [f"{c}: " + ("; ".join(self.reasons.get(c) or []) or "not ok") for c in checks if not self.res[c]["ok"]]
        return ("fail", "; ".join(fails)) if fails else ("pass", "")

    # -- synthesis
    def synth(self) -> bool:
        lib = our_lib(self.p, "tt")
        if lib is None:
            self.mark("synth", False, why="our Liberty wicktap__tt_025C_1v80.lib not found")
            return False
        # XDG_STATE_HOME: Yosys keeps its command history in $XDG_STATE_HOME/yosys/history
        # (default ~/.local/state): the run's own folder, so nothing is written into HOME and
        # the two profiles' runs side by side share no file
        env = dict(os.environ, RTL=str(RTL), LIB=str(lib), KITLIB=str(kit_lib("tt")),
                   WICKV=str(self.bp / "wicktap.v"), OUT=str(self.d / "syn.v"),
                   XDG_STATE_HOME=str(self.d / "xdg-state"))
        r = run(["yosys", "-c", str(HERE / "synth.tcl")], self.d / "synth.log", cwd=self.d, env=env)
        ok = r.rc == 0 and "SYNTH-DONE" in r.log and (self.d / "syn.v").exists()
        if ok:
            # nets beyond the SDC's max_fanout (the clock among them) or their driver's slow-corner
            # max_capacitance: drivers upsized, nets split into inverter pairs (fanout.py)
            f = subprocess.run([sys.executable, str(HERE / "fanout.py"), str(self.d / "syn.v"),
                                str(self.d / "syn_fo.v"), str(HERE / "block.sdc"), str(self.bp / "wicktap.v"),
                                str(our_lib(self.p, "ss")), str(kit_lib("ss"))], capture_output=True, text=True)
            ok = f.returncode == 0 and f.stdout.startswith("FANOUT")
            self.res["fanout"] = (f.stdout + f.stderr).strip()
        if ok:
            s = subprocess.run([sys.executable, str(HERE / "spares.py"), str(self.d / "syn_fo.v"),
                                str(self.bp / "cells.txt"), str(self.bp / "wicktap.v"),
                                str(self.d / "syn_spares.v")], capture_output=True, text=True)
            ok = s.returncode == 0 and s.stdout.startswith("SPARES")
            self.res["spares"] = s.stdout.strip()
        foreign = sorted(set(re.findall(r"^\s*(sky130_fd_sc_hd__\w+)\s", (self.d / "syn.v").read_text(), re.M))) \
            if ok else []
        self.mark("synth", ok and foreign in ([], [KIT_FLOP]), lib=str(lib),
                  kit_cells=",".join(foreign) or "none")
        return self.res["synth"]["ok"]

    # -- place and route
    def pnr(self, netlist: Path | None = None) -> bool:
        cells = cells_of(self.p)
        # the published insert_decap list, as a user's flow reads it (exactly our decap cells)
        caps_file = caps.published(REPO, self.p)
        try:
            caps.read(caps_file, self.bp / "cells.txt")
        except caps.CapsError as e:
            self.mark("pnr", False, why=f"caps: {e}")
            return False
        diodes = families(cells, r"wicktap__diode_")
        decaps = sorted(families(cells, r"wicktap__decap_\d+$"), key=width_of, reverse=True)
        fills = sorted(families(cells, r"wicktap__fill_\d+$"), key=width_of, reverse=True)
        libs = [str(our_lib(self.p, "tt")), str(kit_lib("tt"))]
        out = self.d / "pnr"
        out.mkdir(parents=True, exist_ok=True)
        env = dict(os.environ, TECH_LEF=str(TECH_LEF), KIT_LEF=str(KIT_LEF), OUR_LEF=str(our_lef(self.p)),
                   LIBS=" ".join(libs), NETLIST=str(netlist or self.d / "syn_spares.v"), OUT=str(out),
                   TAP_PITCH=str(TAP_PITCH), UTIL=str(UTIL), RC_RULES=" ".join(f"{rc} {f}" for rc, f in RC_RULES.items()),
                   DIODE=diodes[0] if diodes else "", DIODES=" ".join(diodes),
                   FILLS=" ".join(fills), DECAPS=" ".join(decaps), SDC=str(HERE / "block.sdc"),
                   FLOW_HOME=str(FLOW_HOME), MIN_LAYER=os.environ.get("BLOCK_DEV_MIN_LAYER", "met1"),
                   PNR_SEED=str(PNR_SEED), DECAP_CAPS=str(caps_file), DECAP_K=str(DECAP_K), VDD=str(VDD))
        r = run(["openroad", "-exit", "-no_init", "-threads", "2", str(HERE / "pnr.tcl")],
                self.d / "pnr.log", cwd=self.d, env=env)
        log = r.log
        drt = re.findall(r"Number of violations = (\d+)", log)
        ok = r.rc == 0 and "BLOCK: PNR-DONE" in log and (out / f"{TOP}.def").exists()
        ok = ok and drt and int(drt[-1]) == 0
        # check_antennas after repair and detailed route (ANT-0002; GRT-0012 is the global router's count)
        ant = antenna_nets(log)
        wl = re.findall(r"Total wire length = ([\d.]+) um", log)
        area = re.search(r"BLOCK: core_area_um2 ([\d.]+)", log)
        util = re.search(r"Design area ([\d.]+) um\^2 ([\d.]+)% utilization", log)
        self.mark("pnr", ok, seconds=round(r.seconds, 1), route_drc=drt[-1] if drt else "?",
                  antenna_nets=ant[-1] if ant else "?", wirelength_um=wl[-1] if wl else "?",
                  core_area_um2=round(float(area.group(1)), 1) if area else "?",
                  cell_area_um2=util.group(1) if util else "?", utilization=util.group(2) if util else "?",
                  diode=diodes[0] if diodes else "none (no wicktap__diode_* in cells.txt)")
        rpt = out / "antenna.rpt"
        deff = (out / f"{TOP}.def").read_text() if (out / f"{TOP}.def").exists() else ""
        comps = deff[deff.find("\nCOMPONENTS"):deff.find("END COMPONENTS")]
        # repair_antennas names its diodes ANTENNA_* (spares.py's diodes on the input ports are not)
        repair = collections.Counter(re.findall(r"^\s*- ANTENNA\S* (\S+)", comps, re.M))
        self.mark("antenna", bool(ant) and int(ant[-1]) == 0 and rpt.exists(),
                  error="" if ant and rpt.exists() else "check_antennas gave no count (ANT-0002) or wrote no report",
                  reasons=[f"check_antennas: {ant[-1]} violating nets"] if ant else [],
                  nets=ant[-1] if ant else "?",
                  pins=(re.findall(r"\[INFO ANT-0001\] Found (\d+) pin violations", log) or ["?"])[-1],
                  diode=diodes[0] if diodes else "none", diodes_inserted=sum(repair.values()) if deff else "?",
                  repair_grt=(re.findall(r"\[INFO GRT-0012\] Found (\d+) antenna violations", log) or ["?"])[0],
                  why="" if ant else "no check_antennas count (ANT-0002) in the log",
                  report=os.path.relpath(rpt, REPO) if rpt.exists() else "missing")
        if deff:
            ok_d, fig, errs = decap_figures(log, deff, caps.read(caps_file), caps.read(caps_file, text=True))
            self.mark("decap", ok_d, error="; ".join(errs), reasons=fig["why"].split("; "), **fig)
        else:
            self.mark("decap", False, error="no DEF", why="no DEF")
        return ok

    # -- relaxed: every single-cut routing via that a second cut fits doubled (flows/block/vias.py: the
    # detailed router draws one cut; the relaxed profile asks for two wherever they fit). Measured on
    # the merged GDS of the routed DEF (kept as pnr/block_top.routed.def); the doubled DEF is what the
    # GDS merge, DRC, LVS and the figures then read. The SPEFs are extracted before it (pnr.tcl): STA
    # sees each doubled via at its single cut's resistance.
    def vias(self) -> bool:
        if self.p not in DOUBLE_VIAS:
            self.res["vias"] = {"ok": True, "doubled": 0, "why": f"{self.p}: one cut per connection"}
            return True
        import vias as blockvias
        deff = self.d / "pnr" / f"{TOP}.def"
        routed = self.d / "pnr" / f"{TOP}.routed.def"
        shutil.copy(deff, routed)
        if not self.gds():
            self.mark("vias", False, why="no GDS of the routed DEF to measure against")
            return False
        # kept: the routed block before doubling (the mission check's edge cases measure on it)
        shutil.copy(self.d / f"{TOP}.gds", self.d / f"{TOP}.routed.gds")
        try:
            text, counts = blockvias.double(routed.read_text(), self.d / f"{TOP}.gds")
        except blockvias.ViaError as e:
            self.mark("vias", False, why=str(e))
            return False
        deff.write_text(text)
        self.mark("vias", True, **counts)
        return True

    # -- GDS merge (ORFS def2stream.py where it lies; the .lyt copy under build/)
    def gds(self) -> bool:
        lyt = (PLATFORM / "sky130hd.lyt").read_text()
        lefs = [TECH_LEF, KIT_LEF, our_lef(self.p)]
        lyt = lyt.replace("<lef-files>merged.lef</lef-files>",
                          "".join(f"<lef-files>{l}</lef-files>" for l in lefs))
        (self.d / "merge.lyt").write_text(lyt)
        g = self.d / f"{TOP}.gds"
        g.unlink(missing_ok=True)
        # -nc -rx: no user configuration file, no autorun macros (-zz implies only -nc)
        r = run(["klayout", "-zz", "-nc", "-rx", "-rd", f"design_name={TOP}", "-rd", f"in_def={self.d / 'pnr' / (TOP + '.def')}",
                 "-rd", f"in_files={self.bp / 'wicktap.gds'} {KIT_GDS}", "-rd", "seal_file=",
                 "-rd", f"out_file={g}", "-rd", f"tech_file={self.d / 'merge.lyt'}", "-rd", "layer_map=",
                 "-r", str(FLOW_HOME / "util/def2stream.py")], self.d / "gds.log", cwd=self.d)
        ok = (r.rc == 0 and g.exists() and "All LEF cells have matching GDS/OAS cells" in r.log
              and "No orphan cells" in r.log)
        if ok:
            # A DEF pin is metal (the router stops at its edge), but def2stream writes it on the
            # pin purpose only (met3 70/16): copy the top cell's pin shapes to drawing, or a
            # router stub touching the pin is a met3.6 min-area error in the kit's deck.
            import klayout.db as db
            ly = db.Layout()
            ly.read(str(g))
            top = ly.cell(TOP)
            for layer in (68, 69, 70, 71, 72):
                pin, draw = ly.find_layer(layer, 16), ly.layer(layer, 20)
                if pin is not None:
                    top.shapes(draw).insert(top.shapes(pin))
            ly.write(str(g))
        self.mark("gds", ok, gds=str(g.relative_to(REPO)) if g.exists() else "missing")
        return ok

    # -- DRC (the project's sign-off scripts, on the flattened top)
    def drc(self, gds: Path | None = None, tag: str = "") -> bool:
        gds = gds or self.d / f"{TOP}.gds"
        allok = True
        for tool, script in (("magic", "magic_drc.py"), ("klayout", "klayout_drc.py")):
            env = dict(os.environ, KL_THREADS="2")
            r = run([sys.executable, str(REPO / "flows/drc" / script), str(gds), TOP,
                     str(self.d / f"drc{tag}"), str(self.d / f"drc{tag}" / "rep"), self.p],
                    self.d / f"drc{tag}-{tool}.log", cwd=self.d, env=env)
            m = re.search(rf"^DRC {tool} {TOP} errors=(\d+) (PASS|FAIL)", r.log, re.M)
            ok = bool(m) and m.group(2) == "PASS" and f"CHECK-COMPLETE drc/{tool}/{TOP}" in r.log
            detail = [l.strip() for l in r.log.splitlines() if l.startswith("  ")][:12]
            # a verdict: the script's count line and its completion marker, exit 0 (pass) or 1
            # (fail, with the rules listed); anything else (its ERROR, exit 2; a crash) is none
            error = "" if (m and f"CHECK-COMPLETE drc/{tool}/{TOP}" in r.log and r.rc in (0, 1)
                           and (m.group(2) == "PASS" or (int(m.group(1)) > 0 and detail))) \
                else f"no DRC verdict from {script} (rc={r.rc}, log {r.log_path})"
            self.mark(f"drc-{tool}{tag}", ok, error=error,
                      reasons=[f"{tool} {m.group(1)} error(s): " + " | ".join(detail[:3])] if m else [],
                      errors=m.group(1) if m else "no-verdict", detail=detail)
            allok &= ok
        return allok

    # -- LVS: Magic extraction of the merged GDS vs the OpenROAD netlist + hand CDLs / kit spice
    def lvs(self, gds: Path | None = None, netlist: Path | None = None, tag: str = "", reuse: bool = False) -> bool:
        """`reuse`: compare against the clean run's extracted layout (only the netlist changed)."""
        gds = gds or self.d / f"{TOP}.gds"
        netlist = netlist or self.d / "pnr" / f"{TOP}.pg.v"
        wd = self.d / f"lvs{tag}"
        shutil.rmtree(wd, ignore_errors=True)
        ext = wd / "ext"
        ext.mkdir(parents=True)
        lay = wd / f"{TOP}.ext.spice"
        # Connectivity and devices only: `ext2spice lvs` writes no parasitics, yet by default
        # `extract all` also computes every node's capacitance and the coupling between
        # overlapping subcells and routes, which cost ~98 % of the extraction (measured on the
        # minimum block: 83 s -> 1.3 s) and left the LVS netlist byte for byte the same.
        script = f"""drc off
gds readonly true
gds read {tcl_str(gds.resolve())}
load {TOP}
select top cell
extract path {tcl_str(ext)}
extract no capacitance
extract no coupling
extract no resistance
extract no adjust
extract no length
extract all
ext2spice lvs
ext2spice -p {tcl_str(ext)} -o {tcl_str(lay)}
"""
        clean = self.d / "lvs" / f"{TOP}.ext.spice"
        if reuse and clean.exists():
            shutil.copy(clean, lay)
        else:
            r = run_magic(script, wd, "extract")
            if not (has_marker(r.log) and lay.exists()):
                self.mark(f"lvs{tag}", False, error=f"extraction failed ({wd}/extract.log)",
                          why=f"extraction failed ({wd}/extract.log)")
                return False
        if not netlist.exists():
            self.mark(f"lvs{tag}", False, error=f"no netlist {netlist}", why=f"no netlist {netlist}")
            return False
        # reference cells: our hand CDLs (per profile when it has its own) + the kit spice
        used = sorted(set(re.findall(r"^\s*(wicktap__\w+)\s", netlist.read_text(), re.M)))
        ref = wd / "cells.spice"
        missing = []
        with open(ref, "w") as f:
            for c in used:
                cdl = hand_cdl(REPO / "tests/cases", c, self.p)
                if not cdl.exists():
                    missing.append(c)
                    continue
                f.write(cdl.read_text() + "\n")
        if missing:
            self.mark(f"lvs{tag}", False, error="no hand CDL for " + ",".join(missing),
                      why="no hand CDL for " + ",".join(missing))
            return False
        rep = wd / "netgen.out"
        tcl = wd / "netgen.tcl"
        tcl.write_text(f"""set l [readnet spice {tcl_str(lay)}]
set r [readnet spice {tcl_str(KIT_SPICE)}]
readnet spice {tcl_str(ref)} $r
readnet verilog {tcl_str(netlist.resolve())} $r
lvs "$l {TOP}" "$r {TOP}" {tcl_str(NETGEN_SETUP)} {tcl_str(rep)}
puts "NETGEN-END"
""")
        r = run(["netgen", "-batch", "source", str(tcl)], wd / "netgen.log", cwd=wd)
        txt = rep.read_text(errors="replace") if rep.exists() else ""
        final = re.findall(r"^Final result:.*$", txt, re.M)
        ok = ("NETGEN-END" in r.log and bool(final) and "Circuits match uniquely" in final[-1]
              and "Property errors" not in txt and "property errors" not in final[-1].lower())
        # top-level figures from the netgen log
        nums = re.findall(r"Circuit \d+ contains (\d+) devices?, Circuit \d+ contains (\d+) devices?", r.log)
        # a verdict: netgen ran to the end of the script and wrote its final result
        error = "" if "NETGEN-END" in r.log and final else f"netgen gave no final result ({wd}/netgen.log)"
        self.mark(f"lvs{tag}", ok, error=error, reasons=lvs_reasons(txt) if final else [],
                  result=final[-1].replace(" ", "_") if final else "no-final-result",
                  devices="/".join(nums[-1]) if nums else "?")
        return ok

    # -- STA (OpenSTA) at every corner of STA_CORNERS: our Liberty + the kit flop's Liberty at that
    # corner, the SPEF of its RC corner. A corner passes iff it ran to its end, setup and hold slack
    # are >= 0 and there is no max_slew, max_capacitance or max_fanout violation (limits: the Liberty
    # files' max_transition / max_capacitance, block.sdc's max_fanout); each failure is a line
    # `BLOCK sta<tag> [<profile>] <corner>: ...` naming the figure (and the pin of a limit).
    def sta(self, sdc: Path | None = None, tag: str = "") -> bool:
        out, why, errs = {}, [], []
        spef = {rc: self.d / "pnr" / f"{TOP}.{rc}.spef" for rc in RC_RULES}
        rc_c = {rc: spef_total_pf(f) for rc, f in spef.items() if f.exists()}
        used = sorted({rc for _, rc in STA_CORNERS.values()}, key=RC_ORDER.index)
        for rc in used:
            if rc not in rc_c:
                errs.append(f"rc {rc}: no SPEF {spef[rc]}")
        for lo, hi in zip(used, used[1:]):
            if lo in rc_c and hi in rc_c and rc_c[lo] > rc_c[hi]:
                why.append(f"rc: {lo} total C {rc_c[lo]:.4f} pF > {hi} {rc_c[hi]:.4f} pF")
        for corner, (libc, rc) in STA_CORNERS.items():
            lib = our_lib(self.p, corner)
            if lib is None:
                errs.append(f"{corner}: our Liberty wicktap__{libc}.lib missing")
                continue
            tcl = self.d / f"sta{tag}_{corner}.tcl"
            tcl.write_text(f"""# STA corner {corner}: Liberty {libc}, RC corner {rc} (flows/block/block.py STA_CORNERS)
# rc_corner {rc}
read_liberty {tcl_str(lib)}
read_liberty {tcl_str(kit_lib(corner))}
read_verilog {tcl_str(self.d / 'pnr' / (TOP + '.v'))}
link_design {TOP}
read_sdc {tcl_str(sdc or HERE / 'block.sdc')}
read_spef {tcl_str(spef[rc])}
set_propagated_clock [all_clocks]
report_checks -path_delay max -digits 4
report_checks -path_delay min -digits 4
puts "STA-SETUP [sta::format_time [sta::worst_slack_cmd max] 6]"
puts "STA-HOLD [sta::format_time [sta::worst_slack_cmd min] 6]"
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "STA-VIOLATIONS max_slew [sta::max_slew_violation_count] max_capacitance [sta::max_capacitance_violation_count] max_fanout [sta::max_fanout_violation_count]"
{STA_WORST_TCL}puts "STA-END"
""")
            r = run(["sta", "-no_init", "-exit", str(tcl)], self.d / f"sta{tag}_{corner}.log", cwd=self.d)
            s = re.search(r"^STA-SETUP (\S+)", r.log, re.M)
            h = re.search(r"^STA-HOLD (\S+)", r.log, re.M)
            v = re.search(r"^STA-VIOLATIONS max_slew (\d+) max_capacitance (\d+) max_fanout (\d+)", r.log, re.M)
            worst = worst_values(r.log)
            unlinked = re.findall(r"(Warning: .*(not found|no liberty|unknown).*)", r.log, re.I)
            if "STA-END" not in r.log or not (s and h and v) or re.search(r"^Error", r.log, re.M):
                errs.append(f"{corner}: no verdict (sta did not run to its end: {r.log_path})")
            else:
                if float(s.group(1)) < 0:
                    why.append(f"{corner}: setup slack {float(s.group(1)):.4f} ns < 0")
                if float(h.group(1)) < 0:
                    why.append(f"{corner}: hold slack {float(h.group(1)):.4f} ns < 0")
                pins = violators(r.log)
                for k, n in zip(LIMIT_KINDS, v.groups()):
                    if int(n):
                        why.append(f"{corner}: {k} {n} violation(s): " + ", ".join(pins.get(k, ["?"])[:5]))
            out[corner] = {"setup_ns": s.group(1) if s else "?", "hold_ns": h.group(1) if h else "?",
                           "lib": str(lib), "rc": rc, "warnings": len(unlinked),
                           "violations": dict(zip(LIMIT_KINDS, map(int, v.groups()))) if v else "?",
                           "worst": worst}
        for w in errs + why:
            print(f"BLOCK sta{tag} [{self.p}] {w}")
        # (an error is listed in `why` as well, as the stored result always had it)
        self.mark(f"sta{tag}", not (errs or why), error="; ".join(errs), reasons=why,
                  **{f"{c}_{k}": v for c in out for k, v in out[c].items()
                     if k in ("setup_ns", "hold_ns", "warnings")},
                  why="; ".join(errs + why), corners=out, rc_total_pF={rc: round(c, 4) for rc, c in rc_c.items()})
        return not (errs or why)

    # -- figures from the DEF: cells per type, single-cut routing vias
    def figures(self) -> bool:
        deff = (self.d / "pnr" / f"{TOP}.def").read_text()
        comps = deff[deff.find("\nCOMPONENTS"):deff.find("END COMPONENTS")]
        per = collections.Counter(m.group(1) for m in re.finditer(r"^\s*- \S+ (\S+)", comps, re.M))
        cells = cells_of(self.p)
        absent = [c for c in cells if per[c] == 0]
        # via cut counts: tech LEF fixed vias + DEF VIAS (generated)
        cuts = {}
        cutlayers = {"mcon", "via", "via2", "via3", "via4"}
        for m in re.finditer(r"^VIA (\S+)(.*?)^END \1", TECH_LEF.read_text(), re.M | re.S):
            n, cur = 0, None
            for line in m.group(2).splitlines():
                lm = re.match(r"\s*LAYER (\S+)", line)
                if lm:
                    cur = lm.group(1)
                elif cur in cutlayers and re.match(r"\s*RECT", line):
                    n += 1
            cuts[m.group(1)] = n
        vsec = deff[deff.find("\nVIAS"):deff.find("END VIAS")] if "\nVIAS" in deff else ""
        for m in re.finditer(r"^\s*- (\S+)(.*?);", vsec, re.M | re.S):
            body = m.group(2)
            rc = re.search(r"\+ ROWCOL (\d+) (\d+)", body)
            if rc:
                cuts[m.group(1)] = int(rc.group(1)) * int(rc.group(2))
            else:
                cuts[m.group(1)] = len(re.findall(r"\+ RECT (mcon|via\d?) ", body))
        def count(section):
            c = collections.Counter()
            for tok in re.findall(r"\)\s+([A-Za-z]\w*)", section):
                if tok in cuts:
                    c[tok] += 1
            return c
        nets = deff[deff.find("\nNETS"):deff.find("END NETS")]
        snets = deff[deff.find("\nSPECIALNETS"):deff.find("END SPECIALNETS")]
        sig, pwr = count(nets), count(snets)
        single_sig = sum(v for k, v in sig.items() if cuts[k] == 1)
        multi_sig = sum(v for k, v in sig.items() if cuts[k] > 1)
        single_pwr = sum(v for k, v in pwr.items() if cuts[k] == 1)
        # cell-internal single contacts from `wicktap redundancy` (per cell) x instances
        red = subprocess.run([str(REPO / "target/release/wicktap"), "redundancy", "--profile", self.p,
                              "--out", str(REPO / "build")], capture_output=True, text=True)
        inner, rail, total_cells = 0, 0, 0
        for line in red.stdout.splitlines():
            f = [x.strip() for x in line.split("|")]
            if len(f) > 8 and f[1].startswith("wicktap__") and per[f[1]]:
                n = per[f[1]]
                singles = [int(x.split("/")[0]) for x in f[2:6] if "/" in x]
                inner += n * sum(singles)
                rail += n * (int(f[6].split("/")[0]) if "/" in f[6] else 0)
        self.res["cells"] = dict(sorted(per.items()))
        self.mark("coverage", red.returncode == 0 and not absent, absent=",".join(absent) or "none",
                  instances=sum(per.values()), routing_vias=sum(sig.values()), routing_single_cut=single_sig,
                  routing_multi_cut=multi_sig, pdn_vias=sum(pwr.values()), pdn_single_cut=single_pwr,
                  cell_single_contacts=inner, cell_rail_single_mcons=rail,
                  via_use={k: v for k, v in sorted(sig.items())})
        return self.res["coverage"]["ok"]

    def save(self):
        (self.d / "result.json").write_text(json.dumps(self.res, indent=1))


# ---------------------------------------------------------------- antenna count
def antenna_nets(log: str) -> list[str]:
    """check_antennas' count of violating nets (ANT-0002), every one in the log, in order."""
    return re.findall(r"\[INFO ANT-0002\] Found (\d+) net violations", log)


ANTENNA_DMG_TCL = """read_lef {tech}
read_lef {kit}
read_lef {lef}
read_def {deff}
check_antennas -report_file {rpt}
puts "ANTENNA-DMG-END"
"""


# ---------------------------------------------------------------- insert_decap's figures
FNUM = r"([-+]?[0-9.]+(?:[eE][-+]?\d+)?)"


def decap_figures(log: str, deff: str, pairs: list[tuple[str, float]], shown=None) -> tuple[bool, dict, list[str]]:
    """What insert_decap put in, from OpenROAD's own log and DEF, against the published list
    `pairs` (cell, pF). Passes iff it placed > 0 cells, its count (DPL-0056) equals the DECAP_*
    instances the DB showed right after (`BLOCK: decap-inserted`) and the final DEF holds, every
    one is a master of the list, count x published C <= the target, and OpenROAD's own total
    agrees with count x published C. (insert_decap prints that total in F/m: C in F divided
    by distance_ui_sta(1) = 1e-6 m, with 6 decimals, so it reads C in pF x 1e-6 to within 1 pF:
    a value typed in fF where pF is meant, or one x10 on several cells, does not pass.)
    Returns (ok, figures, errors): `errors` the reasons of `why` that leave no verdict (the log
    lacks the target line or insert_decap's one result: the run did not get that far)."""
    pub = dict(pairs)
    fig: dict = {}
    why = []
    t = re.search(rf"^BLOCK: decap-target p_dyn_W {FNUM} period_ns {FNUM} vdd_V {FNUM} switched_pF {FNUM} k {FNUM} target_pF {FNUM}", log, re.M)
    placed = re.findall(rf"\[INFO DPL-0056\] Placed (\d+) decap cells\. Total capacitance: {FNUM}", log)
    ir = re.findall(rf"^Worstcase IR drop: {FNUM} V", log, re.M)
    at_insert = collections.Counter({m: int(n) for m, n in re.findall(r"^BLOCK: decap-inserted (\S+) (\d+)", log, re.M)})
    comps = deff[deff.find("\nCOMPONENTS"):deff.find("END COMPONENTS")]
    in_def = collections.Counter(m for m in re.findall(r"^\s*- DECAP_\d+ (\S+)", comps, re.M))
    if not t:
        why.append("no decap-target line")
    if len(placed) != 1:
        why.append(f"{len(placed)} insert_decap results (DPL-0056) in the log, not 1")
    errors = list(why)
    n_log = int(placed[0][0]) if placed else -1
    n_def = sum(in_def.values())
    unknown = sorted(set(in_def) - set(pub))
    c_sum = sum(n * pub.get(m, 0.0) for m, n in in_def.items())
    target = float(t.group(6)) if t else 0.0
    if n_log <= 0:
        why.append("insert_decap placed no cell")
    if n_log != n_def or at_insert != in_def:
        why.append(f"insert_decap's count {n_log} / at insertion {dict(at_insert)} != DEF {dict(in_def)}")
    if unknown:
        why.append("masters not in the published list: " + ",".join(unknown))
    if t and c_sum > target * (1 + 1e-9):
        why.append(f"count x published C {c_sum:.5f} pF > target {target} pF")
    or_total = float(placed[0][1]) if placed else None
    if or_total is not None and abs(or_total - c_sum * 1e-6) > 0.501e-6:
        why.append(f"OpenROAD's total {placed[0][1]} (F/m) != count x published C {c_sum:.5f} pF x 1e-6")
    fig.update(target_pF=target, switched_pF=float(t.group(4)) if t else "?", k=float(t.group(5)) if t else "?",
               p_dyn_W=float(t.group(1)) if t else "?", placed=n_log, placed_def=n_def, c_pF=round(c_sum, 5),
               openroad_total_F_per_m=placed[0][1] if placed else "?",
               ir_before_V=ir[0] if len(ir) > 0 else "?", ir_after_V=ir[1] if len(ir) > 1 else "?",
               per_master={m: [in_def[m], pub.get(m), round(in_def[m] * pub.get(m, 0.0), 5)]
                           for m in sorted(in_def, key=lambda m: -pub.get(m, 0.0))},
               table=[[c, v] for c, v in (shown or pairs)], why="; ".join(why))
    return not why, fig, errors


# ---------------------------------------------------------------- netgen's verdict in words
def lvs_reasons(txt: str) -> list[str]:
    """A failed LVS's reasons from netgen's report: the top cell's comparison (its last one: the
    top is compared last), the net and device counts of layout (circuit 1) and reference, and
    the final result."""
    out = []
    verdicts = re.findall(r"^(Netlists (?:match|do not match)[^\n]*)$", txt, re.M)
    if verdicts:
        out.append(f"netgen: {verdicts[-1].rstrip('.')}")
    for what in ("nets", "devices"):
        n = re.findall(rf"^Number of {what}: (\d+)(.*?)\|Number of {what}: (\d+)", txt, re.M)
        if n and n[-1][0] != n[-1][2]:
            a, b = int(n[-1][0]), int(n[-1][2])
            out.append(f"{TOP} layout {a} {what} {'<' if a < b else '>'} reference {b}")
    final = re.findall(r"^Final result: (.*)$", txt, re.M)
    if final:
        out.append(f"final result: {final[-1].rstrip('.')}")
    if "Property errors" in txt:
        out.append("property errors")
    return out


# ---------------------------------------------------------------- STA helpers
LIMIT_KINDS = ("max_slew", "max_capacitance", "max_fanout")
# The largest value each limit check sees, after the judged checks (the base of the boundary
# cases, `bound`): one design-wide limit below every value, so that the pin of least slack, the one
# report_check_types shows, is the pin of the largest value (ports count as the checks count them).
STA_WORST_TCL = """set_max_transition 0.001 [current_design]
set_max_capacitance 0.000001 [current_design]
set_max_fanout 0 [current_design]
puts "STA-WORST-BEGIN"
report_check_types -max_slew -max_capacitance -max_fanout -digits 6
puts "STA-WORST-END"
"""


def check_rows(text: str) -> dict[str, list[tuple[str, float]]]:
    """report_check_types' rows that show (VIOLATED), per limit kind: (pin, value)."""
    head = {"max slew": "max_slew", "max capacitance": "max_capacitance", "max fanout": "max_fanout"}
    cur, rows = None, {}
    for line in text.splitlines():
        if line.strip() in head:
            cur = head[line.strip()]
        elif cur and "(VIOLATED)" in line:
            f = line.split()
            rows.setdefault(cur, []).append((f[0], float(f[2])))
    return rows


def violators(log: str) -> dict[str, list[str]]:
    """The pins the judged report_check_types -violators lists (before STA-VIOLATIONS), per kind."""
    return {k: [p for p, _ in v] for k, v in check_rows(log.split("STA-VIOLATIONS")[0]).items()}


def worst_values(log: str) -> dict[str, tuple[float, str]]:
    """The largest value each limit check sees (STA_WORST_TCL's section): kind -> (value, pin)."""
    sec = log.split("STA-WORST-BEGIN")[-1].split("STA-WORST-END")[0] if "STA-WORST-END" in log else ""
    return {k: (v[0][1], v[0][0]) for k, v in check_rows(sec).items()}


def spef_total_pf(path: Path) -> float:
    """Sum of every net's total capacitance (*D_NET) of a SPEF, in pF."""
    t = path.read_text()
    unit = re.search(r"^\*C_UNIT\s+(\S+)\s+(\S+)", t, re.M)
    scale = float(unit.group(1)) * {"PF": 1.0, "FF": 1e-3}[unit.group(2).upper()]
    return sum(float(x) for x in re.findall(r"^\*D_NET \S+ (\S+)", t, re.M)) * scale


# ---------------------------------------------------------------- damaged copies
def damaged(profile: str, kind: str, out: Path) -> int:
    """The check of damage KIND on a damaged copy built from the stored run (no new place and
    route). Three outcomes, as every check's: exit 0 the check passes the copy (the damage was
    missed), 1 it FAILS it -- it ran to its end and says no, `BLOCK-DAMAGED KIND [P] FAIL: <its
    reasons>` -- and 2 ERROR: no baseline (the clean check did not pass), nothing planted, or the
    check reached no verdict. make test runs it under tests/expect-fail.sh with the planted
    damage's reason, so that only that FAIL is a catch."""
    fl = Flow(profile, out)
    d = fl.d
    gds = d / f"{TOP}.gds"
    base = {"drc": ["drc-magic", "drc-klayout"], "lvs-gds": ["lvs"], "lvs-netlist": ["lvs"], "sta": ["sta"],
            "decap": ["decap"], "antenna": ["antenna"]}.get(kind)
    head = f"BLOCK-DAMAGED {kind} [{profile}]"
    if base is None:
        print(f"{head} ERROR: unknown damage {kind}")
        return 2
    stored = json.loads((d / "result.json").read_text()) if (d / "result.json").exists() else {}
    if not all(stored.get(b, {}).get("ok") for b in base):
        print(f"{head} ERROR: no baseline (the clean {'/'.join(base)} did not pass in {d / 'result.json'})")
        return 2
    return damaged_verdict(head, lambda: _damaged_check(fl, kind, stored, gds, profile))


def damaged_verdict(head: str, plant_and_judge) -> int:
    """Run `plant_and_judge` (-> (outcome, reasons), as Flow.outcome) and print its verdict on the
    damaged copy under `head`: exit 0 pass (the damage missed), 1 fail with its reasons, 2 error
    (no verdict, or the planting or judging crashed)."""
    try:
        outcome, why = plant_and_judge()
    except Exception as e:            # planting or judging crashed: no verdict
        import traceback
        traceback.print_exc(file=sys.stdout)
        print(f"{head} ERROR: {type(e).__name__}: {e}")
        return 2
    if outcome == "error":
        print(f"{head} ERROR: no verdict: {why}")
        return 2
    if outcome == "pass":
        print(f"{head} PASS: the check passed the damaged copy")
        return 0
    print(f"{head} FAIL: {why}")
    return 1


def _damaged_check(fl: Flow, kind: str, stored: dict, gds: Path, profile: str) -> tuple[str, str]:
    """Plant damage KIND and run its check: (outcome, reasons) as Flow.outcome."""
    d = fl.d
    if kind in ("drc", "lvs-gds"):
        import klayout.db as db
        ly = db.Layout()
        ly.read(str(gds))
        top = ly.cell(TOP)
        dbu = ly.dbu
        m1 = ly.layer(68, 20)
        if kind == "drc":
            # just past the met1 spacing rule (met1.2): two met1 squares 5 nm closer than it
            plant_met1_pair(top, m1, dbu, kit_rule_nm("met1.space") - 5)
            print(f"PLANTED drc: two met1 squares {kit_rule_nm('met1.space') - 5} nm apart")
        else:
            # a met1 bar over the whole die height through the core: shorts signal nets and rails
            bb = top.bbox()
            cx = (bb.left + bb.right) // 2
            top.shapes(m1).insert(db.Box(cx, bb.bottom, cx + int(0.14 / dbu), bb.top))
            print(f"PLANTED lvs-gds: a met1 bar 0.14 um wide over the die's height at x = {cx * dbu:.3f} um")
        dg = d / f"dmg-{kind}.gds"
        ly.write(str(dg))
        if kind == "drc":
            fl.drc(dg, tag=f"-dmg-{kind}")
            return fl.outcome(f"drc-magic-dmg-{kind}", f"drc-klayout-dmg-{kind}")
        fl.lvs(dg, tag=f"-dmg-{kind}")
        return fl.outcome(f"lvs-dmg-{kind}")
    if kind == "lvs-netlist":
        v = (d / "pnr" / f"{TOP}.pg.v").read_text()
        # swap the inputs of the first two-input gate of ours (a wrong netlist)
        m = re.search(r"wicktap__nand2_1 (\S+) \((.*?)\);", v, re.S)
        a = re.search(r"\.A\(([^()]*)\)", m.group(2)).group(1)
        # reconnect A to a different net: the first flop's output net
        q = re.search(r"\.Q\(([^()]*)\)", v).group(1)
        body = m.group(0).replace(f".A({a})", f".A({q})", 1)
        dv = d / "dmg-netlist.v"
        dv.write_text(v.replace(m.group(0), body, 1))
        print(f"PLANTED lvs-netlist: wicktap__nand2_1 {m.group(1)} pin A moved from net {a.strip()} to {q.strip()}")
        fl.lvs(netlist=dv, tag="-dmg-netlist", reuse=True)
        return fl.outcome("lvs-dmg-netlist")
    if kind == "decap":
        # the published list with the value of the master insert_decap placed most of x10 (the
        # 531.7 fF kind of mistake), judged against the same log and DEF
        pairs = caps.read(caps.published(REPO, profile))
        most = max(stored["decap"]["per_master"].items(), key=lambda kv: kv[1][0] * kv[1][1])[0]
        pairs = [(c, v * 10 if c == most else v) for c, v in pairs]
        print(f"PLANTED decap: the published capacitance of {most} x10")
        ok, fig, errs = decap_figures((d / "pnr.log").read_text(), (d / "pnr" / f"{TOP}.def").read_text(), pairs)
        print(f"BLOCK decap-dmg {'ERROR' if errs else 'PASS' if ok else 'FAIL'} [{profile}] {most} x10: {fig['why']}")
        if errs:
            return "error", "; ".join(errs)
        return ("pass", "") if ok else ("fail", f"{most} x10: {fig['why']}")
    if kind == "antenna":
        # our LEF with every ANTENNAGATEAREA 1000x too small (a unit slip): the routed block, read
        # back and checked by the same check_antennas, must then show violating nets. (The block's
        # nets are short: with the true gate areas none violates, so only the gate figures can
        # make this fail.)
        text = our_lef(profile).read_text()
        lef = d / "dmg-antenna.lef"
        lef.write_text(re.sub(r"(ANTENNAGATEAREA\s+)([\d.]+)", lambda m: f"{m.group(1)}{float(m.group(2)) / 1000:.6f}",
                              text))
        n = len(re.findall(r"ANTENNAGATEAREA\s+[\d.]+", text))
        if not n:
            return "error", f"nothing planted: no ANTENNAGATEAREA in {our_lef(profile)}"
        print(f"PLANTED antenna: {n} ANTENNAGATEAREA figures of our LEF /1000")
        rpt = d / "dmg-antenna.rpt"
        tcl = d / "dmg-antenna.tcl"
        tcl.write_text(ANTENNA_DMG_TCL.format(tech=tcl_str(TECH_LEF), kit=tcl_str(KIT_LEF), lef=tcl_str(lef),
                                              deff=tcl_str(d / "pnr" / f"{TOP}.def"), rpt=tcl_str(rpt)))
        r = run(["openroad", "-exit", "-no_init", str(tcl)], d / "dmg-antenna.log", cwd=d)
        nets = antenna_nets(r.log)
        if "ANTENNA-DMG-END" not in r.log or len(nets) != 1:
            return "error", f"check_antennas did not finish ({r.log_path})"
        ok = int(nets[0]) == 0
        print(f"BLOCK antenna-dmg {'PASS' if ok else 'FAIL'} [{profile}] gate areas /1000: "
              f"check_antennas finds {nets[0]} violating nets")
        return ("pass", "") if ok else ("fail", f"gate areas /1000: check_antennas finds {nets[0]} violating nets")
    if kind == "sta":
        sdc = d / "dmg-fast.sdc"
        text = (HERE / "block.sdc").read_text()
        if "-period 10.0" not in text:
            return "error", "nothing planted: no '-period 10.0' in block.sdc"
        sdc.write_text(text.replace("-period 10.0", "-period 0.5"))
        print("PLANTED sta: the clock period 10.0 -> 0.5 ns in a copy of block.sdc")
        fl.sta(sdc=sdc, tag="-dmg")
        return fl.outcome("sta-dmg")
    raise ValueError(f"unknown damage {kind}")


def kit_rule_nm(name: str) -> int:
    """The kit minimum (nm) of rule NAME in crates/tech/src/rules.tsv (columns by its header)."""
    rows = (REPO / "crates/tech/src/rules.tsv").read_text().splitlines()
    head = next(l.lstrip("# ").split("\t") for l in rows if l.startswith("# name\t"))
    for l in rows:
        f = l.split("\t")
        if f[0] == name:
            return int(f[head.index("minimum")])
    raise SystemExit(f"no rule {name} in rules.tsv")


def plant_met1_pair(top, m1, dbu: float, gap_nm: int):
    """Two 0.5 x 0.5 um met1 squares GAP_NM apart in an empty corner of the die (outside the core)."""
    import klayout.db as db
    bb = top.bbox()
    x, y, w, g = bb.left + int(1.0 / dbu), bb.top - int(2.0 / dbu), int(0.5 / dbu), int(round(gap_nm * 1e-3 / dbu))
    top.shapes(m1).insert(db.Box(x, y, x + w, y + w))
    top.shapes(m1).insert(db.Box(x + w + g, y, x + 2 * w + g, y + w))


# ---------------------------------------------------------------- boundary cases
# Each numeric gate of the block, one case just past its limit (must FAIL, reason named) and one
# just inside (must PASS), through the real check on this run's stored block (`bound`). The STA
# cases append one constraint to a copy of block.sdc, moved from this run's measured worst value
# over the STA corners: setup / hold slack to -1 ps / +1 ps (clock uncertainty = worst slack
# +- 1 ps), max_slew / max_capacitance limits 1 ps / 1.5 fF below / above the largest value the
# check sees, max_fanout one below / exactly at it. met1-space: two met1 squares planted in the
# block GDS 5 nm below / exactly at the kit's met1 spacing (rules.tsv met1.space), judged by
# Magic drc(full) and the kit KLayout deck.
BOUND_KINDS = ("setup", "hold", "max_slew", "max_capacitance", "max_fanout", "met1-space")


def bound(profile: str, kind: str, side: str, out: Path, flow_cls=None, sdc: Path | None = None) -> int:
    """Exit 0 iff the check passes on the case; 1 if it fails (its reasons printed); 2 if there is
    no baseline or the check reached no verdict (its ERROR). flow_cls / sdc: another flow's stored
    run and constraints (flows/orfs/orfs.py: mac16 through ORFS)."""
    fl = (flow_cls or Flow)(profile, out)
    base_sdc = sdc or HERE / "block.sdc"
    d = fl.d
    past = {"past": True, "inside": False}[side]
    stored = json.loads((d / "result.json").read_text()) if (d / "result.json").exists() else {}
    base = ["drc-magic", "drc-klayout"] if kind == "met1-space" else ["sta"]
    if kind not in BOUND_KINDS or not all(stored.get(b, {}).get("ok") for b in base):
        print(f"BLOCK-BOUND {kind} {side} [{profile}] NO-BASELINE (clean {'/'.join(base)} did not pass)")
        return 2
    tag = f"-bound-{kind}-{side}"
    if kind == "met1-space":
        import klayout.db as db
        ly = db.Layout()
        ly.read(str(d / f"{TOP}.gds"))
        rule = kit_rule_nm("met1.space")
        gap = rule - 5 if past else rule
        plant_met1_pair(ly.cell(TOP), ly.layer(68, 20), ly.dbu, gap)
        g = d / f"bound-{kind}-{side}.gds"
        ly.write(str(g))
        fl.drc(g, tag=tag)
        res = {t: fl.res[f"drc-{t}{tag}"] for t in ("magic", "klayout")}
        what = f"met1 squares {gap} nm apart (met1.space {rule} nm)"
        outcome, why = fl.outcome(*(f"drc-{t}{tag}" for t in res))
        if outcome == "error":
            print(f"BLOCK-BOUND {kind} {side} [{profile}] ERROR: {what}: no verdict: {why}")
            return 2
        if all(r["ok"] for r in res.values()):
            print(f"BLOCK-BOUND {kind} {side} [{profile}] PASS: {what}")
            return 0
        if not any(r["ok"] for r in res.values()):
            print(f"BLOCK-BOUND {kind} {side} [{profile}] FAIL: {what}: " +
                  "; ".join(f"{t} {r['errors']} error(s) {(r['detail'] or ['?'])[0][:120]}" for t, r in res.items()))
            return 1
        print(f"BLOCK-BOUND {kind} {side} [{profile}] SPLIT: {what}: " +
              ", ".join(f"{t} {'PASS' if r['ok'] else 'FAIL'}" for t, r in res.items()))
        return 1
    corners = stored["sta"]["corners"]
    if kind in ("setup", "hold"):
        worst = min(float(c[f"{kind}_ns"]) for c in corners.values())
        u = worst + 0.001 if past else worst - 0.001
        if u < 0:
            print(f"BLOCK-BOUND {kind} {side} [{profile}] NO-BASELINE (worst {kind} slack {worst} ns < 1 ps)")
            return 2
        line = f"set_clock_uncertainty -{kind} {u:.6f} [all_clocks]"
        what = f"worst {kind} slack {worst:.6f} ns, uncertainty {u:.6f} ns"
    else:
        worst = max(c["worst"][kind][0] for c in corners.values())
        # 1.5 fF: OpenSTA takes values within 1e-15 of each other as equal (Fuzzy.cc), so a
        # capacitance 0.1 fF past its limit is no violation to it (measured: slack -0.1 fF, count 0)
        step = {"max_slew": 0.001, "max_capacitance": 0.0015, "max_fanout": 1}[kind]
        lim = worst - step if past else (worst + step if kind != "max_fanout" else worst)
        cmd = {"max_slew": "set_max_transition", "max_capacitance": "set_max_capacitance",
               "max_fanout": "set_max_fanout"}[kind]
        line = f"{cmd} {lim:.6f} [current_design]" if kind != "max_fanout" else f"{cmd} {int(lim)} [current_design]"
        what = f"largest {kind} {worst} over the corners, limit {lim:.6g}"
    case = d / f"bound-{kind}-{side}.sdc"
    case.write_text(base_sdc.read_text() + f"# boundary case {kind} {side} (block.py bound)\n{line}\n")
    ok = fl.sta(sdc=case, tag=tag)
    outcome, why = fl.outcome(f"sta{tag}")
    if outcome == "error":
        print(f"BLOCK-BOUND {kind} {side} [{profile}] ERROR: {what}: no verdict: {why}")
        return 2
    print(f"BLOCK-BOUND {kind} {side} [{profile}] {'PASS' if ok else 'FAIL'}: {what}")
    return 0 if ok else 1


# ---------------------------------------------------------------- main
def run_all(profile: str, out: Path) -> int:
    fl = Flow(profile, out)
    fl.d.mkdir(parents=True, exist_ok=True)
    t0 = time.monotonic()
    # Each stage's wall and CPU seconds (its tools' user + sys, threads summed; the detailed
    # route's split per iteration is in pnr.log, DRT-0267), for the CI time budget (issue 22).
    # Recorded and reported, never judged.
    fl.res["stage_seconds"] = timing = {}

    def timed(stage) -> bool:
        return timed_stage(timing, stage.__name__, stage)

    for stage in (fl.synth, fl.pnr, fl.vias, fl.gds):
        if not timed(stage):
            break
    else:
        for stage in (fl.drc, fl.lvs, fl.sta, fl.figures):
            timed(stage)
    fl.res["dev"] = sorted(k for k in os.environ if k.startswith("BLOCK_DEV_"))
    return finish_run(fl, CHECKS, "BLOCK-FLOW-COMPLETE", t0)


def finish_run(fl: Flow, checks: list[str], marker: str, t0: float) -> int:
    """The end of a flow's `run`: its seconds and result.json saved, each of CHECKS that did not run
    named as a FAIL, then MARKER. The flow ran to its end: each stage's verdict is a check of its own
    (`verdict`), so the exit status is 0."""
    fl.res["seconds"] = round(time.monotonic() - t0, 1)
    fl.save()
    for c in checks:
        if c not in fl.res:
            print(f"BLOCK {c} FAIL [{fl.p}] not-run")
    print(f"{marker} {fl.p} {fl.res['seconds']}s")
    return 0


def timed_stage(timing: dict, name: str, stage) -> bool:
    """Run `stage` (-> ok) and put its wall and CPU seconds (its tools' user + sys) in timing[name]."""
    c0, w0 = resource.getrusage(resource.RUSAGE_CHILDREN), time.monotonic()
    ok = stage()
    c1 = resource.getrusage(resource.RUSAGE_CHILDREN)
    timing[name] = {"wall": round(time.monotonic() - w0, 1),
                    "cpu": round(c1.ru_utime + c1.ru_stime - c0.ru_utime - c0.ru_stime, 1)}
    return ok


def pop_option(argv: list[str], name: str, default, conv=str):
    """The value after option NAME in ARGV (both taken out of ARGV), as conv(value); DEFAULT without it."""
    if name not in argv:
        return default
    i = argv.index(name)
    value = conv(argv[i + 1])
    del argv[i:i + 2]
    return value


def out_folder(argv: list[str], default: str) -> Path:
    """The run folder of `--out DIR` (relative to the repository), DEFAULT without it."""
    out = pop_option(argv, "--out", Path(default), Path)
    return out if out.is_absolute() else REPO / out


def verdict(profile: str, check: str, out: Path) -> int:
    """CHECK's stored verdict: exit 0 pass, 1 fail, 2 no verdict (no result, the check not run,
    or its error)."""
    f = out / profile / "result.json"
    if not f.exists():
        print(f"ERROR: no result {f}")
        return 2
    r = json.loads(f.read_text()).get(check)
    print(f"{check} [{profile}]: {json.dumps(r)}")
    if not r or r.get("error"):
        print(f"ERROR: {check} [{profile}]: " + (f"no verdict: {r['error']}" if r else "not run"))
        return 2
    return 0 if r.get("ok") else 1


if __name__ == "__main__":
    a = sys.argv[1:]
    out = out_folder(a, "build/block")
    if a[:1] == ["run"]:
        sys.exit(run_all(a[1], out))
    if a[:1] == ["verdict"]:
        sys.exit(verdict(a[1], a[2], out))
    if a[:1] == ["bound"]:
        sys.exit(bound(a[1], a[2], a[3], out))
    if a[:1] == ["damaged"]:
        sys.exit(damaged(a[1], a[2], out))
    if a[:1] == ["report"]:
        sys.path.insert(0, str(HERE))
        from report import write_report
        sys.exit(write_report(out, list(STA_CORNERS), Path(a[a.index("--to") + 1]).resolve() if "--to" in a else None))
    print(__doc__)
    sys.exit(2)
