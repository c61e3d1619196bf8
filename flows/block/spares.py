"""Add spare cells to the synthesized block netlist.

Every wicktap logic cell (gates, and the spare cluster wicktap__spare_* once it is in
cells.txt) that synthesis did not use is added as a spare instance, inputs tied off by our
X2 tie cells (inputs A*/first input -> wicktap__tielo_2, others -> wicktap__tiehi_2), outputs
left open.  Usage: spares.py IN.v CELLS.txt OUR.v OUT.v  (OUR.v = our Verilog models, for pins)
"""
import re
import sys

src, cells_txt, our_v, dst = sys.argv[1:5]
net = open(src).read()
cells = [c.strip() for c in open(cells_txt) if c.strip()]
models = open(our_v).read()


def ports(cell):
    m = re.search(r"module\s+%s\s*\((.*?)endmodule" % re.escape(cell), models, re.S)
    body = m.group(1)
    ins = re.findall(r"\binput\s+(?:wire\s+)?(\w+)\s*;", body)
    outs = re.findall(r"\boutput\s+(?:wire\s+)?(\w+)\s*;", body)
    return ins, outs


logic = [c for c in cells
         if re.match(r"wicktap__(inv|nand2|nor2|aoi21|oai21|spare)_", c)]
used = set(re.findall(r"^\s*(wicktap__\w+)\s", net, re.M))
spares = [c for c in logic if c not in used]
lines = ["  // ---- spares (flows/block/spares.py): unused logic cells, inputs tied off",
         "  wire spare_lo, spare_hi;",
         "  wicktap__tielo_2 spare_tielo (.LO(spare_lo));",
         "  wicktap__tiehi_2 spare_tiehi (.HI(spare_hi));"]
for i, c in enumerate(spares):
    ins, outs = ports(c)
    conns = [f".{p}({'spare_lo' if k == 0 else 'spare_hi'})" for k, p in enumerate(sorted(ins))]
    for p in outs:
        lines.append(f"  wire spare{i}_{p};")
        conns.append(f".{p}(spare{i}_{p})")
    lines.append(f"  {c} spare{i} ({', '.join(conns)});")
# Antenna protection at the block inputs (as OpenLane's port-diode strategy): one of our
# diodes on every primary input net, cycling through the diode sizes in cells.txt.
diodes = [c for c in cells if re.match(r"wicktap__diode_\d+$", c)]
ins = []
for m in re.finditer(r"^\s*input\s+(?:\[(\d+):(\d+)\]\s+)?(\w+)\s*;", net, re.M):
    if m.group(1) is None:
        ins.append(m.group(3))
    else:
        hi, lo = int(m.group(1)), int(m.group(2))
        ins += [f"{m.group(3)}[{b}]" for b in range(min(hi, lo), max(hi, lo) + 1)]
if diodes:
    lines.append("  // ---- input-port antenna diodes (flows/block/spares.py)")
    for i, n in enumerate(ins):
        lines.append(f"  {diodes[i % len(diodes)]} ant_in{i} (.DIODE({n}));")
k = net.rfind("endmodule")
open(dst, "w").write(net[:k] + "\n".join(lines) + "\n" + net[k:])
print(f"SPARES {len(spares)}: {' '.join(spares)}; input diodes {len(ins) if diodes else 0}")
