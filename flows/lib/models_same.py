#!/usr/bin/env python3
"""The models every bench loads (flowlib.model_section) are the kit's `.lib` section.

Usage:
  $PYTHON_EXE flows/lib/models_same.py check WORKDIR CORNER... [--lib FILE]
      Per corner, one circuit (an inverter of the kit's core devices, nfet_01v8 and
      pfet_01v8_hvt, at mid-rail input, and a reverse-biased diode_pw2nd_05v5) simulated twice:
      with `.lib <kit sky130.lib.spice> CORNER` and with model_section(CORNER, FILE) (FILE: the
      kit's file unless --lib names a copy). Every printed current must be the same to 12 digits.
      PASS / FAIL lines per corner, then MODELS-SAME-COMPLETE; an error (ngspice did not finish,
      no such section) prints MODELS-SAME ERROR and exits 2 without the marker.
  $PYTHON_EXE flows/lib/models_same.py damage OUT CORNER FROM TO
      A copy of the kit's file, every include made absolute, with CORNER's include of FROM
      replaced by TO (a file of the same folder): the damaged copy for the boundary case.
"""
from __future__ import annotations

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from flowlib import MODELS, ModelSectionError, model_section, run_ngspice  # noqa: E402

END = "WICKTAP-MODELS-SAME-END"
VDD = 1.8
# the values compared: the inverter's supply current and output at mid-rail input, the diode's
# forward current at 0.6 V (`print` with numdgt: `echo $&` gives 6 digits)
PROBES = ("i(vdd)", "v(out)", "i(vr)")


def deck(models: list[str], temp: float) -> str:
    return "\n".join([
        "* flowlib.model_section against the kit's .lib", *models, f".temp {temp:g}",
        f"Vdd vdd 0 {VDD}", f"Vin in 0 {VDD / 2}", "Vr r 0 -0.6",
        "Xp out in vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15",
        "Xn out in 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15",
        "Xr 0 r sky130_fd_pr__diode_pw2nd_05v5 area=0.25 pj=2",
        ".control", "set noaskquit", "set numdgt=12", "op",
        *[f"print {p}" for p in PROBES], f'echo "{END}"', ".endc", ".end", ""])


class Error(Exception):
    pass


def values(text: str, wd: Path) -> dict[str, str]:
    wd.mkdir(parents=True, exist_ok=True)
    (wd / "deck.sp").write_text(text)
    res = run_ngspice(wd / "deck.sp", wd / "ngspice.log")
    if END not in res.log:
        raise Error(f"ngspice did not finish, see {res.log_path}")
    got = dict(re.findall(r"^(\S+) = (\S+)\s*$", res.log, re.M))
    if not set(PROBES) <= set(got):
        raise Error(f"ngspice printed {sorted(got)}, not {list(PROBES)}, see {res.log_path}")
    return {p: f"{float(got[p]):.12g}" for p in PROBES}


def check(workdir: str, *args: str) -> int:
    args = list(args)
    lib = MODELS
    if "--lib" in args:
        k = args.index("--lib")
        lib = Path(args[k + 1])
        del args[k:k + 2]
    if not args:
        raise Error("no corner given")
    bad = 0
    for corner in args:
        wd = Path(workdir).resolve() / corner
        ref = values(deck([f".lib {MODELS} {corner}"], 27), wd / "lib")
        got = values(deck(model_section(corner, lib), 27), wd / "section")
        diff = [f"{p}: .lib {ref[p]}, section {got[p]}" for p in PROBES if ref[p] != got[p]]
        if diff:
            bad += 1
            print(f"MODELS-SAME FAIL {corner}: " + "; ".join(diff))
        else:
            print(f"MODELS-SAME PASS {corner}: " + ", ".join(f"{p} {ref[p]}" for p in PROBES))
    print("MODELS-SAME " + ("FAIL" if bad else "PASS"))
    print("MODELS-SAME-COMPLETE")
    return 1 if bad else 0


def damage(out: str, corner: str, frm: str, to: str) -> int:
    base = MODELS.parent
    lines, inside, done = [], False, 0
    for raw in MODELS.read_text().splitlines():
        words = raw.split()
        if words[:1] == [".lib"] and len(words) == 2:
            inside = words[1] == corner
        if words[:1] == [".include"] and len(words) == 2:
            name = words[1].strip("\"'")
            if inside and Path(name).name == frm:
                name = str(Path(name).with_name(to)); done += 1
            raw = f".include {base / name}"
        lines.append(raw)
    if done != 1:
        raise Error(f"section {corner} includes {frm} {done} times, not once")
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text("\n".join(lines) + "\n")
    return 0


if __name__ == "__main__":
    try:
        cmd, rest = sys.argv[1], sys.argv[2:]
        sys.exit({"check": check, "damage": damage}[cmd](*rest))
    except (Error, ModelSectionError, KeyError, IndexError, TypeError) as e:
        print(f"MODELS-SAME ERROR {type(e).__name__}: {e}")
        sys.exit(2)
