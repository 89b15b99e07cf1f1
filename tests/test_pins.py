from pathlib import Path

import klayout.db as db
import pytest

from juxtreg import draw, pins, template
from juxtreg.pins import PinError

# a via landing on Metal1 reaches 145 nm along its endcaps and 105 nm across; its Metal2 reaches 145 and 100.
# the cases are 1.92 um wide on 0.42 um tracks at offset 0 with 0.48 um sites: phases 0, 60, ..., 360 nm.
# as drawn, a phase p puts tracks at x = -p mod 420; mirrored, at x = 1920 - t with t = -p mod 420, and
# since 1920 = 240 mod 420 that is x = 240 + p mod 420. so every residue of x mod 420 in 60 nm steps
# comes up once drawn and once mirrored, and a pin's count is twice the residues it takes:
#   residue     0    60   120   180   240   300   360
#   drawn       0   360   300   240   180   120    60
#   mirrored  180   240   300   360     0    60   120
#   tracks      5     5     5     5     4     4     4   (x below 1920)
PIN_Y = 1505
METAL1 = """\
make_tracks Metal1 -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.48
"""
METAL2 = "make_tracks Metal2 -x_offset {offset} -x_pitch {pitch} -y_offset 0.0 -y_pitch 0.42\n"
METAL3 = """\
make_tracks Metal3 -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.48
"""

N, FN = False, True


def tracks_file(tmp_path, metal2=METAL2.format(offset="0.0", pitch="0.42")):
    path = tmp_path / "make_tracks.tcl"
    path.write_text(METAL1 + metal2 + METAL3)
    return path


def tracks(tmp_path, offset="0.0"):
    return pins.read_tracks(tracks_file(tmp_path, METAL2.format(offset=offset, pitch="0.42")))


def cell_with(tmp_path, pin_boxes, metal2=(), labels=None, name="ju_case_pins"):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)

    def put(layer_name, item):
        top.shapes(layout.layer(*template.LAYERS[layer_name])).insert(item)

    put("prBoundary", db.Box(0, 0, 1920, 3780))
    for pin, shape in pin_boxes.items():
        put("Metal1", shape)
        put("Metal1.pin", shape)
        put("Metal1.text", db.Text(pin, db.Trans((labels or {}).get(pin, shape.bbox().center()))))
    for box in metal2:
        put("Metal2", box)
    path = tmp_path / f"{name}.gds"
    layout.write(str(path))
    return path


def check(tmp_path, pin_boxes, metal2=(), offset="0.0"):
    return pins.check(cell_with(tmp_path, pin_boxes, metal2), "ju_case_pins", tracks(tmp_path, offset))


def landing(x, y=PIN_Y, right_short=0):
    return db.Box(x - 145, y - 105, x + 145 - right_short, y + 105)


def test_fourteen_placements():
    assert pins.cases(480, 420) == [(phase, mirrored) for phase in range(0, 420, 60) for mirrored in (N, FN)]


def test_mirrored_tracks_in_the_cell_frame():
    boundary = db.Box(0, 0, 1920, 3780)
    grid = pins.Tracks(pitch=420, offset=0)
    assert pins.positions(boundary, grid, pins.Case(0, N)) == [0, 420, 840, 1260, 1680]
    # the track at the origin lands on the right side, x = 1920, which is outside [0, 1920)
    assert pins.positions(boundary, grid, pins.Case(0, FN)) == [240, 660, 1080, 1500]


@pytest.mark.parametrize("offset, phase", [("0.0", 300), ("0.06", 360)])
def test_one_landing_wide_pin(tmp_path, offset, phase):
    # x = 960 is residue 120: phase 300 both ways; a 60 nm offset moves it to phase 360
    report = check(tmp_path, {"A": landing(960)}, offset=offset)
    assert report.reach == {"A": [(phase, N), (phase, FN)]}


@pytest.mark.parametrize("pin", [landing(960, right_short=5), db.Box(855, 1360, 1065, 1645)])
def test_pin_one_grid_step_short(tmp_path, pin):
    with pytest.raises(PinError, match="pin A"):
        check(tmp_path, {"A": pin})


def test_tall_pin_takes_the_turned_landing(tmp_path):
    report = check(tmp_path, {"A": db.Box(855, 1360, 1065, 1650)})
    assert report.reach == {"A": [(300, N), (300, FN)]}


@pytest.mark.parametrize("top, count", [(PIN_Y + 105, 2), (PIN_Y + 100, 0)])
def test_landing_under_a_narrow_stub(tmp_path, top, count):
    # the stub above the bar is too narrow for the landing, so the bar alone must hold its 210 nm
    pin = db.Region(db.Box(815, PIN_Y - 105, 1105, top)) + db.Region(db.Box(900, top, 1020, 2400))
    if count:
        assert len(check(tmp_path, {"A": pin}).reach["A"]) == count
    else:
        with pytest.raises(PinError, match="pin A"):
            check(tmp_path, {"A": pin})


@pytest.mark.parametrize("left, right, lost", [
    (455, 1105, []),
    (460, 1105, [(240, N), (360, FN)]),
    (455, 1100, [(300, N), (300, FN)]),
])
def test_window_edges(tmp_path, left, right, lost):
    # centres run from 455 + 145 = 600 to 1105 - 145 = 960, seven 60 nm residues of 420: 7 x 2 = 14.
    # 5 nm off the left edge loses x = 600 (residue 180), 5 nm off the right loses x = 960 (residue 120)
    report = check(tmp_path, {"A": db.Box(left, PIN_Y - 105, right, PIN_Y + 105)})
    assert len(report.reach["A"]) == 14 - len(lost)
    assert not set(lost) & set(report.reach["A"])
    assert all(clear == total for clear, total in report.clear.values())


@pytest.mark.parametrize("wide, narrow", [("A", "B"), ("B", "A")])
def test_pins_counted_apart(tmp_path, wide, narrow):
    report = check(tmp_path, {wide: db.Box(455, 1400, 1105, 1610), narrow: landing(960, y=2505)})
    assert {pin: len(found) for pin, found in report.reach.items()} == {wide: 14, narrow: 2}


@pytest.mark.parametrize("near, too_near", [
    (db.Box(0, PIN_Y + 100 + 210, 1920, PIN_Y + 100 + 410), db.Box(0, PIN_Y + 100 + 205, 1920, PIN_Y + 100 + 405)),
    (db.Box(960 + 145 + 210, 0, 960 + 145 + 410, 3780), db.Box(960 + 145 + 205, 0, 960 + 145 + 405, 3780)),
])
def test_metal2_at_its_spacing(tmp_path, near, too_near):
    assert len(check(tmp_path, {"A": landing(960)}, [near]).reach["A"]) == 2
    with pytest.raises(PinError, match="pin A"):
        check(tmp_path, {"A": landing(960)}, [too_near])


@pytest.mark.parametrize("jumper, worst", [(db.Box(0, 1000, 200, 2800), (0, N)),
                                           (db.Box(1720, 1000, 1920, 2800), (240, N))])
def test_worst_clear_share(tmp_path, jumper, worst):
    # a 200 nm jumper closes every track within 100 + 210 of its sides.
    # at the left (x < 510), phase 0 N keeps 3/5 (0 and 420 closed), phase 240 N 4/5 (180 closed);
    # at the right (x > 1410), phase 0 N keeps 4/5 (1680 closed), phase 240 N 3/5 (1440 and 1860 closed).
    # the 4-track cases keep 3/4 either side: as many clear tracks as 3/5, but a larger share
    report = check(tmp_path, {"A": landing(960)}, [jumper])
    assert report.worst() == worst
    assert report.clear[worst] == (3, 5)
    assert report.clear[(240, N) if worst == (0, N) else (0, N)] == (4, 5)


def test_hand_count(tmp_path):
    # pin 100..700 by 210 high: via centres 245..555, one orientation only (the turned one needs 290 high).
    # jumper 860..1060 across the pin's height: a landing's Metal2 reaching 145 right keeps 210 from it up to
    # x = 860 - 210 - 145 = 505, so the centres are 245..505.
    # drawn phase 0 at 420, 60 at 360, 120 at 300, 360 at 480; mirrored 60 at 300, 120 at 360, 180 at 420,
    # 240 at 480; phase 300 both ways has only 540, closed by the jumper; drawn 180 and mirrored 0 have
    # 240 and 660, drawn 240 and mirrored 360 have 180 and 600, all outside the centres. 8 of 14.
    landed = [(0, N), (60, N), (60, FN), (120, N), (120, FN), (180, FN), (240, FN), (360, N)]

    # a wire 200 wide on a track keeps 210 from the jumper if x <= 860 - 310 = 550 or x >= 1060 + 310 = 1370,
    # so tracks 551..1369 are closed:
    #   residue 0:   0 420 [840 1260] 1680        3/5
    #   residue 60:  60 480 [900 1320] 1740       3/5
    #   residue 120: 120 540 [960] 1380 1800      4/5
    #   residue 180: 180 [600 1020] 1440 1860     3/5
    #   residue 240: 240 [660 1080] 1500          2/4
    #   residue 300: 300 [720 1140] 1560          2/4
    #   residue 360: 360 [780 1200] 1620          2/4
    # the least is 2/4; the first case with it is phase 0 FN (residue 240)
    shares = [
        ((0, N), (3, 5)), ((0, FN), (2, 4)),
        ((60, N), (2, 4)), ((60, FN), (2, 4)),
        ((120, N), (2, 4)), ((120, FN), (2, 4)),
        ((180, N), (2, 4)), ((180, FN), (3, 5)),
        ((240, N), (3, 5)), ((240, FN), (3, 5)),
        ((300, N), (4, 5)), ((300, FN), (4, 5)),
        ((360, N), (3, 5)), ((360, FN), (3, 5)),
    ]
    report = check(tmp_path, {"A": db.Box(100, PIN_Y - 105, 700, PIN_Y + 105)}, [db.Box(860, 1000, 1060, 2800)])
    assert report.reach == {"A": landed}
    assert list(report.clear.items()) == shares
    assert report.worst() == (0, FN)
    assert pins.summary("ju_case_pins", report) == \
        "ju_case_pins: A 8/14; clear tracks 2/4 (50%) worst at phase 0 um FN"


@pytest.mark.parametrize("good, bad", [("A", "B"), ("B", "A")])
def test_only_the_closed_pin_is_named(tmp_path, good, bad):
    boxes = {good: landing(480), bad: landing(1440, right_short=5)}
    with pytest.raises(PinError) as caught:
        check(tmp_path, boxes)
    assert f"pin {bad}" in str(caught.value)
    assert f"pin {good}" not in str(caught.value)


def test_label_off_its_pin(tmp_path):
    path = cell_with(tmp_path, {"A": landing(960)}, labels={"A": db.Point(100, 100)})
    with pytest.raises(PinError, match="label A lies on no Metal1.pin"):
        pins.check(path, "ju_case_pins", tracks(tmp_path))


def test_no_signal_pin(tmp_path):
    with pytest.raises(PinError, match="no labelled signal pin"):
        check(tmp_path, {"VDD": landing(960)})


def test_missing_and_garbled_gds(tmp_path):
    grid = tracks(tmp_path)
    with pytest.raises(PinError, match="does not exist"):
        pins.check(tmp_path / "none.gds", "ju_case_pins", grid)
    bad = tmp_path / "bad.gds"
    bad.write_bytes(b"\0\0garbage")
    with pytest.raises(PinError, match="cannot be read"):
        pins.check(bad, "ju_case_pins", grid)


def test_tracks_of_the_platform_form(tmp_path):
    assert pins.read_tracks(tracks_file(tmp_path)) == (420, 0)


def test_missing_tracks_file(tmp_path):
    with pytest.raises(PinError, match=r"none\.tcl does not exist"):
        pins.read_tracks(tmp_path / "none.tcl")


def test_tracks_file_without_metal2(tmp_path):
    with pytest.raises(PinError, match="no make_tracks line for Metal2"):
        pins.read_tracks(tracks_file(tmp_path, metal2=""))


@pytest.mark.parametrize("line, text", [
    (METAL2.format(offset="0.0", pitch="0.4x2"), "-x_pitch '0.4x2' is not a positive number"),
    (METAL2.format(offset="0.0", pitch="0"), "-x_pitch '0' is not a positive number"),
    (METAL2.format(offset="-0.06", pitch="0.42"), "-x_offset '-0.06' is not a non-negative number"),
    (METAL2.format(offset="0.0", pitch="0.4205"), "-x_pitch 0.4205 um is off the 1 nm grid"),
    ("make_tracks Metal2 -x_offset 0.0 -y_pitch 0.42\n", "has no -x_pitch"),
])
def test_garbled_metal2_line(tmp_path, line, text):
    with pytest.raises(PinError, match=text) as caught:
        pins.read_tracks(tracks_file(tmp_path, metal2=line))
    assert "make_tracks.tcl" in str(caught.value)


def test_command(tmp_path, capsys):
    grid = str(tracks_file(tmp_path))
    good = cell_with(tmp_path, {"A": landing(960)}, name="ju_case_good")
    bad = cell_with(tmp_path, {"A": landing(960, right_short=5)}, name="ju_case_bad")
    assert pins.main(["--tracks", grid, str(good), "ju_case_good"]) == 0
    assert capsys.readouterr().out == "PASS ju_case_good: A 2/14; clear tracks 5/5 (100%) worst at phase 0 um N\n"
    assert pins.main(["--tracks", grid, str(good), "ju_case_good", str(bad), "ju_case_bad"]) == 1
    assert capsys.readouterr().out.splitlines()[1].startswith("FAIL ju_case_bad: ")
    assert pins.main(["--tracks", str(tmp_path / "none.tcl"), str(good), "ju_case_good"]) == 1
    assert "FAIL tracks file" in capsys.readouterr().out


@pytest.mark.parametrize("argv", [[], ["--tracks", "make_tracks.tcl"], ["cell.gds", "ju_case_pins"],
                                  ["--tracks", "make_tracks.tcl", "cell.gds"]])
def test_command_usage(argv, capsys):
    assert pins.main(argv) == 2
    assert "usage" in capsys.readouterr().err


def test_hand_count_of_ju_rstsync2_1(tmp_path):
    # the cell is 24.00 um wide. drawn at phase p, its tracks lie at x = (-p mod 0.42) + 0.42 k below 24.00,
    # which is 58 tracks for p = 0 (0 to 23.94) and 57 for every other phase (the first at 0.06 to 0.36 leaves
    # the 58th past 24.00). mirrored, x = 24.00 - t with 0 < t <= 24.00 and t = (-p mod 0.42) + 0.42 k: 58 only
    # where t reaches 24.00 exactly, which is 0.06 + 0.42 x 57, so p = 0.36, and 57 elsewhere (p = 0 loses t = 0).
    # the cell holds no Metal2, so every one is clear; each pin is a 0.95 um run, longer than the 0.65 um that
    # a landing at every 0.06 um step needs, so every pin takes a Via1 in all 14 placements
    source = Path(__file__).parent.parent / "cells" / "ju_rstsync2_1" / "layout.py"
    gds = draw.load(source).write(tmp_path / "ju_rstsync2_1.gds")
    report = pins.check(gds, "ju_rstsync2_1", tracks(tmp_path))
    expected = {}
    for phase in range(0, 420, 60):
        expected[pins.Case(phase, False)] = 58 if phase == 0 else 57
        expected[pins.Case(phase, True)] = 58 if phase == 360 else 57
    assert {case: total for case, (clear, total) in report.clear.items()} == expected
    assert all(clear == total for clear, total in report.clear.values())
    assert {pin: len(found) for pin, found in report.reach.items()} == {"CLK": 14, "Q": 14, "RESET_B": 14}
