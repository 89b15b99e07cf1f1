"""Router of the layout generator: Metal1 and GatPoly on a grid of columns and channel tracks.

Every column has a Metal1 node and a GatPoly node on every track. A net may hold a node, one net to a
node, and steps to a neighbour on the same layer or through a contact to the other layer. A gate owns the
poly nodes next to its row, and a contacted diffusion owns the Metal1 node next to its contacts. Nodes
and contacts whose geometry would break a rule are left out of the grid, and a contact claims the room
around its pad, so that a route on the grid is clean by construction. Nets are routed by negotiated
congestion: each pass routes every net again, with what several nets want made dearer, until nothing is
shared or the pass count runs out.
"""

import heapq
import random
from dataclasses import dataclass, field
from typing import NamedTuple

from juxtreg.geometry import LayoutError

METAL, POLY = "metal", "poly"
SUPPLIES = ("VDD", "VSS")
STEP = {METAL: 1.0, POLY: 1.6}
CLIMB = {METAL: 1.5, POLY: 1.6}
CONTACT = 2.5
# a lane touches nothing but gates, so it is cheaper than the channel
LANE = 0.6


class Node(NamedTuple):
    """A place on the grid: a layer at a column and a track; track 0 and the one past the last are the rows'
    contact level in Metal1 and the lanes in poly."""
    layer: str
    column: int
    track: int


class Room(NamedTuple):
    """Room beside a contact pad, at a column boundary and a half track, that keeps Gat.b to other pads."""
    boundary: int
    half: int


@dataclass
class Net:
    name: str
    terminals: list = field(default_factory=list)  # each a set of nodes, of which one must be reached
    supply: str = None  # drawn as this net, for a supply contact wired to a tie


class Router:
    def __init__(self, cell, passes=80, seed=None):
        self.cell = cell
        self.passes = passes
        self.seed = seed
        self.tracks = cell.track_count()
        # Metal1 also runs along each row at the level of its contacts, between the contacts of other nets
        self.level = {"n": 0, "p": self.tracks + 1}
        self.reserved = {}
        self.nets = {}
        self.grid()
        self.collect()

    def net(self, name):
        return self.nets.setdefault(name, Net(name))

    # grid

    def grid(self):
        cell, rule = self.cell, self.cell.rule
        half = rule.gate_length // 2
        self.poly_nodes = set()
        self.contact_nodes = set()
        for column in cell.columns:
            # the lanes under the NMOS row and over the PMOS row pass every column, beyond the gates' ends
            self.poly_nodes.update({(column.index, 0), (column.index, self.tracks + 1)})
            for track in range(1, self.tracks + 1):
                y = cell.yof(f"t{track}")
                try:
                    cell.check_poly(column.index, y, half, None)
                    self.poly_nodes.add((column.index, track))
                except LayoutError:
                    pass
                try:
                    cell.check_contact(column.index, y)
                    self.contact_nodes.add((column.index, track))
                except LayoutError:
                    pass

    def strip_node(self, column, row):
        """First track clear of a contact strip, with the tracks that the strip covers."""
        cell, rule = self.cell, self.cell.rule
        low, high, _, _ = cell.contact_span(column, 0 if row == "n" else 1)
        half = rule.m1_width // 2
        tracks = range(1, self.tracks + 1) if row == "n" else range(self.tracks, 0, -1)
        covered = []
        for track in tracks:
            y = cell.yof(f"t{track}")
            clear = y - half >= high + rule.m1_space if row == "n" else y + half <= low - rule.m1_space
            if clear:
                return track, covered
            covered.append(track)
        raise LayoutError(f"{cell.name}: the {row} contact strip of column {column.index} covers every track")

    def gate_nodes(self, column, side):
        """Poly nodes of a column that lie on or beside its gate in one row, nearest the row first."""
        cell, rule = self.cell, self.cell.rule
        row = "np"[side]
        bottom, top = cell.active(row, column.widths[side] or cell.widths[row])
        half = rule.gate_length // 2
        nodes = []
        for track in range(1, self.tracks + 1):
            y = cell.yof(f"t{track}")
            if y + half > bottom - rule.endcap - rule.poly_space and y - half < top + rule.endcap + rule.poly_space:
                nodes.append(Node(POLY, column.index, track))
        return nodes if row == "n" else nodes[::-1]

    def collect(self):
        cell = self.cell
        tied = {"VDD": {}, "VSS": {}}
        strays = []
        gates = {}
        for column in cell.columns:
            if column.kind == "gate":
                for side in (0, 1):
                    name = column.nets[side]
                    if name is None:
                        continue
                    nodes = self.gate_nodes(column, side)
                    if not nodes:
                        raise LayoutError(f"{cell.name}: gate of column {column.index} has no poly node")
                    for node in nodes:
                        self.reserved[node] = name
                    self.poly_nodes.update((index, track) for _, index, track in nodes)
                    if name in SUPPLIES:
                        # a gate tied to a supply, such as a pull-up held on, is wired to a tie of it
                        gates.setdefault(name, []).append(nodes)
                        continue
                    self.net(name).terminals.append({nodes[0]})
                continue
            for side, row, rail in ((0, "n", "VSS"), (1, "p", "VDD")):
                name = column.nets[side]
                if not cell.contacted(column, side):
                    continue
                # the contact landing is the node on the row's own level; a strip over wider
                # devices also covers the tracks next to it
                _, covered = self.strip_node(column, row)
                for other in covered:
                    self.reserved[Node(METAL, column.index, other)] = name
                node = Node(METAL, column.index, self.level[row])
                self.reserved[node] = name
                if name == rail:
                    tied[rail][node] = row
                    continue
                if name in SUPPLIES:
                    strays.append((name, column.index, row, node))
                    continue
                self.net(name).terminals.append({node})

        # a supply contact in the other row is wired to the nearest tie of the same supply
        for count, (name, index, row, node) in enumerate(strays):
            if not tied[name]:
                raise LayoutError(f"{cell.name}: {name} in the {row} row of column {index} has no tie to reach")
            net = self.net(f"{name}#{count}")
            net.supply = name
            net.terminals += [{node}, set(tied[name])]
            self.reserved[node] = net.name

        for name, found in gates.items():
            if not tied[name]:
                raise LayoutError(f"{cell.name}: a gate on {name} has no tie of {name} to reach")
            net = self.net(f"{name}#gates")
            net.supply = name
            net.terminals += [{nodes[0]} for nodes in found] + [set(tied[name])]
            for nodes in found:
                for node in nodes:
                    self.reserved[node] = net.name

        for net in list(self.nets.values()):
            if len(net.terminals) < 2:
                del self.nets[net.name]

    def hold_pin(self, name, first, last, track, side):
        self.check_pin(name, first, last, track, side)
        for index in range(min(first, last), max(first, last) + 1):
            for node in (Node(METAL, index, track), Node(METAL, index, track + side)):
                owner = self.reserved.get(node, name)
                if owner != name:
                    raise LayoutError(f"{self.cell.name}: pin {name} overlaps {owner} at column {index}")
                self.reserved[node] = name
            self.nets[name].terminals.append({Node(METAL, index, track)})

    def check_pin(self, name, first, last, track, side):
        cell = self.cell
        if name not in self.nets:
            raise LayoutError(f"{cell.name}: pin {name} is no net to route")
        if not 1 <= track <= self.tracks:
            raise LayoutError(f"{cell.name}: pin {name} is on track {track}, and the cell has tracks 1 to {self.tracks}")
        if side not in (-1, 1):
            raise LayoutError(f"{cell.name}: pin {name} grows to side {side}, which is neither 1 (up) nor -1 (down)")
        if not (0 <= first < len(cell.columns) and 0 <= last < len(cell.columns)):
            raise LayoutError(f"{cell.name}: pin {name} runs over columns {first} to {last}, and the cell has "
                              f"columns 0 to {len(cell.columns) - 1}")

    def place_pin(self, name, first, last, track, side):
        """A pin laid after routing on nodes that the route left free, touching the net's own wire on its track."""
        cell = self.cell
        self.check_pin(name, first, last, track, side)
        taken = {}
        for other, tree in self.trees.items():
            for item in tree | self.claims[other]:
                taken[item] = self.nets[other].supply or other
        touches = False
        for index in range(min(first, last), max(first, last) + 1):
            for node in (Node(METAL, index, track), Node(METAL, index, track + side)):
                owner = taken.get(node, self.reserved.get(node, name))
                if owner != name:
                    raise LayoutError(f"{cell.name}: pin {name} placed after routing overlaps {owner} at column {index}")
            touches = touches or Node(METAL, index, track) in self.trees.get(name, ())
        if not touches:
            raise LayoutError(f"{cell.name}: pin {name} placed after routing does not touch its net on track {track}")
        for index in range(min(first, last), max(first, last) + 1):
            self.trees[name].add(Node(METAL, index, track))

    # search

    def neighbours(self, node):
        layer, index, track = node
        for step in (-1, 1):
            if 0 <= index + step < len(self.cell.columns):
                other = Node(layer, index + step, track)
                if layer == METAL or (index + step, track) in self.poly_nodes:
                    yield other, LANE if self.lane(node) else STEP[layer], None
            if 0 <= track + step <= self.tracks + 1:
                other = Node(layer, index, track + step)
                if layer == METAL or ((index, track + step) in self.poly_nodes and self.climbs(index, track, track + step)):
                    yield other, CLIMB[layer], None
        if (index, track) in self.contact_nodes:
            yield Node(POLY if layer == METAL else METAL, index, track), CONTACT, (index, track)

    def climbs(self, index, track, other):
        """Whether poly may run between a track and a lane on a column: not over a diffusion of that row."""
        low, high = sorted((track, other))
        if low == 0 or high == self.tracks + 1:
            column = self.cell.columns[index]
            side = 0 if low == 0 else 1
            return column.kind == "gate" or column.nets[side] is None
        return True

    def lane(self, node):
        return node.layer == POLY and node.track in (0, self.tracks + 1)

    def room(self, contact):
        """What a contact at a node claims besides its two nodes: the poly above and below its pad,
        and the pad room that keeps Gat.b from contacts on the columns beside it."""
        index, track = contact
        claims = [Node(POLY, index, near) for near in (track - 1, track + 1) if 1 <= near <= self.tracks]
        claims += [Room(boundary, half) for boundary in (index - 1, index) for half in range(2 * track - 1, 2 * track + 2)]
        return claims

    def price(self, item, usage, history, factor):
        return (1.0 + history.get(item, 0.0)) * (1.0 + factor * usage.get(item, 0))

    def open_for(self, net, item, taken=()):
        owner = self.reserved.get(item)
        return (owner is None or owner == net.name or owner == net.supply) and item not in taken

    def route_net(self, net, usage, history, factor, taken=()):
        tree, held, contacts = set(), set(), set()
        sources = set(net.terminals[0])
        remaining = [set(group) for group in net.terminals[1:]]
        while remaining:
            distance = {node: 0.0 for node in (tree or sources)}
            before = {}
            queue = [(0.0, node) for node in distance]
            heapq.heapify(queue)
            reached = None
            targets = set().union(*remaining)
            while queue:
                here, node = heapq.heappop(queue)
                if here > distance.get(node, float("inf")):
                    continue
                if node in targets:
                    reached = node
                    break
                for other, step, contact in self.neighbours(node):
                    if not self.open_for(net, other, taken):
                        continue
                    total = here + step * self.price(other, usage, history, factor)
                    if contact is not None:
                        claims = self.room(contact)
                        if not all(self.open_for(net, item, taken) for item in claims):
                            continue
                        total += sum(self.price(item, usage, history, factor) for item in claims)
                    if total < distance.get(other, float("inf")):
                        distance[other] = total
                        before[other] = (node, contact)
                        heapq.heappush(queue, (total, other))
            if reached is None:
                raise LayoutError(f"{self.cell.name}: net {net.name} cannot be routed, every path is closed")
            node = reached
            tree.add(node)
            while node in before:
                previous, contact = before[node]
                if contact is not None:
                    contacts.add(contact)
                    held.update(self.room(contact))
                if previous in tree:
                    break
                node = previous
                tree.add(node)
            remaining = [group for group in remaining if not group & tree]
        return tree, held, contacts

    def run(self):
        history = {}
        self.trees, self.claims, self.vias = {}, {}, {}
        factor = 0.5
        shared = []
        best = None
        names = sorted(self.nets)
        if self.seed is not None:
            # a fixed shuffle of the first order; a cell that stalls in the sorted order can route in another
            random.Random(self.seed).shuffle(names)
        for count in range(self.passes):
            # the order turns by one net a pass, so no net is always routed first
            turn = count % len(names)
            for net in [self.nets[name] for name in names[turn:] + names[:turn]]:
                usage = {}
                for name, tree in self.trees.items():
                    if name == net.name:
                        continue
                    for item in tree | self.claims[name]:
                        usage[item] = usage.get(item, 0) + 1
                tree, held, contacts = self.route_net(net, usage, history, factor)
                self.trees[net.name], self.claims[net.name], self.vias[net.name] = tree, held, contacts
            usage = {}
            for name, tree in self.trees.items():
                for item in tree | self.claims[name]:
                    usage[item] = usage.get(item, 0) + 1
            shared = [item for item, count in usage.items() if count > 1]
            if not shared:
                return self
            if best is None or len(shared) < len(best[0]):
                best = (shared, dict(self.trees), dict(self.claims), dict(self.vias))
            for item in shared:
                history[item] = history.get(item, 0.0) + 1.0
            factor *= 1.25

        # from the least shared pass, each sharing net is routed again around all the others
        shared, self.trees, self.claims, self.vias = best
        if self.settle(shared, history, factor):
            return self
        names = sorted({name for name, tree in self.trees.items() for item in tree | self.claims[name] if item in shared})
        raise LayoutError(f"{self.cell.name}: after {self.passes} passes nets {', '.join(names)} still share "
                          f"{len(shared)} nodes")

    def settle(self, shared, history, factor):
        """Route the nets that share again, one or two at a time, each around everything of the others."""
        for _ in range(2 * len(self.nets)):
            usage = {}
            for name, tree in self.trees.items():
                for item in tree | self.claims[name]:
                    usage.setdefault(item, []).append(name)
            pairs = sorted({tuple(sorted(names)) for names in usage.values() if len(names) > 1})
            if not pairs:
                return True
            if not any(self.reroute(group, history, factor) for pair in pairs for group in (pair[:1], pair[1:], pair, pair[::-1])):
                return False
        return False

    def reroute(self, group, history, factor):
        """Route the nets of a group again in turn, each around all other nets' items; keep the result only
        if every one of them finds a path."""
        saved = {name: (self.trees[name], self.claims[name], self.vias[name]) for name in group}
        for name in group:
            del self.trees[name]
        for name in group:
            taken = set()
            for other, tree in self.trees.items():
                taken |= tree | self.claims[other]
            try:
                found = self.route_net(self.nets[name], {}, history, factor, taken)
            except LayoutError:
                for back, state in saved.items():
                    self.trees[back], self.claims[back], self.vias[back] = state
                return False
            self.trees[name], self.claims[name], self.vias[name] = found
        return True

    # drawing

    def name_of(self, layer, track):
        if track == 0:
            return "lane_n" if layer == POLY else "n"
        if track > self.tracks:
            return "lane_p" if layer == POLY else "p"
        return f"t{track}"

    def draw(self):
        cell = self.cell
        for name in sorted(self.trees):
            net = self.nets[name]
            wire = net.supply or name
            tree = self.trees[name]
            for node in sorted(tree):
                layer, index, track = node
                # two nodes of a tree are joined only where a step between them is open
                steps = {other for other, _, contact in self.neighbours(node) if contact is None}
                for other in (Node(layer, index + 1, track), Node(layer, index, track + 1)):
                    if other not in tree or other not in steps:
                        continue
                    start = (index, self.name_of(layer, track))
                    end = (other.column, self.name_of(layer, other.track))
                    if layer == METAL:
                        cell.m1(wire, start, end)
                    else:
                        cell.poly(wire, start, end)
            for index, track in sorted(self.vias[name]):
                cell.contact(wire, index, f"t{track}")


def route(cell, passes=80, pins=None, seed=None, late_pins=None):
    """Route every signal net of a cell whose columns are placed, and draw the wires and pins.

    pins maps a net to (first column, last column, track, side): its pin runs along that track and grows
    toward the track on `side` (+1 above, -1 below), which is kept free of other nets. late_pins are given
    the same way but laid after routing, on nodes that the route left free. seed, where given, shuffles the
    order in which the first pass routes the nets.
    """
    router = Router(cell, passes, seed)
    for name, (first, last, track, side) in (pins or {}).items():
        router.hold_pin(name, first, last, track, side)
    router.run()
    for name, (first, last, track, side) in (late_pins or {}).items():
        router.place_pin(name, first, last, track, side)
    cell.join_gates = False
    router.draw()
    for name, (first, last, track, side) in {**(pins or {}), **(late_pins or {})}.items():
        cell.pin_run(name, first, last, f"t{track}", side)
    return router
