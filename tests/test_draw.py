from pathlib import Path

import klayout.db as db
import pytest

from juxtreg import draw, template
from juxtreg.draw import Cell, LayoutError

CASE = Path(__file__).parent / "cases" / "ju_case_inv"


def layer_region(layout, cell, name):
    return db.Region(cell.shapes(layout.layer(*template.LAYERS[name])))


def test_inverter_case(tmp_path):
    cell = draw.load(CASE / "layout.py")
    path = cell.write(tmp_path / "ju_case_inv.gds")
    layout = db.Layout()
    layout.read(str(path))
    top = layout.cell("ju_case_inv")
    shape = template.template()
    assert top.bbox().height() > shape.height
    assert cell.width % shape.site == 0
    assert layer_region(layout, top, "prBoundary").bbox() == db.Box(0, 0, cell.width, shape.height)
    for name in ("Activ", "GatPoly", "Cont", "Metal1", "Metal1.pin", "pSD", "NWell"):
        assert not layer_region(layout, top, name).is_empty(), name
    labels = {shape.text_string for shape in top.shapes(layout.layer(*template.LAYERS["Metal1.text"])).each()}
    assert labels == {"A", "Y", "VDD", "VSS"}


def test_devices_come_from_columns():
    cell = Cell("ju_case_nand")
    cell.row("VSS/Y A/A ./VDD B/B Y/Y")
    found = {(device.row, device.gate, device.left, device.right, device.width) for device in cell.devices()}
    assert found == {("n", "A", "VSS", ".", 420), ("n", "B", ".", "Y", 420),
                     ("p", "A", "Y", "VDD", 630), ("p", "B", "VDD", "Y", 630)}


def test_gate_width_override():
    cell = Cell("ju_case_wide")
    cell.row("Y/Y A/A VSS/VDD", widths={1: (720, 1000)})
    assert [device.width for device in cell.devices()] == [720, 1000]


def test_break_is_wider_than_a_column():
    cell = Cell("ju_case_break")
    cell.row("Y/Y A/A VSS/VDD | Z/Z B/B VSS/VDD")
    first, second = cell.columns[2], cell.columns[3]
    assert second.x - first.x == cell.rule.break_pitch
    assert cell.columns[1].x - cell.columns[0].x == cell.rule.column_pitch


def test_islands_give_the_row_of_their_tokens():
    joined = Cell("ju_case_islands")
    joined.islands([["Y/Y", ("A/A", 720, None), "VSS/VDD"], ["Z/Z", "B/B", "VSS/VDD"]])
    plain = Cell("ju_case_islands")
    plain.row("Y/Y A/A VSS/VDD | Z/Z B/B VSS/VDD", widths={1: (720, None)})
    assert [(c.x, c.kind, c.nets, c.widths) for c in joined.columns] == [(c.x, c.kind, c.nets, c.widths) for c in plain.columns]
    assert [device.width for device in joined.devices()] == [720, 420, 630, 630]


def test_island_column_of_the_wrong_shape_is_named():
    with pytest.raises(LayoutError, match=r"column \('A/A', 720\) is not \(token, NMOS width, PMOS width\)"):
        Cell("ju_case_bad").islands([["Y/Y", ("A/A", 720), "VSS/VDD"]])


@pytest.mark.parametrize("text, message", [
    ("Y/Y A/A", "end on a diffusion"),
    ("Y/Y A VSS/VDD", "not NMOS/PMOS"),
    ("| Y/Y A/A VSS/VDD", "must follow a diffusion"),
])
def test_bad_rows(text, message):
    with pytest.raises(LayoutError, match=message):
        Cell("ju_case_bad").row(text)


def test_width_on_a_diffusion_column():
    with pytest.raises(LayoutError, match="no gate"):
        Cell("ju_case_bad").row("Y/Y A/A VSS/VDD", widths={0: (420, 630)})


def test_gate_without_diffusion():
    cell = Cell("ju_case_bad")
    cell.row("x/Y A/A VSS/VDD")
    with pytest.raises(LayoutError, match="no diffusion beside it"):
        cell.devices()


def test_unknown_track_and_column():
    cell = Cell("ju_case_bad")
    cell.row("Y/Y A/A VSS/VDD")
    with pytest.raises(LayoutError, match="unknown track 'q9'"):
        cell.m1("Y", (0, "n"), (0, "q9"))
    with pytest.raises(LayoutError, match="no column 7"):
        cell.m1("Y", (0, "n"), (7, "n"))


def test_bent_wire():
    cell = Cell("ju_case_bad")
    cell.row("Y/Y A/A VSS/VDD")
    cell.m1("Y", (0, "n"), (2, "p"))
    with pytest.raises(LayoutError, match="bends off the axes"):
        cell.build()


def test_missing_source(tmp_path):
    with pytest.raises(LayoutError, match="does not exist"):
        draw.load(tmp_path / "layout.py")


def test_source_without_cell(tmp_path):
    source = tmp_path / "layout.py"
    source.write_text("x = 1\n")
    with pytest.raises(LayoutError, match="defines no Cell"):
        draw.load(source)


def test_command_keeps_what_was_built(tmp_path, capsys):
    out = tmp_path / "ju_case_inv.gds"
    assert draw.main([str(CASE / "layout.py"), str(out)]) == 0
    before = out.read_bytes()
    bad = tmp_path / "bad.py"
    bad.write_text("from juxtreg.draw import Cell\ncell = Cell('ju_case_inv')\ncell.row('Y/Y A/A')\n")
    assert draw.main([str(bad), str(out)]) == 1
    assert "end on a diffusion" in capsys.readouterr().err
    assert out.read_bytes() == before


def test_misspelt_setting_fails_at_once():
    cell = Cell("ju_case_inv")
    with pytest.raises(LayoutError, match="no setting contact_limt .did you mean contact_limit"):
        cell.contact_limt = 1
    cell.contact_limit = 1
    assert cell.contact_limit == 1


def test_source_with_a_misspelt_setting(tmp_path, capsys):
    source = tmp_path / "layout.py"
    source.write_text("from juxtreg.draw import Cell\ncell = Cell('ju_case_inv')\ncell.contact_limt = 1\n")
    assert draw.main([str(source), str(tmp_path / "ju_case_inv.gds")]) == 1
    assert "no setting contact_limt" in capsys.readouterr().err
    assert not (tmp_path / "ju_case_inv.gds").exists()


def test_gds_named_for_another_cell_is_refused(tmp_path, capsys):
    other = tmp_path / "ju_rstsync2_1.gds"
    other.write_bytes(b"earlier build")
    assert draw.main([str(CASE / "layout.py"), str(other)]) == 1
    message = capsys.readouterr().err
    assert "draws ju_case_inv" in message and "named for ju_rstsync2_1" in message
    assert other.read_bytes() == b"earlier build"


@pytest.mark.parametrize("call", [
    lambda cell: cell.gate(3, "t3"),
    lambda cell: cell.pad(-1, "t3"),
    lambda cell: cell.bridge("t3", (1, "n"), (9, "n")),
    lambda cell: cell.contact("Y", 5, "t3"),
    lambda cell: cell.crossunder("Y", 3, "t3", "t4"),
])
def test_column_past_the_last_is_named(call):
    cell = Cell("ju_case_bad")
    cell.row("Y/Y A/A VSS/VDD")
    with pytest.raises(LayoutError, match="there is no column (3|-1|9|5); the cell has columns 0 to 2"):
        call(cell)


def test_width_of_a_column_past_the_last():
    with pytest.raises(LayoutError, match="no column 7"):
        Cell("ju_case_bad").row("Y/Y A/A VSS/VDD", widths={7: (420, 630)})


def test_label_of_an_l_shaped_pin_lies_on_it(tmp_path):
    cell = Cell("ju_case_bent")
    cell.row("Y/Y A/A VSS/VDD")
    cell.gate(1, "t3")
    cell.m1("Y", (0, "n"), (0, "p"))
    cell.pin("A", ((1, 0), "t3"), ((2, 0), "t3"))
    cell.pin("A", ((2, 0), "t3"), ((2, 0), "t5"))
    layout, top = cell.build()
    pin = layer_region(layout, top, "Metal1.pin").merged()
    labels = [shape.text_pos for shape in top.shapes(layout.layer(*template.LAYERS["Metal1.text"])).each()
              if shape.text_string == "A"]
    assert len(labels) == 1
    assert any(polygon.inside(labels[0]) for polygon in pin.each())


# a row wide enough that no landing is lengthened into a side
WIDE = "VSS/VDD A/A Y/Y B/B VSS/VDD"


def test_metal2_is_refused():
    cell = Cell("ju_case_bad")
    cell.row(WIDE)
    with pytest.raises(LayoutError, match="Metal2 of Y refused"):
        cell.m2("Y", (0, "t2"), (4, "t2"))


def test_jumper_needs_a_reason_and_a_column():
    cell = Cell("ju_case_jumper")
    cell.row(WIDE)
    with pytest.raises(LayoutError, match="has no reason"):
        cell.jumper("Y", 2, "t2", "t5", " ")
    with pytest.raises(LayoutError, match="is not vertical"):
        cell.jumper("Y", 2, "t3", "t3", "crossing")
    cell.jumper("Y", 2, "t2", "t5", "crossing")
    layout, top = cell.build()
    metal2 = layer_region(layout, top, "Metal2").merged()
    assert metal2.count() == 1
    box = metal2.bbox()
    assert box.width() < box.height()
    assert cell.jumpers == [("Y", 2, "crossing")]


def test_crossunder_joins_two_contacts_in_poly(tmp_path):
    cell = Cell("ju_case_cross")
    cell.row(WIDE)
    cell.crossunder("Y", 2, "t3", "t4")
    layout, top = cell.build()
    poly = layer_region(layout, top, "GatPoly").merged()
    x, middle = cell.columns[2].x, (cell.yof("t3") + cell.yof("t4")) // 2
    assert not poly.interacting(db.Region(db.Box(x - 1, middle - 1, x + 1, middle + 1))).is_empty()
    contacts = layer_region(layout, top, "Cont")
    on_poly = contacts & poly
    assert on_poly.count() == 2


@pytest.mark.parametrize("track", ["t2", "t5"])
def test_crossunder_pad_kept_off_the_diffusion(track):
    cell = Cell("ju_case_cross")
    cell.row(WIDE)
    with pytest.raises(LayoutError, match="breaks (Gat.d|Cnt.e)"):
        cell.crossunder("Y", 2, track, "t4")


def test_crossunder_on_a_gate_column():
    cell = Cell("ju_case_cross")
    cell.row(WIDE)
    with pytest.raises(LayoutError, match="column 1 is a gate"):
        cell.crossunder("Y", 1, "t3", "t4")


@pytest.mark.parametrize("track, fits", [("t2", False), ("t3", True), ("t4", True), ("t5", False)])
def test_gate_contact_kept_off_the_activ(track, fits):
    cell = Cell("ju_case_pad")
    cell.row(WIDE)
    if fits:
        cell.gate(1, track)
        cell.build()
    else:
        cell.gate(1, track)
        with pytest.raises(LayoutError, match="closer than Cnt.e"):
            cell.build()


def test_tracks_fit_between_the_contact_landings():
    cell = Cell("ju_case_tracks")
    cell.row(WIDE)
    rule = cell.rule
    count = cell.track_count()
    assert cell.yof("t1") - rule.m1_width // 2 - (cell.yof("n") + rule.cont // 2) == rule.m1_space
    last = cell.yof(f"t{count}") + rule.m1_width // 2
    assert cell.yof("p") - rule.cont // 2 - last >= rule.m1_space
    assert cell.yof("p") - rule.cont // 2 - (last + rule.track_pitch) < rule.m1_space
    with pytest.raises(LayoutError, match="unknown track"):
        cell.yof(f"t{count + 1}")


def test_notch_between_a_pad_and_its_own_wire_is_closed():
    # pad at t3 reaches 0.15 um above the track, the wire at t4 0.065 um below its own: 0.34 - 0.215 = 0.125 um
    # of notch, under Gat.b, which the generator fills
    cell = Cell("ju_case_notch")
    cell.row(WIDE)
    cell.contact("Y", 2, "t3")
    cell.poly("Y", (2, "t3"), (2, "t4"))
    cell.poly("Y", (2, "t4"), (3, "t4"))
    layout, top = cell.build()
    poly = layer_region(layout, top, "GatPoly").merged()
    x, middle = cell.columns[2].x + 100, (cell.yof("t3") + 150 + cell.yof("t4") - 65) // 2
    assert not poly.interacting(db.Region(db.Box(x - 1, middle - 1, x + 1, middle + 1))).is_empty()


@pytest.mark.parametrize("widths, fits", [
    # NMOS from 0.71 um: its Activ keeps NW.d (0.31) from the NWell at 1.75 up to 0.73 um wide
    ((730, None), True), ((740, None), False),
    # PMOS down from 3.07 um: the NWell encloses it by NW.c (0.31) up to 1.01 um wide
    ((None, 1010), True), ((None, 1020), False),
])
def test_device_width_limits(widths, fits):
    cell = Cell("ju_case_wide")
    text = "Y/Y A/A VSS/VDD"
    if fits:
        cell.row(text, widths={1: widths})
    else:
        with pytest.raises(LayoutError, match="NW.d" if widths[0] else "NW.c"):
            cell.row(text, widths={1: widths})


def test_contact_limit_packs_one_contact():
    cell = Cell("ju_case_wide")
    cell.row("Y/Y A/A VSS/VDD", widths={1: (720, 1000)})
    assert cell.contact_span(cell.columns[0], 0)[2] == 2
    assert cell.contact_span(cell.columns[0], 1)[2] == 3
    cell.contact_limit = 1
    assert cell.contact_span(cell.columns[0], 0)[2] == 1
    assert cell.contact_span(cell.columns[0], 1)[2] == 1


def test_notch_between_a_pin_and_its_own_landing_is_closed():
    # a pin grown up from t2 ends 0.13 um under a contact landing on t3 beside the pin's own wire;
    # the gap of the same net is under M1.b, so it is filled
    cell = Cell("ju_case_pin_notch")
    cell.row("VSS/VDD A/A Y/Y")
    cell.contact("A", 1, "t3")
    cell.m1("A", (1, "t2"), (1, "t3"))
    cell.pin_run("A", 0, 2, "t2", 1)
    layout, top = cell.build()
    metal = db.Region(top.shapes(layout.layer(*template.LAYERS["Metal1"]))).merged()
    assert metal.notch_check(cell.rule.m1_space).is_empty()
