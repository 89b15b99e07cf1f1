"""Liberty tables from the measured runs of one cell at one corner."""

import numpy as np

from juxtreg.char.cells import KIT_LOADS, NS, PF
from juxtreg.char.spice import CharError

PJ, PW = 1e-12, 1e-12


def arcs(cell, delay_runs):
    """{(arc, level): (delay table, transition table)} in ns, each entry the slowest of the slots that make that edge."""
    found = {}
    runs = sorted(delay_runs, key=lambda run: run["index"])
    for arc in cell.arcs:
        for level in arc.edges:
            delay, transition = np.zeros((len(runs), len(KIT_LOADS))), np.zeros((len(runs), len(KIT_LOADS)))
            for i, run in enumerate(runs):
                for j, rows in enumerate(run["rows"]):
                    edges = [row["edges"].get((arc.output, level)) for row in rows if row["tag"] == ("arc", arc.kind, arc.output, level)]
                    if not edges or None in edges:
                        raise CharError(f"{cell.name}: no {'rising' if level else 'falling'} edge of {arc.output} in a {arc.kind} slot "
                                        f"of the run at slew index {i}, load {KIT_LOADS[j]} pF")
                    delay[i, j] = max(edge[0] for edge in edges) / NS
                    transition[i, j] = max(edge[1] for edge in edges) / NS
            found[arc, level] = (delay, transition)
    return found


def output_power(cell, delay_runs, vdd):
    """{(output, related): {level: table}} of internal energy in pJ, the load's CV2 taken out of each rising edge."""
    found = {}
    runs = sorted(delay_runs, key=lambda run: run["index"])
    for related in cell.related():
        for output in cell.outputs:
            kinds = {arc.kind for arc in cell.arcs if arc.related == related and arc.output == output}

            def energies(rows, load, level):
                return [row["energy"] - level * load * PF * vdd ** 2 for row in rows
                        if row["tag"] and row["tag"][0] == "arc" and row["tag"][1] in kinds and row["tag"][2:] == (output, level)]

            tables = {}
            for level in (0, 1):
                if not energies(runs[0]["rows"][0], KIT_LOADS[0], level):
                    continue
                table = np.zeros((len(runs), len(KIT_LOADS)))
                for i, run in enumerate(runs):
                    for j, rows in enumerate(run["rows"]):
                        values = energies(rows, KIT_LOADS[j], level)
                        if not values:
                            raise CharError(f"{cell.name}: no energy of {output} from {related} in the run at slew index {i}")
                        table[i, j] = np.mean(values) / PJ
                tables[level] = table
            if tables:
                found[output, related] = tables
    return found


def _quiet(rows, pin, level, key):
    values = [row[key] for row in rows if row["tag"] == ("quiet", pin) and row["level"] == level and key in row]
    if not values:
        raise CharError(f"no quiet {'rise' if level else 'fall'} of {pin} was measured")
    return float(np.mean(values))


def input_power(cell, delay_runs, pin_runs):
    """{pin: {level: energy of each slew}} in pJ, with no output switching."""
    found = {}
    for pin in cell.inputs:
        own = next((run for run in pin_runs if run["pin"] == pin), None)
        if own:
            series = own["rows"]
        elif pin in cell.related():
            series = [run["rows"][0] for run in sorted(delay_runs, key=lambda run: run["index"])]
        else:
            raise CharError(f"{cell.name}: {pin} has neither a run of its own nor a slew axis in the delay runs")
        found[pin] = {level: [_quiet(rows, pin, level, "energy") / PJ for rows in series] for level in (0, 1)}
    return found


def capacitance(cell, delay_runs, pin_runs, vdd):
    """{pin: (rise, fall)} in pF, charge over swing at the first slew."""
    found = {}
    first = next(run for run in delay_runs if run["index"] == 0)
    for pin in cell.inputs:
        own = next((run for run in pin_runs if run["pin"] == pin), None)
        rows = own["rows"][0] if own else first["rows"][0]
        found[pin] = tuple(_quiet(rows, pin, level, "charge") / vdd / PF for level in (1, 0))
    return found


def leakage(found):
    return {when: float(np.mean(values)) / PW for when, values in found.items()}


def constraints(cell, searches):
    """{(timing_type, pin, edge): table in ns}: 2 by 2 over (constrained slew, related slew), or over the pin's slew for a pulse."""
    found = {}
    for race in cell.races:
        own = [entry for entry in searches if entry["race"] == race]
        if race.kind == "pulse":
            axis = cell.axis(race.related)
            slews = sorted(entry["related"] for entry in own)
            if slews != [axis[0], axis[-1]]:
                raise CharError(f"{cell.name}: the searches of {race.timing_type} of {race.pin} {'rise' if race.edge else 'fall'} "
                                f"are at slews {', '.join(f'{slew:g}' for slew in slews) or 'none'}, not at {axis[0]:g} and {axis[-1]:g} ns")
            found[race.timing_type, race.pin, race.edge] = np.array([[next(entry["value"] for entry in own if entry["related"] == slew) / NS
                                                                      for slew in slews]])
            continue
        pins, relateds = sorted({entry["slew"] for entry in own}), sorted({entry["related"] for entry in own})
        if len(pins) * len(relateds) != len(own) or not own:
            raise CharError(f"{cell.name}: the searches of {race.timing_type} of {race.pin} do not fill a table")
        table = np.zeros((len(pins), len(relateds)))
        for entry in own:
            table[pins.index(entry["slew"]), relateds.index(entry["related"])] = entry["value"] / NS
        found[race.timing_type, race.pin, race.edge] = table
    return found
