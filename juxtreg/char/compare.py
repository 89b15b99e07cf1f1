"""python -m juxtreg.char.compare OLD.lib NEW.lib : the largest change of each kind of value between two Liberty files."""

import argparse
import sys

from juxtreg.char import libread

# groups and attributes by the kind of value they hold
TABLES = {"cell_rise": "delay", "cell_fall": "delay", "rise_transition": "transition", "fall_transition": "transition",
          "rise_power": "energy", "fall_power": "energy", "rise_constraint": "constraint", "fall_constraint": "constraint"}
SIMPLE = {"capacitance": "capacitance", "rise_capacitance": "capacitance", "fall_capacitance": "capacitance",
          "cell_leakage_power": "leakage"}
KINDS = ("delay", "transition", "energy", "capacitance", "leakage", "constraint")
# the unit of each kind's changes, and the Liberty unit in it; the kinds not in ps are also compared in percent
UNITS = {"delay": ("ps", 1e3), "transition": ("ps", 1e3), "constraint": ("ps", 1e3), "energy": ("fJ", 1e3),
         "capacitance": ("fF", 1e3), "leakage": ("pW", 1.0)}


def label(group):
    """A group's place: its kind, names and the attributes that tell its siblings apart."""
    if group.kind in ("library", "operating_conditions"):
        return group.kind
    keys = [f"{key}={group.get(key)}" for key in ("related_pin", "timing_type", "when") if group.get(key) is not None]
    return f"{group.kind}({', '.join(group.names + keys)})"


def values(group, place=()):
    """(place, kind, numbers) of every compared value under group, in file order."""
    here = (*place, label(group))
    found = []
    for name, value in group.attributes.items():
        kind = SIMPLE.get(name) or ("leakage" if name == "value" and group.kind == "leakage_power" else None)
        if kind:
            found.append(("/".join((*here, name)), kind, [float(value)]))
    kind = TABLES.get(group.kind)
    if kind:
        found.append(("/".join(here), kind, libread.numbers(" ".join(group.values("values")), here[-1])))
    for child in group.groups:
        found += values(child, here)
    return found


def compare(old, new):
    """{kind: (count, changed, largest, largest relative)}, each largest as (change, place, old value, new value);
    files that do not hold the same values raise."""
    before, after = values(old), values(new)
    if [(place, kind, len(numbers)) for place, kind, numbers in before] != [(place, kind, len(numbers)) for place, kind, numbers in after]:
        missing = {place for place, _, _ in before} ^ {place for place, _, _ in after}
        raise libread.LibertyError(f"the two files do not hold the same values ({', '.join(sorted(missing)[:3]) or 'a table differs in size'})")
    found = {}
    for (place, kind, first), (_, _, second) in zip(before, after):
        for index, (a, b) in enumerate(zip(first, second)):
            count, changed, largest, relative = found.get(kind, (0, 0, None, None))
            change = (b - a) * UNITS[kind][1]
            share = 100 * (b - a) / abs(a) if a else (0.0 if b == a else float("inf"))
            where = f"{place}[{index}]"
            if largest is None or abs(change) > abs(largest[0]):
                largest = (change, where, a, b)
            if relative is None or abs(share) > abs(relative[0]):
                relative = (share, where, a, b)
            found[kind] = (count + 1, changed + (a != b), largest, relative)
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m juxtreg.char.compare")
    parser.add_argument("old")
    parser.add_argument("new")
    options = parser.parse_args(argv)
    try:
        found = compare(libread.read(options.old), libread.read(options.new))
    except (OSError, libread.LibertyError) as error:
        print(f"juxtreg.char.compare: {error}", file=sys.stderr)
        return 1
    for kind in KINDS:
        if kind in found:
            count, changed, largest, relative = found[kind]
            unit = UNITS[kind][0]
            line = f"{kind}: {changed} of {count} values changed, the largest by {largest[0]:+.3f} {unit} ({largest[2]:g} to {largest[3]:g}) at {largest[1]}"
            if unit != "ps":
                line += f"; in percent, by {relative[0]:+.2f} % ({relative[2]:g} to {relative[3]:g}) at {relative[1]}"
            print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
