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


def simulate(folder, cell, ports, sources, stop, load=LOAD, inner=(), step=20e-12):
    lines = [f"* second simulation of {cell}", f".lib {spice.kit_file('models', 'cornerMOSlv.lib')} mos_tt",
             f".include {netlist(cell)}", ".temp 25", ".option klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15",
             f"vvdd vdd 0 {VDD}", f"x0 {' '.join('0' if port == 'VSS' else port.lower() for port in ports)} {cell}", f"cq q 0 {load}"]
    for pin, (start, points) in sources.items():
        text = " ".join(f"{time:.9g} {volts:.4g}" for time, volts in [(0, start * VDD), *points])
        lines.append(f"v{pin.lower()} {pin.lower()} 0 pwl({text})")
    probes = ["v(q)", "i(vvdd)", *(f"v(x0.{node})" for node in inner)]
    lines += [".control", "set wr_singlescale", "set wr_vecnames", f"tran 1p {stop:.9g} 0 {step:.6g}", f"wrdata out.txt {' '.join(probes)}",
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



# listed miss (tests/misses.md): D falls halfway through the pulse, within the first edge's hold time, so the 0 reaches
# Q through that edge's window and the width does not show that X recovers before the second edge
@pytest.mark.xfail(strict=True, reason="the CLK widths of the dual-edge flops do not take the 0 at the second edge")
@pytest.mark.parametrize("cell", list(PORTS))
@pytest.mark.parametrize("high", [True, False])
def test_dedff_pulse_width_takes_the_zero_at_the_second_edge(library, tmp_path, high, cell):
    width = entry(library, cell, "CLK", "min_pulse_width", "rise_constraint" if high else "fall_constraint", at=(0,))
    second = "falling_edge" if high else "rising_edge"
    fall = entry(library, cell, "Q", second, "cell_fall")
    _, down, _ = dedff_pulse(tmp_path, width, high, cell)
    assert down is not None and down >= 0.9 * fall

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


# ju_sync2rn_1: setup and hold of D, recovery and removal of RESET_B, judged by the first stage's output s1 as the search does

SYNC2RN = SYNCHRONISERS["ju_sync2rn_1"]
EDGES = (2e-9, 4e-9, 6e-9)
PERIOD = EDGES[1] - EDGES[0]
# every search ends 2 ps above a trial that failed; a trial 3 ps short leaves a picosecond for this deck's tolerances
SHORT = 3e-12


def sync_run(folder, data, release, count):
    """CLK rises at the first count of EDGES and stays high for half of PERIOD; D starts at data[0] and moves at each
    (time, level) after it; RESET_B rises at release. The time, s1 and Q until 1 ns after the last edge."""
    clock, moves = [], []
    for at in EDGES[:count]:
        clock = ramp(ramp(clock, at, 1), at + PERIOD / 2, 0)
    for at, level in data[1:]:
        moves = ramp(moves, at, level)
    sources = {"CLK": (0, clock), "D": (data[0], moves), "RESET_B": (0, ramp([], release, 1))}
    time, volts, _, (first,) = simulate(folder, "ju_sync2rn_1", SYNC2RN, sources, EDGES[count - 1] + 1e-9, inner=("s1",))
    return time, first, volts


def captured(time, first, output, at, level, reference):
    """Whether s1 takes level at the edge at at and Q at the next edge, each within 10% of its delay in reference (s1, Q),
    and Q ends within 10% of that rail."""
    stage = delay(time, first, at, level == 1)
    final = delay(time, output, at + PERIOD, level == 1)
    if stage is None or final is None:
        return False
    return bool(stage <= 1.1 * reference[0] and final <= 1.1 * reference[1] and abs(output[-1] - level * VDD) <= 0.1 * VDD)


def stays(time, volts, start, stop, level):
    """Whether the wave keeps within a quarter of VDD of level from start to stop."""
    inside = (time >= start) & (time <= stop)
    if not inside.any():
        raise spice.CharError(f"no sample between {start:.4g} s and {stop:.4g} s")
    return float(np.max(np.abs(volts[inside] - level * VDD))) < 0.25 * VDD


@pytest.fixture(scope="module")
def settled(tmp_path_factory):
    """The delays of s1 and Q with D steady at every edge: s1 rises at the first edge and Q at the second, s1 falls at the
    second and Q at the third."""
    time, first, volts = sync_run(tmp_path_factory.mktemp("settled"), [1, (EDGES[0] + PERIOD / 4, 0)], 1e-9, 3)
    found = {1: (delay(time, first, EDGES[0], True), delay(time, volts, EDGES[1], True)),
             0: (delay(time, first, EDGES[1], False), delay(time, volts, EDGES[2], False))}
    assert None not in found[0] + found[1], f"s1 or Q missed an edge with D steady: {found}"
    return found


def sync_data(kind, level, value):
    """The D moves of a setup or hold trial whose edge takes level, and the number of that edge. A trial that takes 0
    takes a 1 at the first edge, so that s1 must fall at the second."""
    if level == 1:
        number, before = 1, []
    else:
        number, before = 2, [(EDGES[0] + PERIOD / 4, 0)] if kind == "hold" else []
    at = EDGES[number - 1]
    if kind == "setup":
        return [1 - level, *before, (at - value, level)], number
    return [1, *before, (at + value, 1 - level)], number


@pytest.mark.parametrize("kind", ["setup", "hold"])
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_sync2rn_setup_and_hold(library, settled, tmp_path, kind, edge):
    value = entry(library, "ju_sync2rn_1", "D", f"{kind}_rising", f"{edge}_constraint")
    # a hold keeps the level that D leaves
    level = int((edge == "rise") == (kind == "setup"))
    data, number = sync_data(kind, level, value)
    assert captured(*sync_run(tmp_path, data, 1e-9, number + 1), EDGES[number - 1], level, settled[level])
    data, number = sync_data(kind, level, value - SHORT)
    assert not captured(*sync_run(tmp_path, data, 1e-9, number + 1), EDGES[number - 1], level, settled[level])


def test_sync2rn_recovery(library, settled, tmp_path):
    recovery = entry(library, "ju_sync2rn_1", "RESET_B", "recovery_rising", "rise_constraint")
    assert captured(*sync_run(tmp_path, [1], EDGES[0] - recovery, 2), EDGES[0], 1, settled[1])
    assert not captured(*sync_run(tmp_path, [1], EDGES[0] - recovery + SHORT, 2), EDGES[0], 1, settled[1])


def test_sync2rn_removal(library, settled, tmp_path):
    removal = entry(library, "ju_sync2rn_1", "RESET_B", "removal_rising", "rise_constraint")
    half = EDGE / 0.6 / 2
    time, first, volts = sync_run(tmp_path, [1], EDGES[0] + removal, 3)
    assert stays(time, first, EDGES[0] - half, EDGES[1] - half, 0)
    assert captured(time, first, volts, EDGES[1], 1, settled[1])
    # released 3 ps earlier, the first edge is taken
    time, first, volts = sync_run(tmp_path, [1], EDGES[0] + removal - SHORT, 3)
    assert not stays(time, first, EDGES[0] - half, EDGES[1] - half, 0)


# ju_dedffrn_1: leakage in the states that an operating point loses, each held by a transient

# an operating point with no node set settles with Q low in every state with Q high, and signoff's, seeded from its own
# walk, settled with Q high in CLK&D&RESET_B&!Q at ss
LOST = ("CLK&D&RESET_B&!Q", "!CLK&D&RESET_B&Q", "!CLK&!D&RESET_B&Q", "CLK&D&RESET_B&Q", "CLK&!D&RESET_B&Q")
WALK = (("RESET_B", 1, False), ("CLK", 1, False), ("D", 1, True), ("CLK", 0, True), ("D", 0, True), ("D", 1, False),
        ("CLK", 1, True), ("D", 0, True))
# the stack nodes below the latch settle over microseconds, and the mean over the last tenth of a 10 us hold is within
# 5% of that of a 40 us hold
HOLD = 10e-6


def held(folder, steps, hold):
    """Walk ju_dedffrn_1 from all inputs low through steps (pin, level, held), 1 ns a step, or hold for a held one.
    For each held step, the when of the state it reached and the mean supply power over the last tenth of its hold."""
    levels = {"CLK": 0, "D": 0, "RESET_B": 0}
    sources, at, windows = {pin: (0, []) for pin in levels}, 1e-9, []
    for pin, level, wait in steps:
        ramp(sources[pin][1], at, level)
        levels[pin] = level
        if wait:
            windows.append((dict(levels), at + 0.9 * hold, at + hold - 1e-9))
        at += hold if wait else 1e-9
    time, volts, supply = simulate(folder, "ju_dedffrn_1", PORTS["ju_dedffrn_1"], sources, at, step=0.2e-6)
    found = {}
    for state, start, stop in windows:
        level = float(np.interp(stop, time, volts))
        if 0.1 * VDD < level < 0.9 * VDD:
            raise spice.CharError(f"Q is at {level:.3g} V at {stop:.4g} s, the end of the hold of {state}")
        when = "&".join(("" if high else "!") + pin for pin, high in [*state.items(), ("Q", level > VDD / 2)])
        found[when] = VDD * waves.integral(time, supply, start, stop) / (stop - start)
    return found


@pytest.fixture(scope="module")
def lost(tmp_path_factory):
    return held(tmp_path_factory.mktemp("lost"), WALK, HOLD)


@pytest.mark.parametrize("when", LOST)
def test_dedffrn_leakage_of_a_lost_state(library, lost, when):
    stated = {group.get("when"): float(group.get("value")) * 1e-12
              for group in libread.cell(library, "ju_dedffrn_1").find("leakage_power")}
    assert when in stated and when in lost
    assert 1 / 1.1 <= lost[when] / stated[when] <= 1.1


# the helpers on made-up waves

def edge_wave(crossings, stop=8e-9):
    """A wave on a 1 ps grid that starts low and crosses VDD/2 at each of crossings in turn, by 10 ps ramps."""
    time = np.arange(int(round(stop / 1e-12)) + 1) * 1e-12
    volts, level = np.zeros_like(time), 0
    for at in crossings:
        share = np.clip((time - at) / 10e-12 + 0.5, 0, 1)
        volts = np.where(time >= at - 5e-12, (level + (1 - 2 * level) * share) * VDD, volts)
        level = 1 - level
    return time, volts


@pytest.mark.parametrize("part, excess, passed", [(0, 0.999, True), (0, 1.001, False), (1, 0.999, True), (1, 1.001, False)])
def test_captured_at_ten_percent_of_each_reference(part, excess, passed):
    reference = [100e-12, 150e-12]
    delays = [1.1 * reference[k] * (excess if k == part else 0.9) for k in (0, 1)]
    time, first = edge_wave([EDGES[0] + delays[0]])
    _, output = edge_wave([EDGES[1] + delays[1]])
    assert captured(time, first, output, EDGES[0], 1, reference) is passed


@pytest.mark.parametrize("end, passed", [(0.099, True), (0.101, False)])
def test_captured_needs_q_within_ten_percent_of_its_rail(end, passed):
    time, first = edge_wave([EDGES[0] + 90e-12])
    _, output = edge_wave([EDGES[1] + 90e-12])
    output[-1] = (1 - end) * VDD
    assert captured(time, first, output, EDGES[0], 1, (100e-12, 100e-12)) is passed


def test_captured_by_a_fall_and_never_by_a_missed_edge():
    time, first = edge_wave([1e-9, EDGES[1] + 90e-12])
    _, output = edge_wave([3e-9, EDGES[2] + 90e-12])
    output = np.where(time > EDGES[2] + 0.5e-9, 0.0, output)
    assert captured(time, first, output, EDGES[1], 0, (100e-12, 100e-12))
    assert not captured(time, first, output, EDGES[1], 1, (100e-12, 100e-12))
    assert not captured(time, np.zeros_like(time), output, EDGES[1], 0, (100e-12, 100e-12))


@pytest.mark.parametrize("bump, passed", [(0.249, True), (0.251, False)])
def test_stays_within_a_quarter_of_vdd(bump, passed):
    time = np.arange(0, 5e-9, 1e-12)
    volts = np.where(np.abs(time - 2.5e-9) < 20e-12, bump * VDD, 0.0)
    assert stays(time, volts, 2e-9, 3e-9, 0) is passed
    assert stays(time, VDD - volts, 2e-9, 3e-9, 1) is passed


def test_stays_names_a_window_without_samples():
    time = np.arange(0, 5e-9, 1e-12)
    with pytest.raises(spice.CharError, match="no sample between 6e-09 s and 7e-09 s"):
        stays(time, np.zeros_like(time), 6e-9, 7e-9, 0)


def test_sync_data_moves_d_on_the_right_side_of_the_edge():
    assert sync_data("setup", 1, 50e-12) == ([0, (EDGES[0] - 50e-12, 1)], 1)
    assert sync_data("setup", 0, 50e-12) == ([1, (EDGES[1] - 50e-12, 0)], 2)
    assert sync_data("hold", 1, -40e-12) == ([1, (EDGES[0] - 40e-12, 0)], 1)
    assert sync_data("hold", 0, 2e-12) == ([1, (EDGES[0] + PERIOD / 4, 0), (EDGES[1] + 2e-12, 1)], 2)


def made_up(level, bumps=()):
    """A stand-in for simulate: Q steady at level, and 1 nA from the supply with 1 uA for 10 ns at each time of bumps."""
    def run(folder, cell, ports, sources, stop, **options):
        time = np.linspace(0, stop, int(round(stop / 0.1e-9)) + 1)
        supply = np.full_like(time, 1e-9)
        for at in bumps:
            supply = np.where((time >= at) & (time <= at + 10e-9), 1e-6, supply)
        return time, np.full_like(time, level * VDD), supply
    return run


@pytest.mark.parametrize("offset, counted", [(-10.2e-9, False), (0.2e-9, True)])
def test_held_averages_the_last_tenth_of_each_hold(monkeypatch, tmp_path, offset, counted):
    # D rises at 2 ns and is held for 1 us, so the window runs from 902 ns to 1001 ns
    monkeypatch.setitem(globals(), "simulate", made_up(0, [902e-9 + offset]))
    found = held(tmp_path, [("RESET_B", 1, False), ("D", 1, True)], 1e-6)
    assert list(found) == ["!CLK&D&RESET_B&!Q"]
    assert (found["!CLK&D&RESET_B&!Q"] > 2 * VDD * 1e-9) is counted


@pytest.mark.parametrize("offset, counted", [(-10.2e-9, True), (0.2e-9, False)])
def test_held_window_ends_a_nanosecond_before_the_next_step(monkeypatch, tmp_path, offset, counted):
    monkeypatch.setitem(globals(), "simulate", made_up(0, [1001e-9 + offset]))
    found = held(tmp_path, [("RESET_B", 1, False), ("D", 1, True)], 1e-6)
    assert (found["!CLK&D&RESET_B&!Q"] > 2 * VDD * 1e-9) is counted


@pytest.mark.parametrize("level, when", [(0.099, "CLK&!D&!RESET_B&!Q"), (0.901, "CLK&!D&!RESET_B&Q"), (0.101, None), (0.899, None)])
def test_held_names_q_only_near_a_rail(monkeypatch, tmp_path, level, when):
    monkeypatch.setitem(globals(), "simulate", made_up(level))
    if when is None:
        with pytest.raises(spice.CharError, match=r"Q is at .* V at .* s, the end of the hold of \{'CLK': 1, 'D': 0, 'RESET_B': 0\}"):
            held(tmp_path, [("CLK", 1, True)], 1e-6)
    else:
        assert list(held(tmp_path, [("CLK", 1, True)], 1e-6)) == [when]


RUNS = {"sync_run": lambda folder: sync_run(folder, [1], 1e-9, 1),
        "held": lambda folder: held(folder, [("CLK", 1, True)], 1e-6)}


@pytest.mark.parametrize("run", list(RUNS))
def test_missing_netlist_is_named(monkeypatch, tmp_path, run):
    monkeypatch.setitem(globals(), "ROOT", tmp_path)
    with pytest.raises(AssertionError, match=f"{tmp_path}/build/extracted/ju_.*.spice is missing; make extract writes it"):
        RUNS[run](tmp_path)


@pytest.mark.parametrize("run", list(RUNS))
def test_garbled_ngspice_output_is_named(monkeypatch, tmp_path, run):
    def garbled(folder, name, lines):
        Path(folder, "out.txt").write_text("time v(q) i(vvdd)\n0 1.2\n")
    monkeypatch.setattr(spice, "simulate", garbled)
    with pytest.raises(spice.CharError, match=f"{tmp_path}/out.txt: "):
        RUNS[run](tmp_path)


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
