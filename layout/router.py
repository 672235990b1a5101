"""Grid router on metal 2 and metal 3"""

import heapq
import math

VERTICAL, HORIZONTAL = 0, 1  # metal 2 runs mostly vertically, metal 3 horizontally
VIA_COST = 3.0
ACROSS_COST = 2.0  # metal 2 may also run horizontally, where metal 3 is kept out


class Grid:
    def __init__(self, columns, rows, origin_x, origin_y, pitch):
        self.columns, self.rows = columns, rows
        self.origin_x, self.origin_y, self.pitch = origin_x, origin_y, pitch
        self.size = columns * rows
        self.blocked = bytearray(2 * self.size)
        self.history = [0.0] * (2 * self.size)

    def node(self, layer, column, row):
        return layer * self.size + row * self.columns + column

    def place(self, node):
        layer, rest = divmod(node, self.size)
        row, column = divmod(rest, self.columns)
        return layer, column, row

    def point(self, node):
        _, column, row = self.place(node)
        return self.origin_x + column * self.pitch, self.origin_y + row * self.pitch

    def at(self, layer, x, y):
        column, row = (x - self.origin_x) // self.pitch, (y - self.origin_y) // self.pitch
        if (x - self.origin_x) % self.pitch or (y - self.origin_y) % self.pitch:
            raise ValueError(f"({x}, {y}) is off the routing grid")
        if not (0 <= column < self.columns and 0 <= row < self.rows):
            raise ValueError(f"({x}, {y}) is outside the routing grid")
        return self.node(layer, column, row)

    def neighbours(self, node):
        layer, column, row = self.place(node)
        if layer == VERTICAL:
            if row > 0:
                yield node - self.columns, 1.0
            if row < self.rows - 1:
                yield node + self.columns, 1.0
            if column > 0:
                yield node - 1, ACROSS_COST
            if column < self.columns - 1:
                yield node + 1, ACROSS_COST
            yield node + self.size, VIA_COST
        else:
            if column > 0:
                yield node - 1, 1.0
            if column < self.columns - 1:
                yield node + 1, 1.0
            yield node - self.size, VIA_COST


class Router:
    """Negotiated-congestion routing of nets given as lists of terminals (metal 2 nodes)."""

    def __init__(self, grid, nets, reserved):
        self.grid, self.nets = grid, nets          # nets: {name: [node, ...]}
        self.reserved = reserved                   # {node: net}: pin nodes that only their net may use
        self.routes = {name: set() for name in nets}
        self.occupancy = {}

    def cost(self, node, net):
        grid = self.grid
        if grid.blocked[node]:
            return math.inf
        owner = self.reserved.get(node)
        if owner is not None and owner != net:
            return math.inf
        users = self.occupancy.get(node, 0) - (node in self.routes[net])
        return (1.0 + grid.history[node]) * (1.0 + self.pressure * users)

    def search(self, net, tree, target):
        grid = self.grid
        tx, ty = grid.place(target)[1:]
        best = {node: 0.0 for node in tree}
        came = {}
        queue = [(self.estimate(node, tx, ty), 0.0, node) for node in tree]
        heapq.heapify(queue)
        while queue:
            _, spent, node = heapq.heappop(queue)
            if node == target:
                path = [node]
                while path[-1] in came:
                    path.append(came[path[-1]])
                return path
            if spent > best.get(node, math.inf):
                continue
            for other, step in grid.neighbours(node):
                price = self.cost(other, net)
                if price == math.inf:
                    continue
                total = spent + step * price
                if total < best.get(other, math.inf):
                    best[other] = total
                    came[other] = node
                    heapq.heappush(queue, (total + self.estimate(other, tx, ty), total, other))
        return None

    def estimate(self, node, tx, ty):
        _, column, row = self.grid.place(node)
        return abs(column - tx) + abs(row - ty)

    def route_net(self, net):
        for node in self.routes[net]:
            self.occupancy[node] -= 1
        self.routes[net] = set()
        terminals = list(dict.fromkeys(self.nets[net]))
        tree = {terminals[0]}
        remaining = terminals[1:]
        while remaining:
            remaining.sort(key=lambda node: min(self.distance(node, other) for other in tree))
            target = remaining.pop(0)
            if target in tree:
                continue
            path = self.search(net, tree, target)
            if path is None:
                raise RuntimeError(f"net {net} cannot reach its terminal at {self.grid.point(target)}")
            tree.update(path)
        self.routes[net] = tree
        for node in tree:
            self.occupancy[node] = self.occupancy.get(node, 0) + 1

    def distance(self, one, other):
        a, b = self.grid.place(one), self.grid.place(other)
        return abs(a[1] - b[1]) + abs(a[2] - b[2])

    def run(self, order, passes=40, report=print):
        self.pressure = 0.5
        for attempt in range(1, passes + 1):
            for net in order:
                self.route_net(net)
            shared = [node for node, count in self.occupancy.items() if count > 1]
            report(f"route: pass {attempt}, {len(shared)} shared grid points")
            if not shared:
                return
            for node in shared:
                self.grid.history[node] += 0.5
            self.pressure *= 1.6
            # Reroute only the nets that share a point, longest-running first
            crowded = {node for node in shared}
            order = [net for net in order if self.routes[net] & crowded] + \
                    [net for net in order if not self.routes[net] & crowded]
        raise RuntimeError("routing did not converge")
