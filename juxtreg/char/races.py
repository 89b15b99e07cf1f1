"""Stimulus of each constraint race, its bracket, and the judgement of a trial."""

import numpy as np

from juxtreg.char import waves
from juxtreg.char.cells import NS, QUICK, Trial, ramp
from juxtreg.char.spice import CharError

SETTLE = 1.5 * NS          # light load: every output has settled within this
PUSH_OUT = 0.10            # CLK-to-Q may grow by this share at the constraint
STAND = 0.25               # an output that must stand may move by this share of VDD
END = 0.10                 # and ends within this share of its rail


def bracket(race, related_slew, pin_slew):
    """(a value that must fail, one that must pass), in s."""
    if race.kind == "pulse":
        return 1.02 * ramp(related_slew), 2 * NS + ramp(related_slew)
    half = 0.5 * NS + ramp(pin_slew) / 2 + ramp(related_slew) / 2
    return -half, half


def earliest(race, related_slew, pin_slew):
    """The least time of the race's clock edge, after the state is set and with room for the bracket."""
    high = bracket(race, related_slew, pin_slew)[1]
    return 3 * SETTLE + high + ramp(pin_slew) + ramp(related_slew)


def trial(cell, race, value, related_slew, pin_slew, at):
    """The trial at value, with the clock edge of the race at time at. Copies that share at share their edges."""
    build = {"ju_dedff_1": _dedff, "ju_rstsync2_1": _rstsync, "ju_dedffrn_1": _dedffrn}.get(cell.name)
    if build is None:
        raise CharError(f"no races are known for cell {cell.name}")
    return build(race, value, related_slew * NS, pin_slew * NS, at)


def _dedff(race, value, related, slew, at):
    # one edge sets Q, since the cell takes D at either edge
    quick, base = QUICK * NS, SETTLE
    high = bracket(race, related / NS, slew / NS)[1]
    if race.kind == "pulse":
        edge = race.edge
        start = {"CLK": edge, "D": 0}
        events = [(base, "CLK", 1 - edge, quick), (2 * base, "D", 1, quick),
                  (at, "CLK", edge, related), (at + value / 2, "D", 0, quick), (at + value, "CLK", 1 - edge, related)]
        checks = [("switch", "Q", 1, at), ("switch", "Q", 0, at + value), ("end", "Q", 0)]
        return Trial(start, events, checks, at + value + ramp(related / NS) + base)
    clock = 1 if race.timing_type.endswith("rising") else 0
    data = race.edge
    if race.kind == "setup":
        stored = data
        start = {"CLK": clock, "D": 1 - data}
        events = [(base, "CLK", 1 - clock, quick), (at - value, "D", data, slew), (at, "CLK", clock, related)]
    elif race.kind == "hold":
        stored = 1 - data
        start = {"CLK": clock, "D": data}
        events = [(base, "CLK", 1 - clock, quick), (2 * base, "D", 1 - data, quick),
                  (at, "CLK", clock, related), (at + value, "D", data, slew)]
    else:
        raise CharError(f"ju_dedff_1 has no {race.kind} race")
    checks = [("switch", "Q", stored, at), ("end", "Q", stored)]
    return Trial(start, events, checks, at + high + ramp(slew / NS) + base)


def _rstsync(race, value, related, slew, at):
    quick, base = QUICK * NS, SETTLE
    high = bracket(race, related / NS, slew / NS)[1]
    start = {"CLK": 0, "RESET_B": 0}
    if race.kind == "pulse" and race.edge == 1:
        events = [(base, "RESET_B", 1, quick), (2 * base, "CLK", 1, quick), (3 * base, "CLK", 0, quick),
                  (at, "CLK", 1, related), (at + value, "CLK", 0, related)]
        checks = [("switch", "Q", 1, at), ("end", "Q", 1)]
        return Trial(start, events, checks, at + value + ramp(related / NS) + base)
    if race.kind == "pulse":
        events = [(base, "RESET_B", 1, quick), (2 * base, "CLK", 1, quick),
                  (at, "CLK", 0, related), (at + value, "CLK", 1, related)]
        checks = [("stay", "Q", 0, 2 * base, at + value), ("switch", "Q", 1, at + value), ("end", "Q", 1)]
        return Trial(start, events, checks, at + value + ramp(related / NS) + base)
    gap = high + base
    if race.kind == "recovery":
        events = [(at - value, "RESET_B", 1, slew), (at, "CLK", 1, related), (at + gap, "CLK", 0, quick), (at + 2 * gap, "CLK", 1, related)]
        checks = [("switch", "s1", 1, at), ("stay", "Q", 0, at, at + 2 * gap), ("switch", "Q", 1, at + 2 * gap), ("end", "Q", 1)]
        return Trial(start, events, checks, at + 2 * gap + base)
    if race.kind == "removal":
        events = [(at, "CLK", 1, related), (at + value, "RESET_B", 1, slew), (at + gap, "CLK", 0, quick),
                  (at + 2 * gap, "CLK", 1, quick), (at + 3 * gap, "CLK", 0, quick), (at + 4 * gap, "CLK", 1, related)]
        checks = [("stay", "s1", 0, at, at + 2 * gap - ramp(QUICK)), ("switch", "s1", 1, at + 2 * gap),
                  ("stay", "Q", 0, at, at + 4 * gap), ("switch", "Q", 1, at + 4 * gap), ("end", "Q", 1)]
        return Trial(start, events, checks, at + 4 * gap + base)
    raise CharError(f"ju_rstsync2_1 has no {race.kind} race")


def _dedffrn(race, value, related, slew, at):
    # D and CLK races are those of ju_dedff_1 with RESET_B high; RESET_B races start cleared with D at 1
    if race.pin != "RESET_B":
        made = _dedff(race, value, related, slew, at)
        made.start["RESET_B"] = 1
        return made
    quick, base = QUICK * NS, SETTLE
    high = bracket(race, related / NS, slew / NS)[1]
    if race.kind == "pulse":
        # D stays at 1 through the pulse, the slower clear, since with D at 0 MN4 joins qi to the branch node
        start = {"CLK": 0, "D": 1, "RESET_B": 0}
        events = [(base, "RESET_B", 1, quick), (2 * base, "CLK", 1, quick), (3 * base, "CLK", 0, quick),
                  (at, "RESET_B", 0, related), (at + value, "RESET_B", 1, related)]
        checks = [("stay", "Q", 1, 3 * base, at - ramp(related / NS) / 2), ("switch", "Q", 0, at), ("end", "Q", 0)]
        return Trial(start, events, checks, at + value + ramp(related / NS) + base)
    clock = 1 if race.timing_type.endswith("rising") else 0
    start = {"CLK": 1 - clock, "D": 1, "RESET_B": 0}
    if race.kind == "recovery":
        events = [(at - value, "RESET_B", 1, slew), (at, "CLK", clock, related)]
        checks = [("stay", "Q", 0, base, at - ramp(related / NS) / 2), ("switch", "Q", 1, at), ("end", "Q", 1)]
        return Trial(start, events, checks, at + high + ramp(slew / NS) + base)
    if race.kind == "removal":
        # the edge after the release is of the other kind, and takes D
        after = at + high + ramp(slew / NS) / 2 + base
        events = [(at, "CLK", clock, related), (at + value, "RESET_B", 1, slew), (after, "CLK", 1 - clock, quick)]
        checks = [("stay", "Q", 0, base, after - ramp(QUICK) / 2), ("switch", "Q", 1, after), ("end", "Q", 1)]
        return Trial(start, events, checks, after + base)
    raise CharError(f"ju_dedffrn_1 has no {race.kind} race of {race.pin}")


def judge(time, outputs, vdd, checks, events, reference=None):
    """(whether the trial stored the right values in time, the delay of each switch). reference holds the delays of
    the passing end of the bracket; without it only the levels are judged."""
    slews = {at: slew for at, _, _, slew in events}
    delays, ok = [], True
    for check in checks:
        volts = outputs[check[1]]
        if check[0] == "end":
            ok &= abs(volts[-1] - check[2] * vdd) <= END * vdd
        elif check[0] == "stay":
            inside = (time >= check[3]) & (time <= check[4])
            ok &= bool(inside.any()) and float(np.max(np.abs(volts[inside] - check[2] * vdd))) < STAND * vdd
        elif check[0] == "switch":
            at = check[3]
            found = waves.first_after(time, volts, 0.5 * vdd, check[2] == 1, at - ramp(slews.get(at, QUICK * NS) / NS) / 2)
            delays.append(None if found is None else found - at)
            if found is None:
                ok = False
            elif reference is not None and found - at > (1 + PUSH_OUT) * reference[len(delays) - 1]:
                ok = False
        else:
            raise CharError(f"unknown check {check[0]!r}")
    return bool(ok), delays
