"""The calls that a layout source makes on its cell: the columns, then its contacts, wires and pins."""

import difflib

import klayout.db as db

from juxtreg import template as tpl
from juxtreg.geometry import Column, Geometry, LayoutError


class Source:
    def __init__(self, name, nmos_width=420, pmos_width=630):
        self.name = name
        self.rule = Geometry()
        self.shape = tpl.template()
        self.widths = {"n": nmos_width, "p": pmos_width}
        self.width = None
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
        self.layout = self.cell = None
        self._settled = True

    def __setattr__(self, name, value):
        # a misspelt setting in a layout source would otherwise be ignored until the router fails
        if self.__dict__.get("_settled") and name not in self.__dict__:
            known = [key for key in self.__dict__ if not key.startswith("_")]
            near = difflib.get_close_matches(name, known, 1)
            hint = f" (did you mean {near[0]}?)" if near else ""
            raise LayoutError(f"{self.name}: a cell has no setting {name}{hint}")
        super().__setattr__(name, value)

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
            column = self.column_of(index)
            if column.kind != "gate":
                raise LayoutError(f"{self.name}: width given for column {index}, which is no gate")
            column.widths = (wn, wp)
        self.check_widths()
        self.place()

    def islands(self, islands):
        """Columns from a list of islands, each a list of tokens, broken by '|' between islands. A gate token may
        be given as (token, NMOS width, PMOS width) in nm, either width None for the cell's default."""
        tokens, widths = [], {}
        for island in islands:
            if tokens:
                tokens.append("|")
            for item in island:
                if isinstance(item, tuple):
                    if len(item) != 3:
                        raise LayoutError(f"{self.name}: column {item!r} is not (token, NMOS width, PMOS width)")
                    widths[len([token for token in tokens if token != "|"])] = item[1:]
                    item = item[0]
                tokens.append(item)
        self.row(" ".join(tokens), widths=widths)

    # contacts, wires and pins

    def gate(self, column, track, row=None, dx=0):
        """A gate contact on a column's poly at a track, shifted by dx along the row."""
        if self.column_of(column).kind != "gate":
            raise LayoutError(f"{self.name}: column {column} is no gate")
        self.pads.append((column, self.yof(track), row, dx))

    def pad(self, column, track):
        """A gate contact on poly that a bridge brings to any column."""
        self.column_of(column)
        self.pads.append((column, self.yof(track), "bridge", 0))

    def bridge(self, track, *gates):
        """Poly joining gates, given as (column, row), along a track between the rows."""
        for column, row in gates:
            if self.column_of(column).kind != "gate":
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

    def poly(self, net, start, end):
        """A straight GatPoly wire between two points in column and track coordinates."""
        (x0, y0), (x1, y1) = self.point(start), self.point(end)
        if x0 != x1 and y0 != y1:
            raise LayoutError(f"{self.name}: GatPoly wire of {net} bends off the axes at ({x0}, {y0})")
        self.polys.append((net, (x0, y0), (x1, y1)))

    def contact(self, net, column, track):
        """A poly contact with its pad and Metal1 landing, on any column."""
        self.column_of(column)
        y = self.yof(track)
        self.check_contact(column, y)
        self.contacts.append((net, column, y))

    def crossunder(self, net, column, low, high):
        """GatPoly along a diffusion column between two tracks, with a contact at each end."""
        if self.column_of(column).kind != "diff":
            raise LayoutError(f"{self.name}: a crossunder runs on a diffusion column, and column {column} is a gate")
        self.contact(net, column, low)
        self.contact(net, column, high)
        self.poly(net, (column, low), (column, high))
