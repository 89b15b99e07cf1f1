"""python -m juxtreg.char CORNER OUT.lib CELL... : characterise the extracted cells at one corner and write their Liberty."""

import argparse
import itertools
import json
import multiprocessing
import os
import re
import sys
import time
from pathlib import Path

from juxtreg.char import cells as known
from juxtreg.char import libwrite, measure, spice, tables
from juxtreg.char.cells import KIT_LOADS
from juxtreg.char.spice import CharError

# searches in one ngspice session at most; a session holds those of one kind and pin, which share their guesses, or
# every pulse width of the cell
GROUP = 16


def area(lef, name):
    try:
        text = Path(lef).read_text()
    except OSError:
        raise CharError(f"LEF {lef} is missing") from None
    match = re.search(rf"MACRO\s+{re.escape(name)}\b.*?\bSIZE\s+([\d.]+)\s+BY\s+([\d.]+)", text, re.S)
    if not match:
        raise CharError(f"LEF {lef} gives no SIZE of {name}")
    return float(match[1]) * float(match[2])


def tasks(cell, corner, netlist, work):
    folder = Path(work, corner.name, cell.name)
    found = [("delay", cell.name, index, (cell, corner, netlist, folder / f"delay{index}", index)) for index in range(len(KIT_LOADS))]
    found += [("pin", cell.name, pin, (cell, corner, netlist, folder / f"pin_{pin}", pin)) for pin in cell.own_runs]
    found.append(("leakage", cell.name, None, (cell, corner, netlist, folder / "leakage")))
    groups = {}
    for race in cell.races:
        related_axis, pin_axis = cell.axis(race.related), cell.axis(race.pin)
        if race.kind == "pulse":
            points = [(slew, slew) for slew in (related_axis[0], related_axis[-1])]
        else:
            points = [(related, slew) for related in (related_axis[0], related_axis[-1]) for slew in (pin_axis[0], pin_axis[-1])]
        key = (race.kind,) if race.kind == "pulse" else (race.kind, race.pin)
        # a race that takes the values of others is searched in a session of its own once they are known
        key = ("after", race.timing_type, race.pin) if race.after else key
        groups.setdefault(key, []).append([(race, *point) for point in points])
    sessions = []
    for key, races in groups.items():
        # every race at one pair of slews before any at the next
        items = [item for point in itertools.zip_longest(*races) for item in point if item is not None]
        sessions += [(key[0] == "after", items[start:start + GROUP]) for start in range(0, len(items), GROUP)]
    for number, (later, items) in enumerate(sessions):
        found.append(("later" if later else "search", cell.name, number, (cell, corner, netlist, folder / f"search{number}", items)))
    return found


def waiting(task, results):
    """A later search with the values that its races take from the cell's searches done before it."""
    cell = task[3][0]
    entries = [entry for key, value in results.items() if key[0] == "search" and key[1] == cell.name for entry in value]
    return ("search", *task[1:3], (*task[3], measure.waited_on(cell, entries)))


def progress(corner, done, total, key, failed=False):
    kind, cell, index = key
    run = " ".join(str(part) for part in (cell, kind, index) if part is not None)
    return f"{corner.name}: {done} of {total} runs done ({run}{' failed' if failed else ''})"


def cell_line(corner, name, times):
    """The ngspice CPU of one cell at the corner, in all and by kind of run."""
    mine = [(key[0], cpu) for key, _, cpu, *_ in times if key[1] == name]
    kinds = {}
    for kind, cpu in mine:
        kinds[kind] = kinds.get(kind, 0.0) + cpu
    parts = ", ".join(f"{kind} {kinds[kind]:.1f} s" for kind in ("delay", "pin", "leakage", "search") if kind in kinds)
    return f"{corner.name}: {name} {sum(cpu for _, cpu in mine):.1f} s of ngspice CPU ({parts})"


def workers(text):
    try:
        count = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a whole number") from None
    if count < 1:
        raise argparse.ArgumentTypeError(f"must be 1 or more, not {count}")
    return count


def without_jobs(words):
    """The command's words less the worker count, which changes no figure, so a Liberty is the same on any machine."""
    kept, skip = [], False
    for word in words:
        if skip:
            skip = False
        elif word == "--jobs":
            skip = True
        elif not word.startswith("--jobs="):
            kept.append(word)
    return kept


def work(task):
    kind, _, _, arguments = task
    begin = time.process_time(), time.time()
    function = {"delay": measure.delay_run, "pin": measure.pin_run, "leakage": measure.leakage_run, "search": measure.search}[kind]
    try:
        result = function(*arguments)
    except CharError as error:
        return task[:3], None, f"{kind} run {task[2]} of {task[1]}: {error}", 0
    # ngspice runs as a child, so its time is the children's
    used = sum(os.times()[2:4])
    return task[:3], result, None, (time.time() - begin[1], used, dict(spice.spent))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m juxtreg.char")
    parser.add_argument("corner")
    parser.add_argument("out")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--netlists", default="build/extracted")
    parser.add_argument("--lef", default="build/lef")
    parser.add_argument("--work", default="build/char")
    parser.add_argument("--jobs", type=workers, default=os.cpu_count())
    options = parser.parse_args(argv)
    try:
        corner = spice.corner(options.corner)
        chosen = []
        for name in options.cells:
            if name not in known.CELLS:
                raise CharError(f"no characterisation is known for cell {name}; known: {', '.join(known.CELLS)}")
            netlist = Path(options.netlists, f"{name}.spice")
            if not netlist.exists():
                raise CharError(f"netlist {netlist} is missing (signoff extract writes it)")
            chosen.append((known.CELLS[name], netlist, area(Path(options.lef, f"{name}.lef"), name)))
        spice.find_ngspice()
        every = [task for cell, netlist, _ in chosen for task in tasks(cell, corner, netlist, options.work)]
        later = [task for task in every if task[0] == "later"]
        # searches first, as they take longest
        first = sorted((task for task in every if task[0] != "later"), key=lambda task: task[0] != "search")
        begin = time.time()
        results, failures, times = {}, [], []
        with multiprocessing.get_context("fork").Pool(options.jobs, maxtasksperchild=1) as pool:
            done = 0
            for stage in (first, later):
                if stage is later:
                    if failures:
                        break
                    stage = [waiting(task, results) for task in later]
                for key, result, error, spent in pool.imap_unordered(work, stage):
                    done += 1
                    print(progress(corner, done, len(every), key, bool(error)), flush=True)
                    if error:
                        failures.append(error)
                    else:
                        results[key] = result
                        times.append((key, *spent))
        if failures:
            raise CharError(f"{len(failures)} of {len(every)} runs failed:\n  " + "\n  ".join(sorted(failures)))
        text = libwrite.header(Path(options.out).stem, corner, f"python -m juxtreg.char {' '.join(without_jobs(argv or sys.argv[1:]))}")
        for cell, _, size in chosen:
            mine = {key: value for key, value in results.items() if key[1] == cell.name}
            delays = [value for key, value in mine.items() if key[0] == "delay"]
            pins = [value for key, value in mine.items() if key[0] == "pin"]
            searches = [entry for key, value in sorted(mine.items(), key=lambda item: str(item[0])) if key[0] == "search" for entry in value]
            leak = next(value for key, value in mine.items() if key[0] == "leakage")
            measured = {
                "arcs": tables.arcs(cell, delays),
                "output_power": tables.output_power(cell, delays, corner.vdd),
                "input_power": tables.input_power(cell, delays, pins),
                "capacitance": tables.capacitance(cell, delays, pins, corner.vdd),
                "leakage": tables.leakage(leak),
                "constraints": tables.constraints(cell, searches),
            }
            text += libwrite.cell_text(cell, size, measured)
        text.append("}")
        out = Path(options.out)
        out.parent.mkdir(parents=True, exist_ok=True)
        partial = out.with_name(out.name + ".partial")
        partial.write_text("\n".join(text) + "\n")
        partial.replace(out)
        report = Path(options.work, corner.name, "times.json")
        report.write_text(json.dumps([{"run": f"{key[0]} {key[1]} {key[2]}", "wall_s": round(wall, 2), "cpu_s": round(cpu, 2)} | counts
                                      for key, wall, cpu, counts in sorted(times, key=lambda row: str(row[0]))], indent=1) + "\n")
        found = [{"cell": key[1], "timing_type": entry["race"].timing_type, "pin": entry["race"].pin, "edge": entry["race"].edge,
                  "related_slew_ns": entry["related"], "pin_slew_ns": entry["slew"], "value_ns": round(entry["value"] / known.NS, 5),
                  "resolution_ps": round(entry["resolution"] * 1e12, 2), "trials": entry["trials"], "notes": entry["notes"]}
                 for key, value in sorted(results.items(), key=lambda item: str(item[0])) if key[0] == "search" for entry in value]
        Path(options.work, corner.name, "searches.json").write_text(json.dumps(found, indent=1) + "\n")
        for note in (note for entry in found for note in entry["notes"]):
            print(f"{corner.name}: {note}")
        for cell, _, _ in chosen:
            print(cell_line(corner, cell.name, times))
        cpu = sum(row[2] for row in times)
        print(f"{out}: {len(every)} runs, {time.time() - begin:.1f} s wall, {cpu:.1f} s of ngspice CPU on {options.jobs} workers")
    except CharError as error:
        print(f"juxtreg.char: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
