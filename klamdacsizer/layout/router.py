import dataclasses
import heapq
import math

import klayout.db as db

from . import tech

M1, M2 = 0, 1
LAYER_NAMES = {M1: "met1", M2: "met2"}


class RoutingError(RuntimeError):
    """A net could not be routed."""


@dataclasses.dataclass(frozen=True)
class Grid:
    wire: int  # nm, wire width and via pad size
    pitch_x: int  # nm, between vertical tracks
    pitch_y: int  # nm, between horizontal tracks
    m1_wrong_way: bool  # met1 may run horizontally
    m2_wrong_way: bool  # met2 may run vertically

    def x(self, col):
        return col * self.pitch_x

    def y(self, row):
        return row * self.pitch_y

    def pad(self, col, row):
        h = self.wire // 2
        return db.Box(self.x(col) - h, self.y(row) - h, self.x(col) + h, self.y(row) + h)


def grid_from_rules():
    """The routing grid that the rule table gives."""
    enclosure = max(tech.nm("via.5a"), tech.nm("m2.5"))
    wire = tech.nm("via.1a") + 2 * enclosure
    wire = max(wire, tech.nm("m1.1"), tech.nm("m2.1"))
    wire += wire % 10  # even nm and on the 5 nm grid when halved
    pitch_x = tech.snap_up(wire + tech.nm("m1.2"))
    pitch_y = tech.snap_up(wire + tech.nm("m2.2"))
    # A layer runs the wrong way only where the other pitch keeps its own spacing.
    return Grid(wire, pitch_x, pitch_y,
                m1_wrong_way=pitch_y - wire >= tech.nm("m1.2"),
                m2_wrong_way=pitch_x - wire >= tech.nm("m2.2"))


@dataclasses.dataclass
class Pin:
    """A terminal of a net: the grid nodes where a route may touch it, all joined by the terminal itself. Kind
    'metal' has met1 of the net on the nodes already, 'li' is li under them (a used node gets an mcon and a met1
    pad), and 'free' has nothing drawn yet (a used node gets a pad, as a port's landing does)."""

    net: str
    kind: str
    nodes: list  # (layer, col, row)
    name: str = ""


@dataclasses.dataclass
class FixedWire:
    """Metal of a net drawn before routing, along one track from node a to node b."""

    net: str
    layer: int
    a: tuple  # (col, row)
    b: tuple


@dataclasses.dataclass
class Result:
    wires: dict  # net -> set of ((layer, col, row), (layer, col, row)) edges, incl. vias between layers
    nodes: dict  # net -> set of (layer, col, row)
    contacts: dict  # net -> set of (col, row) where an li pin was used (mcon drawn)
    port_nodes: dict  # pin name -> (layer, col, row) used on a 'free' pin
    passes: int


class Router:
    """Routes pins on a cols x rows grid with two layers."""

    WRONG_WAY_COST = 4.0
    VIA_COST = 3.0
    CONTACT_COST = 2.0

    def __init__(self, grid, cols, rows, max_passes=60):
        self.grid = grid
        self.cols = cols
        self.rows = rows
        self.max_passes = max_passes
        self.fixed = []
        self.pins = []
        self.blocked = {}  # node -> net that owns it for good (fixed metal), or None for blocked to all

    def node_ok(self, node):
        layer, col, row = node
        return layer in (M1, M2) and 0 <= col < self.cols and 0 <= row < self.rows

    def add_fixed(self, wire):
        (c0, r0), (c1, r1) = wire.a, wire.b
        if c0 != c1 and r0 != r1:
            raise RoutingError(f"fixed wire of {wire.net} is not on one track: {wire.a} {wire.b}")
        for node in self._track(wire.layer, wire.a, wire.b):
            if not self.node_ok(node):
                raise RoutingError(f"fixed wire of {wire.net} leaves the grid at {node}")
            owner = self.blocked.get(node, wire.net)
            if owner != wire.net:
                raise RoutingError(f"fixed wires of {owner} and {wire.net} overlap at {node}")
            self.blocked[node] = wire.net
        self.fixed.append(wire)

    def block(self, node):
        """A node that no net may use."""
        self.blocked[node] = None

    def add_pin(self, pin):
        if not pin.nodes:
            raise RoutingError(f"pin {pin.name or pin.net} has no node")
        for node in pin.nodes:
            if not self.node_ok(node):
                raise RoutingError(f"pin {pin.name or pin.net} node {node} is off the grid")
            if pin.kind == "metal" and self.blocked.get(node) != pin.net:
                raise RoutingError(f"pin {pin.name or pin.net} node {node} has no fixed metal of its net")
        self.pins.append(pin)

    @staticmethod
    def _track(layer, a, b):
        (c0, r0), (c1, r1) = a, b
        if c0 == c1:
            return [(layer, c0, r) for r in range(min(r0, r1), max(r0, r1) + 1)]
        return [(layer, c, r0) for c in range(min(c0, c1), max(c0, c1) + 1)]

    # search

    def _neighbours(self, node):
        layer, col, row = node
        g = self.grid
        if layer == M1:
            yield (M1, col, row + 1), 1.0
            yield (M1, col, row - 1), 1.0
            if g.m1_wrong_way:
                yield (M1, col + 1, row), self.WRONG_WAY_COST
                yield (M1, col - 1, row), self.WRONG_WAY_COST
            yield (M2, col, row), self.VIA_COST
        else:
            yield (M2, col + 1, row), 1.0
            yield (M2, col - 1, row), 1.0
            if g.m2_wrong_way:
                yield (M2, col, row + 1), self.WRONG_WAY_COST
                yield (M2, col, row - 1), self.WRONG_WAY_COST
            yield (M1, col, row), self.VIA_COST

    def _search(self, net, sources, targets, usage, history, pres_fac):
        """Cheapest path from any source node to any target node. sources: node -> start cost."""
        tcols = [n[1] for n in targets]
        trows = [n[2] for n in targets]
        cmin, cmax, rmin, rmax = min(tcols), max(tcols), min(trows), max(trows)

        def h(node):
            _, c, r = node
            dc = cmin - c if c < cmin else (c - cmax if c > cmax else 0)
            dr = rmin - r if r < rmin else (r - rmax if r > rmax else 0)
            return dc + dr

        best = {}
        prev = {}
        heap = []
        for node, cost in sources.items():
            best[node] = cost
            prev[node] = None
            heapq.heappush(heap, (cost + h(node), cost, node))
        while heap:
            _, cost, node = heapq.heappop(heap)
            if cost > best.get(node, math.inf):
                continue
            if node in targets:
                path = []
                while node is not None:
                    path.append(node)
                    node = prev[node]
                return path[::-1]
            for nxt, step in self._neighbours(node):
                if not self.node_ok(nxt):
                    continue
                owner = self.blocked.get(nxt, net)
                if owner != net:
                    continue
                others = usage.get(nxt, 0)
                node_cost = (1.0 + history.get(nxt, 0.0)) * (1.0 + pres_fac * others)
                new = cost + step * node_cost
                if new < best.get(nxt, math.inf):
                    best[nxt] = new
                    prev[nxt] = node
                    heapq.heappush(heap, (new + h(nxt), new, nxt))
        return None

    def _route_net(self, net, pins, usage, history, pres_fac):
        """One net as a tree; returns (nodes, edges, contacts, free nodes used)."""
        rank = {"metal": 0, "li": 1, "free": 2}
        pins = sorted(pins, key=lambda p: (rank[p.kind], p.name))
        tree_nodes = set()  # nodes with metal of this net
        edges = set()
        contacts = set()
        free_used = {}
        sources = {}  # node -> cost of starting a branch there
        pin_of = {}
        for pin in pins:
            for node in pin.nodes:
                pin_of.setdefault(node, pin)

        def join(pin, landed):
            # A metal or li pin joins the tree at all its nodes, a free pin only where a route landed on it.
            if pin.kind == "metal":
                for node in pin.nodes:
                    sources[node] = 0.0
                    tree_nodes.add(node)
            elif pin.kind == "li":
                for node in pin.nodes:
                    sources.setdefault(node, self.CONTACT_COST)
            else:
                sources[landed] = 0.0
                tree_nodes.add(landed)
                free_used[pin.name] = landed

        def mark(node):
            pin = pin_of.get(node)
            if pin is not None and pin.kind == "li" and node[0] == M1:
                contacts.add((node[1], node[2]))

        first = pins[0]
        join(first, first.nodes[0])
        if first.kind == "free" and len(pins) > 1:
            raise RoutingError(f"net {net}: a port landing cannot start a net")
        open_pins = list(pins[1:])
        while open_pins:
            targets = {}
            for pin in open_pins:
                for node in pin.nodes:
                    targets.setdefault(node, pin)
            path = self._search(net, sources, targets, usage, history, pres_fac)
            if path is None:
                names = ", ".join(p.name or p.net for p in open_pins)
                raise RoutingError(f"net {net}: no path to {names}")
            mark(path[0])
            for a, b in zip(path, path[1:]):
                edges.add((a, b) if a < b else (b, a))
            for node in path:
                tree_nodes.add(node)
                sources[node] = 0.0
            end = path[-1]
            reached = targets[end]
            mark(end)
            open_pins.remove(reached)
            join(reached, end)
        if len(pins) == 1 and first.kind == "li":
            node = first.nodes[0]
            tree_nodes.add(node)
            mark(node)
        return tree_nodes, edges, contacts, free_used

    def route(self):
        """Routes every net; returns a Result or raises RoutingError."""
        by_net = {}
        for pin in self.pins:
            by_net.setdefault(pin.net, []).append(pin)
        order = sorted(by_net, key=lambda n: self._span(by_net[n]))
        history = {}
        routed = {}
        pres_fac = 0.5
        shared = {}
        usage = {}

        def count(net, sign):
            for node in routed[net][0]:
                if node not in self.blocked:
                    usage[node] = usage.get(node, 0) + sign
                    if usage[node] == 0:
                        del usage[node]

        # negotiated congestion (PathFinder)
        for npass in range(1, self.max_passes + 1):
            for net in order:
                if net in routed:
                    count(net, -1)
                routed[net] = self._route_net(net, by_net[net], usage, history, pres_fac)
                count(net, +1)
            shared = {node: n for node, n in usage.items() if n > 1}
            if not shared:
                return Result(wires={n: r[1] for n, r in routed.items()}, nodes={n: r[0] for n, r in routed.items()},
                              contacts={n: r[2] for n, r in routed.items()},
                              port_nodes={k: v for r in routed.values() for k, v in r[3].items()}, passes=npass)
            for node, n in shared.items():
                history[node] = history.get(node, 0.0) + 1.0 * (n - 1)
            pres_fac *= 1.6
        nets = sorted({net for net, r in routed.items() for node in r[0] if node in shared})
        raise RoutingError(f"{len(shared)} grid nodes still shared after {self.max_passes} passes, nets: "
                           + ", ".join(nets))

    @staticmethod
    def _span(pins):
        cols = [n[1] for p in pins for n in p.nodes]
        rows = [n[2] for p in pins for n in p.nodes]
        return (max(cols) - min(cols)) + (max(rows) - min(rows)), len(pins)

    # drawing

    def shapes(self, result):
        """Metal, vias and contacts of the fixed wires and the routes: {layer name: [db.Box]}."""
        g = self.grid
        out = {"met1": [], "met2": [], "via": [], "mcon": []}
        half_via = tech.nm("via.1a") // 2
        half_ct = tech.nm("ct.1") // 2
        for wire in self.fixed:
            nodes = self._track(wire.layer, wire.a, wire.b)
            box = g.pad(nodes[0][1], nodes[0][2]) + g.pad(nodes[-1][1], nodes[-1][2])
            out[LAYER_NAMES[wire.layer]].append(box)
        for net, nodes in result.nodes.items():
            for layer, col, row in nodes:
                out[LAYER_NAMES[layer]].append(g.pad(col, row))
            for a, b in result.wires[net]:
                if a[0] != b[0]:
                    x, y = g.x(a[1]), g.y(a[2])
                    out["via"].append(db.Box(x - half_via, y - half_via, x + half_via, y + half_via))
                else:
                    out[LAYER_NAMES[a[0]]].append(g.pad(a[1], a[2]) + g.pad(b[1], b[2]))
            for col, row in result.contacts[net]:
                x, y = g.x(col), g.y(row)
                out["mcon"].append(db.Box(x - half_ct, y - half_ct, x + half_ct, y + half_ct))
                out["met1"].append(g.pad(col, row))
        return out
