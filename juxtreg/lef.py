"""LEF abstracts written from finished GDS cells."""

import re
import sys
from pathlib import Path

import klayout.db as db

from juxtreg import template as tpl


# gate areas of the GDS and the schematic may differ by half the last place that the LEF prints
GATE_AREA_TOLERANCE = 0.00005


class LefError(Exception):
    pass


def pin_directions(schematic, name):
    """Direction of each port from the *.PININFO line of the cell's subcircuit."""
    path = Path(schematic)
    try:
        text = path.read_text()
    except OSError as error:
        raise LefError(f"schematic {path} cannot be read: {error.strerror}") from None
    body = re.search(rf"^\.SUBCKT\s+{re.escape(name)}\s+([^\n]*)\n(.*?)^\.ENDS", text, re.S | re.M | re.I)
    if not body:
        raise LefError(f"schematic {path} has no subcircuit {name}")
    ports = body.group(1).split()
    info = re.search(r"^\*\.PININFO\s+(.*)$", body.group(2), re.M)
    if not info:
        raise LefError(f"subcircuit {name} in {path} has no *.PININFO line")
    words = {"I": "INPUT", "O": "OUTPUT", "B": "INOUT"}
    directions = {}
    for item in info.group(1).split():
        port, _, kind = item.partition(":")
        if kind not in words:
            raise LefError(f"subcircuit {name} in {path}: pin direction {item!r} is not I, O or B")
        directions[port] = words[kind]
    missing = set(ports) - set(directions)
    if missing:
        raise LefError(f"subcircuit {name} in {path}: no direction for {' '.join(sorted(missing))}")
    return ports, directions, gate_areas(body.group(2))


def gate_areas(body):
    """Gate area in um2 on each net, from the MOS lines of a subcircuit."""
    areas = {}
    for line in body.splitlines():
        fields = line.split()
        if not fields or not fields[0].upper().startswith("M") or len(fields) < 6:
            continue
        gate = fields[2]
        values = dict(item.split("=", 1) for item in fields[6:] if "=" in item)
        try:
            width, length = spice_number(values["w"]), spice_number(values["l"])
            copies = spice_number(values.get("m", "1"))
        except (KeyError, ValueError):
            raise LefError(f"device line {line.strip()!r} has no readable w, l or m") from None
        areas[gate] = areas.get(gate, 0.0) + width * length * copies * 1e12
    return areas


def spice_number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    found = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)([a-z]*)", text.strip().lower())
    if not found:
        raise ValueError(text)
    value, suffix = float(found.group(1)), found.group(2)
    if suffix.startswith("meg"):
        return value * 1e6
    return value * scale.get(suffix[:1], 1.0) if suffix else value


def rectangles(region):
    found = []
    for polygon in region.merged().each():
        for piece in polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids):
            box = piece.bbox()
            if piece.area() != box.area():
                raise LefError(f"shape at {box} is not Manhattan")
            found.append(box)
    return sorted(found, key=lambda box: (box.bottom, box.left))


def um(value):
    text = f"{value / 1000:.3f}".rstrip("0").rstrip(".")
    return text if text != "-0" else "0"


def rect(box):
    return f"RECT {um(box.left)} {um(box.bottom)} {um(box.right)} {um(box.top)} ;"


def abstract(gds, name, schematic):
    try:
        layout, cell = tpl.read_cell(gds, name)
    except tpl.TemplateError as error:
        raise LefError(str(error)) from None
    ports, directions, schematic_areas = pin_directions(schematic, name)

    def region(layer_name):
        return tpl.region_of(layout, cell, layer_name)

    boundary = region("prBoundary").bbox()
    if boundary.empty():
        raise LefError(f"{name} in {gds} has no prBoundary")
    if boundary.left != 0 or boundary.bottom != 0:
        raise LefError(f"{name} in {gds} has its prBoundary away from the origin")

    pins, probes = pin_shapes(cell, ports, labels_of(layout, cell), region("Metal1.pin"))
    signals = {port: probes[port] for port in ports if port not in ("VDD", "VSS")}
    antenna = antenna_areas(layout, cell, signals)
    for port, (gate, diffusion) in antenna.items():
        if directions[port] == "OUTPUT" and diffusion <= 0:
            raise LefError(f"{name}: output pin {port} reaches no source or drain diffusion")
        if directions[port] == "INPUT" and gate <= 0 and diffusion <= 0:
            raise LefError(f"{name}: input pin {port} reaches no gate and no source or drain diffusion")

        # a gate that the extraction misses would only lower the figure, so the schematic's gate area is held against it
        drawn = schematic_areas.get(port, 0.0)
        if directions[port] == "INPUT" and abs(gate - drawn) > GATE_AREA_TOLERANCE:
            raise LefError(f"{name}: gate area on {port} is {gate:.5f} um2 in {gds} but {drawn:.5f} um2 in {schematic}")

    obstruction = {"Metal1": region("Metal1") - pins_union(pins), "Metal2": region("Metal2")}
    return boundary, ports, directions, antenna, pins, obstruction


def labels_of(layout, cell):
    """Positions of each Metal1.text label."""
    text_index = layout.find_layer(*tpl.LAYERS["Metal1.text"])
    labels = {}
    if text_index is not None:
        for shape in cell.shapes(text_index).each():
            if shape.is_text():
                labels.setdefault(shape.text_string, []).append(shape.text_pos)
    return labels


def pin_shapes(cell, ports, labels, pin_layer):
    """Metal1.pin shapes of each port, and a point of them, found by the port's label."""
    pins = {}
    probes = {}
    for port in ports:
        if port not in labels:
            raise LefError(f"{cell.name}: port {port} has no label on Metal1.text")
        pieces = db.Region()
        for polygon in pin_layer.each():
            for position in labels[port]:
                if polygon.inside(position):
                    pieces.insert(polygon)
                    probes.setdefault(port, position)
                    break
        if pieces.is_empty():
            raise LefError(f"{cell.name}: the label of {port} lies on no Metal1.pin shape")
        pins[port] = pieces.merged()
    return pins, probes


def pin_areas(gds, name, ports):
    """Gate area and source and drain area in um2 on the net of each named pin of a cell in a GDS file."""
    try:
        layout, cell = tpl.read_cell(gds, name)
    except tpl.TemplateError as error:
        raise LefError(str(error)) from None
    labels = labels_of(layout, cell)
    unknown = [port for port in ports if port not in labels]
    if unknown:
        raise LefError(f"{name} in {gds} has no pin {' '.join(unknown)} (labels: {' '.join(sorted(labels)) or 'none'})")
    _, probes = pin_shapes(cell, ports, labels, tpl.region_of(layout, cell, "Metal1.pin"))
    return antenna_areas(layout, cell, probes)


def antenna_areas(layout, cell, probes):
    """Gate area and source and drain area in um2 on the net of each pin, probed at a point of its Metal1.pin shape."""
    if not probes:
        return {}

    def region(layer_name):
        return tpl.region_of(layout, cell, layer_name)

    active = region("Activ")
    gate_poly = region("GatPoly")
    layers = {
        "source_drain": active - gate_poly,
        "GatPoly": gate_poly,
        "Cont": region("Cont"),
        "Metal1": region("Metal1"),
        "Metal1.pin": region("Metal1.pin"),
        "Via1": region("Via1"),
        "Metal2": region("Metal2"),
    }
    extractor = db.LayoutToNetlist(cell.name, layout.dbu)
    for layer_name, shapes in layers.items():
        extractor.register(shapes, layer_name)
        extractor.connect(shapes)
    for upper, lower in (("Metal1.pin", "Metal1"), ("Metal1", "Cont"), ("Cont", "GatPoly"), ("Cont", "source_drain"),
                         ("Metal2", "Via1"), ("Via1", "Metal1")):
        extractor.connect(layers[upper], layers[lower])
    extractor.extract_netlist()

    # a diffusion with no contact, such as one between two gates in series, joins no net
    areas = {}
    for port, point in probes.items():
        net = extractor.probe_net(layers["Metal1.pin"], point)
        if net is None:
            areas[port] = (0.0, 0.0)
            continue
        poly = extractor.shapes_of_net(net, layers["GatPoly"], True)
        diffusion = extractor.shapes_of_net(net, layers["source_drain"], True)
        gate = (poly & active).merged().area() * layout.dbu ** 2
        areas[port] = (gate, diffusion.merged().area() * layout.dbu ** 2)
    return areas


def pins_union(pins):
    union = db.Region()
    for pieces in pins.values():
        union += pieces
    return union.merged()


def area(value):
    # four places with trailing zeros dropped, as the kit writes it
    return f"{value:.4f}".rstrip("0").rstrip(".")


def antenna_lines(direction, gate, diffusion):
    """The pin's antenna statements in the kit's order: diffusion, then the oxide model and its gate area."""
    lines = []
    if diffusion > 0:
        lines.append(f"    ANTENNADIFFAREA {area(diffusion)} LAYER Metal1 ;")
    if direction != "OUTPUT" and gate > 0:
        lines += ["    ANTENNAMODEL OXIDE1 ;", f"      ANTENNAGATEAREA {area(gate)} LAYER Metal1 ;"]
    return lines


def write(gds, name, schematic, out, command):
    boundary, ports, directions, antenna, pins, obstruction = abstract(gds, name, schematic)
    shape = tpl.template()
    lines = [
        f"# generated by {command}; do not edit",
        'VERSION 5.8 ;',
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
        f"MACRO {name}",
        "  CLASS CORE ;",
        "  ORIGIN 0 0 ;",
        f"  FOREIGN {name} 0 0 ;",
        f"  SIZE {um(boundary.width())} BY {um(boundary.height())} ;",
        "  SYMMETRY X Y ;",
        "  SITE CoreSite ;",
    ]
    if boundary.height() != shape.height:
        raise LefError(f"{name} is {um(boundary.height())} um high, not the site height")
    for port in ports:
        use = {"VDD": "POWER", "VSS": "GROUND"}.get(port, "SIGNAL")
        lines += [f"  PIN {port}", f"    DIRECTION {directions[port]} ;", f"    USE {use} ;"]
        if use != "SIGNAL":
            lines.append("    SHAPE ABUTMENT ;")
        else:
            lines += antenna_lines(directions[port], *antenna[port])
        lines += ["    PORT", "      LAYER Metal1 ;"]
        lines += [f"        {rect(box)}" for box in rectangles(pins[port])]
        lines += ["    END", f"  END {port}"]
    lines.append("  OBS")
    for layer_name, region in obstruction.items():
        boxes = rectangles(region)
        if boxes:
            lines.append(f"    LAYER {layer_name} ;")
            lines += [f"      {rect(box)}" for box in boxes]
    lines += ["  END", f"END {name}", "", "END LIBRARY", ""]
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text("\n".join(lines))


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 4:
        print("usage: python -m juxtreg.lef CELL.gds CELL CELL.cdl OUT.lef", file=sys.stderr)
        return 2
    gds, name, schematic, out = argv
    try:
        write(gds, name, schematic, out, f"make lef (juxtreg/lef.py) from {Path(gds).name}")
    except (LefError, tpl.TemplateError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
