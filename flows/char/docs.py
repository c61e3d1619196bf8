#!/usr/bin/env python3
"""Datasheets (lib/datasheets/<cell>.md + small PNGs) and reports/char.md from the committed
Liberty (lib/<profile>/), the characterization stats (BUILD/char/<profile>/char/*.stats), the kit's
Liberty and the redundancy report.

Usage: $PYTHON_EXE flows/char/docs.py BUILD REDUNDANCY.md PROFILE... [--out CHAR_MD DATASHEETS_DIR]
         (--out: where char.md and the datasheets go, default reports/char.md and lib/datasheets/;
         `make test` rebuilds them into BUILD and compares them with the committed ones. What differs
         run to run, the runs' seconds, goes to BUILD/reports/char-times.md, never to char.md)
       $PYTHON_EXE flows/char/docs.py --check BUILD DATASHEETS_DIR PROFILE...
         (every cell of every profile has a datasheet whose area line matches the LEF, and every
         decap's capacitance lines match the published insert_decap lists)
       $PYTHON_EXE flows/char/docs.py --decap-caps DATASHEETS_DIR PROFILE...
         (rewrites only the decaps' capacitance lines from the published lists: `make decap-caps`,
         which needs no characterization run)
"""
from __future__ import annotations

import os
import re
import struct
import sys
import zlib
from decimal import Decimal
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import char  # noqa: E402
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "decap"))
import caps  # noqa: E402

REPO = Path(__file__).resolve().parents[2]
KIT_LIB = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/lib"
CORNERS = ["tt_025C_1v80", "ss_100C_1v60", "ff_n40C_1v95"]
OP_SLEW, OP_LOAD, KIT_FAMILY = char.OP_SLEW, char.OP_LOAD, char.KIT_FAMILY
KIT_DECAPS = [3, 4, 6, 8, 12]


def kit_cell(cell: str) -> str | None:
    fam, n = char.parse_name(cell)
    if fam in KIT_FAMILY:
        return f"sky130_fd_sc_hd__{KIT_FAMILY[fam]}_{n}"
    if fam in ("tiehi", "tielo"):
        return "sky130_fd_sc_hd__conb_1"
    if fam == "decap":
        return f"sky130_fd_sc_hd__decap_{min(KIT_DECAPS, key=lambda k: (abs(k - n), k))}"
    if fam == "diode":
        return "sky130_fd_sc_hd__diode_2"
    return None


# ------------------------------------------------------------------ tiny PNG writer + plot
def png(path: Path, img: np.ndarray):
    """img: HxWx3 uint8."""
    h, w, _ = img.shape
    raw = b"".join(b"\x00" + img[y].tobytes() for y in range(h))
    def chunk(t, d):
        return struct.pack(">I", len(d)) + t + d + struct.pack(">I", zlib.crc32(t + d) & 0xFFFFFFFF)
    path.write_bytes(b"\x89PNG\r\n\x1a\n" + chunk(b"IHDR", struct.pack(">IIBBBBB", w, h, 8, 2, 0, 0, 0))
                     + chunk(b"IDAT", zlib.compress(raw, 9)) + chunk(b"IEND", b""))


def plot(path: Path, series, xmax, ymax, w=320, h=200):
    """Lines (x, y, rgb) on white, axes from 0; grid lines every quarter of the range."""
    img = np.full((h, w, 3), 255, np.uint8)
    m = 20
    def px(x, y):
        return m + (x / xmax) * (w - 2 * m), h - m - (y / ymax) * (h - 2 * m)
    for q in range(1, 5):
        gx = int(round(m + q / 4 * (w - 2 * m))); gy = int(round(h - m - q / 4 * (h - 2 * m)))
        img[m:h - m, gx] = 225; img[gy, m:w - m] = 225
    img[h - m, m:w - m + 1] = 0; img[m:h - m + 1, m] = 0
    for xs, ys, rgb in series:
        pts = [px(x, y) for x, y in zip(xs, ys)]
        for (x0, y0), (x1, y1) in zip(pts, pts[1:]):
            n = int(max(abs(x1 - x0), abs(y1 - y0))) * 2 + 1
            for t in np.linspace(0, 1, n):
                x = int(round(x0 + t * (x1 - x0))); y = int(round(y0 + t * (y1 - y0)))
                img[max(0, y - 1):y + 1, max(0, x - 1):x + 1] = rgb
        for x, y in pts:
            img[int(y) - 2:int(y) + 3, int(x) - 2:int(x) + 3] = rgb
    png(path, img)


def layout_png(gds: Path, cell: str, out: Path):
    import klayout.lay as lay
    lv = lay.LayoutView()
    lv.set_config("background-color", "#ffffff")
    lv.set_config("grid-visible", "false")
    lv.load_layout(str(gds), False)
    lv.clear_layers()
    for (l, d, c, dp) in [(64, 20, 0xa0a0ff, 1), (65, 20, 0x00c000, 5), (66, 20, 0xe00000, 5), (66, 44, 0x000000, 0),
                          (67, 20, 0x8050ff, 9), (67, 44, 0x303030, 0), (68, 20, 0x4080ff, 10)]:
        p = lay.LayerPropertiesNode(); p.source = f"{l}/{d}@1"; p.fill_color = c; p.frame_color = c; p.dither_pattern = dp
        lv.insert_layer(lv.end_layers(), p)
    lv.active_cellview().cell_name = cell
    lv.max_hier(); lv.zoom_fit()
    w = 140 + 40 * int(round(lv.box().width() / 0.46))
    lv.save_image(str(out), min(w, 640), 240)


# ------------------------------------------------------------------ helpers
def at(lib: dict, cell: str, rel: str, q: str, s=OP_SLEW, l=OP_LOAD):
    key = ("Y", rel, q)
    if cell not in lib or key not in lib[cell]:
        return None
    i1, i2, v = lib[cell][key]
    return float(char.interp2(i1, i2, v, s, l))


def f3(v, scale=1.0, d=1):
    return "–" if v is None else f"{v * scale:.{d}f}"


def redundancy_rows(md: str) -> dict[tuple[str, str], str]:
    rows, prof, head = {}, None, None
    for l in md.splitlines():
        m = re.match(r"## wicktap, (\w+) profile", l)
        if m:
            prof = m.group(1); continue
        if l.startswith("## "):
            prof = None
        if prof and l.startswith("| cell"):
            head = l
        if prof and l.startswith("| wicktap__"):
            rows[(prof, l.split("|")[1].strip())] = (head, l)
    return rows


def lef_sizes(build: Path, profile: str) -> dict[str, tuple[float, float]]:
    lef = (build / profile / "wicktap.lef").read_text()
    return {m.group(1): (float(m.group(2)), float(m.group(3)))
            for m in re.finditer(r"MACRO (\S+)\s.*?SIZE ([0-9.]+) BY ([0-9.]+)", lef, re.S)}


def lef_pins(build: Path, profile: str, cell: str) -> list[tuple[str, str]]:
    lef = (build / profile / "wicktap.lef").read_text()
    m = re.search(rf"MACRO {cell}\s(.*?)END {cell}\n", lef, re.S)
    return re.findall(r"PIN (\S+)\s+DIRECTION (\w+)", m.group(1)) if m else []


def area_line(build: Path, cell: str, profiles) -> str:
    """The datasheet's area line, from each profile's LEF (the --check reads it back)."""
    parts = []
    for p in profiles:
        w, h = lef_sizes(build, p).get(cell, (0.0, 0.0))
        parts.append(f"{w * h:.4f} µm² ({w:.3f} × {h:.3f})")
    return f"Area {' / '.join(parts)} ({' / '.join(profiles)})."


def cap_lines(cell: str, profiles) -> list[str]:
    """A decap datasheet's capacitance lines, from the published insert_decap lists
    (lib/<profile>/wicktap__decap_caps_pF_tt_025C_1v80.txt; the --check reads them back)."""
    vals = {p: dict(caps.read(caps.published(REPO, p), text=True)) for p in profiles}
    ff = " / ".join(f"{Decimal(vals[p][cell]).scaleb(3):f} fF" if cell in vals[p] else "–" for p in profiles)
    pf = " / ".join(f"`{cell} {vals[p][cell]}`" if cell in vals[p] else "–" for p in profiles)
    return [f"Capacitance {ff} ({' / '.join(profiles)}): C of a 100 mV step of VPWR around VDD (tt, 25 °C, "
            f"1.8 V), Magic-extracted cell, `make decap`.", "",
            f"For OpenROAD's `insert_decap -cells`: {pf} ({' / '.join(profiles)}), in {caps.UNIT}, the capacitance "
            f"unit of our Liberty and of the kit's (insert_decap reads its numbers in the unit of the first Liberty "
            f"read); the whole list per profile: `lib/<profile>/{caps.NAME}`."]


PHYSICAL = {"tap": "Well and substrate tap: VPWR to the n-well (VPB), VGND to the substrate (VNB); no logic, "
                   "not in the Liberty (as the kit's taps).",
            "fill": "Filler with dummy poly: keeps poly density and well/implant continuity; no devices, "
                    "not in the Liberty (as the kit's fillers)."}


def finish_sheet(D: list[str], cell: str, red: dict, profiles, build: Path, ds: Path):
    """Every datasheet ends alike: contact redundancy per profile, then the layout picture."""
    D += ["", "## Contact redundancy", ""]
    for p in profiles:
        if (p, cell) in red:
            head, row = red[(p, cell)]
            if p == profiles[0]:
                D += ["| profile " + head, "|---" * (head.count("|")) + "|"]
            D.append(f"| {p} " + row)
    D += ["", "## Layout", "", f"![layout]({cell}.png)", "",
          "Relaxed profile, KLayout: nwell, diff (green), poly (red), licon, li1 (violet), mcon, met1 (blue).", ""]
    layout_png(build / profiles[0] / "wicktap.gds", cell, ds / f"{cell}.png")
    (ds / f"{cell}.md").write_text("\n".join(D) + "\n")


def check(build, ds_dir, *profiles) -> int:
    build, ds = Path(build), Path(ds_dir)
    cells = sorted({c for p in profiles for c in (build / p / "cells.txt").read_text().split()})
    bad = []
    for cell in cells:
        f = ds / f"{cell}.md"
        if not f.exists():
            bad.append(f"{cell}: no datasheet {f}")
        elif area_line(build, cell, profiles) not in f.read_text():
            bad.append(f"{cell}: area line differs from the LEF ({area_line(build, cell, profiles)})")
        elif not (ds / f"{cell}.png").exists():
            bad.append(f"{cell}: no layout picture")
        elif "__decap_" in cell:
            try:
                want = cap_lines(cell, profiles)
            except caps.CapsError as e:
                bad.append(f"{cell}: {e}")
                continue
            if not all(l in f.read_text() for l in want if l):
                bad.append(f"{cell}: capacitance line differs from lib/<profile>/{caps.NAME} ({want[0]})")
    for b in bad:
        print("DATASHEET", b)
    print(f"DATASHEETS cells={len(cells)} bad={len(bad)} {'PASS' if not bad else 'FAIL'}")
    print("CHECK-COMPLETE char/datasheets")
    return 1 if bad else 0


def decap_caps(ds_dir, *profiles) -> int:
    """The decap datasheets' capacitance lines, rewritten in place from the published lists."""
    n = 0
    for f in sorted(Path(ds_dir).glob("*__decap_*.md")):
        cell = f.stem
        txt = f.read_text()
        new = cap_lines(cell, profiles)
        out = re.sub(r"^Capacitance .*$", lambda m: new[0], txt, count=1, flags=re.M)
        out = re.sub(r"^For OpenROAD's `insert_decap -cells`: .*$", lambda m: new[2], out, count=1, flags=re.M)
        if new[0] not in out or new[2] not in out:
            print(f"DATASHEET {cell}: no capacitance lines to rewrite (make char-docs)")
            return 1
        if out != txt:
            f.write_text(out)
            n += 1
    print(f"DATASHEETS decap capacitance lines rewritten in {n} datasheets")
    return 0


def limits_rows(build: Path, profile: str, corner: str, lib: dict) -> dict[tuple[str, str], list[tuple[float, str]]]:
    """The independent simulation at (max_transition, max_capacitance) (flows/char/limits.py sim-all,
    run by `make char-docs` and by the check char-limits-sim): (cell, pin) -> [(simulated 20-80 % ns,
    arc and edge)]. Missing, or made at another max_capacitance than the committed Liberty's: an error."""
    f = build / "char" / profile / "limits" / f"{corner}.tsv"
    if not f.exists():
        raise SystemExit(f"CHAR-DOCS {f} missing: run `make char-docs` (it simulates the limits first)")
    out: dict[tuple[str, str], list[tuple[float, str]]] = {}
    for r in (l.split("\t") for l in f.read_text().splitlines()[1:]):
        cm = lib.get(r[2] + ":pins", {}).get(r[3], {}).get("max_capacitance")
        if cm is None or float(r[6]) != cm:
            raise SystemExit(f"CHAR-DOCS {f}: {r[2]} {r[3]} simulated at {r[6]} pF, the Liberty's max_capacitance is "
                             f"{cm}: made from another Liberty, run `make char-docs`")
        out.setdefault((r[2], r[3]), []).append((float(r[8]), f"{r[4]}→{r[3]} {r[5]}" if r[4] != "-" else f"return {r[5]}"))
    return out


def source_section(build: Path, profiles) -> list[str]:
    """reports/char.md "Figures fixed at their source" (issue 13): the gmin share the leakage line removes
    (from the characterization's raw currents), then the hand measurements of flows/char/hand.py
    (BUILD/reports/char-hand.md, written by `make char-docs` before this)."""
    hand = build / "reports" / "char-hand.md"
    if not hand.exists():
        raise SystemExit(f"CHAR-DOCS {hand} missing: run `make char-docs` (it runs flows/char/hand.py first)")
    R = ["", "## Figures fixed at their source (issue 13)", "",
         "Each fix checked by a measurement of its own (flows/char/hand.py: own decks, own reading; "
         "`make char-docs` runs it on this characterization's netlists and Liberty).", "",
         "### gmin in the leakage", "",
         f"Per state, the share of the op at gmin {char.LEAK_GMINS[0]:g} S that is gmin (what the line through both ops "
         "removes), over the states that leak at least 10 fW (the Liberty's resolution).", "",
         "| profile | corner | states ≥ 10 fW | gmin share: median | max | at ngspice's default 1e-12 S (extrapolated): median | max |",
         "|---|---|---|---|---|---|---|"]
    g1, g2 = char.LEAK_GMINS
    for p in profiles:
        for c in CORNERS:
            f = build / "char" / p / "char" / f"{c}.tsv"
            rows = [l.split("\t") for l in f.read_text().splitlines() if l.startswith("leakraw\t")]
            share, share12 = [], []
            for r in rows:
                i1, i2 = float(r[3]), float(r[4])
                slope = (i2 - i1) / (g2 - g1)
                dev = i1 - slope * g1
                if dev >= 1e-5:
                    share.append(slope * g1 / i1)
                    share12.append(slope * 1e-12 / (dev + slope * 1e-12))
            share.sort(); share12.sort()
            if share:
                R.append(f"| {p} | {c} | {len(share)} | {share[len(share) // 2]:.1%} | {share[-1]:.1%} | "
                         f"{share12[len(share12) // 2]:.0%} | {share12[-1]:.0%} |")
            else:
                R.append(f"| {p} | {c} | 0 | – | – | – | – |")
    return R + [""] + hand.read_text().splitlines()


def bench_section(build: Path, profiles) -> list[str]:
    """reports/char.md "Independent bench (issue 14)": the worst comparison per entry type and corner
    of flows/bench (BUILD/bench/<profile>/<corner>/compare.tsv, written by `make bench-compare`, which
    `make char-docs` runs first, and by `make test`); a comparison made of another Liberty than the
    committed one is an error."""
    import hashlib
    sys.path.insert(0, str(REPO / "flows" / "bench"))
    import bench
    R = ["", "## Independent bench (issue 14)", "",
         "flows/bench/bench.py shares no measurement code with the characterization: its own Liberty reader "
         "(flows/bench/libread.py, the Liberty grammar's group tree), its own reading of the netlists, stimulus and "
         "ngspice `meas`/`op` measurements, its own side inputs. It shares the one PEX recipe "
         "(flows/lib/flowlib.py `pex_cells`, proven against the lumped extraction above) and simulates the cells as "
         "shipped (build/<profile>/wicktap.gds). One ngspice launch per committed Liberty (both profiles at tt and ss; "
         f"at ff the sample `{bench.FF_SAMPLE}`), one thread each, two at a time.", "",
         "* Thresholds, VDD, temperature and the model corner are read from the Liberty's header. The input is a linear "
         "ramp whose lower–upper slew-threshold time is the table's slew (the kit's `ramp` driver, as the characterization "
         "assumes); delay from the input's input_threshold to the output's output_threshold, transition between the slew "
         "thresholds, measured with ngspice `meas when ... cross=1` after each edge.",
         "* Side inputs: every state of the other inputs in which the output follows the arc's input (from the Liberty's "
         "`function`, evaluated by the bench's own reader) is simulated. Per point and output edge the Liberty's delay is "
         "compared with the slowest state's (the largest delay), and its transition and energy with that same state's "
         "(one unconditioned arc stands for one state, as STA uses it).",
         "* Points per arc, from its own tables: the middle index of both axes (*mid*), the largest corner (*corner*), "
         "and *off*: the geometric mean of the first two indices of both axes (off the grid, sharing no grid value with "
         "mid or corner).",
         f"* Internal energy per output edge: the energy drawn from VPWR and VPB from the input ramp's start until "
         f"{bench.ENERGY_WINDOW:g} × the time the output took to its later slew threshold (at most the edge's whole window), "
         "less the static draw before the edge over that window, less ½·C_load·VDD² (the kit's convention: "
         "sky130_fd_sc_hd__inv_1's fall_power at 0.1813 pF is −½·C·VDD²). A node left in subthreshold draws supply current "
         "long after an edge (aoi21_4 A2, falling output, tt: 310 nA at 1 ns, 17 nA at 10 ns, ~0.5 fJ per decade of window), "
         "so the energy depends on the window; the table *energy window* below shows by how much.",
         "* Input and DIODE pin capacitance: the charge from the input's source over each edge / VDD, at the mid point, the "
         "largest over the sensitizing states.",
         "* Function and timing_sense: from a DC op of every cell in every input state (outputs open): each output's level "
         "(a logic level within 10 % of a rail) against the Liberty's function in every state, and the sense from the "
         "output's change between the two states of each input; the transient's output edge on each input edge must agree.",
         "* Leakage per state: the same op, on the lumped netlist (ngspice's node tolerance across the extraction's "
         f"resistors is nA of current in the RC netlist), at gmin {bench.LEAK_GMIN:g} S (an op at 1e-16 S or below did not "
         "converge at ff for the whole library in one circuit), with gmin's own power, exactly gmin × Σ v² over every "
         "junction (ngspice puts gmin across each), computed from the op's node voltages and removed. Checked at tt "
         "against an op at gmin 1e-17 S (converged there) on every relaxed cell's 101 states: within 4.3 fW (0.4 %).",
         "* max_capacitance: every arc and sensitizing state driven at max_transition into max_capacitance (a constant "
         "output: held at the other rail by a switch and let go); the worst transition must not pass max_transition by "
         f"more than the tolerance, and where max_capacitance is below the largest load characterized (the tables' last; "
         f"{bench.CONSTANT_OUTPUT_CAP_PF:g} pF for a constant output) it claims to be the limit and the transition must "
         "reach max_transition within the tolerance.",
         "* Time step: while an edge is under way at most its transition / "
         f"{bench.STEPS_PER_TRANSITION:g} (forced by breakpoints), elsewhere at most {bench.TMAX_NS:g} ns; against 40 "
         "steps per transition and 20 ps on 5 cells (26 instances): within 0.83 % on every figure.", "",
         "Tolerances (flows/bench/tolerances.tsv):", "", "| name | kind | value | floor | entries |", "|---|---|---|---|---|"]
    finer = {"pJ": ("fJ", 1000), "nW": ("pW", 1000)}
    for t in bench.TOL.values():
        val = f"x{t.rel:g}" if t.kind == "factor" else f"{100 * t.rel:g} %"
        unit, k = finer.get(t.unit, (t.unit, 1))
        R.append(f"| {t.name} | {t.kind} | {val} | {f'{t.abs * k:g} {unit}' if t.abs else '–'} | {' '.join(t.entries)} |")
    R += ["", "| profile | corner | cells | DC states | transient instances | time points |",
          "|---|---|---|---|---|---|"]
    data = {}
    for p in profiles:
        for c in CORNERS:
            d = build / "bench" / p / c
            f, rf = d / "compare.tsv", d / "results.tsv"
            if not f.exists() or not rf.exists():
                raise SystemExit(f"CHAR-DOCS {f} missing: run `make bench-compare` (make char-docs runs it)")
            lines = f.read_text().splitlines()
            lib = REPO / "lib" / p / f"wicktap__{c}.lib"
            want = f"sha1 {hashlib.sha1(lib.read_bytes()).hexdigest()}"
            if not lines or not lines[0].endswith(want):
                raise SystemExit(f"CHAR-DOCS {f}: made of another Liberty than {lib}: run `make bench-compare`")
            head = lines[1].split("\t")
            data[(p, c)] = [dict(zip(head, l.split("\t"))) for l in lines[2:]]
            meta = {l.split("\t")[8]: l.split("\t")[9] for l in rf.read_text().splitlines() if l.startswith("meta\t")}
            R.append(f"| {p} | {c} | {len(meta.get('cells', '').split())} | {meta.get('dc_instances')} | "
                     f"{meta.get('tran_instances')} | {meta.get('timepoints')} |")
            TIMES.append(f"| bench | {p} | {c} | {meta.get('ngspice_s')} | {meta.get('wall_s')} |")
    R += ["", "Energy window: the largest change of an edge's internal energy (the value compared, its window ending at "
          f"{bench.ENERGY_WINDOW:g} × the output's time) when the window runs to the end of the edge's whole simulated "
          "window instead.", "", "| profile | corner | edge | fJ |", "|---|---|---|---|"]
    for p in profiles:
        for c in CORNERS:
            rows = [l.split("\t") for l in (build / "bench" / p / c / "results.tsv").read_text().splitlines()
                    if l.startswith("arc\t") and "_power" in l.split("\t")[8]]
            val = {(r[1], r[3], r[4], r[5], r[8]): float(r[9]) for r in rows}
            best = (-1.0, "")
            for (cell, rel, st, pt, q), v in val.items():
                if q.endswith("_power") and (cell, rel, st, pt, q + "_window_all") in val:
                    d = abs(val[(cell, rel, st, pt, q + "_window_all")] - v) * 1000
                    if d > best[0]:
                        best = (d, f"{cell} {rel}→Y {q} ({pt}, {st})")
            R.append(f"| {p} | {c} | {best[1]} | {best[0]:.2f} |")
    for c in CORNERS:
        R += ["", f"### {c}: the worst comparison per entry type", "",
              "Over both profiles; *share* = the deviation as a share of the tolerance (over 100 %: beyond it). "
              "Delays and transitions in ns, capacitances in pF, energies in pJ, leakage in nW; for max_capacitance "
              "*Liberty* is max_capacitance (pF) and *bench* the worst transition there (ns).", "",
              "| entry | comparisons | beyond | profile | cell | where | point | Liberty | bench | comparison | share |",
              "|---|---|---|---|---|---|---|---|---|---|---|"]
        # a DIODE pin's capacitance and leakage shown on rows of their own
        key = lambda r: r["entry"] + (" (DIODE)" if r["where"].startswith("DIODE") else "")
        rows = [(p, r) for p in profiles for r in data[(p, c)]]
        for e in sorted({key(r) for _, r in rows}):
            these = [(p, r) for p, r in rows if key(r) == e]
            beyond = sum(float(r["use"]) > 1.0 + 1e-12 for _, r in these)
            p, w = max(these, key=lambda x: float(x[1]["use"]))
            R.append(f"| {e} | {len(these)} | {beyond} | {p} | {w['cell']} | {w['where']} | {w['point'] or '–'} | "
                     f"{float(w['liberty']):.4g} | {float(w['bench']):.4g} | {w['comparison']} | {100 * float(w['use']):.0f} % |")
    return R + [""]


def limits_section(build: Path, ours: dict, profiles) -> list[str]:
    """reports/char.md "Limits": per corner, every output's max_capacitance and its transition
    at (largest slew, max_capacitance), from the Liberty and simulated by hand (limits.py sim)."""
    R = ["", "## Limits (issue 13)", "",
         "* max_transition = the tables' largest slew (1.5 ns) on every pin and as default_max_transition.",
         "* Logic outputs, per corner from that corner's own tables: max_capacitance = the largest load at which "
         "every rise/fall_transition table of every arc into the pin, read as STA reads it (linearly between "
         "loads, each slew row; between rows a weighted mean of two rows), stays within max_transition; capped at "
         "the tables' last load (never extrapolated), rounded down to the 4 digits printed "
         "(`views::liberty::max_capacitance`).",
         f"* Constant outputs (ties, the spare cluster's outputs): a load on the pin, held at the other rail by a "
         f"switch and let go, must come back through 20–80 % (the library's slew thresholds) within max_transition, "
         f"as a logic output's transition must. char.py measures that return at "
         f"{', '.join(f'{c:g}' for c in char.TIE_LOADS)} pF in the same ngspice run per corner; max_capacitance "
         "is that table's load limit, read as above (`views::liberty::tie_max_capacitance`); a tie without the "
         "measurement is an error of the writer, not a default. (A DC output resistance would not do: at ss, the "
         "load a DC sweep of relaxed tiehi_1 / tielo_1 gives for 1.5 ns came back in 1.59 / 1.63 ns, because the "
         "output couples into the weakly held gate of the tie's device.) The kit's conb_1 (poly resistors to the rails) states 1.90 / 2.05 pF at tt; ours are "
         "transistor ties, of an inverter's strength.",
         "* Checked in `make test`: `char-limits` reads every committed Liberty (char.parse_liberty, not the writer) "
         "and holds each output's transition at (every slew up to max_transition, max_capacitance) against "
         "max_transition and max_capacitance against the last load; `char-limits-sim` simulates, in a deck of its "
         "own with ngspice `meas`, every arc at (1.5 ns, max_capacitance) and every constant output's return at "
         "its max_capacitance (columns *simulated* below): the Liberty within 10 % of it.",
         "* Before (issue 13): every NOR2/AOI21/OAI21 at ss (both profiles) and minimum nor2_4 at tt had "
         "max_capacitance = the last load for every corner, where their transition at (1.5 ns, max_capacitance) "
         "read 1.52–2.01 ns; ties had none.", ""]
    for c in CORNERS:
        sims = {p: limits_rows(build, p, c, ours[(p, c)]) for p in profiles}
        R += [f"### {c}", "", "Transition at (1.5 ns, max_capacitance), worst arc and edge (ns); max_capacitance "
              "in pF, *last* where it is the last load of the tables (of the recovery table for a constant output). "
              "Relaxed / minimum.", "",
              "| cell | pin | max_capacitance | Liberty | simulated | simulated, worst arc |", "|---|---|---|---|---|---|"]
        lib0 = ours[(profiles[0], c)]
        for cell in (x for x in lib0 if ":" not in x and x != ""):
            for pin, a in sorted(lib0.get(cell + ":pins", {}).items()):
                if a.get("direction") != "output":
                    continue
                caps, tabs, sim, arc = [], [], [], []
                for p in profiles:
                    d = ours[(p, c)]
                    pa = d.get(cell + ":pins", {}).get(pin, {})
                    cm = pa.get("max_capacitance")
                    tt = {(rel, q): t for (pp, rel, q), t in d.get(cell, {}).items() if pp == pin and q.endswith("_transition")}
                    last = next(iter(tt.values()))[1][-1] if tt else char.TIE_LOADS[-1]
                    caps.append("–" if cm is None else f"{cm:g}" + (" *last*" if last is not None and cm == last else ""))
                    tabs.append(max((float(char.interp2(i1, i2, v, i1[-1], cm)) for i1, i2, v in tt.values()), default=None)
                                if cm is not None and tt else None)
                    rows = sims[p].get((cell, pin), [])
                    w = max(rows, default=None)
                    sim.append(w[0] if w else None)
                    arc.append(w[1] if w else "–")
                R.append(f"| {cell} | {pin} | {' / '.join(caps)} | {' / '.join(f3(v, 1, 3) for v in tabs)} | "
                         f"{' / '.join(f3(v, 1, 3) for v in sim)} | {' / '.join(arc)} |")
        R.append("")
    return R


# the runs' seconds (characterization and bench), written to BUILD/reports/char-times.md only
TIMES: list[str] = []


def main(build, redundancy_md, *args) -> int:
    build = Path(build)
    profiles, out_md, ds = list(args), REPO / "reports" / "char.md", REPO / "lib" / "datasheets"
    if "--out" in profiles:
        k = profiles.index("--out")
        out_md, ds = Path(profiles[k + 1]), Path(profiles[k + 2])
        del profiles[k:k + 3]
    TIMES[:] = ["# Seconds of the characterization and bench runs behind reports/char.md (build only, never compared)", "",
                "| flow | profile | corner | ngspice s | wall s |", "|---|---|---|---|---|"]
    ours = {(p, c): char.parse_liberty((REPO / "lib" / p / f"wicktap__{c}.lib").read_text()) for p in profiles for c in CORNERS}
    cells = [c for c in (build / profiles[0] / "cells.txt").read_text().split()]
    lib_cells = [c for c in cells if c in ours[(profiles[0], CORNERS[0])]]
    kits_wanted = {kit_cell(c) for c in lib_cells} - {None}
    kit = {c: char.parse_liberty((KIT_LIB / f"sky130_fd_sc_hd__{c}.lib").read_text(), kits_wanted) for c in CORNERS[:2]}
    red = redundancy_rows(Path(redundancy_md).read_text())

    # ---------------- reports/char.md
    R = ["# Liberty characterization (Release 3b)", "",
         "Generated by `make char-docs` (flows/char/docs.py) from the committed Liberty in `lib/<profile>/`, "
         "the characterization stats in `build/char/<profile>/char/` and the kit's Liberty; `make test` rebuilds it "
         "from its own run and compares it with this file (`char-report-equal`).", "",
         "## Method", "",
         "* Netlists: Magic extraction with parasitic C and `extresist` R of every characterized cell "
         "(one Magic process per profile; the one recipe, flows/lib/flowlib.py `pex_cells`), never the schematic. "
         "Magic's RC netlist counts a net's couplings twice (extresist puts each net's total C on its R network as "
         "capacitors to the substrate, and ext2spice writes the couplings again); the recipe scales each net's "
         "substrate capacitors so that its total equals the lumped extraction's, and refuses a netlist where any "
         "net's total differs (measured below, *Figures fixed at their source*).",
         f"* Grid: input slew {', '.join(f'{s:g}' for s in char.SLEWS)} ns (20–80 %) × load "
         f"{', '.join(f'{l:g}' for l in char.LOADS_X1)} pF per unit drive (×1/×2/×4), the same at every corner.",
         "* Batched: per (profile, corner) three circuits, each loaded by ngspice processes of its own — every "
         "cell in every input state (`op` → per-state leakage), every constant output at every tie load (one "
         "transient) and one instance per timing arc; the arc circuit is re-simulated "
         f"for all {len(char.SLEWS) * len(char.LOADS_X1)} table points plus one off-grid point with `alter` of the ramps and loads (each point "
         f"its own short transient and time step), the points dealt into {char.ARC_PARTS} decks run side by side. "
         "Runs go CHAR_JOBS at a time, their decks on the cores free, one core each (`num_threads=1`).",
         "* Delay 50 %→50 %, slew 20–80 %, input ramp over slew/0.6 (the kit's `ramp` driver); internal energy "
         "per output edge = supply energy over the edge − leakage − ½·C_load·VDD² (the kit's convention: "
         "negative fall power); input capacitance = charge from the input source over its edge / VDD at "
         "(slew 0.04 ns, load index 2); leakage per input state = VDD × (the current from VPWR and VPB + the "
         f"current into every input held at VDD: a diode's reverse current flows in through DIODE), from two `op`s "
         f"at gmin {char.LEAK_GMINS[0]:g} and {char.LEAK_GMINS[1]:g} S (ngspice's default 1e-12 S, across every "
         "junction, swamped a small cell's devices) and the line through them at gmin = 0, i.e. the devices alone.",
         "* Side inputs: the sensitizing vector with the fewest conducting parallel devices (aoi21/oai21 B1: "
         "A1=1, A2=0). One arc per input pin, no `when` conditions.",
         "* Numbers are written on an absolute grid (10 fs, 1 aJ, 1 aF, 10 fW) and then with 4 significant digits "
         "(Rust writer `views::liberty`, no dates), so the committed files are regenerated byte for byte in CI. Two "
         "separate runs of the same GDS (different machine load, different parallelism) gave byte-identical "
         "measurement tables (6-digit TSV); the rounding only guards against noise-floor values (a decap's fA "
         "leakage prints as 0). A change of tool version that moves a 4th digit shows "
         "up as a `char-lib-equal-build` failure (regenerate with `make char-lib`).",
         "* In the Liberty: logic cells, ties (with a measured max_capacitance), decaps (leakage + pg_pins), antenna "
         "diodes (DIODE pin capacitance, leakage per state) and any other cell with devices (leakage). Taps and "
         "fillers are left out, as in the kit's Liberty (LEF-only physical cells).",
         "* Footprints: a family's drive strengths share one (`wicktap__inv` for inv_1/2/4, as the kit's families: "
         "the swap a resizer makes keeps the function); a decap or an antenna diode has its own name as footprint "
         "(its width is its figure: capacitance, diffusion area), and no footprint is a kit footprint, so "
         "`match_footprint` never swaps one of ours for a kit cell or a decap for one of another width.", "",
         "## Runs", "", f"| profile | corner | ngspice launches | circuits | table points (arcs × {len(char.SLEWS) * len(char.LOADS_X1)}) | transients | "
         "off-grid points | leakage states | constant-output points |",
         "|---|---|---|---|---|---|---|---|---|"]
    for p in profiles:
        for c in CORNERS:
            f = build / "char" / p / "char" / f"{c}.stats"
            st = dict(kv.split("=") for kv in f.read_text().split()) if f.exists() else {}
            R.append(f"| {p} | {c} | {st.get('ngspice_launches', '?')} | {st.get('circuits', '?')} | {st.get('grid_points', '?')} | "
                     f"{st.get('transients', '?')} | {st.get('check_points', '?')} | {st.get('leak_states', '?')} | "
                     f"{st.get('tie_points', '?')} |")
            TIMES.append(f"| char | {p} | {c} | {st.get('ngspice_s', '?')} | {st.get('wall_s', '?')} |")
    R.append("\nThe runs' seconds differ run to run: `make char-docs` and `make test` write them to "
             "build/reports/char-times.md (where the CI's time goes: reports/ci-time.md).")

    R += ["", "## Off-grid check (CI)", "",
          f"Every arc re-simulated at slew {char.CHECK_SLEW} ns and load {char.CHECK_LOAD_X1} pF × drive (between grid "
          "points) against the bilinear interpolation of the committed table (cell_rise/fall, rise/fall_transition); "
          "limit 10 %.", "", "| profile | corner | values | beyond 10 % | worst |", "|---|---|---|---|---|"]
    for p in profiles:
        for c in CORNERS:
            n, bad, worst = char.compare(REPO / "lib" / p / f"wicktap__{c}.lib", build / "char" / p / "char" / f"{c}.tsv")
            R.append(f"| {p} | {c} | {n} | {bad} | {worst} |")
    R += bench_section(build, profiles)
    R += limits_section(build, ours, profiles)
    R += source_section(build, profiles)
    R += ["", f"## Against the kit (slew {OP_SLEW} ns, load {OP_LOAD * 1000:.2f} fF, first input; both tables interpolated)", "",
          "Delays in ps, input capacitance in fF, leakage (mean over states) in nW. Ours: relaxed / minimum.", ""]
    for c in CORNERS[:2]:
        R += [f"### {c}", "", "| cell | kit cell | arc | rise ours | rise kit | fall ours | fall kit | Cin ours | Cin kit | leak ours | leak kit |",
              "|---|---|---|---|---|---|---|---|---|---|---|"]
        for cell in lib_cells:
            k = kit_cell(cell)
            fam = char.parse_name(cell)[0]
            if fam not in char.FUNCS:
                continue
            pin = char.FUNCS[fam][0][0]
            kpin = pin
            ob = lambda q: " / ".join(f3(at(ours[(p, c)], cell, pin, q), 1000) for p in profiles)
            kr = at(kit[c], k, kpin, "cell_rise"); kf = at(kit[c], k, kpin, "cell_fall")
            cin = " / ".join(f3(ours[(p, c)].get(cell + ":cap", {}).get(pin), 1000, 2) for p in profiles)
            lk = " / ".join(f3(ours[(p, c)].get(cell + ":leak"), 1, 4) for p in profiles)
            R.append(f"| {cell} | {k} | {pin}→Y | {ob('cell_rise')} | {f3(kr, 1000)} | {ob('cell_fall')} | {f3(kf, 1000)} | "
                     f"{cin} | {f3(kit[c].get(k + ':cap', {}).get(kpin), 1000, 2)} | {lk} | {f3(kit[c].get(k + ':leak'), 1, 4)} |")
        R.append("")
        R += ["| cell | kit cell | leak ours (nW) | leak kit (nW) |", "|---|---|---|---|"]
        for cell in lib_cells:
            if char.parse_name(cell)[0] in char.FUNCS:
                continue
            k = kit_cell(cell)
            lk = " / ".join(f3(ours[(p, c)].get(cell + ":leak"), 1, 4) for p in profiles)
            R.append(f"| {cell} | {k or '–'} | {lk} | {f3(kit[c].get(k + ':leak') if k else None, 1, 4)} |")
        R.append("")
    R += ["## Notes on the comparison", "",
          "* Our delays come from Magic RC (extresist) netlists; the kit's Liberty is not from such netlists. "
          "The same flow on the kit's own inv_1 (shared notes, toolchain §4) gives tpLH 112 ps (RC) against 77 ps "
          "(kit spice), so part of the 10–40 % longer rise delays here is the extraction, not the cells.",
          "* Leakage: with the PDK's models, an nfet_01v8 0.64/0.15 at 1.6 V leaks 4.4 pA at ss/100 °C (1.6 pA at "
          "25 °C); the kit's ss_100C_1v60 Liberty lists ~2–6 nW per gate (≈ nA), 300× more than these models give. "
          "Our numbers are what the installed models give, the devices alone (gmin removed).",
          "* Diodes: Magic writes the diode's `area`/`perim` in pm²/pm (as the kit's own spice netlist does); with "
          "the models' `.option scale=1u` that reads as a 10¹² too large diode (mA of reverse current, singular "
          "matrix). flows/char rescales them to µm²/µm before simulating.",
          "* A state that leaks below 10 fW (a decap, a tie, a diode at tt) is written as 0 (the 10 fW resolution).", ""]
    out_md.parent.mkdir(parents=True, exist_ok=True)
    out_md.write_text("\n".join(R) + "\n")
    (build / "reports").mkdir(parents=True, exist_ok=True)
    tot = build / "char" / "run_all.wall"
    if tot.exists():
        TIMES.append(f"\nWhole characterization (Magic, then per profile and corner the leak, ties and {char.ARC_PARTS} arcs "
                     f"decks, each an ngspice launch of its own, CHAR_JOBS runs at a time; then `wicktap liberty`): "
                     f"{tot.read_text().strip()} s wall.")
    (build / "reports" / "char-times.md").write_text("\n".join(TIMES) + "\n")

    # ---------------- datasheets
    ds.mkdir(parents=True, exist_ok=True)
    p0 = profiles[0]
    for cell in cells:
        fam, x = char.parse_name(cell)
        if fam in PHYSICAL:
            D = [f"# {cell}", "", "Generated by `make char-docs` from the LEF, the GDS and `wicktap redundancy`.", "",
                 "## Function", "", PHYSICAL[fam], "", "## Pins and area", "", area_line(build, cell, profiles), "",
                 "| pin | direction |", "|---|---|"]
            D += [f"| {n} | {d.lower()} |" for n, d in lef_pins(build, p0, cell)]
            finish_sheet(D, cell, red, profiles, build, ds)
            continue
        if cell not in lib_cells:
            continue
        k = kit_cell(cell)
        D = [f"# {cell}", "", "Generated by `make char-docs` from `lib/<profile>/wicktap__<corner>.lib` (4 significant digits), "
             "the GDS and `wicktap redundancy`. Numbers: relaxed / minimum profile.", ""]
        lib0 = ours[(p0, CORNERS[0])]
        if fam in char.FUNCS:
            inputs, f = char.FUNCS[fam]
            expr = {"inv": "!A", "nand2": "!(A & B)", "nor2": "!(A | B)", "aoi21": "!((A1 & A2) | B1)", "oai21": "!((A1 | A2) & B1)"}[fam]
            D += ["## Function", "", f"Y = {expr}", "", "| " + " | ".join(inputs) + " | Y |", "|" + "---|" * (len(inputs) + 1)]
            for v in __import__("itertools").product([0, 1], repeat=len(inputs)):
                D.append("| " + " | ".join(map(str, v)) + f" | {int(f([bool(b) for b in v]))} |")
        elif fam in ("tiehi", "tielo"):
            D += ["## Function", "", f"{'HI = 1' if fam == 'tiehi' else 'LO = 0'} (constant)"]
        elif fam == "decap":
            D += ["## Function", "", "Decoupling capacitor between VPWR and VGND (no logic).", "",
                  "## Decoupling capacitance", ""] + cap_lines(cell, profiles)
        elif fam == "diode":
            D += ["## Function", "", "Antenna diode on DIODE (no logic)."]
        else:
            D += ["## Function", "", "No timing model (leakage only)."]
        D += ["", "## Pins and area", "", area_line(build, cell, profiles), "",
              "| pin | direction | capacitance tt (fF) | capacitance ss (fF) |", "|---|---|---|---|"]
        for pin, cap in sorted(lib0.get(cell + ":cap", {}).items()):
            tt = " / ".join(f3(ours[(p, CORNERS[0])][cell + ":cap"].get(pin), 1000, 2) for p in profiles)
            ss = " / ".join(f3(ours[(p, CORNERS[1])][cell + ":cap"].get(pin), 1000, 2) for p in profiles)
            D.append(f"| {pin} | input | {tt} | {ss} |")
        D += ["| VPWR, VGND, VPB, VNB | power | – | – |", ""]
        if fam in char.FUNCS:
            D += ["## Delay and internal energy", "",
                  f"At slew {OP_SLEW} ns and load {OP_LOAD * 1000:.2f} fF (interpolated). Delay/transition in ps, energy in fJ per edge.", "",
                  "| corner | arc | cell_rise | cell_fall | rise_transition | fall_transition | rise_power | fall_power |",
                  "|---|---|---|---|---|---|---|---|"]
            for c in CORNERS[:2]:
                for pin in char.FUNCS[fam][0]:
                    row = [" / ".join(f3(at(ours[(p, c)], cell, pin, q), 1000) for p in profiles)
                           for q in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")]
                    row += [" / ".join(f3(at(ours[(p, c)], cell, pin, q, l=OP_LOAD), 1000, 2) for p in profiles)
                            for q in ("rise_power", "fall_power")]
                    D.append(f"| {c} | {pin}→Y | " + " | ".join(row) + " |")
            # delay vs load plot (tt and ss, first input, slew OP_SLEW, relaxed)
            pin = char.FUNCS[fam][0][0]
            i2 = lib0[cell][("Y", pin, "cell_rise")][1]
            loads = np.linspace(i2[0], i2[-1], 9)
            ser, ymax = [], 0
            colors = {("tt", "cell_rise"): (200, 0, 0), ("tt", "cell_fall"): (0, 0, 200),
                      ("ss", "cell_rise"): (255, 140, 0), ("ss", "cell_fall"): (0, 160, 220)}
            for c in CORNERS[:2]:
                for q in ("cell_rise", "cell_fall"):
                    ys = [at(ours[(p0, c)], cell, pin, q, l=l) * 1000 for l in loads]
                    ymax = max(ymax, max(ys))
                    ser.append((loads * 1000, ys, colors[(c[:2], q)]))
            plot(ds / f"{cell}_delay.png", ser, loads[-1] * 1000, ymax * 1.05)
            D += ["", f"![delay vs load]({cell}_delay.png)", "",
                  f"Delay {pin}→Y (ps, 0…{ymax * 1.05:.0f}) against load (fF, 0…{loads[-1] * 1000:.1f}), slew {OP_SLEW} ns, "
                  "relaxed: tt rise red, tt fall blue, ss rise orange, ss fall light blue; grid lines at quarters.", ""]
        D += ["## Leakage", "", "| corner | mean (nW) | per state (nW) |", "|---|---|---|"]
        for c in CORNERS:
            txt = (REPO / "lib" / p0 / f"wicktap__{c}.lib").read_text()
            m = re.search(rf'cell \("{cell}"\) \{{(.*?)\n    \}}\n', txt, re.S)
            states = re.findall(r'value : ([-0-9.]+);\s*when : "([^"]*)"', m.group(1)) if m else []
            mean = " / ".join(f3(ours[(p, c)].get(cell + ":leak"), 1, 4) for p in profiles)
            D.append(f"| {c} | {mean} | {', '.join(f'{w}: {v}' for v, w in states) or '–'} (relaxed) |")
        D += ["", "## Nearest kit cell", ""]
        if k:
            kl = f3(kit[CORNERS[0]].get(k + ":leak"), 1, 4)
            if fam in char.FUNCS:
                pin = char.FUNCS[fam][0][0]
                D.append(f"{k}: {pin}→Y rise {f3(at(kit[CORNERS[0]], k, pin, 'cell_rise'), 1000)} ps, fall "
                         f"{f3(at(kit[CORNERS[0]], k, pin, 'cell_fall'), 1000)} ps at the point above (tt); leakage {kl} nW (tt).")
            else:
                D.append(f"{k}: leakage {kl} nW (tt).")
        else:
            D.append("none of the same kind in sky130_fd_sc_hd.")
        finish_sheet(D, cell, red, profiles, build, ds)
    print(f"CHAR-DOCS {len(cells)} datasheets ({len(lib_cells)} in the Liberty) in {ds}, {out_md}")
    print("CHECK-COMPLETE char/docs")
    return 0


if __name__ == "__main__":
    if sys.argv[1:2] == ["--check"]:
        sys.exit(check(*sys.argv[2:]))
    if sys.argv[1:2] == ["--decap-caps"]:
        sys.exit(decap_caps(*sys.argv[2:]))
    sys.exit(main(*sys.argv[1:]))
