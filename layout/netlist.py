"""Flat device list of a SPICE subcircuit"""

import dataclasses
import re
from pathlib import Path

KIT_PREFIX = "sky130_fd_pr__"
# Ideal capacitors named so are wire budgets: schematic runs carry them, the layout does not
WIRE_BUDGET_PREFIX = "cwire"
SCALES = {"meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


@dataclasses.dataclass
class Device:
    name: str          # hierarchical, for example main.XM1
    model: str         # without the kit prefix
    nets: list         # in the order of the model's pins
    params: dict       # lower-case keys, values in um where they are sizes
    instance: str = "" # the core-level instance that holds it, "" at the top
    local: str = ""    # the name inside that instance


def number(text):
    """A SPICE number such as 0.5, 2u or 1e-6."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[kmunpf])?[a-z]*", text.strip().lower())
    if not match:
        raise ValueError(f"not a number: {text}")
    return float(match[1]) * SCALES.get(match[2], 1)


def logical_lines(path):
    """Lines with continuations joined and comments removed."""
    lines = []
    for raw in Path(path).read_text().splitlines():
        text = re.sub(r"\s\$.*|;.*", "", raw).rstrip()
        if not text.strip() or text.lstrip().startswith("*"):
            continue
        if text.lstrip().startswith("+") and lines:
            lines[-1] += " " + text.lstrip()[1:]
        else:
            lines.append(text.strip())
    return lines


class Netlist:
    def __init__(self, paths):
        self.subcircuits = {}
        for path in paths:
            self.read(path)

    def read(self, path):
        current = None
        for line in logical_lines(path):
            words = line.split()
            head = words[0].lower()
            if head == ".subckt":
                current = (words[1].lower(), [word for word in words[2:] if "=" not in word], [])
                self.subcircuits[current[0]] = current
            elif head == ".ends":
                current = None
            elif current is not None and not head.startswith(".") and not is_wire_budget(head):
                current[2].append(words)

    def flatten(self, top):
        """The ports of top and its devices."""
        name, ports, _ = self.subcircuits[top.lower()]
        devices = []
        self._expand(name, {port: port for port in ports}, "", "", devices)
        return ports, devices

    def _expand(self, subcircuit, bound, prefix, instance, devices):
        _, ports, lines = self.subcircuits[subcircuit]
        for words in lines:
            label = words[0]
            positional = [word for word in words[1:] if "=" not in word]
            params = {}
            for word in words[1:]:
                if "=" in word:
                    key, value = word.split("=", 1)
                    params[key.lower()] = number(value)
            target = positional[-1]
            nets = [bound.get(net, prefix + net) for net in positional[:-1]]
            if target.lower().startswith(KIT_PREFIX):
                devices.append(Device(prefix + label, target[len(KIT_PREFIX):].lower(), nets, params,
                                      instance, label))
            elif target.lower() in self.subcircuits:
                child_ports = self.subcircuits[target.lower()][1]
                if len(child_ports) != len(nets):
                    raise ValueError(f"{prefix + label} connects {len(nets)} nets to {len(child_ports)} ports")
                child = label[1:] if label[0] in "xX" else label
                self._expand(target.lower(), dict(zip(child_ports, nets)), f"{prefix}{child}.",
                             instance or child, devices)
            else:
                raise ValueError(f"{prefix + label} uses {target}, which is neither a subcircuit nor a kit device")


def is_wire_budget(label):
    return label.lower().startswith(WIRE_BUDGET_PREFIX)


def schematic_text(paths, wire_budgets=True):
    """The given files joined, with or without their wire budgets."""
    lines = []
    for path in paths:
        for line in Path(path).read_text().splitlines():
            words = line.split()
            if not wire_budgets and words and is_wire_budget(words[0]):
                continue
            lines.append(line)
    return "\n".join(lines) + "\n"
