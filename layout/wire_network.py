"""Resistor network of drawn wiring"""
from dataclasses import dataclass

import numpy as np

from layout.common import InputError


class OpenError(RuntimeError):
    """A unit terminal with no wire to its pin."""


class NetworkError(RuntimeError):
    """A resistor network that cannot be reduced."""


@dataclass(frozen=True)
class PathFigures:
    pin: str
    current_a: float
    mean_v: float              # current-weighted mean terminal voltage
    worst_v: float
    worst_unit: str

    @property
    def r_ohm(self):
        return self.mean_v / self.current_a


class Network:
    """Every box a wire along its long axis, with a node wherever something connects to it.

    Current spreading across a box's width and across an overlap is neglected: a joint is a point at
    the overlap's centre, and each piece between two nodes is sheet x length / width."""

    BUCKET = 20000             # doubled dbu, 10 um

    def __init__(self, wiring, points_um=()):
        self.wiring = wiring
        self.parent = {}
        self.attached = {(layer, i): set() for layer in ("metal1", "metal2") for i in range(len(wiring.boxes[layer]))}
        self.buckets = {layer: self._index(wiring.boxes[layer]) for layer in ("metal1", "metal2")}
        self.vias = []

        # Join boxes of a layer where they overlap or share an edge
        for layer in ("metal1", "metal2"):
            boxes = wiring.boxes[layer]
            order = sorted(range(len(boxes)), key=lambda i: boxes[i][0])
            for n, i in enumerate(order):
                a = boxes[i]
                for j in order[n + 1:]:
                    b = boxes[j]
                    if b[0] > a[2]:
                        break
                    dx, dy = min(a[2], b[2]) - max(a[0], b[0]), min(a[3], b[3]) - max(a[1], b[1])
                    if dx < 0 or dy < 0 or (dx == 0 and dy == 0):
                        continue
                    node = (layer, (max(a[0], b[0]) + min(a[2], b[2])) // 2, (max(a[1], b[1]) + min(a[3], b[3])) // 2)
                    self._attach(node, (i, j))

        # Give each Via1 cut a node on each metal at its centre
        for x1, y1, x2, y2 in wiring.boxes["via1"]:
            ends = []
            for layer in ("metal1", "metal2"):
                ends.append(self.attach(layer, ((x1 + x2) // 2, (y1 + y2) // 2)))
            if None not in ends:
                self.vias.append(tuple(ends))

        # Add the pins and the caller's points on Metal1
        for point in wiring.pins.values():
            self.attach("metal1", point)
        for point in points_um:
            self.attach("metal1", self.doubled(point))

        self.resistors = self._pieces()

    def doubled(self, point_um):
        return tuple(2 * round(v / self.wiring.dbu) for v in point_um)

    def _index(self, boxes):
        buckets = {}
        for i, (x1, y1, x2, y2) in enumerate(boxes):
            for bx in range(x1 // self.BUCKET, x2 // self.BUCKET + 1):
                for by in range(y1 // self.BUCKET, y2 // self.BUCKET + 1):
                    buckets.setdefault((bx, by), []).append(i)
        return buckets

    def boxes_at(self, layer, point):
        x, y = point
        boxes = self.wiring.boxes[layer]
        return [i for i in self.buckets[layer].get((x // self.BUCKET, y // self.BUCKET), [])
                if boxes[i][0] <= x <= boxes[i][2] and boxes[i][1] <= y <= boxes[i][3]]

    def _attach(self, node, box_indexes):
        self.parent.setdefault(node, node)
        for i in box_indexes:
            self.attached[node[0], i].add(node)

    def attach(self, layer, point):
        """The node at point on the layer, on every box that holds it; None if no box does."""
        found = self.boxes_at(layer, point)
        if not found:
            return None
        node = (layer, *point)
        self._attach(node, found)
        return node

    def find(self, node):
        # Walk to the root before compressing, and stop after as many steps as there are nodes, because
        # a cycle in the parent table would otherwise loop for ever or be halved into a false root.
        path = [node]
        for _ in range(len(self.parent)):
            parent = self.parent[path[-1]]
            if parent == path[-1]:
                for seen in path:
                    self.parent[seen] = parent
                return parent
            path.append(parent)
        raise NetworkError(f"{self.wiring.path}: {self.wiring.cell}: the parent table holds a cycle through "
                           f"{node}; no root found in {len(self.parent)} steps over {len(self.parent)} nodes")

    def _pieces(self):
        """(node, node, squares or cuts, layer) for every piece of wire and every via cut."""
        pieces = []
        for (layer, i), nodes in self.attached.items():
            x1, y1, x2, y2 = self.wiring.boxes[layer][i]
            along_x = x2 - x1 >= y2 - y1
            width = (y2 - y1) if along_x else (x2 - x1)
            ordered = sorted(nodes, key=lambda node: node[1] if along_x else node[2])
            for a, b in zip(ordered, ordered[1:]):
                length = (b[1] - a[1]) if along_x else (b[2] - a[2])
                if length == 0:
                    self.parent[self.find(a)] = self.find(b)
                else:
                    pieces.append((a, b, length / width, layer))
        pieces += [(m1, m2, 1.0, "via1") for m1, m2 in self.vias]
        return [(self.find(a), self.find(b), count, layer) for a, b, count, layer in pieces
                if self.find(a) != self.find(b)]

    def node_at(self, point_um):
        """The Metal1 node at a point given in um, or None."""
        node = ("metal1", *self.doubled(point_um))
        return self.find(node) if node in self.parent else None

    def solve(self, sheets, pin, sources):
        """PathFigures for currents drawn at the sources, the pin at 0 V; OpenError for sources that
        no wire joins to the pin."""
        if pin not in self.wiring.pins:
            raise InputError(f"{self.wiring.path}: {self.wiring.cell} has no Metal1 pin label {pin}")
        ground = ("metal1", *self.wiring.pins[pin])
        if ground not in self.parent:
            raise InputError(f"{self.wiring.path}: {self.wiring.cell}: pin label {pin} lies on no Metal1 box of "
                             f"the top cell")
        ground = self.find(ground)
        total_a = sum(source.current_a for source in sources)
        if not total_a > 0:
            raise InputError(f"{self.wiring.path}: {self.wiring.cell}: no current is drawn from pin {pin}")

        # Find the connected part that holds the pin
        links = {}
        for a, b, _, _ in self.resistors:
            links.setdefault(a, []).append(b)
            links.setdefault(b, []).append(a)
        part, todo = {ground}, [ground]
        for _ in range(len(links) + 2):
            if not todo:
                break
            for other in links.get(todo.pop(), ()):
                if other not in part:
                    part.add(other)
                    todo.append(other)
        else:
            raise NetworkError(f"{self.wiring.path}: {self.wiring.cell}: the walk from pin {pin} took more steps "
                               f"than the network's {len(links)} nodes")
        nodes = [self.node_at(source.point_um) for source in sources]
        open_ = [f"{source.name} at ({source.point_um[0]:.3f}, {source.point_um[1]:.3f}) um"
                 for source, node in zip(sources, nodes) if node not in part]
        if open_:
            shown = "; ".join(open_[:4]) + (f"; and {len(open_) - 4} more" if len(open_) > 4 else "")
            raise OpenError(f"{self.wiring.cell}: {len(open_)} terminal(s) not connected to pin {pin}: {shown}")

        # Solve the nodal equations with the pin grounded
        index = {node: k for k, node in enumerate(sorted(part - {ground}))}
        g = np.zeros((len(index), len(index)))
        for a, b, count, layer in self.resistors:
            if a not in part:
                continue
            conductance = 1.0 / (count * getattr(sheets, layer))
            for p, q in ((a, b), (b, a)):
                if p in index:
                    g[index[p], index[p]] += conductance
                    if q in index:
                        g[index[p], index[q]] -= conductance
        drawn = np.zeros(len(index))
        for source, node in zip(sources, nodes):
            if node in index:
                drawn[index[node]] += source.current_a
        volts = np.linalg.solve(g, drawn) if len(index) else drawn

        # Take drops along the current, so every drop is positive
        unit_v = [float(volts[index[node]]) if node in index else 0.0 for node in nodes]
        mean_v = sum(source.current_a * v for source, v in zip(sources, unit_v)) / total_a
        worst = max(range(len(sources)), key=unit_v.__getitem__)
        return PathFigures(pin, total_a, mean_v, unit_v[worst], sources[worst].name)
