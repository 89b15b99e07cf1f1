import subprocess
from pathlib import Path

import klayout.db as db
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
ROW ROW_0 CoreSite 0 0 N DO 42 BY 1 STEP 480 0 ;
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
    return text + "END DESIGN\n"


# two fixed cells laid out like the flow's 6_final.def, fixed1 mirrored with its pin from x = 12.40 to 13.40 um
FINAL = """VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN juxtreg_block ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 20160 15120 ) ;
ROW ROW_0 CoreSite 0 0 N DO 42 BY 1 STEP 480 0 ;
TRACKS X 0 DO 48 STEP 420 LAYER Metal2 ;
VIAS 1 ;
    - via1_2_2200_440_1_5_410_410 + VIARULE Via1Array-0 + CUTSIZE 190 190 + LAYERS Metal1 Via1 Metal2
      + CUTSPACING 220 220 + ENCLOSURE 5 145 50 5 + ROWCOL 1 5 ;
END VIAS
COMPONENTS 2 ;
    - fixed0 ju_case_1 + FIXED ( 0 0 ) N ;
    - fixed1 ju_case_1 + FIXED ( 9600 0 ) FN ;
END COMPONENTS
PINS 1 ;
    - clk + NET clk + DIRECTION INPUT + USE SIGNAL
      + PORT
        + LAYER Metal2 ( -100 -300 ) ( 100 300 )
        + PLACED ( 1260 15120 ) S ;
END PINS
SPECIALNETS 1 ;
    - VSS ( * VSS ) + USE GROUND
      + ROUTED Metal1 440 + SHAPE FOLLOWPIN ( 0 0 ) ( 20160 0 ) ;
END SPECIALNETS
NETS 2 ;
    - clk ( PIN clk ) ( fixed0 A ) + USE SIGNAL
      + ROUTED Metal2 ( 1260 1600 ) ( * 15120 )
      NEW Metal1 ( 1260 1600 ) Via1_XY ;
    - d ( fixed1 A ) + USE SIGNAL
      + ROUTED Metal2 ( 12605 1600 ) ( * 9000 )
      NEW Metal1 ( 12605 1600 ) Via1_XY ;
END NETS
END DESIGN
"""


def run(tmp_path, def_text, lef_text=LEF, instances=("u1",)):
    tracks = tmp_path / "make_tracks.tcl"
    tracks.write_text("make_tracks Metal2 -x_offset 0.0 -x_pitch 0.42 -y_offset 0.0 -y_pitch 0.42\n")
    paths = []
    for name, content in (("6_final.def", def_text), ("cell.lef", lef_text)):
        paths.append(tmp_path / name)
        if isinstance(content, bytes):
            paths[-1].write_bytes(content)
        else:
            paths[-1].write_text(content)
    return offtrack.main(["--tracks", str(tracks), *map(str, paths), "ju_case_1", *instances]), *paths


def gds(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("ju_case_1")
    cell.shapes(layout.layer(8, 0)).insert(db.Box(1000, 1500, 2000, 1710))
    path = tmp_path / "ju_case_1.gds"
    layout.write(str(path))
    return path.read_bytes()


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
        # one instance stands at one phase of seven, so the command fails after its report
        assert offtrack.main(["--tracks", str(tracks), str(design), str(lef), "ju_case_1", "u1"]) == 1
        out = capsys.readouterr().out
        assert expected in out
        assert "ju_case_1: phases 1 of 7 as drawn, 0 of 7 mirrored in x" in out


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


@pytest.mark.parametrize("text, message", [
    (block(0, "N", 1260).replace("END DESIGN\n", ""), "has no END DESIGN"),
    (block(0, "N", 1260).replace("END COMPONENTS\n", ""), "reaches NETS 1 ; at line 5 inside COMPONENTS"),
    (block(0, "N", 1260).replace("END NETS\n", ""), "reaches END DESIGN at line 10 inside NETS"),
    (block(0, "N", 1260).replace("END NETS\nEND DESIGN\n", ""), "ends at line 9 inside NETS"),
    (block(0, "N", 1260).replace("Via1_XY ;", "Via1_XY"), "no ';' closing the NETS record at line 7"),
    (block(0, "N", 1260).replace("+ FIXED ( 0 0 ) N ;", "+ FIXED ( 0 0 ) N"), "no ';' closing the COMPONENTS"),
    (block(0, "N", 1260).replace("NETS 1 ;", "NETS 2 ;"), "holds 1 NETS records, not the 2 declared"),
], ids=["no END DESIGN", "no END COMPONENTS", "no END NETS", "no END NETS nor END DESIGN", "net with no ;",
        "component with no ;", "net count"])
def test_def_cut_short(text, message):
    with pytest.raises(OfftrackError, match=message):
        result(text)


def test_every_cut_of_the_block_fails():
    text = block(0, "N", 1260)
    for cut in range(text.index("END DESIGN") + len("END DESIGN")):
        with pytest.raises(OfftrackError):
            result(text[:cut])


def test_block_cut_inside_nets():
    text = block(0, "N", 1260)
    with pytest.raises(OfftrackError, match=r"inside NETS \(no END NETS\)"):
        result(text[:text.index("NEW Metal1")])


def test_final_def_as_written(tmp_path, capsys):
    # fixed0 stands at phase 0 as drawn, and fixed1 mirrored has its right side at 14.40 um, phase 0.12 um
    assert run(tmp_path, FINAL, instances=("fixed0", "fixed1"))[0] == 1
    assert capsys.readouterr().out == ("2 pins, 2 Via1 on them; off a track: fixed1/A (Via1 at x = 12.605 um)\n"
                                       "ju_case_1: phases 1 of 7 as drawn, 1 of 7 mirrored in x\n"
                                       "FAIL ju_case_1: the instances do not stand at every phase of the tracks "
                                       "(as drawn none at 0.06, 0.12, 0.18, 0.24, 0.3, 0.36 um; "
                                       "mirrored in x none at 0, 0.06, 0.18, 0.24, 0.3, 0.36 um)\n")


@pytest.mark.parametrize("cut, message", [
    ("END NETS", "ends at line 33 inside NETS (no END NETS)"),
    ("NEW Metal1 ( 1260", "ends at line 30 inside NETS (no END NETS)"),
    ("- d ( fixed1", "ends at line 31 inside NETS (no END NETS)"),
])
def test_final_def_cut_inside_nets(tmp_path, capsys, cut, message):
    status, design, _ = run(tmp_path, FINAL[:FINAL.index(cut)], instances=("fixed0", "fixed1"))
    assert status == 1
    assert capsys.readouterr().out == f"FAIL DEF {design} {message}\n"


def test_gds_given_as_the_lef(tmp_path, capsys):
    status, _, lef = run(tmp_path, block(0, "N", 1260), gds(tmp_path))
    assert status == 1
    assert capsys.readouterr().out == f"FAIL LEF {lef} is not text\n"


def test_gds_given_as_the_def(tmp_path, capsys):
    status, design, _ = run(tmp_path, gds(tmp_path))
    assert status == 1
    assert capsys.readouterr().out == f"FAIL DEF {design} is not text\n"


def test_binary_that_decodes_as_ascii(tmp_path, capsys):
    # a HEADER and BGNLIB record with every byte below 0x80
    status, _, lef = run(tmp_path, block(0, "N", 1260), b"\x00\x06\x00\x02\x00\x07\x00\x1c\x01\x02" + bytes(24))
    assert status == 1
    assert capsys.readouterr().out == f"FAIL LEF {lef} is not text\n"


# fixed rows: seven instances as drawn and seven mirrored in x must stand at all seven phases

FIXED_SITES = Path(__file__).parent.parent / "block" / "fixed_sites.tcl"


def fixed_sites(width):
    result = subprocess.run(["tclsh"], input=f"source {FIXED_SITES}\nputs [fixed_sites {width} 7]\n",
                            capture_output=True, text=True, check=True)
    return [int(site) for site in result.stdout.split()]


def rows(width, sites, mirrored_sites=None):
    """A DEF with instances of a cell of `width` sites at these sites of an N row and, mirrored, of an FS row."""
    lines = ["UNITS DISTANCE MICRONS 1000 ;", "ROW ROW_0 CoreSite 0 0 N DO 500 BY 1 STEP 480 0 ;",
             "ROW ROW_1 CoreSite 0 3780 FS DO 500 BY 1 STEP 480 0 ;"]
    placed = [(site, 0, "N") for site in sites] + [(site, 3780, "S") for site in (mirrored_sites or sites)]
    lines.append(f"COMPONENTS {len(placed)} ;")
    lines += [f"    - f{k} ju_case_{width} + FIXED ( {site * 480} {y} ) {orient} ;" for k, (site, y, orient) in enumerate(placed)]
    lines += ["END COMPONENTS", "NETS 0 ;", "END NETS", "END DESIGN"]
    lef = f"MACRO ju_case_{width}\n  SIZE {width * 0.48:.2f} BY 3.78 ;\nEND ju_case_{width}\n"
    return "\n".join(lines) + "\n", lef, [f"f{k}" for k in range(len(placed))]


def abutted(width):
    return [k * width for k in range(7)]


@pytest.mark.parametrize("width", [49, 56])
def test_abutted_width_of_seven_sites_stands_at_one_phase(width):
    text, lef, names = rows(width, abutted(width))
    count, missing = offtrack.uncovered(text, lef, f"ju_case_{width}", names, TRACKS)
    assert count == 7
    assert missing == {False: [60, 120, 180, 240, 300, 360], True: [60, 120, 180, 240, 300, 360]}


@pytest.mark.parametrize("width, gaps", [(49, 6), (56, 6), (50, 0), (47, 0)])
def test_fixed_sites_take_every_phase(width, gaps):
    sites = fixed_sites(width)
    assert sorted(site % 7 for site in sites) == list(range(7))
    steps = [after - before - width for before, after in zip(sites, sites[1:])]
    assert steps.count(1) == gaps and set(steps) <= {0, 1}
    text, lef, names = rows(width, sites)
    assert offtrack.uncovered(text, lef, f"ju_case_{width}", names, TRACKS)[1] == {False: [], True: []}


def test_one_mirrored_phase_short_fails(tmp_path, capsys):
    # the mirrored row loses its last instance, whose right side at 6 x 47 + 47 = 329 = 47 x 7 sites was the one at phase 0
    sites = fixed_sites(47)
    text, lef, names = rows(47, sites, sites[:6])
    count, missing = offtrack.uncovered(text, lef, "ju_case_47", names, TRACKS)
    assert missing == {False: [], True: [0]}
    status, _, _ = run(tmp_path, text, lef.replace("ju_case_47", "ju_case_1"), instances=names)
    assert status == 1


def test_every_phase_in_both_orientations_passes(tmp_path, capsys):
    text, lef, names = rows(47, fixed_sites(47))
    status, _, _ = run(tmp_path, text.replace("ju_case_47", "ju_case_1"), lef.replace("ju_case_47", "ju_case_1"), instances=names)
    assert status == 0
    assert capsys.readouterr().out == ("0 pins, 0 Via1 on them; off a track: none\n"
                                       "ju_case_1: phases 7 of 7 as drawn, 7 of 7 mirrored in x\n")


def test_def_without_rows_fails():
    text, lef, names = rows(47, fixed_sites(47))
    with pytest.raises(OfftrackError, match="no ROW with a STEP"):
        offtrack.uncovered(text.replace("STEP 480 0", ""), lef, "ju_case_47", names, TRACKS)
