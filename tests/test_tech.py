from pathlib import Path

from juxtreg.rules import nm, rule
from juxtreg.techcheck import check, main

ROOT = Path(__file__).resolve().parents[1]
TECH = ROOT / "tech" / "sg13g2_lclayout.py"
CASES = Path(__file__).resolve().parent / "cases"


def planted(tmp_path, old, new):
    text = TECH.read_text()
    assert text.count(old) == 1, f"{old!r} is not a single line of {TECH}"
    path = tmp_path / "tech.py"
    path.write_text(text.replace(old, new))
    return path


def about(found, entry):
    return [line for line in found if line.startswith(entry)]


def test_tech_file_meets_rules():
    found = check(TECH)
    assert not found, "\n".join(found)


def test_spacing_one_unit_below_rule_fails(tmp_path):
    path = planted(tmp_path, '(l_poly, l_poly): ruled("Gat.b")',
                   '(l_poly, l_poly): ruled("Gat.b", nm("Gat.b") - 1)')
    assert about(check(path), "min_spacing[poly, poly]") == [
        f"min_spacing[poly, poly] is {nm('Gat.b') - 1} nm, below Gat.b ({nm('Gat.b')} nm)"
    ]


def test_spacing_at_rule_passes(tmp_path):
    path = planted(tmp_path, '(l_poly, l_poly): ruled("Gat.b")',
                   '(l_poly, l_poly): ruled("Gat.b", nm("Gat.b"))')
    assert about(check(path), "min_spacing[poly, poly]") == []


def test_derived_pitch_one_unit_below_fails(tmp_path):
    floor = nm("Gat.a") + 2 * nm("Cnt.f") + nm("Cnt.a")
    path = planted(tmp_path, 'unit_cell_width = ruled("Gat.a + 2*Cnt.f + Cnt.a")',
                   f'unit_cell_width = ruled("Gat.a + 2*Cnt.f + Cnt.a", {floor - 1})')
    assert any("below Gat.a + 2*Cnt.f + Cnt.a" in line for line in about(check(path), "unit_cell_width"))


def test_area_one_unit_below_fails(tmp_path):
    floor = round(rule("M1.d") * 1e6)
    path = planted(tmp_path, 'l_metal1: ruled_area("M1.d")', f'l_metal1: ruled_area("M1.d", {floor - 1})')
    assert about(check(path), "min_area[metal1]") == [
        f"min_area[metal1] is {floor - 1} nm², below M1.d ({floor} nm²)"
    ]


def test_contact_size_must_equal_rule(tmp_path):
    path = planted(tmp_path, 'l_poly_contact: ruled("Cnt.a")', 'l_poly_contact: ruled("Cnt.a", nm("Cnt.a") + 1)')
    assert any("Cnt.a fixes it" in line for line in about(check(path), "via_size[poly_contact]"))


def test_off_grid_value_fails(tmp_path):
    path = planted(tmp_path, '(l_poly, l_poly): ruled("Gat.b")',
                   '(l_poly, l_poly): ruled("Gat.b", nm("Gat.b") + 1)')
    assert any("manufacturing grid" in line for line in about(check(path), "min_spacing[poly, poly]"))


def test_entry_without_rule_fails(tmp_path):
    path = planted(tmp_path, 'gate_extension = ruled("Gat.c")', 'gate_extension = nm("Gat.c")')
    assert about(check(path), "gate_extension") == [f"gate_extension = {nm('Gat.c')} names no rule"]


def test_unknown_rule_name_fails(tmp_path):
    path = planted(tmp_path, '(l_poly, l_poly): ruled("Gat.b")', '(l_poly, l_poly): ruled("Gat.zz")')
    found = check(path)
    assert len(found) == 1 and "unknown rule name 'Gat.zz'" in found[0]


def test_unreadable_rule_expression_fails(tmp_path):
    path = planted(tmp_path, 'ruled("Gat.c + Gat.b/2",', 'ruled("Gat.c + Gat.b/0",')
    found = check(path)
    assert len(found) == 1 and "cannot be read at 'Gat.b/0'" in found[0]


def test_missing_file_fails(tmp_path):
    assert check(tmp_path / "absent.py") == [f"tech file {tmp_path / 'absent.py'} not found"]


def test_garbled_file_fails():
    found = check(CASES / "tech_garbled.txt")
    assert len(found) == 1 and "cannot be loaded: SyntaxError" in found[0]


def test_file_without_tables_fails(tmp_path):
    path = tmp_path / "empty.py"
    path.write_text("")
    assert "min_spacing is missing or empty" in check(path)


def test_command_fails_on_missing_file(tmp_path, capsys):
    assert main([str(tmp_path / "absent.py")]) == 1
    assert "not found" in capsys.readouterr().out
