#!/usr/bin/env python3
"""One list of figures not yet met: docs/targets.tsv against the reports -> reports/unmet.md.

Usage ($PYTHON_EXE, stdlib only):
  unmet.py write OUT [--build DIR]              regenerate the list into OUT
  unmet.py check COMMITTED [--build DIR] [--out FILE]
                                                regenerate (into FILE too) and compare with COMMITTED; last line
                                                UNMET-CHECK-COMPLETE (exit 0), or UNMET-CHECK-FAILED
                                                (exit 1, a FAIL) after UNMET-DIFFERS + a diff, or
                                                UNMET-INPUT-MISSING naming the report/column/table and
                                                ERROR (exit 2: no verdict)
  unmet.py damaged KIND|all WORK [--build DIR]  make the damaged copy KIND (table DAMAGES below) under
                                                WORK and run the check on it: CAUGHT KIND + reason and
                                                UNMET-DAMAGED-COMPLETE (exit 0) only if the check fails
                                                (exit 1) for the damaged reason, or, for a damage that
                                                takes an input away, ERROR-AS-EXPECTED when the check
                                                reports it as an error (exit 2) naming the input (never
                                                counted as a catch); MISSED KIND otherwise (exit 1)
  unmet.py inputs OUT [--build DIR]             copy every file of the run folder the targets read into
                                                OUT (the same relative paths): a run folder for edited
                                                copies (flows/decap/target_edge.py)
Options: --targets FILE (default docs/targets.tsv), --reports DIR (stands for the repository's
`reports/` folder; damaged copies use it), --build DIR (the `make test` run folder: every figure
the list reads is this run's own measurement of the cells as drawn -- the reports `make test`
rebuilds and compares with the committed ones, the chosen rows of the sizing reports it
re-measures, the sign-off's tie levels -- and is read there).

Targets are data (docs/targets.tsv: the figure, its limit, where it is measured, the issue that
set it); this script only reads. Tables are read by header name, never by position: a report
whose table, column or rows are gone is an error naming the report and what is missing, so a
changed format can never shrink the list to nothing in silence.
"""
from __future__ import annotations

import argparse
import csv
import difflib
import os
import re
import shutil
import sys
from dataclasses import dataclass, field
from pathlib import Path

REPO = Path(__file__).resolve().parents[2]
TARGETS = REPO / "docs" / "targets.tsv"
TARGET_COLUMNS = ["id", "what", "limit", "unit", "report", "table", "rows", "cell", "profile", "corner",
                  "figure", "source"]
PROFILES = ("relaxed", "minimum")
BUILD_PREFIX = "build:"
# How a figure that only `make test` measures is named in the output (independent of --build).
BUILD_SHOWN = "BUILD"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
NOT_MEASURED = {"-", "–", "—", ""}
KIT_TECHLEF = "sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef"
KIT_LIBERTY_DIR = "sky130A/libs.ref/sky130_fd_sc_hd/lib"
KIT_SITE = "unithd"
JOIN_KEY = "cell"    # `per` figures join two tables of one report on this column


class InputError(Exception):
    """A report, table, column, row or file the targets need is missing or unreadable."""


# ---------------------------------------------------------------- targets

@dataclass
class Limit:
    op: str          # "<=", ">=", "in"
    lo: float | None
    hi: float | None
    text: str

    def holds(self, x: float) -> bool:
        return (self.lo is None or x >= self.lo) and (self.hi is None or x <= self.hi)

    def excess(self, x: float) -> float:
        """How far x is on the wrong side of the limit (negative: inside, by that much)."""
        sides = []
        if self.lo is not None:
            sides.append(self.lo - x)
        if self.hi is not None:
            sides.append(x - self.hi)
        return max(sides)


def parse_limit(text: str, where: str) -> Limit:
    m = re.fullmatch(rf"\s*(<=|>=)\s*({NUMBER})\s*", text)
    if m:
        v = float(m.group(2))
        return Limit(m.group(1), v if m.group(1) == ">=" else None, v if m.group(1) == "<=" else None,
                     f"{m.group(1)} {m.group(2)}")
    m = re.fullmatch(rf"\s*in\s+({NUMBER})\s*\.\.\s*({NUMBER})\s*", text)
    if m and float(m.group(1)) <= float(m.group(2)):
        return Limit("in", float(m.group(1)), float(m.group(2)), f"in {m.group(1)}..{m.group(2)}")
    raise InputError(f"{where}: limit '{text}' is not `<= X`, `>= X` or `in LO..HI`")


def read_targets(path: Path) -> list[dict]:
    if not path.is_file():
        raise InputError(f"{path}: targets table missing")
    lines = [ln for ln in path.read_text().splitlines() if ln.strip() and not ln.startswith("#")]
    rows = list(csv.reader(lines, delimiter="\t", quoting=csv.QUOTE_NONE))
    if not rows or rows[0] != TARGET_COLUMNS:
        raise InputError(f"{path}: header must be {' | '.join(TARGET_COLUMNS)}; found {' | '.join(rows[0]) if rows else 'nothing'}")
    targets, seen = [], set()
    for n, r in enumerate(rows[1:], start=2):
        if len(r) != len(TARGET_COLUMNS):
            raise InputError(f"{path}: row {n} ({r[0] if r else ''}) has {len(r)} fields, wants {len(TARGET_COLUMNS)}")
        t = dict(zip(TARGET_COLUMNS, r))
        if t["id"] in seen:
            raise InputError(f"{path}: target {t['id']} stated twice")
        seen.add(t["id"])
        t["limit_parsed"] = parse_limit(t["limit"], f"{path}: {t['id']}")
        targets.append(t)
    if not targets:
        raise InputError(f"{path}: no targets")
    return targets


# ---------------------------------------------------------------- markdown tables

@dataclass
class Table:
    report: str
    heading: str
    header: list[str]
    rows: list[list[str]]
    malformed: str = ""      # why the table cannot be read (raised only when a target uses it)

    def column(self, name: str) -> int:
        if name not in self.header:
            raise InputError(f"{self.report}: table under '{self.heading}' has no column '{name}' "
                             f"(columns: {' | '.join(self.header)})")
        return self.header.index(name)


def split_row(line: str) -> list[str]:
    body = line.strip()
    body = body[1:] if body.startswith("|") else body
    body = body[:-1] if body.endswith("|") else body
    return [c.strip() for c in body.split("|")]


def tables_of(report: str, text: str) -> list[Table]:
    """Every markdown table with the heading it sits under (the nearest heading line above it)."""
    lines = text.splitlines()
    out, heading, i = [], "", 0
    while i < len(lines):
        ln = lines[i]
        if ln.startswith("#"):
            heading = ln.strip()
        elif ln.lstrip().startswith("|") and i + 1 < len(lines) and re.fullmatch(r"\s*\|?[\s:|-]*-[\s:|-]*", lines[i + 1]):
            header = split_row(ln)
            body, malformed, j = [], "", i + 2
            while j < len(lines) and lines[j].lstrip().startswith("|"):
                cells = split_row(lines[j])
                if len(cells) != len(header) and not malformed:
                    malformed = f"line {j + 1} has {len(cells)} cells under {len(header)} columns"
                body.append(cells)
                j += 1
            out.append(Table(report, heading, header, body, malformed))
            i = j
            continue
        i += 1
    return out


def table_under(report: str, text: str, heading: str) -> Table:
    """The first table under the one heading that starts with `heading`."""
    headings = [ln.strip() for ln in text.splitlines() if ln.startswith("#") and ln.strip().startswith(heading)]
    if not headings:
        raise InputError(f"{report}: no heading starting '{heading}'")
    if len(set(headings)) > 1:
        raise InputError(f"{report}: heading '{heading}' is ambiguous ({'; '.join(headings)})")
    under = [t for t in tables_of(report, text) if t.heading == headings[0]]
    if not under:
        raise InputError(f"{report}: no table under '{headings[0]}'")
    if under[0].malformed:
        raise InputError(f"{report}: table under '{headings[0]}': {under[0].malformed}")
    return under[0]


# ---------------------------------------------------------------- figures

def numbers(text: str) -> list[float]:
    return [float(x) for x in re.findall(NUMBER, text)]


def one_number(text: str, what: str) -> float | None:
    if text in NOT_MEASURED:
        return None
    found = re.match(rf"\s*({NUMBER})", text)
    if not found:
        raise InputError(f"{what}: '{text}' holds no number")
    return float(found.group(1))


def ours_and_kit(text: str, what: str) -> tuple[float, float] | None:
    if text in NOT_MEASURED:
        return None
    m = re.fullmatch(rf"\s*({NUMBER})\s*/\s*({NUMBER})\s*", text)
    if not m or float(m.group(2)) <= 0:
        raise InputError(f"{what}: '{text}' is not `ours / kit` with a positive kit figure")
    return float(m.group(1)), float(m.group(2))


class Sources:
    """Opens reports (committed or in the build folder) and the kit's files, once each."""

    def __init__(self, reports_dir: Path | None, build: Path | None):
        self.reports_dir = reports_dir
        self.build = build
        self.texts: dict[Path, str] = {}

    def locate(self, spec: str) -> tuple[str, Path]:
        """(name shown in the output, file read) for a report path of targets.tsv."""
        if spec.startswith(BUILD_PREFIX):
            rel = spec[len(BUILD_PREFIX):]
            shown = f"{BUILD_SHOWN}/{rel}"
            if self.build is None:
                raise InputError(f"{shown}: measured only by `make test`; give its run folder with --build")
            return shown, self.build / rel
        if self.reports_dir is not None and spec.startswith("reports/"):
            return spec, self.reports_dir / spec[len("reports/"):]
        return spec, REPO / spec

    def text(self, shown: str, path: Path) -> str:
        if path not in self.texts:
            if not path.is_file():
                raise InputError(f"{shown}: report missing ({path})")
            self.texts[path] = path.read_text()
        return self.texts[path]

    def kit_file(self, rel: str) -> Path:
        root = os.environ.get("PDK_ROOT")
        if not root:
            raise InputError(f"PDK_ROOT is not set: the kit's {rel} is needed")
        path = Path(root) / rel
        if not path.is_file():
            raise InputError(f"kit file missing: {path}")
        return path

    def site_area(self) -> float:
        """Area of one unithd site, um^2, from the kit's tech LEF."""
        path = self.kit_file(KIT_TECHLEF)
        m = re.search(rf"^SITE {KIT_SITE}\b.*?^\s*SIZE\s+({NUMBER})\s+BY\s+({NUMBER})", path.read_text(), re.S | re.M)
        if not m:
            raise InputError(f"{path}: no SITE {KIT_SITE} SIZE")
        return float(m.group(1)) * float(m.group(2))

    def kit_pin_cap_fF(self, liberty: str, cell: str, pin: str) -> float:
        """capacitance of PIN of CELL in the kit's Liberty file, in fF."""
        path = self.kit_file(f"{KIT_LIBERTY_DIR}/{liberty}")
        text = path.read_text()
        unit = re.search(r'capacitive_load_unit\s*\(\s*([\d.]+)\s*,\s*"?(\w+)"?\s*\)', text)
        if not unit:
            raise InputError(f"{path}: no capacitive_load_unit")
        fF_per_unit = {"pf": 1e3, "ff": 1.0}
        if unit.group(2).lower() not in fF_per_unit:
            raise InputError(f"{path}: capacitive_load_unit '{unit.group(2)}' is neither pf nor ff")
        scale = float(unit.group(1)) * fF_per_unit[unit.group(2).lower()]
        block = group_block(text, rf'cell\s*\(\s*"?{re.escape(cell)}"?\s*\)', f"{path}: cell {cell}")
        pin_block = group_block(block, rf'pin\s*\(\s*"?{re.escape(pin)}"?\s*\)', f"{path}: {cell} pin {pin}")
        m = re.search(rf"^\s*capacitance\s*:\s*({NUMBER})", pin_block, re.M)
        if not m:
            raise InputError(f"{path}: {cell} pin {pin} has no capacitance")
        return float(m.group(1)) * scale


def group_block(text: str, opener: str, what: str) -> str:
    """The brace-delimited body after the first match of `opener` (a Liberty group)."""
    m = re.search(opener + r"\s*\{", text)
    if not m:
        raise InputError(f"{what}: not found")
    depth, i = 1, m.end()
    while depth and i < len(text):
        depth += {"{": 1, "}": -1}.get(text[i], 0)
        i += 1
    return text[m.end():i - 1]


@dataclass
class Figure:
    value: float
    raw: str         # the report's own text the figure comes from
    derived: bool    # computed from the text (a ratio, a count of sites ...), not the number as printed
    text: str = ""   # the number as the report prints it, when it is picked out of longer text

    def shown(self, unit: str, limit: Limit) -> str:
        if not self.derived:
            return self.raw
        return f"{self.text or show(self.value, unit, limit)} ({self.raw})"


def _paren(raw: str):
    m = re.search(rf"\(\s*({NUMBER})\s*\)", raw)
    return (float(m.group(1)), m.group(1)) if m else None


def _last_pct(raw: str):
    found = re.findall(rf"({NUMBER})\s*%", raw)
    return (float(found[-1]), found[-1]) if found else None


def _ours(raw: str):
    m = re.fullmatch(rf"\s*({NUMBER})\s*/\s*({NUMBER})\s*", raw)
    return (float(m.group(1)), m.group(1)) if m else None


def _absmax(raw: str):
    vals = numbers(raw)
    return (max(abs(x) for x in vals), "") if vals else None


# Figure kinds that pick one number out of a cell's text: kind -> (what it looks for,
# picker returning (value, text shown) or None).
PICKERS = {"paren": ("(number)", _paren), "last_pct": ("`N %`", _last_pct), "absmax": ("number", _absmax),
           "ours": ("`ours / kit`", _ours)}
# Figure kinds that judge a whole table (one figure per table read, not per row).
AGGREGATES = {"share_in"}


def figure_of(spec: str, table: Table, row: list[str], src: Sources, report_text: str, what: str) -> Figure | None:
    """Evaluate one figure expression of targets.tsv on one row; None when the row holds `-`."""
    kind, *args = spec.split(";")
    if not args:
        raise InputError(f"{what}: figure '{spec}' names no column")
    raw = row[table.column(args[0])]
    text = ""
    where = f"{table.report}: '{args[0]}' of {row[0]}"
    if kind == "value":
        v = one_number(raw, where)
    elif kind == "ratio":
        pair = ours_and_kit(raw, where)
        v = None if pair is None else pair[0] / pair[1]
    elif kind == "sites_over":
        pair = ours_and_kit(raw, where)
        site = src.site_area()
        # LEF areas are whole sites; the report rounds them to 0.01 um^2
        v = None if pair is None else float(round(pair[0] / site) - round(pair[1] / site))
    elif kind in PICKERS:
        looks_for, pick = PICKERS[kind]
        found = None if raw in NOT_MEASURED else pick(raw)
        if raw in NOT_MEASURED:
            v = None
        elif found is None:
            raise InputError(f"{where}: '{raw}' holds no {looks_for}")
        else:
            v, text = found
    elif kind == "per":
        if len(args) != 3:
            raise InputError(f"{what}: figure '{spec}' wants per;COL;HEADING;COL2")
        num = one_number(raw, where)
        other = table_under(table.report, report_text, args[1])
        key, col2 = other.column(JOIN_KEY), other.column(args[2])
        cell = row[table.column(JOIN_KEY)]
        match = [r for r in other.rows if r[key] == cell]
        if len(match) != 1:
            raise InputError(f"{table.report}: {len(match)} rows for {cell} in the table under '{other.heading}'")
        den = one_number(match[0][col2], f"{table.report}: '{args[2]}' of {row[0]}")
        raw = f"{raw} / {match[0][col2]}"
        v = None if num is None or den is None else num / den
    elif kind == "kitlib_ratio":
        if len(args) != 4:
            raise InputError(f"{what}: figure '{spec}' wants kitlib_ratio;COL;LIBERTY;CELL;PIN")
        num = one_number(raw, where)
        kit = src.kit_pin_cap_fF(args[1], args[2], args[3])
        raw = f"{raw} fF / {kit:.4g} fF ({args[1]})"
        v = None if num is None else num / kit
    else:
        raise InputError(f"{what}: unknown figure kind '{kind}'")
    return None if v is None else Figure(v, raw, kind != "value", text)


def aggregate_of(spec: str, table: Table, rows: list[list[str]], what: str) -> Figure:
    """share_in;COL;LO;HI: the share of the kept rows whose COL (its first number) lies in LO..HI."""
    kind, *args = spec.split(";")
    if kind != "share_in" or len(args) != 3:
        raise InputError(f"{what}: figure '{spec}' wants share_in;COL;LO;HI")
    col = table.column(args[0])
    lo, hi = float(args[1]), float(args[2])
    inside, judged = [], 0
    for row in rows:
        v = one_number(row[col], f"{table.report}: '{args[0]}' of {row[0]}")
        if v is None:
            continue
        judged += 1
        if lo <= v <= hi:
            inside.append(row[0])
    if not judged:
        raise InputError(f"{table.report}: no figure in '{args[0]}' under '{table.heading}'")
    raw = f"{len(inside)} of {judged} in {args[1]}..{args[2]}" + (f": {', '.join(inside)}" if inside else "")
    return Figure(len(inside) / judged, raw, True)


def row_filter(spec: str, table: Table, what: str):
    """A predicate on rows for `col=value & col~regex` (or `-`)."""
    if spec.strip() == "-":
        return lambda row: True
    tests = []
    for term in spec.split(" & "):
        m = re.fullmatch(r"\s*(.+?)\s*([=~])\s*(.*?)\s*", term)
        if not m:
            raise InputError(f"{what}: row filter '{term}' is not `column=value` or `column~regex`")
        col, op, arg = table.column(m.group(1)), m.group(2), m.group(3)
        try:
            re.compile(arg)
        except re.error as e:
            raise InputError(f"{what}: row filter '{term}': {e}") from None
        tests.append((lambda r, c=col, a=arg: r[c] == a) if op == "=" else
                     (lambda r, c=col, rx=re.compile(arg): rx.search(r[c]) is not None))
    return lambda row: all(t(row) for t in tests)


def name_of(template: str, table: Table, row: list[str], variables: dict[str, str]) -> str:
    """`{column}`, `{column:1}` (first word) or a path variable, in literal text."""
    def sub(m: re.Match) -> str:
        name, first_word = m.group(1), m.group(2) is not None
        value = variables[name] if name in variables and name not in table.header else row[table.column(name)]
        return value.split()[0] if first_word and value.split() else value
    return re.sub(r"\{([^{}:]+)(:1)?\}", sub, template)


# ---------------------------------------------------------------- evaluation

@dataclass
class Result:
    target: dict
    figures: list[tuple[dict, Figure]] = field(default_factory=list)   # (names, figure)
    not_measured: int = 0
    reports: list[str] = field(default_factory=list)

    def misses(self):
        lim = self.target["limit_parsed"]
        return [(n, f) for n, f in self.figures if not lim.holds(f.value)]


def evaluate(target: dict, src: Sources) -> Result:
    res = Result(target)
    what = f"target {target['id']}"
    per_profile = "{profile}" in target["report"] or "{profile}" in target["table"]
    specs = ([(target["report"].replace("{profile}", p), target["table"].replace("{profile}", p), {"profile": p})
              for p in PROFILES] if per_profile else [(target["report"], target["table"], {})])
    for spec, heading, variables in specs:
        shown, path = src.locate(spec)
        text = src.text(shown, path)
        table = table_under(shown, text, heading)
        keep = row_filter(target["rows"], table, what)
        figure_column = target["figure"].split(";")[1] if ";" in target["figure"] else ""
        table.column(figure_column)      # a missing figure column fails even when no row is kept
        for tmpl in ("cell", "profile", "corner"):
            name_of(target[tmpl], table, table.rows[0] if table.rows else [""] * len(table.header), variables)
        if shown not in res.reports:
            res.reports.append(shown)
        if target["figure"].split(";")[0] in AGGREGATES:
            kept = [row for row in table.rows if keep(row)]
            names = {k: name_of(target[k], table, kept[0] if kept else [""] * len(table.header), variables)
                     for k in ("cell", "profile", "corner")}
            names["report"] = shown
            res.figures.append((names, aggregate_of(target["figure"], table, kept, what)))
            continue
        for row in table.rows:
            if not keep(row):
                continue
            fig = figure_of(target["figure"], table, row, src, text, what)
            if fig is None:
                res.not_measured += 1
                continue
            names = {k: name_of(target[k], table, row, variables) for k in ("cell", "profile", "corner")}
            names["report"] = shown
            res.figures.append((names, fig))
    if not res.figures:
        raise InputError(f"{what}: no figure found in {', '.join(res.reports)} (table '{target['table']}', "
                         f"rows '{target['rows']}'): the report's format or the filter changed")
    return res


def show(x: float, unit: str, limit: Limit) -> str:
    """x as printed: ratios to 3 decimals, more where 3 would round it onto the other side of its limit."""
    if unit == "sites":
        return f"{x:+.0f}"
    if unit == "share":
        return f"{x:.3f}"
    if unit.startswith("x") or unit == "rise/fall":
        for decimals in range(3, 9):
            text = f"{x:.{decimals}f}"
            if limit.holds(float(text)) == limit.holds(x):
                return text
        return repr(x)
    return f"{x:.4g}"


def cells(*xs: str) -> str:
    return "| " + " | ".join(x.replace("|", "/") for x in xs) + " |"


def render(results: list[Result], src: Sources) -> str:
    unmet = [(r, n, f) for r in results for n, f in r.misses()]
    out = ["# Figures not yet met", "",
           "GENERATED by `flows/unmet/unmet.py write` from `docs/targets.tsv` (every numeric target the project set "
           "for its cells, where it is measured and the issue that set it) and the reports named below; do not edit. "
           "`make test` checks that this file equals its regeneration and prints it at the end. A figure that comes "
           "to meet its target drops out by itself; no release is cut while a row stands here.", ""]
    from_build = [r.target["id"] for r in results if all(x.startswith(BUILD_SHOWN + "/") for x in r.reports)]
    committed = [r.target["id"] for r in results if r.target["id"] not in from_build]
    if from_build:
        out += [f"Read from the `make test` run folder (`{BUILD_SHOWN}/...`, given with `--build`): this run's own "
                f"measurement of the cells as drawn (the reports it rebuilds and compares with the committed ones, the "
                f"chosen rows of the sizing reports it re-measures, the sign-off's tie levels): {', '.join(from_build)}.", ""]
    if committed:
        out += [f"Read from committed reports that `make test` does not re-measure: {', '.join(committed)}.", ""]
    out += ["## Not met", "",
            cells("target", "cell", "profile", "corner", "measured", "limit", "unit", "report"),
            "|---|---|---|---|---|---|---|---|"]
    for r, n, f in unmet:
        t = r.target
        out.append(cells(t["id"], n["cell"], n["profile"], n["corner"], f.shown(t["unit"], t["limit_parsed"]), t["limit"], t["unit"],
                         n["report"]))
    if not unmet:
        out.append(cells("none", "", "", "", "", "", "", ""))
    out += ["", "## Every target", "",
            "Figures judged, how many meet, and the one nearest to its limit or furthest past it.", "",
            cells("target", "what", "limit", "unit", "figures", "met", "not met", "worst", "source"),
            "|---|---|---|---|---|---|---|---|---|"]
    for r in results:
        t, lim = r.target, r.target["limit_parsed"]
        names, worst = max(r.figures, key=lambda nf: lim.excess(nf[1].value))
        where = ", ".join(x for x in (names["cell"], names["profile"], names["corner"]) if x and x != "-")
        judged = f"{len(r.figures)}" + (f" (+{r.not_measured} `-`)" if r.not_measured else "")
        out.append(cells(t["id"], t["what"], t["limit"], t["unit"], judged, str(len(r.figures) - len(r.misses())),
                         str(len(r.misses())), f"{worst.text or show(worst.value, t['unit'], lim)} ({where})", t["source"]))
    out += ["", f"unmet: {len(unmet)} figures"]
    return "\n".join(out) + "\n"


def generate(targets_path: Path, reports_dir: Path | None, build: Path | None) -> str:
    src = Sources(reports_dir, build)
    return render([evaluate(t, src) for t in read_targets(targets_path)], src)


def check(committed: Path, targets_path: Path, reports_dir: Path | None, build: Path | None,
          out: Path | None = None) -> tuple[int, list[str]]:
    """(exit status, lines printed); the regenerated list also goes to `out` when given."""
    try:
        fresh = generate(targets_path, reports_dir, build)
    except InputError as e:
        return 2, [f"UNMET-INPUT-MISSING: {e}", "ERROR: no verdict (an input is missing or unreadable)"]
    if out is not None:
        out.write_text(fresh)
    if not committed.is_file():
        return 2, [f"UNMET-INPUT-MISSING: {committed}: committed list missing", "ERROR: no verdict (an input is missing or unreadable)"]
    old = committed.read_text()
    if old != fresh:
        diff = difflib.unified_diff(old.splitlines(), fresh.splitlines(), str(committed), "regenerated", lineterm="")
        return 1, [f"UNMET-DIFFERS: {committed} differs from its regeneration (run `unmet.py write` and commit)",
                   *diff, "UNMET-CHECK-FAILED differs"]
    return 0, [fresh.rstrip("\n").splitlines()[-1], "UNMET-CHECK-COMPLETE"]


# ---------------------------------------------------------------- damaged copies

# kind: (file damaged -- `build/...` is the copy of the run folder's inputs --, text replaced, times it
#        occurs there, replacement (None: delete its line), line the check must print, what the damage
#        shows, outcome: `fail` -- the check runs to its end and says no (exit 1) -- or `error` -- an
#        input taken away: the check must refuse with no verdict (exit 2), naming it)
DAMAGES = {
    "row-deleted": ("unmet.md", "| spare.area.minimum | wicktap__nand2_4 |", 1, None,
                    r"^\+\| spare\.area\.minimum \| wicktap__nand2_4 \| minimum \| tt \| 1\.222 ",
                    "a row deleted from the committed list", "fail"),
    "value-flipped": ("build/reports/spare-vs-kit.md", "| nand2_4 | nand2_4 | 13.76 / 11.26 |", 1,
                      "| nand2_4 | nand2_4 | 11.26 / 11.26 |",
                      r"^-\| spare\.area\.minimum \| wicktap__nand2_4 \| minimum \| tt \| 1\.222 ",
                      "minimum nand2_4 area edited in this run's spare-vs-kit.md so that it meets the kit's", "fail"),
    "balance-edited": ("build/reports/spare-vs-kit.md", "| 1.44 / 1.41 | area +33 %, delay +8 % |", 1,
                       "| 1.20 / 1.41 | area +33 %, delay +8 % |",
                       r"^\+\| spare\.balanced_set \| spare gates \| relaxed \| tt \| 0\.067 \(1 of 15 in 0\.8\.\.1\.25: nand2_1\)",
                       "relaxed nand2_1's rise/fall at FO4 (as drawn) edited into the balanced range in this run's "
                       "spare-vs-kit.md: it must leave spare.balance and join the balanced set", "fail"),
    "limit-loosened": ("docs/targets.tsv", "\t>= 1.0\tx kit\tbuild:reports/decap-chosen.md", 1,
                       "\t>= 0.9\tx kit\tbuild:reports/decap-chosen.md", r"^-\| decap\.c_area\.relaxed \| ",
                       "decap.c_area.relaxed loosened from >= 1.0 to >= 0.9 in targets.tsv", "fail"),
    "column-renamed": ("build/reports/spare-vs-kit.md", "| E fJ/cycle |", 2, "| E fJ |",
                       r"^UNMET-INPUT-MISSING: BUILD/reports/spare-vs-kit.md: .*no column 'E fJ/cycle'",
                       "this run's spare-vs-kit.md with its energy column renamed (a changed format)", "error"),
    "report-missing": ("build/reports/decap-chosen.md", None, 0, None,
                       r"^UNMET-INPUT-MISSING: BUILD/reports/decap-chosen.md: report missing",
                       "this run's decap-chosen.md (the re-measured chosen decaps) removed", "error"),
    "build-missing": ("build", None, 0, None, r"^UNMET-INPUT-MISSING: BUILD/",
                      "an empty run folder", "error"),
}
OUTCOME_RC = {"fail": 1, "error": 2}


def build_inputs(targets_path: Path) -> list[str]:
    """The run-folder files (relative paths) the targets read."""
    out = []
    for t in read_targets(targets_path):
        if t["report"].startswith(BUILD_PREFIX):
            rel = t["report"][len(BUILD_PREFIX):]
            for r in ([rel.replace("{profile}", p) for p in PROFILES] if "{profile}" in rel else [rel]):
                if r not in out:
                    out.append(r)
    return out


def copy_inputs(targets_path: Path, build: Path, out: Path) -> list[str]:
    """Copy every run-folder file the targets read from BUILD to OUT (same relative paths); the missing ones."""
    missing = []
    for rel in build_inputs(targets_path):
        src = build / rel
        if not src.is_file():
            missing.append(rel)
            continue
        (out / rel).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(src, out / rel)
    return missing


def damaged(kind: str, work: Path, committed: Path, targets_path: Path, reports_dir: Path,
            build: Path | None) -> tuple[bool, list[str]]:
    """Make damaged copy `kind` under work/ and run the check on it."""
    target_file, old, times, new, expect, what, outcome = DAMAGES[kind]
    root = work / kind
    if root.exists():
        shutil.rmtree(root)
    (root / "docs").mkdir(parents=True)
    shutil.copytree(reports_dir, root / "reports")
    shutil.copy(targets_path, root / "docs" / "targets.tsv")
    shutil.copy(committed, root / "unmet.md")
    dmg_build = root / "build"
    dmg_build.mkdir()
    if build is not None and target_file != "build":
        copy_inputs(targets_path, build, dmg_build)
    if target_file != "build" and old is None:
        (root / target_file).unlink()
    elif old is not None:
        path = root / target_file
        text = path.read_text()
        if text.count(old) != times:
            return False, [f"MISSED {kind}: the damage no longer applies ('{old}' found {text.count(old)} times "
                           f"in {target_file}, not {times}); mend DAMAGES in flows/unmet/unmet.py"]
        if new is None:      # delete the whole line holding `old`
            text = "".join(ln for ln in text.splitlines(keepends=True) if old not in ln)
        else:
            text = text.replace(old, new)
        path.write_text(text)
    rc, lines = check(root / "unmet.md", root / "docs" / "targets.tsv", root / "reports", dmg_build)
    reason = next((ln for ln in lines if re.search(expect, ln)), None)
    if rc == OUTCOME_RC[outcome] and reason:
        if outcome == "error":
            return True, [f"ERROR-AS-EXPECTED {kind} ({what}): the check refused with no verdict: {reason}"]
        changed = [ln for ln in lines if re.match(r"[-+][^-+]", ln)][:3]
        return True, [f"CAUGHT {kind} ({what}) by: {reason}", *(f"    {ln}" for ln in changed)]
    return False, [f"MISSED {kind} ({what}): check exit {rc} (wanted {OUTCOME_RC[outcome]}, a{'n' if outcome == 'error' else ''} "
                   f"{outcome.upper()}), no line matching '{expect}'" if not reason else
                   f"MISSED {kind} ({what}): check exit {rc}, wanted {OUTCOME_RC[outcome]} ({outcome.upper()})", *lines[-5:]]


# ---------------------------------------------------------------- command line

def main(argv: list[str]) -> int:
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("mode", choices=["write", "check", "damaged", "inputs"])
    ap.add_argument("args", nargs="+")
    ap.add_argument("--build", type=Path)
    ap.add_argument("--targets", type=Path, default=TARGETS)
    ap.add_argument("--reports", type=Path)
    ap.add_argument("--out", type=Path, help="check: write the regenerated list here too (to print it)")
    a = ap.parse_args(argv)
    if a.mode == "write":
        try:
            text = generate(a.targets, a.reports, a.build)
        except InputError as e:
            print(f"UNMET-INPUT-MISSING: {e}")
            print("ERROR: no list written (an input is missing or unreadable)")
            return 2
        Path(a.args[0]).write_text(text)
        print(text.rstrip("\n").splitlines()[-1])
        print(f"UNMET-WRITE-COMPLETE {a.args[0]}")
        return 0
    if a.mode == "check":
        rc, lines = check(Path(a.args[0]), a.targets, a.reports, a.build, a.out)
        print("\n".join(lines))
        return rc
    if a.mode == "inputs":
        if a.build is None:
            print("ERROR unmet.py inputs OUT --build DIR: no run folder given")
            return 2
        try:
            missing = copy_inputs(a.targets, a.build, Path(a.args[0]))
        except InputError as e:
            print(f"ERROR {e}")
            return 2
        if missing:
            print(f"ERROR {a.build}: missing {', '.join(missing)}")
            return 2
        print(f"UNMET-INPUTS-COPIED {len(build_inputs(a.targets))} files -> {a.args[0]}")
        return 0
    kinds = list(DAMAGES) if a.args[0] == "all" else [a.args[0]]
    if len(a.args) != 2 or any(k not in DAMAGES for k in kinds):
        print(f"usage: unmet.py damaged KIND|all WORK [--build DIR]; kinds: {', '.join(DAMAGES)}")
        return 2
    work = Path(a.args[1])
    reports_dir = a.reports or REPO / "reports"
    committed = reports_dir / "unmet.md"
    # the clean copy must pass first: a damage is only caught if the undamaged input is clean
    rc, lines = check(committed, a.targets, reports_dir, a.build)
    if rc != 0:
        print("\n".join(lines))
        print("NO-BASELINE: the undamaged list fails its check (no damaged copy can be judged)")
        return 2
    done = 0
    for kind in kinds:
        ok, lines = damaged(kind, work, committed, a.targets, reports_dir, a.build)
        print("\n".join(lines))
        done += ok
    if done != len(kinds):
        print(f"UNMET-DAMAGED-FAILED {len(kinds) - done} of {len(kinds)} missed")
        return 1
    print(f"UNMET-DAMAGED-COMPLETE {done} of {len(kinds)} judged as planted "
          f"({', '.join(f'{k}: {DAMAGES[k][6].upper()}' for k in kinds)})")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
