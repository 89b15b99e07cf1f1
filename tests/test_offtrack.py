import pytest

from juxtreg import offtrack
from juxtreg.offtrack import OfftrackError
from juxtreg.pins import Tracks

TRACKS = Tracks(pitch=420, offset=0)

# a 4.80 um cell with one pin A from x = 1.00 to 2.00 um
LEF = """MACRO ju_case_1
  SIZE 4.8 BY 3.78 ;
  PIN A
    PORT
      LAYER Metal1 ;
        RECT 1.0 1.5 2.0 1.71 ;
    END
  END A
END ju_case_1
"""


def block(x, orient, via_x, via="Via1_XY", units=1000, nets=True):
    text = f"""UNITS DISTANCE MICRONS {units} ;
COMPONENTS 1 ;
    - u1 ju_case_1 + FIXED ( {x} 0 ) {orient} ;
END COMPONENTS
"""
    if nets:
        text += f"""NETS 1 ;
    - a ( u1 A ) + USE SIGNAL
      + ROUTED Metal2 ( {via_x} 1600 ) ( * 9000 )
      NEW Metal1 ( {via_x} 1600 ) {via} ;
END NETS
"""
    return text


def result(def_text):
    return offtrack.report(def_text, LEF, "ju_case_1", ["u1"], TRACKS)


def test_via_on_and_just_off_a_track():
    # placed as drawn at x = 0, the pin spans x = 1000 to 2000; 1260 is 3 x 420, 1265 is 5 nm past it
    assert result(block(0, "N", 1260)) == {("u1", "A"): [(1260, True)]}
    assert result(block(0, "N", 1265)) == {("u1", "A"): [(1265, False)]}


def test_mirrored_pin():
    # mirrored at x = 4200 the pin spans 4200 + 4800 - 2000 = 7000 to 4200 + 4800 - 1000 = 8000;
    # 7140 is 17 x 420 and lies on it, 6720 (16 x 420) lies 280 nm left of it
    assert result(block(4200, "FN", 7140)) == {("u1", "A"): [(7140, True)]}
    assert result(block(4200, "FN", 6720)) == {("u1", "A"): []}


def test_command_names_what_is_off(tmp_path, capsys):
    tracks = tmp_path / "make_tracks.tcl"
    tracks.write_text("make_tracks Metal2 -x_offset 0.0 -x_pitch 0.42 -y_offset 0.0 -y_pitch 0.42\n")
    lef = tmp_path / "cell.lef"
    lef.write_text(LEF)
    for via_x, expected in ((1265, "u1/A (Via1 at x = 1.265 um)"), (2520, "u1/A (no Via1 on the pin)"),
                            (1260, "off a track: none")):
        design = tmp_path / "block.def"
        design.write_text(block(0, "N", via_x))
        assert offtrack.main(["--tracks", str(tracks), str(design), str(lef), "ju_case_1", "u1"]) == 0
        assert expected in capsys.readouterr().out


@pytest.mark.parametrize("text, message", [
    (block(0, "N", 1260, units=2000), "units of 2000"),
    (block(0, "N", 1260, nets=False), "no NETS section"),
    (block(0, "N", 1260).replace("ju_case_1 +", "ju_other_1 +"), "u1 is a ju_other_1"),
    (block(0, "N", 1260).replace("( u1 A )", "( u1 B )"), "no pin B"),
    (block(0, "N", 1260).replace("NEW Metal1 ( 1260 1600 ) Via1_XY", "NEW Metal1 Via1_XY"), "Via1 with no point"),
    (block(0, "W", 1260), "orientation W"),
    (block(0, "N", 1260).replace("- u1 ", "- u2 "), "places no instance u1"),
])
def test_garbled_input(text, message):
    with pytest.raises(OfftrackError, match=message):
        result(text)


def test_macro_missing_from_the_lef():
    with pytest.raises(OfftrackError, match="no macro ju_case_2"):
        offtrack.report(block(0, "N", 1260), LEF, "ju_case_2", ["u1"], TRACKS)


def test_missing_files(tmp_path, capsys):
    tracks = tmp_path / "make_tracks.tcl"
    tracks.write_text("make_tracks Metal2 -x_offset 0.0 -x_pitch 0.42 -y_offset 0.0 -y_pitch 0.42\n")
    assert offtrack.main(["--tracks", str(tracks), str(tmp_path / "none.def"), str(tmp_path / "none.lef"),
                          "ju_case_1", "u1"]) == 1
    assert "DEF" in capsys.readouterr().out
