from pathlib import Path

import pytest

from juxtreg import rules
from juxtreg.rules import RuleError, nm, rule

CASES = Path(__file__).parent / "cases" / "rules"


def test_value_by_rule_name():
    assert rule("Gat.a", CASES / "table.json") == 0.2
    assert nm("Gat.a", CASES / "table.json") == 200


def test_metal2_and_via1_names():
    assert rule("M2.b", CASES / "table.json") == 0.3
    assert rule("M4.b", CASES / "table.json") == 0.3
    assert rule("V1.c1", CASES / "table.json") == 0.04


def test_unknown_rule_name_is_named():
    with pytest.raises(RuleError, match="'Gat.z'"):
        rule("Gat.z", CASES / "table.json")


def test_rule_that_is_not_a_number():
    with pytest.raises(RuleError, match="LBE.h"):
        rule("LBE.h", CASES / "table.json")


@pytest.mark.parametrize("name, text", [
    ("missing.json", "cannot be read"),
    ("truncated.json", "not valid JSON"),
    ("no_section.json", "no drc_rules"),
])
def test_bad_tables(name, text):
    with pytest.raises(RuleError, match=text):
        rule("Gat.a", CASES / name)


def test_missing_kit(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(RuleError, match="PDK_ROOT"):
        rule("Gat.a")


def test_kit_without_the_process(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(RuleError, match="cannot be read"):
        rule("Gat.a")


def test_kit_table_and_deck_are_read():
    # every value is the kit's own; only its presence and type are tested here
    for name in ("Gat.a", "Cnt.f", "M1.b", "M2.a", "V1.c1", "M2.c1"):
        assert rule(name) > 0


def test_deck_fallback_only_for_the_kit_table():
    with pytest.raises(RuleError, match="M2.c1"):
        rule("M2.c1", CASES / "table.json")


def test_stated_rules_are_parsed(tmp_path):
    deck = tmp_path / "deck.drc"
    deck.write_text('end.().output("M9.c1", "Min. Metal9 endcap enclosure of Via8 = 0.07")\n'
                    'end.().output("M9.x", "Metal9 must be covered")\n')
    found = rules.stated(str(deck))
    assert found == {"M9.c1": 0.07}
