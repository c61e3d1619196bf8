#!/usr/bin/env python3
"""NLDM characterization of the library on Magic-extracted (C + extresist R) netlists.

Usage:
  $PYTHON_EXE flows/char/char.py sim GDS CELLS_TXT PROFILE CORNER WORKDIR OUT.tsv
      one Magic process extracts every characterized cell (cached per profile in WORKDIR/pex),
      then ONE ngspice run simulates every table point of every arc of every logic cell
      (independent instances in one deck), the off-grid check points, and the per-state
      leakage of every cell (op).  Writes the measured tables (OUT.tsv) that
      `wicktap liberty` turns into Liberty, and OUT.stats (launches, points, wall time).
  $PYTHON_EXE flows/char/char.py check LIB TSV [--expect-fail]
      re-reads the Liberty file and compares the off-grid simulations (one arc per logic
      cell, slew and load between grid points) with the bilinear interpolation of the
      table: |sim - interp| / sim <= 10 % on cell_rise, cell_fall, rise/fall_transition.

Conventions (as the kit's Liberty): delay 50 % in -> 50 % out, slew 20-80 %, the input
is a linear ramp over slew/0.6 (the kit's `ramp` driver waveform); internal energy per
output edge = supply energy over the edge (leakage removed) - C_load * VDD^2 / 2 (pJ);
input capacitance = charge drawn from the input source over its edge / VDD (pF) at grid
point (slew[1], load[2]); leakage = VDD x (VPWR + VPB current) in nW per input state.
Numbers are written with 4 significant digits by the Liberty writer.
"""
from __future__ import annotations

import itertools
import os
import re
import shutil
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "lib"))
sys.path.insert(0, str(Path(__file__).resolve().parent))
from flowlib import MODELS, SPINIT, run  # noqa: E402

os.environ["OMP_NUM_THREADS"] = "1"   # ngspice's OpenMP device loop: one core per run, runs in parallel
from pex import pex, ports  # noqa: E402

CORNERS = {  # name: (model corner, temperature, VDD, settle window per edge in ns)
    "tt_025C_1v80": ("tt", 25.0, 1.80, 4.0),
    "ss_100C_1v60": ("ss", 100.0, 1.60, 7.0),
    "ff_n40C_1v95": ("ff", -40.0, 1.95, 3.0),
}
SLEWS = [0.01, 0.04, 0.15, 0.5, 1.5]                 # ns, 20-80 %
LOADS_X1 = [0.0005, 0.002, 0.006, 0.018, 0.05]      # pF, times the drive strength
CHECK_SLEW, CHECK_LOAD_X1 = 0.08, 0.01               # off-grid point (between [1],[2] and [2],[3])
CAP_POINT = (1, 2)
T0 = 0.1                                             # ns, first edge starts
END = "WICKTAP-CHAR-NGSPICE-END"

# Logic functions (mirrors crates/cells/src/gate.rs Func)
FUNCS = {
    "inv": (["A"], lambda v: not v[0]),
    "nand2": (["A", "B"], lambda v: not (v[0] and v[1])),
    "nor2": (["A", "B"], lambda v: not (v[0] or v[1])),
    "aoi21": (["A1", "A2", "B1"], lambda v: not ((v[0] and v[1]) or v[2])),
    "oai21": (["A1", "A2", "B1"], lambda v: not ((v[0] or v[1]) and v[2])),
}


def parse_name(cell: str):
    base = cell.removeprefix("wicktap__")
    fam, n = base.rsplit("_", 1)
    return fam, int(n)


def sensitize(fam: str, pin: str) -> dict[str, bool] | None:
    """Side-input values that make Y follow `pin` (negative unate); the one with the fewest
    conducting parallel devices (the slowest) when several exist."""
    inputs, f = FUNCS[fam]
    i = inputs.index(pin)
    best = None
    for side in itertools.product([False, True], repeat=len(inputs) - 1):
        v = list(side[:i]) + [False] + list(side[i:])
        lo = f(v); v[i] = True; hi = f(v)
        if lo and not hi:
            ones = sum(side)
            # aoi21/B1: (A1,A2) in {00,01,10}: pick exactly one high (one p-device on);
            # oai21/B1: (A1,A2) in {01,10,11}: exactly one high (one n-device on)
            score = (abs(ones - 1), [not s for s in side])
            if best is None or score < best[0]:
                best = (score, dict(zip([p for p in inputs if p != pin], side)))
    return best[1] if best else None


PHYSICAL = ("tap", "fill")   # no Liberty entry (as the kit's taps and fillers)


def cell_sets(cells: list[str]):
    """logic (tables), static (ties, decaps, spare clusters: leakage only), diodes (pin cap + leakage)."""
    logic = [c for c in cells if parse_name(c)[0] in FUNCS]
    diodes = [c for c in cells if parse_name(c)[0] == "diode"]
    static = [c for c in cells if c not in logic + diodes and parse_name(c)[0] not in PHYSICAL]
    return logic, static, diodes


class Deck:
    def __init__(self, vdd: float):
        self.vdd = vdd
        self.lines: list[str] = []
        self.inst: list[dict] = []

    def add(self, cell: str, netlist: Path, conn: dict[str, str], meta: dict, stim: str | None, load: float):
        k = len(self.inst)
        pmap = {"VGND": "0", "VNB": "0", "VPWR": f"s{k}", "VPB": f"s{k}"}
        pmap.update(conn)
        pins = ports(netlist)
        self.lines.append(f"Vs{k} s{k} 0 {self.vdd}")
        if stim:
            self.lines.append(f"Vi{k} i{k} 0 {stim}")
        if load > 0:
            self.lines.append(f"Cl{k} o{k} 0 {load}p")
        self.lines.append(f"X{k} {' '.join(pmap[p] for p in pins)} {cell}")
        self.inst.append(dict(meta, k=k, cell=cell))
        return k


def diode_units(net: str) -> str:
    """Magic (like the kit's own spice) writes diode area/perim in pm^2/pm; the models set
    .option scale=1u, so they would be read as um^2/um (10^12 too large: mA of reverse
    current). Rewrite them in um^2 / um."""
    def fix(m):
        line = m.group(0)
        line = re.sub(r"\barea=([0-9.eE+-]+)", lambda a: f"area={float(a.group(1)) * 1e-12:.6g}", line)
        return re.sub(r"\bperim=([0-9.eE+-]+)", lambda a: f"perim={float(a.group(1)) * 1e-6:.6g}", line)
    return re.sub(r"^X\S* .*sky130_fd_pr__diode_\S+.*$", fix, net, flags=re.M)


def ramp(slew: float):
    return slew / 0.6


def build(nets: dict[str, Path], cells: list[str], corner: str):
    model, temp, vdd, win = CORNERS[corner]
    d = Deck(vdd)
    logic, static, diodes = cell_sets(cells)
    for cell in logic:
        fam, x = parse_name(cell)
        inputs, f = FUNCS[fam]
        loads = [l * x for l in LOADS_X1]
        points = [(i, j, SLEWS[i], loads[j], "grid") for i in range(len(SLEWS)) for j in range(len(loads))]
        for pin in inputs:
            side = sensitize(fam, pin)
            extra = [(-1, -1, CHECK_SLEW, CHECK_LOAD_X1 * x, "check")] if pin == inputs[0] else []
            for i, j, s, cl, kind in points + extra:
                r = ramp(s)
                t1 = T0; t2 = T0 + r + win
                stim = f"pwl(0 0 {t1}n 0 {t1 + r:.6g}n {vdd} {t2}n {vdd} {t2 + r:.6g}n 0)"
                conn = {p: ("vh" if side[p] else "0") for p in side}
                conn[pin] = f"i{d.inst.__len__()}"
                conn["Y"] = f"o{len(d.inst)}"
                d.add(cell, nets[cell], conn, dict(kind=kind, pin=pin, i=i, j=j, slew=s, load=cl,
                                                      t1=t1, t2=t2, r=r, side=side), stim, cl)
        # leakage per input state
        for v in itertools.product([False, True], repeat=len(inputs)):
            conn = {p: ("vh" if b else "0") for p, b in zip(inputs, v)}
            conn["Y"] = f"o{len(d.inst)}"
            when = "&".join(p if b else "!" + p for p, b in zip(inputs, v))
            d.add(cell, nets[cell], conn, dict(kind="leak", when=when), None, 0)
    for cell in static:   # outputs left open
        conn = {p: f"o{len(d.inst)}_{p}" for p in ports(nets[cell]) if p not in ("VPWR", "VGND", "VPB", "VNB")}
        d.add(cell, nets[cell], conn, dict(kind="leak", when=""), None, 0)
    for cell in diodes:
        for b in (False, True):
            conn = {"DIODE": "vh" if b else "0"}
            d.add(cell, nets[cell], conn, dict(kind="leak", when="DIODE" if b else "!DIODE"), None, 0)
        # pin capacitance: a ramp at the cap-point slew, no load
        s = SLEWS[CAP_POINT[0]]; r = ramp(s); t1 = T0; t2 = T0 + r + 1.0
        conn = {"DIODE": f"i{len(d.inst)}"}
        d.add(cell, nets[cell], conn, dict(kind="dcap", pin="DIODE", t1=t1, t2=t2, r=r),
              f"pwl(0 0 {t1}n 0 {t1 + r:.6g}n {vdd} {t2}n {vdd} {t2 + r:.6g}n 0)", 0)
    t_end = max((m["t2"] + m["r"] + win for m in d.inst if "t2" in m), default=1.0)
    deck = [f"* wicktap characterization, corner {corner}", f".lib {MODELS} {model}", f".temp {temp}",
            ".option reltol=1e-4 method=gear"]
    for c in sorted({m["cell"] for m in d.inst}):
        deck.append(diode_units(nets[c].read_text()))
    deck.append(f"Vh vh 0 {vdd}")
    deck += d.lines
    sw = [m for m in d.inst if m["kind"] in ("grid", "check")]
    lk = [m for m in d.inst if m["kind"] == "leak"]
    ctl = [".control", "set noaskquit", "set filetype=binary", "op"]
    for m in lk:
        ctl.append(f"let lk{m['k']} = i(Vs{m['k']})")
    saves = []
    for m in sw:
        k = m["k"]
        saves += [f"v(o{k})", f"vs{k}#branch", f"vi{k}#branch"]
    for m in d.inst:
        if m["kind"] == "dcap":
            saves.append(f"vi{m['k']}#branch")
    ctl.append("save " + " ".join(saves))
    ctl.append(f"tran 1p {t_end:.4g}n 0 5p")
    ctl.append("write tran.raw")
    for m in lk:
        ctl.append(f'echo "LEAK {m["k"]} $&op1.lk{m["k"]}"')
    ctl += [f'echo "{END}"', ".endc", ".end"]
    return deck + ctl, d, t_end


def read_raw(path: Path):
    """ngspice binary raw (real): returns dict name -> array."""
    data = path.read_bytes()
    hdr_end = data.index(b"Binary:\n") + len(b"Binary:\n")
    hdr = data[:hdr_end].decode()
    nvars = int(re.search(r"No\. Variables:\s*(\d+)", hdr).group(1))
    npts = int(re.search(r"No\. Points:\s*(\d+)", hdr).group(1))
    names = []
    vs = hdr.split("Variables:\n", 1)[1].split("Binary:")[0].strip().splitlines()
    for l in vs[:nvars]:
        names.append(l.split()[1].lower())
    arr = np.frombuffer(data[hdr_end:hdr_end + 8 * nvars * npts], dtype=np.float64).reshape(npts, nvars)
    return {n: arr[:, i] for i, n in enumerate(names)}


def cross(t, v, level, t_from, rising):
    """First crossing of level after t_from (linear interpolation)."""
    m = t >= t_from
    idx0 = np.argmax(m)
    tt, vv = t[idx0:], v[idx0:]
    s = (vv >= level) if rising else (vv <= level)
    if not s.any():
        return None
    n = int(np.argmax(s))
    if n == 0:
        return float(tt[0])
    a, b = vv[n - 1], vv[n]
    return float(tt[n - 1] + (level - a) / (b - a) * (tt[n] - tt[n - 1]))


def integ(t, y, a, b):
    m = (t >= a) & (t <= b)
    return float(np.trapezoid(y[m], t[m]))


def measure(raw, d: Deck, corner: str, leaks: dict[int, float]):
    _, _, vdd, win = CORNERS[corner]
    t = raw["time"] * 1e9   # ns
    res = []
    for m in d.inst:
        if m["kind"] not in ("grid", "check"):
            continue
        k = m["k"]
        vo = raw[f"v(o{k})"]; isup = raw[f"i(vs{k})"]; iin = raw[f"i(vi{k})"]
        t1, t2, r = m["t1"], m["t2"], m["r"]
        out = {}
        # input rises (t1) -> output falls; input falls (t2) -> output rises
        for edge, ts, orise in (("fall", t1, False), ("rise", t2, True)):
            tin50 = ts + r / 2
            t50 = cross(t, vo, vdd / 2, ts, orise)
            a = cross(t, vo, (0.2 if orise else 0.8) * vdd, ts, orise)
            b = cross(t, vo, (0.8 if orise else 0.2) * vdd, ts, orise)
            tend = ts + r + win
            settled = abs(np.interp(tend - 0.01, t, vo) - (vdd if orise else 0.0)) < 0.01 * vdd
            if None in (t50, a, b) or not settled:
                raise SystemExit(f"CHAR-MEASURE {m['cell']} {m['pin']} {edge} slew={m['slew']} load={m['load']}: "
                                 f"output did not switch/settle within the window ({corner})")
            out[f"cell_{edge}"] = t50 - tin50
            out[f"{edge}_transition"] = b - a
            e_sup = vdd * -integ(t, isup, ts, tend) * 1e-9 * 1e12   # A*ns*V -> pJ
            e_sup -= vdd * leaks.get(k, 0.0) * (tend - ts) * 1e3     # leakage (A*V*ns -> pJ) ~ 0
            out[f"{edge}_power"] = e_sup - 0.5 * m["load"] * vdd * vdd      # pF*V^2 = pJ
            q = integ(t, iin, ts, ts + r + win) * 1e-9                   # A*ns -> C (x1e-9)
            out[f"cin_{'rise' if edge == 'fall' else 'fall'}"] = abs(q) / vdd * 1e12   # pF
        res.append((m, out))
    return res


def sim(gds, cells_txt, profile, corner, workdir, out_tsv) -> int:
    t_start = time.monotonic()
    cells = [c.strip() for c in Path(cells_txt).read_text().split() if c.strip()]
    logic, static, diodes = cell_sets(cells)
    chars = logic + diodes + static
    wd = Path(workdir).resolve()
    nets = {c: wd / "pex" / "ext" / c / f"{c}_rc.spice" for c in chars}
    if any(not p.exists() or p.stat().st_mtime < Path(gds).stat().st_mtime for p in nets.values()):
        nets = pex(Path(gds), chars, wd / "pex")   # run_all.py extracts first, once per profile
    t_pex = time.monotonic() - t_start
    cw = wd / corner
    if cw.exists():
        shutil.rmtree(cw)
    cw.mkdir(parents=True)
    deck, d, t_end = build(nets, chars, corner)
    (cw / "deck.sp").write_text("\n".join(deck) + "\n")
    shutil.copy(SPINIT, cw / ".spiceinit")
    t0 = time.monotonic()
    res = run(["ngspice", "-b", "deck.sp"], cw / "ngspice.log", cwd=cw, timeout=3000)
    t_sim = time.monotonic() - t0
    if END not in res.log or not (cw / "tran.raw").exists():
        raise SystemExit(f"CHAR ngspice {corner} did not finish, see {cw}/ngspice.log")
    num = r"([-+]?[0-9.]+(?:[eE][-+]?\d+)?)"
    leaks = {int(m.group(1)): -float(m.group(2)) for m in re.finditer(rf"^LEAK (\d+) {num}\s*$", res.log, re.M)}
    raw = read_raw(cw / "tran.raw")
    meas = measure(raw, d, corner, leaks)   # raw waveforms stay out of the tree and off the disk
    _, temp, vdd, _ = CORNERS[corner]
    L = [f"corner\t{corner}\t{vdd}\t{temp}", "index_1\t" + ",".join(f"{s:g}" for s in SLEWS)]
    for cell in logic:
        fam, x = parse_name(cell)
        L.append(f"index_2\t{cell}\t" + ",".join(f"{l * x:g}" for l in LOADS_X1))
    # input capacitance
    for cell in logic:
        for pin in FUNCS[parse_name(cell)[0]][0]:
            o = next(o for m, o in meas if m["cell"] == cell and m["pin"] == pin and (m["i"], m["j"]) == CAP_POINT)
            L.append(f"cap\t{cell}\t{pin}\t{o['cin_rise']:.6e}\t{o['cin_fall']:.6e}")
    t = raw["time"] * 1e9
    for m in d.inst:
        if m["kind"] == "dcap":
            i = raw[f"i(vi{m['k']})"]
            q_r = -integ(t, i, m["t1"], m["t2"]) * 1e-9; q_f = integ(t, i, m["t2"], t[-1]) * 1e-9
            L.append(f"cap\t{m['cell']}\t{m['pin']}\t{q_r / vdd * 1e12:.6e}\t{q_f / vdd * 1e12:.6e}")
    for m, o in meas:
        key = "arc" if m["kind"] == "grid" else "check"
        side = ",".join(f"{p}={int(v)}" for p, v in m["side"].items()) or "-"
        for q in ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power"):
            L.append(f"{key}\t{m['cell']}\t{m['pin']}\t{side}\t{q}\t{m['i']}\t{m['j']}\t{m['slew']:g}\t{m['load']:g}\t{o[q]:.6e}")
    for m in d.inst:
        if m["kind"] == "leak":
            L.append(f"leak\t{m['cell']}\t{m['when'] or '-'}\t{leaks[m['k']] * vdd * 1e9:.6e}")
    (cw / "tran.raw").unlink()   # raw waveforms stay off the disk
    Path(out_tsv).parent.mkdir(parents=True, exist_ok=True)
    Path(out_tsv).write_text("\n".join(L) + "\n")
    npts = sum(1 for m in d.inst if m["kind"] == "grid")
    nchk = sum(1 for m in d.inst if m["kind"] == "check")
    nlk = sum(1 for m in d.inst if m["kind"] == "leak")
    wall = time.monotonic() - t_start
    stats = (f"profile={profile} corner={corner} ngspice_launches=1 magic_launches=1 instances={len(d.inst)} "
             f"grid_points={npts} table_entries={npts * 2} check_points={nchk} leak_states={nlk} "
             f"tran_ns={t_end:.3g} pex_s={t_pex:.1f} ngspice_s={t_sim:.1f} wall_s={wall:.1f}")
    Path(out_tsv).with_suffix(".stats").write_text(stats + "\n")
    print("CHAR-STATS " + stats)
    print(f"CHAR-SIM-DONE {profile} {corner}")
    return 0


# ---------------------------------------------------------------- Liberty read-back check
def parse_liberty(text: str):
    """Minimal Liberty reader: returns {cell: {(pin, related, table): (idx1, idx2, values)}}."""
    cells = {}
    cell = pin = related = None
    stack = []
    tables = []
    for raw in text.splitlines():
        l = raw.strip()
        mc = re.match(r'cell \("([^"]+)"\) \{', l)
        mp = re.match(r'pin \("([^"]+)"\) \{', l)
        mt = re.match(r'(cell_rise|cell_fall|rise_transition|fall_transition|rise_power|fall_power) \("[^"]*"\) \{', l)
        if mc:
            cell = mc.group(1); cells[cell] = {}
        elif mp:
            pin = mp.group(1)
        elif l.startswith("timing ()") or l.startswith("internal_power ()"):
            tables = []; related = None
        elif mt:
            tables.append([mt.group(1), None, None, []])
        elif l.startswith("index_1(") and tables:
            tables[-1][1] = [float(x) for x in re.search(r'"([^"]*)"', l).group(1).split(",")]
        elif l.startswith("index_2(") and tables:
            tables[-1][2] = [float(x) for x in re.search(r'"([^"]*)"', l).group(1).split(",")]
        elif l.startswith("values(") or (tables and tables[-1][3] is not None and l.startswith('"') and l.endswith(("\\", ");"))):
            for row in re.findall(r'"([^"]*)"', l):
                tables[-1][3].append([float(x) for x in row.split(",")])
        elif l.startswith("related_pin"):
            related = re.search(r'"([^"]+)"', l).group(1)
            for tb in tables:
                cells[cell][(pin, related, tb[0])] = (tb[1], tb[2], np.array(tb[3]))
        _ = stack
    return cells


def interp2(idx1, idx2, vals, x, y):
    i = int(np.clip(np.searchsorted(idx1, x) - 1, 0, len(idx1) - 2))
    j = int(np.clip(np.searchsorted(idx2, y) - 1, 0, len(idx2) - 2))
    u = (x - idx1[i]) / (idx1[i + 1] - idx1[i]); w = (y - idx2[j]) / (idx2[j + 1] - idx2[j])
    return ((1 - u) * (1 - w) * vals[i, j] + u * (1 - w) * vals[i + 1, j]
            + (1 - u) * w * vals[i, j + 1] + u * w * vals[i + 1, j + 1])


def check(lib, tsv, *flags) -> int:
    expect_fail = "--expect-fail" in flags
    cells = parse_liberty(Path(lib).read_text())
    worst = (0.0, "")
    bad = 0; n = 0
    for l in Path(tsv).read_text().splitlines():
        f = l.split("\t")
        if f[0] != "check" or f[4].endswith("_power"):
            continue
        cell, pin, q, s, cl, v = f[1], f[2], f[4], float(f[7]), float(f[8]), float(f[9])
        key = (("Y", pin, q))
        if cell not in cells or key not in cells[cell]:
            print(f"CHAR-CHECK {cell} {pin} {q}: table missing in {lib}"); bad += 1; continue
        i1, i2, vals = cells[cell][key]
        p = interp2(i1, i2, vals, s, cl)
        err = abs(p - v) / abs(v)
        n += 1
        line = f"{cell} {pin}->Y {q} slew={s} load={cl} sim={v:.5f} table={p:.5f} err={100 * err:.2f}%"
        if err > 0.10:
            bad += 1; print("CHAR-CHECK FAIL " + line)
        if err >= worst[0]:
            worst = (err, line)
    print(f"CHAR-CHECK {n} values compared, {bad} beyond 10 %; worst: {worst[1]}")
    ok = (bad > 0) if expect_fail else (bad == 0 and n > 0)
    print(f"CHAR-CHECK {'PASS' if ok else 'FAIL'}{' (damaged copy caught)' if expect_fail and ok else ''}")
    print("CHECK-COMPLETE char/check")
    return 0 if ok else 1


if __name__ == "__main__":
    cmd, *args = sys.argv[1:]
    sys.exit({"sim": sim, "check": check}[cmd](*args))
