import klayout.db as db
import pytest

from juxtreg import pins, template
from juxtreg.pins import PinError

# a via landing on Metal1 reaches 145 nm along its endcaps and 105 nm across; its Metal2 reaches 145 and 100
PIN_Y = 1505


def cell_with(tmp_path, pin_boxes, metal2=(), labels=None):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("ju_case_pins")

    def put(name, item):
        top.shapes(layout.layer(*template.LAYERS[name])).insert(item)

    put("prBoundary", db.Box(0, 0, 1920, 3780))
    for name, box in pin_boxes.items():
        put("Metal1", box)
        put("Metal1.pin", box)
        put("Metal1.text", db.Text(name, db.Trans((labels or {}).get(name, box.center()))))
    for box in metal2:
        put("Metal2", box)
    path = tmp_path / "ju_case_pins.gds"
    layout.write(str(path))
    return path


def landing(x, right_short=0):
    return db.Box(x - 145, PIN_Y - 105, x + 145 - right_short, PIN_Y + 105)


def test_pin_just_wide_enough(tmp_path):
    assert pins.check(cell_with(tmp_path, {"A": landing(960)}), "ju_case_pins") == {"A": [960]}


def test_pin_one_grid_step_short(tmp_path):
    with pytest.raises(PinError, match="pin A"):
        pins.check(cell_with(tmp_path, {"A": landing(960, right_short=5)}), "ju_case_pins")


def test_metal2_at_its_spacing(tmp_path):
    above = db.Box(0, PIN_Y + 100 + 210, 1920, PIN_Y + 100 + 410)
    assert pins.check(cell_with(tmp_path, {"A": landing(960)}, [above]), "ju_case_pins") == {"A": [960]}


def test_metal2_one_grid_step_too_close(tmp_path):
    above = db.Box(0, PIN_Y + 100 + 205, 1920, PIN_Y + 100 + 405)
    with pytest.raises(PinError, match="pin A"):
        pins.check(cell_with(tmp_path, {"A": landing(960)}, [above]), "ju_case_pins")


@pytest.mark.parametrize("good, bad", [("A", "B"), ("B", "A")])
def test_only_the_closed_pin_is_named(tmp_path, good, bad):
    boxes = {good: landing(480), bad: landing(1440, right_short=5)}
    with pytest.raises(PinError) as caught:
        pins.check(cell_with(tmp_path, boxes), "ju_case_pins")
    assert f"pin {bad}" in str(caught.value)
    assert f"pin {good}" not in str(caught.value)


def test_label_off_its_pin(tmp_path):
    path = cell_with(tmp_path, {"A": landing(960)}, labels={"A": db.Point(100, 100)})
    with pytest.raises(PinError, match="label A lies on no Metal1.pin"):
        pins.check(path, "ju_case_pins")


def test_no_signal_pin(tmp_path):
    with pytest.raises(PinError, match="no labelled signal pin"):
        pins.check(cell_with(tmp_path, {"VDD": landing(960)}), "ju_case_pins")


def test_missing_and_garbled_gds(tmp_path):
    with pytest.raises(PinError, match="does not exist"):
        pins.check(tmp_path / "none.gds", "ju_case_pins")
    bad = tmp_path / "bad.gds"
    bad.write_bytes(b"\0\0garbage")
    with pytest.raises(PinError, match="cannot be read"):
        pins.check(bad, "ju_case_pins")


def test_command_fails_on_a_closed_pin(tmp_path, capsys):
    path = cell_with(tmp_path, {"A": landing(960, right_short=5)})
    assert pins.main([str(path), "ju_case_pins"]) == 1
    assert "FAIL" in capsys.readouterr().out
