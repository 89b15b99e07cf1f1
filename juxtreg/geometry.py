"""Rule-derived dimensions of the generator, and the columns and tracks that a cell is placed on."""

from dataclasses import dataclass, field

import klayout.db as db

from juxtreg.rules import nm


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


class Grid:
    """Positions of a cell's columns and tracks, and the diffusion that each row holds."""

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

    def column_of(self, index):
        if not (isinstance(index, int) and 0 <= index < len(self.columns)):
            raise LayoutError(f"{self.name}: there is no column {index}; the cell has columns 0 to {len(self.columns) - 1}")
        return self.columns[index]

    def xof(self, where):
        if isinstance(where, tuple):
            index, offset = where
        else:
            index, offset = where, 0
        return self.column_of(index).x + offset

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

    def point(self, where):
        column, track = where
        return self.xof(column), self.yof(track)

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
