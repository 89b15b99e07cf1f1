"""The reset-hold deck on the extracted ju_dedffrn_1: D carries leakage alone, and reset costs no more than idle."""

import math
import re
from pathlib import Path

import pytest

from juxtreg.char import spice

ROOT = Path(__file__).parent.parent
DECK = ROOT / "benches" / "reset_hold.sp"
EXTRACTED = ROOT / "build" / "extracted" / "ju_dedffrn_1.spice"
VDD = 1.2

FIGURES = ("d_source_na", "d_static_low_na", "d_static_high_na", "vdd_ua", "vss_ua", "reset_uw", "idle_uw", "q_reset",
           "q_idle")

# D drives y through a transmission gate in reset, and gates elsewhere, so over whole periods it carries leakage.
# A fight on y draws tens of uA (56 uA on the schematic with qi left high in reset, 16 uA when capture pulses still
# fire in reset), against 0.07 nA of leakage at tt, 25 C; 10 nA lies three decades under the one and two over the other.
D_CEILING_NA = 10.0
# the leakage with the clock stopped must stay a decade under the ceiling, or the ceiling says nothing
STATIC_SHARE = 0.1


class HoldError(Exception):
    pass




def read_figures(log, names=FIGURES):
    """The figures that the deck printed, as {name: value}; a missing, repeated or garbled one raises, naming it."""
    figures = {}
    for name in names:
        found = re.findall(rf"(?m)^{name}\s*=\s*(\S+)", log)
        if not found:
            raise HoldError(f"{DECK.name} printed no {name}")
        if len(found) > 1:
            raise HoldError(f"{DECK.name} printed {name} {len(found)} times")
        try:
            value = float(found[0])
        except ValueError:
            raise HoldError(f"{DECK.name} printed {name} = {found[0]}, not a number") from None
        if not math.isfinite(value):
            raise HoldError(f"{DECK.name} printed {name} = {found[0]}")
        figures[name] = value
    return figures


def run_deck(folder, path):
    if not path.exists():
        raise HoldError(f"{path} is missing; make extract writes it")
    body = DECK.read_text().split("\n")[1:]
    lines = [f"* {DECK.name} at tt", f".lib {spice.kit_file('models', 'cornerMOSlv.lib')} mos_tt",
             f".include {path.resolve()}", ".temp 25", f".param vdd={VDD}", *body]
    try:
        log = spice.simulate(folder, "reset_hold", [line for line in lines if line.strip() != ".end"])
    except spice.CharError as error:
        raise HoldError(f"{DECK.name} on {path}: {error}") from None
    return read_figures(log)


def leakage_problems(figures):
    problems = []
    static = max(figures["d_static_low_na"], figures["d_static_high_na"])
    if static > STATIC_SHARE * D_CEILING_NA:
        problems.append(f"D leaks {static:.4g} nA in reset with the clock stopped, more than a tenth of the "
                        f"{D_CEILING_NA:g} nA ceiling (d_static_low_na, d_static_high_na)")
    if figures["d_source_na"] > D_CEILING_NA:
        problems.append(f"d_source_na is {figures['d_source_na']:.4g} nA with the clock running, above {D_CEILING_NA:g} nA")
    return problems


def power_problems(figures):
    if figures["reset_uw"] > figures["idle_uw"]:
        return [f"reset_uw is {figures['reset_uw']:.4g} uW, above the idle flop's idle_uw of {figures['idle_uw']:.4g} uW"]
    return []


# the current into VDD leaves through VSS: CLK's gate charge and D's leakage average to under a nA over whole
# periods, so the two agree within 1% of a few uA, and a swapped sense or a lost share of either shows
SUPPLY_MATCH = 0.01


def supply_problems(figures):
    into, out = figures["vdd_ua"], figures["vss_ua"]
    if into <= 0 or out <= 0:
        return [f"vdd_ua is {into:.4g} uA and vss_ua {out:.4g} uA; both flow from VDD to VSS and must be positive"]
    if abs(into - out) > SUPPLY_MATCH * max(into, out):
        return [f"vdd_ua is {into:.4g} uA and vss_ua {out:.4g} uA, more than {SUPPLY_MATCH:.0%} apart"]
    return []


def state_problems(figures):
    problems = []
    if abs(figures["q_reset"]) > 0.1 * VDD:
        problems.append(f"q_reset is {figures['q_reset']:.4g} V, so the flop in reset does not hold Q low")
    if figures["q_idle"] < 0.9 * VDD:
        problems.append(f"q_idle is {figures['q_idle']:.4g} V, so the idle flop's Q does not equal its D")
    return problems


@pytest.fixture(scope="module")
def figures(tmp_path_factory):
    try:
        return run_deck(tmp_path_factory.mktemp("reset_hold"), EXTRACTED)
    except (HoldError, spice.CharError) as error:
        pytest.fail(str(error))


def test_states(figures):
    assert not state_problems(figures), state_problems(figures)


def test_d_carries_leakage_only(figures):
    assert not leakage_problems(figures), leakage_problems(figures)


def test_supply_current_leaves_through_vss(figures):
    assert not supply_problems(figures), supply_problems(figures)


def test_reset_costs_no_more_than_idle(figures):
    assert not power_problems(figures), power_problems(figures)


# the judgement on made-up figures

QUIET = {"d_source_na": 0.07, "d_static_low_na": 0.067, "d_static_high_na": 0.061, "vdd_ua": 4.0, "vss_ua": 4.0,
         "reset_uw": 5.1, "idle_uw": 5.2, "q_reset": 0.0, "q_idle": 1.2}


def case(**changes):
    return {**QUIET, **changes}


def test_quiet_figures_pass():
    assert not leakage_problems(QUIET) + power_problems(QUIET) + state_problems(QUIET) + supply_problems(QUIET)


@pytest.mark.parametrize("larger", ["vdd_ua", "vss_ua"])
def test_supply_currents_at_and_past_their_match(larger):
    smaller = "vss_ua" if larger == "vdd_ua" else "vdd_ua"
    assert not supply_problems(case(**{smaller: 4.0, larger: 4.04}))
    problems = supply_problems(case(**{smaller: 4.0, larger: 4.041}))
    assert len(problems) == 1 and "apart" in problems[0]


def test_supply_current_of_the_wrong_sense():
    problems = supply_problems(case(vss_ua=-4.0))
    assert len(problems) == 1 and "positive" in problems[0]


def test_d_current_at_and_past_the_ceiling():
    assert not leakage_problems(case(d_source_na=10.0))
    problems = leakage_problems(case(d_source_na=10.01))
    assert len(problems) == 1 and "d_source_na" in problems[0]


@pytest.mark.parametrize("larger", ["d_static_low_na", "d_static_high_na"])
def test_static_leakage_takes_the_larger_of_both_clock_levels(larger):
    smaller = {"d_static_low_na": 0.5, "d_static_high_na": 0.5}
    assert not leakage_problems(case(**{**smaller, larger: 1.0}))
    problems = leakage_problems(case(**{**smaller, larger: 1.01}))
    assert len(problems) == 1 and "1.01 nA" in problems[0]


def test_reset_power_at_and_past_idle():
    assert not power_problems(case(reset_uw=5.2, idle_uw=5.2))
    problems = power_problems(case(reset_uw=5.201, idle_uw=5.2))
    assert len(problems) == 1 and "reset_uw" in problems[0]


def test_states_at_and_past_their_levels():
    assert not state_problems(case(q_reset=0.12, q_idle=1.08))
    assert not state_problems(case(q_reset=-0.12))
    for changes, name in [({"q_reset": 0.121}, "q_reset"), ({"q_reset": -0.121}, "q_reset"), ({"q_idle": 1.079}, "q_idle")]:
        problems = state_problems(case(**changes))
        assert len(problems) == 1 and name in problems[0]


def printed(figures):
    return "\n".join(f"{name:<20}=  {value:.5e}" for name, value in figures.items())


def test_figures_read_back():
    assert read_figures(printed(QUIET)) == QUIET


@pytest.mark.parametrize("name", FIGURES)
def test_missing_figure_is_named(name):
    log = printed({key: value for key, value in QUIET.items() if key != name})
    with pytest.raises(HoldError, match=rf"no {name}$"):
        read_figures(log)


@pytest.mark.parametrize("word", ["failed", "nan", "1.2.3"])
def test_garbled_figure_is_named(word):
    log = printed(QUIET).replace("idle_uw             =  5.20000e+00", f"idle_uw             =  {word}")
    assert word in log
    with pytest.raises(HoldError, match=r"idle_uw = "):
        read_figures(log)


def test_repeated_figure_is_named():
    with pytest.raises(HoldError, match="reset_uw 2 times"):
        read_figures(printed(QUIET) + "\nreset_uw = 5.1")


def test_missing_netlist_is_named(tmp_path):
    absent = tmp_path / "ju_dedffrn_1.spice"
    with pytest.raises(HoldError, match=re.escape(f"{absent} is missing")):
        run_deck(tmp_path, absent)


@pytest.mark.parametrize("text", ["* no cell here\n", ".subckt ju_dedffrn_1 CLK D RESET_B Q VDD VSS\nXMN1 Q D VSS\n.ends\n"])
def test_garbled_netlist_is_named(tmp_path, text):
    garbled = tmp_path / "ju_dedffrn_1.spice"
    garbled.write_text(text)
    with pytest.raises(HoldError, match=re.escape(f"on {garbled}: ngspice failed")):
        run_deck(tmp_path / "run", garbled)
