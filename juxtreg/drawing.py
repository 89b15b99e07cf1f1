"""Shapes of a placed and wired cell: diffusion, gates, poly, wires and pins, then the template around them."""

from pathlib import Path

import klayout.db as db

from juxtreg import template as tpl
from juxtreg.geometry import LayoutError, merged


class Drawing:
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
                for k in range(count):
                    y = low + k * (rule.cont + rule.cont_space)
                    self.add("Cont", tpl.box(column.x - half_cont, y, column.x + half_cont, y + rule.cont))
                for box in self.contact_metal1(column, side):
                    self.add("Metal1", box)
        if self.width - max(c.x for c in self.columns) < self.shape.edge["Activ"] + reach:
            raise LayoutError(f"{self.name}: the columns do not fit in {self.width} nm")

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
            own = merged(boxes + self.net_metal1(net) + self.diffusion_metal1(net))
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

    def contact_metal1(self, column, side):
        """Metal1 of a diffusion column's contacts: a landing on each, and a strip joining them, to the rail for a supply."""
        rule = self.rule
        low, high, count, _ = self.contact_span(column, side)
        landing = rule.cont // 2 + rule.m1_endcap
        boxes = []
        for k in range(count):
            y = low + k * (rule.cont + rule.cont_space)
            # endcaps along the row, so the landing is no taller than its contact
            boxes.append(tpl.box(column.x - landing, y, column.x + landing, y + rule.cont))
        strip_bottom, strip_top = low, high
        net = column.nets[side]
        if side == 0 and net == "VSS":
            strip_bottom = 0
        if side == 1 and net == "VDD":
            strip_top = self.shape.height
        half = rule.m1_width // 2
        boxes.append(tpl.box(column.x - half, strip_bottom, column.x + half, strip_top))
        return boxes

    def diffusion_metal1(self, net):
        """Metal1 of a net's diffusion contacts."""
        return [box for side in (0, 1) for column in self.columns
                if column.kind == "diff" and column.nets[side] == net and self.contacted(column, side)
                for box in self.contact_metal1(column, side)]

    def write(self, path):
        layout, cell = self.build()
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        layout.write(str(path))
        return path
