#!/usr/bin/env python3
"""Parallel MOS fingers of an extracted netlist as multiplied devices"""

import argparse
import os
import sys

AREAS = (("ad", "as"), ("pd", "ps"))
MOS_PARAMETERS = {"w", "l", "ad", "as", "pd", "ps"}


def logical_lines(text):
    """Lines with their continuations joined."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def is_mos(words):
    return len(words) > 5 and words[0][:1] in "xX" and "fet_" in words[5].lower()


def is_shorted_dummy(words):
    """A kit device whose every pin is on one net: it carries nothing and loads nothing."""
    if not words or words[0][:1] not in "xX":
        return False
    positional = [word for word in words[1:] if "=" not in word]
    nets, model = positional[:-1], positional[-1] if positional else ""
    return model.lower().startswith("sky130_fd_pr__") and len(nets) > 1 and len(set(nets)) == 1


def parse_mos(words):
    """(name, drain, gate, source, bulk, model, parameters) of a MOS line."""
    parameters = {}
    for word in words[6:]:
        key, equals, value = word.partition("=")
        if not equals or key.lower() not in MOS_PARAMETERS:
            raise ValueError(f"{words[0]}: unexpected word {word!r}")
        try:
            parameters[key.lower()] = float(value)
        except ValueError:
            raise ValueError(f"{words[0]}: {key} is not a number: {value!r}") from None
    missing = MOS_PARAMETERS - set(parameters)
    if missing:
        raise ValueError(f"{words[0]}: no {', '.join(sorted(missing))}")
    return words[0], *words[1:6], parameters


def merge(text):
    """The netlist with parallel fingers merged and shorted dummies dropped, and (fingers,
    devices, dummies) counted."""
    lines = logical_lines(text)
    if sum(line.lower().startswith(".subckt") for line in lines) != 1:
        raise ValueError("the netlist must hold exactly one subcircuit")

    # group fingers of one model, size, gate, bulk and channel ends
    groups, order, kept, dummies, fingers = {}, [], [], 0, 0
    for line in lines:
        words = line.split()
        if is_shorted_dummy(words):
            dummies += 1
            continue
        if not is_mos(words):
            kept.append(line)
            continue
        name, drain, gate, source, bulk, model, parameters = parse_mos(words)
        fingers += 1
        key = (model, parameters["w"], parameters["l"], gate, bulk, frozenset((drain, source)))
        if key not in groups:
            groups[key] = {"name": name, "nets": (drain, gate, source, bulk), "model": model,
                           "w": parameters["w"], "l": parameters["l"], "count": 0,
                           "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0}
            order.append(key)
        group = groups[key]
        swapped = drain != group["nets"][0]
        for drain_key, source_key in AREAS:
            first, second = (source_key, drain_key) if swapped else (drain_key, source_key)
            group[drain_key] += parameters[first]
            group[source_key] += parameters[second]
        group["count"] += 1

    # one device a group, each copy with the mean junction of its fingers
    devices = []
    for key in order:
        group = groups[key]
        count = group["count"]
        sizes = " ".join(f"{name}={group[name] / count:.6g}" for pair in AREAS for name in pair)
        multiplier = f" mult={count} m={count}" if count > 1 else ""
        devices.append(f"{group['name']} {' '.join(group['nets'])} {group['model']} "
                       f"w={group['w']:.6g} l={group['l']:.6g} {sizes}{multiplier}")
    start = next(index for index, line in enumerate(kept) if line.lower().startswith(".subckt")) + 1
    merged = kept[:start] + devices + kept[start:]
    return "\n".join(merged) + "\n", (fingers, len(devices), dummies)


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("source", help="flat netlist from signoff extract")
    parser.add_argument("target")
    args = parser.parse_args(argv)
    try:
        with open(args.source) as handle:
            text, (fingers, devices, dummies) = merge(handle.read())
    except (OSError, ValueError) as error:
        print(f"merge_fingers: {args.source}: {error}", file=sys.stderr)
        return 1
    with open(args.target, "w") as handle:
        handle.write(f"* {os.path.basename(args.source)} with parallel fingers merged by tools/merge_fingers.py\n")
        handle.write(text)
    print(f"merge_fingers: {fingers} fingers into {devices} devices, {dummies} shorted dummies dropped,"
          f" wrote {args.target}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
