#!/usr/bin/env python3
"""mac16 (tests/cases/mac16.v) through OpenROAD-flow-scripts on sky130hd (issue 16): on the kit's
cells only (`kit`: the platform as it is) and with the wicktap overlay (`relaxed`, `minimum`:
flows/orfs/wicktap.mk included by flows/orfs/mac16/config.mk, as a user's design config does),
to ORFS's final GDS; then the project's own checks on that GDS (flows/block/block.py's Flow: Magic
drc(full) and the kit KLayout deck, Magic extraction + netgen LVS against OpenROAD's flat netlist
with our hand CDLs and the kit's SPICE, OpenSTA at tt/ss/ff on OpenRCX SPEFs), check_antennas, and
the overlay's own check (each cell role filled by our cell, no kit equivalent left).

Usage ($PYTHON_EXE, from the repo root):
  orfs.py run PROFILE [--out DIR] [--util U]   ORFS + checks into DIR/PROFILE (default build/orfs);
                                   exit 0 iff it ran to its end (the verdicts judge the stages)
  orfs.py verdict PROFILE CHECK [--out DIR]    the stored verdict: 0 pass, 1 fail, 2 no verdict
  orfs.py damaged PROFILE KIND [--out DIR]     the check on damaged copy KIND of the stored run
                                   (KINDS: drc-ours lvs-netlist antenna sta overlay gds-cells endcap
                                   endcap-last):
                                   0 it passes (missed), 1 it FAILS
                                   (`ORFS-DAMAGED KIND [P] FAIL: <reasons>`), 2 ERROR
  orfs.py bound PROFILE KIND SIDE [--out DIR]  block.py's boundary case KIND (setup hold max_slew
                                   max_capacitance max_fanout met1-space), SIDE past|inside, on
                                   this stored run with constraint.sdc: 0 passes, 1 fails, 2 no verdict
  orfs.py probe PROFILE UTIL [--out DIR]       place and route at UTIL % only (no sign-off):
                                   0 it routes (`ORFS-PROBE ... ROUTES`), 1 ORFS stopped with its
                                   own ERROR or left route violations (`... FAILS: <stage>: <why>`),
                                   2 no verdict (ORFS ended without an ERROR line, or no GDS)
  orfs.py vars PROFILE [--overlay FILE] [--out DIR]
                                   the overlay's variables as ORFS's make resolves them for the
                                   design config (ORFS's print-VAR, nothing run): our views, tap, ties,
                                   fills, diode hooks and DONT_USE, in spite of the platform's `=`;
                                   FILE: another copy of wicktap.mk (a damaged one). 0 all ours
                                   (`ORFS-VARS ... PASS`), 1 a variable not ours (`... FAIL: VAR = ...`),
                                   2 make failed or printed no value
  orfs.py probe-past PROFILE [--out DIR]       `probe` one step (UTIL_STEP) past the committed highest
                                   utilisation (orfs_report.py HIGHEST): make test's just-past case of
                                   that figure, which must FAIL (the highest itself is not re-run)
  orfs.py kit-at-past PROFILE TABLE [--out DIR]   the kit-only design at PROFILE's past utilisation
                                   (after probe-past): TABLE gets the points PROFILE gives up there;
                                   the kit's probe at that utilisation (DIR/probe-kit-at-past-<util>) is
                                   reused where it is there (make clears it before its profiles' calls)
  orfs.py sweep [--out DIR]        the highest utilisation that still routes, per profile (steps of
                                   UTIL_STEP from UTIL up): prints it, never judged
  orfs.py report [--out DIR] [--to FILE]       reports/orfs.md from the three stored runs; the
                                   figures that differ run to run (seconds) to DIR/orfs-times.md

Three outcomes for every check (block.Flow.mark): pass; fail (ran to its end, verdict no, with
its reasons); error (no verdict: a tool died or wrote no end marker, a missing input).
Prints ORFS-FLOW-COMPLETE <profile> at the end of `run`.
"""
from __future__ import annotations

import collections
import json
import os
import re
import resource
import shutil
import sys
import time
from pathlib import Path

REPO = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(REPO / "flows/block"))
import block  # noqa: E402
from block import Flow, FLOW_HOME, RC_RULES, kit_lib, run, tcl_str  # noqa: E402

TOP = "mac16"
block.TOP = TOP            # block.Flow's DRC/LVS/STA read the module's TOP
HERE = REPO / "flows/orfs"
CONFIG = HERE / "mac16/config.mk"
SDC = HERE / "mac16/constraint.sdc"
PROFILES = ("kit", "relaxed", "minimum")
UTIL = 40                  # % CORE_UTILIZATION of the compared runs (the 40 %)
UTIL_STEP = 5              # % steps of the utilisation sweep
# Limits ORFS designs to at tt (its only corner), added to a copy of constraint.sdc in the run folder
# (SDC_FILE on ORFS's command line), so that the ss corner the checks judge stays inside the Liberty's
# limits: ss slews measured 2.6x tt on this design (1.66 / 0.64 ns) against max_transition 1.5 ns at
# ss -> 0.5 ns at tt; our cells' smallest max_capacitance at ss is 0.0387 pF (tt 0.05) -> 0.035 pF.
ORFS_MARGIN = "set_max_transition 0.5 [current_design]\nset_max_capacitance 0.035 [current_design]\n"
ORFS_CORES = 2             # NUM_CORES of each ORFS run (make test runs the three side by side)
CHECKS = ["orfs", "overlay", "gds-cells", "drc-magic", "drc-klayout", "lvs", "antenna", "sta"]
KINDS = ("drc-ours", "lvs-netlist", "antenna", "sta", "overlay", "gds-cells", "endcap", "endcap-last")
# The kit's cells our overlay replaces (wicktap.mk WICKTAP_KIT_EQUIVALENTS), and the kit cells of
# each physical role: in a wicktap run none of them may be placed.
KIT_EQUIV = re.compile(r"^sky130_fd_sc_hd__(inv|clkinv|clkinvlp|nand2|nor2|a21oi|o21ai)_\d+$|^sky130_fd_sc_hd__conb_1$")
ROLES = {"tap": (r"^wicktap__tap_\d+$", r"^sky130_fd_sc_hd__tap"),
         "fill": (r"^wicktap__fill_\d+$", r"^sky130_fd_sc_hd__fill_\d+$"),
         "decap": (r"^wicktap__decap_\d+$", r"^sky130_(fd|ef)_sc_hd__decap_\d+$"),
         "tie": (r"^wicktap__tie(hi|lo)_\d+$", r"^sky130_fd_sc_hd__conb_1$"),
         "diode": (r"^wicktap__diode_\d+$", r"^sky130_fd_sc_hd__diode_\d+$")}
# The overlay's endcap (flows/orfs/wicktap.mk WICKTAP_ENDCAP): our narrowest decap, as the kit's own
# flow ends its rows with its 3-site decap
ENDCAP = "wicktap__decap_3"
KIT_ENDCAP = "sky130_fd_sc_hd__decap_3"   # the kit's own flow configuration's (FP_ENDCAP_CELL)
# DRC markers outside our cells that are explained: (tool, rule regex, where: `top` = the top cell's
# own routing and pins, or a kit cell's name) -> why. Any marker in a wicktap cell fails, explained
# or not; so does any marker not in this table.
EXPLAINED = {
    ("klayout", r"^m3\.6$", "top"):
        "m3.6 min area of a router stub ending on a block pin at the die edge: ORFS's def2stream writes the DEF "
        "pin on met3 pin purpose (70/16) only, so the deck sees the stub without the pin's metal (flows/block "
        "copies the pins to drawing before its DRC; here ORFS's GDS is checked as ORFS writes it)",
}
# STA: the kit-only run reads the kit's Liberty in place of ours (block.our_lib)
_our_lib = block.our_lib
block.our_lib = lambda p, c: kit_lib(c) if p == "kit" else _our_lib(p, c)


def orfs_env(d: Path) -> dict:
    """ORFS's environment: ours without the calling make's flags (its jobserver and command-line
    variables are not ORFS's), HOME and Yosys's state in the run folder (nothing into HOME)."""
    env = {k: v for k, v in os.environ.items() if k not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES")}
    (d / "home").mkdir(parents=True, exist_ok=True)
    env.update(HOME=str(d / "home"), XDG_STATE_HOME=str(d / "home"))
    return env


def orfs_make(d: Path, profile: str, util: int, log: str = "orfs.log") -> "block.flowlib.RunResult":
    work = d / "work"
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    sdc = d / "orfs.sdc"
    sdc.write_text(SDC.read_text() + "# ORFS only: tighter limits at tt (flows/orfs/orfs.py ORFS_MARGIN)\n" + ORFS_MARGIN)
    return run(["make", "-f", str(FLOW_HOME / "Makefile"), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", f"SDC_FILE={sdc}",
                f"WICKTAP_PROFILE={profile}", f"NUM_CORES={ORFS_CORES}", f"CORE_UTILIZATION={util}"],
               d / log, cwd=work, env=orfs_env(d))


def results(d: Path) -> Path:
    return d / "work/results/sky130hd" / TOP / "base"


def logs(d: Path) -> Path:
    return d / "work/logs/sky130hd" / TOP / "base"


def orfs_error(d: Path, log: str) -> tuple[str, str]:
    """(stage, reason) of ORFS's first own ERROR line (a stage log's `[ERROR XXX-nnnn] ...` or
    `Error: ...`), or ('', '') when there is none."""
    for f in sorted(logs(d).glob("*.log")) + [d / log]:
        m = re.search(r"^(\[ERROR [A-Z]+-\d+\].*|Error: .*)$", f.read_text(errors="replace"), re.M)
        if m:
            return f.name.split(".")[0], m.group(1).strip()[:200]
    return "", ""


def route_violations(d: Path) -> int | None:
    f = logs(d) / "5_2_route.log"
    n = re.findall(r"Number of violations = (\d+)", f.read_text()) if f.exists() else []
    return int(n[-1]) if n else None


class OrfsFlow(Flow):
    def orfs(self, util: int) -> bool:
        c0 = resource.getrusage(resource.RUSAGE_CHILDREN)
        r = orfs_make(self.d, self.p, util)
        c1 = resource.getrusage(resource.RUSAGE_CHILDREN)
        gds, odb = results(self.d) / "6_final.gds", results(self.d) / "6_final.odb"
        stage, err = orfs_error(self.d, "orfs.log")
        viol = route_violations(self.d)
        ok = r.rc == 0 and gds.exists() and odb.exists() and viol == 0
        reasons = [f"{stage}: {err}"] if err else []
        if viol:
            reasons.append(f"detailed route left {viol} violations")
        self.mark("orfs", ok, error="" if ok or reasons else f"ORFS exit {r.rc} with no ERROR line and no final GDS ({r.log_path})",
                  reasons=reasons, util=util, route_violations=viol if viol is not None else "?",
                  seconds=round(r.seconds, 1), cpu=round(c1.ru_utime + c1.ru_stime - c0.ru_utime - c0.ru_stime, 1))
        if ok:
            shutil.copy(gds, self.d / f"{TOP}.gds")
        return ok

    def post(self) -> bool:
        """post.tcl on 6_final.odb, then ORFS's own figures: the detailed router's wirelength and
        6_finish.rpt's WNS/TNS."""
        ok = self.post_odb(results(self.d) / "6_final.odb")
        fig = self.res["figures"]
        # routed wire length: the detailed router's own total (its last one, after the antenna repair)
        rlog = logs(self.d) / "5_2_route.log"
        wl = re.findall(r"Total wire length = ([\d.]+) um", rlog.read_text()) if rlog.exists() else []
        fig["wirelength_um"] = float(wl[-1]) if wl else None
        # ORFS's own final timing at tt (6_finish.rpt: report_tns / report_wns)
        rpt = self.d / "work/reports/sky130hd" / TOP / "base/6_finish.rpt"
        rt = rpt.read_text() if rpt.exists() else ""
        for k in ("tns", "wns"):
            m = re.search(rf"^{k} max (\S+)", rt, re.M)
            fig[f"orfs_{k}"] = float(m.group(1)) if m else None
        self.res["orfs_timing"] = orfs_timing(self.d)
        return ok

    def post_odb(self, odb: Path) -> bool:
        """post.tcl on the flow's final ODB: DEF, netlists, SPEFs, check_antennas (the `antenna`
        check), the figures every flow has (power, core, die, design area) and the count per cell."""
        pnr = self.d / "pnr"
        pnr.mkdir(exist_ok=True)
        libs = [str(kit_lib("tt"))] + ([str(_our_lib(self.p, "tt"))] if self.p != "kit" else [])
        env = dict(os.environ, ODB=str(odb), OUT=str(pnr), TOP=TOP, LIBS=" ".join(libs),
                   RC_RULES=" ".join(f"{rc} {f}" for rc, f in RC_RULES.items()), SPEF_NOM="nom", SDC=str(SDC))
        r = run(["openroad", "-exit", "-no_init", str(HERE / "post.tcl")], self.d / "post.log", cwd=self.d, env=env)
        log = r.log
        ok = r.rc == 0 and "ORFS-POST: ORFS-POST-END" in log and (pnr / f"{TOP}.pg.v").exists()
        fig = {}
        for key, pat in (("power_W", r"ORFS-POST: power_W internal (\S+) switching (\S+) leakage (\S+) total (\S+)"),
                         ("core", r"ORFS-POST: core_um (\S+) (\S+) area_um2 (\S+)"),
                         ("die_area_um2", r"ORFS-POST: die_area_um2 (\S+)"),
                         ("design_area", r"Design area ([\d.]+) um\^2 ([\d.]+)% utilization")):
            m = re.search(pat, log)
            fig[key] = [float(x) for x in m.groups()] if m else None
        self.res["figures"] = fig
        ant = block.antenna_nets(log)
        # the flow's own repair: diodes it inserted (ANTENNA_* instances), by master
        deff = (pnr / f"{TOP}.def").read_text() if (pnr / f"{TOP}.def").exists() else ""
        comps = deff[deff.find("\nCOMPONENTS"):deff.find("END COMPONENTS")]
        per = collections.Counter(re.findall(r"^\s*- \S+ (\S+)", comps, re.M))
        self.res["cells"] = dict(sorted(per.items()))
        diodes = collections.Counter(re.findall(r"^\s*- ANTENNA\S* (\S+)", comps, re.M))
        self.mark("antenna", bool(ant) and int(ant[-1]) == 0,
                  error="" if ok and ant else f"check_antennas gave no count (ANT-0002) ({r.log_path})",
                  reasons=[f"check_antennas: {ant[-1]} violating nets"] if ant else [],
                  nets=ant[-1] if ant else "?", diodes=dict(diodes))
        return ok

    def overlay(self, deff: Path | None = None, tag: str = "") -> bool:
        """Each role (tap, fill, decap, tie, diode) filled by our cells and no kit cell of it, and no
        kit equivalent of our logic cells placed (wicktap runs); no wicktap cell at all (kit run)."""
        deff = deff or self.d / "pnr" / f"{TOP}.def"
        if not deff.exists():
            self.mark(f"overlay{tag}", False, error=f"no DEF {deff}")
            return False
        t = deff.read_text()
        comps = t[t.find("\nCOMPONENTS"):t.find("END COMPONENTS")]
        per = collections.Counter(re.findall(r"^\s*- \S+ (\S+)", comps, re.M))
        why = []
        if self.p == "kit":
            ours = sorted(c for c in per if c.startswith("wicktap__"))
            if ours:
                why.append("wicktap cells in the kit-only run: " + ",".join(ours))
        else:
            for role, (ourpat, kitpat) in ROLES.items():
                n_our = sum(n for c, n in per.items() if re.match(ourpat, c))
                kit = sorted(f"{c} x{n}" for c, n in per.items() if re.match(kitpat, c))
                if kit:
                    why.append(f"{role}: kit cells placed: " + ",".join(kit))
                # no diode is needed where no net violates before repair: that role may be empty
                if n_our == 0 and role != "diode":
                    why.append(f"{role}: none of ours placed")
            why += self.flow_role_findings()
            equiv = sorted(f"{c} x{n}" for c, n in per.items() if KIT_EQUIV.match(c))
            if equiv:
                why.append("kit equivalents of our logic cells placed: " + ",".join(equiv))
            logic = sorted(c for c in per if re.match(r"^wicktap__(inv|nand2|nor2|aoi21|oai21)_\d+$", c))
            if not logic:
                why.append("none of our logic cells placed")
        endcap = self.endcap()
        if endcap:
            why += row_end_findings(t, endcap)
        self.mark(f"overlay{tag}", not why, reasons=why,
                  used=",".join(sorted(c for c in per if c.startswith("wicktap__"))) or "none")
        return not why

    def flow_role_findings(self) -> list[str]:
        """ORFS: every repair_antennas call was given our diode (the overlay's diode.tcl line)."""
        why = []
        for st in ("5_1_grt", "5_2_route"):
            lf = logs(self.d) / f"{st}.log"
            calls = re.findall(r"^wicktap: repair_antennas (\S+)", lf.read_text(), re.M) if lf.exists() else []
            if st == "5_1_grt" and not calls:
                why.append(f"{st}: repair_antennas was not called through the overlay's diode.tcl")
            if any(c != os.environ.get("WICKTAP_DIODE", "wicktap__diode_1") for c in calls):
                why.append(f"{st}: repair_antennas given " + ",".join(sorted(set(calls))))
        return why

    def endcap(self) -> str:
        """The cell every row must begin and end with ('' for none): ORFS's kit platform places no
        endcaps (its tapcell.tcl), the overlay's tapcell.tcl places WICKTAP_ENDCAP."""
        return "" if self.p == "kit" else os.environ.get("WICKTAP_ENDCAP", ENDCAP)

    def gds_cells(self, gds: Path | None = None, tag: str = "") -> bool:
        """Every wicktap cell the DEF places is in ORFS's merged GDS exactly as `make` built it
        (build/<profile>/wicktap.gds): same shapes on every layer (XOR empty). Kit run: n/a (pass
        with nothing to compare)."""
        gds = gds or self.d / f"{TOP}.gds"
        used = sorted(c for c in self.res.get("cells", {}) if c.startswith("wicktap__"))
        if self.p == "kit":
            self.mark(f"gds-cells{tag}", not used, reasons=["wicktap cells in the kit run"] if used else [], cells=0)
            return not used
        src = REPO / "build" / self.p / "wicktap.gds"
        if not gds.exists() or not src.exists():
            self.mark(f"gds-cells{tag}", False, error=f"missing {gds if not gds.exists() else src}")
            return False
        import klayout.db as db
        a, b = db.Layout(), db.Layout()
        a.read(str(gds))
        b.read(str(src))
        why = []
        for c in used:
            ca, cb = a.cell(c), b.cell(c)
            if ca is None:
                why.append(f"{c}: not in the merged GDS")
                continue
            for li in b.layer_indexes():
                info = b.get_info(li)
                la = a.find_layer(info.layer, info.datatype)
                ra = db.Region(ca.begin_shapes_rec(la)) if la is not None else db.Region()
                rb = db.Region(cb.begin_shapes_rec(li))
                x = (ra ^ rb)
                if not x.is_empty():
                    why.append(f"{c}: layer {info.layer}/{info.datatype} differs from build/{self.p}/wicktap.gds "
                               f"({x.area() * a.dbu ** 2:.4f} um2)")
            for li in a.layer_indexes():
                info = a.get_info(li)
                if b.find_layer(info.layer, info.datatype) is None and not db.Region(ca.begin_shapes_rec(li)).is_empty():
                    why.append(f"{c}: extra layer {info.layer}/{info.datatype}")
        self.mark(f"gds-cells{tag}", not why, reasons=why[:8], cells=len(used))
        return not why

    def drc(self, gds: Path | None = None, tag: str = "") -> bool:
        """block.Flow's DRC on the GDS, then every marker attributed to what it lies in (the DEF's
        placements): a wicktap cell, a kit cell, or the top's own routing; a tool's verdict is a pass
        iff no marker lies in our cells and every other one is EXPLAINED (rule and where)."""
        super().drc(gds, tag)
        insts = placements(self.d / "pnr" / f"{TOP}.def", self.p)
        allok = True
        for tool in ("magic", "klayout"):
            key = f"drc-{tool}{tag}"
            r = self.res.get(key, {})
            if r.get("error") or r.get("ok"):
                allok &= bool(r.get("ok"))
                continue
            marks, unlisted = drc_markers(self.d / f"drc{tag}", tool)
            where = collections.Counter()
            for rule, box in marks:
                where[(rule, owner(box, insts))] += 1
            ours = [f"{n} x {rule} in {w}" for (rule, w), n in sorted(where.items()) if w.startswith("wicktap__")]
            unexpl = [f"{n} x {rule} in {w}" for (rule, w), n in sorted(where.items())
                      if not w.startswith("wicktap__") and not explained(tool, rule, w)]
            expl = [f"{n} x {rule} in {w}" for (rule, w), n in sorted(where.items())
                    if not w.startswith("wicktap__") and explained(tool, rule, w)]
            why = list(self.reasons.get(key, []))
            if ours:
                why.append("in our cells: " + "; ".join(ours))
            if unexpl:
                why.append("not explained: " + "; ".join(unexpl))
            if unlisted:
                why.append(f"{unlisted} marker(s) not listed (not attributed)")
            ok = not (ours or unexpl or unlisted) and bool(marks)
            self.mark(key, ok, reasons=why, errors=r.get("errors"), detail=r.get("detail"),
                      in_ours=len(ours), explained="; ".join(expl) or "none",
                      unexplained="; ".join(unexpl) or "none")
            allok &= ok
        return allok

    def sta_orfs(self, sdc: Path | None = None, tag: str = "") -> bool:
        return self.sta(sdc=sdc or SDC, tag=tag)

    def signoff(self, timed) -> None:
        """The checks on the flow's final result, each through `timed(name, stage)`: post (DEF, netlists,
        SPEFs, antennas, figures), then the roles, our cells in the GDS, DRC, LVS and STA."""
        if timed("post", self.post):
            timed("overlay", self.overlay)
            timed("gds-cells", self.gds_cells)
            timed("drc", self.drc)
            timed("lvs", self.lvs)
            timed("sta", self.sta_orfs)


def placements(deff: Path, profile: str) -> list[tuple[str, str, tuple[int, int, int, int]]]:
    """(instance, master, box in nm) of every DEF component, sizes from the LEFs the run read."""
    sizes = {}
    lefs = [block.KIT_LEF] + ([block.our_lef(profile)] if profile != "kit" else [])
    for lef in lefs:
        for m in re.finditer(r"^MACRO (\S+).*?^\s*SIZE ([\d.]+) BY ([\d.]+)", lef.read_text(), re.M | re.S):
            sizes[m.group(1)] = (round(float(m.group(2)) * 1000), round(float(m.group(3)) * 1000))
    t = deff.read_text()
    dbu = int(re.search(r"UNITS DISTANCE MICRONS (\d+)", t).group(1))
    comps = t[t.find("\nCOMPONENTS"):t.find("END COMPONENTS")]
    out = []
    for m in re.finditer(r"^\s*- (\S+) (\S+)[^;]*?\+ (?:PLACED|FIXED) \( (-?\d+) (-?\d+) \) (\S+)", comps, re.M):
        w, h = sizes.get(m.group(2), (0, 0))
        x, y = int(m.group(3)) * 1000 // dbu, int(m.group(4)) * 1000 // dbu
        if m.group(5) in ("E", "W", "FE", "FW"):
            w, h = h, w
        out.append((m.group(1), m.group(2), (x, y, x + w, y + h)))
    return out


def row_ends(deff: str) -> list[tuple[str, str, str, str]]:
    """(row, 'first' | 'last', instance, master) of every ROW of the DEF text: of the components placed
    on the row (their origin's y is the row's), the one with the least x and the one with the greatest x;
    a row with no component gives (row, 'none', '', '')."""
    rows = re.findall(r"^ROW (\S+) \S+ (-?\d+) (-?\d+) ", deff, re.M)
    comps = deff[deff.find("\nCOMPONENTS"):deff.find("END COMPONENTS")]
    placed = [(int(y), int(x), m, i) for i, m, x, y in
              re.findall(r"^\s*- (\S+) (\S+)[^;]*?\+ (?:PLACED|FIXED) \( (-?\d+) (-?\d+) \)", comps, re.M)]
    out = []
    for row, _, ry in rows:
        on = sorted((x, m, i) for y, x, m, i in placed if y == int(ry))
        if not on:
            out.append((row, "none", "", ""))
            continue
        out += [(row, "first", on[0][2], on[0][1]), (row, "last", on[-1][2], on[-1][1])]
    return out


def row_end_findings(deff: str, endcap: str) -> list[str]:
    """Every ROW of the DEF text begins and ends with ENDCAP (row_ends); a row with no component, or a
    DEF with no ROW, is a finding too."""
    ends = row_ends(deff)
    if not ends:
        return ["no ROW in the DEF"]
    return [f"{row}: no cell" if side == "none" else f"{row}: {side} cell {inst} is {master}, not {endcap}"
            for row, side, inst, master in ends if master != endcap]


def owner(box: tuple[int, int, int, int], insts) -> str:
    """The master of the placement that holds the marker's centre (a wicktap cell first, where
    abutting boxes share the point), else `top`."""
    cx, cy = (box[0] + box[2]) / 2, (box[1] + box[3]) / 2
    hits = [m for _, m, b in insts if b[0] <= cx <= b[2] and b[1] <= cy <= b[3]]
    ours = [m for m in hits if m.startswith("wicktap__")]
    return (ours or hits or ["top"])[0]


def explained(tool: str, rule: str, where: str) -> bool:
    return any(t == tool and re.search(r, rule) and w == where for (t, r, w) in EXPLAINED)


def drc_markers(wd: Path, tool: str) -> tuple[list[tuple[str, tuple[int, int, int, int]]], int]:
    """Every marker of the stored DRC run as (rule, box nm) and the count of markers not listed
    (Magic lists five boxes per rule)."""
    marks, unlisted = [], 0
    if tool == "magic":
        log = (wd / f"magic_{TOP}" / "drc.log")
        for line in (log.read_text(errors="replace") if log.exists() else "").splitlines():
            if line.startswith("MAGIC-DRC-RULE "):
                n, why, locs = line[len("MAGIC-DRC-RULE "):].split(" :: ", 2)
                boxes = [tuple(round(float(v) * 1000) for v in l.split(",")) for l in locs.split()]
                rid = re.search(r"\(([a-z0-9./]+)\)\s*$", why.strip())
                for b in boxes:
                    marks.append((rid.group(1) if rid else why.strip(), b))
                unlisted += int(n) - len(boxes)
    else:
        import xml.etree.ElementTree as ET
        rdb = wd / f"klayout_{TOP}" / f"{TOP}.lyrdb"
        root = ET.parse(rdb).getroot()
        for item in root.iter("item"):
            cat = (item.findtext("category") or "?").strip("'")
            val = item.findtext("values/value") or ""
            xy = [(float(a), float(b)) for a, b in re.findall(r"(-?[\d.]+),(-?[\d.]+)", val)]
            if not xy:
                unlisted += 1
                continue
            xs, ys = [p[0] for p in xy], [p[1] for p in xy]
            marks.append((cat, (round(min(xs) * 1000), round(min(ys) * 1000), round(max(xs) * 1000), round(max(ys) * 1000))))
    return marks, unlisted


def orfs_timing(d: Path) -> dict:
    """Each ORFS stage's elapsed seconds from its log (`Elapsed time: m:ss.ss`)."""
    out = {}
    for f in sorted(logs(d).glob("*.log")):
        m = re.findall(r"Elapsed time: (?:(\d+):)?(\d+):([\d.]+)", f.read_text(errors="replace"))
        if m:
            h, mi, s = m[-1]
            out[f.stem] = round(int(h or 0) * 3600 + int(mi) * 60 + float(s), 1)
    return out


def run_all(profile: str, out: Path, util: int = UTIL) -> int:
    fl = OrfsFlow(profile, out)
    shutil.rmtree(fl.d, ignore_errors=True)
    fl.d.mkdir(parents=True)
    t0 = time.monotonic()
    fl.res["stage_seconds"] = timing = {}

    def timed(name, stage) -> bool:
        return block.timed_stage(timing, name, stage)

    if timed("orfs", lambda: fl.orfs(util)):
        fl.signoff(timed)
    return block.finish_run(fl, CHECKS, "ORFS-FLOW-COMPLETE", t0)


def verdict(profile: str, check: str, out: Path) -> int:
    return block.verdict(profile, check, out)


# ---------------------------------------------------------------- damaged copies
def damaged(profile: str, kind: str, out: Path) -> int:
    """The check of damage KIND on a copy built from the stored run (no new ORFS run)."""
    fl = OrfsFlow(profile, out)
    d = fl.d
    head = f"ORFS-DAMAGED {kind} [{profile}]"
    base = {"drc-ours": ["drc-magic", "drc-klayout"], "lvs-netlist": ["lvs"], "antenna": ["antenna"], "sta": ["sta"],
            "overlay": ["overlay"], "gds-cells": ["gds-cells"], "endcap": ["overlay"],
            "endcap-last": ["overlay"]}.get(kind)
    if base is None:
        print(f"{head} ERROR: unknown damage {kind}")
        return 2
    stored = json.loads((d / "result.json").read_text()) if (d / "result.json").exists() else {}
    if not all(stored.get(b, {}).get("ok") for b in base):
        print(f"{head} ERROR: no baseline (the clean {'/'.join(base)} did not pass in {d / 'result.json'})")
        return 2
    fl.res["cells"] = stored.get("cells", {})
    return block.damaged_verdict(head, lambda: _damaged_check(fl, kind, profile))


def _damaged_check(fl: OrfsFlow, kind: str, profile: str) -> tuple[str, str]:
    d = fl.d
    gds = d / f"{TOP}.gds"
    if kind == "drc-ours":
        # a met3 square of 0.3 x 0.3 um (met3.1 width, below met3.6 minimum area, the rule EXPLAINED in the top's
        # routing) over the centre of the first of our logic cells: a marker in our cell fails
        # whatever the table explains
        import klayout.db as db
        ly = db.Layout()
        ly.read(str(gds))
        insts = [i for i in placements(d / "pnr" / f"{TOP}.def", profile)
                 if re.match(r"^wicktap__(inv|nand2|nor2|aoi21|oai21)_", i[1])]
        if not insts:
            return "error", "nothing planted: none of our logic cells in the DEF"
        name, master, b = insts[0]
        cx, cy, h = (b[0] + b[2]) // 2, (b[1] + b[3]) // 2, 150
        s = 1e-3 / ly.dbu
        ly.cell(TOP).shapes(ly.layer(70, 20)).insert(db.Box(round((cx - h) * s), round((cy - h) * s),
                                                             round((cx + h) * s), round((cy + h) * s)))
        print(f"PLANTED drc-ours: a 0.3 x 0.3 um met3 square over {master} {name}")
        dg = d / "dmg-drc-ours.gds"
        ly.write(str(dg))
        fl.drc(dg, tag="-dmg-drc-ours")
        return fl.outcome("drc-magic-dmg-drc-ours", "drc-klayout-dmg-drc-ours")
    if kind == "lvs-netlist":
        v = (d / "pnr" / f"{TOP}.pg.v").read_text()
        # one input of the first two-input NAND (ours in a wicktap run, the kit's otherwise: the kit
        # run has nand2 / and2 cells) moved to the first flop's output net
        m = re.search(r"(wicktap__nand2_1|sky130_fd_sc_hd__and2_1|sky130_fd_sc_hd__nand2_1) (\S+) \((.*?)\);", v, re.S)
        if not m:
            return "error", "nothing planted: no nand2_1 / and2_1 in the netlist"
        a = re.search(r"\.A\(([^()]*)\)", m.group(3)).group(1)
        q = re.search(r"\.Q\(([^()]*)\)", v).group(1)
        dv = d / "dmg-netlist.v"
        dv.write_text(v.replace(m.group(0), m.group(0).replace(f".A({a})", f".A({q})", 1), 1))
        print(f"PLANTED lvs-netlist: {m.group(1)} {m.group(2)} pin A moved from net {a.strip()} to {q.strip()}")
        fl.lvs(netlist=dv, tag="-dmg-netlist", reuse=True)
        return fl.outcome("lvs-dmg-netlist")
    if kind == "antenna":
        # every ANTENNAGATEAREA of the LEFs the run placed from /1000 (our LEF in a wicktap run,
        # the kit's LEF in the kit run): the routed DEF, checked again, must show violating nets
        lef_src = block.our_lef(profile) if profile != "kit" else block.KIT_LEF
        text = lef_src.read_text()
        n = len(re.findall(r"ANTENNAGATEAREA\s+[\d.]+", text))
        if not n:
            return "error", f"nothing planted: no ANTENNAGATEAREA in {lef_src}"
        lef = d / "dmg-antenna.lef"
        lef.write_text(re.sub(r"(ANTENNAGATEAREA\s+)([\d.]+)", lambda m: f"{m.group(1)}{float(m.group(2)) / 1000:.6f}", text))
        print(f"PLANTED antenna: {n} ANTENNAGATEAREA figures of {lef_src.name} /1000")
        rpt = d / "dmg-antenna.rpt"
        tcl = d / "dmg-antenna.tcl"
        kit = tcl_str(block.KIT_LEF) if profile != "kit" else "{}"
        tcl.write_text(block.ANTENNA_DMG_TCL.replace("read_lef {kit}\n", "" if profile == "kit" else "read_lef {kit}\n")
                       .format(tech=tcl_str(block.TECH_LEF), kit=kit, lef=tcl_str(lef),
                               deff=tcl_str(d / "pnr" / f"{TOP}.def"), rpt=tcl_str(rpt)))
        r = run(["openroad", "-exit", "-no_init", str(tcl)], d / "dmg-antenna.log", cwd=d)
        nets = block.antenna_nets(r.log)
        if "ANTENNA-DMG-END" not in r.log or len(nets) != 1:
            return "error", f"check_antennas did not finish ({r.log_path})"
        ok = int(nets[0]) == 0
        return ("pass", "") if ok else ("fail", f"gate areas /1000: check_antennas finds {nets[0]} violating nets")
    if kind == "sta":
        text = SDC.read_text()
        if "-period 20.0" not in text:
            return "error", "nothing planted: no '-period 20.0' in constraint.sdc"
        sdc = d / "dmg-fast.sdc"
        sdc.write_text(text.replace("-period 20.0", "-period 0.5"))
        print("PLANTED sta: the clock period 20.0 -> 0.5 ns in a copy of constraint.sdc")
        fl.sta_orfs(sdc=sdc, tag="-dmg")
        return fl.outcome("sta-dmg")
    if kind == "overlay":
        # the first of our taps swapped for the kit's tap in a copy of the DEF (kit run: the first
        # kit tap swapped for ours)
        t = (d / "pnr" / f"{TOP}.def").read_text()
        a, b = ("wicktap__tap_1", "sky130_fd_sc_hd__tapvpwrvgnd_1") if profile != "kit" else \
            ("sky130_fd_sc_hd__tapvpwrvgnd_1", "wicktap__tap_1")
        m = re.search(rf"^(\s*- \S+ ){a}\b", t, re.M)
        if not m:
            return "error", f"nothing planted: no {a} in the DEF"
        print(f"PLANTED overlay: one {a} in the DEF made {b}")
        return overlay_on_copy(fl, t, m, b, "overlay")
    if kind in ("endcap", "endcap-last"):
        return plant_endcap(fl, "last" if kind == "endcap-last" else "first")
    if kind == "gds-cells":
        # one li1 rectangle added to the first of our cells in a copy of the merged GDS
        if profile == "kit":
            return "error", "n/a: the kit run has no wicktap cell"
        import klayout.db as db
        ly = db.Layout()
        ly.read(str(gds))
        used = sorted(c for c in fl.res["cells"] if c.startswith("wicktap__"))
        c = ly.cell(used[0])
        c.shapes(ly.layer(67, 20)).insert(db.Box(0, 0, int(0.17 / ly.dbu), int(0.17 / ly.dbu)))
        dg = d / "dmg-gds-cells.gds"
        ly.write(str(dg))
        print(f"PLANTED gds-cells: an li1 square in {used[0]} of the merged GDS")
        fl.gds_cells(dg, tag="-dmg")
        return fl.outcome("gds-cells-dmg")
    raise ValueError(kind)


def overlay_on_copy(fl: OrfsFlow, deff: str, m: "re.Match", master: str, name: str) -> tuple[str, str]:
    """The overlay check on a copy of the DEF text whose component M (group 1: `- <inst> `, then its
    master) is made MASTER, written to dmg-NAME.def."""
    dd = fl.d / f"dmg-{name}.def"
    dd.write_text(deff[:m.start()] + m.group(1) + master + deff[m.end():])
    fl.overlay(dd, tag="-dmg")
    return fl.outcome("overlay-dmg")


def plant_endcap(fl: OrfsFlow, side: str = "first") -> tuple[str, str]:
    """The first row's endcap at SIDE ('first': least x, 'last': greatest x) made the kit's decap_3 in a
    copy of the DEF: the overlay check on that copy (row ends and roles)."""
    endcap = fl.endcap()
    if not endcap or endcap == KIT_ENDCAP:
        return "error", f"n/a: run {fl.p} places {endcap or 'no'} endcap of ours"
    t = (fl.d / "pnr" / f"{TOP}.def").read_text()
    ends = [(row, inst) for row, at, inst, master in row_ends(t) if at == side and master == endcap]
    if not ends:
        return "error", f"nothing planted: no row's {side} cell is {endcap} in the DEF"
    row, inst = ends[0]
    m = re.search(rf"^(\s*- {re.escape(inst)} ){endcap}\b", t, re.M)
    if not m:
        return "error", f"nothing planted: no component {inst} {endcap} in the DEF"
    print(f"PLANTED endcap: {row}'s {side} cell {inst} ({endcap}) made {KIT_ENDCAP} in a copy of the DEF")
    return overlay_on_copy(fl, t, m, KIT_ENDCAP, f"endcap-{side}")


# ---------------------------------------------------------------- the overlay's variables
def overlay_wanted(profile: str) -> dict[str, "callable"]:
    lib = REPO / "lib" / profile
    return {
        "ADDITIONAL_LEFS": lambda v: str(lib / "wicktap.lef") in v.split(),
        "ADDITIONAL_LIBS": lambda v: str(lib / "wicktap__tt_025C_1v80.lib") in v.split(),
        "ADDITIONAL_GDS": lambda v: str(REPO / "build" / profile / "wicktap.gds") in v.split(),
        "LIB_FILES": lambda v: str(lib / "wicktap__tt_025C_1v80.lib") in v.split(),
        "GDS_FILES": lambda v: str(REPO / "build" / profile / "wicktap.gds") in v.split(),
        "TAP_CELL_NAME": lambda v: v == "wicktap__tap_1",
        "TAPCELL_TCL": lambda v: v.endswith("/tapcell.tcl") and "platforms" not in v,
        "WICKTAP_TAP_PITCH": lambda v: v == "14",
        "WICKTAP_ENDCAP": lambda v: v == ENDCAP,
        "TIEHI_CELL_AND_PORT": lambda v: v == "wicktap__tiehi_1 HI",
        "TIELO_CELL_AND_PORT": lambda v: v == "wicktap__tielo_1 LO",
        "FILL_CELLS": lambda v: bool(v.split()) and all(c.startswith("wicktap__") for c in v.split())
                                and "wicktap__fill_1" in v.split() and "wicktap__decap_3" in v.split(),
        "WICKTAP_DIODE": lambda v: v.startswith("wicktap__diode_"),
        "PRE_GLOBAL_ROUTE_TCL": lambda v: v.endswith("/diode.tcl"),
        "PRE_DETAIL_ROUTE_TCL": lambda v: v.endswith("/diode.tcl"),
        "DONT_USE_CELLS": lambda v: all(c in v.split() for c in ("sky130_fd_sc_hd__inv_*", "sky130_fd_sc_hd__clkinv_*",
                                                                  "sky130_fd_sc_hd__nand2_*", "sky130_fd_sc_hd__nor2_*",
                                                                  "sky130_fd_sc_hd__a21oi_*", "sky130_fd_sc_hd__o21ai_*")),
    }


def overlay_vars(profile: str, out: Path, overlay: Path | None = None) -> int:
    head = f"ORFS-VARS [{profile}]"
    want = overlay_wanted(profile)
    d = (out / f"vars-{profile}").resolve()
    d.mkdir(parents=True, exist_ok=True)
    extra = [f"WICKTAP_OVERLAY={overlay.resolve()}", f"WICKTAP_HOME={REPO}"] if overlay else []
    r = run(["make", "-s", "-f", str(FLOW_HOME / "Makefile"), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={d / 'work'}",
             f"WICKTAP_PROFILE={profile}", *extra, *[f"print-{v}" for v in want]], d / "vars.log", cwd=d, env=orfs_env(d))
    got = dict(re.findall(r"^([A-Z_]+): ?(.*)$", r.log, re.M))
    missing = [v for v in want if v not in got]
    if r.rc != 0 or missing:
        print(f"{head} ERROR: make exit {r.rc}; no value printed for " + (",".join(missing) or "-") + f" ({r.log_path})")
        return 2
    bad = [f"{v} = {got[v].strip()[:100]}" for v, ok in want.items() if not ok(got[v].strip())]
    for v in want:
        print(f"ORFS-VAR {v} = {got[v].strip()[:160]}")
    if bad:
        print(f"{head} FAIL: " + "; ".join(bad))
        return 1
    print(f"{head} PASS: {len(want)} variables ours")
    return 0


# ---------------------------------------------------------------- utilisation
def probe(profile: str, util: int, out: Path, name: str = "") -> int:
    d = (out / (name or f"probe-{profile}-{util}")).resolve()
    shutil.rmtree(d, ignore_errors=True)
    d.mkdir(parents=True)
    r = orfs_make(d, profile, util)
    gds = results(d) / "6_final.gds"
    stage, err = orfs_error(d, "orfs.log")
    viol = route_violations(d)
    head = f"ORFS-PROBE {profile} util={util}"
    if r.rc == 0 and gds.exists() and viol == 0:
        print(f"{head} ROUTES ({r.seconds:.0f} s)")
        return 0
    if err or viol:
        print(f"{head} FAILS: " + (f"{stage}: {err}" if err else f"detailed route left {viol} violations"))
        return 1
    print(f"{head} ERROR: ORFS exit {r.rc}, no ERROR line, no final GDS ({r.log_path})")
    return 2


def kit_at_past(profile: str, out: Path, table: Path) -> int:
    """The utilisation figure against the kit, measured by this run: at PROFILE's committed past
    utilisation (its highest + UTIL_STEP, where `probe-past` must find it failing: that probe's folder
    under OUT, run first), place and route the kit-only design too. Writes TABLE: the points of
    utilisation PROFILE gives up against the kit there (UTIL_STEP when the kit routes and PROFILE does
    not, else 0). Exit 0 when both are measured, 2 when either has no verdict."""
    from orfs_report import HIGHEST
    if not HIGHEST.get(profile):
        print(f"ORFS-UTIL {profile} ERROR: no committed highest utilisation (orfs_report.py HIGHEST)")
        return 2
    util = HIGHEST[profile] + UTIL_STEP
    ours = _probe_outcome(out / f"probe-{profile}-{util}")
    # the kit at this utilisation: placed and routed once for every profile whose past it is (make's
    # orfs-util-kit-at-past clears these folders first, then asks for each profile in turn)
    shared = out / f"probe-kit-at-past-{util}"
    kit = _probe_outcome(shared)
    if kit is None:
        kit = probe("kit", util, out, name=shared.name)
    else:
        print(f"ORFS-PROBE kit util={util} {'ROUTES' if kit == 0 else 'FAILS'} (this job's probe of {shared.name}, "
              "placed and routed for the profile before)")
    if ours is None or kit == 2:
        print(f"ORFS-UTIL {profile} ERROR: no verdict at {util} % ({'ours' if ours is None else 'kit'}: "
              f"run `orfs.py probe-past {profile}` first, see the probe's orfs.log)")
        return 2
    lost = UTIL_STEP if kit == 0 and ours == 1 else 0
    word = {0: "routes", 1: "fails"}
    table.parent.mkdir(parents=True, exist_ok=True)
    table.write_text("## Utilisation against the kit\n\n"
                     "| profile | utilisation % | kit | ours | points below the kit |\n|---|---|---|---|---|\n"
                     f"| {profile} | {util} | {word[kit]} | {word[ours]} | {lost} |\n")
    print(f"ORFS-UTIL {profile} at {util} %: kit {word[kit]}, {profile} {word[ours]}: {lost} points below the kit")
    print(f"ORFS-UTIL-COMPLETE {profile}")
    return 0


def _probe_outcome(d: Path) -> int | None:
    """A finished probe's outcome from its folder: 0 routed, 1 failed with ORFS's ERROR or route
    violations, None no verdict (no probe there, or it ended without either)."""
    if not (d / "orfs.log").exists():
        return None
    err, viol = orfs_error(d, "orfs.log")[1], route_violations(d)
    if (results(d) / "6_final.gds").exists() and viol == 0 and not err:
        return 0
    return 1 if err or viol else None


def sweep(out: Path) -> int:
    for p in PROFILES:
        u, last = UTIL, None
        while u <= 95:
            rc = probe(p, u, out)
            if rc == 2:
                return 2
            if rc == 1:
                break
            last, u = u, u + UTIL_STEP
        print(f"ORFS-SWEEP {p} highest={last} past={u}")
    return 0


if __name__ == "__main__":
    a = sys.argv[1:]
    out = block.out_folder(a, "build/orfs")
    util = block.pop_option(a, "--util", UTIL, int)
    if a[:1] == ["run"]:
        sys.exit(run_all(a[1], out, util))
    if a[:1] == ["verdict"]:
        sys.exit(verdict(a[1], a[2], out))
    if a[:1] == ["damaged"]:
        sys.exit(damaged(a[1], a[2], out))
    if a[:1] == ["bound"]:
        sys.exit(block.bound(a[1], a[2], a[3], out, flow_cls=OrfsFlow, sdc=SDC))
    if a[:1] == ["probe"]:
        sys.exit(probe(a[1], int(a[2]), out))
    if a[:1] == ["vars"]:
        ov = block.pop_option(a, "--overlay", None, Path)
        sys.exit(overlay_vars(a[1], out, ov))
    if a[:1] == ["probe-past"]:
        from orfs_report import HIGHEST
        if not HIGHEST.get(a[1]):
            print(f"ORFS-PROBE {a[1]} ERROR: no committed highest utilisation (orfs_report.py HIGHEST)")
            sys.exit(2)
        sys.exit(probe(a[1], HIGHEST[a[1]] + UTIL_STEP, out))
    if a[:1] == ["kit-at-past"]:
        sys.exit(kit_at_past(a[1], out, Path(a[2]).resolve()))
    if a[:1] == ["sweep"]:
        sys.exit(sweep(out))
    if a[:1] == ["report"]:
        from orfs_report import write_report
        sys.exit(write_report(out, Path(a[a.index("--to") + 1]).resolve() if "--to" in a else None))
    print(__doc__)
    sys.exit(2)
