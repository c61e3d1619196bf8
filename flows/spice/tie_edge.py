#!/usr/bin/env python3
"""Just-past / just-inside copies of a tie-level measurement (issue 17).

Usage: $PYTHON_EXE flows/spice/tie_edge.py LOG OUT CORNER CELL VARIANT past|inside

LOG is the sign-off's ngspice output of the tie bench (flows/spice/bench.py, WORKDIR/CORNER/
ngspice.log). OUT is a copy of it in which the level of one output (CELL's extracted VARIANT,
c or rc) is moved to 1 mV beyond the bench's limit (past: a tie-hi 1 mV below VDD - MARGIN x VDD,
a tie-lo 1 mV above MARGIN x VDD) or 1 mV inside it. The limit is the bench's own (bench.CORNERS,
bench.MARGIN); `bench.py ... --from-log OUT` then judges the copy with its real verdict code.
"""
from __future__ import annotations

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import bench  # noqa: E402

STEP_V = 1e-3     # 1 mV beyond / inside the limit


def main(log, out, corner, cell, var, where) -> int:
    _, vdd = bench.CORNERS[corner]
    hi = "__tiehi_" in cell
    lim = bench.limit(vdd, hi, cell)
    # past: on the failing side of the limit; a tie-hi fails below it, a tie-lo above it
    sign = {"past": -1, "inside": 1}[where] * (1 if hi else -1)
    new = lim + sign * STEP_V
    node = f"o_{cell}_{var}"
    text = Path(log).read_text()
    pat = re.compile(rf"^LEVEL {re.escape(node)} (\S+)\s*$", re.M)
    m = pat.findall(text)
    if len(m) != 1:
        print(f"TIE-EDGE: {len(m)} LEVEL lines for {node} in {log} (want 1)")
        return 2
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text(pat.sub(f"LEVEL {node} {new:.6f}", text))
    print(f"TIE-EDGE {cell} {var} {corner}: measured {float(m[0]):.6f} V -> {new:.6f} V, "
          f"{'1 mV past' if where == 'past' else '1 mV inside'} the limit {'>=' if hi else '<='} {lim:.6f} V "
          f"({bench.MARGIN * 100:g} % of VDD {vdd} V)")
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 7 or sys.argv[6] not in ("past", "inside"):
        print(__doc__.split("\n\n")[1])
        sys.exit(2)
    sys.exit(main(*sys.argv[1:]))
