"""Stimulus of each constraint race, its bracket, and the judgement of a trial."""

import math

import numpy as np

from juxtreg.char import waves
from juxtreg.char.cells import NS, QUICK, Trial, ramp
from juxtreg.char.spice import CharError

SETTLE = 1.5 * NS          # light load: every output has settled within this
PUSH_OUT = 0.10            # CLK-to-Q may grow by this share at the constraint
STAND = 0.25               # an output that must stand may move by this share of VDD
END = 0.10                 # and ends within this share of its rail

# every search ends this far above a fail, and at or above a pass
RESOLUTION = 2e-12
# trials of one search after its reference, before it gives up
PROBES = 60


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


def trial(cell, race, value, related_slew, pin_slew, at, taken=None):
    """The trial at value, with the clock edge of the race at time at. Copies that share at share their edges. taken
    holds {timing type: value in s} of the races that race.after names, at the race's slews."""
    build = {"ju_dedff_1": _dedff, "ju_rstsync2_1": _rstsync, "ju_dedffrn_1": _dedffrn,
             "ju_sync2rn_1": _sync2rn}.get(cell.name)
    if build is None:
        raise CharError(f"no races are known for cell {cell.name}")
    missing = [name for name in race.after if name not in (taken or {})]
    if missing:
        raise CharError(f"{cell.name}: the trial of {race.timing_type} of {race.pin} needs {', '.join(missing)} first")
    if race.after:
        return build(race, value, related_slew * NS, pin_slew * NS, at, taken)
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
    if race.kind == "pulse" and race.pin == "RESET_B":
        return _reset_pulse(value, related, at)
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


def _reset_pulse(value, related, at):
    """Low pulses of RESET_B after a 1 has reached Q, the first with CLK low and the second with CLK high. Each must
    clear Q, and s1 and Q must stay 0 up to and past the next rising edge, so that neither stage keeps the 1."""
    quick, base, edge = QUICK * NS, SETTLE, ramp(related / NS)

    def cleared(at, stored, clock):
        released = at + value + edge / 2
        after = released + (2 if clock else 1) * base
        events = [(at, "RESET_B", 0, related), (at + value, "RESET_B", 1, related), (after, "CLK", 1, quick)]
        events += [(released + base, "CLK", 0, quick)] * clock
        checks = [("stay", "Q", 1, stored, at - edge / 2), ("switch", "Q", 0, at),
                  ("stay", "s1", 0, released + base / 2, after - ramp(QUICK) / 2), ("stay", "Q", 0, released + base / 2, after + base / 2)]
        return events, checks, after

    # a 1 shifted into Q, then the pulse with CLK low
    events = [(base, "RESET_B", 1, quick), (2 * base, "CLK", 1, quick), (2.5 * base, "CLK", 0, quick),
              (3 * base, "CLK", 1, quick), (3.5 * base, "CLK", 0, quick)]
    low, checks, after = cleared(at, 3.5 * base, 0)

    # a 1 back in Q, then the pulse with CLK high
    events += low + [(after + base, "CLK", 0, quick), (after + 1.5 * base, "CLK", 1, quick)]
    high, more, after = cleared(after + 2.5 * base + edge / 2, after + 2 * base, 1)
    return Trial({"CLK": 0, "RESET_B": 0}, events + high, checks + more + [("end", "Q", 0)], after + base)


def _dedffrn(race, value, related, slew, at, taken=None):
    # D and CLK races are those of ju_dedff_1 with RESET_B high; RESET_B races start cleared with D at 1
    if race.pin != "RESET_B":
        made = _dedff(race, value, related, slew, at)
        made.start["RESET_B"] = 1
        return made
    quick, base = QUICK * NS, SETTLE
    high = bracket(race, related / NS, slew / NS)[1]
    if race.kind == "pulse":
        return _dedffrn_pulse(value, related, at, taken)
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


def _dedffrn_pulse(value, related, at, recovery):
    """Low pulses of RESET_B with D at 1 and a 1 in Q, the first with CLK low and the second with CLK high. Each must
    clear Q, and the edge that follows the release by the cell's recovery time must take the 1 again as after a long
    reset, so that the pulse has cleared the stored node and not Q alone. D stays at 1, so that each edge has a 1 to
    store."""
    quick, base, edge = QUICK * NS, SETTLE, ramp(related / NS)
    start = {"CLK": 0, "D": 1, "RESET_B": 0}
    events = [(base, "RESET_B", 1, quick), (2 * base, "CLK", 1, quick), (3 * base, "CLK", 0, quick)]
    checks = []
    stored = 3 * base
    for clock, gap in ((0, recovery["recovery_rising"]), (1, recovery["recovery_falling"])):
        taken = at + value + gap
        events += [(at, "RESET_B", 0, related), (at + value, "RESET_B", 1, related), (taken, "CLK", 1 - clock, quick)]
        checks += [("stay", "Q", 1, stored, at - edge / 2), ("switch", "Q", 0, at), ("switch", "Q", 1, taken)]
        last = max(taken, at + value + edge / 2)
        stored, at = taken + base / 2, last + base + edge / 2
    return Trial(start, events, checks + [("end", "Q", 1)], last + base)


def _sync2rn(race, value, related, slew, at):
    # RESET_B and CLK races are those of ju_rstsync2_1 with D held at 1
    if race.pin != "D":
        made = _rstsync(race, value, related, slew, at)
        made.start["D"] = 1
        return made
    quick, base = QUICK * NS, SETTLE
    high = bracket(race, related / NS, slew / NS)[1]
    data = race.edge
    stored = data if race.kind == "setup" else 1 - data

    # the first stage holds the other value before the edge of the race, so that s1 must switch at it
    start = {"CLK": 0, "D": 1 - stored, "RESET_B": 0}
    events = [(base, "RESET_B", 1, quick)]
    if stored == 0:
        events += [(2 * base, "CLK", 1, quick), (2.5 * base, "CLK", 0, quick)]
    if race.kind == "setup":
        events += [(at - value, "D", data, slew), (at, "CLK", 1, related)]
    elif race.kind == "hold":
        events += [(3 * base, "D", stored, quick), (at, "CLK", 1, related), (at + value, "D", data, slew)]
    else:
        raise CharError(f"ju_sync2rn_1 has no {race.kind} race of D")
    checks = [("switch", "s1", stored, at), ("end", "s1", stored)]
    return Trial(start, events, checks, at + high + ramp(slew / NS) + base)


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


def push_out(delays, reference):
    """The largest share by which a switch is later than at the passing end of the bracket, or None if one never came."""
    if reference is None or None in delays or len(delays) != len(reference):
        return None
    return max(delay / base - 1 for delay, base in zip(delays, reference))


def _estimate(low, low_push, high, high_push, above, moved):
    """Where the push-out reaches PUSH_OUT, from the ends of the bracket, or else from the two least passing values.
    Near the limit the push-out grows about exponentially as the value falls, so its logarithm is interpolated."""
    if high_push is None or high_push <= 0:
        return None
    under = math.log(high_push / PUSH_OUT)
    if low_push is not None:
        over = math.log(low_push / PUSH_OUT)
        # illinois: an end that has stood still for two trials counts for half
        if moved[-2:] == ["high", "high"]:
            over /= 2
        elif moved[-2:] == ["low", "low"]:
            under /= 2
        return high - (high - low) * -under / (over - under)
    if above is not None and high_push >= PUSH_OUT / 2 and 0 < above[1] < high_push:
        return high - (above[0] - high) * -under / (math.log(high_push / above[1]))
    return None


def narrow(probe, low, high, inner=None, resolution=RESOLUTION, pulse=False):
    """The least passing value of a race, between low, a value that must fail, and high, which has passed and whose
    delays are the reference. probe(value) gives (passed, push-out or None). inner, a guess (low, high) inside the
    bracket, is taken on trust until the search runs toward one of its ends twice in a row or ends on one; that end
    is then tried, and a wrong guess widens toward the bracket. Returns (value, its distance from the last fail,
    trials, notes on widening)."""
    count, notes = 0, []

    def run(value):
        nonlocal count
        count += 1
        if count > PROBES:
            raise CharError(f"no answer within {resolution * 1e12:.3g} ps after {PROBES} trials")
        return probe(value)

    def failing(push):
        return push if push is not None and push > PUSH_OUT else None

    # a pulse as short as its own edges may still work, so that end is tried first
    outer, bottom = (low, high), (False, None)
    if pulse:
        passed, push = run(low)
        if passed:
            return low, 0.0, count, notes
        bottom = (True, failing(push))
    checked, low_push, high_push = {"low": bottom[0], "high": True}, bottom[1], 0.0
    if inner is not None:
        if not outer[0] <= inner[0] < inner[1] <= outer[1]:
            raise CharError(f"guess {inner[0]:.4g} to {inner[1]:.4g} s lies outside the bracket {low:.4g} to {high:.4g} s")
        low, high = inner
        checked = {"low": low == outer[0] and bottom[0], "high": high == outer[1]}
        low_push = bottom[1] if checked["low"] else None
        high_push = 0.0 if checked["high"] else None
    above, moved, widths, span = None, [], [high - low], high - low

    while True:
        # rounding of the times alone must not cost a trial
        closed = high - low <= resolution * (1 + 1e-9)

        # an untried end of the guess, once the search has run toward it
        if not checked["high"] and (closed or moved[-2:] == ["low", "low"]):
            passed, push = run(high)
            if passed:
                high_push, checked["high"] = push, True
                continue
            span *= 2
            low, low_push, above = high, failing(push), None
            high = min(outer[1], high + span)
            checked["high"] = high == outer[1]
            high_push = 0.0 if checked["high"] else None
            moved.append("low")
            notes.append(f"fails at {low * 1e9:.4g} ns, the passing end of its guess, so the search widened to {high * 1e9:.4g} ns")
            continue
        if not checked["low"] and (closed or moved[-2:] == ["high", "high"]):
            passed, push = run(low)
            if not passed:
                low_push, checked["low"] = failing(push), True
                continue
            if low == outer[0]:
                raise CharError(f"still passes at {low * 1e9:.4g} ns, the failing end of its bracket")
            span *= 2
            above = (high, high_push) if high_push is not None else None
            high, high_push = low, push
            low = max(outer[0], high - span)
            checked["low"], low_push = bottom if low == outer[0] else (False, None)
            moved.append("high")
            notes.append(f"passes at {high * 1e9:.4g} ns, the failing end of its guess, so the search widened to {low * 1e9:.4g} ns")
            continue
        # a resolution above the last fail, as a bisection would end, and not the last pass, which the interpolation
        # can leave a small fraction of a ps above the limit, where a finer deck may already call it a fail
        if closed:
            return min(low + resolution, outer[1]), resolution, count, notes

        # a guess close to an end is moved to nearly the resolution from it, so one trial can close the bracket; one
        # outside the bracket, or two trials that did not halve it, give way to the middle
        margin = 0.9 * resolution
        guess = _estimate(low, low_push, high, high_push, above, moved)
        if guess is None or not low < guess < high or high - low <= 2 * margin or (len(widths) >= 3 and widths[-1] > widths[-3] / 2):
            guess = (low + high) / 2
        value = min(max(guess, low + margin), high - margin)
        passed, push = run(value)
        if passed:
            above = (high, high_push) if high_push is not None else None
            high, high_push, checked["high"] = value, push, True
            moved.append("high")
        else:
            low, low_push, checked["low"] = value, failing(push), True
            moved.append("low")
        widths.append(high - low)
