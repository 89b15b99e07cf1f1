"""The reset-pulse bench: its Liberty reading, its judgement on made-up delays, the inputs it refuses, and one run on
the schematic of ju_dedffrn_1 at tt."""

import io
from contextlib import redirect_stderr, redirect_stdout
from pathlib import Path

import pytest

from juxtreg.bench import reset_pulse
from juxtreg.bench.command import BenchError, standalone_header
from juxtreg.bench.reset_pulse import Capture, ResetPulseError

ROOT = Path(__file__).parent.parent
CASES = ROOT / "tests" / "cases" / "reset_pulse"
SCHEMATIC = ROOT / "cells" / "ju_dedffrn_1" / "ju_dedffrn_1.cdl"
LIB = ROOT / "lib" / "juxtreg_tt_1p20V_25C.lib"
VDD = 1.2


# Liberty

def test_good_liberty():
    limits = reset_pulse.read_limits(CASES / "good.lib")
    assert limits.width == pytest.approx(0.15e-9)
    assert limits.reset_slew == pytest.approx(0.0186e-9)
    assert limits.recovery["recovery_rising"] == pytest.approx((0.14e-9, 0.0186e-9))
    assert limits.recovery["recovery_falling"] == pytest.approx((0.11e-9, 0.0186e-9))


@pytest.mark.parametrize("case, says", [
    ("no_width.lib", "no_width.lib: pin RESET_B of ju_dedffrn_1 has no min_pulse_width timing group"),
    ("garbled.lib", r"garbled.lib:41: unexpected '0.72, 0.52'"),
    ("no_cell.lib", "no_cell.lib: library reset_pulse_case has no cell ju_dedffrn_1"),
    ("none.lib", "none.lib cannot be read"),
])
def test_bad_liberty_is_named(case, says):
    with pytest.raises(ResetPulseError, match=says):
        reset_pulse.read_limits(CASES / case)


def test_first_index_must_be_the_least_slew(tmp_path):
    swapped = tmp_path / "swapped.lib"
    swapped.write_text((CASES / "good.lib").read_text().replace('index_2 ("0.0186, 0.2");', 'index_2 ("0.2, 0.0186");', 1))
    with pytest.raises(ResetPulseError, match="index_2 begins at 0.2, which is not its least slew 0.0186"):
        reset_pulse.read_limits(swapped)


def test_liberties_of_the_limits_file(tmp_path):
    assert reset_pulse.liberties() == {"tt": "lib/juxtreg_tt_1p20V_25C.lib", "ss": "lib/juxtreg_ss_1p08V_125C.lib"}
    two = tmp_path / "two.toml"
    two.write_text('[[corner]]\nname = "tt"\nlib = ["a.lib", "b.lib"]\n')
    with pytest.raises(ResetPulseError, match="corner tt names 2 Liberty files, not one"):
        reset_pulse.liberties(two)
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[[corner]\n")
    with pytest.raises(ResetPulseError, match=f"limits file {garbled} cannot be read"):
        reset_pulse.liberties(garbled)
    with pytest.raises(ResetPulseError, match="cannot be read"):
        reset_pulse.liberties(tmp_path / "none.toml")


def test_liberty_of_a_corner():
    assert reset_pulse.liberty_of(None, "ss") == ROOT / "lib" / "juxtreg_ss_1p08V_125C.lib"
    assert reset_pulse.liberty_of("other.lib", "ss") == Path("other.lib")
    with pytest.raises(ResetPulseError, match="corner sf has no Liberty"):
        reset_pulse.liberty_of(None, "sf")
    with pytest.raises(ResetPulseError, match="no Liberty"):
        reset_pulse.liberty_of(None, None)


# judgement on made-up captures

REFERENCE = Capture(True, 200e-12, True)


@pytest.mark.parametrize("delay, errors", [(220.1e-12, 1), (219.9e-12, 0), (None, 1)])
def test_push_out_edge_and_missing_capture(delay, errors):
    assert reset_pulse.capture_errors({"low": (Capture(True, delay, True), REFERENCE)}) == errors


def test_uncleared_or_fallen_q_counts():
    assert reset_pulse.capture_errors({"low": (Capture(False, 150e-12, True), REFERENCE)}) == 1
    assert reset_pulse.capture_errors({"low": (Capture(True, 150e-12, False), REFERENCE)}) == 1


def test_cases_in_either_order():
    cases = [("low", (Capture(True, 230e-12, True), REFERENCE)), ("high", (Capture(True, 210e-12, True), REFERENCE))]
    assert reset_pulse.capture_errors(dict(cases)) == reset_pulse.capture_errors(dict(cases[::-1])) == 1


def test_reference_without_a_capture_fails():
    with pytest.raises(ResetPulseError, match="high: the reference after a long reset"):
        reset_pulse.capture_errors({"high": (REFERENCE, Capture(True, None, False))})


# inputs that the bench must refuse

def test_missing_netlist_and_unknown_cell(tmp_path):
    header, _ = standalone_header(tmp_path, "tt")
    missing = tmp_path / "none.spice"
    with pytest.raises(BenchError, match=f"netlist {missing} is missing"):
        reset_pulse.Bench("ju_dedffrn_1", missing, header, VDD, tmp_path)
    with pytest.raises(ResetPulseError, match="no bench for cell ju_dedff_1"):
        reset_pulse.Bench("ju_dedff_1", SCHEMATIC, header, VDD, tmp_path)
    assert reset_pulse.main(["ju_dedffrn_1", "--netlist", str(missing), "--corner", "tt", "--dir", str(tmp_path)]) == 1


def test_missing_liberty_fails_the_run(tmp_path, capsys):
    missing = tmp_path / "none.lib"
    assert reset_pulse.main(["ju_dedffrn_1", "--netlist", str(SCHEMATIC), "--corner", "tt", "--liberty", str(missing),
                             "--dir", str(tmp_path)]) == 1
    assert f"{missing} cannot be read" in capsys.readouterr().err


# the bench on the schematic

@pytest.fixture(scope="module")
def schematic_figures(tmp_path_factory):
    folder = tmp_path_factory.mktemp("reset_pulse")
    said, complaint = io.StringIO(), io.StringIO()
    with redirect_stdout(said), redirect_stderr(complaint):
        status = reset_pulse.main(["ju_dedffrn_1", "--netlist", str(SCHEMATIC), "--corner", "tt", "--liberty", str(LIB),
                                   "--dir", str(folder)])
    assert status == 0, complaint.getvalue()
    lines = said.getvalue().splitlines()
    return {name: float(value) for name, value in (line.split(" = ") for line in lines if " = " in line and not line.startswith("#"))}


def test_schematic_references_capture(schematic_figures):
    assert 100 < schematic_figures["dq_low_long_ps"] < 400
    assert 100 < schematic_figures["dq_high_long_ps"] < 400
    assert schematic_figures["width_ps"] == pytest.approx(reset_pulse.read_limits(LIB).width * 1e12, abs=1e-3)


def test_schematic_stores_after_a_short_pulse(schematic_figures):
    assert schematic_figures["capture_errors"] == 0
