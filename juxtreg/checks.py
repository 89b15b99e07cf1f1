"""Rule checks of the generator: device widths, contacts and poly against the diffusion, minimum areas and the sides."""

import klayout.db as db

from juxtreg.geometry import LayoutError
from juxtreg.rules import nm


class Checks:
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
