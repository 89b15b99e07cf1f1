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


def schematic_bench(folder, drop=()):
    schematic = (ROOT / "cells" / "ju_dedffrn_1" / "ju_dedffrn_1.cdl").read_text()
    netlist = folder / "ju_dedffrn_1.spice"
    # each device becomes an instance of the kit's subcircuit, as in an extracted netlist
    lines = [line for line in schematic.splitlines() if line.split()[:1] not in [[name] for name in drop]]
    netlist.write_text(re.sub(r"^M(\w+) ", r"XM\1 ", "\n".join(lines) + "\n", flags=re.M))
    return Bench(CELL, netlist, TT, folder, "trials", measure.SEARCH_OPTIONS)


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    opened = schematic_bench(tmp_path_factory.mktemp("dedffrn"))
    yield opened
    opened.close()


def judged(bench, race, value, reference=None, taken=None):
    at = races.earliest(race, QUICK, QUICK)
    made = races.trial(CELL, race, value, QUICK, QUICK, at, taken)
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


def test_reset_pulse_clears_q_and_the_next_edges_capture(bench):
    race = RESET["min_pulse_width"]
    low, high = races.bracket(race, QUICK, QUICK)
    # released 0.3 ns before each edge, longer than the schematic's recoveries
    taken = {"recovery_rising": 0.3e-9, "recovery_falling": 0.3e-9}
    passed, reference = judged(bench, race, high, taken=taken)
    # Q cleared and taken again, after the pulse with CLK low and after the one with CLK high
    assert passed and len(reference) == 4 and all(0 < delay < 0.3e-9 for delay in reference)
    assert not judged(bench, race, low, reference, taken)[0]
