from collections import defaultdict

import numpy as np
import pytest

from juxtreg.char import cells, compare, deck, libread, measure, spice
from juxtreg.char.spice import CharError

RUSAGE = """Total iterations = 1026
Transient timepoints = 514
Accepted timepoints = 514
Rejected timepoints = 0
Total iterations = 2052
Accepted timepoints = 1000
Rejected timepoints = 28
"""


# ngspice's counts

def test_usage_takes_the_last_counts_printed():
    assert spice.usage(RUSAGE) == {"iterations": 2052, "accepted": 1000, "rejected": 28}
    assert spice.usage("Total iterations = 5\n") is None


def test_counts_weigh_the_iterations_by_the_copies(monkeypatch):
    monkeypatch.setattr(spice, "spent", dict.fromkeys(spice.spent, 0))
    spice.count(spice.usage(RUSAGE), 7)
    spice.count(None, 7)
    assert spice.spent == {"iterations": 2052, "accepted": 1000, "rejected": 28, "copy_iterations": 7 * 2052}


def test_every_transient_prints_its_counts(tmp_path):
    netlist = tmp_path / "ju_dedff_1.spice"
    netlist.write_text(".subckt ju_dedff_1 CLK D Q VDD VSS\n.ends\n")
    copy = deck.Copy({"CLK": 0, "D": 0}, [], {"Q": 1e-15})
    lines, _ = deck.build(cells.DEDFF, netlist, spice.corner("tt"), [copy], 1e-9, "run")
    assert lines[lines.index(spice.USAGE) - 1].startswith("wrdata run.txt")


# decks of a delay run

def quiet_run(monkeypatch):
    """Stand-in for deck.run: Q low and no supply current; records the copies and options of every deck."""
    made = []

    def run(cell, netlist, corner, copies, stop, folder, name, currents=(), options="", inner=()):
        made.append((name, len(copies), options))
        for number, copy in enumerate(copies):
            copy.node = {pin: f"{pin.lower()}_{number}" for pin in [*cell.inputs, *cell.outputs, "VDD"]}
        time = np.linspace(0, stop, 2001)
        return time, defaultdict(lambda: np.zeros_like(time))

    monkeypatch.setattr(deck, "run", run)
    return made


def test_first_slew_keeps_every_load_in_one_deck(monkeypatch):
    made = quiet_run(monkeypatch)
    found = measure.delay_run(cells.DEDFF, spice.corner("tt"), "netlist", "folder", 0)
    assert made == [("delay0", len(cells.KIT_LOADS), "")]
    assert len(found["rows"]) == len(cells.KIT_LOADS)


def test_other_slews_run_the_lightest_load_alone(monkeypatch):
    made = quiet_run(monkeypatch)
    found = measure.delay_run(cells.DEDFF, spice.corner("tt"), "netlist", "folder", 3)
    assert made == [("delay3_0", 1, ""), ("delay3_1", len(cells.KIT_LOADS) - 1, measure.HEAVY_OPTIONS)]
    assert len(found["rows"]) == len(cells.KIT_LOADS)
    assert all(len(rows) == len(cells.DEDFF.sequence) for rows in found["rows"])


def test_decks_must_hold_every_copy(monkeypatch):
    quiet_run(monkeypatch)
    slews = [{pin: cells.QUICK for pin in cells.DEDFF.inputs}] * 3
    with pytest.raises(CharError, match="decks of 2 copies for 3"):
        measure.run_sequence(cells.DEDFF, spice.corner("tt"), "netlist", "folder", "run", cells.DEDFF.sequence, slews,
                             cells.KIT_LOADS[:3], (), decks=[(1, ""), (1, "")])


# comparison of two Liberty files

LIBRARY = """library (case) {
  cell (a) {
    cell_leakage_power : 400;
    pin (D) { capacitance : %s; }
    pin (Q) {
      timing () {
        related_pin : "D";
        cell_rise (scalar) { values ("%s"); }
      }
    }
  }
}
"""


def test_comparison_in_ps_and_percent():
    old = libread.parse(LIBRARY % ("0.002", "0.1, 0.2"))
    new = libread.parse(LIBRARY % ("0.0021", "0.1, 0.203"))
    found = compare.compare(old, new)
    assert found["delay"][:2] == (2, 1)
    assert found["delay"][2][0] == pytest.approx(3.0)
    assert found["capacitance"][3][0] == pytest.approx(5.0)
    assert found["leakage"][1] == 0


def test_comparison_refuses_files_with_other_values():
    old = libread.parse(LIBRARY % ("0.002", "0.1, 0.2"))
    new = libread.parse(LIBRARY % ("0.002", "0.1"))
    with pytest.raises(libread.LibertyError, match="same values"):
        compare.compare(old, new)
