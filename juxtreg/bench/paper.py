"""python -m juxtreg.bench.paper CELL : the testbench of the dual-edge paper (section 4), power at a data activity and the least D-to-Q delay."""

import math
import os
import random
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from juxtreg.bench.command import (BenchError, Sessions, command_header, command_parser, command_run, flop_under_bench,
                                   read_figures)
from juxtreg.char import spice
from juxtreg.char.spice import CharError


class PaperError(BenchError):
    pass


@dataclass(frozen=True)
class Flop:
    period: float           # s
    edges: tuple            # clock edges that capture, "rise" and "fall"


SLOT = 1e-9
CELLS = {
    "ju_dedff_1": Flop(2 * SLOT, ("rise", "fall")),
    "sg13g2_dfrbp_1": Flop(SLOT, ("rise",)),
}

# stimulus
SLOTS, ACTIVITY, SEED = 200, 10, 19
LOAD = 20e-15
BUFFER = "sg13g2_buf_2"
RAMP = 50e-12               # ideal sources into the buffers
FIRST_EDGE = 1e-9
WARM = 4                    # clock edges before the measured window
DATA_AT = 0.5               # of a slot before the capturing edge
WINDOW_BEFORE = 0.6         # the window's slots begin this far before their edge, so each holds a D change and its capture
SAMPLE_AT = 0.9             # of a slot after the capturing edge, where Q is read
RAIL = 0.1                  # a read Q is within this share of VDD of a rail
STEP = 20e-12

# least D-to-Q: a coarse walk on a grid of the setup (D source edge ahead of the CLK source edge), then a golden section
SETUP_HIGH, SETUP_LOW, SETUP_STEP, SETUP_TOLERANCE = 500e-12, -100e-12, 50e-12, 1e-12
SETUP_START = 250e-12
DQ_WARM = 2

FIGURE = re.compile(r"(?m)^(\w+)\s*=\s*(\S+)")
GOLDEN = (math.sqrt(5) - 1) / 2


def stream(slots=SLOTS, activity=ACTIVITY, seed=SEED, start=0):
    """D of each slot: exactly round(slots * activity / 100) slots change it, drawn with a fixed seed."""
    if not 0 <= activity <= 100:
        raise PaperError(f"activity {activity}% is not between 0 and 100")
    changes = set(random.Random(seed).sample(range(slots), round(slots * activity / 100)))
    values, value = [], start
    for slot in range(slots):
        if slot in changes:
            value = 1 - value
        values.append(value)
    return values


def edge_time(index):
    return FIRST_EDGE + index * SLOT


def crossings(time, values, level, sense):
    """Times at which values cross level, rising (sense 'rise') or falling, by linear interpolation."""
    above = values > level
    if sense == "rise":
        where = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        where = np.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (level - values[where]) / (values[where + 1] - values[where])
    return time[where] + fraction * (time[where + 1] - time[where])


def read_values(time, q, samples, vdd, rail=RAIL):
    """Q at each sample time as 0 or 1; a level between the rails raises, naming the time."""
    levels = np.interp(samples, time, q)
    values = []
    for at, level in zip(samples, levels):
        if level >= (1 - rail) * vdd:
            values.append(1)
        elif level <= rail * vdd:
            values.append(0)
        else:
            raise PaperError(f"Q is {level:.3f} V at {at * 1e9:.3f} ns, at neither rail")
    return values


def compare(captured, data):
    """Slots whose captured value is not the stream's."""
    if len(captured) != len(data):
        raise PaperError(f"{len(captured)} values were read for {len(data)} slots")
    return [slot for slot, (got, wanted) in enumerate(zip(captured, data)) if got != wanted]


def golden_least(measure, low, high, tolerance=SETUP_TOLERANCE):
    """(x, f(x)) least over [low, high] for a function that is unimodal there; None counts as no value (a miss)."""
    def value(x):
        found = measure(x)
        return math.inf if found is None else found

    a, b = low, high
    c, d = b - GOLDEN * (b - a), a + GOLDEN * (b - a)
    fc, fd = value(c), value(d)
    while b - a > tolerance:
        if fc <= fd:
            b, d, fd = d, c, fc
            c = b - GOLDEN * (b - a)
            fc = value(c)
        else:
            a, c, fc = c, d, fd
            d = a + GOLDEN * (b - a)
            fd = value(d)
    return (c, fc) if fc <= fd else (d, fd)


def least(measure, high=SETUP_HIGH, low=SETUP_LOW, step=SETUP_STEP, tolerance=SETUP_TOLERANCE, jobs=1, start=SETUP_START):
    """(setup, value) of the least measure(setup): a walk on the grid from high down to low in steps, from the point
    nearest start to a lower neighbour until neither is lower, then a golden section between those neighbours. A walk
    that starts on a miss climbs to a capture first. A least at either end of the grid, or no capture above start,
    raises."""
    count = int(round((high - low) / step)) + 1
    setups = [high - index * step for index in range(count)]
    values = {}

    def fill(indices):
        wanted = [index for index in dict.fromkeys(indices) if 0 <= index < count and index not in values]
        with ThreadPoolExecutor(jobs) as pool:
            values.update(zip(wanted, pool.map(measure, [setups[index] for index in wanted])))

    def key(index):
        return math.inf if values[index] is None else values[index]

    # up from a miss to the first capture
    first = index = min(max(int(round((high - start) / step)), 0), count - 1)
    fill(range(index, index - jobs, -1))
    while values[index] is None:
        if index == 0:
            raise PaperError(f"no setup from {high * 1e12:g} ps down to {setups[first] * 1e12:g} ps is captured")
        index -= 1
        fill(range(index, index - jobs, -1))

    # down the slope to the least point of the grid
    while True:
        fill([index + 1, index - 1] if jobs > 1 else [index + 1])
        if index + 1 < count and key(index + 1) < key(index):
            index += 1
            continue
        fill([index - 1])
        if index > 0 and key(index - 1) < key(index):
            index -= 1
            continue
        break
    if index == 0 or index == count - 1:
        raise PaperError(f"the least D-to-Q of the sweep is at its end, {setups[index] * 1e12:g} ps of setup, "
                         f"so the sweep does not hold the minimum")
    setup, value = golden_least(measure, setups[index + 1], setups[index - 1], tolerance)
    if value > values[index]:
        setup, value = setups[index], values[index]
    return setup, value


def worst(cases):
    """(name, (setup, dq)) of the case with the greatest least D-to-Q."""
    if not cases:
        raise PaperError("no D-to-Q case was measured")
    return max(cases.items(), key=lambda item: item[1][1])


def equal_activity(activities, first, second):
    """Activity at which two power curves cross, by linear interpolation between the nearest points; None if they
    do not."""
    points = sorted(zip(activities, first, second))
    if len(points) < 2 or len({activity for activity, _, _ in points}) != len(points):
        raise PaperError("the activity sweep needs two or more distinct activities")
    for (low, a0, b0), (high, a1, b1) in zip(points, points[1:]):
        d0, d1 = a0 - b0, a1 - b1
        if d0 == 0:
            return low
        if d0 * d1 < 0:
            return low + (high - low) * d0 / (d0 - d1)
    last = points[-1]
    return last[0] if last[1] == last[2] else None


def buffer_netlist(folder):
    """The kit's buffer alone, so that a kit flop under test is not defined twice."""
    path = Path(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "spice", "sg13g2_stdcell.spice")
    if not path.is_file():
        raise PaperError(f"kit file {path} is missing, so the bench has no {BUFFER}")
    body = re.search(rf"(?ims)^\.subckt\s+{BUFFER}\s.*?^\.ends[^\n]*", path.read_text())
    if not body:
        raise PaperError(f"{path} has no subcircuit {BUFFER}")
    copy = Path(folder, f"{BUFFER}.spice")
    copy.write_text(body.group(0) + "\n")
    return copy


class Bench:
    def __init__(self, cell, netlist, header, vdd, folder, jobs=1):
        self.folder = Path(folder)
        self.header, self.netlist, self.ports = flop_under_bench(cell, CELLS, netlist, header, self.folder, ["CLK", "D", "Q"],
                                                                 "vdd_flop", PaperError)
        self.cell, self.flop, self.vdd, self.jobs = cell, CELLS[cell], vdd, jobs
        self.buffer = buffer_netlist(self.folder)
        self.sessions = Sessions(self.folder, "paper", self.deck())
        self.count = 0

    def clock_source(self):
        vdd, period = self.vdd, self.flop.period
        return f"vclk_in clk_in 0 pulse(0 {vdd:g} {FIRST_EDGE - RAMP / 2:.15g} {RAMP:g} {RAMP:g} {period / 2 - RAMP:.15g} {period:.15g})"

    def data(self, changes, start):
        """PWL points of the D source, which starts at start and toggles at the given source times (s)."""
        vdd, half = self.vdd, RAMP / 2
        points, level = ["0", f"{start * vdd:g}"], start
        for time in changes:
            points += [f"{time - half:.15g}", f"{level * vdd:g}"]
            level = 1 - level
            points += [f"{time + half:.15g}", f"{level * vdd:g}"]
        return " ".join(points)

    def deck(self):
        """Flop, buffers and sources; each run of a session sets the D source with alter."""
        vdd = self.vdd
        lines = [f"* paper bench of {self.cell}", f".include {self.header}", f".include {self.netlist}",
                 f".include {self.buffer.resolve()}",
                 f".option {spice.OPTIONS}",
                 f"xdut {' '.join(self.ports)} {self.cell}",
                 f"vflop vdd_flop 0 {vdd:g}",
                 *([f"vreset reset_b 0 {vdd:g}"] if "reset_b" in self.ports else []),
                 self.clock_source(),
                 f"vd_in d_in 0 pwl({self.data([], 0)})",

                 # each buffer's unloaded twin sees the same waveform on a supply of its own
                 f"vclk_buffer vdd_clk 0 {vdd:g}", f"vclk_free vdd_clk_free 0 {vdd:g}",
                 f"vd_buffer vdd_d 0 {vdd:g}", f"vd_free vdd_d_free 0 {vdd:g}",
                 f"xclk clk clk_in vdd_clk 0 {BUFFER}", f"xclk_free clk_free clk_in vdd_clk_free 0 {BUFFER}",
                 f"xd d d_in vdd_d 0 {BUFFER}", f"xd_free d_free d_in vdd_d_free 0 {BUFFER}",

                 f"vload q q_load 0", f"cload q_load 0 {LOAD:g}",
                 "bcharge charge 0 v=max(i(vload), 0)"]
        return lines

    def close(self):
        self.sessions.close()

    def simulate(self, name, title, changes, start, stop, vectors, measures=()):
        """What ngspice said in one run of D from start with changes (s) to stop (s), and the waves of vectors."""
        table = f"{name}.txt"
        lines = [f"echo {title}", f"alter @vd_in[pwl] = [ {self.data(changes, start)} ]", f"tran {STEP:g} {stop:.15g}",
                 *measures, f"wrdata {table} {' '.join(vectors)}", "destroy all"]
        try:
            said, _, where = self.sessions.run(lines, name)
            time, columns = spice.read_table(self.folder / table, vectors, stop)
        except CharError as error:
            raise PaperError(str(error)) from None
        return said, where, time, columns

    def power(self, data, start):
        """Power figures (W) over the window of len(data) slots, and the slots whose capture was wrong."""
        slots = len(data)
        changes, level = [], start
        for slot, value in enumerate(data):
            if value != level:
                changes.append(edge_time(WARM + slot) - DATA_AT * SLOT)
                level = value
        begin = edge_time(WARM) - WINDOW_BEFORE * SLOT
        end = begin + slots * SLOT
        stop = edge_time(WARM + slots - 1) + (SAMPLE_AT + 0.05) * SLOT
        supplies = ["vflop", "vclk_buffer", "vclk_free", "vd_buffer", "vd_free"]
        measures = [f"meas tran {source}_charge integ i({source}) from={begin:.15g} to={end:.15g}" for source in supplies]
        measures.append(f"meas tran load_charge integ v(charge) from={begin:.15g} to={end:.15g}")
        name = f"power{self.count}"
        self.count += 1
        said, where, time, columns = self.simulate(name, f"power over {slots} slots", changes, start, stop,
                                                   ["v(clk)", "v(d)", "v(q)"], measures)
        charges = read_figures(said, [f"{source}_charge" for source in supplies] + ["load_charge"], where)

        samples = [edge_time(WARM + slot) + SAMPLE_AT * SLOT for slot in range(slots)]
        captured = read_values(time, columns["v(q)"], samples, self.vdd)
        inside = (time >= begin) & (time <= end)
        rises = len(crossings(time[inside], columns["v(q)"][inside], self.vdd / 2, "rise"))
        expected = sum(1 for before, after in zip([start] + captured, captured) if after > before)

        def watts(charge):
            return -charge * self.vdd / (end - begin)

        figures = {
            "clk": watts(charges["vclk_buffer_charge"]) - watts(charges["vclk_free_charge"]),
            "data": watts(charges["vd_buffer_charge"]) - watts(charges["vd_free_charge"]),
            "flop": watts(charges["vflop_charge"]),
            "load": rises * LOAD * self.vdd ** 2 / (end - begin),
            "load_integrated": charges["load_charge"] * self.vdd / (end - begin),
        }
        figures["latch"] = figures["flop"] - figures["load"]
        figures["power"] = figures["clk"] + figures["data"] + figures["latch"]
        return figures, compare(captured, data), rises, expected

    def dq(self, d_sense, clock_sense, setup, name):
        """D-to-Q (s) with the D source edge setup (s) ahead of the CLK source edge, and the setup seen at the pins;
        None where Q does not follow D before the next clock edge."""
        edge = DQ_WARM + (0 if clock_sense == self.flop.edges[0] else 1)
        if len(self.flop.edges) == 1:
            edge = DQ_WARM
        start = 0 if d_sense == "rise" else 1
        at = edge_time(edge)
        stop = at + SAMPLE_AT * SLOT
        title = f"D {d_sense} {setup * 1e12:.3f} ps before CLK {clock_sense}"
        _, where, time, columns = self.simulate(name, title, [at - setup], start, stop, ["v(clk)", "v(d)", "v(q)"])
        half = self.vdd / 2
        d_edges = crossings(time, columns["v(d)"], half, d_sense)
        clock_edges = crossings(time, columns["v(clk)"], half, clock_sense)
        near = clock_edges[np.abs(clock_edges - at) < SLOT / 2]
        if len(d_edges) != 1 or len(near) != 1:
            raise PaperError(f"{where}: D crosses {len(d_edges)} times, CLK near its edge {len(near)} times")
        final = columns["v(q)"][-1]
        settled = final >= (1 - RAIL) * self.vdd if d_sense == "rise" else final <= RAIL * self.vdd
        q_edges = crossings(time, columns["v(q)"], half, d_sense)
        q_edges = q_edges[q_edges > d_edges[0]]
        if not settled or not len(q_edges):
            return None
        return q_edges[0] - d_edges[0], near[0] - d_edges[0]

    def least_dq(self, d_sense, clock_sense, say=None):
        seen = {}

        def measure(setup):
            key = round(setup * 1e15)
            if key not in seen:
                seen[key] = self.dq(d_sense, clock_sense, setup, f"dq_{d_sense}_{clock_sense}_{key}")
            found = seen[key]
            return None if found is None else found[0]

        setup, value = least(measure, jobs=self.jobs)
        pins = seen[round(setup * 1e15)][1]
        if say:
            say(f"# D {d_sense} at CLK {clock_sense}: least D-to-Q {value * 1e12:.2f} ps at a setup of {pins * 1e12:.2f} ps "
                f"at the pins, {len(seen)} runs")
        return pins, value


def measure(bench, activity=ACTIVITY, held=None, delay=True, say=print):
    try:
        return _measure(bench, activity, held, delay, say)
    finally:
        bench.close()


def _measure(bench, activity, held, delay, say):
    start = held if held is not None else 0
    data = [held] * SLOTS if held is not None else stream(SLOTS, activity, SEED, start)
    figures, wrong, rises, expected = bench.power(data, start)
    for name in ["clk", "data", "latch", "power"]:
        say(f"{name}_uw = {figures[name] * 1e6:.4f}")
    say(f"load_uw = {figures['load'] * 1e6:.4f}")
    say(f"load_integrated_uw = {figures['load_integrated'] * 1e6:.4f}")
    say(f"q_rises = {rises}")
    say(f"wrong_values = {len(wrong)}")
    if wrong:
        raise PaperError(f"{len(wrong)} of {len(data)} captured values differ from the stream, first in slot {wrong[0]}")
    if rises != expected:
        raise PaperError(f"Q rises {rises} times in the window, and the stream {expected} times")
    if not delay:
        return figures, None
    cases = {}
    for clock_sense in bench.flop.edges:
        for d_sense in ("rise", "fall"):
            cases[f"{d_sense}_{clock_sense}"] = bench.least_dq(d_sense, clock_sense, say)
    for name, (setup, value) in cases.items():
        say(f"dq_d{name}_ps = {value * 1e12:.3f}")
    name, (setup, value) = worst(cases)
    say(f"# worst case: D {name.replace('_', ' at CLK ')}")
    say(f"dq_ps = {value * 1e12:.3f}")
    say(f"setup_ps = {setup * 1e12:.3f}")
    say(f"pdp_fj = {figures['power'] * value * 1e15:.4f}")
    return figures, cases


def main(argv=None):
    parser = command_parser("python -m juxtreg.bench.paper", __doc__, CELLS)
    parser.add_argument("--activity", type=float, default=ACTIVITY, help="data activity in %% of the slots")
    parser.add_argument("--held", type=int, choices=[0, 1], help="hold D at this value (0%% activity)")
    parser.add_argument("--no-delay", action="store_true", help="power only, without the D-to-Q search")
    options = parser.parse_args(argv)

    def run():
        header, vdd = command_header(options)
        bench = Bench(options.cell, options.netlist, header, vdd, options.dir, options.jobs)
        measure(bench, options.activity, options.held, not options.no_delay, lambda line: print(line, flush=True))

    return command_run("paper", run)


if __name__ == "__main__":
    sys.exit(main())
