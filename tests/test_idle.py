"""The idle-power deck on the extracted ju_dedff_1, against C V^2 f by hand."""

import re
from pathlib import Path

import pytest

from juxtreg.char import libread, spice

ROOT = Path(__file__).parent.parent
DECK = ROOT / "benches" / "idle.sp"
LIB = ROOT / "lib" / "juxtreg_tt_1p20V_25C.lib"
NETLIST = ROOT / "build" / "extracted" / "ju_dedff_1.spice"
VDD, FREQUENCY = 1.2, 500e6

# the CLK pin capacitance of ju_dedff_1 in the typical Liberty of the cell before its latch was re-sized (pF)
CLK_PIN_BEFORE = 0.004717


def run_deck(folder):
    assert NETLIST.exists(), f"{NETLIST} is missing; make extract writes it"
    body = DECK.read_text().split("\n")[1:]
    lines = [f"* {DECK.name} at tt", f".lib {spice.kit_file('models', 'cornerMOSlv.lib')} mos_tt",
             f".include {NETLIST}", ".temp 25", f".param vdd={VDD}", *body]
    log = spice.simulate(folder, "idle", [line for line in lines if line.strip() != ".end"])
    found = dict(re.findall(r"(?m)^(\w+)\s*=\s*([-+\d.e]+)", log))
    return {name: float(value) for name, value in found.items()}


def node_capacitance(text, node):
    """Sum of the extracted capacitors that touch a node, in F."""
    total = 0.0
    for line in text.split("\n"):
        words = line.split()
        if words and words[0][0] in "Cc" and node in words[1:3]:
            total += float(words[3])
    return total


def gate_width(text, node):
    """Total width in um of the transistors whose gate is the node."""
    total = 0.0
    for line in text.split("\n"):
        words = line.split()
        if words and words[0][0] in "Xx" and len(words) > 5 and words[2] == node:
            total += float(re.search(r"\bw=([\d.]+)u", line).group(1))
    return total


def test_idle_power_against_c_v2_f(tmp_path):
    figures = run_deck(tmp_path)
    text = NETLIST.read_text()
    cell = libread.cell(libread.read(LIB), "ju_dedff_1")
    clk_pin = float(libread.pin(cell, "CLK").get("capacitance")) * 1e-12

    # gate capacitance per um from the CLK pin: its Liberty capacitance less its wiring, over its gate width
    per_um = (clk_pin - node_capacitance(text, "CLK")) / gate_width(text, "CLK")
    clk1 = node_capacitance(text, "clk1") + gate_width(text, "clk1") * per_um
    by_hand = (clk_pin + clk1) * VDD ** 2 * FREQUENCY * 1e6

    # the hand figure leaves out the diffusion of the clk1 inverter and its crowbar current, so the
    # simulation lies a little above it; a factor of 2 either way falls outside
    for state in ("idle_d0_uw", "idle_d1_uw"):
        assert 0.95 < figures[state] / by_hand < 1.4, (state, figures[state], by_hand)
    # the clock's share is the CLK pin charged once a period
    assert figures["clk_pin_ff"] * 1e-15 == pytest.approx(clk_pin, rel=0.15)


def test_clk_pin_has_not_grown():
    cell = libread.cell(libread.read(LIB), "ju_dedff_1")
    assert float(libread.pin(cell, "CLK").get("capacitance")) <= CLK_PIN_BEFORE
