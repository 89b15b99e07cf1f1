"""The narrowing of a constraint search, the guesses it starts from and the time report, on made-up races."""

import math

import pytest

from juxtreg.char import __main__ as char
from juxtreg.char import cells, measure, races, spice
from juxtreg.char.cells import NS, QUICK, ramp
from juxtreg.char.spice import CharError

PS = 1e-12
SETUP = next(race for race in cells.DEDFF.races if race.timing_type == "setup_rising" and race.edge == 1)
PULSE = next(race for race in cells.DEDFF.races if race.kind == "pulse")


def metastable(boundary, tried=None, scale=20 * PS):
    """A race whose push-out grows as the value nears boundary, where it reaches PUSH_OUT; a few ps below it Q never switches."""
    def probe(value):
        if tried is not None:
            tried.append(value)
        if value < boundary - 5 * PS:
            return False, None
        push = races.PUSH_OUT * math.exp((boundary - value) / scale)
        return push <= races.PUSH_OUT, push
    return probe


def stored(boundary, tried=None):
    """A race that stores the wrong value below boundary, with no push-out to go by."""
    def probe(value):
        if tried is not None:
            tried.append(value)
        return value >= boundary, 0.0 if value >= boundary else None
    return probe


@pytest.mark.parametrize("make", [metastable, stored])
@pytest.mark.parametrize("boundary", [-0.4 * NS, 0.2334 * NS, 0.5 * NS])
def test_search_ends_on_a_pass_within_the_resolution(make, boundary):
    value, width, trials, notes = races.narrow(make(boundary), -0.531 * NS, 0.531 * NS)
    assert boundary <= value <= boundary + races.RESOLUTION
    assert 0 < width <= races.RESOLUTION and not notes
    assert trials <= 12


@pytest.mark.parametrize("make", [metastable, stored])
def test_value_is_a_resolution_above_the_last_fail(make):
    tried = []
    boundary = 0.2334 * NS
    value, _, _, _ = races.narrow(make(boundary, tried), -0.531 * NS, 0.531 * NS)
    fails = [trial for trial in tried if not make(boundary)(trial)[0]]
    passes = [trial for trial in tried if make(boundary)(trial)[0]]
    assert value == pytest.approx(max(fails) + races.RESOLUTION) and value >= min(passes)


def test_push_out_guides_the_search():
    bisected, guided = [], []
    races.narrow(stored(0.2334 * NS, bisected), -0.531 * NS, 0.531 * NS)
    races.narrow(metastable(0.2334 * NS, guided), -0.531 * NS, 0.531 * NS)
    assert len(guided) < len(bisected)


def test_push_out_just_past_the_limit_fails():
    probe = metastable(0.2 * NS)
    assert probe(0.2 * NS)[0]
    assert not probe(0.2 * NS - 0.01 * PS)[0]


def test_last_trial_just_past_the_resolution_is_not_enough():
    # bisection alone halves 8 ps to 2 ps, the resolution, in two trials, and needs a third from 8.4 ps
    for width, count in ((8 * PS, 2), (8.4 * PS, 3)):
        _, last, trials, _ = races.narrow(stored(width / 2 + 0.1 * PS), 0.0, width)
        assert last <= races.RESOLUTION * (1 + 1e-9) and trials == count


def test_trials_just_past_the_count_fail(monkeypatch):
    tried = []
    races.narrow(stored(0.3 * NS, tried), -0.531 * NS, 0.531 * NS)
    monkeypatch.setattr(races, "PROBES", len(tried))
    races.narrow(stored(0.3 * NS), -0.531 * NS, 0.531 * NS)
    monkeypatch.setattr(races, "PROBES", len(tried) - 1)
    with pytest.raises(CharError, match=f"after {len(tried) - 1} trials"):
        races.narrow(stored(0.3 * NS), -0.531 * NS, 0.531 * NS)


def test_bracket_that_passes_at_its_failing_end_fails():
    with pytest.raises(CharError, match="still passes at -0.531 ns, the failing end of its bracket"):
        races.narrow(stored(-0.6 * NS), -0.531 * NS, 0.531 * NS)
    # a guess does not hide it
    with pytest.raises(CharError, match="failing end of its bracket"):
        races.narrow(stored(-0.6 * NS), -0.531 * NS, 0.531 * NS, inner=(0.1 * NS, 0.3 * NS))


def test_pulse_as_short_as_its_edges_is_taken():
    tried = []
    assert races.narrow(stored(0.0, tried), 0.031 * NS, 2.031 * NS, pulse=True) == (0.031 * NS, 0.0, 1, [])
    assert tried == [0.031 * NS]


@pytest.mark.parametrize("make", [metastable, stored])
def test_guess_just_too_low_widens_with_a_note(make):
    inner = (0.1 * NS, 0.2 * NS)
    value, width, _, notes = races.narrow(make(0.2 * NS + 0.5 * PS), -0.531 * NS, 0.531 * NS, inner)
    assert 0.2 * NS + 0.5 * PS <= value <= 0.2 * NS + 0.5 * PS + races.RESOLUTION and width <= races.RESOLUTION
    assert notes == ["fails at 0.2 ns, the passing end of its guess, so the search widened to 0.4 ns"]


@pytest.mark.parametrize("make", [metastable, stored])
def test_guess_just_too_high_widens_with_a_note(make):
    inner = (0.1 * NS, 0.2 * NS)
    value, width, _, notes = races.narrow(make(0.1 * NS - 0.5 * PS), -0.531 * NS, 0.531 * NS, inner)
    assert 0.1 * NS - 0.5 * PS <= value <= 0.1 * NS - 0.5 * PS + races.RESOLUTION and width <= races.RESOLUTION
    assert notes == ["passes at 0.1 ns, the failing end of its guess, so the search widened to -0.1 ns"]


@pytest.mark.parametrize("make", [metastable, stored])
def test_guess_just_wide_enough_needs_no_note(make):
    inner = (0.1 * NS, 0.2 * NS)
    for boundary in (0.1 * NS + 0.5 * PS, 0.2 * NS - 0.5 * PS):
        value, _, _, notes = races.narrow(make(boundary), -0.531 * NS, 0.531 * NS, inner)
        assert boundary <= value <= boundary + races.RESOLUTION and not notes


def test_guess_widens_until_it_meets_the_bracket():
    value, _, _, notes = races.narrow(stored(0.45 * NS), -0.531 * NS, 0.531 * NS, inner=(0.0, 0.05 * NS))
    assert 0.45 * NS <= value <= 0.45 * NS + races.RESOLUTION
    assert [note.split("widened to ")[1] for note in notes] == ["0.15 ns", "0.35 ns", "0.531 ns"]


def test_guess_outside_the_bracket_fails():
    with pytest.raises(CharError, match="outside the bracket"):
        races.narrow(stored(0.0), -0.531 * NS, 0.531 * NS, inner=(0.4 * NS, 0.6 * NS))


def test_push_out_is_the_latest_switch_in_either_order():
    assert races.push_out([110e-12, 230e-12], [100e-12, 200e-12]) == pytest.approx(0.15)
    assert races.push_out([230e-12, 110e-12], [200e-12, 100e-12]) == pytest.approx(0.15)
    assert races.push_out([None, 110e-12], [100e-12, 100e-12]) is None
    assert races.push_out([110e-12], None) is None


def test_guess_after_the_related_slew_changes():
    known = [(SETUP, QUICK, QUICK, 0.2 * NS)]
    half = (ramp(0.25) - ramp(QUICK)) / 2 + measure.GUESS
    assert measure.guess(SETUP, 0.25, QUICK, known) == pytest.approx((0.2 * NS - half, 0.2 * NS + half))
    # a change of pin slew as large as the kit's whole axis foretells little, but the guess is still inside the bracket
    low, high = races.bracket(SETUP, QUICK, 2.5074)
    inner = measure.guess(SETUP, QUICK, 2.5074, known)
    assert low <= inner[0] < inner[1] <= high
    assert measure.guess(SETUP, QUICK, QUICK, []) is None


def test_guess_takes_the_narrowest_in_either_order():
    known = [(SETUP, QUICK, QUICK, 0.20 * NS), (SETUP, QUICK, 2.5074, 1.20 * NS), (SETUP, 0.25, QUICK, 0.15 * NS)]
    # the value at the same pin slew is narrower than the one at the same related slew
    half = (ramp(0.25) - ramp(QUICK)) / 2 + measure.GUESS
    for order in (known, known[::-1]):
        assert measure.guess(SETUP, 0.25, 2.5074, order) == pytest.approx((1.20 * NS - half, 1.20 * NS + half))
    # two as narrow: the lower centre
    ties = [(SETUP, 0.25, QUICK, 0.15 * NS), (SETUP, 0.25, QUICK, 0.12 * NS)]
    half = (ramp(2.5074) - ramp(QUICK)) / 2 + measure.GUESS
    for order in (ties, ties[::-1]):
        assert measure.guess(SETUP, 0.25, 2.5074, order) == pytest.approx((0.12 * NS - half, 0.12 * NS + half))


def test_guess_from_the_other_clock_edge_in_either_order():
    falling = next(race for race in cells.DEDFF.races if race.timing_type == "setup_falling" and race.edge == 1)
    other_edge = next(race for race in cells.DEDFF.races if race.timing_type == "setup_falling" and race.edge == 0)
    hold = next(race for race in cells.DEDFF.races if race.timing_type == "hold_falling" and race.edge == 1)
    half = ramp(QUICK) / 2 + ramp(2.5074) / 20 + measure.GUESS
    known = [(SETUP, QUICK, QUICK, 0.23 * NS), (falling, QUICK, 2.5074, 1.1 * NS), (other_edge, QUICK, 2.5074, 0.7 * NS),
             (hold, QUICK, 2.5074, 1.6 * NS), (falling, 0.25, 2.5074, 0.9 * NS)]
    for order in (known, known[::-1]):
        assert measure.guess(SETUP, QUICK, 2.5074, order) == pytest.approx((1.1 * NS - half, 1.1 * NS + half))
    # at the other related slew the ramp of the clock outweighs it, and the race's own value is taken
    own = [(SETUP, QUICK, 2.5074, 1.3 * NS), (falling, 0.25, 2.5074, 0.9 * NS)]
    for order in (own, own[::-1]):
        assert measure.guess(SETUP, 0.25, 2.5074, order)[0] == pytest.approx(1.3 * NS - (ramp(0.25) - ramp(QUICK)) / 2 - measure.GUESS)


def test_guess_of_a_pulse_from_the_other_slew():
    known = [(PULSE, QUICK, QUICK, 0.3 * NS)]
    low, high = races.bracket(PULSE, 0.25, 0.25)
    inner = measure.guess(PULSE, 0.25, 0.25, known)
    assert inner[0] == low and inner[1] < high


def test_cell_line_sums_each_kind():
    times = [(("delay", "ju_dedff_1", 0), 3.0, 10.25), (("delay", "ju_dedff_1", 1), 3.0, 9.5), (("search", "ju_dedff_1", 0), 9.0, 30.0),
             (("leakage", "ju_dedff_1", None), 1.0, 1.0), (("search", "ju_rstsync2_1", 0), 9.0, 99.0)]
    assert char.cell_line(spice.corner("ss"), "ju_dedff_1", times) == \
        "ss: ju_dedff_1 50.8 s of ngspice CPU (delay 19.8 s, leakage 1.0 s, search 30.0 s)"
