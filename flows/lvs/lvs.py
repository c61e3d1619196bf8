#!/usr/bin/env python3
"""LVS of one cell: Magic extraction from its GDS, netgen against the hand-written CDL.

Usage: $PYTHON_EXE flows/lvs/lvs.py GDS CELL CDL WORKDIR REPORTS PROFILE
       $PYTHON_EXE flows/lvs/lvs.py --batch BUILD/PROFILE CDL_DIR WORKDIR REPORTS PROFILE
 * cells with devices: pass only on netgen "Final result: Circuits/Netlists match uniquely."
 * device-less cells (netgen: "no elements ... Not checked"): a connectivity check on the
   Magic .ext instead ("ports" tool), see check_ports().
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

# One cell of a batch extraction: a failure is reported and the next cell goes on; the
# done-marker line comes after the last step, so a cell without it did not finish.
# the extraction of one loaded cell, in both scripts below
EXTRACT_STEPS = MAGIC_LVS_EXTRACT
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

PASS_RE = re.compile(r"^Final result:\s+(Circuits|Netlists) match uniquely\.\s*$", re.M)
PROP_RE = re.compile(r"Property errors were found|with property errors", re.M)
NOTCHK_RE = re.compile(r"has no elements and/or nodes\.\s+Not checked", re.M)
# sky130A extract style: order of the area/perimeter pairs on .ext node lines
RESISTCLASSES_PREFIX = "4400000 2200000 950000 3050000 120000 197000 114000 191000"
WELL_DIFF_CLASSES = {0: "pwell", 1: "dnwell", 2: "nwell", 3: "rpw", 4: "ndiff/nsd",
                     5: "pdiff/psd", 6: "mvndiff", 7: "mvpdiff"}


def cdl_ports(cdl: Path, cell: str) -> list[str]:
    for line in cdl.read_text().splitlines():
        f = line.split()
        if len(f) >= 2 and f[0].lower() == ".subckt" and f[1] == cell:
            return f[2:]
    raise SystemExit(f"{cdl}: no .SUBCKT {cell}")


def cdl_has_devices(cdl: Path) -> bool:
    return any(l.strip()[:1].upper() in "XM" and not l.startswith("*")
               for l in cdl.read_text().splitlines() if l.strip())


def check_ports(ext: Path, spice: Path, cell: str, want: list[str], magic_log: str) -> list[str]:
    """Connectivity of a device-less cell from Magic's .ext. Returns a list of errors.

    The hand CDL's port list says: exactly these ports, each its own net.  So
      1. the .subckt port set == CDL port set;
      2. every CDL port has a `port` line AND its own node (a port whose label landed on
         another port's net leaves no node of its own; Magic also warns "shorted");
      3. no node other than the port nodes carries well or diffusion area (an nwell or
         tap that lost its contacts becomes such an orphan node), and the substrate node
         is a port net.  Floating poly/metal-only nodes (dummy poly) are allowed.
    """
    errs = []
    sub = next((l.split()[2:] for l in spice.read_text().splitlines()
                if l.lower().startswith(".subckt") and l.split()[1] == cell), None)
    if sub is None:
        return [f"no .subckt {cell} in {spice}"]
    if sorted(sub) != sorted(want):
        errs.append(f"port set: layout={sorted(sub)} cdl={sorted(want)}")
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
        return cdl, cdl_ports(cdl, cell)
    except SystemExit as e:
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
    elif PASS_RE.search(report) and not PROP_RE.search(report):
        chk.detail.append(f"{final[-1]} (vs {cdl.name})")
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
                                    if re.search(r"mismatch|[Pp]roperty|do not match|failed|\bvs\.|width|\bw\b", l)][:16]
        chk.detail.append(f"report: {rep}")


def judge(chk: Check, out: Path, ext: Path, cell: str, cdl: Path, wd: Path, magic_log: str,
          seconds_extract: float = 0.0) -> None:
    """netgen (or the device-less port check) on an extracted netlist; fills chk in place."""
    chk.seconds += seconds_extract
    ref = prepare(chk, cell, cdl)
    if ref is None:
        return
    cdl, ports = ref
    rep = wd / f"{cell}.lvs.out"; rep.unlink(missing_ok=True)
    nres = run(["netgen", "-batch", "lvs", f"{out} {cell}", f"{cdl} {cell}",
                str(NETGEN_SETUP), str(rep)], wd / f"netgen_{cell}.log", cwd=wd)
    chk.seconds += nres.seconds
    verdict(chk, out, ext, cell, cdl, ports, rep, f"rc={nres.rc}, see {wd}/netgen_{cell}.log", magic_log)


def judge_batch(jobs: list[tuple[Check, Path, Path, str, Path, str]], wd: Path) -> None:
    """judge() for many cells with ONE netgen process: jobs are (chk, netlist, .ext, cell,
    cdl, magic log of the cell). A Tcl script runs netgen's `lvs` once per cell, each into
    its own report wd/<cell>.lvs.out (netgen resets its setup per comparison: `permute
    default`, `property default` come first in the kit's setup file); a comparison that
    throws is caught and the next one runs. Each cell's verdict is read from its own report."""
    wd = Path(wd).resolve()
    wd.mkdir(parents=True, exist_ok=True)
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
                  f"{tcl_str(NETGEN_SETUP)} {tcl_str(rep)}}} err]}} {{ puts \"NETGEN-ERR {cell} $err\" }}",
                  f'puts "NETGEN-DONE {cell}"']
    if not ready:
        return
    script = wd / "lvs_batch.tcl"
    script.write_text("\n".join(lines + [f'puts "{END_MARK}"']) + "\n")
    nres = run(["netgen", "-batch", "source", str(script)], wd / "netgen_batch.log", cwd=wd)
    for chk, out, ext, cell, cdl, ports, rep, mlog in ready:
        chk.seconds += nres.seconds / len(ready)
        verdict(chk, out, ext, cell, cdl, ports, rep, f"rc={nres.rc}, see {nres.log_path}", mlog)


def main(gds, cell, cdl, workdir, reports, profile) -> int:
    cdl = Path(cdl).resolve()
    wd = (Path(workdir) / cell).resolve()
    ext_dir = wd / "ext"; ext_dir.mkdir(parents=True, exist_ok=True)
    for f in ext_dir.glob("*"):
        f.unlink()
    out = wd / f"{cell}.spice"; out.unlink(missing_ok=True)
    chk = Check("lvs", "netgen", cell, profile)
    script = (EXTRACT.replace("@GDS@", tcl_str(Path(gds).resolve())).replace("@CELL@", cell)
              .replace("@EXT@", tcl_str(ext_dir)).replace("@OUT@", tcl_str(out)))
    mres = run_magic(script, wd, "extract")
    chk.seconds = mres.seconds
    if not has_marker(mres.log) or not out.exists() or not (ext_dir / f"{cell}.ext").exists():
        chk.errors = 1
        chk.no_verdict = True
        chk.detail.append(f"extraction failed (marker/.ext/.spice missing), see {mres.log_path}")
        chk.finish(Path(reports))
        return 2
    judge(chk, out, ext_dir / f"{cell}.ext", cell, cdl, wd, mres.log)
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
                      .replace("@OUT@", tcl_str(out)))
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
    judge_batch(jobs, wd / "netgen")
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
