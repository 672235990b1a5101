#!/usr/bin/env python3
"""Extracted wiring of the timing nets against their wire budgets"""

import argparse
import re
import sys
from pathlib import Path

SCALES = {"meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
# the instances whose budgets the drawn core must hold; the replicas carry DC references
TIMED = {"tia": ["xmain"], "comparator": ["xcomp_one", "xcomp_strobe"]}


class TableError(Exception):
    pass


def value(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[kmunpf])?f?", text.strip().lower())
    if not match:
        raise TableError(f"not a capacitance: {text}")
    return float(match[1]) * SCALES.get(match[2], 1)


def budgets(schematic):
    """{extracted net name: budget in F} from the Cwire lines of the timed instances; a budget on
    a port takes the name of the net that the instance connects there."""
    ports, connections, lines, subcircuit = {}, {}, {}, None
    for line in Path(schematic).read_text().splitlines():
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt":
            subcircuit = words[1].lower()
            ports[subcircuit] = [word.lower() for word in words[2:] if "=" not in word]
        elif head == ".ends":
            subcircuit = None
        elif head.startswith("cwire"):
            if subcircuit not in TIMED or len(words) < 4:
                raise TableError(f"wire budget outside a timed subcircuit or garbled: {line.strip()}")
            lines.setdefault(subcircuit, []).append((words[1].lower(), value(words[3])))
        elif head[:1] == "x" and words[-1].lower() in TIMED:
            connections[head] = [word.lower() for word in words[1:-1]]

    found = {}
    for subcircuit, budgeted in lines.items():
        for instance in TIMED[subcircuit]:
            if instance not in connections:
                raise TableError(f"no instance {instance} of {subcircuit} in {schematic}")
            bound = dict(zip(ports[subcircuit], connections[instance]))
            for net, budget in budgeted:
                found[bound.get(net, f"{instance}_{net}")] = budget
    if not found:
        raise TableError(f"no wire budget in {schematic}")
    return found


def wiring(extracted, nets):
    """{net: summed capacitance in F} of every C element on each net."""
    totals = {net: 0.0 for net in nets}
    seen = set()
    for line in Path(extracted).read_text().splitlines():
        words = line.split()
        if not words or not words[0][:1] in "cC":
            continue
        if len(words) < 4:
            raise TableError(f"garbled capacitor: {line.strip()}")
        first, second = words[1].lower(), words[2].lower()
        for net in (first, second):
            if net in totals and first != second:
                totals[net] += value(words[3])
                seen.add(net)
    missing = sorted(set(nets) - seen)
    if missing:
        raise TableError(f"no extracted capacitance on {', '.join(missing)}")
    return totals


def table(schematic, extracted):
    limits = budgets(schematic)
    totals = wiring(extracted, limits)
    rows = []
    for net in sorted(limits):
        rows.append((net, limits[net], totals[net], totals[net] <= limits[net]))
    return rows


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("schematic", help="schematic with the Cwire budgets, for example build/layout/core_budget.spice")
    parser.add_argument("extracted", help="extracted netlist of the core")
    args = parser.parse_args()
    try:
        rows = table(args.schematic, args.extracted)
    except (OSError, TableError) as error:
        print(f"wire_table: {error}", file=sys.stderr)
        return 1

    # Print each net and a verdict
    print(f"{'net':24} {'budget, fF':>10} {'extracted, fF':>14}  verdict")
    for net, budget, total, held in rows:
        print(f"{net:24} {budget * 1e15:10.1f} {total * 1e15:14.1f}  {'held' if held else 'over'}")
    over = [row[0] for row in rows if not row[3]]
    print(f"wire_table: {len(rows) - len(over)} of {len(rows)} nets within their budgets"
          + (f", over: {', '.join(over)}" if over else ""))
    return 0


if __name__ == "__main__":
    sys.exit(main())
