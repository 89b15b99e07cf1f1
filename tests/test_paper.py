"""The paper testbench: its stream, reads, searches and failures on made-up data, and three cross-checks of it on the
extracted ju_dedff_1 at tt."""

import math
import tomllib
from pathlib import Path

import numpy as np
import pytest

from juxtreg.bench import paper
from juxtreg.char import libread, spice
from juxtreg.char.spice import CharError
from juxtreg.bench.command import standalone_header
from juxtreg.bench.paper import PaperError

ROOT = Path(__file__).parent.parent
NETLIST = ROOT / "build" / "extracted" / "ju_dedff_1.spice"
KIT_NETLIST = ROOT / "build" / "extracted" / "sg13g2_dfrbp_1.spice"
LIMITS = ROOT / "signoff" / "juxtreg.limits.toml"
LIB = ROOT / "lib" / "juxtreg_tt_1p20V_25C.lib"
VDD = 1.2


# stream

def test_stream_changes_exactly_its_share_of_slots():
    data = paper.stream(200, 10, 19)
    assert sum(1 for before, after in zip([0] + data, data) if before != after) == 20
    assert paper.stream(200, 10, 19) == data
    assert paper.stream(200, 10, 20) != data


def test_stream_held_and_full():
    assert paper.stream(50, 0, 19, start=1) == [1] * 50
    assert paper.stream(6, 100, 19) == [1, 0, 1, 0, 1, 0]


@pytest.mark.parametrize("activity", [-1, 100.5])
def test_stream_refuses_an_activity_out_of_range(activity):
    with pytest.raises(PaperError, match="between 0 and 100"):
        paper.stream(200, activity, 19)


# reads of the waveforms

def test_crossings_in_both_senses():
    time = np.array([0, 1, 2, 3, 4, 5.0])
    values = np.array([0, 0.2, 1.0, 1.2, 0.4, 0.0])
    assert paper.crossings(time, values, 0.6, "rise") == pytest.approx([1.5])
    assert paper.crossings(time, values, 0.6, "fall") == pytest.approx([3.75])


def test_read_values_just_inside_and_just_past_each_rail():
    time = np.array([0.0, 10.0])
    samples = [5.0]
    assert paper.read_values(time, np.full(2, 0.9 * VDD + 1e-4), samples, VDD) == [1]
    assert paper.read_values(time, np.full(2, 0.1 * VDD - 1e-4), samples, VDD) == [0]
    for level in (0.9 * VDD - 1e-4, 0.1 * VDD + 1e-4):
        with pytest.raises(PaperError, match="at neither rail"):
            paper.read_values(time, np.full(2, level), samples, VDD)


def test_compare_names_the_wrong_slots():
    assert paper.compare([0, 1, 1, 0], [0, 1, 1, 0]) == []
    assert paper.compare([0, 1, 0, 0], [0, 1, 1, 0]) == [2]
    with pytest.raises(PaperError, match="3 values were read for 4 slots"):
        paper.compare([0, 1, 1], [0, 1, 1, 0])


# searches

def dq_curve(optimum, cliff):
    """D-to-Q of a made-up flop against setup (s): slope 1 far from the cliff, rising steeply near it, a miss below."""
    def measure(setup):
        if setup <= cliff:
            return None
        return setup + 150e-12 + (optimum - cliff) ** 2 / (setup - cliff)
    return measure


def brute_least(measure, low, high):
    setups = np.arange(low, high, 0.05e-12)
    values = [measure(setup) for setup in setups]
    best = min((value, setup) for setup, value in zip(setups, values) if value is not None)
    return best[1], best[0]


@pytest.mark.parametrize("jobs", [1, 3])
@pytest.mark.parametrize("cliff, optimum", [(40e-12, 70e-12), (190e-12, 220e-12), (0, 110e-12), (280e-12, 310e-12)])
def test_least_finds_the_minimum_on_either_side_of_the_best_coarse_step(cliff, optimum, jobs):
    # the last curve misses at the walk's first point, so the walk climbs to a capture first
    measure = dq_curve(optimum, cliff)
    setup, value = paper.least(measure, jobs=jobs)
    expected_setup, expected = brute_least(measure, -100e-12, 500e-12)
    assert value == pytest.approx(expected, abs=0.05e-12)
    assert setup == pytest.approx(expected_setup, abs=2e-12)


def test_least_walks_only_near_the_minimum():
    measure = dq_curve(220e-12, 190e-12)
    grid = []

    def counted(setup):
        if round(setup * 1e15) % 50000 == 0:
            grid.append(setup)
        return measure(setup)

    paper.least(counted)
    assert sorted(round(setup * 1e12) for setup in grid) == [200, 250, 300]


def test_least_refuses_a_minimum_at_the_end_of_its_sweep():
    with pytest.raises(PaperError, match="at its end"):
        paper.least(lambda setup: 300e-12 - setup)
    with pytest.raises(PaperError, match="at its end"):
        paper.least(dq_curve(480e-12, 460e-12))
    with pytest.raises(PaperError, match="at its end"):
        paper.least(lambda setup: setup)


def test_least_refuses_a_sweep_that_never_captures():
    with pytest.raises(PaperError, match="is captured"):
        paper.least(lambda setup: None)


def test_worst_case_in_both_orders():
    small, large = ("rise_rise", (100e-12, 300e-12)), ("fall_fall", (120e-12, 330e-12))
    assert paper.worst(dict([small, large]))[0] == "fall_fall"
    assert paper.worst(dict([large, small]))[0] == "fall_fall"
    with pytest.raises(PaperError):
        paper.worst({})


def test_equal_activity_by_interpolation_in_either_order():
    activities = [0, 10, 25, 50]
    dedff = [8.0, 17.7, 32.0, 56.0]
    dfrbp = [28.0, 30.6, 34.0, 40.0]
    crossing = paper.equal_activity(activities, dedff, dfrbp)
    expected = 25 + 25 * (32.0 - 34.0) / ((32.0 - 34.0) - (56.0 - 40.0))
    assert crossing == pytest.approx(expected)
    assert paper.equal_activity(activities, dfrbp, dedff) == pytest.approx(expected)
    assert paper.equal_activity(activities[::-1], dedff[::-1], dfrbp[::-1]) == pytest.approx(expected)


def test_equal_activity_none_and_bad_sweeps():
    assert paper.equal_activity([0, 50], [1.0, 2.0], [3.0, 4.0]) is None
    with pytest.raises(PaperError):
        paper.equal_activity([10, 10], [1.0, 2.0], [3.0, 4.0])


# inputs that the bench must refuse

def test_unknown_cell_and_missing_netlist(tmp_path):
    header, _ = standalone_header(tmp_path, "tt")
    with pytest.raises(PaperError, match="no bench for cell nocell"):
        paper.Bench("nocell", NETLIST, header, VDD, tmp_path)
    with pytest.raises(CharError, match="none.spice is missing"):
        paper.Bench("ju_dedff_1", tmp_path / "none.spice", header, VDD, tmp_path)


def test_missing_kit_buffer_is_named(tmp_path, monkeypatch):
    netlist = tmp_path / "flop.spice"
    netlist.write_text(".subckt ju_dedff_1 CLK D Q VDD VSS\nX0 Q D VSS VSS sg13_lv_nmos w=1u l=0.13u\n.ends\n")
    header, _ = standalone_header(tmp_path, "tt")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(PaperError, match="sg13g2_stdcell.spice is missing"):
        paper.Bench("ju_dedff_1", netlist, header, VDD, tmp_path)


def fake_bench(tmp_path):
    netlist = tmp_path / "flop.spice"
    netlist.write_text(".subckt ju_dedff_1 CLK D Q VDD VSS\nX0 Q D VSS VSS sg13_lv_nmos w=1u l=0.13u\n.ends\n")
    header = tmp_path / "header.spice"
    header.write_text("* none\n")
    return paper.Bench("ju_dedff_1", netlist, header, VDD, tmp_path / "run")


@pytest.mark.parametrize("log, table, says", [
    ("vflop_charge = 1e-12\n", None, "wrote no output"),
    ("vflop_charge = 1e-12\n", "time v(clk) v(d)\n0 0 0\n", "are not time"),
    ("vflop_charge = 1e-12\n", "time v(clk) v(d) v(q)\n0 0 0 0\n1e-7 0 0 x\n", "unreadable value"),
    ("vflop_charge = 1e-12\n", "time v(clk) v(d) v(q)\n0 0 0 0\n3e-7 0 0 0\n", "printed no vclk_buffer_charge"),
])
def test_garbled_or_missing_ngspice_output_fails(tmp_path, monkeypatch, log, table, says):
    bench = fake_bench(tmp_path)

    class Session:
        def __init__(self, folder, name, lines):
            self.folder, self.log = Path(folder), Path(folder, f"{name}.log")

        def command(self, lines):
            written = next(line.split()[1] for line in lines if line.startswith("wrdata"))
            if table is not None:
                Path(self.folder, written).write_text(table)
            return [log]

        def close(self):
            pass

    monkeypatch.setattr(spice, "Session", Session)
    with pytest.raises(CharError, match=says):
        bench.power([0, 1, 1, 0], 0)


def test_a_wrong_captured_value_fails_the_run(tmp_path, monkeypatch):
    bench = fake_bench(tmp_path)
    figures = {"clk": 1e-6, "data": 1e-7, "flop": 5e-6, "load": 1e-7, "load_integrated": 1e-7, "latch": 4.9e-6,
               "power": 5e-6}
    monkeypatch.setattr(bench, "power", lambda data, start: (figures, [3], 1, 1))
    printed = []
    with pytest.raises(PaperError, match="1 of 200 captured values differ from the stream, first in slot 3"):
        paper.measure(bench, delay=False, say=printed.append)
    assert "wrong_values = 1" in printed


def test_main_without_a_work_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert paper.main(["ju_dedff_1", "--netlist", str(NETLIST), "--corner", "tt"]) == 1
    assert "no work folder" in capsys.readouterr().err


# cross-checks on the extracted ju_dedff_1

@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    assert NETLIST.exists(), f"{NETLIST} is missing; make extract writes it"
    folder = tmp_path_factory.mktemp("paper")
    header, vdd = standalone_header(folder, "tt")
    bench = paper.Bench("ju_dedff_1", NETLIST, header, vdd, folder)
    yield bench
    bench.close()


@pytest.fixture(scope="module")
def short_run(bench):
    data = paper.stream(20, 50, paper.SEED)
    figures, wrong, rises, expected = bench.power(data, 0)
    return data, figures, wrong, rises, expected


def test_short_stream_is_captured(short_run):
    data, _, wrong, rises, expected = short_run
    assert wrong == []
    assert rises == expected == sum(1 for before, after in zip([0] + data, data) if after > before) > 2


def test_load_term_against_the_integrated_load_charge(short_run):
    # the integral also takes the small overshoot of Q past the rails, so it lies a little above the count
    _, figures, _, _, _ = short_run
    assert 1.0 <= figures["load_integrated"] / figures["load"] < 1.1


def test_clk_power_against_c_v2_f(short_run):
    # the Liberty capacitance is the net charge of a quiet edge over a whole slot; the bench's figure also holds
    # charge that flows into CLK and back within an edge and the loaded buffer's extra crowbar current, so it lies above
    _, figures, _, _, _ = short_run
    cell = libread.cell(libread.read(LIB), "ju_dedff_1")
    clk_pin = float(libread.pin(cell, "CLK").get("capacitance")) * 1e-12
    by_hand = clk_pin * VDD ** 2 / paper.CELLS["ju_dedff_1"].period
    assert 1.0 <= figures["clk"] / by_hand < 1.3, (figures["clk"], by_hand)


def test_least_dq_against_a_dense_sweep(bench):
    # one case, D falling at the falling clock edge
    found = {}

    def measure(setup):
        key = round(setup * 1e15)
        if key not in found:
            found[key] = bench.dq("fall", "fall", setup, f"search{key}")
        return None if found[key] is None else found[key][0]

    setup, value = paper.least(measure)
    dense = [(measure(setup + offset * 1e-12), setup + offset * 1e-12) for offset in range(-5, 6)]
    captured = [item for item in dense if item[0] is not None]
    assert captured
    assert min(captured)[0] == pytest.approx(value, abs=0.5e-12)
    assert not math.isclose(min(captured)[1], setup - 5e-12) and not math.isclose(min(captured)[1], setup + 5e-12)


# signoff judges no binding row from a bench of kit cells alone, so the row paper_dfrbp_dq is held here (signoff/pending)

def test_dfrbp_least_dq_within_its_row(tmp_path):
    assert KIT_NETLIST.exists(), f"{KIT_NETLIST} is missing; make extract writes it"
    header, vdd = standalone_header(tmp_path, "tt")
    bench = paper.Bench("sg13g2_dfrbp_1", KIT_NETLIST, header, vdd, tmp_path)
    try:
        cases = {f"{sense}_rise": bench.least_dq(sense, "rise") for sense in ("rise", "fall")}
    finally:
        bench.close()
    _, (setup, value) = paper.worst(cases)
    row = next(row for row in tomllib.loads(LIMITS.read_text())["spec"] if row["name"] == "paper_dfrbp_dq")
    assert 0 < setup < value <= row["max"] * 1e-12
