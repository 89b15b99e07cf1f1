"""python -m juxtreg.bench.reset_pulse CELL : a RESET_B pulse of the Liberty's least width, released at its recovery
before the next CLK edge, which must store a 1 as it does after a long reset."""

import os
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from juxtreg.bench.command import BenchError, command_header, command_parser, command_run, flop_under_bench
from juxtreg.char import libread, spice, waves
from juxtreg.char.cells import NS, ramp
from juxtreg.char.deck import pwl
from juxtreg.char.verilog import TIME_UNITS


class ResetPulseError(BenchError):
    pass


ROOT = Path(__file__).resolve().parents[2]
CELLS = ("ju_dedffrn_1",)
# the corners and their committed Liberty files, as signoff reads them
LIMITS = ROOT / "signoff" / "juxtreg.limits.toml"


@dataclass(frozen=True)
class Case:
    name: str
    clock: int              # CLK level through the pulse
    recovery: str           # timing type of RESET_B against the edge that follows


CASES = (Case("low", 0, "recovery_rising"), Case("high", 1, "recovery_falling"))

# stimulus times (s), each the 50% point of its edge
RELEASED = 0.2e-9          # the first reset ends
STORED = 1e-9              # the edge that stores the 1
RELEASE = 4e-9             # every pulse ends
LONG = 2e-9                # the reference's reset
AFTER = 2e-9               # the run goes on past the edge
LOAD = 5e-15

# after the short pulse at ss, Q of the extracted cell rises slowly, and with steps of 5 ps the run with CLK high
# rises to 0.84 V and falls back, where steps of 2 ps and under store the 1, so every run is held to 1 ps
STEP, MAX_STEP = 0.5e-12, 1e-12

# judgement, in shares of VDD and of the reference delay
CLEARED = 0.1
END = 0.1
PUSH_OUT = 0.10


@dataclass(frozen=True)
class Limits:
    width: float            # least RESET_B low width (s)
    reset_slew: float       # least RESET_B slew, 20% to 80% (s)
    recovery: dict          # {timing type: (recovery, least CLK slew)} (s)


# reading the Liberty

def liberty_of(liberty, corner):
    """The Liberty named, or else the committed one of the corner."""
    if liberty:
        return Path(liberty)
    if not corner:
        raise ResetPulseError("no Liberty: give --liberty or --corner, or set SIGNOFF_CORNER")
    libraries = liberties()
    if corner not in libraries:
        raise ResetPulseError(f"corner {corner} has no Liberty; the corners with one are {', '.join(libraries)}")
    return ROOT / libraries[corner]


def liberties(limits=LIMITS):
    """{corner: its one Liberty file} of the limits file's corners that name one."""
    try:
        corners = tomllib.loads(Path(limits).read_text()).get("corner", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ResetPulseError(f"limits file {limits} cannot be read: {error}") from None
    found = {}
    for corner in corners:
        files = corner.get("lib", [])
        if len(files) > 1:
            raise ResetPulseError(f"{limits}: corner {corner.get('name')} names {len(files)} Liberty files, not one")
        if files:
            found[corner["name"]] = files[0]
    return found


def least_entry(library, timing, name, axes, where):
    """The entry at the least slew of every axis, and those slews, in the library's unit."""
    try:
        table = libread.table(library, timing, name)
    except libread.LibertyError as error:
        raise ResetPulseError(str(error)) from None
    if table is None:
        raise ResetPulseError(f"{where} has no {name}")
    if len(table.shape) != axes:
        raise ResetPulseError(f"{table.where} has {len(table.shape)} index axes, not {axes}")
    for axis, index in enumerate(table.indices, 1):
        if index[0] != min(index):
            raise ResetPulseError(f"{table.where}: index_{axis} begins at {index[0]:g}, which is not its least slew {min(index):g}")
    return table.entry(*[0] * axes), [index[0] for index in table.indices]


def read_limits(path, cell=CELLS[0]):
    """The least RESET_B width and the recoveries of a cell, at the least slews, from a Liberty file; a missing
    cell, pin, timing group or table raises, naming it."""
    try:
        library = libread.read(path)
    except libread.LibertyError as error:
        raise ResetPulseError(str(error)) from None
    unit = library.get("time_unit", "1ns")
    if unit not in TIME_UNITS:
        raise ResetPulseError(f"{path}: time_unit {unit!r} is not one of {', '.join(TIME_UNITS)}")
    scale = TIME_UNITS[unit] * NS
    try:
        pin = libread.pin(libread.cell(library, cell), "RESET_B")
    except libread.LibertyError as error:
        raise ResetPulseError(f"{path}: {error}") from None

    def timing(related, kind):
        found = libread.timings(pin, related, kind)
        if not found:
            raise ResetPulseError(f"{path}: pin RESET_B of {cell} has no {kind} timing group related to {related}")
        if len(found) > 1:
            raise ResetPulseError(f"{path}: pin RESET_B of {cell} has {len(found)} {kind} timing groups related to {related}, not one")
        return found[0]

    where = f"{path}: pin RESET_B of {cell}"
    width, (reset_slew,) = least_entry(library, timing("RESET_B", "min_pulse_width"), "fall_constraint", 1,
                                       f"{where}, min_pulse_width,")
    recovery = {}
    for case in CASES:
        value, (slew, clock_slew) = least_entry(library, timing("CLK", case.recovery), "rise_constraint", 2,
                                                f"{where}, {case.recovery},")
        if slew != reset_slew:
            raise ResetPulseError(f"{where}: the least RESET_B slew of {case.recovery} is {slew:g}, and that of "
                                  f"min_pulse_width {reset_slew:g}; one ramp cannot serve both")
        recovery[case.recovery] = (value * scale, clock_slew * scale)
    return Limits(width * scale, reset_slew * scale, recovery)


# judgement

@dataclass(frozen=True)
class Capture:
    cleared: bool           # Q fell below CLEARED of VDD after the pulse began, and was low at the edge
    delay: float | None     # CLK to Q, 50% to 50% (s); None where Q did not rise past 50% after the edge
    held: bool              # Q ends within END of VDD


def wrong(pulse, reference, name="case"):
    """Whether a capture after the short pulse is wrong or late against that after a long reset. A reference that
    does not capture leaves nothing to compare, so it raises."""
    if not reference.cleared or reference.delay is None or not reference.held:
        raise ResetPulseError(f"{name}: the reference after a long reset does not clear Q and then store the 1, "
                              f"so the bench cannot judge the short pulse")
    return not pulse.cleared or pulse.delay is None or not pulse.held or pulse.delay > (1 + PUSH_OUT) * reference.delay


def capture_errors(cases):
    """Wrong or late captures among {name: (after the pulse, after a long reset)}."""
    return sum(wrong(pulse, reference, name) for name, (pulse, reference) in cases.items())


def why(pulse, reference):
    if not pulse.cleared:
        return "Q is not cleared before the edge"
    if pulse.delay is None:
        return "Q does not rise after the edge"
    if not pulse.held:
        return "Q does not stay high"
    return f"CLK to Q is {pulse.delay / reference.delay:.3f} times the reference"


# the bench

@dataclass(frozen=True)
class Run:
    name: str
    case: Case
    begin: float            # RESET_B falls (s)
    edge: float             # the CLK edge after the release (s)
    clock_slew: float


class Bench:
    def __init__(self, cell, netlist, header, vdd, folder):
        self.folder = Path(folder)
        self.header, self.netlist, self.ports = flop_under_bench(cell, CELLS, netlist, header, self.folder,
                                                                 ["CLK", "D", "RESET_B", "Q"], "vdd", ResetPulseError)
        self.cell, self.vdd = cell, vdd

    def runs(self, limits):
        found = []
        for case in CASES:
            recovery, clock_slew = limits.recovery[case.recovery]
            for suffix, width in (("", limits.width), ("_long", LONG)):
                found.append(Run(case.name + suffix, case, RELEASE - width, RELEASE + recovery, clock_slew))
        return found

    def sources(self, run, limits):
        """PWL points of CLK and RESET_B of one run."""
        clock = run.case.clock
        reset = [(RELEASED, "RESET_B", 1, limits.reset_slew), (run.begin, "RESET_B", 0, limits.reset_slew),
                 (RELEASE, "RESET_B", 1, limits.reset_slew)]
        edges = [(STORED, "CLK", clock, run.clock_slew), (run.edge, "CLK", 1 - clock, run.clock_slew)]
        return pwl(1 - clock, edges, self.vdd, "CLK"), pwl(0, reset, self.vdd, "RESET_B")

    def deck(self, runs, limits, stop, table, probes):
        lines = [f"* reset pulse bench of {self.cell}", f".include {self.header}", f".include {self.netlist}",
                 f".option {spice.OPTIONS}",
                 f"vdd vdd 0 {self.vdd:g}",
                 f"vd d 0 {self.vdd:g}"]
        for run in runs:
            nodes = [node if node in ("vdd", "d", "0") else f"{node}_{run.name}" for node in self.ports]
            clock, reset = self.sources(run, limits)
            lines += [f"x{run.name} {' '.join(nodes)} {self.cell}",
                      f"vclk_{run.name} clk_{run.name} 0 pwl({clock})",
                      f"vreset_{run.name} reset_b_{run.name} 0 pwl({reset})",
                      *(f"c{port}_{run.name} {port}_{run.name} 0 {LOAD:g}" for port in ("q", "q_n") if port in self.ports)]
        lines += [".control", "set wr_singlescale", "set wr_vecnames", f"save {' '.join(probes)}",
                  f"tran {STEP:g} {stop:.9g} 0 {MAX_STEP:g}", f"wrdata {table} {' '.join(probes)}", "quit", ".endc"]
        return lines

    def simulate(self, limits):
        """{run name: (run, capture)} of the four runs, from one deck."""
        runs = self.runs(limits)
        stop = max(run.edge for run in runs) + AFTER
        probes = [f"v({node}_{run.name})" for run in runs for node in ("clk", "reset_b", "q")]
        table = "reset_pulse.txt"
        spice.simulate(self.folder, "reset_pulse", self.deck(runs, limits, stop, table, probes))
        time, columns = spice.read_table(self.folder / table, probes, stop)

        found = {}
        for run in runs:
            q = columns[f"v(q_{run.name})"]
            before = run.begin - ramp(limits.reset_slew / NS) / 2
            if q[time <= before][-1] < (1 - END) * self.vdd:
                raise ResetPulseError(f"{run.name}: Q is not high when RESET_B falls, so the 1 was never stored and "
                                      f"the bench cannot judge the pulse")
            found[run.name] = (run, measure_capture(time, q, self.vdd, before, run.edge, ramp(run.clock_slew / NS)))
        return found


def measure_capture(time, q, vdd, begin, edge, clock_ramp):
    """The capture of one run, whose pulse begins at begin and whose CLK edge is at edge (s)."""
    start = edge - clock_ramp / 2
    inside = (time >= begin) & (time <= start)
    cleared = bool(inside.any()) and float(q[inside].min()) < CLEARED * vdd and q[inside][-1] < 0.5 * vdd
    rise = waves.first_after(time, q, 0.5 * vdd, True, start)
    return Capture(cleared, None if rise is None else rise - edge, bool(q[-1] >= (1 - END) * vdd))


def measure(bench, limits, say=print):
    say(f"width_ps = {limits.width * 1e12:.3f}")
    say(f"recovery_rise_ps = {limits.recovery['recovery_rising'][0] * 1e12:.3f}")
    say(f"recovery_fall_ps = {limits.recovery['recovery_falling'][0] * 1e12:.3f}")
    found = bench.simulate(limits)
    for name, (_, capture) in found.items():
        if capture.delay is not None:
            say(f"dq_{name}_ps = {capture.delay * 1e12:.2f}")
    cases = {case.name: (found[case.name][1], found[f"{case.name}_long"][1]) for case in CASES}
    errors = capture_errors(cases)
    for name, (pulse, reference) in cases.items():
        if wrong(pulse, reference, name):
            say(f"# CLK {name} through the pulse: {why(pulse, reference)}")
    say(f"capture_errors = {errors}")
    return errors, cases


def main(argv=None):
    parser = command_parser("python -m juxtreg.bench.reset_pulse", __doc__, CELLS)
    parser.add_argument("--liberty", help="Liberty whose RESET_B width and recoveries are taken, default the corner's")
    options = parser.parse_args(argv)

    def run():
        header, vdd = command_header(options)
        bench = Bench(options.cell, options.netlist, header, vdd, options.dir)
        limits = read_limits(liberty_of(options.liberty, options.corner or os.environ.get("SIGNOFF_CORNER")), options.cell)
        measure(bench, limits, lambda line: print(line, flush=True))

    return command_run("reset_pulse", run)


if __name__ == "__main__":
    sys.exit(main())
