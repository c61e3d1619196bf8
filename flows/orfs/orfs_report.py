"""reports/orfs.md from the three stored mac16 runs of flows/orfs/orfs.py (kit, relaxed, minimum).

Every figure is this run's own, except the highest utilisation (HIGHEST: measured by
`make orfs-utilization`, a sweep make test does not repeat; the report's first line says so). What
differs run to run (seconds) goes to DIR/orfs-times.md only."""
from __future__ import annotations

import json
import re
import sys
from pathlib import Path

REPO = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(REPO / "flows/orfs"))
import orfs  # noqa: E402  (flows/orfs/orfs.py)

# Highest CORE_UTILIZATION (%) at which mac16 still places and routes, per run, and the step past it
# that fails (with ORFS's reason), from `make orfs-utilization` (orfs.py sweep, steps of UTIL_STEP); since
# the overlay ends every row with its endcap (wicktap__decap_3, flows/orfs/tapcell.tcl), the profiles'
# figures were probed again at their highest and the step past it (orfs.py probe: relaxed 75 fails,
# relaxed 70 and minimum 70 route; make test's probe-past runs give the reasons below).
# Not re-measured by make test (a sweep costs ~3 CPU minutes per step and run).
HIGHEST = {"kit": 75, "relaxed": 70, "minimum": 70}
PAST_REASON = {
    "kit": "80 %: DPL-0036 in 3_5_place_dp (detailed placement)",
    "relaxed": "75 %: DPL-0036 in 3_5_place_dp (detailed placement), with our endcap at both ends of every row "
               "(6 sites a row that the kit-only run, on the platform's tapcell.tcl, does not place)",
    "minimum": "75 %: DPL-0036 in 3_5_place_dp (detailed placement), with our endcap at both ends of every row "
               "(6 sites a row that the kit-only run, on the platform's tapcell.tcl, does not place)"}

KIT_LEF = orfs.block.KIT_LEF
SITE_UM = 0.46


def lef_sites(lef: Path) -> dict[str, int]:
    t = lef.read_text()
    return {m.group(1): round(float(m.group(2)) / SITE_UM)
            for m in re.finditer(r"^MACRO (\S+).*?^\s*SIZE ([\d.]+) BY", t, re.M | re.S)}


def ratio(a, b) -> str:
    if a is None or b is None or b == 0:
        return "-"
    return f"{a / b:.3f}"


def foot_total(p: str, cells: dict) -> str:
    """Extra sites of our cells placed in run P against the kit cells they replace (see the table)."""
    ours, kit = lef_sites(orfs.block.our_lef(p)), lef_sites(KIT_LEF)
    parts, tot = [], 0
    for c, n in sorted(cells[p].items()):
        m = re.match(r"^wicktap__(inv|nand2|nor2|aoi21|oai21)_(\d+)$", c)
        if not m:
            continue
        kc = {"aoi21": "a21oi", "oai21": "o21ai"}.get(m.group(1), m.group(1))
        k = kit.get(f"sky130_fd_sc_hd__{kc}_{m.group(2)}", 0)
        d = ours.get(c, 0) - k
        if d:
            parts.append(f"{c.replace('wicktap__', '')} {ours.get(c)} sites (the kit's {k}) x {n} placed")
            tot += d * n
    return (f"{tot:+d} sites: " + ", ".join(parts)) if parts else "+0 sites"


def load_runs(out: Path, runs, stage: str, flow: str) -> dict | None:
    """Each run's stored result (OUT/<run>/result.json), or None after an ERROR line: a run without
    one, or whose flow STAGE did not reach FLOW's final GDS (no figures)."""
    res = {}
    for r in runs:
        f = out / r / "result.json"
        if not f.exists():
            print(f"ERROR: no result {f}")
            return None
        res[r] = json.loads(f.read_text())
        if not res[r].get(stage, {}).get("ok") or "figures" not in res[r]:
            print(f"ERROR: run {r} did not reach {flow}'s final GDS (no figures)")
            return None
    return res


def write_report(out: Path, to: Path | None) -> int:
    res = load_runs(out, orfs.PROFILES, "orfs", "ORFS")
    if res is None:
        return 2
    fig = {p: res[p]["figures"] for p in res}
    cells = {p: res[p].get("cells", {}) for p in res}
    sta = {p: res[p].get("sta", {}).get("corners", {}) for p in res}

    def slack(p, c):
        v = sta[p].get(c, {}).get("setup_ns")
        return float(v) if v not in (None, "?") else None

    def row(p):
        f = fig[p]
        pw = f["power_W"]
        da = f["design_area"]
        n_std = sum(n for c, n in cells[p].items() if not re.search(r"__(tap|fill|decap)", c))
        h = HIGHEST[p]
        return [p, str(orfs.UTIL), f"{da[0]:.1f}" if da else "-", f"{da[1]:.1f}" if da else "-",
                f"{f['core'][2]:.1f}" if f["core"] else "-", f"{f['die_area_um2'][0]:.1f}" if f["die_area_um2"] else "-",
                str(n_std), f"{f['wirelength_um']:.0f}" if f["wirelength_um"] is not None else "-",
                *[f"{slack(p, c):.3f}" if slack(p, c) is not None else "-" for c in ("tt", "ss", "ff")],
                f"{f['orfs_wns']:.2f} / {f['orfs_tns']:.2f}" if f.get("orfs_wns") is not None else "-",
                f"{pw[3] * 1e3:.4f}" if pw else "-",
                f"{h} %" if h else "not swept"]

    L = ["# mac16 through OpenROAD-flow-scripts: kit cells only beside wicktap (highest utilisation: from "
         "`make orfs-utilization`, NOT rebuilt by make test, which re-runs only the step past it)", "",
         "Generated by `flows/orfs/orfs.py report` from the three runs of `make orfs` (part of `make test`, which "
         "rebuilds this file and compares it with the committed one). Design: `tests/cases/mac16.v` (8 x 8 bit "
         "product into a 16-bit accumulator, registered inputs, a 2-bit constant), `flows/orfs/mac16/` "
         "(20 ns clock, max fanout 10; ORFS is given tt limits of 0.5 ns slew and 0.035 pF, orfs.py ORFS_MARGIN), platform sky130hd as installed, "
         f"CORE_UTILIZATION {orfs.UTIL} %, PLACE_DENSITY 0.60. `kit`: the platform as it is; `relaxed` / `minimum`: "
         "the same config with `flows/orfs/wicktap.mk` included (our tap, ties, fillers + decaps, diode; the kit's "
         "inv/clkinv/nand2/nor2/a21oi/o21ai/conb DONT_USE). STA: OpenSTA on the kit Liberty (+ ours) at tt/ss/ff "
         "with OpenRCX SPEFs (nom/max/nom), worst setup slack; ORFS's own WNS/TNS at tt (6_finish.rpt); power at tt, "
         "nominal RC, OpenSTA's default activity. Run times: `build/orfs/orfs-times.md` (they differ run to run).", "",
         "## Runs", "",
         "| run | util % | cell area um2 | utilisation % | core area um2 | die area um2 | std cells | wirelength um | "
         "setup slack tt ns | ss ns | ff ns | ORFS WNS / TNS ns (tt) | power mW (tt) | highest util |",
         "|---|" + "---|" * 13]
    for p in orfs.PROFILES:
        L.append("| " + " | ".join(row(p)) + " |")
    L += ["", "## Against the kit (same design, same utilisation)", "",
          "Each cell `ours / kit` and the ratio.", "",
          "| profile | core area um2 | ratio core area | wirelength um | ratio wirelength | power mW | ratio power | "
          "ss setup slack ns | ratio ss slack |", "|---|" + "---|" * 8]
    k = fig["kit"]
    for p in ("relaxed", "minimum"):
        f = fig[p]
        L.append(f"| {p} | {f['core'][2]:.1f} / {k['core'][2]:.1f} | {ratio(f['core'][2], k['core'][2])} | "
                 f"{f['wirelength_um']:.0f} / {k['wirelength_um']:.0f} | {ratio(f['wirelength_um'], k['wirelength_um'])} | "
                 f"{f['power_W'][3] * 1e3:.4f} / {k['power_W'][3] * 1e3:.4f} | {ratio(f['power_W'][3], k['power_W'][3])} | "
                 f"{slack(p, 'ss'):.3f} / {slack('kit', 'ss'):.3f} | {ratio(slack(p, 'ss'), slack('kit', 'ss'))} |")
    # where wicktap is worse: each ratio past 1 (and ss slack below 1), named with its cause
    worse = []
    for p in ("relaxed", "minimum"):
        f = fig[p]
        ca, wl, pw = (f["core"][2] / k["core"][2], f["wirelength_um"] / k["wirelength_um"], f["power_W"][3] / k["power_W"][3])
        ss = slack(p, "ss") / slack("kit", "ss")
        da = f["design_area"][0] - k["design_area"][0]
        if ca > 1.0:
            worse.append(f"* {p}: core area x{ca:.3f} (at the same utilisation the core follows the cell area, "
                         f"{f['design_area'][0]:.1f} against {k['design_area'][0]:.1f} um2, {da:+.1f} um2): our cells "
                         "wider than the kit cells they replace, by the footprint table below "
                         f"({foot_total(p, cells)}); the rest is synthesis mapping around the kit cells "
                         "made DONT_USE (other kit cells and buffers). Target `orfs.core_area." + p + "` (docs/targets.tsv).")
        if wl > 1.0:
            worse.append(f"* {p}: wirelength x{wl:.3f}. Target `orfs.wirelength.{p}`.")
        if pw > 1.0:
            worse.append(f"* {p}: power x{pw:.3f}. Target `orfs.power.{p}`.")
        if ss < 1.0:
            worse.append(f"* {p}: ss setup slack x{ss:.3f}. Target `orfs.ss_slack.{p}`.")
        if HIGHEST[p] and HIGHEST["kit"] and HIGHEST[p] < HIGHEST["kit"]:
            worse.append(f"* {p}: highest utilisation {HIGHEST[p]} % against the kit's {HIGHEST['kit']} % "
                         f"({PAST_REASON[p]}). From the sweep, not re-measured by make test: no target.")
    L += ["", "## Where wicktap is worse than the kit", ""] + (worse or ["* nowhere in these figures."])
    # count per cell
    allc = sorted(set().union(*cells.values()), key=lambda c: (not c.startswith("wicktap__"), c))
    L += ["", "## Count per cell", "", "| cell | kit | relaxed | minimum |", "|---|---|---|---|"]
    for c in allc:
        L.append(f"| {c} | " + " | ".join(str(cells[p].get(c, 0)) for p in orfs.PROFILES) + " |")
    # why: our logic cells' footprints against the kit cells they replace, x the count placed
    kit_sites = lef_sites(KIT_LEF)
    L += ["", "## Why: footprints of the cells that replace the kit's", "",
          "Sites (0.46 um) of each of our cells placed, beside the kit cell of the same function and drive "
          "(LEF SIZE), times the count placed; `extra sites` = count x (ours - kit). The kit run maps the same "
          "logic onto other kit cells as well (a21oi/o21ai/nand2/nor2 are DONT_USE in our runs: synthesis "
          "restructures around them), so the cell areas above differ by more than this table.", ""]
    for p in ("relaxed", "minimum"):
        ours = lef_sites(orfs.block.our_lef(p))
        L += [f"### {p}", "", "| our cell | sites | kit cell | kit sites | placed | extra sites |", "|---|---|---|---|---|---|"]
        tot = 0
        for c in sorted(cells[p]):
            m = re.match(r"^wicktap__(inv|nand2|nor2|aoi21|oai21|tiehi|tielo|tap)_(\d+)$", c)
            if not m:
                continue
            kc = {"aoi21": "a21oi", "oai21": "o21ai", "tiehi": "conb", "tielo": "conb",
                  "tap": "tapvpwrvgnd"}.get(m.group(1), m.group(1))
            kn = f"sky130_fd_sc_hd__{kc}_{1 if kc in ('conb', 'tapvpwrvgnd') else m.group(2)}"
            n = cells[p][c]
            extra = n * (ours.get(c, 0) - kit_sites.get(kn, 0))
            tot += extra
            L.append(f"| {c} | {ours.get(c, '?')} | {kn.replace('sky130_fd_sc_hd__', '')} | {kit_sites.get(kn, '?')} | "
                     f"{n} | {extra:+d} |")
        L += [f"| total | | | | | {tot:+d} ({tot * SITE_UM * 2.72:+.1f} um2) |", ""]
    # utilisation sweep
    L += ["## Highest utilisation", "",
          f"The highest CORE_UTILIZATION (steps of {orfs.UTIL_STEP} %) at which the run still places and routes "
          "to the final GDS with no route violation, and why the next step fails (`make orfs-utilization`). "
          "CORE_UTILIZATION is the floorplan's figure over the synthesised cells; ORFS's buffering to the tt limits "
          "(orfs.py ORFS_MARGIN) and the taps add 15-20 points before routing. "
          "Not re-measured by `make test` (each step is a full ORFS run): it re-runs only the step past the highest, "
          "which must fail with ORFS's own ERROR (`fault-orfs-util-past-<run>-caught`); not in the unmet list.", "",
          "| run | highest util | next step fails because |", "|---|---|---|"]
    for p in orfs.PROFILES:
        L.append(f"| {p} | {HIGHEST[p] if HIGHEST[p] else 'not swept'} | {PAST_REASON[p] or '-'} |")
    text = "\n".join(L) + "\n"
    dest = to or REPO / "reports/orfs.md"
    dest.parent.mkdir(parents=True, exist_ok=True)
    dest.write_text(text)
    # build-only: the seconds
    T = ["# mac16 ORFS run times (this run; not committed)", "",
         "| run | ORFS wall s | ORFS CPU s | checks wall s | stages (ORFS logs, s) |", "|---|---|---|---|---|"]
    for p in orfs.PROFILES:
        st = res[p].get("stage_seconds", {})
        o = res[p].get("orfs", {})
        chk = sum(v["wall"] for k, v in st.items() if k != "orfs")
        T.append(f"| {p} | {o.get('seconds', '?')} | {o.get('cpu', '?')} | {chk:.1f} | " +
                 ", ".join(f"{k} {v}" for k, v in res[p].get("orfs_timing", {}).items()) + " |")
    (out / "orfs-times.md").write_text("\n".join(T) + "\n")
    print(f"ORFS-REPORT {dest}")
    return 0
