"""Trials of the RESET_B races of ju_dedffrn_1 on its schematic, in the characteriser's own bench."""

import re
from pathlib import Path

import pytest

from juxtreg.char import cells, measure, races, spice
from juxtreg.char.cells import KIT_LOADS, PF, QUICK
from juxtreg.char.deck import Bench, Copy

ROOT = Path(__file__).parent.parent
CELL = cells.DEDFFRN
RESET = {race.timing_type: race for race in CELL.races if race.pin == "RESET_B"}
TT = spice.corner("tt")


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    folder = tmp_path_factory.mktemp("dedffrn")
    schematic = (ROOT / "cells" / "ju_dedffrn_1" / "ju_dedffrn_1.cdl").read_text()
    netlist = folder / "ju_dedffrn_1.spice"
    # each device becomes an instance of the kit's subcircuit, as in an extracted netlist
    netlist.write_text(re.sub(r"^M(\w+) ", r"XM\1 ", schematic, flags=re.M))
    opened = Bench(CELL, netlist, TT, folder, "trials", measure.SEARCH_OPTIONS)
    yield opened
    opened.close()


def judged(bench, race, value, reference=None):
    at = races.earliest(race, QUICK, QUICK)
    made = races.trial(CELL, race, value, QUICK, QUICK, at)
    time, outputs = bench.trial(Copy(made.start, made.events, {"Q": KIT_LOADS[0] * PF}), made.stop)
    return races.judge(time, outputs, TT.vdd, made.checks, made.events, reference)


def test_recovery_at_the_falling_edge(bench):
    race = RESET["recovery_falling"]
    low, high = races.bracket(race, QUICK, QUICK)
    passed, reference = judged(bench, race, high)
    assert passed and 0 < reference[0] < 0.5e-9
    # released at the edge itself, or after it, Q misses the edge or is pushed out
    assert not judged(bench, race, 0.0, reference)[0]
    passed, delays = judged(bench, race, low, reference)
    assert not passed and delays == [None]


def test_removal_at_the_falling_edge(bench):
    race = RESET["removal_falling"]
    low, high = races.bracket(race, QUICK, QUICK)
    passed, reference = judged(bench, race, high)
    assert passed and 0 < reference[0] < 0.5e-9
    # released before the edge, Q is taken at it and has no rise left for the next edge
    passed, delays = judged(bench, race, low, reference)
    assert not passed and delays == [None]


def test_reset_pulse_clears_q(bench):
    race = RESET["min_pulse_width"]
    low, high = races.bracket(race, QUICK, QUICK)
    passed, reference = judged(bench, race, high)
    assert passed and 0 < reference[0] < 0.3e-9
    assert not judged(bench, race, low, reference)[0]
