"""python -m juxtreg.bench.tau CELL : the resolution time constant of a flop's first stage, from a sweep of the data-to-clock offset."""

import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from juxtreg.bench.command import (BenchError, command_header, command_parser, command_run, ngspice_netlist,
                                   read_figures)
from juxtreg.char import spice
from juxtreg.char.spice import CharError


class TauError(BenchError):
    pass


@dataclass(frozen=True)
class Target:
    output: str             # net inside the cell, or an output port, whose rise is timed
    loop: tuple = ()        # the first stage's cross-coupled pair, (m, b)


CELLS = {
    "ju_sync2rn_1": Target("s1", ("m1", "b1")),
    "sg13g2_dfrbp_1": Target("Q"),
}

# stimulus (s), which ends long after the slowest resolution seen at ss
CLOCK_EDGE = 1e-9
RAMP = 40e-12
RESET_END = 0.2e-9
AFTER_EDGE = 3e-9
LOAD = 5e-15

# bisection: the earlier end must capture D and the later one miss it
EARLY, LATE = 200e-12, -100e-12
HALVINGS = 19

# sweep of the offset past the balance point, on the capturing side (s)
SWEEP_FROM, SWEEP_TO, SWEEP_POINTS = 5e-15, 50e-12, 13

# fit
BAND = 0.05
LEAST_STEADY = 5

# differential method
WINDOW_LOW, WINDOW_HIGH = 0.01, 0.3

# a femtosecond of offset moves the sampled node by tens of microvolts, which the default tolerances and truncation
# error do not resolve, so every run has them tightened. PWL corners are breakpoints, so a grid source holds the step
# to GRID around the CLK edge, where the master closes on the data, and MAX_STEP keeps the growth of the pair smooth.
GRID, GRID_BEFORE, GRID_AFTER, MAX_STEP = 0.25e-12, 80e-12, 60e-12, 1e-12
OPTIONS = "klu method=gear reltol=1e-5 abstol=1e-15 vntol=1e-7 chgtol=1e-18 trtol=1"

# a resolved output ends within this share of a rail
RAIL = 0.2

@dataclass
class Fit:
    tau: float
    first: int
    last: int               # the steady points are first..last of the sorted data, inclusive
    offsets: np.ndarray
    delays: np.ndarray


def fit(offsets, delays, band=BAND, least=LEAST_STEADY):
    """tau from delays against offsets past balance (s), in either order; the steady run of local slopes is fitted."""
    offsets, delays = np.asarray(offsets, float), np.asarray(delays, float)
    if offsets.shape != delays.shape or offsets.ndim != 1:
        raise TauError("the sweep's offsets and delays differ in number")
    if not (np.isfinite(offsets).all() and np.isfinite(delays).all()) or (offsets <= 0).any():
        raise TauError("the sweep holds an offset that is not positive, or a value that is not finite")
    order = np.argsort(offsets)
    offsets, delays = offsets[order], delays[order]
    logs = np.log(offsets)
    if (np.diff(logs) <= 0).any():
        raise TauError("the sweep repeats an offset")
    if len(offsets) < least:
        raise TauError(f"the sweep has {len(offsets)} points, fewer than the {least} that must be steady")
    slopes = np.diff(delays) / np.diff(logs)

    # longest run of slopes within the band of its own median; the smaller offsets win a tie
    best = None
    for first in range(len(slopes)):
        for last in range(len(slopes) - 1, first - 1, -1):
            if best and last - first <= best[1] - best[0]:
                break
            run = slopes[first:last + 1]
            middle = np.median(run)
            if middle < 0 and (np.abs(run - middle) <= band * abs(middle)).all():
                best = (first, last)
                break
    steady = 0 if best is None else best[1] - best[0] + 2
    if steady < least:
        raise TauError(f"only {steady} points of the sweep lie on a steady slope (within {band:.0%} of their median), "
                       f"fewer than {least}; local slopes {', '.join(f'{-value * 1e12:.3g}' for value in slopes)} ps")
    first, last = best[0], best[1] + 1
    slope = np.polyfit(logs[first:last + 1], delays[first:last + 1], 1)[0]
    return Fit(-slope, first, last, offsets, delays)


class Bench:
    def __init__(self, cell, netlist, header, vdd, folder, jobs=1):
        if cell not in CELLS:
            raise TauError(f"no bench for cell {cell}; known: {', '.join(CELLS)}")
        header = Path(header)
        if not header.is_file():
            raise TauError(f"header {header} is missing")
        self.cell, self.target, self.vdd, self.jobs = cell, CELLS[cell], vdd, jobs
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.netlist, ports = ngspice_netlist(netlist, cell, self.folder, [self.target.output, *self.target.loop])
        nodes = {"CLK": "clk", "D": "d", "RESET_B": "reset_b", "Q": "q", "Q_N": "q_n", "VDD": "vdd", "VSS": "0"}
        unknown = [port for port in ports if port.upper() not in nodes]
        if unknown:
            raise TauError(f"{cell} has ports {' '.join(unknown)} that the bench cannot drive or load")
        self.ports = [nodes[port.upper()] for port in ports]
        self.output = self.target.output.lower() if self.target.output.upper() in nodes else f"xdut.{self.target.output.lower()}"
        self.header = header.resolve()
        self.count = 0

    def deck(self, offset, cards):
        vdd, edge, half = self.vdd, CLOCK_EDGE, RAMP / 2
        data = edge - offset
        stop = edge + AFTER_EDGE
        grid = np.arange(edge - GRID_BEFORE, edge + GRID_AFTER, GRID)
        lines = [f"* tau bench of {self.cell}, D {offset * 1e12:.9f} ps before CLK", f".include {self.header}",
                 f".include {self.netlist}", f".option {OPTIONS}",
                 f"xdut {' '.join(self.ports)} {self.cell}",
                 f"vdd vdd 0 {vdd:g}",
                 f"vclk clk 0 pwl(0 0 {edge - half:.15g} 0 {edge + half:.15g} {vdd:g})",
                 f"vd d 0 pwl(0 0 {data - half:.15g} 0 {data + half:.15g} {vdd:g})",
                 f"vreset reset_b 0 pwl(0 0 {RESET_END:.15g} 0 {RESET_END + RAMP:.15g} {vdd:g})",
                 f"vgrid grid 0 pwl(0 0 {' '.join(f'{time:.15g} 0' for time in grid)})",
                 "rgrid grid 0 1k",
                 *(f"c{port} {port} 0 {LOAD:g}" for port in ("q", "q_n") if port in self.ports),
                 f".meas tran final find v({self.output}) at={stop:.15g}"]
        return lines + cards, stop

    def run(self, offset, cards=(), name=None):
        self.count += 1
        name = name or f"run{self.count}"
        lines, stop = self.deck(offset, list(cards))
        lines.append(f".tran 0.1p {stop:.15g} 0 {MAX_STEP:g}")
        try:
            return spice.simulate(self.folder, name, lines), name
        except CharError as error:
            raise TauError(str(error)) from None

    def resolves(self, offset):
        """Whether D is captured at this offset (s); an output left between the rails raises."""
        log, name = self.run(offset)
        final = read_figures(log, ["final"], f"{self.folder / name}.log")["final"]
        if final > (1 - RAIL) * self.vdd:
            return True
        if final < RAIL * self.vdd:
            return False
        raise TauError(f"{self.output} ends at {final:.4g} V with D {offset * 1e12:.6f} ps before CLK, resolved to neither rail")

    def bisect(self, early=EARLY, late=LATE, halvings=HALVINGS):
        """The offsets (s) just before and just after the balance point, the earlier capturing D."""
        ends = [self.resolves(early), self.resolves(late)]
        if ends[0] == ends[1]:
            raise TauError(f"the bisection's ends resolve alike ({self.output} = {int(ends[0])} with D {early * 1e12:g} ps "
                           f"and {late * 1e12:g} ps before CLK), so there is no balance point between them")
        if not ends[0]:
            raise TauError(f"{self.output} misses D {early * 1e12:g} ps before CLK and captures it {late * 1e12:g} ps before")
        for _ in range(halvings):
            middle = (early + late) / 2
            if self.resolves(middle):
                early = middle
            else:
                late = middle
        return early, late

    def delay(self, offset, name):
        """CLK to the output's rise, 50% to 50% (s)."""
        half = self.vdd / 2
        card = f".meas tran delay trig v(clk) val={half:g} rise=1 targ v({self.output}) val={half:g} rise=1"
        log, name = self.run(offset, [card], name)
        figures = read_figures(log, ["final", "delay"], f"{self.folder / name}.log")
        if figures["final"] < (1 - RAIL) * self.vdd:
            raise TauError(f"{self.output} does not rise with D {offset * 1e12:.6f} ps before CLK, on the capturing side")
        return figures["delay"]

    def sweep(self, balance, past):
        offsets = [balance + value for value in past]
        with ThreadPoolExecutor(self.jobs) as pool:
            return list(pool.map(self.delay, offsets, [f"sweep{index}" for index in range(len(offsets))]))

    def differential(self, offset):
        """tau (s) from the growth of v(b) - v(m) in one run, and the plateau value that is taken off."""
        m, b = (f"xdut.{net.lower()}" for net in self.target.loop)
        lines, stop = self.deck(offset, [])
        table = "differential.txt"
        lines += [".control", "set wr_singlescale", "set wr_vecnames", f"tran 0.1p {stop:.15g} 0 {MAX_STEP:g}",
                  f"wrdata {table} v({m}) v({b})", "quit", ".endc"]
        try:
            spice.simulate(self.folder, "differential", lines)
            time, columns = spice.read_table(self.folder / table, [f"v({m})", f"v({b})"], stop)
        except CharError as error:
            raise TauError(str(error)) from None
        return growth(time, columns[f"v({b})"] - columns[f"v({m})"])


def growth(time, difference, low=WINDOW_LOW, high=WINDOW_HIGH, start=CLOCK_EDGE):
    """tau (s) from ln |difference - plateau| against time, over the last rise from low to high volts after start.

    The balance point of the pair is not at equal voltages, because the NAND and the clocked inverter trip at different
    levels, so the plateau value (where the difference changes most slowly) is taken off before the logarithm."""
    after = time > start
    time, difference = time[after], difference[after]
    if len(time) < 3:
        raise TauError("the differential run ends before the clock edge")

    # the plateau is looked for only before the pair has gone half way to its rails
    swing = np.abs(difference)
    resolved = np.nonzero(swing >= swing.max() / 2)[0]
    if not len(resolved) or resolved[0] < 3:
        raise TauError("the differential resolves at the clock edge itself, with no plateau")
    rate = np.abs(np.gradient(difference[:resolved[0]], time[:resolved[0]]))
    middle = int(np.argmin(rate))
    plateau = difference[middle]
    size = np.abs(difference - plateau)[middle:]
    time = time[middle:]
    above = np.nonzero(size >= high)[0]
    if not len(above):
        raise TauError(f"the differential never grows {high * 1e3:g} mV past its plateau of {plateau * 1e3:.1f} mV")
    end = above[0]
    below = np.nonzero(size[:end] < low)[0]
    if not len(below):
        raise TauError(f"the differential is already {low * 1e3:g} mV past its plateau where it settles")
    begin = below[-1] + 1
    if end - begin < 5:
        raise TauError(f"the differential has {end - begin} samples between {low * 1e3:g} mV and {high * 1e3:g} mV")
    slope = np.polyfit(time[begin:end], np.log(size[begin:end]), 1)[0]
    if slope <= 0:
        raise TauError("the differential does not grow")
    return 1 / slope, plateau, time[begin], time[end - 1]


def measure(bench, say=print):
    early, late = bench.bisect()
    balance = (early + late) / 2
    say(f"balance_ps = {balance * 1e12:.6f}")
    say(f"bracket_fs = {(early - late) * 1e15:.4f}")
    past = np.geomspace(SWEEP_FROM, SWEEP_TO, SWEEP_POINTS)
    delays = bench.sweep(balance, past)
    result = fit(past, delays)
    for index, (offset, delay) in enumerate(zip(result.offsets, result.delays)):
        steady = "steady" if result.first <= index <= result.last else ""
        say(f"# offset past balance {offset * 1e15:12.3f} fs, delay {delay * 1e12:9.3f} ps {steady}")
    say(f"tau_ps = {result.tau * 1e12:.4f}")
    say(f"fit_from_fs = {result.offsets[result.first] * 1e15:.4g}")
    say(f"fit_to_fs = {result.offsets[result.last] * 1e15:.4g}")
    say(f"fit_points = {result.last - result.first + 1}")
    say(f"sweep_points = {len(past)}")
    if bench.target.loop:
        tau, plateau, begin, end = bench.differential(early)
        say(f"tau_diff_ps = {tau * 1e12:.4f}")
        say(f"diff_plateau_mv = {plateau * 1e3:.3f}")
        say(f"diff_window_ps = {(end - begin) * 1e12:.2f}")
    return result


def main(argv=None):
    options = command_parser("python -m juxtreg.bench.tau", __doc__, CELLS).parse_args(argv)

    def run():
        header, vdd = command_header(options)
        bench = Bench(options.cell, options.netlist, header, vdd, options.dir, options.jobs)
        measure(bench, lambda line: print(line, flush=True))

    return command_run("tau", run)


if __name__ == "__main__":
    sys.exit(main())
