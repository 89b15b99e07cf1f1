"""Decks of parallel copies of one cell, each with its own stimulus, load and supply."""

from dataclasses import dataclass, field
from pathlib import Path

from juxtreg.char import spice
from juxtreg.char.cells import NS, ramp
from juxtreg.char.spice import CharError


@dataclass
class Copy:
    start: dict                      # pin: level before the first event
    events: list                     # (time of the 50% point, pin, level, slew), times in s
    loads: dict                      # output: farads
    node: dict = field(default_factory=dict)


def pwl(start, events, vdd, pin):
    """PWL points of one pin: a straight ramp centred on each event's time."""
    points, level, last = [(0.0, start * vdd)], start, 0.0
    for time, _, new, slew in sorted(event for event in events if event[1] == pin):
        if new == level:
            raise CharError(f"{pin} is set to {new} at {time:.4g} s, where it already is")
        begin, end = time - ramp(slew / NS) / 2, time + ramp(slew / NS) / 2
        if begin <= last:
            raise CharError(f"the edge of {pin} at {time:.4g} s starts before its last edge has ended")
        points += [(begin, level * vdd), (end, new * vdd)]
        level, last = new, end
    return " ".join(f"{time:.6g} {volts:.6g}" for time, volts in points)


def build(cell, netlist, corner, copies, stop, name, currents=(), options="", inner=()):
    """The deck's lines and its probes. currents names the input pins whose source current is written too, and inner
    the nets inside the cell that are written beside those that the cell watches."""
    ports = spice.subckt_ports(netlist, cell.name)
    known = set(cell.inputs) | set(cell.outputs) | {"VDD", "VSS"}
    if set(ports) != known:
        raise CharError(f"{netlist}: {cell.name} has ports {' '.join(ports)}, and the characteriser expects {' '.join(sorted(known))}")
    lines, probes = spice.header(corner, netlist) + [f".option {options}"] * bool(options), []
    for number, copy in enumerate(copies):
        copy.node = {pin: f"{pin.lower()}_{number}" for pin in [*cell.inputs, *cell.outputs, "VDD"]}
        copy.node["VSS"] = "0"
        lines.append(f"x{number} {' '.join(copy.node[port] for port in ports)} {cell.name}")
        lines.append(f"v{copy.node['VDD']} {copy.node['VDD']} 0 {corner.vdd:g}")
        for pin in cell.inputs:
            lines.append(f"v{copy.node[pin]} {copy.node[pin]} 0 pwl({pwl(copy.start[pin], copy.events, corner.vdd, pin)})")
        for pin in cell.outputs:
            lines.append(f"c{copy.node[pin]} {copy.node[pin]} 0 {copy.loads[pin]:.6g}")
        probes += [f"v({copy.node[pin]})" for pin in cell.outputs] + [f"i(v{copy.node['VDD']})"]
        probes += [f"v(x{number}.{node})" for node in dict.fromkeys([*cell.watch, *inner])]
        probes += [f"i(v{copy.node[pin]})" for pin in currents]
    step = stop / 2000
    lines += [".control", "set wr_singlescale", "set wr_vecnames", f"save {' '.join(probes)}",
              f"tran {step:.4g} {stop:.9g} 0 {max(step * 20, 20e-12):.4g}", f"wrdata {name}.txt {' '.join(probes)}", spice.USAGE, "quit", ".endc"]
    return lines, probes


def run(cell, netlist, corner, copies, stop, folder, name, currents=(), options="", inner=()):
    """{probe: wave} and the time, for every copy."""
    lines, probes = build(cell, netlist, corner, copies, stop, name, currents, options, inner)
    spice.simulate(folder, name, lines, len(copies))
    return spice.read_table(f"{folder}/{name}.txt", probes, stop)


# largest step of a search trial: the quiet nanoseconds before and after its edges need no finer one
TRIAL_STEP = 250e-12


class Bench:
    """One copy of the cell in a pipe session; each trial alters its sources and runs a transient."""

    def __init__(self, cell, netlist, corner, folder, name, options=""):
        self.cell, self.corner, self.folder, self.name = cell, corner, folder, name
        idle = Copy({pin: 0 for pin in cell.inputs}, [], {pin: 1e-15 for pin in cell.outputs})
        lines, self.probes = build(cell, netlist, corner, [idle], 1e-9, name, (), options)
        self.node = idle.node
        self.session = spice.Session(folder, name, lines[:lines.index(".control")])
        self.count = 0

    def trial(self, copy, stop):
        """{output: wave} and the time of one trial."""
        self.count += 1
        target = f"{self.name}_{self.count}.txt"
        lines = [f"alter @v{self.node[pin]}[pwl] = [ {pwl(copy.start[pin], copy.events, self.corner.vdd, pin)} ]" for pin in self.cell.inputs]
        lines += [f"alter c{self.node[pin]} = {copy.loads[pin]:.6g}" for pin in self.cell.outputs]
        lines += [f"tran {stop / 2000:.4g} {stop:.9g} 0 {TRIAL_STEP:.4g}", f"wrdata {target} {' '.join(self.probes)}", spice.USAGE, "destroy all"]
        self.session.command(lines)
        time, columns = spice.read_table(f"{self.folder}/{target}", self.probes, stop)
        Path(self.folder, target).unlink()
        found = {pin: columns[f"v({self.node[pin]})"] for pin in self.cell.outputs}
        return time, found | {node: columns[f"v(x0.{node})"] for node in self.cell.watch}

    def close(self):
        self.session.close()
