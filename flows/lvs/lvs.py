#!/usr/bin/env python3
"""LVS of one cell: Magic extraction from its GDS, netgen against the hand-written CDL.

Usage: $PYTHON_EXE flows/lvs/lvs.py GDS CELL CDL WORKDIR REPORTS PROFILE
       $PYTHON_EXE flows/lvs/lvs.py --batch BUILD/PROFILE CDL_DIR WORKDIR REPORTS PROFILE
 * cells with devices: pass only on netgen "Final result: Circuits/Netlists match uniquely."
   without property errors, netgen run with the finger setup (FINGER_SETUP below: the kit's
   setup, its tolerances unchanged, with parallel and series merging off, so every finger's W
   and L is compared with its own line of the reference, never a sum);
 * device-less cells (netgen: "no elements ... Not checked"): a connectivity check on the
   Magic .ext instead ("ports" tool), see check_ports();
 * every cell: the extracted `.subckt` line lists the ports in the order of the reference's
   `.SUBCKT` line (netgen matches pins by name, so it never sees an order), and the cell's CDL,
   LEF and Verilog (the views beside its GDS) list them in that order too, with one direction
   and use (ports.py). Any difference fails the cell, naming the ports.
--batch: every cell of BUILD/PROFILE/cells.txt from its own BUILD/PROFILE/<cell>.gds, in ONE
Magic session (each cell with its own absolute `extract path` WORKDIR/<cell>/ext, so nothing
is written beside a GDS or into the kit) and ONE netgen process (a Tcl script with one `lvs`
per cell, each writing its own report WORKDIR/<cell>/<cell>.lvs.out, whose final line is read
per cell). One record per cell, as the single run writes it.
"""
from __future__ import annotations

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "lib"))
from flowlib import END_MARK, MAGIC_LVS_EXTRACT, Check, NETGEN_SETUP, hand_cdl, read_cells, run, run_magic, has_marker, tcl_str  # noqa: E402
import ports as port_views  # noqa: E402  (flows/lvs/ports.py: the views' port lists)

# The extraction of one loaded cell, in both scripts below. A GDS carries no port order: Magic
# numbers a GDS cell's ports in the order of the texts in the file, and a GDS writer is free to
# reorder them (KLayout writes a cell's texts layer by layer). So, as the kit's own flows do, the
# ports take the order of the cell's netlist view (`readspice` of its CDL, @VIEW_CDL@, beside its
# GDS): the extracted `.subckt` line lists the layout's ports in that order, a layout port the
# view lacks at the end, and port_findings holds it against the reference.
_LOAD = "  load @CELL@\n"
assert _LOAD in MAGIC_LVS_EXTRACT, "flowlib.MAGIC_LVS_EXTRACT no longer loads the cell first"
EXTRACT_STEPS = MAGIC_LVS_EXTRACT.replace(_LOAD, _LOAD + "  readspice @VIEW_CDL@\n")
# One cell of a batch extraction: a failure is reported and the next cell goes on; the
# done-marker line comes after the last step, so a cell without it did not finish.
EXTRACT_CELL = """\
puts "LVSX-BEGIN @CELL@"
if {[lsearch -exact [cellname list allcells] @CELL@] < 0} {
  puts "LVSX-ERR @CELL@ not in the GDS"
} elseif {[catch {
""" + EXTRACT_STEPS + """\
} err]} {
  puts "LVSX-ERR @CELL@ $err"
}
puts "LVSX-DONE @CELL@"
"""

EXTRACT = """\
drc off
gds readonly true
gds read @GDS@
if {[lsearch -exact [cellname list allcells] @CELL@] < 0} {
  puts "NOCELL @CELL@ not in the GDS"
  quit -noprompt
}
""" + EXTRACT_STEPS

# netgen's setup for the cell LVS, rendered into the run folder: the kit's setup as it is (its
# tolerances: W and L within 1 %), then, for every sky130_fd_pr device of the two netlists,
# parallel and series merging switched off. The kit's setup merges parallel fingers and judges
# their summed W, so one finger of four drawn 2.6 % wide is +0.65 % on the sum and passes; with
# merging off netgen pairs each extracted finger with one line of the hand CDL (which lists
# every finger) and applies the tolerance to it. A report that still says it merged devices
# means the setup did not take: no verdict.
FINGER_SETUP = """\
# rendered by flows/lvs/lvs.py: the kit's netgen setup, then every device compared finger by finger
source @KIT_SETUP@
foreach circuit {-circuit1 -circuit2} {
  foreach dev [cells list -all $circuit] {
    if {[string match sky130_fd_pr__* $dev]} {
      property "$circuit $dev" parallel disable
      property "$circuit $dev" series disable
    }
  }
}
"""
MERGED_RE = re.compile(r"Merged \d+ (parallel|series) devices|modified by parallel/series device merging", re.M)


def finger_setup(wd: Path) -> Path:
    """FINGER_SETUP rendered into `wd`."""
    wd.mkdir(parents=True, exist_ok=True)
    f = wd / "netgen_finger_setup.tcl"
    f.write_text(FINGER_SETUP.replace("@KIT_SETUP@", tcl_str(NETGEN_SETUP)))
    return f


PASS_RE = re.compile(r"^Final result:\s+(Circuits|Netlists) match uniquely\.\s*$", re.M)
PROP_RE = re.compile(r"Property errors were found|with property errors", re.M)
NOTCHK_RE = re.compile(r"has no elements and/or nodes\.\s+Not checked", re.M)
# sky130A extract style: order of the area/perimeter pairs on .ext node lines
RESISTCLASSES_PREFIX = "4400000 2200000 950000 3050000 120000 197000 114000 191000"
WELL_DIFF_CLASSES = {0: "pwell", 1: "dnwell", 2: "nwell", 3: "rpw", 4: "ndiff/nsd",
                     5: "pdiff/psd", 6: "mvndiff", 7: "mvpdiff"}


def cdl_has_devices(cdl: Path) -> bool:
    return any(l.strip()[:1].upper() in "XM" and not l.startswith("*")
               for l in cdl.read_text().splitlines() if l.strip())


def check_ports(ext: Path, spice: Path, cell: str, want: list[str], magic_log: str) -> list[str]:
    """Connectivity of a device-less cell from Magic's .ext. Returns a list of errors.

    The hand CDL's port list says: exactly these ports, each its own net.  So (the port list
    itself, its order included, is judged for every cell by port_findings)
      1. every CDL port has a `port` line AND its own node (a port whose label landed on
         another port's net leaves no node of its own; Magic also warns "shorted");
      2. no node other than the port nodes carries well or diffusion area (an nwell or
         tap that lost its contacts becomes such an orphan node), and the substrate node
         is a port net.  Floating poly/metal-only nodes (dummy poly) are allowed.
    """
    errs = []
    if "electrically shorted" in magic_log:
        errs += [l.strip() for l in magic_log.splitlines() if "electrically shorted" in l][:4]
    lines = ext.read_text().splitlines()
    rc = next((l for l in lines if l.startswith("resistclasses ")), "")
    if not rc[len("resistclasses "):].startswith(RESISTCLASSES_PREFIX):
        return errs + [f"unexpected resistclasses in {ext} (tech changed?): {rc[:80]}"]
    ports = {l.split('"')[1] for l in lines if l.startswith("port ")}
    nodes = {}
    for l in lines:
        if l.startswith(("node ", "substrate ")):
            name = l.split('"')[1]
            nums = l.split('"', 2)[2].split()      # R C x y type a0 p0 a1 p1 ...
            areas = [int(float(v)) for v in nums[5::2]]
            nodes[name] = (l.startswith("substrate"), areas)
    for p in want:
        if p not in ports:
            errs.append(f"port {p}: no port label/pin")
        elif p not in nodes:
            errs.append(f"port {p}: has no node of its own (merged into another port's net)")
    for name, (is_sub, areas) in nodes.items():
        if name in want:
            continue
        wells = [WELL_DIFF_CLASSES[i] for i, a in enumerate(areas[:8]) if a > 0]
        if is_sub:
            errs.append(f"substrate node '{name}' is not a port net")
        elif wells:
            errs.append(f"orphan node '{name}' with {'+'.join(wells)} area (not tied to a port)")
    return errs


def prepare(chk: Check, cell: str, cdl: Path) -> tuple[Path, list[str]] | None:
    """The hand CDL of `cell` and its ports, or None after marking chk failed.

    A cell without tests/cases/<cell>.cdl is a FAIL ("no hand-written reference"), not a skip.
    tests/cases/<cell>.<profile>.cdl, when present, is the reference for that profile.
    """
    cdl = hand_cdl(cdl, cell, chk.profile)
    # a reference missing or unreadable is a missing input: no verdict (an error, which the
    # sign-off reports as a failure and the fault harness never takes for a catch)
    if not cdl.exists():
        chk.errors, chk.no_verdict = max(1, chk.errors), True
        chk.detail.append(f"no hand-written reference: {cdl} missing (write it; LVS never uses the generator's CDL)")
        return None
    try:
        return cdl, port_views.subckt_line(cdl, cell)
    except port_views.ViewError as e:
        chk.errors, chk.no_verdict = max(1, chk.errors), True
        chk.detail.append(str(e)); return None


def verdict(chk: Check, out: Path, ext: Path, cell: str, cdl: Path, ports: list[str], rep: Path,
            netgen_log: str, magic_log: str) -> None:
    """Read netgen's report `rep` of one cell (or run the device-less port check); fills chk."""
    report = rep.read_text(errors="replace") if rep.exists() else ""
    final = [l for l in report.splitlines() if l.startswith("Final result")]
    if not final:
        chk.errors = max(1, chk.errors)
        chk.no_verdict = True
        chk.detail.append(f"netgen wrote no 'Final result' ({netgen_log})")
    elif MERGED_RE.search(report):
        chk.errors = max(1, chk.errors)
        chk.no_verdict = True
        chk.detail.append(f"netgen merged devices: the finger setup did not take, no finger was judged ({rep})")
    elif PASS_RE.search(report) and not PROP_RE.search(report):
        chk.detail.append(f"{final[-1]} (vs {cdl.name}, finger by finger)")
        chk.ok = True
    elif NOTCHK_RE.search(report) and not cdl_has_devices(cdl):
        chk.tool = "ports" if chk.tool == "netgen" else chk.tool
        errs = check_ports(ext, out, cell, ports, magic_log)
        chk.errors += len(errs)
        chk.detail += errs or [f"ports {' '.join(ports)} distinct; wells/diffusion only on port nets, "
                               f"substrate on a port net"]
        chk.ok = True
    else:
        chk.errors = max(1, chk.errors)
        chk.detail += final[-1:] + [l.strip() for l in report.splitlines()
                                    if re.search(r"mismatch|[Pp]roperty|do not match|failed|\bvs\.|width|^\s*[wl] circuit1:", l)][:16]
        chk.detail.append(f"report: {rep}")


def port_findings(chk: Check, out: Path, cell: str, ports: list[str], views) -> None:
    """The extracted `.subckt` line's port order against the reference's (`ports`), and, where
    `views` is given, the cell's CDL, LEF and Verilog port lists against it (ports.compare);
    `views` a ViewError: no verdict. Each difference is a finding naming the ports."""
    try:
        found = port_views.order_findings("the extraction", port_views.subckt_line(out, cell), ports)
    except port_views.ViewError as e:
        chk.errors, chk.no_verdict = max(1, chk.errors), True
        chk.detail.append(f"no extracted port list: {e}")
        return
    judged = "the extraction"
    if isinstance(views, port_views.ViewError):
        chk.errors, chk.no_verdict = max(1, chk.errors), True
        chk.detail.append(f"views not read: {views}")
    elif views is not None:
        found += port_views.compare(views, ports)
        judged += ", the CDL, the LEF and the Verilog"
    chk.errors += len(found)
    chk.detail += found or [f"port order {' '.join(ports)} in {judged}"]


def views_for(prof: Path, cells: list[str], wd: Path):
    """{cell: its views' ports} (ports.views_of), or the ViewError that stopped the reading."""
    try:
        return port_views.views_of(prof, cells, wd)
    except port_views.ViewError as e:
        return e


def judge(chk: Check, out: Path, ext: Path, cell: str, cdl: Path, wd: Path, magic_log: str,
          views=None, seconds_extract: float = 0.0) -> None:
    """netgen (or the device-less port check) on an extracted netlist; fills chk in place."""
    chk.seconds += seconds_extract
    ref = prepare(chk, cell, cdl)
    if ref is None:
        return
    cdl, ports = ref
    rep = wd / f"{cell}.lvs.out"; rep.unlink(missing_ok=True)
    nres = run(["netgen", "-batch", "lvs", f"{out} {cell}", f"{cdl} {cell}",
                str(finger_setup(wd)), str(rep)], wd / f"netgen_{cell}.log", cwd=wd)
    chk.seconds += nres.seconds
    verdict(chk, out, ext, cell, cdl, ports, rep, f"rc={nres.rc}, see {wd}/netgen_{cell}.log", magic_log)
    port_findings(chk, out, cell, ports, views[cell] if isinstance(views, dict) else views)


def judge_batch(jobs: list[tuple[Check, Path, Path, str, Path, str]], wd: Path, views=None) -> None:
    """judge() for many cells with ONE netgen process: jobs are (chk, netlist, .ext, cell,
    cdl, magic log of the cell). A Tcl script runs netgen's `lvs` once per cell, each into
    its own report wd/<cell>.lvs.out (netgen resets its setup per comparison: `permute
    default`, `property default` come first in the kit's setup file, which the finger setup
    sources); a comparison that throws is caught and the next one runs. Each cell's verdict
    is read from its own report. `views`: as judge() takes it ({cell: ports of its views}, a
    ViewError, or None where the caller judges no views: the .mag check)."""
    wd = Path(wd).resolve()
    wd.mkdir(parents=True, exist_ok=True)
    setup = finger_setup(wd)
    ready = []
    lines = []
    for chk, out, ext, cell, cdl, mlog in jobs:
        ref = prepare(chk, cell, cdl)
        if ref is None:
            continue
        rep = wd / f"{cell}.lvs.out"
        rep.unlink(missing_ok=True)
        ready.append((chk, out, ext, cell, ref[0], ref[1], rep, mlog))
        lines += [f'puts "NETGEN-BEGIN {cell}"',
                  f"if {{[catch {{lvs [list {tcl_str(out)} {cell}] [list {tcl_str(ref[0])} {cell}] "
                  f"{tcl_str(setup)} {tcl_str(rep)}}} err]}} {{ puts \"NETGEN-ERR {cell} $err\" }}",
                  f'puts "NETGEN-DONE {cell}"']
    if not ready:
        return
    script = wd / "lvs_batch.tcl"
    script.write_text("\n".join(lines + [f'puts "{END_MARK}"']) + "\n")
    nres = run(["netgen", "-batch", "source", str(script)], wd / "netgen_batch.log", cwd=wd)
    for chk, out, ext, cell, cdl, ports, rep, mlog in ready:
        chk.seconds += nres.seconds / len(ready)
        verdict(chk, out, ext, cell, cdl, ports, rep, f"rc={nres.rc}, see {nres.log_path}", mlog)
        port_findings(chk, out, cell, ports, views[cell] if isinstance(views, dict) else views)


def main(gds, cell, cdl, workdir, reports, profile) -> int:
    cdl = Path(cdl).resolve()
    wd = (Path(workdir) / cell).resolve()
    ext_dir = wd / "ext"; ext_dir.mkdir(parents=True, exist_ok=True)
    for f in ext_dir.glob("*"):
        f.unlink()
    out = wd / f"{cell}.spice"; out.unlink(missing_ok=True)
    chk = Check("lvs", "netgen", cell, profile)
    script = (EXTRACT.replace("@GDS@", tcl_str(Path(gds).resolve())).replace("@CELL@", cell)
              .replace("@EXT@", tcl_str(ext_dir)).replace("@OUT@", tcl_str(out))
              .replace("@VIEW_CDL@", tcl_str(Path(gds).resolve().parent / f"{cell}.cdl")))
    mres = run_magic(script, wd, "extract")
    chk.seconds = mres.seconds
    if not has_marker(mres.log) or not out.exists() or not (ext_dir / f"{cell}.ext").exists():
        chk.errors = 1
        chk.no_verdict = True
        chk.detail.append(f"extraction failed (marker/.ext/.spice missing), see {mres.log_path}")
        chk.finish(Path(reports))
        return 2
    # the cell's views are the ones beside its GDS
    judge(chk, out, ext_dir / f"{cell}.ext", cell, cdl, wd, mres.log,
          views=views_for(Path(gds).resolve().parent, [cell], wd / "views"))
    rc = chk.finish(Path(reports))
    # exit 1: netgen (or the port check) ran to its end and says no; 2: no verdict (an error)
    return 2 if chk.no_verdict else rc


def run_batch(cells: list[tuple[Path, str]], cdl_dir: Path, workdir: Path, profile: str) -> dict[str, Check]:
    """LVS of every (GDS, cell): one Magic session extracts them all, one netgen process
    compares them all; a Check per cell (not yet written)."""
    import klayout.db as db
    wd = Path(workdir).resolve()
    wd.mkdir(parents=True, exist_ok=True)
    checks = {cell: Check("lvs", "netgen", cell, profile) for _, cell in cells}
    # every GDS is read into the one session: a cell name in two of them would be one cell
    owner: dict[str, Path] = {}
    clash = set()
    for gds, cell in cells:
        lay = db.Layout(); lay.read(str(gds))
        for c in lay.each_cell():
            if owner.setdefault(c.name, gds) != gds:
                clash.add(cell)
    script = ["drc off", "gds readonly true"]
    script += [f"gds read {tcl_str(Path(g).resolve())}" for g in dict.fromkeys(g for g, _ in cells)]
    paths = {}
    for gds, cell in cells:
        d = wd / cell
        ext_dir = d / "ext"; ext_dir.mkdir(parents=True, exist_ok=True)
        for f in ext_dir.glob("*"):
            f.unlink()
        out = d / f"{cell}.spice"; out.unlink(missing_ok=True)
        paths[cell] = (out, ext_dir / f"{cell}.ext")
        script.append(EXTRACT_CELL.replace("@CELL@", cell).replace("@EXT@", tcl_str(ext_dir))
                      .replace("@OUT@", tcl_str(out))
                      .replace("@VIEW_CDL@", tcl_str(Path(gds).resolve().parent / f"{cell}.cdl")))
    mres = run_magic("\n".join(script), wd, "extract")
    jobs = []
    for _, cell in cells:
        chk = checks[cell]
        chk.seconds = mres.seconds / len(cells)
        sect = re.search(rf"^LVSX-BEGIN {re.escape(cell)}\n(.*?)^LVSX-DONE {re.escape(cell)}$", mres.log, re.M | re.S)
        body = sect.group(1) if sect else ""
        out, ext = paths[cell]
        if cell in clash or not has_marker(mres.log) or not sect or "LVSX-ERR" in body \
                or not out.exists() or not ext.exists():
            chk.errors, chk.no_verdict = 1, True
            why = "a cell name of its GDS is in another GDS of the batch" if cell in clash else \
                "; ".join(l for l in body.splitlines() if l.startswith("LVSX-ERR")) or "marker/.ext/.spice missing"
            chk.detail.append(f"extraction failed ({why}), see {mres.log_path}")
            continue
        jobs.append((chk, out, ext, cell, Path(cdl_dir) / f"{cell}.cdl", body))
    # each cell's views beside its GDS, read once per folder
    views: dict = {}
    for k, folder in enumerate(dict.fromkeys(Path(g).resolve().parent for g, _ in cells)):
        of = [c for g, c in cells if Path(g).resolve().parent == folder]
        got = views_for(folder, of, wd / "views" / str(k))
        views.update({c: got[c] if isinstance(got, dict) else got for c in of})
    judge_batch(jobs, wd / "netgen", views)
    return checks


def batch(prof: str, cdl_dir: str, workdir: str, reports: str, profile: str) -> int:
    prof_p = Path(prof).resolve()
    cells = [(prof_p / f"{c}.gds", c) for c in read_cells(prof_p)]
    rc = 0
    for chk in run_batch(cells, Path(cdl_dir).resolve(), Path(workdir), profile).values():
        rc |= chk.finish(Path(reports))
    return rc


if __name__ == "__main__":
    if sys.argv[1] == "--batch":
        sys.exit(batch(*sys.argv[2:7]))
    sys.exit(main(*sys.argv[1:7]))
