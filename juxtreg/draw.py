"""Layout generator for cells on the library template.

A layout source describes a cell as one line of columns shared by the NMOS and PMOS rows,
then its gate contacts, wires and pins in column and track coordinates. A row cell is wired in
GatPoly and Metal1 alone; Metal2 is the router's, and only a vertical jumper named with its reason
is drawn on it.
"""

import importlib.util
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from juxtreg import template as tpl
from juxtreg.rules import RuleError, nm


class LayoutError(Exception):
    pass


def merged(boxes):
    # klayout 0.29 finds Region(list) ambiguous, so the boxes go in one by one
    region = db.Region()
    for item in boxes:
        region.insert(item)
    return region.merged()


@dataclass
class Column:
    index: int
    kind: str  # "diff" or "gate"
    nets: tuple  # (nmos row, pmos row); None where the row has nothing, "." for a bare diffusion
    x: int = 0
    widths: tuple = (None, None)


@dataclass
class Device:
    name: str
    row: str
    gate: str
    left: str
    right: str
    width: int
    length: int
    x: int


@dataclass
class Geometry:
    """Rule-derived dimensions of the generator, in nm."""
    cont: int = field(default_factory=lambda: nm("Cnt.a"))
    cont_space: int = field(default_factory=lambda: nm("Cnt.b"))
    cont_in_activ: int = field(default_factory=lambda: nm("Cnt.c"))
    cont_in_poly: int = field(default_factory=lambda: nm("Cnt.d"))
    poly_cont_to_activ: int = field(default_factory=lambda: nm("Cnt.e"))
    gate_length: int = field(default_factory=lambda: nm("Gat.a"))
    poly_space: int = field(default_factory=lambda: nm("Gat.b"))
    poly_space_activ: int = field(default_factory=lambda: nm("Gat.d"))
    endcap: int = field(default_factory=lambda: nm("Gat.c"))
    activ_space: int = field(default_factory=lambda: nm("Act.b"))
    m1_width: int = field(default_factory=lambda: nm("M1.a"))
    m1_space: int = field(default_factory=lambda: nm("M1.b"))
    m1_endcap: int = field(default_factory=lambda: nm("M1.c1"))
    m1_area: int = field(default_factory=lambda: round(nm("M1.d") * 1000))
    via: int = field(default_factory=lambda: nm("V1.a"))
    via_in_m1: int = field(default_factory=lambda: nm("V1.c"))
    via_in_m1_end: int = field(default_factory=lambda: nm("V1.c1"))
    m2_width: int = field(default_factory=lambda: nm("M2.a"))
    m2_space: int = field(default_factory=lambda: nm("M2.b"))
    via_in_m2_end: int = field(default_factory=lambda: nm("M2.c1"))
    m2_area: int = field(default_factory=lambda: round(nm("M2.d") * 1000))

    @property
    def column_pitch(self):
        # every column can hold Metal1 with a via landing beside its neighbour's, or a gate
        # contact moved onto a diffusion column beside the next gate line
        landing = self.via // 2 + self.via_in_m1
        metal = landing + self.m1_space + landing
        pad = self.cont // 2 + self.cont_in_poly
        poly = pad + self.poly_space + self.gate_length // 2
        return max(metal, poly)

    @property
    def break_pitch(self):
        # two contacted diffusions of separate islands
        return self.cont + 2 * self.cont_in_activ + self.activ_space

    @property
    def track_pitch(self):
        return self.m1_width + self.m1_space


class Cell:
    def __init__(self, name, nmos_width=420, pmos_width=630):
        self.name = name
        self.rule = Geometry()
        self.shape = tpl.template()
        self.widths = {"n": nmos_width, "p": pmos_width}
        self.columns = []
        self.pads = []
        self.bridges = []
        self.wires = []
        self.jumpers = []
        self.join_gates = True
        self.contact_limit = None
        self.gate_poly = {}
        self.pin_boxes = {}
        self.polys = []
        self.contacts = []
        self.pins = {}

    # columns

    def row(self, text, widths=None):
        """Columns from text: diffusion and gate tokens alternate, '|' breaks the diffusion."""
        tokens = text.split()
        expect = "diff"
        for token in tokens:
            if token == "|":
                if expect != "gate":
                    raise LayoutError(f"{self.name}: '|' must follow a diffusion column")
                expect = "diff"
                continue
            parts = token.split("/")
            if len(parts) != 2:
                raise LayoutError(f"{self.name}: column token {token!r} is not NMOS/PMOS")
            nets = tuple(None if part == "x" else part for part in parts)
            self.columns.append(Column(len(self.columns), expect, nets))
            expect = "gate" if expect == "diff" else "diff"
        if expect != "gate":
            raise LayoutError(f"{self.name}: the columns must end on a diffusion")
        for index, (wn, wp) in (widths or {}).items():
            column = self.columns[index]
            if column.kind != "gate":
                raise LayoutError(f"{self.name}: width given for column {index}, which is no gate")
            column.widths = (wn, wp)
        self.check_widths()
        self.place()

    def check_widths(self):
        """Each device fits its row: an NMOS keeps NW.d from the NWell, a PMOS keeps NW.c inside it."""
        nwell = self.shape.nwell_bottom
        for column in self.columns:
            if column.kind != "gate":
                continue
            for side, row in ((0, "n"), (1, "p")):
                if column.nets[side] is None:
                    continue
                width = column.widths[side] or self.widths[row]
                bottom, top = self.active(row, width)
                if row == "n" and top + nm("NW.d") > nwell:
                    raise LayoutError(f"{self.name}: NMOS of column {column.index} is {width} nm wide, so its Activ "
                                      f"comes closer than NW.d to the NWell; the most is {nwell - nm('NW.d') - bottom} nm")
                if row == "p" and bottom - nm("NW.c") < nwell:
                    raise LayoutError(f"{self.name}: PMOS of column {column.index} is {width} nm wide, so the NWell "
                                      f"encloses its Activ by less than NW.c; the most is {top - nm('NW.c') - nwell} nm")

    def place(self):
        rule = self.rule
        x = 0
        previous = None
        for column in self.columns:
            if previous is None:
                x = 0
            elif previous.kind == "diff" and column.kind == "diff":
                x += rule.break_pitch
            else:
                x += rule.column_pitch
            column.x = x
            previous = column
        # content sits between half-spacing margins, then the cell rounds up to whole sites
        left_margin = self.shape.edge["Activ"] + rule.cont // 2 + rule.cont_in_activ
        content = x + 2 * left_margin
        site = self.shape.site
        self.width = -(-content // site) * site
        shift = (self.width - x) // 2
        for column in self.columns:
            column.x += shift

    def xof(self, where):
        if isinstance(where, tuple):
            index, offset = where
        else:
            index, offset = where, 0
        if not 0 <= index < len(self.columns):
            raise LayoutError(f"{self.name}: there is no column {index}")
        return self.columns[index].x + offset

    # vertical positions

    def active(self, row, width):
        if row == "n":
            return self.shape.nmos_bottom, self.shape.nmos_bottom + width
        return self.shape.pmos_top - width, self.shape.pmos_top

    def yof(self, where):
        if isinstance(where, (int, float)):
            return int(where)
        rule = self.rule
        half = rule.cont // 2 + rule.cont_in_activ
        if where in ("lane_n", "lane_p"):
            return sum(self.shape.lanes[where[-1]]) // 2
        if where == "n":
            return self.shape.ndiff_bottom + half
        if where == "p":
            return self.shape.pdiff_top - half
        if where.startswith("t") and where[1:].isdigit() and 1 <= int(where[1:]) <= self.track_count():
            return self.first_track() + (int(where[1:]) - 1) * rule.track_pitch
        raise LayoutError(f"{self.name}: unknown track {where!r}")

    def first_track(self):
        # the lowest track clears a contact landing of the NMOS row, whose endcaps lie along the row
        rule = self.rule
        return self.yof("n") + rule.cont // 2 + rule.m1_space + rule.m1_width // 2

    def track_count(self):
        # tracks that keep M1.b below a contact landing of the PMOS row
        rule = self.rule
        last = self.yof("p") - rule.cont // 2 - rule.m1_space - rule.m1_width // 2
        return (last - self.first_track()) // rule.track_pitch + 1

    # routing

    def gate(self, column, track, row=None, dx=0):
        """A gate contact on a column's poly at a track, shifted by dx along the row."""
        if self.columns[column].kind != "gate":
            raise LayoutError(f"{self.name}: column {column} is no gate")
        self.pads.append((column, self.yof(track), row, dx))

    def pad(self, column, track):
        """A gate contact on poly that a bridge brings to any column."""
        self.pads.append((column, self.yof(track), "bridge", 0))

    def bridge(self, track, *gates):
        """Poly joining gates, given as (column, row), along a track between the rows."""
        for column, row in gates:
            if self.columns[column].kind != "gate":
                raise LayoutError(f"{self.name}: column {column} is no gate")
        self.bridges.append((self.yof(track), list(gates)))

    def m1(self, net, *points, width=None):
        self.wires.append(("Metal1", net, [self.point(p) for p in points], width))

    def m2(self, net, *points):
        raise LayoutError(f"{self.name}: Metal2 of {net} refused; a row cell is wired in GatPoly and Metal1, "
                          "and only a vertical jumper named with its reason may use Metal2")

    def jumper(self, net, column, low, high, reason):
        """A vertical Metal2 jumper on one column, with a via at each end; the reason is kept for the pending row."""
        if not reason or not reason.strip():
            raise LayoutError(f"{self.name}: Metal2 jumper of {net} has no reason")
        (x, y0), (_, y1) = self.point((column, low)), self.point((column, high))
        if y0 == y1:
            raise LayoutError(f"{self.name}: Metal2 jumper of {net} at column {column} is not vertical")
        self.jumpers.append((net, column, reason.strip()))
        self.wires.append(("Metal2", net, [(x, y0), (x, y1)], None))

    def pin(self, net, *points):
        self.pins.setdefault(net, []).append([self.point(p) for p in points])

    def pin_run(self, net, first, last, track, side):
        """A pin along a Metal1 wire on a track from one column to another, as wide as a Via1 landing,
        grown toward the free track on one side (+1 up, -1 down)."""
        rule = self.rule
        width = rule.via + 2 * rule.via_in_m1
        half = rule.m1_width // 2
        x0, y = self.point((first, track))
        x1, _ = self.point((last, track))
        low, high = (y - half, y - half + width) if side > 0 else (y + half - width, y + half)
        self.pin_boxes.setdefault(net, []).append(db.Box(min(x0, x1) - half, low, max(x0, x1) + half, high))

    def point(self, where):
        column, track = where
        return self.xof(column), self.yof(track)

    # devices

    def devices(self):
        found = []
        counter = {"n": 0, "p": 0}
        for row, side in (("n", 0), ("p", 1)):
            for position, column in enumerate(self.columns):
                if column.kind != "gate" or column.nets[side] is None:
                    continue
                left, right = self.columns[position - 1], self.columns[position + 1]
                if left.nets[side] is None or right.nets[side] is None:
                    raise LayoutError(f"{self.name}: gate column {position} has no diffusion beside it in row {row}")
                width = column.widths[side] or self.widths[row]
                counter[row] += 1
                found.append(Device(f"M{row.upper()}{counter[row]}", row, column.nets[side],
                                    left.nets[side], right.nets[side], width, self.rule.gate_length, column.x))
        return found

    # drawing

    def build(self):
        layout = db.Layout()
        layout.dbu = 0.001
        cell = layout.create_cell(self.name)
        self.layout, self.cell = layout, cell
        self.draw_diffusion()
        self.draw_gates()
        self.draw_poly()
        self.draw_wires()
        pins = self.draw_pins()
        self.check_areas()
        self.check_sides()
        tpl.finish(layout, cell, self.width, pins)
        return layout, cell

    def add(self, name, item):
        self.cell.shapes(tpl.layer(self.layout, name)).insert(item)

    def region(self, name):
        return db.Region(self.cell.shapes(tpl.layer(self.layout, name))).merged()

    def contact_span(self, column, side):
        """Bottom and top of the contacts of a diffusion column in one row, packed at the rail side."""
        rule = self.rule
        row = "np"[side]
        bottom, top = self.active(row, self.diff_width(column, side, row))
        # as many contacts as the gates' width holds, moved out to the rail side
        usable = top - bottom - 2 * rule.cont_in_activ
        count = max(1, (usable + rule.cont_space) // (rule.cont + rule.cont_space))
        if self.contact_limit:
            # fewer contacts leave the channel tracks over a wide device to the router
            count = min(count, self.contact_limit)
        if row == "n":
            bottom = self.shape.ndiff_bottom
        else:
            top = self.shape.pdiff_top
        span = count * rule.cont + (count - 1) * rule.cont_space
        start = bottom + rule.cont_in_activ if row == "n" else top - rule.cont_in_activ - span
        return start, start + span, count, (bottom, top)

    def draw_diffusion(self):
        rule = self.rule
        half_cont = rule.cont // 2
        reach = half_cont + rule.cont_in_activ
        for row, side in (("n", 0), ("p", 1)):
            for position, column in enumerate(self.columns):
                if column.kind == "gate" and column.nets[side] is not None:
                    width = column.widths[side] or self.widths[row]
                    bottom, top = self.active(row, width)
                    left, right = self.columns[position - 1], self.columns[position + 1]
                    x0 = left.x - reach if self.contacted(left, side) else left.x
                    x1 = right.x + reach if self.contacted(right, side) else right.x
                    self.add("Activ", tpl.box(x0, bottom, x1, top))
                    for edge in (left, right):
                        if self.contacted(edge, side):
                            # a contacted diffusion is as wide as the widest gate beside it
                            self.add("Activ", tpl.box(edge.x - reach, bottom, edge.x + reach, top))
            for column in self.columns:
                if column.kind != "diff" or not self.contacted(column, side):
                    continue
                low, high, count, (bottom, top) = self.contact_span(column, side)
                # the diffusion reaches toward the rail past the gates beside it
                self.add("Activ", tpl.box(column.x - reach, bottom, column.x + reach, top))
                landing = half_cont + rule.m1_endcap
                for k in range(count):
                    y = low + k * (rule.cont + rule.cont_space)
                    self.add("Cont", tpl.box(column.x - half_cont, y, column.x + half_cont, y + rule.cont))
                    # endcaps along the row, so the landing is no taller than its contact
                    self.add("Metal1", tpl.box(column.x - landing, y, column.x + landing, y + rule.cont))
                strip_bottom, strip_top = low, high
                net = column.nets[side]
                if row == "n" and net == "VSS":
                    strip_bottom = 0
                if row == "p" and net == "VDD":
                    strip_top = self.shape.height
                half = rule.m1_width // 2
                self.add("Metal1", tpl.box(column.x - half, strip_bottom, column.x + half, strip_top))
        if self.width - max(c.x for c in self.columns) < self.shape.edge["Activ"] + reach:
            raise LayoutError(f"{self.name}: the columns do not fit in {self.width} nm")

    def diff_width(self, column, side, row):
        widths = []
        for neighbour in (column.index - 1, column.index + 1):
            if 0 <= neighbour < len(self.columns):
                gate = self.columns[neighbour]
                if gate.kind == "gate" and gate.nets[side] is not None:
                    widths.append(gate.widths[side] or self.widths[row])
        return max(widths) if widths else self.widths[row]

    @staticmethod
    def contacted(column, side):
        return column.kind == "diff" and column.nets[side] not in (None, ".")

    def draw_gates(self):
        rule = self.rule
        half = rule.gate_length // 2
        spans = {}
        for position, column in enumerate(self.columns):
            if column.kind != "gate":
                continue
            n, p = column.nets
            if n is not None:
                bottom, top = self.active("n", column.widths[0] or self.widths["n"])
                spans[(position, "n")] = [bottom - rule.endcap, top + rule.endcap]
            if p is not None:
                bottom, top = self.active("p", column.widths[1] or self.widths["p"])
                spans[(position, "p")] = [bottom - rule.endcap, top + rule.endcap]
            if n is not None and n == p and self.join_gates:
                joined = [spans[(position, "n")][0], spans.pop((position, "p"))[1]]
                spans[(position, "n")] = joined
                spans[(position, "p")] = joined

        pad_half = rule.cont // 2 + rule.cont_in_poly
        cont_half = rule.cont // 2
        for y, gates in self.bridges:
            xs = [self.columns[column].x for column, _ in gates]
            for column, row in gates:
                span = spans.get((column, row))
                if span is None:
                    raise LayoutError(f"{self.name}: column {column} has no gate in row {row}")
                span[0] = min(span[0], y - half)
                span[1] = max(span[1], y + half)
            self.add("GatPoly", tpl.box(min(xs) - half, y - half, max(xs) + half, y + half))

        for column, y, row, dx in self.pads:
            nets = self.columns[column].nets
            if row == "bridge":
                x = self.columns[column].x
                self.add("GatPoly", tpl.box(x - pad_half, y - pad_half, x + pad_half, y + pad_half))
                self.add("Cont", tpl.box(x - cont_half, y - cont_half, x + cont_half, y + cont_half))
                m1_half = rule.m1_width // 2
                self.add("Metal1", tpl.box(x - cont_half - rule.m1_endcap, y - m1_half,
                                           x + cont_half + rule.m1_endcap, y + m1_half))
                continue
            if row is None:
                present = [r for r, net in zip("np", nets) if net is not None]
                row = present[0]
            span = spans.get((column, row))
            if span is None:
                raise LayoutError(f"{self.name}: column {column} has no gate in row {row}")
            self.check_pad(column, y)
            span[0] = min(span[0], y - pad_half)
            span[1] = max(span[1], y + pad_half)
            x = self.columns[column].x
            self.add("GatPoly", tpl.box(x + dx - pad_half, y - pad_half, x + dx + pad_half, y + pad_half))
            if dx:
                self.add("GatPoly", tpl.box(x - half, y - pad_half, x + dx, y + pad_half))
            self.add("Cont", tpl.box(x + dx - cont_half, y - cont_half, x + dx + cont_half, y + cont_half))
            # the landing runs along the track, so a pad is no taller than a wire
            m1_half = rule.m1_width // 2
            self.add("Metal1", tpl.box(x + dx - cont_half - rule.m1_endcap, y - m1_half,
                                       x + dx + cont_half + rule.m1_endcap, y + m1_half))

        drawn = set()
        for (column, row), (bottom, top) in spans.items():
            if (column, bottom, top) in drawn:
                continue
            drawn.add((column, bottom, top))
            x = self.columns[column].x
            self.add("GatPoly", tpl.box(x - half, bottom, x + half, top))
            net = self.columns[column].nets[0 if row == "n" else 1]
            self.gate_poly.setdefault(net, []).append(tpl.box(x - half, bottom, x + half, top))

    def check_pad(self, column, y):
        # a gate contact keeps Cnt.e from the Activ of its own column
        rule = self.rule
        half = rule.cont // 2
        for side, row in ((0, "n"), (1, "p")):
            if self.columns[column].nets[side] is None:
                continue
            bottom, top = self.active(row, self.columns[column].widths[side] or self.widths[row])
            if y + half > bottom - rule.poly_cont_to_activ and y - half < top + rule.poly_cont_to_activ:
                raise LayoutError(f"{self.name}: gate contact of column {column} at y = {y / 1000:.3f} um "
                                  f"is closer than Cnt.e to its {row.upper()}MOS Activ")

    def check_contact(self, column, y):
        """A poly contact at y keeps Cnt.e, and its pad Gat.d, from the Activ of its column."""
        if self.columns[column].kind == "gate":
            self.check_pad(column, y)
            return
        rule = self.rule
        pad = rule.cont // 2 + rule.cont_in_poly
        self.check_poly(column, y, pad, None)
        half = rule.cont // 2
        for side, row in ((0, "n"), (1, "p")):
            if self.columns[column].nets[side] is None:
                continue
            bottom, top = self.active(row, self.diff_width(self.columns[column], side, row))
            if y + half > bottom - rule.poly_cont_to_activ and y - half < top + rule.poly_cont_to_activ:
                raise LayoutError(f"{self.name}: poly contact on column {column} at y = {y / 1000:.3f} um "
                                  f"breaks Cnt.e to the {row.upper()}MOS Activ")

    def check_poly(self, column, y, reach, net):
        """GatPoly reaching `reach` above and below y on a column keeps Gat.d from its diffusion,
        and Gat.b from the gate ends of other nets."""
        rule = self.rule
        where = self.columns[column]
        for side, row in ((0, "n"), (1, "p")):
            if where.nets[side] is None:
                continue
            if where.kind == "diff":
                bottom, top = self.active(row, self.diff_width(where, side, row))
                clearance, name = rule.poly_space_activ, "Gat.d"
            else:
                if where.nets[side] == net:
                    continue
                bottom, top = self.active(row, where.widths[side] or self.widths[row])
                bottom, top = bottom - rule.endcap, top + rule.endcap
                clearance, name = rule.poly_space, "Gat.b"
            if y + reach > bottom - clearance and y - reach < top + clearance:
                raise LayoutError(f"{self.name}: GatPoly of {net} on column {column} at y = {y / 1000:.3f} um "
                                  f"breaks {name} in the {row.upper()}MOS row")

    def poly(self, net, start, end):
        """A straight GatPoly wire between two points in column and track coordinates."""
        (x0, y0), (x1, y1) = self.point(start), self.point(end)
        if x0 != x1 and y0 != y1:
            raise LayoutError(f"{self.name}: GatPoly wire of {net} bends off the axes at ({x0}, {y0})")
        self.polys.append((net, (x0, y0), (x1, y1)))

    def contact(self, net, column, track):
        """A poly contact with its pad and Metal1 landing, on any column."""
        y = self.yof(track)
        self.check_contact(column, y)
        self.contacts.append((net, column, y))

    def crossunder(self, net, column, low, high):
        """GatPoly along a diffusion column between two tracks, with a contact at each end."""
        if self.columns[column].kind != "diff":
            raise LayoutError(f"{self.name}: a crossunder runs on a diffusion column, and column {column} is a gate")
        self.contact(net, column, low)
        self.contact(net, column, high)
        self.poly(net, (column, low), (column, high))

    def draw_poly(self):
        rule = self.rule
        half = rule.gate_length // 2
        shapes = {}
        for net, (x0, y0), (x1, y1) in self.polys:
            shapes.setdefault(net, []).append(tpl.box(min(x0, x1) - half, min(y0, y1) - half,
                                                      max(x0, x1) + half, max(y0, y1) + half))
        pad = rule.cont // 2 + rule.cont_in_poly
        cont = rule.cont // 2
        for net, column, y in self.contacts:
            x = self.columns[column].x
            shapes.setdefault(net, []).append(tpl.box(x - pad, y - pad, x + pad, y + pad))
            self.add("Cont", tpl.box(x - cont, y - cont, x + cont, y + cont))
            self.add("Metal1", self.landing_box(column, y))

        # a pad beside a wire of its own net leaves a notch under Gat.b, which is closed
        close = rule.poly_space // 2
        for net, boxes in shapes.items():
            region = merged(boxes + self.gate_poly.get(net, []))
            self.add("GatPoly", region.sized(close).sized(-close) - region + merged(boxes))

    def draw_wires(self):
        rule = self.rule
        for layer, net, points, width in self.wires:
            if len(points) < 2:
                raise LayoutError(f"{self.name}: a {layer} wire of {net} needs two points")
            if layer == "Metal1":
                for (x0, y0), (x1, y1) in zip(points, points[1:]):
                    if x0 != x1 and y0 != y1:
                        raise LayoutError(f"{self.name}: Metal1 wire of {net} bends off the axes at ({x0}, {y0})")
                for box in self.wire_boxes(points, width):
                    self.add("Metal1", box)
                continue

            # a jumper: vertical Metal2 with a via and a Metal1 landing at each end, lengthened to its minimum area
            (x, y0), (_, y1) = points
            half = rule.m2_width // 2
            end = rule.via // 2 + rule.via_in_m2_end
            metal = db.Box(x - half, min(y0, y1) - end, x + half, max(y0, y1) + end)
            short = rule.m2_area - metal.area()
            if short > 0:
                grow = -(-short // (2 * rule.m2_width) // 5) * 5 + 5
                metal = metal.enlarged(0, grow)
            self.add("Metal2", metal)
            via_half = rule.via // 2
            across = via_half + rule.via_in_m1
            along = via_half + rule.via_in_m1_end
            for x, y in points:
                self.add("Via1", tpl.box(x - via_half, y - via_half, x + via_half, y + via_half))
                self.add("Metal1", tpl.box(x - across, y - along, x + across, y + along))

    def draw_pins(self):
        rule = self.rule
        pins = {}
        pin_width = rule.via + 2 * rule.via_in_m1
        for net in self.pin_boxes:
            self.pins.setdefault(net, [])
        for net, paths in self.pins.items():
            boxes = list(self.pin_boxes.get(net, []))
            for points in paths:
                half = pin_width // 2
                if len(points) == 1:
                    (x, y), = points
                    along = rule.via // 2 + rule.via_in_m1_end
                    boxes.append(db.Box(x - along, y - half, x + along, y + half))
                for (x0, y0), (x1, y1) in zip(points, points[1:]):
                    boxes.append(db.Box(min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half))
            region = merged(boxes)
            self.add("Metal1", region)
            pins[net] = region
            # a pin grown beside a landing or wire of its own net leaves a notch under M1.b, which is closed
            close = rule.m1_space // 2
            own = merged(boxes + self.net_metal1(net))
            self.add("Metal1", own.sized(close).sized(-close) - own)
        return pins

    def wire_boxes(self, points, width=None):
        """The Metal1 boxes of a path, one a segment."""
        half = (width or self.rule.m1_width) // 2
        return [tpl.box(min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half)
                for (x0, y0), (x1, y1) in zip(points, points[1:])]

    def landing_box(self, column, y):
        """The Metal1 landing of a poly contact, along its track."""
        rule = self.rule
        x = self.columns[column].x
        landing = rule.cont // 2 + rule.m1_endcap
        return tpl.box(x - landing, y - rule.m1_width // 2, x + landing, y + rule.m1_width // 2)

    def net_metal1(self, net):
        """Metal1 boxes of a net's wires and poly contact landings."""
        boxes = [box for layer, name, points, width in self.wires if layer == "Metal1" and name == net
                 for box in self.wire_boxes(points, width)]
        return boxes + [self.landing_box(column, y) for name, column, y in self.contacts if name == net]

    def check_areas(self):
        # a lone rectangle under the minimum area, such as a via landing on a gate contact,
        # is lengthened along its long side where it keeps its spacing; anything else is an
        # error in the source
        rule = self.rule
        for name, least, space in (("Metal1", rule.m1_area, rule.m1_space), ("Metal2", rule.m2_area, rule.m2_space)):
            region = self.region(name)
            for polygon in region.each():
                if polygon.area() >= least:
                    continue
                box = polygon.bbox()
                others = region - db.Region(polygon)
                grown = None
                if polygon.is_box():
                    for candidate in self.lengthened(box, least):
                        if others.interacting(db.Region(candidate.enlarged(space - 1, space - 1))).is_empty():
                            grown = candidate
                            break
                if grown is None:
                    raise LayoutError(f"{self.name}: {name} piece at ({box.left / 1000:.3f}, {box.bottom / 1000:.3f}) "
                                      f"has {polygon.area() / 1e6:.4f} um2, under the minimum area")
                self.add(name, grown)
                region = self.region(name)

    def check_sides(self):
        # inner shapes keep half a spacing from the cell's sides, so any neighbour that does the same abuts
        for name, margin in self.shape.edge.items():
            box = self.region(name).bbox()
            if not box.empty() and (box.left < margin or box.right > self.width - margin):
                raise LayoutError(f"{self.name}: {name} reaches x = {min(box.left, self.width - box.right) / 1000:.3f} um "
                                  f"from a side, closer than {margin / 1000:.3f} um")

    @staticmethod
    def lengthened(box, least):
        vertical = box.height() >= box.width()
        across = box.width() if vertical else box.height()
        grow = -(-(least - box.area()) // across // 5) * 5 + 5
        half = -(-grow // 10) * 5
        if vertical:
            return [box.enlarged(0, half), db.Box(box.left, box.bottom, box.right, box.top + grow),
                    db.Box(box.left, box.bottom - grow, box.right, box.top)]
        return [box.enlarged(half, 0), db.Box(box.left, box.bottom, box.right + grow, box.top),
                db.Box(box.left - grow, box.bottom, box.right, box.top)]

    def write(self, path):
        layout, cell = self.build()
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        layout.write(str(path))
        return path


def load(source):
    """The Cell object that a layout source defines as `cell`."""
    source = Path(source)
    if not source.is_file():
        raise LayoutError(f"layout source {source} does not exist")
    spec = importlib.util.spec_from_file_location(f"layout_{source.parent.name}", source)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    cell = getattr(module, "cell", None)
    if not isinstance(cell, Cell):
        raise LayoutError(f"layout source {source} defines no Cell named cell")
    return cell


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python -m juxtreg.draw cells/CELL/layout.py build/gds/CELL.gds", file=sys.stderr)
        return 2
    try:
        cell = load(argv[0])
        path = cell.write(argv[1])
    except (LayoutError, RuleError, tpl.TemplateError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"{path}: {cell.name}, {cell.width / 1000:.2f} x {cell.shape.height / 1000:.2f} um")
    return 0


if __name__ == "__main__":
    # run through the package module, so layout sources share its Cell class
    from juxtreg.draw import main as package_main
    sys.exit(package_main())
