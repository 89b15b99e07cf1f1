"""python -m juxtreg.bench.tau CELL : the resolution time constant of a flop's first stage, from a sweep of the data-to-clock offset."""

import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from juxtreg.bench.command import (PORT_NODES, BenchError, Sessions, command_header, command_parser, command_run,
                                   flop_under_bench, read_figures)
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

# a run stops once its output is within DECIDED of VDD, because the capture is then decided. A bisection run also
# stops once the supply current is under QUIET after the grid, because a loop between its levels draws far more
# (over 10 uA at ss, against 60 nA of leakage); a full run at the late end checks the misses judged so.
DECIDED = 0.05
QUIET = 1e-6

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
        target = CELLS.get(cell)
        nets = [target.output, *target.loop] if target else []
        self.folder = Path(folder)
        self.header, self.netlist, self.ports = flop_under_bench(cell, CELLS, netlist, header, self.folder, nets, "vdd", TauError)
        self.cell, self.target, self.vdd, self.jobs = cell, CELLS[cell], vdd, jobs
        name = self.target.output
        self.output = name.lower() if name.upper() in PORT_NODES else f"xdut.{name.lower()}"
        self.sessions = Sessions(self.folder, "tau", self.deck(EARLY))

    def data(self, offset):
        """PWL points of D, which rises offset (s) ahead of CLK."""
        at, half = CLOCK_EDGE - offset, RAMP / 2
        return f"0 0 {at - half:.15g} 0 {at + half:.15g} {self.vdd:g}"

    def deck(self, offset):
        """The circuit, with D placed at offset (s); each run of a session moves D with alter."""
        vdd, edge, half = self.vdd, CLOCK_EDGE, RAMP / 2
        grid = np.arange(edge - GRID_BEFORE, edge + GRID_AFTER, GRID)
        return [f"* tau bench of {self.cell}", f".include {self.header}", f".include {self.netlist}",
                f".option {OPTIONS}",
                f"xdut {' '.join(self.ports)} {self.cell}",
                f"vdd vdd 0 {vdd:g}",
                f"vclk clk 0 pwl(0 0 {edge - half:.15g} 0 {edge + half:.15g} {vdd:g})",
                f"vd d 0 pwl({self.data(offset)})",
                f"vreset reset_b 0 pwl(0 0 {RESET_END:.15g} 0 {RESET_END + RAMP:.15g} {vdd:g})",
                f"vgrid grid 0 pwl(0 0 {' '.join(f'{time:.15g} 0' for time in grid)})",
                "rgrid grid 0 1k",
                *(f"c{port} {port} 0 {LOAD:g}" for port in ("q", "q_n") if port in self.ports)]

    def close(self):
        self.sessions.close()

    def run(self, offset, commands=(), name=None, rise=True, quiet=False):
        """What ngspice said in one run with D offset (s) ahead of CLK, and where its log is. The run stops once the
        output is within DECIDED of VDD (rise) or the supply current is under QUIET (quiet)."""
        lines = [f"echo D {offset * 1e12:.9f} ps before CLK", f"alter @vd[pwl] = [ {self.data(offset)} ]"]
        if rise:
            lines.append(f"stop when v({self.output}) > {(1 - DECIDED) * self.vdd:.6g}")
        if quiet:
            lines.append(f"stop when time > {CLOCK_EDGE + GRID_AFTER:.15g} when i(vdd) > {-QUIET:g} when i(vdd) < {QUIET:g}")
        lines += [f"tran 0.1p {CLOCK_EDGE + AFTER_EDGE:.15g} 0 {MAX_STEP:g}",
                  f"let final = v({self.output})[length(v({self.output})) - 1]", "print final",
                  *commands, "destroy all", "delete all"]
        try:
            said, _, where = self.sessions.run(lines, name)
        except CharError as error:
            raise TauError(str(error)) from None
        return said, where

    def resolves(self, offset, full=False):
        """Whether D is captured at this offset (s), from a run that stops once decided or from a full run; an output
        left between the rails raises."""
        said, where = self.run(offset, rise=not full, quiet=not full)
        final = read_figures(said, ["final"], where)["final"]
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

        # no offset judged a miss is above the late end, so a miss there in a full run confirms them all
        if self.resolves(late, full=True):
            raise TauError(f"{self.output} captures D {late * 1e12:.6f} ps before CLK in a full run, where the bisection "
                           f"judged a miss once the supply was quiet")
        return early, late

    def delay(self, offset, name):
        """CLK to the output's rise, 50% to 50% (s)."""
        half = self.vdd / 2
        card = f"meas tran delay trig v(clk) val={half:g} rise=1 targ v({self.output}) val={half:g} rise=1"
        said, where = self.run(offset, [card], name)
        figures = read_figures(said, ["final", "delay"], where)
        if figures["final"] < (1 - RAIL) * self.vdd:
            raise TauError(f"{self.output} does not rise with D {offset * 1e12:.6f} ps before CLK, on the capturing side")
        return figures["delay"]

    def sweep(self, balance, past):
        offsets = [balance + value for value in past]
        with ThreadPoolExecutor(self.jobs) as pool:
            return list(pool.map(self.delay, offsets, [f"sweep{index}" for index in range(len(offsets))]))

    def differential(self, offset):
        """tau (s) from the growth of v(b) - v(m) in one run to the end, and the plateau value that is taken off."""
        m, b = (f"xdut.{net.lower()}" for net in self.target.loop)
        table = "differential.txt"
        self.run(offset, [f"wrdata {table} v({m}) v({b})"], "differential", rise=False)
        try:
            time, columns = spice.read_table(self.folder / table, [f"v({m})", f"v({b})"], CLOCK_EDGE + AFTER_EDGE)
        except CharError as error:
            raise TauError(str(error)) from None
        return growth(time, columns[f"v({b})"] - columns[f"v({m})"])


def growth(time, difference, low=WINDOW_LOW, high=WINDOW_HIGH, start=CLOCK_EDGE):
    """tau (s) from ln |difference - plateau| against time, over the last rise from low to high volts after start.

    The balance point of the pair is not at equal voltages, because the NAND and the clocked inverter trip at different
    levels, so the plateau value (where the difference changes most slowly) is taken off before the logarithm."""
    after = time > start
    time, difference = time[after], difference[after]

    # ngspice writes a point twice at a breakpoint, and a zero time step would make the rate not a number there
    kept = np.concatenate([[True], np.diff(time) > 0])
    time, difference = time[kept], difference[kept]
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
    try:
        return _measure(bench, say)
    finally:
        bench.close()


def _measure(bench, say):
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
