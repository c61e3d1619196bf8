#!/usr/bin/env python3
"""Magic DRC, style drc(full), on the *flattened* top cell of a GDS.

Usage: $PYTHON_EXE flows/drc/magic_drc.py GDS TOP WORKDIR REPORTS PROFILE
       $PYTHON_EXE flows/drc/magic_drc.py --batch LAYOUTS.gds LAYOUTS.tsv WORKDIR REPORTS PROFILE
Prints `DRC magic <top> errors=N PASS|FAIL` and CHECK-COMPLETE; exit 1 if N>0 (a FAIL, its rules
listed). Magic's end marker, count or full style missing, or the top cell not loaded: no verdict,
an ERROR (`DRC magic <top> ERROR: no verdict`, no CHECK-COMPLETE, exit 2).
N = `drc list count total` on the flattened copy (judging the hierarchy would show the
lone-cell nwell.4/LU errors of kit subcells, see toolchain notes).

--batch: ONE Magic session over the batch layout of flows/drc/build_layouts.py (top `layouts`,
every layout an instance, GAP_UM apart; LAYOUTS.tsv gives each instance's box). Each instance
is flattened and checked on its own, in turn -- the single run's recipe, so its count is what a
run on that layout alone counts -- and gets its own record `drc/magic/<layout>`. A rule box
that is not inside its instance's box is not dropped: every record of the run then has no
verdict.
"""
from __future__ import annotations

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "lib"))
from flowlib import Check, finish_all, run_magic, has_marker, tcl_str  # noqa: E402

SCRIPT = """\
drc off
gds readonly true
gds read @GDS@
if {[lsearch -exact [cellname list top] @TOP@] < 0} {
  puts "MAGIC-DRC-NOTOP @TOP@ not in [cellname list top]"
  quit -noprompt
}
load @TOP@
flatten @TOP@_flat
load @TOP@_flat
select top cell
drc style drc(full)
drc style
puts "MAGIC-DRC-BBOX [box values]"
drc check
drc catchup
puts "MAGIC-DRC-COUNT [drc list count total]"
set s [cif scale out]
foreach {why boxes} [drc listall why] {
  set locs {}
  foreach b [lrange $boxes 0 4] {
    lappend locs [join [lmap v $b {format %.3f [expr {$v*$s}]}] ,]
  }
  puts "MAGIC-DRC-RULE [llength $boxes] :: $why :: [join $locs " "]"
}
"""

# The batch: the single run's recipe for every layout of the batch top in turn, in one
# session -- each instance flattened on its own, drc(full), `drc list count total` on that
# flat copy; its rule boxes (listed only where the count is not 0: `drc listall why` checks the
# area again) printed in um, for the check that each lies in its own instance's box.
# `gds drccheck false`: the cells read are not queued for checking -- otherwise the first
# `drc catchup` checks every cell of the batch GDS and the whole batch top hierarchically (21 s
# of the minimum profile's 49); each flattened copy is queued by its own `drc check`.
BATCH_SCRIPT = """\
drc off
gds readonly true
gds drccheck false
gds read @GDS@
if {[lsearch -exact [cellname list top] @TOP@] < 0} {
  puts "MAGIC-DRC-NOTOP @TOP@ not in [cellname list top]"
  quit -noprompt
}
drc style drc(full)
drc style
set s [cif scale out]
proc um {b s} { return [join [lmap v $b {format %.3f [expr {$v*$s}]}] ,] }
foreach lay [cellname list children @TOP@] {
  puts "MAGIC-DRC-BEGIN $lay"
  if {[catch {
    load $lay
    flatten ${lay}_flat
    load ${lay}_flat
    select top cell
    puts "MAGIC-DRC-BBOX [box values]"
    set us [lindex [time { drc check; drc catchup }] 0]
    set n [drc list count total]
    puts "MAGIC-DRC-COUNT $n"
    puts "MAGIC-DRC-US $us"
    if {$n > 0} {
      foreach {why boxes} [drc listall why] {
        foreach b $boxes { puts "MAGIC-DRC-WHYBOX [um $b $s] :: $why" }
      }
    }
  } err]} {
    puts "MAGIC-DRC-ERR $err"
  }
  puts "MAGIC-DRC-DONE $lay"
}
"""


def main(gds: str, top: str, workdir: str, reports: str, profile: str) -> int:
    wd = Path(workdir) / f"magic_{top}"
    chk = Check("drc", "magic", top, profile)
    res = run_magic(SCRIPT.replace("@GDS@", tcl_str(Path(gds).resolve())).replace("@TOP@", top), wd, "drc")
    chk.seconds = res.seconds
    m = re.search(r"^MAGIC-DRC-COUNT (\d+)\s*$", res.log, re.M)
    style_ok = 'The current style is "drc(full)".' in res.log
    bb = re.search(r"^MAGIC-DRC-BBOX (-?\d+) (-?\d+) (-?\d+) (-?\d+)", res.log, re.M)
    if bb is None or int(bb.group(3)) <= int(bb.group(1)) or int(bb.group(4)) <= int(bb.group(2)):
        m = None          # top cell missing or empty: no verdict
    # no verdict: the check's ERROR (exit 2, no CHECK-COMPLETE line), never a FAIL
    if not has_marker(res.log) or m is None or not style_ok:
        return chk.error_exit(Path(reports), [f"no DRC verdict (top missing/empty, end marker, count or full "
                                               f"style absent) in {res.log_path} (rc={res.rc})"])
    if re.search(r"Couldn't find cell|No cell named|cell .* not found", res.log, re.I):
        return chk.error_exit(Path(reports), [f"cell not loaded, see {res.log_path}"])
    chk.errors = int(m.group(1))
    for line in res.log.splitlines():
        if line.startswith("MAGIC-DRC-RULE "):
            n, why, locs = line[len("MAGIC-DRC-RULE "):].split(" :: ", 2)
            chk.detail.append(f"{why}  x{n} boxes  @um(x1,y1,x2,y2) {locs}")
    if chk.errors and not chk.detail:
        chk.detail.append("count > 0 but no rule list")
    chk.ok = True
    return chk.finish(Path(reports))


# ------------------------------------------------------------------ the batch
def nm(text: str) -> tuple[int, ...]:
    """'1.230,-0.480,...' (um, 3 decimals) -> (1230, -480, ...) nm."""
    return tuple(round(float(v) * 1000) for v in text.split(","))


def inside(box: tuple[int, int, int, int], lim: tuple[int, int, int, int]) -> bool:
    return lim[0] <= box[0] and lim[1] <= box[1] and box[2] <= lim[2] and box[3] <= lim[3]


def run_batch(gds: Path, tsv: Path, workdir: Path, profile: str, top: str = "layouts",
              verify: bool = True) -> dict[str, Check]:
    """One Magic session over the batch layout: every instance of the top flattened and
    checked on its own, exactly as a run on that layout alone; a Check per layout of `tsv`
    (not yet written). Each rule box must lie in its own instance's box (layouts.tsv, in the
    layout's coordinates); one that does not leaves every record without a verdict.
    `verify`: the table must be what the GDS places (build_layouts.verify_batch); off only for
    the test that a marker outside every box is never dropped (attribution.py stray)."""
    sys.path.insert(0, str(Path(__file__).resolve().parent))
    from build_layouts import read_boxes, verify_batch
    layouts = read_boxes(tsv)
    checks = {name: Check("drc", "magic", name, profile) for name, _, _ in layouts}
    wd = Path(workdir) / "magic_batch"
    res = run_magic(BATCH_SCRIPT.replace("@GDS@", tcl_str(Path(gds).resolve())).replace("@TOP@", top), wd, "drc")
    log = res.log
    for c in checks.values():
        c.seconds = res.seconds / len(checks)

    def no_verdict(which, why: str) -> None:
        for c in which:
            c.errors, c.no_verdict = max(1, c.errors), True
            c.detail.append(f"{why} ({res.log_path}, rc={res.rc})")

    if not has_marker(log) or 'The current style is "drc(full)".' not in log or "MAGIC-DRC-NOTOP" in log:
        no_verdict(checks.values(), "no DRC verdict (batch top missing, end marker or full style absent)")
        return checks
    wrong = verify_batch(Path(gds), Path(tsv), top) if verify else []
    if wrong:
        no_verdict(checks.values(), f"{tsv.name} is not what {Path(gds).name} places: " + "; ".join(wrong[:3]))
        return checks
    sections = dict(re.findall(r"^MAGIC-DRC-BEGIN (\S+)\n(.*?)^MAGIC-DRC-DONE \1$", log, re.M | re.S))
    if set(sections) != set(checks):
        no_verdict(checks.values(), f"the batch top's instances {sorted(sections)[:3]}... are not the layouts of {tsv.name}")
        return checks
    stray = []
    for name, (x1, y1, x2, y2), (dx, dy) in layouts:
        c, body = checks[name], sections[name]
        m = re.search(r"^MAGIC-DRC-COUNT (\d+)\s*$", body, re.M)
        bb = re.search(r"^MAGIC-DRC-BBOX (-?\d+) (-?\d+) (-?\d+) (-?\d+)", body, re.M)
        if "MAGIC-DRC-ERR" in body or m is None or bb is None \
                or int(bb.group(3)) <= int(bb.group(1)) or int(bb.group(4)) <= int(bb.group(2)):
            no_verdict([c], "no DRC verdict for this layout (Magic error, empty layout or count missing: "
                       + "; ".join(re.findall(r"^MAGIC-DRC-ERR (.*)$", body, re.M))[:200] + ")")
            continue
        if re.search(r"Couldn't find cell|No cell named|cell .* not found", body, re.I):
            no_verdict([c], "cell not loaded")
            continue
        c.errors = int(m.group(1))
        us = re.search(r"^MAGIC-DRC-US (\d+)", body, re.M)
        if us:
            c.seconds = int(us.group(1)) / 1e6
        own = (x1 - dx, y1 - dy, x2 - dx, y2 - dy)      # its instance box, in its own coordinates
        per_rule: dict[str, list[str]] = {}
        for b, why in re.findall(r"^MAGIC-DRC-WHYBOX (\S+) :: (.*)$", body, re.M):
            if not inside(nm(b), own):
                stray.append(f"{name}: box {b} ({why})")
            per_rule.setdefault(why, []).append(b)
        for why, locs in per_rule.items():
            c.detail.append(f"{why}  x{len(locs)} boxes  @um(x1,y1,x2,y2) {' '.join(locs[:5])}")
        if c.errors and not c.detail:
            c.detail.append("count > 0 but no rule list")
        c.ok = True
    # a layout's seconds: its own DRC (check + catchup), plus an equal share of the rest of the
    # session (start-up, GDS read, flattening, listing), so that they add up to the session
    timed = [c for name, c in checks.items() if re.search(r"^MAGIC-DRC-US ", sections.get(name, ""), re.M)]
    if len(timed) == len(checks):
        rest = max(0.0, res.seconds - sum(c.seconds for c in timed)) / len(checks)
        for c in timed:
            c.seconds += rest
    if stray:
        no_verdict(checks.values(), f"{len(stray)} marker(s) inside no layout's box of {tsv.name}, e.g. "
                   + "; ".join(stray[:3]))
    return checks


def batch(gds: str, tsv: str, workdir: str, reports: str, profile: str) -> int:
    from build_layouts import write_outcomes
    from edges import names as planted
    checks = run_batch(Path(gds), Path(tsv), Path(workdir), profile)
    write_outcomes(checks.values(), Path(reports))
    # the planted rows (flows/drc/edges.py) are judged after the sign-off, one of them must fail
    finish_all([c for n, c in checks.items() if n in planted()], Path(reports))
    return finish_all([c for n, c in checks.items() if n not in planted()], Path(reports))


if __name__ == "__main__":
    if sys.argv[1] == "--batch":
        sys.exit(batch(*sys.argv[2:7]))
    sys.exit(main(*sys.argv[1:6]))
