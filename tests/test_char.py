import dataclasses
from pathlib import Path

import numpy as np
import pytest

from juxtreg.char import __main__ as char
from juxtreg.char import cells, deck, measure, races, spice, tables, waves
from juxtreg.char.spice import CharError

CASES = Path(__file__).parent / "cases" / "char"
VDD = 1.2


def ramp_wave(top, rising=True):
    """A straight edge from 0 to top (or back) over 100 ps, sampled every 1 ps."""
    time = np.arange(0, 301) * 1e-12
    volts = np.clip((time - 100e-12) / 100e-12, 0, 1) * top
    return time, volts if rising else top - volts


# crossings just past each threshold

@pytest.mark.parametrize("share", [0.2, 0.5, 0.8])
def test_crossing_found_just_past_the_threshold(share):
    time, volts = ramp_wave(share * VDD * 1.001)
    assert len(waves.crossings(time, volts, share * VDD, True)) == 1
    time, volts = ramp_wave(share * VDD * 0.999)
    assert len(waves.crossings(time, volts, share * VDD, True)) == 0


def test_edge_needs_both_slew_thresholds():
    time, volts = ramp_wave(0.8 * VDD * 0.999)
    assert waves.edge(time, volts, VDD, True, 0) is None
    time, volts = ramp_wave(VDD)
    middle, slew = waves.edge(time, volts, VDD, True, 0)
    assert middle == pytest.approx(150e-12, abs=1e-15)
    assert slew == pytest.approx(60e-12, abs=1e-15)


def test_falling_edge_measured_from_80_to_20():
    time, volts = ramp_wave(VDD, rising=False)
    middle, slew = waves.edge(time, volts, VDD, False, 0)
    assert middle == pytest.approx(150e-12, abs=1e-15)
    assert slew == pytest.approx(60e-12, abs=1e-15)
    assert waves.edge(time, volts, VDD, True, 0) is None


def test_edge_before_start_is_not_taken():
    time, volts = ramp_wave(VDD)
    assert waves.edge(time, volts, VDD, True, 200e-12) is None


# the slowest slot, in both orders

def delay_runs(first, second):
    """One run at one slew: two slots make the same arc, with these delays in ps, at every load."""
    rows = []
    for _ in cells.KIT_LOADS:
        rows.append([{"tag": ("arc", "rising_edge", "Q", 1), "edges": {("Q", 1): (first * 1e-12, 30e-12)}, "energy": 1e-13},
                     {"tag": ("arc", "rising_edge", "Q", 1), "edges": {("Q", 1): (second * 1e-12, 20e-12)}, "energy": 3e-13}])
    return [{"index": 0, "rows": rows}]


@pytest.mark.parametrize("first, second", [(100, 120), (120, 100)])
def test_table_takes_the_slowest_slot(first, second):
    cell = cells.Cell("c", ("CLK",), ("Q",), "CLK", {}, "", {"Q": "IQ"}, (cells.Arc("Q", "CLK", "rising_edge", "non_unate", (1,)),),
                      (), {"CLK": 0}, (), ())
    (delay, transition), = tables.arcs(cell, delay_runs(first, second)).values()
    assert delay[0, 0] == pytest.approx(0.120)
    assert transition[0, 0] == pytest.approx(0.030)


def test_output_energy_loses_the_load_cv2():
    cell = cells.Cell("c", ("CLK",), ("Q",), "CLK", {}, "", {"Q": "IQ"}, (cells.Arc("Q", "CLK", "rising_edge", "non_unate", (1,)),),
                      (), {"CLK": 0}, (), ())
    power = tables.output_power(cell, delay_runs(100, 100), VDD)[("Q", "CLK")][1]
    # mean of 0.1 and 0.3 pJ, less C V2 of each load
    assert power[0, 0] == pytest.approx(0.2 - cells.KIT_LOADS[0] * VDD ** 2)
    assert power[0, -1] == pytest.approx(0.2 - cells.KIT_LOADS[-1] * VDD ** 2)


def test_missing_edge_fails():
    runs = delay_runs(100, 100)
    runs[0]["rows"][3][1]["edges"] = {}
    cell = cells.Cell("c", ("CLK",), ("Q",), "CLK", {}, "", {"Q": "IQ"}, (cells.Arc("Q", "CLK", "rising_edge", "non_unate", (1,)),),
                      (), {"CLK": 0}, (), ())
    with pytest.raises(CharError, match="no rising edge of Q"):
        tables.arcs(cell, runs)


# judgement of a constraint trial at its limits

def switching(delay, final=VDD, bump=0.0):
    """Q rises 50% at 1 ns + delay and ends at final; bump lifts it before the edge."""
    time = np.linspace(0, 3e-9, 3001)
    volts = np.clip((time - (1e-9 + delay - 50e-12)) / 100e-12, 0, 1) * final
    volts += bump * VDD * ((time > 0.3e-9) & (time < 0.4e-9))
    return time, volts


def judged(delay, reference, final=VDD, bump=0.0, checks=None):
    time, volts = switching(delay, final, bump)
    events = [(1e-9, "CLK", 1, 20e-12)]
    checks = checks or [("switch", "Q", 1, 1e-9), ("end", "Q", 1)]
    return races.judge(time, {"Q": volts}, VDD, checks, events, [reference])[0]


def test_push_out_just_past_ten_percent_fails():
    assert judged(1.099 * 200e-12, 200e-12)
    assert not judged(1.101 * 200e-12, 200e-12)


def test_end_level_just_past_ten_percent_fails():
    assert judged(200e-12, 200e-12, final=0.901 * VDD)
    assert not judged(200e-12, 200e-12, final=0.899 * VDD)


def test_standing_output_just_past_its_bound_fails():
    checks = [("stay", "Q", 0, 0, 0.9e-9), ("switch", "Q", 1, 1e-9), ("end", "Q", 1)]
    assert judged(200e-12, 200e-12, bump=0.249, checks=checks)
    assert not judged(200e-12, 200e-12, bump=0.251, checks=checks)


def test_unknown_check_fails():
    with pytest.raises(CharError, match="unknown check"):
        judged(200e-12, 200e-12, checks=[("glitch", "Q", 1)])


# stimulus

def test_ramp_is_centred_on_the_event():
    text = deck.pwl(0, [(1e-9, "CLK", 1, 60e-12)], VDD, "CLK")
    assert text == "0 0 9.5e-10 0 1.05e-09 1.2"


def test_overlapping_edges_fail():
    with pytest.raises(CharError, match="starts before its last edge"):
        deck.pwl(0, [(1e-9, "CLK", 1, 60e-12), (1.05e-9, "CLK", 0, 60e-12)], VDD, "CLK")


def test_clock_axis_ends_at_max_transition():
    axis = cells.slew_axis(0.275)
    assert axis[0] == cells.KIT_SLEWS[0] and axis[-1] == 0.275 and len(axis) == 7
    assert list(axis) == sorted(axis)
    assert cells.slew_axis(2.5074) == cells.KIT_SLEWS


# ngspice output

def test_truncated_output_fails(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text(" time v(q_0)\n 0 0\n 1e-9 1.2\n")
    assert spice.read_table(path, ["v(q_0)"], 1e-9)[0][-1] == 1e-9
    with pytest.raises(CharError, match="before"):
        spice.read_table(path, ["v(q_0)"], 2e-9)


def test_garbled_output_fails(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text(" time v(q_0)\n 0 0\n 1e-9 1.2x\n")
    with pytest.raises(CharError, match="unreadable value"):
        spice.read_table(path, ["v(q_0)"], 1e-9)
    path.write_text(" time v(q_0)\n 0 0\n 1e-9\n")
    with pytest.raises(CharError, match="unequal length"):
        spice.read_table(path, ["v(q_0)"], 1e-9)
    path.write_text(" time v(d_0)\n 0 0\n 1e-9 1\n")
    with pytest.raises(CharError, match="columns"):
        spice.read_table(path, ["v(q_0)"], 1e-9)
    with pytest.raises(CharError, match="wrote no output"):
        spice.read_table(tmp_path / "none.txt", ["v(q_0)"], 1e-9)


def test_garbled_operating_point_fails(tmp_path):
    path = tmp_path / "states.txt"
    path.write_text(" vdd_0 i(vvdd_0)\n 1.2 -4e-10\n")
    assert spice.read_point(path, ["i(vvdd_0)"]) == {"i(vvdd_0)": -4e-10}
    path.write_text(" vdd_0 i(vvdd_0)\n 1.2 nan?\n")
    with pytest.raises(CharError, match="unreadable value"):
        spice.read_point(path, ["i(vvdd_0)"])


def test_simulation_without_ngspice_names_it(monkeypatch, tmp_path):
    osdi = tmp_path / "kit" / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi" / "psp103.osdi"
    osdi.parent.mkdir(parents=True)
    osdi.touch()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "kit"))
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(CharError, match="ngspice"):
        spice.simulate(tmp_path / "run", "run", ["* deck", ".control", "op", "quit", ".endc"])
    with pytest.raises(CharError, match="ngspice"):
        spice.Session(tmp_path / "session", "search", ["* deck"])


def test_failed_run_names_its_log(tmp_path):
    with pytest.raises(CharError, match="run.log"):
        spice.simulate(tmp_path, "run", ["* broken deck", "x1 a b nosuchcell", ".control", "op", "quit", ".endc"])


# inputs that are missing or unknown

def test_missing_netlist_fails_and_keeps_the_old_liberty(tmp_path, capsys):
    out = tmp_path / "old.lib"
    out.write_text("kept\n")
    code = char.main(["tt", str(out), "ju_dedff_1", "--netlists", str(tmp_path), "--work", str(tmp_path / "work")])
    assert code == 1
    assert "ju_dedff_1.spice is missing" in capsys.readouterr().err
    assert out.read_text() == "kept\n"


def fake_inputs(folder):
    """A netlist and LEF of ju_dedff_1 that pass the input checks, though no run can use them."""
    (folder / "ju_dedff_1.spice").write_text(".subckt ju_dedff_1 CLK D Q VDD VSS\n.ends\n")
    (folder / "ju_dedff_1.lef").write_text("MACRO ju_dedff_1\n  SIZE 11.52 BY 7.56 ;\nEND ju_dedff_1\n")
    return ["--netlists", str(folder), "--lef", str(folder), "--work", str(folder / "work"), "--jobs", "2"]


def test_missing_ngspice_fails_in_one_line_and_keeps_the_old_liberty(monkeypatch, tmp_path, capsys):
    out = tmp_path / "old.lib"
    out.write_text("kept\n")
    (tmp_path / "empty").mkdir()
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    assert char.main(["tt", str(out), "ju_dedff_1", *fake_inputs(tmp_path)]) == 1
    error, = capsys.readouterr().err.splitlines()
    assert error.startswith("juxtreg.char: ") and "ngspice" in error
    assert out.read_text() == "kept\n"


@pytest.mark.parametrize("jobs", ["0", "-2"])
def test_no_workers_is_a_usage_error(tmp_path, capsys, jobs):
    with pytest.raises(SystemExit) as stop:
        char.main(["tt", str(tmp_path / "x.lib"), "ju_dedff_1", "--netlists", str(tmp_path), "--jobs", jobs])
    assert stop.value.code == 2
    assert "--jobs" in capsys.readouterr().err


def test_unknown_cell_and_corner_fail(tmp_path, capsys):
    assert char.main(["tt", str(tmp_path / "x.lib"), "ju_nosuch_1"]) == 1
    assert "no characterisation is known for cell ju_nosuch_1" in capsys.readouterr().err
    assert char.main(["nokit", str(tmp_path / "x.lib"), "ju_dedff_1"]) == 1
    assert "unknown corner 'nokit'" in capsys.readouterr().err


def test_missing_kit_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(CharError, match="cornerMOSlv.lib is missing"):
        spice.kit_file("models", "cornerMOSlv.lib")
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(CharError, match="PDK_ROOT is not set"):
        spice.kit_file("models", "cornerMOSlv.lib")


# progress

def test_progress_names_the_count_and_the_run():
    tt = spice.corner("tt")
    assert char.progress(tt, 12, 58, ("search", "ju_dedff_1", 3)) == "tt: 12 of 58 runs done (ju_dedff_1 search 3)"
    assert char.progress(tt, 1, 58, ("pin", "ju_dedff_1", "D")) == "tt: 1 of 58 runs done (ju_dedff_1 pin D)"
    assert char.progress(tt, 2, 58, ("leakage", "ju_dedff_1", None), True) == "tt: 2 of 58 runs done (ju_dedff_1 leakage failed)"


def failed_run(*arguments):
    raise CharError("no simulation in this test")


def test_progress_line_for_every_finished_run(monkeypatch, tmp_path, capsys):
    from juxtreg.char import measure

    ngspice = tmp_path / "bin" / "ngspice"
    ngspice.parent.mkdir()
    ngspice.write_text("#!/bin/sh\nexit 1\n")
    ngspice.chmod(0o755)
    monkeypatch.setenv("PATH", str(ngspice.parent))
    for name in ("delay_run", "pin_run", "leakage_run", "search"):
        monkeypatch.setattr(measure, name, failed_run)
    assert char.main(["tt", str(tmp_path / "x.lib"), "ju_dedff_1", *fake_inputs(tmp_path)]) == 1

    total = len(char.tasks(cells.DEDFF, spice.corner("tt"), tmp_path / "ju_dedff_1.spice", tmp_path / "work"))
    lines = capsys.readouterr().out.splitlines()
    assert [line.split(" (")[0] for line in lines] == [f"tt: {done} of {total} runs done" for done in range(1, total + 1)]
    assert all(line.endswith(" failed)") and "(ju_dedff_1 " in line for line in lines)


def test_inner_nodes_of_a_netlist(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text(".subckt c A Y VDD VSS\nX0 Y A VSS VSS sg13_lv_nmos w=1u l=0.13u\nX1 Y A n1 VDD sg13_lv_pmos w=1u l=0.13u\n"
                    "C0 n1 VSS 1f\n.ends\n")
    assert spice.inner_nodes(path, "c") == ["n1"]
    path.write_text(".subckt c A Y VDD VSS\nL0 A Y 1n\n.ends\n")
    with pytest.raises(CharError, match="cannot read the element L0"):
        spice.inner_nodes(path, "c")


# Liberty writer

def test_written_liberty_reads_back():
    from juxtreg.char import libread, libwrite

    cell = cells.DEDFF
    ramp_table = np.arange(49, dtype=float).reshape(7, 7) / 100
    measured = {
        "arcs": {(arc, level): (ramp_table + level, ramp_table) for arc in cell.arcs for level in arc.edges},
        "output_power": {("Q", "CLK"): {0: ramp_table, 1: ramp_table}},
        "input_power": {pin: {0: [0.001] * 7, 1: [0.002] * 7} for pin in cell.inputs},
        "capacitance": {pin: (0.004, 0.002) for pin in cell.inputs},
        "leakage": {"!CLK&!D&!Q": 400.0, "CLK&D&Q": 500.0},
        "constraints": {(race.timing_type, race.pin, race.edge): np.array([[0.1, 0.2]]) if race.kind == "pulse" else np.array([[0.1, 0.2], [0.3, 0.4]])
                        for race in cell.races},
    }
    text = libwrite.header("case", spice.corner("tt"), "a test") + libwrite.cell_text(cell, 85.2768, measured) + ["}"]
    library = libread.parse("\n".join(text))
    dedff = libread.cell(library, "ju_dedff_1")
    assert float(dedff.get("cell_leakage_power")) == 450.0
    assert float(libread.pin(dedff, "CLK").get("capacitance")) == pytest.approx(0.003)
    falling, = libread.timings(libread.pin(dedff, "Q"), "CLK", "falling_edge")
    table = libread.table(library, falling, "cell_rise")
    assert table.entry(2, 3) == pytest.approx(ramp_table[2, 3] + 1)
    assert table.indices[0][-1] == 0.25
    setup, = libread.timings(libread.pin(dedff, "D"), "CLK", "setup_falling")
    assert libread.table(library, setup, "fall_constraint").entry(1, 0) == pytest.approx(0.3)


def test_settled_just_past_two_percent():
    from juxtreg.char import measure

    assert not measure.unsettled(np.array([0.0, 0.019 * VDD]), VDD)
    assert measure.unsettled(np.array([0.0, 0.021 * VDD]), VDD)
    assert not measure.unsettled(np.array([VDD, 0.981 * VDD]), VDD)
    assert measure.unsettled(np.array([VDD, 0.979 * VDD]), VDD)


def test_slot_times_come_from_the_corner_table():
    from juxtreg.char import measure

    load = cells.KIT_LOADS[-1] * cells.PF
    assert measure.slot_time(spice.corner("tt"), load) == (2.0 + 16.0 * load / cells.PF) * cells.NS
    assert measure.slot_time(spice.corner("ss"), load) == (3.0 + 24.0 * load / cells.PF) * cells.NS
    fast = spice.Corner("ff", "mos_ff", 1.32, -40, 1.0, 8.0)
    assert measure.slot_time(fast, load) == pytest.approx(3.4e-9)


def test_liberty_header_leaves_out_the_worker_count():
    assert char.without_jobs(["--jobs", "2", "tt", "out.lib", "ju_dedff_1"]) == ["tt", "out.lib", "ju_dedff_1"]
    assert char.without_jobs(["tt", "--jobs=3", "out.lib"]) == ["tt", "out.lib"]
    assert char.without_jobs(["ss", "out.lib", "--work", "build/char"]) == ["ss", "out.lib", "--work", "build/char"]


# ju_dedffrn_1: arcs, races, statetable and the sequences against the cell's function

DEDFFRN = cells.DEDFFRN


def stored(levels, stored_before, pin):
    """Q of ju_dedffrn_1 after pin has moved to its level in levels."""
    if not levels["RESET_B"]:
        return 0
    return levels["D"] if pin == "CLK" else stored_before


def walk(sequence, start, stored_at_start=0):
    """(pin, level, tag, Q before, Q after, levels before) of each event."""
    levels, now, found = dict(start), stored_at_start, []
    for pin, level, tag in sequence:
        assert levels[pin] != level, f"{pin} is already at {level}"
        before = dict(levels)
        levels[pin] = level
        after = stored(levels, now, pin)
        found.append((pin, level, tag, now, after, before))
        now = after
    return found


def test_dedffrn_arcs():
    assert {(arc.related, arc.kind, arc.sense, arc.edges) for arc in DEDFFRN.arcs} == {
        ("CLK", "rising_edge", "non_unate", (0, 1)), ("CLK", "falling_edge", "non_unate", (0, 1)),
        ("RESET_B", "clear", "positive_unate", (0,))}
    assert DEDFFRN.related() == ["CLK", "RESET_B"]
    assert DEDFFRN.axis("CLK")[-1] == 0.2 and DEDFFRN.axis("RESET_B") == cells.KIT_SLEWS
    assert cells.CELLS["ju_dedffrn_1"] is DEDFFRN


def test_dedffrn_races():
    found = {(race.kind, race.pin, race.related, race.timing_type, race.edge) for race in DEDFFRN.races}
    data = {(kind, "D", "CLK", f"{kind}_{clock}", edge) for kind in ("setup", "hold") for clock in ("rising", "falling") for edge in (0, 1)}
    reset = {(kind, "RESET_B", "CLK", f"{kind}_{clock}", 1) for kind in ("recovery", "removal") for clock in ("rising", "falling")}
    pulses = {("pulse", "CLK", "CLK", "min_pulse_width", 1), ("pulse", "CLK", "CLK", "min_pulse_width", 0),
              ("pulse", "RESET_B", "RESET_B", "min_pulse_width", 0)}
    assert found == data | reset | pulses
    assert len(DEDFFRN.races) == len(found)


def test_dedffrn_statetable_rows():
    text = DEDFFRN.storage
    assert text.startswith('statetable ("CLK D RESET_B", "IQ") {')
    rows = {row.strip() for row in text.split('table : "')[1].split('"')[0].split(",")}
    dedff = {row.strip() for row in cells.DEDFF.storage.split('table : "')[1].split('"')[0].split(",")}
    assert rows == {row.replace(" :", " H :", 1) for row in dedff} | {"- - L : - : L"}


def test_dedffrn_sequence_makes_every_edge_it_names():
    made = set()
    for pin, level, tag, before, after, levels in walk(DEDFFRN.sequence, DEDFFRN.start):
        if tag and tag[0] == "arc":
            kind = {("CLK", 1): "rising_edge", ("CLK", 0): "falling_edge", ("RESET_B", 0): "clear"}[pin, level]
            assert tag == ("arc", kind, "Q", after) and after != before
            made.add((kind, after))
        elif tag:
            assert tag == ("quiet", pin) and after == before
            if pin != "D":
                # the chain stays held, so the slot is the pin's own energy
                assert levels["D"] == before
                made.add((pin, level))
    assert made == {(arc.kind, level) for arc in DEDFFRN.arcs for level in arc.edges} | {
        ("CLK", 0), ("CLK", 1), ("RESET_B", 0), ("RESET_B", 1)}


def test_dedffrn_d_run_is_quiet():
    events = walk(DEDFFRN.own_runs["D"], DEDFFRN.start)
    quiet = [(levels["CLK"], level) for pin, level, tag, before, after, levels in events if tag]
    assert all(after == before for *_, before, after, _ in events)
    assert sorted(quiet) == [(0, 0), (0, 1), (1, 0), (1, 1)]


def test_dedffrn_leakage_walk_names_every_state():
    levels, now, seen = dict(DEDFFRN.start), 0, set()
    for (pin, level), when in DEDFFRN.states:
        levels[pin] = level
        now = stored(levels, now, pin)
        named = "&".join(("" if value else "!") + name for name, value in [*levels.items(), ("Q", now)])
        assert when == named
        seen.add(when)
    assert len(seen) == 12


def test_dedffrn_runs_of_a_corner(tmp_path):
    found = char.tasks(DEDFFRN, spice.corner("tt"), tmp_path / "ju_dedffrn_1.spice", tmp_path)
    kinds = [task[0] for task in found]
    assert kinds.count("delay") == 7 and kinds.count("pin") == 1 and kinds.count("leakage") == 1
    items = [item for task in found if task[0] in ("search", "later") for item in task[3][4]]
    assert len(items) == 12 * 4 + 3 * 2
    # a session holds the searches of one kind and pin, and the CLK pulse widths share one; the RESET_B pulse,
    # which takes the recoveries, has one of its own for later
    sessions = [task[3][4] for task in found if task[0] == "search"]
    assert all(len({(race.kind, race.pin) for race, _, _ in items}) == 1 for items in sessions)
    assert [len(items) for items in sessions] == [16, 16, 8, 8, 4] and max(map(len, sessions)) <= char.GROUP
    later, = [task[3][4] for task in found if task[0] == "later"]
    assert [(race.timing_type, race.pin, related, slew) for race, related, slew in later] == [
        ("min_pulse_width", "RESET_B", 0.0186, 0.0186), ("min_pulse_width", "RESET_B", 2.5074, 2.5074)]


def test_later_search_takes_the_recoveries_at_the_least_clock_slew(tmp_path):
    found = char.tasks(DEDFFRN, spice.corner("tt"), tmp_path / "ju_dedffrn_1.spice", tmp_path)
    task, = [task for task in found if task[0] == "later"]
    recovery = {race.timing_type: race for race in DEDFFRN.races if race.kind == "recovery"}
    entries = [{"race": recovery[name], "related": related, "slew": slew, "value": value}
               for name, base in (("recovery_rising", 1e-10), ("recovery_falling", 2e-10))
               for related, slew, value in ((0.0186, 0.0186, base), (0.0186, 2.5074, 2 * base), (0.2, 0.0186, 3 * base))]
    # given in either order, only the least CLK slew is taken
    for ordered in (entries, entries[::-1]):
        made = char.waiting(task, {("search", DEDFFRN.name, 0): ordered})
        assert made[0] == "search" and made[3][5] == {("recovery_rising", 0.0186): 1e-10, ("recovery_rising", 2.5074): 2e-10,
                                                      ("recovery_falling", 0.0186): 2e-10, ("recovery_falling", 2.5074): 4e-10}


def test_later_search_without_its_recovery_fails(tmp_path):
    race = next(race for race in DEDFFRN.races if race.after)
    with pytest.raises(CharError, match="needs recovery_falling"):
        races.trial(DEDFFRN, race, 0.3e-9, 0.0186, 0.0186, 8e-9, {"recovery_rising": 1e-10})
    with pytest.raises(CharError, match="min_pulse_width of RESET_B needs recovery_rising at 0.0186 ns, which was not searched"):
        measure.search(DEDFFRN, spice.corner("tt"), tmp_path / "missing.spice", tmp_path, [(race, 0.0186, 0.0186)], {})


# ju_dedffrn_1: trials of RESET_B against the falling edge

FALLING = {race.timing_type: race for race in DEDFFRN.races if race.pin == "RESET_B"}


def test_recovery_trial_at_the_falling_edge():
    at, value = 8e-9, 0.1e-9
    made = races.trial(DEDFFRN, FALLING["recovery_falling"], value, 0.25, 0.0186, at)
    assert made.start == {"CLK": 1, "D": 1, "RESET_B": 0}
    assert made.events == [(at - value, "RESET_B", 1, 0.0186e-9), (at, "CLK", 0, 0.25e-9)]
    assert made.checks[1:] == [("switch", "Q", 1, at), ("end", "Q", 1)]
    assert made.checks[0][:3] == ("stay", "Q", 0) and made.checks[0][4] < at


def test_removal_trial_at_the_falling_edge():
    at, value = 8e-9, -0.05e-9
    made = races.trial(DEDFFRN, FALLING["removal_falling"], value, 0.25, 0.0186, at)
    assert made.start == {"CLK": 1, "D": 1, "RESET_B": 0}
    (edge, _, level, _), (release, _, _, _), (after, pin, again, _) = made.events
    assert (edge, level, release, pin, again) == (at, 0, at + value, "CLK", 1)
    assert made.checks == [("stay", "Q", 0, races.SETTLE, after - cells.ramp(cells.QUICK) / 2), ("switch", "Q", 1, after), ("end", "Q", 1)]
    # the release at the passing end of the bracket has ended and settled before the next edge
    high = races.bracket(FALLING["removal_falling"], 0.25, 2.5074)[1]
    made = races.trial(DEDFFRN, FALLING["removal_falling"], high, 0.25, 2.5074, at)
    assert made.events[2][0] - (at + high + cells.ramp(2.5074) / 2) == pytest.approx(races.SETTLE)


def removal_judged(rise_at, delay_ratio=1.0):
    """The removal trial at the falling edge, judged on a Q that rises 50% at rise_at, or at the next edge plus
    delay_ratio times 200 ps."""
    at = 8e-9
    made = races.trial(DEDFFRN, FALLING["removal_falling"], 0.0, 0.0186, 0.0186, at)
    after = made.events[2][0]
    middle = rise_at if rise_at is not None else after + delay_ratio * 200e-12
    time = np.linspace(0, made.stop, 20001)
    volts = np.clip((time - (middle - 50e-12)) / 100e-12, 0, 1) * VDD
    return races.judge(time, {"Q": volts}, VDD, made.checks, made.events, [200e-12])[0]


def test_removal_judged_at_the_next_edge():
    assert removal_judged(None)
    assert removal_judged(None, 1.099)
    assert not removal_judged(None, 1.101)
    # Q taken at the edge that the release should have missed
    assert not removal_judged(8e-9 + 200e-12)


def assert_stimulus(cell, made):
    """Every input starts at a level, its PWL can be written, and every event and check lies inside the trial."""
    assert set(made.start) == set(cell.inputs)
    for pin in cell.inputs:
        deck.pwl(made.start[pin], made.events, VDD, pin)
    assert all(0 < event[0] and event[0] + cells.ramp(event[3] / cells.NS) / 2 < made.stop for event in made.events)
    assert all(check[-1] < made.stop for check in made.checks if check[0] != "end")


def ramps(time, steps):
    """A made-up output over time that starts at 0 and moves to each (time, level) of steps in a 50 ps ramp centred on
    that time."""
    volts, now = np.zeros_like(time), 0
    for at, value in sorted(steps):
        begin = at - 25e-12
        share = np.clip((time - begin) / 50e-12, 0, 1)
        volts = np.where(time >= begin, (now + (value - now) * share) * VDD, volts)
        now = value
    return volts


DEDFFRN_PULSE = next(race for race in DEDFFRN.races if race.pin == "RESET_B" and race.kind == "pulse")
# recoveries that the RESET_B pulse trial takes: the rising edge after the first pulse, the falling after the second
RECOVERIES = {"recovery_rising": 0.144e-9, "recovery_falling": 0.116e-9}


@pytest.mark.parametrize("race", DEDFFRN.races, ids=lambda race: f"{race.timing_type}-{race.pin}-{race.edge}")
def test_every_dedffrn_trial_is_a_stimulus(race):
    related_axis, pin_axis = DEDFFRN.axis(race.related), DEDFFRN.axis(race.pin)
    for related in (related_axis[0], related_axis[-1]):
        for slew in (pin_axis[0], pin_axis[-1]):
            if race.kind == "pulse" and slew != related:
                continue
            at = races.earliest(race, related, slew)
            for value in races.bracket(race, related, slew):
                made = races.trial(DEDFFRN, race, value, related, slew, at, RECOVERIES if race.after else None)
                assert_stimulus(DEDFFRN, made)


def test_dedffrn_reset_pulse_trial_takes_the_next_edges():
    for slew in (cells.KIT_SLEWS[0], cells.KIT_SLEWS[-1]):
        at = races.earliest(DEDFFRN_PULSE, slew, slew)
        for value in races.bracket(DEDFFRN_PULSE, slew, slew):
            made = races.trial(DEDFFRN, DEDFFRN_PULSE, value, slew, slew, at, RECOVERIES)
            falls = sorted(event for event in made.events if event[1:3] == ("RESET_B", 0))
            rises = sorted(event for event in made.events if event[1:3] == ("RESET_B", 1))[1:]
            assert falls[0][0] == at and [rise[0] - fall[0] for fall, rise in zip(falls, rises)] == pytest.approx([value, value])

            # CLK low through the first pulse and high through the second, each followed by the other edge at the
            # recovery of that edge
            for rise, clock, gap in zip(rises, (0, 1), (0.144e-9, 0.116e-9)):
                edges = [event for event in made.events if event[1] == "CLK" and event[0] > rise[0] - 2 * cells.ramp(slew)]
                assert edges[0][0] == pytest.approx(rise[0] + gap) and edges[0][2] == 1 - clock
                assert level(made, "CLK", rise[0] - cells.ramp(slew)) == clock
            assert made.start["D"] == 1 and not [event for event in made.events if event[1] == "D"]
            assert [check[0] for check in made.checks] == ["stay", "switch", "switch"] * 2 + ["end"]
            assert [check[2] for check in made.checks if check[0] == "switch"] == [0, 1, 0, 1]


def dedffrn_judged(late=0.0, lost=None, delay=150e-12):
    """The trial at 0.3 ns judged on a made-up Q that follows each event after delay, the capture after the pulse
    numbered lost never coming and that after every pulse late by the share given."""
    slew = cells.QUICK
    made = races.trial(DEDFFRN, DEDFFRN_PULSE, 0.3e-9, slew, slew, races.earliest(DEDFFRN_PULSE, slew, slew), RECOVERIES)
    switches = [check for check in made.checks if check[0] == "switch"]
    time = np.linspace(0, made.stop, 80001)
    steps = [(made.events[1][0], 1)] + [(check[3] + delay * (1 + late * check[2]), check[2]) for check in switches]
    steps = [step for number, step in enumerate(steps) if lost is None or number != 2 + 2 * lost]
    return races.judge(time, {"Q": ramps(time, steps)}, VDD, made.checks, made.events, [delay] * 4)


@pytest.mark.parametrize("late, passed", [(0.0, True), (0.09, True), (0.11, False)])
def test_dedffrn_reset_pulse_capture_may_be_late_by_a_tenth(late, passed):
    assert dedffrn_judged(late)[0] == passed


@pytest.mark.parametrize("lost", [0, 1])
def test_dedffrn_reset_pulse_fails_where_a_capture_is_lost(lost):
    passed, delays = dedffrn_judged(lost=lost)
    assert not passed and (delays[1 + 2 * lost] is None or delays[1 + 2 * lost] > 1.1 * 150e-12)


class PushedBench:
    """A made-up bench of ju_dedffrn_1 whose Q follows each RESET_B and CLK event after 150 ps, and whose captures
    after a RESET_B pulse of width w (s) are later by a share of 2e-11 / w."""
    folder = "made-up"

    def trial(self, copy, stop):
        resets = sorted((at, level) for at, pin, level, _ in copy.events if pin == "RESET_B")
        width = next(later[0] - at for (at, level), later in zip(resets, resets[1:]) if level == 0)
        time = np.linspace(0, stop, 80001)
        steps, stored = [], 0
        for at, pin, level, _ in sorted(copy.events):
            if pin == "CLK" and not stored:
                steps.append((at + 150e-12 * (1 + 2e-11 / width * (at > resets[1][0])), 1))
                stored = 1
            elif pin == "RESET_B" and level == 0 and at > resets[0][0]:
                steps.append((at + 150e-12, 0))
                stored = 0
        return time, {"Q": ramps(time, steps)}


def test_reset_pulse_after_its_recoveries_is_searched_to_half_the_push_out():
    # with the reference at 2.03 ns pushed out by 1%, a 5% push-out is reached at 0.332 ns and a 10% one at 0.180 ns
    found = measure._search(DEDFFRN, spice.corner("tt"), PushedBench(), DEDFFRN_PULSE, cells.QUICK, cells.QUICK, (), RECOVERIES)
    assert 0.331e-9 < found["value"] < 0.334e-9 + races.RESOLUTION


def test_unknown_reset_race_fails():
    with pytest.raises(CharError, match="ju_dedffrn_1 has no setup race of RESET_B"):
        races.trial(DEDFFRN, cells.Race("setup", "RESET_B", "CLK", "setup_rising", 1), 0.0, 0.0186, 0.0186, 8e-9)


def test_dedffrn_liberty_reads_back():
    from juxtreg.char import libread, libwrite

    measured = {
        "arcs": {(arc, level): (np.full((7, 7), 0.2 + level / 10), np.full((7, 7), 0.05)) for arc in DEDFFRN.arcs for level in arc.edges},
        "output_power": {("Q", "CLK"): {0: np.ones((7, 7)), 1: np.ones((7, 7))}, ("Q", "RESET_B"): {0: np.ones((7, 7))}},
        "input_power": {pin: {0: [0.001] * 7, 1: [0.002] * 7} for pin in DEDFFRN.inputs},
        "capacitance": {pin: (0.004, 0.002) for pin in DEDFFRN.inputs},
        "leakage": {when: 400.0 for _, when in DEDFFRN.states if when},
        "constraints": {(race.timing_type, race.pin, race.edge): np.array([[0.1, 0.2]] if race.kind == "pulse" else [[0.1, 0.2], [0.3, -0.4]])
                        for race in DEDFFRN.races},
    }
    text = libwrite.header("case", spice.corner("tt"), "a test") + libwrite.cell_text(DEDFFRN, 103.4208, measured) + ["}"]
    library = libread.parse("\n".join(text))
    cell = libread.cell(library, "ju_dedffrn_1")
    table, = cell.find("statetable")
    assert table.names == ["CLK D RESET_B", "IQ"]
    reset = libread.pin(cell, "RESET_B")
    assert [(timing.get("related_pin"), timing.get("timing_type")) for timing in reset.find("timing")] == [
        ("RESET_B", "min_pulse_width"), ("CLK", "recovery_rising"), ("CLK", "removal_rising"),
        ("CLK", "recovery_falling"), ("CLK", "removal_falling")]
    pulse, = libread.timings(reset, "RESET_B", "min_pulse_width")
    assert libread.table(library, pulse, "rise_constraint") is None
    assert libread.table(library, pulse, "fall_constraint").indices[0] == [0.0186, 2.5074]
    removal, = libread.timings(reset, "CLK", "removal_falling")
    assert libread.table(library, removal, "rise_constraint").entry(1, 1) == pytest.approx(-0.4)
    clear, = libread.timings(libread.pin(cell, "Q"), "RESET_B", "clear")
    assert clear.get("timing_sense") == "positive_unate" and libread.table(library, clear, "cell_rise") is None
    assert len(cell.find("leakage_power")) == 12


# ju_sync2rn_1: arcs, races, ff groups and the sequences against two stages that take D at rising CLK

SYNC2RN = cells.SYNC2RN


def shifted(sequence, start):
    """(pin, level, tag, Q before, Q after, levels before) of each event, with both stages followed."""
    levels, first, second, found = dict(start), 0, 0, []
    for pin, level, tag in sequence:
        assert levels[pin] != level, f"{pin} is already at {level}"
        before = dict(levels)
        levels[pin] = level
        was = second
        if not levels["RESET_B"]:
            first = second = 0
        elif pin == "CLK" and level == 1:
            first, second = levels["D"], first
        found.append((pin, level, tag, was, second, before))
    return found


def test_sync2rn_arcs_and_races():
    assert {(arc.related, arc.kind, arc.sense, arc.edges) for arc in SYNC2RN.arcs} == {
        ("CLK", "rising_edge", "non_unate", (0, 1)), ("RESET_B", "clear", "positive_unate", (0,))}
    found = {(race.kind, race.pin, race.related, race.timing_type, race.edge) for race in SYNC2RN.races}
    assert found == {(kind, "D", "CLK", f"{kind}_rising", edge) for kind in ("setup", "hold") for edge in (0, 1)} | {
        ("recovery", "RESET_B", "CLK", "recovery_rising", 1), ("removal", "RESET_B", "CLK", "removal_rising", 1),
        ("pulse", "CLK", "CLK", "min_pulse_width", 1), ("pulse", "CLK", "CLK", "min_pulse_width", 0),
        ("pulse", "RESET_B", "RESET_B", "min_pulse_width", 0)}
    assert SYNC2RN.watch == ("s1",) and cells.CELLS["ju_sync2rn_1"] is SYNC2RN


def test_sync2rn_stages_take_d_and_then_the_first():
    assert 'next_state : "D";' in SYNC2RN.storage and 'next_state : "IQ1";' in SYNC2RN.storage
    assert SYNC2RN.storage.count('clear : "!RESET_B";') == 2 and SYNC2RN.functions == {"Q": "IQ2"}


def test_sync2rn_sequence_makes_every_edge_it_names():
    made = set()
    for pin, level, tag, before, after, levels in shifted(SYNC2RN.sequence, SYNC2RN.start):
        if tag and tag[0] == "arc":
            kind = {("CLK", 1): "rising_edge", ("RESET_B", 0): "clear"}[pin, level]
            assert tag == ("arc", kind, "Q", after) and after != before
            made.add((kind, after))
        elif tag:
            assert tag == ("quiet", pin) and after == before
            made.add((pin, level))
    assert made == {(arc.kind, level) for arc in SYNC2RN.arcs for level in arc.edges} | {
        ("CLK", 0), ("CLK", 1), ("RESET_B", 0), ("RESET_B", 1), ("D", 0), ("D", 1)}


def test_sync2rn_leakage_walk_names_every_state():
    steps = [(pin, level, None) for (pin, level), _ in SYNC2RN.states]
    events = shifted(steps, SYNC2RN.start)
    for ((pin, level), when), (*_, after, before) in zip(SYNC2RN.states, events):
        levels = {**before, pin: level}
        assert when == "&".join(("" if value else "!") + name for name, value in [*levels.items(), ("Q", after)])
    # a name comes back where only the first stage differs
    assert len(SYNC2RN.states) == 12 and len({when for _, when in SYNC2RN.states}) == 9


def test_sync2rn_d_races_set_the_first_stage_against_the_edge():
    for race in SYNC2RN.races:
        if race.pin != "D":
            continue
        at = races.earliest(race, 0.0186, 0.0186)
        made = races.trial(SYNC2RN, race, races.bracket(race, 0.0186, 0.0186)[1], 0.0186, 0.0186, at)
        stored = race.edge if race.kind == "setup" else 1 - race.edge
        assert made.checks[0] == ("switch", "s1", stored, at)
        # every event of the state comes before the race's own data edge
        assert all(when < at - 0.5 * cells.NS for when, pin, *_ in made.events if pin == "RESET_B")


def test_sync2rn_d_run_is_quiet():
    events = shifted(SYNC2RN.own_runs["D"], SYNC2RN.start)
    quiet = [(levels["CLK"], level) for pin, level, tag, before, after, levels in events if tag]
    assert all(after == before for *_, before, after, _ in events)
    assert sorted(quiet) == [(0, 0), (0, 1), (1, 0), (1, 1)]


# ju_rstsync2_1 and ju_sync2rn_1: the minimum low width of RESET_B

RESET_PULSES = {name: next(race for race in cells.CELLS[name].races if race.pin == "RESET_B" and race.kind == "pulse")
                for name in ("ju_rstsync2_1", "ju_sync2rn_1")}


def level(made, pin, time):
    """The level of pin at time, from the trial's start and its events."""
    found = made.start[pin]
    for at, moved, value, _ in sorted(made.events):
        if moved == pin and at <= time:
            found = value
    return found


def test_reset_pulse_races():
    for name, race in RESET_PULSES.items():
        assert (race.related, race.timing_type, race.edge) == ("RESET_B", "min_pulse_width", 0)
        assert [other for other in cells.CELLS[name].races if other.pin == "RESET_B" and other.kind == "pulse"] == [race]


@pytest.mark.parametrize("name", list(RESET_PULSES))
def test_reset_pulse_trial_is_a_stimulus(name):
    cell, race = cells.CELLS[name], RESET_PULSES[name]
    for slew in (cells.KIT_SLEWS[0], cells.KIT_SLEWS[-1]):
        at = races.earliest(race, slew, slew)
        for value in races.bracket(race, slew, slew):
            made = races.trial(cell, race, value, slew, slew, at)
            assert_stimulus(cell, made)

            # two pulses of the race's width, the first with CLK low and the second with CLK high, and D held at 1
            falls = sorted(event for event in made.events if event[1:3] == ("RESET_B", 0))
            rises = sorted(event for event in made.events if event[1:3] == ("RESET_B", 1))[1:]
            assert falls[0][0] == at and [rise[0] - fall[0] for fall, rise in zip(falls, rises)] == pytest.approx([value, value])
            for fall, rise, clock in zip(falls, rises, (0, 1)):
                begin, end = fall[0] - cells.ramp(slew) / 2, rise[0] + cells.ramp(slew) / 2
                assert level(made, "CLK", begin) == clock
                assert not [event for event in made.events if event[1] == "CLK" and begin - races.SETTLE / 2 < event[0] < end + races.SETTLE]
            assert made.start.get("D", 1) == 1 and not [event for event in made.events if event[1] == "D"]
            assert [check[0] for check in made.checks] == ["stay", "switch", "stay", "stay"] * 2 + ["end"]


def synchroniser(made, keeps, delay=150e-12):
    """Q and s1 of a cell that clears as it should, each edge a 50 ps ramp delay after its cause, except where keeps
    names ("Q" or "s1", pulse) a stage that comes back to 1 as RESET_B is released."""
    clock = sorted(at for at, pin, value, _ in made.events if pin == "CLK" and value == 1)
    falls = sorted(at for at, pin, value, _ in made.events if pin == "RESET_B" and value == 0)
    rises = sorted(at for at, pin, value, _ in made.events if pin == "RESET_B" and value == 1)[1:]
    moves = {"s1": [(clock[0], 1), (falls[0], 0), (clock[2], 1), (falls[1], 0), (clock[4], 1)],
             "Q": [(clock[1], 1), (falls[0], 0), (clock[3], 1), (falls[1], 0)]}
    for node, pulse in keeps:
        moves[node].append((rises[pulse], 1))
    time = np.linspace(0, made.stop, 40001)
    return time, {node: ramps(time, [(at + delay, value) for at, value in steps]) for node, steps in moves.items()}


def reset_judged(name, value, keeps=()):
    race, slew = RESET_PULSES[name], cells.QUICK
    made = races.trial(cells.CELLS[name], race, value, slew, slew, races.earliest(race, slew, slew))
    time, outputs = synchroniser(made, keeps)
    return races.judge(time, outputs, VDD, made.checks, made.events, [150e-12, 150e-12])


@pytest.mark.parametrize("name", list(RESET_PULSES))
def test_reset_pulse_judges_every_stage(name):
    passed, delays = reset_judged(name, 0.3e-9)
    assert passed and delays == pytest.approx([150e-12, 150e-12], abs=1e-12)
    # Q or s1 back at 1 after either pulse
    for keeps in (("Q", 0), ("Q", 1), ("s1", 0), ("s1", 1)):
        assert not reset_judged(name, 0.3e-9, [keeps])[0]


@pytest.mark.parametrize("low, high", [(0.12e-9, 0.16e-9), (0.16e-9, 0.12e-9)])
def test_reset_pulse_width_is_the_greater_of_both_clock_levels(low, high):
    # a cell whose slave keeps the 1 below low with CLK low and below high with CLK high
    name, race = "ju_rstsync2_1", RESET_PULSES["ju_rstsync2_1"]

    def probe(value):
        keeps = [("Q", pulse) for pulse, needed in enumerate((low, high)) if value < needed]
        passed, delays = reset_judged(name, value, keeps)
        return passed, races.push_out(delays, [150e-12, 150e-12])

    value, width, _, _ = races.narrow(probe, *races.bracket(race, cells.QUICK, cells.QUICK), pulse=True)
    assert max(low, high) <= value <= max(low, high) + races.RESOLUTION and width <= races.RESOLUTION


def test_synchroniser_pulses_share_one_session(tmp_path):
    for name in RESET_PULSES:
        found = char.tasks(cells.CELLS[name], spice.corner("tt"), tmp_path / f"{name}.spice", tmp_path)
        sessions = [task[3][4] for task in found if task[0] == "search"]
        pulses = [items for items in sessions if any(item[0].kind == "pulse" for item in items)]
        assert len(pulses) == 1 and all(item[0].kind == "pulse" for item in pulses[0])
        # each pulse at the first slew before any at the last
        assert [(item[0].pin, item[1]) for item in pulses[0]] == [("CLK", 0.0186)] * 2 + [("RESET_B", 0.0186)] + \
            [("CLK", 2.5074)] * 2 + [("RESET_B", 2.5074)]


def reset_searches(*values):
    race = RESET_PULSES["ju_rstsync2_1"]
    return [{"race": race, "related": slew, "slew": slew, "value": value} for slew, value in values]


# the reset synchroniser with its RESET_B pulse alone
RESET_ALONE = dataclasses.replace(cells.RSTSYNC, races=(RESET_PULSES["ju_rstsync2_1"],))


def test_reset_pulse_table_in_either_order():
    ends = ((0.0186, 0.139e-9), (2.5074, 4.26e-9))
    for order in (ends, ends[::-1]):
        found = tables.constraints(RESET_ALONE, reset_searches(*order))
        assert list(found) == [("min_pulse_width", "RESET_B", 0)]
        assert found["min_pulse_width", "RESET_B", 0] == pytest.approx(np.array([[0.139, 4.26]]))


@pytest.mark.parametrize("values, shown", [
    ((), "none"),
    (((0.0186, 0.139e-9),), "0.0186"),
    (((0.0186, 0.139e-9), (0.0186, 0.14e-9)), "0.0186, 0.0186"),
    (((0.0186, 0.139e-9), (0.6408, 1.1e-9)), "0.0186, 0.6408"),
])
def test_reset_pulse_table_without_both_ends_fails(values, shown):
    with pytest.raises(CharError, match=rf"ju_rstsync2_1: the searches of min_pulse_width of RESET_B fall are at slews {shown}, "
                                         r"not at 0.0186 and 2.5074 ns"):
        tables.constraints(RESET_ALONE, reset_searches(*values))
