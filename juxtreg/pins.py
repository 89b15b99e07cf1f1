"""Pin access: every signal pin takes a Via1 on a Metal2 track at x = 0.48 k."""

import sys

import klayout.db as db

from juxtreg import template as tpl
from juxtreg.rules import RuleError, nm

SUPPLIES = {"VDD", "VSS"}


class PinError(Exception):
    pass


def landings():
    """Half sizes of the Metal1 and Metal2 under and over a Via1, in both orientations."""
    via = nm("V1.a") // 2
    metal1 = [(via + nm("V1.c1"), via + nm("V1.c")), (via + nm("V1.c"), via + nm("V1.c1"))]
    metal2 = [(via + nm("M2.c1"), nm("M2.a") // 2), (nm("M2.a") // 2, via + nm("M2.c1"))]
    return list(zip(metal1, metal2))


def read(gds, name):
    try:
        return tpl.read_cell(gds, name)
    except tpl.TemplateError as error:
        raise PinError(str(error)) from None


def pins_of(layout, cell):
    def region(layer_name):
        return tpl.region_of(layout, cell, layer_name)

    shapes = region("Metal1.pin")
    text = layout.find_layer(*tpl.LAYERS["Metal1.text"])
    found = {}
    if text is not None:
        for shape in cell.shapes(text).each():
            if not shape.is_text() or shape.text_string in SUPPLIES:
                continue
            hit = [polygon for polygon in shapes.each() if polygon.inside(shape.text_pos)]
            if not hit:
                raise PinError(f"{cell.name}: label {shape.text_string} lies on no Metal1.pin shape")
            pieces = found.setdefault(shape.text_string, db.Region())
            for polygon in hit:
                pieces.insert(polygon)
    return found, region("Metal2"), region("prBoundary").bbox()


def access(pin, metal2, boundary, pitch):
    """Track positions x at which a Via1 lands on the pin with its Metal2 clear of the cell's own."""
    space = nm("M2.b")
    allowed = db.Region()
    for (m1_x, m1_y), (m2_x, m2_y) in landings():
        # one database unit short of the landing, so a pin exactly as wide as the landing keeps a sliver
        centres = pin.sized(1 - m1_x, 1 - m1_y, 2)
        blocked = db.Region()
        for polygon in metal2.each():
            for piece in polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids):
                blocked.insert(piece.bbox().enlarged(space + m2_x - 1, space + m2_y - 1))
        allowed += centres - blocked
    tracks = []
    for k in range(boundary.left // pitch, boundary.right // pitch + 1):
        x = k * pitch
        line = db.Region(db.Box(x, boundary.bottom - pitch, x + 1, boundary.top + pitch))
        if not (allowed & line).is_empty():
            tracks.append(x)
    return tracks


def check(gds, name):
    """{pin: [x of each reachable track]}; an unreachable pin or a cell with no signal pin is an error."""
    layout, cell = read(gds, name)
    pins, metal2, boundary = pins_of(layout, cell)
    if boundary.empty():
        raise PinError(f"{name} in {gds} has no prBoundary")
    if not pins:
        raise PinError(f"{name} in {gds} has no labelled signal pin")
    pitch = tpl.template().site
    reach = {pin: access(shape, metal2, boundary, pitch) for pin, shape in sorted(pins.items())}
    closed = [pin for pin, tracks in reach.items() if not tracks]
    if closed:
        raise PinError(f"{name}: no Via1 on a Metal2 track at x = {pitch / 1000:g} k lands on pin {', '.join(closed)}")
    return reach


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not argv or len(argv) % 2:
        print("usage: python -m juxtreg.pins CELL.gds CELL [CELL.gds CELL ...]", file=sys.stderr)
        return 2
    status = 0
    for gds, name in zip(argv[::2], argv[1::2]):
        try:
            reach = check(gds, name)
        except (PinError, RuleError, tpl.TemplateError) as error:
            print(f"FAIL {error}")
            status = 1
            continue
        tracks = "; ".join(f"{pin} at x = {', '.join(f'{x / 1000:g}' for x in xs)}" for pin, xs in reach.items())
        print(f"PASS {name}: {tracks}")
    return status


if __name__ == "__main__":
    sys.exit(main())
