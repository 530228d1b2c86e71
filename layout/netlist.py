"""Cleans Magic's flat extraction of the element for simulation."""
import os
import re
import sys

# usage: python3 layout/netlist.py BUILD_DIR RAW.spice OUT.spice
if len(sys.argv) != 4:
    sys.exit("usage: netlist.py BUILD_DIR RAW.spice OUT.spice")
build, raw, out = sys.argv[1:]


SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9}


def clean(name):
    return name.replace("/", "_").replace("#", "_")


def farads(value):
    match = re.fullmatch(r"([0-9.eE+-]+)([afpn]?)", value)
    if not match:
        sys.exit(f"error: unreadable capacitance {value}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


# read the flat netlist with continuation lines joined
text = open(raw).read().replace("\n+", " ")
lines = text.splitlines()
nets = set()
for line in lines:
    if line[:1] in ("X", "C"):
        nets.update(clean(token) for token in line.split()[1:] if "=" not in token)

# find each subcell instance and each rppd body inside it
instances = []
for line in open(os.path.join(build, "element.ext")):
    if line.startswith("use "):
        instances.append(tuple(line.split()[1:3]))
owner = {}
for cell, instance in instances:
    path = os.path.join(build, cell + ".ext")
    if not os.path.exists(path):
        continue
    for line in open(path):
        if not line.startswith("device rsubckt rppd"):
            continue
        names = re.findall(r'"([^"]+)"', line)
        body, ends = names[1], (names[2], names[3])
        flat = []
        for local in ends:
            candidates = [clean(f"{instance}/{local}"), clean(local)]
            candidates += [clean(f"{other}/{local}") for _, other in instances]
            found = [c for c in candidates if c in nets]
            if not found:
                sys.exit(f"error: no flat net for {cell} {local}")
            flat.append(found[0])
        owner[clean(f"{instance}/{body}")] = flat

# Magic gives each resistor body a node of its own, joined to nothing but
# capacitors, which leaves the DC solution singular: split those capacitors
# between the resistor's two ends.
moved = 0.0
dummies = 0
written = []
capacitors = []
for line in lines:
    if line.startswith("X"):
        tokens = [clean(t) if "=" not in t else t for t in line.split()]
        # drop the dummies, whose four terminals share one net
        if len(tokens) > 5 and tokens[5].startswith("sg13_") and len(set(tokens[1:5])) == 1:
            dummies += 1
            continue
        written.append(" ".join(tokens))
        continue
    if not line.startswith("C"):
        written.append(line)
        continue
    name, a, b, value = line.split()[:4]
    a, b = clean(a), clean(b)
    farad = farads(value)
    if a in owner or b in owner:
        moved += farad
        aa = owner.get(a, [a])
        bb = owner.get(b, [b])
        pairs = [(x, y) for x in aa for y in bb if x != y]
        for x, y in pairs:
            capacitors.append((min(x, y), max(x, y), farad / len(pairs), "b"))
        continue
    capacitors.append((min(a, b), max(a, b), farad, ""))
if not owner:
    sys.exit("error: no rppd body found in the extraction")

# Write the capacitors sorted by their nets and numbered in that order. Magic
# lists them in a different order on each run, which changes ngspice's matrix
# order and with it the rounding of every simulation.
ends = [index for index, line in enumerate(written) if line.strip().lower() == ".ends"]
if len(ends) != 1:
    sys.exit("error: expected one .ends in the extraction")
sorted_lines = [f"C{number}{kind} {a} {b} {farad:.6g}"
                for number, (a, b, farad, kind) in enumerate(sorted(capacitors), start=1)]
written[ends[0]:ends[0]] = sorted_lines
open(out, "w").write("\n".join(written) + "\n")
print(f"netlist: {dummies} shorted dummies dropped, {len(owner)} resistor bodies, "
      f"{moved * 1e15:.1f} fF split between their ends, {len(capacitors)} capacitors in net "
      f"order, wrote {out}")
