"""The tau fit on made-up sweeps, its failures, and one run of the bench on the schematic of ju_sync2rn_1 at tt."""

from pathlib import Path

import numpy as np
import pytest

from juxtreg.bench import command, tau
from juxtreg.bench.command import BenchError
from juxtreg.bench.tau import BAND, LEAST_STEADY, TauError

ROOT = Path(__file__).parent.parent
SCHEMATIC = ROOT / "cells" / "ju_sync2rn_1" / "ju_sync2rn_1.cdl"
TAU = 40e-12
OFFSETS = np.geomspace(5e-15, 50e-12, 13)


def from_slopes(slopes, start=500e-12):
    """Delays at OFFSETS-like points whose local slopes against ln(offset) are the given ones."""
    offsets = np.geomspace(5e-15, 50e-12, len(slopes) + 1)
    steps = np.diff(np.log(offsets)) * np.asarray(slopes)
    return offsets, start + np.concatenate([[0], np.cumsum(steps)])


# fit on made-up data

def test_known_tau_is_recovered():
    # log-linear up to 2 ps, then a third of the slope
    exact = 300e-12 - TAU * np.log(OFFSETS)
    knee = exact[OFFSETS < 2e-12][-1]
    bent = np.where(OFFSETS < 2e-12, exact, knee + (exact - knee) / 3)
    result = tau.fit(OFFSETS, bent)
    assert result.tau == pytest.approx(TAU, rel=0.01)
    assert result.offsets[result.last] < 2e-12


def test_order_of_the_data_does_not_matter():
    offsets, delays = from_slopes(-TAU * (1 + 0.02 * np.sin(np.arange(12))))
    rising, falling = tau.fit(offsets, delays), tau.fit(offsets[::-1], delays[::-1])
    assert rising.tau == falling.tau
    assert (rising.first, rising.last) == (falling.first, falling.last)


@pytest.mark.parametrize("excess, steady", [(-0.001, 13), (0.001, 12)])
def test_band_edge(excess, steady):
    slopes = np.full(12, -TAU)
    slopes[-1] = -TAU * (1 + BAND + excess)
    result = tau.fit(*from_slopes(slopes))
    assert result.last - result.first + 1 == steady


@pytest.mark.parametrize("count", [LEAST_STEADY, LEAST_STEADY - 1])
def test_least_steady_count(count):
    # a steady run of count points, then slopes that swing too far for any run of two slopes
    swinging = [-3 * TAU, -0.3 * TAU] * 6
    offsets, delays = from_slopes([-TAU] * (count - 1) + swinging[:12 - (count - 1)])
    if count < LEAST_STEADY:
        with pytest.raises(TauError, match=f"only {count} points .* fewer than {LEAST_STEADY}"):
            tau.fit(offsets, delays)
    else:
        result = tau.fit(offsets, delays)
        assert (result.first, result.last) == (0, count - 1)
        assert result.tau == pytest.approx(TAU, rel=1e-9)


def test_rising_delay_is_not_steady():
    with pytest.raises(TauError, match="only 0 points"):
        tau.fit(*from_slopes(np.full(12, TAU)))


def test_growth_of_a_made_up_differential():
    time = np.linspace(0, 3e-9, 3001)
    plateau, start = -0.02, 1.2e-9
    # a decay onto the plateau, then growth away from it with TAU, clipped at the rails
    difference = plateau + 0.3 * np.exp(-time / 30e-12) - 1e-4 * np.exp((time - start) / TAU)
    difference = np.clip(difference, -1.2, 1.2)
    found, level, begin, end = tau.growth(time, difference, start=0)
    assert found == pytest.approx(TAU, rel=0.01)
    assert level == pytest.approx(plateau, abs=1e-3)


# failures

def test_garbled_figure_is_named():
    with pytest.raises(BenchError, match="final = 1.2.3, not a number"):
        command.read_figures("final = 1.2.3\n", ["final"], "run1.log")


def test_missing_figure_is_named():
    with pytest.raises(BenchError, match="run2.log: ngspice printed no delay"):
        command.read_figures("final               =  1.199997e+00\n", ["final", "delay"], "run2.log")


def test_missing_netlist_is_named(tmp_path):
    missing = tmp_path / "nothing.spice"
    with pytest.raises(BenchError, match=f"netlist {missing} is missing"):
        tau.Bench("ju_sync2rn_1", missing, SCHEMATIC, 1.2, tmp_path)
    assert tau.main(["ju_sync2rn_1", "--netlist", str(missing), "--corner", "tt", "--dir", str(tmp_path)]) == 1


def test_netlist_without_the_cell_or_net(tmp_path):
    other = tmp_path / "other.cdl"
    other.write_text(".subckt sg13g2_dfrbp_1 Q Q_N CLK D RESET_B VDD VSS\n.ends\n")
    with pytest.raises(BenchError, match="no subcircuit ju_sync2rn_1"):
        tau.Bench("ju_sync2rn_1", other, SCHEMATIC, 1.2, tmp_path)
    renamed = tmp_path / "renamed.cdl"
    renamed.write_text(SCHEMATIC.read_text().replace(" b1 ", " bb1 "))
    with pytest.raises(BenchError, match="ju_sync2rn_1 has no net b1"):
        tau.Bench("ju_sync2rn_1", renamed, SCHEMATIC, 1.2, tmp_path)


class Alike(tau.Bench):
    def __init__(self):
        self.output, self.runs = "xdut.s1", 0

    def resolves(self, offset):
        self.runs += 1
        return True


def test_bisection_with_ends_alike_fails():
    bench = Alike()
    with pytest.raises(TauError, match="ends resolve alike"):
        bench.bisect()
    assert bench.runs == 2


class Hasty(tau.Bench):
    """Captures above a balance offset, and in a full run a little below it too, as if a run had stopped too early."""

    def __init__(self, balance, slack):
        self.output, self.balance, self.slack, self.full = "xdut.s1", balance, slack, 0

    def resolves(self, offset, full=False):
        self.full += full
        return offset > self.balance - (self.slack if full else 0)


def test_bisection_checks_its_late_end_in_a_full_run():
    early, late = Hasty(60e-12, 0).bisect()
    assert late < 60e-12 < early and early - late < 1e-15
    bench = Hasty(60e-12, 1e-15)
    with pytest.raises(TauError, match="in a full run"):
        bench.bisect()
    assert bench.full == 1


# the bench on the schematic

def test_schematic_at_tt(tmp_path):
    header, vdd = command.standalone_header(tmp_path, "tt")
    bench = tau.Bench("ju_sync2rn_1", SCHEMATIC, header, vdd, tmp_path, jobs=3)
    said = []
    result = tau.measure(bench, said.append)
    figures = dict(line.split(" = ") for line in said if " = " in line and not line.startswith("#"))
    assert result.last - result.first + 1 >= LEAST_STEADY
    assert float(figures["tau_ps"]) == pytest.approx(result.tau * 1e12, rel=1e-4)
    assert float(figures["tau_diff_ps"]) == pytest.approx(float(figures["tau_ps"]), rel=0.2)


def test_growth_with_a_repeated_time_point():
    # a breakpoint written twice before the plateau, as ngspice writes one just after the clock edge, must not be taken for it
    time = np.linspace(0, 3e-9, 3001)
    plateau, start = -0.02, 1.2e-9
    difference = np.clip(plateau + 0.3 * np.exp(-time / 30e-12) - 1e-4 * np.exp((time - start) / TAU), -1.2, 1.2)
    repeated, again = np.insert(time, 50, time[50]), np.insert(difference, 50, difference[50])
    found, level, _, _ = tau.growth(repeated, again, start=0)
    assert found == pytest.approx(TAU, rel=0.01)
    assert level == pytest.approx(plateau, abs=1e-3)
