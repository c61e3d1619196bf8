"""Drive every net of the synthesized block within the limits its STA judges: the SDC's
max_fanout on every driver, and each driver's max_capacitance at the slow corner (ss, with the
max RC), estimated before placement (WIRE_PF, LOAD_PF, PORT_PF).

We have no buffer cell, so neither ABC's `buffer` (it fails on our mapped network), OpenROAD's
`repair_design` (RSZ-0022 "no buffers found") nor CTS can do it; the clock (24 flops) is such a
net too. Two repairs, in order:
  * upsize: one of our X1/X2 gates that drives more than its slow-corner max_capacitance allows
    becomes the next drive strength of its family (same function, same pins) that does;
  * split: a net with more loads than max_fanout, or more than its driver (at X4, a flop, or an
    input port's driving cell from the SDC) allows, becomes driver -> one root wicktap__inv_4 ->
    k leaf wicktap__inv_4 -> the loads, dealt evenly (two inversions: the same polarity).
An input port counts the antenna diode spares.py adds on it as one more load; loads that are not
instance input pins (an output port, directly or via `assign`) stay on the driver's net and count
in its estimate, also where they are the net's only load; tie cells' nets are
constants (OpenSTA checks no limit on them) and are left as they are.

Usage: fanout.py IN.v OUT.v SDC OUR.v OUR_SS.lib KIT_SS.lib
  (OUR.v: our Verilog models, for pin directions; the ss Liberty files: max_capacitance and the
  kit cells' pin directions). Prints `FANOUT ...` at the end.
"""
import collections
import math
import re
import sys

INV = "wicktap__inv_4"
# A net's routed capacitance at the slow corner with the kit's max RC, pins included, estimated
# before placement as WIRE_PF + LOAD_PF x loads + PORT_PF x output ports (a port's wire runs to the
# die edge and carries the SDC's set_load): measured on the minimum block, the worst net of each
# kind: gate outputs 1 load 0.030 pF, 3 loads 0.062, 6-8 loads 0.094 (the line through the first
# two, above the third); a flop's Q into 2 gates and an output port 0.097, into 4 and a port 0.103.
WIRE_PF = 0.016
LOAD_PF = 0.016
PORT_PF = 0.045
FAMILY = re.compile(r"^(wicktap__(?:inv|nand2|nor2|aoi21|oai21))_(\d+)$")


def sdc_facts(sdc: str):
    t = open(sdc).read()
    m = re.search(r"^\s*set_max_fanout\s+(\d+)\s", t, re.M)
    if not m:
        raise SystemExit(f"fanout: no set_max_fanout in {sdc}")
    clocks = set(re.findall(r"^\s*create_clock\b.*\[get_ports\s+(\w+)\]", t, re.M))
    drv = re.search(r"^\s*set_driving_cell\s+-lib_cell\s+(\S+)\s+-pin\s+(\S+)", t, re.M)
    return int(m.group(1)), clocks, (drv.group(1), drv.group(2)) if drv else None


def lib_cells(path: str) -> dict[str, str]:
    t = open(path).read()
    starts = [(m.group(1), m.start()) for m in re.finditer(r'^\s*cell\s*\(\s*"?(\w+)"?\s*\)', t, re.M)]
    return {c: t[s:(starts[i + 1][1] if i + 1 < len(starts) else len(t))] for i, (c, s) in enumerate(starts)}


def pin_max_cap(body: str, pin: str | None = None) -> float | None:
    for m in re.finditer(r'pin\s*\(\s*"?(\w+)"?\s*\)\s*\{(.*?)\n\s{8}\}', body, re.S):
        mc = re.search(r"max_capacitance\s*:\s*([\d.eE+-]+)", m.group(2))
        if mc and (pin is None or m.group(1) == pin):
            return float(mc.group(1))
    return None


def main(src, dst, sdc, our_v_path, our_lib, kit_lib):
    text = open(src).read()
    our_v = open(our_v_path).read()
    libs = {**lib_cells(kit_lib), **lib_cells(our_lib)}
    n_max, clocks, drive = sdc_facts(sdc)

    def inputs_of(cell: str) -> set[str]:
        if cell.startswith("wicktap__"):
            m = re.search(r"module\s+%s\s*\((.*?)endmodule" % re.escape(cell), our_v, re.S)
            if not m:
                raise SystemExit(f"fanout: no model of {cell}")
            return set(re.findall(r"\binput\s+(?:wire\s+)?(\w+)\s*;", m.group(1)))
        if cell not in libs:
            raise SystemExit(f"fanout: {cell} not in {kit_lib}")
        return set(re.findall(r'pin\s*\(\s*"?(\w+)"?\s*\)\s*\{[^{}]*?direction\s*:\s*"?input', libs[cell], re.S))

    def cap_of(cell: str, pin: str | None = None) -> float:
        c = pin_max_cap(libs.get(cell, ""), pin)
        if c is None:
            raise SystemExit(f"fanout: no max_capacitance for {cell} {pin or ''}")
        return c

    inst_re = re.compile(r"^(\s*)(\S+)\s+(\S+)\s*\((.*?)\);", re.M | re.S)
    body_start = text.find(");", text.find("module")) + 2
    loads: dict[str, list] = {}      # net -> [(instance, pin)]
    driver: dict[str, tuple] = {}    # net -> (instance, cell, pin)
    cells: dict[str, str] = {}       # instance -> cell
    ins_of: dict[str, set] = {}
    for m in inst_re.finditer(text, body_start):
        cell, inst = m.group(2), m.group(3)
        if cell in ("input", "output", "wire", "assign", "module", "endmodule"):
            continue
        cells[inst] = cell
        ins = ins_of.setdefault(cell, inputs_of(cell))
        for pm in re.finditer(r"\.(\w+)\(([^()]*)\)", m.group(4)):
            net = pm.group(2).strip()
            if pm.group(1) in ins:
                loads.setdefault(net, []).append((inst, pm.group(1)))
            else:
                driver[net] = (inst, cell, pm.group(1))
    fixed: dict[str, int] = {}
    for m in re.finditer(r"^\s*assign\s+\S+\s*=\s*(.*?);", text, re.M | re.S):
        for n in re.split(r"[{},]", m.group(1)):
            if n.strip():
                fixed[n.strip()] = fixed.get(n.strip(), 0) + 1
    ports_in = set()
    for m in re.finditer(r"^\s*input\s+(?:\[(\d+):(\d+)\]\s+)?(\w+)\s*;", text, re.M):
        if m.group(1) is None:
            ports_in.add(m.group(3))
        else:
            a, b = sorted((int(m.group(1)), int(m.group(2))))
            ports_in |= {f"{m.group(3)}[{i}]" for i in range(a, b + 1)}

    ports_out = set()
    for m in re.finditer(r"^\s*output\s+(?:\[(\d+):(\d+)\]\s+)?(\w+)\s*;", text, re.M):
        if m.group(1) is None:
            ports_out.add(m.group(3))
        else:
            a, b = sorted((int(m.group(1)), int(m.group(2))))
            ports_out |= {f"{m.group(3)}[{i}]" for i in range(a, b + 1)}

    resize: dict[str, str] = {}      # instance -> new cell
    rewire: dict[tuple, str] = {}    # (instance, pin) -> new net
    new, split, sized = [], [], []
    # every net with a load: instance pins, or only an output port (a gate that drives a port and
    # nothing else still carries the port's wire and set_load)
    port_only = {n for n in driver if n not in loads and (n in ports_out or n in fixed)}
    for net, ls in sorted([*loads.items(), *((n, []) for n in port_only)]):
        outs = fixed.get(net, 0) + (1 if net in ports_out else 0)
        keep = outs + (1 if net in ports_in else 0)
        n = len(ls) + keep

        def est(loads: int) -> float:
            return WIRE_PF + loads * LOAD_PF + outs * PORT_PF

        d = driver.get(net)
        if d and re.match(r"wicktap__tie(hi|lo)_", d[1]):
            continue
        if d:
            fam = FAMILY.match(d[1])
            if fam and n <= n_max:
                size = int(fam.group(2))
                while est(n) > cap_of(d[1] if size == int(fam.group(2)) else f"{fam.group(1)}_{size}") \
                        and f"{fam.group(1)}_{size * 2}" in libs:
                    size *= 2
                if size != int(fam.group(2)):
                    resize[d[0]] = f"{fam.group(1)}_{size}"
                    sized.append(f"{d[1].replace('wicktap__', '')}->{size}")
                cap = cap_of(resize.get(d[0], d[1]))
            elif fam:
                cap = cap_of(d[1])
            else:
                cap = cap_of(d[1], d[2])
        elif net in ports_in and net not in clocks and drive:
            cap = cap_of(drive[0], drive[1])
        else:
            cap = math.inf
        if n <= n_max and est(n) <= cap:
            continue
        if d and d[0] in resize:
            sized.pop()
            del resize[d[0]]
        if not ls:
            raise SystemExit(f"fanout: net {net} drives only ports, more than its driver {d[1] if d else '-'} carries at any size")
        per_leaf = min(n_max, math.floor((cap_of(INV) - WIRE_PF) / LOAD_PF))
        groups = math.ceil(len(ls) / per_leaf)
        if groups > per_leaf or keep + 1 > n_max or est(keep + 1) > cap:
            raise SystemExit(f"fanout: net {net} with {n} loads needs a deeper tree")
        size = math.ceil(len(ls) / groups)
        t = len(split)
        root = f"fo{t}_n"
        ref = f"{net} " if net.startswith("\\") else net     # an escaped name ends at a space
        new += [f"  wire {root};", f"  {INV} fo{t}_root (.A({ref}), .Y({root}));"]
        for g in range(groups):
            leaf = f"fo{t}_b{g}"
            new += [f"  wire {leaf};", f"  {INV} fo{t}_leaf{g} (.A({root}), .Y({leaf}));"]
            for inst, pin in ls[g * size:(g + 1) * size]:
                rewire[(inst, pin)] = leaf
        split.append(f"{net}:{n}->{groups}x{size}")

    def fix(m):
        inst = m.group(3)
        conns = re.sub(r"\.(\w+)\(([^()]*)\)",
                       lambda pm: f".{pm.group(1)}({rewire[(inst, pm.group(1))]})"
                       if (inst, pm.group(1)) in rewire else pm.group(0), m.group(4))
        return f"{m.group(1)}{resize.get(inst, m.group(2))} {inst} ({conns});"

    out = text[:body_start] + inst_re.sub(fix, text[body_start:])
    k = out.rfind("endmodule")
    if new:
        out = out[:k] + f"  // ---- fanout trees (flows/block/fanout.py, max_fanout {n_max})\n" \
            + "\n".join(new) + "\n" + out[k:]
    open(dst, "w").write(out)
    print(f"FANOUT max_fanout {n_max}, {WIRE_PF} + {LOAD_PF} pF a load + {PORT_PF} pF an output port: {len(split)} nets split "
          f"({' '.join(split) or 'none'}); {len(sized)} gates upsized ({' '.join(f'{k} x{v}' for k, v in sorted(collections.Counter(sized).items())) or 'none'})")


if __name__ == "__main__":
    main(*sys.argv[1:7])
