#!/usr/bin/env python3
"""Sign-off summary: collect the per-check JSON records, compare with the expected set.

Usage: $PYTHON_EXE flows/summary.py start REPORTS            (clear old records, stamp start)
       $PYTHON_EXE flows/summary.py report REPORTS BUILD PROFILE...
Writes REPORTS/signoff.md, prints it, exits 1 if any check failed or is missing.
A missing record (check never ran or died before its marker) counts as failed.
The last line is exactly "N passed, M failed".
"""
from __future__ import annotations

import json
import shutil
import sys
import time
from collections import defaultdict
from pathlib import Path

FLOWS = Path(__file__).resolve().parent
sys.path[:0] = [str(FLOWS / "lib"), str(FLOWS / "drc"), str(FLOWS / "faults")]
from flowlib import read_cells  # noqa: E402
from build_layouts import layout_names  # noqa: E402
from faults import targets, table  # noqa: E402

CORNERS = ("tt", "ss")


def expected(build: Path, profile: str) -> list[tuple[str, str, str]]:
    """(stage, tool or '*', target) for every check the sign-off must produce."""
    cells = read_cells(build / profile)
    # the cells the level bench simulates (flows/spice/pex.py level_cells): ties and the spare cluster
    ties = [c for c in cells if "__tiehi_" in c or "__tielo_" in c or "__spare_" in c]
    exp = [("drc", t, l) for l in layout_names(cells) for t in ("magic", "klayout")]
    exp += [("lvs", "*", c) for c in cells]
    exp += [("mag", "magview", c) for c in cells]
    exp += [("spice", "pex", c) for c in ties] + [("spice", "ngspice", k) for k in CORNERS]
    exp += [("faults", "harness", c) for c in targets(cells, profile)]
    return exp


def main() -> int:
    mode, rep = sys.argv[1], Path(sys.argv[2])
    if mode == "start":
        for d in rep.glob("*/checks"):
            shutil.rmtree(d)
        # the catch tables too: an earlier run's must never stand for this one's (make test
        # compares faults-short.md with the committed reports/faults.md)
        for f in ("faults.md", "faults-short.md"):
            (rep / f).unlink(missing_ok=True)
        rep.mkdir(parents=True, exist_ok=True)
        (rep / ".signoff_start").write_text(str(time.time()))
        return 0
    build, profiles = Path(sys.argv[3]), sys.argv[4:]
    t_start = float((rep / ".signoff_start").read_text()) if (rep / ".signoff_start").exists() else time.time()
    wall = time.time() - t_start
    stats = defaultdict(lambda: [0, 0, 0, 0.0])       # (profile, stage, tool) -> pass, fail, errors, s
    problems, cells_checked, spice_tables = [], {}, []
    spans = defaultdict(lambda: [float("inf"), 0.0, 0.0, 0])   # stage -> first start, last end, cpu s, n
    for p in profiles:
        recs = {}
        for f in (rep / p / "checks").glob("*.json"):
            r = json.loads(f.read_text())
            recs[(r["stage"], r["tool"], r["target"])] = r
        cells_checked[p] = len(read_cells(build / p))
        for stage, tool, target in expected(build, p):
            r = next((v for (s, t, g), v in recs.items()
                      if s == stage and g == target and (tool == "*" or t == tool)), None)
            key = (p, stage, tool if r is None else r["tool"])
            if r is None:
                stats[key][1] += 1
                problems.append(f"[{p}] {stage}/{tool}/{target}: MISSING (no completion record)")
                continue
            sp = spans[stage]
            if r.get("finished"):
                sp[0] = min(sp[0], r["finished"] - r["seconds"]); sp[1] = max(sp[1], r["finished"])
            sp[2] += r["seconds"]; sp[3] += 1
            st = stats[key]
            st[0 if r["ok"] else 1] += 1
            st[2] += r["errors"]; st[3] += r["seconds"]
            if not r["ok"]:
                problems.append(f"[{p}] {stage}/{r['tool']}/{target}: errors={r['errors']}")
                problems += [f"      {d}" for d in r["detail"][:12]]
        for k in CORNERS:
            t = build / "signoff" / p / "spice" / k / "levels.md"
            if t.exists():
                spice_tables.append(t.read_text())
    npass = sum(v[0] for v in stats.values()); nfail = sum(v[1] for v in stats.values())
    lines = ["# wicktap sign-off", "",
             f"profiles: {' '.join(profiles)}; cells checked: "
             + ", ".join(f"{p} {n}" for p, n in cells_checked.items())
             + f"; wall {wall:.0f} s (stage seconds below are summed per-check run times)", "",
             "| profile | stage | tool | checks | passed | failed | errors found | seconds |",
             "|---|---|---|---|---|---|---|---|"]
    for (p, stage, tool), (a, b, e, s) in sorted(stats.items()):
        lines.append(f"| {p} | {stage} | {tool} | {a + b} | {a} | {b} | {e} | {s:.1f} |")
    timing = [f"TIMING {stage}: {n} checks, wall span {max(0.0, b - a) if n and b else 0:.1f} s "
              f"(first start to last end, overlapping other stages under -j), tool time {cpu:.1f} s"
              for stage, (a, b, cpu, n) in sorted(spans.items())]
    lines += ["", "## timing per stage", "", "```"] + timing + [f"TIMING sign-off total wall {wall:.1f} s", "```", ""]
    table(rep, rep / "faults.md", rep / "faults-short.md", profiles)
    lines += [f"fault catch table: {rep / 'faults.md'} (short copy for reports/faults.md: {rep / 'faults-short.md'})", ""]
    lines += spice_tables
    if problems:
        lines += ["## failures", "", "```"] + problems + ["```", ""]
    lines.append(f"{npass} passed, {nfail} failed")
    text = "\n".join(lines) + "\n"
    (rep / "signoff.md").write_text(text)
    print(text, end="")
    return 1 if nfail or npass == 0 else 0


if __name__ == "__main__":
    sys.exit(main())
