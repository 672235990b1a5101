"""SKY130 device cells drawn from layers"""

import dataclasses
import math

# Sizes are integer nanometres. Every cell is drawn with a routing grid row at y = 0 and
# is placed on grid rows. A capacitor is also placed on grid columns, since its pins are
# fixed points; MOS straps and resistor pads find their grid columns after placement.
GRID = 680

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "polyres": (66, 13), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
    "capm": (89, 44), "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "rpm": (86, 20),
    "lvtn": (125, 44),
}

# Same-layer spacing between cells, and layers that may be merged across a gap instead
SPACING = {"nwell": 1270, "diff": 270, "tap": 270, "poly": 210, "li": 170, "met1": 140, "met2": 140,
           "met3": 1200, "met4": 300, "capm": 840, "nsdm": 380, "psdm": 380, "npc": 270, "rpm": 840,
           "lvtn": 380, "licon": 170, "mcon": 190, "polyres": 210}
MERGEABLE = {"nsdm", "psdm", "npc", "rpm", "lvtn"}
# Spacing between different layers of two neighbouring cells
CROSS = {("nwell", "diff"): 340, ("lvtn", "diff"): 420, ("rpm", "diff"): 525, ("rpm", "tap"): 525,
         ("rpm", "poly"): 400, ("nwell", "tap"): 340, ("diff", "tap"): 270, ("poly", "diff"): 75}


def around(x, y, half_x, half_y=None):
    half_y = half_x if half_y is None else half_y
    return (x - half_x, y - half_y, x + half_x, y + half_y)


def snap(value):
    """Down to the 5 nm manufacturing grid."""
    return value // 5 * 5


def span(count, pitch, start, stop, size):
    """Centres of count cuts of size at pitch, centred within start..stop."""
    used = (count - 1) * pitch + size
    first = start + snap((stop - start - used) // 2) + size // 2
    return [first + n * pitch for n in range(count)]


def fit(start, stop, size, pitch):
    """Centres of as many cuts as fit within start..stop."""
    count = max(1, (stop - start - size) // pitch + 1)
    return span(count, pitch, start, stop, size)


@dataclasses.dataclass
class Pin:
    net: str
    layer: str               # "met1": the router lands a via1; "met2": it joins on metal 2
    areas: list              # boxes that a via may sit within, on that layer
    fixed: list = dataclasses.field(default_factory=list)  # grid points that must be used as they are


@dataclasses.dataclass
class Cell:
    name: str
    shapes: dict = dataclasses.field(default_factory=dict)
    pins: list = dataclasses.field(default_factory=list)
    well: str = ""           # the net of its n-well, if it has one
    blocked: list = dataclasses.field(default_factory=list)  # (router layer, box) kept free of wires
    kind: str = "mos"
    heads: list = dataclasses.field(default_factory=list)    # resistor terminals: (pin, x, low, high)

    def add(self, layer, shape):
        x1, y1, x2, y2 = shape
        assert x2 > x1 and y2 > y1, (self.name, layer, shape)
        assert not any(value % 5 for value in shape), (self.name, layer, shape)
        self.shapes.setdefault(layer, []).append(shape)

    def extent(self, layer=None):
        boxes = [shape for name, shapes in self.shapes.items() if layer in (None, name) for shape in shapes]
        if not boxes:
            return None
        return (min(b[0] for b in boxes), min(b[1] for b in boxes), max(b[2] for b in boxes), max(b[3] for b in boxes))

    def moved(self, dx, dy):
        copy = Cell(self.name, {}, [], self.well, [], self.kind)
        for layer, shapes in self.shapes.items():
            copy.shapes[layer] = [shift(shape, dx, dy) for shape in shapes]
        copy.pins = [Pin(pin.net, pin.layer, [shift(area, dx, dy) for area in pin.areas],
                         [(x + dx, y + dy) for x, y in pin.fixed]) for pin in self.pins]
        copy.blocked = [(layer, shift(area, dx, dy)) for layer, area in self.blocked]
        copy.heads = [(copy.pins[self.pins.index(pin)], x + dx, low + dy, high + dy) for pin, x, low, high in self.heads]
        return copy


def shift(shape, dx, dy):
    return (shape[0] + dx, shape[1] + dy, shape[2] + dx, shape[3] + dy)


# MOS transistors

def mos(name, model, finger, length, fingers, drain, gate, source, body, outer="source"):
    """A row of fingers with horizontal straps on metal 1, bottom to top: body tap, source, drain, gate.

    Columns alternate source and drain, starting with the outer terminal. Straps of one net on
    neighbouring rows are joined, so a diode or a dummy needs no routing of its own.
    """
    cell = Cell(name, well=body if model.startswith("pfet") else "")
    pmos = model.startswith("pfet")
    pitch = length + 290
    columns = [n * pitch for n in range(fingers + 1)]
    roles = ["source" if (n % 2 == 0) == (outer == "source") else "drain" for n in range(fingers + 1)]
    diff_left, diff_right = columns[0] - 145, columns[-1] + 145

    # straps span at least one grid column with room for a via
    middle = snap((diff_left + diff_right) // 2)
    half = max((diff_right - diff_left + 1) // 2, 500)
    strap_left, strap_right = middle - half, middle + half

    body_y, source_y = 0, GRID
    diff_bottom = source_y - 200
    diff_top = diff_bottom + finger
    drain_y = source_y + GRID * max(1, math.ceil((diff_top - 360 - source_y) / GRID))
    gate_y = drain_y + GRID

    # diffusion and its implants
    cell.add("diff", (diff_left, diff_bottom, diff_right, diff_top))
    implant, tap_implant = ("psdm", "nsdm") if pmos else ("nsdm", "psdm")
    border = snap((diff_bottom + 145) // 2)
    cell.add(implant, (strap_left - 130, border, strap_right + 130, diff_top + 130))
    if model.endswith("lvt"):
        cell.add("lvtn", (strap_left - 180, diff_bottom - 180, strap_right + 180, diff_top + 180))

    # body tap
    tap_left, tap_right = strap_left, strap_right
    cell.add("tap", (tap_left, -145, tap_right, 145))
    cell.add(tap_implant, (tap_left - 130, -275, tap_right + 130, border))
    tap_cuts = fit(tap_left + 120, tap_right - 120, 170, 340)
    for x in tap_cuts:
        cell.add("licon", around(x, 0, 85))
    cell.add("li", (tap_cuts[0] - 165, -85, tap_cuts[-1] + 165, 85))
    for x in fit(tap_cuts[0] - 85, tap_cuts[-1] + 85, 170, 360):
        cell.add("mcon", around(x, 0, 85))
    if pmos:
        cell.add("nwell", (min(diff_left, tap_left) - 180, -325, max(diff_right, tap_right) + 180, diff_top + 180))

    # source and drain columns
    cuts = fit(diff_bottom + 60, diff_top - 60, 170, 340)
    for x, role in zip(columns, roles):
        for y in cuts:
            cell.add("licon", around(x, y, 85))
        low, high = cuts[0] - 165, cuts[-1] + 165
        strap = source_y if role == "source" else drain_y
        low, high = min(low, strap - 85), max(high, strap + 85)
        cell.add("li", (x - 85, low, x + 85, high))
        cell.add("mcon", around(x, strap, 85))

    # gates and their contact bar
    centres = []
    for n in range(fingers):
        left = columns[n] + 145
        cell.add("poly", (left, diff_bottom - 130, left + length, gate_y))
        centres.append(left + length // 2)
    contacts = []
    for x in centres:
        if not contacts or x - contacts[-1] >= 360:
            contacts.append(x)
    bar_left = min(columns[0] + 145, contacts[0] - 165)
    bar_right = max(columns[-1] - 145, contacts[-1] + 165)
    cell.add("poly", (bar_left, gate_y - 165, bar_right, gate_y + 165))
    for x in contacts:
        cell.add("licon", around(x, gate_y, 85))
        cell.add("mcon", around(x, gate_y, 85))
    cell.add("li", (contacts[0] - 165, gate_y - 85, contacts[-1] + 165, gate_y + 85))
    cell.add("npc", (contacts[0] - 185, gate_y - 185, contacts[-1] + 185, gate_y + 185))

    # straps, joined where neighbouring rows share a net
    rows = [(body_y, body), (source_y, source)]
    rows += [(source_y + GRID * n, None) for n in range(1, (drain_y - source_y) // GRID)]
    rows += [(drain_y, drain), (gate_y, gate)]
    for y, net in rows:
        if net is not None:
            cell.add("met1", (strap_left, y - 160, strap_right, y + 160))
    named = [(y, net) for y, net in rows if net is not None]
    for (y1, net1), (y2, net2) in zip(named, named[1:]):
        if net1 == net2:
            cell.add("met1", (strap_left, y1, strap_right, y2))
    # one pin for each run of joined straps
    groups = []
    for y, net in named:
        if groups and groups[-1][0] == net:
            groups[-1][1].append(y)
        else:
            groups.append((net, [y]))
    cell.pins = [Pin(net, "met1", [(strap_left, y - 160, strap_right, y + 160) for y in ys]) for net, ys in groups]
    return cell


# Precision poly resistors

RESISTOR_CUTS = {350: [0], 690: [0], 1410: [-355, 355]}
HEAD = 2080  # poly beyond the body at each end: the 2.0 um contact slot and its surround


def resistor(name, width, segments, first, last, body_gap=480):
    """Straight stripes of res_high_po in series, joined head to head on local interconnect.

    Each stripe is one device of its own length; the stripes of a series string merge in LVS.
    Only the two outer heads carry metal, and each has a pad on a grid column for its via.
    """
    cell = Cell(name, kind="resistor")
    pitch = width + body_gap
    longest = max(segments)
    heads = []
    for n, length in enumerate(segments):
        x = n * pitch
        bottom = 0
        top = bottom + length + 2 * HEAD
        cell.add("poly", (x - width // 2, bottom, x + width // 2, top))
        cell.add("polyres", (x - width // 2, bottom + HEAD, x + width // 2, bottom + HEAD + length))
        ends = []
        for low in (bottom + 80, top - HEAD):
            high = low + 2000
            for offset in RESISTOR_CUTS[width]:
                cell.add("licon", (x + offset - 95, low, x + offset + 95, high))
            cell.add("li", (x - width // 2, low - 80, x + width // 2, high + 80))
            ends.append((x, low, high))
        heads.append(ends)
        cell.add("psdm", (x - width // 2 - 110, bottom - 110, x + width // 2 + 110, top + 110))
    left, right = -width // 2, (len(segments) - 1) * pitch + width // 2
    height = longest + 2 * HEAD
    cell.add("npc", (left - 95, -95, right + 95, height + 95))
    rpm_left, rpm_right = left - 200, right + 200
    if rpm_right - rpm_left < 1270:
        grow = (1270 - (rpm_right - rpm_left) + 1) // 2
        rpm_left, rpm_right = rpm_left - grow, rpm_right + grow
    cell.add("rpm", (rpm_left, -200, rpm_right, height + 200))
    cell.add("psdm", (left - 110, -110, right + 110, height + 110))

    # series links: top heads after even stripes, bottom heads after odd ones
    for n in range(len(segments) - 1):
        end = 1 if n % 2 == 0 else 0
        x1, low, high = heads[n][end]
        x2, low2, high2 = heads[n + 1][end]
        cell.add("li", (x1, max(low, low2) - 80, x2, min(high, high2) + 80))

    terminal_heads = [heads[0][0], heads[-1][1 if len(segments) % 2 == 1 else 0]]
    half = max(width // 2 - 50, 125)
    for x, low, high in terminal_heads:
        cell.add("met1", (x - half, low - 55, x + half, high + 50))
        for y in fit(low + 5, high - 5, 170, 360):
            cell.add("mcon", around(x, y, 85))
    if first == last:
        x_first, x_last = terminal_heads[0][0], terminal_heads[1][0]
        lows = [terminal_heads[0][1], terminal_heads[1][1]]
        highs = [terminal_heads[0][2], terminal_heads[1][2]]
        cell.add("met1", (min(x_first, x_last) - 125, min(lows), max(x_first, x_last) + 125, max(highs)))
        cell.pins = [Pin(first, "met1", [])]
        cell.heads = [(cell.pins[0], *terminal_heads[0])]
    else:
        cell.pins = [Pin(first, "met1", []), Pin(last, "met1", [])]
        cell.heads = [(pin, *head) for pin, head in zip(cell.pins, terminal_heads)]
    return cell


def land(cell, pads):
    """Give each resistor terminal a metal 1 pad on a grid point, clear of the pads already given."""
    for pin, x, low, high in cell.heads:
        column = round(x / GRID) * GRID
        rows = range(math.ceil((low - 55 + 160) / GRID) * GRID, high + 50 - 160 + 1, GRID)
        half = 125
        for row in rows:
            pad = (min(x - half, column - 160), row - 160, max(x + half, column + 160), row + 160)
            if all(pad[0] >= other[2] + 140 or pad[2] + 140 <= other[0] or pad[1] >= other[3] + 140
                   or pad[3] + 140 <= other[1] for other in pads):
                break
        else:
            raise RuntimeError(f"{cell.name}: no room for the pad of {pin.net}")
        pads.append(pad)
        cell.add("met1", pad)
        pin.areas = [(column - 160, row - 160, column + 160, row + 160)]


# MIM capacitors

def capacitor(name, width, length, top, bottom):
    """cap_mim_m3_1 with both plates brought down to metal 2 pins on grid points.

    The bottom plate grows to the left for its vias. The top plate leaves on metal 4 to a
    landing below the cell, 1.2 um clear of the bottom plate as capm.2b asks.
    """
    cell = Cell(name, kind="capacitor")
    cell.add("capm", (0, 0, width, length))
    plate = (-200 - 1000, -200, width + 200, length + 200)
    cell.add("met3", plate)
    xs = fit(300, width - 300, 200, 400)
    ys = fit(300, length - 300, 200, 400)
    for x in xs:
        for y in ys:
            cell.add("via3", around(x, y, 100))
    cell.add("met4", (200, 200, width - 200, length - 200))

    # bottom plate pin: via2 down to metal 2 in the strip left of the capm
    column = -GRID * 1
    rows = [row for row in range(0, length, GRID) if row - 185 >= plate[1] and row + 185 <= plate[3]]
    bottom_row = rows[len(rows) // 2]
    cell.add("via2", around(column, bottom_row, 100))
    cell.add("met2", around(column, bottom_row, 185))

    # top plate pin: metal 4 down to a landing below the bottom plate
    landing_x = (width // 2 // GRID) * GRID
    landing_y = -GRID * math.ceil((200 + 1200 + 400) / GRID)
    cell.add("met4", (landing_x - 500, landing_y - 300, landing_x + 500, 200 + 400))
    cell.add("via3", around(landing_x, landing_y, 100))
    cell.add("met3", around(landing_x, landing_y, 300))
    cell.add("via2", around(landing_x, landing_y, 100))
    cell.add("met2", around(landing_x, landing_y, 185))

    cell.pins = [Pin(bottom, "met2", [], [(column, bottom_row)]), Pin(top, "met2", [], [(landing_x, landing_y)])]
    keep = 1200 + 400
    cell.blocked = [("met3", (plate[0] - keep, plate[1] - keep, plate[2] + keep, plate[3] + keep)),
                    ("met3", around(landing_x, landing_y, 300 + 400))]
    return cell
