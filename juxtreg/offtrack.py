"""Where the router reached the pins of placed cells, whether each Via1 sits on a Metal2 track, and the phases the cells stand at."""

import re
import sys
from pathlib import Path

from juxtreg.pins import PinError, read_tracks


class OfftrackError(Exception):
    pass


# sections of DEF 5.8 that close with an END line
SECTIONS = ("PROPERTYDEFINITIONS", "VIAS", "STYLES", "NONDEFAULTRULES", "REGIONS", "COMPONENTS", "PINS",
            "PINPROPERTIES", "BLOCKAGES", "SLOTS", "FILLS", "SPECIALNETS", "NETS", "SCANCHAINS", "GROUPS")


def read(path, what):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise OfftrackError(f"{what} {path} cannot be read: {error.strerror}") from None
    except UnicodeDecodeError:
        raise OfftrackError(f"{what} {path} is not text") from None

    # a short GDS can decode as ASCII, but its record headers always hold NUL bytes
    if "\0" in text:
        raise OfftrackError(f"{what} {path} is not text")
    return text


def lef_pins(text, macro):
    """Size and Metal1 pin rectangles (nm) of one macro of a LEF."""
    body = re.search(rf"^MACRO {re.escape(macro)}\n(.*?)^END {re.escape(macro)}", text, re.S | re.M)
    if not body:
        raise OfftrackError(f"LEF has no macro {macro}")
    size = re.search(r"SIZE ([\d.]+) BY ([\d.]+) ;", body.group(1))
    if not size:
        raise OfftrackError(f"macro {macro} has no SIZE")
    pins = {}
    for pin in re.finditer(r"^\s*PIN (\w+)\n(.*?)^\s*END \1", body.group(1), re.S | re.M):
        rects = [tuple(round(float(v) * 1000) for v in rect.groups())
                 for rect in re.finditer(r"RECT ([-\d.]+) ([-\d.]+) ([-\d.]+) ([-\d.]+) ;", pin.group(2))]
        pins[pin.group(1)] = rects
    return (round(float(size.group(1)) * 1000), round(float(size.group(2)) * 1000)), pins


def placed(box, size, location, orient):
    left, bottom, right, top = box
    width, height = size
    x, y = location
    if orient in ("FN", "S"):
        left, right = width - right, width - left
    if orient in ("FS", "S"):
        bottom, top = height - top, height - bottom
    if orient not in ("N", "FN", "FS", "S"):
        raise OfftrackError(f"orientation {orient} is not one of a row's")
    return x + left, y + bottom, x + right, y + top


def def_units(text, name="DEF"):
    units = re.search(r"UNITS DISTANCE MICRONS (\d+) ;", text)
    if not units:
        raise OfftrackError(f"{name} has no UNITS DISTANCE MICRONS")
    if int(units.group(1)) != 1000:
        raise OfftrackError(f"{name} units of {units.group(1)} a micron are not nm")


def def_complete(text, name="DEF"):
    """Fail a DEF that was cut short: a section or the design with no END line, or a COMPONENTS or NETS
    record with no closing ';' or a count of records other than the section's header gives."""
    sections = {}
    section = None
    number = 0
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        header = re.fullmatch(r"([A-Z]+)(?: (\d+) ;)?", " ".join(words))
        header = header if header and header.group(1) in SECTIONS else None
        if section and words == ["END", section]:
            section = None
        elif header or words[:1] == ["END"]:
            if section:
                raise OfftrackError(f"{name} reaches {' '.join(words)} at line {number} inside {section} "
                                    f"(no END {section})")
            if words == ["END", "DESIGN"]:
                break
            if header:
                section = header.group(1)
                count = int(header.group(2)) if header.group(2) else None
                sections[section] = (count, [])
        elif section:
            sections[section][1].append((number, line))
    else:
        if section:
            raise OfftrackError(f"{name} ends at line {number} inside {section} (no END {section})")
        raise OfftrackError(f"{name} has no END DESIGN")

    # records of the sections read below
    for section in ("COMPONENTS", "NETS"):
        if section not in sections:
            continue
        count, lines = sections[section]
        records = []
        for number, line in lines:
            if line.lstrip().startswith("- "):
                records.append([number, line])
            elif records and line.strip():
                records[-1][1] = line
        for number, last in records:
            if not last.rstrip().endswith(";"):
                raise OfftrackError(f"{name} has no ';' closing the {section} record at line {number}")
        if count is not None and len(records) != count:
            raise OfftrackError(f"{name} holds {len(records)} {section} records, not the {count} declared")


def vias_of(net):
    """(x, y) of every Via1 of a DEF net's routing."""
    found = []
    for segment in re.finditer(r"(?:ROUTED|NEW) \w+(.*?)(?=\bNEW\b|;|$)", net, re.S):
        x = y = None
        for point, via in re.findall(r"\( ([-\d*]+ [-\d*]+)(?: -?\d+)? \)|\b(Via1\w*)\b", segment.group(1)):
            if point:
                text_x, text_y = point.split()
                x = x if text_x == "*" else int(text_x)
                y = y if text_y == "*" else int(text_y)
            elif via:
                if x is None:
                    raise OfftrackError(f"Via1 with no point in: {segment.group(0).strip()[:80]}")
                found.append((x, y))
    return found


def placements(def_text, macro, instances, def_name="DEF"):
    """{instance: ((x, y), orientation)} of the named instances, each of which must be a macro."""
    where = {}
    for name, master, x, y, orient in re.findall(r"^\s*- (\S+) (\S+) \+ (?:FIXED|PLACED) \( (-?\d+) (-?\d+) \) (\w+)",
                                                 def_text, re.M):
        if name in instances:
            if master != macro:
                raise OfftrackError(f"instance {name} is a {master}, not a {macro}")
            where[name] = ((int(x), int(y)), orient)
    missing = sorted(set(instances) - set(where))
    if missing:
        raise OfftrackError(f"{def_name} places no instance {', '.join(missing)}")
    return where


def site_step(def_text, def_name="DEF"):
    steps = {int(step) for step in re.findall(r"^ROW \S+ \S+ -?\d+ -?\d+ \w+ DO \d+ BY \d+ STEP (\d+) 0 ;", def_text, re.M)}
    if len(steps) != 1:
        raise OfftrackError(f"{def_name} has {'no ROW with a STEP' if not steps else 'rows of several site widths'}")
    return steps.pop()


def uncovered(def_text, lef_text, macro, instances, tracks, def_name="DEF"):
    """Phases of the tracks (nm) that no instance takes, as drawn (False) and mirrored in x (True). A mirrored
    instance meets the tracks from its right side, so its phase is that of its right edge."""
    size, _ = lef_pins(lef_text, macro)
    site = site_step(def_text, def_name)
    every = {k * site % tracks.pitch for k in range(tracks.pitch)}
    taken = {False: set(), True: set()}
    for (x, _), orient in placements(def_text, macro, instances, def_name).values():
        mirrored = orient in ("FN", "S")
        taken[mirrored].add(((x + size[0] if mirrored else x) - tracks.offset) % tracks.pitch)
    return len(every), {mirrored: sorted(every - phases) for mirrored, phases in taken.items()}


def report(def_text, lef_text, macro, instances, tracks, def_name="DEF"):
    """{(instance, pin): [(x of each Via1 on the pin, on a track)]} for the named instances."""
    def_complete(def_text, def_name)
    def_units(def_text, def_name)
    size, pins = lef_pins(lef_text, macro)
    where = placements(def_text, macro, instances, def_name)
    if "\nNETS" not in def_text:
        raise OfftrackError(f"{def_name} has no NETS section")
    nets = def_text[def_text.index("\nNETS"):]
    result = {}
    for net in re.split(r"\n\s*- ", nets)[1:]:
        vias = None
        for name, pin in re.findall(r"\( (\S+) (\S+) \)", net.split("+")[0]):
            if name not in where:
                continue
            if pin not in pins:
                raise OfftrackError(f"macro {macro} has no pin {pin}")
            vias = vias_of(net) if vias is None else vias
            boxes = [placed(box, size, *where[name]) for box in pins[pin]]
            on_pin = [(x, (x - tracks.offset) % tracks.pitch == 0) for x, y in vias
                      if any(left <= x <= right and bottom <= y <= top for left, bottom, right, top in boxes)]
            result[(name, pin)] = on_pin
    return result


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) < 6 or argv[0] != "--tracks":
        print("usage: python -m juxtreg.offtrack --tracks make_tracks.tcl BLOCK.def CELL.lef MACRO INSTANCE [...]",
              file=sys.stderr)
        return 2
    try:
        tracks = read_tracks(argv[1])
        def_text, lef_text = read(argv[2], "DEF"), read(argv[3], "LEF")
        result = report(def_text, lef_text, argv[4], argv[5:], tracks, f"DEF {argv[2]}")
        count, missing = uncovered(def_text, lef_text, argv[4], argv[5:], tracks, f"DEF {argv[2]}")
    except (OfftrackError, PinError) as error:
        print(f"FAIL {error}")
        return 1
    off = []
    for (name, pin), vias in sorted(result.items()):
        if not vias:
            off.append(f"{name}/{pin} (no Via1 on the pin)")
        off += [f"{name}/{pin} (Via1 at x = {x / 1000:g} um)" for x, on_track in vias if not on_track]
    print(f"{len(result)} pins, {sum(len(vias) for vias in result.values())} Via1 on them; "
          f"off a track: {', '.join(off) if off else 'none'}")

    kinds = ((False, "as drawn"), (True, "mirrored in x"))
    print(f"{argv[4]}: phases {', '.join(f'{count - len(missing[mirrored])} of {count} {kind}' for mirrored, kind in kinds)}")
    if missing[False] or missing[True]:
        gaps = "; ".join(f"{kind} none at {', '.join(f'{phase / 1000:g}' for phase in missing[mirrored])} um"
                         for mirrored, kind in kinds if missing[mirrored])
        print(f"FAIL {argv[4]}: the instances do not stand at every phase of the tracks ({gaps})")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
