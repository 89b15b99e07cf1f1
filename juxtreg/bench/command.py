"""What the project's command benches share: options that default to what signoff sets, a header of the kit's corner,
the netlist copy that ngspice reads, and the figures that ngspice prints."""

import argparse
import itertools
import math
import os
import re
import resource
import sys
from contextlib import contextmanager
from pathlib import Path

from juxtreg.char import spice
from juxtreg.char.spice import CharError


class BenchError(CharError):
    pass


FIGURE = re.compile(r"(?m)^(\w+)\s*=\s*(\S+)")


def read_figures(log, names, where):
    """{name: value} of the measures that ngspice printed; a missing, repeated or garbled one raises, naming it."""
    found = {}
    for name, value in FIGURE.findall(log):
        found.setdefault(name.lower(), []).append(value)
    figures = {}
    for name in names:
        values = found.get(name)
        if not values:
            raise BenchError(f"{where}: ngspice printed no {name}")
        if len(values) > 1:
            raise BenchError(f"{where}: ngspice printed {name} {len(values)} times")
        try:
            figures[name] = float(values[0])
        except ValueError:
            raise BenchError(f"{where}: ngspice printed {name} = {values[0]}, not a number") from None
        if not math.isfinite(figures[name]):
            raise BenchError(f"{where}: ngspice printed {name} = {values[0]}")
    return figures


def ngspice_netlist(netlist, cell, folder, nets):
    """A copy of the netlist that ngspice reads, with the nets that the bench probes checked; its ports."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise BenchError(f"netlist {netlist} is missing")
    text = netlist.read_text()
    body = re.search(rf"(?ims)^\.subckt\s+{re.escape(cell)}\s+([^\n]*)\n(.*?)^\.ends", text)
    if not body:
        raise BenchError(f"netlist {netlist} has no subcircuit {cell}")
    for net in nets:
        if not re.search(rf"(?im)(?<![\w.])({re.escape(net)})(?![\w.])", body.group(1) + "\n" + body.group(2)):
            raise BenchError(f"netlist {netlist}: {cell} has no net {net}")

    # the kit's devices are subcircuits, so a schematic's M cards become instances
    copy = Path(folder, f"{cell}.spice")
    copy.write_text(re.sub(r"(?im)^m(\S+)\s", r"XM\1 ", text))
    return copy, body.group(1).split()


class Sessions:
    """ngspice sessions of one circuit, each of which loads the models once and then runs many transients; a sweep
    gets one for each of its threads."""

    def __init__(self, folder, name, lines):
        self.folder, self.name, self.lines = Path(folder), name, lines
        self.opened, self.idle = [], []
        self.numbers = itertools.count(1)

    @contextmanager
    def session(self):
        try:
            session = self.idle.pop()
        except IndexError:
            session = spice.Session(self.folder, f"{self.name}{len(self.opened) + 1}", self.lines)
            self.opened.append(session)
        try:
            yield session
        finally:
            self.idle.append(session)

    def run(self, lines, name=None):
        """What ngspice said to the lines of one run, the run's name and where its log is."""
        name = name or f"run{next(self.numbers)}"
        with self.session() as session:
            try:
                said = session.command([f"echo {name}", *lines])
            except CharError as error:
                raise BenchError(f"{name}: {error}") from None
            return "".join(said), name, f"{name} in {session.log}"

    def close(self):
        for session in self.opened:
            session.close()
        self.opened, self.idle = [], []


# nodes of a flop's signal ports under the command benches
PORT_NODES = {"CLK": "clk", "D": "d", "RESET_B": "reset_b", "Q": "q", "Q_N": "q_n", "VSS": "0"}


def flop_under_bench(cell, known, netlist, header, folder, nets, supply, error):
    """(header, netlist copy, nodes of the cell's ports in their order) of a flop that a bench runs; an unknown cell,
    a missing header or netlist, or a port that the bench cannot drive or load raises error, naming it."""
    if cell not in known:
        raise error(f"no bench for cell {cell}; known: {', '.join(known)}")
    header = Path(header)
    if not header.is_file():
        raise error(f"header {header} is missing")
    Path(folder).mkdir(parents=True, exist_ok=True)
    copy, ports = ngspice_netlist(netlist, cell, folder, nets)
    nodes = PORT_NODES | {"VDD": supply}
    unknown = [port for port in ports if port.upper() not in nodes]
    if unknown:
        raise error(f"{cell} has ports {' '.join(unknown)} that the bench cannot drive or load")
    return header.resolve(), copy, [nodes[port.upper()] for port in ports]


def standalone_header(folder, name):
    corner = spice.corner(name)
    path = Path(folder, "header.spice")
    path.write_text("\n".join([f"* {name}", f".lib {spice.kit_file('models', 'cornerMOSlv.lib')} {corner.process}",
                               f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}"]) + "\n")
    return path, corner.vdd


def command_parser(prog, doc, cells):
    """Options of a command bench, which default to what signoff sets."""
    parser = argparse.ArgumentParser(prog=prog, description=doc.split(":", 1)[1].strip())
    parser.add_argument("cell", help=", ".join(cells))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"), help="default $SIGNOFF_NETLIST")
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"), help="default $SIGNOFF_HEADER")
    parser.add_argument("--corner", help="write a header from the kit's corner (tt, ss) in place of --header")
    parser.add_argument("--vdd", type=float, default=float(os.environ["SIGNOFF_VDD"]) if os.environ.get("SIGNOFF_VDD") else None)
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"), help="work folder, default $SIGNOFF_DIR")
    parser.add_argument("--jobs", type=int, default=1, help="ngspice runs at once in a sweep")
    return parser


def command_header(options):
    """(header, vdd) from the options, with the work folder made; a missing one raises, naming the option."""
    if not options.dir:
        raise CharError("no work folder: give --dir or set SIGNOFF_DIR")
    if not options.netlist:
        raise CharError("no netlist: give --netlist or set SIGNOFF_NETLIST")
    Path(options.dir).mkdir(parents=True, exist_ok=True)
    header, vdd = options.header, options.vdd
    if options.corner:
        header, vdd = standalone_header(options.dir, options.corner)
        vdd = options.vdd or vdd
    if not header:
        raise CharError("no header: give --header or --corner, or set SIGNOFF_HEADER")
    if not vdd:
        raise CharError("no supply: give --vdd or set SIGNOFF_VDD")
    spice.find_ngspice()
    return header, vdd


def command_run(name, run):
    """Exit status of run(); a failure goes to stderr, and the CPU of the ngspice runs is printed last."""
    try:
        run()
    except CharError as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {used.ru_utime + used.ru_stime:.1f}")
    return 0
