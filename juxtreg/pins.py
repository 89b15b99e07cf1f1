"""Pin access on the flow's Metal2 tracks, in every placement of a cell on the row's sites."""

import math
import sys
from dataclasses import dataclass
from fractions import Fraction
from pathlib import Path
from typing import NamedTuple

import klayout.db as db

from juxtreg import template as tpl
from juxtreg.rules import RuleError, nm

SUPPLIES = {"VDD", "VSS"}
USAGE = "usage: python -m juxtreg.pins --tracks make_tracks.tcl CELL.gds CELL [CELL.gds CELL ...]"


class PinError(Exception):
    pass


class Tracks(NamedTuple):
    pitch: int
    offset: int


class Case(NamedTuple):
    phase: int
    mirrored: bool

    def __str__(self):
        return f"phase {self.phase / 1000:g} um {'FN' if self.mirrored else 'N'}"


@dataclass(frozen=True)
class Report:
    cases: list
    reach: dict
    clear: dict

    def worst(self):
        """The first case with the least share of clear tracks."""
        return min(self.cases, key=lambda case: Fraction(*self.clear[case]))


def read_tracks(path):
    """Pitch and offset in nm of the vertical Metal2 tracks that a make_tracks.tcl lays out."""
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise PinError(f"tracks file {path} does not exist") from None
    except OSError as error:
        raise PinError(f"tracks file {path} cannot be read: {error.strerror}") from None
    except UnicodeDecodeError:
        raise PinError(f"tracks file {path} is not text") from None

    lines = [line.split() for line in text.splitlines()]
    metal2 = [words[2:] for words in lines if words[:2] == ["make_tracks", "Metal2"]]
    if not metal2:
        raise PinError(f"tracks file {path} has no make_tracks line for Metal2")
    if len(metal2) > 1:
        raise PinError(f"tracks file {path} has {len(metal2)} make_tracks lines for Metal2")
    options = dict(zip(metal2[0][::2], metal2[0][1::2]))

    def length(option, positive):
        text = options.get(option)
        if text is None:
            raise PinError(f"tracks file {path}: the Metal2 line has no {option}")
        try:
            value = float(text)
        except ValueError:
            value = math.nan
        if not math.isfinite(value) or value < 0 or (positive and value == 0):
            kind = "positive" if positive else "non-negative"
            raise PinError(f"tracks file {path}: Metal2 {option} {text!r} is not a {kind} number")
        if abs(value * 1000 - round(value * 1000)) > 1e-6:
            raise PinError(f"tracks file {path}: Metal2 {option} {text} um is off the 1 nm grid")
        return round(value * 1000)

    return Tracks(pitch=length("-x_pitch", positive=True), offset=length("-x_offset", positive=False))


def cases(site, pitch):
    """Offsets of a site-aligned cell origin from the track grid, each as drawn and mirrored."""
    phases = sorted({k * site % pitch for k in range(pitch)})
    return [Case(phase, mirrored) for phase in phases for mirrored in (False, True)]


def positions(boundary, tracks, case):
    """x of each vertical Metal2 track over the cell, in the cell's own frame."""
    # distance of each track from the cell's origin on the die; a mirrored cell counts it back from its right side
    first = (tracks.offset - case.phase) % tracks.pitch
    along = range(first, boundary.width() + 1, tracks.pitch)
    xs = [boundary.right - t if case.mirrored else boundary.left + t for t in along]
    return sorted(x for x in xs if boundary.left <= x < boundary.right)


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


def boxes(region):
    return [piece.bbox() for polygon in region.each()
            for piece in polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids)]


def free(low, high, gaps):
    """Whether some point of [low, high] lies in none of the open intervals."""
    y = low
    for start, end in sorted(gaps):
        if start >= y:
            break
        y = max(y, end)
    return y <= high


def near(box, x_low, x_high, space):
    return box.left - space < x_high and x_low < box.right + space


def lands(pin, metal2, x):
    """Whether a Via1 centred on x fits the pin at some height, in either orientation."""
    space = nm("M2.b")
    frame = pin.bbox()
    for (m1_x, m1_y), (m2_x, m2_y) in landings():
        # heights at which the Metal1 landing would leave the pin, or its Metal2 come too close
        strip = db.Region(db.Box(x - m1_x, frame.bottom, x + m1_x, frame.top))
        gaps = [(box.bottom - m1_y, box.top + m1_y) for box in boxes(strip - pin)]
        gaps += [(box.bottom - space - m2_y, box.top + space + m2_y) for box in metal2
                 if near(box, x - m2_x, x + m2_x, space)]
        if free(frame.bottom + m1_y, frame.top - m1_y, gaps):
            return True
    return False


def clear(boundary, metal2, x):
    """Whether a Metal2 wire along the track over the cell's height keeps its spacing from the cell's Metal2."""
    space = nm("M2.b")
    left = x - nm("M2.a") // 2
    right = left + nm("M2.a")
    return not any(near(box, left, right, space) and box.bottom - space < boundary.top
                   and boundary.bottom < box.top + space for box in metal2)


def check(gds, name, tracks):
    """Placements in which each signal pin takes a Via1, and the clear tracks of each placement."""
    layout, cell = read(gds, name)
    pins, metal2, boundary = pins_of(layout, cell)
    if boundary.empty():
        raise PinError(f"{name} in {gds} has no prBoundary")
    if not pins:
        raise PinError(f"{name} in {gds} has no labelled signal pin")

    # spacing is taken as a square around each shape, so a diagonal corner that the kit's
    # Euclidean check would pass counts as too close; the check errs on the closed side
    metal2 = boxes(metal2)
    placements = cases(tpl.template().site, tracks.pitch)
    crossing = {case: positions(boundary, tracks, case) for case in placements}
    bare = [case for case, xs in crossing.items() if not xs]
    if bare:
        raise PinError(f"{name}: no Metal2 track crosses the cell at {bare[0]}")
    every = sorted({x for xs in crossing.values() for x in xs})

    # pin access
    reach = {}
    for pin, shape in sorted(pins.items()):
        landed = {x for x in every if lands(shape, metal2, x)}
        reach[pin] = [case for case in placements if landed.intersection(crossing[case])]
    closed = [pin for pin, found in reach.items() if not found]
    if closed:
        raise PinError(f"{name}: no Via1 on a Metal2 track lands on pin {', '.join(closed)} "
                       f"in any of the {len(placements)} placements")

    # clear tracks
    open_tracks = {x for x in every if clear(boundary, metal2, x)}
    shares = {case: (len(open_tracks.intersection(xs)), len(xs)) for case, xs in crossing.items()}
    return Report(placements, reach, shares)


def summary(name, report):
    counts = ", ".join(f"{pin} {len(found)}/{len(report.cases)}" for pin, found in report.reach.items())
    worst = report.worst()
    clear_count, total = report.clear[worst]
    return (f"{name}: {counts}; clear tracks {clear_count}/{total} ({100 * clear_count // total}%) "
            f"worst at {worst}")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) < 4 or argv[0] != "--tracks" or len(argv) % 2:
        print(USAGE, file=sys.stderr)
        return 2
    try:
        tracks = read_tracks(argv[1])
    except PinError as error:
        print(f"FAIL {error}")
        return 1

    status = 0
    for gds, name in zip(argv[2::2], argv[3::2]):
        try:
            report = check(gds, name, tracks)
        except (PinError, RuleError, tpl.TemplateError) as error:
            print(f"FAIL {error}")
            status = 1
            continue
        print(f"PASS {summary(name, report)}")
    return status


if __name__ == "__main__":
    sys.exit(main())
