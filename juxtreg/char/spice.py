"""ngspice runs of extracted cells, one thread a run, in a folder of their own."""

import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np


class CharError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    slot_ns: float
    slot_ns_per_pf: float


# the kit's typical and slow Liberty corners
# every event of a run is given slot_ns, and slot_ns_per_pf more for each pF of its largest load, to switch and settle
CORNERS = {
    "tt": Corner("tt", "mos_tt", 1.2, 25, 2.0, 16.0),
    "ss": Corner("ss", "mos_ss", 1.08, 125, 3.0, 24.0),
}

MISSING = "ngspice is not on the PATH, so no cell can be simulated"

# tight charge and truncation tolerances: the defaults let the step run over a 20 ps edge at femtofarad nodes
OPTIONS = "klu method=gear reltol=1e-3 chgtol=1e-15 trtol=0.3"

# ngspice's counts, printed by this command after each run; the iterations include those of the operating point
USAGE = "rusage totiter accept rejected"
COUNTS = {"iterations": "Total iterations", "accepted": "Accepted timepoints", "rejected": "Rejected timepoints"}
# the counts of every run of this process, which is one task of the characteriser; the device evaluations, and so
# the CPU time, follow the iterations times the copies of the cell in the deck
spent = dict.fromkeys([*COUNTS, "copy_iterations"], 0)


def corner(name):
    try:
        return CORNERS[name]
    except KeyError:
        raise CharError(f"unknown corner {name!r}; known: {', '.join(CORNERS)}") from None


def find_ngspice():
    if not shutil.which("ngspice"):
        raise CharError(MISSING)


def kit_file(*parts):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise CharError("PDK_ROOT is not set, so the kit's device models cannot be found")
    path = Path(root, "ihp-sg13g2", "libs.tech", "ngspice", *parts)
    if not path.exists():
        raise CharError(f"kit file {path} is missing")
    return path


def header(corner_, netlist):
    netlist = Path(netlist)
    if not netlist.exists():
        raise CharError(f"netlist {netlist} is missing (make extract writes it)")
    return [
        f"* {netlist.name} at {corner_.name}, {corner_.vdd:g} V, {corner_.temp:g} C",
        f".lib {kit_file('models', 'cornerMOSlv.lib')} {corner_.process}",
        f".include {netlist.resolve()}",
        f".temp {corner_.temp:g}",
        f".option {OPTIONS}",
    ]


def subckt_ports(netlist, cell):
    text = Path(netlist).read_text()
    match = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+([^\n]*)$", text, re.M | re.I)
    if not match:
        raise CharError(f"netlist {netlist} has no subcircuit {cell}")
    return match.group(1).split()


def inner_nodes(netlist, cell):
    """Nets of the subcircuit that are not its ports."""
    text = Path(netlist).read_text()
    body = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+([^\n]*)\n(.*?)^\.ends", text, re.M | re.I | re.S)
    if not body:
        raise CharError(f"netlist {netlist} has no subcircuit {cell}")
    ports, nodes = set(body.group(1).split()), []
    for line in body.group(2).split("\n"):
        words = line.split()
        if not words or words[0][0] in "*+.":
            continue
        count = {"x": 4, "m": 4, "c": 2, "r": 2}.get(words[0][0].lower())
        if count is None:
            raise CharError(f"netlist {netlist}: cannot read the element {words[0]}")
        nodes += [word for word in words[1:1 + count] if word not in ports and word not in nodes and word != "0"]
    return nodes


def read_point(path, names):
    """The values of an operating point written by wrdata, as {name: value}."""
    path = Path(path)
    try:
        heading, *rows = [line.split() for line in path.read_text().split("\n") if line.strip()]
    except (OSError, ValueError):
        raise CharError(f"ngspice wrote no operating point {path}") from None
    if [word.lower() for word in heading[1:]] != [name.lower() for name in names] or len(rows) != 1 or len(rows[0]) != len(heading):
        raise CharError(f"{path}: not one row of {' '.join(names[:4])}...")
    try:
        values = [float(word) for word in rows[0][1:]]
    except ValueError:
        raise CharError(f"{path}: unreadable value in {' '.join(rows[0][:4])}...") from None
    return dict(zip(names, values))


def usage(text):
    """The last counts that rusage printed in text, or None."""
    found = {}
    for key, label in COUNTS.items():
        values = re.findall(rf"^\s*{label}\s*=\s*(\d+)\s*$", text, re.M)
        if not values:
            return None
        found[key] = int(values[-1])
    return found


def count(found, copies=1):
    for key, value in (found or {}).items():
        spent[key] += value
    spent["copy_iterations"] += copies * (found or {}).get("iterations", 0)


def spiceinit(folder):
    osdi = kit_file("osdi", "psp103.osdi")
    Path(folder, ".spiceinit").write_text(f"set num_threads=1\nset ng_nomodcheck\nosdi '{osdi}'\n")


def simulate(folder, name, lines, copies=1):
    """Run the deck in folder, which holds copies of the cell; return the log text. A failed or aborted run raises,
    naming the log."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    deck, log = folder / f"{name}.sp", folder / f"{name}.log"
    deck.write_text("\n".join(lines) + "\n.end\n")
    with open(log, "w") as stream:
        try:
            done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=stream, stderr=subprocess.STDOUT,
                                  env=dict(os.environ, OMP_NUM_THREADS="1"))
        except FileNotFoundError:
            raise CharError(MISSING) from None
    text = log.read_text(errors="replace")
    trouble = re.search(r"(?im)^.*(error|timestep too small|aborted|singular matrix|no such vector|failed).*$", text)
    if done.returncode or trouble:
        raise CharError(f"ngspice failed on {deck}: {trouble.group(0).strip() if trouble else f'exit {done.returncode}'} (see {log})")
    count(usage(text), copies)
    return text


def read_table(path, names, until):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, as {name: array}, and the time."""
    path = Path(path)
    try:
        lines = path.read_text().split("\n")
    except OSError:
        raise CharError(f"ngspice wrote no output {path}") from None
    heading = lines[0].split()
    wanted = ["time", *names]
    if [word.lower() for word in heading] != [word.lower() for word in wanted]:
        raise CharError(f"{path}: columns {' '.join(heading[:6])}... are not {' '.join(wanted[:6])}...")
    rows = [line.split() for line in lines[1:] if line.strip()]
    if any(len(row) != len(wanted) for row in rows) or len(rows) < 2:
        raise CharError(f"{path}: rows of unequal length, or fewer than two")
    try:
        data = np.array(rows, float)
    except ValueError as error:
        raise CharError(f"{path}: unreadable value ({error})") from None
    if data.ndim != 2:
        raise CharError(f"{path}: rows of unequal length, or fewer than two")
    if not np.isfinite(data).all():
        raise CharError(f"{path}: holds a value that is not finite")
    if np.any(np.diff(data[:, 0]) < 0):
        raise CharError(f"{path}: time does not rise")
    if data[-1, 0] < until * (1 - 1e-6):
        raise CharError(f"{path}: ends at {data[-1, 0]:.4g} s, before {until:.4g} s")
    return data[:, 0], {name: data[:, k + 1] for k, name in enumerate(names)}


class Session:
    """One ngspice process in pipe mode, which loads the models once and runs many transients."""

    def __init__(self, folder, name, lines):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        spiceinit(self.folder)
        self.log = self.folder / f"{name}.log"
        (self.folder / f"{name}.sp").write_text("\n".join(lines) + "\n.end\n")
        self.stream = open(self.log, "w")
        try:
            self.process = subprocess.Popen(["ngspice", "-p", f"{name}.sp"], cwd=self.folder, stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                            stderr=subprocess.STDOUT, text=True, bufsize=1, env=dict(os.environ, OMP_NUM_THREADS="1"))
        except FileNotFoundError:
            self.stream.close()
            raise CharError(MISSING) from None
        self.count = 0
        # rusage counts from the start of the session
        self.counts = None
        self.command(["set wr_singlescale", "set wr_vecnames"])

    def command(self, lines):
        """Send lines and wait for them to finish; a line of ngspice that reports trouble raises."""
        self.count += 1
        token = f"juxtreg_done_{self.count}"
        self.process.stdin.write("\n".join([*lines, f"echo {token}"]) + "\n")
        self.process.stdin.flush()
        said = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                self.close()
                raise CharError(f"ngspice stopped during {lines[-1]!r} (see {self.log})")
            self.stream.write(line)
            if line.strip().endswith(token) and not line.lstrip().startswith("ngspice"):
                break
            said.append(line)
        trouble = [line.strip() for line in said if re.search(r"(?i)error|timestep too small|aborted|singular matrix|failed", line)]
        if trouble:
            raise CharError(f"ngspice: {trouble[0]} (see {self.log})")
        self.counts = usage("".join(said)) or self.counts
        return said

    def close(self):
        count(self.counts)
        self.counts = None
        if self.process.poll() is None:
            self.process.stdin.write("quit\n")
            self.process.stdin.flush()
            self.process.wait()
        self.stream.close()
