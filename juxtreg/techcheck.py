"""Check an lclayout technology file against the SG13G2 rules its entries name."""

import argparse
import importlib.machinery
import importlib.util
import itertools
import math
import re
import sys
from fractions import Fraction
from pathlib import Path

from juxtreg.rules import RuleError, rule

NM_PER_UM = 1000

# lclayout entries held to a design rule
TABLES = (
    "min_spacing",
    "minimum_enclosure",
    "minimum_width",
    "wire_width",
    "wire_width_horizontal",
    "via_size",
    "minimum_notch",
    "min_area",
)
SCALARS = (
    "gate_length_nmos",
    "gate_length_pmos",
    "gate_extension",
    "transistor_offset_y",
    "unit_cell_width",
    "power_rail_width",
    "minimum_gate_width_nfet",
    "minimum_gate_width_pfet",
    "minimum_pin_width",
)
EXACT_TABLES = ("via_size",)
AREA_TABLES = ("min_area",)

# layout coordinates that are not rules but must sit on the manufacturing grid
GRID_SCALARS = (
    "unit_cell_height",
    "routing_grid_pitch_x",
    "routing_grid_pitch_y",
    "grid_offset_x",
    "grid_offset_y",
)

NAME = r"[A-Za-z][A-Za-z0-9]*(?:\.[A-Za-z0-9]+)+"
TERM = re.compile(rf"(?:(\d+)\*)?({NAME})(?:/([1-9]\d*))?")

_serial = itertools.count()


class TechError(Exception):
    pass


class Ruled(int):
    """A length in nm (an area in nm²) that carries the rule expression bounding it."""

    def __new__(cls, value, expression):
        number = super().__new__(cls, value)
        number.rule = expression
        return number


def bound(expression, area=False):
    """Exact value of a rule expression such as 'Gat.a + 2*Cnt.f + Cnt.a' in nm, or nm² for an area."""
    if not isinstance(expression, str) or not expression.strip():
        raise TechError(f"rule expression {expression!r} is empty")
    scale = NM_PER_UM ** 2 if area else NM_PER_UM
    total = Fraction(0)
    sign = 1
    for token in re.split(r"\s*([+-])\s*", expression.strip()):
        if token in ("+", "-"):
            sign = 1 if token == "+" else -1
            continue
        if not token:
            raise TechError(f"rule expression {expression!r} is incomplete")
        match = TERM.fullmatch(token.replace(" ", ""))
        if not match:
            raise TechError(f"rule expression {expression!r} cannot be read at {token!r}")
        factor, name, divisor = match.groups()
        try:
            value = Fraction(str(rule(name))) * scale
        except RuleError as error:
            raise TechError(str(error)) from None
        total += sign * value * int(factor or 1) / int(divisor or 1)
    return total


def grid_step():
    try:
        return round(rule("grid") * NM_PER_UM)
    except RuleError as error:
        raise TechError(str(error)) from None


def ruled(expression, value=None):
    """Length named by its rule; without a value it is the rule rounded up to the manufacturing grid."""
    floor = bound(expression)
    if value is None:
        step = grid_step()
        value = math.ceil(floor / step) * step
    return Ruled(value, expression)


def ruled_area(expression, value=None):
    floor = bound(expression, area=True)
    return Ruled(math.ceil(floor) if value is None else value, expression)


def unwrap(namespace):
    """Turn every ruled value of a tech file's namespace into a plain int and return its rule names.

    Names are keyed by the scalar's name or by (table, key).
    """
    names = {}
    for name, value in list(namespace.items()):
        if isinstance(value, Ruled):
            names[name] = value.rule
            namespace[name] = int(value)
        elif isinstance(value, dict):
            for key, entry in value.items():
                if isinstance(entry, Ruled):
                    names[name, key] = entry.rule
                    value[key] = int(entry)
    return names


def load(path):
    path = Path(path)
    if not path.is_file():
        raise TechError(f"tech file {path} not found")
    # load it the way lclayout does, whatever the file's suffix
    loader = importlib.machinery.SourceFileLoader(f"juxtreg_tech_{next(_serial)}", str(path))
    spec = importlib.util.spec_from_loader(loader.name, loader)
    module = importlib.util.module_from_spec(spec)
    try:
        spec.loader.exec_module(module)
    except Exception as error:
        raise TechError(f"tech file {path} cannot be loaded: {type(error).__name__}: {error}") from None
    return module


def label(key):
    if isinstance(key, tuple):
        return ", ".join(str(part) for part in key)
    return str(key)


def check_value(entry, value, expression, exact=False, area=False):
    if isinstance(value, bool) or not isinstance(value, int):
        return [f"{entry} = {value!r} is not an integer in database units"]
    expression = getattr(value, "rule", expression)
    if expression is None:
        return [f"{entry} = {value} names no rule"]
    try:
        floor = bound(expression, area=area)
    except TechError as error:
        return [f"{entry} names {expression!r}: {error}"]
    unit = "nm²" if area else "nm"
    shown = f"{float(floor):g} {unit}"
    if exact and value != floor:
        return [f"{entry} is {int(value)} {unit}, but {expression} fixes it at {shown}"]
    if value < floor:
        return [f"{entry} is {int(value)} {unit}, below {expression} ({shown})"]
    if not area and value % grid_step():
        return [f"{entry} is {int(value)} nm, off the {grid_step()} nm manufacturing grid"]
    return []


def check_grid(entry, value):
    if isinstance(value, bool) or not isinstance(value, int):
        return [f"{entry} = {value!r} is not an integer in database units"]
    if value % grid_step():
        return [f"{entry} is {value} nm, off the {grid_step()} nm manufacturing grid"]
    return []


def problems(tech):
    found = []
    names = getattr(tech, "rule_names", {})
    if not isinstance(names, dict):
        return [f"rule_names is a {type(names).__name__}, not a mapping"]
    for table in TABLES:
        entries = getattr(tech, table, None)
        if not isinstance(entries, dict) or not entries:
            found.append(f"{table} is missing or empty")
            continue
        for key, value in entries.items():
            found += check_value(f"{table}[{label(key)}]", value, names.get((table, key)),
                                 exact=table in EXACT_TABLES, area=table in AREA_TABLES)
    for scalar in SCALARS:
        if not hasattr(tech, scalar):
            found.append(f"{scalar} is missing")
            continue
        found += check_value(scalar, getattr(tech, scalar), names.get(scalar))
    for scalar in GRID_SCALARS:
        if not hasattr(tech, scalar):
            found.append(f"{scalar} is missing")
            continue
        found += check_grid(scalar, getattr(tech, scalar))
    tracks = getattr(tech, "grid_ys", None)
    if not isinstance(tracks, list) or not tracks:
        found.append("grid_ys is missing or not a list")
    else:
        for index, track in enumerate(tracks):
            found += check_grid(f"grid_ys[{index}]", track)
    return found


def check(path):
    """Problems of one tech file as readable lines; an empty list means every entry meets its rule."""
    try:
        return problems(load(path))
    except TechError as error:
        return [str(error)]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("tech", nargs="+", help="lclayout technology file")
    arguments = parser.parse_args(argv)

    failed = False
    for path in arguments.tech:
        found = check(path)
        for line in found:
            print(f"{path}: {line}")
        if found:
            failed = True
        else:
            print(f"{path}: every entry meets its rule")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
