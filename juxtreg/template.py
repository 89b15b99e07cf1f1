"""Cell template of the library: outline, rails, taps, wells, implants, boundary and pins."""

import os
import re
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

import klayout.db as db

from juxtreg.rules import nm

LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "Via1": (19, 0),
    "Metal2": (10, 0),
    "pSD": (14, 0),
    "NWell": (31, 0),
    "prBoundary": (189, 4),
}

KIT_LEF = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"


class TemplateError(Exception):
    pass


@lru_cache(maxsize=None)
def core_site():
    """Width and height of the kit's CoreSite in nm."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise TemplateError("PDK_ROOT is not set, so the kit's CoreSite cannot be read")
    path = Path(root) / KIT_LEF
    try:
        text = path.read_text()
    except OSError as error:
        raise TemplateError(f"kit LEF {path} cannot be read: {error.strerror}") from None
    found = re.search(r"SITE\s+CoreSite\b.*?SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", text, re.S)
    if not found:
        raise TemplateError(f"kit LEF {path} has no CoreSite with a SIZE")
    return round(float(found.group(1)) * 1000), round(float(found.group(2)) * 1000)


@dataclass(frozen=True)
class Template:
    site: int
    height: int
    rail_width: int
    tap_height: int
    nwell_bottom: int
    nwell_overhang: int
    psd_bottom: int
    psd_top: int
    nmos_bottom: int
    lanes: dict
    pmos_top: int
    ndiff_bottom: int
    pdiff_top: int
    edge: dict


@lru_cache(maxsize=None)
def template():
    site, height = core_site()

    # tap under each rail: one contact with its Activ enclosure
    tap_height = nm("Cnt.a") + 2 * nm("Cnt.c")

    # pSD over the PMOS row stops short of the NWell tie
    psd_top = height - tap_height // 2 - nm("pSD.d1")

    # the gates keep their pSD distance from the tap implant and the PMOS pSD edge
    substrate_psd_top = tap_height // 2 + nm("pSD.c1")

    # a GatPoly lane runs under the NMOS row and another over the PMOS row, so a gate can reach a net
    # along the cell without the channel; the other gates end Gat.b short of them
    low = tap_height // 2 + nm("Gat.d")
    high = height - tap_height // 2 - nm("Gat.d")
    lanes = {"n": (low, low + nm("Gat.a")), "p": (high - nm("Gat.a"), high)}
    nmos_bottom = max(substrate_psd_top + nm("pSD.j"), lanes["n"][1] + nm("Gat.b") + nm("Gat.c"))
    pmos_top = min(psd_top - nm("pSD.i"), lanes["p"][0] - nm("Gat.b") - nm("Gat.c"))

    # source and drain reach past the gates toward the rails, so their contacts leave the channel free
    ndiff_bottom = max(substrate_psd_top + nm("pSD.d"), lanes["n"][1] + nm("Gat.d"))
    pdiff_top = min(psd_top - nm("pSD.c"), lanes["p"][0] - nm("Gat.d"))

    # inner shapes keep half a spacing from the side, so any neighbour that does the same abuts
    edge = {
        # a PMOS diffusion at a row end keeps its pSD.c enclosure inside the cell
        "Activ": max(nm("Act.b") // 2, nm("pSD.c")),
        "GatPoly": nm("Gat.b") // 2,
        "Metal1": nm("M1.b") // 2,
        "Metal2": nm("M2.b") // 2 + nm("M2.b") % 2,
    }

    return Template(
        site=site,
        height=height,
        rail_width=440,  # as the kit's cells, so rails merge with a kit neighbour's
        tap_height=tap_height,
        nwell_bottom=1750,  # as 68 of the kit's 84 cells
        nwell_overhang=nm("NW.e"),
        psd_bottom=1760,  # as the kit's cells
        psd_top=psd_top,
        nmos_bottom=nmos_bottom,
        lanes=lanes,
        pmos_top=pmos_top,
        ndiff_bottom=ndiff_bottom,
        pdiff_top=pdiff_top,
        edge=edge,
    )


def read_cell(gds, name):
    """Layout and top cell of a GDS file."""
    if not Path(gds).is_file():
        raise TemplateError(f"GDS {gds} does not exist")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise TemplateError(f"GDS {gds} cannot be read: {error}") from None
    cell = layout.cell(name)
    if cell is None:
        raise TemplateError(f"GDS {gds} has no cell {name}")
    return layout, cell


def region_of(layout, cell, name):
    """Merged shapes of one of the template's layers, through the hierarchy."""
    index = layout.find_layer(*LAYERS[name])
    return db.Region() if index is None else db.Region(cell.begin_shapes_rec(index)).merged()


def layer(layout, name):
    number, datatype = LAYERS[name]
    return layout.layer(number, datatype)


def box(left, bottom, right, top):
    return db.Box(min(left, right), min(bottom, top), max(left, right), max(bottom, top))


def finish(layout, cell, width, pins):
    """Draw the template around a cell's devices and wiring.

    pins maps each signal port to the Metal1 region that is its pin shape; rails are added here.
    """
    shape = template()
    if width % shape.site:
        raise TemplateError(f"{cell.name} is {width} nm wide, not a multiple of the {shape.site} nm site")
    height = shape.height
    half_rail = shape.rail_width // 2
    half_tap = shape.tap_height // 2

    def add(name, item):
        cell.shapes(layer(layout, name)).insert(item)

    # rails
    vss = box(0, -half_rail, width, half_rail)
    vdd = box(0, height - half_rail, width, height + half_rail)
    for rail in (vss, vdd):
        add("Metal1", rail)

    # substrate tie under VSS and NWell tie under VDD, one contact a site
    add("Activ", box(0, -half_tap, width, half_tap))
    add("Activ", box(0, height - half_tap, width, height + half_tap))
    # the tie's implant overhangs the sides too, so a row end keeps its enclosure
    overhang = nm("pSD.c1")
    add("pSD", box(-overhang, -half_tap - overhang, width + overhang, half_tap + overhang))
    half_cont = nm("Cnt.a") // 2
    for column in range(width // shape.site):
        centre = column * shape.site + shape.site // 2
        for y in (0, height):
            add("Cont", box(centre - half_cont, y - half_cont, centre + half_cont, y + half_cont))

    # wells and implants
    add("NWell", box(-shape.nwell_overhang, shape.nwell_bottom, width + shape.nwell_overhang,
                     height + half_tap + shape.nwell_overhang))
    add("pSD", box(0, shape.psd_bottom, width, shape.psd_top))

    add("prBoundary", box(0, 0, width, height))

    # pins and labels
    pin_layer = layer(layout, "Metal1.pin")
    text_layer = layer(layout, "Metal1.text")
    for name, rail in (("VSS", vss), ("VDD", vdd)):
        cell.shapes(pin_layer).insert(rail)
        cell.shapes(text_layer).insert(db.Text(name, db.Trans(rail.center())))
    for name, region in pins.items():
        if region.is_empty():
            raise TemplateError(f"{cell.name}: pin {name} has no Metal1 shape")
        cell.shapes(pin_layer).insert(region)
        # the label sits in the largest rectangle of the pin, since an L-shaped pin's box centre can lie outside it
        pieces = [piece for polygon in region.each()
                  for piece in polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids)]
        anchor = max(pieces, key=lambda piece: piece.area()).bbox().center()
        cell.shapes(text_layer).insert(db.Text(name, db.Trans(anchor)))
