"""Coincidence core layout"""

import argparse
import math
import sys
import time
from pathlib import Path

import klayout.db as db

import devices
import router
from devices import GRID
from netlist import Netlist, schematic_text

SOURCES = ["spice/tia.sp", "spice/comparator.sp", "spice/core.sp"]
TOP = "core"

# The replicas sit about the main TIA, outermost first
CENTROID = ["one", "strobe", "main"]
# Matched pairs inside each comparator, drawn A B B A between dummies
COMPARATOR_PAIRS = [("XM1", "XM2"), ("XM3", "XM5"), ("XM4", "XM6")]
# TIA groups from the bottom row up: the output stage beside the comparators, then the
# devices on G, the input and the level shift; devices not named here follow in netlist order
TIA_ROWS = ["XMPF", "XMF", "XMP2", "XM1", "XM3", "XR3", "XMPY", "XM2", "XMB2", "XM5", "XR1", "XR2", "XMB1", "XM4"]
# Nets whose wiring sets the speed; they are routed first
CRITICAL = ["IN", "OUT_MAIN", "main.G", "main.ND", "main.Y", "main.D"]
SUPPLIES = {"VDD", "VSS"}

FINGER_MAX = 4000          # nm of width in one finger
FINGER_MIN = 420           # the narrowest finger that every MOS model bins
SEGMENT_MAX = 5000         # nm of one resistor stripe
# Magic takes 80 nm of each end into the contact, and its body must stay 0.35 um long
RESISTOR_HALF_MIN = 1000
ROW_MARGIN = GRID          # routing room around the placement


def nm(value_um):
    return int(round(value_um * 1000 / 5)) * 5


def log(text):
    print(text, flush=True)


# Cells

def finger_count(device):
    """The schematic's nf of a MOS, 1 where it gives none."""
    return int(device.params.get("nf", 1))


def finger_of(name, device):
    """The finger width of a MOS: its width over the schematic's nf, as the models bin it."""
    fingers = finger_count(device)
    finger = nm(device.params["w"]) // fingers
    if finger * fingers != nm(device.params["w"]):
        raise ValueError(f"{name}: a width of {device.params['w']} um does not split into {fingers} fingers on the grid")
    if not FINGER_MIN <= finger <= FINGER_MAX:
        raise ValueError(f"{name}: a finger of {finger} nm lies outside {FINGER_MIN} to {FINGER_MAX} nm")
    return finger


def mos_cell(name, device, width):
    """A MOS of the given share of its width, drawn in the schematic's fingers."""
    finger = finger_of(name, device)
    if width % finger:
        raise ValueError(f"{name}: a share of {width} nm is not a whole number of {finger} nm fingers")
    return devices.mos(name, device.model, finger, nm(device.params["l"]), width // finger, *device.nets)


def dummy_mos(name, device):
    rail = "VDD" if device.model.startswith("pfet") else "VSS"
    return devices.mos(name, device.model, finger_of(name, device), nm(device.params["l"]), 1,
                       rail, rail, rail, rail)


def resistor_width(model):
    return {"0p35": 350, "0p69": 690, "1p41": 1410}[model.rsplit("_", 1)[1]]


def segments(length):
    count = max(1, math.ceil(length / SEGMENT_MAX))
    part = int(length / count / 5) * 5
    return [part] * (count - 1) + [length - part * (count - 1)]


def is_mos(device):
    return device.model.startswith(("nfet", "pfet"))


def is_resistor(device):
    return device.model.startswith("res_")


def is_capacitor(device):
    return device.model.startswith("cap_mim")


def centroid_group(name, units):
    """Cells of one matched device: halves ONE STROBE MAIN MAIN STROBE ONE between dummies.

    units maps each TIA instance to its device. A device of an odd number of fingers is
    placed whole, ONE MAIN STROBE, which keeps the main copy in the centre.
    """
    sample = units[CENTROID[-1]]
    cells = []
    if is_mos(sample):
        width = nm(sample.params["w"])
        halves = finger_count(sample) % 2 == 0
        if halves:
            order = CENTROID + CENTROID[::-1]
            for position, instance in enumerate(order):
                half = "a" if position < len(CENTROID) else "b"
                share = width // 2 if half == "a" else width - width // 2
                cells.append(mos_cell(f"{instance}.{name}/{half}", units[instance], share))
        else:
            for instance in (CENTROID[0], CENTROID[2], CENTROID[1]):
                cells.append(mos_cell(f"{instance}.{name}", units[instance], width))
        cells = [dummy_mos(f"{name}/dummy_left", sample)] + cells + [dummy_mos(f"{name}/dummy_right", sample)]
    elif is_resistor(sample):
        width = resistor_width(sample.model)
        length = nm(sample.params["l"])
        half = length // 2
        if half >= RESISTOR_HALF_MIN:
            order = CENTROID + CENTROID[::-1]
            for position, instance in enumerate(order):
                device = units[instance]
                middle = f"{device.name}.half"
                if position < len(CENTROID):
                    ends, share = (device.nets[0], middle), half
                else:
                    ends, share = (middle, device.nets[1]), length - half
                cells.append(devices.resistor(f"{device.name}/{position}", width, segments(share), *ends))
            dummy = segments(half)[:1]
        else:
            for instance in (CENTROID[0], CENTROID[2], CENTROID[1]):
                device = units[instance]
                cells.append(devices.resistor(device.name, width, segments(length), *device.nets[:2]))
            dummy = segments(length)[:1]
        cells = [devices.resistor(f"{name}/dummy_left", width, dummy, "VSS", "VSS")] + cells + \
                [devices.resistor(f"{name}/dummy_right", width, dummy, "VSS", "VSS")]
    return cells


def paired_group(block, units):
    """Cells of a matched pair A B B A between dummies, each device in halves."""
    first, second = units
    width = nm(first.params["w"])
    if finger_count(first) % 2:
        raise ValueError(f"{first.name}: a matched pair is drawn in halves, so it needs an even nf")
    cells = [dummy_mos(f"{block}.{first.local}/dummy_left", first)]
    for device, half in ((first, "a"), (second, "a"), (second, "b"), (first, "b")):
        share = width // 2 if half == "a" else width - width // 2
        cells.append(mos_cell(f"{device.name}/{half}", device, share))
    cells.append(dummy_mos(f"{block}.{first.local}/dummy_right", first))
    return cells


def parallel_cells(devices_in_group):
    """Identical parallel devices drawn two to a cell around a shared source."""
    cells = []
    for n in range(0, len(devices_in_group), 2):
        pair = devices_in_group[n:n + 2]
        device = pair[0]
        width = nm(device.params["w"])
        if len(pair) == 2:
            cells.append(devices.mos(f"{device.name}+", device.model, width, nm(device.params["l"]), 2,
                                     *device.nets, outer="drain"))
        else:
            cells.append(mos_cell(device.name, device, width))
    return cells


# Placement

def extents(cell):
    return {layer: cell.extent(layer) for layer in cell.shapes}


def required(one, other, axis, one_well, other_well, merge=True):
    """Smallest distance along axis from one's far edge to other's near edge, layer by layer.

    With merge, implants and same-net wells may close up, since fill_gaps joins them.
    """
    need = -math.inf
    near, far = (0, 2) if axis == "x" else (1, 3)
    for layer_one, box_one in one.items():
        for layer_other, box_other in other.items():
            rule = None
            if layer_one == layer_other:
                if merge and layer_one in devices.MERGEABLE:
                    continue
                if merge and layer_one == "nwell" and one_well == other_well:
                    continue
                rule = devices.SPACING.get(layer_one)
            else:
                pair = (layer_one, layer_other)
                rule = devices.CROSS.get(pair, devices.CROSS.get(pair[::-1]))
                if "lvtn" in pair and (("lvtn" in one) and ("lvtn" in other)):
                    rule = None
            if rule is not None:
                need = max(need, box_one[far] + rule - box_other[near])
    return need


class Row:
    """Cells side by side on one grid row, their bottom straps aligned."""

    def __init__(self, name, groups, gap=0):
        self.name, self.groups, self.gap = name, groups, gap

    def arrange(self):
        """Place the cells from x = 0; a MOS may sit anywhere, other cells on grid columns."""
        placed, previous = [], None
        for group in self.groups:
            for n, cell in enumerate(group):
                step = GRID if cell.kind == "capacitor" else 5
                if previous is None:
                    dx = -(cell.extent()[0] // GRID) * GRID
                else:
                    need = required(extents(previous), extents(cell), "x", previous.well, cell.well)
                    if n == 0:
                        need += self.gap
                    dx = math.ceil(need / step) * step
                previous = cell.moved(dx, 0)
                placed.append(previous)
        return placed


def width_of(cells):
    boxes = [cell.extent() for cell in cells]
    return max(b[2] for b in boxes) - min(b[0] for b in boxes)


def layer_union(cells):
    found = {}
    for cell in cells:
        for layer, shape in extents(cell).items():
            if layer in found:
                old = found[layer]
                found[layer] = (min(old[0], shape[0]), min(old[1], shape[1]), max(old[2], shape[2]), max(old[3], shape[3]))
            else:
                found[layer] = shape
    return found


class Block:
    """Rows stacked bottom to top; its cells, and its rows for filling gaps."""

    def __init__(self, name, rows):
        self.name, self.cells, self.rows = name, [], []
        previous = None
        for row in rows:
            cells = row.arrange()
            if previous is None:
                dy = -(min(cell.extent()[1] for cell in cells) // GRID) * GRID
            else:
                # Rows keep every spacing in full, since no fill joins them
                need = required(layer_union(previous), layer_union(cells), "y", "", "", merge=False)
                dy = math.ceil(need / GRID) * GRID
            cells = [cell.moved(0, dy) for cell in cells]
            self.rows.append(cells)
            self.cells.extend(cells)
            previous = cells

    def moved(self, dx, dy):
        copy = Block(self.name, [])
        copy.rows = [[cell.moved(dx, dy) for cell in row] for row in self.rows]
        copy.cells = [cell for row in copy.rows for cell in row]
        return copy

    def box(self):
        boxes = [cell.extent() for cell in self.cells]
        return (min(b[0] for b in boxes), min(b[1] for b in boxes), max(b[2] for b in boxes), max(b[3] for b in boxes))

    def at(self, x, y):
        """Moved so that its lower left corner lies at or just beyond (x, y), on the grid."""
        box = self.box()
        return self.moved(math.ceil((x - box[0]) / GRID) * GRID, math.ceil((y - box[1]) / GRID) * GRID)


def beside(left, block, gap=0):
    """block placed right of left, as close as the rules allow, bottoms aligned."""
    moved = block.at(left.box()[2], left.box()[1])
    need = max(required(layer_union(left.cells), layer_union(moved.cells), "x", "", "", merge=False), 0) + gap
    return moved.moved(math.ceil(need / GRID) * GRID, 0)


def above(lower, block, x=None, gap=0):
    """block placed over lower, as close as the rules allow, at x or lower's left edge."""
    moved = block.at(lower.box()[0] if x is None else x, lower.box()[3])
    need = max(required(layer_union(lower.cells), layer_union(moved.cells), "y", "", "", merge=False), 0) + gap
    return moved.moved(0, math.ceil(need / GRID) * GRID)


def fill_gaps(rows_of_cells, shapes):
    """Join implants, lvtn and same-net wells across narrow gaps between neighbours in a row."""
    for cells in rows_of_cells:
        for one, other in zip(cells, cells[1:]):
            for layer in set(one.shapes) & set(other.shapes):
                if layer not in devices.MERGEABLE and not (layer == "nwell" and one.well == other.well):
                    continue
                a, b = one.extent(layer), other.extent(layer)
                low, high = max(a[1], b[1]), min(a[3], b[3])
                if b[0] > a[2] and b[0] - a[2] < devices.SPACING[layer] and high > low:
                    shapes.setdefault(layer, []).append((a[2], low, b[0], high))


# Routing

def terminals(cells, grid, reserved):
    """For each net, one grid point a pin; each point is kept for its net."""
    by_net = {}
    for cell in cells:
        taken = set()
        for pin in cell.pins:
            if pin.fixed:
                choices = list(pin.fixed)
            else:
                choices = []
                for x1, y1, x2, y2 in pin.areas:
                    row = (y1 + y2) // 2
                    first = math.ceil((x1 + 160) / GRID) * GRID
                    for x in range(first, x2 - 160 + 1, GRID):
                        choices.append((x, row))
            if not choices:
                raise RuntimeError(f"{cell.name}: the pin {pin.net} reaches no grid point")
            free = [point for point in choices if grid.at(0, *point) not in reserved]
            if not free:
                raise RuntimeError(f"{cell.name}: every grid point of the pin {pin.net} is taken")
            centre = sum(x for x, _ in free) / len(free)
            free.sort(key=lambda point: (point[0] in taken, abs(point[0] - centre)))
            point = free[0]
            taken.add(point[0])
            node = grid.at(0, *point)
            reserved[node] = pin.net
            by_net.setdefault(pin.net, []).append((node, pin.layer))
    return by_net


def draw_routes(grid, routes, pins, shapes, cuts):
    for net, nodes in routes.items():
        wide = net in SUPPLIES
        half2, half3 = (150, 150) if wide else (100, 150)
        for node in nodes:
            layer, column, row = grid.place(node)
            x, y = grid.point(node)
            if layer == router.VERTICAL:
                above = grid.node(layer, column, row + 1) if row + 1 < grid.rows else None
                if above in nodes:
                    shapes.setdefault("met2", []).append((x - half2, y - half2, x + half2, y + GRID + half2))
                right = grid.node(layer, column + 1, row) if column + 1 < grid.columns else None
                if right in nodes:
                    shapes.setdefault("met2", []).append((x - half2, y - half2, x + GRID + half2, y + half2))
                shapes.setdefault("met2", []).append(devices.around(x, y, half2))
                if node + grid.size in nodes:
                    cuts.add(("via2", devices.around(x, y, 100)))
                    shapes.setdefault("met2", []).append(devices.around(x, y, 185))
                    shapes.setdefault("met3", []).append(devices.around(x, y, 185))
            else:
                right = grid.node(layer, column + 1, row) if column + 1 < grid.columns else None
                if right in nodes:
                    shapes.setdefault("met3", []).append((x - half3, y - half3, x + GRID + half3, y + half3))
                left = grid.node(layer, column - 1, row) if column > 0 else None
                if right not in nodes and left not in nodes:
                    raise RuntimeError(f"{net} has a lone metal 3 point at ({x}, {y})")
    for net, entries in pins.items():
        for node, layer in entries:
            if layer == "met1":
                x, y = grid.point(node)
                cuts.add(("via1", devices.around(x, y, 75)))
                shapes.setdefault("met1", []).append(devices.around(x, y, 160))
                shapes.setdefault("met2", []).append(devices.around(x, y, 160))


# Output

def write_gds(path, shapes, cuts, labels):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(TOP)
    for name, boxes in shapes.items():
        index = layout.layer(*devices.LAYERS[name])
        region = db.Region()
        for x1, y1, x2, y2 in boxes:
            region.insert(db.Box(x1, y1, x2, y2))
        top.shapes(index).insert(region.merged())
    for name, (x1, y1, x2, y2) in sorted(cuts):
        top.shapes(layout.layer(*devices.LAYERS[name])).insert(db.Box(x1, y1, x2, y2))
    for text, layer, (x, y) in labels:
        number = devices.LAYERS[layer][0]
        top.shapes(layout.layer(number, 5)).insert(db.Text(text, db.Trans(x, y)))
    layout.write(str(path))
    return top.bbox()


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--root", default=".", help="the project's root")
    parser.add_argument("--out", default="build/layout", help="folder for core.gds, core.spice and core_budget.spice")
    parser.add_argument("--schematics-only", action="store_true", help="write the two schematics and draw nothing")
    args = parser.parse_args()
    root, out = Path(args.root), Path(args.root) / args.out
    out.mkdir(parents=True, exist_ok=True)
    started = time.time()

    # Read and flatten the core
    netlist = Netlist([root / path for path in SOURCES])
    ports, flat = netlist.flatten(TOP)
    log(f"layout: {len(flat)} devices in {TOP}")

    # Write the LVS schematic and the schematic with wire budgets that schematic runs use
    sources = [root / path for path in SOURCES]
    (out / f"{TOP}.spice").write_text(schematic_text(sources, wire_budgets=False))
    (out / f"{TOP}_budget.spice").write_text(schematic_text(sources))
    if args.schematics_only:
        log(f"layout: wrote {TOP}.spice and {TOP}_budget.spice")
        return

    # Sort the devices into matched groups, comparators and the rest
    tia_units, comparators, loose, tia_capacitors, capacitors = {}, {}, [], [], []
    for device in flat:
        if is_capacitor(device):
            (tia_capacitors if device.instance in CENTROID else capacitors).append(device)
        elif device.instance in CENTROID:
            tia_units.setdefault(device.local, {})[device.instance] = device
        elif device.instance:
            comparators.setdefault(device.instance, {})[device.local] = device
        else:
            loose.append(device)

    tia_groups = {name: centroid_group(name, units) for name, units in tia_units.items()}
    comparator_rows = []
    for block, parts in comparators.items():
        rows, used = [], set()
        for first, second in COMPARATOR_PAIRS:
            if first in parts and second in parts:
                rows.append(paired_group(block, (parts[first], parts[second])))
                used.update((first, second))
        rest = [device for name, device in parts.items() if name not in used]
        for kind in ("nfet", "pfet"):
            cells = [mos_cell(device.name, device, nm(device.params["w"])) for device in rest
                     if device.model.startswith(kind)]
            if cells:
                rows.append(cells)
        comparator_rows.append((block, rows))

    parallel = {}
    for device in loose:
        if is_mos(device):
            key = (device.model, tuple(device.nets), device.params["w"], device.params["l"])
            parallel.setdefault(key, []).append(device)
        else:
            raise ValueError(f"{device.name}: no placement rule for {device.model} at the top level")
    load_groups = [parallel_cells(group) for group in parallel.values()]

    def capacitor_cell(device):
        return devices.capacitor(device.name, nm(device.params["w"]), nm(device.params["l"]), *device.nets)

    small = [capacitor_cell(device) for device in tia_capacitors]
    large = [capacitor_cell(device) for device in capacitors]

    # Floorplan: the TIAs on the left, the comparators beside their outputs, then the TIA
    # capacitors, and the replica input capacitors over all three. The replica loads lie
    # under their own capacitors, where only metal 2 reaches them.
    tia = Block("tia", plan_tia_rows(tia_groups))
    comparator_blocks = [Block(block, [Row(f"{block}.{n}", [cells]) for n, cells in enumerate(rows)])
                         for block, rows in comparator_rows]
    blocks = [tia]
    column = tia
    for block in comparator_blocks:
        column = beside(column, block)
        blocks.append(column)
    if small:
        # The main TIA's capacitor sits in the middle of the column
        ordered = sorted(small, key=lambda cell: cell.name.startswith(CENTROID[-1] + "."))
        ordered.insert(len(ordered) // 2, ordered.pop())
        column = beside(column, Block("small_caps", [Row(cell.name, [[cell]]) for cell in ordered]))
        blocks.append(column)
    base = Block("base", [])
    base.cells = [cell for block in blocks[1:] for cell in block.cells]
    if large:
        caps = above(base, Block("large_caps", [Row("large_caps", [[cell] for cell in large])]),
                     x=blocks[1].box()[0], gap=GRID)
        blocks.append(caps)
    for group in load_groups:
        nets = {pin.net for cell in group for pin in cell.pins}
        cap_cell = next((cell for cell in caps.cells if cell.pins[1].net in nets), None) if large else None
        if cap_cell is None:
            raise ValueError(f"{group[0].name}: no capacitor of the same net to lie under")
        plate = cap_cell.extent("capm")
        load = Block(f"load_{cap_cell.name}", [Row(f"{cap_cell.name}.{n}", [cells]) for n, cells in
                                                enumerate(split_row(group, plate[2] - plate[0] - 2 * GRID))])
        box = load.box()
        blocks.append(load.at((plate[0] + plate[2] - (box[2] - box[0])) // 2, (plate[1] + plate[3] - (box[3] - box[1])) // 2))
    placed = [cell for block in blocks for cell in block.cells]
    log("layout: blocks " + ", ".join(f"{block.name} {(block.box()[2] - block.box()[0]) / 1000:.1f} x "
                                          f"{(block.box()[3] - block.box()[1]) / 1000:.1f}" for block in blocks))

    pads = []
    for cell in placed:
        devices.land(cell, pads)
    shapes, cuts = {}, set()
    for cell in placed:
        for layer, boxes in cell.shapes.items():
            for shape in boxes:
                if layer in ("licon", "mcon", "via1", "via2", "via3"):
                    cuts.add((layer, shape))
                else:
                    shapes.setdefault(layer, []).append(shape)
    fill_gaps([row for block in blocks for row in block.rows], shapes)

    # Route on a grid over the placement, critical nets first and supplies last
    box = [min(cell.extent()[0] for cell in placed), min(cell.extent()[1] for cell in placed),
           max(cell.extent()[2] for cell in placed), max(cell.extent()[3] for cell in placed)]
    origin_x = (box[0] // GRID) * GRID - ROW_MARGIN
    origin_y = (box[1] // GRID) * GRID - ROW_MARGIN
    grid = router.Grid((box[2] - origin_x) // GRID + 1 + ROW_MARGIN // GRID,
                       (box[3] - origin_y) // GRID + 1 + ROW_MARGIN // GRID, origin_x, origin_y, GRID)
    for cell in placed:
        for layer, area in cell.blocked:
            index = {"met2": router.VERTICAL, "met3": router.HORIZONTAL}[layer]
            for column in range(grid.columns):
                for row in range(grid.rows):
                    x, y = origin_x + column * GRID, origin_y + row * GRID
                    if area[0] <= x <= area[2] and area[1] <= y <= area[3]:
                        grid.blocked[grid.node(index, column, row)] = 1
    reserved = {}
    pins = terminals(placed, grid, reserved)
    log(f"layout: {len(placed)} cells, {len(pins)} nets, grid {grid.columns} x {grid.rows}")
    nets = {net: [node for node, _ in entries] for net, entries in pins.items()}
    order = [net for net in CRITICAL if net in nets]
    order += sorted((net for net in nets if net not in order), key=lambda net: (net in SUPPLIES, len(nets[net])))
    routing = router.Router(grid, nets, reserved)
    routing.run(order, report=log)
    draw_routes(grid, routing.routes, pins, shapes, cuts)

    # Label every port on metal 2 at one of its pins
    labels = []
    for port in ports:
        entries = pins.get(port)
        if not entries:
            raise RuntimeError(f"the port {port} has no pin in the layout")
        labels.append((port, "met2", grid.point(entries[0][0])))

    bbox = write_gds(out / f"{TOP}.gds", shapes, cuts, labels)
    area = bbox.width() * bbox.height() / 1e6
    log(f"layout: {bbox.width() / 1000:.2f} x {bbox.height() / 1000:.2f} um, {area:.0f} um2, "
        f"wrote {out / (TOP + '.gds')} in {time.time() - started:.0f} s")


def plan_tia_rows(groups):
    """Groups in TIA_ROWS order, two neighbours sharing a row where they fit the widest."""
    names = [name for name in TIA_ROWS if name in groups] + [name for name in groups if name not in TIA_ROWS]
    widths = {name: width_of(Row(name, [groups[name]]).arrange()) for name in names}
    limit = max(widths.values()) * 1.04
    rows, waiting = [], list(names)
    while waiting:
        name = waiting.pop(0)
        if waiting and widths[name] + widths[waiting[0]] + 2 * GRID <= limit:
            partner = waiting.pop(0)
            rows.append(Row(f"{name}+{partner}", [groups[name], groups[partner]], gap=GRID))
        else:
            rows.append(Row(name, [groups[name]]))
    return rows


def split_row(cells, limit):
    """Cells in rows no wider than limit."""
    rows, current = [], []
    for cell in cells:
        if current and width_of(Row("", [current + [cell]]).arrange()) > limit:
            rows.append(current)
            current = []
        current.append(cell)
    return rows + [current] if current else rows


if __name__ == "__main__":
    sys.exit(main())
