"""The runs of one cell at one corner: delay tables, pin runs, leakage and constraint searches."""

import numpy as np

from juxtreg.char import deck, races, spice, waves
from juxtreg.char.cells import KIT_LOADS, NS, PF, QUICK, ramp
from juxtreg.char.deck import Copy
from juxtreg.char.spice import CharError

# trapezoidal steps are longer through an edge and as exact in voltage; gear stays for the runs that integrate
# supply current, where trap's current rings at the fastest edges
SEARCH_OPTIONS = "method=trap trtol=0.5"
# the six heavier loads of the delay runs after the first slew, whose output edges take 100 ps and more
HEAVY_OPTIONS = "chgtol=3e-15"
# room beside a guess for what the ramps do not foretell
GUESS = 0.05 * NS
SETTLED = 0.02             # an output has settled within this share of VDD before the next slot


def unsettled(volts, vdd):
    """Whether a wave strays from both rails by more than SETTLED of VDD."""
    return min(abs(volts).max(), abs(volts - vdd).max()) > SETTLED * vdd


def slot_time(corner, load):
    """Time given to each event of a sequence: the output edge at this load, with room to settle."""
    return (corner.slot_ns + corner.slot_ns_per_pf * load / PF) * NS


def run_sequence(cell, corner, netlist, folder, name, sequence, slews, loads, currents, decks=None):
    """Per copy and slot: tag, event pin and level, output edges, energy from VDD and charge of the moving pin.
    There is one copy for each (slews, load), and every event of the sequence has a slot of its own. decks splits
    the copies, in order, into decks of (count, options); by default they share one deck."""
    longest = max(slew for pin_slews in slews for slew in pin_slews.values())
    slot = slot_time(corner, max(loads) * PF) + ramp(longest)
    copies = [Copy(dict(cell.start), [((k + 1) * slot, pin, level, pin_slews[pin] * NS) for k, (pin, level, _) in enumerate(sequence)],
                   {pin: load * PF for pin in cell.outputs}) for pin_slews, load in zip(slews, loads)]
    stop = (len(sequence) + 1) * slot
    found, first = [], 0
    for count, options in decks or [(len(copies), "")]:
        part = name if count == len(copies) else f"{name}_{first}"
        waves_of = deck.run(cell, netlist, corner, copies[first:first + count], stop, folder, part, currents, options)
        found += [waves_of] * count
        first += count
    if first != len(copies):
        raise CharError(f"{name}: decks of {first} copies for {len(copies)}")
    results = []
    for copy, (time, columns) in zip(copies, found):
        rows, events = [], copy.events
        supply = -columns[f"i(v{copy.node['VDD']})"]
        for k, (at, pin, level, slew) in enumerate(events):
            begin = at - ramp(slew / NS) / 2 - 10e-12
            end = (events[k + 1][0] - ramp(events[k + 1][3] / NS) / 2 - 10e-12) if k + 1 < len(events) else stop - 10e-12
            settled = (end - 0.1 * (end - begin), end)
            for output in cell.outputs:
                if unsettled(waves.window(time, columns[f"v({copy.node[output]})"], *settled), corner.vdd):
                    raise CharError(f"{cell.name} at {corner.name}: {output} has not settled at the end of slot {k} "
                                    f"of {folder}/{name} ({slot / NS:.3g} ns a slot)")
            base = float(np.mean(waves.window(time, supply, *settled)))
            energy = corner.vdd * waves.integral(time, supply - base, begin, end)
            row = {"tag": sequence[k][2], "pin": pin, "level": level, "at": at, "energy": energy, "edges": {}}
            if pin in currents:
                source = columns[f"i(v{copy.node[pin]})"]
                row["charge"] = abs(waves.integral(time, source, begin, end))
            for output in cell.outputs:
                volts = columns[f"v({copy.node[output]})"]
                for rising in (True, False):
                    found = waves.edge(time, volts, corner.vdd, rising, begin, end)
                    if found:
                        row["edges"][(output, int(rising))] = (found[0] - at, found[1])
            rows.append(row)
        results.append(rows)
    return results


def delay_run(cell, corner, netlist, folder, index):
    """All loads of one input slew: the related pins of the arcs take their index-th slew, other pins the first.

    The run at the first slew, which also measures the pins' charge, holds every load in one deck at the tight
    tolerances, because a charge summed from the samples moves by a few percent with the steps that other copies
    bring. The others give the lightest load, whose 20 to 40 ps edges need those tolerances, a deck of its own, and
    the heavier loads a second deck at HEAVY_OPTIONS."""
    related = cell.related()
    slews = {pin: (cell.axis(pin)[index] if pin in related else QUICK) for pin in cell.inputs}
    loads = KIT_LOADS
    decks = None if index == 0 else [(1, ""), (len(loads) - 1, HEAVY_OPTIONS)]
    rows = run_sequence(cell, corner, netlist, folder, f"delay{index}", cell.sequence, [slews] * len(loads), loads,
                        currents=cell.inputs if index == 0 else (), decks=decks)
    return {"index": index, "slews": slews, "rows": rows}


def pin_run(cell, corner, netlist, folder, pin):
    """One copy for each slew of the pin, at the lightest load, over the pin's own sequence."""
    slews = [{other: (slew if other == pin else QUICK) for other in cell.inputs} for slew in cell.axis(pin)]
    loads = [KIT_LOADS[0]] * len(slews)
    rows = run_sequence(cell, corner, netlist, folder, f"pin_{pin}", cell.own_runs[pin], slews, loads, currents=(pin,))
    return {"pin": pin, "rows": rows}


def leakage_run(cell, corner, netlist, folder):
    """Static power in each state: a transient walks through the states, and each state's node voltages at the end of
    its hold seed a DC operating point of its own copy, whose supply current is the leakage."""
    hold = 3 * NS
    events = [((k + 1) * hold, pin, level, QUICK * NS) for k, ((pin, level), _) in enumerate(cell.states)]
    walk = Copy(dict(cell.start), events, {pin: KIT_LOADS[0] * PF for pin in cell.outputs})
    inner = spice.inner_nodes(netlist, cell.name)
    time, columns = deck.run(cell, netlist, corner, [walk], (len(events) + 1) * hold, folder, "walk", inner=inner)

    states = []
    for k, ((_, _), when) in enumerate(cell.states):
        if not when:
            continue
        at = (k + 2) * hold - 0.1 * NS
        levels = {pin: level for pin, level in cell.start.items()}
        for _, pin, level, _ in events[:k + 1]:
            levels[pin] = level
        states.append((when, levels, {node: float(np.interp(at, time, columns[f"v(x0.{node})"])) for node in inner},
                       {pin: float(np.interp(at, time, columns[f"v({walk.node[pin]})"])) for pin in cell.outputs}))

    ports = spice.subckt_ports(netlist, cell.name)
    lines, currents = spice.header(corner, netlist), []
    for k, (_, levels, nodes, outputs) in enumerate(states):
        names = {pin: f"{pin.lower()}_{k}" for pin in [*cell.inputs, *cell.outputs, "VDD"]} | {"VSS": "0"}
        lines.append(f"x{k} {' '.join(names[port] for port in ports)} {cell.name}")
        lines.append(f"v{names['VDD']} {names['VDD']} 0 {corner.vdd:g}")
        lines += [f"v{names[pin]} {names[pin]} 0 {levels[pin] * corner.vdd:g}" for pin in cell.inputs]
        lines += [f".nodeset v(x{k}.{node})={volts:.6g}" for node, volts in nodes.items()]
        lines += [f".nodeset v({names[pin]})={volts:.6g}" for pin, volts in outputs.items()]
        currents.append(f"i(v{names['VDD']})")
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "op", f"wrdata states.txt {' '.join(currents)}", "quit", ".endc"]
    spice.simulate(folder, "states", lines)
    values = spice.read_point(f"{folder}/states.txt", currents)
    found = {}
    for (when, *_), current in zip(states, currents):
        found.setdefault(when, []).append(-corner.vdd * values[current])
    return found


def search(cell, corner, netlist, folder, items, taken=None):
    """The least passing value of each (race, related slew, pin slew), one after another in one ngspice session. Each
    search starts from a guess taken from the values that the session has found before it. taken holds
    {(timing type, pin slew): value in s} of the races that a race's trial waits on."""
    waits = []
    for race, related, slew in items:
        for name in race.after:
            if (name, slew) not in (taken or {}):
                raise CharError(f"{cell.name} at {corner.name}: {race.timing_type} of {race.pin} needs {name} at "
                                f"{slew:g} ns, which was not searched")
        waits.append({name: taken[name, slew] for name in race.after})
    bench = deck.Bench(cell, netlist, corner, folder, "search", SEARCH_OPTIONS)
    found = []
    try:
        for (race, related, slew), waited in zip(items, waits):
            known = [(entry["race"], entry["related"], entry["slew"], entry["value"]) for entry in found]
            found.append(_search(cell, corner, bench, race, related, slew, known, waited))
        return found
    finally:
        bench.close()


def waited_on(cell, entries):
    """{(timing type, pin slew): value in s} of the searches that a later race of the cell takes, each at the least
    slew of its related pin, the slew of the later trial's own edges."""
    names = {name for race in cell.races for name in race.after}
    found = {}
    for entry in entries:
        race = entry["race"]
        if race.timing_type in names and entry["related"] == cell.axis(race.related)[0]:
            if entry["related"] != QUICK:
                raise CharError(f"{cell.name}: the least {race.related} slew is {entry['related']:g} ns, not the "
                                f"{QUICK:g} ns of the edges that follow a RESET_B pulse")
            found[race.timing_type, entry["slew"]] = entry["value"]
    return found


def guess(race, related, slew, known):
    """(low, high) about the value that the known values foretell for the race at these slews, or None.

    A value is taken to move by at most half the change of each ramp. A race of the same kind, pin and edge at the
    other clock edge is taken to lie within half the related ramp and a twentieth of the pin's ramp of it at the same
    slews, since the two clock edges cross their thresholds at different points of the ramp."""
    # (half width, centre); ties go to the lower centre
    choices = [((abs(ramp(related) - ramp(other)) + abs(ramp(slew) - ramp(pin))) / 2, value)
               for rival, other, pin, value in known if rival == race]
    choices += [(ramp(related) / 2 + ramp(slew) / 20, value) for rival, other, pin, value in known
                if rival != race and (rival.kind, rival.pin, rival.edge) == (race.kind, race.pin, race.edge) and (other, pin) == (related, slew)]
    if not choices:
        return None
    half, centre = min(choices)
    low, high = races.bracket(race, related, slew)
    inner = (max(low, centre - half - GUESS), min(high, centre + half + GUESS))
    return inner if inner[0] < inner[1] and inner != (low, high) else None


def _search(cell, corner, bench, race, related, slew, known=(), taken=None):
    name = f"{cell.name} at {corner.name}: {race.timing_type} of {race.pin} {'rise' if race.edge else 'fall'} (slews {related:g} and {slew:g} ns)"
    low, high = races.bracket(race, related, slew)
    at = races.earliest(race, related, slew)

    def passes(value, reference):
        made = races.trial(cell, race, value, related, slew, at, taken)
        time, outputs = bench.trial(Copy(made.start, made.events, {pin: KIT_LOADS[0] * PF for pin in cell.outputs}), made.stop)
        return races.judge(time, outputs, corner.vdd, made.checks, made.events, reference)

    passed, reference = passes(high, None)
    if not passed:
        raise CharError(f"{name} does not store the right value even at {high / NS:.4g} ns (see {bench.folder})")
    if race.after:
        # its value is used at the very values of the races that it takes, where a deck of finer steps may already
        # see the 10% push-out, so it is searched to half of it
        reference = [delay * (1 + races.PUSH_OUT / 2) / (1 + races.PUSH_OUT) for delay in reference]

    def probe(value):
        passed, delays = passes(value, reference)
        return passed, races.push_out(delays, reference)

    try:
        value, width, trials, notes = races.narrow(probe, low, high, guess(race, related, slew, known), pulse=race.kind == "pulse")
    except CharError as error:
        raise CharError(f"{name}: {error} (see {bench.folder})") from None
    return {"race": race, "related": related, "slew": slew, "value": value, "resolution": width, "reference": reference,
            "trials": trials + 1, "notes": [f"{name} {note}" for note in notes]}
