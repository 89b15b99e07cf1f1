"""Second simulations of the committed typical Liberty: plain decks, apart from the characteriser's runs and searches."""

import subprocess
from pathlib import Path

import numpy as np
import pytest

from juxtreg.char import libread, spice, waves

ROOT = Path(__file__).parent.parent
LIB = ROOT / "lib" / "juxtreg_tt_1p20V_25C.lib"
VDD, EDGE, LOAD = 1.2, 0.0186e-9, 1e-15


@pytest.fixture(scope="module")
def library():
    return libread.read(LIB)


def entry(library, cell, pin, kind, table, related="CLK", at=(0, 0)):
    timing, = libread.timings(libread.pin(libread.cell(library, cell), pin), related, kind)
    return libread.table(library, timing, table).entry(*at) * 1e-9


def netlist(cell):
    path = ROOT / "build" / "extracted" / f"{cell}.spice"
    assert path.exists(), f"{path} is missing; make extract writes it"
    return path


def ramp(points, at, level):
    """Append a straight edge of EDGE slew, centred on at, to PWL points."""
    half = EDGE / 0.6 / 2
    points += [(at - half, (1 - level) * VDD), (at + half, level * VDD)]
    return points


def simulate(folder, cell, ports, sources, stop, load=LOAD, inner=()):
    lines = [f"* second simulation of {cell}", f".lib {spice.kit_file('models', 'cornerMOSlv.lib')} mos_tt",
             f".include {netlist(cell)}", ".temp 25", ".option klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15",
             f"vvdd vdd 0 {VDD}", f"x0 {' '.join('0' if port == 'VSS' else port.lower() for port in ports)} {cell}", f"cq q 0 {load}"]
    for pin, (start, points) in sources.items():
        text = " ".join(f"{time:.6g} {volts:.4g}" for time, volts in [(0, start * VDD), *points])
        lines.append(f"v{pin.lower()} {pin.lower()} 0 pwl({text})")
    probes = ["v(q)", "i(vvdd)", *(f"v(x0.{node})" for node in inner)]
    lines += [".control", "set wr_singlescale", "set wr_vecnames", f"tran 1p {stop:.6g} 0 20p", f"wrdata out.txt {' '.join(probes)}",
              "quit", ".endc"]
    spice.simulate(folder, "second", lines)
    time, columns = spice.read_table(folder / "out.txt", probes, stop)
    if inner:
        return time, columns["v(q)"], -columns["i(vvdd)"], [columns[f"v(x0.{node})"] for node in inner]
    return time, columns["v(q)"], -columns["i(vvdd)"]


def delay(time, volts, at, rising):
    """From the clock edge at at to the next 50% crossing of Q within 1.5 ns, or None."""
    found = waves.first_after(time, volts, VDD / 2, rising, at - 0.1e-9, at + 1.5e-9)
    return None if found is None else found - at


# ju_dedff_1: setup before a rising edge, D rising

def dedff_setup(folder, setup):
    at = 3e-9
    sources = {"CLK": (0, ramp(ramp(ramp([], 1e-9, 1), 2e-9, 0), at, 1)), "D": (0, ramp([], at - setup, 1))}
    time, volts, _ = simulate(folder, "ju_dedff_1", ["CLK", "D", "Q", "VDD", "VSS"], sources, at + 1.5e-9)
    return delay(time, volts, at, True), volts[-1]


def test_dedff_setup_holds_clk_to_q_within_ten_percent(library, tmp_path):
    setup = entry(library, "ju_dedff_1", "D", "setup_rising", "rise_constraint")
    table = entry(library, "ju_dedff_1", "Q", "rising_edge", "cell_rise")
    found, final = dedff_setup(tmp_path, setup)
    assert final > 0.9 * VDD and found <= 1.1 * table
    # 30% short of the setup, the cell loses the value or pushes Q out
    found, final = dedff_setup(tmp_path, 0.7 * setup)
    assert final < 0.9 * VDD or found > 1.01 * dedff_setup(tmp_path, 2e-9)[0]


# ju_dedff_1 and ju_dedffrn_1 (RESET_B held high): minimum pulse widths with a 1 and then a 0

PORTS = {"ju_dedff_1": ["CLK", "D", "Q", "VDD", "VSS"], "ju_dedffrn_1": ["CLK", "D", "RESET_B", "Q", "VDD", "VSS"]}


def dedff_pulse(folder, width, high, cell="ju_dedff_1"):
    at, first = 4e-9, 1 if high else 0
    clock = ramp(ramp([], 1e-9, first), 2e-9, 1 - first)
    clock = ramp(ramp(clock, at, first), at + width, 1 - first)
    sources = {"CLK": (1 - first, clock), "D": (0, ramp(ramp([], 3e-9, 1), at + width / 2, 0))}
    if "RESET_B" in PORTS[cell]:
        sources["RESET_B"] = (1, [])
    time, volts, _ = simulate(folder, cell, PORTS[cell], sources, at + width + 1.5e-9)
    return delay(time, volts, at, True), delay(time, volts, at + width, False), volts[-1]


@pytest.mark.parametrize("cell", list(PORTS))
@pytest.mark.parametrize("high", [True, False])
def test_dedff_pulse_width_stores_a_one_and_then_a_zero(library, tmp_path, high, cell):
    width = entry(library, cell, "CLK", "min_pulse_width", "rise_constraint" if high else "fall_constraint", at=(0,))
    first, second = ("rising_edge", "falling_edge") if high else ("falling_edge", "rising_edge")
    rise = entry(library, cell, "Q", first, "cell_rise")
    fall = entry(library, cell, "Q", second, "cell_fall")
    up, down, final = dedff_pulse(tmp_path, width, high, cell)
    assert up <= 1.1 * rise and down <= 1.1 * fall and final < 0.1 * VDD
    up, down, final = dedff_pulse(tmp_path, 0.7 * width, high, cell)
    assert final > 0.1 * VDD or up is None or down is None or up > 1.1 * rise or down > 1.1 * fall


# ju_rstsync2_1: recovery and removal of RESET_B against the rising edge

def rstsync_release(folder, release, edges):
    """CLK rises at 3 ns and every 2 ns after; RESET_B rises at release. The delays of Q and of the first stage's
    output s1 after each edge, or None."""
    clock, starts = [], [3e-9 + 2e-9 * k for k in range(edges)]
    for start in starts:
        clock = ramp(ramp(clock, start, 1), start + 1e-9, 0)
    sources = {"CLK": (0, clock), "RESET_B": (0, ramp([], release, 1))}
    time, volts, _, (first,) = simulate(folder, "ju_rstsync2_1", ["CLK", "RESET_B", "Q", "VDD", "VSS"], sources, starts[-1] + 1.5e-9,
                                        inner=("s1",))
    return [delay(time, volts, start, True) for start in starts], [delay(time, first, start, True) for start in starts]


def test_rstsync_recovery(library, tmp_path):
    recovery = entry(library, "ju_rstsync2_1", "RESET_B", "recovery_rising", "rise_constraint")
    table = entry(library, "ju_rstsync2_1", "Q", "rising_edge", "cell_rise")
    _, settled = rstsync_release(tmp_path, 1e-9, 2)
    delays, stage = rstsync_release(tmp_path, 3e-9 - recovery, 2)
    assert delays[0] is None and delays[1] <= 1.1 * table
    assert stage[0] <= 1.1 * settled[0]
    # released 30% or 10 ps later, the first stage is pushed out or misses the edge
    short = recovery - max(0.3 * abs(recovery), 10e-12)
    _, stage = rstsync_release(tmp_path, 3e-9 - short, 2)
    assert stage[0] is None or stage[0] > 1.01 * settled[0]


def test_rstsync_removal(library, tmp_path):
    removal = entry(library, "ju_rstsync2_1", "RESET_B", "removal_rising", "rise_constraint")
    table = entry(library, "ju_rstsync2_1", "Q", "rising_edge", "cell_rise")
    delays, _ = rstsync_release(tmp_path, 3e-9 + removal, 3)
    assert delays[0] is None and delays[1] is None and delays[2] <= 1.1 * table
    early = removal - max(0.3 * abs(removal), 10e-12)
    delays, _ = rstsync_release(tmp_path, 3e-9 + early, 3)
    assert delays[1] is not None


# ju_rstsync2_1: energy of the edge that raises Q, which signoff does not simulate

def test_rstsync_rise_energy(library, tmp_path):
    load, index = 0.0648e-12, (0, 3)
    timing = [group for group in libread.pin(libread.cell(library, "ju_rstsync2_1"), "Q").find("internal_power")
              if group.get("related_pin") == "CLK"]
    assert len(timing) == 1
    table = libread.table(library, timing[0], "rise_power").entry(*index) * 1e-12
    clock = ramp(ramp(ramp([], 2e-9, 1), 3e-9, 0), 4e-9, 1)
    sources = {"CLK": (0, clock), "RESET_B": (0, ramp([], 1e-9, 1))}
    time, volts, supply = simulate(tmp_path, "ju_rstsync2_1", ["CLK", "RESET_B", "Q", "VDD", "VSS"], sources, 6e-9, load)
    assert delay(time, volts, 4e-9, True) is not None
    leak = float(np.mean(waves.window(time, supply, 5.8e-9, 5.99e-9)))
    energy = VDD * waves.integral(time, supply - leak, 3.9e-9, 5.99e-9) - load * VDD ** 2
    assert energy == pytest.approx(table, rel=0.15)


# ju_rstsync2_1: minimum pulse widths, the pulse that moves the 1 into Q

SYNCHRONISERS = {"ju_rstsync2_1": ["CLK", "RESET_B", "Q", "VDD", "VSS"], "ju_sync2rn_1": ["CLK", "D", "RESET_B", "Q", "VDD", "VSS"]}


def rstsync_pulse(folder, width, high, cell="ju_rstsync2_1"):
    """After the release and a first edge, a high pulse at 4 ns or a low pulse ending at 4 ns + width. The delay of Q
    after the edge that raises it, and Q at the end; D of ju_sync2rn_1 is held at 1."""
    clock = ramp([], 2e-9, 1)
    if high:
        clock, rising = ramp(ramp(ramp(clock, 3e-9, 0), 4e-9, 1), 4e-9 + width, 0), 4e-9
    else:
        clock, rising = ramp(ramp(clock, 4e-9, 0), 4e-9 + width, 1), 4e-9 + width
    sources = {"CLK": (0, clock), "RESET_B": (0, ramp([], 1e-9, 1))}
    if "D" in SYNCHRONISERS[cell]:
        sources["D"] = (1, [])
    time, volts, _ = simulate(folder, cell, SYNCHRONISERS[cell], sources, 4e-9 + width + 1.5e-9)
    return delay(time, volts, rising, True), volts[-1]


@pytest.mark.parametrize("cell", list(SYNCHRONISERS))
@pytest.mark.parametrize("high", [True, False])
def test_rstsync_pulse_width(library, tmp_path, high, cell):
    width = entry(library, cell, "CLK", "min_pulse_width", "rise_constraint" if high else "fall_constraint", at=(0,))
    settled, _ = rstsync_pulse(tmp_path, 1e-9, high, cell)
    found, final = rstsync_pulse(tmp_path, width, high, cell)
    assert final > 0.9 * VDD and found <= 1.1 * settled
    found, final = rstsync_pulse(tmp_path, 0.7 * width, high, cell)
    assert final < 0.9 * VDD or found is None or found > 1.01 * settled


# ju_rstsync2_1 and ju_sync2rn_1: minimum low width of RESET_B, with CLK low and with CLK high through the pulse

def reset_pulse(folder, width, high, cell):
    """A 1 shifted into Q, then a RESET_B pulse at 6 ns and the next rising edge of CLK 2 ns later. The delay of Q's
    fall after the pulse, and the highest Q from 0.75 ns after the release to 1.5 ns after that edge."""
    clock = ramp(ramp(ramp([], 2e-9, 1), 3e-9, 0), 4e-9, 1)
    if high:
        clock, edge = ramp(ramp(clock, 8e-9, 0), 9e-9, 1), 9e-9
    else:
        clock, edge = ramp(ramp(clock, 5e-9, 0), 8e-9, 1), 8e-9
    sources = {"CLK": (0, clock), "RESET_B": (0, ramp(ramp(ramp([], 1e-9, 1), 6e-9, 0), 6e-9 + width, 1))}
    if "D" in SYNCHRONISERS[cell]:
        sources["D"] = (1, [])
    time, volts, _ = simulate(folder, cell, SYNCHRONISERS[cell], sources, edge + 1.5e-9)
    assert waves.window(time, volts, 5.5e-9, 5.9e-9).min() > 0.9 * VDD, "Q did not hold a 1 before the pulse"
    after = waves.window(time, volts, 6e-9 + width + 0.75e-9, edge + 1.5e-9, 200)
    return delay(time, volts, 6e-9, False), float(after.max())


@pytest.mark.parametrize("cell", list(SYNCHRONISERS))
def test_reset_pulse_width(library, tmp_path, cell):
    width = entry(library, cell, "RESET_B", "min_pulse_width", "fall_constraint", related="RESET_B", at=(0,))
    for high in (False, True):
        settled, _ = reset_pulse(tmp_path, 1e-9, high, cell)
        found, peak = reset_pulse(tmp_path, width, high, cell)
        assert found <= 1.1 * settled and peak < 0.1 * VDD
    # 30% shorter, Q is not cleared, or a stage keeps the 1, at one level of CLK at least
    short = [reset_pulse(tmp_path, 0.7 * width, high, cell) for high in (False, True)]
    assert any(found is None or peak > 0.5 * VDD for found, peak in short)
